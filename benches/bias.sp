* bias: start-up, settling, current, power-down leakage and supply-ramp behaviour of bias_cgm
* Loads are the NMOS diodes the blocks present at their IBIAS pins: ota_fc (W=2 L=4) on IB_OTA1..5,
* comparator (W=4 L=4) on IB_CMP1..6; each through a 0 V source that reads its current.
* Run A: VDD rises in 1 us with PD high (PD follows VDD); PD falls at 10 us, rises again at 30 us;
*        settled figures at 29 us, power-down current averaged over 40-45 us (transient, not .op).
* Run B: PD low throughout, VDD ramps from 0 in 20 us; BIAS_OK must stay low until the current is there:
*        ok_early = 1 if BIAS_OK > VDD/2 (with VDD > 0.6 V) while I(IB_OTA1) < 50 % of its final value.

.param tvdd=1u pdon=1 tpd=10u tpu=30u

Vdd vdd 0 pwl(0 0 {tvdd} {vdd})
* PD as logic: pdc is 0/1, PD = pdc x VDD
Vpdc pdc 0 pwl(0 {pdon} {tpd} {pdon} {tpd+5n} 0 {tpu} 0 {tpu+5n} {pdon})
Bpd pd 0 V = v(pdc)*v(vdd)

XDUT pd o1 o2 o3 o4 o5 c1 c2 c3 c4 c5 c6 bias_ok vdd 0 bias_cgm
Cok bias_ok 0 10f

Vmo1 o1 lo1 0
Vmo2 o2 lo2 0
Vmo3 o3 lo3 0
Vmo4 o4 lo4 0
Vmo5 o5 lo5 0
Vmc1 c1 lc1 0
Vmc2 c2 lc2 0
Vmc3 c3 lc3 0
Vmc4 c4 lc4 0
Vmc5 c5 lc5 0
Vmc6 c6 lc6 0
XLO1 lo1 lo1 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLO2 lo2 lo2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLO3 lo3 lo3 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLO4 lo4 lo4 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLO5 lo5 lo5 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLC1 lc1 lc1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLC2 lc2 lc2 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLC3 lc3 lc3 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLC4 lc4 lc4 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLC5 lc5 lc5 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLC6 lc6 lc6 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

.options method=gear reltol=1e-4 abstol=1e-14
.control
set num_threads=1
save v(vdd) v(pd) v(bias_ok) i(vdd) i(vmo1) i(vmo2) i(vmo3) i(vmo4) i(vmo5) i(vmc1) i(vmc2) i(vmc3) i(vmc4) i(vmc5) i(vmc6)
* ---------------- run A: power-down, release, settle, power-down again
tran 5n 45u 0 20n
let iload = i(vmo1)+i(vmo2)+i(vmo3)+i(vmo4)+i(vmo5)+i(vmc1)+i(vmc2)+i(vmc3)+i(vmc4)+i(vmc5)+i(vmc6)
let icore = -i(vdd) - iload
meas tran io1 avg i(vmo1) from=28u to=29u
meas tran io5 avg i(vmo5) from=28u to=29u
meas tran ic1 avg i(vmc1) from=28u to=29u
meas tran ic6 avg i(vmc6) from=28u to=29u
meas tran icore avg icore from=28u to=29u
meas tran ipd avg i(vdd) from=40u to=45u
meas tran tok when v(bias_ok)=0.9 rise=1 from=10u
* last time any tracked output is more than 0.5 % away from its settled value
let eo = abs(i(vmo1)/io1 - 1)
let ec = abs(i(vmc1)/ic1 - 1)
meas tran tso when eo=0.005 cross=last from=10u to=29u
meas tran tsc when ec=0.005 cross=last from=10u to=29u
let i_ota = io1*1e6
let i_ota5 = io5*1e6
let i_cmp = ic1*1e6
let i_cmp6 = ic6*1e6
let t_ok = (tok-10u)*1e6
let t_set = (max(tso,tsc)-10u)*1e6
let idd_core = icore*1e6
let idd_pd = -ipd*1e9
echo "i_ota_ua = $&i_ota"
echo "i_ota5_ua = $&i_ota5"
echo "i_cmp_ua = $&i_cmp"
echo "i_cmp6_ua = $&i_cmp6"
echo "t_bias_ok_us = $&t_ok"
echo "t_settle_us = $&t_set"
echo "idd_core_ua = $&idd_core"
echo "idd_pd_na = $&idd_pd"
* ---------------- run B: supply ramp from 0 with PD low
alterparam pdon = 0
alterparam tvdd = 20u
reset
tran 5n 40u 0 20n
meas tran ifin avg i(vmo1) from=38u to=40u
let early = (v(bias_ok) gt 0.5*v(vdd)) and (v(vdd) gt 0.6) and (i(vmo1) lt 0.5*ifin)
let ok_early = vecmax(early)
meas tran tokr when v(bias_ok)=0.9 rise=1
meas tran ti50 when i(vmo1)=0.5*ifin rise=1
let t_ok_ramp = tokr*1e6
let t_i50_ramp = ti50*1e6
echo "ok_early = $&ok_early"
echo "t_ok_ramp_us = $&t_ok_ramp"
echo "t_i50_ramp_us = $&t_i50_ramp"
.endc
.end
