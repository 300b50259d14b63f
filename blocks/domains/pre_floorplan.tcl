# VDDL pins of our domain-crossing cells join their own supply net VDDL, never VDD; then the
# common connections (VPWR/VPB -> VDD, VGND/VNB -> VSS) and the dont_touch of the netlist.
add_global_connection -net {VDDL} -inst_pattern {.*} -pin_pattern {^VDDL$} -power
source [file join [file dirname [info script]] .. common pre_floorplan.tcl]
