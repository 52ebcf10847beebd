# shard_core layout from the kit's Magic device generators
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/shard_core.tcl
# signoff run signoff/shard_core.toml -j 2: 33.25 x 98.04 um, 18.75 fF of wire a ring node
# (spread 0.96 %), systematic phase 0.24-0.39 deg over the corners

# device sizes as in spice/: total width, length (um), fingers, contacts on each source and drain
# The input pair onto a node is one cell of two fingers, the ab and bb devices around one drain.
set in_n   {8    0.2  2}
set in_p   {14.4 0.13 2}
set keep_n {6    0.2  1}
set keep_p {10.8 0.13 2}
set rst_n  {4    0.13 1 1}
set rst_p  {20   0.13 2 1}
set inv_n  {0.3  0.13 1}
set inv_p  {0.45 0.13 1}
set tap1_n {2    0.2  1}
set tap1_p {2.2  0.13 1}
set tap2_n {2.5  0.13 1}
set tap2_p {3.75 0.13 1}

# Two contacts on each source and drain unless said otherwise: the drain's Metal1 beside the
# rail contacts is a large part of a node's wire. The reset devices only hold the ring under reset
# and get one.

# Node bus: ten node tracks between eleven VSS shields (Metal3). track_of gives the tracks of
# q0..q4 counted from the top, and qb_i takes 9 - k. The lines beside a node's lines differ in
# length from node to node with the track order; this order keeps the resulting couplings most
# alike and halves the systematic phase of 0 2 4 1 3 (0.21 against 0.44 deg at typical, by
# signoff sim signoff/shard_core.toml core --corner tt).
set track_w 0.2
set track_s 0.6
set track_of {3 1 4 2 0}

set out build/layout/shard_core.gds

# the generator cells get names from Magic's random numbers; a fixed seed keeps them from run to run
random seed 1

# ---------------------------------------------------------------------------------------------
# drawing helpers (um, snapped to the 5 nm grid)

proc snap {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x0 y0 x1 y1} {
    box values [snap [expr {min($x0,$x1)}]] [snap [expr {min($y0,$y1)}]] \
        [snap [expr {max($x0,$x1)}]] [snap [expr {max($y0,$y1)}]]
    paint $layer
}

# vertical and horizontal wires of width w between two points
proc vwire {layer x y0 y1 {w 0.2}} { rect $layer [expr {$x - $w / 2.0}] $y0 [expr {$x + $w / 2.0}] $y1 }
proc hwire {layer y x0 x1 {w 0.2}} { rect $layer $x0 [expr {$y - $w / 2.0}] $x1 [expr {$y + $w / 2.0}] }
# jog of a vertical Metal2 line from x0 to x1 at y, covering both ends and the via there
proc jog {y x0 x1} { rect m2 [expr {min($x0,$x1) - 0.1}] [expr {$y - 0.145}] [expr {max($x0,$x1) + 0.1}] [expr {$y + 0.145}] }

# Vias of the kit's minimum size. via1 "horz" keeps Metal2 0.2 um wide in x (for vertical Metal2),
# "vert" keeps Metal1 narrow in x (for vertical Metal1). The kit's procedures read the box in
# internal units.
proc viabox {x y} {
    set x [snap $x]
    set y [snap $y]
    box values [snap [expr {$x - 0.1}]] [snap [expr {$y - 0.1}]] [snap [expr {$x + 0.1}]] [snap [expr {$y + 0.1}]]
}
proc via1 {x y {dir horz}} {
    viabox $x $y
    units internal
    sg13g2::via1_draw $dir
    units microns
}
proc via2 {x y} {
    viabox $x $y
    units internal
    sg13g2::via2_draw
    units microns
}
proc via3 {x y} {
    viabox $x $y
    units internal
    sg13g2::via3_draw
    units microns
}

# poly contact with its Metal1, centred at x y
proc pcont {x y} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    sg13g2::draw_contact 0 0 0.07 0.05 0.16 poly pc m1 horz
}

# strip of substrate (psd) or well (nsd) contacts under a Metal1 rail; the contacts stop short of
# the ends, where the next cell's contact array would come too close
proc rail {tap x0 x1 y} {
    rect ${tap}d $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
    rect ${tap}c [expr {$x0 + 0.1}] [expr {$y - 0.08}] [expr {$x1 - 0.1}] [expr {$y + 0.08}]
    rect m1 $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
}

# ---------------------------------------------------------------------------------------------
# transistors

proc pitch {l} { return [expr {$l + 0.38}] }
proc finger {size} { lassign $size w l nf; return [expr {$w / double($nf)}] }

# One generator cell per size, without gate contacts (each gate gets its own poly bar or shared
# poly and one contact) and with partial source and drain contacts.
set cells [dict create]
proc mos {type size} {
    lassign $size w l nf
    set key "$type $size"
    if {![dict exists $::cells $key]} {
        set wf [expr {$w / double($nf)}]
        set full [expr {$wf - 0.14}]
        set span [expr {[lindex $size 3] eq "1" ? 0.16 : 0.5}]
        set cov [expr {min(100.0, 100.0 * $span / $full)}]
        box values 0 0 0 0
        magic::gencell sg13g2::$type gen w $wf l $l nf $nf guard 0 topc 0 botc 0 diffcov $cov \
            viagate 0 viasrc 0 viadrn 0 conn_gates 0 doports 0
        dict set ::cells $key [instance list celldef gen]
        select cell gen
        delete
    }
    return [dict get $::cells $key]
}

# Place a device with its diffusion's top ("top") or bottom ("bottom") edge at y and its middle
# at x. The node is the middle diffusion (every other one with more fingers); with one finger
# it is the right one ("right") or the left. Returns a dict: node and rail x lists, finger x list,
# the diffusion's bottom, top and centre, and the finger length.
proc device {type size x edge y {side right}} {
    lassign $size w l nf
    # the generator centres each finger on the 5 nm grid, so an odd half width rounds up
    set hw [expr {ceil([finger $size] / 0.01 - 1e-6) * 0.005}]
    set yc [snap [expr {$edge eq "top" ? $y - $hw : $y + $hw}]]
    getcell [mos $type $size] child 0 0 parent [snap $x] $yc
    set p [pitch $l]
    set nodes {}
    set rails {}
    for {set j 0} {$j <= $nf} {incr j} {
        set xj [expr {$x + ($j - $nf / 2.0) * $p}]
        if {$nf == 1} {
            set isnode [expr {($j == 1) == ($side eq "right")}]
        } else {
            set isnode [expr {$j % 2}]
        }
        if {$isnode} {lappend nodes $xj} else {lappend rails $xj}
    }
    set fingers {}
    for {set j 0} {$j < $nf} {incr j} { lappend fingers [expr {$x + ($j + 0.5 - $nf / 2.0) * $p}] }
    set one [expr {[lindex $size 3] eq "1" || $hw < 0.32}]
    return [dict create nodes $nodes rails $rails fingers $fingers l $l one $one \
        lo [expr {$yc - $hw}] hi [expr {$yc + $hw}] mid $yc]
}

# via onto each node contact; a single contact gets Metal1 up to the minimum area
proc node_vias {d} {
    foreach x [dict get $d nodes] {
        if {[dict get $d one]} {
            rect m1 [expr {$x - 0.13}] [expr {[dict get $d mid] - 0.18}] [expr {$x + 0.13}] [expr {[dict get $d mid] + 0.18}]
        }
        via1 $x [dict get $d mid]
    }
}
# node strips (Metal2) from the node contacts to y, rail strips (Metal1) from the rail contacts to y
proc nodes_to {d y} {
    foreach x [dict get $d nodes] { vwire m2 $x [dict get $d mid] $y }
}
proc rails_to {d y} {
    foreach x [dict get $d rails] { vwire m1 $x [dict get $d mid] $y 0.16 }
}

# Poly bar joining the fingers beyond the diffusion's "top" or "bottom" edge, and the gate
# contact on it at xg; returns the contact's y.
proc gate {d side xg} {
    set s [expr {$side eq "top" ? 1 : -1}]
    set e [dict get $d [expr {$side eq "top" ? "hi" : "lo"}]]
    set yg [expr {$e + $s * 0.22}]
    set f [dict get $d fingers]
    set hl [expr {[dict get $d l] / 2.0}]
    set x0 [expr {min([lindex $f 0] - $hl, $xg - 0.15)}]
    set x1 [expr {max([lindex $f end] + $hl, $xg + 0.15)}]
    rect poly $x0 [expr {$yg - 0.15}] $x1 [expr {$yg + 0.15}]
    pcont $xg $yg
    return $yg
}

# gate contact of finger j alone, at its own x
proc finger_gate {d j side} {
    set f [lindex [dict get $d fingers] $j]
    return [gate [dict replace $d fingers [list $f]] $side $f]
}

# The fingers of an NMOS and the PMOS above or below it share their poly across the gap between
# them, as in a standard cell; the strips run where both fingers overlap.
proc shared_gates {a b} {
    set lo [expr {min([dict get $a hi], [dict get $b hi])}]
    set hi [expr {max([dict get $a lo], [dict get $b lo])}]
    foreach fa [dict get $a fingers] fb [dict get $b fingers] {
        set x0 [expr {max($fa - [dict get $a l] / 2.0, $fb - [dict get $b l] / 2.0)}]
        set x1 [expr {min($fa + [dict get $a l] / 2.0, $fb + [dict get $b l] / 2.0)}]
        rect poly $x0 [expr {$lo + 0.05}] $x1 [expr {$hi - 0.05}]
    }
}
# contact head at x y beside a shared gate, on a bar across its strips
proc side_contact {d x y} {
    set f [dict get $d fingers]
    set hl [expr {[dict get $d l] / 2.0}]
    rect poly [expr {min([lindex $f 0] - $hl, $x)}] [expr {$y - 0.15}] [expr {max([lindex $f end] + $hl, $x)}] [expr {$y + 0.15}]
    pcont $x $y
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.16}] [expr {$x + 0.15}] [expr {$y + 0.16}]
}

# ---------------------------------------------------------------------------------------------
# floor plan of one half stage (the q side; the qb side is the same cell turned 180 degrees)
#
#   edge (PH pin)     VR rail C
#   tier R  PMOS      reset pull-up
#           gate zone
#           NMOS      reset pull-down
#                     VSS rail B, RST line (Metal4)
#   tier T  NMOS      tap2 tap1 inverter
#           gate zone
#           PMOS      tap2 tap1 inverter
#                     VR rail A
#   tier 1  PMOS      input pair (bb, ab), keeper
#           gate zone q strap (Metal3)
#           NMOS      input pair (bb, ab), keeper
#                     VSS rail 1
#   node bus          each node's drain line runs through the bus, where it is the keeper gate
#                     of the turned half; the input lines run from their own side to their track
#
# Tier 1's gate contacts sit under the NMOS, next to the bus, so the gate lines stop short of the
# devices. The riser (Metal3) carries q from the strap to tap1's gate and onto the reset drains.
# Every column stands alone (no shared rail diffusion).

set pp [pitch 0.13]
set wc [expr {10 * $pp}]
set u [expr {$wc / 6.0}]
set pb [expr {$track_w + $track_s}]
set yb [expr {10 * $pb + $track_w / 2.0}]

# bus slots (x of each line in the bus, top half): the drain line, bb, keeper and ab gate lines;
# the free slots 0 and 3 carry the turned half's a and b lines.
proc slot {p} { return [expr {($p + 0.5) * $::u}] }
set slot_d  [slot 1]
set slot_bb [slot 2]
set slot_kq [slot 4]
set slot_ab [slot 5]
set fill_slots [list [slot 0] [slot 3]]

# tier 1 columns: the input pair at bb's slot, the keeper drain at its gate line's slot
set xbb  $slot_bb
set xkq  $slot_kq

# riser in the gap between bb's and the keeper's PMOS
set xr [expr {($xbb + $xkq) / 2.0}]

# tier T: tap2, tap1 (its gate contact under the riser), inverter (drain on the gqbn line)
set xt2 [expr {$xr - 2.18}]
set xt1 [expr {$xr - 0.58}]
set xgt2 [expr {$xt2 + 0.85}]
set xgq [expr {$xr + 0.52}]
set xi  [expr {$xgq + 0.255}]
set xsp [expr {$xi + 0.195}]

# tier R: the pull-down's and the pull-up's drains under the riser
set xrn [expr {$xr - [pitch 0.13] / 2.0}]
set xsn [expr {$xr - 0.5}]
set xrp $xr

# vertical plan
set yv   [expr {$yb + 0.25}]
set yr1  [expr {$yv + 0.6}]
set ynt1 [expr {$yr1 + 0.815 + max([finger $in_n], [finger $keep_n])}]
set yq1  [expr {$ynt1 + 0.35}]
set ypb1 [expr {$ynt1 + 0.7}]
set yvra [expr {$ypb1 + max([finger $in_p], [finger $keep_p]) + 0.55}]

set yptt [expr {$yvra + 0.55 + max([finger $tap1_p], [finger $tap2_p], [finger $inv_p]) + 0.005}]
set yqt  [expr {$yptt + 0.22}]
set ynbt [expr {$yptt + 0.75}]
set yrb  [expr {$ynbt + max([finger $tap1_n], [finger $tap2_n], [finger $inv_n]) + 0.55}]

set yntr [expr {$yrb + 0.55 + [finger $rst_n]}]
set ygnr [expr {$yntr + 0.22}]
set ygpr [expr {$yntr + 0.73}]
set ypbr [expr {$yntr + 0.95}]
set yvrc [expr {$ypbr + [finger $rst_p] + 0.55}]
set ytop [expr {$yvrc + 0.55}]

# ---------------------------------------------------------------------------------------------
# half stage

load shard_half
drc off

# rails
rail ps 0 $wc $yr1
rail ns 0 $wc $yvra
rail ps 0 $wc $yrb
rail ns 0 $wc $yvrc

# lines from the bus: Metal1 in the bus, Metal2 beyond the via
foreach x [list $slot_d $slot_bb $slot_kq $slot_ab] {
    vwire m1 $x $yb [expr {$yv + 0.1}]
    via1 $x $yv
}
foreach x $fill_slots { vwire m1 $x $yb $yr1 }

# tier 1: drains onto strap 1, gate lines onto the contacts under the NMOS
set n [device sg13_lv_nmos $in_n $xbb top $ynt1]
set p [device sg13_lv_pmos $in_p $xbb bottom $ypb1]
set nk [device sg13_lv_nmos $keep_n [expr {$xkq - [pitch 0.2] / 2.0}] top $ynt1 right]
set pk [device sg13_lv_pmos $keep_p $xkq bottom $ypb1]
foreach d [list $n $nk] { node_vias $d; nodes_to $d $yq1 }
rails_to $nk $yr1

# The input pair's source strips step outwards at the contacts, to clear the two gate
# contacts under the fingers.
foreach x [dict get $n rails] s {-0.2 0.15} {
    set xo [expr {$x + $s}]
    set ym [dict get $n mid]
    hwire m1 $ym [expr {min($x, $xo) - 0.08}] [expr {max($x, $xo) + 0.08}] 0.16
    vwire m1 $xo $ym $yr1 0.16
}
foreach d [list $p $pk] { node_vias $d; nodes_to $d $yq1; rails_to $d $yvra }
via2 $xbb $yq1
via2 $xkq $yq1
shared_gates $n $p

# input pair: bb on the left finger, ab on the right one
set ygi1 [finger_gate $n 0 bottom]
set ygi2 [finger_gate $n 1 bottom]
lassign [dict get $n fingers] xgbb xgab
foreach x [list $xgbb $xgab] yg [list $ygi1 $ygi2] {
    rect m1 [expr {$x - 0.15}] [expr {$yg - 0.16}] [expr {$x + 0.15}] [expr {$yg + 0.16}]
    via1 $x $yg
}
jog $yv $slot_bb $xgbb
vwire m2 $xgbb $yv $ygi1
# ab's line runs up its own slot and crosses the keeper's NMOS below its drain strip
vwire m2 $slot_ab $yv $ygi2
jog $ygi2 $slot_ab $xgab

# keeper: the single NMOS finger runs up to the bar joining the PMOS fingers
set ygk [gate $nk bottom $xkq]
rect m1 [expr {$xkq - 0.15}] [expr {$ygk - 0.16}] [expr {$xkq + 0.15}] [expr {$ygk + 0.16}]
via1 $xkq $ygk
vwire m2 $xkq $yv $ygk
set fk [lindex [dict get $nk fingers] 0]
set ybar [expr {[dict get $pk lo] - 0.22}]
rect poly [expr {$fk - 0.1}] [expr {$ybar - 0.15}] [expr {[lindex [dict get $pk fingers] end] + 0.065}] [expr {$ybar + 0.15}]
rect poly [expr {$fk - 0.1}] [dict get $nk hi] [expr {$fk + 0.1}] $ybar

# drain line beside the input pair, strap 1 and the riser
vwire m2 $slot_d $yv $yq1
via2 $slot_d $yq1
hwire m3 $yq1 [expr {$slot_d - 0.145}] [expr {$xkq + 0.145}]

# tier T, PMOS next to VR rail A, NMOS next to VSS rail B
set p2 [device sg13_lv_pmos $tap2_p $xt2 top $yptt]
set n2 [device sg13_lv_nmos $tap2_n $xt2 bottom $ynbt]
# tap1's NMOS is longer, so it sits a little right to put its drain over the PMOS drain
set p1 [device sg13_lv_pmos $tap1_p $xt1 top $yptt left]
set n1 [device sg13_lv_nmos $tap1_n [expr {$xt1 + ([pitch 0.2] - [pitch 0.13]) / 2.0}] bottom $ynbt left]
set xm1 [lindex [dict get $p1 nodes] 0]
set xph [lindex [dict get $p2 nodes] 0]
set pi [device sg13_lv_pmos $inv_p $xi top $yptt left]
set ni [device sg13_lv_nmos $inv_n $xi bottom $ynbt left]
foreach d [list $p2 $p1 $pi] { rails_to $d $yvra; node_vias $d }
foreach d [list $n2 $n1 $ni] { rails_to $d $yrb; node_vias $d }
shared_gates $p2 $n2
shared_gates $p1 $n1
shared_gates $pi $ni

# tap1: gate onto the riser, drains (mid) onto tap2's gate
side_contact $p1 $xr $yqt
via1 $xr $yqt
via2 $xr $yqt
vwire m2 $xr [expr {$yqt - 0.36}] [expr {$yqt + 0.36}]
vwire m2 $xm1 [dict get $p1 mid] [dict get $n1 mid]
side_contact $p2 $xgt2 $yqt
via1 $xgt2 $yqt
hwire m2 $yqt $xgt2 $xm1

# tap2's drains and the PH line
vwire m2 $xph [dict get $p2 mid] $ytop

# inverter: gate from the select line gqb (sel_p), drains onto the pull-up's gate (gqbn)
set ygi [expr {$yptt + 0.375}]
side_contact $pi $xsp $ygi
via1 $xsp $ygi
vwire m2 $xsp $ygi $yrb
vwire m2 $xgq [dict get $pi mid] $ygpr

# tier R: pull-down (gate from the select line gq, sel_n) and pull-up, their drains straight
# onto the riser
set nr [device sg13_lv_nmos $rst_n $xrn top $yntr right]
set pr [device sg13_lv_pmos $rst_p $xrp bottom $ypbr]
rails_to $nr $yrb
rails_to $pr $yvrc
node_vias $nr
node_vias $pr
foreach d [list $nr $pr] {
    foreach x [dict get $d nodes] {
        via2 $x [dict get $d mid]
        vwire m2 $x [expr {[dict get $d mid] - 0.36}] [expr {[dict get $d mid] + 0.36}]
    }
}
set yrp [dict get $pr mid]
vwire m3 $xr [expr {$yq1 - 0.1}] [expr {$yrp + 0.1}]
gate $nr top $xsn
rect m1 [expr {$xsn - 0.15}] [expr {$ygnr - 0.16}] [expr {$xsn + 0.15}] [expr {$ygnr + 0.16}]
via1 $xsn $ygnr
vwire m2 $xsn $yrb $ygnr
gate $pr bottom $xgq
rect m1 [expr {$xgq - 0.15}] [expr {$ygpr - 0.16}] [expr {$xgq + 0.15}] [expr {$ygpr + 0.16}]
via1 $xgq $ygpr

# NWell: tier 1 PMOS, VR rail A and tier T PMOS; tier R PMOS and VR rail C
rect nwell -1 $yq1 [expr {$wc + 1}] [expr {$yptt + 0.375}]
rect nwell -1 [expr {$yntr + 0.475}] [expr {$wc + 1}] [expr {$ytop + 0.1}]

# ---------------------------------------------------------------------------------------------
# core: five stages in a row, each a half and the half turned, over the node bus

load shard_core
drc off
for {set i 0} {$i < 5} {incr i} {
    getcell shard_half child 0 0 parent [snap [expr {$i * $wc}]] 0
    getcell shard_half 180 child 0 0 parent [snap [expr {($i + 1) * $wc}]] 0
}

# Node bus: q_i on track k of track_of, qb_i on 9 - k, so turning a stage maps q onto qb. Node
# tracks end just past the outermost lines, shields run on to the VSS straps. The straps stand 2.4 um beyond
# the end lines, clear of the end stages' ab columns, which reach 1.1 um past their stage.
set xl [expr {-$u / 2.0}]
set xe [expr {5 * $wc + $u / 2.0}]
set xt0 [expr {$u / 2.0 - 0.3}]
set xt1 [expr {5 * $wc - $u / 2.0 + 0.3}]
set xsl [expr {$xl - 2.4}]
set xse [expr {$xe + 2.4}]
for {set j 0} {$j <= 20} {incr j} {
    set y [expr {(10 - $j) * $pb}]
    if {$j % 2} {
        hwire m3 $y $xt0 $xt1 $track_w
    } else {
        hwire m3 $y [expr {$xsl - 0.15}] [expr {$xse + 0.15}] $track_w
        via2 $xsl $y
        via2 $xse $y
    }
}
proc track {kind i} {
    set k [lindex $::track_of [expr {($i + 5) % 5}]]
    if {$kind eq "qb"} { set k [expr {9 - $k}] }
    return [expr {(9 - 2 * $k) * $::pb}]
}

# A line from the bus edge on side s (1 top, -1 bottom) to its track, with the via stack there;
# the rest of its slot is VSS Metal1 up to the far rail, so that every line has metal beside it
# along the whole bus, whatever its length.
proc line {x s kind i {fill 1}} {
    set y [track $kind $i]
    vwire m1 $x [expr {$y - $s * 0.15}] [expr {$s * $::yb}]
    via1 $x $y vert
    via2 $x $y
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.145}] [expr {$x + 0.25}] [expr {$y + 0.145}]
    if {$fill} { vwire m1 $x [expr {$y - $s * 0.35}] [expr {-$s * $::yb}] }
}

for {set i 0} {$i < 5} {incr i} {
    set x0 [expr {$i * $wc}]
    # drain line of q_i, keeper gate of the turned half, and the same for qb_i
    line [expr {$x0 + $slot_d}] 1 q $i 0
    line [expr {$x0 + $slot_d}] -1 q $i 0
    line [expr {$x0 + $slot_kq}] 1 qb $i 0
    line [expr {$x0 + $slot_kq}] -1 qb $i 0
    # bb and ab inputs (top), b and a inputs (turned half)
    line [expr {$x0 + $slot_bb}] 1 q [expr {$i + 1}]
    line [expr {$x0 + $slot_ab}] 1 qb [expr {$i - 1}]
    line [expr {$x0 + $wc - $slot_bb}] -1 qb [expr {$i + 1}]
    line [expr {$x0 + $wc - $slot_ab}] -1 q [expr {$i - 1}]
}

# end lines (VSS) one slot beyond the last lines, joined to rails 1; rails 1 and B run on to the
# VSS straps, VR rails to the VR straps, one at each end
set xvl [expr {$xsl - 0.6}]
set xvr [expr {$xse + 1.2}]
foreach s {1 -1} {
    hwire m1 [expr {$s * $yr1}] [expr {$xsl - 0.15}] 0 0.5
    hwire m1 [expr {$s * $yr1}] [expr {5 * $wc}] [expr {$xse + 0.15}] 0.5
    hwire m1 [expr {$s * $yrb}] [expr {$xsl - 0.15}] 0 0.5
    hwire m1 [expr {$s * $yrb}] [expr {5 * $wc}] [expr {$xse + 0.15}] 0.5
    foreach y [list $yvra $yvrc] {
        hwire m1 [expr {$s * $y}] [expr {$xvl - 0.15}] 0 0.5
        hwire m1 [expr {$s * $y}] [expr {5 * $wc}] [expr {$xvr + 0.15}] 0.5
        via1 $xvl [expr {$s * $y}]
        via1 $xvr [expr {$s * $y}]
    }
    foreach x [list $xsl $xse] {
        via1 $x [expr {$s * $yr1}]
        via1 $x [expr {$s * $yrb}]
    }
}
foreach x [list $xl $xe] { vwire m1 $x [expr {-$yr1}] $yr1 }
foreach x [list $xsl $xse] { vwire m2 $x [expr {-$yrb - 0.25}] [expr {$yrb + 0.25}] 0.3 }
foreach x [list $xvl $xvr] { vwire m2 $x [expr {-$yvrc - 0.25}] [expr {$yvrc + 0.25}] 0.3 }

# RST lines (Metal4) over rails B, joined at the right end
set xrs [expr {$xse + 0.6}]
foreach s {1 -1} { hwire m4 [expr {$s * $yrb}] 0 [expr {$xrs + 0.15}] }
vwire m4 $xrs [expr {-$yrb - 0.1}] [expr {$yrb + 0.1}] 0.3

# Where a half's point lands. Turned halves mirror x and y.
proc at {i side x y} {
    if {$side > 0} { return [list [expr {$i * $::wc + $x}] $y] }
    return [list [expr {($i + 1) * $::wc - $x}] [expr {-$y}]]
}

# Token pattern (1,1,0,0,0): stages 0 and 1 pull q up (gq = VSS, gqb = RST), the rest pull q
# down (gq = RST, gqb = VSS). A half's pull-down select is gq on the q side and gqb on the qb
# side, its inverter's select the other one.
for {set i 0} {$i < 5} {incr i} {
    set gq [expr {$i < 2 ? "vss" : "rst"}]
    set gqb [expr {$i < 2 ? "rst" : "vss"}]
    foreach side {1 -1} sels [list [list $gq $gqb] [list $gqb $gq]] {
        foreach x [list $xsn $xsp] tie $sels {
            # both ties carry the same Metal3 pad, so that every node sees the same metal
            lassign [at $i $side $x $yrb] xa ya
            via2 $xa $ya
            rect m3 [expr {$xa - 0.18}] [expr {$ya - 0.21}] [expr {$xa + 0.18}] [expr {$ya + 0.21}]
            if {$tie eq "rst"} {
                via3 $xa $ya
            } else {
                via1 $xa $ya
            }
        }
    }
}

# ---------------------------------------------------------------------------------------------
# labels: ports on metal, ring nodes on their tracks

proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
}
for {set i 0} {$i < 5} {incr i} {
    foreach side {1 -1} ph [list [expr {2 * $i}] [expr {(2 * $i + 5) % 10}]] {
        lassign [at $i $side $xph [expr {$ytop - 0.15}]] xa ya
        pin ph$ph m2 [expr {$xa - 0.1}] [expr {$ya - 0.15}] [expr {$xa + 0.1}] [expr {$ya + 0.15}]
    }
}
for {set n 0} {$n < 10} {incr n} {
    set y [track [expr {$n < 5 ? "q" : "qb"}] [expr {$n % 5}]]
    pin n$n m3 $xt0 [expr {$y - $track_w / 2.0}] [expr {$xt0 + 0.2}] [expr {$y + $track_w / 2.0}]
}
pin vss m2 [expr {$xsl - 0.15}] -0.5 [expr {$xsl + 0.15}] 0.5
pin vr m2 [expr {$xvl - 0.15}] -0.5 [expr {$xvl + 0.15}] 0.5
pin rst m4 [expr {$xrs - 0.15}] -0.5 [expr {$xrs + 0.15}] 0.5

select top cell
lassign [box values] x0 y0 x1 y1
puts "shard_core: cell [snap [expr {$x1 - $x0}]] x [snap [expr {$y1 - $y0}]] um (stage $wc um)"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
