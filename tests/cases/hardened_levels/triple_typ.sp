* hardened triple-well inverter at typ, 15 fF, written apart from the levels bench
.include header.spice
.include cell.spice

vdd supply 0 1.2
vss ground 0 0
vin in 0 pulse(0 1.2 2n 50p 50p 20n 40n)
xinverter in out supply ground flare_hardened_inverter_triple
cout out 0 15f

* a fixed fine step at the default tolerances, unlike the bench
.control
tran 2p 10n 0 2p
meas tran half when v(in)=0.6 rise=1
meas tran reached when v(out)=0.36 fall=1
meas tran late find v(out) at=8.025n
let fall_30 = reached - half
print fall_30
.endc
.end
