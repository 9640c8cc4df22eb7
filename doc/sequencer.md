# Sequencer and trim registers

The sequencer (spice/sar_seq.spice) runs the five-cycle frame, captures the comparator's sign and the time comparator's output, decodes the bits, drives both DAC arrays and holds the result. The trim registers (spice/trim_regs.spice) hold the three delay codes and put the right one on the delay line in each cycle. Both are hand-written SPICE built from the project's logic leaves in xschem/ (inv, inv4, nand2, nand3, nor2, tgate, dlatch, dlatch_r, dlatch_s, dff, dffr).

## Frame

A thermometer of four flip-flops holds the phase: 0000 is SAMPLE, then 1000, 1100, 1110 and 1111 for C1 to C4, and back to 0000. The flip-flops are static master-slave cells (dffr), because each next state is formed from outputs of the same edge. rst_n holds the frame in SAMPLE.

| Signal | High during | Use |
|---|---|---|
| smp | SAMPLE | Sampler tracks |
| eoc | SAMPLE | dout holds the frame that just ended |
| clkc | clock high in C1 to C4, delayed | Comparator evaluates, delay line starts |
| l1 to l4 | from the fall of C1 (C2, C3, C4) to the fall of SAMPLE | DAC activity, cycle select, frame mode |
| ckb | buffered clock | Trim register writes |

The clock pin drives two inv4 stages (ckb). A chain of four inverters gives a delayed clock ckd. clkc is ckd gated by smp_b, so in C1 it rises 0.15 to 0.30 ns after the sampler control has fallen, at every corner. The window in which the sign can be captured is ckd high, so it closes with the delayed clock fall. The DAC moves on the low phase cklo, which starts when both ckb and ckd are low, so it moves only after the window has closed.

## Sign and bit decode

Two TSPC flip-flops (dff) capture outp and outn on the rising edge of valid AND ckd. Both latch outputs therefore carry the same load, and both DAC arrays and dout take the sign from this single register. If valid comes after the window or not at all, the register keeps the sign of the previous decision and tcomp has sampled valid low, so g is 0. The low bit of each pair is s xnor g, formed from the two sign flip-flops and g.

The bit latches b1 to b5 are transparent through their own cycle and follow s (or s xnor g). They close at the end of the cycle. The DAC reads them only after the fall of that cycle, so the stale sign at the start of a cycle never reaches it. The output register is seven latches that are open through C4 and close when SAMPLE starts, so dout is steady while eoc is high.

| Bit | Cycle | Value | DAC cap switched after the cycle |
|---|---|---|---|
| b1 | C1 | s | b1 (32 units) |
| b2, b3 | C2 | s, s xnor g | b2 (16), b3 (8) |
| b4, b5 | C3 | s, s xnor g | b4 (4), b5 (2) |
| b6, b7 | C4 | s, s xnor g | none |

Each cap has a pair of controls, hi and lo. hi moves the residue down (the cap's p-side bottom plate to vrefn and its n-side plate to vrefp), lo moves it up. A cap follows its own bit: 1 gives hi. All controls drop at the start of SAMPLE, so every bottom plate returns to vcm for the whole sampling cycle.

## Calibration frames

cal_en and cal_pol are taken into two reset latches only in the first half of SAMPLE (the clock high while l4 is still high), so a frame is either wholly normal or wholly a calibration frame, whenever the engine changes them. In a calibration frame the sampler takes vcm through its own gates, the comparator fires in every cycle as in conversion, and the DAC ignores the bits:

| After | Caps | Direction with cal_pol = 1 |
|---|---|---|
| C1 | b2 | up (residue +16 LSB) |
| C2 | b3 and b4 | down (+4 LSB) |
| C3 | b5 and the calibration cap | down (+1 LSB) |

cal_pol = 0 mirrors every step. The bits and dout are decoded as in a normal frame, so the engine reads g of each threshold as b_high xnor b_low.

## Trim registers

Three 6-bit registers of static latches, written at a rising clock edge: while we is high, the latches of register addr are open in the low phase before the edge and close on it. addr 0 is register 16 (used in C2), 1 is register 4 (C3), 2 is register 1 (C4), 3 writes nothing. rst_n sets them to the typical trimmed codes of the tt corner, made by the core_trim bench.

| Register | Reset value | Cycle |
|---|---|---|
| 16 | 49 | C2 |
| 4 | 38 | C3 |
| 1 | 36 | C4 |

sel0, sel1 and sel2 are high from the fall of the cycle before C2, C3 or C4 to the fall of that cycle, so code and sel change only while the delay line is idle. code is register 4 while sel1 is high, register 1 while sel2 is high, and register 16 otherwise, through transmission gates.

## Bench

benches/sar_seq.py drives the sequencer with a bench-side comparator: six frames with a fixed sequence of signs and time-comparator outputs, one with valid after the window, one with no valid at all, and two calibration frames of opposite polarity whose cal_en and cal_pol change in C3 of the frame before. It checks dout after each frame and every hi and lo at the end of each cycle against the reference model in pestle/sar.py, and prints the number of wrong bits and wrong controls, and the delay from the sampler's control to clkc.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| seq_wrong_bits | 0 | 0 | 0 | 0 |
| seq_wrong_controls | 0 | 0 | 0 | 0 |
| seq_clkc_after_sampler_ns | 0.276 | 0.378 | 0.388 | 0.185 |
| seq_clkc_delay_ns (C1) | 0.770 | 1.045 | 1.117 | 0.522 |

The figures come from `signoff sim signoff/pestle_sar.toml sar_seq --corner tt,ss_hot,ss_cold,ff_cold -j 4`.
