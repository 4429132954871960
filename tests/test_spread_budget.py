import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import spread_budget  # noqa: E402

REPLICA = "XMR vpc vgf vss vss sg13_lv_nmos w=80u l=2u ng=4"
HOP = "XMP1A pa1 vpm vdd vdd sg13_lv_pmos w=40u l=2u ng=4"
CASCODE = "XMNC0 vgn vcn na0 vss sg13_lv_nmos w=80u l=2u ng=8"


def test_group_keeps_its_own_devices_only():
    assert spread_budget.in_group("XMR", "enkib_outputs.spice", REPLICA)
    assert not spread_budget.in_group("XMR", "enkib_outputs.spice", HOP)
    assert not spread_budget.in_group("XMP1", "enkib_outputs.spice", REPLICA)
    assert spread_budget.in_group("XMP1", "enkib_outputs.spice", HOP)


def test_same_name_in_another_file_is_not_the_group():
    assert not spread_budget.in_group("XMR", "enkib_bias.spice", REPLICA)
    assert spread_budget.in_group("rest", "enkib_bias.spice", REPLICA)


def test_rest_is_everything_outside_the_groups():
    assert spread_budget.in_group("rest", "enkib_outputs.spice", CASCODE)
    assert not spread_budget.in_group("rest", "enkib_outputs.spice", REPLICA)
    assert spread_budget.in_group("all", "enkib_outputs.spice", REPLICA)


def test_unknown_group_fails():
    with pytest.raises(ValueError):
        spread_budget.in_group("XMZ", "enkib_outputs.spice", REPLICA)


def test_ratios_in_output_order_whatever_the_log_order():
    log = "ratio_isrc1 = 0.998\nratio_isnk0 = 1.02\nratio_isrc0 = 1.001\nratio_isnk1 = 0.5\n"
    assert spread_budget.ratios(log) == [1.02, 0.5, 1.001, 0.998]


def test_missing_ratio_fails():
    with pytest.raises(RuntimeError):
        spread_budget.ratios("ratio_isnk0 = 1.02\nratio_isnk1 = 1.01\nratio_isrc0 = 1.0\n")
