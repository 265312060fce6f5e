hoylen powerdown: a wake-up and trim, then pd with the clock running
.include $ROOT/circuits/hoylen_core.sp
.include $ROOT/circuits/hoylen_analog.sp
.include $ROOT/circuits/hoylen.sp
.param cload=100p vref=0.3 t_en=0.1u ab=0
* pd after rdy, which rises at 16.5 us, or at 19.5 us with ab = 1
.param t_pd={ab ? 21.5u : 19.5u}

vsupply vdd 0 {vdd}
vrefsrc vrefs 0 {vref}
rref vrefs vref 1k

vpd pdi 0 pwl(0 {vdd} {t_en} {vdd} {t_en+2n} 0 {t_pd} 0 {t_pd+2n} {vdd})
rpd pdi pd 100
ven eni 0 pwl(0 0 {t_en} 0 {t_en+2n} {vdd})
ren eni en 100
* ab is static, set before pd falls
vab abi 0 {ab*vdd}
rab abi ab 100
* clock as in the wake bench, rising at 0.5 us
vclk clkpulse 0 pulse(0 {vdd} 499n 2n 2n 498n 1u)
vclksupply clkvdd 0 {vdd}
xclk1 clkb clkpulse clkvdd 0 sg13g2_inv_1
xclk2 clk clkb clkvdd 0 sg13g2_inv_1
.csparam t_pd={t_pd} supply={vdd} t_end={t_pd + 8.5u}

xdut vdd 0 vref vload vout clk en pd ab rdy code5 code4 code3 code2 code1 code0 hoylen
rwire vout vload 0.5
cload vload 0 {cload}
crdy rdy 0 10f
cc5 code5 0 10f
cc4 code4 0 10f
cc3 code3 0 10f
cc2 code2 0 10f
cc1 code1 0 10f
cc0 code0 0 10f

* solver settings as in the wake bench
.options method=gear klu reltol=1e-4 chgtol=1e-16 trtol=10

.control
set num_threads=1
save rdy vsupply#branch
tran 5n $&t_end 0 20n
rusage time traniter accept rejected

let vdd_level = time*0 + supply
let pd_time = time*0 + t_pd
set wr_singlescale
set wr_vecnames
wrdata powerdown.txt v(rdy) i(vsupply) vdd_level pd_time
.endc
.end
