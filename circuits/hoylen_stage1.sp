.subckt hoylen_stage1 vdd vss pd eq inp inn v1 d1 vbp

* tail
xtail tail vbp vdd vdd sg13_lv_pmos w=10u l=2u ng=10   $ 10 uA, ten bias units, gm1 high against the mirror noise

* input pair, split in two halves each for a common-centroid layout
xinp1 v1 inp tail vdd sg13_lv_pmos w=80u l=1u ng=8   $ deep weak inversion, 160 um2 a side for flicker noise, short for a quick v1 in the search
xinp2 v1 inp tail vdd sg13_lv_pmos w=80u l=1u ng=8
xinn1 d1 inn tail vdd sg13_lv_pmos w=80u l=1u ng=8
xinn2 d1 inn tail vdd sg13_lv_pmos w=80u l=1u ng=8

* mirror load
xmd d1 d1 vss vss sg13_lv_nmos w=2u l=2u ng=2   $ a stage2 finger at its current, in the two halves that the layout draws
xmo v1 d1 vss vss sg13_lv_nmos w=2u l=2u ng=2

* gain limit
* A long channel across the mirror holds the stage1 gain near 200, so that v1 leaves the
* equalised level within a decision. It carries the same current in the search and in
* closed loop, so the trim takes its small offset out.
xsh v1 vdd d1 vss sg13_lv_nmos w=0.15u l=45u   $ about 3 Mohm at tt, 4 dB of loop gain; 30 um failed the fast crossings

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
