# ============================================================================
# kb_pd.tcl  Magic layout of kb_pd from the kit's devices
# ============================================================================
# Run from the project's root; writes build/layout/kb_pd.mag, kb_pd.gds and its kb_pd_* device cells.

# ===================================================================================================
# Sizes (as in ip/kb_pd.spice)
# ===================================================================================================
set inv_l        0.5     ;# XI1, XI2: PD buffer
set invp_w       1.0
set invn_w       0.5
set sw_w         1.0     ;# XSN1, XSN3, XSP1, XSP3: pull switches
set sw_l         1.0
set dec_w        31.0    ;# XC1 .. XC3, XC5, XC6
set small_w      12.0    ;# XC4 on pb

set cap_gap      0.84    ;# capm to capm (capm.2a)
set plate        0.2     ;# bottom plate beyond capm (the generator's)
set plate_clear  1.2     ;# bottom plate to other metal3 (capm.2b, capm.11)
set ring_gap     0.7     ;# ring to ring within a row
set well_gap     1.0     ;# NMOS ring to PMOS ring
set pitch3       0.7     ;# metal3 spines
set pitch2       0.46    ;# metal2 runs

set here [file dirname [file normalize [info script]]]
set out [file normalize build/layout]
file mkdir $out
cd $out
# only this block's cells; other blocks draw into the same folder
foreach f [glob -nocomplain kb_pd_*.mag kb_pd.mag] {file delete $f}

set prefix    kb_pd
set draw_cell kb_pd_draw
source [file join $here draw.tcl]

# ===================================================================================================
# Procedures of the decap row
# ===================================================================================================
# Magic draws via3 at the cut plus its metal3 surround, 0.32 square
proc via3 {x y} {
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

# The MIM's bottom contact (via3 and metal4 right of the plate) is taken off: the plates join their
# rail on metal3, and the contact would push the next capm 1.1 um further out.
proc device_drawn {kind bbox} {
    if {[string match *cap_mim* $kind]} {
        box values [lindex $bbox 2] [expr {[lindex $bbox 1] - 200}] \
                   [expr {[lindex $bbox 2] + 1000}] [expr {[lindex $bbox 3] + 200}]
        erase metal3
        erase via3
        erase metal4
    }
}

# Place a MOS cell with its left ring line at x and its bottom ring line at y; returns the record.
proc place_mos {kind x y w l} {
    set cell [device_cell $kind [mos_params $w $l]]
    lassign [ring_of $cell] rx1 ry1 rx2 ry2
    set cx [expr {$x - $rx1}]
    set cy [expr {$y - $ry1}]
    load kb_pd_draw
    box values 0 0 0 0
    getcell $cell child 0 0 parent [iu $cx] [iu $cy]
    set goff [expr {[string match *pfet* $kind] ? 0.32 : 0.275}]
    return [dict create cx $cx cy $cy w $w l $l nf 1 pitch [expr {max($l + 0.29, 0.48)}] goff $goff \
        x1 [expr {$cx + $rx1}] x2 [expr {$cx + $rx2}] y1 [expr {$cy + $ry1}] y2 [expr {$cy + $ry2}]]
}

# source strapped to its ring on local interconnect, since the ring's sides carry no metal1
proc tie_source {d} {
    set y [dict get $d cy]
    rect locali [dict get $d x1] [expr {$y - 0.1}] [sx $d 0] [expr {$y + 0.1}]
}

# Place a MIM with its capm's lower-left corner at x, y; returns the capm's corners.
proc place_cap {x y w} {
    set cell [device_cell sky130_fd_pr__cap_mim_m3_1 [list w $w l $w]]
    lassign [ring_of $cell] bx1 by1
    load kb_pd_draw
    box values 0 0 0 0
    getcell $cell child 0 0 parent [iu [expr {$x - $bx1 - 0.2}]] [iu [expr {$y - $by1 - 0.2}]]
    return [dict create x1 $x y1 $y x2 [expr {$x + $w}] y2 [expr {$y + $w}]]
}

# ===================================================================================================
# Floor plan: one row of decaps, XC2 XC1 XC3 on vss, then a gap of metal3 spines (the ports of the
# buffer and switches), XC4 with the devices under it, then XC6 XC5 on vdd
# ===================================================================================================
cellname create kb_pd_draw
load kb_pd_draw
snap internal

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

set ybot 0.2
set x $plate
foreach name {XC2 XC1 XC3} {
    set cap($name) [place_cap $x $ybot $dec_w]
    set x [expr {$x + $dec_w + $cap_gap}]
}
set ytop [dict get $cap(XC3) y2]

# gap spines, left to right, with vkn and pb beside their own decaps
set spines {vkn nb pd pdn pdb vkp pb}
set x [expr {[dict get $cap(XC3) x2] + $plate + $plate_clear + 0.2}]
foreach net $spines {
    set spine($net) $x
    set x [expr {$x + $pitch3}]
}
set x [expr {$spine(pb) + 0.2 + $plate_clear + $plate}]
set cap(XC4) [place_cap $x [expr {$ytop - $small_w}] $small_w]
set x [expr {[dict get $cap(XC4) x2] + $cap_gap}]
foreach name {XC6 XC5} {
    set cap($name) [place_cap $x $ybot $dec_w]
    set x [expr {$x + $dec_w + $cap_gap}]
}
# Plates on one rail are joined across their gaps into one sheet of metal3. Under XC4's corner the
# sheet reaches 1.2 um lower, because the deck's plate spacing is measured corner to edge.
foreach {a b} {XC2 XC1 XC1 XC3 XC4 XC6 XC6 XC5} {
    set y1 [expr {max([dict get $cap($a) y1], [dict get $cap($b) y1]) - $plate}]
    if {[dict get $cap($a) y1] != [dict get $cap($b) y1]} {set y1 [expr {$y1 - $plate_clear}]}
    rect metal3 [dict get $cap($a) x2] $y1 [dict get $cap($b) x1] [expr {$ytop + $plate}]
}

# top strip: pads 1.2 um above the plates (capm.2b), metal4 tracks between
set ypad   [expr {$ytop + $plate + $plate_clear}]
set yedge  [expr {$ypad + 0.5}]
set ytrack [expr {$ytop + 0.6}]

# ---------------------------------------------------------------------------------------------------
# Devices under XC4: NMOS row on vss, PMOS row in one n-well; columns XS3, XS1, XI2, XI1
# ---------------------------------------------------------------------------------------------------
# the first ring starts under the last spine, its drains' metal3 clear of it
set yvss 0.5
set x [expr {$spine(pb) - 0.3}]
foreach name {S3 S1 I2 I1} {
    if {[string match S* $name]} {
        set n [place_mos $nfet $x $yvss $sw_w $sw_l]
    } else {
        set n [place_mos $nfet $x $yvss $invn_w $inv_l]
    }
    set dev(N$name) $n
    set x [expr {[dict get $n x2] + $ring_gap}]
}
set ynt [dict get $dev(NS3) y2]
set yprow [expr {$ynt + $well_gap}]
foreach name {S3 S1 I2 I1} {
    set n $dev(N$name)
    set l [dict get $n l]
    set dev(P$name) [place_mos $pfet [dict get $n x1] $yprow [expr {$l == $sw_l ? $sw_w : $invp_w}] $l]
}
set yvdd [dict get $dev(PS3) y2]

# runs: pdn on the switches' gate contacts, pdb on the PMOS gate contacts, the rest between
set ypdn [gate_y $dev(NS3) top]
set ynb  [expr {$ypdn + $pitch2}]
set yvkn [expr {$ynb + $pitch2}]
set ypd  [expr {$yvkn + $pitch2}]
set ypdb [gate_y $dev(PS3) bottom]
set yvkp [expr {$yvdd + $pitch2}]
set ypb  [expr {$yvkp + $pitch2}]
if {$ypdb < $ypd + $pitch2} {
    puts "kb_pd.tcl: the rows are too close for the channel's runs"
    exit 1
}

foreach name [array names dev] {tie_source $dev($name)}

# switches: gates straight on their runs, drains up to their own runs
foreach {name ndrain pdrain} {S3 vkn vkp S1 nb pb} {
    set n $dev(N$name)
    set p $dev(P$name)
    set xg [expr {[dict get $n cx] - 0.3}]
    via1 $xg $ypdn h
    lappend pts(pdn) $xg
    via1 $xg $ypdb h
    lappend pts(pdb) $xg
    set xd [sx $n 1]
    stack $ndrain $xd [dict get $n cy]
    m3 $ndrain $xd [dict get $n cy] [set y$ndrain]
    drop $ndrain $xd [set y$ndrain]
    lappend pts($ndrain) $xd
    stack $pdrain $xd [dict get $p cy]
    m3 $pdrain $xd [dict get $p cy] [set y$pdrain]
    drop $pdrain $xd [set y$pdrain]
    lappend pts($pdrain) $xd
}

# inverters: drains joined on a metal3 column right of the ring, gates on one at the centre
foreach {name gate drain} {I2 pdb pdn I1 pd pdb} {
    set n $dev(N$name)
    set p $dev(P$name)
    set xg [dict get $n cx]
    set xd [expr {$xg + 1.0}]
    foreach d [list $n $p] {
        via1 [sx $d 1] [dict get $d cy]
        m2 $drain [dict get $d cy] [sx $d 1] $xd
        drop $drain $xd [dict get $d cy]
    }
    m3 $drain $xd [dict get $n cy] [dict get $p cy]
    drop $drain $xd [set y$drain]
    lappend pts($drain) $xd
    stack $gate $xg [gate_y $n top] h
    # pd takes XI1P's top contact, clear of the pdb run on the bottom contacts
    set yg [expr {$gate eq "pd" ? [gate_y $p top] : [gate_y $p bottom]}]
    stack $gate $xg $yg h
    m3 $gate $xg [gate_y $n top] $yg
    if {$gate eq "pd"} {drop pd $xg $ypd}
    lappend pts($gate) $xg
}

# each run from its devices to its gap spine
foreach net {pdn nb vkn pd pdb vkp pb} {
    set y [set y$net]
    m2 $net $y $spine($net) [tcl::mathfunc::max {*}$pts($net)]
    drop $net $spine($net) $y
}

# ---------------------------------------------------------------------------------------------------
# Rails: NMOS rings to the vss plate, PMOS rings and n-well to XC4's plate
# ---------------------------------------------------------------------------------------------------
set xl [dict get $dev(NS3) x1]
set xr [dict get $dev(PI1) x2]
rect nwell [expr {$xl - 0.265}] [expr {$yprow - 0.265}] [expr {$xr + 0.265}] [expr {$yvdd + 0.265}]

# vss: the NMOS rings' run into a tab on XC3's plate
set xtab [expr {[dict get $cap(XC3) x2] + 0.8}]
rect metal3 [dict get $cap(XC3) x2] 0 [expr {$xtab + 0.4}] [expr {$yvss + 0.5}]
foreach name {NS3 NS1 NI2 NI1} {via1 [dict get $dev($name) cx] $yvss h}
m2 vss $yvss $xtab [dict get $dev(NI1) cx]
rect via2 [expr {$xtab-0.14}] [expr {$yvss-0.14}] [expr {$xtab+0.14}] [expr {$yvss+0.14}]

# the vdd spine joins XC4's plate from below, 1.2 um clear of the devices' metal3
set xvdd [expr {[dict get $dev(NI1) cx] + 1.0 + 0.4 + $plate_clear}]
foreach name {PS3 PS1 PI2 PI1} {via1 [dict get $dev($name) cx] $yvdd h}
m2 vdd $yvdd [dict get $dev(PS3) cx] $xvdd
drop vdd $xvdd $yvdd
m3 vdd $xvdd $yvdd [expr {[dict get $cap(XC4) y1] - 0.2}]

# ---------------------------------------------------------------------------------------------------
# Top plates to their ports
# ---------------------------------------------------------------------------------------------------
# vkn and pb: a metal4 tab from the plate across to the spine beside it
set ytab [expr {$ytop - $small_w / 2.0}]
rect metal4 [expr {[dict get $cap(XC3) x2] - 0.5}] [expr {$ytab - 0.25}] \
            [expr {$spine(vkn) + 0.25}] [expr {$ytab + 0.25}]
via3 $spine(vkn) $ytab
rect metal4 [expr {$spine(pb) - 0.25}] [expr {$ytab - 0.25}] \
            [expr {[dict get $cap(XC4) x1] + 0.5}] [expr {$ytab + 0.25}]
via3 $spine(pb) $ytab

# nb, nbs, vkp and pbs: a pad above the plate, 1.2 um clear of it. nb and vkp also take a metal4
# track from the gap, over the next plate's top edge.
proc pad {x} {
    global ytop ypad yedge
    rect metal4 [expr {$x - 0.3}] [expr {$ytop - 0.5}] [expr {$x + 0.3}] $yedge
    rect metal3 [expr {$x - 0.4}] $ypad [expr {$x + 0.4}] $yedge
    via3 $x [expr {($ypad + $yedge) / 2.0}]
    return $x
}
set padx(nbs) [pad [expr {[dict get $cap(XC2) x2] - 0.6}]]
set padx(nb)  [pad [expr {[dict get $cap(XC1) x2] - 0.6}]]
set padx(vkp) [pad [expr {[dict get $cap(XC6) x1] + 0.6}]]
set padx(pbs) [pad [expr {[dict get $cap(XC5) x1] + 0.6}]]
foreach net {nb vkp} {
    rect metal4 [expr {min($padx($net), $spine($net)) - 0.3}] [expr {$ytrack - 0.2}] \
                [expr {max($padx($net), $spine($net)) + 0.3}] [expr {$ytrack + 0.2}]
    via3 $spine($net) $ytrack
    m3 $net $spine($net) [set y$net] $ytrack
}
foreach net {vkn pd pdn pdb pb} {m3 $net $spine($net) [set y$net] [expr {$yedge - 0.2}]}

# supply ports: the plates themselves, up to the top edge
set tabw 2.0
set supx(vss) [expr {([dict get $cap(XC1) x1] + [dict get $cap(XC1) x2]) / 2.0}]
set supx(vdd) [expr {([dict get $cap(XC6) x1] + [dict get $cap(XC6) x2]) / 2.0}]
foreach net {vss vdd} {
    rect metal3 [expr {$supx($net) - $tabw / 2.0}] $ytop [expr {$supx($net) + $tabw / 2.0}] $yedge
}

# ===================================================================================================
# Ports, in the subcircuit's order, every one on metal3 at the top edge
# ===================================================================================================
foreach net {vdd vss pd pdn pdb nb pb nbs vkn pbs vkp} {
    if {[info exists supx($net)]} {
        set a [expr {$supx($net) - $tabw / 2.0}]
        set b [expr {$supx($net) + $tabw / 2.0}]
    } elseif {[info exists padx($net)]} {
        set a [expr {$padx($net) - 0.4}]
        set b [expr {$padx($net) + 0.4}]
    } else {
        set a [expr {$spine($net) - 0.2}]
        set b [expr {$spine($net) + 0.2}]
    }
    rect metal3 $a [expr {$yedge - 0.5}] $b $yedge
    label $net c metal3
    port make
}

# ===================================================================================================
# Check and save
# ===================================================================================================
finish kb_pd
quit -noprompt
