import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import conversions  # noqa: E402

LSB_NS = 0.12


DELAY_NS = 9.5
DISC_NS = 0.6


def window(k, interval, code=None, hit=1, ovf=0, t_ft=None, placed=None, t_start=None):
    fall = 10.0 + 160.0 * k
    capture = fall + DELAY_NS
    rise = fall + 150.0
    if t_ft is None:
        t_ft = rise - interval if interval is not None else math.nan
    if placed is None:
        placed = t_ft - 0.1
    if t_start is None:
        t_start = t_ft + DISC_NS if not math.isnan(t_ft) else rise + 200.0
    if code is None:
        code = min(ideal(interval), 1151) if hit else 0
    return f"window {k} {placed} {t_ft} {t_start} {fall} {capture} {rise} {code} {hit} {ovf}\n"


def ideal(interval):
    return round((interval + DELAY_NS) / LSB_NS)


def ramp(intervals):
    return [window(k, x) for k, x in enumerate(intervals)]


def worst(lines):
    result, _ = conversions.errors(conversions.parse(lines))
    return max(e for _, e in result)


def test_ideal_converter_has_under_one_lsb():
    assert worst(ramp([2, 17.3, 45, 69.1, 100, 125])) < 1.0


def test_known_outlier_is_reported():
    lines = ramp([2, 17.3, 45, 69.1, 100, 125])
    lines[3] = window(3, 69.1, code=ideal(69.1) + 4)
    assert worst(lines) == pytest.approx(4, abs=0.6)


def test_worst_is_taken_in_both_orders():
    base = [2, 30, 60, 90, 125]
    a = ramp(base)
    a[1] = window(1, 30, code=ideal(30) + 2)
    a[3] = window(3, 90, code=ideal(90) - 5)
    b = ramp(base)
    b[1] = window(1, 30, code=ideal(30) - 5)
    b[3] = window(3, 90, code=ideal(90) + 2)
    assert worst(a) == pytest.approx(5, abs=0.6)
    assert worst(b) == pytest.approx(5, abs=0.6)


def test_half_slope_code_is_caught():
    lines = ramp([2, 30, 60, 90, 125])
    lines[2] = window(2, 60, code=ideal(60) // 2)
    assert worst(lines) > 200


def test_swapped_edges_fail():
    lines = [window(k, x, code=1151 - ideal(x)) for k, x in enumerate([2, 60, 125])]
    with pytest.raises(conversions.BenchError):
        worst(lines)


def test_wrong_hit_and_overflow_count_full_scale():
    lines = ramp([2, 60, 125])
    lines.append(window(3, None, code=0, hit=1))
    assert worst(lines) == conversions.WRONG
    lines = ramp([2, 60, 125])
    lines.append(window(3, 136, code=1151, ovf=0))
    assert worst(lines) == conversions.WRONG
    lines = ramp([2, 60, 125])
    lines.append(window(3, 136, code=1151, ovf=1))
    assert worst(lines) < 1.0


def test_start_in_rearm_guard_may_miss():
    lines = ramp([2, 60, 125])
    lines.append(window(3, 150 - DELAY_NS - 1.0, code=0, hit=0))
    assert worst(lines) < 1.0


def test_start_before_the_capture_must_not_convert():
    lines = ramp([2, 60, 125])
    lines.append(window(3, 149.8, code=0, hit=0))
    assert worst(lines) < 1.0
    lines = ramp([2, 60, 125])
    lines.append(window(3, 149.8, hit=1, ovf=1, code=1151))
    assert worst(lines) == conversions.WRONG


def test_lost_or_misplaced_pulse_fails():
    lines = ramp([2, 60, 125])
    lines.append(window(3, None, code=0, hit=0, placed=500.0))
    with pytest.raises(conversions.BenchError):
        worst(lines)
    lines = ramp([2, 60, 125])
    lines[1] = window(1, 60, placed=160.0 + 10.0 + 150.0 - 60 - 0.7)
    with pytest.raises(conversions.BenchError):
        worst(lines)
    lines = ramp([2, 60, 125])
    lines.append(window(3, None, code=0, hit=0, placed=math.nan))
    assert worst(lines) < 1.0


def test_missing_and_garbled_output_fail(tmp_path):
    with pytest.raises(conversions.BenchError):
        conversions.parse(["nothing here\n"])
    with pytest.raises(conversions.BenchError):
        conversions.parse(["window 1 1.9 2.0 2.6 10 19.5 160 4x 1 0\n"])
    with pytest.raises(conversions.BenchError):
        conversions.parse(["window 1 1.9 2.0 2.6 10 19.5 160 4\n"])
    with pytest.raises(conversions.BenchError):
        conversions.parse(["window 1 1.9 2.0 2.6 10 nan 160 4 1 0\n"])
    script = os.path.join(os.path.dirname(__file__), "..", "benches", "conversions.py")
    run = subprocess.run([sys.executable, script, "channel"], capture_output=True, text=True,
                         env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert run.returncode != 0
    (tmp_path / "run.log").write_text("window 0 nan nan nan 10 19.5 160 0 0 0\n")
    run = subprocess.run([sys.executable, script, "channel"], capture_output=True, text=True,
                         env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert run.returncode != 0


def test_start_at_stop_rise_may_miss_and_after_it_must():
    lines = ramp([2, 60, 125])
    lines.append(window(3, 0.5, code=0, hit=0, t_start=160.0 * 3 + 160.0 + 0.1))
    assert worst(lines) < 1.0
    lines = ramp([2, 60, 125])
    lines.append(window(3, 0.3, code=0, hit=0, t_start=160.0 * 3 + 160.0 + 0.5))
    assert worst(lines) < 1.0
    lines = ramp([2, 60, 125])
    lines.append(window(3, 0.3, code=80, hit=1, t_start=160.0 * 3 + 160.0 + 0.5))
    assert worst(lines) == conversions.WRONG
    lines = ramp([2, 60, 125])
    lines.append(window(3, 1.5, code=0, hit=0))
    assert worst(lines) == conversions.WRONG
