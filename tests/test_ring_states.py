import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import ring_states as rs  # noqa: E402

VDD = 1.8
STEP = 2e-12


def node_waves(widths, t_end=42e-9, ramp=60e-12, freeze=24e-9, resume=29e-9):
    """Nine node waveforms of an ideal ring with the given 18 state widths, frozen for a while.

    Edge n of a period is node n mod 9 crossing mid-rail, rising for even n, and each crossing is
    the middle of a linear ramp.
    """
    widths = np.asarray(widths, float)
    period = widths.sum()
    edges = np.concatenate([[0.0], np.cumsum(widths)[:-1]]) + 10 * period
    t = np.arange(0, t_end, STEP)
    run = np.where(t < freeze, t, np.where(t < resume, freeze, t - (resume - freeze)))
    nodes = np.zeros((len(t), 9))
    for k in range(9):
        rise = [edges[n] for n in range(18) if n % 9 == k and n % 2 == 0][0]
        fall = [edges[n] for n in range(18) if n % 9 == k and n % 2 == 1][0]
        to_rise = np.mod(run - rise + period / 2, period) - period / 2
        to_fall = np.mod(run - fall + period / 2, period) - period / 2
        near_rise = np.abs(to_rise) < np.abs(to_fall)
        level = np.where(near_rise, np.clip(0.5 + to_rise / ramp, 0, 1), np.clip(0.5 - to_fall / ramp, 0, 1))
        nodes[:, k] = VDD * level
    enable = np.where((t > 1.5e-9) & ((t < freeze) | (t > resume)), VDD, 0.0)
    return t, enable, nodes


def write_table(path, widths, **kw):
    t, enable, nodes = node_waves(widths, **kw)
    current = -1e-3 * np.ones_like(t)
    ramp = np.interp(t, [0, 21e-9, 42e-9], [0, VDD, 0])
    spare = np.where(ramp > 0.9, VDD, 0.0)
    data = np.column_stack([t, enable, nodes, current, ramp, spare])
    with open(path, "w") as f:
        f.write("time v(en) n0 n1 n2 n3 n4 n5 n6 n7 n8 i(vdd) v(nspare) v(qspare)\n")
        np.savetxt(f, data)


def test_even_ring_reads_no_spread(tmp_path):
    write_table(tmp_path / "ring_code16", [120e-12] * 18)
    r = rs.analyse_code(str(tmp_path / "ring_code16"))
    assert r["period"] == pytest.approx(18 * 120e-12, rel=1e-3)
    assert r["worst"] < 1.0
    assert r["level"] == pytest.approx(0.9, abs=0.02)


def test_alternating_widths_read_as_their_spread(tmp_path):
    write_table(tmp_path / "ring_code0", [100e-12, 140e-12] * 9)
    r = rs.analyse_code(str(tmp_path / "ring_code0"))
    assert r["widest"] == pytest.approx(100 * (140 / 120 - 1), abs=1.0)
    assert r["narrowest"] == pytest.approx(100 * (100 / 120 - 1), abs=1.0)
    assert r["widths"][0] == pytest.approx(100e-12, rel=0.02)


def test_widest_state_found_in_either_place(tmp_path):
    first = [200e-12] + [110e-12] * 17
    last = [110e-12] * 17 + [200e-12]
    for name, widths in (("ring_code1", first), ("ring_code2", last)):
        write_table(tmp_path / name, widths)
        r = rs.analyse_code(str(tmp_path / name))
        mean = sum(widths) / 18
        assert r["worst"] == pytest.approx(100 * (200e-12 / mean - 1), abs=1.0)


def test_slower_ring_reads_twice_the_period(tmp_path):
    write_table(tmp_path / "ring_code3", [240e-12] * 18)
    assert rs.analyse_code(str(tmp_path / "ring_code3"))["period"] == pytest.approx(18 * 240e-12, rel=1e-3)


def test_main_prints_the_worst_code(tmp_path, capsys):
    write_table(tmp_path / "ring_code0", [100e-12, 140e-12] * 9)
    write_table(tmp_path / "ring_code31", [120e-12] * 18)
    rs.main(str(tmp_path))
    out = capsys.readouterr().out
    assert "phase_err_max_pct = 16.6" in out


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(rs.StatesError):
        rs.main(str(tmp_path))
    with pytest.raises(rs.StatesError):
        rs.analyse_code(str(tmp_path / "ring_code9"))
    path = tmp_path / "ring_code4"
    write_table(path, [120e-12] * 18)
    text = path.read_text().splitlines()
    text[100] = "0.1 0.2 nan? 3"
    path.write_text("\n".join(text))
    with pytest.raises(rs.StatesError):
        rs.analyse_code(str(path))


def test_stalled_ring_fails(tmp_path):
    path = tmp_path / "ring_code5"
    t = np.arange(0, 42e-9, STEP)
    enable = np.where((t > 1.5e-9) & ((t < 24e-9) | (t > 29e-9)), VDD, 0.0)
    nodes = np.full((len(t), 9), VDD / 2 + 0.1)
    ramp = np.interp(t, [0, 21e-9, 42e-9], [0, VDD, 0])
    data = np.column_stack([t, enable, nodes, -np.ones_like(t) * 1e-3, ramp, np.where(ramp > 0.9, VDD, 0.0)])
    with open(path, "w") as f:
        f.write("header\n")
        np.savetxt(f, data)
    with pytest.raises(rs.StatesError):
        rs.analyse_code(str(path))
