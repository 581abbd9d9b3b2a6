#!/usr/bin/env python3
"""Curves of the datasheet"""

import argparse
import dataclasses
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import model as model_bench  # noqa: E402
from benches.timing import MARGIN, OTHER_CORNERS, SLOW_CORNERS, WINDOW  # noqa: E402
from measure.adc import CONVERSIONS, LOCKED  # noqa: E402
from measure.linearity import BITS  # noqa: E402
from measure.model import ModelError, parse_run, read_params  # noqa: E402
from measure.spectrum import SpectrumError, sndr  # noqa: E402
from scripts.linearity import CSV_HEADER, SUMMARY, SUMMARY_LINE  # noqa: E402

PLOTS = ("timing_levels", "locked_level", "trim_offset", "model_spectrum", "linearity")
LIMITS = ROOT / "signoff" / "bresar.limits.toml"
TIMING_NOTES = ROOT / "doc" / "timing.rst"
FIGURES = ROOT / "doc" / "figures"
LINEARITY = ROOT / "build" / "linearity"
WIDTH_PX = 640
HEIGHT_PX = 400
DPI = 100
LARGEST_BYTES = 100 * 1024
PALETTE = 256
LEVEL_SHIFT = 0.06

CONVERSION_LINE = re.compile(r"^conversion\s+(\d+)\s+level\s+(\d+)\s+decisions\s+(\d+)\s+code\s+(\d+)\s+ideal\s+(\d+)"
                             r"(?:\s+model\s+(?:\d+\s+at\s+level\s+\d+|none))?\s*$")
FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
BORDER_LINE = re.compile(r"^=+( +=+)*\s*$")
TRIM_FIGURES = ("offset_raw_mv", "offset_level1_mv", "offset_level5_mv")
TIMING_COLUMNS = ("Corner", "Level", "T fast", "T slow", "Td", "Cycle", "T + Td fast", "T + Td slow", "Code fast",
                  "Code slow")
SUMMARY_AGREEMENT = 0.002


class PlotError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Settings:
    """Corners in sign-off order, the reference of each, and the trim row's limit and sample count."""
    corners: tuple
    vref: dict
    trim_limit_lsb: float
    trim_samples: int


@dataclasses.dataclass(frozen=True)
class TimingRow:
    corner: str
    level: int
    t_fast_ns: float
    t_slow_ns: float
    td_ns: float
    cycle_ns: float
    sum_fast_ns: float
    sum_slow_ns: float
    code_fast: int
    code_slow: int


@dataclasses.dataclass(frozen=True)
class Record:
    corner: str
    codes: list
    sndr_db: float


def read_text(path, what):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"{what}: cannot read {path}: {error.strerror if isinstance(error, OSError) else error}") \
            from None


def finite(text, what):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{what}: {text!r} is not finite")
    return value


# Sign-off settings

def read_settings(path=LIMITS):
    """The corners, their references and the trimmed-offset row of the locked limits."""
    try:
        limits = tomllib.loads(read_text(path, "locked limits"))
        corners = tuple(corner["name"] for corner in limits["corner"])
        vref = {corner["name"]: float(corner["params"]["vref"]) for corner in limits["corner"]}
        rows = [row for row in limits["spec"] if row.get("name") == "offset_trimmed"]
        if len(rows) != 1:
            raise PlotError(f"{path} holds {len(rows)} rows named offset_trimmed, not one")
        return Settings(corners, vref, float(rows[0]["max"]), int(rows[0]["samples"]))
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise PlotError(f"cannot take the corners and the offset_trimmed row from {path}: {error!r}") from None


# Level of each conversion

def parse_conversions(text, source):
    """The level of conversions 1 to CONVERSIONS from the conversion lines of an adc bench log."""
    levels = []
    for line in text.splitlines():
        if not line.startswith("conversion"):
            continue
        match = CONVERSION_LINE.match(line)
        if not match:
            raise PlotError(f"{source}: garbled conversion line {line.strip()!r}")
        number, level = int(match[1]), int(match[2])
        if number != len(levels) + 1:
            raise PlotError(f"{source}: conversion {number} follows conversion {len(levels)}")
        if not 1 <= level <= 5:
            raise PlotError(f"{source}: conversion {number} has level {level}")
        levels.append(level)
    if len(levels) != CONVERSIONS:
        raise PlotError(f"{source}: {len(levels)} conversion lines, not {CONVERSIONS}")
    return levels


def read_levels(run, settings):
    levels = {}
    for corner in settings.corners:
        path = Path(run) / "adc" / corner / "command.log"
        levels[corner] = parse_conversions(read_text(path, f"locked_level needs the adc log at {corner}"), path)
    return levels


# Trim figures

def parse_trim(text, source):
    """The offsets before and after trim from a trim bench log, in mV."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match[1] not in TRIM_FIGURES:
            continue
        if match[1] in figures:
            raise PlotError(f"{source}: {match[1]} is given twice")
        figures[match[1]] = finite(match[2], f"{source}: {match[1]}")
    missing = [name for name in TRIM_FIGURES if name not in figures]
    if missing:
        raise PlotError(f"{source}: no {', '.join(missing)}")
    return figures


def read_trim(run, settings):
    """The offsets of every mismatch sample at every corner, samples in order."""
    found = {}
    for corner in settings.corners:
        found[corner] = []
        for sample in range(1, settings.trim_samples + 1):
            path = Path(run) / "trim" / f"{corner}_sample_{sample}" / "command.log"
            found[corner].append(parse_trim(read_text(path, f"trim_offset needs the trim log of {corner} sample "
                                                      f"{sample}"), path))
    return found


# Timing table

def _cells(line, spans):
    return [line[start:end].strip() for start, end in spans[:-1]] + [line[spans[-1][0]:].strip()]


def parse_timing_table(text, source):
    """The rows of the timing sweep's results table, keyed by corner and level."""
    lines = text.splitlines()
    tables = []
    for index in range(len(lines) - 2):
        if not BORDER_LINE.match(lines[index]) or not BORDER_LINE.match(lines[index + 2]):
            continue
        spans = [match.span() for match in re.finditer(r"=+", lines[index])]
        if tuple(_cells(lines[index + 1], spans)) == TIMING_COLUMNS:
            tables.append(index + 3)
    if len(tables) != 1:
        raise PlotError(f"{source}: {len(tables)} tables with the columns {', '.join(TIMING_COLUMNS)}, not one")

    # Read rows up to the closing border
    rows = {}
    for number in range(tables[0], len(lines)):
        line = lines[number]
        if BORDER_LINE.match(line):
            break
        where = f"{source}:{number + 1}"
        cells = line.split()
        if len(cells) != len(TIMING_COLUMNS):
            raise PlotError(f"{where}: expected {len(TIMING_COLUMNS)} cells, found {line.strip()!r}")
        corner = cells[0]
        if not re.fullmatch(r"\d", cells[1]) or not 1 <= int(cells[1]) <= 5:
            raise PlotError(f"{where}: level {cells[1]!r} is not 1 to 5")
        times = [finite(cell, where) for cell in cells[2:8]]
        if min(times) <= 0:
            raise PlotError(f"{where}: a time is not positive")
        if not all(re.fullmatch(r"\d+", cell) and int(cell) < 2**BITS for cell in cells[8:]):
            raise PlotError(f"{where}: codes {cells[8:]} are not codes of {BITS} bits")
        row = TimingRow(corner, int(cells[1]), *times, int(cells[8]), int(cells[9]))
        if (corner, row.level) in rows:
            raise PlotError(f"{where}: {corner} at level {row.level} is given twice")
        rows[(corner, row.level)] = row
    else:
        raise PlotError(f"{source}: the timing table has no closing border")

    wanted = [(corner, level) for corner in SLOW_CORNERS for level in range(1, 6)] + \
             [(corner, 1) for corner in OTHER_CORNERS]
    missing = [f"{corner} level {level}" for corner, level in wanted if (corner, level) not in rows]
    if missing:
        raise PlotError(f"{source}: the timing table lacks {', '.join(missing)}")
    return rows


# Linearity of the model

def parse_linearity_csv(text, source):
    """Codes, DNL and INL in LSB from a linearity CSV."""
    lines = text.splitlines()
    if not lines or lines[0].strip() != CSV_HEADER:
        raise PlotError(f"{source}: the first line is not {CSV_HEADER!r}")
    codes = list(range(1, 2**BITS - 1))
    if len(lines) - 1 != len(codes):
        raise PlotError(f"{source}: {len(lines) - 1} codes, not {len(codes)}")
    dnl, inl = [], []
    for number, (line, code) in enumerate(zip(lines[1:], codes), 2):
        cells = line.split(",")
        if len(cells) != 3 or cells[0].strip() != str(code):
            raise PlotError(f"{source}:{number}: expected code {code} with its DNL and INL, found {line!r}")
        dnl.append(finite(cells[1], f"{source}:{number}"))
        inl.append(finite(cells[2], f"{source}:{number}"))
    return np.array(codes), np.array(dnl), np.array(inl)


def parse_summary(text, source):
    """Corner, largest |DNL|, largest |INL| and parameter file of each summary line."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = SUMMARY_LINE.match(line)
        if not match:
            raise PlotError(f"{source}:{number}: garbled summary line {line!r}")
        corner = match[1]
        if corner in found:
            raise PlotError(f"{source}:{number}: corner {corner} is given twice")
        found[corner] = (finite(match[2], f"{source}:{number}"), finite(match[4], f"{source}:{number}"),
                         Path(match[6]))
    if not found:
        raise PlotError(f"{source}: no corner")
    return found


def read_linearity(folder, run, settings):
    """DNL and INL of each corner that the summary lists, measured from the parameter files of run."""
    folder = Path(folder)
    summary = parse_summary(read_text(folder / SUMMARY, "linearity needs the summary of make linearity"),
                            folder / SUMMARY)
    found = {}
    order = [corner for corner in settings.corners if corner in summary] + \
        sorted(corner for corner in summary if corner not in settings.corners)
    for corner in order:
        largest_dnl, largest_inl, source = summary[corner]
        expected = (Path(run) / "model" / corner / "model_params.txt").resolve()
        if source.resolve() != expected:
            raise PlotError(f"{folder / SUMMARY}: corner {corner} was measured from {source}, not from {expected}")
        path = folder / f"{corner}.csv"
        codes, dnl, inl = parse_linearity_csv(read_text(path, f"linearity needs the DNL and INL of {corner}"), path)
        if abs(np.max(np.abs(dnl)) - largest_dnl) > SUMMARY_AGREEMENT or \
                abs(np.max(np.abs(inl)) - largest_inl) > SUMMARY_AGREEMENT:
            raise PlotError(f"{path} does not agree with its line in {folder / SUMMARY}")
        found[corner] = (codes, dnl, inl)
    return found


# Spectrum of the model bench's record

def bench_sndr(text):
    """The sndr_db that the model bench printed, or None."""
    values = [match[2] for match in map(FIGURE_LINE.match, text.splitlines()) if match and match[1] == "sndr_db"]
    return float(values[-1]) if values else None


def read_records(run, settings):
    """The record of the model bench at each corner it ran, with its SNDR."""
    folder = Path(run) / "model"
    corners = [corner for corner in settings.corners if (folder / corner).is_dir()]
    if not corners:
        raise PlotError(f"model_spectrum needs the model bench folders: none of {', '.join(settings.corners)} "
                        f"is in {folder}")
    records = []
    for corner in corners:
        params = folder / corner / "model_params.txt"
        log = folder / corner / "model" / "model_run.log"
        try:
            if read_params(params)["corner"] != corner:
                raise PlotError(f"{params} is not of corner {corner}")
            conversions = parse_run(read_text(log, f"model_spectrum needs the model run log at {corner}"),
                                    model_bench.LEAD_IN + model_bench.RECORD)
            codes = [conversion.code for conversion in conversions[model_bench.LEAD_IN:]]
            ratio_db, _ = sndr(codes, model_bench.SIGNAL_BIN)
        except (ModelError, SpectrumError) as error:
            raise PlotError(f"model_spectrum at {corner}: {error}") from None

        # Compare with the figure that the bench printed, where its log is kept
        bench_log = folder / corner / "command.log"
        printed = bench_sndr(read_text(bench_log, "model bench log")) if bench_log.is_file() else None
        if printed is None:
            print(f"datasheet_plots: {corner}: no sndr_db printed in {bench_log} to compare with {ratio_db:.2f} dB")
        elif abs(printed - ratio_db) > 0.01:
            raise PlotError(f"{log} gives SNDR {ratio_db:.3f} dB, but {bench_log} printed {printed} dB")
        else:
            print(f"datasheet_plots: {corner}: SNDR {ratio_db:.2f} dB, as the model bench printed")
        records.append(Record(corner, codes, ratio_db))
    return records


def worst_record(records):
    return min(records, key=lambda record: record.sndr_db)


def spectrum_dbfs(codes):
    """Frequency in MHz and amplitude in dBFS of bins 1 to N/2, no window."""
    values = np.asarray(codes, dtype=float)
    amplitude = 2 * np.abs(np.fft.rfft(values - values.mean())) / values.size

    # Count the bin at N/2 once
    if values.size % 2 == 0:
        amplitude[-1] /= 2
    level = 20 * np.log10(np.maximum(amplitude[1:], 1e-12) / 2**(BITS - 1))
    frequency = np.arange(1, amplitude.size) * model_bench.SAMPLE_HZ / values.size / 1e6
    return frequency, level


# Drawing

def new_figure(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7})
    figure, axes = plt.subplots(rows, 1, figsize=(WIDTH_PX / DPI, HEIGHT_PX / DPI), dpi=DPI, sharex=True,
                                squeeze=False)
    return figure, [row[0] for row in axes]


def save(figure, path, footnote):
    import matplotlib.pyplot as plt
    from PIL import Image

    figure.text(0.01, 0.01, footnote, fontsize=6.5, color="0.35", ha="left", va="bottom")
    figure.canvas.draw()
    pixels = np.asarray(figure.canvas.buffer_rgba())[:, :, :3]
    plt.close(figure)

    # Keep the file small with a palette, because dense curves blow up a full-colour PNG
    path.parent.mkdir(parents=True, exist_ok=True)
    Image.fromarray(pixels).quantize(colors=PALETTE).save(path, optimize=True)
    size = path.stat().st_size
    print(f"datasheet_plots: wrote {path}, {WIDTH_PX} by {HEIGHT_PX} pixels, {size / 1024:.1f} kB")
    if size >= LARGEST_BYTES:
        raise PlotError(f"{path} is {size} bytes, over {LARGEST_BYTES}")


def draw_timing_levels(rows, path):
    figure, (axes,) = new_figure()
    figure.subplots_adjust(left=0.09, right=0.70, top=0.91, bottom=0.16)
    levels = range(1, 6)
    colours = {"ss_cold": "tab:blue", "ss_hot": "tab:red", "tt": "tab:green", "ff_cold": "tab:purple",
               "ff_hot": "tab:orange"}

    # Plot the slow corners at every level
    for corner in SLOW_CORNERS:
        axes.plot(levels, [rows[(corner, level)].sum_fast_ns for level in levels], "o-", color=colours[corner],
                  label=f"{corner}, fast code")
        axes.plot(levels, [rows[(corner, level)].sum_slow_ns for level in levels], "s--", color=colours[corner],
                  markerfacecolor="none", label=f"{corner}, slow code")

    # Plot the other corners at level 1
    for corner in OTHER_CORNERS:
        row = rows[(corner, 1)]
        axes.plot([1, 1], [row.sum_fast_ns, row.sum_slow_ns], "none", marker="o", color=colours[corner],
                  label=f"{corner}, both codes")

    # Mark the window and its margins
    axes.axhspan(WINDOW - MARGIN, WINDOW + MARGIN, color="0.85", label=f"{MARGIN:g} ns margins")
    axes.axhline(WINDOW, color="black", linewidth=1.0, label=f"window W, {WINDOW:g} ns")
    axes.set_xticks(list(levels))
    axes.set_xlabel("Level")
    axes.set_ylabel("T(L) + Td (ns)")
    axes.set_title("Conversion time plus delay-line delay at each held level")
    axes.grid(True, color="0.9", linewidth=0.5)
    axes.legend(loc="upper left", bbox_to_anchor=(1.02, 1.0), borderaxespad=0)
    save(figure, path, "Source: the results table of the Timing sweep notes, section Results")


def draw_locked_level(levels, path, run_name):
    figure, (axes,) = new_figure()
    figure.subplots_adjust(left=0.09, right=0.97, top=0.91, bottom=0.16)
    numbers = np.arange(1, CONVERSIONS + 1)

    # Offset the corners a little so that equal levels stay apart
    largest_shift = LEVEL_SHIFT * (len(levels) - 1) / 2
    for index, (corner, corner_levels) in enumerate(levels.items()):
        shift = index * LEVEL_SHIFT - largest_shift
        axes.step(numbers, np.array(corner_levels) + shift, where="mid", linewidth=1.2, label=corner)
    axes.axvspan(LOCKED.start - 0.5, LOCKED.stop - 0.5, color="0.92", label="measured after lock")
    axes.set_xlim(0.5, CONVERSIONS + 0.5)
    axes.set_ylim(0.5, 5.5)
    axes.set_yticks(range(1, 6))
    axes.set_xlabel("Conversion after en rises")
    axes.set_ylabel("Level")
    axes.set_title("Level of each conversion from wake-up, whole converter on transistors")
    axes.legend(loc="center right", ncol=2)
    save(figure, path, f"Source: {run_name}, adc bench at each corner (lines offset by up to {largest_shift:.2f} "
                       f"level)")


def draw_trim_offset(trims, settings, path, run_name):
    figure, (axes,) = new_figure()
    figure.subplots_adjust(left=0.09, right=0.97, top=0.91, bottom=0.16)
    group = settings.trim_samples + 2
    styles = (("offset_raw_mv", "o", "0.45", "before trim (code 16, level 1, 1.2 V, 27 C)"),
              ("offset_level1_mv", "v", "tab:blue", "trimmed, level 1"),
              ("offset_level5_mv", "^", "tab:orange", "trimmed, level 5"))

    # Plot each sample's offsets, grouped by corner
    for name, marker, colour, label in styles:
        x, y = [], []
        for index, corner in enumerate(trims):
            x += [index * group + sample for sample in range(1, len(trims[corner]) + 1)]
            y += [figures[name] for figures in trims[corner]]
        axes.plot(x, y, marker, color=colour, markerfacecolor="none" if name == "offset_raw_mv" else colour,
                  markersize=4, linestyle="none", label=label)

    # Mark the limit at the tightest reference
    lsb_mv = min(2 * settings.vref[corner] / 2**BITS for corner in trims) * 1e3
    limit = settings.trim_limit_lsb * lsb_mv
    for sign in (1, -1):
        axes.axhline(sign * limit, color="tab:red", linestyle="--", linewidth=1.0,
                     label=f"limit after trim, {settings.trim_limit_lsb:g} LSB ({limit:.2f} mV)" if sign > 0 else None)
    axes.axhline(0, color="0.6", linewidth=0.5)
    axes.set_xticks([index * group + (settings.trim_samples + 1) / 2 for index in range(len(trims))])
    axes.set_xticklabels([f"{corner}\nsamples 1 to {settings.trim_samples}" for corner in trims])
    axes.set_ylabel("Comparator offset (mV)")
    axes.set_title("Comparator offset of each mismatch sample before and after trim")
    axes.legend(loc="lower left", ncol=2)
    bottom, top = axes.get_ylim()
    axes.set_ylim(min(bottom, -limit * 1.6), max(top, limit * 1.6))
    save(figure, path, f"Source: {run_name}, trim bench. Trimmed offsets at the corner's supply and temperature")


def draw_model_spectrum(records, path, run_name):
    worst = worst_record(records)
    frequency, level = spectrum_dbfs(worst.codes)
    figure, (axes,) = new_figure()
    figure.subplots_adjust(left=0.09, right=0.97, top=0.91, bottom=0.19)
    axes.plot(frequency, level, linewidth=0.6, color="tab:blue")
    axes.set_xlim(0, model_bench.SAMPLE_HZ / 2e6)
    axes.set_ylim(max(-140, np.floor(level.min() / 10) * 10), 5)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Amplitude (dBFS)")
    signal_mhz = model_bench.SIGNAL_BIN * model_bench.SAMPLE_HZ / model_bench.RECORD / 1e6
    axes.set_title(f"Model output spectrum at {worst.corner}, {signal_mhz:.3f} MHz input, "
                   f"SNDR {worst.sndr_db:.1f} dB")
    axes.grid(True, color="0.9", linewidth=0.5)
    compared = ", ".join(f"{record.corner} {record.sndr_db:.1f} dB" for record in records)
    save(figure, path, f"Source: {run_name}, model bench, {model_bench.RECORD} conversions, no window\n"
                       f"SNDR at each corner: {compared}")


def draw_linearity(linearity, path, run_name):
    figure, (upper, lower) = new_figure(2)
    figure.subplots_adjust(left=0.11, right=0.97, top=0.86, bottom=0.16, hspace=0.12)
    figure.align_ylabels([upper, lower])
    for corner, (codes, dnl, inl) in linearity.items():
        upper.plot(codes, dnl, linewidth=0.5, label=corner)
        lower.plot(codes, inl, linewidth=0.5, label=corner)
    upper.set_ylabel("DNL (LSB)")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("Code")
    lower.set_xlim(0, 2**BITS - 1)
    for axes in (upper, lower):
        axes.grid(True, color="0.9", linewidth=0.5)
    upper.legend(loc="lower center", bbox_to_anchor=(0.5, 1.0), ncol=len(linearity), frameon=False)
    figure.suptitle("DNL and INL of the model from a slow ramp", fontsize=9, y=0.98)
    save(figure, path, f"Source: {run_name}, model with the model bench's parameters at each corner")


# Command line

def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="spec folder of a sign-off run")
    parser.add_argument("--run-name", required=True, help='how the footnotes name the run, e.g. "CI run of commit '
                                                          'abc1234"')
    parser.add_argument("--plots", nargs="+", choices=PLOTS, default=list(PLOTS))
    parser.add_argument("--timing", type=Path, default=TIMING_NOTES)
    parser.add_argument("--linearity", type=Path, default=LINEARITY)
    parser.add_argument("--out", type=Path, default=FIGURES)
    options = parser.parse_args(arguments)

    # Read every input before drawing, so a missing one leaves no figure half made
    try:
        if not options.run_name.strip():
            raise PlotError("the run name is empty")
        if not options.run.is_dir():
            raise PlotError(f"the run folder {options.run} is missing")
        settings = read_settings()
        inputs = {}
        if "timing_levels" in options.plots:
            inputs["timing_levels"] = parse_timing_table(read_text(options.timing, "timing_levels needs the timing "
                                                                                   "notes"), options.timing)
        if "locked_level" in options.plots:
            inputs["locked_level"] = read_levels(options.run, settings)
        if "trim_offset" in options.plots:
            inputs["trim_offset"] = read_trim(options.run, settings)
        if "model_spectrum" in options.plots:
            inputs["model_spectrum"] = read_records(options.run, settings)
        if "linearity" in options.plots:
            inputs["linearity"] = read_linearity(options.linearity, options.run, settings)
        for name in inputs:
            print(f"datasheet_plots: read the inputs of {name}", flush=True)

        # Draw
        for name in options.plots:
            path = options.out / f"{name}.png"
            if name == "timing_levels":
                draw_timing_levels(inputs[name], path)
            elif name == "locked_level":
                draw_locked_level(inputs[name], path, options.run_name)
            elif name == "trim_offset":
                draw_trim_offset(inputs[name], settings, path, options.run_name)
            elif name == "model_spectrum":
                draw_model_spectrum(inputs[name], path, options.run_name)
            else:
                draw_linearity(inputs[name], path, options.run_name)
    except PlotError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
