# Hoylen

Hoylen is a precision reference buffer for IHP SG13G2 that runs from a single 1.08 to 1.32 V supply and trims its own offset each time it wakes. It buffers a 0.25 to 0.35 V reference onto 50 to 150 pF, or onto 1 to 10 nF with its class-AB output (pin ab) (at 1 nF the loop oscillates with ff devices at 1.32 V and -20 C). Three plain gain stages give the loop gain, and reversed nested Miller compensation (RNMC) keeps them stable, with a source follower in the inner loop in place of the right-half-plane zero. At wake-up the Miller capacitors are switched out, both inputs are tied to vref and the output stage is parked, so that vout is held by its load and draws no current. The first two stages and a small replica of the output stage then act as an open-loop comparator, and a successive-approximation controller on sg13g2_stdcell searches a 6-bit current trim in the first stage, from a 1 MHz clock.

```
vref ──┬───────────────────────────────── inp
vfb ───┴─[inswitch]── inn        (trim: inn = vref, break-before-make)
          ┌────────────┐ v1 ┌───────────┐ v2  ┌──────────────────────────┐
inp ─────►│ stage1     │───►│ stage2    │──┬─►│ stage3                   │──► vout
inn ─────►│ PMOS pair  │    │ NMOS CS   │  │  │ PMOS CS, NMOS mirror,    │
          │ NMOS mirror│    │ inverting │  │  │ NMOS output, PMOS load   │
          └──▲────▲────┘    └───────────┘  │  │ on lg; follower on v2: vf│
            ia    ib (v1, d1)              │  │ parked while trim is high│
          ┌──┴────┴────┐                   │  └────────────▲─────────────┘
code ────►│ trimdac 6b │                   ├─►[abdrive]────┘ lg (ab = 1: class AB)
trim ────►│ + half step│                   └─►[replica]──► vrep (on while trim is high)
          └────────────┘     comp: Cc1 vout to v1, Cc2 vf to v1, Cc1b vout to v1 at ab = 1,
                                   through T-switches that open while trim is high,
                                   plates held at a v1 replica
                             bias: weak-inversion beta multiplier, vbn and vbp
                             decide: vrep against vref while trim is high, into cmp
                             sar: clk, en, pd, ab, cmp in; trim, eq, armed, code, rdy out
```

The core (stage1, stage2, stage3 with the follower, the class-AB drive, the replica, Cc1, Cc1b and Cc2 with their switches) is drawn in KLayout from the kit's PCells, with a common-centroid input pair, and every bench of the whole buffer simulates its extracted netlist. The bias, the input switch, the trim DAC, the comparator and the controller are simulated from their SPICE netlists. A Python model of the loop, fitted to block runs at each corner, predicts the unity-gain frequency within 1.6 % in class A and 6.1 % in class AB, and the controller is placed and routed by the kit's stock OpenROAD flow.

The datasheet, with pins, modes, timing, the electrical table, supply current in each mode and the main curves, is doc/datasheet.rst.

![layout of the core](doc/hoylen_core_layout.png)

## Results

Every figure below comes from the CI run, `.ci/run` on a clean clone of main at commit b7ced02 (started 2026-12-26, 19:04 UTC, alone on the 8 cores), whose report is build/signoff/hoylen/report.json, with the core extracted from the layout and every other block from its schematic. Both configurations ended SIGNOFF PASS. Where a row has several runs at a corner, the worst is given.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| dc_gain | 75 dB or more | 88.55 dB | 89.69 dB | 85.32 dB | met |
| unity_gain_frequency | 2 MHz or more | 5.42 MHz | 4.11 MHz | 6.95 MHz | met |
| phase_margin, 50 to 150 pF | 55 deg or more | 66.4 deg | 71.4 deg | 61.0 deg | met, worst at 150 pF |
| offset_after_trim, 8 samples | 0.5 mV or less | 0.209 mV | 0.140 mV | 0.247 mV | met |
| wake_time, 50 and 150 pF | 20 us or less | | 16.98 us | | met |
| supply_current | 1200 uA or less | 382.8 uA | | | met |
| powerdown_current | 5 uA or less | | | 2.14 uA | met |
| input_noise at 10 kHz (stretch) | 50 nV/rtHz or less | 47.8 | 46.8 | 48.8 | met; it is also missed at 85 C with ss devices at 1.08 V and with tt devices at 1.32 V |
| step_settling (stretch) | 1000 ns or less | 139 ns | 221 ns | 123 ns | met |
| function_typical, vref 0.25, 0.3, 0.35 V | 0.5 mV or less | 0.127 mV | | | met |
| function_corners, vref 0.25, 0.3, 0.35 V | 0.5 mV or less | 0.127 mV | 0.106 mV | 0.081 mV | met |
| bias_startup | 20 us or less | 1.61 us | 2.10 us | 1.35 us | met |
| model_agreement, model against transistors | 15 % or less | 1.20 % | 1.43 % | 1.57 % | met (model) |
| logic_bench, 385 cases on the RTL and on the synthesised netlist | no failure | 0 | | | met |
| logic_reset, RTL and synthesised netlist | no unknown output | 0 | | | met |
| flow_routed, with the logic bench on the routed netlist | no violation | 0 | | | met |
| slack_slow, slack_fast, 5 % derate | 0 ns or more | 0.317 ns, 0.132 ns | | | met |

The project adds its own rows, judged in the same run:

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| bias_wake: bias settled after pd falls | 3 us or less | 1.54 us | 2.10 us | 1.24 us |
| wake_early_edge: offset with en 20 ns before a clock edge, 150 pF | 0.5 mV or less | 0.123 mV | 0.102 mV | 0.075 mV |
| decision_overdrive: wrong decisions 20 uV from the trip point, from the opposite rail, 150 pF, 8 samples, cmp loaded by a flop input | none | | 0 | |
| loop_settles: ripple 3 us after a 1 mV step, 50 to 150 pF | 50 uV or less | 0 | 0 | 0 |
| search_cycles: trim cycles of a wake-up, vref 0.3 V | exactly 12 | 12 | | |
| search_current: highest 100 ns average of the supply from en to rdy, 8 samples | 1200 uA or less | 447 uA | | |
| search_current_corners (stretch, printed) | 1200 uA or less | | 307 uA | 632 uA |
| divider_offset: vref from 100 kOhm with 10 pF, 150 pF | 0.5 mV or less | 0.120 mV | 0.097 mV | |
| divider_wake_time, the same wake-ups | 20 us or less | 16.98 us | 16.98 us | |
| divider_vref_excursion: vref pin from its source, loop close to rdy | 2 mV or less | 0.99 mV | 0.70 mV | |
| parked_low_wake_time: vout held at 0 V until loop close, 150 pF | 20 us or less | | 16.98 us | |
| parked_low_offset, the same wake-up | 0.5 mV or less | | 0.100 mV | |
| search_landing (stretch): where the search lands against the closed-loop levels, 8 samples | -30 to 30 uV | | -10.0 to 1.4 uV | |
| dc_gain_range: vref 0.25 and 0.35 V, 50 and 150 pF | 75 dB or more | 87.78 dB | 89.08 dB | 84.08 dB |
| unity_gain_frequency_range, the same runs | 2 MHz or more | 5.38 MHz | 4.07 MHz | 6.86 MHz |
| phase_margin_range, the same runs | 55 deg or more | 66.3 deg | 71.3 deg | 60.8 deg |
| trim_step, code held, closed loop | 0.356 to 0.394 mV | 0.386 mV | | |
| trim_range, code held, closed loop | 12 mV or more | 12.35 mV | | |
| trim_range_cold and trim_range_hot (stretch) | 12 mV or more | | 10.30 mV, missed | 14.93 mV |

The class-AB rows, at ab = 1 with the core extracted, in the same run:

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| dc_gain_ab, 1 and 10 nF | 75 dB or more | 93.73 dB | 94.73 dB | 91.33 dB |
| unity_gain_frequency_ab, 10 nF | 0.5 MHz or more | 1.32 MHz | 1.01 MHz | 1.66 MHz |
| phase_margin_ab, worst crossing, 1, 2.2, 4.7 and 10 nF | 55 deg or more | 63.7 deg | 70.1 deg | 56.5 deg |
| loop_settles_ab: ripple 3 us after a 1 mV step, 1 and 10 nF | 50 uV or less | 0 | 0 | 0 |
| step_settling_ab: 100 mV step to 0.1 %, 10 nF | 5 us or less | 1.48 us | 1.39 us | 1.54 us |
| load_step_ab: 0 to 1 mA sourced and back, 100 ns edges, 10 nF | 20 mV or less away | 4.18 mV | 4.71 mV | 4.10 mV |
| load_recovery_ab: the same, 5 us after each edge | 0.3 mV or less | 0.035 mV | 0.036 mV | 0.042 mV |
| quiescent_current_ab (block run) | within 30 % of tt, 544 to 1010 uA | 777 uA | 613 uA | 990 uA |
| ab_drive_start: drive started with the load at 0.2 V and v1 at its rail | 5 us or less | 4.48 us | 4.96 us | 4.08 us |
| ab_drive_settles: supply ripple over the last 2 us after the start | 1 % or less | 0.013 % | 0.029 % | 0.006 % |
| supply_current_ab, closed loop, 10 nF | 1200 uA or less | 984 uA | | |
| search_current_ab: highest 100 ns of the supply while trim is high | 1200 uA or less | 261 uA | | |
| offset_after_trim_ab, 10 nF, vref 0.25, 0.3, 0.35 V at tt | 0.5 mV or less | 0.215 mV | 0.241 mV | 0.154 mV |
| wake_time_ab: load held at 0 V or at vdd, 1 and 10 nF | 20 us or less | | 19.98 us | |
| ready_after_settling_ab: from 0.1 % to rdy, the same wake-ups | 0 us or more | | 0.34 us | |
| ready_after_settling: the class-A wake_time runs | 0 us or more | | 1.16 us | |
| powerdown_current_ab | 5 uA or less | | | 2.18 uA |
| model_agreement_ab, 10 nF | 15 % or less | 5.47 % | 4.79 % | 6.05 % (model) |

A wake-up that finds the load discharged charges it at loop close, at 2.3 to 2.6 mA for about a microsecond into 10 nF at tt and ff_hot, where the search itself draws at most 261 uA in any 100 ns. That charge is the load's, and the datasheet gives it under "Class-AB mode" with the other states of the mode.

The model fits the three poles and two zeros of the reversed nested Miller loop to block runs of each stage at the corner and predicts 5.35, 4.05 and 6.84 MHz against the transistors' 5.42, 4.11 and 6.95 MHz in class A at 100 pF, and 1.25, 0.96 and 1.56 MHz against 1.32, 1.01 and 1.66 MHz in class AB at 10 nF. Its second pole carries stage2's finite gain, which makes the inner capacitor act as Cc2 + (Cc1 + Cc2)/A2. Its phase margin reads 3 to 9 degrees high, because the form leaves out the poles at v2, the stage3 mirror, the class-AB drive's mirrors and the switches. The datasheet gives its poles and zeros.

The trim step is a share of the bias current over gm1, so it follows absolute temperature. The same run gives 0.386 mV a step and 12.35 mV of range at tt, 0.322 to 0.330 mV and 10.30 to 10.57 mV over the 8 ss_cold samples, and 0.467 mV and 14.93 mV at ff_hot. The cold range therefore misses the specification's 12 mV by design. The stretch row says so without gating, and the pending list carries it. It still covers the untrimmed error with room to spare: `make trim-yield` (2026-12-25, 23:03 to 23:30 UTC, before the output was parked during the search; the trim and DAC benches hold the loop closed, where the change adds series switches in the output branches and a replica that is off) runs the trim bench over 100 mismatch samples at each corner (untrimmed sigma 0.90, 0.96 and 0.84 mV, smallest range 11.85, 9.79 and 14.41 mV), the DAC over all 64 codes in 40 samples a corner (largest DNL 0.37 of a step) and the model over 1,000 draws a corner, of which every one ends within 0.5 mV (worst 0.252, 0.194 and 0.263 mV). `make wake-record` (2026-12-26, 11:10 to 14:12 UTC) runs 40 wake-ups at ff_hot against the closed-loop levels of their own samples: the worst error after trim is 0.239 mV, 38 wake-ups end on the code of an ideal search on their own levels and two end one code below it on a near tie, and the model on those levels gives 0.31 mV at worst over 1,000 draws. Its record is under "Records outside CI", with `make noise-spectrum`, the input noise from 1 Hz to 10 MHz on the transistors and on the model.

signoff's table reads "met on the schematic" for every row of this configuration, and its values.csv names the netlist "schematic". The decks do simulate the extracted core: the run's notes list every block taken from a SPICE netlist, and hoylen_core is not among them, and its deck folders hold the extraction, with the fingers of each device merged into one instance. The model's block runs use the schematic leaves of the core, and its transistor loop gain the extraction. The core's own configuration, signoff/hoylen_core.toml, passes DRC, LVS and its dc_gain row on the extraction (85.43 dB worst, at ff_hot) in the same `make test`, and ends SIGNOFF PASS.

At ss_cold the ac bench's operating points on the extracted core converge only by source stepping or by ngspice's transient fallback, at every load and reference, and signoff notes it. The model bench's loop of the same extracted core at ss_cold converges by gmin stepping and gives 89.678 dB and 4.135 MHz against the ac bench's 89.673 dB and 4.135 MHz at 100 pF, and the ac bench's own transient holds vout within its ripple limit after a 1 mV step (loop_settles), so the fallback lands on the same operating point.

The wake time is set by the clock. rdy rises 16 clock periods after the first clock edge that sees en in class A, and 19 in class AB, and that edge comes at most one period after en, so the class-A wake_time row holds for any clock of 850 kHz or faster (17 periods within 20 us), and the class-AB wake-up needs the full 1 MHz (20 periods within 20 us, 19.98 us in the bench, whose first edge follows en by 0.98 us). The output has settled to 0.1 % before rdy rises in every wake run, in both modes (rows ready_after_settling and ready_after_settling_ab), except at 1 nF with ff devices at 1.32 V and -20 C, where the class-AB loop oscillates. The search decisions are shown at 1 MHz only.

Before the corners count as closed, each block's shortest bench was run once at the crossings of the specification's ranges, outside CI, by `make crossings`: ss devices at 1.08 V and -20 C with passives at their best case, ff devices at 1.08 V and 85 C, ff devices at 1.32 V and 85 C with passives at their worst case, and ss_cold for reference, the core extracted. Its run of 2026-12-26 (12:08 UTC, on commit add9ddc) met every binding row that those benches give: loop gain 83.7 to 91.0 dB and unity-gain frequency 4.08 to 6.41 MHz over vref 0.25 to 0.35 V, phase margin 62.7 deg at worst (ff at 1.08 V, 150 pF) with one unity crossing in every run, bias settled 1.65 us after the supply ramp and 0.47 us after pd at worst, no wrong decision 20 uV from the trip point, and the wake-ups (plain, vref from 100 kOhm with 10 pF, and vout held at 0 V until loop close) trimmed to 0.033 to 0.139 mV with rdy at 18.98 us, 260 to 496 uA in closed loop, at most 616 uA in any 100 ns from en to rdy, and the vref pin within 1.38 mV of its source from loop close to rdy. The trim step there is 0.321 to 0.466 mV and the range 10.27 to 14.91 mV, following temperature as above. The stretch row input_noise reads 50.5 nV/rtHz at ff, 1.32 V, 85 C with the passives at their worst case, 1 % over, and stays on the pending list. doc/ keeps the full record under "Records outside CI", section "Crossings of the specification's ranges". That run predates the class-AB mode, and `make crossings` was not run again on the present design, which adds the class-AB loop rows, the drive's start and one class-AB wake-up from a load held at 0 V at each crossing, and changes the class-A core too (bias decoupling, a wider core, a shorter search). Its figures stand for the earlier design only.

While trim is high the output stage is parked: its devices and their drivers carry no current, vout is held by its load, and a replica of the output stage on a small node vrep feeds the comparator. The search itself then draws 121 uA on average at tt in place of 278 uA, and the highest 100 ns average from en to rdy, 456 to 531 uA over the 8 tt samples, falls in the first 100 ns after loop close. At loop close the output devices restart from the level of v2 that the last decision left: in the samples whose last decision leaves v2 low, vout dips by up to 113 mV at tt and 133 mV at ff_hot (100 pF) for about 10 ns and is back within 10 mV after at most 71 ns, and within 0.1 % 0.5 to 0.65 us after loop close, 1.3 us or more before rdy rises. The datasheet gives these states, and the vref pin's, under "Search and loop close".

CI (`.ci/run` on a clean clone of main at commit b7ced02, in a new folder, started 2026-12-26, 19:04 UTC, alone on the 8 cores) passed in 3,252 s: the spec check of signoff/hoylen.toml 2,919 s and its five planted faults 248 s, both configurations SIGNOFF PASS. It used 21,392 s of user and 65 s of system CPU time, 21,457 CPU s in all, against 15,317 before the class-AB mode: its rows add nine wake runs and a power-down run, the larger extracted core costs a fifth more a run, and the class-A runs end 2 us earlier. On a machine with 2 cores that is about 10,730 s, 179 minutes, over the 120 minutes that CI is held to there, so the pending list carries it (ci-two-cores). The 52 wake runs and two power-down runs take about 20,700 s of it in ngspice's analysis time, and the whole-IP transient notes in doc/ give a run's cost. 54 minutes on 8 cores is within the 60 that CI is held to, and above the 30 that it aims at. Later commits change documents, plots, the plot script, the pending list and one comment in the controller's RTL only. CI ran again, `.ci/run` on a clean clone of main at commit 7f29647, whose changes since b7ced02 are of that kind (in a new folder, started 2026-12-27, 04:30 UTC, alone on the 8 cores): both configurations SIGNOFF PASS with the same figures, in 3,614 s (the spec check 3,228 s, its five planted faults 294 s), with 23,714 s of user and 82 s of system CPU time, 23,796 CPU s in all, about 198 minutes on 2 cores. That is 14 s over the 60 minutes that CI is held to on 8 cores, and 11 % more CPU time than the run at b7ced02 for the same circuits and benches; the cause of that difference was not looked into.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vref | input | reference, 0.25 to 0.35 V |
| vout | output | buffer output, 50 to 150 pF at ab = 0, 1 to 10 nF at ab = 1 |
| vfb | input | feedback sense, tied to vout at the load |
| clk | input | 1 MHz |
| en | input | a rising edge seen by a rising clock edge starts a wake-up trim |
| pd | input | asynchronous power-down and controller reset; must be high until vdd is valid |
| ab | input | output class, 0 for class A and 1 for class AB; static, changed only while pd is high |
| rdy | output | trim done and loop closed; low from the moment en rises until the search that en starts has ended |
| code5 to code0 | output | the trim code |

With pd high the bias is off, every node that could float is clamped, vout is high impedance and the controller is reset to code 100000. With pd low the part trims after each rising edge of en and otherwise runs in closed loop with the held code. The controller has no power-on reset of its own, so pd must be held high while the supply rises; every unused controller state returns to idle at the next clock edge.

en passes two synchroniser flops, and the search starts on the next clock edge. trim is then high for 12 cycles, two for each of the six bits, from bit 5 down. The output devices and their drivers carry no current while trim is high, and the comparator reads the replica's output vrep against vref. The equalising pulse eq shorts v1 to d1 for the first half cycle of every bit, so each decision starts from balance. The loop closes after bit 0, with the vref switch open before the vfb switch closes, and rdy rises two cycles later in class A, 16 to 17 us after en depending on the clock phase, and five cycles later in class AB, 19 to 20 us after en, so that 10 nF can settle from either rail first.

An en that is high across a rising clock edge starts a full search and cancels any search still running, and rdy stays low from the rising edge of en until that search ends. An en pulse that no rising clock edge sees starts nothing, and rdy is then low only while en is high. pd overrides en at any time.

## Sources

| path | contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block (hoylen_bias, hoylen_inswitch, hoylen_stage1, hoylen_stage2, hoylen_stage3, hoylen_abdrive, hoylen_replica, hoylen_comp, hoylen_decide), the levels hoylen_core, hoylen_analog and hoylen, and hoylen_trimdac.sp, generated by gen_trimdac.py |
| layout/ | hoylen_core.py, which draws the core from the kit's PCells and checks its dummies; rules.py, the project's own check of LU.b and the wide-metal spacing; merge_fingers.py, which merges the fingers of each device in Magic's extraction of the core for the whole-IP benches; picture.py, which draws the layout pictures |
| rtl/ | hoylen_sar.sv, the Yosys script (synthesis, a JSON view and a proof of the netlist against the RTL that models each flop's own clock edge) and json_spice.py, which writes the synthesised netlist as SPICE with the kit's port order |
| flow/ | run.sh, which places and routes the synthesised netlist of the controller with the kit's stock OpenROAD flow, times it at the slow and fast corners with OpenSTA and runs the logic bench on the routed netlist, with its configuration, constraints and figure script |
| model/ | the Python model: rnmc.py (loop gain, poles and zeros), blocks.py (block runs that give its parameters), noise.py, trim.py (the search), bench.py (the model bench), spectrum.py, trim_yield.py and wake_record.py (records) |
| benches/ | ngspice decks (ac, noise, step, loadstep, abstart, wake, powerdown, startup, decision, trim, core_ac, and wake_levels for the ff_hot record), measure.py, which takes the figures from the tables that the decks write, levels.py, which compares a wake-up with the levels of its own sample, spread.py, which sums up the trim spread, dac.py, the closed-loop error at every code, and the controller's Icarus benches (logic.py with logic_tb.sv on the RTL and the synthesised netlist, reset.py with reset_tb.sv) |
| signoff/ | hoylen.toml (the whole buffer) and hoylen_core.toml (the drawn core), the copies of the locked limits, the pending list, crossings/hoylen_crossings.toml with the extra corners of `make crossings`, and records/hoylen_records.toml with the benches of the records |
| tests/ | unit tests of the measurements, the model, the netlister, the flow's figures, the controller benches, the plots' readers and the layout rule script, their inputs in cases/, and in faults/ the planted faults |
| doc/ | the datasheet, the design review table, design failures, whole-IP transient notes, the records of the make targets outside CI, plots.py, which draws the datasheet's plots, and the plots and layout pictures |

Six faults are planted, each a patch applied to a copy by signoff: Cc2 returned to v2 in the schematic and the layout (caught by phase_margin, which reads -60.6 deg at 100 pF and -134.2 deg at 50 pF at tt on the extracted core), each bias resistor piece drawn at the length of the whole resistor (caught by unity_gain_frequency, 1.18 MHz at ss_cold), one half of the input pair with its drain open in the layout (caught by LVS), bit 2 of the search decided on the wrong sign of cmp (caught by logic_bench, 750 failures: 375 on the RTL and 375 on the synthesised netlist), trim never high (caught by search_cycles), and Cc1b's switches, dummies and holders driven by the wrong polarity of ab in the schematic and the layout alike, so that Cc1b is in at ab = 0 and out at ab = 1 (caught by phase_margin_ab, 9.2 deg at ff_hot and 10 nF in the run before CI). A doubled bias resistor was tried first for the model fault and passes the loop rows, with 2.22 MHz at ss_cold, so the design has margin for half its bias current. The flow places the synthesised netlist that the benches simulate, and its bench runs the logic bench on the routed netlist.

## Building and testing

The tools needed are ngspice, Yosys with read_slang, KLayout, Magic and netgen, Icarus Verilog, OpenROAD with the OpenROAD flow scripts (FLOW_HOME, /opt/orfs/flow by default), and `signoff`, the sign-off command of the design machines, which is not part of the repository. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list in signoff/pending. The plots need matplotlib, which CI does not use; it is installed from PyPI into an environment of its own (`python3 -m venv DIR; DIR/bin/pip install matplotlib`) and named by `make plots PLOT_PYTHON=DIR/bin/python`.

```
export PDK_ROOT=/opt/pdk
make
```

`make` synthesises the controller to build/hoylen_sar.spice, checks the generated trim DAC netlist against its script, draws the core, and runs one wake-up at tt, printing its code, offset, wake time and supply current. The test command, which CI runs in its own checkout, is:

```
make test
```

It runs the unit tests, the layout rule script on the core and `signoff run` on each configuration in signoff/. Longer records are make targets outside CI, and doc/ keeps their results with the date of each run: `make trim-yield` (with `make dac-linearity`), `make noise-spectrum`, `make trim-spread`, `make crossings` and `make wake-record`, which runs 40 wake-ups at ff_hot against the closed-loop levels of their own mismatch samples. `make logic` runs the controller's two Icarus benches, `make flow` the OpenROAD flow, and `make plots` redraws the datasheet's plots.
