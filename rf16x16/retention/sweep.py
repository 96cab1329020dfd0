import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from rf16x16.retention import bench, walk

SUPPLIES_V = (0.14, 0.16, 0.18, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6)
# The walk goes on past the bench's 10^6 years, so that the curve shows the bound at every supply.
# Near the saddle a loop exit takes up to 11,000 steps (0.4 V, 0 C), and a stage cut off by its step
# limit before its budget of exits bounds its crossing weakly, so the sweep allows 20,000.
SETTINGS = walk.Settings(stop_years=1e30, steps_per_exit=20_000)
TEMPERATURES_C = (0, 25, 70)
# Stage 1 and every crossed stage of a walk are single draws, so each point is walked from the same
# rate table with this many seeds (the sample's own seed and the ones after it), and the record gives
# their median and spread. A count, not a time, so that the record does not depend on the machine.
SEEDS = 11
COLUMNS = ("median tte_p10_256_years", "min", "max", "decades", "bounds", "censored stages", "levels walked",
           "hold_snm_mv", "drv_butterfly_mv", "drv_error_mv")


def figure(log, name):
    """The last value of a figure in a bench's log, or None where it is missing or not a finite number."""
    found = re.findall(rf"(?m)^{name} = (\S+)$", log)
    try:
        value = float(found[-1]) if found else None
    except ValueError:
        return None
    return value if value is not None and math.isfinite(value) else None


def worst_sample(runs):
    """The sample of the tte runs with the smallest hold SNM; every sample must have printed one."""
    # the runs at the bench's own vret of 0.6 V; those of the stretch row at 0.5 V carry vret in their names
    folders = sorted(path for path in Path(runs).glob("*_sample_*") if path.is_dir() and "vret" not in path.name)
    if not folders:
        raise SystemExit(f"no sample folders in {runs}")
    snm = {}
    for folder in folders:
        value = figure((folder / "command.log").read_text() if (folder / "command.log").is_file() else "", "hold_snm_mv")
        if value is None:
            raise SystemExit(f"{folder}: no hold_snm_mv in its command.log")
        snm[folder] = value
    return min(snm, key=snm.get), snm


def spread(values):
    """Median, smallest and largest of a point's figures over its seeds, and the decades between the two."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2 or not np.all(np.isfinite(values) & (values > 0)):
        raise ValueError(f"the spread needs two or more positive, finite figures, not {values.tolist()}")
    return float(np.median(values)), float(values.min()), float(values.max()), float(np.log10(values.max() / values.min()))


def row(figures, walks):
    """One point of the sweep: the figure over the seeds, how many are bounds, and where the walks went."""
    median, low, high, decades = spread([walked["tte_p10_256_years"] for walked in walks])
    bounds = sum(int(walked["tte_is_bound"]) for walked in walks)
    censored = [walked["tte_censored_stages"] for walked in walks]
    stages = [walked["tte_stages"] for walked in walks]
    levels = {walked["tte_levels"] for walked in walks}
    if len(levels) != 1:
        raise ValueError(f"the seeds of one point walked different numbers of levels: {sorted(levels)}")
    return (f"{median:.3g} | {low:.3g} | {high:.3g} | {decades:.1f} | {bounds} of {len(walks)} | "
            f"{min(censored):.0f} to {max(censored):.0f} | {min(stages):.0f} to {max(stages):.0f} of {levels.pop():.0f} | "
            f"{figures['hold_snm_mv']:.1f} | {figures['drv_butterfly_mv']:.1f} | {figures['drv_error_mv']:.2f}")


def header_at(source, target, temperature):
    text = Path(source).read_text()
    text, count = re.subn(r"(?m)^\.temp .*$", f".temp {temperature}", text)
    if count != 1:
        raise SystemExit(f"{source}: expected one .temp line")
    Path(target).write_text(text)


def point(folder, worst, supply, temperature, seed):
    """The bench's ngspice runs and checks at one point, then its walk with each of the seeds."""
    header_at(worst / "header.spice", folder / "header.spice", temperature)
    figures, latch, weak = bench.characterize(folder, folder / "header.spice", worst / "cells.spice", supply, temperature)
    walks = [bench.walked(latch, weak, SETTINGS, seed + k)[0] for k in range(SEEDS)]
    with (folder / "seeds.txt").open("w") as record:
        record.write("seed tte_p10_256_years tte_is_bound tte_censored_stages tte_stages tte_levels\n")
        for k, walked in enumerate(walks):
            record.write(f"{seed + k} {walked['tte_p10_256_years']:.6g} {walked['tte_is_bound']} "
                         f"{walked['tte_censored_stages']} {walked['tte_stages']} {walked['tte_levels']}\n")
    return row(figures, walks)


def values(text, allowed):
    """A list of numbers from the command line, each one of the sweep's own points."""
    chosen = tuple(float(word) for word in text.split(","))
    if not set(chosen) <= set(allowed):
        raise argparse.ArgumentTypeError(f"{text}: each must be one of {', '.join(str(value) for value in allowed)}")
    return tuple(value for value in allowed if value in chosen)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m rf16x16.retention.sweep")
    parser.add_argument("runs", help="folder of the tte bench's sample runs")
    parser.add_argument("out")
    parser.add_argument("--supplies", type=lambda text: values(text, SUPPLIES_V), default=SUPPLIES_V)
    parser.add_argument("--temperatures", type=lambda text: values(text, TEMPERATURES_C), default=TEMPERATURES_C)
    arguments = parser.parse_args(argv[1:])
    worst, snm = worst_sample(arguments.runs)
    seed = int(worst.name.rsplit("_", 1)[1])
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    print(f"Worst of {len(snm)} samples by hold SNM at 0.6 V: sample {seed}, {snm[worst]:.1f} mV")
    print(f"Each point walked with {SEEDS} seeds, {seed} to {seed + SEEDS - 1}")
    print("| vret (V) | temp (C) | " + " | ".join(COLUMNS) + " |")
    print("|---|---|" + "---|" * len(COLUMNS))
    failures = 0
    for temperature in arguments.temperatures:
        for supply in arguments.supplies:
            folder = out / f"vret_{supply:.2f}_temp_{temperature:g}"
            folder.mkdir(exist_ok=True)
            try:
                line = point(folder, worst, supply, temperature, seed)
            except Exception as error:   # every failure is a row of the record
                failures += 1
                line = f"failed: {error}"
            print(f"| {supply:.2f} | {temperature:g} | {line} |", flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
