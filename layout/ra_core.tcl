# ==============================================================================
# ra_core.tcl   Drawn core of the residue amplifier
# ==============================================================================

crashbackups stop
drc off
load ra_core
box values 0 0 0 0
units microns

# ------------------------------------------------------------------------------
# Drawing helpers (microns, 5 nm grid)
# ------------------------------------------------------------------------------

proc q {v} { expr {round($v * 200.0) / 200.0} }

proc rect {layer x1 y1 x2 y2} {
    box [q [expr {min($x1, $x2)}]] [q [expr {min($y1, $y2)}]] [q [expr {max($x1, $x2)}]] [q [expr {max($y1, $y2)}]]
    paint $layer
}

proc hw {layer y x1 x2 {w 0.3}} { rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}] }
proc vw {layer x y1 y2 {w 0.3}} { rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2 }

proc pad {layer x y w h} { rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}] }

# via between metal n and n + 1 (n = 1 to 4), with pads on both metals
proc via {n x y} {
    pad m$n $x $y 0.44 0.44
    pad m[expr {$n + 1}] $x $y 0.44 0.44
    pad via$n $x $y 0.3 0.3
}

proc stack {x y from to} { for {set n $from} {$n < $to} {incr n} { via $n $x $y } }

proc pin {net layer x y} {
    box [q $x] [q $y] [q $x] [q $y]
    label $net FreeSans 0.1 0 0 0 c $layer
}

# ------------------------------------------------------------------------------
# Devices from the kit's generators
# ------------------------------------------------------------------------------
# A transistor is placed by its centre, with its source and drain strips and
# gate bars on Metal1 only, because the generator's Metal2 leaves gaps of
# 0.1 um between strips and gate bars at most widths. Devices wider than 2 um
# carry their own guard ring. The smaller ones have none, which leaves room
# for their vias, and take their body from a neighbour's ring or well.

proc mos {name type w l nf cx cy {guard 1}} {
    global dev
    box position 0 0
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf m 1 guard $guard conn_gates 1 \
        viasrc 0 viadrn 0 viagate 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [q [expr {$cx - ($x2 - $x1) / 2.0}]] [q [expr {$cy - ($y2 - $y1) / 2.0}]]
    select clear
    set pitch [expr {$l + 0.38}]
    dict set dev $name [list $cx $cy [expr {$nf * $pitch / 2.0 + 0.51}] [expr {$w / 2.0 + 0.59}] $pitch $nf $w $l]
}

proc geo {name field} {
    lassign [dict get $::dev $name] cx cy hw hh pitch nf w l
    switch $field {
        cx { return $cx }
        cy { return $cy }
        x0 { return [expr {$cx - $hw}] }
        x1 { return [expr {$cx + $hw}] }
        y0 { return [expr {$cy - $hh}] }
        y1 { return [expr {$cy + $hh}] }
        top { return [expr {$cy + $w / 2.0 + 0.22}] }
        bot { return [expr {$cy - $w / 2.0 - 0.22}] }
    }
}

# x of source or drain strip i
proc sx {name i} {
    lassign [dict get $::dev $name] cx cy hw hh pitch nf
    expr {$cx + ($i - $nf / 2.0) * $pitch}
}

# Metal2 strap at dy from the centre, on the listed strips, from x1 to x2
proc strap {name dy strips {x1 {}} {x2 {}}} {
    set y [expr {[geo $name cy] + $dy}]
    if {$x1 eq ""} { set x1 [expr {[sx $name [lindex $strips 0]] - 0.2}] }
    if {$x2 eq ""} { set x2 [expr {[sx $name [lindex $strips end]] + 0.2}] }
    hw m2 $y $x1 $x2
    foreach i $strips { pad via1 [sx $name $i] $y 0.2 0.2 }
    return $y
}

# via from Metal2 to a gate bar (top or bot) at x; the bar grows to 0.22 um there
proc gate {name side x} {
    set y [geo $name $side]
    pad m1 $x $y 0.4 0.22
    pad via1 $x $y 0.2 0.2
    pad m2 $x $y 0.5 0.3
    return $y
}

# a short bar of a one-finger device, widened to the minimum area
proc widen {name side} { pad m1 [geo $name cx] [geo $name $side] 0.6 0.16 }

# strip of a 0.3 um device led out sideways on Metal1 to a via
proc lead {name i} {
    set x [sx $name $i]
    set y [geo $name cy]
    set out [expr {$x < [geo $name cx] ? -1 : 1}]
    rect m1 $x [expr {$y - 0.08}] [expr {$x + $out * 0.45}] [expr {$y + 0.08}]
    rect m1 [expr {$x + $out * 0.3}] [expr {$y - 0.15}] [expr {$x + $out * 0.65}] [expr {$y + 0.15}]
    set x [expr {$x + $out * 0.475}]
    pad via1 $x $y 0.2 0.2
    pad m2 $x $y 0.4 0.3
    return $x
}

# tap on a guard ring's left (l), right (r) or bottom (b) side at position at
proc ringtap {name side at {to 2}} {
    switch $side {
        l { set x [expr {[geo $name x0] - 0.08}]; set y $at }
        r { set x [expr {[geo $name x1] + 0.08}]; set y $at }
        b { set x $at; set y [expr {[geo $name y0] - 0.25}] }
    }
    pad m1 $x $y 0.44 0.44
    stack $x $y 1 $to
    return [list $x $y]
}

# Metal1 bridge from a strip to the guard ring beside it, for a source on a rail
proc bridge {name i dy} {
    set x [sx $name $i]
    set edge [expr {$x < [geo $name cx] ? [geo $name x0] : [geo $name x1]}]
    hw m1 [expr {[geo $name cy] + $dy}] $x $edge 0.3
}

# all terminals of a dummy shorted to its ring
proc dummy {name} { rect m1 [geo $name x0] [geo $name y0] [geo $name x1] [geo $name y1] }

# ------------------------------------------------------------------------------
# Feedback capacitors: 4 x 4 units of 5 x 5 um, active units in the middle
# ------------------------------------------------------------------------------
# Every unit is a 5 x 5 um MIM on a 6.2 um Metal5 plate with a 1.64 um
# TopMetal1 island over its centre. The island and its exit are the only input
# metal over the unit, because each micron of TopMetal1 edge over an output
# plate adds coupling across Cf. The gap between the active units and the ring
# is 5 um so that an exit can turn 3.4 um away from its own plate.

set cfx {-18.22 -7.02 0.82 12.02}
set cfy {0 11.2 19.04 30.24}
set active {1,2 XP 2,1 XP 2,2 XN 1,1 XN}

proc unit {c r} {
    set x [lindex $::cfx $c]
    set y [lindex $::cfy $r]
    rect m5 $x $y [expr {$x + 6.2}] [expr {$y + 6.2}]
    rect mimcap [expr {$x + 0.6}] [expr {$y + 0.6}] [expr {$x + 5.6}] [expr {$y + 5.6}]
    pad mimcc [expr {$x + 3.1}] [expr {$y + 3.1}] 1.14 1.14
    pad m6 [expr {$x + 3.1}] [expr {$y + 3.1}] 1.64 1.64
}

for {set c 0} {$c < 4} {incr c} {
    for {set r 0} {$r < 4} {incr r} {
        unit $c $r
        if {[dict exists $active $c,$r]} { continue }

        # dummy: top plate to its own plate through a tab on the outer side
        set x [expr {[lindex $cfx $c] + 3.1}]
        set y [expr {[lindex $cfy $r] + 3.1}]
        set dx [expr {$c == 0 ? -1 : ($c == 3 ? 1 : 0)}]
        set dy [expr {$dx != 0 ? 0 : ($r == 0 ? -1 : 1)}]
        rect m6 [expr {$x - 0.82 + min(0, $dx) * 4.9}] [expr {$y - 0.82 + min(0, $dy) * 4.9}] \
            [expr {$x + 0.82 + max(0, $dx) * 4.9}] [expr {$y + 0.82 + max(0, $dy) * 4.9}]
        rect m5 [expr {$x - 0.82 + min(0, $dx) * 4.9}] [expr {$y - 0.82 + min(0, $dy) * 4.9}] \
            [expr {$x + 0.82 + max(0, $dx) * 4.9}] [expr {$y + 0.82 + max(0, $dy) * 4.9}]
        pad via5 [expr {$x + $dx * 4.0}] [expr {$y + $dy * 4.0}] 1.0 1.0
        pad via4 $x $y 0.5 0.5
    }
}

# dummy plates joined to VSS on Metal4 through the ring's centres
hw m4 3.1 -15.12 15.12 0.5
hw m4 33.34 -15.12 15.12 0.5
vw m4 -15.12 3.1 33.34 0.5
vw m4 15.12 3.1 33.34 0.5
hw m4 3.1 -34.4 34.4 0.5
vw m4 -34.4 3.1 15.0 0.5
vw m4 34.4 3.1 15.0 0.5

# bottom plates: FP joins its two units on Metal4, FN on Metal3
via 4 -3.92 22.14
via 4 3.92 14.3
vw m4 -3.92 14.3 22.14 0.6
hw m4 14.3 -3.92 3.92 0.6
via 4 3.92 22.14
via 3 3.92 22.14
via 4 -3.92 12.3
via 3 -3.92 12.3
vw m3 3.92 12.3 22.14 0.6
hw m3 12.3 -3.92 3.92 0.6
pin FP m5 -1.5 24.5
pin FN m5 1.5 24.5

# input exits on TopMetal1: out of the unit, across the 5 um channel, then
# along the ring side of the channel to the array's edge
foreach {sx sy} {-1 1 1 1 -1 -1 1 -1} {
    set x [expr {$sx * 3.92}]
    set y [expr {$sy > 0 ? 22.14 : 14.3}]
    set ey [expr {$sy > 0 ? 29.42 : 7.02}]
    rect m6 [expr {$x - 0.82}] $y [expr {$x + 0.82}] [expr {$ey + $sy * 0.82}]
    if {$sy > 0} {
        rect m6 $x [expr {$ey - 0.82}] [expr {$sx * 9.52}] [expr {$ey + 0.82}]
        rect m6 [expr {$sx * 9.52 - 0.82}] [expr {$ey - 0.82}] [expr {$sx * 9.52 + 0.82}] 39.5
    } else {
        rect m6 $x [expr {$ey - 0.82}] [expr {$sx * 23.6}] [expr {$ey + 0.82}]
        rect m6 [expr {$sx * 23.6 - 0.82}] [expr {$ey - 0.82}] [expr {$sx * 23.6 + 0.82}] 39.5
    }
}
pin XP m6 -3.92 22.14
pin XN m6 3.92 22.14

# drop to Metal3 above the array. XP and XN each run on the upper track, next
# to VBN, from the outer drop to the middle and on the lower track from the
# inner drop, so that both see VBN alike. They cross in the middle, XP on
# Metal4.
foreach x {-23.6 -9.52 9.52 23.6} {
    pad via5 $x 38.5 1.0 1.0
    pad m5 $x 38.5 1.64 1.64
    pad via4 $x 38.5 0.5 0.5
    pad m4 $x 38.5 0.8 0.8
}
vw m4 -23.6 38.5 41.6 0.4
vw m4 -9.52 38.5 40.6 0.4
vw m4 9.52 38.5 40.6 0.4
vw m4 23.6 38.5 41.6 0.4
hw m3 41.6 -23.6 -0.5 0.4
vw m3 -0.5 40.6 41.6 0.4
hw m3 40.6 -0.5 9.52 0.4
hw m3 40.6 -9.52 -1.35 0.4
hw m4 41.6 -1.35 0.5
hw m3 41.6 0.5 23.6 0.4
foreach {x y} {-23.6 41.6 -9.52 40.6 9.52 40.6 23.6 41.6 0.5 41.6} { via 3 $x $y }

# ------------------------------------------------------------------------------
# Input pair and cascodes: nested cross-quads
# ------------------------------------------------------------------------------
# From the bottom the rows are cascode (d), input (b), input (a) and cascode
# (c). Each input half sits next to the cascode half that it feeds, so both
# quads share one centroid. Sources and drains are Metal2 straps, the spines
# between rows are Metal4 and the lines across are Metal3.

foreach {name w l nf cx cy} {
    DD1    6 0.75 1 -7.515 48.59   MCAS2d 6 0.75 4 -3.07 48.59
    MCAS1d 6 0.75 4  3.07  48.59   DD2    6 0.75 1  7.515 48.59
    DB1    5 0.36 1 -5.76  57.69   MIN2b  5 0.36 4 -2.29 57.69
    MIN1b  5 0.36 4  2.29  57.69   DB2    5 0.36 1  5.76  57.69
    DA1    5 0.36 1 -5.76  65.89   MIN1a  5 0.36 4 -2.29 65.89
    MIN2a  5 0.36 4  2.29  65.89   DA2    5 0.36 1  5.76  65.89
    DC1    6 0.75 1 -7.515 75.19   MCAS1c 6 0.75 4 -3.07 75.19
    MCAS2c 6 0.75 4  3.07  75.19   DC2    6 0.75 1  7.515 75.19
} {
    mos $name nmos $w $l $nf $cx $cy
}
foreach name {DD1 DD2 DB1 DB2 DA1 DA2 DC1 DC2} { dummy $name }

# rings to VSS: a rail under each row, joined to each ring by a short stub
# so that no ring side widens along a gate bar (M1.e), and a connector on
# each side
proc rail {y0 x1 x2 names} {
    hw m1 [expr {$y0 - 0.6}] $x1 $x2
    foreach name $names { rect m1 [expr {[geo $name x0] + 0.1}] [expr {$y0 - 0.6}] [expr {[geo $name x0] + 0.4}] $y0 }
}
rail 45.0 -9.52 9.52 {DD1 MCAS2d MCAS1d DD2}
rail 54.6 -9.52 9.52 {DB1 MIN2b MIN1b DB2}
rail 62.8 -9.52 9.52 {DA1 MIN1a MIN2a DA2}
rail 71.6 -9.52 9.52 {DC1 MCAS1c MCAS2c DC2}
rect m1 -9.52 43.98 -9.08 71.15
rect m1 9.08 43.98 9.52 71.15

# sources and drains
foreach name {MIN2b MIN1b MIN1a MIN2a} {
    set x1 [expr {[geo $name x0] + 0.15}]
    set x2 [expr {[geo $name x1] - 0.15}]
    strap $name -1.2 {0 2 4} -5.76 5.76
    strap $name 1.2 {1 3} $x1 $x2
}
foreach name {MCAS2d MCAS1d MCAS1c MCAS2c} {
    set x1 [expr {[geo $name x0] + 0.15}]
    set x2 [expr {[geo $name x1] - 0.15}]
    strap $name 1.4 {0 2 4} $x1 $x2
    strap $name -1.4 {1 3} $x1 $x2
}

# tail straps of the two input rows joined over the dummies
foreach x {-5.76 5.76} {
    stack $x 56.49 2 4
    stack $x 64.69 2 4
    vw m4 $x 56.49 64.69
}

# spines: x, from, to, and the heights of their vias
proc spine {x y1 y2 vias} {
    vw m4 $x $y1 $y2
    foreach {y from} $vias { stack $x $y $from 4 }
}
foreach side {-1 1} {
    # drain of the lower input row to the source of cascode row d
    spine [expr {$side * 3.9}] 49.99 58.89 {49.99 2 58.89 2}
    # drain of the upper input row to the source of cascode row c
    spine [expr {$side * 0.5}] 53.3 76.59 {67.09 2 76.59 2}
    # cascode drains to the lines above row c, on the outer side of each
    # column, away from the input spines
    spine [expr {$side * 4.9}] 47.19 [expr {$side < 0 ? 80.0 : 79.3}] {47.19 2}
    spine [expr {$side * 3.9}] 73.79 [expr {$side < 0 ? 79.3 : 80.0}] {73.79 2}
}
hw m3 53.3 -0.5 3.9
hw m3 53.95 -3.9 0.5
foreach {x y} {-0.5 53.3 3.9 53.3 -3.9 53.95 0.5 53.95} { via 3 $x $y }

# inputs: each net reaches one lower and one upper input half
foreach {x y1 name side} {-2.2 41.6 MIN1a top -1.35 40.6 MIN2b bot 2.2 41.6 MIN2a top 1.35 40.6 MIN1b bot} {
    set y2 [gate $name $side $x]
    stack $x $y2 2 4
    vw m4 $x $y1 $y2
    via 3 $x $y1
}

# cascode gates on the outer bars of rows d and c
foreach name {MCAS2d MCAS1d} { gate $name bot [geo $name cx]; via 2 [geo $name cx] 45.37 }
foreach name {MCAS1c MCAS2c} { gate $name top [geo $name cx]; via 2 [geo $name cx] 78.41 }
hw m3 45.37 -3.3 9.0
hw m3 78.41 -16.2 9.0
spine 9.0 45.37 78.41 {45.37 3 78.41 3}

# ------------------------------------------------------------------------------
# Tail, nulling pair and bias
# ------------------------------------------------------------------------------

mos MFTAIL nmos 4 0.13 2 -12.62 47.59
mos MTAIL  nmos 6 1 2 -13.49 54.79
mos MAZ1   nmos 2 1 1 -12.8 61.59 0
mos MATAIL nmos 1.5 1 1 -12.8 65.54 0
mos MAZ2   nmos 2 1 1 12.8 61.59 0
mos MBC    nmos 2 2 1 13.3 65.39 0
mos MBCK   nmos 0.3 0.13 1 12.6 68.6 0
mos MCM    nmos 2 1 1 12.8 49.6 0
mos MFCM   nmos 1 0.13 1 12.4 46.1 0

hw m1 46.0 -11.6 -9.08 0.4
hw m1 52.0 -11.6 -9.08 0.4

# tail current: TAIL on the lower input row's strap, FTAIL up the column
strap MTAIL 1.7 {0 2} -15.07 -5.76
bridge MFTAIL 0 0
bridge MFTAIL 2 0
strap MFTAIL 0.8 {1} -13.1 -12.42
strap MTAIL -1.5 {1} -13.69 -12.7
strap MATAIL 0.3 {1} -13.1 -11.91
spine -12.9 48.39 65.84 {48.39 2 53.29 2 65.84 2}
set y [gate MFTAIL bot -12.62]
stack -12.62 $y 2 4
vw m4 -12.62 43.4 $y
via 3 -12.62 43.4

# VBN to both tails and the second-stage sinks
gate MTAIL bot -14.6
gate MATAIL bot -13.0
hw m2 64.57 -14.6 -13.0
spine -14.6 42.6 64.57 {51.57 2 64.57 2 42.6 3}

# nulling pair: ATAIL across, drains to the D1 spines
strap MAZ1 -0.4 {0}
strap MAZ1 0.4 {1}
strap MAZ2 -0.4 {1}
strap MAZ2 0.4 {0}
strap MATAIL -0.3 {0}
hw m3 61.19 -13.49 13.49
hw m3 61.99 -12.11 -0.5
hw m3 61.99 0.5 12.11
foreach x {-13.49 13.49 -12.11 12.11} { via 2 $x [expr {abs($x) > 13 ? 61.19 : 61.99}] }
via 3 -0.5 61.99
via 3 0.5 61.99
spine -13.49 61.19 65.24 {61.19 3 65.24 2}

# AZN and AZP leave on Metal3 towards their capacitors
foreach {name x} {MAZ1 -12.8 MAZ2 12.8} {
    set y [gate $name bot $x]
    via 2 $x $y
    set out [expr {$x < 0 ? -17.0 : 17.0}]
    hw m3 $y $x $out
    via 3 $out $y
    vw m4 $out 19.6 $y
    via 3 $out 19.6
}
widen MAZ1 top
widen MAZ2 top
widen MATAIL top

# cascode bias: MBC diode on the upper input row's tail strap, MBCK clamp
strap MBC -0.7 {0}
hw m2 64.69 5.76 12.31
strap MBC 0.5 {1} 9.0 14.69
stack 9.0 65.89 2 4
gate MBC top 13.3
rect m2 13.1 65.89 13.5 66.61
set x [lead MBCK 1]
stack $x 68.6 2 3
hw m3 68.6 9.0 $x
via 3 9.0 68.6
set x [lead MBCK 0]
hw m2 68.6 9.3 $x
via 1 9.3 68.6
set y [gate MBCK bot 12.6]
pin PDP m2 12.6 $y
widen MBCK top

# CMFB: MFCM sinks MCM, whose drain is VBPL
hw m1 46.1 9.08 [sx MFCM 0] 0.2
strap MFCM 0 {1} 12.45 12.86
strap MCM -0.4 {0} 11.9 12.86
rect m2 12.46 46.1 12.86 49.2
strap MCM 0.4 {1} 13.29 15.6
stack 15.4 50.0 2 4
set y [gate MFCM bot 12.4]
stack 12.4 $y 2 4
vw m4 12.4 43.4 $y
via 3 12.4 43.4
widen MFCM top
gate MCM top 13.0
via 2 13.0 50.82
hw m3 50.82 13.0 16.2
via 3 16.2 50.82

# ------------------------------------------------------------------------------
# Second stage sinks
# ------------------------------------------------------------------------------

foreach side {-1 1} {
    set sfx [expr {$side < 0 ? 1 : 2}]
    set mn MN2$sfx
    set mf MF2$sfx
    mos $mn nmos 12 4 2 [expr {$side * 26.11}] 58.59
    mos $mf nmos 4 0.13 1 [expr {$side * 26.135}] 47.59

    # OUTP or OUTN up to the PMOS
    strap $mn 2.0 {1} [expr {$side * 26.11 - 0.4}] [expr {$side * 26.11 + 0.4}]
    stack [expr {$side * 26.11}] 60.59 2 4
    vw m4 [expr {$side * 26.11}] 60.59 103.0

    # F21 or F22 to the footer
    strap $mn -2.0 {0 2}
    strap $mf 1.0 [expr {$side < 0 ? 0 : 1}] [expr {$side * 26.8}] [expr {$side * 26.19}]
    spine [expr {$side * 26.6}] 48.59 56.59 {48.59 2 56.59 2}
    bridge $mf [expr {$side < 0 ? 1 : 0}] 0

    # VBN and PDN
    set y [gate $mn bot [expr {$side * 28.0}]]
    stack [expr {$side * 28.0}] $y 2 4
    vw m4 [expr {$side * 28.0}] 42.6 $y
    via 3 [expr {$side * 28.0}] 42.6
    set y [gate $mf bot [expr {$side * 26.135}]]
    stack [expr {$side * 26.135}] $y 2 4
    vw m4 [expr {$side * 26.135}] 43.4 $y
    via 3 [expr {$side * 26.135}] 43.4
    widen $mf top

    # rings to the VSS line
    ringtap $mf b [expr {$side * 26.92}] 3
    rect m3 [expr {$side * 26.92 - 0.22}] 44.2 [expr {$side * 26.92 + 0.22}] 44.75
    ringtap $mn b [expr {$side * 29.5}] 3
    vw m3 [expr {$side * 29.5}] 44.2 51.75
}

# lines under the quads
hw m3 42.6 -28.0 28.0
hw m3 43.4 -26.135 26.135
hw m3 44.2 -29.5 29.5
foreach x {-9.3 9.3} { stack $x 44.2 1 3 }
vw m4 -11.0 33.34 44.2 0.5
via 3 -11.0 44.2
pin VSS m3 0 44.2
pin VBN m3 0 42.6
pin PDN m3 0 43.4

# ------------------------------------------------------------------------------
# First-stage loads and their bias
# ------------------------------------------------------------------------------
# Row 5 holds the load cascodes MPC (1 2 2 1) between MBCP and MCMD, row 6 the
# fixed and steered loads MLF and MLC interleaved (1 2 2 1 each).

foreach {name x} {MPC1a -10.35 MPC2a -3.45 MPC2b 3.45 MPC1b 10.35} { mos $name pmos 5 0.5 6 $x 85.09 }
mos MBCP pmos 4 1 2 -15.99 84.59
mos MCMD pmos 4 0.5 2 15.49 84.59
foreach {name x} {MLF1a -13.33 MLF2a -5.57 MLF2b 5.57 MLF1b 13.33} { mos $name pmos 5 1 2 $x 93.87 }
foreach {name x} {MLC1a -9.45 MLC2a -1.69 MLC2b 1.69 MLC1b 9.45} { mos $name pmos 4 0.5 2 $x 93.37 }

# rings to VDDA on a rail under each row
rail 82.0 -18.1 16.88 {MBCP MPC1a MPC2a MPC2b MPC1b MCMD}
rail 90.78 -17.3 17.0 {MLF1a MLC1a MLF2a MLC2a MLC2b MLF2b MLC1b MLF1b}

# cascode loads: O1 from the lines above row c, L1 to row 6
foreach {name o1 xo} {MPC1a 79.3 -10.35 MPC2a 80.0 -2.6 MPC2b 80.0 2.6 MPC1b 79.3 10.35} {
    set x1 [expr {[geo $name x0] + 0.15}]
    set x2 [expr {[geo $name x1] - 0.15}]
    strap $name -1.2 {1 3 5} $x1 $x2
    strap $name 1.2 {0 2 4 6} $x1 $x2
    spine $xo $o1 83.89 {83.89 2}
    via 3 $xo $o1
    set x [geo $name cx]
    gate $name top $x
    via 2 $x 87.81
}
hw m3 87.81 -10.6 10.6
pin VBPC m3 0 87.81
hw m3 79.3 -35.7 10.35
hw m3 80.0 -4.9 35.7
foreach {x y} {-4.9 80.0 4.9 79.3 -3.9 79.3 3.9 80.0} { via 3 $x $y }

# fixed and steered loads: VDDA above, L1 below
foreach name {MLF1a MLF2a MLF2b MLF1b MLC1a MLC2a MLC2b MLC1b} {
    strap $name [expr {93.9 - [geo $name cy]}] {0 2} [expr {[geo $name x0] + 0.15}] [expr {[geo $name x1] - 0.15}]
}
hw m2 93.9 -17.3 17.0
foreach {a b} {MLF1a MLC1a MLF2a MLF2b MLC1b MLF1b} {
    strap $a [expr {92.3 - [geo $a cy]}] {1} [expr {[sx $a 1] - 0.2}] [expr {[sx $b 1] + 0.2}]
    strap $b [expr {92.3 - [geo $b cy]}] {1}
}
strap MLC2a [expr {92.3 - [geo MLC2a cy]}] {1}
strap MLC2b [expr {92.3 - [geo MLC2b cy]}] {1}
foreach x {-10.6 -4.0 4.0 10.6} { spine $x 86.29 92.3 {86.29 2 92.3 2} }
hw m3 89.0 -10.6 10.6
via 3 -10.6 89.0
via 3 10.6 89.0

# gates: VBPL on the MLC bars, VBP on the MLF bars
foreach name {MLC1a MLC2a MLC2b MLC1b} { gate $name top [geo $name cx]; via 2 [geo $name cx] 95.59 }
foreach name {MLF1a MLF2a MLF2b MLF1b} { gate $name top [geo $name cx]; via 2 [geo $name cx] 96.59 }
hw m3 95.59 -9.45 15.4
hw m3 96.59 -15.5 13.33
pin VBP m3 0 96.59

# MBCP: VDDA, VBP gate, VBNC drain down to the cascode gate line
strap MBCP 1.0 {0 2} -17.57 -14.41
strap MBCP -1.0 {1} -16.19 -15.79
spine -15.99 78.41 83.59 {83.59 2 78.41 3}
gate MBCP top -15.5
spine -15.5 86.81 96.59 {86.81 2 96.59 3}

# MCMD: diode on the VBPL spine, which starts at MCM
strap MCMD 1.0 {0 2} 14.41 16.9
strap MCMD -1.0 {1} 15.2 15.69
gate MCMD top 15.4
spine 15.4 50.0 95.59 {83.59 2 86.81 2 95.59 3}

# VDDA: rails, sources and the line above row 6
foreach x {-17.0 16.8} {
    spine $x 81.4 98.0 [list 85.59 2 98.0 3]
    stack $x 81.4 1 4
    stack $x 90.18 1 4
}
foreach x {-11.0 -3.0 3.0 11.0} { spine $x 93.9 98.0 {93.9 2 98.0 3} }
hw m3 98.0 -31.5 31.5 0.6
pin VDDA m3 0 98.0

# ------------------------------------------------------------------------------
# Second stage, park devices and CMFB clamp
# ------------------------------------------------------------------------------

foreach side {-1 1} {
    set sfx [expr {$side < 0 ? 1 : 2}]
    set mp MP2$sfx
    set park MPARK$sfx
    set o1 [expr {$side < 0 ? 79.3 : 80.0}]
    mos $mp pmos 7 0.5 8 [expr {$side * 26.97}] 85.09
    mos $park pmos 0.3 0.13 1 [expr {$side * 19.3}] 85.09 0

    # output on the odd strips, VDDA on the even ones
    strap $mp -2.0 {1 3 5 7}
    strap $mp 2.0 {0 2 4 6 8}
    stack [expr {$side * 26.11}] 83.09 2 4
    spine [expr {$side * 29.5}] 87.09 98.0 {87.09 2 98.0 3}
    set y [gate $mp bot [expr {$side * 28.0}]]
    spine [expr {$side * 28.0}] $o1 $y [list $y 2]
    via 3 [expr {$side * 28.0}] $o1
    ringtap $mp [expr {$side < 0 ? "l" : "r"}] 88.0
    hw m2 88.0 [expr {$side * 31.08}] [expr {$side * 29.5}]
    stack [expr {$side * 29.5}] 88.0 2 4

    # park device: drain to O1, source to the VDDA strap beside it
    set x [lead $park [expr {$side < 0 ? 1 : 0}]]
    stack $x 85.09 2 4
    spine $x $o1 85.09 {}
    via 3 $x $o1
    set xo [sx $park [expr {$side < 0 ? 0 : 1}]]
    rect m1 $xo 85.01 [expr {$side * 20.2}] 85.17
    set y [gate $park bot [expr {$side * 19.3}]]
    hw m2 $y [expr {$side * 19.3}] [expr {$side * 20.8}]
    stack [expr {$side * 20.8}] $y 2 4
    spine [expr {$side * 20.8}] 43.4 $y {43.4 3}
    widen $park top

    # the park device's well joins its neighbour's, whose ring ties it to
    # VDDA; a Metal1 strap carries its source up to the VDDA line
    rect nwell [expr {$side * 17.3}] 83.9 [expr {$side * 20.6}] 88.6
    rect m1 [expr {$side * 20.05}] 84.8 [expr {$side * 20.35}] 88.9
    stack [expr {$side * 20.2}] 88.9 1 4
    vw m4 [expr {$side * 20.2}] 88.9 98.0
    via 3 [expr {$side * 20.2}] 98.0
}
hw m3 43.4 -20.8 20.8

# MCMK pulls VBPL to VDDA in power-down
mos MCMK pmos 0.3 0.13 1 19.3 87.4 0
set x [lead MCMK 0]
stack $x 87.4 2 3
hw m3 87.4 15.4 $x
rect m3 15.18 86.81 15.62 87.4
rect m1 [sx MCMK 1] 87.32 20.2 87.48
set y [gate MCMK bot 19.3]
hw m2 $y 19.3 20.8
stack 20.8 $y 2 4
vw m4 20.8 84.72 $y
widen MCMK top

# ------------------------------------------------------------------------------
# Miller, CMFB and hold capacitors, nulling resistors
# ------------------------------------------------------------------------------
# A capacitor of side a is a MIM on a plate 0.6 um wider on every side, with
# its top plate fully contacted.

proc cap {x0 y0 a} {
    rect m5 $x0 $y0 [expr {$x0 + $a + 1.2}] [expr {$y0 + $a + 1.2}]
    rect mimcap [expr {$x0 + 0.6}] [expr {$y0 + 0.6}] [expr {$x0 + $a + 0.6}] [expr {$y0 + $a + 0.6}]
    rect mimcc [expr {$x0 + 0.8}] [expr {$y0 + 0.8}] [expr {$x0 + $a + 0.4}] [expr {$y0 + $a + 0.4}]
}

# TopMetal1 from a top plate out to a drop onto Metal4 at x y
proc drop {x y from} {
    hw m6 $y $from [expr {$x + ($x > $from ? 0.82 : -0.82)}] 1.64
    pad via5 $x $y 1.0 1.0
    pad m5 $x $y 1.64 1.64
    pad via4 $x $y 0.5 0.5
    pad m4 $x $y 0.8 0.8
}

# Miller capacitors over the outputs, resistors beside them
foreach side {-1 1} {
    set sfx [expr {$side < 0 ? "P" : "N"}]
    set x0 [expr {$side < 0 ? -34.1 : 17.9}]
    cap $x0 101.0 15
    pad via4 [expr {$side * 26.11}] 102.5 0.5 0.5
    drop [expr {$side * 35.7}] 109.1 [expr {$side * 33.3}]
    vw m4 [expr {$side * 35.7}] 91.24 109.1

    box position 0 0
    magic::gencell sg13g2::rppd RZ[expr {$side < 0 ? 1 : 2}] w 0.5 l 6
    select cell RZ[expr {$side < 0 ? 1 : 2}]
    lassign [box values] x1 y1 x2 y2
    move to [q [expr {$side * 35.7 - ($x2 - $x1) / 2.0}]] [q [expr {88.0 - ($y2 - $y1) / 2.0}]]
    select clear
    foreach y {84.76 91.24} {
        pad m1 [expr {$side * 35.7}] $y 0.56 0.44
        stack [expr {$side * 35.7}] $y 1 4
    }
    vw m4 [expr {$side * 35.7}] [expr {$side < 0 ? 79.3 : 80.0}] 84.76
    via 3 [expr {$side * 35.7}] [expr {$side < 0 ? 79.3 : 80.0}]
    pin OUT$sfx m4 [expr {$side * 26.11}] 70.0
}

# CMFB: sense capacitors on the outputs, CCT in the middle, refresh pair above
cap -13.4 101.0 5
cap 7.2 101.0 5
cap -6.6 101.0 12
cap -13.4 108.6 5
cap 7.2 108.6 5
rect m5 -17.9 101.0 -13.4 102.4
rect m5 13.4 101.0 17.9 102.4
hw m6 104.02 -8.0 8.0 1.64
drop 16.2 104.02 12.6
vw m4 16.2 50.82 104.02
pin CTRL m6 0 108.0
pin RBP m6 -10.3 111.7
pin RAP m5 -13.0 112.0
pin RBN m6 10.3 111.7
pin RAN m5 13.0 112.0

# CCT's plate to VSS from the rail under cascode row c
stack -6.2 71.0 1 4
vw m4 -6.2 71.0 101.5
pad via4 -6.2 101.5 0.5 0.5

# hold capacitors beside the feedback array
foreach side {-1 1} {
    cap [expr {$side < 0 ? -40.0 : 28.8}] 14.0 10
    pad via4 [expr {$side * 34.4}] 15.0 0.5 0.5
    drop [expr {$side * 27.2}] 19.6 [expr {$side * 29.6}]
    via 3 [expr {$side * 27.2}] 19.6
    hw m3 19.6 [expr {$side * 27.2}] [expr {$side * 17.0}]
    pin [expr {$side < 0 ? "AZN" : "AZP"}] m6 [expr {$side * 34.4}] 19.6
}

# ------------------------------------------------------------------------------
# Resistor implant block and output
# ------------------------------------------------------------------------------
# Magic leaves EXTBlock out of its GDS, so it goes in as a mask hint: the
# resistor poly grown by 0.18 um, in Magic's internal units of 5 nm.

set hint {}
foreach x {-35.7 35.7} {
    foreach v [list [expr {$x - 0.43}] 84.39 [expr {$x + 0.43}] 91.61] { lappend hint [expr {round($v * 200)}] }
}
select clear
units internal
property MASKHINTS_EXTBLOCK $hint

gds write build/ra_core.gds
quit -noprompt
