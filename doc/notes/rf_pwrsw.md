# rf_pwrsw

rf_pwrsw switches the array supply vdda between vdd, through a PMOS header, and the retention supply vret, through an NMOS retention switch. Each switch has its own gate driver on vdd, and each driver senses the other switch's gate, so the sequencer can move both enables on one edge and the block makes the break-before-make itself, without a clock.

The header gate falls (header on) when hdr_en is high and the retention gate is sensed off. The retention gate rises (switch on) when hdr_en is low, ret_en is high and the header gate is sensed off, so the header wins when both enables are high. The retention gate is sensed by an inverter whose NMOS is 6.7 times its PMOS, so it reports off only near ground. The header gate is sensed by an inverter whose PMOS is 10 times its NMOS, so it reports off only near vdd. Nothing on vret drives a gate, and the retention switch is an NMOS whose gate comes from vdd, so with vdd absent no junction is forward-biased from vret and the switch's gate is at ground.

## Ports

| Port | Direction | Function |
|---|---|---|
| hdr_en | in | Header request, a logic level on vdd |
| ret_en | in | Retention request, a logic level on vdd; ignored while hdr_en is high |
| vdd | supply | Periphery supply, 1.08 to 1.32 V |
| vret | supply | Retention supply, 0.6 V, which may be present while vdd is absent |
| vdda | out | Array supply |
| vss | supply | Ground |

## Devices

All lengths are 0.13 um unless given.

| Stage | Wn (um) | Wp (um) | Notes |
|---|---|---|---|
| ret_en inverter | 0.3 | 0.6 | |
| Retention gate sense | 1.0 | 0.15 | Reports off near ground |
| Header gate sense | 0.15 | 1.5 | Reports off near vdd |
| Header request NAND2 (hdr_en, ret_off) | 0.6 | 0.6 | |
| Header predriver | 0.5 | 1.0 | |
| Header gate driver | 1.0 | 2.0 | The NMOS sets the header's turn-on edge |
| Retention gate NOR3 (hdr_en, ret_b, hdr_on) | 0.15, l = 0.5 | 1.2 | |
| Header | | 12, 6 fingers | vdd to vdda, n-well on vdd |
| Retention switch | 6, l = 0.3, 2 fingers | | vret to vdda, substrate on vss |
| Reservoir | | | 4 x cap_cmim of 18 x 18 um, about 1.9 pF from vdda to vss |

The header's width is set by the droop budget (9.3 uA/um with 24 mV across it at ss, 0 C) and by the wake-up dip below. The retention switch is at l = 0.3 um because the longer channel has the lower threshold, and its gate stands only 0.48 V over vret at 1.08 V. At 2 um it pulled vdda from vdd to vret in about 150 ns at ss, 0 C on the array alone, where l = 0.13 um leaves vdda at 0.74 V after 2 us (benches/blocks/pwrsw_retain_ss.sp). With the reservoir it is 6 um, and vdda is within 0.04 mV of vret 400 ns after the entry at ss, 0 C (pwrsw bench).

The reservoir is a MIM between Metal5 and TopMetal1, placed over the array, which uses Metal1 to Metal3. The array alone holds about 0.84 pF, and on that the header's gate coupling pulled vdda 8.6 to 9.4 mV below vret at the wake-up, against a 10 mV budget, and the writes drooped vdda by up to 16 mV under the header. With 1.9 pF more, the dip is 2.1 mV at ss, 0 C and 3.6 mV at ff, 1.32 V, 0 C, the header's inrush 3.3 mA at ff, 0 C and the wake-up 3.0 ns at ss, 0 C (pwrsw bench, design runs before CI), and a MIM adds no leakage in retention. An 8 by 8 um MOS capacitor tried first drew 1.8 nA of gate leakage at ff, 0 C.

## Testbench

The pwrsw bench drives hdr_en and ret_en from PWL sources through 1 kOhm and sg13g2_buf_2 on vdd, with 100 ps edges, and loads vdda with the extracted rf_array, its wordlines and bitlines held at ground through 1 kOhm and a checkerboard set at vdd. It runs one transient of 11.2 us:

- The header is on until 5 ns, when hdr_en falls and ret_en rises on one edge (entry). vdda settles to vret.
- At 405 ns both enables move back on one edge (wake-up).
- vdd falls to ground at 425 ns and ramps from 0 to its corner value between 1 and 11 us, with vret at 0.6 V, hdr_en following vdd and ret_en low, as the sequencer holds them in reset.
- A second rf_pwrsw, without the array, is held in retention with its vdda and vret pins both on one 0.6 V source, so that its retention switch has no voltage across it and the source carries the header's leakage alone. It is averaged from 100 to 400 ns.

The header's off level is taken as 0.9 vdd and the retention switch's as 0.2 vdd, since its source sits at vret. The break-before-make gaps run from one gate at its off level to the other gate leaving its own. The shortfall is the lowest vdda from the entry edge to 10 ns after the wake-up edge, below the lower of vdd and vret, and prints 0 when vdda never goes below. The wake-up runs from hdr_en at 50 % at the buffer output to vdda within 24 mV of vdd. The bench runs gear at reltol 1e-3 with trtol=1, for the reason in the note on the bench's integration.

## Results

All figures are from the pwrsw bench with the extracted rf_array and rf_pwrsw as schematic, run with `signoff sim build/pwrsw_dev.toml pwrsw --corner C --samples 0` (a configuration outside signoff/ that includes the specification's limits). vret_powerup_ua is the larger of the two directions; vret_out_ua and vret_in_ua give each.

| Figure | tt, 1.2 V, 25 C | ss, 1.08 V, 0 C | ff, 1.32 V, 70 C | sf, 1.08 V, 70 C | fs, 1.08 V, 70 C | ff, 1.32 V, 0 C | ff, 1.08 V, 70 C |
|---|---|---|---|---|---|---|---|
| header_leak_na | 0.252 | 0.003 | 16.5 | 5.11 | 0.583 | 0.905 | 13.5 |
| vret_powerup_ua | 0.00004 (in) | 0.00007 (in) | 0.0054 (out) | 0.00034 (out) | 0.00024 (out) | 0.00008 (out) | 0.0055 (out) |
| switch_shortfall_mv | 8.72 | 8.95 | 8.59 | 6.79 | 8.09 | 9.41 | 7.09 |
| wake_rise_ns | 0.966 | 1.326 | 0.771 | 1.067 | 1.205 | 0.708 | 0.918 |
| peak_vdd_ma | 1.61 | 0.92 | 2.53 | 1.20 | 1.03 | 2.70 | 1.40 |
| bbm_entry_ps | 87 | 149 | 60 | 114 | 110 | 57 | 83 |
| bbm_wake_ps | 168 | 298 | 109 | 204 | 233 | 109 | 164 |
| vdda_retained_mv | 0.00 | 0.04 | -0.15 | -0.08 | -0.17 | -0.01 | -0.42 |

In the design run at tt the lowest vdda came at the wake-up (8.7 mV below vret), with vdda floating between the two switches, and the entry took it 1.9 mV below vret (see the note on the wake-up dip). The peak current from vdd includes the two input buffers. A run takes 39 to 55 s of CPU.

By the charge that vret takes back at the entry, the extracted array with rf_pwrsw's own junctions holds 0.84 pF on vdda between 0.6 and 1.2 V at tt (design run of the same deck). Its extracted wire capacitance on vdda is 199 fF, of which 26 fF is to ground and 113 fF to the storage nodes; the rest is the transistors. The extraction holds no n-well junction, so the drawn array holds more than this.

At the entry, vdda gives its charge back into vret, about 0.6 pC from 1.32 V with a peak of 150 uA into vret at ff, 0 C (45 uA at tt), so the retention supply must sink current for some ns.

## Not run

The droop of vdda under the header with both ports every cycle, the stretched-clock run at 30 us periods and the whole-macro wake bench need rf_pwrseq and the top level, and were not run here. No mismatch samples were run.
