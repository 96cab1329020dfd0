# rf16x16 datasheet

rf16x16 is a 16-word by 16-bit register file with one write port and one read port, for the always-on domain of a microcontroller on IHP SG13G2. The periphery runs from vdd (1.08 to 1.32 V) at 125 MHz from 0 to 70 C. The array has a supply of its own (vdda), equal to vdd in operation and lowered to 0.6 V in sleep, when it alone holds the data.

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

## Operation

A request on the pins is sampled at a rising edge of clk and executed in the cycle that this edge starts. The read wordline fires while clk is high, and the output latches close on the falling edge. The write wordline fires while clk is low. A read and a write to one address in one cycle therefore return the old word. In a cycle with ren low, dout keeps the word of the last read, and the read bitlines are precharged in every low phase.

rst_n clears the read and write enables at once. The write address and data registers clear only at the next rising edge, so a write already in its low phase completes on its own row. Contents are undefined after power-up. The write clock gate's latch has no reset, so a write pulse can occur before the first high phase of clk unless sleep is held high during power-up.

## Sleep

The sleep sequence is defined by clock edges:

1. A cycle with ren and wen low is sampled at a rising edge of clk.
2. sleep may rise no earlier than the falling edge of clk that follows that rising edge. The last write's wordline has then fallen, because it falls a replica delay after the rising edge.
3. vdda is lowered to 0.6 V only after sleep has risen.
4. On wake-up vdda returns to vdd before sleep falls, and the first access request follows one cycle after sleep has fallen.

The clock may stop in either phase and may run as slowly as the always-on domain needs. dout holds its word through sleep, since vdd stays on.

## Results

Every figure comes from ngspice with the kit's corner models. "Extracted" means the array extracted from its drawn layout with the periphery as schematic with estimated wire loads; "schematic" means transistors with no layout. "CI" is the signoff run of .ci/run named in the README; "sim" is `signoff sim signoff/rf16x16.toml BENCH --corner C --samples 0` on the same design.

| Figure | Corner | Value | Netlist | Run |
|---|---|---|---|---|
| Pattern, wrong bits of 864 checked | tt, ss, ff, sf, fs | 0 at each | extracted | CI, pattern |
| Pattern at the write-race corner | ff, 1.32 V, 0 C | 0 of 864 | extracted | recorded, doc/records.md |
| Read access, clk rise to dout at 50 %, slowest bit | ss, 1.08 V, 0 C and 70 C | 1.566 and 1.561 ns | extracted | CI, read_access |
| Read access, as above | ff, 1.08 V, 0 C and 70 C | 0.971 ns | extracted | crossing, doc/records.md |
| Active power, 125 MHz, both ports every cycle | tt, 1.2 V | 0.499 mW (vdd 0.495, vdda 0.005) | extracted | CI, power |
| Array sleep current at 0.6 V | ff, 1.32 V, 70 C | 120.7 nA | extracted | CI, sleep, and the array alone in signoff/rf_array.toml |
| Hold SNM at 0.6 V, 200 samples, mean | tt / ss / ff / sf / fs | 252.3 / 256.8 / 236.8 / 235.0 / 233.9 mV | schematic | CI, snm |
| Hold SNM at 0.6 V, 200 samples, sigma | tt / ss / ff / sf / fs | 5.2 / 5.7 / 5.9 / 7.1 / 6.8 mV | schematic | CI, snm |
| Hold SNM at 0.6 V, nominal | tt | 259.6 mV | schematic | sim, snm at tt |
| Cell write time, worst of 200 samples | sf, 70 C and ss, 0 C, 1.08 V | 0.328 ns | schematic | CI, cell_write |
| Read of one stack against the keeper, rwl to dout, worst of 200 samples | ss, 1.08 V, 0 C | 0.603 ns | schematic | CI, rdcol_sense |
| dout held through a 2 us high phase | ff, 1.32 V, 70 C | 0 wrong bits | extracted | recorded, doc/records.md |

The read access at ss is about nine gate delays: rf_ctrl gives rd_en about 0.55 ns after clk, the decoder adds 0.3 ns, and the read column about 0.55 ns from rwl to dout (rdcol_sense at ss). The recorded runs and the corner crossings are in doc/records.md.

![Hold butterfly of one cell at 0.6 V, tt, nominal](plots/hold_butterfly.png)

![Reads of rows 0, 1 and 0 of bit 0 at ss, 1.08 V, 0 C, extracted array](plots/read_waveform.png)

## Layout

The array is 62.64 by 54.56 um: 16 rows of 16 cells of 3.69 by 3.41 um, and three tap columns of 1.2 um that hold the substrate and n-well ties and the Metal3 straps of vdda and vss. Rows are mirrored, so that neighbours share the vss and vdda rails on Metal1 and the n-well. Wordlines run on Metal2 and bitlines on Metal3, and each rbl runs 1.6 um from both write bitlines of its column. The cross-coupled pair is mirror-symmetric about its shared vss and vdda contacts, with every gate in the same direction. Pins are labelled on their metal at the array's edges (bitlines, vdda and vss at the top, wordlines at the left).

![rf_bitcell](plots/bitcell_layout.png)

![rf_array](plots/array_layout.png)

The plots are drawn by doc/plots/make_plots.py from the run folders of `signoff sim` (snm at tt, read_access at ss) and from build/layout/rf_array.gds.
