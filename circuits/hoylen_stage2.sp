.subckt hoylen_stage2 vdd vss pd v1 v2 vbp

xin v2 v1 vss vss sg13_lv_nmos w=12.6u l=2u ng=6   $ six stage1 mirror devices, 5 % wider for the higher drain voltage, so d1 sits within 5 mV of the trip level
xload v2 vbp vdd vdd sg13_lv_pmos w=30u l=2u ng=30   $ 30 uA, a mirror current in each input finger

* power-down
xpdn pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xpdp pdb pd vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xclamp v2 pdb vdd vdd sg13_lv_pmos w=1u l=0.13u   $ v2 to vdd turns the stage3 pmos off
.ends
