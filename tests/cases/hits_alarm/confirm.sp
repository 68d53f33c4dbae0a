* flare_alarm_1 holding a 0, laser hit on first_kn at 0.97 and 1.03 times the critical charge
* The header gives the models, the temperature, vdd and the charge. diodes.lib
* is the kit's own, copied into the run folder.
.include header.spice
.include cell.spice
.include diodes.lib

.option noopiter gminsteps=10 method=gear

* the latch holding a 0, with Q loaded
* The initial condition holds the loop at 0 while the operating point is
* found, so the wells start settled, as long after a clear.
vsupply VDD 0 {vdd}
vground VSS 0 0
vset SET 0 0
vclear CLR_N 0 {vdd}
xdut SET CLR_N Q VDD VSS flare_alarm_1
cload Q 0 5f
.ic v(xdut.store)=0 v(xdut.store_n)={vdd} v(Q)=0

* isolated wells
* Areas and perimeters as benches/well_junctions.py prints them for
* build/gds/flare_alarm_1.gds at commit 77e70e3.
xwell1 xdut.first_kp VSS ddnwpsub ab=12.3123p pb=20.77u
xwell2 xdut.first_kn VDD dpwdnw aw=9.804p pw=15.94u
xwell3 xdut.second_kp VSS ddnwpsub ab=6.1698p pb=11.77u
xwell4 xdut.second_kn VDD dpwdnw aw=5.7608p pw=10.62u
xwell5 xdut.output_kp VSS ddnwpsub ab=6.1698p pb=11.77u
xwell6 xdut.output_kn VDD dpwdnw aw=5.7608p pw=10.62u

* laser hit on the n junction of first_kn
* The current leaves first_kn through ihit and reaches VSS through vsense,
* so the integral of i(vsense) is the charge drawn out of the node.
.param scale=0.97
ihit xdut.first_kn sense exp(0 {scale*charge/380p} 5n 20p 5n 400p)
vsense sense VSS 0

.control
tran 10p 10n 0 10p
meas tran charge_below integ i(vsense) from=0 to=10n
meas tran q_before_below find v(Q) at=4.9n
meas tran q_below find v(Q) at=10n
meas tran kn_before_below find v(xdut.first_kn) at=4.9n
meas tran kn_hit_below find v(xdut.first_kn) at=5.2n

alterparam scale=1.03
reset
tran 10p 10n 0 10p
meas tran charge_above integ i(vsense) from=0 to=10n
meas tran q_before_above find v(Q) at=4.9n
meas tran q_above find v(Q) at=10n
meas tran kn_before_above find v(xdut.first_kn) at=4.9n
meas tran kn_hit_above find v(xdut.first_kn) at=5.2n
.endc

.end
