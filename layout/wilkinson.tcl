# ============================================================================
# wilkinson.tcl     Magic layout of the Wilkinson core
# ============================================================================

# R_W length in um, set with the conversion gain
set rw_length 101

# Devices sit in rows with their gates at the bottom. Each row sends its
# drains and sources up, on metal1 stubs, to metal2 tracks in the channel
# above, and its gates down to the channel below. Tracks reach a metal3 bus
# on the left, one line a net.

set x0      20.6
set pitch   0.6
set bus     {VSS VDD IB SH X XS VBL INTEG RUN CLAMP VCL CW TAIL1 TAIL2 LOAD1
             LOAD2 MIRROR PG PGZ PASS_SRC COPY_SRC RUNDOWN DUMMY INTEG_B RUN_B}
set ports   {SH VBL INTEG RUN CLAMP VCL CW X XS IB VDD VSS}

# ---------------------------------------------------------------- drawing
# on the 5 nm grid, in um
proc um {value} { format %.3fum [expr {round($value * 200) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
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

# ---------------------------------------------------------------- channels and stubs
proc channel {name y nets} {
    foreach net $nets {
        set ::track($name,$net) $y
        set y [expr {$y + $::pitch}]
    }
    return $y
}

proc stub {x y channel net} {
    set ty $::track($channel,$net)
    rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $ty
    via $x $ty via1
    lappend ::reach($channel,$net) $x
}

# ---------------------------------------------------------------- devices
proc row {base below above} {
    array set ::row [list base $base below $below above $above x $::x0]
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

# Lies along x; ends lists the nets of the left and right contacts.
proc resistor {name w l ends} {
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
    stub [expr {$x - $end}] $y $::row(above) [lindex $ends 0]
    stub [expr {$x + $end}] $y $::row(above) [lindex $ends 1]
}

# Both plates are brought down below the capacitor to the channel there.
proc mim {name w x y top bottom channel} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $w
    centre $name $x $y
    set plate [expr {$y - $w / 2.0 - 0.2}]
    set land  [expr {$plate - 1.4}]

    set cx [expr {$x - 0.73}]
    rect metal4 [expr {$cx - 0.5}] [expr {$land - 0.19}] [expr {$cx + 0.5}] [expr {$y - $w / 2.0 + 0.5}]
    rect metal3 [expr {$cx - 0.3}] [expr {$land - 0.25}] [expr {$cx + 0.3}] [expr {$land + 0.25}]
    via $cx $land via3 via2 via1
    stub $cx $land $channel $top

    set bx [expr {$x - $w / 2.0 - 0.63}]
    rect metal3 [expr {$bx - 0.3}] [expr {$land - 0.19}] [expr {$bx + 0.3}] [expr {$plate + 0.1}]
    via $bx $land via2 via1
    stub $bx $land $channel $bottom
}

# ---------------------------------------------------------------- floor plan
# A row is as tall as its tallest device: w + 1.26 for an nfet, w + 1.31
# for a pfet, and w + 1.13 for a resistor on its side.
drc off
load wilkinson

set y 0.5
set r1 $y;                          set y [expr {$r1 + 2 * 0.91 + $pitch}]
set y [channel s1 $y {TAIL1 TAIL2}]
set r2 $y;                          set y [expr {$r2 + 2 * 1.27 + $pitch}]
set y [channel s2 $y {SH X}]
set r3 $y;                          set y [expr {$r3 + 2 * 1.27 + $pitch}]
set y [channel s3 $y {VDD PASS_SRC COPY_SRC PG PGZ}]
set y [channel g1 $y {IB VSS CW PGZ VDD}]
set n1 $y;                          set y [expr {$n1 + 2 * 1.63 + $pitch}]
set y [channel s4 $y {VSS IB RUNDOWN}]
set y [channel g2 $y {IB VBL XS MIRROR DUMMY INTEG INTEG_B RUN RUN_B CLAMP}]
set n2 $y;                          set y [expr {$n2 + 2 * 3.13 + $pitch}]
set y [channel s5 $y {VSS TAIL1 TAIL2 LOAD1 LOAD2 MIRROR PG X STANDING DUMMY CW VDD
                      RUNDOWN VCL INTEG_B RUN_B}]
set y [channel g3 $y {LOAD1 LOAD2 PG INTEG_B INTEG RUN}]
set p1 $y;                          set y [expr {$p1 + 2 * 4.655 + $pitch}]
set y [channel s6 $y {VDD LOAD1 LOAD2 MIRROR PG X PASS_SRC COPY_SRC COPY CW DUMMY
                      INTEG_B RUN_B}]

# ---------------------------------------------------------------- resistors
row $r1 {} s1
resistor RS  0.69 110        {TAIL1 TAIL2}

row $r2 {} s2
resistor RW  1.41 $rw_length {SH X}

row $r3 {} s3
resistor RDP 1.41 20         {VDD PASS_SRC}
resistor RDC 1.41 20         {VDD COPY_SRC}
resistor RZ  1.41 16.4       {PG PGZ}

# ---------------------------------------------------------------- rundown mirror
# Common centroid: the output MRD in the middle of the ten diode units, which
# turn their sources outwards, and a shorted dummy at each end of the row.
row $n1 g1 s4
fet DUM1 nfet 2 4 1 VSS {VSS VSS} viagl 100
tap DUM1 VSS
foreach name {MB1 MB2 MB3 MB4 MB5} {
    fet $name nfet 2 4 1 IB {VSS IB}
}
fet MRD nfet 2 4 1 IB {VSS RUNDOWN}
foreach name {MB6 MB7 MB8 MB9 MB10} {
    fet $name nfet 2 4 1 IB {IB VSS}
}
fet DUM2 nfet 2 4 1 VSS {VSS VSS}

# ---------------------------------------------------------------- n-channel devices
row $n2 g2 s5
fet MT1  nfet 5   4    2 IB       {VSS TAIL1 VSS} viagl 100
tap MT1 VSS
fet MT2  nfet 5   4    2 IB       {VSS TAIL2 VSS}
fet MSX  nfet 4   4    2 IB       {VSS X VSS}
fet MSK  nfet 4   4    2 IB       {VSS STANDING VSS}
fet MIN1 nfet 4   0.5  2 VBL      {TAIL1 LOAD1 TAIL1}
fet MIN2 nfet 4   0.5  2 XS       {TAIL2 LOAD2 TAIL2}
fet MN3  nfet 4   2    1 MIRROR   {VSS MIRROR}
fet MN4  nfet 4   2    1 MIRROR   {VSS PG}
fet MDD  nfet 4   1    1 DUMMY    {VSS DUMMY}
fet MKI  nfet 1   0.15 1 INTEG    {STANDING CW}
fet MKP  nfet 1   0.15 1 INTEG_B  {STANDING VDD}
fet MRI  nfet 1   0.15 1 RUN      {RUNDOWN CW}
fet MRP  nfet 1   0.15 1 RUN_B    {RUNDOWN VDD}
fet MCL  nfet 1   0.15 1 CLAMP    {VCL CW}
fet MI1N nfet 0.5 0.15 1 INTEG    {VSS INTEG_B}
fet MI2N nfet 0.5 0.15 1 RUN      {VSS RUN_B}

# ---------------------------------------------------------------- p-channel devices
# MPASS and MCOPY side by side, one well for the row
row $p1 g3 s6
fet ML1   pfet 6 1    1 LOAD1   {VDD LOAD1} viagl 100
tap ML1 VDD
fet ML2   pfet 6 1    1 LOAD2   {VDD LOAD2}
fet ML3   pfet 6 1    2 LOAD1   {VDD MIRROR VDD}
fet ML4   pfet 6 1    2 LOAD2   {VDD PG VDD}
fet MPASS pfet 5 1    4 PG      {PASS_SRC X PASS_SRC X PASS_SRC}
fet MCOPY pfet 5 1    4 PG      {COPY_SRC COPY COPY_SRC COPY COPY_SRC}
fet MSI   pfet 8 0.15 1 INTEG_B {COPY CW}
fet MSD   pfet 8 0.15 1 INTEG   {COPY DUMMY}
fet MI1P  pfet 1 0.15 1 INTEG   {VDD INTEG_B}
fet MI2P  pfet 1 0.15 1 RUN     {VDD RUN_B}
rect nwell [expr {$x0 - 0.4}] [expr {$p1 - 0.4}] [expr {$row(x) - 0.2}] [expr {$p1 + 2 * 4.655 + 0.4}]

# ---------------------------------------------------------------- capacitors
# right of the mirror row, thirteen units at 6.03 um; capm keeps 1.34 um from
# the other capacitor's metal3
set cap_x [expr {$x0 + 13 * 6.03 + 1.0}]
mim CINT 22.2 [expr {$cap_x + 12.03}]        [expr {$n1 + 13.0}] CW  VSS g1
mim CPG  15   [expr {$cap_x + 26.06 + 8.43}] [expr {$n1 + 9.4}]  PGZ VDD g1

# ---------------------------------------------------------------- tracks and bus
set k 0
foreach net $bus {
    set bx [expr {0.5 + 0.8 * $k}]
    set ys {}
    foreach key [array names track *,$net] {
        set ty $track($key)
        lappend ys $ty
        via $bx $ty via2
        set right [tcl::mathfunc::max {*}$reach($key)]
        rect metal2 [expr {$bx - 0.19}] [expr {$ty - 0.16}] [expr {$right + 0.16}] [expr {$ty + 0.16}]
    }
    set low  [expr {[tcl::mathfunc::min {*}$ys] - 0.6}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.6}]
    rect metal3 [expr {$bx - 0.2}] $low [expr {$bx + 0.2}] $high
    set line($net) [list $bx [expr {($low + $high) / 2.0}]]
    incr k
}

# nets that stay inside one channel
foreach key {s5,STANDING s6,COPY} {
    set ty $track($key)
    set left  [tcl::mathfunc::min {*}$reach($key)]
    set right [tcl::mathfunc::max {*}$reach($key)]
    rect metal2 [expr {$left - 0.16}] [expr {$ty - 0.16}] [expr {$right + 0.16}] [expr {$ty + 0.16}]
}

# ---------------------------------------------------------------- ports
set k 1
foreach net $ports {
    lassign $line($net) bx by
    square metal3 $bx $by 0.2
    label $net center metal3
    port $net make $k
    incr k
}

# ---------------------------------------------------------------- write
select top cell
writeall force
gds write wilkinson.gds
quit -noprompt
