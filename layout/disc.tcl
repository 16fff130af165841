# Discriminator layout

load disc

# Generator, W and L of each device kind
array set kind {
    nmin  {nfet_01v8 0.42 0.15}
    nsw   {nfet_01v8 1 0.15}
    nload {nfet_01v8 1 2}
    ncap  {nfet_01v8 8 8}
    pmin  {pfet_01v8 0.42 0.15}
    psw   {pfet_01v8 1 0.15}
    pslow {pfet_01v8 0.42 8}
    ptail {pfet_01v8_lvt 4 2}
    pmir  {pfet_01v8_lvt 1 2}
    pin   {pfet_01v8_lvt 8 1}
}

# Rows from the bottom, each as its left edge and its devices: name, kind,
# source, gate, drain. A dummy (DUM) has every terminal on its rail, and GAP
# leaves room between threshold implants.
set rows {
    {0 {{MCS ncap vssa ens vssa}}}
    {11 {{MEP pmin vdda en enb} {MBU pmin vdda en pb} {MAP pmin vdda arm armb}
         {MNP1 psw vdda hb nx} {MNP2 psw nx armb hit}}}
    {9.3 {{MEN nmin vssa en enb} {MSD nmin vssa enb ens} {MBS nsw ib ens pb} {MAN nmin vssa arm armb}
          {MNN1 nmin vssa hb hit} {MNN2 nmin vssa armb hit}}}
    {11.64 {{MPC pmir vdda pc pc flip} {MPO pmir vdda pc o1 flip} {MHP pmin vdda o1 hb} {GAP 2.0}
            {MHN nmin vssa o1 hb} {MOE nmin o1 enb vssa flip}}}
    {0 {{DUM nload} {MC1 nload vssa tn pc} {MLA2 nload vssa tp tp} {MLB2 nload vssa tn tn}
        {MLB1 nload vssa tn tn} {MO1 nload vssa tp o1} {MO0 nload o1 tp vssa} {MLA1 nload vssa tp tp}
        {MLA0 nload vssa tp tp} {MLB0 nload vssa tn tn} {MC0 nload vssa tn pc} {DUM nload}}}
    {10.29 {{DUM ptail} {MT2 ptail vdda pb tail} {MT1 ptail vdda pb tail} {MB ptail vdda pb pb}
            {MT0 ptail vdda pb tail} {DUM ptail}}}
    {15.72 {{DUM pin} {DUM pin} {DUM pin} {DUM pin}}}
    {15.72 {{DUM pin} {MIP1 pin tail inp tp} {MIN1 pin tail vthr tn} {DUM pin}}}
    {15.72 {{DUM pin} {MIN0 pin tail vthr tn} {MIP0 pin tail inp tp} {DUM pin}}}
    {15.72 {{DUM pin} {DUM pin} {DUM pin} {DUM pin}}}
    {0 {{MSU1 pslow vdda enb su1} {MSU2 pslow su1 enb su2} {MSU3 pslow su2 enb su3}}}
    {0 {{MSU4 pslow su3 enb su4} {MSU5 pslow su4 enb su5} {MSU6 pslow su5 enb ens}}}
}

# Tracks nearest the row go to the slow, high-impedance nodes first
set first {o1 pc hb tp tn tail}

# The loads reach o1 on the track of the row below them, which saves o1 a spine
set joined {o1}

set ports {vdda vssa ib en arm inp vthr tp tn hit}
set pitch 0.7
set spinepitch 0.7

# Terminals of a row entry, with every terminal of a dummy on its rail
proc terminals {device} {
    global kind
    lassign $device name type source gate drain flip
    if {$name eq "DUM"} {
        set rail [expr {[string index [lindex $kind($type) 0] 0] eq "p" ? "vdda" : "vssa"}]
        lassign [list $rail $rail $rail] source gate drain
    }
    return [list $name $type $source $gate $drain [expr {$flip eq "flip"}]]
}

proc byfirst {first a b} {
    set i [lsearch $first $a]
    set j [lsearch $first $b]
    if {$i < 0} {set i 99}
    if {$j < 0} {set j 99}
    return [expr {$i - $j}]
}

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Place the devices row by row, abutting their guard rings, and note each
# terminal as a stub: band, net, x and y of its contact, and the pad's shape
set stubs {}
set bottom 0.0
set row 0
set count 0
foreach line $rows {
    lassign $line left devices
    set x $left
    set top $bottom
    set lasth 0
    foreach device $devices {
        lassign [terminals $device] name type source gate drain flip
        if {$name eq "GAP"} {
            set x [expr {$x + $type}]
            set lasth 0
            continue
        }
        lassign $kind($type) generator w l
        set rail [expr {[string index $generator 0] eq "p" ? "vdda" : "vssa"}]
        if {$name eq "DUM"} {
            set name DUM[incr count]
        }
        set halfw [expr {$l / 2.0 + 0.715}]
        if {$rail eq "vdda"} {
            lassign {0.655 0.14 -0.18} ring gatey stripy
        } else {
            lassign {0.63 0.12 -0.155} ring gatey stripy
        }
        set halfh [expr {$w / 2.0 + $ring}]
        set gatey [expr {$w / 2.0 + $gatey}]

        # Flip a device whose gate is wanted below it and its source and drain above
        if {$flip} {
            set contacts {topc 0 botc 1 viagt 0 viagb 100}
            lassign [list -1 down$row up$row] sign gateband sideband
        } else {
            set contacts {topc 1 botc 0 viagt 100 viagb 0}
            lassign [list 1 up$row down$row] sign gateband sideband
        }
        box ${x}um ${bottom}um ${x}um ${bottom}um
        magic::gencell sky130::sky130_fd_pr__$generator X$name w $w l $l nf 1 m 1 \
            guard 1 glc 0 grc 0 full_metal 1 viagl 0 viagr 0 {*}$contacts
        set cx [expr {$x + $halfw}]
        set cy [expr {$bottom + $halfh}]
        set bar [expr {$cy + $sign * $halfh}]

        # Join the body bars of neighbours of equal height and side
        if {$x > $left && abs($sign * $halfh - $lasth) < 1e-6} {
            rect metal1 [expr {$x - 0.05}] [expr {$bar - 0.115}] [expr {$x + 0.05}] [expr {$bar + 0.115}]
        }
        set lasth [expr {$sign * $halfh}]
        set side [expr {$l / 2.0 + 0.145}]
        set stripy [expr {$cy + $sign * ($stripy - $w / 2.0 + 0.16)}]
        lappend stubs [list $gateband $gate $cx [expr {$cy + $sign * $gatey}] flat]
        lappend stubs [list $gateband $rail [expr {$cx - $halfw + 0.2}] $bar flat]
        lappend stubs [list $sideband $source [expr {$cx - $side}] $stripy tall]
        lappend stubs [list $sideband $drain [expr {$cx + $side}] $stripy tall]
        set x [expr {$x + 2 * $halfw}]
        set top [expr {max($top, $bottom + 2 * $halfh)}]
    }

    # Run the joined nets' lower stubs on to the track of the row below
    if {$row > 0} {
        set below up[expr {$row - 1}]
        foreach index [lsearch -all -index 0 $stubs down$row] {
            set net [lindex $stubs $index 1]
            if {[lsearch $joined $net] >= 0 && [lsearch $nets($below) $net] >= 0} {
                lset stubs $index 0 $below
            }
        }
    }

    # Give each net of the bands around this row its own track
    foreach band [list down$row up$row] {
        set nets($band) {}
        foreach stub $stubs {
            lassign $stub where net
            if {$where eq $band && [lsearch $nets($band) $net] < 0} {
                lappend nets($band) $net
            }
        }
        set nets($band) [lsort -command [list byfirst $first] $nets($band)]
    }
    set index 0
    foreach net $nets(down$row) {
        set tracky(down$row,$net) [expr {$bottom - 0.45 - $index * $pitch}]
        incr index
    }
    set index 0
    foreach net $nets(up$row) {
        set tracky(up$row,$net) [expr {$top + 0.45 + $index * $pitch}]
        incr index
    }

    # Leave room for this row's upper band and the next row's lower band
    set next [expr {$row + 1}]
    if {$next < [llength $rows]} {
        set below {}
        foreach device [lindex $rows $next 1] {
            lassign [terminals $device] name type source gate drain flip
            if {$name eq "GAP"} continue
            set sides [list $source $drain]
            if {$flip} {
                set sides [list $gate [expr {[string index [lindex $kind($type) 0] 0] eq "p" ? "vdda" : "vssa"}]]
            }
            foreach net $sides {
                if {[lsearch $below $net] < 0} {lappend below $net}
            }
        }
        set bottom [expr {$top + 0.9 + ([llength $nets(up$row)] + [llength $below] - 1) * $pitch}]
    }
    incr row
}

# Draw each stub in metal2 from its via1 to its track
foreach stub $stubs {
    lassign $stub band net x y shape
    set ty $tracky($band,$net)
    if {$shape eq "tall"} {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        rect metal1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.14}] [expr {min($y - 0.16, $ty - 0.185)}] \
        [expr {$x + 0.14}] [expr {max($y + 0.16, $ty + 0.185)}]
    rect via2 [expr {$x - 0.14}] [expr {$ty - 0.14}] [expr {$x + 0.14}] [expr {$ty + 0.14}]
    lappend reach($band,$net) $x
}

# Give every net with tracks in several bands a metal4 spine near the middle
# of its stubs, keeping the spines apart
set spines {}
foreach key [array names tracky] {
    set net [lindex [split $key ,] 1]
    lappend ys($net) $tracky($key)
    foreach x $reach($key) {lappend xs($net) $x}
}
foreach net [array names ys] {
    if {[llength $ys($net)] > 1} {
        set sorted [lsort -real $xs($net)]
        lappend spines [list $net [lindex $sorted [expr {[llength $sorted] / 2}]]]
    }
}
set last -1e9
foreach spine [lsort -real -index 1 $spines] {
    lassign $spine net x
    set x [expr {max($x, $last + $spinepitch)}]
    set spinex($net) $x
    set last $x
}

# Run each track from its last stub to its spine
foreach key [array names tracky] {
    set net [lindex [split $key ,] 1]
    set ty $tracky($key)
    set ends $reach($key)
    if {[info exists spinex($net)]} {
        set x $spinex($net)
        lappend ends $x
        rect via3 [expr {$x - 0.16}] [expr {$ty - 0.16}] [expr {$x + 0.16}] [expr {$ty + 0.16}]
    }
    set x1 [expr {[tcl::mathfunc::min {*}$ends] - 0.2}]
    set x2 [expr {max([tcl::mathfunc::max {*}$ends] + 0.2, $x1 + 0.7)}]
    rect metal3 $x1 [expr {$ty - 0.2}] $x2 [expr {$ty + 0.2}]
}
foreach net [array names spinex] {
    rect metal4 [expr {$spinex($net) - 0.2}] [expr {[tcl::mathfunc::min {*}$ys($net)] - 0.2}] \
        [expr {$spinex($net) + 0.2}] [expr {[tcl::mathfunc::max {*}$ys($net)] + 0.2}]
}

# Label the ports on their spines, or on their one track
set number 0
foreach net $ports {
    if {[info exists spinex($net)]} {
        set x $spinex($net)
        box [expr {$x - 0.2}]um [tcl::mathfunc::min {*}$ys($net)]um \
            [expr {$x + 0.2}]um [tcl::mathfunc::max {*}$ys($net)]um
        label $net c metal4
    } else {
        set key [lsearch -inline [array names tracky] *,$net]
        set x [lindex $reach($key) 0]
        box [expr {$x - 0.2}]um [expr {$tracky($key) - 0.2}]um \
            [expr {$x + 0.2}]um [expr {$tracky($key) + 0.2}]um
        label $net c metal3
    }
    select area label
    port make [incr number]
}

select top cell
writeall force
gds write disc.gds
quit -noprompt
