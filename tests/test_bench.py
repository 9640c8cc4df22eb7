"""Bench helpers."""

from pathlib import Path

import pytest

from pestle import bench


def included_levels(lines):
    return [Path(line.split()[1]).stem for line in lines if line.startswith(".include") and "/spice/" in line]


def test_prelude_takes_every_level_of_a_schematic_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt comparator inp inn clkc outp outn valid vdd vss\n.ends\n")
    levels = included_levels(bench.prelude("title", tmp_path / "header.spice", netlist))
    assert levels == list(bench.HIERARCHY)


def test_prelude_leaves_out_a_drawn_core(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted\n.SUBCKT core inp inn clkc vcm\n.ends\n.subckt sampler a b\n.ends\n")
    levels = included_levels(bench.prelude("title", tmp_path / "header.spice", netlist))
    assert "core" not in levels
    assert levels == [name for name in bench.HIERARCHY if name != "core"]


def test_prelude_fails_without_a_netlist(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench.prelude("title", tmp_path / "header.spice", tmp_path / "missing.spice")
