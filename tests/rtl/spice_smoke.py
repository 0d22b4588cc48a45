#!/usr/bin/env python3
"""Run the logic smoke decks of tests/rtl in plain ngspice from a scratch folder.

    python3 tests/rtl/spice_smoke.py cosim    logic through d_cosim, 1 us, five windows
    python3 tests/rtl/spice_smoke.py gates    logic as kit gates, 225 ns, one window and sleep

$ROOT is replaced in the deck and in its project includes, as signoff does,
and the tt model files of sizing/kit.py are added. The script prints the
figures and the wall time, and exits non-zero when ngspice fails, a measure
fails or a check does not hold.
"""

import os
import re
import subprocess
import sys
import tempfile
import time

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "sizing"))
import kit  # noqa: E402

DECKS = {
    "cosim": ("tests/rtl/cosim_smoke.sp", "build/logic/ms_cosim.vvp", "make logic-cosim"),
    "gates": ("tests/rtl/gates_smoke.sp", "build/logic/ms_logic_gates.sp", "make logic-gates"),
}

# START to STOP rising in each window of the cosim deck (ns). The ring runs for the
# interval plus the freeze delay.
COSIM_INTERVALS = [20, 60, 100, 5, 135]


def prepare(work, deck):
    """Copy the deck and its project includes into work, with $ROOT and paths made absolute."""
    with open(os.path.join(ROOT, deck)) as source:
        body = source.read().split("\n", 1)[1]

    def local(match):
        name = match[1]
        if name.startswith("$") or os.path.isabs(name):
            return match[0]
        with open(os.path.join(ROOT, name)) as source:
            text = source.read().replace("$ROOT", ROOT)
        copy = os.path.join(work, os.path.basename(name))
        with open(copy, "w") as target:
            target.write(text)
        return f".include {copy}"

    body = re.sub(r"(?m)^\.include\s+(\S+)", local, body)

    # ngspice lowers the case of a sim_args path, so the Icarus image is linked
    # into the run folder under a lower-case name.
    for copy in os.listdir(work):
        path = os.path.join(work, copy)
        with open(path) as source:
            text = source.read()
        for image in set(re.findall(r'sim_args\s*=\s*\[\s*"([^"]+)"', text)):
            link = os.path.join(work, os.path.basename(image).lower())
            if not os.path.exists(link):
                os.symlink(image, link)
            text = text.replace(f'"{image}"', f'"./{os.path.basename(link)}"')
        with open(path, "w") as target:
            target.write(text)
    with open(os.path.join(work, "run.sp"), "w") as target:
        target.write(kit.header("tt", title=f"merit-stamp logic smoke run, {deck}") + body)
    with open(os.path.join(work, ".spiceinit"), "w") as target:
        target.write("set num_threads=1\nset ng_nomodcheck\n")


def run(mode):
    deck, needed, target = DECKS[mode]
    if not os.path.exists(os.path.join(ROOT, needed)):
        sys.exit(f"spice_smoke: {needed} is missing; run {target}")
    with tempfile.TemporaryDirectory(prefix=f"ms_{mode}_smoke_") as work:
        prepare(work, deck)
        began = time.monotonic()
        proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True,
                              timeout=3600)
        wall = time.monotonic() - began
    out = proc.stdout + proc.stderr
    if proc.returncode != 0 or re.search(r"^\s*error", out, re.I | re.M) or re.search(r"failed!|aborted", out):
        print(re.sub(r"Reference value : +\S+\s*", "", out)[-4000:])
        sys.exit(f"spice_smoke: ngspice failed on {deck}")
    return out, wall


def value(out, name):
    return kit.values(out, name)[0]


def check(failures, condition, text):
    print(("ok   " if condition else "FAIL ") + text)
    return failures + (not condition)


def cosim(out):
    failures = 0
    lsb = value(out, "lsb_ps")
    delay = value(out, "freeze_delay_ns")
    codes = []
    for window, interval in enumerate(COSIM_INTERVALS, start=1):
        code, hit, ovf = (value(out, f"{name}_w{window}") for name in ("code", "hit", "ovf"))
        expected = min((interval + delay) * 1000 / lsb, 1151)
        codes.append(code)
        failures = check(failures, hit == 1 and abs(code - expected) <= 3 + 0.03 * expected,
                         f"window {window}: {interval} ns, code {code:g} hit {hit:g} ovf {ovf:g}, "
                         f"about {expected:.0f} expected from the ring period")
    failures = check(failures, len(set(codes)) == len(codes), "codes differ from window to window")
    print(f"lsb_ps = {lsb:.1f}")
    return failures


def gates(out):
    failures = 0
    lsb = value(out, "lsb_ps")
    vdd = 1.8
    expected = (20 + value(out, "freeze_delay_ns")) * 1000 / lsb
    code, hit = value(out, "code_w1"), value(out, "hit_w1")
    failures = check(failures, hit == 1 and abs(code - expected) <= 3 + 0.03 * expected,
                     f"20 ns window: code {code:g} hit {hit:g}, about {expected:.0f} expected")
    failures = check(failures, value(out, "hit_w2") == 0 and value(out, "code_w2") == 0, "empty window reads 0")
    failures = check(failures, value(out, "en_running") > 0.9 * vdd and value(out, "pre_running") < 0.1 * vdd,
                     "EN high and PRE low while running")
    failures = check(failures, value(out, "en_frozen") < 0.1 * vdd, "EN low while STOP is high")
    failures = check(failures, value(out, "pre_sleep") > 0.9 * vdd, "PRE high in sleep")
    print(f"lsb_ps = {lsb:.1f}")
    print(f"freeze_delay_ns = {value(out, 'freeze_delay_ns'):.2f}")
    print(f"idd_idle_ua = {value(out, 'idd_idle_ua'):.3f}")
    print(f"idd_sleep_ua = {value(out, 'idd_sleep_ua'):.4f}")
    return failures


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in DECKS:
        sys.exit(__doc__)
    mode = sys.argv[1]
    out, wall = run(mode)
    failures = (cosim if mode == "cosim" else gates)(out)
    print(f"wall_s = {wall:.1f}")
    print(f"failures = {failures}")
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
