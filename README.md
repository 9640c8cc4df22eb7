# pestle-sar

pestle-sar is a 7-bit, 40 MS/s differential SAR ADC on SKY130 for one IF channel of an automotive radar receiver. It converts a 1.6 Vpp differential input in five cycles of a 200 MHz clock: one to sample and four to resolve. A voltage comparator decides bits 1, 2, 4 and 6. A time comparator, a TSPC flip-flop clocked by a trimmed delay line, reads how fast the comparator's latch decides and so gives bits 3, 5 and 7 in the same cycles. A calibration engine in SystemVerilog trims the three delays after reset, one trial per frame at both residue polarities, so that the comparator's offset cancels, and holds the three codes; trim_regs only selects the code of each cycle.

```
 vinp ─┐                        ┌─────────── cdac (p) ◄── vrefp vcm vrefn
       ├─ sampler ── topp/topn ─┤                         ▲ bottom plates hi/lo
 vinn ─┘  (cal: vcm)            └─────────── cdac (n)     │
                 │ topp/topn                              │
                 ▼                                        │
   clkc ──► comparator ── outp/outn, valid ──► sar_seq ───┘──► dout[6:0], eoc
            (preamp + latch)  valid ─► tcomp ── g ──►│
   clkc ──► delay_line ── clkt ───────┘              │
              ▲ code[5:0], sel[2:0] ◄── trim_regs ◄──┤ l1..l4
 clk, rst_n ──► sar_seq ◄── cal_en, cal_pol ── cal_engine ◄── cal_hold
                trim_regs ◄── trim16, trim4, trim1 ──┘      └──► cal_done, cal_fail
```

## Results

The table is spec/table.md of `signoff run signoff/pestle_sar.toml --only spec`, run on 2026-12-20 on the working tree that became the commit after d9fc869 (the run took 2264 s of wall time while other simulations shared the machine). Every transistor figure comes from the schematic netlists and holds for the schematic core only (see Drawn core), and the model and logic rows have nothing to measure yet; those rows are listed in signoff/pending with their reasons. The converter uses one reference at every corner and mismatch sample: vr = 0.8314 V, written in benches/reference.spice with the run that made it.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Transistors: codes of the 20-step code-centre staircase that are not exact | at most 0 | 0 | codes | tt | 0 | 0 | met on the schematic |
| Transistors: largest staircase error against the ideal code | at most 1 | 1 | codes | ff_cold | 0 | 1 | met on the schematic |
| Transistors: clock cycles from reset release to calibration done | at most 200 | 71 | cycles | tt | 71 | 71 | met on the schematic |
| Transistors: power from supply and reference at 40 MS/s | at most 1.5 | 0.5484 | mW | tt | 0.5484 | 0.5484 | met on the schematic |
| Transistors: 16-LSB threshold error after trim | at most 1 | 0.375 | LSB | tt | 0.0469 | 0.375 | met on the schematic |
| Transistors: 4-LSB threshold error after trim | at most 0.5 | 0.2812 | LSB | tt | 0.1406 | 0.2812 | met on the schematic |
| Transistors: 1-LSB threshold error after trim | at most 0.5 | 0.1406 | LSB | ss_cold | 0 | 0.1406 | met on the schematic |
| Transistors, mismatch: 16-LSB threshold error after trim | at most 1 | 0.6094 | LSB | tt sample 3 | 0.375 | 0.6094 | met on the schematic |
| Transistors, mismatch: 4-LSB threshold error after trim | at most 0.5 | 0.3281 | LSB | tt sample 1 | 0.0938 | 0.3281 | met on the schematic |
| Transistors, mismatch: 1-LSB threshold error after trim | at most 0.5 | 0.2812 | LSB | tt sample 1 | 0.1406 | 0.2812 | met on the schematic |
| Transistors: 16-LSB threshold error before trim | no limit | 0.1172 | LSB | tt | 0.0234 | 4.3828 | measured on the schematic (stretch) |
| Transistors: 4-LSB threshold error before trim | no limit | 0.1211 | LSB | tt | 0.1211 | 0.957 | measured on the schematic (stretch) |
| Transistors: 1-LSB threshold error before trim | no limit | 0.0977 | LSB | tt | 0.0039 | 0.8398 | measured on the schematic (stretch) |
| Transistors, mismatch: 16-LSB threshold error before trim | no limit | 0.3516 | LSB | tt sample 1 | 0.3516 | 0.8203 | measured on the schematic (stretch) |
| Transistors, mismatch: 4-LSB threshold error before trim | no limit | 0.3008 | LSB | tt sample 1 | 0.2773 | 0.6758 | measured on the schematic (stretch) |
| Transistors, mismatch: 1-LSB threshold error before trim | no limit | 0.2461 | LSB | tt sample 1 | 0.2461 | 0.457 | measured on the schematic (stretch) |
| Model: ENOB with the input near Nyquist | at least 5.8 |  | bits |  |  |  | not measured |
| Model: SNDR with the input near Nyquist | at least 36.7 |  | dB |  |  |  | not measured |
| Model against transistors: largest staircase code difference | at most 1 |  | codes |  |  |  | not measured |
| Model: ENOB near Nyquist at the typical corner | at least 6.3 |  | bits |  |  |  | not measured (stretch) |
| Transistors: staircase codes that are not exact at 50 MS/s | at most 0 | 0 | codes | tt fclk=250000000.0 | 0 | 0 | met on the schematic (stretch) |
| Logic: failures of the self-checking engine bench | at most 0 |  | failures |  |  |  | not measured |
| Logic: engine outputs unknown after reset in Icarus | at most 0 |  | outputs |  |  |  | not measured |
| Logic: routing violations after the OpenROAD flow | at most 0 |  | violations |  |  |  | not measured |
| Logic: worst setup or hold slack at the slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Logic: worst setup or hold slack at the fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |

The exact staircase is specified at tt only. At the other corners conv prints it too: ss_hot and ss_cold convert all 20 codes exactly, and ff_cold reads codes 3, 9, 16 and 22 one low and 105, 111, 118 and 124 one high. That is the converter's gain, +1.0 percent against tt at ff_cold in the cdac bench (doc/dac.md): the top plates' parasitic capacitance and the sampler's charge injection come to about 5.5 percent of the array at tt, and the array's MIM capacitance is 20 percent lower at the low capacitance corner. The gain stays within the 1.5 percent of the plan at every corner.

The trimmed codes (16, 4 and 1 LSB) are 31/22/23 at tt, 48/18/23 at ss_hot, 30/25/26 at ss_cold, 29/28/28 at ff_cold and 28 to 30, 19 to 21 and 20 to 23 over the four mismatch samples, all between 4 and 59 and none with cal_fail. Calibration ends 71 clock cycles after reset release. The crossed corners, run by `make crossed` outside CI, are recorded in doc/crossed.md.

## Drawn core

The core (comparator, delay line and tcomp) is drawn by layout/core.tcl, a Magic script that places the PDK's devices and draws every wire, and has its own configuration, signoff/core.toml. `signoff run signoff/core.toml -j 4` on 2026-12-21 gave DRC 0 errors (the PDK's KLayout deck and Magic's full rules), an LVS match and 124.69 x 39.34 um (4905.5 um2), with 533 fF of wiring in the extracted netlist. Its one row is missed on the extracted core, and conv and thresh therefore still simulate the schematic core with its wire estimates. On the extracted core the converter fails. The 16-LSB trim runs out of its bank, calibration ends with cal_fail at ss_hot, ss_cold and ff_hot_lv, and the exact staircase at tt, the 16-LSB threshold at ss_hot and the 50 MS/s stretch row are missed.

| Core row | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|
| Core, extracted: time-comparator decisions on the wrong side of a trimmed threshold | at most 0 | 0 | 4 | zero not found | 0 | missed on the extracted layout |

The wiring slows the comparator more than the delay line, so the trims run high (62/58/43 at tt, 63/63/60 at ss_hot), and at ss_cold the comparator no longer decides near zero before the sign register samples it. doc/core.md (Layout) gives the floorplan, the wiring of each net and the attempts, and the row stands in signoff/pending. On the schematic core the row is met at tt. A planted fault, the delay line's C2 leg drawn 0.5 um long instead of 1.15 um (tests/faults/delay_leg_length.patch), is caught by the same bench on the schematic core at tt.

![Layout of the core](doc/core_layout.png)

## Building and testing

You need the machine's tools on PATH: ngspice 45 (with d_cosim, its Icarus shim and vlnggen), Icarus Verilog, Verilator with a C++ compiler (for the threshold servo), xschem, Magic, Netgen and KLayout, Yosys with read_slang, Python 3 with numpy and pytest, the SKY130 PDK under PDK_ROOT, and `signoff`, the project's sign-off command. Only a run of `signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the list in signoff/pending.

```
make        # netlist every xschem leaf, draw the core and build the engine's cosimulation images
make test   # unit tests, then signoff run on signoff/pestle_sar.toml and signoff/core.toml
```

`make sim` runs the conversion bench at tt and prints the staircase codes. `.ci/run` installs what the build uses, builds from source, runs `make test` and prints signoff/pending.

Longer runs stay outside CI and are recorded in doc/: `make blocks` runs every block bench at the four corners, `make crossed` the shortest bench of each block at the crossed corners (doc/crossed.md), and `make -j2 convergence` conv at tt with the benches' tolerances and with each of them four times tighter (below). `signoff sim` exits non-zero while a row of conv has no value, so make reports an error for the convergence runs although both complete.

## Simulation cost

The CPU times below were printed by each run of the signoff run above, one ngspice thread each, with eight or more simulations sharing the eight cores for most of it, so they are upper bounds.

| Run | Where | Clock cycles | CPU, s | CPU per cycle, s |
|---|---|---|---|---|
| conv | tt | 181.6 | 393 | 2.16 |
| conv | ss_hot | 181.6 | 358 | 1.97 |
| conv | ss_cold | 181.6 | 409 | 2.26 |
| conv | ff_cold | 181.6 | 419 | 2.31 |
| conv | tt, 250 MHz | 181.6 | 501 | 2.76 |
| thresh | tt | 608 | 1327 | 2.18 |
| thresh | ss_hot | 608 | 1290 | 2.12 |
| thresh | ss_cold | 608 | 1469 | 2.42 |
| thresh | ff_cold | 608 | 1529 | 2.52 |
| thresh | tt sample 1 | 608 | 1444 | 2.38 |
| thresh | tt sample 2 | 608 | 1581 | 2.60 |
| thresh | tt sample 3 | 608 | 1486 | 2.45 |
| thresh | tt sample 4 | 608 | 1484 | 2.44 |

The budget of the plan is 2.5 s of CPU per clock cycle, one thread at tt: conv takes 2.16 s and thresh 2.18 s there. conv at tt took 2.30 s per cycle in the convergence run below, with three other simulations on the machine. The same figures run higher under load. In the clean-clone CI run of commit 1271b6b, which shared the eight cores with other simulations and a layout job, conv at tt took 2.73 s and thresh at tt 2.44 s per cycle.

The clean-clone `.ci/run` of commit 9a94280, with an empty HOME and nothing else on the machine, took 2188 s (36 minutes) on 8 cores on 2026-12-21, and conv and thresh at tt took 2.35 s and 2.45 s per cycle. The clean-clone run of commit ad4fdda, which moves shared bench code into pestle/bench.py and leaves every deck unchanged, took 2601 s (43 minutes) the same night, with conv and thresh at tt at 2.82 s and 2.79 s per cycle, above the budget of 2.5 s. Nothing else of this project ran on the machine during either, and the cause of the spread was not found. Both runs ended SIGNOFF OPEN for both configurations, and the converter's spec table was the one above. The clean-clone run of commit 979aff5, which changes documents only, took 4712 s (79 minutes) on 2026-12-21 on an 8-core host that reports an Intel Xeon Processor at 2.00 GHz, with nothing else of this project running; conv and thresh at tt took 5.52 s and 5.30 s per cycle, above the budget of 2.5 s. It ended SIGNOFF OPEN for both configurations, and the Transistors rows of its spec table were those above. The core's configuration runs on two cores beside the converter's.

conv runs 181.6 cycles: five to the first frame, calibration, the 20 staircase codes and the two code-centre inputs at 63 and 64. thresh runs 608 cycles: 210 for the servo to lock and find the six flips before trim, and 398 from the release of cal_hold (calibration, the zeros and the flips after trim).

The converter holds 698 transistors: 24 in the sampler, 140 in each capacitor array, 73 in the core, 229 in sar_seq, 48 in trim_regs (the selects of the trim codes, which the engine stores) and 44 in the inverters that the engine's view drives.

The benches' tolerances are ngspice's defaults (reltol 1e-3, abstol 1e-12 A, vntol 1e-6 V) with a charge tolerance of 1e-15 C and KLU. `make convergence` ran conv at tt with them and with every tolerance four times tighter (2026-12-20, the netlists of the results above): the trim codes were 31/22/23 in both, at 250 MHz 37/24/25 against 38/24/26, and every staircase and code-centre code was the same. With a charge tolerance of 1e-14 C an earlier netlist gave trim codes one and two codes away from the tighter run and two staircase codes wrong, so the tighter charge tolerance stays.

## Repository

| Path | Contents |
|---|---|
| xschem/ | Leaf cells: sampler, dac_switch, comparator, tcomp, delay_line and the logic leaves |
| spice/ | Hand-written levels: cdac, core, sar_seq, trim_regs, the engine's ngspice view, pestle_sar |
| layout/ | The core's Magic script and its plot |
| rtl/ | cal_engine.sv and its cosimulation wrapper |
| benches/ | Block benches (ngspice decks), the conversion, threshold and sequencer benches, the threshold servo, the converter's reference and the crossed corners |
| pestle/ | Bench and measurement code in Python |
| tests/ | Unit tests of the measurements, the benches, the servo and the engine, and the planted faults |
| signoff/ | The converter's and the core's configurations, the locked limits and the pending list |
| doc/ | Block descriptions, the design review and the design failures |
