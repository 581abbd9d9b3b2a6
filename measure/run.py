"""Run decks of the whole converter"""

import os
import re
import resource
import subprocess
import tomllib
from pathlib import Path

from measure import adc, liberty
from measure.waves import WaveError

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "build" / "logic" / "sar_control.spice"
SEQUENCER = ROOT / "build" / "logic" / "sar_sequencer.spice"
REGISTERS = ROOT / "build" / "logic" / "sar_registers.vvp"
FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted")

# When d_cosim cannot load its simulator or the compiled Verilog, ngspice prints one of these and then
# either carries on and exits 0 or waits for the simulator's thread for ever; the log is watched for them
# while ngspice runs, and the run is stopped on the first.
COSIM_FAILURE = re.compile(r"(?im)^.*(cannot open shared library|d_cosim failed|unable to open input file|"
                           r"mismatched xspice/co-simulator).*$")
COSIM_POLL = 0.5


def stdcell_library():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" \
        / "sg13g2_stdcell.spice"


def with_includes(deck, deck_text, *extra):
    """The deck's text followed by the files that it includes and by the extra files."""
    paths = [Path(deck).parent / name.strip("'\"") for name in re.findall(r"(?im)^\.include\s+(\S+)", deck_text)]
    return "\n".join([deck_text] + [Path(path).read_text() for path in paths + list(extra)])


def logic_registers(deck, deck_text, **options):
    """The registers of the logic, from the deck, the subcircuits that it includes and the logic netlist."""
    if not LOGIC.exists():
        raise WaveError(f"no logic netlist at {LOGIC}; run make logic")
    return adc.registers(with_includes(deck, deck_text, LOGIC), stdcell_library().read_text(), **options)


def sequencer_checks(deck, deck_text):
    """The flip-flops (there may be none) and the latches of the sequencer that the deck simulates as
    transistors."""
    if not SEQUENCER.exists():
        raise WaveError(f"no sequencer netlist at {SEQUENCER}; run make logic")
    text = with_includes(deck, deck_text, SEQUENCER)
    library = stdcell_library().read_text()
    return adc.registers(text, library, outputs=(), required=False), adc.latches(text, library)


def register_models(corner):
    """The d_cosim and bridge models of the registers at the corner's process."""
    return liberty.register_models(corner.split("_")[0], REGISTERS)


def converter_run(deck, deck_text, corner, wave):
    """For a deck of the whole converter: the registers and latches left in transistors, to check, and the
    body to run, with the d_cosim registers' models at the corner and every vector that the checks read."""
    registers, latches = sequencer_checks(deck, deck_text)
    models = register_models(corner)
    body = save_also(deck_text.split("\n", 1)[1], adc.saved_vectors(registers + latches), wave, deck)
    return registers, latches, models + body


def transient_effort(log_text):
    """(Newton iterations, time points) of the transient analysis from ngspice's rusage lines."""
    found = {}
    for name in ("Transient iterations", "Transient timepoints"):
        values = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", log_text)
        if len(values) != 1:
            raise WaveError(f"the ngspice log holds {len(values)} lines of {name}, not one")
        try:
            found[name] = int(values[0])
        except ValueError:
            raise WaveError(f"garbled {name} in the ngspice log: {values[0]!r}") from None
    if found["Transient timepoints"] <= 0:
        raise WaveError("the ngspice log gives no transient time points")
    return found["Transient iterations"], found["Transient timepoints"]


def save_also(body, names, wave, deck="the deck"):
    """Add the vectors to the deck's save line and to its wrdata line of the file wave."""
    for pattern in (r"(?m)^save\s.*$", rf"(?m)^wrdata\s+{re.escape(wave)}\s.*$"):
        lines = list(re.finditer(pattern, body))
        if len(lines) != 1:
            raise WaveError(f"{deck} holds {len(lines)} lines that match {pattern!r}, not one")
        line = lines[0]
        present = {word.lower() for word in line[0].split()}
        added = "".join(f" {name}" for name in names if name not in present)
        body = body[:line.end()] + added + body[line.end():]
    return body


def run_deck(folder, name, title, body):
    """Write folder/name.sp from the deck body (its title line dropped) between signoff's header and netlist,
    run it, and return the CPU seconds that ngspice used; fail on any simulator error."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    body = re.sub(r"(?m)^\.include \.\./", f".include {ROOT}/", body)
    run = Path(folder) / f"{name}.sp"
    run.write_text(f"{title}\n.include {header}\n.include {netlist}\n{body}\n.end\n")
    log = Path(folder) / f"{name}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        done = subprocess.Popen(["ngspice", "-b", run.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
        cosim = _watch(done, log)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    text = log.read_text(errors="replace")
    cosim = cosim or COSIM_FAILURE.search(text)
    if cosim:
        raise WaveError(f"d_cosim could not load the registers ({cosim[0].strip()}), see {log}")
    if done.returncode != 0 or FAILURE.search(text):
        raise WaveError(f"ngspice failed, see {log}")
    return cpu


def _watch(process, log):
    """Wait for ngspice; stop it and return the line when its log shows that d_cosim did not load."""
    seen = ""
    with open(log, errors="replace") as reader:
        while True:
            try:
                process.wait(timeout=COSIM_POLL)
                return None
            except subprocess.TimeoutExpired:
                pass
            # Keep the last partial line, so that a line written in two parts is still matched
            seen = seen.rpartition("\n")[2] + reader.read()
            found = COSIM_FAILURE.search(seen)
            if found:
                process.kill()
                process.wait()
                return found


def scratch_configuration(name, bench, command, source, minutes=60):
    """A scratch configuration that holds the limits and cells of a sign-off configuration and one command
    bench on the cells of its adc bench."""
    settings = tomllib.loads(Path(source).read_text())
    adc_cells = [entry for entry in settings.get("bench", []) if entry.get("name") == "adc"]
    if not adc_cells or "cell" not in adc_cells[0]:
        raise WaveError(f"{source} holds no adc bench with its cells")
    if "include" not in settings:
        raise WaveError(f"{source} includes no limits file")
    lines = [f"# Scratch configuration of the {bench} bench, written by make {bench}",
             f"include = {_toml(settings['include'])}", f"name = {_toml(name)}"]
    for table in ("spice", "library"):
        if table in settings:
            lines += ["", f"[{table}]"] + [f"{key} = {_toml(value)}" for key, value in settings[table].items()]
    for cell in settings.get("cell", []):
        lines += ["", "[[cell]]"] + [f"{key} = {_toml(value)}" for key, value in cell.items()]
    lines += ["", "[[bench]]", f"name = {_toml(bench)}", f"command = {_toml(command)}",
              f"cell = {_toml(adc_cells[0]['cell'])}", f"minutes = {minutes}"]
    return "\n".join(lines) + "\n"


def _toml(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, list):
        return "[" + ", ".join(_toml(item) for item in value) + "]"
    raise WaveError(f"cannot write {value!r} into the scratch configuration")
