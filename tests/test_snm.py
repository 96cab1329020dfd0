import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rf16x16 import snm

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "snm"


def run(folder):
    return subprocess.run([sys.executable, "-m", "rf16x16.snm", str(folder)], cwd=ROOT, capture_output=True, text=True)


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


def lobes_mv(case):
    low, high = snm.lobes(*snm.read_butterfly(CASES / case))
    return low * 1e3, high * 1e3


def write_butterfly(folder, supply, forward, reverse, points=301):
    drive = np.linspace(0, supply, points)
    np.savetxt(folder / snm.FORWARD, np.column_stack([drive, forward(drive)]))
    np.savetxt(folder / snm.REVERSE, np.column_stack([drive, reverse(drive)]))
    (folder / snm.SUPPLY).write_text(f"{supply}\n")


# STEP INVERTERS

def test_symmetric_steps_give_half_the_supply():
    assert lobes_mv("step_symmetric") == pytest.approx((300, 300), abs=1.5)


@pytest.mark.parametrize("case, q0_mv, q1_mv", [("step_q0_smaller", 200, 300), ("step_q1_smaller", 300, 200)])
def test_smaller_lobe_is_reported_in_either_order(case, q0_mv, q1_mv):
    done = run(CASES / case)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["lobe_q0_mv"] == pytest.approx(q0_mv, abs=1.5)
    assert found["lobe_q1_mv"] == pytest.approx(q1_mv, abs=1.5)
    assert found["hold_snm_mv"] == pytest.approx(200, abs=1.5)


@pytest.mark.parametrize("supply, forward_trip, reverse_trip, q0_mv, q1_mv", [
    (0.5, 0.20, 0.25, 200, 250), (0.5, 0.25, 0.20, 250, 200), (0.2, 0.08, 0.10, 80, 100), (0.2, 0.10, 0.08, 100, 80)])
def test_step_butterflies_at_other_supplies(tmp_path, supply, forward_trip, reverse_trip, q0_mv, q1_mv):
    # Steps at trips a and b leave squares of min(a, supply - b) in the eye of q = 0 and
    # min(supply - a, b) in the eye of q = 1.
    write_butterfly(tmp_path, supply, lambda v: np.where(v <= forward_trip, supply, 0.0),
                    lambda v: np.where(v <= reverse_trip, supply, 0.0), points=2001)
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["lobe_q0_mv"] == pytest.approx(q0_mv, abs=0.5)
    assert found["lobe_q1_mv"] == pytest.approx(q1_mv, abs=0.5)
    assert found["hold_snm_mv"] == pytest.approx(min(q0_mv, q1_mv), abs=0.5)


# PIECEWISE-LINEAR CURVES

def test_ramps_from_one_fifth_to_two_fifths_give_a_third_of_the_supply():
    assert lobes_mv("ramp_symmetric") == pytest.approx((200, 200), abs=0.5)


def test_ramp_against_step_gives_the_square_touching_the_ramp():
    # The square's top right corner sits on the ramp at q = 0.225 V, qb = 0.525 V.
    assert lobes_mv("ramp_and_step") == pytest.approx((225, 225), abs=1.0)


# CLOSED EYES

def test_gain_below_one_has_no_eye():
    done = run(CASES / "shallow")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"hold_snm_mv": 0, "lobe_q0_mv": 0, "lobe_q1_mv": 0}


def test_single_state_is_not_an_eye():
    assert lobes_mv("one_state") == (0, 0)


# SMOOTH CURVES AGAINST A RASTER SEARCH

def logistic(drive, trip, supply):
    return supply / (1 + np.exp((drive - trip) / 0.02))


def largest_square(inside, pitch):
    """Side of the largest square of True cells in a raster, by dynamic programming."""
    side = np.zeros(inside.shape[1] + 1)
    best = 0
    for row in inside:
        previous = side.copy()
        for column, filled in enumerate(row, 1):
            side[column] = min(previous[column], side[column - 1], previous[column - 1]) + 1 if filled else 0
        best = max(best, side.max())
    return best * pitch


def raster_lobes(forward, reverse, supply, pitch=0.002):
    """Largest squares in the eyes of q = 0 and q = 1 of two transfer functions, searched on a raster."""
    centres = np.arange(pitch / 2, supply, pitch)
    q, qb = np.meshgrid(centres, centres, indexing="xy")
    below_forward = qb < forward(q)
    right_of_reverse = q > reverse(qb)
    return (largest_square(below_forward & right_of_reverse, pitch),
            largest_square(~below_forward & ~right_of_reverse, pitch))


@pytest.mark.parametrize("trips", [(0.24, 0.33), (0.33, 0.24)])
def test_smooth_butterfly_matches_raster_search(tmp_path, trips):
    supply = 0.6
    forward_trip, reverse_trip = trips
    write_butterfly(tmp_path, supply, lambda v: logistic(v, forward_trip, supply), lambda v: logistic(v, reverse_trip, supply))
    low, high = snm.lobes(*snm.read_butterfly(tmp_path))

    pitch = 0.002
    expected_low, expected_high = raster_lobes(lambda v: logistic(v, forward_trip, supply),
                                               lambda v: logistic(v, reverse_trip, supply), supply, pitch)

    assert abs(expected_low - expected_high) > 0.02
    assert low == pytest.approx(expected_low, abs=2 * pitch)
    assert high == pytest.approx(expected_high, abs=2 * pitch)


def measured_against_raster(case, pitch):
    folder = CASES / case
    forward = np.loadtxt(folder / snm.FORWARD)
    reverse = np.loadtxt(folder / snm.REVERSE)
    low, high = snm.lobes(*snm.read_butterfly(folder))
    expected = raster_lobes(lambda v: np.interp(v, forward[:, 0], forward[:, 1]),
                            lambda v: np.interp(v, reverse[:, 0], reverse[:, 1]), forward[-1, 0], pitch)
    return (low, high), expected


def test_eye_closing_in_a_rail_corner_by_solver_noise_is_an_eye():
    # A 200-sample run at ss gave this cell: its q = 0 curve ends 0.27 nV above the other at the
    # rail corner, which once made the eye of q = 0 read as open and the SNM as 0.
    pitch = 0.002
    (low, high), (expected_low, expected_high) = measured_against_raster("ss_corner_residue", pitch)
    assert expected_low > 0.2 and expected_high > 0.2
    assert low == pytest.approx(expected_low, abs=2 * pitch)
    assert high == pytest.approx(expected_high, abs=2 * pitch)


# The snm bench of rf_bitcell at tt and 70 C, nominal devices, at array supplies of 0.5 and 0.2 V.
# Its sweeps once ended a step short of these supplies and both lobes read 0.
@pytest.mark.parametrize("case, pitch, least", [("tt_70c_0v5", 0.002, 0.15), ("tt_70c_0v2", 0.0005, 0.04)])
def test_bench_butterfly_at_other_supplies_matches_raster_search(case, pitch, least):
    (low, high), (expected_low, expected_high) = measured_against_raster(case, pitch)
    assert expected_low > least and expected_high > least
    assert low == pytest.approx(expected_low, abs=2 * pitch)
    assert high == pytest.approx(expected_high, abs=2 * pitch)


# BAD INPUT

@pytest.mark.parametrize("case, message", [
    ("missing", "missing"),
    ("empty", "0 points"),
    ("garbled", "not a number"),
    ("three_columns", "two columns"),
    ("rising", "rises by 50.00 mV"),
    ("two_supplies", "not on the supply of 0.6 V"),
    ("one_step_short", "ends at 0.4983333 V, not on the supply of 0.5 V"),
    ("no_supply", "supply.txt: missing"),
    ("garbled_supply", "not a number"),
    ("three_states", "no latch gives"),
])
def test_bad_input_fails(case, message):
    done = run(CASES / case)
    assert done.returncode != 0
    assert message in done.stderr
    assert "hold_snm_mv" not in done.stdout


def test_missing_folder_fails(tmp_path):
    done = run(tmp_path / "nothing")
    assert done.returncode != 0
    assert "missing" in done.stderr
