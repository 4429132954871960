import math

import numpy as np
import pytest

from enkib import model, model_bench
from enkib.measure import MeasureError

TEMP = 27
SLOPE, SPECIFIC, THRESHOLD, IDEALITY = 1.18, 10e-6, 0.18, 1.05


def synthetic_sweep(device, resistance, low=0.03, high=0.31, count=561, body_on_source=False):
    """MA alone and four unit devices with R in their source, from the equations themselves."""
    vg = np.linspace(low, high, count)
    current_b = model.degenerated_current(device, vg, resistance, body_on_source=body_on_source)
    return {"vg": vg, "current_a": device.current(vg), "current_b": current_b, "source_b": current_b * resistance}


def synthetic_grid(device, low=-0.15, high=0.31, count=921):
    """MB with its source held at 0 to 100 mV."""
    vg, source = np.linspace(low, high, count), np.linspace(0, 0.1, 21)
    return {"vg": vg, "source": source, "current_b": 4 * device.current(vg[None, :], source[:, None])}


# LIMITS OF THE CROSSING

@pytest.mark.parametrize("body_on_source", [False, True])
@pytest.mark.parametrize("slope", [1.0, 1.3])
def test_square_law_limit(slope, body_on_source):
    # With a small R the crossing lies deep in strong inversion, where gm*R tends to 2(1 - 1/sqrt(K))/n, or to
    # 2(1 - 1/sqrt(K)) with MB's body on its source.
    device = model.Device(slope, 1e-6, 0.3, TEMP)
    point = model.gmr_at_crossing(device, 1.3e3, body_on_source=body_on_source)
    assert point["inversion"] > 100
    expected = model.gmr_square_law(1.0 if body_on_source else slope)
    assert point["gmr"] == pytest.approx(expected, rel=0.01)
    assert model.gmr_square_law(1.0) == pytest.approx(1.0)


@pytest.mark.parametrize("body_on_source", [False, True])
@pytest.mark.parametrize("slope", [1.0, 1.3])
def test_weak_inversion_limit(slope, body_on_source):
    device = model.Device(slope, 10e-6, 0.3, TEMP, IDEALITY)
    point = model.gmr_at_crossing(device, 1e9, body_on_source=body_on_source)
    assert point["inversion"] < 1e-4
    expected = math.log(4) if body_on_source else math.log(4) / slope
    assert point["gmr"] == pytest.approx(expected, rel=0.01)


def test_body_on_source_crossing_matches_the_degenerated_current():
    device = model.Device(SLOPE, SPECIFIC, THRESHOLD, TEMP, IDEALITY)
    point = model.gmr_at_crossing(device, 9e3, body_on_source=True)
    current_b = model.degenerated_current(device, point["vg"], 9e3, body_on_source=True)
    assert current_b == pytest.approx(point["current"], rel=1e-6)
    assert point["gmr"] > model.gmr_at_crossing(device, 9e3)["gmr"]


def test_moderate_inversion_lies_between_the_limits():
    device = model.Device(SLOPE, SPECIFIC, THRESHOLD, TEMP)
    gmr = model.gmr_at_crossing(device, 9e3)["gmr"]
    assert model.gmr_square_law(SLOPE) < gmr < model.gmr_weak_inversion(SLOPE)


# DRIFT BETWEEN TWO FITS

COLD = model.Device(SLOPE, SPECIFIC, THRESHOLD, 27, IDEALITY)
HOT = model.Device(SLOPE * 1.012, SPECIFIC * 0.947, THRESHOLD - 0.06, 105, IDEALITY * 0.989)


@pytest.mark.parametrize("body_on_source", [False, True])
def test_drift_decomposition_adds_up_within_its_cross_terms(body_on_source):
    drift = model.drift_decomposition(COLD, 9.1e3, HOT, 9.25e3, body_on_source=body_on_source)
    cold = model.gmr_at_crossing(COLD, 9.1e3, body_on_source=body_on_source)
    hot = model.gmr_at_crossing(HOT, 9.25e3, body_on_source=body_on_source)
    assert drift["total"] == pytest.approx((hot["gmr"] / cold["gmr"] - 1) * 100, rel=1e-6)
    parts = [drift[name] for name in model.DRIFT_QUANTITIES]
    # the cross terms are products of parts of a few percent, so a few hundredths of a percent
    assert sum(parts) == pytest.approx(drift["total"], abs=0.1)
    assert drift["ut"] < 0 and drift["ispec"] < 0 and drift["r"] > 0
    assert drift["ic_cold"] == pytest.approx(cold["inversion"]) and drift["ic_hot"] == pytest.approx(hot["inversion"])


def test_one_quantity_moved_alone_is_the_whole_drift():
    hot = COLD.scaled(slope=SLOPE * 1.02)
    drift = model.drift_decomposition(COLD, 9.1e3, hot, 9.1e3)
    assert drift["n"] == pytest.approx(drift["total"], rel=1e-9)
    assert all(drift[name] == 0 for name in ("ut", "ispec", "r", "m"))


def test_body_on_source_takes_n_out_of_the_drift_in_weak_inversion():
    on_vss = model.drift_at_inversion(COLD, 9.1e3, HOT, 9.25e3, 0.01)
    on_source = model.drift_at_inversion(COLD, 9.1e3, HOT, 9.25e3, 0.01, body_on_source=True)
    assert on_vss["ic_cold"] == pytest.approx(0.01, rel=1e-6)
    assert on_source["ic_cold"] == pytest.approx(0.01, rel=1e-6)
    assert on_vss["n"] == pytest.approx((1 / 1.012 - 1) * 100, abs=0.05)
    assert abs(on_source["n"]) < 0.05


@pytest.mark.parametrize("inversion", [0.0, -0.1, float("nan"), 1e3])
def test_an_inversion_level_out_of_range_fails(inversion):
    with pytest.raises(MeasureError):
        model.drift_at_inversion(COLD, 9.1e3, HOT, 9.25e3, inversion)


@pytest.mark.parametrize("resistance", [0.0, -9e3, float("nan")])
def test_a_drift_from_a_garbled_resistance_fails(resistance):
    with pytest.raises(MeasureError):
        model.drift_decomposition(COLD, 9.1e3, HOT, resistance)


def test_a_drift_from_a_garbled_fit_fails():
    with pytest.raises(MeasureError):
        model.drift_decomposition(COLD, 9.1e3, HOT.scaled(slope=float("nan")), 9.25e3)


# FITS

def test_extraction_returns_the_parameters_of_synthetic_data():
    device = model.Device(SLOPE, SPECIFIC, THRESHOLD, TEMP)
    fitted = model.fit_at_crossing(synthetic_sweep(device, 9e3), TEMP)
    assert fitted["device"].slope == pytest.approx(SLOPE, rel=1e-4)
    assert fitted["device"].specific_current == pytest.approx(SPECIFIC, rel=1e-4)
    assert fitted["device"].threshold == pytest.approx(THRESHOLD, abs=1e-5)
    assert fitted["resistance"] == pytest.approx(9e3, rel=1e-6)
    assert fitted["gmr"] == pytest.approx(model.gmr_at_crossing(device, 9e3)["gmr"], rel=1e-4)


def test_extraction_with_mb_body_on_source_returns_the_parameters_of_synthetic_data():
    device = model.Device(SLOPE, SPECIFIC, THRESHOLD, TEMP)
    fitted = model.fit_at_crossing(synthetic_sweep(device, 9e3, body_on_source=True), TEMP, body_on_source=True)
    # n now also carries the finite difference of MA's gm through MB's shift
    assert fitted["device"].slope == pytest.approx(SLOPE, rel=5e-4)
    assert fitted["device"].specific_current == pytest.approx(SPECIFIC, rel=2e-3)
    assert fitted["gmr"] == pytest.approx(model.gmr_at_crossing(device, 9e3, body_on_source=True)["gmr"], rel=1e-4)


def test_predictive_fit_returns_the_parameters_of_synthetic_data():
    device = model.Device(SLOPE, SPECIFIC, THRESHOLD, TEMP, IDEALITY)
    grid = synthetic_grid(device)
    # the source slope comes from differences over 5 mV steps, good to a few parts in 10^4
    assert model.slope_from_sources(grid, 0.15, 0.2) == pytest.approx(SLOPE, rel=5e-4)
    assert model.ideality_from_sources(grid, TEMP) == pytest.approx(IDEALITY, rel=5e-4)
    fitted = model.fit_predictive(synthetic_sweep(device, 9e3), grid, TEMP)
    assert fitted["device"].slope == pytest.approx(SLOPE, rel=5e-4)
    assert fitted["device"].ideality == pytest.approx(IDEALITY, rel=5e-4)
    assert fitted["device"].specific_current == pytest.approx(SPECIFIC, rel=3e-3)
    assert fitted["device"].threshold == pytest.approx(THRESHOLD, abs=1e-4)
    assert fitted["gmr"] == pytest.approx(model.gmr_at_crossing(device, 9e3)["gmr"], rel=1e-3)


@pytest.mark.parametrize("factor", [0.95, 1.05])
def test_predictive_fit_with_the_slope_five_percent_off_breaks_the_agreement(factor):
    device = model.Device(SLOPE, SPECIFIC, THRESHOLD, TEMP, IDEALITY)
    sweep, grid = synthetic_sweep(device, 9e3), synthetic_grid(device)
    fitted = model.fit_predictive(sweep, grid, TEMP, slope=SLOPE * factor)
    assert abs(fitted["gmr"] / model.gmr_at_crossing(device, 9e3)["gmr"] - 1) > 0.01


def test_slope_factor_five_percent_off_breaks_the_agreement():
    device = model.Device(SLOPE, SPECIFIC, THRESHOLD, TEMP)
    reference = model.gmr_at_crossing(device, 9e3)["gmr"]
    for factor in (0.95, 1.05):
        moved = model.Device(SLOPE * factor, SPECIFIC, THRESHOLD, TEMP)
        assert abs(model.gmr_at_crossing(moved, 9e3)["gmr"] / reference - 1) > 0.01


# SPREAD

def test_spread_terms_scale_with_their_causes():
    device = model.Device(SLOPE, SPECIFIC, THRESHOLD, TEMP)
    vg = model.crossing(device, 9e3)
    def spread(lsb=0.35e-3, tau=70e-9, offset=10e-9, noise=2e-9):
        return model.loop_spread(device, 9e3, vg, lsb=lsb, tau=tau, strobe=500e-9, offset_sigma=offset, noise_sigma=noise)

    base = spread()
    double = spread(lsb=0.7e-3, offset=20e-9, noise=4e-9)
    for name in ("quantisation", "settling", "offset", "noise"):
        assert double[name] == pytest.approx(2 * base[name], rel=1e-6)
    assert base["gmr"] == pytest.approx(sum(base[name] for name in ("quantisation", "settling", "offset", "noise")))
    slow = spread(tau=700e-9)
    assert slow["settling"] / base["settling"] == pytest.approx(math.exp(500 / 70 - 500 / 700), rel=1e-6)


# MISSING OR GARBLED INPUT

def test_a_sweep_without_mb_fails():
    device = model.Device(SLOPE, SPECIFIC, THRESHOLD, TEMP)
    sweep = synthetic_sweep(device, 9e3)
    del sweep["source_b"]
    with pytest.raises(MeasureError):
        model.fit_at_crossing(sweep, TEMP)


def test_a_sweep_with_a_broken_value_fails():
    device = model.Device(SLOPE, SPECIFIC, THRESHOLD, TEMP)
    sweep = synthetic_sweep(device, 9e3)
    sweep["current_a"][100] = np.nan
    with pytest.raises(MeasureError):
        model.fit_at_crossing(sweep, TEMP)


def test_a_sweep_cut_short_of_the_crossing_fails():
    device = model.Device(SLOPE, SPECIFIC, THRESHOLD, TEMP)
    sweep = synthetic_sweep(device, 9e3, low=0.03, high=0.12)
    with pytest.raises(MeasureError):
        model.fit_at_crossing(sweep, TEMP)


@pytest.mark.parametrize("garble", ["nan", "short", "missing", "flat"])
def test_a_garbled_source_sweep_fails(garble):
    device = model.Device(SLOPE, SPECIFIC, THRESHOLD, TEMP)
    grid = synthetic_grid(device)
    if garble == "nan":
        grid["current_b"][3, 200] = np.nan
    elif garble == "short":
        grid["current_b"] = grid["current_b"][:, :-1]
    elif garble == "missing":
        del grid["source"]
    else:
        grid["current_b"] = np.ones_like(grid["current_b"]) * 1e-6
    with pytest.raises(MeasureError):
        model.fit_predictive(synthetic_sweep(device, 9e3), grid, TEMP)


NOISE_LOG = """\
NOISE TOTALS snk0
inoise_total = 1.0e-01
onoise_total = 2.0e-08
onoise_total_n.xout.xrf1.nr1 = 4.0e-04
onoise_total_n.xout.xrf1.nr1_body thermal noise = 6.0e-09
onoise_total_n.xout.xmq0a.nsg13_lv_pmos_idid = 1.0e-08
"""


def test_noise_totals_and_the_rppd_share():
    totals = model_bench.noise_totals(NOISE_LOG, "snk0")
    assert totals["onoise_total"] == 2.0e-08
    # the device total of an OSDI resistor is misprinted by ngspice, so only its parts count
    assert model_bench.rppd_share(totals) == pytest.approx((6.0e-9 / 2.0e-8) ** 2)


def test_silent_rppd_fails():
    totals = model_bench.noise_totals(NOISE_LOG.replace("6.0e-09", "0.0e+00"), "snk0")
    with pytest.raises(MeasureError):
        model_bench.rppd_share(totals)


def test_noise_run_without_rppd_fails():
    log = "\n".join(line for line in NOISE_LOG.splitlines() if ".nr1" not in line)
    with pytest.raises(MeasureError):
        model_bench.rppd_share(model_bench.noise_totals(log, "snk0"))


@pytest.mark.parametrize("log", ["", NOISE_LOG.replace("onoise_total = 2.0e-08", "onoise_total = two"),
                                 NOISE_LOG.replace("onoise_total = 2.0e-08\n", "")])
def test_missing_or_garbled_noise_totals_fail(log):
    with pytest.raises(MeasureError):
        model_bench.noise_totals(log, "snk0")


def test_missing_or_garbled_printed_figures_fail():
    assert model_bench.printed("tau_ns = 6.6e+01\n", ["tau_ns"]) == {"tau_ns": 66.0}
    for log in ("", "tau_ns = 6.6e+01\ntau_ns = 7.0e+01\n", "tau_ns = nan?\n"):
        with pytest.raises(MeasureError):
            model_bench.printed(log, ["tau_ns"])


def test_a_truncated_device_raw_file_fails(tmp_path):
    from pathlib import Path
    from enkib import measure
    source = Path(__file__).resolve().parent / "cases" / "truncated.raw"
    with pytest.raises(MeasureError):
        measure.read_raw(source)
    with pytest.raises(MeasureError):
        measure.read_raw(tmp_path / "devices.raw")


HEADER = """\
.lib /kit/cornerMOSlv.lib mos_ss
.lib /kit/cornerMOShv.lib mos_ss
.option seed=1 method=gear reltol=1e-4
.temp 0
"""


def test_mismatch_header_replaces_the_seed_where_it_stands():
    header = model_bench.with_mismatch(HEADER, 7)
    assert "cornerMOSlv.lib mos_ss_mismatch\n" in header
    assert "cornerMOShv.lib mos_ss\n" in header
    assert ".option seed=7 method=gear reltol=1e-4\n" in header
    assert header.count("seed=") == 1


def test_mismatch_header_without_mos_section_fails():
    with pytest.raises(MeasureError):
        model_bench.with_mismatch(HEADER.replace("cornerMOSlv", "cornerMOSxx"), 7)


def test_reverse_term_cancels_at_zero_drain_voltage():
    device = model.Device(SLOPE, SPECIFIC, THRESHOLD, TEMP)
    assert device.current(0.2, source=0.05, drain=0.05) == pytest.approx(0.0, abs=1e-18)
    assert device.current(0.2, drain=1.0) == pytest.approx(device.current(0.2), rel=1e-9)


# OFFSETS UNDER CHOPPING AND ROTATION

def test_a_common_vt_shift_moves_every_assignment_alike():
    assert model.assignment_offsets(np.full(5, 2e-3), 1.3) == pytest.approx(np.full(5, 2e-3))


@pytest.mark.parametrize("unit", [0, 3])
def test_one_shifted_unit_moves_its_own_assignment_most(unit):
    shifts = np.zeros(5)
    shifts[unit] = 1e-3
    beta = 1 / (1 + 1.3)
    offsets = model.assignment_offsets(shifts, 1.3)
    assert offsets[unit] == pytest.approx(1e-3 / (1 - beta))
    assert np.delete(offsets, unit) == pytest.approx(np.full(4, -beta * 0.25e-3 / (1 - beta)))
    assert offsets.mean() == pytest.approx(0.2e-3)


@pytest.mark.parametrize("shifts, gmr", [(np.zeros(4), 1.3), (np.zeros(5), 0.0), (np.array([0, 0, np.nan, 0, 0]), 1.3)])
def test_garbled_rotation_inputs_fail(shifts, gmr):
    with pytest.raises(MeasureError):
        model.assignment_offsets(shifts, gmr)


def test_the_mean_of_the_states_keeps_only_the_unchopped_offset():
    lsb = 0.39e-3
    chopped = model.averaged_sigma(0.3e-3, 0.2e-3, 0.0, 1.3, lsb, samples=100, decisions=200)
    assert chopped["states"] == pytest.approx(0, abs=1e-12)
    unchopped = model.averaged_sigma(0.0, 0.0, 0.1e-3, 1.3, lsb, samples=400, decisions=200)
    assert unchopped["states"] == pytest.approx(0.1e-3, rel=0.15)


def test_the_loop_without_offsets_is_left_with_its_quantisation():
    lsb = 0.39e-3
    quiet = model.averaged_sigma(0.0, 0.0, 0.0, 1.3, lsb, samples=400, decisions=200)
    assert quiet["loop"] == pytest.approx(lsb / math.sqrt(12), rel=0.15)


def test_negative_sigma_fails():
    with pytest.raises(MeasureError):
        model.averaged_sigma(-1e-3, 0.0, 0.0, 1.3, 0.39e-3)


def test_cancelled_offsets_keep_only_what_chop_and_rotation_leave():
    device = model.Device(SLOPE, SPECIFIC, THRESHOLD, TEMP, IDEALITY)
    resistance = 10e3
    vg = model.crossing(device, resistance)
    lsb = 0.39e-3
    plain = model.cancelled_offsets(device, resistance, vg, lsb, 0.3e-3, 0.0, 0.0)
    assert plain["states_pct"] == pytest.approx(0, abs=1e-9)
    assert plain["fixed_pct"] > 0.5
    beta = 1 / (1 + model.gmr_at_crossing(device, resistance)["gmr"])
    assert plain["assignment"] == pytest.approx(0.3e-3 * math.sqrt(1 + beta ** 2 / 4) / (1 - beta))
    # the fixed pair's gm*R moves with A's overdrive, beta (a - b) / (1 - beta)
    gmr, gmr_slope, _ = model.slopes(device, resistance, vg)
    own = 0.3e-3 * math.sqrt(1.25) * beta / (1 - beta)
    assert plain["fixed_pct"] == pytest.approx(abs(gmr_slope) / gmr * 100 * own, rel=1e-6)
    chopped = model.cancelled_offsets(device, resistance, vg, lsb, 0.0, 20e-9, 0.0)
    assert chopped["states_pct"] == pytest.approx(0, abs=1e-9)
    assert chopped["fixed_pct"] > 0
    kept = model.cancelled_offsets(device, resistance, vg, lsb, 0.0, 0.0, 20e-9)
    assert kept["states_pct"] == pytest.approx(kept["fixed_pct"], rel=0.15)
