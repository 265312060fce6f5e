.subckt hoylen_stage1 vdd vss pd eq inp inn v1 d1 vbp

* tail
xtail tail vbp vdd vdd sg13_lv_pmos w=9u l=2u ng=9   $ 9 uA, nine bias units, for gm1 and a 3 MHz loop at ss_cold

* input pair, split in two halves each for a common-centroid layout
xinp1 v1 inp tail vdd sg13_lv_pmos w=40u l=2u ng=4   $ weak inversion, 160 um2 a side for flicker noise and matching
xinp2 v1 inp tail vdd sg13_lv_pmos w=40u l=2u ng=4
xinn1 d1 inn tail vdd sg13_lv_pmos w=40u l=2u ng=4
xinn2 d1 inn tail vdd sg13_lv_pmos w=40u l=2u ng=4

* mirror load
xmd d1 d1 vss vss sg13_lv_nmos w=4u l=4u   $ 16 um2 for flicker noise, stage2's W/L so d1 sits near the v1 trip level
xmo v1 d1 vss vss sg13_lv_nmos w=4u l=4u

* equalise and power-down
xeq v1 eq d1 vss sg13_lv_nmos w=0.5u l=0.13u   $ small, to keep its charge off v1
xpd v1 pd vss vss sg13_lv_nmos w=0.3u l=0.5u   $ holds v1 low so stage2 stays off

* dummies at the row ends of the drawn pair and mirror, every terminal on the rail
xdp1 vdd vdd vdd vdd sg13_lv_pmos w=10u l=2u   $ one finger of the pair
xdp2 vdd vdd vdd vdd sg13_lv_pmos w=10u l=2u
xdp3 vdd vdd vdd vdd sg13_lv_pmos w=10u l=2u
xdp4 vdd vdd vdd vdd sg13_lv_pmos w=10u l=2u
xdn1 vss vss vss vss sg13_lv_nmos w=2u l=4u   $ one finger of a mirror half
xdn2 vss vss vss vss sg13_lv_nmos w=2u l=4u
xdn3 vss vss vss vss sg13_lv_nmos w=2u l=4u
xdn4 vss vss vss vss sg13_lv_nmos w=2u l=4u
.ends
