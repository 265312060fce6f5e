.subckt hoylen_comp vdd vss pd v1 vout vf trim vbp

* miller capacitors
xcc1 vout c1 cap_cmim w=52u l=52u   $ 4 pF sets the unity-gain frequency with gm1
xcc2 vf c2 cap_cmim w=26u l=26u   $ 1 pF puts the second pole near 14 MHz at 150 pF

* t-switches, closed while trim = 0
xs1a c1 trimb m1 vss sg13_lv_nmos w=10u l=0.5u ng=2   $ 470 ohm each at ss_cold
xs1b m1 trimb v1 vss sg13_lv_nmos w=10u l=0.5u ng=2
xs2a c2 trimb m2 vss sg13_lv_nmos w=10u l=0.5u ng=2
xs2b m2 trimb v1 vss sg13_lv_nmos w=10u l=0.5u ng=2

* middle nodes held at the replica while trim = 1
xh1 m1 trim rep vss sg13_lv_nmos w=1u l=0.13u
xh2 m2 trim rep vss sg13_lv_nmos w=1u l=0.13u

* the v1-side plates are held at vss while trim = 1. A floating plate follows vout
* below vss, turns the outer switch on and kicks v1 through the middle node.
xg1 c1 trim vss vss sg13_lv_nmos w=4u l=0.13u   $ takes cc1 times the vout slew, 20 uA
xg2 c2 trim vss vss sg13_lv_nmos w=2u l=0.13u

* replica of v1 at balance
xrs rep vbp vdd vdd sg13_lv_pmos w=1u l=2u   $ 1 uA
xrd rep rep vss vss sg13_lv_nmos w=0.4u l=2u   $ stage2 finger density at 1 uA, near the v1 trip level

* trim inverter
xinn trimb trim vss vss sg13_lv_nmos w=1u l=0.13u
xinp trimb trim vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends
