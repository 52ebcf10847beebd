# shard_core layout from the kit's Magic device generators
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/shard_core.tcl

# device sizes as in spice/: total width (um), fingers, length (um)
set stage_l   0.15
set stage_nf  2
set in_n_w    3.5
set in_p_w    7
set keep_n_w  5.25
set keep_p_w  10.5
set rst_l     0.13
set rst_nf    2
set rst_n_w   3.5
set rst_p_w   14
set inv_l     0.13
set inv_n_w   0.3
set inv_p_w   0.45
set tap_l     0.13
set tap_nf    2
set tap1_n_w  3
set tap1_p_w  4.5
set tap2_n_w  5
set tap2_p_w  7.5

# node bus: ten node tracks between eleven VSS shields (Metal3)
set track_w   0.2
set track_s   0.5

# via coverage (%) of a node contact
set node_via  15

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

# via1 and via2 of the kit's minimum size; via1's Metal1 runs along x, via2's Metal3 too.
# The kit's via procedures read the box in internal units.
proc viabox {x y} {
    set x [snap $x]
    set y [snap $y]
    box values [snap [expr {$x - 0.1}]] [snap [expr {$y - 0.1}]] [snap [expr {$x + 0.1}]] [snap [expr {$y + 0.1}]]
}
proc via1 {x y} {
    viabox $x $y
    units internal
    sg13g2::via1_draw horz
    units microns
}
proc via2 {x y} {
    viabox $x $y
    units internal
    sg13g2::via2_draw
    units microns
}

# strip of substrate (psd) or well (nsd) contacts under a Metal1 rail; the contacts stop short of
# the cell's ends, where the next cell's contact array would come too close
proc rail {tap x0 x1 y} {
    rect ${tap}d $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
    rect ${tap}c [expr {$x0 + 0.1}] [expr {$y - 0.08}] [expr {$x1 - 0.1}] [expr {$y + 0.08}]
    rect m1 $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
}

# ---------------------------------------------------------------------------------------------
# transistors

set rules $sg13g2::ruleset
set g2d  [dict get $rules gate_to_diffcont]
set g2p  [dict get $rules gate_to_polycont]
# a one-sided gate contact puts the device's origin this far from the gate's centre
set yoff [expr {([dict get $rules gate_to_polycont] + [dict get $rules poly_surround] \
    + [dict get $rules contact_size] / 2.0 - [dict get $rules gate_extension]) / 2.0}]

proc pitch {l} { return [expr {$l + 2 * $::g2d}] }
proc width {l nf} { return [expr {$nf * [pitch $l] + 0.3}] }

# One generator cell per size. The node (drain) takes the odd diffusions, or with node 0 the even
# ones; the rails take the others.
set cells [dict create]
proc mos {type w l nf contacts node} {
    set key "$type $w $l $nf $contacts $node"
    if {![dict exists $::cells $key]} {
        set wf [expr {$w / double($nf)}]
        set top [expr {$contacts eq "top"}]
        # Via1 covers only the gate end of a node contact: Metal2 over the rest would add
        # coupling to the rail contacts beside it.
        if {$top} {set cov "-$::node_via"} else {set cov "+$::node_via"}
        if {$node} {set vs $cov; set vd 0} else {set vs 0; set vd $cov}
        box values 0 0 0 0
        magic::gencell sg13g2::$type gen w $wf l $l nf $nf guard 0 topc $top botc [expr {1 - $top}] \
            viagate 0 viasrc $vs viadrn $vd conn_gates 1 doports 0
        dict set ::cells $key [instance list celldef gen]
        select cell gen
        delete
    }
    return [dict get $::cells $key]
}

# Place a device centred at x with its gate contacts on row yg, above ("top") or below ("bottom")
# the diffusion. Returns a dict: node and rail x lists, the diffusion's bottom, top and middle,
# where a node strip meets the via, and the gate contacts' x span.
proc device {type w l nf contacts node x yg} {
    set def [mos $type $w $l $nf $contacts $node]
    set wf [expr {$w / double($nf)}]
    if {$contacts eq "top"} {
        set yc [expr {$yg - $::g2p - $wf / 2.0}]
        set yo [expr {$yc + $::yoff}]
    } else {
        set yc [expr {$yg + $::g2p + $wf / 2.0}]
        set yo [expr {$yc - $::yoff}]
    }
    getcell $def child 0 0 parent [snap $x] [snap $yo]
    set dx [pitch $l]
    set nodes {}
    set rails {}
    for {set j 0} {$j <= $nf} {incr j} {
        set xj [expr {$x + ($j - $nf / 2.0) * $dx}]
        if {($j % 2) == $node} {lappend nodes $xj} else {lappend rails $xj}
    }
    # Metal1 over a short node contact, away from the gate, for the minimum area
    if {$wf < 0.5} {
        set s [expr {$contacts eq "top" ? -1 : 1}]
        foreach xj $nodes { rect m1 [expr {$xj - 0.13}] $yc [expr {$xj + 0.13}] [expr {$yc + $s * 0.35}] }
    }
    set span [list [expr {$x - $nf * $dx / 2.0}] [expr {$x + $nf * $dx / 2.0}]]
    set via [expr {$contacts eq "top" ? $yc + max(0, $wf / 2.0 - 0.2) : $yc - max(0, $wf / 2.0 - 0.2)}]
    return [dict create nodes $nodes rails $rails lo [expr {$yc - $wf / 2.0}] hi [expr {$yc + $wf / 2.0}] \
        mid $yc via $via gate $span]
}

# node strips (Metal2) from each node diffusion to y, and rail strips (Metal1) to y
proc nodes_to {d y} {
    foreach x [dict get $d nodes] { rect m2 [expr {$x - 0.1}] [dict get $d via] [expr {$x + 0.1}] $y }
}
proc rails_to {d y} {
    foreach x [dict get $d rails] { rect m1 [expr {$x - 0.13}] [dict get $d mid] [expr {$x + 0.13}] $y }
}
# Metal1 joining the gate contacts of an inverter pair between rows y0 and y1
proc gates_joined {p n y0 y1} {
    set x0 [expr {min([lindex [dict get $p gate] 0], [lindex [dict get $n gate] 0])}]
    set x1 [expr {max([lindex [dict get $p gate] 1], [lindex [dict get $n gate] 1])}]
    rect m1 $x0 [expr {$y0 - 0.08}] $x1 [expr {$y1 + 0.08}]
    return [list $x0 $x1]
}

# ---------------------------------------------------------------------------------------------
# floor plan of one half stage (the q side; the qb side is the same cell turned 180 degrees)
#
#   edge (PH pin)   VSS rail 2
#   tier 2 NMOS     tap2 tap1 |                  reset  inverter
#   gate zone 2               |  q up            (RST line, Metal3)
#   tier 2 PMOS     tap2 tap1 |                  reset  inverter
#                   VR rail
#   tier 1 PMOS     ab bb keeper
#   gate zone 1     q strap (Metal3)
#   tier 1 NMOS     ab bb keeper
#                   VSS rail 1
#   node bus        lines (Metal2) cross all 21 tracks
#
# The drain line of q runs on through the bus into the turned half, where it is the keeper's
# gate, so each node has one such line and two input lines from the neighbouring stages.

set pb [expr {$track_w + $track_s}]
set yb [expr {10 * $pb + $track_w / 2.0}]

# The lines beside the stage's and the tap buffer's columns need rail diffusions at both ends.
foreach {name nf} [list stage_nf $stage_nf tap_nf $tap_nf] {
    if {$nf % 2} { error "shard_core.tcl: $name = $nf, the layout needs an even number of fingers" }
}

# tier 1 columns: ab, bb, keeper
set col1 [list \
    [list $in_p_w $in_n_w $stage_l $stage_nf] \
    [list $in_p_w $in_n_w $stage_l $stage_nf] \
    [list $keep_p_w $keep_n_w $stage_l $stage_nf]]
set cw1 0
foreach c $col1 { set cw1 [expr {max($cw1, [width [lindex $c 2] [lindex $c 3]])}] }
set gw 0.25
set p1 [expr {$cw1 + $gw}]
# Lines sit a fixed offset either side of a gap's centre, clear of the node strips, so that a
# half's lines and the turned half's interleave in the bus.
set delta [snap [expr {min(0.39, $gw / 2.0 + [pitch $stage_l] - 0.265)}]]
set e0 [expr {max(0.0, 0.46 - $delta)}]

# tier 2: tap buffer left of the centre line (q up), reset devices right of it
set cwt1 [width $tap_l $tap_nf]
set cwt2 [width $tap_l $tap_nf]
set cwr  [width $rst_l $rst_nf]
set cwi  [width $inv_l 1]
set st 0.3
set gt 0.3
set gr 0.35
set gi [expr {max(0.25, 0.74 - [pitch $rst_l])}]
set aright [expr {$gr + $cwr + $gi + 0.15 + 0.42}]
set bleft  [expr {$st + $cwt1 + $gt + $cwt2}]
set cright [expr {$gr + $cwr + $gi + $cwi}]

set wc [expr {max(2 * $e0 + 3 * $p1, 2 * $aright + 0.92, $bleft + $cright + 0.62)}]
set wc [snap [expr {ceil($wc * 20.0) / 20.0}]]
set h [expr {$wc / 2.0}]

# vertical plan; the tap buffer's gate zone sits as low as its own devices allow
proc finger {w nf} { return [expr {$w / double($nf)}] }
set yr1 [expr {$yb + 0.55}]
set wn1 0
set wp1 0
foreach c $col1 {
    set wn1 [expr {max($wn1, [finger [lindex $c 1] [lindex $c 3]])}]
    set wp1 [expr {max($wp1, [finger [lindex $c 0] [lindex $c 3]])}]
}
set ygn [expr {$yr1 + 0.55 + $wn1 + $g2p}]
set ygp [expr {$ygn + 0.5}]
set yq  [expr {($ygn + $ygp) / 2.0}]
set yvr [expr {$ygp + $g2p + $wp1 + 0.55}]
set ygpt [expr {$yvr + 0.55 + max([finger $tap1_p_w $tap_nf], [finger $tap2_p_w $tap_nf]) + $g2p}]
set ygnt [expr {$ygpt + 0.6}]
set yjt  [expr {($ygpt + $ygnt) / 2.0}]
set ygpr [expr {$yvr + 0.55 + max([finger $rst_p_w $rst_nf], $inv_p_w) + $g2p}]
set ygnr [expr {$ygpr + 0.6}]
set yjr  [expr {($ygpr + $ygnr) / 2.0}]
set yrst [expr {$ygnr + 0.6}]
set yv2  [expr {max($ygnt + max([finger $tap1_n_w $tap_nf], [finger $tap2_n_w $tap_nf]), \
                    $ygnr + max([finger $rst_n_w $rst_nf], $inv_n_w)) + $g2p + 0.55}]
set ytop [expr {$yv2 + 0.55}]

# ---------------------------------------------------------------------------------------------
# half stage

load shard_half
drc off

# rails
rail ps 0 $wc $yr1
rail ns 0 $wc $yvr
rail ps 0 $wc $yv2
rect m3 0 [expr {$yrst - 0.1}] $wc [expr {$yrst + 0.1}]

# VSS straps on the cell's edges, tied to the rails and to every shield above the bus's centre
foreach x [list 0 $wc] {
    rect m2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $ytop
    via1 $x $yr1
    via1 $x $yv2
    for {set m 0} {$m <= 5} {incr m} { via2 $x [expr {2 * $m * $pb}] }
}

# tier 1: input inverters from ab and bb, keeper from qb; each gate's line and the side of the
# line that the column lies on
set g0 [expr {($wc - 3 * $p1) / 2.0}]
set xab [expr {$g0 + $p1 - $delta}]
set xbb [expr {$g0 + $p1 + $delta}]
set xkq [expr {$g0 + 3 * $p1 - $delta}]
set xd  [expr {$g0 + $delta}]
set qx {}
foreach k {0 1 2} xr [list $xab $xbb $xkq] side {0 1 0} {
    lassign [lindex $col1 $k] wp wn l nf
    set xc [expr {$g0 + ($k + 0.5) * $p1}]
    set n [device sg13_lv_nmos $wn $l $nf top 1 $xc $ygn]
    set p [device sg13_lv_pmos $wp $l $nf bottom 1 $xc $ygp]
    nodes_to $n $yq
    nodes_to $p $yq
    rails_to $n $yr1
    rails_to $p $yvr
    set span [gates_joined $p $n $ygn $ygp]
    set qx [concat $qx [dict get $n nodes] [dict get $p nodes]]

    rect m2 [expr {$xr - 0.1}] [expr {-$yb - 0.1}] [expr {$xr + 0.1}] [expr {$ygn + 0.17}]
    via1 $xr [expr {$ygn + 0.025}]
    rect m1 $xr [expr {$ygn - 0.08}] [lindex $span $side] [expr {$ygn + 0.08}]
}

# drain line, q strap, and q up to tier 2 on the centre line
rect m2 [expr {$xd - 0.1}] [expr {-$yb - 0.1}] [expr {$xd + 0.1}] [expr {$yq + 0.145}]
set qx [lsort -real -unique [concat $qx $xd $h]]
foreach x $qx { via2 $x $yq }
rect m3 [expr {$xd - 0.145}] [expr {$yq - 0.1}] [expr {[lindex $qx end] + 0.145}] [expr {$yq + 0.1}]
rect m2 [expr {$h - 0.1}] $yq [expr {$h + 0.1}] [expr {$yjt + 0.145}]

# tap buffer: tap1 from q, tap2 onto the PH pin
set xt1 [expr {$h - $st - $cwt1 / 2.0}]
set xt2 [expr {$h - $st - $cwt1 - $gt - $cwt2 / 2.0}]
set n1 [device sg13_lv_nmos $tap1_n_w $tap_l $tap_nf bottom 1 $xt1 $ygnt]
set p1d [device sg13_lv_pmos $tap1_p_w $tap_l $tap_nf top 1 $xt1 $ygpt]
set n2 [device sg13_lv_nmos $tap2_n_w $tap_l $tap_nf bottom 1 $xt2 $ygnt]
set p2d [device sg13_lv_pmos $tap2_p_w $tap_l $tap_nf top 1 $xt2 $ygpt]
foreach d [list $n1 $n2] { rails_to $d $yv2 }
foreach d [list $p1d $p2d] { rails_to $d $yvr }
foreach x [dict get $p1d nodes] { rect m2 [expr {$x - 0.1}] [dict get $p1d via] [expr {$x + 0.1}] [dict get $n1 via] }
foreach x [dict get $p2d nodes] { rect m2 [expr {$x - 0.1}] [dict get $p2d via] [expr {$x + 0.1}] $ytop }

# tap1's gate from q up
set span [gates_joined $p1d $n1 $ygpt $ygnt]
rect m1 [lindex $span 0] [expr {$ygpt - 0.08}] [expr {$h + 0.15}] [expr {$ygnt + 0.08}]
via1 $h $yjt

# tap1's output onto tap2's gate
set span2 [gates_joined $p2d $n2 $ygpt $ygnt]
set xm [expr {[lindex $span2 1] + 0.13}]
via1 $xm [expr {$ygpt + 0.025}]
rect m2 $xm [expr {$ygpt - 0.075}] [lindex [dict get $p1d nodes] end] [expr {$ygpt + 0.125}]

# reset pull-down and pull-up on q, joined to q up; a rail diffusion faces the inverter
set xr [expr {$h + $gr + $cwr / 2.0}]
set rnode [expr {1 - $rst_nf % 2}]
set nr [device sg13_lv_nmos $rst_n_w $rst_l $rst_nf bottom $rnode $xr $ygnr]
set pr [device sg13_lv_pmos $rst_p_w $rst_l $rst_nf top $rnode $xr $ygpr]
rails_to $nr $yv2
rails_to $pr $yvr
foreach x [dict get $pr nodes] {
    rect m2 [expr {$x - 0.1}] [expr {min([dict get $pr via], $yjt)}] [expr {$x + 0.1}] [expr {max([dict get $nr via], $yjt)}]
}
rect m2 [expr {$h - 0.1}] [expr {$yjt - 0.1}] [expr {[lindex [dict get $pr nodes] end] + 0.1}] [expr {$yjt + 0.1}]

# the pull-up's gate inverter
set xil [expr {$h + $gr + $cwr + $gi}]
set xid [expr {$xil + 0.15}]
set xi  [expr {$xil + $cwi / 2.0}]
set ni [device sg13_lv_nmos $inv_n_w $inv_l 1 bottom 0 $xi $ygnr]
set pi [device sg13_lv_pmos $inv_p_w $inv_l 1 top 0 $xi $ygpr]
rails_to $ni $yv2
rails_to $pi $yvr
rect m2 [expr {$xid - 0.1}] [dict get $pi via] [expr {$xid + 0.1}] [dict get $ni via]
set ispan [gates_joined $pi $ni $ygpr $ygnr]

# pull-up gate (inverter output) and pull-down gate (reset select line)
set rspan [dict get $pr gate]
via1 [expr {$xid - 0.33}] [expr {$ygpr + 0.025}]
rect m2 [expr {$xid - 0.33}] [expr {$ygpr - 0.12}] $xid [expr {$ygpr + 0.17}]
rect m1 [lindex $rspan 1] [expr {$ygpr - 0.08}] [expr {$xid - 0.33}] [expr {$ygpr + 0.08}]
set xgq [expr {$xid - 0.42}]
via1 $xgq [expr {$ygnr - 0.025}]
rect m1 [lindex $rspan 1] [expr {$ygnr - 0.08}] $xgq [expr {$ygnr + 0.08}]
rect m2 [expr {$xgq - 0.1}] [expr {$ygnr - 0.17}] [expr {$xgq + 0.1}] [expr {$yrst + 0.145}]

# inverter input (the other reset select line)
set xgb [expr {$xid + 0.42}]
rect m1 [lindex $ispan 1] [expr {$yjr - 0.105}] $xgb [expr {$yjr + 0.105}]
via1 $xgb $yjr
rect m2 [expr {$xgb - 0.1}] [expr {$yjr - 0.145}] [expr {$xgb + 0.1}] [expr {$yrst + 0.145}]

# NWell: tier 1 PMOS and the VR rail, then each tier 2 block up to its own gate zone
set xi1 [expr {$xil + $cwi}]
set xs [expr {($h - $st + $h + $gr) / 2.0}]
set ynw [expr {$ygp + $g2p - 0.31}]
rect nwell -1 $ynw [expr {$wc + 1}] [expr {min($ygpt, $ygpr) - $g2p + 0.31}]
rect nwell [expr {$xi1 + 0.31 - $wc}] $ynw $xs [expr {$ygpt - $g2p + 0.31}]
rect nwell $xs $ynw [expr {$xi1 + 0.31}] [expr {$ygpr - $g2p + 0.31}]

# ---------------------------------------------------------------------------------------------
# core: five stages in a row, each a half and the half turned, over the node bus

load shard_core
drc off
for {set i 0} {$i < 5} {incr i} {
    getcell shard_half child 0 0 parent [snap [expr {$i * $wc}]] 0
    getcell shard_half 180 child 0 0 parent [snap [expr {($i + 1) * $wc}]] 0
}

# node bus: track k holds q_k for k < 5 and qb_(9-k) above that, so turning a stage maps q onto qb
set xb0 -0.3
set xb1 [expr {5 * $wc + 0.3}]
for {set j 0} {$j <= 20} {incr j} {
    set y [expr {(10 - $j) * $pb}]
    rect m3 $xb0 [expr {$y - $track_w / 2.0}] $xb1 [expr {$y + $track_w / 2.0}]
}
proc track {node} {
    lassign $node kind i
    set i [expr {($i + 5) % 5}]
    set k [expr {$kind eq "q" ? $i : 9 - $i}]
    return [expr {(9 - 2 * $k) * $::pb}]
}

# Where a half's risers, reset select lines and PH line land. Turned halves mirror x and y.
proc at {i side x y} {
    if {$side > 0} {
        return [list [expr {$i * $::wc + $x}] $y]
    }
    return [list [expr {($i + 1) * $::wc - $x}] [expr {-$y}]]
}
set xlines [list $xab $xbb $xd]

for {set i 0} {$i < 5} {incr i} {
    # lines: ab, bb, drain and keeper gate (q side); a, b, drain and keeper gate (qb side)
    set top [list [list qb [expr {$i - 1}]] [list q [expr {$i + 1}]] [list q $i]]
    set bottom [list [list q [expr {$i - 1}]] [list qb [expr {$i + 1}]] [list qb $i]]
    foreach side {1 -1} nets [list $top $bottom] {
        foreach x $xlines net $nets {
            lassign [at $i $side $x 0] xa
            via2 $xa [track $net]
        }
    }

    # token pattern (1,1,0,0,0): stages 0 and 1 pull q up (gq = VSS, gqb = RST), the rest pull q
    # down (gq = RST, gqb = VSS). The q side's select lines are gq then gqb, the qb side's gqb then gq.
    set gq [expr {$i < 2 ? "vss" : "rst"}]
    set gqb [expr {$i < 2 ? "rst" : "vss"}]
    foreach side {1 -1} lines [list [list $gq $gqb] [list $gqb $gq]] {
        foreach x [list $xgq $xgb] tie $lines {
            lassign [at $i $side $x $yrst] xa ya
            if {$tie eq "rst"} {
                via2 $xa $ya
            } else {
                lassign [at $i $side $x $yv2] xa yv
                rect m2 [expr {$xa - 0.1}] $ya [expr {$xa + 0.1}] [expr {$yv + $side * 0.145}]
                via1 $xa $yv
            }
        }
    }
}

# VR rails joined at the left end, RST lines at the right end
set xv [expr {-0.8}]
foreach s {1 -1} {
    rect m1 [expr {$xv - 0.15}] [expr {$s * $yvr - 0.25}] 0 [expr {$s * $yvr + 0.25}]
    via1 $xv [expr {$s * $yvr}]
}
rect m2 [expr {$xv - 0.15}] [expr {-$yvr - 0.25}] [expr {$xv + 0.15}] [expr {$yvr + 0.25}]
set xs [expr {5 * $wc + 0.8}]
foreach s {1 -1} {
    rect m3 [expr {5 * $wc}] [expr {$s * $yrst - 0.1}] [expr {$xs + 0.15}] [expr {$s * $yrst + 0.1}]
    via2 $xs [expr {$s * $yrst}]
}
rect m2 [expr {$xs - 0.15}] [expr {-$yrst - 0.145}] [expr {$xs + 0.15}] [expr {$yrst + 0.145}]

# ---------------------------------------------------------------------------------------------
# labels: ports on metal, ring nodes on their tracks

proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
}
set xph [lindex [dict get $p2d nodes] 0]
for {set i 0} {$i < 5} {incr i} {
    foreach side {1 -1} ph [list [expr {2 * $i}] [expr {(2 * $i + 5) % 10}]] {
        lassign [at $i $side $xph [expr {$ytop - 0.15}]] xa ya
        pin ph$ph m2 [expr {$xa - 0.1}] [expr {$ya - 0.15}] [expr {$xa + 0.1}] [expr {$ya + 0.15}]
    }
}
for {set n 0} {$n < 10} {incr n} {
    set y [track [list [expr {$n < 5 ? "q" : "qb"}] [expr {$n % 5}]]]
    pin n$n m3 $xb0 [expr {$y - $track_w / 2.0}] [expr {$xb0 + 0.2}] [expr {$y + $track_w / 2.0}]
}
pin vss m3 $xb0 [expr {-$track_w / 2.0}] [expr {$xb0 + 0.2}] [expr {$track_w / 2.0}]
pin vr m2 [expr {$xv - 0.15}] -0.5 [expr {$xv + 0.15}] 0.5
pin rst m2 [expr {$xs - 0.15}] -0.5 [expr {$xs + 0.15}] 0.5

select top cell
puts "shard_core: cell [snap [expr {5 * $wc}]] x [snap [expr {2 * $ytop}]] um (stage $wc um)"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
