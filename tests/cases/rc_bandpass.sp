RC band-pass with a buffer between its sections, fL = 1.5915 Hz, fH = 318.31 Hz
* fL = 1/(2 pi 1M 100n), fH = 1/(2 pi 10k 50n)
vin in 0 dc 0 ac 1
c1 in mid 100n
r1 mid 0 1meg
ebuf buf 0 mid 0 1
r2 buf out 10k
c2 out 0 50n
.control
set num_threads=1
ac dec 20 0.01 100k
wrdata ac.dat v(out)
.endc
.end
