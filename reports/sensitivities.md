# Threshold sensitivities

Made by `make OUT=build CONFIG=mutad ARCS=all variation` from a build with the code of commit 242fcd1 (whose working tree differed only in documents), on 2026-12-22. Every arc's k is the central difference of its delay over plus and minus 10 mV on one transistor at a time, in one ngspice process per cell and supply, at the arc's chain point and at the first, middle and last slew and load of the supply's base axes. A positive shift raises the threshold's magnitude. The relative k of eq. 3 is k over the nominal delay at the chain point.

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
| sg13g2_a221oi_1 A1__A21_B10_B20_C10 | 1.20 | 0.71 | fall | -3.6 | -0.5 / -1.5 | yes | pass |
| sg13g2_a221oi_1 A1__A21_B10_B21_C10 | 1.20 | 0.72 | fall | -3.6 | -0.4 / -1.4 | yes | pass |
| sg13g2_a221oi_1 A1__A21_B11_B20_C10 | 1.20 | 0.48 | fall | -2.4 | -0.8 / -1.5 | yes | pass |
| sg13g2_a221oi_1 A2__A11_B10_B20_C10 | 1.20 | 0.66 | fall | -3.3 | -0.8 / -1.4 | yes | pass |
| sg13g2_a221oi_1 A2__A11_B10_B21_C10 | 1.20 | 0.68 | fall | -3.4 | -0.8 / -1.5 | yes | pass |
| sg13g2_a221oi_1 A2__A11_B11_B20_C10 | 1.20 | 0.45 | fall | -2.2 | -1.1 / -1.5 | yes | pass |
| sg13g2_a221oi_1 B1__A10_A20_B21_C10 | 1.20 | 0.68 | fall | -3.4 | -0.7 / -1.5 | yes | pass |
| sg13g2_a221oi_1 B1__A10_A21_B21_C10 | 1.20 | 0.73 | fall | -3.7 | -0.6 / -1.5 | yes | pass |
| sg13g2_a221oi_1 B1__A11_A20_B21_C10 | 1.20 | 0.54 | fall | -2.7 | -1.1 / -1.6 | yes | pass |
| sg13g2_a221oi_1 B2__A10_A20_B11_C10 | 1.20 | 0.62 | fall | -3.1 | -0.9 / -1.4 | yes | pass |
| sg13g2_a221oi_1 B2__A10_A21_B11_C10 | 1.20 | 0.71 | fall | -3.6 | -0.9 / -1.5 | yes | pass |
| sg13g2_a221oi_1 B2__A11_A20_B11_C10 | 1.20 | 0.48 | fall | -2.4 | -1.3 / -1.6 | yes | pass |
| sg13g2_a221oi_1 C1__A10_A20_B10_B20 | 1.20 | 1.07 | fall | -5.3 | -1.0 / -2.1 | yes | listed miss |
| sg13g2_a221oi_1 C1__A10_A20_B10_B21 | 1.20 | 1.11 | fall | -5.5 | -1.0 / -2.0 | yes | listed miss |
| sg13g2_a221oi_1 C1__A10_A20_B11_B20 | 1.20 | 0.85 | fall | -4.2 | -1.2 / -1.8 | yes | pass |
| sg13g2_a221oi_1 C1__A10_A21_B10_B20 | 1.20 | 1.18 | fall | -5.9 | -1.2 / -2.2 | yes | listed miss |
| sg13g2_a221oi_1 C1__A10_A21_B10_B21 | 1.20 | 1.22 | fall | -6.1 | -1.3 / -2.1 | yes | listed miss |
| sg13g2_a221oi_1 C1__A10_A21_B11_B20 | 1.20 | 0.98 | fall | -4.9 | -1.5 / -2.1 | yes | pass |
| sg13g2_a221oi_1 C1__A11_A20_B10_B20 | 1.20 | 0.92 | fall | -4.6 | -1.4 / -2.1 | yes | pass |
| sg13g2_a221oi_1 C1__A11_A20_B10_B21 | 1.20 | 0.98 | fall | -4.9 | -1.5 / -2.1 | yes | pass |
| sg13g2_a221oi_1 C1__A11_A20_B11_B20 | 1.20 | 0.74 | fall | -3.7 | -1.7 / -2.0 | yes | pass |
| sg13g2_buf_8 A | 1.20 | 0.21 | rise | -1.1 | +0.3 / -0.4 | yes | pass |
| sg13g2_inv_1 A | 1.20 | 0.68 | fall | -3.4 | -1.1 / -1.9 | yes | pass |
| sg13g2_inv_1 A | 1.00 | 0.70 | fall | -3.5 | -1.5 / -2.3 | yes | pass |
| sg13g2_inv_1 A | 0.80 | 0.92 | rise | -4.6 | -2.2 / -2.9 | yes | pass |
| sg13g2_inv_1 A | 0.60 | 1.38 | rise | -6.9 | -3.7 / -3.8 | yes | listed miss |
| sg13g2_inv_1 A | 0.50 | 1.60 | rise | -8.0 | -4.8 / -4.2 | yes | listed miss |
| sg13g2_inv_1 A | 0.40 | 1.61 | rise | -8.1 | -5.1 / -3.7 | yes | listed miss |
| sg13g2_inv_1 A | 0.30 | 1.56 | rise | -7.8 | -4.2 / -2.5 | yes | listed miss |
| sg13g2_mux2_1 A0__A10_S0 | 1.20 | 0.41 | rise | -2.0 | +1.3 / -1.5 | yes | pass |
| sg13g2_mux2_1 A0__A11_S0 | 1.20 | 0.14 | rise | -0.7 | +0.6 / -0.1 | yes | pass |
| sg13g2_mux2_1 A1__A00_S1 | 1.20 | 0.42 | rise | -2.1 | +1.3 / -1.5 | yes | pass |
| sg13g2_mux2_1 A1__A01_S1 | 1.20 | 0.14 | rise | -0.7 | +0.6 / -0.1 | yes | pass |
| sg13g2_mux2_1 S__A00_A11 | 1.20 | 0.56 | rise | -2.8 | -0.9 / -2.2 | yes | pass |
| sg13g2_mux2_1 S__A01_A10 | 1.20 | 0.27 | fall | -1.4 | -0.8 / -0.9 | yes | pass |
| sg13g2_nand2_1 A__B1 | 1.20 | 0.81 | rise | -4.0 | -1.3 / -1.2 | yes | pass |
| sg13g2_nand2_1 A__B1 | 1.00 | 0.93 | rise | -4.6 | -1.4 / -1.1 | yes | pass |
| sg13g2_nand2_1 A__B1 | 0.80 | 1.10 | rise | -5.5 | -1.8 / -1.3 | yes | listed miss |
| sg13g2_nand2_1 A__B1 | 0.60 | 1.07 | rise | -5.4 | -1.7 / -0.7 | yes | listed miss |
| sg13g2_nand2_1 A__B1 | 0.50 | 0.60 | rise | -3.0 | -0.5 / +1.1 | yes | pass |
| sg13g2_nand2_1 A__B1 | 0.40 | 0.41 | fall | +2.1 | +1.0 / +3.0 | yes | pass |
| sg13g2_nand2_1 A__B1 | 0.30 | 0.82 | rise | -4.1 | -0.4 / +1.4 | yes | pass |
| sg13g2_nand2_1 B__A1 | 1.20 | 0.78 | rise | -3.9 | -1.7 / -1.4 | yes | pass |
| sg13g2_nor3_1 A__B0_C0 | 1.20 | 0.87 | fall | -4.4 | -0.5 / -1.4 | yes | pass |
| sg13g2_nor3_1 A__B0_C0 | 1.00 | 0.88 | fall | -4.4 | -0.4 / -1.6 | yes | pass |
| sg13g2_nor3_1 A__B0_C0 | 0.80 | 0.84 | fall | -4.2 | -0.3 / -1.8 | yes | pass |
| sg13g2_nor3_1 A__B0_C0 | 0.60 | 0.49 | fall | -2.5 | +0.2 / -1.2 | yes | pass |
| sg13g2_nor3_1 A__B0_C0 | 0.50 | 0.35 | rise | -1.7 | +0.4 / -0.7 | yes | pass |
| sg13g2_nor3_1 A__B0_C0 | 0.40 | 0.61 | rise | -3.1 | -1.1 / -1.6 | yes | pass |
| sg13g2_nor3_1 A__B0_C0 | 0.30 | 0.81 | fall | -4.1 | -2.1 / -2.4 | yes | pass |
| sg13g2_nor3_1 B__A0_C0 | 1.20 | 0.96 | fall | -4.8 | -0.6 / -1.5 | yes | pass |
| sg13g2_nor3_1 C__A0_B0 | 1.20 | 1.19 | fall | -6.0 | -1.1 / -1.9 | yes | listed miss |
| sg13g2_o21ai_1 A1__A20_B11 | 1.20 | 0.37 | fall | -1.9 | -0.9 / -1.2 | yes | pass |
| sg13g2_o21ai_1 A2__A10_B11 | 1.20 | 0.52 | fall | -2.6 | -1.3 / -1.5 | yes | pass |
| sg13g2_o21ai_1 B1__A10_A21 | 1.20 | 0.78 | rise | -3.9 | -1.3 / -1.2 | yes | pass |
| sg13g2_o21ai_1 B1__A11_A20 | 1.20 | 0.67 | fall | -3.4 | -1.5 / -1.9 | yes | pass |
| sg13g2_o21ai_1 B1__A11_A21 | 1.20 | 0.56 | rise | -2.8 | -1.0 / -1.3 | yes | pass |
| sg13g2_xnor2_1 A__B0 | 1.20 | 0.51 | fall | -2.6 | -1.0 / -1.4 | yes | pass |
| sg13g2_xnor2_1 A__B0 | 1.00 | 0.43 | fall | -2.1 | -0.9 / -1.4 | yes | pass |
| sg13g2_xnor2_1 A__B0 | 0.80 | 0.37 | rise | -1.8 | -0.8 / -1.3 | yes | pass |
| sg13g2_xnor2_1 A__B0 | 0.60 | 0.48 | rise | -2.4 | -0.6 / -0.8 | yes | pass |
| sg13g2_xnor2_1 A__B0 | 0.50 | 0.28 | rise | -1.4 | +0.2 / +0.4 | yes | pass |
| sg13g2_xnor2_1 A__B0 | 0.40 | 0.28 | fall | +1.4 | +1.4 / +2.2 | yes | pass |
| sg13g2_xnor2_1 A__B0 | 0.30 | 0.46 | fall | +2.3 | +0.9 / +2.0 | yes | pass |
| sg13g2_xnor2_1 A__B1 | 1.20 | 0.38 | fall | -1.9 | -1.6 / -1.4 | yes | pass |
| sg13g2_xnor2_1 B__A0 | 1.20 | 0.47 | rise | -2.3 | -1.2 / -1.3 | yes | pass |
| sg13g2_xnor2_1 B__A1 | 1.20 | 0.65 | fall | -3.3 | -3.0 / -0.5 | yes | pass |

sg13g2_a221oi_1 C1__A10_A20_B10_B20 at typ_1p20V_25C ran in ngspice as a chain of 10 stages, each loaded by the next stage's C1 input and 3 x 2.700 fF, from a ramp at the chain point's slew; stages 4 to 7 must match the chain point's delays within 5% or 2 ps.

| Stage | Edge | ngspice delay (ps) | Chain delay (ps) | Chain - ngspice (ps) | (%) | Of bound | ngspice transition (ps) | Chain transition (ps) | Checked |
|---:|---|---:|---:|---:|---:|---:|---:|---:|---|
| 1 | rise | 109.7 | 113.9 | +4.2 | +3.8 | 0.76 | 119.0 | 115.4 | - |
| 1 | fall | 86.4 | 90.5 | +4.0 | +4.7 | 0.94 | 51.3 | 61.5 | - |
| 2 | rise | 107.5 | 113.9 | +6.4 | +5.9 | 1.18 | 120.7 | 115.4 | - |
| 2 | fall | 95.2 | 90.5 | -4.7 | -5.0 | 0.99 | 66.6 | 61.5 | - |
| 3 | rise | 114.0 | 113.9 | -0.1 | -0.1 | 0.02 | 121.4 | 115.4 | - |
| 3 | fall | 95.5 | 90.5 | -5.1 | -5.3 | 1.06 | 66.8 | 61.5 | - |
| 4 | rise | 114.0 | 113.9 | -0.1 | -0.1 | 0.02 | 121.4 | 115.4 | pass |
| 4 | fall | 95.5 | 90.5 | -5.1 | -5.3 | 1.06 | 66.8 | 61.5 | FAIL |
| 5 | rise | 114.1 | 113.9 | -0.1 | -0.1 | 0.03 | 121.5 | 115.4 | pass |
| 5 | fall | 95.6 | 90.5 | -5.1 | -5.3 | 1.06 | 66.8 | 61.5 | FAIL |
| 6 | rise | 114.1 | 113.9 | -0.1 | -0.1 | 0.02 | 121.4 | 115.4 | pass |
| 6 | fall | 95.6 | 90.5 | -5.1 | -5.3 | 1.06 | 66.8 | 61.5 | FAIL |
| 7 | rise | 114.1 | 113.9 | -0.1 | -0.1 | 0.03 | 121.4 | 115.4 | pass |
| 7 | fall | 95.6 | 90.5 | -5.1 | -5.3 | 1.07 | 66.8 | 61.5 | FAIL |
| 8 | rise | 114.1 | 113.9 | -0.1 | -0.1 | 0.02 | 121.4 | 115.4 | - |
| 8 | fall | 95.6 | 90.5 | -5.1 | -5.3 | 1.06 | 66.8 | 61.5 | - |
| 9 | rise | 114.1 | 113.9 | -0.1 | -0.1 | 0.02 | 121.4 | 115.4 | - |
| 9 | fall | 95.6 | 90.5 | -5.1 | -5.3 | 1.06 | 66.8 | 61.5 | - |
| 10 | rise | 114.0 | 113.9 | -0.1 | -0.1 | 0.02 | 122.7 | 115.4 | - |
| 10 | fall | 95.5 | 90.5 | -5.1 | -5.3 | 1.06 | 66.9 | 61.5 | - |

Path of 10 stages, first output fall: ngspice 1032.3 ps, chain point 1021.9 ps (-1.0%).
Path of 10 stages, first output rise: ngspice 1043.3 ps, chain point 1021.9 ps (-2.1%).

Check failed; worst middle stage at 1.07 of its bound. Chain point: negative_unate, load 10.80 fF.

sg13g2_a221oi_1 C1__A10_A20_B10_B21 at typ_1p20V_25C ran in ngspice as a chain of 10 stages, each loaded by the next stage's C1 input and 3 x 2.691 fF, from a ramp at the chain point's slew; stages 4 to 7 must match the chain point's delays within 5% or 2 ps.

| Stage | Edge | ngspice delay (ps) | Chain delay (ps) | Chain - ngspice (ps) | (%) | Of bound | ngspice transition (ps) | Chain transition (ps) | Checked |
|---:|---|---:|---:|---:|---:|---:|---:|---:|---|
| 1 | rise | 133.2 | 137.3 | +4.1 | +3.0 | 0.61 | 152.1 | 144.7 | - |
| 1 | fall | 97.4 | 100.5 | +3.0 | +3.1 | 0.62 | 57.9 | 67.6 | - |
| 2 | rise | 130.2 | 137.3 | +7.1 | +5.4 | 1.09 | 153.3 | 144.7 | - |
| 2 | fall | 106.1 | 100.5 | -5.6 | -5.3 | 1.06 | 73.6 | 67.6 | - |
| 3 | rise | 136.9 | 137.3 | +0.4 | +0.3 | 0.06 | 154.0 | 144.7 | - |
| 3 | fall | 106.4 | 100.5 | -5.9 | -5.5 | 1.11 | 73.7 | 67.6 | - |
| 4 | rise | 136.9 | 137.3 | +0.4 | +0.3 | 0.05 | 154.0 | 144.7 | pass |
| 4 | fall | 106.4 | 100.5 | -5.9 | -5.5 | 1.11 | 73.8 | 67.6 | FAIL |
| 5 | rise | 136.9 | 137.3 | +0.3 | +0.3 | 0.05 | 154.0 | 144.7 | pass |
| 5 | fall | 106.4 | 100.5 | -5.9 | -5.5 | 1.11 | 73.8 | 67.6 | FAIL |
| 6 | rise | 136.9 | 137.3 | +0.3 | +0.3 | 0.05 | 154.0 | 144.7 | pass |
| 6 | fall | 106.4 | 100.5 | -5.9 | -5.5 | 1.11 | 73.8 | 67.6 | FAIL |
| 7 | rise | 136.9 | 137.3 | +0.3 | +0.3 | 0.05 | 154.0 | 144.7 | pass |
| 7 | fall | 106.4 | 100.5 | -5.9 | -5.5 | 1.11 | 73.8 | 67.6 | FAIL |
| 8 | rise | 136.9 | 137.3 | +0.3 | +0.3 | 0.05 | 154.0 | 144.7 | - |
| 8 | fall | 106.4 | 100.5 | -5.9 | -5.5 | 1.11 | 73.8 | 67.6 | - |
| 9 | rise | 136.9 | 137.3 | +0.3 | +0.3 | 0.05 | 154.0 | 144.7 | - |
| 9 | fall | 106.4 | 100.5 | -5.9 | -5.5 | 1.11 | 73.8 | 67.6 | - |
| 10 | rise | 136.9 | 137.3 | +0.4 | +0.3 | 0.05 | 156.1 | 144.7 | - |
| 10 | fall | 106.4 | 100.5 | -5.9 | -5.5 | 1.11 | 73.9 | 67.6 | - |

Path of 10 stages, first output fall: ngspice 1200.9 ps, chain point 1188.8 ps (-1.0%).
Path of 10 stages, first output rise: ngspice 1212.5 ps, chain point 1188.8 ps (-2.0%).

Check failed; worst middle stage at 1.11 of its bound. Chain point: negative_unate, load 10.76 fF.

sg13g2_a221oi_1 C1__A10_A21_B10_B20 at typ_1p20V_25C ran in ngspice as a chain of 10 stages, each loaded by the next stage's C1 input and 3 x 2.692 fF, from a ramp at the chain point's slew; stages 4 to 7 must match the chain point's delays within 5% or 2 ps.

| Stage | Edge | ngspice delay (ps) | Chain delay (ps) | Chain - ngspice (ps) | (%) | Of bound | ngspice transition (ps) | Chain transition (ps) | Checked |
|---:|---|---:|---:|---:|---:|---:|---:|---:|---|
| 1 | rise | 130.2 | 134.4 | +4.2 | +3.2 | 0.64 | 154.0 | 146.1 | - |
| 1 | fall | 98.0 | 100.9 | +3.0 | +3.0 | 0.60 | 58.4 | 67.9 | - |
| 2 | rise | 127.2 | 134.4 | +7.2 | +5.7 | 1.13 | 155.2 | 146.1 | - |
| 2 | fall | 107.0 | 100.9 | -6.1 | -5.7 | 1.14 | 74.6 | 67.9 | - |
| 3 | rise | 134.2 | 134.4 | +0.2 | +0.2 | 0.03 | 155.7 | 146.1 | - |
| 3 | fall | 107.3 | 100.9 | -6.3 | -5.9 | 1.18 | 74.8 | 67.9 | - |
| 4 | rise | 134.3 | 134.4 | +0.2 | +0.1 | 0.03 | 155.7 | 146.1 | pass |
| 4 | fall | 107.3 | 100.9 | -6.3 | -5.9 | 1.18 | 74.8 | 67.9 | FAIL |
| 5 | rise | 134.3 | 134.4 | +0.2 | +0.1 | 0.02 | 155.7 | 146.1 | pass |
| 5 | fall | 107.3 | 100.9 | -6.3 | -5.9 | 1.18 | 74.8 | 67.9 | FAIL |
| 6 | rise | 134.3 | 134.4 | +0.2 | +0.1 | 0.02 | 155.7 | 146.1 | pass |
| 6 | fall | 107.3 | 100.9 | -6.3 | -5.9 | 1.18 | 74.8 | 67.9 | FAIL |
| 7 | rise | 134.3 | 134.4 | +0.2 | +0.1 | 0.02 | 155.7 | 146.1 | pass |
| 7 | fall | 107.3 | 100.9 | -6.3 | -5.9 | 1.18 | 74.8 | 67.9 | FAIL |
| 8 | rise | 134.3 | 134.4 | +0.2 | +0.1 | 0.02 | 155.7 | 146.1 | - |
| 8 | fall | 107.3 | 100.9 | -6.3 | -5.9 | 1.18 | 74.8 | 67.9 | - |
| 9 | rise | 134.3 | 134.4 | +0.2 | +0.1 | 0.02 | 155.7 | 146.1 | - |
| 9 | fall | 107.3 | 100.9 | -6.3 | -5.9 | 1.18 | 74.8 | 67.9 | - |
| 10 | rise | 134.2 | 134.4 | +0.2 | +0.1 | 0.03 | 157.9 | 146.1 | - |
| 10 | fall | 107.3 | 100.9 | -6.3 | -5.9 | 1.18 | 74.9 | 67.9 | - |

Path of 10 stages, first output fall: ngspice 1191.3 ps, chain point 1176.7 ps (-1.2%).
Path of 10 stages, first output rise: ngspice 1203.3 ps, chain point 1176.7 ps (-2.2%).

Check failed; worst middle stage at 1.18 of its bound. Chain point: negative_unate, load 10.77 fF.

sg13g2_a221oi_1 C1__A10_A21_B10_B21 at typ_1p20V_25C ran in ngspice as a chain of 10 stages, each loaded by the next stage's C1 input and 3 x 2.684 fF, from a ramp at the chain point's slew; stages 4 to 7 must match the chain point's delays within 5% or 2 ps.

| Stage | Edge | ngspice delay (ps) | Chain delay (ps) | Chain - ngspice (ps) | (%) | Of bound | ngspice transition (ps) | Chain transition (ps) | Checked |
|---:|---|---:|---:|---:|---:|---:|---:|---:|---|
| 1 | rise | 154.1 | 158.1 | +4.0 | +2.6 | 0.52 | 187.6 | 175.2 | - |
| 1 | fall | 107.7 | 109.7 | +2.0 | +1.8 | 0.37 | 65.1 | 73.6 | - |
| 2 | rise | 150.8 | 158.1 | +7.3 | +4.8 | 0.97 | 188.5 | 175.2 | - |
| 2 | fall | 116.6 | 109.7 | -6.9 | -5.9 | 1.19 | 81.1 | 73.6 | - |
| 3 | rise | 157.5 | 158.1 | +0.6 | +0.4 | 0.07 | 188.9 | 175.2 | - |
| 3 | fall | 116.8 | 109.7 | -7.1 | -6.1 | 1.22 | 81.2 | 73.6 | - |
| 4 | rise | 157.5 | 158.1 | +0.6 | +0.4 | 0.07 | 188.9 | 175.2 | pass |
| 4 | fall | 116.9 | 109.7 | -7.1 | -6.1 | 1.22 | 81.3 | 73.6 | FAIL |
| 5 | rise | 157.5 | 158.1 | +0.6 | +0.4 | 0.07 | 188.9 | 175.2 | pass |
| 5 | fall | 116.8 | 109.7 | -7.1 | -6.1 | 1.22 | 81.3 | 73.6 | FAIL |
| 6 | rise | 157.5 | 158.1 | +0.5 | +0.3 | 0.07 | 188.9 | 175.2 | pass |
| 6 | fall | 116.8 | 109.7 | -7.1 | -6.1 | 1.22 | 81.3 | 73.6 | FAIL |
| 7 | rise | 157.5 | 158.1 | +0.5 | +0.3 | 0.07 | 188.9 | 175.2 | pass |
| 7 | fall | 116.9 | 109.7 | -7.1 | -6.1 | 1.22 | 81.3 | 73.6 | FAIL |
| 8 | rise | 157.5 | 158.1 | +0.6 | +0.4 | 0.07 | 188.9 | 175.2 | - |
| 8 | fall | 116.8 | 109.7 | -7.1 | -6.1 | 1.22 | 81.3 | 73.6 | - |
| 9 | rise | 157.5 | 158.1 | +0.6 | +0.4 | 0.07 | 188.9 | 175.2 | - |
| 9 | fall | 116.8 | 109.7 | -7.1 | -6.1 | 1.22 | 81.3 | 73.6 | - |
| 10 | rise | 157.5 | 158.1 | +0.6 | +0.4 | 0.07 | 192.1 | 175.2 | - |
| 10 | fall | 116.8 | 109.7 | -7.1 | -6.1 | 1.22 | 81.4 | 73.6 | - |

Path of 10 stages, first output fall: ngspice 1356.0 ps, chain point 1339.0 ps (-1.3%).
Path of 10 stages, first output rise: ngspice 1368.1 ps, chain point 1339.0 ps (-2.1%).

Check failed; worst middle stage at 1.22 of its bound. Chain point: negative_unate, load 10.74 fF.

sg13g2_inv_1 A at typ_0p60V_25C ran in ngspice as a chain of 10 stages, each loaded by the next stage's A input and 3 x 2.382 fF, from a ramp at the chain point's slew; stages 4 to 7 must match the chain point's delays within 5% or 2 ps.

| Stage | Edge | ngspice delay (ps) | Chain delay (ps) | Chain - ngspice (ps) | (%) | Of bound | ngspice transition (ps) | Chain transition (ps) | Checked |
|---:|---|---:|---:|---:|---:|---:|---:|---:|---|
| 1 | rise | 554.8 | 612.3 | +57.5 | +10.4 | 2.07 | 352.3 | 375.0 | - |
| 1 | fall | 570.1 | 649.1 | +78.9 | +13.8 | 2.77 | 399.7 | 419.6 | - |
| 2 | rise | 633.6 | 612.3 | -21.3 | -3.4 | 0.67 | 396.4 | 375.0 | - |
| 2 | fall | 658.0 | 649.1 | -9.0 | -1.4 | 0.27 | 446.6 | 419.6 | - |
| 3 | rise | 657.1 | 612.3 | -44.8 | -6.8 | 1.36 | 399.3 | 375.0 | - |
| 3 | fall | 678.6 | 649.1 | -29.6 | -4.4 | 0.87 | 448.7 | 419.6 | - |
| 4 | rise | 657.6 | 612.3 | -45.2 | -6.9 | 1.38 | 399.5 | 375.0 | FAIL |
| 4 | fall | 679.0 | 649.1 | -30.0 | -4.4 | 0.88 | 448.8 | 419.6 | pass |
| 5 | rise | 657.6 | 612.3 | -45.3 | -6.9 | 1.38 | 399.4 | 375.0 | FAIL |
| 5 | fall | 679.2 | 649.1 | -30.1 | -4.4 | 0.89 | 448.8 | 419.6 | pass |
| 6 | rise | 657.6 | 612.3 | -45.3 | -6.9 | 1.38 | 399.5 | 375.0 | FAIL |
| 6 | fall | 679.2 | 649.1 | -30.1 | -4.4 | 0.89 | 448.7 | 419.6 | pass |
| 7 | rise | 657.6 | 612.3 | -45.2 | -6.9 | 1.38 | 399.5 | 375.0 | FAIL |
| 7 | fall | 679.2 | 649.1 | -30.1 | -4.4 | 0.89 | 448.8 | 419.6 | pass |
| 8 | rise | 657.6 | 612.3 | -45.3 | -6.9 | 1.38 | 399.4 | 375.0 | - |
| 8 | fall | 679.2 | 649.1 | -30.1 | -4.4 | 0.89 | 448.8 | 419.6 | - |
| 9 | rise | 657.4 | 612.3 | -45.1 | -6.9 | 1.37 | 399.4 | 375.0 | - |
| 9 | fall | 679.2 | 649.1 | -30.1 | -4.4 | 0.89 | 448.7 | 419.6 | - |
| 10 | rise | 657.2 | 612.3 | -44.9 | -6.8 | 1.37 | 399.3 | 375.0 | - |
| 10 | fall | 678.6 | 649.1 | -29.6 | -4.4 | 0.87 | 448.8 | 419.6 | - |

Path of 10 stages, first output fall: ngspice 6549.9 ps, chain point 6306.9 ps (-3.7%).
Path of 10 stages, first output rise: ngspice 6558.5 ps, chain point 6306.9 ps (-3.8%).

Check failed; worst middle stage at 1.38 of its bound. Chain point: negative_unate, load 9.53 fF.

sg13g2_inv_1 A at typ_0p50V_25C ran in ngspice as a chain of 10 stages, each loaded by the next stage's A input and 3 x 2.278 fF, from a ramp at the chain point's slew; stages 4 to 7 must match the chain point's delays within 5% or 2 ps.

| Stage | Edge | ngspice delay (ps) | Chain delay (ps) | Chain - ngspice (ps) | (%) | Of bound | ngspice transition (ps) | Chain transition (ps) | Checked |
|---:|---|---:|---:|---:|---:|---:|---:|---:|---|
| 1 | rise | 1732.1 | 1986.3 | +254.2 | +14.7 | 2.94 | 973.4 | 1051.7 | - |
| 1 | fall | 1790.1 | 2013.8 | +223.7 | +12.5 | 2.50 | 1376.8 | 1402.1 | - |
| 2 | rise | 2087.3 | 1986.3 | -100.9 | -4.8 | 0.97 | 1148.3 | 1051.7 | - |
| 2 | fall | 2031.5 | 2013.8 | -17.7 | -0.9 | 0.17 | 1495.5 | 1402.1 | - |
| 3 | rise | 2158.6 | 1986.3 | -172.3 | -8.0 | 1.60 | 1156.9 | 1051.7 | - |
| 3 | fall | 2120.8 | 2013.8 | -107.0 | -5.0 | 1.01 | 1500.6 | 1402.1 | - |
| 4 | rise | 2159.0 | 1986.3 | -172.6 | -8.0 | 1.60 | 1157.1 | 1051.7 | FAIL |
| 4 | fall | 2122.3 | 2013.8 | -108.5 | -5.1 | 1.02 | 1500.5 | 1402.1 | FAIL |
| 5 | rise | 2159.0 | 1986.3 | -172.7 | -8.0 | 1.60 | 1157.1 | 1051.7 | FAIL |
| 5 | fall | 2122.5 | 2013.8 | -108.7 | -5.1 | 1.02 | 1500.6 | 1402.1 | FAIL |
| 6 | rise | 2159.0 | 1986.3 | -172.7 | -8.0 | 1.60 | 1157.0 | 1051.7 | FAIL |
| 6 | fall | 2122.4 | 2013.8 | -108.6 | -5.1 | 1.02 | 1500.7 | 1402.1 | FAIL |
| 7 | rise | 2158.9 | 1986.3 | -172.6 | -8.0 | 1.60 | 1156.9 | 1051.7 | FAIL |
| 7 | fall | 2122.4 | 2013.8 | -108.6 | -5.1 | 1.02 | 1500.7 | 1402.1 | FAIL |
| 8 | rise | 2158.9 | 1986.3 | -172.6 | -8.0 | 1.60 | 1157.0 | 1051.7 | - |
| 8 | fall | 2122.4 | 2013.8 | -108.6 | -5.1 | 1.02 | 1500.6 | 1402.1 | - |
| 9 | rise | 2159.0 | 1986.3 | -172.7 | -8.0 | 1.60 | 1157.2 | 1051.7 | - |
| 9 | fall | 2122.4 | 2013.8 | -108.6 | -5.1 | 1.02 | 1500.6 | 1402.1 | - |
| 10 | rise | 2158.0 | 1986.3 | -171.7 | -8.0 | 1.59 | 1156.0 | 1051.7 | - |
| 10 | fall | 2120.7 | 2013.8 | -107.0 | -5.0 | 1.01 | 1500.0 | 1402.1 | - |

Path of 10 stages, first output fall: ngspice 21000.3 ps, chain point 20000.5 ps (-4.8%).
Path of 10 stages, first output rise: ngspice 20886.9 ps, chain point 20000.5 ps (-4.2%).

Check failed; worst middle stage at 1.60 of its bound. Chain point: negative_unate, load 9.11 fF.

sg13g2_inv_1 A at typ_0p40V_25C ran in ngspice as a chain of 10 stages, each loaded by the next stage's A input and 3 x 2.201 fF, from a ramp at the chain point's slew; stages 4 to 7 must match the chain point's delays within 5% or 2 ps.

| Stage | Edge | ngspice delay (ps) | Chain delay (ps) | Chain - ngspice (ps) | (%) | Of bound | ngspice transition (ps) | Chain transition (ps) | Checked |
|---:|---|---:|---:|---:|---:|---:|---:|---:|---|
| 1 | rise | 11103.9 | 13319.9 | +2216.0 | +20.0 | 3.99 | 5208.3 | 6019.1 | - |
| 1 | fall | 11599.1 | 12755.2 | +1156.1 | +10.0 | 1.99 | 10033.7 | 10071.1 | - |
| 2 | rise | 14128.9 | 13319.9 | -809.1 | -5.7 | 1.15 | 6879.2 | 6019.1 | - |
| 2 | fall | 12561.6 | 12755.2 | +193.7 | +1.5 | 0.31 | 10605.8 | 10071.1 | - |
| 3 | rise | 14489.1 | 13319.9 | -1169.3 | -8.1 | 1.61 | 6931.8 | 6019.1 | - |
| 3 | fall | 13425.9 | 12755.2 | -670.7 | -5.0 | 1.00 | 10630.2 | 10071.1 | - |
| 4 | rise | 14488.2 | 13319.9 | -1168.3 | -8.1 | 1.61 | 6934.7 | 6019.1 | FAIL |
| 4 | fall | 13437.3 | 12755.2 | -682.1 | -5.1 | 1.02 | 10630.9 | 10071.1 | FAIL |
| 5 | rise | 14488.2 | 13319.9 | -1168.3 | -8.1 | 1.61 | 6934.4 | 6019.1 | FAIL |
| 5 | fall | 13437.9 | 12755.2 | -682.6 | -5.1 | 1.02 | 10631.1 | 10071.1 | FAIL |
| 6 | rise | 14487.8 | 13319.9 | -1167.9 | -8.1 | 1.61 | 6934.6 | 6019.1 | FAIL |
| 6 | fall | 13437.7 | 12755.2 | -682.5 | -5.1 | 1.02 | 10630.8 | 10071.1 | FAIL |
| 7 | rise | 14487.9 | 13319.9 | -1168.1 | -8.1 | 1.61 | 6934.9 | 6019.1 | FAIL |
| 7 | fall | 13438.0 | 12755.2 | -682.7 | -5.1 | 1.02 | 10631.4 | 10071.1 | FAIL |
| 8 | rise | 14487.7 | 13319.9 | -1167.8 | -8.1 | 1.61 | 6933.5 | 6019.1 | - |
| 8 | fall | 13437.9 | 12755.2 | -682.7 | -5.1 | 1.02 | 10631.3 | 10071.1 | - |
| 9 | rise | 14487.8 | 13319.9 | -1167.9 | -8.1 | 1.61 | 6934.2 | 6019.1 | - |
| 9 | fall | 13437.9 | 12755.2 | -682.7 | -5.1 | 1.02 | 10631.6 | 10071.1 | - |
| 10 | rise | 14481.5 | 13319.9 | -1161.6 | -8.0 | 1.60 | 6925.5 | 6019.1 | - |
| 10 | fall | 13426.1 | 12755.2 | -670.9 | -5.0 | 1.00 | 10633.1 | 10071.1 | - |

Path of 10 stages, first output fall: ngspice 137412.8 ps, chain point 130375.5 ps (-5.1%).
Path of 10 stages, first output rise: ngspice 135357.6 ps, chain point 130375.5 ps (-3.7%).

Check failed; worst middle stage at 1.61 of its bound. Chain point: negative_unate, load 8.80 fF.

sg13g2_inv_1 A at typ_0p30V_25C ran in ngspice as a chain of 10 stages, each loaded by the next stage's A input and 3 x 2.183 fF, from a ramp at the chain point's slew; stages 4 to 7 must match the chain point's delays within 5% or 2 ps.

| Stage | Edge | ngspice delay (ps) | Chain delay (ps) | Chain - ngspice (ps) | (%) | Of bound | ngspice transition (ps) | Chain transition (ps) | Checked |
|---:|---|---:|---:|---:|---:|---:|---:|---:|---|
| 1 | rise | 118742.9 | 139131.3 | +20388.4 | +17.2 | 3.43 | 50623.9 | 65353.3 | - |
| 1 | fall | 135191.1 | 145697.8 | +10506.6 | +7.8 | 1.55 | 123283.1 | 122367.0 | - |
| 2 | rise | 148275.9 | 139131.3 | -9144.6 | -6.2 | 1.23 | 75112.6 | 65353.3 | - |
| 2 | fall | 138006.0 | 145697.8 | +7691.8 | +5.6 | 1.11 | 128048.5 | 122367.0 | - |
| 3 | rise | 150912.1 | 139131.3 | -11780.8 | -7.8 | 1.56 | 75824.8 | 65353.3 | - |
| 3 | fall | 149886.5 | 145697.8 | -4188.7 | -2.8 | 0.56 | 128387.6 | 122367.0 | - |
| 4 | rise | 150889.5 | 139131.3 | -11758.1 | -7.8 | 1.56 | 75874.2 | 65353.3 | FAIL |
| 4 | fall | 150083.3 | 145697.8 | -4385.5 | -2.9 | 0.58 | 128391.6 | 122367.0 | pass |
| 5 | rise | 150895.8 | 139131.3 | -11764.5 | -7.8 | 1.56 | 75853.9 | 65353.3 | FAIL |
| 5 | fall | 150095.7 | 145697.8 | -4397.9 | -2.9 | 0.59 | 128390.3 | 122367.0 | pass |
| 6 | rise | 150889.5 | 139131.3 | -11758.2 | -7.8 | 1.56 | 75872.3 | 65353.3 | FAIL |
| 6 | fall | 150089.9 | 145697.8 | -4392.1 | -2.9 | 0.59 | 128394.4 | 122367.0 | pass |
| 7 | rise | 150893.6 | 139131.3 | -11762.3 | -7.8 | 1.56 | 75859.2 | 65353.3 | FAIL |
| 7 | fall | 150094.5 | 145697.8 | -4396.7 | -2.9 | 0.59 | 128386.8 | 122367.0 | pass |
| 8 | rise | 150890.8 | 139131.3 | -11759.5 | -7.8 | 1.56 | 75866.7 | 65353.3 | - |
| 8 | fall | 150092.1 | 145697.8 | -4394.3 | -2.9 | 0.59 | 128395.0 | 122367.0 | - |
| 9 | rise | 150891.4 | 139131.3 | -11760.1 | -7.8 | 1.56 | 75867.6 | 65353.3 | - |
| 9 | fall | 150092.4 | 145697.8 | -4394.6 | -2.9 | 0.59 | 128383.2 | 122367.0 | - |
| 10 | rise | 150840.9 | 139131.3 | -11709.6 | -7.8 | 1.55 | 75819.7 | 65353.3 | - |
| 10 | fall | 149992.3 | 145697.8 | -4294.5 | -2.9 | 0.57 | 128769.8 | 122367.0 | - |

Path of 10 stages, first output fall: ngspice 1487146.7 ps, chain point 1424145.5 ps (-4.2%).
Path of 10 stages, first output rise: ngspice 1460599.4 ps, chain point 1424145.5 ps (-2.5%).

Check failed; worst middle stage at 1.56 of its bound. Chain point: negative_unate, load 8.73 fF.

sg13g2_nand2_1 A__B1 at typ_0p80V_25C ran in ngspice as a chain of 10 stages, each loaded by the next stage's A input and 3 x 2.546 fF, from a ramp at the chain point's slew; stages 4 to 7 must match the chain point's delays within 5% or 2 ps.

| Stage | Edge | ngspice delay (ps) | Chain delay (ps) | Chain - ngspice (ps) | (%) | Of bound | ngspice transition (ps) | Chain transition (ps) | Checked |
|---:|---|---:|---:|---:|---:|---:|---:|---:|---|
| 1 | rise | 232.1 | 249.9 | +17.8 | +7.6 | 1.53 | 132.2 | 153.8 | - |
| 1 | fall | 275.4 | 298.0 | +22.6 | +8.2 | 1.64 | 228.8 | 233.1 | - |
| 2 | rise | 260.9 | 249.9 | -11.0 | -4.2 | 0.85 | 164.3 | 153.8 | - |
| 2 | fall | 287.8 | 298.0 | +10.2 | +3.6 | 0.71 | 238.4 | 233.1 | - |
| 3 | rise | 264.3 | 249.9 | -14.4 | -5.4 | 1.09 | 165.4 | 153.8 | - |
| 3 | fall | 299.1 | 298.0 | -1.1 | -0.4 | 0.08 | 239.5 | 233.1 | - |
| 4 | rise | 264.4 | 249.9 | -14.5 | -5.5 | 1.09 | 165.4 | 153.8 | FAIL |
| 4 | fall | 299.4 | 298.0 | -1.4 | -0.5 | 0.09 | 239.5 | 233.1 | pass |
| 5 | rise | 264.4 | 249.9 | -14.5 | -5.5 | 1.09 | 165.4 | 153.8 | FAIL |
| 5 | fall | 299.4 | 298.0 | -1.4 | -0.5 | 0.09 | 239.5 | 233.1 | pass |
| 6 | rise | 264.4 | 249.9 | -14.5 | -5.5 | 1.10 | 165.4 | 153.8 | FAIL |
| 6 | fall | 299.4 | 298.0 | -1.4 | -0.5 | 0.09 | 239.5 | 233.1 | pass |
| 7 | rise | 264.3 | 249.9 | -14.5 | -5.5 | 1.09 | 165.4 | 153.8 | FAIL |
| 7 | fall | 299.4 | 298.0 | -1.4 | -0.5 | 0.09 | 239.5 | 233.1 | pass |
| 8 | rise | 264.3 | 249.9 | -14.5 | -5.5 | 1.09 | 165.4 | 153.8 | - |
| 8 | fall | 299.4 | 298.0 | -1.4 | -0.5 | 0.09 | 239.5 | 233.1 | - |
| 9 | rise | 264.4 | 249.9 | -14.5 | -5.5 | 1.09 | 165.4 | 153.8 | - |
| 9 | fall | 299.4 | 298.0 | -1.4 | -0.5 | 0.09 | 239.5 | 233.1 | - |
| 10 | rise | 264.3 | 249.9 | -14.4 | -5.4 | 1.09 | 165.5 | 153.8 | - |
| 10 | fall | 299.3 | 298.0 | -1.3 | -0.4 | 0.08 | 240.3 | 233.1 | - |

Path of 10 stages, first output fall: ngspice 2790.9 ps, chain point 2739.4 ps (-1.8%).
Path of 10 stages, first output rise: ngspice 2774.6 ps, chain point 2739.4 ps (-1.3%).

Check failed; worst middle stage at 1.10 of its bound. Chain point: negative_unate, load 10.19 fF.

sg13g2_nand2_1 A__B1 at typ_0p60V_25C ran in ngspice as a chain of 10 stages, each loaded by the next stage's A input and 3 x 2.378 fF, from a ramp at the chain point's slew; stages 4 to 7 must match the chain point's delays within 5% or 2 ps.

| Stage | Edge | ngspice delay (ps) | Chain delay (ps) | Chain - ngspice (ps) | (%) | Of bound | ngspice transition (ps) | Chain transition (ps) | Checked |
|---:|---|---:|---:|---:|---:|---:|---:|---:|---|
| 1 | rise | 883.2 | 974.6 | +91.3 | +10.3 | 2.07 | 390.2 | 479.0 | - |
| 1 | fall | 1066.3 | 1139.5 | +73.2 | +6.9 | 1.37 | 915.3 | 923.1 | - |
| 2 | rise | 1017.6 | 974.6 | -43.1 | -4.2 | 0.85 | 518.0 | 479.0 | - |
| 2 | fall | 1084.5 | 1139.5 | +55.0 | +5.1 | 1.01 | 936.9 | 923.1 | - |
| 3 | rise | 1029.8 | 974.6 | -55.3 | -5.4 | 1.07 | 521.0 | 479.0 | - |
| 3 | fall | 1138.1 | 1139.5 | +1.4 | +0.1 | 0.02 | 938.4 | 923.1 | - |
| 4 | rise | 1029.8 | 974.6 | -55.3 | -5.4 | 1.07 | 521.0 | 479.0 | FAIL |
| 4 | fall | 1138.9 | 1139.5 | +0.6 | +0.0 | 0.01 | 938.4 | 923.1 | pass |
| 5 | rise | 1029.8 | 974.6 | -55.3 | -5.4 | 1.07 | 521.0 | 479.0 | FAIL |
| 5 | fall | 1138.9 | 1139.5 | +0.6 | +0.0 | 0.01 | 938.5 | 923.1 | pass |
| 6 | rise | 1029.8 | 974.6 | -55.3 | -5.4 | 1.07 | 521.0 | 479.0 | FAIL |
| 6 | fall | 1138.9 | 1139.5 | +0.5 | +0.0 | 0.01 | 938.5 | 923.1 | pass |
| 7 | rise | 1029.8 | 974.6 | -55.3 | -5.4 | 1.07 | 521.1 | 479.0 | FAIL |
| 7 | fall | 1138.9 | 1139.5 | +0.5 | +0.0 | 0.01 | 938.5 | 923.1 | pass |
| 8 | rise | 1029.8 | 974.6 | -55.3 | -5.4 | 1.07 | 521.1 | 479.0 | - |
| 8 | fall | 1138.9 | 1139.5 | +0.5 | +0.0 | 0.01 | 938.4 | 923.1 | - |
| 9 | rise | 1029.8 | 974.6 | -55.3 | -5.4 | 1.07 | 521.0 | 479.0 | - |
| 9 | fall | 1138.9 | 1139.5 | +0.6 | +0.0 | 0.01 | 938.5 | 923.1 | - |
| 10 | rise | 1029.5 | 974.6 | -54.9 | -5.3 | 1.07 | 520.8 | 479.0 | - |
| 10 | fall | 1138.2 | 1139.5 | +1.2 | +0.1 | 0.02 | 940.0 | 923.1 | - |

Path of 10 stages, first output fall: ngspice 10757.7 ps, chain point 10570.1 ps (-1.7%).
Path of 10 stages, first output rise: ngspice 10641.9 ps, chain point 10570.1 ps (-0.7%).

Check failed; worst middle stage at 1.07 of its bound. Chain point: negative_unate, load 9.51 fF.

sg13g2_nor3_1 C__A0_B0 at typ_1p20V_25C ran in ngspice as a chain of 10 stages, each loaded by the next stage's C input and 3 x 2.731 fF, from a ramp at the chain point's slew; stages 4 to 7 must match the chain point's delays within 5% or 2 ps.

| Stage | Edge | ngspice delay (ps) | Chain delay (ps) | Chain - ngspice (ps) | (%) | Of bound | ngspice transition (ps) | Chain transition (ps) | Checked |
|---:|---|---:|---:|---:|---:|---:|---:|---:|---|
| 1 | rise | 159.4 | 163.3 | +4.0 | +2.5 | 0.50 | 189.1 | 176.5 | - |
| 1 | fall | 106.9 | 108.6 | +1.7 | +1.6 | 0.32 | 64.8 | 72.9 | - |
| 2 | rise | 156.1 | 163.3 | +7.2 | +4.6 | 0.92 | 190.1 | 176.5 | - |
| 2 | fall | 115.3 | 108.6 | -6.7 | -5.8 | 1.16 | 80.0 | 72.9 | - |
| 3 | rise | 162.5 | 163.3 | +0.9 | +0.5 | 0.11 | 190.6 | 176.5 | - |
| 3 | fall | 115.5 | 108.6 | -6.9 | -6.0 | 1.19 | 80.1 | 72.9 | - |
| 4 | rise | 162.5 | 163.3 | +0.8 | +0.5 | 0.10 | 190.6 | 176.5 | pass |
| 4 | fall | 115.5 | 108.6 | -6.9 | -6.0 | 1.19 | 80.2 | 72.9 | FAIL |
| 5 | rise | 162.5 | 163.3 | +0.8 | +0.5 | 0.10 | 190.6 | 176.5 | pass |
| 5 | fall | 115.5 | 108.6 | -6.9 | -6.0 | 1.19 | 80.2 | 72.9 | FAIL |
| 6 | rise | 162.5 | 163.3 | +0.8 | +0.5 | 0.10 | 190.6 | 176.5 | pass |
| 6 | fall | 115.5 | 108.6 | -6.9 | -6.0 | 1.19 | 80.2 | 72.9 | FAIL |
| 7 | rise | 162.5 | 163.3 | +0.8 | +0.5 | 0.10 | 190.6 | 176.5 | pass |
| 7 | fall | 115.5 | 108.6 | -6.9 | -6.0 | 1.19 | 80.2 | 72.9 | FAIL |
| 8 | rise | 162.5 | 163.3 | +0.8 | +0.5 | 0.10 | 190.6 | 176.5 | - |
| 8 | fall | 115.5 | 108.6 | -6.9 | -6.0 | 1.19 | 80.1 | 72.9 | - |
| 9 | rise | 162.5 | 163.3 | +0.8 | +0.5 | 0.10 | 190.6 | 176.5 | - |
| 9 | fall | 115.5 | 108.6 | -6.9 | -6.0 | 1.19 | 80.1 | 72.9 | - |
| 10 | rise | 162.5 | 163.3 | +0.8 | +0.5 | 0.10 | 193.9 | 176.5 | - |
| 10 | fall | 115.5 | 108.6 | -6.9 | -6.0 | 1.19 | 80.2 | 72.9 | - |

Path of 10 stages, first output fall: ngspice 1375.1 ps, chain point 1359.8 ps (-1.1%).
Path of 10 stages, first output rise: ngspice 1386.7 ps, chain point 1359.8 ps (-1.9%).

Check failed; worst middle stage at 1.19 of its bound. Chain point: negative_unate, load 10.93 fF.

### A stage behind a heavy load

sg13g2_inv_1 A at typ_1p20V_25C: stage 1, driven by a ramp at the chain point's slew, drives 0.3 pF and stage 2, and stage 2 drives stage 3 and 3 x 2.728 fF. Stage 2 is looked up at stage 1's table transition and 10.91 fF and must match ngspice within 5% or 2 ps.

| Stage 2 edge | Its slew | Quantity | Table | ngspice | Table - ngspice (%) | Of bound | Checked |
|---|---:|---|---:|---:|---:|---:|---|
| rise | 904.2 ps | delay | 217.8 ps | 225.3 ps | -3.3 | 0.66 | pass |
| rise | 904.2 ps | transition | 198.4 ps | 215.8 ps | -8.1 | 1.61 | FAIL |
| fall | 1.217 ns | delay | 252.6 ps | 259.8 ps | -2.8 | 0.55 | pass |
| fall | 1.217 ns | transition | 217.3 ps | 235.2 ps | -7.6 | 1.52 | FAIL |

Stage 1 fall transition into 302.7 fF from a 53.52 ps ramp: table 904.2 ps, ngspice 908.9 ps (-0.5%).
Stage 1 rise transition into 302.7 fF from a 44.68 ps ramp: table 1.217 ns, ngspice 1.224 ns (-0.6%).

Check failed; worst stage 2 figure at 1.61 of its bound.

sg13g2_inv_1 A at typ_0p30V_25C: stage 1, driven by a ramp at the chain point's slew, drives 0.3 pF and stage 2, and stage 2 drives stage 3 and 3 x 2.183 fF. Stage 2 is looked up at stage 1's table transition and 8.73 fF and must match ngspice within 5% or 2 ps.

| Stage 2 edge | Its slew | Quantity | Table | ngspice | Table - ngspice (%) | Of bound | Checked |
|---|---:|---|---:|---:|---:|---:|---|
| rise | 3.566 us | delay | 856.6 ns | 887.8 ns | -3.5 | 0.70 | pass |
| rise | 3.566 us | transition | 886.1 ns | 943.5 ns | -6.1 | 1.22 | FAIL |
| fall | 1.446 us | delay | 878.7 ns | 918.3 ns | -4.3 | 0.86 | pass |
| fall | 1.446 us | transition | 462.8 ns | 495.5 ns | -6.6 | 1.32 | FAIL |

Stage 1 fall transition into 302.2 fF from a 65.35 ns ramp: table 3.566 us, ngspice 3.586 us (-0.6%).
Stage 1 rise transition into 302.2 fF from a 122.4 ns ramp: table 1.446 us, ngspice 1.449 us (-0.2%).

Check failed; worst stage 2 figure at 1.32 of its bound.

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
| fall | 2.174 | 2.180 | +0.30 | 3.179 | 1.169 us | 818.4 ns | 3 |

sg13g2_nor3_1 C__A0_B0 at typ_1p20V_25C, slew 0.3294 ns and load 64.8 fF:

| Pin input | Charge to 50% (fF) | Delay-matched (fF) | Error (%) | Whole swing (fF) | Driver delay | Slew at the pin | Runs |
|---|---:|---:|---:|---:|---:|---:|---:|
| rise | 2.803 | 2.816 | +0.46 | 3.817 | 373.9 ps | 330 ps | 3 |
| fall | 2.660 | 2.672 | +0.45 | 3.818 | 404.1 ps | 328.4 ps | 3 |

## Chain points of the CI arcs

Each stage is loaded by four times the related pin's capacitance. In these inverting chains the rising stage is driven by the fall transition of the stage before and the other way round.

| arc | supply (V) | load (fF) | rise driven by (ps) | fall driven by (ps) | cell_rise (ps) | cell_fall (ps) | 10-stage path (ps) |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| sg13g2_inv_1 A | 1.20 | 10.91 | 44.68 | 53.52 | 62.37 | 61.97 | 621.7 |
| sg13g2_inv_1 A | 1.00 | 10.63 | 63.44 | 73.71 | 92.32 | 94.31 | 933.1 |
| sg13g2_inv_1 A | 0.80 | 10.20 | 117.6 | 126.6 | 176.1 | 185.3 | 1807 |
| sg13g2_inv_1 A | 0.60 | 9.53 | 419.6 | 375 | 612.3 | 649.1 | 6307 |
| sg13g2_inv_1 A | 0.50 | 9.11 | 1402 | 1052 | 1986 | 2014 | 2e+04 |
| sg13g2_inv_1 A | 0.40 | 8.80 | 1.007e+04 | 6019 | 1.332e+04 | 1.276e+04 | 1.304e+05 |
| sg13g2_inv_1 A | 0.30 | 8.73 | 1.224e+05 | 6.535e+04 | 1.391e+05 | 1.457e+05 | 1.424e+06 |
| sg13g2_nand2_1 A__B1 | 1.20 | 10.86 | 78.22 | 62.71 | 79.7 | 94.3 | 870 |
| sg13g2_nand2_1 A__B1 | 1.00 | 10.60 | 116.8 | 87.4 | 123.1 | 146.4 | 1348 |
| sg13g2_nand2_1 A__B1 | 0.80 | 10.19 | 233.1 | 153.8 | 249.9 | 298 | 2739 |
| sg13g2_nand2_1 A__B1 | 0.60 | 9.51 | 923.1 | 479 | 974.6 | 1139 | 1.057e+04 |
| sg13g2_nand2_1 A__B1 | 0.50 | 9.10 | 3369 | 1449 | 3526 | 3948 | 3.737e+04 |
| sg13g2_nand2_1 A__B1 | 0.40 | 8.79 | 2.577e+04 | 9725 | 2.563e+04 | 2.873e+04 | 2.718e+05 |
| sg13g2_nand2_1 A__B1 | 0.30 | 8.72 | 3.006e+05 | 1.171e+05 | 2.496e+05 | 3.256e+05 | 2.876e+06 |
| sg13g2_nor3_1 A__B0_C0 | 1.20 | 11.40 | 82.17 | 181.7 | 195.9 | 123.7 | 1598 |
| sg13g2_nor3_1 A__B0_C0 | 1.00 | 10.83 | 113.3 | 250.6 | 290 | 195.2 | 2426 |
| sg13g2_nor3_1 A__B0_C0 | 0.80 | 10.21 | 200.8 | 438.6 | 546.8 | 397.2 | 4720 |
| sg13g2_nor3_1 A__B0_C0 | 0.60 | 9.47 | 645.7 | 1335 | 1820 | 1440 | 1.63e+04 |
| sg13g2_nor3_1 A__B0_C0 | 0.50 | 9.05 | 1983 | 3767 | 5485 | 4475 | 4.98e+04 |
| sg13g2_nor3_1 A__B0_C0 | 0.40 | 8.80 | 1.308e+04 | 1.991e+04 | 3.178e+04 | 2.602e+04 | 2.89e+05 |
| sg13g2_nor3_1 A__B0_C0 | 0.30 | 9.07 | 1.63e+05 | 1.879e+05 | 3.088e+05 | 2.653e+05 | 2.87e+06 |
| sg13g2_xnor2_1 A__B0 | 1.20 | 20.34 | 151.6 | 202.7 | 219.5 | 204.2 | 2118 |
| sg13g2_xnor2_1 A__B0 | 1.00 | 19.18 | 218 | 274.5 | 327.4 | 321.3 | 3243 |
| sg13g2_xnor2_1 A__B0 | 0.80 | 18.01 | 418.4 | 470.4 | 635.6 | 658.6 | 6471 |
| sg13g2_xnor2_1 A__B0 | 0.60 | 16.63 | 1578 | 1403 | 2287 | 2488 | 2.388e+04 |
| sg13g2_xnor2_1 A__B0 | 0.50 | 15.86 | 5628 | 3975 | 7686 | 8316 | 8.001e+04 |
| sg13g2_xnor2_1 A__B0 | 0.40 | 15.38 | 4.299e+04 | 2.28e+04 | 5.215e+04 | 5.666e+04 | 5.441e+05 |
| sg13g2_xnor2_1 A__B0 | 0.30 | 15.75 | 5.203e+05 | 2.504e+05 | 5.17e+05 | 6.367e+05 | 5.768e+06 |

## Sensitivities of the CI arcs

| arc | edge | supply (V) | delay (ps) | k of the conducting devices (ps/mV) | relative k (1/V) | largest other |k| (ps/mV) |
| --- | --- | ---: | ---: | --- | --- | ---: |
| sg13g2_inv_1 A | rise | 1.20 | 62.64 | XP0 0.1155 | XP0 1.84 | 0.002204 |
| sg13g2_inv_1 A | rise | 1.00 | 92.77 | XP0 0.2253 | XP0 2.43 | 0.004532 |
| sg13g2_inv_1 A | rise | 0.80 | 176.6 | XP0 0.6059 | XP0 3.43 | 0.01028 |
| sg13g2_inv_1 A | rise | 0.60 | 614.2 | XP0 3.301 | XP0 5.37 | 0.03903 |
| sg13g2_inv_1 A | rise | 0.50 | 1995 | XP0 13.98 | XP0 7.01 | 0.1266 |
| sg13g2_inv_1 A | rise | 0.40 | 1.341e+04 | XP0 117.5 | XP0 8.76 | 0.9677 |
| sg13g2_inv_1 A | rise | 0.30 | 1.399e+05 | XP0 1415 | XP0 10.1 | 14.5 |
| sg13g2_inv_1 A | fall | 1.20 | 62.23 | XN0 0.1243 | XN0 2 | 0.001414 |
| sg13g2_inv_1 A | fall | 1.00 | 94.69 | XN0 0.2474 | XN0 2.61 | 0.003588 |
| sg13g2_inv_1 A | fall | 0.80 | 185.9 | XN0 0.688 | XN0 3.7 | 0.009235 |
| sg13g2_inv_1 A | fall | 0.60 | 651.6 | XN0 4.073 | XN0 6.25 | 0.04331 |
| sg13g2_inv_1 A | fall | 0.50 | 2015 | XN0 19.4 | XN0 9.63 | 0.1757 |
| sg13g2_inv_1 A | fall | 0.40 | 1.275e+04 | XN0 193.3 | XN0 15.2 | 1.692 |
| sg13g2_inv_1 A | fall | 0.30 | 1.457e+05 | XN0 2620 | XN0 18 | 29.82 |
| sg13g2_nand2_1 A__B1 | rise | 1.20 | 79.78 | XP0 0.1528 | XP0 1.91 | 0.0008071 |
| sg13g2_nand2_1 A__B1 | rise | 1.00 | 123.2 | XP0 0.3003 | XP0 2.44 | 0.003754 |
| sg13g2_nand2_1 A__B1 | rise | 0.80 | 250.9 | XP0 0.8242 | XP0 3.29 | 0.01082 |
| sg13g2_nand2_1 A__B1 | rise | 0.60 | 979.8 | XP0 4.704 | XP0 4.8 | 0.04817 |
| sg13g2_nand2_1 A__B1 | rise | 0.50 | 3539 | XP0 21.18 | XP0 5.99 | 0.1816 |
| sg13g2_nand2_1 A__B1 | rise | 0.40 | 2.572e+04 | XP0 189.9 | XP0 7.38 | 1.588 |
| sg13g2_nand2_1 A__B1 | rise | 0.30 | 2.518e+05 | XP0 2388 | XP0 9.48 | 15.83 |
| sg13g2_nand2_1 A__B1 | fall | 1.20 | 94.56 | XN0 0.1647, XN1 0.04345 | XN0 1.74, XN1 0.459 | 0.002698 |
| sg13g2_nand2_1 A__B1 | fall | 1.00 | 146.8 | XN0 0.3298, XN1 0.1108 | XN0 2.25, XN1 0.755 | 0.006943 |
| sg13g2_nand2_1 A__B1 | fall | 0.80 | 298.3 | XN0 0.9254, XN1 0.425 | XN0 3.1, XN1 1.42 | 0.01966 |
| sg13g2_nand2_1 A__B1 | fall | 0.60 | 1140 | XN0 5.733, XN1 4.153 | XN0 5.03, XN1 3.64 | 0.1131 |
| sg13g2_nand2_1 A__B1 | fall | 0.50 | 3948 | XN0 26.69, XN1 27.68 | XN0 6.76, XN1 7.01 | 0.5396 |
| sg13g2_nand2_1 A__B1 | fall | 0.40 | 2.873e+04 | XN0 248.4, XN1 326.6 | XN0 8.64, XN1 11.4 | 5.952 |
| sg13g2_nand2_1 A__B1 | fall | 0.30 | 3.256e+05 | XN0 3257, XN1 3826 | XN0 10, XN1 11.8 | 82.28 |
| sg13g2_nor3_1 A__B0_C0 | rise | 1.20 | 196 | XP0 0.1955, XP1 0.1013, XP2 0.1645 | XP0 0.997, XP1 0.517, XP2 0.839 | 0.005761 |
| sg13g2_nor3_1 A__B0_C0 | rise | 1.00 | 289.7 | XP0 0.3726, XP1 0.221, XP2 0.318 | XP0 1.29, XP1 0.763, XP2 1.1 | 0.009568 |
| sg13g2_nor3_1 A__B0_C0 | rise | 0.80 | 546.9 | XP0 1.026, XP1 0.6908, XP2 0.8449 | XP0 1.88, XP1 1.26, XP2 1.54 | 0.0213 |
| sg13g2_nor3_1 A__B0_C0 | rise | 0.60 | 1822 | XP0 6.048, XP1 4.495, XP2 4.432 | XP0 3.32, XP1 2.47, XP2 2.43 | 0.0857 |
| sg13g2_nor3_1 A__B0_C0 | rise | 0.50 | 5491 | XP0 26.98, XP1 20.29, XP2 17.44 | XP0 4.91, XP1 3.7, XP2 3.18 | 0.277 |
| sg13g2_nor3_1 A__B0_C0 | rise | 0.40 | 3.182e+04 | XP0 228.3, XP1 157, XP2 119.4 | XP0 7.18, XP1 4.94, XP2 3.75 | 1.852 |
| sg13g2_nor3_1 A__B0_C0 | rise | 0.30 | 3.092e+05 | XP0 2641, XP1 1515, XP2 1177 | XP0 8.54, XP1 4.9, XP2 3.81 | 22.13 |
| sg13g2_nor3_1 A__B0_C0 | fall | 1.20 | 124.1 | XN0 0.3112 | XN0 2.51 | 0.01122 |
| sg13g2_nor3_1 A__B0_C0 | fall | 1.00 | 196.2 | XN0 0.5654 | XN0 2.88 | 0.0225 |
| sg13g2_nor3_1 A__B0_C0 | fall | 0.80 | 400.1 | XN0 1.448 | XN0 3.62 | 0.06286 |
| sg13g2_nor3_1 A__B0_C0 | fall | 0.60 | 1453 | XN0 7.539 | XN0 5.19 | 0.3037 |
| sg13g2_nor3_1 A__B0_C0 | fall | 0.50 | 4498 | XN0 30.72 | XN0 6.83 | 1.037 |
| sg13g2_nor3_1 A__B0_C0 | fall | 0.40 | 2.61e+04 | XN0 255.2 | XN0 9.78 | 6.905 |
| sg13g2_nor3_1 A__B0_C0 | fall | 0.30 | 2.66e+05 | XN0 3474 | XN0 13.1 | 91.67 |
| sg13g2_xnor2_1 A__B0 | rise | 1.20 | 220 | XP2 0.3047, XP3 0.2054 | XP2 1.39, XP3 0.933 | 0.00958 |
| sg13g2_xnor2_1 A__B0 | rise | 1.00 | 327.9 | XP2 0.5829, XP3 0.4028 | XP2 1.78, XP3 1.23 | 0.02402 |
| sg13g2_xnor2_1 A__B0 | rise | 0.80 | 635.8 | XP2 1.591, XP3 1.069 | XP2 2.5, XP3 1.68 | 0.07142 |
| sg13g2_xnor2_1 A__B0 | rise | 0.60 | 2291 | XP2 9.369, XP3 5.535 | XP2 4.09, XP3 2.42 | 0.3337 |
| sg13g2_xnor2_1 A__B0 | rise | 0.50 | 7703 | XP2 42.41, XP3 21.38 | XP2 5.51, XP3 2.78 | 1.129 |
| sg13g2_xnor2_1 A__B0 | rise | 0.40 | 5.239e+04 | XP2 375.1, XP3 143.5 | XP2 7.16, XP3 2.74 | 7.182 |
| sg13g2_xnor2_1 A__B0 | rise | 0.30 | 5.198e+05 | XP2 4620, XP3 1398 | XP2 8.89, XP3 2.69 | 85.91 |
| sg13g2_xnor2_1 A__B0 | fall | 1.20 | 205.6 | XN2 0.3787, XN3 0.1376 | XN2 1.84, XN3 0.67 | 0.006785 |
| sg13g2_xnor2_1 A__B0 | fall | 1.00 | 321.8 | XN2 0.7084, XN3 0.3091 | XN2 2.2, XN3 0.961 | 0.01733 |
| sg13g2_xnor2_1 A__B0 | fall | 0.80 | 659.8 | XN2 1.908, XN3 0.9994 | XN2 2.89, XN3 1.51 | 0.05788 |
| sg13g2_xnor2_1 A__B0 | fall | 0.60 | 2495 | XN2 11.85, XN3 6.986 | XN2 4.75, XN3 2.8 | 0.3448 |
| sg13g2_xnor2_1 A__B0 | fall | 0.50 | 8325 | XN2 62.59, XN3 35.25 | XN2 7.52, XN3 4.23 | 1.432 |
| sg13g2_xnor2_1 A__B0 | fall | 0.40 | 5.668e+04 | XN2 659.3, XN3 346.4 | XN2 11.6, XN3 6.11 | 10.84 |
| sg13g2_xnor2_1 A__B0 | fall | 0.30 | 6.37e+05 | XN2 8128, XN3 4649 | XN2 12.8, XN3 7.3 | 104.2 |

## Relative k by supply

The relative k of eq. 3 of every arc of the build at its chain point, by supply, arc class and device type, for the devices on the conducting path and for the others.

| supply (V) | arc class | device | on the path | median (1/V) | least | largest | off the path | median (1/V) | least | largest |
| ---: | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| 1.20 | cell_rise | nMOS | 0 | - | - | - | 192 | -1.43e-12 | -0.118 | 1.35 |
| 1.20 | cell_rise | pMOS | 105 | 0.779 | 0.0748 | 1.92 | 87 | 1.73e-06 | -0.096 | 0.639 |
| 1.20 | cell_fall | nMOS | 67 | 1.55 | 0.0999 | 2.65 | 125 | 5.73e-07 | -0.114 | 0.671 |
| 1.20 | cell_fall | pMOS | 0 | - | - | - | 192 | 2.07e-07 | -0.182 | 1.31 |
| 1.00 | cell_rise | nMOS | 0 | - | - | - | 192 | -4.25e-11 | -0.145 | 1.91 |
| 1.00 | cell_rise | pMOS | 105 | 1.01 | 0.12 | 2.45 | 87 | 2.84e-06 | -0.125 | 0.843 |
| 1.00 | cell_fall | nMOS | 67 | 1.97 | 0.164 | 3.05 | 125 | 9.11e-07 | -0.141 | 0.844 |
| 1.00 | cell_fall | pMOS | 0 | - | - | - | 192 | 1.88e-06 | -0.231 | 1.84 |
| 0.80 | cell_rise | nMOS | 0 | - | - | - | 192 | -5.29e-12 | -0.201 | 3.12 |
| 0.80 | cell_rise | pMOS | 105 | 1.41 | 0.22 | 3.43 | 87 | 5.62e-06 | -0.176 | 1.15 |
| 0.80 | cell_fall | nMOS | 67 | 2.78 | 0.3 | 3.7 | 125 | 1.89e-06 | -0.173 | 1.17 |
| 0.80 | cell_fall | pMOS | 0 | - | - | - | 192 | 1.21e-05 | -0.339 | 2.85 |
| 0.60 | cell_rise | nMOS | 0 | - | - | - | 192 | -9.37e-11 | -0.361 | 6.41 |
| 0.60 | cell_rise | pMOS | 105 | 2.37 | 0.442 | 5.37 | 87 | 1.77e-05 | -0.264 | 1.79 |
| 0.60 | cell_fall | nMOS | 67 | 4.38 | 0.716 | 6.25 | 125 | 1.02e-05 | -0.212 | 2.01 |
| 0.60 | cell_fall | pMOS | 0 | - | - | - | 192 | 5.87e-05 | -0.52 | 5.12 |
| 0.50 | cell_rise | nMOS | 0 | - | - | - | 192 | -4.75e-10 | -0.578 | 10.4 |
| 0.50 | cell_rise | pMOS | 105 | 3.18 | 0.617 | 7.01 | 87 | 4.69e-05 | -0.328 | 2.32 |
| 0.50 | cell_fall | nMOS | 67 | 6.02 | 1.42 | 9.63 | 125 | 3.18e-05 | -0.227 | 3.13 |
| 0.50 | cell_fall | pMOS | 0 | - | - | - | 192 | 0.000214 | -0.668 | 7.39 |
| 0.40 | cell_rise | nMOS | 0 | - | - | - | 192 | -6.97e-09 | -0.951 | 15.7 |
| 0.40 | cell_rise | pMOS | 105 | 4.39 | 0.746 | 8.93 | 87 | 0.000219 | -0.386 | 2.86 |
| 0.40 | cell_fall | nMOS | 67 | 9.06 | 2.94 | 15.2 | 125 | 0.000233 | -0.229 | 5.21 |
| 0.40 | cell_fall | pMOS | 0 | - | - | - | 192 | 0.00502 | -0.836 | 9.93 |
| 0.30 | cell_rise | nMOS | 0 | - | - | - | 192 | -1.31e-06 | -1.21 | 17.1 |
| 0.30 | cell_rise | pMOS | 105 | 4.63 | 0.747 | 10.5 | 87 | 0.00206 | -0.45 | 3.22 |
| 0.30 | cell_fall | nMOS | 67 | 10.4 | 3.51 | 18 | 125 | 0.00367 | -0.247 | 6.01 |
| 0.30 | cell_fall | pMOS | 0 | - | - | - | 192 | 0.0102 | -0.937 | 10.1 |

## Conducting-path rule

Devices on the conducting path from the output to its final rail, found from the netlist and the state, must have a positive k. Others are reported.

The rule was applied at the chain point to 1204 conducting devices (every arc, edge and device on the path), and 0 missed it. 20028 figures of devices off the path are negative, which the rule allows. The most negative is -1.513e+04 ps/mV (sg13g2_inv_1 A fall XP0 at slew2_load0, 0.30 V). At the points of the 3 by 3 subset, 2 figures of conducting devices are not positive. They are reported and not gated:

- sg13g2_a221oi_1 typ_1p20V_25C A1__A21_B10_B20_C10 rise slew2_load0: XP4: k -4.28 ps/V
- sg13g2_a221oi_1 typ_1p20V_25C A1__A21_B10_B20_C10 rise slew2_load0: XP1: k -4.28 ps/V

| arc | supply (V) | XN0 on the path | XN0 k at the chain point (ps/mV) |
| --- | ---: | --- | ---: |
| sg13g2_a221oi_1 C1__A11_A20_B10_B20 fall | 1.20 | no | -0.003867 |
| sg13g2_a221oi_1 C1__A11_A20_B10_B21 fall | 1.20 | no | -0.004539 |
| sg13g2_a221oi_1 C1__A11_A20_B11_B20 fall | 1.20 | no | -0.004775 |
| sg13g2_a221oi_1 C1__A11_A20_B10_B20 fall | 1.00 | no | -0.002493 |
| sg13g2_a221oi_1 C1__A11_A20_B10_B21 fall | 1.00 | no | -0.002796 |
| sg13g2_a221oi_1 C1__A11_A20_B11_B20 fall | 1.00 | no | -0.003003 |
| sg13g2_a221oi_1 C1__A11_A20_B10_B20 fall | 0.80 | no | -0.001173 |
| sg13g2_a221oi_1 C1__A11_A20_B10_B21 fall | 0.80 | no | -0.001355 |
| sg13g2_a221oi_1 C1__A11_A20_B11_B20 fall | 0.80 | no | -0.001266 |
| sg13g2_a221oi_1 C1__A11_A20_B10_B20 fall | 0.60 | no | -0.001333 |
| sg13g2_a221oi_1 C1__A11_A20_B10_B21 fall | 0.60 | no | -0.001535 |
| sg13g2_a221oi_1 C1__A11_A20_B11_B20 fall | 0.60 | no | -0.001439 |
| sg13g2_a221oi_1 C1__A11_A20_B10_B20 fall | 0.50 | no | -0.004437 |
| sg13g2_a221oi_1 C1__A11_A20_B10_B21 fall | 0.50 | no | -0.005244 |
| sg13g2_a221oi_1 C1__A11_A20_B11_B20 fall | 0.50 | no | -0.005682 |
| sg13g2_a221oi_1 C1__A11_A20_B10_B20 fall | 0.40 | no | -0.06883 |
| sg13g2_a221oi_1 C1__A11_A20_B10_B21 fall | 0.40 | no | -0.08399 |
| sg13g2_a221oi_1 C1__A11_A20_B11_B20 fall | 0.40 | no | -0.08041 |
| sg13g2_a221oi_1 C1__A11_A20_B10_B20 fall | 0.30 | no | -4.445 |
| sg13g2_a221oi_1 C1__A11_A20_B10_B21 fall | 0.30 | no | -5.136 |
| sg13g2_a221oi_1 C1__A11_A20_B11_B20 fall | 0.30 | no | -5.365 |

## Interpolation from the 3 by 3 subset

k of each conducting device interpolated bilinearly in log slew and log load from the 3 by 3 subset to the chain point, against the direct figure there, in percent of the direct figure. The last two columns interpolate linearly in slew and load instead. These are reported figures, not gates.

| supply (V) | conducting devices | median difference (%) | largest difference (%) | where | median, linear (%) | largest, linear (%) |
| ---: | ---: | ---: | ---: | --- | ---: | ---: |
| 1.20 | 172 | 142.6 | +241.5 | sg13g2_a221oi_1 C1__A10_A21_B10_B20 rise XP0 | 4.5 | +21.1 |
| 1.00 | 172 | 149.2 | +234.4 | sg13g2_inv_1 A rise XP0 | 6.3 | +21.0 |
| 0.80 | 172 | 154.4 | +244.9 | sg13g2_inv_1 A rise XP0 | 6.6 | +19.9 |
| 0.60 | 172 | 163.1 | +257.5 | sg13g2_inv_1 A rise XP0 | 7.2 | +21.9 |
| 0.50 | 172 | 172.9 | +268.8 | sg13g2_inv_1 A rise XP0 | 7.2 | +19.4 |
| 0.40 | 172 | 182.3 | +274.9 | sg13g2_inv_1 A rise XP0 | 8.7 | +24.8 |
| 0.30 | 172 | 188.6 | +263.1 | sg13g2_inv_1 A rise XP0 | 9.7 | +29.7 |

## Hand check

The sg13g2_inv_1 fall at 1.20 V is timed by XN0 alone. With the alpha-power fit of that device (alpha 1.981, VT 445.6 mV) and the chain point's input ramp of 89.2 ps, the ramp's part of the delay is 25.8 ps and the device's share is 36.4 ps of 62.23 ps. The hand estimate of k is 0.1206 ps/mV against 0.1243 ps/mV from ngspice, a ratio of 1.030, which must lie within a factor of 1.5 either way: pass.

## Large shift on the conducting nMOS

nor3_1 A falling with B and C low at its chain point, with +100 mV on XN0.

| supply (V) | arc | shift | nominal delay (ns) | shifted delay (ns) | slowdown |
| ---: | --- | --- | ---: | ---: | ---: |
| 1.20 | sg13g2_nor3_1 A__B0_C0 fall | +100 mV on XN0 | 0.1241 | 0.1578 | 1.27 |
| 1.00 | sg13g2_nor3_1 A__B0_C0 fall | +100 mV on XN0 | 0.1962 | 0.2612 | 1.33 |
| 0.80 | sg13g2_nor3_1 A__B0_C0 fall | +100 mV on XN0 | 0.4001 | 0.5865 | 1.47 |
| 0.60 | sg13g2_nor3_1 A__B0_C0 fall | +100 mV on XN0 | 1.453 | 2.846 | 1.96 |
| 0.50 | sg13g2_nor3_1 A__B0_C0 fall | +100 mV on XN0 | 4.498 | 14.47 | 3.22 |
| 0.40 | sg13g2_nor3_1 A__B0_C0 fall | +100 mV on XN0 | 26.1 | 159.1 | 6.1 |
| 0.30 | sg13g2_nor3_1 A__B0_C0 fall | +100 mV on XN0 | 266 | 2148 | 8.08 |

## Runs

| supply (V) | cells | states | shifted runs | retried | model loads | CPU (s) |
| ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| 1.20 | 8 | 43 | 16221 | 0 | 8 | 744 |
| 1.00 | 8 | 43 | 16221 | 0 | 8 | 800 |
| 0.80 | 8 | 43 | 16221 | 0 | 8 | 791 |
| 0.60 | 8 | 43 | 16221 | 0 | 8 | 763 |
| 0.50 | 8 | 43 | 16221 | 0 | 8 | 734 |
| 0.40 | 8 | 43 | 16221 | 0 | 8 | 705 |
| 0.30 | 8 | 43 | 16221 | 0 | 8 | 650 |
