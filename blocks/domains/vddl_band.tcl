# The VDDL band of blocks/domains (ORFS hooks; flow.py writes the two calls).
#
# OpenROAD's detailed placer takes our double-height SITE gatelabs_dbl on the mixed rows
# (initialize_floorplan adds gatelabs_dbl rows beside the unithd ones) and places the cells
# among kit cells. Its fence check does not: a gatelabs_dbl cell placed inside a region
# (dbRegion + dbGroup) fails DPL-0008 "Region placement check failed" wherever it sits, a
# unithd cell does not (tried: INCLUSIVE and EXCLUSIVE, boxes exact and one row larger).
# So the cells whose VDDL pins share the strap are steered instead of fenced:
#   vddl_steer (PRE_DETAIL_PLACE): moves them from their global-placement spot to free slots
#     between the taps of the R0 gatelabs_dbl row nearest the core's middle, in their global
#     order (left to detailed_placement alone, it legalized two of them into other rows, the
#     nearest free spot for each); detailed_placement then legalizes every cell, the two
#     double-height isolation cells and the kit cells placed by it alone;
#   vddl_strap (POST_DETAIL_PLACE): checks they all landed with their VDDL met2 strips on one y,
#     fixes them (FIRM, so later legalization leaves them), and draws the VDDL strap: one met2
#     special wire over their strips from the die's left edge to the last of them, with the
#     block pin VDDL on met2 at that edge.
# And around pdngen (PRE_PDN / POST_PDN): dbl_rows_hide and dbl_rows_restore. pdngen lays its
# met1 followpins by row orientation, power on the top edge of an R0 row and the bottom edge of an
# MX row; the gatelabs_dbl rows that initialize_floorplan adds beside the unithd ones (alternating
# R0/MX like them) then put VPWR on rails that are VGND for the unithd rows (first run: VPWR rails
# at y 16.32 and 48.96 um, PSM found their VGND pins unconnected; with every double row R0, every
# rail became VPWR). The double rows carry no rail of their own (the double cell's VGND-VPWR-VGND
# are the unithd rails), so pdngen runs without them, and they come back for placement.

proc dbl_rows_hide { } {
  set block [ord::get_db_block]
  set ::dbl_rows {}
  foreach row [$block getRows] {
    set site [$row getSite]
    if { [$site getName] != "gatelabs_dbl" } { continue }
    lappend ::dbl_rows [list [$row getName] $site {*}[$row getOrigin] [$row getOrient] [$row getDirection] \
                          [$row getSiteCount] [$row getSpacing]]
    odb::dbRow_destroy $row
  }
  puts "dbl_rows_hide: [llength $::dbl_rows] gatelabs_dbl rows taken out for pdngen"
}

proc dbl_rows_restore { } {
  set block [ord::get_db_block]
  foreach r $::dbl_rows {
    odb::dbRow_create $block {*}$r
  }
  puts "dbl_rows_restore: [llength $::dbl_rows] gatelabs_dbl rows back"
}

proc vddl_band_row { block } {
  set rows {}
  foreach row [$block getRows] {
    if { [[$row getSite] getName] == "gatelabs_dbl" && [$row getOrient] == "R0" } {
      lappend rows $row
    }
  }
  if { $rows == {} } {
    utl::error FLW 910 "vddl_band: no R0 row of site gatelabs_dbl (the cells' LEFs define it)"
  }
  set core [$block getCoreArea]
  set mid [expr { ([$core yMin] + [$core yMax]) / 2 }]
  set best ""
  foreach row $rows {
    set d [expr { abs([lindex [$row getOrigin] 1] + [[$row getSite] getHeight] / 2 - $mid) }]
    if { $best == "" || $d < $bestd } {
      set best $row
      set bestd $d
    }
  }
  return $best
}

proc vddl_insts { block names } {
  set insts {}
  foreach name $names {
    set inst [$block findInst $name]
    if { $inst == "NULL" } {
      utl::error FLW 911 "vddl_band: no instance $name"
    }
    lappend insts $inst
  }
  return $insts
}

# Free x spans of `row` (a gatelabs_dbl row): its length minus every fixed instance (the kit's
# taps, staggered between its two unithd rows) that overlaps it.
proc vddl_free_spans { block row } {
  set rb [$row getBBox]
  set cuts {}
  foreach inst [$block getInsts] {
    if { ![$inst isFixed] } { continue }
    set b [$inst getBBox]
    if { [$b yMax] > [$rb yMin] && [$b yMin] < [$rb yMax] && [$b xMax] > [$rb xMin] && [$b xMin] < [$rb xMax] } {
      lappend cuts [list [$b xMin] [$b xMax]]
    }
  }
  set spans {}
  set x [$rb xMin]
  foreach cut [lsort -integer -index 0 $cuts] {
    lassign $cut c0 c1
    if { $c0 > $x } { lappend spans [list $x $c0] }
    set x [expr { max($x, $c1) }]
  }
  if { $x < [$rb xMax] } { lappend spans [list $x [$rb xMax]] }
  return $spans
}

# x of each cell (in `order`: {inst global_x} pairs) in the free spans, left to right: at its
# global x on the site grid (or right of the one before) when `keep_x`, else packed from the left.
# Returns {inst x} pairs, or "" if they do not fit.
proc vddl_slots { order spans x0 site keep_x } {
  set cursor $x0
  set slots {}
  foreach pair $order {
    lassign $pair inst gx
    set w [[$inst getMaster] getWidth]
    set want $cursor
    if { $keep_x } {
      set want [expr { max($cursor, $x0 + (($gx - $x0) / $site) * $site) }]
    }
    set placed ""
    foreach span $spans {
      lassign $span s0 s1
      set x [expr { max($want, $s0) }]
      if { $x + $w <= $s1 } {
        set placed $x
        break
      }
    }
    if { $placed == "" } { return "" }
    lappend slots [list $inst $placed]
    set cursor [expr { $placed + $w }]
  }
  return $slots
}

# The cells in global-placement order into the free spans (at their global x if they fit so,
# else packed from the left), R0, so every VDDL strip is on one y.
proc vddl_steer { names } {
  set block [ord::get_db_block]
  set row [vddl_band_row $block]
  lassign [$row getOrigin] x0 y
  set site [[$row getSite] getWidth]
  set spans [vddl_free_spans $block $row]
  set order [lsort -integer -index 1 [lmap inst [vddl_insts $block $names] { list $inst [lindex [$inst getLocation] 0] }]]
  set how "at their global x"
  set slots [vddl_slots $order $spans $x0 $site 1]
  if { $slots == "" } {
    set how "packed from the left"
    set slots [vddl_slots $order $spans $x0 $site 0]
  }
  if { $slots == "" } {
    utl::error FLW 916 "vddl_steer: [llength $names] cells do not fit the gatelabs_dbl row at y [expr { $y / 1000.0 }] um (free spans $spans)"
  }
  foreach slot $slots {
    lassign $slot inst x
    $inst setOrient R0
    $inst setLocation $x $y
  }
  puts "vddl_steer: [llength $names] cells put in the gatelabs_dbl row at y [expr { $y / 1000.0 }] um between its taps, $how"
}

# y range of the full-width VDDL met2 strip of a placed instance (its master's VDDL pin).
proc vddl_strip_y { inst } {
  set master [$inst getMaster]
  set mterm [$master findMTerm VDDL]
  if { $mterm == "NULL" } {
    utl::error FLW 912 "vddl_band: [$master getName] has no VDDL pin"
  }
  foreach mpin [$mterm getMPins] {
    foreach box [$mpin getGeometry] {
      if { [[$box getTechLayer] getName] == "met2" && [$box xMin] <= 0 && [$box xMax] >= [$master getWidth] } {
        set y [lindex [$inst getLocation] 1]
        if { [$inst getOrient] in {R0 MY} } {
          return [list [expr { $y + [$box yMin] }] [expr { $y + [$box yMax] }]]
        }
        # MX, R180: flipped about the cell's middle
        set h [$master getHeight]
        return [list [expr { $y + $h - [$box yMax] }] [expr { $y + $h - [$box yMin] }]]
      }
    }
  }
  utl::error FLW 913 "vddl_band: [$master getName] has no full-width VDDL strip on met2"
}

proc vddl_strap { names } {
  set block [ord::get_db_block]
  set insts [vddl_insts $block $names]
  set strip ""
  set x_end 0
  foreach inst $insts {
    set s [vddl_strip_y $inst]
    if { $strip == "" } {
      set strip $s
    } elseif { $s != $strip } {
      utl::error FLW 914 "vddl_strap: [$inst getName] has its VDDL strip at y $s, [lindex $names 0] at $strip: detailed placement moved it off the band"
    }
    set x_end [expr { max($x_end, [[$inst getBBox] xMax]) }]
    $inst setPlacementStatus FIRM
  }
  set net [$block findNet VDDL]
  if { $net == "NULL" } {
    utl::error FLW 915 "vddl_strap: no net VDDL (pre_floorplan.tcl connects it)"
  }
  $net setSpecial
  $net setSigType POWER
  set met2 [[[ord::get_db] getTech] findLayer met2]
  set die [$block getDieArea]
  lassign $strip y0 y1
  set wire [odb::dbSWire_create $net ROUTED]
  odb::dbSBox_create $wire $met2 [$die xMin] $y0 $x_end $y1 STRIPE
  set bterm [odb::dbBTerm_create $net VDDL]
  $bterm setIoType INOUT
  $bterm setSigType POWER
  $bterm setSpecial
  set bpin [odb::dbBPin_create $bterm]
  odb::dbBox_create $bpin $met2 [$die xMin] $y0 [expr { [$die xMin] + 1200 }] $y1
  $bpin setPlacementStatus FIRM
  puts "vddl_strap: VDDL met2 strap y [expr { $y0 / 1000.0 }]-[expr { $y1 / 1000.0 }] um, x [expr { [$die xMin] / 1000.0 }]-[expr { $x_end / 1000.0 }] um, over [llength $insts] cells; pin VDDL at the left edge"
}
