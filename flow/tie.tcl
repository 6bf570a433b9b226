# the netlist keeps its constants literal, which detailed routing would take for supply nets
foreach variable {TIEHI_CELL_AND_PORT TIELO_CELL_AND_PORT} {
  insert_tiecells [join $::env($variable) /]
}
