"""Largest voltage across any two terminals of any sg13_lv device in a transient run."""

import itertools
import re

import numpy as np

from .waves import WaveError

LOW_VOLTAGE = re.compile(r"sg13_lv_(nmos|pmos)$", re.I)

# Kit primitives that hold no sg13_lv device; any other master must be a subcircuit of the run
NO_LOW_VOLTAGE = re.compile(r"(sg13_hv_(nmos|pmos)|cap_cmim|cap_rfcmim|rsil|rppd|rhigh)$", re.I)


def logical_lines(text):
    """Lines with continuations joined, comments dropped and xschem's commented top .subckt restored."""
    text = re.sub(r"(?m)^\*\*(\.subckt|\.ends)", r"\1", text)
    joined = []
    for line in text.split("\n"):
        line = re.sub(r"\s\$.*$|;.*$", "", line).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line.strip())
    return re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", "\n".join(joined)).split("\n")


def subcircuits(text):
    """{name: (ports, [(instance, nodes, master)])} of every .subckt in the text, and the top-level instances."""
    found, top, inside = {}, [], None
    for line in logical_lines(text):
        words = [word for word in line.split() if "=" not in word and word.lower() != "params:"]
        if not words:
            continue
        first = words[0].lower()
        if first == ".subckt":
            inside = words[1].lower()
            found[inside] = ([word.lower() for word in words[2:]], [])
        elif first == ".ends":
            inside = None
        elif first[0] == "x":
            entry = (first, [word.lower() for word in words[1:-1]], words[-1].lower())
            (found[inside][1] if inside else top).append(entry)
    return found, top


def devices(text):
    """(path, model, [drain, gate, source, bulk]) of every sg13_lv device under the top-level instances."""
    found, top = subcircuits(text)
    result = []

    def expand(instances, prefix, mapping):
        for name, nodes, master in instances:
            nodes = [mapping.get(node, node if node == "0" else prefix + node) for node in nodes]
            if LOW_VOLTAGE.match(master):
                result.append((prefix + name, master, nodes))
            elif master in found:
                ports, inner = found[master]
                if len(ports) != len(nodes):
                    raise WaveError(f"{prefix}{name} gives {len(nodes)} nodes to {master}, which has {len(ports)} ports")
                expand(inner, f"{prefix}{name}.", dict(zip(ports, nodes)))
            elif not NO_LOW_VOLTAGE.match(master):
                raise WaveError(f"{prefix}{name} is an instance of {master}, which is neither an sg13_lv device, "
                                "a subcircuit of the run nor a kit primitive without one")

    expand(top, "", {})
    return result


def under(device_list, instances):
    """The devices that lie under the named top-level instances."""
    names = {name.lower() for name in instances}
    if not names:
        raise WaveError("no instance names the circuit under stress")
    found = [one for one in device_list if one[0].split(".")[0] in names]
    missing = sorted(names - {one[0].split(".")[0] for one in found})
    if missing:
        raise WaveError(f"no sg13_lv device lies under {', '.join(missing)}")
    return found


def read_raw(path):
    """{node name: array} of the vectors in an ngspice raw file, binary or ascii, of real values."""
    try:
        data = open(path, "rb").read()
    except FileNotFoundError:
        raise WaveError(f"no raw file at {path}") from None
    marker = re.search(rb"(?m)^(Binary|Values):\s*\n", data)
    header = data[:marker.start()].decode(errors="replace") if marker else ""
    match = re.search(r"(?ms)^No\. Variables:\s*(\d+).*?^No\. Points:\s*(\d+).*?^Variables:\s*\n(.*)", header)
    if not match or "complex" in header.lower():
        raise WaveError(f"{path} is not a raw file of real values")
    count, points = int(match[1]), int(match[2])
    names = [line.split()[1].lower() for line in match[3].strip().split("\n")]
    body = data[marker.end():]
    if marker[1] == b"Binary":
        if len(names) != count or len(body) < points * count * 8:
            raise WaveError(f"{path} is cut short or garbled")
        table = np.frombuffer(body[:points * count * 8], dtype="<f8").reshape(points, count)
    else:
        numbers = body.split()
        if len(names) != count or len(numbers) != points * (count + 1):
            raise WaveError(f"{path} is cut short or garbled")
        try:
            table = np.array(numbers, dtype=float).reshape(points, count + 1)[:, 1:]
        except ValueError:
            raise WaveError(f"{path} holds a value that is not a number") from None
    return {re.sub(r"^v\((.*)\)$", r"\1", name): table[:, index] for index, name in enumerate(names)}


def worst(device_list, wave):
    """(volts, device, first node, second node) of the largest terminal-to-terminal voltage."""
    if not device_list:
        raise WaveError("the run holds no sg13_lv device")
    best = (-1.0, "", "", "")
    length = len(next(iter(wave.values())))
    for path, _, nodes in device_list:
        for first, second in itertools.combinations(dict.fromkeys(nodes), 2):
            volts = [np.zeros(length) if node == "0" else wave.get(node) for node in (first, second)]
            if volts[0] is None or volts[1] is None:
                missing = first if volts[0] is None else second
                raise WaveError(f"the raw file has no voltage of {missing}, a terminal of {path}")
            peak = float(np.max(np.abs(volts[0] - volts[1])))
            if peak > best[0]:
                best = (peak, path, first, second)
    return best


def conversion_codes(wave, ends, vdd, bits=10, before=1e-9):
    """(code, decided) of each conversion from the decision latches high9 to high0 and eoc, read the given time
    before each end; decided is whether eoc was high, so every bit had been taken."""
    names = ["time", "eoc", *(f"high{bit}" for bit in range(bits))]
    missing = [name for name in names if name not in wave]
    if missing:
        raise WaveError(f"the raw file has no {', '.join(missing)}, needed for the conversion codes")
    time, half = wave["time"], vdd / 2
    result = []
    for end in ends:
        when = end - before
        if not time[0] <= when <= time[-1]:
            raise WaveError(f"the run from {time[0] * 1e9:g} to {time[-1] * 1e9:g} ns does not reach "
                            f"{when * 1e9:g} ns")
        code = sum(1 << bit for bit in range(bits) if np.interp(when, time, wave[f"high{bit}"]) > half)
        result.append((code, bool(np.interp(when, time, wave["eoc"]) > half)))
    return result
