Design failures
===============

Each entry is a failure met in simulation, with its cause and the fix that is now in the design.
Figures name their bench and corner, and whether they come from the schematic or from the
extracted core; every run named here was made on 2026-12-25.

Open-loop comparator oscillated during the search
-------------------------------------------------

Seen in the decision bench at ss_cold with 150 pF: after the equalising pulse, vout fell from the
upper rail, v1 was pulled down with it, and the three stages relaxed with a period near 0.4 us,
so a decision read a random phase.

Cause: with the Miller switches open, the v1-side plates of Cc1 and Cc2 floated. A falling vout
pushed the Cc1 plate below vss, which turned the outer T-switch device on. The middle node is held
only by the 1 uA replica, so it followed, and the inner device then pulled v1 down.

Fix: both plates are pulled to vss while trim is high (xg1, xg2 in the compensation block), so
the displacement current of Cc1 goes to vss and neither switch device of a T ever sees a negative
source.

Trip point searched with the wrong code
---------------------------------------

Seen in the decision bench itself: both decisions read high, because the bisection for the trip
point ran at the preset code rather than the code under test, as the operating point takes every
source at t = 0.

Fix: a hold parameter keeps the code under test from t = 0 during the bisection, and is cleared
for the two transients.

One-cycle decisions misjudge 20 uV
----------------------------------

Seen in the decision bench at ss_cold with 150 pF: with one clock cycle a bit, the decision that
starts from the upper rail still reads high half a microsecond after the equalising pulse, for an
input 20 uV below the trip point. Two cycles a bit decide both cases correctly
(decision.errors_one_cycle is 1, decision.errors is 0).

Fix: every bit of the search takes two cycles, and rdy rises two cycles after the loop closes.

Controller flops raced in the whole-IP transient
------------------------------------------------

Seen in the first wake runs: at the first clock edge after en, all three synchroniser flops rose
together, or trim never rose, while the same netlist worked alone.

Cause: the inner nodes of the sg13g2 flops hold less than 1e-14 C, which is ngspice's default
charge tolerance, so the step control did not follow them and a flop resolved on the wrong edge.

Fix: the wake and power-down benches run with chgtol=1e-16 and reltol=1e-4, with steps of at most
5 ns.

Runt pulse on rdy at a re-trim
------------------------------

Seen in the controller's gate-level run at every corner: a 37 to 49 mV runt on rdy at the edge
that raises the second synchroniser flop, when en rises again with rdy high.

Cause: the stored flag cleared and the mask that uses that flop released on the same edge.

Fix: rdy is masked until the third flop (s3) rises, one edge after the flag has cleared.

Whole-IP transient stops at ss_cold
-----------------------------------

Still open. At ss_cold the wake transient stops with "timestep too small" at a clock edge, at a
time that moves with every change of circuit or solver setting. The node that ngspice names is
vref or pd, the first free nodes of the deck, so it says nothing about the cause. Tried without
success: gear and trap, KLU, itl4=100, rshunt=1e9 and 1e12, gmin=1e-10, trtol up to 1000,
abstol=1e-10 with vntol=1e-5, chgtol from 1e-15 to 1e-17, maximum steps of 20, 10, 5 and 2 ns,
a clock with 5 ns and 2 ns edges and a clock squared from a sine, an ideal bias in place of the
bias block, and longer input switches. Two changes made on the way stay in the design because
they are sound on their own: the tail of the decision comparator is pulled to vss while trim is
low instead of floating, and the start-up boost of the trim DAC's 17 pF unit line was taken out,
since bit 5, the first decision, is taken at balance, where the line level does not matter. The same circuits pass at tt and ff_hot, and each block
passes alone at ss_cold. The rows that need this run at ss_cold are on the pending list.

Trim step 10 % short
--------------------

Seen with the code held in closed loop at tt (trim bench, schematic): 0.338 mV a step and
10.8 mV of range, against the specification's 0.375 mV and 12 mV.

Cause: the unit current was set by a 1:74 diode, sized without a closed-loop measurement.

Fix: the diode ratio is set from the trim bench, now 1:38 with the 10 uA stage1 tail, for
0.386 mV a step and 12.4 mV of range at tt (extracted core). The ratio must be set again
whenever gm1 or the tail changes, since the step is the unit current over gm1.

One kit device with m = N is not N units
----------------------------------------

Seen in a 100-draw test of the trim DAC: one sg13_lv_nmos with m = 32 spread 0.55 % in current,
against 0.20 % for 32 separate units.

Cause: the kit's mismatch model divides delvto and factuo by sqrt(m w l), but draws the width
and length errors once for all m copies.

Fix: the bits stay separate units. The diode is one device with m = 38, because its error scales
every bit alike.

Low-noise mirror slowed the search decisions
--------------------------------------------

Seen in the decision bench on the extracted core: with a 4/4 um stage1 mirror and a matching
stage2 input at L = 4 um, the input noise fell to 43 nV/rtHz (schematic, tt), but the decision
from the opposite rail at 20 uV missed at tt and at ss_cold.

Cause: the equalising pulse sets v1 to d1, and a decision must first carry v1 from there to the
stage2 trip level. The long mirror put d1 up to 20 mV from that level at the corners, and the
long stage2 input added about 0.2 pF on v1, which together slowed v1 below 4 mV/us for a 20 uV
input. Setting v1 to a replica of the trip level instead left 10 to 18 mV, from the stage2 drain
voltage that the replica lacks.

Fix: the mirror is again one stage2 input finger (2/2 um) at the same current, so d1 sits within
a few millivolts of the trip level, and stage2 stays short. Noise is taken down instead by a
wider pair (80 um a device at L = 1 um, deeper in weak inversion) and a 10 uA tail: 46.8 to
48.8 nV/rtHz over the corners (extracted core).

Stage1 gain too high for a 1.5 us decision
------------------------------------------

Seen in the decision bench on the extracted core after the fix above: the decision from the
upper rail at 20 uV still missed at tt and ss_cold, while the schematic passed.

Cause: the layout's wiring added about 0.1 pF on v1, and with a stage1 gain near 400 the time
constant of v1 was over a microsecond, so the few millivolts between d1 and the trip level
were not crossed in time.

Fix: a long NMOS (0.15/30 um, gate at vdd) across the mirror, v1 to d1, holds the stage1 gain
near 150. It carries the same current in the search and in closed loop, so the trim removes its
offset. The loop gain falls by about 5 dB (84.3 dB at ff_hot, extracted core).

Layout halves moved the mirror's threshold
------------------------------------------

Seen as a 10 mV shift of d1 between the schematic and the extracted core, with the same
operating point otherwise.

Cause: the layout draws each mirror device as two crossed halves, so each finger was half as wide
as in the schematic, and the narrow-width shift of the threshold moved d1 away from the stage2
trip level.

Fix: the schematic gives the mirror the two 1 um fingers that the layout draws, so both views
have one operating point (84.26 dB at ff_hot in both), and d1 is set against the stage2 trip
level in that view: 2 to 5 mV apart over the corners in closed loop.
