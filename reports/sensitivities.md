# Threshold sensitivities

Made by `make OUT=build CONFIG=mutad ARCS=all variation` from commit 2e0bc02, on 2026-12-20. Every arc's k is the central difference of its delay over plus and minus 10 mV on one transistor at a time, in one ngspice process per cell and supply, at the arc's chain point and at the first, middle and last slew and load of the supply's base axes. A positive shift raises the threshold's magnitude. The relative k of eq. 3 is k over the nominal delay at the chain point.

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

sg13g2_nor3_1 A__B0_C0 at typ_1p20V_25C ran in ngspice as a chain of 10 stages, each loaded by the next stage's A input and 3 x 3.691 fF, from a ramp at the chain point's slew; stages 4 to 7 must match the chain point's delays within 5% or 2 ps.

| Stage | Edge | ngspice delay (ps) | Chain delay (ps) | Chain - ngspice (ps) | (%) | Of bound | ngspice transition (ps) | Chain transition (ps) | Checked |
|---:|---|---:|---:|---:|---:|---:|---:|---:|---|
| 1 | rise | 217.6 | 225.2 | +7.6 | +3.5 | 0.69 | 218.9 | 221.8 | - |
| 1 | fall | 141.4 | 142.9 | +1.6 | +1.1 | 0.22 | 87.7 | 87.1 | - |
| 2 | rise | 214.9 | 225.2 | +10.3 | +4.8 | 0.96 | 219.3 | 221.8 | - |
| 2 | fall | 148.2 | 142.9 | -5.3 | -3.6 | 0.72 | 104.9 | 87.1 | - |
| 3 | rise | 221.1 | 225.2 | +4.1 | +1.9 | 0.37 | 219.5 | 221.8 | - |
| 3 | fall | 148.3 | 142.9 | -5.4 | -3.6 | 0.73 | 105.0 | 87.1 | - |
| 4 | rise | 221.1 | 225.2 | +4.1 | +1.8 | 0.37 | 219.5 | 221.8 | pass |
| 4 | fall | 148.3 | 142.9 | -5.4 | -3.6 | 0.73 | 105.0 | 87.1 | pass |
| 5 | rise | 221.1 | 225.2 | +4.1 | +1.8 | 0.37 | 219.5 | 221.8 | pass |
| 5 | fall | 148.3 | 142.9 | -5.4 | -3.6 | 0.73 | 105.0 | 87.1 | pass |
| 6 | rise | 221.1 | 225.2 | +4.1 | +1.8 | 0.37 | 219.5 | 221.8 | pass |
| 6 | fall | 148.3 | 142.9 | -5.4 | -3.6 | 0.73 | 105.0 | 87.1 | pass |
| 7 | rise | 221.1 | 225.2 | +4.1 | +1.8 | 0.37 | 219.5 | 221.8 | pass |
| 7 | fall | 148.3 | 142.9 | -5.4 | -3.6 | 0.73 | 105.0 | 87.1 | pass |
| 8 | rise | 221.1 | 225.2 | +4.1 | +1.8 | 0.37 | 219.5 | 221.8 | - |
| 8 | fall | 148.3 | 142.9 | -5.4 | -3.6 | 0.73 | 105.0 | 87.1 | - |
| 9 | rise | 221.1 | 225.2 | +4.1 | +1.8 | 0.37 | 219.5 | 221.8 | - |
| 9 | fall | 148.3 | 142.9 | -5.4 | -3.6 | 0.73 | 105.0 | 87.1 | - |
| 10 | rise | 221.1 | 225.2 | +4.1 | +1.8 | 0.37 | 220.6 | 221.8 | - |
| 10 | fall | 148.3 | 142.9 | -5.4 | -3.6 | 0.73 | 105.0 | 87.1 | - |

Path of 10 stages, first output fall: ngspice 1834.1 ps, chain point 1840.7 ps (+0.4%).
Path of 10 stages, first output rise: ngspice 1843.7 ps, chain point 1840.7 ps (-0.2%).

Check passed; worst middle stage at 0.73 of its bound. Chain point: negative_unate, load 14.76 fF.

Every arc that was run as a chain, with the worst middle stage as a share of the bound. Only the chain of sg13g2_nor3_1 A__B0_C0 is gated. The others are reported, and those that miss stand in signoff/pending.

| arc | supply (V) | worst middle stage (share of bound) | its edge | its error (%) | 10-stage path error (%) | gated |
| --- | ---: | ---: | --- | ---: | ---: | --- |
| sg13g2_o21ai_1 A1__A20_B11 | 1.20 | 0.56 | fall | -2.8 | -1.5 | no |
| sg13g2_o21ai_1 A2__A10_B11 | 1.20 | 0.55 | rise | -2.8 | -1.7 | no |
| sg13g2_o21ai_1 B1__A10_A21 | 1.20 | 1.38 | rise | -6.9 | -5.1 | no |
| sg13g2_o21ai_1 B1__A11_A20 | 1.20 | 1.58 | fall | -7.9 | -5.5 | no |
| sg13g2_o21ai_1 B1__A11_A21 | 1.20 | 1.40 | rise | -7.0 | -5.7 | no |
| sg13g2_a221oi_1 A1__A21_B10_B20_C10 | 1.20 | 1.40 | fall | -7.0 | -2.4 | no |
| sg13g2_a221oi_1 A1__A21_B10_B21_C10 | 1.20 | 1.23 | fall | -6.1 | -1.4 | no |
| sg13g2_a221oi_1 A1__A21_B11_B20_C10 | 1.20 | 0.87 | fall | -4.3 | -1.4 | no |
| sg13g2_a221oi_1 A2__A11_B10_B20_C10 | 1.20 | 0.97 | fall | -4.9 | -1.8 | no |
| sg13g2_a221oi_1 A2__A11_B10_B21_C10 | 1.20 | 0.79 | fall | -4.0 | -1.0 | no |
| sg13g2_a221oi_1 A2__A11_B11_B20_C10 | 1.20 | 0.56 | fall | -2.8 | -1.3 | no |
| sg13g2_a221oi_1 B1__A10_A20_B21_C10 | 1.20 | 1.06 | fall | -5.3 | -1.8 | no |
| sg13g2_a221oi_1 B1__A10_A21_B21_C10 | 1.20 | 0.91 | fall | -4.6 | -0.9 | no |
| sg13g2_a221oi_1 B1__A11_A20_B21_C10 | 1.20 | 0.65 | fall | -3.2 | -1.3 | no |
| sg13g2_a221oi_1 B2__A10_A20_B11_C10 | 1.20 | 0.76 | fall | -3.8 | -1.4 | no |
| sg13g2_a221oi_1 B2__A10_A21_B11_C10 | 1.20 | 0.66 | fall | -3.3 | -0.8 | no |
| sg13g2_a221oi_1 B2__A11_A20_B11_C10 | 1.20 | 0.41 | fall | -2.0 | -1.2 | no |
| sg13g2_a221oi_1 C1__A10_A20_B10_B20 | 1.20 | 1.01 | fall | -5.0 | -1.7 | no |
| sg13g2_a221oi_1 C1__A10_A20_B10_B21 | 1.20 | 0.64 | fall | -3.2 | -0.0 | no |
| sg13g2_a221oi_1 C1__A10_A20_B11_B20 | 1.20 | 0.44 | fall | -2.2 | -0.6 | no |
| sg13g2_a221oi_1 C1__A10_A21_B10_B20 | 1.20 | 0.69 | fall | -3.4 | -0.2 | no |
| sg13g2_a221oi_1 C1__A10_A21_B10_B21 | 1.20 | 0.63 | fall | -3.1 | +0.6 | no |
| sg13g2_a221oi_1 C1__A10_A21_B11_B20 | 1.20 | 0.37 | fall | -1.8 | +0.2 | no |
| sg13g2_a221oi_1 C1__A11_A20_B10_B20 | 1.20 | 0.49 | fall | -2.5 | -0.8 | no |
| sg13g2_a221oi_1 C1__A11_A20_B10_B21 | 1.20 | 0.37 | fall | -1.8 | +0.2 | no |
| sg13g2_a221oi_1 C1__A11_A20_B11_B20 | 1.20 | 0.15 | rise | -0.8 | +0.4 | no |
| sg13g2_mux2_1 A0__A10_S0 | 1.20 | 0.56 | rise | -2.8 | +1.0 | no |
| sg13g2_mux2_1 A0__A11_S0 | 1.20 | 0.46 | rise | -2.3 | +0.4 | no |
| sg13g2_mux2_1 A1__A00_S1 | 1.20 | 0.57 | rise | -2.8 | +1.0 | no |
| sg13g2_mux2_1 A1__A01_S1 | 1.20 | 0.46 | rise | -2.3 | +0.4 | no |
| sg13g2_mux2_1 S__A00_A11 | 1.20 | 0.47 | rise | -2.4 | -0.1 | no |
| sg13g2_mux2_1 S__A01_A10 | 1.20 | 0.22 | rise | +1.1 | +0.7 | no |
| sg13g2_xnor2_1 A__B0 | 1.20 | 0.98 | fall | -4.9 | -2.8 | no |
| sg13g2_xnor2_1 A__B1 | 1.20 | 0.48 | rise | -2.4 | -0.5 | no |
| sg13g2_xnor2_1 B__A0 | 1.20 | 0.96 | rise | -4.8 | -3.4 | no |
| sg13g2_xnor2_1 B__A1 | 1.20 | 0.32 | rise | -1.6 | -0.8 | no |
| sg13g2_nor3_1 A__B0_C0 | 1.20 | 0.73 | fall | -3.6 | +0.4 | yes |
| sg13g2_nor3_1 B__A0_C0 | 1.20 | 0.55 | fall | -2.8 | +0.8 | no |
| sg13g2_nor3_1 C__A0_B0 | 1.20 | 0.57 | fall | -2.8 | +0.9 | no |
| sg13g2_buf_8 A | 1.20 | 0.97 | rise | -4.9 | -1.1 | no |
| sg13g2_inv_1 A | 1.20 | 1.71 | fall | -8.6 | -5.9 | no |
| sg13g2_nand2_1 A__B1 | 1.20 | 1.13 | rise | -5.6 | -4.4 | no |
| sg13g2_nand2_1 B__A1 | 1.20 | 1.17 | rise | -5.9 | -4.0 | no |

## Chain points of the CI arcs

Each stage is loaded by four times the related pin's capacitance. In these inverting chains the rising stage is driven by the fall transition of the stage before and the other way round.

| arc | supply (V) | load (fF) | rise driven by (ps) | fall driven by (ps) | cell_rise (ps) | cell_fall (ps) | 10-stage path (ps) |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| sg13g2_inv_1 A | 1.20 | 15.00 | 51.1 | 66.87 | 72.99 | 71.46 | 722.3 |
| sg13g2_inv_1 A | 1.00 | 14.68 | 73.05 | 92.69 | 107.5 | 107.2 | 1074 |
| sg13g2_inv_1 A | 0.80 | 14.22 | 142.5 | 161.9 | 206.3 | 209.8 | 2080 |
| sg13g2_inv_1 A | 0.60 | 13.54 | 549.3 | 483.8 | 727.1 | 748.1 | 7376 |
| sg13g2_inv_1 A | 0.50 | 13.12 | 1907 | 1349 | 2327 | 2359 | 2.343e+04 |
| sg13g2_inv_1 A | 0.40 | 12.81 | 1.391e+04 | 7265 | 1.513e+04 | 1.508e+04 | 1.51e+05 |
| sg13g2_inv_1 A | 0.30 | 12.72 | 1.69e+05 | 7.158e+04 | 1.621e+05 | 1.72e+05 | 1.67e+06 |
| sg13g2_nand2_1 A__B1 | 1.20 | 15.00 | 95.7 | 73.58 | 94.85 | 108.7 | 1018 |
| sg13g2_nand2_1 A__B1 | 1.00 | 14.68 | 145.8 | 101.5 | 146.1 | 168.2 | 1571 |
| sg13g2_nand2_1 A__B1 | 0.80 | 14.22 | 300.3 | 177.4 | 297.9 | 345 | 3214 |
| sg13g2_nand2_1 A__B1 | 0.60 | 13.54 | 1225 | 534.9 | 1161 | 1341 | 1.251e+04 |
| sg13g2_nand2_1 A__B1 | 0.50 | 13.12 | 4523 | 1532 | 4084 | 4691 | 4.387e+04 |
| sg13g2_nand2_1 A__B1 | 0.40 | 12.81 | 3.485e+04 | 9260 | 2.929e+04 | 3.436e+04 | 3.183e+05 |
| sg13g2_nand2_1 A__B1 | 0.30 | 12.72 | 4.064e+05 | 1.195e+05 | 3.064e+05 | 3.988e+05 | 3.526e+06 |
| sg13g2_nor3_1 A__B0_C0 | 1.20 | 14.76 | 87.12 | 221.8 | 225.2 | 142.9 | 1841 |
| sg13g2_nor3_1 A__B0_C0 | 1.00 | 14.38 | 115.8 | 312.3 | 333.5 | 225.1 | 2793 |
| sg13g2_nor3_1 A__B0_C0 | 0.80 | 13.83 | 194.9 | 554.6 | 623.4 | 451.6 | 5375 |
| sg13g2_nor3_1 A__B0_C0 | 0.60 | 13.06 | 634.1 | 1710 | 2050 | 1584 | 1.817e+04 |
| sg13g2_nor3_1 A__B0_C0 | 0.50 | 12.62 | 2095 | 4856 | 6125 | 4869 | 5.497e+04 |
| sg13g2_nor3_1 A__B0_C0 | 0.40 | 12.34 | 1.532e+04 | 2.575e+04 | 3.542e+04 | 2.882e+04 | 3.212e+05 |
| sg13g2_nor3_1 A__B0_C0 | 0.30 | 12.35 | 1.917e+05 | 2.356e+05 | 3.413e+05 | 2.952e+05 | 3.182e+06 |
| sg13g2_xnor2_1 A__B0 | 1.20 | 23.23 | 157.3 | 221.3 | 233.7 | 214.7 | 2242 |
| sg13g2_xnor2_1 A__B0 | 1.00 | 22.51 | 231.5 | 307.2 | 352.7 | 338.1 | 3454 |
| sg13g2_xnor2_1 A__B0 | 0.80 | 21.51 | 460 | 535.4 | 688.5 | 693 | 6907 |
| sg13g2_xnor2_1 A__B0 | 0.60 | 20.12 | 1817 | 1605 | 2475 | 2613 | 2.544e+04 |
| sg13g2_xnor2_1 A__B0 | 0.50 | 19.37 | 6625 | 4512 | 8125 | 8781 | 8.453e+04 |
| sg13g2_xnor2_1 A__B0 | 0.40 | 18.91 | 5.101e+04 | 2.424e+04 | 5.338e+04 | 6.03e+04 | 5.684e+05 |
| sg13g2_xnor2_1 A__B0 | 0.30 | 18.95 | 6.053e+05 | 2.42e+05 | 5.389e+05 | 6.691e+05 | 6.04e+06 |

## Sensitivities of the CI arcs

| arc | edge | supply (V) | delay (ps) | k of the conducting devices (ps/mV) | relative k (1/V) | largest other |k| (ps/mV) |
| --- | --- | ---: | ---: | --- | --- | ---: |
| sg13g2_inv_1 A | rise | 1.20 | 73 | XP0 0.133 | XP0 1.82 | 0.002058 |
| sg13g2_inv_1 A | rise | 1.00 | 107.6 | XP0 0.2628 | XP0 2.44 | 0.004297 |
| sg13g2_inv_1 A | rise | 0.80 | 206.3 | XP0 0.729 | XP0 3.53 | 0.009935 |
| sg13g2_inv_1 A | rise | 0.60 | 727.1 | XP0 4.099 | XP0 5.64 | 0.03851 |
| sg13g2_inv_1 A | rise | 0.50 | 2327 | XP0 17.38 | XP0 7.47 | 0.1274 |
| sg13g2_inv_1 A | rise | 0.40 | 1.513e+04 | XP0 140 | XP0 9.26 | 0.9091 |
| sg13g2_inv_1 A | rise | 0.30 | 1.621e+05 | XP0 1508 | XP0 9.3 | 11.15 |
| sg13g2_inv_1 A | fall | 1.20 | 71.46 | XN0 0.1246 | XN0 1.74 | 0.001087 |
| sg13g2_inv_1 A | fall | 1.00 | 107.2 | XN0 0.2538 | XN0 2.37 | 0.003156 |
| sg13g2_inv_1 A | fall | 0.80 | 209.8 | XN0 0.763 | XN0 3.64 | 0.00876 |
| sg13g2_inv_1 A | fall | 0.60 | 748.1 | XN0 5.13 | XN0 6.86 | 0.04475 |
| sg13g2_inv_1 A | fall | 0.50 | 2360 | XN0 25.09 | XN0 10.6 | 0.174 |
| sg13g2_inv_1 A | fall | 0.40 | 1.507e+04 | XN0 257 | XN0 17 | 1.613 |
| sg13g2_inv_1 A | fall | 0.30 | 1.72e+05 | XN0 3514 | XN0 20.4 | 27.31 |
| sg13g2_nand2_1 A__B1 | rise | 1.20 | 94.86 | XP0 0.1604 | XP0 1.69 | 0.0005525 |
| sg13g2_nand2_1 A__B1 | rise | 1.00 | 146.1 | XP0 0.3144 | XP0 2.15 | 0.003355 |
| sg13g2_nand2_1 A__B1 | rise | 0.80 | 298 | XP0 0.8601 | XP0 2.89 | 0.009895 |
| sg13g2_nand2_1 A__B1 | rise | 0.60 | 1161 | XP0 4.756 | XP0 4.1 | 0.04201 |
| sg13g2_nand2_1 A__B1 | rise | 0.50 | 4084 | XP0 19.87 | XP0 4.87 | 0.1465 |
| sg13g2_nand2_1 A__B1 | rise | 0.40 | 2.932e+04 | XP0 159.6 | XP0 5.44 | 1.06 |
| sg13g2_nand2_1 A__B1 | rise | 0.30 | 3.069e+05 | XP0 2285 | XP0 7.45 | 9.696 |
| sg13g2_nand2_1 A__B1 | fall | 1.20 | 108.7 | XN0 0.1761, XN1 0.05923 | XN0 1.62, XN1 0.545 | 0.00236 |
| sg13g2_nand2_1 A__B1 | fall | 1.00 | 168.1 | XN0 0.3603, XN1 0.1528 | XN0 2.14, XN1 0.909 | 0.006585 |
| sg13g2_nand2_1 A__B1 | fall | 0.80 | 345 | XN0 1.071, XN1 0.5982 | XN0 3.1, XN1 1.73 | 0.01936 |
| sg13g2_nand2_1 A__B1 | fall | 0.60 | 1341 | XN0 6.835, XN1 5.73 | XN0 5.1, XN1 4.27 | 0.1062 |
| sg13g2_nand2_1 A__B1 | fall | 0.50 | 4689 | XN0 32.52, XN1 37.92 | XN0 6.94, XN1 8.09 | 0.4853 |
| sg13g2_nand2_1 A__B1 | fall | 0.40 | 3.436e+04 | XN0 307.8, XN1 446.7 | XN0 8.96, XN1 13 | 5.326 |
| sg13g2_nand2_1 A__B1 | fall | 0.30 | 3.988e+05 | XN0 4094, XN1 5257 | XN0 10.3, XN1 13.2 | 82.66 |
| sg13g2_nor3_1 A__B0_C0 | rise | 1.20 | 225.4 | XP0 0.2012, XP1 0.1207, XP2 0.2012 | XP0 0.893, XP1 0.536, XP2 0.893 | 0.005992 |
| sg13g2_nor3_1 A__B0_C0 | rise | 1.00 | 333.6 | XP0 0.3815, XP1 0.2742, XP2 0.4032 | XP0 1.14, XP1 0.822, XP2 1.21 | 0.01001 |
| sg13g2_nor3_1 A__B0_C0 | rise | 0.80 | 623.7 | XP0 1.031, XP1 0.8626, XP2 1.076 | XP0 1.65, XP1 1.38, XP2 1.72 | 0.02034 |
| sg13g2_nor3_1 A__B0_C0 | rise | 0.60 | 2051 | XP0 6.201, XP1 5.634, XP2 5.66 | XP0 3.02, XP1 2.75, XP2 2.76 | 0.07305 |
| sg13g2_nor3_1 A__B0_C0 | rise | 0.50 | 6147 | XP0 28.17, XP1 25.48, XP2 22.32 | XP0 4.58, XP1 4.15, XP2 3.63 | 0.2425 |
| sg13g2_nor3_1 A__B0_C0 | rise | 0.40 | 3.558e+04 | XP0 244.3, XP1 200.6, XP2 154.7 | XP0 6.87, XP1 5.64, XP2 4.35 | 1.793 |
| sg13g2_nor3_1 A__B0_C0 | rise | 0.30 | 3.432e+05 | XP0 2818, XP1 1945, XP2 1538 | XP0 8.21, XP1 5.67, XP2 4.48 | 21.07 |
| sg13g2_nor3_1 A__B0_C0 | fall | 1.20 | 144.4 | XN0 0.3089 | XN0 2.14 | 0.009351 |
| sg13g2_nor3_1 A__B0_C0 | fall | 1.00 | 227 | XN0 0.5257 | XN0 2.32 | 0.01789 |
| sg13g2_nor3_1 A__B0_C0 | fall | 0.80 | 453.3 | XN0 1.17 | XN0 2.58 | 0.04442 |
| sg13g2_nor3_1 A__B0_C0 | fall | 0.60 | 1584 | XN0 6.646 | XN0 4.2 | 0.2368 |
| sg13g2_nor3_1 A__B0_C0 | fall | 0.50 | 4869 | XN0 30.77 | XN0 6.32 | 0.9123 |
| sg13g2_nor3_1 A__B0_C0 | fall | 0.40 | 2.883e+04 | XN0 301.3 | XN0 10.5 | 6.926 |
| sg13g2_nor3_1 A__B0_C0 | fall | 0.30 | 2.952e+05 | XN0 4171 | XN0 14.1 | 92.88 |
| sg13g2_xnor2_1 A__B0 | rise | 1.20 | 233.7 | XP2 0.2997, XP3 0.2357 | XP2 1.28, XP3 1.01 | 0.009176 |
| sg13g2_xnor2_1 A__B0 | rise | 1.00 | 352.8 | XP2 0.5759, XP3 0.473 | XP2 1.63, XP3 1.34 | 0.02347 |
| sg13g2_xnor2_1 A__B0 | rise | 0.80 | 688.8 | XP2 1.596, XP3 1.291 | XP2 2.32, XP3 1.87 | 0.07052 |
| sg13g2_xnor2_1 A__B0 | rise | 0.60 | 2476 | XP2 9.423, XP3 6.894 | XP2 3.81, XP3 2.78 | 0.3326 |
| sg13g2_xnor2_1 A__B0 | rise | 0.50 | 8126 | XP2 41.8, XP3 27.45 | XP2 5.14, XP3 3.38 | 1.12 |
| sg13g2_xnor2_1 A__B0 | rise | 0.40 | 5.34e+04 | XP2 347.8, XP3 187.5 | XP2 6.51, XP3 3.51 | 6.669 |
| sg13g2_xnor2_1 A__B0 | rise | 0.30 | 5.389e+05 | XP2 3930, XP3 1595 | XP2 7.29, XP3 2.96 | 70.77 |
| sg13g2_xnor2_1 A__B0 | fall | 1.20 | 215 | XN2 0.3344, XN3 0.156 | XN2 1.56, XN3 0.725 | 0.006047 |
| sg13g2_xnor2_1 A__B0 | fall | 1.00 | 338.2 | XN2 0.6263, XN3 0.3669 | XN2 1.85, XN3 1.08 | 0.01575 |
| sg13g2_xnor2_1 A__B0 | fall | 0.80 | 693.1 | XN2 1.727, XN3 1.236 | XN2 2.49, XN3 1.78 | 0.05486 |
| sg13g2_xnor2_1 A__B0 | fall | 0.60 | 2614 | XN2 11.67, XN3 8.737 | XN2 4.46, XN3 3.34 | 0.3405 |
| sg13g2_xnor2_1 A__B0 | fall | 0.50 | 8784 | XN2 66.28, XN3 43.11 | XN2 7.55, XN3 4.91 | 1.431 |
| sg13g2_xnor2_1 A__B0 | fall | 0.40 | 6.033e+04 | XN2 734.3, XN3 416.3 | XN2 12.2, XN3 6.9 | 10.64 |
| sg13g2_xnor2_1 A__B0 | fall | 0.30 | 6.691e+05 | XN2 8951, XN3 5512 | XN2 13.4, XN3 8.24 | 103 |

## Relative k by supply

The relative k of eq. 3 of every arc of the build at its chain point, by supply, arc class and device type, for the devices on the conducting path and for the others.

| supply (V) | arc class | device | on the path | median (1/V) | least | largest | off the path | median (1/V) | least | largest |
| ---: | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| 1.20 | cell_rise | nMOS | 0 | - | - | - | 192 | -9.46e-08 | -0.0963 | 1.21 |
| 1.20 | cell_rise | pMOS | 105 | 0.854 | 0.0833 | 1.82 | 87 | 1.77e-06 | -0.0856 | 0.582 |
| 1.20 | cell_fall | nMOS | 67 | 1.34 | 0.109 | 2.33 | 125 | 5.05e-07 | -0.108 | 0.625 |
| 1.20 | cell_fall | pMOS | 0 | - | - | - | 192 | -2.2e-07 | -0.155 | 1.25 |
| 1.00 | cell_rise | nMOS | 0 | - | - | - | 192 | -8.17e-11 | -0.121 | 1.77 |
| 1.00 | cell_rise | pMOS | 105 | 1.14 | 0.134 | 2.44 | 87 | 2.97e-06 | -0.114 | 0.707 |
| 1.00 | cell_fall | nMOS | 67 | 1.72 | 0.187 | 2.51 | 125 | 1.12e-06 | -0.132 | 0.7 |
| 1.00 | cell_fall | pMOS | 0 | - | - | - | 192 | 1.03e-06 | -0.192 | 1.76 |
| 0.80 | cell_rise | nMOS | 0 | - | - | - | 192 | -9.19e-12 | -0.173 | 2.98 |
| 0.80 | cell_rise | pMOS | 105 | 1.59 | 0.238 | 3.53 | 87 | 5.89e-06 | -0.162 | 0.924 |
| 0.80 | cell_fall | nMOS | 67 | 2.43 | 0.359 | 3.64 | 125 | 2.71e-06 | -0.162 | 0.866 |
| 0.80 | cell_fall | pMOS | 0 | - | - | - | 192 | 8.35e-06 | -0.298 | 2.73 |
| 0.60 | cell_rise | nMOS | 0 | - | - | - | 192 | -1.49e-10 | -0.298 | 6.26 |
| 0.60 | cell_rise | pMOS | 105 | 2.68 | 0.478 | 5.64 | 87 | 1.92e-05 | -0.248 | 1.41 |
| 0.60 | cell_fall | nMOS | 67 | 3.85 | 0.88 | 6.86 | 125 | 1.23e-05 | -0.197 | 1.64 |
| 0.60 | cell_fall | pMOS | 0 | - | - | - | 192 | 5.08e-05 | -0.469 | 4.87 |
| 0.50 | cell_rise | nMOS | 0 | - | - | - | 192 | -2.01e-09 | -0.429 | 10.3 |
| 0.50 | cell_rise | pMOS | 105 | 3.63 | 0.692 | 7.47 | 87 | 5.37e-05 | -0.312 | 1.83 |
| 0.50 | cell_fall | nMOS | 67 | 5.91 | 1.7 | 10.6 | 125 | 3.14e-05 | -0.211 | 2.8 |
| 0.50 | cell_fall | pMOS | 0 | - | - | - | 192 | 0.000195 | -0.581 | 7.05 |
| 0.40 | cell_rise | nMOS | 0 | - | - | - | 192 | -1.43e-08 | -0.615 | 15.9 |
| 0.40 | cell_rise | pMOS | 105 | 5.03 | 0.901 | 9.66 | 87 | 0.000252 | -0.37 | 2.1 |
| 0.40 | cell_fall | nMOS | 67 | 9.44 | 3.43 | 17 | 125 | 0.000235 | -0.213 | 4.73 |
| 0.40 | cell_fall | pMOS | 0 | - | - | - | 192 | 0.00474 | -0.709 | 9.57 |
| 0.30 | cell_rise | nMOS | 0 | - | - | - | 192 | -1.47e-06 | -0.854 | 17.5 |
| 0.30 | cell_rise | pMOS | 105 | 5.44 | 0.84 | 10.2 | 87 | 0.00239 | -0.435 | 2.65 |
| 0.30 | cell_fall | nMOS | 67 | 11.4 | 4.15 | 20.4 | 125 | 0.00361 | -0.232 | 5.41 |
| 0.30 | cell_fall | pMOS | 0 | - | - | - | 192 | 0.0085 | -0.791 | 9.67 |

## Conducting-path rule

Devices on the conducting path from the output to its final rail, found from the netlist and the state, must have a positive k. Others are reported.

The rule was applied at the chain point to 1204 conducting devices (every arc, edge and device on the path), and 0 missed it. 20003 figures of devices off the path are negative, which the rule allows. The most negative is -1.551e+04 ps/mV (sg13g2_inv_1 A rise XN0 at slew2_load0, 0.30 V). At the points of the 3 by 3 subset, 2 figures of conducting devices are not positive. They are reported and not gated:

- sg13g2_a221oi_1 typ_1p20V_25C A1__A21_B10_B20_C10 rise slew2_load0: XP4: k -3.671 ps/V
- sg13g2_a221oi_1 typ_1p20V_25C A1__A21_B10_B20_C10 rise slew2_load0: XP1: k -3.671 ps/V

| arc | supply (V) | XN0 on the path | XN0 k at the chain point (ps/mV) |
| --- | ---: | --- | ---: |
| sg13g2_a221oi_1 C1__A11_A20_B10_B20 fall | 1.20 | no | -0.003534 |
| sg13g2_a221oi_1 C1__A11_A20_B10_B21 fall | 1.20 | no | -0.004261 |
| sg13g2_a221oi_1 C1__A11_A20_B11_B20 fall | 1.20 | no | -0.004644 |
| sg13g2_a221oi_1 C1__A11_A20_B10_B20 fall | 1.00 | no | -0.00204 |
| sg13g2_a221oi_1 C1__A11_A20_B10_B21 fall | 1.00 | no | -0.002354 |
| sg13g2_a221oi_1 C1__A11_A20_B11_B20 fall | 1.00 | no | -0.002529 |
| sg13g2_a221oi_1 C1__A11_A20_B10_B20 fall | 0.80 | no | -0.0007778 |
| sg13g2_a221oi_1 C1__A11_A20_B10_B21 fall | 0.80 | no | -0.0009973 |
| sg13g2_a221oi_1 C1__A11_A20_B11_B20 fall | 0.80 | no | -0.0009509 |
| sg13g2_a221oi_1 C1__A11_A20_B10_B20 fall | 0.60 | no | -0.0008976 |
| sg13g2_a221oi_1 C1__A11_A20_B10_B21 fall | 0.60 | no | -0.0009006 |
| sg13g2_a221oi_1 C1__A11_A20_B11_B20 fall | 0.60 | no | -0.0009351 |
| sg13g2_a221oi_1 C1__A11_A20_B10_B20 fall | 0.50 | no | -0.003878 |
| sg13g2_a221oi_1 C1__A11_A20_B10_B21 fall | 0.50 | no | -0.003879 |
| sg13g2_a221oi_1 C1__A11_A20_B11_B20 fall | 0.50 | no | -0.003972 |
| sg13g2_a221oi_1 C1__A11_A20_B10_B20 fall | 0.40 | no | -0.08591 |
| sg13g2_a221oi_1 C1__A11_A20_B10_B21 fall | 0.40 | no | -0.08241 |
| sg13g2_a221oi_1 C1__A11_A20_B11_B20 fall | 0.40 | no | -0.08327 |
| sg13g2_a221oi_1 C1__A11_A20_B10_B20 fall | 0.30 | no | -5.672 |
| sg13g2_a221oi_1 C1__A11_A20_B10_B21 fall | 0.30 | no | -5.589 |
| sg13g2_a221oi_1 C1__A11_A20_B11_B20 fall | 0.30 | no | -5.784 |

## Interpolation from the 3 by 3 subset

k of each conducting device interpolated bilinearly in log slew and log load from the 3 by 3 subset to the chain point, against the direct figure there, in percent of the direct figure. The last two columns interpolate linearly in slew and load instead. These are reported figures, not gates.

| supply (V) | conducting devices | median difference (%) | largest difference (%) | where | median, linear (%) | largest, linear (%) |
| ---: | ---: | ---: | ---: | --- | ---: | ---: |
| 1.20 | 172 | 125.6 | +183.9 | sg13g2_o21ai_1 A2__A10_B11 fall XN1 | 5.7 | +29.1 |
| 1.00 | 172 | 130.2 | +194.2 | sg13g2_inv_1 A fall XN0 | 8.2 | +35.3 |
| 0.80 | 172 | 134.6 | +197.4 | sg13g2_inv_1 A rise XP0 | 6.6 | +45.2 |
| 0.60 | 172 | 141.4 | +199.6 | sg13g2_inv_1 A rise XP0 | 4.5 | +42.4 |
| 0.50 | 172 | 146.0 | +204.0 | sg13g2_inv_1 A rise XP0 | 4.3 | +42.2 |
| 0.40 | 172 | 149.7 | +214.2 | sg13g2_inv_1 A rise XP0 | 5.4 | +55.9 |
| 0.30 | 172 | 157.8 | +232.6 | sg13g2_inv_1 A rise XP0 | 9.8 | +51.6 |

## Hand check

The sg13g2_inv_1 fall at 1.20 V is timed by XN0 alone. With the alpha-power fit of that device (alpha 1.981, VT 445.6 mV) and the chain point's input ramp of 111.4 ps, the ramp's part of the delay is 32.2 ps and the device's share is 39.2 ps of 71.46 ps. The hand estimate of k is 0.1342 ps/mV against 0.1246 ps/mV from ngspice, a ratio of 0.929, which must lie within a factor of 1.5 either way: pass.

## Large shift on the conducting nMOS

nor3_1 A falling with B and C low at its chain point, with +100 mV on XN0.

| supply (V) | arc | shift | nominal delay (ns) | shifted delay (ns) | slowdown |
| ---: | --- | --- | ---: | ---: | ---: |
| 1.20 | sg13g2_nor3_1 A__B0_C0 fall | +100 mV on XN0 | 0.1444 | 0.1753 | 1.21 |
| 1.00 | sg13g2_nor3_1 A__B0_C0 fall | +100 mV on XN0 | 0.227 | 0.2812 | 1.24 |
| 0.80 | sg13g2_nor3_1 A__B0_C0 fall | +100 mV on XN0 | 0.4533 | 0.616 | 1.36 |
| 0.60 | sg13g2_nor3_1 A__B0_C0 fall | +100 mV on XN0 | 1.584 | 3.121 | 1.97 |
| 0.50 | sg13g2_nor3_1 A__B0_C0 fall | +100 mV on XN0 | 4.869 | 16.77 | 3.44 |
| 0.40 | sg13g2_nor3_1 A__B0_C0 fall | +100 mV on XN0 | 28.83 | 191 | 6.62 |
| 0.30 | sg13g2_nor3_1 A__B0_C0 fall | +100 mV on XN0 | 295.2 | 2546 | 8.62 |

## Runs

| supply (V) | cells | states | shifted runs | retried | model loads | CPU (s) |
| ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| 1.20 | 8 | 43 | 16222 | 0 | 8 | 363 |
| 1.00 | 8 | 43 | 16222 | 0 | 8 | 372 |
| 0.80 | 8 | 43 | 16222 | 0 | 8 | 389 |
| 0.60 | 8 | 43 | 16222 | 0 | 8 | 392 |
| 0.50 | 8 | 43 | 16222 | 0 | 8 | 411 |
| 0.40 | 8 | 43 | 16222 | 0 | 8 | 379 |
| 0.30 | 8 | 43 | 16222 | 0 | 8 | 361 |
