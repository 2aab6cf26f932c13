Mismatch at ss_cold
===================

30 fixed-seed mismatch samples of the trim and ring benches at ss_cold (ss,
1.62 V, -40 C, passives high), outside CI. The circuits and benches are those
of commit df9063d for the trim bench and of commit f7138cd for the ring
bench, and the runs were made on 2026-12-22. The ring is the extracted
layout, the conveyor, trim mirror and sampler are schematics.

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

Ring bench: complete
--------------------

::

    signoff sim signoff/gorcdc.toml ring --corner ss_cold --samples 30 -j 6 \
      --out build/mismatch/ring.run

(the ring step of ``make mismatch``, on six cores) on the ring bench of commit
f7138cd, which reads each cell's own switching level in the ring from a slow
ramp (doc/design_notes.rst, "The spare cell's switching level"). The nominal
run and all 30 samples finished in 20.6 minutes of wall time on 2026-12-22,
none stalled, and signoff ended with exit 1 because dead_time misses at
ss_cold (log ``build/mismatch/ring.log``). The per-cell figures below are read
from each sample's ``post.log``.

.. list-table:: 30 samples and the nominal run
   :header-rows: 1

   * - Figure
     - Nominal
     - 30 samples: lowest to highest
     - Mean
     - Sigma
   * - Dead time, worst cell (dead_time row, at most 3 ns)
     - 6.18 ns
     - 6.11 to 10.21 ns, all missed
     - 7.96 ns
     - 1.02 ns
   * - Dead time, every cell (150 cells)
     - 6.17 to 6.18 ns
     - 4.16 to 10.21 ns
     - 6.44 ns
     - 1.15 ns
   * - Switching level, every cell
     - 0.7365 V
     - 0.681 to 0.810 V
     - 0.737 V
     - 20.8 mV
   * - Dead time of the period law
     - 5.90 ns
     - 5.20 to 7.29 ns
     - 6.16 ns
     - 0.51 ns
   * - law_ratio (law_agreement row, 0.9 to 1.1)
     - 0.956
     - 0.955 to 0.961, all met
     - 0.958
     - 0.001
   * - Cell fit residual, worst cell
     - 44 ps
     - 46 to 104 ps
     - 67 ps
     - 15 ps
   * - Law residual
     - 170 ppm
     - 148 to 242 ppm
     - 186 ppm
     - 22 ppm
   * - Switching offset
     - 3.23 mV
     - 2.97 to 4.10 mV
     - 3.43 mV
     - 0.32 mV

.. list-table:: per run: switching level and dead time of each cell, the period law's dead time
   :header-rows: 1

   * - Run
     - Levels, cells 0 to 4 (V)
     - Dead time, cells 0 to 4 (ns)
     - Law (ns)
   * - nominal
     - 0.7365 0.7365 0.7365 0.7365 0.7365
     - 6.18 6.18 6.17 6.17 6.17
     - 5.90
   * - 1
     - 0.7103 0.7411 0.7315 0.7363 0.7362
     - 6.27 5.37 7.09 7.88 6.52
     - 6.34
   * - 2
     - 0.7236 0.7380 0.7449 0.7374 0.7482
     - 8.42 6.24 7.15 6.10 5.15
     - 6.33
   * - 3
     - 0.7252 0.7525 0.7417 0.7293 0.7383
     - 5.32 6.71 6.12 5.49 5.81
     - 5.64
   * - 4
     - 0.7094 0.7304 0.7430 0.7533 0.7427
     - 6.58 8.09 6.59 6.58 6.97
     - 6.65
   * - 5
     - 0.7194 0.7211 0.7523 0.8103 0.7483
     - 5.66 5.71 6.39 9.55 6.61
     - 6.49
   * - 6
     - 0.7215 0.7065 0.7327 0.7564 0.7173
     - 5.20 4.58 5.70 8.12 5.96
     - 5.66
   * - 7
     - 0.7138 0.6807 0.7270 0.7221 0.7424
     - 6.09 4.16 5.49 6.11 5.98
     - 5.35
   * - 8
     - 0.7400 0.7330 0.7097 0.7289 0.7567
     - 6.11 6.89 5.13 5.69 6.77
     - 5.85
   * - 9
     - 0.7341 0.7257 0.7323 0.7662 0.7134
     - 6.57 5.73 5.95 5.10 5.54
     - 5.53
   * - 10
     - 0.7652 0.7647 0.7350 0.7176 0.7567
     - 6.56 6.36 7.60 4.89 6.96
     - 6.20
   * - 11
     - 0.7283 0.7797 0.7268 0.7361 0.7342
     - 7.14 7.21 7.10 7.34 4.52
     - 6.37
   * - 12
     - 0.7389 0.7617 0.7287 0.7005 0.7398
     - 6.33 6.37 4.24 4.93 8.63
     - 5.85
   * - 13
     - 0.7345 0.7509 0.7392 0.7723 0.7560
     - 7.15 8.21 7.19 8.13 7.39
     - 7.29
   * - 14
     - 0.7477 0.7196 0.7334 0.7759 0.7671
     - 6.82 5.74 5.90 6.95 10.21
     - 6.82
   * - 15
     - 0.7522 0.7112 0.7328 0.7572 0.7285
     - 7.92 5.84 5.17 8.37 6.69
     - 6.52
   * - 16
     - 0.7377 0.7353 0.7508 0.7276 0.7393
     - 5.54 6.24 7.27 4.81 6.10
     - 5.73
   * - 17
     - 0.7195 0.7176 0.7042 0.7175 0.7490
     - 5.57 5.85 6.35 6.98 5.46
     - 5.79
   * - 18
     - 0.7385 0.7624 0.7688 0.7120 0.7034
     - 6.59 9.83 6.66 5.24 5.72
     - 6.54
   * - 19
     - 0.7566 0.7489 0.7032 0.7455 0.6956
     - 6.82 8.58 5.23 6.71 4.63
     - 6.12
   * - 20
     - 0.6988 0.7745 0.7423 0.7412 0.7328
     - 5.04 9.19 6.33 6.12 5.97
     - 6.26
   * - 21
     - 0.7308 0.7026 0.7210 0.7402 0.7327
     - 7.52 5.66 5.66 6.06 4.82
     - 5.70
   * - 22
     - 0.7746 0.7280 0.7271 0.7356 0.7937
     - 8.39 5.81 6.85 6.78 8.77
     - 7.01
   * - 23
     - 0.7532 0.7189 0.7090 0.7416 0.7084
     - 6.88 5.94 6.38 6.19 4.70
     - 5.75
   * - 24
     - 0.7354 0.7441 0.7194 0.7212 0.7158
     - 5.39 7.02 4.80 4.92 5.00
     - 5.20
   * - 25
     - 0.7074 0.7154 0.7346 0.7639 0.7585
     - 6.49 5.89 5.77 8.18 6.64
     - 6.31
   * - 26
     - 0.7235 0.7410 0.7468 0.7243 0.7413
     - 4.47 5.54 6.96 7.00 5.35
     - 5.62
   * - 27
     - 0.7678 0.7330 0.7581 0.7531 0.7463
     - 6.89 6.43 6.88 7.73 7.48
     - 6.78
   * - 28
     - 0.7840 0.7762 0.7115 0.7182 0.7501
     - 6.64 9.47 5.14 6.28 6.90
     - 6.60
   * - 29
     - 0.7405 0.7366 0.7513 0.7681 0.7097
     - 6.53 5.59 6.69 7.87 6.23
     - 6.29
   * - 30
     - 0.7304 0.7442 0.7364 0.7330 0.7573
     - 6.83 5.63 6.51 5.94 7.93
     - 6.30

Every sample misses the dead_time row, as the nominal ss_cold corner does.
Mismatch moves the worst cell from 6.18 ns to a mean of 7.96 ns, and to
10.21 ns in sample 14. A cell's dead time follows its own switching level
(correlation 0.64 over the 150 cells, about 35 ps a millivolt, from a
straight-line fit); which devices of the cell carry that link was not traced.
The law's dead time, which averages the five cells, spreads far less (5.20 to
7.29 ns), and
law_ratio stays between 0.955 and 0.961, so the five-current fit of each cell
and the period law agree under mismatch. Samples 1 to 4 read the same figures
as a four-sample run made before this one with the same bench, to the last
printed digit.

An earlier run of this bench, with one switching level for all five cells
taken from a DC sweep of a spare ring (commit e185996), was stopped after 12 of
30 samples: two samples stalled in that sweep for over 50 minutes, and in 6 of
the 12 a cell read 0.70 to 0.97 ns because the spare cell's level lay above the
cell's own. That is why the bench now takes each cell's own level
(doc/design_notes.rst).
