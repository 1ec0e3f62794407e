# tgate_s: small switches (top-plate reset, output short, crossbar). W = 0.42, L = 0.35 um.
source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] tgate.tcl]
tgate_draw tgate_s 0.42 0.42 0.35
lf::finish tgate_s $::env(LAYOUT_OUT)
quit -noprompt
