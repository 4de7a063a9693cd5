"""Tests of the switch charge figures."""

import re

import numpy as np
import pytest

from waves import write_wrdata

from hemp import switches
from hemp.switches import SWITCHES


def write(folder, back_peak=0.0, rows=None, equalised_back_peak=None, name="switches.txt"):
    """Both runs of the deck, the equaliser's with its own reverse current (by default the same)."""
    write_run(folder / name, back_peak, rows)
    if name == "switches.txt":
        peak = back_peak if equalised_back_peak is None else equalised_back_peak
        write_run(folder / "switches_equalised.txt", peak, rows)


def write_run(path, back_peak, rows):
    time = np.linspace(0, 1.2e-6, 12001)
    phase = (time / 20e-9) % 1
    columns = {"time": time}
    for index, name in enumerate(SWITCHES):
        # 50 uA forward for half of each period, as ngspice writes it: [id] a magnitude, [vds] positive
        forward = phase < 0.5
        current = 50e-6 * forward
        source_drain = np.where(forward, 0.05, -0.01)
        if index == 5:
            # one switch also conducts backwards for the last tenth of each period
            backward = phase > 0.9
            current = current + back_peak * backward
            source_drain = np.where(backward, -0.02, source_drain)
        columns[f"id_{name}"] = current
        columns[f"vds_{name}"] = source_drain
    write_wrdata(path, columns, rows)


def figures(folder, capsys):
    code = switches.main([str(folder)])
    out = capsys.readouterr().out
    return code, {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", out, re.M)}


def test_forward_and_reverse_apart(tmp_path, capsys):
    print("8 switches pass 0.5 pC forward a period, one of them 2 pC back: the two must not be mixed")
    write(tmp_path, back_peak=1e-3)
    found = figures(tmp_path, capsys)[1]
    assert found["forward_charge_pc"] == pytest.approx(8 * 0.5, rel=0.01)
    assert found["reverse_charge_pc"] == pytest.approx(2.0, rel=0.03)


def test_small_reverse_part(tmp_path, capsys):
    print("a reverse part of 2% of one switch's forward charge is read as reverse, not forward")
    write(tmp_path, back_peak=5e-6)
    found = figures(tmp_path, capsys)[1]
    assert found["reverse_charge_pc"] == pytest.approx(0.01, rel=0.05)
    assert found["forward_charge_pc"] == pytest.approx(4.0, rel=0.01)


def test_no_back_flow(tmp_path, capsys):
    print("forward current alone gives no reverse charge")
    write(tmp_path)
    found = figures(tmp_path, capsys)[1]
    assert found["reverse_charge_pc"] == pytest.approx(0, abs=1e-6)
    assert found["forward_charge_pc"] == pytest.approx(4.0, rel=0.01)


def test_negative_id_fails(tmp_path, capsys):
    print("a negative [id] leaves the direction unknown and must fail")
    write(tmp_path)
    text = (tmp_path / "switches.txt").read_text().split("\n")
    names = text[0].split()
    column = names.index("id_a1a")
    rows = [line.split() for line in text[1:] if line]
    for row in rows:
        row[column] = f"{-float(row[column]):.9e}"
    (tmp_path / "switches.txt").write_text(" ".join(names) + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")
    assert figures(tmp_path, capsys)[0] != 0


def test_missing_direction_fails(tmp_path, capsys):
    print("a waveform without the switches' [vds] must fail")
    write(tmp_path)
    text = (tmp_path / "switches.txt").read_text().replace("vds_b2b", "other")
    (tmp_path / "switches.txt").write_text(text)
    assert figures(tmp_path, capsys)[0] != 0


def test_short_run_fails(tmp_path, capsys):
    print("a run shorter than 20 periods must fail")
    write(tmp_path, rows=200)
    assert figures(tmp_path, capsys)[0] != 0


def test_equalised_run_apart(tmp_path, capsys):
    print("the reverse charge of each run is printed under its own name, whichever run has more")
    for plain, equalised in ((1e-3, 5e-6), (5e-6, 1e-3)):
        write(tmp_path, back_peak=plain, equalised_back_peak=equalised)
        found = figures(tmp_path, capsys)[1]
        assert found["reverse_charge_pc"] == pytest.approx(2.0 if plain > equalised else 0.01, rel=0.05)
        assert found["reverse_charge_pc_equalised"] == pytest.approx(2.0 if equalised > plain else 0.01, rel=0.05)
        assert found["reverse_share_pct_equalised"] == pytest.approx(found["reverse_charge_pc_equalised"] / 4.0 * 100, rel=0.01)


def test_missing_equalised_run_fails(tmp_path, capsys):
    print("a folder without the equalised run must fail")
    write(tmp_path)
    (tmp_path / "switches_equalised.txt").unlink()
    assert figures(tmp_path, capsys)[0] != 0
