.subckt hoylen_comp vdd vss pd ab v1 vout vf trim vbp

* miller capacitors
xcc1 vout c1 cap_cmim w=52u l=52u   $ 4 pF sets the unity-gain frequency with gm1
xcc2 vf c2 cap_cmim w=26u l=26u   $ 1 pF puts the second pole near 14 MHz at 150 pF

* class-ab addition, in parallel with cc1 while ab = 1
xcc1b vout c1b cap_cmim w=65u l=65u   $ 6.3 pF, with the next 12.7 pF: 61 deg at 10 nF, ff_hot
xcc1c vout c1b cap_cmim w=65u l=65u   $ 6.3 pF

* t-switches, closed while trim = 0
xs1a c1 trimb m1 vss sg13_lv_nmos w=10u l=0.5u ng=2   $ 470 ohm each at ss_cold
xs1b m1 trimb v1 vss sg13_lv_nmos w=10u l=0.5u ng=2
xs2a c2 trimb m2 vss sg13_lv_nmos w=10u l=0.5u ng=2
xs2b m2 trimb v1 vss sg13_lv_nmos w=10u l=0.5u ng=2

xs3a c1b tab m3 vss sg13_lv_nmos w=10u l=0.5u ng=2   $ as xs1a
xs3b m3 tab v1 vss sg13_lv_nmos w=10u l=0.5u ng=2

* dummies on v1, on while the switches are open. The same gate area sits on v1 in both
* phases, so the gate current of the closed switches (tens of nA at ff_hot) does not
* shift the trim, and the dummies give back the channel charge that the switches take
* from v1 as they close. Their gate follows trimb through one more inverter, so that
* both edges meet and v1 does not kick vref through the input pair.
xdummy1 v1 trimd v1 vss sg13_lv_nmos w=10u l=0.5u ng=2
xdummy2 v1 trimd v1 vss sg13_lv_nmos w=10u l=0.5u ng=2
xdummy3 v1 trimd v1 vss sg13_lv_nmos w=10u l=0.5u ng=2
xdummy4 v1 trimd v1 vss sg13_lv_nmos w=10u l=0.5u ng=2

xdummy5 v1 tabb v1 vss sg13_lv_nmos w=10u l=0.5u ng=2   $ on while cc1b is out
xdummy6 v1 tabb v1 vss sg13_lv_nmos w=10u l=0.5u ng=2

* middle nodes held at the replica while trim = 1
xh1 m1 trim rep vss sg13_lv_nmos w=1u l=0.13u
xh2 m2 trim rep vss sg13_lv_nmos w=1u l=0.13u
xh3 m3 tabb rep vss sg13_lv_nmos w=1u l=0.13u

* the v1-side plates are held at the replica while trim = 1, so closing the loop does not
* recharge them. vout is parked and vf held at a replica level then, so neither plate is
* pushed below vss.
xg1 c1 trim rep vss sg13_lv_nmos w=1u l=0.13u
xg2 c2 trim rep vss sg13_lv_nmos w=1u l=0.13u

* with ab = 1 the cc1b plate is held at the replica like cc1's while trim = 1. With ab = 0 it
* is shorted to vout, so cc1b carries no charge and loads nothing.
xg3 c1b trimab rep vss sg13_lv_nmos w=1u l=0.13u
xg4 c1b abb vout vss sg13_lv_nmos w=2u l=0.13u

* replica of v1 at balance
xrs rep vbp vdd vdd sg13_lv_pmos w=5u l=2u ng=5   $ 5 uA, a stage2 finger's share
xrd rep rep vss vss sg13_lv_nmos w=2.35u l=2u   $ within 5 mV of v1 at balance over the corners

* cc1b switch drive: tab = ab and not trim, trimab = ab and trim
xtn1 tabb ab t1 vss sg13_lv_nmos w=2u l=0.13u
xtn2 t1 trimb vss vss sg13_lv_nmos w=2u l=0.13u
xtp1 tabb ab vdd vdd sg13_lv_pmos w=2u l=0.13u
xtp2 tabb trimb vdd vdd sg13_lv_pmos w=2u l=0.13u
xtin tab tabb vss vss sg13_lv_nmos w=1u l=0.13u
xtip tab tabb vdd vdd sg13_lv_pmos w=2u l=0.13u
xan1 trimabb ab t2 vss sg13_lv_nmos w=0.6u l=0.13u
xan2 t2 trim vss vss sg13_lv_nmos w=0.6u l=0.13u
xap1 trimabb ab vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xap2 trimabb trim vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xain trimab trimabb vss vss sg13_lv_nmos w=0.3u l=0.13u
xaip trimab trimabb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xabn abb ab vss vss sg13_lv_nmos w=0.3u l=0.13u
xabp abb ab vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* trim inverter
xinn trimb trim vss vss sg13_lv_nmos w=1u l=0.13u
xinp trimb trim vdd vdd sg13_lv_pmos w=2u l=0.13u
xdn trimd trimb vss vss sg13_lv_nmos w=1u l=0.13u
xdp trimd trimb vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends
