# Trim DAC layout

# Round to the 5 nm grid and paint a box in um
proc g {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Gate strips run sideways, so their metal1 pad grows along x
proc gatevia {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.175}] [expr {$y - 0.175}] [expr {$x + 0.175}] [expr {$y + 0.175}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Make one device cell from the kit generator and return its name
proc device {generator args} {
    box 0 0 0 0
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

# Tracks and spines are filled in as terminals are wired, then painted at the end
set tracks [dict create]
set spines [dict create]

proc track_y {channel net} {
    global channels
    set nets [dict get $channels $channel nets]
    set index [lsearch -exact $nets $net]
    if {$index < 0} {
        error "net $net has no track in channel $channel"
    }
    return [expr {[dict get $channels $channel top] - $index * 0.7}]
}

# Drop a metal2 stub from a pad at (x, y) to the net's metal3 track
proc wire {channel net x y} {
    global tracks
    set ytrack [track_y $channel $net]
    rect metal2 [expr {$x - 0.13}] [expr {min($y, $ytrack)}] [expr {$x + 0.13}] [expr {max($y, $ytrack)}]
    via2 $x $ytrack
    dict lappend tracks "$channel $net" $x
}

# Terminals of a placed device: left and right diffusion, and one gate strip
proc terminals {x y length width gate_offset gate_side} {
    set side [expr {$length / 2.0 + 0.145}]
    set gate_y [expr {$y + $gate_side * ($width / 2.0 + $gate_offset)}]
    return [list [expr {$x - $side}] $y [expr {$x + $side}] $y $x $gate_y]
}

proc wire_device {channel_diff channel_gate nets pins} {
    lassign $nets left gate right
    lassign $pins xl yl xr yr xg yg
    if {$left ne ""} {
        via1 $xl $yl
        wire $channel_diff $left $xl $yl
    }
    if {$right ne ""} {
        via1 $xr $yr
        wire $channel_diff $right $xr $yr
    }
    if {$gate ne ""} {
        gatevia $xg $yg
        wire $channel_gate $gate $xg $yg
    }

    # Widen the unused gate strip to the metal1 minimum area
    set y_other [expr {2 * $yl - $yg}]
    set outward [expr {$y_other > $yl ? 1 : -1}]
    set inner [expr {$y_other - $outward * 0.115}]
    set outer [expr {$y_other + $outward * 0.215}]
    rect metal1 [expr {$xg - 0.16}] [expr {min($inner, $outer)}] [expr {$xg + 0.16}] [expr {max($inner, $outer)}]
}

# Tap strip on metal1, horizontal or vertical
proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "n"} {
        set diff nsubdiff
        set cont nsubdiffcont
    } else {
        set diff psubdiff
        set cont psubdiffcont
    }
    if {$x2 - $x1 > $y2 - $y1} {
        set yc [expr {($y1 + $y2) / 2.0}]
        rect $diff $x1 [expr {$yc - 0.25}] $x2 [expr {$yc + 0.25}]
        rect $cont [expr {$x1 + 0.2}] [expr {$yc - 0.085}] [expr {$x2 - 0.2}] [expr {$yc + 0.085}]
        rect locali [expr {$x1 + 0.12}] [expr {$yc - 0.165}] [expr {$x2 - 0.12}] [expr {$yc + 0.165}]
        rect viali [expr {$x1 + 0.2}] [expr {$yc - 0.085}] [expr {$x2 - 0.2}] [expr {$yc + 0.085}]
        rect metal1 [expr {$x1 + 0.12}] [expr {$yc - 0.175}] [expr {$x2 - 0.12}] [expr {$yc + 0.175}]
    } else {
        set xc [expr {($x1 + $x2) / 2.0}]
        rect $diff [expr {$xc - 0.25}] $y1 [expr {$xc + 0.25}] $y2
        rect $cont [expr {$xc - 0.085}] [expr {$y1 + 0.2}] [expr {$xc + 0.085}] [expr {$y2 - 0.2}]
        rect locali [expr {$xc - 0.165}] [expr {$y1 + 0.12}] [expr {$xc + 0.165}] [expr {$y2 - 0.12}]
        rect viali [expr {$xc - 0.085}] [expr {$y1 + 0.2}] [expr {$xc + 0.085}] [expr {$y2 - 0.2}]
        rect metal1 [expr {$xc - 0.175}] [expr {$y1 + 0.12}] [expr {$xc + 0.175}] [expr {$y2 - 0.12}]
    }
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

set channels [dict create]
for {set row 0} {$row < 10} {incr row} {
    set kind [lindex $row_kind $row]
    switch $kind {
        ring {set nets {vdda}}
        diode {set nets {vdda pb}}
        dac {
            set nets {vdda pb}
            set bits [lindex $dac_map [lsearch $dac_rows $row]]
            foreach bit {4 3 2 1 0} {
                if {[lsearch $bits $bit] >= 0} {lappend nets n$bit}
            }
        }
    }
    dict set channels array$row [dict create top [expr {$row * $pitch_y - 1.55}] nets $nets]
}

# Spines: one vertical metal2 line for each net that joins channels, vdda on the left tap
set x_left -5.6
set spine_x [dict create vdda $x_left]
set spine_order {n4 n3 n2 n1 n0 pb tb4 tb3 tb2 tb1 tb0 t4 t3 t2 t1 t0 ens enb en vssa}
set index 0
foreach net $spine_order {
    dict set spine_x $net [expr {$x_left - 0.9 - $index * 0.7}]
    incr index
}

# Control and switch rows below the array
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

# Place and wire the unit array
for {set row 0} {$row < 10} {incr row} {
    set kind [lindex $row_kind $row]
    set y [expr {$row * $pitch_y}]
    for {set column 0} {$column < 10} {incr column} {
        set x [expr {$column * $pitch_x}]
        place $unit $x $y
        set role dummy
        if {$column > 0 && $column < 9} {
            set c [expr {$column - 1}]
            if {$kind eq "dac"} {
                set bit [lindex $dac_map [lsearch $dac_rows $row] $c]
                if {$bit ne "D"} {set role n$bit}
            } elseif {$kind eq "diode" && [lsearch $diode_dummies [list $row $c]] < 0} {
                set role diode
            }
        }
        switch $role {
            dummy {set nets {vdda vdda vdda}}
            diode {set nets {pb pb vdda}}
            default {set nets [list $role pb vdda]}
        }
        wire_device array$row array$row $nets [terminals $x $y 8 1 0.32 -1]
    }
}

# Well and tap ring around the array, then the well reaches down over the PMOS row
set x_right [expr {9 * $pitch_x + 5.6}]
set y_top [expr {9 * $pitch_y + 1.8}]
tap n [expr {$x_left - 0.25}] [expr {$y_tap_bottom - 0.25}] [expr {$x_right + 0.25}] [expr {$y_tap_bottom + 0.25}]
tap n [expr {$x_left - 0.25}] [expr {$y_top - 0.25}] [expr {$x_right + 0.25}] [expr {$y_top + 0.25}]
tap n [expr {$x_left - 0.25}] [expr {$y_tap_bottom - 0.25}] [expr {$x_left + 0.25}] [expr {$y_top + 0.25}]
tap n [expr {$x_right - 0.25}] [expr {$y_tap_bottom - 0.25}] [expr {$x_right + 0.25}] [expr {$y_top + 0.25}]
# Keep every unit within the latch-up distance of a tap: one strip in each channel
for {set row 1} {$row < 10} {incr row} {
    set y [expr {($row - 1) * $pitch_y + 1.55}]
    tap n [expr {$x_left - 0.25}] [expr {$y - 0.25}] [expr {$x_right + 0.25}] [expr {$y + 0.25}]
}
rect nwell [expr {$x_left - 0.6}] [expr {$y_ptap - 0.6}] [expr {$x_right + 0.6}] [expr {$y_top + 0.6}]

# PMOS row: enable inverter half, bias switch, start-up chain, then per bit its inverter
# half and its steering pair
set x [expr {$x_left + 2.5}]
set gap 0.6
proc next_x {length} {
    global x gap
    set half [expr {$length / 2.0 + 0.29}]
    set centre [expr {$x + $half}]
    set x [expr {$centre + $half + $gap}]
    return $centre
}

set centre [next_x 0.15]
place $p_min $centre $y_prow
wire_device pdiff pgate {enb en vdda} [terminals $centre $y_prow 0.15 0.42 0.32 1]
set centre [next_x 0.15]
place $p_min $centre $y_prow
wire_device pdiff pgate {pb en vdda} [terminals $centre $y_prow 0.15 0.42 0.32 1]

# Start-up chain MSU1 to MSU6, each drain bridged to the next source in metal1
set chain_nets {{vdda enb ""} {"" enb ""} {"" enb ""} {"" enb ""} {"" enb ""} {"" enb ens}}
set previous ""
foreach nets $chain_nets {
    set centre [next_x 8]
    place $p_long $centre $y_prow
    set pins [terminals $centre $y_prow 8 0.42 0.32 1]
    wire_device pdiff pgate $nets $pins
    if {$previous ne ""} {
        rect metal1 [expr {$previous - 0.115}] [expr {$y_prow - 0.1}] [expr {[lindex $pins 0] + 0.115}] [expr {$y_prow + 0.1}]
    }
    set previous [lindex $pins 2]
}

for {set bit 0} {$bit < 5} {incr bit} {
    set centre [next_x 0.15]
    place $p_min $centre $y_prow
    wire_device pdiff pgate [list tb$bit t$bit vdda] [terminals $centre $y_prow 0.15 0.42 0.32 1]
    set centre [next_x 0.35]
    place $p_switch $centre $y_prow
    wire_device pdiff pgate [list tp tb$bit n$bit] [terminals $centre $y_prow 0.35 1 0.32 1]
    set centre [next_x 0.35]
    place $p_switch $centre $y_prow
    wire_device pdiff pgate [list n$bit t$bit tn] [terminals $centre $y_prow 0.35 1 0.32 1]
}
set x_prow_end $x
tap n [expr {$x_left - 0.25}] [expr {$y_ptap - 0.25}] [expr {$x_right + 0.25}] [expr {$y_ptap + 0.25}]

# NMOS row: enable inverter half, fast turn-off, bias switch, ramp capacitor, bit inverter halves
set x [expr {$x_left + 2.5}]
set centre [next_x 0.15]
place $n_min $centre $y_nrow
wire_device ndiff ngate {enb en vssa} [terminals $centre $y_nrow 0.15 0.42 0.275 1]
set centre [next_x 0.15]
place $n_min $centre $y_nrow
wire_device ndiff ngate {ens enb vssa} [terminals $centre $y_nrow 0.15 0.42 0.275 1]
set centre [next_x 0.15]
place $n_bias $centre $y_nrow
wire_device ndiff ngate {pb ens ib} [terminals $centre $y_nrow 0.15 1 0.275 1]
set centre [next_x 8]
place $n_cap $centre $y_nrow
wire_device ndiff ngate {vssa ens vssa} [terminals $centre $y_nrow 8 8 0.275 1]
for {set bit 0} {$bit < 5} {incr bit} {
    set centre [next_x 0.15]
    place $n_min $centre $y_nrow
    wire_device ndiff ngate [list tb$bit t$bit vssa] [terminals $centre $y_nrow 0.15 0.42 0.275 1]
}
set x_nrow_end $x
tap p [expr {[dict get $spine_x vssa] - 0.3}] [expr {$y_psubtap - 0.25}] [expr {$x_nrow_end}] [expr {$y_psubtap + 0.25}]

# Join the taps to their spines
foreach y [list $y_tap_bottom $y_top $y_ptap [expr {$pitch_y * 4.5}]] {
    via1 $x_left $y
}
set spine_extra [dict create vdda [list $y_tap_bottom $y_top $y_ptap] vssa [list $y_psubtap]]
via1 [dict get $spine_x vssa] $y_psubtap

# Paint the tracks, and each spine with a via at every track of its net
set spine_ys [dict create]
dict for {key xs} $tracks {
    lassign $key channel net
    set y [track_y $channel $net]
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    if {[dict exists $spine_x $net]} {
        set xs [dict get $spine_x $net]
        set low [expr {min($low, $xs)}]
        via2 $xs $y
        dict lappend spine_ys $net $y
    }
    if {$high - $low < 2} {set high [expr {$low + 2}]}
    rect metal3 [expr {$low - 0.2}] [expr {$y - 0.175}] [expr {$high + 0.2}] [expr {$y + 0.175}]
}
dict for {net xs} $spine_x {
    set ys [dict get $spine_ys $net]
    if {[dict exists $spine_extra $net]} {lappend ys {*}[dict get $spine_extra $net]}
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    rect metal2 [expr {$xs - 0.15}] [expr {$low - 0.3}] [expr {$xs + 0.15}] [expr {$high + 0.3}]
}

# Ports, in the order of the schematic
set index 1
foreach net {vdda vssa ib en t0 t1 t2 t3 t4 tp tn} {
    if {[dict exists $spine_x $net]} {
        set xs [dict get $spine_x $net]
        set ys [tcl::mathfunc::min {*}[dict get $spine_ys $net]]
        box [g [expr {$xs - 0.15}]]um [g [expr {$ys - 0.3}]]um [g [expr {$xs + 0.15}]]um [g [expr {$ys - 0.1}]]um
        label $net c metal2
    } else {
        set channel [expr {$net eq "ib" ? "ndiff" : "pdiff"}]
        set y [track_y $channel $net]
        set xs [tcl::mathfunc::min {*}[dict get $tracks "$channel $net"]]
        box [g [expr {$xs - 0.2}]]um [g [expr {$y - 0.175}]]um [g [expr {$xs + 0.2}]]um [g [expr {$y + 0.175}]]um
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
