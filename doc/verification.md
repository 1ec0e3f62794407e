# Laufold verification record

The history of the runs behind the README's results: what was run, on which commit and machine, with what
figures, including the runs of earlier circuits. The README gives the current results; each section here names
the circuit it ran on. The design failures met on the way are in the design failures list (`doc/failures.md`),
the design-review findings in the review table (`doc/design_review.rst`).

Commits named below that are not in this repository: a6c95c1, 90c2e69 and 3921ccd (2026-12-24 and 25, after
365547a) and the branch rv9-x7 (commit 171c753). They did not land: the last landing CI that carried them ran out
of CI's 120 minutes. The files of a6c95c1 to 3921ccd and of the commits after them on main came back as one commit,
a842bd7; by the record of the session that made them, its circuit, benches and sign-off configuration are those of
a6c95c1 and 90c2e69, and only documents and the pending list's reasons changed after 90c2e69. The branch did not
come back.

## Clean-clone CI of 15c51e0 (2026-12-25)

`bash .ci/run` in a new clone of 15c51e0 (the circuit, benches and configuration of a842bd7; documents only since)
with an empty HOME, on this session's machine (8 cores, AMD EPYC at 2.45 GHz, KVM), after the development runs of
the next section had ended; nothing else simulated beside it. It began at 18:55:59 and ended at 20:43:20: 107
minutes. Exit 0.

- Build 123 s, tests 8 s (60 passed), the whole sign-off 6310 s: the specification's table SIGNOFF OPEN, 25 of 28
  spec items passed (5415 s), the three failures the pending rows `dnl`, `hold_loose_wrong` and
  `hold_loose_read_margin`; every planted fault caught (faults check PASS, 3 of 3, 894 s). Stage 1's sign-off:
  SIGNOFF PASS (24 s). The power_blocks run for the datasheet: 947 s.
- Every one of the 917 values of its `spec/values.csv` equals that of the CI of a842bd7, and the ramps' and sines'
  records give the same codes at every reading (267 and 75 records a corner). `doc/datasheet.md` is now made from
  this run (`make datasheet` in the clone brought to the documents that followed): it changed only in the run's
  name, the commit and the open items (the row `sim-cost`); its plots came out byte for byte the same.
- Monitored CPU: 753 minutes (ramp 298, 72 to 79 a corner; model 149; sine 111; wake 60; cmp 40; hold 27;
  hold_loose 25; power 24; power_blocks 14; pd 4). The ramp at ss_cold took 4848 s of wall time (6370 s in the CI
  of a842bd7), the sines 1703 to 1854 s (1585 to 1805 s there), the wake runs 60 CPU-minutes (104 there): the same
  decks and codes, on a machine of the same description.

## Where the converter decks' time goes, and `.option bypass=1` (design review RV9; 2026-12-25)

Development runs on this machine (8 cores, AMD EPYC at 2.45 GHz) on the circuit of a842bd7, whose circuit and
benches 15c51e0 keeps: plain `ngspice -b` on the ramp deck at tt as `signoff sim` wrote it, cut to the time named,
or `signoff sim` of a whole bench in a scratch clone with one option line changed. Folders under /tmp, not kept.

**Where the time goes.** The ramp deck at tt run to 60 us alone, with `rusage all`: 451 s of analysis, 12567 time
points (8920 accepted, 3647 rejected), 52203 Newton iterations (4.2 a point); of the 451 s, 355 s load the devices,
39 s factor the matrix and 10 s solve it. The deck has 1092 MOSFETs (in the expanded listing: stage 1 226, stages 2
to 5 161 or 162 each, the clock generator 102, the sixth comparator 43, the bias 29, the bench's kit cells 44, two
not attributed), 1178 capacitors (most of them stage 1's extracted wiring) and 5941 equations. The same deck to 50
us, writing every accepted point: 87 % of the points of 12 to 48 us lie within 100 ns after a CLK edge (5 % of the
time), about 250 an edge: some 70 within 2 ns of a strobe's rise (the comparators regenerating), some 50 as one
phase falls 17 ns after the edge, some 50 as the other rises 78 ns after it; between edges, about 2 points every 100
ns. So a run costs edges x points an edge x iterations x devices, and a ramp deck's 266 periods at 20 to 24
CPU-seconds each are its 83 to 104 CPU-minutes (the CI of a842bd7). `itl4=40` (alone, 416 s) gave the same counts to
the point: the rejected points are the truncation test's, not failed Newton iterations.

**`.option bypass=1`** (ngspice skips evaluating a device whose terminal voltages moved less than its tolerances).
The 60 us above with it (two other runs beside): 283 s, 12422 points, 51602 iterations, 202 s of load; 1.6 times
faster, the points nearly the same. The whole sine with `bypass=1` added to `inc/integration.inc` (`signoff sim ...
sine --corner C`, up to five other runs beside), against the records of the CI of a842bd7:

| corner | SNDR, bypass | SNDR, CI | codes of 64 that differ (read at; CI / bypass) |
|---|---|---|---|
| tt | 36.756 dB | 36.791 dB | 2: 52.75 us (26 / 27), 56.75 us (40 / 39) |
| ss_hot | 37.684 dB | 37.684 dB | none |
| ff_hot | 36.705 dB | 36.683 dB | 2: 136.75 us (56 / 55), 240.75 us (1 / 2) |

The sine at ss_cold and the ramps at tt and ss_cold were stopped once these had decided it. The cmp bench with
`bypass=1` in its option line (tt, samples 1 to 4) moved stage 1's offset by up to 0.375 mV (sample 2: 1.031 mV
against 0.656 mV) and a later comparator's by 0.0625 mV; the hold bench (ff_hot, samples 1 to 4) gave the CI's
figures to 10 ps (0 changes, 0 wrong, read margin 1.997 us). Every changed code is one code from the CI's, as a
decision made close to its threshold would give (not traced to a comparator). Not admitted.

**The planted bias fault on a shorter bench.** `bias_rs_decimal` (the bias resistor a tenth of its length) reruns
the power bench, the longest of the planted faults' stage. On the bias bench instead (the patch applied to a scratch
clone, `signoff sim ... bias` at the four corners) `bias_startup` read 0.109 to 0.177 us, well within its 3 us: the
bias bench's row does not see the fault, so the fault stays on the active-power row.

**Two control runs** (the sine bench as committed with one change each, `signoff sim` at tt and ff_hot, three other
runs beside each): `tran 0.2u` for `tran 0.25u` (the largest step 0.2 us), and `reltol=5e-4` (half ngspice's
default) on the integration's option line.

| corner | tran 0.2u: codes that differ from the CI | reltol 5e-4: codes that differ from the CI | reltol 5e-4: SNDR | wall, tran 0.2u / reltol 5e-4 |
|---|---|---|---|---|
| tt | none | none | 36.791 dB | 1153 s / 1372 s |
| ff_hot | none | 1: 136.75 us (56 / 55) | 36.663 dB | 1036 s / 1342 s |

So at tt the tighter tolerance keeps the signed-off codes, and `bypass=1`'s two changes there are its own error. At
ff_hot the tighter tolerance gives 55 at 136.75 us, as `bypass=1` does: the signed-off setting's code there is not
converged. Two consequences for the simulation cost (RV9):

- Under the rule that admits a setting only where the same records keep their codes, the converter decks' cost is
  fixed by the circuit: no looser setting tried (`xtrtol=7` in two sections below, `bypass=1` here) keeps the codes.
  Four ramps alone are 298 to 366 CPU-minutes (the CIs of 15c51e0 and a842bd7), over the plan's 220 for the whole
  sign-off, and the CI's wall time hangs on the machine: the ramp at ss_cold took 4848 s in the CI of 15c51e0 and
  6370 s in that of a842bd7, on two machines of the same description, and with the build and the planted faults'
  stage, which runs after the table (894 and 862 s), the CI took 107 and 127 minutes.
- The signed-off records are themselves not exact: one of the 128 sine codes run at both tolerances (tt and ff_hot)
  moves with a tolerance twice as tight, at about 1.2 to 1.3 times the run time. Comparing a faster setting's codes
  with the signed-off ones therefore also counts the signed-off setting's own error; a comparison against a tighter
  reference would not. Against the tighter reference `bypass=1` still changes two codes at tt, so it stays out under
  either reading. The choice of reference, and of what the CI may cost, is the lead's (issue note of this session).

## Clean-clone CI of a842bd7 (2026-12-25)

`bash .ci/run` in a new clone of a842bd7 with an empty HOME, on a machine of 8 cores (AMD EPYC at 2.45 GHz, KVM),
nothing else running but a build of the working tree in its first two minutes. It began at 13:21:15 and ended at
15:27:47: 127 minutes, over CI's 120. Exit 0.

- Build 109 s, tests 6 s (60 passed), the whole sign-off 7467 s: the specification's table SIGNOFF OPEN, 25 of 28
  spec items passed (6604 s), the three failures the pending rows `dnl` (0.6262 LSB at ff_hot, sample 5),
  `hold_loose_wrong` (1, ff_hot sample 26) and `hold_loose_read_margin` (-2.00294 us, ff_hot sample 26; 5 of 120
  values outside); every planted fault caught (faults check PASS, 3 of 3, 862 s). Stage 1's sign-off: SIGNOFF PASS
  (15 s). The power_blocks run for the datasheet: 809 s.
- `make datasheet` from this run's folders (with a made-up run name, into a folder outside the tree) gave the
  committed datasheet (the CI of 90c2e69) again but for the run's name and the commit: every row, figure and open
  item the same, and each of its six plots byte for byte the same. `doc/datasheet.md` is now made from this run.
- Monitored CPU: 909 minutes (`scripts/bench_times.py --cpu` in its log).

| bench | runs | CPU-minutes | longest run (wall) |
|---|---|---|---|
| ramp | 4 | 366 (83 to 104 a corner) | 6370 s, ss_cold |
| model | 44, and 4 reruns for a planted fault | 179 | 622 s, ss_cold nominal |
| sine | 4 | 105 (25 to 28 a corner) | 1805 s, ss_cold |
| wake | 24 | 104 | 331 s |
| cmp | 120 | 52 | 33 s |
| hold, hold_loose | 120 each | 34, 23 | |
| power | 1, and 1 rerun for a planted fault | 28 | 912 s |
| power_blocks | 1 | 12 | 806 s |
| pd | 2 | 6 | |
| ota, bias, stage 1's loop | 4 each | under 1 | |

The wall time is set by the ramp at ss_cold (6370 s; the table ended about 4 minutes after it) and the faults,
which run once the table has ended (862 s, the longest their rerun of the power bench, 755 s). Against the CI of
90c2e69 on the 2.0 GHz machine (1230 CPU-minutes, with development runs beside it), the sum here is 0.74 of it:
the ramps 0.75, the sines 0.67, the model 0.72, the wake runs about the same (104 against 101).

## Clean-clone CI of 90c2e69 (2026-12-25)

`bash .ci/run` in a new clone of 90c2e69 (the circuit and benches of a6c95c1; documents, comments and the pending
list's reasons changed since) with an empty HOME, on a machine like that of the CI of a6c95c1 below (8 cores at
2.0 GHz; the flow took 153 s), with the development runs of the next section beside it for most of its
first three hours (up to eight more simulations at a time). It began at 04:57 and ended at 08:34: 217 minutes. Exit 0.

- Build 177 s, tests 10 s, the whole sign-off 12567 s: the specification's table SIGNOFF OPEN, 25 of 28 spec items
  passed (11420 s), the three failures the pending rows `dnl`, `hold_loose_wrong` and `hold_loose_read_margin`;
  every planted fault caught (faults check PASS, 3 of 3, 1145 s). Stage 1's sign-off: SIGNOFF PASS (29 s).
- Every figure of the datasheet equals that of the CI of a6c95c1: `make datasheet` from this run's folders, in the
  clone brought to 3921ccd (documents and the pending list's reasons only), changed only the run's name and the
  open items (`doc/datasheet.md` is that output).
- Monitored CPU: 1230 minutes (ramp 490, 118 to 131 a corner; model 248, sine 157, wake 101, cmp 78, hold 57,
  hold_loose 41, power 33, power_blocks 17, pd 6). The runs beside it inflate the wall times, and likely the CPU
  times, against the CI of a6c95c1.

## trtol 7 and held decisions on the strobed circuit (design review RV9 and RV10; 2026-12-25)

A study and a candidate fix on a branch; main's circuit and its converter decks (Gear at trtol 1) are unchanged.
Development runs on this machine while the clean-clone CI of 90c2e69 ran beside them: each a plain
`ngspice -b` on a copy of the deck that `signoff sim` wrote, or `signoff sim` itself where named (folders under
/tmp, not kept).

**Short sine records.** The sine deck at tt run to 110 us (the wake-up and the first 16 samples of the record,
from 30.5 us), and the same deck with `xtrtol=7` (or the floor named) added to its option line and nothing else
changed; the codes read at each CLK rising edge of two runs compared, and Q1 to Q6 every 0.25 us.

| cells of the deck | setting | CPU | record codes (of 16) that differ from trtol 1 on the same cells | first decision that differs |
|---|---|---|---|---|
| as built (90c2e69) | trtol 1 (signed off) | 13.8 min | | |
| as built | `xtrtol=7` | 6.5 min | 3: 34.5 us (34 / 31), 38.5 us (26 / 32), 42.5 us (40 / 39) | stage 1 decides 0 for x = +34 mV; before the record, stage 3 decided 1 for an input of -0.278 V |
| as built | trtol 1, `chgtol=1e-16` | 37.5 min | none (nor in the wake-up before the record) | |
| as built | `xtrtol=7 chgtol=1e-16` | 20.6 min | 14 | |
| V1: a 4.4 x 4.4 um MIM (about 42 fF) from each StrongARM output (OUTA, OUTB) of the later comparators to VSS | trtol 1 | 15.5 min | none against the circuit as built | |
| V1 | `xtrtol=7` | 7.5 min | 2: 66.5 us (54 / 31), 86.5 us (2 / 32) | stage 1 decides 0 for x = +0.36 V (its residue saturates at -1.21 V) |
| V2: a 3.1 x 3.1 um MIM (about 22 fF) from each of OUTA, OUTB, X1 and X2 of the later comparators | `xtrtol=7` | 7.6 min | 1: 34.5 us (34 / 31), against V2 at trtol 1 | stage 1 decides 0 for x = +34 mV |
| V3: V1, and 42 fF MIMs on stage 1's comparator OUTA, OUTB, Q and QB (added to its extracted netlist) | `xtrtol=7` | 7.3 min | 1: 30.5 us (33 / 31), against V3 at trtol 1 (whose codes are V1's) | stage 1 decides 0 for x = +16 mV |
| V4: V3, and a 3.1 x 3.1 um MIM (about 22 fF) on each of X1 and X2 of stage 1's comparator (run after the CI had ended) | trtol 1 | 10.7 min | none against the circuit as built | |
| V4 | `xtrtol=7` | 4.7 min | none | |

So the signed-off setting's codes on this record are those of a floor a hundred times tighter, at 2.7 times the
cost; at trtol 7 the later comparators decide wrong on the circuit as built, and stage 1's comparator on every
variant tried, within a few LSB of its threshold and once far from it. Stage 1's comparator decides on its replica
hold (about 206 fF a side, floating from PHSE's fall). At the wrong decision of 34.5 us (the deck as built run to
36 us under both settings, the held copy and the comparator's nodes saved) the held copy and the preamplifier
agree: HP - HN is +30.13 mV at trtol 1 and +30.40 mV at trtol 7 as PHA rises (34.58 us), the second preamplifier
stage's output +0.158 V and +0.083 V, both the right way; at trtol 1 the StrongARM then takes OUTA low (Q1 = 1),
at trtol 7 it has taken OUTB low by 34.58 us, with PHA still rising (Q1 = 0). So the wrong bit is made in the
StrongARM's regeneration from an input of some 80 mV, not in the hold. With capacitors on X1 and X2 of stage 1's
StrongARM as well (V4), trtol 7 gave trtol 1's codes on this short record, at 2.3 times less CPU. The whole sine on V4 at
trtol 7 (each corner's deck as `signoff sim` wrote it, V4's cells, eight runs at a time on the otherwise idle
machine), against the trtol-1 records of the CI of 90c2e69 (the circuit as built):

| corner | CPU, trtol 7 | SNDR, trtol 7 | SNDR, trtol 1 (CI) | codes of 64 that differ |
|---|---|---|---|---|
| tt | 16.3 min | 36.791 dB | 36.791 dB | none |
| ss_cold | 18.5 min | 22.862 dB | 37.524 dB | 2 (61 / 62, 59 / 47) |
| ss_hot | 16.4 min | 19.685 dB | 37.684 dB | 1 (49 / 31) |
| ff_hot | 16.2 min | 6.908 dB | 36.683 dB | 12, most of them read 31 or 32 |

V4's own sines at trtol 1 (the same runs at trtol 1, 32.9 to 36.4 CPU-min) give the as-built codes at all four
corners, 64 of 64 each. So the capacitors change no code at trtol 1, and V4 does not cure trtol 7 away from tt. With the tighter floor, trtol 7
was slower than trtol 1 and wrong almost everywhere (not analysed). No setting is admitted.

**The hold bench at trtol 7** (`benches/hold.sp` with `.option trtol=7` in place of trtol 1, Gear, as a bench of a
scratch copy of the tree; `signoff sim ... --corner ff_hot --samples 30`, the sign-off's samples 1 to 30):

| cells | wrong bits at the read | held bits that moved | least read margin under 1 us |
|---|---|---|---|
| as built | 21, in 12 of 28 samples (in 2 more a measure found no crossing) | 0 | 26 of 28 samples |
| V1 | 0 | 0 | 28 of 30: always the first counted decision of the two comparators on STB2, whose Q had not crossed in that strobe (Q already held that decision's value, so the first strobe after EN had not written its own; not looked at further) |
| V2 | 0 | 0 | 17 of 30 |

**V1 on the sign-off's hold rows** (`signoff sim signoff/laufold.toml hold --corner C --samples 30 -j 2` and the
same for hold_loose, in a worktree of branch `rv9-x7`, whose one commit on 90c2e69 adds COA and COB to
`xschem/comparator.sch`; the schematic's netlist equals the hand-edited one of the runs above):

| bench (integration) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| hold (Gear, trtol 1): changes / wrong / least read margin | 0 / 0 / 1.9955 us | 0 / 0 / 1.9931 us | 0 / 0 / 1.9935 us | 0 / 0 / 1.9967 us |
| hold_loose (trapezoidal rule, trtol 1) | 0 / 0 / 1.9955 us | 0 / 0 / 1.9931 us | 0 / 0 / 1.9935 us | 0 / 0 / 1.9967 us |

On the circuit as built, hold_loose at ff_hot misses on samples 6, 18, 20, 26 and 29 (pending rows
`hold_loose_read_margin` and `hold_loose_wrong`); with V1 none does. The capacitors slow the decision: Q crosses
half the supply 1.28 to 3.03 ns after the strobe's half-supply point at ss_cold with V1 and 0.71 to 2.45 ns as
built (480 decisions each, the hold bench at ss_cold; the strobe lasts at least 16.4 ns there, 10.5 ns at ff_hot,
where V1's Q crosses at 0.61 to 1.22 ns). The branch is not merged: the converter's ramps and sines, the cmp bench
(whose later comparator offsets the capacitors may move) and the power benches have not run on it.

## Clean-clone CI of a6c95c1 (2026-12-24 to 25)

`bash .ci/run` in a new clone of a6c95c1 (the circuit of 365547a; bench time-outs raised to stop hung runs only:
ramp 240 min, sine 120, power and power_blocks 60) with an empty HOME, on the same slower machine as the section
below, nothing else running beside it. It began at 23:52 and ended at 02:40: 168 minutes, over CI's 120. Exit 0.

- Build 173 s, tests 11 s (60 passed), the specification's sign-off 9862 s: SIGNOFF OPEN, 25 of 28 spec items
  passed, the three failures the pending rows `dnl` (0.5937 / 0.5939 / 0.6021 / 0.6262 LSB, sample 5),
  `hold_loose_wrong` (1, ff_hot sample 26) and `hold_loose_read_margin` (-2.00294 us, ff_hot sample 26; 5 of 30
  samples outside). Every planted fault caught (faults check PASS, 3 of 3, 1210 s). Stage 1's sign-off: SIGNOFF
  PASS (27 s). `make datasheet` wrote its copy (6 s).
- The ramps ended this time: missing codes 0 and falls 0 at every corner, ramp DNL 0.2185 LSB (0.2218 at
  ss_hot), 6835 to 7644 s of wall time a corner. The sines: 36.791 / 37.524 / 37.684 / 36.683 dB (tt, ss_cold,
  ss_hot, ff_hot), 2136 to 2444 s a corner. Every other figure equals the one in the section below and in the
  README's table: the hold rows 0, 0 and 1.99373 us at the least over 120 runs each (Gear), and hold_loose's.
- Monitored CPU: 1188 minutes (ramp 465, model 232, sine 142, wake 108, cmp 81, hold 58.5, hold_loose 41, power
  35, power_blocks 16.5, pd 7).
- `doc/datasheet.md` and its plots were made from this run's folders (`make datasheet` in the clone).

## Clean-clone CI of 365547a on a slower machine (2026-12-24)

`bash .ci/run` in a new clone of 365547a with an empty HOME, on a machine of 8 cores where each run took about
twice its time in the CI of f51770e (the model bench 247 CPU-minutes against 109, wake 90.5 against 47, cmp 71.8
against 40; nothing else ran beside it). The landing CI of the same commit, on the CI's own machine, passed in
4509 s.

- Build 204 s, tests 12 s (60 passed), the specification's sign-off 9677 s: SIGNOFF FAIL. Stage 1's sign-off:
  SIGNOFF PASS (32 s). Every planted fault caught (faults check PASS, 1223 s).
- The sign-off's errors are time-outs: the four ramps had reached 652.5 us of their 1066 us, at tt, after 88
  minutes (about 7 us a minute, so some 145 minutes a ramp) when the bench's 110-minute time-out stopped them, and
  the sines at tt and ss_cold reached their 50-minute time-out. `make datasheet` then failed, as the ramps left no
  records.
- Its failures are the pending rows: `dnl` (tt 0.5937, ss_cold 0.5939, ss_hot 0.6021, ff_hot 0.6262 LSB, sample 5),
  `hold_loose_wrong` (1, ff_hot sample 26) and `hold_loose_read_margin` (-2.003 us, ff_hot).
- Every figure it gave equals, to the README's rounding, the one in the README's results table (from the CI of
  f51770e; for the hold rows, from the development runs above): the sines at ss_hot
  37.684 dB and ff_hot 36.683 dB; the model's SNDR 36.567 dB at the least; OTA gain, phase margins, bias start-up,
  comparator offsets, wake-up (19 to 22 us), powered-down current (ff_hot 344.3 nA, tt 50.92 nA), active power
  37.24 uW, the model's agreement, the logic and the flow; the hold bench (Gear) 0, 0 and 1.9937 us at the least
  at the four corners, and hold_loose's; stage 1's loop 86.9 to 90.8 deg.
- Monitored CPU (`scripts/bench_times.py --cpu` in its log): 1163 minutes in all, of which ramp 425 and sine 180
  (runs stopped at their time-outs), model 247, wake 90.5, cmp 71.8, hold 50.0, hold_loose 38.4, power 31.6,
  power_blocks 19.3, pd 6.1, the rest under 2.

## `.option xtrtol=7` on the current circuit (2026-12-24)

The converter decks run Gear at trtol 1, which their XSPICE devices set; `.option xtrtol=7` gives back ngspice's
default of 7. It was refused on earlier circuits (design failures, items 17 and 22; README, simulation cost), all
of them before the strobed later comparators. It was tried again on this circuit, for design review RV9: the
sine decks of the CI above (each corner's `run.sp` as signoff wrote it, commit 365547a) rerun by plain
`ngspice -b` in folders of their own, with `xtrtol=7` added to the option line alone, eight runs at a time on
this machine.

| corner | run time, xtrtol 7 (wall, CPU) | run time, trtol 1 (wall, CPU) | SNDR, xtrtol 7 | SNDR, trtol 1 | codes of 64 that differ |
|---|---|---|---|---|---|
| tt | 953 s, 945 s | 2311 s, 2172 s | 15.486 dB | 36.791 dB | 16, by up to 26 codes |
| ss_cold | 946 s, 938 s | 2444 s, 2299 s | 20.361 dB | 37.524 dB | 4, by up to 16 codes |
| ss_hot | 923 s, 914 s | 2862 s, 2658 s | 7.820 dB | 37.684 dB | 10, by up to 29 codes |
| ff_hot | 929 s, 919 s | 2780 s, 2575 s | 1.733 dB | 36.683 dB | 35, by up to 35 codes |

The trtol 1 figures at ss_hot and ff_hot are those of the CI above; at tt and ss_cold, where that CI's sines
stopped at their time-out, those of the CI of a6c95c1 (its section above), whose records at ss_hot and ff_hot have the
same codes as the CI above. About three times faster, and the codes are wrong at every corner (many of the wrong
ones are 31 or 32, mid-scale; not analysed further). The setting stays out. A ramp at tt under each setting was
stopped once the sines had decided it.

## Held decisions and the converter's integration (design review RV10)

The later comparators latch in a strobe from the clock generator over the early lead and hold the bit on their
SR latch, whose nodes carry 42 fF each (design failures, items 40 and 41). Development runs, this machine,
2026-12-24, each by `signoff sim` with signoff's start-up file unless named:

- **Strobes** (`signoff sim ... noc --corner C`, the four corners, commit f51770e): each strobe rises 0.7 to 1.6 ns
  after its early phase falls and lasts 11.1 to 17.2 ns; it ends 57 to 97 ns before the other phase's early copy
  rises; 8 strobe pulses in four periods, none as a phase starts; both low while parked; non-overlap 57.6 to
  98.6 ns and early lead 11.1 to 15.9 ns at their least; static current 0.11 to 0.26 nA.
- **Hold bench, 30 mismatch samples at each corner** (`signoff sim ... hold --samples 30 --seed 1 -j 1` and the
  same for hold_loose, the tree of commit 9f69875; 16 decisions a sample):

  | bench (integration) | tt | ss_cold | ss_hot | ff_hot |
  |---|---|---|---|---|
  | hold (Gear, trtol 1, as the converter decks): changes / wrong / least read margin | 0 / 0 / 1.996 us | 0 / 0 / 1.994 us | 0 / 0 / 1.994 us | 0 / 0 / 1.997 us |
  | hold_loose (trapezoidal rule, trtol 1) | 0 / 0 / 1.996 us | 0 / 0 / 1.994 us | 0 / 0 / 1.994 us | 0 / 0 / -2.003 us in 2 samples (10012, 10019), 1.997 us in the others |

  The sign-off's own samples (1 to 30, the default seed; `signoff sim ... hold_loose --samples 30 -j 5`, the tree
  of 6e20061 with the rows at four corners): hold_loose met at tt, ss_cold and ss_hot; at ff_hot 5 samples read a
  decision that did not move Q (6, 18, 20, 26, 29; read margin -2.0 us), one of them (26) also a wrong bit; no
  held bit moved outside a strobe. The hold bench (Gear) on the same samples met at every corner: 0 changes, 0
  wrong, read margin at least 1.994 us (`signoff sim ... hold --samples 30 -j 6`, same tree). No held bit moved while its strobe was low in the 240 sample runs above. Under the trapezoidal rule, in two samples at
  ff_hot, a StrongARM took the other state within its strobe, 9 ns after a right first decision (sample 10012,
  in one 0.58 ns step; 10019 not analysed): pending as `hold_loose_read_margin`.
- **The converter on the strobed comparators** (`signoff sim signoff/laufold.toml ramp --corner C` and `sine`,
  the tree of commit 5b65ff1, whose converter decks and circuits are those of the CI below; 2026-12-24, up to 18
  runs sharing 8 cores): the ramp at every corner gives all 64 codes and no fall: tt, ss_cold, ss_hot and ff_hot
  0 missing, 0 non-monotonic, ramp DNL 0.22, 0.22, 0.22 and 0.22 LSB, INL 0.22, 0.22, 0.31 and 0.22 LSB; at
  ss_cold, where the earlier circuit fell 3 times (code 8 among 0s at the over-range end, 22 to 21, 30 to 29),
  the codes rise from 0 to 63 with no fall, the over-range ends included. Each ramp took 3,830 to
  about 4,400 CPU-seconds (the earlier circuit: 2,955 to 3,182 s of wall time, one run a core): the strobes add
  two edges a half period. The machine was loaded well past its cores, so after 99 minutes the four ramps'
  signoff processes were paused, that the bench's 110-minute time-out would not stop them; ngspice ran on, and
  each record's post (`scripts/measure.py ramp ... --expect 256`, the bench's own command) was run by hand. The
  sine: ss_cold 37.52 dB, ff_hot 36.68 dB (the earlier circuit: 37.54 and 36.68); the first sine runs at the
  four corners, started beside 17 other runs, reached the bench's 50-minute time-out unfinished, and tt and
  ss_hot were not rerun before the CI. A first model bench at tt likewise reached its 20-minute time-out in the
  agreement check under that load (its fit had ended in 8 minutes); the time-out is now 30 minutes.
- **Integration settings on the hold bench** (plain ngspice on signoff's deck of the nominal run at ss_cold,
  without signoff's start-up file; the strobe over the early lead; 16 decisions; the held node's load set by the
  bench's capacitor on Q and QB, before CQ and CQB were drawn in the comparator):

  | setting | held node 5 fF | 20 fF | 40 fF |
  |---|---|---|---|
  | trapezoidal, trtol 7 | measures that found no decision | 0 | a decision that did not move Q |
  | Gear, trtol 7 | 4 changes while the strobe was low | 2 | 0 |
  | trapezoidal, trtol 1 | 0 | 0 | 0 |
  | Gear, trtol 1 (the converter decks) | 0 | 0 | 0 |

  Cost of a floor of chgtol 1e-16 (plain ngspice, the ss_cold ramp deck run to 62 us, five runs at once): Gear
  188 s; Gear with chgtol 1e-16 381 s; trapezoidal with it 286 s, with reltol 3e-3 as well 191 s; trapezoidal with
  chgtol 1e-15 217 s. The whole sine, trapezoidal with chgtol 1e-16, had not ended at any corner after 52
  CPU-minutes (runs stopped; Gear at the default takes 15 to 17).
- **Note on reruns**: signoff runs ngspice with a start-up file (`set ngbehavior=hsa`, `set ng_nomodcheck`, ...;
  the folder named by SPICE_USERINIT_DIR). A run folder's `run.sp` rerun without it gives other figures (for
  hold_loose sample 10012 at ff_hot, a read margin of 1.997 us for -2.003 us); with it, the same figures. The
  settings table above was made without it.

## Earlier circuit: the sign-off of c0eecf5 and the runs before it

Everything in this part ran on the circuit before the strobed later comparators (the later comparators' latch
then took LAT from the inverted early sample phase and stayed in evaluation for the whole amplify phase) and
before the converter decks' charge floor (Gear at ngspice's default chgtol), with the undrawn stages' wire loads
at 9 fF and 20 fF. Its figures are history: the README's table gives the current ones.

### Results of the sign-off of c0eecf5

Each row of the specification with its limit and the figure at each corner, from the development sign-off
of commit c0eecf5 (`signoff run signoff/laufold.toml` beside `signoff run signoff/stage1.toml`, this machine,
2026-12-23, 75 min on 8 cores, the last 15 of them shared with other runs), in which every converter row
simulates stage 1's extracted netlist (capacitance only) with every other block on its schematic, and the
model's rows fit the model to block simulations with the same extracted stage 1. signoff's netlist column says
"schematic" for these runs, as most of their cells are schematics; each run's cells file shows the extracted
stage 1. That run's spec check was OPEN on the one row below; its verdict was SIGNOFF FAIL because one planted
fault gave an error, not a failure, at one corner (section "Planted faults"), mended after it. Every
transistor figure equals that of the clean-clone sign-off of da043b1 (2026-12-23), and every model figure that
of the model bench's run of 1e1fa7c (below). The clean-clone CI of 6ff2249 (`bash .ci/run` with an empty
HOME, 2026-12-23, 79 min on 8 cores, the sign-off itself 4610 s) wrote a values file equal to that of the
development sign-off, byte for byte, and ended SIGNOFF OPEN on the same one row (stage 1's sign-off SIGNOFF
PASS), with all four planted faults caught. Rows not met are on `signoff/pending` with their reason.

| row | limit | tt | ss_cold | ss_hot | ff_hot | status |
|---|---|---|---|---|---|---|
| ramp missing codes (and at tt alone) | 0 | 0 | 0 | 0 | 0 | met |
| ramp non-monotonic steps (and at tt alone) | 0 | 0 | 3 | 0 | 0 | unmet at ss_cold after three attempts: pending |
| ramp DNL, INL (LSB; no row, from the same runs) | - | 0.22, 0.22 | 0.30, 0.53 | 0.22, 0.31 | 0.22, 0.22 | - |
| near-Nyquist sine SNDR, transistors | >= 34 dB | 36.79 | 37.54 | 37.68 | 36.68 | met |
| DNL (model), worst of 10 mismatch samples | <= 0.5 LSB | 0.439 | 0.479 | 0.463 | 0.390 | met |
| SNDR (model), worst of 10 mismatch samples | >= 34 dB (36 stretch) | 36.70 | 36.74 | 36.72 | 36.67 | met, stretch met |
| model's stage-1 residue gain against the transistors | <= 0.5 % | 0.072 | 0.058 | 0.074 | 0.087 | met |
| model's thresholds against the transistors | <= 0.25 LSB | 0.0625 | 0.0625 | 0.0625 | 0.0625 | met (the check's resolution) |
| OTA DC gain, lowest of the loads | >= 55 dB | 67.5 | 66.2 | 65.8 | 68.0 | met |
| OTA phase margin, lowest of the loads | >= 60 deg | 85.1 | 83.9 | 85.1 | 85.1 | met |
| stage 1's loop on its extracted netlist (`signoff/stage1.toml`, same run) | >= 60 deg | 87.4 | 90.8 | 89.3 | 86.9 | met |
| OTA common-mode phase margin | >= 60 deg | 87.6 | 87.9 | 88.0 | 87.5 | met |
| bias start-up to 0.5 % | <= 3 us | 2.06 | 2.26 | 2.22 | 1.87 | met |
| comparator offset sigma, stage 1 (30 samples) | <= 4 mV | 1.36 | 1.28 | 1.28 | 1.89 | met |
| comparator offset sigma, later (30 samples) | <= 6 mV | 1.98 | 2.03 | 2.03 | 1.94 | met |
| wake-up to 1 LSB, worst of the six cases | <= 24 us | 22 | 22 | 22 | 22 | met (19 to 22 us over the cases at each corner) |
| powered-down current, the flow's final netlist | <= 1000 nA at ff_hot (200 nA stretch at tt) | 50.4 (stretch) | | | 253 | met, stretch met |
| active power, tt, the flow's final netlist | <= 70 uW | 37.2 | | | | met (the bench is good to about +-2 uW: its 0.1 us steps make the supply current ring) |
| sequencer bench failures, RTL, Yosys gate netlist, flow's final netlist | 0 | 0, 0 and 0 | | | | met |
| sequencer flow setup and hold slack (slow and fast corners), DRC | >= 0 ns, >= 0 ns, 0 | 99.18, 0.134, 0 | | | | met |

### Mismatch ramps

Mismatch ramps: `make mc SEED=1` (the ramp with mismatch draws 10001 and 10002 beside the nominal run at
each corner), run from a clean checkout of 00983e6 with the mc target of 0e88e0b, 2026-12-23, six runs at a
time on 8 cores, 38 to 44 min a corner. Each cell gives missing codes / non-monotonic steps / ramp DNL (LSB):

| draw | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| nominal | 0 / 0 / 0.22 | 0 / 3 / 0.30 | 0 / 0 / 0.22 | 0 / 0 / 0.22 |
| 10001 | 0 / 0 / 0.29 | 0 / 5 / 0.48 | 0 / 1 / 0.29 | 0 / 1 / 0.48 |
| 10002 | 0 / 1 / 0.48 | 0 / 2 / 0.48 | 0 / 1 / 0.48 | 0 / 0 / 0.48 |

No draw misses a code and every ramp DNL is under 0.5 LSB, but six of the eight draws fall somewhere: spikes
of 1 to 3 codes at code transitions (design failures, item 24). The nominal runs give the sign-off's figures
exactly. The rows judge the nominal run alone, so these falls fail no row, and they are listed here as misses
of the design.

`make mc SEED=2` (draws 20001 and 20002), run from a clean checkout of acdeaf2, 2026-12-23, all twelve runs at
once on 8 cores; nine had finished when this was written, the other three (tt 20002, ff_hot 20001, the
ss_cold nominal) had not, and have no figure here:

| draw | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| nominal | 0 / 0 / 0.22 | not finished | 0 / 0 / 0.22 | 0 / 0 / 0.22 |
| 20001 | 0 / 0 / 0.22 | 0 / 6 / 0.56 | 0 / 0 / 0.22 | not finished |
| 20002 | not finished | 0 / 4 / 0.29 | 0 / 0 / 0.29 | 0 / 0 / 0.29 |

No code is missing; ss_cold's two draws fall 6 and 4 times, spikes of 1 to 8 codes, and draw 20001's ramp
DNL, 0.56 LSB, is over the 0.5 LSB that the model's DNL row judges (a row of the model, not of this ramp).

`make mc SEED=3` at tt and ss_cold (draws 30001 and 30002; `signoff sim signoff/laufold.toml ramp --corner C
--samples 2 --seed 3 -j 3`, the two corners at once, commit c0eecf5, 2026-12-23, 67 to 73 min a run while
up to ten runs shared 8 cores); ss_hot and ff_hot were not run (the session's time went to the sign-off and
design review DR4's model runs): pending.

| draw | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| nominal | 0 / 0 / 0.22 | 0 / 3 / 0.30 | not run | not run |
| 30001 | 0 / 0 / 0.22 | 0 / 4 / 0.30 | not run | not run |
| 30002 | 0 / 0 / 0.29 | 0 / 0 / 0.29 | not run | not run |

No code is missing and every ramp DNL is under 0.5 LSB; ss_cold's nominal run falls the 3 times of the
sign-off, and its draw 30001 4 times, each at a code transition: spikes of 7 codes (10 among 3s and 4s) and 5
codes (40 among 35s and 36s), and two falls of 1 LSB (34 to 33, 41 to 40). Over the three seeds 18 draws have
run (8 of seed 1, 6 of seed 2, 4 of seed 3) and 9 of them fall somewhere (design failures, item 24).

### Block figures

Block figures with no row of their own (plan targets; from `signoff sim ... BENCH --corner C` at the four
corners, 2026-12-22, the Laufold crossings record, and where named the sign-off of ae481b4): `noc_clkgen` non-overlap 58 to 99 ns, early lead 11 to
16 ns; `tgate_in1` sampling time constant 0.5 to 1.9 ns, in-loop switches at most 47.5 kohm; `ota_fc` 1.75 uA
without its 0.5 uA bias, swing +-0.3 V at every corner; `bias_cgm` 0.40 to 0.65 uA into each OTA and 0.20 to
0.33 uA into each comparator, BIAS_OK 0.05 to 0.11 us after PD falls, 0.06 to 3.8 nA powered down;
`comparator_s1` 1.6 to 2.7 uA (mean of 30 samples at each corner), decision 0.6 to 2.4 ns after the amplify
phase starts, a slewing input's error against the sampled charge at most 1.63 mV (ss_cold, sample 22; the
plan's bound is 4 mV) over the 120 cmp runs of the sign-off of ae481b4, in 0.25 mV search steps (1.72 mV in
62.5 uV steps in the clean-clone run of 69327e1), and 0.125 to 0.625 mV at the crossings; later comparators hold their decisions through an input reversal 67 ns after
each decision (`signoff sim ... hold`, tt and ss_cold, 2026-12-23, and the crossings); the drawn stage 1
31,483 um2 with 1,845 fF of extracted wiring.

### The core's real-number model

`model/laufold_model.sv` models the five stages and the sixth comparator as the sequencer sees them: at each
stage's sampling instant it takes the sign against the comparator's threshold (stage 1's comparator sees the
input `lag1` earlier), adds kT/C noise from a seeded generator, and forms the residue with a gain and an
effective reference on each side and the unsettled fraction of the amplify phase; its header gives the
equations. Its parameters come from a text file (`model/ideal.params`: the ideal converter, typed, not
fitted). `model/tb_model.sv` runs it inside the sequencer's RTL in four modes (ramp, sine, residue,
threshold); `make model-check` (`MODEL_PARAMS=FILE`) runs all four through `model/run_model.py` and prints
the figures; `make logic` runs the sequencer's bench on the model. Figures of `make model-check`, 2026-12-23,
0.9 s for the four runs together (the ramp 0.34 s, the sine 0.06 s):

| parameter file | ramp, 8192 samples: missing, non-monotonic, DNL, INL (LSB) | DNL codes 31, 32 | sine 1024 samples, 511 periods, 0.472 V: SNDR | stage 1's residue slope / 2, each side | thresholds found, largest error |
|---|---|---|---|---|---|
| `model/ideal.params` | 0, 0, 0.0076, 0.0058 | -0.0005, -0.0005 | 37.18 dB | 1.000000, 1.000000 | 0.48 uV |
| `model/tests/gp098_thr8m.params` (gp_1 = 0.98, thr_1 = 8 mV) | 0, 0, 0.82, 0.47 | +0.504, -0.822 | 36.32 dB | 0.980000, 1.000000 | 0.48 uV |

The ideal sine's codes are those of an ideal 6-bit quantiser of the same samples, whose SNDR at 0.472 V peak
is 37.18 dB (6.02 x 6 + 1.76 - 0.5 = 37.38 dB holds for a white quantisation error). With gp_1 = 0.98 and
thr_1 = 8 mV, code 31 ends at 8 mV (+0.51 LSB) and code 32 at 10.84 mV, where stage 1's residue
0.98 (2x - 0.5) reaches -0.5 V + 2 LSB, so it is 0.18 LSB wide: a gain error of stage 1 moves the positive
half's transitions about x = 0.25 V, by 0.15 LSB at the fold for each percent.

**The fit and the `model` bench.** `model/fit.py` takes every parameter from block simulations of the
corner and mismatch sample at hand, through signoff's `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` (stage 1's
extracted netlist, every other block's schematic): the five stages side by side on their own DC inputs,
clocked as in the converter (`model/decks/stages.sp`: each stage's gain and effective reference on each side
from two inputs a side, +-0.12 and +-0.38 V, its unsettled fraction from three readings 400 ns apart, the
decision time, BIAS_OK's delay); the cmp bench's own deck (stage 1's threshold behind its sampler copy and
replica hold, and its slewing case, which gives the lag of its decision against the sampled charge); the
five later comparators' thresholds by binary search (`later_cmp.sp`); kT/C noise from `.noise` of each
sampling network (`sampler_noise.sp`, an estimate). No parameter is typed in. `model/model_bench.py`, the
`model` bench, runs the fit, then the model on the fitted file: a ramp of 8192 samples (`dnl_lsb`, and the
middle codes' DNL), a coherent sine of 1024 samples, 511 periods, 0.472 V (`sndr_db`), and the sine bench's own
record of 64 samples (`sine_record_sndr_db`, beside the transistors' `sine_sndr`). At each corner's nominal run
it also measures the model against a fresh transistor run on inputs outside the fit (design review SR1):
stage 1's residue gain on each side between +-0.2 and +-0.45 V from the model's outputs and from the
transistors (`gain_err_pct`), and each comparator's threshold found from the model's outputs, around which
the fresh run puts each comparator's input at +-1/16, 1/8 and 1/4 LSB (the sixth comparator through stage 5
at +-1/16 and 1/8): the smallest step decided right on both sides bounds the difference (`thr_err_lsb`, an
upper bound with a resolution of 1/16 LSB; 99 where no step brackets it). `make model` runs the nominal run at
each corner and writes `model/fit/CORNER.json` (generated; the parameters and the figures).

Figures of the model bench at every corner, its nominal run and 10 mismatch samples each (`signoff sim
signoff/laufold.toml model -j 7`, commit 1e1fa7c, 2026-12-23, 17 min on 8 cores; `model/fit/CORNER.json` holds
the nominal fits, written by `model/save_fit.py` from that run). Every row is met at every corner:

| corner | DNL (LSB), nominal; 10 samples | codes 31, 32 (nominal) | SNDR (dB), nominal; 10 samples | sine bench's record: model; transistors | gain error (%) | threshold error (LSB) | wall time (s), nominal; samples |
|---|---|---|---|---|---|---|---|
| tt | 0.140; 0.125 to 0.439 | -0.035, -0.140 | 37.09; 36.70 to 37.37 | 36.79; 36.79 | 0.072 | <= 0.0625 | 298; 104 to 130 |
| ss_cold | 0.132; 0.092 to 0.479 | -0.035, -0.132 | 37.08; 36.74 to 37.35 | 36.72; 37.54 | 0.058 | <= 0.0625 | 342; 112 to 132 |
| ss_hot | 0.132; 0.101 to 0.463 | -0.035, -0.132 | 37.08; 36.72 to 37.33 | 36.71; 37.68 | 0.074 | <= 0.0625 | 270; 114 to 125 |
| ff_hot | 0.164; 0.112 to 0.390 | -0.002, -0.164 | 37.13; 36.67 to 37.40 | 36.79; 36.68 | 0.087 | <= 0.0625 | 302; 117 to 135 |

No missing code in any of the 44 model ramps. The one figure on which model and transistors meet, the sine
bench's own 64-sample record, agrees to within 0.11 dB at tt and ff_hot; at ss_cold and ss_hot the model gives
0.8 and 1.0 dB less than the transistors (the transistor figures are the sign-off's of da043b1, the README's
table above), which is not explained yet: a 64-sample record's SNDR moves by tenths of a dB when a code or two
change by 1 LSB, and the model's record differs from the transistors' in such codes. Every threshold error is
at the check's resolution, 1/16 LSB. The largest DNL, 0.479 LSB (ss_cold, sample 9), is within 5 % of the
limit: the mid-code spread of design review DR4 below is what tells whether a wider set of draws holds.
The model bench's budget, 3 min a run, holds for the mismatch samples (104 to 135 s) but not for the nominal
runs (270 to 342 s), whose agreement check runs the stages deck twice more on transistors.

**Design review DR4: the middle codes over 100 further draws.** `signoff sim signoff/laufold.toml model
--corner tt --samples 100 --seed 1 -j 7` (`make model SEEDS=100`; draws 10001 to 10100, none of them among the
sign-off's samples 1 to 10; commit 6ff2249, 2026-12-23, 30 min on 8 cores, 188 min of CPU; a first start of the same command
at -j 2 was stopped after 39 draws, whose figures the second run repeated exactly):

| figure, 100 draws at tt | value |
|---|---|
| DNL of code 31: mean, sigma | -0.038 LSB, 0.290 LSB |
| DNL of code 32: mean, sigma | -0.147 LSB, 0.238 LSB |
| largest \|DNL\| over 0.5 LSB | 13 of 100 draws, every one at code 31 or 32; worst 1.049 LSB (draw 10082) |
| SNDR (model), least | 36.30 dB (draw 10040), every draw over 36 dB |
| missing codes | none |

So the DNL row, met on the sign-off's 10 draws at each corner, does not hold for every draw: about one die in
eight would miss 0.5 LSB at the middle codes. The plan budgeted the mid-code offset at sigma 2.0 mV
(0.128 LSB); the model says 0.29 LSB. Over the 100 fits, the DNL of codes 31 and 32 follows stage 1's effective
references (vp_1 and vn_1, which move together: an offset of the residue, sigma 6.7 mV; correlation 0.88 and
0.83) far more than stage 1's threshold (sigma 1.19 mV, correlation 0.40 and 0.42): a residue offset of d moves
the fold's two middle transitions by d/2 at the input. The stage-1 OTA's input offset, doubled by the
flip-around, is the likely source (not yet shown on transistors). Design failures, item 39; pending.

### Simulation time (design review RV7)

Budgets of the issues: the ramp at most 20 min a corner on one core, the model bench at most 3 min a run, CI at
most 45 min on 8 cores (so that a 2-core machine stays inside 120 min). None is met. Wall times in the
development sign-off of c0eecf5 (2026-12-23; each run on one core while up to seven others share the
machine; `scripts/bench_times.py` prints them, and CI's log has the same lines): ramp 49 to 53 min a corner
(2955 to 3182 s), sine 15 to 17 min a corner (926 to 1011 s), the model bench's 44 runs 90 to 151 s each for
the mismatch samples and 250 to 273 s for the nominal runs (whose agreement check runs the stages deck twice
more on transistors), the 24 wake runs 2805 s together, the 120 comparator runs 2334 s together, active power
545 s; the planted faults 32 min more; the whole run 75 min (the last 15 shared with other runs) and 501 min
of CPU, so a 2-core machine would need more than four hours. With the model bench and the faults added, CI is
now over its 45 min on 8 cores as well: the clean-clone CI of 6ff2249 took 79 min (build 105 s, tests 5 s,
sign-off 4610 s with the power_blocks run of 631 s beside it, datasheet 4 s; ramp 3383 to 3598 s a corner,
13999 s together). Earlier: the clean-clone sign-off of da043b1 (no model, no faults)
took 44 min and 308 min of CPU, with the ramp at 42 to 44 min a corner; that of ae481b4 48 min and 344 min of
CPU (its comparator runs 3293 s); the run of 6ec1513 75 min on the same machine while a few short development
runs shared it. What dominates, from a profiled 62 us run at tt (trapezoidal rule, `.option acct`, development
run): about 1,040 transistors in the core, device evaluation 75 % of the time, 4.8 Newton iterations a time
point, 28 % of the time points rejected, and 390 accepted points each 4 us period, 340 of them within 100 ns
of the two clock edges (the phase transitions, six decisions, the bit drivers and the switches). What changed
this issue: Gear, needed for the codes, costs about 1.4 times the trapezoidal rule; `.option xtrtol=7` (half
the run time) gives other codes under either rule and is not used (design failures, items 17, 21, 22); the
comparator bench's slewing search takes 12 runs, not 16.

Further attempts to win time back without changing a code (development runs, 2026-12-23: the decks of the
sign-off of 484bae5 rerun with one option line changed; the unchanged deck, rerun so, gave that sign-off's
codes exactly):
- 62 us at tt (wake-up and 8 conversions), five runs at a time: Gear as signed off 184 s, with `bypass=1` 132 s,
  `chgtol=1e-13` 113 s, `reltol=2e-3` 172 s, `xtrtol=2` 155 s.
- The whole sine with `bypass=1`: 1.36 times faster, but 2 codes at tt and 3 at ss_cold differ by 1 LSB (SNDR
  36.75 and 37.66 dB against 36.79 and 37.54). With `bypass=1 chgtol=1e-13`: 2.3 times faster, the same codes
  at tt, but at ss_cold 4 codes differ, one by 14 LSB (21.7 dB), and ss_hot falls to 22.8 dB. Neither keeps
  the record's codes, so neither is used.
- Where the time points fall (62 us at tt, Gear, every point written): 578 a 4 us period. Each clock edge brings
  three bursts of 50 to 90 points, each a few nanoseconds long: CLK, CLKG and the early phase (0 to 10 ns after
  CLK), the sampling phase's fall (18 ns) and the other phase's rise (78 ns); the rest of each half period takes
  about 35. So most of the time goes to the six phase transitions a period and the devices that switch at
  each; a circuit with fewer of either is the next thing to try (not tried yet).
- The comparator bench's decision runs take at most 5 ns a step (2 ns before): the same offsets to within one
  search step and a third less time (`benches/cmp.sp`'s header has the comparison).

### Planted faults

Each is a patch in `tests/faults/` that signoff applies to a copy of the project (its first lines say that it
is a deliberate test bug), then reruns the check named beside it, which must go from pass to fail. Figures of
the development sign-off of c0eecf5 (2026-12-23) unless named:

| fault | the slip | caught by | figure on the patched copy |
|---|---|---|---|
| `seq_stage3_early` | stage 3's bit taken from its first alignment register, not its second | row `logic_failures` (the sequencer's Icarus bench) | 53 failed checks on the RTL, 53 on the Yosys netlist, 63 on the flow's netlist |
| `stage_cmp_inputs_crossed` | the later stages' comparator inputs crossed | row `model_thresholds` (the model bench's agreement check) | thr_err_lsb 99 at tt, ss_cold and ff_hot; at ss_hot the sign-off's model bench stopped with an error (below) |
| `bias_rs_decimal` | the constant-gm resistor drawn 23.5 um long for 235 um | row `active_power` | 494.11 uW (limit 70) |
| `stage1_vref_labels` (`signoff/stage1.toml`) | VREFP and VREFN labels exchanged on their metal4 spines | LVS of the drawn stage 1 | nets wired differently in layout and schematic |

In that sign-off the second fault was not counted as caught: at ss_hot the fit on the patched copy found
stage 2's residue gain to be -5.2e6 (its inverted sign saturates the residue at both fit inputs), the model
refused that parameter file, and the bench exited with an error, which is not a failure of the row. The
model bench now tells the model's refusal of a fitted file from any other failure: it prints why, prints
`thr_err_lsb = 99` at a nominal run (no agreement shown: the model gives no threshold to compare) and no other
figure, so that signoff reports every other row of that run as giving no value
(`tests/test_model.py::test_bench_tells_a_refused_fit_from_a_failed_run`). On a patched copy at ss_hot
(`signoff sim signoff/laufold.toml model --corner ss_hot --samples 0`, 2026-12-23) row model_thresholds
then misses with 99 LSB and row model_gain gives no value.

### The sequencer's flow

`flow/run.sh OUT_DIR` runs the sequencer through the kit's stock OpenROAD flow (ORFS at `FLOW_HOME`, platform
sky130hd, `flow/config.mk`, constraints `flow/laufold_seq.sdc`) in OUT_DIR, from synthesis to the final GDS,
then the platform's KLayout DRC deck on that GDS (a copy run on one thread), then timing after routing
(`flow/sta.tcl`): one OpenROAD session at each of the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V)
corners, parasitics extracted afresh with the platform's OpenRCX rules, 5 % early and late derates, clocks
propagated. `flow/flow_report.py` then prints `setup_slack_ns`, `hold_slack_ns` (the worst of the two corners)
and `drc_violations` (detailed routing's plus the KLayout deck's), each corner's figures beside them; a missing
or unreadable report ends the run with an error and none of the three. The RTL is not changed for the flow:
its clock gate is read as the kit's `dlclkp_1` from a flow-only file (design failures, item 30); the clock
tree is built of `clkbuf_1` (item 32).

- `make flow` runs it into `build/flow/` (figures in `build/flow/figures.txt`); `make gates` runs it where its
  inputs changed and writes its final netlist (every placed cell: clock tree, port buffers, taps and fillers;
  ORFS places no decap cells on sky130hd) as the SPICE netlist of the pd and power benches
  (`build/gates/laufold_seq.spice`, `hd_cells.spice`); `make logic` runs the sequencer's Icarus bench on the
  RTL, the Yosys gate netlist (`flow/synth_gates.tcl`) and the flow's final netlist.
  The CI's build step, `make -s netlists gates cosim stage1`, from a clean clone of d63f955 (2026-12-23):
  96 s of wall time, 85 s of it the flow, with the same figures and a SPICE netlist equal to the one that the
  pd and power figures above were simulated on.
- `signoff sim signoff/laufold.toml flow` runs it afresh in the bench's own folder and judges the rows
  flow_setup_slack, flow_hold_slack and flow_drc. Its run of 2026-12-23 (this commit's flow): setup slack
  99.18 ns (slow corner), hold slack 0.134 ns (fast corner; 0.560 ns at slow), 0 violations (0 in detailed
  routing, 0 of the KLayout deck); 74 s of wall time on one core while other simulations shared the machine.
  The worst setup slack is that of PD and BIAS_OK to the registers' reset pins, bounded at 100 ns; CLK's
  own paths have 996 ns or more (the outputs' bound of a quarter period). The worst hold is between two registers of one
  clock leaf.
- The routed block: 53.9 um x 53.9 um, 21 flip-flops, the clock gate, 21 clock buffers, 17 port buffers,
  30 taps (`doc/plots/seq_layout.png`).

