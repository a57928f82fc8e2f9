# ==========================================================================================
# sta.tcl  routed timing of aw_seq at one corner
# ==========================================================================================
# OpenSTA, with AW_LIB AW_NETLIST AW_SPEF AW_SDC set; prints "setup", "hold", "gate_setup",
# "gate_hold" and "unconstrained" lines for flow.py

read_liberty $::env(AW_LIB)
read_verilog $::env(AW_NETLIST)
link_design aw_seq
read_sdc $::env(AW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(AW_SPEF)

# ---- the clock gate: the AND that drives clk_vin, its clock and its latch input ------------
proc driver {net} {
    foreach p [get_pins -quiet -of_objects $net] {
        if {[get_property $p direction] == "output"} { return $p }
    }
    return ""
}
proc is_buffer {cell} {
    return [regexp {__(buf|clkbuf|clkdlybuf|dlygate|dlymetal)} [get_property $cell ref_name]]
}
# follows a net back through buffers: "port NAME", "latch", or the driving cell's name
proc source_of {net} {
    while 1 {
        set p [driver $net]
        if {$p == ""} { return "port [get_full_name $net]" }
        set c [get_cells -of_objects $p]
        if {[is_buffer $c]} {
            set net [get_nets -of_objects [get_pins [get_full_name $c]/A]]
            continue
        }
        if {[regexp {__dlxtn} [get_property $c ref_name]]} { return "latch" }
        return [get_full_name $c]
    }
}
set gate ""
set net [get_nets clk_vin]
while 1 {
    set p [driver $net]
    if {$p == ""} { break }
    set c [get_cells -of_objects $p]
    if {[is_buffer $c]} {
        set net [get_nets -of_objects [get_pins [get_full_name $c]/A]]
        continue
    }
    if {[regexp {__and2_} [get_property $c ref_name]]} { set gate $c }
    break
}
if {$gate == ""} { puts "error: no AND gate drives clk_vin"; exit 1 }
set g [get_full_name $gate]
set clk_pin ""
set en_pin ""
foreach pin {A B} {
    set src [source_of [get_nets -of_objects [get_pins $g/$pin]]]
    if {$src == "port clk"} { set clk_pin [get_pins $g/$pin] }
    if {$src == "latch"}    { set en_pin  [get_pins $g/$pin] }
}
if {$clk_pin == "" || $en_pin == ""} { puts "error: clk_vin's AND is not fed by clk and the latch"; exit 1 }

# enable steady while clk is high at the gate: settled before the next rise, moved only
# after the fall (data checks, aligned to those edges by the multicycles)
set_data_check -rise_from $clk_pin -to $en_pin -setup 0.0
set_data_check -fall_from $clk_pin -to $en_pin -hold 0.0
set_multicycle_path -setup 1 -to $en_pin
set_multicycle_path -hold -1 -to $en_pin

# ---- figures, in ns ------------------------------------------------------------------------
# (with_output_to_variable sees no Tcl variables: the pin's name goes into the command text)
set en_name [get_full_name $en_pin]
sta::with_output_to_variable rep_max "report_checks -to \[get_pins {$en_name}\] -path_delay max -digits 4"
sta::with_output_to_variable rep_min "report_checks -to \[get_pins {$en_name}\] -path_delay min -digits 4"
foreach {name rep} [list gate_setup $rep_max gate_hold $rep_min] {
    if {[regexp {(-?[0-9.]+)\s+slack \((MET|VIOLATED)\)} $rep -> v]} {
        puts "$name $v"
    } else {
        puts "$name none"
    }
}
puts "setup [format %.4f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts "hold [format %.4f [expr {[sta::worst_slack_cmd min] * 1e9}]]"

# endpoints with no check, but clk_vin (a clock out to aw_ls)
sta::with_output_to_variable rep_open "check_setup -verbose -unconstrained_endpoints"
set open 0
foreach line [split $rep_open "\n"] {
    if {[regexp {^\s+(\S+)\s*$} $line -> ep] && $ep != "clk_vin"} {
        incr open
        puts "unconstrained: $ep"
    }
}
puts "unconstrained $open"
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
