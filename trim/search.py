"""Binary search of the 5-bit trim code against the MSB high time."""

from dataclasses import dataclass, field

CODES = 32
PERIODS = 32                 # MSB is high for 32 ring periods
STATES = 18                  # ring states per period
TARGET_LSB = 120e-12
TARGET = PERIODS * STATES * TARGET_LSB
SANITY = 0.10                # a trimmed time further off than this is a timing fault, not a trim result
SHORT = 0.20                 # unless it is at an end of the range and no further off than this


class TrimError(RuntimeError):
    pass


@dataclass
class Trim:
    code: int
    high_time: float
    timed: dict = field(default_factory=dict)
    short: bool = False          # the range ends short of the target

    @property
    def lsb(self):
        return lsb_of(self.high_time)


def lsb_of(high_time):
    return high_time / (PERIODS * STATES)


def trim(msb_high_time, target=TARGET):
    """Find the code whose MSB high time is nearest the target.

    msb_high_time(code) returns seconds and falls as the code rises. The search
    keeps the largest code whose time is still at or above the target, then
    times its upper neighbour and keeps the nearer of the two.
    """
    timed = {}

    def time_of(code):
        if code not in timed:
            value = float(msb_high_time(code))
            if not value > 0:
                raise TrimError(f"code {code}: MSB high time {value!r} is not a positive time")
            timed[code] = value
        return timed[code]

    # BINARY SEARCH
    code = 0
    for bit in reversed(range(CODES.bit_length() - 1)):
        trial = code | (1 << bit)
        if time_of(trial) >= target:
            code = trial

    # NEARER NEIGHBOUR
    candidates = [code] + ([code + 1] if code + 1 < CODES else [])
    best = min(candidates, key=lambda c: abs(time_of(c) - target))

    # SANITY
    # A long time must go with a low code. A step the wrong way means the timing
    # is broken (wrong edges or a miscounted period), so no code is returned.
    if len(candidates) == 2 and time_of(code + 1) > time_of(code):
        raise TrimError(f"MSB high time rises from code {code} to {code + 1}")
    # A code at an end of the range that is still off shows a DAC range too short for the
    # ring, and is returned with its figure, so that the row reads the shortfall.
    error = time_of(best) / target - 1
    short = best in (0, CODES - 1) and SANITY < abs(error) <= SHORT
    if abs(error) > SANITY and not short:
        raise TrimError(f"code {best}: MSB high time {time_of(best) * 1e9:.3f} ns is "
                        f"{error * 100:+.1f}% from the target {target * 1e9:.3f} ns")
    return Trim(best, time_of(best), dict(timed), short)
