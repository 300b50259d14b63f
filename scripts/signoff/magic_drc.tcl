# Magic DRC in drc(full) style on a flattened copy of a GDS top cell.
# The caller sets ::gds and ::top, then sources this file.
# Output, one record a line, fields separated by |, coordinates in um:
#   SIGNOFF|time|<stage>|<ms>   SIGNOFF|box|<rule text>|x1|y1|x2|y2   SIGNOFF|count|<magic's count>   SIGNOFF|done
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
foreach {why boxes} [drc listall why] {
    foreach b $boxes {
        lassign $b x1 y1 x2 y2
        puts "SIGNOFF|box|$why|[format %.4f [expr {$x1 * $um}]]|[format %.4f [expr {$y1 * $um}]]|[format %.4f [expr {$x2 * $um}]]|[format %.4f [expr {$y2 * $um}]]"
    }
}
puts "SIGNOFF|count|[drc list count total]"
puts "SIGNOFF|done"
quit -noprompt
