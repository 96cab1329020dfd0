# rf16x16 datasheet

rf16x16 is a 16-word by 16-bit register file with one write port and one read port, a hard macro for the always-on domain of a microcontroller on IHP SG13G2, built from sg13_lv MOS. The periphery runs from vdd (1.08 to 1.32 V) at up to 125 MHz from 0 to 70 C. The array has a supply of its own (vdda), switched inside the macro between vdd in operation and the retention supply vret (0.6 V) in retention, when it alone holds the data. A sequencer turns the sleep pin into a plain request and answers on ready, and the macro wakes up in one cycle. The cell is an 8T cell: a cross-coupled pair sized for sleep leakage and hold margin, two write access devices on complementary write bitlines, and a two-transistor read stack that never loads the storage nodes. The read port precharges each read bitline and senses it with a skewed inverter behind a half-keeper, and each output bit has a latch.

## Pins

| Pin | Direction | Function |
|---|---|---|
| clk | in | Read phase while high, write phase while low |
| rst_n | in | Reset, active low |
| ren, raddr[3:0] | in | Read request, sampled at the rising edge of clk |
| wen, waddr[3:0], wdata[15:0] | in | Write request, sampled at the rising edge of clk |
| sleep | in | Retention request, a level sampled at the rising edge of clk like any request |
| dout[15:0] | out | Read data, valid an access time after the rising edge, held until the next read |
| ready | out | High at a rising edge when the requests sampled at that edge will be executed |
| vdd | supply | Periphery and control, 1.08 to 1.32 V |
| vret | supply | Retention supply of the array, 0.6 V, from the always-on domain; it may be present while vdd is absent |
| vss | ground | |

vdda, the array's supply, is an internal net of the macro and has no pin.

## Operating conditions

| Quantity | Range |
|---|---|
| vdd | 1.08 to 1.32 V |
| vret | 0.5 to 0.6 V, 0.6 V for the ten-year figure below (0.5 V is the stretch target, also met by the model); above 0.6 V the retention switch runs near its threshold at ss and vdda settles on vret only slowly (Retention entry) |
| Temperature | 0 to 70 C |
| Clock | up to 125 MHz (8 ns); it may stop in either phase and run as slowly as the always-on domain needs |
| dout load | a flip-flop input and about 5 fF of wire, as in every bench |

## Operation

A request on the pins is sampled at a rising edge of clk and executed in the cycle that this edge starts. The read wordline fires while clk is high, and the output latches close on the falling edge. The write wordline fires while clk is low, from a replica of the write path's delay after the falling edge until the next rising edge. Each write driver latches its data bit while clk is low, so the word stays on the write bitlines until that wordline has fallen. A read and a write to one address in one cycle therefore return the old word. In a cycle with ren low, dout keeps the word of the last read, and the read bitlines are precharged in every low phase.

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
| ren, raddr[3:0] | 0.3 ns | 0.25 ns | Setup: read-setup runs of the whole macro at ss, 1.08 V, 0 C, where ren and raddr move late before two reads (doc/records.md). Hold: flow timing of the routed rf_ctrl, slow and fast, 5 % derate (0.19 ns at most, raddr at slow). |
| wen, waddr[3:0], wdata[15:0] | 0.2 ns | 0.25 ns | Flow timing of the routed rf_ctrl, slow and fast corners, 5 % derate (0.12 and 0.15 ns at most) |
| sleep | 0.45 ns | 0.15 ns | As above (0.40 and 0.15 ns at most) |
| rst_n (recovery and removal) | 0.9 ns | 0.15 ns | As above (0.84 and -0.03 ns at most) |

rst_n clears the read and write enables at once. The write address and data registers clear only at the next rising edge, so a write already in its low phase completes on its own row. Reset and power-up are described under Power modes.

## Power modes

The macro has two modes. In the active mode vdda is on vdd through a PMOS header, and every request sampled with ready high is executed. In retention vdda is on vret through an NMOS retention switch, every wordline and bitline is held at ground, the periphery stays on vdd, and only the sequencer's few flip-flops see the clock. The sequencer takes sleep as a request like ren and wen and answers on ready, so no rule of clock edges is left to the integrator.

| Edge | What happens |
|---|---|
| E0, the rising edge that samples sleep high while ready is high | The requests sampled at E0 are executed, including a write issued together with sleep. ready falls at the falling edge after E0. |
| E1 | Requests are ignored. slp rises at the falling edge after E1, after the wordline of the E0 write has fallen, and grounds the wordlines and bitlines. |
| E2 | rf_pwrsw moves vdda from the header to the retention switch, with break-before-make inside the block. clk may stop from here, in either phase, for any time. |
| W0, the rising edge that samples sleep low in retention | rf_pwrsw moves vdda back to the header, and vdda rises to vdd. ready and slp move at the falling edge after W0: ready rises and slp falls. |
| W1 | ready is high, and the requests sampled at W1 are executed. |

```
clk      __/~~\__/~~\__/~~\__/~~\________ stopped ________/~~\__/~~\__/~~\__
edge       E0     E1     E2                              W0     W1
sleep    _/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\_______________________
ready    ~~~~~~\___________________________________________________/~~~~~~~~~~~~~
slp      ____________/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\__________
vdda     ~vdd~~~~~~~~~~~~~~~~~\__________ vret ___________________/~~ vdd ~~~~~~~~
requests  done   ignored ignored                          ignored  done
```

![Wake-up at ff, 1.32 V, 0 C: clk, sleep, ready, slp and vdda, and the header's current, drawn periphery (recorded, the wake bench on the design of CI's run)](plots/wake_waveform.png)

The wake-up therefore takes one cycle from W0. sleep may rise or fall in any cycle and for any number of cycles, because the sequencer samples it only when the macro is active or in retention, and each step that samples it moves one bit of the state register, so a sleep edge inside the setup and hold window leaves either the old state or the next one. The two switches are requested by one register bit through an inverter and a buffer, whose outputs cross at every wake-up (both above vdd/2 for 33 to 82 ps, runs of the design review of the power modes as built); rf_pwrsw's own interlock turns each switch on only once the other's gate is at its off level. sleep sampled high at W1 starts a new entry with W1 as E0. dout holds its word through retention, since vdd stays on.

| Figure | Value | Corner | Source | Run |
|---|---|---|---|---|
| Wake-up, W0 to the first edge whose requests are executed | 1 cycle | every corner | extracted | CI, pattern |
| vdda below vdd when slp falls after W0 | 4.84 mV | ss, 1.08 V, 0 C | extracted | CI, pattern |
| Largest current through the header between W0 and W1 | 3.29 mA (the vdd pin 8.70 mA) | ff, 1.32 V, 0 C | extracted, gear | CI, wake |
| vdda below vdd with both ports every cycle | 9.67 mV at ss; 6.26 and 14.44 mV at ff, 0 and 70 C | ss, 0 C; ff, 1.32 V, 0 and 70 C | extracted | CI, pattern and wake |
| vdda below vret from E2 until it is back on the header, through the wake-up's dip | 3.17 mV (3.41 mV with gear, recorded on the design of 8635947); settled, before W0, 0.05 mV | ff, 1.32 V, 70 C | extracted | CI, pattern; recorded |
| vdda below vret with 30 us clock periods across every step of the entry and the wake-up | 2.3 mV, 0 wrong bits | ff, 1.32 V, 70 C | extracted array, schematic periphery | recorded, doc/records.md |

Each power-mode row was run once with the other integration; the figures above take the larger of the two where they differ (doc/records.md, integration of the power-mode rows).

### Retention current

The array's own current is the specification's sleep row. The integrator's supplies carry more: vret carries the array less the header's leakage, and vdd carries the periphery's leakage and, with the clock running, the sequencer's clock.

| Current at 0.6 V on vret | ff, 1.32 V, 70 C | tt, 1.2 V, 25 C | Source | Run |
|---|---|---|---|---|
| Into the array (vdda) | 120.4 nA | 1.88 nA | extracted | CI, sleep (ff); recorded, sleep_settled (tt) |
| vret pin | 104.0 nA | 1.64 nA | extracted | as above |
| vdd pin, clock stopped | 1.368 uA | 0.042 uA | extracted | as above |
| Whole, clock stopped | 1.47 uA | 0.043 uA | extracted | as above |
| Whole, clock running at 125 MHz | 8.73 uA | 6.58 uA | extracted | as above |

At tt the vdd pin's leakage takes microseconds to settle: the 400 ns window of the sleep bench read 57.3 nA in the last release, and the run held 20 us before a 1 us window reads 41.5 nA, which the table gives (recorded on the design before the last changes to rf_ctrl and rf_rdcol). The review of the power modes found the window settled to 0.7 % at ff, 70 C, where this release did not run it longer.

### Retention entry

At E2 vdda gives the charge of the array and of its 1.9 pF reservoir back into vret, so the retention supply must sink current as well as source it. The macro does not burn that charge itself, since a bleed from vdda to ground would add to the retention current. At ff, 1.32 V the vret pin takes up to 0.45 mA and 1.87 pC in the 30 ns after E2 (CI, wake at 0 C and pattern at 70 C); at ss, 1.08 V, 0 C the switch is slower and the pin takes 0.014 mA and 0.34 pC in the same 30 ns (CI, pattern). A regulator that can only source current sees its output rise by Q/C, so vret needs at least 200 pF of decoupling at the macro to stay within 10 mV, or a regulator that sinks 0.5 mA.

vdda settles within 5 mV of vret after the entry in 38 ns with vret at 0.5 V and in 200 ns at 0.6 V at ss, 1.08 V, 0 C, the slowest corner. At 0.65 V it is still 125 mV above vret 400 ns after the entry, because the retention switch's gate (vdd) is then only about 0.4 V above its source (schematic switch and extracted array, recorded runs, make vret-settle). vdda settles from above, so the array's hold margin is never below that at vret, but the retention current is higher until it has settled.

### Supplies and reset

vret may be present while vdd is absent or ramping. The retention switch is an NMOS whose gate comes from vdd, so it is off without vdd and no junction conducts from vret (0.0098 uA from vret while vdd ramps from 0 to 1.32 V in 10 us at ff, 70 C, schematic switch and extracted array, CI pwrsw). The array holds no data without vdd.

rst_n low turns the header on, the retention switch off and ready low at once. It raises slp only once wr_en is low, so a write already in its low phase completes on its own row. When rst_n rises, the next rising edge of clk enters the active mode, ready rises at the falling edge after it, and requests are executed from the edge after that. Contents are undefined after power-up. The write clock gate's latch has no reset, so with rst_n low a latch that powered up set can pulse one wordline with an unknown word until the first rising edge of clk; no data are lost, since none are held yet, and no rule on sleep is needed at power-up.

rst_n asserted in retention keeps the stored words: it turns the header on, so vdda returns to vdd while slp still holds the wordlines and bitlines at ground, and the clock need not run. slp is released as soon as rst_n rises, whatever vdda is doing, so rst_n must stay low until vdda has reached vdd. At ss, 1.08 V, 0 C slp falls 1.24 ns after rst_n rises, and vdda needs about 4.1 ns from the header's turn-on to come within 24 mV of vdd, so rst_n must stay low for at least 4 ns in retention. With 8 ns vdda was 0.04 mV below vdd when slp fell, with 2 ns 106 mV below it, and both words read back right in both runs (extracted periphery, recorded runs reset_in_retention, doc/records.md).

The one-cycle wake-up asks for a clock high phase at W0 long enough for vdda to reach vdd before slp falls, which it does a path delay after the falling edge that follows W0. At ss, 1.08 V, 0 C vdda comes within 24 mV of vdd 4.13 ns after W0 and slp falls 1.24 ns after the falling edge, so the high phase at W0 must last at least 2.9 ns (CI, pattern at ss); at 125 MHz it lasts 4 ns. With a 3.3 ns high phase vdda was 16.6 mV below vdd when slp fell, inside the 24 mV budget, and the word read at W1 was right (recorded run wake_short_high on the design before the last changes to rf_ctrl and rf_rdcol, doc/records.md). A slower clock relaxes both limits.

## Results

Every figure comes from ngspice with the kit's corner models, or from the retention model, as the table says. "Extracted" means the array, the read columns, the write drivers and the row decoders extracted from their drawn layouts, with rf_ctrl and rf_pwrseq as the flow routed them (with the wire capacitance of each routed net), rf_pwrsw as schematic, and the wire between blocks estimated at 0.25 fF/um; "schematic" means transistors with no layout. "CI" is `signoff run` in the run of .ci/run on a clean clone of commit 59ae727; "recorded" runs are in doc/records.md. The figures of the power modes are in their section above.

| Figure | Limit | Corner | Value | Source | Run |
|---|---|---|---|---|---|
| Pattern, wrong bits of 832 checked | 0 | tt, ss, ff, sf, fs | 0 at each | extracted | CI, pattern |
| Read access, clk rise to dout at 50 %, slowest bit | 3.5 ns (stretch 2.5) | ss, 1.08 V, 0 C and 70 C | 1.914 ns and 1.884 ns | extracted | CI, read_access |
| Active power, 125 MHz, both ports every cycle on alternating data, read and write addresses moving three or four bits every cycle (rows 0, 15, 2, 13, 6, 9, 4, 11, 12 in turn, each read in the cycle after its write) | 0.6 mW | tt, 1.2 V | 0.570 mW (all from vdd; vret under 1 nW) | extracted | CI, power |
| Active power at the other corners, on earlier addresses (rows 0 and 1 read in turn, rows 0 to 8 written in order) | | ss, 1.08 V, 0 C / sf and fs, 1.08 V, 70 C / ff, 1.32 V, 0 and 70 C | 0.469 / 0.483 and 0.481 / 0.754 and 0.767 mW, on the design of 8635947 | extracted | recorded, doc/records.md |
| Array sleep current at 0.6 V | 500 nA | ff, 1.32 V, 70 C | 120.4 nA | extracted | CI, sleep, and the array alone in signoff/rf_array.toml |
| Hold SNM at 0.6 V, mean minus 4 sigma of 200 samples | 50 mV | worst mean fs, worst sigma sf | 205.5 mV (233.9 - 4 x 7.10) | schematic | CI, snm |
| Hold SNM at 0.6 V, 200 samples, mean | | tt / ss / ff / sf / fs | 252.3 / 256.8 / 236.8 / 235.0 / 233.9 mV | schematic | CI, snm |
| 10th-percentile TTE of 256 bits at 0.6 V, worst of 200 samples | 10 years | tt, 70 C | at least 1.02e6 years (a bound) | model | CI, tte |
| The same at 0.5 V (stretch) | 10 years | tt, 70 C | at least 1.00e6 years (a bound) | model | CI, tte |
| Model DRV against the DC butterfly, worst of 200 samples | 20 mV | tt, 70 C | 0.57 mV | model and schematic | CI, tte |
| Model noise against ngspice .noise, worst error of rms and corner of q and qb | 20 % | tt, 70 C, 200 samples | 8.1 % (4.9 to 8.1) | model and schematic | CI, tte |
| Logic bench failures, unknown outputs after reset | 0, 0 | zero-delay | 0, 0 (20,415 checks on the RTL and on the mapped netlist) | RTL and kit cells in Icarus | CI, logic_bench |
| Setup and hold slack of the routed rf_ctrl, 5 % derate | 0 ns or more | slow 1.08 V 125 C, fast 1.32 V -40 C | 0.117 ns and 0.085 ns | routed | CI, logic_flow |
| Router and antenna violations of the routed rf_ctrl | 0 | | 0 | routed | CI, logic_flow |
| Cell write time through 1.2 ns wordline pulses, worst of 200 samples | 0.6 ns (design budget) | sf, 70 C and ss, 0 C, 1.08 V | 0.343 ns (400 samples, 0.252 to 0.343) | schematic cell, extracted rf_wdrv, line loads of the drawn array | CI, cell_write |
| Read of one stack against the keeper, rwl to dout, worst of 200 samples | 1.0 ns (design budget) | ss, 1.08 V, 0 C | 0.814 ns (0.710 to 0.814) | schematic cells, extracted rf_rdcol, as above | CI, rdcol_sense |
| rbl droop under the keeper with 16 stacks leaking, worst of 200 samples | 100 mV (design budget) | ff, 1.32 V, 70 C | 0.90 mV (0.57 to 0.90) | schematic cells, extracted rf_rdcol, as above | CI, rdcol_keeper |
| Pattern at the write-race corner | 0 | ff, 1.32 V, 0 C | 0 of 832 | extracted | recorded, doc/records.md |
| dout held through a 2 us high phase | 0 | ff, 1.32 V, 70 C | 0 wrong bits | extracted | recorded, doc/records.md |

The read bench splits the access of bit 0 at ss, 1.08 V, 0 C (a read of zeros after ones) at the 50 % point of each stage, from the macro's clk pin:

| Stage | Time |
|---|---|
| clk pin to rd_en (sequencer's clock gate, clk_core, read clock gate, buffer) | 0.729 ns |
| rd_en to rwl (predecoder and its drawn lines, row NAND2, wordline driver) | 0.409 ns |
| rwl to rbl at 50 % | 0.321 ns |
| rbl to the sense output | 0.164 ns |
| Sense output to the latch node | 0.140 ns |
| Latch node to dout | 0.152 ns |
| Read access, clk to dout | 1.914 ns |

The plan's target was 1.5 ns. The access is 0.41 ns over it and inside the 2.5 ns stretch row. rf_ctrl takes the largest share, about 0.09 ns of it the sequencer's clock gate on clk_core. The predecoder lines end past the last row each serves and lie 0.525 um apart, 10 to 21 fF each, so rd_en to rwl is 0.06 ns shorter than with all lines run to the top row at 0.41 um pitch.

The output latch opens when rd_en rises, before rwl, onto the precharged rbl. A read of a 0 after a 0 therefore pulses dout high until rbl has discharged (a full swing to 1.33 V at ff, 1.32 V, 0 C), and a read of a 1 after a 1 leaves dout still. dout may change from the output hold time after the clock, 0.078 ns at ff, 1.32 V, 0 C (recorded run output_hold, doc/records.md), and is valid from the access time on. A latch held closed until rbl were valid would add that wait to every read, so the glitch is kept and specified:

```
clk        ____/~~~~~~~~~~~~~~~~\________
rwl        _______/~~~~~~~~~~~~~~~\______
dout (0,0) ______/~~\___________________   pulse between the hold time and the access time
dout (1,1) ~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
             |<-hold->|
             |<----access---->|
```

![Hold butterfly of one cell at 0.6 V, tt, nominal](plots/hold_butterfly.png)

![Reads of rows 0, 1 and 0 of bit 0 at ss, 1.08 V, 0 C, drawn periphery and routed rf_ctrl (recorded, the read_access bench on the design of CI's run)](plots/read_waveform.png)

## Retention

The time to error is judged by a thermal-noise model after "Thermal Noise-Induced Error Simulation Framework for Subthreshold CMOS SRAM" (Sections II and III). For every mismatch sample ngspice sweeps the six devices of the latch in sleep, and each device's current becomes a forward and a reverse Poisson flow of charge (Eqs. 2 and 3). The node capacitances come from a small-signal run of the same cell; they are those of the schematic cell and leave out the wiring of the drawn cell. The walk moves the node difference of the weaker stored state down in 10 mV steps from the hold state and chains the stage times by Eq. 4. A stage that uses its whole budget of loop exits with no crossing is censored. Only the censored stages of a chain are bounded, so that all of them hold together at 95 %. Stage 1 and every crossed stage are a single walk's draw, so the figure of one walk spreads by decades from seed to seed. At 0.6 V nearly every stage is censored, so the figure is a lower bound, and the walk stops once it passes 10^6 years. On 71 of the 200 samples at 0.6 V every stage walked is censored (the bench prints tte_crossed_stages = 0), and their figure is a closed form of the walk's settings: the first stage's 10^6 steps times the time step over -ln(0.05/k), times B / -ln(0.05/k) for each later stage (B = 100 loop exits, k censored stages), times 4.1e-4; it depends on the cell only through the time step. The worst of the 200 samples (1.02e6 years) is sample 86, whose hold SNM of 251.3 mV is near the mean of 245.4 mV, with 19 of its 20 stages censored (tte runs of 317d6ce, doc/notes/retention-untested-paths.md). The 256-bit figure is the exponential law of a rare escape on the model's mean time to error (4.1e-4 times the mean). The paper's log-normal is used only as the smaller of the two, where several walks of a sample reach the flip, and the bench's single walk never does.

The model's mean current equals the current that ngspice swept at every point of its rate grid. Its data-retention voltage therefore meets the DC butterfly's by construction, to 0.57 mV, one step of the bisection, on all 200 samples (model and schematic cell, CI tte). The row drv_agreement checks the rate table and the list of devices that carry current in sleep, and a device left out shows up (the read select device moved to qb gave 36.8 mV). The noise is tied to the transistors only at the hold state, by the row tte_noise_scale against ngspice's .noise of the same sample.

The curve below is the worst of 200 samples at 70 C (by hold SNM), walked on past 10^6 years to show the bound at each supply (model, the TTE sweep in doc/records.md). Each point is the median of 11 seeds walked on the same rate table, and every walk is a lower bound. Up to 0.4 V the seeds of one point span 1.2 to 3.5 decades, and the medians fall with temperature at every supply, 1.9 decades from 0 to 70 C at 0.4 V. At 0.5 and 0.6 V the walk stopped at 10^30 years, so those points show where it stopped. At 70 C the bound passes ten years between 0.18 and 0.20 V, and the data-retention voltage of this sample, from its butterfly, is 0.124 V.

![TTE of 256 bits against vret for the worst sample](plots/tte_sweep.png)

## Layout

The array is 62.64 by 54.56 um: 16 rows of 16 cells of 3.69 by 3.41 um, and three tap columns of 1.2 um that hold the substrate and n-well ties and the Metal3 straps of vdda and vss. Rows are mirrored, so that neighbours share the vss and vdda rails on Metal1 and the n-well. Wordlines run on Metal2 and bitlines on Metal3, and each rbl runs 1.6 um from both write bitlines of its column. The cross-coupled pair is mirror-symmetric about its shared vss and vdda contacts, with every gate in the same direction. Pins are labelled on their metal at the array's edges (bitlines, vdda and vss at the top, wordlines at the left). rf_ctrl is placed and routed by the kit's OpenROAD flow in a 140 by 140 um die.

The periphery that meets the array at its pitch is drawn too, each block as one leaf with its own substrate and n-well ties, on Metal1 to Metal3, so that Metal4 stays free for the vdda mesh. The floorplan, the heights at which the leaves meet their neighbours and the shapes at every seam are in doc/floorplan.md.

| Block | Size | Place |
|---|---|---|
| rf_rdcol | 3.69 x 12.30 um a column, three device rows (sense, latch, output and le inverters) | above the array, one orientation; rbl enters on Metal3 at the array's track, dout leaves on Metal3 at the top edge |
| rf_wdrv | 3.69 x 9.84 um a column, three device rows (bitline drivers, sleep NAND2s, input latch) | below the array; its two bitline drivers are mirror images about the column's centre, so wbl and wblb see the same driver and wire (0.852 and 0.847 fF extracted) |
| rf_rowdec | 9.00 x 84.76 um, 16 rows at the array's pitch and the predecoders below them | left of the array for the read port, and the same leaf mirrored for the write port on the right; each wordline leaves on a Metal3 bar that spans both track heights of its row, and the stub to the right track is drawn when the macro is placed |

The sense NMOS of each read column lies at least 1 um from every edge of its leaf, between dummy poly of the leaf's own, so all 16 columns see the same neighbourhood, those beside the tap columns included. Each leaf passes the kit's DRC and LVS alone (signoff/rf_rdcol.toml, rf_wdrv.toml and rf_rowdec.toml). The seams between the leaves and the array, the slot cells over the tap columns, rf_pwrsw and the stubs are drawn and checked with the placement of the whole macro.

![rf_bitcell](plots/bitcell_layout.png)

![rf_array](plots/array_layout.png)

![rf_rdcol](plots/rdcol_layout.png) ![rf_wdrv](plots/wdrv_layout.png) ![rf_rowdec](plots/rowdec_layout.png)

![rf_array with the drawn periphery placed beside it (a picture of the floorplan; the stubs, slot cells and rf_pwrsw are not drawn yet)](plots/periphery_layout.png)

The plots are drawn by doc/plots/make_plots.py from the run folders of `signoff sim` and from the GDS of build/layout/. The reads and the wake-up are from CI's run of 59ae727 (read_access at ss, 0 C; wake at ff, 0 C), and the layouts of rf_wdrv and of the periphery from its GDS, each redrawn by the script's own functions, the layout of rf_rowdec from that of 662c5fd, whose leaf this release keeps; the butterfly (snm at tt, nominal), the TTE sweep over seeds (doc/records.md) and the other layouts are from the design of commit 8635947, whose cell and other drawn blocks this release keeps.
