import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, write_raw
import check_function as cf
import patterns
from rawfile import RawError, read_raw

VDD = 1.8
STEP = 0.05e-9


def ideal_run(flip=None, drop_se=None, overlap=None, disturb=None, sequence=patterns.function_sequence):
    """Vectors of a macro that does exactly what the sequence asks."""
    accesses = sequence()
    stop = patterns.rising_edge_ns(patterns.last_cycle(accesses)) + 5
    time = np.arange(0, stop * 1e-9, STEP)
    ns = time * 1e9
    fast = {"time": time}
    slow = {"time": time}

    def pulse(start, end):
        return np.where((ns >= start) & (ns < end), VDD, 0.0)

    for row in range(16):
        fast[f"v(xmacro.xcore.wl{row})"] = np.zeros_like(time)
    for column in range(4):
        fast[f"v(xmacro.xcore.sel{column})"] = np.zeros_like(time)
    for name in ("se", "rd_core"):
        fast[f"v(xmacro.xcore.{name})"] = np.zeros_like(time)
    for bit in range(4):
        fast[f"v(q{bit})"] = np.zeros_like(time)
        fast[f"v(xmacro.xcore.out{bit})"] = np.zeros_like(time)
    fast["v(ready)"] = pulse(230.0, stop + 1)

    memory = cf.initial_memory()
    cells = {cell: np.full_like(time, VDD * value) for cell, value in memory.items()}
    for access in accesses:
        edge = patterns.rising_edge_ns(access.cycle)
        row = patterns.word_row(access.address)
        fast[f"v(xmacro.xcore.wl{row})"] += pulse(edge + 1, edge + 4)
        fast[f"v(xmacro.xcore.sel{patterns.word_column(access.address)})"] += pulse(edge + 1, edge + 4)
        if access.operation == "write":
            for bit, cell in enumerate(cf.word_cells(access.address)):
                value = (access.data >> bit) & 1
                cells[cell][ns >= edge + 3] = VDD * value
        else:
            fast["v(xmacro.xcore.rd_core)"] += pulse(edge + 0.5, edge + 9)
            if access.cycle != drop_se:
                fast["v(xmacro.xcore.se)"] += pulse(edge + 2, edge + 5)
            for bit in range(4):
                value = (access.data >> bit) & 1
                if flip == (access.cycle, bit):
                    value ^= 1
                for name in (f"v(q{bit})", f"v(xmacro.xcore.out{bit})"):
                    fast[name][ns >= edge + 2.5] = VDD * value
    if overlap:
        first, second, at = overlap
        fast[f"v(xmacro.xcore.wl{first})"] += pulse(at, at + 0.2)
        fast[f"v(xmacro.xcore.wl{second})"] += pulse(at + 0.1, at + 0.3)
    if disturb:
        cell, at = disturb
        cells[cell][ns >= at] = VDD - cells[cell][ns >= at]

    for (row, column), trace in cells.items():
        slow[f"v({cf.cell_node(row, column)})"] = trace
    for column in range(16):
        for side in ("bl", "blb"):
            slow[f"v(xmacro.xcore.{side}{column})"] = np.full_like(time, VDD)
    codes = {0: ("p", 5), 1: ("n", 3), 2: ("p", 0), 3: ("n", 31)}
    for amplifier in range(4):
        for side in ("p", "n"):
            for bit in range(5):
                chosen, magnitude = codes[amplifier]
                high = side == chosen and (magnitude >> bit) & 1
                slow[f"v(xmacro.t{side}{amplifier}_{bit})"] = np.full_like(time, VDD if high else 0.0)
    return fast, slow, accesses


def run_folder(tmp_path, fast, slow, log="ngspice done\n"):
    write_raw(tmp_path / "function_fast.raw", fast)
    write_raw(tmp_path / "function_slow.raw", slow)
    (tmp_path / "run.log").write_text(log)
    return str(tmp_path)


def test_ideal_run_has_no_errors(tmp_path):
    print("check_function: ideal run")
    fast, slow, accesses = ideal_run()
    figures = cf.measure(run_folder(tmp_path, fast, slow), VDD, accesses)
    assert figures["bit_errors"] == 0
    assert figures["cell_errors"] == 0
    assert figures["wordlines_high_max"] == 1
    assert figures["selects_high_max"] == 1
    assert figures["ready_ns"] == pytest.approx(230.0, abs=0.1)
    assert [figures[f"trim_code{amplifier}"] for amplifier in range(4)] == [5, -3, 0, -31]


def test_one_wrong_bit_counts_once():
    fast, slow, accesses = ideal_run(flip=(100, 2))
    assert cf.bit_errors(fast, accesses, VDD) == 1


def test_read_without_sense_enable_loses_four_bits():
    fast, slow, accesses = ideal_run(drop_se=100)
    assert cf.bit_errors(fast, accesses, VDD) == 4


def test_two_wordlines_in_either_order():
    for pair in ((3, 7), (7, 3)):
        fast, _, _ = ideal_run(overlap=(pair[0], pair[1], 400.0))
        names = [f"xmacro.xcore.wl{row}" for row in range(16)]
        assert cf.most_high(fast, names, VDD) == 2


def test_disturbed_cell_is_counted():
    fast, slow, accesses = ideal_run(disturb=((9, 4), 700.0))
    assert cf.cell_errors(slow, accesses, VDD) == 1


def test_mid_rail_cell_fails(tmp_path):
    fast, slow, accesses = ideal_run()
    slow["v(xmacro.xcore.xarray.xr3c3.q)"][0] = 0.9
    with pytest.raises(cf.MeasureError, match="mid-rail"):
        cf.measure(run_folder(tmp_path, fast, slow), VDD, accesses)


def test_bitline_shortfall_takes_the_worst_in_either_order():
    for first, second in ((0.010, 0.020), (0.020, 0.010)):
        fast, slow, accesses = ideal_run()
        edge_index = int(round(patterns.rising_edge_ns(25) * 1e-9 / STEP))
        slow["v(xmacro.xcore.bl3)"][edge_index] = VDD - first
        slow["v(xmacro.xcore.blb9)"][edge_index] = VDD - second
        assert cf.bitline_shortfall_mv(slow, accesses, VDD) == pytest.approx(20.0, abs=0.5)


def test_trim_on_both_sides_fails():
    _, slow, _ = ideal_run()
    slow["v(xmacro.tn0_1)"][:] = VDD
    with pytest.raises(cf.MeasureError, match="both sides"):
        cf.trim_code(slow, 0, VDD, 1000.0)


def test_solver_fault_fails(tmp_path):
    fast, slow, accesses = ideal_run()
    folder = run_folder(tmp_path, fast, slow, log="Warning: singular matrix\n")
    with pytest.raises(cf.MeasureError, match="singular"):
        cf.measure(folder, VDD, accesses)


def test_missing_vector_fails():
    fast, _, accesses = ideal_run()
    del fast["v(q1)"]
    with pytest.raises(cf.MeasureError, match="missing"):
        cf.bit_errors(fast, accesses, VDD)


def test_ascii_and_binary_raw_agree(tmp_path):
    vectors = {"time": np.array([0.0, 1e-9, 2e-9]), "v(a)": np.array([0.0, 0.9, 1.8])}
    write_raw(tmp_path / "b.raw", vectors, binary=True)
    write_raw(tmp_path / "a.raw", vectors, binary=False)
    for name in ("a.raw", "b.raw"):
        assert read_raw(tmp_path / name)["v(a)"][1] == pytest.approx(0.9)


def test_garbled_raw_fails(tmp_path):
    path = tmp_path / "bad.raw"
    path.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 10\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n\x00\x01")
    with pytest.raises(RawError):
        read_raw(path)


def test_command_fails_without_files(tmp_path):
    (tmp_path / "run.log").write_text("ngspice done\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "check_function.py")],
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "bit_errors" not in result.stdout


def test_command_fails_without_vdd(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_VDD"}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "check_function.py")],
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0


def test_codes_that_cancel_planted_offsets():
    print("check_function: planted offsets")
    planted = [40.0, -20.0, -40.0, 20.0]
    assert cf.code_errors([18, -9, -19, 8], planted) == 0
    # TP and TN buses of amplifiers 1 and 2 swapped
    assert cf.code_errors([18, -19, -9, 8], planted) == 2
    # every sign inverted
    assert cf.code_errors([-18, 9, 19, -8], planted) == 4
    # bit order reversed within one bus: 18 = 10010 reads as 01001 = 9
    assert cf.code_errors([9, -9, -19, 8], planted) >= 1


def test_planted_offsets_must_be_four_numbers():
    with pytest.raises(cf.MeasureError):
        cf.parse_planted("40,-20,-40")
    with pytest.raises(cf.MeasureError):
        cf.parse_planted("40,-20,x,20")
    assert cf.parse_planted("40,-20,-40,20") == [40.0, -20.0, -40.0, 20.0]


def test_offsets_sequence_reads_both_values_in_every_column():
    print("check_function: planted-offset sequence")
    accesses = patterns.function_offsets_sequence()
    reads = [access for access in accesses if access.operation == "read"]
    written = {access.address: access.data for access in accesses if access.operation == "write"}
    seen = {(patterns.word_column(access.address), access.data) for access in reads}
    assert seen == {(column, data) for column in range(4) for data in (0x0, 0xF)}
    assert all(written[access.address] == access.data for access in reads)
    assert all(reads[index].data == 0xF ^ reads[index - 1].data for index in range(1, len(reads)))
    assert reads[0].data == 0xF
    memory = cf.initial_memory()
    for address, data in written.items():
        for bit, cell in enumerate(cf.word_cells(address)):
            assert memory[cell] != (data >> bit) & 1


def test_offsets_run_is_judged_on_its_own_sequence(tmp_path):
    fast, slow, accesses = ideal_run(sequence=patterns.function_offsets_sequence)
    figures = cf.measure(run_folder(tmp_path, fast, slow), VDD, accesses, planted=[12, -6, -12, 6])
    assert figures["bit_errors"] == 0
    assert figures["cell_errors"] == 0
    # codes 5, -3, 0 and -31 miss amplifier 3's sign and the size order of amplifiers 0 and 2
    assert figures["code_errors"] == 3
    read_cycle = next(access.cycle for access in accesses if access.operation == "read")
    fast, _, _ = ideal_run(flip=(read_cycle, 3), sequence=patterns.function_offsets_sequence)
    assert cf.bit_errors(fast, accesses, VDD) == 1
    # judged against the whole function sequence, the short run loses every read
    whole = patterns.function_sequence()
    assert cf.bit_errors(fast, whole, VDD) == patterns.expected_bits(whole)


def test_arguments_choose_the_sequence():
    assert cf.parse_arguments([]) == (patterns.function_sequence, None)
    sequence, planted = cf.parse_arguments(["--planted", "12,-6,-12,6", "--sequence", "function_offsets"])
    assert sequence is patterns.function_offsets_sequence
    assert planted == [12.0, -6.0, -12.0, 6.0]
    for arguments in (["--sequence", "checkerboard"], ["--sequence"], ["--planted", "12,-6"], ["12,-6,-12,6"]):
        with pytest.raises(cf.MeasureError):
            cf.parse_arguments(arguments)


def test_command_fails_with_an_unknown_sequence(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "check_function.py"),
                             "--sequence", "checkerboard"], env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "checkerboard" in result.stderr


def test_initial_memory_matches_the_array_ic_file():
    print("check_function: initial state against circuit/array.ic")
    stored = {}
    with open(os.path.join(ROOT, "circuit", "array.ic")) as handle:
        for line in handle:
            if not line.startswith(".ic"):
                continue
            first = line.split()[1]
            cell = first.split(".xr")[1].split(".q")[0]
            row, column = (int(part) for part in cell.split("c"))
            stored[(row, column)] = 0 if first.endswith("=0") else 1
    assert stored == cf.initial_memory()
