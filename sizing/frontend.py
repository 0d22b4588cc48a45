import math
import os
import sys
import tempfile

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
DEVICES = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt")
LENGTHS = (0.35, 0.5, 1.0)

# BUDGETS
PRE_TAIL = 200e-6
PRE_GAIN = 4.0
PRE_BLEED_REF = 20e-6
CMP_TAIL = 60e-6
IREF = 20e-6
DAC_BRANCH = 100e-6
START_LOAD = 7e-15              # buf_1 input and wire
COUPLING_C = 2e-12
COUPLING_TAU = 30e-9            # middle of 20 to 40 ns
PUD_DELAY = 62e-9               # middle of 50 to 80 ns
CM_MARGIN = 0.05                # preamp output above what the comparator needs

# mismatch: vth sigma coefficient (V um) of each device, from the kit's global model file
AVT = {"nfet_01v8": 3.356e-3, "nfet_01v8_lvt": 5.456e-3,
       "pfet_01v8": 5.856e-3, "pfet_01v8_lvt": 10.89e-3}
OFFSET_PAIR = 2.5e-3
OFFSET_LOAD = 1.5e-3
OFFSET_COMP = 2.0e-3            # input referred at a preamp gain of 3

# kit values used to draw passives
MIM_AREA_CAP = 2e-15            # F/um2, sw_cap_mim_ca at nom
MIM_DW = 0.15                   # um, sw_cap_mim_dw
MIM_MAX_SIDE = 20.0             # capm.6
MET3_AREA_CAP = 12.37e-18       # F/um2, from the kit's Magic extraction rules
MET3_FRINGE_CAP = 74.0e-18      # F/um
HIGH_PO_SHEET = 325.0           # ohm/sq at nom
HIGH_PO_HEAD = 345.8            # ohm/sq of the one contact head
HIGH_PO_WIDTH = 0.35


def sweep(device, corner, length, width=4.0, vds=None):
    """gm/ID table of one device: VGS swept at a fixed VDS (VDD/3 unless given), source and body at the rail."""
    sign = -1 if device.startswith("pfet") else 1
    vds = kit.CORNERS[corner]["vdd"] / 3 if vds is None else vds
    dev = f"@m.xm1.msky130_fd_pr__{device}"
    probes = " ".join(f"{dev}[{p}]" for p in ("id", "gm", "vdsat", "cgg", "gds"))
    with tempfile.TemporaryDirectory(prefix="ms_fe_") as work:
        table = os.path.join(work, "table.txt")
        deck = kit.header(corner) + f"""
VD d 0 {sign * vds}
VG g 0 0
XM1 d g 0 0 sky130_fd_pr__{device} W={width} L={length} {kit.junctions(width)}
.control
save {probes}
dc VG 0 {sign * 1.98} {sign * 0.005}
wrdata {table} {probes}
.endc
.end
"""
        kit.run(deck)
        data = np.loadtxt(table)
    current = np.abs(data[:, 1])
    return dict(vgs=np.abs(data[:, 0]), id_w=current / width,
                gm_id=np.abs(data[:, 3]) / np.maximum(current, 1e-30),
                vdsat=np.abs(data[:, 5]), cgg_w=np.abs(data[:, 7]) / width)


def at_gm_id(table, gm_id):
    """Operating point at a gm/ID above the weak-inversion peak."""
    top = int(np.argmax(table["gm_id"]))
    key = -table["gm_id"][top:]
    return {name: float(np.interp(-gm_id, key, values[top:])) for name, values in table.items()}


def at_current(table, id_w):
    """Operating point at a current density (A/um)."""
    top = int(np.argmax(table["id_w"] > 1e-12))
    return {name: float(np.interp(id_w, table["id_w"][top:], values[top:]))
            for name, values in table.items()}


def snap(width, step=0.05):
    return max(step, round(width / step) * step)


def width_for(table, current, gm_id):
    return snap(current / at_gm_id(table, gm_id)["id_w"])


def vth_sigma(device, width, length):
    return AVT[device] / math.sqrt(width * length) * (0.008 * 8 / length + 0.992)


def high_po_length(resistance, width=HIGH_PO_WIDTH):
    head = HIGH_PO_HEAD / (width + 0.156)
    return (resistance - head) / HIGH_PO_SHEET * width - 0.247


def main():
    tables = {(d, c, l): sweep(d, c, l) for d in DEVICES for c in CORNERS for l in LENGTHS}
    sizes = {}

    def table(device, corner, length):
        return tables[(device, corner, length)]

    # PREAMP
    pair_l = 0.5
    pair_w = width_for(table("nfet_01v8", "tt", pair_l), PRE_TAIL / 2, 12)
    while math.sqrt(2) * vth_sigma("nfet_01v8", pair_w, pair_l) > OFFSET_PAIR:
        pair_w += 1
    pair = at_current(table("nfet_01v8", "tt", pair_l), PRE_TAIL / 2 / pair_w)
    gm_pair = pair["gm_id"] * PRE_TAIL / 2

    tail_w = width_for(table("nfet_01v8", "tt", 0.5), PRE_TAIL, 10)

    # The diode carries what the bleeder leaves, so that its gm is a quarter of the pair's.
    load_l, load_gm_id = 0.5, 8
    load_i = gm_pair / PRE_GAIN / load_gm_id
    load_w = width_for(table("pfet_01v8_lvt", "tt", load_l), load_i, load_gm_id)
    bleed_i = PRE_TAIL / 2 - load_i
    bleed_ratio = round(bleed_i / PRE_BLEED_REF * 4) / 4
    bleed_l = 0.5
    bleed_ref_w = width_for(table("pfet_01v8", "tt", bleed_l), PRE_BLEED_REF, 10)
    bleed_w = snap(bleed_ref_w * bleed_ratio)
    bleed_sink_w = snap(tail_w * PRE_BLEED_REF / PRE_TAIL)

    sizes["preamp pair nfet_01v8"] = (pair_w, pair_l)
    sizes["preamp tail nfet_01v8"] = (tail_w, 0.5)
    sizes["preamp load pfet_01v8_lvt"] = (load_w, load_l)
    sizes["preamp bleeder pfet_01v8"] = (bleed_w, bleed_l)
    sizes["preamp bleeder reference pfet_01v8"] = (bleed_ref_w, bleed_l)
    sizes["preamp bleeder sink nfet_01v8"] = (bleed_sink_w, 0.5)

    # COMPARATOR
    cmp_pair_w = width_for(table("nfet_01v8_lvt", "tt", 0.5), CMP_TAIL / 2, 14)
    cmp_mirror_w = width_for(table("pfet_01v8_lvt", "tt", 0.5), CMP_TAIL / 2, 6)
    cmp_tail_w = width_for(table("nfet_01v8", "tt", 0.5), CMP_TAIL, 12)
    sizes["comparator pair nfet_01v8_lvt"] = (cmp_pair_w, 0.5)
    sizes["comparator mirror pfet_01v8_lvt"] = (cmp_mirror_w, 0.5)
    sizes["comparator tail nfet_01v8"] = (cmp_tail_w, 0.5)

    # BIAS
    ref_w = width_for(table("pfet_01v8", "tt", 1.0), IREF, 8)
    sizes["bias reference diode pfet_01v8"] = (ref_w, 1.0)
    sizes["bias NB_PRE diode nfet_01v8"] = (snap(tail_w * IREF / PRE_TAIL), 0.5)
    sizes["bias NB_CMP diode nfet_01v8"] = (snap(cmp_tail_w * IREF / CMP_TAIL), 0.5)
    sizes["bias PB_DAC sink nfet_01v8"] = (snap(tail_w * DAC_BRANCH / PRE_TAIL), 0.5)

    # COUPLING
    cin = pair["cgg_w"] * pair_w
    mim_units = math.ceil(math.sqrt(COUPLING_C / MIM_AREA_CAP) / MIM_MAX_SIDE) ** 2
    mim_side = math.sqrt(COUPLING_C / mim_units / MIM_AREA_CAP) - MIM_DW
    bottom = mim_units * ((mim_side + 2) ** 2 * MET3_AREA_CAP + 4 * (mim_side + 2) * MET3_FRINGE_CAP)
    rb = COUPLING_TAU / COUPLING_C
    rb_l = high_po_length(rb)

    # PUD TIMER
    # The Schmitt input trips near 0.75 VDD (seen in simulation), so the delay is about 1.4 RC.
    pud_rc = PUD_DELAY / -math.log(1 - 0.75)
    pud_r = 200e3
    pud_r_l = high_po_length(pud_r)
    inversion = table("nfet_01v8", "tt", 1.0)
    cox = float(np.interp(1.2, inversion["vgs"], inversion["cgg_w"]))   # F/um2 at L = 1
    pud_cap_area = pud_rc / pud_r / cox
    pud_cap_w = math.ceil(pud_cap_area / 5 / 0.5) * 0.5

    print("SIZES (W/L in um)")
    for name, (w, length) in sizes.items():
        print(f"  {name:38s} {w:7.2f} / {length:.2f}")
    print(f"  preamp bleeder ratio                   {bleed_ratio:.2f} x {PRE_BLEED_REF * 1e6:.0f} uA")
    print(f"  coupling cap_mim_m3_1                  {mim_units} x {mim_side:.2f} x {mim_side:.2f}")
    print(f"  coupling bottom plate to substrate     {bottom * 1e15:.1f} fF")
    print(f"  coupling res_high_po                   w={HIGH_PO_WIDTH} l={rb_l:.1f} ({rb / 1e3:.1f} kohm)")
    print(f"  coupling ratio Cc/(Cc+Cin)             {COUPLING_C / (COUPLING_C + cin):.4f} (Cin {cin * 1e15:.1f} fF)")
    print(f"  PUD timer res_high_po                  w={HIGH_PO_WIDTH} l={pud_r_l:.0f} ({pud_r / 1e3:.0f} kohm)")
    print(f"  PUD timer nfet_01v8 gate               {pud_cap_w:.2f} / 5.00 ({pud_rc / pud_r * 1e15:.0f} fF,"
          f" RC {pud_rc * 1e9:.0f} ns)")

    print("OFFSET (input referred, 1 sigma, mV)")
    load_gm = load_gm_id * load_i
    print(f"  pair {math.sqrt(2) * vth_sigma('nfet_01v8', pair_w, pair_l) * 1e3:.2f}"
          f"  load {math.sqrt(2) * vth_sigma('pfet_01v8_lvt', load_w, load_l) * load_gm / gm_pair * 1e3:.2f}"
          f"  comparator pair {math.sqrt(2) * vth_sigma('nfet_01v8_lvt', cmp_pair_w, 0.5) / 3 * 1e3:.2f}")

    # HEADROOM
    # The input window runs from the preamp tail's need to where the pair's drains leave saturation
    # at the 50 mV threshold, each with 50 mV to spare.
    print("HEADROOM (V)")
    lowest, highest = 0.0, 2.0
    for corner in CORNERS:
        vdd = kit.CORNERS[corner]["vdd"]
        load = at_current(table("pfet_01v8_lvt", corner, load_l), load_i / load_w)
        pair_c = at_current(table("nfet_01v8", corner, pair_l), PRE_TAIL / 2 / pair_w)
        tail_c = at_current(table("nfet_01v8", corner, 0.5), PRE_TAIL / tail_w)
        cmp_pair = at_current(table("nfet_01v8_lvt", corner, 0.5), CMP_TAIL / 2 / cmp_pair_w)
        cmp_tail = at_current(table("nfet_01v8", corner, 0.5), CMP_TAIL / cmp_tail_w)
        cm = vdd - load["vgs"]
        need = cmp_pair["vgs"] + cmp_tail["vdsat"]
        vcm_min = pair_c["vgs"] + tail_c["vdsat"] + CM_MARGIN
        vcm_max = cm + pair_c["vgs"] - pair_c["vdsat"] - 0.05 - CM_MARGIN
        lowest, highest = max(lowest, vcm_min), min(highest, vcm_max)
        gain = pair_c["gm_id"] * PRE_TAIL / 2 / (load["gm_id"] * load_i)
        print(f"  {corner:8s} OP/ON CM {cm:.3f}  comparator need {need:.3f}  headroom {cm - need:+.3f}"
              f"  gain {gain:.2f}  VCM window {vcm_min:.3f} to {vcm_max:.3f}")

    # VCM sits 100 mV over the window's floor, which leaves the rest of the window for large pulses.
    vcm = math.ceil((lowest + 0.1) / 0.05) * 0.05
    print(f"  VCM window at every corner {lowest:.3f} to {highest:.3f} V, rest level {vcm:.2f} V")

    # DAC BRANCH
    # Four pfet_01v8 of 2/1 carry the branch, and their VSG at 100 uA is checked against the supply.
    print("DAC BRANCH (V)")
    for corner in CORNERS:
        vdd = kit.CORNERS[corner]["vdd"]
        diode = at_current(table("pfet_01v8", corner, 1.0), DAC_BRANCH / 8)
        sink = at_current(table("nfet_01v8", corner, 0.5), DAC_BRANCH / sizes["bias PB_DAC sink nfet_01v8"][0])
        print(f"  {corner:8s} diode VSG {diode['vgs']:.3f}  sink VDS left {vdd - diode['vgs']:+.3f}"
              f"  sink VDSAT {sink['vdsat']:.3f}")


if __name__ == "__main__":
    main()
