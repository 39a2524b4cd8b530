# The row strapped at both ends with 1 ohm to the ideal supplies. Its drop is a few millivolts, so it
# is there for users and is not judged.

[[strap]]
at_um = 0.0
resistance_ohm = 1.0

[[strap]]
at_um = 65.78
resistance_ohm = 1.0
