# A point past the peak-current limit on a22oi_2's unseen bench while the model took peak times ramp
# linearly along slew: the modelled VGND peak was 126.8 uA against ngspice's 147.6 uA, 12.6% of the
# edge's larger peak (166.1 uA, VPWR). The peak is read over a window longer than the ramp at this
# load, so peak times ramp bends inside the first slew interval; with the shape-preserving cubic
# along slew the model gives 138.5 uA (5.5%). It stays here as a fixed case; while it misses,
# signoff/pending lists it.
# On the 1 ps peak draw and return the worst is 0.40% (VGND draw 25.6 uA against 24.6 uA).
cell = "a22oi_2"
pattern = "B2:!A1&!A2&B1"
output = "Y"
edge = "fall"
slew_ps = 9.1462
load_ff = 84.6807
vdd = 1.7144
limit_pct = 10.0
pending = "plan:case:a22oi_2_b2_fall_peak"
