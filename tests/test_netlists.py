"""Every subcircuit name is defined once among the netlists in spice/.

ngspice keeps the first definition of a name that it reads and ignores a later one with a
warning, so two definitions under one name would make the circuit a deck simulates depend on the
order of its includes.
"""

import glob
import os
import re

SPICE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spice")


def definitions():
    """Subcircuit name (lower case, as SPICE reads it) -> the files and lines that define it."""
    found = {}
    paths = sorted(glob.glob(os.path.join(SPICE, "*.sp")))
    assert paths, "no netlists in spice/"
    for path in paths:
        with open(path) as f:
            for number, line in enumerate(f, 1):
                match = re.match(r"\s*\.subckt\s+(\S+)", line, re.I)
                if match:
                    where = f"{os.path.basename(path)}:{number}"
                    found.setdefault(match.group(1).lower(), []).append(where)
    return found


def test_each_subcircuit_defined_once():
    twice = {name: where for name, where in definitions().items() if len(where) > 1}
    assert not twice, f"subcircuits defined more than once in spice/: {twice}"
