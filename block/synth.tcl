yosys -import

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "synth: $name is not set"
        exit 1
    }
    return $::env($name)
}

set libraries [environment LIB_FILES]
set kit [lindex $libraries 0]
set netlist [environment BLOCK_NETLIST]
set top [environment DESIGN_NAME]

# The sensors' latch has only a preset and a clear, which the flow's own read of
# the Liberty refuses without -ignore_miss_data_latch, so the block is synthesised here.
read_liberty -overwrite -setattr liberty_cell -lib {*}$libraries
read_liberty -overwrite -setattr liberty_cell -unit_delay -wb -ignore_miss_func \
    -ignore_miss_data_latch -ignore_buses {*}$libraries
foreach file [environment VERILOG_FILES] {
    read_verilog -defer -sv $file
}
hierarchy -check -top $top

# generic synthesis, flat
synth -top $top -flatten
renames -wire
opt -purge

# kit mapping
set dont_use {}
foreach cell [environment DONT_USE_CELLS] {
    lappend dont_use -dont_use $cell
}
techmap -map [environment LATCH_MAP_FILE]
dfflibmap -liberty $kit {*}$dont_use
opt
setundef -zero
abc -script [environment SCRIPTS_DIR]/abc_speed.script -liberty $kit {*}$dont_use \
    -D [environment ABC_CLOCK_PERIOD_IN_PS]
splitnets
opt_clean -purge
hilomap -singleton -hicell {*}[environment TIEHI_CELL_AND_PORT] -locell {*}[environment TIELO_CELL_AND_PORT]
insbuf -buf {*}[environment MIN_BUF_CELL_AND_PORTS]

# every sensor of the grid and every alarm latch kept, and nothing left unmapped
lassign [environment SENSOR_GRID] columns rows
select -assert-count [expr {$columns * $rows}] t:flare_sensor_*
foreach cell {flare_sensor_s1 flare_sensor_s2 flare_sensor_s3} {
    select -assert-min 1 t:$cell
}
select -assert-count [expr {[llength [environment ALARM_PLACES]] / 2}] t:flare_alarm_1
tee -o [file rootname $netlist].stat stat -liberty $kit
check -assert -mapped
write_verilog -noattr -nohex -nodec $netlist
