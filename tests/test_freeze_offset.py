import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import freeze_offset  # noqa: E402


def window_line(k, code, interval=20.0, hit=1, ovf=0):
    fall = 110.0 + 110.0 * k
    rise = fall + 100.0
    t_ft = rise - interval
    return f"window {k} {t_ft - 0.1} {t_ft} {t_ft + 1.3} {fall} {fall + 7.0} {rise} {code} {hit} {ovf}\n"


def freeze_line(k, late, en):
    rise = 210.0 + 110.0 * k
    return f"freeze {k} {rise} {rise + late} {rise + en}\n"


def deck_output(codes=(230, 231), late=(7.2, 7.3), en=(7.35, 7.45)):
    return ([window_line(k, c) for k, c in enumerate(codes)] +
            [freeze_line(k, a, b) for k, (a, b) in enumerate(zip(late, en))])


# DECK OUTPUT
def test_windows_read_codes_and_delays():
    windows = freeze_offset.windows_of(deck_output())
    assert [w["code"] for w in windows] == [230, 231]
    assert windows[0]["stop_late_ns"] == pytest.approx(7.2)
    assert windows[1]["en_fall_ns"] == pytest.approx(7.45)
    assert windows[0]["interval_ns"] == pytest.approx(20.0)
    assert windows[0]["disc_ns"] == pytest.approx(1.3)


def test_edge_before_stop_fails():
    # A failed measure keeps the last window's value, which lies before this window's STOP.
    lines = deck_output()[:3] + ["freeze 1 320.0 217.2 217.35\n"]
    with pytest.raises(freeze_offset.BenchError):
        freeze_offset.windows_of(lines)


def test_window_with_no_hit_fails():
    lines = deck_output()
    lines[1] = window_line(1, 0, hit=0)
    with pytest.raises(freeze_offset.BenchError):
        freeze_offset.windows_of(lines)


def test_overflowed_window_fails():
    lines = deck_output()
    lines[0] = window_line(0, 1151, ovf=1)
    with pytest.raises(freeze_offset.BenchError):
        freeze_offset.windows_of(lines)


@pytest.mark.parametrize("lines", [
    deck_output()[:3],
    deck_output()[1:],
    deck_output() + [freeze_line(1, 7.2, 7.3)],
    deck_output()[:3] + ["freeze 1 320.0 327.3\n"],
    deck_output()[:3] + ["freeze 1 320.0 327.3 nan_x\n"],
    [],
])
def test_missing_or_garbled_output_fails(lines):
    with pytest.raises((freeze_offset.BenchError, freeze_offset.conversions.BenchError)):
        freeze_offset.windows_of(lines)


def test_post_writes_its_record(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text("".join(deck_output()))
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", "1.79"),
                        ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(name, value)
    freeze_offset.post()
    record = json.loads((tmp_path / freeze_offset.RECORD).read_text())
    assert record["vdd"] == 1.79 and record["temp"] == 27
    assert "code = 230.5000" in capsys.readouterr().out


def test_post_without_simulator_output_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(freeze_offset.BenchError):
        freeze_offset.post()


# COEFFICIENTS
def record(vdd, temp, code, late):
    window = dict(code=code, stop_late_ns=late, en_fall_ns=late + 0.15, disc_ns=1.3, interval_ns=20.0)
    return dict(corner="tt", vdd=vdd, temp=temp, windows=[window] * 2)


def test_coefficients_of_known_runs():
    supply = [record(1.79, 27, 232, 7.30), record(1.81, 27, 230, 7.11)]
    temperature = [record(1.8, 0, 228, 6.90), record(1.8, 27, 231, 7.20), record(1.8, 70, 235, 7.60)]
    c = freeze_offset.coefficients(supply, temperature)
    assert c["lsb_per_mv"] == pytest.approx(-0.1)
    assert c["stop_late_ps_per_mv"] == pytest.approx(-9.5)
    assert c["lsb_per_10c"] == pytest.approx(1.0)
    assert c["stop_late_ps_per_10c"] == pytest.approx(100.0)


def test_coefficients_do_not_depend_on_the_order():
    supply = [record(1.79, 27, 232, 7.30), record(1.81, 27, 230, 7.11)]
    temperature = [record(1.8, 0, 228, 6.90), record(1.8, 70, 235, 7.60)]
    forward = freeze_offset.coefficients(supply, temperature)
    assert freeze_offset.coefficients(supply[::-1], temperature[::-1]) == forward


@pytest.mark.parametrize("supply, temperature", [
    ([record(1.79, 27, 232, 7.3)], [record(1.8, 0, 228, 6.9), record(1.8, 70, 235, 7.6)]),
    ([record(1.79, 27, 232, 7.3), record(1.79, 27, 232, 7.3)], [record(1.8, 0, 228, 6.9), record(1.8, 70, 235, 7.6)]),
    ([record(1.79, 27, 232, 7.3), record(1.81, 27, 230, 7.1)], [record(1.8, 0, 228, 6.9)]),
    ([record(1.79, 27, 232, 7.3), record(1.81, 27, 230, 7.1)], [record(1.8, 0, 228, 6.9), record(1.8, 0, 235, 7.6)]),
])
def test_incomplete_sweep_fails(supply, temperature):
    with pytest.raises(freeze_offset.BenchError):
        freeze_offset.coefficients(supply, temperature)


def test_table_reports_a_missing_corner(tmp_path):
    for name, vdd, temp in (("tt.supply/a", 1.79, 27), ("tt.supply/b", 1.81, 27), ("tt.temperature/a", 1.8, 0),
                            ("tt.temperature/b", 1.8, 70)):
        folder = tmp_path / name
        folder.mkdir(parents=True)
        (folder / freeze_offset.RECORD).write_text(json.dumps(record(vdd, temp, 230, 7.2)))
    text, failed = freeze_offset.table(str(tmp_path), ["tt", "ss_cold"])
    assert "tt: +0.000 LSB/mV" in text
    assert len(failed) == 1 and failed[0].startswith("ss_cold")
