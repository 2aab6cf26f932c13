# CI time

The whole `.ci/run` must take at most 180 minutes of CPU and 35 minutes of wall
time on 8 cores, because a later machine may have 2 cores and CI stops at 120
minutes. It is measured in a clean clone beside the working one, with an empty
HOME and nothing else running:

    git clone -q . ../ci-clone && cd ../ci-clone
    HOME=$(mktemp -d) CI=true /usr/bin/time -v bash .ci/run

| Commit | Exit | CPU (user + system) | Wall | What changed |
|---|---|---|---|---|
| a27fc98 | 0 | 210.8 min | 32.5 min | before the changes below |
| bd89ab6 | 0 | 137.7 min (8,190 + 71 s) | 22.1 min | the trim's search from its own counts, KLU for every transient, shorter start-up records |
| 297a5c0 | 0 | 130.7 min (7,776 + 68 s) | 21.4 min | documents only |
| 55d4630 | 0 | 152.1 min (9,047 + 81 s) | 24.1 min | one reader for echoed figures, no change to any deck |
| cafa20b | 0 | 121.9 min (7,246 + 70 s) | 19.5 min | decimator bench and flow bench added, channel enabled through the decimator's synchroniser |
| 006dcc5 | 0 | 164.4 min (9,763 + 98 s) | 25.9 min | documents, plots and pending reasons only |

The runs of bd89ab6, 297a5c0 and 55d4630 simulate the same circuits and decks
and gave the same figures, yet their CPU time spread from 130.7 to 152.1
minutes. The runs of cafa20b and 006dcc5 also simulate the same circuits and
gave the same figures to the last digit, and took 121.9 and 164.4 minutes, so
the same run varies by a third on this machine, and the highest of these,
164.4 minutes, is the figure to hold against the 180-minute budget. The
decimator and flow benches add about 2.6 CPU-minutes.

## Bench by bench

From `signoff sim signoff/gorcdc.toml BENCH --corner C --samples 0` runs of
cafa20b at one corner, six at a time on 8 cores, timed with `/usr/bin/time -v`
(user plus system time). A whole run adds the runs of `signoff/ccro.toml` (the
ring bench once more at each corner, DRC, LVS and extraction) and the planted
faults.

| Bench | CPU a run | Wall a run | Runs in CI |
|---|---|---|---|
| channel | 10.4 min at tt (trim of three codes, then the 250 us step) | 9.5 min | 4 corners |
| model | 4.4 min at tt | 2.5 min | 4 corners |
| trim | 2.6 min at tt | 1.8 min | 8 mismatch samples at tt |
| flow | 2.6 min (two cores) | 1.8 min | once |
| spectrum | 2.4 min at tt | 2.6 min | 3 corners, 1 more in the sfdr fault |
| ring | 2.3 min at ss_cold | 2.6 min | 4 corners in each configuration, 1 more in the dead-time fault |
| startup | 2.1 min at ss_hot (both sensors) | 2.1 min | 4 corners |
| decimator | 2.5 s | 1.7 s | once, once more in the decoder fault |
| loop, frontend, trimlaw | about 2 s each | about 1 s | 4 corners, trimlaw once more in the trim-bit fault |

The channel and model benches run their ngspice runs two at a time, so their
wall time is shorter than their CPU time. The flow bench is the flow of
`flow/run.sh` with NUM_CORES=2 plus two timing runs of about half a second.

## Where the time went before

Measured on the drawn ring before the model, the whole run took 230 to 258
CPU-minutes. The production trim, run again inside the trim, channel and power
benches, in the eight span_mismatch samples and in the trim-bit fault, took
123 minutes of that, and the channel step 59. The channel bench became the
production flow of one part (trim, step and power from one set of runs), the
trim-bit fault moved to the DC bench of the trim law, and the conveyor's
recovery after en was removed at its cause, so that the trim's 0 nA window
can start soon after en.

The channel bench no longer reads the first valid data word after the step:
that word comes 375 clocks after counting starts, and waiting for it made the
step run 377 instead of 250 us. The decimator's data path is checked by the
decimator bench around the model (doc/decimator.rst), not on the transistor
channel's own patterns.
