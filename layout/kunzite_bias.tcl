# ============================================================================
# kunzite_bias.tcl  Magic layout of the whole macro from its blocks
# ============================================================================
# Run from the project's root after the blocks' scripts (make layout); writes
# build/layout/kunzite_bias.mag, .gds and .lef.

# ===================================================================================================
# Floor plan (um)
# ===================================================================================================
set margin     1.5     ;# left edge to kb_core: the control pins
set col_gap    1.0     ;# kb_core to the source column
set strap_w    2.4     ;# power straps, metal4
set rail_w     1.0     ;# vdd and vss tracks, metal2
set track_gap  0.28    ;# channel tracks, metal2 0.32 wide, edge to edge
set pd_gap     0.5     ;# kb_pd's top edge to the first track
set core_gap   0.6     ;# last track to kb_core's bottom edge

set here [file dirname [file normalize [info script]]]
set out [file normalize build/layout]
cd $out
foreach f {kunzite_bias.mag kunzite_bias.gds kunzite_bias.lef} {file delete -force $f}
source [file join $here draw.tcl]

# ===================================================================================================
# Units and wiring of the top level
# ===================================================================================================
proc um {v} {return [expr {$v / 200.0}]}

# ---------------------------------------------------------------------------------------------------
# Wiring with a record of every metal2 track, metal3 stub and metal4 run, checked before saving
# ---------------------------------------------------------------------------------------------------
set runs(m2) {}
set runs(m3) {}
set runs(m4) {}

# horizontal run on metal2 or metal4, vertical on metal3; w is the run's width
proc run {layer net at a b {w 0}} {
    global runs
    array set wide {m2 0.32 m3 0.4 m4 0.4}
    array set name {m2 metal2 m3 metal3 m4 metal4}
    if {$w == 0} {set w $wide($layer)}
    set h [expr {$w / 2.0}]
    set lo [expr {min($a,$b) - 0.2}]
    set hi [expr {max($a,$b) + 0.2}]
    if {$layer eq "m3"} {
        rect metal3 [expr {$at - $h}] $lo [expr {$at + $h}] $hi
    } else {
        rect $name($layer) $lo [expr {$at - $h}] $hi [expr {$at + $h}]
    }
    lappend runs($layer) [list $net $at $lo $hi $w]
}

proc via2 {x y} {
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
proc via3 {x y} {
    rect metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect metal4 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
}

proc check_runs {} {
    global runs
    array set gap {m2 0.14 m3 0.3 m4 0.3}
    set bad 0
    foreach layer {m2 m3 m4} {
        set list $runs($layer)
        set n [llength $list]
        for {set i 0} {$i < $n} {incr i} {
            lassign [lindex $list $i] na pa a1 a2 wa
            for {set j [expr {$i+1}]} {$j < $n} {incr j} {
                lassign [lindex $list $j] nb pb b1 b2 wb
                if {$na eq $nb} continue
                if {abs($pa - $pb) < ($wa + $wb) / 2.0 + $gap($layer) - 1e-6 &&
                    $a1 < $b2 + $gap($layer) && $b1 < $a2 + $gap($layer)} {
                    puts "CLASH $layer: $na at $pa ($a1 .. $a2) and $nb at $pb ($b1 .. $b2)"
                    incr bad
                }
            }
        }
    }
    return $bad
}

# ===================================================================================================
# Blocks: their boxes and port labels, read from the blocks' own cells
# ===================================================================================================
proc cell_box {cell} {
    load $cell
    select top cell
    return [lmap v [box values] {um $v}]
}

# port label centres of a cell, in the cell's own coordinates; findlabel leaves the box where it
# was when it finds no label, so the box is first put where no label can be
proc cell_ports {cell names} {
    load $cell
    select top cell
    set out {}
    foreach n $names {
        box values -1 -1 -1 -1
        set none [box values]
        findlabel $n
        lassign [box values] x1 y1 x2 y2
        if {[box values] eq $none} {
            puts "kunzite_bias.tcl: $cell has no label $n"
            exit 1
        }
        dict set out $n [list [um [expr {($x1 + $x2) / 2.0}]] [um [expr {($y1 + $y2) / 2.0}]]]
    }
    return $out
}

set blocks {
    kb_core     {vdd vss pdn pdb nb pb nbs vkn pbs vkp isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7
                 trim0 trim1 trim2 trim3 isnk0_en isnk1_en isnk2_en isnk3_en isnk4_en isnk5_en isnk6_en
                 isnk7_en}
    kb_src_bank {vdd vss pdn pdb pbs vkp nbs isrc0 isrc1 isrc2 isrc3 isrc0_en isrc1_en isrc2_en isrc3_en}
    kb_startup  {vdd vss pdn nb pb vkn vkp nbs pbs}
    kb_pd       {vdd vss pd pdn pdb nb pb nbs vkn pbs vkp}
}
foreach {cell names} $blocks {
    set bb($cell) [cell_box $cell]
    set port($cell) [cell_ports $cell $names]
}
proc width {cell}  {global bb; lassign $bb($cell) x1 y1 x2 y2; return [expr {$x2 - $x1}]}
proc height {cell} {global bb; lassign $bb($cell) x1 y1 x2 y2; return [expr {$y2 - $y1}]}

# port centre in the macro: cell placed with its box's lower-left corner at X(cell), Y(cell)
proc at {cell name} {
    global bb port X Y
    lassign [dict get $port($cell) $name] px py
    lassign $bb($cell) x1 y1
    return [list [expr {$X($cell) + $px - $x1}] [expr {$Y($cell) + $py - $y1}]]
}
proc bottom {cell} {global Y; return $Y($cell)}
proc top {cell} {global Y; return [expr {$Y($cell) + [height $cell]}]}

# ===================================================================================================
# Channel tracks, metal2, from kb_pd's top edge up to kb_core's bottom edge
# ===================================================================================================
# vss and vdd bound it; the NMOS gate nets sit by vss, the PMOS ones by vdd, the static controls
# between them.
set tracks {vss nb nbs vkn pdn pd trim0 trim1 trim2 trim3 isrc0_en isrc1_en isrc2_en isrc3_en
            pdb vkp pbs pb vdd}
set controls {pd trim0 trim1 trim2 trim3 isrc0_en isrc1_en isrc2_en isrc3_en}

set X(kb_pd) 0.0
set Y(kb_pd) 0.0
set y [expr {[top kb_pd] + $pd_gap}]
foreach net $tracks {
    set w [expr {$net in {vdd vss} ? $rail_w : 0.32}]
    set ty($net) [expr {$y + $w / 2.0}]
    set tw($net) $w
    set y [expr {$y + $w + $track_gap}]
}
set yc [expr {$y - $track_gap + $core_gap}]

# ===================================================================================================
# Placement: kb_core with the source column at its right, kb_pd under the channel
# ===================================================================================================
set X(kb_core) $margin
set Y(kb_core) $yc
set X(kb_src_bank) [expr {$margin + [width kb_core] + $col_gap}]
set Y(kb_src_bank) [expr {[top kb_core] - [height kb_src_bank]}]
set X(kb_startup) [expr {$X(kb_src_bank) + [width kb_src_bank] - [width kb_startup]}]
set Y(kb_startup) $yc
set W [expr {$X(kb_src_bank) + [width kb_src_bank]}]
set H [top kb_core]

# ---------------------------------------------------------------------------------------------------
# The source bank's bottom ports: those over the start-up move left on a short metal2 run each
# ---------------------------------------------------------------------------------------------------
# Their metal3 runs down beside the start-up are some 40 um long, so an enable goes to the column's
# left end, where the bank's own enables come out, 1.4 um from any other run, and a supply or bias
# net to its right end: an enable's edge then couples into no bias net.
set free_x [expr {$X(kb_startup) - 0.7}]
set src_nets {isrc0_en vss pdn nbs pdb isrc1_en pbs vkp isrc2_en vdd isrc3_en}
set down {}
foreach net $src_nets {
    lassign [at kb_src_bank $net] x
    if {$x <= $free_x} {lappend down [list $net $x]}
}
# a slot keeps clear of the stubs already placed and of every port's own column above its run
set origins {}
foreach net $src_nets {
    lassign [at kb_src_bank $net] x
    if {$x > $free_x} {lappend origins [list $net $x]}
}
proc taken {x gap} {
    global down origins
    foreach d [concat $down $origins] {
        if {abs([lindex $d 1] - $x) < $gap} {return 1}
    }
    return 0
}
set moved {}
set ym [expr {[bottom kb_src_bank] - 1.5}]
set slot $free_x
foreach net {pbs vkp vdd} {
    lassign [at kb_src_bank $net] x
    if {$x <= $free_x} continue
    while {[taken $slot 1.0]} {set slot [expr {$slot - 0.2}]}
    lappend moved [list $net $x $slot $ym]
    lappend down [list $net $slot]
    set ym [expr {$ym - 0.8}]
}
set slot [expr {$X(kb_src_bank) + 0.8}]
foreach net {isrc0_en isrc1_en isrc2_en isrc3_en} {
    lassign [at kb_src_bank $net] x
    if {$x <= $free_x} continue
    while {[taken $slot 1.4]} {set slot [expr {$slot + 0.2}]}
    lappend moved [list $net $x $slot $ym]
    lappend down [list $net $slot]
    set ym [expr {$ym - 0.8}]
}
if {[llength $down] != [llength $src_nets]} {
    puts "kunzite_bias.tcl: the source bank's ports [lmap d $down {lindex $d 0}] against $src_nets"
    exit 1
}

# every stub that comes down into the channel from above: net, x
set above {}
foreach {cell nets} [list kb_core {vdd vss pdn pdb nb pb nbs vkn pbs vkp trim0 trim1 trim2 trim3} \
                          kb_startup {vdd vss pdn nb pb vkn vkp nbs pbs}] {
    foreach net $nets {lappend above [list $net [lindex [at $cell $net] 0]]}
}
set above [concat $above $down]

# power straps, metal4: vss over kb_core's vss spine up to the sink enables' runs, vdd over kb_core's
# right edge (its pdn spine) for the macro's whole height, each tied to its channel rail
set vss_x [lindex [at kb_core vss] 0]
set vdd_x [expr {$X(kb_core) + [width kb_core] - $strap_w / 2.0 + 0.2}]
set vdd_pad [expr {$vdd_x - $strap_w / 2.0 + 0.35}]
lappend above [list vdd $vdd_pad]

# ---------------------------------------------------------------------------------------------------
# kb_pd's offset: the first, from the left, at which none of its stubs comes within 1 um of a stub
# from above
# ---------------------------------------------------------------------------------------------------
set pd_nets {vdd vss pd pdn pdb nb pb nbs vkn pbs vkp}
set room [expr {$W - [width kb_pd]}]
set found 0
for {set k 0} {$k * 0.1 <= $room} {incr k} {
    set X(kb_pd) [expr {$k * 0.1}]
    set ok 1
    foreach net $pd_nets {
        set x [lindex [at kb_pd $net] 0]
        foreach a $above {
            if {abs([lindex $a 1] - $x) < 1.0 + ($net in {vdd vss}) * 0.8} {
                set ok 0
                break
            }
        }
        if {!$ok} break
    }
    if {$ok} {set found 1; break}
}
if {!$found} {
    puts "kunzite_bias.tcl: no offset of kb_pd keeps its stubs clear"
    exit 1
}

# ===================================================================================================
# Drawing
# ===================================================================================================
cellname create kunzite_bias
load kunzite_bias
units internal
snap internal
foreach cell {kb_core kb_src_bank kb_startup kb_pd} {
    box values 0 0 0 0
    getcell $cell child ll parent [iu $X($cell)] [iu $Y($cell)]
}

# ---------------------------------------------------------------------------------------------------
# Stubs from the blocks' ports to their tracks, metal3, with a via2 on the track
# ---------------------------------------------------------------------------------------------------
set reach {}
proc stub {net x y_track y_port {w 0.4}} {
    global ty reach
    run m3 $net $x $y_track $y_port $w
    via2 $x $y_track
    dict lappend reach $net $x
}

foreach {cell nets} [list kb_core {vdd vss pdn pdb nb pb nbs vkn pbs vkp trim0 trim1 trim2 trim3} \
                          kb_startup {vdd vss pdn nb pb vkn vkp nbs pbs}] {
    foreach net $nets {
        set x [lindex [at $cell $net] 0]
        stub $net $x $ty($net) [expr {[bottom $cell] + 0.3}]
    }
}
foreach d $down {
    lassign $d net x
    if {[lsearch -index 0 $moved $net] >= 0} continue
    stub $net $x $ty($net) [expr {[bottom kb_src_bank] + 0.3}]
}
foreach m $moved {
    lassign $m net x slot ym
    run m3 $net $x $ym [expr {[bottom kb_src_bank] + 0.3}]
    via2 $x $ym
    run m2 $net $ym $slot $x
    via2 $slot $ym
    stub $net $slot $ty($net) $ym
}
foreach net $pd_nets {
    set x [lindex [at kb_pd $net] 0]
    set w [expr {$net in {vdd vss} ? 1.0 : 0.4}]
    stub $net $x $ty($net) [expr {[top kb_pd] - 0.3}] $w
}

# ---------------------------------------------------------------------------------------------------
# Tracks, the controls reaching the left edge as metal2 pins
# ---------------------------------------------------------------------------------------------------
foreach net $tracks {
    set xs [dict get $reach $net]
    if {$net in $controls} {lappend xs 0.2}
    set span($net) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    run m2 $net $ty($net) {*}$span($net) $tw($net)
}

# vdd plate, metal1, under the PMOS gate nets' tracks up to the vdd rail: their tracks then couple to
# their own rail and not to the substrate, whose vss would carry the supply ripple into them
set x1 [tcl::mathfunc::min {*}[lmap n {vkp pbs pb} {lindex $span($n) 0}]]
set x2 [tcl::mathfunc::max {*}[lmap n {vkp pbs pb} {lindex $span($n) 1}]]
set x1 [expr {max($x1, [lindex $span(vdd) 0])}]
set x2 [expr {min($x2, [lindex $span(vdd) 1])}]
rect metal1 $x1 [expr {$ty(vkp) - 0.45}] $x2 [expr {$ty(vdd) + $rail_w / 2.0}]
for {set x [expr {$x1 + 0.5}]} {$x < $x2 - 0.3} {set x [expr {$x + 5.0}]} {
    rect via1 [expr {$x - 0.13}] [expr {$ty(vdd) - 0.13}] [expr {$x + 0.13}] [expr {$ty(vdd) + 0.13}]
}

# ---------------------------------------------------------------------------------------------------
# Power straps
# ---------------------------------------------------------------------------------------------------
set vss_top [expr {$Y(kb_core) + 77.0 - [lindex $bb(kb_core) 1]}]
set vss_strap [list [expr {$vss_x - $strap_w / 2.0}] [expr {$ty(vss) - $rail_w / 2.0}] \
                    [expr {$vss_x + $strap_w / 2.0}] $vss_top]
set vdd_strap [list [expr {$vdd_x - $strap_w / 2.0}] [expr {$ty(vdd) - $rail_w / 2.0}] \
                    [expr {$vdd_x + $strap_w / 2.0}] $H]
rect metal4 {*}$vss_strap
rect metal4 {*}$vdd_strap
via3 $vss_x $ty(vss)
via3 $vdd_pad $ty(vdd)
via2 $vdd_pad $ty(vdd)
# vss strap stitched to kb_core's vss spine
for {set y [expr {$Y(kb_core) + 2.0}]} {$y < $vss_top - 1.0} {set y [expr {$y + 10.0}]} {
    via3 $vss_x $y
}

# ---------------------------------------------------------------------------------------------------
# Sink enables: metal4 runs over kb_core's enable rows to metal4 pins at the left edge
# ---------------------------------------------------------------------------------------------------
# Each run keeps clear of the long pbs run under it, so that an enable's edge does not reach the
# sources' bias. They lie in order, isnk0_en highest: it alone crosses no sink's cascode gate run.
set en_y {82.9 82.2 81.5 80.4 79.7 79.0 78.3 77.6}
set cy0 [lindex $bb(kb_core) 1]
foreach k {0 1 2 3 4 5 6 7} {
    set x [lindex [at kb_core isnk${k}_en] 0]
    set y [expr {$Y(kb_core) + [lindex $en_y $k] - $cy0}]
    set ey(isnk${k}_en) $y
    via3 $x $y
    run m4 isnk${k}_en $y 0.2 $x 0.3
}

# ---------------------------------------------------------------------------------------------------
# Internal nets named on their tracks
# ---------------------------------------------------------------------------------------------------
set strap_x [list [lindex $vss_strap 0] [lindex $vss_strap 2] [lindex $vdd_strap 0] [lindex $vdd_strap 2]]
foreach net {pdn pdb nb pb nbs vkn pbs vkp} {
    set x [expr {[tcl::mathfunc::min {*}[dict get $reach $net]] + 0.1}]
    foreach {a b} $strap_x {
        if {$x > $a - 0.5 && $x < $b + 0.5} {set x [expr {[tcl::mathfunc::max {*}[dict get $reach $net]] - 0.3}]}
    }
    box values [iu $x] [iu [expr {$ty($net) - 0.1}]] [iu [expr {$x + 0.2}]] [iu [expr {$ty($net) + 0.1}]]
    label $net c metal2
}

# ===================================================================================================
# Ports, in the schematic's order
# ===================================================================================================
proc pin {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
    port make
}
pin vdd metal4 {*}$vdd_strap
pin vss metal4 {*}$vss_strap
port vdd use power
port vdd class inout
port vss use ground
port vss class inout
pin pd metal2 0 [expr {$ty(pd) - 0.16}] 1.0 [expr {$ty(pd) + 0.16}]
foreach {cell pins} {kb_core {isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7} kb_src_bank {isrc0 isrc1 isrc2 isrc3}} {
    foreach net $pins {
        set x [lindex [at $cell $net] 0]
        pin $net metal3 [expr {$x - 0.2}] [expr {$H - 0.6}] [expr {$x + 0.2}] $H
    }
}
foreach net {trim0 trim1 trim2 trim3} {
    pin $net metal2 0 [expr {$ty($net) - 0.16}] 1.0 [expr {$ty($net) + 0.16}]
}
foreach k {0 1 2 3 4 5 6 7} {
    set y $ey(isnk${k}_en)
    pin isnk${k}_en metal4 0 [expr {$y - 0.15}] 1.0 [expr {$y + 0.15}]
}
foreach net {isrc0_en isrc1_en isrc2_en isrc3_en} {
    pin $net metal2 0 [expr {$ty($net) - 0.16}] 1.0 [expr {$ty($net) + 0.16}]
}
foreach net {pd trim0 trim1 trim2 trim3 isnk0_en isnk1_en isnk2_en isnk3_en isnk4_en isnk5_en
             isnk6_en isnk7_en isrc0_en isrc1_en isrc2_en isrc3_en} {
    port $net class input
}
foreach net {isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3} {
    port $net class output
}

# ===================================================================================================
# Check and save
# ===================================================================================================
set clashes [check_runs]
if {$clashes > 0} {
    puts "kunzite_bias.tcl: $clashes clashes"
    exit 1
}
select top cell
puts [format "kunzite_bias: %.2f x %.2f um, kb_pd at x %.1f" [um [box width]] [um [box height]] $X(kb_pd)]
save kunzite_bias
gds write kunzite_bias.gds
lef write kunzite_bias.lef -hide
quit -noprompt
