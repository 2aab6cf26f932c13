Mismatch at ss_cold
===================

30 fixed-seed mismatch samples of the trim and ring benches at ss_cold (ss,
1.62 V, -40 C, passives high), outside CI. The circuits and benches are those
of commit df9063d; the runs were made on 2026-12-22. The ring is the
extracted layout, the conveyor, trim mirror and sampler are schematics.

Trim bench: complete
--------------------

::

    make mismatch MISMATCH_CORES=4

whose trim step is ``signoff sim signoff/gorcdc.toml trim --corner ss_cold
--samples 30 -j 2``. All 30 samples and the nominal run finished (log
``build/mismatch/trim.log``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - 30 samples: lowest to highest
     - Mean
     - Sigma
   * - Span after trim (span_mismatch row, 392 to 408 kHz)
     - 401.34 kHz
     - 396.59 to 403.35 kHz, all met
     - 399.63 kHz
     - 1.93 kHz
   * - Trim converges
     - 1
     - 1 in every sample
     -
     -
   * - Code found
     - 16
     - 13 to 18
     - 15.7
     - 1.2
   * - Untrimmed span, code 0
     - 302.5 kHz
     - 291.0 to 318.6 kHz
     - 303.5 kHz
     - 6.5 kHz
   * - Law range
     - 1.756
     - 1.704 to 1.782
     - 1.753
     - 0.016
   * - Largest law step
     - 2.52%
     - 2.02 to 4.35%
     - 2.99%
     - 0.64%
   * - Smallest law step
     - 1.62%
     - -0.59 to 1.63%
     - 1.17%
     - 0.56%

Every sample trims into the span, with codes well inside 0 to 31. The law's
steps spread with mismatch: the largest step exceeds the plan's 2.0% in most
samples (up to 4.35%), and one sample has a step of -0.59%, a non-monotonic
law. The production trim compares the computed code with its neighbour on the
whole channel, so it still lands in the span. Both stand in signoff/pending
under trim-law-steps.

Ring bench: 12 of 30 samples, stopped
-------------------------------------

::

    signoff sim signoff/gorcdc.toml ring --corner ss_cold --samples 30 -j 3

(the ring step of ``make mismatch``, started by hand on three cores into
``build/mismatch/ring-early.run`` while the trim step ran). The run was
stopped after 1 h 25 min, with the nominal run and samples 1 to 5 and 8 to 14
finished. Samples 6 and 7 had run for more than 50 minutes each in the DC
sweep of the spare cell, where ngspice fell back to gmin and source stepping
at each point of the 4,000-point sweep; a ring run otherwise takes about
9 minutes. Samples 15 to 30 never started. signoff prints its summary only
when every sample has ended, so the figures below are read from each finished
sample's ``post.log``.

.. list-table:: per finished run: dead time of each cell, the period law's dead time, law_ratio
   :header-rows: 1

   * - Run
     - Cells 0 to 4 (ns)
     - Law (ns)
     - law_ratio
     - Law residual
   * - nominal
     - 6.19 6.18 6.17 6.18 6.17
     - 5.90
     - 0.955
     - 146 ppm
   * - 1
     - 0.83 5.34 7.22 7.83 6.45
     - 6.60
     - 1.192
     - 224 ppm
   * - 2
     - 0.70 0.73 0.85 0.71 0.83
     - 7.72
     - 10.12
     - 247 ppm
   * - 3
     - 5.34 6.61 6.08 5.51 5.79
     - 5.66
     - 0.964
     - 142 ppm
   * - 4
     - 0.74 1.05 6.48 6.55 6.26
     - 7.55
     - 1.789
     - 261 ppm
   * - 5
     - 5.67 5.72 6.32 9.36 6.55
     - 6.51
     - 0.968
     - 182 ppm
   * - 8
     - 6.04 7.32 0.81 1.58 6.77
     - 6.43
     - 1.426
     - 323 ppm
   * - 9
     - 4.24 0.97 3.30 5.13 0.81
     - 6.44
     - 2.227
     - 330 ppm
   * - 10
     - 6.55 6.36 7.47 0.84 6.97
     - 6.40
     - 1.136
     - 209 ppm
   * - 11
     - 7.13 7.07 7.08 7.34 4.55
     - 6.37
     - 0.961
     - 203 ppm
   * - 12
     - 6.31 6.26 4.27 1.80 8.53
     - 6.12
     - 1.126
     - 362 ppm
   * - 13
     - 6.81 8.21 7.08 8.03 7.38
     - 7.30
     - 0.972
     - 231 ppm
   * - 14
     - 6.79 5.68 5.92 6.84 10.00
     - 6.84
     - 0.970
     - 191 ppm

The period law's dead time spreads from 5.66 to 7.72 ns over the 12 samples
(5.90 ns nominal), every one above the 3 ns limit, as the nominal ss_cold
corner is. The per-cell figures do not hold under mismatch: cells read 0.70 to
0.97 ns in 6 of the 12 samples, far below every law figure, and the worst
cell's fit residual reaches 786 ps. The delay of each cell starts where its x
crosses the switching level of the spare cell, whose devices carry their own
mismatch; a cell whose own trip point lies below that level has already
switched, and its x is on the fast rise of the feedback when it crosses the
level, so only the last part of the delay is counted. The rerun below, with
each cell's own level, confirms it.

Ring bench with each cell's own switching level: nominal and samples 1 to 4
----------------------------------------------------------------------------

::

    signoff sim signoff/gorcdc.toml ring --corner ss_cold --samples 4 -j 4

on the ring bench of the commit that follows e185996. The bench no longer has
a spare ring: before the ring runs, every x is tied through 1 mOhm to one slow
ramp and each cell's b is read as it falls, so each level carries that cell's
own mismatch (doc/design_notes.rst, "The spare cell's switching level"). The
five runs took about 10 minutes each, and none stalled. The samples are taken to be
samples 1 to 4 above: the seeds are fixed, and sample 3, which read no short
cell in either run, reads within 0.1 ns of its earlier figures in every cell.
How signoff draws its seeds was not read.

.. list-table:: per run: switching level of each cell, dead time of each cell, the period law's dead time, law_ratio
   :header-rows: 1

   * - Run
     - Levels, cells 0 to 4 (V)
     - Dead time, cells 0 to 4 (ns)
     - Law (ns)
     - law_ratio
     - Cell fit residual
   * - nominal
     - 0.7365 in every cell
     - 6.18 6.18 6.17 6.17 6.17
     - 5.90
     - 0.956
     - 44 ps
   * - 1
     - 0.7103 0.7411 0.7315 0.7363 0.7362
     - 6.27 5.37 7.09 7.88 6.52
     - 6.34
     - 0.957
     - 67 ps
   * - 2
     - 0.7236 0.7380 0.7449 0.7374 0.7482
     - 8.42 6.24 7.15 6.10 5.15
     - 6.33
     - 0.957
     - 74 ps
   * - 3
     - 0.7252 0.7525 0.7417 0.7293 0.7383
     - 5.32 6.71 6.12 5.49 5.81
     - 5.64
     - 0.957
     - 46 ps
   * - 4
     - 0.7094 0.7304 0.7430 0.7533 0.7427
     - 6.58 8.09 6.59 6.58 6.97
     - 6.65
     - 0.956
     - 67 ps

With each cell's own level, no cell reads below 5.15 ns. law_ratio lies between
0.956 and 0.957 in every run, where it spread from 0.96 to 10.1 with the spare
cell's level, and the cell fit residuals are 46 to 74 ps, against up to 786 ps.
The cells' levels spread by 8 to 10 mV (sigma over the five runs). The worst
cell reads 6.71 to 8.42 ns, against 6.18 ns nominal, so mismatch adds up to
2.2 ns to the worst cell at ss_cold. The dead_time row, judged at the nominal
corner, misses there either way. Samples 5 to 30 were not rerun with this
bench; the 30-sample ring run stays in signoff/pending (mismatch).
