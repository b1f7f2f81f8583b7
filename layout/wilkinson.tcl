# ============================================================================
# wilkinson.tcl     Magic layout of the Wilkinson core
# ============================================================================

# R_W length in um, set with the conversion gain
set rw_length 106

# Devices sit in rows with their gates at the bottom. Each row sends its
# drains and sources up, on metal1 stubs, to metal2 tracks in the channel
# above, and its gates down to the channel below. A track spans only the
# stubs of its net, and metal3 risers beside the devices join the tracks of
# one net in different channels.

set pitch 0.6
set ports {SH VBL INTEG RUN CLAMP VCL CW X XS IB VDD VSS}
set risers {}

# ---------------------------------------------------------------- drawing
# on the 5 nm grid, in um
proc um {value} { format %.3fum [expr {round($value * 200) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Centres go on the grid first, so that a via keeps its full width.
proc ongrid {value} { expr {round($value * 200) / 200.0} }

proc square {layer x y half} {
    set x [ongrid $x]
    set y [ongrid $y]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via {x y args} {
    foreach cut $args {
        switch $cut {
            via1 { square metal1 $x $y 0.16; square metal2 $x $y 0.16; square via1 $x $y 0.13 }
            via2 { square metal2 $x $y 0.19; square metal3 $x $y 0.19; square via2 $x $y 0.14 }
            via3 { square metal3 $x $y 0.19; square metal4 $x $y 0.19; square via3 $x $y 0.16 }
        }
    }
}

# Moves an instance so that the centre of its bounding box lands on x, y.
proc centre {name x y} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [um [expr {$x - ($x2 - $x1) / 400.0}]] [um [expr {$y - ($y2 - $y1) / 400.0}]]
    select clear
}

# ---------------------------------------------------------------- channels, stubs and risers
proc channel {name y nets} {
    foreach net $nets {
        set ::track($name,$net) $y
        set y [expr {$y + $::pitch}]
    }
    return $y
}

proc stub {x y channel net} {
    set x  [ongrid $x]
    set ty $::track($channel,$net)
    rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $ty
    via $x $ty via1
    lappend ::reach($channel,$net) $x
}

# A metal3 line at x through the tracks of one net in the channels listed
proc riser {net x channels} {
    set x [ongrid $x]
    foreach channel $channels {
        lappend ::reach($channel,$net) $x
    }
    lappend ::risers [list $net $x $channels]
}

# A port is labelled on a riser of its net, or on a pad of its own over the
# net's track.
proc pin {net x channel {pad 1}} {
    lappend ::reach($channel,$net) $x
    set ::pin($net) [list $x $::track($channel,$net) $pad]
}

# ---------------------------------------------------------------- devices
proc row {x base below above} {
    array set ::row [list x $x base $base below $below above $above]
}

# Gate at the bottom; strips lists the net of each diffusion strip, left to right.
proc fet {name kind w l nf gate strips args} {
    set pitch [expr {$l + 0.29}]
    set half  [expr {$nf * $pitch / 2.0 + 0.57}]
    set x     [expr {$::row(x) + $half}]
    set base  $::row(base)
    set ::row(x) [expr {$x + $half + 0.6}]
    if {$kind eq "nfet"} {
        set y [expr {$base + $w / 2.0 + 0.63}]
        set top [expr {$base + $w + 0.785}]
        set gy [expr {$base + 0.51}]
    } else {
        set y [expr {$base + $w / 2.0 + 0.655}]
        set top [expr {$base + $w + 0.835}]
        set gy [expr {$base + 0.515}]
    }

    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${kind}_01v8 $name \
        w $w l $l nf $nf topc 0 botc 1 {*}$args
    centre $name $x $y
    set ::ring($name) [list [expr {$x - $half}] $y]

    if {$nf > 1} {
        set reach [expr {($nf - 1) * $pitch / 2.0 + max($l / 2.0 - 0.02, 0.145)}]
        rect metal1 [expr {$x - $reach}] [expr {$gy - 0.115}] [expr {$x + $reach}] [expr {$gy + 0.115}]
    }
    stub $x $gy $::row(below) $gate

    set k 0
    foreach net $strips {
        stub [expr {$x + ($k - $nf / 2.0) * $pitch}] [expr {$top - 0.2}] $::row(above) $net
        incr k
    }
}

# Ties the guard ring of a device drawn with viagl to a net above the row.
proc tap {name net} {
    lassign $::ring($name) x y
    stub $x $y $::row(above) $net
}

# Lies along x; ends lists the nets of the left and right contacts, which
# go to the tracks of channel.
proc resistor {name w l ends channel} {
    set half [expr {$l / 2.0 + 2.645}]
    set x    [expr {$::row(x) + $half}]
    set y    [expr {$::row(base) + $w / 2.0 + 0.565}]
    set ::row(x) [expr {$x + $half + 0.6}]

    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]] $name \
        w $w l $l guard 1 full_metal 1 vias 1
    select cell $name
    rotate 90
    centre $name $x $y

    set end [expr {$l / 2.0 + 0.9975}]
    stub [expr {$x - $end}] $y $channel [lindex $ends 0]
    stub [expr {$x + $end}] $y $channel [lindex $ends 1]
}

# Both plates leave past the lower (side -1) or upper (side 1) edge of the
# capacitor for the tracks of a channel there. The top plate leaves at
# offset from the centre of the capacitor.
proc mim {name w x y top bottom channel side offset} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $w
    centre $name $x $y
    set plate [expr {$y + $side * ($w / 2.0 + 0.2)}]
    set land  [expr {$plate + $side * 1.4}]

    set cx [expr {$x - 0.73 + $offset}]
    rect metal4 [expr {$cx - 0.5}] [expr {$land + $side * 0.19}] \
        [expr {$cx + 0.5}] [expr {$y + $side * ($w / 2.0 - 0.5)}]
    rect metal3 [expr {$cx - 0.3}] [expr {$land - 0.25}] [expr {$cx + 0.3}] [expr {$land + 0.25}]
    via $cx $land via3 via2 via1
    stub $cx $land $channel $top

    set bx [expr {$x - $w / 2.0 - 0.63}]
    rect metal3 [expr {$bx - 0.3}] [expr {$land + $side * 0.19}] [expr {$bx + 0.3}] [expr {$plate - $side * 0.1}]
    via $bx $land via2 via1
    stub $bx $land $channel $bottom
}

# ---------------------------------------------------------------- floor plan
# A row is as tall as its tallest device: w + 1.26 for an nfet, w + 1.31
# for a pfet, and w + 1.13 for a resistor on its side. Between two rows the
# strips of the lower row keep to the lower channel and the gates of the
# upper row to the upper one, so that their stubs never meet.
drc off
load wilkinson

set y 0.5
set rs_row $y;                      set y [expr {$rs_row + 0.69 + 1.13 + $pitch}]
set y [channel g1 $y {TAIL2 TAIL1}]
set y [channel g2 $y {VSS IB}]
set bias_row $y;                    set y [expr {$bias_row + 5 + 1.26 + $pitch}]
set y [channel a1 $y {TAIL1 TAIL2 RUNDOWN IB VSS}]
set y [channel a2 $y {CW VSS CLAMP RUN_B INTEG_B RUN INTEG DUMMY IB XS MIRROR VBL}]
set n_row $y;                       set y [expr {$n_row + 4 + 1.26 + $pitch}]
set y [channel b1 $y {RUNDOWN VCL CW TAIL1 LOAD1 TAIL2 LOAD2 VSS MIRROR PG X STANDING
                      DUMMY INTEG_B RUN_B VDD}]
set y [channel b2 $y {LOAD1 LOAD2 PG INTEG_B INTEG RUN}]
set p_row $y;                       set y [expr {$p_row + 8 + 1.31 + $pitch}]
set y [channel c1 $y {RUN_B INTEG_B DUMMY COPY COPY_SRC X PASS_SRC PG MIRROR LOAD2 LOAD1
                      CW VDD}]
set y [channel c2 $y {PG PASS_SRC COPY_SRC PGZ VDD}]
set top_row $y;                     set y [expr {$top_row + 1.41 + 1.13 + $pitch}]
set y [channel d $y {X SH}]
set rw_row $y

# ---------------------------------------------------------------- resistors
row 0.5 $rs_row {} {}
resistor RS  0.69 55         {TAIL1 TAIL2}          g1

row 0.5 $top_row {} {}
resistor RDP 1.41 20         {VDD PASS_SRC}         c2
resistor RDC 1.41 20         {COPY_SRC VDD}         c2
resistor RZ  1.41 16.4       {PG PGZ}               c2

row 0.5 $rw_row {} {}
resistor RW  1.41 $rw_length {X SH}                 d

# ---------------------------------------------------------------- tails and rundown mirror
# Common centroid: the output MRD in the middle of the ten diode units, which
# turn their sources outwards, and a shorted dummy at each end of the mirror.
row 0.5 $bias_row g2 a1
fet MT1  nfet 5 4 4 IB {VSS TAIL1 VSS TAIL1 VSS} viagl 100
tap MT1 VSS
fet MT2  nfet 5 4 4 IB {VSS TAIL2 VSS TAIL2 VSS}
fet DUM1 nfet 2 4 1 VSS {VSS VSS}
foreach name {MB1 MB2 MB3 MB4 MB5} {
    fet $name nfet 2 4 1 IB {VSS IB}
}
fet MRD nfet 2 4 1 IB {VSS RUNDOWN}
foreach name {MB6 MB7 MB8 MB9 MB10} {
    fet $name nfet 2 4 1 IB {IB VSS}
}
fet DUM2 nfet 2 4 1 VSS {VSS VSS}

# ---------------------------------------------------------------- n-channel devices
# input pair under its loads, then the mirror and the standing sources, and
# the switches on C_W beside the capacitor
row 0.5 $n_row a2 b1
fet MIN1 nfet 4   0.5  2 VBL      {TAIL1 LOAD1 TAIL1} viagl 100
tap MIN1 VSS
fet MIN2 nfet 4   0.5  2 XS       {TAIL2 LOAD2 TAIL2}
fet MN3  nfet 4   2    2 MIRROR   {VSS MIRROR VSS}
fet MN4  nfet 4   2    2 MIRROR   {VSS PG VSS}
fet MSX  nfet 4   4    2 IB       {VSS X VSS}
fet MSK  nfet 4   4    2 IB       {VSS STANDING VSS}
fet MDD  nfet 4   1    1 DUMMY    {VSS DUMMY}
fet MI1N nfet 0.5 0.15 1 INTEG    {VSS INTEG_B}
fet MI2N nfet 0.5 0.15 1 RUN      {VSS RUN_B}
fet MKP  nfet 1   0.15 1 INTEG_B  {STANDING VDD}
fet MKI  nfet 1   0.15 1 INTEG    {STANDING CW}
fet MCL  nfet 1   0.15 1 CLAMP    {VCL CW}
fet MRI  nfet 1   0.15 1 RUN      {RUNDOWN CW}
fet MRP  nfet 1   0.15 1 RUN_B    {RUNDOWN VDD}

# ---------------------------------------------------------------- p-channel devices
# MPASS and MCOPY side by side, one well for the row
row 0.5 $p_row b2 c1
fet ML1   pfet 6 0.5  1 LOAD1   {VDD LOAD1} viagl 100
tap ML1 VDD
fet ML2   pfet 6 0.5  1 LOAD2   {VDD LOAD2}
fet ML3   pfet 6 0.5  2 LOAD1   {VDD MIRROR VDD}
fet ML4   pfet 6 0.5  2 LOAD2   {VDD PG VDD}
fet MPASS pfet 5 1    4 PG      {PASS_SRC X PASS_SRC X PASS_SRC}
fet MCOPY pfet 5 1    4 PG      {COPY_SRC COPY COPY_SRC COPY COPY_SRC}
fet MSI   pfet 8 0.15 1 INTEG_B {COPY CW}
fet MSD   pfet 8 0.15 1 INTEG   {COPY DUMMY}
fet MI1P  pfet 1 0.15 1 INTEG   {VDD INTEG_B}
fet MI2P  pfet 1 0.15 1 RUN     {VDD RUN_B}
rect nwell 0.1 [expr {$p_row - 0.4}] [expr {$row(x) - 0.2}] [expr {$p_row + 8 + 1.31 + 0.4}]

# ---------------------------------------------------------------- capacitors
# right of the transistor rows; the C_W top plate leaves near the switches
mim CINT 22.2 73.1  [expr {$track(a2,VBL) + 13.4}] CW  VSS a2 -1 -9.8
mim CPG  15   96.1  [expr {$track(c2,PG) - 9.8}]   PGZ VDD c2  1 0

# ---------------------------------------------------------------- risers
# Risers keep 1.34 um from the metal3 of a capacitor (capm.11), so the last
# two stay left of C_W.
riser TAIL1     3.0  {g1 a1 b1}
riser LOAD1     4.0  {b1 b2 c1}
riser LOAD2     6.2  {b1 b2 c1}
riser TAIL2     7.0  {g1 a1 b1}
riser MIRROR    12.9 {a2 b1 c1}
riser PG        14.6 {b1 b2 c1 c2}
riser PASS_SRC  18.5 {c1 c2}
riser X         24.0 {d c1 b1}
riser COPY_SRC  25.6 {c1 c2}
riser IB        26.6 {g2 a1 a2}
riser DUMMY     41.2 {a2 b1 c1}
riser INTEG     43.6 {a2 b2}
riser INTEG_B   44.9 {a2 b1 b2 c1}
riser RUN       45.9 {a2 b2}
riser VDD       48.1 {b1 c1 c2}
riser RUN_B     49.1 {a2 b1 c1}
riser CW        50.4 {a2 b1 c1}
riser RUNDOWN   58.4 {a1 b1}
riser VSS       59.5 {g2 a1 a2 b1}

# ---------------------------------------------------------------- ports
pin VBL   -0.6  a2
pin XS    -0.6  a2
pin IB    -0.6  g2
pin VSS   -0.6  a1
pin VDD   -0.6  c2
pin X      1.0  d
pin SH   111.4  d
pin VCL   51.9  b1
pin CLAMP 54.0  a2
pin INTEG 43.6  a2 0
pin RUN   45.9  a2 0
pin CW    50.4  a2 0

# ---------------------------------------------------------------- tracks
foreach key [array names reach] {
    set ty $track($key)
    set left  [tcl::mathfunc::min {*}$reach($key)]
    set right [tcl::mathfunc::max {*}$reach($key)]
    rect metal2 [expr {$left - 0.16}] [expr {$ty - 0.16}] [expr {$right + 0.16}] [expr {$ty + 0.16}]
}

foreach item $risers {
    lassign $item net x channels
    set ys {}
    foreach channel $channels {
        lappend ys $track($channel,$net)
        via $x $track($channel,$net) via2
    }
    rect metal3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
        [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

# ---------------------------------------------------------------- ports
set k 1
foreach net $ports {
    lassign $pin($net) x y pad
    if {$pad} {
        via $x $y via2
        rect metal3 [expr {$x - 0.35}] [expr {$y - 0.2}] [expr {$x + 0.35}] [expr {$y + 0.2}]
    } else {
        square metal3 $x $y 0.2
    }
    label $net center metal3
    port $net make $k
    incr k
}

# ---------------------------------------------------------------- write
select top cell
writeall force
gds write wilkinson.gds
quit -noprompt
