Decimator
=========

The decimator (rtl/decimator.sv) turns the five sampled ring phases into a
phase count and a sinc2-filtered word at 8 kS/s. Each clock it decodes the
registered pattern to a ring phase 0 to 4 and adds the advance since the last
clock, read as 1 to 5 steps, to count and to two integrators. Every 125 clocks
two combs difference the second integrator, so a ring that advances a steps a
clock gives data = 15625 a.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk, rst_n
     - in
     - 1 MHz clock, asynchronous reset (active low)
   * - en
     - in
     - enable from a register on another clock
   * - ph[4:0]
     - in
     - sampled ring phases, from the sampler's slave latches
   * - ring_en
     - out
     - en after a two-flop synchroniser; enables the trim mirror and the ring
   * - count[15:0]
     - out
     - phase count, wraps at 65,536
   * - data[16:0], valid
     - out
     - sinc2 word and its one-clock strobe
   * - error
     - out
     - sticky until reset, set by an illegal pattern while counting

Decoding
--------

The ring holds one token, so two or three neighbouring cells are high. The
five two-high patterns are the slow states (00101 is phase 0, then 10100,
10010, 01010 and 01001). A three-high pattern is sampled inside a dead time,
on about one clock in 200, and is read as the phase being entered (10101 is
phase 1). The other 22 patterns are illegal: the advance of the last legal
clock is repeated, the reference phase moves on by it, and error is set, so
the next legal sample puts the count right.

An advance of 0 is read as 5. The 200 nA bias keeps the ring above 2 steps a
clock, and inputs above about 250 nA alias.

Start and stop
--------------

en passes two flops and leaves as ring_en, which releases the trim mirror and
the ring. One more flop lines en up with the first pattern sampled after the
ring was released. While it is low nothing is counted and the filter is held
clear.

The ring can take up to 20 us to start, and until then it shows its preset
pattern (00101), which would read as 5 steps a clock. Counting therefore
starts with the first legal pattern that differs from the preset. Before that,
the reference phase follows every legal pattern, so the first advance is
measured from the preset. The filter restarts on that clock, and valid rises
with the third word after it, the first whose 249-clock window lies wholly
inside the count.

Verification
------------

The decimator bench (benches/decimator.py, ``make decimator``) runs
tests/rtl/decimator_tb.sv in Icarus: the channel model (model/gorcdc_model.sv)
with the parameters of tests/cases/decimator_model.params drives the
decimator, and the decimator's ring_en drives the model's en, as in the
macro. The model's dead time is 20 ns, so that about one clock in twenty
samples a three-high pattern. A mux in the testbench replaces the model's
pattern with an illegal one on the clocks that the sequence picks.

A reference in the testbench, written from the description above and not
from the RTL, follows every sample. It decodes by table, keeps the count and
the error flag, and computes each word as a direct 249-tap convolution of the
advances. Every clock, count, valid, error and ring_en are compared with it,
and data on every clock with valid high. On top of that, count is compared
with the model's own phase on every counted clock that does not follow an
injected pattern, and every valid word of a steady ring must lie within 125
of 15625 times the model's steps a clock (one count step through the filter's
125 positive taps).

The sequence:

.. list-table::
   :header-rows: 1

   * - Case
     - What it checks
   * - reset with a frozen ring, then rings that start 0, 12 and 20 us after en
     - no count and no valid word before the ring moves; count from the
       ring's first step; the first valid word within quantisation
   * - illegal patterns right after en, ring still frozen
     - error stays low and nothing is counted before the ring starts
   * - en dropped 8 clocks after it rose, before the ring leaves its preset
     - the hold restarts cleanly
   * - a ring that never starts, 400 clocks
     - count, valid and error stay put
   * - steady rings at about 1.0, 1.9, 2.8, 3.7 and 4.7 steps a clock
     - every advance from 1 to 5, three-high patterns at every phase
   * - en low for one clock in the middle of a window
     - the synchroniser passes it, the filter restarts and valid waits for
       the third word again
   * - one and two illegal patterns in a row in a steady ring
     - the repeated advance, the moved reference, error
   * - reset inside a run, then an illegal pattern on the second counted
       clock
     - last_advance comes from the new run
   * - 15,000 clocks at 4.7 steps a clock
     - count wraps past 65,535

The reset test (tests/rtl/decimator_reset_tb.sv) counts any X or Z on any
output on every clock from the first one in reset, through 20 clocks with en
low and 1,000 with a stepping ring, and must see a valid word.

The sequences came from mutants of the RTL, each made by hand and run against
the bench. Of sixteen, fifteen fail it. Two survived the first version of the
sequence and changed it: error set by an illegal pattern before the ring
starts, which that version only drove after error was already set by an
earlier case, and last_advance stored only from the second counted clock on,
which needs an illegal pattern on exactly that clock. The one survivor keeps
last_advance through reset. It cannot change an output, because counting only
starts on a legal pattern, which writes last_advance before any illegal
pattern can use it.

The planted fault tests/faults/decoder_zero_advance.patch reads an advance of
0 as 0. It must fail the decimator bench (row decimator_failures), and does
on the clocks where the 4.7-step ring advances five steps.
