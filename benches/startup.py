"""Settling time of the starve bias after the supply ramp and after sleep, from startup.sp.

startup.sp writes one table a trim code with wrdata: time, then v(vdd), v(pu), VBP, X and VREF.
VBP has settled once X stays within 20 mV of VREF and VBP within 1% of its final value, the
mean over the last 20 ns before the next event. The time is counted from the end of the supply
ramp and from PU rising after sleep.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import tables  # noqa: E402

CODES = (0, 31)
NODES = ("vdd", "pu", "xring.vbp", "xring.xstarve.x", "xring.xstarve.vref")
RAMP_END = 110e-9
SLEEP = (1e-6, 4e-6)          # PU low, between the 50% points
END = 4.6e-6
X_WINDOW = 0.02
VBP_WINDOW = 0.01
FINAL_SPAN = 20e-9            # the final value is the mean over this span before the window's end
QUIET = 200e-9                # a window must end with this long settled, else the loop never settled
GUARD = 10e-9                 # the ramp's window closes this long before PU starts to fall
SLEEP_VBP = 0.01              # VBP may sit this far under VDD at the end of sleep
PU_TOLERANCE = 5e-9
CODE_STEP = 0.05              # VBP must settle this much lower at code 31 than at code 0


BenchError = tables.TableError


# TABLES
def read_table(path):
    """Columns of one wrdata table by node name, time first, reaching the end of the run."""
    table = tables.read_columns(path, NODES, min_rows=100, strictly_rising=True)
    if table["time"][-1] < END * 0.999:
        raise BenchError(f"{path}: ends at {table['time'][-1] * 1e6:.3f} us, before {END * 1e6:.1f} us")
    return table


crossings = tables.crossings


# SETTLING
def settle_time(table, start, stop):
    """Time from start until VBP and X stay inside their windows up to stop."""
    time = table["time"]
    window = (time >= start) & (time <= stop)
    last = window & (time >= stop - FINAL_SPAN)
    if np.count_nonzero(window) < 10 or not np.any(last):
        raise BenchError(f"too few points between {start * 1e9:.0f} ns and {stop * 1e9:.0f} ns")
    final = float(np.mean(table["xring.vbp"][last]))
    if not final > 0:
        raise BenchError(f"VBP ends at {final:.3f} V before {stop * 1e9:.0f} ns")
    off = (np.abs(table["xring.vbp"] / final - 1) > VBP_WINDOW) \
        | (np.abs(table["xring.xstarve.x"] - table["xring.xstarve.vref"]) > X_WINDOW)
    bad = np.nonzero(window & off)[0]
    if not len(bad):
        return 0.0, final
    after = bad[-1] + 1
    if after >= len(time) or time[after] > stop - QUIET:
        raise BenchError(f"VBP or X is still outside its window {QUIET * 1e9:.0f} ns before "
                         f"{stop * 1e9:.0f} ns, so the loop did not settle")
    return float(time[after] - start), final


def figures_of(table):
    """Settling after the ramp and after sleep, and VBP under VDD at the end of sleep."""
    time, vdd = table["time"], table["vdd"]
    level = float(np.median(vdd[time > RAMP_END]))
    if not level > 1.0 or np.any(np.abs(vdd[time > RAMP_END] - level) > 1e-3):
        raise BenchError("VDD is not flat after the ramp")
    falls = crossings(time, table["pu"], level / 2, -1)
    rises = crossings(time, table["pu"], level / 2, 1)
    rises = rises[rises > RAMP_END]
    if len(falls) != 1 or len(rises) != 1 or abs(falls[0] - SLEEP[0]) > PU_TOLERANCE \
            or abs(rises[0] - SLEEP[1]) > PU_TOLERANCE:
        raise BenchError(f"PU falls at {falls * 1e6} us and rises at {rises * 1e6} us, "
                         f"not once at {SLEEP[0] * 1e6:.0f} and {SLEEP[1] * 1e6:.0f} us")
    ramp, _ = settle_time(table, RAMP_END, falls[0] - GUARD)
    wake, final = settle_time(table, rises[0], END)
    asleep = (time > rises[0] - 100e-9) & (time < rises[0] - 10e-9)
    sleep_mv = 1e3 * float(np.max(vdd[asleep] - table["xring.vbp"][asleep]))
    if sleep_mv > 1e3 * SLEEP_VBP:
        raise BenchError(f"VBP sits {sleep_mv:.1f} mV under VDD at the end of sleep")
    return ramp, wake, sleep_mv, final


def figures(folder):
    result = {}
    worst = 0.0
    finals = []
    for code in CODES:
        ramp, wake, sleep_mv, final = figures_of(read_table(os.path.join(folder, f"startup_{code}.txt")))
        finals.append(final)
        result[f"ramp_settle_ns_code{code}"] = ramp * 1e9
        result[f"wake_settle_ns_code{code}"] = wake * 1e9
        result[f"sleep_vbp_mv_code{code}"] = sleep_mv
        worst = max(worst, ramp, wake)
    if finals[0] - finals[1] < CODE_STEP:
        raise BenchError(f"VBP settles at {finals[0]:.3f} V at code {CODES[0]} and {finals[1]:.3f} V at code "
                         f"{CODES[1]}, so the trim code did not reach the DAC")
    result["startup_ns"] = worst * 1e9
    return result


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = figures(folder)
    except BenchError as err:
        raise SystemExit(f"startup: {err}")
    for name, value in result.items():
        print(f"{name} = {value:.2f}")


if __name__ == "__main__":
    main(sys.argv)
