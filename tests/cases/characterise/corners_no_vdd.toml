[[corner]]
name = "typ"
process = "tt"
temp = 25
lib = ["lib/flare_typ_1p20V_25C.lib"]
