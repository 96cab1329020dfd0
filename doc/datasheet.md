# rf16x16 datasheet

rf16x16 is a 16-word by 16-bit register file with one write port and one read port, a hard macro for the always-on domain of a microcontroller on IHP SG13G2, built from sg13_lv MOS. The periphery runs from vdd (1.08 to 1.32 V) at up to 125 MHz from 0 to 70 C. The array has a supply of its own (vdda), equal to vdd in operation and lowered to 0.6 V in sleep, when it alone holds the data. The cell is an 8T cell: a cross-coupled pair sized for sleep leakage and hold margin, two write access devices on complementary write bitlines, and a two-transistor read stack that never loads the storage nodes. The read port precharges each read bitline and senses it with a skewed inverter behind a half-keeper, and each output bit has a latch.

## Pins

| Pin | Direction | Function |
|---|---|---|
| clk | in | Read phase while high, write phase while low |
| rst_n | in | Reset, active low |
| ren, raddr[3:0] | in | Read request, sampled at the rising edge of clk |
| wen, waddr[3:0], wdata[15:0] | in | Write request, sampled at the rising edge of clk |
| sleep | in | Retention, a level: no access, wordlines and bitlines at ground |
| dout[15:0] | out | Read data, valid an access time after the rising edge, held until the next read |
| vdd | supply | Periphery and control, 1.08 to 1.32 V |
| vdda | supply | Array, equal to vdd when active, 0.6 V in sleep |
| vss | ground | |

## Operating conditions

| Quantity | Range |
|---|---|
| vdd | 1.08 to 1.32 V |
| vdda, active | equal to vdd |
| vdda, sleep | 0.6 V (held to the ten-year figure below; 0.5 V is the stretch target, also met by the model) |
| Temperature | 0 to 70 C |
| Clock | up to 125 MHz (8 ns); it may stop in either phase and run as slowly as the always-on domain needs |
| dout load | a flip-flop input and about 5 fF of wire, as in every bench |

## Operation

A request on the pins is sampled at a rising edge of clk and executed in the cycle that this edge starts. The read wordline fires while clk is high, and the output latches close on the falling edge. The write wordline fires while clk is low, from a replica of the write path's delay after the falling edge until the next rising edge. A read and a write to one address in one cycle therefore return the old word. In a cycle with ren low, dout keeps the word of the last read, and the read bitlines are precharged in every low phase.

```
                 sample            sample
clk          ____/~~~~~~~~~~~~\___________/~~~~~~~~~~~~\________
ren, raddr   ==X=====A=====X==============X======B=====X========
wen, waddr,  ==X=====A=====X==============X======B=====X========
wdata           |<-setup->|<-hold->
rwl (row A)  _______/~~~~~~~~~\_______________________________   read of A while clk is high
wwl (row A)  ________________________/~~~~~~~~\______________   write of A while clk is low
dout         ====old=====X==========word of A (before the write)=
                 |<-access->|
```

The input timing is given at the pins, against clk rising at 50 % of vdd.

| Input | Setup | Hold | Source |
|---|---|---|---|
| ren, raddr[3:0] | 0.3 ns | 0.15 ns | Setup: read-setup runs of the whole macro at ss, 1.08 V, 0 C, where raddr moves late before two reads; every read was right down to the smallest setup run, 0.09 ns at the pins, so the predecoder has settled (doc/records.md). ren was not moved late; it passes a latch of the same kind and gates no decoder. Hold: flow timing of the routed rf_ctrl, slow and fast, 5 % derate (0.11 ns at most). |
| wen, waddr[3:0], wdata[15:0] | 0.2 ns | 0.1 ns | Flow timing of the routed rf_ctrl, slow and fast corners, 5 % derate (0.17 and 0.09 ns at most) |
| rst_n (recovery and removal) | 0.9 ns | 0.15 ns | As above (0.90 and 0.11 ns at most) |
| sleep | by the sleep sequence below | | |

rst_n clears the read and write enables at once. The write address and data registers clear only at the next rising edge, so a write already in its low phase completes on its own row. Contents are undefined after power-up. The write clock gate's latch has no reset, so a write pulse can occur before the first high phase of clk unless sleep is held high during power-up.

## Sleep

The sleep sequence is defined by clock edges:

1. A cycle with ren and wen low is sampled at a rising edge of clk.
2. sleep may rise no earlier than the falling edge of clk that follows that rising edge. The last write's wordline has then fallen, because it falls a replica delay after the rising edge.
3. vdda is lowered to 0.6 V only after sleep has risen.
4. On wake-up vdda returns to vdd before sleep falls, and the first access request follows one cycle after sleep has fallen.

ren and wen may be left high during sleep. A ren latched in sleep is taken with the sleep state, so sleep falling in a high phase starts no read. dout holds its word through sleep, since vdd stays on.

## Results

Every figure comes from ngspice with the kit's corner models, or from the retention model, as the table says. "Extracted" means the array extracted from its drawn layout with rf_ctrl as the flow routed it (with the wire capacitance of each routed net) and the other periphery as schematic with estimated wire loads; "schematic" means transistors with no layout. "CI" is `signoff run` in the run of .ci/run on a clean clone of commit 538b370; "recorded" runs are in doc/records.md.

| Figure | Limit | Corner | Value | Source | Run |
|---|---|---|---|---|---|
| Pattern, wrong bits of 848 checked | 0 | tt, ss, ff, sf, fs | 0 at each | extracted | CI, pattern |
| Read access, clk rise to dout at 50 %, slowest bit | 3.5 ns (stretch 2.5) | ss, 1.08 V, 0 C and 70 C | 1.674 and 1.655 ns | extracted | CI, read_access |
| Active power, 125 MHz, both ports every cycle | 0.6 mW | tt, 1.2 V | 0.517 mW (vdd 0.512, vdda 0.005) | extracted | CI, power |
| Array sleep current at 0.6 V | 500 nA | ff, 1.32 V, 70 C | 120.7 nA | extracted | CI, sleep, and the array alone in signoff/rf_array.toml |
| Hold SNM at 0.6 V, mean minus 4 sigma of 200 samples | 50 mV | worst mean fs, worst sigma sf | 205.5 mV (233.9 - 4 x 7.10) | schematic | CI, snm |
| Hold SNM at 0.6 V, 200 samples, mean | | tt / ss / ff / sf / fs | 252.3 / 256.8 / 236.8 / 235.0 / 233.9 mV | schematic | CI, snm |
| 10th-percentile TTE of 256 bits at 0.6 V, worst of 200 samples | 10 years | tt, 70 C | at least 1.02e6 years (a bound: censored stages) | model | CI, tte |
| The same at 0.5 V (stretch) | 10 years | tt, 70 C | at least 1.00e6 years (a bound) | model | CI, tte |
| Model DRV against the DC butterfly, worst of 200 samples | 20 mV | tt, 70 C | 0.57 mV | model and schematic | CI, tte |
| Model noise against ngspice .noise, worst error of rms and corner of q and qb | 20 % | tt, 70 C, 200 samples | 8.1 % | model and schematic | CI, tte |
| Logic bench failures, unknown outputs after reset | 0, 0 | zero-delay | 0, 0 (118 checks on the RTL and on the mapped netlist) | RTL and kit cells in Icarus | CI, logic_bench |
| Setup and hold slack of the routed rf_ctrl, 5 % derate | 0 ns or more | slow 1.08 V 125 C, fast 1.32 V -40 C | 0.107 and 0.155 ns | routed | CI, logic_flow |
| Router and antenna violations of the routed rf_ctrl | 0 | | 0 | routed | CI, logic_flow |
| Cell write time, worst of 200 samples | 1.0 ns (design budget) | sf, 70 C and ss, 0 C, 1.08 V | 0.328 ns | schematic | CI, cell_write |
| Read of one stack against the keeper, rwl to dout, worst of 200 samples | 1.0 ns (design budget) | ss, 1.08 V, 0 C | 0.603 ns | schematic | CI, rdcol_sense |
| rbl droop under the keeper with 16 stacks leaking, worst of 200 samples | 100 mV (design budget) | ff, 1.32 V, 70 C | 1.48 mV | schematic | CI, rdcol_keeper |
| Pattern at the write-race corner | 0 | ff, 1.32 V, 0 C | 0 of 864 | extracted, mapped rf_ctrl | recorded, doc/records.md |
| dout held through a 2 us high phase | 0 | ff, 1.32 V, 70 C | 0 wrong bits | extracted, mapped rf_ctrl | recorded, doc/records.md |

The read access at ss is rf_ctrl giving rd_en about 0.5 ns after clk, the decoder about 0.3 ns, and the read column about 0.55 ns from rwl to dout, with the rest in the clock and pin buffers of the bench.

![Hold butterfly of one cell at 0.6 V, tt, nominal](plots/hold_butterfly.png)

![Reads of rows 0, 1 and 0 of bit 0 at ss, 1.08 V, 0 C, extracted array and routed rf_ctrl](plots/read_waveform.png)

## Retention

The time to error is judged by a thermal-noise model after "Thermal Noise-Induced Error Simulation Framework for Subthreshold CMOS SRAM" (Sections II and III). For every mismatch sample ngspice sweeps the six devices of the latch in sleep, and each device's current becomes a forward and a reverse Poisson flow of charge (Eqs. 2 and 3). The node capacitances come from a small-signal run of the same cell; they are those of the schematic cell and leave out the wiring of the drawn cell. The walk moves the node difference of the weaker stored state down in 10 mV steps from the hold state and chains the stage times by Eq. 4. A stage that takes its whole budget of loop exits with no crossing is censored, and bounded so that every censored stage of a chain holds together at 95 %. At 0.6 V every stage past the first is censored, so the figure is a lower bound, and the walk stops once it passes 10^6 years. The model's noise is held to ngspice's .noise of the same sample, and its data-retention voltage to the transistors' DC butterfly, on every sample.

The curve below is the worst of 200 samples at 70 C (by hold SNM), walked on past 10^6 years to show the bound at each supply. At 70 C the bound passes ten years between 0.18 and 0.20 V, and the data-retention voltage of this sample, from its butterfly, is 0.124 V.

![TTE of 256 bits against vret for the worst sample](plots/tte_sweep.png)

## Layout

The array is 62.64 by 54.56 um: 16 rows of 16 cells of 3.69 by 3.41 um, and three tap columns of 1.2 um that hold the substrate and n-well ties and the Metal3 straps of vdda and vss. Rows are mirrored, so that neighbours share the vss and vdda rails on Metal1 and the n-well. Wordlines run on Metal2 and bitlines on Metal3, and each rbl runs 1.6 um from both write bitlines of its column. The cross-coupled pair is mirror-symmetric about its shared vss and vdda contacts, with every gate in the same direction. Pins are labelled on their metal at the array's edges (bitlines, vdda and vss at the top, wordlines at the left). rf_ctrl is placed and routed by the kit's OpenROAD flow in a 140 by 140 um die.

![rf_bitcell](plots/bitcell_layout.png)

![rf_array](plots/array_layout.png)

The plots are drawn by doc/plots/make_plots.py from the run folders of signoff (snm at tt, read_access at ss), the log of `make tte-sweep` and build/layout/rf_array.gds.
