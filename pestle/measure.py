"""Figures of the converter from simulated waveforms."""

import re

import numpy as np

FULL_SCALE = 1.6
BITS = 7
LSB = FULL_SCALE / 2 ** BITS

# code centres of the 20-step staircase
STAIRCASE = (3, 9, 16, 22, 28, 35, 41, 48, 54, 60, 67, 73, 79, 86, 92, 99, 105, 111, 118, 124)


class MeasurementError(ValueError):
    """A waveform that does not give the figure asked for."""


def code_centre(code):
    """Differential input at the centre of an offset-binary code, in volts."""
    return (code - 2 ** (BITS - 1) + 0.5) * LSB


def crossings(time, wave, level, rising=True):
    """Times at which a waveform crosses a level, by linear interpolation."""
    above = wave > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def logic_level(time, wave, when, vdd):
    """The logic value of a node at a time; a level between 20 and 80 % of vdd fails."""
    value = float(np.interp(when, time, wave))
    if 0.2 * vdd < value < 0.8 * vdd:
        raise MeasurementError(f"undecided logic level {value:.3f} V at {when * 1e9:.3f} ns")
    return int(value > vdd / 2)


def read_code(time, bits, when, vdd):
    """Offset-binary code from bit waveforms, most significant first."""
    code = 0
    for wave in bits:
        code = 2 * code + logic_level(time, wave, when, vdd)
    return code


def staircase_errors(codes, ideal):
    """Number of wrong codes and the largest error in codes."""
    codes, ideal = np.asarray(codes), np.asarray(ideal)
    if codes.shape != ideal.shape or codes.size == 0:
        raise MeasurementError("staircase codes and ideal codes differ in length")
    error = np.abs(codes - ideal)
    return int(np.count_nonzero(error)), int(error.max())


def calibration_cycles(time, clk, rst_n, cal_done, cal_fail, vdd):
    """Rising clock edges after reset release, up to and including the one that raised cal_done.

    A calibration that ends with cal_fail high has not completed, so it fails
    here. cal_fail is read 1 ns after cal_done rises, since the engine sets
    both at the same edge.
    """
    half = vdd / 2
    release = crossings(time, rst_n, half)
    done = crossings(time, cal_done, half)
    if release.size == 0:
        raise MeasurementError("reset is never released")
    done = done[done > release[0]]
    if done.size == 0:
        raise MeasurementError("cal_done never rises after reset")
    if done[0] + 1e-9 > time[-1]:
        raise MeasurementError("the run ends before cal_fail can be read")
    if logic_level(time, cal_fail, done[0] + 1e-9, vdd):
        raise MeasurementError("calibration ended with cal_fail high, so it has not completed")
    edges = crossings(time, clk, half)
    return int(np.count_nonzero((edges > release[0]) & (edges <= done[0])))


def mean_power(time, supplies, start, stop):
    """Mean power delivered by sources over a window, each given as (volts, current).

    The current is the source's branch current as ngspice reports it, positive
    into the source's positive terminal, so a source that delivers power has a
    negative current.
    """
    if not stop > start:
        raise MeasurementError("empty power window")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError("power window outside the simulation")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    total = 0.0
    for volts, current in supplies:
        power = -np.interp(grid, time, np.broadcast_to(volts, time.shape) * current)
        total += np.trapezoid(power, grid)
    return total / (stop - start)


def threshold_error(zero, minus, plus, threshold):
    """Largest error of one time-comparator threshold over both polarities, in LSB.

    zero, minus and plus are the input levels of the voltage comparator's zero
    and of the two time-comparator flips, in LSB. Each polarity's error is
    abs(abs(flip - zero) - threshold), so a threshold that lands short counts
    as much as one that lands long.
    """
    errors = [abs(abs(flip - zero) - threshold) for flip in (minus, plus)]
    return max(errors)


# transition codes of each threshold: voltage-comparator zero, minus flip, plus flip
TRANSITIONS = {16: (96, 80, 112), 4: (104, 100, 108), 1: (106, 105, 107)}
SERVO_SCALE = 256
SERVO_LINE = re.compile(
    r"^servo (pretrim|trimmed) code=(\d+) low=(-?\d+) high=(-?\d+) outside=(none|low|high)\s*$")


def servo_levels(log):
    """Transition levels that the servo found, in LSB, keyed by (phase, code).

    Each level is the middle of the servo's last interval, with a flag that is
    set when the transition never left one end of its window. A flagged level
    is that end of the window itself, because the transition lies at or beyond
    it. A servo line that does not parse, an interval that is inverted or wider
    than 0.11 LSB, or a transition found twice fails.
    """
    levels = {}
    for line in log.splitlines():
        if not line.startswith("servo ") or line.strip() in ("servo done", "servo calibrated"):
            continue
        match = SERVO_LINE.match(line)
        if not match:
            raise MeasurementError(f"unreadable servo line: {line!r}")
        phase, code, low, high, outside = match[1], int(match[2]), int(match[3]), int(match[4]), match[5]
        if not 0 < high - low <= 0.11 * SERVO_SCALE:
            raise MeasurementError(f"servo interval {low}..{high} for code {code}")
        if (phase, code) in levels:
            raise MeasurementError(f"servo found code {code} twice")
        level = {"none": (low + high) / 2, "low": low, "high": high}[outside]
        levels[phase, code] = (level / SERVO_SCALE, outside != "none")
    return levels


def threshold_errors(levels, phase):
    """Each threshold's flips in one phase against the zeros measured after trim.

    The zeros of C3 and C4 depend on the trim, because the g decisions of the
    cycles before them select the residue path, so both phases use the zeros
    found after calibration. Returns {threshold: (error, outside)}. A missing
    transition or a zero outside its window fails. A flip outside its window
    enters with the window's bound and sets the flag, so its error is at least
    the distance from that bound.
    """
    errors = {}
    for threshold, (zero, minus, plus) in TRANSITIONS.items():
        try:
            zero_level, zero_outside = levels["trimmed", zero]
            minus_level, minus_outside = levels[phase, minus]
            plus_level, plus_outside = levels[phase, plus]
        except KeyError as missing:
            raise MeasurementError(f"servo gave no level for {missing}") from None
        if zero_outside:
            raise MeasurementError(f"the zero at code {zero} lies outside its window")
        errors[threshold] = (threshold_error(zero_level, minus_level, plus_level, threshold),
                             minus_outside or plus_outside)
    return errors
