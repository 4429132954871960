import subprocess
from pathlib import Path

import numpy as np
import pytest

from enkib import measure, stability

ROOT = Path(__file__).resolve().parent.parent


def write_ac(path, names, columns, points=None, flags="complex"):
    columns = [np.asarray(column, complex) for column in columns]
    points = len(columns[0]) if points is None else points
    lines = ["Title: synthetic", "Date: none", "Plotname: AC Analysis", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = np.column_stack(columns).astype("<c16").tobytes()
    Path(path).write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data)


def two_pole(frequency, dc_gain, first_hz, second_hz):
    s = 2j * np.pi * frequency
    return dc_gain / ((1 + s / (2 * np.pi * first_hz)) * (1 + s / (2 * np.pi * second_hz)))


FREQUENCY = np.logspace(3, 10, 1401)


# MARGIN OF A KNOWN LOOP

def test_two_pole_loop_gives_its_known_margin():
    gain = two_pole(FREQUENCY, 1000, 10e3, 5e6)
    low, high = 1e6, 1e8
    for _ in range(100):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if abs(two_pole(middle, 1000, 10e3, 5e6)) > 1 else (low, middle)
    margin = 180 - np.degrees(np.arctan(low / 10e3) + np.arctan(low / 5e6))
    found = measure.loop_margin(FREQUENCY, gain)
    assert found["crosses"] == 1
    assert found["unity_hz"] == pytest.approx(low, rel=2e-3)
    assert found["margin_deg"] == pytest.approx(margin, abs=0.1)
    # about 6.25 MHz and 38.7 degrees, far from a single pole's 90
    assert 35 < found["margin_deg"] < 42
    assert found["peak_gain"] == pytest.approx(1000 / np.sqrt(1 + 0.01), rel=1e-4)


def test_third_pole_past_180_degrees_gives_a_negative_margin():
    gain = two_pole(FREQUENCY, 1000, 10e3, 1e6) / (1 + 2j * np.pi * FREQUENCY / 1e6)
    found = measure.loop_margin(FREQUENCY, gain)
    assert found["margin_deg"] < 0


def test_loop_below_unity_reports_its_peak():
    found = measure.loop_margin(FREQUENCY, two_pole(FREQUENCY, 0.4, 100e3, 5e6))
    assert found["crosses"] == 0
    assert "margin_deg" not in found
    assert found["peak_gain"] == pytest.approx(0.4, rel=1e-3)


def test_gain_above_one_at_the_end_of_the_sweep_fails():
    with pytest.raises(measure.MeasureError, match="end of the sweep"):
        measure.loop_margin(FREQUENCY[:400], two_pole(FREQUENCY[:400], 1000, 10e3, 5e6))


@pytest.mark.parametrize("order", [0, 1])
def test_worst_crossing_in_both_orders(order):
    # The gain falls through 1 at 10^5.667 Hz, rises again and falls a second time at 10^8.5 Hz.
    log_frequency = np.log10(FREQUENCY)
    magnitude = 10 ** np.interp(log_frequency, [3, 7, 8, 10], [2, -1, 1, -3])
    phases = [[-120, -150], [-150, -120]][order]
    phase = np.interp(log_frequency, [3, 3 + 4 * 2 / 3, 8.5, 10], [0, *phases, -170])
    found = measure.loop_margin(FREQUENCY, magnitude * np.exp(1j * np.radians(phase)))
    assert found["crosses"] == 2
    assert found["margin_deg"] == pytest.approx(30, abs=0.5)
    assert np.log10(found["unity_hz"]) == pytest.approx([8.5, 3 + 4 * 2 / 3][order], abs=2e-3)


# TIAN'S DOUBLE INJECTION IN NGSPICE

def test_double_injection_on_a_loaded_loop(tmp_path):
    # Two transconductors close a loop at x, where the return side and the input side both load the break,
    # so the voltage injection alone would read Tv = A + Zo/Zi and not the loop gain.
    loop = stability.Loop("toy", "none", "x", (), "input")
    deck = tmp_path / "toy.sp"
    deck.write_text(
        "toy loop\n"
        f"G1 a 0 {loop.input_net} 0 1m\nR1 a 0 100k\nC1 a 0 10p\n"
        f"G2 0 {loop.return_net} a 0 0.1m\nR2 {loop.return_net} 0 50k\nC2 {loop.return_net} 0 1p\n"
        f"RIN {loop.input_net} 0 50k\nCIN {loop.input_net} 0 2p\n"
        f"{stability.probes(loop)}\n.control\nop\n{stability.runs(loop)}\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", str(deck)], check=True, capture_output=True, cwd=tmp_path)
    frequency, gain = stability.loop_gain(tmp_path, loop)
    s = 2j * np.pi * frequency
    first = 100e3 / (1 + s * 100e3 * 10e-12)
    second = 1 / (1 / 50e3 + s * 1e-12 + 1 / 50e3 + s * 2e-12)
    assert gain == pytest.approx(1e-3 * first * 0.1e-3 * second, rel=1e-6)


# BROKEN AND MISSING INPUTS

def test_truncated_ac_file_fails(tmp_path):
    path = tmp_path / "short.raw"
    write_ac(path, ["frequency", "v(x)"], [FREQUENCY, np.ones_like(FREQUENCY)], points=len(FREQUENCY) + 5)
    with pytest.raises(measure.MeasureError, match="truncated"):
        measure.read_ac(path)


def test_real_data_is_not_an_ac_sweep(tmp_path):
    path = tmp_path / "real.raw"
    write_ac(path, ["frequency", "v(x)"], [FREQUENCY, np.ones_like(FREQUENCY)], flags="real")
    with pytest.raises(measure.MeasureError, match="real data"):
        measure.read_ac(path)


def test_missing_ac_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="No such file"):
        measure.read_ac(tmp_path / "absent.raw")


def test_reads_back_complex_values(tmp_path):
    path = tmp_path / "known.raw"
    gain = two_pole(FREQUENCY, 10, 1e4, 1e6)
    write_ac(path, ["frequency", "v(x)"], [FREQUENCY, gain])
    plot = measure.read_ac(path)
    assert measure.vector(plot, "v(x)") == pytest.approx(gain)


# BREAKING A BLOCK

def test_copy_splits_the_named_terminals_only():
    netlist = (ROOT / "design/enkib_tia.spice").read_text()
    copy = stability.broken_copy(netlist, stability.LOOPS[:1], "enkib_tia_cm")
    assert copy.startswith(".subckt enkib_tia_cm vdd vss da db vbp vbpc vbnc chop outp outn cm cm_loop\n")
    assert "XLOADS stagen stagep cm_loop vss enkib_tia_loads" in copy
    assert "XMKP3 clampp2 vbnc cm vss" in copy
    assert copy.rstrip().endswith(".ends enkib_tia_cm")


def test_copy_fails_when_the_terminal_holds_another_net():
    netlist = (ROOT / "design/enkib_tia.spice").read_text().replace("XLOADS stagen stagep cm vss", "XLOADS stagen stagep vbnc vss")
    with pytest.raises(measure.MeasureError, match="not cm"):
        stability.broken_copy(netlist, stability.LOOPS[:1], "enkib_tia_cm")


def test_copy_fails_when_the_instance_is_missing():
    netlist = (ROOT / "design/enkib_bias.spice").read_text().replace("XMAMP", "XMAMP2")
    with pytest.raises(measure.MeasureError, match="0 instances XMAMP"):
        stability.broken_copy(netlist, stability.LOOPS[1:2], "enkib_bias_amp")
