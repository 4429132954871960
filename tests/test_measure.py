import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from enkib import crossover, measure

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES))
import make_cases as square  # noqa: E402


def sweep(name):
    plot = measure.read_raw(CASES / name)[0]
    return [measure.vector(plot, key) for key in ("v(v-sweep)", "v(difference)", "i(vsense_a)", "i(vsense_b)", "v(sb)")]


def square_sweeps(vg, difference, ia, ib, sb):
    """The square-law cases model no drain, so the loaded sweep serves as the held one at a fixed drain."""
    drain = np.full_like(vg, 0.6)
    loaded = {"vg": vg, "difference": difference, "current_a": ia, "current_b": ib, "source_b": sb, "drain": drain}
    return loaded, {"vg": vg, "current_a": ia, "drain": drain}


def moving_drain(name, held="held"):
    loaded = crossover.loaded_sweep(measure.read_raw(CASES / f"drain_{name}_sweep.raw")[0], 0.7)
    return loaded, crossover.held_sweep(measure.read_raw(CASES / f"drain_{name}_{held}.raw")[0])


def exact_crossing(offset):
    """Bisection on the closed forms of the two devices, far finer than any sweep."""
    low, high = square.THRESHOLD + abs(offset) + 1e-4, 0.7
    for _ in range(200):
        middle = 0.5 * (low + high)
        if square.current_a(middle, offset) > square.current_b(middle):
            high = middle
        else:
            low = middle
    vg = 0.5 * (low + high)
    return vg, square.BETA * (vg - square.THRESHOLD - offset) * square.RESISTANCE


# SQUARE-LAW PAIR

def test_square_law_pair_gives_its_known_gmr():
    point = measure.held_gmr(*square_sweeps(*sweep("square_law_pair.raw")))
    at, gmr = point["at"], point["gmr"]
    # In square law gm*R = 2(1 - 1/sqrt(K)) at the crossing, 1.0 for K = 4.
    assert gmr == pytest.approx(2 * (1 - 1 / np.sqrt(square.WIDTH_RATIO)), rel=2e-3)
    assert at == pytest.approx(exact_crossing(0.0)[0], abs=1e-5)


@pytest.mark.parametrize("offset", [+5e-3, -5e-3])
def test_unequal_devices_in_both_orders(offset):
    vg = np.linspace(0.32, 0.70, 3801)
    ia, ib = square.current_a(vg, offset), square.current_b(vg)
    point = measure.held_gmr(*square_sweeps(vg, ia - ib, ia, ib, ib * square.RESISTANCE))
    at, gmr = point["at"], point["gmr"]
    expected_at, expected_gmr = exact_crossing(offset)
    assert at == pytest.approx(expected_at, abs=2e-6)
    assert gmr == pytest.approx(expected_gmr, rel=1e-3)
    # A higher threshold on A moves the crossing up, where B's degeneration gives a larger gm*R.
    assert (gmr > 1.0) == (offset > 0)


def test_swapped_difference_finds_the_same_point():
    vg, difference, ia, ib, sb = sweep("square_law_pair.raw")
    assert measure.crossing(vg, -difference) == pytest.approx(measure.crossing(vg, difference))


# DRAIN THAT MOVES WITH VG

@pytest.mark.parametrize("name", sorted(square.DRAIN_SLOPES))
def test_held_drain_gives_gm_rather_than_the_loaded_slope(name):
    slope = square.DRAIN_SLOPES[name]
    point = measure.held_gmr(*moving_drain(name))
    at = square.moving_drain_crossing(slope)
    drain = square.loaded_drain(at, slope)
    overdrive = at - square.THRESHOLD
    gm = square.BETA * overdrive * (1 + square.LAMBDA * drain)
    total = gm + square.BETA / 2 * overdrive ** 2 * square.LAMBDA * slope
    assert point["at"] == pytest.approx(at, abs=1e-5)
    assert point["drain"] == pytest.approx(drain, abs=1e-5)
    assert point["gmr"] == pytest.approx(gm * square.RESISTANCE, rel=1e-3)
    assert point["gmr_loaded_slope"] == pytest.approx(total * square.RESISTANCE, rel=1e-3)
    # The case must tell the two apart: the drain term moves the slope by more than 5% in the stated direction.
    assert (total / gm - 1) * np.sign(slope) > 0.05
    assert point["drain_spread"] < 1e-9


@pytest.mark.parametrize("name", sorted(square.DRAIN_SLOPES))
@pytest.mark.parametrize("held, message", [
    ("held_drain_moves", "held drain moves"),
    ("held_drain_elsewhere", "away from its operating point"),
    ("held_other_sample", "ppm when the drain is held"),
    ("held_without_drain", "no vector v\\(da\\)"),
    ("held_missing", "no such raw file"),
])
def test_broken_held_sweep_fails(name, held, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.held_gmr(*moving_drain(name, held))


def test_held_sweep_that_misses_the_point_fails():
    loaded, held = moving_drain("falling")
    outside = {key: values[:10] for key, values in held.items()}
    with pytest.raises(measure.MeasureError, match="does not cover"):
        measure.held_gmr(loaded, outside)


# BROKEN INPUTS

def test_truncated_raw_file_fails():
    with pytest.raises(measure.MeasureError, match="truncated"):
        measure.read_raw(CASES / "truncated.raw")


def test_run_that_stops_early_fails():
    plot = measure.read_raw(CASES / "short_run.raw")[0]
    with pytest.raises(measure.MeasureError, match="before its requested end"):
        measure.require_end(measure.vector(plot, "time"), 100e-6)


def test_sweep_with_no_crossing_fails():
    sweeps = square_sweeps(*sweep("no_crossing.raw"))
    with pytest.raises(measure.MeasureError, match="no crossing"):
        measure.held_gmr(*sweeps)


def test_sweep_with_two_crossings_fails():
    sweeps = square_sweeps(*sweep("two_crossings.raw"))
    with pytest.raises(measure.MeasureError, match="crossings"):
        measure.held_gmr(*sweeps)


def test_missing_vector_fails():
    plot = measure.read_raw(CASES / "square_law_pair.raw")[0]
    with pytest.raises(measure.MeasureError, match="no vector"):
        measure.vector(plot, "v(outp)")


def test_garbled_header_fails(tmp_path):
    broken = tmp_path / "garbled.raw"
    broken.write_bytes((CASES / "square_law_pair.raw").read_bytes().replace(b"No. Points: 801", b"No. Points: many"))
    with pytest.raises(measure.MeasureError, match="count"):
        measure.read_raw(broken)


# TRANSIENT FIGURES

def test_ripple_of_a_known_square_wave():
    time = np.linspace(0, 20e-6, 2001)
    signal = 10e-6 * (1 + 0.01 * np.sign(np.sin(2 * np.pi * 1e6 * time)))
    assert measure.ripple_pct(time, signal, 0, 20e-6) == pytest.approx(2.0, rel=1e-2)


def test_line_of_a_known_sum_of_tones():
    time = np.linspace(0, 20e-6, 4001)
    rotation = 0.004 * np.sin(2 * np.pi * 100e3 * time + 0.3)
    chop = 0.010 * np.sin(2 * np.pi * 500e3 * time)
    signal = 10e-6 * (1 + rotation + chop)
    assert measure.line_pct(time, signal, 0, 20e-6, 100e3) == pytest.approx(0.8, rel=1e-3)
    assert measure.line_pct(time, signal, 0, 20e-6, 500e3) == pytest.approx(2.0, rel=1e-3)


def test_line_of_a_steady_signal_is_zero():
    time = np.linspace(0, 20e-6, 2001)
    assert measure.line_pct(time, np.full_like(time, 10e-6), 0, 20e-6, 100e3) == pytest.approx(0, abs=1e-9)


def test_line_needs_whole_periods():
    time = np.linspace(0, 20e-6, 2001)
    with pytest.raises(measure.MeasureError, match="whole number"):
        measure.line_pct(time, np.full_like(time, 10e-6), 0, 15e-6, 100e3)


def test_line_of_a_short_run_fails():
    time = np.linspace(0, 12e-6, 1201)
    with pytest.raises(measure.MeasureError, match="span"):
        measure.line_pct(time, np.full_like(time, 10e-6), 0, 20e-6, 100e3)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_output_in_both_orders(order):
    time = np.linspace(0, 20e-6, 2001)
    calm = 10e-6 * (1 + 0.002 * np.sin(2 * np.pi * 1e6 * time))
    noisy = 10e-6 * (1 + 0.010 * np.sin(2 * np.pi * 1e6 * time))
    named = [("isnk0", calm), ("isrc1", noisy)][::1 - 2 * order]
    figures = {name: measure.ripple_pct(time, signal, 0, 20e-6) for name, signal in named}
    name, value = measure.worst(figures)
    assert name == "isrc1"
    assert value == pytest.approx(2.0, rel=2e-2)


@pytest.mark.parametrize("order", [0, 1])
def test_ready_time_takes_the_later_of_lock_and_outputs(order):
    time = np.linspace(0, 100e-6, 10001)
    lock = (time > 30e-6) * 1.2
    early = 10e-6 * (1 - np.exp(-np.maximum(time - 20e-6, 0) / 1e-6))
    late = 10e-6 * (1 - np.exp(-np.maximum(time - 35e-6, 0) / 3e-6))
    outputs = dict([("isnk0", early), ("isrc0", late)][::1 - 2 * order])
    ready = measure.ready_time(time, lock / 1.2, outputs, 80e-6)
    # The late output enters its 1.5% band at 35 us + 3 us * ln(1 / 0.015).
    assert ready == pytest.approx(35e-6 + 3e-6 * np.log(1 / 0.015), abs=2e-8)


def test_lock_that_never_rises_gives_the_end_of_the_run():
    time = np.linspace(0, 100e-6, 1001)
    outputs = {"isnk0": np.full_like(time, 10e-6)}
    assert measure.ready_time(time, np.zeros_like(time), outputs, 80e-6) == pytest.approx(100e-6)


@pytest.mark.parametrize("order", [0, 1])
def test_peak_ratio_of_an_overshoot_in_both_orders(order):
    time = np.linspace(0, 100e-6, 10001)
    settle = 10e-6 * (1 - np.exp(-time / 3e-6))
    # A first-order overshoot to 4.5 times the final value at 15 us, gone by 40 us.
    overshoot = settle * (1 + 3.5 * np.exp(-((time - 15e-6) / 4e-6) ** 2))
    named = dict([("isnk0", settle), ("isrc1", overshoot)][::1 - 2 * order])
    ratios = {name: measure.peak_ratio(time, signal, 80e-6) for name, signal in named.items()}
    name, value = measure.worst(ratios)
    assert name == "isrc1"
    assert value == pytest.approx(4.5 * (1 - np.exp(-5)), rel=1e-3)
    assert ratios["isnk0"] == pytest.approx(1.0, abs=1e-6)


def test_peak_ratio_of_an_output_that_stays_off_fails():
    time = np.linspace(0, 100e-6, 1001)
    with pytest.raises(measure.MeasureError):
        measure.peak_ratio(time, np.zeros_like(time), 80e-6)


@pytest.mark.parametrize("sign", [+1, -1])
def test_excursion_after_a_switch_in_both_directions(sign):
    time = np.linspace(0, 10e-6, 10001)
    # A pull of 3 mV with a 100 ns rise and a 1 us decay at 4 us, on a level of 0.2 V.
    pulse = (time >= 4e-6) * (1 - np.exp(-np.maximum(time - 4e-6, 0) / 100e-9)) * np.exp(-np.maximum(time - 4e-6, 0) / 1e-6)
    signal = 0.2 + sign * 3e-3 * pulse
    peak = 3e-3 * (10 / 11) * 11 ** -0.1   # (1 - e^-t/100n) e^-t/1u at its maximum, t = 100 ns ln 11
    assert measure.excursion(time, signal, 4e-6, 0.5e-6) == pytest.approx(sign * peak, rel=2e-3)


def test_excursion_past_the_end_of_the_run_fails():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(measure.MeasureError):
        measure.excursion(time, np.zeros_like(time), 9.8e-6, 0.5e-6)


def code_bits(time, sequence, period=1e-6):
    """Nine bits as shares of the supply that step through sequence, one code each period from t = 0."""
    index = np.minimum((time / period).astype(int), len(sequence) - 1)
    codes = np.asarray(sequence)[index]
    return [((codes >> bit) & 1).astype(float) for bit in range(9)]


def test_codes_are_read_between_their_changes():
    time = np.linspace(0, 4e-6, 4001)
    sequence = [511, 294, 295, 1]
    bits = code_bits(time, sequence)
    moments = [0.5e-6, 1.5e-6, 2.5e-6, 3.5e-6]
    assert measure.codes_at(time, bits, moments) == sequence
    # the most significant bit moved to the front reads another code
    assert measure.codes_at(time, bits[::-1], moments) != sequence


def test_codes_outside_the_run_or_without_bits_fail():
    time = np.linspace(0, 4e-6, 401)
    bits = code_bits(time, [3, 4, 5, 6])
    with pytest.raises(measure.MeasureError):
        measure.codes_at(time, bits, [4.5e-6])
    with pytest.raises(measure.MeasureError):
        measure.codes_at(time, [], [1e-6])
    with pytest.raises(measure.MeasureError):
        measure.codes_at(time, bits, [])


# NGSPICE'S OWN FORMAT

@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_reads_ngspice_raw_files(tmp_path, kind):
    deck = tmp_path / "divider.sp"
    deck.write_text(
        "divider sweep\nv1 in 0 0\nr1 in out 1k\nr2 out 0 3k\n.control\n"
        f"set filetype={kind}\ndc v1 0 1 0.25\nwrite {tmp_path}/divider.raw v(out) i(v1)\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", str(deck)], check=True, capture_output=True, cwd=tmp_path)
    plot = measure.read_raw(tmp_path / "divider.raw")[0]
    assert measure.vector(plot, "v(out)") == pytest.approx([0, 0.1875, 0.375, 0.5625, 0.75])
    assert measure.vector(plot, "i(v1)") == pytest.approx([0, -62.5e-6, -125e-6, -187.5e-6, -250e-6])


def test_own_gm_factor_of_a_known_source_pull():
    vg = np.linspace(0.1, 0.11, 101)
    assert measure.own_gm_factor(vg, 0.03 * vg + 1e-4, 0.105) == pytest.approx(1 / 0.97, rel=1e-9)
    assert measure.own_gm_factor(vg, np.zeros_like(vg), 0.105) == pytest.approx(1.0)


@pytest.mark.parametrize("pull", [-0.01, 0.9])
def test_own_gm_factor_of_a_source_that_is_no_switch_fails(pull):
    vg = np.linspace(0.1, 0.11, 101)
    with pytest.raises(measure.MeasureError, match="switch"):
        measure.own_gm_factor(vg, pull * vg, 0.105)
