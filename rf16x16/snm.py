import sys
from pathlib import Path

import numpy as np

FORWARD = "transfer_q.txt"
REVERSE = "transfer_qb.txt"
SUPPLY = "supply.txt"

# Both sweeps must end on the supply. The bench's step divides the supply to the microvolt, so
# anything further off is a sweep that stopped short (the lobe of the missing corner reads 0).
SUPPLY_MATCH_V = 1e-6

# A transfer curve may rise by solver noise, far below a millivolt, and no more.
RISE_LIMIT_V = 2e-3
# Where a curve's ends meet the supply rails the distance between the curves
# changes sign within a fraction of a millivolt; runs smaller than this are not eyes.
EYE_FLOOR_V = 0.5e-3
# At a stable state the two curves meet in a rail corner to within solver noise, so a
# side smaller than this is a crossing, whatever its sign.
CROSSING_V = 1e-6


class CurveError(Exception):
    pass


def read_supply(path):
    """The supply of the butterfly, one positive number in volts, as the bench wrote it."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path}: missing")
    words = path.read_text().split()
    if len(words) != 1:
        raise CurveError(f"{path}: expected one number, found {len(words)} words")
    try:
        supply = float(words[0])
    except ValueError:
        raise CurveError(f"{path}: not a number: {words[0]!r}") from None
    if not np.isfinite(supply) or supply <= 0:
        raise CurveError(f"{path}: the supply must be a positive number, not {supply:g}")
    return supply


def read_curve(path, supply):
    """Swept input and monotonic output of one wrdata file of two columns, swept from 0 V to the supply."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 2:
            raise CurveError(f"{path}:{number}: expected two columns, found {len(words)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise CurveError(f"{path}:{number}: not a number: {line.strip()!r}") from None
    if len(rows) < 3:
        raise CurveError(f"{path}: {len(rows)} points, a sweep needs at least 3")
    table = np.array(rows)
    return check_curve(table[:, 0], table[:, 1], supply, path)


def check_curve(drive, response, supply, name):
    """A transfer curve swept from 0 V to the supply, with its output made monotonic."""
    drive = np.asarray(drive, dtype=float)
    response = np.asarray(response, dtype=float)
    if len(drive) < 3 or len(response) != len(drive):
        raise CurveError(f"{name}: {len(drive)} points, a sweep needs at least 3")
    if not (np.all(np.isfinite(drive)) and np.all(np.isfinite(response))):
        raise CurveError(f"{name}: holds a value that is not finite")
    if drive[0] != 0 or np.any(np.diff(drive) <= 0):
        raise CurveError(f"{name}: the input must be swept upwards from 0 V")
    if abs(drive[-1] - supply) > SUPPLY_MATCH_V:
        raise CurveError(f"{name}: the sweep ends at {drive[-1]:.7g} V, not on the supply of {supply:g} V")
    if response.min() < -RISE_LIMIT_V or response.max() > supply + RISE_LIMIT_V:
        raise CurveError(f"{name}: the output leaves the range 0 to {supply:g} V")
    rise = np.max(response - np.minimum.accumulate(response))
    if rise > RISE_LIMIT_V:
        raise CurveError(f"{name}: the output rises by {rise * 1e3:.2f} mV, where an inverter only falls")
    return drive, np.minimum.accumulate(response)


def read_butterfly(folder):
    """Both transfer curves of a run folder, each checked against the supply that the bench wrote."""
    folder = Path(folder)
    supply = read_supply(folder / SUPPLY)
    return read_curve(folder / FORWARD, supply), read_curve(folder / REVERSE, supply)


def distance(forward, reverse):
    """Diagonal q - qb of the sample lines, and the side of the square on each.

    A square fits in the eye of q = 0 when its lower left corner lies on the
    reverse curve and its upper right corner on the forward curve, so along each
    line q - qb = c the side is the q of the forward curve less that of the
    reverse one. It is positive in the eye of q = 0 and negative in that of q = 1.
    """
    q_forward, qb_forward = forward
    qb_reverse, q_reverse = reverse
    if abs(q_forward[-1] - qb_reverse[-1]) > 1e-6:
        raise CurveError(f"the sweeps end at {q_forward[-1]:g} V and {qb_reverse[-1]:g} V, not at one supply")

    # c rises along the forward curve and falls along the reverse one
    c_forward = q_forward - qb_forward
    c_reverse = (q_reverse - qb_reverse)[::-1]
    q_on_reverse = q_reverse[::-1]

    low = max(c_forward[0], c_reverse[0])
    high = min(c_forward[-1], c_reverse[-1])
    grid = np.union1d(c_forward, c_reverse)
    grid = grid[(grid >= low) & (grid <= high)]
    return grid, np.interp(grid, c_forward, q_forward) - np.interp(grid, c_reverse, q_on_reverse)


def eyes(sides):
    """Closed sign runs of the square side, each as [sign, largest side].

    A run is an eye only where a crossing bounds it on both sides, so a run that
    reaches either end of the sweep is open and left out, as is corner residue.
    """
    runs = []
    current = None
    for index, side in enumerate(sides):
        sign = int(np.sign(side)) if abs(side) > CROSSING_V else 0
        if current and current["sign"] == sign:
            current["peak"] = max(current["peak"], abs(side))
            current["last"] = index
            continue
        if current:
            runs.append(current)
        current = {"sign": sign, "peak": abs(side), "first": index, "last": index} if sign else None
    if current:
        runs.append(current)

    closed = []
    for run in runs:
        if run["first"] == 0 or run["last"] == len(sides) - 1 or run["peak"] < EYE_FLOOR_V:
            continue
        if closed and closed[-1][0] == run["sign"]:
            closed[-1][1] = max(closed[-1][1], run["peak"])
        else:
            closed.append([run["sign"], run["peak"]])
    return closed


def lobes(forward, reverse):
    """Largest squares in the eyes of q = 0 and q = 1, in volts; a closed eye gives 0."""
    _, sides = distance(forward, reverse)
    runs = eyes(sides)
    signs = [sign for sign, _ in runs]
    if signs not in ([], [1], [-1], [1, -1]):
        raise CurveError(f"the curves cross in an order that no latch gives (eye signs {signs})")
    low_lobe = next((peak for sign, peak in runs if sign > 0), 0.0)
    high_lobe = next((peak for sign, peak in runs if sign < 0), 0.0)
    return float(low_lobe), float(high_lobe)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m rf16x16.snm RUN_FOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[1])
    try:
        low_lobe, high_lobe = lobes(*read_butterfly(folder))
    except CurveError as error:
        print(f"rf16x16.snm: {error}", file=sys.stderr)
        return 1
    print(f"hold_snm_mv = {min(low_lobe, high_lobe) * 1e3:.3f}")
    print(f"lobe_q0_mv = {low_lobe * 1e3:.3f}")
    print(f"lobe_q1_mv = {high_lobe * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
