"""Known answers for the converter's measurements."""

import numpy as np
import pytest

from pestle import measure
from pestle.measure import MeasurementError


def square(period, cycles, vdd=1.8, start=0.0, points=40):
    """Clock with rising edges at start + k * period, linear 10 % edges."""
    time = np.linspace(0, cycles * period, cycles * points + 1)
    phase = ((time - start) % period) / period
    wave = np.where(phase < 0.5, vdd, 0.0)
    return time, wave


def test_code_centre_scale_and_sign():
    # one LSB is 12.5 mV, code 64 is the first above zero
    assert measure.LSB == pytest.approx(12.5e-3)
    assert measure.code_centre(64) == pytest.approx(6.25e-3)
    assert measure.code_centre(63) == pytest.approx(-6.25e-3)
    assert measure.code_centre(124) == pytest.approx(60.5 * 12.5e-3)


def test_crossings_pick_the_asked_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert measure.crossings(time, wave, 0.5, rising=True) == pytest.approx([0.5])
    assert measure.crossings(time, wave, 0.5, rising=False) == pytest.approx([2.5])
    assert measure.crossings(time, wave, 0.25, rising=True) == pytest.approx([0.25])


def test_read_code_msb_first():
    time = np.array([0.0, 1.0])
    high, low = np.array([1.8, 1.8]), np.array([0.0, 0.0])
    bits = [high, low, low, low, low, high, high]
    assert measure.read_code(time, bits, 0.5, 1.8) == 0b1000011


def test_read_code_rejects_undecided_level():
    time = np.array([0.0, 1.0])
    half = np.array([0.9, 0.9])
    with pytest.raises(MeasurementError):
        measure.read_code(time, [half], 0.5, 1.8)


def test_staircase_errors_count_and_worst_in_both_orders():
    ideal = [3, 9, 16, 22]
    assert measure.staircase_errors([3, 9, 16, 22], ideal) == (0, 0)
    assert measure.staircase_errors([3, 10, 16, 20], ideal) == (2, 2)
    assert measure.staircase_errors([3, 7, 16, 23], ideal) == (2, 2)
    assert measure.staircase_errors([4, 9, 16, 22], ideal) == (1, 1)


def test_staircase_errors_reject_a_short_read():
    with pytest.raises(MeasurementError):
        measure.staircase_errors([3, 9], [3, 9, 16])
    with pytest.raises(MeasurementError):
        measure.staircase_errors([], [])


def test_calibration_cycles_counts_edges_after_release():
    period = 5e-9
    time, clk = square(period, 60)
    rst_n = np.where(time > 12.5e-9, 1.8, 0.0)
    done = np.where(time > 12.5e-9 + 40 * period + 1e-9, 1.8, 0.0)
    # edges at 15, 20, ... ns; cal_done rises 1 ns after the 40th edge after release
    assert measure.calibration_cycles(time, clk, rst_n, done, np.zeros_like(time), 1.8) == 40
    # one edge later, 41
    late = np.where(time > 12.5e-9 + 41 * period + 1e-9, 1.8, 0.0)
    assert measure.calibration_cycles(time, clk, rst_n, late, np.zeros_like(time), 1.8) == 41


def test_calibration_cycles_fails_without_done():
    time, clk = square(5e-9, 20)
    rst_n = np.where(time > 7e-9, 1.8, 0.0)
    zero = np.zeros_like(time)
    with pytest.raises(MeasurementError):
        measure.calibration_cycles(time, clk, rst_n, zero, zero, 1.8)


def test_calibration_with_cal_fail_high_has_not_completed():
    period = 5e-9
    time, clk = square(period, 60)
    rst_n = np.where(time > 12.5e-9, 1.8, 0.0)
    done = np.where(time > 212.5e-9 + 1e-9, 1.8, 0.0)
    with pytest.raises(MeasurementError, match="cal_fail"):
        measure.calibration_cycles(time, clk, rst_n, done, done, 1.8)
    # cal_fail high during calibration but low when it ends is a completed calibration
    early = np.where((time > 50e-9) & (time < 100e-9), 1.8, 0.0)
    assert measure.calibration_cycles(time, clk, rst_n, done, early, 1.8) == 40


def test_mean_power_known_answer_and_sign():
    time = np.linspace(0, 10e-9, 101)
    # a 1.8 V supply delivering 1 mA reports -1 mA, a 0.9 V source sinking 0.2 mA reports +0.2 mA
    supplies = [(1.8, np.full_like(time, -1e-3)), (0.9, np.full_like(time, 0.2e-3))]
    assert measure.mean_power(time, supplies, 2e-9, 8e-9) == pytest.approx(1.8e-3 - 0.18e-3)


def test_mean_power_averages_a_pulse():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where((time > 2e-9) & (time < 4e-9), -2e-3, 0.0)
    power = measure.mean_power(time, [(1.8, current)], 0.0, 10e-9)
    assert power == pytest.approx(1.8 * 2e-3 * 0.2, rel=0.02)


def test_mean_power_rejects_a_window_outside_the_run():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasurementError):
        measure.mean_power(time, [(1.8, np.zeros_like(time))], 5e-9, 12e-9)
    with pytest.raises(MeasurementError):
        measure.mean_power(time, [(1.8, np.zeros_like(time))], 5e-9, 5e-9)


def test_threshold_error_both_signs():
    # flips 0.3 LSB long and short of a 4-LSB threshold
    assert measure.threshold_error(0.0, -4.3, 4.3, 4) == pytest.approx(0.3)
    assert measure.threshold_error(0.0, -3.7, 3.7, 4) == pytest.approx(0.3)
    # a 1-LSB threshold at 0.95 LSB counts 0.05, not a negative figure
    assert measure.threshold_error(0.0, -0.95, 0.95, 1) == pytest.approx(0.05)


def test_threshold_error_unequal_polarities_both_orders():
    # a zero offset by 0.2 LSB moves both flips' distances the opposite way
    assert measure.threshold_error(0.2, -15.9, 16.0, 16) == pytest.approx(0.2)
    assert measure.threshold_error(-0.2, -16.0, 15.9, 16) == pytest.approx(0.2)
    assert measure.threshold_error(0.0, -16.6, 16.1, 16) == pytest.approx(0.6)
    assert measure.threshold_error(0.0, -16.1, 16.6, 16) == pytest.approx(0.6)


SERVO_LOG = """servo pretrim code=80 low=3898 high=3904 outside=none
servo pretrim code=112 low=12396 high=12402 outside=none
servo calibrated
servo trimmed code=96 low=8186 high=8192 outside=none
servo trimmed code=80 low=4091 high=4096 outside=none
servo trimmed code=112 low=12276 high=12288 outside=high
servo done
"""

# levels in LSB of every transition at its ideal place, zeros after trim
IDEAL = {("trimmed", 96): 32.0, ("trimmed", 104): 40.0, ("trimmed", 106): 42.0,
         **{(phase, code): code - 64.0 for phase in ("pretrim", "trimmed") for code in (80, 112, 100, 108, 105, 107)}}


def servo_log(levels, outside=None):
    """A servo log with a 6/256 LSB interval centred on each level, in the servo's order.

    outside maps a transition to the end of its window that it never left; its
    interval then ends on that level.
    """
    outside = outside or {}
    order = sorted(levels, key=lambda key: (key[0] == "trimmed", key[1] not in (96, 104, 106)))
    lines = []
    for phase, code in order:
        centre = round(levels[phase, code] * 256)
        side = outside.get((phase, code), "none")
        low, high = {"none": (centre - 3, centre + 3), "high": (centre - 6, centre),
                     "low": (centre, centre + 6)}[side]
        lines.append(f"servo {phase} code={code} low={low} high={high} outside={side}")
    return "\n".join(lines) + "\nservo done\n"


def test_servo_levels_read_the_middle_of_each_interval():
    levels = measure.servo_levels(SERVO_LOG)
    assert levels["trimmed", 96] == (pytest.approx(8189 / 256), False)
    assert levels["pretrim", 80] == (pytest.approx(3901 / 256), False)


def test_servo_levels_put_a_flip_outside_its_window_on_the_bound():
    levels = measure.servo_levels(SERVO_LOG)
    assert levels["trimmed", 112] == (pytest.approx(12288 / 256), True)
    low = measure.servo_levels("servo trimmed code=80 low=3328 high=3334 outside=low\n")
    assert low["trimmed", 80] == (pytest.approx(3328 / 256), True)


@pytest.mark.parametrize("line", ["servo trimmed code=96 low=8186 high=81x2 outside=none",
                                  "servo trimmed code=96 low=8192 high=8186 outside=none",
                                  "servo trimmed code=96 low=8000 high=8192 outside=none",
                                  "servo trimmed code=96 low=8186 high=8192 outside=both",
                                  "servo trimmed code=96 low=8186 high=8192 clipped=0",
                                  "servo zero code=96 low=8186 high=8192 outside=none",
                                  "servo trimmed code=96"])
def test_servo_levels_reject_garbled_lines(line):
    with pytest.raises(MeasurementError):
        measure.servo_levels(line + "\n")


def test_servo_levels_reject_a_repeated_transition():
    with pytest.raises(MeasurementError):
        measure.servo_levels(SERVO_LOG + "servo trimmed code=96 low=8186 high=8192 outside=none\n")


def test_threshold_errors_need_every_transition():
    with pytest.raises(MeasurementError):
        measure.threshold_errors(measure.servo_levels(SERVO_LOG), "pretrim")
    with pytest.raises(MeasurementError):
        measure.threshold_errors(measure.servo_levels(""), "trimmed")


def test_threshold_errors_from_a_log_both_signs():
    # before trim the 16-LSB flips sit 16.5 and 16.25 LSB from the zero, after trim 15.75 and 15.875
    levels = dict(IDEAL)
    levels["pretrim", 80], levels["pretrim", 112] = 15.5, 48.25
    levels["trimmed", 80], levels["trimmed", 112] = 16.25, 47.875
    parsed = measure.servo_levels(servo_log(levels))
    before = measure.threshold_errors(parsed, "pretrim")
    after = measure.threshold_errors(parsed, "trimmed")
    print(f"before {before}, after {after}")
    assert before[16] == (pytest.approx(0.5, abs=1e-9), False)
    assert after[16] == (pytest.approx(0.25, abs=1e-9), False)
    assert after[4][0] == pytest.approx(0.0, abs=1e-9) and after[1][0] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("minus, plus", [(36.25, 44.125), (35.875, 43.75)])
def test_threshold_errors_from_a_log_both_orders(minus, plus):
    # the worse flip is 0.25 LSB off on the minus side in one case and the plus side in the other
    levels = dict(IDEAL)
    levels["trimmed", 100], levels["trimmed", 108] = minus, plus
    error, outside = measure.threshold_errors(measure.servo_levels(servo_log(levels)), "trimmed")[4]
    assert error == pytest.approx(0.25, abs=1e-9)
    assert not outside


def test_threshold_errors_take_the_zeros_after_trim():
    # a zero measured only before trim is not used, so the old order of the log fails
    levels = dict(IDEAL)
    zero = levels.pop(("trimmed", 104))
    levels["pretrim", 104] = zero
    parsed = measure.servo_levels(servo_log(levels))
    for phase in ("pretrim", "trimmed"):
        with pytest.raises(MeasurementError):
            measure.threshold_errors(parsed, phase)

    # a zero after trim 0.5 LSB above its place moves both phases' 4-LSB errors to 0.5
    levels = dict(IDEAL)
    levels["trimmed", 104] = 40.5
    parsed = measure.servo_levels(servo_log(levels))
    assert measure.threshold_errors(parsed, "pretrim")[4][0] == pytest.approx(0.5, abs=1e-9)
    assert measure.threshold_errors(parsed, "trimmed")[4][0] == pytest.approx(0.5, abs=1e-9)


def test_threshold_errors_reject_a_zero_outside_its_window():
    with pytest.raises(MeasurementError):
        measure.threshold_errors(
            measure.servo_levels(servo_log(IDEAL, {("trimmed", 106): "high"})), "trimmed")


@pytest.mark.parametrize("phase", ["pretrim", "trimmed"])
def test_a_flip_outside_its_window_fails_with_the_bound(phase):
    # the 1-LSB plus flip stops at the top of a window 3 LSB above nominal, so the error is 3 LSB,
    # far over the 0.5 LSB limit, and the other thresholds stay clean
    levels = dict(IDEAL)
    levels[phase, 107] = 46.0
    errors = measure.threshold_errors(measure.servo_levels(servo_log(levels, {(phase, 107): "high"})), phase)
    assert errors[1] == (pytest.approx(3.0, abs=1e-9), True)
    assert not errors[4][1] and not errors[16][1]
    # the same on the minus side of the 16-LSB threshold, at the low bound 3 LSB out
    levels = dict(IDEAL)
    levels[phase, 80] = 13.0
    errors = measure.threshold_errors(measure.servo_levels(servo_log(levels, {(phase, 80): "low"})), phase)
    assert errors[16] == (pytest.approx(3.0, abs=1e-9), True)
