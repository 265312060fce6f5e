hoylen_bias start-up from a slow supply ramp and from power-down

* supply ramp, pd held low
vsupply supply 0 pwl(0 0 50u {vdd})
rsupply supply vdd 1
vblock vdd vddbias 0

* pd high from 80 us to 100 us
vpdsource pdsource 0 pwl(0 0 80u 0 80.005u {vdd} 100u {vdd} 100.005u 0)
rpd pdsource pd 1k

xbias vddbias 0 pd vbn vbp hoylen_bias

* vbp loads, one sensed
xloadp1 drainp1 vbp vdd vdd sg13_lv_pmos w=10u l=2u ng=1
xloadp2 drainp vbp vdd vdd sg13_lv_pmos w=10u l=2u ng=1
xloadp3 drainp vbp vdd vdd sg13_lv_pmos w=10u l=2u ng=1
vsensep drainp1 drainp 0
rholdp drainp holdp 1k
vholdp holdp 0 pwl(0 0 50u 0.5)

* vbn loads, one sensed
xloadn1 drainn1 vbn 0 0 sg13_lv_nmos w=10u l=2u ng=1
xloadn2 drainn vbn 0 0 sg13_lv_nmos w=10u l=2u ng=1
xloadn3 drainn vbn 0 0 sg13_lv_nmos w=10u l=2u ng=1
xloadn4 drainn vbn 0 0 sg13_lv_nmos w=10u l=2u ng=1
vsensen drainn drainn1 0
rholdn drainn holdn 1k
vholdn holdn 0 pwl(0 0 50u 0.5)

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(vdd) v(pd) i(vsensep) i(vsensen) i(vblock)
tran 10n 120u 0 20n

let ivbp = i(vsensep)
let ivbn = i(vsensen)
let iblock = i(vblock)

* settled values, before pd and at the end
meas tran vsupply_final find v(vdd) at=79u
meas tran ivbp_ramp avg ivbp from=78u to=80u
meas tran ivbp_wake avg ivbp from=118u to=120u
meas tran ivbn_wake avg ivbn from=118u to=120u
meas tran iblock_on avg iblock from=118u to=120u
meas tran iblock_pd avg iblock from=90u to=100u

* events
let v95 = 0.95 * vsupply_final
let vhalf = 0.5 * vsupply_final
meas tran t95 when v(vdd)=$&v95 rise=1
meas tran tpd when v(pd)=$&vhalf fall=1

* last time outside 1 % after each event
let after_ramp = (time gt t95) * (time lt 80u)
let after_pd = (time gt tpd) * (time lt 120u)
let off_ramp = after_ramp * (abs(ivbp - ivbp_ramp) gt 0.01 * abs(ivbp_ramp))
let off_wake_p = after_pd * (abs(ivbp - ivbp_wake) gt 0.01 * abs(ivbp_wake))
let off_wake_n = after_pd * (abs(ivbn - ivbn_wake) gt 0.01 * abs(ivbn_wake))
let last_ramp = vecmax(off_ramp * time)
let last_wake_p = vecmax(off_wake_p * time)
let last_wake = vecmax(((off_wake_p + off_wake_n) gt 0) * time)
let ramp = (last_ramp gt t95) * (last_ramp - t95)
let wake_p = (last_wake_p gt tpd) * (last_wake_p - tpd)
let wake = (last_wake gt tpd) * (last_wake - tpd)

* a core that never started leaves the loads near zero, which also settles within 1 %
let least = 3u
let started = (ivbp_ramp gt least) * (ivbp_wake gt least) * (ivbn_wake gt least) * (ivbp_wake gt 0.5 * ivbp_ramp)
if started
  let settle_us = 1e6 * ((ramp gt wake_p) * ramp + (ramp le wake_p) * wake_p)
  let wake_us = 1e6 * wake
  let ramp_us = 1e6 * ramp
  let ibias_ua = 1e6 * iblock_on
  let pd_ua = 1e6 * iblock_pd
  let vbp_load_ua = 1e6 * ivbp_wake
  let vbn_load_ua = 1e6 * ivbn_wake
  echo "settle_us = $&settle_us"
  echo "wake_us = $&wake_us"
  echo "ramp_us = $&ramp_us"
  echo "ibias_ua = $&ibias_ua"
  echo "pd_ua = $&pd_ua"
  echo "vbp_load_ua = $&vbp_load_ua"
  echo "vbn_load_ua = $&vbn_load_ua"
else
  echo "no figures: the bias did not start"
end
.endc

.end
