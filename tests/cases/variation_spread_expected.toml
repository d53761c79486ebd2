# Expected spread of the shifts that tests/cases/variation_spread.toml draws, in volts, from the closed
# form of the sum: sqrt(15^2 + (exp(0.81) - 1) exp(-0.3 + 0.81)) mV and exp(-0.15 + 0.405) mV
sigma_V = 0.0150691
mean_V = 0.0012905
