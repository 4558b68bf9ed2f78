# Load a design and its reduced parasitics one way: spef, tcl or sdf.
# Set before sourcing: library, verilog, top, parasitics, way; black_boxes 1 to link a cell that no
# library holds as a black box (OpenSTA then warns once for it).
# The reduced SPEF holds each pi for rising, max paths only (OpenSTA's RSPF reader); the Tcl gives
# every edge and side its own pi and Elmore. The SDF annotates the wire delays only: the cells then
# see their sinks' pin capacitance, so a timing run takes the Tcl as well.

# DESIGN
read_liberty $library
read_verilog $verilog
if {[info exists black_boxes] && $black_boxes} {
  link_design $top
} else {
  link_design -no_black_boxes $top
}

# PARASITICS
switch -- $way {
  spef { read_spef -pin_cap_included $parasitics }
  tcl { source $parasitics }
  sdf { read_sdf $parasitics }
  default { error "way must be spef, tcl or sdf, not $way" }
}
