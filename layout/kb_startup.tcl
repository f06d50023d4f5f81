# ============================================================================
# kb_startup.tcl  Magic layout of kb_startup from the kit's devices
# ============================================================================
# Run from the project's root; writes build/layout/kb_startup.mag and its device cells.

# ===================================================================================================
# Sizes (as in ip/kb_startup.spice)
# ===================================================================================================
set unit_w   1.0     ;# MS, MSW, MR1, MR2, INV, REL1
set unit_l   1.0
set pu_w     1.0     ;# MPU1, MPU2
set pu_l     20.0
set pu3_w    0.42    ;# MPU3
set pu3_l    4.0
set kick_w   1.0     ;# MIN, MIK, MIP
set kick_l   8.0
set mt_w     4.0     ;# MT
set mt_l     4.0
set rel2p_w  1.0     ;# REL2P
set rel2n_w  0.5     ;# REL2N
set rel2_l   0.5
set mhn_w    2.0     ;# MHN
set mhp_w    4.0     ;# MHP
set mh_l     0.5
set ct_w     14.0    ;# CT
set ct_l     14.0

set ring_gap 0.7     ;# ring to ring within a row and between PMOS rows
set well_gap 1.0     ;# PMOS ring to NMOS ring

set here [file dirname [file normalize [info script]]]
set out [file normalize build/layout]
file mkdir $out
cd $out
# only this block's cells are drawn afresh; the other blocks share the folder
foreach f [glob -nocomplain kb_startup_*.mag] {file delete $f}

set prefix    kb_startup
set draw_cell kb_startup_draw
source [file join $here draw.tcl]

# ===================================================================================================
# Procedures of the start-up
# ===================================================================================================
# gate bar between the strips (top or bottom contacts), with its via at x (the centre by default)
proc gate_bar {d side {x ""}} {
    set y [gate_y $d $side]
    set e [expr {$side eq "top" ? 0.0 : 0.01}]
    rect metal1 [expr {[sx $d 0] + 0.165}] [expr {$y - 0.12 + $e}] \
                [expr {[sx $d 1] - 0.165}] [expr {$y + 0.11 + $e}]
    if {$x eq ""} {set x [dict get $d cx]}
    via1 $x $y h
    return $y
}

# source strip to its own ring side on local interconnect
proc tie {d k} {
    set y [dict get $d cy]
    set side [expr {$k == 0 ? "x1" : "x2"}]
    rect locali [dict get $d $side] [expr {$y - 0.1}] [sx $d $k] [expr {$y + 0.1}]
}

# neighbouring rings joined across their gap on local interconnect
proc join_rings {a b y} {
    rect locali [expr {[dict get $a x2] - 0.085}] [expr {$y - 0.1}] \
                [expr {[dict get $b x1] + 0.085}] [expr {$y + 0.1}]
}

# metal1 from one ring line to another one at x
proc bridge {x y1 y2} {
    rect metal1 [expr {$x - 0.25}] [expr {min($y1,$y2) - 0.115}] [expr {$x + 0.25}] [expr {max($y1,$y2) + 0.115}]
}

# ===================================================================================================
# Floor plan
# ===================================================================================================
# Rows from the bottom: N4 (start-up NMOS), band 3 (release NMOS left, release PMOS right), P2 and P1
# (pull-ups, with the 1/20 devices along the long side). CT sits over the right half; its bottom plate
# keeps unrelated metal3 1.34 um away from the capacitor, so every spine and port is in the left half.
cellname create kb_startup_draw
load kb_startup_draw
snap internal

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

set cy4 0.0
set cy3 [expr {$cy4 + $unit_w / 2.0 + 0.785 + $well_gap + $mt_w / 2.0 + 0.83}]
set cy2 [expr {$cy3 + $mt_w / 2.0 + 0.83 + $ring_gap + $pu_w / 2.0 + 0.83}]
set cy1 [expr {$cy2 + 2 * ($pu_w / 2.0 + 0.83) + $ring_gap}]
# release NMOS: gate and strip rows level with the band's runs
set cyN  [expr {$cy3 + 0.045}]
set cyR2 [expr {$cy3 + 0.225}]
set cyMH [expr {$cy3 + 0.975}]

proc row {kind y x0 list} {
    global dev ring_gap
    set x $x0
    foreach {name w l} $list {
        set dev($name) [place_mos $kind $x $y $w $l]
        set x [expr {[dict get $dev($name) x2] + $ring_gap}]
    }
}

# P1 and P2, the 1/20 devices at the right
row $pfet $cy1 0.0 [list MIP $kick_w $kick_l MPU1 $pu_w $pu_l]
set xR [dict get $dev(MPU1) x2]
set xPU [dict get $dev(MPU1) x1]
row $pfet $cy2 0.0 [list INVP $unit_w $unit_l MPU3 $pu3_w $pu3_l]
row $pfet $cy2 $xPU [list MPU2 $pu_w $pu_l]

# band 3: release NMOS from the left, release PMOS ending at the right edge
set x 0.0
foreach {name w l y} [list MR2 $unit_w $unit_l $cyN MR1 $unit_w $unit_l $cyN REL1N $unit_w $unit_l $cyN \
                          REL2N $rel2n_w $rel2_l $cyR2 MHN $mhn_w $mh_l $cyMH] {
    set dev($name) [place_mos $nfet $x $y $w $l]
    set x [expr {[dict get $dev($name) x2] + $ring_gap}]
}
set p3w [expr {($mt_l + 1.43) + ($unit_l + 1.43) + 2 * ($rel2_l + 1.43) + 3 * $ring_gap}]
row $pfet $cy3 [expr {$xR - $p3w}] [list MT $mt_w $mt_l REL1P $unit_w $unit_l REL2P $rel2p_w $rel2_l MHP $mhp_w $mh_l]

# N4: the small NMOS from the left, MIN and MIK ending at the right edge
row $nfet $cy4 0.0 [list INVN $unit_w $unit_l MSW $unit_w $unit_l MS $unit_w $unit_l]
set kw [expr {$kick_l + 1.43}]
row $nfet $cy4 [expr {$xR - 2 * $kw - $ring_gap}] [list MIN $kick_w $kick_l MIK $kick_w $kick_l]

# ---------------------------------------------------------------------------------------------------
# Spines (metal3, left half) and runs (metal2) of each row, relative to the row centre
# ---------------------------------------------------------------------------------------------------
set spine(vdd) 0.9
set spine(stb) [sx $dev(INVN) 1]
set spine(pdn) [expr {([dict get $dev(INVN) x2] + [dict get $dev(MSW) x1]) / 2.0}]
set spine(st)  [dict get $dev(MSW) cx]
set spine(vkn) [dict get $dev(MS) cx]
set spine(nb)  [sx $dev(MIP) 1]
set spine(vss) [expr {$spine(nb) + 0.72}]
set spine(pb)  [expr {$spine(vss) + 0.74}]
set spine(vkp) [expr {$spine(pb) + 0.74}]
set spine(nbs) [sx $dev(MHN) 1]
set spine(pbs) [expr {$spine(nbs) + 0.72}]
set spine(tm)  $spine(pbs)

# ===================================================================================================
# P1: MIP and MPU1
# ===================================================================================================
tie $dev(MIP) 0
tie $dev(MPU1) 0
join_rings $dev(MIP) $dev(MPU1) $cy1
stack nb $spine(nb) [expr {$cy1 + 0.3}]
set g [gate_bar $dev(MIP) bottom $spine(stb)]
drop stb $spine(stb) $g
set xg [expr {[sx $dev(MPU1) 0] + 0.6}]
set g [gate_bar $dev(MPU1) top $xg]
m2 vss $g $xg $spine(vss)
drop vss $spine(vss) $g
set vss_top $g

# ===================================================================================================
# P2: INVP, MPU3 and MPU2
# ===================================================================================================
tie $dev(INVP) 0
join_rings $dev(INVP) $dev(MPU3) $cy2
join_rings $dev(MPU3) $dev(MPU2) $cy2

# stb: the inverter's drain; st: its gate and MPU3's drain
stack stb $spine(stb) [expr {$cy2 + 0.3}]
set g [gate_bar $dev(INVP) top]
m2 st $g [dict get $dev(INVP) cx] $spine(st)
drop st $spine(st) $g
set st_top $g
via1 [sx $dev(MPU3) 0] $cy2
m2 st $cy2 [sx $dev(MPU3) 0] $spine(st)
drop st $spine(st) $cy2

# pdn: MPU3's gate
set g [gate_bar $dev(MPU3) bottom]
m2 pdn $g [dict get $dev(MPU3) cx] $spine(pdn)
drop pdn $spine(pdn) $g
set pdn_top $g

# pu2 and pu1: the series chain, pu1 on a short column at the right end
via1 [sx $dev(MPU3) 1] $cy2
via1 [sx $dev(MPU2) 0] $cy2
m2 pu2 $cy2 [sx $dev(MPU3) 1] [sx $dev(MPU2) 0]
set xpu1 [sx $dev(MPU2) 1]
via1 $xpu1 [expr {$cy2 + 0.3}]
via1 $xpu1 [expr {$cy1 - 0.3}]
jog $xpu1 [expr {$cy2 + 0.3}] [expr {$cy1 - 0.3}]

# MPU2's gate on vss
set g [gate_bar $dev(MPU2) top $xg]
m2 vss $g $xg $spine(vss)
drop vss $spine(vss) $g

# vdd: P1 and P2 rings bridged, the spine from INVP's ring
foreach name {INVP MPU2} {
    set x [expr {[dict get $dev($name) x1] + 0.6}]
    bridge $x [dict get $dev($name) y2] [dict get $dev(MIP) y1]
}
set x [expr {[dict get $dev(MPU2) x2] - 2.0}]
bridge $x [dict get $dev(MPU2) y2] [dict get $dev(MPU1) y1]
set yv [dict get $dev(INVP) y1]
via1 $spine(vdd) $yv h
drop vdd $spine(vdd) $yv

# ===================================================================================================
# Band 3: release chain; tm, hold and rel run across from the PMOS to the NMOS
# ===================================================================================================
set t(pb)   [expr {$cy3 + 2.32}]
set t(nbs)  [expr {$cy3 + 1.4}]
set t(tm)   [expr {$cy3 + 0.82}]
set t(rel)  [expr {$cy3 + 0.3}]
set t(hold) [expr {$cy3 - 0.3}]
set t(gate) [expr {$cy3 - 0.73}]
set t(vss)  [expr {$cy3 - 1.24}]
set t(pbs)  [expr {$cy3 - 1.4}]

# sources on their own rings
foreach {name k} {MR2 0 MR1 1 REL1N 0 REL2N 0 MHN 0 MT 0 REL1P 0 REL2P 0 MHP 1} {tie $dev($name) $k}
foreach {a b} {MR2 MR1 MR1 REL1N REL1N REL2N REL2N MHN MT REL1P REL1P REL2P REL2P MHP} {
    join_rings $dev($a) $dev($b) $cy3
}

# PMOS: MT, REL1P, REL2P, MHP
set g [gate_bar $dev(MT) top]
m2 pb $g [dict get $dev(MT) cx] $spine(pb)
drop pb $spine(pb) $g
via1 [sx $dev(MT) 1] $t(tm)
gate_bar $dev(REL1P) top
m2 tm $t(tm) [dict get $dev(REL1P) cx] [sx $dev(MR2) 1]
via1 [sx $dev(REL1P) 1] $t(hold)
set xh [expr {[dict get $dev(REL1P) x2] + $ring_gap / 2.0}]
m2 hold $t(hold) $xh [sx $dev(REL1N) 1]
jog $xh $t(hold) [gate_y $dev(REL2P) bottom]
set g [gate_bar $dev(REL2P) bottom]
m2 hold $g $xh [dict get $dev(REL2P) cx]
via1 [sx $dev(REL2P) 1] $t(rel)
set xr [expr {[dict get $dev(REL2P) x2] + $ring_gap / 2.0}]
m2 rel $t(rel) $xr [sx $dev(REL2N) 1]
set g [gate_bar $dev(MHP) top]
jog $xr $t(rel) $g
m2 rel $g $xr [dict get $dev(MHP) cx]
via1 [sx $dev(MHP) 0] $t(pbs)
m2 pbs $t(pbs) [sx $dev(MHP) 0] $spine(pbs)
drop pbs $spine(pbs) $t(pbs)

# NMOS: MR2 and MR1 (drains on tm), REL1N, REL2N, MHN
set xt [expr {([dict get $dev(MR2) x2] + [dict get $dev(MR1) x1]) / 2.0}]
via1 [sx $dev(MR2) 1] $t(rel)
via1 [sx $dev(MR1) 0] $t(rel)
m2 tm $t(rel) [sx $dev(MR2) 1] [sx $dev(MR1) 0]
jog $xt $t(rel) $t(tm)
set g [gate_bar $dev(MR2) bottom]
m2 pdn $g [dict get $dev(MR2) cx] $spine(pdn)
drop pdn $spine(pdn) $g
set g [gate_bar $dev(MR1) bottom]
stack st $spine(st) $g h
gate_bar $dev(REL1N) top
via1 [sx $dev(REL1N) 1] $t(hold)
via1 [sx $dev(REL2N) 1] $t(rel)
gate_bar $dev(REL2N) bottom
gate_bar $dev(MHN) bottom
stack nbs $spine(nbs) $t(nbs)

# tm up to CT's top plate: via2 on the run, via3 above it, metal4 across to the plate
set ytm3 [expr {$t(tm) + 0.6}]
drop tm $spine(tm) $t(tm)
m3 tm $spine(tm) $t(tm) $ytm3
rect via3 [expr {$spine(tm) - 0.16}] [expr {$ytm3 - 0.16}] [expr {$spine(tm) + 0.16}] [expr {$ytm3 + 0.16}]

# rings: NMOS bottoms to vss, PMOS tops bridged to P2
set ys [dict get $dev(MR2) y1]
foreach name {MR2 MR1 REL1N} {via1 [dict get $dev($name) cx] $ys h}
m2 vss $ys [dict get $dev(MR2) cx] $spine(vss)
drop vss $spine(vss) $ys
set yp [dict get $dev(MPU2) y1]
foreach name {MT REL1P REL2P MHP} {bridge [dict get $dev($name) cx] [dict get $dev($name) y2] $yp}

# ===================================================================================================
# N4: INVN, MSW, MS, MIN and MIK
# ===================================================================================================
foreach {name k} {INVN 0 MSW 0 MS 1 MIN 0 MIK 0} {tie $dev($name) $k}

# st: gates of INVN, MIN and MIK on the top contacts, the drains of MSW and MS
set g [gate_bar $dev(INVN) top]
gate_bar $dev(MIN) top [expr {[sx $dev(MIN) 0] + 0.6}]
set xk [expr {[sx $dev(MIK) 0] + 0.6}]
gate_bar $dev(MIK) top $xk
m2 st $g [dict get $dev(INVN) cx] $xk
drop st $spine(st) $g
via1 [sx $dev(MSW) 1] [expr {$cy4 + 0.3}]
via1 [sx $dev(MS) 0] [expr {$cy4 + 0.3}]
m2 st [expr {$cy4 + 0.3}] $spine(st) [sx $dev(MS) 0]
drop st $spine(st) [expr {$cy4 + 0.3}]

# stb, pdn, vkn
stack stb $spine(stb) [expr {$cy4 - 0.3}]
set g [gate_bar $dev(MSW) bottom]
m2 pdn $g [dict get $dev(MSW) cx] $spine(pdn)
drop pdn $spine(pdn) $g
set g [gate_bar $dev(MS) bottom]
drop vkn $spine(vkn) $g

# pb and vkp: the kick drains
via1 [sx $dev(MIN) 1] [expr {$cy4 + 0.3}]
m2 pb [expr {$cy4 + 0.3}] [sx $dev(MIN) 1] $spine(pb)
drop pb $spine(pb) [expr {$cy4 + 0.3}]
via1 [sx $dev(MIK) 1] [expr {$cy4 - 0.3}]
m2 vkp [expr {$cy4 - 0.3}] [sx $dev(MIK) 1] $spine(vkp)
drop vkp $spine(vkp) [expr {$cy4 - 0.3}]

# rings to vss along their bottom lines, out to CT's bottom plate at the right end
set yr [dict get $dev(INVN) y1]
foreach name {INVN MSW MS MIN MIK} {via1 [dict get $dev($name) cx] $yr h}
set xv2 [expr {$xR - 0.85}]
set xv3 [expr {$xR - 0.25}]
m2 vss $yr [dict get $dev(INVN) cx] $xv2
drop vss $spine(vss) $yr
rect via2 [expr {$xv2 - 0.14}] [expr {$yr - 0.14}] [expr {$xv2 + 0.14}] [expr {$yr + 0.14}]
rect metal3 [expr {$xv2 - 0.2}] [expr {$yr - 0.2}] [expr {$xv3 + 0.2}] [expr {$yr + 0.2}]
rect via3 [expr {$xv3 - 0.16}] [expr {$yr - 0.16}] [expr {$xv3 + 0.16}] [expr {$yr + 0.16}]

# ===================================================================================================
# N-wells: one over P1 and P2, down over the release PMOS
# ===================================================================================================
set ytop [expr {[dict get $dev(MIP) y2] + 0.265}]
rect nwell -0.265 [expr {[dict get $dev(INVP) y1] - 0.265}] [expr {$xR + 0.265}] $ytop
rect nwell [expr {[dict get $dev(MT) x1] - 0.265}] [expr {[dict get $dev(MT) y1] - 0.265}] \
           [expr {$xR + 0.265}] [expr {[dict get $dev(MPU2) y1]}]

# ===================================================================================================
# CT: over the right half, its top plate brought out on metal4 to tm, its bottom plate to vss
# ===================================================================================================
set ccell [device_cell sky130_fd_pr__cap_mim_m3_1 [list w $ct_w l $ct_l]]
load kb_startup_draw
# generator's cell: capacitor -7.73 .. 6.27 by -7 .. 7 about its origin, bottom plate to 7.93 by 7.2.
# CT is set 0.4 um below the top edge, as far as the vss via3 under it allows (1.34 um to the
# capacitor), so that its metal3 keep-out reaches less far over the cell above.
set ox [expr {$xR - 7.93}]
set oy [expr {$ytop - 7.2 - 0.4}]
box values 0 0 0 0
getcell $ccell child 0 0 parent [iu $ox] [iu $oy]
rect metal4 [expr {$spine(tm) - 0.25}] [expr {$ytm3 - 0.25}] [expr {$ox - 7.0}] [expr {$ytm3 + 0.25}]
rect metal4 [expr {$xv3 - 0.25}] [expr {$yr - 0.25}] [expr {$ox + 7.91}] [expr {$oy - 7.0}]

# ===================================================================================================
# Ports: metal3 at the bottom edge, in the subcircuit's order
# ===================================================================================================
set ybot [expr {[dict get $dev(INVN) y1] - 0.265}]
m3 vdd $spine(vdd) [expr {$ybot + 0.2}] $yv
m3 stb $spine(stb) [expr {$cy4 - 0.3}] [gate_y $dev(MIP) bottom]
m3 st  $spine(st)  [expr {$cy4 + 0.3}] $st_top
m3 pdn $spine(pdn) [expr {$ybot + 0.2}] $pdn_top
m3 nb  $spine(nb)  [expr {$ybot + 0.2}] [expr {$cy1 + 0.3}]
m3 vss $spine(vss) [expr {$ybot + 0.2}] $vss_top
m3 pb  $spine(pb)  [expr {$ybot + 0.2}] $t(pb)
m3 vkn $spine(vkn) [expr {$ybot + 0.2}] [gate_y $dev(MS) bottom]
m3 vkp $spine(vkp) [expr {$ybot + 0.2}] [expr {$cy4 - 0.3}]
m3 nbs $spine(nbs) [expr {$ybot + 0.2}] $t(nbs)
m3 pbs $spine(pbs) [expr {$ybot + 0.2}] $t(pbs)

foreach net {vdd vss pdn nb pb vkn vkp nbs pbs} {
    set x $spine($net)
    rect metal3 [expr {$x - 0.2}] $ybot [expr {$x + 0.2}] [expr {$ybot + 0.6}]
    label $net c metal3
    port make
}

# ===================================================================================================
# Check and save
# ===================================================================================================
finish kb_startup
quit -noprompt
