"""Conversion timing with the level held."""

import dataclasses

import numpy as np

from .waves import WaveError, crossings

BITS = 10


@dataclasses.dataclass
class Timing:
    start: float
    conversion: float
    delay: float
    cycle: float
    decisions: int


def conversion_timing(wave, vdd, after=0.0):
    """Timing of each conversion that starts at a falling ck_sam edge after the given time.

    conversion runs from the falling edge to eoc rising, delay from eoc rising to deoc rising,
    and cycle is the mean spacing of the decisions (either comparator output rising).
    """
    needed = ["time", "v(ck_sam)", "v(eoc)", "v(xadc.deoc)", "v(xadc.cmp_p)", "v(xadc.cmp_n)"]
    for name in needed:
        if name not in wave:
            raise WaveError(f"the waveform table has no {name}")
    time, half = wave["time"], vdd / 2
    falls = crossings(time, wave["v(ck_sam)"], half, rising=False)
    rises = crossings(time, wave["v(ck_sam)"], half, rising=True)
    eoc_rises = crossings(time, wave["v(eoc)"], half, rising=True)
    deoc_rises = crossings(time, wave["v(xadc.deoc)"], half, rising=True)
    ready = np.maximum(wave["v(xadc.cmp_p)"], wave["v(xadc.cmp_n)"])
    decided = crossings(time, ready, half, rising=True)

    found = []
    for start in falls[falls > after]:
        later = rises[rises > start]
        if not len(later):
            break
        end = later[0]
        eoc = eoc_rises[(eoc_rises > start) & (eoc_rises < end)]
        if not len(eoc):
            raise WaveError(f"the conversion from {start * 1e9:.1f} ns has no eoc before {end * 1e9:.1f} ns")
        deoc = deoc_rises[deoc_rises > eoc[0]]
        if not len(deoc):
            raise WaveError(f"deoc never rises after eoc at {eoc[0] * 1e9:.1f} ns")
        steps = decided[(decided > start) & (decided <= eoc[0])]
        if len(steps) != BITS:
            raise WaveError(f"the conversion from {start * 1e9:.1f} ns made {len(steps)} decisions, not {BITS}")
        cycle = float(np.mean(np.diff(steps)))
        found.append(Timing(start, eoc[0] - start, deoc[0] - eoc[0], cycle, len(steps)))
    if not found:
        raise WaveError("the run holds no complete conversion")
    return found
