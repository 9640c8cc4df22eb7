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

RESULTS_TABLE

## Building and testing

You need the machine's tools on PATH: ngspice 45 (with d_cosim, its Icarus shim and vlnggen), Icarus Verilog, Verilator with a C++ compiler (for the threshold servo), xschem, Yosys with read_slang, Python 3 with numpy and pytest, the SKY130 PDK under PDK_ROOT, and `signoff`, the project's sign-off command. Only a run of `signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the list in signoff/pending.

```
make        # netlist every xschem leaf and build the engine's cosimulation images
make test   # unit tests, then signoff run signoff/pestle_sar.toml
```

`make sim` runs the conversion bench at tt and prints the staircase codes. `.ci/run` installs what the build uses, builds from source, runs `make test` and prints signoff/pending.

## Simulation cost

CPU_TABLE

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
