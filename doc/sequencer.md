# Sequencer and trim select

The sequencer (spice/sar_seq.spice) runs the five-cycle frame, opens the sampler and clocks the comparator, captures the comparator's sign, decodes the bits, drives both DAC arrays and holds the result for the calibration engine. The trim select (spice/trim_regs.spice) puts the engine's trim register for each cycle on the delay line. The three trim registers themselves are outputs of the synthesised engine. Both levels are hand-written SPICE built from the logic leaves in xschem/: inv, inv4, inv8, nand2, nor2, aoi21, tgate, cinv, cnand2, cnand3, signreg and dacdrv. Together they hold 271 transistors, 223 in sar_seq and 48 in trim_regs, as the bench counts them in the flattened netlist.

Most storage is dynamic. The phase counter, the bit latches and the mode latches keep their state on gate capacitance, which every frame refreshes. The longest hold is a bit latch from the end of C1 to C1 of the next frame, 20 ns at 200 MHz, and the bench reads every bit at the end of SAMPLE at ss_hot. The sign register is the one static cell, because it must resolve a decision that comes at the end of its window.

## Frame

A divide-by-five counter of three C2MOS flip-flops holds the cycle: SAMPLE is 000, then 100, 110, 111 and 011 for C1 to C4 (q1, q2, q3). The slaves change just after the rising edge. The master of each flip-flop is open while the clock is low and holds the complement of the next state, so its node changes just after the falling edge and names the cycle that follows. Every signal that must change at the clock fall (DAC steps, trim select, frame mode) is decoded from the master nodes, and every signal that must change at the rising edge (bit latches, eoc) from the slaves.

The masters open on mopen, the low phase that starts once clkc has also fallen. This delays every DAC step by about 0.2 ns at tt and 0.3 ns at ss_cold, so that a sign taken in the last picoseconds of the window reaches the bit latches before the DAC moves (see the margin in the results).

rst_n forces q1 and q3 low at the next rising edge. One edge in reset is therefore enough whatever the dynamic nodes held at power-up: the counter is then in SAMPLE, or in 010, which also goes to C1. In the first clock cycle of reset, the outputs decoded from the master nodes may still show the power-up state. They are correct from the first falling edge in reset on.

| Signal | High during | Use |
|---|---|---|
| smp, smp_b | smp from the fall of C4 to the start of C1, smp_b its complement | Sampler tracks while smp is high |
| clkc | clock high in C1 to C4, in C1 never before the sampler has opened | Comparator evaluates, delay line starts |
| eoc | SAMPLE | dout holds the frame that has just ended |
| step1_b, step2_b | low from the fall of C1 (C2) to the fall of C4 | DAC steps, trim select |
| step2, step3_b | step2 high from the fall of C2, step3_b low from the fall of C3, to the fall of C4 | DAC steps, trim select |
| ckb | clock, buffered twice | Engine clock |

The sampler tracks from the fall of C4, when the decision of C4 has been taken and the DAC returns to vcm, to the rising edge that starts C1. The edge that opens it comes from the clock pin through one AND-OR-invert gate and an eight-times inverter. clkc is the clock ANDed with smp_b delayed by four inverters, so in C2 to C4 it rises two gates after the clock, and in C1 it waits for the sampler. The sampler's own gates release the top plates one and two stages after smp_b (its native gate gn falls, then its pfet gate gp rises), and the bench takes the later of the two crossings of mid-supply as the moment the sampler opens. clkc then rises 0.126 ns after it at ff_cold and 0.279 ns at ss_cold, and 0.509 ns after the clock edge at ss_cold, which with the comparator's 1.227 ns for a residue of 0.1 LSB puts valid at about 1.74 ns.

## Sign register

The register is a cross-coupled inverter pair with a write stack on each side: outp in series with the clock pulls one node low, outn with the clock the other. The window is the clock's high phase, and it closes with the clock fall at the register itself. outp and outn each drive exactly one 2.52 um write gate, so the comparator's two outputs carry equal loads without a dummy, and valid is not used. The sign s and its complement sn are buffered from the two nodes of the one register. dout1 is a separate inverter on sn, so the pin's load does not slow the decision on its way to the DAC.

A decision that arrives near the fall writes the pair only partly, and the pair then regenerates to one side. The wide pull-ups (1.68 um) make it flip fast, and in the sweep every bit settles in its latch at least 0.14 ns before the DAC control of its cycle rises (seq_sweep_dac_margin_ns). A decision after the window, or none, leaves the previous sign, and tcomp has then sampled valid low, so g is 0.

## Bits and DAC controls

The low bit of each pair is s xnor g, made by two transmission gates steered by g. Five dynamic latches hold b1 to b5, each node holding the complement of its bit with one inverter after it that drives dout and the DAC. b1 is open in C1, b2 and b3 in C1 and C2, b4 and b5 in C1 to C3, so each closes at the rising edge after its cycle, when the sign has long settled, and none moves in SAMPLE. b1 to b3 use two gates in series. The inner gate is the one that stays on while the latch is closed, so the node between the gates only ever holds the latch's own value. dout1 and dout0 show the sign and the xnor of C4 directly, because neither changes before the decision of the next C1. The output register is therefore the bit latches themselves, and dout is steady from the start of SAMPLE to the engine's clock edge that ends it.

| Bit | Cycle | Value | Cap switched after the cycle |
|---|---|---|---|
| b1 | C1 | s | b1 (32 units) |
| b2, b3 | C2 | s, s xnor g | b2 (16), b3 (8) |
| b4, b5 | C3 | s, s xnor g | b4 (4), b5 (2) |
| b6, b7 | C4 | s, s xnor g | none |

Each cap has a pair of controls, hi and lo, from one dacdrv cell: hi = NOR(ab, not bit) and lo = NOR(ab, bit), where ab is low while the cap's step is applied, with one pull-up shared by both outputs. hi moves the residue down (the cap's p-side bottom plate to vrefn and its n-side plate to vrefp), lo moves it up, and a cap follows its own bit (1 is hi). The steps start at the fall of the cap's cycle and all end at the fall of C4, so every bottom plate is back at vcm for the whole of SAMPLE. The latch nodes drive only inverters. A dynamic node on a dacdrv's wide input was kicked half a volt below ground when the driver's output fell.

## Calibration frames

cal_en and cal_pol are taken by two dynamic latches that are open from the fall of C4 to the fall of SAMPLE, so a frame is wholly normal or wholly a calibration frame. The engine changes them after the edge that starts C1, and the bench changes them in C3 of the frame before. In a calibration frame the sampler takes vcm through its own gates from the fall of C4 on, the comparator fires in every cycle as in conversion, and the DAC ignores the bits:

| After | Caps | Direction with cal_pol = 1 | How the sequencer makes it |
|---|---|---|---|
| C1 | b2 | up (residue +16 LSB) | the b2 step starts with step1 and takes cal_pol inverted |
| C2 | b3 and b4 | down (+4 LSB) | b3 takes cal_pol, b4 copies b3 through transmission gates |
| C3 | b5 and the calibration cap | down (+1 LSB) | b5 takes cal_pol, the calibration cap copies b5 |

cal_pol = 0 mirrors every step, and the b1 cap stays at vcm. In a normal frame the calibration cap's controls are held low. The bits and dout are decoded as in a normal frame, so the engine reads g of each threshold as b_high xnor b_low.

## Trim select

sel0, sel1 and sel2 are high from the fall of the cycle before C2, C3 or C4 to the fall of that cycle, and all are low in SAMPLE and in the first half of C1. code is register 16 from the fall of C4 to the fall of C2, register 4 while sel1 is high and register 1 while sel2 is high, through one transmission gate per bit and register. code and sel therefore change only at a clock fall, one cycle ahead, and are steady from the rise of clkc to the end of the decision. The engine may write new codes 0.2 ns after the edge that starts C1, when register 16 is already on code, a full cycle before clkc of C2.

| Register | Cycle | sel (sel2, sel1, sel0) |
|---|---|---|
| 16 | C2 | 001 |
| 4 | C3 | 010 |
| 1 | C4 | 100 |

## Leaves

| Leaf | Function | Transistors |
|---|---|---|
| inv, inv4, inv8 | Inverters of one, four and eight times unit drive | 2 |
| nand2, nor2 | Two-input gates | 4 |
| aoi21 | y = NOR(a AND b, c), wide for the sampler's opening edge | 6 |
| tgate | Transmission gate | 2 |
| cinv, cnand2, cnand3 | Clocked inverter and NAND gates, the counter's stages | 4, 6, 8 |
| signreg | Sign register with its two write stacks | 8 |
| dacdrv | hi and lo of one cap | 7 |

## Ports

| sar_seq port | Direction | Function |
|---|---|---|
| clk, rst_n | in | Clock pin and active-low reset |
| outp, outn, valid, g | in | Comparator outputs and the time comparator's output. valid is not used |
| cal_en, cal_pol | in | Frame mode from the engine |
| dout6 to dout0 | out | Result, dout6 is b1 |
| eoc | out | High in SAMPLE |
| clkc | out | Comparator and delay line clock |
| smp, smp_b, cal, cal_b | out | Sampler controls |
| hi1, lo1 to hi5, lo5, hic, loc | out | DAC controls, hi moves the residue down |
| step1_b, step2, step2_b, step3_b | out | Cycle phases for trim_regs |
| ckb | out | Buffered clock for the engine |
| vdd, vss | inout | Supply |

| trim_regs port | Direction | Function |
|---|---|---|
| r16_5 to r16_0, r4_5 to r4_0, r1_5 to r1_0 | in | Trim registers from the engine, MSB first |
| step1_b, step2, step2_b, step3_b | in | Cycle phases from sar_seq |
| code5 to code0 | out | Trim code of the delay line |
| sel2, sel1, sel0 | out | One-hot cycle select of the delay line |
| vdd, vss | inout | Supply |

Both files add wire estimates on their long output nets: 8 fF on each DAC control, output to the engine and ckb, and 4 fF on each sampler control, code and select line.

## Bench

benches/sar_seq.py drives sar_seq and trim_regs with the sampler, both capacitor arrays and the delay line as their loads, the converter's reference and a bench-side comparator. outp, outn, valid, g, cal_en, cal_pol and the trim registers each come from a source through 50 ohm and one inverter. Reset holds one clock edge, as in the converter's benches. Seven frames check the function against the reference model in pestle/sar.py: normal frames, one decision 0.3 ns before the clock falls, a decision after the window, a cycle with no decision, two calibration frames of opposite polarity and a frame in which the engine writes new trim codes 0.2 ns after the start of C1. The bench reads every hi and lo 0.1 ns before each clock fall, code and sel at the rise of clkc and 0.1 ns before the fall, and dout at the start, middle and end of SAMPLE, the last at the engine's clock edge.

Then 61 decisions are swept from 2.30 to 2.90 ns after the clock edge at the source, 10 ps apart, one to a resolve cycle. Each follows an early decision of the other sign in the same cycle, so the register must flip. valid reaches the sequencer one inverter later, about 2.33 to 2.93 ns after the edge. At the moment the DAC control of the cycle first rises (for C4, at the engine's edge that ends the next SAMPLE), s must lie outside 20 to 80 percent of the supply and differ from sn. A decision 0.1 ns or more after the fall must leave the previous sign. The bench also counts caps whose hi and lo both rise in one cycle, and prints the smallest time by which the bit feeding a cap settles before that cycle's DAC control rises. The sweep frames' dout and DAC controls are checked against the signs that the register took.

| Figure | tt | ss_hot | ss_cold | ff_cold | tt, 250 MHz |
|---|---|---|---|---|---|
| seq_wrong_bits | 0 | 0 | 0 | 0 | 0 |
| seq_wrong_controls | 0 | 0 | 0 | 0 | 0 |
| seq_wrong_select | 0 | 0 | 0 | 0 | 0 |
| seq_sweep_undecided | 0 | 0 | 0 | 0 | 0 |
| seq_sweep_equal | 0 | 0 | 0 | 0 | 0 |
| seq_sweep_wrong_sign | 0 | 0 | 0 | 0 | 0 |
| seq_sweep_dac_reversals | 0 | 0 | 0 | 0 | 0 |
| seq_sweep_dac_margin_ns | 0.227 | 0.351 | 0.442 | 0.147 | 0.228 |
| seq_window_close_ns | 2.427 | 2.39 | 2.397 | 2.444 | 1.927 |
| seq_clkc_delay_c1_ns | 0.353 | 0.522 | 0.509 | 0.254 | 0.357 |
| seq_clkc_delay_ns (C2 to C4) | 0.147 | 0.206 | 0.209 | 0.11 | 0.146 |
| seq_clkc_after_sampler_ns | 0.176 | 0.259 | 0.279 | 0.126 | 0.179 |
| seq_mos_sar_seq | 229 | 229 | 229 | 229 | 229 |
| seq_mos_trim_regs | 48 | 48 | 48 | 48 | 48 |
| seq_mos | 277 | 277 | 277 | 277 | 277 |

The figures come from the schematic netlists with `signoff sim signoff/pestle_sar.toml sar_seq --corner tt,ss_hot,ss_cold,ff_cold -j 4` and, for the last column, `signoff sim signoff/pestle_sar.toml sar_seq --corner tt --at fclk=250e6`, with the bench's cell list holding sampler, dac_switch, delay_line and the logic leaves named at the top. seq_window_close_ns is the latest valid that the register took. At 250 MHz the clock falls at 2.0 ns and the sweep moves with it.
