"""Offset bench measurements"""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import offset  # noqa: E402


def amplifier_model(offset_v, shift_per_code_v):
    """decide(code, differential) of an amplifier whose trim moves the offset linearly."""
    def decide(code, differential):
        return int(differential > offset_v + shift_per_code_v * code)
    return decide


# Crossing search
def test_crossing_found_at_known_offset():
    decide = amplifier_model(0.0123, 0.0)
    found = offset.find_crossing(lambda dv: decide(0, dv), -0.1, 0.1, 0.1e-3)
    assert found == pytest.approx(0.0123, abs=0.1e-3)


def test_crossing_keeps_sign():
    decide = amplifier_model(-0.0123, 0.0)
    found = offset.find_crossing(lambda dv: decide(0, dv), -0.1, 0.1, 0.1e-3)
    assert found == pytest.approx(-0.0123, abs=0.1e-3)


def test_crossing_beyond_span_fails():
    decide = amplifier_model(0.15, 0.0)
    with pytest.raises(offset.CrossingNotFound):
        offset.find_crossing(lambda dv: decide(0, dv), -0.1, 0.1, 0.1e-3)


def test_inverted_decision_fails():
    with pytest.raises(offset.CrossingNotFound):
        offset.find_crossing(lambda dv: int(dv < 0), -0.1, 0.1, 0.1e-3)


# Trim search, as the logic runs it
def test_search_reaches_code_on_the_p_side():
    # offset favours 1 by 10.5 mV and each code moves it 1 mV up, so code +10 leaves 0.5 mV
    decide = amplifier_model(-0.0105, 0.001)
    assert offset.trim_search(lambda code: decide(code, 0.0)) == 10


def test_search_reaches_code_on_the_n_side():
    decide = amplifier_model(0.0063, 0.001)
    assert offset.trim_search(lambda code: decide(code, 0.0)) == -6


def test_search_keeps_bit_only_without_a_change():
    trials = []

    def decide(code):
        trials.append(code)
        return int(0.0 > -0.0205 + 0.001 * code)

    assert offset.trim_search(decide) == 20
    assert trials == [0, 16, 24, 20, 22, 21]


def test_search_saturates_at_full_code():
    decide = amplifier_model(-0.200, 0.001)
    assert offset.trim_search(lambda code: decide(code, 0.0)) == 31


def test_code_bits():
    assert offset.code_bits(5) == ([1, 0, 1, 0, 0], [0] * 5)
    assert offset.code_bits(-18) == ([0] * 5, [0, 1, 0, 0, 1])
    with pytest.raises(ValueError):
        offset.code_bits(32)


# Step and range
def test_largest_step_either_order():
    assert offset.largest_step({0: 0.0, 1: 0.002, 2: 0.007, 3: 0.008}) == pytest.approx(0.005)
    assert offset.largest_step({0: 0.0, 1: 0.005, 2: 0.007, 3: 0.008}) == pytest.approx(0.005)
    assert offset.largest_step({0: 0.0, 1: -0.005, 2: -0.006}) == pytest.approx(0.005)


def test_largest_step_skips_codes_apart():
    assert offset.largest_step({0: 0.0, 1: 0.001, 15: 0.030, 16: 0.033}) == pytest.approx(0.003)


def test_largest_step_needs_neighbours():
    with pytest.raises(ValueError):
        offset.largest_step({0: 0.0, 2: 0.004})


def test_needed_side_follows_sign():
    assert offset.needed_side(-0.004) == 1
    assert offset.needed_side(0.004) == -1


def test_range_margin():
    assert offset.range_margin(-0.010, 0.050) == pytest.approx(0.050)
    assert offset.range_margin(0.010, -0.070) == pytest.approx(0.070)
    assert offset.range_margin(0.030, 0.010) == pytest.approx(-0.010)


# ngspice output
def test_read_value():
    assert offset.read_value("ngspice 3 -> print last\nlast = 1.7999e+00\n", "last") == pytest.approx(1.7999)


def test_read_value_missing_or_garbled():
    with pytest.raises(offset.SimulationError):
        offset.read_value("no such vector\n", "last")
    with pytest.raises(offset.SimulationError):
        offset.read_value("last = nonsense\n", "last")


def test_decision_levels():
    assert offset.decision(1.79, 1.8) == 1
    assert offset.decision(0.01, 1.8) == 0
    with pytest.raises(offset.SimulationError):
        offset.decision(0.9, 1.8)


# Command line
def test_missing_environment_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "offset.py")], env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_" in done.stderr


def test_missing_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    environment = dict(os.environ, SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.8", SIGNOFF_SEED="", SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(tmp_path / "absent.spice"), SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "offset.py")], env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0


def test_garbled_vdd_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    environment = dict(os.environ, SIGNOFF_CORNER="tt", SIGNOFF_VDD="high", SIGNOFF_SEED="", SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(header), SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "offset.py")], env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
