import os
import re
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "sizing"))
import kit  # noqa: E402

CELLS = ("ms_coupling", "ms_bias", "ms_preamp", "ms_comp")
PREAMP = "XPRE VDD 0 INP VTH NB_PRE OP ON ms_preamp"
SWEEP = ".param vcm=1.1 span=30m center=0 t_ramp=2u"

PLANTED = f"""* Deliberate test bug: 5 mV in series with VTH, so the trip point reads 5 mV higher.
VPLANT VTH VTHX 5m
{PREAMP.replace(" VTH ", " VTHX ")}"""

NO_TRIP = """* Deliberate test bug: the sweep stays 30 mV or more below VCM, so START never trips.
.param vcm=1.1 span=30m center=-60m t_ramp=2u"""


def bench():
    with open(os.path.join(ROOT, "benches", "offset.sp")) as f:
        return f.read()


def patched(text, old, new):
    assert text.count(old) == 1, f"the bench no longer holds the line {old!r}"
    return text.replace(old, new)


def offset(text):
    """Run a copy of the offset bench at tt with no mismatch and return offset_mv."""
    title, body = text.split("\n", 1)
    assert title.strip() and not title.startswith("*")
    body = body.replace(".include benches/tb.inc", ".include " + os.path.join(ROOT, "benches", "tb.inc"))
    cells = "\n".join(".include " + os.path.join(ROOT, "spice", f"{cell}.sp") for cell in CELLS)
    deck = kit.header("tt", title=title) + ".option seed=1 reltol=1e-4\n" + cells + "\n" + body
    out = kit.run(deck)
    found = re.findall(r"^\s*offset_mv\s*=\s*(\S+)\s*$", out, re.M)
    assert len(found) == 1, "the bench printed no single offset_mv"
    return float(found[0])


@pytest.fixture(scope="module")
def clean():
    value = offset(bench())
    assert value == value, "the clean bench did not trip"
    return value


def test_planted_source_reads_five_millivolts(clean):
    planted = offset(patched(bench(), PREAMP, PLANTED))
    assert planted - clean == pytest.approx(5.0, abs=0.2)


def test_sweep_without_trip_prints_nan():
    value = offset(patched(bench(), SWEEP, NO_TRIP))
    assert value != value
