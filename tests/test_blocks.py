"""Tests of the block testbench headers."""

import os
from pathlib import Path

import pytest

from hemp import blocks


def test_typical_header():
    print("tt loads the kit's own tt section, at 27 C and 1.8 V")
    text = blocks.header("tt")
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    assert f".lib {library} tt" in text
    assert ".temp 27" in text and ".param supply=1.8" in text


def test_passives_moved_against_transistors():
    print("slow transistors with low passives take the ss cards and the low resistor and capacitor files")
    lines = blocks.header("slow_cold_rclow").split("\n")
    includes = [line for line in lines if line.startswith(".include")]
    assert any(line.endswith("parameters_fet_ss.spice") for line in includes)
    assert any(line.endswith("parameters_res_low.spice") for line in includes)
    assert any(line.endswith("res_low__cap_low.spice") for line in includes)
    assert not any("_nom" in line or "typical" in line for line in includes)
    assert all(Path(line.split()[1]).is_file() for line in includes)
    assert ".temp -40" in lines and ".param supply=1.62" in lines


def test_unknown_corner_fails():
    print("a corner that is not in the table must fail")
    with pytest.raises(blocks.BlockError):
        blocks.header("typical")


def test_missing_deck_fails(tmp_path):
    print("a deck that is not there must fail before ngspice runs")
    with pytest.raises(blocks.BlockError):
        blocks.run("no_such_deck", "tt", tmp_path)


def test_error_in_log_fails(tmp_path, monkeypatch):
    print("an ngspice error in the log fails the run even with exit code 0")
    deck = tmp_path / "decks" / "bad.sp"
    deck.parent.mkdir()
    deck.write_text("* bad\n.include header.spice\n.control\nmeas tran x find v(nowhere) at=1n\n.endc\n.end\n")
    monkeypatch.setattr(blocks, "DECKS", deck.parent)
    with pytest.raises(blocks.BlockError):
        blocks.run("bad", "tt", tmp_path / "build")
