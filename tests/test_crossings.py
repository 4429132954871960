import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import crossings  # noqa: E402


def test_margin_runs_at_both_extreme_crossings():
    jobs = dict(crossings.margin_jobs())
    assert sorted(jobs) == ["margin_ff_wcs_1.08v_105c", "margin_ss_bcs_1.08v_105c"]
    for name, command in jobs.items():
        corner, res = ("slow", "bcs") if "ss" in name else ("fast", "wcs")
        text = " ".join(command)
        assert "enkib.powerup" in text and "window_shift=0" in text
        assert f"--corner {corner}" in text and f"--res {res}" in text
        assert "--vdd 1.08" in text and "--temp 105" in text


def test_margin_table_shows_a_failed_run_as_failed():
    found = {
        "margin_ss_bcs_1.08v_105c": ["lock_margin_us = 9.5", "ready_us = 46.0"],
        "margin_ff_wcs_1.08v_105c": None,
    }
    lines = crossings.margin_table(found).splitlines()
    assert len(lines) == 4
    assert lines[2].startswith("| ss_bcs_1.08v_105c | 9.5 |")
    assert "| 46.0 |" in lines[2] and "FAILED" in lines[2]
    assert lines[3].count("FAILED") == len(crossings.MARGIN_FIGURES)


def test_the_hot_crossing_runs_powerup_once():
    names = [name for group in ("crossings", "margin") for name, _ in crossings.GROUPS[group]()]
    powerups = [name for name in names if name.startswith(("powerup", "margin"))]
    assert sorted(powerups) == ["margin_ff_wcs_1.08v_105c", "margin_ss_bcs_1.08v_105c", "powerup_slow_cold_res_bcs"]
