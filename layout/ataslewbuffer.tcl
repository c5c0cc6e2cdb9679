# SIZES
# W and L in um as in cells/, fingers as drawn. LVS merges parallel fingers and series segments
# and holds the merged W and L to the schematic, so the large devices are folded into fewer and
# wider fingers than cells/ gives, to even out the row heights. Resistors give W, total L and
# segment count, capacitors W and L of the MIM plate.
set sizes {
    MR    pfet  200   2    10
    MG    nfet  8     0.5  1
    MF    pfet  10    0.5  1
    ML    pfet  60    0.5  6
    MLD   nfet  4     2    1
    MLS   nfet  16    2    4
    MCL   nfet  0.42  1    1
    CB1   cap   22    30   1
    CB2   cap   22    30   1
    MCB   pfet  1     1    1
    RF    res   0.35  60   3
    M1    pfet  200   2    12
    M2    pfet  200   2    12
    M3    nfet  60    4    4
    M4    nfet  60    4    4
    M7    nfet  20    4    2
    M8    nfet  20    4    2
    R1    res   0.35  2000 100
    R2    res   0.35  2000 100
    MCI   nfet  0.42  0.5  1
    M9    nfet  40    4    2
    M10   nfet  40    4    2
    M5    pfet  100   4    8
    M6    pfet  112.5 4    9
    M11   nfet  7     1    1
    MC3   nfet  20    0.5  2
    M17   nfet  420   1    21
    M15   nfet  8     4    1
    MS    nfet  60    0.5  6
    M13   pfet  14    1.5  1
    M14   pfet  800   1.5  40
    RW    res   0.35  1000 50
    CC    cap   6     6    1
    MCG   pfet  4     1    1
    MCW   pfet  3     1    1
    MS18  pfet  40    0.5  4
    M18   pfet  10    2    1
    M19   nfet  8     4    2
    M20D  nfet  10    1    10
    M20   nfet  50    1    50
    MCN   nfet  1     0.5  1
    P1    pfet  1     0.5  1
    N1    nfet  2     0.5  1
    P2    pfet  1     0.5  1
    N2    nfet  2     0.5  1
    P3    pfet  1     0.5  1
    P4    pfet  1     0.5  1
    N3    nfet  4     0.5  1
    N4    nfet  4     0.5  1
    P5    pfet  1     0.5  1
    N5    nfet  2     0.5  1
}

# PLACEMENT
# Rows from the bottom up. A group is one well region: nwell NET is a PMOS island, pwell NET a
# p-well region inside the row's deep n-well, psub plain substrate. A MOS piece is
# {name share drain gate source}, with share 1, a fraction, or dummy (one finger, all on the
# well net), and an optional count of rows that stack its fingers. Two devices of one finger
# width can share one diffusion as {interdigitated {name drain gate source} ...}, their drain
# strips in common centroid. A resistor bank is {bank {name first last} ...}, interleaved when
# it holds two resistors. A capacitor is {name top bottom}.
set rows {
    {
        {nwell inn  {{MR 1 ibias vg vdd} {M18 1 n19 vbp s18}}}
        {nwell vdd  {{M1 dummy}}}
        {nwell inp  {{M1 0.5 x1a vbp vdd}}}
        {nwell inn  {{M2 0.5 x1b vbp vdd}}}
        {nwell inn  {{M2 0.5 x1b vbp vdd}}}
        {nwell inp  {{M1 0.5 x1a vbp vdd}}}
        {nwell vdd  {{M1 dummy}}}
        {nwell x2   {{interdigitated {M5 x2 x2 vdd} {M6 x3 x2 vdd}}}}
    }
    {
        {pwell x1a  {{M19 1 n19 x1a vss} {M15 1 g13 x1b s15} {M9 1 x2 x1a vss} {M7 1 x1a x1a vss}}}
        {pwell x1a  {{M4 0.5 x1b g34 vss}}}
        {pwell x1b  {{M3 0.5 x1a g34 vss} {M3 0.5 x1a g34 vss}}}
        {pwell x1a  {{M4 0.5 x1b g34 vss}}}
        {pwell x1b  {{M8 1 x1b x1b vss} {M10 1 x3 x1b vss} {M20D 1 n19 n19 vss} {M20 1 g13 n19 vss 5}}}
        {pwell x3   {{M11 1 x3 x3 vss} {M17 1 out x3 vss}}}
    }
    {
        {psub vss   {{bank {R1 x1a g34} {R2 x1b g34}} {bank {RF vg vbp}}}}
    }
    {
        {psub vss   {{bank {RW x3 nw14}}}}
        {nwell nw14 {{M14 0.5 out g13 vdd}}}
        {nwell x1b  {{M13 1 g13 g13 vdd}}}
        {nwell nw14 {{M14 0.5 out g13 vdd}}}
        {psub vss   {{CB1 vg ibias} {CB2 vg ibias}}}
    }
    {
        {psub vss   {{MG 1 vg on ibias} {MLD 1 nl nl vss} {MLS 1 ibias nl vss} {MCL 1 nl on_b vss}
                     {MCI 1 g34 on_b vss} {MC3 1 x3 act_b vss} {MCN 1 n19 act_b vss} {MS 1 s15 act vss}
                     {N1 1 on pd vss} {N2 1 on_b on vss} {N3 1 act_b en n3} {N4 1 n3 on vss} {N5 1 act act_b vss}}}
        {nwell vdd  {{ML 1 nl vdd vdd} {MF 1 vg vdd vdd}
                     {P1 1 on pd vdd} {P2 1 on_b on vdd} {P3 1 act_b en vdd} {P4 1 act_b on vdd} {P5 1 act act_b vdd}
                     {MCB 1 vbp on vdd} {MCG 1 g13 act vdd} {MCW 1 nw14 act vdd} {MS18 1 s18 act_b vdd}}}
        {psub vss   {{CC x3 out}}}
    }
}

# AXIS
# Each set of devices lies in one row, and the rows are shifted so that the middles of the sets
# line up with the input pair's axis. Each set is drawn symmetric about its middle, so M7 M8 and
# M9 M10 sit at equal distances either side of the pair's axis. The x1a region of the M4 half is
# split from M7's so that M7 and M8 see their well edges at one distance. The spines keep off
# every set.
set axis_sets {
    {M1 M2}
    {M3 M4 M7 M8 M9 M10}
}

set cell ataslewbuffer
set ports {vdd vss inp inn out ibias pd en}

# direction and use of each port in the LEF abstract
set port_kinds {
    vdd   {inout  power}
    vss   {inout  ground}
    inp   {input  analog}
    inn   {input  analog}
    out   {output analog}
    ibias {input  analog}
    pd    {input  signal}
    en    {input  signal}
}

# RULES
set piece_gap 0.0                    ;# between pieces of one well region
set well_gap 1.4                     ;# between n-wells, or n-well and p-well, of different nets
set row_gap 5.0                      ;# clears 4.5 um from deep n-well to any other n-well
set track_pitch 0.64
set track_width 0.33
set spine_pitch 0.65
set stub_width 0.14

# GEOMETRY
proc q {value} {return [expr {round($value * 200) / 200.0}]}

proc paint_box {layer x0 y0 x1 y1} {
    box values [q $x0]um [q $y0]um [q $x1]um [q $y1]um
    paint $layer
}

# Round the centre, not the edges, or a via can lose a grid step and with it its cut.
proc centred {layer x y width height} {
    set x [q $x]
    set y [q $y]
    paint_box $layer [expr {$x - $width / 2}] [expr {$y - $height / 2}] [expr {$x + $width / 2}] [expr {$y + $height / 2}]
}

proc via1_pad {x y} {
    centred via1 $x $y 0.26 0.26
    centred metal1 $x $y 0.26 0.32
    centred metal2 $x $y 0.26 0.32
}

proc mcon_pad {x y} {
    centred mcon $x $y 0.17 0.17
    centred metal1 $x $y 0.23 0.29
}

proc via2_pad {x y} {
    centred via2 $x $y 0.28 0.28
    centred metal2 $x $y 0.28 0.37
    centred metal3 $x $y 0.33 0.33
}

proc via3_pad {x y} {
    centred via3 $x $y 0.32 0.32
    centred metal3 $x $y 0.38 0.32
    centred metal4 $x $y 0.33 0.33
}

proc bbox_um {} {
    select top cell
    return [lmap value [box values] {magic::i2u $value}]
}

# DEVICES
# Each piece is drawn by the kit's generator into a cell of its own, centred on the origin.
proc draw_device {name device parameters} {
    load $name -silent
    box values 0 0 0 0
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $parameters]
    set fixed [lmap value [property FIXED_BBOX] {magic::i2u $value}]
    set extent [bbox_um]
    return [list $fixed $extent]
}

# Each piece returns its terminals, each {net x y layer} from its origin, and its extent. The drain
# is one net, or a list with one net for each drain strip from the left. A piece of several rows
# stacks that many diffusions, each with its share of the fingers and its own gate strap, and
# their strips line up, so that one stub joins each column.
proc mos_piece {cellname kind w l fingers nets {rows 1}} {
    lassign $nets drain gate source body
    set device sky130_fd_pr__${kind}_01v8_lvt
    if {$fingers % $rows} {error "$cellname: $fingers fingers do not fill $rows rows"}
    set wf [expr {$w / double($fingers)}]
    set fingers [expr {$fingers / $rows}]
    set parameters [list w $wf l $l nf $fingers botc 0]
    lassign [draw_device $cellname $device [dict merge $parameters [list m $rows]]] fixed extent

    # The generator centres each finger together with its top poly contact, so the diffusion
    # sits below the origin by half of what the contact adds over the bottom gate extension.
    # The pitch of stacked rows is read from the height that they add to a single row.
    set gate_to_contact [expr {$kind eq "pfet" ? 0.32 : 0.275}]
    set yoff [expr {-($gate_to_contact + 0.035) / 2}]
    set row_pitch 0.0
    if {$rows > 1} {
        lassign [draw_device ${cellname}_row $device $parameters] single_fixed single
        set row_pitch [expr {(([lindex $extent 3] - [lindex $extent 1]) - ([lindex $single 3] - [lindex $single 1])) / ($rows - 1)}]
    }
    set pitch [expr {$l + 0.29}]
    set xl [expr {-$fingers / 2.0 * $pitch}]
    set terminals {}
    load $cellname -silent
    for {set row 0} {$row < $rows} {incr row} {
        set yd [expr {$yoff + ($row - ($rows - 1) / 2.0) * $row_pitch}]
        set yg [expr {$yd + $wf / 2 + $gate_to_contact}]
        set diodes {}
        for {set k 0} {$k <= $fingers} {incr k} {
            set x [expr {($k - $fingers / 2.0) * $pitch}]
            if {$k % 2} {
                set net $source
                if {$net eq $gate} {lappend diodes $x}
            } else {
                set net [lindex $drain [expr {[llength $drain] > 1 ? $k / 2 : 0}]]
                if {$net eq $gate} {lappend diodes $x}
            }
            lappend terminals [list $net $x $yd metal1]
        }

        # gate strap across every poly contact; a gate tied to its drain or source joins
        # those strips on metal1, because a stub of its own would sit too close to theirs
        paint_box metal1 [expr {$xl - 0.115}] [expr {$yg - 0.125}] [expr {-$xl + 0.115}] [expr {$yg + 0.125}]
        foreach x $diodes {
            paint_box metal1 [expr {$x - 0.115}] $yd [expr {$x + 0.115}] $yg
        }
        if {$diodes eq {}} {
            lappend terminals [list $gate [expr {$xl + $pitch / 2}] $yg metal1]
        }
    }
    lappend terminals [list $body [lindex $fixed 0] [lindex $fixed 3] locali]
    return [list $terminals $extent]
}

# Drain strips of two devices in one diffusion, 0 for the first and 1 for the second. A strip
# serves the fingers either side of it, so the search is over strips: the centroids must meet,
# and then the fewest neighbouring strips of one device win.
proc common_centroid {first second} {
    set fingers [expr {$first + $second}]
    set strips [expr {$fingers / 2 + 1}]
    if {$strips > 16} {error "$fingers fingers are too many to interdigitate"}
    set best {}
    set best_cost {}
    for {set mask 0} {$mask < (1 << $strips)} {incr mask} {
        set count {0 0}
        set sum {0 0}
        set pattern {}
        for {set i 0} {$i < $strips} {incr i} {
            set owner [expr {($mask >> $i) & 1}]
            lappend pattern $owner
            foreach finger [list [expr {2 * $i}] [expr {2 * $i + 1}]] {
                if {$finger < 1 || $finger > $fingers} continue
                lset count $owner [expr {[lindex $count $owner] + 1}]
                lset sum $owner [expr {[lindex $sum $owner] + $finger}]
            }
        }
        if {[lindex $count 0] != $first || [lindex $count 1] != $second} continue
        set offset [expr {abs([lindex $sum 0] / double($first) - [lindex $sum 1] / double($second))}]
        set neighbours 0
        foreach left [lrange $pattern 0 end-1] right [lrange $pattern 1 end] {
            if {$left == $right} {incr neighbours}
        }
        set cost [expr {round($offset * 1000) * 100 + $neighbours}]
        if {$best_cost eq {} || $cost < $best_cost} {
            set best $pattern
            set best_cost $cost
        }
    }
    if {$best eq {}} {error "no drain strips give $first and $second fingers"}
    return $best
}

proc interdigitated_piece {cellname devices body} {
    global sizes_of
    if {[llength $devices] != 2} {error "$cellname interdigitates two devices, not [llength $devices]"}
    set drains {}
    set fingers {}
    set shapes {}
    foreach device $devices {
        lassign $device name drain gate source
        lassign $sizes_of($name) kind w l count
        lappend drains $drain
        lappend fingers $count
        lappend shapes [list $kind $l [format %.4f [expr {$w / double($count)}]] $gate $source]
    }
    if {[lindex $shapes 0] ne [lindex $shapes 1]} {
        error "[lmap device $devices {lindex $device 0}] differ in kind, L, finger width, gate or source"
    }
    lassign [lindex $shapes 0] kind l wf gate source
    set pattern [common_centroid {*}$fingers]
    set total [::tcl::mathop::+ {*}$fingers]
    puts "$cellname: drain strips [join [lmap owner $pattern {lindex $devices $owner 0}] { }]"
    return [mos_piece $cellname $kind [expr {$wf * $total}] $l $total \
                [list [lmap owner $pattern {lindex $drains $owner}] $gate $source $body]]
}

# A bank of res_high_po_0p35 segments of one length, with a dummy at each end shorted to the
# guard ring. Two resistors of one segment count are interleaved A B A B, the first jumpered on
# metal1 and the second on metal2; otherwise the resistors follow one another. An interleaved
# pair needs an even segment count, which puts all four ends at the top, clear of the other
# resistor's jumpers.
proc bank_piece {cellname resistors} {
    global sizes_of
    set count [llength $resistors]
    set segments {}
    set lengths {}
    foreach resistor $resistors {
        lassign $sizes_of([lindex $resistor 0]) kind w total_length n
        lappend segments $n
        lappend lengths [expr {$total_length / double($n)}]
    }
    if {[llength [lsort -unique -real $lengths]] > 1} {error "segments of $cellname differ in length: $lengths"}
    set length [lindex $lengths 0]
    set interleaved [expr {$count == 2 && [lindex $segments 0] == [lindex $segments 1]}]
    set offset 1
    set total [expr {[::tcl::mathop::+ {*}$segments] + 2}]
    lassign [draw_device $cellname sky130_fd_pr__res_high_po_0p35 [list l $length nx $total]] fixed extent
    load $cellname -silent
    set yend [expr {$length / 2 + 2.05}]
    set terminals {}
    foreach {index} [list 0 [expr {$total - 1}]] {
        set x [expr {($index - ($total - 1) / 2.0) * 0.83}]
        paint_box metal1 [expr {$x - 0.125}] -$yend [expr {$x + 0.125}] $yend
        lappend terminals [list vss $x [expr {$yend - 0.3}] metal1]
    }
    for {set r 0} {$r < $count} {incr r} {
        lassign [lindex $resistors $r] name first last
        set n [lindex $segments $r]
        set xs {}
        for {set i 0} {$i < $n} {incr i} {
            set index [expr {$interleaved ? 2 * $i + 1 + $r : $offset + $i}]
            lappend xs [expr {($index - ($total - 1) / 2.0) * 0.83}]
        }
        set offset [expr {$offset + $n}]
        lappend terminals [list $first [lindex $xs 0] [expr {$yend - 0.3}] metal1]
        set side [expr {$n % 2 ? -1 : 1}]
        lappend terminals [list $last [lindex $xs end] [expr {$side * ($yend - 0.3)}] metal1]
        for {set i 0} {$i < $n - 1} {incr i} {
            set s [expr {$i % 2 ? 1 : -1}]
            set xa [lindex $xs $i]
            set xb [lindex $xs [expr {$i + 1}]]
            if {$r == 0 || !$interleaved} {
                foreach x [list $xa $xb] {
                    paint_box metal1 [expr {$x - 0.125}] [expr {$s * ($yend - 0.2)}] [expr {$x + 0.125}] [expr {$s * ($yend + 0.55)}]
                }
                paint_box metal1 [expr {$xa - 0.125}] [expr {$s * ($yend + 0.25)}] [expr {$xb + 0.125}] [expr {$s * ($yend + 0.55)}]
            } else {
                foreach x [list $xa $xb] {
                    via1_pad $x [expr {$s * ($yend - 0.3)}]
                    paint_box metal2 [expr {$x - 0.13}] [expr {$s * ($yend - 0.3)}] [expr {$x + 0.13}] [expr {$s * ($yend + 1.15)}]
                }
                paint_box metal2 [expr {$xa - 0.13}] [expr {$s * ($yend + 0.85)}] [expr {$xb + 0.13}] [expr {$s * ($yend + 1.15)}]
            }
        }
    }
    lappend terminals [list vss [lindex $fixed 0] [lindex $fixed 3] locali]
    return [list $terminals $extent]
}

# Both plates of a MIM capacitor come up on metal4.
proc cap_piece {cellname w l top bottom} {
    lassign [draw_device $cellname sky130_fd_pr__cap_mim_m3_1 [list w $w l $l]] fixed extent
    set terminals [list [list $top -0.73 [expr {$l / 2 - 0.4}] metal4] \
                       [list $bottom [expr {$w / 2 + 0.67}] [expr {$l / 2}] metal4]]

    # keep every channel track 1.34 um from the MIM plate
    lassign $extent x0 y0 x1 y1
    return [list $terminals [list [expr {$x0 - 1.4}] [expr {$y0 - 1.4}] [expr {$x1 + 1.4}] [expr {$y1 + 1.4}]]]
}

# TABLE
foreach {name kind w l count} $sizes {set sizes_of($name) [list $kind $w $l $count]}

# CELL
file mkdir build/layout
cd build/layout

# pieces, wells and terminals of each row, relative to its left end and centre line
set serial 0
set layout_rows {}
foreach row $rows {
    set x [expr {[lindex $row 0 0] eq "pwell" ? 1.43 : 0.0}]   ;# room for the deep n-well's ring
    set placed {}
    set well_boxes {}
    set clear {}
    foreach group $row {
        lassign $group well net pieces
        if {$well_boxes ne {}} {set x [expr {$x + $well_gap}]}
        set group_x0 $x
        set body [expr {$well eq "psub" ? "vss" : $net}]
        foreach piece $pieces {
            incr serial
            set name [lindex $piece 0]
            set cellname ${cell}_[string tolower $name]_$serial
            if {$name eq "bank"} {
                set names [lmap resistor [lrange $piece 1 end] {lindex $resistor 0}]
                lassign [bank_piece $cellname [lrange $piece 1 end]] terminals extent
            } elseif {$name eq "interdigitated"} {
                set names [lmap device [lrange $piece 1 end] {lindex $device 0}]
                lassign [interdigitated_piece $cellname [lrange $piece 1 end] $body] terminals extent
            } else {
                set names [list $name]
                lassign $sizes_of($name) kind w l count
                if {$kind eq "cap"} {
                    lassign [cap_piece $cellname $w $l {*}[lrange $piece 1 2]] terminals extent
                    lappend clear [list [expr {$x - 0.5}] [expr {$x + [lindex $extent 2] - [lindex $extent 0] + 0.5}]]
                } else {
                    lassign $piece name share drain gate source rows
                    if {$rows eq {}} {set rows 1}
                    if {$share eq "dummy"} {
                        set w [expr {$w / double($count)}]
                        set count 1
                        lassign [list $net $net $net] drain gate source
                    } else {
                        set w [expr {$w * $share}]
                        set count [expr {int(round($count * $share))}]
                    }
                    lassign [mos_piece $cellname $kind $w $l $count [list $drain $gate $source $body] $rows] terminals extent
                }
            }
            lassign $extent ex0 ey0 ex1 ey1
            set ox [q [expr {$x - $ex0}]]
            lappend placed [list $cellname $ox $terminals $extent $names]
            set x [expr {$ox + $ex1 + $piece_gap}]
        }
        set x [expr {$x - $piece_gap}]
        lappend well_boxes [list $well $net $group_x0 $x]
    }

    set half 0.0
    set stubs {}
    foreach item $placed {
        lassign $item cellname ox terminals extent
        lassign $extent ex0 ey0 ex1 ey1
        set half [expr {max($half, -$ey0, $ey1)}]
        foreach terminal $terminals {
            lassign $terminal net tx ty layer
            lappend stubs [list $net [expr {$ox + $tx}] $ty $layer]
        }
    }
    set deep [expr {[lindex $well_boxes 0 0] eq "pwell"}]
    if {$deep} {lappend stubs [list vdd [expr {[lindex $well_boxes 0 2] - 0.53}] [expr {$half + 1.06}] locali]}

    # middle of the row's axis set, kept clear of the spines
    set axis {}
    foreach set_names $axis_sets {
        set edges {}
        foreach item $placed {
            lassign $item cellname ox terminals extent names
            foreach name $names {
                if {$name in $set_names} {
                    lappend edges [expr {$ox + [lindex $extent 0]}] [expr {$ox + [lindex $extent 2]}]
                }
            }
        }
        if {$edges eq {}} continue
        set x0 [::tcl::mathfunc::min {*}$edges]
        set x1 [::tcl::mathfunc::max {*}$edges]
        set axis [expr {($x0 + $x1) / 2}]
        lappend clear [list [expr {$x0 - 0.5}] [expr {$x1 + 0.5}]]
    }
    lappend layout_rows [list $placed $well_boxes $half $deep $stubs $clear $axis]
}

# ALIGNMENT
# Rows with an axis set move right until their axes meet the rightmost one.
set axes [lsearch -all -inline -not [lmap layout_row $layout_rows {lindex $layout_row 6}] {}]
if {$axes ne {}} {
    set target [::tcl::mathfunc::max {*}$axes]
    set layout_rows [lmap layout_row $layout_rows {
        lassign $layout_row placed well_boxes half deep stubs clear axis
        if {$axis eq {}} {set layout_row} else {
            set dx [q [expr {$target - $axis}]]
            set placed [lmap item $placed {lset item 1 [q [expr {[lindex $item 1] + $dx}]]}]
            set well_boxes [lmap box $well_boxes {
                list {*}[lrange $box 0 1] [expr {[lindex $box 2] + $dx}] [expr {[lindex $box 3] + $dx}]
            }]
            set stubs [lmap stub $stubs {lset stub 1 [expr {[lindex $stub 1] + $dx}]}]
            set clear [lmap range $clear {lmap edge $range {expr {$edge + $dx}}}]
            puts [format "axis at x = %.2f um, row shifted by %.2f um" $target $dx]
            list $placed $well_boxes $half $deep $stubs $clear [expr {$axis + $dx}]
        }
    }]
}

# Every row sends straight stubs up into the channel above it, metal2 from the terminals and
# metal4 from the MIM plates, to one metal3 track per net. Nets that reach more than one row
# are joined by metal4 spines that run over the left end of the rows, clear of the MIM plates
# and of the axis sets.
set clear [concat {*}[lmap layout_row $layout_rows {lindex $layout_row 5}]]
set spine_x {}
set seen {}
set x 1.0
foreach layout_row $layout_rows {
    foreach net [lsort -unique [lmap stub [lindex $layout_row 4] {lindex $stub 0}]] {
        if {[dict exists $seen $net] && ![dict exists $spine_x $net]} {
            set moved 1
            while {$moved} {
                set moved 0
                foreach range $clear {
                    if {$x > [lindex $range 0] && $x < [lindex $range 1]} {
                        set x [expr {[lindex $range 1] + 0.5}]
                        set moved 1
                    }
                }
            }
            dict set spine_x $net $x
            set x [expr {$x + $spine_pitch}]
        }
        dict set seen $net 1
    }
}

load $cell -silent
set y 0.0
set tracks {}
set labelled {}
foreach layout_row $layout_rows {
    lassign $layout_row placed well_boxes half deep relative

    # PLACEMENT
    set margin [expr {$deep ? 1.5 : 0.0}]
    set centre [q [expr {$y + $margin + $half}]]
    foreach item $placed {
        lassign $item cellname ox
        box values 0 0 0 0
        getcell $cellname child 0 0 parent ${ox}um ${centre}um
    }
    set stubs [lmap stub $relative {lset stub 2 [expr {$centre + [lindex $stub 2]}]}]
    set row_top [expr {$centre + $half + $margin}]

    # WELLS
    foreach well_box $well_boxes {
        lassign $well_box well net x0 x1
        if {$well eq "nwell"} {paint_box nwell $x0 [expr {$centre - $half}] $x1 [expr {$centre + $half}]}
    }
    if {$deep} {
        set dx0 [expr {[lindex $well_boxes 0 2] - 1.03}]
        set dx1 [expr {[lindex $well_boxes end 3] + 1.03}]
        set dy0 [expr {$centre - $half - 1.03}]
        set dy1 [expr {$centre + $half + 1.03}]
        paint_box pwell [expr {$dx0 + 1.03}] [expr {$dy0 + 1.03}] [expr {$dx1 - 1.03}] [expr {$dy1 - 1.03}]
        foreach left [lrange $well_boxes 0 end-1] right [lrange $well_boxes 1 end] {
            paint_box nwell [lindex $left 3] $dy0 [lindex $right 2] $dy1
        }
        box values [q $dx0]um [q $dy0]um [q $dx1]um [q $dy1]um
        sky130::deep_nwell_draw
    }

    # stubs of different nets closer than metal2 allows
    set sorted [lsort -real -index 1 [lsearch -all -inline -not -index 3 $stubs metal4]]
    foreach left [lrange $sorted 0 end-1] right [lrange $sorted 1 end] {
        if {[lindex $left 0] ne [lindex $right 0] && [lindex $right 1] - [lindex $left 1] < 0.35} {
            puts "warning: stubs of [lindex $left 0] and [lindex $right 0] meet at x = [lindex $left 1]"
        }
    }

    # TRACKS
    # Nets whose spans do not overlap share a track, filled from the left.
    set spans {}
    foreach net [lsort -unique [lmap stub $stubs {lindex $stub 0}]] {
        set xs [lmap stub [lsearch -all -inline -index 0 $stubs $net] {lindex $stub 1}]
        if {[dict exists $spine_x $net]} {lappend xs [dict get $spine_x $net]}
        set x1 [expr {[::tcl::mathfunc::max {*}$xs] + 0.2}]
        set x0 [expr {min([::tcl::mathfunc::min {*}$xs] - 0.2, $x1 - 1.2)}]
        lappend spans [list $net $x0 $x1]
    }
    set ends {}
    set slot_of {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net x0 x1
        set slot 0
        while {$slot < [llength $ends] && [lindex $ends $slot] + 0.5 > $x0} {incr slot}
        if {$slot == [llength $ends]} {lappend ends $x1} else {lset ends $slot $x1}
        dict set slot_of $net $slot
    }
    set base [expr {$row_top + 0.3}]
    foreach stub $stubs {set base [expr {max($base, [lindex $stub 2] + 0.5)}]}

    foreach span $spans {
        lassign $span net x0 x1
        set ty [expr {$base + [dict get $slot_of $net] * $track_pitch + $track_width / 2}]
        foreach stub [lsearch -all -inline -index 0 $stubs $net] {
            lassign $stub stub_net sx sy layer
            if {$layer eq "metal4"} {
                centred metal4 $sx [expr {($sy + $ty) / 2}] 0.4 [expr {$ty - $sy}]
                via3_pad $sx $ty
                continue
            }
            if {$layer eq "locali"} {mcon_pad $sx $sy}
            via1_pad $sx $sy
            centred metal2 $sx [expr {($sy + $ty) / 2}] $stub_width [expr {$ty - $sy}]
            via2_pad $sx $ty
        }
        if {[dict exists $spine_x $net]} {
            via3_pad [dict get $spine_x $net] $ty
            dict lappend tracks $net $ty
        }
        paint_box metal3 $x0 [expr {$ty - $track_width / 2}] $x1 [expr {$ty + $track_width / 2}]
        if {$net in $ports && $net ni $labelled} {
            box values [q [expr {$x1 - 0.6}]]um [q [expr {$ty - 0.1}]]um [q [expr {$x1 - 0.4}]]um [q [expr {$ty + 0.1}]]um
            label $net c metal3
            port make [expr {[lsearch $ports $net] + 1}]
            lassign [dict get $port_kinds $net] direction use
            port class $direction
            port use $use
            lappend labelled $net
        }
    }
    set y [expr {max($row_top + $row_gap, $base + [llength $ends] * $track_pitch + 0.3)}]
}

# SPINES
dict for {net sx} $spine_x {
    set ys [dict get $tracks $net]
    paint_box metal4 [expr {$sx - 0.165}] [expr {[::tcl::mathfunc::min {*}$ys] - 0.2}] [expr {$sx + 0.165}] [expr {[::tcl::mathfunc::max {*}$ys] + 0.2}]
}

# OUTPUT
lassign [bbox_um] x0 y0 x1 y1
puts [format "%s: %.2f x %.2f um, %.0f um2" $cell [expr {$x1 - $x0}] [expr {$y1 - $y0}] [expr {($x1 - $x0) * ($y1 - $y0)}]]
gds write $cell.gds

# Only the labelled port tracks stay open in the abstract. The rest of every layer, the other
# metal of the port nets included, is written as obstruction.
lef write $cell.lef -hide
quit -noprompt
