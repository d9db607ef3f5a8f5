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
state, which favoured the previous result by 27 mV. Three attempts followed, each checked with 40 samples at tt.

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
   * - 3
     - 7.80/0.15 um
     - 3.00/0.25 um
     - 3.00 um
     - 8.5 mV
     - 6.3 mV

Both attempts also make out_t and out_b drive equal inverters into a NOR latch, which removed the
hysteresis (under 0.2 mV). The second attempt gained nothing in the 1.2 V mode, so the estimate that
the latch NMOS dominates did not hold there.

A sensitivity run explained the 1.2 V result. On a copy of the cell each device's threshold was
shifted by 10 mV through a source in series with its gate, and the threshold was bisected again.
In the 1.2 V mode x_t and x_b fell to about 20 mV within 80 ps of SAE, so the input pair was in its
linear region before the latch fired and the cross-coupled NMOS set the current. Their shift
reached the input 1.8 times at tt and 2.0 times at ff, against 1.5 times in the 0.9 V mode, where
the lower bitline level leaves the pair less overdrive. The lower thresholds at ff add overdrive,
which also doubled the weight of the cross-coupled PMOS. Summed over the kit's threshold,
mobility, width and length terms, the sensitivities predicted 15.3 mV at tt and 19.3 mV at ff,
close to the 16.9 mV and 21.4 mV of the 40-sample runs.

.. list-table:: Threshold change for 10 mV on one device, 1.2 V mode (mV)
   :header-rows: 1

   * - Device
     - Attempt 1, tt
     - Attempt 1, ff
     - Attempt 3, tt
     - Attempt 3, ff
   * - input pair
     - 10.0
     - 10.0
     - 10.0
     - 10.0
   * - cross-coupled NMOS
     - 18.1
     - 20.4
     - 7.3
     - 9.1
   * - cross-coupled PMOS
     - 4.8
     - 8.1
     - 0.8
     - 1.4
   * - out_t and out_b reset
     - 0.4
     - 0.6
     - 0.1
     - 0.15
   * - inverter PMOS
     - 1.0
     - 1.4
     - 0.2
     - 0.3
   * - x capacitor
     -
     -
     - 0.5
     - 0.4

The third cell keeps the StrongARM topology and lets the pair integrate longer before the latch
fires. The input devices are 7.80/0.15 um (1.17 um2 each), whose large W/L keeps their overdrive
low, and NMOS gate capacitors of 4.00/0.50 um load x_t and x_b. The tail and reset devices are
unchanged, so the load on SAE stays at 10.2 fF a unit. The hold_b pull-up and the Q driver are
wider to recover the time. An unequal gate load on set_t and set_b moved the mean threshold by
1.1 mV at ff, so rt_p1 matches st_p1.

.. list-table:: Offset of the third cell, one sigma of 40 samples (mV)
   :header-rows: 1

   * - Corner
     - 1.2 V mode
     - 0.9 V mode
   * - tt
     - 8.46
     - 6.30
   * - ss
     - 8.14
     - 5.86
   * - ff
     - 8.88
     - 7.13
   * - sf
     - 8.26
     - 5.96
   * - fs
     - 8.58
     - 6.42

With 100 mV between BL and BLB and the bitlines 0.1 V below the supply, Q follows SAE after at
most 0.56 ns at ss, 1.08 V and 85 C, and after 1.67 ns at ss, 0.81 V and 0 C. The hysteresis
stays below 0.1 mV. The cell remains sensitive to unequal wiring. At ff in the 1.2 V mode, 0.1 fF
more on out_t moves the threshold by 3.4 mV (13.6 mV in the first attempt), and 3 fF more on BL
than on BLB moves it by 3.2 mV, so out_t and out_b must be matched closely in the layout.

The sa_offset testbench bisects inside +-60 mV and fails unless both edges resolve fully. Nine
steps after a previous 1 leave 0.23 mV. A second pass after a previous 0, inside +-2 mV of the
first threshold, leaves 0.25 mV and bounds the hysteresis below 1 mV. Trials move the bitline
sources with alter, and each transient stops at 1.45 ns with a 25 ps print step. Against a 10 ps
step to 2.25 ns the figure moved by at most 0.23 mV a sample at all five corners, and a sample
costs 1.8 s of CPU instead of 7.1 s.

The write access ended before its word line rose at ss in the 0.9 V mode
------------------------------------------------------------------------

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
there is no write-back. Precharge and WDEN are released two stages from the access latch. At ss and
1.08 V the far word line of a write now rises 1.17 to 1.30 ns after the clock and falls 2.15 to
2.27 ns after it, and precharge and the replica reset are done 1.48 ns before the next edge
(back_to_back_1v2_low at ss, schematic). Read access is 2.21 ns at ss and 1.08 V (read_access).

The plan budgets the far word line at 1.0 ns from the clock at ss. The control reaches 1.17 ns on a
write after one edge of the dummy register and 1.30 ns after the other, because the dummy register's
output and WLEN, which carries 16 word-line drivers, each take about 0.25 ns. A wider word-line
driver gained 0.03 ns on the rise but lengthened P by 0.15 ns in a control slice, so it was not kept.
The budget is a planning figure with no row of its own, so it stands in signoff/pending, and read
access is 2.21 ns against its 3.5 ns limit.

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
the pull-up of the WLEN gate, so the stack above it is already high when a pulse ends.

P stays about six times T_CRIT-RAW
----------------------------------

The plan aims at a nominal P of at most about four times the nominal T_CRIT-RAW, so that the pulse
follows the cell rather than the logic around it. The retimed control gives 6.4 (1.2 V mode, ss),
6.2 (1.2 V mode, sf), 6.2 (0.9 V mode, ss) and 5.7 (0.9 V mode, sf) at the nominal sample, down from
7 to 11 in the first cut (write_margin, schematic). T_CRIT-RAW is 0.13 ns to 0.15 ns in the 1.2 V
mode, about two gate delays at those corners, while the loop from RQB to the far word line falling
passes seven gates: the detector, the pulse latch and its buffer, the WLEN gate and its driver, and
the row driver's NAND3 and inverter. Its rising edges are PMOS-limited, which costs most at 0.81 V
and ss. A ratio of four would need that loop in about half its present time, which no sizing tried
here reached without slowing another edge (a wider word-line driver gained 0.03 ns on the rise and
lost 0.15 ns on the fall). The margin that the locked row asks for is met with room: over 40 samples
the shortest P is 5.7 (1.2 V mode, ss), 5.6 (1.2 V mode, sf), 5.3 (0.9 V mode, ss) and 5.0 (0.9 V
mode, sf) times the worst T_CRIT-RAW, against the 1.8 that the schematic is designed to and the
locked 1.5.

The backstop overran the 1.2 V cycle at ss
------------------------------------------

With three delay pairs in the 1.2 V mode, a write whose replica was held in reset kept WPULSE high
for 2.4 ns at ss, and precharge was still off at the next clock edge (backstop_1v2). The backstop
is now two delay pairs in the 1.2 V mode and four in the 0.9 V mode, about twice the longest WPULSE
of a flipping replica at ss. The backstop benches show WPULSE ended 0.2 to 0.5 ns (1.2 V mode) and
0.4 to 1.4 ns (0.9 V mode) after the backstop delay, and the control idle before the next edge, at
tt, ss and ff.

The replica's bitline fell with the data bitlines
-------------------------------------------------

With the replica's own precharge and write unit on the WDEN net itself, RBL fell within 0.03 ns of
the far data bitline, and before it in the 0.9 V mode (rbl_lag_ns of -0.011 ns at ss and -0.004 ns
at sf). Once precharge was released two stages from the access latch, RBL led by 0.2 ns at sf and
0.81 V, because the replica's precharge, on a lightly loaded line, let go before the data columns'.
A longer delay on the replica's precharge alone did not help, since the write stack overpowers the
precharge device. The replica's stack is now enabled by WDEN through two inverters, so RBL falls
0.08 to 0.11 ns (1.2 V mode) and 0.21 to 0.33 ns (0.9 V mode) after the far data bitline at ss and
sf (write_margin, nominal sample, schematic). This lengthens P by the same small amount, which is
the safe direction.

The write-margin slice against the whole macro
----------------------------------------------

The edges that the write-margin timing slice gives on the shared lines were compared once with a
write of row 15 in the whole macro (the read_access deck with WLEN, PCH_B, WDEN and WL15 saved), at
the nominal sample of tt, ss and ff in the 1.2 V mode, each from the 50% point of the clock source.
Every edge of the whole macro came later by a nearly constant 0.07 to 0.12 ns at tt, 0.13 to 0.17 ns
at ss and 0.04 to 0.07 ns at ff, because its clock pin carries all 23 registers through 1 kohm and
the deck runs at reltol 1e-3. The order and spacing of the edges held: the WLEN pulse of a write was
0.665, 1.063 and 0.487 ns in the whole macro against 0.658, 1.050 and 0.480 ns in the slice (within
1.5%), and WLEN followed WDEN by 0.035, 0.042 and 0.030 ns against 0.022, 0.030 and 0.019 ns. The
bisection slice is driven at the slice's own edges, so only their spacing enters T_CRIT-RAW.

A missing pulse voided the back-to-back run
-------------------------------------------

With the replica detector wired to the wrong node, as the planted fault does, the back-to-back bench
found no WPULSE edge, and signoff voided the whole run because other figures rest on that measure,
so the fault showed as a run with no value rather than as a failed row. The deck already falls back
to sentinels when a pulse is missing, so the bench now lists those measures as ones that may fail,
and the fault reads as two missing pulses on pulse_count_1v2_low.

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
at ff to 'timestep too small' on the clock node, with reltol at 1e-3. Raising the clock load, abstol,
vntol or the integration method moved the failure without removing it, and reltol 1e-4 ran through at
2.3 times the CPU.

ngspice names, after 'trouble with node', the first node of the matrix that failed its convergence
test, in the order in which the nodes were read. In every whole-macro deck that is clk, the third
node after vdd and clk_src, so the message names the clock pin whatever the cause. With the retimed
control, pattern_0v9 at ff runs through at reltol 1e-3 with the print step as maximum step. With a
2 ns maximum step it stopped at 552.4 ns, 2.4 ns after the clock edge of the read of row 7. The last
accepted steps had grown to 100 ps to 150 ps while the sense-enable delay chain switched (saed2 of
timing_ctrl moved 0.45 V in the last step), and no shorter step from that point converged.
startup_ramp stopped in the same way at 500 ns, halfway up the supply ramp, with a 5 ns maximum
step. In both cases the run stops when a long step reaches a fast or regenerative edge, so the cause
lies in the step control of the deck and not at the clock pin. Trapezoidal integration ran
pattern_1v2 at tt and pattern_0v9 at ff through with 25% less CPU and no wrong bit, but stopped
pattern_0v9 at tt at 353 ns, so the whole-macro decks keep gear integration.

CPU of the whole-macro benches
------------------------------

A whole-macro run spends nearly all of its CPU evaluating the 3,100 devices, about 20 ms for each
transient Newton iteration and about 150 ms for each iteration of the operating point. The number of
transient iterations follows the switching of the pattern and hardly the tolerance. On the first 40 ns
of pattern_1v2 at tt, reltol 3e-3 cut the time points from 679 to 404 but took 3,414 iterations
against 3,471, and vntol 1e-5 or abstol 1e-10 left the count within 0.2%. The decks therefore keep
reltol 1e-3.

Plain Newton never converges to the powered operating point of the macro, and its 100 iterations
cost about 14 s before gmin stepping takes over. Every deck that starts powered sets noopiter, which
leaves the transient and its figures unchanged. startup_ramp starts from 0 V and keeps plain Newton.

A maximum step longer than the print step is used only where it kept every figure within 1%: 0.5 ns
in read_access and 1 ns in hazard_1v2, checked at tt and ff, and 1 ns in startup_flip, whose rows are
at tt alone. The pattern, active, standby and hazard_0v9 decks keep the print step. A 1 ns step moved
overlap_ns of pattern_1v2 from 0.349 ns to 0.343 ns, because the word-line and precharge crossings are
sampled at other points, and a 5 ns step moved the standby current by 6%. Against a run at reltol
1e-4, reltol 1e-3 places every edge of pattern_1v2 at tt 40 ps to 70 ps late and gives overlap_ns 2.3%
low (0.349 ns against 0.358 ns). Both runs read every bit right.

A pattern run still costs about 420 s of CPU in the 1.2 V mode and 520 s in the 0.9 V mode, against
the plan's ceiling of 270 s, measured on a shared host at a load of 11 to 13 on 8 threads. No deck
setting found here reaches the ceiling without moving a figure by more than 1% or stopping a run.

read_access missed its slowest access
-------------------------------------

read_access timed the rising edge of Q in one cycle and the falling edge in the next. The dummy
register toggles on every edge, so alternate accesses start through its rising or its falling
output, which differ by about 0.1 ns. A run with one idle cycle fewer gave 1.546 ns for the rising
edge and 1.791 ns for the falling one, against 1.664 ns and 1.665 ns, so the bench missed the worst
case by 0.13 ns. It now reads the far cell twice more and times both edges in both phases.

Margin benches over their CPU budget
------------------------------------

A write-margin sample cost about 35 s of CPU at ss and a read-margin sample about 3.5 s, against
ceilings of 12 s and 2 s. Each bisection trial spent half of its 2.2 s reading and expanding 30 idle
bitcells, and the first search missed its bracket by several steps. Both slices now model the other
15 cells of the far row and of the far column as one copy each, whose kit devices carry m=15. This is
exact at the nominal sample because every cell of a group holds one state. Their mismatch is then one
draw for the group, which exaggerates the spread of the group's summed leakage, the pessimistic side
for the bitline differential and T_CRIT-RAW. The read-margin slice also models the 15 unaddressed
word-line drivers as their gate load on WLEN.

The timing slice runs at reltol 1e-3 with trtol 0.7, which keeps the truncation error of reltol 1e-4
and loosens only the Newton tolerance. It ends the read at 0.45 of the cycle in the 1.2 V mode and
0.35 in the 0.9 V mode. P and every edge came within 0.9% of a run at reltol 1e-4 with a 10 ps step.
Trials run at the same tolerances with a step of 0.25 ns (1.2 V) or 1 ns (0.9 V), and gave the same
verdicts and far word-line widths within 0.1 ps. One line-drive run sets the source leads. A sample
at ss then cost 13 s (1.2 V mode) and 15.5 s (0.9 V mode) on a loaded host, and a read-margin sample
1.4 to 1.7 s, with bl_diff_mv within 1.7% of a fine run.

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

Where the CPU of the heavy benches goes
---------------------------------------

Measured at ss on the schematic core, one ngspice process on one thread. A read_access run at 0 C cost
98 s of analysis: 9 s of parsing, about 13 s for the 117 gmin-stepping iterations of the operating point
(110 ms each) and 85 s for 4,094 transient iterations at 20 ms. It took 654 accepted and 164 rejected time
points. Raising itl4 to 30 left every count unchanged, so the rejections come from the truncation error
and not from Newton failures. A 1 ns maximum step instead of 0.5 ns removed 3 of the 654 points, so the
maximum step does not bind in this deck. Trapezoidal integration cut the CPU by 17% but moved access_ns
from 2.211 ns to 2.327 ns. Starting the transient from the .ic values with uic stopped at once on
'timestep too small'. One idle cycle instead of two saved no CPU and moved access_ns from 2.211 ns to
2.254 ns at 0 C and from 2.156 ns to 2.195 ns at 85 C, so the decks keep two.

pattern_0v9 takes 4,467 accepted points over 730 ns against 3,650 at its 0.2 ns maximum step, so there the
step does bind. On its first 130 ns a 1 ns maximum step cut the points from 772 to 430 but the iterations
only from 2,921 to 2,594.

In a write-margin sample the timing slice costs about 8.5 s and each bisection trial about 0.7 s. At ss in the
1.2 V mode, trtol 1 instead of 0.7 took a seventh fewer iterations in the timing slice and kept P within 0.1%
of a run at reltol 1e-4 with a 10 ps step; in the 0.9 V mode it saved 8% and moved overlap_ns by 1.5%. On the
schematic core the critical WLEN pulse was 1.26 to 1.46 times the WLEN rise time in the 1.2 V mode and 1.58
to 1.93 times in the 0.9 V mode (40 samples at each of ss and sf), and a first guess of 1.37 and 1.77 cut the
trials of a sample from about 10 to 5.5. On the extracted core the ratio is about 1.66 and 2.18 (two
samples at ss), so the first guess must be taken again whenever the core changes.

The first drawn tile against the kit's rules
--------------------------------------------

The first tile from layout/draw.py passed LVS at once and failed six rules of the kit's DRC deck. The
ties were 0.3 um squares, under the minimum Activ area (Act.d), with a pSD patch under its minimum area
(pSD.k). The bitline landing pad under Via1 was under the Metal1 minimum area (M1.d). The Via1 of each
Metal2 supply line sat at the line's end with no end enclosure (M2.c1). The word-line strap's poly pad
stood 0.07 um from the access gate (Gat.b), and a 0.05 um notch was left between a storage-node line
and the pull-up drain pad (M1.b). The ties are now 0.5 by 0.3 um with a 0.64 by 0.4 um pSD patch, the
landing pad is 0.48 um tall, the supply lines run 0.15 um past the tile, the strap moved inwards to
0.655 um from the centre with a narrow Metal1 and a tall Metal2 pad, and the storage-node line covers
the notch. The tile grew 0.08 um in height for the strap, to 3.18 by 3.315 um.

The replica column then failed twice: the Metal4 word line ended at its last Via3 with no end
enclosure, and the via stack on the joined qb nodes left a 0.15 um notch against the qb line of the
tile. The line runs 0.1 um further, and the qb pad reaches down to the qb line.

Storage nodes renamed by the extraction
---------------------------------------

Magic's netlist of the array is flat, so a storage node that the schematic names xr0c0.q inside the
array is xr0c0_q in the extracted array. The whole-macro benches, whose .ic lines give every cell a
defined start, stopped on a syntax error. The benches now name the nodes as the extracted array does,
so they run only on the extracted core. The lone bitcell and the replica column keep q, qb and rq, which
are nets of their own top cell.

The slices lost their wire with the estimated loads
---------------------------------------------------

Once the bitcell lost its estimated wire loads, the write-margin and read-margin slices, which model the
other 15 cells of the far row and column as one multiplied copy, lost every picofarad of bitline and
word-line wire. The slices now read the extracted array from the netlist that they simulate and put on
BL15, BLB15 and WL15 the array's capacitance on that net less the far cell's own, coupling counted to
ground. The extracted bitcell is refused without its extracted array. The back-to-back slice holds 31
extracted cells, which already carry their own wire, and takes only the array's wire beyond them.

That excess is not small. Neighbouring columns are mirrored, so BLB of one column runs 0.31 um from BLB
of the next, and the extracted BLB carries 14.5 fF of wire against 7.7 fF on BL, whose neighbour lies a
whole tile away. BLB15 takes 6.6 fF more than its 16 lone cells give.

RWLF is the replica word line
-----------------------------

The schematic's replica word line ran through four resistors of 8 ohm to its far end, RWLF, which the
control watches before it releases precharge. The extraction holds capacitance only, so the drawn column
cannot keep two nets joined by a wire, and LVS cannot match resistors that were never drawn. The
replica column now has one port RWL, and timing_ctrl's RWLF input is wired to it. The 32 ohm that was
modelled is under 1 ps against the word line's 28 fF.

The replica flips slower on the drawn column
--------------------------------------------

The replica_flip bench gave 0.70 ns from RWL to RQB at ss and 0.81 V on the extracted column, against
0.38 ns on the schematic, and 0.53 ns against 0.29 ns at sf. The four replica cells lie in four rows, and
their storage nodes are joined on Metal4 through a via stack in each cell, so rq carries 6.1 fF and RQB
6.6 fF of wire, against about 1 fF for a data cell's storage node. The slower flip lengthens the
generated pulse, which is the safe side for the write margin. It is kept, and its effect on the pulse
and reset rows is in the README's results.

The kit's wide-metal rules pass equally wide lines
--------------------------------------------------

The project's own wide-metal check (layout/wide_metal.py) was first run on a small case, two 0.4 um
Metal2 lines 2 um long at 0.22 um. It refuses the case, and the kit's KLayout deck, run on it once by
hand with one thread, reported nothing under M2.e. The same held for M1.e with two 0.4 um Metal1 lines
at 0.2 um, and for M3.f and the TopMetal2 rule. A 0.2 um line beside a 0.4 um one at 0.22 um did give
M2.e, so the deck's run was sound. Its checks compare a wide line with the rest of the layer with
KLayout's default shielding, under which the line's own edge hides an equally wide neighbour. The
project's check turns shielding off. The drawn blocks pass both checks, so nothing of the macro
depends on the difference.

Timestep too small in the 0.9 V read-margin slice at ff
-------------------------------------------------------

On the extracted core, two of the 200 read_margin_0v9 samples at ff (samples 10 and 37) stopped on
'timestep too small' 2.4 ns and 2.6 ns after the clock edge, while the sense-enable chain switched,
the failure already met in the whole-macro decks. The slice's maximum step is now 0.2 ns, as in the
1.2 V mode, instead of 0.4 ns. Both samples then ran through in 1.6 s, and bl_diff_mv of samples at
ss, sf and tt moved by at most 0.6% at the same CPU.

CPU of the whole run on the extracted core
------------------------------------------

The clean-clone .ci/run of commit 8fb204d, the first on the extracted core, took 208 CPU minutes
against the 200-minute budget, against 193 to 206 on the schematic core. The extracted blocks cost
little themselves: the three drawn configurations took under a minute each, and a write-margin sample
13 to 15 s. The whole-macro pattern runs (429 s and 503 s) and read_access (110 s) stay the largest
part, and the measurements recorded above found no setting that cuts them without moving a figure, so
the budget stays open in signoff/pending.

The line-capacitance bench at its first runs
--------------------------------------------

The first line_caps deck stopped at its first time point on 'timestep too small' at pch_b. It ran
once the far column's precharge_write was taken out, and also with it in place under the Sparse
solver instead of KLU, which no change of source, initial condition or step had mended. The deck
selects the Sparse solver for itself. Its first BLB figure, 79 fF, was a measuring fault: when
precharge returned between the two bitlines, the equaliser pulled BLB briefly below the first
threshold, and the measure took that dip for the start of the discharge. Both BLB thresholds and
the word line's are now taken only after their own current starts, which gave 29.1 fF.

The latch delay of the model would not fit a regeneration term
---------------------------------------------------------------

The model bench first fitted the sense amplifier's delay from SAE to Q as an offset plus a
regeneration time constant times the logarithm of the bitline differential, from two reads of the far
column strobed at the slice's time and halfway through the bitline development. At tt in the 0.9 V
mode, reading 0, the two reads gave 323 mV and 141 mV at SAE and delays of 0.793 ns and 0.791 ns, so
the fit came out negative and the bench stopped. Above about 120 mV the StrongARM's delay is set by
the discharge of its internal nodes and hardly by the differential. The fit now keeps a positive
regeneration time only, and otherwise takes the slower of the two delays with no regeneration term.
In the 1.2 V mode at tt it gave 1.6 ps of regeneration time.

The whole-macro read of the model bench stopped in the 0.9 V mode
------------------------------------------------------------------

The model bench's whole-macro read in the 0.9 V mode, with the pattern benches' 0.2 ns maximum step,
stopped on 'timestep too small' 5.8 ns after the clock edge of its second read at tt, while the
output latch switched. Measured at tt on the same deck: a 0.15 ns step ran through in 63 s and gave
3.017 ns, 0.12 ns gave 2.999 ns in 66 s and 0.1 ns gave 3.000 ns in 113 s, while trapezoidal
integration at 0.2 ns ran through but gave 3.070 ns. The bench uses 0.12 ns in the 0.9 V mode and
keeps 0.1 ns in the 1.2 V mode.

The model bench over its CPU ceiling
------------------------------------

The plan allows the model bench about 2 CPU minutes a corner. It takes 2.6 to 2.8 minutes: about 50 s
for the whole-macro read in the 1.2 V mode and 65 to 77 s in the 0.9 V mode, 8 s for each timing
slice, four column reads of under a second each and a T_CRIT-RAW bisection of 6 to 7 s in each mode.
A first whole-macro read timed both output edges after both phases of the dummy register with five
reads and cost 82 s at tt in the 1.2 V mode. Two reads, the rising edge after one phase and the
falling edge after the other, cost 52 s and gave the same longest access at tt (1.3889 ns), because
the falling edge after the second phase is the slowest of the four. The whole-macro reads cannot be
shortened further without the idle cycles that settle the control (one idle cycle instead of two moved
the access by 2% in read_access). The excess stands in the CPU budget of signoff/pending.

Vmin is set by the replica's reset
----------------------------------

The vmin bench at sf, nominal sample, passes at 0.81 V down to 0.72 V (P 3.66 ns against a T_CRIT of
0.73 ns at 0.72 V) and fails at 0.69 V. The failure is not P against T_CRIT. At 0.72 V and 0 C the
reset device of the replica column (0.40/0.13 um) barely overcomes the four joined cells' long
pull-ups, so RQB stays near 0.4 V for several nanoseconds and clears only about 8 ns after RRST
rises. At 0.69 V and 0.66 V RQB sticks at 0.45 to 0.49 V, the detector holds the pulse latch cleared,
and the second write of the timing slice gets no WPULSE. The bench counts a step only when the replica
ended the pulse, so 0.72 V is the figure. A wider reset device would move Vmin down; it is a stretch
row and was left as it is.

The first planted detector fault was not caught
-----------------------------------------------

The circuit fault that has to move a figure of the model was first the detector inverter of
write_pulse_gen with its NMOS and PMOS widths swapped. It raised the detector's threshold, but at ss
in the 1.2 V mode the reset slack of back_to_back_1v2_low only fell from 1.14 ns to 1.02 ns, still
above its 1.0 ns limit, so no row caught it. The planted fault is now the detector drawn as the delay
chain's long-channel inverter: the slack falls to 0.84 ns at ss, and the model's pulse at tt grows
from 0.749 ns to 1.013 ns in the 1.2 V mode and from 1.521 ns to 1.874 ns in the 0.9 V mode.

Icarus and the model
--------------------

The self-checking bench first forced one bit of the model's array stuck with force on dut.mem, which
Icarus 13 refuses for a word of an unpacked array. The bench instead puts the bit back whenever its
word changes, in the same time step as the write. The model first scheduled each read's output in a
fork of an automatic task. Icarus 12, which is what Debian installs, stopped on an assertion in vvp
there, so Q is now set by two transport assignments, unknown at the hold time and the word at the
access time.

The clock tree of the self-test over its fanout limit
-----------------------------------------------------

In the stock flow with clock buffers 100 um apart, the root buffer drove 16 leaf buffers against the
Liberty fanout limit of 8. At 50 um the tree gains a level and every clock buffer drives 4.

The write loop and its return set the 1.2 V cycle
-------------------------------------------------

At ss, 1.08 V and 0 C on the extracted core, before the periphery carried any wire, the far word line
fell 0.79 ns after RQB crossed 50% and precharge returned 0.88 ns after that (back_to_back_1v2_low).
The loop passed seven gates: the detector, the pulse latch and its buffer, the WLEN gate, whose
pull-up was three PMOS in series, its driver, and the row driver's two stages. The return passed three
inverters on RWLF, the done gate, both gates of the access latch and the two precharge stages.

The loop now ends WLEN straight from the replica. RDONE_B, the detector's output, pulls the WLEN gate's
output up through one PMOS and opens its write branch through one more NMOS in series, so WLEN falls
two gates after the detector. The pulse latch and WPULSE still end the access as before and keep the
backstop. Precharge and WDEN return from the done condition itself, ahead of the access latch: PCH_B
comes from a NAND of the latch and done, WDEN from a NAND3 of the latch, WE and done, and RWLF is seen by
one low-threshold inverter, which moved into write_pulse_gen so that only its driven output runs back
to the control corner as RWL_LOW. The done gate also takes the replica's completion, because WPULSE
reaches timing_ctrl later than the replica word line falls. With the wire list, the drawn decoder and
strip, at ss the loop is 0.30 ns and the return 0.41 ns, against 0.5 ns each, and the restore slack is
1.38 ns against 1.0 ns (back_to_back_1v2_low, extracted core and strips, schematic control).

The detector moved from RQB to rq
---------------------------------

Three detectors were tried for the loop. A NAND of RQB and the replica's write enable, which a read's
disturb of RQB needs, took 0.21 ns from RQB at 50% to its output and gave a loop of 0.65 ns. A first
stage on rq drawn as a scaled copy of the cell's own inverter, so that it switched just below the
cell's trip point, rose through its long pull-up too slowly and gave 0.82 ns. The detector kept is an
inverter on rq with a high threshold. rq is the node that the write pulls down through the access
devices, so its edge is sharp, and a read leaves it high, so no gating is needed. rq became a port of
replica_column, labelled on its Metal4 line.

A DC sweep at the five process corners and 0.81, 1.08 and 1.32 V put the detector's threshold 0.03 to
0.20 V above the trip point of the cell's inverter (for example 0.58 V against 0.51 V at ss, 1.08 V).
The detector can therefore fire before the replica is committed to flip. The write still completes,
because the static write margin (the vwl row, at least 80 mV at mean minus 3 sigma) drives rq through
the trip point while the word line stays high for the 0.3 ns of loop that follow, and the replica flips
before its word line falls in every back_to_back and write_margin run. The nominal P is 3.6 times the
nominal T_CRIT-RAW at ss and sf in the 1.2 V mode (0.728 ns against 0.202 ns at ss) and 3.5 to 3.8
times in the 0.9 V mode, against 5.6 and 5.1 to 5.3 before.

rq was slow to recover from the reset
-------------------------------------

With the detector on rq, the first reset_slack run at ss gave 0.98 ns against 1.0 ns. The reset device
pulls RQB low, and rq then rose only through the four long pull-ups and the detector's gate, 0.55 ns
after RQB fell. A PMOS on rq, gated by RRST in write_pulse_gen, now resets both storage nodes, and the
slack rose to 1.56 ns before the wire list. It also moved the Vmin stretch figure from 0.72 V to 0.66 V
at sf, because the single reset NMOS was what stopped the replica at 0.69 V.

A NOR on WLEN slowed reads and broke the slice's driver copy
------------------------------------------------------------

The first kill path was a NOR of the WLEN gate's output and the detector as WLEN's driver. Its two PMOS
in series, sized to keep WLEN's rise, loaded the WLEN gate twice as much. The far word line of a read
rose 0.13 ns later and the bitline differential at SAE fell from 330 mV to 204 mV (read_margin_1v2,
ss, nominal sample). The bisection slice also copies each shared line's output stage and found no
inverter on WLEN. The driver is an inverter again, and the kill acts on its input.

Port names that differ only in case
-----------------------------------

The first timing_ctrl with the detector's port named DONE_B shorted it to the internal net done_b,
because ngspice ignores case. The write loop then ran at once from the done gate. The port is RDONE_B.

The backstop bench could no longer hold the replica
---------------------------------------------------

backstop_1v2 and backstop_0v9 held the replica's reset on. With the detector on rq, the write still
pulls rq down while RQB is held low, so the detector ended the pulse and the backstop rows read
negative margins. The benches now hold the replica's word line low, so the replica never starts to flip
and the backstop must end the pulse (0.53 ns after its delay in the 1.2 V mode and 1.49 ns in the 0.9 V
mode at ss).

Bitline development lost to WLEN's wire
---------------------------------------

With WLEN carrying its wire to the decoder and the replica (14.7 fF) and the drawn decoder's own 31 fF,
the far word line of a read rose about 0.05 ns later while SAE kept its time, and the bitline
differential at SAE fell to 271 mV at ss. The read chain now has two stages in the 1.2 V mode, where it
had none, and four in the 0.9 V mode, where it had two. The differential is 412 mV in the 1.2 V mode and
325 mV in the 0.9 V mode at ss at the nominal sample, and read access at ss and 1.08 V is 2.60 ns with
the drawn strip, against 2.20 ns before (read_access).

The margin benches ran without the strips' wire
-----------------------------------------------

signoff gives a command bench only the cells that its configuration lists. The write-margin, T_CRIT
and Vmin benches listed neither row_decoder nor column_periphery, and the slices skipped the wire of
a strip that was missing from the netlist as if it were still a schematic. Those benches therefore
ran without the strips' wire on WLEN, PCH_B, WDEN, SAE and the far bitlines, and the model bench,
whose whole-macro read instantiates the column strip, stopped on an unknown subcircuit. Every margin
and model bench now lists both strips, and a slice stops with an error when a strip is missing from
its netlist. With the wire, `make tcrit` gives P 0.749 ns against 0.728 ns and T_CRIT 0.201 ns
against 0.202 ns at ss in the 1.2 V mode, and P 2.137 ns against 2.079 ns in the 0.9 V mode.

The first guess of the bisection was taken on those netlists, at 1.78 and 2.15 times the WLEN rise
time, and cost 6 to 10 trials a polarity. With the wire the critical pulse is 1.42 to 1.58 times the
rise time in the 1.2 V mode and 1.74 to 2.03 times in the 0.9 V mode at sf and ss (two samples at
each), and 1.29 to 1.36 and 1.62 at tt. The guess is now kept for each corner.

Timestep too small in the 0.9 V read-margin slice with the strips' wire
-----------------------------------------------------------------------

With the strips' wire in the slice, sample 23 of read_margin_0v9 at ff stopped on 'timestep too small'
3.79 ns after the start, after SAE, as samples 10 and 37 had done at a 0.4 ns maximum step. The slice
now takes a 0.15 ns maximum step in the 0.9 V mode. Sample 23 then ran through with the same bl_diff
(475.9 mV, to the last digit, since the step does not bind before SAE) and no more CPU, and the 40
samples at ff all ran (read_margin_0v9 at ff, 40 samples, 86 s of CPU).

CPU of the whole run with the drawn strips
------------------------------------------

The clean-clone .ci/run of commit c02ddd9, the first with every margin bench holding the strips,
took 238 CPU minutes, 227 of them in the benches of the macro, against the 165 that this step
allows. The strips themselves cost little. One read_access run alone took 103 s and 4,011 Newton
iterations with the extracted strips, and 98 s and 4,228 iterations with their schematics in their
place. About 22 ms of each iteration goes to evaluating the devices, whatever the strips hold. Eight
copies of the same run at once took 112 s to 121 s each, so a run on all eight threads counts about a
tenth more CPU than the same run alone.

Each move below was run once at tt against the deck that it replaces, on the same netlists, with one
`signoff sim` a bench.

* The hazard benches are gone. The pattern now reads row 3 before and after a write of the opposite
  data to row 4, and reads row 0 right after the inverse write to row 15, and the hazard rows read
  its bitline droop and stray word line. The old hazard decks gave 1.566 mV and 1.260% in the 1.2 V
  mode and 0.982 mV and 1.247% in the 0.9 V mode, and the pattern gives 1.34 mV and 1.286%, and
  0.868 mV and 1.246%, against limits of 50 mV and 10%. The two extra reads cost the pattern 3%
  (508 s against 492 s in the 1.2 V mode, overlap_ns 0.19491 ns against 0.19493 ns), and the six
  hazard runs, 138 s and 163 s each, are saved.
* read_access reads rows 0 and 15 preset by .ic, after one idle cycle, where it wrote them after
  two. Two runs cost 214 s against 255 s, and access_ns came out 2.099 ns and 2.077 ns at 0 C and
  85 C against 2.037 ns and 2.011 ns, 3% later, as a single idle cycle did before.
* The model bench's whole-macro read in the 1.2 V mode takes a 0.5 ns maximum step instead of
  0.1 ns, with the same access (1.6462 ns) to the last digit.
* pattern_1v2 runs at trtol 20 instead of the default 7. It cost 398 s against 508 s, with
  overlap_ns 0.1840 ns against 0.1949 ns, droop 1.15 mV against 1.34 mV and stray 1.05% against
  1.29%, and read every bit right.
* pattern_0v9 takes a 0.5 ns maximum step instead of its 0.2 ns print step. At tt and at 0.8 V it
  cost 1,186 s against 1,272 s, with overlap_ns 0.4029 ns against 0.4027 ns and droop and stray
  within 0.05%.
* The bisection's first guess is kept for each corner (see above), which cut the first polarity's
  search from 6 to 10 trials to 2 to 6.

Tried and not kept: trtol 20 in pattern_0v9 cost 948 s against 1,272 s at tt and at 0.8 V, with
overlap_ns 0.3759 ns against 0.4027 ns, but it stopped on 'timestep too small' at ff 173 ns into the
run, and with the 0.5 ns step also at ss 434 ns into the run. A 0.5 ns maximum step saved nothing in
pattern_1v2 (508 s both) and 3% in active_0v9. trtol 20 in read_access saved a fifth of its CPU but
moved access_ns by 3.3% at tt and 1.9% at ss, and trtol 12 moved it by 0.9% with no CPU saved, so
read_access and the model keep the default.
Leaving the array and the strips out of the netlist that a bisection trial reads saved nothing,
because the kit's model libraries take 0.54 s of each 0.9 s trial to load.

The clean-clone .ci/run of commit e3a2045, with these moves, took 250 CPU minutes, 240 of them in the
macro's benches, with pattern_0v9 at about 590 s a run and pattern_1v2 at about 380 s. The run of
commit 6701002, with the same decks, took 276 CPU minutes while two more ngspice runs shared the host,
and its pattern runs took 18% to 21% longer. The budget stays open in signoff/pending. What is left to cut lies in the circuit or in the
benches' structure, not in a deck setting: the eleven pattern runs that the locked rows ask for take
91 minutes.

On the first 130 ns of pattern_0v9 at tt (one run alone, 105 s), ngspice took 688 accepted and 147
rejected time points and 3,567 transient Newton iterations, 5.2 for each accepted point. In each
20 ns cycle about 75 points fall in the 5 ns after the rising clock edge, about 15 around the falling
edge where the inputs change, and 2 a nanosecond, the maximum step, in the rest. The cost therefore
follows the switching after each edge and the Newton iterations that each point takes, not the idle
part of the cycle.

Bitline differential lost to the coupling of neighbouring columns
-----------------------------------------------------------------

A whole-macro read of row 15 holding the checkerboard (0xAAAA, so each column reads the opposite of
both of its neighbours), at sf, 0.81 V and 0 C in the 0.9 V mode over 40 samples, was reported at
66.1 mV for the worst column against at least 100 mV, with 8 samples below 100 mV. The array mirrors
odd columns, so like bitlines of neighbouring columns run 0.31 um apart (BL1 beside BL2, BLB0 beside
BLB1 and so on), and each such pair carries 8.67 fF in the extraction, a quarter of an interior
line's 34 fF. When a neighbour's line falls, the line that must stay high follows it down. The
read-margin slice read column 15 alone with its far cell at 0, so its falling line was BL15, the
array's edge line with no bitline beside it (25.5 fF), the 8.67 fF from BLB15 to BLB14 went to
ground, and the other columns' lines were held at VDD: it measured the most favourable column and
gave 187.4 mV.

read_margin_0v9 and read_margin_1v2 now read the whole far row: every column has an extracted cell
of its own (its own mismatch), the other 15 cells of each column are one multiplied copy holding the
inverse of the read cell, the array's extracted bitline wire keeps each capacitor between the two
lines that it joins, the whole extracted column strip senses, the row holds the checkerboard and the
figure is the worst of the 16 columns. The bisection slice of the write-margin benches and the
model's column slice put column 14 beside the far column, reading the opposite data, with the
coupling between the two kept, so T_CRIT-RAW's read one cycle later sees the same neighbour.

With the read chain as it was (two inverters more in the 0.9 V mode), the new bench gave 61.5 mV at
sf (sample 20, 22 of 40 samples below 100 mV) and 53.4 mV at ss in the 0.9 V mode, and 120.1 mV at
sf and 112.1 mV at ss in the 1.2 V mode. At the nominal sample at sf in the 0.9 V mode its worst
column gave 138.6 mV, against 160 to 165 mV for the interior columns of a whole-macro read of the same
row (run outside the project's benches): the slice's far word line rises in 0.352 ns (10% to 90%),
against 0.263 ns in the macro, so the slice reads about 14% low. The slice takes trapezoidal
integration at a 50 ps maximum step: at sf and 0.81 V a 0.15 ns step with gear put SAE 0.14 ns late
and the differential 7% high against reltol 1e-4 and a 5 ps step, while this setting came within
0.5%, and within 1% in the 1.2 V mode.

The chain's delay was set by the PMOS of its gates: from the far word line to SAE it took 0.92 ns at
sf, where the PMOS is fast, and 1.40 ns at ss, while the cells' NMOS is slow at both. Three repairs
were tried in the 0.9 V mode.

1. A delay pair (two inverters at L = 0.6 um) after the fourth inverter. The worst column at sf came
   to 122.65 mV, but at ss the pair's slow PMOS stretched the development to 2.3 to 2.5 ns, the
   bitlines fell to about 0.4 V, and in every sample the latches of 15 columns had not decided
   9.9 ns after the clock. Not kept.
2. SAE waiting for RWL_LOW, so that no cell pulls a bitline while the latches decide. The latches'
   own kickback still lowered both bitlines by about 0.2 V (the coupling capacitors carry none of it,
   since all lines fall together), and at ss the input pair was left near its threshold and
   stalled; taken from the 1.2 V mode's tap, SAE also began to rise at the start of the read, while
   RWL_LOW was still high before the word line rose. Not kept.
3. Kept: in the 0.9 V mode a long NMOS (0.3/0.7 um), started by WLEN and recharged only while idle,
   discharges a node loaded by a gate capacitor, and an inverter with a strong NMOS detects it,
   so the delay follows the NMOS current of the cells. The WLEN pull-up that ends a read is twice
   as wide (Mwp_sg 7.2 um, Mwp_wr 4.8 um), so at ss the far word line falls 0.4 ns after SAE in
   the slice, where it fell 0.9 ns after it with the first sizes of this repair (0.3 ns in the
   whole-macro read). A first sizing, with the gate before the pull-up twice as wide as well,
   gave 97.0 mV at sf and 91.2 mV at ss in the 1.2 V mode; that gate keeps its size.

read_margin_0v9 and read_margin_1v2, 40 samples at each corner on the extracted core with the
control as a schematic (the clean-clone .ci/run of commit c891641, whose figures are those of signoff
sim on the working tree of this repair):

.. list-table::
   :header-rows: 1

   * - Mode
     - tt
     - ss
     - ff
     - sf
     - fs
   * - 0.9 V (mV)
     - 235.3
     - 109.1
     - 387.8
     - 127.2
     - 236.6
   * - 1.2 V (mV)
     - 200.7
     - 146.5
     - 251.5
     - 158.1
     - 188.5

Every SR latch held the stored bit at the end of every run. Against the control before this repair,
the 1.2 V mode gains 38 mV at sf and 34 mV at ss: SAE comes later there (1.87 ns after the clock at
ss against 1.80 ns, `make tcrit`), since the wider WLEN pull-up loads the gate that starts it. The
figure of 110.7 mV at ss for the 1.2 V mode in the message of commit 6e620c2 came from a run that
simulated the control before this repair part way through, and is void.

At ss and 0.81 V the latches of the interior columns decide 4.5 to 5.3 ns after SAE, after
precharge has returned, in the whole-macro read of row 15 at the nominal sample (run outside the
project's benches), and Q settles 11.77 to 12.73 ns after the clock edge, against 10.69 to 11.71 ns
before, and against the plan's 12 ns for Q valid in the 0.9 V mode. The cause is each latch's
kickback of about 0.2 V on both of its bitlines, which leaves the input pair near its threshold at
ss; the remedy lies in the drawn sense amplifier, and signoff/pending keeps the budget open (the row
q_valid_0v9). The
slice holds every column's SR latch to the stored bit 0.1 ns before the next rising edge, where the
pattern bench reads Q.

The whole-row slice costs about 14 s of CPU a sample in the 0.9 V mode and about 8 s in the 1.2 V
mode when run alone, against 2.1 s and 2.0 s for the single column. In the clean-clone .ci/run of
commit c891641, with eight jobs on eight threads, a sample took 18.9 s and 11.6 s of wall time, and the
two benches 102 minutes of the whole run's 414 CPU minutes; the write-margin benches' two-column
bisection slice took 84 minutes, against 51. signoff/pending keeps the budget open.

The clean-clone .ci/run of commit 6e620c2 then failed three benches that the repair moved, and each was
mended in its bench:

* vmin stopped at sf and 0.66 V, where the timing slice's read found no SAE within half a cycle of
  its clock edge: the NMOS-timed delay follows the cells' current, which falls steeply near the
  threshold. The slice now follows the read for 0.9 of the cycle, and vmin_v is 0.66 V again.
* pattern_0v9 stopped on 'timestep too small' at fs, 495.7 ns into the run, with the header's gear
  integration and a 0.5 ns maximum step. Up to 520 ns at fs, trapezoidal integration ran through in
  295 s of CPU, 1 Tohm from every node to ground (rshunt) in 391 s, reltol 5e-4 in 465 s and a 0.2 ns
  maximum step in 415 s, against 352 s for the gear run up to its stop; but trapezoidal integration
  stopped at ff 173 ns into the run and rshunt at tt and 0.8 V 176 ns into it, while the 0.2 ns step
  ran through the first 200 ns at 0.8 V in 192 s against 181 s at 0.5 ns. The deck takes the 0.2 ns
  step, which it had before the CPU work.
* The model bench's column read ended 0.3 of the period after SAE, and at ss in the 0.9 V mode its
  latch drove Q 6.9 ns after SAE, with the neighbouring column reading the opposite data. It now runs
  0.45 of the period past SAE.

The model's read access is held to a whole-macro read. That read held ones in row 15 and zeros in
row 0, so no column read the opposite of its neighbours, while the model's column slice now has such
a neighbour. Three whole-macro reads with every row holding the checkerboard were compared with the
model at ss and sf (model bench, nominal sample):

1. Bits 1 and 13, reading 1 in row 15 and 0 in row 0: 11.535 ns at ss against the model's 12.887 ns
   (11.7%), 7.411 ns at sf against 7.904 ns (6.7%).
2. Bits 2 and 12, reading 1 in row 0 and 0 in the far row 15: 11.460 ns at ss (12.5%), 7.326 ns at
   sf (7.9%).
3. Kept: bits 13 and 15, with rows 0 and 15 inverted as in the pattern, so the far cell reads 0 beside
   a column reading 1, as in the model's column slice: 11.418 ns at ss (12.9%), 7.312 ns at sf (8.1%).
   In the 1.2 V mode the model stays within 0.47% at ss and 0.55% at sf.

At ss the column slice's latch drives Q 6.92 ns after SAE, against about 5.6 ns in the whole macro,
in the slow regime of the latch that the pending budget for Q valid describes, where its
kickback leaves the input pair near its threshold and the delay follows the bitlines' common mode
more than their differential (a strobe at half the development gave Q 6.34 ns after SAE). Without the
neighbour in the column slice and with the old whole-macro read, the model came within 1.4% at ss
(8.861 ns against 8.739 ns, the slice's latch 2.89 ns after SAE), but it would then hold a read with no
neighbour reading the opposite data, which is not the worst read, and miss the checkerboard's 11.4 ns.
model_access_0v9 at ss stood in signoff/pending with its figure until the model bench timed the whole
word ('The model was held to two bits of the read word').

`make crossings` was not run again for this repair, so doc/crossings.rst still records its earlier run
on the schematic, with the single-column read-margin slice.

The model was held to two bits of the read word
-----------------------------------------------

The whole-macro read that the model bench held the model's read access to timed only Q13 and Q15, a
rising Q in its first read and a falling Q in its second. At ss, 0.81 V and 0 C in the 0.9 V mode the
latches of the interior columns resolve last, and a falling Q in the first read after idle is the
slowest bit of all: a whole-macro read of row 15 holding the checkerboard, run outside the project's
benches, had its last bit, Q14 falling, at about 12.8 ns, against the 11.418 ns that the datasheet
gave as the read access. The model's 12.9% miss at ss was measured against the two bits.

The model bench's transistor figure is now the macro's read access, the time from the clock edge
until the last of the 16 Q bits crosses half the supply in its final direction, where every bit must
hold its word 0.1 ns before the next edge. Each of two runs a mode reads the far row first after the
idle cycles from the defined start, with every column's SR latch holding the inverse word, and then
row 14, so every bit moves in both reads; the array holds the checkerboard in one run and its inverse
in the other. The dummy register toggles on every clock edge, and an access after one of its phases
is slower than after the other: with both runs after two idle cycles the bench gave 12.464 ns at ss
in the 0.9 V mode, and the same run after three, four and five idle cycles gave 12.895, 12.465 and
12.895 ns, so it is the phase and not the settling. The inverse run idles one cycle more, so each
polarity is timed after both phases, the even bits after one and the odd bits after the other. The
two combinations that this leaves out, run at every corner in both modes, came within 2.7 ps of the
bench's figure.

A copy of the checkerboard run at ss after two idle cycles, at a 0.02 ns step and reltol 1e-4, gave
12.338 ns against the bench's 12.464 ns, and one at 0.03 ns with the bench's reltol 1e-3 gave
12.342 ns, so the bench's 0.12 ns step reads 1.0% long; in the 1.2 V mode a 0.01 ns step at reltol
1e-4 gave 2.924 ns against 2.970 ns (1.6% long).

The macro's read access and the model's error, model bench at the nominal sample (the clean-clone
.ci/run of commit 4ddecd3):

.. list-table::
   :header-rows: 1

   * - Mode
     - tt
     - ss
     - ff
     - sf
     - fs
   * - 1.2 V, macro (ns)
     - 1.819
     - 3.092
     - 1.250
     - 2.399
     - 2.307
   * - 1.2 V, model error (%)
     - 1.77
     - 4.49
     - 0.39
     - 3.11
     - 2.88
   * - 0.9 V, macro (ns)
     - 5.088
     - 12.894
     - 2.709
     - 8.388
     - 6.246
   * - 0.9 V, model error (%)
     - 3.83
     - 0.06
     - 1.84
     - 5.77
     - 3.31

The model holds within 10% at every corner in both modes with its parameters unchanged, and
model_access_0v9 left signoff/pending. At ss the last bit is a falling Q of the first read after the
slower phase in both modes. The project rows q_valid_1v2 and q_valid_0v9 hold the figure to the
plan's budgets for Q valid, 3.0 ns and 12 ns at ss and sf; both miss at ss (3.092 ns and 12.894 ns)
and stand in signoff/pending, where q_valid_0v9 takes the place of the earlier budget entry. The
read_access row times Q0 and Q15 of the far cell after reads of the opposite data and meets the
specification's 3.5 ns with 2.734 ns at ss, 1.08 V and 0 C; the whole word's 3.092 ns at the same
point also lies within it. The model bench now takes about 6 CPU minutes a corner, against 4.1
before, and the excess stands in the CPU budget of signoff/pending.
