# Times one driver arc with prima and shows, edge by edge, that it simulated the CCS tables.
# OpenSTA 3.1.0 drops to its table calculator without a message when the net has no parasitic
# network or the slew or load lies outside the current grid, so the script reads the debug lines
# that prima prints only for the nets it simulates. Settings come from ccs_* Tcl variables set
# before sourcing, else from CCS_* environment variables, because sta passes no arguments.

proc ccs_setting {name default} {
  global env
  upvar #0 ccs_[string tolower $name] value
  if {[info exists value]} {
    return $value
  }
  if {[info exists env(CCS_$name)]} {
    return $env(CCS_$name)
  }
  return $default
}

set here [file dirname [file normalize [info script]]]
source [file join $here prima_ccs.tcl]
set lib_file [ccs_setting LIB $here/headtail_ccs_sample.lib]
set verilog_file [ccs_setting VERILOG $here/ccs_pair.v]
set top [ccs_setting TOP ccs_pair]
set sdc_file [ccs_setting SDC $here/ccs_pair.sdc]
set spef_file [ccs_setting SPEF $here/ccs_pair.spef]
set from_pin [ccs_setting FROM u1/A]
set to_pin [ccs_setting TO u1/X]

set failures 0

proc fail {message} {
  global failures
  puts "ccs_use: FAIL $message"
  incr failures
}

# Captured run
# Returns the report text of a command; a Tcl error ends the script, a warning fails it.
proc captured {label command {echo 1}} {
  sta::redirect_string_begin
  set status [catch {uplevel #0 $command} result]
  set text [sta::redirect_string_end]
  if {$echo && $text ne ""} {
    puts -nonewline $text
  }
  if {$status} {
    puts "ccs_use: FAIL $label: $result"
    exit 1
  }
  foreach line [split $text "\n"] {
    if {[string match "Warning*" $line]} {
      fail "$label printed a warning: $line"
    }
  }
  return $text
}

# Design
captured read_liberty [list read_liberty $lib_file]
captured read_verilog [list read_verilog $verilog_file]
captured link_design [list link_design $top]
captured read_sdc [list read_sdc $sdc_file]
if {$spef_file ne ""} {
  captured read_spef [list read_spef $spef_file]
}

set driver [get_full_name [get_pins $to_pin]]
set cell [get_property [get_cells -of_objects [get_pins $to_pin]] ref_name]
set arc_edge [get_timing_edges -from $from_pin -to $to_pin]
if {[llength $arc_edge] != 1} {
  puts "ccs_use: FAIL no single timing edge $from_pin -> $to_pin"
  exit 1
}

# Prima simulations of the driver
# ccs_dcalc level 1 prints "<cell> ^|v" when an arc passes the CCS checks and one
# "pin <name> node <index>" line per pin of the simulated net; ccs_measure level 1
# prints "node <index> cross <volts> <time>" for each threshold crossing.
set_delay_calculator prima
# One thread keeps the debug lines of each simulation together.
sta::set_thread_count 1
sta::set_debug ccs_dcalc 1
sta::set_debug ccs_measure 1
set debug_text [captured "prima delay calculation" {sta::find_delays} 0]
sta::set_debug ccs_dcalc 0
sta::set_debug ccs_measure 0

set ccs_edges [ccs_edges [prima_simulations $debug_text] $driver]

set time_unit [sta::unit_scale_abbrev_suffix time]
foreach edge {rise fall} {
  set prima_delay($edge) [get_property $arc_edge delay_max_$edge]
  set prima_slew($edge) [get_property [get_pins $to_pin] slew_max_$edge]
}

# Table fallback reference
# Prima falls back to dmp_ceff_elmore, so equal delays mean the CCS tables were not used.
set_delay_calculator dmp_ceff_elmore
foreach edge {rise fall} {
  set table_delay($edge) [get_property $arc_edge delay_max_$edge]
  set table_slew($edge) [get_property [get_pins $to_pin] slew_max_$edge]
}

foreach edge {rise fall} {
  set used [expr {$edge in $ccs_edges}]
  set same [expr {abs($prima_delay($edge) - $table_delay($edge)) < 1e-6}]
  set verdict [expr {$used && !$same ? "ccs" : "table"}]
  puts [format "ccs_use: %s %s -> %s prima %s delay %.5f %s slew %.5f %s (dmp_ceff_elmore %.5f %s slew %.5f %s)" \
          $edge $from_pin $to_pin $verdict \
          $prima_delay($edge) $time_unit $prima_slew($edge) $time_unit \
          $table_delay($edge) $time_unit $table_slew($edge) $time_unit]
  if {!$used} {
    fail "$edge: prima did not simulate $driver to the end (no parasitic network, slew or load outside the output_current grid, no output_current_$edge, or a simulation stopped before every pin of the net crossed its thresholds)"
  } elseif {$same} {
    fail "$edge: prima delay equals the table fallback"
  } elseif {$prima_slew($edge) < 0.2 * $table_slew($edge)
            || $prima_slew($edge) > 5.0 * $table_slew($edge)} {
    # Currents in the wrong unit still simulate but give slews far from the NLDM ones.
    fail "$edge: prima slew is far from the table slew [format %.5f $table_slew($edge)], check the current unit"
  }
}

if {$failures > 0} {
  exit 1
}
