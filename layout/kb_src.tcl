# ============================================================================
# kb_src.tcl  Magic layout of the source bank with its Vk diode
# ============================================================================
# Run from the project's root; writes build/layout/kb_src_bank.mag and .gds and its device cells.

# ===================================================================================================
# Sizes (as in ip/kb_src.spice and ip/kb_vkp.spice)
# ===================================================================================================
set mir_w        15.0    ;# MA_p, MB_p: 120/2 as eight fingers of 15/2
set mir_l        2.0
set cas_w        2.0     ;# MC_p, MD_p: eight fingers of 2/0.5 lvt; MKP one of them
set cas_l        0.5
set cas_fingers  8
set blk_w        1.5     ;# XBK: 6/0.25 as four fingers
set blk_l        0.25
set blk_fingers  4
set pd_w         0.42    ;# PD devices
set pd_l         1.0
set invp_w       0.84    ;# XIP, XIN
set invn_w       0.42
set inv_l        0.5
set rampu_w      0.42    ;# XRU
set rampu_l      4.0
set rampd_w      0.42    ;# XRD
set rampd_l      2.5
set load_w       0.42    ;# XGU
set load_l       2.0
set fol_w        0.42    ;# XPS, lvt
set fol_l        0.5
set cap_w        5.0     ;# XCR
set cap_l        5.0

set ring_gap     0.7     ;# ring to ring
set well_gap     1.0     ;# PMOS rings to NMOS rings
set track        0.46    ;# metal2 pitch

set here [file dirname [file normalize [info script]]]
set out [file normalize build/layout]
file mkdir $out
cd $out
# only this block's cells; the other blocks share the folder
foreach f [glob -nocomplain kb_src_*.mag] {file delete $f}

set prefix    kb_src
set draw_cell kb_src_draw
source [file join $here draw.tcl]

# ===================================================================================================
# Procedures of the bank
# ===================================================================================================
# a column at x from y to yt, a metal2 jumper at yt over to x2, and a column from there to y2
proc jumper {net x y yt x2 y2} {
    m3 $net $x $y $yt
    drop $net $x $yt
    m2 $net $yt $x $x2
    drop $net $x2 $yt
    drop $net $x2 $y2
    m3 $net $x2 $yt $y2
}

# via3 on a metal3 spine, with its metal4 pad
proc via3 {x y} {
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect metal4 [expr {$x-0.17}] [expr {$y-0.17}] [expr {$x+0.17}] [expr {$y+0.17}]
}

# source or dummy strip tied to its ring side on local interconnect
proc tie {d s side} {
    set y [dict get $d cy]
    rect locali [dict get $d $side] [expr {$y - 0.1}] [sx $d $s] [expr {$y + 0.1}]
}

proc place_top {kind x yt w l nf} {
    lassign [mos_ring $kind $w $l $nf] rx1 ry1 rx2 ry2
    return [place_mos $kind $x [expr {$yt - $ry2}] $w $l $nf]
}

proc place_bot {kind x yb w l nf} {
    lassign [mos_ring $kind $w $l $nf] rx1 ry1 rx2 ry2
    return [place_mos $kind $x [expr {$yb - $ry1}] $w $l $nf]
}

proc ring_w {kind w l nf} {
    lassign [mos_ring $kind $w $l $nf] rx1 ry1 rx2 ry2
    return [expr {$rx2 - $rx1}]
}

# ===================================================================================================
# Floor plan: cascodes (row F) at the top edge, the enable cells' PMOS (row H) and NMOS (row G)
# under them, the mirror (row D) in two sub-rows at the bottom, the enables' strip at the left end;
# y = 0 is row G's bottom ring line
# ===================================================================================================
cellname create kb_src_draw
load kb_src_draw
snap internal

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set lvt  sky130_fd_pr__pfet_01v8_lvt

# row G: the ramp capacitor right, three lines of small NMOS left
lassign [mos_ring $nfet $pd_w $pd_l 1] rx1 ry1
set hL [expr {-$ry1}]
set cG3 $hL
set cG2 [expr {$cG3 + 2 * $hL + $ring_gap}]
set cG1 [expr {$cG2 + 2 * $hL + $ring_gap}]
set yGt [expr {$cG1 + $hL}]

# row H: two lines of PMOS, tops aligned within each line
lassign [mos_ring $pfet $blk_w $blk_l $blk_fingers] rx1 ry1 rx2 ry2
set yHb  [expr {$yGt + $well_gap}]
set yH2t [expr {$yHb + $ry2 - $ry1}]
lassign [mos_ring $pfet $invp_w $inv_l 1] rx1 ry1 rx2 ry2
set yH1t [expr {$yH2t + $ring_gap + $ry2 - $ry1}]
lassign [mos_ring $pfet $pd_w $pd_l 1] rx1 ry1 rx2 ry2
set cH2 [expr {$yH2t - $ry2}]
set cH1 [expr {$yH1t - $ry2}]

# tracks between rows H and F: vdd on H's top line, then vkp and the cascodes' midpoint and gate jumpers
set tV [expr {$yH1t + $track}]
set tM [expr {$tV + $track}]
set tG [expr {$tM + $track}]
set gF [expr {$tG + $track}]
set cF [expr {$gF + $cas_w / 2.0 + 0.32}]
lassign [mos_ring $lvt $cas_w $cas_l $cas_fingers] rx1 ry1 rx2 ry2
set yFt  [expr {$cF + $ry2}]
set ytop [expr {$yFt + 0.8}]

# cell width: row H's top line
set cell_w [expr {[ring_w $pfet $rampu_w $rampu_l 1] + [ring_w $pfet $invp_w $inv_l 1] \
                  + [ring_w $pfet $load_w $load_l 1] + 2 * $ring_gap}]

# ---------------------------------------------------------------------------------------------------
# Rows H and G: one enable cell for each output
# ---------------------------------------------------------------------------------------------------
# Line H1: XRU, XIP, XGU; line H2: XPDR, XBK, XPS, XPDG. Line G1: XRD; G2: XPDRN, XIN; G3: XMPD and
# XMPM as one two-finger device on a shared vss strip; XCR beside them. Local nets rise on metal3
# columns; pbs, pdb, nbs and pdn are rails on the gate rows, across every cell.
foreach list {vddH vssG} {set $list {}}
foreach k {0 1 2 3} {
    set X [expr {$k * ($cell_w + $ring_gap)}]
    set cellX($k) $X

    # line H1
    set ru [place_top $pfet $X $yH1t $rampu_w $rampu_l 1]
    set ip [place_top $pfet [expr {[dict get $ru x2] + $ring_gap}] $yH1t $invp_w $inv_l 1]
    set gu [place_top $pfet [expr {[dict get $ip x2] + $ring_gap}] $yH1t $load_w $load_l 1]
    # line H2
    set pr [place_top $pfet $X $yH2t $pd_w $pd_l 1]
    set bk [place_top $pfet [expr {[dict get $pr x2] + $ring_gap}] $yH2t $blk_w $blk_l $blk_fingers]
    set ps [place_top $lvt [expr {[dict get $bk x2] + $ring_gap}] $yH2t $fol_w $fol_l 1]
    set pg [place_top $pfet [expr {[dict get $ps x2] + $ring_gap}] $yH2t $pd_w $pd_l 1]
    # lines G1 to G3 and the capacitor
    set rd [place_mos $nfet $X $cG1 $rampd_w $rampd_l 1]
    set rn [place_mos $nfet $X $cG2 $pd_w $pd_l 1]
    set in [place_mos $nfet [expr {[dict get $rn x2] + $ring_gap}] $cG2 $invn_w $inv_l 1]
    set w2 [ring_w $nfet $pd_w $pd_l 2]
    set mp [place_mos $nfet [expr {[dict get $in x2] - $w2}] $cG3 $pd_w $pd_l 2]
    set w1 [ring_w $nfet $cap_w $cap_l 1]
    set cr [place_bot $nfet [expr {$X + $cell_w - $w1}] 0.0 $cap_w $cap_l 1]

    # columns
    set xrp  [sx $ru 0]
    set xenb [sx $pr 1]
    set xm1  [expr {$xenb + 0.74}]
    set xmid [sx $bk 3]
    set xrp2 [expr {([dict get $bk x2] + [dict get $ps x1]) / 2.0}]
    set xen  [expr {($xmid + $xrp2) / 2.0}]
    set xvkp [sx $ps 0]
    set xg   [sx $pg 0]
    foreach net {rp m1 mid en vkp g} {set col($net,$k) [set x$net]}

    # rings: H's lines strapped at both ends and along their tops, G's lines strapped to each other
    foreach yt [list $yH1t $yH2t] {
        rect metal1 [expr {$X - 0.115}] [expr {$yt - 0.115}] [expr {$X + $cell_w + 0.115}] [expr {$yt + 0.115}]
    }
    foreach x [list $X [expr {$X + $cell_w}]] {
        rect metal1 [expr {$x - 0.115}] $yH2t [expr {$x + 0.115}] [dict get $ru y1]
    }
    lappend vddH [dict get $ru cx] [dict get $gu cx]
    set xs [expr {[dict get $rd x2] + 0.115}]
    foreach c [list $cG3 $cG2] {
        rect metal1 [expr {$X - 0.115}] [expr {$c + $hL - 0.115}] $xs [expr {$c + $hL + $ring_gap + 0.115}]
    }
    lappend vssG [dict get $mp cx] [dict get $cr cx]

    # sources on their own rings
    foreach {d s side} [list $ip 0 x1 $pg 1 x2 $in 1 x2 $cr 0 x1 $cr 1 x2] {tie $d $s $side}

    # rp: XRU, XPDR, XRD and XPDRN on the left column, the gates of XBK, XPS and XCR on the second
    stack rp$k $xrp $cH1
    stack rp$k $xrp $cH2
    stack rp$k $xrp $cG1
    stack rp$k $xrp $cG2
    m3 rp$k $xrp $cG2 $cH1
    set yt [gate_bar $bk 0 [expr {$blk_fingers - 1}] 3 top]
    gate_bar $ps 0 0 0 top
    m2 rp$k $yt [fcx $bk 3] [fcx $ps 0]
    drop rp$k $xrp2 $yt
    # the blocker's gate contacts alternate, so its bottom bar joins the two columns
    set yb [gate_bar $bk 0 [expr {$blk_fingers - 1}] 0 bottom]
    m2 rp$k $yb $xrp $xrp2
    drop rp$k $xrp $yb
    drop rp$k $xrp2 $yb
    set yc [gate_bar $cr 0 0 0 top]
    m2 rp$k $yc [fcx $cr 0] $xrp2
    drop rp$k $xrp2 $yc
    m3 rp$k $xrp2 $yc $yt

    # enb: inverter drains, ramp and load sources
    strips enb$k $ru {1} 0 $xenb
    foreach d [list $ip $gu] s {1 0} {via1 [sx $d $s] $cH1}
    m2 enb$k $cH1 $xenb [sx $gu 0]
    drop enb$k $xenb $cH1
    stack enb$k $xenb $cH2
    strips enb$k $rd {1} 0 $xenb
    drop enb$k $xenb $cG1
    stack enb$k $xenb $cG2
    strips enb$k $in {0} 0 $xenb
    m3 enb$k $xenb $cG2 $cH1

    # g: load and PD pull-up drains, follower source
    strips g$k $gu {1} 0 $xg
    drop g$k $xg $cH1
    strips g$k $ps {1} 0 $xg
    via1 $xg $cH2
    drop g$k $xg $cH2

    # vkp: follower drain
    stack vkp $xvkp $cH2
    m3 vkp $xvkp $cH2 $tV
    drop vkp $xvkp $tV

    # m1 and mid: the blocker's strips, the pull-downs' drains
    # m1 level with H2's strips, mid under the pdb rail
    set dk [expr {$cH2 - [dict get $bk cy]}]
    set ym1 [strips m1_$k $bk {0 2 4} $dk $xm1]
    drop m1_$k $xm1 $ym1
    set ymid [strips mid$k $bk {1 3} [expr {$dk - 1.13}]]
    drop mid$k $xmid $ymid
    strips m1_$k $mp {0} 0 $xm1
    drop m1_$k $xm1 $cG3
    strips mid$k $mp {2} 0 $xmid
    drop mid$k $xmid $cG3
    # the shared vss strip, down to the ring's bottom line
    via1 [sx $mp 1] $cG3
    jog [sx $mp 1] $cG3 0.0
    via1 [sx $mp 1] 0.0 h

    # en: both inverter gates
    set yi [gate_bar $ip 0 0 0 bottom]
    m2 isrc${k}_en $yi $xen [fcx $ip 0]
    drop isrc${k}_en $xen $yi
    set yn [gate_bar $in 0 0 0 top]
    m2 isrc${k}_en $yn $xen [fcx $in 0]
    drop isrc${k}_en $xen $yn

    # rails' gates: pbs on H1's tops, pdb on H2's bottoms, nbs on G1's top, pdn on G2's bottom and G3's top
    foreach d [list $ru $gu] {gate_bar $d 0 0 0 top}
    foreach d [list $pr $pg] {gate_bar $d 0 0 0 bottom}
    gate_bar $rd 0 0 0 top
    gate_bar $rn 0 0 0 bottom
    gate_bar $mp 0 1 0 top
    set rail(pbs) [gate_y $ru top]
    set rail(pdb) [gate_y $pr bottom]
    set rail(nbs) [gate_y $rd top]
    set rail(pdn2) [gate_y $rn bottom]
    set rail(pdn3) [gate_y $mp top]
    set enY($k) $yi
    set enN($k) $yn
}
set xL 0.0
set xR [expr {$cellX(3) + $cell_w}]

# the rails across every cell
m2 pbs  $rail(pbs)  $xL $xR
m2 pdb  $rail(pdb)  $xL $xR
m2 nbs  $rail(nbs)  $xL $xR
m2 pdn  $rail(pdn2) $xL $xR
m2 pdn  $rail(pdn3) $xL $xR
foreach x $vddH {via1 $x $yH1t h}
m2 vdd $yH1t $xL $xR
foreach x $vssG {via1 $x 0.0 h}
m2 vss 0.0 $xL $xR
m2 vkp $tV $col(vkp,0) $col(vkp,3)

# global spines in the ring gaps between the cells' columns
set spine(vss) [expr {$col(g,0) + 0.75}]
set spine(pdn) [expr {$col(g,0) + 1.5}]
set spine(nbs) [expr {$col(g,0) + 2.25}]
set spine(xa)  [expr {$col(g,1) + 0.75}]
set spine(pbs) [expr {$col(g,1) + 1.5}]
set spine(vkp) [expr {$col(g,1) + 2.25}]
set spine(vdd) [expr {$col(g,2) + 0.75}]
drop vss $spine(vss) 0.0
drop pdn $spine(pdn) $rail(pdn2)
drop pdn $spine(pdn) $rail(pdn3)
drop nbs $spine(nbs) $rail(nbs)
drop pbs $spine(pbs) $rail(pbs)
drop vkp $spine(vkp) $tV
drop vdd $spine(vdd) $yH1t

rect nwell [expr {$xL - 0.5}] [expr {$yHb - 0.265}] [expr {$xR + 0.5}] [expr {$yFt + 0.265}]

# ---------------------------------------------------------------------------------------------------
# Row F: MD_p under each pin, MC_p with MPA beside it and MKP between dummies
# ---------------------------------------------------------------------------------------------------
# centred over the cells
set x -0.13
foreach name {MD0 MD1 MPA MC MKL MK MKR MD2 MD3} {
    if {$name eq "MPA"} {
        set dev($name) [place_mos $pfet $x $cF $pd_w $pd_l 1]
    } else {
        set nf [expr {[string match MK* $name] ? 1 : $cas_fingers}]
        set dev($name) [place_mos $lvt $x $cF $cas_w $cas_l $nf]
    }
    set x [expr {[dict get $dev($name) x2] + $ring_gap}]
}

set odd  {}
set even {}
for {set k 0} {$k <= $cas_fingers} {incr k} {
    if {$k % 2} {lappend odd $k} else {lappend even $k}
}

# rings to vdd: metal1 down to row H's top line
foreach name [array names dev] {
    set d $dev($name)
    set xs [expr {[dict get $d x1] + 0.3}]
    rect metal1 [expr {$xs - 0.115}] $yH1t [expr {$xs + 0.115}] [dict get $d y1]
}

# cascodes: drains (the pin) above the centre, sources below; gates on the bottom contacts
set pin_dy 0.6
# per output: the midpoint and the gate either straight up their columns or over a jumper to a strip
set route {0 {straight 0 jumper 7} 1 {jumper 8 jumper 6} 2 {jumper 6 straight 0} 3 {straight 0 straight 6}}
foreach k {0 1 2 3} {
    set d $dev(MD$k)
    lassign [dict get $route $k] mmode mk gmode gk
    set px [dict get $d cx]
    set y [strips isrc$k $d $odd $pin_dy]
    drop isrc$k $px $y
    m3 isrc$k $px $y $ytop
    set pin($k) $px

    set xc $col(mid,$k)
    if {$mmode eq "straight"} {
        set y [strips mid$k $d $even -$pin_dy $xc]
        drop mid$k $xc $y
        m3 mid$k $xc $cG3 $y
    } else {
        set y [strips mid$k $d $even -$pin_dy]
        jumper mid$k $xc $cG3 $tM [sx $d $mk] $y
    }

    set xc $col(g,$k)
    gate_bar $d 0 [expr {$cas_fingers - 1}] $gk bottom
    if {$gmode eq "straight"} {
        m2 g$k $gF [fcx $d $gk] $xc
        drop g$k $xc $gF
        m3 g$k $xc $cH2 $gF
    } else {
        jumper g$k $xc $cH2 $tG [fcx $d $gk] $gF
    }
}

# MC_p: drain on pbs, source on xa, gate on vkp with MKP
set y [strips pbs $dev(MC) $odd $pin_dy]
drop pbs $spine(pbs) $y
m3 pbs $spine(pbs) $rail(pbs) $y
set ysF [expr {$cF - $pin_dy}]
set xpa [sx $dev(MPA) 1]
strips xa $dev(MC) $even -$pin_dy $xpa
drop xa $spine(xa) $ysF
gate_bar $dev(MC) 0 [expr {$cas_fingers - 1}] 0 bottom
gate_bar $dev(MK) 0 0 0 bottom
set xk [sx $dev(MK) 1]
m2 vkp $gF [fcx $dev(MC) 0] $xk
drop vkp $spine(vkp) $gF
m3 vkp $spine(vkp) $tV $gF
stack vkp $xk $cF
drop vkp $xk $gF
m3 vkp $xk $gF $cF
tie $dev(MK) 0 x1

# MPA: drain jogged down to MC's source run, source on its ring, gate up on pdb's spine
via1 $xpa $cF
jog $xpa $cF $ysF
tie $dev(MPA) 0 x1
set yp [gate_bar $dev(MPA) 0 0 0 top]
set spine(pdb) [fcx $dev(MPA) 0]
stack pdb $spine(pdb) $yp
drop pdb $spine(pdb) $rail(pdb)

# dummies: every terminal on vdd
foreach name {MKL MKR} {
    dummy_gate $dev($name) 0
    tie $dev($name) 0 x1
    tie $dev($name) 1 x2
}

# ---------------------------------------------------------------------------------------------------
# Row D: the mirror in two sub-rows, point-symmetric about the centre, MA_p's fingers in the middle
# ---------------------------------------------------------------------------------------------------
# Each MB_p's two pairs in a sub-row sit six pairs apart, so all four outputs have the same mean
# distance from MA_p.
set pairs(top) {m1_0 m1_1 m1_2 m1_3 xa xa m1_0 m1_1 m1_2 m1_3}
set pairs(bot) {m1_3 m1_2 m1_1 m1_0 xa xa m1_3 m1_2 m1_1 m1_0}
set nf_mir [expr {2 * [llength $pairs(top)] + 2}]
lassign [mos_ring $pfet $mir_w $mir_l $nf_mir] rx1 ry1 rx2 ry2
set xD [expr {($xL + $xR) / 2.0 - ($rx2 - $rx1) / 2.0}]
set cDt [expr {-$well_gap + $ry1}]
set cDb [expr {$cDt + $ry1 - $ring_gap - $ry2}]
set mir(top) [place_mos $pfet $xD $cDt $mir_w $mir_l $nf_mir]
set mir(bot) [place_mos $pfet $xD $cDb $mir_w $mir_l $nf_mir]
set ybot [expr {[dict get $mir(bot) y1] - 0.8}]
rect nwell [expr {[dict get $mir(top) x1] - 0.265}] [expr {[dict get $mir(bot) y1] - 0.265}] \
           [expr {[dict get $mir(top) x2] + 0.265}] [expr {[dict get $mir(top) y2] + 0.265}]

foreach {net dy} {vdd -5.6 xa -4.0 m1_0 -2.4 m1_1 -0.8 m1_2 0.8 m1_3 2.4} {set mdy($net) $dy}
foreach k {0 1 2 3} {set spine(m1_$k) $col(m1,$k)}
set vks [list 0 [expr {$nf_mir}]]
for {set k 1} {$k < $nf_mir} {incr k 2} {lappend vks $k}
foreach side {top bot} {
    set d $mir($side)
    foreach net {xa m1_0 m1_1 m1_2 m1_3} {
        set ks {}
        set j 0
        foreach p $pairs($side) {
            if {$p eq $net} {lappend ks [expr {2 * $j + 2}]}
            incr j
        }
        set y [strips $net $d $ks $mdy($net) $spine($net)]
        drop $net $spine($net) $y
        set run($side,$net) $y
    }
    set y [strips vdd $d $vks $mdy(vdd) $spine(vdd)]
    drop vdd $spine(vdd) $y
    set vdd_run($side) $y
    dummy_gate $d 0
    dummy_gate $d [expr {$nf_mir - 1}]
}
set kc [expr {$nf_mir / 2 - 1}]
set gDt [gate_bar $mir(top) 1 [expr {$nf_mir - 2}] $kc top]
set gDb [gate_bar $mir(bot) 1 [expr {$nf_mir - 2}] $kc bottom]
foreach y [list $gDt $gDb] {
    m2 pbs $y [fcx $mir(top) $kc] $spine(pbs)
    drop pbs $spine(pbs) $y
}

# rings to vdd on the lines between the sub-rows
set yr1 [dict get $mir(bot) y2]
set yr2 [dict get $mir(top) y1]
foreach k [list 0 $kc [expr {$nf_mir - 1}]] {
    via1 [fcx $mir(top) $k] $yr1 h
    via1 [fcx $mir(top) $k] $yr2 h
}
set xa1 [fcx $mir(top) 0]
set xa2 [fcx $mir(top) [expr {$nf_mir - 1}]]
rect metal2 [expr {$xa1 - 0.2}] [expr {$yr1 - 0.16}] [expr {$xa2 + 0.2}] [expr {$yr2 + 0.16}]
lappend m2runs [list vdd [expr {($yr1 + $yr2) / 2.0}] [expr {$xa1 - 0.2}] [expr {$xa2 + 0.2}]]
drop vdd $spine(vdd) [expr {($yr1 + $yr2) / 2.0}]

# columns down into the mirror
foreach k {0 1 2 3} {
    m3 m1_$k $col(m1,$k) $run(bot,m1_$k) $cH2
}
m3 xa $spine(xa) $run(bot,xa) $ysF

# ===================================================================================================
# Spines and ports (the pins on the top edge, the others on the bottom)
# ===================================================================================================
m3 vdd $spine(vdd) $ybot $yH1t
m3 vss $spine(vss) $ybot 0.0
m3 pdn $spine(pdn) $ybot $rail(pdn2)
m3 pdb $spine(pdb) $ybot $yp
m3 pbs $spine(pbs) $ybot $rail(pbs)
m3 vkp $spine(vkp) $ybot $tV
m3 nbs $spine(nbs) $ybot $rail(nbs)

# ---------------------------------------------------------------------------------------------------
# Enables: metal4 from each enable cell to a strip left of the mirror, metal3 down the strip
# ---------------------------------------------------------------------------------------------------
# A vdd column between the strip and the cells shields the enables' columns from the mirror's m1_0
# column and from cell 0's rp. Each metal4 run crosses the cells at right angles, clear of every rail,
# of rp's bars and of the mirror's gates, which still couple a few microns away.
set x [expr {$col(rp,0) - 0.7}]
m3 vdd $x [dict get $mir(bot) y1] $yH1t
drop vdd $x $yH1t
foreach side {top bot} {
    set y $vdd_run($side)
    m2 vdd $y $x [sx $mir($side) 0]
    drop vdd $x $y
}
foreach k {3 2 1 0} {
    set x [expr {$x - 0.7}]
    set col(strip,$k) $x
}
# heights: isrc0_en on its own gate row, isrc1_en in the gap between H's lines, isrc2_en and isrc3_en
# in the well gap between rows G and H
set en_y(0) $enY(0)
set en_y(1) [expr {$yH2t + $ring_gap / 2.0}]
set en_y(2) [expr {($yGt + $yHb) / 2.0 - 0.35}]
set en_y(3) [expr {($yGt + $yHb) / 2.0 + 0.35}]
foreach k {0 1 2 3} {
    set y $en_y($k)
    m3 isrc${k}_en $col(en,$k) $enN($k) $enY($k)
    via3 $col(en,$k) $y
    m4 isrc${k}_en $y $col(strip,$k) $col(en,$k)
    via3 $col(strip,$k) $y
    m3 isrc${k}_en $col(strip,$k) $ybot $y
}

foreach net {vdd vss pdn pdb pbs vkp nbs} {
    set x $spine($net)
    rect metal3 [expr {$x - 0.2}] [expr {$ybot - 0.2}] [expr {$x + 0.2}] [expr {$ybot + 0.4}]
    label $net c metal3
    port make
}
foreach k {0 1 2 3} {
    set x $pin($k)
    rect metal3 [expr {$x - 0.2}] [expr {$ytop - 0.6}] [expr {$x + 0.2}] $ytop
    label isrc$k c metal3
    port make
}
foreach k {0 1 2 3} {
    set x $col(strip,$k)
    rect metal3 [expr {$x - 0.2}] [expr {$ybot - 0.2}] [expr {$x + 0.2}] [expr {$ybot + 0.4}]
    label isrc${k}_en c metal3
    port make
}

# ===================================================================================================
# Check and save
# ===================================================================================================
finish kb_src_bank
quit -noprompt
