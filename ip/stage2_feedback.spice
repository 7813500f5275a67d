.subckt stage2_feedback vdd vss vref2 in sum out ibias

* INPUT CAPACITOR C1B
XC1_1 in sum cap_cmim w=12.91u l=12.91u ; 18 units of 250 fF against 8, twice the charge for the gate current, part of the stage 1 load
XC1_2 in sum cap_cmim w=12.91u l=12.91u
XC1_3 in sum cap_cmim w=12.91u l=12.91u
XC1_4 in sum cap_cmim w=12.91u l=12.91u
XC1_5 in sum cap_cmim w=12.91u l=12.91u
XC1_6 in sum cap_cmim w=12.91u l=12.91u
XC1_7 in sum cap_cmim w=12.91u l=12.91u
XC1_8 in sum cap_cmim w=12.91u l=12.91u
XC1_9 in sum cap_cmim w=12.91u l=12.91u
XC1_10 in sum cap_cmim w=12.91u l=12.91u
XC1_11 in sum cap_cmim w=12.91u l=12.91u
XC1_12 in sum cap_cmim w=12.91u l=12.91u
XC1_13 in sum cap_cmim w=12.91u l=12.91u
XC1_14 in sum cap_cmim w=12.91u l=12.91u
XC1_15 in sum cap_cmim w=12.91u l=12.91u
XC1_16 in sum cap_cmim w=12.91u l=12.91u
XC1_17 in sum cap_cmim w=12.91u l=12.91u
XC1_18 in sum cap_cmim w=12.91u l=12.91u

* FEEDBACK
XC2_1 out sum cap_cmim w=12.91u l=12.91u ; 8 units of 250 fF
XC2_2 out sum cap_cmim w=12.91u l=12.91u
XC2_3 out sum cap_cmim w=12.91u l=12.91u
XC2_4 out sum cap_cmim w=12.91u l=12.91u
XC2_5 out sum cap_cmim w=12.91u l=12.91u
XC2_6 out sum cap_cmim w=12.91u l=12.91u
XC2_7 out sum cap_cmim w=12.91u l=12.91u
XC2_8 out sum cap_cmim w=12.91u l=12.91u
XPR sum out vref2 ibias vdd vss pseudores_stage2

* WIRE LOADS
XW1 sum vss cparasitic c=5f
XW2 out vss cparasitic c=5f
XW3 in vss cparasitic c=5f
.ends
