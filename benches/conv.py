#!/usr/bin/env python3
"""Conversion bench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pestle import bench, measure, ngspice  # noqa: E402

# Reset is released in the low phase after edge 0, frame 0 starts SAMPLE at edge 5 and every
# five edges after, and the engine's first normal frame after calibration is frame 13.
FIRST_FRAME_EDGE = 5
STAIR_FIRST_FRAME = 13
# After the staircase, mid-scale codes each follow a conversion of the opposite sign
MID_SCALE = (63, 64)
INPUTS = measure.STAIRCASE + MID_SCALE


def edge(corner, index):
    """Time of rising clock edge number index at the pin."""
    period = 1 / corner.fclk
    return period + index * period


def frame_edge(frame):
    """Clock edge that starts SAMPLE of a frame."""
    return FIRST_FRAME_EDGE + 5 * frame


def input_pwl(corner):
    """Differential input: one code centre per frame, changed two cycles before its SAMPLE."""
    points = [(0.0, 0.0)]
    for step, code in enumerate(INPUTS):
        start = edge(corner, frame_edge(STAIR_FIRST_FRAME + step) - 2) + 0.1e-9
        points += [(start, points[-1][1]), (start + 50e-12, measure.code_centre(code))]
    return points


def pwl(points, scale=1.0, offset=0.0):
    return " ".join(f"{time * 1e9:.4f}n {offset + scale * value:.6f}" for time, value in points)


def read_time(corner, step):
    """Middle of the SAMPLE cycle after an input's frame, when dout holds its code."""
    return edge(corner, frame_edge(STAIR_FIRST_FRAME + step + 1)) + 0.5 / corner.fclk


def conversion_deck(corner, vr):
    vdd = corner.vdd
    period = 1 / corner.fclk
    stop = read_time(corner, len(INPUTS) - 1) + 0.05 / corner.fclk
    levels = input_pwl(corner)
    lines = bench.prelude("pestle-sar staircase", corner.header, corner.netlist)
    lines += [f"vvdd vdd 0 {vdd}"] + bench.references(vr)
    lines += [f"vinp_src vinp_s 0 pwl({pwl(levels, 0.5, bench.VCM)})", "rinp vinp_s vinp 50",
              f"vinn_src vinn_s 0 pwl({pwl(levels, -0.5, bench.VCM)})", "rinn vinn_s vinn 50"]
    lines += bench.clock_lines(corner)
    # release reset in the low phase, away from both clock edges
    lines += [f"vrst_src rst_s 0 pwl(0 0 {(edge(corner, 0) + 0.7 * period) * 1e9:.4f}n 0 "
              f"{(edge(corner, 0) + 0.7 * period + 50e-12) * 1e9:.4f}n {vdd})", "rrst rst_s rst_n 50",
              "vhold_src hold_s 0 0", "rhold hold_s cal_hold 50"]
    lines += bench.converter_lines()
    vectors = (["clk", "rst_n", "eoc", "cal_done", "cal_fail"] + bench.OUTPUTS + bench.TRIMS
               + ["i(vvdd)", "i(vrefp_src)", "i(vcm_src)", "i(vrefn_src)"])
    lines += [bench.options(corner.tighten), f".tran 100p {stop * 1e9:.3f}n",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(vectors), "run",
              "wrdata conv.txt " + " ".join(vectors),
              ".endc", ".end"]
    return lines, stop, vectors


def main():
    corner = bench.corner_from_environment()
    bench.link_cosim(corner.folder)
    vdd = corner.vdd
    vr = bench.reference()

    # Simulate the whole converter
    lines, stop, vectors = conversion_deck(corner, vr)
    print(f"conv: {corner.name}, {corner.fclk / 1e6:.0f} MHz, vr {vr} V, tolerances tightened "
          f"{corner.tighten:g} times, simulating {stop * 1e9:.0f} ns", flush=True)
    bench.simulate(corner, lines, "conv", stop)

    table = ngspice.read_table(corner.folder / "conv.txt", vectors)
    time = table["time"]

    # Check the calibration and read its codes
    cal_cycles = measure.calibration_cycles(time, table["clk"], table["rst_n"], table["cal_done"],
                                            table["cal_fail"], vdd)
    print(f"cal_cycles = {cal_cycles}")
    bench.print_trim_codes(table, vdd)
    # cal_done rises in C1 of the first staircase frame, so that frame is normal and has the final codes
    done = measure.crossings(time, table["cal_done"], vdd / 2)
    first = edge(corner, frame_edge(STAIR_FIRST_FRAME) + 2)
    if done.size == 0 or done[0] > first:
        raise measure.MeasurementError("calibration did not finish in C1 of the first staircase frame")

    # Read each code in the SAMPLE cycle that follows its frame
    codes = []
    for step, ideal in enumerate(INPUTS):
        when = read_time(corner, step)
        if measure.logic_level(time, table["eoc"], when, vdd) != 1:
            raise measure.MeasurementError(f"eoc low when input {step} is read")
        code = measure.read_code(time, [table[name] for name in bench.OUTPUTS], when, vdd)
        codes.append(code)
        label = "stair" if step < len(measure.STAIRCASE) else "mid"
        print(f"{label}_code_{ideal:03d} = {code}")
    stair = len(measure.STAIRCASE)
    wrong, worst = measure.staircase_errors(codes[:stair], measure.STAIRCASE)
    print(f"stair_wrong_codes = {wrong}")
    print(f"stair_max_error_codes = {worst}")
    print(f"mid_wrong_codes = {measure.staircase_errors(codes[stair:], MID_SCALE)[0]}")

    # Average the power over the staircase
    start = edge(corner, frame_edge(STAIR_FIRST_FRAME))
    end = edge(corner, frame_edge(STAIR_FIRST_FRAME + stair))
    supplies = [(vdd, table["i(vvdd)"]), (bench.VCM + vr / 2, table["i(vrefp_src)"]),
                (bench.VCM, table["i(vcm_src)"]), (bench.VCM - vr / 2, table["i(vrefn_src)"])]
    print(f"power_mw = {measure.mean_power(time, supplies, start, end) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasurementError) as err:
        print(f"conv: {err}", file=sys.stderr)
        sys.exit(1)
