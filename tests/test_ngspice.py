"""Reading ngspice output."""

from pathlib import Path

import numpy as np
import pytest

from pestle import ngspice
from pestle.ngspice import SimulationError

CASES = Path(__file__).parent / "cases"


def test_read_table_columns_by_name():
    table = ngspice.read_table(CASES / "wrdata_good.txt", ["v(a)", "i(v1)"])
    assert table["time"][-1] == pytest.approx(3e-9)
    assert table["v(a)"][1] == pytest.approx(1.8)
    assert np.all(table["i(v1)"] <= 0)


@pytest.mark.parametrize("name", ["wrdata_short_row.txt", "wrdata_garbled.txt",
                                  "wrdata_no_header.txt", "wrdata_backwards.txt"])
def test_read_table_rejects_bad_files(name):
    with pytest.raises(SimulationError):
        ngspice.read_table(CASES / name, ["v(a)"])


def test_read_table_rejects_missing_file_and_column():
    with pytest.raises(SimulationError):
        ngspice.read_table(CASES / "absent.txt", ["v(a)"])
    with pytest.raises(SimulationError):
        ngspice.read_table(CASES / "wrdata_good.txt", ["v(b)"])


def test_figures_take_the_last_value():
    log = "power_mw = 1.2\nnoise\n  power_mw = 1.25 \ncodes = 3e1\nnot = a number\n"
    assert ngspice.figures(log) == {"power_mw": 1.25, "codes": 30.0}


def test_run_fails_on_an_error_line(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("bad deck\nr1 a 0 1k\nx1 a 0 nosuchcell\n.tran 1n 2n\n.end\n")
    with pytest.raises(SimulationError):
        ngspice.run(deck)


def test_shim_reversal_is_counted_not_fatal():
    line = "Error: time reversal (5.5244e-08->5.524056503e-08) in Icarus Shim VPI!"
    assert not ngspice.ERROR.search(line) or ngspice.SHIM_REVERSAL.match(line)
    assert ngspice.shim_reversals(f"{line}\nother\n{line}\n") == 2
    assert not ngspice.SHIM_REVERSAL.match("Error: time reversal in something else")


def test_a_cosimulation_with_the_wrong_port_count_fails():
    line = "Instance: aservo   Message: Warning: mismatched XSPICE/co-simulator input counts: 10/11."
    assert ngspice.ERROR.search(line)
