# power of the routed controller with the locked simulation's activity
set design $::env(POWER_DESIGN)
set reports $::env(POWER_REPORTS)

read_db $design/6_final.odb
read_liberty $::env(POWER_LIBERTY)
# Port delays and path exceptions play no part in power and are skipped on reading.
# Delays measured from a register's clock pin crash OpenSTA once their clock is
# redefined or removed, even after unset_input_delay.
set skipped {set_input_delay set_output_delay set_max_delay set_false_path}
foreach command $skipped {
  rename $command kept_$command
  proc $command {args} {}
}
read_sdc $design/6_final.sdc
foreach command $skipped {
  rename $command {}
  rename kept_$command $command
}
read_spef $design/6_final.spef

# bit name, toggles a second, share of time high
set activity [dict create]
set stream [open $::env(POWER_ACTIVITY)]
while {[gets $stream line] >= 0} {
  set words [split $line " "]
  if {[llength $words] != 3} {
    error "unread activity line: $line"
  }
  dict set activity [lindex $words 0] [lrange $words 1 2]
}
close $stream

proc port_activity {activity port} {
  if {![dict exists $activity $port]} {
    error "no simulated activity for port $port"
  }
  return [dict get $activity $port]
}

# Clocks run at the simulated rates, and one that stood still is removed, because
# the power engine takes a clock's toggle rate from its period.
set clock_ports {}
foreach clock [all_clocks] {
  set name [get_name $clock]
  set port [get_full_name [lindex [get_property $clock sources] 0]]
  lassign [port_activity $activity $port] density duty
  if {$density == 0} {
    delete_clock $clock
  } else {
    create_clock -name $name -period [expr {2e9 / $density}] [get_ports $port]
    lappend clock_ports $port
  }
}
set_propagated_clock [all_clocks]

# data inputs
foreach port [all_inputs] {
  set name [get_full_name $port]
  if {[lsearch -exact $clock_ports $name] >= 0} {
    continue
  }
  lassign [port_activity $activity $name] density duty
  set_power_activity -input_ports $port -density [expr {$density * 1e-9}] -duty $duty
}

# Register outputs take the activity of the RTL register that names them. A register
# that resets to 1 on a cell without a set pin holds the inverse.
set registers 0
set missing {}
foreach register [all_registers -cells] {
  incr registers
  set name [string map {\\ {}} [get_full_name $register]]
  set key [regsub {\$_[A-Z]+_[A-Z0-9]+_$} $name {}]
  if {![dict exists $activity $key]} {
    lappend missing $name
    continue
  }
  lassign [dict get $activity $key] density duty
  if {[regexp {\$_DFFE?_[NP][NP]1} $name]
      && [llength [get_pins -quiet -of_objects $register -filter "lib_pin_name == SET_B"]] == 0} {
    set duty [expr {1.0 - $duty}]
  }
  foreach pin [get_pins -of_objects $register -filter "direction == output"] {
    switch [get_property $pin lib_pin_name] {
      Q {
        set_power_activity -pins $pin -density [expr {$density * 1e-9}] -duty $duty
      }
      Q_N {
        set_power_activity -pins $pin -density [expr {$density * 1e-9}] -duty [expr {1.0 - $duty}]
      }
      default {
        error "register [get_full_name $register] has output [get_full_name $pin]"
      }
    }
  }
}

set stream [open $reports/power_registers.txt w]
puts $stream "registers $registers"
puts $stream "unannotated [llength $missing]"
foreach name $missing {
  puts $stream "missing $name"
}
close $stream

report_activity_annotation > $reports/power_annotation.rpt
report_power -digits 6 > $reports/power.rpt
report_power -digits 6 -format json > $reports/power.json
report_power -instances [get_cells *] -digits 6 -format json > $reports/power_instances.json
