# Trim DAC layout

# Paint boxes in um on the 5 nm grid
proc g {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

proc pad {layer x y half_x half_y} {
    rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

# Gate strips run sideways, so a gate via's metal1 grows along x
proc via1 {x y {gate 0}} {
    if {$gate} {pad metal1 $x $y 0.16 0.13} else {pad metal1 $x $y 0.13 0.16}
    pad metal2 $x $y 0.13 0.16
    pad via1 $x $y 0.13 0.13
}

proc via2 {x y} {
    pad metal2 $x $y 0.14 0.185
    pad metal3 $x $y 0.175 0.175
    pad via2 $x $y 0.14 0.14
}

# Make one device cell from the kit generator and return its name
proc device {generator args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$generator scratch {*}$args guard 0 topc 1 botc 1 full_metal 1 nf 1 m 1
    set name [instance list celldef scratch]
    select cell scratch
    delete
    select clear
    return $name
}

proc place {cell x y} {
    getcell $cell child 0 0 parent [g $x]um [g $y]um
    select clear
}

# Channels hold one metal3 track a net, 0.7 um apart
proc track_y {channel net} {
    global channels
    set index [lsearch -exact [dict get $channels $channel nets] $net]
    if {$index < 0} {
        error "net $net has no track in channel $channel"
    }
    return [expr {[dict get $channels $channel top] - $index * 0.7}]
}

# Drop a metal2 stub from a pad to the net's track; tracks are painted at the end
set tracks [dict create]
proc wire {channel net x y} {
    global tracks
    set y_track [track_y $channel $net]
    rect metal2 [expr {$x - 0.13}] [expr {min($y, $y_track)}] [expr {$x + 0.13}] [expr {max($y, $y_track)}]
    via2 $x $y_track
    dict lappend tracks "$channel $net" $x
}

# Wire a device at (x, y): diffusions left and right, the gate strip on one side
proc wire_device {x y length width gate_offset gate_side channel_diff channel_gate nets} {
    lassign $nets left gate right
    set side [expr {$length / 2.0 + 0.145}]
    foreach net [list $left $right] x_pin [list [expr {$x - $side}] [expr {$x + $side}]] {
        if {$net ne ""} {
            via1 $x_pin $y
            wire $channel_diff $net $x_pin $y
        }
    }
    set y_gate [expr {$y + $gate_side * ($width / 2.0 + $gate_offset)}]
    via1 $x $y_gate 1
    wire $channel_gate $gate $x $y_gate

    # Widen the unused gate strip to the metal1 minimum area
    set y_other [expr {2 * $y - $y_gate}]
    set inner [expr {$y_other + $gate_side * 0.115}]
    set outer [expr {$y_other - $gate_side * 0.215}]
    rect metal1 [expr {$x - 0.16}] [expr {min($inner, $outer)}] [expr {$x + 0.16}] [expr {max($inner, $outer)}]
}

# Tap strip, horizontal or vertical, from diffusion up to metal1
proc tap {kind x1 y1 x2 y2} {
    set diff [expr {$kind eq "n" ? "nsubdiff" : "psubdiff"}]
    set contact [expr {$kind eq "n" ? "nsubdiffcont" : "psubdiffcont"}]
    set xc [expr {($x1 + $x2) / 2.0}]
    set yc [expr {($y1 + $y2) / 2.0}]
    if {$x2 - $x1 > $y2 - $y1} {
        set half_x [expr {($x2 - $x1) / 2.0}]
        foreach {layer inset half_y} [list $diff 0 0.25 $contact 0.2 0.085 locali 0.12 0.165 viali 0.2 0.085 metal1 0.12 0.175] {
            pad $layer $xc $yc [expr {$half_x - $inset}] $half_y
        }
    } else {
        set half_y [expr {($y2 - $y1) / 2.0}]
        foreach {layer inset half_x} [list $diff 0 0.25 $contact 0.2 0.085 locali 0.12 0.165 viali 0.2 0.085 metal1 0.12 0.175] {
            pad $layer $xc $yc $half_x [expr {$half_y - $inset}]
        }
    }
}

# Place a row of devices left to right, 0.6 um apart. A device with no left net
# has its left diffusion joined to the previous device's right one in metal1.
proc device_row {x y gate_offset channel_diff channel_gate devices} {
    set previous ""
    foreach {cell length width nets} $devices {
        set half [expr {$length / 2.0 + 0.29}]
        set x [expr {$x + $half}]
        place $cell $x $y
        wire_device $x $y $length $width $gate_offset 1 $channel_diff $channel_gate $nets
        set side [expr {$length / 2.0 + 0.145}]
        if {[lindex $nets 0] eq ""} {
            rect metal1 [expr {$previous - 0.115}] [expr {$y - 0.1}] [expr {$x - $side + 0.115}] [expr {$y + 0.1}]
        }
        set previous [expr {$x + $side}]
        set x [expr {$x + $half + 0.6}]
    }
    return $x
}

load trim_dac
snap internal

# Device cells
set unit [device sky130_fd_pr__pfet_01v8_lvt w 1 l 8]
set p_min [device sky130_fd_pr__pfet_01v8 w 0.42 l 0.15]
set p_long [device sky130_fd_pr__pfet_01v8 w 0.42 l 8]
set p_switch [device sky130_fd_pr__pfet_01v8_lvt w 1 l 0.35]
set n_min [device sky130_fd_pr__nfet_01v8 w 0.42 l 0.15]
set n_bias [device sky130_fd_pr__nfet_01v8 w 1 l 0.15]
set n_cap [device sky130_fd_pr__nfet_01v8 w 8 l 8]

# Unit array: ten rows of ten, the outer ring all dummies. Bit 4 is a checkerboard
# and every other bit sits point-symmetric about the centre. MUD pairs with the LSB.
set pitch_x 9.0
set pitch_y 6.0
set dac_map {
    {4 3 4 2 4 2 4 3}
    {3 4 1 4 0 4 3 4}
    {4 3 4 D 4 1 4 3}
    {3 4 2 4 2 4 3 4}
}

# Diode rows interleave with the DAC rows (D U D U U D U D), so both centroids sit at the
# array's centre and the diode sees the same gradient as the units it biases
set row_kind {ring diode dac diode dac dac diode dac diode ring}
set dac_rows {2 4 5 7}
set diode_dummies {{1 0} {8 7} {3 7}}

# Channels: one under each array row, and above and below each device row
set channels [dict create]
for {set row 0} {$row < 10} {incr row} {
    set nets {vdda}
    switch [lindex $row_kind $row] {
        diode {lappend nets pb}
        dac {
            lappend nets pb
            set bits [lindex $dac_map [lsearch $dac_rows $row]]
            foreach bit {4 3 2 1 0} {
                if {[lsearch $bits $bit] >= 0} {lappend nets n$bit}
            }
        }
    }
    dict set channels array$row [dict create top [expr {$row * $pitch_y - 1.55}] nets $nets]
}
set y_tap_bottom -3.0
set y_prow -13.2
set y_ptap [expr {$y_prow - 1.35}]
set y_nrow -36.5
set y_psubtap [expr {$y_nrow - 5.0}]
dict set channels pgate [dict create top -3.95 nets {en enb t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4}]
dict set channels pdiff [dict create top [expr {$y_prow - 2.2}] \
    nets {vdda enb ens pb tp tn n0 n1 n2 n3 n4 tb0 tb1 tb2 tb3 tb4}]
dict set channels ngate [dict create top -26.7 nets {en enb ens t0 t1 t2 t3 t4}]
dict set channels ndiff [dict create top [expr {$y_nrow - 5.8}] \
    nets {vssa enb ens pb ib tb0 tb1 tb2 tb3 tb4}]

# Spines: one vertical metal2 line for each net that joins channels, vdda on the left tap
set x_left -5.6
set spine_x [dict create vdda $x_left]
set index 0
foreach net {n4 n3 n2 n1 n0 pb tb4 tb3 tb2 tb1 tb0 t4 t3 t2 t1 t0 ens enb en vssa} {
    dict set spine_x $net [expr {$x_left - 0.9 - $index * 0.7}]
    incr index
}

# Place and wire the unit array
for {set row 0} {$row < 10} {incr row} {
    set kind [lindex $row_kind $row]
    set y [expr {$row * $pitch_y}]
    for {set column 0} {$column < 10} {incr column} {
        set x [expr {$column * $pitch_x}]
        place $unit $x $y
        set nets {vdda vdda vdda}
        if {$column > 0 && $column < 9} {
            set c [expr {$column - 1}]
            if {$kind eq "dac"} {
                set bit [lindex $dac_map [lsearch $dac_rows $row] $c]
                if {$bit ne "D"} {set nets [list n$bit pb vdda]}
            } elseif {$kind eq "diode" && [lsearch $diode_dummies [list $row $c]] < 0} {
                set nets {pb pb vdda}
            }
        }
        wire_device $x $y 8 1 0.32 -1 array$row array$row $nets
    }
}

# Well and tap ring around the array, a tap strip in every channel for latch-up,
# and the well reaching down over the PMOS row
set x_right [expr {9 * $pitch_x + 5.6}]
set y_top [expr {9 * $pitch_y + 1.8}]
set strips [list $y_tap_bottom $y_top]
for {set row 1} {$row < 10} {incr row} {
    lappend strips [expr {($row - 1) * $pitch_y + 1.55}]
}
foreach y $strips {
    tap n [expr {$x_left - 0.25}] [expr {$y - 0.25}] [expr {$x_right + 0.25}] [expr {$y + 0.25}]
}
foreach x [list $x_left $x_right] {
    tap n [expr {$x - 0.25}] [expr {$y_tap_bottom - 0.25}] [expr {$x + 0.25}] [expr {$y_top + 0.25}]
}
rect nwell [expr {$x_left - 0.6}] [expr {$y_ptap - 0.6}] [expr {$x_right + 0.6}] [expr {$y_top + 0.6}]

# PMOS row: enable inverter half, bias switch, start-up chain MSU1 to MSU6, then for
# each bit its inverter half and its steering pair
set devices [list $p_min 0.15 0.42 {enb en vdda} $p_min 0.15 0.42 {pb en vdda} \
    $p_long 8 0.42 {vdda enb ""}]
for {set stage 2} {$stage < 6} {incr stage} {
    lappend devices $p_long 8 0.42 {"" enb ""}
}
lappend devices $p_long 8 0.42 {"" enb ens}
for {set bit 0} {$bit < 5} {incr bit} {
    lappend devices $p_min 0.15 0.42 [list tb$bit t$bit vdda] \
        $p_switch 0.35 1 [list tp tb$bit n$bit] $p_switch 0.35 1 [list n$bit t$bit tn]
}
device_row [expr {$x_left + 2.5}] $y_prow 0.32 pdiff pgate $devices
tap n [expr {$x_left - 0.25}] [expr {$y_ptap - 0.25}] [expr {$x_right + 0.25}] [expr {$y_ptap + 0.25}]

# NMOS row: enable inverter half, fast turn-off, bias switch, ramp capacitor, bit inverter halves
set devices [list $n_min 0.15 0.42 {enb en vssa} $n_min 0.15 0.42 {ens enb vssa} \
    $n_bias 0.15 1 {pb ens ib} $n_cap 8 8 {vssa ens vssa}]
for {set bit 0} {$bit < 5} {incr bit} {
    lappend devices $n_min 0.15 0.42 [list tb$bit t$bit vssa]
}
set x_end [device_row [expr {$x_left + 2.5}] $y_nrow 0.275 ndiff ngate $devices]
tap p [expr {[dict get $spine_x vssa] - 0.3}] [expr {$y_psubtap - 0.25}] $x_end [expr {$y_psubtap + 0.25}]

# Join the taps to their spines
foreach y [list $y_tap_bottom $y_top $y_ptap [expr {$pitch_y * 4.5}]] {
    via1 $x_left $y
}
via1 [dict get $spine_x vssa] $y_psubtap
set spine_ys [dict create vdda [list $y_tap_bottom $y_top $y_ptap] vssa [list $y_psubtap]]

# Paint the tracks, and each spine with a via at every track of its net
dict for {key xs} $tracks {
    lassign $key channel net
    set y [track_y $channel $net]
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    if {[dict exists $spine_x $net]} {
        set low [expr {min($low, [dict get $spine_x $net])}]
        via2 [dict get $spine_x $net] $y
        dict lappend spine_ys $net $y
    }
    set high [expr {max($high, $low + 2)}]
    rect metal3 [expr {$low - 0.2}] [expr {$y - 0.175}] [expr {$high + 0.2}] [expr {$y + 0.175}]
}
dict for {net x} $spine_x {
    set ys [dict get $spine_ys $net]
    rect metal2 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
        [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
}

# Label the ports in the order of the schematic, on the spine's foot or the track's end
set index 1
foreach net {vdda vssa ib en t0 t1 t2 t3 t4 tp tn} {
    if {[dict exists $spine_x $net]} {
        set x [dict get $spine_x $net]
        set y [expr {[tcl::mathfunc::min {*}[dict get $spine_ys $net]] - 0.3}]
        box [g [expr {$x - 0.15}]]um [g $y]um [g [expr {$x + 0.15}]]um [g [expr {$y + 0.2}]]um
        label $net c metal2
    } else {
        set channel [expr {$net eq "ib" ? "ndiff" : "pdiff"}]
        set y [track_y $channel $net]
        set x [tcl::mathfunc::min {*}[dict get $tracks "$channel $net"]]
        box [g [expr {$x - 0.2}]]um [g [expr {$y - 0.175}]]um [g [expr {$x + 0.2}]]um [g [expr {$y + 0.175}]]um
        label $net c metal3
    }
    select area label
    port make $index
    select clear
    incr index
}

# The start-up cell is empty, so drop it before saving
cellname delete (UNNAMED)
writeall force
gds write trim_dac.gds
quit -noprompt
