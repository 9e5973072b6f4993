import numpy as np
import pytest

import power_breakdown


def clocked(transfer_cycles, cycles=10, period=100e-9, step=1e-9):
    """CLK high in the first half of each period; OG pulses 20 ns into the low half of the listed cycles."""
    time = np.arange(0, cycles * period, step)
    phase = time % period
    clk = np.where(phase < period / 2, 1.8, 0.0)
    # cycle k runs from the falling edge at k*period + 50 ns
    after_fall = (time - period / 2) % period
    owner = np.floor((time - period / 2) / period).astype(int)
    og = np.where(np.isin(owner, transfer_cycles) & (after_fall > 10e-9) & (after_fall < 30e-9), 1.8, 0.0)
    return time, clk, og, owner, after_fall


def test_charge_known_integral():
    time = np.linspace(0, 10, 101)
    assert power_breakdown.charge(time, np.full_like(time, 2.0), 1.05, 3.05) == pytest.approx(4.0)
    assert power_breakdown.charge(time, time, 0.0, 2.0) == pytest.approx(2.0)


def test_cycles_mark_the_transfers():
    time, clk, og, _, _ = clocked([2, 5])
    spans = power_breakdown.cycles(time, clk, og, 0.9, 0.9, 0.0, time[-1])
    assert len(spans) == 9
    assert [index for index, span in enumerate(spans) if span[2]] == [2, 5]
    assert spans[0][0] == pytest.approx(50e-9, abs=1e-9)
    assert spans[0][1] - spans[0][0] == pytest.approx(100e-9, abs=1e-9)


def test_per_event_separates_skips_from_transfers():
    time, clk, og, owner, after_fall = clocked([1, 4, 6])
    spans = power_breakdown.cycles(time, clk, og, 0.9, 0.9, 0.0, time[-1])
    transfer = np.isin(owner, [1, 4, 6])
    # 1 uA in a skipped cycle, 5 uA in a transferring one
    current = np.where(transfer, 5e-6, 1e-6)
    skip, move, skips, moves = power_breakdown.per_event(time, current, spans)
    assert (skips, moves) == (6, 3)
    assert skip == pytest.approx(1e-6 * 100e-9, rel=0.02)
    assert move == pytest.approx(5e-6 * 100e-9, rel=0.02)
    skip, move, _, _ = power_breakdown.per_event(time, np.where(transfer, 1e-6, 5e-6), spans)
    assert skip == pytest.approx(5e-6 * 100e-9, rel=0.02)
    assert move == pytest.approx(1e-6 * 100e-9, rel=0.02)


def test_backflow_takes_the_negative_part_of_transfer_cycles():
    time, clk, og, owner, after_fall = clocked([3])
    spans = power_breakdown.cycles(time, clk, og, 0.9, 0.9, 0.0, time[-1])
    # 2 ns at -1 mA then 20 ns at +0.5 mA in the transfer, and -1 mA in a skipped cycle
    current = np.zeros_like(time)
    current[(owner == 3) & (after_fall >= 10e-9) & (after_fall < 12e-9)] = -1e-3
    current[(owner == 3) & (after_fall >= 12e-9) & (after_fall < 32e-9)] = 0.5e-3
    current[(owner == 5) & (after_fall >= 10e-9) & (after_fall < 12e-9)] = -1e-3
    assert power_breakdown.backflow(time, current, spans) == pytest.approx(2e-12, rel=0.3)
    assert power_breakdown.backflow(time, -current, spans) == pytest.approx(10e-12, rel=0.1)


def test_backflow_without_transfer_fails():
    time, clk, og, _, _ = clocked([])
    spans = power_breakdown.cycles(time, clk, og, 0.9, 0.9, 0.0, time[-1])
    with pytest.raises(power_breakdown.BreakdownError):
        power_breakdown.backflow(time, np.ones_like(time), spans)


def test_cycles_need_two_edges():
    time, clk, og, _, _ = clocked([0], cycles=1)
    with pytest.raises(power_breakdown.BreakdownError):
        power_breakdown.cycles(time, clk, og, 0.9, 0.9, 0.0, time[-1])


def test_deck_meters_every_supply_pin(tmp_path):
    path = power_breakdown.deck(str(tmp_path / "deck.sp"))
    text = open(path).read().splitlines()
    assert text[0].startswith("* lilheap whole circuit")
    meters = [line.split()[0] for line in text if line.startswith("vm_")]
    for meter in ("vm_vdd_xrail", "vm_vddl_xcomparator", "vm_vddl_xlogic", "vm_vdd_xdriver",
                  "vm_vddl_xdriver", "vm_vdd_xcore_u1", "vm_top3_xcore_out", "vm_vout_xcore_out",
                  "vm_vout_xreservoir"):
        assert meter in meters
    assert not any(line.lower().startswith("xdut ") for line in text)
    assert any("pump_out" in line and line.startswith("xcore_out") for line in text)


def test_missing_subckt_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* nothing\n")
    with pytest.raises(power_breakdown.BreakdownError):
        power_breakdown.subckt(str(path), "lilheap")


def test_missing_raw_fails(tmp_path):
    with pytest.raises(Exception):
        power_breakdown.figures(str(tmp_path))
