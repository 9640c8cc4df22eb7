# Calibration engine

The calibration engine (module `cal_engine`, in `rtl/cal_engine.sv`) trims the three delays of the time comparator and holds them. After reset it puts the converter in calibration mode, reads the time comparator's decision g from the converter's output, binary-searches each 6-bit trim code at both residue polarities, and keeps the rounded mean of the two results in its three trim registers. The registers drive the trim select in transistors (spice/trim_regs.spice), which puts register 16 on the delay line in C2, register 4 in C3 and register 1 in C4. All logic runs on the rising edge of the 200 MHz converter clock, and every output comes straight from a register.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | Converter clock, 200 MHz |
| rst_n | in | 1 | Asynchronous reset, active low |
| cal_hold | in | 1 | Holds the engine idle while high. Calibration starts when it falls. |
| eoc | in | 1 | End of conversion, high during SAMPLE and during reset |
| dout | in | 7 | Converter result {b1..b7}, steady while eoc is high |
| cal_en | out | 1 | Calibration mode, taken by the converter at the start of each frame |
| cal_pol | out | 1 | Residue polarity in calibration (1 for +T, 0 for -T) |
| trim16 | out | 6 | Trim register 16, used in C2 |
| trim4 | out | 6 | Trim register 4, used in C3 |
| trim1 | out | 6 | Trim register 1, used in C4 |
| cal_done | out | 1 | Calibration finished. The next eoc belongs to a normal conversion. |
| cal_fail | out | 1 | A search ended at code 0 or 63 |

The parameters RESET16, RESET4 and RESET1 set the codes that the registers take in reset. They are the trimmed codes of the typical corner on the schematic core, so on that core the converter works at tt if you hold cal_hold high through reset and never calibrate. On the extracted core they leave the thresholds far from nominal, so the converter must be calibrated.

## Calibration sequence

Calibration starts when you release rst_n with cal_hold low, or when cal_hold falls. The engine then waits for an eoc edge, a rising clock edge at which it samples eoc high after sampling it low at the edge before. That edge starts C1 of a frame, so dout then holds the frame that has just ended, and a code that the engine changes there settles on the delay line before C2. Every later step of the search happens at an eoc edge, once per frame.

| Edge | Event |
|---|---|
| E0, the first eoc edge | cal_en and cal_pol rise, so the next frame is the first trial |
| E1 | Trial 1 codes (32, 32, 32) loaded, used in C2 to C4 of the frame now running |
| Ek, k = 2 to 12 | Result of trial k-1 read, trial k codes loaded |
| E6 | cal_pol falls, so trials 7 to 12 run at -T |
| E12 | cal_en falls, so the frame after trial 12 is a normal conversion |
| E13 | Result of trial 12 read, final codes loaded, cal_done and cal_fail set |

Each trial frame applies a residue of +T or -T in C2 (T = 16 LSB), C3 (T = 4) and C4 (T = 1). The engine reads g = 1 when the delay of that cycle's trim code was longer than the latch decision, taking g16 = dout[5] XNOR dout[4], g4 = dout[3] XNOR dout[2] and g1 = dout[1] XNOR dout[0]. The three codes are searched in parallel, MSB first. Trial i tries the code found so far with bit 6 - i set (i = 1 to 6), keeps the bit when g is 0 and clears it when g is 1. After six trials each code is the last one below its flip. The first six trials give c+ and the last six give c-.

At E13 the engine loads min(63, (c+ + c- + 2) >> 1) into each register and sets cal_fail if any of the six searches ended at 0 or 63. The frame that started at E13 - 1 took cal_en low, so it is a normal conversion with the final codes, and its eoc is the first one that you see with cal_done high.

From reset release to cal_done the engine takes 71 to 75 clock edges when the converter runs frames right after reset: two edges of the reset and cal_hold synchronisers, which run side by side, one start edge, up to five edges to E0 and 65 edges for thirteen frames. The plan allows 80 and the specification's limit is 200.

The engine does not track supply or temperature after cal_done. Calibrate again (raise and release cal_hold) after the supply or the temperature changes.

## Hold, restart and reset

cal_hold passes through a two-flop synchroniser. The engine stops three edges after cal_hold rises, with cal_en low, and stays idle while cal_hold is high. When cal_hold falls, the engine starts again from the beginning, so a calibration interrupted at any point is repeated in full. The registers keep their trial codes while the engine is held, so the converter's output is not trimmed until the next cal_done. A start clears cal_done and cal_fail. If cal_hold rises after cal_done, cal_done and the final codes stay until the next start.

rst_n resets every register at once and is released through a two-flop synchroniser. The cal_hold synchroniser resets to the held state, so a release of rst_n with cal_hold low looks like a falling cal_hold and starts a calibration. Because an eoc edge needs a low sample before it, an eoc held high through the converter's own reset is never taken as a frame boundary.

## Clock gating

The search and the trim registers run on a gated clock, so the engine draws no clock power after cal_done. The module `clock_gate` latches the enable while clk is low and ANDs it with clk. Its enable is high while a calibration runs and for the one edge that starts it. Only five registers stay on the free clock: the reset synchroniser (2), the cal_hold synchroniser (2) and the previous cal_hold sample that detects a start.

`clock_gate` is meant to be replaced by the kit's `sky130_fd_sc_hd__dlclkp` cell (GATE is enable, CLK is clk, GCLK is gated_clk). read_slang flattens the design by default. Add `--keep-hierarchy` to keep `clock_gate` as its own module of one latch and one AND gate for that mapping. The OpenROAD flow that does this mapping is not built yet, so the gate has not been timed.

## Synthesis

`yosys -p "read_slang rtl/cal_engine.sv; synth -top cal_engine; stat"` runs without errors or warnings from read_slang. It gives 475 generic cells, among them 76 flip-flops and one latch.

## ngspice view

In ngspice the engine runs in Icarus through d_cosim. The wrapper `cal_engine_view` in `rtl/cal_engine_view.sv` packs the ports into one input and one output vector, inverts every output and delays it by 150 ps, the clock-to-output time of a flip-flop. `make cosim` compiles it into `build/cosim/cal_engine.vvp`.

| Vector | Bits, MSB first |
|---|---|
| din[11:0] | clk, rst_n, cal_hold, eoc, dout[6:0], spare (tied low) |
| dq[21:0] | cal_en, cal_pol, trim16[5:0], trim4[5:0], trim1[5:0], cal_done, cal_fail, each inverted |

The SPICE side in `spice/cal_engine_view.spice` is the subcircuit

`cal_engine_view clk rst_n cal_hold eoc dout6 ... dout0 cal_en cal_pol trim16_5 ... trim16_0 trim4_5 ... trim4_0 trim1_5 ... trim1_0 cal_done cal_fail vdd vss`

It reads its inputs with adc_bridge at vdd/2 (10 ps delay) and drives each output through a dac_bridge from 0 to vdd (50 ps edges) and one kit inverter (the project's `inv` cell). The .param vdd must be defined, and vss must be the ground node because the bridge thresholds are taken from ground.

Note these points when you use the view in a bench:

- ngspice lowers the case of paths in sim_args, so the model loads `cal_engine.vvp` from the simulation folder. Link `build/cosim/cal_engine.vvp` into every run folder before ngspice starts.
- d_cosim adds 1 ns to every output unless its delay parameter is set. The view sets it to 1 ps.
- The Icarus state is not cleared between analyses, so run one transient per ngspice process.
- The inverters start from an unknown state, so the outputs settle in the first few hundred picoseconds of a run.

The view check `tests/engine/cal_engine_view.sp` drives the view with a 50-ohm clock, a reset, an eoc every five cycles and a fixed dout pattern in which g16 is always 0, g4 always 1 and g1 follows cal_pol. It checks the edges of cal_en, cal_pol and cal_done, the three registers in trial 1 (32, 32, 32) and after cal_done (63, 1, 33), and cal_fail. Each output is loaded with 5 fF. The clock-to-output delay below runs from the clock's 50 % crossing at E0 to that of cal_en, from `tests/engine/run.sh view`.

| Corner | Process, supply, temperature | cal_en delay | Errors |
|---|---|---|---|
| tt | tt, 1.8 V, 27 C | 251 ps | 0 |
| ss_hot | ss, 1.62 V, 125 C | 262 ps | 0 |
| ss_cold | ss, 1.62 V, -40 C | 281 ps | 0 |
| ff_cold | ff, 1.98 V, -40 C | 246 ps | 0 |

## Testbench

`tests/engine/cal_engine_tb.sv` is a self-checking Icarus testbench around a model of the converter. The model runs five-cycle frames with eoc high during SAMPLE and during reset, takes cal_en and cal_pol at each frame start, reads register 16 at the edge that starts C2, register 4 at C3 and register 1 at C4, and updates dout at the falling edge of C4. A register that moves at the edge that reads it, or a mode that moves at the edge that starts SAMPLE, inverts g, so a trial that uses such a frame fails. g is 1 when the code in use exceeds a flip code set for each threshold and polarity. The sign bits are random, so only the XNOR of each pair carries g, and dout is random in normal frames.

Each calibration is checked for twelve trial frames in a row before the frame in which cal_done rises, the polarity of each, the exact trial codes, no move of a code or of the mode while in use, the final codes against (c+ + c- + 2) >> 1 and their use in the first normal frame, the edge of cal_done, cal_fail, no calibration frame after cal_done, and a stopped gated clock with steady codes for 40 cycles after cal_done.

| Case | Runs |
|---|---|
| Calibration from reset | Typical flips with the converter's first frame at each of five offsets after reset, and with eoc held high for 12 cycles after reset |
| Unequal polarities | c+ above c- and c- above c+, odd and even sums, codes near 63 |
| Rail | A search ending at 0 at each polarity, one ending at 63, both ending at 63 (final limited to 63) |
| Start from cal_hold | cal_hold falls in each of the five phases of a frame |
| cal_hold during calibration | Held before the first trial, during trial 3, during the minus search and before the final codes, and a one-cycle pulse |
| Recalibration | cal_hold raised after cal_done and released with new flips |
| Noise | g decided against the flip moved by one code at random in 40 % of decisions, final within one code, four flip sets |
| Reset | Reset during a calibration, then a full calibration |
| Unknowns | Every output checked for X or Z at both clock edges from 1 ps after reset is applied |

Run the testbench, the synthesis check and the view check with `tests/engine/run.sh` (or one stage with `bench`, `synth` or `view`), or all three through pytest with `python3 -m pytest tests/engine`. The testbench ends with PASS or FAIL and exits non-zero on failure. It prints these figures, here from `tests/engine/run.sh bench`.

| Figure | Result | Meaning |
|---|---|---|
| failures | 0 | Failed checks, unknown outputs included |
| reset_unknowns | 0 | Outputs seen as X or Z after reset |
| cal_cycles | 83 | Most edges from reset release to cal_done, reached with eoc held high for 12 cycles after reset |
| calibrations | 31 | Calibrations that reached cal_done |
