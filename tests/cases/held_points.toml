# Unseen points that a draw left beyond the bound. Each runs with the drawn unseen points of its
# cell and corner and is judged the same way, so the cell stays out of the library while it misses.

# A draw with seed 20261222 in place of 20261219 on the CI build of f46588d (ramp bench): cell_rise
# 102.7 ns in the table against 117.2 ns from ngspice (-12.4%, 2.48 of the bound), near the
# light-load edge of the grid cell from 1 to 3.8 fF whose centre passed
[[point]]
cell = "sg13g2_inv_1"
corner = "typ_0p30V_25C"
state = "A"
slew_ns = 7207.4
load_pf = 0.001595

# nand2_1 A with B high at 8,500 ns and 1.7 fF, in the last slew interval at a light load, where
# cell_rise bends sharply between the first two load indices. On the grid of a refinement that
# stopped after three levels with 9 of 48 cells of this state still beyond half the bound, the
# unseen run of the CI build of commit 3c1ba4d read cell_rise 196.9 ns in the table against
# 208.4 ns from ngspice (-5.5%, 1.10 of the bound). It catches a refinement that stops while
# cells still miss.
[[point]]
cell = "sg13g2_nand2_1"
corner = "typ_0p30V_25C"
state = "A__B1"
slew_ns = 8500
load_pf = 0.0017

# inv_1 A at 8,060.15 ns and 1.04375 fF, the centre of the grid cell from 7,890.2 to 8,230.1 ns and
# 1.0 to 1.0875 fF, where cell_rise is 12.1 ns under a full-swing output transition of about 1.9 us.
# At a cap of a twentieth of that transition the table read 12.83 ns and the direct run 12.914 ns,
# both about 0.8 ns above a run at a fifty times smaller cap (12.113 ns). It passed only because the
# table and the direct run shared the cap's error, and it holds the step rule to its repair.
[[point]]
cell = "sg13g2_inv_1"
corner = "typ_0p30V_25C"
state = "A"
slew_ns = 8060.15
load_pf = 0.00104375
