# ------------------------------------------------------------------------------------------
# cadiq_core.tcl: I and Q cores drawn from the kit's generators
# ------------------------------------------------------------------------------------------

# =========================== sizes ========================================================
# Netlist sizes: total width, length and fingers. Each finger keeps the netlist's w/nf, so that
# the extraction falls in the same model bin as the schematic. A pair's first device stands for
# both (MNP and MNN, MKP and MKN, MPP and MPN, MTF and MTB, MSF and MSB, MHP and MHN, MPX and
# MPM). MV1 is one half of the large varactor slice.
#                 model                      w      l      nf
array set size {
    MENP   {pfet_01v8                    4      0.15   1}
    MENN   {nfet_01v8                    2      0.15   1}
    MRF    {pfet_01v8                    40     1      4}
    MRS0   {nfet_01v8                    0.8    0.5    1}
    MGM    {nfet_01v8_lvt                8      1      2}
    MCL    {nfet_01v8                    2      0.5    1}
    MPX    {pfet_01v8                    20     1      4}
    MFU    {nfet_01v8                    4      0.5    1}
    MDB    {pfet_01v8                    100    1      10}
    MSD    {pfet_01v8                    10     0.15   2}
    MBPN   {nfet_01v8                    20     0.15   4}
    MBPP   {pfet_01v8                    20     0.15   4}
    MBBN   {nfet_01v8                    10     0.15   2}
    MBBP   {pfet_01v8                    10     0.15   2}
    MT1P   {pfet_01v8                    1      0.15   1}
    MT1N   {nfet_01v8                    0.5    0.15   1}
    MT2P   {pfet_01v8                    1      0.15   1}
    MT2N   {nfet_01v8                    1      0.15   1}
    MT3P   {pfet_01v8                    2      0.15   1}
    MT3N   {nfet_01v8                    1      0.15   1}
    MNP    {nfet_01v8_lvt                30     0.15   10}
    MKP    {nfet_01v8_lvt                30     0.15   6}
    MFT    {nfet_01v8                    60     0.15   12}
    MPP    {pfet_01v8_lvt                60     0.35   12}
    MTF    {pfet_01v8                    800    1      80}
    MSF    {pfet_01v8                    80     0.15   16}
    MRS    {pfet_01v8                    40     1      4}
    MRD    {nfet_01v8_lvt                24     0.15   4}
    MHP    {nfet_01v8                    0.42   2      1}
    MV1    {pfet_01v8                    440    0.5    110}
    MV2    {pfet_01v8                    240    0.5    60}
}

# Resistors (res_high_po): width and total length
#                 w      l
array set resistor {
    RC1    {0.35   1075}
    RR1    {0.35   1032}
    RC2    {0.35   1075}
    RD2    {0.35   3817}
    RLP    {0.35   1077}
    RFP    {0.35   1075}
    RFB    {0.35   1075}
    RTD    {0.35   38}
    RGM    {0.35   2}
    RG1    {1.41   7.5}
    RG2    {0.69   12}
    RK     {1.41   6}
}

# MIM capacitors (cap_mim_m3_1): netlist side, and the units they are split into. The bias MIMs
# take more rows and columns where the block's height calls for them.
#                 side   columns  rows
array set mim {
    CT     {9.8    1  1}
    CC1    {47.5   2  2}
    CC2    {24.8   1  1}
    CV1    {114.2  1  2}
    CV2    {109.6  1  2}
    CLP    {49.8   1  3}
    CFP    {50     2  2}
    CFB    {50     2  2}
    CKP    {15.8   1  1}
    CKB    {11.2   1  1}
    CTD    {22.4   1  2}
}

# Top plate contact of the MIMs, in percent of the plate's width. A narrow contact leaves less
# metal 4 over the plate, which Magic would take for wiring to the bottom plate.
set contact_cover    10

# Top plate contact of the bias MIMs that carry a tap or END, in um; the others are covered
# whole. Magic takes the metal 4 over the bottom plate for wiring on those nets.
array set bias_contact {CV1 3  CV2 3  CTD 3}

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
# Centred vias, each a cut and its two metals given as layer, half width and half height.
# Via 1 on a finger's strip grows its metal 1 along the strip and its metal 2 across it,
# because the strips are narrower than the via's wide enclosure.
proc centred {x y shapes} {
    set x [grid $x]
    set y [grid $y]
    foreach {layer half_x half_y} $shapes {
        rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
    }
}

proc via1 {x y} {centred $x $y {via1 0.13 0.13  m1 0.13 0.18  m2 0.18 0.13}}

# Via 1 on a horizontal bar: metal 1 grows along the bar, metal 2 across it
proc via1h {x y} {centred $x $y {via1 0.13 0.13  m1 0.18 0.13  m2 0.13 0.18}}

# Via 1 on a short strip, both metals growing along it
proc via1v {x y} {centred $x $y {via1 0.13 0.13  m1 0.13 0.18  m2 0.13 0.18}}

proc via2 {x y} {centred $x $y {via2 0.14 0.14  m2 0.14 0.19  m3 0.19 0.165}}
proc via3 {x y} {centred $x $y {via3 0.16 0.16  m3 0.21 0.16  m4 0.165 0.165}}

# Stack from metal 1 up to the named metal
proc stack {x y top} {
    via1 $x $y
    if {$top >= 3} {via2 $x $y}
    if {$top >= 4} {
        via3 $x $y
        rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
}

# Tap strip on local interconnect with contacts every 0.5 um, each also tied to metal 1 by a
# mcon where asked
proc tap_strip {kind x1 x2 y mcon} {
    if {$kind eq "p"} {
        set contact psc
        set diffusion psd
    } else {
        set contact nsc
        set diffusion nsd
    }
    rect $diffusion $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    for {set x [expr {$x1 + 0.3}]} {$x < $x2 - 0.25} {set x [expr {$x + 0.5}]} {
        rect $contact [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        if {$mcon} {
            rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        }
    }
}

# Substrate or well tap: a horizontal strip with contacts every 0.5 um, on metal 1
proc tap {kind x1 x2 y} {
    tap_strip $kind $x1 $x2 $y 1
    rect m1 $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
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
# One unit of a transistor: nf fingers, gate contacts on top (t), at the bottom (b) or at both
# ends (tb). The unit is placed with the centre of its diffusion at (x, y). Returns its source
# and drain strips {x ...}, their span {y1 y2}, its gate pads {x y} and its outline.
proc mos {model w l nf gate x y} {
    lassign [generate $model w $w l $l nf $nf guard 0 topc [expr {$gate in {t tb}}] botc [expr {$gate in {b tb}}]] name shapes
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
# Stripes are vertical, left to right from x, bottoms of the bodies near y. The terminals sit at
# the bottom ends, or at the top ends when terminals is top; n even puts both on one side.
# Returns the two terminal pads {x y} and the outline.
proc resistor_chain {w length stripes x y {align bottom} {terminals bottom}} {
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
    if {$terminals eq "top"} {
        lassign [list $bottoms $tops] near far
    } else {
        lassign [list $tops $bottoms] near far
    }
    for {set i 0} {$i < $stripes - 1} {incr i} {
        set ends [expr {$i % 2 == 0 ? $near : $far}]
        lassign [lindex $ends $i] x1 y1 half
        lassign [lindex $ends [expr {$i + 1}]] x2 y2
        rect m1 [expr {$x1 - $half}] [expr {$y1 - 0.3}] [expr {$x2 + $half}] [expr {$y1 + 0.3}]
    }
    set last [expr {$stripes - 1}]
    set end [expr {$last % 2 == 0 ? [lindex $near $last] : [lindex $far $last]}]
    lassign [bbox $contacts] a b c d
    return [dict create first [lrange [lindex $far 0] 0 1] last [lrange $end 0 1] \
                        outline [list [expr {$ox + $a}] [expr {$oy + $b}] [expr {$ox + $c}] [expr {$oy + $d}]]]
}

# Stripes for a stripe length of at most span, even so that both terminals sit on one side
proc even_stripes {length span} {
    return [expr {2 * int(ceil($length / (2.0 * $span)))}]
}

# =========================== MIM capacitors ==============================================
# Width and length of the units of a MIM split into columns and rows: square unless given
proc mim_unit_size {side columns rows unit} {
    if {$unit ne ""} {
        return $unit
    }
    set size [grid [expr {double($side) / sqrt($columns * $rows)}]]
    if {$columns * $rows == 1} {set size $side}
    return [list $size $size]
}

# An array of equal cap_mim_m3_1 units with one bottom plate of metal 3 and one top plate of
# metal 4, lower left corner of the metal 3 at (x, y). Units stand 1.6 um apart or more, so that
# their bottom plates keep the 1.2 um of capm.2b. Returns the metal 3 outline, the top plates
# of the units {x1 y1 x2 y2} and the outline of all capm.
proc mim_array {side columns rows x y {unit {}}} {
    lassign [mim_unit_size $side $columns $rows $unit] w l
    lassign [generate cap_mim_m3_1 w $w l $l nx 1 ny 1 ccov $::contact_cover] name shapes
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
            rect m4 [expr {$cx - 1}] $low [expr {$cx + 1}] $high
        }
        if {$i < $columns - 1 && $rows > 1} {
            set gy [expr {$y - $m1y + $c2y + 0.8}]
            set nx [expr {$cx + $pitchx}]
            rect m4 [expr {$cx - 1}] [expr {$gy - 0.3}] [expr {$nx + 1}] [expr {$gy + 0.3}]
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

# Tap strip across the core column, on the cursor, tied to the trunk of net, or at x to a plate
proc next_tap {kind net x1 x2 gap {x {}}} {
    set y [grid [expr {$::cursor + $gap + 0.25}]]
    tap $kind $x1 $x2 $y
    if {$x eq ""} {
        set x $::trunk($net)
        lappend ::ends($net) $y
    }
    via1h $x $y
    via2 $x $y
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
# of bias lines. The coupling channel is |x| < channel; the core column is centred on column,
# half as wide as lower below the tails and as upper beside them.
set channel   9
set column    30
set lower     14.5
set upper     21.5
set bus_gap   18.2

# Trunks of metal 3 over the core column, offsets from its centre. The gate nets sit near the
# centre, where the bars of every row reach.
array set trunk_offset {
    VDD -9.75  VSS -8.25  NS -6.75  TP -5.25  GKP -3.75  GKN -2.25  TN -0.75
    EN   0.75  ENB  2.25  PBCF 3.75  PGF  5.25  RP  6.75  TL  8.25  DF  9.75  DB  11.25
}
foreach net [array names trunk_offset] {
    set trunk($net) [expr {$column + $trunk_offset($net)}]
}

# Via 2 from the tails' VDD straps and well taps onto the plate over them, between the plate's
# MIM and the PBCF trunk; and the lanes that VSS, EN and ENB take past the lower plate
set plate_via [expr {$trunk(PBCF) - 1.05}]
array set lane [list VSS [expr {$column + 12.75}] EN [expr {$column + 14.25}] ENB [expr {$column + 15.75}]]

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
# Rows of the core column from the bottom: half of the tails, replica, holds, footer, coupling
# pair, cross pair, PMOS cross pair in its own well, then the switches and the other half of the
# tails. The tails are split about the pairs so that the column spans the varactor column.
proc core_half {bottom} {
    global trunk column
    array unset ::ends
    set x1 [expr {$column - $::lower}]
    set x2 [expr {$column + $::lower}]
    set ::cursor $bottom

    # lower tails in their own supply well
    set w1 [expr {$column - $::upper}]
    set w2 [expr {$column + $::upper}]
    set well $::cursor
    next_tap n VDD $w1 $w2 0.5 $::plate_via
    tail_rows $w1 $w2 {DABABABABABD DBABABABABAD - DABABABABABD DBABABABABAD}
    next_tap n VDD $w1 $w2 0.8 $::plate_via
    rect nwell [expr {$w1 - 1.3}] $well [expr {$w2 + 1.3}] [expr {$::cursor + 0.5}]

    # VSS, EN and ENB step out on metal 4 to lanes beyond DB, clear of the plate over these tails
    set y [expr {$::cursor + 1.1}]
    foreach net {VSS EN ENB} {
        set ::jog($net) [grid $y]
        reach $net $::jog($net)
        set y [expr {$y + 0.8}]
    }
    set ::cursor [expr {$y - 0.3}]

    # replica diode and substrate
    next_tap p VSS $x1 $x2 1.0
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
    set row [next_row MKP 1 DABABABABABABD $column 1.0 {A TP B TN GA GKP GB GKN S NS order {TN NS TP}}]
    foreach net {TP TN NS} {reach $net [strap_to $row $net $trunk($net)]}
    foreach net {GKP GKN} {reach $net [bar_to $row $net $trunk($net)]}
    set row [next_row MNP 1 DABABABABABABABABABABD $column 1.6 {A TP B TN GA TN GB TP S NS order {TP NS TN}}]
    foreach net {TP TN NS} {reach $net [strap_to $row $net $trunk($net)]}
    foreach net {TP TN} {reach $net [bar_to $row $net $trunk($net)]}
    next_tap p VSS $x1 $x2 1.0

    # PMOS cross pair on the tail node, in its own well
    set well [expr {$::cursor + 1.0}]
    set row [next_row MPP 2 DABABABABABABD $column 2.0 {A TP B TN GA TN GB TP S TL order {TP TL TN}}]
    foreach net {TP TN TL} {reach $net [strap_to $row $net $trunk($net)]}
    foreach net {TP TN} {reach $net [bar_to $row $net $trunk($net)]}
    next_tap n TL $x1 $x2 0.8
    rect nwell [expr {$x1 - 0.3}] $well [expr {$x2 + 0.3}] [expr {$::cursor + 0.5}]

    tail [expr {$column - $::upper}] [expr {$column + $::upper}]
}

# =========================== tail ========================================================
# Tail switches and the upper half of the tails in the supply well, above the PMOS cross pair's
# well. Each half is common centroid: rows alternate which device starts, so both centroids sit
# mid-block. The replica's PMOS takes the two ends of the last row.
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
    set ::plate_bottom [expr {$::cursor + 0.3}]

    tail_rows $x1 $x2 {DABABABABABD DBABABABABAD - DABABABABABD CBABABABABAC}
    set ::rail [next_tap n VDD [expr {$x1 - 1}] [expr {$x2 + 1}] 1.0 $::plate_via]
    rect nwell [expr {$x1 - 1.3}] $well [expr {$x2 + 1.3}] [expr {$::cursor + 0.5}]
}

# Rows of fixed (A) and feedback (B) tail units, with the replica's PMOS (C) at the ends of a
# row; a well tap wherever the list holds "-", for the 15 um latch-up reach
proc tail_rows {x1 x2 rows} {
    global trunk column
    foreach pattern $rows {
        if {$pattern eq "-"} {
            next_tap n VDD $x1 $x2 0.8 $::plate_via
            continue
        }
        set row [next_row MTF 2 $pattern $column 1.0 {A DF B DB C RP GA PBCF GB PGF GC PBCF S VDD}]
        strap_to $row VDD $::plate_via
        foreach net {DF DB} {reach $net [strap_to $row $net $trunk($net)]}
        if {[string first C $pattern] >= 0} {
            reach RP [strap_to $row RP $trunk(RP)]
        }
        foreach net {PBCF PGF} {reach $net [bar_to $row $net $trunk($net)]}
    }
}

# =========================== tail plates ===================================================
# A plate of metal 3 on VDD over half the tails of both cores, from the centre line to just short
# of the PBCF trunk, carrying half of a filter MIM on each side. The tails' sources and well taps
# reach it by via 2 at plate_via, beside the MIM. The generator puts the bottom plate's own
# metal 4 strip on each unit's outer edge, so the top plate leaves the array below its lower
# unit and runs on metal 4 to the trunk of net. The array is centred on ymid, kept between low
# and high.
proc tail_plate {cap net y1 y2 ymid low high} {
    set edge [expr {$::plate_via + 0.2}]
    rect m3 0 $y1 $edge $y2
    set cover $::contact_cover
    set ::contact_cover 100
    lassign $::mim($cap) side columns rows
    set half [expr {$side / sqrt(2)}]
    lassign [mim_size $half 1 2] width height
    set y [grid [expr {max($low, min($ymid - $height / 2.0, $high - $height))}]]
    set array [mim_array $half 1 2 [grid [expr {$edge - $width}]] $y]
    lassign [dict get $array outline] a1 a2 a3 a4
    lassign [lindex [dict get $array plates] 0] p1 p2 p3 p4
    set cx [expr {($p1 + $p3) / 2.0}]
    set cy [expr {$a2 - 1.0}]
    wire m4 0.6 $cx [expr {$p2 + 1.0}] $cx $cy
    wire m4 0.6 $cx $cy $::trunk($net) $cy
    via3 $::trunk($net) $cy
    set ::contact_cover $cover
    return [dict get $array capm]
}

# =========================== varactor column =============================================
# Outline of a MIM array's metal 3, as mim_array draws it
proc mim_size {side columns rows {unit {}}} {
    lassign [mim_unit_size $side $columns $rows $unit] w l
    lassign [generate cap_mim_m3_1 w $w l $l nx 1 ny 1 ccov $::contact_cover] name shapes
    lassign [bbox [dict get $shapes metal3]] m1x m1y m2x m2y
    lassign [bbox [dict get $shapes mimcap]] c1x c1y c2x c2y
    set pitchx [grid [expr {$m2x - $m1x + 0.4}]]
    set pitchy [grid [expr {$c2y - $c1y + 1.6}]]
    return [list [expr {($columns - 1) * $pitchx + $m2x - $m1x}] [expr {($rows - 1) * $pitchy + $m2y - $m1y}]]
}

# x range of the top plates of an array's first column, from the left edge of its metal 3
proc mim_plate_span {side columns rows {unit {}}} {
    lassign [mim_unit_size $side $columns $rows $unit] w l
    lassign [generate cap_mim_m3_1 w $w l $l nx 1 ny 1 ccov $::contact_cover] name shapes
    lassign [bbox [dict get $shapes metal3]] m1x m1y m2x m2y
    lassign [bbox [dict get $shapes mimcapcontact]] t1x t1y t2x t2y
    return [list [expr {$t1x - $m1x}] [expr {$t2x - $m1x}]]
}

proc mim_width {side columns rows} {
    return [lindex [mim_size $side $columns $rows] 0]
}

proc mim_height {side columns rows} {
    return [lindex [mim_size $side $columns $rows] 1]
}

# Offset of a single unit's top plate centre from the left edge of its metal 3
proc mim_centre {side} {
    lassign [generate cap_mim_m3_1 w $side l $side nx 1 ny 1 ccov $::contact_cover] name shapes
    lassign [bbox [dict get $shapes metal3]] m1x m1y m2x m2y
    lassign [bbox [dict get $shapes mimcapcontact]] t1x t1y t2x t2y
    return [expr {($t1x + $t2x) / 2.0 - $m1x}]
}

# Rows of one varactor slice inside the outline of its coupling MIM, from the bottom up, or
# from the top down when dir is -1, so that the rows sit on the side toward the bus. Each device
# takes the fewest rows that fit under the plate, and every finger has its gate contacted at both
# ends. The rows stand close enough for one bar of metal 1 to take the gate contacts of two rows,
# and a well tap closes the stack at each end. Every gate bar reaches the bottom plate through a
# tongue of metal 3 on the inner side. A bar of metal 1 across the middle of each row joins its
# strips, and it runs with the taps to the VDD trunk at xvdd beyond the tongue. The rows leave
# reserve um of the plate's width free on the outer side. Returns the outline of the rows' well,
# the last strip and the gate bars {y x1 x2}.
proc varactor_rows {device count outline xvdd dir {reserve 0}} {
    lassign $outline ax1 ay1 ax2 ay2
    lassign $::size($device) model w l nf
    set fw [grid [expr {double($w) / $nf}]]
    set split 1
    while {[row_width $model $fw $l [expr {int(ceil(double($nf) / $split))}] A] > $ax2 - $ax1 - 2.0 - $reserve} {
        incr split
    }
    set fingers {}
    for {set i 0} {$i < $count} {incr i} {
        for {set j 0} {$j < $split} {incr j} {
            lappend fingers [expr {$nf / $split + ($j < $nf % $split)}]
        }
    }

    # rows at a pitch that leaves 0.3 um between the poly of neighbours
    lassign [generate $model w $fw l $l nf [lindex $fingers 0] guard 0 topc 1 botc 1] name shapes
    lassign [bbox [dict get $shapes poly]] a b c d
    set half [expr {($d - $b) / 2.0}]
    set x0 [expr {$ax1 + 1.0}]
    set taps [list [expr {$dir > 0 ? $ay1 + 1.0 : $ay2 - 1.0}]]
    set y [expr {[lindex $taps 0] + $dir * (0.7 + $half)}]
    set pads {}
    set first 1e9
    set last -1e9
    foreach n $fingers {
        set width [row_width $model $fw $l $n A]
        set unit [mos $model $fw $l $n tb [expr {$x0 + $width / 2.0}] [grid $y]]
        set strips [dict get $unit strips]
        set first [expr {min($first, [lindex $strips 0])}]
        set last [expr {max($last, [lindex $strips end])}]
        foreach pad [dict get $unit pads] {
            lappend pads [lindex $pad 1]
        }

        # strips joined across the middle, out to the trunk
        set yc [grid $y]
        rect m1 [expr {$xvdd - 0.3}] [expr {$yc - 0.15}] [expr {[lindex $strips end] + 0.115}] [expr {$yc + 0.15}]
        via1h $xvdd $yc
        via2 $xvdd $yc
        set y [expr {$y + $dir * (2 * $half + 0.3)}]
    }
    lappend taps [expr {$yc + $dir * (0.7 + $half)}]

    # well taps at both ends of the stack
    foreach ty $taps {
        set ty [grid $ty]
        tap n $first $last $ty
        rect m1 [expr {$xvdd - 0.3}] [expr {$ty - 0.17}] $first [expr {$ty + 0.17}]
        via1h $xvdd $ty
        via2 $xvdd $ty
    }

    # gate bars, each pair of facing contact rows on one, onto the tongue
    set bars {}
    set pads [lsort -real -unique $pads]
    set low [lindex $pads 0]
    set high $low
    foreach py [concat [lrange $pads 1 end] 1e9] {
        if {$py - $high < 1.0} {
            set high $py
            continue
        }
        rect m1 [expr {$ax1 - 1.6}] [expr {$low - 0.115}] [expr {$last + 0.2}] [expr {$high + 0.115}]
        set centre [expr {($low + $high) / 2.0}]
        via1h [expr {$ax1 - 1.2}] $centre
        via2 [expr {$ax1 - 1.2}] $centre
        lappend bars [list $centre [expr {$ax1 - 1.6}] [expr {$last + 0.2}]]
        set low $py
        set high $py
    }
    rect m3 [expr {$ax1 - 1.6}] $ay1 $ax1 $ay2

    set well [list [expr {$first - 1.0}] [expr {[tcl::mathfunc::min {*}$taps] - 0.6}] \
                   [expr {$last + 1.0}] [expr {[tcl::mathfunc::max {*}$taps] + 0.6}]]
    rect nwell {*}$well
    return [dict create well $well last $last bars $bars]
}

# Distance between the terminal pads of a single stripe
proc stripe_span {w length} {
    set code [string map {. p} [format %.2f $w]]
    lassign [generate res_high_po_$code w $w l $length nx 1 guard 0] name shapes
    set ys [lmap r [dict get $shapes viali] {expr {([lindex $r 1] + [lindex $r 3]) / 2.0}}]
    return [expr {[tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]}]
}

# Gate resistors of one tank node, dir 1 above the bus and -1 below, each a single stripe. The
# large slice's resistor lies on the substrate under its own array, beyond the varactor rows on
# the outer side, so that its bias end is short; its gate end runs under the plate to the
# tongue. The small slice's resistor stands beside its rows in their well on VDD, its gate end
# on the farthest gate bar. Both bias ends run out on metal 2 to their trunks. Returns the
# heights at which the trunks xvb1 and xvb2 are reached.
proc gate_resistors {large small rows1 rows2 dir xvb1 xvb2} {
    lassign $large a b c d
    lassign $small e f g h

    # large slice, beyond the well of its rows
    lassign $::resistor(RG1) w l
    lassign [dict get $rows1 well] w1 w2 w3 w4
    set x [expr {$c - 1.0 - $w}]
    if {$dir > 0} {
        set chain [resistor_chain $w $l 1 $x [expr {$w4 + 1.0}]]
    } else {
        # top pad's centre, its contact 1 um clear of the well
        set chain [resistor_chain $w $l 1 $x [expr {$w2 - 2.1}] top top]
    }
    set ends [lsort -real -index 1 [list [dict get $chain first] [dict get $chain last]]]
    if {$dir < 0} {
        set ends [lreverse $ends]
    }
    lassign $ends gate bias
    lassign $gate gx gy
    lassign $bias bx by
    via1 $gx $gy
    wire m2 0.4 $gx $gy [expr {$a - 0.8}] $gy
    via2 [expr {$a - 0.8}] $gy
    via1 $bx $by
    wire m2 0.4 $bx $by $xvb1 $by
    via2 $xvb1 $by
    lassign [dict get $chain outline] r1 r2 r3 r4
    if {$dir > 0 ? $r4 > $d - 0.3 : $r2 < $b + 0.3} {
        error "RG1 runs past its array"
    }

    # small slice, its gate end on the farthest bar
    lassign $::resistor(RG2) w l
    set bars [lsort -real -index 0 [dict get $rows2 bars]]
    lassign [lindex $bars [expr {$dir > 0 ? "end" : 0}]] fy bx1 bx2
    set x [expr {[dict get $rows2 last] + 1.5}]
    set span [stripe_span $w $l]
    set chain [resistor_chain $w $l 1 $x [expr {$dir > 0 ? $fy : $fy + $span}] top top]
    set ends [lsort -real -index 1 [list [dict get $chain first] [dict get $chain last]]]
    if {$dir > 0} {
        set ends [lreverse $ends]
    }
    lassign $ends gate bias
    lassign $gate gx gy
    lassign $bias bx by2
    rect m1 [expr {$bx2 - 0.2}] [expr {$fy - 0.115}] $gx [expr {$fy + 0.115}]
    via1 $bx $by2
    wire m2 0.4 $bx $by2 $xvb2 $by2
    via2 $xvb2 $by2
    lassign [dict get $chain outline] r1 r2 r3 r4
    lassign [dict get $rows2 well] w1 w2 w3 w4
    rect nwell [expr {$w3 - 0.5}] [expr {min($r2 - 1.0, $w2)}] [expr {$r3 + 1.0}] [expr {max($r4 + 1.0, $w4)}]
    if {$r3 + 1.0 > $g || $r2 < $f || $r4 > $h} {
        error "RG2 runs past the small MIM"
    }
    return [list $by $by2]
}

# One tank node: the large slice under its coupling array next to the bus, the small slice under
# its MIM beyond, over the array's inner column. dir is 1 above the bus and -1 below. Returns the
# top plate that meets the bus, the far edge and the heights the trunks must reach.
proc varactor_node {xo ybus dir xvdd xvb1 xvb2} {
    lassign $::mim(CC1) side1 c1 r1
    lassign $::mim(CC2) side2 c2 r2
    set h1 [mim_height $side1 $c1 $r1]
    set h2 [mim_height $side2 $c2 $r2]
    set near [expr {$::bus_gap / 2.0}]
    if {$dir > 0} {
        set y1 [expr {$ybus + $near}]
        set y2 [expr {$y1 + $h1 + 1.6}]
    } else {
        set y1 [expr {$ybus - $near - $h1}]
        set y2 [expr {$y1 - 1.6 - $h2}]
    }
    set large [mim_array $side1 $c1 $r1 $xo $y1]
    lassign [lindex [dict get $large plates] 0] p1 p2 p3 p4
    set cx [expr {($p1 + $p3) / 2.0}]
    set small [mim_array $side2 $c2 $r2 [grid [expr {$cx - [mim_centre $side2]}]] $y2]

    # top plates: the small MIM's onto the large one's inner column
    set plates [dict get $large plates]
    lassign [lindex $plates [expr {$dir > 0 ? $r1 - 1 : 0}]] n1 n2 n3 n4
    lassign [lindex [dict get $small plates] 0] q1 q2 q3 q4
    if {$dir > 0} {
        rect m4 [expr {$cx - 1}] [expr {$n4 - 1}] [expr {$cx + 1}] [expr {$q2 + 1}]
    } else {
        rect m4 [expr {$cx - 1}] [expr {$q4 - 1}] [expr {$cx + 1}] [expr {$n2 + 1}]
    }

    set rows1 [varactor_rows MV1 2 [dict get $large outline] $xvdd $dir]
    # the small slice leaves room beside its rows for its gate resistor
    set reserve [expr {[lindex $::resistor(RG2) 0] + 2.5}]
    set rows2 [varactor_rows MV2 1 [dict get $small outline] $xvdd $dir $reserve]
    lassign [gate_resistors [dict get $large outline] [dict get $small outline] $rows1 $rows2 $dir $xvb1 $xvb2] vb1 vb2
    lassign [dict get $large outline] a b c d
    lassign [dict get $small outline] e f g h
    set far [expr {$dir > 0 ? $h + 1.0 : $f - 1.0}]
    return [dict create busplate [lindex $plates [expr {$dir > 0 ? 0 : $r1 - 1}]] far $far \
                        vb1 $vb1 vb2 $vb2 gate1 [list $a $b] gate2 [list $e $f]]
}

# The column: both tank nodes about the bus levels, the tank MIM between them
proc varactor_column {xo ymid xvdd xvb1 xvb2} {
    set ytp [expr {$ymid + 7.4}]
    set ytn [expr {$ymid - 7.4}]
    set lower [varactor_node $xo $ymid -1 $xvdd $xvb1 $xvb2]
    set upper [varactor_node $xo $ymid 1 $xvdd $xvb1 $xvb2]

    # tank MIM, its bottom plate stretched down to the TN bus
    lassign $::mim(CT) side columns rows
    set tank [mim_array $side $columns $rows $xo [expr {$ymid - [mim_height $side 1 1] / 2.0}]]
    lassign [dict get $tank outline] t1 t2 t3 t4
    rect m3 [expr {$t1 + 0.5}] [expr {$ytn - 0.4}] [expr {$t3 - 0.5}] $t2
    lassign [dict get $lower busplate] p1 p2 p3 p4
    set reach [expr {($p1 + $p3) / 2.0 + 1.0}]
    for {set x [expr {$t1 + 1.5}]} {$x < min($t3 - 1.0, $reach - 0.5)} {set x [expr {$x + 1.5}]} {
        via3 $x $ytn
    }
    lassign [lindex [dict get $tank plates] 0] p1 p2 p3 p4
    set centre [expr {($p1 + $p3) / 2.0}]
    rect m4 [expr {$centre - 1}] [expr {$p4 - 1}] [expr {$centre + 1}] $ytp

    # buses from the channel to the inner units of both nodes
    lassign [dict get $lower busplate] p1 p2 p3 p4
    rect m4 [expr {$reach - 2}] [expr {$p4 - 1}] $reach $ytn
    lassign [dict get $upper busplate] p1 p2 p3 p4
    rect m4 [expr {$reach - 2}] $ytp $reach [expr {$p2 + 1}]
    foreach y [list $ytp $ytn] {
        rect m4 [expr {$::channel - 0.5}] [expr {$y - 0.5}] $reach [expr {$y + 0.5}]
    }
    return [dict create tp $ytp tn $ytn bottom [dict get $lower far] top [dict get $upper far] \
                        vb1 [dict get $upper vb1] vb2 [dict get $upper vb2] \
                        VG1P [dict get $upper gate1] VG2P [dict get $upper gate2] \
                        VG1N [dict get $lower gate1] VG2N [dict get $lower gate2]]
}

# =========================== one core ====================================================
# The core column, its varactor column and its coupling inputs, in half coordinates. Returns
# the bus levels, the trunk positions and what the band and the rail must reach.
proc core {bottom} {
    global trunk column
    core_half $bottom
    # The varactor column is centred on the core column. The buses then cross the cross pairs,
    # whose trunks run past them anyway.
    set ymid [grid [expr {($bottom + $::rail) / 2.0}]]
    set xo [expr {$column + $::upper + 5.0}]
    lassign $::mim(CC1) side columns rows
    set w1 [mim_width $side $columns $rows]
    set xvdd [expr {$xo - 3.2}]
    set xvb1 [expr {$xo + $w1 + 1.5}]
    set xvb2 [expr {$xvb1 + 1.2}]
    set info [varactor_column $xo $ymid $xvdd $xvb1 $xvb2]
    foreach net {TP TN} y [list [dict get $info tp] [dict get $info tn]] {
        via3 $trunk($net) $y
        reach $net $y
    }
    coupling_inputs [dict get $info tn]
    foreach name {xvdd xvb1 xvb2} {
        dict set info $name [set $name]
    }
    return $info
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

# =========================== band ========================================================
# Lines of metal 2 under both cores. The first group carries the nets that reach the band on
# metal 3 from above: the cores' trunks and the bias MIMs' plates. The MIMs cover everything
# below it, the bias block's own lines with its transistors and resistors, which therefore
# connect on metal 1 and 2 alone.
# VC runs between the two taps' lines, so that what they couple to it adds to their upper arms.
set core_nets  {VB1 VC VB2 VDD VSS EN ENB PBCF PGF VCF END}
set own_nets   {VREF PG PX GS GC SD PBC FS FSB ENDB NBF}

# Width of a line: 0.4 um in the first group, 0.3 um below it
proc line_width {net} {
    return [expr {[lsearch $::core_nets $net] >= 0 ? 0.4 : 0.3}]
}

# Lines stand 0.4 um apart in the first group, 0.3 um below it, 0.65 um between the groups
proc band_line {net} {
    set edge [expr {$::band_top - 0.2}]
    set gap 0
    foreach other [concat $::core_nets $::own_nets] {
        set core [expr {[lsearch $::core_nets $other] >= 0}]
        if {$gap > 0} {
            set edge [expr {$edge - ($core ? 0.4 : ($other eq [lindex $::own_nets 0] ? 0.65 : 0.3))}]
        }
        set centre [expr {$edge - [line_width $other] / 2.0}]
        if {$other eq $net} {
            return $centre
        }
        set edge [expr {$centre - [line_width $other] / 2.0}]
        set gap 1
    }
    error "no band line for $net"
}

# Columns of metal 3, 4 and 5 that reach the first group of lines. A new one must clear all of
# its metal and the metal 3 pads of the others at the lines.
set columns {}
array set risers {m4 {} m5 {}}

proc clear {x {metal m3}} {
    foreach c $::columns {
        if {abs($c - $x) < 0.95} {
            return 0
        }
    }
    foreach other {m4 m5} {
        foreach c $::risers($other) {
            set need [expr {$other eq "m5" && $metal eq "m5" ? 3.3 : 1.4}]
            if {abs($c - $x) < $need} {
                return 0
            }
        }
    }
    return 1
}

# Free position nearest to x within low and high for a riser of the given metal
proc free {x metal {low -1e9} {high 1e9} {claim 1}} {
    for {set step 0} {$step < 400} {incr step} {
        set try [expr {$x + ($step % 2 ? 1 : -1) * ($step + 1) / 2 * 0.5}]
        if {$try >= $low && $try <= $high && [clear $try $metal]} {
            if {$claim} {
                lappend ::columns $try
                if {$metal ne "m3"} {
                    lappend ::risers($metal) $try
                }
            }
            return $try
        }
    }
    return {}
}

# Metal 4 from y up to the band line of net, onto the line through a metal 3 pad
proc rise4 {net x y} {
    set line [band_line $net]
    lappend ::pads($net) $x
    wire m4 0.6 $x $y $x $line
    via3 $x $line
    via2 $x $line
    rect m3 [expr {$x - 0.3}] [expr {$line - 0.3}] [expr {$x + 0.3}] [expr {$line + 0.3}]
}

# =========================== bias risers =================================================
# Risers of metal 1 from the bias block's transistors and resistors up to their lines, under
# the MIMs. Each keeps 0.7 um from the others and clear of the transistors it passes.
set risers1 {}

proc clear1 {x} {
    foreach c $::risers1 {
        if {abs($c - $x) < 0.7} {
            return 0
        }
    }
    return 1
}

proc rise1 {net x y} {
    set line [band_line $net]
    wire m1 0.3 $x $y $x $line
    via1 $x $line
    lappend ::risers1 $x
    lappend ::pads($net) $x
}

# =========================== bias devices ================================================
# One transistor of the bias row, diffusion centred on row_y, risers to its right, gate first.
# A narrow one (finger under 1.5 um) has no room for two straps: its source runs left on metal 2
# to a riser of its own and its drain right. The transistor slides right until neither its
# risers nor its body meet a riser already drawn. Returns the outline and the right end.
proc bias_device {device nets x} {
    lassign $::size($device) model w l nf
    set fw [grid [expr {double($w) / $nf}]]
    set narrow [expr {$fw < 1.5}]
    set width [row_width $model $fw $l $nf A]
    lassign $nets drain gate source
    while 1 {
        set cols [dict create]
        set body [expr {$x + ($narrow ? 0.8 : 0)}]
        if {$narrow} {
            dict set cols $source $x
        }
        set xr [expr {$body + $width + 0.8}]
        foreach net [list $gate $drain $source] {
            if {![dict exists $cols $net]} {
                dict set cols $net $xr
                set xr [expr {$xr + 0.7}]
            }
        }
        set free 1
        dict for {net xc} $cols {
            if {![clear1 $xc]} {set free 0}
        }
        foreach c $::risers1 {
            if {$c > $body - 0.6 && $c < $body + $width + 0.6} {set free 0}
        }
        if {$free} break
        set x [expr {$x + 0.35}]
    }

    if {$narrow} {
        set unit [mos $model $fw $l $nf t [expr {$body + $width / 2.0}] $::row_y]
        lassign [dict get $unit strips] s d
        lassign [dict get $unit span] s1 s2
        set mid [expr {($s1 + $s2) / 2.0}]
        via1v $s $mid
        via1v $d $mid
        rect m2 [expr {[dict get $cols $source] - 0.18}] [expr {$mid - 0.13}] [expr {$s + 0.13}] [expr {$mid + 0.13}]
        rect m2 [expr {$d - 0.13}] [expr {$mid - 0.13}] [expr {[dict get $cols $drain] + 0.18}] [expr {$mid + 0.13}]
        via1 [dict get $cols $source] $mid
        via1 [dict get $cols $drain] $mid
        set low [dict create $source $mid $drain $mid]
        lassign [lindex [dict get $unit pads] 0] a py
        set bars [list [list $py [expr {$a - 0.2}]]]
        set outline [dict get $unit outline]
    } else {
        set row [unit_row $model $fw $l $nf A $body $::row_y [list A $drain GA $gate S $source]]
        set low [dict create]
        foreach net [list $source $drain] {
            lassign [dict get [dict get $row straps] $net] y a b
            set xc [dict get $cols $net]
            rect m2 $a [expr {$y - 0.2}] [expr {max($b, $xc + 0.2)}] [expr {$y + 0.2}]
            via1 $xc $y
            dict set low $net $y
        }
        set bars [lmap bar [dict get $row bars] {lrange $bar 1 2}]
        set outline [dict get $row outline]
    }

    # gate bars out to their riser
    set xg [dict get $cols $gate]
    foreach bar $bars {
        lassign $bar py a
        rect m1 $a [expr {$py - 0.115}] [expr {$xg + 0.15}] [expr {$py + 0.115}]
        if {![dict exists $low $gate] || [dict get $low $gate] > $py} {
            dict set low $gate $py
        }
    }
    dict for {net y} $low {
        rise1 $net [dict get $cols $net] $y
    }
    foreach net {VDD VSS} {
        if {[dict exists $cols $net]} {
            lappend ::supply($net) [dict get $cols $net]
        }
    }
    return [list $outline $xr]
}

# Substrate or well tap of local interconnect, tied to metal 1 only where a supply riser
# crosses it, so that the other risers pass over it
proc tap_li {kind x1 x2 y xs} {
    tap_strip $kind $x1 $x2 $y 0
    foreach x $xs {
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
}

# A group of transistors of one polarity with a tap strip above them. Returns the right end.
proc bias_group {kind devices x} {
    array set ::supply {VDD {} VSS {}}
    set outlines {}
    set x0 $x
    foreach {device nets} $devices {
        lassign [bias_device $device $nets $x] outline right
        lappend outlines $outline
        set x [expr {$right + 0.35}]
    }
    lassign [bbox $outlines] x1 y1 x2 y2
    set tapnet [expr {$kind eq "n" ? "VDD" : "VSS"}]
    tap_li $kind [expr {$x0 - 0.3}] $x $::tap_y $::supply($tapnet)
    if {$kind eq "n"} {
        rect nwell [expr {$x0 - 0.8}] [expr {$y1 - 0.5}] [expr {$x + 0.6}] [expr {$::tap_y + 0.6}]
    }
    return $x
}

# Height above and below the diffusion centre of the tallest bias transistor
proc bias_extent {devices} {
    set below 0
    set above 0
    foreach {device nets} $devices {
        lassign $::size($device) model total l nf
        lassign [row_extent $model [grid [expr {double($total) / $nf}]] $l $nf A] b a
        set below [expr {max($below, $b)}]
        set above [expr {max($above, $a)}]
    }
    return [list $below $above]
}

# =========================== bias resistors ==============================================
# x offsets of the first and last terminal pads of a chain from its left edge
proc chain_pads {w length stripes} {
    set code [string map {. p} [format %.2f $w]]
    set stripe [grid [expr {double($length) / $stripes}]]
    lassign [generate res_high_po_$code w $w l $stripe nx $stripes guard 0] name shapes
    lassign [bbox [dict get $shapes xpolycontact]] a b c d
    set xs [lsort -real [lmap r [dict get $shapes viali] {expr {([lindex $r 0] + [lindex $r 2]) / 2.0}}]]
    return [list [expr {[lindex $xs 0] - $a}] [expr {[lindex $xs end] - $a}]]
}

# Shortest stripe that lets every chain fit side by side in width. The kit's generator sets
# stripes 0.83 um apart, and a chain's contacts stand 1.27 um wider than its pitches.
proc field_length {resistors width} {
    for {set length 20} {$length < 300} {incr length} {
        set total 0.0
        foreach {res first last} $resistors {
            lassign $::resistor($res) w l
            set total [expr {$total + ([even_stripes $l $length] - 1) * 0.83 + 1.27 + 1.5}]
        }
        if {$total <= $width} {
            return $length
        }
    }
    error "no stripe length fits the resistors into $width um"
}

# Chains hanging from their top pads at y, both ends on top, each rising on metal 1 to its
# lines. Returns the right end and the lowest edge.
proc bias_resistors {resistors x y length} {
    set bottom $y
    foreach {res first last} $resistors {
        lassign $::resistor($res) w l
        set stripes [even_stripes $l $length]
        lassign [chain_pads $w $l $stripes] da db
        while {![clear1 [expr {$x + $da}]] || ![clear1 [expr {$x + $db}]]} {
            set x [expr {$x + 0.35}]
        }
        set chain [resistor_chain $w $l $stripes $x $y top top]
        foreach end {first last} net [list $first $last] {
            lassign [dict get $chain $end] px py
            rise1 $net $px $py
        }
        lassign [dict get $chain outline] r1 r2 r3 r4
        set bottom [expr {min($bottom, $r2)}]
        set x [expr {$r3 + 1.5}]
    }
    return [list $x $bottom]
}

# =========================== bias MIMs ===================================================
# Units of a bias MIM whose array is at most height tall: columns, rows, width and length. A
# single unit stands no longer than twice its side. Other MIMs take as many rows as fill the
# height with units no longer than the kit allows, but no more than keep the units 8 um wide.
proc mim_unit {cap height} {
    lassign $::mim($cap) side columns rows
    set area [expr {double($side) * $side}]
    if {$columns * $rows == 1} {
        set length [expr {min(30.0, $height, 2.0 * $side)}]
        return [list 1 1 [grid [expr {$area / $length}]] [grid $length]]
    }
    set fill [expr {max($rows, int(ceil(($height + 1.2) / 31.6)))}]
    set length [expr {min(30.0, ($height + 1.2) / $fill - 1.6)}]
    set rows [expr {max($rows, min($fill, int($area / ($length * 8.0))))}]
    set length [expr {min(30.0, ($height + 1.2) / $rows - 1.6)}]
    set columns [expr {max($columns, int(ceil($area / ($rows * $length * 30.0))))}]
    set width [expr {$area / ($columns * $rows * $length)}]
    return [list $columns $rows [grid $width] [grid $length]]
}

# Top plate contact of a bias MIM's units, in percent of their width
proc bias_cover {cap width} {
    if {[info exists ::bias_contact($cap)]} {
        return [expr {min(100, int(ceil(100.0 * $::bias_contact($cap) / $width)))}]
    }
    return 100
}

# Units of a bias MIM, their top plate contact and the size of its array at height
proc bias_array {cap height} {
    lassign $::mim($cap) side
    lassign [mim_unit $cap $height] columns rows w l
    set ::contact_cover [bias_cover $cap $w]
    lassign [mim_size $side $columns $rows [list $w $l]] width tall
    return [list $side $columns $rows [list $w $l] $width $tall]
}

# Gap between MIMs hung one under another, room for the two jogs of the lower one's risers
set stack_gap 3.5

# Width of a row of bias MIM columns at height, with room for their risers to slide, or more
# than any row when a column does not fit the height
proc mims_width {stacks height} {
    set total 0.0
    foreach stack $stacks {
        set widest 0.0
        set tall [expr {-$::stack_gap}]
        foreach {cap topnet bottomnet} $stack {
            lassign [bias_array $cap $height] side columns rows unit width ah
            set widest [expr {max($widest, $width)}]
            set tall [expr {$tall + $ah + $::stack_gap}]
        }
        if {$tall > $height + 0.1} {
            return 1e9
        }
        set risers [expr {[llength $stack] > 3 ? 3.3 : 0.0}]
        set total [expr {$total + $widest + $risers + 2.5}]
    }
    return $total
}

# Columns of MIMs hanging from top over the bias block, at most height tall, each column one
# MIM or several hung one under another. Each plate rises on metal 4 to its line from just
# above its array: the top plate from over its first unit, the bottom plate from a tongue. The
# plates of a lower MIM first jog on metal 4 in the gap above it to risers beyond the column's
# widest MIM. Returns the right end.
proc bias_mims {stacks x top height} {
    foreach stack $stacks {
        set widest 0.0
        foreach {cap topnet bottomnet} $stack {
            set widest [expr {max($widest, [lindex [bias_array $cap $height] 4])}]
        }
        set y $top
        set right $x
        foreach {cap topnet bottomnet} $stack {
            lassign [bias_array $cap $height] side columns rows unit width ah
            if {$y == $top} {
                # slide the column right until both risers of its first MIM find room
                set tries 0
                lassign [mim_plate_span $side $columns $rows $unit] r1 r2
                while 1 {
                    set xt [free [expr {$x + $r1 + 0.8}] m4 [expr {$x + $r1 + 0.8}] [expr {$x + $r2 - 0.8}] 0]
                    set xb [free [expr {$x + $width - 0.8}] m4 [expr {$x + 0.8}] [expr {$x + $width - 0.8}] 0]
                    if {$xt ne "" && $xb ne "" && abs($xt - $xb) >= 1.4} {
                        break
                    }
                    set x [expr {$x + 0.5}]
                    if {[incr tries] > 200} {
                        error "no room for the risers of $cap"
                    }
                }
            }
            set array [mim_array $side $columns $rows $x [expr {$y - $ah}] $unit]
            lassign [dict get $array outline] a1 a2 a3 a4
            lassign [lindex [dict get $array plates] [expr {$rows - 1}]] p1 p2 p3 p4
            set above [expr {$a4 + 1.0}]
            set xb [expr {$a3 - 0.8}]
            if {$y == $top} {
                set xb [free $xb m4 [expr {$a1 + 0.8}] $xb]
            }
            rect m3 [expr {$xb - 0.5}] [expr {$a4 - 0.5}] [expr {$xb + 0.5}] [expr {$a4 + 1.25}]
            via3 $xb $above

            if {$y == $top} {
                set xt [free [expr {$p1 + 0.8}] m4 [expr {$p1 + 0.8}] [expr {$p3 - 0.8}]]
                rise4 $topnet $xt [expr {($p2 + $p4) / 2.0}]
                rise4 $bottomnet $xb $above
            } else {
                set jog [expr {$a4 + 2.2}]
                set xt [expr {($p1 + $p3) / 2.0}]
                set ct [free [expr {$x + $widest + 0.8}] m4 [expr {$x + $widest + 0.8}]]
                wire m4 0.6 $xt [expr {($p2 + $p4) / 2.0}] $xt $jog
                wire m4 0.6 $xt $jog $ct $jog
                rise4 $topnet $ct $jog
                set cb [free [expr {$ct + 1.4}] m4 [expr {$ct + 1.4}]]
                wire m4 0.6 $xb $above $cb $above
                rise4 $bottomnet $cb $above
                set right [expr {max($right, $cb + 0.3)}]
            }
            set right [expr {max($right, $a3)}]
            set y [expr {$a2 - $::stack_gap}]
        }
        if {$y + $::stack_gap < $top - $height - 0.1} {
            error "the MIMs under [lindex $stack 0] run below the block"
        }
        set x [expr {$right + 1.5}]
    }
    return $x
}

# =========================== bias ========================================================
# Under the band, from left to right between left and right: the transistors in one row of PMOS
# and one of NMOS with a tap above each, the resistors in a field under them, and the MIMs over
# all of it. Drains, gates and sources are given in that order. Returns the lowest edge.
proc bias {left right} {
    set ::mirror 1
    set pmos {
        MENP  {EN   ENB  VDD}
        MT1P  {ENDB END  VDD}
        MT2P  {FSB  ENDB VDD}
        MT3P  {FS   FSB  VDD}
        MBPP  {PBC  FSB  PBCF}
        MBBP  {PG   FSB  PGF}
        MRF   {VREF VREF VDD}
        MSD   {PG   VSS  SD}
        MDB   {SD   PG   VDD}
        MPX   {PX   PX   VDD}
        MPX   {PG   PX   VDD}
    }
    set nmos {
        MENN  {EN   ENB  VSS}
        MT1N  {ENDB END  VSS}
        MT2N  {FSB  ENDB VSS}
        MT3N  {FS   FSB  VSS}
        MBPN  {PBC  FS   PBCF}
        MBBN  {PG   FS   PGF}
        MRS0  {VREF NBF  VSS}
        MGM   {PX   VCF  GS}
        MCL   {GC   NBF  VSS}
        MFU   {PG   NBF  VSS}
    }
    # ends in the order first, last
    set resistors {
        RGM   GS   GC
        RTD   EN   END
        RLP   VC   VCF
        RC1   VC   VB1
        RR1   VB1  VREF
        RC2   VC   VB2
        RD2   VB2  VDD
        RFP   PBC  PBCF
        RFB   PG   PGF
    }
    # columns of MIMs, each top plate then bottom plate; the timer's MIM first, beside its
    # resistor and inverter, with the two small ones hung under it
    set mims {
        {CTD   END  VSS   CKB   EN   PGF   CKP   EN   PBCF}
        {CV1   VC   VB1}
        {CV2   VC   VB2}
        {CLP   VCF  VSS}
    }

    # transistor row under the lines, its taps between them
    set ::tap_y [expr {[band_line [lindex $::own_nets end]] - 0.6}]
    lassign [bias_extent [concat $pmos $nmos]] below above
    set ::row_y [grid [expr {$::tap_y - 0.7 - $above}]]

    # resistors first, so that the transistors can stand clear of their risers
    set pads [grid [expr {$::row_y - $below - 2.0}]]
    set length [field_length $resistors [expr {$right - $left - 12.0}]]
    lassign [bias_resistors $resistors [expr {$left + 1.0}] $pads $length] x bottom
    set x [bias_group n $pmos [expr {$left + 1.0}]]
    set x [bias_group p $nmos [expr {$x + 1.5}]]
    if {$x > $right} {
        error "the bias transistors run to $x, past $right"
    }

    # MIMs over all of it, clear of the pads of the first group of lines, the block made as tall
    # as they need to fit across the width
    set last [lindex $::core_nets end]
    set top [expr {[band_line $last] - [line_width $last] / 2.0 - 1.7}]
    set height [expr {$top - $bottom + 0.5}]
    while {[mims_width $mims $height] > $right - $left - 0.5} {
        set height [expr {$height + 0.5}]
    }
    set cover $::contact_cover
    set x [bias_mims $mims [expr {$left + 0.5}] $top $height]
    set ::contact_cover $cover
    if {$x > $right + 1.5} {
        error "the bias MIMs run to $x, past $right"
    }
    return [expr {$top - $height}]
}

# =========================== top level ===================================================
set bottom 0
foreach side {-1 1} {
    set mirror $side
    set info($side) [core $bottom]
    set band_top [expr {min($bottom, [dict get $info($side) bottom]) - 3.0}]
    set top [expr {max($::rail, [dict get $info($side) top]) + 2.0}]
    set edge [expr {[dict get $info($side) xvb2] + 1.5}]

    foreach net {PBCF PGF} {
        set y [band_line $net]
        trunk $net $y
        via2 $trunk($net) $y
        lappend columns [X $trunk($net)]
    }
    foreach net {VSS EN ENB} {
        set y [band_line $net]
        trunk $net
        via3 $trunk($net) $jog($net)
        wire m4 0.5 $trunk($net) $jog($net) $lane($net) $jog($net)
        via3 $lane($net) $jog($net)
        wire m3 0.5 $lane($net) $y $lane($net) $jog($net)
        via2 $lane($net) $y
        lappend columns [X $lane($net)]
    }
    trunk VDD [expr {$top + 1}]

    # filter MIMs over the tails: CFP over the upper half, CFB over the lower
    # Each MIM keeps 1.34 um from the trunks that end at its edges (ENB and TL under the upper
    # one, VSS, EN and ENB at their jogs over the lower one) and from their vias.
    tail_plate CFP PBCF $plate_bottom $top [expr {($plate_bottom + $rail) / 2.0}] \
        [expr {$plate_bottom + 1.8}] [expr {$top - 0.5}]
    set low [expr {$band_top + 1.0}]
    set high [expr {$jog(VSS) - 0.75}]
    tail_plate CFB PGF $low $high [expr {($low + $high) / 2.0}] [expr {$low + 1.8}] [expr {$jog(VSS) - 1.9}]
    wire m3 0.5 $trunk(VDD) [band_line VDD] $trunk(VDD) [expr {$low + 0.5}]
    via2 $trunk(VDD) [band_line VDD]
    lappend columns [X $trunk(VDD)]
    foreach net {NS TP TN GKP GKN RP TL DF DB} {
        trunk $net
    }

    # varactor supply up to the rail, gate biases down to the band
    set x [dict get $info($side) xvdd]
    wire m3 0.5 $x [band_line VDD] $x [expr {$top + 1}]
    via2 $x [band_line VDD]
    lappend columns [X $x]
    foreach name {xvb1 xvb2} net {VB1 VB2} {
        set x [dict get $info($side) $name]
        wire m3 0.5 $x [band_line $net] $x [dict get $info($side) [string tolower $net]]
        via2 $x [band_line $net]
        lappend columns [X $x]
    }
}
# Inner nets that the benches probe, named as in the schematic's flat core: each varactor
# gate on its MIM array's bottom-plate corner, and the tail node below its trunk's lowest end
foreach side {-1 1} prefix {XCI XCQ} {
    set mirror $side
    foreach net {VG1P VG1N VG2P VG2N} {
        lassign [dict get $info($side) $net] x y
        label_at ${prefix}_$net metal3 [expr {$x + 0.05}] [expr {$y + 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    }
    set y [expr {[tcl::mathfunc::min {*}$ends(TL)] - 0.2}]
    label_at ${prefix}_TL metal3 $trunk(TL) $y $trunk(TL) $y
}
set mirror 1
channel_routes [dict get $info(1) tp] [dict get $info(1) tn]

# bias block under the cores, then the rail and the band across the whole width. END's line
# runs only between its own risers, because the timer's MIM must stay ten times its wiring.
bias -$edge $edge
rect m3 -$edge $top $edge [expr {$top + 2}]
foreach net [concat $core_nets $own_nets] {
    set y [band_line $net]
    set half [expr {[line_width $net] / 2.0}]
    if {$net eq "END"} {
        set x1 [expr {[tcl::mathfunc::min {*}$pads(END)] - 0.5}]
        set x2 [expr {[tcl::mathfunc::max {*}$pads(END)] + 0.5}]
        rect m2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
        label_at END metal2 $x1 [expr {$y - $half}] [expr {$x1 + 0.5}] [expr {$y + $half}]
    } else {
        rect m2 -$edge [expr {$y - $half}] $edge [expr {$y + $half}]
    }
}

# =========================== ports =======================================================
label_at VDD metal3 -2 $top 2 [expr {$top + 2}]
foreach net {VSS ENB VC PBC NBF VB1 VB2 PBCF PGF FS} {
    set y [band_line $net]
    set half [expr {[line_width $net] / 2.0}]
    label_at $net metal2 -$edge [expr {$y - $half}] [expr {-$edge + 2}] [expr {$y + $half}]
}
foreach side {-1 1} tp {TIP TQP} tn {TIN TQN} {
    set x [expr {$side * ($channel + 3)}]
    label_at $tp metal4 [expr {$x - 0.5}] [expr {[dict get $info($side) tp] - 0.5}] [expr {$x + 0.5}] [expr {[dict get $info($side) tp] + 0.5}]
    label_at $tn metal4 [expr {$x - 0.5}] [expr {[dict get $info($side) tn] - 0.5}] [expr {$x + 0.5}] [expr {[dict get $info($side) tn] + 0.5}]
}

# =========================== output ======================================================
select top cell
gds write $out/cadiq_core.gds
quit -noprompt
