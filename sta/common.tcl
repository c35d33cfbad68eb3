# Procedures shared by the timing scripts. The sourcing script sets script_name first, and every
# FAIL line starts with it.

proc stop {message} {
  puts "$::script_name: FAIL $message"
  exit 1
}

# Settings
# From the Tcl variable prefix_name set before sourcing, else from the environment variable
# PREFIX_NAME, because sta passes no arguments. Without either the default is taken, or the script stops.
proc setting {prefix name args} {
  global env
  set variable [string tolower ${prefix}_$name]
  upvar #0 $variable value
  if {[info exists value]} {
    return $value
  }
  if {[info exists env(${prefix}_$name)]} {
    return $env(${prefix}_$name)
  }
  if {[llength $args] == 1} {
    return [lindex $args 0]
  }
  stop "$variable or ${prefix}_$name is not set"
}

# Captured run
# Returns the report text of a command; a Tcl error, a warning or an error line ends the script.
proc captured {label command} {
  sta::redirect_string_begin
  set status [catch {uplevel #0 $command} result]
  set text [sta::redirect_string_end]
  if {$status} {
    stop "$label: $result"
  }
  foreach line [split $text "\n"] {
    if {[string match "Warning*" $line] || [string match "Error*" $line]} {
      stop "$label printed: $line"
    }
  }
  return $text
}

# Pins
# The pins of an instance on a net, found from the net, so any pin names serve.
proc instance_pin {net instance} {
  set found {}
  foreach pin [get_pins -quiet -of_objects $net] {
    if {[string match "$instance/*" [get_full_name $pin]]} {
      lappend found $pin
    }
  }
  return $found
}

# JSON
proc json_string {text} {
  return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}

# An unset figure reads as sta's infinity, 1e30 seconds, so anything past 1e20 units is refused.
proc json_number {label value} {
  if {![string is double -strict $value] || [catch {expr {abs($value) < 1e20}} finite] || !$finite} {
    stop "$label is not a finite number: $value"
  }
  return [format %.9g $value]
}

# Written beside the target and renamed, so a reader never sees half a file.
proc write_atomically {file text} {
  set partial $file.partial
  set out [open $partial w]
  puts -nonewline $out $text
  close $out
  file rename -force $partial $file
}
