Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it at the
worst corner, and again after the first plan was fixed (rows 1 to 15). The first circuit as
built and the plans for the corners and the drawn core were then reviewed the same way (rows 16
to 25), and two cases were met while the core was drawn and extracted (rows 26 and 27). The
design as built was then read again, with the waveforms of a CI run, together with the plan for
the parked search and the class-AB mode (rows 28 to 44), and once more on the waveforms of the
parked design (rows 45 to 47). Each finding below changed the plan or
the circuit, or is marked as belonging to a part that is not built yet. No limit was eased. The
last column names the row or bench that now covers the case.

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
     - Input pair and mirror sized for a small untrimmed offset (pair 160 um2 a side, mirror on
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
       high for exactly the twelve search cycles, and always gives the number of trim cycles;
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
     - Two cycles for every bit, which puts rdy at 18 to 19 us after en. The search later lost
       its settling cycles (rdy at 16 to 17 us in class A, 19 to 20 us in class AB).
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
   * - 28
     - Whenever a trial code drove vout to the low rail, the supply drew 1249 to 1325 uA in its
       highest 100 ns window (3 mA peak) in every tt sample, while the supply row averaged only
       the closed loop after rdy.
     - a limit exceeded in a state no row judged
     - The output devices and their drivers are cut off while trim is high and vout is held by
       its load. A replica of the output stage drives a small node vrep, and the comparator
       reads vrep against vref.
     - search_current (tt, 8 samples, en to rdy); search_current_corners (printed)
   * - 29
     - At loop close the input switch conducted on both sides for one inverter delay, so vref
       was pulled 110 to 117 mV toward the railed vout through the bench's 1 kOhm. A divided
       reference has tens of kOhm.
     - risk on offset and wake time with a real reference
     - Break-before-make gates on both edges and a half-size dummy on the vref switch. The
       output is parked near vref, so the loop closes with a small error.
     - divider_offset, divider_wake_time and divider_vref_excursion (100 kOhm and 10 pF, tt
       and ss_cold)
   * - 30
     - At ff_hot the step is 0.467 mV and the worst of 8 wake samples was 0.320 mV, while the
       model's 1,000 draws gave 0.263 mV at worst, because the model leaves out decision
       errors, switch charge and leakage.
     - risk on offset_after_trim in production
     - A record of 40 wake-ups at ff_hot, each compared with an ideal search on the closed-loop
       levels of the same mismatch sample, and the differences as terms of the yield model.
     - the ff_hot record (Records outside CI, "Wake-ups at ff_hot against their own levels")
   * - 31
     - The phase margin was taken as 180 deg less the magnitude of the wrapped phase, so a
       crossing at -206 deg read +26 deg. The unit tests shared that fold.
     - a binding row could pass an unstable loop
     - The margin is taken from the phase kept continuous from DC and may go negative. The tests
       compare it with a reference computed from the poles, without unwrapping. A loop of
       1e5/((1+s/30 Hz)(1+s/400 kHz)^3) reads -74.75 deg, its margin by hand (unity at
       569.5 kHz, phase -254.75 deg); the review had given -75.6 deg for it.
     - the measurement's unit tests; cc2_to_v2, which now reads -26.0 deg at 100 pF and tt
   * - 32
     - The model's tests had known answers for the gain and the first two poles at a small
       gm3/gmf only, so a factor of 2 in the third pole, either zero, the gm3/gmf term or the
       noise referral of stage2 and stage3 passed.
     - the model could be wrong by 2 unseen
     - Known-answer cases at the tt block values, against the roots of the small-signal nodal
       equations. They found the stage3 noise referral 21 % low at 10 kHz, which is mended.
     - the model's unit tests
   * - 33
     - The proof of the netlist against the RTL ran on one abstract clock, so a flop moved to
       the other clock edge proved equal, and the logic bench ran on the RTL only (1667
       failures on such a netlist).
     - a timing slip could pass every digital check
     - The proof models each flop's own clock edge, and the logic bench runs on the RTL and on
       the synthesised netlist.
     - logic_bench (both runs counted); the netlist tests with the flop moved
   * - 34
     - The flow synthesised the RTL itself (96 cells, some that the project's synthesis does not
       use) and timed and routed that, while the benches simulated the 89-cell netlist.
     - the flow rows judged a netlist that nothing simulates
     - The flow places the simulated netlist, and the flow bench runs the logic bench on the
       routed netlist and counts its failures as violations.
     - flow_routed, slack_slow, slack_fast
   * - 35
     - The core's ports are text labels on inner metal spines, with no pin shapes and no
       boundary.
     - the block cannot be integrated as drawn
     - Not built yet: pin shapes on a boundary come with the drawn analog macro.
     - not covered yet
   * - 36
     - The right-end dummies of the input pair rows were fingers of the tail and the stage2
       load, which LVS cannot see.
     - degrades the pair's matching
     - Each dummy names the device that it matches and is drawn at its finger, and the layout
       script checks the drawn dummies against the device and the stage1 schematic.
     - the layout script's own check and its tests
   * - 37
     - The layout rule script passed an empty core and the core without Activ.
     - a check that could not run passed
     - The script fails when a layer that a rule needs is not drawn, unless the caller names
       it absent with a reason.
     - the rule script's tests
   * - 38
     - Every joint is one via cut, and the 300 uA output branch passes two single via3 cuts in
       series, with no current-density check.
     - reliability risk at 85 C
     - Not built yet: via arrays sized from the kit's limits come with the drawn analog macro.
     - not covered yet
   * - 39
     - Spines are ordered by first appearance, which couples inp and inn unequally to v2 and
       vbp and puts about 18 fF between v1 and vf.
     - degrades offset and the comparator's isolation
     - Not built yet: ordered and shielded spines come with the drawn analog macro.
     - not covered yet
   * - 40
     - For the class-AB mode, the inner capacitor acts as Cc2 + (Cc1 + Cc2)/A2 at the finite
       stage2 gain, which leaves 46 deg at 10 nF and ff_hot with the planned Cc1.
     - blocks the class-AB rows
     - Cc1 and the quiescent current sized together at ff_hot: Cc1b of 12.7 pF beside Cc1's
       4 pF and 777 uA of quiescent current at tt (model bench of the CI run of 2026-12-26,
       19:04 UTC), held within 30 % by a replica control
       whose reference comes from long devices on vbn. The model carries the A2 term.
     - phase_margin_ab at 1 to 10 nF, quiescent_current_ab, model_agreement_ab
   * - 41
     - At ab = 1 the output cannot settle in the 2 us between loop close and rdy with the plates
       held at vss.
     - blocks the class-AB wake rows
     - Plates held at the v1 replica while trim is high; the class-AB drive kept off until the
       first search by the controller's armed; the search one settling cycle shorter in both
       modes; rdy four edges after the last decision at ab = 1 against two at ab = 0. One cycle
       a bit stays out of reach (wrong decisions at ss_cold and ff_hot). A second PMOS output
       at ab = 1 keeps v2 off its rail on a large step, and the slew into 10 nF is then set by
       the stage1 tail and Cc1, about 0.3 V/us at ss_cold.
     - wake_time_ab and ready_after_settling_ab from a load held at 0 V and at vdd, 1 and 10 nF,
       ss_cold; ready_after_settling for class A
   * - 42
     - A class-AB drive enabled by ab alone would be turned fully on in power-down, where stage2
       clamps v2 to vdd.
     - blocks power-down at ab = 1
     - The class-AB drive runs only while ab, armed and not trim, through series cut-offs on
       its output mirror and its references, and lg is clamped to vdd otherwise. The stage3
       common source has its own series cut-off while parked.
     - powerdown_current_ab at ff_hot, search_current_ab at tt; search_current and
       powerdown_current for class A
   * - 43
     - Loop close still moved vref: about 12 fC from the vref switch as it opens and 14 to
       25 fC from the v1 step through the pair's gate-drain overlap.
     - risk on offset and wake time with a real reference
     - A half-size dummy on the vref switch, the Miller plates held at the v1 replica, vf held
       at the follower's own level, and dummies on v1 driven in step with the Miller switches.
       Cc1b's T-switch has dummies of its own on v1. At ab = 1 the slewing output moves the
       vref pin by up to 34 mV through 1 kOhm before rdy; a class-AB wake-up from 100 kOhm
       and 10 pF was run once on the schematic (0.221 mV after trim), and no row holds it.
     - divider_vref_excursion at tt and ss_cold (class A); the datasheet, section "Class-AB
       mode"
   * - 44
     - CI holds about 39 whole-IP runs at 290 to 375 CPU s, and the class-AB rows and an
       extracted macro would add to each.
     - CI gate at risk
     - The cost of one wake run is recorded, and the new rows reuse the runs of the existing
       ones where they can. One extracted class-AB wake run took 456 s of ngspice analysis
       time against 327 to 456 s for the class-A runs in ``make test`` of 2026-12-26, 17:28 UTC
       (commit 33b5aab, eight at a time on 8 cores), and the class-A runs end 2 us earlier than before, with rdy.
     - CI time in the README; the whole-IP transient notes
   * - 45
     - At loop close the output devices restart from the level of v2 that the last decision
       left. In the mismatch samples whose last decision leaves v2 low, vout dips by up to
       113 mV at tt and 133 mV at ff_hot (100 pF) 7 ns after loop close, rebounds by up to
       27 mV and is back within 10 mV of vref after at most 71 ns (make test of 2026-12-26,
       11:10 UTC, wake runs of offset_after_trim).
     - a glitch on vout while rdy is low; no row of the specification judges it
     - Not built: an equalising pulse across loop close, or v2 held at the replica's level as
       the output is released, would start the output from balance. The datasheet gives the
       glitch and says that vout is not to be used before rdy; the open item stands on the
       pending list.
     - wake_time and parked_low_wake_time (0.1 % before rdy); the datasheet, section "Search
       and loop close"
   * - 46
     - Between pd falling and the first rise of trim the loop runs closed while the bias and the
       stages start, and vout overshoots from where its load held it to 0.53 to 0.57 V at tt
       and 0.83 to 0.93 V at ss_cold (vref 0.3 V, 100 and 150 pF), back within 3 mV of vref
       after at most 1.12 us (the same run). The design before the output was parked did the
       same (about 0.6 V at tt in its datasheet plot of 2026-12-26, 00:26 UTC).
     - a large excursion on vout while rdy is low, at every wake-up from power-down; no row of
       the specification judges it
     - Not built: the output could stay parked from pd until the first loop close, which needs
       a park signal from the controller in place of trim at stage3. The datasheet gives the
       excursion; the open item stands on the pending list.
     - the datasheet, section "Search and loop close"
   * - 47
     - At ab = 1, 1 nF, ff devices, 1.32 V, -20 C, the class-AB drive's peak past the unity
       crossing reaches unity: the loop oscillates.
     - unstable output
     - Not built; on the pending list.
     - none
