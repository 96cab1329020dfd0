#!/usr/bin/env python3
"""Draws the datasheet's plots from the run folders of signoff sim and from the drawn array."""

import argparse
import sys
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
    axes.set_xlim(34, 60)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("V")
    axes.set_title(f"Reads of rows 0, 1, 0 (bit 0), {label}", fontsize=9)
    axes.legend(fontsize=7, ncol=5, loc="upper center", bbox_to_anchor=(0.5, -0.25))
    figure.tight_layout()
    figure.savefig(out)


def wake_waveform(folder, label, out):
    """The wake-up of the wake bench: W0 is the first rising clock edge after the clock has stopped."""
    data = columns(folder / "wake_waveform.txt")
    time = data[:, 0] * 1e9
    clock = data[:, 1]
    rising = time[1:][(clock[1:] > clock.max() / 2) & (clock[:-1] <= clock.max() / 2)]
    gaps = np.diff(rising)
    if not len(gaps) or gaps.max() < 100:
        raise SystemExit(f"make_plots.py: {folder / 'wake_waveform.txt'} shows no stopped clock")
    w0 = rising[1:][np.argmax(gaps)]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.0, 4.2), dpi=120, sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    for column, name in ((1, "clk"), (15, "sleep"), (5, "ready"), (7, "slp"), (9, "vdda")):
        upper.plot(time - w0, data[:, column], label=name, linewidth=1)
    lower.plot(time - w0, data[:, 17] * 1e3, linewidth=1, label="header current")
    upper.set_xlim(-3, 13)
    upper.set_ylabel("V")
    lower.set_ylabel("mA")
    lower.set_xlabel("time from W0 (ns)")
    upper.set_title(f"Wake-up from retention, {label}", fontsize=9)
    upper.legend(fontsize=7, ncol=5, loc="upper center", bbox_to_anchor=(0.5, -0.02))
    lower.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(out)


def tte_sweep(log, out):
    """Median TTE of 256 bits against vret at each temperature, with the smallest and largest of the seeds, from
    the table that rf16x16.retention.sweep prints."""
    curves = {}
    for line in Path(log).read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) < 5 or not cells[0][:1].isdigit() or cells[2].startswith("failed"):
            continue
        curves.setdefault(int(cells[1]), []).append(tuple(float(cell) for cell in (cells[0], cells[2], cells[3], cells[4])))
    if not curves:
        raise SystemExit(f"make_plots.py: {log} holds no sweep table")
    figure, axes = plt.subplots(figsize=(4.6, 3.4), dpi=120)
    for temperature, points in sorted(curves.items()):
        points.sort()
        supply, median, low, high = (np.array(column) for column in zip(*points))
        line, = axes.semilogy(supply, median, marker="o", markersize=3, label=f"{temperature} C")
        axes.fill_between(supply, low, high, color=line.get_color(), alpha=0.15, linewidth=0)
    axes.axhline(10, color="black", linewidth=0.8, linestyle="--")
    axes.text(0.42, 14, "10 years", fontsize=7)
    axes.set_xlabel("vret (V)")
    axes.set_ylabel("10th-percentile TTE of 256 bits (years)")
    axes.set_title("Worst sample, model: median and range of 11 seeds", fontsize=9)
    axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(out)


# Drawing order and colours of the layers shown, as (layer, datatype): (name, colour)
LAYERS = {(31, 0): ("NWell", "#e6e6b8"), (1, 0): ("Activ", "#5cb85c"), (14, 0): ("pSD", "#f0ad4e"),
          (5, 0): ("GatPoly", "#d9534f"), (6, 0): ("Cont", "#222222"), (8, 0): ("Metal1", "#337ab7"),
          (10, 0): ("Metal2", "#9b59b6"), (30, 0): ("Metal3", "#16a085")}


def layout(gds, out, cell_name, title, size):
    import gdstk

    library = gdstk.read_gds(str(gds))
    cell = next(cell for cell in library.cells if cell.name == cell_name)
    draw(cell, out, title, size)


def periphery(folder, out):
    """The array with the drawn leaves placed where the floorplan puts them, for the picture alone: the stubs,
    the slot cells, rf_pwrsw and the spare corner are not drawn yet."""
    import gdstk
    sys.path.insert(0, str(HERE.parent.parent / "layout"))
    import pitch

    cells = {}
    for name in ("rf_array", "rf_rdcol", "rf_wdrv", "rf_rowdec"):
        library = gdstk.read_gds(str(folder / f"{name}.gds"))
        cells[name] = next(cell for cell in library.cells if cell.name == name)
    top = gdstk.Cell("rf16x16_periphery")
    top.add(gdstk.Reference(cells["rf_array"]))
    top.add(gdstk.Reference(cells["rf_rowdec"]))
    top.add(gdstk.Reference(cells["rf_rowdec"], (pitch.ARRAY_WIDTH / 1000, 0), rotation=np.pi, x_reflection=True))
    for x in pitch.column_x()[0]:
        top.add(gdstk.Reference(cells["rf_rdcol"], (x / 1000, pitch.ARRAY_HEIGHT / 1000)))
        top.add(gdstk.Reference(cells["rf_wdrv"], (x / 1000, 0)))
    draw(top, out, "rf_array with rf_rowdec on both sides, rf_rdcol above and rf_wdrv below", (6.4, 6.0))


def draw(cell, out, title, size):
    from matplotlib.patches import Patch, Polygon

    polygons = cell.get_polygons()
    figure, axes = plt.subplots(figsize=size, dpi=120)
    for key, (name, colour) in LAYERS.items():
        for polygon in polygons:
            if (polygon.layer, polygon.datatype) == key:
                axes.add_patch(Polygon(polygon.points, closed=True, facecolor=colour, edgecolor=colour,
                                       alpha=0.45, linewidth=0.3))
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(title, fontsize=9)
    axes.legend(handles=[Patch(color=colour, alpha=0.45, label=name) for name, colour in LAYERS.values()],
                fontsize=6, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--snm", type=Path, required=True, help="run folder of the snm bench")
    parser.add_argument("--snm-label", required=True)
    parser.add_argument("--read", type=Path, required=True, help="run folder of the read_access bench")
    parser.add_argument("--read-label", required=True)
    parser.add_argument("--wake", type=Path, required=True, help="run folder of the wake bench")
    parser.add_argument("--wake-label", required=True)
    parser.add_argument("--gds", type=Path, default=Path("build/layout/rf_array.gds"), help="the drawn array")
    parser.add_argument("--tte", type=Path, default=Path("build/records/tte_sweep.log"), help="log of make tte-sweep")
    args = parser.parse_args()
    tte_sweep(args.tte, HERE / "tte_sweep.png")
    butterfly(args.snm, args.snm_label, HERE / "hold_butterfly.png")
    read_waveform(args.read, args.read_label, HERE / "read_waveform.png")
    wake_waveform(args.wake, args.wake_label, HERE / "wake_waveform.png")
    layout(args.gds, HERE / "bitcell_layout.png", "rf_bitcell", "rf_bitcell, 3.69 x 3.41 um", (4.6, 3.6))
    layout(args.gds, HERE / "array_layout.png", "rf_array", "rf_array, 16 x 16 cells and three tap columns", (6.0, 4.6))
    folder = args.gds.parent
    layout(folder / "rf_rdcol.gds", HERE / "rdcol_layout.png", "rf_rdcol", "rf_rdcol, one read column", (3.6, 4.6))
    layout(folder / "rf_wdrv.gds", HERE / "wdrv_layout.png", "rf_wdrv", "rf_wdrv, one write driver column", (3.6, 4.0))
    layout(folder / "rf_rowdec.gds", HERE / "rowdec_layout.png", "rf_rowdec", "rf_rowdec, read side as drawn", (3.2, 6.4))
    periphery(folder, HERE / "periphery_layout.png")


if __name__ == "__main__":
    main()
