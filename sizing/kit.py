"""Run SKY130 device sweeps in ngspice at the corners of the specification."""

import os
import re
import subprocess
import tempfile

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
COMBINED = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "combined")

CORNERS = {
    "tt": dict(process="tt", vdd=1.8, temp=27, rescap="typical"),
    "ss_cold": dict(process="ss", vdd=1.62, temp=0, rescap="high"),
    "ff_hot": dict(process="ff", vdd=1.98, temp=70, rescap="low"),
}


def header(corner="tt", temp=None, title="merit-stamp sizing sweep"):
    """Title line and model includes for one corner, as the sign-off decks have them."""
    c = CORNERS[corner]
    rc = c["rescap"]
    res = {"typical": "nom"}.get(rc, rc)
    files = [
        f"continuous/parameters_fet_{c['process']}.spice",
        f"continuous/parameters_res_{res}.spice",
        f"continuous/parameters_cap_{res}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{c['process']}.spice",
        f"corners/{c['process']}/specialized_cells.spice",
        f"rescap/res_{rc}__cap_{rc}.spice",
        f"rescap/res_{rc}__cap_{rc}__lin.spice",
    ]
    lines = [f"* {title}", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {os.path.join(COMBINED, f)}" for f in files]
    lines += [f".temp {c['temp'] if temp is None else temp}", f".param vdd={c['vdd']}"]
    return "\n".join(lines) + "\n"


def run(deck, timeout=600):
    """Run one deck in batch mode in a fresh folder and return its stdout.

    Raises RuntimeError when ngspice fails or prints an error, so that a
    sweep never continues on a broken table.
    """
    with tempfile.TemporaryDirectory(prefix="ms_sizing_") as work:
        with open(os.path.join(work, ".spiceinit"), "w") as f:
            f.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
        path = os.path.join(work, "run.sp")
        with open(path, "w") as f:
            f.write(deck)
        proc = subprocess.run(["ngspice", "-b", path], cwd=work, capture_output=True,
                              text=True, timeout=timeout)
    out = proc.stdout + proc.stderr
    if proc.returncode != 0 or re.search(r"^\s*error", out, re.I | re.M):
        raise RuntimeError("ngspice failed:\n" + out[-3000:])
    return out


def values(out, name):
    """Every number printed as 'name = value' in an ngspice log."""
    found = [float(m.group(1)) for m in
             re.finditer(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", out, re.M)]
    if not found:
        raise RuntimeError(f"no value named {name} in the ngspice output")
    return found


def junctions(w):
    """Drain and source areas and perimeters of a one-finger device of width w (um)."""
    ext = 0.29
    a = w * ext
    p = 2 * (w + ext)
    return f"ad={a:.4g} as={a:.4g} pd={p:.4g} ps={p:.4g}"
