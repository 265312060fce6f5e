.subckt hoylen_stage3 vdd vss pd ab trim v2 vout vf vfrep lg vbn vbp

* pmos common source and mirror
xcsen cs park vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8   $ series cut-off, about 5 % degeneration at 20 uA
xcs mir v2 cs vdd sg13_lv_pmos w=16u l=0.15u ng=4   $ 20 uA in weak inversion, short to keep v2 light
xmd mir mir vss vss sg13_lv_nmos w=4u l=0.3u ng=2   $ 20 uA, mirror pole above 200 MHz
xout vout mir vss vss sg13_lv_nmos w=60u l=0.3u ng=30   $ 15 times the diode, 300 uA

* class-a load. With ab = 1 the bias is cut off and the class-ab drive pulls the same diode.
xrefen lg abb rd vss sg13_lv_nmos w=2u l=0.13u   $ series cut-off on the drain side, where its drop costs nothing
xref rd vbn vss vss sg13_lv_nmos w=10u l=2u ng=10  $ 10 uA from the bias
xld lg lg vdd vdd sg13_lv_pmos w=2u l=0.5u   $ local diode keeps the big load off vbp
xloaden ls park vdd vdd sg13_lv_pmos w=60u l=0.13u ng=12   $ series cut-off, about 10 mV at 300 uA
xload vout lg ls vdd sg13_lv_pmos w=60u l=0.5u ng=30   $ 30 times the diode, 300 uA

* second pmos output, on while ab = 1, so that 10 nF slews at the rate that the stage1
* tail gives cc1 and v2 does not saturate on a large step
xloaden2 ls2 parkab vdd vdd sg13_lv_pmos w=60u l=0.13u ng=12   $ as xloaden
xload2 vout lg ls2 vdd sg13_lv_pmos w=60u l=0.5u ng=30   $ as xload

* follower into cc2
xfolen fd park vdd vdd sg13_lv_pmos w=4u l=0.13u   $ series cut-off, about 10 mV at 24 uA
xfol fd v2 vf vss sg13_lv_nmos w=40u l=0.3u ng=4   $ weak inversion for about 600 uS
xsink vf vbn vss vss sg13_lv_nmos w=24u l=2u ng=24  $ 24 uA

* parked while trim or pd is high. The output devices and their drivers carry no
* current then, so vout is held by its load and the search draws no output current.
xnorp1 norm pd vdd vdd sg13_lv_pmos w=1u l=0.13u
xnorp2 run trim norm vdd sg13_lv_pmos w=1u l=0.13u
xnorn1 run pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xnorn2 run trim vss vss sg13_lv_nmos w=0.3u l=0.13u
xparkn park run vss vss sg13_lv_nmos w=1u l=0.13u   $ drives about 200 fF of cut-off gates
xparkp park run vdd vdd sg13_lv_pmos w=2u l=0.13u
xpabn1 parkab run pab vss sg13_lv_nmos w=2u l=0.13u
xpabn2 pab ab vss vss sg13_lv_nmos w=2u l=0.13u
xpabp1 parkab run vdd vdd sg13_lv_pmos w=2u l=0.13u
xpabp2 parkab ab vdd vdd sg13_lv_pmos w=2u l=0.13u
xclm mir park vss vss sg13_lv_nmos w=1u l=0.13u   $ mirror node low, output device off
xclf vf park vfrep vss sg13_lv_nmos w=1u l=0.13u   $ vf held at the replica's level while the follower is off

* mode
xabn abb ab vss vss sg13_lv_nmos w=0.3u l=0.13u
xabp abb ab vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* power-down
xpdn pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xpdp pdb pd vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xcll lg pdb vdd vdd sg13_lv_pmos w=1u l=0.13u   $ load gate high, load off
.ends
