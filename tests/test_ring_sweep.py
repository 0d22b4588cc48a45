import os
import re
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import ring_sweep  # noqa: E402

# Q8..Q0 of each fine state, as rtl/ms_decode.sv tabulates them
RTL_PATTERNS = ["010101011", "010101001", "010101101", "010100101", "010110101", "010010101",
                "011010101", "001010101", "101010101", "101010100", "101010110", "101010010",
                "101011010", "101001010", "101101010", "100101010", "110101010", "010101010"]
VDD = 1.8


def q_pattern(text):
    """Q0..Q8 from a Q8..Q0 string."""
    return tuple(int(bit) for bit in reversed(text))


# DECODE
def test_every_state_decodes_to_itself():
    for n in range(18):
        assert ring_sweep.nearest_state(q_pattern(RTL_PATTERNS[n])) == (n, 0)


def test_bit_order_matches_the_rtl():
    assert ring_sweep.nearest_state(q_pattern("010101011"))[0] == 0
    assert ring_sweep.nearest_state(q_pattern("110101010"))[0] == 16


def test_off_table_pattern_takes_the_nearest_and_lowest_state():
    assert ring_sweep.nearest_state(q_pattern("010101111")) == (0, 1)
    assert ring_sweep.nearest_state(q_pattern("000000000"))[0] == 1


def test_garbled_pattern_is_rejected():
    with pytest.raises(ring_sweep.SweepError):
        ring_sweep.nearest_state((0, 1, 2, 0, 1, 0, 1, 0, 1))


# WIDTHS
def test_even_sweep_has_unit_widths():
    codes = [(5 + k // 4) % 18 for k in range(72)]
    widths, disorder = ring_sweep.code_widths(codes)
    assert widths == [1.0] * 18
    assert disorder == []


def test_known_widths():
    counts = [4] * 18
    counts[3], counts[4], counts[11], counts[12] = 6, 2, 1, 7
    codes = [n for n in range(18) for _ in range(counts[n])]
    widths, disorder = ring_sweep.code_widths(codes)
    assert widths[3] == 1.5 and widths[4] == 0.5 and widths[11] == 0.25 and widths[12] == 1.75
    assert sum(widths) == 18
    assert disorder == []


def test_code_read_out_of_order_is_reported():
    codes = [k // 4 for k in range(72)]
    codes[30] = 5
    _, disorder = ring_sweep.code_widths(codes)
    assert disorder


def test_half_period_sweep_is_rejected():
    with pytest.raises(ring_sweep.SweepError):
        ring_sweep.code_widths([k // 2 for k in range(36)])


# SIGNALS
def ideal_ring(cycles, widths_ps, delay_ps=0.0):
    """Q and node waveforms of an ideal ring with the given state widths, frozen delay_ps after EN mid-rail."""
    t = np.arange(0, cycles[-1]["rearm"] + 1e-9, 1e-12)
    ends = np.cumsum(widths_ps) * 1e-12
    state = np.zeros(len(t), dtype=int)
    en = [(0, VDD)]
    for c in cycles:
        live = (t >= c["start"]) & (t < c["rearm"])
        elapsed = np.minimum(t[live], c["freeze"] + 10e-12 + delay_ps * 1e-12) - c["start"]
        state[live] = np.searchsorted(ends, elapsed % ends[-1], side="right")
        en += [(c["freeze"], VDD), (c["freeze"] + 20e-12, 0), (c["rearm"], 0), (c["rearm"] + 20e-12, VDD)]
    q = np.array(ring_sweep.STATES)[state].T * VDD
    signals = {"time": t, "v(en)": np.interp(t, *zip(*en))}
    for k in range(9):
        signals[f"v(q{k})"] = q[k]
        signals[f"v(xring.n{k})"] = q[k]
    return signals


def cycles_of(first, steps):
    return [c for c in ring_sweep.schedule() if first <= c["k"] < first + steps]


def test_ideal_ring_reads_its_fine_codes():
    cycles = cycles_of(0, 12)
    results = ring_sweep.analyse(ideal_ring(cycles, [120] * 18), cycles, VDD)
    assert [r["code"] for r in results] == [0] * 4 + [1] * 4 + [2] * 4
    assert all(r["distance"] == 0 for r in results)
    assert ring_sweep.ring_period(results) == pytest.approx(2.16e-9, rel=1e-3)


def test_wide_state_is_measured():
    widths = [120] * 18
    widths[0], widths[1] = 150, 90
    cycles = cycles_of(0, 8)
    codes = [r["code"] for r in ring_sweep.analyse(ideal_ring(cycles, widths), cycles, VDD)]
    assert codes == [0] * 5 + [1] * 3


def test_movement_is_counted_after_the_falling_edge_only():
    cycles = cycles_of(0, 4)
    frozen = ring_sweep.analyse(ideal_ring(cycles, [120] * 18), cycles, VDD)
    assert max(r["movement"] for r in frozen) == 0
    assert max(r["last_crossing"] for r in frozen) == 0

    late = ring_sweep.analyse(ideal_ring(cycles, [120] * 18, delay_ps=250), cycles, VDD)
    assert all(r["movement"] == pytest.approx(VDD) for r in late)
    assert all(130e-12 < r["last_crossing"] <= 250e-12 for r in late)


def test_dead_ring_fails():
    cycles = cycles_of(0, 2)
    signals = ideal_ring(cycles, [120] * 18)
    for k in range(9):
        signals[f"v(q{k})"] = np.full_like(signals["time"], VDD * ring_sweep.STATES[0][k])
    with pytest.raises(ring_sweep.SweepError):
        ring_sweep.analyse(signals, cycles, VDD)


def test_missing_node_fails():
    cycles = cycles_of(0, 2)
    signals = ideal_ring(cycles, [120] * 18)
    del signals["v(xring.n4)"]
    with pytest.raises(ring_sweep.SweepError):
        ring_sweep.analyse(signals, cycles, VDD)


def test_short_run_fails():
    cycles = cycles_of(0, 2)
    signals = ideal_ring(cycles, [120] * 18)
    keep = signals["time"] < cycles[-1]["freeze"]
    with pytest.raises(ring_sweep.SweepError):
        ring_sweep.analyse({name: v[keep] for name, v in signals.items()}, cycles, VDD)


# RAW FILE
def raw_file(path, names, table, points=None):
    header = ["Title: test", "Date: now", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(table) if points is None else points}",
              "Variables:"]
    header += [f"\t{i}\t{name}\t{'time' if i == 0 else 'voltage'}" for i, name in enumerate(names)]
    with open(path, "wb") as f:
        f.write(("\n".join(header) + "\nBinary:\n").encode())
        f.write(np.asarray(table, dtype="<f8").tobytes())


def test_raw_file_is_read(tmp_path):
    path = tmp_path / "ok.raw"
    raw_file(path, ["time", "v(en)"], [[0, 1.8], [1e-9, 0.9], [2e-9, 0]])
    signals = ring_sweep.read_raw(path)
    assert list(signals["v(en)"]) == [1.8, 0.9, 0]


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(ring_sweep.SweepError):
        ring_sweep.read_raw(tmp_path / "none.raw")


def test_truncated_raw_file_fails(tmp_path):
    path = tmp_path / "short.raw"
    raw_file(path, ["time", "v(en)"], [[0, 1.8], [1e-9, 0.9]], points=3)
    with pytest.raises(ring_sweep.SweepError):
        ring_sweep.read_raw(path)


def test_text_in_place_of_raw_fails(tmp_path):
    path = tmp_path / "text.raw"
    path.write_text("Error: no such vector\n")
    with pytest.raises(ring_sweep.SweepError):
        ring_sweep.read_raw(path)


def test_nan_in_raw_file_fails(tmp_path):
    path = tmp_path / "nan.raw"
    raw_file(path, ["time", "v(en)"], [[0, 1.8], [1e-9, float("nan")], [2e-9, 0]])
    with pytest.raises(ring_sweep.SweepError):
        ring_sweep.read_raw(path)


# CONVERSION CODE
def count_bits(value):
    return tuple((value >> k) & 1 for k in range(6))


def test_mid_period_state_reads_the_count_as_it_stands():
    pattern = q_pattern(RTL_PATTERNS[8])
    assert ring_sweep.conversion_code(pattern, count_bits(37), 0, 0) == (18 * 37 + 8, False, 0)
    assert ring_sweep.conversion_code(pattern, count_bits(37), 0, 1) == (18 * 37 + 8, False, 0)


def test_count_bits_are_read_lowest_first():
    pattern = q_pattern(RTL_PATTERNS[6])
    assert ring_sweep.conversion_code(pattern, (1, 0, 0, 0, 0, 0), 0, 1)[0] == 18 + 6
    assert ring_sweep.conversion_code(pattern, (0, 0, 0, 0, 0, 1), 0, 0)[0] == 18 * 32 + 6


def test_missed_q0_rise_is_added_near_the_rise():
    pattern = q_pattern(RTL_PATTERNS[2])
    assert ring_sweep.conversion_code(pattern, count_bits(10), 0, 0)[0] == 18 * 10 + 2
    assert ring_sweep.conversion_code(pattern, count_bits(10), 0, 1)[0] == 18 * 11 + 2


def test_early_q0_rise_is_taken_back_late_in_the_period():
    pattern = q_pattern(RTL_PATTERNS[15])
    assert ring_sweep.conversion_code(pattern, count_bits(11), 0, 0)[0] == 18 * 11 + 15
    assert ring_sweep.conversion_code(pattern, count_bits(11), 0, 1)[0] == 18 * 10 + 15
    assert ring_sweep.conversion_code(pattern, count_bits(0), 0, 1)[0] == 15


def test_overflow_reads_full_scale():
    early = q_pattern(RTL_PATTERNS[1])
    assert ring_sweep.conversion_code(early, count_bits(63), 0, 1) == (18 * 63 + 1, False, 0)
    assert ring_sweep.conversion_code(early, count_bits(63), 0, 0) == (1151, True, 0)
    assert ring_sweep.conversion_code(q_pattern(RTL_PATTERNS[9]), count_bits(0), 1, 0) == (1151, True, 0)


def test_off_table_pattern_reports_its_distance():
    assert ring_sweep.conversion_code(q_pattern("010101111"), count_bits(3), 0, 1)[2] == 1
    assert ring_sweep.conversion_code(q_pattern("000000000"), count_bits(3), 0, 1)[2] > 1


@pytest.mark.parametrize("count, carry, toggle", [
    ((1, 0, 0, 0, 0), 0, 0),
    ((1, 0, 0, 0, 0, 0, 0), 0, 0),
    ((1, 0, 2, 0, 0, 0), 0, 0),
    ((1, 0, 0, 0, 0, 0), None, 0),
    ((1, 0, 0, 0, 0, 0), 0, 0.5),
])
def test_garbled_counter_reading_is_rejected(count, carry, toggle):
    with pytest.raises(ring_sweep.SweepError):
        ring_sweep.conversion_code(q_pattern(RTL_PATTERNS[0]), count, carry, toggle)


def test_conversion_code_matches_the_rtl(tmp_path):
    """Every ring pattern against ms_decode in Icarus, at counts around both ends and a carry."""
    root = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
    cases = [(pattern, count, carry, toggle) for pattern in range(512) for count in (0, 1, 30, 62, 63)
             for carry in (0, 1) for toggle in (0, 1)]
    vectors = tmp_path / "vectors.txt"
    vectors.write_text("".join(f"{p:03x} {c:02x} {carry} {toggle}\n" for p, c, carry, toggle in cases))
    bench = tmp_path / "decode_tb.sv"
    bench.write_text(f"""
module decode_tb;
  logic [8:0] ring; logic [5:0] count; logic carry, toggle;
  logic [4:0] fine; logic [10:0] code; logic overflow;
  int file, status;
  ms_decode dut (.ring(ring), .count(count), .carry(carry), .toggle(toggle),
                 .fine(fine), .code(code), .overflow(overflow));
  initial begin
    file = $fopen("{vectors}", "r");
    while (!$feof(file)) begin
      status = $fscanf(file, "%h %h %b %b\\n", ring, count, carry, toggle);
      if (status == 4) begin #1 $display("%0d %0d", code, overflow); end
    end
    $finish;
  end
endmodule
""")
    image = tmp_path / "decode_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "decode_tb", "-o", str(image), str(bench),
                    os.path.join(root, "rtl", "ms_decode.sv")], check=True)
    lines = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout.split("\n")
    results = [tuple(int(v) for v in line.split()) for line in lines if re.fullmatch(r"\d+ [01]", line.strip())]
    assert len(results) == len(cases)
    for (pattern, count, carry, toggle), (code, overflow) in zip(cases, results):
        bits = tuple((pattern >> k) & 1 for k in range(9))
        assert ring_sweep.conversion_code(bits, count_bits(count), carry, toggle)[:2] == (code, bool(overflow))
