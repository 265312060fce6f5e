Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it at the
worst corner, and again after the first plan was fixed (rows 1 to 15). The first circuit as
built and the plans for the corners and the drawn core were then reviewed the same way (rows 16
to 25), and two cases were met while the core was drawn and extracted (rows 26 and 27). Each
finding below changed the plan or the circuit. No limit was eased. The last column names the row
or bench that now covers the case.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The search compares the offset only with real code levels, so it stops on the last code on
       one side of zero and leaves up to a whole step (0.45 mV at 85 C), 0.68 mV with the
       nonlinearity and switch terms.
     - blocks offset rows
     - One more unit current, half a step, sinks from d1 while trim is high, so the search ends on
       the nearest code.
     - offset_after_trim, function_typical, function_corners (wake); logic_bench, which checks
       the final code against the trim model at every code and at the coarse thresholds
   * - 2
     - In power-down vbp goes to vdd, the stage2 load stops and v2 falls, so the stage3 PMOS passes
       hundreds of microamperes. A bench that starts in power-down never shows it.
     - blocks powerdown_current
     - pd pulls v1 to vss, v2 to vdd, the stage3 mirror node to vss and the class-A load gate to
       vdd.
     - powerdown_current (powerdown bench wakes and trims the part, then asserts pd)
   * - 3
     - A 5 uA tail cannot give 75 uS at a usable inversion level, so the unity-gain frequency at
       ss_cold would fall below 2 MHz.
     - blocks unity_gain_frequency
     - 7 uA tail from a weak-inversion beta multiplier, whose current follows 1/R.
     - unity_gain_frequency (ac)
   * - 4
     - The trim range shrinks with temperature (plus or minus 10.1 mV at -20 C), and an
       untrimmed offset sigma near 4 mV puts parts outside it.
     - risk on offset_after_trim
     - Input pair and mirror sized for a small untrimmed offset (pair 40 um2 a side, mirror on
       the stage2 density).
     - offset_after_trim at ss_cold (8 samples); the trim yield record over 1,000 draws a
       corner (Records outside CI, "Trim yield")
   * - 5
     - An open Miller switch facing v1 holds about 1 V against a railed vout or vf, and its
       leakage at ff_hot is trimmed in as offset.
     - degrades margin
     - T-switches whose middle node is held at a replica of v1 while trim is high.
     - offset_after_trim at ff_hot
   * - 6
     - With slow thresholds at -20 C the follower's sink fell into triode, moving the follower
       zero where the margin is tightest.
     - risk on phase_margin
     - Follower and stage3 PMOS in weak inversion; the ac bench prints the sink's drain-source
       voltage (sink_vds_mv).
     - phase_margin at ss_cold
   * - 7
     - Reading the decision from vout at a logic threshold near vdd/2 leaves a static error of
       41 to 73 uV, and the last decisions start from the opposite rail.
     - degrades margin
     - decide compares vout with vref and is on only while trim is high; every bit gets two
       clock cycles.
     - offset rows; wake_time at ss_cold with 50 and 150 pF
   * - 8
     - A part whose controller never trims still runs closed loop with the reset code, and a
       nominal part can pass the offset rows.
     - risk of a false pass
     - The wake measurement gives its offset, time and currents only if rdy rose and trim was
       high for exactly the fourteen search cycles, and always gives the number of trim cycles;
       settle_us runs to the later of rdy and the last band entry.
     - search_cycles, which the trim_never_high fault fails with no trim cycle, while its
       wake-ups give no offset for function_typical; wake (measurement tests)
   * - 9
     - With both Miller loops open, v1 keeps the last decision's sign for about a microsecond,
       so a decision after a sign change reads the old one.
     - blocks offset rows
     - eq shorts v1 to d1 for the first half cycle of every decision.
     - offset_after_trim, decision bench
   * - 10
     - The minor loop around stage2 can ring near 40 MHz at 50 pF while the first unity crossing
       still shows 86 degrees.
     - blocks phase_margin
     - Follower near 600 uS, mirror pole above 200 MHz, short stage3 PMOS; pm_deg is the worst
       margin over every unity crossing, and the ac bench gives no figures unless a 1 mV
       closed-loop step has decayed.
     - phase_margin at 50, 100 and 150 pF
   * - 11
     - A transmission gate at v1 has almost no overdrive at ss_cold, and more than about 6 kOhm
       in the Cc1 path re-crosses unity near 19 MHz.
     - risk on phase_margin
     - Two NMOS of 10/0.5 um in each path, about 470 Ohm each at ss_cold.
     - phase_margin at ss_cold
   * - 12
     - If en rises just before a clock edge, the first decision could be taken about 3 us after
       pd falls, before the bias has settled.
     - risk on offset rows
     - Two settle cycles after the synchroniser, and the bias must settle within 3 us of pd
       falling.
     - bias_wake (startup, every corner); wake_early_edge (wake with en 20 ns before an edge,
       at tt and ff_hot, since the ss_cold wake transient stops in ngspice)
   * - 13
     - One-cycle decisions leave about half a microsecond after the equalising pulse, which is
       too short for a 20 uV overdrive that starts from the opposite rail at 150 pF.
     - degrades margin
     - Two cycles for every bit, which puts rdy at 18 to 19 us after en.
     - decision_overdrive (decision bench at ss_cold with 150 pF: one-cycle decisions miss one
       of the two cases, two-cycle decisions none)
   * - 14
     - rdy stays high from the last trim for up to two cycles after a new en, and the search then
       swings vout between the rails.
     - risk of a false ready
     - rdy is forced low while en is high and its synchronised copy is low, and the stored flag
       clears on the edge that raises the copy.
     - logic_bench (a re-trim while rdy is high, with every change of rdy checked)
   * - 15
     - A supply that rises with pd low leaves the controller in an arbitrary state, possibly
       with rdy high and a random code, or with trim stuck high.
     - risk of a false ready
     - pd must be high until vdd is valid; every unused controller state returns to idle at the
       next edge.
     - logic_reset (every spare step value forced, and every output checked for X and Z on
       the RTL and on the synthesised netlist)
   * - 16
     - CI cloned the project into a folder of its own, where no shared lock sits beside it, so
       the lock was never compared and a changed limits file would pass.
     - risk of a false pass
     - CI runs the test command in the checkout that it was given, with an empty home.
     - the lock check of every signoff run in CI
   * - 17
     - The whole-IP wake transient stopped with timestep too small in 7 of its 8 ss_cold
       samples and in the other ss_cold runs, and with the default solver the powered-down
       operating point of one sample failed.
     - blocks the ss_cold rows
     - Gear with KLU in every whole-IP transient deck, and a pulse clock with 2 ns edges
       through two inverters. The operating point fails because inner nodes of the flops in
       reset are held by leakage alone. They lie in the kit's cells, so that item stays open.
     - offset_after_trim, wake_time and function_corners at ss_cold
   * - 18
     - A whole-IP wake run took 4 to 10 CPU minutes, and about 41 of them run in CI.
     - risk of a gate that pushes towards looser solver settings
     - The controller is synthesised for least area and proved equal to the RTL (84 cells,
       874 transistors), steps may reach 20 ns between clock edges, and make runs one wake-up.
       A run took 314 to 354 s of analysis time at tt and 320 to 374 s at ss_cold in the
       signoff run of 2026-12-25, 19:46 UTC, eight runs at a time.
     - CI time in the README; the CPU time of one wake run in the whole-IP transient notes
   * - 19
     - The trim DAC gave 0.338 mV a step and 10.8 mV of range at tt, 10 % short of the
       specification's 0.375 mV and 12 mV.
     - blocks the trim range
     - The diode ratio is set from a closed-loop bench with the code held at 0, 32 and 63.
     - trim_step and trim_range at tt (trim bench); trim_range_cold and trim_range_hot print the
       range where it follows temperature
   * - 20
     - The input noise was 75.9 nV/rtHz at 10 kHz, from the flicker noise of the stage1 mirror
       and pair, and the loop carried 79 to 88 degrees of margin with only 25 % over the
       unity-gain row at ss_cold, before extraction.
     - misses a stretch row, thin margin
     - Wider and shorter pair (80/1 um a device), 10 uA tail, a stage2 of 30 uA matched to the
       mirror; Cc1 stays 4 pF. A long mirror was tried first and slowed the search decisions.
     - input_noise (stretch), unity_gain_frequency and phase_margin at every corner on the
       extracted core; loop_settles for the ringing case
   * - 21
     - The decision bench bisected the input pair's threshold through the core's instance
       path, which a flat, renumbered extraction does not have, so the met decision_overdrive row
       would error once the core was drawn.
     - breaks a met row
     - The offset is a source in series with inp, outside the drawn core.
     - decision_overdrive on the extracted core at ss_cold
   * - 22
     - Planted faults in the drawn core that patch only its schematic move no simulated figure
       and only break LVS, which is no catch.
     - two faults uncatchable as written
     - The Cc2 fault patches the schematic and the layout script alike and rebuilds the layout;
       the layout fault opens one half of the input pair in the layout script alone.
     - cc2_to_v2 caught by phase_margin, pair_half_open caught by lvs; bias_resistor_long, in the
       schematic bias, caught by unity_gain_frequency, which moves the model's unity-gain
       frequency with the transistors'
   * - 23
     - Eight wake samples cannot show the spread of the untrimmed offset, so the trim range's
       coverage of it was not shown.
     - coverage looked met without being shown
     - An operating-point bench with the code held, run over 100 mismatch samples at ss_cold by
       make trim-spread.
     - the trim-spread record (Records outside CI, "Trim range against the untrimmed offset");
       trim_step and trim_range at tt
   * - 24
     - rdy could read high for up to a cycle when en falls after one and a half cycles, while a
       search starts.
     - risk of a false ready
     - An en that is high across a rising clock edge starts a full search and cancels any
       search still running, with rdy low from the rising edge of en until it ends. The first
       synchroniser stage holds for two edges, so it masks rdy across the edge at which the
       ready flag clears. An en that no clock edge sees starts nothing.
     - logic_bench (en across one edge, en between edges, restarts at edges 4 to 18)
   * - 25
     - After the corners close, the wake bench runs over forty times at 4 to 10 CPU minutes
       each, which a 30 minute CI cannot hold.
     - a gate that pushes towards looser solver settings
     - CI is held to 60 minutes and aimed at 30, and the CPU time of one wake run is recorded.
     - CI time in the README
   * - 26
     - The loop gain through the vfb probe can read a good margin at 50 pF while the output
       rings rail to rail from an inner loop, and a ringing run gave no figures at all, so the
       phase margin row erred rather than failed.
     - a fault that errs instead of failing
     - The ac bench always reads the loop gain, and a project row holds the ripple left 3 us
       after a 1 mV step.
     - loop_settles at 50, 100 and 150 pF; the cc2_to_v2 fault
   * - 27
     - On the extracted core, the search decision from the opposite rail at 20 uV missed at tt
       and ss_cold, because v1 had to cross a few millivolts from d1 to the stage2 trip level
       with a stage1 gain near 400.
     - blocks decision_overdrive on the extracted core
     - Mirror matched to the stage2 input, with the input 5 % wider for its drain voltage, and
       a long NMOS across the mirror that holds the stage1 gain near 200 in both modes, so the
       trim removes its offset.
     - decision_overdrive at ss_cold on the extracted core; make crossings at the other corners
