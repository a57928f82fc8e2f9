# ==========================================================================================
# pwr_netlist.tcl  routed netlist with supplies, for LVS
# ==========================================================================================
# OpenROAD, with AW_ODB and AW_OUT set
read_db $::env(AW_ODB)
write_verilog -include_pwr_gnd $::env(AW_OUT)
