hoylen decision: one trim decision from the opposite rail, 20 uV past the trip point
.include $ROOT/circuits/hoylen_core.sp
.param cload=150p vref=0.3 preset=0 hold=1 closed=0
.param start5={(closed ? (closed == 2 ? 0 : 1) : hold ? 1 : preset)*vdd}
.param start_low={(closed ? (closed == 3 ? 1 : 0) : hold ? 0 : preset)*vdd}

vsupply vdd 0 {vdd}
vrefsrc vrefs 0 {vref}
rref vrefs vref 1k
vpd pdi 0 0
rpd pdi pd 100
vtrim trimi 0 {closed ? 0 : vdd}
rtrim trimi trim 100

* closed = 1, 2 and 3 hold codes 100000, 000000 and 111111 with the loop closed
* the previous decision leaves vrep at one rail (preset code 000000 or 111111),
* then the code under test 100000 starts with an equalising pulse, as in the search;
* hold = 1 keeps the code under test from the start, for the trip point
veq eqi 0 pwl(0 0 0.1u 0 0.105u {vdd} 0.5u {vdd} 0.505u 0 2u 0 2.005u {vdd} 2.5u {vdd} 2.505u 0)
req eqi eq 100
vb5 b5i 0 pwl(0 {start5} 2u {start5} 2.005u {vdd})
rb5 b5i b5 100
vlow lowi 0 pwl(0 {start_low} 2u {start_low} 2.005u 0)
rb4 lowi b4 100
rb3 lowi b3 100
rb2 lowi b2 100
rb1 lowi b1 100
rb0 lowi b0 100

* the blocks of hoylen_analog, with an input offset source in series with inp, outside
* the drawn core so that the bench also runs on its extraction
xbias vdd 0 pd vbn vbp hoylen_bias
xinswitch vdd 0 vref vload inn trim hoylen_inswitch
voffset inp vref 0
xcore vdd 0 pd 0 vdd eq trim inp inn vout vrep v1 d1 vbn vbp hoylen_core
xtrimdac vdd 0 pd trim vbp b5 b4 b3 b2 b1 b0 v1 d1 hoylen_trimdac
xdecide vdd 0 vrep vref trim vbn cmp hoylen_decide

* cmp loaded by the two gate inputs that it drives in the controller
xcmpinv cmpinv cmp vdd 0 sg13g2_inv_1
xcmpnand cmpnand vdd cmp vdd 0 sg13g2_nand2_1
rwire vout vload 0.5
cload vload 0 {cload}
.csparam supply={vdd}

.control
set num_threads=1

* trip point of the code under test: input offset, by bisection.
* results are kept in variables because each op opens a new plot
set low = -20m
set high = 20m
alter voffset dc = $low
op
let above = v(vrep) gt v(vref)
set above_at_low = "$&above"
repeat 24
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alter voffset dc = $middle
  op
  let above = v(vrep) gt v(vref)
  if above eq $above_at_low
    set low = $middle
  else
    set high = $middle
  end
end
let trip = ($low + $high)/2
set trip = "$&trip"

* closed-loop offsets at codes 32, 0 and 63. The half step that trim adds moves the
* trip point of code 32 by half the mean step, so a perfect decision trips where the
* loop at code 32 sits less half a step, and the sum below is the error with which the
* search lands, referred to the input. The mean step leaves the nonlinearity at code 32
* out, which the trim yield carries as a term of its own.
alter voffset dc = 0
foreach closed 1 2 3
  alterparam closed = $closed
  reset
  op
  let level = v(vout) - v(inp)
  set level$closed = "$&level"
end
alterparam closed = 0
let step = ($level3 - $level2)/63
let landing_uv = ($trip + $level1 - step/2)*1e6
let step_uv = step*1e6
echo "landing_uv = $&landing_uv"
echo "step_uv = $&step_uv"

* preset 0 starts vrep low, so the shift under test must end it high, and the reverse
set errors = 0
set errors_one_cycle = 0
foreach preset 0 1
  alterparam hold = 0
  alterparam preset = $preset
  reset
  let wanted_high = 1 - $preset
  let side = 1
  if wanted_high ne $above_at_low
    let side = -1
  end
  let shifted = $trip - side*20u
  set shifted = "$&shifted"
  set wanted_high = "$&wanted_high"
  alter voffset dc = $shifted
  tran 2n 4u
  let half = supply/2
  meas tran cmp_one find v(cmp) at=2.99u
  meas tran cmp_two find v(cmp) at=3.99u
  let miss_one = (cmp_one gt half) ne $wanted_high
  let miss_two = (cmp_two gt half) ne $wanted_high
  let total_one = $errors_one_cycle + miss_one
  let total_two = $errors + miss_two
  set errors_one_cycle = "$&total_one"
  set errors = "$&total_two"
end
let trip_mv = $trip*1e3
echo "trip_mv = $&trip_mv"
echo "errors = $errors"
echo "errors_one_cycle = $errors_one_cycle"
.endc
.end
