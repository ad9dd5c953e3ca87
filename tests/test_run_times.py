"""Tests of tools/run_times.py"""
import os
import subprocess
import sys

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "tools", "run_times.py")


def make_run(folder, start, seconds, command="run.log.cmd"):
    os.makedirs(folder)
    for name, moment in ((command, start), ("run.log", start + seconds)):
        path = os.path.join(folder, name)
        open(path, "w").close()
        os.utime(path, (moment, moment))


def run(*folders):
    return subprocess.run([sys.executable, SCRIPT, *folders], capture_output=True, text=True)


def test_known_minutes_and_samples_summed(tmp_path):
    spec = tmp_path / "macro" / "spec"
    make_run(spec / "read" / "tt", 1000, 120)
    make_run(spec / "offset" / "ff_hot", 1000, 60)
    make_run(spec / "offset" / "ff_hot_sample_1", 2000, 30)
    make_run(spec / "offset" / "ff_hot_sample_2", 3000, 90)
    result = run(str(tmp_path / "macro"))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "| macro | read | tt | 1 | 2.0 |" in lines
    assert "| macro | offset | ff_hot | 3 | 3.0 |" in lines
    assert lines[-1] == "| all | | | 4 | 5.0 |"


def test_start_is_the_command_file(tmp_path):
    folder = tmp_path / "macro" / "spec" / "read" / "tt"
    make_run(folder, 1000, 600)
    early = folder / "header.spice"
    early.write_text("")
    os.utime(early, (400, 400))
    result = run(str(tmp_path / "macro"))
    assert result.returncode == 0, result.stderr
    assert "| macro | read | tt | 1 | 10.0 |" in result.stdout.splitlines()


def test_missing_command_file_fails(tmp_path):
    make_run(tmp_path / "macro" / "spec" / "read" / "tt", 1000, 60, command="run.log.other")
    result = run(str(tmp_path / "macro"))
    assert result.returncode != 0
    assert "no command file" in result.stderr


def test_missing_or_empty_folder_fails(tmp_path):
    assert run(str(tmp_path / "absent")).returncode != 0
    os.makedirs(tmp_path / "empty" / "spec")
    result = run(str(tmp_path / "empty"))
    assert result.returncode != 0
    assert "no simulation runs" in result.stderr
