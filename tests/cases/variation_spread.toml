# Parameter case of the spread test: a fixed WID sigma of 15 mV and the lognormal RTN of section II-D
# of the Islam and Onodera paper, read through the product reader

[wid]
# "kit": each device size's sigma is predicted from the kit's mismatch terms below, each term's effect
# on the threshold taken from Id-Vg runs. "fixed": sigma_mV of the device type, for every size.
source = "fixed"

[wid.sg13_lv_nmos]
# Kit mismatch section (mos_tt_mismatch), sg13g2_lv_nmos_delvto_mm: 3.9 mV over the square root of
# m W L in square micrometres
avt_mV_um = 3.9
# sg13g2_lv_nmos_factuo_mm: the mobility factor's sigma, 0.5% over the same square root
mobility_pct_um = 0.5
# sg13g2_lv_nmos_dl_mm and sg13g2_lv_nmos_dw_mm, drawn once per instance and not scaled with area
length_nm = 2.0
width_nm = 4.0
# Fixed alternative: the WID sigma that section II-C of the Islam and Onodera paper extracted from
# ring oscillators, 15 mV for both device types
sigma_mV = 15.0

[wid.sg13_lv_pmos]
# sg13g2_lv_pmos_delvto_mm
avt_mV_um = 2.2
# sg13g2_lv_pmos_factuo_mm
mobility_pct_um = 0.33
# sg13g2_lv_pmos_dl_mm and sg13g2_lv_pmos_dw_mm
length_nm = 2.0
width_nm = 4.0
# Islam and Onodera, section II-C
sigma_mV = 15.0

[rtn]
# "lognormal" (Islam and Onodera, section II-D) or "traps", a Poisson number of traps with
# exponential amplitudes (Takeuchi, eqs. 9 to 11)
source = "lognormal"
# The kit gives no RTN data, so the papers' values apply unscaled to every device size. With true,
# the lognormal scales by eq. 4 of the Islam and Onodera paper (mu moves by ln of the area ratio)
# and the trap model by eq. 14 of the Takeuchi paper (trap count with area, amplitude against it).
scale_with_area = false
# The device of the eq. 4 calculation in section II-D of the Islam and Onodera paper
reference_width_nm = 140.0
reference_length_nm = 60.0

[rtn.lognormal.sg13_lv_nmos]
# Section II-D: ln of the shift in mV is normal with mu -0.15 and sigma 0.90, extracted from ring
# oscillators of their 65 nm process, the same for both device types
mu_ln_mV = -0.15
sigma_ln = 0.90

[rtn.lognormal.sg13_lv_pmos]
mu_ln_mV = -0.15
sigma_ln = 0.90

[rtn.traps.sg13_lv_nmos]
# lambda: the Poisson mean of 1.2 traps that section II-D of the Islam and Onodera paper takes for
# its device
traps = 1.2
# Lambda: the mean of the single-trap lognormal of eqs. 4 and 5 in the same section (mu -0.33,
# sigma 0.77), exp(-0.33 + 0.77^2 / 2) = 0.967 mV
amplitude_mV = 0.967

[rtn.traps.sg13_lv_pmos]
traps = 1.2
amplitude_mV = 0.967

[paths]
# L_d, stages of one path, as the ring-oscillator stages of the Islam and Onodera paper
stages = 10
# N, parallel paths of eq. 14
counts = [1, 10, 100, 1000, 10000]
# q, the quantile of the worst of N
quantile = 0.997

[sampling]
# Shift vectors per arc and supply, draws per device class in the sampler check, and the seed of
# every draw (the kit's Monte Carlo deck takes it as .option seed)
vectors = 100
check_draws = 10000
seed = 20261220
