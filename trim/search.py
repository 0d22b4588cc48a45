"""Search of the 5-bit trim code against the MSB high time."""

import math
from dataclasses import dataclass, field

CODES = 32
PERIODS = 32                 # MSB is high for 32 ring periods
STATES = 18                  # ring states per period
TARGET_LSB = 120e-12
TARGET = PERIODS * STATES * TARGET_LSB
SANITY = 0.10                # a trimmed time further off than this is a timing fault, not a trim result
SHORT = 0.20                 # unless it is at an end of the range and no further off than this
FIRST = 8                    # first code timed, the nominal code of the channel benches
OFFSET = 31                  # the time goes about as (OFFSET + code) ** -EXPONENT
EXPONENT = 0.85              # schematic at tt, codes 8 to 16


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


def binary(time_of, target):
    """The largest code from 1 up whose time is at or above the target, else 0, by bisection."""
    code = 0
    for bit in reversed(range(CODES.bit_length() - 1)):
        trial = code | (1 << bit)
        if time_of(trial) >= target:
            code = trial
    return code


def predicted(timed, target, slow, fast):
    """The code where the time meets the target, on the power law through two timed codes.

    The two are the ends of the bracket where both are timed, else the two codes whose times are
    nearest the target, and with one code timed the law's nominal exponent is used. The result
    is a real number and may lie outside the range.
    """
    if slow in timed and fast in timed:
        pair = [slow, fast]
    else:
        pair = sorted(timed, key=lambda c: (abs(math.log(timed[c] / target)), c))[:2]
    slope = -EXPONENT
    if len(pair) == 2:
        low, high = sorted(pair)
        fitted = math.log(timed[high] / timed[low]) / math.log((OFFSET + high) / (OFFSET + low))
        if fitted < 0:
            slope = fitted
    anchor = pair[0]
    # A nearly flat pair puts the estimate far off the range, so the power is capped.
    power = min(math.log(target / timed[anchor]) / slope, 8)
    return (OFFSET + anchor) * math.exp(power) - OFFSET


def bracketed(time_of, timed, target):
    """The code that the binary search would keep, found by interpolation.

    Codes are timed until two neighbours straddle the target, or an end of the range is reached.
    Every trial lies strictly between the codes known to be slow (at or above the target) and
    fast, so the bracket shrinks at every step. After three predicted trials in a row on the same
    side, the next trial is the bracket's midpoint, which bounds a poor prediction to a few runs.
    """
    slow, fast = 0, CODES      # code 0 is the binary search's answer when no code is slow
    trial, was_predicted, sides = FIRST, False, []
    while True:
        is_slow = time_of(trial) >= target
        if is_slow:
            slow = trial
        else:
            fast = trial
        if fast - slow <= 1:
            return slow
        sides = sides + [is_slow] if was_predicted else []
        if len(sides) >= 3 and len(set(sides[-3:])) == 1:
            trial, was_predicted = (slow + fast) // 2, False
            continue
        was_predicted = True
        estimate = predicted(timed, target, slow, fast)
        trial = math.floor(estimate) + (estimate % 1 > 0.5)
        trial = min(max(trial, slow + 1), fast - 1)


def falls_with_code(timed):
    codes = sorted(timed)
    return all(timed[a] >= timed[b] for a, b in zip(codes, codes[1:]))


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
            if not (value > 0 and math.isfinite(value)):
                raise TrimError(f"code {code}: MSB high time {value!r} is not a positive time")
            timed[code] = value
        return timed[code]

    # INTERPOLATED SEARCH
    # Where the times fall with the code, the bracket gives the binary search's code without
    # timing its other trials. Any time that rises with the code sends the search back to the
    # binary search, whose own trials and sanity checks then decide, as before.
    code = bracketed(time_of, timed, target)
    if not falls_with_code(timed):
        code = binary(time_of, target)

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
