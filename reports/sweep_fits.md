# Supply sweep fits

Made by `make OUT=build CONFIG=mutad sweep-fits` in commit e91c6e7, on 2026-12-20. It read the tables of 8 cells at 7 supplies (o21ai_1, a221oi_1, mux2_1, xnor2_1, nor3_1, buf_8, inv_1, nand2_1) and one on-current run per temperature (25 C). No table was simulated again for this report.

## On current

Every size of sg13_lv_nmos and sg13_lv_pmos in the eight cells is run with its gate tied to its drain and a supply swept in 5 mV steps (the pMOS with the supply's sign turned), so each point is the on current at VGS = VDS = VDD. This run is separate from the Id-Vg run that gives the thresholds. The alpha-power law (eq. 20 of the Islam and Onodera paper) is fitted on the supplies at least 0.1 V above the constant-current threshold at 50 mV drain bias, with VT held within 50 mV of that threshold. The modified EKV model (eq. 22) is fitted on all supplies with VT in the same window. Below the threshold there are only as many supplies as the weak-inversion exponential (eq. 21) has parameters, so it is fitted on the points of the fine sweep from the lowest supply up to the threshold, less the supplies themselves, and tested at the supplies. Its VT is held at the threshold, because b2 and VT enter eq. 21 only as one product. Each fit minimises the error of the logarithm of the current.

Every model is evaluated at every supply. A prediction more than 5% off ngspice is a miss, shown in bold, and so is one that is not finite, which eq. 20 gives below its VT. The last column is the worst error on the fine sweep between the lowest and highest points that the fit used. For eqs. 20 and 22 those points are the supplies, so the sweep between them is unseen by the fit, while eq. 21 was fitted on that sweep. A parameter that ended at its bound (VT at 50 mV from the threshold, α from 0.5 to 4, n from 0.5 to 5) is named. Errors are in percent.

| device | W (µm) | L (µm) | fingers | model | VT (mV) | α | n | at a bound | 1.20 V | 1.00 V | 0.80 V | 0.60 V | 0.50 V | 0.40 V | 0.30 V | fine sweep in the fitted span |
| --- | ---: | ---: | ---: | --- | ---: | ---: | ---: | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| sg13_lv_nmos | 0.550 | 0.130 | 1 | eq. 20 | 446.7 | 1.994 |  | none | +1.2 | -2.3 | +1.3 | -0.2 | **-51.5** | **not finite** | **not finite** | +4.9 |
| sg13_lv_nmos | 0.550 | 0.130 | 1 | eq. 21 | 459.0 |  | 1.450 | none | **+2.5e+08** | **+2e+06** | **+2.4e+04** | **+486.5** | **+60.0** | **-5.3** | **+9.4** | **+12.3** |
| sg13_lv_nmos | 0.550 | 0.130 | 1 | eq. 22 | 430.4 | 2.129 | 1.210 | none | +3.0 | -3.0 | -2.0 | +3.2 | -0.6 | -0.9 | +0.4 | -3.6 |
| sg13_lv_nmos | 0.640 | 0.130 | 1 | eq. 20 | 446.0 | 1.988 |  | none | +1.2 | -2.3 | +1.3 | -0.1 | **-50.9** | **not finite** | **not finite** | +4.9 |
| sg13_lv_nmos | 0.640 | 0.130 | 1 | eq. 21 | 457.8 |  | 1.450 | none | **+2.5e+08** | **+2.1e+06** | **+2.5e+04** | **+497.0** | **+61.2** | **-5.4** | **+9.6** | **+12.6** |
| sg13_lv_nmos | 0.640 | 0.130 | 1 | eq. 22 | 428.3 | 2.129 | 1.204 | none | +3.1 | -3.0 | -2.0 | +3.2 | -0.6 | -0.9 | +0.4 | -3.6 |
| sg13_lv_nmos | 0.740 | 0.130 | 1 | eq. 20 | 445.6 | 1.981 |  | none | +1.2 | -2.2 | +1.2 | -0.1 | **-50.4** | **not finite** | **not finite** | +4.8 |
| sg13_lv_nmos | 0.740 | 0.130 | 1 | eq. 21 | 456.4 |  | 1.450 | none | **+2.6e+08** | **+2.2e+06** | **+2.5e+04** | **+506.6** | **+62.3** | **-5.5** | **+9.8** | **+12.8** |
| sg13_lv_nmos | 0.740 | 0.130 | 1 | eq. 22 | 426.6 | 2.128 | 1.200 | none | +3.1 | -3.0 | -2.1 | +3.3 | -0.6 | -0.9 | +0.4 | -3.6 |
| sg13_lv_nmos | 0.740 | 0.150 | 1 | eq. 20 | 437.2 | 1.869 |  | none | +1.0 | -1.8 | +1.0 | -0.1 | **-42.0** | **not finite** | **not finite** | +3.9 |
| sg13_lv_nmos | 0.740 | 0.150 | 1 | eq. 21 | 424.2 |  | 1.421 | none | **+7.7e+08** | **+5.5e+06** | **+5.4e+04** | **+890.8** | **+120.6** | +0.3 | **+7.3** | **+8.3** |
| sg13_lv_nmos | 0.740 | 0.150 | 1 | eq. 22 | 399.6 | 2.101 | 1.159 | none | +3.5 | -2.9 | -3.0 | +2.7 | +1.2 | -1.9 | +0.6 | -3.9 |
| sg13_lv_nmos | 0.770 | 0.130 | 1 | eq. 20 | 445.5 | 1.978 |  | none | +1.2 | -2.2 | +1.2 | -0.1 | **-50.3** | **not finite** | **not finite** | +4.8 |
| sg13_lv_nmos | 0.770 | 0.130 | 1 | eq. 21 | 456.0 |  | 1.450 | none | **+2.7e+08** | **+2.2e+06** | **+2.6e+04** | **+509.1** | **+62.6** | **-5.6** | **+9.9** | **+12.9** |
| sg13_lv_nmos | 0.770 | 0.130 | 1 | eq. 22 | 426.1 | 2.128 | 1.199 | none | +3.1 | -3.0 | -2.1 | +3.3 | -0.6 | -0.9 | +0.4 | -3.6 |
| sg13_lv_nmos | 2.220 | 0.130 | 3 | eq. 20 | 445.6 | 1.981 |  | none | +1.2 | -2.2 | +1.2 | -0.1 | **-50.4** | **not finite** | **not finite** | +4.8 |
| sg13_lv_nmos | 2.220 | 0.130 | 3 | eq. 21 | 456.4 |  | 1.450 | none | **+2.6e+08** | **+2.2e+06** | **+2.5e+04** | **+506.6** | **+62.3** | **-5.5** | **+9.8** | **+12.8** |
| sg13_lv_nmos | 2.220 | 0.130 | 3 | eq. 22 | 426.6 | 2.128 | 1.200 | none | +3.1 | -3.0 | -2.1 | +3.3 | -0.6 | -0.9 | +0.4 | -3.6 |
| sg13_lv_nmos | 5.920 | 0.130 | 8 | eq. 20 | 445.6 | 1.981 |  | none | +1.2 | -2.2 | +1.2 | -0.1 | **-50.4** | **not finite** | **not finite** | +4.8 |
| sg13_lv_nmos | 5.920 | 0.130 | 8 | eq. 21 | 456.4 |  | 1.450 | none | **+2.6e+08** | **+2.2e+06** | **+2.5e+04** | **+506.6** | **+62.3** | **-5.5** | **+9.8** | **+12.8** |
| sg13_lv_nmos | 5.920 | 0.130 | 8 | eq. 22 | 426.6 | 2.128 | 1.200 | none | +3.1 | -3.0 | -2.1 | +3.3 | -0.6 | -0.9 | +0.4 | -3.6 |
| sg13_lv_pmos | 0.840 | 0.130 | 1 | eq. 20 | 416.6 | 1.956 |  | none | +0.5 | -1.0 | +0.6 | -0.1 | **-26.8** | **not finite** | **not finite** | +2.2 |
| sg13_lv_pmos | 0.840 | 0.130 | 1 | eq. 21 | 451.7 |  | 1.596 | none | **+7e+07** | **+9.3e+05** | **+1.6e+04** | **+426.7** | **+57.4** | -4.4 | **+8.4** | **+10.4** |
| sg13_lv_pmos | 0.840 | 0.130 | 1 | eq. 22 | 419.4 | 1.963 | 1.302 | none | +0.8 | -1.2 | -0.2 | +1.3 | -1.0 | +0.3 | -0.0 | +2.4 |
| sg13_lv_pmos | 1.000 | 0.130 | 1 | eq. 20 | 416.6 | 1.945 |  | none | +0.5 | -1.0 | +0.6 | -0.1 | **-26.6** | **not finite** | **not finite** | +2.2 |
| sg13_lv_pmos | 1.000 | 0.130 | 1 | eq. 21 | 450.7 |  | 1.590 | none | **+7.8e+07** | **+1e+06** | **+1.7e+04** | **+440.7** | **+59.0** | -4.5 | **+8.6** | **+10.7** |
| sg13_lv_pmos | 1.000 | 0.130 | 1 | eq. 22 | 417.8 | 1.959 | 1.293 | none | +0.9 | -1.2 | -0.3 | +1.3 | -1.0 | +0.3 | -0.0 | +2.4 |
| sg13_lv_pmos | 1.120 | 0.130 | 1 | eq. 20 | 416.7 | 1.939 |  | none | +0.5 | -1.0 | +0.6 | -0.1 | **-26.5** | **not finite** | **not finite** | +2.2 |
| sg13_lv_pmos | 1.120 | 0.130 | 1 | eq. 21 | 450.2 |  | 1.586 | none | **+8.2e+07** | **+1.1e+06** | **+1.8e+04** | **+449.1** | **+59.9** | -4.6 | **+8.8** | **+10.9** |
| sg13_lv_pmos | 1.120 | 0.130 | 1 | eq. 22 | 417.0 | 1.957 | 1.288 | none | +0.9 | -1.2 | -0.3 | +1.4 | -1.0 | +0.2 | -0.0 | +2.4 |
| sg13_lv_pmos | 1.120 | 0.150 | 1 | eq. 20 | 406.8 | 1.953 |  | none | +0.5 | -0.9 | +0.5 | -0.1 | **-22.4** | **not finite** | **not finite** | +1.9 |
| sg13_lv_pmos | 1.120 | 0.150 | 1 | eq. 21 | 440.4 |  | 1.577 | none | **+1.1e+08** | **+1.4e+06** | **+2.2e+04** | **+543.0** | **+75.8** | -3.5 | **+9.0** | **+10.2** |
| sg13_lv_pmos | 1.120 | 0.150 | 1 | eq. 22 | 401.4 | 1.997 | 1.248 | none | +1.0 | -1.2 | -0.5 | +1.3 | -0.6 | -0.1 | +0.1 | +2.3 |
| sg13_lv_pmos | 3.360 | 0.130 | 3 | eq. 20 | 416.7 | 1.939 |  | none | +0.5 | -1.0 | +0.6 | -0.1 | **-26.5** | **not finite** | **not finite** | +2.2 |
| sg13_lv_pmos | 3.360 | 0.130 | 3 | eq. 21 | 450.2 |  | 1.586 | none | **+8.2e+07** | **+1.1e+06** | **+1.8e+04** | **+449.1** | **+59.9** | -4.6 | **+8.8** | **+10.9** |
| sg13_lv_pmos | 3.360 | 0.130 | 3 | eq. 22 | 417.0 | 1.957 | 1.288 | none | +0.9 | -1.2 | -0.3 | +1.4 | -1.0 | +0.2 | -0.0 | +2.4 |
| sg13_lv_pmos | 8.960 | 0.130 | 8 | eq. 20 | 416.7 | 1.939 |  | none | +0.5 | -1.0 | +0.6 | -0.1 | **-26.5** | **not finite** | **not finite** | +2.2 |
| sg13_lv_pmos | 8.960 | 0.130 | 8 | eq. 21 | 450.2 |  | 1.586 | none | **+8.2e+07** | **+1.1e+06** | **+1.8e+04** | **+449.1** | **+59.9** | -4.6 | **+8.8** | **+10.9** |
| sg13_lv_pmos | 8.960 | 0.130 | 8 | eq. 22 | 417.0 | 1.957 | 1.288 | none | +0.9 | -1.2 | -0.3 | +1.4 | -1.0 | +0.2 | -0.0 | +2.4 |

## Where each model holds

Each arc class is set against the device type that drives its output edge (pMOS for a rising output, nMOS for a falling one), taking the worst size of that type. The stage-delay columns are the fit of the fastest-slew row, described below.

At 25 C the alpha-power current of sg13_lv_nmos misses the on current by more than 5% below 0.60 V. Eq. 21 holds at no supply. Eq. 22 holds at 1.20, 1.00, 0.80, 0.60, 0.50, 0.40, 0.30 V. On the fine sweep within its fitted span, eq. 21 misses for w=0.55u l=0.13u ng=1 (+12.3%), w=0.64u l=0.13u ng=1 (+12.6%), w=0.74u l=0.13u ng=1 (+12.8%), w=0.74u l=0.15u ng=1 (+8.3%), w=0.77u l=0.13u ng=1 (+12.9%), w=2.22u l=0.13u ng=3 (+12.8%), w=5.92u l=0.13u ng=8 (+12.8%).

At 25 C the alpha-power current of sg13_lv_pmos misses the on current by more than 5% below 0.60 V. Eq. 21 holds at 0.40 V. Eq. 22 holds at 1.20, 1.00, 0.80, 0.60, 0.50, 0.40, 0.30 V. On the fine sweep within its fitted span, eq. 21 misses for w=0.84u l=0.13u ng=1 (+10.4%), w=1u l=0.13u ng=1 (+10.7%), w=1.12u l=0.13u ng=1 (+10.9%), w=1.12u l=0.15u ng=1 (+10.2%), w=3.36u l=0.13u ng=3 (+10.9%), w=8.96u l=0.13u ng=8 (+10.9%).

| temperature (C) | arc class | device | eq. 20 holds at (V) | eq. 20 misses at (V) | eq. 21 holds at (V) | eq. 21 misses at (V) | eq. 22 holds at (V) | eq. 22 misses at (V) | stage delay holds at (V) | stage delay misses at (V) |
| ---: | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 25 | cell_rise | sg13_lv_pmos | 1.20, 1.00, 0.80, 0.60 | 0.50, 0.40, 0.30 | 0.40 | 1.20, 1.00, 0.80, 0.60, 0.50, 0.30 | 1.20, 1.00, 0.80, 0.60, 0.50, 0.40, 0.30 | none | 1.20, 1.00, 0.80, 0.60, 0.50, 0.40 | 0.30 |
| 25 | cell_fall | sg13_lv_nmos | 1.20, 1.00, 0.80, 0.60 | 0.50, 0.40, 0.30 | none | 1.20, 1.00, 0.80, 0.60, 0.50, 0.40, 0.30 | 1.20, 1.00, 0.80, 0.60, 0.50, 0.40, 0.30 | none | 1.00, 0.80, 0.60, 0.50, 0.40, 0.30 | 1.20 |
| 25 | rise_transition | sg13_lv_pmos | 1.20, 1.00, 0.80, 0.60 | 0.50, 0.40, 0.30 | 0.40 | 1.20, 1.00, 0.80, 0.60, 0.50, 0.30 | 1.20, 1.00, 0.80, 0.60, 0.50, 0.40, 0.30 | none | none | 1.20, 1.00, 0.80, 0.60, 0.50, 0.40, 0.30 |
| 25 | fall_transition | sg13_lv_nmos | 1.20, 1.00, 0.80, 0.60 | 0.50, 0.40, 0.30 | none | 1.20, 1.00, 0.80, 0.60, 0.50, 0.40, 0.30 | 1.20, 1.00, 0.80, 0.60, 0.50, 0.40, 0.30 | none | none | 1.20, 1.00, 0.80, 0.60, 0.50, 0.40, 0.30 |

## Stage delay

Eq. 18 assumes a step input, so each slew row of each table is fitted on its own as an intrinsic delay plus C_L VDD over an effective current. The fit uses the even load points of the row (the first, third and so on) and is tested on the odd ones, which it never saw. A row misses when an odd point is off by more than 5% or 2 ps, the larger, or when its slope is not positive. The fastest-slew row is the headline. Transition tables are fitted the same way.

| arc class | supply (V) | fastest rows | fastest rows missed | worst fastest-row error (%) | at | all rows | rows missed |
| --- | ---: | ---: | ---: | ---: | --- | ---: | ---: |
| cell_rise | 1.20 | 43 | 0 | -3.0 | mux2_1 A0__A11_S0 | 499 | 210 |
| cell_rise | 1.00 | 43 | 0 | -3.0 | mux2_1 A0__A11_S0 | 577 | 241 |
| cell_rise | 0.80 | 43 | 0 | -2.9 | mux2_1 A0__A11_S0 | 546 | 227 |
| cell_rise | 0.60 | 43 | 0 | -2.3 | mux2_1 A0__A11_S0 | 536 | 184 |
| cell_rise | 0.50 | 43 | 0 | -2.8 | mux2_1 A0__A11_S0 | 534 | 159 |
| cell_rise | 0.40 | 43 | 0 | -4.2 | mux2_1 A0__A11_S0 | 612 | 243 |
| cell_rise | 0.30 | 43 | 2 | -5.5 | mux2_1 A0__A11_S0 | 682 | 369 |
| cell_fall | 1.20 | 43 | 2 | -5.3 | mux2_1 A1__A00_S1 | 499 | 266 |
| cell_fall | 1.00 | 43 | 0 | -4.9 | mux2_1 A1__A00_S1 | 577 | 307 |
| cell_fall | 0.80 | 43 | 0 | -3.9 | mux2_1 A1__A00_S1 | 546 | 272 |
| cell_fall | 0.60 | 43 | 0 | -2.8 | mux2_1 A1__A00_S1 | 536 | 195 |
| cell_fall | 0.50 | 43 | 0 | +3.5 | a221oi_1 A1__A21_B10_B21_C10 | 534 | 152 |
| cell_fall | 0.40 | 43 | 0 | +2.1 | nor3_1 A__B0_C0 | 612 | 194 |
| cell_fall | 0.30 | 43 | 0 | +4.7 | a221oi_1 A1__A21_B11_B20_C10 | 682 | 271 |
| rise_transition | 1.20 | 43 | 2 | -7.4 | mux2_1 A0__A11_S0 | 499 | 284 |
| rise_transition | 1.00 | 43 | 3 | -8.1 | mux2_1 A1__A01_S1 | 577 | 358 |
| rise_transition | 0.80 | 43 | 3 | +11.0 | o21ai_1 B1__A11_A20 | 546 | 364 |
| rise_transition | 0.60 | 43 | 3 | -15.4 | mux2_1 A0__A11_S0 | 536 | 326 |
| rise_transition | 0.50 | 43 | 2 | -16.4 | mux2_1 A0__A11_S0 | 534 | 329 |
| rise_transition | 0.40 | 43 | 2 | -15.6 | mux2_1 A0__A11_S0 | 612 | 417 |
| rise_transition | 0.30 | 43 | 9 | -13.0 | mux2_1 A0__A11_S0 | 682 | 550 |
| fall_transition | 1.20 | 43 | 2 | -8.0 | mux2_1 A1__A00_S1 | 499 | 356 |
| fall_transition | 1.00 | 43 | 9 | -9.1 | mux2_1 A1__A00_S1 | 577 | 442 |
| fall_transition | 0.80 | 43 | 7 | +11.6 | a221oi_1 C1__A11_A20_B11_B20 | 546 | 404 |
| fall_transition | 0.60 | 43 | 3 | +9.8 | a221oi_1 C1__A11_A20_B11_B20 | 536 | 349 |
| fall_transition | 0.50 | 43 | 2 | -6.2 | mux2_1 A1__A00_S1 | 534 | 329 |
| fall_transition | 0.40 | 43 | 2 | +9.0 | a221oi_1 C1__A11_A20_B11_B20 | 612 | 378 |
| fall_transition | 0.30 | 43 | 9 | +12.8 | a221oi_1 C1__A11_A20_B11_B20 | 682 | 467 |

## Effective current

The effective current of each fastest-row fit is set against each current model. The model's ratio between this supply and a reference supply, times the arc's own current at the reference, is the prediction. The reference is the lowest supply for eq. 21, which holds only below the threshold, and the highest for the others. The model is the one of the size on the cell's output, of the type that drives the edge. The table gives the worst error over the arcs of a class, in percent, and in brackets the number of arcs more than 5% off. Note that the effective current comes from the delay at 50% of the swing with a finite input slew, so it need not follow the static on current.

| arc class | supply (V) | arcs | ngspice on current | eq. 20 | eq. 21 | eq. 22 |
| --- | ---: | ---: | ---: | ---: | ---: | ---: |
| cell_rise | 1.20 | 43 | reference | reference | +1e+08 (43) | reference |
| cell_rise | 1.00 | 43 | +2.3 (0) | -2.3 (0) | +1.3e+06 (43) | -3.0 (0) |
| cell_rise | 0.80 | 43 | +5.8 (17) | +5.8 (19) | +2.1e+04 (43) | +4.5 (0) |
| cell_rise | 0.60 | 43 | +13.1 (28) | +12.4 (28) | +519.0 (43) | +13.6 (28) |
| cell_rise | 0.50 | 43 | +18.1 (28) | -25.2 (43) | +74.4 (43) | +15.9 (28) |
| cell_rise | 0.40 | 43 | +15.7 (31) | not finite (43) | -13.4 (18) | +15.0 (29) |
| cell_rise | 0.30 | 43 | +9.0 (12) | not finite (43) | reference | +8.0 (3) |
| cell_fall | 1.20 | 43 | reference | reference | +5.1e+08 (43) | reference |
| cell_fall | 1.00 | 43 | +7.0 (22) | -3.8 (0) | +3.8e+06 (43) | -6.3 (20) |
| cell_fall | 0.80 | 43 | +13.8 (23) | +13.8 (23) | +3.9e+04 (43) | +8.1 (23) |
| cell_fall | 0.60 | 43 | +25.4 (23) | +23.8 (23) | +667.0 (43) | +25.6 (24) |
| cell_fall | 0.50 | 43 | +43.2 (40) | -50.3 (43) | +85.2 (43) | +38.1 (35) |
| cell_fall | 0.40 | 43 | +64.3 (43) | not finite (43) | -12.5 (38) | +57.9 (40) |
| cell_fall | 0.30 | 43 | +50.7 (42) | not finite (43) | reference | +46.8 (40) |
| rise_transition | 1.20 | 43 | reference | reference | +1.1e+08 (43) | reference |
| rise_transition | 1.00 | 43 | -2.8 (0) | -4.1 (0) | +1.4e+06 (43) | -4.9 (0) |
| rise_transition | 0.80 | 43 | -5.3 (2) | -5.2 (2) | +2.2e+04 (43) | -6.7 (15) |
| rise_transition | 0.60 | 43 | -6.1 (4) | -6.6 (5) | +531.0 (43) | -5.8 (4) |
| rise_transition | 0.50 | 43 | +8.3 (29) | -29.6 (43) | +76.0 (43) | -7.1 (30) |
| rise_transition | 0.40 | 43 | -7.0 (19) | not finite (43) | -8.8 (19) | -8.0 (8) |
| rise_transition | 0.30 | 43 | -11.1 (17) | not finite (43) | reference | -11.9 (20) |
| fall_transition | 1.20 | 43 | reference | reference | +5e+08 (43) | reference |
| fall_transition | 1.00 | 43 | +5.1 (3) | -3.0 (0) | +3.7e+06 (43) | -5.6 (19) |
| fall_transition | 0.80 | 43 | +11.1 (23) | +11.1 (23) | +3.8e+04 (43) | +5.5 (18) |
| fall_transition | 0.60 | 43 | +24.0 (43) | +22.3 (43) | +645.8 (43) | +24.2 (43) |
| fall_transition | 0.50 | 43 | +43.7 (43) | -43.0 (43) | +83.4 (43) | +38.6 (43) |
| fall_transition | 0.40 | 43 | +65.9 (43) | not finite (43) | -10.4 (38) | +59.5 (43) |
| fall_transition | 0.30 | 43 | +50.7 (43) | not finite (43) | reference | +46.8 (43) |

## Misses

### Fastest-slew rows

| arc | class | supply (V) | worst error (%) | at load (fF) | share of the bound |
| --- | --- | ---: | ---: | ---: | ---: |
| mux2_1 A0__A10_S0 | cell_fall | 1.20 | -5.3 | 39.00 | 1.06 |
| mux2_1 A1__A00_S1 | cell_fall | 1.20 | -5.3 | 39.00 | 1.06 |
| mux2_1 A0__A11_S0 | cell_rise | 0.30 | -5.5 | 39.00 | 1.10 |
| mux2_1 A1__A01_S1 | cell_rise | 0.30 | -5.5 | 39.00 | 1.10 |
| mux2_1 A0__A10_S0 | fall_transition | 1.20 | -8.0 | 3.80 | 1.54 |
| mux2_1 A1__A00_S1 | fall_transition | 1.20 | -8.0 | 3.80 | 1.55 |
| a221oi_1 C1__A10_A20_B11_B20 | fall_transition | 1.00 | +6.0 | 3.80 | 1.04 |
| a221oi_1 C1__A10_A21_B11_B20 | fall_transition | 1.00 | +6.7 | 3.80 | 1.16 |
| a221oi_1 C1__A11_A20_B10_B20 | fall_transition | 1.00 | +6.0 | 3.80 | 1.03 |
| a221oi_1 C1__A11_A20_B10_B21 | fall_transition | 1.00 | +6.7 | 3.80 | 1.16 |
| mux2_1 A0__A10_S0 | fall_transition | 1.00 | -9.0 | 3.80 | 1.80 |
| mux2_1 A0__A11_S0 | fall_transition | 1.00 | -5.2 | 3.80 | 1.04 |
| mux2_1 A1__A00_S1 | fall_transition | 1.00 | -9.1 | 3.80 | 1.82 |
| mux2_1 A1__A01_S1 | fall_transition | 1.00 | -5.2 | 3.80 | 1.04 |
| mux2_1 S__A00_A11 | fall_transition | 1.00 | -5.2 | 3.80 | 1.04 |
| a221oi_1 C1__A10_A20_B11_B20 | fall_transition | 0.80 | +7.1 | 3.80 | 1.42 |
| a221oi_1 C1__A10_A21_B11_B20 | fall_transition | 0.80 | +7.1 | 3.80 | 1.42 |
| a221oi_1 C1__A11_A20_B10_B20 | fall_transition | 0.80 | +7.1 | 3.80 | 1.42 |
| a221oi_1 C1__A11_A20_B10_B21 | fall_transition | 0.80 | +7.1 | 3.80 | 1.42 |
| a221oi_1 C1__A11_A20_B11_B20 | fall_transition | 0.80 | +11.6 | 3.80 | 2.33 |
| mux2_1 A0__A10_S0 | fall_transition | 0.80 | -9.8 | 3.80 | 1.97 |
| mux2_1 A1__A00_S1 | fall_transition | 0.80 | -9.9 | 3.80 | 1.98 |
| a221oi_1 C1__A11_A20_B11_B20 | fall_transition | 0.60 | +9.8 | 3.80 | 1.95 |
| mux2_1 A0__A10_S0 | fall_transition | 0.60 | -5.5 | 6.60 | 1.10 |
| mux2_1 A1__A00_S1 | fall_transition | 0.60 | -5.5 | 6.60 | 1.10 |
| mux2_1 A0__A10_S0 | fall_transition | 0.50 | -6.2 | 3.80 | 1.23 |
| mux2_1 A1__A00_S1 | fall_transition | 0.50 | -6.2 | 3.80 | 1.23 |
| a221oi_1 B1__A11_A20_B21_C10 | fall_transition | 0.40 | +6.9 | 3.80 | 1.38 |
| a221oi_1 C1__A11_A20_B11_B20 | fall_transition | 0.40 | +9.0 | 3.80 | 1.81 |
| a221oi_1 A1__A21_B11_B20_C10 | fall_transition | 0.30 | +7.8 | 3.80 | 1.57 |
| a221oi_1 A2__A11_B11_B20_C10 | fall_transition | 0.30 | +7.6 | 3.80 | 1.52 |
| a221oi_1 B1__A11_A20_B21_C10 | fall_transition | 0.30 | +7.5 | 3.80 | 1.50 |
| a221oi_1 B2__A11_A20_B11_C10 | fall_transition | 0.30 | +6.7 | 3.80 | 1.35 |
| a221oi_1 C1__A10_A20_B11_B20 | fall_transition | 0.30 | +5.2 | 3.80 | 1.05 |
| a221oi_1 C1__A10_A21_B11_B20 | fall_transition | 0.30 | +6.5 | 3.80 | 1.31 |
| a221oi_1 C1__A11_A20_B10_B20 | fall_transition | 0.30 | +5.2 | 3.80 | 1.05 |
| a221oi_1 C1__A11_A20_B10_B21 | fall_transition | 0.30 | +6.5 | 3.80 | 1.31 |
| a221oi_1 C1__A11_A20_B11_B20 | fall_transition | 0.30 | +12.8 | 3.80 | 2.57 |
| mux2_1 A0__A11_S0 | rise_transition | 1.20 | -7.4 | 3.80 | 1.22 |
| mux2_1 A1__A01_S1 | rise_transition | 1.20 | -7.4 | 3.80 | 1.22 |
| mux2_1 A0__A11_S0 | rise_transition | 1.00 | -8.1 | 3.80 | 1.62 |
| mux2_1 A1__A01_S1 | rise_transition | 1.00 | -8.1 | 3.80 | 1.63 |
| o21ai_1 B1__A11_A20 | rise_transition | 1.00 | +6.5 | 3.80 | 1.29 |
| mux2_1 A0__A11_S0 | rise_transition | 0.80 | -9.1 | 3.80 | 1.82 |
| mux2_1 A1__A01_S1 | rise_transition | 0.80 | -9.1 | 3.80 | 1.81 |
| o21ai_1 B1__A11_A20 | rise_transition | 0.80 | +11.0 | 3.80 | 2.20 |
| mux2_1 A0__A11_S0 | rise_transition | 0.60 | -15.4 | 3.80 | 3.09 |
| mux2_1 A1__A01_S1 | rise_transition | 0.60 | -15.4 | 3.80 | 3.08 |
| o21ai_1 B1__A11_A20 | rise_transition | 0.60 | +7.5 | 3.80 | 1.50 |
| mux2_1 A0__A11_S0 | rise_transition | 0.50 | -16.4 | 3.80 | 3.29 |
| mux2_1 A1__A01_S1 | rise_transition | 0.50 | -16.4 | 3.80 | 3.28 |
| mux2_1 A0__A11_S0 | rise_transition | 0.40 | -15.6 | 3.80 | 3.13 |
| mux2_1 A1__A01_S1 | rise_transition | 0.40 | -15.6 | 3.80 | 3.12 |
| mux2_1 A0__A10_S0 | rise_transition | 0.30 | -6.6 | 3.80 | 1.33 |
| mux2_1 A0__A11_S0 | rise_transition | 0.30 | -13.0 | 3.80 | 2.59 |
| mux2_1 A1__A00_S1 | rise_transition | 0.30 | -6.7 | 3.80 | 1.33 |
| mux2_1 A1__A01_S1 | rise_transition | 0.30 | -12.9 | 3.80 | 2.58 |
| mux2_1 S__A00_A11 | rise_transition | 0.30 | -6.6 | 3.80 | 1.33 |
| mux2_1 S__A01_A10 | rise_transition | 0.30 | -6.2 | 6.60 | 1.24 |
| o21ai_1 B1__A11_A20 | rise_transition | 0.30 | +7.4 | 3.80 | 1.47 |
| xnor2_1 A__B1 | rise_transition | 0.30 | -5.5 | 3.80 | 1.11 |
| xnor2_1 B__A1 | rise_transition | 0.30 | -5.3 | 3.80 | 1.07 |

### Every row

Rows are numbered from the fastest slew of each corner's own axis (row 1).

| arc | class | 1.20 V | 1.00 V | 0.80 V | 0.60 V | 0.50 V | 0.40 V | 0.30 V |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| a221oi_1 A1__A21_B10_B20_C10 | cell_fall | 6–10 | 6–11 | 5–9 | 10–12 | 10–11 | 10–11 | 10–15 |
| a221oi_1 A1__A21_B10_B21_C10 | cell_fall | 6–10 | 6–11 | 5–9 | 10–12 | 9–11 | 10–11 | 9–14 |
| a221oi_1 A1__A21_B11_B20_C10 | cell_fall | 8–12 | 7–13 | 7–11 | 9–11 | 10–11 | 10–11 | 9–13 |
| a221oi_1 A2__A11_B10_B20_C10 | cell_fall | 7–10 | 6–10 | 7–9 | 10–11 | 10 | 11–12 | 10–14 |
| a221oi_1 A2__A11_B10_B21_C10 | cell_fall | 6–10 | 6–10 | 7–9 | 10–11 | 10 | 11–12 | 9–13 |
| a221oi_1 A2__A11_B11_B20_C10 | cell_fall | 7–11 | 7–12 | 6–8 | 9–10 | 10 | 10–11 | 9–13 |
| a221oi_1 B1__A10_A20_B21_C10 | cell_fall | 6–12 | 7–14 | 6–12 | 8–11 | 9–11 | 9–13 | 10–14 |
| a221oi_1 B1__A10_A21_B21_C10 | cell_fall | 6–12 | 7–14 | 7–13 | 8–11 | 9–11 | 9–13 | 9–13 |
| a221oi_1 B1__A11_A20_B21_C10 | cell_fall | 6–12 | 5–11 | 6–11 | 8–11 | 9–11 | 9–12 | 9–15 |
| a221oi_1 B2__A10_A20_B11_C10 | cell_fall | 5–11 | 6–11 | 5–9 | 8–10 | 10–11 | 11–13 | 10–15 |
| a221oi_1 B2__A10_A21_B11_C10 | cell_fall | 5–11 | 6–11 | 5–9 | 8–10 | 10–11 | 10–12 | 11–16 |
| a221oi_1 B2__A11_A20_B11_C10 | cell_fall | 5–11 | 6–11 | 7–9 | 10–11 | 10–11 | 11–12 | 11–17 |
| a221oi_1 C1__A10_A20_B10_B20 | cell_fall | 6–13 | 7–18 | 7–17 | 8–16 | 10–15 | 10–17 | 8–17 |
| a221oi_1 C1__A10_A20_B10_B21 | cell_fall | 6–13 | 8–19 | 7–17 | 9–16 | 10–15 | 10–17 | 9–17 |
| a221oi_1 C1__A10_A20_B11_B20 | cell_fall | 6–14 | 8–17 | 7–20 | 9–16 | 10–16 | 10–18 | 9–16 |
| a221oi_1 C1__A10_A21_B10_B20 | cell_fall | 6–13 | 8–19 | 7–17 | 9–16 | 10–15 | 10–17 | 9–17 |
| a221oi_1 C1__A10_A21_B10_B21 | cell_fall | 6–13 | 8–19 | 7–18 | 9–17 | 11–16 | 10–17 | 9–17 |
| a221oi_1 C1__A10_A21_B11_B20 | cell_fall | 6–14 | 7–18 | 7–19 | 8–16 | 10–16 | 10–18 | 8–16 |
| a221oi_1 C1__A11_A20_B10_B20 | cell_fall | 6–14 | 8–17 | 7–20 | 9–16 | 10–16 | 10–18 | 9–16 |
| a221oi_1 C1__A11_A20_B10_B21 | cell_fall | 6–14 | 7–18 | 7–19 | 8–16 | 10–16 | 10–18 | 8–16 |
| a221oi_1 C1__A11_A20_B11_B20 | cell_fall | 6–15 | 6–15 | 7–19 | 8–16 | 9–15 | 10–17 | 9–19 |
| buf_8 A | cell_fall |  |  |  |  |  | 13 | 14 |
| inv_1 A | cell_fall | 5–14 | 6–16 | 7–16 | 8–15 | 12–19 | 12–20 | 13–24 |
| mux2_1 A0__A10_S0 | cell_fall | 1, 6–7 | 6–8 | 10 |  |  |  | 11 |
| mux2_1 A0__A11_S0 | cell_fall |  |  |  |  |  |  | 10 |
| mux2_1 A1__A00_S1 | cell_fall | 1, 6–7 | 6–8 | 10 |  |  |  | 11 |
| mux2_1 A1__A01_S1 | cell_fall |  |  |  |  |  |  | 10 |
| mux2_1 S__A00_A11 | cell_fall |  | 14 |  |  |  |  | 13 |
| nand2_1 A__B1 | cell_fall | 5–12 | 6–13 | 7–13 | 10–16 | 11–14 | 15–21 | 14–21 |
| nand2_1 B__A1 | cell_fall | 7–20 | 9–19 | 10–16 | 14–17 | 11–14 | 13–18 | 15–21 |
| nor3_1 A__B0_C0 | cell_fall | 6–13 | 6–15 | 8–14 | 8–13 | 8–12 | 10–15 | 8–16 |
| nor3_1 B__A0_C0 | cell_fall | 5–14 | 6–17 | 7–16 | 9–15 | 10–15 | 10–15 | 9–16 |
| nor3_1 C__A0_B0 | cell_fall | 6–14 | 7–18 | 6–18 | 8–16 | 10–17 | 9–16 | 8–16 |
| o21ai_1 A1__A20_B11 | cell_fall | 5–11 | 7–13 | 5–10 | 6–8 | 8–11 | 9–12 | 8–16 |
| o21ai_1 A2__A10_B11 | cell_fall | 5–11 | 6–14 | 6–12 | 7–12 | 8–12 | 10–13 | 12–19 |
| o21ai_1 B1__A10_A21 | cell_fall | 5–12 | 6–13 | 7–14 | 8–15 | 9–14 | 13–20 | 13–23 |
| o21ai_1 B1__A11_A20 | cell_fall | 6–13 | 6–13 | 7–13 | 9–16 | 9–15 | 13–20 | 14–23 |
| o21ai_1 B1__A11_A21 | cell_fall | 5–12 | 5–13 | 7–14 | 6–14 | 9–14 | 12–20 | 12–24 |
| xnor2_1 A__B0 | cell_fall | 4–10 | 5–11 | 5–10 | 7–10 | 11–12 | 11–14 | 10–14 |
| xnor2_1 B__A0 | cell_fall | 5–11 | 6–15 | 7–11 | 9–12 | 10–12 | 11–14 | 14–19 |
| a221oi_1 A1__A21_B10_B20_C10 | cell_rise | 6–10 | 7–11 | 7–9 | 11–12 | 10–11 | 9–11 | 8–15 |
| a221oi_1 A1__A21_B10_B21_C10 | cell_rise | 7–10 | 7–11 | 8–9 | 11–12 | 10–11 | 9–11 | 7–14 |
| a221oi_1 A1__A21_B11_B20_C10 | cell_rise | 10–12 | 9–13 | 10–11 | 10–11 | 10–11 | 10–11 | 7–13 |
| a221oi_1 A2__A11_B10_B20_C10 | cell_rise | 8–10 | 7–10 | 8–9 | 10–11 | 9–10 | 9–12 | 7–14 |
| a221oi_1 A2__A11_B10_B21_C10 | cell_rise | 8–10 | 7–10 | 8–9 | 10–11 | 9–10 | 9–12 | 6–13 |
| a221oi_1 A2__A11_B11_B20_C10 | cell_rise | 9–11 | 8–12 | 7–8 | 9–10 | 9–10 | 9–11 | 7–13 |
| a221oi_1 B1__A10_A20_B21_C10 | cell_rise | 7–12 | 8–14 | 6–12 | 8–11 | 8–11 | 7–13 | 7–14 |
| a221oi_1 B1__A10_A21_B21_C10 | cell_rise | 7–12 | 8–14 | 8–13 | 8–11 | 9–11 | 8–13 | 7–13 |
| a221oi_1 B1__A11_A20_B21_C10 | cell_rise | 8–12 | 7–11 | 7–11 | 9–11 | 9–11 | 8–12 | 7–15 |
| a221oi_1 B2__A10_A20_B11_C10 | cell_rise | 6–11 | 6–11 | 6–9 | 8–10 | 9–11 | 9–13 | 7–15 |
| a221oi_1 B2__A10_A21_B11_C10 | cell_rise | 7–11 | 7–11 | 6–9 | 8–10 | 9–11 | 9–12 | 8–16 |
| a221oi_1 B2__A11_A20_B11_C10 | cell_rise | 8–11 | 7–11 | 7–9 | 10–11 | 10–11 | 9–12 | 8–17 |
| a221oi_1 C1__A10_A20_B10_B20 | cell_rise | 7–13 | 11–18 | 8–17 | 9–16 | 10–15 | 9–17 | 7–17 |
| a221oi_1 C1__A10_A20_B10_B21 | cell_rise | 7–13 | 13–19 | 9–17 | 10–16 | 11–15 | 10–17 | 7–17 |
| a221oi_1 C1__A10_A20_B11_B20 | cell_rise | 9–14 | 11–17 | 10–20 | 10–16 | 11–16 | 11–18 | 8–16 |
| a221oi_1 C1__A10_A21_B10_B20 | cell_rise | 7–13 | 13–19 | 9–17 | 10–16 | 11–15 | 10–17 | 7–17 |
| a221oi_1 C1__A10_A21_B10_B21 | cell_rise | 8–13 | 14–19 | 10–18 | 11–17 | 12–16 | 10–17 | 8–17 |
| a221oi_1 C1__A10_A21_B11_B20 | cell_rise | 9–14 | 12–18 | 11–19 | 10–16 | 12–16 | 10–18 | 8–16 |
| a221oi_1 C1__A11_A20_B10_B20 | cell_rise | 9–14 | 11–17 | 10–20 | 10–16 | 11–16 | 11–18 | 8–16 |
| a221oi_1 C1__A11_A20_B10_B21 | cell_rise | 9–14 | 12–18 | 11–19 | 10–16 | 12–16 | 10–18 | 8–16 |
| a221oi_1 C1__A11_A20_B11_B20 | cell_rise | 11–15 | 10–15 | 11–19 | 11–16 | 11–15 | 11–17 | 8–19 |
| buf_8 A | cell_rise |  |  |  |  |  | 12–13 |  |
| inv_1 A | cell_rise | 5–14 | 6–16 | 6–16 | 8–15 | 10–19 | 9–20 | 7–24 |
| mux2_1 A0__A10_S0 | cell_rise |  |  |  |  |  |  | 9–11 |
| mux2_1 A0__A11_S0 | cell_rise | 9 | 9–10 | 10 |  |  | 9–10 | 1, 8–10 |
| mux2_1 A1__A00_S1 | cell_rise |  |  |  |  |  |  | 9–11 |
| mux2_1 A1__A01_S1 | cell_rise | 9 | 9–10 | 10 |  |  | 9–10 | 1, 8–10 |
| mux2_1 S__A00_A11 | cell_rise |  |  |  |  |  |  | 12–13 |
| nand2_1 A__B1 | cell_rise | 5–12 | 5–13 | 5–13 | 7–16 | 7–14 | 9–21 | 8–21 |
| nand2_1 B__A1 | cell_rise | 5–20 | 7–19 | 7–16 | 9–17 | 8–14 | 8–18 | 9–21 |
| nor3_1 A__B0_C0 | cell_rise | 9–13 | 9–15 | 11–14 | 11–13 | 10–12 | 11–15 | 8–16 |
| nor3_1 B__A0_C0 | cell_rise | 9–14 | 9–17 | 10–16 | 11–15 | 12–15 | 11–15 | 8–16 |
| nor3_1 C__A0_B0 | cell_rise | 9–14 | 13–18 | 10–18 | 10–16 | 11–17 | 10–16 | 8–16 |
| o21ai_1 A1__A20_B11 | cell_rise | 6–11 | 8–13 | 6–10 | 6–8 | 8–11 | 8–12 | 7–16 |
| o21ai_1 A2__A10_B11 | cell_rise | 7–11 | 8–14 | 6–12 | 7–12 | 7–12 | 8–13 | 9–19 |
| o21ai_1 B1__A10_A21 | cell_rise | 5–12 | 5–13 | 7–14 | 7–15 | 8–14 | 9–20 | 9–23 |
| o21ai_1 B1__A11_A20 | cell_rise | 5–13 | 5–13 | 6–13 | 7–16 | 8–15 | 10–20 | 9–23 |
| o21ai_1 B1__A11_A21 | cell_rise | 5–12 | 5–13 | 7–14 | 6–14 | 8–14 | 9–20 | 9–24 |
| xnor2_1 A__B0 | cell_rise | 5–10 | 5–11 | 5–10 | 6–10 | 9–12 | 8–14 | 7–14 |
| xnor2_1 A__B1 | cell_rise |  |  |  |  |  |  | 11–12 |
| xnor2_1 B__A0 | cell_rise | 6–11 | 6–15 | 7–11 | 7–12 | 7–12 | 8–14 | 9–19 |
| xnor2_1 B__A1 | cell_rise |  |  |  |  |  |  | 10–13 |
| a221oi_1 A1__A21_B10_B20_C10 | fall_transition | 4–10 | 5–11 | 4–9 | 7–12 | 6–11 | 7–11 | 8–15 |
| a221oi_1 A1__A21_B10_B21_C10 | fall_transition | 4–10 | 5–11 | 4–9 | 7–12 | 6–11 | 7–11 | 7–14 |
| a221oi_1 A1__A21_B11_B20_C10 | fall_transition | 6–12 | 5–13 | 5–11 | 6–11 | 7–11 | 7–11 | 1–4, 7–13 |
| a221oi_1 A2__A11_B10_B20_C10 | fall_transition | 4–10 | 4–10 | 6–9 | 7–11 | 6–10 | 8–12 | 7–14 |
| a221oi_1 A2__A11_B10_B21_C10 | fall_transition | 4–10 | 4–10 | 6–9 | 7–11 | 6–10 | 8–12 | 6–13 |
| a221oi_1 A2__A11_B11_B20_C10 | fall_transition | 4–8, 11 | 4–12 | 5–8 | 6–10 | 4, 7–10 | 7–11 | 1–5, 7–13 |
| a221oi_1 B1__A10_A20_B21_C10 | fall_transition | 4–12 | 4–14 | 4–12 | 4–11 | 5–11 | 5–13 | 6–14 |
| a221oi_1 B1__A10_A21_B21_C10 | fall_transition | 4–12 | 4–14 | 4–13 | 4–11 | 6–11 | 5–13 | 6–13 |
| a221oi_1 B1__A11_A20_B21_C10 | fall_transition | 4–12 | 3–11 | 5–11 | 6–11 | 6–11 | 1–3, 6–12 | 1–4, 6–15 |
| a221oi_1 B2__A10_A20_B11_C10 | fall_transition | 3–11 | 4–11 | 4–9 | 6–10 | 7–11 | 8–13 | 7–15 |
| a221oi_1 B2__A10_A21_B11_C10 | fall_transition | 3–11 | 4–11 | 4–9 | 6–10 | 7–11 | 7–12 | 8–16 |
| a221oi_1 B2__A11_A20_B11_C10 | fall_transition | 3–6, 10–11 | 4–11 | 4–7, 9 | 6–11 | 4, 7–11 | 4–5, 8–12 | 1–6, 9–17 |
| a221oi_1 C1__A10_A20_B10_B20 | fall_transition | 3–13 | 4–18 | 4–17 | 4–16 | 5–15 | 5–17 | 5–17 |
| a221oi_1 C1__A10_A20_B10_B21 | fall_transition | 4–13 | 5–19 | 4–17 | 5–16 | 5–15 | 5–17 | 5–17 |
| a221oi_1 C1__A10_A20_B11_B20 | fall_transition | 4–14 | 1–2, 6–17 | 1–20 | 5–15 | 5–16 | 5–18 | 1–3, 5–16 |
| a221oi_1 C1__A10_A21_B10_B20 | fall_transition | 4–13 | 5–19 | 4–17 | 5–16 | 5–15 | 5–17 | 5–17 |
| a221oi_1 C1__A10_A21_B10_B21 | fall_transition | 4–13 | 5–19 | 4–18 | 4–17 | 5–16 | 5–17 | 5–17 |
| a221oi_1 C1__A10_A21_B11_B20 | fall_transition | 4–14 | 1–3, 5–18 | 1–19 | 2, 5–15 | 5–16 | 5–18 | 1–3, 5–16 |
| a221oi_1 C1__A11_A20_B10_B20 | fall_transition | 4–14 | 1–2, 6–17 | 1–20 | 5–15 | 5–16 | 5–18 | 1–3, 5–16 |
| a221oi_1 C1__A11_A20_B10_B21 | fall_transition | 4–14 | 1–3, 5–18 | 1–19 | 2, 5–15 | 5–16 | 5–18 | 1–3, 5–16 |
| a221oi_1 C1__A11_A20_B11_B20 | fall_transition | 4–15 | 5–15 | 1–2, 5–16, 18–19 | 1–16 | 5–15 | 1–17 | 1–19 |
| buf_8 A | fall_transition |  |  |  | 7–10 | 6–7 | 10–13 | 4–11 |
| inv_1 A | fall_transition | 4–14 | 3–16 | 4–16 | 5–15 | 7–19 | 7–20 | 6–24 |
| mux2_1 A0__A10_S0 | fall_transition | 1–7 | 1–8 | 1–10 | 1–9 | 1–9 | 6–11 | 5–11 |
| mux2_1 A0__A11_S0 | fall_transition | 5–9 | 1–10 | 4–10 | 5–9 | 6–11 | 7–10 | 6–10 |
| mux2_1 A1__A00_S1 | fall_transition | 1–7 | 1–8 | 1–10 | 1–9 | 1–9 | 6–11 | 5–11 |
| mux2_1 A1__A01_S1 | fall_transition | 5–9 | 1–10 | 4–10 | 5–9 | 6–11 | 7–10 | 6–10 |
| mux2_1 S__A00_A11 | fall_transition | 5–11 | 1–2, 4–14 | 4–10 | 9 | 9 | 7–10 | 7–13 |
| nand2_1 A__B1 | fall_transition | 4–12 | 4–13 | 5–13 | 6–16 | 6–14 | 9–21 | 11–21 |
| nand2_1 B__A1 | fall_transition | 4–20 | 6–19 | 6–16 | 9–17 | 8–14 | 10–18 | 12–21 |
| nor3_1 A__B0_C0 | fall_transition | 4–13 | 4–15 | 5–14 | 5–13 | 4–12 | 5–15 | 5–16 |
| nor3_1 B__A0_C0 | fall_transition | 4–14 | 4–17 | 4–16 | 5–15 | 5–15 | 5–15 | 5–16 |
| nor3_1 C__A0_B0 | fall_transition | 4–14 | 4–18 | 4–18 | 4–16 | 5–17 | 5–16 | 5–16 |
| o21ai_1 A1__A20_B11 | fall_transition | 4–11 | 4–13 | 4–10 | 4–8 | 4–11 | 5–12 | 5–16 |
| o21ai_1 A2__A10_B11 | fall_transition | 4–11 | 4–14 | 4–12 | 4–12 | 5–12 | 6–13 | 8–19 |
| o21ai_1 B1__A10_A21 | fall_transition | 4–12 | 4–13 | 4–14 | 5–15 | 5–14 | 7–20 | 7–23 |
| o21ai_1 B1__A11_A20 | fall_transition | 5–13 | 5–13 | 5–13 | 6–16 | 6–15 | 8–20 | 8–23 |
| o21ai_1 B1__A11_A21 | fall_transition | 4–12 | 4–13 | 4–14 | 3–14 | 5–14 | 6–20 | 6–24 |
| xnor2_1 A__B0 | fall_transition | 3–10 | 4–11 | 4–10 | 5–10 | 7–12 | 7–14 | 8–14 |
| xnor2_1 A__B1 | fall_transition | 5–9 | 6–9 | 6–8 | 7–9 | 9–10 | 9–11 | 8–12 |
| xnor2_1 B__A0 | fall_transition | 4–11 | 4–15 | 5–11 | 5–12 | 6–12 | 8–14 | 11–19 |
| xnor2_1 B__A1 | fall_transition | 7–9 | 7–12 | 8–10 | 8–10 | 9–10 | 9–10 | 9–13 |
| a221oi_1 A1__A21_B10_B20_C10 | rise_transition | 5–6, 10 | 5–6, 8, 10–11 | 5–9 | 7–12 | 6–11 | 6–11 | 5–15 |
| a221oi_1 A1__A21_B10_B21_C10 | rise_transition | 5–6 | 6, 11 | 5–9 | 8–12 | 6–11 | 6–11 | 5–14 |
| a221oi_1 A1__A21_B11_B20_C10 | rise_transition | 8–11 | 7–8, 13 | 7–11 | 7–11 | 7–11 | 6–11 | 5–13 |
| a221oi_1 A2__A11_B10_B20_C10 | rise_transition | 6–9 | 5–6, 9–10 | 6–9 | 7–11 | 6–10 | 6–12 | 4–14 |
| a221oi_1 A2__A11_B10_B21_C10 | rise_transition | 6–9 | 5–6, 10 | 6–9 | 7–11 | 6–10 | 6–12 | 4–13 |
| a221oi_1 A2__A11_B11_B20_C10 | rise_transition | 7–9 | 6–8, 10–12 | 5–8 | 6–10 | 6–10 | 6–11 | 5–13 |
| a221oi_1 B1__A10_A20_B21_C10 | rise_transition | 5–9, 11–12 | 5–14 | 5–12 | 5–11 | 5–11 | 4–13 | 4–14 |
| a221oi_1 B1__A10_A21_B21_C10 | rise_transition | 5–9, 12 | 6–14 | 6–13 | 5–11 | 6–11 | 5–13 | 4–13 |
| a221oi_1 B1__A11_A20_B21_C10 | rise_transition | 6–9, 12 | 4–11 | 5–11 | 6–11 | 6–11 | 5–12 | 5–15 |
| a221oi_1 B2__A10_A20_B11_C10 | rise_transition | 4–8, 10–11 | 5–11 | 4–9 | 6–10 | 6–11 | 7–13 | 4–15 |
| a221oi_1 B2__A10_A21_B11_C10 | rise_transition | 5–9, 11 | 5–11 | 4–9 | 6–10 | 7–11 | 6–12 | 5–16 |
| a221oi_1 B2__A11_A20_B11_C10 | rise_transition | 5–8, 11 | 6–11 | 5–9 | 7–11 | 6–11 | 6–12 | 5–17 |
| a221oi_1 C1__A10_A20_B10_B20 | rise_transition | 6–13 | 6–18 | 5–17 | 6–16 | 6–15 | 5–17 | 4–17 |
| a221oi_1 C1__A10_A20_B10_B21 | rise_transition | 6–13 | 8–19 | 6–17 | 7–16 | 7–15 | 6–17 | 4–17 |
| a221oi_1 C1__A10_A20_B11_B20 | rise_transition | 7–14 | 8–17 | 7–20 | 7–16 | 7–16 | 6–18 | 5–16 |
| a221oi_1 C1__A10_A21_B10_B20 | rise_transition | 6–13 | 9–19 | 6–17 | 7–16 | 7–15 | 6–17 | 5–17 |
| a221oi_1 C1__A10_A21_B10_B21 | rise_transition | 6–13 | 10–19 | 7–18 | 7–17 | 7–16 | 6–17 | 5–17 |
| a221oi_1 C1__A10_A21_B11_B20 | rise_transition | 8–14 | 9–18 | 7–19 | 7–16 | 7–16 | 7–18 | 5–16 |
| a221oi_1 C1__A11_A20_B10_B20 | rise_transition | 7–14 | 9–17 | 7–20 | 7–16 | 7–16 | 7–18 | 5–16 |
| a221oi_1 C1__A11_A20_B10_B21 | rise_transition | 8–14 | 9–18 | 7–19 | 7–16 | 7–16 | 7–18 | 5–16 |
| a221oi_1 C1__A11_A20_B11_B20 | rise_transition | 8–15 | 7–15 | 8–19 | 8–16 | 7–15 | 7–17 | 6–19 |
| buf_8 A | rise_transition | 4 | 4 | 5–6 | 7–8 | 5–6 | 8–12 | 6–9 |
| inv_1 A | rise_transition | 4–14 | 3–16 | 4–16 | 5–15 | 5–18 | 5–20 | 4–24 |
| mux2_1 A0__A10_S0 | rise_transition | 4–7 | 4–8 | 4–10 | 6–9 | 6–9 | 3–11 | 1–11 |
| mux2_1 A0__A11_S0 | rise_transition | 1–9 | 1–10 | 1–10 | 1–9 | 1–11 | 1–10 | 1–10 |
| mux2_1 A1__A00_S1 | rise_transition | 4–7 | 4–8 | 4–10 | 6–9 | 6–9 | 3–11 | 1–11 |
| mux2_1 A1__A01_S1 | rise_transition | 1–9 | 1–10 | 1–10 | 1–9 | 1–11 | 1–10 | 1–10 |
| mux2_1 S__A00_A11 | rise_transition | 5–11 | 5–14 | 5–10 | 8–9 | 8–9 | 7–10 | 1–13 |
| mux2_1 S__A01_A10 | rise_transition |  |  |  |  |  |  | 1–13 |
| nand2_1 A__B1 | rise_transition | 3–12 | 4–13 | 4–13 | 4–16 | 3–13 | 5–21 | 4–21 |
| nand2_1 B__A1 | rise_transition | 4–20 | 4–19 | 4–16 | 5–17 | 4–14 | 3–18 | 5–21 |
| nor3_1 A__B0_C0 | rise_transition | 7–9 | 7–12, 14–15 | 8–14 | 8–13 | 7–12 | 8–15 | 6–16 |
| nor3_1 B__A0_C0 | rise_transition | 7–14 | 7–17 | 7–16 | 8–15 | 9–15 | 6–15 | 5–16 |
| nor3_1 C__A0_B0 | rise_transition | 7–14 | 8–18 | 7–18 | 7–16 | 7–17 | 6–16 | 5–16 |
| o21ai_1 A1__A20_B11 | rise_transition | 5–8, 10–11 | 5–13 | 4–10 | 4–8 | 4–11 | 5–12 | 4–16 |
| o21ai_1 A2__A10_B11 | rise_transition | 4–11 | 5–14 | 5–12 | 5–12 | 4–12 | 5–13 | 6–19 |
| o21ai_1 B1__A10_A21 | rise_transition | 4–12 | 4–13 | 4–14 | 4–15 | 4–14 | 5–20 | 4–23 |
| o21ai_1 B1__A11_A20 | rise_transition | 4–13 | 1–2, 5–13 | 1–13 | 1–15 | 2, 4–15 | 5–19 | 1–23 |
| o21ai_1 B1__A11_A21 | rise_transition | 4–12 | 4–13 | 4–14 | 3–14 | 4–14 | 5–20 | 4–24 |
| xnor2_1 A__B0 | rise_transition | 4–7, 9–10 | 4–11 | 4–10 | 4–10 | 5–12 | 5–14 | 4–14 |
| xnor2_1 A__B1 | rise_transition | 4–9 | 5–9 | 5–8 | 5–9 | 6–10 | 6–11 | 1–12 |
| xnor2_1 B__A0 | rise_transition | 4–11 | 4–15 | 4–11 | 4–12 | 4–12 | 4–14 | 5–19 |
| xnor2_1 B__A1 | rise_transition | 5–9 | 5–12 | 5–10 | 6–10 | 5–10 | 5–10 | 1–13 |

## Hand check

The effective current of the sg13g2_inv_1 cell_fall arc at typ_1p20V_25C, fastest row, taken by hand from its first and last even load points as VDD times the load step over the delay step, is 546.4 µA. The fit gives 547.0 µA (-0.1%, within the 2% that the check allows).
