import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import make_benches as benches  # noqa: E402

VDD = 1.2
NUMBER = r"[-+]?\d+\.?\d*(?:e[-+]?\d+)?"


def simulate(folder, sources, control):
    """Runs a deck of plain sources through a measurement block; returns the printed figures and the log."""
    deck = folder / "deck.sp"
    deck.write_text("measurement test\n" + "\n".join(sources) + "\n" + control + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=120,
                          env={"PATH": "/usr/local/bin:/usr/bin:/bin", "HOME": str(folder)})
    log = done.stdout + done.stderr
    return {name.lower(): float(value) for name, value in re.findall(rf"(?m)^(\w+) = ({NUMBER})\s*$", log)}, log


def word_source(bit, steps):
    """dout bit as a PWL of (ns, word) steps with 100 ps ramps."""
    points, level = [f"0 {VDD * ((steps[0][1] >> bit) & 1)}"], (steps[0][1] >> bit) & 1
    for time, word in steps[1:]:
        new = (word >> bit) & 1
        if new != level:
            points += [f"{time}n {VDD * level}", f"{time + 0.1}n {VDD * new}"]
            level = new
    return f"vdout{bit} dout{bit} 0 pwl({' '.join(points)})"


# ERROR COUNT

def checks_bench(checks):
    bench = benches.Bench("test", [benches.Request() for _ in range(4)], checks=checks)
    return benches.error_count(bench)


FIRST, SECOND = 0x00FF, 0xA5A5
CHECKS = [(1, FIRST, "first"), (2, SECOND, "second")]   # read at 17.6 and 25.6 ns
STEPS = [(0, FIRST), (21.0, SECOND)]


def outputs(steps, stuck=None):
    lines = [f"vvdd vdd 0 {VDD}"]
    for bit in range(benches.BITS):
        lines.append(f"vdout{bit} dout{bit} 0 {stuck}" if stuck is not None else word_source(bit, steps))
    return lines


def test_right_words_count_no_error(tmp_path):
    figures, log = simulate(tmp_path, outputs(STEPS), checks_bench(CHECKS))
    assert figures["errors"] == 0 and figures["checked_bits"] == 32, log


def test_one_wrong_bit_counts_one(tmp_path):
    figures, log = simulate(tmp_path, outputs([(0, FIRST), (21.0, SECOND ^ 0x0008)]), checks_bench(CHECKS))
    assert figures["errors"] == 1 and figures["errors_second"] == 1 and figures["errors_first"] == 0, log


def test_words_in_swapped_order_count_every_differing_bit(tmp_path):
    figures, log = simulate(tmp_path, outputs([(0, SECOND), (21.0, FIRST)]), checks_bench(CHECKS))
    assert figures["errors"] == 2 * bin(FIRST ^ SECOND).count("1"), log


@pytest.mark.parametrize("level, expected", [(0.0, bin(FIRST).count("1") + bin(SECOND).count("1")),
                                             (VDD, 32 - bin(FIRST).count("1") - bin(SECOND).count("1")),
                                             (VDD / 2, 32)])
def test_dead_or_floating_output_never_reads_zero(tmp_path, level, expected):
    figures, log = simulate(tmp_path, outputs(STEPS, stuck=level), checks_bench(CHECKS))
    assert figures["errors"] == expected, log


def test_missing_output_counts_as_wrong(tmp_path):
    sources = outputs(STEPS)[:-1]
    figures, log = simulate(tmp_path, sources, checks_bench(CHECKS))
    assert figures["errors"] == 2 and re.search(r"(?i)error", log), log


# ACCESS TIME

def clock_and_edges(fall_delays, rise_delays, falling=1, rising=2):
    """A clock at the pin, and each dout bit falling and rising the given ns after the rise of its cycle."""
    period, first = benches.PERIOD_NS, benches.FIRST_EDGE_NS
    lines = [f"vvdd vdd 0 {VDD}", f"vclk clk 0 pulse(0 {VDD} {first - 0.05}n 0.1n 0.1n {period / 2 - 0.1}n {period}n)"]
    for bit in range(benches.BITS):
        down = benches.edge(falling) + fall_delays[bit]
        up = benches.edge(rising) + rise_delays[bit]
        lines.append(f"vdout{bit} dout{bit} 0 pwl(0 {VDD} {down - 0.05:.4f}n {VDD} {down + 0.05:.4f}n 0 "
                     f"{up - 0.05:.4f}n 0 {up + 0.05:.4f}n {VDD})")
    return lines


def access(tmp_path, fall_delays, rise_delays):
    control = benches.access_times(benches.edge(4), falling=1, rising=2)
    return simulate(tmp_path, clock_and_edges(fall_delays, rise_delays), control)


# The slowest bit sets each edge's figure, and the slower edge sets the whole, in either order.
@pytest.mark.parametrize("slow_fall, slow_rise, expected", [
    ((5, 1.3), (9, 1.7), {"t_access_ns": 1.7, "t_access_fall_ns": 1.3, "t_access_rise_ns": 1.7}),
    ((12, 2.2), (2, 1.1), {"t_access_ns": 2.2, "t_access_rise_ns": 1.1}),
])
def test_access_takes_the_slowest_bit_of_the_slower_edge(tmp_path, slow_fall, slow_rise, expected):
    falls = [0.9] * 16
    rises = [0.6] * 16
    falls[slow_fall[0]], rises[slow_rise[0]] = slow_fall[1], slow_rise[1]
    figures, log = access(tmp_path, falls, rises)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.01), log


def test_output_that_never_falls_reads_one_second(tmp_path):
    lines = clock_and_edges([0.9] * 16, [0.6] * 16)
    lines[-1] = f"vdout15 dout15 0 {VDD}"
    figures, log = simulate(tmp_path, lines, benches.access_times(benches.edge(4), falling=1, rising=2))
    assert figures["t_access_ns"] == pytest.approx(1e9) and re.search(r"(?i)failed", log), log


# SUPPLY POWER AND ARRAY CURRENT

def test_power_of_known_loads_and_their_shares(tmp_path):
    sources = [f"vvdd vdd 0 {VDD}", "rperiphery vdd 0 1k", f"vvdda vdda 0 {VDD}", "rarray vdda 0 4k"]
    figures, log = simulate(tmp_path, sources, benches.supply_power(20, 5, 15))
    assert figures["p_vdd_mw"] == pytest.approx(1.44, rel=0.01), log
    assert figures["p_vdda_mw"] == pytest.approx(0.36, rel=0.01)
    assert figures["p_active_mw"] == pytest.approx(1.80, rel=0.01)


def test_power_without_the_array_supply_fails(tmp_path):
    sources = [f"vvdd vdd 0 {VDD}", "rperiphery vdd 0 1k"]
    figures, log = simulate(tmp_path, sources, benches.supply_power(20, 5, 15))
    assert "p_active_mw" not in figures and re.search(r"(?i)error", log)


def test_array_current_of_a_known_leak(tmp_path):
    sources = ["vvdda vdda 0 0.6", "rleak vdda 0 1meg", "vvdd vdd 0 1.2", "rother vdd 0 1k"]
    figures, log = simulate(tmp_path, sources, benches.array_current(20, 5, 15))
    assert figures["i_array_na"] == pytest.approx(600, rel=0.01), log


# WRITE TIME OF A CELL

def ramp(centre_ns, rising):
    """100 ps between the rails, so the 10% and 90% points lie 40 ps either side of the centre."""
    start, end = (0, VDD) if rising else (VDD, 0)
    return f"{centre_ns - 0.05:.4f}n {start} {centre_ns + 0.05:.4f}n {end}"


def write_sources(zero_ns, one_ns, one_flips=True):
    """wl0 pulses at 1 and 6 ns; q falls and qb rises zero_ns after the first, and back one_ns after the second."""
    back = (lambda rising: f" {ramp(6.0 + one_ns, rising)}") if one_flips else (lambda rising: "")
    return [f"vvdd vdd 0 {VDD}",
            f"vwl wl0 0 pwl(0 0 {ramp(1.0, True)} {ramp(3.0, False)} {ramp(6.0, True)} {ramp(8.0, False)})",
            f"vq q 0 pwl(0 {VDD} {ramp(1.0 + zero_ns, False)}{back(True)})",
            f"vqb qb 0 pwl(0 0 {ramp(1.0 + zero_ns, True)}{back(False)})"]


@pytest.mark.parametrize("zero_ns, one_ns", [(0.3, 0.7), (0.7, 0.3)])
def test_write_flip_takes_the_slower_write_in_either_order(tmp_path, zero_ns, one_ns):
    figures, log = simulate(tmp_path, write_sources(zero_ns, one_ns), benches.write_times(10, [(1, 1.0), (2, 6.0)]))
    # Each node is settled 40 ps past its ramp's centre, which lies on the wordline's centre plus the delay.
    assert figures["write_zero_ns"] == pytest.approx(zero_ns + 0.04, abs=0.01), log
    assert figures["write_one_ns"] == pytest.approx(one_ns + 0.04, abs=0.01), log
    assert figures["write_flip_ns"] == pytest.approx(max(zero_ns, one_ns) + 0.04, abs=0.01), log


def test_cell_that_never_flips_back_gives_no_write_time(tmp_path):
    figures, log = simulate(tmp_path, write_sources(0.3, 0.5, one_flips=False), benches.write_times(10, [(1, 1.0), (2, 6.0)]))
    assert "write_flip_ns" not in figures and re.search(r"(?i)failed|error", log), log


# KEEPER DROOP AND SENSE TIME

def test_keeper_droop_of_a_known_dip(tmp_path):
    sources = [f"vvdd vdd 0 {VDD}", f"vrbl rbl 0 pwl(0 0 1n {VDD} 50n {VDD} 60n {VDD - 0.07} 70n {VDD})", f"vdout dout 0 {VDD}"]
    figures, log = simulate(tmp_path, sources, benches.keeper_droop(100, 2))
    assert figures["keeper_droop_mv"] == pytest.approx(70, abs=1), log
    assert figures["dout_min_v"] == pytest.approx(VDD, abs=0.01)


def test_keeper_droop_ignores_the_precharge_before_the_window(tmp_path):
    sources = [f"vvdd vdd 0 {VDD}", f"vrbl rbl 0 pwl(0 0 1n {VDD})", f"vdout dout 0 {VDD}"]
    figures, log = simulate(tmp_path, sources, benches.keeper_droop(100, 2))
    assert figures["keeper_droop_mv"] == pytest.approx(0, abs=1), log


def test_sense_time_of_a_known_delay(tmp_path):
    sources = [f"vvdd vdd 0 {VDD}", f"vwl wl0 0 pwl(0 0 1.25n 0 1.35n {VDD})",
               f"vdout dout 0 pwl(0 {VDD} 1.95n {VDD} 2.05n 0)", "vrbl rbl 0 0"]
    figures, log = simulate(tmp_path, sources, benches.sense_time(4))
    assert figures["read_sense_ns"] == pytest.approx(0.7, abs=0.01), log


def test_output_that_never_falls_gives_no_sense_time(tmp_path):
    sources = [f"vvdd vdd 0 {VDD}", f"vwl wl0 0 pwl(0 0 1.25n 0 1.35n {VDD})", f"vdout dout 0 {VDD}", "vrbl rbl 0 0"]
    figures, log = simulate(tmp_path, sources, benches.sense_time(4))
    assert "read_sense_ns" not in figures and re.search(r"(?i)failed|error", log), log


def test_held_phase_is_checked_at_its_end(tmp_path):
    # The clock is held high from edge(2) = 18 ns for 50 ns; dout changes 10 ns before the end of the run.
    bench = benches.Bench("test", [benches.Request() for _ in range(3)], checks=[(2, SECOND, "held")], held_high=2, held_ns=50.0)
    assert bench.stop_ns == pytest.approx(68.2)
    figures, log = simulate(tmp_path, outputs([(0, FIRST), (58.0, SECOND)]), benches.error_count(bench))
    assert figures["errors"] == 0 and figures["checked_bits"] == 16, log
    figures, log = simulate(tmp_path, outputs([(0, SECOND), (58.0, FIRST)]), benches.error_count(bench))
    assert figures["errors"] == bin(FIRST ^ SECOND).count("1"), log
