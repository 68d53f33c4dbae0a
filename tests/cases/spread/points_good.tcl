params    tests/cases/params/flare_sensor_good.tcl
config    tests/cases/spread/signoff.toml
bench     threshold_s1
samples   30
target    0.10
budget    4000
points {
    restore_w_wide {restore_w 1.13}
    restore_l_long {restore_l 1.5}
}
