.subckt hoylen_inswitch vdd vss vref vfb inn trim

* gate drive
xinvn trim_n trim vss vss sg13_lv_nmos w=0.3u l=0.13u  $ light load on the trim net
xinvp trim_n trim vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ light load on the trim net

* non-overlapping gates: each switch closes only once the other's gate is low
xrefnorp1 refm trim_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xrefnorp2 ref_on fb_gate refm vdd sg13_lv_pmos w=1u l=0.13u
xrefnorn1 ref_on trim_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xrefnorn2 ref_on fb_gate vss vss sg13_lv_nmos w=0.3u l=0.13u
xfbnorp1 fbm trim vdd vdd sg13_lv_pmos w=1u l=0.13u
xfbnorp2 fb_on ref_gate fbm vdd sg13_lv_pmos w=1u l=0.13u
xfbnorn1 fb_on trim vss vss sg13_lv_nmos w=0.3u l=0.13u
xfbnorn2 fb_on ref_gate vss vss sg13_lv_nmos w=0.3u l=0.13u

xrefbuf1n ref_b ref_on vss vss sg13_lv_nmos w=0.3u l=0.13u
xrefbuf1p ref_b ref_on vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xrefbuf2n ref_gate ref_b vss vss sg13_lv_nmos w=0.3u l=0.13u  $ one switch gate, about 10 fF
xrefbuf2p ref_gate ref_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xfbbuf1n fb_b fb_on vss vss sg13_lv_nmos w=0.3u l=0.13u
xfbbuf1p fb_b fb_on vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xfbbuf2n fb_gate fb_b vss vss sg13_lv_nmos w=0.3u l=0.13u  $ one switch gate, about 10 fF
xfbbuf2p fb_gate fb_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* switches, long for their lower threshold at ss_cold
xref inn ref_gate vref vss sg13_lv_nmos w=6u l=0.5u  $ under 1 kohm at ss_cold and 0.35 V
xfb inn fb_gate vfb vss sg13_lv_nmos w=6u l=0.5u  $ under 1 kohm at ss_cold and 0.35 V

* takes back the channel charge that xref leaves on vref as it opens
xdummy vref ref_b vref vss sg13_lv_nmos w=3u l=0.5u  $ half of xref

cw_inn inn vss 5f  $ wire estimate

.ends hoylen_inswitch
