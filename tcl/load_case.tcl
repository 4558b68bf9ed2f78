# Load a design and its reduced parasitics one way: spef, tcl or sdf.
# Set before sourcing: library, verilog, top, parasitics, way.
# The reduced SPEF files each pi under the rising edge only (OpenSTA's RSPF reader); the Tcl
# gives both edges their own pi and Elmore; the SDF gives the wire Elmore as INTERCONNECT.

# DESIGN
read_liberty $library
read_verilog $verilog
link_design -no_black_boxes $top

# PARASITICS
switch -- $way {
  spef { read_spef -pin_cap_included $parasitics }
  tcl { source $parasitics }
  sdf { read_sdf $parasitics }
  default { error "way must be spef, tcl or sdf, not $way" }
}
