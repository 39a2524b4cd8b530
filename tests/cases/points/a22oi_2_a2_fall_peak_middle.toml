# A point found by probing the middle of every slew interval of the whole grid at 1.80 V against
# direct runs, the worst of them for a22oi_2: the shape-preserving cubic along slew puts the VPWR peak
# of A2:A1&!B1&!B2's falling input at 23.2 ps and 52.8 fF at 169.3 uA against ngspice's 154.7 uA
# (9.4% of the edge's larger peak), where a line along slew gave 170.5 uA (10.3%). The model's
# waveform, once corrected to its modelled charge, peaks at 168.9 uA (9.2%). It stays here as a fixed
# case; while it misses, signoff/pending lists it.
# On the 1 ps peak draw the model gives 179.5 uA against ngspice's 179.2 uA (0.18%).
cell = "a22oi_2"
pattern = "A2:A1&!B1&!B2"
output = "Y"
edge = "fall"
slew_ps = 23.2042
load_ff = 52.7702
vdd = 1.8
limit_pct = 10.0
pending = "plan:case:a22oi_2_a2_fall_peak_middle"
