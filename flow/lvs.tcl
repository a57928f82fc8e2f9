# ==========================================================================================
# lvs.tcl  netgen: extracted layout against the routed netlist
# ==========================================================================================
# netgen, with AW_LAYOUT AW_NETLIST AW_CELLS AW_SETUP AW_REPORT set
set lay [readnet spice $::env(AW_LAYOUT)]
set sch [readnet spice $::env(AW_CELLS)]
readnet verilog $::env(AW_NETLIST) $sch
lvs "$lay aw_seq" "$sch aw_seq" $::env(AW_SETUP) $::env(AW_REPORT) -json
