# ============================================================================
# draw.tcl  Painting, wiring and device procedures of the block scripts
# ============================================================================
# Sourced by each block's script once it stands in build/layout and has set prefix (its device
# cells' name prefix) and draw_cell (the cell it draws into).

# ===================================================================================================
# Units and painting
# ===================================================================================================
proc iu {v} {return [expr {int(round($v * 200.0))}]}

proc rect {layer x1 y1 x2 y2} {
    box values [iu [expr {min($x1,$x2)}]] [iu [expr {min($y1,$y2)}]] \
               [iu [expr {max($x1,$x2)}]] [iu [expr {max($y1,$y2)}]]
    paint $layer
}

# ---------------------------------------------------------------------------------------------------
# Wiring with a record of every metal2 run, metal3 spine and metal4 run, checked for clashes before
# saving
# ---------------------------------------------------------------------------------------------------
set m2runs {}
set m3runs {}
set m4runs {}

# dir: the way the metal1 under the via runs (v for strips and ring sides, h for bars)
proc via1 {x y {dir v}} {
    if {$dir eq "v"} {
        rect metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    } else {
        rect metal1 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
    }
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

proc m2 {net y x1 x2} {
    global m2runs
    set a [expr {min($x1,$x2) - 0.2}]
    set b [expr {max($x1,$x2) + 0.2}]
    rect metal2 $a [expr {$y-0.16}] $b [expr {$y+0.16}]
    lappend m2runs [list $net $y $a $b]
}

proc m3 {net x y1 y2} {
    global m3runs
    set a [expr {min($y1,$y2) - 0.2}]
    set b [expr {max($y1,$y2) + 0.2}]
    rect metal3 [expr {$x-0.2}] $a [expr {$x+0.2}] $b
    lappend m3runs [list $net $x $a $b]
}

proc m4 {net y x1 x2} {
    global m4runs
    set a [expr {min($x1,$x2) - 0.17}]
    set b [expr {max($x1,$x2) + 0.17}]
    rect metal4 $a [expr {$y-0.15}] $b [expr {$y+0.15}]
    lappend m4runs [list $net $y $a $b]
}

# via2 from a metal2 run up to a metal3 spine
proc drop {net x y} {
    m2 $net $y $x $x
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    m3 $net $x $y $y
}

# metal1 strip up to a metal3 spine
proc stack {net x y {dir v}} {
    via1 $x $y $dir
    drop $net $x $y
}

# short metal2 column, in a gap between rings
proc jog {x y1 y2} {
    rect metal2 [expr {$x-0.16}] [expr {min($y1,$y2)-0.16}] [expr {$x+0.16}] [expr {max($y1,$y2)+0.16}]
}

proc check_runs {} {
    global m2runs m3runs m4runs
    set bad 0
    # metal4: 0.3 wide at 0.7 pitch, so its via pads keep 0.3 apart
    foreach {runs gap width} [list $m2runs 0.14 0.32 $m3runs 0.3 0.4 $m4runs 0.4 0.3] {
        set n [llength $runs]
        for {set i 0} {$i < $n} {incr i} {
            lassign [lindex $runs $i] na pa a1 a2
            for {set j [expr {$i+1}]} {$j < $n} {incr j} {
                lassign [lindex $runs $j] nb pb b1 b2
                if {$na eq $nb} continue
                if {abs($pa - $pb) < $width + $gap - 1e-6 && $a1 < $b2 + $gap && $b1 < $a2 + $gap} {
                    puts "CLASH $width: $na at $pa ($a1 .. $a2) and $nb at $pb ($b1 .. $b2)"
                    incr bad
                }
            }
        }
    }
    return $bad
}

# ===================================================================================================
# Devices: each kind drawn once by the kit's generator into its own cell, then placed
# ===================================================================================================
# A placed device is a dict: centre, size, finger pitch and ring centre lines (um). A script may
# define device_drawn {kind bbox} to change a device cell once it is drawn.
set made {}

proc device_cell {kind params} {
    global made prefix
    set name "${prefix}_[string map {sky130_fd_pr__ {}} $kind]"
    foreach {k v} $params {
        if {$k in {w l nf nx}} {append name "_$k[string map {. p} $v]"}
    }
    if {[dict exists $made $name]} {return $name}
    cellname create $name
    load $name
    snap internal
    box values 0 0 0 0
    set p [sky130::${kind}_defaults]
    foreach {k v} $params {dict set p $k $v}
    sky130::${kind}_draw $p
    set bbox [property FIXED_BBOX]
    if {[llength [info procs device_drawn]]} {device_drawn $kind $bbox}
    dict set made $name $bbox
    save $name
    return $name
}

proc ring_of {cell} {
    global made
    return [lmap v [dict get $made $cell] {expr {$v / 200.0}}]
}

proc mos_params {w l {nf 1}} {
    return [list w $w l $l nf $nf viagt 100 viagb 100]
}

# ring centre lines of a MOS cell about its own centre
proc mos_ring {kind w l {nf 1}} {
    global draw_cell
    set cell [device_cell $kind [mos_params $w $l $nf]]
    load $draw_cell
    return [ring_of $cell]
}

# Place a MOS cell with its left ring line at x and its centre at y; returns the record.
proc place_mos {kind x y w l {nf 1}} {
    global draw_cell
    set cell [device_cell $kind [mos_params $w $l $nf]]
    lassign [ring_of $cell] rx1 ry1 rx2 ry2
    set cx [expr {$x - $rx1}]
    load $draw_cell
    box values 0 0 0 0
    getcell $cell child 0 0 parent [iu $cx] [iu $y]
    set goff [expr {[string match *pfet* $kind] ? 0.32 : 0.275}]
    return [dict create cx $cx cy $y w $w l $l nf $nf pitch [expr {max($l + 0.29, 0.48)}] goff $goff \
        x1 [expr {$cx + $rx1}] x2 [expr {$cx + $rx2}] y1 [expr {$y + $ry1}] y2 [expr {$y + $ry2}]]
}

# strip k (source/drain column); the generator's finger pitch is l + 0.29, at least 0.48
proc sx {d k} {
    return [expr {[dict get $d cx] + ($k - [dict get $d nf] / 2.0) * [dict get $d pitch]}]
}
# gate contact row, 0.275 beyond the diffusion (0.32 on a pfet)
proc gate_y {d {side top}} {
    set s [expr {$side eq "top" ? 1 : -1}]
    return [expr {[dict get $d cy] + $s * ([dict get $d w] / 2.0 + [dict get $d goff])}]
}
proc fcx {d k} {return [expr {([sx $d $k] + [sx $d [expr {$k+1}]]) / 2.0}]}

# metal2 run over the listed strips at height dy from the centre, reaching out to x = extra
proc strips {net d ks dy args} {
    set y [expr {[dict get $d cy] + $dy}]
    set xs {}
    foreach k $ks {
        set x [sx $d $k]
        via1 $x $y
        lappend xs $x
    }
    foreach x $args {lappend xs $x}
    m2 $net $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    return $y
}

# gate bar over fingers k1 .. k2 (top or bottom contacts), with a via at finger kv
proc gate_bar {d k1 k2 kv {side top}} {
    set y [gate_y $d $side]
    # bottom bar mirrored about its contact row
    set e [expr {$side eq "top" ? 0.0 : 0.01}]
    rect metal1 [expr {[sx $d $k1] + 0.165}] [expr {$y - 0.12 + $e}] \
                [expr {[sx $d [expr {$k2+1}]] - 0.165}] [expr {$y + 0.11 + $e}]
    via1 [fcx $d $kv] $y h
    return $y
}

# dummy finger's gate to the ring (top side)
proc dummy_gate {d k} {
    set y [gate_y $d]
    rect metal1 [expr {[sx $d $k] + 0.165}] [expr {$y - 0.12}] \
                [expr {[sx $d [expr {$k+1}]] - 0.165}] [expr {[dict get $d y2] + 0.1}]
}

# ===================================================================================================
# Check and save
# ===================================================================================================
# The drawing is flattened into one cell named cell, so that shared rings' contacts merge; a clash
# leaves no cell.
proc finish {cell} {
    set clashes [check_runs]
    if {$clashes > 0} {
        puts "$cell: $clashes clashes"
        exit 1
    }
    select top cell
    flatten $cell
    load $cell
    select top cell
    puts "$cell: [box width] x [box height] internal units, origin [lrange [box values] 0 1]"
    save $cell
    gds write $cell.gds
}
