import numpy as np
import pytest

from enkib import bench, loop, measure, powerup

SUPPLY = 1.2


class Context:
    parameters = {"seed": "1"}  # leaves out the closed-loop gm*R, which needs a simulator


def synthetic_plot(lock_at, enable_at=30e-6, tau=2e-6, pull_lsb=0.0):
    """Outputs that settle from enable with tau, lock rising at lock_at, the code tracking 294 and 295, and VG pulled
    by pull_lsb from enable on."""
    low, high = bench.window()
    lsb = (high - low) / bench.LSB_COUNT
    time = np.linspace(0, 100e-6, 20001)
    on = time >= enable_at
    current = 10e-6 * on * (1 - np.exp(-np.maximum(time - enable_at, 0) / tau))
    index = np.floor((time - loop.FIRST_EDGE) / loop.PERIOD).astype(int)
    code = np.where(time < enable_at, 294, 294 + (index % 2))
    plot = {
        "time": time,
        "v(vdd)": np.full_like(time, SUPPLY),
        "v(lock)": SUPPLY * (time >= lock_at),
        "v(enable)": SUPPLY * on,
        "v(chop)": SUPPLY * (np.maximum(index, 0) % 2),
        "v(xip.vg)": 0.127 + lsb * (code - 294 + pull_lsb * on),
        "i(vsense_snk0)": -current,
        "i(vsense_snk1)": -current,
        "i(vsense_src0)": current,
        "i(vsense_src1)": current,
    }
    plot |= {f"v(code{bit})": SUPPLY * ((code >> bit) & 1) for bit in range(9)}
    return plot


def figures(monkeypatch, plot):
    monkeypatch.setattr(loop, "run", lambda *arguments, **options: plot)
    return powerup.figures(Context())


def test_margin_from_the_band_to_lock(monkeypatch):
    found = figures(monkeypatch, synthetic_plot(lock_at=45e-6))
    band = 30 + 2 * np.log(1 / 0.015)
    assert found["band_us"] == pytest.approx(band, abs=0.01)
    assert found["lock_us"] == pytest.approx(45, abs=0.01)
    assert found["lock_margin_us"] == pytest.approx(45 - band, abs=0.02)
    assert found["ready_us"] == pytest.approx(45, abs=0.01)
    assert found["lock_to_ready_us"] == pytest.approx(0, abs=0.01)
    assert found["tracking_codes"] == 2
    # the code follows chop here, so each phase holds one code
    assert found["tracking_codes_chop0"] == 1 and found["tracking_codes_chop1"] == 1
    assert found["ripple_rotation_line_pct"] == pytest.approx(0, abs=1e-6)


def test_lock_before_the_band_gives_a_negative_margin(monkeypatch):
    found = figures(monkeypatch, synthetic_plot(lock_at=35e-6))
    assert found["lock_margin_us"] == pytest.approx(35 - 30 - 2 * np.log(1 / 0.015), abs=0.02)
    assert found["ready_us"] == pytest.approx(found["band_us"], abs=0.01)


def test_lock_that_never_rises_fails(monkeypatch):
    with pytest.raises(measure.MeasureError, match="lock is low"):
        figures(monkeypatch, synthetic_plot(lock_at=200e-6))


@pytest.mark.parametrize("pull", [-5.0, 3.0])
def test_pull_of_the_switch_leaves_out_the_code_step(monkeypatch, pull):
    # enable rises at 30 us with the code stepping from 294 to 295
    found = figures(monkeypatch, synthetic_plot(lock_at=45e-6, pull_lsb=pull))
    assert found["vg_switch_pull_lsb"] == pytest.approx(pull, abs=1e-6)
