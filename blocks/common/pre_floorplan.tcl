# Connect cell power pins to the block supplies BEFORE freezing the netlist: instances made
# dont_touch before global_connect are skipped by the PDN and LVS fails (toolchain.md).
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
# The block's structural netlist (written by its flow or committed, not synthesized) is the design: no resizing, buffering or removal of its cells and nets.
set_dont_touch [get_cells *]
# signal nets only: PDN must still add pins (bterms) to the supply nets
foreach net [[ord::get_db_block] getNets] {
  if { [$net getSigType] ni {POWER GROUND} } {
    set_dont_touch [get_nets [$net getName]]
  }
}
