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
    steps = np.arange(len(time)) % 20
    og = np.where((steps > 12) & (steps < 16), 1.8, 0.0) * (time > 4e-6)
    gate = np.where(og > 0.9, 0.0, np.where(vout > 1.2, vout, 0.0))
    top = vout + 0.2 * (og > 0.9)
    well = np.maximum(top, vout) - 0.05
    bottom = np.where(og > 0.9, -0.1, 0.0)
    # CLK high in the first half of each period; the latch resolves 1 ns after
    # the rising edge; the pump sequence runs from 60 to 80 ns
    phase = (np.arange(len(time)) % 20) * 5e-9
    clk = np.where(phase < 50e-9, 1.72, 0.0)
    outp = np.where((phase > 1e-9) & (phase < 50e-9), 0.0, 1.72)
    outn = np.full_like(time, 1.72)
    edge = np.where((steps > 12) & (steps < 16), 1.8, 0.0) * (time > 4e-6)
    return {
        "time": time, "vdd": vdd, "en": en, "vout": vout, "ready": ready,
        "pump_en": pump_en, "vddl": vddl, "supply": supply, "og": og, "gate": gate,
        "top": top, "well": well, "bottom1": bottom, "bottom2": 2 * bottom, "bottom3": bottom,
        "clk": clk, "outp": outp, "outn": outn, "ph": edge, "s1g": 1.8 - edge,
        "sw1": edge, "sw2": edge, "sw3": edge, "ogb": 1.8 - og,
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
    assert out["unresolved_decisions"] == 0
    assert out["decisions"] == 380
    assert out["sequence_margin_ns"] == pytest.approx(20.0, abs=0.1)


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


def clocked(periods=10):
    count = np.arange(periods * 1000)
    time = count * 0.1e-9
    phase = (count % 1000) * 0.1e-9
    clk = np.where(phase < 50e-9, 1.7, 0.0)
    return time, phase, clk


def test_unresolved_decisions_counts_slow_edges():
    time, phase, clk = clocked()
    period = np.arange(len(time)) // 1000
    # the latch resolves 1 ns after the edge, except 15 ns after edges 3 and 7
    # and 7 ns after edge 5
    delay = np.where(np.isin(period, [3, 7]), 15e-9, np.where(period == 5, 7e-9, 1e-9))
    outp = np.where((phase > delay) & (phase < 50e-9), 0.0, 1.7)
    outn = np.full_like(time, 1.7)
    count, judged = top_figures.unresolved_decisions(time, clk, outp, outn, 1.7, -1.0)
    assert (count, judged) == (2, 9)
    # the other output falling counts the same
    assert top_figures.unresolved_decisions(time, clk, outn, outp, 1.7, -1.0)[0] == 2
    # half the wait also catches the 7 ns edge
    assert top_figures.unresolved_decisions(time, clk, outp, outn, 1.7, -1.0, wait=5e-9)[0] == 3


def test_unresolved_decisions_needs_an_edge():
    time = np.arange(0, 1e-6, 1e-9)
    flat = np.zeros_like(time)
    with pytest.raises(top_figures.FigureError):
        top_figures.unresolved_decisions(time, flat, flat, flat, 1.7, 0.0)


def transfer(time, phase, period, start, stop):
    inside = np.arange(len(time)) // 1000 == period
    return np.where(inside & (phase > start) & (phase < stop), 1.8, 0.0)


def test_sequence_margin_takes_the_worst_transfer():
    time, phase, clk = clocked()
    early = transfer(time, phase, 2, 55e-9, 70e-9)
    late = transfer(time, phase, 6, 55e-9, 85e-9)
    for first, second in ((early, late), (late, early)):
        margin, count = top_figures.sequence_margin(time, clk, 1.7, [first, second], 1.8, 0.0)
        assert count == 2
        assert margin == pytest.approx(15e-9, abs=0.2e-9)
    # idle low halves are not transfers
    margin, count = top_figures.sequence_margin(time, clk, 1.7, [early], 1.8, 0.0)
    assert (count, margin) == (1, pytest.approx(30e-9, abs=0.2e-9))


def test_sequence_margin_negative_past_the_rising_edge():
    time, phase, clk = clocked()
    # the edge that ends this transfer comes 5 ns into the next high half
    overrun = transfer(time, phase, 3, 60e-9, 100e-9) + transfer(time, phase, 4, 0.0, 5e-9)
    margin, count = top_figures.sequence_margin(time, clk, 1.7, [overrun], 1.8, 0.0)
    assert count >= 1
    assert margin == pytest.approx(-5e-9, abs=0.2e-9)


def test_sequence_margin_without_transfer():
    time, phase, clk = clocked()
    idle = np.zeros_like(time)
    assert top_figures.sequence_margin(time, clk, 1.7, [idle], 1.8, 0.0) == (None, 0)


def test_transfer_average_spans_whole_transfer_periods():
    time = np.arange(0, 6e-6, 1e-9)
    og = np.zeros_like(time)
    for rise in (1e-6, 3e-6, 4e-6):
        og[(time >= rise) & (time < rise + 20e-9)] = 1.8
    low = np.where((time >= 1e-6) & (time < 3e-6), 2.0, np.where((time >= 3e-6) & (time < 4e-6), 5.0, 100.0))
    mean, periods = top_figures.transfer_average(time, low, og, 0.9, 0.5e-6, 5.5e-6)
    assert periods == 2
    assert mean == pytest.approx(3.0, abs=0.02)
    high = np.where((time >= 1e-6) & (time < 3e-6), 5.0, np.where((time >= 3e-6) & (time < 4e-6), 2.0, 100.0))
    mean, _ = top_figures.transfer_average(time, high, og, 0.9, 0.5e-6, 5.5e-6)
    assert mean == pytest.approx(4.0, abs=0.02)


def test_transfer_average_needs_two_transfers():
    time = np.arange(0, 2e-6, 1e-9)
    og = np.where((time > 1e-6) & (time < 1.02e-6), 1.8, 0.0)
    with pytest.raises(top_figures.FigureError):
        top_figures.transfer_average(time, np.ones_like(time), og, 0.9, 0.0, 2e-6)


def test_power_follows_the_transfer_charge():
    signals = record()
    signals["supply"] = -np.where(signals["og"] > 0.9, 100e-6, 10e-6)
    out, _ = top_figures.figures(signals)
    # per 100 ns: four 5 ns intervals around the pulse average 110, 200, 200, 110 uA
    assert out["power_uw"] == pytest.approx(1.8 * 23.5, rel=1e-3)
    assert out["power_transfer_periods"] == 149


def test_well_above_vout_after_ready_only():
    signals = record()
    time = signals["time"]
    before = (time > 10e-6) & (time < 10.05e-6)
    after = (time > 30e-6) & (time < 30.02e-6)
    signals["well"] = np.where(before, signals["vout"] + 0.9, signals["well"])
    out, _ = top_figures.figures(signals)
    assert out["well_above_vout_max_v"] == pytest.approx(0.15, abs=1e-6)
    signals["well"] = np.where(after, signals["vout"] + 0.4, signals["well"])
    out, _ = top_figures.figures(signals)
    assert out["well_above_vout_max_v"] == pytest.approx(0.4, abs=1e-6)
