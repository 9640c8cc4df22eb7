"""Calibration engine tests."""

import re
import subprocess
from pathlib import Path

RUNNER = Path(__file__).with_name("run.sh")


def run_stage(stage):
    result = subprocess.run(["bash", str(RUNNER), stage], capture_output=True, text=True)
    print(result.stdout)
    print(result.stderr)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    return result.returncode, figures, result.stdout


def test_bench():
    code, figures, output = run_stage("bench")
    assert code == 0
    assert "PASS" in output.splitlines()
    assert figures["failures"] == "0"
    assert figures["reset_unknowns"] == "0"
    assert 0 < int(figures["cal_cycles"]) <= 200


def test_synthesis():
    code, figures, _ = run_stage("synth")
    assert code == 0
    assert int(figures["synth_cells"]) > 0
    assert int(figures["synth_flops"]) > 0


def test_cosim_view():
    code, _, output = run_stage("view")
    errors = re.findall(r"^view_errors = (\S+)$", output, re.MULTILINE)
    delays = re.findall(r"^cal_en_delay_ps = (\S+)$", output, re.MULTILINE)
    assert code == 0
    assert errors == ["0"] * 4
    assert len(delays) == 4
    assert all(150 < float(delay) < 500 for delay in delays)
