# Magic DRC in drc(full) style on a flattened copy of a GDS top cell.
# The caller sets ::gds and ::top, then sources this file.
# Output, one record a line, fields separated by |, coordinates in um, in this order:
#   SIGNOFF|time|<stage>|<ms>   SIGNOFF|box|<rule text>|x1|y1|x2|y2   SIGNOFF|markers|<box records printed>
#   SIGNOFF|count|<magic's count>   SIGNOFF|done (last)
# The reader takes a verdict only from the whole report: the box records it read must number
# what `markers` says. Magic's count is not that number: it counts the tiles of Magic's error
# plane, the union of the boxes cut into maximal horizontal strips (overlapping boxes of one
# sliver give 4 boxes and a count of 2).
proc signoff_stage {name start} {
    puts "SIGNOFF|time|$name|[expr {[::tcl::clock::milliseconds] - $start}]"
    return [::tcl::clock::milliseconds]
}

set t [::tcl::clock::milliseconds]
gds read $::gds
load $::top
set t [signoff_stage read $t]

# drc listall would also count each subcell alone: check one flat cell instead.
select top cell
expand
flatten ${::top}_signoff_flat
load ${::top}_signoff_flat
set t [signoff_stage flatten $t]

select top cell
drc style drc(full)
drc check
drc catchup
set t [signoff_stage check $t]

set um [cif scale out]
set markers 0
foreach {why boxes} [drc listall why] {
    foreach b $boxes {
        incr markers
        lassign $b x1 y1 x2 y2
        puts "SIGNOFF|box|$why|[format %.4f [expr {$x1 * $um}]]|[format %.4f [expr {$y1 * $um}]]|[format %.4f [expr {$x2 * $um}]]|[format %.4f [expr {$y2 * $um}]]"
    }
}
puts "SIGNOFF|markers|$markers"
puts "SIGNOFF|count|[drc list count total]"
puts "SIGNOFF|done"
quit -noprompt
