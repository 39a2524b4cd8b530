# A point found by probing the middle of every slew interval of the whole grid at 1.80 V against
# direct runs, the worst of them for nand3_1: the shape-preserving cubic along slew puts the VGND peak
# of C:A&B's rising input at 23.2 ps and 21.1 fF at 160.4 uA against ngspice's 145.5 uA (10.3% of
# the edge's larger peak), where a line along slew gave 159.2 uA (9.4%). The model's waveform, once
# corrected to its modelled charge, peaks at 159.3 uA (9.5%). It stays here as a fixed case; while
# it misses, signoff/pending lists it.
# On the 1 ps peak draw the model gives 165.0 uA against ngspice's 158.3 uA (4.2%).
cell = "nand3_1"
pattern = "C:A&B"
output = "Y"
edge = "rise"
slew_ps = 23.2042
load_ff = 21.1119
vdd = 1.8
limit_pct = 10.0
pending = "plan:case:nand3_1_c_rise_peak_middle"
