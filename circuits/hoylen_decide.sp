.subckt hoylen_decide vdd vss vrep vref trim vbn cmp

* bias, on while trim is high
xbias pbias vbn enable vss sg13_lv_nmos w=1u l=2u  $ copy of the vbn unit, 1 uA at tt
xenable enable trim vss vss sg13_lv_nmos w=1u l=0.13u  $ small drop at 1 uA
xdiode pbias pbias vdd vdd sg13_lv_pmos w=2u l=1u  $ mirror unit, weak inversion
xbiasoff pbias trim vdd vdd sg13_lv_pmos w=0.3u l=0.13u  $ turns every mirror off

* input pair
xtail1 tail pbias vdd vdd sg13_lv_pmos w=2u l=1u  $ 2 uA tail, 0.2 V headroom at ss_cold
xtail2 tail pbias vdd vdd sg13_lv_pmos w=2u l=1u  $ 2 uA tail, 0.2 V headroom at ss_cold
xin1 mirror vrep tail vdd sg13_lv_pmos w=3u l=0.35u  $ weak inversion, under 6 fF on vrep
xin2 out1 vref tail vdd sg13_lv_pmos w=3u l=0.35u  $ weak inversion, matches xin1
xload1 mirror mirror vss vss sg13_lv_nmos w=1u l=1u  $ mirror load
xload2 out1 mirror vss vss sg13_lv_nmos w=1u l=1u  $ mirror load

* second stage
xgain out2 out1 vss vss sg13_lv_nmos w=1u l=1u  $ same as the load, no systematic offset
xgainload out2 pbias vdd vdd sg13_lv_pmos w=2u l=1u  $ 1 uA, mirror unit
xclamp1 out1 trim_n vss vss sg13_lv_nmos w=0.3u l=0.13u  $ holds out1 low while off
xclamptail tail trim_n vss vss sg13_lv_nmos w=0.3u l=0.13u  $ holds the tail low while off, so no node floats
xclamp2 out2 trim vdd vdd sg13_lv_pmos w=0.3u l=0.13u  $ holds out2 high while off, so cmp is 0

* logic level
xinvtrimn trim_n trim vss vss sg13_lv_nmos w=0.3u l=0.13u  $ logic inverter
xinvtrimp trim_n trim vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ logic inverter
xinv1n out3 out2 vss vss sg13_lv_nmos w=0.3u l=0.13u  $ small, out2 edges are slow
xinv1p out3 out2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ small, out2 edges are slow
xinv2n out4 out3 vss vss sg13_lv_nmos w=0.3u l=0.13u  $ logic inverter
xinv2p out4 out3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ logic inverter
xinv3n cmp out4 vss vss sg13_lv_nmos w=0.3u l=0.13u  $ drives one flop input
xinv3p cmp out4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ drives one flop input

cw_cmp cmp vss 5f  $ wire estimate

.ends hoylen_decide
