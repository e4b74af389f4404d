import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import transfer_fine_bench  # noqa: E402


def table(deck, name):
    """Break points of a pwl source, continuation lines included."""
    text = re.search(rf"^{name} .*? = pwl\(v\(index\), (.*?)\)$", deck, re.S | re.M).group(1)
    numbers = [float(item) for item in text.replace("+", " ").replace(",", " ").split()]
    return [(int(numbers[k]), numbers[k + 1]) for k in range(0, len(numbers), 2)]


def walk(deck):
    index = np.arange(41 * 41)
    x = np.interp(index, *zip(*table(deck, "bxs")))
    y = np.interp(index, *zip(*table(deck, "bys")))
    return x, y


def test_committed_deck_is_the_script_output():
    assert (ROOT / "benches" / "transfer_fine.sp").read_text() == transfer_fine_bench.deck()


def test_every_grid_point_once():
    x, y = walk(transfer_fine_bench.deck())
    points = {(round(a, 6), round(b, 6)) for a, b in zip(x, y)}
    levels = {round(value, 6) for value in np.linspace(-0.5, 0.5, 41)}
    assert len(points) == 41 * 41
    assert points == {(a, b) for a in levels for b in levels}


def test_each_step_moves_one_input_by_25_mv():
    x, y = walk(transfer_fine_bench.deck())
    steps = np.abs(np.diff(x)) + np.abs(np.diff(y))
    assert steps == pytest.approx(np.full(steps.size, 0.025))
    assert np.all((np.diff(x) == 0) | (np.abs(np.diff(y)) < 1e-12))


def test_sweep_covers_the_table():
    deck = transfer_fine_bench.deck()
    assert "dc vindex 0 1680 1" in deck
    assert "wrdata transfer_fine.dat" in deck


def test_extra_argument_is_refused(capsys):
    assert transfer_fine_bench.main(["transfer_fine_bench.py", "extra"]) == 2
    assert "usage" in capsys.readouterr().err
