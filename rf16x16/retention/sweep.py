import math
import re
import sys
from pathlib import Path

from rf16x16.retention import bench, walk

SUPPLIES_V = (0.14, 0.16, 0.18, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6)
# The walk goes on past the bench's 10^6 years, so that the curve shows the bound at every supply.
# Near the saddle a loop exit takes up to 11,000 steps (0.4 V, 0 C), and a stage cut off by its step
# limit before its budget of exits bounds its crossing weakly, so the sweep allows 20,000.
SETTINGS = walk.Settings(stop_years=1e30, steps_per_exit=20_000)
TEMPERATURES_C = (0, 25, 70)
COLUMNS = ("tte_p10_256_years", "kind", "censored stages", "levels walked", "hold_snm_mv", "drv_butterfly_mv", "drv_error_mv")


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


def row(figures):
    """One point of the sweep: the figure, whether it is an estimate or a bound, and where the walk went."""
    kind = "bound" if figures["tte_is_bound"] else "estimate"
    walked = f"{figures['tte_stages']:.0f} of {figures['tte_levels']:.0f}"
    return (f"{figures['tte_p10_256_years']:.3g} | {kind} | {figures['tte_censored_stages']:.0f} | {walked} | "
            f"{figures['hold_snm_mv']:.1f} | {figures['drv_butterfly_mv']:.1f} | {figures['drv_error_mv']:.2f}")


def header_at(source, target, temperature):
    text = Path(source).read_text()
    text, count = re.subn(r"(?m)^\.temp .*$", f".temp {temperature}", text)
    if count != 1:
        raise SystemExit(f"{source}: expected one .temp line")
    Path(target).write_text(text)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m rf16x16.retention.sweep TTE_RUNS_FOLDER OUT_FOLDER", file=sys.stderr)
        return 2
    worst, snm = worst_sample(argv[1])
    seed = int(worst.name.rsplit("_", 1)[1])
    out = Path(argv[2])
    out.mkdir(parents=True, exist_ok=True)
    print(f"Worst of {len(snm)} samples by hold SNM at 0.6 V: sample {seed}, {snm[worst]:.1f} mV")
    print("| vret (V) | temp (C) | " + " | ".join(COLUMNS) + " |")
    print("|---|---|" + "---|" * len(COLUMNS))
    failures = 0
    for temperature in TEMPERATURES_C:
        for supply in SUPPLIES_V:
            folder = out / f"vret_{supply:.2f}_temp_{temperature}"
            folder.mkdir(exist_ok=True)
            header_at(worst / "header.spice", folder / "header.spice", temperature)
            try:
                figures, _ = bench.run(folder, folder / "header.spice", worst / "cells.spice", supply, temperature, seed,
                                       SETTINGS)
                line = row(figures)
            except Exception as error:   # every failure is a row of the record
                failures += 1
                line = f"failed: {error}"
            print(f"| {supply:.2f} | {temperature} | {line} |", flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
