import numpy as np

from rf16x16 import snm
from rf16x16.retention import _kernels as kernels
from rf16x16.retention.rates import GATE, KIND, NODE, Q, QB

# Small-signal derivative step, well inside one grid step of the rate table
DERIVATIVE_V = 0.1e-3
NEWTON_STEPS = 50


class ModelError(Exception):
    pass


class Latch:
    """Mean currents of the fitted system (Eq. 1 without its noise) at a given supply."""

    def __init__(self, cell, supply):
        self.cell = cell
        self.supply = float(supply)
        self.arguments = (self.supply, cell.table, cell.first, cell.step, cell.size, KIND, NODE, GATE, cell.thermal)

    def currents(self, v):
        return kernels.currents(np.asarray(v, dtype=float), *self.arguments)

    def conductance(self, v):
        """G = -d(current into node)/dV, 2 x 2."""
        v = np.asarray(v, dtype=float)
        result = np.empty((2, 2))
        for column in (Q, QB):
            shift = np.zeros(2)
            shift[column] = DERIVATIVE_V
            result[:, column] = -(self.currents(v + shift) - self.currents(v - shift)) / (2 * DERIVATIVE_V)
        return result

    def hold_state(self, high):
        """The stable state with node `high` (Q or QB) near the supply, by Newton's method from the rails."""
        v = np.zeros(2)
        v[high] = self.supply
        for _ in range(NEWTON_STEPS):
            update = np.linalg.solve(self.conductance(v), self.currents(v))
            v = v + np.clip(update, -0.05, 0.05)
            if np.max(np.abs(update)) < 1e-9:
                break
        else:
            raise ModelError(f"no hold state found at {self.supply:.4g} V")
        if v[high] - v[1 - high] < 0.5 * self.supply:
            raise ModelError(f"the state with node {high} high is not held at {self.supply:.4g} V")
        return v

    def time_constant(self, v):
        """Fastest node time constant, 1 / largest eigenvalue of C^-1 G."""
        rates = np.linalg.eigvals(np.linalg.solve(self.cell.capacitance, self.conductance(v)))
        return 1.0 / np.max(np.abs(rates))

    def quasi_static(self, high, difference):
        """The state that the mean drift reaches with v_high - v_low held at difference."""
        low = 1 - high
        weights = np.linalg.solve(self.cell.capacitance.T, np.ones(2))

        def common_drift(middle):
            v = np.empty(2)
            v[high] = middle + difference / 2
            v[low] = middle - difference / 2
            return weights @ self.currents(v), v

        bottom, top = -0.05 + abs(difference) / 2, self.supply + 0.05 - abs(difference) / 2
        if common_drift(bottom)[0] < 0 or common_drift(top)[0] > 0:
            raise ModelError(f"no quasi-static point at a difference of {difference * 1e3:.1f} mV")
        for _ in range(60):
            middle = 0.5 * (bottom + top)
            if common_drift(middle)[0] > 0:
                bottom = middle
            else:
                top = middle
        return common_drift(0.5 * (bottom + top))[1]

    def butterfly(self, points):
        """Both transfer curves, each node forced from 0 V to the supply, as snm takes them."""
        drive = np.linspace(0.0, self.supply, points)
        forward = kernels.transfer(Q, drive, *self.arguments)
        reverse = kernels.transfer(QB, drive, *self.arguments)
        return snm.check_curve(drive, forward, self.supply, "model q"), snm.check_curve(drive, reverse, self.supply, "model qb")

    # NOISE AT THE HOLD STATE

    def noise_density(self, v):
        return kernels.noise_density(np.asarray(v, dtype=float), *self.arguments, self.cell.packet)

    def node_spectrum(self, v, frequencies):
        """One-sided voltage noise density of q and qb, V^2/Hz, from the linearized Eq. 1."""
        conductance = self.conductance(v)
        sources = np.diag(self.noise_density(v))
        spectrum = np.empty((len(frequencies), 2))
        for k, frequency in enumerate(frequencies):
            transfer = np.linalg.inv(conductance + 2j * np.pi * frequency * self.cell.capacitance)
            spectrum[k] = np.real(np.diag(transfer @ sources @ transfer.conj().T))
        return spectrum

    def node_variance(self, v):
        """Stationary variance of q and qb, V^2, from the Lyapunov equation of the linearized Eq. 1."""
        inverse = np.linalg.inv(self.cell.capacitance)
        drift = -inverse @ self.conductance(v)
        diffusion = inverse @ np.diag(self.noise_density(v) / 2) @ inverse.T
        identity = np.eye(2)
        operator = np.kron(identity, drift) + np.kron(drift, identity)
        covariance = np.linalg.solve(operator, -diffusion.reshape(-1)).reshape(2, 2)
        return np.diag(covariance)


def corner_frequency(frequencies, density):
    """Where a node's noise density falls to half its value at the lowest frequency, log-interpolated."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequencies) < 3 or np.any(np.diff(frequencies) <= 0) or np.any(density <= 0):
        raise ModelError("a noise spectrum needs rising frequencies and positive densities")
    half = density[0] / 2
    below = np.nonzero(density <= half)[0]
    if len(below) == 0 or below[0] == 0:
        raise ModelError("the noise density never falls to half its low-frequency value")
    k = below[0]
    position = (np.log(density[k - 1]) - np.log(half)) / (np.log(density[k - 1]) - np.log(density[k]))
    return float(np.exp(np.log(frequencies[k - 1]) + position * (np.log(frequencies[k]) - np.log(frequencies[k - 1]))))


def band_rms(frequencies, density, upper):
    """rms of a one-sided density from the first frequency to upper, log-log between points."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if not frequencies[0] < upper <= frequencies[-1]:
        raise ModelError(f"the band's top of {upper:.3g} Hz lies outside the spectrum")
    inside = frequencies < upper
    top = np.exp(np.interp(np.log(upper), np.log(frequencies), np.log(density)))
    f = np.append(frequencies[inside], upper)
    s = np.append(density[inside], top)
    # S f is the density per unit of ln f
    return float(np.sqrt(np.trapezoid(s * f, np.log(f))))


# DATA-RETENTION VOLTAGE

def bistable(curves):
    """Two stable states: both eyes of the butterfly open."""
    return min(snm.lobes(*curves)) > 0


def bisect_supply(holds, low, high, resolution):
    """Lowest supply at which holds(supply) is true, between a failing low and a holding high.

    The search halves the bracket a fixed number of times, enough to narrow it to the resolution.
    """
    if holds(low):
        raise ModelError(f"the cell still holds two states at {low * 1e3:.0f} mV")
    if not holds(high):
        raise ModelError(f"the cell holds no two states at {high * 1e3:.0f} mV")
    for _ in range(int(np.ceil(np.log2((high - low) / resolution)))):
        middle = 0.5 * (low + high)
        if holds(middle):
            high = middle
        else:
            low = middle
    return high


def model_drv(cell, low, high, resolution, points):
    return bisect_supply(lambda supply: bistable(Latch(cell, supply).butterfly(points)), low, high, resolution)
