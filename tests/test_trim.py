import os
import random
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


# BINARY SEARCH REFERENCE
def production(times, target=TARGET):
    """The code of the plain binary search and nearer-neighbour step, on a whole table."""
    code = 0
    for bit in (16, 8, 4, 2, 1):
        if times[code | bit] >= target:
            code |= bit
    candidates = [code] + ([code + 1] if code < 31 else [])
    return min(candidates, key=lambda c: abs(times[c] - target))


def power_law(answer, scale=1.0, exponent=search.EXPONENT, offset=31):
    """Times that fall as (offset + code) ** -exponent and cross the target just past the answer."""
    anchor = TARGET * scale / ((offset + answer + 0.3) ** -exponent)
    return {code: anchor * (offset + code) ** -exponent for code in range(32)}


def counted(times):
    calls = []
    result = search.trim(lambda code: calls.append(code) or times[code])
    return result, calls


@pytest.mark.parametrize("answer", range(32))
@pytest.mark.parametrize("exponent, offset", [(0.85, 31), (1.1, 31), (0.6, 31), (1.5, 31), (1.0, 5), (1.3, 80)])
def test_interpolated_search_matches_the_binary_search(answer, exponent, offset):
    times = power_law(answer, exponent=exponent, offset=offset)
    try:
        expected = production(times)
    except KeyError:
        pytest.skip("outside the range")
    if abs(times[expected] / TARGET - 1) > search.SANITY:
        with pytest.raises(search.TrimError):
            search.trim(times.__getitem__)
        return
    result, calls = counted(times)
    assert result.code == expected
    assert result.code in calls
    assert result.high_time == times[result.code]
    assert len(calls) == len(set(calls))


@pytest.mark.parametrize("answer", [0, 8, 9, 12, 20, 30, 31])
def test_interpolated_search_times_few_codes_on_the_nominal_law(answer):
    result, calls = counted(power_law(answer))
    assert result.code == answer
    assert len(calls) <= 4


def test_known_codes_are_timed():
    # Nominal law crossing the target at 12.3: code 8 first, then the prediction 12 and its neighbour.
    result, calls = counted(power_law(12))
    assert result.code == 12
    assert calls == [8, 12, 13]


def test_nominal_code_and_its_neighbour_are_enough():
    result, calls = counted(power_law(8))
    assert result.code == 8
    assert calls == [8, 9]


def test_random_falling_tables_match_the_binary_search():
    generator = random.Random(1)
    for _ in range(2000):
        steps = [generator.uniform(0.001, 0.06) for _ in range(31)]
        start = TARGET * generator.uniform(0.9, 2.5)
        times = {0: start}
        for code, step in enumerate(steps, 1):
            times[code] = times[code - 1] * (1 - step)
        expected = production(times)
        if abs(times[expected] / TARGET - 1) > search.SANITY and expected not in (0, 31):
            continue
        result, calls = counted(times)
        assert result.code == expected
        assert len(calls) <= 8


@pytest.mark.parametrize("factor", [2, 0.5])
def test_interpolated_search_rejects_a_factor_of_two(factor):
    times = power_law(12)
    _, calls = None, []
    with pytest.raises(search.TrimError):
        search.trim(lambda code: calls.append(code) or factor * times[code])
    assert len(calls) <= 6


def test_factor_of_two_range_ends_at_the_slow_end():
    # A ring twice too slow at every code: the search ends on code 31, far off, and rejects it.
    times = {code: 2 * TARGET * (1 - 0.01) ** code for code in range(32)}
    calls = []
    with pytest.raises(search.TrimError, match="code 31"):
        search.trim(lambda code: calls.append(code) or times[code])
    assert 31 in calls and len(calls) <= 4


@pytest.mark.parametrize("swap", [(8, 9), (7, 8), (9, 10), (15, 16), (16, 17)])
def test_garbled_order_falls_back_to_the_binary_search(swap):
    times = power_law(8)
    times[swap[0]], times[swap[1]] = times[swap[1]], times[swap[0]]
    calls = []
    try:
        result = search.trim(lambda code: calls.append(code) or times[code]).code
    except search.TrimError:
        result = None
    assert result == search_with_binary_only(times)
    assert search.FIRST in calls


def test_garbled_order_seen_by_the_search_times_the_binary_trials():
    times = power_law(8)
    times[9] = times[8] * 1.01
    calls = []
    result = search.trim(lambda code: calls.append(code) or times[code])
    assert {16, 8, 12, 10, 9} <= set(calls)
    assert result.code == search_with_binary_only(times) == 9


def search_with_binary_only(times):
    """The old production search, sanity checks included, or None where it raised."""
    calls = {}

    def time_of(code):
        calls[code] = times[code]
        return times[code]

    code = search.binary(time_of, TARGET)
    candidates = [code] + ([code + 1] if code < 31 else [])
    best = min(candidates, key=lambda c: abs(time_of(c) - TARGET))
    if len(candidates) == 2 and time_of(code + 1) > time_of(code):
        return None
    error = time_of(best) / TARGET - 1
    short = best in (0, 31) and search.SANITY < abs(error) <= search.SHORT
    if abs(error) > search.SANITY and not short:
        return None
    return best


@pytest.mark.parametrize("value", [float("nan"), -1e-9, 0.0, float("inf")])
def test_garbled_time_is_rejected(value):
    times = power_law(8)
    with pytest.raises(search.TrimError):
        search.trim(lambda code: value if code == search.FIRST else times[code])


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
    assert sum("sky130_fd_sc_hd__buf_2" in line for line in instances) == 2
    assert sum("sky130_fd_sc_hd__buf_8" in line for line in instances) == 2
    for k in range(9):
        assert sum(line.split()[1] == f"Q{k}" and "buf_1" in line for line in instances) == 2
    assert ("XCOUNT" in text) == counter


@pytest.mark.parametrize("counter, edge", [(True, "v(msb)=0.9 fall=1"), (False, "v(q0)=0.9 rise=64")])
def test_deck_stops_on_the_closing_edge(tmp_path, counter, edge):
    import bench
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ms_mgro_stage A B\n.ends\n")
    text = bench.deck("header.spice", str(netlist), 1.8, "count.sp" if counter else None)
    measures = [line for line in text.splitlines() if line.lower().startswith(".meas")]
    assert len(measures) == 1 and measures[0].endswith(edge)
    assert ".option autostop" in text.splitlines()


def test_flat_stretch_of_times_ends_on_the_binary_code():
    times = power_law(20)
    for code in range(21, 32):
        times[code] = times[21] * (1 - 1e-15 * code)
    result, calls = counted(times)
    assert result.code == production(times)
    assert len(calls) <= 8
