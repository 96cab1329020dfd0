#!/usr/bin/env python3
"""Splits the vdd current of a whole-macro run by block. It takes a run folder that signoff left, feeds each
block of rf16x16 from a vdd source of its own at the same voltage, runs the deck again in ngspice and prints
each block's average current over the window of one of the deck's own measures."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

# instance name prefix in rf16x16, and the name the block is reported under
BLOCKS = (("xctrl", "rf_ctrl"), ("xrdec", "read decoder"), ("xwdec", "write decoder"), ("xwdrv", "write drivers"),
          ("xrcol", "read columns"), ("xpwrsw", "rf_pwrsw and the array"))


def split_top(deck):
    """The deck with every block's vdd pin on a net of its own, fed by a source of its own at vdd. A 0 V
    source in series with each block left the operating point singular in the array."""
    match = re.search(r"(?ms)^\.subckt rf16x16 .*?^\.ends rf16x16", deck)
    if not match:
        raise ValueError("the deck holds no subcircuit rf16x16")
    top = match.group(0)
    lines, sources = [], []
    for line in top.splitlines():
        words = line.split()
        prefix = next((prefix for prefix, _ in BLOCKS if words and words[0].startswith(prefix)), None)
        if prefix and "vdd" in words[1:-1]:
            at = len(words) - 1 - words[::-1].index("vdd")
            words[at] = f"vdd_{prefix}"
            line = " ".join(words)
        lines.append(line)
    for prefix, _ in BLOCKS:
        if not any(f"vdd_{prefix}" in line for line in lines):
            raise ValueError(f"no instance {prefix} on vdd in rf16x16")
        sources.append(f"vsplit_{prefix} vdd_{prefix} vss {{vdd}}")
    lines[1:1] = sources
    return deck.replace(top, "\n".join(lines))


def control(transient, window_ns):
    first, last = window_ns
    lines = [".control", "save i(vvdd) i(vvret) " + " ".join(f"i(v.xdut.vsplit_{prefix})" for prefix, _ in BLOCKS)]
    lines.append(transient)
    for prefix, _ in BLOCKS:
        lines.append(f"meas tran split_{prefix} avg i(v.xdut.vsplit_{prefix}) from={first:g}n to={last:g}n")
    lines += [f"meas tran split_vdd avg i(vvdd) from={first:g}n to={last:g}n",
              f"meas tran split_vret avg i(vvret) from={first:g}n to={last:g}n", ".endc"]
    return "\n".join(lines)


def window(deck, measure):
    """The averaging window, in ns, of one of the deck's own measures."""
    found = re.search(rf"(?m)^meas tran {re.escape(measure)} avg \S+ from=([0-9.e+-]+)n to=([0-9.e+-]+)n", deck)
    if not found:
        raise ValueError(f"the deck has no averaging measure {measure}")
    return float(found.group(1)), float(found.group(2))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a signoff run folder holding run.sp")
    parser.add_argument("--window", required=True, help="the deck's own averaging measure whose window is taken")
    args = parser.parse_args()
    deck = args.run / "run.sp"
    if not deck.is_file():
        sys.exit(f"supply_split.py: no deck {deck}")
    text = deck.read_text()
    try:
        span = window(text, args.window)
    except ValueError as error:
        sys.exit(f"supply_split.py: {error}")
    try:
        text = split_top(text)
    except ValueError as error:
        sys.exit(f"supply_split.py: {error}")

    # the deck's own control block gives way to its transient and the split measures
    transient = re.search(r"(?m)^tran .*$", text)
    if not transient:
        sys.exit(f"supply_split.py: {deck} runs no transient")
    text = re.sub(r"(?ms)^\.control.*?^\.endc", lambda _: control(transient.group(0), span), text, count=1)
    deck_name = f"split_{args.window}.sp"
    (args.run / deck_name).write_text(text)
    run = args.run.resolve()
    init = next((folder for folder in (run, *run.parents) if (folder / "spice" / ".spiceinit").is_file()), None)
    environment = dict(os.environ)
    if init is not None:
        environment["SPICE_USERINIT_DIR"] = str(init / "spice")
    done = subprocess.run(["ngspice", "-b", deck_name], cwd=args.run, capture_output=True, text=True, env=environment)
    log = args.run / f"split_{args.window}.log"
    log.write_text(done.stdout + done.stderr)
    figures = dict(re.findall(r"(?m)^(split_\w+)\s*=\s*(\S+)", done.stdout))
    names = [f"split_{prefix}" for prefix, _ in BLOCKS] + ["split_vdd", "split_vret"]
    missing = [name for name in names if name not in figures]
    if done.returncode or missing:
        sys.exit(f"supply_split.py: ngspice failed or left out {', '.join(missing) or 'nothing'}; see {log}")
    for prefix, label in BLOCKS:
        print(f"{label}: {-float(figures['split_' + prefix]) * 1e6:.4g} uA")
    print(f"vdd pin: {-float(figures['split_vdd']) * 1e6:.4g} uA")
    print(f"vret pin: {-float(figures['split_vret']) * 1e6:.4g} uA")
    print(f"window: {span[0]:g} to {span[1]:g} ns")


if __name__ == "__main__":
    main()
