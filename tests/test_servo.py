"""The transition servo against a converter model with known transitions."""

import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from pestle import measure

ROOT = Path(__file__).resolve().parent.parent
LSB256 = measure.SERVO_SCALE
CODES = {"zero16": 96, "minus16": 80, "plus16": 112, "zero4": 104, "minus4": 100, "plus4": 108,
         "zero1": 106, "minus1": 105, "plus1": 107}


def run_servo(tmp_path, *flags, **levels):
    """Run the servo against the model and return its log."""
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    image = tmp_path / "servo_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "servo_tb",
                    str(ROOT / "tests/servo/servo_tb.sv"), str(ROOT / "benches/servo.sv")], check=True)
    args = [*flags] + [f"+{name}={round(value * LSB256)}" for name, value in levels.items()]
    result = subprocess.run(["vvp", "-n", str(image), *args], capture_output=True, text=True, check=True)
    print(result.stdout)
    assert "servo done" in result.stdout
    return result.stdout


def frames_used(log):
    """Frames the servo took in the model, from the testbench's last line."""
    match = re.search(r"^servo_tb: done in (\d+) frames$", log, re.M)
    assert match, "the testbench did not report its frames"
    return int(match[1])


def load_thresh():
    spec = importlib.util.spec_from_file_location("thresh", ROOT / "benches/thresh.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_levels_within_resolution(tmp_path):
    truth = {"zero16": 32.1, "minus16": 15.3, "plus16": 48.5, "zero4": 39.8, "minus4": 36.4,
             "plus4": 43.5, "zero1": 42.05, "minus1": 41.1, "plus1": 42.9}
    levels = measure.servo_levels(run_servo(tmp_path, **truth))
    # zeros after trim and flips before trim, each to within half its last interval
    for name, value in truth.items():
        zero = name.startswith("zero")
        level, outside = levels["trimmed" if zero else "pretrim", CODES[name]]
        assert not outside
        assert level == pytest.approx(value, abs=0.025 if zero else 0.05)
    assert not any(("pretrim", CODES[name]) in levels for name in truth if name.startswith("zero"))


def test_errors_before_and_after_trim(tmp_path):
    # 16 LSB long on the minus side before trim, 1 LSB short on both sides after trim
    levels = measure.servo_levels(run_servo(
        tmp_path, zero16=32.1, minus16=15.3, plus16=48.5, tminus16=16.2, tplus16=48.05,
        zero1=42.0, minus1=41.0, plus1=43.0, tminus1=41.2, tplus1=42.7))
    before = measure.threshold_errors(levels, "pretrim")
    after = measure.threshold_errors(levels, "trimmed")
    assert before[16][0] == pytest.approx(0.8, abs=0.07)
    assert after[16][0] == pytest.approx(0.1, abs=0.05)
    assert after[1][0] == pytest.approx(0.3, abs=0.05)
    assert after[4][0] == pytest.approx(0.0, abs=0.05)


def test_both_phases_use_the_zeros_after_trim(tmp_path):
    # the 4-LSB zero moves by 0.5 LSB with the trim, and the flips sit 4 LSB from its trimmed place
    levels = measure.servo_levels(run_servo(
        tmp_path, zero4=40.5, tzero4=40.0, minus4=36.0, plus4=44.0, tminus4=35.7, tplus4=44.1))
    assert levels["trimmed", 104][0] == pytest.approx(40.0, abs=0.025)
    assert measure.threshold_errors(levels, "pretrim")[4][0] == pytest.approx(0.0, abs=0.07)
    assert measure.threshold_errors(levels, "trimmed")[4][0] == pytest.approx(0.3, abs=0.05)


def test_errors_with_the_worse_side_swapped(tmp_path):
    levels = measure.servo_levels(run_servo(tmp_path, zero16=31.9, minus16=16.3, plus16=48.7,
                                            tminus16=15.5, tplus16=47.8))
    assert measure.threshold_errors(levels, "pretrim")[16][0] == pytest.approx(0.8, abs=0.07)
    assert measure.threshold_errors(levels, "trimmed")[16][0] == pytest.approx(0.4, abs=0.05)


# After trim, minus flips 2.8 LSB out from nominal are still found, and fail their rows; the 1-LSB
# flip can only move within the C4 range, 0.8 LSB at most toward the C3 transition at 40 LSB.
# Before trim, untrimmed flips far from nominal, 25 LSB below the C2 zero and 7 LSB below the C3
# zero, are found inside windows that span each cycle.
@pytest.mark.parametrize("phase, flips, expected", [
    ("trimmed", {"tminus16": 13.2, "tminus4": 33.2, "tminus1": 40.2}, (2.8, 2.8, 0.8)),
    ("pretrim", {"minus16": 7.0, "minus4": 33.0, "minus1": 40.3}, (9.0, 3.0, 0.7)),
])
def test_windows_reach_far_flips(tmp_path, phase, flips, expected):
    errors = measure.threshold_errors(measure.servo_levels(run_servo(tmp_path, **flips)), phase)
    for threshold, error in zip((16, 4, 1), expected):
        assert errors[threshold] == (pytest.approx(error, abs=0.05), False)


# The model's next code up moves the transition of a flip that lies above it, as the converter does,
# so the cases put a flip below its window where nothing else can stand in for it.
@pytest.mark.parametrize("name, level, phase, code, threshold, expected", [
    ("tminus16", 12.0, "trimmed", 80, 16, 3.0),
    ("plus1", 47.5, "pretrim", 107, 1, 0.875),
])
def test_flip_outside_its_window_fails(tmp_path, name, level, phase, code, threshold, expected):
    # after trim the window ends 3 LSB from nominal, before trim at the end of the cycle's range
    levels = measure.servo_levels(run_servo(tmp_path, **{name: level}))
    assert levels[phase, code][1]
    error, flagged = measure.threshold_errors(levels, phase)[threshold]
    assert flagged
    assert error == pytest.approx(expected, abs=0.03)
    assert error > 0.5


def test_bench_simulates_the_whole_schedule(tmp_path):
    # the model calibrates in 71 cycles, as the engine does, and the bench keeps a few frames spare
    frames = frames_used(run_servo(tmp_path))
    simulated = load_thresh().FRAMES
    print(f"servo {frames} frames, bench {simulated}")
    assert frames + 1 <= simulated <= frames + 4


def test_servo_verilates():
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not installed")
    result = subprocess.run(["verilator", "--lint-only", str(ROOT / "benches/servo.sv")],
                            capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
