"""Decks of the whole converter and the bench around it."""

import os
import resource
from dataclasses import dataclass
from pathlib import Path

from . import ngspice
from .measure import LSB

ROOT = Path(__file__).resolve().parent.parent

# levels above the leaf cells, in the order they are included
HIERARCHY = ("cdac", "core", "sar_seq", "trim_regs", "cal_engine_view", "pestle_sar")
COSIM = ROOT / "build" / "cosim"

VCM = 0.9

# KLU factors the whole converter's matrix in about half the time of the default solver, and a
# 1e12 ohm shunt keeps it from a singular matrix under some mismatch draws.
SIM_OPTIONS = ".option klu rshunt=1e12 vntol=1e-5 abstol=1e-10"
# The exact staircase needs the time comparator right to about 2 ps between calibration and
# conversion frames. The default charge tolerance integrates the slow first-stage and delay
# ramps too coarsely for that and moved the 16-LSB trim by 3 codes, so conv tightens it at
# about 1.8 times the CPU time.
EXACT_OPTIONS = ".option klu rshunt=1e12 chgtol=1e-15"
# b1 is 32 units, so Vr is set to make its differential step 32 LSB
B1_STEP = 32 * LSB


@dataclass
class Corner:
    """What signoff says about the run: corner, supply, files and folder."""
    name: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path
    fclk: float
    seed: str


def corner_from_environment():
    """The run's corner as signoff passes it; a missing variable fails."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                                 "SIGNOFF_CORNER") if not os.environ.get(name)]
    if missing:
        raise SystemExit("not run by signoff: " + ", ".join(missing) + " unset")
    corner = Corner(name=os.environ["SIGNOFF_CORNER"], vdd=float(os.environ["SIGNOFF_VDD"]),
                    header=Path(os.environ["SIGNOFF_HEADER"]), netlist=Path(os.environ["SIGNOFF_NETLIST"]),
                    folder=Path(os.environ["SIGNOFF_DIR"]), fclk=float(os.environ.get("SIGNOFF_FCLK", 200e6)),
                    seed=os.environ.get("SIGNOFF_SEED", ""))
    for path in (corner.header, corner.netlist):
        if not path.is_file():
            raise SystemExit(f"no file {path}")
    return corner


def link_cosim(folder, images=("cal_engine.vvp",)):
    """Link the cosimulation images into the run folder, because d_cosim lowers the case of its paths.

    A missing image fails here, because d_cosim only warns when it cannot load one.
    """
    for image in images:
        source = COSIM / image
        if not source.is_file():
            raise ngspice.SimulationError(f"no cosimulation image {source}, run make cosim")
        target = Path(folder) / image
        if not (target.exists() or target.is_symlink()):
            target.symlink_to(source)


def has_mismatch(corner):
    """True for a mismatch sample, whose header switches the kit's mismatch on."""
    return "MC_MM_SWITCH=1" in corner.header.read_text()


def nominal_header(corner):
    """A copy of the header with mismatch switched off, for the reference set-up run."""
    text = corner.header.read_text().replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0")
    path = corner.folder / "nominal_header.spice"
    path.write_text(text)
    return path


def prelude(title, header, netlist, levels=HIERARCHY):
    """Title, models, leaf cells and the hand-written levels."""
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / 'spice' / (name + '.spice')}" for name in levels]
    return lines


def references(vr):
    """vcm and the two references, each through 5 ohm."""
    return [f"vrefp_src vrefp_s 0 {VCM + vr / 2:.6f}", "rrefp vrefp_s vrefp 5",
            f"vcm_src vcm_s 0 {VCM}", "rcm vcm_s vcm 5",
            f"vrefn_src vrefn_s 0 {VCM - vr / 2:.6f}", "rrefn vrefn_s vrefn 5"]


def reference_gain_deck(corner, vr_test=0.8, frames=3, gain_level=48 * LSB):
    """Deck that measures the differential b1 step for a test reference.

    The sampler, both arrays and the core are the converter's own, and the
    bench plays the sequencer: frames of SAMPLE and four resolve cycles with
    the comparator clocked, and b1 switched down after each C1. The step is
    read in the last of these frames with the comparator in reset, at the start
    of C1 and of C2, so that the comparator is in the state in which the DAC
    switches. Two more frames sample +gain_level and -gain_level with b1 at rest,
    for the sampler's gain.
    """
    header = nominal_header(corner)
    lines = prelude("reference gain of the b1 step", header, corner.netlist)
    vdd, period = corner.vdd, 5e-9

    def pulses(high_from, high_to, count=frames + 2):
        points = ["0 0"]
        for frame in range(count):
            for start, stop in zip(high_from, high_to):
                rise = (5 * frame + start) * period
                fall = (5 * frame + stop) * period
                points += [f"{rise * 1e9:.4f}n 0", f"{rise * 1e9 + 0.05:.4f}n {vdd}",
                           f"{fall * 1e9:.4f}n {vdd}", f"{fall * 1e9 + 0.05:.4f}n 0"]
        return "pwl(" + " ".join(points) + ")"

    # SAMPLE is cycle 0 of each frame, clkc is high from 0.45 to 2.9 ns of C1 to C4
    clkc = pulses([cycle + 0.09 for cycle in range(1, 5)], [cycle + 0.58 for cycle in range(1, 5)])
    sample = pulses([0.0], [1.0])
    b1 = pulses([1.66], [5.0], frames)

    # inputs at zero, then +gain_level and -gain_level, each set early in its SAMPLE
    level = [0.0] * frames + [gain_level, -gain_level]
    points = []
    for frame, value in enumerate(level):
        start = (5 * frame + 0.1) * period * 1e9
        previous = level[frame - 1] if frame else 0.0
        points += [f"{start:.4f}n {previous / 2:.6f}", f"{start + 0.05:.4f}n {value / 2:.6f}"]
    half = "pwl(0 0 " + " ".join(points) + ")"
    lines += [f"vvdd vdd 0 {vdd}"] + references(vr_test)
    lines += [f"vhalf half 0 {half}",
              f"binp_src vinp_s 0 v = {VCM} + v(half)", f"binn_src vinn_s 0 v = {VCM} - v(half)",
              "rinp vinp_s vinp 50", "rinn vinn_s vinn 50",
              f"vsmp smp_s 0 {sample}", "rsmp smp_s smp 50",
              f"bsmpb smp_b 0 v = {vdd} - v(smp_s)",
              "vcal cal 0 0", f"vcalb cal_b 0 {vdd}",
              f"vhi hi1_s 0 {b1}", "rhi hi1_s hi1 50", "vzero off 0 0",
              f"vclkc clkc_s 0 {clkc}", "rclkc clkc_s clkc 50",
              "vcode code 0 0", "vsel sel 0 0"]
    before = (5 * (frames - 1) + 1) * period + 0.3e-9
    after = (5 * (frames - 1) + 2) * period + 0.3e-9
    plus = (5 * frames + 1) * period + 0.3e-9
    minus = (5 * (frames + 1) + 1) * period + 0.3e-9
    lines += ["xsmp vinp vinn vcm topp topn smp smp_b cal cal_b vdd 0 sampler",
              "xdacp topp lo1 hi1 off off off off off off off off off off vrefp vcm vrefn vdd 0 cdac",
              "xdacn topn hi1 lo1 off off off off off off off off off off vrefp vcm vrefn vdd 0 cdac",
              "vlo lo1 0 0",
              "xcore topp topn clkc vcm code code code code code code sel sel sel outp outn valid g vdd 0 core",
              f".tran 20p {(minus + 1e-9) * 1e9:.3f}n",
              ".control", "set num_threads=1", "run",
              f"meas tran before_p find v(topp) at={before * 1e9:.4f}n",
              f"meas tran before_n find v(topn) at={before * 1e9:.4f}n",
              f"meas tran after_p find v(topp) at={after * 1e9:.4f}n",
              f"meas tran after_n find v(topn) at={after * 1e9:.4f}n",
              f"meas tran plus_p find v(topp) at={plus * 1e9:.4f}n",
              f"meas tran plus_n find v(topn) at={plus * 1e9:.4f}n",
              f"meas tran minus_p find v(topp) at={minus * 1e9:.4f}n",
              f"meas tran minus_n find v(topn) at={minus * 1e9:.4f}n",
              "let step = (before_p - before_n) - (after_p - after_n)",
              f"let sampled = ((plus_p - plus_n) - (minus_p - minus_n)) / {2 * gain_level:.6e}",
              "print step", "print sampled",
              ".endc", ".end"]
    return lines


def reference_for_b1(corner):
    """Vr that makes the b1 step 32 LSB at the top plates times the sampler's gain.

    The gain is read at +48 and -48 LSB in the same run, so that the reference
    aims the whole converter at a gain of one, as a system sets its reference.
    Returns Vr, the step per volt of Vr and the sampler's gain.
    """
    vr_test = 0.8
    folder = corner.folder / "reference"
    folder.mkdir(exist_ok=True)
    deck = folder / "gain.sp"
    deck.write_text("\n".join(reference_gain_deck(corner, vr_test)) + "\n")
    log = ngspice.run(deck)
    figures = ngspice.figures(log)
    step, sampled = figures.get("step"), figures.get("sampled")
    if step is None or not step > 0:
        raise ngspice.SimulationError(f"reference run gave no b1 step: {step}")
    if sampled is None or not 0.9 < sampled < 1.1:
        raise ngspice.SimulationError(f"reference run gave no sampler gain near one: {sampled}")
    return vr_test * B1_STEP * sampled / step, step / vr_test, sampled


def children_cpu_seconds():
    """CPU time of finished child processes so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
