# ============================================================================
# mixer_layout.tcl : mixer quad, LO drivers and gate coupling
# ============================================================================
# Run from the project root in batch Magic with the kit's sky130A.magicrc.
# Coordinates are in um, with x = 0 on the quad's axis.

drc off
snap internal
set output build/layout/mixer.gds

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
proc grid {value} { return [expr {round($value * 200.0) / 200.0}] }

proc area {x1 y1 x2 y2} {
    set left   [grid [expr {min($x1, $x2)}]]
    set right  [grid [expr {max($x1, $x2)}]]
    set bottom [grid [expr {min($y1, $y2)}]]
    set top    [grid [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

# via stacks, 0.5 um pads
set metal_of {1 metal1 2 metal2 3 metal3 4 metal4}
set cut_of   {1 via1 2 via2 3 via3}
set cut_size {1 0.26 2 0.28 3 0.32}

proc stack {x y from to} {
    global metal_of cut_of cut_size
    for {set level $from} {$level <= $to} {incr level} {
        rect [dict get $metal_of $level] [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
    for {set level $from} {$level < $to} {incr level} {
        set half [expr {[dict get $cut_size $level] / 2.0}]
        rect [dict get $cut_of $level] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc vline {layer x y1 y2 {width 0.4}} {
    rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

proc hline {layer y x1 x2 {width 0.4}} {
    rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}

proc place {cell x y {orientation 0}} {
    box values 0 0 0 0
    if {$orientation eq "0"} {
        getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    } else {
        getcell $cell $orientation child 0 0 parent [grid $x]um [grid $y]um
    }
}

proc pin {name layer x y {port 1}} {
    area [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    if {$port} { port make }
}

# ----------------------------------------------------------------------------
# Kit devices
# ----------------------------------------------------------------------------
proc kit_cell {cell device parameters} {
    load $cell -silent
    box values 0 0 0 0
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $parameters]
}

# ----------------------------------------------------------------------------
# Transistor with its own straps
# ----------------------------------------------------------------------------
# The generator leaves every finger's source, drain and gate apart. Odd
# stripes (the inner ones) are strapped on metal2 in the upper half as the
# drain, even stripes in the lower half as the source. The drain comes out on
# metal3 at x = -reach and the source at x = +reach; the gate contacts, which
# alternate top and bottom, are joined by a metal3 line at x = 0.
# role: switch (source out on metal3), inverter (source tied to the guard
# ring) or dummy (every terminal tied to the guard ring).
proc mos {cell device w nf role} {
    kit_cell ${cell}_core $device [list w $w l 0.15 nf $nf viagl 100 viagr 100]
    load $cell -silent
    place ${cell}_core 0 0

    set half [expr {$w / 2.0}]
    set outer [expr {$nf * 0.24}]
    set reach [expr {$outer + 0.14}]

    # stripes
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {($i - $nf / 2.0) * 0.48}]
        if {$i % 2} {
            set y1 0.2; set y2 [expr {$half - 0.3}]
        } else {
            set y1 [expr {0.3 - $half}]; set y2 -0.2
        }
        rect metal1 [expr {$x - 0.13}] [expr {$y1 - 0.03}] [expr {$x + 0.13}] [expr {$y2 + 0.03}]
        rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    }
    if {$role eq "dummy"} {
        set x [expr {-$outer}]
        rect metal1 [expr {$x - 0.13}] 0.17 [expr {$x + 0.13}] [expr {$half - 0.27}]
        rect via1 [expr {$x - 0.13}] 0.2 [expr {$x + 0.13}] [expr {$half - 0.3}]
    }

    # straps
    set drain_left [expr {$role eq "dummy" ? -$outer - 0.16 : -$reach - 0.25}]
    set source_right [expr {$role eq "switch" ? $reach + 0.25 : $outer + 0.16}]
    rect metal2 $drain_left 0.17 [expr {$outer - 0.32}] [expr {$half - 0.27}]
    rect metal2 [expr {-$outer - 0.16}] [expr {0.27 - $half}] $source_right -0.17
    set drain_y [expr {($half - 0.1) / 2.0}]
    if {$role ne "dummy"} {
        stack [expr {-$reach}] $drain_y 2 3
        rect metal3 [expr {-$reach - 0.2}] [expr {$drain_y - 0.35}] [expr {-$reach + 0.2}] [expr {$drain_y + 0.35}]
    }
    if {$role eq "switch"} {
        stack $reach [expr {-$drain_y}] 2 3
        rect metal3 [expr {$reach - 0.2}] [expr {-$drain_y - 0.35}] [expr {$reach + 0.2}] [expr {-$drain_y + 0.35}]
    } else {
        hline metal1 -0.25 [expr {-$outer}] [expr {-$outer - 0.7}] 0.3
        hline metal1 -0.25 $outer [expr {$outer + 0.7}] 0.3
    }

    # guard ring down to the lower edge (n-device) or up to the upper one
    set ring [expr {$outer + 0.455}]
    if {$device eq "sky130_fd_pr__pfet_01v8"} {
        set edge [expr {$half + 1.095}]
    } else {
        set edge [expr {-$half - 1.05}]
    }
    foreach x [list $ring [expr {-$ring - 0.23}]] {
        rect metal1 $x [expr {$edge > 0 ? $half : -$half}] [expr {$x + 0.23}] $edge
    }

    # gate bars
    set bar_low [expr {$half + 0.16}]
    set bar_high [expr {$half + 0.44}]
    set top_left [expr {(1 - $nf / 2.0) * 0.48 + 0.24 - 0.145}]
    set top_right [expr {($nf / 2.0 - 1) * 0.48 + 0.24 + 0.145}]
    if {$role eq "dummy"} {
        set top_right [expr {$outer + 0.49}]
        set top_left_bottom [expr {-$outer - 0.49}]
    } else {
        set top_left_bottom [expr {-$top_right}]
    }
    rect metal1 $top_left $bar_low $top_right $bar_high
    rect metal1 $top_left_bottom [expr {-$bar_high}] [expr {-$top_left}] [expr {-$bar_low}]
    if {$role ne "dummy"} {
        set gate_y [expr {$half + 0.30}]
        foreach y [list $gate_y [expr {-$gate_y}]] {
            rect metal2 -0.25 [expr {$y - 0.2}] 0.25 [expr {$y + 0.2}]
            rect via1 -0.13 [expr {$y - 0.13}] 0.13 [expr {$y + 0.13}]
            rect metal3 -0.2 [expr {$y - 0.2}] 0.2 [expr {$y + 0.2}]
            rect via2 -0.14 [expr {$y - 0.14}] 0.14 [expr {$y + 0.14}]
        }
        vline metal3 0 [expr {-$gate_y - 0.25}] [expr {$gate_y + 0.25}]
    }
}

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------
# switch half: 14 um as 4 fingers of 3.5 um
mos switch_half sky130_fd_pr__nfet_01v8 3.5 4 switch
mos switch_dummy sky130_fd_pr__nfet_01v8 3.5 4 dummy

# LO drivers, first and second stage
mos driver_n1 sky130_fd_pr__nfet_01v8 3 4 inverter
mos driver_p1 sky130_fd_pr__pfet_01v8 7.5 4 inverter
mos driver_n2 sky130_fd_pr__nfet_01v8 2 6 inverter
mos driver_p2 sky130_fd_pr__pfet_01v8 8 6 inverter

# 27 x 27 um MIM and 9.8 um res_high_po
kit_cell coupling_cap sky130_fd_pr__cap_mim_m3_1 {w 27 l 27}
kit_cell bias_resistor sky130_fd_pr__res_high_po_0p35 {l 9.8}

load mixer -silent

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
set pitch      5.3
set rail_y     15.5
set cap_x      47.5
set resistor_x 30.0
set resistor_y 3.0
set driver_low  -9.65
set driver_high  9.65
set jumper_y   -3.045

# bus centres (metal4 unless noted). Each gate bus runs between an RFP and an
# RFN track, so it couples equally to both and puts no LO on the RF pair
# differentially; RFP has a second track above gate_n for that.
set bus_y {RFP 5.5 gate_p 7.1 RFN 8.7 gate_n 10.3 BBP -5.5 BBN -7.1}
set rfp_top_y 11.9
set body_y {VB1 -5.3 VB2 -6.3 VBR -7.3}
set vg_y -9.1
set bus_end 19.9

# ----------------------------------------------------------------------------
# Switch row
# ----------------------------------------------------------------------------
# Common-centroid row with a dummy at each end. Each half sits in its own
# p-well, split from its neighbours by n-well strips over the deep n-well.
set row {
    dummy {}     {}     {}  VSS
    A1    RFP    gate_p BBP VB1
    B1    RFP    gate_n BBN VB2
    C1    RFN    gate_p BBN VBR
    D1    RFN    gate_n BBP VBR
    D2    RFN    gate_n BBP VBR
    C2    RFN    gate_p BBN VBR
    B2    RFP    gate_n BBN VB2
    A2    RFP    gate_p BBP VB1
    dummy {}     {}     {}  VSS
}

set position 0
foreach {name drain gate source body} $row {
    set x [expr {($position - 4.5) * $pitch}]
    set hand [expr {$position < 5 ? 1 : -1}]
    set orientation [expr {$position < 5 ? "0" : "h"}]

    if {$name eq "dummy"} {
        place switch_dummy $x 0 $orientation
        set stub [expr {$x - 1.53 * $hand}]
        vline metal1 $stub [expr {-$rail_y}] -2.8 0.23
        stack $stub [expr {-$rail_y}] 1 2
    } else {
        place switch_half $x 0 $orientation
        set drain_x [expr {$x - 1.1 * $hand}]
        set source_x [expr {$x + 1.1 * $hand}]
        vline metal3 $drain_x 0.525 [expr {[dict get $bus_y $drain] + 0.25}]
        stack $drain_x [dict get $bus_y $drain] 3 4
        vline metal3 $x 2.3 [expr {[dict get $bus_y $gate] + 0.25}]
        stack $x [dict get $bus_y $gate] 3 4
        vline metal3 $source_x -0.525 [expr {[dict get $bus_y $source] - 0.25}]
        stack $source_x [dict get $bus_y $source] 3 4
        set stub [expr {$x - 1.53 * $hand}]
        vline metal1 $stub [dict get $body_y $body] -2.8 0.23
        stack $stub [dict get $body_y $body] 1 2
    }
    incr position
}

# n-well strips between the p-wells
for {set i 0} {$i < 9} {incr i} {
    set x [expr {($i - 4.0) * $pitch}]
    rect nwell [expr {$x - 0.635}] -3.5 [expr {$x + 0.635}] 3.5
}

# deep n-well with its n-well ring and taps
area -27.0 -4.15 27.0 4.15
sky130::deep_nwell_draw

# ring to VDD
rect metal1 -1.06 4.035 1.06 4.325
rect viali -1.0 4.095 1.0 4.265
stack 0 4.18 1 2
vline metal2 0 4.18 $rail_y 0.5

# ----------------------------------------------------------------------------
# Row buses
# ----------------------------------------------------------------------------
foreach net {RFP RFN BBP BBN} {
    hline metal4 [dict get $bus_y $net] -$bus_end $bus_end 1.0
}
foreach net {VB1 VB2 VBR} {
    hline metal2 [dict get $body_y $net] -$bus_end $bus_end 0.6
}

# second RFP track, joined to the first by the outer A halves' drain stubs
hline metal4 $rfp_top_y -$bus_end $bus_end 1.0
foreach side {-1 1} {
    set x [expr {$side * (3.5 * $pitch + 1.1)}]
    vline metal3 $x [dict get $bus_y RFP] [expr {$rfp_top_y + 0.25}]
    stack $x $rfp_top_y 3 4
}
hline metal4 [dict get $bus_y gate_p] [expr {13.5 - $cap_x}] $bus_end 1.0
hline metal4 [dict get $bus_y gate_n] -$bus_end [expr {$cap_x - 13.5}] 1.0

# ----------------------------------------------------------------------------
# LO paths, LOP on the left and its mirror LON on the right
# ----------------------------------------------------------------------------
foreach {side input gate} {-1 LOP gate_p 1 LON gate_n} {
    set orientation [expr {$side < 0 ? "h" : "0"}]

    # inverters: n-device on the rail below, p-device on the rail above
    foreach {stage x nf wn wp} {1 71.75 4 3 7.5 2 65.7 6 2 8} {
        set xs [expr {$side * $x}]
        set yn [expr {$driver_low + $wn / 2.0 + 1.05}]
        set yp [expr {$driver_high - $wp / 2.0 - 1.095}]
        place driver_n$stage $xs $yn $orientation
        place driver_p$stage $xs $yp $orientation
        vline metal3 $xs [expr {$yn + $wn / 2.0 + 0.3}] [expr {$yp - $wp / 2.0 - 0.3}]
        set out [expr {$xs - $side * ($nf * 0.24 + 0.14)}]
        vline metal3 $out [expr {$yn + ($wn / 2.0 - 0.1) / 2}] [expr {$yp + ($wp / 2.0 - 0.1) / 2}]
        set x_$stage $xs
        set out_$stage $out
        set edge_$stage [expr {$nf * 0.24 + 0.84}]
    }

    # input, stage to stage, output to the capacitor's bottom plate
    hline metal3 $jumper_y [expr {$x_1 + $side * 3.5}] $x_1
    hline metal3 $jumper_y $out_1 $x_2
    hline metal3 $jumper_y $out_2 [expr {$side * ($cap_x + 14.43)}]
    pin $input metal3 [expr {$x_1 + $side * 3.2}] $jumper_y

    # rails
    set left [expr {$x_1 + $side * $edge_1}]
    set right [expr {$x_2 - $side * $edge_2}]
    rect metal1 $left [expr {$driver_high - 0.38}] $right [expr {$driver_high + 0.3}]
    rect metal1 $left [expr {$driver_low - 0.3}] $right [expr {$driver_low + 0.38}]
    stack $x_1 [expr {$driver_high - 0.04}] 1 2
    vline metal2 $x_1 [expr {$driver_high - 0.04}] $rail_y 0.5
    stack $x_1 [expr {$driver_low + 0.04}] 1 2
    vline metal2 $x_1 [expr {-$rail_y}] [expr {$driver_low + 0.04}] 0.5

    # coupling capacitor, top plate toward the quad
    place coupling_cap [expr {$side * $cap_x}] 0 $orientation

    # gate bias resistor
    set xr [expr {$side * $resistor_x}]
    place bias_resistor $xr $resistor_y
    set top [expr {$resistor_y + 5.7}]
    rect metal1 [expr {$xr - 0.16}] [expr {$top - 0.2}] [expr {$xr + 0.16}] [expr {$top + 0.2}]
    stack $xr $top 1 3
    vline metal3 $xr [expr {$top - 0.25}] [expr {[dict get $bus_y $gate] + 0.25}]
    stack $xr [dict get $bus_y $gate] 3 4
    set bottom [expr {$resistor_y - 5.9}]
    rect metal1 [expr {$xr - 0.16}] [expr {$bottom - 0.2}] [expr {$xr + 0.16}] [expr {$bottom + 0.2}]
    stack $xr $bottom 1 3
    vline metal3 $xr [expr {$vg_y - 0.3}] [expr {$bottom + 0.25}]
}

# ----------------------------------------------------------------------------
# Bias and supply lines
# ----------------------------------------------------------------------------
hline metal3 $vg_y [expr {-$resistor_x - 0.2}] [expr {$resistor_x + 0.2}] 0.6
hline metal2 $rail_y -75.5 75.5 1.0
hline metal2 [expr {-$rail_y}] -75.5 75.5 1.0

# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------
foreach net {RFP RFN BBP BBN} {
    pin $net metal4 0 [dict get $bus_y $net]
}
foreach net {VB1 VB2 VBR} {
    pin $net metal2 0 [dict get $body_y $net]
}
pin VG metal3 0 $vg_y
pin VDD metal2 0 $rail_y
pin VSS metal2 0 [expr {-$rail_y}]
pin gate_p metal4 -10 [dict get $bus_y gate_p] 0
pin gate_n metal4 10 [dict get $bus_y gate_n] 0

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
select top cell
puts "mixer: [magic::i2u [box width]] x [magic::i2u [box height]] um"
file mkdir [file dirname $output]
gds write $output
quit -noprompt
