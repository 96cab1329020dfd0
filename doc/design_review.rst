Design review
=============

The plan of rf16x16 was reviewed against the specification before design work began, by reviewers who had no part in it. They worked concrete cases through the plan with arithmetic and ran no simulation. Each finding below is kept with its fix and the test or run that covers it. "Done" means the run exists in this repository and is part of CI; "to come" means the part that runs it is not built yet, and the item is listed in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The write latches open on the falling edge that also raises wr_en, so for a gate delay or two the predecoder still selects the previous address and a row is pulsed with the next word (0x5555 to row 3 then 0xAAAA to row 4 leaves row 3 reading 0xAAAA).
     - Loses data
     - The write clock gate is clocked from the inverted clock delayed by a replica of the write latch, predecoder and driver.
     - pattern bench, done: writes to consecutive rows in consecutive cycles, three writes after a cycle with wen low, another waddr and inverted wdata, and adjacent rows hold opposite words. The run at ff, 0 C, 1.32 V outside CI is recorded in doc/records.md.
   * - 2
     - The output latch opened every cycle, so an idle cycle turned dout to the precharged word.
     - Breaks function
     - le comes from the read clock gate, and pre_b = clk | le.
     - pattern bench, done: idle cycles with ren low check that dout holds.
   * - 3
     - With no keeper, 16 leaking read stacks at ff and 70 C pull a floating rbl past the sense trip within a long clock high phase.
     - Loses data at the output
     - Half-keeper in rf_rdcol, gated by the sense output.
     - Keeper built, done. read_access at ss covers the keeper's fight, and the rows rdcol_keeper_droop (ff, 70 C, 1.32 V) and rdcol_sense_time (ss, 0 C, 1.08 V) hold both sides of it over 200 mismatch samples. The recorded 2 us run on the whole macro is in doc/records.md.
   * - 4
     - An asynchronous reset in a write phase cleared the write address and data registers while wr_en was still high, so row 0 was written with zeros.
     - Loses data
     - rst_n clears the enables at once, and the address and data registers only at a rising edge.
     - Reset scheme built in rf_ctrl, done. The logic bench asserts rst_n 1 ns into the write phase of row 6 and checks every row (logic_failures), and the planted fault that clears the write registers at once is caught by it. The recorded transistor run is in doc/records.md.
   * - 5
     - Nothing pinned the retention model's absolute scale, so a capacitance off by 2 pi passes every self-comparison.
     - Untrustworthy figure
     - The model's rms node noise and noise corner must match ngspice .noise within 20 percent.
     - Done: the tte bench prints both for q and qb on every sample, and the row tte_noise_scale holds them within 20 percent. A unit test holds the ngspice side to a two-node RC network of known capacitances, so a factor of 2 pi fails it.
   * - 6
     - A signed DRV difference passes a model that holds 50 mV below the transistors.
     - False pass
     - drv_error_mv is the absolute difference, drv_offset_mv keeps the sign.
     - Done: unit test with the model 50 mV above and below the butterfly.
   * - 7
     - The walk's stop at a cell bound of 10^6 years caps the 256-bit figure near 410 years.
     - Target unreachable
     - The walk stops once the printed 256-bit figure passes 10^6 years. The log-normal is fitted only to uncensored runs.
     - Done: unit tests of the 256-bit quantile on an exponential law and on narrow and wide log-normals, and tte_is_bound on every sample.
   * - 8
     - k censored stages each bounded at 3/B hold together only at 0.95^k.
     - Margin overstated
     - Each censored stage is bounded by -ln(0.05/k)/B.
     - Done: unit test on a process of known crossing probability, where 1, 3 and 7 bounds hold together in 95 percent of 20,000 chains and 3/B alone does not.
   * - 9
     - Repeated walks over 400 sample runs had no CPU budget and overran CI.
     - CI cannot finish
     - One walk a sample once a stage is censored, and 10 s of CPU a sample.
     - Done: one walk, about 1.5 s of CPU a sample, in the CPU table of the README.
   * - 10
     - Separate passes for the checkerboard and its inverse made the pattern bench too long for CI.
     - CI misses its aim
     - The inverse is written while the checkerboard is read back. read_access, power and sleep use 10 cycles or fewer.
     - pattern bench and the CPU table in the README, done.
   * - 11
     - The power budget left out most of rf_ctrl.
     - Margin smaller than planned
     - Design target 0.45 mW, and the power bench prints the vdd and vdda shares.
     - power bench, done.
   * - 12
     - A read address that only just meets the latch's setup can still be settling in the predecoder when rd_en rises.
     - Degrades margin
     - The read setup time includes predecoder settling. Benches launch inputs from kit flip-flops on the rising edge.
     - pattern bench input timing, done. The recorded read-setup runs at ss move raddr late before the edge of two reads; the datasheet's setup comes from them (doc/records.md).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A write in cycle A and an idle cycle B, with sleep raised at the edge ending B, ground both write bitlines while the write wordline of A is still high, because the decoder path is slower than the bitline driver. The word just written is lost.
     - Loses data
     - The sleep rule is defined by clock edges: sleep may rise no earlier than the falling edge of clk that follows the rising edge sampling ren and wen low.
     - Superseded by the sequencer (P2 below): sleep is now a request, and slp rises at the falling edge after E1, after the wordline of a write sampled together with sleep has fallen. The pattern requests sleep with its last write, at every corner.
   * - 2
     - The write ordering is shown on the mapped netlist of rf_ctrl, but clock tree synthesis in the routed flow could delay the write latches and not the replica, so wwl would rise before wa and wd settle.
     - Loses data
     - Simulate the routed netlist with its clock tree in the macro benches, keep the replica cells out of optimisation and balancing, and constrain wr_en to follow wa and wd in the flow.
     - Done: every macro bench simulates the routed netlist with its clock tree and the wire capacitance of each routed net. The replica cells keep their sizes in the flow, and the flow's timing checks the write clock gate's enable and the write address and data against the replica's edge at slow and fast with a 5% derate (logic_setup_slack).
   * - 3
     - No bench showed that data survive sleep and wake-up on the whole circuit, so a wordline pulse on entry or exit could destroy a row with every row of the specification met.
     - Loses data
     - The pattern bench enters sleep after writing the inverse, lowers vdda to vret, wakes up, and only then reads the inverse back.
     - pattern bench, done: every row is read back after sleep and its wrong bits count in pattern.errors.

Review of the first cut
-----------------------

The first cut of the whole circuit was read against the specification once it worked at all five corners. Each case below was found by running the benches, not by arithmetic alone.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The hold SNM reads 0 mV whenever the DC sweep ends one step short of the supply: every sample at a vret of 0.5 V (the sweep ended at 0.4983 V) and most at 0.2 V, against about 210 mV and 60 mV with the sweep mended.
     - False figure; would corrupt the butterfly DRV that the retention model is compared with
     - The sweep's step is a whole number of microvolts that divides the supply, and the measurement refuses a curve whose last point is not on the supply that the bench wrote.
     - Unit tests, done: a sweep one step short fails; step butterflies with known lobes at 0.5 and 0.2 V in both orders; the bench's own curves at 0.5 and 0.2 V against a raster search.
   * - R2
     - Back-to-back writes to consecutive rows, the commonest write sequence, were never checked: the pattern wrote at most every other cycle, and the power bench writes every cycle but checks no data.
     - Coverage gap on the write race
     - The pattern writes consecutive rows in consecutive cycles, each cycle reading back the row written in the cycle before.
     - pattern bench at five corners in CI, done. The recorded run at ff, 0 C, 1.32 V is in doc/records.md.
   * - R3
     - CI took 70 minutes on 8 cores, and on 2 cores it would pass the 120-minute limit, before the retention model adds its runs.
     - Nothing lands
     - Pin drivers are kit buffers from sources with real impedance, the macro decks integrate with the trapezoidal method, the pattern is 60 cycles long, and the planted read-latch fault is aimed at read_access.
     - The CPU table in the README, from the run of .ci/run.

Findings of the logic bench, the flow and the model
----------------------------------------------------

These were found by running the new parts, not by a reviewer, and no independent review of them has been held.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - ren left high through sleep, with sleep falling 0.3 ns after a rising edge, started a short read in that high phase, and dout lost the word it held.
     - Breaks the hold of dout
     - The read-enable latch takes ren and awake together.
     - logic bench, RTL and mapped netlist (doc/notes/ctrl-sleep-exit-read.md).
   * - L2
     - A clock tree built by the flow (buf_4, balancing loads and delay buffers) raised the read access at ss from 1.57 to 2.48 ns and the active power at tt from 0.50 to 0.72 mW, over its 0.6 mW row, with 28 hold buffers on the data inputs. Taking the delay buffers out left the replica's edge only 30 ps ahead of wa at the fast corner.
     - Fails a row
     - The flow leaves clk_core as the RTL draws it, one buf_8 to about 50 clock pins, and times it at slow and fast.
     - power and read_access in CI, the logic_flow rows (doc/notes/flow-dont-touch.md).
   * - L3
     - The walk with the paper's loop exit at level n-2 and Eq. 4 gave 28 times the mean of direct runs on a synthetic latch at 0.1 V.
     - Untrustworthy figure
     - A loop exit is a return to the hold level, and the stages are pooled over walks.
     - Unit tests: direct and iterative runs, and steps of 10 and 20 mV, agree within 1.5 times (doc/notes/retention-walk-exit-rule.md).
   * - L4
     - The model's noise read 16 to 32 percent under ngspice: the kit gives its PMOS 1.85 times the thermal noise, and a shelf above 40 GHz comes from the gate-resistance network.
     - Model optimistic
     - PMOS charge moves in packets of 1.85 q, and both rms figures cover the same band to ten times the corner.
     - tte_noise_scale in CI (doc/notes/retention-noise-shelf.md).
   * - L5
     - Addresses moving three or four bits every cycle drew 0.651 mW, over the 0.6 mW row; the power bench had moved one or two.
     - Fails a row
     - The bench runs such addresses (doc/notes/active-power-scattered-addresses.md).
     - power in CI, met (W1 to W7 below).

The specification asks for a review of the layout plan, before the array is drawn, by a reviewer who had no part in it. No such reviewer was at hand when the array was drawn. The plan of the drawn periphery, which also covers the array's edges, was reviewed so before any of it was drawn (below, F1 to F11).

Review of the power-modes plan
------------------------------

The power-modes section of the plan (vret and vdda switched inside the macro, the sequencer, a one-cycle wake-up) was read against the specification and the design as built by one reviewer who had no part in it, working cases by arithmetic. P8 was found on the landed design, the others in the plan. Each fix below is built, and "done" names the run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - Break-before-make by clock edges leaves vdda driven by neither switch for a whole period. At ff and 70 C the array's 121 nA on 0.5 to 1 pF takes vdda below the worst sample's DRV in 2 to 5 us, so a 32 kHz clock loses all 256 bits. At 125 MHz the droop is about 1 mV and no bench at full speed sees it.
     - Loses data
     - rf_pwrsw makes break-before-make itself, without the clock: each switch's driver turns it on only once the other switch's gate is sensed at its off level (0.9 vdd on the header's gate, 0.2 vdd on the retention switch's), so both switches move on one edge.
     - Done: the pwrsw bench prints both gaps at every corner (row pwrsw_switch_shortfall). The recorded run with 30 us clock periods across every step of the entry and the wake-up at ff, 70 C is in doc/records.md.
   * - P2
     - ready was high before E0, promising the request sampled at E0, while requests sampled with sleep high were ignored, so a write issued together with sleep was dropped.
     - Loses data
     - The requests sampled at E0 are executed, ready falls after E0, and slp rises at the falling edge after E1.
     - Done: the wake bench writes a word together with the sleep request and reads it back at W1 (rows wake_errors_ss and wake_errors_ff), and the pattern requests sleep with an idle cycle and sends a read and a write at E1, which must both be ignored. The logic bench covers the same cases on the RTL and the mapped netlist.
   * - P3
     - A one-cycle sleep pulse made E1 also W0, so E2 turned the retention switch on while W1 turned the header on, and vdd fed vret. Sleep rising during a wake-up did the same.
     - Damages supplies
     - One state machine samples sleep only in ACTIVE and in RET, and hdr_en and ret_en both come from its one RET bit. rf_pwrsw lets the header win if both were ever requested.
     - Done: the logic bench starts sleep pulses of one to three cycles in every state and asserts throughout that hdr_en and ret_en are never both high (logic_failures). That assertion holds at zero delay; the two gates' outputs cross for 33 to 82 ps at every wake-up, and rf_pwrsw's interlock keeps the switches apart (Q7).
   * - P4
     - vret present before vdd forward-biases a PMOS retention switch whose n-well is on vdd, an estimated 10 to 85 uA from vret into vdd.
     - Breaks the supply rule
     - The retention switch is an NMOS whose gate is driven from vdd, so it is off while vdd is absent.
     - Done: the pwrsw bench ramps vdd from 0 to 1.32 V in 10 us with vret at 0.6 V (row pwrsw_vret_powerup, under 1 uA at ff, 70 C).
   * - P5
     - With vdda internal, the vret pin reads the array's current less the header's leakage, and the vdd pin in retention carries the periphery's leakage, so neither pin measures the array.
     - Row loses its meaning
     - The sleep bench takes the current into the array as the retention switch's current (the vret pin feeds nothing else) plus the header's channel current, and prints the vret and vdd pins beside it. The header's leakage is taken on rf_pwrsw alone.
     - Done: sleep bench (sleep_current, and the pin currents printed), pwrsw bench (pwrsw_header_leakage), and signoff/rf_array.toml for the array alone.
   * - P6
     - A three-cycle wake-up needs vdda within 24 mV of vdd about 4 ns after the header turns on at ss and 0 C, which a 150 uA header misses.
     - Budget missed
     - A 12 um header whose gate driver sets its turn-on edge, with a 1.9 pF MIM reservoir on vdda, so the wake-up is one cycle.
     - Done: wake bench at ss, 0 C (wake_shortfall) and ff, 1.32 V, 0 C (wake_peak_current), pattern at every corner (wake_up_cycles).
   * - P7
     - Reset raising slp without a clock grounds both write bitlines through three stages of rf_wdrv while the wordline falls only after about nine, so the row being written sees 0.3 ns of both bitlines low.
     - Loses data
     - rst_n raises slp only once wr_en is low. The reset term does not feed the write clock's replica, so no combinational loop runs through the clock gate.
     - Done: logic bench (reset in a write phase, in a wake-up and in retention). The recorded transistor run of rst_n in a write phase, checking the written row and the others, is in doc/records.md.
   * - P8
     - With the clock running in sleep, rf_ctrl's clock buffer, flip-flops and latches draw 130 uA at tt and 161 uA at ff, 70 C, against 1.31 uA of leakage with the clock stopped.
     - Budget missed
     - In RET the sequencer stops clk_core through a latch and NAND2 clock gate, so only its own flip-flops see the clock.
     - Done: row retention_current_clocked (sleep bench at ff, 1.32 V, 70 C, 20 uA or less), with the clock-stopped figure printed beside it.

Review of the last landing
--------------------------

These were found by runs and a reading of the landed design (before the power modes) at a design review, and each is mended as below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R4
     - The block benches of the mismatch rows loaded their lines with 5.5 to 6 fF of typed wire, and the sizing comments assumed 3.5 to 5 fF, while the drawn array extracts 11.4 fF on rbl, up to 15.9 fF on the write bitlines, 14.7 fF on rwl and 16.4 fF on wwl. rdcol_sense at ss went from 0.560 to 0.669 ns with the extracted loads.
     - Figures optimistic
     - sizing/line_loads.py takes every line's capacitance from the extracted netlist that signoff simulates, the block benches load their lines from that table, undrawn wires are estimated at 0.25 fF/um (the predecoder lines of rf_rowdec among them), and the sizing comments of rf_rowdec, rf_wdrv and rf_rdcol give the extracted loads.
     - Done: cell_write, rdcol_keeper and rdcol_sense in CI with the extracted loads, and a unit test of the table's reader.
   * - R5
     - The datasheet's split of the read access put bench buffers inside the interval.
     - Misleading figure
     - The read_access bench measures the split itself, stage by stage from the clk pin, on bit 0.
     - Done: read_access in CI prints each stage, and the datasheet quotes that run.
   * - R6
     - dout glitches high during a read of 0 after a 0, because the output latch opens onto the precharged rbl before rwl rises.
     - Undocumented output behaviour
     - The glitch is kept, since closing the latch until rbl is valid would add its own delay to every read. The datasheet gives the output hold time at ff, 1.32 V, 0 C and draws the glitch.
     - Done: recorded run output_hold (doc/records.md).
   * - R7
     - The datasheet said that ren gates no decoder, but ren makes rd_en and le.
     - Untested setup
     - The read-setup run moves ren late together with raddr, after an idle cycle.
     - Done: make read-setup (doc/records.md).
   * - R8
     - The sleep bench started all 512 storage nodes at the metastable point.
     - False figure possible
     - Every macro deck starts each cell in a defined state, and the sleep bench prints the smallest |q - qb| of the 256 cells when it measures.
     - Done: sleep in CI.
   * - R9
     - The pattern ran 14 minutes a corner against a time-out of 40, and CI took 129 CPU minutes, so a slower or shared machine timed out.
     - Nothing lands
     - Quiet stretches take a 2 ns largest step, pins are driven through a source impedance without kit buffers, reset ends in the first cycle, the wake bench runs at the one corner the pattern does not cover, and every bench's time-out is at least four times its run.
     - Time-outs done: the pattern's is 100 minutes against at most 17.4 minutes a run. The CPU budget is not met: the run of .ci/run of 3622dbb took 154.6 CPU minutes against 130, listed in signoff/pending as ci_cpu_budget, with the table in the README.
   * - R10
     - The retention model marked a figure as a bound whenever any walk was censored, its 256-bit law was not stated, the TTE sweep ordered 0 C below 70 C at 0.4 V, and the weak-state selection was untested.
     - Untrustworthy figure
     - A figure is a bound only where a stage of its own chain was censored, and the bench prints how many. The exponential law and its reason are stated. The sweep allows the budget its steps and prints bound or estimate at every point, and the order at 0.4 V is shown to come from the bounds. The weak-state selection is tested through the bench's own code.
     - Done: unit tests, tte in CI, and the TTE sweep in doc/records.md.
   * - R11
     - With the clock running in sleep the macro drew 130 to 161 uA.
     - Budget missed
     - See P8.
     - Done: retention_current_clocked in CI.


Review of the power modes as built
----------------------------------

Found by runs and a reading of the landed design with the power modes, at a design review held by reviewers who each took one kind of failure (circuits and waveforms, mode changes, power and current, the retention model, the floorplan). None failed a row of the specification; each is a measurement that could not see what it claimed, a missing datasheet figure, or an untested path. Q10 to Q12 concern the assembled macro and come with it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Q1
     - Every macro deck's first operating point fails on a singular matrix, and the gmin stepping after it drops the .nodeset lines: at tt all 256 cells started within 0.1 mV of q = qb, at ss every cell at q = 0, and the check at 499 ns could not see it.
     - Coverage lost silently
     - Every macro deck holds the state with .ic and prints, at its first output point, the smallest abs(q - qb) and the cells off their intended state (doc/notes/bench-array-start-state.md).
     - Done: rows pattern_start_off and pattern_start_split, and the same for read_access, sleep, power and wake, at the corners of each bench's own rows.
   * - Q2
     - retention_vdda_low ended at W0 + 0.5 ns, before the wake-up dip, the lowest vdda of a retention (0.05 mV printed, 3.05 mV real at ff, 1.32 V, 70 C).
     - Row loses its meaning
     - The window runs from E2 until the header has taken vdda halfway back to vdd after W0, past the dip, and the settled drop before W0 is printed apart (vdda_settled_drop_mv).
     - Done: pattern and wake benches, row retention_vdda_low.
   * - Q3
     - At each entry vret sinks the charge of vdda and the reservoir (0.42 to 0.45 mA peak, 1.97 pC in 30 ns at ff, 1.32 V), so a regulator that only sources would rise by Q/C.
     - Integration hazard
     - The datasheet gives the peak, the charge and the decoupling that vret needs; the design keeps giving the charge back to vret.
     - Done: the pattern and wake benches print vret_sink_peak_ma and vret_sink_pc at every run; the datasheet quotes CI.
   * - Q4
     - Trapezoidal integration at reltol 1e-3 rang on the switch currents, and gear with trtol=1 moved the wake-up dip and the vdd pin's peak by up to 37 %.
     - Figures off by up to 37 %
     - The wake bench, which holds the rows at ff, 0 C, integrates with gear in CI. The pattern, five times as long, keeps trapezoidal integration in CI and is run once with gear at ss and ff; the wake bench is run once with trap. doc/records.md gives both.
     - Done: make gear-check (recorded).
   * - Q5
     - At ss, 1.08 V, 0 C the one-cycle wake-up rests on the clock's high phase at W0 and on slp's path delay, and a short rst_n pulse in retention releases slp while vdda is still low. The logic bench took vdda's rise as 1.5 ns.
     - Rule broken at a limit
     - The datasheet gives the minimum clock high time at W0 and the minimum rst_n low time in retention. The logic bench takes the macro's 4.2 ns from the edge to vdda within 24 mV of vdd, and the macro's delays of slp after the falling edge and after rst_n, and runs a 5 ns reset in retention.
     - Done: the pattern and wake benches print vdda_up_ns, slp_fall_delay_ns and min_high_at_w0_ns; make wake-limits (recorded) runs a 3.3 ns high phase at W0 and rst_n pulses of 2 and 8 ns in retention at ss; logic_failures.
   * - Q6
     - The retention switch runs near threshold at ss, 1.08 V, 0 C: vdda settles within 5 mV of vret in 38 ns at 0.5 V, 190 ns at 0.6 V and stays 125 mV above vret after 400 ns at 0.65 V.
     - Unstated limit
     - The datasheet states vret's range (0.5 to 0.6 V) and the settle time at its top end; above 0.6 V vdda only settles slowly, with no loss of data, since it settles from above.
     - Done: the pwrsw bench prints vret_settle_ns at every corner; make vret-settle (recorded) at 0.5, 0.6 and 0.65 V.
   * - Q7
     - Leaving RET flipped two one-hot state bits that took sleep through different gates, so a sleep edge in the setup and hold window could leave ready high with the array on vret.
     - Loses data at a limit
     - Three state bits in which each step that samples sleep moves one bit, and ready from a falling-edge register of its own. The documents say that the bench's assertion that hdr_en and ret_en are never high together holds at zero delay, and that rf_pwrsw's interlock keeps the switches apart.
     - Done: the logic bench checks that every step out of ACTIVE or RET moves exactly one bit, on the RTL and the mapped netlist (logic_failures); the one-hot code fails it.
   * - Q8
     - Seven mutations of the retention model passed every test: the weak state swapped at bench.run's call, the bound flag forced, k = 1 inside the chain, the capacitance halved three ways, and the coupling's sign flipped.
     - Untrustworthy figure
     - Tests through the bench's own code in both signs, chain tests with two and three censored stages, capacitance compared in fF with no absolute tolerance, and a walk that reaches the coupling away from the hold state (doc/notes/retention-untested-paths.md).
     - Done: tests/test_retention.py; each mutation was run and caught.
   * - Q9
     - The reservoir's plates over part of the array load some read bitlines only; the header's current is read by device name, which extraction renumbers; rf_rowdec's schematic held 8 ideal capacitors.
     - Mismatch by layout; rows lose their vector
     - rf_rowdec's capacitors left its schematic with its layout key. The reservoir tile and the header's probe at a port come with rf_pwrsw's layout.
     - Done for rf_rowdec; the rest to come with the assembled macro.
   * - Q10
     - One rf_rowdec leaf serving both ports would drive the read decoder into wwl in every other row; a decoder vdd rail abutting the array shorts vdd to vdda.
     - Loses data; shorts supplies
     - One leaf with Metal3 bars and the stubs drawn at the level above; a 1.8 um band with no Metal1, Metal2 or n-well along the edge facing the array (doc/floorplan.md).
     - Plan and leaf done (the reviewer's stubs beside the real array were clean); the assembled macro's lvs to come.
   * - Q11
     - vdda's IR drop in the drawn array adds 10 to 15 mV to the droop at the header.
     - Budget missed, unseen
     - Metal4 mesh with rf_pwrsw.
     - To come with the assembled macro.
   * - Q12
     - The kit's power grid would cross the reservoir's top plate.
     - Integration short
     - LEF blockage over the tile.
     - To come with the macro's views.

The review also asked for the active power at every corner (make power-corners, recorded, in the datasheet), for the datasheet to say what rst_n in retention does to the stored words (make wake-limits, recorded), and for the stopped-clock vdd current at tt settled (the sleep bench held 20 us before a 1 us window, recorded).

Review of the floorplan of the drawn periphery
----------------------------------------------

The floorplan of rf_rdcol, rf_wdrv and rf_rowdec (doc/floorplan.md) and the pitch module that every drawing script imports (layout/pitch.py) were read, before any block was drawn, by one reviewer who had no part in them. The reviewer read them against the kit's KLayout decks, the drawn array, the extracted line loads and the schematics, and ran the kit's main and maximal decks on scratch shapes placed beside the real array's GDS. "Shown by a run" names such a case; the others were worked by arithmetic or by reading. Each fix is in the plan and the pitch module; the seams themselves are checked by the assembled macro's drc and lvs, which come with the macro's placement.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - The tap columns stick out past the array's top and bottom edges by more than the plan listed: Activ 0.15, pSD 0.20, Via1 and Via2 0.095 and a vss Metal2 pad 0.24 um at +0.75 to +1.05 um. A column block's Metal2 control line 0.25 to 0.45 um above the edge passes its own check and fails M2.b (0.15 against 0.21 um) beside columns 0, 7, 8 and 15 (shown by a run).
     - Breaks a check
     - Every stick-out is listed in pitch.TAP_EDGE_SHAPES and in the seam table, and column blocks keep Metal2 0.39 um from the edge (pitch.COLUMN_METAL2_KEEPOFF).
     - Drawing rule of rf_rdcol and rf_wdrv, done; the seam is checked by the assembled macro's drc (to come).
   * - F2
     - The same control line 0.10 to 0.30 um above the edge, carried over a slot cell, merges with the pad and its Via2 onto the vss strap, shorting le, pre_b or slp to vss with both decks clean (shown by a run).
     - Loses data
     - As F1; each drawing script names the heights of its rails and control lines, which the slot cells meet.
     - As F1; the assembled macro's lvs (to come).
   * - F3
     - The decoder seam left out the array's Metal3 straps, 0.20 um inside the side edges. A wordline bar reaching the edge fails M3.b and, being 1.67 um wide, M3.e (shown by a run).
     - Breaks a check
     - Every Metal3 of a side block stops 0.04 um short of the edge (pitch.SIDE_METAL3_KEEPOFF).
     - Drawing rule of rf_rowdec, done; the assembled macro's drc (to come).
   * - F4
     - A slot cell's well carried down to the edge covers the array's vss tie in the tap column (NW.c, NW.f, pSD.c, LU.a, shown by a run).
     - Breaks a check
     - Over a tap column the well stops 0.39 um from the edge.
     - Drawing rule of the slot cells (to come with the assembled macro).
   * - F5
     - "Metal1 within 0.33 um of the edge is vss only" lets a leaf rail merge with the array's into a 0.48 um rail, and leaf Metal1 0.18 um above it then fails M1.e (shown by a run).
     - Breaks a check
     - The leaf's vss rail lies on pitch.VSS_RAIL about the edge, and other Metal1 keeps 0.22 um from it.
     - Drawing rule of rf_rdcol and rf_wdrv, done; the assembled macro's drc (to come).
   * - F6
     - ip/make_netlists.py counted the three blocks as drawn before any had a layout key, so the schematic strips got le and pre_b at 18.4 instead of 33.2 fF and slp at 24.3 instead of 53.8 fF, while rf_rowdec kept its ideal capacitors.
     - Degrades margin
     - The script takes the drawn blocks from the layout keys of signoff/rf16x16.toml, and rf_rowdec's capacitors leave its schematic in the commit that adds its key.
     - Done: make check-generated in CI fails when the top level does not follow the keys.
   * - F7
     - The plan said a column block could not tie to the shared vss rail for lack of room; a P+ tie to 0.30 um past the edge with pSD 0.05 um past it is clean (shown by a run).
     - Unclear plan
     - The reason is corrected; each leaf keeps its own ties so that its own check holds.
     - Plan, done.
   * - F8
     - The predecoders' 72 devices need about 180 um2, against the plan's 10 x 15 um.
     - Unclear plan
     - The plan takes 10 x 20 to 25 um, moves rf_ctrl's band down and lengthens the side runs and the wd runs.
     - Plan and the top level's wire estimates, done.
   * - F9
     - le, pre_b, slp, hdr_en and ret_en run up the side with no channel or layer named.
     - Unclear plan
     - A 2.5 um channel of five Metal3 tracks left of the read decoder.
     - Plan, done; drawn with the macro's placement (to come).
   * - F10
     - The plan read line_loads.csv as wbl and wblb loaded unequally (12.9 and 15.9 fF); those are the minimum and the maximum over columns, and the two lines' means are 15.56 and 15.48 fF.
     - Unclear plan
     - Restated; the drivers are sized for 15.9 fF.
     - Plan, done.
   * - F11
     - rf_pwrsw and the spare corner are not neighbours of columns 0 and 15 (a slot cell lies between), and the dummy poly only helps if the sense NMOS is clear of every leaf edge.
     - Unclear plan
     - The sense NMOS lies at least 1 um from every edge of its leaf (pitch.SENSE_CLEARANCE).
     - Drawing rule of rf_rdcol, done.

The reviewer found sound: one rf_rowdec leaf with Metal3 bars and the stubs drawn at the level above meets the right tracks on both sides (stubs placed from pitch.wordline_y beside the array were clean on both decks); NW.b1 between a decoder's vdd well and the array's vdda wells at 1.80 um; a column leaf's well reaching its edge over a bit column; the array's rails and wordlines ending exactly on its side edges; latch-up ties only adding up on assembly; the sizes of the leaves; the wire estimates; and equal predecoder lines for the two ports.


Review of the write data latches in the drivers
-----------------------------------------------

The move of the 16 write data latches from rf_ctrl into the write drivers was read before it landed by one reviewer who had no part in it. The reviewer read a working copy whose configuration still held placeholders and whose drawn driver had no latch yet (W1, W2), worked cases from the netlists, and ran a deck of the routed rf_ctrl with 16 schematic drivers, 20 fF on each bitline and the top-level wire at ff, 0 C, fs and ss, the sign-off timing at both corners, the logic bench with and without the planted fault, and cell_write at ff. Each fix below is built.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - The new latch-hold row had no limit yet, so the configuration did not parse and every signoff run and the netlist generator stopped.
     - Breaks CI
     - The rows write_latch_hold (at least 0.035 ns) and write_latch_keep (at most 300 mV) have their limits and reasons.
     - signoff validate, and CI's signoff run of rf16x16.
   * - W2
     - The drawn rf_wdrv still had six ports and no latch, so its lvs and every macro deck would fail, and the estimate of wle assumed a run inside the leaves that was not drawn.
     - Breaks CI
     - The leaf is redrawn with the latch row (3.69 x 9.84 um), wle on Metal2 across it, and wleb and lx named in its extraction (1.62 fF of wle wire a leaf).
     - signoff/rf_wdrv.toml in CI: drc, lvs (22 devices), pex and cell_write_extracted.
   * - W3
     - With wle from an inv_4 on clk_core, the transistors kept 47 ps from wleb at 90 % to the first wd at ff, 0 C, and the flow's hold check, with 0.05 ns for the local inverter where the transistors take 37 to 101 ps, had 0.7 ps of slack at the fast corner.
     - Margin
     - wle comes from a copy of the core clock gate's NAND2, so it falls ahead of clk_core, and the check adds the local inverter's delay as the macro's power bench shows it at ss and ff (0.17 ns at slow, 0.06 ns at fast).
     - logic_flow's hold row (0.085 ns, CI); write_latch_hold at every pattern corner (0.092 ns at ff, 70 C to 0.179 ns at ss, CI).
   * - W4
     - write_latch_hold times only the input gate's PMOS turning off, and write_hold only sees a bitline crossing 50 %, so a latch node that sags while the old wordline is still high would pass both.
     - Untrustworthy figure
     - The pattern measures the largest move of every driver's lx from the rising to the falling edge, at most 300 mV. No circuit fault is planted on it, since a fault on the pattern reruns it at five corners.
     - write_latch_keep at every pattern corner; cell_write moves d while its driver's latch is closed and the wordline still high, and a latch held open leaves the second write nothing to flip, so cell_write gives no write_one_ns and its rows fail (a run of ours at sf on the schematic).
   * - W5
     - The logic bench's macro model latches wd as it was before the edge's time step, so it passes whatever the order of wd and wle.
     - Coverage gap
     - The model keeps that, and names the pattern rows that time the race. It checks instead that the address and data at the array hold for 2 ns after wr_en falls, the wordline's tail.
     - logic bench. A fault of ours that takes wle from an AND2 instead of the NAND2, applied by hand to a copy, fails it (4,701 failures). It is not planted in CI, since a fifth fault on rf16x16 leaves each fault run one job and the model fault's 200 samples then took 16.4 minutes alone (CI of 7704714).
   * - W6
     - By arithmetic on the clock pins alone, the saving would be 3 to 6 uW, against the 29 uW by which the row was missed.
     - Goal not met
     - Shown wrong by the run: the bench reads 0.570 mW against 0.629 mW, since the kit latches also switched their internal nodes with the data.
     - power at tt.
   * - W7
     - The plan and the block diagram still show the write data latches in rf_ctrl.
     - Documents
     - The README's diagram and this record are updated. The plan is the specification's document and is not ours to edit.
     - Reading.

The reviewer found sound: the bitlines settle 256 ps (ff, 0 C), 474 ps (fs) and 575 ps (ss) before wr_en rises, more than before since the latch's wd wire is gone; the keeper's charge sharing (about 0.4 fF against 3.2 fF on lx, while the input gate is still on); the keeper in sleep, where dn held high pulls a closed latch's lx low with no static current and the latch reloads before the next wordline; reset, power-up, the entry and the wake-up, with clk_core gated low in retention so that the latch stays open; a stopped clock in either phase; a short high phase, whose bound is still the replica delay; and the same-address read during a write. The reviewer did not check mismatch on the race, the RC of the wle wire, ff at 70 C or sf, or the whole-macro benches.
