"""Size the replica-biased ring stage from kit sweeps and short runs of the ring."""

import concurrent.futures
import os
import re
import resource
import sys
import tempfile
import time
from fractions import Fraction

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import kit  # noqa: E402
import ring_states  # noqa: E402

J = kit.junctions
CELLS = os.path.join(kit.PDK_ROOT, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
SUBCIRCUITS = ("ms_bias", "ms_dac", "ms_mgro_stage", "ms_mgro_read", "ms_starve", "ms_mgro")
JOBS = 3

# HEADER
HEADER_L = 0.5
HEADER_MODELS = ("pfet_01v8", "pfet_01v8_lvt")    # standard first, for its smaller mismatch
VBP_FLOOR = 0.4                                   # lowest VBP the loop's amplifier holds
HEADER_MARGIN = 0.05                              # header width: VBP kept this far above the floor, for offset and mismatch
TRIP_TIE = 0.005                                  # node buffer: within this of the best trip error, the lighter gate wins
# The header must be able to reach gm/ID 5, where the earlier starve sources were sized, so that
# it stays a current source with the input and enable switches below it.
HEADER_GM_ID = 5.0
HEADER_WIDTHS = (10, 12, 14, 16, 20)

# FOOTER
FOOTER_SHARES = (0.7, 0.75, 0.8, 0.85)            # ring footer current / IDAC
# Trim range ends with the drawn wire: the slow end must reach 2.0 ns, the fast end 2.35 ns
SLOW_END = dict(corner="ss_cold", temp=27, code=31, limit=2.0e-9)
FAST_END = dict(corner="ff_hot", temp=27, code=0, limit=2.35e-9)
RANGE_MARGIN = 1.08

# INPUTS AND ENABLES
INPUT_WIDTHS = (1.0, 1.5, 2.0, 3.0)               # pfet_01v8
INPUT_L = 0.15
ENABLE_PAIRS = ((8, 3), (8, 5), (6, 3), (6, 4))   # XMPE and XMNE, L = 0.15
FREEZE_CORNER = "tt"
FREEZE_CODE = 16
FREEZES = (8.0e-9, 12.7e-9, 17.3e-9, 21.9e-9, 26.6e-9)
HOLD = 3e-9
MID_SWING = (0.3, 0.7)                            # of VDD, at EN mid-rail

# REPLICA AND NODE BUFFER
REPLICA_RATIOS = (Fraction(1), Fraction(7, 6), Fraction(5, 4))
READ_P_WIDTHS = (1.5, 1.75, 2.0, 2.25, 2.5)       # first inverter, N as drawn

# RING RUNS
# Preset to 1.0 ns and run from 1.5 ns, as the ring bench does. The spread is taken over the
# bench's window. The period settles sooner, so a shorter run gives it to within 1%.
STEP = 10e-12
EDGE = 50e-12
SPREAD_WINDOW = (ring_states.SETTLE, 24e-9)
PERIOD_WINDOW = (5e-9, 16e-9)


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


def written_table(deck_of):
    """Run a deck that writes one wrdata table to the path it is given, and return the table."""
    with tempfile.TemporaryDirectory(prefix="ms_ring_") as work:
        path = os.path.join(work, "table.txt")
        out = kit.run(deck_of(path), timeout=1800)
        if not os.path.exists(path):
            raise RuntimeError("ngspice wrote no table:\n" + out[-2000:])
        with open(path) as f:
            lines = f.read().splitlines()
    rows = [line.split() for line in lines if re.match(r"^\s*[-+0-9.]", line)]
    return np.array(rows, dtype=float)


def header_sweep(model, corner, width):
    """VSG, |Vth| and gm/ID of a header with its drain at VDD/2, against VSG."""
    dev = f"@m.xm.msky130_fd_pr__{model}"
    probes = " ".join(f"{dev}[{p}]" for p in ("id", "gm", "vth"))
    vdd = kit.CORNERS[corner]["vdd"]
    table = written_table(lambda path: kit.header(corner) + f"""
VS S 0 {{vdd}}
VG G 0 0
VD D 0 {{vdd/2}}
XM D G S S sky130_fd_pr__{model} W={width} L={HEADER_L} {J(width)}
.control
save {probes}
dc VG 0 {vdd} 0.002
wrdata {path} {probes}
.endc
.end
""")
    vsg, current = vdd - table[:, 0], np.abs(table[:, 1])
    keep = vsg > 0.05
    order = np.argsort(vsg[keep])
    return dict(vsg=vsg[keep][order], vth=np.abs(table[:, 5])[keep][order],
                gm_id=(np.abs(table[:, 3]) / np.maximum(current, 1e-30))[keep][order])


def input_gate(corner, model, width, length):
    """Gate capacitance of an input with its source at VDD and its gate and drain at VDD/2."""
    dev = f"@m.xm.msky130_fd_pr__{model}"
    out = kit.run(kit.header(corner) + f"""
VS S 0 {{vdd}}
VG G 0 {{vdd/2}}
VD D 0 {{vdd/2}}
XM D G S S sky130_fd_pr__{model} W={width} L={length} {J(width)}
.control
op
let c = abs({dev}[cgg])
echo cgg = $&c
.endc
.end
""")
    return kit.values(out, "cgg")[-1]


# SCHEMATICS
def instances(name):
    """Model, W and L of every MOSFET of spice/NAME.sp, by instance name."""
    found = {}
    with open(os.path.join(ROOT, "spice", name + ".sp")) as f:
        for line in f:
            m = re.match(r"^(X\w+)\s+((?:\S+\s+){4})sky130_fd_pr__(\w+)\s+W=([\d.]+)\s+L=([\d.]+)\s", line)
            if m:
                found[m.group(1)] = dict(model=m.group(3), w=float(m.group(4)), l=float(m.group(5)))
    return found


def devices(sizes):
    """Model and width of every instance that the ring sizes set, by subcircuit."""
    header = (sizes["header_model"], sizes["header_w"])
    inputs = ("pfet_01v8", sizes["input_p"])
    footer = ("nfet_01v8", footer_width(sizes))
    replica = ("nfet_01v8", replica_width(sizes))
    return {
        "ms_mgro_stage": {**{f"XMH{p}": header for p in "ABC"}, **{f"XMP{p}": inputs for p in "ABC"},
                          **{f"XMF{p}": footer for p in "ABC"},
                          "XMPE": ("pfet_01v8", sizes["enable_p"]), "XMNE": ("nfet_01v8", sizes["enable_n"])},
        "ms_starve": {**{f"XRH{p}": header for p in "ABC"}, **{f"XRP{p}": inputs for p in "ABC"},
                      **{f"XRF{p}": replica for p in "ABC"},
                      # The replica's enables serve all three branches at once.
                      "XRPE": ("pfet_01v8", 3 * sizes["enable_p"]), "XRNE": ("nfet_01v8", 3 * sizes["enable_n"])},
        "ms_mgro_read": {"XMBP": ("pfet_01v8", sizes["read_p"])},
    }


def idac_diode():
    return instances("ms_starve")["XMDN"]["w"]


def footer_width(sizes):
    return round(sizes["footer_share"] * idac_diode(), 2)


def replica_width(sizes):
    return round(float(sizes["replica_ratio"]) * footer_width(sizes), 2)


def schematic_sizes():
    stage, starve, read = instances("ms_mgro_stage"), instances("ms_starve"), instances("ms_mgro_read")
    return dict(header_model=stage["XMHA"]["model"], header_w=stage["XMHA"]["w"],
                footer_share=round(stage["XMFA"]["w"] / starve["XMDN"]["w"], 3),
                input_p=stage["XMPA"]["w"], enable_p=stage["XMPE"]["w"], enable_n=stage["XMNE"]["w"],
                replica_ratio=Fraction(starve["XRFA"]["w"] / stage["XMFA"]["w"]).limit_denominator(8),
                read_p=read["XMBP"]["w"], read_n=read["XMBN"]["w"])


def netlist(name, changes):
    """Text of spice/NAME.sp with the model and width of some instances replaced."""
    with open(os.path.join(ROOT, "spice", name + ".sp")) as f:
        text = f.read()
    for inst, (model, width) in changes.items():
        pattern = rf"^({inst}\s+(?:\S+\s+){{4}})sky130_fd_pr__\w+\s+W=[\d.]+\s+(L=[\d.]+)\s+ad=\S+ as=\S+ pd=\S+ ps=\S+"
        line = f"\\g<1>sky130_fd_pr__{model} W={width:g} \\g<2> {J(width)}"
        text, count = re.subn(pattern, line, text, flags=re.M)
        if count != 1:
            raise RuntimeError(f"spice/{name}.sp has {count} instances {inst}")
    return text


def subcircuits(sizes):
    changes = devices(sizes)
    return "\n".join(netlist(name, changes.get(name, {})) for name in SUBCIRCUITS)


# RING DECKS
def pwl(levels, vdd):
    """PWL source from (time, high) steps, with EDGE ramps."""
    points, level = [], levels[0][1]
    points.append(f"0 {vdd if level else 0:g}")
    for t, high in levels[1:]:
        points += [f"{t:.6e} {vdd if level else 0:g}", f"{t + EDGE:.6e} {vdd if high else 0:g}"]
        level = high
    return "PWL(" + " ".join(points) + ")"


def ring_circuit(sizes, corner, code, temp=None, freezes=(), stop=SPREAD_WINDOW[1]):
    """Bias, DAC and ring as the ring bench holds them, with the control pins driven as the logic drives them."""
    vdd = kit.CORNERS[corner]["vdd"]
    en = [(0, False), (1.5e-9, True)]
    for t in freezes:
        en += [(t, False), (t + HOLD, True)]
    lines = [kit.header(corner, temp, title="merit-stamp ring sizing run").rstrip(), subcircuits(sizes),
             f".include {os.path.join(ROOT, 'benches', 'tb.inc')}", f".include {CELLS}", "",
             "VDD VDD 0 {vdd}", "VDDB VDDB 0 {vdd}", "",
             "* BIAS AND DAC",
             "XIREF IREF 0 VDDB tb_iref",
             "XPU PU 0 tb_level level={vdd}",
             "XBIAS VDDB 0 IREF PU NB_PRE NB_CMP PB PUD ms_bias"]
    lines += [f"XT{b} T{b} 0 tb_level level={(code >> b & 1) * vdd:g}" for b in range(5)]
    lines += ["XDAC VDD 0 PB T0 T1 T2 T3 T4 IDAC ms_dac", "",
              "* RING",
              "XRING VDD 0 IDAC PU EN ENB PRE PREB Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 ms_mgro"]
    lines += [f"CQ{k} Q{k} 0 7f" for k in range(9)]
    lines += ["", "* READ LEVEL",
              "XSPARE VDDB 0 NSPARE QSPARE ms_mgro_read",
              f"VSPARE NSPARE 0 PWL(0 0 {stop / 2:.6e} {vdd:g} {stop:.6e} 0)", "",
              "* CONTROL",
              f"VPRE PRE_S 0 {pwl([(0, True), (1e-9, False)], vdd)}",
              f"VPREB PREB_S 0 {pwl([(0, False), (1e-9, True)], vdd)}",
              f"VEN EN_S 0 {pwl(en, vdd)}",
              f"VENB ENB_S 0 {pwl([(t, not high) for t, high in en], vdd)}"]
    lines += [f"XD{pin} {pin}_S 0 0 VDD VDD {pin} sky130_fd_sc_hd__{cell}"
              for pin, cell in (("PRE", "buf_2"), ("PREB", "buf_2"), ("EN", "buf_8"), ("ENB", "buf_8"))]
    return "\n".join(lines) + "\n"


RING_VECTORS = ["v(en)"] + [f"v(xring.n{k})" for k in range(9)] + ["v(nspare)", "v(qspare)"]


def ring_run(sizes, corner, code, temp, freezes, stop):
    """EN, the ring nodes and the spare buffer's ramp and output over one run, as table columns."""
    saved = " ".join(RING_VECTORS)
    return written_table(lambda path: ring_circuit(sizes, corner, code, temp, freezes, stop) + f"""
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save {saved}
tran {STEP:g} {stop:.6e}
wrdata {path} {saved}
.endc
.end
""")


def states(job):
    """Period and state spread at the node buffers' read level, or None when the states come out of order."""
    sizes, corner, temp, code, (start, stop) = job
    table = ring_run(sizes, corner, code, temp, (), stop)
    t, nodes = table[:, 0], table[:, 2:11]
    try:
        level, _ = ring_states.read_level(t, table[:, 11], table[:, 12])
        widths, _ = ring_states.state_widths(t, nodes, level, start, stop)
    except ring_states.StatesError:
        return None
    if widths.min() <= 0:
        return None
    worst, widest, narrowest = ring_states.spread(widths)
    return dict(period=float(widths.sum()), worst=worst, widest=widest, narrowest=narrowest)


def freeze_movement(sizes):
    """Movement of every node caught mid-swing at a freeze, from EN mid-rail to the end of the hold.

    Rising and falling nodes are kept apart, because a node also runs on a little in its own
    direction after EN crosses mid-rail.
    """
    vdd = kit.CORNERS[FREEZE_CORNER]["vdd"]
    table = ring_run(sizes, FREEZE_CORNER, FREEZE_CODE, None, FREEZES, FREEZES[-1] + HOLD + 1e-9)
    t, en, nodes = table[:, 0], table[:, 1], table[:, 2:11]
    falls = ring_states.crossings(t, en, vdd / 2, rising=False)
    rising, falling = [], []
    for start in FREEZES:
        near = falls[(falls > start) & (falls < start + 1e-9)]
        if len(near) != 1:
            raise RuntimeError(f"EN fell {len(near)} times after the freeze at {start * 1e9:.1f} ns")
        for k in range(9):
            level, before, after = np.interp([near[0], near[0] - 30e-12, near[0] + HOLD - 0.5e-9], t, nodes[:, k])
            if MID_SWING[0] * vdd <= level <= MID_SWING[1] * vdd:
                (rising if level > before else falling).append(after - level)
    if not rising or not falling:
        raise RuntimeError("the freezes did not catch nodes mid-swing in both directions")
    return rising, falling


def loop_bias(job):
    """VBP that the replica loop settles to, from the operating point with the ring preset."""
    sizes, corner, code = job
    out = kit.run(ring_circuit(sizes, corner, code) + """
.control
op
echo vbp = $&v(xring.vbp)
.endc
.end
""")
    return kit.values(out, "vbp")[-1]


def read_trip(job):
    """Input level at which a node buffer's output crosses VDD/2."""
    sizes, corner = job
    vdd = kit.CORNERS[corner]["vdd"]
    out = kit.run(kit.header(corner) + netlist("ms_mgro_read", devices(sizes)["ms_mgro_read"]) + f"""
VDD VDD 0 {{vdd}}
VN N 0 0
XB VDD 0 N Q ms_mgro_read
.control
dc VN 0 {vdd} 0.001
meas dc trip when v(q)={vdd / 2} rise=1
echo trip = $&trip
.endc
.end
""")
    return kit.values(out, "trip")[-1]


def pool_map(function, jobs):
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        return list(pool.map(function, jobs))


def cell(result, key="period", scale=1e9, form="{:.3f}"):
    return form.format(result[key] * scale) if result else "disorder"


def main():
    started = time.time()
    drawn = schematic_sizes()
    chosen = {}
    print("Each step varies one size and holds the others as drawn in spice/*.sp.")

    # HEADER THRESHOLD
    # The headroom is the overdrive the header gets with VBP at the amplifier's floor, and the
    # need is the overdrive at which it reaches gm/ID 5.
    print(f"\nHEADER THRESHOLD, L = {HEADER_L} um, W = {drawn['header_w']:g} um, drain at VDD/2, VBP at {VBP_FLOOR} V")
    print("  model           corner    |Vth| V  headroom V  need V")
    for model in HEADER_MODELS:
        fits = True
        for corner, c in kit.CORNERS.items():
            sweep = header_sweep(model, corner, drawn["header_w"])
            vsg = c["vdd"] - VBP_FLOOR
            vth = float(np.interp(vsg, sweep["vsg"], sweep["vth"]))
            top = int(np.argmax(sweep["gm_id"]))
            need = float(np.interp(-HEADER_GM_ID, -sweep["gm_id"][top:], sweep["vsg"][top:])) - vth
            fits &= vsg - vth >= need
            print(f"  {model:15s} {corner:8s}  {vth:7.3f}  {vsg - vth:10.3f}  {need:6.3f}")
        if fits and "header_model" not in chosen:
            chosen["header_model"] = model
    if "header_model" not in chosen:
        raise SystemExit("no header type has the headroom at every corner")
    print(f"chosen header {chosen['header_model']}, the first with the headroom for gm/ID {HEADER_GM_ID:g} "
          "at every corner")

    # HEADER WIDTH
    trials = [dict(drawn, header_model=chosen["header_model"], header_w=w) for w in HEADER_WIDTHS]
    found = pool_map(loop_bias, [(trial, "ss_cold", 31) for trial in trials])
    print(f"\nHEADER WIDTH, {chosen['header_model']}, loop VBP at ss_cold, code 31 (ring and replica headers)")
    print("  W um   VBP V")
    for w, vbp in zip(HEADER_WIDTHS, found):
        print(f"  {w:4g}  {vbp:6.3f}")
    usable = [w for w, vbp in zip(HEADER_WIDTHS, found) if vbp >= VBP_FLOOR + HEADER_MARGIN]
    if not usable:
        raise SystemExit(f"no header width keeps VBP at or above {VBP_FLOOR + HEADER_MARGIN:g} V")
    chosen["header_w"] = usable[0]
    print(f"chosen header W = {usable[0]:g} um, the narrowest with VBP at or above {VBP_FLOOR + HEADER_MARGIN:g} V")

    # FOOTER SHARE
    ends = (SLOW_END, FAST_END)
    trials = [dict(drawn, footer_share=share) for share in FOOTER_SHARES]
    found = pool_map(states, [(trial, end["corner"], end["temp"], end["code"], PERIOD_WINDOW)
                              for trial in trials for end in ends])
    slow_max, fast_min = SLOW_END["limit"] / RANGE_MARGIN, FAST_END["limit"] * RANGE_MARGIN
    print(f"\nFOOTER SHARE, IDAC diode W = {idac_diode():g} um, ring period at the ends of the trim range")
    print(f"  slow end: ss, {kit.CORNERS['ss_cold']['vdd']} V, 27 C, code 31, at most {slow_max * 1e9:.3f} ns; "
          f"fast end: ff, {kit.CORNERS['ff_hot']['vdd']} V, 27 C, code 0, at least {fast_min * 1e9:.3f} ns")
    print("  share  footer W  replica W  slow ns  fast ns")
    for n, (share, trial) in enumerate(zip(FOOTER_SHARES, trials)):
        slow, fast = found[2 * n], found[2 * n + 1]
        fits = slow and fast and slow["period"] <= slow_max and fast["period"] >= fast_min
        print(f"  {share:5.3g}  {footer_width(trial):8g}  {replica_width(trial):9g}  {cell(slow):>7s}  "
              f"{cell(fast):>7s}" + ("" if fits else "  out of range"))
        if fits and "footer_share" not in chosen:
            chosen["footer_share"] = share
    if "footer_share" not in chosen:
        raise SystemExit("no footer share keeps both ends of the trim range")
    print(f"chosen footer share {chosen['footer_share']:g} (W = {footer_width(dict(drawn, **chosen)):g} um), "
          f"the smallest that keeps both ends with {100 * (RANGE_MARGIN - 1):.0f}% in hand")

    # PMOS INPUT
    # Each node drives three inputs, so the gate load below is three gates.
    trials = [dict(drawn, input_p=w) for w in INPUT_WIDTHS]
    loads = [3 * input_gate("ss_cold", "pfet_01v8", w, INPUT_L) for w in INPUT_WIDTHS]
    bias = pool_map(loop_bias, [(trial, "ss_cold", 31) for trial in trials])
    found = pool_map(states, [(trial, "ss_cold", None, 31, PERIOD_WINDOW) for trial in trials])
    print(f"\nPMOS INPUT, pfet_01v8, L = {INPUT_L} um, at ss_cold, code 31 (ring and replica inputs)")
    print("  W um  gate load fF  VBP V  period ns")
    usable = []
    for w, load, vbp, result in zip(INPUT_WIDTHS, loads, bias, found):
        print(f"  {w:4g}  {load * 1e15:12.2f}  {vbp:5.3f}  {cell(result):>9s}"
              + ("" if vbp >= VBP_FLOOR else f"  VBP under {VBP_FLOOR} V"))
        if result and vbp >= VBP_FLOOR:
            usable.append((result["period"], w))
    if not usable:
        raise SystemExit("no PMOS input keeps VBP at or above the floor")
    chosen["input_p"] = min(usable)[1]
    print(f"chosen PMOS input W = {chosen['input_p']:g} um, the fastest at ss_cold, code 31 of those that "
          f"keep VBP at or above {VBP_FLOOR} V")

    # ENABLES
    # A lift common to rising and falling nodes makes the decoded states alternate, while a node
    # running on in its own direction only delays every edge alike, so the pair is judged on the lift.
    trials = [dict(drawn, enable_p=p, enable_n=n) for p, n in ENABLE_PAIRS]
    found = pool_map(freeze_movement, trials)
    print(f"\nENABLES, L = 0.15 um, nodes caught mid-swing by {len(FREEZES)} freezes at {FREEZE_CORNER}, "
          f"code {FREEZE_CODE}, EN and ENB from buf_8")
    print("  P/N um  rising mV  falling mV  lift mV  nodes")
    lifts = []
    for (p, n), (rising, falling) in zip(ENABLE_PAIRS, found):
        lift = (np.mean(rising) + np.mean(falling)) / 2
        lifts.append((abs(lift), (p, n)))
        print(f"  {p:g}/{n:g}  {np.mean(rising) * 1e3:11.1f}  {np.mean(falling) * 1e3:10.1f}  {lift * 1e3:7.1f}  "
              f"{len(rising)} + {len(falling)}")
    chosen["enable_p"], chosen["enable_n"] = min(lifts)[1]
    print(f"chosen enables XMPE W = {chosen['enable_p']:g} um, XMNE W = {chosen['enable_n']:g} um, the smallest "
          "lift (mean of the rising and falling nodes' movement)")

    # NODE BUFFER
    trials = [dict(drawn, read_p=w) for w in READ_P_WIDTHS]
    found = pool_map(read_trip, [(trial, corner) for trial in trials for corner in kit.CORNERS])
    print(f"\nNODE BUFFER, first inverter, N W = {drawn['read_n']:g} um, trip against VDD/2 (mV)")
    print("  P um  P/N   " + "  ".join(f"{corner:>7s}" for corner in kit.CORNERS) + "   worst")
    worst = []
    for n, w in enumerate(READ_P_WIDTHS):
        errors = [found[n * len(kit.CORNERS) + k] - c["vdd"] / 2 for k, c in enumerate(kit.CORNERS.values())]
        worst.append((max(abs(e) for e in errors), w))
        print(f"  {w:4g}  {w / drawn['read_n']:4.2f}  " + "  ".join(f"{e * 1e3:+7.1f}" for e in errors)
              + f"  {worst[-1][0] * 1e3:6.1f}")
    best = min(worst)[0]
    chosen["read_p"] = min(w for error, w in worst if error <= best + TRIP_TIE)
    print(f"chosen node buffer P W = {chosen['read_p']:g} um (P/N {chosen['read_p'] / drawn['read_n']:.2f}), "
          f"the narrowest within {TRIP_TIE * 1e3:g} mV of the smallest worst trip error, because its gate "
          "loads the ring node")

    # REPLICA RATIO
    # More replica current also takes VBP lower, so a ratio must leave VBP at or above the floor.
    cases = [(corner, code) for corner in kit.CORNERS for code in (0, 31)]
    trials = [dict(drawn, replica_ratio=ratio) for ratio in REPLICA_RATIOS]
    bias = pool_map(loop_bias, [(trial, "ss_cold", 31) for trial in trials])
    found = pool_map(states, [(trial, corner, None, code, SPREAD_WINDOW) for trial in trials for corner, code in cases])
    print("\nREPLICA RATIO, replica footer / ring footer, state spread read at the buffers' level (%), "
          "VBP at ss_cold, code 31")
    print("  ratio  replica W  " + "  ".join(f"{corner:>7s} {code:<2d}" for corner, code in cases) + "   worst  VBP V")
    usable = []
    for n, (ratio, trial, vbp) in enumerate(zip(REPLICA_RATIOS, trials, bias)):
        results = found[n * len(cases):(n + 1) * len(cases)]
        spread = max(r["worst"] if r else np.inf for r in results)
        if vbp >= VBP_FLOOR:
            usable.append((spread, ratio))
        print(f"  {str(ratio):>5s}  {replica_width(trial):9g}  "
              + "  ".join(f"{cell(r, 'worst', 1, '{:.1f}'):>10s}" for r in results) + f"  {spread:6.1f}  {vbp:5.3f}")
    if not usable:
        raise SystemExit("no replica ratio keeps VBP at or above the floor")
    chosen["replica_ratio"] = min(usable)[1]
    print(f"chosen replica ratio {chosen['replica_ratio']} (replica footer W = "
          f"{replica_width(dict(drawn, **chosen)):g} um), the smallest worst spread with VBP at or above the floor")

    # AGAINST THE SCHEMATIC
    sizes = dict(drawn, **chosen)
    print("\nCHOSEN SIZES AGAINST spice/*.sp")
    differ, count = {}, 0
    for name, changes in devices(sizes).items():
        drawn_devices = instances(name)
        for inst, (model, width) in changes.items():
            count += 1
            was = (drawn_devices[inst]["model"], drawn_devices[inst]["w"])
            if was != (model, width):
                differ.setdefault((name, model, width) + was, []).append(inst)
    for (name, model, width, was_model, was_width), names in differ.items():
        print(f"  {name} {' '.join(names)}: chosen {model} W = {width:g} um, drawn {was_model} W = {was_width:g} um")
    print(f"  {count - sum(map(len, differ.values()))} of {count} sized instances match the schematic")
    if differ:
        vbp = loop_bias((sizes, "ss_cold", 31))
        print(f"  loop VBP at ss_cold, code 31 with every chosen size at once: {vbp:.3f} V"
              + ("" if vbp >= VBP_FLOOR else f", under the {VBP_FLOOR} V floor"))

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"\nngspice CPU {(children.ru_utime + children.ru_stime) / 60:.1f} min, script CPU "
          f"{own.ru_utime + own.ru_stime:.0f} s, wall {(time.time() - started) / 60:.1f} min")


if __name__ == "__main__":
    main()
