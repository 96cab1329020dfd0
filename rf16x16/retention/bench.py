import os
import sys
import time
from pathlib import Path

import numpy as np

from rf16x16 import snm
from rf16x16.retention import model, walk
from rf16x16.retention.cell import CellRuns
from rf16x16.retention.ngspice import SpiceError
from rf16x16.retention.rates import QB, Q, RateError

DRV_LOW_V = 0.02
DRV_RESOLUTION_V = 1e-3
MODEL_POINTS = 150
# Butterflies of the DRV search: near the DRV the curves are smooth, and the eyes close by the supply
DRV_POINTS = 100
BAND_CORNERS = 10


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise RateError(f"{name} is not set; the tte bench runs under signoff")
    return value


def noise_check(runs, latch, hold):
    """Model against ngspice .noise at the hold state: rms and corner of q and qb.

    Both rms figures cover the sweep up to ten times ngspice's corner. Above some 40 GHz the
    kit's devices add a shelf of noise from their gate-resistance network, which the latch does
    not follow and the model leaves out, so the two are compared over the same band.
    """
    figures = {}
    errors = []
    for index, node in ((Q, "q"), (QB, "qb")):
        frequencies, density = runs.noise(node)
        spectrum = latch.node_spectrum(hold, frequencies)[:, index]
        corner = model.corner_frequency(frequencies, spectrum)
        spice_corner = model.corner_frequency(frequencies, density)
        rms = model.band_rms(frequencies, spectrum, BAND_CORNERS * spice_corner)
        spice_rms = model.band_rms(frequencies, density, BAND_CORNERS * spice_corner)
        figures[f"noise_rms_{node}_mv"] = rms * 1e3
        figures[f"spice_noise_rms_{node}_mv"] = spice_rms * 1e3
        figures[f"noise_corner_{node}_ghz"] = corner / 1e9
        figures[f"spice_noise_corner_{node}_ghz"] = spice_corner / 1e9
        errors += [abs(rms / spice_rms - 1), abs(corner / spice_corner - 1)]
    figures["noise_error_pct"] = 100 * max(errors)
    return figures


def drv_figures(model_drv, butterfly_drv):
    """The model's DRV against the butterfly's: the row takes the absolute difference, the offset keeps its sign."""
    return {"drv_butterfly_mv": butterfly_drv * 1e3, "drv_model_mv": model_drv * 1e3,
            "drv_offset_mv": (model_drv - butterfly_drv) * 1e3, "drv_error_mv": abs(model_drv - butterfly_drv) * 1e3}


def weak_state(low_lobe, high_lobe):
    """The stored state with the smaller eye, which has the lower barrier: Q for q = 1, QB for q = 0."""
    return Q if high_lobe < low_lobe else QB


def bound_line(result):
    """Whether the figures are estimates or lower bounds, and why.

    Only the censored stages are bounded, together at 95%. Stage 1 and every crossed stage enter
    Eq. 4 with a single walk's draw, so the figure spreads from seed to seed, bound or not.
    """
    crossed = result.stages - result.censored_stages
    if result.censored_stages:
        stages = (f"{result.censored_stages} of {result.stages} stages censored and bounded together at 95%, "
                  f"{crossed} crossed, each a single draw")
    else:
        stages = f"0 of {result.stages} stages censored, {crossed} crossed, each a single draw"
    if result.stages < result.levels:
        stages += f", walk stopped at level {result.stages} of {result.levels}"
    if result.censored_stages and not crossed:
        return (f"The time to error is a lower bound: {stages}. Every stage walked is censored, so the figure "
                "is set by the walk's settings and time step, not by any crossing.")
    if result.bound:
        return f"The time to error is a lower bound: {stages}."
    return f"The time to error is an estimate: {stages}."


def tte_figures(worst):
    year = walk.SECONDS_PER_YEAR
    return {
        "tte_p10_256_years": worst.array_p10_s / year,
        "tte_cell_p10_years": worst.cell_p10_s / year,
        "tte_mean_years": worst.mean_s / year,
        "tte_is_bound": int(worst.bound),
        "tte_censored_stages": worst.censored_stages,
        "tte_crossed_stages": worst.stages - worst.censored_stages,
        "tte_stages": worst.stages,
        "tte_levels": worst.levels,
        "tte_weak_state": 1 if worst.high == Q else 0,
    }


def characterize(folder, header, netlist, supply, temperature_c):
    """The ngspice runs of the cell and the model's checks against them: figures, the fitted latch
    and its stored state with the smaller eye."""
    runs = CellRuns(folder, header, netlist, supply, temperature_c)
    cell, _ = runs.fitted_cell(Path(folder) / "rates.txt")
    latch = model.Latch(cell, supply)
    hold = latch.hold_state(Q)

    figures = {"cap_q_ff": cell.capacitance[0, 0] * 1e15, "cap_qb_ff": cell.capacitance[1, 1] * 1e15,
               "cap_coupling_ff": -cell.capacitance[0, 1] * 1e15}
    figures.update(noise_check(runs, latch, hold))

    figures["hold_snm_mv"] = min(snm.lobes(*runs.butterfly(supply))) * 1e3
    low_lobe, high_lobe = snm.lobes(*latch.butterfly(MODEL_POINTS))
    figures["model_snm_mv"] = min(low_lobe, high_lobe) * 1e3
    butterfly_drv = model.bisect_supply(lambda s: model.bistable(runs.butterfly(s, DRV_POINTS)), DRV_LOW_V, supply,
                                        DRV_RESOLUTION_V)
    model_drv = model.model_drv(cell, DRV_LOW_V, supply, DRV_RESOLUTION_V, DRV_POINTS)
    figures.update(drv_figures(model_drv, butterfly_drv))
    return figures, latch, weak_state(low_lobe, high_lobe)


def walked(latch, high, settings, seed):
    worst = walk.Walker(latch, high, settings, seed).run()
    return tte_figures(worst), worst


def run(folder, header, netlist, supply, temperature_c, seed, settings=None):
    figures, latch, weak = characterize(folder, header, netlist, supply, temperature_c)
    tte, worst = walked(latch, weak, settings or walk.Settings(), seed)
    figures.update(tte)
    return figures, worst


def main():
    start = time.process_time()
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        supply = float(environment("SIGNOFF_VRET"))
        temperature = float(environment("SIGNOFF_TEMP"))
        seed = int(os.environ.get("SIGNOFF_SEED") or 0)
        figures, worst = run(folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), supply, temperature, seed)
    except (RateError, SpiceError, model.ModelError, snm.CurveError, ValueError) as error:
        print(f"tte: {error}", file=sys.stderr)
        return 1
    print(bound_line(worst))
    print("The node capacitances are those of the schematic cell, without the wiring of the drawn cell.")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"CPU time of the sample: {time.process_time() - start:.2f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
