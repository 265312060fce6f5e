hoylen wake: power-up from pd, trim search by the controller, closed loop
.include $ROOT/circuits/hoylen_core.sp
.include $ROOT/circuits/hoylen_analog.sp
.include $ROOT/circuits/hoylen.sp
.param cload=100p vref=0.3 t_en=0.1u clk_phase=0.98u
.param rsource=1k csource=1f hold=0 vhold=0 ab=0

vsupply vdd 0 {vdd}
vrefsrc vrefs 0 {vref}
rref vrefs vref {rsource}
cref vref 0 {csource}

* pd falls and en rises together; the first rising clock edge follows en by clk_phase
vpd pdi 0 pwl(0 {vdd} {t_en} {vdd} {t_en+2n} 0)
rpd pdi pd 100
ven eni 0 pwl(0 0 {t_en} 0 {t_en+2n} {vdd})
ren eni en 100
* ab is static, set before pd falls
vab abi 0 {ab*vdd}
rab abi ab 100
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
.csparam t_en={t_en} supply={vdd} reference={vref}
* rdy rises at E16, or at E19 with ab = 1, and the run keeps 1.2 us after it at the latest
* clock phase
.csparam t_stop={ab ? 21.3u : 18.3u}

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

* hold = 1 keeps the load at vhold until 10 ns before the loop closes at E14, E0 being the
* first clock edge that sees en, as a load that something else had moved while the output
* was parked
.param t_release={first_edge + 14u - 10n}
vholdctl holdctl 0 pwl(0 {hold} {t_release} {hold} {t_release+1n} 0)
vholdsrc holdsrc 0 {vhold}
shold vload holdsrc holdctl 0 holdswitch
.model holdswitch sw vt=0.5 vh=0.1 ron=1 roff=1e15

* The flops' inner nodes hold under 1e-14 C, so chgtol must be small for them to
* switch right. At ss_cold, trap stopped with timestep too small in 7 of 8 samples,
* and the default solver failed the powered-down operating point of one. trtol = 10
* takes a tenth off the iterations and left every figure to five digits in the runs
* that compared it with the default; 20 stopped with timestep too small at ss_cold.
.options method=gear klu reltol=1e-4 chgtol=1e-16 trtol=10

.control
set num_threads=1
save vout vref rdy code5 code4 code3 code2 code1 code0 xdut.trim vsupply#branch
* steps of up to 20 ns between clock edges, where the truncation error sets them anyway.
* The run ends 1.2 us after rdy at the latest clock phase, for one clock period of average.
tran 5n $&t_stop 0 20n
rusage time traniter accept rejected

let vdd_level = time*0 + supply
let vref_source = time*0 + reference
let en_time = time*0 + t_en
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(vout) v(vref) v(rdy) v(xdut.trim) i(vsupply) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) vdd_level vref_source en_time
.endc
.end
