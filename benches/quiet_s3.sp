flare_sensor_s3 under supply steps

.param step={0.1*vdd} edge=50p
.param clear_at=1n clear_width=2n
.param step_at=6n

* The string, bias and latch nodes of every class settle within a few ns of an edge at every
* corner, so both the hold and the wait before the reading are longer.
.param hold=10n settle=5n
.param return_at={step_at+edge+hold}
.param measure_at={return_at+edge+settle}

* TEST and CLR_N come from clean sources, so a step also appears between an input and the stepped
* rail.
vtest test 0 0
vclear clear 0 pwl(0 {vdd} {clear_at} {vdd} {clear_at+edge} 0 {clear_at+clear_width} 0 {clear_at+clear_width+edge} {vdd})
vsupply supply 0 {vdd}

* one stepped rail per instance
vsupply_rise supply_rise 0 pwl(0 {vdd} {step_at} {vdd} {step_at+edge} {vdd+step} {return_at} {vdd+step} {return_at+edge} {vdd})
vsupply_fall supply_fall 0 pwl(0 {vdd} {step_at} {vdd} {step_at+edge} {vdd-step} {return_at} {vdd-step} {return_at+edge} {vdd})
vground_rise ground_rise 0 pwl(0 0 {step_at} 0 {step_at+edge} {step} {return_at} {step} {return_at+edge} 0)
vground_fall ground_fall 0 pwl(0 0 {step_at} 0 {step_at+edge} {-step} {return_at} {-step} {return_at+edge} 0)

* sensors
xsupply_rise test clear flag_supply_rise supply_rise 0 flare_sensor_s3
xsupply_fall test clear flag_supply_fall supply_fall 0 flare_sensor_s3
xground_rise test clear flag_ground_rise supply ground_rise flare_sensor_s3
xground_fall test clear flag_ground_fall supply ground_fall flare_sensor_s3

.tran 10p {measure_at+1n}

* The flags start clear, so this counts flags raised. A set flag that a step drops would be a lost
* alarm, which this deck does not check.
.meas tran supply_rise find v(flag_supply_rise) at={measure_at}
.meas tran supply_fall find v(flag_supply_fall) at={measure_at}
.meas tran ground_rise find v(flag_ground_rise) at={measure_at}
.meas tran ground_fall find v(flag_ground_fall) at={measure_at}
.meas tran trips param='(supply_rise > vdd/2) + (supply_fall > vdd/2) + (ground_rise > vdd/2) + (ground_fall > vdd/2)'

.end
