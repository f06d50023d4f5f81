# ============================================================================
# kb_core.tcl  Magic layout of kb_core from the kit's devices
# ============================================================================
# Run from the project's root (make layout); writes build/layout/kb_core.mag and its device cells.

# ===================================================================================================
# Sizes (as in ip/kb_ref.spice, ip/kb_vkn.spice, ip/kb_sink.spice)
# ===================================================================================================
set sink_w       12.6    ;# MA, MB: 50.4/2.8 as four fingers of 12.6/2.8
set sink_l       2.8
set sink_fingers 4
set scas_w       1.0     ;# MC, MD: ten fingers of 1/1; MK one of them
set scas_l       1.0
set scas_fingers 10
set ref_w        12.0    ;# MN1, MN2, MNL1, MNL2
set ref_l        6.0
set ncas_w       4.0     ;# kb_ref_ncas, two of them in each NMOS cascode
set ncas_l       1.0
set ncas_fingers 18
set pref_w       15.0    ;# MP1, MP2, MPL1, MPL2: 60/4 as four fingers of 15/4
set pref_l       4.0
set pref_fingers 4
set pcas_w       8.0     ;# kb_ref_pcas, lvt
set pcas_l       0.5
set pcas_fingers 7
set pd_w         0.42    ;# PD pull-downs
set pd_l         1.0
set rs_w         0.69    ;# R0: four segments in series
set rs_l         4.79 
set rs_segments  4
set trim_l       1.95    ;# trim unit res_high_po 2.85 wide, fifteen in series
set trim_units   15
set sw_w         5.0     ;# trim switches: ten fingers of 5/0.15
set sw_l         0.15
set sw_fingers   10
set invp_w       0.84    ;# trim and enable inverters, L 0.5
set invn_w       0.42
set inv_l        0.5
set rampu_w      0.42    ;# XRU: ramp up, pfet
set rampu_l      4.0
set rampd_w      0.42    ;# XRD: ramp down
set rampd_l      4.0
set load_w       0.42    ;# XGD: follower load
set load_l       2.0
set fol_w        0.42    ;# XPS: follower, nfet lvt
set fol_l        0.5
set passp_l      0.5     ;# XPDRP: r's PD pass, pfet at the inverters' W
set cap_w        5.0     ;# XCR: ramp capacitor
set cap_l        5.0

set row_gap      3.0     ;# ring to ring between rows
set ring_gap     0.7     ;# ring to ring within a row; shared rings clash at their contacts
set well_gap     4.0     ;# PMOS row to the NMOS rows
set en_gap       0.7     ;# ring to ring about the enable rows
set en_well_gap  1.0     ;# enable PMOS row to the NMOS below

set here [file dirname [file normalize [info script]]]
set out [file normalize build/layout]
file mkdir $out
cd $out
# device cells are drawn afresh, never read back from an earlier run
foreach f [glob -nocomplain kb_nfet_*.mag kb_pfet_*.mag kb_res_*.mag] {file delete $f}

set prefix    kb
set draw_cell kb_core_draw
source [file join $here draw.tcl]

# ===================================================================================================
# PD devices on the spines
# ===================================================================================================
# PD pull-down with its drain on the spine at x: gate via, source jogged down to its ring's bottom
proc place_pd {net x y} {
    global nfet pd_w pd_l
    lassign [mos_ring $nfet $pd_w $pd_l 1] rx1
    set d [place_mos $nfet [expr {$x - ($pd_l + 0.29) / 2.0 + $rx1}] $y $pd_w $pd_l 1]
    stack $net [sx $d 1] $y
    set xg [expr {[dict get $d x1] - 0.35}]
    strips vss $d {0} 0 $xg
    jog $xg $y [dict get $d y1]
    gate_bar $d 0 0 0
    via1 [dict get $d cx] [dict get $d y1] h
    return $d
}

# PD pass device with its drain on the spine at x and its source one pitch right, both up on metal3
proc place_pass {net src x y} {
    global nfet pd_w pd_l
    lassign [mos_ring $nfet $pd_w $pd_l 1] rx1
    set d [place_mos $nfet [expr {$x + ($pd_l + 0.29) / 2.0 + $rx1}] $y $pd_w $pd_l 1]
    stack $net [sx $d 0] $y
    stack $src [sx $d 1] $y
    gate_bar $d 0 0 0
    via1 [dict get $d cx] [dict get $d y1] h
    return $d
}

# ===================================================================================================
# Floor plan: rows A to F (top) with the enable rows G and H under F, drawn from F down, then the
# trim row T under A
# ===================================================================================================
cellname create kb_core_draw
load kb_core_draw
units internal
snap internal

set nf_smir [expr {9 * $sink_fingers + 2}]
set nf_pmir [expr {4 * $pref_fingers + 2}]

# ring half heights (generator: ring line w/2 + 0.785 nfet, w/2 + 0.83 pfet)
set hA [expr {$pref_w / 2.0 + 0.83}]
set hB [expr {$ref_w / 2.0 + 2 * 0.785 + $ring_gap / 2.0}]
set hC [expr {$ncas_w / 2.0 + 0.785}]
set hD [expr {$sink_w / 2.0 + 0.785}]
set hE [expr {$pd_w / 2.0 + 0.785}]
set hP $hE
set hF [expr {$scas_w / 2.0 + 0.785}]
set yA $hA
set yB [expr {$yA + $hA + $well_gap + $hB}]
set yP [expr {$yB + $hB + $row_gap + $hP}]
set yC [expr {$yP + $hP + $row_gap + $hC}]
set yD [expr {$yC + $hC + $row_gap + $hD}]
set yE [expr {$yD + $hD + $en_gap + $hE}]

# row G: the ramp capacitor beside three lines of small NMOS; row H: the enable PMOS, tops aligned
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set lvt  sky130_fd_pr__pfet_01v8_lvt
set nlvt sky130_fd_pr__nfet_01v8_lvt
set hL 0.0
foreach {w l} [list $rampd_w $rampd_l $load_w $load_l $fol_w $fol_l $invn_w $inv_l] {
    lassign [mos_ring $nfet $w $l 1] rx1 ry1
    set hL [expr {max($hL, -$ry1)}]
}
lassign [mos_ring $nfet $cap_w $cap_l 1] rx1 ry1
set hX [expr {-$ry1}]
lassign [mos_ring $pfet $invp_w $inv_l 1] rx1 ry1
set hH [expr {-$ry1}]
lassign [mos_ring $pfet $rampu_w $rampu_l 1] rx1 ry1
set hU [expr {-$ry1}]
set yGb [expr {$yE + $hE + $en_gap}]
set cA [expr {$yGb + $hL}]
set cB [expr {$cA + 2 * $hL + $ring_gap}]
set cC [expr {$cB + 2 * $hL + $ring_gap}]
set yGt [expr {max($cC + $hL, $yGb + 2 * $hX)}]
set yH [expr {$yGt + $en_well_gap + $hH}]
set yHu [expr {$yH + $hH - $hU}]
set yF [expr {$yH + $hH + $en_gap + $hF}]
set ytop [expr {$yF + $hF + 1.5}]

# ---------------------------------------------------------------------------------------------------
# Row F: sink cascodes, MK between dummies, each cascode under its own pin
# ---------------------------------------------------------------------------------------------------
set x 0.0
foreach name {MD0 MD1 MD2 MD3 MC MKL MK MKR MD4 MD5 MD6 MD7} {
    set nf [expr {[string match MK* $name] ? 1 : $scas_fingers}]
    set dev($name) [place_mos $nfet $x $yF $scas_w $scas_l $nf]
    set x [expr {[dict get $dev($name) x2] + $ring_gap}]
}
set xF1 [dict get $dev(MD0) x1]
set xF2 [dict get $dev(MD7) x2]

set vss_x [expr {$xF1 - 2.5}]
set pdn_x [expr {$xF2 + 2.5}]

set odd  {}
set even {}
for {set k 0} {$k <= $scas_fingers} {incr k} {
    if {$k % 2} {lappend odd $k} else {lappend even $k}
}

# gates on the bottom contacts, away from the pins: MC and MK on vkn, each MD on its own enable (row G)
set gF [gate_y $dev(MD0) bottom]
gate_bar $dev(MC) 0 [expr {$scas_fingers - 1}] 0 bottom
gate_bar $dev(MK) 0 0 0 bottom
m2 vkn $gF [fcx $dev(MC) 0] [sx $dev(MK) 1]
dummy_gate $dev(MKL) 0
dummy_gate $dev(MKR) 0

# cascodes: drains (the pin) above the centre, sources below
set pin_dy 0.3
set ysF [expr {$yF - $pin_dy}]
set spine(xa)  [sx $dev(MC) 2]
set spine(nbs) [sx $dev(MC) [expr {$scas_fingers - 2}]]
foreach j {0 1 2 3 4 5 6 7} {
    set d $dev(MD$j)
    set spine(mid$j) [sx $d 2]
    set y [strips isnk$j $d $odd $pin_dy]
    set px [sx $d [expr {$scas_fingers - 2}]]
    drop isnk$j $px $y
    m3 isnk$j $px $y $ytop
    rect metal3 [expr {$px-0.2}] [expr {$ytop-0.6}] [expr {$px+0.2}] $ytop
    label isnk$j c metal3
    port make
    set y [strips mid$j $d $even -$pin_dy]
    drop mid$j $spine(mid$j) $y
}
set y [strips nbs $dev(MC) $odd $pin_dy]
drop nbs $spine(nbs) $y
set y [strips xa $dev(MC) $even -$pin_dy]
drop xa $spine(xa) $y

# MK: diode on vkn, dummies on vss
set spine(vkn) [sx $dev(MK) 1]
stack vkn $spine(vkn) $ysF
drop vkn $spine(vkn) $gF
# their sources go up to the ring tops, clear of the gate run
set yt [dict get $dev(MK) y2]
set xg [expr {[dict get $dev(MKL) x2] + $ring_gap / 2.0}]
strips vss $dev(MKL) {0 1} -$pin_dy [sx $dev(MK) 0]
via1 [sx $dev(MK) 0] $ysF
jog $xg $ysF $yt
via1 [dict get $dev(MKL) cx] $yt h
m2 vss $yt [dict get $dev(MKL) cx] $xg
set xg [expr {[dict get $dev(MK) x2] + $ring_gap / 2.0}]
strips vss $dev(MKR) {0 1} -$pin_dy $xg
jog $xg $ysF $yt
via1 [dict get $dev(MKR) cx] $yt h
m2 vss $yt [dict get $dev(MKR) cx] $xg

# rings to vss along their bottom lines
set yr [dict get $dev(MD0) y1]
foreach name [array names dev] {via1 [dict get $dev($name) cx] $yr h}
m2 vss $yr $xF2 $vss_x
drop vss $vss_x $yr

# ---------------------------------------------------------------------------------------------------
# Rows H and G: output enables, one cell under each cascode
# ---------------------------------------------------------------------------------------------------
# Row G has the ramp capacitor and three lines of small NMOS (XRD, then XGD and XPS, then XAN and XIN),
# row H has XIP, XAP and XRU in one n-well. Each cell's nets rise on metal3 columns, ena and r on XRD's
# strips and g between XGD and XPS. The en pin rises in the ring gap left of its cascode, so that it
# crosses none of the sink pin's metal.
set yAg  [expr {$yGb + 0.51}]                  ;# r: capacitor gate
set yAt  [expr {$cA + $rampd_w / 2.0 + 0.275}] ;# nbs: XRD gates
set yBg  [expr {$cB - $load_w / 2.0 - 0.275}]  ;# nbs: XGD gates
set yBt  [expr {$cB + $fol_w / 2.0 + 0.275}]   ;# r: XPS gate
set yBC  [expr {$cB + $hL + $ring_gap / 2.0}]  ;# vkn, between the lines
set yCg  [expr {$cC - $invn_w / 2.0 - 0.275}]  ;# enb
set yCt  [expr {$cC + $invn_w / 2.0 + 0.275}]  ;# en
set yHb  [expr {$yH - $hH}]                    ;# vdd, the n-well ties
set yHg  [expr {$yH - $invp_w / 2.0 - 0.32}]   ;# en, enb
set sH   [expr {$yH + 0.25}]                   ;# strips, level with XRU's
set yHt  [expr {$yH + $invp_w / 2.0 + 0.32}]   ;# pbs: XRU gates

foreach list {vssG vddH nbsG vknG pbsH pdbH} {set $list {}}
set yHe  [expr {$yH + $hH}]                    ;# ena, over row H's top line
set yPdb [expr {$yHb - $en_well_gap / 2.0}]    ;# pdb, between rows G and H
foreach k {0 1 2 3 4 5 6 7} {
    set md $dev(MD$k)
    set X [dict get $md x1]

    # row G
    set cap [place_mos $nfet $X [expr {$yGb + $hX}] $cap_w $cap_l 1]
    set xl [expr {[dict get $cap x2] + $ring_gap}]
    set rd [place_mos $nfet $xl $cA $rampd_w $rampd_l 1]
    set gd [place_mos $nfet $xl $cB $load_w $load_l 1]
    set ps [place_mos $nlvt [expr {[dict get $gd x2] + $ring_gap}] $cB $fol_w $fol_l 1]
    set an [place_mos $nfet $xl $cC $invn_w $inv_l 1]
    set in [place_mos $nfet [expr {[dict get $an x2] + $ring_gap}] $cC $invn_w $inv_l 1]
    # row H
    set ip [place_mos $pfet $X $yH $invp_w $inv_l 1]
    set ap [place_mos $pfet [expr {[dict get $ip x2] + $ring_gap}] $yH $invp_w $inv_l 1]
    set ru [place_mos $pfet [expr {[dict get $ap x2] + $ring_gap}] $yHu $rampu_w $rampu_l 1]
    # r's PD pfet pass from ena, at the cell's right end, clear of r's and the next en's columns
    lassign [mos_ring $pfet $invp_w $passp_l 1] rx1 ry1 rx2
    set pp [place_mos $pfet [expr {[dict get $md x2] - ($rx2 - $rx1)}] $yH $invp_w $passp_l 1]
    if {$k == 0} {set wellL [expr {[dict get $ip x1] - 0.265}]}
    set wellR [expr {[dict get $pp x2] + 0.265}]

    set xen  [expr {$X - $ring_gap / 2.0}]
    set xenb [sx $md 1]
    set xena [sx $rd 0]
    set xr   [sx $rd 1]
    set xg   [expr {min(([sx $gd 1] + [sx $ps 0]) / 2.0, $xr - 0.75)}]
    # row E: r's PD pass device one pitch left of the ena column, g's pull-down under its own column
    set col(r,$k) [expr {$xena - ($pd_l + 0.29)}]
    set col(g,$k) $xg

    # rings: G's bottom line to vss, the lines strapped to each other, H's tops strapped
    lappend vssG [dict get $cap cx] [dict get $rd cx]
    set xstrap [expr {[dict get $rd x2] + 0.115}]
    foreach d [list $gd $ps $an $in] {set xstrap [expr {max($xstrap, [dict get $d x2] + 0.115)}]}
    foreach c [list $cA $cB] {
        rect metal1 [expr {$xl - 0.115}] [expr {$c + $hL - 0.115}] $xstrap [expr {$c + $hL + $ring_gap + 0.115}]
    }
    lappend vddH [dict get $ip cx] [dict get $ap cx]
    rect metal1 [expr {[dict get $ip x1] - 0.115}] [expr {$yH + $hH - 0.115}] \
                [expr {[dict get $pp x2] + 0.115}] [expr {$yH + $hH + 0.115}]

    # sources on their own rings
    foreach {d s side} [list $cap 0 x1 $cap 1 x2 $an 1 x2 $in 0 x1 $ip 1 x2 $ap 0 x1] {
        set y [dict get $d cy]
        rect locali [dict get $d $side] [expr {$y - 0.1}] [sx $d $s] [expr {$y + 0.1}]
    }

    # r: capacitor, ramp drains, follower gate
    gate_bar $cap 0 0 0 bottom
    m2 r$k $yAg [fcx $cap 0] $xr
    drop r$k $xr $yAg
    drop r$k $col(r,$k) $yAg
    stack r$k $xr $cA
    gate_bar $ps 0 0 0 top
    m2 r$k $yBt [fcx $ps 0] $xr
    drop r$k $xr $yBt
    via1 [sx $ru 1] $sH
    m2 r$k $sH [sx $ru 1] $xr
    drop r$k $xr $sH
    m3 r$k $xr $yAg $sH
    via1 [sx $pp 0] $sH
    m2 r$k $sH $xr [sx $pp 0]

    # ena: second inverter, ramp sources, follower load
    stack ena$k $xena $cA
    stack ena$k $xena $cB
    stack ena$k $xena $cC
    via1 [sx $ap 1] $sH
    via1 [sx $ru 0] $sH
    m2 ena$k $sH [sx $ap 1] $xena
    drop ena$k $xena $sH
    m3 ena$k $xena $cA $sH
    # the PD pass's source over row H's top line, back to ena's column
    set xps [sx $pp 1]
    stack ena$k $xps $sH
    m3 ena$k $xps $sH $yHe
    drop ena$k $xps $yHe
    m2 ena$k $yHe $xena $xps
    drop ena$k $xena $yHe
    m3 ena$k $xena $sH $yHe

    # pdb: the PD pass's gate, down to its run between rows G and H
    set gpy [gate_bar $pp 0 0 0 bottom]
    set xgp [fcx $pp 0]
    drop pdb $xgp $gpy
    m3 pdb $xgp $gpy $yPdb
    drop pdb $xgp $yPdb
    lappend pdbH $xgp

    # g: follower source, load drain; the cascode's gate
    foreach x [list [sx $gd 1] [sx $ps 0]] {via1 $x $cB}
    m2 g$k $cB [sx $gd 1] [sx $ps 0]
    drop g$k $xg $cB
    set kv [expr {min($scas_fingers - 1, int(($xg - [sx $md 0]) / [dict get $md pitch]))}]
    gate_bar $md 0 [expr {$scas_fingers - 1}] $kv bottom
    m2 g$k $gF [fcx $md $kv] $xg
    drop g$k $xg $gF

    # vkn: follower drain, up between the lines
    via1 [sx $ps 1] $cB
    set xv [expr {[dict get $ps x2] + $ring_gap / 2.0}]
    m2 vkn $cB [sx $ps 1] $xv
    jog $xv $cB $yBC
    lappend vknG $xv

    # nbs: ramp down and load gates
    gate_bar $rd 0 0 0 top
    gate_bar $gd 0 0 0 bottom
    lappend nbsG [fcx $rd 0] [fcx $gd 0]

    # enb: first inverter's drains, second inverter's gates
    via1 [sx $in 1] $cC
    jog [sx $in 1] $cC $yCg
    gate_bar $an 0 0 0 bottom
    m2 enb$k $yCg $xenb [sx $in 1]
    drop enb$k $xenb $yCg
    via1 [sx $ip 0] $sH
    m2 enb$k $sH [sx $ip 0] $xenb
    drop enb$k $xenb $sH
    gate_bar $ap 0 0 0 bottom
    m2 enb$k $yHg $xenb [fcx $ap 0]
    drop enb$k $xenb $yHg
    m3 enb$k $xenb $yCg $sH

    # en: the pin, up to the top edge
    gate_bar $in 0 0 0 top
    m2 isnk${k}_en $yCt $xen [fcx $in 0]
    drop isnk${k}_en $xen $yCt
    gate_bar $ip 0 0 0 bottom
    m2 isnk${k}_en $yHg $xen [fcx $ip 0]
    drop isnk${k}_en $xen $yHg
    m3 isnk${k}_en $xen $yCt $ytop
    set col(en,$k) $xen

    # pbs: ramp up gate
    gate_bar $ru 0 0 0 top
    lappend pbsH [fcx $ru 0]
}

# rails: vss under row G, vdd under row H (its spine on the left edge), nbs, vkn, pbs across
foreach x $vssG {via1 $x $yGb h}
m2 vss $yGb $vss_x [lindex $vssG end]
drop vss $vss_x $yGb
set vdd_e [expr {$vss_x + 1.0}]
foreach x $vddH {via1 $x $yHb h}
m2 vdd $yHb $vdd_e [lindex $vddH end]
drop vdd $vdd_e $yHb
rect nwell $wellL [expr {$yHb - 0.265}] $wellR [expr {$yH + $hH + 0.265}]
foreach y [list $yAt $yBg] {
    m2 nbs $y [tcl::mathfunc::min {*}$nbsG] [tcl::mathfunc::max {*}$nbsG]
    drop nbs $spine(nbs) $y
}
m2 vkn $yBC [lindex $vknG 0] [lindex $vknG end]
drop vkn $spine(vkn) $yBC
m2 pbs $yHt [lindex $pbsH 0] [lindex $pbsH end]
# pdb from its port on a spine left of the vss spine
set pdb_x [expr {$vss_x - 1.0}]
m2 pdb $yPdb $pdb_x [lindex $pdbH end]
drop pdb $pdb_x $yPdb

# ---------------------------------------------------------------------------------------------------
# Row E: PD pull-downs of the sink midpoints and of the enables' r and g, each on its own spine
# ---------------------------------------------------------------------------------------------------
set pdnets {xa mid0 mid1 mid2 mid3 mid4 mid5 mid6 mid7}
foreach k {0 1 2 3 4 5 6 7} {
    lappend pdnets r$k g$k
    set spine(r$k) $col(r,$k)
    set spine(g$k) $col(g,$k)
}
set eL 1e9
set eR -1e9
foreach net $pdnets {
    if {[string match r* $net]} {
        set d [place_pass $net ena[string range $net 1 end] $spine($net) $yE]
    } else {
        set d [place_pd $net $spine($net) $yE]
    }
    set eL [expr {min($eL, [dict get $d x1])}]
    set eR [expr {max($eR, [dict get $d x2])}]
    set pdE($net) $d
}
# the enables' ramp and cascode gate, up to row G and row F
foreach k {0 1 2 3 4 5 6 7} {
    m3 r$k $spine(r$k) $yE $yAg
    m3 g$k $spine(g$k) $yE $gF
    m3 ena$k [expr {$spine(r$k) + $pd_l + 0.29}] $yE $cA
}
set gE [gate_y $pdE(xa)]
m2 pdn $gE $eL $pdn_x
drop pdn $pdn_x $gE
set yr [dict get $pdE(xa) y1]
m2 vss $yr $eR $vss_x
drop vss $vss_x $yr

# ---------------------------------------------------------------------------------------------------
# Row D: sink mirror, one row in common-centroid order, MA's fingers at the centre
# ---------------------------------------------------------------------------------------------------
set pairs {mid7 mid6 mid5 mid4 mid3 mid2 mid1 mid0 xa xa mid0 mid1 mid2 mid3 mid4 mid5 mid6 mid7}
set cF [expr {([dict get $dev(MC) x1] + [dict get $dev(MC) x2]) / 2.0}]
lassign [mos_ring $nfet $sink_w $sink_l $nf_smir] rx1 ry1 rx2 ry2
set smir [place_mos $nfet [expr {$cF - ($rx2 - $rx1) / 2.0}] $yD $sink_w $sink_l $nf_smir]

# midpoint runs, one height each, joining each unit's mirrored fingers and reaching its spine
set dy -3.2
foreach net {xa mid0 mid1 mid2 mid3 mid4 mid5 mid6 mid7} {
    set ks {}
    set j 0
    foreach p $pairs {
        if {$p eq $net} {lappend ks [expr {2 * $j + 2}]}
        incr j
    }
    set y [strips $net $smir $ks $dy $spine($net)]
    drop $net $spine($net) $y
    m3 $net $spine($net) $y $yE
    m3 $net $spine($net) $yE $ysF
    set dy [expr {$dy + 0.8}]
}
set ks {0 38}
for {set k 1} {$k < $nf_smir} {incr k 2} {lappend ks $k}
set y [strips vss $smir $ks -4.0 $vss_x]
drop vss $vss_x $y
set yr [dict get $smir y1]
foreach k {0 19 38} {via1 [sx $smir $k] $yr h}
m2 vss $yr [sx $smir 38] $vss_x
drop vss $vss_x $yr
dummy_gate $smir 0
dummy_gate $smir [expr {$nf_smir - 1}]
set kc [expr {$nf_smir / 2 - 1}]
set gD [gate_bar $smir 1 [expr {$nf_smir - 2}] $kc]
m2 nbs $gD [fcx $smir $kc] $spine(nbs)
drop nbs $spine(nbs) $gD

# ---------------------------------------------------------------------------------------------------
# Row C: NMOS cascodes of the reference
# ---------------------------------------------------------------------------------------------------
set cW [expr {$ncas_fingers * ($ncas_l + 0.29) + 1.14}]
set x [expr {$cF - 1.5 * $cW - 8.0}]
foreach name {MNC1 MNC2 MNLC1} {
    set dev($name) [place_mos $nfet $x $yC $ncas_w $ncas_l $ncas_fingers]
    set x [expr {[dict get $dev($name) x2] + $ring_gap}]
}
set cL [dict get $dev(MNC1) x1]
set codd {}
set ceven {}
for {set k 0} {$k <= $ncas_fingers} {incr k} {
    if {$k % 2} {lappend codd $k} else {lappend ceven $k}
}
set gC [gate_y $dev(MNC1)]
foreach name {MNC1 MNC2 MNLC1} {gate_bar $dev($name) 0 [expr {$ncas_fingers - 1}] 0}
m2 vkn $gC [fcx $dev(MNC1) 0] [expr {max([fcx $dev(MNLC1) 0], $spine(vkn))}]
drop vkn $spine(vkn) $gC

# each cascode's own runs: drains above the centre, sources below, spines within the device
set cdy 0.6
set kd [expr {$ncas_fingers / 2}]
set ks [expr {(3 * $ncas_fingers) / 4}]
foreach {name dnet snet} {MNC1 nb n1d MNC2 pb n2d MNLC1 pbs l1n} {
    set spine($dnet) [sx $dev($name) $kd]
    set spine($snet) [sx $dev($name) $ks]
    set y [strips $dnet $dev($name) $codd $cdy]
    drop $dnet $spine($dnet) $y
    set srow($snet) [expr {$yC - $cdy}]
    set sdev($snet) $dev($name)
}

foreach net {n1d n2d l1n} {
    set y [strips $net $sdev($net) $ceven [expr {$srow($net) - $yC}] $spine($net)]
    drop $net $spine($net) $y
    m3 $net $spine($net) $y $yP
}
set yr [dict get $dev(MNC1) y1]
foreach name {MNC1 MNC2 MNLC1} {via1 [dict get $dev($name) cx] $yr h}
m2 vss $yr [dict get $dev(MNLC1) cx] $vss_x
drop vss $vss_x $yr

# ---------------------------------------------------------------------------------------------------
# Row P: PD pull-downs of the reference's midpoints, each on its own net's spine
# ---------------------------------------------------------------------------------------------------
set x [dict get $dev(MNLC1) x2]
foreach net {p1m l1m l2m} {
    set x [expr {$x + 3.0}]
    set spine($net) $x
}
foreach net {n1d n2d l1n p1m l1m l2m} {set pdP($net) [place_pd $net $spine($net) $yP]}
set gP [gate_y $pdP(n1d)]
m2 pdn $gP [fcx $pdP(n1d) 0] $pdn_x
drop pdn $pdn_x $gP
set yr [dict get $pdP(n1d) y1]
m2 vss $yr [dict get $pdP(l2m) x2] $vss_x
drop vss $vss_x $yr

# ---------------------------------------------------------------------------------------------------
# Row B: reference NMOS in two sub-rows, common-centroid about the row's centre; RS beside
# ---------------------------------------------------------------------------------------------------
# Every device is made of 6/6 halves: MN1, MNL1 and MNL2 two each, MN2 eight. Each device's halves
# are point-symmetric about the centre between the sub-rows, MN1's stacked at the centre column with
# MNL1's beside them, so a linear gradient in either direction leaves the legs' ratio to MN1 alone.
set bW [expr {$ref_l + 0.29 + 1.14}]
set half_w [expr {$ref_w / 2.0}]
set hh [expr {$half_w / 2.0 + 0.785}]
set yBt [expr {$yB + $ring_gap / 2.0 + $hh}]
set yBb [expr {$yB - $ring_gap / 2.0 - $hh}]
set rowB(top) {DT0 MN2A MN2B MNL2A MN1A MNL1A MN2C MN2D DT1}
set rowB(bot) {DB0 MN2E MN2F MNL1B MN1B MNL2B MN2G MN2H DB1}
set bL [expr {$cF - 4.5 * $bW}]
foreach side {top bot} cy [list $yBt $yBb] {
    set x $bL
    foreach name $rowB($side) {
        set dev($name) [place_mos $nfet $x $cy $half_w $ref_l 1]
        set x [expr {[dict get $dev($name) x2] + $ring_gap}]
    }
}

# R0: six segments, dummies at both ends, centred between the sub-rows
set rcell [device_cell sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $rs_w]] \
    [list l $rs_l nx [expr {$rs_segments + 2}] viagt 100 viagb 100]]
lassign [ring_of $rcell] rx1 ry1 rx2 ry2
set rcx [expr {$x - $rx1}]
load kb_core_draw
box values 0 0 0 0
getcell $rcell child 0 0 parent [iu $rcx] [iu $yB]
set rpitch 1.17
proc seg_x {i} {
    global rcx rpitch rs_segments
    return [expr {$rcx + ($i - ($rs_segments + 1) / 2.0) * $rpitch}]
}
set pad_top [expr {$yB + $rs_l / 2.0 - 0.08 + 0.5}]
set pad_bot [expr {$yB - $rs_l / 2.0 + 0.08 - 0.5}]
# series: 1-2 top, 2-3 bottom, 3-4 top
for {set i 1} {$i < $rs_segments} {incr i} {
    set yp [expr {$i % 2 ? $pad_top : $pad_bot}]
    rect metal1 [expr {[seg_x $i] - 0.2}] [expr {$yp - 0.25}] [expr {[seg_x [expr {$i+1}]] + 0.2}] [expr {$yp + 0.25}]
}

# runs: the bottom sub-row's vss, n2s and rt3 on R0's bottom heads (via centres from rs_l/2 + 0.13 to
# rs_l/2 + 1.85 below the centre), its drains under them; the top sub-row's runs about its centre
set tr(bot,vss) [expr {$yB - $rs_l / 2.0 - 1.7}]
set tr(bot,n2s) [expr {$yB - $rs_l / 2.0 - 1.1}]
set tr(bot,rt3) [expr {$yB - $rs_l / 2.0 - 0.5}]
foreach {net k} {vkp 1 l1n 2 n1d 3 n2d 4} {set tr(bot,$net) [expr {$tr(bot,vss) - 0.6 * $k}]}
foreach {net k} {vss -2.5 n2s -1.5 n2d -0.5 n1d 0.5 l1n 1.5 vkp 2.5} {set tr(top,$net) [expr {$yBt + 0.6 * $k}]}
set conn {DB0 {vss vss} DT0 {vss vss} DB1 {vss vss} DT1 {vss vss} MN1A {vss n1d} MN1B {vss n1d}
          MNL1A {vss l1n} MNL1B {vss l1n} MNL2A {vss vkp} MNL2B {vss vkp}}
foreach name {MN2A MN2B MN2C MN2D MN2E MN2F MN2G MN2H} {lappend conn $name {n2s n2d}}
foreach side {top bot} {
    foreach net {vss n2s rt3 n1d n2d l1n vkp} {set pts($side,$net) {}}
    foreach name $rowB($side) {
        lassign [dict get $conn $name] s d
        lappend pts($side,$s) [list $dev($name) 0]
        lappend pts($side,$d) [list $dev($name) 1]
    }
}
lappend pts(bot,vss) bot0 bot[expr {$rs_segments + 1}]
lappend pts(bot,n2s) bot1
lappend pts(bot,rt3) bot$rs_segments
# rt3 leaves R0 on a spine of its own, down to the trim row; n2s joins its sub-rows on its own spine
set spine(rt3) [expr {$rcx + $rx2 + 1.0}]
set spine(n2s) [expr {[dict get $dev(MN2H) x2] + $ring_gap / 2.0}]
# the bottom sub-row's vkp joins the top one on a short spine, clear of R0's heads
set vkp_join [expr {[dict get $dev(MNL2B) x2] + $ring_gap / 2.0}]
foreach side {top bot} {
    foreach net {vss n2s rt3 n1d n2d l1n vkp} {
        if {$pts($side,$net) eq {}} continue
        set y $tr($side,$net)
        set xs {}
        foreach p $pts($side,$net) {
            if {[string match bot* $p]} {
                set xx [seg_x [string range $p 3 end]]
            } else {
                set xx [sx [lindex $p 0] [lindex $p 1]]
            }
            via1 $xx $y
            lappend xs $xx
        }
        if {$net eq "vss"} {lappend xs $vss_x}
        if {[info exists spine($net)]} {lappend xs $spine($net)}
        if {$net eq "vkp"} {lappend xs $vkp_join}
        m2 $net $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
        set trB($side,$net) $y
    }
}
foreach side {top bot} {drop vss $vss_x $trB($side,vss)}
foreach side {top bot} {drop n2s $spine(n2s) $trB($side,n2s)}
m3 n2s $spine(n2s) $trB(bot,n2s) $trB(top,n2s)
foreach side {top bot} {drop vkp $vkp_join $trB($side,vkp)}
m3 vkp $vkp_join $trB(bot,vkp) $trB(top,vkp)
set trB(rt3) $trB(bot,rt3)
set trB(vkp) $trB(top,vkp)

# rings to vss: the bottom sub-row's bottom line, and the two lines between the sub-rows
set yr [dict get $dev(MN1B) y1]
set yr1 [dict get $dev(MN1B) y2]
set yr2 [dict get $dev(MN1A) y1]
foreach name $rowB(bot) {via1 [dict get $dev($name) cx] $yr h}
foreach name $rowB(bot) {via1 [dict get $dev($name) cx] $yr1 h}
foreach name $rowB(top) {via1 [dict get $dev($name) cx] $yr2 h}
via1 $rcx [expr {$yB + $ry1}] h
jog $rcx [expr {$yB + $ry1}] $yr
m2 vss $yr $rcx $vss_x
drop vss $vss_x $yr
set xe [dict get $dev(DB1) cx]
rect metal2 [expr {$vss_x - 0.2}] [expr {$yr1 - 0.16}] [expr {$xe + 0.2}] [expr {$yr2 + 0.16}]
lappend m2runs [list vss [expr {($yr1 + $yr2) / 2.0}] [expr {$vss_x - 0.2}] [expr {$xe + 0.2}]]
drop vss $vss_x [expr {($yr1 + $yr2) / 2.0}]
foreach net {n1d n2d l1n} {
    foreach side {top bot} {drop $net $spine($net) $trB($side,$net)}
    m3 $net $spine($net) $trB(bot,$net) $srow($net)
}
# dummy segments' tops to vss
set yt [expr {$yB + $rs_l / 2.0 + 1.7}]
foreach i [list 0 [expr {$rs_segments + 1}]] {via1 [seg_x $i] $yt}
m2 vss $yt [seg_x 0] [seg_x [expr {$rs_segments + 1}]]
jog [seg_x 0] $yt [expr {$yB + $ry2}]
via1 [seg_x 0] [expr {$yB + $ry2}] h

# gates: nb, on the outer contacts of each sub-row
set gBt [gate_y $dev(MN1A) top]
set gBb [gate_y $dev(MN1B) bottom]
foreach side {top bot} g [list $gBt $gBb] {
    set active [lrange $rowB($side) 1 end-1]
    foreach name $active {gate_bar $dev($name) 0 0 0 $side}
    dummy_gate $dev([lindex $rowB($side) 0]) 0
    dummy_gate $dev([lindex $rowB($side) end]) 0
    m2 nb $g [expr {min([fcx $dev([lindex $active 0]) 0], $spine(nb))}] \
             [expr {max([fcx $dev([lindex $active end]) 0], $spine(nb))}]
    drop nb $spine(nb) $g
}
set gB $gBb
m3 nb $spine(nb) $gBb [expr {$yC + $cdy}]

# ---------------------------------------------------------------------------------------------------
# Row A: PMOS mirror in one n-well, common-centroid, lvt cascodes beside it
# ---------------------------------------------------------------------------------------------------
set ppairs {l2m pb p1m l1m l1m p1m pb l2m}
set pmir [place_mos $pfet [expr {$bL - 1.0}] $yA $pref_w $pref_l $nf_pmir]
set x [expr {[dict get $pmir x2] + $ring_gap}]
foreach name {MPC1 MPLC1 MPLC2} {
    set dev($name) [place_mos $lvt $x $yA $pcas_w $pcas_l $pcas_fingers]
    set x [expr {[dict get $dev($name) x2] + $ring_gap}]
}
set podd {}
set peven {}
for {set k 0} {$k <= $pcas_fingers} {incr k} {
    if {$k % 2} {lappend podd $k} else {lappend peven $k}
}
set spine(vkp) [sx $dev(MPLC1) 3]

# one n-well over the row
rect nwell [expr {[dict get $pmir x1] - 0.265}] [expr {[dict get $pmir y1] - 0.265}] \
           [expr {[dict get $dev(MPLC2) x2] + 0.265}] [expr {[dict get $pmir y2] + 0.265}]

# n-well ties of the cascodes, down to the mirror's ring
set yr [dict get $dev(MPC1) y1]
set ypm [dict get $pmir y1]
set xg [expr {[dict get $pmir x2] + $ring_gap / 2.0}]
foreach name {MPC1 MPLC1 MPLC2} {via1 [dict get $dev($name) cx] $yr h}
m2 vdd $yr $xg [dict get $dev(MPLC2) cx]
jog $xg $yr $ypm
via1 [expr {[dict get $pmir x2] - 0.6}] $ypm h
m2 vdd $ypm [expr {[dict get $pmir x2] - 0.6}] $xg

# vdd: sources and dummies, down to the ring at the port
set vdd_x [expr {[dict get $pmir x1] + 1.0}]
set ks [list 0 $nf_pmir]
for {set k 1} {$k < $nf_pmir} {incr k 2} {lappend ks $k}
set y [strips vdd $pmir $ks [expr {0.9 - $pref_w / 2.0}] $vdd_x]
jog $vdd_x $y $ypm
dummy_gate $pmir 0
dummy_gate $pmir [expr {$nf_pmir - 1}]

# drains of the mirror and the cascodes
# six runs shared with the cascodes, spread over their width
set half [expr {$pcas_w / 2.0 - 0.45}]
foreach net {p1m l1m l2m nb nbs vkn} i {0 1 2 3 4 5} {
    set pdy($net) [expr {-$half + $i * 2.0 * $half / 5.0}]
}
set pdy(pb) [expr {1.9 - $pref_w / 2.0}]
foreach net {pb p1m l1m l2m} {
    set dy $pdy($net)
    set ks {}
    set j 0
    foreach p $ppairs {
        if {$p eq $net} {lappend ks [expr {2 * $j + 2}]}
        incr j
    }
    set ext {}
    if {[info exists spine($net)]} {lappend ext $spine($net)}
    set cas [dict get {pb {} p1m MPC1 l1m MPLC1 l2m MPLC2} $net]
    if {$cas ne ""} {
        set y [expr {$yA + $dy}]
        foreach k $peven {via1 [sx $dev($cas) $k] $y; lappend ext [sx $dev($cas) $k]}
    }
    set y [strips $net $pmir $ks $dy {*}$ext]
    drop $net $spine($net) $y
    if {$net ne "pb"} {m3 $net $spine($net) $y $yC}
    set trA($net) $y
}
foreach {name net} {MPC1 nb MPLC1 nbs MPLC2 vkn} {
    set y [strips $net $dev($name) $podd $pdy($net) $spine($net)]
    drop $net $spine($net) $y
    set trA($net) $y
}

# gates: pb on the mirror, vkp on the cascodes
set gA [gate_bar $pmir 1 [expr {$nf_pmir - 2}] 5]
m2 pb $gA [fcx $pmir 5] $spine(pb)
drop pb $spine(pb) $gA
set gAc [gate_y $dev(MPC1)]
foreach name {MPC1 MPLC1 MPLC2} {gate_bar $dev($name) 0 [expr {$pcas_fingers - 1}] 3}
m2 vkp $gAc [fcx $dev(MPC1) 3] [fcx $dev(MPLC2) 3]
drop vkp $spine(vkp) $gAc
m2 vkp $trB(vkp) [sx $dev(MNL2A) 1] $spine(vkp)
drop vkp $spine(vkp) $trB(vkp)

# ---------------------------------------------------------------------------------------------------
# Row T: trim, one inverter and one switch a bit, then the unit array
# ---------------------------------------------------------------------------------------------------
# Each bit is [pfet nfet] [switch]; the array's top heads sit level with the switches' strips, so
# that the four taps run straight across on metal2.
set hT [expr {$sw_w / 2.0 + 0.785}]
set yT [expr {-$row_gap - $hT}]
set tdy  -1.2                              ;# array centre below the switches
set idy  -1.8                              ;# inverter centre below the switches
set trh(rt0) 0.0
set trh(rt1) 0.5
set trh(rt2) 1.0
set trh(rt3) 1.5
set swnets {0 {rt0 vss} 1 {rt1 rt0} 2 {rt2 rt1} 3 {rt3 rt2}}

set yI [expr {$yT + $idy}]
set yvdd [expr {$yI + $invp_w / 2.0 + 0.83}]
set ygp [expr {$yI + $invp_w / 2.0 + 0.32}]
set ygn [expr {$yI + $invn_w / 2.0 + 0.275}]
set yvss [expr {$yT - $hT}]
set ysw0 [expr {$yT - 2.3}]
foreach net {rt0 rt1 rt2 rt3} {set tpts($net) {}}
lassign [mos_ring $nfet $invn_w $inv_l 1] nrx1
set x 0.5
foreach k {0 1 2 3} {
    # inverter: pfet and nfet side by side, sources strapped to their rings
    set ip [place_mos $pfet $x $yI $invp_w $inv_l 1]
    set xp [dict get $ip cx]
    set in [place_mos $nfet [expr {$xp + 3.0 + $nrx1}] $yI $invn_w $inv_l 1]
    set xn [dict get $in cx]
    # the ring's sides carry local interconnect only
    foreach d [list $ip $in] {
        rect locali [dict get $d x1] [expr {$yI - 0.1}] [sx $d 0] [expr {$yI + 0.1}]
    }
    via1 [sx $ip 1] $yI
    via1 [sx $in 1] $yI
    via1 $xp $ygp h
    via1 $xn $ygn h
    rect metal2 [expr {$xn - 0.16}] [expr {$ygn - 0.16}] [expr {$xn + 0.16}] $ygp
    m2 trim$k $ygp $xp $xn
    set tx($k) [expr {($xp + $xn) / 2.0}]
    drop trim$k $tx($k) $ygp
    via1 $xp $yvdd h
    set yn1 [dict get $in y1]
    via1 $xn $yn1 h
    jog $xn $yn1 $yvss
    lappend invx $xp

    # switch: a on the even strips, b on the odd; gate contacts alternate, so both bars are used
    set sw [place_mos $nfet [expr {[dict get $in x2] + $ring_gap}] $yT $sw_w $sw_l $sw_fingers]
    lassign [dict get $swnets $k] a b
    for {set s 0} {$s <= $sw_fingers} {incr s} {
        set net [expr {$s % 2 ? $b : $a}]
        if {$net eq "vss"} {
            via1 [sx $sw $s] $ysw0
        } else {
            via1 [sx $sw $s] [expr {$yT + $trh($net)}]
            lappend tpts($net) [sx $sw $s]
        }
    }
    if {$b eq "vss"} {
        set xj [expr {[dict get $sw x2] + 0.55}]
        m2 vss $ysw0 [sx $sw 1] $xj
        jog $xj $ysw0 $yvss
    }
    set kv [expr {$sw_fingers / 2}]
    set xr [fcx $sw $kv]
    set ygt [gate_bar $sw 0 [expr {$sw_fingers - 1}] $kv top]
    set ygb [gate_bar $sw 0 [expr {$sw_fingers - 1}] $kv bottom]
    drop sw$k $xr $ygt
    drop sw$k $xr $ygb
    m3 sw$k $xr $ygb $ygt
    m2 sw$k $yI [sx $ip 1] $xr
    drop sw$k $xr $yI
    via1 [dict get $sw cx] $yvss h
    set x [expr {[dict get $sw x2] + 1.1}]
}
set x [expr {$x - 1.1 + $ring_gap}]

# unit array: dummy, u1 .. u15, dummy; serpentine, so every tap is on a top head
set tcell [device_cell sky130_fd_pr__res_high_po_2p85 \
    [list l $trim_l nx [expr {$trim_units + 2}] viagt 100 viagb 100]]
lassign [ring_of $tcell] rx1 ry1 rx2 ry2
set tcx [expr {$x - $rx1}]
set tcy [expr {$yT + $tdy}]
load kb_core_draw
box values 0 0 0 0
getcell $tcell child 0 0 parent [iu $tcx] [iu $tcy]
set tpitch 3.33
proc unit_x {i} {
    global tcx tpitch trim_units
    return [expr {$tcx + ($i - ($trim_units + 1) / 2.0) * $tpitch}]
}
set head [expr {$trim_l / 2.0 - 0.08}]
for {set i 1} {$i < $trim_units} {incr i} {
    set yp [expr {$tcy + ($i % 2 ? -1 : 1) * ($head + 0.5)}]
    rect metal1 [expr {[unit_x $i] - 0.2}] [expr {$yp - 0.25}] [expr {[unit_x [expr {$i+1}]] + 0.2}] [expr {$yp + 0.25}]
}
# taps: rt3 on u1, rt2 after u8, rt1 after u12, rt0 after u14; u15's bottom on vss
foreach {net i} {rt3 1 rt2 8 rt1 12 rt0 14} {
    via1 [unit_x $i] [expr {$yT + $trh($net)}]
    lappend tpts($net) [unit_x $i]
}
lappend tpts(rt3) $spine(rt3)
foreach net {rt0 rt1 rt2 rt3} {
    m2 $net [expr {$yT + $trh($net)}] [tcl::mathfunc::min {*}$tpts($net)] [tcl::mathfunc::max {*}$tpts($net)]
}
drop rt3 $spine(rt3) $trB(rt3)
m3 rt3 $spine(rt3) [expr {$yT + $trh(rt3)}] $trB(rt3)
drop rt3 $spine(rt3) [expr {$yT + $trh(rt3)}]
# dummies strapped to the ring at both ends
foreach i [list 0 [expr {$trim_units + 1}]] {
    foreach s {-1 1} {
        rect metal1 [expr {[unit_x $i] - 0.5}] [expr {$tcy + $s * ($head + 2.0)}] \
                    [expr {[unit_x $i] + 0.5}] [expr {$tcy + $s * $ry2}]
    }
}
foreach i [list 0 $trim_units [expr {$trim_units + 1}]] {via1 [unit_x $i] $yvss}
m2 vss $yvss $vss_x [unit_x [expr {$trim_units + 1}]]
drop vss $vss_x $yvss
m2 vdd $yvdd $vdd_e [tcl::mathfunc::max $vdd_x {*}$invx]
drop vdd $vdd_x $yvdd
drop vdd $vdd_e $yvdd
set ybot [expr {$tcy + $ry1 - 1.5}]

# ===================================================================================================
# Spines and ports (sink and enable pins on the top edge, the others on the bottom)
# ===================================================================================================
m3 pb   $spine(pb)   $ybot [expr {$yC + $cdy}]
m3 nb   $spine(nb)   $ybot [expr {$yC + $cdy}]
m3 nbs  $spine(nbs)  $ybot [expr {$yF + $pin_dy}]
m3 vkn  $spine(vkn)  $ybot $ysF
m3 vkp  $spine(vkp)  $ybot $trB(vkp)
m3 pbs  $spine(pbs)  $ybot $yHt
drop pbs $spine(pbs) $yHt
m3 pdn  $pdn_x       $ybot $gE
m3 vss  $vss_x       $ybot [dict get $dev(MD0) y1]

set yv [dict get $pmir y1]
via1 $vdd_x $yv h
drop vdd $vdd_x $yv
m3 vdd $vdd_x $ybot $yv
m3 vdd $vdd_e $yvdd $yHb
m3 pdb $pdb_x $ybot $yPdb

foreach {net x} [list vdd $vdd_x vss $vss_x pdb $pdb_x pdn $pdn_x nb $spine(nb) pb $spine(pb) \
                    nbs $spine(nbs) vkn $spine(vkn) pbs $spine(pbs) vkp $spine(vkp)] {
    rect metal3 [expr {$x - 0.2}] [expr {$ybot - 0.2}] [expr {$x + 0.2}] [expr {$ybot + 0.4}]
    label $net c metal3
    port make
}
# trim ports after the others, in the schematic's order
foreach k {0 1 2 3} {
    set x $tx($k)
    m3 trim$k $x $ybot $ygp
    rect metal3 [expr {$x - 0.2}] [expr {$ybot - 0.2}] [expr {$x + 0.2}] [expr {$ybot + 0.4}]
    label trim$k c metal3
    port make
}

# enables after the trim, at the top edge
foreach k {0 1 2 3 4 5 6 7} {
    set x $col(en,$k)
    rect metal3 [expr {$x - 0.2}] [expr {$ytop - 0.6}] [expr {$x + 0.2}] $ytop
    label isnk${k}_en c metal3
    port make
}

# ===================================================================================================
# Check and save
# ===================================================================================================
finish kb_core
quit -noprompt
