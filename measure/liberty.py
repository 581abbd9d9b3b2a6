"""Register timing from the kit's Liberty, for the bridges of the d_cosim registers."""

import os
import re
from pathlib import Path

import numpy as np

from .waves import WaveError

REGISTER_CELL = "sg13g2_dfrbpq_1"
LIBRARIES = {
    "tt": "sg13g2_stdcell_typ_1p20V_25C.lib",
    "ss": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "ff": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# Clock slew at the register pins and load on its outputs, in ns and pF
CLOCK_SLEW_NS = 0.1
OUTPUT_LOAD_PF = 0.02


def library_path(process):
    """The kit's standard-cell Liberty of a process corner (tt, ss or ff)."""
    if process not in LIBRARIES:
        raise WaveError(f"no standard-cell Liberty for process {process!r}; choose one of {', '.join(LIBRARIES)}")
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" \
        / LIBRARIES[process]


def group(text, kind, name):
    """The body of the first group `kind (name) { ... }` in the text."""
    match = re.search(rf'\b{kind}\s*\(\s*"?{re.escape(name)}"?\s*\)\s*\{{', text)
    if not match:
        raise WaveError(f"the Liberty has no {kind} {name}")
    depth = 1
    for index in range(match.end(), len(text)):
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        if depth == 0:
            return text[match.end():index]
    raise WaveError(f"the Liberty's {kind} {name} is not closed")


def capacitance(cell_text, pin):
    """Input capacitance of a pin, in pF."""
    match = re.search(r"\bcapacitance\s*:\s*([0-9.eE+-]+)\s*;", group(cell_text, "pin", pin))
    if not match:
        raise WaveError(f"pin {pin} has no capacitance")
    return float(match[1])


def table(cell_text, pin, related, name):
    """(index_1, index_2, values) of a timing table of a pin against a related pin."""
    body = group(cell_text, "pin", pin)
    for timing in re.finditer(r"\btiming\s*\(\s*\)\s*\{", body):
        part = body[timing.end():]
        if not re.match(rf'(?s)\s*related_pin\s*:\s*"?{re.escape(related)}"?\s*;', part):
            continue
        found = re.search(rf"\b{name}\s*\([^)]*\)\s*\{{(.*?)\}}", part, re.S)
        if not found:
            raise WaveError(f"the arc {related} to {pin} has no {name} table")
        return _parse_table(found[1], f"{name} of {related} to {pin}")
    raise WaveError(f"pin {pin} has no timing arc from {related}")


def _parse_table(text, what):
    def numbers(key):
        match = re.search(rf'{key}\s*\((.*?)\)\s*;', text, re.S)
        if not match:
            raise WaveError(f"{what} has no {key}")
        try:
            return [float(value) for value in re.sub(r'[\\"\s]', " ", match[1]).replace(",", " ").split()]
        except ValueError:
            raise WaveError(f"{what} holds a {key} entry that is not a number") from None

    first, second, values = numbers("index_1"), numbers("index_2"), numbers("values")
    if len(values) != len(first) * len(second):
        raise WaveError(f"{what} holds {len(values)} values for a {len(first)} by {len(second)} table")
    return first, second, np.array(values).reshape(len(first), len(second))


def interpolate(first, second, values, x, y):
    """Bilinear interpolation of a table at (x, y), inside its index ranges."""
    for value, index, axis in ((x, first, "index_1"), (y, second, "index_2")):
        if not index[0] <= value <= index[-1]:
            raise WaveError(f"{value} lies outside the table's {axis} range {index[0]} to {index[-1]}")
    column = [np.interp(y, second, row) for row in values]
    return float(np.interp(x, first, column))


def register_timing(liberty_text, cell=REGISTER_CELL, slew=CLOCK_SLEW_NS, load=OUTPUT_LOAD_PF):
    """Clock to output delay and output transition (ns, mean of rise and fall) and the clock, data and reset
    pin capacitances (pF) of the register cell."""
    cell_text = group(liberty_text, "cell", cell)
    delays = [interpolate(*table(cell_text, "Q", "CLK", name), slew, load) for name in ("cell_rise", "cell_fall")]
    slews = [interpolate(*table(cell_text, "Q", "CLK", name), slew, load)
             for name in ("rise_transition", "fall_transition")]
    return {
        "clock_to_q_ns": sum(delays) / 2,
        "transition_ns": sum(slews) / 2,
        "clock_pf": capacitance(cell_text, "CLK"),
        "data_pf": capacitance(cell_text, "D"),
        "reset_pf": capacitance(cell_text, "RESET_B"),
    }


def process_register_timing(process):
    """register_timing from the kit's Liberty of a process corner; the Liberty's file name and the timing."""
    path = library_path(process)
    try:
        return path.name, register_timing(path.read_text())
    except FileNotFoundError:
        raise WaveError(f"no standard-cell Liberty at {path}") from None


def register_models(process, vvp):
    """The .model lines of the d_cosim registers and their bridges at a process corner, with the Liberty's
    delays, for a deck that instantiates sar_registers."""
    name, timing = process_register_timing(process)
    if not Path(vvp).is_file():
        raise WaveError(f"no compiled registers at {vvp}; run make logic")
    delay, transition = timing["clock_to_q_ns"], timing["transition_ns"]
    return "\n".join([
        f"* Registers at the {name} corner: clock to Q {delay:.4f} ns, transition {transition:.4f} ns "
        f"({REGISTER_CELL}, {CLOCK_SLEW_NS} ns clock slew, {OUTPUT_LOAD_PF * 1e3:g} fF load)",
        f'.model sar_registers_logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay={delay:.4f}n',
        ".model sar_registers_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)",
        f".model sar_registers_out dac_bridge(out_low=0 out_high={{vdd}} t_rise={transition:.4f}n "
        f"t_fall={transition:.4f}n)",
        f".param register_clock_cap={timing['clock_pf']:.5g}p register_data_cap={timing['data_pf']:.5g}p "
        f"register_reset_cap={timing['reset_pf']:.5g}p",
    ]) + "\n"
