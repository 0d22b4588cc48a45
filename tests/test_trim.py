import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "trim"))
import measure  # noqa: E402
import search  # noqa: E402

TARGET = search.TARGET


def table(c, side, step=0.025):
    """MSB high times falling with the code, with the target 0.9 of a step past code c.

    side = +1 puts code c above the target (the search approaches from the slow
    side), side = -1 puts it below.
    """
    anchor = TARGET * (1 + side * 0.9 * step)
    return {code: anchor * (1 - step) ** (code - c) for code in range(32)}


@pytest.mark.parametrize("c", [3, 12, 20, 29])
def test_rising_side_keeps_the_next_code(c):
    times = table(c, +1)
    result = search.trim(times.__getitem__)
    assert result.code == c + 1
    assert abs(result.lsb / search.TARGET_LSB - 1) < 0.0125


@pytest.mark.parametrize("c", [3, 12, 20, 29])
def test_falling_side_keeps_the_previous_code(c):
    times = table(c, -1)
    result = search.trim(times.__getitem__)
    assert result.code == c - 1
    assert abs(result.lsb / search.TARGET_LSB - 1) < 0.0125


def test_search_times_at_most_seven_codes():
    calls = []
    times = table(12, +1)
    search.trim(lambda code: calls.append(code) or times[code])
    assert len(calls) <= 7


def test_doubled_time_is_rejected():
    times = table(12, +1)
    with pytest.raises(search.TrimError):
        search.trim(lambda code: 2 * times[code])


def test_halved_time_is_rejected():
    times = table(12, +1)
    with pytest.raises(search.TrimError):
        search.trim(lambda code: times[code] / 2)


@pytest.mark.parametrize("scale, code", [(1.15, 31), (0.85, 0)])
def test_short_range_returns_its_end_code(scale, code):
    times = {c: TARGET * scale * (1 - 0.01) ** (c - code) for c in range(32)}
    result = search.trim(times.__getitem__)
    assert result.short and result.code == code
    assert result.lsb == pytest.approx(search.TARGET_LSB * scale, rel=1e-9)


def test_far_short_range_is_rejected():
    times = {c: TARGET * 1.4 * (1 - 0.01) ** (c - 31) for c in range(32)}
    with pytest.raises(search.TrimError):
        search.trim(times.__getitem__)


def test_time_rising_with_code_is_rejected():
    times = table(12, +1)
    with pytest.raises(search.TrimError):
        search.trim(lambda code: TARGET * TARGET / times[code])


def test_lsb_of_a_trimmed_time():
    assert search.lsb_of(69.12e-9) == pytest.approx(120e-12, rel=1e-9)


def printed(rise, fall):
    return f"msb_rise = {rise}\nmsb_fall = {fall}\n"


def test_high_time_reads_rise_to_fall():
    assert measure.msb_high_time(printed("1.0e-08", "7.912e-08")) == pytest.approx(69.12e-9)


def test_swapped_edges_raise():
    with pytest.raises(measure.MeasureError):
        measure.msb_high_time(printed("7.912e-08", "1.0e-08"))


def test_equal_edges_raise():
    with pytest.raises(measure.MeasureError):
        measure.msb_high_time(printed("1e-08", "1e-08"))


@pytest.mark.parametrize("text", [
    "msb_rise = 1.0e-08\n",
    "",
    "msb_rise = 1.0e-08\nmsb_fall = nan\n",
    "msb_rise = 1.0e-08\nmsb_fall = 7.9e-08x\n",
    "msb_rise = 1.0e-08\nmsb_fall = \n",
    "msb_rise = 1.0e-08\nmsb_fall = 7.9e-08\nmsb_fall = 8.0e-08\n",
    "msb_rise = 1.0e-08\nmsb_fall = 7.9e-08\n meas tran msb_fall when v(msb)=0.9 fall=1 failed!\n",
])
def test_missing_or_garbled_output_raises(text):
    with pytest.raises(measure.MeasureError):
        measure.msb_high_time(text)


def test_q0_span_reads_first_to_last():
    text = "q0_first = 5e-09\nq0_last = 7.412e-08\n"
    assert measure.q0_span(text) == pytest.approx(69.12e-9)


def test_rerun_stop_places_the_second_edge():
    text = "msb_rise = 7.5e-08\n meas tran msb_fall when v(msb)=0.9 fall=1 failed!\n"
    assert measure.rerun_stop(text, "msb_rise", 1.03) == pytest.approx(1.545e-07)


@pytest.mark.parametrize("text", [
    "",
    "msb_rise = \n",
    "msb_rise = 0\n",
    " meas tran msb_rise when v(msb)=0.9 rise=1 failed!\n",
])
def test_rerun_stop_needs_the_first_edge(text):
    with pytest.raises(measure.MeasureError):
        measure.rerun_stop(text, "msb_rise", 1.03)


@pytest.mark.parametrize("counter", [True, False])
def test_deck_has_no_xspice_device(tmp_path, counter):
    import bench
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ms_mgro_stage A B\n.ends\n")
    text = bench.deck("header.spice", str(netlist), 1.8, "count.sp" if counter else None)
    instances = [line for line in text.splitlines() if line and line[0] not in "*.+"]
    assert not [line for line in instances if line[0] in "aA"]
    assert sum("sky130_fd_sc_hd__buf_2" in line for line in instances) == 4
    for k in range(9):
        assert sum(line.split()[1] == f"Q{k}" and "buf_1" in line for line in instances) == 2
    assert ("XCOUNT" in text) == counter
