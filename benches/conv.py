#!/usr/bin/env python3
"""Conversion bench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pestle import bench, measure, ngspice  # noqa: E402

# first S-entry edge is 7, then one every five; the staircase starts at the
# first frame that begins after cal_done
FIRST_FRAME_EDGE = 7
STAIR_FIRST_FRAME = 26
OUTPUTS = ["dout6", "dout5", "dout4", "dout3", "dout2", "dout1", "dout0"]


def edge(corner, index):
    """Time of rising clock edge number index at the pin."""
    period = 1 / corner.fclk
    return period + index * period


def frame_edge(frame):
    """Clock edge that starts SAMPLE of a frame."""
    return FIRST_FRAME_EDGE + 5 * frame


def staircase_pwl(corner):
    """Differential input: one code centre per frame, changed two cycles before its SAMPLE."""
    points = [(0.0, 0.0)]
    for step, code in enumerate(measure.STAIRCASE):
        start = edge(corner, frame_edge(STAIR_FIRST_FRAME + step) - 2) + 0.1e-9
        points += [(start, points[-1][1]), (start + 50e-12, measure.code_centre(code))]
    return points


def pwl(points, scale=1.0, offset=0.0):
    return " ".join(f"{time * 1e9:.4f}n {offset + scale * value:.6f}" for time, value in points)


def conversion_deck(corner, vr):
    vdd = corner.vdd
    period = 1 / corner.fclk
    last_edge = frame_edge(STAIR_FIRST_FRAME + len(measure.STAIRCASE)) + 2
    stop = edge(corner, last_edge)
    stair = staircase_pwl(corner)
    lines = bench.prelude("pestle-sar staircase", corner.header, corner.netlist)
    lines += [f"vvdd vdd 0 {vdd}"] + bench.references(vr)
    lines += [f"vinp_src vinp_s 0 pwl({pwl(stair, 0.5, bench.VCM)})", "rinp vinp_s vinp 50",
              f"vinn_src vinn_s 0 pwl({pwl(stair, -0.5, bench.VCM)})", "rinn vinn_s vinn 50",
              f"vclk_src clk_s 0 pulse(0 {vdd} {period * 1e9:.4f}n 50p 50p {(period / 2 - 50e-12) * 1e9:.4f}n "
              f"{period * 1e9:.4f}n)", "rclk clk_s clk 50",
              # release reset in the low phase, away from both clock edges
              f"vrst_src rst_s 0 pwl(0 0 {(edge(corner, 2) + 0.7 * period) * 1e9:.4f}n 0 "
              f"{(edge(corner, 2) + 0.7 * period + 50e-12) * 1e9:.4f}n {vdd})", "rrst rst_s rst_n 50",
              "vhold_src hold_s 0 0", "rhold hold_s cal_hold 50"]
    lines += ["xdut vinp vinn vrefp vcm vrefn clk rst_n cal_hold " + " ".join(OUTPUTS)
              + " eoc cal_done cal_fail vdd 0 pestle_sar"]
    lines += [f"cl_{name} {name} 0 10f" for name in OUTPUTS + ["eoc", "cal_done", "cal_fail"]]
    trims = [f"xdut.xtrim.r{threshold}_{bit}" for threshold in (16, 4, 1) for bit in range(5, -1, -1)]
    vectors = (["clk", "rst_n", "eoc", "cal_done", "cal_fail"] + OUTPUTS + trims
               + ["xdut.topp", "xdut.topn", "i(vvdd)", "i(vrefp_src)", "i(vcm_src)", "i(vrefn_src)"])
    lines += [bench.EXACT_OPTIONS, f".tran 100p {stop * 1e9:.3f}n",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(vectors), "run",
              "wrdata conv.txt " + " ".join(vectors),
              ".endc", ".end"]
    return lines, stop, vectors, trims


def main():
    corner = bench.corner_from_environment()
    bench.link_cosim(corner.folder)
    vdd = corner.vdd

    # reference for an exact b1 step
    print(f"conv: {corner.name}, {corner.fclk / 1e6:.0f} MHz, measuring the reference", flush=True)
    vr, gain, sampled = bench.reference_for_b1(corner)
    print(f"reference_vr = {vr:.5f}")
    print(f"sampler_gain = {sampled:.5f}")

    # whole converter
    lines, stop, vectors, trims = conversion_deck(corner, vr)
    deck = corner.folder / "conv.sp"
    deck.write_text("\n".join(lines) + "\n")
    print(f"conv: simulating {stop * 1e9:.0f} ns", flush=True)
    cpu_before = bench.children_cpu_seconds()
    log = ngspice.run(deck)
    cpu = bench.children_cpu_seconds() - cpu_before
    print(f"cosim_time_reversals = {ngspice.shim_reversals(log)}")
    cycles = stop * corner.fclk
    print(f"cpu_s = {cpu:.1f}")
    print(f"cpu_per_cycle_s = {cpu / cycles:.3f}")

    table = ngspice.read_table(corner.folder / "conv.txt", vectors)
    time = table["time"]

    # calibration
    cal_cycles = measure.calibration_cycles(time, table["clk"], table["rst_n"], table["cal_done"], vdd)
    print(f"cal_cycles = {cal_cycles}")
    print(f"cal_fail = {measure.logic_level(time, table['cal_fail'], time[-1], vdd)}")
    for threshold in (16, 4, 1):
        code = measure.read_code(time, [table[name] for name in trims if f"r{threshold}_" in name], time[-1], vdd)
        print(f"trim_code_{threshold} = {code}")
    done = measure.crossings(time, table["cal_done"], vdd / 2)
    first = edge(corner, frame_edge(STAIR_FIRST_FRAME))
    if done.size == 0 or done[0] > first:
        raise measure.MeasurementError("calibration did not finish before the staircase")

    # staircase, read in the SAMPLE phase that follows each frame
    codes = []
    for step, ideal in enumerate(measure.STAIRCASE):
        when = edge(corner, frame_edge(STAIR_FIRST_FRAME + step) + 5) + 0.5 / corner.fclk
        if measure.logic_level(time, table["eoc"], when, vdd) != 1:
            raise measure.MeasurementError(f"eoc low when step {step} is read")
        code = measure.read_code(time, [table[name] for name in OUTPUTS], when, vdd)
        codes.append(code)
        print(f"stair_code_{ideal:03d} = {code}")
    wrong, worst = measure.staircase_errors(codes, measure.STAIRCASE)
    print(f"stair_wrong_codes = {wrong}")
    print(f"stair_max_error_codes = {worst}")

    # power over the staircase
    start = edge(corner, frame_edge(STAIR_FIRST_FRAME))
    end = edge(corner, frame_edge(STAIR_FIRST_FRAME + len(measure.STAIRCASE)))
    supplies = [(vdd, table["i(vvdd)"]), (bench.VCM + vr / 2, table["i(vrefp_src)"]),
                (bench.VCM, table["i(vcm_src)"]), (bench.VCM - vr / 2, table["i(vrefn_src)"])]
    print(f"power_mw = {measure.mean_power(time, supplies, start, end) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasurementError) as err:
        print(f"conv: {err}", file=sys.stderr)
        sys.exit(1)
