.subckt hoylen_abdrive vdd vss ab armed trim v2 lg vbn

* complementary drive into the stage3 diode at lg
* xab works into a diode near vdd and its current is mirrored twice onto lg. Straight onto
* lg, xab would sit in triode at ff_hot, where lg is within 50 mV of vs at balance.
xab pa v2 vs vss sg13_lv_nmos w=10u l=1u   $ 12.5 uA at balance, a copy of the replica
xpa pa pa vdd vdd sg13_lv_pmos w=4u l=0.5u   $ as xpr
xpb na pa vdd vdd sg13_lv_pmos w=4u l=0.5u
xna na na vss vss sg13_lv_nmos w=4u l=0.5u
xnb lg1 na vss vss sg13_lv_nmos w=4u l=0.5u   $ pulls lg to 0.2 V at full drive
xcut lg run lg1 vss sg13_lv_nmos w=20u l=0.13u ng=4   $ series cut-off, under 10 mV at 40 uA

* quiescent control
* vq is v2 at balance: one finger of the stage3 common source at its share of the quiescent
* current. The replica xabr sits on the same source node vs as xab, and the loop through
* xpm, xpc and xns moves vs until xabr carries the reference, so xab carries the same
* at v2 = vq, and the two pmos outputs, 60 times the diode, carry 60 times that. The
* reference comes from long devices on vbn, whose current holds within
* about 17 % over the corners where the bias unit itself moves by a third.
xqen qs run_n vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2   $ the stage3 cut-off's drop
xq vq vq qs vdd sg13_lv_pmos w=4u l=0.15u   $ one finger of the stage3 common source
xqref vq vbn ren vss sg13_lv_nmos w=40u l=10u ng=20   $ 12.5 uA reference
xabr pr vq vs vss sg13_lv_nmos w=10u l=1u   $ one finger of xab
xpr pr pr vdd vdd sg13_lv_pmos w=4u l=0.5u   $ one finger of xpa, so xabr and xab see the same drain voltage
xpm er pr vdd vdd sg13_lv_pmos w=4u l=0.5u
xeref er vbn ren vss sg13_lv_nmos w=40u l=10u ng=20   $ 12.5 uA reference
xpc nd er vdd vdd sg13_lv_pmos w=4u l=1u   $ sets the largest sink current, 200 uA into xns
xnd nd nd vss vss sg13_lv_nmos w=1u l=1u
xns vs nd vss vss sg13_lv_nmos w=10u l=1u ng=2   $ ten diodes, takes xab's full drive at 0.15 V
xren ren run vss vss sg13_lv_nmos w=4u l=0.13u   $ both references
xcer er vdd cap_cmim w=20u l=20u   $ 0.6 pF, dominant pole of the control loop
xcvs vs vss cap_cmim w=30u l=30u   $ 1.35 pF, holds vs above the loop's bandwidth

* off states
xeoff er run vdd vdd sg13_lv_pmos w=0.3u l=0.13u   $ xpc off
xndoff nd run_n vss vss sg13_lv_nmos w=0.3u l=0.13u   $ xns off
xlgoff lg clamp vdd vdd sg13_lv_pmos w=2u l=0.13u   $ output pmos off while ab = 1 and the drive is off

* run = ab and armed and not trim. The controller raises armed at the first search after pd
* falls, so the drive stays off while the bias starts and the load is not pushed toward vdd.
xtn trimb trim vss vss sg13_lv_nmos w=0.3u l=0.13u
xtp trimb trim vdd vdd sg13_lv_pmos w=0.6u l=0.13u

xa1n run_n ab a1 vss sg13_lv_nmos w=0.6u l=0.13u
xa2n a1 armed a2 vss sg13_lv_nmos w=0.6u l=0.13u
xa3n a2 trimb vss vss sg13_lv_nmos w=0.6u l=0.13u
xa1p run_n ab vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xa2p run_n armed vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xa3p run_n trimb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xrn run run_n vss vss sg13_lv_nmos w=0.6u l=0.13u
xrp run run_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u

xc1n clamp ab c1 vss sg13_lv_nmos w=0.6u l=0.13u
xc2n c1 run_n vss vss sg13_lv_nmos w=0.6u l=0.13u
xc1p clamp ab vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xc2p clamp run_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
.ends
