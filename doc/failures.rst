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
