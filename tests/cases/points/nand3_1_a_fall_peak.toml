# A point past the peak-current limit, found by a draw of nand3_1's unseen bench with another seed and
# 30 points a pattern: the modelled VPWR peak was 129.8 uA against ngspice's 117.9 uA, 10.1% of the
# edge's larger peak. It stays here as a fixed case; while it misses, signoff/pending lists it.
# On the 1 ps peak draw the model gives 163.5 uA against ngspice's 163.2 uA (0.18%).
cell = "nand3_1"
pattern = "A:B&C"
output = "Y"
edge = "fall"
slew_ps = 12.05
load_ff = 20.25
vdd = 1.688
limit_pct = 10.0
pending = "plan:case:nand3_1_a_fall_peak"
