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
 | x22       |               | PCH_B WLEN  |<------------| edge start,     |   RWLF (far end) |                |
 +-----------+               | WDEN SAE    |   WPULSE    | detector, margin|                  +----------------+
                             +--+-------+--+             | stages, reset   |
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

RESULTS_TABLE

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

The macro has no reset pin. From any power-up state with CLK low, the control reaches idle
(precharge on, every word line and WPULSE low, replica reset) within 20 ns.

## Setting up and running

On a fresh machine of this kind (ngspice 45, the IHP SG13G2 kit under $PDK_ROOT and `signoff`
installed), the main job and the tests are:

    sh .ci/run
    python3 -m pip install numpy pytest && make test

`.ci/run` installs what it uses, runs the tests, regenerates the array netlist and the whole-macro
benches from their scripts, runs `signoff run` whole on every configuration in signoff/, and prints
signoff/pending. `make tcrit` bisects the critical write time T_CRIT at the nominal sample of tt, ss
and sf in both modes and writes doc/tcrit.rst.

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
40 minutes that the plan estimated on eight cores. CI_TIME

## Repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a file, and the script that types out the array |
| benches/ | ngspice decks, and the scripts that type out the whole-macro and slice benches |
| margin/ | the T_CRIT and T_CRIT-RAW bisection, the write-margin benches and the waveform reading |
| signoff/ | the configuration, the copy of the locked limits, and the pending list |
| tests/ | pytest, with the inputs written for it in tests/cases/ |
| doc/ | design review, design notes |
