from dataclasses import dataclass
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
NMOS, PMOS = 0, 1
Q, QB = 0, 1

# DEVICES OF THE LATCH IN SLEEP
# The write access devices sit between a storage node and its bitline, both at ground in sleep,
# with their gates on the wordline, also at ground. The read stack's gate loads qb and carries no current.
DEVICES = ("puq", "pdq", "wrq", "puqb", "pdqb", "wrqb")
KIND = np.array([PMOS, NMOS, NMOS, PMOS, NMOS, NMOS], dtype=np.int64)
NODE = np.array([Q, Q, Q, QB, QB, QB], dtype=np.int64)
GATE = np.array([QB, QB, -1, Q, Q, -1], dtype=np.int64)

HEADER_KEYS = ("temperature_c", "supply_v", "grid_v", "capacitance_f", "noise_factor")
COLUMNS = ("q_v", "qb_v") + tuple(f"{name}_a" for name in DEVICES)


class RateError(Exception):
    pass


def thermal_voltage(temperature_c):
    return BOLTZMANN * (temperature_c + 273.15) / CHARGE


@dataclass
class Cell:
    """The latch's fitted system: forward rates of every device, node capacitances, noise factors."""
    temperature_c: float
    supply_v: float          # supply of the sweep
    first: float             # grid of the sweep, V
    step: float
    size: int
    table: np.ndarray        # ln mu, [device, overdrive, drop], mu in charges/s
    capacitance: np.ndarray  # 2 x 2, F, rows and columns q and qb
    packet: np.ndarray       # noise factor of each device, the charge of one event in q

    @property
    def thermal(self):
        return thermal_voltage(self.temperature_c)

    @property
    def grid(self):
        return self.first + self.step * np.arange(self.size)


# RATE FILES

def write_rates(path, temperature_c, supply_v, grid, capacitance, packet, device_currents):
    """device_currents: [device, qb index, q index] magnitudes of each channel current, A."""
    lines = ["rf_bitcell rates in sleep",
             f"temperature_c {temperature_c:.6g}",
             f"supply_v {supply_v:.9g}",
             f"grid_v {grid[0]:.9g} {grid[1] - grid[0]:.9g} {len(grid)}",
             "capacitance_f " + " ".join(f"{value:.6e}" for value in np.ravel(capacitance)),
             "noise_factor " + " ".join(f"{value:.6g}" for value in packet),
             " ".join(COLUMNS)]
    for j, qb in enumerate(grid):
        for i, q in enumerate(grid):
            lines.append(f"{q:.9g} {qb:.9g} " + " ".join(f"{device_currents[d, j, i]:.9e}" for d in range(len(DEVICES))))
    Path(path).write_text("\n".join(lines) + "\n")


def _numbers(words, count, key, path):
    if len(words) != count:
        raise RateError(f"{path}: {key} needs {count} numbers, found {len(words)}")
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise RateError(f"{path}: {key}: not a number in {' '.join(words)!r}") from None
    if not np.all(np.isfinite(values)):
        raise RateError(f"{path}: {key}: a value is not finite")
    return values


def read_rates(path):
    """The fitted system of a rate file; any fault of the file stops the model."""
    path = Path(path)
    if not path.is_file():
        raise RateError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise RateError(f"{path}: empty")
    header = {}
    body = None
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if words[0] in HEADER_KEYS:
            header[words[0]] = (words[1:], number)
        elif words == list(COLUMNS):
            body = number
            break
        else:
            raise RateError(f"{path}:{number}: unexpected line {line.strip()!r}")
    missing = [key for key in HEADER_KEYS if key not in header]
    if missing or body is None:
        raise RateError(f"{path}: missing {', '.join(missing) or 'column line'}")

    temperature = _numbers(header["temperature_c"][0], 1, "temperature_c", path)[0]
    supply = _numbers(header["supply_v"][0], 1, "supply_v", path)[0]
    first, step, size = _numbers(header["grid_v"][0], 3, "grid_v", path)
    capacitance = np.array(_numbers(header["capacitance_f"][0], 4, "capacitance_f", path)).reshape(2, 2)
    packet = np.array(_numbers(header["noise_factor"][0], len(DEVICES), "noise_factor", path))
    if not -100 < temperature < 200 or supply <= 0 or step <= 0 or size != int(size) or size < 4:
        raise RateError(f"{path}: temperature, supply or grid out of range")
    size = int(size)
    if capacitance[0, 0] <= 0 or capacitance[1, 1] <= 0 or np.linalg.det(capacitance) <= 0:
        raise RateError(f"{path}: the capacitance matrix must have a positive diagonal and determinant")
    if np.any(packet <= 0):
        raise RateError(f"{path}: noise factors must be positive")

    rows = lines[body:]
    if len(rows) != size * size:
        raise RateError(f"{path}: {len(rows)} rows of currents, the grid needs {size * size}")
    data = np.array([_numbers(row.split(), len(COLUMNS), f"line {body + k + 1}", path) for k, row in enumerate(rows)])
    grid = first + step * np.arange(size)
    if not (np.allclose(data[:, 0], np.tile(grid, size), atol=1e-9) and np.allclose(data[:, 1], np.repeat(grid, size), atol=1e-9)):
        raise RateError(f"{path}: the rows do not follow the grid, q fastest")
    if np.min(np.abs(grid)) < 1e-9 or np.min(np.abs(supply - grid)) < 1e-9:
        raise RateError(f"{path}: the grid must straddle 0 V and the supply, where a rate is 0/0")
    currents = data[:, 2:].T.reshape(len(DEVICES), size, size)   # [device, qb index, q index]
    if np.any(currents <= 0):
        device, qb, q = np.argwhere(currents <= 0)[0]
        raise RateError(f"{path}: non-positive current of {DEVICES[device]} at q {grid[q]:.4g} V, qb {grid[qb]:.4g} V")
    return Cell(temperature, supply, first, step, size, log_forward_rates(currents, grid, supply, thermal_voltage(temperature)),
                capacitance, packet)


def log_forward_rates(currents, grid, supply, thermal):
    """ln mu of Eq. 2 on the grid of each device's own overdrive and drop.

    The channel current is mu (1 - exp(-Vds/UT)) in q, so mu follows from the swept
    current at every point of the grid, with no fitted form, into moderate inversion.
    """
    size = len(grid)
    mirror = supply - grid
    if not np.allclose(mirror[::-1], grid, atol=1e-9):
        raise RateError("the grid is not symmetric about half the supply")
    table = np.empty((len(DEVICES), size, size))
    for d in range(len(DEVICES)):
        # as swept: [gate node index, own node index]
        own_first = NODE[d] == Q
        swept = currents[d] if own_first else currents[d].T
        if GATE[d] < 0:
            swept = np.repeat(swept[:1, :], size, axis=0)
        if KIND[d] == PMOS:
            swept = swept[::-1, ::-1]
        drop = grid[np.newaxis, :]
        signed = np.sign(drop) * swept
        table[d] = np.log(signed / (CHARGE * (1.0 - np.exp(-drop / thermal))))
    return table


# SYNTHETIC CELLS (Eqs. 2 and 3 in closed form)

def subthreshold_cell(supply_v, temperature_c, capacitance, threshold_shift=(0, 0, 0, 0, 0, 0), current_scale=1e-9,
                      slope=1.3, dibl=0.05, threshold=0.3, packet=(1, 1, 1, 1, 1, 1), points_per_supply=30, margin=3):
    """A latch of devices that follow Eq. 2 exactly, each with its own threshold shift in V."""
    thermal = thermal_voltage(temperature_c)
    step = supply_v / points_per_supply
    grid = -(margin + 0.5) * step + step * np.arange(points_per_supply + 2 * margin + 2)
    currents = np.empty((len(DEVICES), len(grid), len(grid)))
    q, qb = np.meshgrid(grid, grid)   # [qb index, q index]
    for d in range(len(DEVICES)):
        node_v = q if NODE[d] == Q else qb
        gate_v = np.zeros_like(q) if GATE[d] < 0 else (qb if GATE[d] == QB else q)
        if KIND[d] == PMOS:
            overdrive, drop = supply_v - gate_v, supply_v - node_v
        else:
            overdrive, drop = gate_v, node_v
        forward = current_scale * np.exp(dibl * drop / thermal) * np.exp((overdrive - threshold - threshold_shift[d]) / (slope * thermal))
        currents[d] = np.abs(forward * (1.0 - np.exp(-drop / thermal)))
    table = log_forward_rates(currents, grid, supply_v, thermal)
    return Cell(temperature_c, supply_v, grid[0], step, len(grid), table, np.array(capacitance, dtype=float),
                np.array(packet, dtype=float)), currents, grid
