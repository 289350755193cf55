# ==============================================================================
# comparator.tcl   Drawn comparator: preamplifier, latch and output stage
# ==============================================================================

crashbackups stop
drc off
load comparator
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
# Every transistor is one finger, placed by the lower left corner (xl, yb) of
# the centre line of the guard ring that it has or would have. A plain device
# takes its gate from the top bar and its strips down to the channel below;
# a flipped one takes its gate from the bottom bar and its strips up. Devices
# under 0.55 um have no ring, because the kit's one-contact form puts the
# ring's implant too close to the gate (pSD.i, pSD.j). Their strips are led
# out sideways on Metal1, and they take their body from the rows' rings and
# wells.

proc mos {name type w l xl yb {flip 0}} {
    global dev
    set bare [expr {$w < 0.55}]
    dict set dev $name [list $w $l $xl $yb $flip $bare]
    box position 0 0
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf 1 m 1 guard [expr {!$bare}] \
        conn_gates 1 viasrc 0 viadrn 0 viagate 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set cy [expr {([geo $name dbot] + [geo $name dtop]) / 2.0}]
    move to [q [expr {[geo $name xc] - ($x2 - $x1) / 2.0}]] [q [expr {$cy - ($y2 - $y1) / 2.0}]]
    select clear

    # the bar left free is widened to the minimum Metal1 area
    if {$l < 0.19} { pad m1 [geo $name xc] [expr {$flip ? [geo $name dtop] + 0.22 : [geo $name dbot] - 0.22}] 0.6 0.16 }
}

proc geo {name key} {
    lassign [dict get $::dev $name] w l xl yb flip bare
    set p [expr {$l + 0.38}]
    set dbot [expr {$yb + 0.59}]
    set dtop [expr {$dbot + $w}]
    switch $key {
        xl   { return $xl }
        xr   { return [expr {$xl + 1.02 + $p}] }
        xc   { return [expr {$xl + 0.51 + $p / 2.0}] }
        yb   { return $yb }
        yt   { return [expr {$dtop + 0.59}] }
        cy   { return [expr {$dbot + $w / 2.0}] }
        dbot { return $dbot }
        dtop { return $dtop }
        gy   { return [expr {$flip ? $dbot - 0.22 : $dtop + 0.22}] }
        vy   {
            if {$bare} { return [expr {$dbot + $w / 2.0}] }
            return [expr {$flip ? $dtop - 0.215 : $dbot + 0.215}]
        }
    }
}

# x of strip i (0 left, 1 right), and of its via
proc sx {name i} {
    lassign [dict get $::dev $name] w l xl
    expr {$xl + 0.51 + $i * ($l + 0.38)}
}
proc viax {name i} {
    lassign [dict get $::dev $name] w l xl yb flip bare
    expr {[sx $name $i] + ($bare ? ($i ? 0.475 : -0.475) : 0)}
}

# strip of a ringless device led out sideways on Metal1 to a pad
proc lead {name i} {
    lassign [dict get $::dev $name] w
    set x [sx $name $i]
    set y [geo $name cy]
    set h [expr {min(0.15, ($w - 0.14) / 2.0)}]
    set out [expr {$i ? 1 : -1}]
    rect m1 $x [expr {$y - $h}] [expr {$x + $out * 0.45}] [expr {$y + $h}]
    pad m1 [viax $name $i] $y 0.35 0.3
}

# via from strip i to Metal2
proc tap {name i {h 0.34}} {
    lassign [dict get $::dev $name] w l xl yb flip bare
    set x [viax $name $i]
    set y [geo $name vy]
    if {$bare} {
        lead $name $i
        pad via1 $x $y 0.2 0.2
        pad m2 $x $y 0.4 0.3
    } else {
        pad via1 $x $y 0.2 0.2
        pad m2 $x $y [expr {$h > 0.34 ? $h : 0.26}] $h
    }
    return $y
}

# Metal2 line 0.26 um wide at x from y1 to y2
proc metal2 {x y1 y2} { rect m2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2 }

# strip i down or up to the Metal3 track at y
proc stub {name i y} {
    set x [viax $name $i]
    set y0 [tap $name $i]
    set e [expr {$y < $y0 ? -0.15 : 0.15}]
    metal2 $x [expr {$y0 - $e}] [expr {$y + $e}]
    pad via2 $x $y 0.2 0.2
}

# gate bar to Metal2 at the device's centre
proc gate {name {h 0.34}} {
    set x [geo $name xc]
    set y [geo $name gy]
    pad m1 $x $y 0.42 0.22
    pad via1 $x $y 0.2 0.2
    pad m2 $x $y [expr {$h > 0.34 ? $h : 0.26}] $h
    return $y
}

# gate to the Metal3 track at y
proc gateline {name y} {
    set x [geo $name xc]
    set y0 [gate $name]
    set e [expr {$y < $y0 ? -0.15 : 0.15}]
    metal2 $x [expr {$y0 - $e}] [expr {$y + $e}]
    pad via2 $x $y 0.2 0.2
}

# gate or strip stacked up to Metal4, for a riser that ends on it
proc gatestack {name} {
    set x [geo $name xc]
    set y [gate $name 0.4]
    pad via2 $x $y 0.2 0.2
    pad m3 $x $y 0.4 0.4
    pad via3 $x $y 0.2 0.2
    return $y
}
proc stripstack {name i} {
    set x [sx $name $i]
    set y [tap $name $i 0.4]
    pad via2 $x $y 0.2 0.2
    pad m3 $x $y 0.4 0.4
    pad via3 $x $y 0.2 0.2
    return $y
}

# strip i to the guard ring beside it, or for a ringless device down to the
# row's rail, for a source on a supply
proc bridge {name i} {
    lassign [dict get $::dev $name] w l xl yb flip bare
    if {$bare} {
        lead $name $i
        set x [viax $name $i]
        rect m1 [expr {$x - 0.15}] $yb [expr {$x + 0.15}] [geo $name cy]
    } else {
        set edge [expr {$i ? [geo $name xr] : [geo $name xl]}]
        hw m1 [geo $name cy] [sx $name $i] $edge 0.16
    }
}

# Metal2 jumper between strip i of a and strip j of b
proc jumper {a i b j} {
    set xa [viax $a $i]
    set xb [viax $b $j]
    set ya [tap $a $i]
    set yb [tap $b $j]
    set y [expr {min($ya, $yb)}]
    rect m2 [expr {$xa - 0.13}] [expr {$y - 0.13}] [expr {$xb + 0.13}] [expr {$y + 0.13}]
    metal2 $xa [expr {$y - 0.13}] [expr {$ya + 0.17}]
    metal2 $xb [expr {$y - 0.13}] [expr {$yb + 0.17}]
}

# all terminals of a dummy shorted to its ring
proc dummy {name} { rect m1 [geo $name xl] [geo $name yb] [geo $name xr] [geo $name yt] }

# Metal3 track and Metal4 riser with its Via3 landings
proc track {y x1 x2} { hw m3 $y [expr {$x1 - 0.2}] [expr {$x2 + 0.2}] }
proc riser {x y1 y2 {landings {}}} {
    vw m4 $x [expr {$y1 - 0.2}] [expr {$y2 + 0.2}]
    foreach y $landings { pad via3 $x $y 0.2 0.2 }
}

# guard ring bottoms joined on Metal1, and stacked to the trunks at +-x
proc rail {y x} {
    hw m1 $y [expr {-$x}] $x 0.16
    stack [expr {-$x}] $y 1 4
    stack $x $y 1 4
}

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
# From the bottom: input lines, the input cross-quad in rows Q0 and Q1, the
# preamplifier output lines, latch NMOS row R2, latch PMOS row R3, output
# PMOS row R4, output NMOS row R5. The preamplifier and latch are mirrored
# about x = 0. The clock buffers sit at the top in the middle of R4 and R5,
# so CLK, CKN and CKI never come below R2 and stay clear of INP and INN.
#
# Half a femtofarad more on one side of a pair is enough to turn a 1 mV
# decision, so every pair must see the same neighbours, net by net. A pair
# that crosses the axis runs on two adjacent lines, and these lie between two
# lines that carry the same nets (DP and DN between copies of the R2 drain
# line and FOOT, RN and RP between copies of CKN and CKI, OUTP and OUTN
# between copies of the SET line, the latch gates between copies of the split
# line). Single nets run on the axis or get a dummy at the mirror position.

set vss  21.6
set vdda 20.7
set top  44.0

# heights of the Metal3 lines
array set line {
    inp        0.8   inn        1.4
    foot_low   13.2  under_dp   13.8  dp         14.5  dn         15.1
    under_r2   15.8  foot       16.4
    cki        19.2  ckn        19.8  rn         20.4  rp         21.0
    ckn_over   21.6  cki_over   22.2
    lt         28.2  pair       28.8  source     29.4  head       30.0
    under_r4   30.8
    set_under  34.8  outp       35.4  outn       36.0  set        36.6
    split      37.2  gate_rp    37.8  gate_rn    38.4  split_over 39.0
    pdb        39.6  pd         40.2  over_r5    43.2
}

# ------------------------------------------------------------------------------
# Input cross-quad
# ------------------------------------------------------------------------------
# XM1 holds the lower left and upper right units, XM2 the other diagonal,
# with a dummy at each end of both rows. Sources (TAIL) are the inner strips,
# drains the outer ones. The lower row's gates leave from its bottom bar on
# Metal2, the upper row's through Metal4 risers across the lower row, so each
# input has one short and one long gate lead.

foreach {name xl yb} {
    DQ1 -6.1 2.2   XM1a -2.9 2.2   XM2a 0.3 2.2   DQ2 3.5 2.2
    DQ3 -6.1 8.58  XM2b -2.9 8.58  XM1b 0.3 8.58  DQ4 3.5 8.58
} {
    mos $name nmos 4 1.2 $xl $yb 1
}
foreach name {DQ1 DQ2 DQ3 DQ4} { dummy $name }

# gates
gateline XM1a $line(inp)
gateline XM2a $line(inn)
metal2 [geo XM2a xc] [expr {$line(inp) - 0.15}] $line(inn)
track $line(inp) -1.6 1.6
track $line(inn) -1.6 1.6
gatestack XM2b
gatestack XM1b
riser -1.6 $line(inp) [geo XM2b gy] [list $line(inn)]
riser 1.6 $line(inp) [geo XM1b gy] [list $line(inp)]
pin INP m3 0 $line(inp)
pin INN m3 0 $line(inn)

# tail: inner strips of both rows, joined between the rows and led up to MT
set y0 [tap XM1a 1]
tap XM2a 0
foreach x {-0.81 0.81} {
    pad via1 $x [expr {[geo XM1b dbot] + 0.215}] 0.2 0.2
    pad m2 $x [expr {[geo XM1b dbot] + 0.215}] 0.26 0.34
    metal2 $x [expr {$y0 - 0.17}] [expr {[geo XM1b dbot] + 0.385}]
}
hw m2 7.98 -0.94 0.94

# up the axis, with a jog to MT's left strip
metal2 0 7.85 17.43
rect m2 -0.86 17.17 0.86 17.43
metal2 -0.73 17.17 17.79

# drains: lower row stacked to risers, upper row up on Metal2
stripstack XM1a 0
stripstack XM2a 1
stub XM2b 0 $line(dn)
stub XM1b 1 $line(dp)
metal2 [viax XM1b 1] $line(dp) [expr {$line(dn) + 0.15}]
foreach {x1 x2} {-7.29 -4.35 -2.86 -1.2 1.2 2.86 4.35 7.29} { track $line(under_dp) $x1 $x2 }
track $line(dp) -8.0 2.39
track $line(dn) -2.39 8.0

# ------------------------------------------------------------------------------
# Integration capacitors
# ------------------------------------------------------------------------------
# CI1 and CI2 lie mirrored beside the quad. The top plate is reached through
# TopMetal1 from a drop at the end of DP or DN, and the Metal5 plate runs out
# to the VSS trunk.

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

foreach side {-1 1} {
    cap [expr {$side < 0 ? -14.8 : 9.2}] [expr {$line(dp) - 2.8}] 4.4
    drop [expr {$side * 8.0}] $line(dp) [expr {$side * 12.0}]
    pad via3 [expr {$side * 8.0}] [expr {$side < 0 ? $line(dp) : $line(dn)}] 0.2 0.2
    rect m5 [expr {$side * 14.8}] [expr {$line(dp) - 0.3}] [expr {$side * ($vss + 0.3)}] [expr {$line(dp) + 0.3}]
    pad via4 [expr {$side * $vss}] $line(dp) 0.5 0.5
}

# DN's line is 0.6 um above DP's, so both drops sit at DP's height and both
# Metal4 pads are stretched up to DN's line
foreach side {-1 1} {
    rect m4 [expr {$side * 7.6}] $line(dp) [expr {$side * 8.4}] [expr {$line(dn) + 0.4}]
}

# ------------------------------------------------------------------------------
# Row R2: latch NMOS, preamplifier tail and PD footer
# ------------------------------------------------------------------------------
# The PD footer is split into MF and MFL at the row ends, and LVS merges the
# halves. MS1 and MS2 take their drains on the outer strips, away from MT.

foreach {name w l xl} {
    MS3 0.5 0.13 -7.325   M3 1 0.3 -5.195   MS1 0.5 0.13 -2.895
    MT  0.4 0.13 -0.765
    MS2 0.5 0.13  1.365   M4 1 0.3  3.495   MS4 0.5 0.13  5.795
    MFL 1   0.13 -9.455   MF  1   0.13  7.925
} {
    mos $name nmos $w $l $xl 17.0
}

# sources to VSS
foreach {name i} {MFL 0 MS3 1 M3 1 MS1 1 MS2 0 M4 0 MS4 0 MF 1} { bridge $name $i }

# drains to the lines below the row
stub MS3 0 $line(under_r2)
stub M3 0 $line(under_r2)
stub MS1 0 $line(under_r2)
stub MS2 1 $line(under_r2)
stub M4 1 $line(under_r2)
stub MS4 1 $line(under_r2)
foreach {x1 x2} {-7.29 -4.35 -2.86 -1.2 1.2 2.86 4.35 7.29} { track $line(under_r2) $x1 $x2 }

# tail strip on the quad's tail line, foot to MF and MFL. The foot strip
# climbs on Metal3, with a dummy over the tail strip.
tap MT 0
set y [tap MT 1]
pad m2 [viax MT 1] $y 0.48 0.3
pad via2 [viax MT 1] $y 0.2 0.2
foreach x {-0.73 0.73} { vw m3 $x $line(foot) [expr {$y + 0.15}] }
stub MF 0 $line(foot)
stub MFL 1 $line(foot)
track $line(foot) -8.435 8.435
track $line(foot_low) -8.435 8.435
foreach x {-8.435 8.435} {
    metal2 $x [expr {$line(foot_low) - 0.15}] $line(foot)
    pad via2 $x $line(foot_low) 0.2 0.2
}

# gates: CKN on the resets, CKI on the tail, cross-coupled pair to RN and RP
foreach name {MS3 MS1 MS2 MS4} { gateline $name $line(ckn) }
gateline MT $line(cki)
gateline M3 $line(rn)
gateline M4 $line(rp)
gatestack MF
gatestack MFL

# ------------------------------------------------------------------------------
# Row R3: latch PMOS and preamplifier reset loads (flipped)
# ------------------------------------------------------------------------------
# The PD header is split into MH and MHL like the footer.

foreach {name w l xl} {
    MR1 1 0.13 -7.87   M5 2 0.3 -5.64   MA1 4 0.5 -3.34
    MLT 4 0.13 -0.765
    MA2 4 0.5   1.44   M6 2 0.3  3.94   MR2 1 0.13 6.34
    MH  2 0.13  8.67   MHL 2 0.13 -10.2
} {
    mos $name pmos $w $l $xl 22.4 1
}

foreach {name i} {MHL 0 MR1 0 MR2 1 MH 1} { bridge $name $i }

# strips up to the lines above the row
stub M5 0 $line(pair)
stub M5 1 $line(source)
stub MA1 0 $line(source)
stub MA1 1 $line(lt)
stub MLT 0 $line(lt)
stub MLT 1 $line(head)

# HEAD dummy above LT's strip
metal2 [sx MLT 0] [expr {$line(lt) + 0.36}] [expr {$line(head) + 0.15}]
pad via2 [sx MLT 0] $line(head) 0.2 0.2
stub MA2 0 $line(lt)
stub MA2 1 $line(source)
stub M6 0 $line(source)
stub M6 1 $line(pair)
stub MH 0 $line(head)
stub MHL 1 $line(head)
track $line(lt) -1.95 1.95
track $line(pair) -7.5 -4.35
track $line(pair) 4.35 7.5
track $line(source) -4.45 -1.2
track $line(source) 1.2 4.45
track $line(head) -9.18 9.18

# reset drains and input gates take the preamplifier outputs from risers
stripstack MR1 1
stripstack MR2 0
gatestack MA1
gatestack MA2
gatestack MH
gatestack MHL

# gates down to the lines between R2 and R3; the pair's gates share a
# landing with the R2 gate of the same net
gateline MR1 $line(cki_over)
gateline MR2 $line(cki_over)
gateline MLT $line(ckn)
gateline M5 $line(rn)
gateline M6 $line(rp)
rect m2 [expr {[geo M5 xc] - 0.13}] [expr {$line(rn) - 0.15}] [expr {[geo M3 xc] + 0.13}] [expr {$line(rn) + 0.15}]
rect m2 [expr {[geo M4 xc] - 0.13}] [expr {$line(rp) - 0.15}] [expr {[geo M6 xc] + 0.13}] [expr {$line(rp) + 0.15}]
track $line(cki) -7.105 7.105
track $line(cki_over) -7.105 7.105
track $line(ckn) -6.56 6.56
track $line(ckn_over) -6.56 6.56
track $line(rn) [geo M5 xc] 4.35
track $line(rp) -4.35 [geo M6 xc]

rect nwell -10.66 21.94 10.66 28.04

# ------------------------------------------------------------------------------
# Rows R4 and R5: split detection, output latch and clock buffers
# ------------------------------------------------------------------------------
# Each column holds a PMOS over an NMOS with the same gate, joined by one
# Metal2 line through the channel between the rows. The P side (SETP, OUTP)
# is on the left and mirrors the N side. The clock and PD buffers take the
# four middle columns. R5 is flipped, so both rows' gates face the channel.

set columns {
    MLP3  0.5 0.13 MLN3  0.6 {}
    MLP2  0.5 0.13 MLN2  0.6 outn
    MLP1  0.5 0.13 MLN1  0.6 set
    MDP3  0.5 0.13 MDN3  0.3 split
    MDP2  1   0.13 MDN2  0.3 gate_rp
    MDP1  0.3 0.5  MDN1  1   gate_rn
    MPDP  0.5 0.13 MPDN  0.3 pd
    MCKP1 0.5 0.13 MCKN1 1   set
    MCKP2 0.5 0.13 MCKN2 1   pdb
    MCKIP 2   0.13 MCKIN 1   set
    MDP4  0.3 0.5  MDN4  1   gate_rp
    MDP5  1   0.13 MDN5  0.3 gate_rn
    MDP6  0.5 0.13 MDN6  0.3 split
    MLP4  0.5 0.13 MLN4  0.6 set
    MLP5  0.5 0.13 MLN5  0.6 outp
    MLP6  0.5 0.13 MLN6  0.6 pdb
}
set k 0
foreach {pname pw pl nname nw landing} $columns {
    incr k
    set x [expr {($k - 8.5) * 2.5}]
    mos $pname pmos $pw $pl [expr {$x - $pl / 2.0 - 0.7}] 31.6
    mos $nname nmos $nw 0.13 [expr {$x - 0.765}] 40.2 1
    set y1 [gate $pname]
    set y2 [gate $nname]
    metal2 $x [expr {$y1 - 0.17}] [expr {$y2 + 0.17}]
    foreach name $landing { pad via2 $x $line($name) 0.2 0.2 }
}

# MLP3 and MLN3 keep their gates at VDDA through MLP3's source lead
set x [viax MLP3 0]
rect m1 [expr {$x - 0.15}] [geo MLP3 cy] [expr {$x + 0.15}] [expr {[geo MLP3 gy] + 0.11}]
rect m1 [expr {$x - 0.15}] [expr {[geo MLP3 gy] - 0.11}] [geo MLP3 xc] [expr {[geo MLP3 gy] + 0.11}]

foreach {name i} {
    MLP3 0 MLP2 1 MLP1 0 MDP3 0 MDP2 1 MDP1 0 MPDP 0 MCKP1 0 MCKP2 1 MCKIP 1
    MDP4 1 MDP5 0 MDP6 1 MLP4 1 MLP5 0 MLP6 1
    MLN3 0 MDN3 0 MDN1 0 MPDN 0 MCKN2 1 MCKIN 1 MDN4 1 MDN6 1 MLN6 1
} {
    bridge $name $i
}

# series and parallel pairs joined on Metal2 between neighbours
foreach {a b} {MLP3 MLP2 MDP3 MDP2 MCKP1 MCKP2 MDP5 MDP6 MLP5 MLP6
               MLN3 MLN2 MLN2 MLN1 MDN3 MDN2 MCKN1 MCKN2 MDN5 MDN6 MLN4 MLN5 MLN5 MLN6} {
    jumper $a 1 $b 0
}

# PMOS drains down to the line under R4
foreach {name i} {MLP2 0 MLP1 1 MDP3 1 MDP1 1 MPDP 1 MCKP1 1 MCKIP 0 MDP4 0 MDP6 0 MLP4 0 MLP5 1} {
    stub $name $i $line(under_r4)
}
foreach {x1 x2} {-16.98 -13.02 -10.52 -10 -5.335 -5 -3.02 -2.9 -0.52 0 0.65 3.495
                 5 5.335 10 10.52 13.02 16.98} {
    track $line(under_r4) $x1 $x2
}

# NMOS drains up to the line above R5
foreach {name i} {MLN1 1 MDN2 1 MDN1 1 MPDN 1 MCKN1 0 MCKIN 0 MDN4 0 MDN5 0 MLN4 0} {
    stub $name $i $line(over_r5)
}
foreach {x1 x2} {-15 -13.495 -10 -8.02 -5.995 -5 -3.02 -2.9 -1.505 0 0.65 3.495
                 5 5.995 8.02 10 13.495 15} {
    track $line(over_r5) $x1 $x2
}

# gate lines between R4 and R5
track $line(outp) -15 16.25
track $line(outn) -16.25 15
foreach name {set_under set} {
    foreach {x1 x2} {-13.75 -10 -9.35 -2.55 -1.9 -1.25 0 3.75 4.4 9.35 10 13.75} { track $line($name) $x1 $x2 }
}
track $line(split) -11.25 -5
track $line(split) 5 11.25
track $line(split_over) -11.25 -5
track $line(split_over) 5 11.25
foreach name {split split_over} { track $line($name) -4.35 4.35 }
track $line(gate_rp) -8.75 6.25
track $line(gate_rn) -6.25 8.75
track $line(pdb) -18.75 18.75
track $line(pd) -9.435 9.435

rect nwell -19.975 31.14 19.975 35.24

# PDB shields between the split detectors and the PD and clock buffers
foreach x {-4.25 4.25} {
    metal2 $x [expr {$line(under_r4) - 0.15}] [expr {$line(over_r5) + 0.15}]
    foreach name {under_r4 pdb over_r5} { pad via2 $x $line($name) 0.2 0.2 }
    foreach name {under_r4 over_r5} { hw m3 $line($name) [expr {$x - 0.34}] [expr {$x + 0.34}] }
}

# ------------------------------------------------------------------------------
# Risers
# ------------------------------------------------------------------------------
# Each internal pair climbs on Metal4 risers mirrored about x = 0. RP and RN
# step out to x = 7.5 on the pair line to pass R4 away from the buffers. CKN
# climbs on the axis, CKI beside it, and CKI, PD and PDB have dummy risers.

foreach side {-1 1} {
    set lo [expr {$side < 0 ? $line(dp) : $line(dn)}]
    riser [expr {$side * 2.39}] [geo XM1a vy] [geo MA1 gy] [list $lo]
    riser [expr {$side * 6.85}] $lo [geo MR1 vy] [list $lo]
    riser [expr {$side * 1.2}] $line(under_dp) $line(source) [list $line(under_dp) $line(under_r2) $line(source)]
    riser [expr {$side * 15.0}] $line(under_r4) $top [list $line(under_r4) $line([expr {$side < 0 ? "outp" : "outn"}]) $line(over_r5)]
    riser [expr {$side * 10.0}] $line(under_r4) $line(over_r5) [list $line(under_r4) $line(set_under) $line(set) $line(over_r5)]
    riser [expr {$side * 5.0}] $line(under_r4) $line(over_r5) [list $line(under_r4) $line(split) $line(split_over) $line(over_r5)]
}
riser -4.35 $line(under_dp) $line(pair) [list $line(under_dp) $line(under_r2) $line(rp) $line(pair)]
riser 4.35 $line(under_dp) $line(pair) [list $line(under_dp) $line(under_r2) $line(rn) $line(pair)]
riser -7.5 $line(pair) $line(gate_rn) [list $line(pair) $line(gate_rp)]
riser 7.5 $line(pair) $line(gate_rn) [list $line(pair) $line(gate_rn)]
riser 0 $line(ckn) $line(over_r5) [list $line(ckn) $line(ckn_over) $line(under_r4) $line(set_under) $line(set) $line(over_r5)]
riser 0.65 $line(cki) $line(over_r5) [list $line(cki) $line(cki_over) $line(under_r4) $line(over_r5)]
riser -0.65 $line(cki) $line(source) [list $line(cki) $line(cki_over)]
riser -2.9 $line(under_r4) $line(over_r5) [list $line(under_r4) $line(set_under) $line(set) $line(split) $line(split_over) $line(pdb) $line(over_r5)]
foreach side {-1 1} {
    riser [expr {$side * 8.69}] [geo MF gy] $line(pdb) [list $line(set_under) $line(set) $line(pdb)]
    riser [expr {$side * 9.435}] [geo MH gy] $line(pd) [list $line(pd)]
}
riser -4.4 $line(pd) $top [list $line(pd)]
riser 4.4 $line(pd) $top [list $line(pd)]
riser 2.9 $line(under_r4) $line(over_r5) [list $line(split) $line(split_over) $line(pdb)]
riser -1.9 $line(set_under) $top [list $line(set_under) $line(set)]

pin OUTP m4 -15.0 43.8
pin OUTN m4 15.0 43.8
pin PD m4 -4.4 43.8
pin CLK m4 -1.9 43.8

# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------
# The VSS trunks lie at the outer edges and the VDDA trunks inside them. NMOS
# rails pass under the VDDA trunks on Metal1.

foreach side {-1 1} {
    vw m4 [expr {$side * $vss}] 0 $top 0.6
    vw m4 [expr {$side * $vdda}] 0 $top 0.6
}
foreach y {2.2 8.58 17.0 40.2} { rail $y $vss }
foreach y {22.4 31.6} { rail $y $vdda }
pin VSS m4 [expr {-$vss}] 22.0
pin VDDA m4 [expr {-$vdda}] 22.0

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select clear
gds write build/comparator.gds
quit -noprompt
