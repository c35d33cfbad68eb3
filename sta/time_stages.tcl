# Times every wire stage of one netlist under each delay calculator and writes the figures as JSON.
# Stage NAME is driver d_NAME, fed from port in_NAME, on net w_NAME into receiver r_NAME. For each
# edge of the driver output the script takes the driver arc delay and slew, the wire delay, the
# receiver pin slew, the stage delay from the arrivals at the driver input and the receiver, and
# under prima whether its ccs_dcalc debug lines show a CCS simulation.
# Settings come from stage_* Tcl variables set before sourcing, else from STAGE_* environment
# variables, because sta passes no arguments.

set script_name time_stages
set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]
source [file join $here prima_ccs.tcl]

set lib_file [setting STAGE LIB]
set verilog_file [setting STAGE VERILOG]
set top [setting STAGE TOP]
set sdc_file [setting STAGE SDC]
set spef_file [setting STAGE SPEF]
set stage_names [setting STAGE NAMES]
set json_file [setting STAGE JSON]
set calculators [setting STAGE CALCULATORS {dmp_ceff_elmore dmp_ceff_two_pole arnoldi prima ccs_ceff}]

# Design
captured read_liberty [list read_liberty $lib_file]
captured read_verilog [list read_verilog $verilog_file]
captured link_design [list link_design $top]
captured read_sdc [list read_sdc $sdc_file]

# unit_scale is a float, so six digits give back the decade.
set time_unit_s [format %.6g [sta::unit_scale time]]

# Stage pins
# The pins are found from the nets, so any driver and receiver pin names serve.
if {[llength $stage_names] == 0} {
  stop "no stage names"
}
foreach name $stage_names {
  set input_net [get_nets -quiet in_$name]
  set wire_net [get_nets -quiet w_$name]
  if {$input_net eq "" || $wire_net eq ""} {
    stop "$name: no net in_$name or w_$name in $top"
  }
  set driver_input [instance_pin $input_net d_$name]
  set driver_output [instance_pin $wire_net d_$name]
  set receiver_pin [instance_pin $wire_net r_$name]
  if {[llength $driver_input] != 1 || [llength $driver_output] != 1 || [llength $receiver_pin] != 1} {
    stop "$name: no single pin of d_$name on in_$name and w_$name, or of r_$name on w_$name"
  }
  set driver_arc [get_timing_edges -from $driver_input -to $driver_output]
  set wire_edge [get_timing_edges -from $driver_output -to $receiver_pin]
  if {[llength $driver_arc] != 1 || [llength $wire_edge] != 1} {
    stop "$name: no single timing edge through d_$name and w_$name"
  }
  switch [get_property $driver_arc sense] {
    positive_unate {set input_edges {rise rise fall fall}}
    negative_unate {set input_edges {rise fall fall rise}}
    default {stop "$name: the arc of d_$name is not unate"}
  }
  set stage_pins($name) [list $driver_input $driver_arc $driver_output $wire_edge $receiver_pin $input_edges]
  set driver_pin_name($name) [get_full_name $driver_output]
}

# Figures
# One thread keeps the debug lines of each prima simulation together.
sta::set_thread_count 1
set calculator_entries {}
foreach calculator $calculators {
  captured set_delay_calculator [list set_delay_calculator $calculator]

  # Each calculator reads the detailed SPEF afresh after it is selected, because sta 3.1.0 keeps
  # the reduced models of a net for the next calculator. dmp_ceff_two_pole then makes its own
  # two-pole reduction. read_spef -reduce does not serve it, because that reduces to the pi Elmore
  # model on which dmp_ceff_two_pole reports a zero net delay.
  captured read_spef [list read_spef $spef_file]

  if {$calculator eq "prima"} {
    sta::set_debug ccs_dcalc 1
    sta::set_debug ccs_measure 1
    set debug_text [captured "prima delay calculation" {sta::find_delays}]
    sta::set_debug ccs_dcalc 0
    sta::set_debug ccs_measure 0
    set simulations [prima_simulations $debug_text]
  } else {
    captured "$calculator delay calculation" {sta::find_delays}
  }

  set stage_entries {}
  foreach name $stage_names {
    lassign $stage_pins($name) driver_input driver_arc driver_output wire_edge receiver_pin input_edges
    set simulated_edges {}
    if {$calculator eq "prima"} {
      set simulated_edges [ccs_edges $simulations $driver_pin_name($name)]
    }
    set edge_entries {}
    foreach edge {rise fall} {
      set where "$calculator $name $edge"
      set figures [list \
        driver_delay [get_property $driver_arc delay_max_$edge] \
        driver_slew [get_property $driver_output slew_max_$edge] \
        net_delay [get_property $wire_edge delay_max_$edge] \
        receiver_slew [get_property $receiver_pin slew_max_$edge]]
      set input_edge [dict get $input_edges $edge]
      set input_arrival [json_number "$where driver input arrival" \
                           [get_property $driver_input arrival_max_$input_edge]]
      set receiver_arrival [json_number "$where receiver arrival" \
                              [get_property $receiver_pin arrival_max_$edge]]
      lappend figures stage_delay [expr {$receiver_arrival - $input_arrival}]
      set fields {}
      foreach {figure value} $figures {
        lappend fields "[json_string $figure]: [json_number "$where $figure" $value]"
      }
      lappend fields "\"ccs\": [expr {$edge in $simulated_edges ? "true" : "false"}]"
      lappend edge_entries "        [json_string $edge]: {[join $fields {, }]}"
      puts [format "time_stages: %s %s %s driver_delay %.5f driver_slew %.5f net_delay %.5f receiver_slew %.5f\
                    stage_delay %.5f%s" $calculator $name $edge {*}[dict values $figures] \
              [expr {$calculator eq "prima" ? ($edge in $simulated_edges ? " ccs" : " table") : ""}]]
    }
    lappend stage_entries "      [json_string $name]: {\n[join $edge_entries ",\n"]\n      }"
  }
  lappend calculator_entries "    [json_string $calculator]: {\n[join $stage_entries ",\n"]\n    }"
}

# Output
write_atomically $json_file \
  "{\n  \"time_unit_s\": $time_unit_s,\n  \"calculators\": {\n[join $calculator_entries ",\n"]\n  }\n}\n"
puts "time_stages: wrote [llength $stage_names] stages under [llength $calculators] calculators to $json_file"
