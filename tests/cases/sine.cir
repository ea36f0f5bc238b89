known carrier and supply for the measurement tests
* 0.25 V at 922 MHz on 0.6 V, and 1.2 V driving 1 mA
vsig sig 0 sin(0.6 0.25 922meg 0 0 0)
rsig sig 0 1k
vsup sup 0 dc 1.2
rload sup 0 1.2k
.tran 5p 50n 0 5p
.control
run
write sine.raw v(sig) i(vsup)
set filetype=ascii
write sine_ascii.raw v(sig) i(vsup)
.endc
.end
