"""Tests of the crossings and mismatch tables."""

import math
from pathlib import Path

import pytest

from hemp import crossings, mismatch
from hemp.runs import Run, RunError, crossings_table

CASES = Path(__file__).parent / "cases"


def read_case(label, name):
    run = Run(label, "slow_hot", ["make", "crossings"], CASES / "crossings" / name)
    return crossings.read(run)


# crossings

def test_block_figures():
    print("a block run's figures are read from the runner's output")
    run = read_case("pgcomp (pgcomp_trip)", "block_ok.log")
    assert run.failure == ""
    assert run.figures == {"pgen": pytest.approx(1.047845e-08), "vrise": 1.203261, "vfall": 1.140194}


def test_macro_figures_and_missed_rows():
    print("a wake run gives its three figures and counts the row that it misses")
    run = read_case("macro (wake)", "wake_ok.log")
    assert run.failure == ""
    assert run.figures == {"vout_final_v": 3.3013, "t_wake_us": 1.234, "function_ok": 1, "rows_missed": 1}


def test_failed_runs_are_rows():
    print("a failed block run and a failed wake run each stand in the table as failed")
    runs = [read_case("pump (pump_steady)", "block_failed.log"), read_case("macro (wake)", "wake_failed.log")]
    table = crossings_table(runs)
    lines = table.strip().split("\n")
    assert len(lines) == 4
    assert "| failed: Error: measure" in lines[2]
    assert "| failed: the post of bench wake exited with 1" in lines[3]
    assert "`make crossings`" in lines[3]


def test_garbled_summary_fails():
    print("a figure that is no number makes the run a failure, not a figure")
    run = read_case("macro (wake)", "wake_garbled.log")
    assert run.failure
    assert run.figures == {}


def test_missing_log_fails():
    print("a run without a log is a failure")
    run = read_case("macro (wake)", "absent.log")
    assert run.failure == "no log"


def test_planned_commands():
    print("each crossing corner gets the block benches and one wake run with its own output folder")
    runs = crossings.planned(["slow_hot", "slow_cold_rclow"], ["ldo"])
    commands = [" ".join(run.command) for run in runs]
    assert len(runs) == 4
    assert "hemp.blocks ldo_stab --corner slow_hot" in commands[0]
    assert "signoff/hemp.toml wake --corner slow_cold --at temp=85 --out /tmp/hemp-crossings-wake-slow_hot" in commands[1]
    assert "benches/crossings.toml wake --corner slow_cold_rclow" in commands[3]


# mismatch

def test_mismatch_statistics():
    print("three known samples give their mean, deviation and the worst against the 3% window")
    values = mismatch.collect(CASES / "mismatch", "vout", "tt", 3)
    assert values["vout_0ua_v"] == [3.30, 3.31, 3.32]
    bounds = mismatch.limits()
    assert bounds["vout.vout_0ua_v"] == (3.201, 3.399)
    text = mismatch.page([(("vout", "tt", 3), values)], bounds)
    assert "| vout | tt | vout_0ua_v | 3 | 3.31 | 0.01 | 3.32 (sample 3) | 3.201 to 3.399 |" in text
    assert "| vout | tt | vout_100ua_v | 3 | 3.32 | 0.0608 | 3.39 (sample 3) | 3.201 to 3.399 |" in text
    edge = (3.399 - 3.32) / math.sqrt(((0.04) ** 2 + (0.03) ** 2 + (0.07) ** 2) / 2)
    assert f"| {edge:.1f} |" in text


def test_mismatch_garbled_sample_fails():
    print("a sample whose measure failed must fail the table")
    with pytest.raises(RunError):
        mismatch.collect(CASES / "mismatch_garbled", "vout", "tt", 2)


def test_mismatch_missing_sample_fails():
    print("a sample that is not there must fail the table")
    with pytest.raises(RunError):
        mismatch.collect(CASES / "mismatch", "vout", "tt", 4)


def test_mismatch_page_without_window_fails():
    print("without the specification's window the page can't be written")
    with pytest.raises(RunError):
        mismatch.page([], {})
