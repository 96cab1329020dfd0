import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rf16x16 import snm
from rf16x16.retention import model, rates, walk
from rf16x16.retention.cell import CellRuns
from rf16x16.retention.rates import QB, Q

ROOT = Path(__file__).resolve().parents[1]
BOLTZMANN = 1.380649e-23
CAPACITANCE = np.array([[60e-18, -20e-18], [-20e-18, 60e-18]])


def synthetic(shift=(0, 0, 0, 0, 0, 0), temperature=70, packet=(1, 1, 1, 1, 1, 1)):
    cell, currents, grid = rates.subthreshold_cell(0.2, temperature, CAPACITANCE, threshold_shift=shift, packet=packet)
    return cell, currents, grid


def log_ratio(a, b):
    return abs(math.log(a / b))


# RATES (Eqs. 2 and 3)

def test_forward_rate_follows_eq2_on_both_sides_of_zero_drop():
    cell, _, _ = synthetic()
    thermal = cell.thermal
    grid = cell.grid
    for gate_index, drop_index in [(10, 3), (10, 0), (20, 30), (5, 1)]:
        gate, drop = grid[gate_index], grid[drop_index]
        expected = math.log(1e-9 / rates.CHARGE) + 0.05 * drop / thermal + (gate - 0.3) / (1.3 * thermal)
        assert cell.table[1, gate_index, drop_index] == pytest.approx(expected, abs=1e-9)   # pdq, an NMOS
        # puq is swept in q and qb; its own frame is mirrored about half the supply
        assert cell.table[0, gate_index, drop_index] == pytest.approx(expected, abs=1e-9)


def test_mean_current_is_the_difference_of_the_flows():
    cell, currents, grid = synthetic()
    latch = model.Latch(cell, 0.2)
    i, j = 12, 20                                  # qb index, q index
    v = np.array([grid[j], grid[i]])
    into_q = currents[0, i, j] * np.sign(0.2 - grid[j]) - currents[1, i, j] * np.sign(grid[j]) - currents[2, i, j] * np.sign(grid[j])
    assert latch.currents(v)[Q] == pytest.approx(into_q, rel=1e-6)


def rate_file(tmp_path, change=None):
    cell, currents, grid = rates.subthreshold_cell(0.2, 70, CAPACITANCE, points_per_supply=4, margin=1)
    path = tmp_path / "rates.txt"
    rates.write_rates(path, 70, 0.2, grid, CAPACITANCE, np.ones(6), currents)
    if change:
        lines = path.read_text().splitlines()
        path.write_text("\n".join(change(lines)) + "\n")
    return path


def test_a_written_rate_table_reads_back(tmp_path):
    cell = rates.read_rates(rate_file(tmp_path))
    reference, _, _ = rates.subthreshold_cell(0.2, 70, CAPACITANCE, points_per_supply=4, margin=1)
    assert np.allclose(cell.table, reference.table, atol=1e-6)
    assert np.allclose(cell.capacitance, CAPACITANCE)


@pytest.mark.parametrize("name, change, message", [
    ("garbled number", lambda lines: lines[:10] + [lines[10].replace("e-", "x-", 1)] + lines[11:], "not a number"),
    ("short row", lambda lines: lines[:10] + [" ".join(lines[10].split()[:-1])] + lines[11:], "needs 8 numbers"),
    ("rows cut", lambda lines: lines[:-3], "rows of currents"),
    ("zero current", lambda lines: lines[:12] + [" ".join(lines[12].split()[:4] + ["0"] + lines[12].split()[5:])] + lines[13:], "non-positive"),
    ("negative current", lambda lines: lines[:12] + [" ".join(lines[12].split()[:4] + ["-1e-12"] + lines[12].split()[5:])] + lines[13:], "non-positive"),
    ("no capacitance", lambda lines: [line for line in lines if not line.startswith("capacitance_f")], "missing capacitance_f"),
    ("negative capacitance", lambda lines: [("capacitance_f -1e-15 0 0 1e-15" if line.startswith("capacitance_f") else line) for line in lines], "capacitance matrix"),
    ("rows out of order", lambda lines: lines[:8] + [lines[9], lines[8]] + lines[10:], "do not follow the grid"),
    ("empty", lambda lines: [], "empty"),
])
def test_a_bad_rate_table_stops_the_model(tmp_path, name, change, message):
    with pytest.raises(rates.RateError, match=message):
        rates.read_rates(rate_file(tmp_path, change))


def test_a_missing_rate_table_stops_the_model(tmp_path):
    with pytest.raises(rates.RateError, match="missing"):
        rates.read_rates(tmp_path / "rates.txt")


# THE WALK

def test_walked_noise_matches_the_linearized_model():
    # End states of many short walks from the hold state sample its stationary spread.
    cell, _, _ = synthetic(packet=(1.85, 1, 1, 1.85, 1, 1))
    latch = model.Latch(cell, 0.2)
    walker = walk.Walker(latch, Q, walk.Settings(), 5)
    ends = np.array([walker.attempt(walker.hold, -1.0, math.inf, seed, budget=1, step_limit=400)[3] for seed in range(1500)])
    variance = latch.node_variance(walker.hold)
    assert np.var(ends[:, 0]) == pytest.approx(variance[0], rel=0.12)
    assert np.var(ends[:, 1]) == pytest.approx(variance[1], rel=0.12)


def test_iterative_and_direct_runs_agree_where_the_direct_run_flips():
    latch = model.Latch(synthetic()[0], 0.08)
    direct = walk.Walker(latch, Q, walk.Settings(), 11)
    times = [direct.direct(run) for run in range(200)]
    assert None not in times
    iterative = walk.Walker(latch, Q, walk.Settings(walks=64), 1).run()
    assert not iterative.bound
    assert log_ratio(iterative.mean_s, np.mean(times)) < math.log(1.5)


def test_steps_of_10_and_20_mv_agree():
    latch = model.Latch(synthetic()[0], 0.08)
    fine = walk.Walker(latch, Q, walk.Settings(walks=64, decrement_v=0.010), 2).run()
    coarse = walk.Walker(latch, Q, walk.Settings(walks=64, decrement_v=0.020), 2).run()
    assert not fine.bound and not coarse.bound
    assert log_ratio(fine.mean_s, coarse.mean_s) < math.log(1.5)


@pytest.mark.parametrize("sign, weak", [(1, Q), (-1, QB)])
def test_reversed_mismatch_flips_the_other_node(sign, weak):
    # A weaker pull-up on q and pull-down on qb weaken the state q = 1, so q is the node that falls.
    shift = np.array([0.02, 0, 0, 0, 0.02, 0]) * sign
    latch = model.Latch(synthetic(tuple(shift))[0], 0.1)
    times = {high: walk.Walker(latch, high, walk.Settings(walks=32), 3).run().mean_s for high in (Q, QB)}
    assert times[weak] < times[1 - weak] / 3
    low_lobe, high_lobe = snm.lobes(*latch.butterfly(150))
    assert (Q if high_lobe < low_lobe else QB) == weak


# THE CHAIN, ITS BOUND AND THE 256-BIT QUANTILE

def test_eq4_chains_the_pooled_stages():
    stages = [walk.Stage(4, 4, 8.0), walk.Stage(12, 3, 6.0), walk.Stage(10, 5, 5.0)]
    # t1 = 2; t2 = 4 * 2 + 2 = 10; t3 = 2 * 10 + 1 = 21
    assert walk.chain(stages, 0.0) == pytest.approx(21.0)


def test_a_censored_stage_chains_its_bound():
    stages = [walk.Stage(1, 1, 1.0), walk.Stage(200, 0, 50.0)]
    bound = 200 / -math.log(0.05)
    assert walk.chain(stages, 0.0) == pytest.approx(bound)
    assert walk.censored_probability(200, 3) == pytest.approx(-math.log(0.05 / 3) / 200)


@pytest.mark.parametrize("stages", [1, 3, 7])
def test_censored_bounds_hold_together_on_a_process_of_known_crossing_probability(stages):
    # Every stage crosses with p at its k-stage bound, so any censored stage is a false bound;
    # all k must hold together in at least 95 percent of chains.
    budget = 200
    generator = np.random.default_rng(8)
    chains = 20000
    probability = walk.censored_probability(budget, stages)
    censored = generator.binomial(budget, probability, size=(chains, stages)) == 0
    assert np.mean(censored.any(axis=1)) <= 0.05 + 3 * math.sqrt(0.05 * 0.95 / chains)
    if stages == 7:
        # a bound of 3/B on each stage alone holds for the chain only about 70 percent of the time
        alone = generator.binomial(budget, 3 / budget, size=(chains, stages)) == 0
        assert np.mean(alone.any(axis=1)) > 0.25


def test_array_quantile_of_an_exponential_law():
    mean = 1e9
    assert walk.array_quantile(mean) == pytest.approx(-math.log(0.9 ** (1 / 256)) * mean, rel=1e-9)
    assert walk.ARRAY_QUANTILE == pytest.approx(4.115e-4, rel=1e-3)


@pytest.mark.parametrize("sigma", [0.2, 3.0])
def test_array_quantile_takes_the_smaller_of_lognormal_and_exponential(sigma):
    from statistics import NormalDist
    generator = np.random.default_rng(7)
    samples = np.exp(generator.normal(math.log(1e6), sigma, size=20000))
    mean = float(np.mean(samples))
    exponential = -math.log(1 - walk.ARRAY_QUANTILE) * mean
    lognormal = math.exp(math.log(1e6) + sigma * NormalDist().inv_cdf(walk.ARRAY_QUANTILE))
    expected = min(exponential, lognormal)
    # a narrow log-normal lies above the exponential law; a wide one below it
    assert (lognormal > exponential) == (sigma < 1)
    assert walk.array_quantile(mean, list(samples)) == pytest.approx(expected, rel=0.1)


# DATA-RETENTION VOLTAGE

@pytest.mark.parametrize("threshold", [0.0834, 0.2112])
def test_bisection_finds_the_lowest_holding_supply(threshold):
    found = model.bisect_supply(lambda supply: supply >= threshold, 0.02, 0.6, 1e-3)
    assert threshold <= found <= threshold + 1e-3


def test_bisection_refuses_a_bracket_that_does_not_hold():
    with pytest.raises(model.ModelError):
        model.bisect_supply(lambda supply: True, 0.02, 0.6, 1e-3)
    with pytest.raises(model.ModelError):
        model.bisect_supply(lambda supply: False, 0.02, 0.6, 1e-3)


@pytest.mark.parametrize("model_v, butterfly_v, error, offset", [(0.150, 0.100, 50.0, 50.0), (0.100, 0.150, 50.0, -50.0)])
def test_drv_error_is_absolute_in_both_orders(model_v, butterfly_v, error, offset):
    from rf16x16.retention.bench import drv_figures
    figures = drv_figures(model_v, butterfly_v)
    assert figures["drv_error_mv"] == pytest.approx(error)
    assert figures["drv_offset_mv"] == pytest.approx(offset)


def test_model_drv_of_a_symmetric_latch_lies_near_its_closed_form():
    # With equal devices the butterfly's eyes open where the inverter's gain at its trip point
    # reaches 1; for Eq. 2 with DIBL that is a few UT.
    cell = synthetic()[0]
    drv = model.model_drv(cell, 0.02, 0.2, 1e-3, 150)
    thermal = cell.thermal
    assert 1.5 * thermal < drv < 5 * thermal


# NOISE AGAINST NGSPICE (known answers)

def corner_and_band(frequencies, density):
    corner = model.corner_frequency(frequencies, density)
    return corner, model.band_rms(frequencies, density, 10 * corner)


def test_band_rms_and_corner_of_a_single_pole():
    frequencies = np.logspace(3, 13, 201)
    corner = 2e9
    density = 1e-15 / (1 + (frequencies / corner) ** 2)
    found_corner, rms = corner_and_band(frequencies, density)
    assert found_corner == pytest.approx(corner, rel=0.01)
    assert rms ** 2 == pytest.approx(1e-15 * corner * math.atan(10), rel=0.01)


def test_noise_spectrum_that_never_falls_is_refused():
    frequencies = np.logspace(3, 6, 31)
    with pytest.raises(model.ModelError):
        model.corner_frequency(frequencies, np.ones(31))


RC_CELL = """* two resistively held nodes with known capacitances, in place of the latch
.subckt rf_bitcell wwl rwl wbl wblb rbl q qb vdda vss
rup q vdda 100k
rdown qb vss 50k
cq q vss 1f
cqb qb vss 2f
ccouple q qb 0.5f
.ends
"""


def test_capacitance_and_noise_of_a_known_rc_network(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 70\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(RC_CELL)
    runs = CellRuns(tmp_path, header, netlist, 0.6, 70)
    state = runs.hold_state()
    capacitance = runs.capacitance(state)
    expected = np.array([[1.5e-15, -0.5e-15], [-0.5e-15, 2.5e-15]])
    assert np.allclose(capacitance, expected, rtol=0.01)

    conductance = np.diag([1 / 100e3, 1 / 50e3])
    sources = np.diag(4 * BOLTZMANN * (70 + 273.15) * np.diag(conductance))
    for index, node in ((Q, "q"), (QB, "qb")):
        frequencies, density = runs.noise(node)
        analytic = []
        for frequency in frequencies:
            transfer = np.linalg.inv(conductance + 2j * np.pi * frequency * expected)
            analytic.append(np.real(transfer @ sources @ transfer.conj().T)[index, index])
        corner, rms = corner_and_band(frequencies, density)
        expected_corner, expected_rms = corner_and_band(frequencies, np.array(analytic))
        assert corner == pytest.approx(expected_corner, rel=0.02)
        assert rms == pytest.approx(expected_rms, rel=0.02)


# THE BENCH

def test_the_bench_fails_outside_signoff(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "rf16x16.retention.bench"], cwd=ROOT, capture_output=True, text=True,
                          env=environment, timeout=60)
    assert done.returncode != 0
    assert "SIGNOFF_DIR is not set" in done.stderr


def test_the_bench_fails_on_a_cell_that_does_not_hold(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 70\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(RC_CELL.replace("rup q vdda 100k", "rup q vss 100k"))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_VRET="0.6", SIGNOFF_TEMP="70", SIGNOFF_SEED="1")
    done = subprocess.run([sys.executable, "-m", "rf16x16.retention.bench"], cwd=ROOT, capture_output=True, text=True,
                          env=environment, timeout=60)
    assert done.returncode != 0
    assert "does not hold q = 1" in done.stderr
