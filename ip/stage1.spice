.subckt stage1 vdd vss vref in out ibias
XOTA vdd vss vref sum out ibias ota_fc
XFB vdd vss vref in sum out ibias stage1_feedback
.ends
