# ----------------------------------------------------------------------
# core.tcl : drawn core of the Arlume input stage
# ----------------------------------------------------------------------

# ----------------------------------------------------------------------
# Counts
# ----------------------------------------------------------------------

array set count {
    MND          10
    MP           25
    MPR          10
    MNM           5
    MNT          20
    MNRM          5
    MNRT          5
    MEA           4
    MSV4          3
    MSV1          4
    MSD           1
    MSV5          1
    MTD           1
    MTS           1
    RB_PAIRS     12
    RS_PAIRS      1
    RS_PARALLEL   8
    CB            5
    CW           20
    CS            6
    CBR           2
    CY           16
    CYR          20
    CVB          50
    CVT           2
    CST          12
    CSA           4
    PAIR_ROWS     4
    CAP_COLUMNS  10
    PR_PER_ROW    9
}

# ----------------------------------------------------------------------
# Unit devices
# ----------------------------------------------------------------------

# kind       type   W      L    own well
array set kind {
    n2x4      {n     2      4    0}
    p1x6      {p     1.4    6    0}
    p2x85     {p     2      8.5  0}
    n28x56    {n     2.8    5.6  0}
    n4x1      {n     4      1    0}
    n2x05     {n     2      0.5  0}
    n4x05     {n     4      0.5  0}
    p2x05     {p     2      0.5  0}
    n042x1    {n     0.42   1    0}
    p042x1    {p     0.42   1    0}
    n042x4    {n     0.42   4    0}
    n042x8    {n     0.42   8    0}
    n042x16   {n     0.42   16   0}
    p042x4    {p     0.42   4    0}
    p042x6    {p     0.42   6    0}
    n1x1      {n     1      1    0}
    p042x20   {p     0.42   20   0}
    pr        {p     0.42   20   1}
}

# deep n-well of each p-well: VSS under the pair's and the replica's
# bodies, VDD under the bypasses' p-well on SB
array set deep_net {B1 VSS B2 VSS BR VSS SB VDD}

set ports {VDD VSS X1 X2 Y1 Y2 IREF VN VA VT ST STB SB SA}
set probes {B1 B2 BR VB YR}
set output build/layout/core.gds

# ----------------------------------------------------------------------
# Drawing rules of the script
# ----------------------------------------------------------------------

set track_pitch  0.9
set track_half   0.2
set stub_half    0.115
set m4_half      0.25
set channel_gap  0.7
set mim_gap      2.0
set ring_margin  0.6
set dnwell_grow  1.6
set bus_pitch    0.6
set origin_x     2.0

# clearance from a row's outer edge to the next row's
array set clearance {nwell 1.4 ptap 0.6 dnwell 7.0 bare 1.4 mim 1.5}

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

# box values is in internal units of 5 nm, and prints nothing
proc place {x1 y1 x2 y2} {
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {expr {round($value * 200.0)}}]
}

proc rect {layer x1 y1 x2 y2} {
    place $x1 $y1 $x2 $y2
    paint $layer
}

proc square {x y half} {
    place [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via {name x y half} {
    square $x $y $half
    sky130::${name}_draw
}

# Point-symmetric placement of the groups {name count class} on a grid.
# Odd counts share the pairs nearest the centre, so each group's centroid
# sits on the centre or within one pitch over its count of it.
proc centroid {rows columns pitch_x pitch_y groups} {
    set cells {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set dy [expr {($r - ($rows - 1) / 2.0) * $pitch_y}]
            set dx [expr {($c - ($columns - 1) / 2.0) * $pitch_x}]
            lappend cells [list $r $c [expr {hypot($dx, $dy)}]]
        }
    }
    set cells [lsort -real -index 2 $cells]
    foreach group $groups {
        lassign $group name number class
        set left($name) $number
        set total($name) $number
        set rank($name) $class
    }
    set odd {}
    foreach group $groups {
        if {[lindex $group 1] % 2} {lappend odd [lindex $group 0]}
    }
    array set taken {}

    # odd units first, nearest the centre
    foreach cell $cells {
        if {[llength $odd] == 0} break
        lassign $cell r c
        set mr [expr {$rows - 1 - $r}]
        set mc [expr {$columns - 1 - $c}]
        if {[info exists taken($r,$c)]} continue
        if {$r == $mr && $c == $mc} {
            set name [lindex $odd 0]
            set odd [lrange $odd 1 end]
            set taken($r,$c) $name
            incr left($name) -1
        } elseif {[llength $odd] >= 2} {
            set taken($r,$c) [lindex $odd 0]
            set taken($mr,$mc) [lindex $odd 1]
            incr left([lindex $odd 0]) -1
            incr left([lindex $odd 1]) -1
            set odd [lrange $odd 2 end]
        } else {
            set name [lindex $odd 0]
            set odd {}
            set taken($r,$c) $name
            incr left($name) -1
        }
    }

    # pairs, lowest class first, most units left in proportion first
    foreach cell $cells {
        lassign $cell r c
        if {[info exists taken($r,$c)]} continue
        set mr [expr {$rows - 1 - $r}]
        set mc [expr {$columns - 1 - $c}]
        set pair [expr {!($r == $mr && $c == $mc) && ![info exists taken($mr,$mc)]}]
        set need [expr {$pair ? 2 : 1}]
        set best ""
        foreach group $groups {
            set name [lindex $group 0]
            if {$left($name) < $need} continue
            if {$best eq ""} {set best $name; continue}
            if {$rank($name) < $rank($best)} {set best $name; continue}
            if {$rank($name) > $rank($best)} continue
            if {$left($name) * $total($best) > $left($best) * $total($name)} {
                set best $name
            }
        }
        if {$best eq "" && $pair} {
            foreach group $groups {
                set name [lindex $group 0]
                if {$left($name) >= 1} {set best $name; set pair 0; break}
            }
        }
        if {$best eq ""} continue
        set taken($r,$c) $best
        incr left($best) -1
        if {$pair} {
            set taken($mr,$mc) $best
            incr left($best) -1
        }
    }

    set result {}
    for {set r 0} {$r < $rows} {incr r} {
        set line {}
        for {set c 0} {$c < $columns} {incr c} {
            if {[info exists taken($r,$c)]} {
                lappend line $taken($r,$c)
            } else {
                lappend line ""
            }
        }
        lappend result $line
    }
    return $result
}

# ----------------------------------------------------------------------
# Device list
# ----------------------------------------------------------------------

proc device {name unit drain gate source body} {
    global terminals
    set terminals($name) [list $unit $drain $gate $source $body]
}

device MND   n2x4  IREF VN   VSS VSS
device MP1   p2x85 Y1   X1   VDD VDD
device MP2   p2x85 Y2   X2   VDD VDD
device MN1M  n28x56 Y1   VB   VSS B1
device MN1T  n28x56 Y1   VT   VSS B1
device MN2M  n28x56 Y2   VB   VSS B2
device MN2T  n28x56 Y2   VT   VSS B2
device MPR   p2x85 YR   VA   VDD VDD
device MNRM  n28x56 YR   VB   VSS BR
device MNRT  n28x56 YR   VB   VSS BR
device MEA1  n042x8  VB  VN  VSS VSS
device MEA2  n042x8  PG  YR  EAN VSS
device MEA3  p042x20 PG  PG  VDD VDD
device MEA4  p042x20 VB  PG  VDD VDD
device MEA2E n042x4  EAN SAB VSS VSS
device MSD   p1x6  SB   SB   VDD VDD
device MSV5  n2x4  SB   VN   VSS VSS
device MSV4  p1x6  SB   SB   VDD VDD
device MSV1  n2x4  SB   VN   VSS VSS
device MTD   p1x6  TR   TR   VDD VDD
device MTS   n2x4  TR   VN   VSS VSS
device MST   n042x4  STR VN  VSS VSS
device MIP   p042x4  STB TR  VDD VDD
device MIN   n042x4  STB STR VSS VSS
device MBP   p042x1  ST  STB VDD VDD
device MBN   n042x1  ST  STB VSS VSS
device MSX1N n4x1    X1  ST  VA  SB
device MSX2N n4x1    X2  ST  VA  SB
device MSSN  n4x1    VA  ST  SB  SB
device MSSP  p042x20 VA  STB SB  SB
device MSBN  n2x05   VB  SA  YR  VSS
device MSBP  p2x05   VB  SAB YR  VDD

# rail detector, first timer and the precharge of the second
device MUC   p042x4  U    TR   VDD VDD
device MU1   n042x16 U    VDD  UM  VSS
device MU2   n042x16 UM   VDD  VSS VSS
device MCA1  p042x6  MCA  TR   VDD VDD
device MCA2  p042x6  STRA TR   MCA VDD
device MRA   n1x1    STRA U    VSS VSS
device MIPA  p042x4  CA   TR   VDD VDD
device MINA  n042x4  CA   STRA VSS VSS
device MBPA  p042x1  SAB  CA   VDD VDD
device MBNA  n042x1  SAB  CA   VSS VSS
device MCPA  p042x1  SA   SAB  VDD VDD
device MCNA  n042x1  SA   SAB  VSS VSS
device MSP1  p042x4  SP1  SAB  VDD VDD
device MSP2  p042x4  STR  SAB  SP1 VDD
device MINS  n042x4  STB  SA   VSS VSS

# start-up holds of VT and the bodies
device MSTN  n042x4  VT   ST   VB  VSS
device MSTP  p042x4  VT   STB  VB  VDD
device MSW1  n042x1  B1   ST   VSS VSS
device MSW2  n042x1  B2   ST   VSS VSS
device MSWR  n042x1  BR   ST   VSS VSS

# Pseudo-resistor units tie gate, source and well inside the unit, so
# each one is listed by its drain and that tied node.
proc pseudo {name drain tied} {
    device $name pr $drain $tied $tied $tied
}

foreach side {1 2 R} {
    pseudo MRB${side}A RB$side B$side
    pseudo MRB${side}B RB$side VSS
}
foreach side {1 2} {
    set pairs $count(RB_PAIRS)
    for {set k 1} {$k <= $pairs} {incr k} {
        set upper [expr {$k == 1 ? "X$side" : "RX${side}N[expr {$k - 1}]"}]
        set lower [expr {$k == $pairs ? "VA" : "RX${side}N$k"}]
        pseudo MRX${side}A$k RX${side}M$k $upper
        pseudo MRX${side}B$k RX${side}M$k $lower
    }
}
set pairs $count(RS_PAIRS)
for {set k 1} {$k <= $pairs} {incr k} {
    set upper [expr {$k == 1 ? "SB" : "RS[expr {2 * $k - 2}]"}]
    set lower [expr {$k == $pairs ? "VA" : "RS[expr {2 * $k}]"}]
    for {set j 1} {$j <= $count(RS_PARALLEL)} {incr j} {
        pseudo MRS${k}A$j RS[expr {2 * $k - 1}] $upper
        pseudo MRS${k}B$j RS[expr {2 * $k - 1}] $lower
    }
}

# capacitors: top plate, bottom plate. CW1 and CW2 tie each pair body to
# VSS, so that X reaches the body at about a fifth (design notes 7.20)
array set plates {
    CB1 {X1 B1}
    CB2 {X2 B2}
    CS1 {X1 VA}
    CS2 {X2 VA}
    CBR {VA BR}
    CW1 {B1 VSS}
    CW2 {B2 VSS}
    CVB {VDD VB}
    CVT {VT VB}
    CY1 {VT Y1}
    CY2 {VT Y2}
    CYR {YR VB}
    CST {STR VSS}
    CSA {STRA VSS}
}

# ----------------------------------------------------------------------
# Unit cells from the kit's generators
# ----------------------------------------------------------------------

drc off
snap internal

foreach name [array names kind] {
    lassign $kind($name) type width length well
    set gate_space [expr {$type eq "p" ? 0.32 : 0.275}]
    set base [sky130::sky130_fd_pr__${type}fet_01v8_lvt_defaults]

    # Under 1 um of length the lower gate contact's metal 1 falls within
    # 0.14 um of the drain's stub, so short devices take the upper one only.
    set lower [expr {$length >= 1}]
    set options [dict create w $width l $length nf 1 m 1 guard $well \
        topc 1 botc $lower polycov 50 viagate 50 viasrc 100 viadrn 100 full_metal 1]
    load core_$name
    sky130::sky130_fd_pr__${type}fet_01v8_lvt_draw [dict merge $base $options]

    set drain_x [expr {-($length / 2.0 + 0.145)}]
    set source_x [expr {$length / 2.0 + 0.145}]
    set gate_y [expr {$width / 2.0 + $gate_space}]
    set half_y [expr {$width / 2.0 + $gate_space + 0.165}]
    set half_x [expr {$length / 2.0 + ($type eq "p" ? 0.47 : 0.29)}]

    # With one gate contact the generator centres the poly, not the
    # diffusion, so the contact is found from the cell's upper edge.
    if {!$lower} {
        select top cell
        lassign [box values] x1 y1 x2 y2
        set gate_y [expr {$y2 / 200.0 - 0.185}]
        set half_y [expr {max($y2, -$y1) / 200.0}]
    }

    if {$well} {
        # gate to source on metal 1, and the well ring to the source
        set ring_x [expr {($length + 1.43) / 2.0}]
        set ring_y [expr {($width + 1.66) / 2.0}]
        rect m1 0 [expr {$gate_y - 0.115}] [expr {$source_x + 0.115}] [expr {$gate_y + 0.115}]
        rect m1 [expr {$source_x - 0.115}] 0 [expr {$source_x + 0.115}] [expr {$gate_y + 0.115}]
        square $source_x [expr {-$ring_y}] 0.085
        sky130::mcon_draw vert
        set half_x [expr {$ring_x + 0.265}]
        set half_y [expr {$ring_y + 0.265}]
    }
    set geometry($name) [list $half_x $half_y $drain_x $source_x $gate_y $width]
}

load core_mim
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge \
    [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 16 l 16 nx 1 ny 1}]
# generator centres the bounding box, so the plate sits 0.73 um left
set mim_half_x 8.93
set mim_half_y 8.2
set mim_top_x -0.73
set mim_top_y -7.6
set mim_bottom_x 8.67
set mim_bottom_y -7.9

load core
box values 0 0 0 0

# ----------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------

# A row is {style body units}; a unit is {kind drain gate source}.
set rows {}

proc unit_of {name} {
    global terminals
    lassign $terminals($name) unit drain gate source
    return [list $unit $drain $gate $source]
}

proc dummy {unit body} {
    return [list $unit $body $body $body]
}

proc matched_rows {style body unit grid} {
    global rows
    foreach line $grid {
        set units [list [dummy $unit $body]]
        foreach name $line {
            if {$name eq ""} {
                lappend units [dummy $unit $body]
            } else {
                lappend units [unit_of $name]
            }
        }
        lappend units [dummy $unit $body]
        # body clamp at the row's end: gate and drain on the body, source on VSS
        if {$style eq "dnwell"} {lappend units [list n4x05 $body $body VSS]}
        lappend rows [list $style $body $units]
    }
}

proc plain_row {style body names} {
    global rows
    set units {}
    foreach name $names {lappend units [unit_of $name]}
    lappend rows [list $style $body $units]
}

proc columns_for {total rows} {
    return [expr {($total + $rows - 1) / $rows}]
}

# SB to VA pseudo-resistor and the start-up devices
set chain {}
for {set k 1} {$k <= $count(RS_PAIRS)} {incr k} {
    for {set j 1} {$j <= $count(RS_PARALLEL)} {incr j} {lappend chain MRS${k}A$j MRS${k}B$j}
}
lappend chain MRBRA MRBRB
for {set i 0} {$i < [llength $chain]} {incr i $count(PR_PER_ROW)} {
    plain_row bare "" [lrange $chain $i [expr {$i + $count(PR_PER_ROW) - 1}]]
}
plain_row ptap VSS {MST MIN MBN MSBN MINS MEA2E MSTN MSW1 MSW2 MSWR}
plain_row ptap VSS {MU1 MU2 MRA MINA MBNA MCNA}
plain_row nwell VDD {MIP MBP MSBP MSTP MSP1 MSP2}
plain_row nwell VDD {MUC MCA1 MCA2 MIPA MBPA MCPA}

# The NMOS bypasses share a p-well on SB in a deep n-well on VDD: no
# body effect at ff, where X sits 0.1 V under VDD, and no junction leak
# off X and VA.
plain_row dnwell SB {MSX1N MSSN MSX2N}

# The bypass PMOS has its well on SB, because a well on VA would couple
# its gate's swing at release into that held node.
plain_row nwell SB {MSSP}

# error amplifier
set total [expr {2 * $count(MEA)}]
matched_rows ptap VSS n042x8 [centroid 1 $total 2.0 1 \
    [list [list MEA1 $count(MEA) 0] [list MEA2 $count(MEA) 0]]]
matched_rows nwell VDD p042x20 [centroid 1 $total 2.0 1 \
    [list [list MEA3 $count(MEA) 0] [list MEA4 $count(MEA) 0]]]

# VA reference and the timer's threshold
set groups [list [list MND $count(MND) 0] [list MSV1 $count(MSV1) 0] \
    [list MSV5 $count(MSV5) 0] [list MTS $count(MTS) 0]]
set total [expr {$count(MND) + $count(MSV1) + $count(MSV5) + $count(MTS)}]
matched_rows ptap VSS n2x4 [centroid 1 $total 5.2 1 $groups]
set groups [list [list MSV4 $count(MSV4) 0] [list MSD $count(MSD) 0] [list MTD $count(MTD) 0]]
set total [expr {$count(MSV4) + $count(MSD) + $count(MTD)}]
matched_rows nwell VDD p1x6 [centroid 1 $total 7.2 1 $groups]

# NMOS of the pair and the replica, each in its own deep n-well
set total [expr {$count(MNM) + $count(MNT)}]
set replica [expr {$count(MNRM) + $count(MNRT)}]
matched_rows dnwell B2 n28x56 [centroid 1 $total 6.8 1 \
    [list [list MN2M $count(MNM) 0] [list MN2T $count(MNT) 0]]]
matched_rows dnwell BR n28x56 [centroid 1 $replica 6.8 1 \
    [list [list MNRM $count(MNRM) 0] [list MNRT $count(MNRT) 0]]]
matched_rows dnwell B1 n28x56 [centroid 1 $total 6.8 1 \
    [list [list MN1M $count(MNM) 0] [list MN1T $count(MNT) 0]]]

# PMOS of the pair with the replica's
set total [expr {2 * $count(MP) + $count(MPR)}]
set columns [columns_for $total $count(PAIR_ROWS)]
matched_rows nwell VDD p2x85 [centroid $count(PAIR_ROWS) $columns 9.7 12 \
    [list [list MP1 $count(MP) 0] [list MP2 $count(MP) 0] [list MPR $count(MPR) 0]]]

# RB chains and body pseudo-resistors, folded into rows
foreach side {1 2} {
    set chain {}
    for {set k 1} {$k <= $count(RB_PAIRS)} {incr k} {
        lappend chain MRX${side}A$k MRX${side}B$k
    }
    lappend chain MRB${side}A MRB${side}B
    for {set i 0} {$i < [llength $chain]} {incr i $count(PR_PER_ROW)} {
        plain_row bare "" [lrange $chain $i [expr {$i + $count(PR_PER_ROW) - 1}]]
    }
}

# MIM array: the matched capacitors in the middle, CVB around them
set caps {}
foreach {name number class} [list CB1 $count(CB) 0 CB2 $count(CB) 0 CS1 $count(CS) 0 \
        CS2 $count(CS) 0 CY1 $count(CY) 0 CY2 $count(CY) 0 CBR $count(CBR) 0 \
        CW1 $count(CW) 0 CW2 $count(CW) 0 \
        CVT $count(CVT) 1 CYR $count(CYR) 1 CST $count(CST) 1 CSA $count(CSA) 1 \
        CVB $count(CVB) 2] {
    lappend caps [list $name $number $class]
    incr cap_total $number
}
set cap_rows [columns_for $cap_total $count(CAP_COLUMNS)]
foreach line [centroid $cap_rows $count(CAP_COLUMNS) 21 27 $caps] {
    set units {}
    foreach name $line {
        if {$name eq ""} {
            lappend units {}
        } else {
            lappend units [concat mim $plates($name)]
        }
    }
    lappend rows [list mim "" $units]
}

# ----------------------------------------------------------------------
# Placement along each row and its stubs
# ----------------------------------------------------------------------

# stub: {net channel x y layer}, y relative to the row's centre line
set placed {}
foreach row $rows {
    lassign $row style body units
    set x 0.0
    set stubs {}
    set cells {}
    set half_y 0.0
    if {$style eq "mim"} {
        foreach unit $units {
            set centre [expr {$x + $mim_half_x}]
            if {[llength $unit]} {
                lassign $unit name top bottom
                lappend cells [list core_mim $centre]
                lappend stubs [list $top sd [expr {$centre + $mim_top_x}] $mim_top_y m4]
                lappend stubs [list $bottom sd [expr {$centre + $mim_bottom_x}] $mim_bottom_y m4]
            }
            set x [expr {$x + 2 * $mim_half_x + 3.0}]
        }
        set half_y $mim_half_y
        set x [expr {$x - 3.0}]
    } else {
        set gap [expr {$style eq "bare" ? 1.4 : 0.6}]
        foreach unit $units {
            lassign $unit name drain gate source
            lassign $geometry($name) half_x unit_half_y drain_x source_x gate_y
            set centre [expr {$x + $half_x}]
            lappend cells [list core_$name $centre]
            lappend stubs [list $drain sd [expr {$centre + $drain_x}] 0 m1]
            lappend stubs [list $source sd [expr {$centre + $source_x}] 0 m1]
            if {$name ni {pr}} {
                lappend stubs [list $gate g $centre $gate_y m1]
            }
            if {$unit_half_y > $half_y} {set half_y $unit_half_y}
            set x [expr {$x + 2 * $half_x + $gap}]
        }
        set x [expr {$x - $gap}]
    }

    # rings and outer edge, relative to the first unit's left edge
    set left 0.0
    set right $x
    set bottom [expr {-$half_y}]
    set top $half_y
    set rings {}
    if {$style in {nwell ptap dnwell}} {
        set ring [list [expr {-$ring_margin}] [expr {-$half_y - $ring_margin}] \
            [expr {$x + $ring_margin}] [expr {$half_y + $ring_margin}]]
        lassign $ring left bottom right top
        lappend rings [list $style $ring]
        lappend stubs [list $body sd $left $bottom li]
        set grow 0.085
        if {$style eq "nwell"} {set grow 0.265}
        if {$style eq "dnwell"} {
            set deep [list [expr {$left - $dnwell_grow}] [expr {$bottom - $dnwell_grow}] \
                [expr {$right + $dnwell_grow}] [expr {$top + $dnwell_grow}]]
            lappend rings [list deep $deep]
            lassign $deep left bottom right top
            set left [expr {$left - 0.03}]
            set bottom [expr {$bottom - 0.03}]
            lappend stubs [list $deep_net($body) sd $left $bottom li]
            set grow 0.37
        }
        set left [expr {$left - $grow}]
        set bottom [expr {$bottom - $grow}]
        set right [expr {$right + $grow}]
        set top [expr {$top + $grow}]
    }
    lappend placed [list $style $cells $stubs $rings $left $bottom $right $top]
}

# ----------------------------------------------------------------------
# Nets on the bus
# ----------------------------------------------------------------------

array set channels_of {}
set row_index 0
foreach row $placed {
    foreach stub [lindex $row 2] {
        lassign $stub net channel
        set key $row_index.$channel
        if {![info exists channels_of($net)] || $key ni $channels_of($net)} {
            lappend channels_of($net) $key
        }
    }
    incr row_index
}
set bus {}
foreach net $ports {lappend bus $net}
foreach net [lsort [array names channels_of]] {
    if {$net ni $bus && [llength $channels_of($net)] > 1} {lappend bus $net}
}

set cursor [expr {-1.5}]
foreach net $bus {
    set width [expr {$net in {VDD VSS} ? 2.0 : 0.6}]
    set trunk($net) [expr {$cursor - $width / 2.0}]
    set trunk_width($net) $width
    set cursor [expr {$cursor - $width - $bus_pitch}]
}
set bus_left [expr {$cursor - 1.0}]

# ----------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------

# Each row is shifted so that its outer left edge sits at origin_x; the
# tracks of a channel are packed by interval, nets on the bus reaching it.
proc assign_tracks {stubs channel shift} {
    global trunk
    set spans {}
    foreach net [lsort -unique [lmap stub $stubs {
        if {[lindex $stub 1] ne $channel} continue
        lindex $stub 0
    }]] {
        set xs [lmap stub $stubs {
            if {[lindex $stub 0] ne $net || [lindex $stub 1] ne $channel} continue
            expr {[lindex $stub 2] + $shift}
        }]
        set low [tcl::mathfunc::min {*}$xs]
        set high [tcl::mathfunc::max {*}$xs]
        if {[info exists trunk($net)]} {set low $trunk($net)}
        lappend spans [list $net [expr {$low - 0.4}] [expr {$high + 0.4}]]
    }
    set spans [lsort -real -index 1 $spans]
    set ends {}
    set result {}
    foreach span $spans {
        lassign $span net low high
        set chosen -1
        for {set t 0} {$t < [llength $ends]} {incr t} {
            if {[lindex $ends $t] + 0.6 < $low} {set chosen $t; break}
        }
        if {$chosen < 0} {
            set chosen [llength $ends]
            lappend ends $high
        } else {
            lset ends $chosen $high
        }
        lappend result [list $net $chosen $low $high]
    }
    return [list [llength $ends] $result]
}

# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------

set previous_top -1e9
set previous_channel 0.0
set previous_style bare
foreach row $placed {
    lassign $row style cells stubs rings left bottom right top
    set shift [expr {$origin_x - $left}]
    lassign [assign_tracks $stubs sd $shift] count_sd tracks_sd
    lassign [assign_tracks $stubs g $shift] count_g tracks_g

    # metal 3 of the via stacks keeps 1.34 um from any MIM plate
    set gap_below [expr {$previous_style eq "mim" ? $mim_gap : $channel_gap}]
    set gap_above [expr {$style eq "mim" ? $mim_gap : $channel_gap}]
    set base [expr {$previous_channel + $gap_below}]
    set sd_top [expr {$base + ($count_sd - 1) * $track_pitch + $track_half}]
    set outer [expr {max($sd_top + $gap_above, \
        $previous_top + max($clearance($style), $clearance($previous_style)))}]
    set centre [expr {$outer - $bottom}]

    foreach cell $cells {
        lassign $cell name x
        square [expr {$x + $shift}] $centre 0
        getcell $name child 0 0 parent {*}[lmap value [list [expr {$x + $shift}] $centre] {
            format %.3fum [expr {round($value * 200.0) / 200.0}]}]
    }

    foreach ring $rings {
        lassign $ring type corners
        lassign $corners x1 y1 x2 y2
        place [expr {$x1 + $shift}] [expr {$y1 + $centre}] \
            [expr {$x2 + $shift}] [expr {$y2 + $centre}]
        switch $type {
            nwell  {sky130::nwell_draw}
            ptap   {sky130::subconn_guard_draw}
            dnwell {sky130::subconn_guard_draw}
            deep   {sky130::deep_nwell_draw}
        }
    }

    set track_y {}
    set gate_base [expr {$centre + $top + $channel_gap}]
    foreach {family tracks first} [list sd $tracks_sd $base g $tracks_g $gate_base] {
        foreach track $tracks {
            lassign $track net index low high
            set y [expr {$first + $index * $track_pitch}]
            dict set track_y $family.$net $y
            rect m2 $low [expr {$y - $track_half}] $high [expr {$y + $track_half}]
            if {[info exists trunk($net)]} {
                via via2 $trunk($net) $y 0.14
                lappend reach($net) $y
            }
        }
    }

    foreach stub $stubs {
        lassign $stub net channel x y layer
        set x [expr {$x + $shift}]
        set y [expr {$y + $centre}]
        set to [dict get $track_y $channel.$net]
        switch $layer {
            li {
                square $x $y 0.085
                sky130::mcon_draw vert
                rect m1 [expr {$x - $stub_half}] $to [expr {$x + $stub_half}] $y
                via via1 $x $to 0.13
            }
            m1 {
                rect m1 [expr {$x - $stub_half}] [expr {min($y, $to)}] \
                    [expr {$x + $stub_half}] [expr {max($y, $to)}]
                via via1 $x $to 0.13
            }
            m4 {
                rect m4 [expr {$x - $m4_half}] $to [expr {$x + $m4_half}] $y
                rect m3 [expr {$x - 0.3}] [expr {$to - 0.3}] [expr {$x + 0.3}] [expr {$to + 0.3}]
                via via3 $x $to 0.16
                via via2 $x $to 0.14
            }
        }
    }

    set previous_top [expr {$centre + $top}]
    set previous_channel $previous_top
    if {$count_g > 0} {
        set previous_channel [expr {$gate_base + ($count_g - 1) * $track_pitch + $track_half}]
    }
    set previous_style $style
}
set high_y [expr {$previous_channel + 2.0}]

# bus trunks, with the ports and the benches' probes labelled
foreach net $bus {
    set half [expr {$trunk_width($net) / 2.0}]
    set from [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.5}]
    set to [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.5}]
    if {$net in $ports} {set to $high_y}
    rect m3 [expr {$trunk($net) - $half}] $from [expr {$trunk($net) + $half}] $to
    if {$net in $ports || $net in $probes} {
        square $trunk($net) [expr {$to - 0.5}] 0.1
        label $net c m3
    }
}

# ----------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "core: %.1f x %.1f um" [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
file mkdir [file dirname $output]
gds write $output
quit -noprompt
