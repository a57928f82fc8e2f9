# ------------------------------------------------------------------------------------------
# aw_core.tcl: Magic layout of the drawn core aw_core
# ------------------------------------------------------------------------------------------
# kit generators: $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tcl (sky130::*_draw)
# plan and matching: doc/design.md, "Layout of aw_core"; run by layout/aw_core.py

set out [expr {[info exists env(AW_GDS)] ? $env(AW_GDS) : "build/layout/aw_core.gds"}]
set TOP aw_core
namespace path {::tcl::mathop ::tcl::mathfunc}

# ---------------------------------------------------------------- primitives
proc g {v} {expr {round($v * 200.0) / 200.0}}
proc um {v} {return "[g $v]um"}
proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
# vias centred at (x, y), with the metal enclosures of the kit's via procs
proc via1 {x y} {
    rect via1 [- $x 0.13] [- $y 0.13] [+ $x 0.13] [+ $y 0.13]
    rect m1 [- $x 0.18] [- $y 0.13] [+ $x 0.18] [+ $y 0.13]
    rect m2 [- $x 0.13] [- $y 0.18] [+ $x 0.13] [+ $y 0.18]
}
proc via2 {x y} {
    rect via2 [- $x 0.14] [- $y 0.14] [+ $x 0.14] [+ $y 0.14]
    rect m2 [- $x 0.14] [- $y 0.19] [+ $x 0.14] [+ $y 0.19]
    rect m3 [- $x 0.19] [- $y 0.165] [+ $x 0.19] [+ $y 0.165]
}
proc via3 {x y} {
    rect via3 [- $x 0.16] [- $y 0.16] [+ $x 0.16] [+ $y 0.16]
    rect m3 [- $x 0.21] [- $y 0.16] [+ $x 0.21] [+ $y 0.16]
    rect m4 [- $x 0.165] [- $y 0.165] [+ $x 0.165] [+ $y 0.165]
}

# ---------------------------------------------------------------- generated device cells
# One cell for each distinct device, drawn at its origin by the kit's generator.
proc devcell {cell gen params} {
    if {![info exists ::made($cell)]} {
        load $cell -silent
        sky130::${gen}_draw [dict merge [sky130::${gen}_defaults] $params]
        set ::made($cell) 1
    }
    load $::TOP -silent
}
proc place {inst cell x y orient} {
    load $::TOP -silent
    box values 0 0 0 0
    box position [um $x] [um $y]
    getcell $cell $orient child 0 0
    identify $inst
}
# local (device) to layout coordinates for an instance at (x0, y0)
proc xf {orient x0 y0 lx ly} {
    switch $orient {
        0   {list [+ $x0 $lx] [+ $y0 $ly]}
        v   {list [+ $x0 $lx] [- $y0 $ly]}
        h   {list [- $x0 $lx] [+ $y0 $ly]}
        180 {list [- $x0 $lx] [- $y0 $ly]}
        90  {list [+ $x0 $ly] [- $y0 $lx]}
        270 {list [- $x0 $ly] [+ $y0 $lx]}
    }
}

# ---------------------------------------------------------------- channels, stubs, spines
# chan NAME Y0 NETS: metal-3 tracks at Y0, Y0 + 0.8, ... one a net, in the order given
set PITCH 0.8
proc chan {name y0 nets} {
    set i 0
    foreach n $nets {
        set ::trk($name,$n) [+ $y0 [* $i $::PITCH]]
        set ::trkx($name,$n) {}
        incr i
    }
    set ::chans($name) $nets
    return [+ $y0 [* [- [llength $nets] 1] $::PITCH]]
}
# a terminal at (x, y) on metal 1 joins net's track in channel ch
proc stub {net x y ch} {
    if {$net eq "-"} return
    if {![info exists ::trk($ch,$net)]} {error "net $net has no track in channel $ch"}
    set ty $::trk($ch,$net)
    via1 $x $y
    rect m2 [- $x 0.13] $y [+ $x 0.13] $ty
    via2 $x $ty
    lappend ::trkx($ch,$net) $x
    lappend ::netch($net) $ch
}

# ---------------------------------------------------------------- MOS devices
# Generator geometry (sky130A.tcl, mos_device and mos_draw), for nf fingers of width w and
# length l, contacts top and bottom: diffusion i (0..nf) at x = (i - nf/2)(l + 0.29); gate
# contact of finger k at x = (k + 1/2 - nf/2)(l + 0.29), y = -(w/2 + gtp); guard ring on
# the centre lines x = +-(nf (l + 0.29) + 1.34)/2, y = +-(w + 2 gtp + 1.38)/2.
set GTP(p) 0.32
set GTP(n) 0.275
set GEN(p) sky130_fd_pr__pfet_g5v0d10v5
set GEN(n) sky130_fd_pr__nfet_g5v0d10v5
set SUBX(p) 0.475
set SUBX(n) 0.325
proc mosgeom {t w l nf} {
    set p [+ $l 0.29]
    set gx [+ [* $nf $p] 1.34]
    set gy [+ $w [* 2 $::GTP($t)] 1.38]
    list $p $gx $gy [+ [/ $gx 2.0] $::SUBX($t)] [+ [/ $gy 2.0] $::SUBX($t)]
}
# Row cursor: devices are placed left to right at centre line y; orient 0 (source/drain
# up, gates down) or v (mirrored); chsd takes source/drain and body, chg the gates.
proc rowbegin {x y orient chsd chg} {
    array set ::R [list x $x y $y o $orient sd $chsd g $chg boxes {}]
}
# one N-well over a row of PMOS on VIN (their bounding box): joins the devices' own wells
proc rowwell {} {
    set x1 1e9; set x2 -1e9; set y1 1e9; set y2 -1e9
    foreach b $::R(boxes) {
        lassign $b a c d e
        set x1 [min $x1 $a]; set x2 [max $x2 $d]; set y1 [min $y1 $c]; set y2 [max $y2 $e]
    }
    rect nwell $x1 $y1 $x2 $y2
}
# gap D: leave D um more before the next device of the row
proc gap {d} {set ::R(x) [+ $::R(x) $d]}
# mos INST TYPE W L NF SDNETS GATENETS BODY: one generated device of type p or n with nf
# fingers; SDNETS names the nf + 1 diffusions left to right ("-" for none), GATENETS the
# fingers' gates (one name for all)
proc mos {inst t w l nf sd gates body} {
    if {[llength $sd] != $nf + 1} {error "$inst: [llength $sd] diffusion nets for $nf fingers"}
    if {[llength $gates] == 1} {set gates [lrepeat $nf $gates]}
    lassign [mosgeom $t $w $l $nf] p gx gy hx hy
    set cell "aw_${t}_w${w}_l${l}_nf${nf}"
    set cell [string map {. p} $cell]
    devcell $cell $::GEN($t) [list w $w l $l nf $nf m 1 topc 1 botc 1 viagl 100]
    set x0 [+ $::R(x) $hx]
    set y0 $::R(y)
    set o $::R(o)
    place $inst $cell $x0 $y0 $o
    for {set i 0} {$i <= $nf} {incr i} {
        lassign [xf $o $x0 $y0 [* [- $i [/ $nf 2.0]] $p] 0] x y
        stub [lindex $sd $i] $x $y $::R(sd)
    }
    for {set k 0} {$k < $nf} {incr k} {
        lassign [xf $o $x0 $y0 [* [- [+ $k 0.5] [/ $nf 2.0]] $p] [- [+ [/ $w 2.0] $::GTP($t)]]] x y
        stub [lindex $gates $k] $x $y $::R(g)
    }
    lassign [xf $o $x0 $y0 [- [/ $gx 2.0]] [- [/ $gy 2.0] 0.4]] x y
    stub $body $x $y $::R(sd)
    set ::R(x) [+ $x0 $hx 1.0]
    lappend ::R(boxes) [list [- $x0 $hx] [- $y0 $hy] [+ $x0 $hx] [+ $y0 $hy]]
    set ::bbox($inst) [list [- $x0 $hx] [- $y0 $hy] [+ $x0 $hx] [+ $y0 $hy]]
    return $::bbox($inst)
}

# mosstack INST TYPE W L DRAINS SOURCES GATE BODY: m equal units (m = number of drain nets)
# stacked by the generator with shared gate contacts, turned by 90 degrees: the units stand
# side by side at pitch w + 2 gtp, drains up, sources and the common gate down.
proc mosstack {inst t w l drains sources gate body} {
    set m [llength $drains]
    set gtp $::GTP($t)
    set dy [+ $w [* 2 $gtp]]
    set lx [+ [/ $l 2.0] 0.145]
    set gx [+ $l 1.63]
    set gy [+ [* $m $dy] 1.38]
    set cell [string map {. p} "aw_${t}_w${w}_l${l}_m${m}"]
    devcell $cell $::GEN($t) [list w $w l $l nf 1 m $m topc 1 botc 1 poverlap 1 viagl 100]
    set hx [+ [/ $gy 2.0] $::SUBX($t)]
    set hy [+ [/ $gx 2.0] $::SUBX($t)]
    set x0 [+ $::R(x) $hx]
    set y0 $::R(y)
    place $inst $cell $x0 $y0 90
    for {set j 0} {$j < $m} {incr j} {
        set ly [* [- $j [/ [- $m 1] 2.0]] $dy]
        lassign [xf 90 $x0 $y0 [- $lx] $ly] x y
        stub [lindex $drains $j] $x $y $::R(sd)
        lassign [xf 90 $x0 $y0 $lx $ly] x y
        stub [lindex $sources $j] $x $y $::R(g)
    }
    for {set k 0} {$k <= $m} {incr k} {
        lassign [xf 90 $x0 $y0 0 [* [- $k [/ $m 2.0]] $dy]] x y
        stub $gate $x $y $::R(g)
    }
    lassign [xf 90 $x0 $y0 [- [/ $gx 2.0]] [- [/ $gy 2.0] 0.4]] x y
    stub $body $x $y $::R(sd)
    set ::R(x) [+ $x0 $hx 1.0]
    lappend ::R(boxes) [list [- $x0 $hx] [- $y0 $hy] [+ $x0 $hx] [+ $y0 $hy]]
    set ::bbox($inst) [list [- $x0 $hx] [- $y0 $hy] [+ $x0 $hx] [+ $y0 $hy]]
}

# ---------------------------------------------------------------- guard rings of our own
# A ring of tap on the centre lines of box (x1 y1 x2 y2): diffusion 0.29 wide, local
# interconnect 0.17 wide with contacts, and a metal-1 strap with mcon on the left side.
proc tapring {dtype ctype x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        rect $dtype [- $a 0.145] [- $b 0.145] [+ $c 0.145] [+ $d 0.145]
        rect li [- $a 0.085] [- $b 0.085] [+ $c 0.085] [+ $d 0.085]
        rect $ctype [+ $a 0.3] [- $b 0.085] [- $c 0.3] [+ $d 0.085]
    }
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect $dtype [- $a 0.145] [- $b 0.145] [+ $c 0.145] [+ $d 0.145]
        rect li [- $a 0.085] [- $b 0.085] [+ $c 0.085] [+ $d 0.085]
        rect $ctype [- $a 0.085] [+ $b 0.3] [+ $c 0.085] [- $d 0.3]
    }
    rect mcon [- $x1 0.085] [+ $y1 0.3] [+ $x1 0.085] [- $y2 0.3]
    rect m1 [- $x1 0.115] [+ $y1 0.24] [+ $x1 0.115] [- $y2 0.24]
}
# substrate (p+) guard ring, tied to net (GND) through channel ch above (dir 1) or below (-1)
proc pring {net ch dir x1 y1 x2 y2} {
    tapring mvpsd mvpsc $x1 $y1 $x2 $y2
    stub $net $x1 [expr {$dir > 0 ? $y2 - 0.5 : $y1 + 0.5}] $ch
}
# N-well guard ring: a well band 2 um wide with an n+ tap ring on its centre line
proc nring {net ch dir x1 y1 x2 y2} {
    set b 1.0
    rect nwell [- $x1 $b] [- $y1 $b] [+ $x2 $b] [+ $y1 $b]
    rect nwell [- $x1 $b] [- $y2 $b] [+ $x2 $b] [+ $y2 $b]
    rect nwell [- $x1 $b] [- $y1 $b] [+ $x1 $b] [+ $y2 $b]
    rect nwell [- $x2 $b] [- $y1 $b] [+ $x2 $b] [+ $y2 $b]
    tapring mvnsd mvnsc $x1 $y1 $x2 $y2
    stub $net $x1 [expr {$dir > 0 ? $y2 - 0.5 : $y1 + 0.5}] $ch
}

# ---------------------------------------------------------------- resistors
# res_high_po_0p35 array of nx equal units (generator, psub guard ring): unit k at
# x = (k - (nx-1)/2) 0.83; its ends' contacts at y = +-((l - 0.16)/2 + 1.985); the ring's
# centre lines at x = +-((nx-1) 0.83 + 1.48)/2, y = +-(l + 5.29)/2.
proc resarr {inst l nx ends chtop chbot body x0 y0} {
    set cell [string map {. p} "aw_rhp_l${l}_nx${nx}"]
    devcell $cell sky130_fd_pr__res_high_po_0p35 [list l $l w 0.35 nx $nx viagl 100]
    place $inst $cell $x0 $y0 0
    set ye [+ [/ [- $l 0.16] 2.0] 1.985]
    for {set k 0} {$k < $nx} {incr k} {
        set x [+ $x0 [* [- $k [/ [- $nx 1] 2.0]] 0.83]]
        lassign [lindex $ends $k] top bot
        stub $top $x [+ $y0 $ye -0.5] $chtop
        stub $bot $x [- $y0 $ye -0.5] $chbot
    }
    set gx [+ [* [- $nx 1] 0.83] 1.48]
    set gy [+ $l 5.29]
    stub $body [- $x0 [/ $gx 2.0]] [+ $y0 [/ $gy 2.0] -0.5] $chtop
    set hx [+ [/ $gx 2.0] 0.265]
    set hy [+ [/ $gy 2.0] 0.265]
    set ::bbox($inst) [list [- $x0 $hx] [- $y0 $hy] [+ $x0 $hx] [+ $y0 $hy]]
}

# ---------------------------------------------------------------- MIM capacitors
# cap_mim_m3_1 array of nx by ny units w x w (generator; plates joined in each column): unit
# pitch (w + 3.06, w + 1.6); each column's top plate leaves upward on metal 4 to a bus above
# the array, its bottom plate (the metal-4 strip of its contact, w/2 + 1.4 right of the unit's
# centre) downward to a bus below. Buses end on the spines (via3 and via2). The top-plate
# contact covers the middle 20 % of each unit (ccov 20), not all of it: Magic counts metal 4
# over the bottom plate as 84 aF/um2 of wiring even where the MIM's own top plate lies between
# them, which with full cover adds 4.5 % to every MIM in the extracted netlist (1.1 % now).
proc mimarr {inst w nx ny x0 y0 topnet botnet} {
    set cell "aw_mim_w${w}_nx${nx}_ny${ny}"
    devcell $cell sky130_fd_pr__cap_mim_m3_1 [list w $w l $w nx $nx ny $ny bconnect 1 tconnect 1 ccov 20]
    place $inst $cell $x0 $y0 0
    set dx [+ $w 3.06]
    set dy [+ $w 1.6]
    set fw [+ $w 1.86]
    set fh [+ $w 0.4]
    set corex [+ [* [- $nx 1] $dx] $fw]
    set corey [+ [* [- $ny 1] $dy] $fh]
    set xc0 [- $x0 [/ [+ [- $corex $fw] 1.46] 2.0]]
    set yb [- $y0 [/ $corey 2.0]]
    set yt [+ $y0 [/ $corey 2.0]]
    set ytop [+ $y0 [/ [- $corey $fh] 2.0]]
    set ybot [- $y0 [/ [- $corey $fh] 2.0]]
    set tb [+ $yt 2.0]
    set bb [- $yb 2.0]
    for {set i 0} {$i < $nx} {incr i} {
        set xc [+ $xc0 [* $i $dx]]
        rect m4 [- $xc 0.3] [+ $ytop [/ $w 2.0] -1.0] [+ $xc 0.3] $tb
        set xb [+ $xc [/ $w 2.0] 1.4]
        rect m4 [- $xb 0.24] [- $ybot [/ $w 2.0] -1.0] [+ $xb 0.24] $bb
    }
    set xr [+ $xc0 [* [- $nx 1] $dx] [/ $w 2.0] 1.64]
    lappend ::mimbus [list $topnet $tb $xr] [list $botnet $bb $xr]
    set ::bbox($inst) [list [- $x0 [/ $corex 2.0]] [- $bb 0.5] [+ $x0 [/ $corex 2.0]] [+ $tb 0.5]]
}

# ================================================================ the drawn core
load $TOP -silent
set HN [lindex [mosgeom n 5.75 3 10] 4]

# ---- error amplifier, NMOS row 2: clamps, SWENB inverter, preset switches, anti-windup
set y 0.0
set yt [chan eaN2g $y {BENB SWEN BEN ea_swenb ea_vg}]
set ymax 0.0
foreach {t w l} {n 8 1  n 4 1  n 2 0.5} {set ymax [max $ymax [lindex [mosgeom $t $w $l 1] 4]]}
set yc [+ $yt 0.8 $ymax]
rowbegin 0.0 $yc 0 eaN2 eaN2g
set yt [chan eaN2 [+ $yc $ymax 0.8] {GND ea_vbn ea_vcn ea_vg VC ea_swenb VALLEY VP VIN}]
mos XEA_MNC1 n 1 0.5 1 {ea_vbn GND} BENB GND
mos XEA_MNC2 n 1 0.5 1 {ea_vcn GND} BENB GND
mos XEA_MNC3 n 1 0.5 1 {ea_vg GND} BENB GND
mos XEA_MNC4 n 1 0.5 1 {VC GND} BENB GND
mos XEA_MNI  n 0.5 0.5 1 {ea_swenb GND} SWEN GND
mos XEA_MNS  n 2 0.5 2 {VC - VP} {BEN ea_swenb} GND
mos XEA_MNR  n 4 1 1 {ea_vg VALLEY} ea_vg GND
mos XEA_MNCL n 8 1 1 {VIN VC} ea_vg GND

# ---- error amplifier, NMOS row 1: sinks XMN1/XMN2 (ABBA, end dummies), bias diodes, cascodes
set yt [chan eaN1g [+ $yt 0.8] {GND ea_vbn ea_vcn}]
set yc [+ $yt 0.8 $HN]
rowbegin 0.0 $yc 0 eaN1 eaN1g
set yt [chan eaN1 [+ $yc $HN 0.8] {GND ea_f1 ea_f2 ea_vbn ea_vcp ea_vcn ea_d1 VC}]
mos XEA_MNBN n 2.4 3 1 {ea_vbn GND} ea_vbn GND
mos XEA_MNBP n 2.4 3 1 {ea_vcp GND} ea_vbn GND
mos XEA_MNBC n 0.5 3 1 {ea_vcn GND} ea_vcn GND
mos XEA_MN3  n 5 1 2 {ea_d1 ea_f1 ea_d1} ea_vcn GND
# XMN1 (f1) and XMN2 (f2): fingers 1 1 2 2 2 2 1 1 of 5.75 um, dummies on GND at both ends
mos XEA_MN12 n 5.75 3 10 {GND GND ea_f1 GND ea_f2 GND ea_f2 GND ea_f1 GND GND} \
    {GND ea_vbn ea_vbn ea_vbn ea_vbn ea_vbn ea_vbn ea_vbn ea_vbn GND} GND
mos XEA_MN4  n 5 1 2 {VC ea_f2 VC} ea_vcn GND

# ---- error amplifier input pair: XMPR (VREF), XMPS (SS), XMPF (FB), w = 200 l = 1 each, as
# 24 fingers of 25 um in pairs sharing a drain, R S F R S F F S R F S R (each device's
# centroid at the centre), a dummy on tail at both ends; own N-well on tail (generator's n+
# ring), then a p+ substrate ring (GND) and an N-well ring (VIN) around it.
set PW 25
lassign [mosgeom p $PW 1 26] - - - phx phy
set yt [chan eaPg [+ $yt 0.8] {VREF FB SS ea_tail}]
set yc [+ $yt 0.8 $phy 5.5]
set sd {ea_tail ea_tail}
set gl {ea_tail}
foreach d {R S F R S F F S R F S R} {
    lappend sd [expr {$d eq "F" ? "ea_f2" : "ea_f1"}] ea_tail
    set gn [dict get {R VREF S SS F FB} $d]
    lappend gl $gn $gn
}
lappend sd ea_tail
lappend gl ea_tail
rowbegin 5.5 $yc 0 eaP eaPg
set yt [chan eaP [+ $yc $phy 5.5 0.8] {ea_tail ea_f1 ea_f2 GND VIN}]
lassign [mos XEA_MPIN p $PW 1 26 $sd $gl ea_tail] bx1 by1 bx2 by2
pring GND eaP 1 [- $bx1 1.2] [- $by1 1.2] [+ $bx2 1.2] [+ $by2 1.2]
nring VIN eaP 1 [- $bx1 4.2] [- $by1 4.2] [+ $bx2 4.2] [+ $by2 4.2]
set ::bbox(eaPisland) [list [- $bx1 5.2] [- $by1 5.2] [+ $bx2 5.2] [+ $by2 5.2]]

# ---- error amplifier, PMOS row 2: mirror XMP5/XMP6 (ABBA, end dummies) between its cascodes
set yt [chan eaP2g [+ $yt 0.8] {VIN ea_d1 ea_vcp}]
set HP2 [lindex [mosgeom p 5 1 2] 4]
set yc [+ $yt 0.8 $HP2]
rowbegin 0.0 $yc 0 eaP2 eaP2g
set yt [chan eaP2 [+ $yc $HP2 0.8] {VIN ea_p5 ea_p6 ea_d1 VC}]
mos XEA_MP7 p 5 1 2 {ea_d1 ea_p5 ea_d1} ea_vcp VIN
# XMP5 (p5) and XMP6 (p6): fingers 5 5 6 6 6 6 5 5 of 2.5 um, dummies on VIN at both ends
mos XEA_MP56 p 2.5 4 10 {VIN VIN ea_p5 VIN ea_p6 VIN ea_p6 VIN ea_p5 VIN VIN} \
    {VIN ea_d1 ea_d1 ea_d1 ea_d1 ea_d1 ea_d1 ea_d1 ea_d1 VIN} VIN
mos XEA_MP8 p 5 1 2 {VC ea_p6 VC} ea_vcp VIN
rowwell

# ---- error amplifier, PMOS row 1: bias mirror from IB_EA, clamps, SWENB inverter, preset
# switches
set yt [chan eaP1g [+ $yt 0.8] {IB_EA ea_vcp BEN SWEN BENB}]
set HP1 [lindex [mosgeom p 10 2 1] 4]
set yc [+ $yt 0.8 $HP1]
rowbegin 0.0 $yc 0 eaP1 eaP1g
set yt [chan eaP1 [+ $yc $HP1 0.8] {VIN IB_EA ea_tail ea_vbn ea_vcn ea_vg ea_vcp ea_d1 ea_swenb VC VP}]
mos XEA_MPB  p 10 2 1 {IB_EA VIN} IB_EA VIN
mos XEA_MPT  p 10 2 3 {ea_tail VIN ea_tail VIN} IB_EA VIN
mos XEA_MPBN p 1.5 2 1 {ea_vbn VIN} IB_EA VIN
mos XEA_MPBC p 1.5 2 1 {ea_vcn VIN} IB_EA VIN
mos XEA_MPBR p 1 4 1 {ea_vg VIN} IB_EA VIN
mos XEA_MPBP p 0.9 2 1 {ea_vcp VIN} ea_vcp VIN
mos XEA_MPC1 p 1 0.5 1 {IB_EA VIN} BEN VIN
mos XEA_MPC2 p 1 0.5 1 {ea_vcp VIN} BEN VIN
mos XEA_MPC3 p 1 0.5 1 {ea_d1 VIN} BEN VIN
mos XEA_MPI  p 1 0.5 1 {ea_swenb VIN} SWEN VIN
mos XEA_MPSW p 4 0.5 2 {VC - VP} {BENB SWEN} VIN
rowwell

# ---- the resistor band: the divider and network resistors of aw_comp and the soft-start's
# resistors at the left, the soft-start's transistors (aw_ss) beside them, between a channel
# below (rB) and one above (rT) that the resistor ends share.
#
# aw_comp: one array of 17 equal res_high_po_0p35 units of l = 79.4 um: dummy, R1 R2 R1 Rb R2
# R1 R2 Rb R2 R1 R2 Rb R1 R2 R1, dummy. R1 (6 units), Rb (3: 4, 8, 12) and R2 (6) are each
# symmetric about the centre unit 8, so the divider ratio sees no first-order gradient.
# Units join in series top to top and bottom to bottom. R3 (l = 5.05) is one unit beside.
# aw_ss: one array of 23 units of l = 100 um: dummy, then the gain-setting divider of A1
# (XRT1 and XRB1..4 are 400 um each, drawn as 4 and 16 series units of 100 um: T at 3, 8, 14,
# 19, symmetric about the centre, B elsewhere), the nulling resistor XRZA (one unit, centre),
# dummy.
set RL 79.4
set SL 100
set RH [+ [/ [+ $RL 5.29] 2.0] 0.265]
set SH [+ [/ [+ $SL 5.29] 2.0] 0.265]
set yt [chan rB [+ $yt 0.8] {FB GND VOUT r1b r1d rbb r2a r2c r2e ss_t1 ss_t3 ss_b1 ss_b3 ss_b5 ss_b7 ss_b9 ss_b11 ss_b13 ss_b15 ss_cza}]
set yband [+ $yt 0.8]
set yres [+ $yband $SH]
set RX [+ [/ [+ [* 16 0.83] 1.48] 2.0] 0.265]
set R3X [+ [* 2 $RX] 1.0 1.005]
set SX [+ [/ [+ [* 22 0.83] 1.48] 2.0] 0.265]
set SSX [+ [* 2 $RX] 2.0 2.01 1.0 $SX]
set xss [+ $SSX $SX 2.0]

# soft-start transistors, rows bottom to top inside the band (S1 NMOS, S2 the two mirrors,
# S3 the two input pairs, S4 the PMOS units and clamps)
set HS1 [lindex [mosgeom n 8 2 1] 4]
set yt [chan s1g [+ $yband 0.0] {SWENB BENB ss_y ss_x1 ss_x2}]
set yc [+ $yt 0.8 $HS1]
rowbegin $xss $yc 0 s1 s1g
set yt [chan s1 [+ $yc $HS1 0.8] {GND SS ss_x2 ss_xa2 ss_xa1 ss_x1 SSDONE ss_vth ss_y}]
mos XSS_MND  n 2 0.5 1 {SS GND} BENB GND
mos XSS_MNC1 n 1 0.5 1 {ss_x2 GND} SWENB GND
mos XSS_MNC2 n 1 0.5 1 {ss_xa2 GND} BENB GND
mos XSS_MNC3 n 1 0.5 1 {ss_xa1 GND} BENB GND
mos XSS_MNC4 n 1 0.5 1 {ss_x1 GND} BENB GND
mos XSS_MNI  n 0.5 0.5 1 {SSDONE GND} ss_y GND
mos XSS_MA5  n 8 2 1 {ss_vth GND} ss_x1 GND
mos XSS_MB5  n 2 2 1 {ss_y GND} ss_x2 GND

# S2: the mirrors XMA3/XMA4 and XMB3/XMB4 (w 8 l 20), each pair side by side on a shared source
set HS2 [lindex [mosgeom n 8 20 2] 4]
set yt [chan s2g [+ $yt 0.8] {ss_xa1 ss_xa2}]
set yc [+ $yt 0.8 5.2 $HS2]
rowbegin $xss $yc 0 s2 s2g
set yt [chan s2 [+ $yc $HS2 0.8] {GND ss_xa1 ss_x1 ss_xa2 ss_x2}]
mos XSS_MA34 n 8 20 2 {ss_xa1 GND ss_x1} ss_xa1 GND
gap 5.5
lassign [mos XSS_MB34 n 8 20 2 {ss_xa2 GND ss_x2} ss_xa2 GND] cx1 cy1 cx2 cy2

# S3: the input pairs of A1 (XMA1 - input on fbt, XMA2 + input on VREF) and A2 (XMB1 on SS,
# XMB2 on VTH), w 32 l 8 each as two fingers of 16 um, ABBA on a shared source, each pair in its
# own N-well on its tail; A2 with its mirror inside a p+ ring (GND) and an N-well ring (VIN)
set HS3 [lindex [mosgeom p 16 8 4] 4]
lassign [mosgeom p 16 8 4] - - - PX3
set yt [chan s3g [+ $yt 0.8] {ss_fbt VREF SS ss_vth}]
set yc [+ $yt 0.8 $HS3]
rowbegin [+ $xss [- [lindex [mosgeom n 8 20 2] 3] $PX3]] $yc 0 s3 s3g
set yt [chan s3 [+ $yc $HS3 0.8 5.2] {ss_ta ss_tb ss_xa1 ss_x1 ss_xa2 ss_x2 GND VIN}]
mos XSS_MA12 p 16 8 4 {ss_xa1 ss_ta ss_x1 ss_ta ss_xa1} {ss_fbt VREF VREF ss_fbt} ss_ta
set ::R(x) [+ $cx1 [- [lindex [mosgeom n 8 20 2] 3] $PX3]]
lassign [mos XSS_MB12 p 16 8 4 {ss_xa2 ss_tb ss_x2 ss_tb ss_xa2} {SS ss_vth ss_vth SS} ss_tb] px1 py1 px2 py2
set rx1 [min $cx1 $px1]; set rx2 [max $cx2 $px2]
pring GND s3 1 [- $rx1 1.2] [- $cy1 1.2] [+ $rx2 1.2] [+ $py2 1.2]
nring VIN s3 1 [- $rx1 4.2] [- $cy1 4.2] [+ $rx2 4.2] [+ $py2 4.2]
set ::bbox(ssA2island) [list [- $rx1 5.2] [- $cy1 5.2] [+ $rx2 5.2] [+ $py2 5.2]]

# S4: the long-L PMOS units from IB_SS (w 2 l 16, 0.25 uA each), one generated stack of 21:
# dummy, then D L D O D TA D Y D O D L D TB D O D L D (D the diode XMPD, O the charge current
# XMPO, L the A1 output XMPLA on VTH, TA and TB the tails, Y the A2 gain-stage load), dummy;
# and the clamps and the output inverter's PMOS
set yt [chan s4g [+ $yt 0.8] {VIN IB_SS BEN SWEN ss_y}]
set SUW 2
set SUL 16
set HS4 [+ [/ [+ $SUL 1.63] 2.0] 0.475]
set yc [+ $yt 0.8 $HS4]
rowbegin $xss $yc 0 s4 s4g
set yt [chan s4 [+ $yc $HS4 0.8] {VIN IB_SS SS ss_ta ss_vth ss_tb ss_y SSDONE}]
set DR {IB_SS}
foreach u {D L D O D TA D Y D O D L D TB D O D L D} {
    lappend DR [dict get {D IB_SS O SS L ss_vth TA ss_ta TB ss_tb Y ss_y} $u]
}
lappend DR IB_SS
set SR [concat IB_SS [lrepeat 19 VIN] IB_SS]
mosstack XSS_MPU p $SUW $SUL $DR $SR IB_SS VIN
mos XSS_MPC1 p 1 0.5 1 {IB_SS VIN} BEN VIN
mos XSS_MPC2 p 1 0.5 1 {ss_y VIN} SWEN VIN
mos XSS_MPI  p 1 0.5 1 {SSDONE VIN} ss_y VIN
rowwell
set yss_top [+ $yt 0.8]

# the band's top channel, then the resistor arrays
set ytop_band [max $yss_top [+ $yband [* 2 $SH] 0.8]]
set yt [chan rT $ytop_band {FB GND N1 n3 r1a r1c r1e rba r2b r2d ss_vth ss_fbt ss_t2 ss_b2 ss_b4 ss_b6 ss_b8 ss_b10 ss_b12 ss_b14}]
set RARR {{GND GND} {r1a VOUT} {FB r2a} {r1a r1b} {rba FB} {r2b r2a} {r1c r1b} {r2b r2c}
          {rba rbb} {r2d r2c} {r1c r1d} {r2d r2e} {GND rbb} {r1e r1d} {N1 r2e} {r1e FB} {GND GND}}
resarr XCOMP_R $RL 17 $RARR rT rB GND $RX $yres
resarr XCOMP_R3 5.05 1 {{n3 FB}} rT rB GND $R3X $yres
# the soft-start divider chain: VTH, T3 T8 T14 T19, fbt, B21 B20 B18 ... B2 B1, GND
set SARR {{GND GND} {GND ss_b15} {ss_b14 ss_b15} {ss_vth ss_t1} {ss_b14 ss_b13} {ss_b12 ss_b13}
          {ss_b12 ss_b11} {ss_b10 ss_b11} {ss_t2 ss_t1} {ss_b10 ss_b9} {ss_b8 ss_b9} {ss_vth ss_cza}
          {ss_b8 ss_b7} {ss_b6 ss_b7} {ss_t2 ss_t3} {ss_b6 ss_b5} {ss_b4 ss_b5} {ss_b4 ss_b3}
          {ss_b2 ss_b3} {ss_fbt ss_t3} {ss_b2 ss_b1} {ss_fbt ss_b1} {GND GND}}
resarr XSS_R $SL 23 $SARR rT rB GND $SSX $yres

# ================================================================ spines, MIM block, ports
set PORTS {VOUT VREF VC SS SSDONE VALLEY VP FB N1 IB_EA IB_SS BEN BENB SWEN SWENB VIN GND}
set MIMNETS {SS VC N1 VOUT n3 ss_x1 ss_cza}
# FB, the high-impedance node, has its spine between those of GND and VREF
set QUIET {GND FB VREF}
# right edge of the rows
set xr 0.0
foreach n [array names ::bbox] {set xr [max $xr [lindex $::bbox($n) 2]]}
# nets on spines: ports, MIM nets, and every net in more than one channel
set spn {}
foreach n [lsort [array names ::netch]] {
    if {[llength [lsort -unique $::netch($n)]] > 1 && [lsearch [concat $MIMNETS $QUIET $PORTS] $n] < 0} {
        lappend spn $n
    }
}
foreach n $PORTS {if {[lsearch [concat $MIMNETS $QUIET] $n] < 0} {lappend spn $n}}
foreach n [concat $MIMNETS $QUIET] {lappend spn $n}
set xs [+ $xr 2.0]
foreach n $spn {
    set ::spx($n) $xs
    set ::spy($n) {}
    set xs [+ $xs 0.8]
}
set xmim [+ $xs 3.0]

# ---- tracks: each channel's track runs from its first to its last stub, and on to the
# net's spine if it has one
set ::tracks {}
foreach key [lsort [array names ::trkx]] {
    lassign [split $key ,] ch n
    set xs $::trkx($key)
    if {[llength $xs] == 0} continue
    set y $::trk($key)
    if {[info exists ::spx($n)]} {
        lappend xs $::spx($n)
        lappend ::spy($n) $y
    } elseif {[llength $xs] < 2} {
        error "net $n has one terminal in channel $ch and no spine"
    }
    lappend ::tracks [list $n $y [min {*}$xs] [max {*}$xs]]
}

# ---- MIM block, right of the spines, bottom to top: C1 (9 units of 30 x 30, top N1,
# bottom VC), C3 (9 units, top n3, bottom VOUT), the soft-start capacitor (55 units as 11 x 5,
# top SS, bottom GND), then C2 (10 x 10, top FB, bottom VC) with the soft-start's Miller
# capacitor XCCA (top x1, bottom cza) beside it. Each array's buses run left on metal 4 to the
# spines of their nets (XCCA's pass above and below C2); the block sits at the lowest height
# (from 0, in steps of 0.1 um) where no bus's via stack on its spine touches another net's track.
# Entries: instance, unit w, nx, ny, top net, bottom net, x offset, new row or beside the last.
set MIMS {{XCOMP_C1 30 9 1 N1 VC 0 new}   {XCOMP_C3 30 9 1 n3 VOUT 0 new}
          {XSS_CSS 30 11 5 SS GND 0 new}  {XSS_CCA 30 1 1 ss_x1 ss_cza 20 new}
          {XCOMP_C2 10 1 1 FB VC 0 beside}}
proc mimplan {y0} {
    set plan {}
    set yb $y0
    set yc 0
    foreach e $::MIMS {
        lassign $e inst w nx ny top bot xo how
        set corex [+ [* [- $nx 1] [+ $w 3.06]] [+ $w 1.86]]
        set corey [+ [* [- $ny 1] [+ $w 1.6]] [+ $w 0.4]]
        if {$how eq "new"} {
            set yc [+ $yb 2.5 [/ $corey 2.0]]
            set yb [+ $yb 5.0 $corey 3.3]
        }
        lappend plan [list $inst $w $nx $ny [+ $::xmim $xo [/ $corex 2.0]] $yc $top $bot \
                          [+ $yc [/ $corey 2.0] 2.0] [- $yc [/ $corey 2.0] 2.0]]
    }
    return $plan
}
proc mimclash {plan} {
    foreach p $plan {
        lassign $p inst w nx ny x0 y0 top bot tb bb
        foreach {n y} [list $top $tb $bot $bb] {
            set x $::spx($n)
            foreach t $::tracks {
                lassign $t tn ty tx1 tx2
                if {$tn ne $n && abs($ty - $y) < 0.85 && $tx1 - 0.95 < $x && $x < $tx2 + 0.95} {return 1}
            }
        }
    }
    return 0
}
for {set off 0} {$off < 200} {incr off} {
    set plan [mimplan [* $off 0.1]]
    if {![mimclash $plan]} break
}
if {$off == 200} {error "no height for the MIM block clears the tracks"}
set ::mimbus {}
foreach p $plan {
    lassign $p inst w nx ny x0 y0 top bot
    mimarr $inst $w $nx $ny $x0 $y0 $top $bot
}
foreach b $::mimbus {
    lassign $b n y xe
    set x $::spx($n)
    rect m4 [- $x 0.3] [- $y 0.5] $xe [+ $y 0.5]
    via3 $x $y
    via2 $x $y
    rect m3 [- $x 0.4] [- $y 0.3] [+ $x 0.4] [+ $y 0.3]
    lappend ::spy($n) $y
}

# ---- draw the tracks, the spines and the port labels
foreach t $::tracks {
    lassign $t n y x1 x2
    if {[info exists ::spx($n)]} {via2 $::spx($n) $y}
    if {$x2 - $x1 < 0.4} {set x2 [+ $x1 0.4]}
    rect m3 [- $x1 0.2] [- $y 0.2] [+ $x2 0.2] [+ $y 0.2]
}
foreach n $spn {
    if {[llength $::spy($n)] == 0} {error "spine $n joins nothing"}
    set y1 [min {*}$::spy($n)]
    set y2 [max {*}$::spy($n)]
    set x $::spx($n)
    rect m2 [- $x 0.15] [- $y1 0.25] [+ $x 0.15] [+ $y2 0.25]
    if {[lsearch $PORTS $n] >= 0} {
        box values [um [- $x 0.15]] [um [- $y2 0.25]] [um [+ $x 0.15]] [um [+ $y2 0.25]]
        label $n c m2
    }
}

# ---- write
select top cell
puts "AW_BBOX [sky130::getbox]"
puts "AW_SPINES [llength $spn]"
gds write $out
puts "AW_WROTE $out"
