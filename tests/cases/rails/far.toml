# The row fed from its left end through 200 um of rail, with 1 ohm straps to the ideal supplies.
# Cells abut from 0 unless x_um gives each left edge; the row's length is then their total width.

[[strap]]
at_um = -200.0
resistance_ohm = 1.0
