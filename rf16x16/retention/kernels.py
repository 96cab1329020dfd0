import sys
from pathlib import Path

import numpy as np
from numba import njit
from numba.pycc import CC

CHARGE = 1.602176634e-19
NMOS = 0
PMOS = 1

cc = CC("_kernels")
cc.output_dir = str(Path(__file__).resolve().parent)
cc.verbose = False
# Portable code, never tuned to the build host.
cc.target_cpu = "generic"


# RATES (Eqs. 2 and 3)

@njit
def log_forward_rate(table, device, first, step, size, gate, drop):
    """ln mu of one device, bilinear on the swept grid and linear beyond its edges."""
    u = (gate - first) / step
    w = (drop - first) / step
    i = min(max(int(np.floor(u)), 0), size - 2)
    j = min(max(int(np.floor(w)), 0), size - 2)
    fu = u - i
    fw = w - j
    return ((1.0 - fu) * (1.0 - fw) * table[device, i, j] + fu * (1.0 - fw) * table[device, i + 1, j]
            + (1.0 - fu) * fw * table[device, i, j + 1] + fu * fw * table[device, i + 1, j + 1])


@njit
def flows(v, supply, table, first, step, size, kind, node, gate, thermal, rate_in, rate_out):
    """Charges a second into and out of each device's node.

    mu is the flow down the device's own drop (supply to node for a pull-up, node to
    ground otherwise), lambda = mu exp(-Vds/UT) the flow against it.
    """
    for d in range(kind.size):
        gate_v = 0.0 if gate[d] < 0 else v[gate[d]]
        node_v = v[node[d]]
        if kind[d] == PMOS:
            overdrive = supply - gate_v
            drop = supply - node_v
        else:
            overdrive = gate_v
            drop = node_v
        mu = np.exp(log_forward_rate(table, d, first, step, size, overdrive, drop))
        lam = mu * np.exp(-drop / thermal)
        if kind[d] == PMOS:
            rate_in[d] = mu
            rate_out[d] = lam
        else:
            rate_in[d] = lam
            rate_out[d] = mu


@njit
def mean_currents(v, supply, table, first, step, size, kind, node, gate, thermal):
    rate_in = np.empty(kind.size)
    rate_out = np.empty(kind.size)
    flows(v, supply, table, first, step, size, kind, node, gate, thermal, rate_in, rate_out)
    total = np.zeros(2)
    for d in range(kind.size):
        total[node[d]] += CHARGE * (rate_in[d] - rate_out[d])
    return total


@cc.export("currents", "f8[:](f8[:], f8, f8[:,:,:], f8, f8, i8, i8[:], i8[:], i8[:], f8)")
def currents(v, supply, table, first, step, size, kind, node, gate, thermal):
    """Mean current into q and qb, in A."""
    return mean_currents(v, supply, table, first, step, size, kind, node, gate, thermal)


@cc.export("noise_density", "f8[:](f8[:], f8, f8[:,:,:], f8, f8, i8, i8[:], i8[:], i8[:], f8, f8[:])")
def noise_density(v, supply, table, first, step, size, kind, node, gate, thermal, packet):
    """One-sided current noise density into q and qb, 2 q^2 F (mu + lambda), in A^2/Hz."""
    rate_in = np.empty(kind.size)
    rate_out = np.empty(kind.size)
    flows(v, supply, table, first, step, size, kind, node, gate, thermal, rate_in, rate_out)
    total = np.zeros(2)
    for d in range(kind.size):
        total[node[d]] += 2.0 * CHARGE * CHARGE * packet[d] * (rate_in[d] + rate_out[d])
    return total


# THE WALK (Eq. 1 in stochastic form)

@cc.export("stage", "f8[:](f8[:], f8, f8, f8, i8, i8, f8, f8, f8[:,:,:], f8, f8, i8, i8[:], i8[:], i8[:], f8, f8[:], f8[:,:], i8)")
def stage(start, sense, target, ceiling, budget, step_limit, dt, supply, table, first, step, size,
          kind, node, gate, thermal, packet, inverse_cap, seed):
    """Walks from a checkpoint until sense * (v1 - v2) falls to target.

    Rising above ceiling is a loop exit, which returns the state to the checkpoint. Returns
    [crossed, exits, time of the last attempt, time of the exited attempts, v1, v2, steps].
    The stage gives up, uncrossed, after budget exits or step_limit steps.
    """
    np.random.seed(seed)
    rate_in = np.empty(kind.size)
    rate_out = np.empty(kind.size)
    v = start.copy()
    exits = 0
    elapsed = 0.0
    exited = 0.0
    steps = 0
    while steps < step_limit:
        flows(v, supply, table, first, step, size, kind, node, gate, thermal, rate_in, rate_out)
        charge = np.zeros(2)
        for d in range(kind.size):
            arrived = np.random.poisson(rate_in[d] * dt / packet[d])
            left = np.random.poisson(rate_out[d] * dt / packet[d])
            charge[node[d]] += (arrived - left) * packet[d] * CHARGE
        v[0] += inverse_cap[0, 0] * charge[0] + inverse_cap[0, 1] * charge[1]
        v[1] += inverse_cap[1, 0] * charge[0] + inverse_cap[1, 1] * charge[1]
        elapsed += dt
        steps += 1

        difference = sense * (v[0] - v[1])
        if difference <= target:
            return np.array([1.0, exits, elapsed, exited, v[0], v[1], steps])
        if difference > ceiling:
            exits += 1
            exited += elapsed
            elapsed = 0.0
            if exits >= budget:
                break
            v[0] = start[0]
            v[1] = start[1]
    return np.array([0.0, exits, elapsed, exited, v[0], v[1], steps])


# TRANSFER CURVES OF THE FITTED SYSTEM

@cc.export("transfer", "f8[:](i8, f8[:], f8, f8[:,:,:], f8, f8, i8, i8[:], i8[:], i8[:], f8)")
def transfer(forced, drive, supply, table, first, step, size, kind, node, gate, thermal):
    """The free node's voltage at zero mean current, for each forced voltage of the other node."""
    free = 1 - forced
    response = np.empty(drive.size)
    v = np.zeros(2)
    for k in range(drive.size):
        v[forced] = drive[k]
        low = -0.05
        high = supply + 0.05
        for _ in range(60):
            v[free] = 0.5 * (low + high)
            if mean_currents(v, supply, table, first, step, size, kind, node, gate, thermal)[free] > 0.0:
                low = v[free]
            else:
                high = v[free]
        response[k] = 0.5 * (low + high)
    return response


if __name__ == "__main__":
    cc.compile()
    sys.exit(0)
