# draws one cell for each finger size that the placer asks for, with the kit's generators
# the list comes from a file that parma writes: PARMA_DEVICE_LIST, default build/layout/devices_list.tcl
# it sets `devices` to a list of {cell model w l topc botc gate_to_polycont} and `gds_out` to the file to write

if {[info exists ::env(PARMA_DEVICE_LIST)]} {
    set list_file $::env(PARMA_DEVICE_LIST)
} else {
    set list_file build/layout/devices_list.tcl
}
if {[catch {source $list_file} message]} {
    puts stderr "devices.tcl: cannot read $list_file: $message"
    quit -noprompt
}

drc off
snap internal

proc draw_device {cell model w l topc botc gate_to_polycont} {
    load $cell -silent
    box values 0 0 0 0
    set parameters [dict merge [sky130::${model}_defaults] [dict create \
        w $w l $l nf 1 m 1 guard 0 topc $topc botc $botc \
        viasrc 0 viadrn 0 viagate 0 gate_to_polycont $gate_to_polycont]]
    sky130::${model}_draw $parameters
}

foreach device $devices {
    lassign $device cell model w l topc botc gate_to_polycont
    draw_device $cell $model $w $l $topc $botc $gate_to_polycont
}

# one container cell keeps every device cell in the written file
load parma_devices -silent
set x 0
foreach device $devices {
    box values ${x}um 0 ${x}um 0
    getcell [lindex $device 0]
    set x [expr {$x + 10}]
}
gds write $gds_out
puts stdout "devices.tcl: wrote [llength $devices] device cells to $gds_out"
quit -noprompt
