import subprocess
import sys

import pytest

from conftest import ROOT

GENERATORS = [
    (["tools/make_array.py", "--netlist", "{out}"], "circuit/array.spice"),
    (["tools/make_array.py", "--ic", "{out}"], "circuit/array.ic"),
    (["tools/make_array.py", "--save", "{out}"], "benches/array_save.spice"),
    (["tools/make_core.py", "{out}"], "circuit/sram_core.spice"),
    (["tools/make_stimulus.py", "function", "{out}"], "benches/function_stimulus.spice"),
    (["tools/make_stimulus.py", "function_offsets", "{out}"], "benches/function_offsets_stimulus.spice"),
    (["tools/make_stimulus.py", "read", "{out}"], "benches/read_stimulus.spice"),
    (["tools/make_stimulus.py", "standby", "{out}"], "benches/standby_stimulus.spice"),
]


@pytest.mark.parametrize("command, committed", GENERATORS, ids=[item[1] for item in GENERATORS])
def test_committed_file_matches_its_generator(tmp_path, command, committed):
    print(f"generated: checking {committed}")
    output = tmp_path / "out"
    arguments = [part.replace("{out}", str(output)) for part in command]
    subprocess.run([sys.executable] + arguments, cwd=ROOT, check=True)
    with open(f"{ROOT}/{committed}") as handle:
        assert output.read_text() == handle.read()
