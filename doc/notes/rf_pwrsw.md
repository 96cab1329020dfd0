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

The figures below are from the pwrsw bench in CI (run of .ci/run on a clean clone of 3622dbb), with the extracted rf_array and rf_pwrsw as schematic. vret_powerup_ua is the larger of the two directions; vret_out_ua and vret_in_ua give each.

| Figure | tt, 1.2 V, 25 C | ss, 1.08 V, 0 C | ff, 1.32 V, 70 C | sf, 1.08 V, 70 C | fs, 1.08 V, 70 C |
|---|---|---|---|---|---|
| header_leak_na | 0.265 | 0.004 | 16.6 | 5.11 | 0.593 |
| vret_powerup_ua | 0.00012 (in) | 0.00014 (in) | 0.0098 (out) | 0.0013 (out) | 0.0002 (out) |
| switch_shortfall_mv | 2.63 | 2.11 | 3.52 | 2.09 | 2.42 |
| wake_rise_ns | 2.13 | 3.01 | 1.64 | 2.28 | 2.68 |
| peak_vdd_ma | 1.95 | 1.12 | 3.12 | 1.53 | 1.22 |
| bbm_entry_ps | 106 | 176 | 73 | 135 | 134 |
| bbm_wake_ps | 159 | 302 | 93 | 184 | 228 |
| vdda_retained_mv | 0.00 | 0.04 | -0.05 | -0.02 | -0.05 |

The crossings are in doc/records.md. The first cut, without the reservoir and with a 2 um retention switch, dipped 6.8 to 9.4 mV below vret at the wake-up (9.4 mV at ff, 1.32 V, 0 C) and rose to vdd in 0.7 to 1.3 ns; the reservoir brings the dip to 2.1 to 3.5 mV and the wake-up to 1.6 to 3.0 ns, which the macro's one-cycle wake-up still allows (vdda 4.9 mV below vdd when slp falls at ss, 0 C, in the pattern). The peak current from vdd includes the two input buffers. A run takes 45 to 55 s of CPU.

By the charge that vret takes back at the entry, the extracted array with rf_pwrsw's own junctions held 0.84 pF on vdda between 0.6 and 1.2 V at tt before the reservoir (design run of the same deck). Its extracted wire capacitance on vdda is 199 fF, of which 26 fF is to ground and 113 fF to the storage nodes; the rest is the transistors. The extraction holds no n-well junction, so the drawn array holds more than this.

At the entry, vdda gives its charge back into vret, about 2 pC from 1.32 V with the reservoir, so the retention supply must sink current for some hundred ns.

## Not run

No mismatch samples were run on rf_pwrsw. The droop under writes, the run with 30 us clock periods and the macro's wake-up are whole-macro runs, in CI and doc/records.md.
