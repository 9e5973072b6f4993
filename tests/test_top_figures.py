import numpy as np
import pytest

import spice_raw
import top_figures


def record(ready_at=20e-6, vout_ripple=0.04, escape=None, current=10e-6, end=40e-6):
    """A clean record: EN at 1 us, pump_en at 4 us, VOUT ramps to 5 V and saw-tooths."""
    time = np.arange(0, end, 5e-9)
    vdd = np.full_like(time, 1.8)
    en = np.where(time > 1e-6, 1.8, 0.0)
    pump_en = np.where(time > 4e-6, 1.7, 0.0)
    ready = np.where(time > ready_at, 1.7, 0.0)
    ramp = np.clip((time - 4e-6) / (ready_at - 4e-6), 0, 1) * 5.0
    saw = vout_ripple * ((time / 1e-6) % 1.0)
    vout = np.where(time > ready_at, 5.0 - vout_ripple / 2 + saw, ramp)
    if escape is not None:
        vout = np.where((time > escape) & (time < escape + 50e-9), 5.2, vout)
    vddl = vdd - 0.08 + 0.01 * np.sin(time / 1e-7)
    supply = np.full_like(time, -current)
    # a transfer every 100 ns; the switch gate follows VOUT once it is above 1.2 V
    og = np.where((time % 100e-9) > 60e-9, 1.8, 0.0) * (time > 4e-6)
    gate = np.where(og > 0.9, 0.0, np.where(vout > 1.2, vout, 0.0))
    top = vout + 0.2 * (og > 0.9)
    well = np.maximum(top, vout) - 0.05
    bottom = np.where(og > 0.9, -0.1, 0.0)
    return {
        "time": time, "vdd": vdd, "en": en, "vout": vout, "ready": ready,
        "pump_en": pump_en, "vddl": vddl, "supply": supply, "og": og, "gate": gate,
        "top": top, "well": well, "bottom1": bottom, "bottom2": 2 * bottom, "bottom3": bottom,
    }


def test_known_answers():
    out, _ = top_figures.figures(record())
    assert out["regulates"] == 1
    assert out["vout_mean_v"] == pytest.approx(5.0, abs=2e-3)
    assert out["ripple_mv"] == pytest.approx(40.0, abs=0.5)
    assert out["ready_us"] == pytest.approx(19.0, abs=0.01)
    assert out["power_uw"] == pytest.approx(18.0, rel=1e-3)
    assert out["calibration_us"] == pytest.approx(3.0, abs=0.01)
    assert out["vddl_drop_min_mv"] == pytest.approx(70.0, abs=0.5)
    assert out["switch_open_vout_v"] == pytest.approx(1.2, abs=0.05)
    assert out["well_forward_max_v"] == pytest.approx(0.05, abs=1e-6)
    assert out["c2_bottom_min_u2_v"] == pytest.approx(-0.2)
    assert out["c2_bottom_min_u1_v"] == pytest.approx(-0.1)


def test_switch_open_needs_every_later_transfer():
    time = np.arange(0, 1e-6, 1e-9)
    og = np.where((time % 100e-9) > 60e-9, 1.8, 0.0)
    vout = np.linspace(0, 2.0, len(time))
    # the switch opens at the third fall, misses the fourth, then opens on
    gate = np.zeros_like(time)
    falls = [100e-9 * k for k in range(1, 10)]
    for index, start in enumerate(falls):
        if index in (2, 4, 5, 6, 7, 8):
            keep = (time >= start) & (time < start + 60e-9)
            gate[keep] = vout[keep]
    opened = top_figures.switch_open_vout(time, og, gate, vout, 0.9, 0.0)
    assert opened == pytest.approx(np.interp(falls[4], time, vout), abs=0.01)
    gate[(time >= falls[-1])] = 0.0
    assert top_figures.switch_open_vout(time, og, gate, vout, 0.9, 0.0) is None


def test_ripple_scales():
    small, _ = top_figures.figures(record(vout_ripple=0.02))
    large, _ = top_figures.figures(record(vout_ripple=0.04))
    assert large["ripple_mv"] == pytest.approx(2 * small["ripple_mv"], rel=0.02)


def test_excursion_after_ready_fails_regulation():
    out, _ = top_figures.figures(record(escape=30e-6))
    assert out["regulates"] == 0
    assert out["ready_us"] > 29.0


def test_short_regulation_window_fails():
    out, _ = top_figures.figures(record(ready_at=30e-6, end=40e-6))
    assert out["regulates"] == 0


def test_ready_never_rises():
    rec = record()
    rec["ready"] = np.zeros_like(rec["time"])
    out, notes = top_figures.figures(rec)
    assert out["regulates"] == 0
    assert "ready_us" not in out and notes


def test_crossings_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 2.0, 0.0, 2.0])
    assert list(top_figures.crossings(time, wave, 1.0)) == pytest.approx([0.5, 2.5])
    assert list(top_figures.crossings(time, wave, 1.0, rising=False)) == pytest.approx([1.5])


def test_missing_signal_fails(tmp_path):
    raw = tmp_path / "top.raw"
    spice_raw.write(raw, ["time", "v(vout)"], [np.array([0, 1e-9]), np.zeros(2)])
    with pytest.raises(top_figures.FigureError):
        top_figures.load(str(raw))


def test_no_enable_fails():
    rec = record()
    rec["en"] = np.zeros_like(rec["time"])
    with pytest.raises(top_figures.FigureError):
        top_figures.figures(rec)
