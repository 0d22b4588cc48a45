"""Phase margin of the starve bias loop from loop.sp's two AC current injections.

loop.sp injects an AC current into the replica output X (loop_x_CODE.txt) and then into VBP
(loop_b_CODE.txt), with the loop closed, and writes v(X) and v(VBP) of each run. The four
responses form the impedance matrix Z of the two nodes. Reduced to them, the network has the
admittance matrix Y = Z^-1, and the loop gain around X and VBP is T = -Yxb Ybx / (Yxx Ybb),
which equals -Zxb Zbx / (Zxx Zbb). 1 + T vanishes exactly at the closed loop's poles.
"""

import math
import os
import re
import sys

import numpy as np

CODES = (0, 31)
NODES = ("xring.xstarve.x", "xring.vbp")
X_WINDOW = 0.02               # X must sit this close to VREF, else the loop has not locked
LOW_PHASE = 30                # degrees from zero allowed at the lowest frequency
CODE_STEP = 0.05              # VBP must be this much lower at code 31 than at code 0, else the code never changed


class BenchError(Exception):
    pass


# TABLES
def read_table(path):
    """Frequency and the complex response of each node in one wrdata table."""
    if not os.path.exists(path):
        raise BenchError(f"no table at {path}")
    with open(path) as f:
        header = f.readline().split()
        rows = [line.split() for line in f if line.strip()]
    if not header or header[0] != "frequency":
        raise BenchError(f"{path}: no frequency column in the header")
    names = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name for name in header[1:]]
    if len(names) % 2 or any(names[k] != names[k + 1] for k in range(0, len(names), 2)):
        raise BenchError(f"{path}: columns are not real and imaginary pairs")
    if len(rows) < 10 or any(len(row) != len(header) for row in rows):
        raise BenchError(f"{path}: rows missing or of the wrong length")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as err:
        raise BenchError(f"{path}: garbled number") from err
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path}: a value is not finite or the frequency does not rise")
    table = {names[k]: data[:, k + 1] + 1j * data[:, k + 2] for k in range(0, len(names), 2)}
    missing = [node for node in NODES if node not in table]
    if missing:
        raise BenchError(f"{path}: no column for {', '.join(missing)}")
    return data[:, 0], table


def loop_gain(into_x, into_b):
    """T from the responses to a current into X and to a current into VBP."""
    zxx, zbx = into_x[NODES[0]], into_x[NODES[1]]
    zxb, zbb = into_b[NODES[0]], into_b[NODES[1]]
    return -zxb * zbx / (zxx * zbb)


# MARGINS
def margins(freq, gain):
    """DC gain (dB), first unity-gain frequency (Hz) and the worst phase margin (degrees).

    The margin is 180 degrees plus the phase at every crossing of unity, and the smallest counts.
    """
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise BenchError(f"loop gain {magnitude[0]:.3g} at {freq[0]:.3g} Hz, not above unity")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > LOW_PHASE:
        raise BenchError(f"loop phase {phase[0]:.1f} degrees at {freq[0]:.3g} Hz, so not negative feedback")
    level = np.log(magnitude)
    k = np.nonzero(np.sign(level[1:]) != np.sign(level[:-1]))[0]
    if not len(k):
        raise BenchError(f"the loop gain never falls to unity below {freq[-1]:.3g} Hz")
    share = level[k] / (level[k] - level[k + 1])
    crossing = np.exp(np.log(freq[k]) + share * (np.log(freq[k + 1]) - np.log(freq[k])))
    margin = 180 + phase[k] + share * (phase[k + 1] - phase[k])
    return 20 * math.log10(magnitude[0]), float(crossing[0]), float(np.min(margin))


def operating_points(log_path):
    """X, VREF and VBP in mV of each code, from the deck's echo lines."""
    if not os.path.exists(log_path):
        raise BenchError(f"no log at {log_path}")
    with open(log_path, errors="replace") as f:
        text = f.read()
    found = {}
    for m in re.finditer(r"^loop op code (\d+): x (\S+) vref (\S+) vbp (\S+)\s*$", text, re.M):
        try:
            found[int(m.group(1))] = tuple(float(v) for v in m.group(2, 3, 4))
        except ValueError as err:
            raise BenchError(f"garbled operating point line for code {m.group(1)}") from err
    return found


def figures(folder):
    points = operating_points(os.path.join(folder, "run.log"))
    result = {}
    worst = math.inf
    for code in CODES:
        if code not in points:
            raise BenchError(f"no operating point for code {code}")
        x_mv, vref_mv, vbp_mv = points[code]
        if not all(map(math.isfinite, (x_mv, vref_mv, vbp_mv))) or abs(x_mv - vref_mv) > 1000 * X_WINDOW:
            raise BenchError(f"code {code}: X {x_mv:.1f} mV against VREF {vref_mv:.1f} mV, so the loop has not locked")
        freq_x, into_x = read_table(os.path.join(folder, f"loop_x_{code}.txt"))
        freq_b, into_b = read_table(os.path.join(folder, f"loop_b_{code}.txt"))
        if len(freq_x) != len(freq_b) or np.any(freq_x != freq_b):
            raise BenchError(f"code {code}: the two injections were swept differently")
        dc_db, unity, margin = margins(freq_x, loop_gain(into_x, into_b))
        result[f"dc_gain_db_code{code}"] = dc_db
        result[f"unity_mhz_code{code}"] = unity / 1e6
        result[f"phase_margin_deg_code{code}"] = margin
        result[f"x_offset_mv_code{code}"] = x_mv - vref_mv
        result[f"vbp_v_code{code}"] = vbp_mv / 1000
        worst = min(worst, margin)
    if points[CODES[0]][2] - points[CODES[1]][2] < 1000 * CODE_STEP:
        raise BenchError(f"VBP is {points[CODES[0]][2]:.0f} mV at code {CODES[0]} and {points[CODES[1]][2]:.0f} mV "
                         f"at code {CODES[1]}, so the trim code did not reach the DAC")
    result["phase_margin_deg"] = worst
    return result


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = figures(folder)
    except BenchError as err:
        raise SystemExit(f"loop: {err}")
    for name, value in result.items():
        print(f"{name} = {value:.4g}" if name.startswith("vbp") else f"{name} = {value:.2f}")


if __name__ == "__main__":
    main(sys.argv)
