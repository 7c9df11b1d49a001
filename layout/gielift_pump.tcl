# Gielift pump core: five charge-transfer-switch stages and the output diode, in Magic batch mode

box 0 0 0 0
drc off
units microns
load gielift_pump -silent

# Helpers for drawing

proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square m1 $x $y 0.16
    square m2 $x $y 0.16
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square m2 $x $y 0.185
    square m3 $x $y 0.25
    square via2 $x $y 0.14
}

proc label_net {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
}

# A straight tap strip (x1 y1 x2 y2 bound the diffusion, 0.41 um across) with local
# interconnect along it. Contacts, and first metal where metal is 1, stop inset um
# short of each end, so that strips can cross without merging their contact rows.
proc tap {kind x1 y1 x2 y2 metal {inset 0.12}} {
    rect mv${kind}sd $x1 $y1 $x2 $y2
    if {($x2 - $x1) > ($y2 - $y1)} {
        set along {1 0}
    } else {
        set along {0 1}
    }
    lassign $along ax ay
    set across_x [expr {0.12 * (1 - $ax)}]
    set across_y [expr {0.12 * (1 - $ay)}]
    rect li [expr {$x1 + $across_x}] [expr {$y1 + $across_y}] [expr {$x2 - $across_x}] [expr {$y2 - $across_y}]
    set cx1 [expr {$x1 + $across_x + $inset * $ax}]
    set cy1 [expr {$y1 + $across_y + $inset * $ay}]
    set cx2 [expr {$x2 - $across_x - $inset * $ax}]
    set cy2 [expr {$y2 - $across_y - $inset * $ay}]
    if {$metal} {
        rect m1 [expr {$cx1 - 0.03 - 0.03 * $ax}] [expr {$cy1 - 0.03 - 0.03 * $ay}] \
            [expr {$cx2 + 0.03 + 0.03 * $ax}] [expr {$cy2 + 0.03 + 0.03 * $ay}]
        rect mcon $cx1 $cy1 $cx2 $cy2
    }
    rect mv${kind}sc $cx1 $cy1 $cx2 $cy2
}

# Floorplan
#
# The five capacitors sit in a row on top, their bottom plates fed from the PH1 and
# PH2 buses above them. Below each capacitor runs a channel and then a row of
# devices: the stage's p-channel devices on the left, and on the right the pull-down
# of the next stage, so that the nets crossing a stage boundary (n_k and gate_k+1)
# stay short. Every row sits in its own VSS tap ring.

# measures of the generated 3 x 2 array: outline, column pitch, and the offset of
# each column's top-plate strap from the column's centre
set cap_width 94.08
set cap_half_height 30.3
set unit_pitch 31.76
set strap_offset -0.73

set cap_pitch 98.0
set cap_x0 5.0
set cap_y 54.5

set rail_y 1.0
set ring_y 3.0
set top_tap_y 16.6

# channel tracks: m3 for gates and ports, m3 and m4 stitched together for the pump nodes
set level(L4) 17.8
set level(L3) 18.8
set level(L2) 19.8
set level(T1) 21.0
set level(T0) 23.0

set ph1_bus {86.3 92.3}
set ph2_bus {92.9 98.9}

proc cap_left {k} {
    global cap_x0 cap_pitch
    return [expr {$cap_x0 + ($k - 1) * $cap_pitch}]
}

set right_edge [expr {[cap_left 6] - 1.26}]

# Devices
#
# A device is placed by the lower-left corner of its guard ring's centre line. Its
# contacts sit l + 0.29 apart, drains on even contacts, and its gates are reached
# through their top contacts.

proc device {name kind w l nf x y args} {
    global dev
    set params [sky130::sky130_fd_pr__${kind}_g5v0d10v5_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nf $nf
    foreach {key value} $args {
        dict set params $key $value
    }
    box position [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__${kind}_g5v0d10v5 $name {*}$params
    lassign [cellname property [instance list celldef $name] FIXED_BBOX] x1 y1 x2 y2
    set dev($name) [dict create kind $kind w $w l $l nf $nf hx $x2 hy $y2 \
        cx [expr {$x + $x2}] cy [expr {$y + $y2}]]
    return [expr {$x + 2 * $x2}]
}

proc contact_x {name index} {
    global dev
    dict with dev($name) {
        return [expr {$cx + ($index - $nf / 2.0) * ($l + 0.29)}]
    }
}

proc level_y {target} {
    global level ring_y
    if {$target eq "well"} {
        return $ring_y
    }
    return $level($target)
}

# m2 from (x, y) to a channel track, or down to the well bar on first metal
proc drop {x y target} {
    set end [level_y $target]
    if {$target eq "well"} {
        vwire m2 $x [expr {$end - 0.16}] $y 0.3
        via1 $x $end
    } else {
        vwire m2 $x $y [expr {$end + 0.185}] 0.3
        via2 $x $end
    }
}

# source or drain contact number index to a target
proc terminal {name index target} {
    global dev
    set x [contact_x $name $index]
    dict with dev($name) {
        set half [expr {max(0.13, ($w - 0.2) / 2.0)}]
        rect m1 [expr {$x - 0.16}] [expr {$cy - $half - 0.03}] [expr {$x + 0.16}] [expr {$cy + $half + 0.03}]
        rect m2 [expr {$x - 0.15}] [expr {$cy - $half - 0.03}] [expr {$x + 0.15}] [expr {$cy + $half + 0.03}]
        rect via1 [expr {$x - 0.13}] [expr {$cy - $half}] [expr {$x + 0.13}] [expr {$cy + $half}]
    }
    drop $x [dict get $dev($name) cy] $target
}

# Gates leave on first metal over the top of the guard ring and step left to the
# ring's corner, clear of the source and drain lines on second metal.
proc gate {name target} {
    global dev
    dict with dev($name) {
        set pitch [expr {$l + 0.29}]
        set first [expr {$cx - ($nf - 1) * $pitch / 2.0}]
        set last [expr {$cx + ($nf - 1) * $pitch / 2.0}]
        set pad [expr {$cy + $w / 2.0 + ($kind eq "pfet" ? 0.32 : 0.275)}]
        set jog [expr {$cy + $hy + 0.6}]
        set corner [expr {$cx - $hx}]
    }
    if {$last > $first} {
        hwire m1 $first $last $pad 0.23
    }
    vwire m1 $first $pad $jog 0.26
    hwire m1 $corner $first $jog 0.32
    via1 $corner $jog
    drop $corner $jog $target
}

# Pull-downs of stages 3 to 5 sit in a p-well isolated by deep n-well. The n-well
# ring starts 0.6 um outside the p-tap guard ring, is 2 um wide and overlaps the deep
# n-well's edge by 1.4 um inside and 0.6 um outside; its tap is tied through the
# well bar on first metal.
proc isolate {name} {
    global dev
    dict with dev($name) {
        set inner_x [expr {$hx + 0.745}]
        set inner_y [expr {$hy + 0.745}]
    }
    set outer_x [expr {$inner_x + 2.0}]
    set outer_y [expr {$inner_y + 2.0}]
    rect pwell [expr {$cx - $inner_x}] [expr {$cy - $inner_y}] [expr {$cx + $inner_x}] [expr {$cy + $inner_y}]
    rect dnwell [expr {$cx - $outer_x + 0.6}] [expr {$cy - $outer_y + 0.6}] \
        [expr {$cx + $outer_x - 0.6}] [expr {$cy + $outer_y - 0.6}]
    foreach side {-1 1} {
        rect nwell [expr {$cx - $outer_x}] [expr {$cy + $side * $inner_y}] [expr {$cx + $outer_x}] [expr {$cy + $side * $outer_y}]
        rect nwell [expr {$cx + $side * $inner_x}] [expr {$cy - $outer_y}] [expr {$cx + $side * $outer_x}] [expr {$cy + $outer_y}]
    }

    set tap_x [expr {$inner_x + 1.0}]
    set tap_y [expr {$inner_y + 1.0}]
    tap n [expr {$cx - $tap_x - 0.205}] [expr {$cy - $tap_y - 0.205}] [expr {$cx + $tap_x + 0.205}] [expr {$cy - $tap_y + 0.205}] 1
    tap n [expr {$cx - $tap_x - 0.205}] [expr {$cy + $tap_y - 0.205}] [expr {$cx + $tap_x + 0.205}] [expr {$cy + $tap_y + 0.205}] 0
    foreach side {-1 1} {
        set x [expr {$cx + $side * $tap_x}]
        tap n [expr {$x - 0.205}] [expr {$cy - $tap_y - 0.205}] [expr {$x + 0.205}] [expr {$cy + $tap_y + 0.205}] 0 0.6
    }
}

# source to its own guard ring
proc tie_source {name} {
    global dev
    dict with dev($name) {
        hwire m1 [contact_x $name 1] [expr {$cx + $hx}] $cy 0.23
    }
}

proc ring_left {name} {
    global dev
    dict with dev($name) {
        return [expr {$cx - $hx}]
    }
}

proc ring_right {name} {
    global dev
    dict with dev($name) {
        return [expr {$cx + $hx}]
    }
}

# m3 track on a channel level, with a label
proc track {target x1 x2 {name ""}} {
    global level
    hwire m3 $x1 $x2 $level($target) 0.6
    if {$name ne ""} {
        label_net $name m3 [expr {$x1 + 0.5}] $level($target)
    }
}

# pump node: m3 and m4 stitched by a row of via3
proc node_bar {target x1 x2} {
    global level
    set y $level($target)
    hwire m3 $x1 $x2 $y 1.0
    hwire m4 $x1 $x2 $y 1.0
    rect via3 [expr {$x1 + 0.1}] [expr {$y - 0.2}] [expr {$x2 - 0.1}] [expr {$y + 0.2}]
}

# Flying capacitors

for {set k 1} {$k <= 5} {incr k} {
    set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set params w 28.7
    dict set params l 28.7
    dict set params nx 3
    dict set params ny 2
    # Contact the top plate along a narrow strip down each unit. Magic counts metal4 over the
    # capm plate as coupling to the bottom plate, which the plate itself shields in silicon and
    # the device model already holds: about 0.41 pF a capacitor at full coverage.
    dict set params ccov 2
    box position 0um 0um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C$k {*}$params
    select cell C$k
    move to [um [cap_left $k]] [um [expr {$cap_y - $cap_half_height}]]
    select clear

    # top plates: the array joins each column's two units, the node bar joins the columns
    set centre [expr {[cap_left $k] + $cap_width / 2.0}]
    for {set column -1} {$column <= 1} {incr column} {
        vwire m4 [expr {$centre + $column * $unit_pitch + $strap_offset}] \
            [expr {$level(T0) + 0.4}] [expr {$cap_y - $cap_half_height + 0.1}] 0.52
    }

    # bottom plates: a strip of m3 along the top row reaches the phase buses
    if {$k % 2} {
        rect m3 [cap_left $k] [expr {$cap_y + 29.6}] [expr {[cap_left $k] + $cap_width}] [lindex $ph1_bus 0]
    } else {
        rect m3 [cap_left $k] [expr {$cap_y + 29.6}] [expr {[cap_left $k] + $cap_width}] [expr {$cap_y + 31.2}]
        rect m2 [expr {$centre - 8}] [expr {$cap_y + 29.8}] [expr {$centre + 8}] [lindex $ph2_bus 0]
        rect via2 [expr {$centre - 7.8}] [expr {$cap_y + 29.95}] [expr {$centre + 7.8}] [expr {$cap_y + 30.95}]
    }
}

# Phase buses, PH2 also down the left edge to stage 1

rect m3 0 [lindex $ph1_bus 0] $right_edge [lindex $ph1_bus 1]
rect m2 0 [lindex $ph2_bus 0] [expr {[cap_left 4] + 60}] [lindex $ph2_bus 1]
rect m2 0.8 [expr {$level(L3) - 0.3}] 2.6 [lindex $ph2_bus 1]
rect m3 0.8 [expr {$level(L3) - 0.3}] 2.6 [expr {$level(L3) + 0.3}]
rect via2 0.9 [expr {$level(L3) - 0.25}] 2.5 [expr {$level(L3) + 0.25}]

# VSS taps: a rail below, a row above (no metal, so routes cross it) and a column at
# every stage boundary

tap p 0.5 [expr {$rail_y - 0.205}] [expr {$right_edge - 0.5}] [expr {$rail_y + 0.205}] 1
hwire m1 0 $right_edge $rail_y 1.0
tap p 0.5 [expr {$top_tap_y - 0.205}] [expr {$right_edge - 0.5}] [expr {$top_tap_y + 0.205}] 0
for {set k 1} {$k <= 6} {incr k} {
    set x [expr {[cap_left $k] - 1.96}]
    tap p [expr {$x - 0.205}] $rail_y [expr {$x + 0.205}] $top_tap_y 1 0.6
    vwire m1 $x $rail_y $top_tap_y 0.3
}

# Stage k: the p-channel row, all in well_k
#   MS switch, MP pull-up of the switch's gate, MA and MB well selectors,
#   MD and MK (stages 2 to 5) slow discharge paths.

proc stage_row {k} {
    global ring_y
    set x [expr {[cap_left $k] + 2.5}]

    set x [expr {[device MB$k pfet 6 0.5 1 $x $ring_y viagb 100] + 0.8}]
    terminal MB$k 0 well
    gate MB$k T1
    terminal MB$k 1 T0

    set x [expr {[device MA$k pfet 6 0.5 1 $x $ring_y viagb 100] + 0.8}]
    terminal MA$k 0 well
    gate MA$k T0
    terminal MA$k 1 T1

    set x [expr {[device MS$k pfet 2 0.5 2 $x $ring_y viagb 100] + 0.8}]
    terminal MS$k 0 T0
    terminal MS$k 1 T1
    terminal MS$k 2 T0
    gate MS$k L2

    set right [device MP$k pfet 6 0.5 1 $x $ring_y viagb 100]
    terminal MP$k 0 L2
    gate MP$k [expr {$k == 1 ? "L3" : "T1"}]
    terminal MP$k 1 T0
    set last_gate [contact_x MP$k 0]

    if {$k >= 2} {
        set x [expr {$right + 0.8}]
        set right [device MD$k pfet 0.42 1 1 $x $ring_y viagb 100]
        terminal MD$k 0 T0
        gate MD$k [expr {$k % 2 ? "L3" : "T0"}]
        terminal MD$k 1 T1
    }
    if {$k >= 3} {
        set x [expr {$right + 0.8}]
        set right [device MK$k pfet 0.42 1 1 $x $ring_y viagb 100]
        terminal MK$k 0 T0
        gate MK$k T0
        terminal MK$k 1 L2
        set last_gate [contact_x MK$k 1]
    }

    hwire m1 [ring_left MB$k] $right $ring_y 0.3
    label_net well$k metal1 [expr {[ring_left MB$k] + 0.5}] $ring_y
    return [list $right $last_gate]
}

# Pull-down of stage k, placed at the right end of stage k-1's row: drain on
# gate_k, gate on n_k-1, source and isolated p-well on n_k-2. Its guard ring is
# 10.815 x 1.175 um (half size), so its island is 13.56 x 3.92 um, kept 0.6 um off
# the VSS column and with the n-well tap on the well bar.
proc isolated_pull_down {k} {
    global ring_y
    set boundary [expr {[cap_left $k] - 1.96}]
    device MN$k nfet 0.42 20 1 [expr {$boundary - 0.205 - 0.6 - 13.56 - 10.815}] \
        [expr {$ring_y + 2.92 - 1.175}] viagr 100
    isolate MN$k
    terminal MN$k 0 L2
    gate MN$k T0
    terminal MN$k 1 T1
    tie_source MN$k
}

# Stage 1, with both substrate pull-downs

set right [lindex [stage_row 1] 0]
set x [expr {$right + 1.6}]
device MN1 nfet 1 0.5 1 $x $ring_y viagr 100
terminal MN1 0 L2
gate MN1 L3
tie_source MN1
vwire m1 [ring_right MN1] $rail_y [dict get $dev(MN1) cy] 0.3
track L2 [expr {[ring_left MS1] - 0.3}] [expr {[contact_x MN1 0] + 0.3}] gate1
track L3 0.8 [expr {[ring_left MN1] + 0.3}]

device MN2 nfet 1 0.5 1 [expr {[cap_left 2] - 1.96 - 0.205 - 1.5 - 2.13}] $ring_y viagb 100
terminal MN2 0 L2
gate MN2 T0
terminal MN2 1 L4
vwire m1 [dict get $dev(MN2) cx] $rail_y $ring_y 0.3
track L4 0 [expr {[contact_x MN2 1] + 0.3}]

node_bar T1 0 [expr {[contact_x MS1 1] + 0.5}]

# Stages 2 to 5 and the isolated pull-downs

set gate_start(2) [expr {[contact_x MN2 0] - 0.3}]
for {set k 2} {$k <= 5} {incr k} {
    lassign [stage_row $k] right last_gate
    track L2 $gate_start($k) [expr {$last_gate + 0.3}] gate$k
    if {$k <= 4} {
        isolated_pull_down [expr {$k + 1}]
        set gate_start([expr {$k + 1}]) [expr {[contact_x MN[expr {$k + 1}] 0] - 0.3}]
        hwire m1 $right [expr {[dict get $dev(MN[expr {$k + 1}]) cx] - 12.5}] $ring_y 0.3
    }
}

# Output diode MO and its well selectors MOA and MOB, in well_out at the right end
# (the row's rings span 8.78 um, kept 1.6 um off the last VSS column)

set x [expr {[cap_left 6] - 1.96 - 1.6 - 8.78}]
set x [expr {[device MO pfet 5 0.5 2 $x $ring_y viagb 100] + 0.8}]
terminal MO 0 L2
terminal MO 1 T0
terminal MO 2 L2
gate MO L2

set x [expr {[device MOA pfet 6 0.5 1 $x $ring_y viagb 100] + 0.8}]
terminal MOA 0 well
gate MOA L2
terminal MOA 1 T0

set right [device MOB pfet 6 0.5 1 $x $ring_y viagb 100]
terminal MOB 0 well
gate MOB T0
terminal MOB 1 L2

hwire m1 [ring_left MO] $right $ring_y 0.3
label_net well_out metal1 [expr {[ring_left MO] + 0.5}] $ring_y
track L2 [expr {[ring_left MO] - 0.3}] $right_edge

# Gates of MD3 and MD5 on L3: node 4, taken from the riser of MB4's source, and VHV,
# from the riser of MO's gate

track L3 [expr {[ring_left MD3] - 0.3}] [expr {[contact_x MB4 1] + 0.3}]
via2 [contact_x MB4 1] $level(L3)
track L3 [expr {[ring_left MD5] - 0.3}] [expr {[ring_left MO] + 0.3}]
via2 [ring_left MO] $level(L3)

# Pump nodes: n_k runs under its capacitor on T0 and steps down to T1 at the
# boundary, to feed stage k+1 and the pull-down of stage k+2

for {set k 1} {$k <= 5} {incr k} {
    set left [expr {[cap_left $k] + 3.0}]
    if {$k < 5} {
        set step [expr {[cap_left [expr {$k + 1}]] - 1.0}]
        node_bar T0 $left [expr {$step + 0.5}]
        vwire m4 $step [expr {$level(T1) - 0.5}] [expr {$level(T0) + 0.5}] 1.0
        if {$k < 4} {
            set end [expr {[contact_x MN[expr {$k + 2}] 1] + 0.5}]
        } else {
            set end [expr {[contact_x MD5 1] + 0.5}]
        }
        node_bar T1 [expr {$step - 0.5}] $end
    } else {
        node_bar T0 $left [expr {[ring_right MOB] + 0.5}]
    }
    label_net n$k metal4 [expr {$left + 0.5}] $level(T0)
}

# Ports

set port_shapes [list \
    VDD metal4 0.25 $level(T1) \
    VSS metal1 0.25 $rail_y \
    PH1 metal3 0.25 [expr {([lindex $ph1_bus 0] + [lindex $ph1_bus 1]) / 2.0}] \
    PH2 metal2 0.25 [expr {([lindex $ph2_bus 0] + [lindex $ph2_bus 1]) / 2.0}] \
    PH1B metal3 0.25 $level(L4) \
    VHV metal3 [expr {$right_edge - 0.25}] $level(L2)]
set index 1
foreach {name layer x y} $port_shapes {
    label_net $name $layer $x $y
    port make $index
    incr index
}

select top cell
file mkdir build/layout
gds write build/layout/gielift_pump.gds
quit -noprompt
