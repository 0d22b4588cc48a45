"""Size the replica-bias loop of ms_starve from kit sweeps."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from ring import printed_table  # noqa: E402

J = kit.junctions
UNIT_CURRENT = 100e-6 / 62
IDAC = {code: (31 + code) * UNIT_CURRENT for code in (0, 8, 31)}
IDAC_DIODE_W = 4.0
L = 0.5
# VBP that the loop settles to at codes 31 and 0 (loop bench, schematic)
VBP = {"tt": (0.93, 1.08), "ss_cold": (0.41, 0.77), "ff_hot": (1.26, 1.41)}
HEADERS = 28                  # 27 ring headers and the replica's
TAIL_SHARE = 0.25             # tail / IDAC, so the block stays within 40 uA at tt, code 8
PAIR_GM_ID = 17               # near weak inversion, for gm per current, with a small gate on X
UNITY = 75e6                  # crossing the X pole is placed for; the decap below brings the real one lower
POLE_SPREAD = 2.5             # X pole over the crossing
REF_CURRENT = 2.5e-6          # reference divider at 1.98 V
# VBP decoupling, lvt W = 10 um. Chosen in ring bench runs with a freeze and a preset 6.5 and 10 ns
# later at ss_cold, codes 8 and 12: L = 10 um let the preset kick stand 1.1% off VBP 3.5 ns on,
# L = 20 um keeps it inside 1% throughout.
DECAP_L = 20
SWITCH_DROP = 10e-3
OFFSET_SLACK = 1e-3          # a wider mirror must cut the offset by more than this
MIRRORS = [(model, w) for model in ("pfet_01v8_lvt", "pfet_01v8") for w in (2, 4, 8)]


# DEVICE TABLES
def diode(corner, model, width, current=None):
    """|VGS| against drain current of a diode-connected device, or |VGS| at one current."""
    p = model.startswith("p")
    if p:
        dut = f"VS S 0 {{vdd}}\nVG S G 0\nXM G G S S sky130_fd_pr__{model} W={width} L={L} {J(width)}\n"
    else:
        dut = f"VG G 0 0\nXM G G 0 0 sky130_fd_pr__{model} W={width} L={L} {J(width)}\n"
    deck = kit.header(corner) + dut + """
.control
set width=1000
set height=100000
set nobreak
dc VG 0.2 1.5 0.002
let id = abs(i(VG))
print id
.endc
.end
"""
    table = printed_table(kit.run(deck))
    vgs, drain = table[:, 1], table[:, 2]
    if current is None:
        return vgs, drain
    return float(np.interp(math.log(current), np.log(drain), vgs))


def pair_width(current):
    """Width at PAIR_GM_ID from the tt gm/ID table of nfet_01v8_lvt at L = 0.5 um."""
    vgs, drain = diode("tt", "nfet_01v8_lvt", 1)
    gm_id = np.gradient(np.log(drain), vgs)
    k = np.argmin(abs(gm_id - PAIR_GM_ID))
    return max(1.0, round(current / drain[k] * 2) / 2)


def resistance_per_um(corner="tt"):
    deck = kit.header(corner) + """
V1 A 0 1
XR A 0 0 sky130_fd_pr__res_high_po w=0.35 l=100
.control
op
let r = 1 / abs(i(V1)) / 100
echo ohm_per_um = $&r
.endc
.end
"""
    return kit.values(kit.run(deck), "ohm_per_um")[-1]


def switch_drop(corner, width, current):
    deck = kit.header(corner) + f"""
IS 0 D {current}
XM D G 0 0 sky130_fd_pr__nfet_01v8 W={width} L=0.15 {J(width)}
VG G 0 {{vdd}}
.control
op
echo drop = $&v(d)
.endc
.end
"""
    return kit.values(kit.run(deck), "drop")[-1]


# REPLICA AND VBP LOAD
def replica_deck(corner, code, decap_l, pair_w, vbp, control):
    return kit.header(corner) + f"""
VDD VDD 0 {{vdd}}
IDAC VDD IDAC {IDAC[code]}
XMDN IDAC IDAC 0 0 sky130_fd_pr__nfet_01v8 W={IDAC_DIODE_W} L=0.5 {J(IDAC_DIODE_W)}
XRH RH VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 {J(10)}
XRP RPU 0 RH VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 {J(2)}
XRPE X 0 RPU VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 {J(8)}
XRNE X VDD RPD 0 sky130_fd_pr__nfet_01v8 W=3 L=0.15 {J(3)}
XRN RPD VDD RF 0 sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 {J(0.84)}
XRF RF IDAC 0 0 sky130_fd_pr__nfet_01v8 W=3.73 L=0.5 {J(3.73)}
XMC VDD VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L={decap_l} {J(10)}
XM1 D1 X TAIL 0 sky130_fd_pr__nfet_01v8_lvt W={pair_w} L={L} {J(pair_w)}
VD1 D1 0 {{vdd/2}}
VT TAIL 0 0.3
CWX X 0 2f
VX X 0 {{vdd/2}} ac 0
VB VBP 0 {vbp} ac 0
.control
{control}
.endc
.end
"""


def replica(corner, code, decap_l, pair_w):
    """VBP that balances the replica with X at VDD/2, the header's gm into X, and the X and VBP loads."""
    sweep = replica_deck(corner, code, decap_l, pair_w, 0, """set width=1000
set height=100000
set nobreak
dc VB 0.2 1.7 0.001
let ix = i(VX)
print ix""")
    table = printed_table(kit.run(sweep))
    vb, ix = table[:, 1], table[:, 2]
    k = np.nonzero(np.sign(ix[1:]) != np.sign(ix[:-1]))[0]
    if len(k) != 1:
        raise RuntimeError("the replica does not balance once over the VBP sweep")
    k = k[0]
    vbp = vb[k] - ix[k] * (vb[k + 1] - vb[k]) / (ix[k + 1] - ix[k])
    gm = abs((ix[k + 1] - ix[k]) / (vb[k + 1] - vb[k]))
    ac = replica_deck(corner, code, decap_l, pair_w, vbp, """alter VX ac = 1
ac lin 1 10meg 10meg
let cx = abs(imag(i(VX))) / (2 * pi * 10e6)
let gx = abs(real(i(VX)))
echo cx = $&cx
echo gx = $&gx
alter VX ac = 0
alter VB ac = 1
ac lin 1 10meg 10meg
let cb = abs(imag(i(VB))) / (2 * pi * 10e6)
echo cb = $&cb""")
    out = kit.run(ac)
    return dict(vbp=vbp, gm=gm, cx=kit.values(out, "cx")[-1], gx=kit.values(out, "gx")[-1],
                cb=kit.values(out, "cb")[-1])


# AMPLIFIER OFFSET
def offset(corner, model, width, pair_w, tail, vbp):
    """Input offset of the five-transistor amplifier with its output held at VBP."""
    half = kit.CORNERS[corner]["vdd"] / 2
    deck = kit.header(corner) + f"""
VDD VDD 0 {{vdd}}
VREF REF 0 {{vdd/2}}
VX X 0 {{vdd/2}}
VO VBP 0 {vbp}
XM1 D1 X TAIL 0 sky130_fd_pr__nfet_01v8_lvt W={pair_w} L={L} {J(pair_w)}
XM2 VBP REF TAIL 0 sky130_fd_pr__nfet_01v8_lvt W={pair_w} L={L} {J(pair_w)}
XM3 D1 D1 VDD VDD sky130_fd_pr__{model} W={width} L={L} {J(width)}
XM4 VBP D1 VDD VDD sky130_fd_pr__{model} W={width} L={L} {J(width)}
IT TAIL 0 {tail}
.control
set width=1000
set height=100000
set nobreak
dc VX {half - 0.1:.4f} {half + 0.1:.4f} 0.0005
let io = i(VO)
print io
.endc
.end
"""
    table = printed_table(kit.run(deck))
    vx, io = table[:, 1], table[:, 2]
    k = np.nonzero(np.sign(io[1:]) != np.sign(io[:-1]))[0]
    if len(k) != 1:
        return math.inf
    k = k[0]
    return vx[k] - io[k] * (vx[k + 1] - vx[k]) / (io[k + 1] - io[k]) - kit.CORNERS[corner]["vdd"] / 2


def header_gate(corner, vbp):
    """Gate capacitance of one lvt header at VBP with its drain at VDD/2."""
    deck = kit.header(corner) + f"""
VDD VDD 0 {{vdd}}
VD D 0 {{vdd/2}}
VG G 0 {vbp} ac 1
XM D G VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 {J(10)}
.control
ac lin 1 10meg 10meg
let c = abs(imag(i(VG))) / (2 * pi * 10e6)
echo c = $&c
.endc
.end
"""
    return kit.values(kit.run(deck), "c")[-1]


# START-UP PULL-DOWN
def trip(corner):
    """X at which KQ crosses VDD/2 in the start-up detector (RB at VSS), its bias and its pull-down."""
    half = kit.CORNERS[corner]["vdd"] / 2
    deck = kit.header(corner) + f"""
VDD VDD 0 {{vdd}}
VX X 0 0
XMKB KQ 0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 {J(0.42)}
XMKS KQ X 0 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 {J(0.42)}
XMKD D KQ 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 {J(2)}
VD D 0 {{vdd/2}}
.control
set width=1000
set height=100000
set nobreak
dc VX 0 {half:.4f} 0.002
let kq = v(kq)
let bias = -i(VDD)
let pull = i(VD)
print kq bias pull
.endc
.end
"""
    table = printed_table(kit.run(deck))
    x, kq = table[:, 1], table[:, 2]
    k = np.nonzero((kq[1:] < half) & (kq[:-1] >= half))[0]
    if len(k) != 1:
        raise RuntimeError(f"the start-up detector does not trip once at {corner}")
    k = k[0]
    return x[k] + (half - kq[k]) * (x[k + 1] - x[k]) / (kq[k + 1] - kq[k]), table[-1, 3], abs(table[0, 4])


def main():
    # TAIL AND PAIR
    tail = TAIL_SHARE * IDAC[8]
    tail_w = TAIL_SHARE * IDAC_DIODE_W
    pair_w = pair_width(tail / 2)
    print(f"tail W = {tail_w} um ({tail * 1e6:.1f} uA at code 8), pair nfet_01v8_lvt W = {pair_w} um, L = {L} um "
          f"(gm/ID {PAIR_GM_ID} at {tail / 2 * 1e6:.1f} uA, tt)")
    for corner, c in kit.CORNERS.items():
        vgs = diode(corner, "nfet_01v8_lvt", pair_w, TAIL_SHARE * IDAC[31] / 2)
        print(f"  {corner:8s} tail node {c['vdd'] / 2 - vgs:.3f} V at code 31, VBP down to {VBP[corner][0]} V")

    # MIRROR
    # The mirror decides the pair's drain voltages against VBP, and so the systematic offset at X.
    print("mirror: amplifier offset at the ends of the VBP range (codes 31 and 0)")
    found = []
    for model, w in MIRRORS:
        cells = []
        for corner in kit.CORNERS:
            for code, vbp in zip((31, 0), VBP[corner]):
                cells.append(offset(corner, model, w, pair_w, TAIL_SHARE * IDAC[code], vbp))
        worst = max(abs(v) for v in cells)
        print(f"  {model} W = {w} um: " + " ".join(f"{v * 1e3:+.1f}" for v in cells) + f" mV, worst {worst * 1e3:.1f} mV")
        found.append((worst, w, model))
    least = min(found)[0]
    best = min((w, worst, model) for worst, w, model in found if worst <= least + OFFSET_SLACK)
    print(f"chosen mirror {best[2]} W = {best[0]} um, the narrowest within {OFFSET_SLACK * 1e3:.0f} mV of the best")

    # X TERMINATION
    # The X pole sits POLE_SPREAD above the crossing, and the crossing fixes the pair's gm.
    loop = replica("tt", 8, DECAP_L, pair_w)
    c_vbp = (HEADERS - 1) * header_gate("tt", loop["vbp"]) + loop["cb"]
    r_t = round(1 / (2 * math.pi * POLE_SPREAD * UNITY * loop["cx"]) / 5e3) * 5e3
    r_x = 1 / (1 / r_t + loop["gx"])
    gm_pair = 2 * math.pi * UNITY * c_vbp / (loop["gm"] * r_x)
    vgs, drain = diode("tt", "nfet_01v8_lvt", pair_w)
    gm_have = float(np.interp(math.log(tail / 2), np.log(drain), np.gradient(np.log(drain), vgs))) * tail / 2
    print(f"replica at tt, code 8: VBP {loop['vbp']:.3f} V, header gm into X {loop['gm'] * 1e6:.0f} uS, "
          f"X {loop['cx'] * 1e15:.1f} fF with the pair's gate, VBP {c_vbp * 1e12:.2f} pF with the decap")
    print(f"termination {r_t / 1e3:.1f} kohm for the X pole at {POLE_SPREAD * UNITY / 1e6:.0f} MHz; "
          f"X sees {r_x / 1e3:.1f} kohm with the replica's own conductance; the pair needs {gm_pair * 1e6:.0f} uS "
          f"for {UNITY / 1e6:.0f} MHz and has {gm_have * 1e6:.0f} uS")
    ohm = resistance_per_um()
    term_l = round(2 * r_t / ohm)
    ref_r = max(c["vdd"] for c in kit.CORNERS.values()) / (2 * REF_CURRENT)
    ref_l = round(ref_r / ohm)
    print(f"res_high_po w = 0.35 um: {ohm:.0f} ohm/um; termination l = {term_l} um each "
          f"({term_l * ohm / 1e3:.0f} kohm), reference l = {ref_l} um each ({ref_l * ohm / 1e3:.0f} kohm)")

    # SLEEP SWITCHES
    i_term = 1.8 / (2 * term_l * ohm)
    i_ref = 1.8 / (2 * ref_l * ohm)
    for w in (1, 2, 3, 4):
        drop = switch_drop("ss_cold", w, i_term)
        if drop <= SWITCH_DROP:
            break
    ref_w = max(0.42, round(w * i_ref / i_term, 2))
    print(f"termination switch W = {w} um ({drop * 1e3:.1f} mV at ss_cold), reference switch W = {ref_w} um "
          f"({switch_drop('ss_cold', ref_w, i_ref) * 1e3:.1f} mV)")

    # START-UP PULL-DOWN
    for corner, c in kit.CORNERS.items():
        x_trip, bias, pull = trip(corner)
        print(f"  {corner:8s} detector trips at X = {x_trip:.3f} V ({c['vdd'] / 2 - x_trip:.2f} V under VREF), "
              f"{bias * 1e6:.2f} uA with X at VREF, pull-down {pull * 1e6:.0f} uA")

    # CURRENT
    total = tail + i_term + i_ref
    print(f"at tt, code 8: tail {tail * 1e6:.1f} + termination {i_term * 1e6:.1f} + reference {i_ref * 1e6:.1f} "
          f"= {total * 1e6:.1f} uA besides the replica")


if __name__ == "__main__":
    main()
