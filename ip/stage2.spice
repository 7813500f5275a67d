.subckt stage2 vdd vss vref2 in out ibias
XOTA vdd vss vref2 sum out ibias ota5t
XFB vdd vss vref2 in sum out ibias stage2_feedback
.ends
