# Usage: python3 layout/node_wire.py build/extracted/ms_tdc_core.spice

import math
import sys

NODES = [f"n{k}" for k in range(9)]      # ring nodes N0..N8, in lower case after extraction
RAILS = ["VSS", "VDD"]


def read_caps(path):
    """The capacitors of an extracted netlist as (net, net, farads)."""
    caps = []
    with open(path) as f:
        for number, line in enumerate(f, 1):
            if line[:1] not in "cC":
                continue
            fields = line.split()
            try:
                value = float(fields[3]) if len(fields) == 4 else math.nan
            except ValueError:
                value = math.nan
            if not math.isfinite(value) or value < 0 or fields[1].lower() == fields[2].lower():
                raise ValueError(f"{path}:{number}: unreadable capacitor: {line.strip()}")
            caps.append((fields[1], fields[2], value))
    return caps


def node_table(caps):
    """Each ring node's capacitance to VSS, VDD, every ring node and the rest, in farads.

    A capacitor between two ring nodes counts on both of them."""
    table = {n: dict.fromkeys(RAILS + NODES + ["rest"], 0.0) for n in NODES}
    for a, b, value in caps:
        for here, there in ((a, b), (b, a)):
            if here.lower() in table:
                other = there.upper() if there.upper() in RAILS else there.lower()
                table[here.lower()][other if other in table[here.lower()] else "rest"] += value
    empty = [n for n in NODES if not any(table[n].values())]
    if empty:
        raise ValueError(f"no capacitor on {', '.join(empty)}")
    return table


def spread(table):
    """The nodes with the least and the most capacitance, and both sums."""
    sums = {n: sum(row.values()) for n, row in table.items()}
    low, high = min(sums, key=sums.get), max(sums, key=sums.get)
    return low, sums[low], high, sums[high]


def main(argv):
    if len(argv) != 1:
        raise SystemExit("usage: python3 layout/node_wire.py NETLIST")
    try:
        table = node_table(read_caps(argv[0]))
    except (OSError, ValueError) as error:
        raise SystemExit(f"node_wire.py: {error}")
    columns = RAILS + NODES + ["rest"]
    print("fF    " + "".join(f"{c:>7}" for c in columns) + "    sum")
    for node, row in table.items():
        print(f"{node:6}" + "".join(f"{row[c] * 1e15:7.2f}" for c in columns) + f"{sum(row.values()) * 1e15:7.2f}")
    low, c_low, high, c_high = spread(table)
    mean = sum(sum(row.values()) for row in table.values()) / len(table)
    print(f"sum from {c_low * 1e15:.2f} fF ({low}) to {c_high * 1e15:.2f} fF ({high}), "
          f"spread {(c_high - c_low) * 1e15:.2f} fF or {(c_high - c_low) / mean:.1%} of the mean {mean * 1e15:.2f} fF")


if __name__ == "__main__":
    main(sys.argv[1:])
