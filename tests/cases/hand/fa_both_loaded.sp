* second simulation: fa_1 A toggling with B high and CIN low, so that SUM and COUT both switch, each
* output driving its own capacitor
{header}
.include {netlist}
* Truncation error is held tight, as in the project's decks.
.option method=gear trtol=0.15 chgtol=1e-16
VPWR vpwr 0 1.8
VGND vgnd 0 0
VB b 0 1.8
VCIN cin 0 0
VA a 0 PWL(0 0 {t1} 0 {t1r} 1.8 {t2} 1.8 {t2r} 0)
X1 a b cin vgnd vgnd vpwr vpwr cout sum sky130_fd_sc_hd__fa_1
CS sum 0 {sum_load}
CC cout 0 {cout_load}
.control
tran {step} {stop} 0 {step}
meas tran qpwr_rise integ i(vpwr) from={t1} to={t2}
meas tran qgnd_rise integ i(vgnd) from={t1} to={t2}
meas tran leakpwr_rise avg i(vpwr) from={t2m} to={t2}
meas tran leakgnd_rise avg i(vgnd) from={t2m} to={t2}
meas tran qpwr_fall integ i(vpwr) from={t2} to={stop}
meas tran qgnd_fall integ i(vgnd) from={t2} to={stop}
meas tran leakpwr_fall avg i(vpwr) from={stopm} to={stop}
meas tran leakgnd_fall avg i(vgnd) from={stopm} to={stop}
print qpwr_rise qgnd_rise leakpwr_rise leakgnd_rise qpwr_fall qgnd_fall leakpwr_fall leakgnd_fall
.endc
.end
