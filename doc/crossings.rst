Crossings
=========

The four corners of ``signoff/gorcdc.toml`` pair slow transistors with high
passives and fast transistors with low passives. The specification's ranges
(1.62 to 1.98 V, -40 to 85 C, passives low and high) also allow the six
crossings below, which ``sweeps/crossings.toml`` defines on top of the same
configuration. Each block's shortest bench ran once at each, outside CI, by

::

    make -j4 crossings

which runs ``signoff sim sweeps/crossings.toml BENCH --corner CROSSING
--samples 0 -j 1`` for each bench and crossing in its own run folder
(``build/crossings/BENCH.CROSSING.run``, log beside it). The circuits and
benches are those of commit df9063d; the run was made on 2026-12-22 with the
``crossings`` target of the commit that adds this record, which changes only
how the jobs are split. The ring is the extracted layout in every bench; the
conveyor, trim mirror and sampler are schematics. Nothing is mended after
these runs, so every figure here is from that one run.

.. list-table:: Crossings
   :header-rows: 1

   * - Name
     - Process
     - Supply
     - Temperature
     - Passives
   * - ss_cold_1v62_plow
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_hot_1v62_plow
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ff_hot_1v62_phigh
     - ff
     - 1.62 V
     - 85 C
     - high
   * - ss_cold_1v98_phigh
     - ss
     - 1.98 V
     - -40 C
     - high
   * - ff_cold_1v98_phigh
     - ff
     - 1.98 V
     - -40 C
     - high
   * - ss_hot_1v98_plow
     - ss
     - 1.98 V
     - 85 C
     - low

Trim
----

The trim bench runs at every crossing, since the crossings of passives against
transistors are where the trim range is tested. The production trim converged
at all six and every span is inside 392 to 408 kHz. The codes run from 6 to
23, so the range of 0 to 31 holds every crossing with 6 codes to spare below
and 8 above. The trim_code_centred row (8 to 23) is our own row for tt; it is
evaluated at every corner a bench runs at, so the two crossings at code 6 end
with exit status 1 from that row alone.

.. list-table:: trim bench (DC law, then the production trim on the whole channel)
   :header-rows: 1

   * - Crossing
     - Untrimmed span (code 0)
     - Code
     - Span after trim
     - Converged
     - Law range
     - Largest / smallest step
   * - ss_cold_1v62_plow
     - 362.3 kHz
     - 6
     - 401.8 kHz
     - 1
     - 1.756
     - 2.52 / 1.62%
   * - ff_hot_1v62_plow
     - 354.9 kHz
     - 6
     - 397.4 kHz
     - 1
     - 1.775
     - 2.06 / 0.66%
   * - ff_hot_1v62_phigh
     - 294.8 kHz
     - 17
     - 399.7 kHz
     - 1
     - 1.775
     - 2.06 / 0.66%
   * - ss_cold_1v98_phigh
     - 264.4 kHz
     - 23
     - 399.4 kHz
     - 1
     - 1.755
     - 2.53 / 1.62%
   * - ff_cold_1v98_phigh
     - 274.7 kHz
     - 21
     - 401.7 kHz
     - 1
     - 1.756
     - 3.28 / 1.55%
   * - ss_hot_1v98_plow
     - 301.9 kHz
     - 16
     - 400.5 kHz
     - 1
     - 1.774
     - 2.20 / -0.11%

Two findings stand in signoff/pending under trim-law-steps: the largest step
reaches 3.28% at ff_cold_1v98_phigh against the plan's 2.0%, and at
ss_hot_1v98_plow one step of the law is -0.11%, so the law is not monotonic
there. The trim still converges at both, because it compares the computed
code with its neighbour on the whole channel.

Ring
----

The ring bench runs at code 15 with 200 to 400 nA into the trim mirror, so its
frequencies differ from the trimmed channel's.

.. list-table:: ring bench (extracted ring, code 15)
   :header-rows: 1

   * - Crossing
     - Dead time, worst cell
     - Law's dead time
     - law_ratio
     - Law residual
     - Switching level
     - Ring total at 400 nA
   * - ss_cold_1v62_plow
     - 5.90 ns, missed
     - 5.61 ns
     - 0.954
     - 210 ppm
     - 0.736 V
     - 2.73 uA
   * - ff_hot_1v62_plow
     - 1.30 ns
     - 1.03 ns
     - 0.804, missed
     - 77 ppm
     - 0.783 V
     - 5.74 uA
   * - ff_hot_1v62_phigh
     - 1.44 ns
     - 1.12 ns
     - 0.784, missed
     - 46 ppm
     - 0.783 V
     - 5.67 uA
   * - ss_cold_1v98_phigh
     - 1.85 ns
     - 1.76 ns
     - 0.954
     - 79 ppm
     - 0.878 V
     - 3.62 uA
   * - ff_cold_1v98_phigh (rerun, see below)
     - 1.63 ns
     - 0.59 ns
     - 0.366, missed
     - 33 ppm
     - 0.869 V
     - 6.57 uA
   * - ss_hot_1v98_plow
     - 1.43 ns
     - 1.35 ns
     - 0.945
     - 92 ppm
     - 0.910 V
     - 5.66 uA

At ff_cold_1v98_phigh the first ring run gave no figure: the DC sweep of the
spare cell fell back to gmin and source stepping at each of its points and had
not ended after 75 minutes (a ring run otherwise takes about 9), so it was
stopped. The same stall met two ss_cold mismatch samples (doc/mismatch.rst).
The ring bench of the commit that follows e185996 reads each cell's switching
level from a slow ramp in the ring itself and has no DC sweep
(doc/design_notes.rst); the figures in the table's row for this crossing come
from its run, ``signoff sim sweeps/crossings.toml ring --corner
ff_cold_1v98_phigh --samples 0 -j 1`` (extracted ring), which ended in about
10 minutes. The dead time is met there, but the law agreement misses at 0.366
(law 0.59 ns against a mean cell dead time of 1.60 ns), the same disagreement
as at ff_hot, and it joins that row in signoff/pending.

The dead time misses at ss_cold_1v62_plow (5.90 ns, against 6.19 ns at the
ss_cold corner with passives high), where Vtn + |Vtp| is above the supply; that
is the dead_time row already in signoff/pending, with its attempts in
doc/design_notes.rst. At ss and -40 C with 1.98 V the cell meets it with
1.85 ns, so the miss is the supply, not the temperature alone.

The period law agrees with the cells within 10% except at ff and 85 C, where
it reads 0.80 and 0.78 at 1.62 V and 0.39 at the ff_hot corner (1.98 V). That
is the law_agreement row in signoff/pending; doc/design_notes.rst ("The period
law reads less dead time than the cells at ff_hot") traces it to the taper's
charge coupled onto x in the last millivolts before the switching level.

Channel
-------

The whole channel (production trim, then the decimator RTL in ngspice through
Icarus on a 0 to 200 nA step) converts at every crossing, and no run raised the
error flag.

.. list-table:: channel bench
   :header-rows: 1

   * - Crossing
     - Code
     - Steps at 0 / 200 nA
     - step_error_pct
     - First valid word against expected
   * - ss_cold_1v62_plow
     - 6
     - 200 / 401
     - 0.5%
     - +0.12%
   * - ff_hot_1v62_plow
     - 6
     - 198 / 396
     - 1.0%
     - +0.06%
   * - ff_hot_1v62_phigh
     - 17
     - 200 / 399
     - 0.5%
     - +0.09%
   * - ss_cold_1v98_phigh
     - 23
     - 197 / 395
     - 1.0%
     - +0.17%
   * - ff_cold_1v98_phigh
     - 21
     - 199 / 399
     - 0.0%
     - -0.02%
   * - ss_hot_1v98_plow
     - 16
     - 199 / 399
     - 0.0%
     - +0.03%

Start-up, loop and front end
----------------------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Start after en, 1 / 20 pF
     - Cold start, 20 pF
     - Phase margin, 20 / 5 / 1 pF
     - V_IN at 200 nA
     - Mirror compression, 400 / 200 nA
   * - ss_cold_1v62_plow
     - 7.46 / 10.02 us
     - 58.1 us
     - 73.4 / 84.0 / 87.1 deg
     - 336 mV
     - 0.21%
   * - ff_hot_1v62_plow
     - 6.41 / 7.25 us
     - 74.8 us
     - 67.6 / 82.3 / 86.9 deg
     - 314 mV
     - 0.28%
   * - ff_hot_1v62_phigh
     - 6.50 / 7.51 us
     - 75.5 us
     - 71.7 / 84.0 / 87.6 deg
     - 314 mV
     - 0.28%
   * - ss_cold_1v98_phigh
     - 8.43 / 10.21 us
     - 59.3 us
     - 76.2 / 85.2 / 87.8 deg
     - 339 mV
     - 0.24%
   * - ff_cold_1v98_phigh
     - 8.07 / 9.77 us
     - 55.3 us
     - 74.9 / 84.8 / 87.7 deg
     - 394 mV
     - 0.25%
   * - ss_hot_1v98_plow
     - 6.51 / 7.51 us
     - 75.4 us
     - 68.5 / 82.6 / 86.9 deg
     - 299 mV
     - 0.24%

Start-up is within 20 us and the loop's phase margin above 45 deg at every
crossing. The cold start (iref and en together) has no limit and is printed as
in the corner runs (38 to 81 us there). The conveyor's gain error is -0.002 to
-0.003% at every crossing. The front end's DC figures are the same at the two
ff_hot_1v62 crossings, which differ only in their passives.
