# Discriminator layout

load disc
units microns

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

# Rows from the bottom, each device as name, kind, source, gate, drain.
# A dummy (DUM) has every terminal on its rail.
set rows {
    {{MEN nmin vssa en enb} {MSD nmin vssa enb ens} {MBS nsw ib ens pb} {MOE nmin vssa enb o1}
     {MHN nmin vssa o1 hb} {MAN nmin vssa arm armb} {MNN1 nmin vssa hb hit} {MNN2 nmin vssa armb hit}
     {MCS ncap vssa ens vssa}}
    {{DUM nload} {MC1 nload vssa tn pc} {MLA2 nload vssa tp tp} {MLB2 nload vssa tn tn}
     {MO1 nload vssa tp o1} {MLA1 nload vssa tp tp} {MLB1 nload vssa tn tn} {MO0 nload vssa tp o1}
     {MLB0 nload vssa tn tn} {MLA0 nload vssa tp tp} {MC0 nload vssa tn pc} {DUM nload}}
    {{DUM ptail} {MT2 ptail vdda pb tail} {MT1 ptail vdda pb tail} {MB ptail vdda pb pb}
     {MT0 ptail vdda pb tail} {DUM ptail} {MPC pmir vdda pc pc} {MPO pmir vdda pc o1}}
    {{DUM pin} {MIP1 pin tail inp tp} {MIN1 pin tail vthr tn} {DUM pin}}
    {{DUM pin} {MIN0 pin tail vthr tn} {MIP0 pin tail inp tp} {DUM pin}}
    {{MEP pmin vdda en enb} {MBU pmin vdda en pb} {MHP pmin vdda o1 hb} {MAP pmin vdda arm armb}
     {MNP1 psw vdda hb nx} {MNP2 psw nx armb hit} {MSU1 pslow vdda enb su1} {MSU2 pslow su1 enb su2}}
    {{MSU3 pslow su2 enb su3} {MSU4 pslow su3 enb su4} {MSU5 pslow su4 enb su5}
     {MSU6 pslow su5 enb ens}}
}

set ports {vdda vssa ib en arm inp vthr tp tn hit}
set left 0.0
set pitch 0.9
set spinepitch 0.7

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Place the devices row by row, abutting their guard rings, and note each
# terminal as a stub: band, net, x and y of its contact, and the pad's shape
set stubs {}
set bottom 0.0
set row 0
set tops {}
set count 0
foreach devices $rows {
    set x $left
    set top $bottom
    foreach device $devices {
        lassign $device name type source gate drain
        lassign $kind($type) generator w l
        set rail [expr {[string index $generator 0] eq "p" ? "vdda" : "vssa"}]
        if {$name eq "DUM"} {
            set name DUM[incr count]
            lassign [list $rail $rail $rail] source gate drain
        }
        set halfw [expr {$l / 2.0 + 0.715}]
        if {$rail eq "vdda"} {
            lassign {0.655 0.14 -0.18} ring gatey stripy
        } else {
            lassign {0.63 0.12 -0.155} ring gatey stripy
        }
        set halfh [expr {$w / 2.0 + $ring}]
        set gatey [expr {$w / 2.0 + $gatey}]
        box ${x}um ${bottom}um ${x}um ${bottom}um
        magic::gencell sky130::sky130_fd_pr__$generator X$name w $w l $l nf 1 m 1 \
            guard 1 glc 0 grc 0 topc 1 botc 0 full_metal 1 viagt 100 viagb 0 viagl 0 viagr 0
        set cx [expr {$x + $halfw}]
        set cy [expr {$bottom + $halfh}]

        # Join the top guard bars of neighbours of equal height
        if {$x > $left && abs($halfh - $lasth) < 1e-6} {
            rect metal1 [expr {$x - 0.05}] [expr {$cy + $halfh - 0.115}] \
                [expr {$x + 0.05}] [expr {$cy + $halfh + 0.115}]
        }
        set lasth $halfh
        set side [expr {$l / 2.0 + 0.145}]
        lappend stubs [list up$row $gate $cx [expr {$cy + $gatey}] flat]
        lappend stubs [list up$row $rail [expr {$cx - $halfw + 0.2}] [expr {$cy + $halfh}] flat]
        lappend stubs [list down$row $source [expr {$cx - $side}] [expr {$cy + $stripy}] tall]
        lappend stubs [list down$row $drain [expr {$cx + $side}] [expr {$cy + $stripy}] tall]
        set x [expr {$x + 2 * $halfw}]
        set top [expr {max($top, $bottom + 2 * $halfh)}]
    }
    lappend tops $top

    # Give each net of the bands around this row its own track
    foreach band [list down$row up$row] {
        set nets($band) {}
        foreach stub $stubs {
            lassign $stub where net
            if {$where eq $band && [lsearch $nets($band) $net] < 0} {
                lappend nets($band) $net
            }
        }
    }
    set index 0
    foreach net $nets(down$row) {
        set tracky(down$row,$net) [expr {$bottom - 0.7 - $index * $pitch}]
        incr index
    }
    set index 0
    foreach net $nets(up$row) {
        set tracky(up$row,$net) [expr {$top + 0.7 + $index * $pitch}]
        incr index
    }

    # Leave room for this row's upper band and the next row's lower band
    set next [expr {$row + 1}]
    if {$next < [llength $rows]} {
        set below {}
        foreach device [lindex $rows $next] {
            lassign $device name type source gate drain
            if {$name eq "DUM"} {
                set rail [expr {[string index [lindex $kind($type) 0] 0] eq "p" ? "vdda" : "vssa"}]
                lassign [list $rail $rail] source drain
            }
            foreach net [list $source $drain] {
                if {[lsearch $below $net] < 0} {lappend below $net}
            }
        }
        set bottom [expr {$top + 1.4 + ([llength $nets(up$row)] + [llength $below] - 1) * $pitch}]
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

# Give every net that has more than one track a metal2 spine on the left
set spines {}
foreach key [lsort [array names tracky]] {
    set net [lindex [split $key ,] 1]
    lappend ys($net) $tracky($key)
    if {[lsearch $spines $net] < 0} {lappend spines $net}
}
set index 0
foreach net $spines {
    if {[llength $ys($net)] > 1 || [lsearch $ports $net] >= 0} {
        set spinex($net) [expr {$left - 1.0 - $index * $spinepitch}]
        incr index
    }
}

# Run each track from its spine to its last stub
foreach key [array names tracky] {
    set net [lindex [split $key ,] 1]
    set ty $tracky($key)
    set xs $reach($key)
    if {[info exists spinex($net)]} {
        lappend xs $spinex($net)
        rect via2 [expr {$spinex($net) - 0.14}] [expr {$ty - 0.14}] \
            [expr {$spinex($net) + 0.14}] [expr {$ty + 0.14}]
    }
    rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$ty - 0.2}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$ty + 0.2}]
}
foreach net [array names spinex] {
    rect metal2 [expr {$spinex($net) - 0.14}] [expr {[tcl::mathfunc::min {*}$ys($net)] - 0.185}] \
        [expr {$spinex($net) + 0.14}] [expr {[tcl::mathfunc::max {*}$ys($net)] + 0.185}]
}

# Label the ports on their spines
set number 0
foreach net $ports {
    set x $spinex($net)
    box [expr {$x - 0.14}]um [tcl::mathfunc::min {*}$ys($net)]um \
        [expr {$x + 0.14}]um [tcl::mathfunc::max {*}$ys($net)]um
    label $net c metal2
    select area label
    port make [incr number]
}

select top cell
writeall force
gds write disc.gds
quit -noprompt
