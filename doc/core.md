# Time-comparator core

The core decides two bits in each resolve cycle. The comparator gives the sign of the residue, and the time at which it decides tells how large the residue is. A delay line, started by the same clkc edge, clocks a TSPC flip-flop (tcomp) that samples the comparator's valid signal. If valid has already risen when clkt arrives, g is 1 and the residue is larger than the cycle's threshold T (16, 4 or 1 LSB). The delay for each threshold is set by a 6-bit code and selected per cycle by sel.

Four files hold the design. xschem/comparator.sch, xschem/delay_line.sch and xschem/tcomp.sch are leaf cells, netlisted with `make build/xschem/NAME.spice`. spice/core.spice connects them and adds the estimated wire loads.

## Comparator

The comparator is a two-stage dynamic design with no static current.

The first stage is an integrating preamplifier. While clkc is low, Mprep and Mpren hold pre_p and pre_n at vdd and Mtailpre pulls the tail to vdd, so the input devices have no channel between decisions. When clkc rises, Mtail pulls the tail to ground and each input device discharges its own node. The side with the higher gate voltage falls first, so pre_p falls first when inp is above inn. Once Mtail has closed, the tail stays within 10 mV of ground, so each input device runs at a fixed overdrive and its current grows faster than linearly with its own input. That growth sets the slope at 16 LSB.

The input devices are 6.5/1.15 um. Their area sets the offset, because in the PDK's mismatch model the threshold shift is the only mismatch term and it scales with one over the square root of the area. The same area sets the input capacitance in reset, which is the depletion capacitance under the gate and grows with the area whatever the shape. A long channel gives the lowest offset for a given input capacitance (14 fF here), and the 6.5 um width keeps enough current for the decision time at ss_cold. The pre nodes carry no capacitor of their own. Their load is the input drain, a small precharge device and the gates of the second stage, which keeps the first stage fast with the weaker long input devices.

The second stage is a latch driven by the first-stage nodes. On each side a release nfet, gated by the first-stage node, holds the latch node at ground while that node is high. An injector pfet with the same gate starts to conduct as the node falls, and charges the latch node through a cross-coupled pfet whose gate is the opposite latch node. The cross-coupled nfets (Mkeepp, Mkeepn) regenerate and then hold the losing node low. The injectors are short and wide (14/0.3 um). They carry most of the latch's share of the offset, and their gates are most of the load on the pre nodes, so their size trades offset against speed. The release devices are weak, so the latch starts while the first-stage difference is still large. The latch devices are small, because their own capacitance sets the regeneration time at ss_cold.

Each latch node drives a detector inverter that trips well above the level at which the latch hangs when it is undecided. outp and outn are equal inverters of the detector outputs. valid is a NAND of the two detector outputs built from two nfet stacks in opposite order, so a rise of valid takes the same path whichever side wins.

The load on outp and outn must match in its dynamics, not only in its gate area. The time comparator samples valid below its midpoint, and the shape of valid's edge follows the detector node that the output inverter loads. With a TSPC input on outp and a plain inverter of the same gate area on outn, the flip of g moved by 3 codes (6 ps) between the two polarities at ff_cold, although valid's midpoint moved by less than 0.02 ps. With the same TSPC cell as the dummy on outn, both polarities flip at the same code at every corner. The sign register's dummy must therefore repeat the TSPC input stage and its clocking.

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | Top plates. outp rises when v(inp) is above v(inn) |
| clkc | in | Reset while low, decide while high |
| outp, outn | out | Both low in reset, exactly one high after a decision |
| valid | out | Low in reset, rises at the decision |
| vdd, vss | inout | Supply |

The cell has 28 transistors and no capacitor.

## Delay line

The delay is the time a node called ramp takes to fall from vdd. While in (clkc) is low, Mpre holds ramp at vdd. When in rises, the foot switch Mfoot closes and ramp discharges through the one leg that sel enables. Each leg is a select switch in series with an nfet of the input device's type and length (nfet_01v8, 1.15 um) whose gate is at vcm, so the discharge current is set by vcm as the comparator's input current is set by the top-plate common mode. The line draws no static current. With sel at 000 (C1) no leg conducts, ramp stays high and clkt does not rise in that cycle.

The trim bank hangs on ramp. Each bit is an nfet gate capacitor (L = 0.3 um) whose channel side is driven by the bit's own inverter. A code bit of 1 pulls the channel side to ground and the full gate capacitance loads ramp, while a 0 lifts it to vdd and the capacitor is off. The long channel gives twice the switched capacitance per unit of overlap capacitance, and the overlap loads ramp in every code. The widths are binary from 0.47 um, with bits 3, 4 and 5 made 1.2, 2.6 and 2.7 percent smaller to remove the extra step at their carries. The bit drivers are scaled with the bit so that each bank node settles within the 2.7 ns between a code change and the next clkc rise.

sel sets both the step and the base delay of each cycle. The leg current divides every capacitance on ramp, so a stronger leg gives a shorter base delay and a smaller step. The legs are 38.5 um (C2), 26 um (C3) and 19 um (C4) wide. Two more gate capacitors set the base delay of C3 and C4. Mbasea has its channel on sel0, so it loads ramp in C3 and C4, and Mbaseb has its channel on sel2, so it loads ramp in C2 and C3. C3 therefore gets the largest base load. These are MOS capacitors rather than MIM capacitors, because the MIM capacitance moves by about 20 percent with the cap corner while nothing in the comparator's decision time does.

After ramp, a sense inverter, an inverter with 0.44 um devices and an output driver make clkt. The long inverter is slower when hot, as the comparator's decision at 16 LSB is, and the ramp is faster when cold. With these proportions the trim range covers process, supply and temperature, but a code holds only at the supply and temperature at which it was found. Each trimmed code stays within 18 codes across the four corners and the offset (see the trim table below).

| Port | Direction | Function |
|---|---|---|
| in | in | clkc |
| out | out | clkt, rises after the trimmed delay, falls soon after in falls |
| code5 to code0 | in | Trim code, code5 the MSB. A larger code gives a longer delay |
| sel2, sel1, sel0 | in | One-hot cycle select. sel0 for C2 (16 LSB), sel1 for C3 (4 LSB), sel2 for C4 (1 LSB). sel0 and sel2 each drive a base capacitor of about 30 and 20 fF |
| vcm | in | 0.9 V reference for the legs, about 0.8 pF of gate load |
| vdd, vss | inout | Supply |

The cell has 34 transistors and no capacitor. Of these, 18 form the trim bank with its bit drivers. code and sel must be steady from the rise of clkc until clkt rises. The trim registers change them 2.7 ns into the cycle before, and the benches do the same.

## Time comparator

tcomp is a positive-edge TSPC flip-flop with an output inverter (11 transistors). d is valid, clk is clkt and q is g. While clk is low the input stage follows d and qbar floats, so q holds its value until the next rising edge of clkt. The input stage stays open until clkt is close to vdd, so at the flip valid crosses mid-supply 14 to 32 ps after clkt does, and the trim absorbs that offset. The flip-flop has no regeneration. When valid rises inside that window, its dynamic node can stop at an intermediate level and g can drift for the rest of the cycle. The flip point of g then depends on the exact shape of valid's edge, which is why the latch outputs need dynamically matched loads.

| Port | Direction | Function |
|---|---|---|
| d | in | valid |
| clk | in | clkt |
| q | out | g, held for one clock period |
| vdd, vss | inout | Supply |

## Core

spice/core.spice connects the three cells (in = clkc, out = clkt, d = valid, clk = clkt, q = g) and adds wire estimates of 8 fF on clkc, 3 fF on clkt and 5 fF on valid. Its ports, in order, are inp, inn, clkc, vcm, code5 to code0, sel2 to sel0, outp, outn, valid, g, vdd and vss. clkc carries about 45 fF in all (gate areas and the wire estimate), so the sequencer's clkc gate must drive it with a fast edge. The three cells have 73 transistors.

## Results

Every figure below is from the schematic netlists, at the corners of signoff/pestle_sar.toml (tt 1.8 V 27 C, ss_hot 1.62 V 125 C, ss_cold 1.62 V -40 C, ff_cold 1.98 V -40 C), with the fixed reference of benches/reference.spice (vr = 0.8320 V). Each bench loads the comparator with the sampler and both capacitor arrays, so the top plates float as they do in the converter, and applies every residue through the DAC. clkc comes from a 50 ps clock edge through 50 ohm and the sequencer's inv4. outp drives a tcomp cell clocked at the sign window's close and outn drives a second tcomp cell as its matched dummy. valid drives tcomp and one NAND2 input, and g drives an inverter of 0.42/0.84 um.

### Comparator

Bench comparator (benches/comparator.sp), from `signoff sim signoff/pestle_sar.toml comparator --corner tt,ss_hot,ss_cold,ff_cold --out build/h2/final_cmp -j 1`. Times are from the rise of clkc to the rise of valid. Each slope is the mean over both polarities of the time difference between residues an octave apart, divided by ln 2. The polarity difference is the largest difference between t(+r) and t(-r) over valid crossing 25, 50 and 75 percent of vdd, rounded to 1 fs. The input capacitance is the charge that a b2 step in reset draws from one top plate, divided by the plate's step, for the plate that steps down. The residue lost while deciding is the largest drop of the differential top-plate voltage from the rise of clkc to the decision. The charge drawn is the charge that flows from each top plate into the comparator over the same interval. The first-cut comparator (10/0.5 um input pair) gives the figures in parentheses on the same bench and arrays.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| t(+0.1 LSB) / t(-0.1 LSB), ps | 937.4 / 937.4 | 1096.0 / 1096.3 | 1226.3 / 1227.0 | 811.2 / 811.2 |
| t(+1 LSB) = t(-1 LSB), ps | 873.6 | 1008.7 | 1106.9 | 767.4 |
| t(+4 LSB) = t(-4 LSB), ps | 814.8 | 955.4 | 1023.6 | 702.1 |
| t(+16 LSB) = t(-16 LSB), ps | 649.4 | 806.8 | 790.4 | 528.6 |
| S1, ps | 23.9 | 30.1 | 31.9 | 23.6 |
| S4, ps | 74.3 | 63.4 | 104.8 | 81.9 |
| S16, ps | 160.6 | 148.7 | 199.7 | 164.8 |
| S16/S1 | 6.71 | 4.95 | 6.26 | 6.97 |
| polarity difference at 16 LSB, ps | 0.000 | 0.000 | 0.000 | 0.000 |
| input capacitance in reset, fF | 14.1 (11.3) | 13.7 (11.0) | 14.2 (11.3) | 14.2 (11.4) |
| residue lost while deciding at 16 LSB, percent | 6.4 (4.8) | 5.0 (3.8) | 6.7 (4.9) | 7.6 (6.0) |
| residue lost while deciding at 1 LSB, percent | 8.3 (12.9) | 7.1 (8.4) | 10.5 (12.1) | 11.7 (15.6) |
| charge drawn up to the decision at 16 LSB, fC | 18.3 (16.5) | 20.4 (17.6) | 17.0 (14.1) | 17.3 (16.0) |
| charge drawn up to the decision at 1 LSB, fC | 17.8 (18.2) | 19.9 (19.5) | 17.0 (16.3) | 17.8 (17.3) |
| largest common-mode drop while deciding, mV | 25.1 (19.9) | 23.6 (18.1) | 22.7 (18.0) | 26.9 (25.0) |
| power at 40 MS/s, uW | 75.4 | 66.8 | 56.2 | 85.5 |

Power is the energy per decision over the bench's decisions times 160 million decisions per second. The bench also checks the reset just before each clkc rise. The first-stage nodes and the tail are within 1.4 mV of vdd, and valid is below 0.04 mV at every corner. The b1 step that the fixed reference gives is 32.76, 32.91, 32.90 and 32.58 LSB at the four corners.

valid for 0.1 LSB comes 1.23 ns after clkc at ss_cold. In C2 to C4 clkc follows the clock edge by up to 0.45 ns, so valid comes by 1.68 ns after the edge, within the 1.8 ns of the timing plan. The same holds in C1 only if clkc of C1 also follows the edge by 0.45 ns at most.

The first-cut figures for today's design were made by the same bench with the first-cut comparator netlist put in place of the new one, in build/h2/today.

### Delay line

Bench delay_line (benches/delay_line.sp), from `signoff sim signoff/pestle_sar.toml delay_line --corner tt,ss_hot,ss_cold,ff_cold --out build/h2/final_dl -j 2`. The bench steps the code through all 64 values in each cycle type, with code and sel changing 2.7 ns into the cycle before, as the trim registers change them. The delay is from the rise of in to the rise of out. The largest step includes the bank's DNL. The range is the delay at code 63 less the delay at code 0.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| C2 base delay (code 0), ps | 562.9 | 693.7 | 716.5 | 447.5 |
| C2 range, ps | 141.5 | 138.6 | 149.7 | 132.5 |
| C2 step, mean / largest / smallest, ps | 2.25 / 2.47 / 1.94 | 2.20 / 2.37 / 1.70 | 2.38 / 2.89 / 2.17 | 2.10 / 2.44 / 1.67 |
| C2 step limit S16/40, ps | 4.01 | 3.72 | 4.99 | 4.12 |
| C3 base delay (code 0), ps | 696.6 | 818.8 | 882.4 | 581.2 |
| C3 range, ps | 198.2 | 195.8 | 211.5 | 188.8 |
| C3 step, mean / largest / smallest, ps | 3.15 / 3.43 / 2.68 | 3.11 / 3.39 / 2.52 | 3.36 / 3.64 / 3.11 | 3.00 / 3.46 / 2.43 |
| C3 step limit S4/16, ps | 4.64 | 3.96 | 6.55 | 5.12 |
| C4 base delay (code 0), ps | 735.2 | 848.6 | 934.9 | 622.7 |
| C4 range, ps | 254.2 | 244.3 | 276.5 | 247.3 |
| C4 step, mean / largest / smallest, ps | 4.03 / 4.39 / 3.10 | 3.88 / 4.18 / 2.72 | 4.39 / 4.72 / 4.07 | 3.93 / 4.42 / 3.20 |
| C4 step limit S1/4, ps | 5.98 | 7.51 | 7.98 | 5.91 |
| monotonic in all three cycles | yes | yes | yes | yes |
| power at 40 MS/s, uW | 133.7 | 118.6 | 101.9 | 150.8 |

The limits come from the slopes in the comparator table. The largest step is at most 0.86 of its limit, in C3 at ss_hot, and at most 0.75 of it elsewhere. The power counts every clkc as firing a leg, so it is an upper bound. Most of it recharges ramp and the bank.

### Trim codes

Bench core_trim (benches/core_trim.sp, whose frames are in benches/core_trim.cir), from `signoff sim signoff/pestle_sar.toml core_trim --corner tt,ss_hot,ss_cold,ff_cold --out build/h2/final_core_trim -j 2`. For each threshold the bench applies a residue of exactly +T and -T through the DAC, and searches six trials MSB first as the calibration engine does, keeping a bit when g is 0. Each search ends on c, the last code below the flip. The trimmed code is (c+ + c- + 2) >> 1, limited to 63. The searches are repeated with a 4.97 mV input offset, three times the offset sigma below, added to both polarities.

| Threshold | Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| 16 LSB | c+ / c- | 29 / 29 | 39 / 39 | 25 / 25 | 30 / 30 |
| 16 LSB | trimmed code | 30 | 40 | 26 | 31 |
| 16 LSB | c+ / c- with the offset | 27 / 31 | 38 / 41 | 23 / 27 | 29 / 31 |
| 16 LSB | trimmed code with the offset | 30 | 40 | 26 | 31 |
| 4 LSB | c+ / c- | 30 / 30 | 34 / 34 | 35 / 35 | 35 / 35 |
| 4 LSB | trimmed code | 31 | 35 | 36 | 36 |
| 4 LSB | c+ / c- with the offset | 28 / 32 | 32 / 35 | 33 / 39 | 30 / 36 |
| 4 LSB | trimmed code with the offset | 31 | 34 | 37 | 34 |
| 1 LSB | c+ / c- | 28 / 28 | 32 / 32 | 34 / 34 | 32 / 32 |
| 1 LSB | trimmed code | 29 | 33 | 35 | 33 |
| 1 LSB | c+ / c- with the offset | 26 / 31 | 30 / 37 | 31 / 37 | 29 / 34 |
| 1 LSB | trimmed code with the offset | 29 | 34 | 35 | 32 |

The trim registers in the calibration engine reset to the codes that the whole converter's own calibration finds at tt, not to those of this bench. In conv at tt the engine writes 31, 22 and 23 (README, Results); its reset codes, 30, 21 and 23, come from an earlier conv run at tt. The 4-LSB and 1-LSB codes lie about 10 and 6 codes below core_trim's, about 30 and 25 ps of delay, because in the converter the sequencer makes clkc, code, sel and the DAC steps, with the DAC moving 0.2 to 0.3 ns after the clock fall, while this bench drives them from sources.

After the searches the bench checks the trimmed thresholds as the core's configuration judges them. It first bisects the comparator's own zero in eight frames without a DAC step, on the sign that the sign register takes in C1, from -2 to +2 LSB. With the trimmed codes in place it then samples that zero plus 1, -1, 0.5 and -0.5 LSB in frames at +T and again at -T, so that the residue lies 1 LSB (16-LSB threshold) or 0.5 LSB (4-LSB and 1-LSB thresholds) inside or outside each threshold. Each g that falls on the wrong side prints a line that starts with "miss:", and misses counts them (row core_threshold_decisions of the core's configuration, at most 0). The core's configuration (signoff/core.toml) runs benches/core_check.sp, which includes the same frames and stops after the checks, so it leaves out the searches with the offset and the step at the trimmed code. At tt on the schematic both decks give misses = 0 with the comparator's zero at +0.03 LSB (`signoff sim signoff/core.toml core_trim --corner tt --schematic`).

| Register | Reset value |
|---|---|
| register 16 (C2) | 30 |
| register 4 (C3) | 21 |
| register 1 (C4) | 23 |

The same bench measures the clkt delay and the step at the trimmed code, and the residue that the DAC applies.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| clkt at the trimmed code, 16 LSB, ps | 629.5 | 775.2 | 770.1 | 514.4 |
| clkt at the trimmed code, 4 LSB, ps | 795.6 | 927.9 | 1002.6 | 690.8 |
| clkt at the trimmed code, 1 LSB, ps | 854.5 | 978.2 | 1088.3 | 754.0 |
| step at the trimmed code, 16 / 4 / 1 LSB, ps | 2.40 / 2.58 / 3.59 | 2.25 / 3.13 / 3.71 | 2.25 / 3.36 / 4.11 | 1.68 / 2.96 / 3.56 |
| residue applied at +16 LSB, LSB | 16.384 | 16.459 | 16.458 | 16.289 |
| residue applied at +1 LSB, LSB | 1.024 | 1.028 | 1.028 | 1.018 |

Every clkt at a trimmed code comes within 1.09 ns of clkc, so with clkc up to 0.45 ns after the clock edge it comes by 1.54 ns, within the 1.6 ns of the timing plan.

### Offset and mismatch

The offset comes from 30 mismatch samples at tt. benches/comparator_offset.sp bisects the sampled level of one sample on the floating top plates until the decision flips. Run it from the project root with:

```
mkdir -p build/h2/offset && cd build/h2/offset
for s in $(seq 1 30); do
  mkdir -p seed$s
  printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > seed$s/.spiceinit
  sed "s/^.option seed=1$/.option seed=$s/" ../../../benches/comparator_offset.sp > seed$s/run.sp
  (cd seed$s && ngspice -b run.sp > run.log 2>&1)
done
grep -h '^offset_mv' seed*/run.log
```

Over seeds 1 to 30 the offset has a mean of 0.20 mV and a sigma of 1.66 mV, with extremes of -3.01 and +3.36 mV. Three times this sigma (4.97 mV) is the offset that the trim search above uses. Note that these 30 samples lie below the sigma that the PDK's mismatch coefficients predict. Shifting each device's threshold by its own sigma, one device at a time, gives 1.84 mV for the input pair, 0.47 mV for the injectors and 1.91 mV in all, so another set of 30 samples can come close to 2 mV.

The mismatch of the thresholds' own timing comes from 10 samples (seeds 1 to 10) at tt, from `signoff sim signoff/pestle_sar.toml comparator --corner tt --samples 10 --out build/h2/final_mc_cmp -j 2` and `signoff sim signoff/pestle_sar.toml delay_line --corner tt --samples 10 --out build/h2/final_mc_dl -j 2`. t0 is the mean of t(+T) and t(-T) of a sample, which is what the trim follows. The line's delay is taken at code 31.

| Threshold | t0 sigma, ps | line delay sigma, ps | 4-sigma draw of both, added, ps | in codes of the smallest mean step | codes at the corners with the offset | codes with the draw |
|---|---|---|---|---|---|---|
| 16 LSB (C2) | 3.31 | 3.02 | 25.3 | 12.0 | 23 to 41 | 11 to 53 |
| 4 LSB (C3) | 4.31 | 4.27 | 34.3 | 11.4 | 28 to 39 | 16 to 51 |
| 1 LSB (C4) | 4.87 | 5.02 | 39.6 | 10.2 | 26 to 37 | 15 to 48 |

Every code, with the corners, the 3-sigma offset and a 4-sigma draw of t0 and of the line added in the worse direction, lies between 11 and 53, inside the required 4 to 59. The 6-bit bank holds both the step and the range in every cycle, so no coarse base is needed. In the mismatch samples every cycle stays monotonic, and the largest steps are 2.56, 3.54 and 4.58 ps.

The noise has not been estimated yet. A .noise estimate of the first stage in its integrating state is still to be done. The pre nodes now carry less capacitance than in the first cut, so the estimate matters.

## Crossed corners

The four crossed corners of benches/crossed.toml were run once with the comparator, delay_line and core_trim benches, from `signoff sim benches/crossed.toml comparator --out build/h2/crossed_cmp -j 2` and the same command with delay_line (build/h2/crossed) and core_trim (build/h2/crossed_ct).

| Figure | ss_cold_hv | ff_hot_lv | ss_cold_rc_low | ff_cold_rc_high |
|---|---|---|---|---|
| t(0.1 LSB), ps | 1061.7 | 862.1 | 1264.4 | 775.3 |
| largest step against its limit, C2 / C3 / C4, ps | 3.15/5.24, 4.41/7.03, 5.61/8.40 | 2.01/3.07, 2.78/3.09, 3.54/6.04 | 2.89/5.39, 3.64/7.19, 4.72/8.67 | 2.44/3.78, 3.46/4.66, 4.42/5.33 |
| trimmed codes, 16 / 4 / 1 LSB | 16 / 23 / 26 | 41 / 37 / 35 | 34 / 47 / 44 | 22 / 24 / 23 |
| codes with the offset, lowest and highest | 13 to 27 | 31 to 42 | 30 to 49 | 20 to 26 |
| clkt at the trimmed 1-LSB code, ps | 981.1 | 785.0 | 1127.9 | 714.7 |

Every figure meets its limit at the crossed corners. Two margins are thin there. At ss_cold_hv the 16-LSB code with the offset goes down to 13, and at ss_cold_rc_low the 4-LSB code goes up to 49, so a 4-sigma draw of t0 and of the line would take them to about 1 and 61. The line has no resistor or MIM capacitor, so its delays at ss_cold_rc_low and ff_cold_rc_high equal those at ss_cold and ff_cold. The comparator is slower at ss_cold_rc_low than at ss_cold because the smaller array lets the input pair's channel charge pull the top plates' common mode further down.

## Limits and open points

- The charge that the first stage draws from the top plates up to a decision at 16 LSB is 8 to 20 percent above the first cut's at the four corners, and the largest common-mode drop while deciding is 8 to 30 percent larger. The charge follows the input pair's gate area times its overdrive, and the area is what brings the offset below 2 mV. At 1 LSB the charge is within 5 percent of the first cut's and the residue lost while deciding is lower. A weaker tail switch lowers the overdrive and the charge but slows the decision at ss_cold, and a charge canceller on the plates adds input capacitance.
- The offset sigma is 1.66 mV over the 30 samples and about 1.9 mV by the PDK's coefficients. The input capacitance in reset (14 fF) leaves little room for a larger pair, because both grow with the gate area.
- The comparator's noise has not been estimated.
- The delay line draws about 134 uW at tt, against 55 uW in the first cut, because the larger bank gives the range that the mismatch draw needs.
- Near its flip the time comparator can leave g at an intermediate level for the rest of the cycle, because the TSPC flip-flop has no regeneration. The benches read g 2.7 ns into the next cycle.

## Layout

The core is drawn by layout/core.tcl, a Magic script that places the PDK's transistors with magic::gencell and draws every wire itself. `make layout` runs it in build/layout and writes build/layout/core.gds, and `make doc/core_layout.png` plots the result with layout/plot.py. The script prints the riser columns, the number of channel tracks, the cell's size and Magic's DRC count, and its log is build/layout/magic.log.

![Layout of the core](core_layout.png)

### Floorplan

The cell is 124.69 um wide and 39.34 um high. It has two bands that share the vss rail along its middle. The upper band holds the comparator without its input pair. Its nfets sit on the vss rail, a routing channel of 10 tracks lies above them and its pfets hang from the upper vdd rail. The valid gate is placed at the comparator's axis, and the output inverters, the latch, the injectors with their precharge and release devices, and the detectors follow outwards on each side, in that order. tcomp follows on the right, next to valid, and then the clock driver and the ramp detector. The lower band is drawn upside down, with its nfets hanging from the vss rail, its channel of 13 tracks below them and its pfets on the lower vdd rail. It holds the input pair at the same axis, the tail switch, the foot switch and the three legs on either side of the pair, and to the right the select switches, Mpre, the base capacitors and the trim bank.

Each transistor has a column of its own, and neighbouring columns are 0.3 um apart. A source or drain strip that goes to a supply runs straight into its rail on metal1. Every other terminal climbs on a minimum-width metal2 line into its band's channel, where each net has a horizontal metal3 track at a pitch of 0.7 um, and a via2 on a wider pad joins the two. The gate contacts of a device are joined by a metal1 bar that ends in a via beside the device, on the side away from the comparator's axis. Four nets pass between the two channels on metal2 risers, in columns that carry no other metal2: pre_p and pre_n at 5.6 um to the left and right of the axis, clkc at 7.2 um on both sides, and ramp. The two vdd rails are joined by a metal2 strap at the left-hand edge.

Each rail lies on a continuous tap row (substrate taps under vss, n-well taps under vdd), and each pfet row shares one n-well with its rail. No device reaches more than about 5 um from a tap.

Devices wider than 4 um (3.3 um for L = 1.15 um) are drawn with fingers. Devices of L = 0.15 um are drawn as separate single-finger instances instead, because the PCell alternates their gate contacts between the two ends of the device. LVS merges the parallel parts. The finger widths are rounded to 10 nm, so each drawn width is within 0.2 percent of the schematic's.

| Device | Schematic W / L, um | Drawn |
|---|---|---|
| Minp, Minn | 6.5 / 1.15 | two instances of 3.25 each (common centroid) |
| Mleg0, Mleg1, Mleg2 | 38.5, 26, 19 / 1.15 | a half on each side of the pair, of 6 x 3.21, 4 x 3.25 and 3 x 3.17 um fingers |
| Mfoot | 10.78 / 0.15 | four instances of 2.70, two on each side of the pair |
| Mtail | 6 / 0.15 | two instances of 3, one on each side of the pair |
| Mtailpre | 1 / 0.15 | two instances of 0.5, one on each side of the pair |
| Minjp, Minjn | 14 / 0.3 | 4 fingers of 3.5 |
| Msel0 | 6 / 0.15 | two instances of 3 |
| Mbankn5 | 7.39 / 0.15 | two instances of 3.70 |
| Mbasea, Mbaseb | 11.5, 8 / 0.3 | 3 fingers of 3.83 and 2 fingers of 4 |
| Mcap4, Mcap5 | 7.32, 14.63 / 0.3 | 2 and 4 fingers of 3.66 |

The 73 transistors of the schematic are drawn as 85 instances with 118 fingers in all. The two dummies of the input pair come on top.

### Matching

The input pair is one row of six L = 1.15 um fingers in the order dummy, A, B, B, A, dummy, where A is Minp and B is Minn. Both centroids lie on the axis. The dummies have the pair's size and all four terminals on vss, so LVS drops them. The B fingers are turned so that the drains of each side face each other and the sources face outwards, so each pre node runs beside the other pre node rather than beside the tail. The legs continue the same row on both sides, in halves of equal size, so they share the pair's axis and follow its gradients.

The comparator is mirrored about the same axis. Every device of the left half has its image on the right with the p and n nets swapped, including the direction of its gate contact. The two nfet stacks of the valid gate are split by their gates, so that the stack devices driven by det_p sit on the left and those driven by det_n on the right. The detector nodes therefore never cross the axis.

The tracks follow the mirror too. A pair of nets that stays on its own side of the axis (pre, det, out and inj in the upper channel) shares one track. The pairs that cross the axis are stacked in mirror order around clkc (stack and lat in the upper channel, pre and the inputs in the lower one), so that each net has the image of the other's neighbours. In the lower channel the stubs and risers of these pairs run on through the whole stack, so that both nets of a pair cross the same tracks. In the upper channel a stub stops at its own track, because running it on added 1.6 fF to each latch node. Mirrored nets also get mirrored lengths, so a shorter track is drawn out to the length of its partner. Note that the core's outline is not centred on the axis, because tcomp and the trim bank lie to the right.

### Checks

From `signoff run signoff/core.toml --only drc,lvs,pex -j 2`. `signoff extract signoff/core.toml core` runs the same match in seconds and writes build/extracted/core.spice.

| Check | Result |
|---|---|
| drc, the PDK's KLayout deck and Magic's full rules | 0 errors |
| lvs, Magic extraction and netgen | match |
| size | 124.69 x 39.34 um (core.area_um2 = 4905.5) |
| wiring capacitance, sum over the netlist | 532.7 fF |

Antenna and density rules were not run.

The table below gives each net's wiring capacitance in fF from the extracted layout: the sum of its capacitance to the substrate, the supplies and every other net, from build/signoff/core/netlists/core.spice of the same run. The devices' own junction and gate capacitances are not included.

| Net | fF | Net | fF |
|---|---|---|---|
| lat_p | 12.7 | lat_n | 13.0 |
| pre_p | 12.2 | pre_n | 12.4 |
| det_p | 10.0 | det_n | 10.1 |
| inj_p | 4.7 | inj_n | 5.2 |
| stack_a | 2.8 | stack_b | 3.5 |
| inp | 5.3 | inn | 5.2 |
| outp | 2.4 | outn | 2.5 |
| tail | 15.2 | valid | 9.1 |
| clkc | 32.9 | clkt | 9.5 |
| ramp | 29.9 | foot | 46.6 |
| leg0 | 26.4 | leg1 | 23.2 |
| leg2 | 20.4 | vcm | 45.8 |

The largest part of each latch node's wiring is its coupling to clkc (3.1 fF on lat_p and 3.2 fF on lat_n), then to vss (2.7 and 2.6 fF) and to its own detector node (1.7 and 1.2 fF). Mirrored nets differ by at most 0.7 fF (the stack nodes), and by 0.3 fF on the latch. lat_n couples 0.7 fF more than lat_p to valid, whose track runs on to tcomp on the right. The wire estimates in spice/core.spice (8 fF on clkc, 3 fF on clkt, 5 fF on valid) are well below these figures, and the comparator's inner nodes and the delay line's ramp, foot and leg nodes carry no estimate at all.

### Trim on the extracted core

Bench core_trim of signoff/core.toml (benches/core_check.sp, the searches and checks of core_trim without the offset searches) on the extracted core, from `signoff sim signoff/core.toml core_trim --corner CORNER --out build/layout2/v7_CORNER -j 1` for each of the four corners. The sampler, the DAC switches, the inv4 drivers and the two tcomp cells of the sign register and its dummy stay schematics.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| comparator's zero, LSB | 0.094 | 0.406 | beyond 1.9, error | 0.094 |
| flip codes c+ / c-, 16 LSB | 62 / 61 | 63 / 63 | not valid | 52 / 50 |
| flip codes c+ / c-, 4 LSB | 58 / 56 | 63 / 63 | not valid | 55 / 54 |
| flip codes c+ / c-, 1 LSB | 44 / 41 | 61 / 58 | not valid | 46 / 44 |
| trimmed code, 16 / 4 / 1 LSB | 62 / 58 / 43 | 63 / 63 / 60 | not valid | 52 / 55 / 46 |
| misses (row core_threshold_decisions, at most 0) | 0 | 4 | not measured | 0 |

The row is met at tt and ff_cold and missed at ss_hot and ss_cold. At tt the 16-LSB code of 62 lies above the range of 4 to 59 that every trimmed code must keep, and at ss_hot every code but one sits at the top of the bank. At ss_cold the sign register read 0 in every frame of the zero search, up to its limit of 1.97 LSB, so the comparator does not decide near zero before the sign register samples outp, 2.2 ns into the cycle. The checks that follow run from that wrong zero, so their codes are not valid.

The wiring slows the comparator's decision more than it slows the delay line, so the trims run well above the schematic's codes (Trim codes, above), which lie between 26 and 40. At tt the 16-LSB code stands about 32 codes, or about 77 ps, above the schematic's. The code follows every fast node. A placement with the latch at the axis cut lat to 12.1 fF but raised valid from 9.5 to 11.3 fF, and its codes rose. The denser placements tried so far moved each fast node by 1 to 2 fF, which cannot bring the codes back into range at ss_hot or the zero back at ss_cold. The comparator would have to be sized for the drawn loads, at least the valid gate's pfets (Mvalidp, 0.84 um) and the detectors (Mdetpp, 1.5 um), which drive valid and det through their wiring, and the latch devices (Mcrossp, Mkeepp) for the zero at ss_cold. The delay line's base capacitors (Mbasea, Mbaseb) would then have to grow by about the 77 ps found at tt, so that the codes return to the middle of the bank.
