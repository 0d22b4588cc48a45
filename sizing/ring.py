"""Size the starved multipath ring and its starve bias from kit sweeps."""

import concurrent.futures
import os
import sys
import tempfile

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

TARGET_PERIOD = 2.16e-9
NOMINAL_CODE = 12
MARGIN = 1.05
UNIT_CURRENT = 100e-6 / 62     # DAC unit, mirrored from the bias block's 62-unit diode
BASE_UNITS = 31
# DAC unit: the smallest gate whose VDSAT stays under DAC_VDSAT at every corner, drawn as two
# fingers of at least 1.2 um
DAC_VDSAT = 0.2
DAC_CHOICES = ((2.4, 1.6), (3.0, 2.0), (3.6, 2.4))
FOOTER_SHARE = 0.625           # branch current / IDAC, checked against the period below
STARVE_L = 0.5
# The sources are kept as narrow as their headroom allows, because their drains share
# charge with Y when an input switches. Wider ones (10 um headers) sped the ring up by
# half and sent it into another mode.
STARVE_GM_ID = {"n": 6.5, "p": 5.0}
INPUT_N = 0.84                 # nfet_01v8_lvt, L = 0.15
INPUT_P_CHOICES = (1.0, 1.5, 2.0)   # pfet_01v8_lvt, L = 0.35
# The narrowest PMOS input whose trip point stays inside this window at every corner is kept,
# because each micron adds gate load to three other stages.
TRIP_WINDOW = (0.4, 0.6)
DIODE_P_CHOICES = (3.6, 4.0, 4.4)
STATES = [tuple(1 if (20 * n - 200 * k) % 360 < 180 else 0 for k in range(9)) for n in range(18)]
RUNS = (("tt", 27), ("ss_cold", 27), ("ff_hot", 27), ("ss_cold", 0), ("ff_hot", 70))
J = kit.junctions


# DEVICE TABLES
def printed_table(out):
    """Rows of an ngspice print table: index, sweep value, then each vector."""
    rows = []
    for line in out.splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[0].isdigit():
            rows.append([float(f) for f in fields])
    if not rows:
        raise RuntimeError("no table in the ngspice output")
    return np.array(rows)


def device_density(corner, kind):
    """ID/W (A/um) and gm/ID of a diode-connected device at L = STARVE_L against |VGS|."""
    model = "nfet_01v8" if kind == "n" else "pfet_01v8"
    if kind == "n":
        dut = f"VG G 0 0\nXM G G 0 0 sky130_fd_pr__{model} W=1 L={STARVE_L} {J(1)}\n"
    else:
        dut = (f"VS S 0 {{vdd}}\nVG S G 0\n"
               f"XM G G S S sky130_fd_pr__{model} W=1 L={STARVE_L} {J(1)}\n")
    deck = kit.header(corner) + dut + """
.control
set width=1000
set height=100000
set nobreak
dc VG 0.3 1.4 0.005
let id = abs(i(VG))
print id
.endc
.end
"""
    table = printed_table(kit.run(deck))
    vgs, current = table[:, 1], table[:, 2]
    return vgs, current, np.gradient(np.log(current), vgs)


def source_width(kind, current):
    vgs, density, gm_id = device_density("tt", kind)
    k = np.argmin(abs(gm_id - STARVE_GM_ID[kind]))
    return round(current / density[k] * 2) / 2, vgs[k]


# STAGE AND RING
def stage(s):
    # The enable devices sit next to Y, so EN low leaves Y cut from the branch nodes. Their
    # widths are not sized here.
    lines = [".subckt stage VDD VSS A B C EN ENB PRE PREB VBN VBP Y",
             f"XMPE Y ENB pu VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 {J(4)}",
             f"XMNE Y EN pd VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 {J(2)}"]
    for pin in "ABC":
        lines += [f"XMH{pin} h{pin} VBP VDD VDD sky130_fd_pr__pfet_01v8 W={s['header']} L={STARVE_L} {J(s['header'])}",
                  f"XMP{pin} pu {pin} h{pin} VDD sky130_fd_pr__pfet_01v8_lvt W={s['input_p']} L=0.35 {J(s['input_p'])}",
                  f"XMN{pin} pd {pin} f{pin} VSS sky130_fd_pr__nfet_01v8_lvt W={INPUT_N} L=0.15 {J(INPUT_N)}",
                  f"XMF{pin} f{pin} VBN VSS VSS sky130_fd_pr__nfet_01v8 W={s['footer']} L={STARVE_L} {J(s['footer'])}"]
    lines += [f"XMPP Y PREB VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 {J(3)}",
              f"XMNP Y PRE VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 {J(1.5)}", ".ends"]
    return "\n".join(lines) + "\n"


def bias(s, idac):
    wd, wf, whd = s["diode_n"], s["footer"], s["diode_p"]
    return f"""VDD VDD 0 {{vdd}}
IB VDD VBN {idac}
XMBN VBN VBN 0 0 sky130_fd_pr__nfet_01v8 W={wd} L={STARVE_L} {J(wd)}
XMCN VBP VBN 0 0 sky130_fd_pr__nfet_01v8 W={wf} L={STARVE_L} {J(wf)}
XMBP VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 W={whd} L={STARVE_L} {J(whd)}
VEN EN 0 {{vdd}}
VENB ENB 0 0
"""


def trip(args):
    """Input level at which Y crosses VDD/2 with one input low, one high and one swept."""
    corner, temp, code, s = args
    vdd = kit.CORNERS[corner]["vdd"]
    deck = kit.header(corner, temp) + stage(s) + bias(s, (BASE_UNITS + code) * UNIT_CURRENT) + f"""
VA A 0 0
VC C 0 {{vdd}}
VB B 0 0
XS VDD 0 A B C EN ENB 0 VDD VBN VBP Y stage
.control
dc VB 0 {vdd} 0.005
let gain = -deriv(v(y))
meas dc vtrip when v(y)={vdd / 2}
meas dc gmax max gain
echo trip = $&vtrip
echo gain = $&gmax
.endc
.end
"""
    out = kit.run(deck)
    return kit.values(out, "trip")[-1], kit.values(out, "gain")[-1]


def ring_deck(corner, temp, code, s, data):
    vdd = kit.CORNERS[corner]["vdd"]
    ring = []
    for k in range(9):
        a, b, c = (k - 1) % 9, (k - 3) % 9, (k - 5) % 9
        pins = "0 PREB" if STATES[0][k] else "PRE VDD"
        ring += [f"XS{k} VDD 0 N{a} N{b} N{c} EN ENB {pins} VBN VBP N{k} stage",
                 f"CW{k} N{k} 0 5f",
                 f"XBN{k} M{k} N{k} 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 {J(0.42)}",
                 f"XBP{k} M{k} N{k} VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 {J(0.84)}",
                 f"XON{k} Q{k} M{k} 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 {J(0.84)}",
                 f"XOP{k} Q{k} M{k} VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 {J(1.68)}",
                 f"CQ{k} Q{k} 0 7f"]
    body = bias(s, (BASE_UNITS + code) * UNIT_CURRENT).replace(
        "VEN EN 0 {vdd}\nVENB ENB 0 0\n",
        "VEN EN 0 PWL(0 0 1.5n 0 1.55n {vdd})\nVENB ENB 0 PWL(0 {vdd} 1.5n {vdd} 1.55n 0)\n")
    qs = " ".join(f"v(q{k})" for k in range(9))
    return kit.header(corner, temp) + stage(s) + "\n".join(ring) + "\n" + body + f"""
VPRE PRE 0 PWL(0 {vdd} 1n {vdd} 1.05n 0)
VPREB PREB 0 PWL(0 0 1n 0 1.05n {vdd})
.control
save {qs} i(VDD)
tran 5p 40n 0 5p
meas tran idd avg i(VDD) from=12n to=40n
echo idd = $&idd
wrdata {data} {qs}
.endc
.end
"""


def states_of(t, q, vdd, start):
    """Ring states in order after start, with the time each one began."""
    keep = t >= start
    t, q = t[keep], q[keep] > vdd / 2
    seq = []
    for i in range(len(t)):
        state = tuple(int(v) for v in q[i])
        if not seq or seq[-1][0] != state:
            seq.append((state, t[i]))
    return seq


def ring(args):
    """Period, worst state width error and supply current, or None outside the fundamental mode."""
    corner, temp, code, s = args
    with tempfile.TemporaryDirectory(prefix="ms_ring_") as work:
        data = os.path.join(work, "q.txt")
        out = kit.run(ring_deck(corner, temp, code, s, data))
        table = np.loadtxt(data)
    seq = states_of(table[:, 0], table[:, 1::2], kit.CORNERS[corner]["vdd"], 12e-9)
    index = [STATES.index(state) if state in STATES else -1 for state, _ in seq]
    steps = [(b - a) % 18 for a, b in zip(index, index[1:])]
    if -1 in index or any(step != 1 for step in steps) or len(seq) < 40:
        return None
    times = np.array([t for _, t in seq])
    widths = np.diff(times)[1:-1]
    count = len(widths) // 18 * 18
    widths, order = widths[:count], np.array(index[1:-1][:count])
    period = widths.sum() / (count / 18)
    mean = np.array([widths[order == m].mean() for m in range(18)])
    return period, 100 * np.max(abs(mean / (period / 18) - 1)), -kit.values(out, "idd")[-1]


def pool_map(function, jobs):
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        return list(pool.map(function, jobs))


def dac_unit(w, l, corner):
    """VSG and VDSAT of a diode-connected DAC unit at its own current."""
    deck = kit.header(corner) + f"""
VS S 0 {{vdd}}
IU G 0 {UNIT_CURRENT}
XM G G S S sky130_fd_pr__pfet_01v8 W={w} L={l} {J(w)}
.control
op
let vsg = v(s) - v(g)
let vdsat = @m.xm.msky130_fd_pr__pfet_01v8[vdsat]
echo vsg = $&vsg
echo vdsat = $&vdsat
.endc
.end
"""
    out = kit.run(deck)
    return kit.values(out, "vsg")[-1], abs(kit.values(out, "vdsat")[-1])


def main():
    # DAC UNIT
    chosen = None
    for w, l in DAC_CHOICES:
        found = [dac_unit(w, l, corner) for corner in kit.CORNERS]
        cells = ", ".join(f"{c} VSG {v:.3f} V VDSAT {d:.3f} V" for c, (v, d) in zip(kit.CORNERS, found))
        print(f"DAC unit W = {w} um, L = {l} um: {cells}")
        if chosen is None and all(d <= DAC_VDSAT for _, d in found):
            chosen = (w, l)
    if chosen is None:
        raise SystemExit("no DAC unit keeps its VDSAT low enough")
    print(f"chosen DAC unit W = {chosen[0]} um, L = {chosen[1]} um")

    # STARVE SOURCES
    branch = FOOTER_SHARE * (BASE_UNITS + NOMINAL_CODE) * UNIT_CURRENT
    footer, vgs_n = source_width("n", branch)
    header, vgs_p = source_width("p", branch)
    sizes = dict(footer=footer, header=header, diode_n=round(footer / FOOTER_SHARE, 2), diode_p=header)
    print(f"branch current {branch * 1e6:.1f} uA at tt, code {NOMINAL_CODE}")
    print(f"footer W = {footer} um (gm/ID {STARVE_GM_ID['n']}, VGS {vgs_n:.2f} V), "
          f"header W = {header} um (gm/ID {STARVE_GM_ID['p']}, VSG {vgs_p:.2f} V), L = {STARVE_L} um")
    print(f"IDAC diode W = {sizes['diode_n']} um (branch / IDAC = {FOOTER_SHARE})")

    # INPUT DEVICES
    print(f"trip point and mid-rail gain, nfet_01v8_lvt input W = {INPUT_N} um")
    cases = [("tt", 27, NOMINAL_CODE), ("ss_cold", 0, 31), ("ff_hot", 70, 0)]
    chosen = None
    for width in INPUT_P_CHOICES:
        trial = dict(sizes, input_p=width)
        found = pool_map(trip, [(c, t, k, trial) for c, t, k in cases])
        cells = [f"{c} {v / kit.CORNERS[c]['vdd']:.3f} VDD, gain {g:.1f}" for (c, _, _), (v, g) in zip(cases, found)]
        print(f"  pfet_01v8_lvt W = {width} um: " + "; ".join(cells))
        inside = all(TRIP_WINDOW[0] <= v / kit.CORNERS[c]["vdd"] <= TRIP_WINDOW[1]
                     for (c, _, _), (v, _) in zip(cases, found))
        if inside and chosen is None:
            chosen = width
    if chosen is None:
        raise SystemExit("no PMOS input width keeps the trip point inside the window")
    sizes["input_p"] = chosen
    print(f"chosen PMOS input W = {chosen} um (narrowest with the trip inside {TRIP_WINDOW} VDD)")

    # RISE AND FALL BALANCE
    # The headers deliver less than the footers at the same mirror ratio, and the states
    # alternate long and short when they do. A narrower PMOS diode speeds up the pull-up, but
    # ss_cold falls further behind tt, so the diode that evens tt best is kept among those
    # that still reach the target period at ss_cold, code 31.
    trials = [dict(sizes, diode_p=width) for width in DIODE_P_CHOICES]
    found = pool_map(ring, [(corner, temp, code, trial) for trial in trials
                            for corner, temp, code in (("tt", 27, NOMINAL_CODE), ("ss_cold", 0, 31))])
    print(f"PMOS diode width against state width error at tt, code {NOMINAL_CODE}, and ss_cold period at code 31")
    usable = []
    for n, width in enumerate(DIODE_P_CHOICES):
        typical, slow = found[2 * n], found[2 * n + 1]
        if typical is None or slow is None:
            print(f"  W = {width} um: not the fundamental mode")
            continue
        print(f"  W = {width} um: tt period {typical[0] * 1e9:.3f} ns, error {typical[1]:.1f}%, "
              f"ss_cold period {slow[0] * 1e9:.3f} ns")
        if slow[0] <= TARGET_PERIOD:
            usable.append((typical[1], width))
    if not usable:
        raise SystemExit("no PMOS diode width reaches the target period at ss_cold")
    best = min(usable)[1]
    sizes["diode_p"] = best
    print(f"chosen PMOS diode W = {best} um")

    # PERIOD AGAINST CODE
    jobs = [(c, t, code, sizes) for c, t in RUNS for code in (0, 31)]
    found = pool_map(ring, jobs)
    print("period at codes 0 and 31, expected code for 2.16 ns")
    for n, (corner, temp) in enumerate(RUNS):
        slow, fast = found[2 * n], found[2 * n + 1]
        name = f"{corner}@{temp}C"
        if slow is None or fast is None:
            print(f"  {name:12s} NOT THE FUNDAMENTAL MODE")
            continue
        # The period goes as a power of the current, fitted through the two ends.
        power = np.log(slow[0] / fast[0]) / np.log((BASE_UNITS + 31) / BASE_UNITS)
        code = BASE_UNITS * (slow[0] / TARGET_PERIOD) ** (1 / power) - BASE_UNITS
        ok = slow[0] >= TARGET_PERIOD * MARGIN and fast[0] <= TARGET_PERIOD / MARGIN
        print(f"  {name:12s} {slow[0] * 1e9:.3f} / {fast[0] * 1e9:.3f} ns, error {slow[1]:.1f} / {fast[1]:.1f}%, "
              f"IDD {slow[2] * 1e6:.0f} / {fast[2] * 1e6:.0f} uA, code {code:5.1f}, "
              + ("range ok" if ok else "RANGE SHORT"))
    print("sizes: " + ", ".join(f"{k} {v} um" for k, v in sizes.items()))


if __name__ == "__main__":
    main()
