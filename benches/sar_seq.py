#!/usr/bin/env python3
"""Sequencer bench with valid late and valid missing"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pestle import bench, measure, ngspice, sar  # noqa: E402

OUTPUTS = ["dout6", "dout5", "dout4", "dout3", "dout2", "dout1", "dout0"]
CONTROLS = [f"{side}{cap}" for cap in sar.CAPS for side in ("hi", "lo")]

# (s, g) for C1 to C4; LATE means valid after the window with the other sign, None no valid at all
LATE = "late"
FRAMES = [
    ([(1, 0), (0, 1), (1, 0), (1, 1)], False, 1),
    ([(0, 0), (1, 0), (0, 1), (0, 0)], False, 1),
    ([(1, 0), (LATE, 0), (0, 0), (1, 0)], False, 1),
    ([(0, 1), (1, 1), (None, 0), (0, 1)], False, 1),
    ([(1, 0), (1, 1), (0, 0), (1, 1)], True, 1),
    ([(0, 0), (0, 1), (1, 0), (0, 1)], True, 0),
]
FIRST_EDGE = 3
DECISION_NS = 1.0
LATE_NS = 3.6
RESET_NS = 3.9
CLKT_NS = 1.3


def resolved(decisions):
    """The (s, g) that the sequencer must keep: a late or missing valid keeps the last s and gives g = 0."""
    kept, last = [], 0
    for sign, late in decisions:
        if sign in (LATE, None):
            kept.append((last, 0))
        else:
            kept.append((sign, late))
            last = sign
    return kept, last


def waveforms(period, vdd):
    """PWL points of outp, outn, valid, g, cal_en and cal_pol for every frame."""
    waves = {name: [(0.0, 0.0)] for name in ("outp", "outn", "valid", "g", "cal_en", "cal_pol")}

    def step(name, when, value):
        waves[name] += [(when, waves[name][-1][1]), (when + 50e-12, value)]

    for number, (decisions, calibrating, polarity) in enumerate(FRAMES):
        first = FIRST_EDGE + 5 * number
        # mode is taken at the start of SAMPLE, two edges before C1
        step("cal_en", (first - 3) * period + period + 0.3e-9, vdd * calibrating)
        step("cal_pol", (first - 3) * period + period + 0.3e-9, vdd * polarity)
        for cycle, (sign, late) in enumerate(decisions):
            edge = period + (first + cycle) * period
            if sign is not None:
                rise = edge + (LATE_NS if sign == LATE else DECISION_NS) * 1e-9
                output = "outn" if sign in (0, LATE) else "outp"
                step(output, rise, vdd)
                step("valid", rise + 30e-12, vdd)
                step(output, edge + RESET_NS * 1e-9, 0.0)
                step("valid", edge + RESET_NS * 1e-9 + 30e-12, 0.0)
            step("g", edge + CLKT_NS * 1e-9, vdd * late)
    return waves


def deck_lines(corner):
    vdd, period = corner.vdd, 1 / corner.fclk
    stop = period + (FIRST_EDGE + 5 * len(FRAMES) + 2) * period
    lines = bench.prelude("sar_seq with valid late and missing", corner.header, corner.netlist, ("sar_seq",))
    lines += [f"vvdd vdd 0 {vdd}",
              f"vclk_src clk_s 0 pulse(0 {vdd} {period * 1e9:.4f}n 50p 50p {(period / 2 - 50e-12) * 1e9:.4f}n "
              f"{period * 1e9:.4f}n)", "rclk clk_s clk 50",
              f"vrst_src rst_s 0 pwl(0 0 {3.7 * period * 1e9:.4f}n 0 "
              f"{3.7 * period * 1e9 + 0.05:.4f}n {vdd})", "rrst rst_s rst_n 50"]
    for name, points in waveforms(period, vdd).items():
        lines += [f"v{name}_src {name}_s 0 pwl(" + " ".join(f"{t * 1e9:.4f}n {v:.4f}" for t, v in points) + ")",
                  f"r{name} {name}_s {name} 50"]
    lines += ["xseq clk rst_n outp outn valid g cal_en cal_pol " + " ".join(OUTPUTS)
              + " eoc clkc smp smp_b cal cal_b " + " ".join(CONTROLS) + " l1 l2 l3 l4 ckb vdd 0 sar_seq"]
    # loads: comparator clock, sampler and DAC drivers, trim register inputs
    lines += ["cl_clkc clkc 0 30f", "cl_smp smp 0 20f", "cl_smpb smp_b 0 20f", "cl_cal cal 0 10f",
              "cl_calb cal_b 0 10f", "cl_eoc eoc 0 10f"]
    lines += [f"cl_{name} {name} 0 10f" for name in OUTPUTS + CONTROLS + ["l1", "l2", "l3", "l4"]]
    lines += ["cl_ckb ckb 0 40f"]
    vectors = ["clk", "clkc", "smp", "eoc"] + OUTPUTS + CONTROLS
    lines += [f".tran 100p {stop * 1e9:.3f}n",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(vectors), "run", "wrdata seq.txt " + " ".join(vectors), ".endc", ".end"]
    return lines, vectors


def main():
    corner = bench.corner_from_environment()
    vdd, period = corner.vdd, 1 / corner.fclk
    lines, vectors = deck_lines(corner)
    deck = corner.folder / "sar_seq.sp"
    deck.write_text("\n".join(lines) + "\n")
    print(f"sar_seq: {corner.name}, {len(FRAMES)} frames", flush=True)
    ngspice.run(deck)
    table = ngspice.read_table(corner.folder / "seq.txt", vectors)
    time = table["time"]

    wrong_bits = wrong_controls = 0
    for number, (decisions, calibrating, polarity) in enumerate(FRAMES):
        first = FIRST_EDGE + 5 * number
        kept, _ = resolved(decisions)
        bits = sar.frame_bits(kept)
        for cycle in range(5):
            when = period + (first + cycle) * period - 0.2e-9
            want = sar.dac_state(bits, cycle, calibrating, polarity)
            for cap, (high, low) in want.items():
                got = (measure.logic_level(time, table[f"hi{cap}"], when, vdd),
                       measure.logic_level(time, table[f"lo{cap}"], when, vdd))
                if got != (high, low):
                    wrong_controls += 1
                    print(f"sar_seq: frame {number} cycle {cycle} cap {cap}: hi, lo {got}, expected {high, low}")
        when = period + (first + 4) * period + 0.5 * period
        code = measure.read_code(time, [table[name] for name in OUTPUTS], when, vdd)
        if code != sar.code_of(bits):
            wrong_bits += bin(code ^ sar.code_of(bits)).count("1")
            print(f"sar_seq: frame {number}: dout {code:07b}, expected {sar.code_of(bits):07b}")
    print(f"seq_wrong_bits = {wrong_bits}")
    print(f"seq_wrong_controls = {wrong_controls}")

    # comparator clock after the sampler opens
    edge = period + (FIRST_EDGE + 5) * period
    opened = measure.crossings(time, table["smp"], vdd / 2, rising=False)
    fired = measure.crossings(time, table["clkc"], vdd / 2, rising=True)
    opened, fired = opened[opened > edge][0], fired[fired > edge][0]
    print(f"seq_clkc_after_sampler_ns = {(fired - opened) * 1e9:.3f}")
    print(f"seq_clkc_delay_ns = {(fired - edge) * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasurementError) as err:
        print(f"sar_seq: {err}", file=sys.stderr)
        sys.exit(1)
