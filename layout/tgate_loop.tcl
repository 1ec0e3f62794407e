# tgate_loop: switches inside the amplify loop (Cf to the OTA output, Cs to the references). W = 0.42, L = 0.35 um.
source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] tgate.tcl]
tgate_draw tgate_loop 0.42 0.42 0.35
lf::finish tgate_loop $::env(LAYOUT_OUT)
quit -noprompt
