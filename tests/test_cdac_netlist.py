"""Structure of the C-DAC netlist: every half is built of repeated unit capacitors."""

import re
from collections import Counter
from pathlib import Path

import pytest

NETLIST = Path(__file__).resolve().parent.parent / "build" / "xschem" / "cdac.spice"


def capacitors(text):
    """(instance, top, bottom, {parameter: value}) of every cap_cmim instance."""
    found = []
    for line in text.split("\n"):
        words = line.split()
        if len(words) >= 4 and words[3].lower() == "cap_cmim":
            values = dict(re.findall(r"(\w+)=(\S+)", line))
            found.append((words[0].lower(), words[1].lower(), words[2].lower(), values))
    return found


def check_halves(text):
    """Problems with the unit structure of the array, as lines; none means it is sound."""
    found = capacitors(text)
    problems = []
    if not found:
        return ["no cap_cmim instance in the netlist"]
    sizes = {(values.get("w"), values.get("l")) for _, _, _, values in found}
    if len(sizes) != 1:
        problems.append(f"the units differ in size: {sorted(sizes)}")
    if any(values.get("m", "1") not in ("1", "1.0") for _, _, _, values in found):
        problems.append("a capacitor carries m other than 1")
    if len({name for name, _, _, _ in found}) != len(found):
        problems.append("two capacitors share an instance name")
    if any(top != "top" for _, top, _, _ in found):
        problems.append("a capacitor's first terminal is not the top plate")
    counts = Counter(bottom for _, _, bottom, _ in found)
    for bit in range(1, 10):
        for half in ("hi", "lo"):
            if counts.get(f"{half}{bit}", 0) != 2 ** (bit - 1):
                problems.append(f"{half}{bit} has {counts.get(f'{half}{bit}', 0)} units, not {2 ** (bit - 1)}")
    return problems


def test_array_is_built_of_units():
    if not NETLIST.exists():
        pytest.fail(f"{NETLIST} is missing: run make netlist first")
    print(f"checking {NETLIST}")
    assert check_halves(NETLIST.read_text()) == []


def test_check_finds_a_merged_half():
    text = "\n".join(f"XC{bit}{half}[{index}] top {half}{bit} cap_cmim w=2.2e-6 l=2.2e-6 m=1"
                     for bit in range(1, 10) for half in ("hi", "lo") for index in range(2 ** (bit - 1)))
    assert check_halves(text) == []
    merged = re.sub(r"(?m)^XC9hi\[\d+\].*\n", "", text) + "\nXC9big top hi9 cap_cmim w=35.2e-6 l=35.2e-6 m=1"
    problems = check_halves(merged)
    assert any("differ in size" in line for line in problems) and any("hi9 has 1 units" in line for line in problems)
    copied = text.replace("XC1lo[0] top lo1 cap_cmim w=2.2e-6 l=2.2e-6 m=1", "XC1lo[0] top lo1 cap_cmim w=2.2e-6 l=2.2e-6 m=2")
    assert check_halves(copied) == ["a capacitor carries m other than 1"]
    assert check_halves("") == ["no cap_cmim instance in the netlist"]
