flare flags and alarm latches after a supply ramp

* The fast ramp outruns the latch devices while the supply is low, so the node capacitances set
* the latch. Along the slow ramp the devices set it. The typical and slow corners resolve it at
* nearly the same supply as along a ramp a hundred times slower, and the cold corner resolves it
* at a lower supply the slower the ramp.
.param fast=1n slow=10m
.param measure_at={slow+10u}

* supplies, one per cell and ramp
vfast_s1 supply_fast_s1 0 pwl(0 0 {fast} {vdd})
vfast_s2 supply_fast_s2 0 pwl(0 0 {fast} {vdd})
vfast_s3 supply_fast_s3 0 pwl(0 0 {fast} {vdd})
vslow_s1 supply_slow_s1 0 pwl(0 0 {slow} {vdd})
vslow_s2 supply_slow_s2 0 pwl(0 0 {slow} {vdd})
vslow_s3 supply_slow_s3 0 pwl(0 0 {slow} {vdd})
vfast_alarm supply_fast_alarm 0 pwl(0 0 {fast} {vdd})
vslow_alarm supply_slow_alarm 0 pwl(0 0 {slow} {vdd})

* TEST low and CLR_N on the supply
xfast_s1 0 supply_fast_s1 flag_fast_s1 supply_fast_s1 0 flare_sensor_s1
xfast_s2 0 supply_fast_s2 flag_fast_s2 supply_fast_s2 0 flare_sensor_s2
xfast_s3 0 supply_fast_s3 flag_fast_s3 supply_fast_s3 0 flare_sensor_s3
xslow_s1 0 supply_slow_s1 flag_slow_s1 supply_slow_s1 0 flare_sensor_s1
xslow_s2 0 supply_slow_s2 flag_slow_s2 supply_slow_s2 0 flare_sensor_s2
xslow_s3 0 supply_slow_s3 flag_slow_s3 supply_slow_s3 0 flare_sensor_s3

* SET low and CLR_N on the supply
xfast_alarm 0 supply_fast_alarm q_fast_alarm supply_fast_alarm 0 flare_alarm_1
xslow_alarm 0 supply_slow_alarm q_slow_alarm supply_slow_alarm 0 flare_alarm_1

* The longest step is capped because a step near a hundredth of the ramp can jump the slowly
* regenerating latch to the wrong state at the cold corner.
.tran 10p {measure_at+10u} 0 1u

* flags and latch outputs after the ramps
.meas tran fast_s1 find v(flag_fast_s1) at={measure_at}
.meas tran fast_s2 find v(flag_fast_s2) at={measure_at}
.meas tran fast_s3 find v(flag_fast_s3) at={measure_at}
.meas tran slow_s1 find v(flag_slow_s1) at={measure_at}
.meas tran slow_s2 find v(flag_slow_s2) at={measure_at}
.meas tran slow_s3 find v(flag_slow_s3) at={measure_at}
.meas tran fast_alarm find v(q_fast_alarm) at={measure_at}
.meas tran slow_alarm find v(q_slow_alarm) at={measure_at}
.meas tran unset param='(fast_s1 < vdd/2) + (fast_s2 < vdd/2) + (fast_s3 < vdd/2) + (slow_s1 < vdd/2) + (slow_s2 < vdd/2) + (slow_s3 < vdd/2) +
+ (fast_alarm < vdd/2) + (slow_alarm < vdd/2)'

.end
