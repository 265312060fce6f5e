hoylen abstart: class-AB drive started in closed loop, unity gain into 10 nF
.include $ROOT/circuits/hoylen_core.sp
.include $ROOT/circuits/hoylen_analog.sp
.param cload=10n vref=0.3 t_arm=2u

vsupply vdd 0 {vdd}
vrefsrc vrefs 0 {vref}
rref vrefs vref 1k
vpd pdi 0 0
rpd pdi pd 100
vab abi 0 {vdd}
rab abi ab 100
varmed armedi 0 pwl(0 0 {t_arm} 0 {t_arm+2n} {vdd})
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
.csparam t_arm={t_arm} supply={vdd}

.options method=gear reltol=1e-4

.control
set num_threads=1
save vout vsupply#branch
* the op finds the drive off, the pmos output clamped and the load pulled low by the nmos
tran 2n 12u 0 10n

let arm_time = time*0 + t_arm
set wr_singlescale
set wr_vecnames
wrdata abstart.txt v(vout) i(vsupply) arm_time
.endc
.end
