# ==============================================================================
# s1_array.tcl   First-stage capacitor array, one DAC half
# ==============================================================================

crashbackups stop
drc off
load s1_array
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

proc pin {net layer x y} {
    box [q $x] [q $y] [q $x] [q $y]
    label $net FreeSans 0.1 0 0 0 c $layer
}

# ------------------------------------------------------------------------------
# Unit cell and placement
# ------------------------------------------------------------------------------
# The unit is the feedback capacitor's: a 5 x 5 um MIM on a 6.2 um Metal5
# plate with a 1.64 um TopMetal1 island over its centre. Units sit on a
# 7.84 um pitch. The core is 8 columns by 4 rows, c = 0 to 7 and r = 0 to 3,
# centred on the origin. The ring has its own column on each side (c = -1
# and 8) and its own row below (r = -1). Its top row sits half a pitch
# across, over the gaps between core columns, so that the TopMetal1 strips
# can leave between its units.

set pitch 7.84

proc cx {c} { expr {($c - 3.5) * $::pitch} }
proc cy {r} { expr {($r - 1.5) * $::pitch} }

proc unit {x y} {
    rect m5 [expr {$x - 3.1}] [expr {$y - 3.1}] [expr {$x + 3.1}] [expr {$y + 3.1}]
    rect mimcap [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}]
    pad mimcc $x $y 1.14 1.14
    pad m6 $x $y 1.64 1.64
}

# dummy: top plate to its own plate through a tab into the gap on side dx dy.
# The TopMetal1 tab stops at the gap's edge, 0.6 um from the neighbour's MIM
# (MIM.e), and the Metal5 tab reaches 0.08 um into the neighbour's plate,
# which joins the two plates.
proc tie {x y dx dy} {
    foreach {layer reach} {m6 3.92 m5 4.0} {
        rect $layer [expr {$x - 0.82 + min(0, $dx) * $reach}] [expr {$y - 0.82 + min(0, $dy) * $reach}] \
            [expr {$x + 0.82 + max(0, $dx) * $reach}] [expr {$y + 0.82 + max(0, $dy) * $reach}]
    }
    pad via5 [expr {$x + $dx * 3.92}] [expr {$y + $dy * 3.92}] 1.0 1.0
}

# core map, top row first: groups 4 to 0 and D for the dummy unit
set map {
    {4 4 4 3 3 4 4 4}
    {4 3 2 1 D 2 3 4}
    {4 3 2 0 1 2 3 4}
    {4 4 4 3 3 4 4 4}
}

proc group {c r} { lindex $::map [expr {3 - $r}] $c }

# core
for {set c 0} {$c < 8} {incr c} {
    for {set r 0} {$r < 4} {incr r} { unit [cx $c] [cy $r] }
}

# ------------------------------------------------------------------------------
# Dummy ring to VSS
# ------------------------------------------------------------------------------
# Along the sides and the bottom every unit ties into the gap towards the
# lower left corner, which ties outward. The top row ties outward and is
# joined on Metal5 across its gaps and to the top unit of each side.

# sides and bottom
set ring {}
for {set r 3} {$r >= 0} {incr r -1} { lappend ring [list -1 $r] }
for {set c -1} {$c <= 8} {incr c} { lappend ring [list $c -1] }
for {set r 0} {$r <= 3} {incr r} { lappend ring [list 8 $r] }

set corner [lsearch $ring {-1 -1}]
for {set i 0} {$i < [llength $ring]} {incr i} {
    lassign [lindex $ring $i] c r
    unit [cx $c] [cy $r]
    if {$i == $corner} {
        tie [cx $c] [cy $r] 0 -1
        continue
    }
    lassign [lindex $ring [expr {$i < $corner ? $i + 1 : $i - 1}]] nc nr
    tie [cx $c] [cy $r] [expr {$nc - $c}] [expr {$nr - $r}]
}

# top row
set top [cy 4]
for {set k -4} {$k <= 4} {incr k} {
    set x [expr {$k * $pitch}]
    unit $x $top
    tie $x $top 0 1
    if {$k < 4} { rect m5 [expr {$x + 3.1}] [expr {$top - 0.82}] [expr {$x + $pitch - 3.1}] [expr {$top + 0.82}] }
}
foreach side {-1 1} {
    set x [expr {$side * ([cx 8] - 1.96)}]
    vw m5 $x [expr {[cy 3] + 3.1}] [expr {$top - 3.1}] 1.64
}

# VSS down to the lower edge
set edge -28.8
rect m5 [expr {[cx 8] - 0.82}] $edge [expr {[cx 8] + 0.82}] [expr {[cy -1] - 3.1}]
pin VSS m5 [cx 8] [expr {$edge + 0.2}]

# ------------------------------------------------------------------------------
# Top plate on TopMetal1
# ------------------------------------------------------------------------------
# A strip runs up each core column over the unit centres from the middle of
# the gap below the column, between two units of the ring's top row, to the
# line above the ring, which carries TOP. A line in the gap above the core
# would run along the plates of its top row, most of them group 4's, and add
# to that group's weight alone. Every TopMetal1 edge outside a MIM keeps
# 0.6 um from it (MIM.e), so a strip between two plates fills their gap
# exactly.

# TOP line one TopMetal1 space above the top row's ties
set bus [expr {$top + 4.74 + 1.64 + 0.82}]

# strips and TOP line
for {set c 0} {$c < 8} {incr c} { vw m6 [cx $c] [expr {[cy 0] - $pitch / 2.0}] [expr {$bus + 0.82}] 1.64 }
hw m6 $bus [expr {[cx 0] - 0.82}] [expr {[cx 7] + 0.82}] 1.64
pin TOP m6 0 [expr {$bus + 0.6}]

# ------------------------------------------------------------------------------
# Bottom plates to the lower edge
# ------------------------------------------------------------------------------
# Each active unit has its own Metal4 line from a via near the bottom of its
# plate straight down to its group's Metal3 line under the ring. The track of
# row r mirrors that of row 3 - r, so each unit and its partner across the
# centre have lines of one combined length and one position under the
# column. Every track lies under a plate, clear of the TopMetal1 strip.

set track {-2.1 -2.7 2.7 2.1}

# group, port, height of its Metal3 line, place of its port in pitches
set groups {
    4  BOT4  -24.2  -3
    3  BOT3  -25.0  -2
    2  BOT2  -25.8  -1
    1  BOT1  -26.6   0
    0  BOT0  -27.4   1
    D  BOTD  -28.2   2
}

foreach {g port y exit} $groups {
    set xs [list [expr {$exit * $pitch}]]
    for {set c 0} {$c < 8} {incr c} {
        for {set r 0} {$r < 4} {incr r} {
            if {[group $c $r] ne $g} { continue }
            set x [expr {[cx $c] + [lindex $track $r]}]
            set y0 [expr {[cy $r] - 2.2}]
            pad via4 $x $y0 0.3 0.3
            vw m4 $x $y $y0
            pad via3 $x $y 0.3 0.3
            lappend xs $x
        }
    }
    hw m3 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    set x [lindex $xs 0]
    pad via3 $x $y 0.3 0.3
    vw m4 $x $edge $y
    pin $port m4 $x [expr {$edge + 0.2}]
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

gds write build/s1_array.gds
quit -noprompt
