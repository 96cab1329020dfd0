import functools
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rf16x16 import snm
from rf16x16.retention import bench, model, rates, sweep, walk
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
    # in fF with no absolute tolerance, which any femtofarad matrix would meet in F
    np.testing.assert_allclose(cell.capacitance * 1e15, CAPACITANCE * 1e15, rtol=1e-5, atol=0)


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


def test_the_walk_leaves_the_saddle_at_the_rate_of_the_coupled_capacitance():
    # At the saddle the node difference grows against the differential capacitance, C + 2 Cc
    # per node pair (80 of 60 and 20 here, 40 with the coupling's sign flipped), so the time to
    # fall from -5 to -50 mV there follows the sign of the coupling. Nodes of 6 fF keep the noise
    # under a millivolt, so the walks follow the mean drift, integrated here with the matrix as given.
    capacitance = CAPACITANCE * 100
    cell = rates.subthreshold_cell(0.2, 70, capacitance)[0]
    latch = model.Latch(cell, 0.2)
    walker = walk.Walker(latch, Q, walk.Settings(), 1)
    start = latch.quasi_static(Q, 0.0) + np.array([-0.0025, 0.0025])
    inverse = np.linalg.inv(capacitance)
    v, drift_time = start.copy(), 0.0
    while v[0] - v[1] > -0.05:
        v = v + walker.dt * inverse @ latch.currents(v)
        drift_time += walker.dt
    walks = [walker.attempt(start, -0.05, math.inf, seed, budget=1, step_limit=100_000) for seed in range(16)]
    assert all(crossed for crossed, _, _, _ in walks)
    assert np.mean([walked for _, _, walked, _ in walks]) == pytest.approx(drift_time, rel=0.2)


@pytest.mark.parametrize("sign, weak", [(1, Q), (-1, QB)])
def test_reversed_mismatch_flips_the_other_node(sign, weak):
    # A weaker pull-up on q and pull-down on qb weaken the state q = 1, so q is the node that falls.
    shift = np.array([0.02, 0, 0, 0, 0.02, 0]) * sign
    latch = model.Latch(synthetic(tuple(shift))[0], 0.1)
    times = {high: walk.Walker(latch, high, walk.Settings(walks=32), 3).run().mean_s for high in (Q, QB)}
    assert times[weak] < times[1 - weak] / 3
    assert bench.weak_state(*snm.lobes(*latch.butterfly(bench.MODEL_POINTS))) == weak


@pytest.mark.parametrize("low_lobe, high_lobe, weak", [(0.20, 0.12, Q), (0.12, 0.20, QB)])
def test_the_bench_walks_the_state_with_the_smaller_eye(low_lobe, high_lobe, weak):
    assert bench.weak_state(low_lobe, high_lobe) == weak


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


# A censored stage of a chain with k of them takes M + 1 = B / -ln(0.05 / k) and no walked time;
# a censored first stage takes its walked time over -ln(0.05 / k).

def test_two_censored_stages_take_the_bound_for_two():
    stages = [walk.Stage(4, 4, 8.0), walk.Stage(100, 0, 50.0), walk.Stage(10, 5, 5.0), walk.Stage(200, 0, 30.0)]
    # t1 = 2; t2 = 100 / ln 40 t1 = 54.217; t3 = 2 t2 + 1 = 109.434; t4 = 200 / ln 40 t3 = 5933.3
    t2 = 100 / math.log(40) * 2
    assert walk.chain(stages, 0.0) == pytest.approx(200 / math.log(40) * (2 * t2 + 1), rel=1e-12)
    assert walk.chain(stages, 0.0) == pytest.approx(5933.3, rel=1e-4)


def test_three_censored_stages_take_the_bound_for_three():
    stages = [walk.Stage(100, 0, 9.0), walk.Stage(6, 2, 4.0), walk.Stage(50, 0, 1.0), walk.Stage(300, 0, 7.0)]
    # from t0 = 3: t1 = 100 / ln 60 t0 = 73.27; t2 = 3 t1 + 2 = 221.82; t3 = 50 / ln 60 t2 = 2708.9;
    # t4 = 300 / ln 60 t3 = 1.9849e5
    t1 = 100 / math.log(60) * 3
    assert walk.chain(stages, 3.0) == pytest.approx(300 / math.log(60) * 50 / math.log(60) * (3 * t1 + 2), rel=1e-12)
    assert walk.chain(stages, 3.0) == pytest.approx(1.9849e5, rel=1e-4)


def test_a_censored_first_stage_counts_with_a_later_one():
    stages = [walk.Stage(0, 0, 1000.0), walk.Stage(3, 1, 2.0), walk.Stage(100, 0, 20.0)]
    # t1 = 1000 / ln 40 = 271.08; t2 = 3 t1 + 2 = 815.25; t3 = 100 / ln 40 t2 = 22100
    t1 = 1000 / math.log(40)
    assert walk.chain(stages, 0.0) == pytest.approx(100 / math.log(40) * (3 * t1 + 2), rel=1e-12)
    assert walk.chain(stages, 0.0) == pytest.approx(22100, rel=1e-4)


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


# The 0.1 and 4.1e-4 quantiles of an exponential law, as fractions of its mean, and the normal
# quantile at 4.1e-4
EXPONENTIAL_CELL_P10 = 0.10536
EXPONENTIAL_ARRAY_P10 = 4.1156e-4
NORMAL_ARRAY_P10 = -3.3450


def test_quantiles_of_the_exponential_law():
    assert walk.ARRAY_QUANTILE == pytest.approx(4.1148e-4, rel=1e-4)
    assert walk.array_quantile(1e9) == pytest.approx(EXPONENTIAL_ARRAY_P10 * 1e9, rel=1e-4)
    assert walk.array_quantile(1e9, quantile=walk.CELL_QUANTILE) == pytest.approx(EXPONENTIAL_CELL_P10 * 1e9, rel=1e-4)
    # one walk gives no spread, so the exponential law stands alone
    assert walk.array_quantile(1e9, [3e7]) == pytest.approx(EXPONENTIAL_ARRAY_P10 * 1e9, rel=1e-4)


def test_exponential_runs_take_the_exponential_law():
    # A log-normal fitted to exponential times puts the 256-bit quantile near 7.7e-3 of the mean,
    # 19 times the law's own.
    samples = np.random.default_rng(3).exponential(1e6, size=20000)
    assert walk.array_quantile(1e6, samples) == pytest.approx(EXPONENTIAL_ARRAY_P10 * 1e6, rel=0.05)


@pytest.mark.parametrize("sigma, lognormal_is_smaller", [(0.2, False), (3.0, True)])
def test_lognormal_runs_take_the_smaller_law_in_both_orders(sigma, lognormal_is_smaller):
    median = 1e6
    samples = np.exp(np.random.default_rng(7).normal(math.log(median), sigma, size=20000))
    mean = median * math.exp(sigma ** 2 / 2)
    exponential = EXPONENTIAL_ARRAY_P10 * mean
    lognormal = median * math.exp(NORMAL_ARRAY_P10 * sigma)
    # sigma 0.2: 5.1e5 against 420 s; sigma 3: 44 against 3.7e4 s
    assert (lognormal < exponential) == lognormal_is_smaller
    assert walk.array_quantile(mean, samples) == pytest.approx(min(exponential, lognormal), rel=0.15)


@pytest.mark.parametrize("mean, samples", [(0.0, None), (float("nan"), None), (-1.0, None), (1e6, [1e5, 0.0, 2e5]),
                                           (1e6, [1e5, float("inf")]), (1e6, [1e5, -2e5])])
def test_a_garbled_time_to_error_is_refused(mean, samples):
    with pytest.raises(ValueError):
        walk.array_quantile(mean, samples)


# WHERE A FIGURE IS A BOUND
# The walker's stages are scripted, so that which of them cross is known.

CROSS = (True, 1, 1.0)        # crossed after one loop exit, 1 s walked
CENSOR = (False, 100, 50.0)   # the whole budget of exits, no crossing


def scripted_walker(outcomes, walks=1, stop_years=1e6):
    latch = model.Latch(synthetic()[0], 0.1)
    walker = walk.Walker(latch, Q, walk.Settings(decrement_v=0.05, walks=walks, stop_years=stop_years), 1)
    script = iter(outcomes)

    def attempt(start, level, ceiling, seed, budget=None, step_limit=None):
        crossed, exits, walked = next(script)
        return crossed, exits, walked, np.array(start, dtype=float)

    walker.attempt = attempt
    return walker


def test_scripted_walks_have_three_levels():
    assert len(scripted_walker([]).levels) == 3


def test_a_walk_with_no_censored_stage_is_an_estimate():
    result = scripted_walker([CROSS] * 3).run()
    # t1 = 1, t2 = 2 t1 + 1, t3 = 2 t2 + 1
    assert result.mean_s == pytest.approx(7.0)
    assert (result.bound, result.censored_stages, result.stages, result.levels) == (False, 0, 3, 3)
    assert bench.bound_line(result) == "The time to error is an estimate: 0 of 3 stages censored, 3 crossed, each a single draw."


def test_a_censored_stage_makes_a_bound():
    result = scripted_walker([CROSS, CENSOR, CROSS]).run()
    # the censored stage takes M + 1 = 100 / ln 20 on t1 = 1
    assert result.mean_s == pytest.approx(2 * 100 / math.log(20) + 1)
    assert (result.bound, result.censored_stages, result.stages) == (True, 1, 3)
    assert result.array_p10_s == pytest.approx(EXPONENTIAL_ARRAY_P10 * result.mean_s, rel=1e-4)
    assert result.cell_p10_s == pytest.approx(EXPONENTIAL_CELL_P10 * result.mean_s, rel=1e-4)
    assert bench.bound_line(result) == ("The time to error is a lower bound: 1 of 3 stages censored and bounded "
                                        "together at 95%, 2 crossed, each a single draw.")


def test_two_censored_stages_of_a_walk_make_a_bound_for_two():
    result = scripted_walker([CROSS, CENSOR, CENSOR]).run()
    # t1 = 1; each censored stage takes M + 1 = 100 / ln 40
    assert result.mean_s == pytest.approx((100 / math.log(40)) ** 2)
    assert (result.bound, result.censored_stages, result.stages) == (True, 2, 3)
    figures = bench.tte_figures(result)
    assert (figures["tte_is_bound"], figures["tte_censored_stages"], figures["tte_crossed_stages"]) == (1, 2, 1)
    assert bench.bound_line(result) == ("The time to error is a lower bound: 2 of 3 stages censored and bounded "
                                        "together at 95%, 1 crossed, each a single draw.")


FIRST_CENSORED = (False, 0, 1000.0)   # the first stage's steps used up; it has no loop exits


def test_a_walk_censored_at_every_stage_says_so():
    result = scripted_walker([FIRST_CENSORED, CENSOR, CENSOR]).run()
    # t1 = 1000 / ln 60, then two stages of M + 1 = 100 / ln 60
    assert result.mean_s == pytest.approx(1000 * 100 ** 2 / math.log(60) ** 3)
    assert (result.bound, result.censored_stages, result.stages) == (True, 3, 3)
    figures = bench.tte_figures(result)
    assert (figures["tte_is_bound"], figures["tte_censored_stages"], figures["tte_crossed_stages"]) == (1, 3, 0)
    assert bench.bound_line(result).endswith("Every stage walked is censored, so the figure is set by the walk's "
                                             "settings and time step, not by any crossing.")


def test_a_walk_with_a_crossed_stage_is_not_censored_at_every_stage():
    result = scripted_walker([FIRST_CENSORED, CROSS, CENSOR]).run()
    # t1 = 1000 / ln 40, t2 = 2 t1 + 1, t3 = 100 / ln 40 t2
    assert result.mean_s == pytest.approx(100 / math.log(40) * (2 * 1000 / math.log(40) + 1))
    assert bench.tte_figures(result)["tte_crossed_stages"] == 1
    assert "Every stage walked" not in bench.bound_line(result)


def test_a_stage_censored_in_one_walk_and_crossed_in_another_is_no_bound():
    # Walk 0 crosses all three stages, walk 1 is censored at stage 2, and the walk that goes on crosses stage 3.
    result = scripted_walker([CROSS] * 3 + [CROSS, CENSOR] + [CROSS], walks=2).run()
    # stage 2 pools 102 attempts with one crossing and 51 s: t2 = 102 t1 + 51; t3 = 2 t2 + 1
    assert result.mean_s == pytest.approx(2 * (102 + 51) + 1)
    assert (result.bound, result.censored_stages, result.stages) == (False, 0, 3)
    # no walk of its own reached the flip alone, so the exponential law stands
    assert result.array_p10_s == pytest.approx(EXPONENTIAL_ARRAY_P10 * result.mean_s, rel=1e-4)


def test_a_walk_stopped_short_of_the_flip_is_a_bound():
    result = scripted_walker([CROSS] * 3 + [CROSS, CENSOR], walks=2, stop_years=0).run()
    assert (result.bound, result.censored_stages, result.stages, result.levels) == (True, 0, 2, 3)
    assert bench.bound_line(result) == ("The time to error is a lower bound: 0 of 2 stages censored, 2 crossed, "
                                        "each a single draw, walk stopped at level 2 of 3.")


@pytest.mark.parametrize("exits, lognormal_is_smaller", [((0, 1, 2), False), ((0, 30, 3000), True)])
def test_walks_that_reach_the_flip_take_the_smaller_law(exits, lognormal_is_smaller):
    # Each walk takes the same number of exits at every stage, so its own time is known.
    outcomes = [(True, m, 1.0) for m in exits for _ in range(3)]
    result = scripted_walker(outcomes, walks=3).run()
    own = [(m + 1) ** 2 + (m + 1) + 1 for m in exits]
    assert result.samples == pytest.approx(own)
    logs = np.log(own)
    lognormal = math.exp(logs.mean() + logs.std(ddof=1) * NORMAL_ARRAY_P10)
    exponential = EXPONENTIAL_ARRAY_P10 * result.mean_s
    assert (lognormal < exponential) == lognormal_is_smaller
    assert not result.bound
    assert result.array_p10_s == pytest.approx(min(lognormal, exponential), rel=1e-3)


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
    np.testing.assert_allclose(capacitance * 1e15, expected * 1e15, rtol=0.01, atol=0)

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


# THE BENCH ON A SYNTHETIC CELL
# The ngspice runs of the bench are replaced by a latch of Eq. 2 devices, whose currents go through
# a rate file as ngspice's would, so that bench.main and bench.run run their own code in seconds.

BENCH_SUPPLY = 0.12
BENCH_CAPACITANCE = np.array([[60e-18, -20e-18], [-20e-18, 75e-18]])
MISMATCH = np.array([0.02, 0, 0, 0, 0.02, 0])


class SyntheticRuns:
    def __init__(self, shift, folder, header, netlist, supply, temperature_c):
        assert (supply, temperature_c) == (BENCH_SUPPLY, 70.0)
        self.cell, self.currents, self.grid = rates.subthreshold_cell(supply, temperature_c, BENCH_CAPACITANCE,
                                                                      threshold_shift=tuple(shift))

    def fitted_cell(self, rate_file):
        rates.write_rates(rate_file, 70, BENCH_SUPPLY, self.grid, BENCH_CAPACITANCE, np.ones(6), self.currents)
        return rates.read_rates(rate_file), None

    def noise(self, node):
        latch = model.Latch(self.cell, BENCH_SUPPLY)
        frequencies = np.logspace(3, 13, 201)
        return frequencies, latch.node_spectrum(latch.hold_state(Q), frequencies)[:, {"q": Q, "qb": QB}[node]]

    def butterfly(self, supply, points=150):
        return model.Latch(self.cell, supply).butterfly(points)


def bench_output(monkeypatch, capsys, folder, shift, settings=None):
    """What bench.main prints on the synthetic cell: its text and its figures."""
    monkeypatch.setattr(bench, "CellRuns", functools.partial(SyntheticRuns, shift))
    if settings:
        monkeypatch.setattr(bench, "run", functools.partial(bench.run, settings=settings))
    for name, value in (("SIGNOFF_DIR", str(folder)), ("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice"),
                        ("SIGNOFF_VRET", str(BENCH_SUPPLY)), ("SIGNOFF_TEMP", "70"), ("SIGNOFF_SEED", "5")):
        monkeypatch.setenv(name, value)
    assert bench.main() == 0
    text = capsys.readouterr().out
    return text, {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


@pytest.mark.parametrize("sign, weak", [(1, Q), (-1, QB)])
def test_the_bench_walks_and_prints_the_state_with_the_smaller_eye(monkeypatch, capsys, tmp_path, sign, weak):
    # Walked alone, the weak state flips in 1e-2 s or less and the strong one in over 1e3 s; at
    # this supply both walks of the weak state reach the flip with no censored stage.
    text, figures = bench_output(monkeypatch, capsys, tmp_path, MISMATCH * sign)
    latch = model.Latch(rates.read_rates(tmp_path / "rates.txt"), BENCH_SUPPLY)
    results = {high: walk.Walker(latch, high, walk.Settings(), 5).run() for high in (Q, QB)}
    assert results[weak].mean_s < results[1 - weak].mean_s / 1e4
    assert figures["tte_weak_state"] == (1 if weak == Q else 0)
    assert figures["tte_mean_years"] * walk.SECONDS_PER_YEAR == pytest.approx(results[weak].mean_s, rel=1e-5)
    assert figures["tte_p10_256_years"] * walk.SECONDS_PER_YEAR == pytest.approx(results[weak].array_p10_s, rel=1e-5)
    assert not results[weak].bound
    assert (figures["tte_is_bound"], figures["tte_censored_stages"]) == (0, 0)
    assert figures["tte_crossed_stages"] == figures["tte_stages"] == figures["tte_levels"] == results[weak].levels
    assert "The time to error is an estimate: 0 of" in text


def test_the_bench_prints_a_bound_where_its_first_stage_is_censored(monkeypatch, capsys, tmp_path):
    # One step of the first stage cannot fall 10 mV, so its rate is bounded by the time of that step.
    settings = walk.Settings(first_stage_steps=1)
    text, figures = bench_output(monkeypatch, capsys, tmp_path, MISMATCH, settings)
    latch = model.Latch(rates.read_rates(tmp_path / "rates.txt"), BENCH_SUPPLY)
    result = walk.Walker(latch, Q, settings, 5).run()
    assert result.bound and result.censored_stages >= 1
    assert figures["tte_is_bound"] == 1
    assert figures["tte_censored_stages"] == result.censored_stages
    assert figures["tte_crossed_stages"] == result.stages - result.censored_stages
    assert figures["tte_mean_years"] * walk.SECONDS_PER_YEAR == pytest.approx(result.mean_s, rel=1e-5)
    assert "The time to error is a lower bound:" in text


def test_the_bench_prints_the_capacitances_in_ff(monkeypatch, capsys, tmp_path):
    _, figures = bench_output(monkeypatch, capsys, tmp_path, MISMATCH)
    printed = [figures["cap_q_ff"], figures["cap_qb_ff"], figures["cap_coupling_ff"]]
    np.testing.assert_allclose(printed, [0.060, 0.075, 0.020], rtol=1e-5, atol=0)


def test_the_bench_fails_on_a_garbled_rate_table(monkeypatch, capsys, tmp_path):
    class GarbledRuns(SyntheticRuns):
        def fitted_cell(self, rate_file):
            super().fitted_cell(rate_file)
            rate_file.write_text(rate_file.read_text().replace("e-", "x-", 1))
            return rates.read_rates(rate_file), None

    monkeypatch.setattr(bench, "CellRuns", functools.partial(GarbledRuns, MISMATCH))
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice"),
                        ("SIGNOFF_VRET", str(BENCH_SUPPLY)), ("SIGNOFF_TEMP", "70"), ("SIGNOFF_SEED", "5")):
        monkeypatch.setenv(name, value)
    assert bench.main() == 1
    captured = capsys.readouterr()
    assert "not a number" in captured.err
    assert " = " not in captured.out


# THE TTE SWEEP

def sample_folders(tmp_path, logs):
    for seed, log in logs.items():
        folder = tmp_path / f"tt_temp_70.0_sample_{seed}"
        folder.mkdir()
        if log is not None:
            (folder / "command.log").write_text(log)
    return tmp_path


@pytest.mark.parametrize("snm_of, worst", [({3: 228.1, 4: 241.0}, 3), ({3: 241.0, 4: 228.1}, 4)])
def test_the_sweep_takes_the_sample_with_the_smallest_hold_snm(tmp_path, snm_of, worst):
    runs = sample_folders(tmp_path, {seed: f"hold_snm_mv = {value}\n" for seed, value in snm_of.items()})
    folder, _ = sweep.worst_sample(runs)
    assert folder.name == f"tt_temp_70.0_sample_{worst}"


@pytest.mark.parametrize("log", [None, "tte_p10_256_years = 1e6\n", "hold_snm_mv = nan\n", "hold_snm_mv = 2x8\n"])
def test_the_sweep_refuses_a_sample_without_its_hold_snm(tmp_path, log):
    runs = sample_folders(tmp_path, {3: "hold_snm_mv = 241.0\n", 4: log})
    with pytest.raises(SystemExit, match="sample_4"):
        sweep.worst_sample(runs)


POINT = {"hold_snm_mv": 134.84, "drv_butterfly_mv": 124.02, "drv_error_mv": 0.5}


def seed_figures(figure, bound=1, censored=34, stages=60):
    return {"tte_p10_256_years": figure, "tte_is_bound": bound, "tte_censored_stages": censored, "tte_stages": stages,
            "tte_levels": 60}


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 0, 1), (1, 2, 0)])
def test_the_sweep_gives_the_median_and_spread_over_its_seeds(order):
    walks = [seed_figures(3.9e24, 1, 34, 60), seed_figures(2.7e22, 0, 0, 60), seed_figures(1.2e25, 1, 35, 60)]
    # median 3.9e24, 2.7e22 to 1.2e25, log10(1.2e25 / 2.7e22) = 2.65 decades
    line = sweep.row(POINT, [walks[k] for k in order])
    assert line == "3.9e+24 | 2.7e+22 | 1.2e+25 | 2.6 | 2 of 3 | 0 to 35 | 60 to 60 of 60 | 134.8 | 124.0 | 0.50"


def test_the_sweep_spread_of_a_known_set():
    assert sweep.spread([1e3, 1e5, 1e4, 1e7, 1e6]) == pytest.approx((1e5, 1e3, 1e7, 4.0))


@pytest.mark.parametrize("figures", [[1e5], [1e5, float("nan")], [1e5, 0.0], [1e5, -1e4], [1e5, float("inf")]])
def test_the_sweep_refuses_a_garbled_spread(figures):
    with pytest.raises(ValueError):
        sweep.spread(figures)


def test_the_sweep_refuses_seeds_with_a_missing_figure_or_other_levels():
    with pytest.raises(KeyError):
        sweep.row(POINT, [seed_figures(1e5), {key: value for key, value in seed_figures(1e6).items() if key != "tte_is_bound"}])
    with pytest.raises(ValueError, match="different numbers of levels"):
        sweep.row(POINT, [seed_figures(1e5), dict(seed_figures(1e6), tte_levels=59)])
    with pytest.raises(KeyError):
        sweep.row({"hold_snm_mv": 134.84}, [seed_figures(1e5), seed_figures(1e6)])


def test_the_sweep_walks_each_point_with_its_seeds(monkeypatch, tmp_path):
    # The bench's checks of the synthetic cell stand in for ngspice's; each seed's walk is its own.
    synthetic_cell = rates.subthreshold_cell(BENCH_SUPPLY, 70, BENCH_CAPACITANCE, threshold_shift=tuple(MISMATCH))[0]
    latch = model.Latch(synthetic_cell, BENCH_SUPPLY)
    monkeypatch.setattr(bench, "characterize", lambda *arguments: (POINT, latch, Q))
    worst = tmp_path / "tt_temp_70.0_sample_77"
    worst.mkdir()
    (worst / "header.spice").write_text(".lib models tt\n.temp 70\n")
    folder = tmp_path / "point"
    folder.mkdir()
    line = sweep.point(folder, worst, BENCH_SUPPLY, 0, 77)
    assert (folder / "header.spice").read_text() == ".lib models tt\n.temp 0\n"
    rows = [row.split() for row in (folder / "seeds.txt").read_text().splitlines()[1:]]
    assert [int(row[0]) for row in rows] == list(range(77, 77 + sweep.SEEDS))
    assert 8 <= sweep.SEEDS <= 16
    figures = [bench.walked(latch, Q, sweep.SETTINGS, seed)[0]["tte_p10_256_years"] for seed in range(77, 77 + sweep.SEEDS)]
    assert [float(row[1]) for row in rows] == pytest.approx(figures, rel=1e-5)
    assert len(set(figures)) == sweep.SEEDS
    median, low, high, decades = sweep.spread(figures)
    assert line.startswith(f"{median:.3g} | {low:.3g} | {high:.3g} | {decades:.1f} | 0 of {sweep.SEEDS} | 0 to 0 |")
