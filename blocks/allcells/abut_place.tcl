# Abutted rows for the allcells block (flow.py --abut), run after tapcell (POST_TAPCELL_TCL).
# abut_place PAIRS TAP [GAP]: PAIRS is a list of {ROW0 ROW1}, one per group of cells. For each, the
# instances ROW0 left to right abutting in an R0 row, ROW1 likewise in the MX row right above it
# (sharing its rail), a TAP at both ends of each; the taps tapcell had put there are removed. The
# pairs go one above the other about the core's middle, GAP rows (2; as tapcell left them)
# between one pair and the next. All of them FIRM (DEF FIXED): placement keeps them.
proc abut_place { pairs tap_name { gap 2 } } {
  set block [ord::get_db_block]
  set tap [[ord::get_db] findMaster $tap_name]
  set rows [lsort -command { apply { { a b } {
    expr { [lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1] } } } } [$block getRows]]
  # R0 rows with an MX row right above, from about (rows - span) / 2 upwards, GAP rows apart.
  set n_pairs [llength $pairs]
  set span [expr { $n_pairs * (2 + $gap) - $gap }]
  set i [expr { max(0, ([llength $rows] - $span) / 2) }]
  set lower {}
  while { [llength $lower] < $n_pairs && $i + 1 < [llength $rows] } {
    if { [[lindex $rows $i] getOrient] == "R0" && [[lindex $rows [expr { $i + 1 }]] getOrient] == "MX" } {
      lappend lower $i
      incr i [expr { 2 + $gap }]
    } else {
      incr i
    }
  }
  if { [llength $lower] < $n_pairs } {
    utl::error FLW 900 "abut_place: [llength $rows] rows hold [llength $lower] of $n_pairs pairs of an R0 row with an MX row above it"
  }
  set n 0
  foreach pair $pairs i $lower {
    lassign $pair row0 row1
    set below [lindex $rows $i]
    set above [lindex $rows [expr { $i + 1 }]]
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
    if { $width > [$bbox dx] } {
      utl::error FLW 902 "abut_place: rows of [expr { $width / 1000.0 }] um do not fit the core's [expr { [$bbox dx] / 1000.0 }] um"
    }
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
}
