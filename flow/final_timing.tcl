# LOAD ONE CORNER
set corner $::env(TIMING_CORNER)
set results $::env(TIMING_RESULTS)

define_corners $corner
foreach lib $::env(TIMING_LIBS) {
  read_liberty -corner $corner $lib
}
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

if { abs([sta::unit_scale time] / 1e-9 - 1) > 1e-6 } {
  error "the timer's time unit is not the nanosecond"
}

set output [open $::env(TIMING_OUTPUT) w]

proc record { name value } {
  if { ![string is double -strict $value] || abs($value) > 1e6 } {
    error "$name has no finite value ($value)"
  }
  puts $::output "$name $value"
}

# SLACK
record setup_slack_ns [worst_slack -corner $corner -max]
record hold_slack_ns [worst_slack -corner $corner -min]

# FMAX
# OpenSTA's minimum period takes only fall-to-fall and rise-to-rise register
# paths, each as the period minus its derated setup slack. Every register here
# switches on the falling edge, so these paths get the full period.
set min_period [sta::find_clk_min_period [get_clocks clk] 0]
if { $min_period <= 0 } {
  error "no register-to-register path sets a minimum period"
}
record min_period_ns [sta::time_sta_ui $min_period]

# UNROUTED NETS
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net getSigType] in { POWER GROUND } } {
    continue
  }
  if { [llength [$net getITerms]] + [llength [$net getBTerms]] < 2 } {
    continue
  }
  if { [$net getWire] eq "NULL" } {
    incr unrouted
  }
}
record unrouted_nets $unrouted

# DERATE
# The derate is measured rather than read: the delay of the worst path from
# comp is compared with and without derates, so a derate that the timer did
# not apply shows up as a factor of one. comp's input delay is set to zero
# first, because arrivals are held in single precision and an offset of
# hundreds of nanoseconds would swamp a path of a few hundred picoseconds.
proc data_points { path_end } {
  set path [$path_end path]
  set start [get_full_name [[$path start_path] pin]]
  set points {}
  foreach pin [$path pins] {
    set points [linsert $points 0 [get_full_name $pin]]
    if { [get_full_name $pin] eq $start } {
      break
    }
  }
  return $points
}

proc data_delay { delay points } {
  set through {}
  foreach pin [lrange $points 1 end-1] {
    lappend through -through [get_pins $pin]
  }
  set path_ends [find_timing_paths -path_delay $delay -corner $::corner \
    -from [get_ports [lindex $points 0]] {*}$through \
    -to [get_pins [lindex $points end]]]
  if { [llength $path_ends] != 1 } {
    error "path through [join $points { }] not found"
  }
  return [[[lindex $path_ends 0] path] arrival]
}

set_input_delay -clock clk 0 [get_ports comp]

# A path end lives only until the next search, so its pins are read at once.
foreach delay { max min } {
  set worst [lindex [find_timing_paths -path_delay $delay -corner $corner \
    -from [get_ports comp] -to [all_registers -data_pins]] 0]
  set points($delay) [data_points $worst]
  set derated($delay) [data_delay $delay $points($delay)]
}

unset_timing_derate
foreach delay { max min } name { late early } {
  set plain [data_delay $delay $points($delay)]
  if { $plain <= 0 } {
    error "path from comp without delay"
  }
  record derate_$name [expr { $derated($delay) / $plain }]
}

close $output
