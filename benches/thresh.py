#!/usr/bin/env python3
"""Threshold bench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pestle import bench, measure, ngspice  # noqa: E402

# servo word bits, sign first
WORD = [f"vid{bit}" for bit in range(15, -1, -1)]
# frames: two to lock on, 40 steps on the flips before trim, 16 from the release of cal_hold
# to cal_done, one to settle, 18 steps on the zeros and 42 on the flips after trim, two spare
FRAMES = 2 + 40 + 16 + 1 + 18 + 42 + 2


def servo_lines(vdd):
    """The servo, its input DAC and the drive of both inputs."""
    weights = " + ".join(f"{2 ** bit}*v(vid{bit})" for bit in range(15)) + " - 32768*v(vid15)"
    scale = measure.LSB / measure.SERVO_SCALE / vdd
    inputs = ["clk", "eoc", "cal_done"] + bench.OUTPUTS
    bridged = [f"s_{name}" for name in inputs]
    # The servo runs in Verilator, because ngspice can load Icarus only once and the engine uses it.
    # Give it an irreversible place of its own, because two d_cosim instances at the default
    # place crash ngspice 45. The 100 ps delay is the servo's clock-to-output time.
    return [
        ".model servo_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)",
        ".model servo_out dac_bridge (out_low=0 out_high={vdd} t_rise=50p t_fall=50p)",
        '.model servo_rtl d_cosim (simulation="./servo.so" delay=100p irreversible=2)',
        "aservo_in [" + " ".join(inputs) + "] [" + " ".join(bridged) + "] servo_in",
        "aservo [" + " ".join(bridged) + "] [s_hold " + " ".join(f"s_{name}" for name in WORD) + "] servo_rtl",
        "aservo_out [s_hold " + " ".join(f"s_{name}" for name in WORD) + "] [hold_s " + " ".join(WORD) + "] servo_out",
        "rhold hold_s cal_hold 50",
        f"bvid vid 0 v = {scale:.6e} * ({weights})",
        f"bvinp vinp_s 0 v = {bench.VCM} + v(vid)/2", "rinp vinp_s vinp 50",
        f"bvinn vinn_s 0 v = {bench.VCM} - v(vid)/2", "rinn vinn_s vinn 50",
    ]


def threshold_deck(corner, vr):
    vdd = corner.vdd
    period = 1 / corner.fclk
    stop = (3 + 5 * FRAMES) * period
    lines = bench.prelude("pestle-sar thresholds", corner.header, corner.netlist)
    lines += [f"vvdd vdd 0 {vdd}"] + bench.references(vr) + servo_lines(vdd)
    lines += bench.clock_lines(corner)
    lines += [f"vrst_src rst_s 0 pwl(0 0 {1.7 * period * 1e9:.4f}n 0 "
              f"{1.7 * period * 1e9 + 0.05:.4f}n {vdd})", "rrst rst_s rst_n 50"]
    lines += bench.converter_lines()
    vectors = ["cal_done", "cal_fail"] + bench.TRIMS
    lines += [bench.options(corner.tighten), f".tran 100p {stop * 1e9:.3f}n",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(vectors), "run",
              "wrdata thresh.txt " + " ".join(vectors),
              ".endc", ".end"]
    return lines, stop, vectors


def main():
    corner = bench.corner_from_environment()
    bench.link_cosim(corner.folder, ("cal_engine.vvp", "servo.so"))
    vdd = corner.vdd
    vr = bench.reference()

    # Simulate the whole converter under the servo
    lines, stop, vectors = threshold_deck(corner, vr)
    sample = "mismatch seed " + corner.seed if bench.has_mismatch(corner) else "no mismatch"
    print(f"thresh: {corner.name}, {sample}, vr {vr} V, tolerances tightened {corner.tighten:g} times, "
          f"simulating {stop * 1e9:.0f} ns", flush=True)
    log = bench.simulate(corner, lines, "thresh", stop)
    if "servo done" not in log:
        raise measure.MeasurementError("the servo did not finish within the simulated time")

    table = ngspice.read_table(corner.folder / "thresh.txt", vectors)
    time = table["time"]
    bench.print_trim_codes(table, vdd)

    # Print every transition, then the errors before and after trim
    levels = measure.servo_levels(log)
    for (phase, code), (level, outside) in sorted(levels.items()):
        print(f"level_{phase}_{code} = {level:.4f}")
    for phase, prefix in (("pretrim", "pretrim"), ("trimmed", "error")):
        for threshold, (error, outside) in measure.threshold_errors(levels, phase).items():
            print(f"{prefix}{threshold}_lsb = {error:.4f}")
            if outside:
                print(f"thresh: the {phase} {threshold}-LSB flip lies outside its window, so its error "
                      "is taken at the window's bound")

    # A calibration that ends with cal_fail high has not completed
    if measure.logic_level(time, table["cal_fail"], time[-1], vdd):
        raise measure.MeasurementError("calibration ended with cal_fail high, so it has not completed")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasurementError) as err:
        print(f"thresh: {err}", file=sys.stderr)
        sys.exit(1)
