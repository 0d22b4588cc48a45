import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import wakeup  # noqa: E402

VDD = 1.8
LSB = 120e-12
RAMP = 20e-12
PULSE = 2e-9
INTERVAL = 10e-9
DISC = 1.3e-9
FREEZE = 6e-9
RING_START = 150e-12          # START to the ring's first step
STATES = [tuple(1 if (20 * n - 200 * k) % 360 < 180 else 0 for k in range(9)) for n in range(18)]


def steps_to(time, edges, low=0.0, high=VDD, start_high=False):
    """A rail-to-rail wave with linear edges of RAMP centred on each edge time."""
    value = np.full_like(time, high if start_high else low)
    sign = -1 if start_high else 1
    for edge in edges:
        value += sign * (high - low) * np.clip((time - edge) / RAMP + 0.5, 0, 1)
        sign = -sign
    return value


def window(disc=DISC, lsb=LSB, freeze=FREEZE, code=None, hit=1, ovf=0, start_falls=False, glitch=False,
           false_start=None):
    """A conversion window as wakeup.sp writes it, with a ring of even states."""
    t_ft = PULSE + 0.03 / 0.2 * 200e-12
    t_start = t_ft + disc
    t_stop = PULSE + INTERVAL
    t_freeze = t_stop + freeze
    ring_steps = t_start + RING_START + lsb * np.arange(1, int((t_freeze - t_start) / lsb) + 2)
    ring_steps = ring_steps[ring_steps <= t_freeze + 0.5 * lsb]
    fine = np.arange(PULSE - 1.5e-9, t_freeze + 1e-9, 2e-12)
    coarse = np.arange(0, t_stop + 45e-9, 100e-12)
    time = np.union1d(fine, coarse)

    table = {"time": time, "vdd": np.full_like(time, VDD), "vth": np.full_like(time, 1.13),
             "vcm": np.full_like(time, 1.1), "xdut.inp": np.full_like(time, 1.1),
             "xdut.pb_dac": np.full_like(time, 0.9)}
    table["ft"] = 0.2 * np.clip((time - PULSE) / 200e-12, 0, 1)
    start_edges = [t_start, t_start + 2e-9] if false_start is None else [false_start, false_start + 1e-9,
                                                                        t_start, t_start + 2e-9]
    table["start"] = steps_to(time, start_edges, start_high=start_falls)
    table["stop"] = steps_to(time, [t_stop, t_stop + 10e-9])
    table["en"] = steps_to(time, [t_freeze, t_freeze + 4e-9], start_high=True)
    table["pre"] = steps_to(time, [t_start + 100e-12, t_freeze + 4e-9], start_high=True)

    edges = {k: [] for k in range(9)}
    for n, t in enumerate(ring_steps, start=1):
        before, after = STATES[(n - 1) % 18], STATES[n % 18]
        (k,) = [k for k in range(9) if before[k] != after[k]]
        edges[k].append(t)
    if glitch:
        edges[4].insert(0, ring_steps[0] - 40e-12)
        edges[4].insert(1, ring_steps[0] - 20e-12)
    for k in range(9):
        table[f"q{k}"] = steps_to(time, sorted(edges[k]), start_high=bool(STATES[0][k]))

    if code is None:
        code = int(np.sum(ring_steps <= t_freeze))
    read = t_stop + 20e-9
    for k in range(11):
        table[f"code{k}"] = steps_to(time, [read] if (code >> k) & 1 else [])
    table["hit"] = steps_to(time, [read] if hit else [])
    table["ovf"] = steps_to(time, [read] if ovf else [])
    return table


def write(path, table):
    names = ["time"] + [f"v({name})" for name in table if name != "time"]
    data = np.column_stack([table[name] for name in table])
    np.savetxt(path, data, fmt="%.8e", header=" ".join(names), comments="")


# KNOWN ANSWERS
def test_phase_at_the_freeze_is_steps_and_fraction():
    for freeze in (FREEZE, FREEZE + 0.25 * LSB, FREEZE + 0.5 * LSB):
        result = wakeup.conversion(window(freeze=freeze))
        t_ring = PULSE + 0.03e-9 + DISC + RING_START
        expected = (PULSE + INTERVAL + freeze - t_ring) / LSB
        assert result["phase"] == pytest.approx(expected, abs=0.01)
        assert result["lsb"] == pytest.approx(LSB, rel=1e-3)


def test_ft_threshold_crossing_and_start():
    result = wakeup.conversion(window())
    assert result["t_ft"] == pytest.approx(PULSE + 30e-12, abs=1e-12)
    assert result["t_start"] == pytest.approx(PULSE + 30e-12 + DISC, abs=1e-12)
    assert result["t_freeze"] == pytest.approx(PULSE + INTERVAL + FREEZE, abs=1e-12)


def test_later_start_is_a_start_shift():
    result, notes = wakeup.figures(window(disc=DISC + LSB), window())
    assert not notes
    assert result["start_shift_ps"] == pytest.approx(120, abs=1)
    assert result["start_shift_lsb"] == pytest.approx(-1.0, abs=0.02)
    assert result["ring_shift_lsb"] == pytest.approx(0.0, abs=0.02)
    assert result["error_lsb"] == pytest.approx(1.0, abs=0.02)


def test_half_lsb_is_not_read_as_one_or_zero():
    result, _ = wakeup.figures(window(disc=DISC + 0.5 * LSB), window())
    assert result["error_lsb"] == pytest.approx(0.5, abs=0.02)


def test_slow_ring_is_a_ring_shift():
    result, notes = wakeup.figures(window(lsb=1.02 * LSB), window())
    assert not notes
    run = INTERVAL + FREEZE - 0.03e-9 - DISC - RING_START
    assert result["ring_shift_lsb"] == pytest.approx(run / (1.02 * LSB) - run / LSB, abs=0.05)
    assert result["start_shift_lsb"] == pytest.approx(0.0, abs=0.01)
    assert result["lsb_wake_ps"] == pytest.approx(122.4, abs=0.2)


def test_shift_has_its_sign_and_the_error_does_not():
    early, _ = wakeup.figures(window(disc=DISC - 0.7 * LSB), window())
    late, _ = wakeup.figures(window(disc=DISC + 0.7 * LSB), window())
    assert early["shift_lsb"] == pytest.approx(0.7, abs=0.02)
    assert late["shift_lsb"] == pytest.approx(-0.7, abs=0.02)
    assert early["error_lsb"] == pytest.approx(late["error_lsb"], abs=0.02)
    swapped, _ = wakeup.figures(window(), window(disc=DISC + 0.7 * LSB))
    assert swapped["shift_lsb"] == pytest.approx(0.7, abs=0.02)


# FAILED CONVERSIONS COUNT FULL SCALE
def test_missed_overflowed_or_false_edges_count_full_scale():
    for wake in (window(hit=0), window(ovf=1), window(false_start=0.5e-9)):
        result, notes = wakeup.figures(wake, window())
        assert notes
        assert result["error_lsb"] == wakeup.WRONG
    result, notes = wakeup.figures(window(), window(hit=0))
    assert notes and result["error_lsb"] == wakeup.WRONG


def test_codes_are_printed():
    result, _ = wakeup.figures(window(code=321), window(code=322))
    assert (result["code_wake"], result["code_settled"]) == (321, 322)


# BROKEN INPUT FAILS
def test_glitch_makes_the_count_unsure():
    with pytest.raises(wakeup.BenchError):
        wakeup.conversion(window(glitch=True))


def test_ring_moving_before_start_fails():
    with pytest.raises(wakeup.BenchError):
        wakeup.conversion(window(start_falls=True))


def test_missing_pulse_or_stop_or_a_second_pulse_fails():
    table = window()
    table["ft"] = np.zeros_like(table["time"])
    with pytest.raises(wakeup.BenchError):
        wakeup.conversion(table)
    table = window()
    table["stop"] = np.zeros_like(table["time"])
    with pytest.raises(wakeup.BenchError):
        wakeup.conversion(table)
    table = window()
    table["ft"] = table["ft"] - 0.2 * np.clip((table["time"] - PULSE - 20e-9) / 1e-9, 0, 1) \
        + 0.2 * np.clip((table["time"] - PULSE - 30e-9) / 200e-12, 0, 1)
    with pytest.raises(wakeup.BenchError):
        wakeup.conversion(table)


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(wakeup.BenchError):
        wakeup.read_table(str(tmp_path / "none.txt"))
    table = window()
    write(tmp_path / "good.txt", table)
    assert wakeup.read_table(str(tmp_path / "good.txt"))["q3"] == pytest.approx(table["q3"])
    del table["q3"]
    write(tmp_path / "short.txt", table)
    with pytest.raises(wakeup.BenchError):
        wakeup.read_table(str(tmp_path / "short.txt"))
    lines = (tmp_path / "good.txt").read_text().splitlines()
    (tmp_path / "garbled.txt").write_text("\n".join(lines[:50] + [lines[50].replace("e", "x", 1)] + lines[51:]))
    with pytest.raises(wakeup.BenchError):
        wakeup.read_table(str(tmp_path / "garbled.txt"))
    (tmp_path / "cut.txt").write_text("\n".join(lines[:50] + [lines[50].rsplit(" ", 3)[0]] + lines[51:]))
    with pytest.raises(wakeup.BenchError):
        wakeup.read_table(str(tmp_path / "cut.txt"))


def test_script_fails_without_tables_and_prints_figures_with_them(tmp_path):
    script = os.path.join(os.path.dirname(__file__), "..", "benches", "wakeup.py")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    run = subprocess.run([sys.executable, script], capture_output=True, text=True, env=env)
    assert run.returncode != 0
    write(tmp_path / "wakeup_wake.txt", window(disc=DISC + 0.5 * LSB))
    run = subprocess.run([sys.executable, script], capture_output=True, text=True, env=env)
    assert run.returncode != 0
    write(tmp_path / "wakeup_settled.txt", window())
    run = subprocess.run([sys.executable, script], capture_output=True, text=True, env=env)
    assert run.returncode == 0
    lines = [line.split(" = ") for line in run.stdout.splitlines()]
    values = {name: float(value) for name, value in lines}
    assert values["error_lsb"] == pytest.approx(0.5, abs=0.02)
