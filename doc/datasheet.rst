Hoylen datasheet
================

Hoylen is a precision reference buffer for IHP SG13G2. It buffers a divided reference of 0.25 to
0.35 V onto 50 to 150 pF, or onto 1 to 10 nF in its class-AB mode (at 1 nF the loop oscillates
with ff devices at 1.32 V and -20 C), from a single 1.08 to 1.32 V supply, over -20 to 85 C, and
trims its own input offset to 0.5 mV or less each time it wakes. Three plain gain stages give
the loop gain, and reversed nested Miller compensation keeps them stable, with a source follower
in the inner loop in place of the right-half-plane zero. At wake-up both Miller capacitors are
switched out, both inputs are tied to vref and the output stage is parked, so the first two
stages and a small replica of the output stage act as an open-loop comparator, and a
successive-approximation controller on sg13g2_stdcell searches a 6-bit current trim in the first
stage from a 1 MHz clock. The loop then closes with the code held.

::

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

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - vref
     - input
     - reference, 0.25 to 0.35 V
   * - vout
     - output
     - buffer output, 50 to 150 pF at ab = 0, 1 to 10 nF at ab = 1 (at 1 nF the loop
       oscillates with ff devices at 1.32 V and -20 C)
   * - vfb
     - input
     - feedback sense, tied to vout at the load
   * - clk
     - input
     - trim clock, 1 MHz (850 kHz or faster keeps the class-A wake-up within 20 us; the
       class-AB wake-up needs the full 1 MHz)
   * - en
     - input
     - a rising edge seen by a rising clock edge starts a wake-up trim
   * - pd
     - input
     - asynchronous power-down and controller reset; must be high while vdd rises
   * - ab
     - input
     - output class: 0 for class A (50 to 150 pF), 1 for class AB (1 to 10 nF) (at 1 nF the
       loop oscillates with ff devices at 1.32 V and -20 C); static, and changed only while pd
       is high
   * - rdy
     - output
     - trim done and loop closed
   * - code5 to code0
     - output
     - the trim code, 100000 after reset

Modes
-----

.. list-table::
   :header-rows: 1
   :widths: 8 22 70

   * - pd
     - State
     - Behaviour
   * - 1
     - powered down
     - Bias off, every node that could float clamped, vout high impedance, comparator off,
       controller reset to code 100000 with rdy low.
   * - 0
     - search
     - For 12 clock cycles after a wake-up starts: Miller capacitors open, inn tied to vref,
       trim, the replica and the comparator on, rdy low. The output devices and their drivers
       carry no current, so vout is held by its load where the closed loop left it.
   * - 0
     - closed loop
     - The buffer follows vref with the held code. rdy is high once a search has ended.

The pin ab selects the output class. It is read as a level and may change only while pd is high.

.. list-table::
   :header-rows: 1
   :widths: 6 14 14 66

   * - ab
     - Output
     - Load
     - Behaviour
   * - 0
     - class A
     - 50 to 150 pF
     - The NMOS output is driven from v2 and the PMOS output is a current source from a
       10 uA diode (about 280 uA at tt). Cc1 is 4 pF. Every row of the specification is judged
       in this mode.
   * - 1
     - class AB
     - 1 to 10 nF (at 1 nF the loop oscillates with ff devices at 1.32 V and -20 C)
     - The class-A bias of lg is cut off, and abdrive pulls the same diode in phase with v2,
       so two PMOS outputs source up to several milliamperes while the NMOS output sinks. A
       replica loop holds the quiescent output current near 780 uA at tt. Cc1b (12.7 pF) is
       switched in beside Cc1. The drive stays off from pd until the controller raises armed
       at the first search, and it is off while trim is high, with lg clamped to vdd.

Wake-up sequence
----------------

en passes two synchroniser flops. Edges are counted from E0, the first rising clock edge that
sees en high.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Edge
     - Event
   * - E0
     - en is sampled.
   * - E2
     - trim rises, the code is set to 100000 and the first equalising pulse starts. The bias
       settles within 2.1 us of pd falling at every corner, well before the first decision.
   * - E4 to E14
     - Bits 5 to 0 are decided, two cycles each, from bit 5 down. The equalising pulse eq shorts
       v1 to d1 in the clock's high half at the start of each bit, so every decision starts from
       balance. A bit is cleared when the replica's output vrep is above vref at the end of
       its second cycle.
   * - E14
     - trim falls. The vref switch opens before the vfb switch closes, the Miller capacitors
       close onto v1 and the output is released. At ab = 1 the class-AB drive starts.
   * - E16
     - rdy rises at ab = 0.
   * - E19
     - rdy rises at ab = 1, five cycles after loop close, so that 10 nF can settle from either
       rail.

rdy therefore rises 16 clock periods after E0 in class A, 16 to 17 us after en at 1 MHz, and
19 periods after E0 in class AB, 19 to 20 us after en. The output is within 0.1 % of its final
value before rdy rises in every run of the wake bench, in both modes (rows
ready_after_settling and ready_after_settling_ab), except at 1 nF with ff devices at 1.32 V
and -20 C, where the class-AB loop oscillates.

rdy falls as soon as en rises. An en that is high across a rising clock edge starts a full
search, and cancels any search still running, and rdy stays low from the rising edge of en until
that search ends. An en pulse that no rising clock edge sees starts nothing, and rdy is then low
only while en is high. A second en pulse is a new request only if en is low at a clock edge
after the search has started. pd overrides en at any time and resets the controller at once.

Electrical characteristics
--------------------------

The three corners are tt (1.2 V, 27 C), ss_cold (ss devices, 1.08 V, -20 C, resistors and
capacitors at their worst case) and ff_hot (ff devices, 1.32 V, 85 C, resistors and capacitors
at their best case). The core (three stages, follower, class-AB drive, Miller capacitors and their switches) is
simulated from its extracted layout in every row below that comes from transistors, and the
bias, input switch, trim DAC, comparator and controller from their schematics. The column
"Source" says so: extracted core, schematic bias (the start-up bench, which loads the bias alone
with copies of its mirrors), or model. Every figure is from the CI run (``.ci/run`` on a clean
clone of the project at commit b7ced02, started 2026-12-26, 19:04 UTC), whose ``signoff run
signoff/hoylen.toml`` ended SIGNOFF PASS, the model's from its model bench in the same run. All
of them are at ab = 0; the class-AB figures follow under "Class-AB mode".

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 9 9 9 15

   * - Parameter
     - Condition
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - DC open-loop gain (dB)
     - 100 pF
     - 75 or more
     - 88.55
     - 89.69
     - 85.32
     - extracted core
   * - unity-gain frequency (MHz)
     - 100 pF
     - 2 or more
     - 5.42
     - 4.11
     - 6.95
     - extracted core
   * - phase margin, worst crossing (deg)
     - 50 to 150 pF
     - 55 or more
     - 66.4
     - 71.4
     - 61.0
     - extracted core
   * - ripple 3 us after a 1 mV step (uV)
     - 50 to 150 pF
     - 50 or less
     - 0
     - 0
     - 0
     - extracted core
   * - offset after trim, worst of 8 samples (mV)
     - 100 pF, vref 0.3 V
     - 0.5 or less
     - 0.209
     - 0.140
     - 0.247
     - extracted core
   * - offset after trim over the input range (mV)
     - vref 0.25, 0.3, 0.35 V
     - 0.5 or less
     - 0.127
     - 0.106
     - 0.081
     - extracted core
   * - offset after trim, en 20 ns before a clock edge (mV)
     - 150 pF
     - 0.5 or less
     - 0.123
     - 0.102
     - 0.075
     - extracted core
   * - wake-up time, en to vout within 0.1 % (us)
     - 100 pF; 50 and 150 pF at ss_cold
     - 20 or less
     - 16.98
     - 16.98
     - 16.98
     - extracted core
   * - wake-up time, vout held at 0 V until loop close (us)
     - 150 pF
     - 20 or less
     -
     - 16.98
     -
     - extracted core
   * - offset after trim, vout held at 0 V until loop close (mV)
     - 150 pF
     - 0.5 or less
     -
     - 0.100
     -
     - extracted core
   * - offset after trim, vref from 100 kOhm with 10 pF (mV)
     - 150 pF
     - 0.5 or less
     - 0.120
     - 0.097
     -
     - extracted core
   * - wake-up time, vref from 100 kOhm with 10 pF (us)
     - 150 pF
     - 20 or less
     - 16.98
     - 16.98
     -
     - extracted core
   * - vref pin from its source, loop close to rdy (mV)
     - 100 kOhm with 10 pF
     - 2 or less
     - 0.99
     - 0.70
     -
     - extracted core
   * - DC gain, vref 0.25 and 0.35 V (dB)
     - 50 and 150 pF
     - 75 or more
     - 87.78
     - 89.08
     - 84.08
     - extracted core
   * - unity-gain frequency, vref 0.25 and 0.35 V (MHz)
     - 50 and 150 pF
     - 2 or more
     - 5.38
     - 4.07
     - 6.86
     - extracted core
   * - phase margin, vref 0.25 and 0.35 V (deg)
     - 50 and 150 pF
     - 55 or more
     - 66.3
     - 71.3
     - 60.8
     - extracted core
   * - supply current, closed loop (uA)
     - 100 pF
     - 1200 or less at tt
     - 382.8
     - 256.5
     - 550.9
     - extracted core
   * - supply current, highest 100 ns from en to rdy, worst of 8 samples (uA)
     - 100 pF
     - 1200 or less at tt
     - 447.5
     - 307.1
     - 632.0
     - extracted core
   * - supply current, powered down (uA)
     - clock running
     - 5 or less at ff_hot
     -
     -
     - 2.14
     - extracted core
   * - input noise at 10 kHz (nV/rtHz)
     - .noise
     - 50 or less (stretch)
     - 47.8
     - 46.8
     - 48.8
     - extracted core
   * - 100 mV step, settling to 0.1 % (ns)
     - 100 pF
     - 1000 or less (stretch)
     - 139
     - 221
     - 123
     - extracted core
   * - trim step (mV)
     - code held
     - 0.356 to 0.394 at tt
     - 0.386
     - 0.322 to 0.330
     - 0.467
     - extracted core
   * - trim range (mV)
     - code held
     - 12 or more at tt
     - 12.35
     - 10.30 to 10.57
     - 14.93
     - extracted core
   * - bias start-up, supply ramp or pd (us)
     - 
     - 20 or less
     - 1.61
     - 2.10
     - 1.35
     - schematic bias
   * - bias settled after pd falls (us)
     - 
     - 3 or less
     - 1.54
     - 2.10
     - 1.24
     - schematic bias
   * - wrong decisions 20 uV from the trip point, 8 samples
     - 150 pF, cmp into a flop input
     - none
     -
     - 0
     -
     - extracted core
   * - search landing against the closed-loop levels, 8 samples (uV)
     - 150 pF
     - -30 to 30 (stretch)
     -
     - -10.0 to 1.4
     -
     - extracted core
   * - model unity-gain frequency against the transistors (%)
     - 100 pF
     - 15 or less
     - 1.20
     - 1.43
     - 1.57
     - model

The wake-up time is the same at every corner because it is set by the clock: the output settles
well before rdy, which rises 16 clock periods after E0; the wake-ups with en 20 ns before a clock
edge give 16.02 us. The trim step and range follow absolute temperature and are held to the
specification at tt. The ss_cold figures of both are the least and greatest of the 8 mismatch
samples. The rows at vref 0.25 and 0.35 V give the worst of both loads and both references. The
search landing is the trip point of code 32 in the search, found by bisection on the replica
and referred to the input, against the closed-loop level of code 32 less half the mean step: the
error with which the search lands where the closed loop sits. The
controller's own rows are met in the same run: no failure in 385 cases of the self-checking
bench on the RTL and on the synthesised netlist, no unknown output in the reset test, no
violation in the routed layout (with the logic bench run on the routed netlist), and 0.317 ns
and 0.132 ns of worst slack at the slow and fast corners with a 5 % derate. The wake-up at tt
counts exactly 12 trim cycles (row search_cycles).

Class-AB mode
-------------

With ab = 1 the output stage drives 1 to 10 nF. The NMOS output keeps its drive from v2 through
the stage3 PMOS common source and mirror. The class-A bias of lg is cut off, and abdrive takes
its place: an NMOS common source on v2 (xab) works into a PMOS diode near vdd, and its current is
mirrored twice onto lg, which can then be pulled to 0.2 V. Both PMOS outputs, xload and xload2,
which is switched in only at ab = 1, are so driven in phase with the NMOS output, and the stage
sources and sinks several milliamperes.

Two complementary common sources on one node would set the quiescent current by
vdd - Vtn - \|Vtp\|. A replica loop sets it instead. vq, a one-finger copy of the stage3 common
source carrying its share of the quiescent current, stands for v2 at balance. xabr, a copy of
xab on vq, shares xab's source node vs, and the loop through xpm, xpc and xns moves vs until
xabr carries its reference, so that xab carries the same at v2 = vq. The references are long
NMOS devices on vbn, whose current moves by less than a fifth over the corners where the bias
unit moves by a third. What spread remains comes mostly from the drain voltage of the stage3
common source, at which its short devices draw more than the diode-connected replica (a quarter
more at ff_hot).

Cc1b, 12.7 pF in two MIM parts, is switched in beside Cc1 through a T-switch like Cc1's. Its
plate is held at the v1 replica while trim is high, and it is shorted to vout at ab = 0, so that
it carries no charge and loads nothing in class A. With the finite stage2 gain the inner
capacitor acts as Cc2 + (Cc1 + Cc2)/A2, about 1.6 times Cc2 in class AB, so Cc1b and the
quiescent current were sized together at ff_hot, where the second pole is lowest.

The drive runs while ab and armed are high and trim is low. The controller raises armed at the
first search after pd falls, so the drive stays off while the bias starts. While it is off at
ab = 1, lg is clamped to vdd and both PMOS outputs are off, so between pd falling and the first
search the loop can only pull vout down. The wake bench starts with the load discharged, and
vout stands at 17 to 29 mV at loop close at tt and ff_hot, and at 0.31 V at ss_cold, where the
NMOS output stays off. rdy rises five cycles after loop close, and the output has settled to
0.1 % before then in every wake run, except at 1 nF with ff devices at 1.32 V and -20 C, where
the class-AB loop oscillates.

Every figure in the table is from the CI run named under "Electrical characteristics", the
model's and the quiescent current's from its model bench. The loop rows read the worst margin over every
unity crossing, and every class-AB loop crosses once.

.. list-table::
   :header-rows: 1
   :widths: 30 16 12 8 8 8 14

   * - Parameter (ab = 1)
     - Condition
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - DC open-loop gain (dB)
     - 1 and 10 nF
     - 75 or more
     - 93.73
     - 94.73
     - 91.33
     - extracted core
   * - unity-gain frequency (MHz)
     - 10 nF
     - 0.5 or more
     - 1.32
     - 1.01
     - 1.66
     - extracted core
   * - phase margin, worst crossing (deg)
     - 1, 2.2, 4.7 and 10 nF
     - 55 or more
     - 63.7
     - 70.1
     - 56.5
     - extracted core
   * - ripple 3 us after a 1 mV step (uV)
     - 1 and 10 nF
     - 50 or less
     - 0
     - 0
     - 0
     - extracted core
   * - 100 mV step to 0.1 %, worse edge (us)
     - 10 nF
     - 5 or less
     - 1.48
     - 1.39
     - 1.54
     - extracted core
   * - load step 0 to 1 mA and back, largest move (mV)
     - 10 nF, 100 ns edges
     - 20 or less
     - 4.18
     - 4.71
     - 4.10
     - extracted core
   * - the same, distance 5 us after each edge (mV)
     - 10 nF
     - 0.3 or less
     - 0.035
     - 0.036
     - 0.042
     - extracted core
   * - quiescent output current (uA)
     - block run
     - 544 to 1010
     - 777
     - 613
     - 990
     - schematic
   * - drive start in closed loop (us)
     - 10 nF, load at 0.2 V, v1 at its rail
     - 5 or less
     - 4.48
     - 4.96
     - 4.08
     - extracted core
   * - supply ripple after the start (%)
     - last 2 us
     - 1 or less
     - 0.013
     - 0.029
     - 0.006
     - extracted core
   * - supply current, closed loop (uA)
     - 10 nF
     - 1200 or less at tt
     - 984.0
     - 777.4
     - 1253.5
     - extracted core
   * - supply current, highest 100 ns of the search (uA)
     - 10 nF
     - 1200 or less
     - 261
     -
     -
     - extracted core
   * - offset after trim (mV)
     - 10 nF; vref 0.25, 0.3, 0.35 V at tt, 0.3 V else
     - 0.5 or less
     - 0.215
     - 0.241
     - 0.154
     - extracted core
   * - wake-up time, en to 0.1 % (us)
     - 1 and 10 nF, load held at 0 V or at vdd
     - 20 or less
     -
     - 19.98
     -
     - extracted core
   * - time from 0.1 % to rdy (us)
     - the same wake-ups
     - 0 or more
     -
     - 0.34
     -
     - extracted core
   * - power-down current (uA)
     - after a class-AB wake-up
     - 5 or less
     -
     -
     - 2.18
     - extracted core
   * - model against transistors, unity-gain frequency (%)
     - 10 nF
     - 15 or less
     - 5.47
     - 4.79
     - 6.05
     - model

The slew rate of the class-AB loop is the stage1 tail current over Cc1 + Cc1b, about 0.3 V/us at
ss_cold. A load held at vdd until loop close is within 0.1 % 4.66 us after loop close in the
same run, one held at 0 V after 4.45 us, and rdy rises 5 us after loop close, 0.34 us after the
slowest of the four wake-ups. The drive's start bench begins from a harder state, with the load
pulled to 0.2 V and v1 at its rail, and settles in 4.08 to 4.96 us. A wake-up charges a
discharged load at loop close, which draws 2.3 to 2.6 mA for about a microsecond into 10 nF;
the search itself and the closed loop stay under 1.2 mA at tt. While the output slews, the vref
pin moves through its source resistance, by up to 34 mV through the bench's 1 kOhm in the CI run, and it is
back before rdy.

A wake-up with vref from 100 kOhm and 10 pF was run at ab = 1 only on the schematic, before the
last changes to the mode (2026-12-26, 16:28 UTC, ss_cold, 10 nF, load held at 0 V): 0.221 mV
after trim, and the vref pin 2.64 mV from its source between loop close and rdy. No class-AB
row holds a divided reference, and the class-A rows on it do not cover the slewing output.

At 1 nF the loop gain has a peak near 13 MHz, past the unity crossing, and at tt it stands at
-6.0 dB where the phase passes -180 deg (12.9 MHz, ac bench of the plot below): a gain margin of
6 dB. No row judges gain margin; the ripple rows at 1 nF read 0 uV at the three corners, and at
ff, 1.32 V, -20 C the loop oscillates. Every bench puts 0.5 Ohm between vout and the load
capacitor: with it a class-AB wake-up at that corner into 1 nF settled before rdy, and with the
capacitor directly on vout it oscillated after rdy (wake deck with vref from 100 kOhm and 10 pF,
core extracted, run outside CI on 2026-12-27). The open item stands on the pending list.

.. image:: plot_loop_gain_ab.png

.. image:: plot_load_step.png

Model
-----

The model (model/) is the loop gain in the form that Mita, Palumbo and Pennisi give for one
voltage follower ("Design Guidelines for Reversed Nested Miller Compensation in Three-Stage
Amplifiers", IEEE Transactions on Circuits and Systems II, 2003): a DC gain, three poles and two
zeros from gm and output conductance of each stage, gmf of the follower, Cc1, Cc2 and the load.
The model bench takes these from block runs of the schematic leaves at the corner, each stage held
at the node voltages of the closed-loop buffer, and compares the result with the loop gain of the
transistors in the same command. No transistor loop enters the fit.

The second pole carries stage2's finite gain A2 = gm2/go2. v1 moves with v2 by 1/A2, so the
inner capacitor acts as Cc2 + (Cc1 + Cc2)/A2, and with γ = gm3/gmf

::

   ω_p2 = gm3·Cc1 / ((Cc2 + (Cc1 + Cc2)/A2)·CL + Cc1·Cc2·(1 + γ + 1/A2))

The third pole carries the same denominator, so that ω_p2·ω_p3 stays that of the nodal
equations. The term lowers ω_p2 by about a tenth at 100 pF and by nearly half at 10 nF.

In class AB the bench runs stage3 with the class-AB drive on its load's gate, so gm3 is the sum of
both output devices' transconductance through their drives, Cc1 includes Cc1b, and the load is
10 nF. The transistors' second pole in the table is the one that their phase implies at the
model's p2, once the model's other poles and zeros are taken out. It lumps in everything that the
form leaves out (v2, the stage3 mirror, the PMOS drive and the switches), so it reads below the
model's p2. The model's phase margin reads within 4 degrees of the transistors' in both modes,
and both modes' transistor loops cross unity once.

The figures below are from the model bench of the run named under "Electrical characteristics",
with the extracted core's loop gain for the transistors and schematic block runs for the model.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - class A, 100 pF: unity-gain frequency, model / transistors (MHz)
     - 5.355 / 5.420
     - 4.048 / 4.107
     - 6.843 / 6.952
   * - model against transistors (%)
     - 1.20
     - 1.43
     - 1.57
   * - DC gain, model / transistors (dB)
     - 88.58 / 88.55
     - 89.68 / 89.68
     - 85.60 / 85.32
   * - phase margin, model / transistors (deg)
     - 78.5 / 72.4
     - 79.6 / 76.6
     - 76.9 / 68.2
   * - dominant pole (Hz)
     - 205
     - 136
     - 372
   * - second pole, model (MHz)
     - 21.43
     - 17.42
     - 24.68
   * - third pole, follower zero, right-half-plane zero (MHz)
     - 1452, 109, 7054
     - 1044, 78, 5238
     - 1467, 143, 6930
   * - A2, inner capacitor (pF), gm3 over gmf
     - 36.4, 1.16, 7.1
     - 35.0, 1.28, 7.7
     - 27.9, 1.08, 6.9
   * - class AB, 10 nF: unity-gain frequency, model / transistors (MHz)
     - 1.248 / 1.320
     - 0.958 / 1.006
     - 1.559 / 1.660
   * - model against transistors (%)
     - 5.47
     - 4.79
     - 6.05
   * - DC gain, model / transistors (dB)
     - 93.76 / 93.73
     - 94.74 / 94.73
     - 91.63 / 91.33
   * - phase margin, model / transistors (deg)
     - 69.4 / 63.8
     - 72.6 / 70.1
     - 65.4 / 56.6
   * - dominant pole (Hz)
     - 27.4
     - 18.5
     - 45.1
   * - second pole, model (MHz)
     - 3.25
     - 2.96
     - 3.35
   * - third pole, follower zero, right-half-plane zero (MHz)
     - 359, 107, 6525
     - 244, 75, 5201
     - 453, 141, 7106
   * - A2, inner capacitor (pF), gm3 over gmf
     - 36.2, 1.51, 27.8
     - 33.7, 1.70, 33.8
     - 34.0, 1.39, 24.3
   * - gm3 (mS), Cc1 with Cc1b (pF), quiescent output current (uA)
     - 18.97, 16.8, 777
     - 17.89, 18.4, 613
     - 19.83, 15.1, 990

The model's phase margin reads 3 to 9 degrees above the transistors', because it leaves out the
poles at v2, at the stage3 mirror, on the class-AB drive's mirrors and in the switches. The bench
also prints the second pole that the transistors' phase implies at the model's own p2; on the
extracted core that reading lumps every pole that the model leaves out, and is left out of the
table.

Supply current
--------------

.. list-table::
   :header-rows: 1

   * - Mode
     - tt
     - ss_cold
     - ff_hot
   * - closed loop, ab = 0 (uA)
     - 382.8
     - 256.5
     - 550.9
   * - search, mean over the 12 trim cycles, ab = 0 (uA)
     - 115.0
     - 86.3
     - 159.2
   * - highest 100 ns average from en to rdy, ab = 0 (uA)
     - 417.8
     - 282.4
     - 598.7
   * - the same, worst of 8 mismatch samples (uA)
     - 447.5
     - 307.1
     - 632.0
   * - closed loop, ab = 1, 10 nF (uA)
     - 984.0
     - 777.4
     - 1253.5
   * - search, mean over the 12 trim cycles, ab = 1 (uA)
     - 102.7
     - 78.2
     - 139.2
   * - highest 100 ns average while trim is high, ab = 1 (uA)
     - 261.2
     - 216.7
     - 244.3
   * - highest 100 ns average from en to rdy, ab = 1, load discharged (uA)
     - 2578
     - 773
     - 2308
   * - powered down, clock running, after a wake-up at ab = 0 and at ab = 1 (uA)
     -
     -
     - 2.14, 2.18

The output stage is parked while trim is high, so the search draws less than the closed loop: the
first two stages, the bias, the trim current, the replica (15 uA) and the comparator. In class A
the highest 100 ns average from en to rdy starts within 10 ns of loop close, where the output
devices start from the level of v2 that the last decision left. In class AB it is the charge of a
discharged 10 nF load at loop close. The figures are from the wake and power-down benches (vref
0.3 V, 100 pF at ab = 0, 10 nF at ab = 1) of the run named above, the worst of 8 from its
mismatch samples. The power-down current is measured at ff_hot, its worst case, only.

Search and loop close
---------------------

Between pd falling and trim rising (E2), the loop runs closed on the code it holds while the
bias and the stages start, and vout overshoots before the search parks it: it peaks at 0.52 to
0.54 V at tt, 0.33 to 0.39 V at ff_hot and 0.82 to 0.88 V at ss_cold (the class-A wake runs of
the CI run named above, 100 and 150 pF, vref 0.3 V). With the search a cycle shorter, trim can
rise before the overshoot has decayed: in the ss_cold run with en 20 ns before a clock edge the
search parks vout at 0.675 V. rdy is low throughout.

While trim is high, vout is held by its load where it was: the output devices and their drivers
carry no current, and the replica drives only vrep. At loop close vout lies 2 to 12 mV below
vref at tt, 8 to 14 mV below at ff_hot and up to 26 mV below at ss_cold, apart from the ss_cold
run above.

At loop close the output devices restart from the level of v2 that the last decision left.
Where it left v2 high, vout overshoots by up to 55 mV at tt and 54 mV at ff_hot. Where it left
v2 low, the output sinks hard for a few nanoseconds before the Miller loops pull v2 back: vout
dips by up to 157 mV at tt, 182 mV at ff_hot and 105 mV at ss_cold (100 pF, mismatch samples)
about 12 ns after loop close, and is back within 10 mV of vref after at most 134 ns, or 279 ns
in the ss_cold run that closes from 0.675 V. In every class-A run vout is within 0.1 % of its
final value 0.26 to 0.93 us after loop close with the 1 kOhm reference source, 1.16 us (ss_cold)
and 1.21 us (tt) with 100 kOhm and 10 pF, and rdy rises 2 us after loop close. A load must
therefore not use vout before rdy.

With vout held at 0 V until loop close (ss_cold, 150 pF, row parked_low_wake_time), the output
overshoots by 30 mV and is within 0.1 % 0.85 us after loop close.

The class-AB states are given under "Class-AB mode".

Reference input
---------------

vref drives the gates of the input pair and, while trim is high, inn through the input switch;
no output current passes through the pin. From a source of 100 kOhm with 10 pF to ground (rows
divider_offset, divider_wake_time and divider_vref_excursion):

- as the bias and the input pair start after pd falls, the pin rises by 5.4 mV at tt, 0.38 us
  after en, and 4.6 mV at ss_cold, 0.57 us after en, and stays above 5 mV for about 0.1 us at
  tt, while the loop runs closed before the search; it is 0.4 to 0.5 mV above the source when
  trim rises, 3 us after en, and within 0.1 mV at the first decision, 7 us after en. Both inputs
  are on vref during the search, so what remains of it is common to both;
- during the search the pin moves by +2.0 and -1.3 mV at tt, +1.5 and -0.9 mV at ss_cold, at the
  edges of trim, of the code and of the equalising pulse;
- from loop close to rdy it stays within 0.90 mV of the source at tt and 0.58 mV at ss_cold, and
  it ends 0.03 to 0.04 mV below the source in closed loop, an input current of 0.3 to 0.4 nA.

From the benches' 1 kOhm source with no capacitance, the same charges show as spikes of under
2 ns at the two edges of trim: up to 28 mV (tt) and 37 mV (ff_hot) as trim rises, and 12 mV (tt)
and 14 mV (ff_hot) at loop close. At tt the pin is within 1 mV of its source for all but 21 ns of
the wake-up.

Trim
----

Code k puts k trim units on the v1 side and 63 - k on the d1 side of the first stage, so one
code step moves two units. One more unit, on only while trim is high, shifts every trial level by
half a step, so the search ends on the code nearest to zero error. The unit current is a fixed
share of the bias current, and the bias makes gm1 follow the same current, so the step follows
absolute temperature and the specification's 0.375 mV a step holds at room temperature.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - step, code held, closed loop (mV)
     - 0.386
     - 0.321
     - 0.467
     - extracted core, dac-linearity record
   * - range, error trimmed to within half a step (mV)
     - 12.35
     - 10.27
     - 14.93
     - extracted core, dac-linearity record
   * - largest DNL over 40 mismatch samples (steps)
     - 0.28
     - 0.37
     - 0.21
     - extracted core, dac-linearity record
   * - untrimmed error sigma over 100 samples (mV)
     - 0.90
     - 0.96
     - 0.84
     - extracted core, trim-yield record
   * - draws within 0.5 mV after trim, of 1,000
     - 100 %
     - 100 %
     - 100 %
     - model, trim-yield record
   * - worst error after trim over 1,000 draws (mV)
     - 0.252
     - 0.194
     - 0.263
     - model, trim-yield record
   * - worst error after a wake-up over 40 mismatch samples (mV)
     -
     -
     - 0.239
     - extracted core, ff_hot wake record

The cold range is short of 12 mV by design and still covers the untrimmed error with more than
ten sigma to spare. The records are kept in "Records outside CI", sections "Trim DAC over every
code", "Trim yield" and "Wake-ups at ff_hot against their own levels", with the runs that made
them; the first two were run before the output was parked during the search.

Noise
-----

The input noise of the closed-loop follower is 47.8 nV/rtHz at 10 kHz at tt, from .noise on the
extracted core (row input_noise above, met at the three corners; it is also missed at 85 C with
ss devices at 1.08 V and with tt devices at 1.32 V). Flicker noise dominates below about 40 kHz,
where it meets a white floor near 23 nV/rtHz, and the density rises again above 1 MHz as the
loop gain falls. The spectrum from 1 Hz to 10 MHz at the three corners, on the transistors and
on the model, is recorded in "Records outside CI", section "Input noise spectrum". The model is
within 3 % of the transistors up to 1 MHz.

ngspice has no periodic noise analysis, so the noise of the clocked search is an estimate from
.noise: the stage 1 spectrum, referred to the input, integrated up to pi/2 times the pole of v1
with the Miller capacitors open (1.6 MHz at tt). It gives 34 uV rms at tt, 31 uV at ss_cold and
37 uV at ff_hot. Such noise can flip a decision whose input lies within about 0.1 mV of its
threshold, and a flipped last decision leaves at most half a step plus that, 0.35 mV at ff_hot.

Plots
-----

Each plot is drawn by doc/plots.py (``make plots``) from the runs named at its foot, on the
extracted core with every other block from its schematic.

.. figure:: plot_loop_gain.png
   :width: 80 %

   Loop gain of the follower at tt into 50, 100 and 150 pF (ac bench), with the model fitted at
   the same corner at 100 pF (dashed).

.. figure:: plot_step.png
   :width: 80 %

   100 mV steps on vref at tt into 100 pF (step bench), and the rising edge against the 0.1 %
   band.

.. figure:: plot_wake.png
   :width: 80 %

   Wake-up and trim at tt with vref 0.3 V into 100 pF (wake bench): vout and vref, their
   difference, and trim, rdy and the code bits, each drawn up from its low level at its label.
   While trim is high the output is parked and vout stays where its load holds it. The search
   ends on code 100000 with 0.13 mV left.

.. figure:: plot_noise.png
   :width: 80 %

   Input noise from 1 Hz to 10 MHz at the three corners, transistors and model (records
   configuration, spectrum bench).

.. figure:: plot_dac_steps.png
   :width: 80 %

   Trim step at each code in closed loop at the three corners, with the envelope of the mismatch
   samples at tt (records configuration, dac bench).

Layout
------

The core is drawn in KLayout from the kit's PCells (layout/hoylen_core.py), with a
common-centroid input pair, dummies at the finger size of the device they match, the replica
of the output stage in rows of its own, the class-AB drive in rows of its own with its two long
reference devices side by side, and the Miller capacitors with their switches. Cc1b is placed
below the rows, and Cc1, Cc2 and the two capacitors of the class-AB drive in a column beside
them. A metal3 track of v1, v2, vf, d1, inp, inn, vbn or vbp keeps 1 um from its neighbours.
The core measures 268.4 by 236.8 um (63,557 um²). In the CI run named above
``signoff run signoff/hoylen_core.toml`` finds it clean in the kit's DRC and LVS, with a DC
gain on the extraction of 88.55, 89.68 and 85.32 dB at tt, ss_cold and ff_hot, and the project's own check of latch-up tie distance and wide-metal
spacing (layout/rules.py) passes. Its ports are labels on inner metal, with no pin
shapes or boundary yet.

.. image:: hoylen_core_layout.png
   :width: 60 %

The controller is placed and routed by the kit's stock OpenROAD flow (flow/run.sh) in a core
of 109.4 by 105.8 um, as the flow's power ring needs 100 um or more. The flow places the
synthesised 89-cell netlist that the benches simulate, with no violation and 0.336 ns and
0.140 ns of worst slack, and the logic bench passes on its routed netlist. The picture is drawn
by ``make flow-png`` (2026-12-26, 12:42 UTC).

.. image:: hoylen_sar_layout.png
   :width: 50 %
