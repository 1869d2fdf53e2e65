# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/osc.tcl
# writes build/layout/osc.gds

# sizes: type, finger width, length, fingers (finger width x fingers = the schematic's W)
array set size {
    dac     {p 28    1    10}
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
    ln1     {n 1     0.15 1}
    ln2     {n 2     0.15 1}
    ln2x2   {n 2     0.15 2}
    lp2     {p 2     0.15 1}
    lp4     {p 4     0.15 1}
    lp2x2   {p 2     0.15 2}
    lp4x2   {p 4     0.15 2}
    bufn1   {n 1.05  0.15 1}
    bufp1   {p 2     0.15 1}
    bufn2   {n 3     0.15 1}
    bufp2   {p 7.5   0.15 1}
}
# MIM sides in um, NCTL resistor length in um
set timing_cap 2.0
set nctl_cap 20
set nctl_res 50

# rows from top to bottom: gate side, then device, size, gate and strips from left to right
# band DAC: binary common centroid over 15 drain slots in three sub-arrays, B0's slot in the
# middle, with tap columns between the sub-arrays for latch-up
set rows {
    {up
        {dac_a   dac     PD   {VDD DK3 VDD DK2 VDD DK3 VDD DK1 VDD DK3 VDD}}
        {dac_b   dac     PD   {VDD DK2 VDD DK3 VDD DK0 VDD DK3 VDD DK2 VDD}}
        {dac_c   dac     PD   {VDD DK3 VDD DK1 VDD DK3 VDD DK2 VDD DK3 VDD}}
        {mirror  mirror  PD   {VDD PD VDD ISUM VDD PD VDD}}
    }
    {up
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
    }
    {up
        {bn0     bitn    B0   {VSS BN0}}
        {bn1     bitn    B1   {VSS BN1}}
        {bn2     bitn    B2   {VSS BN2}}
        {bn3     bitn    B3   {VSS BN3}}
        {pds     pdsink  NBIAS {VSS PD VSS}}
        {master  master  ISUM {VSS ISUM VSS ISUM VSS}}
        {pbs     pbsink  ISUM {VSS PB VSS}}
        {nbd     nbdiode NB   {VSS NB VSS}}
    }
    {up
        {ps1     starvep PB   {VDD VP1 VDD}}
        {ps2     starvep PB   {VDD VP2 VDD}}
        {ps3     starvep PB   {VDD VP3 VDD}}
    }
    {down
        {pi1     invp    X3   {X1 VP1 X1}}
        {pi2     invp    X1   {X2 N2 X2}}
        {pr2     invp    ENB  {N2 VP2 N2}}
        {pi3     invp    X2   {X3 VP3 X3}}
        {m55     lp4     STBY_N {PR LD}}
        {m54     lp4     CK   {LD VDD}}
        {m57     lp2     PRB  {VDD LD}}
        {m60     lp2     PR   {VDD PRB}}
        {m25     lp4     PR   {VDD E}}
        {m26     lp2x2   ENB  {LC E LC}}
        {m27     lp4     X1   {VDD LC}}
        {m28     lp4     CK   {LC VDD}}
        {m30     lp4x2   E    {VDD ENB VDD}}
        {m32     bufp1   X2   {VDD CKB}}
        {m34     bufp2   CKB  {VDD CK}}
    }
    {up
        {ni1     invn    X3   {X1 VN1 X1}}
        {ni2     invn    X1   {X2 VN2 X2}}
        {nh2     hold    ENB  {X2 VSS}}
        {ni3     invn    X2   {X3 VN3 X3}}
        {m56     ln2     STBY_N {VSS PR}}
        {m59     ln2     CK   {VSS LE}}
        {m58     ln2     PRB  {LE PR}}
        {m61     ln1     PR   {VSS PRB}}
        {m21     ln2     PR   {E LA}}
        {m24     ln2x2   ENB  {VSS LA VSS}}
        {m22     ln2     X1   {LA LB}}
        {m23     ln2     CK   {LB VSS}}
        {m29     ln2x2   E    {VSS ENB VSS}}
        {m31     bufn1   X2   {VSS CKB}}
        {m33     bufn2   CKB  {VSS CK}}
    }
    {down
        {ns1     starven NB   {VSS VN1 VSS}}
        {ns2     starven NB   {VSS VN2 VSS}}
        {ns3     starven NB   {VSS VN3 VSS}}
    }
}

# the ring in four rows (starving PMOS, inverter PMOS, inverter NMOS, starving NMOS), its
# inverters facing one gate channel, each stage in a column of its own on an equal pitch; the
# park latch and CK buffer follow stage 3, each column's PMOS and NMOS on one gate, since their
# gate drops meet in the gate channel
set row_x 36.0
set stage_pitch 6.0
set column {ps1 0 ps2 1 ps3 2 pi1 0 pi2 1 pi3 2 ni1 0 ni2 1 ni3 2 ns1 0 ns2 1 ns3 2 m55 3 m56 3}

# ring node k has its trunk beside stage k, at the same place in every stage, and its gate
# track spans the whole ring, so the three nodes carry alike wire
set ring_nodes {X1 X2 X3}
set ring_trunk 4.6

# the starved nodes lie in the middle diffusions and keep little metal: a heavy VP or VN feeds
# the inverter past its starving device, and at low current the ring then settles at its
# midpoint
set light_nets {VP1 VP2 VP3 VN1 VN2 VN3 N2}
set latch_nets {ENB PR E CKB CK STBY_N PRB}

# track order, top down; in the ring's strip channels the shared nets lie between those of the
# row above and of the row below, so strips from either side never cross
set nets {VDD VSS PD ISUM DK0 DK1 DK2 DK3 BN0 BN1 BN2 BN3 B0 B1 B2 B3 PB NB NBIAS
          X1 STBY_N X2 PR X3 E ENB CKB CK PRB LA LB LC LD LE VP1 VP2 VP3 N2 VN1 VN2 VN3 NCTL}
set channel_order {
    4 {VDD VP1 VP2 VP3 PR E LC ENB CKB CK PRB LD N2 X1 X2 X3}
    6 {X1 X2 X3 PR E LA LB ENB CKB CK PRB LE VN1 VN2 VN3 VSS}
}
set ports {VDD VSS ISUM B0 B1 B2 B3 STBY_N NBIAS NCTL CK}

set track_pitch 0.5
set trunk_pitch 0.8
set device_gap 1.1

# coordinates in um, painted on the 5 nm grid
proc g {v} { return [expr {round($v / 0.005)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [g $x1] [g $y1] [g $x2] [g $y2]
    paint $layer
}

proc mcon {x y} { rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}] }

proc via1 {x y {x2 {}}} {
    if {$x2 eq {}} { set x2 $x }
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x2 + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x2 + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x2 + 0.13}] [expr {$y + 0.13}]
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

# one transistor: diffusion from (x0, y0), fingers joined by a poly bar on the gate side (1 top,
# -1 bottom), a tap ring around, shared with an abutting neighbour; returns the strips' x, the
# bar's y, the strip-side tap's y, the diffusion's width and the bar's middle
proc mos {type x0 y0 w l nf side lo hi light} {
    set pitch [expr {$l + 0.29}]
    set dw [expr {$nf * $pitch + 0.29}]
    set top [expr {$y0 + $w}]
    set edge [expr {$side > 0 ? $top : $y0}]
    set far [expr {$side > 0 ? $y0 : $top}]
    rect [expr {$type eq "p" ? "pdiff" : "ndiff"}] $x0 $y0 [expr {$x0 + $dw}] $top

    # gates and bar
    set g0 [expr {$x0 + 0.29 + $l / 2.0}]
    set g1 [expr {$g0 + ($nf - 1) * $pitch}]
    for {set k 0} {$k < $nf} {incr k} {
        set gx [expr {$x0 + 0.29 + $k * $pitch}]
        set gc [expr {$g0 + $k * $pitch}]
        rect poly $gx [expr {$far - $side * 0.13}] [expr {$gx + $l}] [expr {$edge + $side * 0.2}]
        rect pc [expr {$gc - 0.085}] [expr {$edge + $side * 0.30}] [expr {$gc + 0.085}] [expr {$edge + $side * 0.47}]
        rect viali [expr {$gc - 0.085}] [expr {$edge + $side * 0.30}] [expr {$gc + 0.085}] [expr {$edge + $side * 0.47}]
    }
    rect poly [expr {min($x0 + 0.29, $g0 - 0.135)}] [expr {$edge + $side * 0.13}] [expr {max($x0 + $dw - 0.29, $g1 + 0.135)}] [expr {$edge + $side * 0.55}]
    rect li [expr {$g0 - 0.165}] [expr {$edge + $side * 0.30}] [expr {$g1 + 0.165}] [expr {$edge + $side * 0.47}]
    rect m1 [expr {$g0 - 0.145}] [expr {$edge + $side * 0.24}] [expr {$g1 + 0.145}] [expr {$edge + $side * 0.56}]

    # source and drain strips; a light strip keeps its metal 1 to a stub at the channel's end
    set strips {}
    for {set j 0} {$j <= $nf} {incr j} {
        set sx [expr {$x0 + 0.145 + $j * $pitch}]
        rect li [expr {$sx - 0.085}] [expr {$y0 - 0.02}] [expr {$sx + 0.085}] [expr {$top + 0.02}]
        rect [expr {$type eq "p" ? "pdc" : "ndc"}] [expr {$sx - 0.085}] [expr {$y0 + 0.06}] [expr {$sx + 0.085}] [expr {$top - 0.06}]
        set m1lo $y0
        set m1hi $top
        if {$j in $light} {
            if {$side > 0} { set m1hi [expr {$y0 + 0.5}] } else { set m1lo [expr {$top - 0.5}] }
        }
        rect viali [expr {$sx - 0.085}] [expr {max($y0 + 0.06, $m1lo + 0.06)}] [expr {$sx + 0.085}] [expr {min($top - 0.06, $m1hi - 0.06)}]
        rect m1 [expr {$sx - 0.115}] $m1lo [expr {$sx + 0.115}] $m1hi
        lappend strips $sx
    }

    # tap ring, from lo to hi: the row's own height, so that neighbours' rings meet
    tap $type [expr {$x0 - 0.76}] $lo [expr {$x0 + $dw + 0.76}] [expr {$lo + 0.42}]
    tap $type [expr {$x0 - 0.76}] [expr {$hi - 0.42}] [expr {$x0 + $dw + 0.76}] $hi
    tap $type [expr {$x0 - 0.76}] $lo [expr {$x0 - 0.34}] $hi
    tap $type [expr {$x0 + $dw + 0.34}] $lo [expr {$x0 + $dw + 0.76}] $hi
    return [list $strips [expr {$edge + $side * 0.40}] [expr {$far - $side * 0.55}] $dw [expr {($g0 + $g1) / 2.0}]]
}

load osc -silent
select top cell
erase
snap internal

# ---- nets of each channel: channel r lies above row r ----
set nrows [llength $rows]
for {set r 0} {$r <= $nrows} {incr r} { set channel_nets($r) {} }
for {set r 0} {$r < $nrows} {incr r} {
    set row [lindex $rows $r]
    set side [expr {[lindex $row 0] eq "up" ? 1 : -1}]
    set gate_channel [expr {$side > 0 ? $r : $r + 1}]
    set strip_channel [expr {$side > 0 ? $r + 1 : $r}]
    foreach dev [lrange $row 1 end] {
        lassign $dev name kind gate strips
        if {$gate ni $channel_nets($gate_channel)} { lappend channel_nets($gate_channel) $gate }
        foreach net $strips {
            if {$net ni $channel_nets($strip_channel)} { lappend channel_nets($strip_channel) $net }
        }
    }
}

# ---- channel and row heights ----
set y 0.0
for {set r 0} {$r <= $nrows} {incr r} {
    set order $nets
    if {[dict exists $channel_order $r]} { set order [dict get $channel_order $r] }
    set y [expr {$y - 0.6}]
    foreach net $order {
        if {$net ni $channel_nets($r)} continue
        set track($r,$net) $y
        set y [expr {$y - $track_pitch}]
    }
    foreach net $channel_nets($r) {
        if {![info exists track($r,$net)]} { error "channel $r has no track for $net" }
    }
    set y [expr {$y - 0.4}]
    if {$r == $nrows} break
    set row [lindex $rows $r]
    set height 0
    foreach dev [lrange $row 1 end] {
        set height [expr {max($height, [lindex $size([lindex $dev 1]) 1])}]
    }
    set row_top($r) $y
    set y [expr {$y - 1.92 - $height}]
}

# ---- placement ----
set taps {}
for {set r 0} {$r < $nrows} {incr r} {
    set row [lindex $rows $r]
    set side [expr {[lindex $row 0] eq "up" ? 1 : -1}]
    set gate_channel [expr {$side > 0 ? $r : $r + 1}]
    set strip_channel [expr {$side > 0 ? $r + 1 : $r}]
    set height 0
    foreach dev [lrange $row 1 end] {
        set height [expr {max($height, [lindex $size([lindex $dev 1]) 1])}]
    }
    set x $row_x
    foreach dev [lrange $row 1 end] {
        lassign $dev name kind gate nets_here
        lassign $size($kind) type w l nf
        if {[dict exists $column $name]} {
            set x [expr {$row_x + [dict get $column $name] * $stage_pitch}]
        }
        # strip side aligned along the row
        if {$side > 0} {
            set y0 [expr {$row_top($r) - 1.16 - $height}]
        } else {
            set y0 [expr {$row_top($r) - 0.76 - $w}]
        }
        set lo [expr {$row_top($r) - 1.92 - $height}]
        set light {}
        foreach net $nets_here j [lsort -integer [lrange {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16} 0 $nf]] {
            if {$net in $light_nets} { lappend light $j }
        }
        lassign [mos $type $x $y0 $w $l $nf $side $lo $row_top($r) $light] strips bar tapy dw gx
        set edge [expr {$side > 0 ? $y0 : $y0 + $w}]
        foreach sx $strips net $nets_here {
            set ty $track($strip_channel,$net)
            rect m1 [expr {$sx - 0.115}] [expr {min($edge, $ty - 0.16)}] [expr {$sx + 0.115}] [expr {max($edge, $ty + 0.16)}]
            lappend strip_vias($strip_channel,$net) $sx
            lappend taps [list $strip_channel $net $sx]
            if {$net eq ($type eq "p" ? "VDD" : "VSS")} { mcon $sx $tapy }
        }
        set ty $track($gate_channel,$gate)
        via1 $gx $bar
        via2 $gx $bar
        if {$side > 0} {
            rect m3 [expr {$gx - 0.165}] [expr {min($bar, $ty - 0.75)}] [expr {$gx + 0.165}] $ty
        } else {
            rect m3 [expr {$gx - 0.165}] $ty [expr {$gx + 0.165}] [expr {max($bar, $ty + 0.75)}]
        }
        via2 $gx $ty
        lappend taps [list $gate_channel $gate $gx]
        set x [expr {$x + $dw + $device_gap}]
        set row_end($r) [expr {$x - $device_gap}]
        set row_lo($r,$x) $y0
        lappend row_span($r) [expr {$y0 - 1.16}] [expr {$y0 + $w + 1.16}]
    }
    set row_type($r) $type
}

# strip vias, one cut row where two of a net lie closer than the via spacing allows
foreach key [array names strip_vias] {
    lassign [split $key ,] r net
    set ty $track($r,$net)
    set group {}
    foreach sx [lsort -real $strip_vias($key)] {
        if {[llength $group] && $sx - [lindex $group end] > 0.6} {
            via1 [lindex $group 0] $ty [lindex $group end]
            set group {}
        }
        lappend group $sx
    }
    via1 [lindex $group 0] $ty [lindex $group end]
}

# ---- wells ----
for {set r 0} {$r < $nrows} {incr r} {
    if {$row_type($r) ne "p"} continue
    set ys [lsort -real $row_span($r)]
    rect nwell [expr {$row_x - 0.94}] [expr {[lindex $ys 0] - 0.18}] [expr {$row_end($r) + 0.94}] [expr {[lindex $ys end] + 0.18}]
}

# ---- trunks: ring nodes beside their stages, latch nets after the latch, the rest left ----
set used {}
foreach t $taps {
    lassign $t r net x
    dict lappend used $net $r
    lappend xs($r,$net) $x
}
set k 0
foreach net $ring_nodes {
    set trunk($net) [expr {$row_x + $k * $stage_pitch + $ring_trunk}]
    incr k
}
set ring_end [expr {$row_x + 3 * $stage_pitch - 0.5}]
set k 1
foreach net $latch_nets {
    set trunk($net) [expr {max($row_end(4), $row_end(5)) + 0.4 + $k * $trunk_pitch}]
    incr k
}
set trunk_x 1.0
foreach net $nets {
    if {[info exists trunk($net)]} continue
    if {$net ni $ports} {
        if {![dict exists $used $net]} continue
        if {[llength [lsort -unique -integer [dict get $used $net]]] < 2} continue
    }
    set trunk($net) $trunk_x
    set trunk_x [expr {$trunk_x + $trunk_pitch}]
}

# tracks span their taps and trunk; the ring nodes' gate tracks span the ring
foreach key [array names xs] {
    lassign [split $key ,] r net
    set span $xs($key)
    if {[info exists trunk($net)]} { lappend span $trunk($net) }
    if {$net in $ring_nodes && $r == 5} { lappend span $row_x $ring_end }
    set span [lsort -real $span]
    set ty $track($r,$net)
    rect m2 [expr {[lindex $span 0] - 0.16}] [expr {$ty - 0.16}] [expr {[lindex $span end] + 0.16}] [expr {$ty + 0.16}]
}
foreach net [array names trunk] {
    set tx $trunk($net)
    set ys {}
    if {$net in $ports && $net ni $latch_nets} { set ys -1.0 }
    if {![dict exists $used $net]} { dict set used $net {} }
    foreach r [lsort -unique -integer [dict get $used $net]] {
        lappend ys $track($r,$net)
        via2 $tx $track($r,$net)
    }
    set ys [lsort -real $ys]
    set trunk_y($net) $ys
    rect m3 [expr {$tx - 0.165}] [expr {min([lindex $ys 0] - 0.165, [lindex $ys end] - 0.75)}] [expr {$tx + 0.165}] [expr {[lindex $ys end] + 0.165}]
}

# ---- timing capacitors: one MIM a ring node, in a row of their own under the ring, each
# beside its node's trunk; bottom plates on a VSS strap to the VSS trunk ----
set cap_w $timing_cap
set cap_y2 [expr {$y - 1.0}]
set cap_y1 [expr {$cap_y2 - $cap_w - 0.28}]
set strap_y [expr {$cap_y1 - 0.45}]
foreach net $ring_nodes {
    set tx $trunk($net)
    set x1 [expr {$tx - 1.45 - $cap_w - 0.28}]
    set yc [expr {$cap_y1 + 0.14 + $cap_w / 2.0}]
    rect m3 $x1 [expr {$cap_y1 - 0.8}] [expr {$x1 + $cap_w + 0.28}] $cap_y2
    rect mimcap [expr {$x1 + 0.14}] [expr {$cap_y1 + 0.14}] [expr {$x1 + 0.14 + $cap_w}] [expr {$cap_y1 + 0.14 + $cap_w}]
    rect mimcapcontact [expr {$x1 + 0.34}] [expr {$cap_y1 + 0.34}] [expr {$x1 + $cap_w - 0.06}] [expr {$cap_y1 + $cap_w - 0.06}]
    rect m4 [expr {$x1 + 0.3}] [expr {$cap_y1 + 0.3}] [expr {$tx + 0.25}] [expr {$cap_y1 + $cap_w - 0.02}]
    via3 $tx $yc
    rect m3 [expr {$tx - 0.165}] [expr {$yc - 0.25}] [expr {$tx + 0.165}] [lindex $trunk_y($net) 0]
    via2 [expr {$x1 + 0.4}] $strap_y
    set strap_end [expr {$x1 + 0.6}]
}
rect m2 [expr {$trunk(VSS) - 0.185}] [expr {$strap_y - 0.16}] $strap_end [expr {$strap_y + 0.16}]
via2 $trunk(VSS) $strap_y
rect m3 [expr {$trunk(VSS) - 0.165}] [expr {$strap_y - 0.165}] [expr {$trunk(VSS) + 0.165}] [lindex $trunk_y(VSS) 0]

# ---- NCTL filter: R1 from ISUM to NCTL and C1 from NCTL to VSS, left of the trunks, on their own ----
# the pads reach the trunks on m4, which nothing else in the cell uses
box values [g -5.0] [g -87.645] [g -5.0] [g -87.645]
magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p35 r1 w 0.35 l $nctl_res nx 1 guard 1 snake 0
select cell r1
lassign [select bbox] x1 y1 x2 y2
set rx [expr {($x1 + $x2) / 400.0}]
set ry [expr {($y1 + $y2) / 400.0}]
set pad [expr {$nctl_res / 2.0 + 1.0}]
set half [expr {$nctl_cap / 2.0}]
box values [g -29.0] [g [expr {$ry - $pad - $half - 0.2}]] [g -29.0] [g [expr {$ry - $pad - $half - 0.2}]]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 c1 w $nctl_cap l $nctl_cap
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
stack $rx [expr {$ry + $pad}]
stack $rx [expr {$ry - $pad}]
# ISUM pad
rect m4 [expr {$rx - 0.2}] [expr {$ry + $pad - 0.2}] [expr {$trunk(ISUM) + 0.2}] [expr {$ry + $pad + 0.2}]
via3 $trunk(ISUM) [expr {$ry + $pad}]
# NCTL: pad, top plate and trunk
rect m4 [expr {$cx - $half + 1.0}] [expr {$ry - $pad - 0.2}] [expr {$trunk(NCTL) + 0.2}] [expr {$ry - $pad + 0.2}]
via3 $trunk(NCTL) [expr {$ry - $pad}]
# VSS: bottom plate strip, below the plate
rect m4 [expr {$cx - $half - 0.91}] [expr {$cy - $half - 1.0}] [expr {$trunk(VSS) + 0.2}] [expr {$cy - $half - 0.6}]
rect m4 [expr {$cx - $half - 0.91}] [expr {$cy - $half - 1.0}] [expr {$cx - $half - 0.43}] [expr {$cy - $half + 1.0}]
via3 $trunk(VSS) [expr {$cy - $half - 0.8}]
foreach {net ty} [list ISUM [expr {$ry + $pad}] NCTL [expr {$ry - $pad}] VSS [expr {$cy - $half - 0.8}]] {
    set tx $trunk($net)
    rect m3 [expr {$tx - 0.165}] [expr {$ty - 0.2}] [expr {$tx + 0.165}] [lindex $trunk_y($net) end]
}

# ---- port labels on the trunks' tops ----
foreach net $ports {
    set tx $trunk($net)
    set ty [lindex $trunk_y($net) end]
    box values [g [expr {$tx - 0.1}]] [g [expr {$ty - 0.1}]] [g [expr {$tx + 0.1}]] [g [expr {$ty + 0.1}]]
    label $net c metal3
}

select top cell
file mkdir build/layout
gds write build/layout/osc.gds
quit -noprompt
