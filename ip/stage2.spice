.subckt stage2 vdd vss vref2 in out ibias
XOTA vdd vss vref2 sum out ibias ota5t
XFB vdd vss vref2 in sum out ibias stage2_feedback
.ends

.subckt stage2_feedback vdd vss vref2 in sum out ibias

* INPUT CAPACITOR C1B
XC1_1 in sum cap_cmim w=12.91u l=12.91u ; 9 units of 250 fF against 4, so 6 dB after the finite loop gain, part of the stage 1 load
XC1_2 in sum cap_cmim w=12.91u l=12.91u
XC1_3 in sum cap_cmim w=12.91u l=12.91u
XC1_4 in sum cap_cmim w=12.91u l=12.91u
XC1_5 in sum cap_cmim w=12.91u l=12.91u
XC1_6 in sum cap_cmim w=12.91u l=12.91u
XC1_7 in sum cap_cmim w=12.91u l=12.91u
XC1_8 in sum cap_cmim w=12.91u l=12.91u
XC1_9 in sum cap_cmim w=12.91u l=12.91u

* FEEDBACK
XC2_1 out sum cap_cmim w=12.91u l=12.91u ; 4 units of 250 fF
XC2_2 out sum cap_cmim w=12.91u l=12.91u
XC2_3 out sum cap_cmim w=12.91u l=12.91u
XC2_4 out sum cap_cmim w=12.91u l=12.91u
XPR sum out vref2 ibias vdd vss pseudores

* WIRE LOADS
XW1 sum vss cparasitic c=5f
XW2 out vss cparasitic c=5f
XW3 in vss cparasitic c=5f
.ends
