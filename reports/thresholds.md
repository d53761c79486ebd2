# Device thresholds

Made by `make thresholds` in the `make -j8` run of commit f8320a2, on 2026-12-20. One ngspice run for each temperature of the specification's corners (all are at 25 C) sweeps every sg13_lv_nmos and sg13_lv_pmos size of the eight cells from 0 to 1.2 V of gate voltage in 5 mV steps, at 50 mV and at 1.2 V of drain bias, the highest supply at that temperature. Thresholds are magnitudes in mV. The constant-current threshold is the gate voltage at W/L times 100 nA. The extrapolated threshold takes the tangent at peak transconductance down to zero current, less half the drain bias, and at 1.2 V drain bias the tangent of the square root of the current. The run checked that the lowest supply, 0.30 V, lies below every constant-current threshold at 50 mV.

| temperature (C) | device | W (µm) | L (µm) | fingers | drain bias (mV) | constant current (mV) | gm extrapolation (mV) |
| ---: | --- | ---: | ---: | ---: | ---: | ---: | ---: |
| 25 | sg13_lv_nmos | 0.550 | 0.130 | 1 | 50 | 459.0 | 557.4 |
| 25 | sg13_lv_nmos | 0.640 | 0.130 | 1 | 50 | 457.8 | 555.0 |
| 25 | sg13_lv_nmos | 0.740 | 0.130 | 1 | 50 | 456.4 | 552.6 |
| 25 | sg13_lv_nmos | 0.740 | 0.150 | 1 | 50 | 424.2 | 513.8 |
| 25 | sg13_lv_nmos | 0.770 | 0.130 | 1 | 50 | 456.0 | 552.0 |
| 25 | sg13_lv_nmos | 2.220 | 0.130 | 3 | 50 | 456.4 | 552.6 |
| 25 | sg13_lv_nmos | 5.920 | 0.130 | 8 | 50 | 456.4 | 552.6 |
| 25 | sg13_lv_pmos | 0.840 | 0.130 | 1 | 50 | 451.7 | 472.9 |
| 25 | sg13_lv_pmos | 1.000 | 0.130 | 1 | 50 | 450.7 | 470.5 |
| 25 | sg13_lv_pmos | 1.120 | 0.130 | 1 | 50 | 450.2 | 469.3 |
| 25 | sg13_lv_pmos | 1.120 | 0.150 | 1 | 50 | 440.4 | 457.5 |
| 25 | sg13_lv_pmos | 3.360 | 0.130 | 3 | 50 | 450.2 | 469.3 |
| 25 | sg13_lv_pmos | 8.960 | 0.130 | 8 | 50 | 450.2 | 469.3 |
| 25 | sg13_lv_nmos | 0.550 | 0.130 | 1 | 1200 | 388.0 | 436.7 |
| 25 | sg13_lv_nmos | 0.640 | 0.130 | 1 | 1200 | 385.8 | 435.1 |
| 25 | sg13_lv_nmos | 0.740 | 0.130 | 1 | 1200 | 383.6 | 433.5 |
| 25 | sg13_lv_nmos | 0.740 | 0.150 | 1 | 1200 | 356.3 | 402.0 |
| 25 | sg13_lv_nmos | 0.770 | 0.130 | 1 | 1200 | 383.0 | 433.1 |
| 25 | sg13_lv_nmos | 2.220 | 0.130 | 3 | 1200 | 383.6 | 433.5 |
| 25 | sg13_lv_nmos | 5.920 | 0.130 | 8 | 1200 | 383.6 | 433.5 |
| 25 | sg13_lv_pmos | 0.840 | 0.130 | 1 | 1200 | 384.6 | 380.6 |
| 25 | sg13_lv_pmos | 1.000 | 0.130 | 1 | 1200 | 383.4 | 377.9 |
| 25 | sg13_lv_pmos | 1.120 | 0.130 | 1 | 1200 | 382.7 | 376.4 |
| 25 | sg13_lv_pmos | 1.120 | 0.150 | 1 | 1200 | 387.7 | 379.0 |
| 25 | sg13_lv_pmos | 3.360 | 0.130 | 3 | 1200 | 382.7 | 376.4 |
| 25 | sg13_lv_pmos | 8.960 | 0.130 | 8 | 1200 | 382.7 | 376.4 |
