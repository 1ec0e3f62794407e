* bitdrv: bit_driver logic over every input case, break before make while Q/QB switch, static current

vdd vdd 0 {vdd}
* Q/QB from an SR latch: NOR-style (both low 5 ns) at 200 ns, NAND-style (both high 5 ns) at 300 ns,
* a plain crossing at 400 ns, a swap together with a PHA edge at 600 and 700 ns, both high across the PHA rise at 800 ns.
vq  q  0 pwl(0 {vdd} 200n {vdd} 201n 0 300n 0 301n {vdd} 400n {vdd} 402n 0
+ 600n 0 602n {vdd} 700n {vdd} 702n 0 798n 0 799n {vdd})
vqb qb 0 pwl(0 0 205n 0 206n {vdd} 305n {vdd} 306n 0 400n 0 402n {vdd}
+ 600n {vdd} 602n 0 700n 0 702n {vdd} 808n {vdd} 809n 0)
vpha  pha  0 pwl(0 0 100n 0 101n {vdd} 500n {vdd} 501n 0 600n 0 601n {vdd} 700n {vdd} 701n 0
+ 800n 0 801n {vdd} 1000n {vdd} 1001n 0)
vphab phab 0 pwl(0 {vdd} 100n {vdd} 101n 0 500n 0 501n {vdd} 600n {vdd} 601n 0 700n 0 701n {vdd}
+ 800n {vdd} 801n 0 1000n 0 1001n {vdd})
xdut q qb pha phab sp spb sn snb xs xsb xc xcb vdd 0 bit_driver
* each output drives about four transmission gates
csp  sp  0 30f
cspb spb 0 30f
csn  sn  0 30f
csnb snb 0 30f
cxs  xs  0 30f
cxsb xsb 0 30f
cxc  xc  0 30f
cxcb xcb 0 30f

.control
set num_threads=1
tran 0.1n 1100n 0 0.05n
* break-before-make gaps at VDD/2: one output falling to the other rising, at 200, 300 and 400 ns
let vhh = 0.5*v(vdd)[0]
meas tran g_sp_sn_1_s trig v(sp) val=$&vhh fall=1 targ v(sn) val=$&vhh rise=1
meas tran g_sn_sp_1_s trig v(sn) val=$&vhh fall=1 targ v(sp) val=$&vhh rise=2
meas tran g_sp_sn_2_s trig v(sp) val=$&vhh fall=2 targ v(sn) val=$&vhh rise=2
meas tran g_xs_xc_1_s trig v(xs) val=$&vhh fall=1 targ v(xc) val=$&vhh rise=1
meas tran g_xc_xs_1_s trig v(xc) val=$&vhh fall=1 targ v(xs) val=$&vhh rise=1
meas tran g_xs_xc_2_s trig v(xs) val=$&vhh fall=2 targ v(xc) val=$&vhh rise=2
let gmin = min(min(min(g_sp_sn_1_s, g_sn_sp_1_s), min(g_sp_sn_2_s, g_xs_xc_1_s)), min(g_xc_xs_1_s, g_xs_xc_2_s))/1n
echo "bbm_gap_min_ns = $&gmin"
linearize v(vdd) v(sp) v(spb) v(sn) v(snb) v(xs) v(xsb) v(xc) v(xcb) i(vdd)
* uniform 0.1 ns grid from here: sample k is t = k x 0.1 ns
let vh = 0.5*v(vdd)[0]
* overlap: time both SP and SN, or both XS and XC, sit above VDD/2 (sum over the run, so at least the longest)
let ovs = (v(sp) gt vh) * (v(sn) gt vh)
let ovx = (v(xs) gt vh) * (v(xc) gt vh)
let tstep = time[1] - time[0]
let ov_ns = (mean(ovs) + mean(ovx))*length(ovs)*tstep/1n
echo "overlap_ns = $&ov_ns"
* the same at switch level: a switch conducts while its true line is high or its complement low
let swp = (v(sp) gt vh) + (v(spb) lt vh) - (v(sp) gt vh)*(v(spb) lt vh)
let swn = (v(sn) gt vh) + (v(snb) lt vh) - (v(sn) gt vh)*(v(snb) lt vh)
let sws = (v(xs) gt vh) + (v(xsb) lt vh) - (v(xs) gt vh)*(v(xsb) lt vh)
let swc = (v(xc) gt vh) + (v(xcb) lt vh) - (v(xc) gt vh)*(v(xcb) lt vh)
let ovsw_ns = (mean(swp*swn) + mean(sws*swc))*length(swp)*tstep/1n
echo "overlap_switch_ns = $&ovsw_ns"
* logic: every output and complement at 11 settled instants
let err = 0
* t = 90 ns: SP 0 SN 0 XS 1 XC 0 (complements opposite)
let err = err + (v(sp)[900] gt vh) + (v(spb)[900] lt vh) + (v(sn)[900] gt vh) + (v(snb)[900] lt vh)
let err = err + (v(xs)[900] lt vh) + (v(xsb)[900] gt vh) + (v(xc)[900] gt vh) + (v(xcb)[900] lt vh)
* t = 190 ns: SP 1 SN 0 XS 1 XC 0 (complements opposite)
let err = err + (v(sp)[1900] lt vh) + (v(spb)[1900] gt vh) + (v(sn)[1900] gt vh) + (v(snb)[1900] lt vh)
let err = err + (v(xs)[1900] lt vh) + (v(xsb)[1900] gt vh) + (v(xc)[1900] gt vh) + (v(xcb)[1900] lt vh)
* t = 290 ns: SP 0 SN 1 XS 0 XC 1 (complements opposite)
let err = err + (v(sp)[2900] gt vh) + (v(spb)[2900] lt vh) + (v(sn)[2900] lt vh) + (v(snb)[2900] gt vh)
let err = err + (v(xs)[2900] gt vh) + (v(xsb)[2900] lt vh) + (v(xc)[2900] lt vh) + (v(xcb)[2900] gt vh)
* t = 390 ns: SP 1 SN 0 XS 1 XC 0 (complements opposite)
let err = err + (v(sp)[3900] lt vh) + (v(spb)[3900] gt vh) + (v(sn)[3900] gt vh) + (v(snb)[3900] lt vh)
let err = err + (v(xs)[3900] lt vh) + (v(xsb)[3900] gt vh) + (v(xc)[3900] gt vh) + (v(xcb)[3900] lt vh)
* t = 490 ns: SP 0 SN 1 XS 0 XC 1 (complements opposite)
let err = err + (v(sp)[4900] gt vh) + (v(spb)[4900] lt vh) + (v(sn)[4900] lt vh) + (v(snb)[4900] gt vh)
let err = err + (v(xs)[4900] gt vh) + (v(xsb)[4900] lt vh) + (v(xc)[4900] lt vh) + (v(xcb)[4900] gt vh)
* t = 590 ns: SP 0 SN 0 XS 0 XC 1 (complements opposite)
let err = err + (v(sp)[5900] gt vh) + (v(spb)[5900] lt vh) + (v(sn)[5900] gt vh) + (v(snb)[5900] lt vh)
let err = err + (v(xs)[5900] gt vh) + (v(xsb)[5900] lt vh) + (v(xc)[5900] lt vh) + (v(xcb)[5900] gt vh)
* t = 690 ns: SP 1 SN 0 XS 1 XC 0 (complements opposite)
let err = err + (v(sp)[6900] lt vh) + (v(spb)[6900] gt vh) + (v(sn)[6900] gt vh) + (v(snb)[6900] lt vh)
let err = err + (v(xs)[6900] lt vh) + (v(xsb)[6900] gt vh) + (v(xc)[6900] gt vh) + (v(xcb)[6900] lt vh)
* t = 790 ns: SP 0 SN 0 XS 0 XC 1 (complements opposite)
let err = err + (v(sp)[7900] gt vh) + (v(spb)[7900] lt vh) + (v(sn)[7900] gt vh) + (v(snb)[7900] lt vh)
let err = err + (v(xs)[7900] gt vh) + (v(xsb)[7900] lt vh) + (v(xc)[7900] lt vh) + (v(xcb)[7900] gt vh)
* t = 890 ns: SP 1 SN 0 XS 1 XC 0 (complements opposite)
let err = err + (v(sp)[8900] lt vh) + (v(spb)[8900] gt vh) + (v(sn)[8900] gt vh) + (v(snb)[8900] lt vh)
let err = err + (v(xs)[8900] lt vh) + (v(xsb)[8900] gt vh) + (v(xc)[8900] gt vh) + (v(xcb)[8900] lt vh)
* t = 990 ns: SP 1 SN 0 XS 1 XC 0 (complements opposite)
let err = err + (v(sp)[9900] lt vh) + (v(spb)[9900] gt vh) + (v(sn)[9900] gt vh) + (v(snb)[9900] lt vh)
let err = err + (v(xs)[9900] lt vh) + (v(xsb)[9900] gt vh) + (v(xc)[9900] gt vh) + (v(xcb)[9900] lt vh)
* t = 1090 ns: SP 0 SN 0 XS 1 XC 0 (complements opposite)
let err = err + (v(sp)[10900] gt vh) + (v(spb)[10900] lt vh) + (v(sn)[10900] gt vh) + (v(snb)[10900] lt vh)
let err = err + (v(xs)[10900] lt vh) + (v(xsb)[10900] gt vh) + (v(xc)[10900] gt vh) + (v(xcb)[10900] lt vh)
echo "logic_errors = $&err"
* static current: two settled states (SP = 1 with PHA high; all reference switches off with PHA low)
let ia = -mean(i(vdd)[9200,9900])/1n
let ib = -mean(i(vdd)[10200,10900])/1n
let idd = (ia + ib + abs(ia - ib))/2
echo "idd_static_na = $&idd"
.endc
.end
