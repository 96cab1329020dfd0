#!/usr/bin/env python3
"""Draws the datasheet's plots from the run folders of signoff sim."""

import argparse
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = Path(__file__).resolve().parent


def columns(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[0] < 10:
        raise SystemExit(f"make_plots.py: {path} holds no curve")
    return data


def butterfly(folder, label, out):
    forced_q = columns(folder / "transfer_q.txt")
    forced_qb = columns(folder / "transfer_qb.txt")
    figure, axes = plt.subplots(figsize=(3.4, 3.4), dpi=120)
    axes.plot(forced_q[:, 0], forced_q[:, 1], label="qb against forced q")
    axes.plot(forced_qb[:, 1], forced_qb[:, 0], label="q against forced qb")
    axes.set_xlabel("q (V)")
    axes.set_ylabel("qb (V)")
    axes.set_title(f"Hold butterfly, {label}", fontsize=9)
    axes.set_aspect("equal")
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(out)


def read_waveform(folder, label, out):
    data = columns(folder / "read_waveform.txt")
    time = data[:, 0] * 1e9
    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=120)
    for column, name in ((1, "clk"), (3, "rwl0"), (5, "rwl1"), (7, "rbl0"), (9, "dout0")):
        axes.plot(time, data[:, column], label=name, linewidth=1)
    axes.set_xlim(50, 76)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("V")
    axes.set_title(f"Reads of rows 0, 1, 0 (bit 0), {label}", fontsize=9)
    axes.legend(fontsize=7, ncol=5, loc="upper center", bbox_to_anchor=(0.5, -0.25))
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--snm", type=Path, required=True, help="run folder of the snm bench")
    parser.add_argument("--snm-label", required=True)
    parser.add_argument("--read", type=Path, required=True, help="run folder of the read_access bench")
    parser.add_argument("--read-label", required=True)
    args = parser.parse_args()
    butterfly(args.snm, args.snm_label, HERE / "hold_butterfly.png")
    read_waveform(args.read, args.read_label, HERE / "read_waveform.png")


if __name__ == "__main__":
    main()
