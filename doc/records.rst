Records outside CI
==================

Some make targets are too long for CI. Their results are recorded here with the date and time
of the run that made them. Every transistor figure is from ngspice, with the core extracted from
the layout and every other block from its schematic, and each figure of the model says so.

Crossings of the specification's ranges
---------------------------------------

Run: ``make crossings`` of 2026-12-26, 00:12 to 00:20 UTC (483 s, four ngspice runs at a
time), on the present design with the 89-cell controller. It gave the same figures, to the
digits printed below, as the run of 2026-12-25, 20:20 UTC on the design as committed at 18:49
UTC with the 84-cell controller. It runs the shortest bench of each block
(startup, ac, decision, trim), the noise bench, and one wake-up (150 pF, vref 0.3 V, en 20 ns
before a clock edge) at four corners, with no mismatch sample:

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
   * - loop gain at DC (dB)
     - 89.85
     - 85.26
     - 90.63
     - 85.41
   * - unity-gain frequency, worst of 50 to 150 pF (MHz)
     - 4.09
     - 6.33
     - 5.95
     - 4.80
   * - phase margin, worst of 50 to 150 pF (deg)
     - 73.1
     - 64.0
     - 67.4
     - 69.3
   * - unity crossings of the loop gain, each load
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
     - 1.64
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
     - 0.105
     - 0.093
     - 0.139
     - 0.080
   * - wake-up: code
     - 32
     - 31
     - 32
     - 32
   * - wake-up: rdy after en (us)
     - 18.98
     - 18.98
     - 18.98
     - 18.98
   * - wake-up: supply current in closed loop (uA)
     - 278
     - 527
     - 339
     - 484

Every binding row of the specification that these benches give is met at every crossing. The
stretch row input_noise misses by 1 % at ff_hot_wcs (50.5 nV/rtHz against 50): there the bias
resistor at its worst case gives 3.57 uA in the bias core against 4.31 uA at ff_hot (startup
bench), so the stage 1 pair has less gm at 85 C for the same noise currents; it is met at the three signoff corners (48.8
nV/rtHz at worst, at ff_hot) and stays on the pending list for the crossing. The trim step
and range follow absolute temperature, as at the signoff corners: the project holds them to the
specification's values at tt only, and the trim run prints the rows trim_step, trim_range and
trim_range_hot as missed at the cold and hot crossings, which is the expected reading, not a
fault; the target therefore counts the trim run as done when it has printed a step and a range
at each crossing, and gates on the other two runs. The decision bench also reads the comparator one clock period after the code changes
(errors_one_cycle), and that reading is wrong in one of its two cases at every crossing; the
controller gives every bit two periods and reads the comparator at the end of the second, which
is what the row decision_overdrive holds, so the one-period reading is printed, not gated.

An earlier run of this target (18:49 to 19:08 UTC, the same design, without the noise bench and
with the trim run gated) gave the same figures to the digits printed. The first run of this
target, on the design before the stage 2 input was widened and the stage
1 shunt lengthened, missed decision_overdrive at ff_hot_low and ff_hot_wcs. The design failure
notes give the cause and the fix ("Fast crossings missed the 20 uV decision"); the run above is
on the mended design.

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
