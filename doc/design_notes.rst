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
