hoylen ac: loop gain through a probe in the vfb wire, held code
.include $ROOT/circuits/hoylen_core.sp
.include $ROOT/circuits/hoylen_analog.sp
.param cload=100p vref=0.3 ab=0

vsupply vdd 0 {vdd}
vrefsrc vrefs 0 pwl(0 {vref} 0.5u {vref} 0.51u {vref+1m})
rref vrefs vref 1k
vpd pdi 0 0
rpd pdi pd 100
vab abi 0 {ab*vdd}
rab abi ab 100
varmed armedi 0 {vdd}
rarmed armedi armed 100
vtrim trimi 0 0
rtrim trimi trim 100
veq eqi 0 0
req eqi eq 100
* held code 100000
vhi hi 0 {vdd}
rb5 hi b5 100
rb4 0 b4 100
rb3 0 b3 100
rb2 0 b2 100
rb1 0 b1 100
rb0 0 b0 100

xdut vdd 0 pd ab armed trim eq b5 b4 b3 b2 b1 b0 vref vfb vout cmp hoylen_analog
* loop broken for ac only, by a series source in the vfb wire
vprobe vout vfb dc 0 ac 1
rwire vout vload 0.5
cload vload 0 {cload}

.control
set num_threads=1
op
let vds_sink = v(xdut.xcore.vf)*1e3
set sink_vds = "$&vds_sink"

* a small closed-loop step must decay; a ringing loop still gets its loop gain, so
* that its phase margin is read, and fails the ringing row
tran 2n 4u
meas tran vhigh max v(vout) from=3.5u to=4u
meas tran vlow min v(vout) from=3.5u to=4u
let ripple_uv = (vhigh - vlow)*1e6
echo "ripple_uv = $&ripple_uv"
echo "sink_vds_mv = $sink_vds"

ac dec 200 1 1g
let loop = -v(vout)/v(vfb)
let mag = db(loop)
let phase = 180/pi*cph(loop)
set wr_singlescale
set wr_vecnames
wrdata ac.txt mag phase
.endc
.end
