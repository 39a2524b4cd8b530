# The row strapped at both ends with 1 ohm to the ideal supplies. Its drop is a few millivolts, so it
# is there for users and is not judged.

[[strap]]
at = "start"
resistance_ohm = 1.0

[[strap]]
at = "end"
resistance_ohm = 1.0
