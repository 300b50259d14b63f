# Abutted rows for the allcells block (flow.py --abut), run after tapcell (POST_TAPCELL_TCL).
# abut_place ROW0 ROW1 TAP: instances ROW0 left to right abutting in an R0 row near the core's
# middle, ROW1 likewise in the MX row right above it (sharing its rail), a TAP at both ends of
# each; the taps tapcell had put there are removed. All of them FIRM (DEF FIXED): placement keeps them.
proc abut_place { row0 row1 tap_name } {
  set block [ord::get_db_block]
  set tap [[ord::get_db] findMaster $tap_name]
  set rows [lsort -command { apply { { a b } {
    expr { [lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1] } } } } [$block getRows]]
  # An R0 row with an MX row right above it, nearest the middle.
  set mid [expr { [llength $rows] / 2 }]
  set below ""
  for { set k 0 } { $k < [llength $rows] - 1 && $below == "" } { incr k } {
    foreach i [list [expr { $mid - $k }] [expr { $mid + $k }]] {
      if { $i >= 0 && $i + 1 < [llength $rows] && $below == ""
           && [[lindex $rows $i] getOrient] == "R0" && [[lindex $rows [expr { $i + 1 }]] getOrient] == "MX" } {
        set below [lindex $rows $i]
        set above [lindex $rows [expr { $i + 1 }]]
      }
    }
  }
  if { $below == "" } {
    utl::error FLW 900 "abut_place: no R0 row with an MX row above it"
  }
  set site [[$below getSite] getWidth]
  set width [expr { 0 }]
  foreach row [list $row0 $row1] {
    set w [expr { 2 * [$tap getWidth] }]
    foreach name $row {
      set inst [$block findInst $name]
      if { $inst == "NULL" } {
        utl::error FLW 901 "abut_place: no instance $name"
      }
      incr w [[$inst getMaster] getWidth]
    }
    set width [expr { max($width, $w) }]
  }
  set bbox [$below getBBox]
  set x0 [expr { [$bbox xMin] + ([$bbox dx] - $width) / 2 / $site * $site }]
  set y0 [$bbox yMin]
  set y1 [[$above getBBox] yMin]
  set y_top [[$above getBBox] yMax]
  # Taps tapcell placed where the rows go.
  foreach inst [$block getInsts] {
    if { [[$inst getMaster] getName] != $tap_name } { continue }
    set b [$inst getBBox]
    if { [$b xMax] > $x0 && [$b xMin] < $x0 + $width && [$b yMax] > $y0 && [$b yMin] < $y_top } {
      odb::dbInst_destroy $inst
    }
  }
  set n 0
  foreach row [list $row0 $row1] y [list $y0 $y1] orient { R0 MX } {
    set x $x0
    set insts [list [odb::dbInst_create $block $tap ABUT_TAP_[incr n]]]
    foreach name $row { lappend insts [$block findInst $name] }
    lappend insts [odb::dbInst_create $block $tap ABUT_TAP_[incr n]]
    foreach inst $insts {
      $inst setOrient $orient
      $inst setLocation $x $y
      $inst setPlacementStatus FIRM
      incr x [[$inst getMaster] getWidth]
    }
  }
  puts "abut_place: [llength $row0] + [llength $row1] cells abutting at x [expr { $x0 / 1000.0 }] um, y [expr { $y0 / 1000.0 }] and [expr { $y1 / 1000.0 }] um"
}
