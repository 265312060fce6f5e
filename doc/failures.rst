Design failures
===============

Each entry is a failure met in simulation, with its cause and the fix that is now in the design.
Figures name their bench and corner, and whether they come from the schematic or from the
extracted core. The runs of the entries up to "Planted trim fault erred instead of failing"
were made on 2026-12-25, those of the entries after it on 2026-12-26, on the schematic unless
the entry names the extracted core or a CI run. A
"loop-close deck" is a copy of the analog part of the ac bench with the code held and trim
falling at 6 us after an equalising pulse, used to look at the loop closing alone.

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

Fix: the wake and power-down benches run with chgtol=1e-16 and reltol=1e-4. Steps were first held
to 5 ns; with the pulse clock of the entry below, 20 ns between edges gives the same figures.

Runt pulse on rdy at a re-trim
------------------------------

Seen in the controller's gate-level run at every corner: a 37 to 49 mV runt on rdy at the edge
that raises the second synchroniser flop, when en rises again with rdy high.

Cause: the stored flag cleared and the mask that uses that flop released on the same edge.

Fix: rdy is masked until the third flop (s3) rises, one edge after the flag has cleared.

Whole-IP transient stopped at ss_cold
-------------------------------------

Seen in the wake bench at ss_cold with trap (reltol 1e-4, chgtol 1e-16): 7 of the 8 mismatch
samples and the other ss_cold runs stopped with "timestep too small" at a clock edge, at a time
that moved with every change of circuit or setting. Tried without success before the cause was
found: itl4 = 100, rshunt of 1e9 and 1e12, gmin = 1e-10, trtol up to 1000, abstol = 1e-10 with
vntol = 1e-5, chgtol from 1e-15 to 1e-17, maximum steps of 20, 10, 5 and 2 ns, clocks with 5 ns
and 2 ns edges and a clock squared from a sine, an ideal bias in place of the bias block, and
longer input switches. Trap with KLU ran 27 % faster at tt but stopped at ss_cold at 8.1 us.
Two changes made on the way stay in the design, because they are sound on their own: the tail of
the decision comparator is pulled to vss while trim is low instead of floating, and the start-up
boost of the trim DAC's unit line was taken out, since bit 5 is decided at balance.

Cause: trap itself. With gear the same runs finish.

Fix: every whole-IP transient deck runs gear with KLU (reltol 1e-4, chgtol 1e-16), from a pulse
clock with 2 ns edges through two sg13g2_inv_1. All 15 ss_cold wake runs then finished and met
their rows. A 0.5 ns edge straight into the clock pin stopped once at tt and ran when the edge
moved by 1.2 ps, so that stop is numerical, and the 2 ns edges are kept.

Powered-down operating point fails with the default solver
----------------------------------------------------------

Seen at ss_cold with gear and the default solver: the operating point with pd high failed in 6
of 40 mismatch seeds (sample 5 among them), with rppd "voltage is greater than specified by vmax"
warnings that follow from a diverged Newton step, not from the resistors.

Cause: with pd high every sg13g2_dfrbpq_1 sits in reset, which leaves inner nodes between two
NMOS that are both off. At ss_cold about 57 of them are held by leakage alone, at 1e-14 to
1e-13 S. The analog blocks alone pass in every failed seed, and the controller alone fails 7 of
40 seeds, so the nodes of the controller decide it.

Fix: KLU, with which all 40 seeds pass, whole IP and controller alone. A nodeset on the nodes,
pivtol = 1e-22 and a smaller gmin each left at least one seed failing, and the nodes lie inside
the kit's cells, so the operating point still depends on the solver and the item is open on the
pending list.

The bias block alone, powered down at tt, also fails its operating point, because the start-up
stack rests at vdd with no current. Moving its pd switch to the top of the stack cures the block
alone, but the whole IP still failed 4 of 40 seeds and the bias took 0.75 us in place of 0.47 us
to start at ss_cold, so the switch stays at the bottom.

Mismatch samples moved with the bench's clock
---------------------------------------------

Seen when the two clock inverters of the wake bench were removed: every mismatch sample changed
(ss_cold sample 2 from 0.055 to 0.113 mV).

Cause: ngspice draws the mismatch of each device in netlist order, so devices removed ahead of
the IP give every later device another draw.

Fix: the inverters stay ahead of the IP. Note that any change to a block's device count moves
the draws of every block after it, so sample figures move for that reason alone.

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

Fix: a long NMOS (0.15/45 um, gate at vdd) across the mirror, v1 to d1, holds the stage1 gain
near 200. It carries the same current in the search and in closed loop, so the trim removes its
offset. The loop gain falls by about 4 dB (85.7 dB at ff_hot, extracted core).

Layout halves moved the mirror's threshold
------------------------------------------

Seen as a 10 mV shift of d1 between the schematic and the extracted core, with the same
operating point otherwise.

Cause: the layout draws each mirror device as two crossed halves, so each finger was half as wide
as in the schematic, and the narrow-width shift of the threshold moved d1 away from the stage2
trip level.

Fix: the schematic gives the mirror the two 1 um fingers that the layout draws, so both views
have one operating point (84.26 dB at ff_hot in both), and d1 is set against the stage2 trip
level in that view.

Fast crossings missed the 20 uV decision
----------------------------------------

Seen in make crossings on the extracted core: decision_overdrive missed at ff, 1.08 V, 85 C and
at ff, 1.32 V, 85 C with the passives at their worst case, while the three signoff corners and
the slow crossings passed, and the wake-up itself met its rows at every crossing.

Cause: two at once. At ff and 1.08 V, d1 sat 10.7 mV below the v1 trip level, because stage2's
drain stands near 0.74 V against the mirror diode's 0.35 V. At ff and 1.32 V the gate-limit
NMOS, then 30 um long, had so much overdrive that the stage1 gain fell to a few tens, and the
output swung from the upper rail too slowly. A weaker shunt alone failed the first case, and no
shunt failed it too.

Fix: the stage2 input is 5 % wider than six mirror fingers, which puts d1 within 5 mV of the trip
level at every corner and crossing (closed loop, schematic and extraction alike), and the shunt is
45 um long. All six corners and crossings then decide both cases.

Probe margin passed a ringing buffer
------------------------------------

Seen with Cc2 returned to v2 on the extracted core at 50 pF: the loop gain through the vfb probe
read 77 to 87 degrees while the output swung rail to rail, and at 100 pF the ringing run printed
no figures, so phase_margin erred instead of failing.

Cause: the ringing comes from the inner loop above the probe's unity crossing, and the ac bench
gave no loop gain once its step check had failed.

Fix: the ac bench always reads the loop gain, and the project row loop_settles holds the ripple
left 3 us after a 1 mV step. With the fault, on the design of 2026-12-25, 14:52 UTC,
phase_margin read 7.8 degrees at 100 pF and loop_settles 0.47 V at 50 pF (extracted core, tt).

Layout differed from one build to the next
------------------------------------------

Seen as two unity-gain frequencies from two builds of the same script (3.2758 and 3.2796 MHz).

Cause: the layout script took the order of its metal4 spines from a set of net names, whose
order changes with Python's hash seed.

Fix: the spines are placed in a fixed order, and three hash seeds give the same geometry.

Failed layout builds passed
---------------------------

Seen when the layout script stopped on an error and make went on.

Cause: KLayout exits with status 0 after a SystemExit raised inside its script.

Fix: the script raises an ordinary exception, which exits with status 1.

Own wide-metal check missed wide neighbours
-------------------------------------------

Seen while the rule script was written: a wide line beside another wide line passed where the
same space beside a narrow line was flagged.

Cause: with shielding on, a wide line's own edges hide its wide neighbour from the spacing check.

Fix: the script checks without shielding.


Stretch noise over at the hot crossing with resistors at worst case
-------------------------------------------------------------------

Seen in make crossings of 2026-12-25, 20:20 UTC, on the extracted core: input_noise (a stretch
row) read 50.5 nV/rtHz at 10 kHz at ff devices, 1.32 V, 85 C with resistors and capacitors at
their worst case, against 50; the three signoff corners give 48.8 at worst.

Cause: the bias resistor at its worst case sets 3.57 uA in the bias core against 4.31 uA at
ff_hot, so the stage 1 tail, and with it the pair's gm, is about 17 % lower at the hottest
point.

Fix: none yet. The row is a stretch, the binding rows hold at that crossing, and the miss stands
on the pending list with its figure; a bias current that tracks the resistor less is the lever.

rdy read high while a short en started a search
-----------------------------------------------

Seen in the controller's self-checking bench (logic), on the RTL before the short-en rule: six
cases failed, each an en that was high across one clock edge and then fell. rdy rose again
before the search had even begun and stayed high until the next edge.

Cause: rdy was masked by the raw en and the third synchroniser flop. Once en fell, the mask
released while the stored ready flag, which clears one edge later, was still set.

Fix: the first synchroniser flop holds for two edges, and rdy is masked by it as well as by en,
so the mask covers the edge at which the flag clears. A plain first flop would clear on that
same edge and race the flag, which a zero-delay bench cannot show, so the hold was added on
analysis.

A new en during a search was ignored
------------------------------------

Seen in the logic bench: an en that rose again while a search ran, seen at edges 4 to 16, started
nothing, and rdy rose at the end of the older search, for a request that had had no search of its
own.

Cause: the controller looked for the synchronised en edge only in its idle step.

Fix: the edge restarts the search from any step, and the ready flag is not set when a restart
falls on the edge that would set it. Without that guard the restart at edge 16 still failed.

Routed core of the controller under 100 um
------------------------------------------

Seen in the first run of the OpenROAD flow: the core of 100 by 100 um was snapped to the site and
row grid and came out 94.5 um tall, under the 100 um that the kit's power ring needs.

Fix: the core area is given on the grid, 109.44 by 105.84 um in a die of 150 um.

Trim DAC spread five times too wide
-----------------------------------

Seen in the first trim DAC record over mismatch samples: the step at tt ranged from 0.30 to
0.52 mV (sigma 10 %), where the trim bench over 100 samples at ss_cold gives a sigma of 2 %.

Cause: that record took each code's current from the DAC alone and divided it by gm1 from a
separate stage1 block run, each with its own bias instance and so its own mismatch draw. In the
buffer the DAC unit and the stage1 tail share one bias, and their ratio does not carry it.

Fix: the DAC record is the closed-loop error of the whole buffer at every code, as in the trim
bench, with one bias for both. Its nominal step at tt is 0.386 mV, as the trim bench gives.

Planned model fault passed the loop rows
----------------------------------------

Seen when the bias resistor was doubled in a copy: in the ac bench at the three corners the
unity-gain frequency fell to 2.22 MHz at ss_cold and every row of that bench still held, with
the model following the transistors (0.4 % apart).

Cause: the buffer has margin for half its bias current. gm1 halves with it, but the row's 2 MHz
sits below half of the 4.13 MHz at ss_cold.

Fix: the planted fault draws each of the four resistor pieces at the length of the whole
resistor, so the bias runs at a quarter of its current, and the unity-gain frequency falls to
1.19 MHz at ss_cold and 1.67 MHz at tt. The design is unchanged.

Planted trim fault erred instead of failing
-------------------------------------------

Seen in the signoff run of 2026-12-25, 23:30 UTC: with trim never high, the wake bench refused
every figure, so function_typical had no value in its three runs. signoff read that as an error,
not as a row that went from pass to fail, and the faults check failed.

Cause: the wake measurement exited with an error for a wake-up without its search, which left no
figure for any row to fail on.

Fix: the measurement always gives the number of trim cycles and withholds only the offset, time
and currents, and the project row search_cycles holds the count at 14 at tt. The fault now aims
at that row; function_typical still has no figure for such a wake-up.

Output dipped at loop close with the output parked
---------------------------------------------------

Seen in the first wake run with the output parked (tt, 150 pF, vref through 1 kOhm): vout was
parked within 0.1 mV of vref, yet fell to 0.14 V within 10 ns of the loop closing, and vref dipped
8 mV. With vref from 100 kOhm and 10 pF the dip was 2.2 mV, over the 2 mV row.

Cause: three charges met v1 as the Miller switches closed. vf had been clamped to vss, so it rose
by 0.47 V through Cc2; the T-switches took their channel charge from v1; and the node that held
the plates sat 11 mV (tt) to 18 mV (ff_hot) above v1. v1 jumped by up to 90 mV, stage2 pulled v2
down, and the output device sank several milliamperes. The loop-close deck showed 1.87 mV on
vref with vf at vss and 1.20 mV with vf held at its closed-loop level.

Fix: vf is held at the level of a replica follower while the output is parked, the plate node's
diode is widened until it lies within 5 mV of v1 at the three corners, and dummies on v1 give
back the switches' channel charge (next entries). The tt divider wake-up then read 0.98 mV.

Replica tripped 25 mV of v2 away from the output's balance
----------------------------------------------------------

Seen in a block run of stage3 and the replica with v2 swept: the replica output crossed vref
10.7 mV (tt) and 25 mV (ss_cold) of v2 away from the point where the main output current
balances.

Cause: the first replica was a twentieth of the output stage built from narrow devices (a
0.2 um mirror diode beside the main stage's 2 um fingers), whose thresholds differ.

Fix: every replica device is a whole finger of its stage3 counterpart, a quarter of the common
source and three of the output's fingers, which leaves 6.1, 4.2 and 9.4 mV of v2 at tt, ss_cold
and ff_hot, 5 to 10 uV at the input.

Search landed 81 uV off at ff_hot
---------------------------------

Seen in the decision bench at ff_hot, nominal: the trip point of code 32 lay 81 uV from the point
that the closed loop at codes 32 and 31 called for, against 2 uV at ss_cold.

Cause: gate current. The four Miller switches (20 um2 of gate at 1.32 V) pass tens of nA from
their gates into v1 while they are closed, in closed loop only, so the offset that the search
trims differs from the one that the loop shows.

Fix: four dummies of the switches' own size on v1, on while the switches are open, carry the same
gate current in the search. The error fell to 9.7 uV at ff_hot, nominal.

Full-size dummies doubled the vref excursion
--------------------------------------------

Seen in the divider wake-up at tt: with the four dummies gated by trim, vref moved 2.18 mV after
the loop closed, against 0.98 mV with half-size dummies.

Cause: trim fell one inverter delay before the switch gates rose, so the dummies released their
charge into v1 before the switches took theirs. v1 swung, and the pair's gate-drain capacitance
carried the swing onto vref.

Fix: the dummies' gate is trimb through one more inverter, so that both edges meet. The
loop-close deck read 0.67 mV in place of 1.58 mV.

Landing error read the nonlinearity of code 32
----------------------------------------------

Seen in the decision bench over 8 mismatch samples: the landing error split into two groups near
+15 and -35 uV at every corner, with the same samples in each group.

Cause: the error was taken against the midpoint of the closed-loop levels of codes 31 and 32, so
it carried half the nonlinearity of the major carry, which is a DAC term and not a decision term.

Fix: the error is taken against the level of code 32 less half the mean step, (V63 - V0)/126.
Over the same samples it reads -11.8 to 0.6 uV at ss_cold, -14.2 to 0.8 uV at tt and -25.5 to
-3.5 uV at ff_hot.

One cycle a bit is still too short
----------------------------------

Seen in the decision bench over 8 mismatch samples: read one cycle after the equalising pulse,
the decision 20 uV from the trip point was wrong in 2 samples at ss_cold and 5 at ff_hot, and
right in all of them at the end of the second cycle.

Cause: after eq, v1 starts near d1, 1.5 to 2.5 mV from the trip level, and moves towards a
final value only A1 times 20 uV past it, with a time constant near 0.5 us once the dummies load
v1.

Fix: none. Every bit keeps two cycles and decision_overdrive reads the second.

Looser step control corrupted the controller
--------------------------------------------

Seen in copies of the wake deck run to cut CPU time: chgtol 1e-15 with trtol 10 took 28 % less
time at ss_cold and gave the same figures to five digits in three runs, but in mismatch sample 2
at ss_cold trim stayed high for 12.5 cycles. On the merged core below, trtol 20 stopped with
timestep too small in each of five ss_cold runs, and trtol 50 ended sample 6 at ss_cold on code
37 in place of 38.

Cause: the flops' inner nodes hold under 1e-14 C, and a looser charge tolerance lets a step skip
a transition of them. A looser truncation tolerance lets larger steps meet the clock edges at
ss_cold, where the step control then fails, and at 50 it steps over the slow final approach of a
decision a few tens of microvolts from its trip point.

Fix: chgtol stays at 1e-16. trtol 10 is kept, which takes about a tenth off the iterations and
gave the same code and offset to five digits as the default in every run that compared the two
(listed in the whole-IP transient notes). The wake run also ends 1.2 us after rdy in place of
2.9 us, and the whole-IP benches simulate Magic's extraction of the core with the fingers of each
device merged into one instance (layout/merge_fingers.py), which keeps every device and
capacitance and takes another fifth off.

Code sweep of the record did not converge
-----------------------------------------

Seen in the first form of the ff_hot record bench: a dc sweep of all 64 codes after the wake-up,
with the controller's outputs forced, needed gmin stepping at every point and took about 20 s a
point, with the bias resistors' models warning of runaway voltages.

Cause: every point solved the closed loop and the bias afresh with the controller's flops in the
matrix, far from the previous point's solution.

Fix: the codes are stepped in a second transient, started from power-down like the wake-up,
with the controller held in reset and its clock stopped, and each level is the average over the
last 0.2 us of its 0.5 us.

Planted faults ran on stale or failing builds
---------------------------------------------

Seen in the first CI run of the parked design: the controller fault's logic bench read the
gate-level netlist of the unpatched RTL, and the Cc2 fault's copy stopped at the closed loop's
operating point instead of reading a margin. In the next run the core's own configuration
failed because the planted open drain of the input pair was built by a target that also
extracted the layout, so the fault stopped in extraction before LVS could see it.

Cause: the logic bench now also runs on the synthesised netlist, which the fault's build did not
remake; the Cc2 patch still followed the layout tables of the core before the replica was added;
and extraction was a part of drawing the core.

Fix: the controller faults build with ``make netlists``, the Cc2 patch is written against the
present layout tables and builds with ``make extracted``, and extraction is a target of its own
(``make extracted``) that the whole-IP benches depend on, so that ``make layout`` draws the core
alone and the open drain reaches LVS.

Closed loop's operating point needed source stepping
----------------------------------------------------

Seen in the ac and step benches after the replica was added: at tt the closed loop's operating
point no longer converged by gmin stepping and fell back to source stepping, at both ends of the
input range, where before it converged at once.

Cause: with trim low the replica is off, and its gate and level nodes rested on the leakage of
devices that are all off, so the matrix was near singular there.

Fix: pull-ups hold the replica's load gate, its v2 level and its load's source at vdd while it is
off, and the v2 level diode of the replica is fed from vdd directly. The operating point at tt
then converges by gmin stepping at 0.25, 0.3 and 0.35 V. At ss_cold the ac bench's operating
points on the extracted core still converge only by source stepping or the transient fallback;
the model bench's loop of the same extraction converges there by gmin stepping and gives the same
gain and unity-gain frequency to four digits. The whole-IP transient notes list the case.

Code staircase of the record stopped in two samples
---------------------------------------------------

Seen in the ff_hot record of 2026-12-26 (``make wake-record``, extracted core): in mismatch samples
22 and 38 of 40 the wake-up ran through, but the second transient, which steps the held code
from 6 us, stopped with "timestep too small" at a code edge (8 us in sample 22). Run again with
the default trtol in place of 10 for the staircase, sample 22 stopped at the same edge and
sample 38 at another (13.5 us).

Cause: the code was typed as a function of time (floor of time over the code period), so every
code edge was a jump with no breakpoint, which the step control had to find by cutting the step;
at some edges it failed, whatever the truncation tolerance.

Fix: each bit of the forced code is a pulse source with 2 ns edges, so every code edge is a
breakpoint, and the deck keeps trtol 10. Samples 22 and 38 were run again with that deck, and
sample 1 too, to compare its levels with those of its first run (the record gives the figures).

Model's second pole read at -135 degrees
----------------------------------------

Seen in the model bench at tt on the schematic core (2026-12-26), while adding a check of where
the transistors' phase puts the second pole: the frequency at which the loop phase passes -135
degrees read 2.6 MHz for the transistors and 3.1 MHz for the model at ab = 1, 10 nF, but 18.3
MHz for the transistors and 914 MHz for the model at ab = 0, 100 pF.

Cause: in class A the follower zero (109 MHz) lies only five times above p2 (21 MHz), so the
model's phase turns back near -134 degrees and passes -135 only at the third pole.

Fix: the bench prints the second pole that the transistors' phase implies at the model's own p2,
with the model's other poles and zeros taken out (transistor_p2_mhz and transistor_p2_ab_mhz).

Cc1b's parts over the largest MIM device
----------------------------------------

Seen in the first layout of the class-AB core (``signoff run signoff/hoylen_core.toml``,
2026-12-26): LVS matched, and the kit's DRC flagged both 93 by 93 um parts of Cc1b under MIM.g,
which allows at most 5,625 um² of MIM in one device.

Cause: each part was 8,649 um². LVS merges parallel MIM devices by summing their area and their
perimeter, each within 1 %, so the layout cannot cut a part into smaller ones. Two squares have
the smallest perimeter for their area, so any split of the same capacitance into three or more
drawn devices differs from the schematic's perimeter.

Fix: Cc1b became two parts of 75 by 75 um (17 pF in all), the largest that MIM.g allows. A copy
with four 66 by 66 um parts in the schematic and in the script's tables also passed DRC and LVS,
with the layout script placing the parts two across below the rows. Cc1b is now two parts of
65 by 65 um (12.7 pF), for the slew rate below.

NWell notch between pmos rows
-----------------------------

Seen in the layout of the class-AB core once Cc1b was legal: the kit's DRC flagged NW.b (0.62 um
least space or notch of one well) between two pmos rows.

Cause: each pmos row's well ended 0.4 um above its devices, while the next row starts 0.6 um
above the row's metal3 tracks. Where the tracks stood higher than the devices, the two wells
were between 0 and 0.62 um apart.

Fix: each pmos row's well runs over its tracks as well, so that it overlaps the next row's well.

Class-AB drive in triode at ff_hot
----------------------------------

Seen in hand runs of the ac bench's loop at ab = 1 on the schematic (2026-12-26): the quiescent
output current was 300, 255 and 313 uA at tt, ss_cold and ff_hot, but a 100 mV step into 10 nF
rose at 0.07 V/us at tt with v2 at vdd, and at ff_hot xab had 44 mV from drain to source at
balance.

Cause: xab pulled the stage3 diode at lg directly. Its source vs sits at v2 less an NMOS gate
voltage and lg at vdd less a PMOS gate voltage, so at ff_hot lg was within 50 mV of vs, and
at every corner lg could fall only some 100 mV before xab left saturation. The PMOS output then
sourced at most 0.7 mA.

Fix: xab works into a PMOS diode near vdd (xpa), and its current is mirrored twice (xpb, xna,
xnb) onto lg, which can then be pulled to 0.2 V. xabr sees the same drain voltage through xpr,
a finger of xpa, so the quiescent control still matches.

Class-AB output slewed at the PMOS output's limit
-------------------------------------------------

Seen in the drive's start bench and in the step bench at ab = 1 on the schematic (2026-12-26):
with the drive mirrored onto lg, vout still rose into 10 nF at 0.17 V/us at tt with lg at
0.17 V and v2 at vdd, and overshot the target by 105 mV at tt and 185 mV at ss_cold.

Cause: one 60 um PMOS output gives about 1.7 mA at full drive, so the output, not the Miller
capacitor, set the slew rate. v2 then saturated, v1 wound up, and the loop overshot while v1
came back.

Fix: a second PMOS output of the same size (xload2) is switched in while ab = 1 through its own
cut-off, and the quiescent current now splits over both. The step into 10 nF then settles in
1.1 to 1.5 us.

Class-AB wake from vdd longer than the time before rdy
------------------------------------------------------

Seen in the wake bench at ss_cold, ab = 1, 10 nF, with the load held at vdd until loop close
(schematic, 2026-12-26): vout was still 4 mV from its final value when the run ended, 4.2 us
after loop close, and rdy had risen a cycle earlier. A loop-close deck of the analog part gave
4.3 us from vdd with the quiescent current raised a further quarter.

Cause: the input pair runs in weak inversion, so its tail current over gm1 is near 2nUT, and the
slew rate of the Miller loop, the tail current over Cc1, is tied to its unity-gain frequency
(0.25 V/us at ss_cold). The 0.78 V from vdd to vref take over 3 us, and the plates start from
the replica's level of v1, so vout first stalls while v1 moves.

Fix: Cc1b is 12.7 pF in place of 17 pF and the quiescent current a third higher, which keeps the
phase margin at 10 nF, and the controller gives class AB five cycles from loop close to rdy. To
keep the wake time, the search starts with trim and the first equalising pulse on the same
edge, a cycle earlier in both modes, so rdy rises at E16 in class A and at E19 in class AB.

Extracted core lost its phase margin
------------------------------------

Seen in the ac bench at ff_hot on the extracted class-AB core (2026-12-26): the class-A phase
margin at 150 pF read 51.4 deg against 66.9 deg on the schematic, and the class-AB margin at
10 nF 37.4 deg against 60.9 deg, while the core before the class-AB parts read 61.9 deg.

Cause: the core grew to twice its height, and each row's metal3 tracks run from the devices to
the spines at the right edge, 0.25 um apart. The extraction gave 64 fF from v2 to vbp, 94 fF
from vf to vbn, 105 fF from v1 to d1 and 55 fF from v1 to inp. vbp and vbn are held by 1 uA
diodes, so v2 and vf moved every tail and load on them. Turning the couplings of one net at a
time into capacitance to vss found v2's worth 9 deg at ab = 1, and v2 to vbp alone worth 6 deg
in class A.

Fix: a metal3 track of v1, v2, vf, d1, inp, inn, vbn or vbp keeps 1 um from its neighbours
(v2 to vbp 33 fF, vf to vbn 35 fF), and the bias decouples vbp and vbn with 1 pF each, which
puts the bias wake-up at 2.1 us at ss_cold. The margins then read 61 deg in class A at 150 pF
and 56.5 deg in class AB at 10 nF, both at ff_hot.

Planted faults that stopped being caught
----------------------------------------

Seen in the planted-fault runs of ``make test`` on the class-AB design (2026-12-26, 18:30 UTC):
trim_never_high failed to build, and cc2_to_v2 gave an error in place of a failed
phase_margin.

Cause: with trim held low the controller's armed output is a constant as well, and the
synthesis tied both outputs to one tie cell, which the SPICE writer refuses as a net with two
port names. In cc2_to_v2 the loop at tt and 50 pF rises by 16 dB and turns by 153 deg between
two points of the 50 a decade sweep near 18 MHz, so the margin could not be read.

Fix: the synthesis gives every constant output its own tie cell (the netlist of the design is
unchanged, as it has no constant output), and the ac bench sweeps 200 points a decade, where the
faulty loop reads -134 deg at tt and 50 pF.

Class-AB wake and power-down runs too short for the later rdy
-------------------------------------------------------------

Seen in the wake bench at ss_cold, ab = 1, on the schematic (2026-12-26, runs started 16:28 UTC) and in the
power-down bench at ff_hot, ab = 1, in ``make test`` of 17:28 UTC (commit 33b5aab): "the run ends
too soon after rdy" and "the run ends too soon after pd", so no figure was given.

Cause: rdy rises three cycles later at ab = 1, and the runs kept the class-A length. The power-down
run then ended exactly 8 us after pd, and the measurement's 8 us window missed by a rounding
error.

Fix: the wake run ends 1.2 us after the class-AB rdy at the latest clock phase (21.3 us at ab = 1,
18.3 us at ab = 0), and the power-down run puts pd 2 us later at ab = 1 and keeps 8.5 us after it.

Class-AB search current read across loop close
----------------------------------------------

Seen in the wake bench at tt, ab = 1, 10 nF, on the extracted core (2026-12-26, 17:07 UTC): the
highest 100 ns average of the supply from en to rdy read 2,578 uA against the search row's
1200 uA.

Cause: the bench starts with the load discharged, and with the drive off before the first search
the loop only pulls vout down, so the loop closes from 29 mV and charges 3 nC into 10 nF in about
a microsecond. The current is the load's charge, not the part's consumption.

Fix: the class-AB row reads the highest 100 ns average while trim is high (261 uA at tt), as the
specification's row asks for the search, and the datasheet gives the loop-close charge beside it.
The class-A row still reads from en to rdy.

Model bench stopped on the extracted class-AB core
--------------------------------------------------

Seen in the model bench at ff_hot on the extracted core (2026-12-26, 17:26 UTC): it exited with
"the measured phase leaves 95.9 degrees for the second pole", so no row of it had a figure,
model_agreement among them.

Cause: the bench derives a second pole from the transistors' phase at the model's own p2, a
reading aid with no row on it. On the extracted core the phase there holds more than one pole's
lag, and the derivation raised an error that ended the bench.

Fix: where the lag is not one pole's, that reading aid alone is left out and the log says why;
every row's figure is printed as before.

