#!/usr/bin/env python3
"""Sequencer and trim select bench"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pestle import bench, measure, ngspice, sar  # noqa: E402

OUTPUTS = ["dout6", "dout5", "dout4", "dout3", "dout2", "dout1", "dout0"]
CONTROLS = [f"{side}{cap}" for cap in sar.CAPS for side in ("hi", "lo")]
CODES = [f"code{bit}" for bit in range(5, -1, -1)]
SELECTS = ["sel2", "sel1", "sel0"]
REGISTERS = ("16", "4", "1")
TRIMS = [f"r{register}_{bit}" for register in REGISTERS for bit in range(5, -1, -1)]
PHASES = ["step1_b", "step2", "step2_b", "step3_b"]
# the sign and its complement, buffered from the two nodes of the sign register
SIGN, SIGN_B = "xseq.s", "xseq.sn"
# output bit that each cap follows in a normal frame
BIT_OF_CAP = {"1": "dout6", "2": "dout5", "3": "dout4", "4": "dout3", "5": "dout2"}

# (s, g) for C1 to C4, calibration, polarity
FRAMES = [
    ([(1, 0), (0, 1), (1, 0), (1, 1)], False, 1),
    ([(0, 0), (1, 0), (0, 1), (0, 0)], False, 1),
    ([(1, 0), (sar.LATE, 0), (0, 0), (1, 0)], False, 1),
    ([(0, 1), (1, 1), (sar.MISSING, 0), (0, 1)], False, 1),
    ([(1, 0), (1, 1), (0, 0), (1, 1)], True, 1),
    ([(0, 0), (0, 1), (1, 0), (0, 1)], True, 0),
    ([(1, 1), (1, 0), (0, 1), (1, 0)], False, 1),
]
# trim codes before and after the engine writes new ones, 0.2 ns after C1 of CHANGE_FRAME starts
TRIM_CODES = ({"16": 45, "4": 18, "1": 51}, {"16": 18, "4": 51, "1": 45})
CHANGE_FRAME = 6
# one decision comes 0.3 ns before the clock falls, where the sign window may close at the earliest
EDGE_OF_WINDOW = (1, 2)
EDGE_OF_WINDOW_NS = -0.3

# reset holds one clock edge, as in the converter's benches, and the cycle of that edge is not judged
RESET_EDGES = 1
DECISION_NS = 1.0
CLKT_NS = 1.3
# a late decision comes this long after the clock falls, and every decision ends later still
LATE_AFTER_FALL_NS = 1.1
END_AFTER_FALL_NS = 1.4
# decisions swept 10 ps apart around the fall of the clock, from 2.30 to 2.90 ns at 200 MHz
SWEEP_FROM_FALL_NS = -0.2
SWEEP_POINTS = 61
SWEEP_STEP_NS = 0.01
# each swept decision follows an early one of the other sign, so the register must flip
EARLY_NS = 0.8
EARLY_END_NS = 1.3
# a swept decision this long after the clock falls must be ignored
CLEAR_NS = 0.1
EDGE_NS = 0.05

# loads of blocks that the bench leaves out: the comparator's clock input with the core's clkc wire,
# tcomp's clock input with the clkt wire, and the engine's flip-flop inputs
LOADS = {"clkc": "33f", "clkt": "3f", "ckb": "2f", "eoc": "2f"}
ENGINE_INPUT = "2f"
INPUT_V = 0.1


def edge(period, index):
    """Start of the rising edge of clock cycle index at the source."""
    return period * (1 + index)


def first_edge(frame):
    """Edge of C1 of a frame; frame 0 follows the SAMPLE cycle that ends reset."""
    return RESET_EDGES + 5 * frame


def sweep_frames():
    """Normal frames that hold the swept decisions, four to a frame."""
    return (SWEEP_POINTS + 3) // 4


def sweep_slot(point):
    """Frame (counted after the functional ones) and cycle (1 to 4) of a sweep point."""
    return len(FRAMES) + point // 4, 1 + point % 4


def sweep_time(period, point):
    """Swept decision time at the source after the clock edge, in seconds."""
    return period / 2 + (SWEEP_FROM_FALL_NS + SWEEP_STEP_NS * point) * 1e-9


def waveforms(period, vdd):
    """PWL points of the comparator outputs, g, the mode and the trim registers."""
    names = ("outp", "outn", "valid", "g", "cal_en", "cal_pol")
    waves = {name: [(0.0, 0.0)] for name in names}
    half = period / 2

    def step(name, when, value):
        if when <= 0:
            waves[name] = [(0.0, value)]
        else:
            waves[name] += [(when, waves[name][-1][1]), (when + 50e-12, value)]

    def decide(name, rise, fall):
        step(name, rise, vdd)
        step("valid", rise, vdd)
        step(name, fall, 0.0)
        step("valid", fall, 0.0)

    # schedule the functional frames, changing the mode in C3 of the frame before
    for number, (decisions, calibrating, polarity) in enumerate(FRAMES):
        first = first_edge(number)
        step("cal_en", edge(period, first - 3) + 0.3e-9, vdd * calibrating)
        step("cal_pol", edge(period, first - 3) + 0.3e-9, vdd * polarity)
        for cycle, (sign, late) in enumerate(decisions):
            start = edge(period, first + cycle)
            if sign is not sar.MISSING:
                rise = start + DECISION_NS * 1e-9
                if sign == sar.LATE:
                    rise = start + half + LATE_AFTER_FALL_NS * 1e-9
                elif (number, cycle) == EDGE_OF_WINDOW:
                    rise = start + half + EDGE_OF_WINDOW_NS * 1e-9
                decide("outn" if sign in (0, sar.LATE) else "outp", rise, start + half + END_AFTER_FALL_NS * 1e-9)
            step("g", start + CLKT_NS * 1e-9, vdd * late)

    # schedule the sweep in normal frames with g low
    step("cal_en", edge(period, first_edge(len(FRAMES)) - 3) + 0.3e-9, 0.0)
    for point in range(SWEEP_POINTS):
        frame, cycle = sweep_slot(point)
        start = edge(period, first_edge(frame) + cycle - 1)
        early, swept = ("outp", "outn") if point % 2 else ("outn", "outp")
        decide(early, start + EARLY_NS * 1e-9, start + EARLY_END_NS * 1e-9)
        decide(swept, start + sweep_time(period, point), start + half + END_AFTER_FALL_NS * 1e-9)
        step("g", start + CLKT_NS * 1e-9, 0.0)

    # change the trim registers 0.2 ns after C1 starts, as the engine does
    change = edge(period, first_edge(CHANGE_FRAME)) + 0.2e-9
    for register in REGISTERS:
        before, after = (codes[register] for codes in TRIM_CODES)
        for bit in range(6):
            name = f"r{register}_{bit}"
            waves[name] = [(0.0, vdd * ((before >> bit) & 1))]
            step(name, change, vdd * ((after >> bit) & 1))
    return waves


def deck_lines(corner):
    vdd, period = corner.vdd, 1 / corner.fclk
    stop = edge(period, first_edge(len(FRAMES) + sweep_frames()) + 1)
    lines = bench.prelude("sar_seq and trim_regs", corner.header, corner.netlist, ("cdac", "sar_seq", "trim_regs"))

    # add the supply, the converter's reference and a fixed input
    lines += [f"vvdd vdd 0 {vdd}"] + bench.references(bench.reference())
    lines += [f"vinp_src vinp_s 0 {bench.VCM + INPUT_V / 2}", "rinp vinp_s vinp 50",
              f"vinn_src vinn_s 0 {bench.VCM - INPUT_V / 2}", "rinn vinn_s vinn 50"]

    # feed clock and reset through 50 ohm
    lines += [f"vclk_src clk_s 0 pulse(0 {vdd} {period * 1e9:.4f}n 50p 50p {(period / 2 - 50e-12) * 1e9:.4f}n "
              f"{period * 1e9:.4f}n)", "rclk clk_s clk 50",
              f"vrst_src rst_s 0 pwl(0 0 {(edge(period, RESET_EDGES - 1) + 0.7 * period) * 1e9:.4f}n 0 "
              f"{(edge(period, RESET_EDGES - 1) + 0.7 * period + 50e-12) * 1e9:.4f}n {vdd})", "rrst rst_s rst_n 50"]

    # feed the comparator outputs, g, the mode and the trim registers through one inverter each, as
    # their sources drive them, so the sources carry the complement
    for name, points in waveforms(period, vdd).items():
        lines += [f"v{name}_src {name}_s 0 pwl(" + " ".join(f"{t * 1e9:.4f}n {vdd - v:.4f}" for t, v in points) + ")",
                  f"r{name} {name}_s {name}_b 50", f"xdrv_{name} {name}_b {name} vdd 0 inv"]

    # place the blocks under test
    lines += ["xseq clk rst_n outp outn valid g cal_en cal_pol " + " ".join(OUTPUTS)
              + " eoc clkc smp smp_b cal cal_b " + " ".join(CONTROLS) + " " + " ".join(PHASES) + " ckb vdd 0 sar_seq",
              "xtrim " + " ".join(TRIMS) + " " + " ".join(PHASES) + " " + " ".join(CODES)
              + " " + " ".join(SELECTS) + " vdd 0 trim_regs"]

    # load them with the sampler, both arrays and the delay line, and capacitors for the rest
    lines += ["xsmp vinp vinn vcm topp topn smp smp_b cal cal_b vdd 0 sampler",
              "xdacp topp lo1 hi1 lo2 hi2 lo3 hi3 lo4 hi4 lo5 hi5 loc hic vrefp vcm vrefn vdd 0 cdac",
              "xdacn topn hi1 lo1 hi2 lo2 hi3 lo3 hi4 lo4 hi5 lo5 hic loc vrefp vcm vrefn vdd 0 cdac",
              "xdly clkc clkt " + " ".join(CODES) + " " + " ".join(SELECTS) + " vcm vdd 0 delay_line"]
    lines += [f"cl_{name} {name} 0 {value}" for name, value in LOADS.items()]
    lines += [f"cl_{name} {name} 0 {ENGINE_INPUT}" for name in OUTPUTS]

    vectors = (["clk", "ckb", "clkc", "smp_b", "xsmp.gp", "xsmp.gn", "eoc", "valid", SIGN, SIGN_B]
               + OUTPUTS + CONTROLS + CODES + SELECTS)
    lines += [bench.options(), f".tran 20p {stop * 1e9:.3f}n",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(vectors), "run", "wrdata seq.txt " + " ".join(vectors), ".endc", ".end"]
    return lines, vectors


class Waves:
    """The run's table with the clock's own edges, read by cycle."""

    def __init__(self, table, corner):
        self.table, self.vdd, self.period = table, corner.vdd, 1 / corner.fclk
        self.time = table["time"]
        self.rises = measure.crossings(self.time, table["clk"], self.vdd / 2, rising=True)
        self.falls = measure.crossings(self.time, table["clk"], self.vdd / 2, rising=False)
        self.ckb = measure.crossings(self.time, table["ckb"], self.vdd / 2, rising=True)

    def rise(self, index):
        """Measured rising edge of clock cycle index at the pin."""
        found = self.rises[np.abs(self.rises - edge(self.period, index) - 25e-12) < 0.2 * self.period]
        if found.size != 1:
            raise measure.MeasurementError(f"no rising clock edge {index}")
        return found[0]

    def fall(self, index):
        found = self.falls[(self.falls > self.rise(index)) & (self.falls < self.rise(index) + self.period)]
        if found.size == 0:
            raise measure.MeasurementError(f"no falling clock edge in cycle {index}")
        return found[0]

    def engine_edge(self, index):
        """Rise of ckb at clock edge index, where the engine samples dout and eoc."""
        found = self.ckb[(self.ckb > self.rise(index)) & (self.ckb < self.rise(index) + self.period / 2)]
        if found.size == 0:
            raise measure.MeasurementError(f"no ckb edge after clock edge {index}")
        return found[0]

    def value(self, name, when):
        return float(np.interp(when, self.time, self.table[name]))

    def level(self, name, when):
        return sar.logic_of(self.value(name, when), self.vdd)

    def crossings_in(self, name, after, before, rising=None):
        """Crossings of mid-supply by a node in a time span, rising, falling or both."""
        found = [measure.crossings(self.time, self.table[name], self.vdd / 2, rising=direction)
                 for direction in ((True, False) if rising is None else (rising,))]
        found = np.concatenate(found)
        return np.sort(found[(found > after) & (found < before)])

    def first_rise(self, names, after, before):
        """First rising crossing of any of the named nodes in a time span."""
        found = np.concatenate([self.crossings_in(name, after, before, rising=True) for name in names])
        if found.size == 0:
            raise measure.MeasurementError(f"no rise of {', '.join(names)} after {after * 1e9:.3f} ns")
        return found.min()


def check_frame(waves, first, bits, calibrating, polarity, trims, label):
    """Wrong controls, select and output bits of one frame; prints each miss."""
    wrong_controls = wrong_select = wrong_bits = 0
    for cycle in range(5):
        index = first + cycle - 1
        if index < RESET_EDGES:
            continue
        start = waves.rise(index)
        decide_by = waves.fall(index) - 0.1e-9

        # check the DAC controls and eoc while the comparator decides
        for cap, pair in sar.controls_in(bits, cycle, calibrating, polarity).items():
            got = (waves.level(f"hi{cap}", decide_by), waves.level(f"lo{cap}", decide_by))
            if got != pair:
                wrong_controls += 1
                print(f"sar_seq: {label} cycle {cycle} cap {cap}: hi, lo {got}, expected {pair}")
        if waves.level("eoc", decide_by) != int(cycle == 0):
            wrong_controls += 1
            print(f"sar_seq: {label} cycle {cycle}: eoc reads {waves.level('eoc', decide_by)}")

        # check select and code from the rise of clkc to the end of the decision
        register, selects = sar.select_in(cycle)
        times = (waves.first_rise(["clkc"], start, decide_by) if cycle else start + 0.5e-9, decide_by)
        for when in times:
            got = tuple(waves.level(name, when) for name in SELECTS)
            code = [waves.level(name, when) for name in CODES]
            want = None if register is None else [(trims(when)[register] >> bit) & 1 for bit in range(5, -1, -1)]
            if got != selects or (want is not None and code != want):
                wrong_select += 1
                print(f"sar_seq: {label} cycle {cycle} at {(when - start) * 1e9:.2f} ns: sel {got}, code {code}, "
                      f"expected {selects} and register {register}")

    # check dout from the start of SAMPLE to the engine's edge that ends it
    sample = first + 4
    for when in (waves.rise(sample) + EDGE_NS * 1e-9, waves.fall(sample), waves.engine_edge(sample + 1)):
        got = [waves.level(name, when) for name in OUTPUTS]
        misses = sum(1 for bit, want in zip(got, bits) if bit != want)
        if misses:
            wrong_bits += misses
            print(f"sar_seq: {label} dout {got} at {(when - waves.rise(sample)) * 1e9:.2f} ns of SAMPLE, "
                  f"expected {bits}")
    return wrong_controls, wrong_select, wrong_bits


def main():
    corner = bench.corner_from_environment()
    vdd, period = corner.vdd, 1 / corner.fclk

    # count the transistors of both levels, flattened
    text = corner.netlist.read_text() + "".join((bench.ROOT / "spice" / f"{name}.spice").read_text()
                                                  for name in ("sar_seq", "trim_regs"))
    sequencer_mos, select_mos = sar.mos_count(text, "sar_seq"), sar.mos_count(text, "trim_regs")

    # run the frames and the sweep in one transient
    lines, vectors = deck_lines(corner)
    deck = corner.folder / "sar_seq.sp"
    deck.write_text("\n".join(lines) + "\n")
    print(f"sar_seq: {corner.name}, {len(FRAMES)} frames and {SWEEP_POINTS} swept decisions", flush=True)
    ngspice.run(deck)
    waves = Waves(ngspice.read_table(corner.folder / "seq.txt", vectors), corner)
    change = waves.rise(first_edge(CHANGE_FRAME)) + 0.2e-9

    def trims(when):
        return TRIM_CODES[int(when > change)]

    # compare the functional frames with the model
    totals = [0, 0, 0]
    for number, (decisions, calibrating, polarity) in enumerate(FRAMES):
        bits = sar.frame_bits(sar.kept_decisions(decisions))
        counts = check_frame(waves, first_edge(number), bits, calibrating, polarity, trims, f"frame {number}")
        totals = [total + count for total, count in zip(totals, counts)]

    # read the swept signs when the DAC or the engine reads them
    undecided = equal = wrong_sign = reversals = 0
    margins, signs, captured = [], {}, []
    for point in range(SWEEP_POINTS):
        frame, cycle = sweep_slot(point)
        index = first_edge(frame) + cycle - 1
        start, fall = waves.rise(index), waves.fall(index)
        arrived = waves.first_rise(["valid"], start + sweep_time(period, point) - 0.1e-9,
                                   start + sweep_time(period, point) + 0.3e-9) - start
        if cycle < 4:
            caps = sar.NORMAL_STEPS[cycle]
            read = waves.first_rise([f"{side}{cap}" for cap in caps for side in ("hi", "lo")], fall, start + period)
            for cap in caps:
                if all(waves.crossings_in(f"{side}{cap}", fall, fall + period, rising=True).size
                       for side in ("hi", "lo")):
                    reversals += 1
                    print(f"sar_seq: valid {arrived * 1e9:.3f} ns after the edge: cap {cap} switched both ways")
                moved = waves.crossings_in(BIT_OF_CAP[cap], start, start + period)
                if moved.size:
                    margins.append(read - moved[-1])
        else:
            read = waves.engine_edge(index + 2)
        level, hanging, same = sar.sign_verdict(waves.value(SIGN, read), waves.value(SIGN_B, read), vdd)
        swept = (point + 1) % 2
        want = 1 - swept if arrived >= fall - start + CLEAR_NS * 1e-9 else level
        undecided += hanging
        equal += same
        wrong_sign += level != want
        if hanging or same or level != want:
            print(f"sar_seq: valid {arrived * 1e9:.3f} ns after the edge: s {level}, "
                  f"expected {want}, undecided {hanging}, equal to its complement {same}")
        if level == swept:
            captured.append(arrived)
        signs[(frame, cycle)] = level
    if not captured or not margins:
        raise measure.MeasurementError("no swept decision was taken")

    # check that DAC and dout of the sweep frames follow the register
    for frame in range(len(FRAMES), len(FRAMES) + sweep_frames()):
        kept = [(signs.get((frame, cycle), sar.MISSING), 0) for cycle in range(1, 5)]
        if any(sign is None for sign, _ in kept[:3]):
            continue
        bits = sar.frame_bits(sar.kept_decisions(kept))
        counts = check_frame(waves, first_edge(frame), bits, False, 1, trims, f"sweep frame {frame}")
        totals = [total + count for total, count in zip(totals, counts)]

    # time the comparator clock from the clock edge and from the sampler's control
    c1_delay, later_delay, after_sampler = [], [], []
    for frame in range(len(FRAMES) + sweep_frames()):
        for cycle in range(4):
            start = waves.rise(first_edge(frame) + cycle)
            fired = waves.first_rise(["clkc"], start, start + period / 2)
            if cycle == 0:
                c1_delay.append(fired - start)
                # the sampler has opened once its pfet gate has risen and its native gate has fallen
                opened = max(waves.first_rise(["xsmp.gp"], start, start + period / 2),
                             waves.crossings_in("xsmp.gn", start, start + period / 2, rising=False).min())
                after_sampler.append(fired - opened)
            else:
                later_delay.append(fired - start)

    wrong_controls, wrong_select, wrong_bits = totals
    print(f"seq_wrong_bits = {wrong_bits}")
    print(f"seq_wrong_controls = {wrong_controls}")
    print(f"seq_wrong_select = {wrong_select}")
    print(f"seq_sweep_undecided = {undecided}")
    print(f"seq_sweep_equal = {equal}")
    print(f"seq_sweep_wrong_sign = {wrong_sign}")
    print(f"seq_sweep_dac_reversals = {reversals}")
    print(f"seq_sweep_dac_margin_ns = {min(margins) * 1e9:.3f}")
    print(f"seq_window_close_ns = {max(captured) * 1e9:.3f}")
    print(f"seq_clkc_delay_c1_ns = {max(c1_delay) * 1e9:.3f}")
    print(f"seq_clkc_delay_ns = {max(later_delay) * 1e9:.3f}")
    print(f"seq_clkc_after_sampler_ns = {min(after_sampler) * 1e9:.3f}")
    print(f"seq_mos_sar_seq = {sequencer_mos}")
    print(f"seq_mos_trim_regs = {select_mos}")
    print(f"seq_mos = {sequencer_mos + select_mos}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasurementError, ValueError) as err:
        print(f"sar_seq: {err}", file=sys.stderr)
        sys.exit(1)
