Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete
cases through it by hand and reported the faults below. A second reading of the plan added cases
S1 to S4, a review of the revised plan, after the first cut had been simulated, added DR10 to
DR14, and a review of the steps beyond the specification added DR15 to DR21, and whole-macro reads added DR22 and DR23. Each row names the failing case, its severity, the fix, and the test or run that covers
it. A row whose covering run is not met yet stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The replica was never written back, so from the second write on the pulse generator saw a
       flipped replica at once and gave a runt pulse, none, or a stuck pulse.
     - critical
     - WPULSE is set by the rising edge of WSTART and cleared by level. Between accesses the
       replica's reset device returns it to RQB low while RRST is high (first cut: a write-back
       through RWL with RBLB low).
     - back_to_back benches at tt, ss and sf in both modes, from both replica states; write_margin
       takes P from the second of two writes
   * - DR2
     - Enables timed from CLK rose before the input registers settled, glitching WDEN with old data
       before a read and pulsing the old row's word line before a write.
     - serious
     - Each access starts from a dummy register clocked with the others.
     - hazard_1v2 and hazard_0v9 at tt, ss and ff (bitline droop at most 50 mV, unaddressed word
       lines at most 10%)
   * - DR3
     - NAND2 predecode left three lines of each group high, so one address selected nine rows.
     - serious
     - AND predecode, then a NAND3 with WLEN and the driver.
     - decoder bench over all 16 addresses at tt and ff
   * - DR4
     - The benches of the plan summed to about 425 CPU minutes, and a write-margin slice with kit
       flip-flops cost 10 minutes a sample.
     - serious
     - Registers of 18 transistors, a timing slice and a bisection slice for write margin, T_CRIT as
       a make target, write-margin rows at ss and sf only.
     - CPU time of each bench and the measured CI time in the README
   * - DR5
     - The 1.2 V mode never ran slow and hot, where 1.08 V is slowest.
     - serious
     - The 1.2 V budgets keep 10% slack at 0 C and read_access runs at 0 and 85 C. The slow-hot
       runs are crossings.
     - read_access at both temperatures; the crossing runs belong to the closing of the corners
   * - DR6
     - The bisection could report too small a T_CRIT-RAW from a failed step, a stale or truncated
       file, a failed measure, a cell already flipped, or a search with no bracket.
     - serious
     - Every trial writes a fresh file and checks the exit status, the waveform's reach and the old
       state, and every search shows its bracket first.
     - pytest cases in tests/
   * - DR7
     - Precharge and WDEN turned back from WPULSE while the far word line was still open.
     - serious
     - Precharge waits for RWLF, the far end of the replica word line, to be low.
     - overlap_ns of the pattern and write-margin benches, which must not be negative
   * - DR8
     - A pull-up ratio of 0.6 gave a VWL near 70 mV at sf, 0.81 V and 0 C.
     - serious
     - Pull-up to access strength at most 0.25 by a long pull-up, with a narrow access device.
     - vwl over the pull-up length, recorded in the design notes; the vwl row
   * - DR9
     - The replica's own mismatch used most of the pulse-margin reserve.
     - moderate
     - The schematic target is the row's own statistic, the shortest P of 40 at least 1.8 times the
       worst T_CRIT-RAW of 40.
     - write_margin at ss and sf, 40 samples, with the minimum, mean and sigma of P
   * - S1
     - The margin slices loaded WLEN, PCH_B, WDEN and SAE with one unit instead of sixteen, so WDEN
       and precharge moved early against the word line and the ratio read high.
     - serious
     - The slices carry the other 15 units' gate load and the wire on each shared line.
     - write_margin and read_margin benches
   * - S2
     - RWL followed WPULSE, so RWLF never showed a read word line and fell before the data word
       line on a write.
     - serious
     - RWL is driven from WLEN, or the write-back, through a copy of the word-line driver.
     - pattern and write-margin overlap figures
   * - S3
     - No bench measured the sense amplifier's offset, budgeted at 12 mV sigma.
     - serious
     - A 40-sample offset deck at the five corners, held to 12 mV sigma by a project row.
     - sa_offset
   * - S4
     - The replica write-back raised RWLF again after the access, which the precharge interlock read
       as an open word line, and a reset that follows precharge could oscillate.
     - serious
     - The return to precharge is latched when RWLF first falls and held until the next start. The
       write-back is one self-timed pulse. The retimed control has no write-back, so RWLF stays low
       after the access.
     - pattern benches at typical in both modes
   * - DR10
     - The replica's bitline driver ran from a lightly loaded net while the 16 data drivers hang on
       WDEN, so RBL fell up to 0.15 ns (0.4 ns at 0.81 V) before the far data bitline and the true
       pulse margin in the macro fell well below what the slices reported.
     - serious
     - The replica's bitline is pulled by a copy of the data column's precharge and write unit,
       enabled by WDEN taken after the last column.
     - rbl_lag_ns of the write-margin timing slice, which must not be negative; the slice's edges
       compared once with a whole-macro write at tt, ss and ff (design notes)
   * - DR11
     - With WPULSE set and the replica held in reset at power-up, the detector never fired and a
       stopped clock brought no edge, so a word line could stay high for ever.
     - serious
     - RRST clears the pulse latch with priority, and a backstop delay started by WPULSE's own
       level, switched by LVMODE, ends any pulse whose replica does not flip.
     - startup_states_1v2 at tt and ff and startup_states_0v9 at ss (24 forced states of the
       access, pulse-seen, pulse and replica latches and the WE register, clock held low or high,
       then a write and a read); startup_ramp and startup_flip on the whole macro at tt;
       backstop_1v2 and backstop_0v9 at tt, ss and ff with the replica's word line held low
   * - DR12
     - The lone bitcell and the replica column had no substrate ties or well taps of their own.
     - serious
     - Every drawn block carries its own ties and taps. The tile holds a substrate tie on its
       ground rail and a well tap on its supply rail, both shared with the mirrored row beside it.
     - DRC and LVS of bitcell, array_16x16 and replica_column in their own sign-off
       configurations; layout/lub.py run by `make test` on each drawn block, and its test
       (tests/test_layout_rules.py) with an N+ area 25 um from its tie that the check must refuse
   * - DR13
     - The plan's own ceilings summed to about 288 CPU minutes before any layout check, past the
       200-minute budget of a two-core CI machine.
     - critical
     - Ceilings set from the total downwards, with no row losing a corner or a sample.
     - the CPU table in the README, from the final whole run
   * - DR14
     - The Vmin stretch bench replayed the pulse of 0.81 V at lower supplies and never said which
       circuit had ended the pulse.
     - moderate
     - At each supply step the timing slice gives the pulse and the bisection gives T_CRIT, and
       the bench says whether the replica or the backstop ended the pulse.
     - the vmin bench (margin/vmin.py) at sf, which names for each supply step whether the
       replica, the backstop, the access reset or the write window ended WPULSE, and counts a step
       only when the replica ended it; tests/test_margin_vmin.py
   * - DR15
     - Priced at the measured cost of each run, the assist's rows came to about 48 CPU minutes
       against the 25 allowed, on a whole run already over its budget.
     - critical
     - In CI the assisted write margin at sf, one short NBL slice, one WA-high pattern at ss and the
       assisted Vmin; the rest are make targets. Ceilings of 165, 190 and 200 CPU minutes after
       the three steps beyond the specification.
     - not built yet (the write assist); the CPU table in the README for the first step
   * - DR16
     - NBL assumed the low bitlines at 0 V when the clamp opens, and a MOS boost capacitor loses
       half its charge once its gate falls below VSS, so the assist could pull NBL the wrong way.
     - serious
     - The clamps open on a sensed level of RBL below about 5% of VDD, and the boost is a MIM
       capacitor of about 0.18 pF.
     - not built yet (the write assist)
   * - DR17
     - One clamp shared by every write stack lifts the low bitlines by 0.1 to 0.2 V, which the
       one-column slices cannot see, and an off clamp leaks at a gate-source voltage of the NBL
       level.
     - serious
     - One clamp per column and one in the replica's driver, gates driven to NBL while off.
     - not built yet (the write assist)
   * - DR18
     - The replica's driver and detector in the control corner would put 55 to 105 um of wire on
       RBL, RBLB and RQB.
     - serious
     - write_pulse_gen sits under the replica column, its detector stage at the column's north end
       beside RQ, and RBL, RBLB, RQ and RWL carry 2 to 3 um of wire; the long lines back to the
       control corner are driven ones (RDONE_B, RWL_LOW, WPULSE).
     - back_to_back_1v2 at tt, ss and sf with the wire list, the write-loop and reset-slack rows;
       line_caps on BLB15 and BL15 through the extracted column strip
   * - DR19
     - In the whole drawn macro the slices, which hold leaf cells, would never meet the extracted
       wiring, and step 3 had no CPU ceiling.
     - serious
     - The slices read each line's capacitance from the top extraction and are compared once with
       a whole-macro write; the whole run stays within 200 CPU minutes.
     - not built yet (the whole macro drawn)
   * - DR20
     - No periphery line carried wire in the whole-macro benches, while the slices added 7.2 fF a
       line of their own.
     - serious
     - cells/welltimed_sram.spice holds one estimated wire a line between blocks that are not
       drawn together, and the slices take their loads from that list and from the extracted
       strips.
     - the pattern, read_access and back_to_back rows run with the list; the slices' generated
       decks name each load by line
   * - DR21
     - The write loop (0.79 ns from RQB to the far word line) and its return (0.88 ns to
       precharge), not the cell, set the 1.2 V cycle, and every added wire came out of 1.15 ns of
       restore slack.
     - moderate
     - The detector's output ends WLEN directly, and precharge and WDEN return from the done
       condition ahead of the access latch.
     - write_loop_1v2 and write_return_1v2 rows of back_to_back_1v2 at tt, ss and sf, each at most
       0.5 ns, and reset_slack_1v2 at least 1.0 ns
   * - DR22
     - The read slice lumped the neighbouring bitlines' coupling to ground; a checkerboard gave 66 mV
       at sf.
     - serious
     - An NMOS discharge started by WLEN times SAE in the 0.9 V mode.
     - read_margin at five corners, whole far row, couplings kept, 40 samples
   * - DR23
     - The model was held to two Q bits; a first read after idle settles last.
     - moderate
     - Every bit timed both ways, first and later read, both register phases.
     - model rows, q_valid rows
