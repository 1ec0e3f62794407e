* stage1_loop: amplify-phase loop gain of the drawn stage 1, on fold_stage1 as extracted from its layout
*
* The cell is held in its amplify state with s = 1: PHA = 1, PHS = PHSE = PRESET = 0 (complements opposite),
* Q = 1, QB = 0, all as DC levels; IBOTA takes 0.5 uA and IBCMP 0.25 uA from ideal sources outside the cell.
* The feedback Cf runs through the drawn XSFP/XSFN, Cs to VREFP/VREFN through XSRPP/XSRNN; everything else of
* the cell hangs on as drawn, with its extracted wiring capacitance. OUTP/OUTN drive stage 2 sampling (as the
* ota bench's s1 load): its two tgate_s input switches and 2 x 100 fF per side with top plates at VCM, 21 fF of
* wire and the next comparator's 10 fF.
* Loop probe: Tian's method, differential, at the OTA's inputs. benches/stage1_loop.py breaks the extracted
* netlist between each top plate (TP, TN: Cs, Cf, the top-plate switch and all their wiring) and the gates of
* the OTA input pair it drives (TPG, TNG), and exposes both sides as ports of fold_stage1_probe, with the OTA
* outputs and the CMFB node. Run 1 injects voltage +-1 (P, N), run 2 current +-1. Tv = -vx/vy, Ti = -ix/iy,
* T = (Tv Ti - 1)/(Tv + Ti + 2); PM = 180 + phase(T) at |T| = 1.
* DC as in the ota bench: each top plate sits at VCM plus half the differential output through 10 Gohm from an
* ideal source (a differential DC servo, nothing at the MHz crossing); the CMFB node is held at its operating
* value (VCMC - VBN = output CM - VCM) through 1 Gohm, which a differential signal never excites.
* Figures: pm_deg (the row), ugf_mhz (the crossover), t0_db (loop gain at 1 Hz), vocm_mv (output CM - VCM).
* The runner includes the models of the corner, the probed netlist and tgate_s's schematic ahead of this text.

VCM VCM 0 0.9
VRP VREFP 0 1.15
VRN VREFN 0 0.65
VDD VDD 0 {vdd}
* phases and decision, held
VPHA PHA 0 {vdd}
VPHAB PHAB 0 0
VPHS PHS 0 0
VPHSB PHSB 0 {vdd}
VPHSE PHSE 0 0
VPHSEB PHSEB 0 {vdd}
VPR PRESET 0 0
VPRB PRESETB 0 {vdd}
VQ Q 0 {vdd}
VQB QB 0 0
* bias currents from outside the cell
IBO VDD IBOTA 0.5u
IBC VDD IBCMP 0.25u
* the input at VCM (the input switches are open; the replica switches feed the comparator)
VIP INP 0 0.9
VIN INN 0 0.9

XDUT INP INN OUTP OUTN VCM VREFP VREFN PHS PHSB PHSE PHSEB PHA PHAB PRESET PRESETB IBOTA IBCMP Q QB VDD 0
+ TP TN TPG TNG OUTAP OUTAN VCMC fold_stage1_probe

* loop probe at the OTA inputs: Y = gate side, Z = top-plate side
VZP TPG TP DC 0 AC 1
VZN TNG TN DC 0 AC 1 180
IZP 0 TP DC 0 AC 0
IZN 0 TN DC 0 AC 0 180
* DC servo and CMFB hold (see the header)
EDP DP 0 VOL='V(VCM) + 0.5*(V(OUTAP) - V(OUTAN))'
EDN DN 0 VOL='V(VCM) - 0.5*(V(OUTAP) - V(OUTAN))'
RDP DP TP 1e10
RDN DN TN 1e10
EH HOLD 0 VOL='V(IBOTA) + (V(OUTAP) + V(OUTAN))/2 - V(VCM)'
RH HOLD VCMC 1e9

* stage 2 sampling: input switches closed, Cs and Cf per side, top plates at VCM
XSPS OUTP BP1 VDD 0 VDD 0 tgate_s
XSPF OUTP BP2 VDD 0 VDD 0 tgate_s
XSNS OUTN BN1 VDD 0 VDD 0 tgate_s
XSNF OUTN BN2 VDD 0 VDD 0 tgate_s
XC1 T2P BP1 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XC2 T2P BP2 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XC3 T2N BN1 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XC4 T2N BN2 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XRTP T2P VCM VDD 0 VDD 0 tgate_s
XRTN T2N VCM VDD 0 VDD 0 tgate_s
CWOP OUTP 0 21f
CWON OUTN 0 21f
CCMP OUTP 0 10f
CCMN OUTN 0 10f

.control
set num_threads=1
op
let vocm_mv = 1000*((v(outap)+v(outan))/2 - 0.9)
print vocm_mv
* run 1: voltage injection
ac dec 20 1 1g
* run 2: current injection
alter @vzp[acmag]=0
alter @vzn[acmag]=0
alter @izp[acmag]=1
alter @izn[acmag]=1
ac dec 20 1 1g
let vx = ac1.v(tp) - ac1.v(tn)
let vy = ac1.v(tpg) - ac1.v(tng)
let tv = -vx/vy
let iy = -(ac2.i(vzp) - ac2.i(vzn))
let ti = -(iy - 2)/iy
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac ugf when tmag=1 fall=1
meas ac ph find tph when tmag=1 fall=1
let pm_deg = 180 + ph
let ugf_mhz = ugf/1e6
let t0_db = db(tmag[0])
print pm_deg ugf_mhz t0_db
.endc
