Whole-IP transient
==================

The wake and power-down benches simulate the whole IP, with the controller as
sg13g2_stdcell transistors, for 20.3 us and 27.5 us. They are the longest runs of the
sign-off: 42 wake runs and one power-down run in the spec check, and one wake run in the
planted faults, run in CI. In CI they simulate the core from its extracted layout, with the
fingers of each device merged into one instance (layout/merge_fingers.py). The tables below
were measured on copies of the decks at the dates given: those of 2026-12-25 on the
schematic core with the 84-cell controller of that day, and those of 2026-12-26 on the
extracted core with the present 89-cell controller.

Settings
--------

=================  ==========  ==============================================================
setting            value       reason
=================  ==========  ==============================================================
method             gear        trap stopped with "timestep too small" in 7 of the 8 ss_cold
                               samples, and again at ss_cold with KLU
solver             klu         the default solver failed the powered-down operating point of
                               one ss_cold sample in 8 with the old deck (see below)
reltol             1e-4        as before
chgtol             1e-16       the flops' inner nodes hold under 1e-14 C
trtol              10          a tenth fewer iterations with the same figures; 20 stopped
                               at ss_cold and 50 flipped a decision
maximum step       20 ns       between clock edges the truncation error limits the step
clock              pulse       1 MHz, 2 ns edges, through two sg13g2_inv_1
=================  ==========  ==============================================================

The noise deck keeps the default solver, because KLU breaks .noise.

The clock inverters stand ahead of the IP in each deck. ngspice draws the mismatch of
each device in netlist order, so removing them would give every sample a different
draw. With them kept, the ss_cold samples give the same codes and offsets as before.

The power-down current includes the flops' clock buffers, which conduct through on
every clock edge, so it follows the edge at the clock pin. At ff_hot it is 1.2 uA
between edges. Averaged over whole cycles it was 3.43 uA with the sine clock and is
1.66 uA now: 1.04 uA of the drop came from the 2 ns pulse in place of the squared sine,
0.61 uA from the inverters' sharper edge and 0.12 uA from the smaller controller.

Where the time goes
-------------------

Device evaluation takes 88 % of the analysis time (333 of 380 s at tt, before the
changes below). The controller holds about three quarters of the devices and is
evaluated at every step. Most steps fall in the first 2 ns after a clock edge, where
the flops and the logic switch: about 270 steps at an edge during the search and 90 at
an idle one, at 2 to 10 ps each. Between edges the truncation error, not the maximum
step, sets the step.

===================================================================  =========  ================
22 us run, nominal, vref 0.3 V, 100 pF                               tt         ss_cold
===================================================================  =========  ================
analog blocks alone, code held at 100000, trap                       11.6 s     11.9 s
analog blocks alone, code held at 100000, gear, klu                  13.6 s     13.6 s
whole IP before: trap, sine clock, 5 ns steps, 98-cell controller    380 s      stops at 8.1 us
gear, klu                                                            473 s      483 s
and a pulse clock into the two inverters                             448 s
and 20 ns steps                                                      392 s
and the 84-cell controller                                           297 s      317 s
===================================================================  =========  ================

The present deck (parked output, replica decision, 89-cell controller, extracted core, 20.3 us)
was timed on 2026-12-26 from copies of the wake runs of the signoff run of 11:10 UTC (``make
test`` on a clean clone at add9ddc), at tt with 100 pF and at ss_cold with 150 pF, vref 0.3 V,
no mismatch, five at a time beside eight other ngspice runs on the 8 cores, so the times are
longer than in CI and only their ratios count:

=====================================================  ==========  ==========  ====================
present deck, nominal, vref 0.3 V                      analysis    iterations  code, offset
=====================================================  ==========  ==========  ====================
tt, Magic's extraction (300 devices), trtol 10         667 s       48,897      32, 0.12874 mV
tt, fingers merged (71 devices), trtol 10 (CI)         534 s       49,043      32, 0.12861 mV
tt, fingers merged, default trtol                      595 s       53,988      32, 0.12861 mV
ss_cold, fingers merged, trtol 10 (CI)                 597 s       51,100      32, 0.10416 mV
ss_cold, fingers merged, default trtol                 645 s       56,139      32, 0.10416 mV
=====================================================  ==========  ==========  ====================

Merging the fingers takes a fifth off a wake run and moves the offset by 0.13 uV and the highest
100 ns of supply current from 505.7 to 500.0 uA at tt; trtol 10 takes 7 to 10 % off and gives the
same code, offset, wake time and supply current to the digits shown. trtol 20 stopped at
ss_cold with "timestep too small" and trtol 50 moved one sample's code (design failures, "Looser
step control corrupted the controller").

In the first table, CPU times are ngspice's own analysis times, with two to four runs at
a time on the shared machine. Every whole-IP run that finished gave code 31 and the same
offset and supply current to the digits printed (0.1735 mV and 398.5 uA at tt before,
0.1735 mV and 398.1 uA with the 84-cell controller); the settle time moved by 4 ns with the clock edge.

In an earlier sign-off run of these decks (2026-12-25, before the last stage 1 and
stage 2 sizes), four at a time, a wake run took 294 to 362 s at tt (15 runs), 292 to
342 s at ss_cold (15 runs) and 271 to 318 s at ff_hot (15 runs), and the power-down
run at ff_hot 403 s. In the signoff run of 2026-12-25, 19:46 UTC, on the final sizes
and eight runs at a time, a wake run took 314 to 354 s at tt (13 runs), 320 to 374 s
at ss_cold (14 runs) and 288 to 340 s at ff_hot (12 runs), and the whole run 1780 s.
In the CI run of 2026-12-26, 14:12 UTC (commit 3e4ed62, parked output, merged extraction,
trtol 10, eight runs at a time and nothing else on the machine), a wake run took 292 to 360 s at
tt (14 runs), 302 to 371 s at ss_cold (16 runs) and 296 to 325 s at ff_hot (12 runs), and the
power-down run 328 s: 13,829 s of analysis time in all, of 15,317 CPU s for the whole of CI.

With the class-AB mode the merged core grew to 140 instances and 1,285 extracted capacitors (from
73 and 528), the search lost a settling cycle, and a class-A run ends
at 18.3 us in place of 20.3 us, a class-AB run at 21.3 us. In ``make test`` of 2026-12-26,
17:28 UTC (commit 33b5aab, eight runs at a time), a class-A wake run took 327 to 400 s at tt
(14 runs), 350 to 456 s at ss_cold (16 runs) and 325 to 374 s at ff_hot (12 runs), and an
extracted class-AB wake run 453 to 487 s at tt (3 runs), 428 to 464 s at ss_cold (5 runs) and
440 s at ff_hot, with the power-down runs 448 and 473 s: 20,738 s of analysis time in all for 52
wake runs and 2 power-down runs. Lumping every coupling capacitor under 1 fF to vss (954 of the
1,285) took nothing measurable off a tt run (297 to 305 s against 301 to 314 s, three runs each,
six at a time), so the extraction is simulated as it is.

The controller is synthesised for least area with ABC's deepsyn, from a fixed seed and
a fixed number of steps, and mapped to the cells that the sign-off configuration
lists: 84 cells and 874 transistors in place of 98 cells and 1008. The flops are 576
of them. Yosys then proves the written netlist equal to the RTL.

Levers tried that did not pay: a maximum step of 50 or 100 ns (no fewer steps than
with 20 ns), and itl4 = 30 (no step was rejected for its iteration count). Trap with
KLU ran 27 % faster at tt but stopped at ss_cold. A pulse with 0.5 ns edges straight
into the clock pin stopped once at tt at the first clock edge after en, and ran
through when its start was moved by 1.2 ps, so that stop does not follow the circuit.

Power-down operating point
--------------------------

Each run starts with pd high. Every flop of the controller then sits in reset, which
leaves two inner nodes of each sg13g2_dfrbpq_1 between two NMOS that are both off,
and two more while the clock and D are low. At ss_cold about 57 of these nodes are
held by leakage alone, below 1e-13 S and down to 1e-14 S (found from the shift of each
node under a 1 fS shunt to every node). The weakest analog node, the decide block's
enable node, has 7e-13 S.

The default solver (gear with the sparse solver) does not always find this operating
point at ss_cold. Each row below is a 40-seed sweep or the failed seeds of one.

======================================================================  ============
ss_cold, operating point only                                           passed
======================================================================  ============
old deck (sine clock, 98-cell controller)                               34 of 40
old deck, klu                                                           40 of 40
old deck, analog blocks only, controller outputs tied to the rails      6 of 6
old deck, controller only, analog outputs tied to the rails             33 of 40
old deck, controller only, klu                                          40 of 40
old deck, failed seeds, 10 pS from each flop's four inner nodes to vss  6 of 6
old controller, pulse clock                                             37 of 40
deck with the 84-cell controller (pulse clock)                          40 of 40
deck with the 84-cell controller, klu                                   40 of 40
present deck (89-cell controller)                                       39 of 40
present deck, klu                                                       40 of 40
======================================================================  ============

The failures follow the controller and the exact numbers of the deck, not the analog
blocks. A .nodeset on the flops' inner nodes, pivtol = 1e-22 or a smaller gmin did not
cure every failed seed. The rppd "voltage is greater than specified by vmax" warnings
of a failed run come after the failure: vmax is 9.9e9 V, and the bias chain reaches it
only once a Newton step has diverged. The weak nodes are inside the kit's cells and
remain with every controller so far: the 84-cell controller passed 40 of 40 seeds with
either solver, and the present 89-cell controller, which restarts a search on every en, fails
seed 18 with the default solver and passes all 40 with KLU. The benches therefore keep KLU.
The last two rows are op-only copies of the power-down deck, with the transient fallback
turned off, run on 2026-12-25 from 22:41 to 22:43 and from 22:43 to 22:45 UTC.

The bias block alone, powered down at tt, also fails its operating point with the
default solver and with the transient fallback, because the six-device start-up stack
rests at vdd with no current; a bare stack of five or six such devices fails the same
way, while a stack with the pd switch at its top converges at once. With the switch
moved to the top in the bias block, the whole IP still failed 4 of 40 seeds, and the
bias took 0.75 us in place of 0.47 us to start at ss_cold, so the block was left as
it is.

Closed-loop operating point at ss_cold
--------------------------------------

In the ac bench at ss_cold, on the extracted core, gmin stepping fails and the operating point
is found by source stepping or by ngspice's transient fallback, at every load and reference of
the signoff run of 2026-12-26, 11:10 UTC; signoff notes it. At tt and ff_hot, and in the model
bench's loop of the same extraction at ss_cold, gmin stepping converges. The two ss_cold loops
agree to four digits (89.673 and 89.678 dB, 4.135 MHz at 100 pF), and the bench's transient
after a 1 mV step settles with no ripple, so the fallback finds the same operating point. The
replica's nodes, which rested on leakage while it is off, are pulled to vdd (design failures,
"Closed loop's operating point needed source stepping"); what still holds gmin stepping back at
ss_cold on the extraction has not been found.

In class AB (ab = 1, 10 nF) the model bench's operating points on the schematic core converge
with the default solver at the three corners, so its decks carry no solver options. The loop
converges by gmin stepping. The block deck needs source stepping at tt in either mode, after both
kinds of gmin stepping stop on singular matrices at the bias blocks' resistor nodes, and gmin
stepping is enough at ss_cold and ff_hot.
