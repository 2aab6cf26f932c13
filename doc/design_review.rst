Design review
=============

The plan was reviewed against the specification before any circuit was
designed. Each row is a failing case that was worked through the plan, with
the fix that went into the design and the test or run that now covers it.
A second review of the plan added rows 8 to 10, the review of the revised
ring cell after the first cut added rows 11 to 13, and the review of the plan
for the model, the spectrum and the CI budget added rows 14 to 17. Rows 18
and 19 came with the decimator's sign-off testbench.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A PMOS switch between each trim-mirror output and x[k] lets the output
       node float to vdda for 4/5 of the period and dump 20 to 30 fC onto C_L
       at switch-on. That acts like about 1 ns of extra, current-dependent dead
       time, so HD2 reaches about -51 dB, and a ring bench fed by ideal sources
       would not show it.
     - serious
     - Each mirror output drives x[k] directly, and the discharge switch is the
       only switch on x[k]. The ring bench is fed by trim_mirror.
     - ring bench: law_dead_time_ns beside dead_time_ns, and law_residual_ppm.
   * - 2
     - With en cutting every bias, the conveyor's slew-limited loop (20 pF
       sensor) needs 30 to 40 us to settle, against the 20 us start-up row.
     - serious
     - The conveyor runs whenever iref flows; en gates the mirror outputs, the
       ring and the decimator only.
     - startup bench at 1 and 20 pF (start_us), and cold_start_us with iref and
       en together, which gates nothing.
   * - 3
     - A 31 fF MIM unit moves +17% and -15% with the cap corner, and V_TH moves
       with the supply, so K spans 0.78 to 1.31 of nominal at the crossings.
       The planned law alpha = M/(77 - code) leaves a span above 408 kHz at
       code 0 in one crossing.
     - serious
     - A near-geometric law: three LSBs take units out of the diode and two
       MSBs, decoded to a thermometer, add output segments. Every design step
       is under 2.0% and the design range is 1.78 (1.02^31 = 1.85 is the most
       any 32-code law with 2.0% steps can reach).
     - trimlaw bench (law_range, law_max_step_pct) and channel bench
       (span_khz) at every corner, and
       ``make crossings`` at the six crossings (doc/crossings.rst): the trim
       converged at all six with codes 6 to 23.
   * - 4
     - A 100-clock count is good to one step, so the counted span is good to
       1%, and the stop rule can keep a code whose true span is 2.1% off.
     - serious
     - The code is computed from counts, then the computed code and its
       neighbour on the side of the target that the counts show are
       compared; span_khz is printed from edge timing.
     - channel and trim benches (span_counted_khz beside span_khz); tests/test_counting.py
       has a known one-step error at each window end.
   * - 5
     - A three-high pattern sampled inside a dead time, read as "hold", turns
       the next advance of 0 into 5. That is +2.5% on a 200-step window at
       0 nA and about 32 dB of SNDR on the tone.
     - serious
     - All ten legal patterns are decoded, a three-high pattern as the phase
       being entered. An illegal pattern repeats the last advance and sets
       error.
     - decimator bench: the channel model's ring samples three-high patterns
       inside its dead times at 1 to 4.7 steps a clock, and illegal patterns
       are injected one and two in a row; channel bench prints
       count_minus_timed_steps at 0 nA.
   * - 6
     - With en low the ring is frozen, so the advance 0 is read as 5, count
       climbs 5 a clock and data reads 78125 with valid high.
     - moderate
     - en reaches the decimator. The advance is 0 and valid is low while en is
       low, and the advance stays 0 after en rises until the sampled pattern
       first leaves the preset pattern (row 18).
     - decimator bench (frozen ring with en low, a ring that never starts,
       en dropped before the ring leaves its preset).
   * - 7
     - A channel transient costs about 0.75 s of CPU per simulated us, so a
       1 ms trim run per corner puts CI near 40 minutes before the flow.
     - serious
     - One DC run gives the mirror law, each code takes one short run at 0 nA
       and one at 200 nA, and only code 0, the computed code and its
       neighbour are simulated (more only when the target is not yet
       bracketed). The 1,000-clock counts are derived from the timed period.
     - doc/ci_time.md: each bench's CPU time and the whole CI's.
   * - 8
     - A tester cannot time internal ring edges or read a sample's own mirror
       law. With 100-clock counts at code 0 (144 steps at ss_cold) the counted
       span is good to 1.4%, and half a trim step adds 1.0%.
     - serious
     - Every trim decision is taken from counts over 1,000 clocks and the
       design law of the mirror, never from the sample's DC table. Edge timing
       only prints span_khz.
     - channel and trim benches (code, span_counted_khz); tests/test_trim.py.
   * - 9
     - valid rises 8 clocks after en, while the sinc2 still holds 249 clocks
       of start-up, so the first word reads about -67 nA at 100 nA input.
     - serious
     - The filter is held clear until counting starts, and valid stays low
       until the third decimated word after that.
     - decimator bench: every word and its valid against a reference that
       convolves the advances with the 249 sinc2 taps, and every valid word
       of a steady ring within 125 (one count step through the filter) of
       15625 times the model's steps a clock.
   * - 10
     - The model takes only Q and t_d from the ring, so ring noise (flicker
       and thermal noise of the threshold inverters) never reaches the SNDR
       figure. 5 pA/rtHz at the input would bring SNDR to 49 dB while the
       model prints 56 dB.
     - serious
     - A .noise bench of one cell biased at its switching point, converted to
       period jitter and fed to the model at each corner, as a stated
       estimate.
     - spectrum bench at ss_cold, ss_hot and tt: front_noise_estimate_pa,
       threshold_drift_estimate_pa and jitter_estimate_ps from .noise runs of
       the front end and of one ring cell at its switching level, both fed to
       the model as seeded noise before sndr_db is taken.
   * - 11
     - Q is not C_L V_TH alone. About a third of it is fixed charge on x
       (mirror output drains, switch drain, gates, wire), so halving the MIM
       units cuts Q by about a third only, and a mirror scaled as if Q halved
       would leave the span near 187 kHz and the trim unable to converge.
     - serious
     - The mirror outputs are scaled with the measured Q, not with C_MIM:
       three MIM units and outputs 0.86 as wide. The ring bench fits Q from
       the period law against the measured cell current.
     - ring bench: q_fc and q_over_cmim_vsw (C_MIM measured by an AC run of
       one unit at the corner). Row trim_code_centred holds the code found at
       tt within 8 to 23.
   * - 12
     - A wider threshold core pays for its speed in crossover current, so
       the ring's share of the 10 uW budget no longer holds unless the
       current that scales with Q is cut as well.
     - serious
     - The ring current is printed by part and held near 4.0 uA at tt full
       scale. The threshold core stays at 0.6/0.15, and the taper stages and
       C_L were sized against that budget.
     - ring bench: mirror_outputs_ua, ring_supply_ua and ring_total_ua;
       ``make ring-parts`` for the split of the ring supply into threshold
       stage, feedback and taper; channel bench at tt (analog_uw).
   * - 13
     - A dead-time window that starts at the threshold inverter's DC trip
       point counts part of the switching offset, which scales as 1/I, as
       dead time, and a high-trip taper stage passes that point before the
       cell switches, so the cell figure and the period law disagree.
     - moderate
     - Each cell's switching level is read in the ring itself, with every x
       tied to a slow ramp (the x at which the stage that gates the feedback
       flips), and each cell's delay is fitted against its own measured
       current as t_d + S/I.
     - ring bench: switching_level_v and each cell's level, switching_offset_mv, the per-cell
       dead times and law_ratio (row law_agreement, 0.9 to 1.1).
   * - 14
     - A model that takes t_d from one transient, or from the cells' own fit,
       gets the switching offset or the charge that the taper couples onto x
       as dead time. At ss_cold about 5 mV at 2.3 mV/ns adds 2.2 ns, so the
       model would print an HD2 near -51.7 dB and fail the 52 dB SFDR row on an
       artefact, while the 1% agreement row cannot see it.
     - moderate
     - The model takes Q and t_d from the ring bench's fit of the period
       against each cell's measured current at five currents, at the same
       corner, and is never fitted to the run that it is compared with.
     - model bench at every corner: model_dead_time_ns beside the worst cell's
       dead_time_ns, law_residual_ppm, and freq_error_pct against the whole
       channel at 0 to 200 nA (row model_agreement); spectrum bench prints
       hd2_law_db beside the measured hd2_db.
   * - 15
     - The ring is drawn, so every bench simulates its extraction. A slip
       patched into spice/ccro.spice alone changes only LVS, and a slip that
       adds a fraction of a nanosecond cannot move the SFDR at ss_hot, which
       fails only once the law's t_d passes about 5 ns.
     - serious
     - The planted slip (the threshold inverter drawn 0.42/0.35 instead of
       0.6/0.15) is patched into the schematic and the layout script alike,
       and it roughly doubles the dead time at ss_hot.
     - faults weak_threshold_inverter_dead_time (spec:dead_time_ss_hot) and
       weak_threshold_inverter_sfdr (spec:sfdr_hot) in signoff/gorcdc.toml,
       rows of our own with the locked limits at ss_hot, since the locked rows
       already miss at ss_cold.
   * - 16
     - Cutting the trim-bit fault and the conveyor's recovery after en saves
       at most a quarter of the 123 CPU-minutes that the production trim takes
       in CI, which leaves the run near 180 minutes before the model and
       spectrum benches are added.
     - moderate
     - The channel bench is the production flow of one part. It trims, converts
       the step and reads the analog power in its own full-scale window, so
       each corner runs one production trim, and the span, trim and power rows
       take their figures from it. The trim bench remains for the eight
       span_mismatch samples, and the trim-bit fault moves to a DC bench of the
       trim law.
     - doc/ci_time.md, the CI's CPU and wall time measured with
       /usr/bin/time -v in a clean clone: 121.9 and 164.4 CPU-minutes and
       19.5 and 25.9 minutes for cafa20b and 006dcc5, with the decimator and
       flow benches.
   * - 17
     - A trim law with a range of at least 1.85 and every step at most 2.0% is
       impossible (1.02^31 = 1.848), so a correct mirror fails a check that
       holds both.
     - minor
     - The range must be at least 1.72 (the K spread of 1.68 at the
       crossings, with margin), centred near 0.99 of nominal, with every step
       at most 2.0% at tt and 2.6% at every corner.
     - trimlaw bench at the four corners (rows trim_law_range,
       trim_law_steps, trim_law_steps_typical and trim_law_monotonic), and
       the crossings record.
   * - 18
     - A ring that starts 12 us after en (the start-up row allows 20 us)
       shows the preset pattern for several clocks after a fixed 8-clock
       hold. Each is read as an advance of 5, so count gains about 20 false
       steps with valid high, and the first word reads 50 to 100% low because
       the sinc2 spans 249 clocks.
     - moderate
     - The advance is held at 0 until the sampled pattern first leaves the
       preset pattern, and valid stays low until the third decimated word
       after that. Before counting starts the reference phase follows every
       legal pattern, so the first advance is measured from the preset.
     - decimator bench with the model's ring starting 0, 12 and 20 us after
       en: count against the model's own steps on every counted clock, and
       every valid word against the steady word;
       tests/test_model.py (a ring that starts inside a counted window).
   * - 19
     - en comes from a microcontroller register on another clock. Taken
       into the decimator by one flop, a metastable en fans out to the
       integrators' clears and the counting logic, which can then disagree
       about the first clock of a run; a ring enabled straight from the pin
       also starts up to two clocks before the logic counts it.
     - moderate
     - en passes a two-flop synchroniser in the decimator, whose output
       ring_en enables the trim mirror and the ring, and one more flop lines
       it up with the sampled pattern for the counting logic.
     - decimator bench (ring_en against the reference on every clock, and
       count against the model's steps from the ring's first step); channel
       bench, whose ring is enabled by the decimator's ring_en through
       d_cosim; flow bench (en constrained to the synchroniser's first flop).
