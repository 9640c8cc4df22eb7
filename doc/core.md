# Time-comparator core

The core decides two bits in each resolve cycle. The comparator gives the sign of the residue, and the time at which it decides tells how large the residue is. A delay line, started by the same clkc edge, clocks a TSPC flip-flop (tcomp) that samples the comparator's valid signal. If valid has already risen when clkt arrives, g is 1 and the residue is larger than the cycle's threshold T (16, 4 or 1 LSB). The delay for each threshold is set by a 6-bit code and selected per cycle by sel.

Four files hold the design. xschem/comparator.sch, xschem/delay_line.sch and xschem/tcomp.sch are leaf cells, netlisted with `make build/xschem/NAME.spice`. spice/core.spice connects them and adds the estimated wire loads.

## Comparator

The comparator is a two-stage dynamic design with no static current.

The first stage is an integrating preamplifier. While clkc is low, Mprep and Mpren hold pre_p and pre_n at vdd and the tail switch is open. When clkc rises, Mtail closes and each input device (24/1.2 um) discharges its own node, which carries a 20 fF MIM capacitor. The side with the higher gate voltage falls first, so pre_p falls first when inp is above inn. The input pair sits at the top-plate common mode of 0.9 V with the tail node below 70 mV while it decides, so each device runs at a fixed overdrive and its current grows faster than linearly with its own input. That growth, not the latch, sets most of the slope at 16 LSB, and it is the reason S16 stays near 100 ps at every corner. Note that pre_p and pre_n rise about 0.25 V above vdd for a few tens of picoseconds when the tail closes, because the input devices' channel charge changes as the tail node falls from about 0.4 V.

The second stage is a latch driven by the first-stage nodes. On each side a release nfet, gated by the first-stage node, holds the latch node at ground while that node is high. An injector pfet with the same gate starts to conduct as the node falls, and charges the latch node through a cross-coupled pfet whose gate is the opposite latch node. The cross-coupled nfets (Mkeepp, Mkeepn) regenerate and then hold the losing node low. The cross-coupled pfet turns the loser's injector path off once the winner is high, so the loser stays low even after its own first-stage node has also discharged. Because the latch only starts once a first-stage node has fallen most of the way, the latch devices see a large input and contribute little offset.

Each latch node drives a detector inverter that trips well above the level at which the latch hangs when it is undecided. outp and outn are equal inverters of the detector outputs, so both carry the same load. valid is a NAND of the two detector outputs built from two nfet stacks in opposite order, so a rise of valid takes the same path whichever side wins. Note that the polarity difference t(+16 LSB) - t(-16 LSB) is below 0.04 ps at every corner.

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | Top plates. outp rises when v(inp) is above v(inn) |
| clkc | in | Reset while low, decide while high |
| outp, outn | out | Both low in reset, exactly one high after a decision |
| valid | out | Low in reset, rises at the decision |
| vdd, vss | inout | Supply |

The cell has 27 transistors and two MIM capacitors. Its clkc input carries about 25 fF of gate (tail switch and both precharge devices, estimated from their gate areas).

## Delay line

The delay is the time a node called ramp takes to fall from vdd. While in (clkc) is low, Mpre holds ramp at vdd. When in rises, the foot switch Mfoot closes and ramp discharges through the one leg that sel enables. Each leg is a select switch in series with an lvt nfet of length 1.2 um whose gate is at vcm, so the discharge current is set by vcm exactly as the comparator's input current is set by the top-plate common mode. The line draws no static current. With sel at 000 (C1) no leg conducts, ramp stays high and clkt does not rise in that cycle.

The legs are lvt devices rather than copies of the input transistor. At the 16-LSB threshold the winning input sits 100 mV above vcm, and an lvt device at vcm has nearly the same overdrive and the same temperature behaviour. Legs of the input device's own flavour follow the comparator less well at ss_hot, where its winning input slows more than a device at vcm. With the lvt legs the 16-LSB flip code moves over 12 codes across the four corners (see the trim results below).

The trim bank hangs on ramp. Each bit is an nfet gate capacitor whose channel side is driven by the bit's own inverter. A code bit of 1 pulls the channel side to ground and the full gate capacitance loads ramp, while a 0 lifts it to vdd and the capacitor is off. The driver nfet is scaled with the bit so that the large bits settle while ramp falls. The capacitor widths (0.51, 1.0, 1.99, 3.82, 7.33 and 14.1 um at L = 0.15 um) are set for equal steps, because the small devices carry relatively more edge capacitance than a binary series of widths would give.

sel sets both the step and the base delay of each cycle. The leg current divides every capacitance on ramp, so a stronger leg gives a shorter base delay and a smaller step. C2 uses the strongest leg (12.3 um) for the finest step, C3 a leg of 7.7 um and C4 one of 5.8 um. C3 also switches in a 4 fF MIM base load (Cbase1). The select switches of C3 and C4 are narrow (1.5 um), which slows those two cycles at ss_cold, where the latch also regenerates slowly.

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

spice/core.spice connects the three cells (in = clkc, out = clkt, d = valid, clk = clkt, q = g) and adds wire estimates of 8 fF on clkc, 3 fF on clkt and 5 fF on valid. Its ports, in order, are inp, inn, clkc, vcm, code5 to code0, sel2 to sel0, outp, outn, valid, g, vdd and vss. clkc carries about 60 fF in all (gate areas and the wire estimate), so the sequencer's clkc gate must drive it with a fast edge. In core_trim, driven by an inverter of 1 um and 2 um, clkc rises 0.46 ns after the clock edge at tt.

## Results

Every figure below is from the schematic netlists, at the corners of signoff/pestle_sar.toml (tt 1.8 V 27 C, ss_hot 1.62 V 125 C, ss_cold 1.62 V -40 C, ff_cold 1.98 V -40 C). The comparator, delay line and trim tables come from one run, `signoff sim signoff/pestle_sar.toml comparator delay_line core_trim --corner tt,ss_hot,ss_cold,ff_cold -j 8`, and each bench can also run on its own. The benches drive the inputs from 0.9 V through 50 ohm onto 600 fF top plates, and clkc from a 50 ps clock edge through 50 ohm and an inverter of 1 um and 2 um. outp and outn each drive an inverter of 0.42/0.84 um, valid drives tcomp and one NAND2 input, and g drives an inverter of 0.42/0.84 um.

### Comparator

Bench comparator (benches/comparator.sp). Times are from the rise of clkc to the rise of valid. Each slope is the mean over both polarities of the time difference between residues an octave apart, divided by ln 2 (0.7 and 1.4 LSB for S1, 2.8 and 5.6 for S4, 11.3 and 22.6 for S16).

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| t(+1 LSB), ps | 844.3 | 1112.6 | 1120.1 | 625.5 |
| t(+4 LSB), ps | 793.6 | 1050.4 | 1046.7 | 584.0 |
| t(+16 LSB), ps | 665.1 | 914.6 | 857.8 | 474.9 |
| t(+0.1 LSB), ps | 934.5 | 1237.6 | 1346.2 | 682.7 |
| S1, ps | 33.6 | 48.9 | 48.7 | 22.9 |
| S4, ps | 58.2 | 59.4 | 82.3 | 51.4 |
| S16, ps | 115.4 | 125.6 | 150.2 | 98.2 |
| S16/S1 | 3.44 | 2.57 | 3.08 | 4.29 |
| t(+16) - t(-16), ps | 0.004 | -0.035 | -0.037 | 0.015 |
| clkc after the clock edge, ps | 391 | 403 | 420 | 382 |
| valid at 0.1 LSB after the clock edge, ps | 1326 | 1641 | 1766 | 1065 |
| power at 40 MS/s, uW | 138.8 | 128.8 | 109.5 | 150.6 |

The negative-residue times agree with the positive ones within 0.2 ps at every corner. Power is the energy per decision over the 20 cycles of the bench times 160 million decisions per second. The bench also checks the reset just before each clkc rise. The first-stage nodes are within 2.2 mV of vdd, the latch nodes below 1.6 mV and outp, outn and valid below 0.06 mV at every corner.

Note that valid at 0.1 LSB comes 1.35 ns after clkc at ss_cold, so it meets 1.8 ns after the clock edge only while clkc rises within 0.45 ns of the edge.

### Delay line

Bench delay_line (benches/delay_line.sp). The bench steps the code through all 64 values in each cycle type, with code and sel changing 2.7 ns into the cycle before, as the trim registers change them. The delay is from the rise of in to the rise of out. The largest step includes the bank's DNL. The bench prints the delay of every code as well.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| C2 base delay (code 0), ps | 618.3 | 875.9 | 813.4 | 438.3 |
| C2 delay at code 63, ps | 728.2 | 993.9 | 913.4 | 533.9 |
| C2 step, mean / largest / smallest, ps | 1.75 / 2.08 / 1.57 | 1.87 / 2.37 / 1.51 | 1.59 / 2.68 / 1.30 | 1.52 / 1.90 / 1.20 |
| C3 base delay, ps | 724.5 | 1009.1 | 942.6 | 520.8 |
| C3 step, mean / largest / smallest, ps | 2.64 / 2.87 / 1.85 | 2.87 / 3.19 / 2.34 | 2.45 / 3.36 / 2.30 | 2.31 / 2.49 / 1.39 |
| C4 base delay, ps | 775.1 | 1048.7 | 995.0 | 572.4 |
| C4 step, mean / largest / smallest, ps | 3.43 / 3.73 / 1.93 | 3.67 / 4.17 / 2.62 | 3.24 / 3.83 / 2.92 | 3.02 / 3.31 / 1.30 |
| monotonic in all three cycles | yes | yes | yes | yes |
| power at 40 MS/s, uW | 69.4 | 60.5 | 55.4 | 78.9 |

The largest steps hold against the limits of the slopes in the comparator table at every corner. In C2 the largest step is at most S16/51.7 (ff_cold), in C3 at most S4/18.6 (ss_hot) and in C4 at most S1/6.9 (ff_cold), against limits of S16/40, S4/16 and S1/4. The power counts every clkc as firing a leg, so it is an upper bound, since the line draws less in C1.

### Trim codes

Bench core_trim (benches/core_trim.sp). For each threshold the bench applies a residue of exactly +T and -T, and searches six trials MSB first as the calibration engine does, keeping a bit when g is 0. Each search ends on c, the last code below the flip. The trimmed code is (c+ + c- + 2) >> 1. The searches are repeated with a 6 mV input offset, the 3-sigma offset, added to both polarities.

| Threshold | Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| 16 LSB | c+ / c- | 31 / 31 | 22 / 22 | 34 / 34 | 31 / 31 |
| 16 LSB | c+ / c- with 6 mV offset | 29 / 33 | 20 / 24 | 31 / 37 | 30 / 34 |
| 16 LSB | trimmed code | 32 | 23 | 35 | 32 |
| 4 LSB | c+ / c- | 30 / 30 | 17 / 17 | 48 / 48 | 33 / 33 |
| 4 LSB | c+ / c- with 6 mV offset | 27 / 32 | 15 / 20 | 44 / 52 | 30 / 36 |
| 4 LSB | trimmed code | 31 | 18 | 49 | 34 |
| 1 LSB | c+ / c- | 23 / 23 | 20 / 20 | 44 / 44 | 22 / 22 |
| 1 LSB | c+ / c- with 6 mV offset | 20 / 30 | 15 / 29 | 39 / 56 | 19 / 27 |
| 1 LSB | trimmed code | 24 | 21 | 45 | 23 |

Every code, with the offset spread included, lies between 15 and 56, inside the required 4 to 59. The trimmed codes at tt are the reset values of the trim registers.

| Register | Reset value |
|---|---|
| register 16 (C2) | 32 |
| register 4 (C3) | 31 |
| register 1 (C4) | 24 |

The same bench measures the step at the trimmed code against the comparator's slope there (from residues of T/1.414 and 1.414 T).

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| step at 16 LSB / S16 | 0.0149 | 0.0150 | 0.0109 | 0.0153 |
| step at 4 LSB / S4 | 0.0358 | 0.0490 | 0.0269 | 0.0410 |
| step at 1 LSB / S1 | 0.105 | 0.073 | 0.063 | 0.110 |

At the trimmed codes clkt comes at most 0.87 ns (tt), 1.14 ns (ss_hot), 1.17 ns (ss_cold) and 0.64 ns (ff_cold) after clkc.

### Offset and noise

The offset comes from 30 mismatch samples at tt. benches/comparator_offset.sp bisects the input of one sample to 2.5 uV. Run it from the project root with:

```
mkdir -p build/core/offset && cd build/core/offset
printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > .spiceinit
for s in $(seq 1 30); do sed "s/^.option seed=1$/.option seed=$s/" ../../../benches/comparator_offset.sp > run$s.sp; ngspice -b run$s.sp > run$s.log; done
grep -h '^offset_mv' run*.log
```

Over seeds 1 to 30 the offset has a mean of 0.31 mV and a sigma of 1.19 mV, with extremes of -2.00 and +2.47 mV.

The noise has not been estimated yet. A .noise estimate of the first stage in its integrating state is still to be done.

## Limits and open points

- The 4-LSB and 1-LSB codes sit high at ss_cold (49 and 45 trimmed, up to 56 with the offset), because the latch regenerates slowly there. Any further slowing of the latch at ss_cold needs the C3 and C4 legs retuned.
- valid at 0.1 LSB and clkt at 1 LSB use up most of their time at ss_cold. Both are met only if clkc rises within about 0.43 ns of the clock edge, which depends on the sequencer's clkc gate and the 60 fF it drives.
- The transient step of the comparator bench is 5 ps. At 4 ps ngspice stopped with a timestep too small at a clock breakpoint at tt.
- The three cells have 71 transistors, of which 18 form the trim bank and its drivers.
- The power of tcomp is not measured on its own.
