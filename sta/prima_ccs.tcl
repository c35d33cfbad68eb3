# Reading prima's debug lines: which driver edges it simulated from the CCS tables to the end.

# Prima simulations
# ccs_dcalc level 1 prints "<cell> ^|v" when a driver passes the CCS checks and one
# "pin <name> node <index>" line per pin of the simulated net; ccs_measure level 1
# prints "node <index> cross <volts> <time>" for each threshold crossing.
proc prima_simulations {debug_text} {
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
  return $simulations
}

# Simulation end
# Prima 3.1.0 stops at a time limit and then reports the crossings left over from the
# previous simulation, so a driver edge counts only when every pin of the net crosses
# all three thresholds (slew lower, delay, slew upper) in each of its simulations.
proc ccs_edges {simulations driver_pin} {
  set simulated {}
  set stale {}
  foreach simulation $simulations {
    if {$simulation eq "" || $driver_pin ni [dict values [dict get $simulation pins]]} {
      continue
    }
    set edge [dict get $simulation edge]
    lappend simulated $edge
    dict for {node pin} [dict get $simulation pins] {
      set crossed 0
      if {[dict exists $simulation crossings $node]} {
        set crossed [dict size [dict get $simulation crossings $node]]
      }
      if {$crossed < 3} {
        lappend stale $edge
      }
    }
  }
  set edges {}
  foreach edge {rise fall} {
    if {$edge in $simulated && $edge ni $stale} {
      lappend edges $edge
    }
  }
  return $edges
}
