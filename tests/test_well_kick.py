import numpy as np
import pytest

import spice_raw
import well_kick

NAMES = ["time", "v(vout)", "v(x.well)", "v(og)", "i(vres)", "i(vsupply)"]


def transfer_case(periods=3):
    # 100 ns periods on a 0.1 ns grid, OG high from 10 to 30 ns of each
    step = 0.1e-9
    time = np.arange(0, periods * 100e-9 + step / 2, step)
    phase = np.mod(time, 100e-9)
    og = np.where((phase >= 10e-9) & (phase < 30e-9), 1.8, 0.0)

    # the reservoir gives 2 mA for 0.5 ns after OG rises, then takes 1 mA
    # for 3 ns: 1 pC out and 3 pC back
    reservoir = np.zeros_like(time)
    reservoir[(phase >= 10.05e-9) & (phase < 10.55e-9)] = -2e-3
    reservoir[(phase >= 15.05e-9) & (phase < 18.05e-9)] = 1e-3

    # the supply gives 10 uA through every whole period: 1 pC a period
    supply = np.full_like(time, -10e-6)
    vout = np.full_like(time, 5.0)
    well = vout + 0.1
    well[np.argmin(np.abs(time - 150e-9))] = 5.35
    return time, vout, well, og, reservoir, supply


def test_well_peak_known_answer():
    time, vout, well, *_ = transfer_case()
    peak, moment = well_kick.well_peak(time, well, vout)
    assert peak == pytest.approx(0.35, abs=1e-9)
    assert moment == pytest.approx(150e-9, abs=0.1e-9)


def test_well_peak_reads_well_above_vout_not_below():
    time = np.linspace(0, 1e-6, 5)
    vout = np.full(5, 5.0)
    well = np.array([5.0, 5.3, 5.0, 4.6, 5.1])
    peak, moment = well_kick.well_peak(time, well, vout)
    assert peak == pytest.approx(0.3)
    assert moment == pytest.approx(0.25e-6)
    # a later, smaller peak
    peak, moment = well_kick.well_peak(time, np.array([5.1, 4.6, 5.0, 5.2, 5.0]), vout)
    assert peak == pytest.approx(0.2)
    assert moment == pytest.approx(0.75e-6)


def test_well_peak_after_leaves_the_start_out():
    time = np.linspace(0, 1e-6, 5)
    vout = np.zeros(5)
    well = np.array([0.9, 0.1, 0.2, 0.1, 0.0])
    assert well_kick.well_peak(time, well, vout, after=0.3e-6)[0] == pytest.approx(0.2)


def test_well_peak_rejects_empty_and_garbled():
    time = np.linspace(0, 1e-6, 5)
    with pytest.raises(well_kick.FigureError):
        well_kick.well_peak(time, np.zeros(5), np.zeros(5), after=2e-6)
    with pytest.raises(well_kick.FigureError):
        well_kick.well_peak(time, np.array([0, np.nan, 0, 0, 0]), np.zeros(5))


def test_transfer_charges_known_answer():
    time, vout, well, og, reservoir, supply = transfer_case()
    rows = well_kick.transfer_charges(time, og, reservoir, supply, 0.9)
    assert len(rows) == 2
    assert rows[:, 0] == pytest.approx([1e-12, 1e-12], rel=0.02)
    assert rows[:, 1] == pytest.approx([1e-12, 1e-12], rel=0.02)


def test_transfer_charges_sign_of_the_currents():
    # a reservoir that only takes charge gives up nothing
    time, vout, well, og, reservoir, supply = transfer_case()
    rows = well_kick.transfer_charges(time, og, np.abs(reservoir), supply, 0.9)
    assert rows[:, 0] == pytest.approx([0, 0], abs=1e-15)
    rows = well_kick.transfer_charges(time, og, reservoir, -supply, 0.9)
    assert rows[:, 1] == pytest.approx([-1e-12, -1e-12], rel=0.02)


def test_transfer_charges_needs_two_edges():
    time, vout, well, og, reservoir, supply = transfer_case(periods=1)
    with pytest.raises(well_kick.FigureError):
        well_kick.transfer_charges(time, og, reservoir, supply, 0.9)


def test_command_on_a_raw_file(tmp_path, capsys):
    raw = tmp_path / "case.raw"
    spice_raw.write(raw, NAMES, list(transfer_case()))
    code = well_kick.main([
        str(raw), "--well", "x.well", "--vout", "vout", "--og", "og",
        "--reservoir", "vres", "--supply", "vsupply",
    ])
    assert code == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["well_kick_max_v"]) == pytest.approx(0.35, abs=1e-6)
    assert float(lines["well_kick_time_us"]) == pytest.approx(0.15, abs=1e-3)
    assert int(lines["transfers"]) == 2
    assert float(lines["vout_charge_per_transfer_pc"]) == pytest.approx(1.0, rel=0.02)
    assert float(lines["vdd_charge_per_transfer_pc"]) == pytest.approx(1.0, rel=0.02)


def test_command_fails_on_a_missing_vector(tmp_path, capsys):
    raw = tmp_path / "case.raw"
    spice_raw.write(raw, NAMES, list(transfer_case()))
    assert well_kick.main([str(raw), "--well", "x.nowell", "--vout", "vout"]) == 1
    assert "no vector" in capsys.readouterr().err


def test_command_fails_on_a_cut_file(tmp_path):
    raw = tmp_path / "case.raw"
    spice_raw.write(raw, NAMES, list(transfer_case()))
    data = raw.read_bytes()
    raw.write_bytes(data[: len(data) // 2])
    assert well_kick.main([str(raw), "--well", "v(x.well)", "--vout", "v(vout)"]) == 1


def test_command_reads_whole_vector_names(tmp_path, capsys):
    raw = tmp_path / "case.raw"
    spice_raw.write(raw, NAMES, list(transfer_case()))
    assert well_kick.main([str(raw), "--well", "V(x.well)", "--vout", "v(vout)"]) == 0
    assert "well_kick_max_v = 0.35" in capsys.readouterr().out
