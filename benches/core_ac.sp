hoylen core_ac: loop gain of the core alone as a follower, through a probe in the vfb wire
.include $ROOT/circuits/hoylen_bias.sp
.include $ROOT/circuits/hoylen_trimdac.sp
.param cload=100p vref=0.3

vsupply vdd 0 {vdd}
vrefsrc vrefs 0 pwl(0 {vref} 0.5u {vref} 0.51u {vref+1m})
rref vrefs vref 1k
vpd pdi 0 0
rpd pdi pd 100
vtrim trimi 0 0
rtrim trimi trim 100
veq eqi 0 0
req eqi eq 100

* mid-code trim load on v1 and d1
vhi hi 0 {vdd}
rb5 hi b5 100
rb4 0 b4 100
rb3 0 b3 100
rb2 0 b2 100
rb1 0 b1 100
rb0 0 b0 100

xbias vdd 0 pd vbn vbp hoylen_bias
xtrimdac vdd 0 pd trim vbp b5 b4 b3 b2 b1 b0 v1 d1 hoylen_trimdac
xcore vdd 0 pd 0 vdd eq trim vref vfb vout vrep v1 d1 vbn vbp hoylen_core

* loop broken for ac only, by a series source in the vfb wire
vprobe vout vfb dc 0 ac 1
rwire vout vload 0.5
cload vload 0 {cload}

.control
set num_threads=1
op

* a small closed-loop step must decay
tran 2n 4u
meas tran vhigh max v(vout) from=3.5u to=4u
meas tran vlow min v(vout) from=3.5u to=4u
let ripple = vhigh - vlow
set ripple = "$&ripple"
let decays = ripple lt 5e-5
set decays = "$&decays"

if $decays
  ac dec 50 1 1g
  let loop = -v(vout)/v(vfb)
  let mag = db(loop)
  let phase = 180/pi*cph(loop)
  set wr_singlescale
  set wr_vecnames
  wrdata ac.txt mag phase
else
  echo "no figures: $ripple V of ripple left after a 1 mV step"
end
.endc
.end
