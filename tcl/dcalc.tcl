# Delays of a case's arcs at each input slew, for `cerise prove sta`.
# Set before sourcing: library, verilog, top, parasitics, way (as load_case.tcl takes them); slews, the input
# transitions in ps; cell_arcs and wire_arcs, lists of {from to} pin pairs; driver_pins, the pins whose carried
# slew is printed. Each block opens with a line that starts with @, so that the bench reads it back.
# report_dcalc passes over wire edges (OpenSTA 3.1.0), so a wire arc's delay is read from report_edges.

source [file join [file dirname [info script]] load_case.tcl]
set_cmd_units -time ps -capacitance fF -digits 6

# ANNOTATION
puts "@annotation"
report_parasitic_annotation -report_unannotated

# ARCS PER SLEW
foreach slew $slews {
  set_input_transition $slew [get_ports in]
  # A property read before a timing update crashed OpenSTA 3.1.0.
  sta::find_timing -full_update
  puts "@slew $slew"
  foreach arc $cell_arcs {
    lassign $arc from to
    puts "@edges $from $to"
    report_edges -from $from -to $to -digits 6
    puts "@dcalc $from $to"
    report_dcalc -from $from -to $to -digits 6
  }
  foreach arc $wire_arcs {
    lassign $arc from to
    puts "@wire $from $to"
    report_edges -from $from -to $to -digits 6
  }
  foreach pin $driver_pins {
    set found [get_pins $pin]
    puts "@carried $pin [get_property $found slew_max_rise] [get_property $found slew_max_fall]"
  }
}
puts "@end"
