import math
from pathlib import Path

import numpy as np

from rf16x16 import snm
from rf16x16.retention import rates
from rf16x16.retention.ngspice import Session, SpiceError

# Instances of the kit's devices inside rf_bitcell, in the order of rates.DEVICES
INSTANCES = ("xpuq.nsg13_lv_pmos", "xpdq.nsg13_lv_nmos", "xwrq.nsg13_lv_nmos",
             "xpuqb.nsg13_lv_pmos", "xpdqb.nsg13_lv_nmos", "xwrqb.nsg13_lv_nmos")
FORCED, FREE = 1e-3, 1e15
# Free nodes settle to a nanovolt, so that a butterfly meets the rails well inside snm's crossing
# tolerance of a microvolt. The rate sweep forces both nodes and keeps ngspice's defaults.
PRECISE = "option reltol=1e-5 vntol=1e-9 abstol=1e-16"
DEFAULT = "option reltol=1e-3 vntol=1e-6 abstol=1e-12"
RAIL_SLACK_V = 10e-6
GRID_STEP_V = 0.015
GRID_MARGIN = 2              # grid points beyond each rail
CAPACITANCE_HZ = 1e6
NOISE_SWEEP = "dec 20 1e3 1e13"
BUTTERFLY_POINTS = 150


def write_deck(path, header, netlist, supply):
    """The cell in sleep: wordlines, bitlines and rbl at ground, q and qb reached through forcing resistors.

    SPARSE, since KLU breaks .noise. The nodeset starts every free operating point in the state q = 1.
    """
    Path(path).write_text(f"""rf_bitcell retention runs
.include {header}
.include {netlist}
.option sparse
.nodeset v(q)={supply} v(qb)=0
xcell 0 0 0 0 0 q qb vdda 0 rf_bitcell
vsupply vdda 0 {supply}
vforceq forceq 0 {supply} ac 0
vforceqb forceqb 0 0 ac 0
rforceq forceq q {FREE}
rforceqb forceqb qb {FREE}
.end
""")


def rate_grid(supply):
    """Node voltages of the rate sweep: a whole number of steps to the supply, offset by half a step,
    so that no device of the latch sits at Vds = 0, where its forward rate is 0/0."""
    intervals = max(4, int(round(supply / GRID_STEP_V)))
    step = supply / intervals
    return -(GRID_MARGIN + 0.5) * step + step * np.arange(intervals + 2 * GRID_MARGIN + 2)


class CellRuns:
    def __init__(self, folder, header, netlist, supply, temperature_c):
        self.folder = Path(folder)
        self.supply = float(supply)
        self.temperature_c = float(temperature_c)
        deck = self.folder / "retention.sp"
        write_deck(deck, header, netlist, self.supply)
        self.spice = Session(deck, log=self.folder / "ngspice.log")
        self.spice.command("save all " + " ".join(f"@n.xcell.{name}[ids]" for name in INSTANCES))

    def force(self, q=None, qb=None):
        """Force a node to a voltage, or leave it free with None."""
        for node, value in (("q", q), ("qb", qb)):
            if value is None:
                self.spice.command(f"alter rforce{node} = {FREE}")
            else:
                self.spice.command(f"alter rforce{node} = {FORCED}")
                self.spice.command(f"alter vforce{node} dc = {value}")

    def hold_state(self):
        self.spice.command(PRECISE)
        self.spice.command(f"alter vsupply dc = {self.supply}")
        self.force(None, None)
        self.spice.command("op")
        state = np.array([self.spice.vector("v(q)")[0], self.spice.vector("v(qb)")[0]])
        if state[0] - state[1] < 0.5 * self.supply:
            raise SpiceError(f"the cell does not hold q = 1 at {self.supply} V: q {state[0]:.4f} V, qb {state[1]:.4f} V")
        return state

    def device_currents(self, grid):
        """Channel current magnitude of each device over the grid of q and qb, [device, qb index, q index]."""
        self.spice.command(DEFAULT)
        self.spice.command(f"alter vsupply dc = {self.supply}")
        self.force(0.0, 0.0)
        step = grid[1] - grid[0]
        self.spice.command(f"dc vforceq {grid[0]} {grid[-1] + step / 2} {step} vforceqb {grid[0]} {grid[-1] + step / 2} {step}")
        size = len(grid)
        result = np.empty((len(INSTANCES), size, size))
        for d, name in enumerate(INSTANCES):
            values = self.spice.vector(f"@n.xcell.{name}[ids]")
            if len(values) != size * size:
                raise SpiceError(f"the rate sweep gave {len(values)} points of {name}, not {size * size}")
            result[d] = np.abs(values).reshape(size, size)
        return result

    def capacitance(self, state):
        """C = Im(Y) / (2 pi f) of the two forced nodes at the hold state, F."""
        self.force(*state)
        matrix = np.empty((2, 2))
        for column, node in enumerate(("q", "qb")):
            other = "qb" if node == "q" else "q"
            self.spice.command(f"alter vforce{node} ac = 1")
            self.spice.command(f"alter vforce{other} ac = 0")
            self.spice.command(f"ac lin 1 {CAPACITANCE_HZ} {CAPACITANCE_HZ}")
            for row, name in enumerate(("q", "qb")):
                # the source's current flows into its own + terminal, out of the node
                matrix[row, column] = -self.spice.vector(f"i(vforce{name})")[0].imag / (2 * math.pi * CAPACITANCE_HZ)
        self.spice.command("alter vforceq ac = 0")
        self.spice.command("alter vforceqb ac = 0")
        return matrix

    def noise_factors(self):
        """PSP's thermal-noise factor of each device; the kit sets 1.85 on its PMOS."""
        factors = []
        for d, name in enumerate(INSTANCES):
            self.spice.command(f"let fnt{d} = @n.xcell.{name}[lp_fnt]")
            factors.append(float(self.spice.vector(f"fnt{d}")[0]))
        return np.array(factors)

    def noise(self, node):
        """ngspice .noise of a free node at the hold state: frequencies and density, V^2/Hz."""
        self.spice.command(PRECISE)
        self.force(None, None)
        self.spice.command("alter vforceq ac = 1")
        self.spice.command(f"noise v({node}) vforceq {NOISE_SWEEP}")
        self.spice.command("alter vforceq ac = 0")
        total_plot = self.spice.plot()
        if not total_plot.startswith("noise"):
            raise SpiceError(f"the noise analysis left plot {total_plot}")
        spectrum_plot = f"noise{int(total_plot[5:]) - 1}"
        frequencies = self.spice.vector(f"{spectrum_plot}.frequency").real
        density = self.spice.vector(f"{spectrum_plot}.onoise_spectrum").real ** 2
        return frequencies, density

    def butterfly(self, supply, points=BUTTERFLY_POINTS):
        """The DC butterfly at an array supply, each node forced from 0 V to the supply."""
        self.spice.command(PRECISE)
        self.spice.command(f"alter vsupply dc = {supply}")
        step = supply / (points - 1)
        drive = np.linspace(0.0, supply, points)
        curves = []
        for forced, free in (("q", "qb"), ("qb", "q")):
            self.force(**{forced: 0.0, free: None})
            self.spice.command(f"dc vforce{forced} 0 {supply + step / 2} {step}")
            response = self.spice.vector(f"v({free})")
            swept = self.spice.vector(f"v({forced})")
            if len(response) != points or np.max(np.abs(swept - drive)) > 1e-6:
                raise SpiceError(f"the butterfly sweep of {forced} at {supply:.4f} V did not follow its grid")
            # A free node settles up to a few microvolts past a rail (1.5 uV above a 0.4 V supply at 0 C),
            # which snm would read as a gap between the curves at a stable state; the rails bound it.
            bounded = np.clip(response, 0.0, supply)
            if np.max(np.abs(response - bounded)) < RAIL_SLACK_V:
                response = bounded
            curves.append(snm.check_curve(drive, response, supply, f"butterfly {forced} at {supply:.4f} V"))
        self.spice.command(f"alter vsupply dc = {self.supply}")
        return tuple(curves)

    def fitted_cell(self, rate_file):
        """Sweeps the rates, writes them with the capacitances and noise factors, and reads them back."""
        state = self.hold_state()
        grid = rate_grid(self.supply)
        currents = self.device_currents(grid)
        capacitance = self.capacitance(state)
        factors = self.noise_factors()
        rates.write_rates(rate_file, self.temperature_c, self.supply, grid, capacitance, factors, currents)
        return rates.read_rates(rate_file), state
