"""Figures of the whole-converter run."""

import dataclasses
import math

import numpy as np

from .stress import subcircuits
from .waves import WaveError, crossings, value_at

BITS = 10
CONVERSIONS = 32
LOCKED = range(21, 33)
DC_LEVELS = range(17, 33)
OUTPUT_DELAY = 5e-9
LONGEST_DITHER_RUN = 8

# Register check
# A register output must cross half supply within REGISTER_WINDOW of a rising edge on its own clock pin,
# or of reset. The slow corner gives 0.5 ns clock to output at 50 fF and 0.7 ns at 100 fF, and the latch
# upsets of a run at reltol 1e-3 came 3.9 ns and 4.4 ns after an edge, so the window stays well below those.
# Timing each register from its own clock pin lets a register clocked by a delayed copy of ck_sam keep
# the same window. Every clock net must in turn rise within CLOCK_DELAY of a ck_sam edge.
REGISTER_WINDOW = 2e-9
CLOCK_DELAY = 5e-9
CLOCK = "v(ck_sam)"
LOGIC_PATH = ("xadc", "xsequencer")
REGISTERED_OUTPUTS = (*(f"dout{bit}" for bit in range(BITS - 1, -1, -1)), "late",
                      *(f"level{bit}" for bit in range(3, -1, -1)))
ASYNCHRONOUS_PINS = ("reset_b", "set_b")
FOLLOWER_STAGES = 4

# Latch check
# The decision latches are cross-coupled NAND pairs. An output may rise only while the other input of its
# own gate (the latch's set or reset) is low, or was low within LATCH_WINDOW before, which covers the
# gate's delay at the slow corner.
LATCH_WINDOW = 0.5e-9
LATCH_CELL = "sg13g2_nand2_1"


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
        if self.decisions > BITS:
            raise WaveError(f"conversion {self.number} holds {self.decisions} comparator decisions, more than {BITS}")
        return BITS - self.decisions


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
        if decisions > BITS:
            raise WaveError(f"conversion {len(found) + 1} from {start * 1e9:.2f} ns holds {decisions} comparator "
                            f"decisions, more than {BITS}")
        found.append(Conversion(len(found) + 1, start, end, decisions, code, level, ideal_code(inputs[len(found)], vref)))
    if len(found) < len(inputs):
        raise WaveError(f"the run holds {len(found)} complete conversions, not {len(inputs)}")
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


def model_error(transistor, model, numbers=DC_LEVELS):
    """Largest code difference between the transistor run and the model over the given conversions."""
    codes = []
    for run in (transistor, model):
        found = {one.number: one.code for one in run}
        missing = [number for number in numbers if number not in found]
        if missing:
            raise WaveError(f"conversions {missing} are missing from a run, so the model cannot be compared")
        codes.append(found)
    return max(abs(codes[0][number] - codes[1][number]) for number in numbers)


@dataclasses.dataclass(frozen=True)
class Register:
    name: str
    net: str
    clock: str
    resets: tuple


def _descend(path, definitions, top):
    """(ports, nodes, master) of each instance along the path from the top level down, and the instances
    inside the last one."""
    chain, instances = [], top
    for depth, name in enumerate(path, start=1):
        where = ".".join(path[:depth])
        match = [entry for entry in instances if entry[0] == name]
        if not match or match[0][2] not in definitions:
            raise WaveError(f"the netlist defines no subcircuit for instance {where}")
        _, nodes, master = match[0]
        ports, instances = definitions[master]
        if len(ports) != len(nodes):
            raise WaveError(f"{where} gives {len(nodes)} nodes to {master}, which has {len(ports)} ports")
        chain.append((ports, nodes, master))
    return chain, instances


def _vector(path, chain, net):
    """The waveform vector of a net inside the instance path, followed up through the ports."""
    depth = len(path)
    while depth and net in chain[depth - 1][0]:
        ports, nodes, _ = chain[depth - 1]
        net = nodes[ports.index(net)]
        depth -= 1
    return f"v({'.'.join([*path[:depth], net])})"


def registers(netlist_text, library_text, path=LOGIC_PATH, outputs=REGISTERED_OUTPUTS, required=True):
    """Every flip-flop output of the logic as a Register, and each of the outputs that reaches its port
    through buffers or inverters.

    netlist_text holds the top level and every subcircuit down to the logic, library_text the standard cells.
    """
    definitions, top = subcircuits(netlist_text)
    cells, _ = subcircuits(library_text)
    chain, instances = _descend(path, definitions, top)
    ports, _, master = chain[-1]

    def vector(net):
        return _vector(path, chain, net)

    # Find the flip-flops and the single-input cells
    found, drivers = {}, {}
    for name, nodes, cell in instances:
        if cell not in cells:
            continue
        pins = dict(zip(cells[cell][0], nodes))
        if "clk" in pins and "q" in pins:
            resets = tuple(vector(pins[pin]) for pin in ASYNCHRONOUS_PINS if pin in pins)
            for output in ("q", "q_n"):
                net = pins.get(output)
                if net is None or (output == "q_n" and _unused(net, instances, ports)):
                    continue
                found[net] = Register(f"{net} of {name}", vector(net), vector(pins["clk"]), resets)
        elif sorted(pins) in (["a", "vdd", "vss", "x"], ["a", "vdd", "vss", "y"]):
            drivers[pins.get("y", pins.get("x"))] = pins["a"]
    if not found and required:
        raise WaveError(f"the logic {master} holds no flip-flop")

    # Trace each registered output back to its flip-flop
    result = list(found.values())
    for output in outputs:
        net, stages = output, 0
        while net not in found and net in drivers and stages < FOLLOWER_STAGES:
            net, stages = drivers[net], stages + 1
        if net not in found:
            raise WaveError(f"output {output} of {master} is not driven by a flip-flop")
        if stages:
            source = found[net]
            result.append(Register(f"{output} from {source.name}", vector(output), source.clock, source.resets))
    return result


@dataclasses.dataclass(frozen=True)
class Latch:
    name: str
    net: str
    enable: str


def latches(netlist_text, library_text, path=LOGIC_PATH, cell=LATCH_CELL):
    """Both sides of every cross-coupled pair of NAND gates in the logic, each as a Latch whose output net may
    rise only while its enable (the gate's other input, active low) is low."""
    definitions, top = subcircuits(netlist_text)
    cells, _ = subcircuits(library_text)
    if cell not in cells:
        raise WaveError(f"the standard-cell library has no {cell}")
    chain, instances = _descend(path, definitions, top)
    pins = cells[cell][0]
    gates = {}
    for name, nodes, master in instances:
        if master == cell:
            named = dict(zip(pins, nodes))
            gates[named["y"]] = (name, (named["a"], named["b"]))
    found = []
    for output, (name, inputs) in gates.items():
        for index, other in enumerate(inputs):
            if other in gates and output in gates[other][1]:
                enable = inputs[1 - index]
                found.append(Latch(f"{output} of {name}", _vector(path, chain, output), _vector(path, chain, enable)))
                break
    if not found:
        raise WaveError(f"the logic {chain[-1][2]} holds no latch of {cell} gates")
    return found


def latch_faults(wave, found, vdd, window=LATCH_WINDOW):
    """(time, message) of every latch output that rose while its enable had stayed high, in time order."""
    for latch in found:
        for name in (latch.net, latch.enable):
            if name not in wave:
                raise WaveError(f"the waveform table has no {name}, needed for latch {latch.name}")
    time, half = wave["time"], vdd / 2
    faults = []
    for latch in found:
        enable = wave[latch.enable]
        for when in crossings(time, wave[latch.net], half, rising=True):
            inside = (time >= when - window) & (time <= when)
            low = value_at(time, enable, [when - window, when])
            if min(low) < half or np.any(enable[inside] < half):
                continue
            faults.append((when, f"latch {latch.name} rose at {when * 1e9:.2f} ns while its enable {latch.enable} "
                                 f"stayed high for {window * 1e9:g} ns before"))
    return sorted(faults, key=lambda fault: fault[0])


def check_latches(wave, found, vdd):
    """Fail the run on its first latch change without its set or reset."""
    faults = latch_faults(wave, found, vdd)
    if faults:
        count = f" ({len(faults)} faults in all)" if len(faults) > 1 else ""
        raise WaveError(f"latch check: {faults[0][1]}{count}")


def _unused(net, instances, ports):
    return net not in ports and sum(nodes.count(net) for _, nodes, _ in instances) < 2


def saved_vectors(found):
    """The vectors that the register and latch checks read, each once."""
    names = [CLOCK]
    for item in found:
        if isinstance(item, Latch):
            names += [item.net, item.enable]
        else:
            names += [item.net, item.clock, *item.resets]
    return list(dict.fromkeys(names))


def register_faults(wave, found, vdd):
    """(time, message) of every register change away from its clock edge and every clock edge away from ck_sam,
    in time order. A vector missing from the table raises WaveError."""
    for name in saved_vectors(found):
        if name not in wave:
            owners = [register.name for register in found if name in (register.net, register.clock, *register.resets)]
            raise WaveError(f"the waveform table has no {name}" + (f", needed for {owners[0]}" if owners else ""))
    time, half = wave["time"], vdd / 2
    faults = []

    # Check every clock net against ck_sam
    sampling = np.sort(np.concatenate([crossings(time, wave[CLOCK], half, rising=True),
                                       crossings(time, wave[CLOCK], half, rising=False)]))
    for clock in dict.fromkeys(register.clock for register in found):
        if clock == CLOCK:
            continue
        for edge in crossings(time, wave[clock], half, rising=True):
            before = sampling[sampling <= edge]
            if not len(before) or edge - before[-1] > CLOCK_DELAY:
                since = f"{(edge - before[-1]) * 1e9:.2f} ns after the ck_sam edge at {before[-1] * 1e9:.2f} ns" \
                    if len(before) else "before any ck_sam edge"
                faults.append((edge, f"clock {clock} rises at {edge * 1e9:.2f} ns, {since}; a clock must rise within "
                                     f"{CLOCK_DELAY * 1e9:g} ns of a ck_sam edge"))

    # Check every register output against its own clock and reset
    for register in found:
        edges = crossings(time, wave[register.clock], half, rising=True)
        events = [edges]
        for reset in register.resets:
            events.append(crossings(time, wave[reset], half, rising=False))
            if wave[reset][0] < half:
                events.append(time[:1])
        events = np.unique(np.concatenate(events))
        rises = crossings(time, wave[register.net], half, rising=True)
        falls = crossings(time, wave[register.net], half, rising=False)
        changes = sorted([(when, "rose") for when in rises] + [(when, "fell") for when in falls])
        used = set()
        for when, direction in changes:
            near = [event for event in events if 0 <= when - event <= REGISTER_WINDOW and event not in used]
            if near:
                used.add(near[-1])
                continue
            if len(edges):
                nearest = edges[np.argmin(np.abs(edges - when))]
                offset = when - nearest
                where = (f"{abs(offset) * 1e9:.2f} ns {'after' if offset >= 0 else 'before'} the nearest rising "
                         f"edge of {register.clock} at {nearest * 1e9:.2f} ns")
            else:
                where = f"while its clock {register.clock} never rises"
            again = any(0 <= when - event <= REGISTER_WINDOW for event in events)
            rule = "its second change after one clock edge" if again else \
                f"a change must come within {REGISTER_WINDOW * 1e9:g} ns of a clock edge or of reset"
            faults.append((when, f"register {register.name} {direction} at {when * 1e9:.2f} ns, {where}; {rule}"))
    return sorted(faults, key=lambda fault: fault[0])


def check_registers(wave, found, vdd):
    """Fail the run on its first register change away from a clock edge."""
    faults = register_faults(wave, found, vdd)
    if faults:
        count = f" ({len(faults)} faults in all)" if len(faults) > 1 else ""
        raise WaveError(f"register check: {faults[0][1]}{count}")
