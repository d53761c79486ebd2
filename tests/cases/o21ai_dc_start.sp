* sg13g2_o21ai_1 pin B1 falling with A1 high and A2 low, from its DC operating point
* The node between the A1 and A2 pMOS floats here, so the rising output depends on where it starts
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.option reltol=1e-3

VVDD VDD 0 1.2
VVSS VSS 0 0
VA1 A1 0 1.2
VA2 A2 0 0
* The test puts in the bench's falling input at 0.9519 ns and a stop time past its window
VB1 B1 0 PWL(INPUT_WAVE)
Cload Y 0 6.6f
Xdut Y A1 A2 B1 VDD VSS sg13g2_o21ai_1

.control
set num_threads=1
set filetype=binary
tran 0.5p STOP_TIME 0 0.5p
write o21ai_dc_start.raw time v(b1) v(y) i(vb1)
quit
.endc
.end
