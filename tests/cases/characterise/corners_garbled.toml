kind = "cells"

[[corner]]
name = "typ"
process = "tt"
vdd 1.2
temp = 25
lib = ["lib/flare_typ_1p20V_25C.lib"]
