#!/usr/bin/env python3
"""Write the gate netlist of ms_logic as a SPICE subcircuit of kit cells.

Reads the JSON netlist that logic/synth.tcl writes and the port order of each
cell from the kit's cell SPICE, and exits non-zero on any net that a cell
input reads but nothing drives. With --top another module (the counter that
logic/synth_count.tcl maps) is written bare, its ports in RTL order after VDD
and VSS, without the Q buffers and ring drivers of ms_logic.
"""

import argparse
import json
import os
import re
import sys

KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
BUFFER = "sky130_fd_sc_hd__buf_1"
DRIVER = "sky130_fd_sc_hd__buf_2"
# EN and ENB carry the ring's nine enable gates. Switched together behind buf_2 cells they left
# the frozen nodes 55 to 140 mV off over the corners, and behind buf_8 cells 12 to 57 mV. The
# synthesised ENB still trails EN by 50 to 139 ps, which these drivers do not cure (review AA1).
ENABLE_DRIVER = "sky130_fd_sc_hd__buf_8"
RAILS = {"VGND": "VSS", "VNB": "VSS", "VPWR": "VDD", "VPB": "VDD"}

PINS = (["VDD", "VSS", "STOP", "RST_N", "PU", "PUD", "TEST", "START"]
        + [f"Q{k}" for k in range(9)] + ["EN", "ENB", "PRE", "PREB"]
        + [f"CODE{k}" for k in range(11)] + ["HIT", "OVF", "MSB"])

# STOP_LATE and STOP_CAP are made inside the macro from STOP by ms_stop_delay, a kit-cell block of its own.
INTERNAL = {"STOP_LATE": "XSTOP_DELAY VDD VSS STOP PU STOP_LATE STOP_CAP ms_stop_delay", "STOP_CAP": None}

# Q0 reaches the phase register and the counter through two buffers of its own.
Q0_COPIES = {"Q0": "q0_phase", "Q0_COUNT": "q0_count"}

# The ring controls leave through drivers of their own (buf_8 on EN and ENB, buf_2 on PRE and
# PREB), as in the d_cosim view, because the synthesised cell that makes them also feeds the
# decoder gating.
DRIVEN = ("EN", "ENB", "PRE", "PREB")

WIRE_BASE_FF = 1.0
WIRE_PER_PIN_FF = 0.5


def kit_ports(path, names):
    """Port order of each named kit cell."""
    ports = {}
    with open(path) as kit:
        for line in kit:
            match = re.match(r"\.subckt\s+(\S+)\s+(.*)", line, re.I)
            if match and match[1] in names:
                ports[match[1]] = match[2].split()
    missing = sorted(set(names) - set(ports))
    if missing:
        raise SystemExit(f"gates.py: no subcircuit in {path} for {', '.join(missing)}")
    return ports


def output_pins(path, names):
    """Output pins of each named kit cell, from the Liberty, for pins that Yosys left open."""
    found = {name: set() for name in names}
    cell = None
    pin = None
    with open(path) as liberty:
        for line in liberty:
            if match := re.match(r'\s*cell\s*\(\s*"?([\w]+)"?\s*\)', line):
                cell = match[1] if match[1] in names else None
            elif cell and (match := re.match(r'\s*pin\s*\(\s*"?(\w+)"?\s*\)', line)):
                pin = match[1]
            elif cell and pin and re.match(r'\s*direction\s*:\s*"?output"?', line):
                found[cell].add(pin)
    return found


def pin_name(port, index, width):
    """SPICE pin of one bit of an RTL port (CODE[3] is CODE3)."""
    base = re.sub(r"\[(\d+)\]$", r"\1", port)
    return base if width == 1 else f"{base}{index}"


def build(module, ports, outputs_of):
    names = {}          # net bit -> SPICE node
    drivers = {}        # net bit -> what drives it
    lines = []

    # PORTS
    outputs = []
    for port, info in module["ports"].items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str):
                raise SystemExit(f"gates.py: port {port} bit {index} is the constant {bit}; tie it through conb_1")
            if info["direction"] == "input":
                node = Q0_COPIES.get(port, pin_name(port, index, len(bits)))
                names[bit] = node
                drivers[bit] = f"input {port}"
            elif info["direction"] == "output":
                outputs.append((pin_name(port, index, len(bits)), bit))
            else:
                raise SystemExit(f"gates.py: port {port} is {info['direction']}")

    for pin, bit in outputs:
        if bit in names:
            raise SystemExit(f"gates.py: output {pin} shares its net with {names[bit]}; run insbuf")
        names[bit] = pin.lower() + "_int" if pin in DRIVEN else pin

    def node(bit):
        if isinstance(bit, str):
            raise SystemExit(f"gates.py: constant {bit} on a cell pin; run hilomap")
        return names.setdefault(bit, f"n{bit}")

    # CELLS
    fanout = {}
    cells = sorted(module["cells"].items(), key=lambda item: item[0])
    for number, (_, cell) in enumerate(cells, start=1):
        kind = cell["type"]
        if kind not in ports:
            raise SystemExit(f"gates.py: {kind} is not a kit cell")
        nodes = []
        for pin in ports[kind]:
            if pin in RAILS:
                nodes.append(RAILS[pin])
                continue
            bits = cell["connections"].get(pin)
            direction = "output" if pin in outputs_of[kind] else "input"
            if not bits:
                if direction == "input":
                    raise SystemExit(f"gates.py: input {pin} of {kind} (cell {number}) is not connected")
                nodes.append(f"open{number}_{pin.lower()}")
                continue
            (bit,) = bits
            nodes.append(node(bit))
            if direction == "output":
                if bit in drivers:
                    raise SystemExit(f"gates.py: net {node(bit)} has two drivers")
                drivers[bit] = f"{kind} {number}"
            else:
                fanout[bit] = fanout.get(bit, 0) + 1
        lines.append(f"X{number} {' '.join(nodes)} {kind}")

    floating = [names[bit] for bit in fanout if bit not in drivers]
    floating += [pin for pin, bit in outputs if bit not in drivers]
    for pin, bit in outputs:
        if pin in DRIVEN:
            fanout[bit] = fanout.get(bit, 0) + 1
    if floating:
        raise SystemExit(f"gates.py: nothing drives {', '.join(sorted(floating))}")

    # WIRE LOADS
    loads = []
    for bit, pins in sorted(fanout.items(), key=lambda item: names[item[0]]):
        if names[bit] in ("STOP", "STOP_LATE", "STOP_CAP", "RST_N", "PU", "PUD", "TEST", "START", "Q1", "Q2", "Q3", "Q4",
                          "Q5", "Q6", "Q7", "Q8", "q0_phase", "q0_count") or bit in drivers:
            farad = WIRE_BASE_FF + WIRE_PER_PIN_FF * pins
            loads.append(f"Cw_{names[bit]} {names[bit]} VSS {farad:g}f")
    return lines, loads, len(cells)


def write_bare(top, module, args):
    kinds = {cell["type"] for cell in module["cells"].values()}
    ports = kit_ports(args.kit, kinds)
    lines, loads, count = build(module, ports, output_pins(args.liberty, kinds))
    pins = [pin_name(port, index, len(info["bits"]))
            for port, info in module["ports"].items() for index in range(len(info["bits"]))]
    text = [
        f"* Generated by logic/gates.py from the Yosys netlist of {top}. Do not edit.",
        f"* {count} synthesised kit cells. The deck includes the kit's cell SPICE.",
        f".subckt {top} VDD VSS {' '.join(pins)}",
        "",
        "* CELLS",
        *lines,
        "",
        f"* ESTIMATED WIRE LOADS ({WIRE_BASE_FF:g} fF and {WIRE_PER_PIN_FF:g} fF a fanout pin)",
        *loads,
        f".ends {top}",
        "",
    ]
    with open(args.output, "w") as target:
        target.write("\n".join(text))
    print(f"gates.py: wrote {args.output} with {count} cells")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("json", help="Yosys JSON netlist")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", default="ms_logic", help="module to write")
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    parser.add_argument("--kit", default=os.path.join(pdk, KIT_SPICE))
    parser.add_argument("--liberty", default=os.path.join(pdk, KIT_LIBERTY))
    args = parser.parse_args()

    with open(args.json) as source:
        modules = json.load(source)["modules"]
    if args.top not in modules:
        raise SystemExit(f"gates.py: no module {args.top} in {args.json}")
    module = modules[args.top]
    if args.top != "ms_logic":
        return write_bare(args.top, module, args)
    inputs = {pin_name(port, index, len(info["bits"])) for port, info in module["ports"].items()
              if info["direction"] == "input" for index in range(len(info["bits"]))}
    stray = sorted(inputs - set(PINS) - set(Q0_COPIES) - set(INTERNAL))
    if stray:
        raise SystemExit(f"gates.py: inputs {', '.join(stray)} are neither pins nor made inside the macro")
    kinds = {cell["type"] for cell in module["cells"].values()} | {BUFFER, DRIVER, ENABLE_DRIVER}
    ports = kit_ports(args.kit, kinds)
    lines, loads, count = build(module, ports, output_pins(args.liberty, kinds))

    def buffer(name, kind, source, target):
        nodes = [RAILS.get(pin, source if pin == "A" else target) for pin in ports[kind]]
        return f"X{name} {' '.join(nodes)} {kind}"

    buffers = [buffer(copy, BUFFER, "Q0", copy) for copy in Q0_COPIES.values()]
    dummies = [buffer(f"q{k}_dummy", BUFFER, f"Q{k}", f"q{k}_dummy") for k in range(1, 9)]
    drivers = [buffer(pin.lower(), ENABLE_DRIVER if pin in ("EN", "ENB") else DRIVER, pin.lower() + "_int", pin)
               for pin in DRIVEN]
    text = [
        "* Generated by logic/gates.py from the Yosys netlist of rtl/ms_logic.sv. Do not edit.",
        f"* {count} synthesised kit cells, two Q0 input buffers, eight dummy buffers, four drivers and the freeze delay. The deck includes the kit's cell SPICE.",
        f".subckt ms_logic {' '.join(PINS)}",
        "",
        "* Q0 INPUT BUFFERS",
        *buffers,
        "",
        "* Q1 TO Q8 DUMMY BUFFERS",
        "* Q0 carries two buffers, so every other Q gets a dummy one to keep the node buffers equally loaded",
        *dummies,
        "",
        "* FREEZE DELAY",
        *[line for line in INTERNAL.values() if line],
        "",
        "* RING CONTROL DRIVERS",
        *drivers,
        "",
        "* CELLS",
        *lines,
        "",
        f"* ESTIMATED WIRE LOADS ({WIRE_BASE_FF:g} fF and {WIRE_PER_PIN_FF:g} fF a fanout pin)",
        *loads,
        ".ends ms_logic",
        "",
    ]
    with open(args.output, "w") as target:
        target.write("\n".join(text))
    print(f"gates.py: wrote {args.output} with {count} cells")


if __name__ == "__main__":
    sys.exit(main())
