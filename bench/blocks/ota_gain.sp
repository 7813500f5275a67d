* ota_fc open-loop DC gain at the stage 1 bias
.options method=gear reltol=1e-4
vdd vdd 0 {vdd}
vref vref 0 {vdd/2}
ibias ibias 0 120n
vin inp vref dc 0 ac 1
* A buffered 1 GOhm and 1 F low-pass closes the loop below 1e-9 Hz only, so out rests near
* vref, the loop is open at 10 mHz and nothing loads out.
ebuf copy 0 out 0 1
rdc copy inn 1e9
cdc inn 0 1
cload out 0 10p
xota vdd 0 inp inn out ibias ota_fc
.control
set num_threads=1
ac dec 10 0.01 1
let gain_db = vdb(out)[0]
print gain_db
.endc
.end
