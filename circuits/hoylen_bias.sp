.subckt hoylen_bias vdd vss pd vbn vbp

* pd inverter
xmpi pdb pd vdd vdd sg13_lv_pmos w=0.3u l=0.5u            $ logic only, long to cut leakage
xmni pdb pd vss vss sg13_lv_nmos w=0.3u l=0.5u            $ logic only, long to cut leakage

* weak-inversion pair
* The k side has its own n-well at psource, so I = n*UT*ln(8)/R and the gm of a weak-inversion device follows 1/R.
xmp1 pgate pgate vdd vdd sg13_lv_pmos w=10u l=1u          $ pair unit, weak inversion at 0.9 uA
xmp2a vbn pgate psource psource sg13_lv_pmos w=10u l=1u   $ one of k = 8 units
xmp2b vbn pgate psource psource sg13_lv_pmos w=10u l=1u   $ one of k = 8 units
xmp2c vbn pgate psource psource sg13_lv_pmos w=10u l=1u   $ one of k = 8 units
xmp2d vbn pgate psource psource sg13_lv_pmos w=10u l=1u   $ one of k = 8 units
xmp2e vbn pgate psource psource sg13_lv_pmos w=10u l=1u   $ one of k = 8 units
xmp2f vbn pgate psource psource sg13_lv_pmos w=10u l=1u   $ one of k = 8 units
xmp2g vbn pgate psource psource sg13_lv_pmos w=10u l=1u   $ one of k = 8 units
xmp2h vbn pgate psource psource sg13_lv_pmos w=10u l=1u   $ one of k = 8 units

* degeneration
xr1 vdd r1 vss rppd w=0.5u l=45.5u        $ 93 kohm in four pieces, 1.0 uA units at tt
xr2 r1 r2 vss rppd w=0.5u l=45.5u         $ 93 kohm in four pieces, 1.0 uA units at tt
xr3 r2 r3 vss rppd w=0.5u l=45.5u         $ 93 kohm in four pieces, 1.0 uA units at tt
xr4 r3 psource vss rppd w=0.5u l=45.5u    $ 93 kohm in four pieces, 1.0 uA units at tt

* nmos mirror and vbn
xmn1 pgate vbn vss vss sg13_lv_nmos w=1u l=2u             $ bias unit
xmn2 vbn vbn vss vss sg13_lv_nmos w=1u l=2u               $ bias unit, same as the loads

* vbp leg
xmn3 vbp vbn vss vss sg13_lv_nmos w=1u l=2u               $ bias unit
xmp3 vbp vbp vdd vdd sg13_lv_pmos w=1u l=2u               $ bias unit, same as the loads

* start-up
* The pd switch is the bottom device of the stack, so the stack rests at vdd in power-down and dumps that charge into kick on wake.
xmw1 pull1 vss vdd vdd sg13_lv_pmos w=0.15u l=10u         $ six in series for about 0.1 uA
xmw2 pull2 vss pull1 vdd sg13_lv_pmos w=0.15u l=10u       $ six in series for about 0.1 uA
xmw3 pull3 vss pull2 vdd sg13_lv_pmos w=0.15u l=10u       $ six in series for about 0.1 uA
xmw4 pull4 vss pull3 vdd sg13_lv_pmos w=0.15u l=10u       $ six in series for about 0.1 uA
xmw5 pull5 vss pull4 vdd sg13_lv_pmos w=0.15u l=10u       $ six in series for about 0.1 uA
xmw6 kick pd pull5 vdd sg13_lv_pmos w=0.15u l=10u         $ six in series for about 0.1 uA
xms kick vbn vss vss sg13_lv_nmos w=1u l=2u               $ bias unit, outruns the stack tenfold
xmk pgate kick vss vss sg13_lv_nmos w=0.5u l=0.5u         $ wakes the core in under 0.5 us

* power-down clamps
xmcg pgate pdb vdd vdd sg13_lv_pmos w=0.5u l=0.5u         $ long to cut leakage
xmcp vbp pdb vdd vdd sg13_lv_pmos w=0.5u l=0.5u           $ long to cut leakage
xmcn vbn pd vss vss sg13_lv_nmos w=0.5u l=0.5u            $ long to cut leakage
xmck kick pd vss vss sg13_lv_nmos w=0.5u l=0.5u           $ long to cut leakage

* decoupling. The core's v2 and vf run beside vbp and vbn over its whole height, and a
* bias line held by a 1 uA diode alone passes that coupling on to every tail and load.
xcbp vbp vdd cap_cmim w=26u l=26u         $ 1 pF
xcbn vbn vss cap_cmim w=26u l=26u         $ 1 pF

cw_vbp vbp vss 20f        $ wire estimate
cw_vbn vbn vss 20f        $ wire estimate
cw_pgate pgate vss 10f    $ wire estimate
.ends
