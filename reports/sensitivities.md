# Threshold sensitivities

Made by `make OUT=build CONFIG=mutad ARCS=all variation` from the working tree of commit 0d037ae, with changes, on 2026-12-22. Every arc's k is the central difference of its delay over plus and minus 10 mV on one transistor at a time, in one ngspice process per cell and supply, at the arc's chain point and at the first, middle and last slew and load of the supply's base axes. A positive shift raises the threshold's magnitude. The relative k of eq. 3 is k over the nominal delay at the chain point.

## Threshold shift through delvto

The inv_1 nMOS and pMOS were swept at 25 C and drain biases of 50, 300 and 1200 mV, with threshold shifts of +50 mV and -50 mV applied once through delvto with the measured signs and once through a DC source in series with the gate.

The measured delvto sign is +1 for sg13_lv_nmos and +1 for sg13_lv_pmos. Each change below is the change of the constant-current threshold magnitude, and both errors must stay within 2% of the shift.

| temperature (C) | device | drain bias (mV) | shift (mV) | mapped change (mV) | source change (mV) | mapped less shift (mV) | mapped less source (mV) | worst error (% of shift) |
| ---: | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| 25 | sg13_lv_nmos | 50 | +50 | +50.000 | +50.000 | +0.000 | +0.000 | 0.00 |
| 25 | sg13_lv_nmos | 50 | -50 | -50.000 | -50.000 | +0.000 | +0.000 | 0.00 |
| 25 | sg13_lv_nmos | 300 | +50 | +50.000 | +50.000 | +0.000 | +0.000 | 0.00 |
| 25 | sg13_lv_nmos | 300 | -50 | -50.000 | -50.000 | +0.000 | +0.000 | 0.00 |
| 25 | sg13_lv_nmos | 1200 | +50 | +50.000 | +50.000 | +0.000 | +0.000 | 0.00 |
| 25 | sg13_lv_nmos | 1200 | -50 | -50.000 | -50.000 | +0.000 | +0.000 | 0.00 |
| 25 | sg13_lv_pmos | 50 | +50 | +50.225 | +50.000 | +0.225 | +0.225 | 0.45 |
| 25 | sg13_lv_pmos | 50 | -50 | -50.223 | -50.000 | -0.223 | -0.223 | 0.45 |
| 25 | sg13_lv_pmos | 300 | +50 | +50.220 | +50.000 | +0.220 | +0.220 | 0.44 |
| 25 | sg13_lv_pmos | 300 | -50 | -50.218 | -50.000 | -0.218 | -0.218 | 0.44 |
| 25 | sg13_lv_pmos | 1200 | +50 | +50.218 | +50.000 | +0.218 | +0.218 | 0.44 |
| 25 | sg13_lv_pmos | 1200 | -50 | -50.214 | -50.000 | -0.214 | -0.214 | 0.43 |

Every row passes. The worst error is 0.45% of the shift.

## Chain points against a chain of cells

Each arc below ran in ngspice as a chain of ten stages, each driving the next stage's input and three pin capacitances. Stages 4 to 7 must match the chain point's delays within 5% or 2 ps. The table gives the worst middle stage as a share of that bound and the error of the whole ten-stage path, first output falling and first output rising.

| arc | supply (V) | worst middle stage (share of bound) | its edge | its error (%) | 10-stage path error, fall first / rise first (%) | gated | result |
| --- | ---: | ---: | --- | ---: | ---: | --- | --- |
| sg13g2_a221oi_1 A1__A21_B10_B20_C10 | 1.20 | 0.72 | fall | -3.6 | -0.5 / -1.5 | yes | pass |
| sg13g2_a221oi_1 A1__A21_B10_B21_C10 | 1.20 | 0.73 | fall | -3.6 | -0.5 / -1.5 | yes | pass |
| sg13g2_a221oi_1 A1__A21_B11_B20_C10 | 1.20 | 0.49 | fall | -2.4 | -0.8 / -1.5 | yes | pass |
| sg13g2_a221oi_1 A2__A11_B10_B20_C10 | 1.20 | 0.66 | fall | -3.3 | -0.8 / -1.5 | yes | pass |
| sg13g2_a221oi_1 A2__A11_B10_B21_C10 | 1.20 | 0.68 | fall | -3.4 | -0.8 / -1.5 | yes | pass |
| sg13g2_a221oi_1 A2__A11_B11_B20_C10 | 1.20 | 0.45 | fall | -2.3 | -1.2 / -1.6 | yes | pass |
| sg13g2_a221oi_1 B1__A10_A20_B21_C10 | 1.20 | 0.69 | fall | -3.4 | -0.7 / -1.6 | yes | pass |
| sg13g2_a221oi_1 B1__A10_A21_B21_C10 | 1.20 | 0.74 | fall | -3.7 | -0.6 / -1.5 | yes | pass |
| sg13g2_a221oi_1 B1__A11_A20_B21_C10 | 1.20 | 0.54 | fall | -2.7 | -1.1 / -1.7 | yes | pass |
| sg13g2_a221oi_1 B2__A10_A20_B11_C10 | 1.20 | 0.63 | fall | -3.1 | -0.9 / -1.4 | yes | pass |
| sg13g2_a221oi_1 B2__A10_A21_B11_C10 | 1.20 | 0.72 | fall | -3.6 | -0.9 / -1.5 | yes | pass |
| sg13g2_a221oi_1 B2__A11_A20_B11_C10 | 1.20 | 0.49 | fall | -2.4 | -1.3 / -1.6 | yes | pass |
| sg13g2_a221oi_1 C1__A10_A20_B10_B20 | 1.20 | 1.07 | fall | -5.4 | -1.0 / -2.1 | yes | listed miss |
| sg13g2_a221oi_1 C1__A10_A20_B10_B21 | 1.20 | 1.12 | fall | -5.6 | -1.0 / -2.0 | yes | listed miss |
| sg13g2_a221oi_1 C1__A10_A20_B11_B20 | 1.20 | 0.85 | fall | -4.3 | -1.2 / -1.8 | yes | pass |
| sg13g2_a221oi_1 C1__A10_A21_B10_B20 | 1.20 | 1.19 | fall | -5.9 | -1.2 / -2.2 | yes | listed miss |
| sg13g2_a221oi_1 C1__A10_A21_B10_B21 | 1.20 | 1.22 | fall | -6.1 | -1.3 / -2.1 | yes | listed miss |
| sg13g2_a221oi_1 C1__A10_A21_B11_B20 | 1.20 | 0.99 | fall | -4.9 | -1.5 / -2.1 | yes | pass |
| sg13g2_a221oi_1 C1__A11_A20_B10_B20 | 1.20 | 0.92 | fall | -4.6 | -1.4 / -2.1 | yes | pass |
| sg13g2_a221oi_1 C1__A11_A20_B10_B21 | 1.20 | 0.99 | fall | -4.9 | -1.5 / -2.1 | yes | pass |
| sg13g2_a221oi_1 C1__A11_A20_B11_B20 | 1.20 | 0.75 | fall | -3.8 | -1.7 / -2.0 | yes | pass |
| sg13g2_buf_8 A | 1.20 | 0.22 | rise | -1.1 | +0.3 / -0.4 | yes | pass |
| sg13g2_inv_1 A | 1.20 | 0.68 | fall | -3.4 | -1.2 / -1.9 | yes | pass |
| sg13g2_inv_1 A | 1.00 | 0.71 | fall | -3.5 | -1.5 / -2.3 | yes | pass |
| sg13g2_inv_1 A | 0.80 | 0.93 | rise | -4.6 | -2.2 / -2.9 | yes | pass |
| sg13g2_inv_1 A | 0.60 | 1.38 | rise | -6.9 | -3.7 / -3.9 | yes | listed miss |
| sg13g2_inv_1 A | 0.50 | 1.60 | rise | -8.0 | -4.8 / -4.3 | yes | listed miss |
| sg13g2_inv_1 A | 0.40 | 1.62 | rise | -8.1 | -5.1 / -3.7 | yes | listed miss |
| sg13g2_inv_1 A | 0.30 | 1.57 | rise | -7.8 | -4.3 / -2.5 | yes | listed miss |
| sg13g2_mux2_1 A0__A10_S0 | 1.20 | 0.42 | rise | -2.1 | +1.3 / -1.5 | yes | pass |
| sg13g2_mux2_1 A0__A11_S0 | 1.20 | 0.14 | rise | -0.7 | +0.5 / -0.2 | yes | pass |
| sg13g2_mux2_1 A1__A00_S1 | 1.20 | 0.42 | rise | -2.1 | +1.3 / -1.5 | yes | pass |
| sg13g2_mux2_1 A1__A01_S1 | 1.20 | 0.14 | rise | -0.7 | +0.5 / -0.2 | yes | pass |
| sg13g2_mux2_1 S__A00_A11 | 1.20 | 0.56 | rise | -2.8 | -1.0 / -2.2 | yes | pass |
| sg13g2_mux2_1 S__A01_A10 | 1.20 | 0.27 | fall | -1.4 | -0.8 / -0.9 | yes | pass |
| sg13g2_nand2_1 A__B1 | 1.20 | 0.81 | rise | -4.1 | -1.3 / -1.2 | yes | pass |
| sg13g2_nand2_1 A__B1 | 1.00 | 0.93 | rise | -4.7 | -1.4 / -1.2 | yes | pass |
| sg13g2_nand2_1 A__B1 | 0.80 | 1.10 | rise | -5.5 | -1.9 / -1.3 | yes | listed miss |
| sg13g2_nand2_1 A__B1 | 0.60 | 1.08 | rise | -5.4 | -1.8 / -0.7 | yes | listed miss |
| sg13g2_nand2_1 A__B1 | 0.50 | 0.60 | rise | -3.0 | -0.5 / +1.0 | yes | pass |
| sg13g2_nand2_1 A__B1 | 0.40 | 0.41 | fall | +2.0 | +1.0 / +3.0 | yes | pass |
| sg13g2_nand2_1 A__B1 | 0.30 | 0.82 | rise | -4.1 | -0.4 / +1.4 | yes | pass |
| sg13g2_nand2_1 B__A1 | 1.20 | 0.79 | rise | -3.9 | -1.7 / -1.4 | yes | pass |
| sg13g2_nor3_1 A__B0_C0 | 1.20 | 0.88 | fall | -4.4 | -0.6 / -1.5 | yes | pass |
| sg13g2_nor3_1 A__B0_C0 | 1.00 | 0.88 | fall | -4.4 | -0.4 / -1.6 | yes | pass |
| sg13g2_nor3_1 A__B0_C0 | 0.80 | 0.85 | fall | -4.2 | -0.3 / -1.8 | yes | pass |
| sg13g2_nor3_1 A__B0_C0 | 0.60 | 0.50 | fall | -2.5 | +0.2 / -1.3 | yes | pass |
| sg13g2_nor3_1 A__B0_C0 | 0.50 | 0.35 | rise | -1.8 | +0.3 / -0.8 | yes | pass |
| sg13g2_nor3_1 A__B0_C0 | 0.40 | 0.62 | rise | -3.1 | -1.1 / -1.6 | yes | pass |
| sg13g2_nor3_1 A__B0_C0 | 0.30 | 0.82 | fall | -4.1 | -2.1 / -2.5 | yes | pass |
| sg13g2_nor3_1 B__A0_C0 | 1.20 | 0.97 | fall | -4.8 | -0.6 / -1.5 | yes | pass |
| sg13g2_nor3_1 C__A0_B0 | 1.20 | 1.20 | fall | -6.0 | -1.1 / -2.0 | yes | listed miss |
| sg13g2_o21ai_1 A1__A20_B11 | 1.20 | 0.38 | fall | -1.9 | -0.9 / -1.3 | yes | pass |
| sg13g2_o21ai_1 A2__A10_B11 | 1.20 | 0.52 | fall | -2.6 | -1.4 / -1.5 | yes | pass |
| sg13g2_o21ai_1 B1__A10_A21 | 1.20 | 0.79 | rise | -3.9 | -1.3 / -1.2 | yes | pass |
| sg13g2_o21ai_1 B1__A11_A20 | 1.20 | 0.68 | fall | -3.4 | -1.5 / -1.9 | yes | pass |
| sg13g2_o21ai_1 B1__A11_A21 | 1.20 | 0.57 | rise | -2.9 | -1.0 / -1.3 | yes | pass |
| sg13g2_xnor2_1 A__B0 | 1.20 | 0.52 | fall | -2.6 | -1.0 / -1.4 | yes | pass |
| sg13g2_xnor2_1 A__B0 | 1.00 | 0.43 | fall | -2.2 | -0.9 / -1.4 | yes | pass |
| sg13g2_xnor2_1 A__B0 | 0.80 | 0.37 | rise | -1.9 | -0.8 / -1.3 | yes | pass |
| sg13g2_xnor2_1 A__B0 | 0.60 | 0.49 | rise | -2.4 | -0.7 / -0.9 | yes | pass |
| sg13g2_xnor2_1 A__B0 | 0.50 | 0.28 | rise | -1.4 | +0.2 / +0.3 | yes | pass |
| sg13g2_xnor2_1 A__B0 | 0.40 | 0.27 | fall | +1.3 | +1.4 / +2.2 | yes | pass |
| sg13g2_xnor2_1 A__B0 | 0.30 | 0.46 | fall | +2.3 | +0.9 / +2.0 | yes | pass |
| sg13g2_xnor2_1 A__B1 | 1.20 | 0.39 | fall | -1.9 | -1.6 / -1.4 | yes | pass |
| sg13g2_xnor2_1 B__A0 | 1.20 | 0.47 | rise | -2.3 | -1.2 / -1.3 | yes | pass |
| sg13g2_xnor2_1 B__A1 | 1.20 | 0.65 | fall | -3.3 | -3.0 / -0.6 | yes | pass |

sg13g2_a221oi_1 C1__A10_A20_B10_B20 at typ_1p20V_25C ran in ngspice as a chain of 10 stages, each loaded by the next stage's C1 input and 3 x 2.700 fF, from a ramp at the chain point's slew; stages 4 to 7 must match the chain point's delays within 5% or 2 ps.

| Stage | Edge | ngspice delay (ps) | Chain delay (ps) | Chain - ngspice (ps) | (%) | Of bound | ngspice transition (ps) | Chain transition (ps) | Checked |
|---:|---|---:|---:|---:|---:|---:|---:|---:|---|
| 1 | rise | 109.7 | 113.9 | +4.2 | +3.8 | 0.76 | 119.0 | 115.2 | - |
| 1 | fall | 86.4 | 90.4 | +4.1 | +4.7 | 0.94 | 51.2 | 61.4 | - |
| 2 | rise | 107.5 | 113.9 | +6.3 | +5.9 | 1.18 | 120.7 | 115.2 | - |
| 2 | fall | 95.2 | 90.4 | -4.8 | -5.0 | 1.00 | 66.6 | 61.4 | - |
| 3 | rise | 114.0 | 113.9 | -0.1 | -0.1 | 0.02 | 121.4 | 115.2 | - |
| 3 | fall | 95.5 | 90.4 | -5.1 | -5.3 | 1.07 | 66.8 | 61.4 | - |
| 4 | rise | 114.0 | 113.9 | -0.2 | -0.2 | 0.03 | 121.4 | 115.2 | pass |
| 4 | fall | 95.6 | 90.4 | -5.1 | -5.4 | 1.07 | 66.8 | 61.4 | FAIL |
| 5 | rise | 114.0 | 113.9 | -0.2 | -0.2 | 0.03 | 121.4 | 115.2 | pass |
| 5 | fall | 95.6 | 90.4 | -5.1 | -5.4 | 1.07 | 66.8 | 61.4 | FAIL |
| 6 | rise | 114.0 | 113.9 | -0.2 | -0.2 | 0.03 | 121.4 | 115.2 | pass |
| 6 | fall | 95.6 | 90.4 | -5.1 | -5.4 | 1.07 | 66.8 | 61.4 | FAIL |
| 7 | rise | 114.0 | 113.9 | -0.2 | -0.2 | 0.03 | 121.4 | 115.2 | pass |
| 7 | fall | 95.6 | 90.4 | -5.1 | -5.4 | 1.07 | 66.8 | 61.4 | FAIL |
| 8 | rise | 114.0 | 113.9 | -0.2 | -0.2 | 0.03 | 121.4 | 115.2 | - |
| 8 | fall | 95.6 | 90.4 | -5.1 | -5.4 | 1.07 | 66.8 | 61.4 | - |
| 9 | rise | 114.0 | 113.9 | -0.2 | -0.2 | 0.03 | 121.4 | 115.2 | - |
| 9 | fall | 95.6 | 90.4 | -5.1 | -5.4 | 1.07 | 66.8 | 61.4 | - |
| 10 | rise | 114.0 | 113.9 | -0.2 | -0.1 | 0.03 | 122.7 | 115.2 | - |
| 10 | fall | 95.5 | 90.4 | -5.1 | -5.4 | 1.07 | 66.9 | 61.4 | - |

Path of 10 stages, first output fall: ngspice 1032.3 ps, chain point 1021.5 ps (-1.0%).
Path of 10 stages, first output rise: ngspice 1043.3 ps, chain point 1021.5 ps (-2.1%).

Check failed; worst middle stage at 1.07 of its bound. Chain point: negative_unate, load 10.80 fF.

sg13g2_a221oi_1 C1__A10_A20_B10_B21 at typ_1p20V_25C ran in ngspice as a chain of 10 stages, each loaded by the next stage's C1 input and 3 x 2.691 fF, from a ramp at the chain point's slew; stages 4 to 7 must match the chain point's delays within 5% or 2 ps.

| Stage | Edge | ngspice delay (ps) | Chain delay (ps) | Chain - ngspice (ps) | (%) | Of bound | ngspice transition (ps) | Chain transition (ps) | Checked |
|---:|---|---:|---:|---:|---:|---:|---:|---:|---|
| 1 | rise | 133.2 | 137.2 | +4.0 | +3.0 | 0.61 | 152.1 | 144.6 | - |
| 1 | fall | 97.4 | 100.5 | +3.1 | +3.1 | 0.63 | 57.8 | 67.5 | - |
| 2 | rise | 130.2 | 137.2 | +7.0 | +5.4 | 1.08 | 153.3 | 144.6 | - |
| 2 | fall | 106.1 | 100.5 | -5.7 | -5.3 | 1.07 | 73.6 | 67.5 | - |
| 3 | rise | 136.9 | 137.2 | +0.4 | +0.3 | 0.05 | 153.9 | 144.6 | - |
| 3 | fall | 106.4 | 100.5 | -5.9 | -5.6 | 1.11 | 73.7 | 67.5 | - |
| 4 | rise | 136.9 | 137.2 | +0.3 | +0.2 | 0.05 | 154.0 | 144.6 | pass |
| 4 | fall | 106.4 | 100.5 | -5.9 | -5.6 | 1.12 | 73.8 | 67.5 | FAIL |
| 5 | rise | 136.9 | 137.2 | +0.3 | +0.2 | 0.05 | 154.0 | 144.6 | pass |
| 5 | fall | 106.4 | 100.5 | -5.9 | -5.6 | 1.12 | 73.8 | 67.5 | FAIL |
| 6 | rise | 136.9 | 137.2 | +0.3 | +0.2 | 0.05 | 154.0 | 144.6 | pass |
| 6 | fall | 106.4 | 100.5 | -5.9 | -5.6 | 1.12 | 73.8 | 67.5 | FAIL |
| 7 | rise | 136.9 | 137.2 | +0.3 | +0.2 | 0.05 | 154.0 | 144.6 | pass |
| 7 | fall | 106.4 | 100.5 | -5.9 | -5.6 | 1.12 | 73.8 | 67.5 | FAIL |
| 8 | rise | 136.9 | 137.2 | +0.3 | +0.2 | 0.05 | 154.0 | 144.6 | - |
| 8 | fall | 106.4 | 100.5 | -5.9 | -5.6 | 1.12 | 73.8 | 67.5 | - |
| 9 | rise | 136.9 | 137.2 | +0.3 | +0.2 | 0.05 | 154.0 | 144.6 | - |
| 9 | fall | 106.4 | 100.5 | -5.9 | -5.6 | 1.12 | 73.8 | 67.5 | - |
| 10 | rise | 136.9 | 137.2 | +0.3 | +0.2 | 0.05 | 156.1 | 144.6 | - |
| 10 | fall | 106.4 | 100.5 | -5.9 | -5.6 | 1.11 | 73.9 | 67.5 | - |

Path of 10 stages, first output fall: ngspice 1200.8 ps, chain point 1188.4 ps (-1.0%).
Path of 10 stages, first output rise: ngspice 1212.5 ps, chain point 1188.4 ps (-2.0%).

Check failed; worst middle stage at 1.12 of its bound. Chain point: negative_unate, load 10.76 fF.

sg13g2_a221oi_1 C1__A10_A21_B10_B20 at typ_1p20V_25C ran in ngspice as a chain of 10 stages, each loaded by the next stage's C1 input and 3 x 2.692 fF, from a ramp at the chain point's slew; stages 4 to 7 must match the chain point's delays within 5% or 2 ps.

| Stage | Edge | ngspice delay (ps) | Chain delay (ps) | Chain - ngspice (ps) | (%) | Of bound | ngspice transition (ps) | Chain transition (ps) | Checked |
|---:|---|---:|---:|---:|---:|---:|---:|---:|---|
| 1 | rise | 130.2 | 134.4 | +4.2 | +3.2 | 0.64 | 154.0 | 146.0 | - |
| 1 | fall | 97.9 | 100.9 | +3.0 | +3.0 | 0.60 | 58.3 | 67.8 | - |
| 2 | rise | 127.2 | 134.4 | +7.2 | +5.6 | 1.13 | 155.2 | 146.0 | - |
| 2 | fall | 107.0 | 100.9 | -6.1 | -5.7 | 1.15 | 74.6 | 67.8 | - |
| 3 | rise | 134.2 | 134.4 | +0.2 | +0.1 | 0.02 | 155.7 | 146.0 | - |
| 3 | fall | 107.3 | 100.9 | -6.4 | -5.9 | 1.19 | 74.8 | 67.8 | - |
| 4 | rise | 134.3 | 134.4 | +0.1 | +0.1 | 0.02 | 155.7 | 146.0 | pass |
| 4 | fall | 107.3 | 100.9 | -6.4 | -5.9 | 1.19 | 74.8 | 67.8 | FAIL |
| 5 | rise | 134.3 | 134.4 | +0.1 | +0.1 | 0.02 | 155.7 | 146.0 | pass |
| 5 | fall | 107.3 | 100.9 | -6.4 | -5.9 | 1.19 | 74.8 | 67.8 | FAIL |
| 6 | rise | 134.3 | 134.4 | +0.1 | +0.1 | 0.02 | 155.7 | 146.0 | pass |
| 6 | fall | 107.3 | 100.9 | -6.4 | -5.9 | 1.19 | 74.8 | 67.8 | FAIL |
| 7 | rise | 134.3 | 134.4 | +0.1 | +0.1 | 0.02 | 155.7 | 146.0 | pass |
| 7 | fall | 107.3 | 100.9 | -6.4 | -5.9 | 1.19 | 74.8 | 67.8 | FAIL |
| 8 | rise | 134.3 | 134.4 | +0.1 | +0.1 | 0.02 | 155.7 | 146.0 | - |
| 8 | fall | 107.3 | 100.9 | -6.4 | -5.9 | 1.19 | 74.8 | 67.8 | - |
| 9 | rise | 134.3 | 134.4 | +0.1 | +0.1 | 0.02 | 155.7 | 146.0 | - |
| 9 | fall | 107.3 | 100.9 | -6.4 | -5.9 | 1.19 | 74.8 | 67.8 | - |
| 10 | rise | 134.2 | 134.4 | +0.1 | +0.1 | 0.02 | 157.9 | 146.0 | - |
| 10 | fall | 107.3 | 100.9 | -6.4 | -5.9 | 1.19 | 74.9 | 67.8 | - |

Path of 10 stages, first output fall: ngspice 1191.2 ps, chain point 1176.4 ps (-1.2%).
Path of 10 stages, first output rise: ngspice 1203.3 ps, chain point 1176.4 ps (-2.2%).

Check failed; worst middle stage at 1.19 of its bound. Chain point: negative_unate, load 10.77 fF.

sg13g2_a221oi_1 C1__A10_A21_B10_B21 at typ_1p20V_25C ran in ngspice as a chain of 10 stages, each loaded by the next stage's C1 input and 3 x 2.684 fF, from a ramp at the chain point's slew; stages 4 to 7 must match the chain point's delays within 5% or 2 ps.

| Stage | Edge | ngspice delay (ps) | Chain delay (ps) | Chain - ngspice (ps) | (%) | Of bound | ngspice transition (ps) | Chain transition (ps) | Checked |
|---:|---|---:|---:|---:|---:|---:|---:|---:|---|
| 1 | rise | 154.0 | 158.0 | +4.0 | +2.6 | 0.52 | 187.5 | 175.1 | - |
| 1 | fall | 107.7 | 109.7 | +2.0 | +1.8 | 0.37 | 65.1 | 73.5 | - |
| 2 | rise | 150.8 | 158.0 | +7.3 | +4.8 | 0.97 | 188.5 | 175.1 | - |
| 2 | fall | 116.6 | 109.7 | -6.9 | -6.0 | 1.19 | 81.1 | 73.5 | - |
| 3 | rise | 157.5 | 158.0 | +0.6 | +0.4 | 0.07 | 188.9 | 175.1 | - |
| 3 | fall | 116.8 | 109.7 | -7.1 | -6.1 | 1.22 | 81.2 | 73.5 | - |
| 4 | rise | 157.5 | 158.0 | +0.5 | +0.3 | 0.07 | 188.9 | 175.1 | pass |
| 4 | fall | 116.9 | 109.7 | -7.2 | -6.1 | 1.22 | 81.3 | 73.5 | FAIL |
| 5 | rise | 157.5 | 158.0 | +0.5 | +0.3 | 0.07 | 188.9 | 175.1 | pass |
| 5 | fall | 116.9 | 109.7 | -7.2 | -6.1 | 1.22 | 81.3 | 73.5 | FAIL |
| 6 | rise | 157.5 | 158.0 | +0.5 | +0.3 | 0.07 | 188.9 | 175.1 | pass |
| 6 | fall | 116.9 | 109.7 | -7.2 | -6.1 | 1.22 | 81.3 | 73.5 | FAIL |
| 7 | rise | 157.5 | 158.0 | +0.5 | +0.3 | 0.07 | 188.9 | 175.1 | pass |
| 7 | fall | 116.9 | 109.7 | -7.2 | -6.1 | 1.22 | 81.3 | 73.5 | FAIL |
| 8 | rise | 157.5 | 158.0 | +0.5 | +0.3 | 0.07 | 188.9 | 175.1 | - |
| 8 | fall | 116.9 | 109.7 | -7.2 | -6.1 | 1.22 | 81.3 | 73.5 | - |
| 9 | rise | 157.5 | 158.0 | +0.5 | +0.3 | 0.07 | 188.9 | 175.1 | - |
| 9 | fall | 116.9 | 109.7 | -7.2 | -6.1 | 1.22 | 81.3 | 73.5 | - |
| 10 | rise | 157.5 | 158.0 | +0.5 | +0.3 | 0.07 | 192.1 | 175.1 | - |
| 10 | fall | 116.8 | 109.7 | -7.1 | -6.1 | 1.22 | 81.4 | 73.5 | - |

Path of 10 stages, first output fall: ngspice 1355.9 ps, chain point 1338.7 ps (-1.3%).
Path of 10 stages, first output rise: ngspice 1368.1 ps, chain point 1338.7 ps (-2.1%).

Check failed; worst middle stage at 1.22 of its bound. Chain point: negative_unate, load 10.74 fF.

sg13g2_inv_1 A at typ_0p60V_25C ran in ngspice as a chain of 10 stages, each loaded by the next stage's A input and 3 x 2.382 fF, from a ramp at the chain point's slew; stages 4 to 7 must match the chain point's delays within 5% or 2 ps.

| Stage | Edge | ngspice delay (ps) | Chain delay (ps) | Chain - ngspice (ps) | (%) | Of bound | ngspice transition (ps) | Chain transition (ps) | Checked |
|---:|---|---:|---:|---:|---:|---:|---:|---:|---|
| 1 | rise | 554.6 | 612.1 | +57.5 | +10.4 | 2.07 | 352.2 | 374.7 | - |
| 1 | fall | 569.9 | 648.8 | +78.9 | +13.8 | 2.77 | 399.7 | 419.3 | - |
| 2 | rise | 633.6 | 612.1 | -21.5 | -3.4 | 0.68 | 396.3 | 374.7 | - |
| 2 | fall | 658.0 | 648.8 | -9.3 | -1.4 | 0.28 | 446.4 | 419.3 | - |
| 3 | rise | 657.1 | 612.1 | -45.0 | -6.8 | 1.37 | 399.2 | 374.7 | - |
| 3 | fall | 678.6 | 648.8 | -29.9 | -4.4 | 0.88 | 448.7 | 419.3 | - |
| 4 | rise | 657.6 | 612.1 | -45.5 | -6.9 | 1.38 | 399.3 | 374.7 | FAIL |
| 4 | fall | 679.0 | 648.8 | -30.3 | -4.5 | 0.89 | 448.7 | 419.3 | pass |
| 5 | rise | 657.5 | 612.1 | -45.4 | -6.9 | 1.38 | 399.3 | 374.7 | FAIL |
| 5 | fall | 679.2 | 648.8 | -30.4 | -4.5 | 0.90 | 448.7 | 419.3 | pass |
| 6 | rise | 657.6 | 612.1 | -45.5 | -6.9 | 1.38 | 399.4 | 374.7 | FAIL |
| 6 | fall | 679.2 | 648.8 | -30.4 | -4.5 | 0.90 | 448.7 | 419.3 | pass |
| 7 | rise | 657.6 | 612.1 | -45.5 | -6.9 | 1.38 | 399.3 | 374.7 | FAIL |
| 7 | fall | 679.2 | 648.8 | -30.4 | -4.5 | 0.90 | 448.7 | 419.3 | pass |
| 8 | rise | 657.6 | 612.1 | -45.4 | -6.9 | 1.38 | 399.3 | 374.7 | - |
| 8 | fall | 679.2 | 648.8 | -30.4 | -4.5 | 0.90 | 448.7 | 419.3 | - |
| 9 | rise | 657.4 | 612.1 | -45.3 | -6.9 | 1.38 | 399.2 | 374.7 | - |
| 9 | fall | 679.2 | 648.8 | -30.4 | -4.5 | 0.90 | 448.7 | 419.3 | - |
| 10 | rise | 657.2 | 612.1 | -45.1 | -6.9 | 1.37 | 399.1 | 374.7 | - |
| 10 | fall | 678.6 | 648.8 | -29.9 | -4.4 | 0.88 | 448.7 | 419.3 | - |

Path of 10 stages, first output fall: ngspice 6549.6 ps, chain point 6304.3 ps (-3.7%).
Path of 10 stages, first output rise: ngspice 6558.3 ps, chain point 6304.3 ps (-3.9%).

Check failed; worst middle stage at 1.38 of its bound. Chain point: negative_unate, load 9.53 fF.

sg13g2_inv_1 A at typ_0p50V_25C ran in ngspice as a chain of 10 stages, each loaded by the next stage's A input and 3 x 2.278 fF, from a ramp at the chain point's slew; stages 4 to 7 must match the chain point's delays within 5% or 2 ps.

| Stage | Edge | ngspice delay (ps) | Chain delay (ps) | Chain - ngspice (ps) | (%) | Of bound | ngspice transition (ps) | Chain transition (ps) | Checked |
|---:|---|---:|---:|---:|---:|---:|---:|---:|---|
| 1 | rise | 1731.6 | 1985.8 | +254.2 | +14.7 | 2.94 | 973.1 | 1050.7 | - |
| 1 | fall | 1789.4 | 2012.7 | +223.3 | +12.5 | 2.50 | 1376.7 | 1401.5 | - |
| 2 | rise | 2087.3 | 1985.8 | -101.4 | -4.9 | 0.97 | 1148.2 | 1050.7 | - |
| 2 | fall | 2031.5 | 2012.7 | -18.7 | -0.9 | 0.18 | 1495.3 | 1401.5 | - |
| 3 | rise | 2158.6 | 1985.8 | -172.8 | -8.0 | 1.60 | 1156.5 | 1050.7 | - |
| 3 | fall | 2120.8 | 2012.7 | -108.1 | -5.1 | 1.02 | 1500.4 | 1401.5 | - |
| 4 | rise | 2159.0 | 1985.8 | -173.2 | -8.0 | 1.60 | 1156.6 | 1050.7 | FAIL |
| 4 | fall | 2122.2 | 2012.7 | -109.5 | -5.2 | 1.03 | 1500.5 | 1401.5 | FAIL |
| 5 | rise | 2159.0 | 1985.8 | -173.2 | -8.0 | 1.60 | 1156.7 | 1050.7 | FAIL |
| 5 | fall | 2122.4 | 2012.7 | -109.7 | -5.2 | 1.03 | 1500.4 | 1401.5 | FAIL |
| 6 | rise | 2159.0 | 1985.8 | -173.2 | -8.0 | 1.60 | 1156.7 | 1050.7 | FAIL |
| 6 | fall | 2122.4 | 2012.7 | -109.7 | -5.2 | 1.03 | 1500.5 | 1401.5 | FAIL |
| 7 | rise | 2159.0 | 1985.8 | -173.1 | -8.0 | 1.60 | 1156.6 | 1050.7 | FAIL |
| 7 | fall | 2122.4 | 2012.7 | -109.7 | -5.2 | 1.03 | 1500.5 | 1401.5 | FAIL |
| 8 | rise | 2159.0 | 1985.8 | -173.2 | -8.0 | 1.60 | 1156.6 | 1050.7 | - |
| 8 | fall | 2122.4 | 2012.7 | -109.7 | -5.2 | 1.03 | 1500.5 | 1401.5 | - |
| 9 | rise | 2159.0 | 1985.8 | -173.2 | -8.0 | 1.60 | 1156.7 | 1050.7 | - |
| 9 | fall | 2122.4 | 2012.7 | -109.7 | -5.2 | 1.03 | 1500.5 | 1401.5 | - |
| 10 | rise | 2158.0 | 1985.8 | -172.1 | -8.0 | 1.60 | 1155.5 | 1050.7 | - |
| 10 | fall | 2120.7 | 2012.7 | -108.0 | -5.1 | 1.02 | 1499.8 | 1401.5 | - |

Path of 10 stages, first output fall: ngspice 20999.7 ps, chain point 19992.9 ps (-4.8%).
Path of 10 stages, first output rise: ngspice 20886.5 ps, chain point 19992.9 ps (-4.3%).

Check failed; worst middle stage at 1.60 of its bound. Chain point: negative_unate, load 9.11 fF.

sg13g2_inv_1 A at typ_0p40V_25C ran in ngspice as a chain of 10 stages, each loaded by the next stage's A input and 3 x 2.201 fF, from a ramp at the chain point's slew; stages 4 to 7 must match the chain point's delays within 5% or 2 ps.

| Stage | Edge | ngspice delay (ps) | Chain delay (ps) | Chain - ngspice (ps) | (%) | Of bound | ngspice transition (ps) | Chain transition (ps) | Checked |
|---:|---|---:|---:|---:|---:|---:|---:|---:|---|
| 1 | rise | 11100.3 | 13317.3 | +2216.9 | +20.0 | 3.99 | 5207.9 | 6013.8 | - |
| 1 | fall | 11595.0 | 12750.2 | +1155.2 | +10.0 | 1.99 | 10032.9 | 10066.7 | - |
| 2 | rise | 14129.5 | 13317.3 | -812.2 | -5.7 | 1.15 | 6878.0 | 6013.8 | - |
| 2 | fall | 12561.8 | 12750.2 | +188.4 | +1.5 | 0.30 | 10605.0 | 10066.7 | - |
| 3 | rise | 14489.5 | 13317.3 | -1172.3 | -8.1 | 1.62 | 6930.7 | 6013.8 | - |
| 3 | fall | 13425.8 | 12750.2 | -675.7 | -5.0 | 1.01 | 10630.3 | 10066.7 | - |
| 4 | rise | 14488.3 | 13317.3 | -1171.0 | -8.1 | 1.62 | 6932.0 | 6013.8 | FAIL |
| 4 | fall | 13437.3 | 12750.2 | -687.1 | -5.1 | 1.02 | 10630.6 | 10066.7 | FAIL |
| 5 | rise | 14488.2 | 13317.3 | -1171.0 | -8.1 | 1.62 | 6932.0 | 6013.8 | FAIL |
| 5 | fall | 13437.4 | 12750.2 | -687.2 | -5.1 | 1.02 | 10630.6 | 10066.7 | FAIL |
| 6 | rise | 14488.3 | 13317.3 | -1171.0 | -8.1 | 1.62 | 6932.0 | 6013.8 | FAIL |
| 6 | fall | 13437.4 | 12750.2 | -687.2 | -5.1 | 1.02 | 10630.6 | 10066.7 | FAIL |
| 7 | rise | 14488.3 | 13317.3 | -1171.0 | -8.1 | 1.62 | 6932.0 | 6013.8 | FAIL |
| 7 | fall | 13437.4 | 12750.2 | -687.3 | -5.1 | 1.02 | 10630.6 | 10066.7 | FAIL |
| 8 | rise | 14488.3 | 13317.3 | -1171.0 | -8.1 | 1.62 | 6932.1 | 6013.8 | - |
| 8 | fall | 13437.4 | 12750.2 | -687.2 | -5.1 | 1.02 | 10630.6 | 10066.7 | - |
| 9 | rise | 14488.3 | 13317.3 | -1171.0 | -8.1 | 1.62 | 6932.0 | 6013.8 | - |
| 9 | fall | 13437.4 | 12750.2 | -687.2 | -5.1 | 1.02 | 10630.6 | 10066.7 | - |
| 10 | rise | 14482.0 | 13317.3 | -1164.7 | -8.0 | 1.61 | 6924.7 | 6013.8 | - |
| 10 | fall | 13425.6 | 12750.2 | -675.4 | -5.0 | 1.01 | 10632.1 | 10066.7 | - |

Path of 10 stages, first output fall: ngspice 137409.3 ps, chain point 130337.1 ps (-5.1%).
Path of 10 stages, first output rise: ngspice 135354.1 ps, chain point 130337.1 ps (-3.7%).

Check failed; worst middle stage at 1.62 of its bound. Chain point: negative_unate, load 8.80 fF.

sg13g2_inv_1 A at typ_0p30V_25C ran in ngspice as a chain of 10 stages, each loaded by the next stage's A input and 3 x 2.183 fF, from a ramp at the chain point's slew; stages 4 to 7 must match the chain point's delays within 5% or 2 ps.

| Stage | Edge | ngspice delay (ps) | Chain delay (ps) | Chain - ngspice (ps) | (%) | Of bound | ngspice transition (ps) | Chain transition (ps) | Checked |
|---:|---|---:|---:|---:|---:|---:|---:|---:|---|
| 1 | rise | 118682.1 | 139070.0 | +20387.9 | +17.2 | 3.44 | 50549.1 | 65262.3 | - |
| 1 | fall | 135129.2 | 145602.0 | +10472.9 | +7.8 | 1.55 | 123269.4 | 122280.7 | - |
| 2 | rise | 148278.7 | 139070.0 | -9208.8 | -6.2 | 1.24 | 75073.9 | 65262.3 | - |
| 2 | fall | 138006.7 | 145602.0 | +7595.4 | +5.5 | 1.10 | 128042.1 | 122280.7 | - |
| 3 | rise | 150911.0 | 139070.0 | -11841.1 | -7.8 | 1.57 | 75809.3 | 65262.3 | - |
| 3 | fall | 149875.0 | 145602.0 | -4273.0 | -2.9 | 0.57 | 128374.9 | 122280.7 | - |
| 4 | rise | 150893.8 | 139070.0 | -11823.8 | -7.8 | 1.57 | 75839.1 | 65262.3 | FAIL |
| 4 | fall | 150078.1 | 145602.0 | -4476.1 | -3.0 | 0.60 | 128380.2 | 122280.7 | pass |
| 5 | rise | 150893.8 | 139070.0 | -11823.8 | -7.8 | 1.57 | 75838.7 | 65262.3 | FAIL |
| 5 | fall | 150082.9 | 145602.0 | -4480.9 | -3.0 | 0.60 | 128380.1 | 122280.7 | pass |
| 6 | rise | 150893.1 | 139070.0 | -11823.2 | -7.8 | 1.57 | 75839.7 | 65262.3 | FAIL |
| 6 | fall | 150082.1 | 145602.0 | -4480.1 | -3.0 | 0.60 | 128380.2 | 122280.7 | pass |
| 7 | rise | 150893.3 | 139070.0 | -11823.4 | -7.8 | 1.57 | 75839.8 | 65262.3 | FAIL |
| 7 | fall | 150083.0 | 145602.0 | -4480.9 | -3.0 | 0.60 | 128380.4 | 122280.7 | pass |
| 8 | rise | 150893.8 | 139070.0 | -11823.8 | -7.8 | 1.57 | 75838.8 | 65262.3 | - |
| 8 | fall | 150083.5 | 145602.0 | -4481.5 | -3.0 | 0.60 | 128380.1 | 122280.7 | - |
| 9 | rise | 150893.2 | 139070.0 | -11823.3 | -7.8 | 1.57 | 75840.0 | 65262.3 | - |
| 9 | fall | 150082.3 | 145602.0 | -4480.3 | -3.0 | 0.60 | 128380.6 | 122280.7 | - |
| 10 | rise | 150841.5 | 139070.0 | -11771.6 | -7.8 | 1.56 | 75802.0 | 65262.3 | - |
| 10 | fall | 149982.5 | 145602.0 | -4380.4 | -2.9 | 0.58 | 128755.7 | 122280.7 | - |

Path of 10 stages, first output fall: ngspice 1487053.3 ps, chain point 1423360.0 ps (-4.3%).
Path of 10 stages, first output rise: ngspice 1460506.3 ps, chain point 1423360.0 ps (-2.5%).

Check failed; worst middle stage at 1.57 of its bound. Chain point: negative_unate, load 8.73 fF.

sg13g2_nand2_1 A__B1 at typ_0p80V_25C ran in ngspice as a chain of 10 stages, each loaded by the next stage's A input and 3 x 2.546 fF, from a ramp at the chain point's slew; stages 4 to 7 must match the chain point's delays within 5% or 2 ps.

| Stage | Edge | ngspice delay (ps) | Chain delay (ps) | Chain - ngspice (ps) | (%) | Of bound | ngspice transition (ps) | Chain transition (ps) | Checked |
|---:|---|---:|---:|---:|---:|---:|---:|---:|---|
| 1 | rise | 232.1 | 249.9 | +17.8 | +7.7 | 1.53 | 132.0 | 153.7 | - |
| 1 | fall | 275.3 | 297.9 | +22.6 | +8.2 | 1.64 | 228.7 | 233.1 | - |
| 2 | rise | 260.9 | 249.9 | -11.1 | -4.2 | 0.85 | 164.3 | 153.7 | - |
| 2 | fall | 287.8 | 297.9 | +10.1 | +3.5 | 0.70 | 238.4 | 233.1 | - |
| 3 | rise | 264.3 | 249.9 | -14.4 | -5.4 | 1.09 | 165.3 | 153.7 | - |
| 3 | fall | 299.1 | 297.9 | -1.2 | -0.4 | 0.08 | 239.4 | 233.1 | - |
| 4 | rise | 264.4 | 249.9 | -14.5 | -5.5 | 1.10 | 165.4 | 153.7 | FAIL |
| 4 | fall | 299.4 | 297.9 | -1.5 | -0.5 | 0.10 | 239.5 | 233.1 | pass |
| 5 | rise | 264.4 | 249.9 | -14.5 | -5.5 | 1.10 | 165.4 | 153.7 | FAIL |
| 5 | fall | 299.4 | 297.9 | -1.5 | -0.5 | 0.10 | 239.5 | 233.1 | pass |
| 6 | rise | 264.4 | 249.9 | -14.5 | -5.5 | 1.10 | 165.4 | 153.7 | FAIL |
| 6 | fall | 299.4 | 297.9 | -1.5 | -0.5 | 0.10 | 239.5 | 233.1 | pass |
| 7 | rise | 264.4 | 249.9 | -14.5 | -5.5 | 1.10 | 165.4 | 153.7 | FAIL |
| 7 | fall | 299.4 | 297.9 | -1.5 | -0.5 | 0.10 | 239.5 | 233.1 | pass |
| 8 | rise | 264.4 | 249.9 | -14.5 | -5.5 | 1.10 | 165.4 | 153.7 | - |
| 8 | fall | 299.4 | 297.9 | -1.5 | -0.5 | 0.10 | 239.5 | 233.1 | - |
| 9 | rise | 264.4 | 249.9 | -14.5 | -5.5 | 1.10 | 165.4 | 153.7 | - |
| 9 | fall | 299.4 | 297.9 | -1.5 | -0.5 | 0.10 | 239.5 | 233.1 | - |
| 10 | rise | 264.3 | 249.9 | -14.4 | -5.5 | 1.09 | 165.5 | 153.7 | - |
| 10 | fall | 299.3 | 297.9 | -1.3 | -0.4 | 0.09 | 240.2 | 233.1 | - |

Path of 10 stages, first output fall: ngspice 2790.8 ps, chain point 2738.9 ps (-1.9%).
Path of 10 stages, first output rise: ngspice 2774.6 ps, chain point 2738.9 ps (-1.3%).

Check failed; worst middle stage at 1.10 of its bound. Chain point: negative_unate, load 10.19 fF.

sg13g2_nand2_1 A__B1 at typ_0p60V_25C ran in ngspice as a chain of 10 stages, each loaded by the next stage's A input and 3 x 2.378 fF, from a ramp at the chain point's slew; stages 4 to 7 must match the chain point's delays within 5% or 2 ps.

| Stage | Edge | ngspice delay (ps) | Chain delay (ps) | Chain - ngspice (ps) | (%) | Of bound | ngspice transition (ps) | Chain transition (ps) | Checked |
|---:|---|---:|---:|---:|---:|---:|---:|---:|---|
| 1 | rise | 882.9 | 974.3 | +91.4 | +10.3 | 2.07 | 389.9 | 478.5 | - |
| 1 | fall | 1066.0 | 1139.1 | +73.1 | +6.9 | 1.37 | 915.2 | 922.7 | - |
| 2 | rise | 1017.6 | 974.3 | -43.4 | -4.3 | 0.85 | 517.9 | 478.5 | - |
| 2 | fall | 1084.5 | 1139.1 | +54.6 | +5.0 | 1.01 | 936.8 | 922.7 | - |
| 3 | rise | 1029.8 | 974.3 | -55.5 | -5.4 | 1.08 | 520.8 | 478.5 | - |
| 3 | fall | 1138.1 | 1139.1 | +1.0 | +0.1 | 0.02 | 938.4 | 922.7 | - |
| 4 | rise | 1029.8 | 974.3 | -55.5 | -5.4 | 1.08 | 520.8 | 478.5 | FAIL |
| 4 | fall | 1138.9 | 1139.1 | +0.2 | +0.0 | 0.00 | 938.4 | 922.7 | pass |
| 5 | rise | 1029.8 | 974.3 | -55.5 | -5.4 | 1.08 | 520.8 | 478.5 | FAIL |
| 5 | fall | 1138.9 | 1139.1 | +0.2 | +0.0 | 0.00 | 938.4 | 922.7 | pass |
| 6 | rise | 1029.8 | 974.3 | -55.5 | -5.4 | 1.08 | 520.8 | 478.5 | FAIL |
| 6 | fall | 1138.9 | 1139.1 | +0.2 | +0.0 | 0.00 | 938.4 | 922.7 | pass |
| 7 | rise | 1029.8 | 974.3 | -55.5 | -5.4 | 1.08 | 520.8 | 478.5 | FAIL |
| 7 | fall | 1138.9 | 1139.1 | +0.2 | +0.0 | 0.00 | 938.4 | 922.7 | pass |
| 8 | rise | 1029.8 | 974.3 | -55.5 | -5.4 | 1.08 | 520.8 | 478.5 | - |
| 8 | fall | 1138.9 | 1139.1 | +0.2 | +0.0 | 0.00 | 938.4 | 922.7 | - |
| 9 | rise | 1029.8 | 974.3 | -55.5 | -5.4 | 1.08 | 520.9 | 478.5 | - |
| 9 | fall | 1138.9 | 1139.1 | +0.2 | +0.0 | 0.00 | 938.4 | 922.7 | - |
| 10 | rise | 1029.5 | 974.3 | -55.2 | -5.4 | 1.07 | 520.7 | 478.5 | - |
| 10 | fall | 1138.2 | 1139.1 | +0.9 | +0.1 | 0.02 | 939.9 | 922.7 | - |

Path of 10 stages, first output fall: ngspice 10757.5 ps, chain point 10567.1 ps (-1.8%).
Path of 10 stages, first output rise: ngspice 10641.7 ps, chain point 10567.1 ps (-0.7%).

Check failed; worst middle stage at 1.08 of its bound. Chain point: negative_unate, load 9.51 fF.

sg13g2_nor3_1 C__A0_B0 at typ_1p20V_25C ran in ngspice as a chain of 10 stages, each loaded by the next stage's C input and 3 x 2.731 fF, from a ramp at the chain point's slew; stages 4 to 7 must match the chain point's delays within 5% or 2 ps.

| Stage | Edge | ngspice delay (ps) | Chain delay (ps) | Chain - ngspice (ps) | (%) | Of bound | ngspice transition (ps) | Chain transition (ps) | Checked |
|---:|---|---:|---:|---:|---:|---:|---:|---:|---|
| 1 | rise | 159.3 | 163.3 | +4.0 | +2.5 | 0.50 | 189.1 | 176.3 | - |
| 1 | fall | 106.8 | 108.6 | +1.8 | +1.6 | 0.33 | 64.7 | 72.9 | - |
| 2 | rise | 156.1 | 163.3 | +7.2 | +4.6 | 0.92 | 190.1 | 176.3 | - |
| 2 | fall | 115.3 | 108.6 | -6.7 | -5.8 | 1.17 | 79.9 | 72.9 | - |
| 3 | rise | 162.4 | 163.3 | +0.9 | +0.5 | 0.11 | 190.6 | 176.3 | - |
| 3 | fall | 115.5 | 108.6 | -6.9 | -6.0 | 1.20 | 80.1 | 72.9 | - |
| 4 | rise | 162.5 | 163.3 | +0.8 | +0.5 | 0.10 | 190.6 | 176.3 | pass |
| 4 | fall | 115.5 | 108.6 | -6.9 | -6.0 | 1.20 | 80.1 | 72.9 | FAIL |
| 5 | rise | 162.5 | 163.3 | +0.8 | +0.5 | 0.10 | 190.6 | 176.3 | pass |
| 5 | fall | 115.5 | 108.6 | -6.9 | -6.0 | 1.20 | 80.1 | 72.9 | FAIL |
| 6 | rise | 162.5 | 163.3 | +0.8 | +0.5 | 0.10 | 190.6 | 176.3 | pass |
| 6 | fall | 115.5 | 108.6 | -6.9 | -6.0 | 1.20 | 80.1 | 72.9 | FAIL |
| 7 | rise | 162.5 | 163.3 | +0.8 | +0.5 | 0.10 | 190.6 | 176.3 | pass |
| 7 | fall | 115.5 | 108.6 | -6.9 | -6.0 | 1.20 | 80.1 | 72.9 | FAIL |
| 8 | rise | 162.5 | 163.3 | +0.8 | +0.5 | 0.10 | 190.6 | 176.3 | - |
| 8 | fall | 115.5 | 108.6 | -6.9 | -6.0 | 1.20 | 80.1 | 72.9 | - |
| 9 | rise | 162.5 | 163.3 | +0.8 | +0.5 | 0.10 | 190.6 | 176.3 | - |
| 9 | fall | 115.5 | 108.6 | -6.9 | -6.0 | 1.20 | 80.1 | 72.9 | - |
| 10 | rise | 162.5 | 163.3 | +0.8 | +0.5 | 0.10 | 193.9 | 176.3 | - |
| 10 | fall | 115.5 | 108.6 | -6.9 | -6.0 | 1.20 | 80.2 | 72.9 | - |

Path of 10 stages, first output fall: ngspice 1375.0 ps, chain point 1359.5 ps (-1.1%).
Path of 10 stages, first output rise: ngspice 1386.7 ps, chain point 1359.5 ps (-2.0%).

Check failed; worst middle stage at 1.20 of its bound. Chain point: negative_unate, load 10.93 fF.

### A stage behind a heavy load

sg13g2_inv_1 A at typ_1p20V_25C: stage 1, driven by a ramp at the chain point's slew, drives 0.3 pF and stage 2, and stage 2 drives stage 3 and 3 x 2.728 fF. Stage 2 is looked up at stage 1's table transition and 10.91 fF and must match ngspice within 5% or 2 ps.

| Stage 2 edge | Its slew | Quantity | Table | ngspice | Table - ngspice (%) | Of bound | Checked |
|---|---:|---|---:|---:|---:|---:|---|
| rise | 903.7 ps | delay | 217.8 ps | 225.3 ps | -3.3 | 0.67 | pass |
| rise | 903.7 ps | transition | 198.2 ps | 215.8 ps | -8.1 | 1.63 | FAIL |
| fall | 1.217 ns | delay | 252.7 ps | 259.8 ps | -2.7 | 0.55 | pass |
| fall | 1.217 ns | transition | 217.2 ps | 235.2 ps | -7.7 | 1.53 | FAIL |

Stage 1 fall transition into 302.7 fF from a 53.48 ps ramp: table 903.7 ps, ngspice 908.9 ps (-0.6%).
Stage 1 rise transition into 302.7 fF from a 44.64 ps ramp: table 1.217 ns, ngspice 1.224 ns (-0.6%).

Check failed; worst stage 2 figure at 1.63 of its bound.

sg13g2_inv_1 A at typ_0p30V_25C: stage 1, driven by a ramp at the chain point's slew, drives 0.3 pF and stage 2, and stage 2 drives stage 3 and 3 x 2.183 fF. Stage 2 is looked up at stage 1's table transition and 8.73 fF and must match ngspice within 5% or 2 ps.

| Stage 2 edge | Its slew | Quantity | Table | ngspice | Table - ngspice (%) | Of bound | Checked |
|---|---:|---|---:|---:|---:|---:|---|
| rise | 3.565 us | delay | 856.8 ns | 887.8 ns | -3.5 | 0.70 | pass |
| rise | 3.565 us | transition | 885.2 ns | 943.5 ns | -6.2 | 1.24 | FAIL |
| fall | 1.446 us | delay | 878.6 ns | 918.3 ns | -4.3 | 0.87 | pass |
| fall | 1.446 us | transition | 462.5 ns | 495.5 ns | -6.7 | 1.33 | FAIL |

Stage 1 fall transition into 302.2 fF from a 65.26 ns ramp: table 3.565 us, ngspice 3.586 us (-0.6%).
Stage 1 rise transition into 302.2 fF from a 122.3 ns ramp: table 1.446 us, ngspice 1.449 us (-0.2%).

Check failed; worst stage 2 figure at 1.33 of its bound.

### Pin capacitance against a delay-matched load

The chains are loaded by each state's pin capacitance, the input charge to the 50% crossing over half the swing. Here a library inv_1, loaded by its driver row's load less the pin, drives the real pin, and a copy of it drives a lumped capacitor that a secant moves until both reach 50% at the same time. The two must agree within 2%.

sg13g2_nand2_1 A__B1 at typ_1p20V_25C, slew 0.3294 ns and load 64.8 fF:

| Pin input | Charge to 50% (fF) | Delay-matched (fF) | Error (%) | Whole swing (fF) | Driver delay | Slew at the pin | Runs |
|---|---:|---:|---:|---:|---:|---:|---:|
| rise | 2.761 | 2.775 | +0.50 | 3.749 | 373.9 ps | 328.9 ps | 3 |
| fall | 2.669 | 2.683 | +0.51 | 3.750 | 404.2 ps | 329.5 ps | 3 |

sg13g2_nand2_1 A__B1 at typ_0p30V_25C, slew 816.9 ns and load 64.8 fF:

| Pin input | Charge to 50% (fF) | Delay-matched (fF) | Error (%) | Whole swing (fF) | Driver delay | Slew at the pin | Runs |
|---|---:|---:|---:|---:|---:|---:|---:|
| rise | 2.184 | 2.194 | +0.46 | 3.178 | 1.249 us | 816.5 ns | 3 |
| fall | 2.175 | 2.180 | +0.24 | 3.180 | 1.169 us | 818.4 ns | 3 |

sg13g2_nor3_1 C__A0_B0 at typ_1p20V_25C, slew 0.3294 ns and load 64.8 fF:

| Pin input | Charge to 50% (fF) | Delay-matched (fF) | Error (%) | Whole swing (fF) | Driver delay | Slew at the pin | Runs |
|---|---:|---:|---:|---:|---:|---:|---:|
| rise | 2.803 | 2.816 | +0.46 | 3.817 | 373.9 ps | 330 ps | 3 |
| fall | 2.660 | 2.672 | +0.45 | 3.818 | 404.1 ps | 328.4 ps | 3 |

## Chain points of the CI arcs

Each stage is loaded by four times the related pin's capacitance. In these inverting chains the rising stage is driven by the fall transition of the stage before and the other way round.

| arc | supply (V) | load (fF) | rise driven by (ps) | fall driven by (ps) | cell_rise (ps) | cell_fall (ps) | 10-stage path (ps) |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| sg13g2_inv_1 A | 1.20 | 10.91 | 44.64 | 53.48 | 62.35 | 61.96 | 621.5 |
| sg13g2_inv_1 A | 1.00 | 10.63 | 63.38 | 73.67 | 92.28 | 94.29 | 932.8 |
| sg13g2_inv_1 A | 0.80 | 10.20 | 117.5 | 126.6 | 176.1 | 185.3 | 1807 |
| sg13g2_inv_1 A | 0.60 | 9.53 | 419.3 | 374.7 | 612.1 | 648.8 | 6304 |
| sg13g2_inv_1 A | 0.50 | 9.11 | 1402 | 1051 | 1986 | 2013 | 1.999e+04 |
| sg13g2_inv_1 A | 0.40 | 8.80 | 1.007e+04 | 6014 | 1.332e+04 | 1.275e+04 | 1.303e+05 |
| sg13g2_inv_1 A | 0.30 | 8.73 | 1.223e+05 | 6.526e+04 | 1.391e+05 | 1.456e+05 | 1.423e+06 |
| sg13g2_nand2_1 A__B1 | 1.20 | 10.86 | 78.12 | 62.61 | 79.66 | 94.26 | 869.6 |
| sg13g2_nand2_1 A__B1 | 1.00 | 10.60 | 116.8 | 87.29 | 123.1 | 146.4 | 1347 |
| sg13g2_nand2_1 A__B1 | 0.80 | 10.19 | 233.1 | 153.7 | 249.9 | 297.9 | 2739 |
| sg13g2_nand2_1 A__B1 | 0.60 | 9.51 | 922.7 | 478.5 | 974.3 | 1139 | 1.057e+04 |
| sg13g2_nand2_1 A__B1 | 0.50 | 9.10 | 3368 | 1448 | 3526 | 3947 | 3.736e+04 |
| sg13g2_nand2_1 A__B1 | 0.40 | 8.79 | 2.577e+04 | 9717 | 2.563e+04 | 2.873e+04 | 2.718e+05 |
| sg13g2_nand2_1 A__B1 | 0.30 | 8.72 | 3.005e+05 | 1.17e+05 | 2.496e+05 | 3.256e+05 | 2.876e+06 |
| sg13g2_nor3_1 A__B0_C0 | 1.20 | 11.40 | 82.06 | 181.6 | 195.9 | 123.7 | 1598 |
| sg13g2_nor3_1 A__B0_C0 | 1.00 | 10.83 | 113.2 | 250.4 | 289.9 | 195.2 | 2426 |
| sg13g2_nor3_1 A__B0_C0 | 0.80 | 10.21 | 200.5 | 438.2 | 546.6 | 397 | 4718 |
| sg13g2_nor3_1 A__B0_C0 | 0.60 | 9.47 | 645 | 1334 | 1819 | 1440 | 1.629e+04 |
| sg13g2_nor3_1 A__B0_C0 | 0.50 | 9.05 | 1981 | 3764 | 5484 | 4473 | 4.978e+04 |
| sg13g2_nor3_1 A__B0_C0 | 0.40 | 8.80 | 1.307e+04 | 1.991e+04 | 3.178e+04 | 2.601e+04 | 2.889e+05 |
| sg13g2_nor3_1 A__B0_C0 | 0.30 | 9.07 | 1.629e+05 | 1.878e+05 | 3.087e+05 | 2.652e+05 | 2.87e+06 |
| sg13g2_xnor2_1 A__B0 | 1.20 | 20.34 | 151.5 | 202.6 | 219.5 | 204.1 | 2118 |
| sg13g2_xnor2_1 A__B0 | 1.00 | 19.18 | 217.8 | 274.4 | 327.3 | 321.2 | 3243 |
| sg13g2_xnor2_1 A__B0 | 0.80 | 18.01 | 418.1 | 470.1 | 635.4 | 658.5 | 6469 |
| sg13g2_xnor2_1 A__B0 | 0.60 | 16.63 | 1578 | 1402 | 2287 | 2487 | 2.387e+04 |
| sg13g2_xnor2_1 A__B0 | 0.50 | 15.86 | 5626 | 3972 | 7684 | 8315 | 7.999e+04 |
| sg13g2_xnor2_1 A__B0 | 0.40 | 15.38 | 4.297e+04 | 2.278e+04 | 5.214e+04 | 5.664e+04 | 5.439e+05 |
| sg13g2_xnor2_1 A__B0 | 0.30 | 15.75 | 5.201e+05 | 2.501e+05 | 5.169e+05 | 6.365e+05 | 5.767e+06 |

## Sensitivities of the CI arcs

| arc | edge | supply (V) | delay (ps) | k of the conducting devices (ps/mV) | relative k (1/V) | largest other |k| (ps/mV) |
| --- | --- | ---: | ---: | --- | --- | ---: |
| sg13g2_inv_1 A | rise | 1.20 | 62.61 | XP0 0.1158 | XP0 1.85 | 0.002219 |
| sg13g2_inv_1 A | rise | 1.00 | 92.72 | XP0 0.2259 | XP0 2.44 | 0.004567 |
| sg13g2_inv_1 A | rise | 0.80 | 176.5 | XP0 0.6064 | XP0 3.44 | 0.01031 |
| sg13g2_inv_1 A | rise | 0.60 | 614 | XP0 3.298 | XP0 5.37 | 0.03909 |
| sg13g2_inv_1 A | rise | 0.50 | 1994 | XP0 13.97 | XP0 7.01 | 0.126 |
| sg13g2_inv_1 A | rise | 0.40 | 1.341e+04 | XP0 117.5 | XP0 8.76 | 0.9711 |
| sg13g2_inv_1 A | rise | 0.30 | 1.399e+05 | XP0 1415 | XP0 10.1 | 14.42 |
| sg13g2_inv_1 A | fall | 1.20 | 62.21 | XN0 0.1241 | XN0 1.99 | 0.001413 |
| sg13g2_inv_1 A | fall | 1.00 | 94.67 | XN0 0.2474 | XN0 2.61 | 0.003588 |
| sg13g2_inv_1 A | fall | 0.80 | 185.9 | XN0 0.6875 | XN0 3.7 | 0.009251 |
| sg13g2_inv_1 A | fall | 0.60 | 651.2 | XN0 4.073 | XN0 6.25 | 0.04344 |
| sg13g2_inv_1 A | fall | 0.50 | 2014 | XN0 19.4 | XN0 9.63 | 0.1756 |
| sg13g2_inv_1 A | fall | 0.40 | 1.274e+04 | XN0 193.2 | XN0 15.2 | 1.707 |
| sg13g2_inv_1 A | fall | 0.30 | 1.456e+05 | XN0 2618 | XN0 18 | 30.06 |
| sg13g2_nand2_1 A__B1 | rise | 1.20 | 79.74 | XP0 0.1523 | XP0 1.91 | 0.0008116 |
| sg13g2_nand2_1 A__B1 | rise | 1.00 | 123.2 | XP0 0.3002 | XP0 2.44 | 0.00377 |
| sg13g2_nand2_1 A__B1 | rise | 0.80 | 250.8 | XP0 0.8245 | XP0 3.29 | 0.01082 |
| sg13g2_nand2_1 A__B1 | rise | 0.60 | 979.6 | XP0 4.703 | XP0 4.8 | 0.04811 |
| sg13g2_nand2_1 A__B1 | rise | 0.50 | 3539 | XP0 21.18 | XP0 5.99 | 0.1822 |
| sg13g2_nand2_1 A__B1 | rise | 0.40 | 2.571e+04 | XP0 189.7 | XP0 7.38 | 1.586 |
| sg13g2_nand2_1 A__B1 | rise | 0.30 | 2.518e+05 | XP0 2386 | XP0 9.48 | 15.61 |
| sg13g2_nand2_1 A__B1 | fall | 1.20 | 94.52 | XN0 0.1646, XN1 0.04346 | XN0 1.74, XN1 0.46 | 0.002698 |
| sg13g2_nand2_1 A__B1 | fall | 1.00 | 146.7 | XN0 0.3297, XN1 0.1109 | XN0 2.25, XN1 0.756 | 0.006939 |
| sg13g2_nand2_1 A__B1 | fall | 0.80 | 298.2 | XN0 0.9251, XN1 0.425 | XN0 3.1, XN1 1.43 | 0.01967 |
| sg13g2_nand2_1 A__B1 | fall | 0.60 | 1140 | XN0 5.733, XN1 4.156 | XN0 5.03, XN1 3.65 | 0.1133 |
| sg13g2_nand2_1 A__B1 | fall | 0.50 | 3947 | XN0 26.7, XN1 27.69 | XN0 6.76, XN1 7.01 | 0.5365 |
| sg13g2_nand2_1 A__B1 | fall | 0.40 | 2.872e+04 | XN0 248.1, XN1 326.8 | XN0 8.64, XN1 11.4 | 5.94 |
| sg13g2_nand2_1 A__B1 | fall | 0.30 | 3.255e+05 | XN0 3257, XN1 3830 | XN0 10, XN1 11.8 | 82.07 |
| sg13g2_nor3_1 A__B0_C0 | rise | 1.20 | 196 | XP0 0.195, XP1 0.1011, XP2 0.1643 | XP0 0.995, XP1 0.516, XP2 0.838 | 0.005727 |
| sg13g2_nor3_1 A__B0_C0 | rise | 1.00 | 289.6 | XP0 0.3739, XP1 0.2219, XP2 0.3192 | XP0 1.29, XP1 0.766, XP2 1.1 | 0.0096 |
| sg13g2_nor3_1 A__B0_C0 | rise | 0.80 | 546.7 | XP0 1.027, XP1 0.6919, XP2 0.8462 | XP0 1.88, XP1 1.27, XP2 1.55 | 0.02132 |
| sg13g2_nor3_1 A__B0_C0 | rise | 0.60 | 1822 | XP0 6.054, XP1 4.502, XP2 4.438 | XP0 3.32, XP1 2.47, XP2 2.44 | 0.0856 |
| sg13g2_nor3_1 A__B0_C0 | rise | 0.50 | 5489 | XP0 26.98, XP1 20.29, XP2 17.43 | XP0 4.91, XP1 3.7, XP2 3.18 | 0.2772 |
| sg13g2_nor3_1 A__B0_C0 | rise | 0.40 | 3.181e+04 | XP0 228.3, XP1 157.1, XP2 119.4 | XP0 7.18, XP1 4.94, XP2 3.75 | 1.86 |
| sg13g2_nor3_1 A__B0_C0 | rise | 0.30 | 3.091e+05 | XP0 2641, XP1 1515, XP2 1177 | XP0 8.54, XP1 4.9, XP2 3.81 | 22.13 |
| sg13g2_nor3_1 A__B0_C0 | fall | 1.20 | 124.1 | XN0 0.3103 | XN0 2.5 | 0.01105 |
| sg13g2_nor3_1 A__B0_C0 | fall | 1.00 | 196.2 | XN0 0.5644 | XN0 2.88 | 0.0226 |
| sg13g2_nor3_1 A__B0_C0 | fall | 0.80 | 400 | XN0 1.448 | XN0 3.62 | 0.06292 |
| sg13g2_nor3_1 A__B0_C0 | fall | 0.60 | 1452 | XN0 7.541 | XN0 5.19 | 0.3056 |
| sg13g2_nor3_1 A__B0_C0 | fall | 0.50 | 4495 | XN0 30.7 | XN0 6.83 | 1.036 |
| sg13g2_nor3_1 A__B0_C0 | fall | 0.40 | 2.609e+04 | XN0 255.2 | XN0 9.78 | 6.914 |
| sg13g2_nor3_1 A__B0_C0 | fall | 0.30 | 2.66e+05 | XN0 3474 | XN0 13.1 | 91.84 |
| sg13g2_xnor2_1 A__B0 | rise | 1.20 | 219.9 | XP2 0.3042, XP3 0.2053 | XP2 1.38, XP3 0.933 | 0.009506 |
| sg13g2_xnor2_1 A__B0 | rise | 1.00 | 327.8 | XP2 0.582, XP3 0.4026 | XP2 1.78, XP3 1.23 | 0.02412 |
| sg13g2_xnor2_1 A__B0 | rise | 0.80 | 635.6 | XP2 1.591, XP3 1.069 | XP2 2.5, XP3 1.68 | 0.07141 |
| sg13g2_xnor2_1 A__B0 | rise | 0.60 | 2291 | XP2 9.367, XP3 5.535 | XP2 4.09, XP3 2.42 | 0.3336 |
| sg13g2_xnor2_1 A__B0 | rise | 0.50 | 7702 | XP2 42.4, XP3 21.37 | XP2 5.51, XP3 2.78 | 1.131 |
| sg13g2_xnor2_1 A__B0 | rise | 0.40 | 5.238e+04 | XP2 375.1, XP3 143.5 | XP2 7.16, XP3 2.74 | 7.198 |
| sg13g2_xnor2_1 A__B0 | rise | 0.30 | 5.197e+05 | XP2 4617, XP3 1399 | XP2 8.88, XP3 2.69 | 85.8 |
| sg13g2_xnor2_1 A__B0 | fall | 1.20 | 205.5 | XN2 0.3791, XN3 0.138 | XN2 1.84, XN3 0.671 | 0.006771 |
| sg13g2_xnor2_1 A__B0 | fall | 1.00 | 321.8 | XN2 0.7083, XN3 0.3089 | XN2 2.2, XN3 0.96 | 0.01733 |
| sg13g2_xnor2_1 A__B0 | fall | 0.80 | 659.7 | XN2 1.908, XN3 0.9997 | XN2 2.89, XN3 1.52 | 0.05805 |
| sg13g2_xnor2_1 A__B0 | fall | 0.60 | 2494 | XN2 11.85, XN3 6.986 | XN2 4.75, XN3 2.8 | 0.3448 |
| sg13g2_xnor2_1 A__B0 | fall | 0.50 | 8323 | XN2 62.59, XN3 35.23 | XN2 7.52, XN3 4.23 | 1.437 |
| sg13g2_xnor2_1 A__B0 | fall | 0.40 | 5.666e+04 | XN2 658.8, XN3 346.5 | XN2 11.6, XN3 6.12 | 10.8 |
| sg13g2_xnor2_1 A__B0 | fall | 0.30 | 6.367e+05 | XN2 8127, XN3 4651 | XN2 12.8, XN3 7.3 | 104.3 |

## Relative k by supply

The relative k of eq. 3 of every arc of the build at its chain point, by supply, arc class and device type, for the devices on the conducting path and for the others.

| supply (V) | arc class | device | on the path | median (1/V) | least | largest | off the path | median (1/V) | least | largest |
| ---: | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| 1.20 | cell_rise | nMOS | 0 | - | - | - | 192 | -1.61e-12 | -0.117 | 1.34 |
| 1.20 | cell_rise | pMOS | 105 | 0.779 | 0.0749 | 1.91 | 87 | 1.73e-06 | -0.0955 | 0.644 |
| 1.20 | cell_fall | nMOS | 67 | 1.55 | 0.0995 | 2.64 | 125 | 5.74e-07 | -0.114 | 0.664 |
| 1.20 | cell_fall | pMOS | 0 | - | - | - | 192 | 1.96e-07 | -0.181 | 1.31 |
| 1.00 | cell_rise | nMOS | 0 | - | - | - | 192 | -8.06e-11 | -0.146 | 1.91 |
| 1.00 | cell_rise | pMOS | 105 | 1.01 | 0.12 | 2.45 | 87 | 2.83e-06 | -0.125 | 0.839 |
| 1.00 | cell_fall | nMOS | 67 | 1.97 | 0.164 | 3.05 | 125 | 9.03e-07 | -0.141 | 0.844 |
| 1.00 | cell_fall | pMOS | 0 | - | - | - | 192 | 1.88e-06 | -0.233 | 1.84 |
| 0.80 | cell_rise | nMOS | 0 | - | - | - | 192 | -5.47e-12 | -0.201 | 3.12 |
| 0.80 | cell_rise | pMOS | 105 | 1.41 | 0.22 | 3.44 | 87 | 5.62e-06 | -0.174 | 1.14 |
| 0.80 | cell_fall | nMOS | 67 | 2.78 | 0.301 | 3.7 | 125 | 1.9e-06 | -0.173 | 1.17 |
| 0.80 | cell_fall | pMOS | 0 | - | - | - | 192 | 1.21e-05 | -0.34 | 2.85 |
| 0.60 | cell_rise | nMOS | 0 | - | - | - | 192 | -9.37e-11 | -0.36 | 6.41 |
| 0.60 | cell_rise | pMOS | 105 | 2.36 | 0.442 | 5.37 | 87 | 1.78e-05 | -0.264 | 1.79 |
| 0.60 | cell_fall | nMOS | 67 | 4.38 | 0.717 | 6.25 | 125 | 1.02e-05 | -0.213 | 2.02 |
| 0.60 | cell_fall | pMOS | 0 | - | - | - | 192 | 5.86e-05 | -0.52 | 5.12 |
| 0.50 | cell_rise | nMOS | 0 | - | - | - | 192 | -4.76e-10 | -0.575 | 10.4 |
| 0.50 | cell_rise | pMOS | 105 | 3.18 | 0.618 | 7.01 | 87 | 4.68e-05 | -0.328 | 2.32 |
| 0.50 | cell_fall | nMOS | 67 | 6.02 | 1.42 | 9.63 | 125 | 3.18e-05 | -0.227 | 3.13 |
| 0.50 | cell_fall | pMOS | 0 | - | - | - | 192 | 0.000216 | -0.668 | 7.39 |
| 0.40 | cell_rise | nMOS | 0 | - | - | - | 192 | -6.97e-09 | -0.951 | 15.7 |
| 0.40 | cell_rise | pMOS | 105 | 4.39 | 0.745 | 8.93 | 87 | 0.000218 | -0.386 | 2.86 |
| 0.40 | cell_fall | nMOS | 67 | 9.06 | 2.93 | 15.2 | 125 | 0.000233 | -0.228 | 5.21 |
| 0.40 | cell_fall | pMOS | 0 | - | - | - | 192 | 0.00502 | -0.837 | 9.93 |
| 0.30 | cell_rise | nMOS | 0 | - | - | - | 192 | -1.31e-06 | -1.21 | 17.2 |
| 0.30 | cell_rise | pMOS | 105 | 4.63 | 0.746 | 10.5 | 87 | 0.00206 | -0.45 | 3.22 |
| 0.30 | cell_fall | nMOS | 67 | 10.4 | 3.51 | 18 | 125 | 0.00367 | -0.25 | 6.01 |
| 0.30 | cell_fall | pMOS | 0 | - | - | - | 192 | 0.0102 | -0.937 | 10.1 |

## Conducting-path rule

Devices on the conducting path from the output to its final rail, found from the netlist and the state, must have a positive k. Others are reported.

The rule was applied at the chain point to 1204 conducting devices (every arc, edge and device on the path), and 0 missed it. 20043 figures of devices off the path are negative, which the rule allows. The most negative is -1.513e+04 ps/mV (sg13g2_inv_1 A fall XP0 at slew2_load0, 0.30 V). At the points of the 3 by 3 subset, 2 figures of conducting devices are not positive. They are reported and not gated:

- sg13g2_a221oi_1 typ_1p20V_25C A1__A21_B10_B20_C10 rise slew2_load0: XP4: k -4.255 ps/V
- sg13g2_a221oi_1 typ_1p20V_25C A1__A21_B10_B20_C10 rise slew2_load0: XP1: k -4.255 ps/V

| arc | supply (V) | XN0 on the path | XN0 k at the chain point (ps/mV) |
| --- | ---: | --- | ---: |
| sg13g2_a221oi_1 C1__A11_A20_B10_B20 fall | 1.20 | no | -0.003766 |
| sg13g2_a221oi_1 C1__A11_A20_B10_B21 fall | 1.20 | no | -0.004296 |
| sg13g2_a221oi_1 C1__A11_A20_B11_B20 fall | 1.20 | no | -0.004732 |
| sg13g2_a221oi_1 C1__A11_A20_B10_B20 fall | 1.00 | no | -0.002318 |
| sg13g2_a221oi_1 C1__A11_A20_B10_B21 fall | 1.00 | no | -0.002665 |
| sg13g2_a221oi_1 C1__A11_A20_B11_B20 fall | 1.00 | no | -0.002993 |
| sg13g2_a221oi_1 C1__A11_A20_B10_B20 fall | 0.80 | no | -0.001059 |
| sg13g2_a221oi_1 C1__A11_A20_B10_B21 fall | 0.80 | no | -0.001149 |
| sg13g2_a221oi_1 C1__A11_A20_B11_B20 fall | 0.80 | no | -0.001216 |
| sg13g2_a221oi_1 C1__A11_A20_B10_B20 fall | 0.60 | no | -0.001228 |
| sg13g2_a221oi_1 C1__A11_A20_B10_B21 fall | 0.60 | no | -0.001375 |
| sg13g2_a221oi_1 C1__A11_A20_B11_B20 fall | 0.60 | no | -0.001409 |
| sg13g2_a221oi_1 C1__A11_A20_B10_B20 fall | 0.50 | no | -0.004106 |
| sg13g2_a221oi_1 C1__A11_A20_B10_B21 fall | 0.50 | no | -0.004947 |
| sg13g2_a221oi_1 C1__A11_A20_B11_B20 fall | 0.50 | no | -0.005136 |
| sg13g2_a221oi_1 C1__A11_A20_B10_B20 fall | 0.40 | no | -0.06822 |
| sg13g2_a221oi_1 C1__A11_A20_B10_B21 fall | 0.40 | no | -0.07779 |
| sg13g2_a221oi_1 C1__A11_A20_B11_B20 fall | 0.40 | no | -0.08069 |
| sg13g2_a221oi_1 C1__A11_A20_B10_B20 fall | 0.30 | no | -4.444 |
| sg13g2_a221oi_1 C1__A11_A20_B10_B21 fall | 0.30 | no | -4.936 |
| sg13g2_a221oi_1 C1__A11_A20_B11_B20 fall | 0.30 | no | -5.157 |

## Interpolation from the 3 by 3 subset

k of each conducting device interpolated bilinearly in log slew and log load from the 3 by 3 subset to the chain point, against the direct figure there, in percent of the direct figure. The last two columns interpolate linearly in slew and load instead. These are reported figures, not gates.

| supply (V) | conducting devices | median difference (%) | largest difference (%) | where | median, linear (%) | largest, linear (%) |
| ---: | ---: | ---: | ---: | --- | ---: | ---: |
| 1.20 | 172 | 142.6 | +240.9 | sg13g2_a221oi_1 C1__A10_A21_B10_B20 rise XP0 | 4.5 | +21.4 |
| 1.00 | 172 | 148.8 | +233.9 | sg13g2_inv_1 A rise XP0 | 6.3 | +20.6 |
| 0.80 | 172 | 154.5 | +244.4 | sg13g2_inv_1 A rise XP0 | 6.6 | +20.0 |
| 0.60 | 172 | 163.1 | +257.5 | sg13g2_inv_1 A rise XP0 | 7.2 | +22.1 |
| 0.50 | 172 | 172.9 | +268.7 | sg13g2_inv_1 A rise XP0 | 7.2 | +19.5 |
| 0.40 | 172 | 182.4 | +275.0 | sg13g2_inv_1 A rise XP0 | 8.7 | +25.2 |
| 0.30 | 172 | 188.6 | +263.1 | sg13g2_inv_1 A rise XP0 | 9.8 | +30.1 |

## Hand check

The sg13g2_inv_1 fall at 1.20 V is timed by XN0 alone. With the alpha-power fit of that device (alpha 1.981, VT 445.6 mV) and the chain point's input ramp of 89.1 ps, the ramp's part of the delay is 25.8 ps and the device's share is 36.4 ps of 62.21 ps. The hand estimate of k is 0.1206 ps/mV against 0.1241 ps/mV from ngspice, a ratio of 1.029, which must lie within a factor of 1.5 either way: pass.

## Large shift on the conducting nMOS

nor3_1 A falling with B and C low at its chain point, with +100 mV on XN0.

| supply (V) | arc | shift | nominal delay (ns) | shifted delay (ns) | slowdown |
| ---: | --- | --- | ---: | ---: | ---: |
| 1.20 | sg13g2_nor3_1 A__B0_C0 fall | +100 mV on XN0 | 0.1241 | 0.1577 | 1.27 |
| 1.00 | sg13g2_nor3_1 A__B0_C0 fall | +100 mV on XN0 | 0.1962 | 0.2611 | 1.33 |
| 0.80 | sg13g2_nor3_1 A__B0_C0 fall | +100 mV on XN0 | 0.4 | 0.5862 | 1.47 |
| 0.60 | sg13g2_nor3_1 A__B0_C0 fall | +100 mV on XN0 | 1.452 | 2.846 | 1.96 |
| 0.50 | sg13g2_nor3_1 A__B0_C0 fall | +100 mV on XN0 | 4.495 | 14.46 | 3.22 |
| 0.40 | sg13g2_nor3_1 A__B0_C0 fall | +100 mV on XN0 | 26.09 | 159.1 | 6.1 |
| 0.30 | sg13g2_nor3_1 A__B0_C0 fall | +100 mV on XN0 | 266 | 2148 | 8.08 |

## Runs

| supply (V) | cells | states | shifted runs | retried | model loads | CPU (s) |
| ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| 1.20 | 8 | 43 | 16221 | 0 | 8 | 815 |
| 1.00 | 8 | 43 | 16221 | 0 | 8 | 921 |
| 0.80 | 8 | 43 | 16221 | 0 | 8 | 892 |
| 0.60 | 8 | 43 | 16221 | 0 | 8 | 872 |
| 0.50 | 8 | 43 | 16221 | 0 | 8 | 809 |
| 0.40 | 8 | 43 | 16221 | 0 | 8 | 719 |
| 0.30 | 8 | 43 | 16221 | 0 | 8 | 706 |
