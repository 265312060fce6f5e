hoylen wake: power-up from pd, trim search by the controller, closed loop
.include $ROOT/circuits/hoylen_core.sp
.include $ROOT/circuits/hoylen_analog.sp
.include $ROOT/circuits/hoylen.sp
.param cload=100p vref=0.3 t_en=0.1u clk_phase=0.98u

vsupply vdd 0 {vdd}
vrefsrc vrefs 0 {vref}
rref vrefs vref 1k

* pd falls and en rises together; the first rising clock edge follows en by clk_phase
vpd pdi 0 pwl(0 {vdd} {t_en} {vdd} {t_en+2n} 0)
rpd pdi pd 100
ven eni 0 pwl(0 0 {t_en} 0 {t_en+2n} {vdd})
ren eni en 100
* 1 MHz clock with 2 ns edges, buffered by two inverters. The pulse puts a breakpoint
* at each end of every edge, so the step control meets the edge with a short step
* instead of rejecting long ones. The inverters come before the IP in the deck and
* take their own mismatch draws, so removing them would change every sample.
.param first_edge={t_en+clk_phase}
.param clk_start={first_edge - 1u*floor(first_edge*1e6 - 1e-6) - 1n}
vclk clkpulse 0 pulse(0 {vdd} {clk_start} 2n 2n 498n 1u)
vclksupply clkvdd 0 {vdd}
xclk1 clkb clkpulse clkvdd 0 sg13g2_inv_1
xclk2 clk clkb clkvdd 0 sg13g2_inv_1
.csparam t_en={t_en} supply={vdd}

xdut vdd 0 vref vload vout clk en pd rdy code5 code4 code3 code2 code1 code0 hoylen
rwire vout vload 0.5
cload vload 0 {cload}
crdy rdy 0 10f
cc5 code5 0 10f
cc4 code4 0 10f
cc3 code3 0 10f
cc2 code2 0 10f
cc1 code1 0 10f
cc0 code0 0 10f

* The flops' inner nodes hold under 1e-14 C, so chgtol must be small for them to
* switch right. At ss_cold, trap stopped with timestep too small in 7 of 8 samples,
* and the default solver failed the powered-down operating point of one.
.options method=gear klu reltol=1e-4 chgtol=1e-16

.control
set num_threads=1
save vout vref rdy code5 code4 code3 code2 code1 code0 xdut.trim vsupply#branch
* steps of up to 20 ns between clock edges, where the truncation error sets them anyway
tran 5n 22u 0 20n
rusage time traniter accept rejected

let vdd_level = time*0 + supply
let en_time = time*0 + t_en
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(vout) v(vref) v(rdy) v(xdut.trim) i(vsupply) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) vdd_level en_time
.endc
.end
