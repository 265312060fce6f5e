# Hoylen

Hoylen is a precision reference buffer for IHP SG13G2 that runs from a single 1.08 to 1.32 V supply and trims its own offset each time it wakes. It buffers a 0.25 to 0.35 V reference onto 50 to 150 pF. Three plain gain stages give the loop gain, and reversed nested Miller compensation (RNMC) keeps them stable, with a source follower in the inner loop in place of the right-half-plane zero. At wake-up the Miller capacitors are switched out, both inputs are tied to vref, and the three stages act as an open-loop comparator. A successive-approximation controller on sg13g2_stdcell then searches a 6-bit current trim in the first stage, from a 1 MHz clock.

```
vref ──┬───────────────────────────────── inp
vfb ───┴─[inswitch]── inn        (trim: inn = vref)
          ┌────────────┐ v1 ┌───────────┐ v2 ┌─────────────────────────┐
inp ─────►│ stage1     │───►│ stage2    │───►│ stage3                  │──► vout
inn ─────►│ PMOS pair  │    │ NMOS CS   │    │ PMOS CS, NMOS mirror,   │
          │ NMOS mirror│    │ inverting │    │ NMOS class-A output;    │
          └──▲────▲────┘    └───────────┘    │ NMOS follower on v2: vf │
            ia    ib (v1, d1)                 └─────────────────────────┘
          ┌──┴────┴────┐     comp: Cc1 vout to v1, Cc2 vf to v1, through T-switches
code ────►│ trimdac 6b │           that open while trim is high
trim ────►│ + half step│     bias: weak-inversion beta multiplier, vbn and vbp
          └────────────┘     decide: vout against vref while trim is high, into cmp
                             sar: clk, en, pd, cmp in; trim, eq, code, rdy out
```

The core (stage1, stage2, stage3 with the follower, Cc1 and Cc2 with their switches) is drawn in KLayout from the kit's PCells, with a common-centroid input pair, and every bench of the whole buffer simulates its extracted netlist. The bias, the input switch, the trim DAC, the comparator and the controller are simulated from their SPICE netlists.

![layout of the core](doc/hoylen_core_layout.png)

## Results

Every figure below comes from the run `signoff run signoff/hoylen.toml` of 2026-12-25 (started 19:46 UTC, 1780 s on 8 cores, 13,900 CPU s), whose report is build/signoff/hoylen/report.json, with the core extracted from the layout and every other block from its schematic. The CI run repeats it. Where a row has several runs at a corner, the worst is given.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| dc_gain | 75 dB or more | 88.75 dB | 89.85 dB | 85.71 dB | met |
| unity_gain_frequency | 2 MHz or more | 5.43 MHz | 4.13 MHz | 6.91 MHz | met |
| phase_margin, 50 to 150 pF | 55 deg or more | 67.9 deg | 73.1 deg | 62.7 deg | met, worst at 150 pF |
| offset_after_trim, 8 samples | 0.5 mV or less | 0.218 mV | 0.126 mV | 0.320 mV | met |
| wake_time, 50 and 150 pF | 20 us or less | | 18.98 us | | met |
| supply_current | 1200 uA or less | 410.4 uA | | | met |
| powerdown_current | 5 uA or less | | | 1.72 uA | met |
| input_noise at 10 kHz (stretch) | 50 nV/rtHz or less | 47.8 | 46.8 | 48.8 | met |
| step_settling (stretch) | 1000 ns or less | 186 ns | 252 ns | 155 ns | met |
| function_typical, vref 0.25, 0.3, 0.35 V | 0.5 mV or less | 0.135 mV | | | met |
| function_corners, vref 0.25, 0.3, 0.35 V | 0.5 mV or less | 0.135 mV | 0.113 mV | 0.167 mV | met |
| bias_startup | 20 us or less | 1.47 us | 1.64 us | 1.23 us | met |
| model_agreement | 15 % or less | | | | pending, the model is not built yet |
| logic_bench, logic_reset | no failure, no unknown output | | | | pending, not built yet |
| flow_routed, slack_slow, slack_fast | no violation, no negative slack | | | | pending, not built yet |

The project adds its own rows, judged in the same run:

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| bias_wake: bias settled after pd falls | 3 us or less | 0.38 us | 0.47 us | 0.38 us |
| wake_early_edge: offset with en 20 ns before a clock edge, 150 pF | 0.5 mV or less | 0.130 mV | 0.104 mV | 0.164 mV |
| decision_overdrive: wrong decisions 20 uV from the trip point, from the opposite rail, 150 pF | none | | 0 | |
| loop_settles: ripple 3 us after a 1 mV step, 50 to 150 pF | 50 uV or less | 0 | 0 | 0 |
| trim_step, code held, closed loop | 0.356 to 0.394 mV | 0.386 mV | | |
| trim_range, code held, closed loop | 12 mV or more | 12.35 mV | | |
| trim_range_cold and trim_range_hot (stretch) | 12 mV or more | | 10.11 mV, missed | 14.93 mV |

The trim step is a share of the bias current over gm1, so it follows absolute temperature. The same run gives 0.386 mV a step and 12.35 mV of range at tt, 0.316 to 0.334 mV and 10.11 to 10.68 mV over the 8 ss_cold samples, and 0.467 mV and 14.93 mV at ff_hot. The cold range therefore misses the specification's 12 mV by design; the stretch row says so without gating, and the pending list carries it. It still covers the untrimmed offset with room to spare: `make trim-spread` (2026-12-25, 20:17 UTC, extracted core), over 100 mismatch samples at ss_cold, gave a starting offset of 0.058 mV mean and 0.955 mV sigma, and a smallest range of 9.79 mV, against 4.36 mV for the mean plus 4.5 sigma; the smallest range would cover a sigma of 2.16 mV. doc/ keeps this record under "Records outside CI", section "Trim range against the untrimmed offset".

signoff's table reads "met on the schematic" for every row of this configuration, and its values.csv names the netlist "schematic". The decks do simulate the extracted core: the run's notes list every block taken from a SPICE netlist, and hoylen_core is not among them, and its deck folders hold the extraction. The core's own configuration, signoff/hoylen_core.toml, passes DRC, LVS and its dc_gain row on the extraction (85.71 dB worst, at ff_hot, in its run of 2026-12-25, 20:19 UTC) and ends SIGNOFF PASS.

The wake time is set by the clock. rdy rises 18 clock periods after the first clock edge that sees en, and that edge comes at most one period after en, so the wake_time row holds for any clock of 950 kHz or faster (19 periods within 20 us). The output has settled to 0.1 % before rdy rises in every run. The search decisions are shown at 1 MHz only.

Before the corners count as closed, each block's shortest bench was run once at the crossings of the specification's ranges, outside CI, by `make crossings`: ss devices at 1.08 V and -20 C with passives at their best case, ff devices at 1.08 V and 85 C, ff devices at 1.32 V and 85 C with passives at their worst case, and ss_cold for reference, the core extracted. Its run of 2026-12-25 (20:20 UTC, 415 s) met every binding row that those benches give: loop gain 85.3 to 90.6 dB, unity-gain frequency 4.09 to 6.39 MHz, phase margin 64.0 deg at worst (ff at 1.08 V, 150 pF) with one unity crossing at every load, bias settled 1.65 us after the supply ramp and 0.47 us after pd at worst, no wrong decision 20 uV from the trip point, and one wake-up at each crossing trimmed to 0.080 to 0.139 mV with rdy at 18.98 us and 278 to 527 uA in closed loop. The trim step there is 0.321 to 0.466 mV and the range 10.27 to 14.91 mV, following temperature as above. The stretch row input_noise reads 50.5 nV/rtHz at ff, 1.32 V, 85 C with the passives at their worst case, 1 % over, and stays on the pending list. doc/ keeps the full record under "Records outside CI", section "Crossings of the specification's ranges".

In the signoff run above, one whole-IP wake run took 314 to 354 s of ngspice analysis time at tt and 320 to 374 s at ss_cold, eight runs sharing the 8 cores, against about 380 s at tt before, when the same deck stopped at ss_cold; the notes on the whole-IP transient in doc/ give its solver settings and where the time goes. The powered-down operating point of the whole IP converges at ss_cold only with KLU, because inner nodes of the controller's flops in reset are held by leakage alone, so the wake and power-down decks run with KLU and the item stays open on the pending list. CI (.ci/run on a clean clone of main beside the shared folder, 2026-12-25, 21:08 UTC) took 1867 s on 8 cores, compared the lock, and gave the same figures as the signoff run above to every digit of its values.csv.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vref | input | reference, 0.25 to 0.35 V |
| vout | output | buffer output, 50 to 150 pF |
| vfb | input | feedback sense, tied to vout at the load |
| clk | input | 1 MHz |
| en | input | a rising edge while pd is low starts a wake-up trim; hold it high for two clock cycles or more |
| pd | input | asynchronous power-down and controller reset; must be high until vdd is valid |
| rdy | output | trim done and loop closed; low from the moment en rises |
| code5 to code0 | output | the trim code |

With pd high the bias is off, every node that could float is clamped, vout is high impedance and the controller is reset to code 100000. With pd low the part trims after each rising edge of en and otherwise runs in closed loop with the held code. The controller has no power-on reset of its own, so pd must be held high while the supply rises; every unused controller state returns to idle at the next clock edge.

en passes two synchroniser flops, and the search starts on the next clock edge. trim is then high for 14 cycles: two in which the bias and the trim current settle, and two for each of the six bits, from bit 5 down. The equalising pulse eq shorts v1 to d1 for the first half cycle of every bit, so each decision starts from balance. The loop closes after bit 0, and rdy rises two cycles later, 18 to 19 us after en depending on the clock phase.

## Sources

| path | contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block (hoylen_bias, hoylen_inswitch, hoylen_stage1, hoylen_stage2, hoylen_stage3, hoylen_comp, hoylen_decide), the levels hoylen_core, hoylen_analog and hoylen, and hoylen_trimdac.sp, generated by gen_trimdac.py |
| layout/ | hoylen_core.py, which draws the core from the kit's PCells; rules.py, the project's own check of LU.b and the wide-metal spacing; picture.py, which draws doc/hoylen_core_layout.png |
| rtl/ | hoylen_sar.sv, the Yosys script (synthesis and a proof of the netlist against the RTL) and the converter that writes the synthesised netlist as SPICE |
| benches/ | ngspice decks (ac, noise, step, wake, powerdown, startup, decision, trim, core_ac), measure.py, which takes the figures from the tables that the decks write, and spread.py, which sums up the trim spread |
| signoff/ | hoylen.toml (the whole buffer) and hoylen_core.toml (the drawn core), the copies of the locked limits, the pending list, and crossings/hoylen_crossings.toml with the extra corners of `make crossings` |
| tests/ | unit tests of the measurements and of the layout rule script, and in faults/ the planted faults |
| doc/ | design review table, design failures, whole-IP transient notes, the records of the make targets outside CI, and the layout picture |

Two faults are planted, each a patch applied to a copy by signoff: Cc2 returned to v2 in the schematic and the layout (caught by phase_margin: 8.3 degrees at 100 pF at tt on the extracted core, in the fault run of the signoff run of 2026-12-25, 19:46 UTC), and one half of the input pair with its drain open in the layout (caught by LVS).

## Building and testing

The tools needed are ngspice, Yosys with read_slang, KLayout, Magic and netgen, and `signoff`, the sign-off command of the design machines, which is not part of the repository. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list in signoff/pending.

```
export PDK_ROOT=/opt/pdk
make
```

`make` synthesises the controller to build/hoylen_sar.spice, checks the generated trim DAC netlist against its script, draws the core, and runs one wake-up at tt, printing its code, offset, wake time and supply current. The test command, which CI runs in its own checkout, is:

```
make test
```

It runs the unit tests, the layout rule script on the core and `signoff run` on each configuration in signoff/. Two longer records are make targets outside CI: `make trim-spread` (the trim bench over 100 mismatch samples at ss_cold) and `make crossings`; doc/ keeps their results with the date of each run.
