* sg13g2_inv_1 delay and slew from ngspice measure
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.option reltol=1e-3

VVDD VDD 0 1.2
VVSS VSS 0 0
VA A 0 PWL(0 0 10p 0 110p 1.2 1n 1.2 1.01n 1.2 1.11n 0)
Cload Y 0 10f
Xdut Y A VDD VSS sg13g2_inv_1

.control
set num_threads=1
set filetype=binary
tran 1p 2n 0 1p
write inv_measure.raw time v(a) v(y) i(va)

* 50% delays, 20-80% slews
meas tran fall_delay trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1
meas tran rise_delay trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1
meas tran fall_slew trig v(y) val=0.96 fall=1 targ v(y) val=0.24 fall=1
meas tran rise_slew trig v(y) val=0.24 rise=1 targ v(y) val=0.96 rise=1
quit
.endc
.end
