"""Read the times that the trim decks print."""

import math
import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasureError(RuntimeError):
    pass


def read_values(text, names):
    """The value printed as 'name = number' for each name; exactly one per name."""
    values = {}
    for name in names:
        if re.search(rf"\bmeas\w*\s+\w+\s+{re.escape(name)}\b.*failed", text, re.I) or \
                re.search(rf"^\s*{re.escape(name)}\b.*failed", text, re.I | re.M):
            raise MeasureError(f"the measure {name} failed")
        lines = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.M)
        if not lines:
            raise MeasureError(f"no value printed for {name}")
        if len(lines) > 1:
            raise MeasureError(f"{name} printed {len(lines)} times")
        if not re.fullmatch(NUMBER, lines[0]):
            raise MeasureError(f"{name} = {lines[0]!r} is not a number")
        value = float(lines[0])
        if not math.isfinite(value):
            raise MeasureError(f"{name} = {value} is not finite")
        values[name] = value
    return values


def high_time(rise, fall):
    """Time from a rising edge to the falling edge after it."""
    if rise < 0 or fall < 0:
        raise MeasureError(f"negative edge time (rise {rise}, fall {fall})")
    if not fall > rise:
        raise MeasureError(f"the falling edge at {fall:.4g} s does not follow the rising edge at {rise:.4g} s")
    return fall - rise


def msb_high_time(text):
    values = read_values(text, ("msb_rise", "msb_fall"))
    return high_time(values["msb_rise"], values["msb_fall"])


def q0_span(text):
    """32 periods of Q0, from rising edge 32 to 64, the edges that MSB high counts."""
    values = read_values(text, ("q0_first", "q0_last"))
    return high_time(values["q0_first"], values["q0_last"])


def rerun_stop(text, first, margin):
    """Stop time for a run that printed its first edge but not its second.

    The second edge comes about as long after the first as the first after time zero.
    """
    value = read_values(text, (first,))[first]
    if not value > 0:
        raise MeasureError(f"{first} = {value} is not a positive time")
    return 2 * value * margin


# FROZEN RING
FROZEN = [f"v(q{k})" for k in range(9)] + [f"v(count{k})" for k in range(5)] + ["v(msb)", "v(carry)", "v(toggle)"]


def frozen_state(signals, vdd, read_at, tolerance=1e-12):
    """Q0..Q8, COUNT0..COUNT5 (MSB), CARRY and TOGGLE at read_at, each read against VDD/2.

    signals holds the vectors of a transient by lower-case name, and read_at must be its last
    time, where the transient stopped.
    """
    missing = [name for name in ["time"] + FROZEN if name not in signals]
    if missing:
        raise MeasureError("the simulator output lacks " + ", ".join(missing))
    end = float(signals["time"][-1])
    if abs(end - read_at) > tolerance:
        raise MeasureError(f"the run ends at {end:.6g} s, not at the read time {read_at:.6g} s")

    def bit(name):
        value = float(signals[name][-1])
        if not math.isfinite(value):
            raise MeasureError(f"{name} = {value} at the read time")
        return int(value > vdd / 2)

    return dict(pattern=tuple(bit(name) for name in FROZEN[:9]), count=tuple(bit(name) for name in FROZEN[9:15]),
                carry=bit("v(carry)"), toggle=bit("v(toggle)"))


def transfer_slope(first, second):
    """Run time per code between two conversions, each given as (run time, code)."""
    (run_a, code_a), (run_b, code_b) = sorted([first, second])
    if not run_b > run_a:
        raise MeasureError(f"the two runs are both {run_a:.6g} s long")
    if not code_b > code_a:
        raise MeasureError(f"the code does not rise with the run time ({run_a:.6g} s: {code_a}, "
                           f"{run_b:.6g} s: {code_b})")
    return (run_b - run_a) / (code_b - code_a)
