"""Decks of the whole converter and the bench around it."""

import os
import re
import resource
from dataclasses import dataclass
from pathlib import Path

from . import measure, ngspice

ROOT = Path(__file__).resolve().parent.parent

# levels above the leaf cells, in the order they are included
HIERARCHY = ("cdac", "core", "sar_seq", "trim_regs", "cal_engine_view", "pestle_sar")
COSIM = ROOT / "build" / "cosim"

VCM = 0.9

OUTPUTS = ["dout6", "dout5", "dout4", "dout3", "dout2", "dout1", "dout0"]
# the engine's trim codes inside the converter, most significant bit first
TRIMS = [f"xdut.r{threshold}_{bit}" for threshold in (16, 4, 1) for bit in range(5, -1, -1)]

REFERENCE = ROOT / "benches" / "reference.spice"
REFERENCE_LINE = re.compile(r"^\.param vr=([0-9.]+)\s*$", re.M)
SUBCKT_LINE = re.compile(r"^\s*\.subckt\s+(\S+)", re.M | re.I)

# KLU factors the whole converter's matrix in about half the time of the default solver, and a
# 1e12 ohm shunt keeps it from a singular matrix under some mismatch draws. The tolerances are
# ngspice's defaults but for the charge tolerance, a hundred times tighter: at 1e-14 C the trim
# codes at tt moved by one and two codes wrong against a run four times tighter, because the time
# comparator needs the latch's decision time right to about 2 ps. `make convergence` compares these
# tolerances with a run four times tighter; the README records the result.
TOLERANCES = {"reltol": 1e-3, "abstol": 1e-12, "vntol": 1e-6, "chgtol": 1e-15}


def reference():
    """The converter's one reference, vr, from its file; a missing or garbled line fails."""
    if not REFERENCE.is_file():
        raise SystemExit(f"no reference file {REFERENCE}")
    found = REFERENCE_LINE.findall(REFERENCE.read_text())
    if len(found) != 1:
        raise SystemExit(f"{REFERENCE} must hold exactly one '.param vr=' line")
    return float(found[0])


def options(tighten=1.0):
    """The simulator options of both whole-converter benches, each tolerance divided by tighten."""
    if not tighten >= 1:
        raise SystemExit(f"tolerances can only be tightened, not by {tighten}")
    values = " ".join(f"{name}={value / tighten:g}" for name, value in TOLERANCES.items())
    return f".option klu rshunt=1e12 {values}"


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
    tighten: float


def corner_from_environment():
    """The run's corner as signoff passes it; a missing variable fails."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                                 "SIGNOFF_CORNER") if not os.environ.get(name)]
    if missing:
        raise SystemExit("not run by signoff: " + ", ".join(missing) + " unset")
    corner = Corner(name=os.environ["SIGNOFF_CORNER"], vdd=float(os.environ["SIGNOFF_VDD"]),
                    header=Path(os.environ["SIGNOFF_HEADER"]), netlist=Path(os.environ["SIGNOFF_NETLIST"]),
                    folder=Path(os.environ["SIGNOFF_DIR"]), fclk=float(os.environ.get("SIGNOFF_FCLK", 200e6)),
                    seed=os.environ.get("SIGNOFF_SEED", ""),
                    tighten=float(os.environ.get("SIGNOFF_TIGHTEN", 1)))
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


def defined_cells(netlist):
    """Names of the subcircuits that signoff's netlist defines, in lower case."""
    text = Path(netlist).read_text()
    return {name.lower() for name in SUBCKT_LINE.findall(text)}


def prelude(title, header, netlist, levels=HIERARCHY):
    """Title, models, leaf cells and the hand-written levels.

    A level that signoff's netlist already defines is a drawn cell, whose extracted netlist
    takes the place of the hand-written one.
    """
    lines = [title, f".include {header}", f".include {netlist}"]
    drawn = defined_cells(netlist)
    lines += [f".include {ROOT / 'spice' / (name + '.spice')}" for name in levels if name not in drawn]
    return lines


def references(vr):
    """vcm and the two references, each through 5 ohm."""
    return [f"vrefp_src vrefp_s 0 {VCM + vr / 2:.6f}", "rrefp vrefp_s vrefp 5",
            f"vcm_src vcm_s 0 {VCM}", "rcm vcm_s vcm 5",
            f"vrefn_src vrefn_s 0 {VCM - vr / 2:.6f}", "rrefn vrefn_s vrefn 5"]


def clock_lines(corner):
    """The clock at fclk through 50 ohm, with 50 ps edges."""
    period = 1 / corner.fclk
    return [f"vclk_src clk_s 0 pulse(0 {corner.vdd} {period * 1e9:.4f}n 50p 50p "
            f"{(period / 2 - 50e-12) * 1e9:.4f}n {period * 1e9:.4f}n)", "rclk clk_s clk 50"]


def converter_lines():
    """The converter and a 10 fF load on each of its outputs."""
    lines = ["xdut vinp vinn vrefp vcm vrefn clk rst_n cal_hold " + " ".join(OUTPUTS)
             + " eoc cal_done cal_fail vdd 0 pestle_sar"]
    return lines + [f"cl_{name} {name} 0 10f" for name in OUTPUTS + ["eoc", "cal_done", "cal_fail"]]


def simulate(corner, lines, name, stop):
    """Write and run a whole-converter deck, and print its cost; returns ngspice's log."""
    deck = corner.folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    cpu_before = children_cpu_seconds()
    log = ngspice.run(deck)
    cpu = children_cpu_seconds() - cpu_before
    cycles = stop * corner.fclk
    print(f"cosim_time_reversals = {ngspice.shim_reversals(log)}")
    print(f"cycles = {cycles:.1f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"cpu_per_cycle_s = {cpu / cycles:.3f}")
    return log


def print_trim_codes(table, vdd):
    """The three trim codes at the end of the run."""
    time = table["time"]
    for threshold in (16, 4, 1):
        bits = [table[name] for name in TRIMS if f"r{threshold}_" in name]
        print(f"trim_code_{threshold} = {measure.read_code(time, bits, time[-1], vdd)}")


def children_cpu_seconds():
    """CPU time of finished child processes so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
