# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/osc.tcl
# writes build/layout/osc.gds

# sizes: type, finger width, length, fingers (finger width x fingers = the schematic's W)
array set size {
    dac     {p 30    1    10}
    mirror  {p 40    1    6}
    switch0 {p 0.5   0.15 1}
    switch1 {p 1     0.15 1}
    switch2 {p 2     0.15 1}
    switch3 {p 4     0.15 1}
    bitp    {p 0.84  0.15 1}
    bitn    {n 0.42  0.15 1}
    pbdiode {p 5.5   0.3  2}
    nbsrc   {p 5.5   0.3  2}
    nbdiode {n 2.75  0.3  2}
    master  {n 25    0.5  4}
    pbsink  {n 20    0.5  2}
    pdsink  {n 8     2    2}
    starvep {p 16.5  0.3  2}
    invp    {p 6.25  0.15 2}
    invn    {n 2.5   0.15 2}
    starven {n 8.25  0.3  2}
    hold    {n 0.42  1    1}
    lp042   {p 0.42  0.15 1}
    lp084   {p 0.84  0.15 1}
    lp1     {p 1     0.15 1}
    lp2     {p 2     0.15 1}
    ln042   {n 0.42  0.15 1}
    ln1     {n 1     0.15 1}
    bufn1   {n 0.84  0.15 1}
    bufp1   {p 2     0.15 1}
    bufn2   {n 3     0.15 1}
    bufp2   {p 7.5   0.15 1}
}

# rows from top to bottom: device, size, gate, strips from left to right
# band DAC: binary common centroid over 15 drain slots in three sub-arrays, B0 in the middle,
# with tap columns between the sub-arrays for latch-up
set rows {
    {
        {dac_a   dac     PD   {VDD DK3 VDD DK2 VDD DK3 VDD DK1 VDD DK3 VDD}}
        {dac_b   dac     PD   {VDD DK2 VDD DK3 VDD DK0 VDD DK3 VDD DK2 VDD}}
        {dac_c   dac     PD   {VDD DK3 VDD DK1 VDD DK3 VDD DK2 VDD DK3 VDD}}
        {mirror  mirror  PD   {VDD PD VDD ISUM VDD PD VDD}}
    }
    {
        {sw0     switch0 BN0  {DK0 ISUM}}
        {sw1     switch1 BN1  {DK1 ISUM}}
        {sw2     switch2 BN2  {DK2 ISUM}}
        {sw3     switch3 BN3  {DK3 ISUM}}
        {bp0     bitp    B0   {VDD BN0}}
        {bp1     bitp    B1   {VDD BN1}}
        {bp2     bitp    B2   {VDD BN2}}
        {bp3     bitp    B3   {VDD BN3}}
        {pbd     pbdiode PB   {VDD PB VDD}}
        {nbs     nbsrc   PB   {VDD NB VDD}}
        {m20     lp084   STBY_N {VDD SB}}
        {m25     lp1     SB   {VDD E}}
        {m26     lp042   ENB  {LC E}}
        {m27     lp042   X1   {VDD LC}}
        {m28     lp042   X2   {LC VDD}}
        {m30     lp2     E    {VDD ENB}}
        {m32     bufp1   X2   {VDD CKB}}
        {m34     bufp2   CKB  {VDD CK}}
    }
    {
        {bn0     bitn    B0   {VSS BN0}}
        {bn1     bitn    B1   {VSS BN1}}
        {bn2     bitn    B2   {VSS BN2}}
        {bn3     bitn    B3   {VSS BN3}}
        {m19     ln042   STBY_N {VSS SB}}
        {m21     ln1     SB   {E LA}}
        {m22     ln1     X1   {LA LB}}
        {m23     ln1     X2   {LB VSS}}
        {m24     ln042   ENB  {VSS LA}}
        {m29     ln1     E    {VSS ENB}}
        {m31     bufn1   X2   {VSS CKB}}
        {m33     bufn2   CKB  {VSS CK}}
        {pds     pdsink  NBIAS {VSS PD VSS}}
        {master  master  ISUM {VSS ISUM VSS ISUM VSS}}
        {pbs     pbsink  ISUM {VSS PB VSS}}
        {nbd     nbdiode NB   {VSS NB VSS}}
    }
    {
        {ps1     starvep PB   {VDD VP1 VDD}}
        {pi1     invp    X3   {VP1 X1 VP1}}
        {ps2     starvep PB   {VDD VP2 VDD}}
        {pr2     invp    ENB  {VP2 N2 VP2}}
        {pi2     invp    X1   {N2 X2 N2}}
        {ps3     starvep PB   {VDD VP3 VDD}}
        {pi3     invp    X2   {VP3 X3 VP3}}
    }
    {
        {ni1     invn    X3   {VN1 X1 VN1}}
        {ns1     starven NB   {VSS VN1 VSS}}
        {ni2     invn    X1   {VN2 X2 VN2}}
        {ns2     starven NB   {VSS VN2 VSS}}
        {nh2     hold    ENB  {X2 VSS}}
        {ni3     invn    X2   {VN3 X3 VN3}}
        {ns3     starven NB   {VSS VN3 VSS}}
    }
}

# ring stages start on an equal pitch, so the three stages and their taps are alike
set stage_start {ps1 ps2 ps3 ni1 ni2 ni3}

# track order in every channel; each net crossing channels has an m3 trunk in the left column
set nets {VDD VSS PD ISUM DK0 DK1 DK2 DK3 BN0 BN1 BN2 BN3 B0 B1 B2 B3 PB NB STBY_N SB E LA LB LC
          ENB CKB CK NBIAS X1 X2 X3 VP1 VP2 VP3 N2 VN1 VN2 VN3 NCTL}
set ports {VDD VSS ISUM B0 B1 B2 B3 STBY_N NBIAS NCTL CK}

set track_pitch 0.5
set trunk_pitch 0.8
set device_gap 1.1
set row_x 36.0

proc g {v} { return [expr {round($v / 0.005) * 0.005}] }

proc rect {layer x1 y1 x2 y2} {
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

proc mcon {x y} { rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}] }

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc tap {type x1 y1 x2 y2} {
    set diff [expr {$type eq "p" ? "nsd" : "psd"}]
    set cont [expr {$type eq "p" ? "nsc" : "psc"}]
    rect $diff $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set yc [expr {($y1 + $y2) / 2.0}]
        rect $cont [expr {$x1 + 0.12}] [expr {$yc - 0.085}] [expr {$x2 - 0.12}] [expr {$yc + 0.085}]
        rect li [expr {$x1 + 0.04}] [expr {$yc - 0.085}] [expr {$x2 - 0.04}] [expr {$yc + 0.085}]
    } else {
        set xc [expr {($x1 + $x2) / 2.0}]
        rect $cont [expr {$xc - 0.085}] [expr {$y1 + 0.12}] [expr {$xc + 0.085}] [expr {$y2 - 0.12}]
        rect li [expr {$xc - 0.085}] [expr {$y1 + 0.04}] [expr {$xc + 0.085}] [expr {$y2 - 0.04}]
    }
}

# one transistor: diffusion from (x0, y0), fingers joined by a poly bar on top, a tap ring around;
# returns the strips' x, the gate bar's y and the bottom tap's y
proc mos {type x0 y0 w l nf} {
    set pitch [expr {$l + 0.29}]
    set dw [expr {$nf * $pitch + 0.29}]
    set top [expr {$y0 + $w}]
    rect [expr {$type eq "p" ? "pdiff" : "ndiff"}] $x0 $y0 [expr {$x0 + $dw}] $top

    # gates and bar
    set g0 [expr {$x0 + 0.29 + $l / 2.0}]
    set g1 [expr {$g0 + ($nf - 1) * $pitch}]
    for {set k 0} {$k < $nf} {incr k} {
        set gx [expr {$x0 + 0.29 + $k * $pitch}]
        rect poly $gx [expr {$y0 - 0.13}] [expr {$gx + $l}] [expr {$top + 0.2}]
        rect pc [expr {$g0 + $k * $pitch - 0.085}] [expr {$top + 0.30}] [expr {$g0 + $k * $pitch + 0.085}] [expr {$top + 0.47}]
        rect viali [expr {$g0 + $k * $pitch - 0.085}] [expr {$top + 0.30}] [expr {$g0 + $k * $pitch + 0.085}] [expr {$top + 0.47}]
    }
    rect poly [expr {min($x0 + 0.29, $g0 - 0.135)}] [expr {$top + 0.13}] [expr {max($x0 + $dw - 0.29, $g1 + 0.135)}] [expr {$top + 0.55}]
    rect li [expr {$g0 - 0.165}] [expr {$top + 0.30}] [expr {$g1 + 0.165}] [expr {$top + 0.47}]
    rect m1 [expr {$g0 - 0.145}] [expr {$top + 0.24}] [expr {$g1 + 0.145}] [expr {$top + 0.56}]

    # source and drain strips
    set strips {}
    for {set j 0} {$j <= $nf} {incr j} {
        set sx [expr {$x0 + 0.145 + $j * $pitch}]
        rect li [expr {$sx - 0.085}] [expr {$y0 - 0.02}] [expr {$sx + 0.085}] [expr {$top + 0.02}]
        rect [expr {$type eq "p" ? "pdc" : "ndc"}] [expr {$sx - 0.085}] [expr {$y0 + 0.06}] [expr {$sx + 0.085}] [expr {$top - 0.06}]
        rect viali [expr {$sx - 0.085}] [expr {$y0 + 0.06}] [expr {$sx + 0.085}] [expr {$top - 0.06}]
        rect m1 [expr {$sx - 0.115}] $y0 [expr {$sx + 0.115}] $top
        lappend strips $sx
    }

    # tap ring, shared with an abutting neighbour
    tap $type [expr {$x0 - 0.76}] [expr {$y0 - 0.76}] [expr {$x0 + $dw + 0.76}] [expr {$y0 - 0.34}]
    tap $type [expr {$x0 - 0.76}] [expr {$top + 0.74}] [expr {$x0 + $dw + 0.76}] [expr {$top + 1.16}]
    tap $type [expr {$x0 - 0.76}] [expr {$y0 - 0.76}] [expr {$x0 - 0.34}] [expr {$top + 1.16}]
    tap $type [expr {$x0 + $dw + 0.34}] [expr {$y0 - 0.76}] [expr {$x0 + $dw + 0.76}] [expr {$top + 1.16}]
    return [list $strips [expr {$top + 0.40}] [expr {$y0 - 0.55}] $dw [expr {($g0 + $g1) / 2.0}]]
}

load osc -silent
select top cell
erase
snap internal

# ---- placement: rows top down, each with its gate channel above and strip channel below ----
# channel r holds row r's gates and row r-1's strips
set channel_nets {}
for {set r 0} {$r <= [llength $rows]} {incr r} { lappend channel_nets {} }
set r 0
foreach row $rows {
    foreach dev $row {
        lassign $dev name kind gate strips
        set gates [lindex $channel_nets $r]
        if {$gate ni $gates} { lset channel_nets $r [concat $gates $gate] }
        set below [lindex $channel_nets [expr {$r + 1}]]
        foreach net $strips { if {$net ni $below} { lappend below $net } }
        lset channel_nets [expr {$r + 1}] $below
    }
    incr r
}
proc tracks {nets wanted} {
    set order {}
    foreach net $nets { if {$net in $wanted} { lappend order $net } }
    return $order
}

# channel and row heights
set y 0.0
for {set r 0} {$r <= [llength $rows]} {incr r} {
    set y [expr {$y - 0.6}]
    foreach net [tracks $nets [lindex $channel_nets $r]] {
        set track($r,$net) $y
        set y [expr {$y - $track_pitch}]
    }
    set y [expr {$y - 0.4}]
    if {$r == [llength $rows]} break
    set height 0
    foreach dev [lindex $rows $r] {
        set height [expr {max($height, [lindex $size([lindex $dev 1]) 1])}]
    }
    set row_box($r) [list [expr {$y - 1.16 - $height}] [expr {$y - 1.16}]]
    set y [expr {$y - 1.16 - $height - 0.76 - 0.4}]
}

set taps {}
for {set r 0} {$r < [llength $rows]} {incr r} {
    # row r: bottoms aligned, tallest device sets the row's height
    set row [lindex $rows $r]
    set y0 [lindex $row_box($r) 0]
    set x $row_x
    set stage 0
    set pwell_box {}
    foreach dev $row {
        lassign $dev name kind gate nets_here
        lassign $size($kind) type w l nf
        if {$name in $stage_start} {
            set x [expr {$row_x + $stage * 16.0}]
            incr stage
        }
        lassign [mos $type $x $y0 $w $l $nf] strips bar tapy dw gx
        set ends($name) [list $x [expr {$x + $dw}] $type [expr {$y0 + $w + 1.16}]]
        foreach sx $strips net $nets_here {
            # strip down to its track
            set ty $track([expr {$r + 1}],$net)
            rect m1 [expr {$sx - 0.115}] [expr {$ty - 0.16}] [expr {$sx + 0.115}] $y0
            via1 $sx $ty
            lappend taps [list [expr {$r + 1}] $net $sx]
            if {$net eq ($type eq "p" ? "VDD" : "VSS")} { mcon $sx $tapy }
        }
        # gate up to its track
        set ty $track($r,$gate)
        via1 $gx $bar
        via2 $gx $bar
        rect m3 [expr {$gx - 0.165}] [expr {min($bar, $ty - 0.75)}] [expr {$gx + 0.165}] $ty
        via2 $gx $ty
        lappend taps [list $r $gate $gx]
        set x [expr {$x + $dw + $device_gap}]
        set row_end($r) $x
    }
    set row_type($r) $type
}

# ---- wells ----
foreach r [array names row_box] {
    if {$row_type($r) ne "p"} continue
    lassign $row_box($r) y0 y1
    rect nwell [expr {$row_x - 0.94}] [expr {$y0 - 0.94}] [expr {$row_end($r) - $device_gap + 0.94}] [expr {$y1 + 1.34}]
}

# ---- trunks: one m3 column a net, left of the rows ----
set used {}
foreach t $taps {
    lassign $t r net x
    dict lappend used $net $r
    lappend xs($r,$net) $x
}
set trunk_x 1.0
foreach net $nets {
    if {$net ni $ports} {
        if {![dict exists $used $net]} continue
        if {[llength [lsort -unique -integer [dict get $used $net]]] < 2} continue
    }
    set trunk($net) $trunk_x
    set trunk_x [expr {$trunk_x + $trunk_pitch}]
}

# tracks span their taps and trunk
foreach key [array names xs] {
    lassign [split $key ,] r net
    set span $xs($key)
    if {[info exists trunk($net)]} { lappend span $trunk($net) }
    set span [lsort -real $span]
    set ty $track($r,$net)
    rect m2 [expr {[lindex $span 0] - 0.16}] [expr {$ty - 0.16}] [expr {[lindex $span end] + 0.16}] [expr {$ty + 0.16}]
}
foreach net [array names trunk] {
    set tx $trunk($net)
    set ys {-1.0}
    if {![dict exists $used $net]} { dict set used $net {} }
    foreach r [lsort -unique -integer [dict get $used $net]] {
        lappend ys $track($r,$net)
        via2 $tx $track($r,$net)
    }
    set ys [lsort -real $ys]
    set trunk_y($net) $ys
    rect m3 [expr {$tx - 0.165}] [expr {[lindex $ys 0] - 0.165}] [expr {$tx + 0.165}] [expr {[lindex $ys end] + 0.165}]
}

# ---- NCTL filter: R1 from ISUM to NCTL and C1 from NCTL to VSS, left of the trunks, on their own ----
# the pads reach the trunks on m4, which nothing else in the cell uses
box -5.0um -87.645um -5.0um -87.645um
magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p35 r1 w 0.35 l 50 nx 1 guard 1 snake 0
select cell r1
lassign [select bbox] x1 y1 x2 y2
set rx [expr {($x1 + $x2) / 400.0}]
set ry [expr {($y1 + $y2) / 400.0}]
box -29.0um [g [expr {$ry - 26.0 - 10.2}]]um -29.0um [g [expr {$ry - 26.0 - 10.2}]]um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 c1 w 20 l 20
select cell c1
sideways
lassign [select bbox] x1 y1 x2 y2
set cx [expr {($x1 + $x2) / 400.0}]
set cy [expr {($y1 + $y2) / 400.0}]
select clear

proc stack {x y} {
    via1 $x $y
    via2 $x $y
    via3 $x $y
}
stack $rx [expr {$ry + 26.0}]
stack $rx [expr {$ry - 26.0}]
# ISUM pad
rect m4 [expr {$rx - 0.2}] [expr {$ry + 25.8}] [expr {$trunk(ISUM) + 0.2}] [expr {$ry + 26.2}]
via3 $trunk(ISUM) [expr {$ry + 26.0}]
# NCTL: pad, top plate and trunk
rect m4 [expr {$cx - 9.0}] [expr {$ry - 26.2}] [expr {$trunk(NCTL) + 0.2}] [expr {$ry - 25.8}]
via3 $trunk(NCTL) [expr {$ry - 26.0}]
# VSS: bottom plate strip, below the plate
rect m4 [expr {$cx - 10.91}] [expr {$cy - 11.0}] [expr {$trunk(VSS) + 0.2}] [expr {$cy - 10.6}]
rect m4 [expr {$cx - 10.91}] [expr {$cy - 11.0}] [expr {$cx - 10.43}] [expr {$cy - 9.0}]
via3 $trunk(VSS) [expr {$cy - 10.8}]
foreach {net ty} [list ISUM [expr {$ry + 26.0}] NCTL [expr {$ry - 26.0}] VSS [expr {$cy - 10.8}]] {
    set tx $trunk($net)
    rect m3 [expr {$tx - 0.165}] [expr {$ty - 0.2}] [expr {$tx + 0.165}] [lindex $trunk_y($net) end]
}

# ---- port labels on the trunks' tops ----
foreach net $ports {
    set tx $trunk($net)
    set ty [lindex $trunk_y($net) end]
    box [g [expr {$tx - 0.1}]]um [g [expr {$ty - 0.1}]]um [g [expr {$tx + 0.1}]]um [g [expr {$ty + 0.1}]]um
    label $net c metal3
}

select top cell
file mkdir build/layout
gds write build/layout/osc.gds
quit -noprompt
