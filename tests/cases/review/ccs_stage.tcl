# ccs_stage driver arc and 1000 um wire under each delay calculator, for comparison with ccs_stage.sp

set here [file dirname [file normalize [info script]]]
if {![info exists env(CCS_LIB)]} {
  puts "ccs_stage: FAIL CCS_LIB is not set"
  exit 1
}
set failures 0

# Captured run
# Returns the report text of a command; a Tcl error ends the script, a warning fails it.
proc captured {label command {echo 1}} {
  global failures
  sta::redirect_string_begin
  set status [catch {uplevel #0 $command} result]
  set text [sta::redirect_string_end]
  if {$echo && $text ne ""} {
    puts -nonewline $text
  }
  if {$status} {
    puts "ccs_stage: FAIL $label: $result"
    exit 1
  }
  foreach line [split $text "\n"] {
    if {[string match "Warning*" $line]} {
      puts "ccs_stage: FAIL $label printed a warning: $line"
      incr failures
    }
  }
  return $text
}

# Design
captured read_liberty [list read_liberty $env(CCS_LIB)]
captured read_verilog [list read_verilog $here/../sta/ccs_stage.v]
captured link_design {link_design ccs_stage}
captured read_sdc [list read_sdc $here/../sta/ccs_stage.sdc]
captured read_spef [list read_spef $here/ccs_stage_1000um.spef]
set_cmd_units -time ps

set driver_arc [get_timing_edges -from driver/A -to driver/X]
set wire [get_timing_edges -from driver/X -to receiver/A]
if {[llength $driver_arc] != 1 || [llength $wire] != 1} {
  puts "ccs_stage: FAIL no single driver arc and wire edge"
  exit 1
}

# dmp_ceff_two_pole in sta 3.1.0 reduces the net to a pi model but reads pole and residue
# data, so its wire delay is 0 and its receiver slew is the driver slew.
foreach calculator {prima dmp_ceff_elmore dmp_ceff_two_pole arnoldi ccs_ceff} {
  set_delay_calculator $calculator
  if {$calculator eq "prima"} {
    # One thread keeps the debug lines of each simulation together.
    sta::set_thread_count 1
    sta::set_debug ccs_dcalc 1
    sta::set_debug ccs_measure 1
    set debug_text [captured "prima delay calculation" {sta::find_delays} 0]
    sta::set_debug ccs_dcalc 0
    sta::set_debug ccs_measure 0
  }
  foreach edge {rise fall} {
    set driver_delay [get_property $driver_arc delay_max_$edge]
    set net_delay [get_property $wire delay_max_$edge]
    set figures($calculator,$edge) $driver_delay
    puts [format "ccs_stage: %s %s driver_delay=%.3f driver_slew=%.3f net_delay=%.3f receiver_slew=%.3f" \
            $calculator $edge $driver_delay [get_property [get_pins driver/X] slew_max_$edge] \
            $net_delay [get_property [get_pins receiver/A] slew_max_$edge]]
  }
}

# CCS use by prima
# A simulation of the driver counts when driver/X and receiver/A each cross all three
# thresholds in it, because prima 3.1.0 stopped by its time limit reports the crossings
# of the previous simulation; equal delays to dmp_ceff_elmore, its fallback, also fail.
set simulations {}
set simulation {}
foreach line [split $debug_text "\n"] {
  if {[regexp {^ccs_dcalc: (\S+) ([\^v])$} $line -> cell symbol]} {
    lappend simulations $simulation
    set simulation [dict create cell $cell edge [expr {$symbol eq "^" ? "rise" : "fall"}] \
                      pins {} crossings {}]
  } elseif {$simulation eq ""} {
    continue
  } elseif {[regexp {^ccs_dcalc: pin (\S+) node (\d+)$} $line -> pin node]} {
    dict set simulation pins $node $pin
  } elseif {[regexp {^ccs_measure: node (\d+) cross (\S+) } $line -> node volts]} {
    dict set simulation crossings $node $volts 1
  }
}
lappend simulations $simulation
set ccs_edges {}
foreach simulation $simulations {
  if {$simulation eq ""} {
    continue
  }
  set crossed 0
  dict for {node pin} [dict get $simulation pins] {
    if {$pin in {driver/X receiver/A} && [dict exists $simulation crossings $node]
        && [dict size [dict get $simulation crossings $node]] == 3} {
      incr crossed
    }
  }
  if {[dict get $simulation cell] eq "sg13g2_buf_8" && $crossed == 2} {
    lappend ccs_edges [dict get $simulation edge]
  }
}
foreach edge {rise fall} {
  if {$edge ni $ccs_edges} {
    puts "ccs_stage: FAIL prima $edge did not finish a CCS simulation of driver/X"
    incr failures
  } elseif {abs($figures(prima,$edge) - $figures(dmp_ceff_elmore,$edge)) < 1e-3} {
    puts "ccs_stage: FAIL prima $edge equals the dmp_ceff_elmore fallback"
    incr failures
  } else {
    puts "ccs_stage: prima $edge ccs"
  }
}

if {$failures > 0} {
  exit 1
}
