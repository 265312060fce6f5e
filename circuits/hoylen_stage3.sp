.subckt hoylen_stage3 vdd vss pd v2 vout vf vbn vbp

* pmos common source and mirror
xcs mir v2 vdd vdd sg13_lv_pmos w=16u l=0.15u ng=4   $ 20 uA in weak inversion, short to keep v2 light
xmd mir mir vss vss sg13_lv_nmos w=4u l=0.3u ng=2   $ 20 uA, mirror pole above 200 MHz
xout vout mir vss vss sg13_lv_nmos w=60u l=0.3u ng=30   $ 15 times the diode, 300 uA

* class-a load
xref lg vbn vss vss sg13_lv_nmos w=10u l=2u ng=10  $ 10 uA from the bias
xld lg lg vdd vdd sg13_lv_pmos w=2u l=0.5u   $ local diode keeps the big load off vbp
xload vout lg vdd vdd sg13_lv_pmos w=60u l=0.5u ng=30   $ 30 times the diode, 300 uA

* follower into cc2
xfol vdd v2 vf vss sg13_lv_nmos w=40u l=0.3u ng=4   $ weak inversion for about 600 uS
xsink vf vbn vss vss sg13_lv_nmos w=24u l=2u ng=24  $ 24 uA

* power-down
xpdn pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xpdp pdb pd vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xclm mir pd vss vss sg13_lv_nmos w=1u l=0.13u   $ mirror node low, output device off
xcll lg pdb vdd vdd sg13_lv_pmos w=1u l=0.13u   $ load gate high, load off
.ends
