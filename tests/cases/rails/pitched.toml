# A long row fed as a power grid feeds it: 1 ohm straps at both ends and at the left edge of every 25th
# cell (149.5 um apart for clkinv_8). The strapped case leaves the middle of a 1001-stage clkinv_8 ring
# below the swept supply.

[[strap]]
at = "start"
resistance_ohm = 1.0

[[strap]]
at = "end"
resistance_ohm = 1.0

[[strap]]
every_cells = 25
resistance_ohm = 1.0
