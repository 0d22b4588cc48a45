import os
import re
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "trim"))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import bench  # noqa: E402
import measure  # noqa: E402
import ring_sweep  # noqa: E402

VDD = 1.8
# Q8..Q0 of fine states 3 and 15, as rtl/ms_decode.sv tabulates them
STATE_3 = "010100101"
STATE_15 = "100101010"


def frozen(q_text, count, carry=0, toggle=0, end=25e-9, points=5, high=VDD, low=0.0):
    """Vectors of a frozen run whose last point holds the given state; earlier points differ."""
    time = np.linspace(end - 0.5e-9, end, points)
    bits = [int(b) for b in reversed(q_text)] + [(count >> k) & 1 for k in range(6)] + [carry, toggle]
    signals = {"time": time}
    for name, bit in zip(measure.FROZEN, bits):
        column = np.full(points, low if bit else high)
        column[-1] = high if bit else low
        signals[name] = column
    return signals


# FROZEN STATE
def test_state_is_read_at_the_last_point():
    state = measure.frozen_state(frozen(STATE_3, 37, toggle=1), VDD, 25e-9)
    assert state["pattern"] == tuple(int(b) for b in reversed(STATE_3))
    assert state["count"] == (1, 0, 1, 0, 0, 1)
    assert (state["carry"], state["toggle"]) == (0, 1)
    assert ring_sweep.conversion_code(**state)[0] == 18 * 37 + 3


def test_bits_are_read_against_half_the_supply():
    low = measure.frozen_state(frozen(STATE_3, 63, carry=1, toggle=1, high=0.85), VDD, 25e-9)
    assert low["pattern"] == (0,) * 9 and low["count"] == (0,) * 6 and low["carry"] == 0
    high = measure.frozen_state(frozen(STATE_3, 63, carry=1, toggle=1, high=0.95), VDD, 25e-9)
    assert high["count"] == (1,) * 6 and high["carry"] == 1


def test_run_that_ends_before_the_read_fails():
    with pytest.raises(measure.MeasureError):
        measure.frozen_state(frozen(STATE_3, 5, end=24e-9), VDD, 25e-9)


def test_missing_vector_fails():
    signals = frozen(STATE_3, 5)
    del signals["v(toggle)"]
    with pytest.raises(measure.MeasureError):
        measure.frozen_state(signals, VDD, 25e-9)


def test_nan_at_the_read_fails():
    signals = frozen(STATE_3, 5)
    signals["v(q4)"][-1] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.frozen_state(signals, VDD, 25e-9)


# TRANSFER SLOPE
def test_slope_of_two_conversions():
    assert measure.transfer_slope((20e-9, 180), (130e-9, 1097)) == pytest.approx(110e-9 / 917, rel=1e-12)


def test_slope_does_not_depend_on_the_order():
    a, b = (20e-9, 180), (130e-9, 1097)
    assert measure.transfer_slope(a, b) == measure.transfer_slope(b, a)


@pytest.mark.parametrize("first, second", [
    ((20e-9, 1097), (130e-9, 180)),
    ((20e-9, 500), (130e-9, 500)),
    ((20e-9, 180), (20e-9, 1097)),
])
def test_codes_that_do_not_rise_with_the_run_fail(first, second):
    with pytest.raises(measure.MeasureError):
        measure.transfer_slope(first, second)


# CONVERSIONS IN THE BENCH
class FrozenSession:
    """Stands in for ngspice: every write leaves a raw file of the given frozen state."""

    def __init__(self, work, q_text, count, carry=0, toggle=0):
        self.work = str(work)
        self.state = (q_text, count, carry, toggle)
        self.commands = []

    def run(self, commands):
        self.commands += commands
        stop = next(float(c.split()[2]) for c in commands if c.startswith("tran "))
        name = next(c.split()[1] for c in commands if c.startswith("write "))
        signals = frozen(*self.state, end=stop)
        names = ["time"] + measure.FROZEN
        table = np.column_stack([signals[n] for n in names])
        header = ["Title: test", "Date: now", "Plotname: Transient Analysis", "Flags: real",
                  f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
        header += [f"\t{i}\t{n}\t{'time' if i == 0 else 'voltage'}" for i, n in enumerate(names)]
        with open(os.path.join(self.work, name), "wb") as f:
            f.write(("\n".join(header) + "\nBinary:\n").encode())
            f.write(table.astype("<f8").tobytes())
        return ""


def core(tmp_path, *state):
    result = bench.Core(FrozenSession(tmp_path, *state), VDD)
    result.set_temp(27)
    return result


def test_conversion_gives_the_logic_code(tmp_path):
    assert core(tmp_path, STATE_15, 11, 0, 1).converted(8, 20e-9) == 18 * 10 + 15


def test_conversion_freezes_and_reads_at_the_run_time(tmp_path):
    c = core(tmp_path, STATE_3, 9, 0, 1)
    c.converted(8, 20e-9)
    commands = c.session.commands
    freeze = float(next(x for x in commands if x.startswith("alterparam freeze_at")).split("=")[1])
    stop = float(next(x for x in commands if x.startswith("tran ")).split()[2])
    assert freeze == pytest.approx(bench.ENABLE_AT + 20e-9)
    assert stop == pytest.approx(freeze + bench.READ_AFTER)
    assert commands[-1] == f"alterparam freeze_at={bench.NEVER}"
    assert "alterparam b3=1" in commands and "alterparam b0=0" in commands


def test_pattern_off_every_state_fails_the_bench(tmp_path):
    with pytest.raises(bench.BenchError):
        core(tmp_path, "000000000", 9, 0, 1).converted(8, 20e-9)


def test_overflow_fails_the_bench(tmp_path):
    with pytest.raises(bench.BenchError):
        core(tmp_path, STATE_3, 63, 1, 1).converted(8, 130e-9)


def test_missing_output_fails_the_bench(tmp_path):
    class Silent(FrozenSession):
        def run(self, commands):
            return ""

    c = bench.Core(Silent(tmp_path, STATE_3, 9), VDD)
    c.set_temp(27)
    with pytest.raises(bench.BenchError):
        c.converted(8, 20e-9)


def test_deck_freezes_only_when_asked(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ms_mgro_stage A B\n.ends\n")
    text = bench.deck("header.spice", str(netlist), 1.8, "count.sp")
    assert re.search(rf"^\.param .*\bfreeze_at={bench.NEVER}\b", text, re.M)
    enable = next(line for line in text.splitlines() if line.startswith("VEN "))
    assert enable.endswith("{freeze_at} {vdd} {freeze_at+50e-12} 0)")
    assert bench.NEVER > 1e-6


def test_long_run_stays_inside_the_count():
    assert bench.run_times(2.16e-9) == (20e-9, 130e-9)
    short, long = bench.run_times(1.9e-9)
    assert short == 20e-9 and long == pytest.approx(62 * 1.9e-9)
    assert long < 63 * 1.9e-9
