# rf_rdcol

The read column senses rbl and latches the result onto dout. A PMOS (gate pre_b) precharges rbl to vdd, and a half-keeper holds it there. The keeper is a weak long PMOS gated by the sense output, so it conducts only while rbl reads high and stops once a read stack pulls rbl past the sense trip point. An NMOS gated by slp clamps rbl to ground in sleep. The sense is an inverter skewed with a wide PMOS over a minimum NMOS. Its output passes a transmission gate into a latch, which is transparent while le is high and closes its own keeping loop while le is low. le is inverted locally. An output inverter on the latch node drives dout, so dout follows rbl, and dout is q of the row read.

## Devices

| Device | W/L (um) | Set by |
|---|---|---|
| Precharge PMOS | 0.6/0.13 | 73 uA at ss against about 12 fF of rbl |
| Keeper PMOS | 0.15/0.5 | 9 uA at ff against 11 nA of leakage from 16 stacks, 6 uA at ss against 56 uA of one stack |
| Sleep clamp NMOS | 0.3/0.13 | Discharge in a few hundred ps, 0.4 nA of leakage at ff |
| Sense PMOS / NMOS | 1.0/0.13, 0.15/0.13 | Trip point above vdd/2 |
| le inverter | 0.6, 0.3 | Two transmission-gate gates |
| Input transmission gate | 0.3, 0.3 | Latch node and output inverter |
| Keeping loop inverters and gate | 0.3 and 0.15 | Minimum, the loop never fights the input gate |
| Output inverter | 1.0, 0.5 | Flip-flop D input and 5 fF of wire, about 7 fF |

The sense trips at 0.54 of vdd at tt, 0.53 at ss, 0.55 at ff, 0.58 at sf and 0.51 at fs (DC sweep of the column). Pin loads are about 1 fF on pre_b, 2.2 fF on le and 0.5 fF on slp.

## Decks

The decks rdcol_tt, rdcol_ss, rdcol_ss_hot (ss, 1.08 V, 70 C) and rdcol_ff include rdcol_body, and rdcol_keeper_ff and rdcol_keeper_fs include rdcol_keeper_body. They are run as the decoder decks are (see the rf_rowdec note, section Decks). pre_b, le and slp come from PWL sources through sg13g2_buf_2 with 100 ps edges, and rwl0 and rwl1 through sg13g2_buf_2 with 14 fF for the rest of the row. rbl carries 16 rf_bitcell and 3.5 fF of wire, and dout drives an sg13g2_dfrbpq_1 D input and 5 fF.

The read deck runs three 8 ns cycles with the clock high from 1, 9 and 17 ns. They read row 0 (q = 0), row 1 (q = 1) and row 0 again, with pre_b = clk | le and rwl 0.5 ns after the clock edge. Every row except row 1 holds q = 0, so 15 stacks leak while the 1 is read. Sleep follows at the end with precharge off.

The keeper deck holds every cell at q = 0 with all read wordlines low, ends precharge at 1 ns and keeps the latch open for 2 us.

## Results

All figures are from the schematic (transistors) with the kit's corner models and the project's rf_bitcell.

| Figure | tt, 1.2 V, 25 C | ss, 1.08 V, 0 C | ss, 1.08 V, 70 C | ff, 1.32 V, 70 C |
|---|---|---|---|---|
| rwl at 50 % to dout at 50 %, reading 0 | 291 ps | 506 ps | 494 ps | 195 ps |
| rwl at 50 % to rbl at 50 % | 114 ps | 189 ps | 189 ps | 82 ps |
| le at 50 % to dout at 50 %, reading 1 | 111 ps | 180 ps | 181 ps | 79 ps |
| Lowest rbl while reading 1 | 1.198 V | 1.077 V | 1.078 V | 1.318 V |
| pre_b at 50 % to rbl at 90 % after a 0 | 188 ps | 286 ps | 295 ps | 132 ps |
| slp at 50 % to rbl under 10 % | 193 ps | 313 ps | 319 ps | 147 ps |

dout holds its value while the latch is closed and rbl is precharged, within 0.1 mV at every corner.

In the keeper deck, rbl stays above 1.3190 V of 1.32 V for 2 us at ff and 70 C, and above 1.0789 V of 1.08 V at fs and 70 C, and dout stays high. In a copy of the column with the keeper turned off, rbl fell to 0.9 V in 0.87 us at ff and 70 C and dout fell at 1.40 us. That run was made outside the decks and is not kept.

At ss the read from rwl to dout splits into 189 ps for rbl to reach mid-rail, 118 ps for the sense, 63 ps for the latch node and 136 ps for the output inverter.
