import sys
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases/decks"
sys.path.insert(0, str(Path(__file__).parent.parent / "scripts"))

import decks  # noqa: E402


def problems(log_name):
    text = (CASES / "printed.sp").read_text()
    log = (CASES / log_name).read_text()
    return [problem for problem in (decks.printed(log, name) for name in decks.figures(text)) if problem]


def test_figures_from_print_and_echo():
    assert decks.figures((CASES / "printed.sp").read_text()) == ["gain", "steps", "offset_mv"]


def test_every_figure_printed():
    assert problems("printed.log") == []


def test_missing_figure_fails():
    assert problems("missing.log") == ["offset_mv is not printed"]


def test_nan_fails():
    assert problems("not_a_number.log") == ["gain = nan is not a number"]


def test_deck_without_control_block_fails():
    with pytest.raises(RuntimeError):
        decks.figures((CASES / "no_control.sp").read_text())
