#!/usr/bin/env python3
"""Resolution time of the deoc register"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "flop_resolution.sp"

CORNERS = {"tt": ("mos_tt", 1.2, 27.0), "ss_hot": ("mos_ss", 1.08, 105.0)}
FREQUENCY_HZ = 10e6
# Ten years at one sampling edge every 100 ns, each taken as the worst case, an input at the balance point
TARGET_MTBF_S = 10 * 365.25 * 24 * 3600
TARGET_TAU = math.log(FREQUENCY_HZ * TARGET_MTBF_S)
DELAY_CELL = "sg13g2_dlygate4sd3_1"

# Bisection from a sure capture to a sure miss, down to below a femtosecond
EARLY_S = -300e-12
LATE_S = 300e-12
FINEST_S = 0.5e-15
SWEEP_STEPS = 12

# Fit only where clock-to-Q is half again its normal value, past the knee
EXCESS = 0.5
SETUP_PUSHOUT = 0.1
MIN_POINTS = 4
MIN_R2 = 0.98

FIGURE = re.compile(r"(?m)^flop (\w+) = (\S*)\s*$")
ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                    r"transient op started|failed!")


class ResolutionError(Exception):
    pass


def fit_tau(offsets, clock_to_q, balance):
    """t0 and tau of clock_to_q = t0 - tau*ln|offset - balance|, by least squares."""
    offsets = np.asarray(offsets, dtype=float)
    clock_to_q = np.asarray(clock_to_q, dtype=float)
    if offsets.shape != clock_to_q.shape or offsets.ndim != 1:
        raise ResolutionError("offsets and clock-to-Q delays differ in shape")
    if len(offsets) < MIN_POINTS:
        raise ResolutionError(f"{len(offsets)} points to fit, at least {MIN_POINTS} needed")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(clock_to_q)) and math.isfinite(balance)):
        raise ResolutionError("a point to fit is not finite")
    distance = np.abs(offsets - balance)
    if np.any(distance <= 0):
        raise ResolutionError("a point lies on the balance offset")

    log_distance = -np.log(distance)
    if np.ptp(log_distance) < 1.0:
        raise ResolutionError("the points span less than a factor e in offset")
    slope, intercept = np.polyfit(log_distance, clock_to_q, 1)
    if slope <= 0:
        raise ResolutionError(f"clock-to-Q falls towards the balance offset (tau {slope:.3g} s)")

    residual = clock_to_q - (intercept + slope * log_distance)
    r2 = 1 - np.sum(residual ** 2) / np.sum((clock_to_q - clock_to_q.mean()) ** 2)
    if r2 < MIN_R2:
        raise ResolutionError(f"the points follow no logarithm (r2 {r2:.3f})")
    return intercept, slope


def delay_cells(deck_text):
    """The number of delay cells between ck_sam and ck_update in the deck."""
    count = len(re.findall(rf"(?im)^x\S+(\s+\S+){{4}}\s+{DELAY_CELL}\b", deck_text))
    if not count:
        raise ResolutionError(f"{DECK} holds no {DELAY_CELL} between ck_sam and ck_update")
    return count


def header(corner):
    section, vdd, temp = CORNERS[corner]
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    return (f'.lib "{kit}/libs.tech/ngspice/models/cornerMOSlv.lib" {section}\n'
            f'.include "{kit}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"\n'
            f".temp {temp}\n.param vdd={vdd}\n")


def prepare(folder):
    folder.mkdir(parents=True, exist_ok=True)
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    (folder / ".spiceinit").write_text(f"osdi {osdi / 'psp103.osdi'}\nosdi {osdi / 'psp103_nqs.osdi'}\n")


def simulate(folder, corner, offset, index):
    """Figures of one run with the deoc source edge offset from the ck_sam source edge."""
    title, body = DECK.read_text().split("\n", 1)
    name = f"{corner}_{index:03d}"
    deck = folder / f"{name}.sp"
    deck.write_text(f"{title}\n{header(corner)}.param offset={float(offset):.17g}\n{body}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = folder / f"{name}.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ResolutionError(f"ngspice stopped with code {done.returncode}, see {log}")
    found = ERRORS.search(done.stdout + done.stderr)
    if found:
        raise ResolutionError(f"ngspice reported '{found.group(0).strip()}', see {log}")

    values = {}
    for key, text in FIGURE.findall(done.stdout):
        try:
            values[key] = float(text)
        except ValueError:
            raise ResolutionError(f"{key} is missing, see {log}") from None
    missing = {"pin_offset", "deoc_edge", "update_delay", "q_end"} - set(values)
    if missing:
        raise ResolutionError(f"no {', '.join(sorted(missing))} in {log}")
    values["captured"] = values["q_end"] > CORNERS[corner][1] / 2
    if values["captured"] and "clock_to_q" not in values:
        raise ResolutionError(f"Q was captured but clock_to_q is missing, see {log}")
    return values


def characterise(corner, folder):
    prepare(folder)
    runs = []

    def run(offset):
        values = simulate(folder, corner, offset, len(runs))
        values["offset"] = offset
        runs.append(values)
        delay = f"{values['clock_to_q'] * 1e12:9.2f} ps" if values["captured"] else "   missed"
        print(f"flop_resolution: {corner} run {len(runs):2d} offset {offset * 1e12:+.6f} ps, clock-to-Q {delay}",
              flush=True)
        return values

    # Bisect on the balance offset
    early, late = EARLY_S, LATE_S
    if not run(early)["captured"] or run(late)["captured"]:
        raise ResolutionError(f"{corner}: deoc is not captured early and missed late")
    while late - early > FINEST_S:
        middle = (early + late) / 2
        if run(middle)["captured"]:
            early = middle
        else:
            late = middle
    balance = (early + late) / 2

    # Sweep the capture side on a logarithmic scale
    for distance in np.geomspace(3e-15, 0.5 * (balance - EARLY_S), SWEEP_STEPS):
        run(balance - distance)

    captured = sorted((r for r in runs if r["captured"]), key=lambda r: r["offset"])
    normal = captured[0]["clock_to_q"]
    kept = [r for r in captured
            if r["clock_to_q"] > (1 + EXCESS) * normal and balance - r["offset"] > 4 * FINEST_S]
    t0, tau = fit_tau([r["offset"] for r in kept], [r["clock_to_q"] for r in kept], balance)

    # Setup time where clock-to-Q is pushed out by SETUP_PUSHOUT, at the pins
    limit = (1 + SETUP_PUSHOUT) * normal
    i = next(k for k, r in enumerate(captured) if r["clock_to_q"] > limit)
    before, after = captured[i - 1], captured[i]
    share = (limit - before["clock_to_q"]) / (after["clock_to_q"] - before["clock_to_q"])
    setup = -(before["pin_offset"] + share * (after["pin_offset"] - before["pin_offset"]))

    window = 2 * math.exp((t0 - normal) / tau)
    update = runs[0]["update_delay"]
    resolve = update - normal - setup
    return {"corner": corner, "runs": len(runs), "points": len(kept), "tau": tau, "t0": t0, "window": window,
            "clock_to_q": normal, "setup": setup, "update_delay": update, "resolve": resolve,
            "deoc_edge": runs[0]["deoc_edge"], "balance": -captured[-1]["pin_offset"]}


def report(figures):
    tau = figures["tau"]
    margin = figures["resolve"] / tau
    worst = math.exp(-margin)
    uniform = figures["window"] * FREQUENCY_HZ * worst
    cells = delay_cells(DECK.read_text())
    cell = figures["update_delay"] / cells
    lines = [
        f"corner {figures['corner']}, {figures['runs']} runs, {figures['points']} points fitted",
        f"deoc edge (10 to 90%)    {figures['deoc_edge'] * 1e12:10.1f} ps",
        f"balance, deoc before ck  {figures['balance'] * 1e12:10.3f} ps",
        f"tau                      {tau * 1e12:10.2f} ps",
        f"window T0                {figures['window'] * 1e12:10.3f} ps",
        f"clock-to-Q, normal       {figures['clock_to_q'] * 1e12:10.1f} ps",
        f"setup (10% pushout)      {figures['setup'] * 1e12:10.1f} ps",
        f"ck_sam to ck_update      {figures['update_delay'] * 1e12:10.1f} ps ({cells} delay cells)",
        f"time to resolve          {figures['resolve'] * 1e12:10.1f} ps",
        f"margin                   {margin:10.1f} tau",
        f"failure an edge, worst   {worst:10.3e}",
        f"failure an edge, uniform {uniform:10.3e}",
        f"MTBF at 10 MHz, worst    {1 / (FREQUENCY_HZ * worst):10.3e} s",
        f"MTBF at 10 MHz, uniform  {1 / (FREQUENCY_HZ * uniform):10.3e} s",
    ]
    if margin < TARGET_TAU:
        more = math.ceil((TARGET_TAU * tau - figures["resolve"]) / cell)
        lines.append(f"delay cells for {TARGET_TAU:.1f} tau {cells + more:10d} ({more} more)")
    else:
        lines.append(f"ten-year MTBF, worst     met: {margin:.1f} tau against {TARGET_TAU:.1f}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("folder", type=Path)
    options = parser.parse_args()
    try:
        figures = characterise(options.corner, options.folder / options.corner)
        text = report(figures)
    except (OSError, ResolutionError) as error:
        sys.exit(f"flop_resolution: {options.corner}: {error}")
    print(text, flush=True)


if __name__ == "__main__":
    main()
