* sg13_lv_nmos constant-current threshold from ngspice measure
.lib cornerMOSlv.lib mos_tt
.temp 25

Vg g 0 0
Vd d 0 0.05
Xn d g 0 0 sg13_lv_nmos w=740n l=130n ng=1

.control
set num_threads=1
set filetype=binary
dc vg 0 1.2 5m
write nmos_vt.raw v(g) i(vd)

* (740n / 130n) x 100 nA; the drain source sinks the drain current, so the level is negative
meas dc vt_cc when i(vd)=-5.692307692e-7
quit
.endc
.end
