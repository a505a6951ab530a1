# ------------------------------------------------------------------------------------------
# cadiq_core.tcl: I and Q cores drawn from the kit's generators
# ------------------------------------------------------------------------------------------

# =========================== sizes ========================================================
# Netlist sizes: total width, length and fingers. Each finger keeps the netlist's w/nf, so that
# the extraction falls in the same model bin as the schematic. A pair's first device stands for
# both (MNP and MNN, MKP and MKN, MPP and MPN, MTF and MTB, MSF and MSB, MHP and MHN).
#                 model                      w      l      nf
array set size {
    MENP   {pfet_01v8                    4      0.15   1}
    MENN   {nfet_01v8                    2      0.15   1}
    MGM    {nfet_01v8                    2      1      1}
    MCL    {nfet_01v8                    4      0.5    1}
    MDB    {pfet_01v8                    50     0.5    5}
    MSD    {pfet_01v8                    10     0.15   2}
    MNP    {nfet_01v8_lvt                30     0.15   10}
    MKP    {nfet_01v8_lvt                22.5   0.15   5}
    MFT    {nfet_01v8                    60     0.15   12}
    MPP    {pfet_01v8_lvt                60     0.35   12}
    MTF    {pfet_01v8                    400    0.5    40}
    MSF    {pfet_01v8                    80     0.15   16}
    MRS    {pfet_01v8                    20     0.5    2}
    MRD    {nfet_01v8_lvt                24     0.15   4}
    MHP    {nfet_01v8                    0.42   2      1}
}

# Resistors (res_high_po): width and total length
#                 w      l
array set resistor {
    RDT    {0.35   310}
    RDB    {0.35   1630}
    RLP    {0.35   1077}
    RGM    {0.35   8.6}
    RG     {0.35   21.5}
    RK     {1.41   8}
}

# MIM capacitors (cap_mim_m3_1): netlist side, and the units they are split into
#                 side   columns  rows
array set mim {
    CBT    {70     4  2}
    CLP    {49.8   2  2}
    CT     {13.3   1  1}
    CC     {47.8   2  2}
}

# Varactor slices of one tank side: fingers of each slice, all of the finger width and length
# below
set varactor_finger  {10 0.5}
set varactor_slices  {58 58}

# Stripe length of the long bias resistors
set stripe_length    30

# =========================== set-up =======================================================
set out [pwd]
file mkdir $out/cells
cd $out/cells
snap internal
load cadiq_core -force
select top cell
box values 0 0 0 0

# Grid of the kit, 5 nm
proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc um {value} {
    return "[format %.3f [grid $value]]um"
}

# =========================== mirror ======================================================
# Both cores are drawn by the same procedures in half coordinates, with x running outward from
# the centre line. I is drawn with x negated, so that I and Q are mirror images.
set mirror 1

proc X {x} {
    return [expr {$::mirror * $x}]
}

proc setbox {x1 y1 x2 y2} {
    set a [X $x1]
    set b [X $x2]
    if {$a > $b} {
        lassign [list $a $b] b a
    }
    if {$y1 > $y2} {
        lassign [list $y1 $y2] y2 y1
    }
    box values [um $a] [um $y1] [um $b] [um $y2]
}

proc rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

# Wire from (x1, y1) to (x2, y2), horizontal or vertical, centred on the points
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    } else {
        rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
    }
}

proc label_at {name layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    label $name c $layer
}

# =========================== vias ========================================================
# Centred vias. Via 1 on a finger's strip grows its metal 1 along the strip and its metal 2
# across it, because the strips are narrower than the via's wide enclosure.
proc via1 {x y} {
    set x [grid $x]
    set y [grid $y]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1   [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2   [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}

# Via 1 on a horizontal bar: metal 1 grows along the bar, metal 2 across it
proc via1h {x y} {
    set x [grid $x]
    set y [grid $y]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1   [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect m2   [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

# Via 1 on a short strip, both metals growing along it
proc via1v {x y} {
    set x [grid $x]
    set y [grid $y]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1   [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2   [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc via2 {x y} {
    set x [grid $x]
    set y [grid $y]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2   [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3   [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

proc via3 {x y} {
    set x [grid $x]
    set y [grid $y]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3   [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
    rect m4   [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

# Stack from metal 1 up to the named metal
proc stack {x y top} {
    via1 $x $y
    if {$top >= 3} {via2 $x $y}
    if {$top >= 4} {
        via3 $x $y
        rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
}

# Substrate or well tap: a horizontal strip with contacts every 0.5 um, on metal 1
proc tap {kind x1 x2 y} {
    if {$kind eq "p"} {
        set contact psc
        set diffusion psd
    } else {
        set contact nsc
        set diffusion nsd
    }
    rect $diffusion $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect m1 $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    for {set x [expr {$x1 + 0.3}]} {$x < $x2 - 0.25} {set x [expr {$x + 0.5}]} {
        rect $contact [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
}

# =========================== generated cells =============================================
# A generated cell is written once and read back for its contacts, so that routes land on the
# generator's own strips and pads. Coordinates come back in um in the cell's frame.
proc generate {device args} {
    set key [list $device {*}$args]
    if {[info exists ::generated($key)]} {
        return $::generated($key)
    }
    set name [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$args]
    load $name
    save $name
    load cadiq_core
    set shapes [dict create]
    set layer ""
    set handle [open $name.mag]
    foreach line [split [read $handle] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend shapes $layer [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] \
                                             [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        }
    }
    close $handle
    set ::generated($key) [list $name $shapes]
    return $::generated($key)
}

proc bbox {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Place a cell with its origin at half coordinates (x, y); mirrored cells in the I core
proc place {name x y} {
    set x [grid $x]
    set y [grid $y]
    box values 0 0 0 0
    if {$::mirror < 0} {
        getcell $name child 0 0 parent [um [X $x]] [um $y] h
    } else {
        getcell $name child 0 0 parent [um [X $x]] [um $y]
    }
}

# =========================== transistors =================================================
# One unit of a transistor: nf fingers, gate contacts on top (t) or bottom (b). The unit is
# placed with the centre of its diffusion at (x, y). Returns its source and drain strips
# {x ...}, their span {y1 y2}, its gate pads {x y} and its outline.
proc mos {model w l nf gate x y} {
    lassign [generate $model w $w l $l nf $nf guard 0 topc [expr {$gate eq "t"}] botc [expr {$gate eq "b"}]] name shapes
    if {[dict exists $shapes ndiffc]} {
        set contacts [dict get $shapes ndiffc]
        set diffusion [bbox [dict get $shapes ndiff]]
    } else {
        set contacts [dict get $shapes pdiffc]
        set diffusion [bbox [dict get $shapes pdiff]]
    }
    set dx [expr {-([lindex $diffusion 0] + [lindex $diffusion 2]) / 2.0}]
    set dy [expr {-([lindex $diffusion 1] + [lindex $diffusion 3]) / 2.0}]
    set ox [grid [expr {$x + $dx}]]
    set oy [grid [expr {$y + $dy}]]
    place $name $ox $oy
    set strips {}
    foreach r $contacts {
        lassign $r a b c d
        lappend strips [expr {$ox + ($a + $c) / 2.0}]
        set span [list [expr {$oy + $b - 0.06}] [expr {$oy + $d + 0.06}]]
    }
    set pads {}
    foreach r [dict get $shapes polycont] {
        lassign $r a b c d
        lappend pads [list [expr {$ox + ($a + $c) / 2.0}] [expr {$oy + ($b + $d) / 2.0}]]
    }
    lassign [bbox [dict get $shapes poly]] a b c d
    lassign $diffusion e f g h
    set outline [list [expr {$ox + min($a, $e)}] [expr {$oy + $b}] [expr {$ox + max($c, $g)}] [expr {$oy + $d}]]
    return [dict create strips [lsort -real $strips] span $span pads $pads outline $outline]
}

# A row of units, left to right from x0, diffusion centres on y. pattern holds one letter for
# each unit: A, B and C are devices (gates on top, at the bottom, on top), D a dummy. nets maps
# A, B, C (drains), GA, GB, GC (gates), S (sources) and D (every terminal of a dummy, S unless
# given). Strips of even index are sources. Returns the straps {net {y x1 x2}}, the gate bars {net y x1 x2} and
# the outline.
proc unit_row {model w l nf pattern x0 y nets} {
    set x $x0
    set units {}
    foreach letter [split $pattern ""] {
        set gate [expr {$letter eq "B" ? "b" : "t"}]
        lassign [generate $model w $w l $l nf $nf guard 0 topc [expr {$gate eq "t"}] botc [expr {$gate eq "b"}]] name shapes
        set diffusion [expr {[dict exists $shapes ndiff] ? "ndiff" : "pdiff"}]
        lassign [bbox [concat [dict get $shapes poly] [dict get $shapes $diffusion]]] a b c d
        set width [expr {$c - $a}]
        set unit [mos $model $w $l $nf $gate [expr {$x + $width / 2.0}] $y]
        dict set unit letter $letter
        lappend units $unit
        set x [expr {$x + $width + 0.3}]
    }

    if {![dict exists $nets D]} {
        dict set nets D [dict get $nets S]
    }

    # straps for the distinct source and drain nets, spread over the strips, bottom to top in
    # the order given, else sources first
    if {[dict exists $nets order]} {
        set strapnets [dict get $nets order]
    } else {
        set strapnets [list [dict get $nets S]]
        foreach letter {A B C D} {
            if {[string first $letter $pattern] >= 0 && [lsearch -exact $strapnets [dict get $nets $letter]] < 0} {
                lappend strapnets [dict get $nets $letter]
            }
        }
    }
    lassign [dict get [lindex $units 0] span] s1 s2
    set count [llength $strapnets]
    set pitch [expr {$count > 1 ? ($s2 - $s1 - 0.9) / ($count - 1) : 0}]
    set straps [dict create]
    set index 0
    foreach net $strapnets {
        dict set straps $net [list [grid [expr {$s1 + 0.45 + $index * $pitch}]] 1e9 -1e9]
        incr index
    }

    # each strip onto its strap
    set bars [dict create]
    foreach unit $units {
        set letter [dict get $unit letter]
        set index 0
        foreach strip [dict get $unit strips] {
            if {$letter eq "D"} {
                set net [dict get $nets D]
            } elseif {$index % 2 == 0} {
                set net [dict get $nets S]
            } else {
                set net [dict get $nets $letter]
            }
            lassign [dict get $straps $net] sy a b
            dict set straps $net [list $sy [expr {min($a, $strip)}] [expr {max($b, $strip)}]]
            via1 $strip $sy
            incr index
        }
        if {$letter eq "D"} {
            # dummy: gate and both strips on one net
            set first [lindex [dict get $unit strips] 0]
            set last [lindex [dict get $unit strips] end]
            lassign [lindex [dict get $unit pads] 0] px py
            rect m1 [expr {$first - 0.115}] [expr {[lindex [dict get $unit span] 1] - 0.3}] [expr {$last + 0.115}] [expr {$py + 0.115}]
            continue
        }
        foreach pad [dict get $unit pads] {
            lassign $pad px py
            set key [list [dict get $nets G$letter] $py]
            if {![dict exists $bars $key]} {
                dict set bars $key [list 1e9 -1e9]
            }
            lassign [dict get $bars $key] a b
            dict set bars $key [list [expr {min($a, $px)}] [expr {max($b, $px)}]]
        }
    }

    foreach net [dict keys $straps] {
        lassign [dict get $straps $net] sy a b
        rect m2 [expr {$a - 0.2}] [expr {$sy - 0.2}] [expr {$b + 0.2}] [expr {$sy + 0.2}]
        dict set straps $net [list $sy [expr {$a - 0.2}] [expr {$b + 0.2}]]
    }
    set barlist {}
    foreach key [dict keys $bars] {
        lassign $key net by
        lassign [dict get $bars $key] a b
        rect m1 [expr {$a - 0.2}] [expr {$by - 0.115}] [expr {$b + 0.2}] [expr {$by + 0.115}]
        lappend barlist [list $net $by [expr {$a - 0.2}] [expr {$b + 0.2}]]
    }
    set outline [bbox [lmap unit $units {dict get $unit outline}]]
    return [dict create straps $straps bars $barlist outline $outline units $units]
}

# Strap of a row onto a vertical trunk: the strap is stretched to the trunk if it stops short
proc strap_to {row net x} {
    lassign [dict get [dict get $row straps] $net] y a b
    if {$x - 0.3 < $a || $x + 0.3 > $b} {
        rect m2 [expr {min($a, $x - 0.3)}] [expr {$y - 0.2}] [expr {max($b, $x + 0.3)}] [expr {$y + 0.2}]
    }
    via2 $x $y
    return $y
}

# Gate bar of a row onto a vertical trunk; the trunk must cross the bar
proc bar_to {row net x} {
    set ys {}
    foreach bar [dict get $row bars] {
        lassign $bar name y a b
        if {$name eq $net && $x > $a + 0.2 && $x < $b - 0.2} {
            via1h $x $y
            via2 $x $y
            lappend ys $y
        }
    }
    if {$ys eq ""} {
        error "no bar of $net crosses x = $x"
    }
    return $ys
}

# =========================== resistors ===================================================
# A res_high_po in n stripes of equal length, linked in series by metal 1 at alternate ends.
# Stripes are vertical, left to right from x, bottoms of the bodies near y. Returns the two
# terminal pads {x y} (first stripe's bottom, last stripe's free end) and the outline.
proc resistor_chain {w length stripes x y {align bottom}} {
    set code [string map {. p} [format %.2f $w]]
    set stripe [grid [expr {double($length) / $stripes}]]
    lassign [generate res_high_po_$code w $w l $stripe nx $stripes guard 0] name shapes
    set contacts [dict get $shapes xpolycontact]
    lassign [bbox $contacts] a b c d
    set ox [grid [expr {$x - $a}]]
    set oy [grid [expr {$y - $b}]]
    if {$align eq "top"} {
        # y is the centre of the top pad
        set highest [lindex [lsort -real -index 3 [dict get $shapes viali]] end]
        set oy [grid [expr {$y - ([lindex $highest 1] + [lindex $highest 3]) / 2.0}]]
    }
    place $name $ox $oy
    set pads {}
    foreach r [dict get $shapes viali] {
        lassign $r a b c d
        lappend pads [list [expr {$ox + ($a + $c) / 2.0}] [expr {$oy + ($b + $d) / 2.0}] [expr {($c - $a) / 2.0 + 0.03}]]
    }
    # by x, and by y within a stripe
    set pads [lsort -real -index 0 [lsort -real -index 1 $pads]]
    set bottoms {}
    set tops {}
    foreach {low high} $pads {
        lappend bottoms $low
        lappend tops $high
    }
    for {set i 0} {$i < $stripes - 1} {incr i} {
        set ends [expr {$i % 2 == 0 ? $tops : $bottoms}]
        lassign [lindex $ends $i] x1 y1 half
        lassign [lindex $ends [expr {$i + 1}]] x2 y2
        rect m1 [expr {$x1 - $half}] [expr {$y1 - 0.3}] [expr {$x2 + $half}] [expr {$y1 + 0.3}]
    }
    set last [expr {$stripes - 1}]
    set end [expr {$last % 2 == 0 ? [lindex $tops $last] : [lindex $bottoms $last]}]
    lassign [bbox $contacts] a b c d
    return [dict create first [lrange [lindex $bottoms 0] 0 1] last [lrange $end 0 1] \
                        outline [list [expr {$ox + $a}] [expr {$oy + $b}] [expr {$ox + $c}] [expr {$oy + $d}]]]
}

# =========================== MIM capacitors ==============================================
# An array of equal cap_mim_m3_1 units with one bottom plate of metal 3 and one top plate of
# metal 4, lower left corner of the metal 3 at (x, y). Units stand 1.6 um apart or more, so that
# their bottom plates keep the 1.2 um of capm.2b. Returns the metal 3 outline, the top plates
# of the units {x1 y1 x2 y2} and the outline of all capm.
proc mim_array {side columns rows x y} {
    set unit [grid [expr {double($side) / sqrt($columns * $rows)}]]
    if {$columns * $rows == 1} {set unit $side}
    lassign [generate cap_mim_m3_1 w $unit l $unit nx 1 ny 1] name shapes
    lassign [bbox [dict get $shapes metal3]] m1x m1y m2x m2y
    lassign [bbox [dict get $shapes mimcap]] c1x c1y c2x c2y
    lassign [bbox [dict get $shapes mimcapcontact]] t1x t1y t2x t2y
    set pitchx [grid [expr {$m2x - $m1x + 0.4}]]
    set pitchy [grid [expr {$c2y - $c1y + 1.6}]]
    set plates {}
    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            set ox [grid [expr {$x + $i * $pitchx - $m1x}]]
            set oy [grid [expr {$y + $j * $pitchy - $m1y}]]
            place $name $ox $oy
            lappend plates [list [expr {$ox + $t1x}] [expr {$oy + $t1y}] [expr {$ox + $t2x}] [expr {$oy + $t2y}]]
        }
    }
    set width [expr {($columns - 1) * $pitchx + $m2x - $m1x}]
    set height [expr {($rows - 1) * $pitchy + $m2y - $m1y}]
    rect m3 $x $y [expr {$x + $width}] [expr {$y + $height}]

    # top plates: up each column, then across in the first gap between rows
    for {set i 0} {$i < $columns} {incr i} {
        set cx [expr {$x + $i * $pitchx - $m1x + ($t1x + $t2x) / 2.0}]
        for {set j 0} {$j < $rows - 1} {incr j} {
            set low [expr {$y + $j * $pitchy - $m1y + $t2y - 0.5}]
            set high [expr {$y + ($j + 1) * $pitchy - $m1y + $t1y + 0.5}]
            rect m4 [expr {$cx - 2}] $low [expr {$cx + 2}] $high
        }
        if {$i < $columns - 1 && $rows > 1} {
            set gy [expr {$y - $m1y + $c2y + 0.8}]
            set nx [expr {$cx + $pitchx}]
            rect m4 [expr {$cx - 2}] [expr {$gy - 0.3}] [expr {$nx + 2}] [expr {$gy + 0.3}]
        }
    }
    set capm [list [expr {$x - $m1x + $c1x}] [expr {$y - $m1y + $c1y}] \
                   [expr {$x + ($columns - 1) * $pitchx - $m1x + $c2x}] [expr {$y + ($rows - 1) * $pitchy - $m1y + $c2y}]]
    set gap [expr {$y - $m1y + $c2y + 0.8}]
    return [dict create outline [list $x $y [expr {$x + $width}] [expr {$y + $height}]] plates $plates capm $capm gap $gap]
}

# =========================== core column =================================================
# Vertical extent of a unit row about its diffusion centre: {below above}
proc row_extent {model w l nf pattern} {
    set below 0
    set above 0
    foreach letter [lsort -unique [split $pattern ""]] {
        set gate [expr {$letter eq "B" ? "b" : "t"}]
        lassign [generate $model w $w l $l nf $nf guard 0 topc [expr {$gate eq "t"}] botc [expr {$gate eq "b"}]] name shapes
        set diffusion [expr {[dict exists $shapes ndiff] ? "ndiff" : "pdiff"}]
        lassign [bbox [dict get $shapes $diffusion]] a b c d
        set centre [expr {($b + $d) / 2.0}]
        lassign [bbox [dict get $shapes poly]] a b c d
        set below [expr {max($below, $centre - $b)}]
        set above [expr {max($above, $d - $centre)}]
    }
    return [list $below $above]
}

proc row_width {model w l nf pattern} {
    set width -0.3
    foreach letter [split $pattern ""] {
        set gate [expr {$letter eq "B" ? "b" : "t"}]
        lassign [generate $model w $w l $l nf $nf guard 0 topc [expr {$gate eq "t"}] botc [expr {$gate eq "b"}]] name shapes
        set diffusion [expr {[dict exists $shapes ndiff] ? "ndiff" : "pdiff"}]
        lassign [bbox [concat [dict get $shapes poly] [dict get $shapes $diffusion]]] a b c d
        set width [expr {$width + $c - $a + 0.3}]
    }
    return $width
}

# Finger width, length and unit fingers of a netlist device
proc finger {device {unit 1}} {
    lassign $::size($device) model w l nf
    return [list $model [grid [expr {double($w) / $nf}]] $l $unit]
}

# Next row of the core column: centred on x, its bars gap um above the cursor
proc next_row {device unit pattern x gap nets} {
    lassign [finger $device $unit] model w l nf
    lassign [row_extent $model $w $l $nf $pattern] below above
    set y [grid [expr {$::cursor + $gap + $below}]]
    set x0 [grid [expr {$x - [row_width $model $w $l $nf $pattern] / 2.0}]]
    set row [unit_row $model $w $l $nf $pattern $x0 $y $nets]
    set ::cursor [expr {$y + $above}]
    return $row
}

# Tap strip across the core column, on the cursor, tied to the trunk of net
proc next_tap {kind net x1 x2 gap} {
    set y [grid [expr {$::cursor + $gap + 0.25}]]
    tap $kind $x1 $x2 $y
    set x $::trunk($net)
    via1h $x $y
    via2 $x $y
    lappend ::ends($net) $y
    set ::cursor [expr {$y + 0.25}]
    return $y
}

proc reach {net ys} {
    foreach y $ys {
        lappend ::ends($net) $y
    }
}

# Vertical trunk of metal 3 through every point recorded for net
proc trunk {net {more {}}} {
    set ys [concat $::ends($net) $more]
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    set x $::trunk($net)
    rect m3 [expr {$x - 0.25}] [expr {$low - 0.3}] [expr {$x + 0.25}] [expr {$high + 0.3}]
}

# =========================== floor plan ==================================================
# Half coordinates: x runs outward from the centre line between the cores, y up from the band
# of bias lines. The coupling channel is |x| < channel; the core column is centred on column.
set channel   9
set column    30
set bus_gap   18.2

# Trunks of metal 3 over the core column, offsets from its centre. The gate nets sit near the
# centre, where the bars of every row reach.
array set trunk_offset {
    VDD -9.75  VSS -8.25  NS -6.75  TP -5.25  GKP -3.75  GKN -2.25  TN -0.75
    EN   0.75  ENB  2.25  PBC 3.75  PG  5.25  RP  6.75  TL  8.25  DF  9.75  DB  11.25
}
foreach net [array names trunk_offset] {
    set trunk($net) [expr {$column + $trunk_offset($net)}]
}

# Channel tracks: the buses of each core, four private tracks and the two coupling inputs, top
# to bottom. Verticals sit at these offsets from the centre line.
set track_pitch 1.3
set verticals   {1.5 3.0 4.5 6.0}

# =========================== holds =======================================================
# Weak holds of the tank nodes onto the replica: sources down to RP, drains up to TP and TN
proc holds {gap} {
    lassign [finger MHP] model w l nf
    lassign [row_extent $model $w $l 1 A] below above
    set y [grid [expr {$::cursor + $gap + $below}]]
    set x1 [expr {$::trunk(ENB) - 1.75}]
    set units [list [mos $model $w $l 1 t $x1 $y] [mos $model $w $l 1 t [expr {$x1 + 3.5}] $y]]
    lassign [lindex [dict get [lindex $units 0] pads] 0] px py
    rect m1 [expr {$x1 - 0.5}] [expr {$py - 0.115}] [expr {$x1 + 4}] [expr {$py + 0.115}]
    via1h $::trunk(ENB) $py
    via2 $::trunk(ENB) $py
    reach ENB $py
    lassign [dict get [lindex $units 0] span] s1 s2
    set rail [expr {$s1 - 0.8}]
    set index 0
    foreach unit $units net {TP TN} {
        lassign [dict get $unit strips] source drain
        set mid [expr {($s1 + $s2) / 2.0}]
        via1v $source $mid
        via1v $drain $mid
        rect m2 [expr {$source - 0.15}] [expr {$rail - 0.15}] [expr {$source + 0.15}] $mid
        set top [expr {$py + 0.8 + 0.8 * $index}]
        rect m2 [expr {$drain - 0.15}] $mid [expr {$drain + 0.15}] [expr {$top + 0.15}]
        wire m2 0.3 $drain $top $::trunk($net) $top
        via2 $::trunk($net) $top
        reach $net $top
        incr index
    }
    lassign [dict get [lindex $units 0] strips] first
    wire m2 0.3 $first $rail $::trunk(RP) $rail
    via2 $::trunk(RP) $rail
    reach RP $rail
    set ::cursor [expr {$py + 0.8 + 0.8 + 0.15}]
}

# =========================== core half ===================================================
# Rows of the core column from the bottom: replica, holds, footer, coupling pair, cross pair,
# PMOS cross pair in its own well, then the tail.
proc core_half {bottom} {
    global trunk column
    array unset ::ends
    set x1 [expr {$column - 14.5}]
    set x2 [expr {$column + 14.5}]
    set ::cursor $bottom

    # replica diode and substrate
    next_tap p VSS $x1 $x2 0
    set row [next_row MRD 1 AAAA $trunk(RP) 1.0 {A RP GA RP S VSS}]
    reach RP [strap_to $row RP $trunk(RP)]
    reach VSS [strap_to $row VSS $trunk(VSS)]
    reach RP [bar_to $row RP $trunk(RP)]
    next_tap p VSS $x1 $x2 1.0
    holds 1.0
    next_tap p VSS $x1 $x2 1.0

    # footer, coupling pair and cross pair
    set row [next_row MFT 1 AAAAAAAAAAAA $column 1.0 {A NS GA EN S VSS}]
    reach NS [strap_to $row NS $trunk(NS)]
    reach VSS [strap_to $row VSS $trunk(VSS)]
    reach EN [bar_to $row EN $trunk(EN)]
    next_tap p VSS $x1 $x2 1.0
    # Each core is drawn alike for P and N where it can be, since the quadrature's symmetry maps
    # Q's P side onto I's N side: straps and trunks of a gate net sit beside its own drain's
    set row [next_row MKP 1 DABABABABABD $column 1.0 {A TP B TN GA GKP GB GKN S NS order {TN NS TP}}]
    foreach net {TP TN NS} {reach $net [strap_to $row $net $trunk($net)]}
    foreach net {GKP GKN} {reach $net [bar_to $row $net $trunk($net)]}
    set row [next_row MNP 1 DABABABABABABABABABABD $column 1.6 {A TP B TN GA TN GB TP S NS order {TP NS TN}}]
    foreach net {TP TN NS} {reach $net [strap_to $row $net $trunk($net)]}
    foreach net {TP TN} {reach $net [bar_to $row $net $trunk($net)]}
    next_tap p VSS $x1 $x2 1.0
    set ::nmos_top $::cursor

    # PMOS cross pair on the tail node, in its own well
    set well [expr {$::cursor + 1.0}]
    set row [next_row MPP 2 DABABABABABABD $column 2.0 {A TP B TN GA TN GB TP S TL order {TP TL TN}}]
    foreach net {TP TN TL} {reach $net [strap_to $row $net $trunk($net)]}
    foreach net {TP TN} {reach $net [bar_to $row $net $trunk($net)]}
    next_tap n TL $x1 $x2 0.8
    rect nwell [expr {$x1 - 0.3}] $well [expr {$x2 + 0.3}] [expr {$::cursor + 0.5}]

    tail $x1 $x2
}

# =========================== tail ========================================================
# Tail switches and tails of one core in the supply well, above the PMOS cross pair's well.
# The tails are common centroid: rows alternate which device starts, so both centroids sit
# mid-block. The replica's PMOS closes the last row.
proc tail {x1 x2} {
    global trunk column
    set well [expr {$::cursor + 0.5 + 1.4}]
    # The switches' dummies sit on VDD, their well, not on TL: Magic lumps a node's spare
    # diffusion onto one of its dummies, and a TL dummy in this well would give one core a TL
    # junction that the other lacks.
    set nets {A DF B DB GA ENB GB ENB S TL D VDD}
    set row [next_row MSF 1 DABABABABABABABABD $column [expr {0.5 + 1.4 + 0.8}] $nets]
    foreach net {TL DF DB VDD} {reach $net [strap_to $row $net $trunk($net)]}
    reach ENB [bar_to $row ENB $trunk(ENB)]
    set row [next_row MSF 1 DABABABABABABABABD $column 1.0 $nets]
    foreach net {TL DF DB VDD} {reach $net [strap_to $row $net $trunk($net)]}
    reach ENB [bar_to $row ENB $trunk(ENB)]
    next_tap n VDD $x1 $x2 1.0
    foreach pattern {DABABABABABD DBABABABABAD - DABABABABABD DBABABABABACD} {
        if {$pattern eq "-"} {
            # well tap mid-block, for the 15 um latch-up reach
            next_tap n VDD $x1 $x2 0.8
            continue
        }
        set row [next_row MTF 2 $pattern $column 1.0 {A DF B DB C RP GA PBC GB PG GC PBC S VDD}]
        foreach net {VDD DF DB} {reach $net [strap_to $row $net $trunk($net)]}
        if {[string first C $pattern] >= 0} {
            reach RP [strap_to $row RP $trunk(RP)]
        }
        foreach net {PBC PG} {reach $net [bar_to $row $net $trunk($net)]}
    }
    set ::rail [next_tap n VDD [expr {$x1 - 1}] [expr {$x2 + 1}] 1.0]
    rect nwell [expr {$x1 - 1.3}] $well [expr {$x2 + 1.3}] [expr {$::cursor + 0.5}]
}

# =========================== varactor column =============================================
# Varactor slices of one tank side under their coupling MIM, gates tied to its bottom plate on
# the inner side, sources, drains and well on VDD toward the outer side, where the gate resistor
# stands beside the array. Returns the gate resistor's VBT end {x y}.
proc varactor_bank {array xvbt xvdd} {
    lassign [dict get $array outline] ax1 ay1 ax2 ay2
    lassign $::varactor_finger w l
    set y [expr {$ay1 + 2.0}]
    set wells {}
    set bars {}
    foreach fingers $::varactor_slices {
        lassign [row_extent pfet_01v8 $w $l $fingers A] below above
        set y [grid [expr {$y + 1.2 + $below}]]
        set unit [mos pfet_01v8 $w $l $fingers t [expr {($ax1 + $ax2) / 2.0}] $y]
        set strips [dict get $unit strips]
        lassign [dict get $unit span] s1 s2
        set first [lindex $strips 0]
        set last [lindex $strips end]

        # gates onto the bottom plate
        lassign [lindex [dict get $unit pads] 0] px py
        rect m1 [expr {$ax1 - 1.6}] [expr {$py - 0.115}] [expr {$last + 0.2}] [expr {$py + 0.115}]
        via1h [expr {$ax1 - 1.2}] $py
        via2 [expr {$ax1 - 1.2}] $py

        # supply: strips joined below the gates, well tap under them
        tap n $first $last [expr {$s1 - 0.75}]
        rect m1 [expr {$first - 0.115}] [expr {$s1 - 0.95}] [expr {$xvdd + 0.3}] [expr {$s1 + 0.3}]
        via1h $xvdd [expr {$s1 - 0.3}]
        via2 $xvdd [expr {$s1 - 0.3}]
        lappend bars [expr {$s1 - 0.95}] [expr {$s1 + 0.3}]
        lappend wells [list [expr {$first - 1.0}] [expr {$s1 - 1.5}] [expr {$last + 1.0}] [expr {$py + 0.6}]]
        set y [expr {$y + $above}]
    }
    rect nwell {*}[bbox $wells]
    rect m3 [expr {$ax1 - 1.6}] $ay1 $ax1 $ay2

    # gate resistor, between the supply bars
    lassign $::resistor(RG) rw rl
    set xr [expr {$ax2 + 1.6}]
    set chain [resistor_chain $rw $rl 1 [expr {$xr - 0.59}] [expr {[lindex $bars 1] + 1.2}]]
    lassign [dict get $chain first] bx by
    lassign [dict get $chain last] tx ty
    via1 $tx $ty
    via2 $tx $ty
    rect m3 $ax2 [expr {$ty - 0.5}] [expr {$tx + 0.4}] [expr {$ty + 0.5}]
    via1 $bx $by
    wire m2 0.4 $bx $by $xvbt $by
    return [list $xvbt $by]
}

# Height of a MIM array's metal 3
proc mim_height {side columns rows} {
    set unit [grid [expr {double($side) / sqrt($columns * $rows)}]]
    lassign [generate cap_mim_m3_1 w $unit l $unit nx 1 ny 1] name shapes
    lassign [bbox [dict get $shapes mimcap]] c1x c1y c2x c2y
    return [expr {($rows - 1) * [grid [expr {$c2y - $c1y + 1.6}]] + $c2y - $c1y + 0.4}]
}

# The column: coupling arrays below and above the tank MIM, with the buses of the tank nodes
# between them. Returns the bus levels and the far ends of the gate resistors.
proc varactor_column {xo ymid xvbt xvdd} {
    lassign $::mim(CC) side columns rows
    set half [expr {$::bus_gap / 2.0}]
    set height [mim_height $side $columns $rows]
    set lower [mim_array $side $columns $rows $xo [expr {$ymid - $half - $height}]]
    set upper [mim_array $side $columns $rows $xo [expr {$ymid + $half}]]
    set vbt_n [varactor_bank $lower $xvbt $xvdd]
    set vbt_p [varactor_bank $upper $xvbt $xvdd]

    # tank MIM, its bottom plate stretched down to the TN bus
    lassign $::mim(CT) side columns rows
    set tank [mim_array $side $columns $rows $xo [expr {$ymid - [mim_height $side 1 1] / 2.0}]]
    lassign [dict get $tank outline] t1 t2 t3 t4
    set ytp [expr {$ymid + 7.4}]
    set ytn [expr {$ymid - 7.4}]
    rect m3 [expr {$t1 + 0.5}] [expr {$ytn - 0.4}] [expr {$t1 + 11}] $t2
    for {set x [expr {$t1 + 1.5}]} {$x < $t1 + 10.5} {set x [expr {$x + 1.5}]} {
        via3 $x $ytn
    }
    lassign [lindex [dict get $tank plates] 0] p1 p2 p3 p4
    set centre [expr {($p1 + $p3) / 2.0}]
    rect m4 [expr {$centre - 2}] [expr {$p4 - 1}] [expr {$centre + 2}] $ytp

    # buses from the channel to the inner units of both arrays
    lassign [lindex [dict get $lower plates] [expr {$rows - 1}]] p1 p2 p3 p4
    lassign $::mim(CC) side columns rows
    lassign [lindex [dict get $lower plates] [expr {$rows - 1}]] p1 p2 p3 p4
    set reach [expr {($p1 + $p3) / 2.0 + 1.5}]
    rect m4 [expr {$reach - 3}] [expr {$p4 - 1}] $reach $ytn
    lassign [lindex [dict get $upper plates] 0] p1 p2 p3 p4
    rect m4 [expr {$reach - 3}] $ytp $reach [expr {$p2 + 1}]
    foreach y [list $ytp $ytn] {
        rect m4 [expr {$::channel - 0.5}] [expr {$y - 0.5}] $reach [expr {$y + 0.5}]
    }
    lassign [dict get $lower outline] a bottom c d
    lassign [dict get $upper outline] a b c top
    return [dict create tp $ytp tn $ytn vbt [list $vbt_n $vbt_p] bottom $bottom top $top]
}

# =========================== coupling inputs =============================================
# Series resistors of the coupling gates beside the channel. Their heads take the other core's
# tank on the two lowest channel tracks; their tails reach the gate trunks on metal 4.
proc coupling_inputs {ytn} {
    lassign $::resistor(RK) w l
    set levels [list [expr {$ytn - 5 * $::track_pitch}] [expr {$ytn - 6 * $::track_pitch}]]
    set far [expr {$::channel + 3.6}]
    foreach net {GKP GKN} x [list [expr {$::channel + 1.4}] $far] head $levels {
        set chain [resistor_chain $w $l 1 [expr {$x - 0.705}] $head top]
        lassign [dict get $chain last] hx hy
        lassign [dict get $chain first] tx ty
        # both inputs run as far as the outer head, so that their tank nodes carry equal wire
        wire m3 0.5 $::channel $head $far $head
        via1 $hx $hy
        via2 $hx $hy
        stack $tx $ty 4
        wire m4 0.6 $tx $ty $::trunk($net) $ty
        via3 $::trunk($net) $ty
        reach $net $ty
    }
}

# =========================== channel =====================================================
# Tank nodes to the other core's coupling inputs. Each route leaves its bus level, runs on a
# track of its own and drops to its input level, so every I route crosses every Q route once.
# The two routes into Q (TIP and TIN) also cross each other; the routes into I get a dummy
# crossover of the same overlap instead, a stub of TQN under TQP, and TIN carries a stub of the
# same length, so that both tanks see the same wiring (design review R10).
proc channel_routes {ytp ytn} {
    set ::mirror 1
    set c $::channel
    lassign $::verticals e f g h
    set p $::track_pitch
    set l1 $ytp
    set l2 $ytn
    set p1 [expr {$l2 - $p}]
    set p3 [expr {$l2 - 2 * $p}]
    set p2 [expr {$l2 - 3 * $p}]
    set p4 [expr {$l2 - 4 * $p}]
    set l3 [expr {$l2 - 5 * $p}]
    set l4 [expr {$l2 - 6 * $p}]

    # each route: bus level, first vertical, own track, second vertical, input level
    #       net   from   level  x1        track  x2        level  to
    foreach {net from level x1 track x2 input to} [list \
            TIP   -$c    $l1    -$e       $p1    $g        $l4    $c \
            TQP    $c    $l1     $e       $p3    -$h       $l3    -$c \
            TIN   -$c    $l2    -$f       $p2    $h        $l3    $c \
            TQN    $c    $l2     $f       $p4    -$g       $l4    -$c] {
        via3 $from $level
        wire m3 0.5 $from $level $x1 $level
        via3 $x1 $level
        wire m4 0.5 $x1 $level $x1 $track
        via3 $x1 $track
        wire m3 0.5 $x1 $track $x2 $track
        via3 $x2 $track
        wire m4 0.5 $x2 $track $x2 $input
        via3 $x2 $input
        wire m3 0.5 $x2 $input $to $input
    }

    # dummy crossover and its balancing stub
    wire m3 0.5 -$g $p4 [expr {-$h - 0.6}] $p4
    wire m3 0.5 $h $p2 [expr {$h + $h - $g + 0.6}] $p2

    # TIP and TQN drop one track further than TQP and TIN: these two get a dead track's length
    # of metal 4, so that each tank node of I carries the same wire as its twin in Q
    wire m4 0.5 -$h $p3 -$h $p1
    wire m4 0.5 $h $p2 $h $p3
}

# =========================== one core ====================================================
# The core column, its varactor column and its coupling inputs, in half coordinates. Returns
# the bus levels, and what the band and the rail must reach.
proc core {bottom} {
    global trunk column
    core_half $bottom
    set ymid [expr {$::nmos_top + 3.0}]
    set xo [expr {$column + 14.1 + 3.0}]
    lassign $::mim(CC) side columns rows
    set unit [grid [expr {double($side) / sqrt($columns * $rows)}]]
    set width [expr {$columns * ($unit + 2.26) - 0.4}]
    set xvbt [expr {$xo + $width + 3.6}]
    set xvdd [expr {$xvbt + 2.0}]
    set column_info [varactor_column $xo $ymid $xvbt $xvdd]
    set ytp [dict get $column_info tp]
    set ytn [dict get $column_info tn]
    foreach net {TP TN} y [list $ytp $ytn] {
        via3 $trunk($net) $y
        reach $net $y
    }
    coupling_inputs $ytn
    dict set column_info xvbt $xvbt
    dict set column_info xvdd $xvdd
    return $column_info
}

# =========================== band ========================================================
# Bias lines under both cores, on metal 2, from the top: VBT, VDD, VSS, EN, ENB, PBC, PG
set band_nets {VBT VDD VSS EN ENB PBC PG}

proc band_line {net} {
    return [expr {$::band_top - 0.3 - [lsearch $::band_nets $net] * 1.3}]
}

# =========================== bias ========================================================
# Under the band: the varactor divider under its tap MIM, the Vc low-pass resistor under its
# MIM, and the feedback source and enable inverter in a row below. Risers between the two MIMs
# carry the band's nets down to local lines under the row; the ports leave at the bottom edge.
set riser_nets {VSS VBT VC ENB PBC NBF EN PG VDD VSS2}
set line_nets  {VSS VDD EN ENB PG NBF GS GC SD}

# Strap or gate bar of a device onto a metal 3 drop at x, down to its local line
proc drop {row net x {kind strap}} {
    if {$kind eq "strap"} {
        set y [strap_to $row $net $x]
    } else {
        set bar [lsearch -inline -index 0 [dict get $row bars] $net]
        lassign $bar name y a b
        rect m1 $a [expr {$y - 0.115}] [expr {$x + 0.3}] [expr {$y + 0.115}]
        via1h $x $y
        via2 $x $y
    }
    set line $::line($net)
    wire m3 0.5 $x $y $x $line
    via2 $x $line
    return $y
}

# Well around PMOS outlines with a tap strip above them, tied to the VDD drop at x
proc well_tap {outline x} {
    lassign $outline x1 y1 x2 y2
    set y [expr {$y2 + 0.7}]
    tap n $x1 [expr {$x + 0.3}] $y
    via1h $x $y
    via2 $x $y
    wire m3 0.5 $x $y $x [expr {$y1 + 1}]
    rect nwell [expr {$x1 - 0.5}] [expr {$y1 - 0.4}] [expr {$x + 0.6}] [expr {$y + 0.6}]
}

# Substrate tap strip above NMOS outlines, tied to VSS through a drop at x to the VSS line
proc substrate_tap {outline x {from {}}} {
    lassign $outline x1 y1 x2 y2
    if {$from eq ""} {set from $x1}
    set y [expr {$y2 + 0.7}]
    tap p $from [expr {max($x2, $x) + 0.3}] $y
    via1h $x $y
    via2 $x $y
    wire m3 0.5 $x $y $x $::line(VSS)
    via2 $x $::line(VSS)
}

proc bias {top left} {
    global line riser
    set ::mirror 1

    # tap MIM over the divider
    lassign $::mim(CBT) side columns rows
    set tapmim [mim_array $side $columns $rows $left [expr {$top - [mim_height $side $columns $rows]}]]
    lassign [dict get $tapmim outline] a cbt_bottom cbt_right d
    set x [expr {$cbt_right + 0.25}]
    foreach net $::riser_nets {
        set riser($net) $x
        set x [expr {$x + 1.2}]
    }

    # low-pass MIM over its resistor
    lassign $::mim(CLP) side columns rows
    set clp_left [expr {$riser(VSS2) + 0.25}]
    set lowpass [mim_array $side $columns $rows $clp_left [expr {$top - [mim_height $side $columns $rows]}]]
    lassign [dict get $lowpass outline] a clp_bottom clp_right d

    # divider and low-pass resistor, bottoms level
    set yres [expr {$top - 40}]
    lassign $::resistor(RDT) w l
    set upper [resistor_chain $w $l [expr {int(ceil($l / $::stripe_length))}] [expr {$left + 3}] $yres]
    lassign $::resistor(RDB) w l
    set lower [resistor_chain $w $l [expr {int(ceil($l / $::stripe_length))}] [expr {[lindex [dict get $upper outline] 2] + 1.2}] $yres]
    lassign $::resistor(RLP) w l
    set lpr [resistor_chain $w $l [expr {int(ceil($l / $::stripe_length))}] [expr {$clp_left + 3}] $yres]

    # divider tap onto its riser and onto the MIM's top plate
    lassign [dict get $upper last] x1 y1
    lassign [dict get $lower first] x2 y2
    rect m1 [expr {$x1 - 0.145}] [expr {$y1 - 0.3}] [expr {$x2 + 0.145}] [expr {$y1 + 0.3}]
    via1 $x2 $y2
    wire m2 0.4 $x2 $y2 $x2 [expr {$y2 + 1.3}]
    wire m2 0.4 $x2 [expr {$y2 + 1.3}] $riser(VBT) [expr {$y2 + 1.3}]
    via2 $riser(VBT) [expr {$y2 + 1.3}]
    set gap [dict get $tapmim gap]
    lassign [lindex [dict get $tapmim plates] end] p1 p2 p3 p4
    rect m4 [expr {($p1 + $p3) / 2.0}] [expr {$gap - 0.3}] [expr {$riser(VBT) + 0.2}] [expr {$gap + 0.3}]
    via3 $riser(VBT) $gap
    wire m3 0.5 $riser(VBT) [band_line VBT] $riser(VBT) [expr {$y2 + 1.3}]
    via2 $riser(VBT) [band_line VBT]

    # divider foot and both bottom plates on VSS
    lassign [dict get $lower last] x3 y3
    via1 $x3 $y3
    wire m2 0.4 $x3 $y3 $x3 [expr {$y3 - 1.3}]
    wire m2 0.4 $x3 [expr {$y3 - 1.3}] $riser(VSS) [expr {$y3 - 1.3}]
    via2 $riser(VSS) [expr {$y3 - 1.3}]

    # VC to the divider head and the low-pass head, and out at the bottom edge
    lassign [dict get $upper first] x4 y4
    lassign [dict get $lpr first] x5 y5
    set yvc [expr {$y4 - 2.6}]
    foreach x [list $x4 $x5] y [list $y4 $y5] {
        via1 $x $y
        wire m2 0.4 $x $y $x $yvc
    }
    wire m2 0.4 $x4 $yvc $x5 $yvc
    via2 $riser(VC) $yvc

    # low-pass output to the transconductor gate and the MIM's top plate
    lassign [dict get $lpr last] x6 y6
    set xvcf [expr {$clp_right + 0.8}]
    via1 $x6 $y6
    wire m2 0.4 $x6 $y6 $xvcf $y6
    via2 $xvcf $y6
    set gap [dict get $lowpass gap]
    lassign [lindex [dict get $lowpass plates] end] p1 p2 p3 p4
    rect m4 [expr {($p1 + $p3) / 2.0}] [expr {$gap - 0.3}] [expr {$xvcf + 0.2}] [expr {$gap + 0.3}]
    via3 $xvcf $gap

    # device row under the low-pass MIM, local lines under it
    set yrow [expr {min($cbt_bottom, $clp_bottom) - 9.0}]
    set y [expr {$yrow - 7.5}]
    foreach net $::line_nets {
        set line($net) $y
        set y [expr {$y - 1.2}]
    }
    set bottom [expr {$y - 0.5}]
    set xl [expr {$riser(VSS) - 0.5}]
    set xr [expr {$::edge}]
    foreach net $::line_nets {
        rect m2 $xl [expr {$line($net) - 0.3}] $xr [expr {$line($net) + 0.3}]
    }

    # risers: band to lines, ports to the bottom edge
    foreach net {VSS VDD EN ENB PG} {
        wire m3 0.5 $riser($net) [band_line $net] $riser($net) $line($net)
        via2 $riser($net) [band_line $net]
        via2 $riser($net) $line($net)
    }
    wire m3 0.5 $riser(VSS2) [band_line VSS] $riser(VSS2) $line(VSS)
    via2 $riser(VSS2) [band_line VSS]
    via2 $riser(VSS2) $line(VSS)
    foreach net {ENB PBC VC NBF} {
        set from [expr {$net eq "VC" ? $yvc : ($net eq "NBF" ? $line(NBF) : [band_line $net])}]
        wire m3 0.5 $riser($net) $from $riser($net) $bottom
        if {$net ne "VC"} {via2 $riser($net) $from}
        label_at $net metal3 [expr {$riser($net) - 0.25}] $bottom [expr {$riser($net) + 0.25}] [expr {$bottom + 1}]
    }

    # devices: enable inverter, transconductor, clamp, feedback diode and its switch replica
    set x [expr {$clp_left + 1.0}]
    set ::cursor 0
    set devices {
        MENP 1 A  {A EN GA ENB S VDD}   {VDD EN}  ENB
        MENN 1 A  {A EN GA ENB S VSS}   {VSS EN}  ENB
        MCL  1 A  {A GC GA NBF S VSS}   {VSS GC}  NBF
    }
    foreach {device unit pattern nets straps gate} $devices {
        lassign [finger $device $unit] model w l nf
        set width [row_width $model $w $l $nf $pattern]
        set row [unit_row $model $w $l $nf $pattern $x $yrow $nets]
        set xd [expr {$x + $width + 0.8}]
        foreach net $straps {
            drop $row $net $xd
            set xd [expr {$xd + 1.0}]
        }
        drop $row $gate $xd bar
        if {[string match p* $model]} {
            well_tap [dict get $row outline] [expr {$x + $width + 0.8}]
        } else {
            substrate_tap [dict get $row outline] [expr {$x + $width + 0.8}]
        }
        set x [expr {$xd + 1.0}]
    }

    # degeneration resistor, standing in the row
    lassign $::resistor(RGM) w l
    set chain [resistor_chain $w $l 1 $x [expr {$yrow - 6}]]
    lassign [dict get $chain first] bx by
    lassign [dict get $chain last] tx ty
    via1 $bx $by
    via2 $bx $by
    wire m3 0.5 $bx $by $bx $line(GS)
    via2 $bx $line(GS)
    via1 $tx $ty
    wire m2 0.4 $tx $ty [expr {$tx + 1.2}] $ty
    via2 [expr {$tx + 1.2}] $ty
    wire m3 0.5 [expr {$tx + 1.2}] $ty [expr {$tx + 1.2}] $line(GC)
    via2 [expr {$tx + 1.2}] $line(GC)
    set x [expr {$tx + 2.4}]

    # transconductor: its gate drop rises to the low-pass output
    lassign [finger MGM] model w l nf
    set x [expr {max($x + 1.5, $xvcf - 3.0 - [row_width $model $w $l 1 A])}]
    set row [unit_row $model $w $l 1 A $x $yrow {A PG GA VCF S GS}]
    substrate_tap [dict get $row outline] [expr {$x - 1.0}] [expr {$x - 1.3}]
    set xd [expr {$x + [row_width $model $w $l 1 A] + 0.8}]
    drop $row GS [expr {$xd - 0.2}]
    drop $row PG [expr {$xd + 0.8}]
    set bar [lsearch -inline -index 0 [dict get $row bars] VCF]
    lassign $bar name y a b
    rect m1 $a [expr {$y - 0.115}] [expr {$xvcf + 0.3}] [expr {$y + 0.115}]
    via1h $xvcf $y
    via2 $xvcf $y
    wire m3 0.5 $xvcf $y $xvcf $y6
    set x [expr {$xvcf + 1.5}]

    # feedback diode and switch replica in one well
    set devices {
        MSD  1 AA {A PG GA VSS S SD}    {SD PG}   VSS
        MDB  5 A  {A SD GA PG S VDD}    {VDD SD}  PG
    }
    set outlines {}
    foreach {device unit pattern nets straps gate} $devices {
        lassign [finger $device $unit] model w l nf
        set width [row_width $model $w $l $nf $pattern]
        set row [unit_row $model $w $l $nf $pattern $x $yrow $nets]
        set xd [expr {$x + $width + 0.8}]
        set vdd $xd
        foreach net $straps {
            drop $row $net $xd
            set xd [expr {$xd + 1.0}]
        }
        drop $row $gate $xd bar
        lappend outlines [dict get $row outline]
        set x [expr {$xd + 1.0}]
    }
    well_tap [bbox $outlines] $vdd
    return [dict create bottom $bottom right $x]
}

# =========================== top level ===================================================
set bottom 0
foreach side {-1 1} {
    set mirror $side
    set info($side) [core $bottom]
    set xvbt [dict get $info($side) xvbt]
    set xvdd [dict get $info($side) xvdd]
    set band_top [expr {min($bottom, [dict get $info($side) bottom]) - 3.0}]
    set top [expr {max($::rail, [dict get $info($side) top]) + 2.0}]
    set edge [expr {$xvdd + 1.5}]

    foreach net {VSS EN ENB PBC PG} {
        set y [band_line $net]
        trunk $net $y
        via2 $trunk($net) $y
    }
    trunk VDD [expr {$top + 1}]
    foreach net {NS TP TN GKP GKN RP TL DF DB} {
        trunk $net
    }

    # varactor supply up to the rail, bias down to the band
    set y [band_line VDD]
    wire m3 0.5 $xvdd $y $xvdd [expr {$top + 1}]
    via2 $xvdd $y
    set yp [lindex [dict get $info($side) vbt] 1 1]
    wire m2 0.4 $xvbt [band_line VBT] $xvbt $yp
}
set mirror 1
channel_routes [dict get $info(1) tp] [dict get $info(1) tn]

# rails and band across the whole width
rect m3 -$edge $top $edge [expr {$top + 2}]
foreach net $band_nets {
    set y [band_line $net]
    rect m2 -$edge [expr {$y - 0.3}] $edge [expr {$y + 0.3}]
}
bias [expr {[band_line PG] - 2.3}] -$edge

# =========================== ports =======================================================
label_at VDD metal3 -2 $top 2 [expr {$top + 2}]
label_at VSS metal2 -2 [expr {[band_line VSS] - 0.3}] 2 [expr {[band_line VSS] + 0.3}]
foreach side {-1 1} tp {TIP TQP} tn {TIN TQN} {
    set x [expr {$side * ($channel + 3)}]
    label_at $tp metal4 [expr {$x - 0.5}] [expr {[dict get $info($side) tp] - 0.5}] [expr {$x + 0.5}] [expr {[dict get $info($side) tp] + 0.5}]
    label_at $tn metal4 [expr {$x - 0.5}] [expr {[dict get $info($side) tn] - 0.5}] [expr {$x + 0.5}] [expr {[dict get $info($side) tn] + 0.5}]
}

# =========================== output ======================================================
select top cell
gds write $out/cadiq_core.gds
quit -noprompt
