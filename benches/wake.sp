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
* the clock is a 1 MHz sine squared up by two inverters, as behind a crystal oscillator,
* so the source sets no breakpoints at the clock edges
.param first_edge={t_en+clk_phase}
.param clk_deg={360*(1 - first_edge*1e6 + floor(first_edge*1e6))}
vclk clksine 0 sin({vdd/2} {vdd/2} 1meg 0 0 {clk_deg})
vclksupply clkvdd 0 {vdd}
xclk1 clkb clksine clkvdd 0 sg13g2_inv_1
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

* the flops' inner nodes hold under 1e-14 C, so chgtol must be small for them to switch
* right; larger steps stalled the step control at clock edges more often
.options method=trap reltol=1e-4 chgtol=1e-16

.control
set num_threads=1
save vout vref rdy code5 code4 code3 code2 code1 code0 xdut.trim vsupply#branch
tran 5n 22u

let vdd_level = time*0 + supply
let en_time = time*0 + t_en
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(vout) v(vref) v(rdy) v(xdut.trim) i(vsupply) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) vdd_level en_time
.endc
.end
