* instance of a subcircuit that no netlist defines
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice

VVDD VDD 0 1.2
VVSS VSS 0 0
VA A 0 0
Xdut Y A VDD VSS nocell

.control
set num_threads=1
op
quit
.endc
.end
