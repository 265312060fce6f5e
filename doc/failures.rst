Design failures
===============

Each entry is a failure met in simulation while the first circuit was built, with its cause and
the fix that is now in the design.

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
