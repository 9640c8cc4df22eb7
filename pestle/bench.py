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

# KLU factors the whole converter's matrix in about half the time of the default solver
SIM_OPTIONS = ".option klu"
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


def link_cosim(folder):
    """Link the Icarus images into the run folder, because d_cosim lowers the case of its paths."""
    for image in ("cal_engine.vvp", "servo.vvp"):
        source = COSIM / image
        target = Path(folder) / image
        if source.is_file() and not target.exists():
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


def reference_gain_deck(corner, vr_test=0.8, frames=3):
    """Deck that measures the differential b1 step for a test reference.

    The sampler, both arrays and the core are the converter's own, and the
    bench plays the sequencer: frames of SAMPLE and four resolve cycles with
    the comparator clocked, and b1 switched down after each C1. The step is
    read in the last frame with the comparator in reset, at the start of C1
    and of C2, so that the comparator is in the state in which the DAC
    switches.
    """
    header = nominal_header(corner)
    lines = prelude("reference gain of the b1 step", header, corner.netlist)
    vdd, period = corner.vdd, 5e-9

    def pulses(high_from, high_to):
        points = ["0 0"]
        for frame in range(frames):
            for start, stop in zip(high_from, high_to):
                rise = (5 * frame + start) * period
                fall = (5 * frame + stop) * period
                points += [f"{rise * 1e9:.4f}n 0", f"{rise * 1e9 + 0.05:.4f}n {vdd}",
                           f"{fall * 1e9:.4f}n {vdd}", f"{fall * 1e9 + 0.05:.4f}n 0"]
        return "pwl(" + " ".join(points) + ")"

    # SAMPLE is cycle 0 of each frame, clkc is high from 0.45 to 2.9 ns of C1 to C4
    clkc = pulses([cycle + 0.09 for cycle in range(1, 5)], [cycle + 0.58 for cycle in range(1, 5)])
    sample = pulses([0.0], [1.0])
    b1 = pulses([1.66], [5.0])
    lines += [f"vvdd vdd 0 {vdd}"] + references(vr_test)
    lines += ["vin_src vin_s 0 0.9", "rinp vin_s vinp 50", "rinn vin_s vinn 50",
              f"vsmp smp_s 0 {sample}", "rsmp smp_s smp 50",
              f"bsmpb smp_b 0 v = {vdd} - v(smp_s)",
              "vcal cal 0 0", f"vcalb cal_b 0 {vdd}",
              f"vhi hi1_s 0 {b1}", "rhi hi1_s hi1 50", "vzero off 0 0",
              f"vclkc clkc_s 0 {clkc}", "rclkc clkc_s clkc 50",
              "vcode code 0 0", "vsel sel 0 0"]
    before = (5 * (frames - 1) + 1) * period + 0.3e-9
    after = (5 * (frames - 1) + 2) * period + 0.3e-9
    lines += ["xsmp vinp vinn vcm topp topn smp smp_b cal cal_b vdd 0 sampler",
              "xdacp topp lo1 hi1 off off off off off off off off off off vrefp vcm vrefn vdd 0 cdac",
              "xdacn topn hi1 lo1 off off off off off off off off off off vrefp vcm vrefn vdd 0 cdac",
              "vlo lo1 0 0",
              "xcore topp topn clkc vcm code code code code code code sel sel sel outp outn valid g vdd 0 core",
              f".tran 20p {(after + 1e-9) * 1e9:.3f}n",
              ".control", "set num_threads=1", "run",
              f"meas tran before_p find v(topp) at={before * 1e9:.4f}n",
              f"meas tran before_n find v(topn) at={before * 1e9:.4f}n",
              f"meas tran after_p find v(topp) at={after * 1e9:.4f}n",
              f"meas tran after_n find v(topn) at={after * 1e9:.4f}n",
              "let step = (before_p - before_n) - (after_p - after_n)",
              "print step",
              ".endc", ".end"]
    return lines


def reference_for_b1(corner):
    """Vr that makes the b1 step exactly 32 LSB, from the simulated netlist."""
    vr_test = 0.8
    folder = corner.folder / "reference"
    folder.mkdir(exist_ok=True)
    deck = folder / "gain.sp"
    deck.write_text("\n".join(reference_gain_deck(corner, vr_test)) + "\n")
    log = ngspice.run(deck)
    step = ngspice.figures(log).get("step")
    if step is None or not step > 0:
        raise ngspice.SimulationError(f"reference run gave no b1 step: {step}")
    return vr_test * B1_STEP / step, step / vr_test


def children_cpu_seconds():
    """CPU time of finished child processes so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
