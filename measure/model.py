"""Real-number model of bresar in Icarus."""

import dataclasses
import math
import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "design" / "model"
RTL = ROOT / "design" / "rtl"

# Gate delays of the sequencer, each from the input edge that causes it: held rising to the first comparator
# clock, a comparator output rising to settle_go rising and to its DAC commands, settle_done rising to the
# comparator clock falling, the comparator output falling to settle_go falling, settle_done falling to the
# comparator clock rising, and the tenth decision to eoc
SEQUENCER_DELAYS = ["seq_start_ns", "seq_decide_ns", "seq_command_ns", "seq_stop_ns", "seq_release_ns", "seq_arm_ns",
                    "seq_eoc_ns"]

PARAM_NAMES = [
    "corner", "vdd_v", "vref_v", "temp_c", "trim_code",
    "tau_track_lo_ns", "tau_track_mid_ns", "tau_track_hi_ns", "hold_ns",
    *(f"c_bit{k}_ff" for k in range(1, 10)), "c_par_ff",
    "offset16_mv", "trim_step_mv", "noise_mv",
    *(f"tdec_L{level}_ns" for level in range(1, 6)),
    *(f"tregen_L{level}_ns" for level in range(1, 6)),
    "cmp_reset_ns",
    *(f"settle_L{level}_ns" for level in range(1, 6)),
    *(f"settle_fall_L{level}_ns" for level in range(1, 6)),
    *SEQUENCER_DELAYS,
    "td_ns",
]

# Lowest value of each number, and whether the value itself is allowed
LOWER_BOUNDS = {
    "vdd_v": (0.0, False), "vref_v": (0.0, False), "temp_c": (-273.15, False),
    "tau_track_lo_ns": (0.0, False), "tau_track_mid_ns": (0.0, False), "tau_track_hi_ns": (0.0, False),
    "hold_ns": (0.0, True), "c_par_ff": (0.0, True), "noise_mv": (0.0, True), "td_ns": (0.0, True),
    **{f"c_bit{k}_ff": (0.0, False) for k in range(1, 10)},
    **{f"tdec_L{level}_ns": (0.0, False) for level in range(1, 6)},
    **{f"tregen_L{level}_ns": (0.0, True) for level in range(1, 6)},
    **{f"settle_L{level}_ns": (0.0, False) for level in range(1, 6)},
    **{f"settle_fall_L{level}_ns": (0.0, False) for level in range(1, 6)},
    "cmp_reset_ns": (0.0, True),
    **{name: (0.0, True) for name in SEQUENCER_DELAYS},
}

# Clocking of the adc deck: ck_sam rises at 0 and every 100 ns, high for 30 ns, and en rises at 450 ns,
# so conversion n samples at the falling edge at 430 + 100 n ns and ends at the rising edge 70 ns later
PERIOD_NS = 100.0
HIGH_NS = 30.0
ENABLE_NS = 450.0
FIRST_SAMPLE_NS = 530.0
COMMON_MODE_V = 0.5

# A DC input changes 1 ns after the rising edge that starts its conversion's tracking, as in the adc deck.
# A sine is held for 0.5 ns steps from 0.25 ns after each rising edge, so no step meets a clock edge.
INPUT_DELAY_NS = 1.0
SINE_STEP_NS = 0.5
SINE_STEPS = 60

SOURCES = [MODEL / "model_support.sv", RTL / "level_loop.sv", RTL / "sar_registers.sv", RTL / "sar_control.sv",
           *(MODEL / f"{name}.sv" for name in ("edge_delay", "sampler", "cdac", "comparator", "settle_replica",
                                               "hold_detector", "delay_line", "bresar_model"))]
CONVERSION_LINE = re.compile(r"^conversion (\d+) code (\d+) level (\d) late ([01]) eoc_ns (\S+)$")


class ModelError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Sine:
    """Differential sine of amplitude_v peak about 0.5 V common mode, at phase_rad on the sampling edge of
    conversion 1, for the given number of conversions."""
    amplitude_v: float
    frequency_hz: float
    phase_rad: float
    conversions: int


@dataclasses.dataclass(frozen=True)
class Conversion:
    number: int
    code: int
    level: int
    late: bool
    eoc_ns: float | None


def _number(name, text):
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"parameter {name}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"parameter {name}: {text!r} is not finite")
    return value


def _checked(name, value):
    """The value of one parameter in its own type, or ModelError."""
    if name == "corner":
        if not isinstance(value, str) or not re.fullmatch(r"[A-Za-z0-9_.+-]+", value):
            raise ModelError(f"parameter corner: {value!r} is not a corner name")
        return value
    if name == "trim_code":
        text = str(value).strip()
        if isinstance(value, bool) or not re.fullmatch(r"\d+", text) or not 0 <= int(text) <= 31:
            raise ModelError(f"parameter trim_code: {value!r} is not a code from 0 to 31")
        return int(text)
    if isinstance(value, bool):
        raise ModelError(f"parameter {name}: {value!r} is not a number")
    number = _number(name, str(value))
    if name in LOWER_BOUNDS:
        bound, allowed = LOWER_BOUNDS[name]
        if number < bound or (number == bound and not allowed):
            raise ModelError(f"parameter {name}: {number} is out of range")
    return number


def check_params(params):
    """A copy of the parameter dict with every value in its type, or ModelError."""
    if not isinstance(params, dict):
        raise ModelError("the parameters are not a dict")
    missing = [name for name in PARAM_NAMES if name not in params]
    unknown = [name for name in params if name not in PARAM_NAMES]
    if missing:
        raise ModelError(f"parameters missing: {', '.join(missing)}")
    if unknown:
        raise ModelError(f"unknown parameters: {', '.join(map(str, unknown))}")
    return {name: _checked(name, params[name]) for name in PARAM_NAMES}


def read_params(path):
    """Read a parameter file: one name and value a line, # to the end of a line is a comment."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"cannot read the parameter file {path}: {error}") from None
    params = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise ModelError(f"{path}:{number}: expected a name and a value, found {line.strip()!r}")
        name, value = words
        if name not in PARAM_NAMES:
            raise ModelError(f"{path}:{number}: unknown parameter {name}")
        if name in params:
            raise ModelError(f"{path}:{number}: parameter {name} is given twice")
        params[name] = value
    return check_params(params)


def write_params(path, params):
    """Write the parameters in table order, after checking them."""
    checked = check_params(params)
    lines = [f"{name} {checked[name] if name in ('corner', 'trim_code') else repr(checked[name])}"
             for name in PARAM_NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


def plusargs(params, seed, trim_code=None):
    """The simulator arguments that carry the parameters, the seed and the trim code."""
    checked = check_params(params)
    if trim_code is not None:
        checked["trim_code"] = _checked("trim_code", trim_code)
    if isinstance(seed, bool) or not isinstance(seed, int) or not 0 <= seed < 2**63:
        raise ModelError(f"the seed {seed!r} is not a whole number from 0 to 2**63 - 1")
    return [f"+{name}={checked[name]}" if name in ("corner", "trim_code") else f"+{name}={checked[name]!r}"
            for name in PARAM_NAMES] + [f"+seed={seed}"]


def kit_sources():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    return [kit / "sg13g2_stdcell.v", kit / "sg13g2_udp.v"]


HARNESS = """\
// bresar model run

`timescale 1ns/1ps

module model_run;

  import model_support::*;

  real        vinp = {common};
  real        vinn = {common};
  logic       ck_sam = 1'b1;
  logic       en = 1'b0;
  logic [4:0] trim;
  wire  [9:0] dout;
  wire        eoc;
  wire        late;
  wire  [3:0] level;

  bresar_model dut (.vinp(vinp), .vinn(vinn), .ck_sam(ck_sam), .en(en), .trim(trim),
                    .dout(dout), .eoc(eoc), .late(late), .level(level));

  integer conversions = {conversions};

  initial trim = 5'(parameter_int("trim_code"));

  // Clock and enable
  always begin
    #({high}) ck_sam = 1'b0;
    #({low}) ck_sam = 1'b1;
  end

  initial #({enable}) en = 1'b1;

{stimulus}
  // Report each conversion at the rising edge that ends it
  integer number = 0;
  integer run_level;
  real    fall_time;
  real    eoc_time;

  always @(negedge ck_sam) if (en === 1'b1) begin
    number = number + 1;
    fall_time = $realtime;
    eoc_time = -1.0;
    run_level = level_number(level);
  end

  always @(posedge eoc) if (number > 0 && ck_sam === 1'b0 && eoc_time < 0.0) eoc_time = $realtime - fall_time;

  always @(posedge ck_sam) if (number > 0) begin
    #0.2;
    if (eoc_time < 0.0)
      $display("conversion %0d code %0d level %0d late %0d eoc_ns none", number, dout, run_level, late);
    else
      $display("conversion %0d code %0d level %0d late %0d eoc_ns %0.4f", number, dout, run_level, late, eoc_time);
    if (number == conversions) $finish;
  end

endmodule
"""

DC_STIMULUS = """\
  // Apply each DC input from the tracking phase of its conversion
  initial begin
    integer file;
    real    differential;
    file = $fopen("inputs.txt", "r");
    for (int n = 1; n <= conversions; n++) begin
      if ($fscanf(file, "%f", differential) != 1) $fatal(1, "inputs.txt holds fewer than %0d inputs", conversions);
      if (n > 1) #({first_change} + {period} * (n - 1) - $realtime);
      vinp = {common} + 0.5 * differential;
      vinn = {common} - 0.5 * differential;
    end
  end
"""

SINE_STIMULUS = """\
  // Hold the sine in steps through each tracking phase
  real amplitude = {amplitude};
  real frequency = {frequency};
  real phase = {phase};

  always @(posedge ck_sam) begin
    real start;
    real differential;
    start = $realtime;
    for (int step = 0; step < {steps}; step++) begin
      #(start + {offset} + {step} * step - $realtime);
      differential = amplitude * $sin(6.283185307179586 * frequency * ($realtime - {first_sample}) * 1e-9 + phase);
      vinp = {common} + 0.5 * differential;
      vinn = {common} - 0.5 * differential;
    end
  end
"""


def _stimulus(inputs, folder):
    """The stimulus block of the harness and the number of conversions."""
    if isinstance(inputs, Sine):
        values = [inputs.amplitude_v, inputs.frequency_hz, inputs.phase_rad]
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise ModelError(f"the sine {inputs} holds a value that is not a finite number")
        if inputs.frequency_hz < 0 or inputs.amplitude_v < 0:
            raise ModelError(f"the sine {inputs} has a negative amplitude or frequency")
        count = inputs.conversions
        text = SINE_STIMULUS.format(amplitude=repr(float(inputs.amplitude_v)),
                                    frequency=repr(float(inputs.frequency_hz)),
                                    phase=repr(float(inputs.phase_rad)), steps=SINE_STEPS, step=SINE_STEP_NS,
                                    offset=SINE_STEP_NS / 2, first_sample=FIRST_SAMPLE_NS, common=COMMON_MODE_V)
    else:
        try:
            values = [float(value) for value in inputs]
        except (TypeError, ValueError):
            raise ModelError("the inputs are neither a Sine nor a list of DC inputs in volts") from None
        if not all(math.isfinite(value) for value in values):
            raise ModelError("a DC input is not a finite number")
        count = len(values)
        (folder / "inputs.txt").write_text("".join(f"{value!r}\n" for value in values))
        text = DC_STIMULUS.format(first_change=FIRST_SAMPLE_NS - HIGH_NS + INPUT_DELAY_NS,
                                  period=PERIOD_NS, common=COMMON_MODE_V)
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise ModelError(f"the number of conversions {count!r} is not a positive whole number")
    return text, count


def parse_run(text, count):
    """The conversions that the harness printed, or ModelError."""
    found = []
    for line in text.splitlines():
        if not line.startswith("conversion "):
            continue
        match = CONVERSION_LINE.match(line)
        if not match:
            raise ModelError(f"garbled conversion line: {line!r}")
        number, code, level, late, eoc = match.groups()
        found.append(Conversion(int(number), int(code), int(level), late == "1",
                                None if eoc == "none" else float(eoc)))
    if [conversion.number for conversion in found] != list(range(1, count + 1)):
        raise ModelError(f"the model reported {len(found)} conversions, not 1 to {count} in order")
    for conversion in found:
        if not 0 <= conversion.code <= 1023 or not 1 <= conversion.level <= 5:
            raise ModelError(f"conversion {conversion.number} has code {conversion.code} and level {conversion.level}")
    return found


def run(command, folder, log):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        last = (result.stdout + result.stderr).strip().splitlines()[-3:]
        raise ModelError(f"{command[0]} failed (exit {result.returncode}), see {folder / log}: {' | '.join(last)}")
    return result.stdout


def run_model(params, inputs, folder, seed, trim_code=None):
    """Run the model of bresar on the inputs in folder and return its conversions.

    The clocking is that of the adc deck, and the comparator's trim pins carry trim_code (the parameter
    file's when None). The sequencer's gate delays are applied on its pins. These are held fixed in the
    model: its delay cells take 0.5 ns each, its own gates that register late and stop the comparator after
    the tenth decision see eoc before its gate delay, a decision takes at least 10 ps, the offset and its
    trim step are those of level 1 at every level, the delay line delays both edges alike, the bottom plates
    settle at once, and each sampling switch holds the input seen in the last 0.5 ns step of a sine.
    """
    checked = plusargs(params, seed, trim_code)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    stimulus, count = _stimulus(inputs, folder)
    harness = HARNESS.format(common=COMMON_MODE_V, conversions=count, high=HIGH_NS, low=PERIOD_NS - HIGH_NS,
                             enable=ENABLE_NS, stimulus=stimulus)
    (folder / "model_run.sv").write_text(harness)
    sources = [*SOURCES, folder / "model_run.sv", *kit_sources()]
    for source in sources:
        if not source.is_file():
            raise ModelError(f"missing source {source}")

    # Compile and simulate
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run(["iverilog", "-g2012", "-gspecify", "-s", "model_run", "-o", "model_run.vvp", *map(str, sources)],
        folder, "iverilog.log")
    output = run(["vvp", "-n", "model_run.vvp", *checked], folder, "model_run.log")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    (folder / "cpu.txt").write_text(f"cpu_s = {cpu:.2f}\n")
    return parse_run(output, count)
