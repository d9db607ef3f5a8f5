welltimed-sram datasheet
========================

welltimed-sram is a single-port static RAM of 16 words by 16 bits in IHP SG13G2, built from sg13_lv
devices only. It serves as the scratchpad of an accelerator tile at 200 MHz from a 1.2 V supply and,
with LVMODE high, at 50 MHz from 0.9 V. Every access starts on the rising clock edge and is timed
inside the macro. The word-line pulse of a write is ended by a replica write-completion cell of four
joined bitcells, so the pulse follows the critical write time of the array over process, supply and
temperature. Each of the 16 columns is one data bit, with no column multiplexer.

Figures below name their source: the extracted core in ngspice, the schematic alone, or the
real-number model. The extracted core is every drawn block as Magic extracts it (bitcell, array,
replica column, row decoder with its word-line drivers, and column strip with its precharge and
write units and sense amplifiers), with the control, the pulse generator and the input registers as
schematics, and every line between blocks that are not drawn together loaded by its estimated wire.
The run of record is the whole ``signoff run`` of ``.ci/run`` on a clean clone of commit 4ddecd3.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 10 60

   * - Pin
     - Direction
     - Function
   * - CLK
     - input
     - rising edge starts an access
   * - CE
     - input
     - access enable, sampled at the rising edge; low leaves the macro idle
   * - WE
     - input
     - 1 writes D to row A, 0 reads row A to Q, sampled at the rising edge
   * - A[3:0]
     - input
     - row address, sampled at the rising edge
   * - D[15:0]
     - input
     - write data, sampled at the rising edge
   * - Q[15:0]
     - output
     - read data, valid the access time after the rising edge and held until the next read
   * - LVMODE
     - input
     - 1 selects the timing of the 0.9 V range; static while the macro is clocked
   * - VDD, VSS
     - supply
     - one supply for the array and the periphery

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Mode
     - LVMODE
     - VDD
     - Clock
     - Temperature
   * - 1.2 V
     - 0
     - 1.08 to 1.32 V
     - up to 200 MHz
     - 0 to 85 C
   * - 0.9 V
     - 1
     - 0.81 to 0.99 V
     - up to 50 MHz
     - 0 to 85 C

Inputs are specified for a driver of 1 kohm with 50 ps edges from the same supply, and each Q for a
load of 10 fF. CE, WE, A and D are specified to change at the falling clock edge, half a period
before the rising edge that samples them. Setup and hold times are not characterised. The macro has
no reset pin. From any power-up state, with CLK held low or high, the control reaches idle
(precharge on, every word line low, write pulse low, replica reset) within 20 ns, and the first
access after that is correct.

Operation
---------

A read raises the addressed word line and the replica word line together. The far cell develops a
bitline differential until the sense enable. In the 1.2 V mode the sense enable follows the far end
of the replica word line by one buffer. In the 0.9 V mode it waits until a long NMOS, started by
WLEN, has discharged a node of the control, so the delay follows the NMOS current of the cells. The
StrongARM latch of each column resolves, and an SR latch drives Q, which holds the word until the
next read. Precharge returns once the replica word line has fallen below 10% of VDD.

A write turns on the write drivers and starts the pulse latch on the same edge. The replica's own
write driver, enabled at the far end of WDEN, flips the replica cells after the slowest data
column has started. When the replica's storage node crosses the detector threshold, the detector
pulls the input of the WLEN driver high, so the word line falls two gates later, and clears the
pulse latch. Precharge and WDEN return as soon as the replica word line is low, ahead of the access
latch, and the replica is then reset until the next access. A backstop delay on the pulse's own
level ends any pulse whose replica does not flip. CE low, or a clock stopped high or low, starts
nothing.

Timing of a read and a write at tt, 1.2 V and 25 C. The sketch is not to scale; the times on the
right are in ns after the rising clock edge, at 50% of VDD, from the model bench at tt in the run of
record (the edges of its timing slice, and Q from the model and from the whole-macro read)::

   read
   CLK      ____/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
   WLEN     ________/~~~~~~~~~~~~~~~~~\______________    rises 0.71, falls 1.14
   far WL   ___________/~~~~~~~~~~~~~~~~~\___________    rises 0.87
   SAE      ______________________/~~~~~~~~~~~~~~~~~~    rises 1.19
   Q        xxxxxxxxxxxxxxxxxxxxxxxxxxxx==============    valid 1.79 (model), 1.82 (extracted core)

   write
   CLK      ____/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
   PCH_B    _______/~~~~~~~~~~~~~~~~~~~~~~~~~~~\_____    rises 0.63, falls 1.56
   WLEN     ________/~~~~~~~~~~~~~~~~~~~\____________    rises 0.68, falls 1.21
   far WL   ___________/~~~~~~~~~~~~~~~~~~~\_________    P = 0.46
   RQB      _______________/~~~~~~~~~~~~~~~~~~~~~~\__    0.26 after the replica word line

Characteristics
---------------

Worst over the corners (tt, ss, ff, sf and fs, as in the operating conditions, with slow corners
cold) and over 40 fixed-seed mismatch samples where a row asks for them, from the run of record.

.. list-table::
   :header-rows: 1
   :widths: 40 16 14 16 14

   * - Characteristic
     - Limit
     - Worst
     - Where
     - Source
   * - Pattern read-back errors, 1.2 V mode at 200 MHz
     - 0 bits
     - 0
     - every corner
     - extracted core
   * - Pattern read-back errors, 0.9 V mode at 50 MHz
     - 0 bits
     - 0
     - every corner
     - extracted core
   * - Pattern read-back errors, 0.9 V mode at 50 MHz, 0.80 V (stretch)
     - 0 bits
     - 0
     - tt
     - extracted core
   * - Read access at 1.08 V, 1.2 V mode
     - at most 3.5 ns
     - 2.734 ns
     - ss, 0 C
     - extracted core
   * - Shortest P over worst T_CRIT-RAW, 1.2 V mode, 1.08 V
     - at least 1.5
     - 3.08 (ss), 3.13 (sf)
     - 40 samples
     - extracted core
   * - Shortest P over worst T_CRIT-RAW, 0.9 V mode, 0.81 V
     - at least 1.5
     - 2.56 (ss), 2.59 (sf)
     - 40 samples
     - extracted core
   * - Shortest generated pulse P, 1.2 V mode
     - at least 0 ns
     - 0.569 ns
     - sf
     - extracted core
   * - Worst T_CRIT-RAW, 1.2 V mode
     - at most 5 ns
     - 0.234 ns
     - ss
     - extracted core
   * - Shortest generated pulse P, 0.9 V mode
     - at least 0 ns
     - 1.386 ns
     - sf
     - extracted core
   * - Worst T_CRIT-RAW, 0.9 V mode
     - at most 20 ns
     - 0.778 ns
     - ss
     - extracted core
   * - VWL at 0.81 V, mean minus 3 sigma of 40 samples
     - at least 80 mV
     - 117.9 mV
     - ss, 0 C
     - extracted core
   * - Bitline differential at sense enable, 1.2 V mode, worst of 40
     - at least 100 mV
     - 146.5 mV
     - ss
     - extracted core
   * - Bitline differential at sense enable, 0.9 V mode, worst of 40
     - at least 100 mV
     - 109.1 mV
     - ss
     - extracted core
   * - StrongARM offset, one sigma of 40 samples
     - at most 12 mV
     - 7.64 mV
     - ff, 1.2 V mode
     - extracted core
   * - Standby current, 0.9 V, 85 C
     - at most 0.6 uA
     - 0.222 uA
     - tt
     - extracted core
   * - Standby current, 1.2 V, 85 C
     - at most 1.5 uA
     - 0.327 uA
     - tt
     - extracted core
   * - Average current, 0.9 V mode at 50 MHz, reads and writes alternating, each write storing a checkerboard word in a cleared row and each read returning it
     - at most 150 uA
     - 142.6 uA
     - tt
     - extracted core
   * - Model read access against the transistors, 1.2 V mode
     - at most 10%
     - 4.49%
     - ss
     - model and extracted core
   * - Model read access against the transistors, 0.9 V mode
     - at most 10%
     - 5.77%
     - sf
     - model and extracted core
   * - Minimum supply of a write, 0.9 V mode (stretch)
     - at most 0.80 V
     - 0.66 V
     - sf
     - extracted core
   * - Bitline capacitance, BLB15 with its periphery
     - at most 35 fF
     - 33.3 fF
     - tt
     - extracted core
   * - Word-line capacitance, WL15 across the array
     - at most 40 fF
     - 30.1 fF
     - tt
     - extracted core

Write margin
------------

The generated pulse P is the 50% width of the word line at the far cell's gate. T_CRIT-RAW is the
shortest such pulse after which a read one cycle later gives the right polarity with 100 mV of
bitline differential at sense enable, bisected for both polarities on a slice of the far row and
column driven at the edges of a timing slice of the control, pulse generator and replica. The dots
are the 40 samples of each at ss and sf on the extracted core, and the open marks the model at the
nominal sample of every corner (figure: doc/pulse_margin.png). The shortest P over the worst
T_CRIT-RAW is printed above each group.

.. image:: pulse_margin.png

The minimum supply of a write in the 0.9 V mode, found by stepping the supply down at sf until the
replica no longer ends a pulse longer than T_CRIT, is 0.66 V (P 4.20 ns against a T_CRIT of 1.22 ns at
0.66 V, nominal sample), against the stretch goal of 0.80 V. At 0.63 V no write pulse starts before
the write window of timing_ctrl closes.

Read access
-----------

Read access is the time from the rising clock edge until the last of the 16 Q bits holds the word,
at 50% of VDD. The figure (doc/read_access.png) gives it against supply on the extracted core, from
the model bench's whole-macro reads at the nominal sample, and from the model, at the supply of each
corner. Those reads hold the checkerboard in every row, or its inverse, so each column reads the
opposite of its neighbours; they read the far row first after idle, with Q holding the inverse word,
and then row 14, and time every bit rising and falling in both reads, after both phases of the clock's
dummy register. The last bit is a falling Q of the first read after idle at every corner in both
modes, from an interior column, whose latch resolves last.

.. list-table::
   :header-rows: 1

   * - Mode
     - tt
     - ss
     - ff
     - sf
     - fs
   * - 1.2 V mode (ns)
     - 1.819
     - 3.092
     - 1.250
     - 2.399
     - 2.307
   * - 0.9 V mode (ns)
     - 5.088
     - 12.894
     - 2.709
     - 8.388
     - 6.246

The model stays within 4.5% of the transistors at every corner in the 1.2 V mode and within 5.8% in
the 0.9 V mode. Against the plan's budgets for Q valid at ss and sf, 3.0 ns in the 1.2 V mode and
12 ns in the 0.9 V mode, both modes miss at ss (signoff/pending). The row Read access at 1.08 V times
Q0 and Q15 of the far cell after reads of the opposite data, at 0 C and 85 C, and gives 2.734 ns.

.. image:: read_access.png

VWL
---

VWL is VDD minus the word-line voltage at which the cell flips, with both access devices swept, on
the extracted bitcell at 0.81 V (figure: doc/vwl.png, 40 samples at each corner and temperature).

.. image:: vwl.png

Real-number model
-----------------

model/welltimed_sram.sv is a SystemVerilog model of the pins. It reads its timing from a parameter
file, one set for each mode, that the model bench writes from block runs at one corner;
model/typical.params holds the set of tt. The read access and the pulse come from these equations:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Quantity
     - Equation
   * - bitline differential at SAE
     - dV = slew x (t_SAE - t_WL), with the slew of the far cell's read current into its bitline
   * - latch delay
     - t_sense + tau x ln(100 mV / dV)
   * - read access
     - t_WLEN + t_SAE + latch delay
   * - generated pulse
     - P = t_RWL + t_flip + t_loop - t_WL,write
   * - pulse margin
     - P / T_CRIT-RAW

t_WLEN is the clock to WLEN, t_WL and t_SAE run from WLEN to the far word line and to SAE, t_RWL
to the replica word line, t_flip from there to RQB at 50% and t_loop from RQB to the far word line
falling. A read whose dV is below 100 mV returns an unknown word, and a write whose P is not longer
than T_CRIT-RAW leaves the row unchanged. Q is unknown from t_WLEN + t_SAE after the clock edge until
the access time.

The model bench takes the edges from the write-margin bench's timing slice, the slew and the latch
delay from two reads of the far column strobed at the slice's time and halfway through the
development, and T_CRIT-RAW from the bisection, then runs the model in Icarus and the whole-macro
reads of the Read access section on the same netlist.

March self-test
---------------

rtl/march_bist.sv runs march C- (up w0; up r0 w1; up r1 w0; down r0 w1; down r1 w0; up r0) over the
16 words, once with data backgrounds 0000/FFFF and once with 5555/AAAA, 320 accesses back to back.
It drives CE, WE, A and D from registers and compares each read word at the second edge after its
read.

.. list-table::
   :header-rows: 1
   :widths: 14 10 60

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - the macro's CLK
   * - rst_n
     - input
     - asynchronous reset, active low; every output is 0 in reset
   * - start
     - input
     - starts a test while busy is low
   * - ce, we, addr, wdata
     - output
     - to CE, WE, A and D of the macro; wdata carries the expected word during a read
   * - rdata
     - input
     - from Q of the macro
   * - busy
     - output
     - high while a test runs
   * - done, pass, fail
     - output
     - set 324 cycles after start is taken and held until the next start
   * - fail_addr
     - output
     - first failing address, valid while fail is high

In the run of record the self-checking testbench found no failed check in either mode, with
stuck bits and an upset of the last row caught and reported at their addresses, and the reset test
left no output unknown. The stock OpenROAD flow of the kit routed the self-test at 200 MHz with no
violation. With a 5% derate, OpenSTA on the routed design gave these slacks (the read data is taken
3.5 ns after the clock edge):

.. list-table::
   :header-rows: 1

   * - Liberty corner
     - Setup slack
     - Hold slack
   * - slow, 1.08 V, 125 C
     - 1.147 ns
     - 0.256 ns
   * - fast, 1.32 V, -40 C
     - 1.361 ns
     - 0.108 ns

Layout
------

The bitcell tile is 3.18 by 3.315 um. The array steps it 16 by 16 with odd rows and columns mirrored
(50.9 by 53.0 um), and the replica column holds the four joined cells, twelve held-off cells, a
column of word-line load cells and the reset device (7.4 by 53.6 um). The row decoder steps 16
word-line drivers at the row pitch west of the array, each output continuing the array's Metal3 word
line, with its predecoders below row 0. The column strip steps 16 units of precharge and write
driver over sense amplifier at the column pitch under the array, so BL and BLB continue the array's
Metal2 lines, and PCH_B, WDEN and SAE cross all 16 columns on Metal3. The control, the pulse
generator and the input registers are not drawn.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Devices in the extraction
   * - bitcell
     - 3.18 x 3.315 um
     - 6
   * - array_16x16
     - 50.9 x 53.0 um
     - 1,536
   * - replica_column
     - 7.4 x 53.6 um
     - 169
   * - wl_driver
     - 8.21 x 3.315 um
     - 15
   * - row_decoder
     - 23.4 x 73.3 um
     - 296
   * - precharge_write
     - 3.18 x 10.3 um
     - 9
   * - sense_amp
     - 3.18 x 48.0 um
     - 49
   * - column_periphery
     - 50.9 x 58.3 um
     - 928

.. image:: layout.png

Every drawn block is simulated as extracted, with capacitance and no resistance. Every line between
blocks that are not drawn together carries an estimated wire, its floorplan length times 0.21 fF/um
(the mean of the extracted array's far BL and BLB), and the wire of WLEN inside the row decoder and
of PCH_B, WDEN and SAE inside the column strip is extracted.

.. list-table::
   :header-rows: 1

   * - Line
     - Length
     - Estimate
   * - CLK, pin to the 23 registers
     - 40 um
     - 8.4 fF
   * - WLEN, control corner to the row decoder and along the strip to the replica's driver
     - 70 um
     - 14.7 fF
   * - PCH_B, SAE, control corner to the strip
     - 8 um
     - 1.7 fF
   * - WDEN, to the strip and from its east end to the replica's driver
     - 11 um
     - 2.3 fF
   * - WSTART, WPULSE, RWL_LOW, along the strip
     - 62 um
     - 13.0 fF
   * - RRST, RDONE_B, along the strip and up the replica column
     - 116 um
     - 24.4 fF
   * - RWL, RBL, RBLB, replica column to its driver
     - 3 um
     - 0.6 fF
   * - RQ, replica column to its detector
     - 2 um
     - 0.4 fF
   * - AQ0 to AQ3, registers to the predecoders
     - 10 um
     - 2.1 fF
   * - DQ0 to DQ15, registers along the south edge of the strip
     - 9.6 um plus 3.18 um a column
     - 2.0 to 12.0 fF
