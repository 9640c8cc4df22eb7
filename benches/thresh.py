#!/usr/bin/env python3
"""Threshold bench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pestle import bench, measure, ngspice  # noqa: E402

OUTPUTS = ["dout6", "dout5", "dout4", "dout3", "dout2", "dout1", "dout0"]
# servo word bits, sign first
WORD = [f"vid{bit}" for bit in range(15, -1, -1)]
# frames: two to lock on, 36 steps on the flips before trim, two to release, 27 to calibrate,
# two to settle, 18 steps on the zeros and 38 on the flips after trim, two spare
FRAMES_SKIP_PRETRIM = 2 + 2 + 27 + 2 + 18 + 38 + 2
FRAMES = FRAMES_SKIP_PRETRIM + 36


def servo_lines(vdd, skip_pretrim):
    """The servo, its input DAC and the drive of both inputs."""
    weights = " + ".join(f"{2 ** bit}*v(vid{bit})" for bit in range(15)) + f" - 32768*v(vid15)"
    scale = measure.LSB / measure.SERVO_SCALE / vdd
    level = "vdd" if skip_pretrim else "0"
    inputs = ["clk", "eoc", "cal_done"] + OUTPUTS
    bridged = ["s_skip"] + [f"s_{name}" for name in inputs]
    # The servo runs in Verilator, because ngspice can load Icarus only once and the engine uses it.
    # Give it an irreversible place of its own, because two d_cosim instances at the default
    # place crash ngspice 45. The 100 ps delay is the servo's clock-to-output time.
    return [
        ".model servo_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)",
        ".model servo_out dac_bridge (out_low=0 out_high={vdd} t_rise=50p t_fall=50p)",
        '.model servo_rtl d_cosim (simulation="./servo.so" delay=100p irreversible=2)',
        f"aservo_in [{level} " + " ".join(inputs) + "] [" + " ".join(bridged) + "] servo_in",
        "aservo [" + " ".join(bridged) + "] [s_hold " + " ".join(f"s_{name}" for name in WORD) + "] servo_rtl",
        "aservo_out [s_hold " + " ".join(f"s_{name}" for name in WORD) + "] [hold_s " + " ".join(WORD) + "] servo_out",
        "rhold hold_s cal_hold 50",
        f"bvid vid 0 v = {scale:.6e} * ({weights})",
        f"bvinp vinp_s 0 v = {bench.VCM} + v(vid)/2", "rinp vinp_s vinp 50",
        f"bvinn vinn_s 0 v = {bench.VCM} - v(vid)/2", "rinn vinn_s vinn 50",
    ]


def threshold_deck(corner, vr, skip_pretrim):
    vdd = corner.vdd
    period = 1 / corner.fclk
    stop = (3 + 5 * (FRAMES_SKIP_PRETRIM if skip_pretrim else FRAMES)) * period
    lines = bench.prelude("pestle-sar thresholds", corner.header, corner.netlist)
    lines += [f"vvdd vdd 0 {vdd}"] + bench.references(vr) + servo_lines(vdd, skip_pretrim)
    lines += [f"vclk_src clk_s 0 pulse(0 {vdd} {period * 1e9:.4f}n 50p 50p {(period / 2 - 50e-12) * 1e9:.4f}n "
              f"{period * 1e9:.4f}n)", "rclk clk_s clk 50",
              f"vrst_src rst_s 0 pwl(0 0 {3.7 * period * 1e9:.4f}n 0 "
              f"{3.7 * period * 1e9 + 0.05:.4f}n {vdd})", "rrst rst_s rst_n 50"]
    lines += ["xdut vinp vinn vrefp vcm vrefn clk rst_n cal_hold " + " ".join(OUTPUTS)
              + " eoc cal_done cal_fail vdd 0 pestle_sar"]
    lines += [f"cl_{name} {name} 0 10f" for name in OUTPUTS + ["eoc", "cal_done", "cal_fail"]]
    trims = [f"xdut.xtrim.r{threshold}_{bit}" for threshold in (16, 4, 1) for bit in range(5, -1, -1)]
    vectors = ["cal_done", "cal_fail"] + trims
    lines += [bench.SIM_OPTIONS, f".tran 100p {stop * 1e9:.3f}n",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(vectors), "run",
              "wrdata thresh.txt " + " ".join(vectors),
              ".endc", ".end"]
    return lines, stop, vectors, trims


def main():
    corner = bench.corner_from_environment()
    bench.link_cosim(corner.folder, ("cal_engine.vvp", "servo.so"))
    vdd = corner.vdd

    print(f"thresh: {corner.name} seed {corner.seed or 'none'}, measuring the reference", flush=True)
    vr, gain, sampled = bench.reference_for_b1(corner)
    print(f"reference_vr = {vr:.5f}")
    print(f"sampler_gain = {sampled:.5f}")

    # Measure the flips before trim at the nominal typical run only. They feed printed figures,
    # and skipping them elsewhere keeps a whole sign-off run near an hour.
    skip_pretrim = bench.has_mismatch(corner) or corner.name != "tt"
    if skip_pretrim:
        print(f"thresh: {corner.name} {'mismatch sample' if bench.has_mismatch(corner) else 'corner'}, "
              "the flips before trim are not measured")
    lines, stop, vectors, trims = threshold_deck(corner, vr, skip_pretrim)
    deck = corner.folder / "thresh.sp"
    deck.write_text("\n".join(lines) + "\n")
    print(f"thresh: simulating {stop * 1e9:.0f} ns", flush=True)
    cpu_before = bench.children_cpu_seconds()
    log = ngspice.run(deck)
    cpu = bench.children_cpu_seconds() - cpu_before
    print(f"cosim_time_reversals = {ngspice.shim_reversals(log)}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"cpu_per_cycle_s = {cpu / (stop * corner.fclk):.3f}")
    if "servo done" not in log:
        raise measure.MeasurementError("the servo did not finish within the simulated time")

    table = ngspice.read_table(corner.folder / "thresh.txt", vectors)
    time = table["time"]
    print(f"cal_fail = {measure.logic_level(time, table['cal_fail'], time[-1], vdd)}")
    for threshold in (16, 4, 1):
        code = measure.read_code(time, [table[name] for name in trims if f"r{threshold}_" in name], time[-1], vdd)
        print(f"trim_code_{threshold} = {code}")

    levels = measure.servo_levels(log)
    for (phase, code), (level, clipped) in sorted(levels.items()):
        print(f"level_{phase}_{code} = {level:.4f}")
    phases = (("trimmed", "error"),) if skip_pretrim else (("pretrim", "pretrim"), ("trimmed", "error"))
    for phase, prefix in phases:
        for threshold, (error, clipped) in measure.threshold_errors(levels, phase).items():
            print(f"{prefix}{threshold}_lsb = {error:.4f}")
            if clipped:
                print(f"thresh: the {phase} {threshold}-LSB flip left its window, so the error is a lower bound")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasurementError) as err:
        print(f"thresh: {err}", file=sys.stderr)
        sys.exit(1)
