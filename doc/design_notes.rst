Design notes
============

Each entry is a failure met while building the channel, with its cause and
the fix that is now in the design. Figures come from schematic simulations
(``signoff sim`` or plain ngspice runs of the same netlists) as named.

Narrow PMOS units broke the trim law
------------------------------------

The first trim mirror used width ratios down to a 0.42 um LSB unit. The DC run
of the trim bench at tt showed the first LSB step at 11% instead of 1.7%.
In weak inversion a 0.42 um ``pfet_01v8`` carries about 8 times its share of
current per um against a 50 um device (7.1 nA/um against 0.9 nA/um at the same
gate voltage), and a device split with ``nf`` did not follow its finger width
either. Every mirror device is now 7 um wide or more, where the current per um
is flat to a few percent. The LSB units are 8 um wide and take their ratio from
their length, which was tuned against the DC run at tt, ss_cold and ff_hot.
The law is still a little corner dependent: the largest step is 2.0% at tt and
2.6% at ss_cold (plain ngspice DC runs of the mirror, schematic).

The trim pass gates were off at ss and 85 C
-------------------------------------------

With an NMOS pass from the mirror gate to each switched gate line, the ring at
ss_hot started 20 us after en, and the startup row read 43.6 us. The gate line
sits near 0.9 V there, so with body effect the NMOS pass had almost no gate
drive, and the 3 pF of output gates took tens of microseconds to come down from
vdda. Each selector is now a transmission gate. In the last ``signoff run`` the
startup bench gives 6.5 to 10.7 us at every corner (schematic).

Leakage into the mirror gate at ff and 85 C
-------------------------------------------

The ring bench at ff_hot (``signoff sim``, schematic) gave frequencies that were linear in current but with
an offset, so the dead-time law fit returned a negative t_d and a residual of
2,500 ppm. A DC run of the mirror showed about 8 nA of leakage into the diode
node from the minimum-length off devices of the gate selectors (pull-up and
pass gates), which the mirror subtracts from its input. Those devices are now
0.5 to 1 um long, and the offset fell below 1.5 nA. The ring's discharge switch,
feedback and preset devices were lengthened for the same reason.

The trim counted during the conveyor's settling
-----------------------------------------------

The first whole-channel run at tt (``signoff sim``, schematic) decoded a step 7% short although the trim
bench had found a span of 401 kHz. After the 0 to 200 nA step, the conveyor
recharges the 10 pF sensor and the ring frequency overshoots by about 5% and
settles with a time constant near 8 us. The trim measured its 200 nA window 5 us
after the step. Both benches now wait 35 us after the step.

The dead-time measurement paired the wrong edges
------------------------------------------------

On the transistor ring, x[k] crosses the trip level V_TH a few hundred
picoseconds after phi[k] has started to rise, because the squaring inverter
trips before the threshold inverter's output reaches V_TH. The first version
of the measurement tied each ramp to one phi[k] cycle and failed. It now pairs
each release of the discharge switch with the next crossing of V_TH.

Dead time at the slow corners
-----------------------------

The dead_time row holds 3 ns at every corner. In the last ``signoff run`` the
ring bench gives 11.6 ns at ss_cold (1.62 V, -40 C) and 3.4 ns at ss_hot
(schematic). There Vtn + |Vtp| is
above the supply, so the threshold inverter works in weak inversion, and the
feedback device and the squaring inverter only respond once y has fallen below
vdda - |Vtp|, about 0.5 V. These attempts were recorded, each as a plain
ngspice ring run at tt, ss_cold and ff_hot fed by the trim mirror (two-current
law fit, which is good to about 1.5 ns):

.. list-table::
   :header-rows: 1

   * - Threshold inverter and feedback
     - t_d at ss_cold
     - Ring supply at tt, 400 nA
     - Outcome
   * - 1/0.15 both, feedback 1/0.5
     - 5.6 ns
     - 5.4 uA
     - power row missed (11.0 uW)
   * - PMOS 2/0.15, NMOS 1/0.15
     - 4.2 ns
     - 6.5 uA (17.7 uA at ff_hot)
     - power missed
   * - Skewed, PMOS 0.42/0.5
     - 16.5 ns
     - 3.5 uA
     - dead time worse
   * - 2/0.5 or 1/0.3 both
     - 13 to 16 ns
     - 3.5 uA
     - dead time worse
   * - Schmitt-trigger threshold stage
     - no oscillation
     - 6.5 uA
     - dropped
   * - Shared current-limiting footer
     - 6 to 8 ns
     - no oscillation at tt
     - dropped
   * - 0.6/0.15 both (in the design)
     - 7.2 ns
     - 4.4 uA
     - power met (9.0 uW); dead time pending

The first cut kept the 0.6/0.15 core and missed the row at both slow
corners.

A second round worked on the cell behind the threshold inverter. These were
plain ngspice ring runs of the schematic at trim code 17 with four MIM units,
fed by the trim mirror and loaded by the sampler, with each cell's delay taken
from x crossing the switching level to the next phase falling and fitted at
200 and 400 nA (good to a few hundred ps). The ring current is the supply of
the ring and its mirror outputs at tt and 400 nA.

.. list-table::
   :header-rows: 1

   * - Cell
     - t_d at tt
     - t_d at ss_cold
     - Ring current at tt
     - Outcome
   * - 1.0/0.15 core, taper a (P 1.26, N 0.42), b (0.84/0.42), phi (2/1),
       feedback gated by b
     - 1.1 to 1.8 ns
     - 3.95 ns
     - 5.4 uA
     - power missed; y falls 1.15 ns and a rises 2.16 ns after x passes the
       switching level at ss_cold
   * - same, 1.5/0.15 core
     - not run
     - 3.55 ns
     - not run
     - slow corner still missed
   * - same, stage a with a 0.42/0.5 NMOS and a 2 um PMOS
     - not run
     - 4.6 ns
     - not run
     - more load on y, slower
   * - same, feedback PMOS 3 um wide
     - not run
     - 4.1 ns
     - not run
     - no gain, the feedback waits for b either way
   * - NMOS Schmitt core (stack 1.0, N3 0.42/2)
     - 3.0 ns
     - 1.1 ns
     - 2.6 uA in the core alone
     - tt too slow and too hungry
   * - NMOS Schmitt core (stack 0.6, N3 0.42/1 to 0.42/4, weak N1)
     - 2.4 to 5.7 ns
     - below 0 to 2.5 ns
     - 1.4 to 3.9 uA in the core
     - a weaker stack makes tt slower, a stronger one costs power
   * - Schmitt core with a parallel plain NMOS
     - 2.25 ns
     - 9.25 ns
     - 1.6 uA in the core
     - the plain path trips first at ss_cold
   * - 0.42/0.3 core PMOS with a reset PMOS on y
     - 2.2 ns
     - 11.2 ns
     - 0.44 uA in the core
     - dropped
   * - 0.6/0.15 core, taper a (P 1.0, N 0.42), b (0.84/0.6), phi (2/1),
       three MIM units, mirror outputs 0.86 wide (in the design)
     - 1.2 ns
     - 4.7 ns
     - 3.90 uA at code 12
     - power and the fast corners met; ss_cold missed

At ss_cold Vtn + |Vtp| is above the supply, so no inverter stage can have a
high trip there: the PMOS of stage a conducts only once y is below about
0.5 V, and the core carries tens of nA at its trip while y swings about 1 V.
A Schmitt core regenerates inside its NMOS stack and closes ss_cold, but at
tt its trip sits where the core PMOS is nearly off, so y creeps for about
10 ns and the standing current through N3 and N1 breaks the power row. The
row stays in signoff/pending with its figure.

The drawn ring is slower than its schematic
-------------------------------------------

The first drawing of the ring (``signoff run signoff/ccro.toml``, extracted
ring) gave dead times of 2.06 ns at tt, 3.42 ns at ss_hot and 7.77 ns at
ss_cold, against 1.60, 2.14 and 4.81 ns on the schematic. The cell's nodes
y, a and b carried 2.2, 2.2 and 3.3 fF of wiring, each phase about 14 fF
(mostly to vdda shields beside the phase tracks), and each x about 35 fF
(tracks between vssa shields), where the schematic had estimated 0.2 to
3 fF. A schematic run with the drawn loads added reproduced the slowdown,
and one with the phases at 5 fF and the cell nodes at 1 to 1.5 fF brought
ss_hot to 2.5 ns. The layout was drawn twice more: the x routes leave each
unit straight to a bus in a wide gap of the array (15.3 to 15.7 fF, couplings
under 0.5 fF), the phases are spaced rather than shielded (about 6 fF), and
the threshold inverter, taper and feedback device sit on either side of the
well edge with one gate tap a stage (y, a and b at 1.2, 1.2 and 1.7 fF).
``signoff sim`` of the ring on that drawing gives 2.71 ns at ss_hot and
5.94 ns at ss_cold.

A trip load on y
----------------

A third round tried a PMOS load on y (0.42/0.7 with its gate on vssa) that is
released by a, with a 0.84/0.15 core NMOS and a 0.42/0.3 core PMOS. The load
is in strong inversion at every corner, so at ss_cold it sets the trip where
the core NMOS carries real current. On the schematic (plain ngspice ring
runs, code 12, five currents) it gave 2.68 ns at ss_cold and 2.43 ns at
ss_hot at 3.98 uA of ring current at tt. With the drawn loads added it gave
3.88 ns at ss_cold and 2.79 ns at ss_hot, but the five cells differed by up
to 0.8 ns at tt and ff_hot, the period law's dead time fell to 0.72 of the
cells' at tt and below zero at ff_hot, and its residual rose to 520 to
690 ppm. The law bends because the release of the load by a acts at a
different point of each cycle as the current changes. The cell was not taken,
since the design is distortion-limited and the plain cell keeps the law
residual under 150 ppm at ss_cold.

A weakened feedback device does not show in the dead time
----------------------------------------------------------

The planted fault for the positive-feedback PMOS was meant to fail the
dead_time row. On the drawn ring (``signoff sim`` of the ring at ss_hot,
extracted) a feedback device of 0.42/0.5, 0.42/0.7 or 0.42/0.8 instead of
1/0.5 gave 2.68 ns against 2.71 ns, and 0.42/0.5 gave 1.43 ns at tt and
1.43 ns against 1.60 ns at ff_hot. The feedback PMOS is gated by b, so it
conducts only after b has fallen, and by then the path from x to the next
phase (y, a, b, phi) has switched. It keeps x at the rail for the rest of the
cycle and stops the threshold inverter's crossover, and neither shows in the
delay. At 0.42/2 (schematic, tt) the ring stopped toggling, which the ring
bench reports as a failed run rather than as a figure, and the layout script
cannot draw a feedback device longer than 0.8 um in its place.

Two more slips were tried on the drawn ring, each patched into both the
schematic and the layout script of a copy. At ss_cold, where the threshold
inverter's lag makes the feedback most useful, 0.42/0.8 gave 6.16 ns against
6.18 ns (law_ratio 0.958 against 0.956) and 2.63 uA of ring current against
2.67 uA. The NMOS of the second taper stage, which drives the feedback gate,
drawn 0.42 wide instead of 0.6, gave 2.75 ns against 2.71 ns at ss_hot. Neither
turns a passing corner into a failing one, so none of them is a planted fault.
A slip that does would have to sit on the path from x through y, a and b to
phi, rather than in the feedback device, so the feedback fault was dropped
and a slip of the threshold inverter is planted instead (below).

Latch flips from trapezoidal integration
----------------------------------------

In the channel runs at ss_hot and ff_hot the decimator set its error flag.
A sampler latch output changed state between clock edges, while its input and
clocks were steady, each time in the middle of a ring threshold snap. The same
deck run with more nodes saved flipped at other times, and with Gear
integration it did not flip at all over 258 us. It is a numerical artefact of
the trapezoidal rule, so every simulation now runs with ``method=gear`` (the
``[spice]`` options of ``signoff/gorcdc.toml``).

Trim windows inside the ring's start-up
---------------------------------------

The trim counted its 0 nA window from 4 us after en, while the ring and the
conveyor were still settling. A window now fails its bench when the mean
period of its second half differs from its first half by more than 0.2%. At
0 nA and code 17 (``signoff sim`` trim at tt, schematic) the period crept by
0.2 to 0.3% until about 25 us after en, because the conveyor recovers slowly
from the charge that the mirror's gate lines take when en switches them on.
Each code now runs two transients from the operating point, and the 0 nA
window started 24 us after en until the cause below was removed.

The mirror's gate lines upset the conveyor at en
------------------------------------------------

The trim's 0 nA window used to start 24 us after en, because until then the
ring period ran 0.2 to 0.3% short. Plain ngspice runs of the whole channel
(code 15, 0 nA, extracted ring) traced it to the trim mirror's output gate
lines. While en was low the selectors held them at vdda, and when en rose they
were switched onto the mirror gate. The fixed parts of the five outputs hold
about 2.4 pF of gate, so the mirror gate jumped from 0.97 V to 1.68 V at tt,
and only I_IN + I_B = 200 nA pulled it back. That step on the drain of the
conveyor's cascode lifted ``iin`` by about 2 mV, and the conveyor's loop took
some 25 us to bring it back. Meanwhile the 10 pF sensor discharged into the
mirror input, so the ring ran fast.

While en is low, the output gate lines are now parked about 0.3 V above the
mirror gate, at a level made inside the trim mirror from the same input
current. A 1/16 PMOS tap copies about 1/300 of it, an NMOS pair divides that
by 16, and a 24/1 PMOS diode carries the result. When en rises the lines move
by only 0.3 V. With en high, a line that the code leaves off is pulled to vdda
as before, so every code's gain is unchanged within 0.002% at the four corners
(trimlaw bench). At 0 nA the period is now within 0.06% of its final value
8 us after en at every corner, against 0.25 to 0.36% before. While en is low
the five outputs carry 1.0 to 1.8 nA in all (300 nA input), and the channel's
standby current rises by about 3 nA. The trim windows now start 10 us (0 nA)
and 6 us (200 nA) after the start of the run, which takes 30% off the CPU time
of each code's pair of runs. The ring also starts sooner: 4.5 us at tt and
5.5 us at ss_hot, against 7.0 to 8.6 us before. The ring bench had waited
9 us after en for the same reason; it now waits 5 us, and its figures at tt,
ss_cold and ff_hot moved by at most 0.01 ns (``signoff sim`` of the ring at
both settling times).

The decimator's data and valid never reached the bench
------------------------------------------------------

The channel bench gave the decimator's status and word outputs as two port
lists of the ``d_cosim`` instance. ngspice reads a third list as inouts, so
data and valid were never driven (the log said "mismatched XSPICE/co-simulator
output counts: 17/35"). All outputs now go in one list and are dumped to a
VCD file, which also drops 35 bridges back to analog from every run.

Scattered ring periods in the channel runs
------------------------------------------

The drift check of the trim windows failed at tt (code 0, 0 nA) and at ff_hot
(code 16, 200 nA). The ring period scattered from cycle to cycle by 0.3% at
tt with a 5 ns step limit, and by up to 0.5% at ff_hot with 2 ns, and two runs
of the same deck at ff_hot gave different scatter. Plain ngspice runs of the
saved decks showed that the scatter comes from the integration, not from the
circuit: with a 1 ns limit, or with ``trtol=3`` and a 3 ns limit, the periods
at ff_hot lie within 0.1 ns of a smooth settling curve, and repeated runs
agree exactly. Every simulation now runs with ``trtol=3`` (the ``[spice]``
options of both configurations), and the channel runs with a 3 ns limit, which
costs about what 2 ns did with the default ``trtol``. With ``reltol=1e-3`` a
channel run was a third faster, but its periods scattered too, so every run
keeps 1e-4.


The period law reads less dead time than the cells at ff_hot
------------------------------------------------------------

The law_agreement row misses at ff_hot: the period law gives 0.68 ns against
1.75 ns for the cells' fit (law_ratio 0.39; 0.93 to 0.97 at the other
corners). Its cause was traced on the ring bench at ff_hot (``signoff sim
signoff/gorcdc.toml ring --corner ff_hot``, extracted ring, commit df9063d) and
on plain ngspice reruns of the deck that run wrote, one with a 0.25 ns step
limit and one that also saves y, a and b of cell 0.

- The delay of a cell from x through the switching level (0.898 V) to the
  next phase falling is not constant and not 1/I: it rises with current: 1.07,
  1.09, 1.34, 1.37 and 1.37 ns at the five currents in cell 0. The fit t_d + dV C/I
  reads that as dV = -1.3 mV and extrapolates t_d to 1.75 ns, above every
  measured delay, with a residual of 98 ps. The 0.25 ns step limit moved the
  delays by 0.05 ns or less, so they are not an integration effect.
- The ramp takes less charge from the mirror at higher current: 100.10 fC at
  200 nA and 99.90 fC at 400 nA, from the release to the switching level.
  Split by x, the charge below 0.89 V is the same at every current to
  0.05 fC; the whole difference lies in the last 8 mV, 1.09 fC at 200 nA and
  0.91 fC at 400 nA. That is a ramp time of Q/I - 0.9 ns, which the period law
  takes as negative dead time, so its t_d falls to 0.68 ns.
- In those 8 mV the taper switches. b of the cell couples onto x through the
  gate-drain capacitance of the feedback PMOS and 0.21 fF of drawn wiring, and
  y through the threshold inverter and 0.18 fF of wiring. On a slow ramp b has
  fallen further by the time x reaches the level, so the mirror has delivered
  more of that coupled charge before the level; on a fast ramp b lags, less
  charge goes in before the level and more of the switching lies after it.
  With about 0.5 fF between b and x, the 0.18 fC difference is a difference
  of about 0.4 V in b at the level, which the saved waveforms show: when x
  reaches the level, b is at 1.23 V at 200 nA and at 1.63 V at 400 nA, and
  after it y takes 0.30 ns and 0.59 ns to reach vdd/2.

So time moves between the ramp and the cell's delay with the current, and
neither the per-cell form nor the period law holds it exactly. The period law
is the one that sets the distortion (its residual at ff_hot was 66 ppm in
that run, and is 115 ppm on the present ring bench), and
the per-cell figure that the dead_time row judges is the higher of the two
there. Why ff_hot shows the shift most is not found.

Three attempts cut the coupling of b onto x by shrinking the feedback PMOS,
whose gate-drain capacitance is most of it. Each size was patched into both
the schematic and the layout script of a copy and run with ``signoff sim
signoff/gorcdc.toml ring --corner ff_hot`` on the extracted ring (commit
f19f686 for the rest of the design):

.. list-table::
   :header-rows: 1

   * - Feedback PMOS
     - law_ratio
     - Worst cell
     - Law dead time
     - Law residual
     - Cell fit residual
   * - 1/0.5 (as drawn)
     - 0.453
     - 1.62 ns
     - 0.72 ns
     - 115 ppm
     - 134 ps
   * - 0.42/0.5
     - 0.564
     - 1.38 ns
     - 0.78 ns
     - 21 ppm
     - 26 ps
   * - 0.42/0.8
     - 0.400
     - 1.67 ns
     - 0.66 ns
     - 87 ppm
     - 65 ps
   * - 0.42/0.15
     - 4.22
     - 1.19 ns
     - 4.81 ns
     - 1,337 ppm
     - 42 ps

The narrower device moves the ratio the right way but not far enough, the
longer one adds gate area and takes it back, and the short one wrecks the law
(its residual reaches 1,337 ppm), which was not traced further but fits a
current into x that the mirror's output current does not include, such as the
off-state leakage of a short device at 85 C. 0.42/0.5 was also run at the
other corners (drawn 1/0.5 in brackets: at tt and ss_hot from the CI of
deb94ef, at ss_cold from the nominal run of doc/mismatch.rst): tt
1.55 ns (1.46), law_ratio 0.952 (0.966), law residual 102 ppm (66); ss_hot
2.68 ns (2.71), 0.926 (0.93), 36 ppm (42); ss_cold 6.14 ns (6.18), 0.956
(0.956), 157 ppm (170). It was not taken: the row still misses at ff_hot, and
at tt both the dead time and the law residual get worse. DRC and LVS of the
0.42/0.5 layout passed (``signoff run signoff/ccro.toml --only drc,lvs`` on
the copy). What is left is the wiring between b, y and x (about 0.4 fF) and
the threshold inverter's own gate-drain capacitance. A fourth attempt added a
neutralising capacitance from a, which rises as b falls, onto x: an NMOS of
0.42/0.15 with its source and drain on x and its gate on a, once or twice in
every cell. It was a study of the schematic (``signoff sim ... ring --corner
ff_hot --schematic``), which reads law_ratio 0.479 as it stands; one device
gave 0.441 and two gave 0.468, so it was not taken either. A layout change to
the b and y wiring has not been tried. The row stays in signoff/pending with
this analysis.

The spare cell's switching level
--------------------------------

The ring bench first took one switching level for all five cells from a DC
sweep of x in a spare ring held in its preset state. Two things went wrong
with it (doc/crossings.rst, doc/mismatch.rst):

- At ff with 1.98 V and -40 C, and in two ss_cold mismatch samples, the sweep
  fell back to gmin and source stepping at every one of its 4,000 points and
  had not ended after 50 to 75 minutes. Why the operating points needed
  stepping there was not traced; the bench no longer has that sweep.
- Under mismatch the spare cell's devices carry their own mismatch. A ring
  cell whose own level lies below the spare cell's has already switched when
  its x reaches that level, x is then on the feedback's fast rise, and only the
  last 0.7 to 1 ns of the delay was counted: cells read 0.70 to 0.97 ns in 6 of
  12 ss_cold samples.

Fix: the spare ring is gone. Before the ring runs, every x of the ring is tied
to one slow ramp (0.06 mV/ns) and each cell's b is read as it falls, so each
cell has its own level; the ties are set to 1 POhm with ``alter`` for the
ring runs. With ties of 1 Ohm, b chattered over 0.8 mV as it switched (it fell
two or three times at tt): as each cell flips, the next cell's discharge
switch turns on and pulls its x down by about 0.2 mV through the tie, so the
cells pushed each other back across their levels. The ties are 1 mOhm.
At tt (``signoff sim signoff/gorcdc.toml ring --corner tt``, extracted ring)
every cell reads 0.8330 V and the dead time 1.46 ns; over 30 ss_cold samples
the cells read 4.16 to 10.21 ns and law_ratio 0.955 to 0.961 (doc/mismatch.rst),
and the run at ff_cold_1v98_phigh ended in about 10 minutes.

The model ran 31% fast on the ring bench's current
--------------------------------------------------

The first model bench at tt (``signoff sim signoff/gorcdc.toml model``, ring
extracted) stopped because the model ran 5.2 steps a clock at 200 nA and
code 15, and the first spectrum run at ss_hot trimmed the model to code 4
where the transistors take 19. The model took the cell current as the trim
mirror's DC run gives it (alpha of 1.368 at code 15 and tt, outputs held at
0.5 V), while the ring bench fits Q against the current that it measures
between each mirror output and its x. That current leaves out the charge that
the mirror's own output drains and the wire to the ring take on every ramp,
so on the ring bench at 400 nA a cell carries about 550 nA while x is held
low and 400 to 430 nA into x during the ramp. Fix: the model's Q is the law's
Q scaled by the ratio of the mirror's DC current to the measured current at
the ring bench's five currents (1.31 at tt and 1.33 at ff_hot, the same within
0.0004 at all five). t_d does not change with the scale of the current.

The model read 1.8% fast against the whole channel
--------------------------------------------------

With Q scaled, the model still ran 1.77% fast at tt at every one of the five
currents. The channel top adds an estimated 3 fF of wire on each x (the mirror
outputs running to the ring) and on each phase, and the ring bench had
neither, so its Q was short by about 2.5 fC. The ring bench now carries the
same wire loads, on the mirror side of its ammeters, and the model agrees with
the channel within 0.04% at tt and ff_hot. The ring bench's own figures moved
with it: 1.50 ns at tt against 1.46 ns before, and a law_ratio of 0.966.

The planted slip on the threshold path
--------------------------------------

The planted circuit fault must fail the dead_time row at a corner where it
passes and the sfdr row at ss_hot, which needs the law's t_d there to pass
about 5 ns. The layout script leaves room for a threshold inverter of at most
0.35 um length between the discharge switch and the first taper stage. Three
slips were tried at ss_hot on a copy with both views patched (DRC and LVS
clean, ``signoff sim`` of the ring, extracted): the threshold inverter at
0.6/0.35 gave 5.40 ns for the worst cell and 5.03 ns for the law, which puts
the law's HD2 near -52 dB, too close to the row; the first taper stage with
its sizes swapped (N 1/0.15, P 0.42/0.15) gave 2.92 ns; the threshold inverter
at 0.42/0.35 gave 5.84 ns and 5.50 ns. The last is tests/faults/weak_threshold_inverter.patch:
on the spectrum bench at ss_hot it gives sfdr_db 49.77 (sndr_db 49.52)
against 52.

signoff judges a planted fault on a whole row, and a row that already misses
somewhere can catch nothing, so the slip could not be aimed at the locked
dead_time and sfdr rows while they miss at ss_cold (CI of 5206592). It is
judged on two rows of our own with the same limits at ss_hot, where the design
meets them. Aimed at tt, ss_hot and ff_hot together (CI of 1d0897b), the
slip failed the row at ss_hot (5.91 ns), but at tt and ff_hot the weak
inverter let b chatter across 0.9 V in the level run, so the ring bench stopped
with no figure there, and a stopped run is no catch.

The trim counted a third code in most parts
-------------------------------------------

In the CI of a27fc98 the production trim counted four codes in nine of its
twelve runs (four channel corners, eight mismatch samples). The neighbour of
the computed code was chosen from the mirror's design law, which leaves out
the ring's dead time. With the dead time the span grows a little slower than
the cell current, so the computed code fell short of the target in most parts
while the design law put it above, the neighbour was taken below, and a third
code had to be counted above to bracket the target. Each code costs a 26.5 us
run at 0 nA and a 14.5 us run at 200 nA. The trim now takes the side of the
target from the computed code's own count and counts one code at a time
until two counted codes bracket it (``gorcdc.trim.search``), and the model's
trim does the same. At tt the channel bench counts codes 0, 15 and 16 and
keeps 15, and mismatch samples 1 and 2 keep 17 and 16, as before, with the
same spans (``signoff sim`` runs of bd89ab6, ring extracted).

The first MSB step falls below zero at ss_hot
---------------------------------------------

The trim law's step from code 7 to code 8 is -0.115% at ss_hot (trimlaw
bench, schematic mirror, every CI up to cafa20b), so the law is not monotonic
there, while the same step is 1.67% at ss_cold. The MSB segments are not the
cause: their share of the fixed output moves by 2% over the four corners. The
LSB units are. Each is one 8 um device whose length (5.6, 3.0 and 1.7 um) sets
its share of the diode, and a long device tracks the 48/1 diode poorly: the
first unit's share is 0.0165 of the diode at ss_cold and 0.0192 at ss_hot, 16%
apart. Taking the three units out of the diode raises the gain by 15.0% from
code 0 to code 7 at ss_hot against 13.2% at ss_cold, and the first segment,
which stays near 15% at every corner, adds less than that.

Three attempts, each screened by the trimlaw bench at the four corners
(``signoff sim`` DC runs of the mirror alone), on the tree of cafa20b:

1. Each unit as a series stack of 7.5/1 devices (8, 4 and 2 of them), which
   share the diode's length. The shares now fell with temperature instead of
   rising (0.0260 at ss_cold, 0.0223 at ss_hot, 14% apart) and came out 40%
   too large.
2. Stacks of longer devices, five 9/1.8, three 9.6/1.6 and two 11.4/1.4,
   between the two. The shares moved by 6% at most over the corners, but were
   8% large, so the LSB steps reached 2.2% and the first MSB step was 0.1% at
   tt and -0.13% at ss_hot.
3. The same stacks narrowed to 8.1, 8.77 and 10.5 um, and the first output
   segment widened from 7.54 to 7.9 um to restore its step. This met the row:
   every step lay between 1.42% (ss_hot) and 2.23% (ff_hot), 1.98% at tt at
   most, with a range of 1.764 to 1.772, and at the six crossings between 1.43
   and 2.43%. But the front-end bench, which runs the mirror at code 16 with
   all three units in the diode, read the mirror's compression as
   -0.0246 per uA against -0.0109 with the long units, and through the model
   the spectrum bench then gave sfdr_db 51.89 at ss_hot (code 19, one unit in
   the diode) against the 52 dB row, and sndr_db 53.85 at tt against 56.71
   (``signoff sim`` runs at tt and ss_hot).

None was taken, and the row stays pending. Why the stacks' share moves with
the current was not looked into. A unit that tracks the diode both over the
corners and over the current may need the diode itself built from the same
stacks.
