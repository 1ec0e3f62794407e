* ota: amplify-phase loop gain of ota_fc with the stage's transistor switches in the amplify state (DR6)
*
* Four copies of one stage's amplify network, each with its own OTA and supply:
*   per side: Cf = 100 fF (7 x 7 um MIM) from the top plate through a closed tgate_loop to the OTA output,
*   Cs = 100 fF from the top plate through a closed tgate_loop to VREFP (P side) or VREFN (N side): the
*   state s = 1; the open second reference switch, the open input switches, the open top-plate reset and the
*   open output short are drawn for their junctions; top-plate wire 9 fF (as in fold_residue); OTA output wire
*   21 fF (about 20 fF in fold_residue).
*   s1:  the load is stage 2 sampling, through the crossbar (tgate_s, outside the loop): wire 21 fF, comparator
*        10 fF, and stage 2's Cs and Cf (2 x 100 fF MIM) through its two input switches, top plates at VCM.
*   s24: the same network and load (stages 2-4 keep C = 100 fF in this first cut), its own OTA.
*   s5:  stage 5 drives only the crossbar, the wire (21 fF) and CMP6's input (10 fF): the lightest load.
*   sw:  s5's network with the outputs held at VCM +- 0.3 V per side (the swing), for the gain there.
* Loop probe: Tian's method, differential, at the OTA inputs (break between each top plate and its OTA input).
*   run 1: voltage injection +-1 (P, N), run 2: current injection +-1. Tv = -vx/vy, Ti = -ix/iy,
*   T = (Tv Ti - 1)/(Tv + Ti + 2); PM = 180 + phase(T) at |T| = 1.
* DC: each top plate sits at VCM plus half the differential output, through 10 Gohm from an ideal source (a
*   differential DC servo, nothing at the MHz crossing), so the OTA's input common mode is VCM, as after the
*   top-plate reset; the probe's DC voltage then sets the output: 0 for s1..s5, +-0.3 V per side for sw. The CMFB charge is held at its operating value by an ideal hold
*   (VCMC - VBN = output CM - VCM, what the SC CMFB converges to) through 1 Gohm, which a differential signal
*   never excites.
* Figures: dc_gain_db_* (OTA differential gain vout/vin at 1 Hz), pm_deg_*, ugf_mhz_*; dc_gain_db and pm_deg are
*   the lowest over s1, s24, s5; dc_gain_db_sw at +-0.3 V per side; iq_ua: supply current of one OTA with its
*   0.5 uA IBIAS (the bench's ideal source from the same supply), iq_ota_ua without it; vocm_op_mv: output CM
*   minus VCM at the operating point; the headroom of the devices that the swing squeezes, in mV.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/ota_fc.spice
.include ../build/netlist/tgate_loop.spice
.include ../build/netlist/tgate_s.spice

* one stage's amplify network around one OTA; the load is wired outside
.subckt ampnet OUTAP OUTAN VCM VREFP VREFN IB VDD VSS PZP PZN PYP PYN
* PZP/PZN: top plates (loop side of the probe); PYP/PYN: OTA inputs (the probe sits outside, between them)
XOTA PYN PYP OUTAP OUTAN VCM IB 0 VDD VDD 0 0 VDD VDD VSS ota_fc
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
* top-plate wire (fold_residue's XCWTP, 2 x 2 um MIM) and OTA output wire
XCWTP PZP VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XCWTN PZN VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
CWAP OUTAP 0 21f
CWAN OUTAN 0 21f
* DC servo (see the header)
EDP DP 0 VOL='V(VCM) + 0.5*(V(OUTAP) - V(OUTAN))'
EDN DN 0 VOL='V(VCM) - 0.5*(V(OUTAP) - V(OUTAN))'
RDP DP PZP 1e10
RDN DN PZN 1e10
* CMFB operating charge held (see the header)
EH HOLD 0 VOL='V(IB) + (V(OUTAP) + V(OUTAN))/2 - V(VCM)'
RH HOLD XOTA.VCMC 1e9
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

* ---- s1 ----
VDD1 VDD1 0 {vdd}
IB1 VDD1 IB1 0.5u
XN1 OA1P OA1N VCM VREFP VREFN IB1 VDD1 0 Z1P Z1N Y1P Y1N ampnet
VZ1P Y1P Z1P DC 0 AC 1
VZ1N Y1N Z1N DC 0 AC 1 180
IZ1P 0 Z1P DC 0 AC 0
IZ1N 0 Z1N DC 0 AC 0 180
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
XX3 OA3P OA3N O3P O3N VDD3 0 xbar
* ---- sw: s5 with OUTAP = VCM + 0.3 V, OUTAN = VCM - 0.3 V (top plate P = OUTAP, OTA INN = PYP = PZP - 0.3) ----
VDD4 VDD4 0 {vdd}
IB4 VDD4 IB4 0.5u
XN4 OA4P OA4N VCM VREFP VREFN IB4 VDD4 0 Z4P Z4N Y4P Y4N ampnet
VZ4P Y4P Z4P DC -0.3 AC 1
VZ4N Y4N Z4N DC 0.3 AC 1 180
IZ4P 0 Z4P DC 0 AC 0
IZ4N 0 Z4N DC 0 AC 0 180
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
* run 1: voltage injection
ac dec 20 1 1g
* run 2: current injection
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
meas ac ugf1 when tmag1=1 fall=1
meas ac ph1 find tph1 when tmag1=1 fall=1
meas ac ugf2 when tmag2=1 fall=1
meas ac ph2 find tph2 when tmag2=1 fall=1
meas ac ugf3 when tmag3=1 fall=1
meas ac ph3 find tph3 when tmag3=1 fall=1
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
print t0_db_s1
print pm_deg_s1 pm_deg_s24 pm_deg_s5 pm_deg
print ugf_mhz_s1 ugf_mhz_s24 ugf_mhz_s5
print dc_gain_db_s1 dc_gain_db_s24 dc_gain_db_s5 dc_gain_db dc_gain_db_sw
.endc
.end
