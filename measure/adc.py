"""Figures of the whole-converter run."""

import dataclasses
import math

import numpy as np

from .waves import WaveError, crossings, value_at

BITS = 10
CONVERSIONS = 32
LOCKED = range(21, 33)
DC_LEVELS = range(17, 33)
OUTPUT_DELAY = 5e-9
LONGEST_DITHER_RUN = 8


@dataclasses.dataclass
class Conversion:
    number: int
    start: float
    end: float
    decisions: int
    code: int
    level: int
    ideal: int

    @property
    def late_bits(self):
        return max(0, BITS - self.decisions)


def ideal_code(differential, vref):
    """Offset-binary code of an ideal converter with 2 vref full scale."""
    lsb = 2 * vref / 2**BITS
    return int(min(max(math.floor(differential / lsb + 2**(BITS - 1)), 0), 2**BITS - 1))


def conversions(wave, vdd, vref, inputs, enable_time):
    """Split the run into conversions: each from a falling ck_sam edge after enable to the next rising edge.

    inputs gives the differential input sampled by each conversion, in order.
    """
    for name in ["time", "v(ck_sam)", "v(xadc.cmp_p)", "v(xadc.cmp_n)",
                 *(f"v(dout{bit})" for bit in range(BITS)), *(f"v(level{bit})" for bit in range(4))]:
        if name not in wave:
            raise WaveError(f"the waveform table has no {name}")
    time, half = wave["time"], vdd / 2
    falls = crossings(time, wave["v(ck_sam)"], half, rising=False)
    rises = crossings(time, wave["v(ck_sam)"], half, rising=True)
    ready = np.maximum(wave["v(xadc.cmp_p)"], wave["v(xadc.cmp_n)"])
    decided = crossings(time, ready, half, rising=True)
    found = []
    for start in falls[falls > enable_time]:
        later = rises[rises > start]
        if not len(later) or later[0] + OUTPUT_DELAY > time[-1] or len(found) == len(inputs):
            break
        end = later[0]
        code = sum(int(value_at(time, wave[f"v(dout{bit})"], end + OUTPUT_DELAY) > half) << bit for bit in range(BITS))
        middle = (start + end) / 2
        level = 1 + sum(int(value_at(time, wave[f"v(level{bit})"], middle) > half) for bit in range(4))
        decisions = int(np.count_nonzero((decided > start) & (decided <= end)))
        found.append(Conversion(len(found) + 1, start, end, decisions, code, level, ideal_code(inputs[len(found)], vref)))
    if len(found) < CONVERSIONS:
        raise WaveError(f"the run holds {len(found)} complete conversions, not {CONVERSIONS}")
    return found


def settle_conversion(levels, in_time):
    """First conversion from which the level is a two-level dither, or level 1 with every conversion in time,
    through the last conversion. Conversion numbers start at 1; len(levels) + 1 means it never settles."""
    count = len(levels)
    for first in range(count):
        tail, timely = levels[first:], in_time[first:]
        used = sorted(set(tail))
        if used == [1] and all(timely):
            return first + 1
        if len(used) == 2 and used[1] == used[0] + 1 and _longest_run(tail) <= LONGEST_DITHER_RUN:
            return first + 1
    return count + 1


def _longest_run(values):
    longest = run = 1
    for before, after in zip(values, values[1:]):
        run = run + 1 if after == before else 1
        longest = max(longest, run)
    return longest


def figures(found, supply_current):
    """The adc bench's figures. supply_current is the mean current drawn from vdd over conversions 21 to 32, in A."""
    locked = [one for one in found if one.number in LOCKED]
    errors = np.array([one.code - one.ideal for one in locked], dtype=float)
    offset = errors.mean()
    levels = [one.level for one in found]
    return {
        "dc_error_lsb": float(np.max(np.abs(errors - offset))),
        "offset_lsb": float(offset),
        "late_bits": sum(one.late_bits for one in locked),
        "settle_conv": settle_conversion(levels, [one.late_bits == 0 for one in found]),
        "level_min": min(one.level for one in locked),
        "level_max": max(one.level for one in locked),
        "supply_ua": supply_current * 1e6,
    }
