Laufold wake: power-down release to the first code within 1 LSB, from floating nodes at a rail
* Each run starts from every node at 0 V (uic: not an operating point, where gmin hides lost charge), with
* the stages' floating nodes (sampling capacitors' plates, OTA outputs, residues) set to 0 V or to VDD
* (design review DR2), PD high, then PD released at one of three CLK phases: 3.05 us after a CLK rising edge
* (the worst phase of the sequencer's bench with the plan's 3 us bias allowance, DR1) and 1.05 us and
* 2.05 us after it, with a DC input near 0 (+4 mV, at the first fold) or at +0.49 V.
* Each run writes wake_K.txt (D, VALID, PD, CLK); the post (benches/wake_post.py) takes from each the time
* from PD falling to the first CLK rising edge that reads a valid code within 1 LSB of the settled code,
* and prints the largest as t_wake_us (row wake_time).
* At most 10 ns a step. At 0.25 us and at 10 ns steps alike the gate-level flip-flops change D at the first
* gated-clock rising edge (a 0.1 ns run of the sequencer alone does not), and the post refuses the run: open,
* see signoff/pending.
* The macro runs with the sequencer's gate netlist on the kit's cell transistors: d_cosim's Icarus cannot
* start again after a reset, so a deck of several runs cannot co-simulate it. The supply ramps up in 0.2 us
* (references.inc), so a node set at VDD starts above the rising supply and its junctions pull it down
* towards VDD until the supply is up.

.param t_rel=7.55u x_dc=0.004 vfloat=0
* vfloat: 0 puts the floating nodes at 0 V, 1 at VDD
.include inc/references.inc
.include inc/macro.inc

VPD  PD 0 PWL(0 {vdd} {t_rel} {vdd} {t_rel+10n} 0)
VINP INP 0 {0.9 + x_dc/2}
VINN INN 0 {0.9 - x_dc/2}
XDUT INP INN VREFP VREFN VCM CLK PD D5 D4 D3 D2 D1 D0 VALID VDD VSS laufold

* floating nodes of the stages at a rail
.ic v(xdut.xcore.r1p)={vfloat*vdd} v(xdut.xcore.r1n)={vfloat*vdd} v(xdut.xcore.r2p)={vfloat*vdd} v(xdut.xcore.r2n)={vfloat*vdd}
.ic v(xdut.xcore.r3p)={vfloat*vdd} v(xdut.xcore.r3n)={vfloat*vdd} v(xdut.xcore.r4p)={vfloat*vdd} v(xdut.xcore.r4n)={vfloat*vdd}
.ic v(xdut.xcore.r5p)={vfloat*vdd} v(xdut.xcore.r5n)={vfloat*vdd}
.ic v(xdut.xcore.xs1.bsp)={vfloat*vdd} v(xdut.xcore.xs1.bfp)={vfloat*vdd} v(xdut.xcore.xs1.bsn)={vfloat*vdd} v(xdut.xcore.xs1.bfn)={vfloat*vdd}
.ic v(xdut.xcore.xs2.bsp)={vfloat*vdd} v(xdut.xcore.xs2.bfp)={vfloat*vdd} v(xdut.xcore.xs2.bsn)={vfloat*vdd} v(xdut.xcore.xs2.bfn)={vfloat*vdd}
.ic v(xdut.xcore.xs3.bsp)={vfloat*vdd} v(xdut.xcore.xs3.bfp)={vfloat*vdd} v(xdut.xcore.xs3.bsn)={vfloat*vdd} v(xdut.xcore.xs3.bfn)={vfloat*vdd}
.ic v(xdut.xcore.xs4.bsp)={vfloat*vdd} v(xdut.xcore.xs4.bfp)={vfloat*vdd} v(xdut.xcore.xs4.bsn)={vfloat*vdd} v(xdut.xcore.xs4.bfn)={vfloat*vdd}
.ic v(xdut.xcore.xs5.bsp)={vfloat*vdd} v(xdut.xcore.xs5.bfp)={vfloat*vdd} v(xdut.xcore.xs5.bsn)={vfloat*vdd} v(xdut.xcore.xs5.bfn)={vfloat*vdd}
.ic v(xdut.xcore.xs1.xres.tp)={vfloat*vdd} v(xdut.xcore.xs1.xres.tn)={vfloat*vdd} v(xdut.xcore.xs2.xres.tp)={vfloat*vdd} v(xdut.xcore.xs2.xres.tn)={vfloat*vdd}
.ic v(xdut.xcore.xs3.xres.tp)={vfloat*vdd} v(xdut.xcore.xs3.xres.tn)={vfloat*vdd} v(xdut.xcore.xs4.xres.tp)={vfloat*vdd} v(xdut.xcore.xs4.xres.tn)={vfloat*vdd}
.ic v(xdut.xcore.xs5.xres.tp)={vfloat*vdd} v(xdut.xcore.xs5.xres.tn)={vfloat*vdd}
.ic v(xdut.xcore.xs1.xres.outap)={vfloat*vdd} v(xdut.xcore.xs1.xres.outan)={vfloat*vdd} v(xdut.xcore.xs2.xres.outap)={vfloat*vdd}
.ic v(xdut.xcore.xs2.xres.outan)={vfloat*vdd} v(xdut.xcore.xs3.xres.outap)={vfloat*vdd} v(xdut.xcore.xs3.xres.outan)={vfloat*vdd}
.ic v(xdut.xcore.xs4.xres.outap)={vfloat*vdd} v(xdut.xcore.xs4.xres.outan)={vfloat*vdd} v(xdut.xcore.xs5.xres.outap)={vfloat*vdd}
.ic v(xdut.xcore.xs5.xres.outan)={vfloat*vdd}

.option klu
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* runs: (release time, DC input, floating-node rail); CLK rises at 4.5 us, so 7.55 us is 3.05 us after it
* six runs: each phase with both inputs; each phase and each input once with the floating nodes at each rail
compose trel values 7.55u 7.55u 5.55u 5.55u 6.55u 6.55u
compose xdc  values 0.004 0.49 0.004 0.49 0.004 0.49
compose vfl  values 0 1 1 0 0 1
let k = 0
while k < 6
  let tr = trel[k]
  let xx = xdc[k]
  let vf = vfl[k]
  alterparam t_rel = $&tr
  alterparam x_dc = $&xx
  alterparam vfloat = $&vf
  reset
  save clk pd valid d5 d4 d3 d2 d1 d0
  tran 0.25u 44u 0 10n uic
  linearize clk pd valid d5 d4 d3 d2 d1 d0
  set kk = "$&k"
  wrdata wake_{$kk}.txt clk pd valid d5 d4 d3 d2 d1 d0
  echo "wake run $&k: t_rel = $&tr x_dc = $&xx vfloat_at_vdd = $&vf"
  destroy all
  let k = k + 1
end
.endc
.end
