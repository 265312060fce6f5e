Records outside CI
==================

Two make targets are too long for CI. Their results are recorded here with the date and time
of the run that made them. Every figure is from ngspice, with the core extracted from the
layout and every other block from its schematic.

Crossings of the specification's ranges
---------------------------------------

Run: ``make crossings`` of 2026-12-25, 20:20 to 20:27 UTC (415 s, four ngspice runs at a
time), on the design as committed at 18:49 UTC. It runs the shortest bench of each block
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
