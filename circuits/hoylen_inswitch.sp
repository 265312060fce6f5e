.subckt hoylen_inswitch vdd vss vref vfb inn trim

* gate drive
xinv1n trim_n trim vss vss sg13_lv_nmos w=0.3u l=0.13u  $ light load on the trim net
xinv1p trim_n trim vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ light load on the trim net
xinv2n trim_b trim_n vss vss sg13_lv_nmos w=0.3u l=0.13u  $ one switch gate, about 10 fF
xinv2p trim_b trim_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ one switch gate, about 10 fF

* switches
* The vfb switch opens one inverter delay before the vref switch closes, and on
* the falling edge both conduct for one inverter delay only.
* long channels for their lower threshold at ss_cold
xref inn trim_b vref vss sg13_lv_nmos w=6u l=0.5u  $ under 1 kohm at ss_cold and 0.35 V
xfb inn trim_n vfb vss sg13_lv_nmos w=6u l=0.5u  $ under 1 kohm at ss_cold and 0.35 V

cw_inn inn vss 5f  $ wire estimate

.ends hoylen_inswitch
