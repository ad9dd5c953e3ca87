import pytest

import logic


def test_counts_of_a_passing_run():
    print("logic: passing run")
    text = "failures = 0\nunknown_outputs = 0\nLOGIC TEST PASS (41 release times)\n"
    assert logic.figures(text) == {"failures": 0, "unknown_outputs": 0}


def test_counts_of_a_failing_run():
    text = "FAIL x\nfailures = 3\nunknown_outputs = 2\nLOGIC TEST FAIL (3 failures)\n"
    assert logic.figures(text) == {"failures": 3, "unknown_outputs": 2}


@pytest.mark.parametrize("text", [
    "",
    "failures = 0\nunknown_outputs = 0\n",
    "LOGIC TEST PASS (41 release times)\n",
    "failures = 2\nunknown_outputs = 0\nLOGIC TEST PASS (41 release times)\n",
    "failures = 0\nLOGIC TEST FAIL (watchdog)\n",
    "failures = x\nunknown_outputs = 0\nLOGIC TEST PASS\n",
])
def test_unfinished_or_garbled_runs_fail(text):
    with pytest.raises(ValueError):
        logic.figures(text)
