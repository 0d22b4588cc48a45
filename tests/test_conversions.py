import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import conversions  # noqa: E402

LSB_NS = 0.12


def window(k, interval, code=None, hit=1, ovf=0, t_ft=None):
    fall = 10.0 + 160.0 * k
    rise = fall + 150.0
    if t_ft is None:
        t_ft = rise - interval if interval is not None else math.nan
    if code is None:
        code = min(int(interval / LSB_NS), 1151) if hit else 0
    return f"window {k} {t_ft} {fall} {rise} {code} {hit} {ovf}\n"


def ramp(intervals):
    return [window(k, x) for k, x in enumerate(intervals)]


def worst(lines):
    result, _ = conversions.errors(conversions.parse(lines))
    return max(e for _, e in result)


def test_ideal_converter_has_under_one_lsb():
    assert worst(ramp([2, 17.3, 45, 69.1, 100, 130])) < 1.0


def test_known_outlier_is_reported():
    lines = ramp([2, 17.3, 45, 69.1, 100, 130])
    lines[3] = window(3, 69.1, code=int(69.1 / LSB_NS) + 4)
    assert worst(lines) == pytest.approx(4, abs=0.6)


def test_worst_is_taken_in_both_orders():
    base = [2, 30, 60, 90, 130]
    a = ramp(base)
    a[1] = window(1, 30, code=int(30 / LSB_NS) + 2)
    a[3] = window(3, 90, code=int(90 / LSB_NS) - 5)
    b = ramp(base)
    b[1] = window(1, 30, code=int(30 / LSB_NS) - 5)
    b[3] = window(3, 90, code=int(90 / LSB_NS) + 2)
    assert worst(a) == pytest.approx(5, abs=0.6)
    assert worst(b) == pytest.approx(5, abs=0.6)


def test_half_slope_code_is_caught():
    lines = ramp([2, 30, 60, 90, 130])
    lines[2] = window(2, 60, code=int(60 / LSB_NS / 2))
    assert worst(lines) > 200


def test_swapped_edges_fail():
    lines = [window(k, x, code=1151 - int(x / LSB_NS)) for k, x in enumerate([2, 60, 130])]
    with pytest.raises(conversions.BenchError):
        worst(lines)


def test_wrong_hit_and_overflow_count_full_scale():
    lines = ramp([2, 60, 130])
    lines.append(window(3, None, code=0, hit=1))
    assert worst(lines) == conversions.WRONG
    lines = ramp([2, 60, 130])
    lines.append(window(3, 145, code=1151, ovf=0))
    assert worst(lines) == conversions.WRONG
    lines = ramp([2, 60, 130])
    lines.append(window(3, 145, code=1151, ovf=1))
    assert worst(lines) < 1.0


def test_start_in_rearm_guard_may_miss():
    lines = ramp([2, 60, 130])
    lines.append(window(3, 149.8, code=0, hit=0))
    assert worst(lines) < 1.0


def test_missing_and_garbled_output_fail(tmp_path):
    with pytest.raises(conversions.BenchError):
        conversions.parse(["nothing here\n"])
    with pytest.raises(conversions.BenchError):
        conversions.parse(["window 1 2.0 10 160 4x 1 0\n"])
    with pytest.raises(conversions.BenchError):
        conversions.parse(["window 1 2.0 10 160 4\n"])
    script = os.path.join(os.path.dirname(__file__), "..", "benches", "conversions.py")
    run = subprocess.run([sys.executable, script, "channel"], capture_output=True, text=True,
                         env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert run.returncode != 0
    (tmp_path / "run.log").write_text("window 0 nan 10 160 0 0 0\n")
    run = subprocess.run([sys.executable, script, "channel"], capture_output=True, text=True,
                         env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert run.returncode != 0
