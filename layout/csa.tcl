# CSA layout
load csa

set models {n sky130_fd_pr__nfet_01v8 nl sky130_fd_pr__nfet_01v8_lvt
            p sky130_fd_pr__pfet_01v8 pl sky130_fd_pr__pfet_01v8_lvt
            r sky130_fd_pr__res_xhigh_po_0p35}

# Round to the 5 nm grid
proc g {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc paint_box {layer x0 y0 x1 y1} {
    box [g $x0]um [g $y0]um [g $x1]um [g $y1]um
    paint $layer
}

# Contact centred on a point, longer in y (or in x) for the wider enclosure on two sides
proc via {layer x y size {long y}} {
    set half [expr {$size / 2.0}]
    set more [expr {$half + 0.03}]
    if {$long eq "x"} {
        paint_box $layer [expr {$x - $more}] [expr {$y - $half}] [expr {$x + $more}] [expr {$y + $half}]
    } else {
        paint_box $layer [expr {$x - $half}] [expr {$y - $more}] [expr {$x + $half}] [expr {$y + $more}]
    }
}

# Read a generated cell back for its terminal positions
proc shapes {cell} {
    set file [open $cell.mag]
    set layer ""
    set result [dict create]
    while {[gets $file line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x0 y0 x1 y1]} {
            dict lappend result $layer [list [expr {$x0 * 0.005}] [expr {$y0 * 0.005}] \
                                            [expr {$x1 * 0.005}] [expr {$y1 * 0.005}]]
        }
        if {[regexp {^string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> x0 y0 x1 y1]} {
            dict set result bbox [list [expr {$x0 * 0.005}] [expr {$y0 * 0.005}] \
                                      [expr {$x1 * 0.005}] [expr {$y1 * 0.005}]]
        }
    }
    close $file
    return $result
}

# Terminals of a MOSFET: gate pad above, strips left to right, all in cell coordinates
proc mos_terminals {geometry} {
    set gates {}
    dict for {layer rects} $geometry {
        if {[regexp {^[np](mos|short)} $layer]} {set gates [concat $gates $rects]}
    }
    set gx0 1e9; set gx1 -1e9; set dy1 -1e9
    foreach rect $gates {
        lassign $rect x0 y0 x1 y1
        set gx0 [expr {min($gx0, $x0)}]; set gx1 [expr {max($gx1, $x1)}]
        set dy1 [expr {max($dy1, $y1)}]
    }
    set strips {}
    foreach layer {ndiffc pdiffc} {
        if {![dict exists $geometry $layer]} continue
        foreach rect [dict get $geometry $layer] {
            lassign $rect x0 y0 x1 y1
            lappend strips [list [expr {($x0 + $x1) / 2.0}] $y0 $y1]
        }
    }
    set strips [lsort -real -index 0 $strips]
    set px0 1e9; set px1 -1e9; set py0 1e9; set py1 -1e9
    foreach rect [dict get $geometry metal1] {
        lassign $rect x0 y0 x1 y1
        if {$y0 >= $dy1 && $x0 >= $gx0 - 0.1 && $x1 <= $gx1 + 0.1} {
            set px0 [expr {min($px0, $x0)}]; set px1 [expr {max($px1, $x1)}]
            set py0 [expr {min($py0, $y0)}]; set py1 [expr {max($py1, $y1)}]
        }
    }
    return [list [list $px0 $py0 $px1 $py1] $strips]
}

# Copies of a device under numbered names
proc repeat {count device} {
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lappend result [lreplace $device 0 0 "[lindex $device 0]_$i"]
    }
    return $result
}

# Track order from the row outwards: in with a vssa track beside it, then the quiet bias
# nets, a vdda track, the switching nets, and out last. A shield slot left empty in a band
# still adds its spacing.
set quiet {ib ibf vbn vbnf vcp vcn vcpx vcnx ibx vbnx vgw vrep nb pa pax paxs nbx nbxs}

proc shielded {nets} {
    global quiet
    set result {}
    if {"in" in $nets} {lappend result in}
    lappend result vssa
    foreach net $nets {
        if {$net in $quiet} {lappend result $net}
    }
    lappend result vdda
    foreach net $nets {
        if {!($net in $quiet) && !($net in {in out vssa vdda})} {lappend result $net}
    }
    if {"out" in $nets} {lappend result out}
    return $result
}

# Rows of devices, top to bottom: name kind w l nf gate strip nets (alternating)
set rows {}

# Top sources around the mirror diodes, dummies at the ends
lappend rows [concat \
    [list {DP0 p 8 4 1 vdda vdda vdda}] \
    [repeat 9 {MPS p 8 4 1 ibf vdda fold}] \
    [list {MPR p 8 4 1 ib vdda ib} {MPA p 8 4 1 ibf vdda pa}] \
    [repeat 9 {MPSB p 8 4 1 ibf vdda fold}] \
    [list {DP1 p 8 4 1 vdda vdda vdda}]]

# Half units, narrow diodes and pfet decaps
lappend rows {
    {MPB p 4 4 1 ibf vdda vcn} {MPW p 3 4 1 ibf vdda vgw} {MPBX p 4 4 1 ibf vdda vcnx}
    {MPCB pl 0.42 8 1 vcp vdda vcp} {MPCBX pl 0.42 8 1 vcpx vdda vcpx}
    {MCIB p 20 20 1 ibf vdda vdda} {MCIBX p 8 8 1 ibx vdda vdda}
    {MCCP p 10 10 1 vcp vdda vdda} {MCCPX p 10 10 1 vcpx vdda vdda}
}

# Fold cascodes and boost sources
lappend rows [concat \
    [repeat 4 {MPC pl 2 0.5 1 vcp fold out}] \
    [repeat 8 {MPC2 pl 2 0.5 1 vcpx fold boostc}] \
    [repeat 8 {MPX p 2 0.5 1 ibx vdda boostp}] \
    [list {MPAC pl 2 0.5 1 vcp pa vbn} {MPXD p 2 0.5 1 ibx vdda ibx} \
          {MPAX p 2 0.5 1 ibx vdda pax} {MPACX pl 2 0.5 1 vcpx paxs vbnx} \
          {MOC pl 2 0.5 1 vcn out vssa}]]

# Input device between the sink units, dummies at the ends
lappend rows [concat \
    [list {DN0 n 12 4 1 vssa vssa vssa} {MNS_0 n 12 4 1 vbnf vssa sink} \
          {MNS_1 n 12 4 1 vbnf vssa sink} {MNB n 12 4 1 vbn vssa nb} \
          {DI0 nl 10 0.5 1 vssa vssa vssa}] \
    [repeat 10 {MI nl 10 0.5 1 in vssa fold}] \
    [list {DI1 nl 10 0.5 1 vssa vssa vssa} {MNXR n 12 4 1 vbnf vssa ibx} \
          {MNS_2 n 12 4 1 vbnf vssa sink} {MNS_3 n 12 4 1 vbnf vssa sink} \
          {DN1 n 12 4 1 vssa vssa vssa} {MFC n 1 0.5 1 vdda fold vdda}]]

# Sink cascodes, boost sinks and bias diodes
lappend rows [concat \
    [repeat 4 {MNC n 2 0.5 1 vcn sink out}] \
    [repeat 8 {MNC2 n 2 0.5 1 vcnx sink boostd}] \
    [repeat 8 {MNX n 4 0.5 1 vbnx vssa boostn}] \
    [list {MNBC n 2 0.5 1 vcn nb vbn} {MNBCX n 2 0.5 1 vcnx nbxs vbnx} \
          {MNBX n 4 0.5 1 vbnx vssa nbx} {MWR nl 4.7 0.5 1 vrep vssa vrep} \
          {MNP n 4 8 1 vbnf vssa vcp} {MNPX n 4 8 1 vbnf vssa vcpx} \
          {MNCB n 0.42 7 1 vcn vssa vcn} {MNCBX n 0.42 7 1 vcnx vssa vcnx}]]

# Nfet decaps, away from the logic
lappend rows {
    {MCBN n 20 20 1 vbnf vssa vssa} {MCBNX n 8 8 1 vbnx vssa vssa}
    {MCCN n 5 5 1 vcn vssa vssa} {MCCNX n 5 5 1 vcnx vssa vssa} {MCGW n 5 5 1 vgw vssa vssa}
}

# Bias filter resistors as serpentines; segment length leaves the total with its bends
lappend rows {
    {RIB r 0.35 18 2 - ib ibf} {RBN r 0.35 18 2 - vbn vbnf}
}

# Start-up switches beside the filters, in rows of their own so that no switching net
# crosses the filter tracks there
lappend rows {
    {MSBP p 0.42 0.15 1 settle_b ib ibf} {MSIP p 0.84 0.15 1 settle vdda settle_b}
    {MSUP p 0.42 8 1 ibf vdda st}
}
lappend rows {
    {MSBN n 0.42 0.15 1 settle ib ibf} {MSNN n 0.42 0.15 1 settle vbn vbnf}
    {MSIN n 0.42 0.15 1 settle vssa settle_b} {MSUN n 4 1 1 vbnf vssa st}
    {MSU n 0.42 1 1 st vssa vcp}
}

# Weak path diode stack, 82 fingers in three rows
foreach {name fingers} {MWD_0 27 MWD_1 27 MWD_2 28} {
    lappend rows [list [list $name n 0.42 4 $fingers vgw vrep vgw]]
}

# Pfet switches and logic
lappend rows {
    {MDLP p 0.42 0.15 1 rst vdda rdl} {MDBP p 0.84 0.15 1 rdl vdda rst_dl}
    {MBNP1 p 0.84 0.15 1 rst_b vdda bnor} {MBNP2 p 0.84 0.15 1 rst_dl bnor boost}
    {MBIP p 0.84 0.15 1 boost vdda boost_b} {MPXS p 4 0.15 1 boost_b boostp fold}
    {MPAXS p 0.5 0.15 1 vssa pax paxs}
    {MWP p 0.42 0.15 1 soft_b vgw gw} {MIP p 0.84 0.15 1 soft vdda soft_b}
    {MRIP p 0.84 0.15 1 rst vdda rst_b}
    {MGP0 p 0.42 0.15 1 g0_b out x0} {MGP1 p 0.42 0.15 1 g1_b out x1}
    {MGP2 p 0.42 0.15 1 g2_b out x2} {MGIP0 p 0.84 0.15 1 g0 vdda g0_b}
    {MGIP1 p 0.84 0.15 1 g1 vdda g1_b} {MGIP2 p 0.84 0.15 1 g2 vdda g2_b}
}

# Nfet switches and logic
lappend rows {
    {MDLN n 0.42 0.15 1 rst vssa rdx} {MDBN n 0.42 0.15 1 rdl vssa rst_dl}
    {MBNN1 n 0.42 0.15 1 rst_b vssa boost} {MBNN2 n 0.42 0.15 1 rst_dl vssa boost}
    {MBIN n 0.42 0.15 1 boost vssa boost_b}
    {MPCS n 1 0.15 1 boost out boostc} {MNCS n 1 0.15 1 boost boostd out}
    {MNXS n 2 0.15 1 boost boostn sink} {MNBXS n 0.42 0.25 1 vdda nbx nbxs}
    {MWN n 0.42 0.15 1 soft vgw gw} {MWO n 0.42 0.15 1 soft_b vssa gw}
    {MW n 0.42 4 1 gw in out}
    {MR n 1 0.15 1 rst in out} {MRD n 0.7 0.15 1 rst_b in in}
    {MIN n 0.42 0.15 1 soft vssa soft_b} {MRIN n 0.42 0.15 1 rst vssa rst_b}
    {MGN0 n 0.42 0.15 1 g0 x0 out} {MGN1 n 0.42 0.15 1 g1 x1 out} {MGN2 n 0.42 0.15 1 g2 x2 out}
    {MGO0 n 0.42 0.15 1 g0_b vssa x0} {MGO1 n 0.42 0.15 1 g1_b vssa x1}
    {MGO2 n 0.42 0.15 1 g2_b vssa x2}
    {MGIN0 n 0.42 0.15 1 g0 vssa g0_b} {MGIN1 n 0.42 0.15 1 g1 vssa g1_b}
    {MGIN2 n 0.42 0.15 1 g2 vssa g2_b}
}

# Boost delay resistor, with its capacitor beside it
lappend rows {
    {RDL r 0.35 16.3 6 - rdl rdx}
}

set TRACK 0.75
set VIA1 0.26
set VIA2 0.34
set VIA3 0.34
set DROP 0.2
set TRUNK_PITCH 1.0
set GAP 0.48

# Drops: net, x, y of the via1, direction (up to the band above, down to the band below)
set drops {}
set row_edges {}
set right 0.0
set top 0.0
set band_above {}
set band_below {}

foreach row $rows {
    # Generate every device of the row once to learn its size
    set placed {}
    set height 0.0
    foreach device $row {
        lassign $device name kind w l nf gate
        set model [dict get $models $kind]
        set key "$kind $w $l $nf"
        if {![info exists generated($key)]} {
            box 0 0 0 0
            if {$kind eq "r"} {
                magic::gencell sky130::$model $name w $w l $l nx $nf snake 1 \
                    guard 1 viagl 100 viagr 100
            } else {
                magic::gencell sky130::$model $name w $w l $l nf $nf m 1 \
                    guard 1 topc 1 botc 0 full_metal 1 viagl 100 viagr 100
            }
            set cell [instance list celldef $name]
            select cell $name
            delete
            writeall force
            set generated($key) $cell
            set geometry($cell) [shapes $cell]
        }
        set cell $generated($key)
        lassign [dict get $geometry($cell) bbox] bx0 by0 bx1 by1
        set height [expr {max($height, $by1 - $by0)}]
        lappend placed [list $device $cell]
    }

    # Nets of the two bands of this row
    set above {}
    set below {vdda vssa}
    foreach item $placed {
        lassign [lindex $item 0] name kind w l nf gate
        set nets [lrange [lindex $item 0] 6 end]
        if {$kind ne "r"} {lappend above $gate}
        foreach net $nets {lappend below $net}
    }
    set above [shielded [lsort -unique $above]]
    set below [shielded [lsort -unique $below]]
    set above_height [expr {[llength $above] * $TRACK + 0.8}]
    set below_height [expr {[llength $below] * $TRACK + 0.8}]
    if {[llength $above] == 0} {set above_height 0.8}
    set center [expr {$top - $above_height - $height / 2.0 - 0.6}]
    set row_top [expr {$center + $height / 2.0 + 0.6}]
    set row_bottom [expr {$center - $height / 2.0 - 0.6}]
    set tracks_above {}
    set i 0
    foreach net $above {
        dict set tracks_above $net [expr {$row_top + 0.4 + $TRACK * $i}]
        incr i
    }
    set tracks_below {}
    set i 0
    foreach net $below {
        dict set tracks_below $net [expr {$row_bottom - 0.4 - $TRACK * $i}]
        incr i
    }
    lappend band_above $tracks_above
    lappend band_below $tracks_below
    set band [expr {[llength $band_above] - 1}]

    # Place the row, one small gap between guard rings
    set x 0.0
    set first 1
    foreach item $placed {
        lassign $item device cell
        lassign $device name kind w l nf gate
        set nets [lrange $device 6 end]
        lassign [dict get $geometry($cell) bbox] bx0 by0 bx1 by1
        box [g $x]um [g [expr {$center - ($by1 - $by0) / 2.0}]]um [g $x]um [g [expr {$center - ($by1 - $by0) / 2.0}]]um
        getcell $cell
        identify $name
        set ox [expr {$x - $bx0}]
        set oy [expr {$center - ($by1 - $by0) / 2.0 - $by0}]

        # Bulk through the left guard ring side of the first device
        if {$first} {
            set rail [expr {$kind eq "p" || $kind eq "pl" ? "vdda" : "vssa"}]
            lappend drops [list $rail [expr {$ox + $bx0}] $oy down $band]
            set first 0
        }

        if {$kind eq "r"} {
            # The generator leaves the ends on li: add an mcon at the bottom of each end
            set index 0
            foreach pad [lsort -real -index 0 [dict get $geometry($cell) xpolycontact]] {
                lassign $pad x0 y0 x1 y1
                set px [expr {$ox + ($x0 + $x1) / 2.0}]
                set py [expr {$oy + $y0 + 0.3}]
                paint_box mcon [expr {$ox + $x0}] [expr {$py - 0.25}] [expr {$ox + $x1}] [expr {$py + 0.25}]
                lappend drops [list [lindex $nets $index] $px $py down $band]
                incr index
            }
        } else {
            lassign [mos_terminals $geometry($cell)] pad strips
            lassign $pad px0 py0 px1 py1
            # Join the gate pads of every finger; a short gate's pad is widened for met1 area
            set gx [expr {$ox + ($px0 + $px1) / 2.0}]
            set reach [expr {max(($px1 - $px0) / 2.0, 0.2)}]
            paint_box metal1 [expr {$gx - $reach}] [expr {$oy + $py0}] [expr {$gx + $reach}] [expr {$oy + $py1}]
            lappend drops [list $gate [expr {$ox + ($px0 + $px1) / 2.0}] [expr {$oy + ($py0 + $py1) / 2.0}] up $band]
            set index 0
            foreach strip $strips {
                lassign $strip sx sy0 sy1
                set net [lindex $nets [expr {$index % 2}]]
                lappend drops [list $net [expr {$ox + $sx}] [expr {$oy + $sy0 + 0.15}] down $band]
                incr index
            }
        }

        # Tie this guard ring to the one before it
        if {$x > 0} {
            paint_box metal1 [expr {$x - $GAP - 0.1}] [expr {$center - 0.2}] [expr {$x + 0.1}] [expr {$center + 0.2}]
        }
        set x [expr {$x + $bx1 - $bx0 + $GAP}]
    }
    if {[lindex $row 0 1] eq "r"} {
        set resistor_right $x
        set resistor_center $center
    }
    set right [expr {max($right, $x)}]
    set top [expr {$row_bottom - $below_height - 0.6}]
}

# Track of a net in the band above or below a row
proc band_track {net direction band} {
    global band_above band_below
    if {$direction eq "up"} {
        return [dict get [lindex $band_above $band] $net]
    }
    return [dict get [lindex $band_below $band] $net]
}

# Every via1, its met2 drop and the via2 onto the band track
set connections {}
foreach drop $drops {
    lassign $drop net x y direction band
    set ty [band_track $net $direction $band]
    # The gate pad is short in y, so its via is long in x
    if {$direction eq "up"} {
        via via1 $x $y $VIA1 x
    } else {
        via via1 $x $y $VIA1
    }
    set half [expr {$DROP / 2.0}]
    paint_box metal2 [expr {$x - $half}] [expr {min($y, $ty)}] [expr {$x + $half}] [expr {max($y, $ty)}]
    via via2 $x $ty $VIA2
    dict lappend connections "$net $direction $band" $x
}

# Trunks: every net on more than one track, and every port. The capacitor array's nets
# run in a zone right of the rows; every other trunk stands over its own drops, in the
# nearest free column, to keep the tracks short.
set ports {vdda vssa ib in out rst soft g0 g1 g2 settle}
set zone {x0 x1 x2 out vssa in}
set track_count [dict create]
set track_y [dict create]
set drop_x [dict create]
dict for {key xs} $connections {
    lassign $key net direction band
    set ty [band_track $net $direction $band]
    dict incr track_count $net
    dict lappend track_y $net $ty
    foreach x $xs {dict lappend drop_x $net $x}
}

# Boost delay capacitor beside the resistors, its lead at their mid-height
set cx [expr {$resistor_right + 4.0}]
set cy [expr {$resistor_center - 2.5}]
dict lappend track_y rdl [expr {$resistor_center - 0.2}]

set trunk_x [dict create]
set i 0
foreach net $zone {
    dict set trunk_x $net [expr {$right + 1.5 + $TRUNK_PITCH * $i}]
    incr i
}
set columns [dict create]
set spans {}
dict for {net count} $track_count {
    if {$net in $zone || !($count > 1 || $net in $ports || $net eq "rdl")} continue
    set ys [dict get $track_y $net]
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    lappend spans [list $net $low $high [expr {$high - $low}]]
}
foreach span [lsort -real -decreasing -index 3 $spans] {
    lassign $span net low high
    set xs [lsort -real [dict get $drop_x $net]]
    set wanted [expr {round([lindex $xs [expr {[llength $xs] / 2}]] - 1.0)}]
    # A trunk keeps one free column to its neighbours, two where either is a quiet net
    set calm [expr {$net in $quiet}]
    set found 0
    for {set step 0} {$step < 400} {incr step} {
        set column [expr {$wanted + ($step % 2 ? -($step + 1) / 2 : $step / 2)}]
        if {$column < 0 || $column > $right - 2.0} continue
        set free 1
        for {set near [expr {$column - 2}]} {$near <= $column + 2} {incr near} {
            if {![dict exists $columns $near]} continue
            foreach used [dict get $columns $near] {
                lassign $used a b other
                set reach [expr {$calm || $other ? 2 : 1}]
                if {abs($near - $column) <= $reach && $low < $b + 1.0 && $high > $a - 1.0} {
                    set free 0
                }
            }
        }
        if {$free} {
            set found 1
            break
        }
    }
    if {!$found} {error "no free trunk column for $net"}
    dict lappend columns $column [list $low $high $calm]
    dict set trunk_x $net [expr {1.0 + $column * $TRUNK_PITCH}]
}
set trunk_span [dict create]

proc reach {net y} {
    global trunk_span
    if {[dict exists $trunk_span $net]} {
        lassign [dict get $trunk_span $net] low high
        dict set trunk_span $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        dict set trunk_span $net [list $y $y]
    }
}
# Band tracks, each run to its trunk
dict for {key xs} $connections {
    lassign $key net direction band
    set ty [band_track $net $direction $band]
    set xs [lsort -real $xs]
    set x0 [lindex $xs 0]
    set x1 [lindex $xs end]

    # Merge the via2 pads of close drops of one net, leaving no notch between them
    foreach left [lrange $xs 0 end-1] next [lrange $xs 1 end] {
        if {$next - $left < 1.0} {
            foreach layer {metal2 metal3} {
                paint_box $layer $left [expr {$ty - 0.2}] $next [expr {$ty + 0.2}]
            }
        }
    }
    if {[dict exists $trunk_x $net]} {
        set tx [dict get $trunk_x $net]
        set x0 [expr {min($x0, $tx)}]
        set x1 [expr {max($x1, $tx)}]
        via via3 $tx $ty $VIA3
        reach $net $ty
    }
    # Tracks are as tall as the via pads, and long enough for the met3 area rule
    set half [expr {$VIA2 / 2.0}]
    set x1 [expr {max($x1, $x0 + 0.5)}]
    paint_box metal3 [expr {$x0 - $half}] [expr {$ty - 0.2}] [expr {$x1 + $half}] [expr {$ty + 0.2}]
}

# A met2 lead from the capacitors, up through via2 and via3 onto its trunk
proc lead {net x y} {
    global trunk_x VIA2 VIA3
    set tx [dict get $trunk_x $net]
    paint_box metal2 [expr {min($tx - 0.15, $x)}] [expr {$y - 0.1}] [expr {max($tx + 0.15, $x)}] [expr {$y + 0.1}]
    via via2 $tx $y $VIA2
    paint_box metal3 [expr {$tx - 0.17}] $y [expr {$tx + 0.17}] [expr {$y + 0.6}]
    via via3 $tx [expr {$y + 0.6}] $VIA3
    reach $net [expr {$y + 0.6}]
}

# MIM array: 18 units of 1 x 1 um inside a ring of dummy units
set PX 2.9
set PY 3.0
set NC 6
set NR 3
set ax [expr {$right + 1.5 + $TRUNK_PITCH * [llength $zone] + 3.0}]
set ay [expr {$top - 2.5 - ($NR + 2) * $PY}]
set units {
    3 {out out out out out out}
    2 {out out out out out x0}
    1 {x1 x1 x2 x2 x2 x2}
}
proc unit {x y} {
    paint_box mimcap $x $y [expr {$x + 1}] [expr {$y + 1}]
    paint_box mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + 0.8}] [expr {$y + 0.8}]
}
foreach {r nets} $units {
    set y [expr {$ay + $r * $PY}]
    set lead_a {}
    set lead_b {}
    set c 1
    foreach net $nets {
        set x [expr {$ax + $c * $PX}]
        paint_box metal3 [expr {$x - 0.14}] [expr {$y - 0.64}] [expr {$x + 1.14}] [expr {$y + 1.14}]
        unit $x $y
        via via2 [expr {$x + 0.5}] [expr {$y - 0.45}] $VIA2
        if {$net eq [lindex $nets 0]} {
            lappend lead_a [expr {$x + 0.5}]
        } else {
            paint_box metal2 [expr {$x + 0.4}] [expr {$y - 1.05}] [expr {$x + 0.6}] [expr {$y - 0.45}]
            lappend lead_b [expr {$x + 0.5}]
        }
        incr c
    }
    lead [lindex $nets 0] [tcl::mathfunc::max {*}$lead_a] [expr {$y - 0.45}]
    if {[llength $lead_b]} {
        lead [lindex $nets end] [tcl::mathfunc::max {*}$lead_b] [expr {$y - 1.05}]
    }
}

# Top plates of the active units on in, joined by narrow straps so that little met4
# lies over the bottom plate margins and leads, with a lane to the in trunk
for {set r 1} {$r <= $NR} {incr r} {
    set y [expr {$ay + $r * $PY}]
    for {set c 1} {$c <= $NC} {incr c} {
        set x [expr {$ax + $c * $PX}]
        paint_box metal4 [expr {$x + 0.15}] [expr {$y + 0.15}] [expr {$x + 0.85}] [expr {$y + 0.85}]
    }
    paint_box metal4 [expr {$ax + $PX}] [expr {$y + 0.3}] [expr {$ax + $NC * $PX + 1}] [expr {$y + 0.7}]
}
paint_box metal4 [expr {$ax + $PX + 0.3}] [expr {$ay + $PY}] [expr {$ax + $PX + 0.7}] [expr {$ay + $NR * $PY + 1}]
set lane [expr {$ay + 2 * $PY + 1.75}]
paint_box metal4 [expr {[dict get $trunk_x in] - 0.2}] [expr {$lane - 0.25}] [expr {$ax + $PX + 0.7}] [expr {$lane + 0.25}]
reach in $lane

# Dummy ring, both plates on vssa
set x1 [expr {$ax + ($NC + 1) * $PX}]
set y1 [expr {$ay + ($NR + 1) * $PY}]
for {set c 0} {$c <= $NC + 1} {incr c} {
    for {set r 0} {$r <= $NR + 1} {incr r} {
        if {$c == 0 || $c == $NC + 1 || $r == 0 || $r == $NR + 1} {
            unit [expr {$ax + $c * $PX}] [expr {$ay + $r * $PY}]
        }
    }
}
paint_box metal3 [expr {$ax - 0.74}] [expr {$ay - 0.74}] [expr {$x1 + 1.74}] [expr {$ay + 1.14}]
paint_box metal3 [expr {$ax - 0.74}] [expr {$y1 - 0.14}] [expr {$x1 + 1.74}] [expr {$y1 + 1.74}]
paint_box metal3 [expr {$ax - 0.74}] [expr {$ay - 0.74}] [expr {$ax + 1.14}] [expr {$y1 + 1.74}]
paint_box metal3 [expr {$x1 - 0.14}] [expr {$ay - 0.74}] [expr {$x1 + 1.74}] [expr {$y1 + 1.74}]
paint_box metal4 $ax $ay [expr {$x1 + 1}] [expr {$ay + 1}]
paint_box metal4 $ax $y1 [expr {$x1 + 1}] [expr {$y1 + 1}]
paint_box metal4 $x1 $ay [expr {$x1 + 1}] [expr {$y1 + 1}]
paint_box metal4 $ax $ay [expr {$ax + 1}] [expr {$ay + 2 * $PY + 1}]
paint_box metal4 $ax [expr {$ay + 3 * $PY}] [expr {$ax + 1}] [expr {$y1 + 1}]
foreach {x y} [list $ax [expr {$ay + $PY - 1}] $ax [expr {$y1 - 1}] $x1 [expr {$ay + $PY - 1}] \
                   $x1 [expr {$y1 - 1}]] {
    via via3 [expr {$x + 0.5}] [expr {$y + 0.5}] $VIA3
}
via via2 [expr {$ax - 0.45}] [expr {$ay + 0.5}] $VIA2
lead vssa [expr {$ax - 0.45}] [expr {$ay + 0.5}]

# Boost delay capacitor, top plate on rdl
set side 3.85
paint_box metal3 [expr {$cx - 0.14}] [expr {$cy - 0.64}] [expr {$cx + $side + 0.14}] [expr {$cy + $side + 0.14}]
paint_box mimcap $cx $cy [expr {$cx + $side}] [expr {$cy + $side}]
paint_box mimcc [expr {$cx + 0.2}] [expr {$cy + 0.2}] [expr {$cx + $side - 0.2}] [expr {$cy + $side - 0.2}]
paint_box metal4 $cx $cy [expr {$cx + $side}] [expr {$cy + $side}]
paint_box metal4 [expr {$cx - 2.2}] [expr {$cy + 1.4}] $cx [expr {$cy + 2.0}]
paint_box metal3 [expr {$cx - 2.8}] [expr {$cy + 1.4}] [expr {$cx - 1.8}] [expr {$cy + 2.0}]
via via3 [expr {$cx - 2.03}] [expr {$cy + 1.7}] $VIA3
via via2 [expr {$cx - 2.55}] [expr {$cy + 1.7}] $VIA2
lead rdl [expr {$cx - 2.55}] [expr {$cy + 1.7}]
via via2 [expr {$cx + 1.0}] [expr {$cy - 0.45}] $VIA2
lead vssa [expr {$cx + 1.0}] [expr {$cy - 0.45}]

# Trunks on metal4, ports labelled at their top
set number 1
dict for {net span} $trunk_span {
    lassign $span low high
    set tx [dict get $trunk_x $net]
    paint_box metal4 [expr {$tx - 0.2}] [expr {$low - 0.2}] [expr {$tx + 0.2}] [expr {$high + 0.2}]
}
foreach net $ports {
    set tx [dict get $trunk_x $net]
    set high [lindex [dict get $trunk_span $net] 1]
    box [g [expr {$tx - 0.2}]]um [g [expr {$high - 0.2}]]um [g [expr {$tx + 0.2}]]um [g [expr {$high + 0.2}]]um
    label $net c metal4
    select area label
    port make $number
    incr number
}

select top cell
writeall force
gds write csa.gds
quit -noprompt
