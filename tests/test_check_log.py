import os
import subprocess
import sys

import pytest

from conftest import ROOT
import check_log


@pytest.mark.parametrize("line, fault", [
    ("Warning: singular matrix:  check node x", "singular matrix"),
    ("Note: gmin stepping failed", "gmin stepping failed"),
    ("Warning: source stepping failed", "source stepping failed"),
    ("Note: Transient op started", "transient operating point"),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-9", "time step too small"),
    ("Could not find a valid modelname", "missing model"),
])
def test_each_fault_is_found(line, fault):
    assert check_log.faults("ngspice start\n" + line + "\nend\n") == [fault]


def test_clean_log_has_no_fault():
    assert check_log.faults("Initial Transient Solution\nNo. of Data Rows : 3000\n") == []


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "check_log.py")],
                          env=environment, capture_output=True, text=True)


def test_command_fails_on_fault_and_on_missing_log(tmp_path):
    assert run(tmp_path).returncode != 0
    (tmp_path / "run.log").write_text("")
    assert run(tmp_path).returncode != 0
    (tmp_path / "run.log").write_text("Warning: singular matrix\n")
    assert run(tmp_path).returncode != 0
    (tmp_path / "run.log").write_text("No. of Data Rows : 10\n")
    assert run(tmp_path).returncode == 0
