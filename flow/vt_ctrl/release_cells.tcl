# global_connect skips cells marked dont_touch, so every kept cell is released while the grid connects
# its supply pins, and kept_cells.tcl marks them again after it
foreach inst [[ord::get_db_block] getInsts] {
  if {[$inst isDoNotTouch]} {
    $inst setDoNotTouch 0
  }
}
