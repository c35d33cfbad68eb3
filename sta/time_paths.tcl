# Times every register-to-register path of one netlist under each delay calculator and writes the
# figures of both launch edges as JSON. Path NAME is launch flop l_NAME (D on port in_NAME, clock on
# port clk), driver d_NAME on net q_NAME, and capture flop c_NAME, whose D the driver drives on net
# w_NAME. Settings come from path_* Tcl variables set before sourcing, else from PATH_* environment
# variables, because sta passes no arguments.

set script_name time_paths
set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]

set lib_file [setting PATH LIB]
set verilog_file [setting PATH VERILOG]
set top [setting PATH TOP]
set sdc_file [setting PATH SDC]
set spef_file [setting PATH SPEF]
set path_names [setting PATH NAMES]
set json_file [setting PATH JSON]
set calculators [setting PATH CALCULATORS {dmp_ceff_elmore dmp_ceff_two_pole arnoldi prima ccs_ceff}]

# Design
captured read_liberty [list read_liberty $lib_file]
captured read_verilog [list read_verilog $verilog_file]
captured link_design [list link_design $top]
captured read_sdc [list read_sdc $sdc_file]

# unit_scale is a float, so six digits give back the decade.
set time_unit_s [format %.6g [sta::unit_scale time]]

# Without a clock on port clk sta still gives the flops arrivals, from a clock edge of no slew.
set clock_net [get_nets -quiet clk]
set clocks [all_clocks]
if {$clock_net eq "" || [llength $clocks] != 1
    || [lmap source [get_property $clocks sources] {get_full_name $source}] ne "clk"} {
  stop "$top needs exactly one clock, on port clk"
}

# The one timing edge between two pins
proc single_edge {name from to} {
  set edge [get_timing_edges -from $from -to $to]
  if {[llength $edge] != 1} {
    stop "$name: no single timing edge from [get_full_name $from] to [get_full_name $to]"
  }
  return $edge
}

# Setup check
# The figures of the one setup check at a capture pin, in the script's time unit: its arrival, the
# setup time of the Liberty table and the capture edge. They come from the path end itself, because
# report_checks -format json prints only four digits.
proc setup_check {where capture_pin edge time_unit_s} {
  if {[catch {find_timing_paths -${edge}_to $capture_pin -path_delay max} ends]} {
    stop "$where: $ends"
  }
  if {[llength $ends] != 1} {
    stop "$where: no single timing path ends at [get_full_name $capture_pin]"
  }
  set end [lindex $ends 0]
  set transition [expr {$edge eq "rise" ? "^" : "v"}]
  if {![$end is_check] || [$end check_role] ne "setup" || [$end end_transition] ne $transition} {
    stop "$where: the path to [get_full_name $capture_pin] ends in no setup check of its $edge edge"
  }
  set setup_time [$end margin]
  set capture_edge [expr {[$end data_required_time] + $setup_time}]
  return [list [expr {[$end data_arrival_time] / $time_unit_s}] [expr {$setup_time / $time_unit_s}] \
            [expr {$capture_edge / $time_unit_s}] [expr {[$end slack] / $time_unit_s}]]
}

# Path pins
# The pins are found from the nets, so any flop and driver pin names serve.
if {[llength $path_names] == 0} {
  stop "no path names"
}
foreach name $path_names {
  set launch_net [get_nets -quiet q_$name]
  set wire_net [get_nets -quiet w_$name]
  if {$launch_net eq "" || $wire_net eq ""} {
    stop "$name: no net q_$name or w_$name in $top"
  }
  foreach instance [list l_$name d_$name c_$name] {
    set cell [get_cells -quiet $instance]
    if {$cell eq ""} {
      stop "$name: no instance $instance in $top"
    }
    # A black box has no Liberty cell and no arcs, so its path would not be timed at all.
    if {[get_property $cell liberty_cell] eq "NULL"} {
      stop "$name: instance $instance of [get_property $cell ref_name] has no cell in $lib_file"
    }
  }
  set launch_clock [instance_pin $clock_net l_$name]
  set launch_output [instance_pin $launch_net l_$name]
  set driver_input [instance_pin $launch_net d_$name]
  set driver_output [instance_pin $wire_net d_$name]
  set capture_pin [instance_pin $wire_net c_$name]
  foreach pin [list $launch_clock $launch_output $driver_input $driver_output $capture_pin] {
    if {[llength $pin] != 1} {
      stop "$name: no single pin of l_$name on clk and q_$name, of d_$name on q_$name and w_$name,\
            or of c_$name on w_$name"
    }
  }
  single_edge $name $launch_clock $launch_output
  set driver_arc [single_edge $name $driver_input $driver_output]
  set wire_edge [single_edge $name $driver_output $capture_pin]
  if {[get_property $driver_arc sense] ne "positive_unate"} {
    stop "$name: the arc of d_$name is not positive unate, so the capture pin would not follow the launch edge"
  }
  set path_pins($name) [list $launch_clock $launch_output $driver_arc $driver_output $wire_edge $capture_pin]
}

# Figures
# The launch flops are rising-edge triggered, so both launch edges start at the clock's rising edge.
# Each launch edge is captured one clock period later.
set period [get_property [lindex $clocks 0] period]
set figure_names {arrival launch_delay driver_stage q_slew d_slew driver_delay driver_slew net_delay
                  setup_slack setup_time capture_edge}
set calculator_entries {}
foreach calculator $calculators {
  captured set_delay_calculator [list set_delay_calculator $calculator]

  # Each calculator reads the detailed SPEF afresh after it is selected, because sta 3.1.0 keeps
  # the reduced models of a net for the next calculator, and dmp_ceff_two_pole reports no net delay
  # on the pi model that read_spef -reduce leaves.
  captured read_spef [list read_spef $spef_file]
  captured "$calculator timing" {sta::find_timing}

  set path_entries {}
  foreach name $path_names {
    lassign $path_pins($name) launch_clock launch_output driver_arc driver_output wire_edge capture_pin
    set edge_entries {}
    foreach edge {rise fall} {
      set where "$calculator $name $edge"

      # Arrivals are checked before they are subtracted, so two unset ones never give a zero.
      set clock_arrival [json_number "$where launch clock arrival" \
                           [get_property $launch_clock arrival_max_rise]]
      set q_arrival [json_number "$where launch output arrival" [get_property $launch_output arrival_max_$edge]]
      set d_arrival [json_number "$where capture pin arrival" [get_property $capture_pin arrival_max_$edge]]

      # The slack is the capture edge less the setup time less the arrival. For a flop that is
      # OpenSTA's own slack, so a difference means the check is of another kind.
      lassign [setup_check "$where setup check" $capture_pin $edge $time_unit_s] \
        check_arrival setup_time capture_edge check_slack
      set setup_slack [expr {$capture_edge - $setup_time - $d_arrival}]
      if {abs($check_arrival - $d_arrival) > 1e-6 || abs($setup_slack - $check_slack) > 1e-6} {
        stop "$where: the setup check has arrival $check_arrival and slack $check_slack, against the capture\
              pin's arrival $d_arrival and the slack $setup_slack formed from it"
      }
      if {abs($capture_edge - $period) > 1e-6} {
        stop "$where: the capture edge is at $capture_edge, not one clock period ($period) after the launch"
      }

      set figures [dict create \
        arrival $d_arrival \
        launch_delay [expr {$q_arrival - $clock_arrival}] \
        driver_stage [expr {$d_arrival - $q_arrival}] \
        q_slew [get_property $launch_output slew_max_$edge] \
        d_slew [get_property $capture_pin slew_max_$edge] \
        driver_delay [get_property $driver_arc delay_max_$edge] \
        driver_slew [get_property $driver_output slew_max_$edge] \
        net_delay [get_property $wire_edge delay_max_$edge] \
        setup_slack $setup_slack \
        setup_time $setup_time \
        capture_edge $capture_edge]
      set fields {}
      set values {}
      foreach figure $figure_names {
        set value [json_number "$where $figure" [dict get $figures $figure]]
        lappend fields "[json_string $figure]: $value"
        lappend values $figure [format %.5f $value]
      }
      lappend edge_entries "        [json_string $edge]: {[join $fields {, }]}"
      puts "time_paths: $calculator $name $edge $values"
    }
    lappend path_entries "      [json_string $name]: {\n[join $edge_entries ",\n"]\n      }"
  }
  lappend calculator_entries "    [json_string $calculator]: {\n[join $path_entries ",\n"]\n    }"
}

# Output
write_atomically $json_file \
  "{\n  \"time_unit_s\": $time_unit_s,\n  \"calculators\": {\n[join $calculator_entries ",\n"]\n  }\n}\n"
puts "time_paths: wrote [llength $path_names] paths under [llength $calculators] calculators to $json_file"
