# rf_pwrseq

rf_pwrseq is the power-mode sequencer of rf16x16. It is a SystemVerilog module inside rf_ctrl, so it is mapped by the same Yosys script, flattened, and placed and routed with rf_ctrl by the same flow. It holds one state machine, the slp register, the clock gate of its own registers, the clock gate of the rest of rf_ctrl, and the output buffers of ready, hdr_en and ret_en.

## Ports of rf_ctrl

Three outputs follow slp, so the subcircuit's pin order is clk rst_n sleep ren raddr0..3 wen waddr0..3 wdata0..15 ra0..3 rd_en le pre_b wa0..3 wr_en wd0..15 slp ready hdr_en ret_en vdd vss.

| Port | Direction | Driver | Load in the constraints | Function |
|---|---|---|---|---|
| sleep | in | | | Retention request, sampled at the rising edge in ACTIVE and in RET only |
| slp | out | sg13g2_buf_4 | 60 fF | Sleep clamps of the write drivers and read columns |
| ready | out | sg13g2_buf_2 | 7 fF (user flip-flop and wire) | High at a rising edge when the requests sampled there will be executed |
| hdr_en | out | sg13g2_inv_2 | 8 fF (rf_pwrsw input, 20 um of wire) | Header of vdda on |
| ret_en | out | sg13g2_buf_2 | 8 fF (as above) | Retention switch of vdda on |

ready leaves a flip-flop of its own at the falling edge, and has an output delay of 1.5 ns in the constraints, the same wiring budget as the inputs.

## States

The state register has three bits, and each step that samples sleep moves exactly one of them: ACTIVE to ENTER1 moves bit 1, and RET to ACTIVE moves bit 2. sleep comes from the always-on domain and may move inside the register's setup and hold window, and a flip-flop that then fails to capture, or resolves late, leaves either the old state or the new one. With the former one-hot code, leaving RET moved two bits through two gates, and a late sleep edge could leave 1001: ready high with the array still on vret, and the requests of one cycle executed there. A synchroniser on sleep would have cost the one-cycle wake-up.

hdr_en and ret_en come from bit 2 alone through an inverter and a buffer, so they are never requested together, whatever sleep does. That holds at the bit. At every wake-up the two gates' outputs cross, both above vdd/2 for 33 to 82 ps (the inv_2 falls while the buf_2 rises; runs of the design review of the power modes as built), so the logic bench's assertion that they are never high together holds only at zero delay; rf_pwrsw's own interlock, which turns each switch on only once the other's gate is at its off level, keeps the switches apart.

ready is a register of its own at the falling edge, which takes state == ACTIVE, so the pin never samples sleep either and stays a register bit. It rises half a cycle after W0 (or after the first edge after reset) and falls half a cycle after E0, so every rising edge sees it as the requests there are treated. Inside rf_ctrl the requests are gated by active, the decode of state == ACTIVE, which settles at the rising edge as the one-hot bit did; it moves one bit on entering or leaving ACTIVE, so it never mixes two states.

| State | Register | ready (after the falling edge) | hdr_en | ret_en | Next state at a rising edge |
|---|---|---|---|---|---|
| RESET | 000 | 0 | 1 | 0 | ACTIVE |
| ACTIVE | 001 | 1 | 1 | 0 | ENTER1 if sleep, else ACTIVE |
| ENTER1 | 011 | 0 | 1 | 0 | ENTER2 |
| ENTER2 | 010 | 0 | 1 | 0 | RET |
| RET | 101 | 0 | 0 | 1 | RET if sleep, else ACTIVE |

Any other code returns to ACTIVE at the next edge.

## Sequence

E0 is the rising edge that samples sleep high in ACTIVE, and W0 the one that samples it low in RET. slp is a register on the falling edge, which takes ENTER2 or RET.

| Edge | State after it | Requests sampled there | ready after it | slp | hdr_en, ret_en | clk_core |
|---|---|---|---|---|---|---|
| E0 | ENTER1 | executed | low from the falling edge after E0 | low | 1, 0 | runs |
| E1 | ENTER2 | ignored | low | rises at the falling edge after E1 | 1, 0 | runs |
| E2 | RET | ignored | low | high | 0, 1 from E2 | rises at E2, then held low |
| RET, sleep high | RET | ignored | low | high | 0, 1 | held low |
| W0 | ACTIVE | ignored | high from the falling edge after W0 | falls at the falling edge after W0 | 1, 0 from W0 | held low |
| W1 | ACTIVE (ENTER1 if sleep) | executed | high (low if sleep) | low | 1, 0 | runs |

The write sampled at E0 ends a replica delay after E1, about 3 ns before slp rises at 125 MHz. The clock may stop from E2 on. sleep sampled high at W1 starts a new entry with W1 as E0.

Requests are gated by active. wen is registered as wen & active at the rising edge, and ren is latched as ren & active while clk_core is low, so each takes the state as it was before the edge. The replica NAND3 and the read clock gate take the inverted slp register, and precharge is held off by slp (pre_b = clk_core | le | slp).

## Core clock gate

clk_core, the clock of the other 34 clock pins of rf_ctrl, is NAND2(clk, run) followed by an inv_8 in place of the former buf_8. run = (state != RET) is held in a latch that is transparent while clk is low, so run moves only in the low phase and clk_core has no glitch. clk_core takes every edge up to and including E2 and every edge from W1 on. In RET the sequencer's own clock gate, below, stops its registers too. A second NAND2(clk, run) gives wle, the latch enable of the write drivers, which is clk_core inverted a gate sooner and stays high while the gate is stopped.

The gate is slower than the buf_8 it replaces. On the routed rf_ctrl with its wire capacitance, OpenSTA at the slow corner (1.08 V, 125 C) gives 0.256 ns from clk to clk_core against 0.170 ns, and 0.718 ns from clk to rd_en against 0.624 ns. At the fast corner (1.32 V, -40 C) clk to rd_en goes from 0.273 to 0.323 ns. On the kit's transistors, a scratch deck of the routed rf_ctrl alone (clk through a buf_4, other inputs through buf_1, the output loads of the constraints, ss, 1.08 V, 0 C) gives 0.732 ns from clk to rd_en against 0.636 ns without rf_pwrseq, and 0.762 against 0.665 ns to le. The read access of the whole macro at ss, 1.674 ns before, should therefore grow by about 0.1 ns, which has not been simulated. The later clk_core also costs hold margin at the inputs, which the pin timing below shows.

## Sequencer clock gate

The sequencer's clock buffer (u_seq_clk_buf, a buf_2 on clk) drives only the run latch and a kit clock-gate cell, u_state_clk_gate (sg13g2_lgcp_1), whose output clk_state clocks the three state flip-flops at its rising edge and the slp and ready flip-flops at its falling edge. The gate's enable is high where the registers can move: in RET only with sleep low, in ACTIVE only with sleep high, and in every other state. Both the run latch and the gate's latch are transparent while clk is low, so the gate takes the state and sleep as they are at the rising edge. In RET with sleep high the state register would take RET again and the slp register 1, and in ACTIVE with sleep low the state would take ACTIVE, slp 0 and ready 1, so clk_state stays low in both and none of them sees an edge. The enable is high in the low phase before E0 and before W0, so those edges and the falling edges after them reach the registers as before; the sequence and the outputs do not change. Stopping the gate in ACTIVE took 18 uA off the macro's active current at tt (doc/notes/active-power-drawn-periphery.md).

- sleep is sampled by the gate's latch at the same rising edge as by the state register, so it keeps the setup and hold of a synchronous input and may move freely only while the clock is stopped. A pulse that rises or falls in a high phase acts at the next rising edge, as before.
- Clock stopped low in RET: the latch is open, the enable follows sleep, and the first rising edge after sleep falls is W0. Clock stopped high: the latch holds, and the enable takes sleep in the next low phase.
- Reset clears both registers at once whatever clk_state does. After a reset in RET the state is RESET, so the enable is high from the next low phase; in a wake-up the state has already left RET.
- Taking run instead of decoding the state keeps the state bits at their former fanout; see the flow failure below.

Before the gate, the sleep bench of the whole macro (ff, 1.32 V, 70 C) drew 23.5 uA in RET with the clock running at 125 MHz and 1.62 uA with it stopped, against a budget of 20 uA; the difference is about 140 fF switched a cycle. In RET with sleep high the clock now reaches only the clk inputs of u_clk_nand, u_wle_nand and u_seq_clk_buf, the buffer itself, its 1.3 fF net, the gate's clock pin and the run latch's gate pin. From the kit's fast library (1.32 V) and the routed wire capacitance this is about 55 fF a cycle (pins and wire 21 fF, the internal energy of the buffer 14 fF, of the gate 11 fF and of the latch 11 fF), or about 9 uA, where the same count gives about 160 fF for the sequencer before the gate. The current with the clock running should therefore fall to about 10 uA. This is an estimate; the macro has not been simulated on transistors with the gate.

### Flow failure of the first gate

The first version decoded the enable as NOT (state == RET AND sleep). The flow's own mapping then gave state[3] nine loads, one over the platform's maximum fanout of 8, and the timing-driven global placement stopped with RSZ-3006: it tried to put a buffer on the net and could not, since two of its loads, u_hdr_inv and u_ret_buf, are dont_touch. The enable now takes run, which is the same decode latched in the same phase, and adds no load to the state bits.

## Reset

rst_n low clears the state register and the slp register at once, which turns the header on, the retention switch off and ready low. The slp pin is the slp register OR (!rst_n AND !wr_en), so reset raises slp only once wr_en is low and a write in its low phase finishes on its own row. The replica's awake input takes the register alone, since the reset term passes through wr_en and would close a loop through the write clock gate. The run latch has no reset, so clk_core keeps running in reset (the write address and data registers clear at a rising edge). When rst_n rises, slp falls with it, the next rising edge enters ACTIVE, ready rises at the falling edge after it, and requests are executed from the edge after that.

The slp register takes 0 for at least two cycles after reset, so the release of rst_n is not timed against the falling edge (a false path in the constraints).

## Power-up

The latch inside the write clock gate (sg13g2_lgcp_1) has no reset and can power up set. The sequencer's own registers are cleared by rst_n, so hdr_en is 1, ret_en is 0 and ready is 0 as soon as rst_n is low.

- Clock running with rst_n low: while clk_core is low the gate's clock is high and its latch is closed, so a latch that powered up set holds wr_en high, and slp stays low, until clk_core first rises plus the replica delay. That is the first rising edge of clk, or the second if the run latch powered up at 0 in a high phase. The pulse writes the word on wd to the row on wa, both unknown. The first high phase of clk_core lets the latch take the cleared enable, wr_en falls and slp rises, and no wordline pulses after that while rst_n is low.
- Clock stopped low with rst_n low: the same pulse lasts until the clock starts. With the latch powered up clear, wr_en stays low and slp high.
- Clock stopped high with rst_n low: if the run latch powered up at 1, clk_core is high, the gate's clock is low and its latch takes the cleared enable, so wr_en is low and slp high. If the run latch powered up at 0, clk_core is low and the case is that of a clock stopped low.

The latch inside the sequencer's clock gate has no reset either, but the state and slp registers are cleared by rst_n whatever their clock does, and the gate takes the cleared state in the first low phase of clk. The array holds no data at power-up, so the stray write loses nothing. The former rule of powering up with sleep high no longer holds the gate's clock low, because sleep is now only sampled at rising edges. The logic bench starts its kit-cell models unknown and sees every output known after two cycles of reset with the clock running. It cannot show a latch that powers up set.

## Timing of the routed rf_ctrl

From `python3 logic/flow/report.py` and `make pin-timing` on the routed rf_ctrl of this version, with the sequencer clock gate (routed, slow 1.08 V 125 C and fast 1.32 V -40 C, 5 % derate). The earlier figures are from the same commands on the version without rf_pwrseq and on the first version with it, before the sequencer clock gate.

| Figure | Without rf_pwrseq | With rf_pwrseq | With the sequencer clock gate |
|---|---|---|---|
| Setup slack | 0.107 ns | 0.102 ns | 0.105 ns |
| Hold slack | 0.155 ns | 0.060 ns | 0.078 ns |
| Router violations | 0 | 0 | 0 |
| Cells, mapped (routed) | 95 (99) | 123 (127) | 124 (129) |
| raddr hold at the pins, slow (fast) | 0.111 (0.046) ns | 0.240 (0.113) ns | 0.222 (0.097) ns |
| wen setup at the pins, slow (fast) | 0.121 (0.033) ns | 0.015 (-0.015) ns | 0.009 (-0.020) ns |
| rst_n setup at the pins, slow (fast) | 0.895 (0.367) ns | 0.850 (0.343) ns | 0.826 (0.352) ns |
| sleep setup at the pins, slow (fast) | 4.110 (4.033) ns | 0.469 (0.184) ns | 0.285 (0.107) ns |

The worst hold is now raddr into the read address latches, which close on clk_core. The repair of the flow would have put four delay gates (0.53 ns at slow) on raddr, which would add to the read setup time, so the raddr nets are held as they are. sleep is now sampled at the rising edge, so its setup is that of a flip-flop. The state flip-flops take clk_state, later than clk by the clock gate, and the gate's own latch is one gate from the pin, so the setup of sleep is smaller with the gate; the hold slack at the gate's enable is 0.35 ns at slow.

## Verification

The logic bench (`python3 logic/run_bench.py`, Icarus with the kit's Verilog models) runs the RTL and the mapped netlist and gives 19,371 checks and 0 failures on each, and 0 unknown outputs after reset. Besides the earlier cases it holds:

- a reference model of the sequencer, against which ready is checked at every rising edge, and ready, hdr_en, ret_en and slp half a nanosecond after every clock edge and at once when rst_n falls
- the edges of clk_state counted in every cycle: none in a cycle that starts in RET with sleep high, and one rise and one fall in every other (with the gate's enable held high, the bench gives 259 failures on each view)
- sleep pulses of one, two and three cycles that rise in ACTIVE, ENTER1, ENTER2, RET and the wake-up cycle, and every sleep pattern of eight cycles, with random requests in every cycle
- sleep requested with the last write, which is read back at W1
- the clock stopped for 20 us in RET in either phase, with sleep falling during the pause
- reset in a write phase, during a wake-up (in either phase) and in RET (clock running, and clock stopped)
- assertions that hdr_en and ret_en are never high together, that slp rises only at a falling edge or under reset and never while wr_en is high, that clk_core rises once in every cycle that does not start in RET and never in one that does, and that the count of wordline pulses equals the count of requests taken
- a macro model that loses its data when vdda is on both switches or floats for more than 1 us, and that flags an access or a falling slp within 1.5 ns of the header turning on, or the retention switch on with slp low

The planted fault tests/faults/pwrseq_slp_at_rising_edge.patch clocks the slp register at the rising edge from the next state. The bench then gives 1,792 failures on each view.

The routed rf_ctrl with the sequencer clock gate has not been simulated on transistors in the whole macro.
