Laufold model fit: kT/C noise of the sampled charge, stage 1 and a later stage (.noise)
* A block simulation of the model bench (model/fit.py fills the @@...@@ fields). One side of each stage's
* sampling network in its track state: the source (1 kohm, the converter's driver, for stage 1; the stage
* before's output switches for a later stage, taken as 1 kohm too), the two input switches (tgate_in1 for
* stage 1, tgate_s for later stages) onto Cs and Cf (100 fF MIMs), their top plates to VCM through tgate_s.
* The sampled quantity is the charge on the capacitors, V(bottom) - V(top): its noise, integrated over
* frequency, is the noise that the opening switches freeze (kT/C with the switches' own share). The model
* takes sqrt(2) times it as the differential rms at the stage input: an estimate from .noise, since the
* sampling instant's noise folding and the OTA's noise in the amplify phase are left out.
* No KLU here: it breaks .noise (kit notes).

.param vcm=0.9
@@HEADER@@
@@NETLIST@@

Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Von on 0 {vdd}
Voff off 0 0
Vin1 s1 0 dc {vcm} ac 0
R1 s1 i1 1k
XS1S i1 b1s on off vdd 0 tgate_in1
XS1F i1 b1f on off vdd 0 tgate_in1
XC1S t1 b1s sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XC1F t1 b1f sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XT1 t1 vcm on off vdd 0 tgate_s
Vin2 s2 0 dc {vcm} ac 0
R2 s2 i2 1k
XS2S i2 b2s on off vdd 0 tgate_s
XS2F i2 b2f on off vdd 0 tgate_s
XC2S t2 b2s sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XC2F t2 b2f sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XT2 t2 vcm on off vdd 0 tgate_s

.control
set num_threads=1
noise v(b1s,t1) Vin1 dec 20 1k 1e13
setplot noise2
let n1 = sqrt(2)*onoise_total
echo "fit_sig_1 = $&n1"
reset
noise v(b2s,t2) Vin2 dec 20 1k 1e13
setplot noise4
let n2 = sqrt(2)*onoise_total
echo "fit_sig_later = $&n2"
.endc
.end
