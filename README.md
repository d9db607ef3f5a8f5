# welltimed-sram

welltimed-sram is a 16-word by 16-bit single-port 6T SRAM macro in IHP SG13G2, built from sg13_lv
devices only, for use as the scratchpad of an accelerator tile. It runs at 200 MHz from 1.08 to
1.32 V and, with LVMODE high, at 50 MHz from 0.81 to 0.99 V, over 0 to 85 C. Every access is timed
inside the macro from the rising clock edge. The word-line pulse of a write is ended by a replica
write-completion cell, so its width follows the critical write time of the array over process,
supply and temperature. There is no column multiplexer: each column is one data bit. The datasheet,
written as a reference manual for integration, is doc/datasheet.rst.

```
 CLK CE WE A D LVMODE
   |
 +-v---------+ AQ DQ WEQ CEQ +-------------+ WSTART RRST +-----------------+ RWL RBL RBLB RQ +----------------+
 | input_reg |-------------->| timing_ctrl |------------>| write_pulse_gen |<--------------->| replica_column |
 | x22       |               | PCH_B WLEN  |<------------| edge start,     |      RRST       | reset on RQB   |
 +-----------+               | WDEN SAE    | WPULSE      | detector on rq, |                 +----------------+
                             +--+-------+--+ RDONE_B     | backstop,       |
                                |       |    RWL_LOW     | replica driver  |
                                |AQ WLEN|PCH_B WDEN SAE  +-----------------+
 +------------------------+     |       |
 | row_decoder            |<----+       v
 | AND predecode and      |  WL  +-------------------------------------+
 | 16 wl_driver           |----->| array_16x16 of bitcell              |
 +------------------------+      +-------------------------------------+
                                      | BL[i] BLB[i], 16 columns
                                 +----v----------------------------------+
                                 | column_periphery: precharge_write and |----> Q[15:0]
                                 | sense_amp, 16 columns                 |
                                 +---------------------------------------+
```

## Results

From the whole `signoff run` of `.ci/run` on a clean clone of commit 4ddecd3: SIGNOFF OPEN for the
macro, where every row, the four pulse-margin goals and the five planted faults pass except the
project's two rows for Q valid at ss, which stand in signoff/pending, and SIGNOFF PASS for each of its
eight drawn blocks (bitcell, array_16x16, replica_column, wl_driver, row_decoder, precharge_write,
sense_amp and column_periphery). Every bench simulates the drawn blocks as Magic extracts them, with
capacitance only, beside the control, the pulse generator and the input registers, which are still
schematics loaded by the wire list. signoff writes 'met on the schematic' for such a row because part
of its circuit is not drawn. Worst is the worst value over the row's corners and samples, and Where
says where it fell.

The pulse-margin goals, the shortest generated pulse of 40 samples over the worst T_CRIT-RAW of 40,
came out at 3.08 (1.2 V mode, ss), 3.13 (1.2 V mode, sf), 2.56 (0.9 V mode, ss) and 2.59 (0.9 V mode,
sf), against 1.5; T_CRIT-RAW's read one cycle later has column 14 beside the far column reading the
opposite data. The write loop takes 0.30 ns from RQB to the far word line and its return 0.41 ns to
precharge at ss and 1.08 V, against 0.5 ns each, and the replica reset and bitline restore end
1.37 ns before the next edge at ss, against 1.0 ns. The bitline differential rows read the whole far
row holding the checkerboard, with the coupling between neighbouring columns kept, and the 0.9 V
mode's sense delay is timed by an NMOS discharge: its worst is 109.1 mV at ss and 127.2 mV at sf. The
macro's read access, the last of the 16 Q bits, each timed rising and falling in the first read after
idle and in a later read, is 3.092 ns in the 1.2 V mode and 12.894 ns in the 0.9 V mode at ss, a
falling Q of the first read both times, against the plan's 3.0 ns and 12 ns for Q valid
(signoff/pending); the model stays within 4.5% of it in the 1.2 V mode (ss) and 5.8% in the 0.9 V
mode (sf). The Vmin stretch bench gave 0.66 V at sf, where the
replica still ends a pulse of 4.20 ns against a T_CRIT of 1.26 ns.

The planted faults were caught: tests/faults/detector_on_bitline.patch by write_loop_1v2_low,
tests/faults/detector_delay_inverter.patch (the completion detector drawn as a long-channel delay
inverter, which lengthens the model's pulse from 0.46 ns to 0.92 ns at tt, in a model bench run with the patch applied) by reset_slack_1v2_low,
tests/faults/march_element_skipped.patch (the last march element skipped) by bist_bench,
tests/faults/blb_via_missing.patch (a missing BLB via in the tile) by LVS of array_16x16, and
tests/faults/strip_d_via_missing.patch (the Via4 of column 7's data line left out of the column strip)
by LVS of column_periphery.

| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| pattern read-back errors, 1.2 V mode at 200 MHz, typical | at most 0 bits | 0 | tt | extracted core | met on the schematic |
| pattern read-back errors, 0.9 V mode at 50 MHz, typical | at most 0 bits | 0 | tt | extracted core | met on the schematic |
| pattern read-back errors, 1.2 V mode at 200 MHz | at most 0 bits | 0 | tt | extracted core | met on the schematic |
| pattern read-back errors, 0.9 V mode at 50 MHz | at most 0 bits | 0 | tt | extracted core | met on the schematic |
| pattern read-back errors, 0.9 V mode at 50 MHz with a 0.8 V supply | at most 0 bits | 0 | tt vdd_low=0.8 | extracted core | met on the schematic (stretch) |
| read access time at 1.08 V | at most 3.5 ns | 2.7339 | ss temp=0 vdd=1.08 | extracted core | met on the schematic |
| generated word-line pulse, 1.2 V mode at 1.08 V, shortest of 40 samples, ss | at least 0 ns | 0.72076 | ss sample 17 | extracted core | met on the schematic |
| T_CRIT-RAW, 1.2 V mode at 1.08 V, worst of 40 samples, ss | at most 5 ns | 0.23405 | ss sample 31 | extracted core | met on the schematic |
| generated word-line pulse, 1.2 V mode at 1.08 V, shortest of 40 samples, sf | at least 0 ns | 0.56903 | sf sample 17 | extracted core | met on the schematic |
| T_CRIT-RAW, 1.2 V mode at 1.08 V, worst of 40 samples, sf | at most 5 ns | 0.18208 | sf sample 31 | extracted core | met on the schematic |
| generated word-line pulse, 0.9 V mode at 0.81 V, shortest of 40 samples, ss | at least 0 ns | 1.99 | ss sample 17 | extracted core | met on the schematic |
| T_CRIT-RAW, 0.9 V mode at 0.81 V, worst of 40 samples, ss | at most 20 ns | 0.77812 | ss sample 31 | extracted core | met on the schematic |
| generated word-line pulse, 0.9 V mode at 0.81 V, shortest of 40 samples, sf | at least 0 ns | 1.3857 | sf sample 17 | extracted core | met on the schematic |
| T_CRIT-RAW, 0.9 V mode at 0.81 V, worst of 40 samples, sf | at most 20 ns | 0.53513 | sf sample 31 | extracted core | met on the schematic |
| VWL, mean minus 3 sigma of 40 samples, at 0.81 V | at least 80 mV | 117.87 | ss temp=0 vdd=0.81, 3sigma of 40 samples | extracted core | met |
| bitline differential at sense enable, 1.2 V mode, worst of 40 samples | at least 100 mV | 146.45 | ss sample 11 | extracted core | met on the schematic |
| bitline differential at sense enable, 0.9 V mode, worst of 40 samples | at least 100 mV | 109.08 | ss sample 24 | extracted core | met on the schematic |
| standby current, clock stopped, word lines low, 0.9 V, 85 C | at most 0.6 uA | 0.22248 | tt temp=85 | extracted core | met on the schematic |
| standby current, clock stopped, word lines low, 1.2 V, 85 C | at most 1.5 uA | 0.32658 | tt temp=85 | extracted core | met on the schematic |
| average current, 0.9 V mode at 50 MHz, reads and writes alternating | at most 150 uA | 142.62 | tt | extracted core | met on the schematic |
| model read access time against the transistors, 1.2 V mode | at most 10 % | 4.4876 | ss | extracted core | met on the schematic |
| model read access time against the transistors, 0.9 V mode | at most 10 % | 5.7683 | sf | extracted core | met on the schematic |
| self-checking march bench around the model | at most 0 checks | 0 | tt | RTL and model | met |
| outputs left unknown after reset, in Icarus | at most 0 outputs | 0 | tt | RTL and model | met |
| violations after detailed routing of the march self-test | at most 0 violations | 0 | tt | routed self-test | met |
| setup slack at the slow corner, 5% derate | at least 0 ns | 1.1471 | tt | routed self-test | met |
| hold slack at the slow corner, 5% derate | at least 0 ns | 0.2558 | tt | routed self-test | met |
| setup slack at the fast corner, 5% derate | at least 0 ns | 1.3614 | tt | routed self-test | met |
| hold slack at the fast corner, 5% derate | at least 0 ns | 0.1076 | tt | routed self-test | met |
| lowest supply at which the generated pulse still exceeds T_CRIT, 0.9 V mode | at most 0.8 V | 0.66 | sf | extracted core | met on the schematic (stretch) |
| control nodes not idle 20 ns after the supply reaches 90%, supply ramped from 0 V in 1 us | at most 0 nodes | 0 | tt | extracted core | met on the schematic |
| wrong bits in the first writes and reads after the supply ramp | at most 0 bits | 0 | tt | extracted core | met on the schematic |
| control nodes not idle 20 ns after a power-up with the replica flipped, WPULSE and a word line high | at most 0 nodes | 0 | tt | extracted core | met on the schematic |
| wrong bits in the first writes and reads after that power-up | at most 0 bits | 0 | tt | extracted core | met on the schematic |
| largest bitline droop below VDD before a read's word line rises, 1.2 V mode | at most 50 mV | 1.544 | ff | extracted core | met on the schematic |
| highest unaddressed word line, in percent of VDD, 1.2 V mode | at most 10 % | 1.3302 | ff | extracted core | met on the schematic |
| largest bitline droop below VDD before a read's word line rises, 0.9 V mode | at most 50 mV | 1.2272 | ff | extracted core | met on the schematic |
| highest unaddressed word line, in percent of VDD, 0.9 V mode | at most 10 % | 1.7625 | ff | extracted core | met on the schematic |
| precharge fall after the word line falls through 10%, shortest over the pattern, 1.2 V mode | at least 0 ns | 0.127 | ff | extracted core | met on the schematic |
| precharge fall after the word line falls through 10%, shortest over the pattern, 0.9 V mode | at least 0 ns | 0.2265 | ff | extracted core | met on the schematic |
| StrongARM input-referred offset, one sigma of 40 samples, 1.2 V mode | at most 12 mV | 7.6428 | ff, sigma of 40 samples | extracted core | met |
| StrongARM input-referred offset, one sigma of 40 samples, 0.9 V mode | at most 12 mV | 7.4127 | ff, sigma of 40 samples | extracted core | met |
| word lines wrongly above 50% or below 10% of VDD over all 16 addresses, 1.2 V mode | at most 0 faults | 0 | tt | extracted core | met on the schematic |
| cycles without exactly one WPULSE a write and none idle, 1.2 V mode at 200 MHz, RQB starting low | at most 0 cycles | 0 | tt | extracted core | met on the schematic |
| change of the far word-line pulse from the first write to the second, 1.2 V mode at 200 MHz, RQB starting low | at most 5 % | 0.017095 | sf | extracted core | met on the schematic |
| far cell not holding the written data at the next edge, 1.2 V mode at 200 MHz, RQB starting low | at most 0 bits | 0 | tt | extracted core | met on the schematic |
| replica reset start after the far replica word line of the pulse falls, 1.2 V mode at 200 MHz, RQB starting low | at least 0 ns | 0.45428 | tt | extracted core | met on the schematic |
| replica reset and bitline restore done before the next clock edge, 1.2 V mode at 200 MHz, RQB starting low | at least 1 ns | 1.3726 | ss | extracted core | met on the schematic |
| RQB at 50% to the far word line falling through 50%, worse of two writes, 1.2 V mode at 200 MHz, RQB starting low | at most 0.5 ns | 0.3028 | ss | extracted core | met on the schematic |
| far word line falling through 50% to PCH_B falling through 50%, worse of two writes, 1.2 V mode at 200 MHz, RQB starting low | at most 0.5 ns | 0.40598 | ss | extracted core | met on the schematic |
| cycles without exactly one WPULSE a write and none idle, 1.2 V mode at 200 MHz, RQB starting high | at most 0 cycles | 0 | tt | extracted core | met on the schematic |
| change of the far word-line pulse from the first write to the second, 1.2 V mode at 200 MHz, RQB starting high | at most 5 % | 0.025642 | sf | extracted core | met on the schematic |
| far cell not holding the written data at the next edge, 1.2 V mode at 200 MHz, RQB starting high | at most 0 bits | 0 | tt | extracted core | met on the schematic |
| replica reset start after the far replica word line of the pulse falls, 1.2 V mode at 200 MHz, RQB starting high | at least 0 ns | 0.45427 | tt | extracted core | met on the schematic |
| replica reset and bitline restore done before the next clock edge, 1.2 V mode at 200 MHz, RQB starting high | at least 1 ns | 1.3742 | ss | extracted core | met on the schematic |
| RQB at 50% to the far word line falling through 50%, worse of two writes, 1.2 V mode at 200 MHz, RQB starting high | at most 0.5 ns | 0.3028 | ss | extracted core | met on the schematic |
| far word line falling through 50% to PCH_B falling through 50%, worse of two writes, 1.2 V mode at 200 MHz, RQB starting high | at most 0.5 ns | 0.40599 | ss | extracted core | met on the schematic |
| cycles without exactly one WPULSE a write and none idle, 0.9 V mode at 50 MHz, RQB starting low | at most 0 cycles | 0 | tt | extracted core | met on the schematic |
| change of the far word-line pulse from the first write to the second, 0.9 V mode at 50 MHz, RQB starting low | at most 5 % | 0.044544 | sf | extracted core | met on the schematic |
| far cell not holding the written data at the next edge, 0.9 V mode at 50 MHz, RQB starting low | at most 0 bits | 0 | tt | extracted core | met on the schematic |
| replica reset start after the far replica word line of the pulse falls, 0.9 V mode at 50 MHz, RQB starting low | at least 0 ns | 0.98302 | tt | extracted core | met on the schematic |
| replica reset and bitline restore done before the next clock edge, 0.9 V mode at 50 MHz, RQB starting low | at least 4 ns | 9.7498 | ss | extracted core | met on the schematic |
| cycles without exactly one WPULSE a write and none idle, 0.9 V mode at 50 MHz, RQB starting high | at most 0 cycles | 0 | tt | extracted core | met on the schematic |
| change of the far word-line pulse from the first write to the second, 0.9 V mode at 50 MHz, RQB starting high | at most 5 % | 0.063097 | ss | extracted core | met on the schematic |
| far cell not holding the written data at the next edge, 0.9 V mode at 50 MHz, RQB starting high | at most 0 bits | 0 | tt | extracted core | met on the schematic |
| replica reset start after the far replica word line of the pulse falls, 0.9 V mode at 50 MHz, RQB starting high | at least 0 ns | 0.98325 | tt | extracted core | met on the schematic |
| replica reset and bitline restore done before the next clock edge, 0.9 V mode at 50 MHz, RQB starting high | at least 4 ns | 9.733 | ss | extracted core | met on the schematic |
| sigma over mean of the generated pulse over 40 samples, 1.2 V mode at 1.08 V | at most 0.05 ratio | 0.0143 | sf, sigma/mean of 40 samples | extracted core | met on the schematic |
| sigma over mean of the generated pulse over 40 samples, 0.9 V mode at 0.81 V | at most 0.05 ratio | 0.028218 | sf, sigma/mean of 40 samples | extracted core | met on the schematic |
| precharge fall after the far word line falls through 10%, worse of two writes, shortest of 40 samples, 1.2 V mode | at least 0 ns | 0.2358 | sf sample 14 | extracted core | met on the schematic |
| precharge fall after the far word line falls through 10%, worse of two writes, shortest of 40 samples, 0.9 V mode | at least 0 ns | 0.52324 | sf sample 14 | extracted core | met on the schematic |
| WPULSE fall after the backstop delay, replica word line held low, 1.2 V mode | at least 0, at most 1 ns | 0.23934 | ff | extracted core | met on the schematic |
| word line, WPULSE or precharge not idle before the next edge after a backstop pulse, 1.2 V mode | at most 0 nodes | 0 | tt | extracted core | met on the schematic |
| WPULSE fall after the backstop delay, replica word line held low, 0.9 V mode | at least 0, at most 2.5 ns | 0.3968 | ff | extracted core | met on the schematic |
| word line, WPULSE or precharge not idle before the next edge after a backstop pulse, 0.9 V mode | at most 0 nodes | 0 | tt | extracted core | met on the schematic |
| control nodes not idle 20 ns after any forced power-up state of the control latches, 1.2 V mode | at most 0 nodes | 0 | tt | extracted core | met on the schematic |
| forced power-up states whose first write and read of the far cell are wrong, 1.2 V mode | at most 0 cases | 0 | tt | extracted core | met on the schematic |
| control nodes not idle 20 ns after any forced power-up state of the control latches, 0.9 V mode | at most 0 nodes | 0 | ss | extracted core | met on the schematic |
| forced power-up states whose first write and read of the far cell are wrong, 0.9 V mode | at most 0 cases | 0 | ss | extracted core | met on the schematic |
| RBL at 10% of VDD after the far data bitline at 10%, second write, earliest of 40 samples, 1.2 V mode | at least 0 ns | 0.037972 | sf sample 5 | extracted core | met on the schematic |
| RBL at 10% of VDD after the far data bitline at 10%, second write, earliest of 40 samples, 0.9 V mode | at least 0 ns | 0.08411 | sf sample 5 | extracted core | met on the schematic |
| BLB15 with the extracted array, precharge, write driver and sense amplifier, in the top 0.2 V of its swing | at most 35 fF | 33.324 | tt | extracted core | met |
| WL15 across the extracted array, 10% to 90% of the supply, without its driver | at most 40 fF | 30.14 | tt | extracted core | met |
| Q valid after the clock edge, last of 16 bits, both polarities, first read after idle and a later read, 1.2 V mode | at most 3 ns | 3.0917 | ss | extracted core | missed on the schematic |
| Q valid after the clock edge, last of 16 bits, both polarities, first read after idle and a later read, 0.9 V mode | at most 12 ns | 12.894 | ss | extracted core | missed on the schematic |

Rows on the drawn blocks alone, from the same run:

| Block | Row | Limit | Worst | Where |
|---|---|---|---|---|
| bitcell | VWL of the extracted bitcell, mean minus 3 sigma of 40 samples, at 0.81 V | at least 80 mV | 120.11 | sf, 0 C |
| array_16x16 | read current of the cell in row 15, column 15, 0.9 V mode | at least 5.1 uA | 6.92 | ss |
| replica_column | RWL at 50% to RQB at 50%, RBL pulled low first, 0.9 V mode | at most 1.0 ns | 0.698 | ss |
| wl_driver | WLEN at 50% to WL at 50% into the heaviest word line of the extracted array | at most 0.3 ns | 0.251 | ss |
| row_decoder | word lines wrongly above 50% or below 10% of VDD over all 16 addresses | at most 0 faults | 0 | tt |
| row_decoder | WLEN at 50% at the decoder's south edge to WL15 at 50% | at most 0.35 ns | 0.323 | ss |
| precharge_write | PCH_B at 50% falling to a written-low 35 fF BL within 10 mV of VDD | at most 1.1 ns | 0.619 | ss |
| sense_amp | input-referred offset, one sigma of 40 samples, 1.2 V mode | at most 12 mV | 7.64 | ff |
| sense_amp | input-referred offset, mean of the same 40 samples, 1.2 V mode | at least -3, at most 3 mV | 0.73 | ff |
| sense_amp | input-referred offset, one sigma of 40 samples, 0.9 V mode | at most 12 mV | 7.41 | ff |
| sense_amp | input-referred offset, mean of the same 40 samples, 0.9 V mode | at least -3, at most 3 mV | 1.35 | ff |
| column_periphery | PCH_B at 50% falling at the west end to BL15 within 10 mV of VDD, all 16 BL written low, 35 fF a line | at most 1.1 ns | 0.857 | ss |

The line_caps bench measures the far column and row of the extracted array at tt, by the time a
5 uA current takes over the top 0.2 V of a bitline or from 10% to 90% of a word line. BLB15, through
the extracted column strip with its precharge, write driver and sense amplifier, has 33.3 fF against
the plan's 35 fF, and WL15 across the 16 cells 30.1 fF against 40 fF, without its driver. BL15 gave
25.0 fF in the same run, against 22.3 fF and 29.1 fF for BL15 and BLB15 with the schematic
periphery. BLB is the larger line because mirrored neighbouring columns put two BLB lines 0.31 um apart. The drawn bitcell is 10.5 um2 at its pitch (12.4 um2 over its
bounding box, which takes in the rails and well shared with its neighbours).

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | input | rising edge starts an access |
| CE | input | access enable, sampled at CLK rise |
| WE | input | 1 writes D to row A, 0 reads row A to Q, sampled at CLK rise |
| A[3:0] | input | row address, sampled at CLK rise |
| D[15:0] | input | write data, sampled at CLK rise |
| Q[15:0] | output | read data, held until the next read |
| LVMODE | input | 1 selects the 0.9 V timing, static during operation |
| VDD, VSS | supply | one supply, 0.81 to 1.32 V |

The macro has no reset pin. From any power-up state, with CLK held low or high, the control reaches
idle (precharge on, every word line and WPULSE low, replica reset) within 20 ns.

## Operation

Each rising clock edge toggles a dummy register clocked with the input registers, and its edge sets
the access latch when CE was high. The latch releases precharge and raises WLEN in one gate, on a
read and a write alike, so the addressed word line rises together with WDEN on a write. A read
holds the word line through the read chain, two inverters in the 1.2 V mode and, in the 0.9 V mode,
a long NMOS that WLEN starts and that discharges a node of the control, so that the delay follows the
cells' NMOS current; SAE rises as the word line falls. The StrongARM latches resolve and
Q is held by an SR latch until the next read.

A write sets the pulse latch on the rising edge of WSTART. The replica column's four joined cells
are written through a copy of the data columns' driver, enabled by WDEN taken after the last column
and two stages more, so the replica's bitline falls after the data bitlines. When rq, the replica
node that the write pulls down, falls through the detector's threshold, RDONE_B falls. It pulls the
input of the WLEN driver high directly, so WLEN and the word lines fall two gates later, and it also
clears the pulse latch. Precharge and WDEN return as soon as the replica word line is below the
threshold of its own low detector (RWL_LOW), ahead of the access latch, and RRST then resets the
replica through an NMOS on RQB and a PMOS on rq until the next access. RRST clears the pulse latch
with priority, and a backstop delay started by WPULSE itself, two delay pairs in the 1.2 V mode and
four in the 0.9 V mode, ends any pulse whose replica does not flip.

write_pulse_gen sits under the replica column, with its detector at the column's north end beside
rq and the reset device, so RBL, RBLB, RQ and RWL stay short. RDONE_B, RWL_LOW and WPULSE are driven
lines that run back along the column strip to timing_ctrl in the control corner.

Edge times at ss on the shared control lines, from the rising clock edge, at the nominal sample
(the timing slice of the write-margin bench, as run by `make tcrit`, on the extracted core and strips
with the schematic control and the top level's wire list):

| Event | 1.2 V mode, 1.08 V | 0.9 V mode, 0.81 V |
|---|---|---|
| WDEN rises | 0.95 ns | 2.52 ns |
| precharge released, write | 0.95 ns | 2.51 ns |
| WLEN rises, write | 1.03 ns | 2.76 ns |
| WLEN rises, read | 1.08 ns | 2.89 ns |
| SAE rises | 1.87 ns | 5.97 ns |
| WLEN falls, write | 1.89 ns | 5.34 ns |
| generated pulse P, far word line | 0.75 ns | 2.14 ns |
| precharge returns, write | 2.46 ns | 6.90 ns |

## Layout

The core and the two strips are drawn by layout/draw.py, a KLayout script that places the kit's
SG13_dev nmos and pmos PCells and types in the metal, contacts, ties and labels: the bitcell, the
array and the replica column, the word-line driver and the row decoder west of the array, and the
precharge and write unit, the sense amplifier and the column strip under it. `make layout` writes
build/gds/, and `make extracted` has signoff extract each block with Magic. Each block is signed off
in its own configuration of kind analog (signoff/CELL.toml) with DRC, LVS, extraction and rows on the
block alone, and every bench of the macro simulates the extracted netlists. doc/layout.png
(doc/plot_layout.py) shows the drawn blocks as the floorplan places them.

The tile is 3.18 by 3.315 um (10.5 um2 a bit). The NMOS devices share one diffusion row from BL to BLB
and the two long pull-ups sit above them in the NWell. BL and BLB run on Metal2 at the tile edges, two
Metal2 lines in the middle join the ground and supply rails of every row pair, and WL runs on Metal3,
strapped to the word-line poly on both sides of the cell. The ground rail carries a substrate tie and
the supply rail a well tap, each shared with the mirrored row beside it, so every drawn block has its
own ties (the design review, DR12). The array steps the tile 16 by 16 and mirrors odd rows and columns,
so rows share rails and ties. The replica column holds 16 tiles for RBL and RBLB, with the four
replica cells at the far end of RWL, whose storage nodes are joined on Metal4 and labelled RQ and RQB,
and twelve cells held off. A column of twelve more tiles, its bitlines on the supply, loads RWL like a
data word line, and the reset NMOS sits above the last replica cell.

Each word-line driver is one row pitch tall, its NMOS under a gap that holds every gate contact and
its PMOS above it, and its output continues the array's Metal3 word line. The row decoder steps 16
drivers at the row pitch, mirrored as the array's rows, with the predecode lines, WLEN and the address
lines running north and south on Metal2 beside them and the predecoders and address inverters below
row 0. The column strip steps 16 units of precharge_write over sense_amp, mirrored as the array's
columns, so BL and BLB continue the array's Metal2 lines. PCH_B, WDEN and SAE cross it on Metal3. The
sense amplifier's input pair is one stack of eight fingers in the order BL BL BLB BLB BLB BLB BL BL
with a dummy at each end, and its cross-coupled pairs are drawn as cross-quads. Each half of the
latch core is the mirror image of the other, and out_t and out_b cross between the halves at two
mirrored twists, so the two nodes differ by 0.009 fF in the extraction.

| Block | Size | Devices in the extraction |
|---|---|---|
| bitcell | 3.18 x 3.315 um | 6 |
| array_16x16 | 50.9 x 53.0 um | 1,536 |
| replica_column | 7.4 x 53.6 um, with the reset device | 169 |
| wl_driver | 8.21 x 3.315 um | 15 |
| row_decoder | 23.4 x 73.3 um, 19.9 um of it below the array | 296 |
| precharge_write | 3.18 x 10.3 um | 9 |
| sense_amp | 3.18 x 48.0 um | 49 |
| column_periphery | 50.9 x 58.3 um | 928 |

The extraction writes each finger of a device as a device of its own, which is why the sense
amplifier has 49 devices against 27 in its schematic.

### What is extracted and what is estimated

The bitcell, the array, the replica column, the word-line driver, the row decoder, the precharge and
write unit, the sense amplifier and the column strip are simulated as Magic extracts them, with
capacitance and no resistance. timing_ctrl, write_pulse_gen and the 22 input registers are still
schematics, and every line between blocks that are not drawn together carries an estimated wire in
cells/welltimed_sram.spice, as the kit's cparasitic: its length read off the floorplan times
0.21 fF/um, the mean of the extracted array's far BL and BLB. The wire of WLEN inside the row decoder
and of PCH_B, WDEN and SAE inside the column strip is extracted.

| Line | Length | Estimate |
|---|---|---|
| CLK, pin to the 23 registers | 40 um | 8.4 fF |
| WLEN, control corner to the row decoder and along the strip to the replica's driver | 70 um | 14.7 fF |
| PCH_B, SAE, control corner to the strip | 8 um | 1.7 fF |
| WDEN, to the strip and from its east end to the replica's driver | 11 um | 2.3 fF |
| WSTART, WPULSE, RWL_LOW, along the strip | 62 um | 13.0 fF |
| RRST, RDONE_B, along the strip and up the replica column | 116 um | 24.4 fF |
| RWL, RBL, RBLB, replica column to its driver | 3 um | 0.6 fF |
| RQ, replica column to its detector | 2 um | 0.4 fF |
| AQ0 to AQ3, registers to the predecoders | 10 um | 2.1 fF |
| DQ0 to DQ15, registers along the south edge of the strip | 9.6 um plus 3.18 um a column | 2.0 to 12.0 fF |

The slices of the margin, back-to-back, start-up and decoder benches take the same figures from this
list, and add the extracted wire of a strip beyond the units that they hold, so a slice and the
macro see one load a line (the design review, DR20).

The project's own checks of two kit rules run on every drawn block in `make test`: layout/lub.py for
LU.b (every N+ area outside an NWell within 20 um of a substrate tie) and layout/wide_metal.py for the
wide-metal spacing rules. tests/test_layout_rules.py gives each a layout that it must refuse, one that
it must pass, and a missing and an unreadable file.

## Model and self-test

model/welltimed_sram.sv is a real-number SystemVerilog model of the macro's pins for the logic around
it. Its read access is the clock-to-WLEN delay, plus the delay from WLEN to SAE, plus the latch delay
at the bitline differential that the far cell develops by SAE; its write pulse is the replica word
line's delay, the replica's flip and the loop back to the far word line. A write whose pulse is not
longer than T_CRIT-RAW leaves the row unchanged. The parameters of each mode come from block runs at
one corner, and model/typical.params holds those of tt (`make model-params`). The model bench (`python3
-m model`) runs the blocks at the corner that signoff gives, runs the model with their parameters in
Icarus, and compares its read access with the macro's read access on the extracted core in each mode:
the last of the 16 Q bits, each timed rising and falling in the first read after idle and in a later
read, after both phases of the clock's dummy register. doc/datasheet.rst gives the equations.

rtl/march_bist.sv is a march C- self-test of the macro's pins, with two data backgrounds (320
accesses). tb/bist.sh runs it against the model at 200 MHz in the 1.2 V mode and at 50 MHz in the
0.9 V mode, and checks every access against a reference of the march written in the testbench, the
pass verdict, and the fail verdict and failing address with a bit of the model held stuck.
tb/bist_reset.sh is the reset test in Icarus. flow/run.sh takes the self-test through the stock
OpenROAD flow of the kit to detailed routing at 200 MHz and reports the violations and the setup and
hold slack at the slow and fast Liberty corners with a 5% derate.

## Setting up and running

On a fresh machine of this kind (ngspice 45, the IHP SG13G2 kit under $PDK_ROOT, Icarus Verilog,
Yosys, OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME, and `signoff` installed), the main job and
the tests are:

    sh .ci/run
    python3 -m pip install numpy pytest klayout && make test

`.ci/run` installs what it uses, runs the tests and the rule checks of the drawn blocks, draws and
extracts the core and strips, regenerates the array and column-strip netlists and the whole-macro
and slice benches from their scripts, runs `signoff run` whole on every configuration in signoff/, and prints
signoff/pending. `make tcrit` bisects the critical write time T_CRIT at the nominal sample of tt, ss
and sf in both modes and writes doc/tcrit.rst. `make crossings` runs each block's shortest bench once,
at the nominal sample, at the crossings of the ranges that the sign-off corners leave out (slow and
hot at 1.08 V, fast and hot at the low end of each range, fs for write margin, and each MOS corner
against the opposite passives corner, from benches/crossings.toml) and writes doc/crossings.rst.
`make model-params` writes model/typical.params from the model bench at tt, and `make bist` and `make
flow` run the self-test's benches and its flow on their own. The plots of the datasheet come from the
folder of a whole run: `python3 -m pip install matplotlib && python3 doc/plot_datasheet.py
build/signoff/welltimed_sram/spec doc`.

The project needs `signoff`, the sign-off command installed on this machine, which holds every figure
to the specification's limits. Only its last line SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that
everything that failed stands in signoff/pending with its reason.

## Run time

Wall time of each run in the whole `signoff run` of `.ci/run` on a clean clone of commit 4ddecd3,
from the files of its run folder, with eight jobs on this machine's eight threads. Each run is one
ngspice, Icarus or OpenROAD process on one thread, so the time stands for its CPU. A run of a
mismatch row is one sample, and a command bench's run holds all of its ngspice runs.

| Bench | Runs in a whole run | Seconds a run | Minutes in a whole run |
|---|---|---|---|
| active_0v9 | 1 | 409.4 | 6.8 |
| back_to_back_0v9_high | 3 | 35.0 | 1.7 |
| back_to_back_0v9_low | 3 | 31.3 | 1.6 |
| back_to_back_1v2_high | 3 | 29.0 | 1.4 |
| back_to_back_1v2_low | 3 | 28.4 | 1.4 |
| backstop_0v9 | 3 | 28.5 | 1.4 |
| backstop_1v2 | 3 | 21.4 | 1.1 |
| bist | 1 | 0.1 | 0.0 |
| bist_flow | 1 | 62.0 | 1.0 |
| bist_reset | 1 | 0.0 | 0.0 |
| decoder | 2 | 23.4 | 0.8 |
| line_caps | 1 | 40.0 | 0.7 |
| model | 5 | 385.8 | 32.1 |
| pattern_0v9 | 6 | 674.8 | 67.5 |
| pattern_1v2 | 5 | 391.7 | 32.6 |
| read_access | 10 | 112.5 | 18.8 |
| read_margin_0v9 | 200 | 15.3 | 50.9 |
| read_margin_1v2 | 200 | 8.9 | 29.7 |
| sa_offset | 200 | 2.5 | 8.4 |
| standby_0v9 | 1 | 68.5 | 1.1 |
| standby_1v2 | 1 | 48.7 | 0.8 |
| startup_flip | 1 | 88.9 | 1.5 |
| startup_ramp | 1 | 132.8 | 2.2 |
| startup_states_0v9 | 1 | 305.0 | 5.1 |
| startup_states_1v2 | 2 | 271.1 | 9.0 |
| vmin | 1 | 150.1 | 2.5 |
| vwl | 400 | 0.2 | 1.5 |
| write_margin_0v9 | 80 | 25.6 | 34.1 |
| write_margin_1v2 | 80 | 21.4 | 28.6 |
| total | | | 344 |

The eight drawn blocks' configurations (DRC, LVS, extraction, their rows and the layout faults) took
under two minutes of wall time together, and the macro's three planted faults 51 s. The whole
`.ci/run` took 49 minutes of wall time and 353 CPU minutes (`/usr/bin/time`: 20,975 s user and 201 s
system), against the 165 CPU minutes that this step allows and the 200 that a two-core CI machine with
its 120-minute stop can take, so such a machine would stop this run. The model bench's whole-macro
reads, every Q bit timed both ways in two runs a mode, take it from 247.6 s to 385.8 s a corner
against the run of commit c891641 (414 CPU minutes in all), while the wall time a run of the benches
whose decks did not change moved by -31% (write_margin_0v9) to +25% (decoder) on the same host, so
the table's times carry the host's load as much as the decks. The design notes say what was tried,
and signoff/pending keeps the budget open.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a file, and the script that types out the array |
| layout/ | the drawing script of the core, and the LU.b and wide-metal checks |
| benches/ | ngspice decks, and the scripts that type out the whole-macro and slice benches |
| margin/ | the T_CRIT and T_CRIT-RAW bisection, the write-margin and Vmin benches and the waveform reading |
| model/ | the real-number SystemVerilog model, its typical parameters, and the model bench |
| rtl/, tb/ | the march C- self-test, its self-checking testbench and its reset test |
| flow/ | the stock OpenROAD flow of the self-test: configuration, constraints and the script |
| signoff/ | the configuration, the copy of the locked limits, and the pending list |
| tests/ | pytest, with the inputs written for it in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | datasheet and its plots, design review, design notes, the T_CRIT table and the crossings |
