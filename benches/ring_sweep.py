"""Fine-code widths of the gated ring across one period, from a transistor sweep of freeze times."""

import argparse
import os
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "sizing"))
import kit  # noqa: E402

LSB = 120e-12
PERIOD = 18 * LSB
STEPS = 72                    # one period in quarter-LSB steps
STEP_LSB = 0.25
FULL_SCALE = 1151
RUN_PERIODS = 3
FIRST_PRESET = 10e-9
PRESET = 4e-9
# The logic captures on STOP falling, 10 ns after STOP rising has frozen the ring.
HOLD = 10e-9
REARM = 0.5e-9
EDGE = 50e-12
TIME_STEP = 50e-12
SETTLE = 50e-12               # node movement is counted from EN mid-rail plus this
STATES = [tuple(1 if (20 * n - 200 * k) % 360 < 180 else 0 for k in range(9)) for n in range(18)]
NODES = [f"v(xring.n{k})" for k in range(9)]
OUTPUTS = [f"v(q{k})" for k in range(9)]
CELLS = os.path.join(kit.PDK_ROOT, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")


class SweepError(RuntimeError):
    pass


# DECODE
def nearest_state(pattern):
    """Fine state nearest to Q0..Q8 by Hamming distance, the lowest on a tie, and that distance."""
    if len(pattern) != 9 or any(bit not in (0, 1) for bit in pattern):
        raise SweepError(f"not a ring pattern: {pattern!r}")
    distances = [sum(a != b for a, b in zip(pattern, state)) for state in STATES]
    best = min(distances)
    return distances.index(best), best


def conversion_code(pattern, count, carry, toggle):
    """CODE, OVF and the pattern's distance from its fine state, by the rules of rtl/ms_decode.sv.

    pattern is Q0..Q8 and count is COUNT0..COUNT5, each bit 0 or 1, as the logic reads them
    after the freeze.
    """
    fine, distance = nearest_state(pattern)
    count = tuple(count)
    if len(count) != 6 or any(bit not in (0, 1) for bit in count + (carry, toggle)):
        raise SweepError(f"not a counter reading: count {count!r}, carry {carry!r}, toggle {toggle!r}")

    # Coarse correction near a Q0 rise, where the counter copy of Q0 may disagree with the phase copy
    raw = sum(bit << k for k, bit in enumerate(count)) + (carry << 6)
    early, late = fine <= 4, fine >= 14
    parity_error = count[0] ^ toggle ^ late
    if early and parity_error:
        coarse = raw + 1
    elif late and parity_error and raw != 0:
        coarse = raw - 1
    else:
        coarse = raw

    overflow = coarse >= 64
    return (FULL_SCALE if overflow else 18 * coarse + fine), overflow, distance


def code_widths(codes, step=STEP_LSB):
    """Width of each fine code in LSB from a sweep over one period, and the steps that go backwards or skip."""
    if len(codes) * step != 18:
        raise SweepError(f"{len(codes)} steps of {step} LSB do not span one period of 18 LSB")
    widths = [0.0] * 18
    for code in codes:
        if not 0 <= code < 18:
            raise SweepError(f"fine code {code} out of range")
        widths[code] += step
    disorder = [k for k in range(1, len(codes)) if (codes[k] - codes[k - 1]) % 18 not in (0, 1)]
    return widths, disorder


# SIMULATOR OUTPUT
def read_raw(path):
    """Vectors of an ngspice binary raw file, by lower-case name."""
    try:
        with open(path, "rb") as f:
            data = f.read()
    except OSError as err:
        raise SweepError(f"no simulator output: {err}") from err
    mark = data.find(b"Binary:\n")
    if mark < 0:
        raise SweepError("raw file has no binary section")
    header = data[:mark].decode("ascii", "replace")
    try:
        count = int(re.search(r"^No\. Variables:\s*(\d+)", header, re.M).group(1))
        points = int(re.search(r"^No\. Points:\s*(\d+)", header, re.M).group(1))
        names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+\s*$", header.split("Variables:", 1)[1], re.M)
    except (AttributeError, IndexError) as err:
        raise SweepError("garbled raw file header") from err
    if "complex" in header.lower() or len(names) != count or points < 2:
        raise SweepError("garbled raw file header")
    body = data[mark + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise SweepError(f"raw file holds {len(body)} bytes where {8 * count * points} are due")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise SweepError("raw file holds values that are not finite")
    signals = {name.lower(): table[:, i].copy() for i, name in enumerate(names)}
    if np.any(np.diff(signals["time"]) < 0):
        raise SweepError("raw file time does not increase")
    return signals


# SCHEDULE
def schedule(steps=STEPS, first=0):
    """Source times of each cycle: PRE falls, EN falls, the state is read, PRE and EN rise again."""
    cycles = []
    t = FIRST_PRESET
    for k in range(first, first + steps):
        run = RUN_PERIODS * PERIOD + k * LSB * STEP_LSB
        cycle = dict(k=k, start=t, run=run, freeze=t + run, read=t + run + HOLD)
        cycle["rearm"] = cycle["read"] + REARM
        cycles.append(cycle)
        t = cycle["rearm"] + EDGE + PRESET
    return cycles


def pwl(events, high_first, vdd):
    """A PWL source that toggles at each event time with EDGE ramps."""
    level = vdd if high_first else 0.0
    points = [f"0 {level:g}"]
    for t in events:
        points.append(f"{t:.6e} {level:g}")
        level = vdd - level
        points.append(f"{t + EDGE:.6e} {level:g}")
    return "PWL(" + " ".join(points) + ")"


# DECK
def deck(corner, code, cycles, raw):
    vdd = kit.CORNERS[corner]["vdd"]
    en_events, pre_events = [], []
    for c in cycles:
        pre_events += [c["start"], c["rearm"]]
        en_events += [c["freeze"], c["rearm"]]
    stop = cycles[-1]["rearm"] + 1e-9
    bits = [(code >> b) & 1 for b in range(5)]
    lines = [kit.header(corner, title="merit-stamp ring sweep across one period").rstrip()]
    lines += [f".include {os.path.join(ROOT, 'spice', name)}.sp"
              for name in ("ms_bias", "ms_dac", "ms_mgro_stage", "ms_mgro_read", "ms_starve", "ms_mgro")]
    lines += [f".include {os.path.join(ROOT, 'benches', 'tb.inc')}", f".include {CELLS}", "",
              "VDD VDD 0 {vdd}", "",
              "* BIAS AND DAC",
              "XIREF IREF 0 VDD tb_iref",
              "XPU PU 0 tb_level level={vdd}",
              "XBIAS VDD 0 IREF PU NB_PRE NB_CMP PB PUD ms_bias"]
    lines += [f"XT{b} T{b} 0 tb_level level={bits[b] * vdd:g}" for b in range(5)]
    lines += ["XDAC VDD 0 PB T0 T1 T2 T3 T4 IDAC ms_dac",
              "CNBP NB_PRE 0 15f", "CNBC NB_CMP 0 15f", "CPBD PB 0 30f", "CPUD PUD 0 10f", "CIDAC IDAC 0 10f", "",
              "* RING",
              "XRING VDD 0 IDAC PU EN ENB PRE PREB Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 ms_mgro", "",
              "* CONTROL DRIVERS",
              "* The logic's output buffers, fed with 50 ps edges. The ring stays enabled while preset.",
              f"VEN EN_S 0 {pwl(en_events, True, vdd)}",
              f"VENB ENB_S 0 {pwl(en_events, False, vdd)}",
              f"VPRE PRE_S 0 {pwl(pre_events, True, vdd)}",
              f"VPREB PREB_S 0 {pwl(pre_events, False, vdd)}"]
    for pin, cell in (("EN", "buf_8"), ("ENB", "buf_8"), ("PRE", "buf_2"), ("PREB", "buf_2")):
        lines.append(f"XD{pin} {pin}_S 0 0 VDD VDD {pin} sky130_fd_sc_hd__{cell}")
    lines += ["", "* LOGIC INPUTS", "* Two buf_1 inputs on each Q, with 3 fF on each buffer output"]
    for k in range(9):
        for side in "ab":
            lines += [f"XL{k}{side} Q{k} 0 0 VDD VDD L{k}{side} sky130_fd_sc_hd__buf_1", f"CL{k}{side} L{k}{side} 0 3f"]
    saved = " ".join(["v(en)"] + OUTPUTS + NODES)
    lines += ["", ".control", "set num_threads=1", f"save {saved}", f"tran {TIME_STEP:.3g} {stop:.6e}",
              f"write {raw} {saved}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ANALYSIS
def crossings(t, v, level, rising):
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def analyse(signals, cycles, vdd):
    """Fine code, node movement and last Q crossing after EN falls, for each cycle."""
    needed = ["time", "v(en)"] + OUTPUTS + NODES
    missing = [name for name in needed if name not in signals]
    if missing:
        raise SweepError("simulator output lacks " + ", ".join(missing))
    t = signals["time"]
    if t[-1] < cycles[-1]["read"]:
        raise SweepError(f"simulation ended at {t[-1] * 1e9:.1f} ns, before the last read")
    half = vdd / 2
    en_falls = crossings(t, signals["v(en)"], half, False)
    q0_rises = crossings(t, signals["v(q0)"], half, True)
    results = []
    for c in cycles:
        near = en_falls[(en_falls > c["freeze"]) & (en_falls < c["freeze"] + 1e-9)]
        if len(near) != 1:
            raise SweepError(f"cycle {c['k']}: EN fell {len(near)} times after its freeze")
        t_en = near[0]
        rises = q0_rises[(q0_rises > c["start"]) & (q0_rises < t_en)]
        if len(rises) < RUN_PERIODS - 1:
            raise SweepError(f"cycle {c['k']}: Q0 rose {len(rises)} times in the run, the ring did not run")
        pattern = tuple(int(np.interp(c["read"], t, signals[name]) > half) for name in OUTPUTS)
        code, distance = nearest_state(pattern)

        t_from = t_en + SETTLE
        window = (t > t_from) & (t < c["read"])
        movement, node = 0.0, 0
        for k, name in enumerate(NODES):
            v = signals[name]
            start = np.interp(t_from, t, v)
            values = np.append(v[window], np.interp(c["read"], t, v))
            change = float(np.max(np.abs(values - start)))
            if change > movement:
                movement, node = change, k
        last = 0.0
        for name in OUTPUTS:
            v = signals[name]
            late = [x for x in np.concatenate([crossings(t, v, half, True), crossings(t, v, half, False)])
                    if t_en < x < c["read"]]
            if late:
                last = max(last, max(late) - t_en)
        results.append(dict(k=c["k"], run=c["run"], pattern=pattern, code=code, distance=distance,
                            movement=movement, node=node, last_crossing=last, q0_rises=rises))
    return results


def ring_period(results):
    """Mean Q0 period over every cycle, leaving out the first period after the start."""
    spans = [np.diff(r["q0_rises"][1:]) for r in results if len(r["q0_rises"]) > 2]
    if not spans:
        raise SweepError("no Q0 period in the sweep")
    return float(np.mean(np.concatenate(spans)))


def report(results, corner, code, cpu=None):
    widths, disorder = code_widths([r["code"] for r in results])
    dnl = [w - 1 for w in widths]
    lines = [f"ring sweep, {corner}, trim code {code}, schematic",
             f"run = {RUN_PERIODS} periods of {PERIOD * 1e9:.2f} ns + k x {STEP_LSB} LSB, "
             f"hold {HOLD * 1e9:.0f} ns, read against VDD/2", "",
             "   k   run_ns  Q8..Q0     fine  dist  move_mV node  last_Q_ps"]
    for r in results:
        bits = "".join(str(b) for b in reversed(r["pattern"]))
        lines.append(f"{r['k']:4d}  {r['run'] * 1e9:7.3f}  {bits}  {r['code']:4d}  {r['distance']:4d}  "
                     f"{r['movement'] * 1e3:7.1f}  N{r['node']}   {r['last_crossing'] * 1e12:7.0f}")
    lines += ["", "fine  width_LSB  DNL_LSB"]
    lines += [f"{n:4d}  {widths[n]:9.2f}  {dnl[n]:+7.2f}" for n in range(18)]
    lines += ["",
              f"ring_period_ns = {ring_period(results) * 1e9:.4f}",
              f"dnl_min_lsb = {min(dnl):+.2f}",
              f"dnl_max_lsb = {max(dnl):+.2f}",
              f"out_of_order_steps = {len(disorder)}" + (f" (k = {', '.join(map(str, disorder))})" if disorder else ""),
              f"off_table_reads = {sum(r['distance'] > 0 for r in results)}",
              f"node_movement_max_mv = {max(r['movement'] for r in results) * 1e3:.1f}",
              f"node_movement_median_mv = {np.median([r['movement'] for r in results]) * 1e3:.1f}",
              f"last_q_crossing_max_ps = {max(r['last_crossing'] for r in results) * 1e12:.0f}"]
    if cpu is not None:
        lines.append(f"ngspice_cpu_s = {cpu:.1f}")
    return "\n".join(lines) + "\n"


# RUN
def simulate(corner, code, cycles, work):
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    raw = os.path.join(work, "sweep.raw")
    if os.path.exists(raw):
        os.remove(raw)
    path = os.path.join(work, "sweep.sp")
    with open(path, "w") as f:
        f.write(deck(corner, code, cycles, raw))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    proc = subprocess.run(["ngspice", "-b", path], cwd=work, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = proc.stdout + proc.stderr
    with open(os.path.join(work, "ngspice.log"), "w") as f:
        f.write(log)
    if proc.returncode != 0 or re.search(r"^\s*error", log, re.I | re.M):
        raise SweepError("ngspice failed:\n" + log[-3000:])
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return read_raw(raw), cpu


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(kit.CORNERS))
    parser.add_argument("--code", type=int, default=10)
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "ring_sweep"))
    args = parser.parse_args()
    if not 0 <= args.code < 32:
        parser.error("the trim code is 0 to 31")

    name = f"{args.corner}_code{args.code}"
    cycles = schedule()
    signals, cpu = simulate(args.corner, args.code, cycles, os.path.join(args.out, name))
    text = report(analyse(signals, cycles, kit.CORNERS[args.corner]["vdd"]), args.corner, args.code, cpu)
    with open(os.path.join(args.out, name + ".txt"), "w") as f:
        f.write(text)
    print(text, end="")


if __name__ == "__main__":
    try:
        main()
    except SweepError as err:
        sys.exit(f"ring sweep failed: {err}")
