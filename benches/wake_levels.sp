hoylen levels: a wake-up, then the closed-loop error of every code in the same mismatch sample
.include $ROOT/circuits/hoylen_core.sp
.include $ROOT/circuits/hoylen_analog.sp
.param cload=100p vref=0.3 t_en=0.1u clk_phase=0.98u
.param rsource=1k csource=1f hold=0 vhold=0 force=0 ab=0

vsupply vdd 0 {vdd}
vrefsrc vrefs 0 {vref}
rref vrefs vref {rsource}
cref vref 0 {csource}

* pd falls and en rises together; the first rising clock edge follows en by clk_phase
vpd pdi 0 pwl(0 {vdd} {t_en} {vdd} {t_en+2n} 0)
rpd pdi pd 100
vpdsar pdsari 0 pwl(0 {vdd} {t_en} {vdd} {t_en+2n} {force ? vdd : 0})
rpdsar pdsari pdsar 100
ven eni 0 pwl(0 0 {t_en} 0 {t_en+2n} {vdd})
ren eni en 100
vab abi 0 {ab*vdd}
rab abi ab 100
* 1 MHz clock with 2 ns edges, buffered by two inverters. The pulse puts a breakpoint
* at each end of every edge, so the step control meets the edge with a short step
* instead of rejecting long ones. The inverters come before the IP in the deck and
* take their own mismatch draws, so removing them would change every sample.
.param first_edge={t_en+clk_phase}
.param clk_start={first_edge - 1u*floor(first_edge*1e6 - 1e-6) - 1n}
vclk clkpulse 0 pulse(0 {force ? 0 : vdd} {clk_start} 2n 2n 498n 1u)
vclksupply clkvdd 0 {vdd}
xclk1 clkb clkpulse clkvdd 0 sg13g2_inv_1
xclk2 clk clkb clkvdd 0 sg13g2_inv_1
.csparam t_en={t_en} supply={vdd} reference={vref}

* the two halves of hoylen in its own order, so that each sample draws the mismatch of
* the wake bench's, with the controller's pd and outputs brought out for the force run
xanalog vdd 0 pd ab armed trim eq code5 code4 code3 code2 code1 code0 vref vload vout cmp hoylen_analog
xsar vdd 0 clk pdsar en ab cmp trim eq armed code5 code4 code3 code2 code1 code0 rdy hoylen_sar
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

* force = 1 holds the controller in reset, stops the clock and overrides the controller's
* outputs: trim and eq low, and the code stepping from 0 to 63, one code every 0.5 us
* from 6 us on, once the trim DAC's long unit devices have settled after power-down
vforce forcectl 0 {force}
.model forceswitch sw vt=0.5 vh=0.1 ron=1 roff=1e15
strim trim 0 forcectl 0 forceswitch
seq eq 0 forcectl 0 forceswitch
* each bit is a pulse with 2 ns edges, so that every code edge is a breakpoint: a code
* typed as a function of time steps with no breakpoint, and the step control stopped on
* "timestep too small" at such an edge in 2 of 40 ff_hot samples. Bit k is high for
* 2^k codes out of every 2^(k+1), from code 0 at 6 us.
vbit5 bit5 0 pulse(0 {vdd} {6u + 16u} 2n 2n {16u - 2n} 32u)
vbit4 bit4 0 pulse(0 {vdd} {6u + 8u} 2n 2n {8u - 2n} 16u)
vbit3 bit3 0 pulse(0 {vdd} {6u + 4u} 2n 2n {4u - 2n} 8u)
vbit2 bit2 0 pulse(0 {vdd} {6u + 2u} 2n 2n {2u - 2n} 4u)
vbit1 bit1 0 pulse(0 {vdd} {6u + 1u} 2n 2n {1u - 2n} 2u)
vbit0 bit0 0 pulse(0 {vdd} {6u + 0.5u} 2n 2n {0.5u - 2n} 1u)
sbit5 code5 bit5 forcectl 0 forceswitch
sbit4 code4 bit4 forcectl 0 forceswitch
sbit3 code3 bit3 forcectl 0 forceswitch
sbit2 code2 bit2 forcectl 0 forceswitch
sbit1 code1 bit1 forcectl 0 forceswitch
sbit0 code0 bit0 forcectl 0 forceswitch

* solver settings as in the wake bench

.options method=gear klu reltol=1e-4 chgtol=1e-16 trtol=10

.control
set num_threads=1
save vout vref rdy code5 code4 code3 code2 code1 code0 trim vsupply#branch
* steps of up to 20 ns between clock edges, where the truncation error sets them anyway.
* The run ends 1.2 us after rdy at the latest clock phase, for one clock period of average.
tran 5n 18.3u 0 20n
rusage time traniter accept rejected

let vdd_level = time*0 + supply
let vref_source = time*0 + reference
let en_time = time*0 + t_en
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(vout) v(vref) v(rdy) v(trim) i(vsupply) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) vdd_level vref_source en_time

* every code held, loop closed, in the same sample. A dc sweep of the codes needs gmin
* stepping at every point with the controller in the netlist, so the codes are stepped in
* a transient that starts from power-down like the wake-up.
alterparam force = 1
reset
tran 5n 38u 0 20n
rusage time traniter accept rejected
wrdata levels.txt v(vout) v(vref)
.endc
.end
