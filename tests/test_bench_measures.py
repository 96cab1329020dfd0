import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import make_benches as benches  # noqa: E402

VDD = 1.2
NUMBER = r"[-+]?\d+\.?\d*(?:e[-+]?\d+)?"
ERROR = r"(?i)\berror\b"   # the word alone, not the figure errors


def array_sources(off=None):
    """Every cell of the macro's array at the start state that the decks hold, on the rails; off maps
    (row, column) to a q - qb of its own, in volts."""
    lines = []
    for row in range(16):
        for column in range(benches.BITS):
            high = (benches.start_word(row) >> column) & 1
            q, qb = (VDD, 0.0) if high else (0.0, VDD)
            if off and (row, column) in off:
                q, qb = off[row, column], 0.0
            lines += [f"vq_{row}_{column} xdut.xarray.q_{row}_{column} 0 {q}",
                      f"vqb_{row}_{column} xdut.xarray.qb_{row}_{column} 0 {qb}"]
    return lines


def simulate(folder, sources, control, array=True):
    """Runs a deck of plain sources through a measurement block; returns the printed figures and the log. The
    macro's array is added in its start state unless array is False."""
    deck = folder / "deck.sp"
    if array:
        sources = list(sources) + array_sources()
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


def ramp(centre_ns, rising):
    """100 ps between the rails, so the 10% and 90% points lie 40 ps either side of the centre."""
    start, end = (0, VDD) if rising else (VDD, 0)
    return f"{centre_ns - 0.05:.4f}n {start} {centre_ns + 0.05:.4f}n {end}"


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
    assert figures["errors"] == 2 and re.search(ERROR, log), log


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


# Bit 0's stages in the read of cycle 1, as (node, ns after the clock at 50%, rising); dout0 falls last, at DOUT0_NS.
STAGES = (("xdut.rd_en", 0.35, True), ("xdut.rwl1", 0.55, True), ("xdut.rbl0", 1.0, False),
          ("xdut.xrcol0.sn", 1.1, True), ("xdut.xrcol0.lx", 1.25, True))
DOUT0_NS = 1.5
# as read_access() passes them
PROBES = ("xdut.rwl0", "xdut.rwl1", "xdut.rbl0", "xdut.rd_en", "xdut.xrcol0.sn", "xdut.xrcol0.lx")
ACCESS_BENCH = benches.Bench("test", [benches.Request() for _ in range(4)])


def stage_sources(missing=None):
    """Every stage moves at its time and back 3 ns later, so a measure of the wrong edge reads 3 ns late."""
    lines = ["vrwl0 xdut.rwl0 0 0"]
    for node, delay, rising in STAGES:
        if node == missing:
            continue
        centre = benches.edge(1) + delay
        points = f"0 {0 if rising else VDD} {ramp(centre, rising)} {ramp(centre + 3.0, not rising)}"
        lines.append(f"v{node.replace('.', '_')} {node} 0 pwl({points})")
    return lines


def access(tmp_path, fall_delays, rise_delays, missing=None):
    control = benches.access_times(ACCESS_BENCH, falling=1, rising=2, probes=PROBES)
    return simulate(tmp_path, clock_and_edges(fall_delays, rise_delays) + stage_sources(missing), control)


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
    lines += stage_sources()
    control = benches.access_times(ACCESS_BENCH, falling=1, rising=2, probes=PROBES)
    figures, log = simulate(tmp_path, lines, control)
    assert figures["t_access_ns"] == pytest.approx(1e9) and re.search(r"(?i)failed", log), log


def test_access_split_of_known_stage_delays(tmp_path):
    figures, log = access(tmp_path, [DOUT0_NS] + [0.9] * 15, [0.6] * 16)
    assert not re.search(ERROR, log), log
    assert figures["t_access_fall_ns"] == pytest.approx(DOUT0_NS, abs=0.01), log
    expected = {"clk_to_rd_en_ns": 0.35, "rd_en_to_rwl_ns": 0.2, "rwl_to_rbl_ns": 0.45, "rbl_to_sense_ns": 0.1,
                "sense_to_latch_ns": 0.15, "latch_to_dout_ns": 0.25}
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.01), (name, log)


# A missing stage reads 1 s, so the stage into it is about 1e9 ns and the stage out of it about -1e9 ns.
@pytest.mark.parametrize("index", range(len(STAGES)))
def test_access_split_with_a_missing_stage_fails(tmp_path, index):
    figures, log = access(tmp_path, [DOUT0_NS] + [0.9] * 15, [0.6] * 16, missing=STAGES[index][0])
    names = ["clk_to_rd_en_ns", "rd_en_to_rwl_ns", "rwl_to_rbl_ns", "rbl_to_sense_ns", "sense_to_latch_ns",
             "latch_to_dout_ns"]
    assert re.search(ERROR, log), log
    assert figures[names[index]] > 1e8 and figures[names[index + 1]] < -1e8, log


# SUPPLY POWER AND ARRAY CURRENT

def test_power_of_known_loads_and_their_shares(tmp_path):
    sources = [f"vvdd vdd 0 {VDD}", "rperiphery vdd 0 1k", "vvret vret 0 0.6", "rretention vret 0 2k"]
    figures, log = simulate(tmp_path, sources, benches.supply_power(ACCESS_BENCH, 5, 15))
    assert figures["p_vdd_mw"] == pytest.approx(1.44, rel=0.01), log
    assert figures["p_vret_mw"] == pytest.approx(0.18, rel=0.01)
    assert figures["p_active_mw"] == pytest.approx(1.62, rel=0.01)


def test_power_without_the_retention_supply_fails(tmp_path):
    sources = [f"vvdd vdd 0 {VDD}", "rperiphery vdd 0 1k"]
    figures, log = simulate(tmp_path, sources, benches.supply_power(ACCESS_BENCH, 5, 15))
    assert "p_active_mw" not in figures and "p_vret_mw" not in figures and re.search(ERROR, log), log


def test_scattered_addresses_move_both_predecoder_groups_every_cycle():
    rows = benches.scattered_rows(16)
    assert sorted(rows) == list(range(16))
    for before, after in zip(rows, rows[1:]):
        moved = before ^ after
        assert bin(moved).count("1") in (3, 4) and moved & 0b0011 and moved & 0b1100, (before, after)


@pytest.mark.parametrize("make", [benches.power, benches.power_consecutive])
def test_power_benches_flip_every_write_and_read_the_row_written_before(make):
    requests = make().requests[1:]
    state = {row: benches.start_word(row) for row in range(16)}
    for index, request in enumerate(requests):
        assert request.wen == 1 and state[request.waddr] == benches.inverse(request.wdata), index
        if index:
            assert request.ren == 1 and request.raddr == requests[index - 1].waddr, index
            assert request.wdata == benches.inverse(requests[index - 1].wdata), index
        state[request.waddr] = request.wdata


def test_array_current_of_a_known_leak(tmp_path):
    sources = ["vvdda vdda 0 0.6", "rleak vdda 0 1meg", "vvdd vdd 0 1.2", "rother vdd 0 1k"]
    figures, log = simulate(tmp_path, sources, benches.array_current(20, 5, 15))
    assert figures["i_array_na"] == pytest.approx(600, rel=0.01), log


# WAKE-UP AND RETENTION OF THE ENTRY

# E2 starts cycle 2 at 18 ns and the clock stops 40 ns after its falling edge, so W0 is at 66 ns, W1 at 74 ns
# and W2 at 82 ns; the droop window runs from 82 to 98 ns.
WAKE_BENCH = benches.Bench("test", [benches.Request() for _ in range(8)], checks=[(1, FIRST, "words")],
                           pauses=((2, 40.0),))
ENTER, WAKE, DROOP = 2, 3, (5, 6)
WAKE_SAVES = tuple("i(vheader)" if save == benches.HEADER_CURRENT else save for save in benches.WAKE_SAVES)


def clock_source(bench, cycles):
    """v(clk) rising at 50% on bench.edge(cycle) of every cycle, and falling half a period later."""
    points = ["0 0"]
    for cycle in range(cycles):
        points += [ramp(bench.edge(cycle), True), ramp(bench.edge(cycle) + benches.PERIOD_NS / 2, False)]
    return f"vclk clk 0 pwl({' '.join(points)})"


def triangles(peaks):
    """A PWL of 1 ns wide triangles, zero elsewhere, from (ns, peak) pairs in time order."""
    points = ["0 0"]
    for centre, peak in peaks:
        points += [f"{centre - 0.5}n 0", f"{centre}n {peak}", f"{centre + 0.5}n 0"]
    return f"pwl({' '.join(points)})"


def wake_sources(ready_ns=69.0, vdda_at_slp=VDD - 0.03, header=((60.0, 5e-3), (68.0, 3e-3), (71.0, 2e-3), (80.0, 6e-3)),
                 wake_dip=0.02, sink=((25.0, 0.4e-3), (55.0, 1e-3)), missing=None):
    """ready rises at 5 ns, falls at E2 and rises again at ready_ns, or never; slp rises at E2 and falls at
    67.5 ns with vdda at vdda_at_slp. vdda dips to 0.4 V before E2, to 0.585 V at 43 ns in retention, to
    wake_dip below vret at 66.8 ns, 0.8 ns after W0, then rises through VDD - 24 mV at 68.2 ns, and dips to
    VDD - 20 mV at 94 ns in the droop window and to VDD - 50 mV either side of it. It sits at 0.61 V before
    W0, 10 mV above vret. The vdd pin gives 9 mA at 50 ns, 4 mA at 69 ns, 7 mA at 90 ns in the droop window
    and 8 mA either side of it. Each (ns, amperes) of sink is a 1 ns triangle of current into vret."""
    ready = f"pwl(0 0 {ramp(5.0, True)} {ramp(20.0, False)}" + (f" {ramp(ready_ns, True)})" if ready_ns else ")")
    vdda = (f"pwl(0 {VDD} 9n {VDD} 10n 0.4 11n {VDD} 20n {VDD} 30n 0.61 40n 0.61 43n 0.585 46n 0.61 66.2n 0.61 "
            f"66.8n {0.6 - wake_dip} 67.4n {vdda_at_slp} 68n {vdda_at_slp} 69n {VDD} 78n {VDD} 79n {VDD - 0.05} "
            f"80n {VDD} 92n {VDD} 94n {VDD - 0.02} 96n {VDD} 100n {VDD} 101n {VDD - 0.05} 102n {VDD})")
    lines = outputs([(0, FIRST)]) + [
        "vvret vret 0 0.6", f"isink 0 vret {triangles(sink)}", clock_source(WAKE_BENCH, 8), f"vready ready 0 {ready}",
        f"vslp xdut.slp 0 pwl(0 0 {ramp(20.0, True)} {ramp(67.5, False)})", f"vvdda xdut.vdda 0 {vdda}",
        f"iheader 0 header {triangles(header)}", "vheader header 0 0",
        f"iload vdd 0 {triangles([(50.0, 9e-3), (69.0, 4e-3), (79.0, 8e-3), (90.0, 7e-3), (101.0, 8e-3)])}"]
    return [line for line in lines if not (missing and line.split()[1] == missing)]


def wake(tmp_path, **sources):
    figures = benches.wake_figures(WAKE_BENCH, ENTER, WAKE, droop=DROOP, header="i(vheader)")
    control = benches.error_count(WAKE_BENCH, WAKE_SAVES, figures)
    return simulate(tmp_path, wake_sources(**sources), control)


def test_wake_figures_of_known_signals(tmp_path):
    figures, log = wake(tmp_path)
    assert not re.search(ERROR, log) and figures["errors"] == 0, log
    expected = {"wake_cycles": 1, "vdda_shortfall_mv": 30, "peak_header_ma": 3, "peak_vdd_ma": 4, "vdda_retention_v": 0.61,
                "vdda_below_vret_mv": 20, "vdda_settled_drop_mv": -10, "vdda_droop_mv": 20, "peak_active_vdd_ma": 7,
                "vdda_up_ns": 2.2, "slp_fall_delay_ns": -2.5, "min_high_at_w0_ns": 4.7, "vret_sink_peak_ma": 0.4,
                "vret_sink_pc": 0.2}
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=2e-3, abs=1e-3), (name, log)


# The wake-up's dip 0.8 ns after W0 sets the lowest vdda of the retention where it is the deeper of the two, and
# the dip of 15 mV at 43 ns where that is.
@pytest.mark.parametrize("wake_dip, below_mv", [(0.02, 20), (0.005, 15)])
def test_retention_window_holds_past_the_wake_up_dip(tmp_path, wake_dip, below_mv):
    figures, log = wake(tmp_path, wake_dip=wake_dip)
    assert figures["vdda_below_vret_mv"] == pytest.approx(below_mv, abs=0.05), log


# Only the current into vret within 30 ns of E2 (18 ns) counts, the larger peak in either order.
@pytest.mark.parametrize("sink, peak_ma, charge_pc", [
    (((25.0, 0.4e-3), (55.0, 1e-3)), 0.4, 0.2),
    (((25.0, 0.4e-3), (35.0, 0.8e-3)), 0.8, 0.6),
    (((25.0, 0.8e-3), (35.0, 0.4e-3)), 0.8, 0.6),
])
def test_vret_sink_of_known_pulses(tmp_path, sink, peak_ma, charge_pc):
    figures, log = wake(tmp_path, sink=sink)
    assert figures["vret_sink_peak_ma"] == pytest.approx(peak_ma, rel=0.01), log
    assert figures["vret_sink_pc"] == pytest.approx(charge_pc, rel=0.01), log


# ready must have been high for 0.1 ns at a rising edge for that edge to count.
@pytest.mark.parametrize("ready_ns, cycles", [(69.0, 1), (73.7, 1), (73.95, 2), (75.0, 2)])
def test_wake_cycles_count_the_edges_up_to_ready(tmp_path, ready_ns, cycles):
    figures, log = wake(tmp_path, ready_ns=ready_ns)
    assert figures["wake_cycles"] == cycles, log


def test_ready_that_never_rises_fails_the_wake_up(tmp_path):
    figures, log = wake(tmp_path, ready_ns=None)
    assert figures["wake_cycles"] > 1e6 and re.search(r"(?i)failed", log), log


@pytest.mark.parametrize("vdda_at_slp, shortfall_mv", [(VDD - 0.03, 30), (VDD + 0.012, -12)])
def test_shortfall_keeps_its_sign(tmp_path, vdda_at_slp, shortfall_mv):
    figures, log = wake(tmp_path, vdda_at_slp=vdda_at_slp)
    assert figures["vdda_shortfall_mv"] == pytest.approx(shortfall_mv, abs=0.1), log


# Peaks before W0 - 0.5 ns and after W1 must not count; the larger of two inside counts in either order.
@pytest.mark.parametrize("header, peak_ma", [
    (((60.0, 5e-3), (68.0, 3e-3), (71.0, 2e-3), (80.0, 6e-3)), 3),
    (((60.0, 5e-3), (68.0, 2e-3), (71.0, 3.5e-3), (80.0, 6e-3)), 3.5),
    (((64.9, 6e-3), (70.0, 0.5e-3), (74.6, 6e-3)), 0.5),
])
def test_header_peak_inside_the_wake_window(tmp_path, header, peak_ma):
    figures, log = wake(tmp_path, header=header)
    assert figures["peak_header_ma"] == pytest.approx(peak_ma, abs=0.01), log


@pytest.mark.parametrize("missing, figure", [("xdut.slp", "vdda_shortfall_mv"), ("header", "peak_header_ma"),
                                             ("vret", "vdda_below_vret_mv"), ("xdut.vdda", "vdda_retention_v")])
def test_wake_figure_of_a_missing_node_is_not_printed(tmp_path, missing, figure):
    figures, log = wake(tmp_path, missing=missing)
    assert figure not in figures and re.search(ERROR, log), log


# RETENTION CURRENTS

# vdda sits at 0.5 V on 2 MOhm to ground, fed 200 nA from vdd through the header's 3.5 MOhm and 50 nA from
# vret through the retention switch's 2 MOhm; the periphery draws 600 nA from vdd, and from 17 ns on 3 uA
# more from vdd and 1 uA more from vret.
RETENTION_BENCH = benches.Bench("test", [benches.Request() for _ in range(4)])
STOPPED, CLOCKED = (5.0, 15.0), (20.0, 30.0)


def retention_sources(smallest, header_reversed=False, missing=None):
    """Every cell holds q at 0.5 V and qb at 0; each (row, column, q - qb) of smallest holds that
    difference up to 15.5 ns, the end of the stopped window, and 5 mV from 16.5 ns on."""
    header = "vheader header_out vdd 0" if header_reversed else "vheader vdd header_out 0"
    lines = [f"vvdd vdd 0 {VDD}", "vvret vret 0 0.6", header, "rheader header_out xdut.vdda 3.5meg",
             "rretention vret xdut.vdda 2meg", "rarray xdut.vdda 0 2meg", "rperiphery vdd 0 2meg",
             "iclock vdd 0 pwl(0 0 17n 0 18n 3u)", "iclockret vret 0 pwl(0 0 17n 0 18n 1u)"]
    held = {(row, column): difference for row, column, difference in smallest}
    for row in range(16):
        for column in range(benches.BITS):
            q = f"xdut.xarray.q_{row}_{column}"
            q_volts = f"pwl(0 {held[row, column]} 15.5n {held[row, column]} 16.5n 0.005)" if (row, column) in held else 0.5
            lines += [f"vq_{row}_{column} {q} 0 {q_volts}", f"vqb_{row}_{column} xdut.xarray.qb_{row}_{column} 0 0"]
    return [line for line in lines if not (missing and line.split()[1] == missing)]


def retention(tmp_path, smallest=((2, 5, 0.02), (11, 9, 0.035)), **options):
    control = benches.retention_currents(RETENTION_BENCH, STOPPED, CLOCKED, header="i(vheader)")
    return simulate(tmp_path, retention_sources(smallest, **options), control, array=False)


@pytest.mark.parametrize("header_reversed", [False, True])
def test_retention_currents_of_known_resistors(tmp_path, header_reversed):
    figures, log = retention(tmp_path, header_reversed=header_reversed)
    assert not re.search(ERROR, log), log
    expected = {"i_array_na": 250, "v_array": 0.5, "i_vret_na": 50, "i_vdd_na": 800, "i_retention_ua": 0.85,
                "i_retention_clocked_ua": 4.85, "min_cell_diff_mv": 20}
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=0.01), (name, log)


# q below qb in one of the two cells, so a difference without its magnitude would read negative.
@pytest.mark.parametrize("smallest, expected_mv", [
    (((2, 5, 0.02), (11, 9, -0.035)), 20),
    (((2, 5, -0.035), (11, 9, 0.02)), 20),
    (((0, 0, 0.3), (15, 15, 0.04)), 40),
])
def test_smallest_cell_difference_in_either_cell(tmp_path, smallest, expected_mv):
    figures, log = retention(tmp_path, smallest=smallest)
    assert figures["min_cell_diff_mv"] == pytest.approx(expected_mv, abs=0.1), log


# A missing cell after the first leaves an error in the log; the smallest of the others is still printed.
@pytest.mark.parametrize("missing", ["xdut.xarray.qb_0_0", "xdut.xarray.q_7_3", "vret"])
def test_retention_with_a_missing_node_fails(tmp_path, missing):
    figures, log = retention(tmp_path, missing=missing)
    assert re.search(ERROR, log), log


@pytest.mark.parametrize("statement", [".ic", ".nodeset"])
def test_cell_states_follow_the_word_of_each_row(statement):
    lines = benches.cell_states("xdut.xarray.", "vret", lambda row: 0x0006 if row == 1 else 0, statement)
    states = {}
    for line in lines:
        pattern = r" v\(xdut\.xarray\.q_(\d+)_(\d+)\)=\{(\d)\*vret\} v\(xdut\.xarray\.qb_(\d+)_(\d+)\)=\{(\d)\*vret\}"
        row, column, q, same_row, same_column, qb = re.fullmatch(re.escape(statement) + pattern, line).groups()
        assert (row, column) == (same_row, same_column)
        states[int(row), int(column)] = (int(q), int(qb))
    assert len(states) == 256
    assert {cell for cell, (q, _) in states.items() if q} == {(1, 1), (1, 2)}
    assert all(q + qb == 1 for q, qb in states.values())


# OUTPUT HOLD

# The read of cycle 7 starts with the clock's rise at 58 ns; dout reads 0x0000 up to 67 ns and 0xFFFF after.
HOLD_BENCH = benches.output_hold()


def hold(tmp_path, glitches, drop=None):
    """Each (bit, start ns, peak volts) glitch rises from 0 over 0.2 ns and falls back over 0.2 ns."""
    lines = outputs([(0, 0x0000), (67.0, 0xFFFF)]) + [clock_source(HOLD_BENCH, len(HOLD_BENCH.requests) + 1)]
    for bit, start, peak in glitches:
        lines[1 + bit] = (f"vdout{bit} dout{bit} 0 pwl(0 0 {start}n 0 {start + 0.2:.4f}n {peak} {start + 0.4:.4f}n 0 "
                          f"67n 0 67.1n {VDD})")
    lines = [line for line in lines if not (drop and line.split()[1] == drop)]
    return simulate(tmp_path, lines, HOLD_BENCH.control)


# The first crossing of 10% lies 0.2 ns * 0.12 V / peak after the glitch starts.
@pytest.mark.parametrize("glitches, hold_ns, peak_v", [
    ([(5, 58.5, 0.6)], 0.54, 0.6),
    ([(5, 58.5, 0.6), (12, 58.2, 0.3)], 0.28, 0.6),
    ([(12, 58.5, 0.6), (5, 58.2, 0.3)], 0.28, 0.6),
    ([(5, 58.5, 0.3), (12, 58.2, 0.6)], 0.24, 0.6),
    ([], 9.01, 0.0),
])
def test_output_hold_of_known_glitches(tmp_path, glitches, hold_ns, peak_v):
    figures, log = hold(tmp_path, glitches)
    assert not re.search(ERROR, log) and figures["errors"] == 0, log
    assert figures["output_hold_ns"] == pytest.approx(hold_ns, abs=0.01), log
    assert figures["glitch_peak_v"] == pytest.approx(peak_v, abs=0.01), log


def test_output_hold_without_the_clock_fails(tmp_path):
    figures, log = hold(tmp_path, [(5, 58.5, 0.6)], drop="clk")
    assert "output_hold_ns" not in figures and re.search(ERROR, log), log


# The other outputs are still read, so the failure is the error in the log.
def test_output_hold_without_an_output_fails(tmp_path):
    figures, log = hold(tmp_path, [(5, 58.5, 0.6)], drop="dout5")
    assert re.search(ERROR, log), log


# CLOCK EDGES

def test_pause_moves_only_the_later_edges():
    pauses = ((1, 100.0),)
    assert [benches.edge(cycle, pauses) for cycle in range(4)] == [2.0, 10.0, 118.0, 126.0]
    assert benches.edge(3, ((1, 100.0), (2, 50.0))) == 176.0
    bench = benches.Bench("test", [benches.Request() for _ in range(4)], pauses=pauses)
    assert bench.edge(3) == 126.0 and bench.stop_ns == pytest.approx(134.2)
    assert bench.largest_step == " 0 2n"
    assert benches.Bench("test", [benches.Request()], pauses=((0, 5000.0),)).largest_step == " 0 20n"


def test_clock_source_stops_low_through_a_pause():
    bench = benches.Bench("test", benches.out_of_reset() + [benches.Request() for _ in range(3)], pauses=((1, 100.0),))
    line = next(line for line in benches.fixture(bench).splitlines() if line.startswith("vclk "))
    points = [(float(ns), int(level)) for ns, level in re.findall(r"([\d.]+)n \{(\d)\*vdd\}", line)]
    # a ramp ends at each point whose level differs from the one before it
    rises = [ns - 0.05 for (_, before), (ns, level) in zip(points, points[1:]) if level > before]
    falls = [ns - 0.05 for (_, before), (ns, level) in zip(points, points[1:]) if level < before]
    assert rises == pytest.approx([bench.edge(cycle) for cycle in range(5)])
    assert falls == pytest.approx([bench.edge(cycle) + benches.PERIOD_NS / 2 for cycle in range(5)])


def test_reset_is_released_in_the_first_cycle():
    bench = benches.Bench("test", benches.out_of_reset() + [benches.Request() for _ in range(3)])
    line = next(line for line in benches.fixture(bench).splitlines() if line.startswith("vs_rst_n "))
    assert line == "vs_rst_n s_rst_n 0 pwl(0 {0*vdd} 2.5n {0*vdd} 2.6n {1*vdd})"


# WRITE TIME OF A CELL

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


# START STATE

START_BENCH = benches.Bench("test", [benches.Request() for _ in range(2)])


def start(tmp_path, off=None, drop=None):
    lines = [f"vvdd vdd 0 {VDD}"] + array_sources(off)
    lines = [line for line in lines if not (drop and line.split()[1] == drop)]
    control = "\n".join([".control", "save all", "tran 0.1n 2n", *benches.start_state(), ".endc"])
    return simulate(tmp_path, lines, control, array=False)


def test_array_in_its_start_state_reads_no_cell_off(tmp_path):
    figures, log = start(tmp_path)
    assert not re.search(ERROR, log), log
    assert figures["start_cells_off"] == 0 and figures["start_split_mv"] == pytest.approx(1200, abs=0.1), log


# Row 0 holds q = 1 in its even columns at the start (inverse of 0x5555 is 0xAAAA, so column 1 is high and
# column 0 low). A cell is off when q - qb is under half the supply towards its intended state, whichever
# that state is; a split that is large but of the wrong sign is off too.
@pytest.mark.parametrize("off, cells_off, split_mv", [
    ({(0, 1): 0.3}, 1, 300),                  # intended high, too small
    ({(0, 0): 0.3}, 1, 300),                  # intended low, wrong sign
    ({(0, 1): -VDD}, 1, 1200),                # intended high, inverted
    ({(0, 0): -0.7}, 0, 700),                 # intended low, q - qb = -0.7 V: not off, but the smallest split
    ({(0, 1): 0.7, (9, 4): 0.0004}, 1, 0.4),  # near the metastable point
    ({(9, 4): 0.0004, (0, 1): 0.7}, 1, 0.4),
])
def test_start_state_counts_cells_off_and_the_smallest_split(tmp_path, off, cells_off, split_mv):
    figures, log = start(tmp_path, off)
    assert figures["start_cells_off"] == cells_off, log
    assert figures["start_split_mv"] == pytest.approx(split_mv, rel=0.01), log


@pytest.mark.parametrize("drop", ["xdut.xarray.q_0_0", "xdut.xarray.qb_15_15", "vdd"])
def test_start_state_with_a_missing_node_fails(tmp_path, drop):
    figures, log = start(tmp_path, drop=drop)
    assert re.search(ERROR, log), log


# WRITE RACE

# Cycle 2 starts with its rising edge at 18 ns and row 4's wordline falls at 19 ns. wle falls at 18.05 ns, each
# driver's wleb rises through 90 % at 18.14 ns and its wd moves at 18.3 ns. The bitlines move after the falling edge at 22 ns,
# rwl4 of the read in cycle 2 falls at 22.4 ns, and row 5's wordline is high from 23 to 27 ns.
RACE_BENCH = benches.Bench("test", [benches.Request() for _ in range(4)])


def race(tmp_path, wbl_ns, wd_ns=None, wleb_ns=None, bumps=None, wa_ns=22.0, wwl4_fall=19.0, wwl5=(23.0, 27.0),
         rwl4_fall=22.4, drop=None):
    """Each bitline toggles at its own time in wbl_ns, each wd line in wd_ns and each wleb rises at wleb_ns;
    wa0 rises at wa_ns. lx holds its level, but for bumps, which maps a column to a (ns, volts) step of 0.2 ns
    away from that level and back."""
    wd_ns = wd_ns or [18.3] * benches.BITS
    wleb_ns = wleb_ns or [18.1] * benches.BITS
    bumps = bumps or {}
    lines = [f"vvdd vdd 0 {VDD}", f"vwle xdut.wle 0 pwl(0 {VDD} {ramp(18.05, False)})",
             f"vwwl4 xdut.wwl4 0 pwl(0 {VDD} {ramp(wwl4_fall, False)})",
             f"vwwl5 xdut.wwl5 0 pwl(0 0 {ramp(wwl5[0], True)} {ramp(wwl5[1], False)})",
             f"vrwl4 xdut.rwl4 0 pwl(0 0 {ramp(18.5, True)} {ramp(rwl4_fall, False)})",
             f"vwa0 xdut.wa0 0 pwl(0 0 {ramp(wa_ns, True)})"]
    for bit in range(benches.BITS):
        rising = bit % 2 == 0
        lines += [f"vwbl{bit} xdut.wbl{bit} 0 pwl(0 {0 if rising else VDD} {ramp(wbl_ns[bit], rising)})",
                  f"vwd{bit} xdut.wd{bit} 0 pwl(0 {0 if rising else VDD} {ramp(wd_ns[bit], rising)})",
                  f"vwleb{bit} xdut.xwdrv{bit}.wleb 0 pwl(0 0 {ramp(wleb_ns[bit], True)} {ramp(wleb_ns[bit] + 4, False)})"]
        level = VDD if rising else 0.0
        if bit in bumps:
            ns, volts = bumps[bit]
            away = level + volts if level == 0.0 else level - volts
            lines.append(f"vlx{bit} xdut.xwdrv{bit}.lx 0 pwl(0 {level} {ns}n {level} {ns + 0.1}n {away} {ns + 0.2}n {level})")
        else:
            lines.append(f"vlx{bit} xdut.xwdrv{bit}.lx 0 {level}")
    lines = [line for line in lines if not (drop and line.split()[1] == drop)]
    return simulate(tmp_path, lines, "\n".join([".control", "save all", "tran 0.01n 30n",
                                                 *benches.write_race_figures(RACE_BENCH, 2), ".endc"]))


# The latest bitline sets the setup margin and the earliest the hold, wherever they are among the bits.
@pytest.mark.parametrize("late, early", [(7, 12), (12, 7)])
def test_write_race_margins_take_the_latest_and_earliest_bitline(tmp_path, late, early):
    wbl = [22.2] * benches.BITS
    wbl[late], wbl[early] = 22.5, 21.9
    figures, log = race(tmp_path, wbl)
    assert not re.search(ERROR, log), log
    assert figures["write_bitline_margin_ns"] == pytest.approx(0.5, abs=0.01), log
    assert figures["write_wa_margin_ns"] == pytest.approx(1.0, abs=0.01), log
    assert figures["write_hold_ns"] == pytest.approx(2.9, abs=0.01), log
    assert figures["write_after_read_ns"] == pytest.approx(0.6, abs=0.01), log
    assert figures["write_wordline_ns"] == pytest.approx(4.0, abs=0.01), log
    assert figures["write_latch_hold_ns"] == pytest.approx(0.16, abs=0.01), log
    assert figures["latch_close_ns"] == pytest.approx(0.09, abs=0.01), log
    assert figures["latch_lx_move_mv"] == pytest.approx(0, abs=1), log


# The latch hold is the smallest of each column's own wd less its own wleb, an early wd in one column or a
# late wleb in another.
@pytest.mark.parametrize("early_wd, late_wleb", [(3, 10), (10, 3)])
def test_latch_hold_takes_the_worst_column(tmp_path, early_wd, late_wleb):
    wd, wleb = [18.3] * benches.BITS, [18.1] * benches.BITS
    wd[early_wd], wleb[late_wleb] = 18.22, 18.2
    figures, log = race(tmp_path, [22.2] * benches.BITS, wd, wleb)
    assert not re.search(ERROR, log), log
    assert figures["write_latch_hold_ns"] == pytest.approx(0.06, abs=0.01), log
    assert figures["latch_close_ns"] == pytest.approx(0.19, abs=0.01), log


# The largest move of lx between the edges is taken in either direction and in any column; a bump after the
# falling edge at 22 ns, where the latch is open again, is left out.
@pytest.mark.parametrize("bumps, move_mv", [
    ({4: (19.0, 0.25), 9: (20.0, 0.1)}, 250),
    ({4: (19.0, 0.1), 9: (20.0, 0.25)}, 250),
    ({4: (19.0, 0.1), 9: (22.5, 0.6)}, 100),
])
def test_latch_node_move_takes_the_largest_in_the_window(tmp_path, bumps, move_mv):
    figures, log = race(tmp_path, [22.2] * benches.BITS, bumps=bumps)
    assert not re.search(ERROR, log), log
    assert figures["latch_lx_move_mv"] == pytest.approx(move_mv, abs=2), log


def test_write_race_margin_keeps_its_sign(tmp_path):
    wd = [18.3] * benches.BITS
    wd[5] = 18.05
    figures, log = race(tmp_path, [22.2] * benches.BITS, wd, wa_ns=23.4, rwl4_fall=23.3)
    assert figures["write_wa_margin_ns"] == pytest.approx(-0.4, abs=0.01), log
    assert figures["write_after_read_ns"] == pytest.approx(-0.3, abs=0.01), log
    assert figures["write_latch_hold_ns"] == pytest.approx(-0.09, abs=0.01), log


# A bitline that moves right after the rising edge, as through a latch left open, leaves no hold.
def test_bitline_moving_before_the_wordline_falls_gives_a_negative_hold(tmp_path):
    wbl = [22.2] * benches.BITS
    wbl[9] = 18.5
    figures, log = race(tmp_path, wbl)
    assert figures["write_hold_ns"] == pytest.approx(-0.5, abs=0.01), log


@pytest.mark.parametrize("drop", ["xdut.wwl4", "xdut.wwl5", "xdut.rwl4", "xdut.wbl9", "xdut.wd3", "xdut.xwdrv12.wleb",
                                  "xdut.xwdrv6.lx", "xdut.wle"])
def test_write_race_with_a_missing_line_fails(tmp_path, drop):
    figures, log = race(tmp_path, [22.2] * benches.BITS, drop=drop)
    assert re.search(ERROR, log), log

