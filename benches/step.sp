hoylen step: 100 mV steps on vref, rising and falling, unity gain
.include $ROOT/circuits/hoylen_core.sp
.include $ROOT/circuits/hoylen_analog.sp
.param cload=100p ab=0
* the class-ab loop is some five times slower, so its edges are 10 us apart
.param t_fall={ab ? 12u : 7u} t_stop={ab ? 22u : 12u}

vsupply vdd 0 {vdd}
vrefsrc vrefs 0 pwl(0 0.25 2u 0.25 2.01u 0.35 {t_fall} 0.35 {t_fall+10n} 0.25)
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

xdut vdd 0 pd ab armed trim eq b5 b4 b3 b2 b1 b0 vref vout vout cmp hoylen_analog
.csparam t_fall={t_fall} t_stop={t_stop}
rwire vout vload 0.5
cload vload 0 {cload}

.control
set num_threads=1
save vout
tran 1n $&t_stop

set wr_singlescale
set wr_vecnames
let fall_time = time*0 + t_fall
let stop_time = time*0 + t_stop
wrdata step.txt v(vout) fall_time stop_time
.endc
.end
