# Sign-off CPU sum tests

import os
import subprocess
import sys

import pytest

from conftest import ROOT

SCRIPT = ROOT / "benches" / "cpu_minutes.py"


def _run_files(folder, name, seconds, text=""):
    folder.mkdir(parents=True, exist_ok=True)
    command, log = folder / f"{name}.log.cmd", folder / f"{name}.log"
    command.write_text("cd somewhere && run\n")
    log.write_text(text)
    os.utime(command, (1000.0, 1000.0))
    os.utime(log, (1000.0 + seconds, 1000.0 + seconds))


def _tree(root):
    # compose bench: 60 s of ngspice CPU in 70 s of its wall, 100 s for the whole command
    bench = root / "spec" / "dc_sweep" / "tt"
    _run_files(bench, "command", 100)
    (bench / "ngspice.log").write_text("compose: ngspice cpu_seconds = 60.0 wall_seconds = 70.0\n")

    # plain deck with ngspice's own rusage, and a tool that prints none
    _run_files(root / "spec" / "decision" / "tt", "run", 50, "Total CPU time (seconds) = 40\n")
    _run_files(root / "cells" / "core", "drc", 30, "no errors\n")


def _sum(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def test_sums_ngspice_cpu_and_wall_time(tmp_path):
    _tree(tmp_path)
    result = _sum(tmp_path)
    assert result.returncode == 0, result.stderr
    # 60 + (100 - 70) + 40 + 30 seconds
    assert "signoff_cpu_minutes = 2.7" in result.stdout
    assert "3 runs, 0.50 minutes of them timed by the wall clock" in result.stdout


def test_longest_run_listed_first(tmp_path):
    _tree(tmp_path)
    lines = [line for line in _sum(tmp_path).stdout.splitlines() if " min " in line]
    assert "dc_sweep" in lines[0] and "drc" in lines[-1]


def test_two_folders_add_up(tmp_path):
    _tree(tmp_path / "a")
    _tree(tmp_path / "b")
    assert "signoff_cpu_minutes = 5.3" in _sum(tmp_path / "a", tmp_path / "b").stdout


def test_over_budget_fails(tmp_path):
    _tree(tmp_path)
    result = _sum(tmp_path, "--max-minutes", 2)
    assert result.returncode != 0
    assert "over the budget" in result.stderr
    assert _sum(tmp_path, "--max-minutes", 3).returncode == 0


@pytest.mark.parametrize("case", ["no folder", "empty folder", "log missing"])
def test_missing_runs_fail(tmp_path, case):
    folder = tmp_path / "run"
    if case != "no folder":
        folder.mkdir()
    if case == "log missing":
        (folder / "drc.log.cmd").write_text("run\n")
    result = _sum(folder)
    assert result.returncode != 0
    assert result.stderr.strip()


def test_nested_run_counted_once(tmp_path):
    # a fault's build at the top, with the fault's own bench run below it
    _run_files(tmp_path / "faults" / "slip", "build", 20)
    _tree(tmp_path / "faults" / "slip" / "runs")
    result = _sum(tmp_path)
    assert "signoff_cpu_minutes = 3.0" in result.stdout


def test_fault_signoff_run_counted_through_its_runs(tmp_path):
    # a fault's sign-off run waits 500 s for its bench runs below its --out folder
    fault = tmp_path / "faults" / "slip"
    _run_files(fault, "run", 500)
    (fault / "run.log.cmd").write_text(f"cd tree && signoff run signoff/x.toml --only =spec --out {fault / 'run'} -j 2\n")
    os.utime(fault / "run.log.cmd", (1000.0, 1000.0))
    _tree(fault / "run")
    result = _sum(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "signoff_cpu_minutes = 2.7" in result.stdout
    assert "1 sign-off runs of faults counted through their own runs" in result.stdout


def test_fault_signoff_run_without_runs_counts_its_wall(tmp_path):
    # no bench run below the --out folder: the fault's run is timed by the wall clock
    fault = tmp_path / "faults" / "slip"
    _run_files(fault, "run", 60)
    (fault / "run.log.cmd").write_text(f"cd tree && signoff run signoff/x.toml --out {fault / 'run'}\n")
    os.utime(fault / "run.log.cmd", (1000.0, 1000.0))
    result = _sum(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "signoff_cpu_minutes = 1.0" in result.stdout


def test_command_cpu_line_taken_whole(tmp_path):
    # a command that printed its CPU with its children's: its ngspice logs are inside that figure
    bench = tmp_path / "spec" / "sndr_model" / "tt"
    _run_files(bench, "command", 300, "peak_sndr_db = 68\ncpu: 120.0 CPU-seconds in this command and its children\n")
    (bench / "noise").mkdir()
    (bench / "noise" / "ngspice.log").write_text("compose: ngspice cpu_seconds = 60.0 wall_seconds = 70.0\n")
    result = _sum(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "signoff_cpu_minutes = 2.0" in result.stdout
    assert "rusage" in result.stdout
