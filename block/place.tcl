source [file join $::env(BLOCK_HOME) place_sensors.tcl]
source [file join $::env(BLOCK_HOME) place_alarms.tcl]
