# gold copy
read_verilog -sv "{{ reference }}"
synth -flatten -top {{ top }}
rename {{ top }} gold
design -stash gold

# mapped copy
# ABC's default &nf mapper crashes on a library without a buffer cell, so the script ends
# in the classic map command instead.
read_verilog -sv "{{ design }}"
synth -flatten -top {{ top }}
rename {{ top }} gate
abc -script "+strash;&get,-n;&fraig,-x;&put;scorr;dc2;dretime;strash;dch,-f;map" -liberty "{{ liberty }}"
opt_clean
select -assert-none t:$*
write_json "{{ netlist }}"

# cell models
design -copy-from gold -as gold gold
read_liberty "{{ liberty }}"
flatten gate
select -assert-none gate/t:* gate/t:$* %d

# equivalence
miter -equiv -flatten -make_assert gold gate miter
sat -verify -prove-asserts -set-init-zero -show-ports miter

log {{ marker }}
