puts "note: states not used: none"
puts "qcrit_fc = 99.16"
puts stderr "charge_injection: deck run0003.sp: ngspice failed"
exit 1
