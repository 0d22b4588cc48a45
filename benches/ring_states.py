"""State widths of the gated ring at the level the logic reads, from the ring bench's tables."""

import glob
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import tables  # noqa: E402

SETTLE = 8e-9          # start transient left out
NODES = 9
STATES = 18
# Edge n of a period is node n mod 9 crossing, rising for even n, from the N0 rise that opens it.
EDGES = [(n % NODES, n % 2 == 0) for n in range(1, STATES + 1)]


class StatesError(RuntimeError):
    pass


# TABLES
def read_table(path, columns):
    """Rows of a wrdata table with a header line, as an array of the given column count."""
    if not os.path.exists(path):
        raise StatesError(f"missing table {path}")
    with open(path) as f:
        lines = f.read().splitlines()
    if len(lines) < 3:
        raise StatesError(f"{path} holds no data")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            values = [float(x) for x in line.split()]
        except ValueError:
            raise StatesError(f"{path}:{number}: not a number row: {line[:60]!r}") from None
        if len(values) != columns:
            raise StatesError(f"{path}:{number}: {len(values)} columns, expected {columns}")
        rows.append(values)
    return np.array(rows)


def crossings(t, v, level, rising):
    return tables.crossings(t, v, level, 1 if rising else -1)


def read_level(t, ramp, out):
    """Node level at which the spare buffer switches, and the supply, from its slow triangle ramp.

    The mean of the ramp at the output's rising and falling crossings cancels the buffer's delay.
    """
    supply = float(ramp.max())
    if supply <= 0:
        raise StatesError("the spare buffer's ramp never rises")
    up = crossings(t, out, supply / 2, rising=True)
    down = crossings(t, out, supply / 2, rising=False)
    if len(up) != 1 or len(down) != 1 or not up[0] < down[0]:
        raise StatesError("the spare buffer does not switch once each way on its ramp")
    levels = np.interp([up[0], down[0]], t, ramp)
    return float(levels.mean()), supply


# WIDTHS
def state_widths(t, nodes, level, start, stop):
    """Mean width of each of the 18 states over every whole period between start and stop.

    Each period opens on an N0 rise. An edge is the first crossing of its node in its direction
    after the previous one's reference, so edges out of order give negative widths.
    """
    rises = {k: crossings(t, nodes[:, k], level, True) for k in range(NODES)}
    falls = {k: crossings(t, nodes[:, k], level, False) for k in range(NODES)}
    opens = rises[0][(rises[0] >= start) & (rises[0] < stop)]
    periods = []
    for t0 in opens:
        edges = [t0]
        last_first_node = t0
        ok = True
        for node, rising in EDGES:
            after = last_first_node if node == 0 else t0
            found = (rises if rising else falls)[node]
            later = found[found > after]
            if len(later) == 0 or later[0] > stop:
                ok = False
                break
            edges.append(later[0])
            if node == 0:
                last_first_node = later[0]
        if ok:
            periods.append(np.diff(edges))
    if not periods:
        raise StatesError("no whole ring period between the settling time and the freeze")
    return np.mean(periods, axis=0), len(periods)


def spread(widths):
    mean = widths.sum() / STATES
    errors = widths / mean - 1
    return 100 * np.max(np.abs(errors)), 100 * errors.max(), 100 * errors.min()


def resume_period(t, nodes, level, resume):
    rises = crossings(t, nodes[:, 0], level, True)
    rises = rises[rises > resume]
    if len(rises) < 3:
        raise StatesError("fewer than two ring periods after the freeze")
    return float(np.mean(np.diff(rises[1:])))


# ONE CODE
def analyse_code(path):
    table = read_table(path, 2 + NODES + 3)
    t, enable, nodes = table[:, 0], table[:, 1], table[:, 2:2 + NODES]
    supply_current, ramp, spare = table[:, 2 + NODES], table[:, 3 + NODES], table[:, 4 + NODES]
    level, supply = read_level(t, ramp, spare)
    falls = crossings(t, enable, supply / 2, rising=False)
    rises = crossings(t, enable, supply / 2, rising=True)
    if len(falls) != 1 or len(rises) != 2:
        raise StatesError(f"{path}: EN does not rise, fall and rise again once each")
    freeze, resume = float(falls[0]), float(rises[1])
    widths, count = state_widths(t, nodes, level, SETTLE, freeze)
    worst, widest, narrowest = spread(widths)
    run = (t > SETTLE) & (t < freeze)
    return dict(level=level, widths=widths, periods=count, period=widths.sum(), worst=worst, widest=widest,
                narrowest=narrowest, resume=resume_period(t, nodes, level, resume),
                supply_current=-float(np.mean(supply_current[run])))


def main(folder):
    paths = sorted(glob.glob(os.path.join(folder, "ring_code*")),
                   key=lambda p: int(re.search(r"code(\d+)", p).group(1)))
    if not paths:
        raise StatesError("no ring_code table")
    worst = 0.0
    for path in paths:
        code = int(re.search(r"code(\d+)", path).group(1))
        r = analyse_code(path)
        worst = max(worst, r["worst"])
        print(f"code {code}: widths_ps " + " ".join(f"{w * 1e12:.1f}" for w in r["widths"]))
        print(f"read_level_code{code}_v = {r['level']:.4f}")
        print(f"period_code{code}_ns = {r['period'] * 1e9:.4f}")
        print(f"state_widest_code{code}_pct = {r['widest']:.2f}")
        print(f"state_narrowest_code{code}_pct = {r['narrowest']:.2f}")
        print(f"resume_period_code{code}_ns = {r['resume'] * 1e9:.4f}")
        print(f"idd_code{code}_ua = {r['supply_current'] * 1e6:.1f}")
    print(f"phase_err_max_pct = {worst:.3f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
    except StatesError as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
