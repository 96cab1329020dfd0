import math
from dataclasses import dataclass, field
from statistics import NormalDist

import numpy as np

from rf16x16.retention import _kernels as kernels
from rf16x16.retention.rates import GATE, KIND, NODE, Q

SECONDS_PER_YEAR = 365.25 * 86400
# Euler steps over the fastest node time constant; the variance of that node then reads about
# 2.5 percent low, that of the slower node, which sets the escape, under 1 percent.
STEPS_PER_TIME_CONSTANT = 20
# The array's 10th percentile is the cell's quantile at 1 - 0.9^(1/256).
ARRAY_BITS = 256
ARRAY_QUANTILE = 1 - 0.9 ** (1 / ARRAY_BITS)
CELL_QUANTILE = 0.1
CONFIDENCE = 0.05


@dataclass
class Settings:
    decrement_v: float = 0.010
    budget: int = 100            # loop exits a stage may take before it is censored
    walks: int = 1
    steps_per_exit: int = 2000   # step limit of a stage, per exit of its budget
    first_stage_steps: int = 1_000_000
    stop_years: float = 1e6      # the walk ends once the 256-bit figure passes this


@dataclass
class Stage:
    attempts: int                # attempts from the checkpoint, pooled over walks
    crossings: int
    walked: float                # time walked in the stage, all attempts

    @property
    def censored(self):
        return self.crossings == 0


@dataclass
class Result:
    high: int
    mean_s: float
    cell_p10_s: float
    array_p10_s: float
    censored_stages: int         # censored stages of the chain that sets the figures
    stages: int                  # levels reached or attempted
    levels: int                  # levels from the hold state to the flip
    samples: list = field(default_factory=list)

    @property
    def bound(self):
        """The figures are lower bounds where a stage of their chain was censored, or where the
        walk stopped short of the flip, since the stages left out only add time."""
        return self.censored_stages > 0 or self.stages < self.levels


def censored_probability(attempts, censored_stages, confidence=CONFIDENCE):
    """Bound on a stage's crossing probability after attempts with no crossing, such that
    all censored_stages bounds of a chain hold together at 1 - confidence."""
    return -math.log(confidence / censored_stages) / attempts


def next_level_time(previous, exits, walked):
    """Eq. 4, t[n] = (M[n] + 1) t[n-1] + b[n], with b[n] the time walked in stage n.

    A loop exit is a return to the hold level, from where the process needs t[n-1] again.
    """
    return (exits + 1) * previous + walked


def chain(stages, previous):
    """Chains pooled stages from the time of the last level reached.

    A censored stage takes its bound on p for M + 1 = 1/p and no walked time, so the chain
    is a lower bound wherever a stage is censored. The first stage has no loop exits: censored,
    its rate of crossing is bounded the same way by the time walked.
    """
    censored = sum(stage.censored for stage in stages)
    for stage in stages:
        if stage.censored and stage.attempts == 0:
            previous = stage.walked / -math.log(CONFIDENCE / censored)
            continue
        if stage.censored:
            exits = max(0.0, 1.0 / censored_probability(stage.attempts, censored) - 1.0)
            walked = 0.0
        else:
            exits = stage.attempts / stage.crossings - 1.0
            walked = stage.walked / stage.crossings
        previous = next_level_time(previous, exits, walked)
    return previous


def array_quantile(mean_s, samples=None, quantile=ARRAY_QUANTILE):
    """The cell's time to error at a quantile: the exponential law of a rare escape on the mean,
    or, given two or more walks that each reached the flip, the smaller of that and the log-normal
    fitted to their own times.

    The log-normal is never taken alone. Each walk's time is a product of one-draw loop-exit counts
    (Eq. 4), whose spread follows the decrement and the budget as well as the cell.
    """
    if not (math.isfinite(mean_s) and mean_s > 0):
        raise ValueError(f"the mean time to error must be positive and finite, not {mean_s}")
    exponential = -math.log(1 - quantile) * mean_s
    if samples is None or len(samples) < 2:
        return exponential
    samples = np.asarray(samples, dtype=float)
    if not np.all(np.isfinite(samples) & (samples > 0)):
        raise ValueError("every walk's time to error must be positive and finite")
    logs = np.log(samples)
    lognormal = math.exp(logs.mean() + logs.std(ddof=1) * NormalDist().inv_cdf(quantile))
    return min(exponential, lognormal)


class Walker:
    """Walks of one stored state of a latch: node `high` starts at the supply and falls."""

    def __init__(self, latch, high, settings, seed):
        self.latch = latch
        self.high = high
        self.settings = settings
        self.seed = seed
        self.sense = 1.0 if high == Q else -1.0
        self.hold = latch.hold_state(high)
        self.dt = latch.time_constant(self.hold) / STEPS_PER_TIME_CONSTANT
        cell = latch.cell
        self.arguments = (latch.supply, cell.table, cell.first, cell.step, cell.size, KIND, NODE, GATE,
                          cell.thermal, cell.packet, np.linalg.inv(cell.capacitance))
        self.top = self.difference(self.hold)
        self.flip = -self.top / 2
        self.levels = [self.top - n * settings.decrement_v for n in range(1, int(np.ceil((self.top - self.flip) / settings.decrement_v)) + 1)]
        self.steps = 0

    def difference(self, v):
        return self.sense * (v[0] - v[1])

    def stage_seed(self, walk, stage):
        return int(np.random.SeedSequence([self.seed, self.high, walk, stage]).generate_state(1)[0] & 0x7FFFFFFF)

    def attempt(self, start, level, ceiling, seed, budget=None, step_limit=None):
        """One stage from a checkpoint: (crossed, exits, time walked, end state)."""
        budget = budget or self.settings.budget
        step_limit = step_limit or budget * self.settings.steps_per_exit
        crossed, exits, last, exited, v1, v2, steps = kernels.stage(
            np.array(start, dtype=float), self.sense, level, ceiling, budget, step_limit, self.dt, *self.arguments, seed)
        self.steps += int(steps)
        return bool(crossed), int(exits), last + exited, np.array([v1, v2])

    def ceiling(self, n):
        """Loop exit of stage n: back at the hold level. The first stage has none.

        The paper exits above level n-2. Charged with t[n-1] for its return, as Eq. 4 does,
        that overstated the mean 28 times against direct runs; charged with t[n-1] - t[n-2],
        it gave 0.6 to 0.75 of it, because the common mode remembers the way the walk came.
        """
        return math.inf if n == 1 else self.top

    def direct(self, walk):
        """Time from the hold state to the flip with no checkpoint, or None within the step limit."""
        crossed, _, walked, _ = self.attempt(self.hold, self.flip, math.inf, self.stage_seed(walk, 0), budget=1,
                                             step_limit=self.settings.budget * self.settings.steps_per_exit * len(self.levels))
        return walked if crossed else None

    def one_walk(self, walk, last):
        """Stages 1 to last from the hold state: times of the levels reached (t[0] = 0), the
        stage records as (attempts, crossings, time walked), and the censored stage or None."""
        start, times, records = self.hold, [0.0], []
        for n in range(1, last + 1):
            limit = self.settings.first_stage_steps if n == 1 else None
            crossed, exits, walked, end = self.attempt(start, self.levels[n - 1], self.ceiling(n), self.stage_seed(walk, n),
                                                       step_limit=limit)
            records.append((exits + int(crossed), int(crossed), walked))
            if not crossed:
                return times, records, n
            times.append(next_level_time(times[-1], exits, walked))
            start = end
        return times, records, None

    def run(self):
        settings = self.settings
        last = len(self.levels)
        walks = []
        censored_at = None
        for walk in range(settings.walks):
            times, records, censored = self.one_walk(walk, last if censored_at is None else censored_at - 1)
            walks.append((times, records, censored))
            if censored is not None and (censored_at is None or censored < censored_at):
                censored_at = censored

        if censored_at is None:
            # The mean chains the stages pooled over the walks; each walk's own chain is one sample
            # of the time to error, for the log-normal.
            samples = [times[-1] for times, _, _ in walks]
            stages = [Stage(*np.sum([records[n] for _, records, _ in walks], axis=0)) for n in range(last)]
            mean = chain(stages, 0.0)
            return Result(self.high, mean, array_quantile(mean, samples, CELL_QUANTILE), array_quantile(mean, samples),
                          0, last, last, samples)

        # Every walk reached the level before the censored stage, and their mean times start the
        # chain. The censored stage pools the attempts of every walk that made it.
        previous = float(np.mean([times[censored_at - 1] for times, _, _ in walks]))
        pooled = [records[censored_at - 1] for _, records, _ in walks if len(records) >= censored_at]
        stages = [Stage(sum(r[0] for r in pooled), sum(r[1] for r in pooled), sum(r[2] for r in pooled))]

        # One walk continues, from the quasi-static point of each censored level.
        start = self.latch.quasi_static(self.high, self.levels[censored_at - 1])
        n = censored_at
        mean = chain(stages, previous)
        while n < last and -math.log(1 - ARRAY_QUANTILE) * mean / SECONDS_PER_YEAR < settings.stop_years:
            n += 1
            crossed, exits, walked, end = self.attempt(start, self.levels[n - 1], self.ceiling(n), self.stage_seed(settings.walks, n))
            stages.append(Stage(exits + int(crossed), int(crossed), walked))
            start = end if crossed else self.latch.quasi_static(self.high, self.levels[n - 1])
            mean = chain(stages, previous)
        # Another walk may have crossed the stage that censored this one, so the pooled stage can
        # hold crossings, and the chain is then an estimate wherever it reached the flip.
        return Result(self.high, mean, array_quantile(mean, quantile=CELL_QUANTILE), array_quantile(mean),
                      sum(stage.censored for stage in stages), n, last)
