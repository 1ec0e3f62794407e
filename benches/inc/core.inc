* The levels above the leaf cells (the leaves come from the sign-off tool's cell netlists).
.include ../../spice/fold_residue.spice
.include ../../spice/fold_s1_hold.spice
.include ../../spice/fold_stage1.spice
.include ../../spice/fold_stage.spice
.include ../../spice/laufold_core.spice
