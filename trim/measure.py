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
