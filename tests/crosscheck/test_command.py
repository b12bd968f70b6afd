# ----------------------------------------------------------------------------
# test_command.py    Command line, report lines and exit codes
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

from crosscheck.__main__ import main
from conftest import ROOT
from synthetic import BandwidthRun, EnergyRun, LeakageRun, MismatchRun, PedestalRun, RonRun


def report(capsys, arguments):
    status = main(arguments)
    return status, capsys.readouterr().out.splitlines()


def test_good_runs_pass(tmp_path, capsys):
    RonRun().write(tmp_path / "ron")
    PedestalRun().write(tmp_path / "pedestal")
    folder, summary = MismatchRun().write(tmp_path)
    status, lines = report(capsys, ["ron", str(tmp_path / "ron"), "pedestal", str(tmp_path / "pedestal"),
                                    "mismatch", folder, "--summary", summary])
    assert status == 0
    assert lines[-1] == "crosscheck: 75 passed, 0 failed"
    assert lines[-4].startswith("largest relative difference ron        ")
    assert lines[-2].startswith("largest relative difference mismatch   ")
    row = next(line for line in lines if line.startswith("ron        ron_max_ohm"))
    assert row.split()[-1] == "pass"
    assert len(row.split()) == 7


def test_planted_error_exits_1(tmp_path, capsys):
    run = EnergyRun()
    run.write(tmp_path / "energy", run.figures(factor=2.0))
    status, lines = report(capsys, ["energy", str(tmp_path / "energy")])
    assert status == 1
    row = next(line for line in lines if line.startswith("energy     energy_pj"))
    assert row.endswith("FAIL")
    assert lines[-1] == "crosscheck: 34 passed, 1 failed"


def test_unreadable_run_exits_1_naming_file_and_line(tmp_path, capsys):
    run = RonRun()
    run.write(tmp_path / "ron", extra=["ron_mid_ohm = nan"])
    status, lines = report(capsys, ["ron", str(tmp_path / "ron"), "leakage", str(tmp_path / "none")])
    assert status == 1
    assert any(line.startswith("ron        error: ") and "ron_tt.log:" in line and "nan" in line for line in lines)
    assert any(line.startswith("leakage    error: ") and "no such folder" in line for line in lines)
    assert lines[-1] == "crosscheck: 0 passed, 2 failed"


def test_corner_option_reads_that_corner(tmp_path, capsys):
    LeakageRun().write(tmp_path, corner="ff_hot")
    status, lines = report(capsys, ["leakage", str(tmp_path), "--corner", "ff_hot"])
    assert status == 0
    status, lines = report(capsys, ["leakage", str(tmp_path)])
    assert status == 1
    assert "no leakage_tt.log" in lines[1]


def every_bench(folder):
    for run in (RonRun(), BandwidthRun(), PedestalRun(), LeakageRun(), EnergyRun()):
        run.write(folder / run.bench)
    return MismatchRun().write(folder)


def test_one_folder_of_every_bench_passes(tmp_path, capsys):
    folder, summary = every_bench(tmp_path)
    os.rename(summary, tmp_path / "mismatch.txt")
    status, lines = report(capsys, [str(tmp_path)])
    assert status == 0
    assert [line.split()[3] for line in lines if line.startswith("largest")] == \
        ["ron", "bandwidth", "pedestal", "leakage", "energy", "mismatch"]


def test_one_folder_without_a_bench_fails(tmp_path, capsys):
    every_bench(tmp_path)
    os.rename(tmp_path / "energy", tmp_path / "energy_old")
    status, lines = report(capsys, [str(tmp_path)])
    assert status == 1
    assert any(line.startswith("energy     error: ") and "no such folder" in line for line in lines)


@pytest.mark.parametrize("names", [[], ["mismatch.txt", "mismatch.out"]])
def test_one_folder_without_a_single_summary_fails(tmp_path, capsys, names):
    folder, summary = every_bench(tmp_path)
    os.remove(summary)
    for name in names:
        MismatchRun().write(tmp_path)
        os.rename(summary, tmp_path / name)
    status, lines = report(capsys, [str(tmp_path)])
    assert status == 1
    assert any(line.startswith("mismatch   error: ") and "one expected" in line for line in lines)


@pytest.mark.parametrize("arguments", [
    [],
    ["ron"],
    ["ron", "a", "bandwidth"],
    ["resistance", "a"],
    ["mismatch", "a"],
    ["ron", "a", "--summary", "b"],
])
def test_bad_arguments_exit_2(capsys, arguments):
    with pytest.raises(SystemExit) as stop:
        main(arguments)
    assert stop.value.code == 2


def test_module_runs_from_the_shell(tmp_path):
    run = RonRun()
    run.write(tmp_path, {"ron_max_ohm": 2 * run.figures()["ron_max_ohm"]})
    result = subprocess.run([sys.executable, "-m", "crosscheck", "ron", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True, env=dict(os.environ, PYTHONDONTWRITEBYTECODE="1"))
    assert result.returncode == 1
    assert "ron_max_ohm" in result.stdout and "FAIL" in result.stdout
