include = "signoff/flare.limits.toml"

[library]
cells = ["flare_sensor_s1", "flare_sensor_s2"]
layout = "build/gds/{cell}.gds"

# the least charge over the string
[[bench]]
name = "threshold_s1"
cell = "flare_sensor_s1"
command = "tclsh benches/charge_injection.tcl --cell flare_sensor_s1 --reference 4.0 --string 'n[0-9]*,m[np][0-9]*' --weakest n1/n,n2/p,qb/n"

[[bench]]
name = "threshold_s2"
cell = "flare_sensor_s2"
command = "tclsh benches/charge_injection.tcl --cell flare_sensor_s2 --reference 8.0"

[[bench]]
name = "twice_s1"
cell = "flare_sensor_s1"
command = "tclsh benches/charge_injection.tcl --cell flare_sensor_s1 --cell flare_sensor_s1 --reference 4.0"

[[bench]]
name = "prefix_s1"
cell = "flare_sensor_s1"
command = "tclsh benches/charge_injection.tcl --cell flare_sensor_s10 --reference 4.0"

[[spec]]
name = "s1_spread"
figure = "threshold_s1.qcrit_fc"
