# Supply sweep fits

Made by `make OUT=build CONFIG=mutad sweep-fits` in the working tree of commit 0d037ae, with changes, on 2026-12-22. It read the tables of 8 cells at 7 supplies (o21ai_1, a221oi_1, mux2_1, xnor2_1, nor3_1, buf_8, inv_1, nand2_1) and one on-current run per temperature (25 C). No table was simulated again for this report.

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
| 25 | cell_rise | sg13_lv_pmos | 1.20, 1.00, 0.80, 0.60 | 0.50, 0.40, 0.30 | 0.40 | 1.20, 1.00, 0.80, 0.60, 0.50, 0.30 | 1.20, 1.00, 0.80, 0.60, 0.50, 0.40, 0.30 | none | 1.20, 1.00, 0.80, 0.60, 0.50 | 0.40, 0.30 |
| 25 | cell_fall | sg13_lv_nmos | 1.20, 1.00, 0.80, 0.60 | 0.50, 0.40, 0.30 | none | 1.20, 1.00, 0.80, 0.60, 0.50, 0.40, 0.30 | 1.20, 1.00, 0.80, 0.60, 0.50, 0.40, 0.30 | none | 0.60, 0.50, 0.40, 0.30 | 1.20, 1.00, 0.80 |
| 25 | rise_transition | sg13_lv_pmos | 1.20, 1.00, 0.80, 0.60 | 0.50, 0.40, 0.30 | 0.40 | 1.20, 1.00, 0.80, 0.60, 0.50, 0.30 | 1.20, 1.00, 0.80, 0.60, 0.50, 0.40, 0.30 | none | none | 1.20, 1.00, 0.80, 0.60, 0.50, 0.40, 0.30 |
| 25 | fall_transition | sg13_lv_nmos | 1.20, 1.00, 0.80, 0.60 | 0.50, 0.40, 0.30 | none | 1.20, 1.00, 0.80, 0.60, 0.50, 0.40, 0.30 | 1.20, 1.00, 0.80, 0.60, 0.50, 0.40, 0.30 | none | none | 1.20, 1.00, 0.80, 0.60, 0.50, 0.40, 0.30 |

## Stage delay

Eq. 18 assumes a step input, so each slew row of each table is fitted on its own as an intrinsic delay plus C_L VDD over an effective current. The fit uses the even load points of the row (the first, third and so on) and is tested on the odd ones, which it never saw. A row misses when an odd point is off by more than 5% or 2 ps, the larger, or when its slope is not positive. The fastest-slew row is the headline. Transition tables are fitted the same way.

| arc class | supply (V) | fastest rows | fastest rows missed | worst fastest-row error (%) | at | all rows | rows missed |
| --- | ---: | ---: | ---: | ---: | --- | ---: | ---: |
| cell_rise | 1.20 | 43 | 0 | +4.7 | mux2_1 A0__A11_S0 | 510 | 245 |
| cell_rise | 1.00 | 43 | 0 | +4.6 | mux2_1 A0__A11_S0 | 611 | 319 |
| cell_rise | 0.80 | 43 | 0 | +4.9 | mux2_1 A0__A11_S0 | 569 | 259 |
| cell_rise | 0.60 | 43 | 0 | +3.7 | mux2_1 A0__A11_S0 | 504 | 184 |
| cell_rise | 0.50 | 43 | 0 | +4.7 | mux2_1 A0__A11_S0 | 456 | 181 |
| cell_rise | 0.40 | 43 | 2 | +6.5 | mux2_1 A0__A11_S0 | 522 | 271 |
| cell_rise | 0.30 | 43 | 2 | +9.0 | mux2_1 A0__A11_S0 | 651 | 425 |
| cell_fall | 1.20 | 43 | 4 | +5.9 | mux2_1 A1__A01_S1 | 510 | 346 |
| cell_fall | 1.00 | 43 | 4 | +8.8 | mux2_1 A1__A00_S1 | 611 | 420 |
| cell_fall | 0.80 | 43 | 2 | +6.9 | mux2_1 A1__A00_S1 | 569 | 325 |
| cell_fall | 0.60 | 43 | 0 | -2.7 | mux2_1 A1__A00_S1 | 504 | 224 |
| cell_fall | 0.50 | 43 | 0 | +2.2 | a221oi_1 A1__A21_B10_B21_C10 | 456 | 186 |
| cell_fall | 0.40 | 43 | 0 | +2.6 | o21ai_1 B1__A11_A20 | 522 | 242 |
| cell_fall | 0.30 | 43 | 0 | +3.9 | a221oi_1 A1__A21_B11_B20_C10 | 651 | 358 |
| rise_transition | 1.20 | 43 | 2 | -12.2 | mux2_1 A0__A11_S0 | 510 | 224 |
| rise_transition | 1.00 | 43 | 5 | -12.7 | mux2_1 A0__A11_S0 | 611 | 333 |
| rise_transition | 0.80 | 43 | 5 | +11.6 | o21ai_1 B1__A11_A20 | 569 | 356 |
| rise_transition | 0.60 | 43 | 3 | -14.4 | mux2_1 A0__A11_S0 | 504 | 264 |
| rise_transition | 0.50 | 43 | 2 | -16.8 | mux2_1 A0__A11_S0 | 456 | 253 |
| rise_transition | 0.40 | 43 | 3 | -15.2 | mux2_1 A0__A11_S0 | 522 | 374 |
| rise_transition | 0.30 | 43 | 9 | -13.7 | mux2_1 A0__A11_S0 | 651 | 533 |
| fall_transition | 1.20 | 43 | 3 | -8.1 | mux2_1 A1__A00_S1 | 510 | 282 |
| fall_transition | 1.00 | 43 | 10 | -11.1 | mux2_1 A1__A00_S1 | 611 | 395 |
| fall_transition | 0.80 | 43 | 7 | -13.0 | mux2_1 A1__A00_S1 | 569 | 388 |
| fall_transition | 0.60 | 43 | 3 | -5.4 | mux2_1 A0__A10_S0 | 504 | 266 |
| fall_transition | 0.50 | 43 | 2 | -6.1 | mux2_1 A1__A00_S1 | 456 | 224 |
| fall_transition | 0.40 | 43 | 2 | +8.6 | a221oi_1 C1__A11_A20_B11_B20 | 522 | 318 |
| fall_transition | 0.30 | 43 | 11 | +11.5 | a221oi_1 C1__A11_A20_B11_B20 | 651 | 482 |

## Effective current

The effective current of each fastest-row fit is set against each current model. The model's ratio between this supply and a reference supply, times the arc's own current at the reference, is the prediction. The reference is the lowest supply for eq. 21, which holds only below the threshold, and the highest for the others. The model is the one of the size on the cell's output, of the type that drives the edge. The table gives the worst error over the arcs of a class, in percent, and in brackets the number of arcs more than 5% off. Note that the effective current comes from the delay at 50% of the swing with a finite input slew, so it need not follow the static on current.

| arc class | supply (V) | arcs | ngspice on current | eq. 20 | eq. 21 | eq. 22 |
| --- | ---: | ---: | ---: | ---: | ---: | ---: |
| cell_rise | 1.20 | 43 | reference | reference | +1e+08 (43) | reference |
| cell_rise | 1.00 | 43 | +2.4 (0) | -2.5 (0) | +1.3e+06 (43) | -3.0 (0) |
| cell_rise | 0.80 | 43 | +5.7 (17) | +5.7 (17) | +2.1e+04 (43) | +4.4 (0) |
| cell_rise | 0.60 | 43 | +13.2 (28) | +12.5 (28) | +519.8 (43) | +13.7 (28) |
| cell_rise | 0.50 | 43 | +18.3 (29) | -25.2 (43) | +74.6 (43) | +16.1 (28) |
| cell_rise | 0.40 | 43 | +15.8 (30) | not finite (43) | -15.3 (18) | +15.0 (28) |
| cell_rise | 0.30 | 43 | +9.0 (12) | not finite (43) | reference | +8.0 (1) |
| cell_fall | 1.20 | 43 | reference | reference | +5.1e+08 (43) | reference |
| cell_fall | 1.00 | 43 | +6.8 (22) | -5.3 (2) | +3.8e+06 (43) | -7.8 (20) |
| cell_fall | 0.80 | 43 | +13.4 (23) | +13.4 (23) | +3.9e+04 (43) | +7.7 (22) |
| cell_fall | 0.60 | 43 | +25.5 (23) | +23.9 (23) | +667.7 (43) | +25.7 (23) |
| cell_fall | 0.50 | 43 | +43.2 (40) | -49.2 (43) | +85.2 (43) | +38.1 (36) |
| cell_fall | 0.40 | 43 | +64.3 (43) | not finite (43) | -12.4 (38) | +57.9 (40) |
| cell_fall | 0.30 | 43 | +50.8 (42) | not finite (43) | reference | +46.8 (40) |
| rise_transition | 1.20 | 43 | reference | reference | +1.1e+08 (43) | reference |
| rise_transition | 1.00 | 43 | -2.7 (0) | -4.1 (0) | +1.4e+06 (43) | -4.8 (0) |
| rise_transition | 0.80 | 43 | -5.3 (4) | -5.3 (4) | +2.2e+04 (43) | -6.6 (15) |
| rise_transition | 0.60 | 43 | -6.0 (5) | -6.5 (6) | +531.1 (43) | -5.7 (4) |
| rise_transition | 0.50 | 43 | +8.4 (29) | -30.6 (43) | +76.1 (43) | -7.0 (29) |
| rise_transition | 0.40 | 43 | -6.9 (21) | not finite (43) | -8.4 (18) | -7.9 (9) |
| rise_transition | 0.30 | 43 | -10.3 (17) | not finite (43) | reference | -11.1 (20) |
| fall_transition | 1.20 | 43 | reference | reference | +5e+08 (43) | reference |
| fall_transition | 1.00 | 43 | +5.1 (5) | -2.9 (0) | +3.7e+06 (43) | -5.5 (17) |
| fall_transition | 0.80 | 43 | +11.0 (23) | +11.0 (23) | +3.8e+04 (43) | +5.4 (18) |
| fall_transition | 0.60 | 43 | +24.1 (43) | +22.4 (43) | +646.2 (43) | +24.3 (43) |
| fall_transition | 0.50 | 43 | +43.9 (43) | -42.9 (43) | +83.4 (43) | +38.8 (43) |
| fall_transition | 0.40 | 43 | +65.9 (43) | not finite (43) | -10.4 (38) | +59.5 (43) |
| fall_transition | 0.30 | 43 | +50.8 (43) | not finite (43) | reference | +46.9 (43) |

## Misses

### Fastest-slew rows

| arc | class | supply (V) | worst error (%) | at load (fF) | share of the bound |
| --- | --- | ---: | ---: | ---: | ---: |
| mux2_1 A0__A10_S0 | cell_fall | 1.20 | -5.3 | 39.00 | 1.06 |
| mux2_1 A0__A11_S0 | cell_fall | 1.20 | +5.9 | 2.40 | 1.17 |
| mux2_1 A1__A00_S1 | cell_fall | 1.20 | -5.3 | 39.00 | 1.06 |
| mux2_1 A1__A01_S1 | cell_fall | 1.20 | +5.9 | 2.40 | 1.18 |
| mux2_1 A0__A10_S0 | cell_fall | 1.00 | +8.8 | 2.40 | 1.76 |
| mux2_1 A0__A11_S0 | cell_fall | 1.00 | +5.3 | 2.40 | 1.06 |
| mux2_1 A1__A00_S1 | cell_fall | 1.00 | +8.8 | 2.40 | 1.76 |
| mux2_1 A1__A01_S1 | cell_fall | 1.00 | +5.3 | 2.40 | 1.06 |
| mux2_1 A0__A10_S0 | cell_fall | 0.80 | +6.9 | 2.40 | 1.37 |
| mux2_1 A1__A00_S1 | cell_fall | 0.80 | +6.9 | 2.40 | 1.37 |
| mux2_1 A0__A11_S0 | cell_rise | 0.40 | +6.5 | 2.40 | 1.30 |
| mux2_1 A1__A01_S1 | cell_rise | 0.40 | +6.5 | 2.40 | 1.30 |
| mux2_1 A0__A11_S0 | cell_rise | 0.30 | +9.0 | 2.40 | 1.81 |
| mux2_1 A1__A01_S1 | cell_rise | 0.30 | +9.0 | 2.40 | 1.80 |
| mux2_1 A0__A10_S0 | fall_transition | 1.20 | -8.0 | 3.80 | 1.54 |
| mux2_1 A1__A00_S1 | fall_transition | 1.20 | -8.1 | 3.80 | 1.56 |
| mux2_1 S__A01_A10 | fall_transition | 1.20 | -6.5 | 6.60 | 1.28 |
| a221oi_1 C1__A10_A20_B11_B20 | fall_transition | 1.00 | +7.5 | 2.40 | 1.04 |
| a221oi_1 C1__A10_A21_B11_B20 | fall_transition | 1.00 | +7.5 | 2.40 | 1.04 |
| a221oi_1 C1__A11_A20_B10_B20 | fall_transition | 1.00 | +7.5 | 2.40 | 1.04 |
| a221oi_1 C1__A11_A20_B10_B21 | fall_transition | 1.00 | +7.5 | 2.40 | 1.04 |
| mux2_1 A0__A10_S0 | fall_transition | 1.00 | -11.0 | 2.40 | 2.20 |
| mux2_1 A0__A11_S0 | fall_transition | 1.00 | -6.5 | 2.40 | 1.29 |
| mux2_1 A1__A00_S1 | fall_transition | 1.00 | -11.1 | 2.40 | 2.22 |
| mux2_1 A1__A01_S1 | fall_transition | 1.00 | -6.5 | 2.40 | 1.30 |
| mux2_1 S__A00_A11 | fall_transition | 1.00 | -5.1 | 3.80 | 1.03 |
| mux2_1 S__A01_A10 | fall_transition | 1.00 | -5.8 | 6.60 | 1.15 |
| a221oi_1 C1__A10_A20_B11_B20 | fall_transition | 0.80 | +6.5 | 3.80 | 1.30 |
| a221oi_1 C1__A10_A21_B11_B20 | fall_transition | 0.80 | +6.5 | 3.80 | 1.30 |
| a221oi_1 C1__A11_A20_B10_B20 | fall_transition | 0.80 | +6.5 | 3.80 | 1.30 |
| a221oi_1 C1__A11_A20_B10_B21 | fall_transition | 0.80 | +6.5 | 3.80 | 1.30 |
| a221oi_1 C1__A11_A20_B11_B20 | fall_transition | 0.80 | +10.8 | 3.80 | 2.16 |
| mux2_1 A0__A10_S0 | fall_transition | 0.80 | -13.0 | 2.40 | 2.60 |
| mux2_1 A1__A00_S1 | fall_transition | 0.80 | -13.0 | 2.40 | 2.61 |
| a221oi_1 C1__A11_A20_B11_B20 | fall_transition | 0.60 | +5.0 | 3.80 | 1.00 |
| mux2_1 A0__A10_S0 | fall_transition | 0.60 | -5.4 | 6.60 | 1.07 |
| mux2_1 A1__A00_S1 | fall_transition | 0.60 | -5.3 | 6.60 | 1.07 |
| mux2_1 A0__A10_S0 | fall_transition | 0.50 | -6.1 | 3.80 | 1.22 |
| mux2_1 A1__A00_S1 | fall_transition | 0.50 | -6.1 | 3.80 | 1.22 |
| a221oi_1 B1__A11_A20_B21_C10 | fall_transition | 0.40 | +5.9 | 3.80 | 1.18 |
| a221oi_1 C1__A11_A20_B11_B20 | fall_transition | 0.40 | +8.6 | 3.80 | 1.72 |
| a221oi_1 A1__A21_B11_B20_C10 | fall_transition | 0.30 | +6.6 | 3.80 | 1.33 |
| a221oi_1 A2__A11_B11_B20_C10 | fall_transition | 0.30 | +6.6 | 3.80 | 1.33 |
| a221oi_1 B1__A11_A20_B21_C10 | fall_transition | 0.30 | +5.9 | 3.80 | 1.19 |
| a221oi_1 B2__A11_A20_B11_C10 | fall_transition | 0.30 | +5.9 | 3.80 | 1.18 |
| a221oi_1 C1__A10_A20_B11_B20 | fall_transition | 0.30 | +7.9 | 2.40 | 1.59 |
| a221oi_1 C1__A10_A21_B11_B20 | fall_transition | 0.30 | +5.6 | 2.40 | 1.11 |
| a221oi_1 C1__A11_A20_B10_B20 | fall_transition | 0.30 | +7.9 | 2.40 | 1.59 |
| a221oi_1 C1__A11_A20_B10_B21 | fall_transition | 0.30 | +5.6 | 2.40 | 1.11 |
| a221oi_1 C1__A11_A20_B11_B20 | fall_transition | 0.30 | +11.5 | 3.80 | 2.30 |
| mux2_1 A0__A10_S0 | fall_transition | 0.30 | -5.1 | 2.40 | 1.01 |
| mux2_1 A1__A00_S1 | fall_transition | 0.30 | -5.1 | 2.40 | 1.02 |
| mux2_1 A0__A11_S0 | rise_transition | 1.20 | -12.2 | 2.40 | 1.72 |
| mux2_1 A1__A01_S1 | rise_transition | 1.20 | -12.2 | 2.40 | 1.71 |
| mux2_1 A0__A10_S0 | rise_transition | 1.00 | -7.0 | 2.40 | 1.24 |
| mux2_1 A0__A11_S0 | rise_transition | 1.00 | -12.7 | 2.40 | 2.54 |
| mux2_1 A1__A00_S1 | rise_transition | 1.00 | -6.9 | 2.40 | 1.21 |
| mux2_1 A1__A01_S1 | rise_transition | 1.00 | -12.6 | 2.40 | 2.53 |
| o21ai_1 B1__A11_A20 | rise_transition | 1.00 | +9.4 | 2.40 | 1.88 |
| mux2_1 A0__A10_S0 | rise_transition | 0.80 | -6.4 | 2.40 | 1.28 |
| mux2_1 A0__A11_S0 | rise_transition | 0.80 | -11.4 | 1.70 | 2.28 |
| mux2_1 A1__A00_S1 | rise_transition | 0.80 | -6.3 | 2.40 | 1.26 |
| mux2_1 A1__A01_S1 | rise_transition | 0.80 | -11.4 | 1.70 | 2.27 |
| o21ai_1 B1__A11_A20 | rise_transition | 0.80 | +11.6 | 2.40 | 2.32 |
| mux2_1 A0__A11_S0 | rise_transition | 0.60 | -14.4 | 2.40 | 2.88 |
| mux2_1 A1__A01_S1 | rise_transition | 0.60 | -14.3 | 2.40 | 2.87 |
| o21ai_1 B1__A11_A20 | rise_transition | 0.60 | +5.2 | 3.80 | 1.03 |
| mux2_1 A0__A11_S0 | rise_transition | 0.50 | -16.8 | 2.40 | 3.36 |
| mux2_1 A1__A01_S1 | rise_transition | 0.50 | -16.8 | 2.40 | 3.35 |
| mux2_1 A0__A11_S0 | rise_transition | 0.40 | -15.2 | 2.40 | 3.03 |
| mux2_1 A1__A01_S1 | rise_transition | 0.40 | -15.1 | 2.40 | 3.02 |
| o21ai_1 B1__A11_A20 | rise_transition | 0.40 | +5.4 | 2.40 | 1.09 |
| mux2_1 A0__A10_S0 | rise_transition | 0.30 | -8.8 | 2.40 | 1.76 |
| mux2_1 A0__A11_S0 | rise_transition | 0.30 | -13.7 | 6.60 | 2.75 |
| mux2_1 A1__A00_S1 | rise_transition | 0.30 | -8.8 | 2.40 | 1.75 |
| mux2_1 A1__A01_S1 | rise_transition | 0.30 | -13.7 | 6.60 | 2.74 |
| mux2_1 S__A00_A11 | rise_transition | 0.30 | -6.0 | 6.60 | 1.20 |
| mux2_1 S__A01_A10 | rise_transition | 0.30 | -6.0 | 6.60 | 1.21 |
| o21ai_1 B1__A11_A20 | rise_transition | 0.30 | +8.6 | 2.40 | 1.72 |
| xnor2_1 A__B1 | rise_transition | 0.30 | -5.6 | 3.80 | 1.13 |
| xnor2_1 B__A1 | rise_transition | 0.30 | -5.4 | 3.80 | 1.07 |

### Every row

Rows are numbered from the fastest slew of each corner's own axis (row 1).

| arc | class | 1.20 V | 1.00 V | 0.80 V | 0.60 V | 0.50 V | 0.40 V | 0.30 V |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| a221oi_1 A1__A21_B10_B20_C10 | cell_fall | 5–12 | 4–13 | 7–10 | 5–8 | 7–9 | 6–8 | 8–14 |
| a221oi_1 A1__A21_B10_B21_C10 | cell_fall | 5–12 | 4–11 | 7–10 | 7–10 | 6–7 | 6–8 | 7–13 |
| a221oi_1 A1__A21_B11_B20_C10 | cell_fall | 5–11 | 4–13 | 7–12 | 8–11 | 7–8 | 7–9 | 7–13 |
| a221oi_1 A2__A11_B10_B20_C10 | cell_fall | 5–10 | 6–13 | 7–10 | 6–9 | 6–7 | 6–8 | 7–12 |
| a221oi_1 A2__A11_B10_B21_C10 | cell_fall | 6–11 | 6–12 | 7–10 | 7–10 | 6–7 | 6–8 | 7–12 |
| a221oi_1 A2__A11_B11_B20_C10 | cell_fall | 6–12 | 7–14 | 7–11 | 7–9 | 6–7 | 6–8 | 7–13 |
| a221oi_1 B1__A10_A20_B21_C10 | cell_fall | 4–11 | 5–17 | 5–13 | 7–11 | 6–9 | 7–12 | 8–16 |
| a221oi_1 B1__A10_A21_B21_C10 | cell_fall | 4–11 | 6–15 | 5–13 | 7–10 | 6–9 | 7–13 | 7–14 |
| a221oi_1 B1__A11_A20_B21_C10 | cell_fall | 4–10 | 6–13 | 5–12 | 7–10 | 7–10 | 6–11 | 6–14 |
| a221oi_1 B2__A10_A20_B11_C10 | cell_fall | 5–10 | 5–13 | 6–11 | 7–9 | 7–8 | 6–11 | 9–17 |
| a221oi_1 B2__A10_A21_B11_C10 | cell_fall | 5–11 | 5–13 | 6–11 | 7–9 | 7–8 | 6–10 | 7–15 |
| a221oi_1 B2__A11_A20_B11_C10 | cell_fall | 5–10 | 5–13 | 7–11 | 7–9 | 7–9 | 6–8 | 9–16 |
| a221oi_1 C1__A10_A20_B10_B20 | cell_fall | 3–13 | 3–16 | 5–16 | 7–15 | 7–15 | 6–15 | 6–18 |
| a221oi_1 C1__A10_A20_B10_B21 | cell_fall | 2–14 | 3–16 | 5–16 | 7–16 | 7–14 | 6–15 | 5–17 |
| a221oi_1 C1__A10_A20_B11_B20 | cell_fall | 2–15 | 3–16 | 5–17 | 7–16 | 7–13 | 7–15 | 6–17 |
| a221oi_1 C1__A10_A21_B10_B20 | cell_fall | 2–14 | 3–16 | 4–15 | 7–16 | 7–14 | 6–15 | 5–17 |
| a221oi_1 C1__A10_A21_B10_B21 | cell_fall | 2–14 | 3–16 | 4–15 | 7–16 | 6–13 | 6–15 | 6–16 |
| a221oi_1 C1__A10_A21_B11_B20 | cell_fall | 2–15 | 3–16 | 5–17 | 7–16 | 7–13 | 7–15 | 6–16 |
| a221oi_1 C1__A11_A20_B10_B20 | cell_fall | 2–15 | 3–16 | 5–17 | 7–16 | 7–13 | 7–15 | 6–17 |
| a221oi_1 C1__A11_A20_B10_B21 | cell_fall | 2–15 | 3–16 | 5–17 | 7–16 | 7–13 | 7–15 | 6–16 |
| a221oi_1 C1__A11_A20_B11_B20 | cell_fall | 3–15 | 5–17 | 5–17 | 7–16 | 7–13 | 7–16 | 5–18 |
| buf_8 A | cell_fall |  |  |  |  |  |  | 11–12 |
| inv_1 A | cell_fall | 2–15 | 3–22 | 4–20 | 5–16 | 6–16 | 7–19 | 6–25 |
| mux2_1 A0__A10_S0 | cell_fall | 1, 6–7 | 1–10 | 1, 9–12 |  |  |  | 9–11 |
| mux2_1 A0__A11_S0 | cell_fall | 1–2, 9 | 1, 13 |  |  |  |  | 8–9 |
| mux2_1 A1__A00_S1 | cell_fall | 1, 6–7 | 1–10 | 1, 9–12 |  |  |  | 9–11 |
| mux2_1 A1__A01_S1 | cell_fall | 1–2, 9 | 1, 13 |  |  |  |  | 8–9 |
| mux2_1 S__A00_A11 | cell_fall |  | 14 |  |  |  |  |  |
| nand2_1 A__B1 | cell_fall | 3–14 | 4–15 | 6–16 | 7–15 | 8–15 | 10–17 | 9–20 |
| nand2_1 B__A1 | cell_fall | 5–18 | 6–19 | 7–15 | 9–13 | 10–15 | 10–16 | 11–21 |
| nor3_1 A__B0_C0 | cell_fall | 4–13 | 4–15 | 5–13 | 6–11 | 6–9 | 6–12 | 7–16 |
| nor3_1 B__A0_C0 | cell_fall | 3–13 | 4–16 | 5–15 | 7–11 | 6–10 | 7–16 | 7–15 |
| nor3_1 C__A0_B0 | cell_fall | 2–14 | 3–16 | 4–15 | 7–16 | 7–14 | 6–15 | 5–16 |
| o21ai_1 A1__A20_B11 | cell_fall | 5–11 | 4–13 | 5–11 | 7–11 | 6–8 | 6–10 | 7–17 |
| o21ai_1 A2__A10_B11 | cell_fall | 4–13 | 5–14 | 6–13 | 6–10 | 5–9 | 8–11 | 7–15 |
| o21ai_1 B1__A10_A21 | cell_fall | 3–12 | 4–14 | 5–15 | 7–14 | 7–15 | 8–17 | 8–18 |
| o21ai_1 B1__A11_A20 | cell_fall | 5–9 | 5–15 | 6–15 | 8–14 | 8–15 | 9–17 | 8–17 |
| o21ai_1 B1__A11_A21 | cell_fall | 3–13 | 3–14 | 5–15 | 6–14 | 6–15 | 7–17 | 7–18 |
| xnor2_1 A__B0 | cell_fall | 5–11 | 4–12 | 6–12 | 6–10 | 6–9 | 6–10 | 8–15 |
| xnor2_1 B__A0 | cell_fall | 6–12 | 5–17 | 6–14 | 7–10 | 6–10 | 8–13 | 8–16 |
| a221oi_1 A1__A21_B10_B20_C10 | cell_rise | 8–12 | 7–13 | 8–10 | 6–8 | 7–9 | 5–8 | 6–14 |
| a221oi_1 A1__A21_B10_B21_C10 | cell_rise | 8–12 | 7–11 | 8–10 | 9–10 | 6–7 | 6–8 | 5–13 |
| a221oi_1 A1__A21_B11_B20_C10 | cell_rise | 9–11 | 8–13 | 10–12 | 10–11 | 7–8 | 7–9 | 5–13 |
| a221oi_1 A2__A11_B10_B20_C10 | cell_rise | 8–10 | 8–13 | 8–10 | 7–9 | 6–7 | 5–8 | 5–12 |
| a221oi_1 A2__A11_B10_B21_C10 | cell_rise | 9–11 | 8–12 | 8–10 | 9–10 | 6–7 | 6–8 | 5–12 |
| a221oi_1 A2__A11_B11_B20_C10 | cell_rise | 9–12 | 11–14 | 9–11 | 8–9 | 7 | 6–8 | 6–13 |
| a221oi_1 B1__A10_A20_B21_C10 | cell_rise | 5–11 | 7–17 | 7–13 | 7–11 | 6–9 | 6–12 | 6–16 |
| a221oi_1 B1__A10_A21_B21_C10 | cell_rise | 6–11 | 8–15 | 7–13 | 8–10 | 7–9 | 7–13 | 5–14 |
| a221oi_1 B1__A11_A20_B21_C10 | cell_rise | 6–10 | 8–13 | 7–12 | 8–10 | 8–10 | 6–11 | 5–14 |
| a221oi_1 B2__A10_A20_B11_C10 | cell_rise | 7–10 | 7–13 | 7–11 | 7–9 | 6–8 | 6–11 | 6–17 |
| a221oi_1 B2__A10_A21_B11_C10 | cell_rise | 7–11 | 8–13 | 7–11 | 7–9 | 7–8 | 5–10 | 5–15 |
| a221oi_1 B2__A11_A20_B11_C10 | cell_rise | 7–10 | 8–13 | 9–11 | 7–9 | 7–9 | 5–8 | 7–16 |
| a221oi_1 C1__A10_A20_B10_B20 | cell_rise | 7–13 | 6–16 | 7–16 | 9–15 | 8–15 | 6–15 | 5–18 |
| a221oi_1 C1__A10_A20_B10_B21 | cell_rise | 6–14 | 7–16 | 8–16 | 10–16 | 8–14 | 7–15 | 5–17 |
| a221oi_1 C1__A10_A20_B11_B20 | cell_rise | 8–15 | 8–16 | 9–17 | 10–16 | 8–13 | 7–15 | 6–17 |
| a221oi_1 C1__A10_A21_B10_B20 | cell_rise | 7–14 | 7–16 | 7–15 | 10–16 | 8–14 | 7–15 | 5–17 |
| a221oi_1 C1__A10_A21_B10_B21 | cell_rise | 7–14 | 8–16 | 7–15 | 10–16 | 8–13 | 7–15 | 6–16 |
| a221oi_1 C1__A10_A21_B11_B20 | cell_rise | 8–15 | 8–16 | 10–17 | 11–16 | 9–13 | 8–15 | 6–16 |
| a221oi_1 C1__A11_A20_B10_B20 | cell_rise | 8–15 | 8–16 | 9–17 | 10–16 | 8–13 | 7–15 | 6–17 |
| a221oi_1 C1__A11_A20_B10_B21 | cell_rise | 8–15 | 8–16 | 10–17 | 11–16 | 9–13 | 8–15 | 6–16 |
| a221oi_1 C1__A11_A20_B11_B20 | cell_rise | 9–15 | 11–17 | 10–17 | 11–16 | 9–13 | 8–16 | 6–18 |
| inv_1 A | cell_rise | 3–15 | 4–22 | 5–20 | 5–16 | 5–16 | 5–19 | 4–25 |
| mux2_1 A0__A10_S0 | cell_rise |  | 10 |  |  |  |  | 10–11 |
| mux2_1 A0__A11_S0 | cell_rise | 7–9 | 9–13 | 11–12 | 9 |  | 1, 7–8 | 1–3, 5–9 |
| mux2_1 A1__A00_S1 | cell_rise |  | 10 |  |  |  |  | 10–11 |
| mux2_1 A1__A01_S1 | cell_rise | 7–9 | 9–13 | 11–12 | 9 |  | 1, 7–8 | 1–3, 5–9 |
| nand2_1 A__B1 | cell_rise | 3–14 | 3–15 | 5–16 | 5–15 | 5–15 | 5–17 | 5–20 |
| nand2_1 B__A1 | cell_rise | 4–18 | 4–19 | 5–15 | 7–13 | 7–15 | 5–16 | 5–21 |
| nor3_1 A__B0_C0 | cell_rise | 9–13 | 8–15 | 8–13 | 9–11 | 8–9 | 8–12 | 7–16 |
| nor3_1 B__A0_C0 | cell_rise | 7–13 | 7–16 | 8–15 | 9–11 | 7–10 | 9–16 | 7–15 |
| nor3_1 C__A0_B0 | cell_rise | 7–14 | 8–16 | 7–15 | 10–16 | 9–14 | 7–15 | 5–16 |
| o21ai_1 A1__A20_B11 | cell_rise | 6–11 | 6–13 | 6–11 | 8–11 | 6–8 | 5–10 | 5–17 |
| o21ai_1 A2__A10_B11 | cell_rise | 5–13 | 5–14 | 6–13 | 6–10 | 5–9 | 6–11 | 6–15 |
| o21ai_1 B1__A10_A21 | cell_rise | 3–12 | 4–14 | 5–15 | 6–14 | 5–15 | 5–17 | 5–18 |
| o21ai_1 B1__A11_A20 | cell_rise | 5–9 | 4–15 | 5–15 | 6–14 | 5–15 | 5–17 | 5–17 |
| o21ai_1 B1__A11_A21 | cell_rise | 3–13 | 4–14 | 5–15 | 6–14 | 5–15 | 5–17 | 5–18 |
| xnor2_1 A__B0 | cell_rise | 5–11 | 5–12 | 6–12 | 6–10 | 5–9 | 5–10 | 5–15 |
| xnor2_1 A__B1 | cell_rise |  |  |  |  |  |  | 9–10 |
| xnor2_1 B__A0 | cell_rise | 7–12 | 6–17 | 6–14 | 7–10 | 5–10 | 5–13 | 4–16 |
| xnor2_1 B__A1 | cell_rise |  |  |  |  |  | 10 | 9–12 |
| a221oi_1 A1__A21_B10_B20_C10 | fall_transition | 9–12 | 4–5, 9–13 | 4–10 | 4–8 | 4–9 | 4–8 | 6–14 |
| a221oi_1 A1__A21_B10_B21_C10 | fall_transition | 9–12 | 4–5, 8–11 | 4–10 | 6–10 | 4–7 | 4–8 | 5–13 |
| a221oi_1 A1__A21_B11_B20_C10 | fall_transition | 4–6, 10–11 | 4–6, 10–13 | 5–7, 11–12 | 6–8, 10–11 | 5–7 | 6–8 | 1–3, 5–10, 12–13 |
| a221oi_1 A2__A11_B10_B20_C10 | fall_transition | 10 | 10–13 | 6, 9–10 | 7–9 | 4–7 | 5–8 | 6–12 |
| a221oi_1 A2__A11_B10_B21_C10 | fall_transition | 11 | 9–12 | 6, 9–10 | 8–10 | 4–7 | 5–8 | 5–12 |
| a221oi_1 A2__A11_B11_B20_C10 | fall_transition | 12 | 12–14 | 6, 10–11 | 8–9 | 5, 7 | 5 | 1–3, 6–10, 12–13 |
| a221oi_1 B1__A10_A20_B21_C10 | fall_transition | 3–4, 7–11 | 4–6, 8, 10–17 | 3–7, 9–13 | 4–7, 9–11 | 4–6, 9 | 6–12 | 6–16 |
| a221oi_1 B1__A10_A21_B21_C10 | fall_transition | 4, 7–11 | 5–6, 10–15 | 3–7, 9–13 | 4–10 | 4–6, 9 | 6–13 | 4–9, 11–14 |
| a221oi_1 B1__A11_A20_B21_C10 | fall_transition | 4, 7–10 | 4–5, 10–13 | 4–7, 10–12 | 5–7 | 6–7 | 1–2, 5–10 | 1–2, 5–14 |
| a221oi_1 B2__A10_A20_B11_C10 | fall_transition | 9–10 | 10–13 | 4–11 | 4–9 | 4–5, 7–8 | 5–11 | 6–17 |
| a221oi_1 B2__A10_A21_B11_C10 | fall_transition | 9–11 | 10–13 | 5, 8–11 | 4–9 | 4–5, 7–8 | 4–10 | 5–15 |
| a221oi_1 B2__A11_A20_B11_C10 | fall_transition | 10 | 11–13 | 5–8, 10–11 | 5–6, 8–9 |  | 2, 5–7 | 1–3, 7–16 |
| a221oi_1 C1__A10_A20_B10_B20 | fall_transition | 2–13 | 2–5, 9–16 | 3–8, 10–16 | 4–8, 12–15 | 4–8, 14–15 | 3–11, 14–15 | 4–18 |
| a221oi_1 C1__A10_A20_B10_B21 | fall_transition | 3–4, 8–14 | 2–5, 9–16 | 3–16 | 4–8, 12–16 | 4–7, 13–14 | 3–11, 13–15 | 3–17 |
| a221oi_1 C1__A10_A20_B11_B20 | fall_transition | 3–5, 10–15 | 1, 4–5, 10–16 | 1–2, 5–8, 12–17 | 5–8, 16 | 4–7 | 4–11 | 1–2, 4–12, 14–17 |
| a221oi_1 C1__A10_A21_B10_B20 | fall_transition | 3–4, 8–14 | 2–5, 9–16 | 2–7, 9–15 | 4–8, 12–16 | 4–7, 13–14 | 3–11, 13–15 | 3–17 |
| a221oi_1 C1__A10_A21_B10_B21 | fall_transition | 2–14 | 2–5, 9–16 | 2–7, 9–15 | 4–8, 12–16 | 3–9, 13 | 3–11, 13–15 | 3–16 |
| a221oi_1 C1__A10_A21_B11_B20 | fall_transition | 4–5, 10–15 | 1, 4–5, 10–16 | 1–2, 5–8, 12–17 | 5–8, 16 | 4–7 | 4–11 | 1, 4–16 |
| a221oi_1 C1__A11_A20_B10_B20 | fall_transition | 3–5, 10–15 | 1, 4–5, 10–16 | 1, 5–8, 12–17 | 5–8, 16 | 4–7 | 4–11 | 1–2, 4–12, 14–17 |
| a221oi_1 C1__A11_A20_B10_B21 | fall_transition | 4–5, 10–15 | 1, 4–5, 10–16 | 1–2, 5–8, 12–17 | 5–8, 16 | 4–7 | 4–11 | 1, 4–16 |
| a221oi_1 C1__A11_A20_B11_B20 | fall_transition | 2–7, 10–15 | 4–9, 12–17 | 1–3, 5–9, 14–17 | 1, 5–7 | 4–7, 9–10 | 1–2, 5–12 | 1–3, 5–12, 18 |
| buf_8 A | fall_transition |  |  |  |  | 6–9 |  | 4–8 |
| inv_1 A | fall_transition | 3–5, 7–15 | 3–22 | 2–20 | 3–16 | 4–16 | 5–19 | 4–25 |
| mux2_1 A0__A10_S0 | fall_transition | 1–7 | 1–10 | 1–12 | 1–9 | 1–9 | 4–8 | 1–11 |
| mux2_1 A0__A11_S0 | fall_transition | 3–9 | 1–13 | 6–12 | 3–9 | 4–7 | 4–8 | 4–9 |
| mux2_1 A1__A00_S1 | fall_transition | 1–7 | 1–10 | 1–12 | 1–9 | 1–9 | 4–8 | 1–11 |
| mux2_1 A1__A01_S1 | fall_transition | 3–9 | 1–13 | 6–12 | 3–9 | 4–7 | 4–8 | 4–9 |
| mux2_1 S__A00_A11 | fall_transition | 5–10 | 1–14 | 5–12 | 9 | 9 | 10–11 | 8–13 |
| mux2_1 S__A01_A10 | fall_transition | 1–11 | 1–12 |  |  |  |  |  |
| nand2_1 A__B1 | fall_transition | 2–7, 9–14 | 3–7, 9–15 | 4–16 | 5–12, 14–15 | 5–13, 15 | 7–17 | 6–20 |
| nand2_1 B__A1 | fall_transition | 4–7, 11–18 | 4–6, 11–19 | 4–15 | 7–13 | 7–15 | 6–16 | 8–15, 17–21 |
| nor3_1 A__B0_C0 | fall_transition | 8–13 | 3–6, 8–15 | 3–13 | 4–11 | 4–5, 8–9 | 4–8, 10–12 | 4–16 |
| nor3_1 B__A0_C0 | fall_transition | 3–4, 7–13 | 3–6, 8–16 | 3–15 | 4–11 | 4–5, 8–10 | 4–11, 13–16 | 4–15 |
| nor3_1 C__A0_B0 | fall_transition | 2–6, 8–14 | 2–5, 9–16 | 2–7, 9–15 | 4–8, 12–16 | 4–9, 14 | 3–11, 13–15 | 3–16 |
| o21ai_1 A1__A20_B11 | fall_transition | 8–11 | 4–5, 9–13 | 4–11 | 5, 7–11 | 4–8 | 4–10 | 5–17 |
| o21ai_1 A2__A10_B11 | fall_transition | 9–13 | 4, 9–14 | 4–5, 8–13 | 4–10 | 3–9 | 5–11 | 4–15 |
| o21ai_1 B1__A10_A21 | fall_transition | 3–6, 8–12 | 3–6, 8–14 | 4–15 | 5–10, 12–14 | 4–10, 14–15 | 5–17 | 5–18 |
| o21ai_1 B1__A11_A20 | fall_transition | 4–5, 7–9 | 4–7, 9–15 | 5–15 | 5–14 | 5–10, 12–15 | 5–17 | 6–17 |
| o21ai_1 B1__A11_A21 | fall_transition | 3–5, 7–13 | 3–14 | 4–15 | 4–9, 12–14 | 4–9, 12–15 | 4–17 | 5–18 |
| xnor2_1 A__B0 | fall_transition | 8–11 | 4, 8–12 | 4–12 | 5, 7–10 | 5–9 | 5–10 | 6–15 |
| xnor2_1 A__B1 | fall_transition | 8–10 | 8–11 | 8–10 | 8–10 | 10 | 9–11 | 7–10 |
| xnor2_1 B__A0 | fall_transition | 11–12 | 5–6, 10–17 | 5, 8–14 | 5–10 | 4–10 | 5–13 | 5–16 |
| xnor2_1 B__A1 | fall_transition | 8–10 | 7–12 | 8–11 | 7–8 | 9 | 8–10 | 8–12 |
| a221oi_1 A1__A21_B10_B20_C10 | rise_transition |  | 6–7, 11–13 | 7–10 | 4–8 | 6–9 | 4–8 | 4–14 |
| a221oi_1 A1__A21_B10_B21_C10 | rise_transition |  | 10–11 | 7, 9–10 | 7–10 | 6–7 | 4–8 | 4–13 |
| a221oi_1 A1__A21_B11_B20_C10 | rise_transition |  | 12–13 | 8, 11–12 | 8–11 | 6–8 | 5–9 | 4–13 |
| a221oi_1 A2__A11_B10_B20_C10 | rise_transition |  | 7, 12–13 | 7, 9–10 | 6–9 | 4–7 | 4–8 | 4–12 |
| a221oi_1 A2__A11_B10_B21_C10 | rise_transition |  | 11–12 | 7, 10 | 8–10 | 5–7 | 4–8 | 4–12 |
| a221oi_1 A2__A11_B11_B20_C10 | rise_transition |  | 14 | 7, 11 | 7–9 | 5–7 | 4–8 | 5–13 |
| a221oi_1 B1__A10_A20_B21_C10 | rise_transition | 5–6, 10–11 | 6–10, 13–17 | 5–13 | 5–11 | 5–9 | 4–12 | 4–16 |
| a221oi_1 B1__A10_A21_B21_C10 | rise_transition | 5–6, 11 | 7–8, 13–15 | 6–13 | 6–10 | 5–9 | 4–13 | 3–7, 9–14 |
| a221oi_1 B1__A11_A20_B21_C10 | rise_transition | 10 | 7, 12–13 | 6–12 | 6–10 | 6–10 | 4–11 | 4–14 |
| a221oi_1 B2__A10_A20_B11_C10 | rise_transition | 10 | 11–13 | 6–11 | 5–9 | 4–8 | 4–11 | 4–17 |
| a221oi_1 B2__A10_A21_B11_C10 | rise_transition | 11 | 12–13 | 6–7, 10–11 | 5–9 | 5–8 | 3–10 | 4–15 |
| a221oi_1 B2__A11_A20_B11_C10 | rise_transition | 10 | 12–13 | 7–11 | 6–9 | 5–9 | 4–8 | 5–16 |
| a221oi_1 C1__A10_A20_B10_B20 | rise_transition | 5–13 | 4–9, 12–16 | 5–16 | 7–10, 14–15 | 5–10, 15 | 3–15 | 4–18 |
| a221oi_1 C1__A10_A20_B10_B21 | rise_transition | 5–8, 11–14 | 5–10, 12–16 | 5–16 | 7–11, 16 | 6–9, 14 | 4–15 | 3–17 |
| a221oi_1 C1__A10_A20_B11_B20 | rise_transition | 6–9, 12–15 | 6–9, 12–16 | 7–17 | 7–13, 15–16 | 6–11, 13 | 5–12, 14–15 | 4–17 |
| a221oi_1 C1__A10_A21_B10_B20 | rise_transition | 6–8, 11–14 | 6–10, 12–16 | 5–15 | 7–11, 16 | 6–9, 14 | 4–15 | 3–17 |
| a221oi_1 C1__A10_A21_B10_B21 | rise_transition | 6–14 | 6–11, 13–16 | 5–11, 13–15 | 7–11, 16 | 6–11, 13 | 5–15 | 4–16 |
| a221oi_1 C1__A10_A21_B11_B20 | rise_transition | 7–9, 12–15 | 7–9, 13–16 | 8–17 | 8–13, 16 | 6–11, 13 | 6–15 | 5–9, 11–16 |
| a221oi_1 C1__A11_A20_B10_B20 | rise_transition | 7–8, 12–15 | 6–9, 12–16 | 7–17 | 7–13, 15–16 | 6–11, 13 | 5–12, 14–15 | 4–17 |
| a221oi_1 C1__A11_A20_B10_B21 | rise_transition | 7–9, 12–15 | 7–9, 13–16 | 8–17 | 8–13, 16 | 6–11, 13 | 6–15 | 5–9, 11–16 |
| a221oi_1 C1__A11_A20_B11_B20 | rise_transition | 8–9, 11–15 | 9–17 | 8–17 | 8–16 | 7–11, 13 | 6–16 | 5–18 |
| buf_8 A | rise_transition |  | 5 | 5 | 5 | 5–6 |  |  |
| inv_1 A | rise_transition | 2–15 | 3–9, 11–22 | 3–20 | 3–16 | 3–16 | 4–19 | 3–25 |
| mux2_1 A0__A10_S0 | rise_transition | 3–7 | 1–10 | 1–12 | 5–9 | 3–9 | 3–8 | 1–11 |
| mux2_1 A0__A11_S0 | rise_transition | 1–9 | 1–13 | 1–12 | 1–9 | 1–7 | 1–8 | 1–9 |
| mux2_1 A1__A00_S1 | rise_transition | 3–7 | 1–10 | 1–12 | 5–9 | 3–9 | 3–8 | 1–11 |
| mux2_1 A1__A01_S1 | rise_transition | 1–9 | 1–13 | 1–12 | 1–9 | 1–7 | 1–8 | 1–9 |
| mux2_1 S__A00_A11 | rise_transition | 5–10 | 4–14 | 7–12 | 8–9 | 8–9 | 9–11 | 1–13 |
| mux2_1 S__A01_A10 | rise_transition |  | 12 |  |  |  |  | 1–14 |
| nand2_1 A__B1 | rise_transition | 2–14 | 2–7, 9–15 | 3–16 | 3–15 | 3–15 | 3–17 | 4–20 |
| nand2_1 B__A1 | rise_transition | 3–18 | 3–6, 9–19 | 3–15 | 4–13 | 4–15 | 3–16 | 4–21 |
| nor3_1 A__B0_C0 | rise_transition |  | 7–9, 14–15 | 7–11, 13 | 9–11 | 6–9 | 5–12 | 5–16 |
| nor3_1 B__A0_C0 | rise_transition | 5–9, 12–13 | 6–11, 14–16 | 7–15 | 7–11 | 6–10 | 5–16 | 4–15 |
| nor3_1 C__A0_B0 | rise_transition | 5–14 | 6–11, 13–16 | 5–11, 13–15 | 7–11, 16 | 7–12 | 5–15 | 4–16 |
| o21ai_1 A1__A20_B11 | rise_transition | 10–11 | 5–8, 11–13 | 5–11 | 6–11 | 4–8 | 3–10 | 4–17 |
| o21ai_1 A2__A10_B11 | rise_transition | 5–7, 10–13 | 5–8, 10–14 | 5–13 | 4–10 | 3–9 | 4–11 | 4–15 |
| o21ai_1 B1__A10_A21 | rise_transition | 3–6, 8–12 | 3–6, 8–14 | 4–15 | 4–9, 12–14 | 4–8, 11–15 | 3–17 | 4–18 |
| o21ai_1 B1__A11_A20 | rise_transition | 3–5, 8–9 | 1–2, 5–7, 11–15 | 1–3, 5–8, 12–15 | 1–2, 5–9, 14 | 4–8 | 1, 4–11, 16–17 | 1–2, 4–10, 13–17 |
| o21ai_1 B1__A11_A21 | rise_transition | 3–6, 8–13 | 3–6, 8–14 | 4–8, 10–15 | 4–9, 12–14 | 3–8, 11–15 | 3–17 | 4–18 |
| xnor2_1 A__B0 | rise_transition | 10–11 | 4–6, 10–12 | 5–12 | 5–10 | 4–9 | 3–10 | 4–15 |
| xnor2_1 A__B1 | rise_transition | 7–10 | 7–11 | 7–10 | 4–10 | 7–10 | 4–11 | 1–10 |
| xnor2_1 B__A0 | rise_transition | 6–12 | 4–17 | 4–6, 8–14 | 4–10 | 3–10 | 4–13 | 3–16 |
| xnor2_1 B__A1 | rise_transition | 6–10 | 6–12 | 6–11 | 5–8 | 5–9 | 4–10 | 1–12 |

## Hand check

The effective current of the sg13g2_inv_1 cell_fall arc at typ_1p20V_25C, fastest row, as VDD times the load step over the delay step between its first and last even load points, is 543.3 µA. The fit gives 545.3 µA (-0.4%, within the 2% that the check allows).
