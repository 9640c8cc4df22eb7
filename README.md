# pestle-sar

pestle-sar is a 7-bit, 40 MS/s differential SAR ADC on SKY130 for one IF channel of an automotive radar receiver. It converts a 1.6 Vpp differential input in five cycles of a 200 MHz clock: one to sample and four to resolve. A voltage comparator decides bits 1, 2, 4 and 6. A time comparator, a TSPC flip-flop clocked by a trimmed delay line, reads how fast the comparator's latch decides and so gives bits 3, 5 and 7 in the same cycles. A calibration engine in SystemVerilog trims the three delays after reset, at both residue polarities, so that the comparator's offset cancels.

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
                trim_regs ◄── data, addr, we ──┘      └──► cal_done, cal_fail
```

## Results

The table is spec/table.md of `signoff run signoff/pestle_sar.toml`, run by `.ci/run` on a clean clone of commit ebec848 on 2026-12-20. Every transistor figure comes from the schematic netlists (no layout is drawn yet), and the model rows have no model to measure yet. The rows that are missed or not measured are listed with their values and reasons in signoff/pending. The exact staircase at tt misses by two codes, 16 and 111, whose C2 residue is 15.5 LSB.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Transistors: codes of the 20-step code-centre staircase that are not exact | at most 0 | 2 | codes | tt | 2 | 2 | missed on the schematic |
| Transistors: largest staircase error against the ideal code | at most 1 | 2 | codes | ss_cold | 1 | 2 | missed on the schematic |
| Transistors: clock cycles from reset release to calibration done | at most 200 | 131 | cycles | tt | 131 | 131 | met on the schematic |
| Transistors: power from supply and reference at 40 MS/s | at most 1.5 | 0.4911 | mW | tt | 0.4911 | 0.4911 | met on the schematic |
| Transistors: 16-LSB threshold error after trim | at most 1 |  | LSB |  |  |  | not measured |
| Transistors: 4-LSB threshold error after trim | at most 0.5 |  | LSB |  |  |  | not measured |
| Transistors: 1-LSB threshold error after trim | at most 0.5 |  | LSB |  |  |  | not measured |
| Transistors, mismatch: 16-LSB threshold error after trim | at most 1 | 0.502 | LSB | tt sample 1 | 0.3652 | 0.502 | met on the schematic |
| Transistors, mismatch: 4-LSB threshold error after trim | at most 0.5 | 0.4453 | LSB | tt sample 3 | 0.2812 | 0.4453 | met on the schematic |
| Transistors, mismatch: 1-LSB threshold error after trim | at most 0.5 | 0.3047 | LSB | tt sample 3 | 0.2344 | 0.3047 | met on the schematic |
| Transistors: 16-LSB threshold error before trim | no limit |  | LSB |  |  |  | not measured (stretch) |
| Transistors: 4-LSB threshold error before trim | no limit |  | LSB |  |  |  | not measured (stretch) |
| Transistors: 1-LSB threshold error before trim | no limit |  | LSB |  |  |  | not measured (stretch) |
| Transistors, mismatch: 16-LSB threshold error before trim | no limit |  | LSB |  |  |  | not measured (stretch) |
| Transistors, mismatch: 4-LSB threshold error before trim | no limit |  | LSB |  |  |  | not measured (stretch) |
| Transistors, mismatch: 1-LSB threshold error before trim | no limit |  | LSB |  |  |  | not measured (stretch) |
| Model: ENOB with the input near Nyquist | at least 5.8 |  | bits |  |  |  | not measured |
| Model: SNDR with the input near Nyquist | at least 36.7 |  | dB |  |  |  | not measured |
| Model against transistors: largest staircase code difference | at most 1 |  | codes |  |  |  | not measured |
| Model: ENOB near Nyquist at the typical corner | at least 6.3 |  | bits |  |  |  | not measured (stretch) |
| Transistors: staircase codes that are not exact at 50 MS/s | at most 0 | 2 | codes | tt fclk=250000000.0 | 2 | 2 | missed on the schematic (stretch) |
| Logic: failures of the self-checking engine bench | at most 0 |  | failures |  |  |  | not measured |
| Logic: engine outputs unknown after reset in Icarus | at most 0 |  | outputs |  |  |  | not measured |
| Logic: routing violations after the OpenROAD flow | at most 0 |  | violations |  |  |  | not measured |
| Logic: worst setup or hold slack at the slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Logic: worst setup or hold slack at the fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |

## Building and testing

You need the machine's tools on PATH: ngspice 45 (with d_cosim, its Icarus shim and vlnggen), Icarus Verilog, Verilator with a C++ compiler (for the threshold servo), xschem, Yosys with read_slang, Python 3 with numpy and pytest, the SKY130 PDK under PDK_ROOT, and `signoff`, the project's sign-off command. Only a run of `signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the list in signoff/pending.

```
make        # netlist every xschem leaf and build the engine's cosimulation images
make test   # unit tests, then signoff run signoff/pestle_sar.toml
```

`make sim` runs the conversion bench at tt and prints the staircase codes. `.ci/run` installs what the build uses, builds from source, runs `make test` and prints signoff/pending.

## Simulation cost

The CPU times below were printed by each run of the same CI run, one ngspice thread each, with up to eight runs sharing the machine. They count the main transient only, not the short reference run.

| Run | Where | Clock cycles | CPU, min | CPU per cycle, s |
|---|---|---|---|---|
| conv | tt | 240 | 40.0 | 10.00 |
| conv | ss_hot | 240 | 36.2 | 9.05 |
| conv | ss_cold | 240 | 42.2 | 10.55 |
| conv | ff_cold | 240 | 42.7 | 10.67 |
| conv | tt, 250 MHz | 240 | 36.9 | 9.21 |
| thresh | tt | 638 | 57.3 | 5.38 |
| thresh | ss_hot | 458 | 39.0 | 5.10 |
| thresh | ss_cold | 458 | 41.5 | 5.43 |
| thresh | ff_cold | 458 | 45.7 | 5.99 |
| thresh | tt sample 1 | 458 | 38.1 | 4.99 |
| thresh | tt sample 2 | 458 | 40.9 | 5.36 |
| thresh | tt sample 3 | 458 | 37.8 | 4.95 |
| thresh | tt sample 4 | 458 | 38.4 | 5.02 |

The budget of the plan is 2.5 s of CPU per clock cycle, one thread at tt. It is missed by a factor of 2 in thresh and 4 in conv. The converter holds about 1120 BSIM4 transistors, 800 of them in sar_seq and trim_regs, and in a 20-cycle profile at tt with the thresh options ngspice spent about 6 ms on each Newton iteration of the whole circuit and about 800 iterations on each 5 ns cycle. conv also tightens the charge tolerance, which doubles its time points, because the exact staircase needs the time comparator right to about 2 ps. That CI run took about 83 minutes of wall time on 8 cores (4850 s in the spec check), against the 60 minutes allowed, because conv at the four corners runs first and the four mismatch runs of thresh can start only after it.

## Repository

| Path | Contents |
|---|---|
| xschem/ | Leaf cells: sampler, dac_switch, comparator, tcomp, delay_line and the logic leaves |
| spice/ | Hand-written levels: cdac, core, sar_seq, trim_regs, the engine's ngspice view, pestle_sar |
| rtl/ | cal_engine.sv and its cosimulation wrapper |
| benches/ | Block benches (ngspice decks), the conversion, threshold and sequencer benches, and the threshold servo |
| pestle/ | Bench and measurement code in Python |
| tests/ | Unit tests of the measurements, the servo and the engine |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| doc/ | Block descriptions, the design review and the design failures |
