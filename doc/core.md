# Time-comparator core

The core decides two bits in each resolve cycle. The comparator gives the sign of the residue, and the time at which it decides tells how large the residue is. A delay line, started by the same clkc edge, clocks a TSPC flip-flop (tcomp) that samples the comparator's valid signal. If valid has already risen when clkt arrives, g is 1 and the residue is larger than the cycle's threshold T (16, 4 or 1 LSB). The delay for each threshold is set by a 6-bit code and selected per cycle by sel.

Four files hold the design. xschem/comparator.sch, xschem/delay_line.sch and xschem/tcomp.sch are leaf cells, netlisted with `make build/xschem/NAME.spice`. spice/core.spice connects them and adds the estimated wire loads.

## Comparator

The comparator is a two-stage dynamic design with no static current.

The first stage is an integrating preamplifier. While clkc is low, Mprep and Mpren hold pre_p and pre_n at vdd, the tail switch is open and Mtailpre pulls the tail to vdd, so the input devices have no channel between decisions. The top plates then see only the small overlap and depletion capacitance of the 10/0.5 um input devices, which keeps the DAC steps within 0.5 percent of their ideal size. When clkc rises, Mtail closes and each input device discharges its own node, which carries a 20 fF MIM capacitor. The side with the higher gate voltage falls first, so pre_p falls first when inp is above inn. The input pair sits at the top-plate common mode of about 0.9 V with the tail node near ground while it decides, so each device runs at a fixed overdrive and its current grows faster than linearly with its own input. That growth, not the latch, sets most of the slope at 16 LSB.

The input pair is small on purpose. The top plates float during a decision, and every femtocoulomb of channel charge that the pair draws moves the residue. A 24/1.2 um pair of the first cut drew enough charge to lower the residue by a quarter during evaluation and to add 100 to 200 fF to each plate in reset. The smaller pair costs offset. The calibration removes its effect on the time-comparator thresholds, and what remains is an input offset of the whole converter.

The second stage is a latch driven by the first-stage nodes. On each side a release nfet, gated by the first-stage node, holds the latch node at ground while that node is high. An injector pfet with the same gate starts to conduct as the node falls, and charges the latch node through a cross-coupled pfet whose gate is the opposite latch node. The cross-coupled nfets (Mkeepp, Mkeepn) regenerate and then hold the losing node low. The cross-coupled pfet turns the loser's injector path off once the winner is high, so the loser stays low even after its own first-stage node has also discharged. Because the latch only starts once a first-stage node has fallen most of the way, the latch devices see a large input and contribute little offset.

Each latch node drives a detector inverter that trips well above the level at which the latch hangs when it is undecided. outp and outn are equal inverters of the detector outputs, so both carry the same load. valid is a NAND of the two detector outputs built from two nfet stacks in opposite order, so a rise of valid takes the same path whichever side wins. Note that the polarity difference t(+16 LSB) - t(-16 LSB) is below the bench's 0.1 ps resolution at every corner.

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | Top plates. outp rises when v(inp) is above v(inn) |
| clkc | in | Reset while low, decide while high |
| outp, outn | out | Both low in reset, exactly one high after a decision |
| valid | out | Low in reset, rises at the decision |
| vdd, vss | inout | Supply |

The cell has 28 transistors and two MIM capacitors. Its clkc input carries about 25 fF of gate (tail switch and both precharge devices, estimated from their gate areas).

## Delay line

The delay is the time a node called ramp takes to fall from vdd. While in (clkc) is low, Mpre holds ramp at vdd. When in rises, the foot switch Mfoot closes and ramp discharges through the one leg that sel enables. Each leg is a select switch in series with an nfet of the input pair's type and length (nfet_01v8, 0.5 um) whose gate is at vcm, so the discharge current is set by vcm exactly as the comparator's input current is set by the top-plate common mode. The line draws no static current. With sel at 000 (C1) no leg conducts, ramp stays high and clkt does not rise in that cycle.

The legs are replicas of the input device. lvt legs, and legs of the first cut's 1.2 um length, followed the new input pair poorly between ss_cold and ss_hot and spread the 4-LSB code over about 60 codes. With replica legs the spread of each code over the four corners stays within 40 codes (see the trim results below).

The trim bank hangs on ramp. Each bit is an nfet gate capacitor whose channel side is driven by the bit's own inverter. A code bit of 1 pulls the channel side to ground and the full gate capacitance loads ramp, while a 0 lifts it to vdd and the capacitor is off. The driver nfet is scaled with the bit so that the large bits settle while ramp falls. The capacitor widths (0.51, 1.0, 1.99, 3.82, 7.33 and 14.1 um at L = 0.15 um) are set for equal steps, because the small devices carry relatively more edge capacitance than a binary series of widths would give.

sel sets both the step and the base delay of each cycle. The leg current divides every capacitance on ramp, so a stronger leg gives a shorter base delay and a smaller step. C2 uses the strongest leg (16 um) for the finest step, C3 a leg of 8 um and C4 one of 6.2 um. C3 also switches in a 4 fF MIM base load (Cbase1). The select switches of C3 and C4 are narrow (1.5 um), which slows those two cycles at ss_cold, where the latch also regenerates slowly.

After ramp, a sense inverter, an inverter with 0.44 um devices and 5.5 fF of load, and an output driver make clkt. This logic part follows the comparator's latch and detectors over process, supply and temperature, while the starved ramp follows its preamplifier.

| Port | Direction | Function |
|---|---|---|
| in | in | clkc |
| out | out | clkt, rises after the trimmed delay, falls soon after in falls |
| code5 to code0 | in | Trim code, code5 the MSB. A larger code gives a longer delay |
| sel2, sel1, sel0 | in | One-hot cycle select. sel0 for C2 (16 LSB), sel1 for C3 (4 LSB), sel2 for C4 (1 LSB) |
| vcm | in | 0.9 V reference for the legs, a gate load only |
| vdd, vss | inout | Supply |

The cell has 33 transistors and two MIM capacitors. Of these, 18 transistors form the trim bank with its bit drivers. code and sel must be steady from the rise of clkc until clkt rises. The trim registers change them 2.7 ns into the cycle before, and the delay_line bench does the same.

## Time comparator

tcomp is a positive-edge TSPC flip-flop with an output inverter (11 transistors). d is valid, clk is clkt and q is g. While clk is low the input stage follows d and qbar floats, so q holds its value until the next rising edge of clkt. Once clk is high, a late rise of valid can only discharge the input node, which cannot change the captured value. The flip-flop samples valid a little before valid crosses mid-supply, and the trim absorbs that offset.

| Port | Direction | Function |
|---|---|---|
| d | in | valid |
| clk | in | clkt |
| q | out | g, held for one clock period |
| vdd, vss | inout | Supply |

## Core

spice/core.spice connects the three cells (in = clkc, out = clkt, d = valid, clk = clkt, q = g) and adds wire estimates of 8 fF on clkc, 3 fF on clkt and 5 fF on valid. Its ports, in order, are inp, inn, clkc, vcm, code5 to code0, sel2 to sel0, outp, outn, valid, g, vdd and vss. clkc carries about 60 fF in all (gate areas and the wire estimate), so the sequencer's clkc gate must drive it with a fast edge.

## Results

Every figure below is from the schematic netlists, at the corners of signoff/pestle_sar.toml (tt 1.8 V 27 C, ss_hot 1.62 V 125 C, ss_cold 1.62 V -40 C, ff_cold 1.98 V -40 C). Each bench loads the comparator with the sampler and both capacitor arrays, so the top plates float as they do in the converter, and applies every residue through the DAC. clkc comes from a 50 ps clock edge through 50 ohm and the sequencer's inv4. outp and outn each drive an inverter of 0.42/0.84 um, valid drives tcomp and one NAND2 input, and g drives an inverter of 0.42/0.84 um.

### Comparator

Bench comparator (benches/comparator.sp), from `signoff sim signoff/pestle_sar.toml comparator delay_line core_trim --corner tt,ss_hot,ss_cold,ff_cold -j 6`. Times are from the rise of clkc to the rise of valid. Each slope is the mean over both polarities of the time difference between residues an octave apart, divided by ln 2. The input capacitance is the charge that a b2 step in reset draws from one top plate, divided by the plate's step. The residue lost while deciding is the drop of the differential top-plate voltage from the rise of clkc to the decision.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| t(+1 LSB), ps | 880.9 | 1121.8 | 1214.4 | 692.0 |
| t(+4 LSB), ps | 820.2 | 1054.9 | 1118.6 | 636.7 |
| t(+16 LSB), ps | 659.1 | 888.0 | 870.4 | 490.9 |
| t(+0.1 LSB), ps | 972.5 | 1247.6 | 1401.7 | 752.9 |
| S1, ps | 35.6 | 46.3 | 40.3 | 28.6 |
| S4, ps | 76.0 | 72.3 | 117.6 | 75.2 |
| S16, ps | 148.0 | 154.7 | 183.2 | 137.9 |
| S16/S1 | 4.15 | 3.34 | 4.54 | 4.83 |
| t(+16) - t(-16), ps | 0.000 | 0.000 | 0.000 | 0.000 |
| input capacitance in reset, fF | 11.2 | 11.0 | 11.3 | 11.5 |
| residue lost while deciding at 16 LSB, percent | 7.3 | 5.9 | 6.5 | 9.0 |
| residue lost while deciding at 1 LSB, percent | 19.1 | 12.6 | 17.4 | 23.2 |
| power at 40 MS/s, uW | 92.2 | 82.4 | 73.1 | 102.9 |

The negative-residue times agree with the positive ones at every corner. Power is the energy per decision over the bench's decisions times 160 million decisions per second. The bench also checks the reset just before each clkc rise. The first-stage nodes are within 3.3 mV of vdd, and outp, outn and valid below 0.04 mV at every corner.

Note that valid at 0.1 LSB comes 1.40 ns after clkc at ss_cold. In C2 to C4 clkc follows the clock edge by about 0.4 ns, so valid meets the 1.8 ns of the timing plan only just. In C1 clkc waits for the sampler to open (see the sequencer document), and valid at 0.1 LSB comes at about 2.5 ns, before the sign window closes but after the 1.8 ns of the plan.

### Delay line

Bench delay_line (benches/delay_line.sp), from `signoff sim signoff/pestle_sar.toml delay_line core_trim --corner tt,ss_hot,ss_cold,ff_cold -j 6`. The bench steps the code through all 64 values in each cycle type, with code and sel changing 2.7 ns into the cycle before, as the trim registers change them. The delay is from the rise of in to the rise of out. The largest step includes the bank's DNL.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| C2 base delay (code 0), ps | 550.7 | 776.2 | 786.9 | 399.0 |
| C2 delay at code 63, ps | 639.4 | 862.6 | 884.5 | 483.8 |
| C2 step, mean / largest / smallest, ps | 1.41 / 1.89 / 1.31 | 1.37 / 1.98 / 1.26 | 1.55 / 2.74 / 1.39 | 1.35 / 1.83 / 1.18 |
| C3 base delay (code 0), ps | 685.2 | 925.3 | 980.5 | 517.3 |
| C3 delay at code 63, ps | 845.4 | 1082.0 | 1160.8 | 672.4 |
| C3 step, mean / largest / smallest, ps | 2.54 / 2.73 / 1.83 | 2.49 / 2.67 / 2.27 | 2.86 / 3.73 / 2.70 | 2.46 / 2.66 / 1.43 |
| C4 base delay (code 0), ps | 727.0 | 955.7 | 1033.5 | 564.0 |
| C4 delay at code 63, ps | 929.5 | 1151.7 | 1265.2 | 761.3 |
| C4 step, mean / largest / smallest, ps | 3.21 / 3.50 / 2.10 | 3.11 / 3.30 / 2.62 | 3.68 / 4.17 / 3.45 | 3.13 / 3.42 / 1.22 |
| monotonic in all three cycles | yes | yes | yes | yes |
| power at 40 MS/s, uW | 55.3 | 49.0 | 43.7 | 62.4 |

The largest steps hold against the limits of the slopes in the comparator table at every corner. In C2 the largest step is at most S16/67 (ss_cold), in C3 at most S4/27 (ss_hot) and in C4 at most S1/8.4 (ff_cold), against limits of S16/40, S4/16 and S1/4. The power counts every clkc as firing a leg, so it is an upper bound.

### Trim codes

Bench core_trim (benches/core_trim.sp), from `signoff sim signoff/pestle_sar.toml core_trim --corner tt,ss_hot,ss_cold,ff_cold -j 4`. For each threshold the bench applies a residue of exactly +T and -T through the DAC, and searches six trials MSB first as the calibration engine does, keeping a bit when g is 0. Each search ends on c, the last code below the flip. The trimmed code is (c+ + c- + 2) >> 1. The searches are repeated with a 7.8 mV input offset, three times the offset sigma below, added to both polarities.

| Threshold | Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| 16 LSB | c+ / c- | 48 / 48 | 36 / 36 | 15 / 15 | 45 / 45 |
| 16 LSB | c+ / c- with 7.8 mV offset | 43 / 52 | 32 / 41 | 10 / 20 | 43 / 47 |
| 16 LSB | trimmed code | 49 | 37 | 16 | 46 |
| 4 LSB | c+ / c- | 37 / 37 | 27 / 27 | 26 / 26 | 36 / 36 |
| 4 LSB | c+ / c- with 7.8 mV offset | 32 / 41 | 23 / 32 | 20 / 32 | 33 / 42 |
| 4 LSB | trimmed code | 38 | 28 | 27 | 37 |
| 1 LSB | c+ / c- | 35 / 35 | 33 / 33 | 30 / 30 | 31 / 31 |
| 1 LSB | c+ / c- with 7.8 mV offset | 30 / 48 | 26 / 49 | 24 / 45 | 28 / 42 |
| 1 LSB | trimmed code | 36 | 34 | 31 | 32 |

Every code, with the offset spread included, lies between 10 and 52, inside the required 4 to 59. The trimmed codes at tt are the reset values of the trim registers.

| Register | Reset value |
|---|---|
| register 16 (C2) | 49 |
| register 4 (C3) | 38 |
| register 1 (C4) | 36 |

The same bench measures the step and the clkt delay at the trimmed code, and the residue that the DAC applies.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| step at the trimmed code, 16 LSB, ps | 1.4 | 1.1 | 1.4 | 1.3 |
| step at the trimmed code, 4 LSB, ps | 2.4 | 2.5 | 3.0 | 2.5 |
| step at the trimmed code, 1 LSB, ps | 3.1 | 3.1 | 4.1 | 3.2 |
| clkt at the trimmed code, 16 LSB, ps | 619.9 | 827.5 | 811.9 | 461.4 |
| clkt at the trimmed code, 4 LSB, ps | 782.2 | 994.8 | 1057.2 | 608.9 |
| clkt at the trimmed code, 1 LSB, ps | 843.2 | 1061.9 | 1147.3 | 664.0 |
| residue applied at +16 LSB, LSB | 15.929 | 15.970 | 15.931 | 15.891 |
| residue applied at +1 LSB, LSB | 0.994 | 0.997 | 0.992 | 0.991 |

### Offset and noise

The offset comes from 30 mismatch samples at tt. benches/comparator_offset.sp bisects the sampled level of one sample on the floating top plates until the decision flips. Run it from the project root with:

```
mkdir -p build/core/offset && cd build/core/offset
printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > .spiceinit
for s in $(seq 1 30); do sed "s/^.option seed=1$/.option seed=$s/" ../../../benches/comparator_offset.sp > run$s.sp; ngspice -b run$s.sp > run$s.log; done
grep -h '^offset_mv' run*.log
```

Over seeds 1 to 30 the offset has a mean of 0.05 mV and a sigma of 2.59 mV, with extremes of -5.11 and +5.16 mV. The sigma is above the 2 mV of the plan's comparator budget, because the input pair was made small for the floating top plates. Its 3-sigma value is the offset that the trim search above uses.

The noise has not been estimated yet. A .noise estimate of the first stage in its integrating state is still to be done.

## Limits and open points

- The 16-LSB code spreads over 42 codes across the corners and the 3-sigma offset, mostly because it sits low at ss_cold (10 to 20), where the C2 delay is long against the comparator.
- The offset sigma of 2.59 mV is above the plan's 2 mV.
- valid at 0.1 LSB in C1 comes after the 1.8 ns of the timing plan at ss_cold, because clkc waits for the sampler to open.
- The transient step of the comparator bench is 5 ps. At 4 ps ngspice stopped with a timestep too small at a clock breakpoint at tt.
- The three cells have 72 transistors, of which 18 form the trim bank and its drivers.
- The power of tcomp is not measured on its own.
