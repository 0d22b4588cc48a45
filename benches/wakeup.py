"""Shift of a conversion started 100 ns after PU rises, against a settled one of the same interval.

benches/wakeup.sp writes one table a conversion window with wrdata: a time column and one column
a saved node, headed by the node names. The figure is taken from the channel's pins and the
logic's signals only. A conversion's value is the ring phase at the freeze (EN falling): the
Q0..Q8 crossings counted from START, plus the time since the last one in mean state widths. Its
shift against the FT threshold crossing and STOP splits into the part that START moves and the
part that the ring itself moves.
"""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import tables  # noqa: E402

WINDOWS = ("wake", "settled")
NODES = ("vdd", "ft", "vth", "vcm", "xdut.inp", "xdut.pb_dac", "stop", "start", "en", "pre", "hit", "ovf") \
    + tuple(f"q{k}" for k in range(9)) + tuple(f"code{k}" for k in range(11))
STATES = 18                   # crossings a ring period, the span of the mean state width
BEFORE_PULSE = 1e-9           # FT baseline and the bias samples, ahead of the pulse's half height
READ_AFTER_STOP = 40e-9       # CODE, HIT and OVF are read this long after STOP rises
NODE_GAP = 0.5                # a node crossing again within this share of nine states is a glitch
WRONG = 1152.0


BenchError = tables.TableError


# TABLES
def read_table(path):
    return tables.read_columns(path, NODES)


crossings = tables.crossings


def first_after(times, after, before=math.inf):
    found = times[(times > after) & (times < before)]
    return float(found[0]) if len(found) else None


def sample(table, node, at):
    time = table["time"]
    if not time[0] <= at <= time[-1]:
        raise BenchError(f"{node} is needed at {at * 1e9:.3f} ns, outside the table")
    return float(np.interp(at, time, table[node]))


# ONE CONVERSION
def conversion(table):
    """Edges, ring phase at the freeze, mean state width and outputs of one window."""
    time = table["time"]
    vmid = float(np.median(table["vdd"])) / 2
    ft = table["ft"]

    # FT threshold crossing
    # The threshold is VTH - VCM above the FT level just ahead of the pulse.
    half = (ft[0] + ft.max()) / 2
    pulses = crossings(time, ft, half, 1)
    if len(pulses) != 1 or pulses[0] - BEFORE_PULSE < time[0]:
        raise BenchError(f"{len(pulses)} FT pulses in the window, or one in its first nanosecond")
    t_half = float(pulses[0])
    t_before = t_half - BEFORE_PULSE
    threshold = sample(table, "vth", t_before) - sample(table, "vcm", t_before)
    base = sample(table, "ft", t_before)
    if not 0 < 2 * threshold < ft.max() - base:
        raise BenchError(f"threshold {threshold * 1e3:.1f} mV is not inside the FT pulse")
    t_ft = first_after(crossings(time, ft, base + threshold, 1), t_before)

    # STOP AND OUTPUTS
    t_stop = first_after(crossings(time, table["stop"], vmid, 1), t_ft)
    if t_stop is None:
        raise BenchError("no STOP rise after the FT pulse")
    t_read = t_stop + READ_AFTER_STOP
    code = sum(2 ** k for k in range(11) if sample(table, f"code{k}", t_read) > vmid)
    result = dict(t_before=t_before, t_ft=t_ft, t_stop=t_stop, code=code,
                  hit=int(sample(table, "hit", t_read) > vmid), ovf=int(sample(table, "ovf", t_read) > vmid),
                  t_start=None, t_freeze=None, phase=None, lsb=None)

    # START AND FREEZE
    t_start = first_after(crossings(time, table["start"], vmid, 1), t_ft, t_stop)
    t_freeze = first_after(crossings(time, table["en"], vmid, -1), t_stop, t_read)
    result.update(t_start=t_start, t_freeze=t_freeze)
    if t_start is None or t_freeze is None:
        return result

    # RING PHASE AT THE FREEZE
    # Each state step moves exactly one Q node, so the crossings count the states.
    per_node = []
    for k in range(9):
        found = crossings(time, table[f"q{k}"], vmid)
        if np.any((found > t_before) & (found <= t_start)):
            raise BenchError(f"Q{k} moves between the FT pulse and START")
        per_node.append(found[(found > t_start) & (found <= t_freeze)])
    steps = np.sort(np.concatenate(per_node))
    if len(steps) <= STATES:
        return result
    lsb = (steps[-1] - steps[-1 - STATES]) / STATES
    for k, found in enumerate(per_node):
        if len(found) > 1 and np.min(np.diff(found)) < NODE_GAP * 9 * lsb:
            raise BenchError(f"Q{k} crosses twice within {NODE_GAP * 9:.1f} states, so the count is unsure")
    result.update(phase=len(steps) + (t_freeze - steps[-1]) / lsb, lsb=lsb)
    return result


# SHIFT
def shift(wake, settled):
    """START's and the ring's part of the wake-up conversion's shift, and their sum, in LSB.

    A later START reads lower, so its part is minus its delay shift. The ring's part is the phase
    shift with both STARTs moved to the same place against STOP.
    """
    lsb = settled["lsb"]
    start = -((wake["t_start"] - wake["t_ft"]) - (settled["t_start"] - settled["t_ft"])) / lsb
    ring = (wake["phase"] - settled["phase"]) \
        + ((wake["t_start"] - wake["t_stop"]) - (settled["t_start"] - settled["t_stop"])) / lsb
    return start, ring, start + ring


def false_edges(table, before):
    """START rises and PRE falls from PU rising (the table's start) to just ahead of the pulse."""
    time = table["time"]
    vmid = float(np.median(table["vdd"])) / 2
    starts = crossings(time, table["start"], vmid, 1)
    presets = crossings(time, table["pre"], vmid, -1)
    return int(np.sum(starts < before) + np.sum(presets < before))


def figures(wake_table, settled_table):
    wake = conversion(wake_table)
    settled = conversion(settled_table)
    edges = false_edges(wake_table, wake["t_before"])
    result = dict(code_wake=wake["code"], code_settled=settled["code"], false_edges=edges,
                  inp_kick_mv=(sample(wake_table, "xdut.inp", wake["t_before"])
                               - sample(wake_table, "vcm", wake["t_before"])) * 1e3,
                  pbdac_error_mv=(sample(wake_table, "xdut.pb_dac", wake["t_before"])
                                  - sample(settled_table, "xdut.pb_dac", settled["t_before"])) * 1e3)
    notes = []
    for name, c in (("wake", wake), ("settled", settled)):
        if not c["hit"] or c["ovf"]:
            notes.append(f"the {name} conversion reads HIT {c['hit']} OVF {c['ovf']}")
        elif c["t_start"] is None or c["t_freeze"] is None:
            notes.append(f"the {name} conversion has no START before STOP or no freeze after it")
        elif c["phase"] is None:
            notes.append(f"the ring ran less than a period in the {name} conversion")
    if edges:
        notes.append(f"{edges} false edges while waking")
    if notes:
        result["error_lsb"] = WRONG
        return result, notes

    start, ring, total = shift(wake, settled)
    result.update(start_shift_ps=((wake["t_start"] - wake["t_ft"]) - (settled["t_start"] - settled["t_ft"])) * 1e12,
                  lsb_wake_ps=wake["lsb"] * 1e12, lsb_settled_ps=settled["lsb"] * 1e12,
                  phase_wake=wake["phase"], phase_settled=settled["phase"],
                  start_shift_lsb=start, ring_shift_lsb=ring, shift_lsb=total, error_lsb=abs(total))
    return result, notes


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        tables = [read_table(os.path.join(folder, f"wakeup_{name}.txt")) for name in WINDOWS]
        result, notes = figures(*tables)
    except BenchError as err:
        raise SystemExit(f"wakeup: {err}")
    for note in notes:
        print(f"wakeup: {note}, so the error counts as full scale")
    for name, value in result.items():
        if isinstance(value, float):
            print(f"{name} = {value:.2f}" if name.endswith("_ps") else f"{name} = {value:.3f}")
        else:
            print(f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv)
