Laufold model fit: thresholds of the five later comparators (stages 2 to 5 and the sixth), binary search
* A block simulation of the model bench (model/fit.py fills the @@...@@ fields). Five `comparator` instances,
* each its own mismatch draw, fed as a later stage feeds its comparator (inputs through 50 kohm onto 100 fF,
* as in the cmp bench), biased by bias_cgm's comparator outputs 2 to 6, latched at 50 ns; Q read at 190 ns.
* A binary search of 8 steps over +-32 mV (0.25 mV, 0.016 LSB at stage 2's input) on each input at once:
* thr<k> is the differential input at which comparator k's decision changes, referred to its own input.

.param vcm=0.9
.param d2=0 d3=0 d4=0 d5=0 d6=0
@@HEADER@@
@@NETLIST@@

Vdd vdd 0 {vdd}
Vhalf half 0 {vdd/2}
Vcm vcm 0 {vcm}
Vpd pd 0 0
XB pd ibo1 ibo2 ibo3 ibo4 ibo5 ibc1 ibc2 ibc3 ibc4 ibc5 ibc6 bok vdd 0 bias_cgm
Vo1 ibo1 0 0.9
Vo2 ibo2 0 0.9
Vo3 ibo3 0 0.9
Vo4 ibo4 0 0.9
Vo5 ibo5 0 0.9
Vc1 ibc1 0 0.6
Vlat lat 0 pulse(0 {vdd} 50n 5n 5n 1u 2u)

* comparator k: x = d<k> through 50 kohm onto 100 fF a side
.subckt later_fixture D LAT Q QB IB VCM VDD VSS
BP SP VSS V = v(VCM) + v(D)/2
BN SN VSS V = v(VCM) - v(D)/2
RP SP INP 50k
RN SN INN 50k
CP INP VSS 100f
CN INN VSS 100f
XC INP INN LAT Q QB IB VDD VSS comparator
CQ Q VSS 5f
CQB QB VSS 5f
.ends later_fixture
Vd2 dd2 0 {d2}
Vd3 dd3 0 {d3}
Vd4 dd4 0 {d4}
Vd5 dd5 0 {d5}
Vd6 dd6 0 {d6}
X2 dd2 lat q2 qb2 ibc2 vcm vdd 0 later_fixture
X3 dd3 lat q3 qb3 ibc3 vcm vdd 0 later_fixture
X4 dd4 lat q4 qb4 ibc4 vcm vdd 0 later_fixture
X5 dd5 lat q5 qb5 ibc5 vcm vdd 0 later_fixture
X6 dd6 lat q6 qb6 ibc6 vcm vdd 0 later_fixture

.option trtol=1
.control
set num_threads=1
save v(q2) v(qb2) v(q3) v(qb3) v(q4) v(qb4) v(q5) v(qb5) v(q6) v(qb6)
@@CONTROL@@
.endc
.end
