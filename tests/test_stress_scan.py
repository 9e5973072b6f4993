import numpy as np
import pytest

import spice_raw
import stress_scan

DECK = """* stress test deck
.subckt cell a b vdd
XM1 a b 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5
XM2 b a vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XC1 a 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends cell
.subckt pair p q vdd
X1 p q vdd cell
X2 q p vdd cell
.ends pair
Vs vdd 0 1.8
Xtop n1 n2 vdd pair
.control
run
.endc
.end
"""


def write_case(tmp_path, n1, n2, deck=DECK):
    time = np.linspace(0, 1e-6, len(n1))
    vdd = np.full(len(n1), 1.8)
    names = ["time", "v(n1)", "v(n2)", "v(vdd)", "i(vs)"]
    raw = tmp_path / "case.raw"
    spice_raw.write(raw, names, [time, n1, n2, vdd, np.zeros(len(n1))])
    path = tmp_path / "case.sp"
    path.write_text(deck)
    return str(path), str(raw)


def test_flattened_names(tmp_path):
    deck, _ = write_case(tmp_path, [0, 1], [0, 1])
    found = {name: nodes for name, _, nodes in stress_scan.devices(deck)}
    assert found["xtop.x1.xm1"] == ["n1", "n2", "0", "0"]
    assert found["xtop.x2.xm1"] == ["n2", "n1", "0", "0"]
    assert found["xtop.x2.xm2"] == ["n1", "n2", "vdd", "vdd"]
    assert len(found) == 4


def test_known_spread(tmp_path):
    # n1 peaks at 5.2 V while n2 sits at -0.2 V: the 5 V device sees 5.4 V
    n1 = np.array([0.0, 2.0, 5.2, 1.0])
    n2 = np.array([0.0, 0.0, -0.2, 0.0])
    deck, raw = write_case(tmp_path, n1, n2)
    worst = stress_scan.scan(deck, raw)
    assert worst["5v"][0] == pytest.approx(5.4, abs=1e-9)
    # the 1.8 V device between n1, n2 and vdd sees the same 5.4 V pair
    assert worst["1v8"][0] == pytest.approx(5.4, abs=1e-9)


TWO = """* two devices
XA n1 0 0 0 sky130_fd_pr__nfet_05v0_nvt W=1 L=1
XB n2 0 0 0 sky130_fd_pr__nfet_05v0_nvt W=1 L=1
XC vdd 0 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
.end
"""


def test_worst_in_both_orders(tmp_path):
    # the worse device is the first one listed, then the second
    small = np.array([0.0, 1.0, 2.0])
    large = np.array([0.0, 4.5, 1.0])
    deck, raw = write_case(tmp_path, large, small, TWO)
    first = stress_scan.scan(deck, raw)["5v"]
    deck, raw = write_case(tmp_path, small, large, TWO)
    second = stress_scan.scan(deck, raw)["5v"]
    assert first[:2] == (pytest.approx(4.5), "xa")
    assert second[:2] == (pytest.approx(4.5), "xb")
    assert first[2] == pytest.approx(second[2])


def test_sign_of_swing_does_not_hide_stress(tmp_path):
    deck, raw = write_case(tmp_path, np.array([0.0, -3.0, 0.0]), np.array([0.0, 0.0, 0.0]))
    assert stress_scan.scan(deck, raw)["5v"][0] == pytest.approx(3.0)


def test_missing_node_fails(tmp_path):
    deck, _ = write_case(tmp_path, [0, 1], [0, 1])
    raw = tmp_path / "short.raw"
    spice_raw.write(raw, ["time", "v(n1)", "v(vdd)"], [np.array([0, 1e-9]), np.zeros(2), np.ones(2)])
    with pytest.raises(stress_scan.NetlistError):
        stress_scan.scan(deck, str(raw))


def test_unknown_device_fails(tmp_path):
    deck = DECK.replace("sky130_fd_pr__pfet_01v8 ", "nokit_pfet ")
    deck, raw = write_case(tmp_path, [0, 1], [0, 1], deck)
    with pytest.raises(stress_scan.NetlistError):
        stress_scan.scan(deck, raw)


def test_garbled_raw_fails(tmp_path):
    deck, _ = write_case(tmp_path, [0, 1], [0, 1])
    raw = tmp_path / "bad.raw"
    raw.write_bytes(b"Title: x\nNo. Variables: 3\nNo. Points: 10\nFlags: real\nVariables:\n\t0\ttime\ttime\n")
    with pytest.raises(spice_raw.RawError):
        stress_scan.scan(deck, str(raw))
    raw.write_bytes(b"")
    with pytest.raises(spice_raw.RawError):
        stress_scan.scan(deck, str(raw))


def test_missing_deck_fails(tmp_path):
    with pytest.raises(stress_scan.NetlistError):
        stress_scan.devices(str(tmp_path / "none.sp"))


def test_post_step_reads_the_run_folder(tmp_path, monkeypatch, capsys):
    n1 = np.array([0.0, 1.9, 0.3])
    n2 = np.array([0.0, -0.1, 0.0])
    deck, raw = write_case(tmp_path, n1, n2)
    (tmp_path / "run.sp").write_text(DECK)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stress_scan.main(["stress_scan.py", "--run", "case.raw", "1v8"]) == 0
    out = capsys.readouterr().out
    assert "stress_1v8_v = 2.0000" in out
    assert "stress_5v_v" not in out


def test_post_step_needs_its_folder_and_known_groups(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert stress_scan.main(["stress_scan.py", "--run", "case.raw"]) == 2
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stress_scan.main(["stress_scan.py", "--run", "case.raw", "3v3"]) == 2
    with pytest.raises(stress_scan.NetlistError):
        stress_scan.main(["stress_scan.py", "--run", "absent.raw"])
    (tmp_path / "run.sp").write_text(DECK)
    with pytest.raises(OSError):
        stress_scan.main(["stress_scan.py", "--run", "absent.raw"])


def test_post_step_after_skips_the_start(tmp_path, monkeypatch, capsys):
    # the 2.0 V spread comes at 0.33 us, before the window, the 1.85 V one at 0.67 us
    n1 = np.array([0.0, 1.9, 1.8, 0.0])
    n2 = np.array([0.0, -0.1, -0.05, 0.0])
    deck, raw = write_case(tmp_path, n1, n2)
    (tmp_path / "run.sp").write_text(DECK)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stress_scan.main(["stress_scan.py", "--run", "case.raw", "--after", "0.5e-6", "1v8"]) == 0
    assert "stress_1v8_v = 1.8500" in capsys.readouterr().out
    assert stress_scan.main(["stress_scan.py", "--run", "case.raw", "1v8"]) == 0
    assert "stress_1v8_v = 2.0000" in capsys.readouterr().out
    assert stress_scan.main(["stress_scan.py", "--run", "case.raw", "--after"]) == 2
    assert stress_scan.main(["stress_scan.py", "--run", "case.raw", "--after", "soon"]) == 2


def test_window_past_the_run_fails(tmp_path):
    deck, raw = write_case(tmp_path, np.array([0.0, 1.0]), np.array([0.0, 0.0]))
    with pytest.raises(stress_scan.NetlistError):
        stress_scan.scan(deck, raw, start=2e-6)


def test_under_reads_one_instance_in_both_orders(tmp_path):
    # xtop.x1 holds n1 against n2 on its 5 V device, as does xtop.x2, but
    # only xtop.x2.xm2 (1.8 V) is read under xtop.x2 for the 1v8 class
    n1 = np.array([0.0, 2.3, 0.0])
    n2 = np.array([0.0, 0.0, 0.0])
    deck, raw = write_case(tmp_path, n1, n2)
    whole = stress_scan.scan(deck, raw)
    one = stress_scan.scan(deck, raw, under="xtop.x2")
    assert whole["1v8"][0] == pytest.approx(2.3)
    assert one["1v8"][:2] == (pytest.approx(2.3), "xtop.x2.xm2")
    assert one["5v"][1] == "xtop.x2.xm1"

    # the worse 5 V device first in the deck, then second: the prefix picks its own
    deck, raw = write_case(tmp_path, np.array([0.0, 4.5, 0.0]), np.array([0.0, 1.0, 0.0]), TWO)
    assert stress_scan.scan(deck, raw, under="xb")["5v"][:2] == (pytest.approx(1.0), "xb")
    deck, raw = write_case(tmp_path, np.array([0.0, 1.0, 0.0]), np.array([0.0, 4.5, 0.0]), TWO)
    assert stress_scan.scan(deck, raw, under="xb")["5v"][:2] == (pytest.approx(4.5), "xb")


def test_under_a_missing_instance_fails(tmp_path, monkeypatch):
    deck, raw = write_case(tmp_path, [0, 1], [0, 1])
    with pytest.raises(stress_scan.NetlistError):
        stress_scan.scan(deck, raw, under="xnone")
    # a name that only starts like an instance is not that instance
    with pytest.raises(stress_scan.NetlistError):
        stress_scan.scan(deck, raw, under="xto")
    (tmp_path / "run.sp").write_text(DECK)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stress_scan.main(["stress_scan.py", "--run", "case.raw", "--under"]) == 2
    assert stress_scan.main(["stress_scan.py", "--run", "case.raw", "--under", "--after", "0"]) == 2
