"""Code of one interval on the whole channel against the supply and the temperature, with the freeze delay seen."""

import argparse
import glob
import json
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import conversions  # noqa: E402

CONFIG = "benches/freeze.toml"
LIMITS = os.path.join(ROOT, "signoff", "merit_stamp.limits.toml")
# The trim bench's codes of the DAC and ring schematics at 27 C
TRIM_CODES = {"tt": 14, "ss_cold": 17, "ff_hot": 14}
SUPPLY_STEP = 0.01
TEMPERATURES = (0, 27, 70)
WINDOWS = 2
LATEST_NS = 30.0              # an edge later than this after STOP rising is not the window's own
RECORD = "freeze.json"


class BenchError(Exception):
    pass


# DECK OUTPUT
def read_freeze(lines):
    """STOP rising to STOP_LATE rising and to EN falling of each window, in ns, from the freeze lines."""
    delays = {}
    for line in lines:
        fields = line.split()
        if not fields or fields[0] != "freeze":
            continue
        try:
            if len(fields) != 5:
                raise ValueError
            k = int(fields[1])
            t_rise, t_late, t_en = (float(v) for v in fields[2:])
        except ValueError as err:
            raise BenchError(f"garbled freeze line: {line.strip()!r}") from err
        if k in delays:
            raise BenchError(f"window {k} has two freeze lines")
        late, en = t_late - t_rise, t_en - t_rise
        for name, value in (("STOP_LATE rising", late), ("EN falling", en)):
            if not 0 < value < LATEST_NS:
                raise BenchError(f"window {k}: {name} {value:g} ns after STOP rising is not its own edge")
        delays[k] = dict(stop_late_ns=late, en_fall_ns=en)
    return delays


def windows_of(lines):
    """Code, interval, discriminator delay and freeze delays of every window, each of which must convert."""
    lines = list(lines)
    windows = conversions.parse(lines)
    delays = read_freeze(lines)
    if sorted(w["k"] for w in windows) != list(range(WINDOWS)) or sorted(delays) != list(range(WINDOWS)):
        raise BenchError(f"expected windows 0 to {WINDOWS - 1} in the window and freeze lines")
    result = []
    for w in sorted(windows, key=lambda w: w["k"]):
        if conversions.expected_hit(w) != 1 or not w["hit"] or w["ovf"]:
            raise BenchError(f"window {w['k']} did not convert in range (HIT {w['hit']}, OVF {w['ovf']}, "
                             f"START at {w['t_start']:g} ns)")
        result.append(dict(code=w["code"], interval_ns=w["t_rise"] - w["t_ft"], disc_ns=w["t_start"] - w["t_ft"],
                           **delays[w["k"]]))
    return result


def post():
    work = os.environ.get("SIGNOFF_DIR", ".")
    log = os.path.join(work, "run.log")
    if not os.path.exists(log):
        raise BenchError(f"no simulator output at {log}")
    with open(log) as f:
        windows = windows_of(f)
    for k, w in enumerate(windows):
        print(f"window {k}: code {w['code']}, interval {w['interval_ns']:.3f} ns, disc {w['disc_ns']:.3f} ns, "
              f"STOP to STOP_LATE {w['stop_late_ns']:.3f} ns, STOP to EN falling {w['en_fall_ns']:.3f} ns")
        print(f"code_{k} = {w['code']}")
    code = os.environ.get("SIGNOFF_CODE")
    record = dict(corner=os.environ.get("SIGNOFF_CORNER"), vdd=float(os.environ["SIGNOFF_VDD"]),
                  temp=float(os.environ["SIGNOFF_TEMP"]), trim_code=None if code is None else round(float(code)),
                  windows=windows)
    for name in ("code", "stop_late_ns", "en_fall_ns", "disc_ns"):
        print(f"{name} = {mean(windows, name):.4f}")
    with open(os.path.join(work, RECORD), "w") as f:
        json.dump(record, f, indent=1)


# TABLE
def mean(windows, name):
    return sum(w[name] for w in windows) / len(windows)


def coefficients(supply, temperature):
    """Change per mV of supply and per 10 C of the code and the freeze delay.

    supply holds the records of the two supply runs and temperature those at 0 and 70 C,
    each record with its vdd, temp and windows, in any order.
    """
    if len(supply) != 2 or len({r["vdd"] for r in supply}) != 2:
        raise BenchError(f"the supply sweep needs two runs at two supplies, not {len(supply)}")
    low, high = sorted(supply, key=lambda r: r["vdd"])
    millivolts = (high["vdd"] - low["vdd"]) * 1000
    temps = {r["temp"]: r for r in temperature}
    if len(temps) != len(temperature) or min(TEMPERATURES) not in temps or max(TEMPERATURES) not in temps:
        raise BenchError(f"the temperature sweep needs runs at {min(TEMPERATURES)} and {max(TEMPERATURES)} C")
    cold, hot = temps[min(TEMPERATURES)], temps[max(TEMPERATURES)]
    tens = (hot["temp"] - cold["temp"]) / 10
    result = {}
    for name, scale in (("code", 1.0), ("stop_late_ns", 1000.0)):
        unit = "lsb" if name == "code" else "stop_late_ps"
        result[f"{unit}_per_mv"] = (mean(high["windows"], name) - mean(low["windows"], name)) * scale / millivolts
        result[f"{unit}_per_10c"] = (mean(hot["windows"], name) - mean(cold["windows"], name)) * scale / tens
    return result


def records_in(folder):
    records = []
    for path in sorted(glob.glob(os.path.join(folder, "**", RECORD), recursive=True)):
        with open(path) as f:
            try:
                records.append(json.load(f))
            except json.JSONDecodeError as err:
                raise BenchError(f"garbled record {path}") from err
    return records


def table(out, corners):
    lines = ["| Corner | Trim code | VDD (V) | Temp (C) | Codes, windows 0 and 1 | STOP to STOP_LATE (ns) | "
             "STOP to EN falling (ns) | FT to START (ns) |", "|---|---|---|---|---|---|---|---|"]
    summary = []
    failed = []
    for corner in corners:
        supply = records_in(os.path.join(out, f"{corner}.supply"))
        temperature = records_in(os.path.join(out, f"{corner}.temperature"))
        for r in sorted(supply + temperature, key=lambda r: (r["temp"], r["vdd"])):
            w = r["windows"]
            lines.append(f"| {corner} | {r.get('trim_code')} | {r['vdd']:.2f} | {r['temp']:g} | {', '.join(str(x['code']) for x in w)} | "
                         f"{mean(w, 'stop_late_ns'):.3f} | {mean(w, 'en_fall_ns'):.3f} | {mean(w, 'disc_ns'):.3f} |")
        try:
            c = coefficients(supply, temperature)
        except BenchError as err:
            failed.append(f"{corner}: {err}")
            continue
        summary.append(f"{corner}: {c['lsb_per_mv']:+.3f} LSB/mV, {c['lsb_per_10c']:+.3f} LSB per 10 C; "
                       f"STOP_LATE {c['stop_late_ps_per_mv']:+.2f} ps/mV, {c['stop_late_ps_per_10c']:+.1f} ps per 10 C")
    return "\n".join(lines + [""] + summary) + "\n", failed


# RUNS
def corner_supplies():
    with open(LIMITS, "rb") as f:
        return {c["name"]: c["vdd"] for c in tomllib.load(f)["corner"]}


def simulate(job):
    name, corner, at, out = job
    folder = os.path.join(out, name)
    command = ["signoff", "sim", "-j", "1", "--out", folder, CONFIG, "freeze", "--corner", corner,
               "--at", at, "--at", f"code={TRIM_CODES[corner]}"]
    with open(folder + ".log", "w") as log:
        log.write(" ".join(command) + "\n")
        log.flush()
        proc = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
        cpu = usage.ru_utime + usage.ru_stime
        log.write(f"cpu: {cpu:.1f} s\n")
    print(f"{' '.join(command)}: exit {proc.returncode}, {cpu / 60:.1f} CPU minutes", flush=True)
    return proc.returncode


def run(out, corners):
    supplies = corner_supplies()
    os.makedirs(out, exist_ok=True)
    jobs = []
    for corner in corners:
        vdd = supplies[corner]
        jobs.append((f"{corner}.supply", corner, f"vdd={vdd - SUPPLY_STEP:.3f},{vdd + SUPPLY_STEP:.3f}", out))
        jobs.append((f"{corner}.temperature", corner, "temp=" + ",".join(str(t) for t in TEMPERATURES), out))
    # Two runs side by side, each on one core
    with ThreadPoolExecutor(max_workers=2) as pool:
        codes = list(pool.map(simulate, jobs))
    return [job[0] for job, code in zip(jobs, codes) if code != 0]


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["post", "run", "table"])
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "freeze"))
    parser.add_argument("--corner", action="append", choices=sorted(TRIM_CODES))
    args = parser.parse_args(argv)
    if args.mode == "post":
        post()
        return 0
    corners = args.corner or list(TRIM_CODES)
    failed = run(args.out, corners) if args.mode == "run" else []
    text, incomplete = table(args.out, corners)
    print(text, end="")
    for line in failed + incomplete:
        print(f"failed: {line}")
    return 1 if failed or incomplete else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BenchError, conversions.BenchError) as err:
        sys.exit(f"freeze offset: {err}")
