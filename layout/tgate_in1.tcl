# tgate_in1: stage-1 input switch (and the comparator's replica RC switch). W = 1 um both devices, L = 0.35 um.
source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] tgate.tcl]
tgate_draw tgate_in1 1 1 0.35
lf::finish tgate_in1 $::env(LAYOUT_OUT)
quit -noprompt
