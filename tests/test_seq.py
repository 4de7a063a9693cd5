"""Tests of the sequencer benches' command."""

from pathlib import Path

import pytest

from hemp import seq

CASES = Path(__file__).parent / "cases" / "seq"


def read(name):
    return (CASES / name).read_text()


def test_passing_bench_gives_both_counts():
    print("a whole run of the bench gives its checks and failures")
    assert seq.figures(read("bench_pass.log"), ["checks", "failures"]) == {"checks": 337, "failures": 0}


def test_failures_are_read_not_judged():
    print("failures above zero are a figure for the row, not an error of the command")
    text = read("bench_pass.log").replace("failures = 0", "failures = 15")
    assert seq.figures(text, ["checks", "failures"])["failures"] == 15


@pytest.mark.parametrize("case", ["bench_truncated.log", "bench_repeated.log", "bench_garbled.log"])
def test_bad_bench_output_fails(case):
    print(f"{case} must fail")
    with pytest.raises(seq.BenchError):
        seq.figures(read(case), ["checks", "failures"])


def test_reset_figure():
    print("the reset test gives its unknown outputs")
    assert seq.figures(read("reset_pass.log"), ["unknown_outputs"]) == {"unknown_outputs": 0}


def test_broken_premise_fails():
    print("a reset test whose premise broke prints no figure and must fail")
    with pytest.raises(seq.BenchError):
        seq.figures(read("reset_premise_broken.log"), ["unknown_outputs"])


def test_compile_error_fails(tmp_path, monkeypatch, capsys):
    print("a source that does not compile makes the command exit non-zero")
    broken = tmp_path / "broken.sv"
    broken.write_text("module seq_reset_tb;\n  initial begin\nendmodule\n")
    monkeypatch.setitem(seq.BENCHES, "reset", ("seq_reset_tb", [str(broken)], ["unknown_outputs"]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert seq.main(["reset"]) == 1
    assert "iverilog exited" in capsys.readouterr().out


def test_fatal_run_fails(tmp_path, monkeypatch, capsys):
    print("a run that ends in $fatal makes the command exit non-zero, even after printing its figure")
    bench = tmp_path / "fatal.sv"
    bench.write_text("module seq_reset_tb;\n  initial begin\n    $display(\"unknown_outputs = 0\");\n"
                     "    $fatal(1, \"stop\");\n  end\nendmodule\n")
    monkeypatch.setitem(seq.BENCHES, "reset", ("seq_reset_tb", [str(bench)], ["unknown_outputs"]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert seq.main(["reset"]) == 1
    assert "vvp exited" in capsys.readouterr().out
