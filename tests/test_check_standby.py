import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, write_raw
import check_function as cf
import check_standby as cs
import patterns

VDD = 1.8


def idle_run(leakage=20e-9, spike=None):
    accesses = patterns.standby_sequence()
    _, stop = cs.idle_window_ns(accesses)
    time = np.arange(0, (stop + 1) * 1e-9, 0.5e-9)
    vectors = {"time": time, "v(vdd)": np.full_like(time, VDD), "i(vsupply)": np.full_like(time, -leakage)}
    for (row, column), value in cf.initial_memory().items():
        vectors[f"v({cf.cell_node(row, column)})"] = np.full_like(time, VDD * value)
    for bit, cell in enumerate(cf.word_cells(0)):
        vectors[f"v({cf.cell_node(*cell)})"] = np.full_like(time, VDD)
    for bit in range(4):
        vectors[f"v(xmacro.xcore.out{bit})"] = np.zeros_like(time)
    if spike:
        at, current = spike
        vectors["i(vsupply)"][np.argmin(abs(time - at * 1e-9))] = -current
    return vectors, accesses


def test_known_leakage(tmp_path):
    print("check_standby: 20 nA")
    vectors, accesses = idle_run()
    write_raw(tmp_path / "standby.raw", vectors)
    (tmp_path / "run.log").write_text("ngspice done\n")
    figures = cs.measure(str(tmp_path), VDD, accesses)
    assert figures["leakage_na"] == pytest.approx(20.0, rel=1e-3)
    assert figures["cell_errors"] == 0


def test_current_sign_is_into_the_macro():
    vectors, accesses = idle_run(leakage=-5e-9)
    start, stop = cs.idle_window_ns(accesses)
    assert cs.mean_current_na(vectors, start, stop) == pytest.approx(-5.0, rel=1e-3)


def test_spike_inside_window_counts():
    start, stop = cs.idle_window_ns(patterns.standby_sequence())
    vectors, accesses = idle_run(leakage=0.0, spike=((start + stop) / 2, 1e-3))
    # one 1 mA point on a 0.5 ns grid over 100 ns averages to 5 uA
    assert cs.mean_current_na(vectors, start, stop) == pytest.approx(5000.0, rel=0.01)


def test_mid_rail_latch_fails(tmp_path):
    vectors, accesses = idle_run()
    vectors["v(xmacro.xcore.out2)"][:] = 0.9
    write_raw(tmp_path / "standby.raw", vectors)
    (tmp_path / "run.log").write_text("ngspice done\n")
    with pytest.raises(cf.MeasureError, match="mid-rail"):
        cs.measure(str(tmp_path), VDD, accesses)


def test_command_fails_without_raw(tmp_path):
    (tmp_path / "run.log").write_text("ngspice done\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "check_standby.py")],
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "leakage_na" not in result.stdout
