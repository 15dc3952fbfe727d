# ------------------------------------------------------------------
# pwm_comparator.tcl   two-stage PWM comparator layout
# ------------------------------------------------------------------

# ------------------------------------------------------------------
# Sizes (um)
# ------------------------------------------------------------------

set pair_w          12.0
set pair_fingers    2
set pair_l          1.0
set load_w          0.5
set load_l          47.6
set load_segments   4
set tail_device     {M7 nmos 16 1}
set tail_x          1.0
set pair_shift      2.0

# name  kind  w  l
set devices {
    M14  pmos  2    0.45
    M15  nmos  0.5  0.45
    M16  nmos  1    0.5
    M11  nmos  4    0.5
    M9   pmos  3    1
    M8   pmos  3    1
    M10  nmos  4    0.5
    M12  nmos  3    0.7
    M13  nmos  3    0.7
    M6   nmos  4    1
    M5   nmos  4    0.5
}

# ------------------------------------------------------------------
# Connectivity
# ------------------------------------------------------------------

# name  left  gate  right  body
set wiring {
    M6   bias            bias        VSS             VSS
    M5   IB2             IB2         bias            VSS
    M12  cascode_mirror  ramp_drain  tail            VSS
    M13  cascode_out     vc_drain    tail            VSS
    M10  mirror          IB2         cascode_mirror  VSS
    M11  stage2          IB2         cascode_out     VSS
    M8   mirror          mirror      VDD             VDD
    M9   stage2          mirror      VDD             VDD
    M14  CMP             stage2      VDD             VDD
    M15  CMP             stage2      VSS             VSS
    M16  VDD             IB2         stage2          VSS
}

# bus tracks from the bottom up; the stage-1 outputs, reached from below,
# come first with VDD between them as a shield, and stage2 sits on top.
# bias runs the full width to M7, so it is kept low, away from stage2
# and mirror
set tracks {ramp_drain VDD vc_drain IPWM RAMP VC bias CMP VSS tail
            cascode_mirror IB2 cascode_out mirror stage2}
set ports  {VDD RAMP VC IPWM IB2 CMP VSS}

# ------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------

set wire   0.4
set pitch  1.2

# the stage-1 outputs are drawn at minimum width, because their
# capacitance sets most of the comparator delay
set stage1_nets  {ramp_drain vc_drain}
set stage1_w     0.2

proc wire_w {net} {
    return [expr {$net in $::stage1_nets ? $::stage1_w : $::wire}]
}

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc square {layers x y} {
    set half [expr {$::wire / 2.0}]
    foreach layer $layers {
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc vline {layer x y1 y2 {width 0.4} {draw rect}} {
    set half [expr {$width / 2.0}]
    $draw $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc hline {layer x1 x2 y {width 0.4} {draw rect}} {
    set half [expr {$width / 2.0}]
    $draw $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc track_y {net} {
    return [expr {0.6 + [lsearch $::tracks $net] * $::pitch}]
}

# metal2 from y down or up to the net's track
proc drop2 {net x y {width 0.2}} {
    set target [track_y $net]
    vline metal2 $x $y $target $width
    square via2 $x $target
    lappend ::taps($net) $x
}

# metal4 from a metal2 point to the net's track
proc drop4 {net x y} {
    set target [track_y $net]
    square {via2 via3} $x $y
    vline metal4 $x $y $target [wire_w $net]
    square via3 $x $target
    lappend ::taps($net) $x
}

# place a generated device with its bounding box at x y and record
# its terminal labels in top-cell coordinates
proc place {name generator x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$generator $name {*}$args
    select cell $name
    move to ${x}um ${y}um
    select cell $name
    set bounds [box values]
    set child [instance list celldef $name]
    load $child
    select top cell
    set local [box values]
    set dx [expr {[lindex $bounds 0] - [lindex $local 0]}]
    set dy [expr {[lindex $bounds 1] - [lindex $local 1]}]
    foreach label {D S G B D0 S1} {
        if {![catch {findlabel $label}]} {
            set at [box values]
            set ::pin($name,$label) [list [expr {[lindex $at 0] + $dx}] [expr {[lindex $at 1] + $dy}]]
        }
    }
    load pwm_comparator
    set ::frame($name) $bounds
    return $bounds
}

proc shift {name dy} {
    select cell $name
    move n ${dy}um
    foreach key [array names ::pin $name,*] {
        lset ::pin($key) 1 [expr {[lindex $::pin($key) 1] + $dy}]
    }
}

proc px {name label} { return [lindex $::pin($name,$label) 0] }
proc py {name label} { return [lindex $::pin($name,$label) 1] }
proc left_x {name}  { return [expr {min([px $name D], [px $name S])}] }
proc right_x {name} { return [expr {max([px $name D], [px $name S])}] }

# a stale .mag would be loaded and painted over
file delete -force pwm_comparator.mag
load pwm_comparator -silent
snap internal

# ------------------------------------------------------------------
# Bias, stage 2 and output row above the bus
# ------------------------------------------------------------------

set row_bottom [expr {[track_y [lindex $tracks end]] + 1.2}]
set x 0.0
foreach {name kind width length} $devices {
    set bounds [place $name sg13_hv_$kind $x $row_bottom w $width l $length nf 1 guard 1]
    set x [expr {[lindex $bounds 2] + 1.5}]
    set device_w($name) $width
    set surround($name) [expr {$kind eq "pmos" ? 0.77 : 0.46}]
}

# ------------------------------------------------------------------
# Input pair, ABBA over BAAB with a dummy at each row end
# ------------------------------------------------------------------

# each unit has two fingers: outer strips are the source, the middle
# strip the drain
set finger_w    [expr {$pair_w / $pair_fingers}]
set strip_step  [expr {$pair_l + 0.38}]
set unit_pitch  [expr {2 * $pair_l + 2.2}]
set row_pitch   [expr {$finger_w + 2.4}]
set rows        {{D A B B A D} {D B A A B D}}
set column_nets {IPWM RAMP VC VDD}

# the pair sits under the stage-2 pair, shifted right towards the drain
# ends of the loads, so the stage-1 outputs stay short
set array_x0    [expr {([px M12 G] + [px M13 G]) / 2.0 - 2.5 * $unit_pitch - $pair_l - 1.0 + $pair_shift}]
set column_x0   [expr {$array_x0 - 3.0 - [llength $column_nets] * $pitch}]
set row_top     [expr {-4.0 - $row_pitch}]
set strip_half  [expr {($finger_w - 0.14) / 2.0}]
set line_w      0.3

for {set row 0} {$row < 2} {incr row} {
    set y [expr {$row_top - $row * $row_pitch}]
    set units [lindex $rows $row]
    for {set index 0} {$index < [llength $units]} {incr index} {
        set kind [lindex $units $index]
        set name P$row$index
        set x [expr {$array_x0 + $index * $unit_pitch}]
        if {$kind eq "B"} {set contacts {topc 0 botc 1}} else {set contacts {topc 1 botc 0}}
        place $name sg13_hv_pmos $x $y w $finger_w l $pair_l nf $pair_fingers guard 0 \
            viasrc 0 viadrn 0 viagate 0 conn_gates 1 {*}$contacts
        set kinds($name) $kind
    }

    # align the strips of top- and bottom-contacted units
    set centre [py P${row}0 S1]
    for {set index 1} {$index < [llength $units]} {incr index} {
        set offset [expr {$centre - [py P$row$index S1]}]
        if {abs($offset) > 0.001} { shift P$row$index $offset }
    }
}

proc row_y {row} { return [py P${row}0 S1] }
proc middle {name} { return [px $name S1] }

set ring_left   [expr {[middle P00] - $strip_step - 1.8}]
set ring_right  [expr {[middle P05] + $strip_step + 1.8}]
set array_mid   [expr {([middle P02] + [middle P03]) / 2.0}]
set bank_pitch  2.0
set ramp_riser  [expr {$array_mid - $bank_pitch / 2.0}]
set vc_riser    [expr {$array_mid + $bank_pitch / 2.0}]

for {set row 0} {$row < 2} {incr row} {
    set units [lindex $rows $row]
    set last [expr {[llength $units] - 1}]
    set centre [row_y $row]
    set line(IPWM,$row)       $centre
    set line(ramp_drain,$row) [expr {$centre + 0.35 * $finger_w}]
    set line(vc_drain,$row)   [expr {$centre - 0.35 * $finger_w}]

    # strips to the lines across the row
    set active [lsearch -all $units {[AB]}]
    foreach index $active {
        set name P$row$index
        set x [middle $name]
        square {metal1 via1} [expr {$x - $strip_step}] $centre
        square {metal1 via1} [expr {$x + $strip_step}] $centre
        set net [expr {$kinds($name) eq "A" ? "ramp_drain" : "vc_drain"}]
        square {metal1 via1} $x $line($net,$row)
    }
    set last_source [expr {[middle P$row[lindex $active end]] + $strip_step}]
    hline metal2 [expr {$column_x0 - 0.2}] [expr {$last_source + 0.2}] $line(IPWM,$row) $line_w
    foreach kind {A B} net {ramp_drain vc_drain} {
        set members [lsearch -all $units $kind]
        hline metal2 [expr {[middle P$row[lindex $members 0]] - 0.2}] \
            [expr {[middle P$row[lindex $members end]] + 0.2}] $line($net,$row) [wire_w $net]
    }

    # gate lines, RAMP on top and VC below
    foreach kind {A B} net {RAMP VC} sign {1 -1} {
        set members [lsearch -all $units $kind]
        set first P$row[lindex $members 0]
        set final P$row[lindex $members end]
        set gate_y [expr {$centre + $sign * ($finger_w / 2.0 + 0.22)}]
        rect metal1 [expr {[middle $first] - $strip_step}] [expr {$gate_y - $sign * 0.08}] \
            [expr {[middle $final] + $strip_step}] [expr {$gate_y + $sign * 0.32}]
        set via_y [expr {$gate_y + $sign * 0.12}]
        square via1 [middle $first] $via_y
        hline metal2 [expr {$column_x0 - 0.2}] [middle $first] $via_y
        set line($net,$row) $via_y
    }

    # dummies: gate and every strip to the well ring
    foreach index [list 0 $last] {
        set x [middle P$row$index]
        set gate_y [expr {$centre + $finger_w / 2.0 + 0.22}]
        rect metal1 [expr {$x - $strip_step - 0.13}] [expr {$centre + $strip_half - 0.2}] \
            [expr {$x + $strip_step + 0.13}] [expr {$gate_y + 0.08}]
    }
    hline metal1 $ring_left [expr {[middle P${row}0] - $strip_step}] $centre
    hline metal1 [expr {[middle P${row}$last] + $strip_step}] $ring_right $centre
}

# well ring around the pair
set ring_high   [expr {[row_y 0] + $finger_w / 2.0 + 1.6}]
set ring_low    [expr {[row_y 1] - $finger_w / 2.0 - 1.6}]
box [expr {($ring_left + $ring_right) / 2.0}]um [expr {($ring_low + $ring_high) / 2.0}]um \
    [expr {($ring_left + $ring_right) / 2.0}]um [expr {($ring_low + $ring_high) / 2.0}]um
sg13g2::guard_ring [expr {$ring_right - $ring_left}] [expr {$ring_high - $ring_low}] \
    [dict merge $sg13g2::ruleset {plus_diff_type hvnsd plus_contact_type hvnsc
        sub_type nwell guard_sub_type nwell guard_sub_surround 0.62 sub_surround 0.62
        diff_width 0.5}]

# ring to the VDD column
square {metal1 via1} $ring_left $ring_high
hline metal2 [expr {$column_x0 - 0.2}] $ring_left $ring_high
set line(VDD,0) $ring_high

# inputs, tail and well up to the bus on metal4
for {set index 0} {$index < [llength $column_nets]} {incr index} {
    set net [lindex $column_nets $index]
    set x [expr {$column_x0 + $index * $pitch}]
    set low 0.0
    foreach key [array names line $net,*] {
        square {via2 via3} $x $line($key)
        set low [expr {min($low, $line($key))}]
    }
    vline metal4 $x $low [track_y $net]
    square via3 $x [track_y $net]
    lappend taps($net) $x
}

# stage-1 outputs rise through the middle of the pair from the loads
# below. ramp_drain has the lowest track, so it rises on metal3 and
# vc_drain on metal4, which keeps them apart
foreach row {0 1} {
    square via2 $ramp_riser $line(ramp_drain,$row)
    square {via2 via3} $vc_riser $line(vc_drain,$row)
}
lappend taps(ramp_drain) $ramp_riser
lappend taps(vc_drain) $vc_riser

# ------------------------------------------------------------------
# Stage-2 tail beside the pair
# ------------------------------------------------------------------

# M7 is three times the height of the row, so it is placed left of
# the pair under the bus and reaches its tracks on metal4 from below
lassign $tail_device name kind width length
place $name sg13_hv_$kind $tail_x $ring_low w $width l $length nf 1 guard 1
set device_w($name) $width
set contact_half [expr {($width - 0.14) / 2.0}]
set tail_via_y   [expr {[track_y VDD] - 0.8}]
shift $name [expr {$tail_via_y - 1.0 - $contact_half - 0.045 - [py $name D]}]
select cell $name
set bounds [box values]
select clear

set strip_high [expr {[py $name D] + $contact_half - 0.1}]
set strip_end  [expr {[py $name D] + $contact_half + 0.045}]
set x_left     [left_x $name]
set x_right    [right_x $name]
rect metal2 [expr {$x_left - 0.16}] $strip_high [expr {$x_left + 0.1}] $strip_end
rect metal2 [expr {$x_right - 0.1}] $strip_high [expr {$x_right + 0.16}] $strip_end
foreach net {tail VSS} x [list [expr {$x_left - 0.06}] [expr {$x_right + 0.06}]] {
    vline metal2 $x $strip_end $tail_via_y 0.2
    drop4 $net $x $tail_via_y
}

set gate_top [expr {[py $name D] + $width / 2.0 + 0.22}]
set gate_low [expr {[py $name D] - $width / 2.0 - 0.22}]
set hook     [expr {[lindex $bounds 1] - 0.8}]
vline metal2 [px $name G] $gate_top [expr {$gate_top + 0.6}] 0.2
vline metal2 [px $name G] $hook $gate_low 0.2
drop4 bias [px $name G] $hook

# body ring to the source strip
rect metal1 [expr {$x_right - 0.1}] [expr {[py $name D] - 0.2}] \
    [expr {[lindex $bounds 2] - 0.2}] [expr {[py $name D] + 0.2}]

# ------------------------------------------------------------------
# Stage-1 loads, interdigitated series segments
# ------------------------------------------------------------------

# The bank is drawn in its own frame with upright segments and then
# turned a quarter clockwise under the pair, so segment 0 lies on top
# and the drain ends face right, towards the pair middle.
set bank_x0      0.0
set bank_bottom  0.0
set bank_height  [expr {$load_l + 0.86}]
set bank_top     [expr {$bank_bottom + $bank_height}]
set bank_ox      2.45
set bank_oy      [expr {$ring_low - 2.0}]
set pad_half     [expr {$load_w / 2.0 - 0.02}]

proc bank_point {x y} {
    return [list [expr {$::bank_ox + $y - $::bank_bottom}] [expr {$::bank_oy - $x + $::bank_x0}]]
}

proc bank_rect {layer x1 y1 x2 y2} {
    rect $layer {*}[bank_point $x1 $y1] {*}[bank_point $x2 $y2]
}

proc bank_vline {layer x y1 y2 {width 0.4}} {
    vline $layer $x $y1 $y2 $width bank_rect
}

proc bank_hline {layer x1 x2 y {width 0.4}} {
    hline $layer $x1 $x2 $y $width bank_rect
}

proc bank_square {layers x y} {
    square $layers {*}[bank_point $x $y]
}

set order D
for {set group 0} {$group < $load_segments / 2} {incr group} {
    lappend order A B B A
}
lappend order D

for {set index 0} {$index < [llength $order]} {incr index} {
    set x [expr {$bank_x0 + $index * $bank_pitch}]
    box ${x}um ${bank_bottom}um ${x}um ${bank_bottom}um
    magic::gencell sg13g2::rppd R$index w $load_w l $load_l bar 0 vias 0 guard 0
    select cell R$index
    lassign [box values] left bottom right top
    lassign [bank_point $right $bottom] to_x to_y
    rotate 90
    select cell R$index
    move to ${to_x}um ${to_y}um
}
select clear

proc segment_x {index} {
    return [expr {$::bank_x0 + $index * $::bank_pitch + $::load_w / 2.0}]
}
set pad_top     [expr {$bank_top - 0.15}]
set pad_bottom  [expr {$bank_bottom + 0.15}]

proc strap {left right y} {
    bank_rect metal1 [expr {[segment_x $left] - $::pad_half}] [expr {$y - 0.25}] \
        [expr {[segment_x $right] + $::pad_half}] [expr {$y + 0.25}]
}

# series links, alternately at the bottom and the top
set levels(top) 0
set levels(bottom) 0
foreach kind {A B} {
    set members [lsearch -all $order $kind]
    for {set k 0} {$k < [llength $members] - 1} {incr k} {
        set left  [lindex $members $k]
        set right [lindex $members [expr {$k + 1}]]
        set side [expr {$k % 2 == 0 ? "bottom" : "top"}]
        set pad [expr {$side eq "top" ? $pad_top : $pad_bottom}]
        if {$right - $left == 1} {
            strap $left $right $pad
        } else {
            set sign [expr {$side eq "top" ? 1 : -1}]
            set y [expr {$pad + $sign * (1.2 + $levels($side) * $pitch)}]
            incr levels($side)
            bank_vline metal1 [segment_x $left] $pad $y
            bank_vline metal1 [segment_x $right] $pad $y
            bank_square via1 [segment_x $left] $y
            bank_square via1 [segment_x $right] $y
            bank_hline metal2 [segment_x $left] [segment_x $right] $y
        }
    }
}

# drain ends left along their own segment, then up through the pair
foreach kind {A B} net {ramp_drain vc_drain} layers {{via1 via2} {via1 via2 via3}} \
        riser {metal3 metal4} riser_x [list $ramp_riser $vc_riser] {
    set x [segment_x [lsearch $order $kind]]
    bank_square $layers $x $pad_top
    lassign [bank_point $x $pad_top] exit_x exit_y_top
    set half [expr {[wire_w $net] / 2.0}]
    hline $riser [expr {$riser_x - $half}] $exit_x $exit_y_top [wire_w $net]
    vline $riser $riser_x $exit_y_top [track_y $net] [wire_w $net]
}
square via3 $vc_riser [track_y vc_drain]

# VSS ends and dummies to the substrate ring
set last [expr {[llength $order] - 1}]
strap [expr {$last - 2}] $last $pad_top
set side_left  [expr {[segment_x 0] - 0.75}]
set side_right [expr {[segment_x $last] + 0.75}]
foreach index [list 0 $last] side [list $side_left $side_right] {
    bank_rect metal1 [segment_x $index] [expr {$pad_top - 0.25}] $side [expr {$pad_top + 0.25}]
    bank_rect metal1 [segment_x $index] [expr {$pad_bottom - 0.25}] $side [expr {$pad_bottom + 0.25}]
    bank_vline metal1 $side [expr {$pad_bottom - 0.25}] [expr {$pad_top + 0.25}]
}
lassign [bank_point $side_left $pad_bottom] bank_left side_top
lassign [bank_point $side_right [expr {($pad_bottom + $pad_top) / 2.0}]] bank_middle side_bottom

# ------------------------------------------------------------------
# Bias, stage 2 and output wiring to the bus
# ------------------------------------------------------------------

foreach {name left gate right body} $wiring {
    set bounds $frame($name)

    # drops step outward to clear the lower gate contact, whose pad
    # is lengthened to the metal2 minimum area
    set contact_half [expr {($device_w($name) - 0.14) / 2.0}]
    set strip_low [expr {[py $name D] - $contact_half + 0.1}]
    set strip_end [expr {[py $name D] - $contact_half - 0.045}]
    set x_left [left_x $name]
    set x_right [right_x $name]
    rect metal2 [expr {$x_left - 0.16}] $strip_end [expr {$x_left + 0.1}] $strip_low
    rect metal2 [expr {$x_right - 0.1}] $strip_end [expr {$x_right + 0.16}] $strip_low
    drop2 $left  [expr {$x_left - 0.06}]  $strip_end
    drop2 $right [expr {$x_right + 0.06}] $strip_end
    set gate_low [expr {[py $name D] - $device_w($name) / 2.0 - 0.22}]
    vline metal2 [px $name G] [expr {$gate_low - 0.6}] $gate_low 0.2

    set hook [expr {[lindex $bounds 3] + 0.8}]
    set gate_top [expr {[py $name D] + $device_w($name) / 2.0 + 0.22}]
    vline metal2 [px $name G] $gate_top $hook 0.2
    drop4 $gate [px $name G] $hook

    # body tap just outside the ring corner
    set ring_x [expr {[lindex $bounds 0] + $surround($name) - 0.2}]
    square {metal1 via1} $ring_x [py $name B]
    drop2 $body $ring_x [py $name B] 0.4
}

# ------------------------------------------------------------------
# Bus
# ------------------------------------------------------------------

foreach net $tracks {
    if {![info exists taps($net)]} continue
    set xs [lsort -real $taps($net)]
    hline metal3 [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] [track_y $net] \
        [wire_w $net]
}

# ------------------------------------------------------------------
# Substrate ring and VSS
# ------------------------------------------------------------------

select top cell
set extent [box values]
set outer_left   [expr {[lindex $extent 0] - 1.5}]
set outer_bottom [expr {[lindex $extent 1] - 1.5}]
set outer_right  [expr {[lindex $extent 2] + 1.5}]
set outer_top    [expr {[lindex $extent 3] + 1.5}]
box [expr {($outer_left + $outer_right) / 2.0}]um [expr {($outer_bottom + $outer_top) / 2.0}]um \
    [expr {($outer_left + $outer_right) / 2.0}]um [expr {($outer_bottom + $outer_top) / 2.0}]um
sg13g2::guard_ring [expr {$outer_right - $outer_left}] [expr {$outer_top - $outer_bottom}] \
    [dict merge $sg13g2::ruleset {plus_diff_type psd plus_contact_type psc sub_type psub}]

# the ring generator fills its inside with pwell, over the pair well
box ${outer_left}um ${outer_bottom}um ${outer_right}um ${outer_top}um
erase pwell
rect nwell [expr {$ring_left - 0.87}] [expr {$ring_low - 0.87}] \
    [expr {$ring_right + 0.87}] [expr {$ring_high + 0.87}]

# bank dummies out to the ring
hline metal1 $outer_left [expr {$bank_left + 0.2}] $side_top
vline metal1 $bank_middle $outer_bottom $side_bottom

# VSS track out to the ring
set vss_y [track_y VSS]
hline metal3 $outer_left [lindex [lsort -real $taps(VSS)] 0] $vss_y
square {metal1 via1 via2} $outer_left $vss_y

# ------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------

set index 1
foreach net $ports {
    set x [lindex [lsort -real $taps($net)] 0]
    set y [track_y $net]
    box [expr {$x - 0.2}]um [expr {$y - 0.2}]um [expr {$x + 0.2}]um [expr {$y + 0.2}]um
    label $net c metal3
    port make $index
    incr index
}

# ------------------------------------------------------------------
# Output
# ------------------------------------------------------------------

select top cell
writeall force
gds write pwm_comparator.gds
quit -noprompt
