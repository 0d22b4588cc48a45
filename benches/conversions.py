"""Linearity of the whole channel from the conversions a bench deck printed.

The deck prints one line a STOP window:

    window K T_PLACED T_FT T_START T_STOP_FALL T_OPEN T_STOP_RISE CODE HIT OVF

with times in ns: T_PLACED where the deck placed the window's first FT pulse,
T_FT where FT first crossed half the pulse height (nan where there is none
before STOP rises), T_START the first START rise after STOP falls (perhaps in
a later window), T_OPEN the fall of STOP_LATE, where the window opens to a
new START. Whether a window must convert is judged on its START; the interval
is taken from FT to STOP rising. The figure
is the largest distance of a code from the straight line through the end
conversions. A conversion whose HIT or OVF is wrong counts as 1152 LSB, and a
placed pulse that never reaches FT fails the bench.
"""

import math
import os
import sys

FULL_SCALE = 1151
WRONG = 1152.0
REARM_GUARD_NS = 3.0     # a START this soon after the window opens may find the channel unarmed
STOP_BAND_NS = 0.2       # a START this close to STOP rising may convert or not
PLACEMENT_NS = 0.5       # a placed pulse must cross on FT this close to its place
OVF_BAND = 1.5           # codes next to full scale may read either way


class BenchError(Exception):
    pass


def parse(lines):
    windows = []
    for line in lines:
        fields = line.split()
        if not fields or fields[0] != "window":
            continue
        if len(fields) != 11:
            raise BenchError(f"garbled window line: {line.strip()!r}")
        try:
            k = int(fields[1])
            t_placed, t_ft, t_start, t_fall, t_open, t_rise = (float(v) for v in fields[2:8])
            code, hit, ovf = (int(round(float(v))) for v in fields[8:11])
        except ValueError as err:
            raise BenchError(f"garbled window line: {line.strip()!r}") from err
        if any(math.isnan(t) for t in (t_fall, t_open, t_rise)) or not t_fall <= t_open < t_rise:
            raise BenchError(f"window {k}: STOP edges missing or out of order")
        if not math.isnan(t_placed) and not abs(t_ft - t_placed) <= PLACEMENT_NS:
            raise BenchError(f"window {k}: the FT pulse placed at {t_placed:g} ns did not cross on FT "
                             f"within {PLACEMENT_NS} ns (crossing at {t_ft:g} ns)")
        if hit not in (0, 1) or ovf not in (0, 1) or not 0 <= code <= FULL_SCALE:
            raise BenchError(f"window {k}: output out of range: {line.strip()!r}")
        windows.append(dict(k=k, t_ft=t_ft, t_start=t_start, t_fall=t_fall, t_open=t_open,
                            t_rise=t_rise, code=code, hit=hit, ovf=ovf))
    if not windows:
        raise BenchError("no window lines in the bench output")
    return windows


def expected_hit(w):
    """1, 0, or None where either is correct."""
    start = w["t_start"]
    if math.isnan(start) or start < w["t_open"] or start > w["t_rise"] + STOP_BAND_NS:
        return 0
    if start - w["t_open"] < REARM_GUARD_NS or start > w["t_rise"] - STOP_BAND_NS:
        return None
    if math.isnan(w["t_ft"]):
        raise BenchError(f"window {w['k']}: START at {start:g} ns with no FT pulse before it")
    return 1


def end_point_line(windows):
    points = [(w["t_rise"] - w["t_ft"], w["code"]) for w in windows
              if w["hit"] and not w["ovf"] and expected_hit(w) is not None
              and w["code"] < FULL_SCALE - OVF_BAND]
    if len(points) < 2:
        raise BenchError("fewer than two in-range conversions to draw the end-point line")
    (x1, c1), (x2, c2) = min(points), max(points)
    if not x2 > x1 or not c2 > c1:
        raise BenchError(f"codes do not rise with the interval ({x1:g} ns: {c1}, {x2:g} ns: {c2})")
    slope = (c2 - c1) / (x2 - x1)
    return (lambda x: c1 + (x - x1) * slope), slope


def errors(windows):
    """Distance of every conversion from the end-point line, in LSB."""
    line, slope = end_point_line(windows)
    result = []
    for w in windows:
        want = expected_hit(w)
        if want is not None and w["hit"] != want:
            result.append((w["k"], WRONG))
            continue
        if not w["hit"]:
            result.append((w["k"], 0.0 if w["code"] == 0 and not w["ovf"] else WRONG))
            continue
        if math.isnan(w["t_ft"]):
            result.append((w["k"], WRONG))
            continue
        ideal = line(w["t_rise"] - w["t_ft"])
        if w["ovf"]:
            ok = w["code"] == FULL_SCALE and ideal > FULL_SCALE + 0.5 - OVF_BAND
            result.append((w["k"], 0.0 if ok else WRONG))
        elif ideal > FULL_SCALE + 0.5 + OVF_BAND:
            result.append((w["k"], WRONG))
        else:
            result.append((w["k"], abs(w["code"] - ideal)))
    return result, slope


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: conversions.py BENCH")
    log = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    if not os.path.exists(log):
        raise SystemExit(f"{argv[1]}: no simulator output at {log}")
    with open(log) as f:
        try:
            windows = parse(f)
            result, slope = errors(windows)
        except BenchError as err:
            raise SystemExit(f"{argv[1]}: {err}")
    for k, e in result:
        print(f"window {k}: {e:.2f} LSB")
    print(f"conversions = {len(result)}")
    print(f"lsb_ps = {1000.0 / slope:.2f}")
    print(f"max_error_lsb = {max(e for _, e in result):.3f}")


if __name__ == "__main__":
    main(sys.argv)
