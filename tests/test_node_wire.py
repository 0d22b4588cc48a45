import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout"))
import node_wire  # noqa: E402

# Magic's form: one capacitor a line, name, two nets, value in farads
NETLIST = """* ms_tdc_core, extracted by Magic
.subckt ms_tdc_core VDD VSS EN
X0 n1 n0 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.8 as=0.2 ps=1.8 w=0.42 l=0.15
Cw0 n0 VSS 2e-15
Cw1 n0 n1 1.5e-15
Cw2 VDD n1 3e-15
Cw3 n0 xs1_pd 5e-16
Cw4 EN n1 2.5e-16
Cw5 n0 VSS 1e-16
{others}
.ends ms_tdc_core
"""


def write(tmp_path, text, others=None):
    if others is None:
        others = "\n".join(f"Cn{k} n{k} VSS 1e-15" for k in range(2, 9))
    path = tmp_path / "core.spice"
    path.write_text(text.format(others=others))
    return str(path)


def test_known_table(tmp_path):
    table = node_wire.node_table(node_wire.read_caps(write(tmp_path, NETLIST)))
    assert table["n0"]["VSS"] == pytest.approx(2.1e-15)
    assert table["n0"]["rest"] == pytest.approx(5e-16)
    assert sum(table["n0"].values()) == pytest.approx(4.1e-15)
    assert table["n1"]["VDD"] == pytest.approx(3e-15)
    assert table["n1"]["rest"] == pytest.approx(2.5e-16)
    assert sum(table["n1"].values()) == pytest.approx(4.75e-15)
    assert table["n5"]["VSS"] == pytest.approx(1e-15)


def test_coupling_counts_on_both_nodes(tmp_path):
    table = node_wire.node_table(node_wire.read_caps(write(tmp_path, NETLIST)))
    assert table["n0"]["n1"] == pytest.approx(1.5e-15)
    assert table["n1"]["n0"] == pytest.approx(1.5e-15)
    assert table["n0"]["n0"] == 0 and table["n2"]["n0"] == 0


@pytest.mark.parametrize("big, small", [("n0", "n8"), ("n8", "n0")])
def test_spread_finds_both_ends(tmp_path, big, small):
    others = [f"Cn{k} n{k} VSS 1e-15" for k in range(9)]
    others[int(big[1])] = f"Cbig {big} VDD 3e-15"
    others[int(small[1])] = f"Csmall {small} VDD 5e-16"
    text = ".subckt t VDD VSS\n{others}\n.ends\n"
    low, c_low, high, c_high = node_wire.spread(node_wire.node_table(node_wire.read_caps(
        write(tmp_path, text, "\n".join(others)))))
    assert (low, high) == (small, big)
    assert (c_low, c_high) == pytest.approx((5e-16, 3e-15))


def test_prints_the_sums(tmp_path, capsys):
    node_wire.main([write(tmp_path, NETLIST)])
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].split()[0] == "n0" and lines[1].split()[-1] == "4.10"
    assert "from 1.00 fF (n2) to 4.75 fF (n1)" in lines[-1]


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        node_wire.main([str(tmp_path / "absent.spice")])
    assert stop.value.code != 0


@pytest.mark.parametrize("line", ["Cw9 n0 VSS 2.1fF", "Cw9 n0 2e-15", "Cw9 n0 VSS -1e-15", "Cw9 n0 VSS nan",
                                  "Cw9 n0 n0 1e-15"])
def test_garbled_capacitor_fails(tmp_path, line):
    with pytest.raises(SystemExit) as stop:
        node_wire.main([write(tmp_path, NETLIST.replace("Cw5 n0 VSS 1e-16", line))])
    assert stop.value.code != 0


def test_missing_ring_node_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        node_wire.main([write(tmp_path, NETLIST, others="Cn2 n2 VSS 1e-15")])
    assert "no capacitor on n3" in str(stop.value)
