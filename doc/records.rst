Records outside CI
==================

Some make targets are too long for CI. Their results are recorded here with the date and time
of the run that made them. Every transistor figure is from ngspice, with the core extracted from
the layout and every other block from its schematic, and each figure of the model says so.

The trim spread, the trim DAC, the trim yield and the noise spectrum records were run on
2026-12-25, before the output stage was parked during the search and the decision moved to the
replica. Their benches hold the loop closed, where the change adds series switches in the
output branches and the replica, which is off; the signoff run of 2026-12-26 (``make test``,
11:10 UTC) gives the same step and range at tt and ff_hot as these records to the digits
printed, and the ss_cold samples a range of 10.05 to 10.78 mV. They have not been run again on
the present design.

None of the records below was run again after the class-AB mode was added (2026-12-26, from
commit 0f0b409 on). That work changed the class-A core as well: the bias lines are decoupled,
the core is wider and taller with more wiring, the search is one cycle shorter and rdy rises at
E16. ``make crossings`` now also covers the class-AB loop rows, the class-AB drive's start and
one class-AB wake-up from a load held at 0 V at each crossing; it has not been run on the present
design, so the crossing figures below stand for the earlier design only, and the ff_hot wake
record likewise.

Crossings of the specification's ranges
---------------------------------------

Run: ``make crossings`` of 2026-12-26, 12:08 to 12:37 UTC (four ngspice runs at a time, beside
the ff_hot wake record), on the design with the output parked during the search (commit
add9ddc). It runs the shortest bench of each block (startup, ac with the loop rows at vref 0.25,
0.3 and 0.35 V, decision, trim), the noise bench, and the wake-ups at 150 pF and vref 0.3 V with
the first clock edge 0.98 us after en: the plain wake-up, vref from 100 kOhm with 10 pF, and
vout held at 0 V until loop close. It runs them at four corners, with no mismatch sample:

- ss_cold: ss devices, 1.08 V, -20 C, passives at their worst case, the signoff corner, as a
  reference;
- ff_hot_low: ff devices, 1.08 V, 85 C, passives at their best case;
- ss_cold_bcs: ss devices, 1.08 V, -20 C, resistors and capacitors at their best case;
- ff_hot_wcs: ff devices, 1.32 V, 85 C, resistors and capacitors at their worst case.

.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold
     - ff_hot_low
     - ss_cold_bcs
     - ff_hot_wcs
   * - loop gain at DC, vref 0.25 to 0.35 V (dB)
     - 89.08 to 90.18
     - 83.67 to 85.73
     - 89.77 to 91.00
     - 84.15 to 85.78
   * - unity-gain frequency, worst of 50 to 150 pF and vref 0.25 to 0.35 V (MHz)
     - 4.08
     - 6.33
     - 5.96
     - 4.80
   * - phase margin, worst of the same runs (deg)
     - 72.1
     - 62.7
     - 65.9
     - 68.5
   * - unity crossings of the loop gain, each run
     - 1
     - 1
     - 1
     - 1
   * - ripple 3 us after a 1 mV step (uV)
     - 0
     - 0
     - 0
     - 0
   * - bias settled after the supply ramp (us)
     - 1.65
     - 1.31
     - 1.65
     - 1.25
   * - bias settled after pd falls (us)
     - 0.47
     - 0.46
     - 0.45
     - 0.38
   * - wrong decisions 20 uV from the trip point, 150 pF
     - 0
     - 0
     - 0
     - 0
   * - search landing against the closed-loop levels (uV)
     - -3.7
     - -13.6
     - -3.3
     - -12.6
   * - trim step (mV)
     - 0.321
     - 0.466
     - 0.328
     - 0.456
   * - trim range (mV)
     - 10.27
     - 14.91
     - 10.48
     - 14.58
   * - input noise at 10 kHz, stretch (nV/rtHz)
     - 46.8
     - 49.8
     - 45.0
     - 50.5, missed
   * - wake-up: offset after trim (mV)
     - 0.104
     - 0.139
     - 0.138
     - 0.035
   * - wake-up: code
     - 32
     - 31
     - 32
     - 32
   * - wake-up: rdy after en, and vout within 0.1 % (us)
     - 18.98
     - 18.98
     - 18.98
     - 18.98
   * - wake-up: supply current in closed loop (uA)
     - 260
     - 496
     - 314
     - 462
   * - wake-up: highest 100 ns of supply current from en to rdy (uA)
     - 350
     - 616
     - 416
     - 591
   * - vref from 100 kOhm and 10 pF: offset (mV)
     - 0.102
     - 0.139
     - 0.136
     - 0.033
   * - vref from 100 kOhm and 10 pF: vref pin from its source, loop close to rdy (mV)
     - 0.58
     - 1.38
     - 0.60
     - 1.15
   * - vout held at 0 V until loop close: offset (mV), wake time (us)
     - 0.104, 18.98
     - 0.139, 18.98
     - 0.138, 18.98
     - 0.035, 18.98
   * - vout at loop close, from vref (mV)
     - -1.3
     - -17.9
     - -1.1
     - -18.0
   * - vout after loop close: lowest and highest, from vref (mV)
     - -4.4, +28.5
     - -91.6, +25.6
     - -3.8, +33.1
     - -32.7, +2.7
   * - vout as pd falls: highest (V)
     - 0.83
     - 0.43
     - 0.84
     - 0.41

Every binding row of the specification and of the project that these benches give is met at
every crossing. The stretch row input_noise misses by 1 % at ff_hot_wcs (50.5 nV/rtHz against
50): there the bias resistor at its worst case gives 3.57 uA in the bias core against 4.31 uA at
ff_hot (startup bench), so the stage 1 pair has less gm at 85 C for the same noise currents; it
is met at the three signoff corners (48.8 nV/rtHz at worst, at ff_hot) and stays on the pending
list for the crossing. The trim step and range follow absolute temperature, as at the signoff
corners: the project holds them to the specification's values at tt only, and the trim run
prints the rows trim_step, trim_range and trim_range_hot as missed at the cold and hot
crossings, which is the expected reading, not a fault; the target therefore counts the trim
run as done when it has printed a step and a range at each crossing, and gates on the other
runs. The decision bench also reads the comparator one clock period after the code changes
(errors_one_cycle), and that reading is wrong in one of its two cases at three crossings and in
both at ff_hot_wcs; the controller gives every bit two periods and reads the comparator at the
end of the second, which is what the row decision_overdrive holds, so the one-period reading is
printed, not gated. The last three rows of the table are read from the wake tables of the run
(the lowest after loop close and the highest as pd falls are the open items loop-close-glitch
and wake-overshoot of the pending list).

The run of this target of 2026-12-26, 00:12 UTC, on the design before the output was parked,
met the same rows at these crossings with the loop rows at vref 0.3 V alone. The first run of
this target, on the design before the stage 2 input was widened and the stage 1 shunt
lengthened, missed decision_overdrive at ff_hot_low and ff_hot_wcs. The design failure notes
give the cause and the fix ("Fast crossings missed the 20 uV decision").

Trim range against the untrimmed offset
---------------------------------------

Run: ``make trim-spread SPREAD_CORES=8`` of 2026-12-25, 20:17 to 20:18 UTC, on the design as
committed at 18:49 UTC (64 s on 8 cores, 457 CPU s). It runs the trim bench (closed loop, code
held at 0, 32 and 63) over 100 fixed-seed mismatch samples at ss_cold, where the range is
smallest, and benches/spread.py sums them up:

.. list-table::
   :header-rows: 1

   * - figure, 100 samples at ss_cold
     - value
   * - trim step, least to greatest
     - 0.306 to 0.344 mV (sigma 0.0065 mV)
   * - trim range, least to greatest
     - 9.79 to 11.01 mV (sigma 0.21 mV)
   * - offset at the search's start (code 32 less half a step): mean
     - 0.058 mV
   * - offset at the search's start: sigma
     - 0.955 mV
   * - mean plus 4.5 sigma
     - 4.36 mV
   * - smallest range of the 100 samples
     - 9.79 mV
   * - largest sigma that the smallest range covers at 4.5 sigma
     - 2.16 mV

The smallest range covers the untrimmed offset with 4.5 sigma to spare, and with room for a
sigma 2.3 times larger. The same run gives 0.386 mV a step and 12.35 mV of range at tt and
0.467 mV and 14.93 mV at ff_hot, as the signoff run does.

An earlier run of this target (2026-12-25, 15:37 UTC), before the stage 1 mirror was drawn in
the schematic as the layout's two halves, the stage 2 input widened and the stage 1 shunt
lengthened, gave 0.98 mV sigma and a smallest range of 9.77 mV; it is replaced by the run
above.

Trim DAC over every code
------------------------

Run: ``make dac-linearity``, as the first part of ``make trim-yield`` of 2026-12-25 (nominal
23:03 to 23:04 UTC, mismatch samples 23:04 to 23:24 UTC, four runs at a time). The dac bench of
the records configuration holds the buffer of the trim bench in closed loop (100 pF, vref
0.3 V) and sweeps the code through all 64 values in one dc sweep, so each code's error is that
of the transistors. DNL and INL are in steps of the end-point line.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - step, no mismatch (mV)
     - 0.386
     - 0.321
     - 0.467
   * - range, no mismatch (mV)
     - 12.35
     - 10.27
     - 14.93
   * - largest DNL, no mismatch
     - 0.017
     - 0.034
     - 0.016
   * - largest INL, no mismatch
     - 0.108
     - 0.124
     - 0.104
   * - step over 40 samples (mV)
     - 0.375 to 0.408
     - 0.309 to 0.344
     - 0.455 to 0.488
   * - range over 40 samples (mV)
     - 12.00 to 13.06
     - 9.90 to 11.01
     - 14.58 to 15.61
   * - largest DNL over 40 samples, median of the samples
     - 0.28, 0.11
     - 0.37, 0.14
     - 0.21, 0.09
   * - largest INL over 40 samples, median of the samples
     - 0.27, 0.17
     - 0.33, 0.20
     - 0.23, 0.15

The step follows absolute temperature, as the trim bench shows at the signoff corners. Without
mismatch the steps bow by about a tenth of a step from the middle codes to the ends; with
mismatch the unit currents of the bits set the DNL, at most 0.37 of a step.

Trim yield
----------

Run: ``make trim-yield`` of 2026-12-25, 23:03 to 23:30 UTC. After the DAC record above it runs
the trim bench over 100 mismatch samples at each corner (23:24 to 23:29 UTC) and then the model
(model/trim_yield.py), which draws 1,000 parts a corner. Each draw takes the closed-loop error at
code 32 from the normal spread of the 100 trim samples and the 64 levels of one of the 40 DAC
samples, drawn with replacement, runs the six-bit search with the half-step unit and keeps the
error at the code where it ends. The switch charge, leakage and decision errors of a real
wake-up are not in the draw; the wake bench's eight samples a corner carry them (offset_after_trim).

.. list-table::
   :header-rows: 1

   * - figure, model over 1,000 draws
     - tt
     - ss_cold
     - ff_hot
   * - error at code 32 before the search: mean, sigma (mV, 100 trim samples)
     - 0.237, 0.900
     - 0.219, 0.956
     - 0.262, 0.841
   * - smallest trim range of the 100 trim samples (mV)
     - 11.85
     - 9.79
     - 14.41
   * - draws within 0.5 mV after trim
     - 100 %
     - 100 %
     - 100 %
   * - median error after trim (mV)
     - 0.098
     - 0.083
     - 0.109
   * - worst error after trim (mV)
     - 0.252
     - 0.194
     - 0.263

Every draw ends within 0.5 mV. The worst errors lie above half a step by the DNL of the code
where the search ends. No draw falls outside the trim range, whose smallest value at each corner
is more than ten times the sigma of the untrimmed error.

Wake-ups at ff_hot against their own levels
-------------------------------------------

Run: ``make wake-record`` of 2026-12-26, 11:10 to 14:00 UTC, on commit add9ddc (four ngspice runs
at a time, beside the signoff run and the crossings), with samples 22 and 38 run again from 14:00
to 14:12 UTC (below). The levels bench of the records configuration runs one wake-up at ff_hot
(vref 0.3 V, 100 pF) in each of 40 fixed-seed mismatch samples, as the wake bench does, and then,
in the same sample, holds the controller in reset, forces each of the 64 codes for 0.5 us in
closed loop and takes each code's level as the error averaged over the last 0.2 us of its step.
benches/levels.py compares the wake-up's code with the code that an ideal search on those
levels (model/trim.py, with the half-step unit) would end on, and model/wake_record.py sums the
40 samples up and runs the trim yield on their levels.

In samples 22 and 38 the second transient stopped at a code edge (design failures, "Code
staircase of the record stopped in two samples"), so the target's sim step failed. The bench
was mended, the two samples were run again from their own run folders with the mended deck and
the same seeds, and the record script was then run on all 40 samples. Sample 1, run again the
same way, gave levels within 0.2 uV of its first run at every code and the same code and error.

.. list-table::
   :header-rows: 1

   * - figure, 40 samples at ff_hot, extracted core
     - value
   * - worst error after the wake-up
     - 0.239 mV (sample 32)
   * - worst error at the ideal code
     - 0.232 mV
   * - wake-up codes that differ from the ideal search
     - 2 of 40 (samples 32 and 40, each one code below)
   * - residual: the wake-up's error less the level of its code
     - 3.0 uV mean, 3.5 uV sigma (-6.2 to 10.4 uV)
   * - landing error that gives the same share of differing codes, as a sigma
     - 25 uV
   * - trim step, code 0 to 63, least to greatest of the 40 samples
     - 0.447 to 0.477 mV

In both differing samples the decision of bit 0 sat on a near tie: the level of code 32 plus
half a step, where that decision trips, was 6.6 uV (sample 32) and 0.8 uV (sample 40) below
zero, so the ideal search ends on code 33 (errors +0.230 and +0.231 mV) and the wake-up on code
32 (-0.239 and -0.230 mV). The error after trim is the same to within 9 uV either way. The residual rises by about 1.8 uV a code, from -6.2 uV
at code 28 to 10.4 uV at code 37: the closed loop after a wake-up and the same code held in the
staircase differ by that much, well under a step; what makes the difference grow with the code
was not looked into. The worst error over the 40 samples, 0.239 mV, is within the 0.45 mV that
was aimed at, and 0.261 mV below the limit. No DNL or temperature change was needed.

The model then draws 1,000 parts: each takes its error at code 32 from the normal spread of the
40 samples' levels at code 32 (mean -0.131 mV, sigma 0.815 mV) and the 64 levels of one of the
40 samples, and runs the search. The record's two terms are added in turn: the residual as a
normal spread with the mean and sigma above, and the landing error as a zero-mean normal error
of 25 uV on every decision.

.. list-table::
   :header-rows: 1

   * - model over 1,000 draws on the record's levels
     - within 0.5 mV
     - median (mV)
     - worst (mV)
   * - without terms
     - 100 %
     - 0.118
     - 0.316
   * - with the residual
     - 100 %
     - 0.115
     - 0.314
   * - with the residual and the landing error
     - 100 %
     - 0.115
     - 0.308

The model's worst, 0.31 mV, lies above the worst of the 40 transistor samples (0.239 mV) with
or without the terms, because its draws spread the start error over more parts than 40 samples
reach; the terms move it by less than 10 uV. The signoff run's 8 ff_hot samples give 0.216 mV
at worst (row offset_after_trim).

Input noise spectrum
--------------------

Run: ``make noise-spectrum`` of 2026-12-25, 22:32 UTC (20 s, three runs at a time). The
spectrum bench of the records configuration runs .noise on the closed-loop follower (100 pF,
1 kohm source, whose 4.1 nV/rtHz at 27 C is included) from 1 Hz to 10 MHz, and the model adds up
the .noise spectra of the three stages from its block runs, each referred to the input through
the node before it.

.. list-table::
   :header-rows: 1

   * - Frequency
     - tt, transistors
     - tt, model
     - ss_cold, transistors
     - ff_hot, transistors
   * - 1 Hz
     - 4380
     - 4495
     - 4269
     - 4480
   * - 10 Hz
     - 1385
     - 1421
     - 1350
     - 1417
   * - 100 Hz
     - 438
     - 450
     - 427
     - 448
   * - 1 kHz
     - 140
     - 143
     - 136
     - 143
   * - 10 kHz
     - 47.8
     - 48.8
     - 46.8
     - 48.8
   * - 100 kHz
     - 23.8
     - 24.1
     - 23.9
     - 24.1
   * - 1 MHz
     - 31.4
     - 31.6
     - 35.6
     - 29.2
   * - 10 MHz
     - 48.5
     - 62.7
     - 56.6
     - 44.1

All figures are in nV/rtHz. The model is within 3 % of the transistors up to 1 MHz. Above the
unity-gain frequency it reads high, because it refers the later stages through their nodes
alone.
