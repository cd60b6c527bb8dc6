Self-test
=========

The self-test controller ``pharam_bist`` (``rtl/pharam_bist.sv``) runs a March C- test on the
macro and reports whether every word read back what was written, and the first address that
did not. It is placed between the SoC and the macro pins CE, WE, A and D, and takes over those
pins while TEST_EN is high. It runs on the macro's own clock, makes one read or one write in
every cycle, and compares all 16 bits of every word it reads. Because pharam holds one word
per row and has no column multiplexer, the data backgrounds are all zeros and all ones across
the word. Note that coupling between two bits of the same word is not targeted, because every
write moves all 16 bits of a word together.

Two retention pauses let you lower the array supply VDDA while every cell holds 1 and again
while every cell holds 0, because a weak cell can lose either state first.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Pin
     - Direction
     - Function
   * - ``clk``
     - in
     - The macro's CLK.
   * - ``rst_n``
     - in
     - Reset, low active. It is asserted at once and released on the second rising clock
       edge after it goes high.
   * - ``test_en`` (TEST_EN)
     - in
     - High gives the macro pins to the self-test. A rising clock edge that finds it high,
       having found it low at the edge before, starts the march. Low returns the pins to the
       system side and stops a march in progress.
   * - ``test_resume`` (TEST_RESUME)
     - in
     - Ends a retention pause. It may be asynchronous and passes two synchronising
       flip-flops.
   * - ``test_pause`` (TEST_PAUSE)
     - out
     - High during a retention pause. The macro is not accessed while it is high.
   * - ``test_done`` (TEST_DONE)
     - out
     - High when the march has finished. Held until the next start.
   * - ``test_fail`` (TEST_FAIL)
     - out
     - High once a read has returned a wrong word. Held until the next start.
   * - ``test_fail_addr[3:0]``
     - out
     - The address of the first wrong read, in the order of the march. Valid while
       TEST_FAIL is high.
   * - ``sys_ce``, ``sys_we``, ``sys_a[3:0]``, ``sys_d[15:0]``
     - in
     - The system side, passed to the macro while TEST_EN is low.
   * - ``mem_ce``, ``mem_we``, ``mem_a[3:0]``, ``mem_d[15:0]``
     - out
     - To the macro pins CE, WE, A and D.
   * - ``mem_q[15:0]``
     - in
     - From the macro pin Q.

PD is not taken over by the self-test. Keep PD low from before the start until TEST_DONE,
because power-down loses the array data and blocks every access.

March
-----

The march is made of six elements. An element with two operations does both on one address
before it moves to the next. "Up" runs from address 0 to 15 and "down" from 15 to 0.

.. list-table::
   :header-rows: 1
   :widths: 10 12 28 20 30

   * - Element
     - Order
     - Operations
     - Cycles
     - Cells hold afterwards
   * - M0
     - up
     - write 0
     - 16
     - 0
   * - M1
     - up
     - read 0, write 1
     - 32
     - 1
   * - M2
     - up
     - read 1, write 0
     - 32
     - 0
   * - M3
     - down
     - read 0, write 1
     - 32
     - 1, first retention pause
   * - M4
     - down
     - read 1, write 0
     - 32
     - 0, second retention pause
   * - M5
     - up
     - read 0
     - 16
     - 0

The march makes 160 accesses. A read is sampled by the macro at one rising edge and its Q is
compared at the next, so the clock period must cover the macro's read access time and the
setup of the compare. TEST_DONE rises at the 161st rising edge after the start edge, plus the
cycles spent in the two pauses. The first TEST_PAUSE rises at the 112th edge after the start,
right after the last write of M3 has been sampled.

Retention pauses and TEST_RESUME
--------------------------------

At each pause the controller raises TEST_PAUSE and stops accessing the macro. You then lower
VDDA, hold it for the retention time, and restore it. The element after the pause reads the
retained value. M4 reads back the ones and M5 the zeros.

The controller leaves a pause only after the synchronised TEST_RESUME has been seen low and
then high while that pause lasts. A TEST_RESUME that is already high when a pause starts, for
example held high from the start or left high after the first pause, therefore never ends a
pause. To leave each pause:

1. Restore VDDA.
2. Drive TEST_RESUME low, if it is not already, and keep it low for at least three CLK cycles
   while TEST_PAUSE is high.
3. Drive TEST_RESUME high. TEST_PAUSE falls at the third rising edge after it, and the march
   goes on.

Never raise TEST_RESUME before VDDA is back, because the next read follows within three
cycles.

Results
-------

When TEST_DONE is high, TEST_FAIL low means that every read of the march returned the
expected word. TEST_FAIL high means that at least one read differed in one bit or more, and
``test_fail_addr`` holds the address of the first such read in time. Because M3 and M4 run
down, the first failing address is not always the lowest failing one. A cell that loses a 1
in the first pause fails in M4, where the highest such address is read first. The failing bit
and element are not reported. The controller finishes the march after a failure, so TEST_DONE
always comes.

Behavioural model
-----------------

``rtl/pharam.sv`` is a behavioural model of the macro for SoC simulation, with the pins CLK,
CE, WE, PD, A[3:0], D[15:0] and Q[15:0]. A write takes effect at the rising edge. On a read, Q
goes unknown at the output hold time after the edge and carries the word at the access time,
and holds it until the next read. PD high makes the whole array unknown and blocks accesses,
and an access within the power-down recovery time after PD falls is lost (a read gives an
unknown Q). An unknown CE, or an unknown WE or A during an access, makes the array unknown.
Supplies are not modelled. Its timing parameters default to the worst figures of the release
run in the datasheet (access bench, extracted column).

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

   * - Parameter
     - Default
     - Meaning
   * - ``ACCESS_NS``
     - 2.832
     - CLK to Q on a read (t_ACC, 1.08 V, ss, -40 C)
   * - ``HOLD_NS``
     - 0.805
     - CLK to the first change of Q on a read (t_OH, ff, 1.32 V, -40 C)
   * - ``RECOVERY_NS``
     - 1.0
     - PD falling to the next rising CLK edge (t_PDR)

Verification
------------

The testbench ``tb/pharam_bist_tb.sv`` runs the controller against the behavioural model in
Icarus at a 10 ns clock. It injects every fault itself, by assignments into the model's array
after each clock edge, and the decoder faults through an address-remapping wrapper
(``tb/pharam_decoder_fault.sv``). Before each case it resets the controller and powers the
model down, so every march case starts from an unknown array. Each march case must end with TEST_DONE, two
pauses held until the low-high of TEST_RESUME, no access during a pause, and the expected
TEST_FAIL and first failing address. The expected addresses follow from the march order above.

.. list-table::
   :header-rows: 1
   :widths: 26 34 12 14

   * - Case
     - Fault (word, bit)
     - Expected first failing address
     - Result
   * - good
     - none
     - pass
     - as expected
   * - stuck_at_0_word_0
     - stuck at 0, (0, 15)
     - 0 (M2)
     - as expected
   * - stuck_at_0_word_8
     - stuck at 0, (8, 7)
     - 8 (M2)
     - as expected
   * - stuck_at_1_word_15
     - stuck at 1, (15, 0)
     - 15 (M1)
     - as expected
   * - transition_up_word_7
     - cannot rise, (7, 3)
     - 7 (M2)
     - as expected
   * - transition_down_word_0
     - cannot fall, (0, 8)
     - 0 (M3)
     - as expected
   * - coupling_force_3_to_12
     - a rise of (3, 5) forces (12, 10) to 0
     - 12 (M4)
     - as expected
   * - coupling_invert_14_to_1
     - a fall of (14, 7) inverts (1, 8)
     - 1 (M3)
     - as expected
   * - retention_one_13_and_2
     - (13, 0) and (2, 15) lose a 1 in the first pause
     - 13 (M4)
     - as expected
   * - retention_zero_11_and_4
     - (11, 15) and (4, 0) lose a 0 in the second pause
     - 4 (M5)
     - as expected
   * - decoder_14_on_row_6
     - address 14 reaches row 6
     - 14 (M1)
     - as expected
   * - decoder_0_on_row_15
     - address 0 reaches row 15
     - 15 (M1)
     - as expected
   * - resume_high_from_start
     - none, TEST_RESUME high from before the start
     - pass, both pauses held
     - as expected
   * - resume_left_high
     - none, TEST_RESUME left high after the first pause
     - pass, both pauses held
     - as expected
   * - system_path
     - none, TEST_EN low, a word written and read through the system side
     - read back
     - as expected

The reset check ``tb/pharam_bist_reset_tb.sv`` holds every input at a defined value, asserts
reset, and samples every output bit of the controller at both clock phases, in reset and for
20 cycles after it with TEST_EN low and high. It counts the output bits ever seen unknown or
undriven.

``python3 -m pharam.selftest FOLDER --netlist NETLIST`` (``make selftest``) compiles and runs
both and prints ``failures`` (cases that came out wrong) and ``unknown_outputs``. It first
checks that the model's pins are the pins of the macro netlist ``cells/pharam.sp``, and that
its inputs are the pins that the control block ``pharam_ctrl`` of NETLIST shares with the
macro, and fails if they are not. The sign-off bench ``selftest`` runs it on the netlist that
the sign-off command simulates.

Both figures below come from a logic simulation of the controller's RTL and the behavioural
model (Icarus 13), run by ``signoff sim signoff/pharam.toml selftest --corner tt`` on the
code of commit 55d101a. They do not come from the transistor netlists.

.. list-table::
   :header-rows: 1
   :widths: 30 40 15 15

   * - Row
     - Figure
     - Limit
     - Result
   * - selftest_bench
     - cases that came out wrong, of 15
     - 0
     - 0
   * - selftest_reset
     - output bits unknown after reset, of 29
     - 0
     - 0

The planted fault ``tests/faults/pause_ignores_resume_low.patch`` leaves a pause as soon as
the synchronised TEST_RESUME is high. On a patched copy the bench printed ``failures = 2``
(the two TEST_RESUME cases). The sign-off command reruns it as the fault
``pause_ignores_resume_low``.
