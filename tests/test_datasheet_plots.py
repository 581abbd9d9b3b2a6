"""Tests of the inputs of the datasheet curves on recorded and written runs."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import model as model_bench  # noqa: E402
from scripts import datasheet_plots as plots  # noqa: E402
from scripts import linearity  # noqa: E402

CASES = ROOT / "tests" / "cases"
ADC_LOG = CASES / "datasheet_adc_ss_cold.log"
TRIM_LOG = CASES / "datasheet_trim_ff_hot_sample_7.log"
TIMING = CASES / "datasheet_timing.rst"
SETTINGS = plots.Settings(("tt", "ss_cold"), {"tt": 1.0, "ss_cold": 1.0}, 3.0, 2)
CODES = 2**10 - 2


def without(text, start):
    """The text without its lines that begin with start."""
    return "\n".join(line for line in text.splitlines() if not line.startswith(start)) + "\n"


def replaced(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


# Conversion lines

def test_recorded_levels():
    print("levels of the recorded adc log at ss_cold, which dithers between levels 4 and 5")
    levels = plots.parse_conversions(ADC_LOG.read_text(), ADC_LOG)
    assert len(levels) == 32
    assert levels[:4] == [3] * 4
    assert levels[4:8] == [4] * 4
    assert levels[8:12] == [5] * 4
    assert levels[20:] == [4] * 4 + [5] * 4 + [4] * 4


def test_levels_with_model_columns():
    print("conversion lines that also carry the model's code are read alike")
    lines = [f"conversion {n:2d}  level {1 + n % 5}  decisions 10  code {n:4d}  ideal {n:4d}  model {n:4d} at level 2"
             for n in range(1, 33)]
    lines[4] = "conversion  5  level 1  decisions  9  code    5  ideal    5  model none"
    assert plots.parse_conversions("\n".join(lines), "written") == [1 + n % 5 for n in range(1, 33)]


def test_bad_conversion_lines_fail():
    print("a missing, garbled or out-of-range conversion line fails")
    text = ADC_LOG.read_text()
    bad = [without(text, "conversion  5 "),
           replaced(text, "conversion  7  level 4", "conversion  7  level 7"),
           replaced(text, "conversion  7  level 4", "conversion  7  level x"),
           replaced(text, "conversion  8 ", "conversion  9 "),
           text + "conversion 33  level 4  decisions 10  code  596  ideal  596\n",
           "adc: ngspice failed\n", ""]
    for case in bad:
        with pytest.raises(plots.PlotError):
            plots.parse_conversions(case, "edited")


def test_missing_adc_log_named(tmp_path):
    print("a corner without its adc log fails, naming the file")
    (tmp_path / "adc" / "tt").mkdir(parents=True)
    (tmp_path / "adc" / "tt" / "command.log").write_text(ADC_LOG.read_text())
    with pytest.raises(plots.PlotError, match="ss_cold/command.log"):
        plots.read_levels(tmp_path, SETTINGS)


# Trim figures

def test_recorded_trim():
    print("offsets of ff_hot sample 7, trimmed from +2.7 mV to -4.2 and -4.4 mV")
    figures = plots.parse_trim(TRIM_LOG.read_text(), TRIM_LOG)
    assert figures == {"offset_raw_mv": 2.71607, "offset_level1_mv": -4.24195, "offset_level5_mv": -4.36401}


def test_bad_trim_fails():
    print("a missing, repeated or non-numeric offset fails")
    text = TRIM_LOG.read_text()
    for case in (without(text, "offset_level5_mv"), text + "offset_raw_mv = 1.0\n",
                 replaced(text, "= -4.24195", "= nan"), replaced(text, "= 2.71607", "= 2.7x"),
                 "trim: ngspice failed\n"):
        with pytest.raises(plots.PlotError):
            plots.parse_trim(case, "edited")


def write_trim(folder, corner, sample, raw, level1, level5):
    path = folder / "trim" / f"{corner}_sample_{sample}"
    path.mkdir(parents=True)
    (path / "command.log").write_text(f"offset_lsb = 0.5\noffset_raw_mv = {raw}\ncode = 16\n"
                                      f"offset_level1_mv = {level1}\noffset_level5_mv = {level5}\n")


def test_trim_samples_in_order(tmp_path):
    print("samples of each corner come in sign-off order, and a missing one fails by name")
    for corner, sign in (("ss_cold", -1), ("tt", 1)):
        for sample in (2, 1):
            write_trim(tmp_path, corner, sample, sign * sample, sign * 0.1 * sample, sign * 0.2 * sample)
    found = plots.read_trim(tmp_path, SETTINGS)
    assert list(found) == ["tt", "ss_cold"]
    assert [figures["offset_raw_mv"] for figures in found["tt"]] == [1.0, 2.0]
    assert [figures["offset_level5_mv"] for figures in found["ss_cold"]] == [-0.2, -0.4]
    (tmp_path / "trim" / "ss_cold_sample_2" / "command.log").unlink()
    with pytest.raises(plots.PlotError, match="ss_cold_sample_2"):
        plots.read_trim(tmp_path, SETTINGS)


def test_locked_settings():
    print("the corners and the trimmed-offset row come from the locked limits")
    settings = plots.read_settings()
    assert settings.corners == ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
    assert settings.trim_limit_lsb == 3.0 and settings.trim_samples == 8
    assert settings.vref["ss_hot"] == 1.0


# Timing table

def test_recorded_timing_table():
    print("the results table of the timing sweep, with the conditions table beside it left alone")
    rows = plots.parse_timing_table(TIMING.read_text(), TIMING)
    assert len(rows) == 13
    first = rows[("ss_cold", 1)]
    assert (first.t_fast_ns, first.t_slow_ns, first.td_ns, first.cycle_ns) == (62.35, 63.82, 10.15, 6.70)
    assert (first.sum_fast_ns, first.sum_slow_ns) == (72.50, 73.97)
    assert rows[("ss_hot", 3)].sum_fast_ns == 70.42
    assert rows[("ss_hot", 5)].sum_slow_ns == 68.06
    assert (rows[("tt", 1)].code_fast, rows[("tt", 1)].code_slow) == (0, 340)
    assert rows[("ff_cold", 1)].sum_slow_ns == 30.06


def test_bad_timing_table_fails():
    print("a missing row, a repeated row, a garbled cell or a missing table fails")
    text = TIMING.read_text()
    row = "ss_hot   3      58.88   60.13   11.54  6.23   70.42        71.67        0           341"
    bad = [(replaced(text, row + "\n", ""), "ss_hot level 3"),
           (replaced(text, row, row + "\n" + row), "twice"),
           (replaced(text, row, row.replace("60.13", "60.1x")), "not a number"),
           (replaced(text, row, row.replace("  3   ", "  6   ")), "level"),
           (replaced(text, row, row.replace("341", "1024")), "codes"),
           (replaced(text, row, row.replace("11.54 ", "-11.5 ")), "positive"),
           (replaced(text, "T + Td slow  Code fast", "T+Td slow    Code fast"), "0 tables"),
           (text + "\n" + text, "2 tables")]
    for case, message in bad:
        with pytest.raises(plots.PlotError, match=message):
            plots.parse_timing_table(case, "edited")


# Linearity CSV and summary

def known_linearity():
    """DNL with a -0.8 spike at code 600 and +0.5 at 100, INL with +0.3 at 200 and -0.6 at 900."""
    dnl = np.zeros(CODES)
    inl = np.zeros(CODES)
    dnl[600 - 1], dnl[100 - 1] = -0.8, 0.5
    inl[200 - 1], inl[900 - 1] = 0.3, -0.6
    return dnl, inl


def test_linearity_round_trip(tmp_path):
    print("a written CSV reads back, and the summary names the largest magnitudes and their codes")
    dnl, inl = known_linearity()
    linearity.write_csv(tmp_path / "tt.csv", dnl, inl)
    codes, read_dnl, read_inl = plots.parse_linearity_csv((tmp_path / "tt.csv").read_text(), "written")
    assert list(codes) == list(range(1, 1023))
    assert np.array_equal(read_dnl, dnl) and np.array_equal(read_inl, inl)
    line = linearity.summary_line("tt", dnl, inl, "/runs/spec/model/tt/model_params.txt")
    assert "|DNL| 0.800 LSB at code 600" in line and "|INL| 0.600 LSB at code 900" in line
    assert plots.parse_summary(line, "written") == {"tt": (0.8, 0.6, Path("/runs/spec/model/tt/model_params.txt"))}


def test_summary_picks_larger_either_way():
    print("the summary picks the larger magnitude whichever sign and order it has")
    dnl, inl = known_linearity()
    assert "|DNL| 0.800 LSB at code 600" in linearity.summary_line("tt", -dnl, inl, "p")
    assert "|INL| 0.600 LSB at code 900" in linearity.summary_line("tt", dnl, -inl, "p")
    assert "|DNL| 0.800 LSB at code 423" in linearity.summary_line("tt", dnl[::-1], inl, "p")
    assert "|INL| 0.600 LSB at code 123" in linearity.summary_line("tt", dnl, inl[::-1], "p")


def test_bad_linearity_csv_fails(tmp_path):
    print("a wrong header, a missing or misplaced code or a non-number fails")
    dnl, inl = known_linearity()
    linearity.write_csv(tmp_path / "tt.csv", dnl, inl)
    text = (tmp_path / "tt.csv").read_text()
    bad = [replaced(text, "code,dnl_lsb,inl_lsb", "code,inl_lsb,dnl_lsb"),
           without(text, "512,"),
           replaced(text, "\n512,", "\n513,"),
           replaced(text, "\n600,-0.800000", "\n600,inf"),
           replaced(text, "\n7,0.000000,0.000000", "\n7,0.000000"),
           ""]
    for case in bad:
        with pytest.raises(plots.PlotError):
            plots.parse_linearity_csv(case, "edited")
    with pytest.raises(linearity.ScriptError):
        linearity.write_csv(tmp_path / "short.csv", dnl[:-1], inl[:-1])


def test_bad_summary_fails():
    print("a garbled or repeated summary line, or none, fails")
    line = linearity.summary_line("tt", *known_linearity(), "/p/model_params.txt")
    for case in (line.replace("LSB at", "at"), line + "\n" + line, "", line.replace("0.800", "x")):
        with pytest.raises(plots.PlotError):
            plots.parse_summary(case, "edited")


def linearity_folder(tmp_path, run, corners=("tt",)):
    folder = tmp_path / "linearity"
    folder.mkdir()
    lines = []
    for corner in corners:
        dnl, inl = known_linearity()
        linearity.write_csv(folder / f"{corner}.csv", dnl, inl)
        lines.append(linearity.summary_line(corner, dnl, inl, run / "model" / corner / "model_params.txt"))
    (folder / linearity.SUMMARY).write_text("\n".join(lines) + "\n")
    return folder


def test_linearity_of_the_run(tmp_path):
    print("the linearity of each corner is read in sign-off order when it was measured from the named run")
    run = tmp_path / "spec"
    folder = linearity_folder(tmp_path, run, ("ss_cold", "tt"))
    found = plots.read_linearity(folder, run, SETTINGS)
    assert list(found) == ["tt", "ss_cold"]
    assert found["tt"][1][600 - 1] == -0.8


def test_linearity_of_another_run_fails(tmp_path):
    print("linearity measured from another run, a CSV that disagrees with its summary, or a missing file fails")
    run = tmp_path / "spec"
    folder = linearity_folder(tmp_path, run)
    with pytest.raises(plots.PlotError, match="measured from"):
        plots.read_linearity(folder, tmp_path / "other", SETTINGS)
    text = (folder / "tt.csv").read_text()
    (folder / "tt.csv").write_text(replaced(text, "\n600,-0.800000", "\n600,-0.900000"))
    with pytest.raises(plots.PlotError, match="does not agree"):
        plots.read_linearity(folder, run, SETTINGS)
    (folder / "tt.csv").unlink()
    with pytest.raises(plots.PlotError, match="tt.csv"):
        plots.read_linearity(folder, run, SETTINGS)
    (folder / linearity.SUMMARY).unlink()
    with pytest.raises(plots.PlotError, match=linearity.SUMMARY):
        plots.read_linearity(folder, run, SETTINGS)


# Model bench record

def sine_codes(amplitude, noise_lsb, seed):
    """Codes of a 10-bit quantiser on the model bench's sine, with Gaussian noise."""
    count = model_bench.LEAD_IN + model_bench.RECORD
    n = np.arange(count) - model_bench.LEAD_IN
    noise = np.random.default_rng(seed).normal(0, noise_lsb, count)
    values = 512 + amplitude * np.sin(2 * math.pi * model_bench.SIGNAL_BIN * n / model_bench.RECORD + 0.3) + noise
    return np.clip(np.floor(values), 0, 1023).astype(int)


def write_model(run, corner, codes, printed=None):
    """A model bench folder at the corner whose run log holds the codes."""
    folder = run / "model" / corner
    (folder / "model").mkdir(parents=True)
    text = (CASES / "logic_params.txt").read_text().replace("corner tt", f"corner {corner}")
    (folder / "model_params.txt").write_text(text)
    lines = [f"conversion {n} code {code} level 1 late 0 eoc_ns 40.0000" for n, code in enumerate(codes, 1)]
    (folder / "model" / "model_run.log").write_text("\n".join(lines) + "\n")
    if printed is not None:
        (folder / "command.log").write_text(f"model: levels [1]\nsndr_db = {printed:.4f}\nenob = 9\n")


def test_worst_record_either_order(tmp_path):
    print("the corner with the lower SNDR is taken, whichever corner it is")
    quiet, noisy = sine_codes(480, 0.0, 1), sine_codes(480, 3.0, 2)
    for first, second in ((quiet, noisy), (noisy, quiet)):
        run = tmp_path / f"run{len(list(tmp_path.iterdir()))}"
        write_model(run, "tt", first)
        write_model(run, "ss_cold", second)
        records = plots.read_records(run, SETTINGS)
        assert [record.corner for record in records] == ["tt", "ss_cold"]
        worst = plots.worst_record(records)
        assert worst.codes == list((first if worst.corner == "tt" else second)[model_bench.LEAD_IN:])
        assert worst.codes == list(noisy[model_bench.LEAD_IN:])
        assert 40 < worst.sndr_db < 50
        assert max(record.sndr_db for record in records) > 60


def test_spectrum_level_and_frequency():
    print("a half-scale sine shows at -6.02 dBFS at the model bench's signal frequency")
    codes = sine_codes(256, 0.0, 1)[model_bench.LEAD_IN:]
    frequency, level = plots.spectrum_dbfs(codes)
    peak = int(np.argmax(level))
    assert level[peak] == pytest.approx(-6.02, abs=0.05)
    assert frequency[peak] == pytest.approx(model_bench.SIGNAL_BIN / model_bench.RECORD * 10.0, rel=1e-9)
    assert frequency[-1] == pytest.approx(5.0)


def test_bad_model_folder_fails(tmp_path):
    print("no model folder, a short run log, a missing log or a printed SNDR that disagrees fails")
    with pytest.raises(plots.PlotError, match="model bench folders"):
        plots.read_records(tmp_path, SETTINGS)
    codes = sine_codes(480, 1.0, 1)
    write_model(tmp_path / "short", "tt", codes[:100])
    with pytest.raises(plots.PlotError, match="not 1 to"):
        plots.read_records(tmp_path / "short", SETTINGS)
    write_model(tmp_path / "printed", "tt", codes, printed=12.0)
    with pytest.raises(plots.PlotError, match="printed"):
        plots.read_records(tmp_path / "printed", SETTINGS)
    write_model(tmp_path / "missing", "tt", codes)
    (tmp_path / "missing" / "model" / "tt" / "model" / "model_run.log").unlink()
    with pytest.raises(plots.PlotError, match="model_run.log"):
        plots.read_records(tmp_path / "missing", SETTINGS)


def test_printed_sndr_agrees(tmp_path):
    print("a printed SNDR equal to the record's own passes")
    codes = sine_codes(480, 1.0, 1)
    write_model(tmp_path / "probe", "tt", codes)
    own = plots.read_records(tmp_path / "probe", SETTINGS)[0].sndr_db
    write_model(tmp_path / "agreed", "tt", codes, printed=own)
    assert plots.read_records(tmp_path / "agreed", SETTINGS)[0].sndr_db == pytest.approx(own)


# Command line

def test_missing_input_fails_by_name(tmp_path, capsys):
    print("a plot whose input is missing fails naming it, and one not asked for is not read")
    run = tmp_path / "spec"
    (run / "adc").mkdir(parents=True)
    assert plots.main([str(run), "--run-name", "test run", "--plots", "locked_level", "--out", str(tmp_path)]) == 1
    assert "adc/tt/command.log" in capsys.readouterr().err
    assert plots.main([str(run), "--run-name", "test run", "--plots", "model_spectrum", "--out", str(tmp_path)]) == 1
    assert "model bench folders" in capsys.readouterr().err
    assert plots.main([str(tmp_path / "none"), "--run-name", "x", "--out", str(tmp_path)]) == 1
    assert "none is missing" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))


def test_no_plotting_package_needed():
    print("reading the inputs imports neither matplotlib nor PIL")
    check = ("import sys; sys.path.insert(0, sys.argv[1]); import scripts.datasheet_plots; "
             "assert not {'matplotlib', 'PIL'} & set(sys.modules), 'a plotting package was imported'")
    subprocess.run([sys.executable, "-c", check, str(ROOT)], check=True)


def test_linearity_needs_files(tmp_path, capsys):
    print("the linearity script fails with no parameter file, a missing one or too few conversions a code")
    assert linearity.main(["--out", str(tmp_path)]) == 1
    assert "no parameter file" in capsys.readouterr().err
    assert linearity.main(["--out", str(tmp_path), str(tmp_path / "absent.txt")]) == 1
    assert "absent.txt is missing" in capsys.readouterr().err
    assert linearity.main(["--out", str(tmp_path), "--per-code", "4", str(CASES / "logic_params.txt")]) == 1
    assert "below 8" in capsys.readouterr().err
