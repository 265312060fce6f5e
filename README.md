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

## Results at the typical corner

Every figure below comes from the schematic (SPICE netlists with estimated wire loads, no layout), from the run `signoff run signoff/hoylen.toml` of 2026-12-25, whose report is build/signoff/hoylen/report.json; the CI run repeats it. Where a row names no typical corner, its own corner is given.

| row | limit | value | met or pending |
|---|---|---|---|
| dc_gain | 75 dB or more | 90.5 dB | met |
| unity_gain_frequency | 2 MHz or more | 3.26 MHz | met |
| phase_margin | 55 deg or more, 50 to 150 pF | 81.0 deg (worst of 50, 100 and 150 pF) | met |
| offset_after_trim | 0.5 mV or less, 8 samples | 0.19 mV (worst sample) | pending: 7 ss_cold runs stop in ngspice |
| wake_time | 20 us or less at ss_cold | 18.99 us at 150 pF (18.98 us at tt) | pending: the ss_cold run at 50 pF stops in ngspice |
| supply_current | 1200 uA or less | 398.5 uA | met |
| powerdown_current | 5 uA or less at ff_hot | 3.43 uA at ff_hot | met |
| input_noise (stretch) | 50 nV/rtHz or less | 75.9 nV/rtHz | missed, flicker noise of the stage1 mirror and pair |
| step_settling (stretch) | 1000 ns or less | 311 ns | met |
| function_typical | 0.5 mV or less at vref 0.25, 0.3 and 0.35 V | 0.176, 0.174 and 0.170 mV | met |
| function_corners | 0.5 mV or less at every corner | 0.176 mV (tt), 0.034 mV (ff_hot) | pending: the ss_cold runs stop in ngspice |
| bias_startup | 20 us or less | 1.47 us | met |
| model_agreement | 15 % or less | none | pending: the model is not built yet |
| logic_bench, logic_reset | no failure, no unknown output | none | pending: not built yet |
| flow_routed, slack_slow, slack_fast | no violation, no negative slack | none | pending: not built yet |

The project adds its own rows: bias_wake (the bias settles within 3 us of pd falling, 0.38 us at tt and 0.47 us at ss_cold), wake_early_edge (offset after a wake-up with en 20 ns before a clock edge, at tt and ff_hot) and decision_overdrive (no wrong decision for 20 uV either side of the trip point, from the opposite rail with 150 pF at ss_cold; met).

The stretch row input_noise gates nothing, so signoff reports it as a note and it cannot stand on the pending list; it is listed here as missed. CI (.ci/run on a clean clone) took 1756 s, 29 minutes, on 8 cores, most of it in 41 whole-IP wake-up transients of 4 to 8 CPU minutes each: CI meets its aim of 30 minutes, but a wake-up transient is well above the 3 CPU minutes planned for it.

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
| rtl/ | hoylen_sar.sv, the Yosys script and the converter that writes the synthesised netlist as SPICE |
| benches/ | ngspice decks (ac, noise, step, wake, powerdown, startup, decision) and measure.py, which takes the figures from the tables that the decks write |
| signoff/ | hoylen.toml, the copy of the locked limits, and the pending list |
| tests/ | unit tests of the measurements |
| doc/ | design review table and design failures |

## Building and testing

Set-up, with the kit in /opt/pdk:

```
export PDK_ROOT=/opt/pdk
make
```

`make` synthesises the controller to build/hoylen_sar.spice, checks the generated trim DAC netlist against its script and runs the wake-up bench at tt. The test command, which CI runs from a clean clone, is:

```
make test
```

It runs the unit tests and `signoff run` on each configuration in signoff/. signoff is a tool that this project needs: it is installed on the design machines and is not part of the repository. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list in signoff/pending.
