hoylen trim: trim step and range in closed loop, code held at 0, 32 and 63
.include $ROOT/circuits/hoylen_core.sp
.include $ROOT/circuits/hoylen_analog.sp
.param cload=100p vref=0.3 ab=0

vsupply vdd 0 {vdd}
vrefsrc vrefs 0 {vref}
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

* code bits, set in the control block
vb5 b5i 0 0
rb5 b5i b5 100
vb4 b4i 0 0
rb4 b4i b4 100
vb3 b3i 0 0
rb3 b3i b3 100
vb2 b2i 0 0
rb2 b2i b2 100
vb1 b1i 0 0
rb1 b1i b1 100
vb0 b0i 0 0
rb0 b0i b0 100

xdut vdd 0 pd ab armed trim eq b5 b4 b3 b2 b1 b0 vref vload vout cmp hoylen_analog
rwire vout vload 0.5
cload vload 0 {cload}
.csparam supply={vdd}

.control
set num_threads=1

* an operating point that fails must stop the run. ngspice would otherwise fall back
* to a 10 us transient from zero and hand back its unsettled end as the solution.
set strict_errorhandling
optran 1 1 1 0 1u 0

* code 0
op
let offset = v(vout) - v(vref)
set offset0 = "$&offset"

* code 32
alter vb5 dc = $&supply
op
let offset = v(vout) - v(vref)
set offset32 = "$&offset"

* code 63
alter vb4 dc = $&supply
alter vb3 dc = $&supply
alter vb2 dc = $&supply
alter vb1 dc = $&supply
alter vb0 dc = $&supply
op
let offset = v(vout) - v(vref)
set offset63 = "$&offset"

* a railed output means the loop never closed
let railed = (abs($offset0) gt 50m) + (abs($offset32) gt 50m) + (abs($offset63) gt 50m)
if railed eq 0
  let step = ($offset63 - $offset0)/63
  let range = ($offset63 - $offset0)/2 + step/2
  let step_mv = step*1e3
  let range_mv = range*1e3
  * offset32_mv is vout - vref with trim low at code 32, which sinks one unit more
  * from v1 than from d1. The search starts from the balanced DAC (code 32 with the
  * extra unit on d1), so its starting offset is offset32_mv less half a step.
  let offset32_mv = $offset32*1e3
  echo "step_mv = $&step_mv"
  echo "range_mv = $&range_mv"
  echo "offset32_mv = $&offset32_mv"
else
  echo "no figures: vout is more than 50 mV from vref at $&railed of the three codes"
end
.endc
.end
