Design notes
============

Each entry is a failure met while the macro was brought up, with its cause and its fix. Figures are
from the schematic at tt unless an entry says otherwise.

Whole-macro runs too slow
-------------------------

A 22 ns run of the whole macro (about 3,100 devices, 10,640 circuit equations) took 560 s of CPU.
The default sparse solver left 135,000 fill-in entries, so each factorisation cost about 22 ms, and a
20 ps print step capped the time step at 20 ps. The project options now select KLU (2,700 fill-ins,
factor time negligible), the whole-macro decks set reltol to 1e-3 and print at 0.1 ns (0.2 ns in the
0.9 V mode). The same run then took 53 s, nearly all of it in device evaluation at about 20 ms an
iteration.

Precharge waited on the wrong polarity of RWLF
----------------------------------------------

The done condition of timing_ctrl took RWLF through four inverters, so it was true while the replica
word line was still high. A write released precharge 0.04 ns after RWLF fell only because the
precharge buffer happened to be slower. The chain is now three inverters, and done is true only once
RWLF is low.

Control delays several times too long
-------------------------------------

In the first cut each long-channel delay inverter took about 0.29 ns at tt and 1.2 V. WSTART came
1.05 ns after WDEN, although the bitline was low within 0.05 ns. The margin stages held WPULSE 1.2 ns
after the replica had flipped in 0.13 ns, so the write word line fell 4.5 ns after the clock and left
0.5 ns of precharge. WSTART now follows WDEN through two inverters (one delay pair more with LVMODE
high), WPULSE is cleared from the detector itself (two delay pairs with LVMODE high), the read chain
has two delay pairs (six with LVMODE high), and the write-back is held by one delay pair after the
detector clears.

A write lost after a read in the 0.9 V mode
-------------------------------------------

After a read, the done condition of timing_ctrl stayed true in idle except for the sense-delay term.
At the next write, WEQ settled before the start pulse and made done true again, so the access latch
was held reset while start tried to set it, and the write at 90 ns of a 0.9 V run never happened. In
the 1.2 V mode the same race was won by 0.05 ns. done is now gated by the access latch itself, so it
cannot be true outside an access.

A runt start pulse on the falling edge of the dummy register
------------------------------------------------------------

The access starts from an edge detector on the dummy register, whose pulse was one long inverter and
two short ones wide. On a falling edge of the register output the pulse began one loaded inverter
later, and at 0.9 V it peaked at 0.5 V, so every second access of a 0.9 V run was lost (96 wrong
bits in the pattern). The detector now delays through three long inverters, and its input inverter is
twice as wide. The start pulse is then 1.1 ns wide at 0.9 V on both edges.

VWL against the pull-up length
------------------------------

The vwl bench was run on a copy of the bitcell with the pull-up length stepped, 40 samples a point at
0.81 V, at ss and sf and at 0 and 85 C (benches/vwl_sweep.py, schematic). The worst point is sf at
0 C.

.. list-table::
   :header-rows: 1

   * - Pull-up length
     - Pull-up to access strength
     - Mean, sf, 0 C
     - Sigma
     - Mean minus 3 sigma
   * - 0.13 um
     - 0.75
     - 103 mV
     - 21 mV
     - 41 mV
   * - 0.20 um
     - 0.49
     - 145 mV
     - 18 mV
     - 90 mV
   * - 0.40 um (the cell)
     - 0.24
     - 185 mV
     - 18 mV
     - 132 mV
   * - 0.50 um
     - 0.19
     - 197 mV
     - 18 mV
     - 144 mV

A minimum-length pull-up misses the 80 mV limit, as the review predicted. Sigma stays near 18 mV at
every length because it comes from the access and pull-down devices, so beyond 0.4 um the gain is
about 11 mV for each 0.1 um. The cell keeps 0.40 um. Its mean at 0 C (185 mV at sf, 183 mV at ss) is
below the plan's 200 mV mean budget, while the limit itself is met with 52 mV to spare.

Sense-amplifier offset three times the budget
---------------------------------------------

A 40-sample run of the sa_offset bench at tt gave an input-referred offset of 27.7 mV sigma in the
1.2 V mode and 21.3 mV in the 0.9 V mode, against the plan's 12 mV. A 10 mV threshold shift moved the
offset by 15.7 mV for a cross-coupled NMOS (0.80/0.20 um) and by 10.0 mV for an input device, so the
latch and not the input pair dominated. The NAND SR latch also loaded out_t and out_b according to its
state, which favoured the previous result by 27 mV. Two attempts followed, each checked with 40 samples at tt.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Input pair
     - Cross-coupled NMOS
     - Tail
     - Sigma, 1.2 V mode
     - Sigma, 0.9 V mode
   * - first cut
     - 1.20/0.30 um
     - 0.80/0.20 um
     - 1.50 um
     - 27.7 mV
     - 21.3 mV
   * - 1
     - 2.40/0.30 um
     - 2.00/0.35 um
     - 3.00 um
     - 16.9 mV
     - 11.7 mV
   * - 2
     - 4.00/0.30 um
     - 2.00/0.50 um
     - 4.00 um
     - 17.8 mV
     - 11.7 mV

Both attempts also make out_t and out_b drive equal inverters into a NOR latch, which removed the
hysteresis (under 0.2 mV). The second attempt gained nothing in the 1.2 V mode, so the estimate that
the latch NMOS dominates does not hold there, and the cell keeps the sizes of the first attempt. The
1.2 V figure stays unmet and pending, and the next step is a sensitivity run of each device at 1.2 V
before any further sizing.

The write access ended before its word line rose at ss in the 0.9 V mode
-----------------------------------------------------------------------

The back-to-back bench showed, at ss and 0.81 V, wloff set 0.75 ns after WSTART, while WPULSE needed
1.52 ns to reach timing_ctrl. Precharge then stayed on through the whole pulse, and the replica
write-back ran while RBL was still driven low. The cell was still written, so only the order of the
write-back against the pulse showed it. The guard is now two delay pairs (four with LVMODE high).

Read-margin slice too slow for 40 samples at five corners
---------------------------------------------------------

The first read-margin slice carried all 16 column units and a 20 ps print step, and cost 12 s of CPU a
sample in the 1.2 V mode. The other 15 units are now their gate load on PCH_B, WDEN and SAE as
capacitors, the other columns of the far row are held precharged, and the slice runs at reltol 1e-3
with a 0.1 ns print step, which moved bl_diff_mv by under 2%. A sample now costs about 5 s.

The first cut missed its cycle at the corners
---------------------------------------------

In nominal runs of the first cut at ss and 1.08 V, the 1.2 V write took longer than its 5 ns period.
The far word line rose 2.47 ns after the clock and fell at 4.26 ns, and precharge resumed 5.11 ns
after the clock, so the next access met unrestored bitlines (1085 mV of droop in the hazard bench).
The replica write-back ended after the next edge at ss in both modes, read access was 3.66 ns at ss
and 85 C, and P was 7 to 11 times T_CRIT-RAW. Four serial delays caused it: the access waited for
the bitlines before WSTART, the pulse latch was set only after WSTART, the loop from the replica to
the word line ran through two delay pairs and three inverters, and the write-back added a second
self-timed pulse after every write.

The control was retimed. The access latch now raises WLEN in one complex gate for a read and a
write alike, so the write word line rises with WDEN instead of after it. A write holds WLEN until
WPULSE has come and gone, and a latch of the pulse having been seen, cleared while idle, ends it as
soon as WPULSE falls. The replica's completion detector drives the clear of the pulse latch
directly, with no margin stages, and the replica is reset by an NMOS on RQB while RRST is high, so
there is no write-back. At ss and 1.08 V the far word line of a write now rises 1.07 to 1.20 ns
after the clock and falls 2.34 to 2.45 ns after it, read data is valid at 2.05 ns, and precharge
and the replica reset are done 1.34 ns before the next edge (back_to_back_1v2_low at ss, schematic).

The plan budgets the far word line at 1.0 ns from the clock at ss. The control reaches 1.07 ns on a
write after a rising dummy register and 1.20 ns after a falling one, because the dummy register's
output and WLEN, which carries 16 word-line drivers, are each about 0.25 ns. A wider word-line
driver gained 0.03 ns on the rise but lengthened P by 0.15 ns, so it was not kept. The budget is a
planning figure with no row of its own, and read access is 2.05 ns against its 3.5 ns limit.

No WPULSE from the first retimed control
----------------------------------------

The first run of the retimed control gave a word-line pulse on every write but no WPULSE at all.
WSTART was taken from wr_b through two inverters, so it fell at the start of a write and the
edge-triggered set never fired. The write word line was then ended by the window that covers a
pulse that never comes, about 0.5 ns wider than a replica-ended pulse. WSTART is now wr_b through
one inverter, and the back-to-back bench counts WPULSE edges, so a missing pulse fails it.

The pulse latch failed to set at 0.81 V
---------------------------------------

With RRST, the replica and the backstop clearing the pulse latch through a four-high NMOS stack, a
set pulse of three short inverters was too brief at ss and 0.81 V. The latch output hovered near
mid-supply for about 1 ns and WPULSE rose 2.3 ns after the access latch, later than the replica
flipped. The replica's clear now enters a three-input gate on its own, RRST and the backstop are
combined ahead of it, and the set pulse is two long-channel stages wide. Clear still has priority
when both are active, because WPULSE is taken from the cleared side of the latch.

The replica loop slowed by its own loads
----------------------------------------

The margin delay pair on the detector and the backstop chain on the latch node each added about
5 fF of long-channel gate to nodes in the loop from RQB to the word line, which cost about 0.1 ns a
stage at tt. Each chain now hangs on a small inverter of its own. WPULSE sits next to the output in
the pull-up of the WLEN gate, so the stack above it is already high when a pulse ends. At tt the
loop from RQB to the far word line falling is 0.59 ns in the 1.2 V mode.

The backstop overran the 1.2 V cycle at ss
------------------------------------------

With three delay pairs in the 1.2 V mode, a write whose replica was held in reset kept WPULSE high
for 2.4 ns at ss, and precharge was still off at the next clock edge (backstop_1v2). The backstop
is now two delay pairs in the 1.2 V mode and four in the 0.9 V mode, about twice the longest WPULSE
of a flipping replica at ss. The backstop benches show WPULSE ended 0.2 to 0.5 ns (1.2 V mode) and
0.4 to 1.4 ns (0.9 V mode) after the backstop delay, and the control idle before the next edge, at
tt, ss and ff.

Bitline swing at sense enable
-----------------------------

The first cut's read chain let the bitlines swing about 820 mV before SAE in the 0.9 V mode. The
retimed control has no delay stages before SAE in the 1.2 V mode, since SAE already lags the far
word line by its own buffer, and two inverters in the 0.9 V mode. The nominal bitline differential at
SAE is now 540 to 590 mV in the 1.2 V mode and 400 to 450 mV in the 0.9 V mode at tt, ss and ff
(read_margin, schematic), and the worst of 40 samples at ss is 440 mV and 344 mV.

Timestep too small at ff
------------------------

The first whole sign-off run lost pattern_0v9 at ff (at 416 ns) and one of 200 read_margin_1v2 samples
at ff to 'timestep too small' on the clock node, with reltol at 1e-3. The failing sample ran through
with reltol 1e-4 (1334 mV), with trapezoidal integration (1246 mV), and with abstol 1e-10 and vntol
1e-5 at reltol 1e-3 (1318 mV). The last did not carry pattern_0v9 at ff, which then stopped at 616 ns,
and in a second whole run it stopped two read_margin_0v9 samples at ff that had passed before, so it
was taken back. Trapezoidal integration stopped pattern_0v9 at 311 ns, and 10 fF more on the clock
node at 335 ns. With reltol 1e-4 the deck ran through with no wrong bit, in 1366 s of CPU against
about 600 s at 1e-3. Both rows stay open until the tolerance of the whole-macro and read-margin decks
is settled with the corners.

Recovered operating points taken for failed trials
--------------------------------------------------

The write-margin bench treated every 'singular matrix' line of ngspice as a failed run. The line comes
from the first operating-point attempt, which ngspice then mends by gmin stepping, so 15 of 160 samples
gave no value. Only a failed source stepping or a transient operating point now voids a trial, and a
test covers both cases.

read_access measured bits that it did not save
----------------------------------------------

The first read_access deck saved only Q0 and Q15 while its read checks measured every bit, so both runs
stopped on 'no such vector'. The deck now saves all sixteen outputs.
