import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, write_raw
import check_function as cf
import check_read as cr
import patterns

VDD = 1.8
STEP = 0.01e-9


def ideal_read(delays=(1.5, 1.5), current=1e-3, split=0.05, early_q=False):
    """A read bench run whose reads take the given wordline-to-Q times."""
    accesses = patterns.read_sequence()
    stop = patterns.rising_edge_ns(patterns.last_cycle(accesses)) + 2
    time = np.arange(0, stop * 1e-9, STEP)
    ns = time * 1e9
    vectors = {"time": time, "i(vdecoder)": np.full_like(time, -current)}
    for supply in cr.SUPPLIES[1:]:
        vectors[f"i(v{supply})"] = np.zeros_like(time)
    for row in range(16):
        vectors[f"v(xmacro.xcore.wl{row})"] = np.zeros_like(time)
    for name in ("se", "rd_core"):
        vectors[f"v(xmacro.xcore.{name})"] = np.zeros_like(time)
    for bit in range(4):
        vectors[f"v(q{bit})"] = np.zeros_like(time)
        vectors[f"v(xmacro.xcore.out{bit})"] = np.zeros_like(time)
        for column in range(16):
            for side in ("bl", "blb"):
                vectors[f"v(xmacro.xcore.{side}{column})"] = np.full_like(time, VDD)
        for side in ("dl", "dlb"):
            vectors[f"v(xmacro.xcore.{side}{bit})"] = np.full_like(time, VDD)
    for (row, column), value in cf.initial_memory().items():
        vectors[f"v({cf.cell_node(row, column)})"] = np.full_like(time, VDD * value)
    for access in accesses:
        for bit, cell in enumerate(cf.word_cells(access.address)):
            if access.operation == "write":
                trace = vectors[f"v({cf.cell_node(*cell)})"]
                trace[ns >= patterns.rising_edge_ns(access.cycle) + 3] = VDD * ((access.data >> bit) & 1)
    for access, delay in zip([item for item in accesses if item.operation == "read"], delays):
        edge = patterns.rising_edge_ns(access.cycle)
        row = patterns.word_row(access.address)
        window = (ns >= edge + 1) & (ns < edge + 4)
        vectors[f"v(xmacro.xcore.wl{row})"][window] = VDD
        vectors["v(xmacro.xcore.rd_core)"][(ns >= edge + 0.5) & (ns < edge + 9)] = VDD
        vectors["v(xmacro.xcore.se)"][(ns >= edge + 1.3) & (ns < edge + 5)] = VDD
        for bit in range(4):
            column = patterns.COLUMNS_PER_BIT * bit + patterns.word_column(access.address)
            low = "blb" if (access.data >> bit) & 1 else "bl"
            vectors[f"v(xmacro.xcore.{low}{column})"][window] = VDD - 2 * split
            dl = "dlb" if (access.data >> bit) & 1 else "dl"
            vectors[f"v(xmacro.xcore.{dl}{bit})"][window] = VDD - split
            change = edge + (0.5 if early_q else 1 + delay)
            for name in (f"v(q{bit})", f"v(xmacro.xcore.out{bit})"):
                vectors[name][ns >= change] = VDD * ((access.data >> bit) & 1)
    return vectors, accesses


def folder(tmp_path, vectors):
    write_raw(tmp_path / "read.raw", vectors)
    (tmp_path / "run.log").write_text("ngspice done\n")
    return str(tmp_path)


def test_known_read(tmp_path):
    print("check_read: known read")
    vectors, accesses = ideal_read()
    figures = cr.measure(folder(tmp_path, vectors), VDD, accesses)
    assert figures["access_ns"] == pytest.approx(1.5, abs=0.03)
    assert figures["energy_pj"] == pytest.approx(18.0, rel=0.01)
    assert figures["dv_bl_mv"] == pytest.approx(100.0, abs=1)
    assert figures["dv_dl_mv"] == pytest.approx(50.0, abs=1)
    assert figures["bit_errors"] == 0
    assert figures["q_changes_before_reads"] == 0


def test_slowest_read_in_either_order(tmp_path):
    for delays in ((1.5, 2.5), (2.5, 1.5)):
        vectors, accesses = ideal_read(delays=delays)
        reads = [access for access in accesses if access.operation == "read"]
        worst = max(cr.access_ns(vectors, access, VDD) for access in reads)
        assert worst == pytest.approx(2.5, abs=0.03)


def test_output_before_wordline_fails():
    vectors, accesses = ideal_read(early_q=True)
    last = [access for access in accesses if access.operation == "read"][-1]
    with pytest.raises(cf.MeasureError, match="before the wordline"):
        cr.access_ns(vectors, last, VDD)


def test_missing_sense_enable_fails():
    vectors, accesses = ideal_read()
    vectors["v(xmacro.xcore.se)"][:] = 0.0
    last = [access for access in accesses if access.operation == "read"][-1]
    with pytest.raises(cf.MeasureError, match="does not rise"):
        cr.differential_mv(vectors, last, VDD, cr.dataline("dl"), cr.dataline("dlb"))


def test_command_fails_without_raw(tmp_path):
    (tmp_path / "run.log").write_text("ngspice done\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "check_read.py")],
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "access_ns" not in result.stdout
