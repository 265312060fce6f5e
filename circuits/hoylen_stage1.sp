.subckt hoylen_stage1 vdd vss pd eq inp inn v1 d1 vbp

* tail
xtail tail vbp vdd vdd sg13_lv_pmos w=7u l=2u ng=7   $ 7 uA, seven copies of the 1 uA bias device

* input pair, split in two halves each for a common-centroid layout
xinp1 v1 inp tail vdd sg13_lv_pmos w=20u l=1u ng=2   $ 3.5 uA per side near gm/id 24, 0.3 mV pair sigma
xinp2 v1 inp tail vdd sg13_lv_pmos w=20u l=1u ng=2
xinn1 d1 inn tail vdd sg13_lv_pmos w=20u l=1u ng=2
xinn2 d1 inn tail vdd sg13_lv_pmos w=20u l=1u ng=2

* mirror load
xmd d1 d1 vss vss sg13_lv_nmos w=2u l=2u   $ same density as stage2 input, so v1 trips at d1
xmo v1 d1 vss vss sg13_lv_nmos w=2u l=2u

* equalise and power-down
xeq v1 eq d1 vss sg13_lv_nmos w=0.5u l=0.13u   $ small, to keep its charge off v1
xpd v1 pd vss vss sg13_lv_nmos w=0.3u l=0.5u   $ holds v1 low so stage2 stays off

* dummies at the row ends of the drawn pair and mirror, every terminal on the rail
xdp1 vdd vdd vdd vdd sg13_lv_pmos w=10u l=1u   $ one finger of the pair
xdp2 vdd vdd vdd vdd sg13_lv_pmos w=10u l=1u
xdp3 vdd vdd vdd vdd sg13_lv_pmos w=10u l=1u
xdp4 vdd vdd vdd vdd sg13_lv_pmos w=10u l=1u
xdn1 vss vss vss vss sg13_lv_nmos w=1u l=2u   $ one finger of a mirror half
xdn2 vss vss vss vss sg13_lv_nmos w=1u l=2u
xdn3 vss vss vss vss sg13_lv_nmos w=1u l=2u
xdn4 vss vss vss vss sg13_lv_nmos w=1u l=2u
.ends
