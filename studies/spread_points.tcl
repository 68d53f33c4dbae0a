params    params/flare_sensor_s1.tcl
config    signoff/flare.toml
bench     threshold_s1
samples   30
target    0.10
budget    4000
points {
    restore_w_wide  {restore_w 2.0}
    restore_l_short {restore_l 0.5}
    restore_l_long  {restore_l 1.5}
    collect_w_wide  {collect_w 2.0}
}
