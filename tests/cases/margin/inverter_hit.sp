* sg13g2_inv_1 with A low, hit on the n drain of Y by a laser pulse
.include header.spice
.include netlist.spice
.include charge.spice

.param rise=20p fall=400p
vsupply VDD 0 {vdd}
vground VSS 0 0
vinput A 0 0
xinverter Y A VDD VSS sg13g2_inv_1
cload Y 0 5f

* the n drain collects, so the current leaves Y for VSS
ihit Y VSS exp(0 {charge/(fall-rise)} 5n {rise} 5n {fall})

.tran 1p 10n 0 2p
.measure tran before find v(Y) at=4.9n
.measure tran lowest min v(Y) from=5n to=10n
.end
