# ------------------------------------------------------------------
# threshold_string.tcl   rppd divider layout, VL at VREF/4
# ------------------------------------------------------------------

# ------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------

set segment_width   1.0
set segment_length  57.86
set pitch           2.0
set wire            0.4

# Segments left to right. U is an upper-leg segment (VREF to VL), L a
# VL-leg segment (VL to VSS), D a dummy. The two L segments share the
# centroid of the six U segments.
set order {D U U L U U L U U D}

# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {x y} {
    set half [expr {$::wire / 2.0}]
    rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc stub {x y1 y2} {
    set half [expr {$::wire / 2.0}]
    rect metal1 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc track {x1 x2 y} {
    set half [expr {$::wire / 2.0}]
    rect metal2 [expr {$x1 - $half}] [expr {$y - $half}] [expr {$x2 + $half}] [expr {$y + $half}]
}

proc pin {name index layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

proc centre {index} {
    return [expr {$index * $::pitch + $::segment_width / 2.0}]
}

# ------------------------------------------------------------------
# Segments
# ------------------------------------------------------------------

# a stale .mag would be loaded and painted over
file delete -force threshold_string.mag
load threshold_string -silent
snap internal

for {set index 0} {$index < [llength $order]} {incr index} {
    box [expr {$index * $pitch}]um 0um [expr {$index * $pitch}]um 0um
    magic::gencell sg13g2::rppd R$index w $segment_width l $segment_length \
        bar 0 vias 0 guard 0
}

set height  [expr {$segment_length + 0.86}]
set top     [expr {$height - 0.15}]
set bottom  0.15

# ------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------

set inner_track  [expr {$height + 1.2}]
set outer_track  [expr {$height + 2.2}]
set lower_track  -1.5

# bottom straps of the upper-leg pairs
foreach {left right} {1 2 4 5 7 8} {
    rect metal1 [expr {[centre $left] - 0.48}] -0.2 [expr {[centre $right] + 0.48}] 0.3
}

# top links of the upper leg on the inner track
foreach {left right} {2 4 5 7} {
    stub [centre $left]  $top $inner_track
    stub [centre $right] $top $inner_track
    track [centre $left] [centre $right] $inner_track
    via [centre $left]  $inner_track
    via [centre $right] $inner_track
}

# VL joins the last upper segment and the first VL-leg segment
stub [centre 3] $top $outer_track
stub [centre 8] $top $outer_track
track [centre 3] [centre 8] $outer_track
via [centre 3] $outer_track
via [centre 8] $outer_track

# VL leg in series through the lower track
stub [centre 3] $lower_track $bottom
stub [centre 6] $lower_track $bottom
track [centre 3] [centre 6] $lower_track
via [centre 3] $lower_track
via [centre 6] $lower_track

# VREF entry
stub [centre 1] $top [expr {$outer_track + 0.2}]

# ------------------------------------------------------------------
# Substrate ring and VSS
# ------------------------------------------------------------------

set ring_left    -2.0
set ring_right   [expr {([llength $order] - 1) * $pitch + $segment_width + 2.0}]
set ring_bottom  [expr {$lower_track - 1.8}]
set ring_top     [expr {$outer_track + 1.8}]

box [expr {($ring_left + $ring_right) / 2.0}]um [expr {($ring_bottom + $ring_top) / 2.0}]um \
    [expr {($ring_left + $ring_right) / 2.0}]um [expr {($ring_bottom + $ring_top) / 2.0}]um
sg13g2::guard_ring [expr {$ring_right - $ring_left}] [expr {$ring_top - $ring_bottom}] \
    [dict merge $sg13g2::ruleset {plus_diff_type psd plus_contact_type psc sub_type psub}]

stub [centre 6] $top $ring_top
foreach index [list 0 [expr {[llength $order] - 1}]] {
    stub [centre $index] $top $ring_top
    stub [centre $index] $ring_bottom $bottom
}

# ------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------

set half [expr {$wire / 2.0}]
pin VREF 1 metal1 [expr {[centre 1] - $half}] [expr {$outer_track - $half}] \
    [expr {[centre 1] + $half}] [expr {$outer_track + 0.2}]
pin VL 2 metal2 [expr {[centre 5] - $half}] [expr {$outer_track - $half}] \
    [expr {[centre 5] + $half}] [expr {$outer_track + $half}]
pin VSS 3 metal1 [expr {[centre 4] - 0.08}] [expr {$ring_top - 0.08}] \
    [expr {[centre 4] + 0.08}] [expr {$ring_top + 0.08}]

# ------------------------------------------------------------------
# Output
# ------------------------------------------------------------------

select top cell
writeall force
gds write threshold_string.gds
quit -noprompt
