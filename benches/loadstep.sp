hoylen loadstep: 1 mA sourced into the load and back, unity gain
.include $ROOT/circuits/hoylen_core.sp
.include $ROOT/circuits/hoylen_analog.sp
.param cload=10n vref=0.3 ab=1 t_on=2u t_off=12u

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
* held code 100000
vhi hi 0 {vdd}
rb5 hi b5 100
rb4 0 b4 100
rb3 0 b3 100
rb2 0 b2 100
rb1 0 b1 100
rb0 0 b0 100

xdut vdd 0 pd ab armed trim eq b5 b4 b3 b2 b1 b0 vref vout vout cmp hoylen_analog
rwire vout vload 0.5
cload vload 0 {cload}
iload vload 0 pwl(0 0 {t_on} 0 {t_on+100n} 1m {t_off} 1m {t_off+100n} 0)
.csparam t_on={t_on} t_off={t_off}

.control
set num_threads=1
save vout
tran 2n 22u

let on_time = time*0 + t_on
let off_time = time*0 + t_off
set wr_singlescale
set wr_vecnames
wrdata loadstep.txt v(vout) on_time off_time
.endc
.end
