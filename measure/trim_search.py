"""Trim code search on the comparator model"""
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "design" / "model" / "model_support.sv", ROOT / "design" / "model" / "comparator.sv",
           ROOT / "benches" / "trim_search_tb.sv"]
CODES = 32

# The search reads the model's mean decision, so its noise is off; decision and reset times do not bear on it
TIMING = {**{f"tdec_L{n}_ns": 1.0 for n in range(1, 6)}, **{f"tregen_L{n}_ns": 0.05 for n in range(1, 6)},
          "cmp_reset_ns": 0.2}


class SearchError(Exception):
    pass


def offset_mv(comparator, code):
    """Offset of the model's comparator at a trim code, as its comparator module computes it."""
    return comparator["offset16_mv"] + (code - 16) * comparator["trim_step_mv"]


def search(comparator, folder):
    """Binary-search the trim code on the comparator model from its offset at code 16 and its step (mV).

    Each bit is set from the top and kept while the model's offset at the code stays below zero (above
    it for a falling step), so the search ends on the last code before the offset crosses zero."""
    for name in ("offset16_mv", "trim_step_mv"):
        value = comparator.get(name)
        if not isinstance(value, (int, float)) or value != value:
            raise SearchError(f"the comparator parameter {name} is missing or not a number")
    if comparator["trim_step_mv"] == 0:
        raise SearchError("the trim step is zero, so no code can be searched")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    arguments = [f"+offset16_mv={comparator['offset16_mv']!r}", f"+trim_step_mv={comparator['trim_step_mv']!r}",
                 "+noise_mv=0.0", "+seed=1", f"+rising={int(comparator['trim_step_mv'] > 0)}"]
    arguments += [f"+{name}={value!r}" for name, value in TIMING.items()]
    binary = folder / "trim_search.vvp"
    steps = [["iverilog", "-g2012", "-o", str(binary), *map(str, SOURCES)], ["vvp", "-n", str(binary), *arguments]]
    for command in steps:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        text = result.stdout + result.stderr
        (folder / f"{command[0]}.log").write_text(text)
        if result.returncode != 0 or "FATAL" in text:
            raise SearchError(f"{command[0]} failed in the trim search, see {folder / (command[0] + '.log')}")
    found = re.findall(r"(?m)^trim_code (\d+)$", text)
    if len(found) != 1 or not 0 <= int(found[0]) < CODES:
        raise SearchError(f"the trim search printed no code, see {folder / 'vvp.log'}")
    return int(found[0])
