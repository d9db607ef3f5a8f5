# welltimed-sram

welltimed-sram is a 16-word by 16-bit single-port 6T SRAM macro in IHP SG13G2, built from sg13_lv
devices only, for use as the scratchpad of an accelerator tile. It runs at 200 MHz from 1.08 to
1.32 V and, with LVMODE high, at 50 MHz from 0.81 to 0.99 V, over 0 to 85 C. Every access is timed
inside the macro from the rising clock edge. The word-line pulse of a write is ended by a replica
write-completion cell, so its width follows the critical write time of the array over process,
supply and temperature. There is no column multiplexer: each column is one data bit.

```
 CLK CE WE A D LVMODE
   |
 +-v---------+ AQ DQ WEQ CEQ +-------------+ WSTART RRST +-----------------+ RWL RBL RBLB RQB +----------------+
 | input_reg |-------------->| timing_ctrl |------------>| write_pulse_gen |<---------------->| replica_column |
 | x22       |               | PCH_B WLEN  |<------------| edge start,     |   RWLF (far end) | reset on RQB   |
 +-----------+               | WDEN SAE    |   WPULSE    | detector,       |      RRST        +----------------+
                             +--+-------+--+             | backstop        |
                                |AQ WLEN|PCH_B WDEN SAE  +-----------------+
 +------------------------+     |       |
 | row_decoder            |<----+       v
 | AND predecode and      |  WL  +-------------------------------------+
 | 16 wl_driver           |----->| array_16x16 of bitcell              |
 +------------------------+      +-------------------------------------+
                                      | BL[i] BLB[i], 16 columns
                                 +----v----------------------------------+
                                 | precharge_write x16, sense_amp x16    |----> Q[15:0]
                                 +---------------------------------------+
```

## Results

From the whole `signoff run` of `.ci/run` on a clean clone of commit 712be2d (verdict SIGNOFF OPEN). Every figure is from the schematic, with the estimated wire loads; nothing is drawn or extracted yet. Worst is the worst value over the row's corners and samples, and Where says where it fell. A row that is not met stands in signoff/pending with its reason.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| pattern read-back errors, 1.2 V mode at 200 MHz, typical | at most 0 bits | 0 | tt | met on the schematic |
| pattern read-back errors, 0.9 V mode at 50 MHz, typical | at most 0 bits | 0 | tt | met on the schematic |
| pattern read-back errors, 1.2 V mode at 200 MHz | at most 0 bits | 0 | tt | met on the schematic |
| pattern read-back errors, 0.9 V mode at 50 MHz | at most 0 bits |  |  | not measured |
| pattern read-back errors, 0.9 V mode at 50 MHz with a 0.8 V supply | at most 0 bits | 0 | tt vdd_low=0.8 | met on the schematic (stretch) |
| read access time at 1.08 V | at most 3.5 ns | 3.6597 | ss temp=85 vdd=1.08 | missed on the schematic |
| generated word-line pulse, 1.2 V mode at 1.08 V, shortest of 40 samples, ss | at least 0 ns |  |  | not measured |
| T_CRIT-RAW, 1.2 V mode at 1.08 V, worst of 40 samples, ss | at most 5 ns |  |  | not measured |
| generated word-line pulse, 1.2 V mode at 1.08 V, shortest of 40 samples, sf | at least 0 ns | 1.3604 | sf sample 30 | met on the schematic |
| T_CRIT-RAW, 1.2 V mode at 1.08 V, worst of 40 samples, sf | at most 5 ns | 0.2148 | sf sample 18 | met on the schematic |
| generated word-line pulse, 0.9 V mode at 0.81 V, shortest of 40 samples, ss | at least 0 ns | 6.5128 | ss sample 30 | met on the schematic |
| T_CRIT-RAW, 0.9 V mode at 0.81 V, worst of 40 samples, ss | at most 20 ns | 0.87565 | ss sample 1 | met on the schematic |
| generated word-line pulse, 0.9 V mode at 0.81 V, shortest of 40 samples, sf | at least 0 ns | 4.7054 | sf sample 32 | met on the schematic |
| T_CRIT-RAW, 0.9 V mode at 0.81 V, worst of 40 samples, sf | at most 20 ns | 0.60448 | sf sample 25 | met on the schematic |
| VWL, mean minus 3 sigma of 40 samples, at 0.81 V | at least 80 mV | 129.36 | ss temp=0 vdd=0.81, 3sigma of 40 samples | met on the schematic |
| bitline differential at sense enable, 1.2 V mode, worst of 40 samples | at least 100 mV |  |  | not measured |
| bitline differential at sense enable, 0.9 V mode, worst of 40 samples | at least 100 mV | 820.26 | fs sample 33 | met on the schematic |
| standby current, clock stopped, word lines low, 0.9 V, 85 C | at most 0.6 uA | 0.18338 | tt temp=85 | met on the schematic |
| standby current, clock stopped, word lines low, 1.2 V, 85 C | at most 1.5 uA | 0.24326 | tt temp=85 | met on the schematic |
| average current, 0.9 V mode at 50 MHz, reads and writes alternating | at most 150 uA | 148.92 | tt | met on the schematic |
| model read access time against the transistors, 1.2 V mode | at most 10 % |  |  | not measured |
| model read access time against the transistors, 0.9 V mode | at most 10 % |  |  | not measured |
| self-checking march bench around the model | at most 0 checks |  |  | not measured |
| outputs left unknown after reset, in Icarus | at most 0 outputs |  |  | not measured |
| violations after detailed routing of the march self-test | at most 0 violations |  |  | not measured |
| setup slack at the slow corner, 5% derate | at least 0 ns |  |  | not measured |
| hold slack at the slow corner, 5% derate | at least 0 ns |  |  | not measured |
| setup slack at the fast corner, 5% derate | at least 0 ns |  |  | not measured |
| hold slack at the fast corner, 5% derate | at least 0 ns |  |  | not measured |
| lowest supply at which the generated pulse still exceeds T_CRIT, 0.9 V mode | at most 0.8 V |  |  | not measured (stretch) |
| control nodes not idle 20 ns after the supply reaches 90%, supply ramped from 0 V in 1 us | at most 0 nodes | 0 | tt | met on the schematic |
| wrong bits in the first writes and reads after the supply ramp | at most 0 bits | 0 | tt | met on the schematic |
| control nodes not idle 20 ns after a power-up with the replica flipped, WPULSE and a word line high | at most 0 nodes | 0 | tt | met on the schematic |
| wrong bits in the first writes and reads after that power-up | at most 0 bits | 0 | tt | met on the schematic |
| largest bitline droop below VDD before a read's word line rises, 1.2 V mode | at most 50 mV | 1084.8 | ss | missed on the schematic |
| highest unaddressed word line, in percent of VDD, 1.2 V mode | at most 10 % | 2.1758 | ff | met on the schematic |
| largest bitline droop below VDD before a read's word line rises, 0.9 V mode | at most 50 mV | 0.5858 | ff | met on the schematic |
| highest unaddressed word line, in percent of VDD, 0.9 V mode | at most 10 % | 1.892 | ff | met on the schematic |
| precharge fall after the word line falls through 10%, shortest over the pattern, 1.2 V mode | at least 0 ns | -4.336 | ss | missed on the schematic |
| precharge fall after the word line falls through 10%, shortest over the pattern, 0.9 V mode | at least 0 ns |  |  | not measured |
| StrongARM input-referred offset, one sigma of 40 samples, 1.2 V mode | at most 12 mV | 21.403 | ff, sigma of 40 samples | missed on the schematic |
| StrongARM input-referred offset, one sigma of 40 samples, 0.9 V mode | at most 12 mV | 15.036 | ff, sigma of 40 samples | missed on the schematic |
| word lines wrongly above 50% or below 10% of VDD over all 16 addresses, 1.2 V mode | at most 0 faults | 0 | tt | met on the schematic |
| cycles without exactly one WPULSE a write and none idle, 1.2 V mode at 200 MHz, RQB starting low | at most 0 cycles | 0 | tt | met on the schematic |
| change of the far word-line pulse from the first write to the second, 1.2 V mode at 200 MHz, RQB starting low | at most 5 % | 2.1812 | ss | met on the schematic |
| far cell not holding the written data at the next edge, 1.2 V mode at 200 MHz, RQB starting low | at most 0 bits | 0 | tt | met on the schematic |
| replica write-back start after the far replica word line of the pulse falls, 1.2 V mode at 200 MHz, RQB starting low | at least 0 ns | -1.6366 | ss | missed on the schematic |
| end of the replica write-back before the next clock edge, 1.2 V mode at 200 MHz, RQB starting low | at least 1 ns | -1.6903 | ss | missed on the schematic |
| cycles without exactly one WPULSE a write and none idle, 1.2 V mode at 200 MHz, RQB starting high | at most 0 cycles | 0 | tt | met on the schematic |
| change of the far word-line pulse from the first write to the second, 1.2 V mode at 200 MHz, RQB starting high | at most 5 % | 1.6111 | ss | met on the schematic |
| far cell not holding the written data at the next edge, 1.2 V mode at 200 MHz, RQB starting high | at most 0 bits | 0 | tt | met on the schematic |
| replica write-back start after the far replica word line of the pulse falls, 1.2 V mode at 200 MHz, RQB starting high | at least 0 ns | -1.6366 | ss | missed on the schematic |
| end of the replica write-back before the next clock edge, 1.2 V mode at 200 MHz, RQB starting high | at least 1 ns | -1.6903 | ss | missed on the schematic |
| cycles without exactly one WPULSE a write and none idle, 0.9 V mode at 50 MHz, RQB starting low | at most 0 cycles | 0 | tt | met on the schematic |
| change of the far word-line pulse from the first write to the second, 0.9 V mode at 50 MHz, RQB starting low | at most 5 % | 0.30622 | ss | met on the schematic |
| far cell not holding the written data at the next edge, 0.9 V mode at 50 MHz, RQB starting low | at most 0 bits | 0 | tt | met on the schematic |
| replica write-back start after the far replica word line of the pulse falls, 0.9 V mode at 50 MHz, RQB starting low | at least 0 ns | 0.98161 | tt | met on the schematic |
| end of the replica write-back before the next clock edge, 0.9 V mode at 50 MHz, RQB starting low | at least 4 ns | -2.4688 | ss | missed on the schematic |
| cycles without exactly one WPULSE a write and none idle, 0.9 V mode at 50 MHz, RQB starting high | at most 0 cycles | 0 | tt | met on the schematic |
| change of the far word-line pulse from the first write to the second, 0.9 V mode at 50 MHz, RQB starting high | at most 5 % | 0.47224 | sf | met on the schematic |
| far cell not holding the written data at the next edge, 0.9 V mode at 50 MHz, RQB starting high | at most 0 bits | 0 | tt | met on the schematic |
| replica write-back start after the far replica word line of the pulse falls, 0.9 V mode at 50 MHz, RQB starting high | at least 0 ns | 0.97914 | tt | met on the schematic |
| end of the replica write-back before the next clock edge, 0.9 V mode at 50 MHz, RQB starting high | at least 4 ns | -2.4208 | ss | missed on the schematic |
| sigma over mean of the generated pulse over 40 samples, 1.2 V mode at 1.08 V | at most 0.05 ratio |  |  | not measured |
| sigma over mean of the generated pulse over 40 samples, 0.9 V mode at 0.81 V | at most 0.05 ratio | 0.014979 | ss, sigma/mean of 40 samples | met on the schematic |
| precharge fall after the far word line falls through 10%, worse of two writes, shortest of 40 samples, 1.2 V mode | at least 0 ns |  |  | not measured |
| precharge fall after the far word line falls through 10%, worse of two writes, shortest of 40 samples, 0.9 V mode | at least 0 ns | 1.354 | sf sample 20 | met on the schematic |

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
holds the word line until SAE, which follows the far word line by its own buffer in the 1.2 V mode
and by two stages more in the 0.9 V mode. The StrongARM latches resolve and Q is held by an SR
latch until the next read.

A write sets the pulse latch on the rising edge of WSTART. The replica column's four joined cells
are written through a copy of the data columns' driver, enabled by WDEN taken after the last column
and two stages more, so the replica's bitline falls after the data bitlines. When RQB rises through
the detector's threshold the pulse latch clears, WPULSE falls, and WLEN and the word line follow.
Precharge and WDEN return only once the far end of the replica word line is below 10% of VDD, and
RRST then resets the replica through an NMOS on RQB until the next access. RRST clears the pulse
latch with priority, and a backstop delay started by WPULSE itself, two delay pairs in the 1.2 V
mode and four in the 0.9 V mode, ends any pulse whose replica does not flip.

Edge times at ss on the shared control lines, from the rising clock edge, on the schematic at the
nominal sample (the timing slice of the write-margin bench, as run by `make tcrit`):

| Event | 1.2 V mode, 1.08 V | 0.9 V mode, 0.81 V |
|---|---|---|
| precharge released, write | 0.83 ns | 2.17 ns |
| WDEN rises | 0.86 ns | 2.26 ns |
| WLEN rises, write | 0.89 ns | 2.33 ns |
| WLEN rises, read | 1.01 ns | 2.71 ns |
| SAE rises | 1.60 ns | 4.66 ns |
| WLEN falls, write | 1.94 ns | 5.28 ns |
| generated pulse P, far word line | 0.98 ns | 2.67 ns |
| precharge returns, write | 2.94 ns | 8.18 ns |

## Setting up and running

On a fresh machine of this kind (ngspice 45, the IHP SG13G2 kit under $PDK_ROOT and `signoff`
installed), the main job and the tests are:

    sh .ci/run
    python3 -m pip install numpy pytest && make test

`.ci/run` installs what it uses, runs the tests, regenerates the array netlist and the whole-macro
benches from their scripts, runs `signoff run` whole on every configuration in signoff/, and prints
signoff/pending. `make tcrit` bisects the critical write time T_CRIT at the nominal sample of tt, ss
and sf in both modes and writes doc/tcrit.rst. `make crossings` runs each block's shortest bench once,
at the nominal sample, at the crossings of the ranges that the sign-off corners leave out (slow and
hot at 1.08 V, fast and hot at the low end of each range, fs for write margin, and each MOS corner
against the opposite passives corner, from benches/crossings.toml) and writes doc/crossings.rst.

The project needs `signoff`, the sign-off command installed on this machine, which holds every figure
to the specification's limits. Only its last line SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that
everything that failed stands in signoff/pending with its reason.

## Run time

CPU time of one run of each bench at tt, measured with `signoff sim` on this machine,
and the CPU that the rows imply for a whole `signoff run`. A run of a mismatch row is one sample.

| Bench | CPU of one run (s) | Runs in a whole run | CPU in a whole run (min) |
|---|---|---|---|
| pattern_1v2 | 530 | 5 | 44 |
| pattern_0v9 | 595 | 6 (with the 0.8 V stretch run) | 60 |
| read_access | 107 | 10 | 18 |
| write_margin_1v2 | 33 | 80 | 44 |
| write_margin_0v9 | 36 | 80 | 48 |
| read_margin_1v2 | 5.7 | 200 | 19 |
| read_margin_0v9 | 7 | 200 | 23 |
| sa_offset | 6.7 | 200 | 22 |
| vwl | 0.5 | 400 | 3 |
| hazard_1v2, hazard_0v9 | 149, 148 | 6 | 15 |
| back_to_back (four benches) | 20 to 32 | 12 | 6 |
| decoder | 91 | 2 | 3 |
| active_0v9 | 357 | 1 | 6 |
| standby_1v2, standby_0v9 | 65, 75 | 2 | 2 |
| startup_ramp, startup_flip | 126, 86 | 2 | 4 |
| total | | | about 317 |

That is about 53 minutes on six cores, against the 30 minutes that the specification aims at and the
40 minutes that the plan estimated on eight cores. The whole of `.ci/run` on a clean clone of commit 712be2d, with six jobs, took 55 minutes.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a file, and the script that types out the array |
| benches/ | ngspice decks, and the scripts that type out the whole-macro and slice benches |
| margin/ | the T_CRIT and T_CRIT-RAW bisection, the write-margin benches and the waveform reading |
| signoff/ | the configuration, the copy of the locked limits, and the pending list |
| tests/ | pytest, with the inputs written for it in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | design review, design notes, the T_CRIT table and the crossings |
