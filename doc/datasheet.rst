pharam datasheet
================

pharam is a 256-bit synchronous single-port SRAM macro for IHP SG13G2, built from sg13_lv MOS
devices only. It holds 16 words of 16 bits, one word per row, and does one read or one write
in every clock cycle. Each bit is an 8T cell whose read port is a separate two-transistor
stack, so a read never disturbs the stored value and the read margin of a cell is its hold
margin. The array has its own supply pin behind a PMOS header, so that you can lower it in a
retention test and cut it in power-down. A March C- self-test controller with two retention
pauses is delivered with the macro (see ``doc/selftest.rst``).

Every figure below names the run that made it and says what was simulated. "Extracted
blocks" means that the whole-macro bench simulates the capacitance-only extractions of the
drawn column (in all 16 places), decoder, header and control block, joined by the nets of
``cells/pharam.sp``. "Extracted macro" means the capacitance-only extraction of the whole
assembled GDS, straps included. "Extracted column" marks an older run in which the control
block was still a schematic. "Model" means the Python model of ``pharam/model.py``.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Pin
     - Direction
     - Function
   * - CLK
     - in
     - Clock. A rising edge starts a read or a write.
   * - CE
     - in
     - Access enable, sampled at the rising edge. Ignored while PD is high.
   * - WE
     - in
     - Write when high, read when low, sampled at the rising edge.
   * - A[3:0]
     - in
     - Word address, sampled at the rising edge.
   * - D[15:0]
     - in
     - Write data, sampled at the rising edge.
   * - Q[15:0]
     - out
     - Read data. Valid t_ACC after the edge of a read and held until t_OH after the edge of
       the next read.
   * - PD
     - in
     - Power-down, level sensitive. High turns the header off, and the array data is lost.
   * - VDD
     - supply
     - Periphery supply.
   * - VDDA
     - supply
     - Array supply, through the header. Equal to VDD in use, lowered only in a retention
       test, and never above VDD.
   * - VSS
     - supply
     - Ground.

Pin places
~~~~~~~~~~

The macro's abstract is ``build/layout/pharam.lef`` (MACRO pharam, CLASS BLOCK, SIZE 66.83 BY
119.08, ORIGIN 12.63 29.30), written from its GDS by ``layout/pharam_lef.py``. Coordinates
below are from the macro's lower left corner, which is the LEF's origin. Every signal pin is
0.20 um wide and 0.40 um long and touches the bottom edge (y = 0). An obstruction covers all
other metal from Metal1 to Metal5, and TopMetal1 carries only the supply stripes.

.. list-table::
   :header-rows: 1
   :widths: 20 14 66

   * - Pin
     - Layer
     - Place (um)
   * - A0, A1, A2, A3
     - Metal3
     - x = 1.045, 2.005, 4.885, 5.845
   * - CE, WE, CLK
     - Metal3
     - x = 7.765, 8.725, 9.685
   * - D0 to D15
     - Metal3
     - x = 13.305 + 2.90 i
   * - Q0 to Q15
     - Metal5
     - x = 12.895 + 2.90 i
   * - PD
     - Metal5
     - x = 66.43
   * - VDD
     - TopMetal1
     - stripes x = 0.01 to 1.65 and 63.51 to 65.15, whole height
   * - VSS
     - TopMetal1
     - stripes x = 3.35 to 4.99 and 60.23 to 61.87, whole height
   * - VDDA
     - Metal4
     - x = 62.59 to 66.83, y = 68.86 to 118.84, at the right edge

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - VDD, VDDA in use
     - 0.95
     - 1.2
     - 1.32
     - V
   * - VDDA in a retention pause
     - see `Margins`_
     -
     - VDD
     - V
   * - Junction temperature
     - -40
     - 27
     - 125
     - C
   * - Clock frequency, 1.08 V to 1.32 V
     -
     -
     - 100
     - MHz
   * - Clock frequency, 0.95 V
     -
     -
     - 25
     - MHz
   * - CLK duty cycle
     -
     - 50
     -
     - %

The clock frequencies are those at which the checkerboard was written and read back without
error at every corner. At 0.95 V the access bench also read correctly at 100 MHz at ss and
-40 C (5.028 ns with the extracted blocks, 4.60 ns in ``make access-sweep`` before the
decoder and control block were drawn), but only the 25 MHz checkerboard binds there.

Operation
---------

A rising CLK edge captures A, D, WE and CE in flip-flops and releases the read bitlines,
which are then held only by their keepers. A delay chain of kit buffers opens the wordline
window once the address has passed the decoder, with at least 30% margin at every corner.

On a read, the selected read wordline rises, and a cell holding 1 pulls its read bitline
down. The skewed sense inverter trips well above VDD/2, turns its keeper off and passes the
value through the output latch, which is open while the window lasts, to Q. A cell holding 0
leaves its bitline high, and the keeper holds it there against the leakage of the other 15
cells. On a write, the write driver pulls one write bitline of every column low before the
write wordline rises, and the selected row takes the new word. The falling CLK edge closes
the window. The wordlines fall first, then the write drivers let go, and then the read
bitlines are precharged for the next cycle.

Q changes only on a read. It holds the last read data until t_OH after the next read edge.
On every read it may move before it settles, also when the data does not change, because
the latch opens while the read bitline is still precharged. A flip-flop that samples Q at the
next rising edge must therefore have a hold time below t_OH.

Power-down and standby
~~~~~~~~~~~~~~~~~~~~~~

Raise PD at any time, also with the clock stopped high. The header turns off, a small NMOS
empties the array rail, and the wordlines and write drivers are cleared at once without a
clock edge. The array data is lost. After PD falls you must leave t_PDR before the next
rising CLK edge, because an edge that comes sooner can be ignored while the enable flip-flop
leaves its reset, and that access is then lost without a sign. Write every word you need
before you read it.

Standby is the clock stopped with PD low. The header stays on and the data is kept.

Timing
------

All times are at the macro pins, at 50% of VDD, with every input driven by a kit
sg13g2_buf_2 with 100 ps edges and every Q loaded by 10 fF of wire and a kit flip-flop input.

.. list-table::
   :header-rows: 1
   :widths: 30 8 9 9 24 20

   * - Parameter
     - Symbol
     - Min
     - Max
     - Condition
     - Run
   * - Read access, CLK to Q
     - t_ACC
     -
     - 2.885 ns
     - 1.08 V, -40 and 125 C, every corner (worst ss, -40 C)
     - access, extracted column, decoder and header
   * - Read access, CLK to Q
     - t_ACC
     -
     - 5.028 ns
     - 0.95 V, ss, -40 C
     - access, extracted blocks (``signoff sim signoff/pharam.toml access --corner ss --at vdd=0.95 --at vdda=0.95 --at temp=-40``)
   * - Output hold, CLK to the first change of Q
     - t_OH
     - 0.801 ns
     -
     - every corner at 1.08 V, and ff at 1.32 V, -40 C (worst)
     - access, extracted column, decoder and header
   * - Input setup, A, D, WE and CE to CLK
     - t_S
     - 0.111 ns
     -
     - ss and ff, 0.95 to 1.32 V (worst ss, 0.95 V, -40 C)
     - input timing search, schematic control block and decoder, before the data flops' clock gates
   * - Input hold, CLK to A, WE and CE
     - t_H
     - 0.199 ns
     -
     - as above
     - input timing search, schematic control block and decoder, before the data flops' clock gates
   * - Input hold, CLK to D
     - t_H
     - not yet measured
     -
     - longer than the other inputs' hold, because the data flip-flops take their clock
       through clock gates; a hold of 0.2 ns fails at ss, 0.95 V, -40 C
     - D falling 0.2 ns after CLK with WE and CE high, extracted control block and decoder;
       open as ``input_timing`` in ``signoff/pending``
   * - Clock period
     - t_CYC
     - 10 ns
     -
     - 1.08 to 1.32 V (40 ns at 0.95 V)
     - checkerboard, extracted column, decoder and header
   * - Power-down recovery, PD falling to CLK rising
     - t_PDR
     - 1 ns
     -
     - every corner
     - wake, extracted column, decoder and header
   * - Array rail wake, PD falling to VDDAV at 90%
     -
     -
     - 0.43 ns
     - every corner of the wake bench
     - wake, extracted column, with the schematic 64 um header before it was widened

The setup and hold times are taken where the input flip-flops' CLK to Q has grown by 10%
(``make input-timing``, 8 transients a corner, ``doc/notes/input-timing.md``). The clock
reaches the flip-flops through a buffer, so the hold time at the pins is longer than the
setup time. The data flip-flops now take their clock through clock gates enabled by WE, which
adds the gate's delay to D's hold. The figures above were found before the gates and are not
yet measured again, which stands in ``signoff/pending`` as ``input_timing``.

Read access against supply at four corners and temperatures is shown below (``make
access-sweep``, 16 runs of the access bench on the extracted column with the schematic
decoder, header and control block, before they were drawn, 45.5 CPU minutes,
recorded in ``doc/access_sweep.csv``). The drawn control block's wiring adds about 0.23 ns
at ss, so at 0.95 V, ss and -40 C the access is now 5.028 ns against the plot's 4.60 ns. The
specification holds access to 5 ns at 1.08 V, where the worst is in `Results`_. At 0.95 V
only the 25 MHz checkerboard binds.

.. image:: access_supply.png

Power
-----

.. list-table::
   :header-rows: 1
   :widths: 40 30 15 15

   * - Parameter
     - Condition
     - Figure
     - Limit
   * - Active power, alternating write and read
     - tt, 1.2 V, 27 C, 100 MHz, checkerboard words, each write flipping all 16 bits
     - 0.297 mW
     - 0.3 mW
   * - Standby current, whole macro, clock stopped
     - tt, 1.2 V, 27 C
     - 0.041 uA
     - 0.5 uA
   * - Standby current, whole macro, clock stopped
     - ff, 1.2 V, 125 C
     - 7.02 uA
     - 10 uA (stretch)
   * - Array rail drop across the header, writes and reads, simulated
     - tt and ff, 1.32 V, 27 and 125 C, 100 MHz
     - 9.78 mV (tt, 27 C)
     - 20 mV
   * - The same with the drawn rails' resistance added
     - tt and ff, 1.32 V, 27 and 125 C
     - 11.9 mV (tt, 125 C)
     - 20 mV

Each 1 read discharges its read bitline, which the precharge then restores, so data with
more 1s takes more active power, and reading all-ones words in the same alternation exceeds
0.3 mW (a run of the whole extracted macro outside CI).

These figures come from the power and standby benches on the extracted column, decoder,
header and control block in the run named under `Results`_. The active power is 0.297 mW
because the data flip-flops take a clock edge only on writes, through four clock gates
enabled by WE. Clocked on every read, the drawn control block's own wiring put it at
0.302 mW (``doc/notes/data-flop-clock-gates.md``). The standby figure counts VDD and VDDA
together, because cells leak into the read and write bitlines, which are held from VDD.

The capacitance-only extraction leaves out the resistance of the header's straps and the
array's VDDA rails. ``make rail-drop`` computes it from the drawn geometry of the layout
scripts, with the kit's sheet resistance and metal's rise at 125 C, solves the rail mesh and
adds the drop at each condition's peak current to the simulated drop of the same run. The
rails add 2.0 to 2.9 mV at typical sheet resistance (the second line's worst is tt, 125 C)
and at most 3.7 mV at the kit's maximum, 13.5 mV in all on the largest simulated drop
(``doc/notes/rail-resistance.md``).

Margins
-------

Each bitcell margin is taken over 50 fixed-seed mismatch samples at each corner and at both
ends of the temperature range, on the capacitance-only extraction of the drawn bitcell. Every sample reports the same side of the cell (the side where Q holds 1), so
that mismatch spreads the figure both ways instead of being folded by a pick of the smaller
side. The hold margin is the static noise margin at 1.08 V, the write margin the write
bitline voltage at which the cell flips at 1.08 V, and the retention voltage the array supply
at which the smaller lobe of the hold butterfly closes. The write bench sweeps the bitline in
DC from VDD to -0.3 V and follows the held state until it vanishes, so a cell that can be
written only below ground reads a negative flip voltage
(``doc/notes/write-sweep.md``).

.. include:: margins.rst

The locked goals combine the worst mean with the worst sigma, which may come from different
corners. They read 346.5 mV for the hold SNM (mean minus 4 sigma, at least 100 mV), 192.6 mV
for the write margin (mean minus 4 sigma, at least 100 mV) and 321.3 mV for the retention
voltage (mean plus 4 sigma, at most 700 mV). A cell of the simulated population keeps its data
down to 0.32 V at 4 sigma, so a retention pause at the specification's 0.70 V fails only a
cell far outside it. The hold and write figures are at
1.08 V, and the retention voltage is found against the array supply at each corner.

Model
-----

``pharam/model.py`` predicts the read access from block runs at the corner it is given, as

.. code-block:: text

   access = t_decoder + C_BL * dV / I_read + t_sense

and runs the access bench's own deck on the whole macro in the same command to compare. Each
term comes from a run of its own, all with the extracted column, decoder and header, and the
model's own Monte Carlo of the extracted bitcell.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Term
     - Run
   * - t_decoder
     - The control block and the decoder together, CLK to the read wordline at 50%, so the
       clock buffer, the input flip-flops, the delay chain, the decoder and the driver are
       all in it.
   * - dV
     - VDD less the sense trip voltage, from a DC sweep of the sense.
   * - I_read
     - The read stack current of a cell holding 1, less the keeper current, with RBL at the
       trip voltage.
   * - C_BL
     - The AC admittance of RBL with every wordline low, averaged over the swing from the trip
       to VDD. About 36 fF, of which 23.8 fF is extracted wire.
   * - t_sense
     - RBL crossing the trip voltage to Q at 50%, with the real Q load.

The model reads low by 3.2% to 6.4% at every corner at 1.08 V, against the 15% of
``model_access_error``, because the read stack passes its full current only once the
wordline is near VDD. The terms at each corner are given in ``doc/notes/model-accuracy.md``
(``signoff sim signoff/pharam.toml model`` at each corner). The model also gives the keeper
current at the trip over the net read current, at most 0.063 at 0.95 V and -40 C (sf), against
0.1 in ``model_keeper_ratio``.

Bit-fail probability
~~~~~~~~~~~~~~~~~~~~

The model runs its own fixed-seed Monte Carlo of the bitcell, with the kit's mismatch
section of the corner's process and 50 copies of the cell in one deck. Hold SNM, write flip
voltage and retention voltage are kept apart by side (the Q-high and Q-low lobes, the WBL and
WBLB writes), each with its own mean and sigma. A side fails with the one-sided Gaussian
probability Phi(-(mean - bound) / sigma), where the hold SNM and the flip voltage fail at
0 V and the retention voltage at the array supply. A bit fails if any of its six sides fails,
and the array if any of its 256 bits does. Note that these tails lie tens of sigma out, far
beyond what 50 samples show, so you should read them as the Gaussian's and not as a count.

The plot is ``make model-sweep`` at tt (50 samples at each of 12 supplies and temperatures,
11.9 CPU minutes, recorded in ``doc/model_sweep.csv``). The fail probability is highest at
0.95 V and -40 C, where the write margin is smallest, and there the array fails with a
probability of 8.8e-29.

.. image:: fail_probability.png

Results
-------

Every figure in the table below comes from one whole ``make test``, run by ``.ci/run`` on a
fresh clone with an empty HOME (of commit fd82a3f, 3924 s of wall time and 447.6 CPU minutes
on 8 cores). Every configuration ended SIGNOFF PASS. The worst figure of each row is given
with the condition where it was found. The last column says what was simulated. signoff's
own lines say "on the schematic" for every row of a configuration of kind models, and its
notes list the blocks that stayed schematic (only the bench's own driver and load cells).
The cell benches simulate the extracted bitcell, the whole-macro benches the extracted
column, decoder, header and control block, and ``read_access_macro`` the extraction of the
whole assembled macro.

.. include:: results.rst

Layout
------

The whole macro is one GDS of 66.83 x 119.08 um (7,958.1 um2), drawn by
``layout/pharam.py`` from the five blocks below, placed by abutment and joined by straight
straps. It is clean in the kit's DRC, matches ``cells/pharam.sp`` in LVS (3,727 devices) and
its LEF passes the sign-off run's check (``signoff/pharam_macro.toml``). The decoder stands
left of the 16 columns, the header strip right of the bitcells, and the control block under
both. Four TopMetal1 stripes carry VDD and VSS over the whole height, and each Q climbs to
Metal5 at its column's foot and runs down across the control block to the bottom edge. For
comparison, the kit's smallest single-port SRAM macro (RM_IHPSG13_1P_256x16, 4 kb) is
236.8 x 118.78 um in the kit's LEF.

.. image:: pharam.png
   :width: 40%

The critical column is 2.90 um wide, the pitch of the bitcell, and 89.54 um tall between
rail centres: 16 bitcells of 2.90 um by 3.53 um above eight rows of periphery. It is clean in
the kit's DRC and matches its schematic in LVS (``signoff/pharam_column.toml``). The picture
shows the column on its side, with the periphery at the left.

.. image:: pharam_column.png

The bitcell is drawn once (``layout/pharam_bitcell.py``) and placed 16 times
(``layout/pharam_column.py``), odd rows mirrored so that neighbouring rows share their rails
and contacts, and every cell has its own substrate and well ties. ``pharam/layout_rules.py``
measures two of the kit's rules on the drawn column. The farthest N+ from a substrate tie is
2.559 um (LU.b, at most 20 um), and the smallest space beside a wide line is 0.480 um more
than its rule (M1.e, M1.f, Mn.e, Mn.f and TM2.bR). Both are rows of
``signoff/pharam_column.toml``.

The row decoder (``layout/pharam_rowdec.py``) places the kit's standard cells turned by 90
degrees, because their 3.78 um height exceeds the 3.53 um row of bitcells. Each row of cells
has its own select NAND and two wordline drivers at its height, and the predecoders and the
clock inverters sit below the rows. It is 12.63 um wide and 89.78 um tall (1,134 um2), abuts
the first column, and its wordlines leave at the heights of the column's. The picture shows
it on its side, with the inputs at the left.

.. image:: pharam_rowdec.png

The header (``layout/pharam_header.py``) is a strip 7.80 um wide and 56.48 um tall (440 um2)
along the array's other edge: 64 fingers of 2 um on a VDDA well, its driver and the discharge
NMOS below them, and VDDAV and VDDA on wide Metal2 and Metal3 straps.

.. image:: pharam_header.png

Both are clean in the kit's DRC, match their schematics in LVS and pass their own row on the
extraction (``signoff/pharam_rowdec.toml`` and ``signoff/pharam_header.toml``).

The control block (``layout/pharam_ctrl.py``) is 66.83 um wide and 28.70 um tall
(1,918 um2): its 58 kit cells are fixed at sites by the project's own OpenROAD script in
seven rows, every instance kept as in ``cells/pharam_ctrl.sp``, with fill cells only, and routed on
Metal2 to Metal4. The delay chain's buffers abut in one run, so the chain's wire is as short
as the row allows. It is clean in DRC, matches its schematic in LVS and passes the control
bench's ``ctrl_order`` row on its extraction (``signoff/pharam_ctrl.toml``). The floorplans,
pins and straps of the control block and the macro are in ``doc/notes/ctrl-layout.md`` and
``doc/notes/macro-layout.md``.

Self-test controller
--------------------

The March C- controller ``pharam_bist`` is placed and routed with the kit's stock
OpenROAD flow at a 10 ns clock, timed at the slow and fast Liberty corners with a 5%
derate, and with its macro-side ports constrained by the setup, hold, access and output
hold times above. It has 305 standard cells (29 flip-flops) in 3848 um2. Its pins, the march
order, the retention pauses and the TEST_RESUME handshake are given in ``doc/selftest.rst``.
The slack and route figures are in `Results`_.

.. image:: pharam_bist_layout.png
   :width: 50%
