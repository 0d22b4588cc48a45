# Usage: python3 layout/ms_tdc_core.py [OUT.gds]

import math
import os
import sys

import gdstk

# SIZES (W, L in um; they must agree with spice/ms_tdc_core.sp, and LVS says when they do not)
DAC_W, DAC_L = 2.4, 1.6
DAC_BASE = 31                      # always-on units
DAC_GROUPS = [1, 2, 4, 8, 16]      # units switched by T0..T4
DAC_COLS, DAC_ROWS = 16, 4        # inner array, with a ring of dummy units around it
STAGES = 9
STAGE_INPUTS = (1, 3, 5)           # stage k takes nodes k-1, k-3, k-5 on its inputs A, B, C
PRESET_HIGH = {0, 1, 3, 5, 7}      # stages preset high (PREB drives their pull-up)
HEAD, FOOT = (14.0, 0.5), (3.2, 0.5)               # XMHx (lvt) and XMFx, the starved header and footer
IN_P, IN_N = (2.0, 0.15), (0.84, 0.15)             # XMPx, XMNx (lvt)
EN_P, EN_N = (6.0, 0.15), (3.0, 0.15)              # XMPE, XMNE
PRE_P, PRE_N = (3.0, 0.15), (1.5, 0.15)            # XMPP, XMNP
READ_N, READ_P = (0.84, 0.15), (2.0, 0.15)         # both inverters of ms_mgro_read
TRIM_INV_N, TRIM_INV_P = (0.42, 0.15), (0.42, 0.15)   # XMINk, XMIPk
TRIM_DRV_N, TRIM_DRV_P = (0.42, 0.15), (0.84, 0.15)   # XMDNk, XMDPk
SWITCH_N, SWITCH_P = (0.42, 0.15), (0.42, 0.15)       # XMSk, XMUk
DECAP_PB = (4.0, 4.0)              # XMCPB

# STARVE BIAS (ms_starve; the replica's headers and inputs are the stage's own sizes)
BIAS_DN, REPLICA_FOOT = (4.0, 0.5), (3.73, 0.5)    # XMDN, the IDAC diode, and XRFx
REPLICA_EN_P, REPLICA_EN_N = (18.0, 0.15), (9.0, 0.15)             # XRPE, XRNE
AMP_IN, AMP_LOAD, AMP_TAIL = (4.0, 0.5), (4.0, 0.5), (1.0, 0.5)   # XM1 and XM2 (lvt), XM3 and XM4, XM5
SLEEP_P, SWITCH_REF, SWITCH_TERM = (0.42, 2.0), (0.42, 0.15), (6.0, 0.15)   # XMSL, XMSW, XMST
KICK_BIAS, KICK_SENSE, KICK_DRIVE = (0.42, 8.0), (0.42, 1.0), (2.0, 0.5)   # XMKB, XMKS (lvt), XMKD
FILTER_CAP, CAP_VBP = (4.0, 3.0), (10.0, 20.0)     # XMPF, XMC (lvt)
RES_W = 0.35                                        # every res_high_po
REF_L, TERM_L, FILTER_L = 394.0, 20.0, 108.0       # XR1 and XR2, XR3 and XR4, XRPF
REF_SEGMENTS, TERM_SEGMENTS, FILTER_SEGMENTS = 6, 2, 8   # stripes per resistor, even in a pair

# FOLDING (widest finger drawn, so that every diffusion stays within 15 um of a tap for LU.2 and LU.3)
FINGER_P = 10.0       # P devices of both rows
FINGER_N = 3.2        # N devices of both rows, so that XMNE is one finger and the footers fold with the headers
FINGER_DAC = 3.0      # DAC units, always an even count so that neighbouring units share VDD

# RING PLACEMENT
LOOP = (0, 7, 5, 3, 1, 8, 6, 4, 2)    # stage at each place; the readers of a node sit 2, 3 and 4 places on
LOWER = 5                             # places 0..4 run right in the lower row, 5..8 back left in the upper row
UPPER_SHIFT = 0.0                     # place 5 stands this far left of place 4
ACCESS_X = 4.0                        # centre of a cell's lane access points, from its left diffusion edge
ACCESS = {"A": -2.4, "B": -1.08, "C": 0.24, "J": 1.28, "Y": 2.32}   # in loop order, mirrored in the upper row
LANE_PITCH, LANE_W, LANE_GAP = 0.75, 0.14, 0.3   # the last, outermost lane to the rail beside it
PINS = ("A", "B", "C", "Y")           # ring node pins, drawn narrow in the stage channel

# LAYERS (layer, datatype) from the kit's layers_def.py
NWELL, DIFF, TAP, POLY = (64, 20), (65, 20), (65, 44), (66, 20)
LICON, LI, MCON, MET1 = (66, 44), (67, 20), (67, 44), (68, 20)
VIA1, MET2, VIA2, MET3 = (68, 44), (69, 20), (69, 44), (70, 20)
NSDM, PSDM, LVTN, NPC = (93, 44), (94, 20), (125, 44), (95, 20)
RPM, POLY_RES = (86, 20), (66, 13)
PIN_TEXT = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}

# RULES USED (um)
GRID = 0.005
CUT, CUT_PITCH = 0.17, 0.34   # licon and mcon
PC_TO_DIFF = 0.24     # poly contact to diffusion (licon.14, 0.235 to P diffusion)
SD_MIN = 0.42         # gate centre to S/D contact centre, at least
NOTCH = 0.22          # a long gate's edge to a contact it shares with a wider diffusion (poly.4)
DIFF_END = 0.06       # diffusion past a contact
DIFF_GAP = 0.34       # diffusion to diffusion between columns
FAR_GAP = 0.55        # diffusion far edge to its tap strip, with room for a strap
STRAP_GAP = 0.21      # diffusion far edge to the li strap of a folded device
TAP_GAP = 0.3         # DAC diffusion to the n-tap strips between row pairs
STUB = 0.26           # met1 stub width, one via1 wide
TRACK = DROP = 0.30   # met2 track and met3 drop widths, one via2 wide
SLOT = 0.48           # channel track pitch
RAIL = 0.48           # met1 rail height
TAP_H = 0.41          # tap strip height
WELL_OVER, IMPLANT_OVER = 0.18, 0.125   # nwell over P diffusion and N tap, nsdm/psdm over diffusion
LVT_OVER, LVT_SHARED = 0.18, 0.38       # lvt over diffusion and past a gate edge (lvtn.4b), or at least from
                                        # the gate centre beside a non-lvt device

# PRIMITIVES
def snap(v):
    return math.floor(v / GRID + 0.5) * GRID

class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def box(self, layer, x, y, half_w, half_h):
        self.rect(layer, x - half_w, y - half_h, x + half_w, y + half_h)

    def label(self, layer, text, x, y):
        lay, kind = PIN_TEXT[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=lay, texttype=kind))

    def mcon(self, x, y):
        self.box(MCON, x, y, CUT / 2, CUT / 2)

    def via1(self, x, y):
        for layer, w, h in ((VIA1, 0.075, 0.075), (MET1, 0.13, 0.16), (MET2, 0.16, 0.15)):
            self.box(layer, x, y, w, h)

    def via2(self, x, y):
        for layer, w, h in ((VIA2, 0.1, 0.1), (MET2, 0.185, 0.15), (MET3, 0.18, 0.18)):
            self.box(layer, x, y, w, h)

    def stack13(self, x, y):
        self.via1(x, y)
        self.via2(x + 0.45, y)
        self.rect(MET2, x - 0.16, y - 0.15, x + 0.635, y + 0.15)

# DEVICES
RAILS = ("VDD", "VSS")

def fingers(devices, widest, even=False):
    """Fewest fingers that keep each device no wider than widest, with widths on the grid."""
    n = max(1, max(math.ceil(m.total / widest(m) - 1e-9) for m in devices))
    while any(round(m.total / GRID) % n for m in devices) or (even and n % 2):
        n += 1
    return n

class Mos:
    """One transistor: 'n' or 'p', W, L, lvt, its left, gate and right nets, gate contact offset, pitch
    and the net at both ends when folded evenly."""

    def __init__(self, kind, size, nets, lvt=False, gate_dx=0.0, pitch=SD_MIN, outer=None):
        self.kind, (self.total, self.l), self.lvt = kind, size, lvt
        self.gate_dx, self.pitch, self.outer = gate_dx, pitch, outer
        left, self.gate, right = nets.split()
        self.ends = (left, right)
        self.fold(1)

    def fold(self, nf, outer=None):
        """Split into nf fingers. An even count puts outer at both ends, by default the net off the rails."""
        a, b = self.ends
        outer = outer or self.outer
        if nf % 2 == 0:
            if outer is None:
                outer = a if b in RAILS or a not in RAILS else b
            a, b = outer, (b if outer == a else a)
        self.nf, self.w = nf, self.total / nf
        self.contacts = [a if i % 2 == 0 else b for i in range(nf + 1)]
        self.left, self.right = self.contacts[0], self.contacts[-1]

    def sd(self):
        return max(self.l / 2 + 0.055 + CUT / 2, self.pitch)

def draw_mos(d, m, x, edge, face, sd, gate_dx=0.0, skip=(), lvt_sides=(), strap=None):
    """m centred at x, its diffusion from edge away from face (+1: contacts face up), the contacts of
    strap joined past the far edge. Returns for each contact and 'g' the (x, y) near and far."""
    far = edge - face * m.w
    xs = [x + (2 * i - m.nf) * sd for i in range(m.nf + 1)]
    gates = [(a + b) / 2 for a, b in zip(xs, xs[1:])]
    end = CUT / 2 + DIFF_END
    d.rect(DIFF, xs[0] - end, edge, xs[-1] + end, far)

    # gates and their contact on the channel side
    y_pc = edge + face * (PC_TO_DIFF + CUT / 2)
    gx = gates[(m.nf - 1) // 2] + gate_dx
    for g in gates:
        d.rect(POLY, g - m.l / 2, far - face * 0.13, g + m.l / 2, y_pc)
    pad = CUT / 2 + 0.08
    d.rect(POLY, min(gates[0] - m.l / 2, gx - pad), y_pc - face * (CUT / 2 + 0.05),
           max(gates[-1] + m.l / 2, gx + pad), y_pc + face * (CUT / 2 + 0.05))
    d.box(LICON, gx, y_pc, CUT / 2, CUT / 2)
    d.box(NPC, gx, y_pc, 0.185, 0.185)
    d.box(LI, gx, y_pc, CUT / 2, CUT / 2 + 0.08)
    d.mcon(gx, y_pc)

    # source and drain contact columns
    n = max(1, int((m.w - 2 * DIFF_END - CUT) / CUT_PITCH + 1e-6) + 1)
    span = (n - 1) * CUT_PITCH
    lo = min(edge, far)
    first = snap(lo + m.w / 2 - span / 2)
    near_c, far_c = edge - face * CUT / 2, far + face * CUT / 2
    pins, strapped = {"g": ((gx, y_pc), (gx, y_pc))}, []
    for i, sx in enumerate(xs):
        pins[i] = ((sx, near_c), (sx, far_c))
        if m.contacts[i] == strap:
            strapped.append(sx)
        if (i == 0 and "l" in skip) or (i == m.nf and "r" in skip):
            continue
        for j in range(n):
            d.box(LICON, sx, first + j * CUT_PITCH, CUT / 2, CUT / 2)
        d.rect(LI, sx - CUT / 2, min(lo, first - CUT / 2 - 0.08), sx + CUT / 2,
               max(lo + m.w, first + span + CUT / 2 + 0.08))

    # strap beyond the far edge, clear of the rail contacts' li
    if len(strapped) > 1:
        y_in, y_out = far - face * STRAP_GAP, far - face * (STRAP_GAP + CUT)
        for sx in strapped:
            d.rect(LI, sx - CUT / 2, far, sx + CUT / 2, y_out)
        d.rect(LI, strapped[0] - CUT / 2, y_in, strapped[-1] + CUT / 2, y_out)

    if m.lvt:
        reach = max(LVT_SHARED, m.l / 2 + LVT_OVER)
        left = gates[0] - reach if "l" in lvt_sides else xs[0] - end - LVT_OVER
        right = gates[-1] + reach if "r" in lvt_sides else xs[-1] + end + LVT_OVER
        d.rect(LVTN, left, edge + face * LVT_OVER, right, far - face * LVT_OVER)
    return pins

def cuts(d, layer, a, b, length, pitch, fixed, vertical=False):
    """As many square cuts as fit in length at pitch, centred on a..b, at the other coordinate fixed."""
    n = int(length / pitch) + 1
    start = snap((a + b) / 2 - (n - 1) * pitch / 2)
    for i in range(n):
        x, y = (fixed, start + i * pitch) if vertical else (start + i * pitch, fixed)
        d.box(layer, x, y, CUT / 2, CUT / 2)

def tap_strip(d, kind, x0, x1, y):
    d.rect(TAP, x0, y - TAP_H / 2, x1, y + TAP_H / 2)
    d.rect(PSDM if kind == "p" else NSDM, x0 - IMPLANT_OVER, y - TAP_H / 2 - IMPLANT_OVER,
           x1 + IMPLANT_OVER, y + TAP_H / 2 + IMPLANT_OVER)
    d.rect(LI, x0 + 0.04, y - CUT / 2 - 0.08, x1 - 0.04, y + CUT / 2 + 0.08)
    cuts(d, LICON, x0, x1, x1 - x0 - 2 * 0.12 - CUT, CUT_PITCH, y)
    cuts(d, MCON, x0, x1, x1 - x0 - 0.4, 0.36, y)
    d.rect(MET1, x0, y - RAIL / 2, x1, y + RAIL / 2)

def tap_ring(d, kind, x0, y0, x1, y1):
    """A closed ring of tap (li only) whose inner edge is the box x0, y0, x1, y1."""
    h, o, li = TAP_H, IMPLANT_OVER, CUT / 2 + 0.08
    xm0, xm1, ym0, ym1 = x0 - h / 2, x1 + h / 2, y0 - h / 2, y1 + h / 2
    for a, b, c, e in ((xm0, ym0, xm1, ym0), (xm0, ym1, xm1, ym1), (xm0, ym0, xm0, ym1), (xm1, ym0, xm1, ym1)):
        d.rect(TAP, a - h / 2, b - h / 2, c + h / 2, e + h / 2)
        d.rect(PSDM if kind == "p" else NSDM, a - h / 2 - o, b - h / 2 - o, c + h / 2 + o, e + h / 2 + o)
        d.rect(LI, a - li, b - li, c + li, e + li)
        if a == c:
            cuts(d, LICON, b, e, e - b - 0.6, CUT_PITCH, a, vertical=True)
        else:
            cuts(d, LICON, a, c, c - a - 0.6, CUT_PITCH, b)
    return xm0, ym0, xm1, ym1

# ROW: N DEVICES, CHANNEL, P DEVICES
class Row:
    """Columns of (P device, N device) over a channel of met2 tracks, slot 0 at the top. A net goes to a
    rail, to the slot of its name before '@' (across the row if global), or to an li strap."""

    def __init__(self, d, slots, global_nets, y_vss):
        self.d, self.slots, self.global_nets, self.y_vss = d, slots, set(global_nets), y_vss
        self.columns = []                 # (x, sd, pdev, ndev)
        self.shared = []                  # column shares its left contacts with the previous one
        self.drops = []                   # (x, net) via2 landings
        self.extra = []                   # (x, net) via1 landings of stubs
        self.reach = []                   # (x, net) points a track spans without a via

    def add(self, x, pdev, ndev, shared=False):
        self.columns.append((x, max(m.sd() for m in (pdev, ndev) if m), pdev, ndev))
        self.shared.append(shared)

    def outer_x(self, index, side):
        x, sd, pdev, ndev = self.columns[index]
        return x + side * (pdev or ndev).nf * sd

    def geometry(self):
        self.n_w, self.p_w = [max([c[j].w for c in self.columns if c[j]] + [0.42]) for j in (3, 2)]
        self.y_n = self.y_vss + TAP_H / 2 + FAR_GAP + self.n_w      # channel-side edge of N diffusions
        self.y_slot0 = self.y_n + 0.8 + (len(set(self.slots.values())) - 1) * SLOT
        self.y_p = self.y_slot0 + 0.8                               # channel-side edge of P diffusions
        self.y_vdd = self.y_p + self.p_w + FAR_GAP + TAP_H / 2
        self.y_top = self.y_vdd + TAP_H / 2 + WELL_OVER

    def slot_y(self, net):
        return self.y_slot0 - self.slots[net.split("@")[0]] * SLOT

    def draw(self, x0, x1):
        d = self.d
        self.geometry()
        self.x0, self.x1 = x0, x1
        tap_strip(d, "p", x0, x1, self.y_vss)
        tap_strip(d, "n", x0, x1, self.y_vdd)
        d.rect(NWELL, x0 - WELL_OVER, self.y_p - 0.3, x1 + WELL_OVER, self.y_top)
        left = min(self.outer_x(i, -1) for i in range(len(self.columns))) - CUT / 2 - DIFF_END - IMPLANT_OVER
        right = max(self.outer_x(i, +1) for i in range(len(self.columns))) + CUT / 2 + DIFF_END + IMPLANT_OVER
        d.rect(NSDM, left, self.y_n - self.n_w - IMPLANT_OVER, right, self.y_n + IMPLANT_OVER)
        d.rect(PSDM, left, self.y_p - IMPLANT_OVER, right, self.y_p + self.p_w + IMPLANT_OVER)
        links = []     # (x, y_a, y_b) met1 lines
        vias = []      # (x, y, net)
        for i, (x, sd, pdev, ndev) in enumerate(self.columns):
            pins = {}
            before = self.columns[i - 1] if self.shared[i] else None
            after = self.columns[i + 1] if i + 1 < len(self.columns) and self.shared[i + 1] else None
            for key, m, edge, face, j in (("p", pdev, self.y_p, -1, 2), ("n", ndev, self.y_n, +1, 3)):
                if not m:
                    continue
                skip, lvt_sides = [], []
                # a shared contact column is drawn by the wider device
                if before and before[j].w >= m.w:
                    skip.append("l")
                if after and after[j].w > m.w:
                    skip.append("r")
                if before and not before[j].lvt:
                    lvt_sides.append("l")
                if after and not after[j].lvt:
                    lvt_sides.append("r")
                local = [net for net in set(m.contacts) if m.contacts.count(net) > 1
                         and net not in RAILS and net.split("@")[0] not in self.slots]
                assert len(local) <= 1, f"{m.contacts} needs two straps"
                pins[key] = draw_mos(d, m, x, edge, face, sd, gate_dx=m.gate_dx, skip=skip,
                                     lvt_sides=lvt_sides, strap=local[0] if local else None)
            nf = (pdev or ndev).nf
            for t in list(range(1 if before else 0, nf + 1)) + ["g"]:
                pnet = (pdev.gate if t == "g" else pdev.contacts[t]) if pdev else None
                nnet = (ndev.gate if t == "g" else ndev.contacts[t]) if ndev else None
                self.terminal(pins, t, pnet, nnet, links, vias)
        for x, ya, yb in links:
            d.rect(MET1, x - STUB / 2, ya, x + STUB / 2, yb)
        self.tracks(vias)

    def terminal(self, pins, t, pnet, nnet, links, vias):
        """Stubs of one terminal position of a column, and the check that P and N do not collide."""
        if pnet is not None and pnet == nnet:
            (x, yc), _ = pins["p"][t]
            (xn, ycn), _ = pins["n"][t]
            links.append((x, ycn - 0.145, yc + 0.145))
            if t != "g":
                self.d.mcon(x, yc)
                self.d.mcon(xn, ycn)
        ends = {}                  # x and slot-side end of each stub
        for key, net, rail, y_rail, face in (("p", pnet, "VDD", self.y_vdd, -1), ("n", nnet, "VSS", self.y_vss, 1)):
            if net is None or (key == "n" and net == pnet):
                continue
            (x, yc), (_, yf) = pins[key][t]
            if net == rail:
                links.append((x, (yf if t != "g" else yc) + face * 0.145, y_rail))
                self.d.mcon(x, yf)
            elif net.split("@")[0] in self.slots:
                y = self.slot_y(net)
                links.append((x, yc - face * 0.145, y + face * 0.16))
                if t != "g":
                    self.d.mcon(x, yc)
                vias.append((x, y, net))
                ends[key] = (x, y + face * 0.16)
        if len(ends) == 2 and abs(ends["p"][0] - ends["n"][0]) < STUB + 0.14 - 1e-6:
            assert ends["p"][1] - ends["n"][1] >= 0.14, f"stubs of {pnet} and {nnet} collide at x={x:.2f}"

    def tracks(self, vias):
        spans = {}
        vias = vias + [(x, self.slot_y(n), n) for x, n in self.extra]
        for x, y, net in vias + [(x, self.slot_y(n), n) for x, n in self.drops + self.reach]:
            spans.setdefault(net, []).append(x)
        for x, y, net in vias:
            self.d.via1(x, y)
        for x, net in self.drops:
            self.d.via2(x, self.slot_y(net))
        placed = {}
        for net, xs in spans.items():
            a, b = min(xs) - 0.25, max(xs) + 0.25
            if net in self.global_nets:
                a, b = min(a, self.x0), max(b, self.x1)
            slot = self.slots[net.split("@")[0]]
            for other, (oa, ob) in placed.get(slot, {}).items():
                assert b + 0.2 < oa or ob + 0.2 < a, f"tracks {net} and {other} overlap"
            placed.setdefault(slot, {})[net] = (a, b)
            y = self.slot_y(net)
            half = LANE_W / 2 if net.split("@")[0] in PINS else TRACK / 2
            self.d.rect(MET2, a, y - half, b, y + half)

def pack(row, items, x, share=False):
    xs = []
    for pdev, ndev in items:
        present = [m for m in (pdev, ndev) if m]
        nf = fingers(present, lambda m: FINGER_P if m.kind == "p" else FINGER_N, any(m.outer for m in present))
        for m in present:
            m.fold(nf)
        w = 2 * (nf * max(m.sd() for m in present) + CUT / 2 + DIFF_END)
        last = row.columns[-1] if row.columns else None
        if share and last and all((a is None) == (b is None) and (a is None or a.right == b.left)
                                  for a, b in zip(last[2:], (pdev, ndev))):
            sd = max(m.sd() for m in present)
            xs.append(snap(row.outer_x(len(row.columns) - 1, +1) + nf * sd))
            row.add(xs[-1], pdev, ndev, shared=True)
            x = xs[-1] + w / 2 + DIFF_GAP
        else:
            xs.append(snap(x + w / 2))
            row.add(xs[-1], pdev, ndev)
            x += w + DIFF_GAP
    return xs, x

# CHANNEL TRACKS
# SHD (VDD) and SHS (VSS) shield the bias lines VBP and IDAC from the enable and preset lines.
# The pins sit below the middle of the row, so the upper row's drops come out shorter than the
# lower row's. Every fold is then lengthened rather than shortened, and the fold turns keep apart.
CORE_SLOTS = {"VBP": 0, "SHD": 1, "ENB": 2, "PREB": 3, "pu": 4, "PB": 4, "PF": 4, "pd": 5, "T": 5, "M": 5,
              "TAIL": 5, "KQ": 5, "A": 6, "TB": 6, "Q": 6, "RB": 6, "B": 7, "TD": 7, "D1": 7, "RT": 7, "C": 8,
              "G0": 8, "G1": 8, "G2": 8, "G3": 8, "G4": 8, "Gbase": 8, "VREF": 8, "Y": 9, "X": 9, "EN": 10,
              "PRE": 11, "SHS": 12, "IDAC": 13}
CORE_GLOBAL = ["VBP", "SHD", "ENB", "PREB", "EN", "PRE", "SHS", "IDAC"]

# RING CELL
def stage_columns(s, inputs, enables, out, foot=FOOT, p_args={}, n_args={}):
    """Three starved branches (B mirrored, so that they run in three diffusions) and the enables, with
    (P gate, N gate) of each input and of the enables."""
    cols = []
    for inp, (gp, gn) in zip("ABC", inputs):
        head = (Mos("p", HEAD, f"VDD VBP h{inp}{s}", lvt=True), Mos("n", foot, f"VSS IDAC f{inp}{s}"))
        branch = (Mos("p", IN_P, f"h{inp}{s} {gp} pu{s}", **p_args),
                  Mos("n", IN_N, f"f{inp}{s} {gn} pd{s}", lvt=True, **n_args))
        if inp == "B":
            head, branch = [tuple(Mos(m.kind, (m.total, m.l), f"{m.ends[1]} {m.gate} {m.ends[0]}", m.lvt,
                                      m.gate_dx, m.pitch) for m in col) for col in (branch, head)]
        cols += [head, branch]
    (size_p, gp), (size_n, gn) = enables
    cols.append((Mos("p", size_p, f"pu{s} {gp} {out}", **p_args), Mos("n", size_n, f"pd{s} {gn} {out}", **n_args)))
    return cols

def cell_columns(k):
    """Stage k and its ms_mgro_read."""
    s, high = f"@{k}", k in PRESET_HIGH
    cols = stage_columns(s, [(f"{inp}{s}",) * 2 for inp in "ABC"], ((EN_P, "ENB"), (EN_N, "EN")), f"Y{s}")
    cols.append((Mos("p", PRE_P, f"Y{s} {'PREB' if high else 'VDD'} VDD"),
                 Mos("n", PRE_N, f"Y{s} {'VSS' if high else 'PRE'} VSS")))
    cols.append((Mos("p", READ_P, f"VDD Y{s} M{s}"), Mos("n", READ_N, f"VSS Y{s} M{s}")))
    cols.append((Mos("p", READ_P, f"Q{s} M{s} VDD"), Mos("n", READ_N, f"Q{s} M{s} VSS")))
    return cols

def place_ring(rows, x, pitch):
    cells = [None] * STAGES
    order = [range(LOWER), range(STAGES - 1, LOWER - 1, -1)]
    starts = [x, x + (2 * LOWER - STAGES) * pitch + UPPER_SHIFT]
    for r, (row, places, x) in enumerate(zip(rows, order, starts)):
        for q in places:
            k = LOOP[q]
            assert [LOOP[(q - PIN_LAG[p]) % STAGES] for p in "ABC"] == [(k - i) % STAGES for i in STAGE_INPUTS]
            first, cols = len(row.columns), cell_columns(k)
            _, x = pack(row, cols, x, share=True)
            mid = row.outer_x(first, -1) - CUT / 2 - DIFF_END + ACCESS_X
            cell = {"row": r, "q": row.columns[first + len(cols) - 1][0],
                    "x": {p: mid + (1 - 2 * r) * u for p, u in ACCESS.items()}}
            for pin in PINS:
                row.drops.append((cell["x"][pin], f"{pin}@{k}"))
                row.reach.append((2 * mid - cell["x"][pin], f"{pin}@{k}"))
            row.drops.append((cell["q"], f"Q@{k}"))
            cells[q] = cell
    return cells

# NODE LANES
# Four lanes a row, the lower row's counting down from the shield and the upper row's up. A node
# leaves its driver's Y on lane 0 and steps out one lane at every place, at the jog J and then at
# the drops of its readers C and B, until reader A ends it. Every node so runs four links and has
# the same neighbours, the nodes driven one place before and after it.
PIN_LANES = {"Y": (0,), "C": (1, 2), "B": (2, 3), "A": (3,)}
PIN_LAG = {"Y": 0, "C": 2, "B": 3, "A": 4}      # places back to the node's driver
ROLE_START, ROLE_END = "YJCB", "JCBA"           # lanes 0..3 of a link run between these access points

def ring_wires(cells, rows, ch):
    """Each node's pieces (layer, x0, y0, x1, y1) by its driver's place, and the drops' landings. One
    node turns no fold, and every other fold is drawn long enough to match its wire length."""
    def lane_y(ch, row, role):
        return ch + ((3 - role) if row == 0 else (5 + role)) * LANE_PITCH
    wires = {p: [] for p in range(STAGES)}
    folds, landings = [], []
    for q, cell in enumerate(cells):
        r, nxt = cell["row"], cells[(q + 1) % STAGES]
        for pin, lanes in PIN_LANES.items():
            x, ys = cell["x"][pin], [lane_y(ch, r, j) for j in lanes]
            landings += [(x, y) for y in ys]
            far = max(ys) if r == 0 else min(ys)
            wires[(q - PIN_LAG[pin]) % STAGES].append((MET3, x, rows[r].slot_y(pin), x, far))
        x = cell["x"]["J"]
        wires[(q - 1) % STAGES].append((MET1, x, lane_y(ch, r, 0), x, lane_y(ch, r, 1)))
        for role in range(4):
            node = (q - role) % STAGES
            xs, xe = cell["x"][ROLE_START[role]], nxt["x"][ROLE_END[role]]
            ys, ye = lane_y(ch, r, role), lane_y(ch, nxt["row"], role)
            if nxt["row"] == r:
                wires[node].append((MET2, xs, ys, xe, ys))
            else:
                folds.append((node, xs, ys, xe, ye, 1 if r == 0 else -1))

    def length(p):
        return sum(abs(x1 - x0) + abs(y1 - y0) for _, x0, y0, x1, y1 in wires[p])
    target = length((set(range(STAGES)) - {f[0] for f in folds}).pop())
    for node, xs, ys, xe, ye, side in folds:
        turn = side * max(side * xs, side * xe)
        slack = target - length(node) - abs(turn - xs) - abs(turn - xe) - abs(ye - ys)
        assert slack > -1e-6, f"the node of place {node} is {-slack:.2f} um too long at its shortest fold"
        turn = snap(turn + side * slack / 2)
        wires[node] += [(MET2, xs, ys, turn, ys), (MET1, turn, ys, turn, ye), (MET2, turn, ye, xe, ye)]
    return wires, landings

def draw_ring(d, wires, landings):
    xs = []
    for pieces in wires.values():
        for layer, x0, y0, x1, y1 in pieces:
            xs += [x0, x1]
            if layer == MET2:
                d.rect(MET2, x0, y0 - LANE_W / 2, x1, y1 + LANE_W / 2)
            elif layer == MET1:
                d.rect(MET1, x0 - STUB / 2, y0, x1 + STUB / 2, y1)
                d.via1(x0, y0)
                d.via1(x1, y1)
            else:
                drop(d, x0, min(y0, y1) - 0.18, max(y0, y1) + 0.18)
    for x, y in landings:
        d.via2(x, y)
    return min(xs), max(xs)

# TRIM LOGIC AND STARVE BIAS
def periphery_columns():
    """Amplifier and switches of the starve bias for the lower row, trim logic and replica for the upper."""
    # amplifier with XMSL and XM5 in one diffusion, then the N switches and caps in one strip
    bias = [(Mos("p", AMP_LOAD, "D1 D1 VDD", outer="VDD"), Mos("n", AMP_IN, "D1 X TAIL", lvt=True, outer="TAIL")),
            (Mos("p", AMP_LOAD, "VDD D1 VBP", outer="VDD"), Mos("n", AMP_IN, "TAIL VREF VBP", lvt=True, outer="TAIL")),
            (Mos("p", SLEEP_P, "VDD PF VBP", pitch=SLEEP_P[1] / 2 + NOTCH), Mos("n", AMP_TAIL, "TAIL IDAC VSS")),
            (None, Mos("n", KICK_SENSE, "KQ X VSS", lvt=True, pitch=KICK_SENSE[1] / 2 + NOTCH)),
            (None, Mos("n", SWITCH_TERM, "RT PF VSS", outer="VSS")),
            (None, Mos("n", FILTER_CAP, "VSS PF VSS", pitch=FILTER_CAP[1] / 2 + NOTCH)),
            (None, Mos("n", BIAS_DN, "IDAC IDAC VSS", outer="VSS")),
            (None, Mos("n", KICK_DRIVE, "VBP KQ VSS", outer="VSS", pitch=KICK_DRIVE[1] / 2 + NOTCH)),
            (None, Mos("n", SWITCH_REF, "VSS PF RB"))]

    # The replica's inputs and enables are held on by the shields, with P and N gate contacts set apart to pass.
    off = {"gate_dx": 0.2, "pitch": 0.6}
    replica = stage_columns("@r", [("SHS", "SHD")] * 3, ((REPLICA_EN_P, "SHS"), (REPLICA_EN_N, "SHD")), "X",
                            REPLICA_FOOT, {**off, "gate_dx": -0.2}, off)
    trim = []
    for k in range(len(DAC_GROUPS)):
        s = f"@{k}"
        trim.append((Mos("p", TRIM_INV_P, f"TB{s} T{s} VDD"), Mos("n", TRIM_INV_N, f"TB{s} T{s} VSS")))
        trim.append((Mos("p", TRIM_DRV_P, f"VDD TB{s} TD{s}"), Mos("n", TRIM_DRV_N, f"VSS TB{s} TD{s}")))
        trim.append((Mos("p", SWITCH_P, f"VDD TD{s} G{k}"), Mos("n", SWITCH_N, f"PB TD{s} G{k}")))
    trim.append((Mos("p", SWITCH_P, "VDD VDD Gbase"), Mos("n", SWITCH_N, "PB VDD Gbase")))
    return bias, trim, replica

def trim_pins(rows, xs, x_lanes):
    """Gate buses drop over their switches, pins left of their inverters and of the node lanes."""
    n = len(DAC_GROUPS)
    per = {"g_x": dict(zip([f"G{k}" for k in range(n)] + ["Gbase"], xs[2::3] + [xs[3 * n]])),
           "t_x": [min(xs[3 * k] - 0.6, x_lanes - 0.5) for k in range(n)], "pb_x": xs[0] - 1.4}
    drops = sorted(list(per["g_x"].values()) + per["t_x"] + [per["pb_x"]])
    assert min(b - a for a, b in zip(drops, drops[1:])) > DROP + 0.3, "trim drops too close"
    rows[1].drops += [(gx, net) for net, gx in per["g_x"].items()]
    rows[1].drops += [(tx, f"T@{k}") for k, tx in enumerate(per["t_x"])] + [(per["pb_x"], "PB")]
    return per

# DAC ARRAY
def dac_map():
    """Group of each inner unit (row, col): 'base', 0..4 or 'dummy', point-symmetric about the centre."""
    rows, cols = DAC_ROWS, DAC_COLS
    counts = {"base": DAC_BASE, **{g: c for g, c in enumerate(DAC_GROUPS)}}
    assert sum(counts.values()) <= rows * cols, "DAC units do not fit the array"
    grid = {}
    cr, cc = (rows - 1) / 2, (cols - 1) / 2

    def mirror(p):
        return (rows - 1 - p[0], cols - 1 - p[1])
    cells = ((r, c) for r in range(rows) for c in range(cols))
    pairs = sorted({tuple(sorted((p, mirror(p)))) for p in cells},
                   key=lambda pr: ((pr[0][0] - cr) ** 2 + (pr[0][1] - cc) ** 2, pr))
    # two odd groups share the centre pair; a single odd one pairs with a dummy
    odd = [g for g, c in counts.items() if c % 2]
    spare = rows * cols - sum(counts.values())
    assert len(odd) <= 2 and (spare + len(odd)) % 2 == 0
    queue = list(pairs)
    if odd:
        a, b = queue.pop(0)
        grid[a] = odd[0]
        grid[b] = odd[1] if len(odd) == 2 else "dummy"
        for g in odd:
            counts[g] -= 1
        spare -= 2 - len(odd)
    # spare dummies take the outermost pairs; the rest go to the group furthest behind its share
    for _ in range(spare // 2):
        a, b = queue.pop()
        grid[a], grid[b] = "dummy", "dummy"
    total = sum(counts.values()) // 2
    done = {g: 0 for g in counts}
    for i, (a, b) in enumerate(queue):
        g = max(counts, key=lambda g: (counts[g] / 2 * (i + 1) / total - done[g], -counts[g]))
        grid[a] = grid[b] = g
        done[g] += 1
    assert all(done[g] * 2 == counts[g] for g in counts)
    return grid

DAC_SLOTS = ["Gbase", "G0", "G1", "G2", "G3", "G4", "VDD"]
DAC_GATE_DX = 0.29    # gate contacts of facing rows sit this far left and right of the gate centre

class DacGeometry:
    def __init__(self, x0, y0):
        assert (DAC_ROWS + 2) % 2 == 0, "DAC rows go in facing pairs"
        self.unit = Mos("p", (DAC_W, DAC_L), "VDD G IDAC")
        self.dummy = Mos("p", (DAC_W, DAC_L), "VDD VDD VDD")
        self.nf = fingers([self.unit], lambda m: FINGER_DAC, even=True)
        for m in (self.unit, self.dummy):
            m.fold(self.nf, outer="VDD")
        self.w = self.unit.w
        assert self.w >= 1.2, "the VDD and IDAC lines need fingers at least 1.2 um wide"
        self.sd = max(self.unit.sd(), DAC_GATE_DX + 0.34)
        end = CUT / 2 + DIFF_END
        self.chan = 0.8 + (len(DAC_SLOTS) - 1) * SLOT + 0.8
        self.tap = 2 * TAP_GAP + TAP_H                        # n-tap strip between row pairs
        self.pair = 2 * self.w + self.chan + self.tap
        # every row is one diffusion strip, and neighbouring units share a VDD contact
        self.xs = [x0 + end + (2 * i + 1) * self.nf * self.sd for i in range(DAC_COLS + 2)]
        self.x_first, self.x_last = x0 + end, self.xs[-1] + self.nf * self.sd
        self.x1 = self.x_last + end
        self.y_end = y0 + (DAC_ROWS + 2) // 2 * self.pair - self.tap
        self.ring = (x0 - 1.2, y0 - 0.6, self.x1 + 1.6, self.y_end + 0.6)
        self.vdd_bus, self.idac_bus = x0 - 1.2 - TAP_H / 2, self.x1 + 0.8

def dac_pair(d, g, grid, p, y0, bus_x):
    ya = y0 + p * g.pair + g.w
    slot_y = {net: ya + 0.8 + i * SLOT for i, net in enumerate(DAC_SLOTS)}
    for r, edge, face, dx in ((2 * p, ya, +1, -DAC_GATE_DX), (2 * p + 1, ya + g.chan, -1, DAC_GATE_DX)):
        y_vdd, y_idac = edge - face * 0.3, edge - face * (g.w - 0.3)
        d.rect(MET1, g.vdd_bus, y_vdd - 0.15, g.x_last + 0.13, y_vdd + 0.15)
        d.rect(MET1, g.x_first - 0.13, y_idac - 0.15, g.idac_bus + 0.25, y_idac + 0.15)
        for c, x in enumerate(g.xs):
            inner = 0 < r < DAC_ROWS + 1 and 0 < c < DAC_COLS + 1
            group = grid[(r - 1, c - 1)] if inner else "dummy"
            gnet = "VDD" if group == "dummy" else ("Gbase" if group == "base" else f"G{group}")
            unit = g.dummy if group == "dummy" else g.unit
            pins = draw_mos(d, unit, x, edge, face, g.sd, gate_dx=dx, skip=("l",) if c else ())
            (gx, gy), _ = pins["g"]
            d.rect(MET1, gx - STUB / 2, gy - face * 0.145, gx + STUB / 2, slot_y[gnet] + face * 0.16)
            d.via1(gx, slot_y[gnet])
            for i in range(1 if c else 0, unit.nf + 1):
                (cx, _), _ = pins[i]
                d.mcon(cx, y_idac if unit.contacts[i] == "IDAC" else y_vdd)
    track_x1 = max(list(bus_x.values()) + [g.xs[-1]]) + 0.4
    for net, y in slot_y.items():
        a = g.vdd_bus if net == "VDD" else g.x_first - 0.2
        d.rect(MET2, a - 0.2, y - TRACK / 2, track_x1, y + TRACK / 2)
        if net == "VDD":
            d.via1(g.vdd_bus, y)
        else:
            d.via2(bus_x[net], y)
    return slot_y

def draw_dac(d, x0, y0, bus_x, idac_x):
    """The DAC from (x0, y0), gate buses at bus_x, IDAC led out to idac_x; returns bus top, landings, box."""
    g = DacGeometry(x0, y0)
    grid = dac_map()
    rx0, ry0, rx1, ry1 = tap_ring(d, "n", *g.ring)
    box = (g.ring[0] - TAP_H - WELL_OVER, g.ring[1] - TAP_H - WELL_OVER,
           g.ring[2] + TAP_H + WELL_OVER, g.ring[3] + TAP_H + WELL_OVER)
    d.rect(NWELL, *box)
    for p in range((DAC_ROWS + 2) // 2):
        d.rect(PSDM, x0 - IMPLANT_OVER, y0 + p * g.pair - IMPLANT_OVER, g.x1 + IMPLANT_OVER,
               y0 + (p + 1) * g.pair - g.tap + IMPLANT_OVER)

    # n-tap strips between the row pairs, tied to VDD through the ring
    for p in range((DAC_ROWS + 2) // 2 - 1):
        y = y0 + (p + 1) * g.pair - g.tap / 2
        d.rect(TAP, g.ring[0] - TAP_H, y - TAP_H / 2, g.ring[2] + TAP_H, y + TAP_H / 2)
        d.rect(NSDM, g.ring[0] - TAP_H - IMPLANT_OVER, y - TAP_H / 2 - IMPLANT_OVER,
               g.ring[2] + TAP_H + IMPLANT_OVER, y + TAP_H / 2 + IMPLANT_OVER)
        d.rect(LI, rx0, y - CUT / 2 - 0.08, rx1, y + CUT / 2 + 0.08)
        cuts(d, LICON, g.ring[0], g.ring[2], g.ring[2] - g.ring[0] - 0.6, CUT_PITCH, y)

    # VDD bus on the ring's left side, tied to it; IDAC bus inside the ring on the right
    d.rect(MET1, g.vdd_bus - 0.25, ry0, g.vdd_bus + 0.25, ry1)
    for i in range(int((ry1 - ry0 - 0.4) / 0.36) + 1):
        d.mcon(g.vdd_bus, ry0 + 0.2 + i * 0.36)
    tracks = [dac_pair(d, g, grid, p, y0, bus_x) for p in range((DAC_ROWS + 2) // 2)]
    d.rect(MET1, g.idac_bus - 0.25, y0 - 0.5, g.idac_bus + 0.25, g.y_end - 0.15)
    d.rect(MET1, g.idac_bus - 0.25, y0 - 0.45, idac_x + 0.13, y0 - 0.15)
    return {"bus_top": max(tracks[-1].values()) + 0.2, "idac": (idac_x, y0 - 0.3),
            "vdd": (g.vdd_bus, ry0 + 0.3), "box": box}

# RESISTOR BAND
# Poly stripes under the lower row, every port on a left head: XRPF below the termination pair on the
# left, the reference pair on the right. A pair is interleaved ABBA between two dummies tied to VSS.
# Stripes are joined at alternate ends, in li between neighbours and in met1 over the others.
RES_HEAD = 2.08       # poly from a resistor's body to its end, over a 2 um licon slot
RES_PITCH = 0.56

def pad(d, h, y):
    cuts(d, MCON, h, h + 2.0, 1.8, 0.36, y)
    d.rect(MET1, h - 0.05, y - 0.125, h + 2.05, y + 0.125)

def resistors(d, x, ys, order, length):
    """Stripes from x at each y, each resistor's joined in order, a pair's middle ends too; returns the
    heads' licon slots, the end and each resistor's first and last stripe."""
    heads, ends = (x + 0.08, x + RES_HEAD + snap(length / order.count(order[1]))), {}
    for y in ys:
        d.rect(POLY, x, y - RES_W / 2, heads[1] + RES_HEAD, y + RES_W / 2)
        d.rect(POLY_RES, x + RES_HEAD, y - RES_W / 2, heads[1], y + RES_W / 2)
        for h in heads:
            d.rect(LICON, h, y - 0.095, h + 2.0, y + 0.095)
            d.rect(LI, h - 0.08, y - RES_W / 2, h + 2.08, y + RES_W / 2)
    for name in sorted(set(order) - {"D"}):
        chain = [i for i, c in enumerate(order) if c == name]
        for j, (a, b) in enumerate(zip(chain, chain[1:])):
            h = heads[j % 2 == 0]
            if b == a + 1:
                d.rect(LI, h, ys[a], h + 2.0, ys[b])
            else:
                pad(d, h, ys[a])
                pad(d, h, ys[b])
                d.rect(MET1, h + 0.87, ys[a], h + 1.13, ys[b])
        ends[name] = (chain[0], chain[-1])
    if "B" in ends:
        assert ends["B"][1] + 1 == ends["A"][1], "the middle ends must be neighbours"
        d.rect(LI, heads[0], ys[ends["B"][1]], heads[0] + 2.0, ys[ends["A"][1]])
    return heads, heads[1] + RES_HEAD, ends

def lead(d, row, net, taken, x, y, lo, hi):
    """A met1 run along y from x to a drop placed from lo to hi, and with a row the drop to net's track;
    returns the drop's x."""
    y_to = row.slot_y(net) if row else -1e3
    lx = place_drop(taken, lo, hi, min(y, y_to), max(y, y_to))
    d.rect(MET1, min(x - 0.15, lx - 0.6), y - 0.125, max(x + 0.15, lx - 0.3), y + 0.125)
    d.stack13(lx - 0.45, y)
    if row:
        drop(d, lx, min(y, y_to) - 0.2, max(y, y_to) + 0.2)
        row.drops.append((lx, net))
    return lx

def draw_band(d, x, lower, taken, gx0, x_rt, x_max):
    """The band from x under the lower row, the guard ring's inner left edge at gx0, drops clear of those
    taken and left of x_max, RT's right of x_rt; returns its bottom, its end and where PU lands."""
    top = lower.y_vss - TAP_H / 2 - 0.6
    ref, term = ["D" + "ABBA" * (n // 2) + "D" for n in (REF_SEGMENTS, TERM_SEGMENTS)]
    ys = [top - 0.46 - RES_W / 2 - (len(ref) - 1 - i) * RES_PITCH for i in range(len(ref))]
    low = len(ys) - len(term)
    assert FILTER_SEGMENTS <= low, "XRPF and the termination pair do not fit beside the reference pair"
    bottom = ys[0] - RES_W / 2 - 0.46 - 0.6

    # XRPF, and over it the termination pair, its lower dummy tied across to the guard ring
    filter_heads, filter_end, ends = resistors(d, x, ys[:FILTER_SEGMENTS], "F" * FILTER_SEGMENTS, FILTER_L)
    left = [("PU", ys[ends["F"][0]]), ("PF", ys[ends["F"][1]])]
    heads, term_end, ends = resistors(d, x, ys[low:], term, TERM_L)
    left += [(net, ys[low + ends[r][i]]) for net, r, i in (("SHD", "A", 0), ("RT", "B", 0), ("X", "A", 1))]
    for h in heads:
        pad(d, h, ys[low])
    d.rect(MET1, heads[0], ys[low] - 0.125, heads[1] + 2.0, ys[low] + 0.125)
    d.rect(LI, gx0 - 0.2, ys[low] - RES_W / 2, heads[0], ys[low] + RES_W / 2)

    # reference pair, its dummies tied down to the guard ring and up to the lower row's VSS strip
    xr = max(filter_end, term_end) + 1.2
    ref_heads, xe, ends = resistors(d, xr, ys, ref, REF_L)
    right = [(net, ys[ends[r][i]]) for net, r, i in (("SHD", "A", 0), ("RB", "B", 0), ("VREF", "A", 1))]
    for h in ref_heads:
        d.rect(LI, h + 0.5, bottom - TAP_H / 2, h + 0.85, ys[0])
    for h in heads + ref_heads:
        d.rect(LI, h + 0.5, ys[-1], h + 0.85, top + 0.7)
    for layer, o in ((NPC, 0.095), (PSDM, 0.11)):
        d.rect(layer, x - o, ys[0] - RES_W / 2 - o, xe + o, ys[-1] + RES_W / 2 + o)
    d.rect(RPM, x - 0.2, ys[0] - RES_W / 2 - 0.46, xe + 0.2, top)

    # ports led along their stripes to drops, PU's to the pin below
    drops = {}
    for h, ports, hi in ((filter_heads[0], left, heads[1] - 0.5), (xr + 0.08, right, x_max)):
        for net, y in ports:
            pad(d, h, y)
            lo = max(h + 0.55, x_rt if net == "RT" else 0)
            drops[net] = (lead(d, None if net == "PU" else lower, net, taken, h + 1.0, y, lo, hi), y)
    return bottom, xe + 0.2, drops["PU"]

# BETWEEN THE ROWS AND BESIDE THE DAC
def draw_between(d, lower, taken, x, pb_x, lo, hi):
    """XMCPB from x, its gate on the PB drop at pb_x, and XMKB, on the lower row's VDD strip and in its
    well drawn up; XMKB's drops stand from lo to hi."""
    far, x_start = lower.y_vdd + TAP_H / 2 + FAR_GAP, x
    for m in (Mos("p", DECAP_PB, "VDD PB VDD"), Mos("p", KICK_BIAS, "VDD RB KQ")):
        span = m.sd() + CUT / 2 + DIFF_END
        pins = draw_mos(d, m, x + span, far + m.w, +1, m.sd())
        for i, net in enumerate(m.contacts):
            (sx, _), _ = pins[i]
            if net == "VDD":
                d.rect(LI, sx - CUT / 2, lower.y_vdd, sx + CUT / 2, far)
            else:
                d.mcon(sx, far + m.w / 2)
                lead(d, lower, net, taken, sx, far + m.w / 2, lo, hi)
        (gx, gy), _ = pins["g"]
        if m.gate == "PB":
            lead(d, None, "PB", [], gx, gy, pb_x, pb_x)
        else:
            lead(d, lower, m.gate, taken, gx, gy, lo, hi)
        x += 2 * span + DIFF_GAP
    top = far + DECAP_PB[0]
    d.rect(PSDM, x_start - IMPLANT_OVER, far - IMPLANT_OVER, x - DIFF_GAP + IMPLANT_OVER, top + IMPLANT_OVER)
    d.rect(NWELL, x_start - WELL_OVER, lower.y_top - 0.1, x - DIFF_GAP + WELL_OVER, top + WELL_OVER)

def draw_decap(d, box, x_drop):
    """XMC turned a quarter right of the DAC box and in its well, S and D on its tap ring, the gate led
    right to a VBP drop at x_drop; returns the drop's top."""
    cap = Mos("p", CAP_VBP, "VDD VBP VDD", lvt=True)
    scratch, half = Drawing("scratch"), cap.sd() + CUT / 2 + DIFF_END
    (u, v), _ = draw_mos(scratch, cap, 0, 0, -1, cap.sd(), gate_dx=0.3 - cap.l / 2, strap="VDD")["g"]
    x, y = snap(box[2] + 0.6 + cap.w), snap((box[1] + box[3]) / 2)
    for shape in scratch.cell.polygons:                 # a quarter turn takes (u, v) to (-v, u)
        d.cell.add(shape.rotate(math.pi / 2).translate(x, y))
    d.rect(PSDM, x - cap.w - IMPLANT_OVER, y - half - IMPLANT_OVER, x + IMPLANT_OVER, y + half + IMPLANT_OVER)
    d.rect(NWELL, box[2] - 0.1, y - half - WELL_OVER, x + 0.7, y + half + WELL_OVER)
    d.rect(LI, box[2] - WELL_OVER - TAP_H, y - 1.0, x - cap.w - STRAP_GAP, y + 1.0)
    lead(d, None, "VBP", [], x - v, y + u, x_drop, x_drop)
    return y + u

# TOP LEVEL
def place_drop(taken, lo, hi, y0, y1):
    """The first x from lo for a drop from y0 to y1 that keeps clear of those taken (x, y0, y1)."""
    x = snap(lo)
    while any(abs(x - t) < 0.7 and y0 < t1 + 0.5 and t0 < y1 + 0.5 for t, t0, t1 in taken):
        x = snap(x + 0.05)
    assert x <= hi, f"no room for a drop between {lo:.2f} and {hi:.2f}"
    taken.append((x, y0, y1))
    return x

def drop(d, x, y0, y1):
    d.rect(MET3, x - DROP / 2, y0, x + DROP / 2, y1)

def join_rows(d, lower, upper, taken, x_max):
    """Links between the rows' tracks and rails, left of x_max and clear of the drops taken."""
    for net in ("VBP", "IDAC", "EN", "ENB", "PRE", "PREB", "VSS", "VDD"):
        ya, yb = (lower.slot_y(net), upper.slot_y(net)) if net not in RAILS else \
            (lower.y_vdd, upper.y_vdd) if net == "VDD" else (lower.y_vss, upper.y_vss)
        x = place_drop(taken, 0.3, x_max, ya, yb)
        if net in RAILS:
            d.stack13(x - 0.45, ya)
            d.stack13(x - 0.45, yb)
        else:
            lower.drops.append((x, net))
            upper.drops.append((x, net))
        drop(d, x, ya - 0.2, yb + 0.2)

def join_dac(d, dac, core, per):
    for net, gx in per["g_x"].items():
        drop(d, gx, core.slot_y(net) - 0.2, dac["bus_top"])
    ix, iy = dac["idac"]
    d.stack13(ix, iy)
    drop(d, ix + 0.45, core.slot_y("IDAC") - 0.2, iy + 0.2)
    d.via2(ix + 0.45, core.slot_y("IDAC"))
    vx, vy = dac["vdd"]
    d.stack13(vx, vy)
    d.stack13(vx, core.y_vdd)
    drop(d, vx + 0.45, core.y_vdd - 0.2, vy + 0.2)

def pins(d, rows, cells, per, q_y, x0, right, bottom):
    """Controls and upper Q at the right edge, trim code, PB, PU and lower Q at the bottom."""
    lower, upper = rows
    upper_q = list(zip(range(LOWER, STAGES), q_y))
    for q, y in upper_q:
        drop(d, cells[q]["q"], upper.slot_y("Q") - 0.2, y + 0.2)
        d.via2(cells[q]["q"], y)
    edge = [(net, lower.x1, lower.slot_y(net)) for net in ("EN", "ENB", "PRE", "PREB")]
    for name, x, y in edge + [(f"Q{LOOP[q]}", cells[q]["q"] - 0.2, y) for q, y in upper_q]:
        d.rect(MET2, x, y - TRACK / 2, right, y + TRACK / 2)
        d.label(MET2, name, right - 0.3, y)
    ins = [(f"T{k}", x, upper.slot_y("T")) for k, x in enumerate(per["t_x"])]
    ins += [("PB", per["pb_x"], upper.slot_y("PB")), ("PU", *per["pu"])]
    ins += [(f"Q{LOOP[q]}", cell["q"], lower.slot_y("Q")) for q, cell in enumerate(cells) if cell["row"] == 0]
    for name, x, y in ins:
        drop(d, x, bottom, y + 0.2)
        d.label(MET3, name, x, bottom + 0.3)
    d.label(MET1, "VDD", x0 + 0.5, lower.y_vdd)
    d.label(MET1, "VSS", x0 + 0.5, lower.y_vss)

def build_top(d):
    x0 = 0.0
    rows = lower, upper = Row(d, CORE_SLOTS, CORE_GLOBAL, 0.0), Row(d, CORE_SLOTS, CORE_GLOBAL, 0.0)
    bias, trim, replica = periphery_columns()
    bias_x, bias_end = pack(lower, bias, x0 + 2.0, share=True)
    trim_x, trim_end = pack(upper, trim, x0 + 2.0, share=True)
    replica_x, replica_end = pack(upper, replica, trim_end, share=True)
    probe = Row(Drawing("probe"), CORE_SLOTS, [], 0.0)
    pack(probe, cell_columns(0) + cell_columns(1), 0.0, share=True)
    pitch = probe.columns[len(cell_columns(0))][0] - probe.columns[0][0]
    # the trim inputs drop through the lanes' row left of the lanes, so the last inverter stands left of them
    start = max(bias_end, replica_end - pitch - UPPER_SHIFT, trim_x[-4]) + 1.0
    cells = place_ring(rows, start, pitch)
    lower.geometry()
    ch = lower.y_vdd + RAIL / 2 + LANE_GAP
    upper.y_vss = snap(ch + 8 * LANE_PITCH + LANE_GAP + RAIL / 2)
    upper.geometry()
    probe.geometry()
    assert all((row.n_w, row.p_w) == (probe.n_w, probe.p_w) for row in rows), "the periphery changes the ring rows"

    # node lanes, and the shield between the two rows' lanes, tied to the upper VSS rail
    lo, hi = draw_ring(d, *ring_wires(cells, rows, ch))
    y = ch + 4 * LANE_PITCH
    d.rect(MET2, lo - 0.3, y - LANE_W / 2, hi + 0.6, y + LANE_W / 2)
    d.via1(hi + 0.45, y)
    d.rect(MET1, hi + 0.45 - STUB / 2, y, hi + 0.45 + STUB / 2, upper.y_vss)
    per = trim_pins(rows, trim_x, lo)

    # drops of the band, of the devices between the rows and of the row links, clear of the trim drops
    taken = [(x, -1e3, upper.slot_y("T")) for x in per["t_x"] + [per["pb_x"]]]
    taken += [(x, upper.slot_y("G0"), 1e3) for x in [*per["g_x"].values(), DacGeometry(x0 + 1.5, 0).vdd_bus + 0.45]]
    band_bottom, band_end, per["pu"] = draw_band(d, x0 + 0.5, lower, taken, x0 - 1.0, bias_x[3], start - 0.5)
    draw_between(d, lower, taken, per["pb_x"] + 1.0, per["pb_x"], bias_x[3], lo - 0.5)
    join_rows(d, lower, upper, taken, lo - 0.5)

    # X runs up to the replica over the upper row's P devices, because a channel track would lie beside EN
    y_x, x_rep = upper.y_p + 1.0, replica_x[-1]
    x_cross = place_drop(taken, bias_x[3], lo - 0.5, lower.slot_y("X"), y_x)
    d.rect(MET2, x_cross - 0.2, y_x - TRACK / 2, x_rep + 0.2, y_x + TRACK / 2)
    for x, row in ((x_cross, lower), (x_rep, upper)):
        drop(d, x, row.slot_y("X") - 0.2, y_x + 0.2)
        d.via2(x, y_x)
        row.drops.append((x, "X"))

    # the DAC's IDAC comes down right of the last upper cell, and VBP goes up to XMC right of it
    x_idac = cells[LOWER]["q"] + 0.7
    upper.drops.append((x_idac + 0.7, "VBP"))
    x1 = max(hi + 1.0, x_idac + 1.5, band_end + 0.8)
    for row in rows:
        row.extra += [(x0 + 1.0, "SHD"), (x0 + 1.6, "SHS")]
        row.draw(x0, x1)
        d.rect(MET1, x0 + 1.0 - STUB / 2, row.slot_y("SHD"), x0 + 1.0 + STUB / 2, row.y_vdd)
        d.rect(MET1, x0 + 1.6 - STUB / 2, row.y_vss, x0 + 1.6 + STUB / 2, row.slot_y("SHS"))

    # the upper row's buffer outputs run right in a channel under the DAC, place 5 lowest
    q_y = [upper.y_top + 0.7 + i * 0.6 for i in range(STAGES - LOWER)]
    dac = draw_dac(d, x0 + 1.5, q_y[-1] + 1.0 + 0.6 + TAP_H + WELL_OVER, per["g_x"], x_idac - 0.45)
    join_dac(d, dac, upper, per)
    drop(d, x_idac + 0.7, upper.slot_y("VBP") - 0.2, draw_decap(d, dac["box"], x_idac + 0.7) + 0.2)

    # p-tap guard ring around everything, tied to both VSS rails
    y_top = dac["box"][3] + 1.5
    gx0, gy0, gx1, gy1 = x0 - 1.0, band_bottom, x1 + 1.0, y_top - 1.0
    rx0, _, rx1, _ = tap_ring(d, "p", gx0, gy0, gx1, gy1)
    for row in rows:
        d.rect(MET1, rx0 - 0.2, row.y_vss - RAIL / 2, rx1 + 0.2, row.y_vss + RAIL / 2)
        d.mcon(rx0, row.y_vss)
        d.mcon(rx1, row.y_vss)
    right, bottom = gx1 + TAP_H + 0.6, gy0 - TAP_H - 0.6
    pins(d, rows, cells, per, q_y, x0, right, bottom)
    return min(gx0 - TAP_H, dac["box"][0]) - 0.6, bottom, right, y_top

def main(argv):
    out = argv[0] if argv else "build/gds/ms_tdc_core.gds"
    d = Drawing("ms_tdc_core")
    box = build_top(d)
    print(f"ms_tdc_core: {box[2] - box[0]:.2f} x {box[3] - box[1]:.2f} um")
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(d.cell)
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    lib.write_gds(out)

if __name__ == "__main__":
    main(sys.argv[1:])
