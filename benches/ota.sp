* ota: amplify-phase loops of ota_fc, differential and common mode, with the stage's transistor switches in the amplify state (DR6, RV6)
* Four copies of one stage's amplify network (Cf and Cs = 100 fF a side through closed tgate_loop switches, the
* open switches drawn for their junctions, stage 1's extracted wire loads, RV16), each with its own OTA and load:
* s1 stage 2 sampling through the crossbar; s24 the same; s5 the crossbar, wire and CMP6 only; sw s5 at +-0.3 V.
* Prints the rows' dc_gain_db and pm_deg (the lowest over s1, s24, s5) and pm_cm_deg (the lowest of the four),
* each copy's figures, the CM loop's transient step, the OTA's current and the headroom at the swing; the method
* of each measure stands beside it.

* one stage's amplify network around one OTA; the load is wired outside
.subckt ampnet OUTAP OUTAN VCM VREFP VREFN IB VDD VSS PZP PZN PYP PYN
* PZP/PZN: top plates (loop side of the probe); PYP/PYN: OTA inputs (the probe sits outside, between them)
XOTA PYN PYP OUTAP OUTAN VCM IB 0 VDD VDD 0 0 VDD VDD VSS VCMC VCMG ota_fc_core
* the common-mode loop probe: 0 V from the CMFB's control VCMC to the sinks' gates VCMG (which ota_fc joins)
VPRB VCMG VCMC DC 0 AC 0
XCFP PZP BFP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCFN PZN BFN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCSP PZP BSP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCSN PZN BSN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
* amplify state, s = 1: feedback and first reference switches closed, second reference switches open
XSFP BFP OUTAP VDD 0 VDD VSS tgate_loop
XSFN BFN OUTAN VDD 0 VDD VSS tgate_loop
XSRPP BSP VREFP VDD 0 VDD VSS tgate_loop
XSRNN BSN VREFN VDD 0 VDD VSS tgate_loop
XSRPN BSP VREFN 0 VDD VDD VSS tgate_loop
XSRNP BSN VREFP 0 VDD VDD VSS tgate_loop
* open: input switches (stage 2-5 cell size), top-plate reset, output short
XSIPS VCM BSP 0 VDD VDD VSS tgate_s
XSIPF VCM BFP 0 VDD VDD VSS tgate_s
XSINS VCM BSN 0 VDD VDD VSS tgate_s
XSINF VCM BFN 0 VDD VDD VSS tgate_s
XSTP PZP VCM 0 VDD VDD VSS tgate_s
XSTN PZN VCM 0 VDD VDD VSS tgate_s
XSSH OUTAP OUTAN 0 VDD VDD VSS tgate_s
* top-plate wire (fold_stage's XCWTP, 4.1 x 4.1 um MIM, 36 fF) and OTA output wire (its XCWAP, 50 fF)
XCWTP PZP VSS sky130_fd_pr__cap_mim_m3_1 W=4.1 L=4.1 MF=1 m=1
XCWTN PZN VSS sky130_fd_pr__cap_mim_m3_1 W=4.1 L=4.1 MF=1 m=1
XCWAP OUTAP VSS sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCWAN OUTAN VSS sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
* DC: each top plate sits at VCM plus half the differential output, through 10 Gohm from an ideal source (a
*   differential DC servo, nothing at the MHz crossings), so the OTA's input common mode is VCM, as after the
*   top-plate reset; the differential probe's DC voltage then sets the output: 0 for s1..s5, +-0.3 V per side
*   for sw. The CMFB charge is held at its operating value by an ideal hold (VCMC - VBN = output CM - VCM, what
*   the SC CMFB converges to) through 1 Gohm on VCMC: with about 150 fF on VCMC (60 fF of CC and CR, 87 fF of
*   sink gates) it acts below about 1 kHz, nearly three decades under the CM crossover, and a differential
*   signal never excites it.
EDP DP 0 VOL='V(VCM) + 0.5*(V(OUTAP) - V(OUTAN))'
EDN DN 0 VOL='V(VCM) - 0.5*(V(OUTAP) - V(OUTAN))'
RDP DP PZP 1e10
RDN DN PZN 1e10
* CMFB operating charge held (the DC note above)
EH HOLD 0 VOL='V(IB) + (V(OUTAP) + V(OUTAN))/2 - V(VCM)'
RH HOLD VCMC 1e9
.ends

* crossbar (s = 1: straight closed, crossed open), wire, comparator input
.subckt xbar OUTAP OUTAN OP ON VDD VSS
XXPP OUTAP OP VDD 0 VDD VSS tgate_s
XXNN OUTAN ON VDD 0 VDD VSS tgate_s
XXPN OUTAP ON 0 VDD VDD VSS tgate_s
XXNP OUTAN OP 0 VDD VDD VSS tgate_s
CWOP OP 0 21f
CWON ON 0 21f
CCMP OP 0 10f
CCMN ON 0 10f
.ends
* the next stage sampling its input: two input switches and 2 x 100 fF per side, top plates at VCM
.subckt nextstage OP ON VCM VDD VSS
XSPS OP BP1 VDD 0 VDD VSS tgate_s
XSPF OP BP2 VDD 0 VDD VSS tgate_s
XSNS ON BN1 VDD 0 VDD VSS tgate_s
XSNF ON BN2 VDD 0 VDD VSS tgate_s
XC1 TP BP1 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XC2 TP BP2 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XC3 TN BN1 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XC4 TN BN2 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XRTP TP VCM VDD 0 VDD VSS tgate_s
XRTN TN VCM VDD 0 VDD VSS tgate_s
.ends

VCM VCM 0 0.9
VRP VREFP 0 1.15
VRN VREFN 0 0.65

* CM probe current sources: AC 1 in run 4; in the transient, the 0.3 fC kick of the cross-check (0 at the
* operating point)
.param tkick=50n ikick=0.1u

* ---- s1 ----
VDD1 VDD1 0 {vdd}
IB1 VDD1 IB1 0.5u
XN1 OA1P OA1N VCM VREFP VREFN IB1 VDD1 0 Z1P Z1N Y1P Y1N ampnet
VZ1P Y1P Z1P DC 0 AC 1
VZ1N Y1N Z1N DC 0 AC 1 180
IZ1P 0 Z1P DC 0 AC 0
IZ1N 0 Z1N DC 0 AC 0 180
ICM1 0 XN1.VCMC DC 0 AC 0 PULSE(0 {ikick} {tkick} 0.5n 0.5n 2.5n 1)
XX1 OA1P OA1N O1P O1N VDD1 0 xbar
XL1 O1P O1N VCM VDD1 0 nextstage
* ---- s24 ----
VDD2 VDD2 0 {vdd}
IB2 VDD2 IB2 0.5u
XN2 OA2P OA2N VCM VREFP VREFN IB2 VDD2 0 Z2P Z2N Y2P Y2N ampnet
VZ2P Y2P Z2P DC 0 AC 1
VZ2N Y2N Z2N DC 0 AC 1 180
IZ2P 0 Z2P DC 0 AC 0
IZ2N 0 Z2N DC 0 AC 0 180
ICM2 0 XN2.VCMC DC 0 AC 0 PULSE(0 {ikick} {tkick} 0.5n 0.5n 2.5n 1)
XX2 OA2P OA2N O2P O2N VDD2 0 xbar
XL2 O2P O2N VCM VDD2 0 nextstage
* ---- s5 ----
VDD3 VDD3 0 {vdd}
IB3 VDD3 IB3 0.5u
XN3 OA3P OA3N VCM VREFP VREFN IB3 VDD3 0 Z3P Z3N Y3P Y3N ampnet
VZ3P Y3P Z3P DC 0 AC 1
VZ3N Y3N Z3N DC 0 AC 1 180
IZ3P 0 Z3P DC 0 AC 0
IZ3N 0 Z3N DC 0 AC 0 180
ICM3 0 XN3.VCMC DC 0 AC 0 PULSE(0 {ikick} {tkick} 0.5n 0.5n 2.5n 1)
XX3 OA3P OA3N O3P O3N VDD3 0 xbar
* ---- sw: s5 with OUTAP = VCM + 0.3 V, OUTAN = VCM - 0.3 V (top plate P = OUTAP, OTA INN = PYP = PZP - 0.3) ----
VDD4 VDD4 0 {vdd}
IB4 VDD4 IB4 0.5u
XN4 OA4P OA4N VCM VREFP VREFN IB4 VDD4 0 Z4P Z4N Y4P Y4N ampnet
VZ4P Y4P Z4P DC -0.3 AC 1
VZ4N Y4N Z4N DC 0.3 AC 1 180
IZ4P 0 Z4P DC 0 AC 0
IZ4N 0 Z4N DC 0 AC 0 180
ICM4 0 XN4.VCMC DC 0 AC 0 PULSE(0 {ikick} {tkick} 0.5n 0.5n 2.5n 1)
XX4 OA4P OA4N O4P O4N VDD4 0 xbar

.control
set num_threads=1
op
let iq_ua = -i(vdd1)*1e6
let iq_ota_ua = iq_ua - 0.5
let vocm_op_mv = 1000*((v(oa1p)+v(oa1n))/2 - 0.9)
let vout_sw_p_mv = 1000*(v(oa4p) - 0.9)
let vout_sw_n_mv = 1000*(v(oa4n) - 0.9)
* headroom at the swing (mV): PMOS source Vsd (VDD - fold node) and cascode Vsd (fold node - output) on the high
* side; NMOS sink Vds and cascode Vds on the low side
let hr_src_mv = 1000*(v(vdd4) - v(xn4.xota.fp))
let hr_pcas_mv = 1000*(v(xn4.xota.fp) - v(oa4p))
let hr_sink_mv = 1000*v(xn4.xota.sn)
let hr_ncas_mv = 1000*(v(oa4n) - v(xn4.xota.sn))
let hr_tail_mv = 1000*v(xn1.xota.tail)
print iq_ua iq_ota_ua vocm_op_mv vout_sw_p_mv vout_sw_n_mv
print hr_src_mv hr_pcas_mv hr_sink_mv hr_ncas_mv hr_tail_mv

* ---------------- differential loop
* Differential loop: Tian's method, differential, at the OTA inputs (break between each top plate and its OTA
*   input). Run 1: voltage injection +-1 (P, N); run 2: current injection +-1. Tv = -vx/vy, Ti = -ix/iy,
*   T = (Tv Ti - 1)/(Tv + Ti + 2); PM = 180 + phase(T) at |T| = 1.
* run 1 (ac1): voltage injection
ac dec 20 1 1g
* run 2 (ac2): current injection
alter @vz1p[acmag]=0
alter @vz1n[acmag]=0
alter @vz2p[acmag]=0
alter @vz2n[acmag]=0
alter @vz3p[acmag]=0
alter @vz3n[acmag]=0
alter @vz4p[acmag]=0
alter @vz4n[acmag]=0
alter @iz1p[acmag]=1
alter @iz1n[acmag]=1
alter @iz2p[acmag]=1
alter @iz2n[acmag]=1
alter @iz3p[acmag]=1
alter @iz3n[acmag]=1
alter @iz4p[acmag]=1
alter @iz4n[acmag]=1
ac dec 20 1 1g

* ---------------- common-mode loop (differential probes back to shorts)
* Common-mode loop: Tian's method at the bench's loop probe VPRB, a 0 V source between ota_fc_core's ports VCMC
* (the CMFB's control) and VCMG (the sinks' gates), which ota_fc joins; the probe sits where the CMFB's control VCMC
*   (node A, the CC/CR side, which returns the loop) reaches the sink gates (node B, which the loop leaves).
*   VPRB is a high-impedance break (capacitors on one side, gates on the other), so both injections are used.
*   Run 3: VPRB's AC voltage 1 (V(B) - V(A) = 1): Tv = -vA/vB = -vA/(vA + 1). Run 4: 1 A AC into A, VPRB at 0:
*   the current into B is -i(VPRB), into A 1 + i(VPRB): Ti = -(1 + i)/i. T = (Tv Ti - 1)/(Tv + Ti + 2), the
*   same combination as above (checked on a loop of known return ratio); PM = 180 + phase(T) at the first and
*   the last fall of |T| through 1, the lower of the two.
alter @iz1p[acmag]=0
alter @iz1n[acmag]=0
alter @iz2p[acmag]=0
alter @iz2n[acmag]=0
alter @iz3p[acmag]=0
alter @iz3n[acmag]=0
alter @iz4p[acmag]=0
alter @iz4n[acmag]=0
* run 3 (ac3): voltage injection at VPRB
alter @v.xn1.vprb[acmag]=1
alter @v.xn2.vprb[acmag]=1
alter @v.xn3.vprb[acmag]=1
alter @v.xn4.vprb[acmag]=1
ac dec 20 1 1g
* run 4 (ac4): current injection into VCMC
alter @v.xn1.vprb[acmag]=0
alter @v.xn2.vprb[acmag]=0
alter @v.xn3.vprb[acmag]=0
alter @v.xn4.vprb[acmag]=0
alter @icm1[acmag]=1
alter @icm2[acmag]=1
alter @icm3[acmag]=1
alter @icm4[acmag]=1
ac dec 20 1 1g

* All four AC runs sweep alike, so the vectors computed from them share the last run's frequency scale.
* differential loop gain
let vx1 = ac1.v(z1p) - ac1.v(z1n)
let vy1 = ac1.v(y1p) - ac1.v(y1n)
let tv1 = -vx1/vy1
let iy1 = -(ac2.i(vz1p) - ac2.i(vz1n))
let ti1 = -(iy1 - 2)/iy1
let t1 = (tv1*ti1 - 1)/(tv1 + ti1 + 2)
let tmag1 = mag(t1)
let tph1 = 180/pi*cph(t1)
let adb1 = db((ac1.v(oa1p) - ac1.v(oa1n))/vy1)
let vx2 = ac1.v(z2p) - ac1.v(z2n)
let vy2 = ac1.v(y2p) - ac1.v(y2n)
let tv2 = -vx2/vy2
let iy2 = -(ac2.i(vz2p) - ac2.i(vz2n))
let ti2 = -(iy2 - 2)/iy2
let t2 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
let tmag2 = mag(t2)
let tph2 = 180/pi*cph(t2)
let adb2 = db((ac1.v(oa2p) - ac1.v(oa2n))/vy2)
let vx3 = ac1.v(z3p) - ac1.v(z3n)
let vy3 = ac1.v(y3p) - ac1.v(y3n)
let tv3 = -vx3/vy3
let iy3 = -(ac2.i(vz3p) - ac2.i(vz3n))
let ti3 = -(iy3 - 2)/iy3
let t3 = (tv3*ti3 - 1)/(tv3 + ti3 + 2)
let tmag3 = mag(t3)
let tph3 = 180/pi*cph(t3)
let adb3 = db((ac1.v(oa3p) - ac1.v(oa3n))/vy3)
let vy4 = ac1.v(y4p) - ac1.v(y4n)
let adb4 = db((ac1.v(oa4p) - ac1.v(oa4n))/vy4)

* common-mode loop gain (A = VCMC, B = the sink gates)
let va1 = ac3.v(xn1.vcmc)
let tvc1 = -va1/(va1 + 1)
let ip1 = ac4.i(v.xn1.vprb)
let tic1 = -(1 + ip1)/ip1
let tc1 = (tvc1*tic1 - 1)/(tvc1 + tic1 + 2)
let tcmag1 = mag(tc1)
let tcph1 = 180/pi*cph(tc1)
let va2 = ac3.v(xn2.vcmc)
let tvc2 = -va2/(va2 + 1)
let ip2 = ac4.i(v.xn2.vprb)
let tic2 = -(1 + ip2)/ip2
let tc2 = (tvc2*tic2 - 1)/(tvc2 + tic2 + 2)
let tcmag2 = mag(tc2)
let tcph2 = 180/pi*cph(tc2)
let va3 = ac3.v(xn3.vcmc)
let tvc3 = -va3/(va3 + 1)
let ip3 = ac4.i(v.xn3.vprb)
let tic3 = -(1 + ip3)/ip3
let tc3 = (tvc3*tic3 - 1)/(tvc3 + tic3 + 2)
let tcmag3 = mag(tc3)
let tcph3 = 180/pi*cph(tc3)
let va4 = ac3.v(xn4.vcmc)
let tvc4 = -va4/(va4 + 1)
let ip4 = ac4.i(v.xn4.vprb)
let tic4 = -(1 + ip4)/ip4
let tc4 = (tvc4*tic4 - 1)/(tvc4 + tic4 + 2)
let tcmag4 = mag(tc4)
let tcph4 = 180/pi*cph(tc4)

* every measure has its own name and runs once, so none can leave an old value; a failed one is an error,
* which voids the run (no figure printed from it)
meas ac ugf1 when tmag1=1 fall=1
meas ac ph1 find tph1 when tmag1=1 fall=1
meas ac ugf2 when tmag2=1 fall=1
meas ac ph2 find tph2 when tmag2=1 fall=1
meas ac ugf3 when tmag3=1 fall=1
meas ac ph3 find tph3 when tmag3=1 fall=1
meas ac ugfc1 when tcmag1=1 fall=1
meas ac phc1 find tcph1 when tcmag1=1 fall=1
meas ac phcl1 find tcph1 when tcmag1=1 fall=last
meas ac ugfc2 when tcmag2=1 fall=1
meas ac phc2 find tcph2 when tcmag2=1 fall=1
meas ac phcl2 find tcph2 when tcmag2=1 fall=last
meas ac ugfc3 when tcmag3=1 fall=1
meas ac phc3 find tcph3 when tcmag3=1 fall=1
meas ac phcl3 find tcph3 when tcmag3=1 fall=last
meas ac ugfc4 when tcmag4=1 fall=1
meas ac phc4 find tcph4 when tcmag4=1 fall=1
meas ac phcl4 find tcph4 when tcmag4=1 fall=last
meas ac tc0db1 find tcmag1 at=1k
meas ac tc0db2 find tcmag2 at=1k
meas ac tc0db3 find tcmag3 at=1k
meas ac tc0db4 find tcmag4 at=1k
meas ac tc0ph1 find tcph1 at=1k
* the sink gates' load on the CMFB (run 4: current into B over its voltage, as a capacitance at 1 MHz)
let cgb1 = imag(-ip1/ac4.v(xn1.vcmc))/(2*pi*frequency)
meas ac cgb1m find cgb1 at=1meg

let pm_deg_s1 = 180 + ph1
let pm_deg_s24 = 180 + ph2
let pm_deg_s5 = 180 + ph3
let ugf_mhz_s1 = ugf1/1e6
let ugf_mhz_s24 = ugf2/1e6
let ugf_mhz_s5 = ugf3/1e6
let dc_gain_db_s1 = adb1[0]
let dc_gain_db_s24 = adb2[0]
let dc_gain_db_s5 = adb3[0]
let dc_gain_db_sw = adb4[0]
let t0_db_s1 = db(tmag1[0])
let pm_deg = pm_deg_s1
if pm_deg_s24 < pm_deg
  let pm_deg = pm_deg_s24
end
if pm_deg_s5 < pm_deg
  let pm_deg = pm_deg_s5
end
let dc_gain_db = dc_gain_db_s1
if dc_gain_db_s24 < dc_gain_db
  let dc_gain_db = dc_gain_db_s24
end
if dc_gain_db_s5 < dc_gain_db
  let dc_gain_db = dc_gain_db_s5
end

* CM margins: the lower of the first and the last crossing of each load
let pm_cm_deg_s1 = 180 + phc1
if phcl1 < phc1
  let pm_cm_deg_s1 = 180 + phcl1
end
let pm_cm_deg_s24 = 180 + phc2
if phcl2 < phc2
  let pm_cm_deg_s24 = 180 + phcl2
end
let pm_cm_deg_s5 = 180 + phc3
if phcl3 < phc3
  let pm_cm_deg_s5 = 180 + phcl3
end
let pm_cm_deg_sw = 180 + phc4
if phcl4 < phc4
  let pm_cm_deg_sw = 180 + phcl4
end
let ugf_cm_mhz_s1 = ugfc1/1e6
let ugf_cm_mhz_s24 = ugfc2/1e6
let ugf_cm_mhz_s5 = ugfc3/1e6
let ugf_cm_mhz_sw = ugfc4/1e6
let t0_cm_db_s1 = db(tc0db1)
let t0_cm_db_s24 = db(tc0db2)
let t0_cm_db_s5 = db(tc0db3)
let t0_cm_db_sw = db(tc0db4)
* the CM loop is negative at low frequency: its phase there is near 0, not near 180
let t0_cm_ph_s1 = tc0ph1
let cg_vcmg_ff = cgb1m*1e15
let pm_cm_deg = pm_cm_deg_s1
if pm_cm_deg_s24 < pm_cm_deg
  let pm_cm_deg = pm_cm_deg_s24
end
if pm_cm_deg_s5 < pm_cm_deg
  let pm_cm_deg = pm_cm_deg_s5
end
if pm_cm_deg_sw < pm_cm_deg
  let pm_cm_deg = pm_cm_deg_sw
end

print t0_db_s1
print pm_deg_s1 pm_deg_s24 pm_deg_s5 pm_deg
print ugf_mhz_s1 ugf_mhz_s24 ugf_mhz_s5
print dc_gain_db_s1 dc_gain_db_s24 dc_gain_db_s5 dc_gain_db dc_gain_db_sw
print t0_cm_db_s1 t0_cm_db_s24 t0_cm_db_s5 t0_cm_db_sw t0_cm_ph_s1 cg_vcmg_ff
print ugf_cm_mhz_s1 ugf_cm_mhz_s24 ugf_cm_mhz_s5 ugf_cm_mhz_sw
print pm_cm_deg_s1 pm_cm_deg_s24 pm_cm_deg_s5 pm_cm_deg_sw pm_cm_deg

* what the margins and crossovers predict for the transient cross-check below
let tr_cm_ugf_ns_s1 = 350/ugf_cm_mhz_s1
let tr_cm_ugf_ns_s24 = 350/ugf_cm_mhz_s24
let tr_cm_ugf_ns_s5 = 350/ugf_cm_mhz_s5
let tr_cm_ugf_ns_sw = 350/ugf_cm_mhz_sw
* overshoot of a two-pole loop with the measured margin (zeta >= 1, no overshoot, from 76.3 deg up)
let os_cm_pm_pct_s1 = 0
if pm_cm_deg_s1 < 76.3
  let pmr = pm_cm_deg_s1*pi/180
  let zeta = sin(pmr)/(2*sqrt(cos(pmr)))
  let os_cm_pm_pct_s1 = 100*exp(-pi*zeta/sqrt(1 - zeta*zeta))
end
let os_cm_pm_pct_s24 = 0
if pm_cm_deg_s24 < 76.3
  let pmr = pm_cm_deg_s24*pi/180
  let zeta = sin(pmr)/(2*sqrt(cos(pmr)))
  let os_cm_pm_pct_s24 = 100*exp(-pi*zeta/sqrt(1 - zeta*zeta))
end
let os_cm_pm_pct_s5 = 0
if pm_cm_deg_s5 < 76.3
  let pmr = pm_cm_deg_s5*pi/180
  let zeta = sin(pmr)/(2*sqrt(cos(pmr)))
  let os_cm_pm_pct_s5 = 100*exp(-pi*zeta/sqrt(1 - zeta*zeta))
end
let os_cm_pm_pct_sw = 0
if pm_cm_deg_sw < 76.3
  let pmr = pm_cm_deg_sw*pi/180
  let zeta = sin(pmr)/(2*sqrt(cos(pmr)))
  let os_cm_pm_pct_sw = 100*exp(-pi*zeta/sqrt(1 - zeta*zeta))
end
print os_cm_pm_pct_s1 os_cm_pm_pct_s24 os_cm_pm_pct_s5 os_cm_pm_pct_sw
print tr_cm_ugf_ns_s1 tr_cm_ugf_ns_s24 tr_cm_ugf_ns_s5 tr_cm_ugf_ns_sw

* ---------------- transient cross-check of the CM loop
* Transient cross-check of the CM loop: 0.3 fC into VCMC of each copy (0.1 uA for 3 ns at 50 ns), as a switch's
*   charge injection would; the output CM then steps by about 5 mV, the closed-loop step T/(1 + T) of the CM
*   loop. Overshoot os_cm_pct: the peak beyond the final value, over the step (the peak looked for up to 1.6 us
*   after the kick; the final value at the peak's time, the hold's slow return (about 1.5 % of the step a us)
*   taken out by a line through 1.7 and 2.4 us after the kick); os_cm_pm_pct is the overshoot that a
*   two-pole loop of the measured margin would give (zeta = sin PM / (2 sqrt(cos PM)), 0 above 76.3 deg);
*   tr_cm_ns is the 10-90 % rise, tr_cm_ugf_ns = 0.35/f_cm that of a one-pole loop crossing at f_cm. A step
*   with no overshoot reads slightly negative, down to about -0.4 %: the hold's return during the last
*   closed-loop time constant puts the minimum above the line; that is the check's resolution. While the
*   bench was written, capacitance added on the sink drains lowered the CM margin to check the check: 71 deg
*   gave 0.8 % (0.8 % predicted), 59 deg 12.0 % (9.5 %).
tran 0.2n 2.5u 0 1n
let cm1 = (v(oa1p) + v(oa1n))/2
let cm2 = (v(oa2p) + v(oa2n))/2
let cm3 = (v(oa3p) + v(oa3n))/2
let cm4 = (v(oa4p) + v(oa4n))/2
meas tran cmb1 find cm1 at=45n
meas tran cmb2 find cm2 at=45n
meas tran cmb3 find cm3 at=45n
meas tran cmb4 find cm4 at=45n
meas tran cmp1 min cm1 from=50n to=1.65u
meas tran cmp2 min cm2 from=50n to=1.65u
meas tran cmp3 min cm3 from=50n to=1.65u
meas tran cmp4 min cm4 from=50n to=1.65u
meas tran tpk1 min_at cm1 from=50n to=1.65u
meas tran tpk2 min_at cm2 from=50n to=1.65u
meas tran tpk3 min_at cm3 from=50n to=1.65u
meas tran tpk4 min_at cm4 from=50n to=1.65u
meas tran cmf1 find cm1 at=1.75u
meas tran cmf2 find cm2 at=1.75u
meas tran cmf3 find cm3 at=1.75u
meas tran cmf4 find cm4 at=1.75u
meas tran cmg1 find cm1 at=2.45u
meas tran cmg2 find cm2 at=2.45u
meas tran cmg3 find cm3 at=2.45u
meas tran cmg4 find cm4 at=2.45u
* final value at the peak's time: the hold's slow return taken out by linear extrapolation
let cmfin1 = cmf1 - (cmg1 - cmf1)*(1.75u - tpk1)/0.7u
let cmfin2 = cmf2 - (cmg2 - cmf2)*(1.75u - tpk2)/0.7u
let cmfin3 = cmf3 - (cmg3 - cmf3)*(1.75u - tpk3)/0.7u
let cmfin4 = cmf4 - (cmg4 - cmf4)*(1.75u - tpk4)/0.7u
let step_cm_mv_s1 = 1000*(cmb1 - cmfin1)
let step_cm_mv_s24 = 1000*(cmb2 - cmfin2)
let step_cm_mv_s5 = 1000*(cmb3 - cmfin3)
let step_cm_mv_sw = 1000*(cmb4 - cmfin4)
let os_cm_pct_s1 = 100*(cmfin1 - cmp1)/(cmb1 - cmfin1)
let os_cm_pct_s24 = 100*(cmfin2 - cmp2)/(cmb2 - cmfin2)
let os_cm_pct_s5 = 100*(cmfin3 - cmp3)/(cmb3 - cmfin3)
let os_cm_pct_sw = 100*(cmfin4 - cmp4)/(cmb4 - cmfin4)
* 10-90 % rise of the output CM step
let l10a = cmb1 - 0.1*(cmb1 - cmfin1)
let l90a = cmb1 - 0.9*(cmb1 - cmfin1)
let l10b = cmb2 - 0.1*(cmb2 - cmfin2)
let l90b = cmb2 - 0.9*(cmb2 - cmfin2)
let l10c = cmb3 - 0.1*(cmb3 - cmfin3)
let l90c = cmb3 - 0.9*(cmb3 - cmfin3)
let l10d = cmb4 - 0.1*(cmb4 - cmfin4)
let l90d = cmb4 - 0.9*(cmb4 - cmfin4)
meas tran t10a when cm1=$&l10a fall=1
meas tran t90a when cm1=$&l90a fall=1
meas tran t10b when cm2=$&l10b fall=1
meas tran t90b when cm2=$&l90b fall=1
meas tran t10c when cm3=$&l10c fall=1
meas tran t90c when cm3=$&l90c fall=1
meas tran t10d when cm4=$&l10d fall=1
meas tran t90d when cm4=$&l90d fall=1
let tr_cm_ns_s1 = (t90a - t10a)*1e9
let tr_cm_ns_s24 = (t90b - t10b)*1e9
let tr_cm_ns_s5 = (t90c - t10c)*1e9
let tr_cm_ns_sw = (t90d - t10d)*1e9
print step_cm_mv_s1 step_cm_mv_s24 step_cm_mv_s5 step_cm_mv_sw
print os_cm_pct_s1 os_cm_pct_s24 os_cm_pct_s5 os_cm_pct_sw
print tr_cm_ns_s1 tr_cm_ns_s24 tr_cm_ns_s5 tr_cm_ns_sw
.endc
.end
