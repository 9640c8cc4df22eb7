# Calibration engine

The calibration engine (module `cal_engine`, in `rtl/cal_engine.sv`) trims the three delays of the time comparator. After reset it puts the converter in calibration mode, reads the time comparator's decision g from the converter's output, binary-searches each 6-bit trim code at both residue polarities, and writes the mean of the two results into the trim registers. All logic runs on the rising edge of the 200 MHz converter clock, and every output comes straight from a register.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | Converter clock, 200 MHz |
| rst_n | in | 1 | Asynchronous reset, active low |
| cal_hold | in | 1 | Holds the engine idle while high. Calibration starts when it falls. |
| eoc | in | 1 | End of conversion, high during SAMPLE and during reset |
| dout | in | 7 | Converter result {b1..b7}, stable while eoc is high |
| cal_en | out | 1 | Calibration mode, latched by the converter at the start of each frame |
| cal_pol | out | 1 | Residue polarity in calibration (1 for +T, 0 for -T) |
| data | out | 6 | Trim code to write |
| addr | out | 2 | Trim register: 0 is register 16, 1 is register 4, 2 is register 1 |
| we | out | 1 | Write strobe. trim_regs writes data at the rising edge where we is high. |
| cal_done | out | 1 | Calibration finished. The next eoc belongs to a normal conversion. |
| cal_fail | out | 1 | A search ended at code 0 or 63 |

## Calibration sequence

Calibration starts when you release rst_n with cal_hold low, or when cal_hold falls. The engine then waits for an eoc edge, which is a rising clock edge at which it samples eoc high after sampling it low at the edge before. The first such edge is E0. Right after E0 the engine raises cal_en and cal_pol and writes the first trial codes. Every later trial follows the same pattern around the edge E at which the previous result was read.

| Edge | Event |
|---|---|
| E | Result of the previous trial read (E0 for the first trial) |
| E+1, E+2, E+3 | Registers 16, 4 and 1 written with the next trial codes |
| E+4 | Trial frame starts and latches cal_en and cal_pol |
| E+5 | eoc of a frame that started before the writes, ignored |
| E+10 | Trial result read |

Each trial frame applies a residue of +T or -T in C2 (T = 16 LSB), C3 (T = 4) and C4 (T = 1). The engine reads g = 1 when the delay of that cycle's trim code was longer than the latch decision, taking g16 = dout[5] XNOR dout[4], g4 = dout[3] XNOR dout[2] and g1 = dout[1] XNOR dout[0]. The three codes are searched in parallel, MSB first. Trial i tries the code found so far with bit 5 - i set, keeps the bit when g is 0 and clears it when g is 1. After six trials each code is the last one below its flip. The first six trials run at cal_pol = 1 and give c+, and cal_pol falls right after the sixth result so that the next trial frame latches it. The last six give c-.

At the twelfth result edge E12 the engine clears cal_en, sets cal_fail if any of the six searches ended at 0 or 63, and then writes min(63, (c+ + c- + 2) >> 1) to each register at E12+1 to E12+3. The frame starting at E12+4 is a normal conversion with the final codes. The eoc edge at E12+5 still reports a calibration frame, so cal_done rises right after it, and the first eoc that you see with cal_done high (E12+10) belongs to a normal conversion.

In the testbench (`tests/engine/run.sh bench`), reset release to cal_done takes 131 to 135 clock edges when the converter runs frames right after reset. The specification's limit is 200. The count is two edges of reset synchroniser, two of cal_hold synchroniser, one start edge, up to five edges to E0, 120 edges for twelve trials and five to cal_done.

## Hold, restart and reset

cal_hold passes through a two-flop synchroniser. The engine stops three edges after cal_hold rises, with cal_en and we low, and stays idle while cal_hold is high. When cal_hold falls, the engine starts again from the beginning, so a calibration interrupted at any point is repeated in full. A start clears cal_done and cal_fail. If cal_hold rises after cal_done, cal_done stays high until the next start.

rst_n resets every register at once and is released through a two-flop synchroniser. The cal_hold synchroniser resets to the held state, so a release of rst_n with cal_hold low looks like a falling cal_hold and starts a calibration. Because an eoc edge needs a low sample before it, an eoc held high through the converter's own reset is never taken as a frame boundary.

## Clock gating

The search registers run on a gated clock, so the engine draws no clock power after cal_done. The module `clock_gate` latches the enable while clk is low and ANDs it with clk. Its enable is high while a calibration runs and for the one edge that starts it. Only five registers stay on the free clock: the reset synchroniser (2), the cal_hold synchroniser (2) and the previous cal_hold sample that detects a start. The gated clock also stops while cal_hold holds the engine idle.

`clock_gate` is meant to be replaced by the kit's `sky130_fd_sc_hd__dlclkp` cell (GATE is enable, CLK is clk, GCLK is gated_clk). read_slang flattens the design by default. Add `--keep-hierarchy` to keep `clock_gate` as its own module of one latch and one AND gate for that mapping. The OpenROAD flow that does this mapping is not built yet, so the gate has not been timed.

## Synthesis

`yosys -p "read_slang rtl/cal_engine.sv; synth -top cal_engine; stat"` runs without errors or warnings from read_slang. It gives 481 generic cells, among them 77 flip-flops and one latch.

## ngspice view

In ngspice the engine runs in Icarus through d_cosim. The wrapper `cal_engine_view` in `rtl/cal_engine_view.sv` packs the ports into one input and one output vector and delays every output by 150 ps, the clock-to-output time of a flip-flop. `make cosim` compiles it into `build/cosim/cal_engine.vvp`.

| Vector | Bits, MSB first |
|---|---|
| din[11:0] | clk, rst_n, cal_hold, eoc, dout[6:0], spare (tied low) |
| dq[15:0] | cal_en, cal_pol, data[5:0], addr[1:0], we, cal_done, cal_fail, three spares |

The SPICE side in `spice/cal_engine_view.spice` is the subcircuit

`cal_engine_view clk rst_n cal_hold eoc dout6 dout5 dout4 dout3 dout2 dout1 dout0 cal_en cal_pol data5 data4 data3 data2 data1 data0 addr1 addr0 we cal_done cal_fail vdd vss`

It reads its inputs with adc_bridge at vdd/2 (10 ps delay) and drives each output through a dac_bridge from 0 to vdd (50 ps edges) and then two kit inverters in series (nfet W 0.42 um, pfet W 0.84 um, L 0.15 um). The .param vdd must be defined, and vss must be the ground node because the bridge thresholds are taken from ground.

Note these points when you use the view in a bench:

- ngspice lowers the case of paths in sim_args, so the model loads `cal_engine.vvp` from the simulation folder. Link `build/cosim/cal_engine.vvp` into every run folder before ngspice starts.
- d_cosim adds 1 ns to every output unless its delay parameter is set. The view sets it to 1 ps.
- The Icarus state is not cleared between analyses, so run one transient per ngspice process.

The view check `tests/engine/cal_engine_view.sp` drives the view with a 50-ohm clock, a reset, an eoc every five cycles and a fixed dout pattern in which g16 is always 0, g4 always 1 and g1 follows cal_pol. It checks the edges of cal_en, cal_pol, we and cal_done, the six bus values at the first and final writes (32, 32, 32 and 63, 1, 32) and cal_fail. Each output is loaded with 5 fF. The clock-to-output delay below runs from the clock's 50 % crossing at E0 to that of cal_en, from `tests/engine/run.sh view`.

| Corner | Process, supply, temperature | cal_en delay | Errors |
|---|---|---|---|
| tt | tt, 1.8 V, 27 C | 272 ps | 0 |
| ss_hot | ss, 1.62 V, 125 C | 302 ps | 0 |
| ss_cold | ss, 1.62 V, -40 C | 311 ps | 0 |
| ff_cold | ff, 1.98 V, -40 C | 258 ps | 0 |

## Testbench

`tests/engine/cal_engine_tb.sv` is a self-checking Icarus testbench around a model of the converter. The model runs five-cycle frames with eoc high during SAMPLE and during reset, latches cal_en and cal_pol at each frame start and updates dout at the falling edge of C4. It holds trim registers of its own, and a cycle uses the value written two or more edges before it starts. A write one edge before or at the start of that cycle inverts g, so a trial that uses such a frame fails. g is 1 when the code in use exceeds a flip code set for each threshold and polarity. The sign bits are random, so only the XNOR of each pair carries g, and dout is random in normal frames.

Each calibration is checked for the 39 writes at the edges in the table above, the exact trial codes, the final codes against (c+ + c- + 2) >> 1, the frame that each trial uses (calibration mode, polarity, codes and no write while in use), the edges of cal_en and cal_done, cal_fail, and a stopped gated clock with no writes for 40 cycles after cal_done.

| Case | Runs |
|---|---|
| Calibration from reset | Typical flips with the converter's first frame at each of five offsets after reset, and with eoc held high for 12 cycles after reset |
| Unequal polarities | c+ above c- and c- above c+, odd and even sums, codes near 63 |
| Rail | A search ending at 0 at each polarity, one ending at 63, both ending at 63 (final limited to 63) |
| Start from cal_hold | cal_hold falls in each of the five phases of a frame |
| cal_hold during calibration | Held before the first trial, during trial 3, during the minus search and before the final write, and a one-cycle pulse |
| Recalibration | cal_hold raised after cal_done and released with new flips |
| Noise | g decided against the flip moved by one code at random in 40 % of decisions, final within one code, four flip sets |
| Reset | Reset during a calibration, then a full calibration |
| Unknowns | Every output checked for X or Z at both clock edges from 1 ps after reset is applied |

Run the testbench, the synthesis check and the view check with `tests/engine/run.sh` (or one stage with `bench`, `synth` or `view`), or all three through pytest with `python3 -m pytest tests/engine`. The testbench ends with PASS or FAIL and exits non-zero on failure. It prints these figures.

| Figure | Result | Meaning |
|---|---|---|
| failures | 0 | Failed checks, unknown outputs included |
| reset_unknowns | 0 | Outputs seen as X or Z after reset |
| cal_cycles | 143 | Most edges from reset release to cal_done, reached with eoc held high for 12 cycles after reset |
| calibrations | 31 | Calibrations that reached cal_done |
