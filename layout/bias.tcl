# Bias cell layout

# Device sizes: type, L, finger width, fingers, drain, gate, source
array set dev {
    XM1   {n 2    0.5 2 gaten  gaten  VSS}
    XM2   {n 2    0.5 8 gatep  gaten  degen}
    XM3   {p 2    2   5 gatep  gatep  VDD}
    XM4   {p 2    2   5 gaten  gatep  VDD}
    XM5   {n 0.5  0.5 1 gatep  start  gaten}
    XM6   {p 20   0.5 1 start  PD     VDD}
    XM7   {n 2    0.5 1 start  gaten  VSS}
    XM8   {p 0.13 1   1 gatep  pdb    VDD}
    XM9   {n 0.13 1   1 gaten  PD     VSS}
    XM10  {n 0.13 1   1 start  PD     VSS}
    XM11  {p 0.13 1   1 pdb    PD     VDD}
    XM12  {n 0.13 0.5 1 pdb    PD     VSS}
    XM13  {n 2    0.5 1 IB1    gaten  leg1}
    XM14  {n 0.13 2   1 leg1   VDD    VSS}
    XM15a {n 2    0.5 1 IB1    gaten  fast1}
    XM15b {n 2    0.5 1 IB1    gaten  fast1}
    XM15c {n 2    0.5 1 IB1    gaten  fast1}
    XM15d {n 2    0.5 1 IB1    gaten  fast1}
    XM15e {n 2    0.5 1 IB1    gaten  fast1}
    XM15f {n 2    0.5 1 IB1    gaten  fast1}
    XM15g {n 2    0.5 1 IB1    gaten  fast1}
    XM16  {n 0.13 2   7 fast1  MODEQ  VSS}
    XM17  {n 2    0.5 1 IB2    gaten  leg2}
    XM18  {n 0.13 2   1 leg2   VDD    VSS}
    XM19a {n 2    0.5 1 IB2    gaten  fast2}
    XM19b {n 2    0.5 1 IB2    gaten  fast2}
    XM19c {n 2    0.5 1 IB2    gaten  fast2}
    XM19d {n 2    0.5 1 IB2    gaten  fast2}
    XM19e {n 2    0.5 1 IB2    gaten  fast2}
    XM19f {n 2    0.5 1 IB2    gaten  fast2}
    XM19g {n 2    0.5 1 IB2    gaten  fast2}
    XM20  {n 0.13 2   7 fast2  MODEQ  VSS}
    XM21  {p 0.13 5   4 divtop PD     VDD}
    XM22  {p 2    1   1 ramp   gatep  VDD}
    XM23  {n 0.13 1   1 ramp   PD     VSS}
    XM24  {p 0.5  0.5 1 sp     ramp   VDD}
    XM24b {p 0.5  0.5 1 rampb  ramp   sp}
    XM25  {n 0.5  0.5 1 sn     ramp   VSS}
    XM25b {n 0.5  0.5 1 rampb  ramp   sn}
    XM26  {p 0.13 1   1 normid rampb  VDD}
    XM27  {p 0.13 1   1 BGOOD  PD     normid}
    XM28  {n 0.13 0.5 1 BGOOD  rampb  VSS}
    XM29  {n 0.13 0.5 1 BGOOD  PD     VSS}
    XM30  {p 0.13 0.5 1 VSS    rampb  sp}
    XM31  {n 0.13 0.5 1 VDD    rampb  sn}
    XM32  {n 0.13 1   1 ramp   MODEQB rampslow}
    XM33  {p 0.13 1   1 rampslow MODEQ ramp}
    XM34  {n 0.13 0.5 1 rampslow MODEQ VSS}
    XM35  {n 2    0.5 1 dsa    gaten  VSS}
    XM36  {p 2    1   1 dsa    dsa    VDD}
    XM37  {n 4    0.5 1 nok    dsa    VSS}
    XM38  {p 2    1   1 nok    gatep  VDD}
    XM39  {n 0.13 0.5 1 ramp   nok    VSS}
}

# Capacitors: width and length in um, top plate, bottom plate
array set cap {
    XC1 {52 52 VOCM     VSS}
    XC2 {5  5  ramp     VSS}
    XC3 {9  63 rampslow VSS}
}

# rppd segments in um: length, top head, bottom head. R1 is split in four so
# that it stands no taller than C3. Each of its three joints adds a pair of
# contact heads (about 70 ohm, 0.17% of R1), which lowers IB1 by 0.7% at tt.
set rppd_w 1.0
set segments {
    {40   degen r1a}
    {40   r1b   r1a}
    {40   r1b   r1c}
    {40   VSS   r1c}
    {25   divtop VOCM}
    {21.5 VSS   VOCM}
}

# Ports of bias, in the schematic's order
set ports {VDD VSS PD MODEQ MODEQB IB1 IB2 VOCM BGOOD}

# Drawing grid and pitches
set track 0.7
set spine_pitch 0.8
set lu_span 25.0
# The kit's latch-up rules: every part of a transistor's diffusion within
# 20 um of a tap of its well or substrate
set lu_max 20.0

proc um {v} { return [format %.3fum $v] }

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Via of size s centred on x y, with pads of p on both metals
proc via {cut lower upper x y {s 0.2} {p 0.3}} {
    rect $lower [expr {$x - $p/2}] [expr {$y - $p/2}] [expr {$x + $p/2}] [expr {$y + $p/2}]
    rect $upper [expr {$x - $p/2}] [expr {$y - $p/2}] [expr {$x + $p/2}] [expr {$y + $p/2}]
    rect $cut [expr {$x - $s/2}] [expr {$y - $s/2}] [expr {$x + $s/2}] [expr {$y + $s/2}]
}

proc devfield {name field} {
    global dev
    set i [lsearch {type l w nf d g s} $field]
    return [lindex $dev($name) $i]
}

# Strip and gate nets of one diffusion island. Each finger turns so that it
# shares its left strip with its neighbour, by source or by drain. A dummy
# island is tied to the rail, so that LVS drops it.
proc fold {owners rail} {
    if {[lsearch -not -glob $owners dummy*] < 0} {
        return [list [lrepeat [llength $owners] $rail] [lrepeat [expr {[llength $owners] + 1}] $rail]]
    }
    if {[lsearch -glob $owners dummy*] >= 0} { error "fold: dummy inside the island $owners" }

    # Try the source first after an even run of the first device
    set first [lindex $owners 0]
    set run 0
    foreach o $owners { if {$o ne $first} break; incr run }
    set starts [expr {$run % 2 ? {d s} : {s d}}]
    foreach start $starts {
        set strip [devfield $first $start]
        set strips [list $strip]
        set gates {}
        foreach o $owners {
            set s [devfield $o s]
            set d [devfield $o d]
            if {$strip eq $s} {
                set strip $d
            } elseif {$strip eq $d} {
                set strip $s
            } else {
                set strip ""
                break
            }
            lappend gates [devfield $o g]
            lappend strips $strip
        }
        if {$strip ne ""} { return [list $gates $strips] }
    }
    error "fold: neighbours in $owners share no strip"
}

# Straps of every band, for the spines: net -> list of {y xmin xmax}
array set straps {}

proc add_strap {net y x1 x2} {
    global straps
    lappend straps($net) [list $y $x1 $x2]
}

# Fingers drawn of each device, checked against the table at the end
array set drawn {}

# One tap column at tx over the band's full height. In a band of narrow
# fingers it is 0.60 wide, because pSD needs 0.25 um2 around the tap.
proc tapwidth {wmax} { return [expr {$wmax < 0.9 ? 0.60 : 0.30}] }

proc tapcol {tap tcont body tx y0 wmax sdxvar} {
    upvar $sdxvar sdx
    set xc [expr {$tx + [tapwidth $wmax] / 2}]
    rect $tap $tx $y0 [expr {$tx + [tapwidth $wmax]}] [expr {$y0 + $wmax}]
    rect $tcont [expr {$xc - 0.08}] [expr {$y0 + 0.07}] [expr {$xc + 0.08}] [expr {$y0 + $wmax - 0.07}]
    lappend sdx [list $body $xc [expr {$y0 + $wmax - 0.02}]]
}

# One band of diffusion islands of one type on one body net, gates on
# straps above, sources, drains and taps on straps below
proc band {type body ybot x0 islands} {
    global track lu_span lu_max drawn
    set rail [expr {$type eq "p" ? "VDD" : "VSS"}]
    set diff [expr {$type eq "p" ? "pdiff" : "ndiff"}]
    set dcont [expr {$type eq "p" ? "pdc" : "ndc"}]
    set tap [expr {$type eq "p" ? "nsd" : "psd"}]
    set tcont [expr {$type eq "p" ? "nsc" : "psc"}]

    # Sizes of the islands; a dummy island takes the next one's
    set sizes {}
    foreach owners $islands {
        lappend sizes [lsearch -inline -not -glob $owners dummy*]
    }
    set sdnets {}
    set gnets {}
    set wmax 0
    set folded {}
    set i 0
    foreach owners $islands {
        set real [lindex $sizes $i]
        if {$real eq ""} {
            set real [lsearch -inline -not -exact [lrange $sizes $i end] ""]
            if {$real eq ""} { set real [lsearch -inline -not -exact [lreverse [lrange $sizes 0 $i]] ""] }
        }
        incr i
        set l [devfield $real l]
        set w [devfield $real w]
        foreach o $owners {
            if {[string match dummy* $o]} continue
            if {[devfield $o type] ne $type || [devfield $o l] != $l || [devfield $o w] != $w} {
                error "band: $o differs in type or size from $real"
            }
            incr drawn($o)
        }
        lassign [fold $owners $rail] gates strips
        foreach n $strips { if {$n ni $sdnets} { lappend sdnets $n } }
        foreach n $gates { if {$n ni $gnets} { lappend gnets $n } }
        if {$w > $wmax} { set wmax $w }
        lappend folded [list $l $w $gates $strips]
    }
    if {$body ni $sdnets} { lappend sdnets $body }

    # Vertical plan
    set y0 [expr {$ybot + 0.6 + ([llength $sdnets] - 1) * $track + 0.9}]
    set ytop [expr {$y0 + $wmax + 1.1 + ([llength $gnets] - 1) * $track + 0.6}]
    set j 0
    foreach net $sdnets { set ysd($net) [expr {$y0 - 0.9 - $j * $track}]; incr j }
    set j 0
    foreach net $gnets { set yg($net) [expr {$y0 + $wmax + 1.1 + $j * $track}]; incr j }

    set x $x0
    set lasttap -1e9
    set sdx {}
    set gx {}
    foreach isl $folded {
        lassign $isl l w gates strips
        set p [expr {$l + 0.44}]
        set n [llength $gates]
        set width [expr {0.30 + $n * $p}]
        if {$width / 2 + [tapwidth $wmax] + 0.40 > $lu_max} {
            error "band: an island of $width um has its middle over $lu_max um from a tap"
        }

        # Tap column where the last one is too far for latch-up
        if {$x + $width - $lasttap > $lu_span || $lasttap < $x0} {
            tapcol $tap $tcont $body $x $y0 $wmax sdx
            set lasttap $x
            set x [expr {$x + [tapwidth $wmax] + 0.40}]
        }

        # Diffusion, gates and contact strips
        rect $diff $x $y0 [expr {$x + $width}] [expr {$y0 + $w}]
        for {set i 0} {$i < $n} {incr i} {
            set gx1 [expr {$x + 0.37 + $i * $p}]
            set gx2 [expr {$gx1 + $l}]
            set xc [expr {($gx1 + $gx2) / 2}]
            rect poly $gx1 [expr {$y0 - 0.18}] $gx2 [expr {$y0 + $w + 0.53}]
            set hw [expr {$l < 0.30 ? 0.15 : $l / 2}]
            rect poly [expr {$xc - $hw}] [expr {$y0 + $w + 0.23}] [expr {$xc + $hw}] [expr {$y0 + $w + 0.53}]
            rect pc [expr {$xc - 0.08}] [expr {$y0 + $w + 0.30}] [expr {$xc + 0.08}] [expr {$y0 + $w + 0.46}]
            lappend gx [list [lindex $gates $i] $xc [expr {$y0 + $w + 0.25}]]
        }
        for {set k 0} {$k <= $n} {incr k} {
            set cx1 [expr {$x + 0.07 + $k * $p}]
            rect $dcont $cx1 [expr {$y0 + 0.07}] [expr {$cx1 + 0.16}] [expr {$y0 + $w - 0.07}]
            lappend sdx [list [lindex $strips $k] [expr {$cx1 + 0.08}] [expr {$y0 + $w - 0.02}]]
        }
        set x [expr {$x + $width + 0.40}]
        if {$x - $lasttap > $lu_span} {
            tapcol $tap $tcont $body $x $y0 $wmax sdx
            set lasttap $x
            set x [expr {$x + [tapwidth $wmax] + 0.40}]
        }
        set x [expr {$x + 0.10}]
    }

    # Closing tap
    if {$lasttap < $x - 1.2} {
        tapcol $tap $tcont $body $x $y0 $wmax sdx
        set x [expr {$x + [tapwidth $wmax]}]
    }

    # Well around the whole band
    if {$type eq "p"} {
        rect nwell [expr {$x0 - 0.31}] [expr {$y0 - 0.31}] [expr {$x + 0.31}] [expr {$y0 + $wmax + 0.31}]
    }

    # Strips down to their straps
    foreach item $sdx {
        lassign $item net xc ytop_strip
        set ys $ysd($net)
        rect m1 [expr {$xc - 0.08}] [expr {$ys - 0.15}] [expr {$xc + 0.08}] $ytop_strip
        via v1 m1 m2 $xc $ys
        lappend reach($net) $xc
    }

    # Gate pads up to their straps
    foreach item $gx {
        lassign $item net xc ypad
        set ys $yg($net)
        rect m1 [expr {$xc - 0.08}] $ypad [expr {$xc + 0.08}] [expr {$ys + 0.15}]
        via v1 m1 m2 $xc $ys
        lappend greach($net) $xc
    }

    # Straps run left to the spines
    foreach net $sdnets {
        set xmax [expr {[info exists reach($net)] ? [tcl::mathfunc::max {*}$reach($net)] : $x0}]
        add_strap $net $ysd($net) $x0 $xmax
    }
    foreach net $gnets {
        set xmax [expr {[info exists greach($net)] ? [tcl::mathfunc::max {*}$greach($net)] : $x0}]
        add_strap $net $yg($net) $x0 $xmax
    }
    return [list $ytop $x]
}

# Pins that reach the straps above the capacitor row on Metal4 lines
array set lines {}

# Capacitor of w by l: bottom plate Metal5, top plate through Vmim to
# TopMetal1. The top plate reaches a landing over the line xtop in the channel
# on its left, and the bottom plate a Metal5 tab to the line xbot on its right.
proc capunit {w l x y xtop ntop xbot nbot} {
    global lines
    set mw [expr {$w + 1.2}]
    set ml [expr {$l + 1.2}]
    rect m5 $x $y [expr {$x + $mw}] [expr {$y + $ml}]
    rect mimcap [expr {$x + 0.6}] [expr {$y + 0.6}] [expr {$x + 0.6 + $w}] [expr {$y + 0.6 + $l}]
    rect mimcc [expr {$x + 0.8}] [expr {$y + 0.8}] [expr {$x + 0.4 + $w}] [expr {$y + 0.4 + $l}]

    # Top plate to its landing
    set yt [expr {$y + $ml - 3.0}]
    if {$xtop + 0.82 > $x - 0.21} { error "capunit: landing at $xtop too near its plate" }
    rect m6 [expr {$xtop - 0.82}] [expr {$yt - 0.82}] [expr {$x + 1.6}] [expr {$yt + 0.82}]
    rect m5 [expr {$xtop - 0.82}] [expr {$yt - 0.82}] [expr {$xtop + 0.82}] [expr {$yt + 0.82}]
    rect via5 [expr {$xtop - 0.31}] [expr {$yt - 0.12}] [expr {$xtop + 0.31}] [expr {$yt + 0.50}]
    via via4 m4 m5 $xtop [expr {$yt - 0.6}]
    lappend lines($ntop) [list $xtop [expr {$yt - 0.6}]]

    # Bottom plate tab
    set yb [expr {$y + 2.0}]
    rect m5 [expr {$x + $mw}] [expr {$yb - 0.5}] [expr {$xbot + 0.15}] [expr {$yb + 0.5}]
    via via4 m4 m5 $xbot $yb
    lappend lines($nbot) [list $xbot $yb]
}

# Stack from Metal1 up to a Metal4 line at x y
proc pin4 {net x y} {
    global lines
    via v1 m1 m2 $x $y
    via via2 m2 m3 $x $y 0.2 0.4
    via via3 m3 m4 $x $y 0.2 0.4
    lappend lines($net) [list $x $y]
}

# Straight rppd segment standing on ybot: poly heads with a row of contacts
# 0.2 from the salicide block, as the kit's cell has them
proc rseg {x ybot l} {
    global rppd_w
    set w $rppd_w
    set yb [expr {$ybot + 0.43}]
    set yt [expr {$yb + $l}]
    rect poly $x $ybot [expr {$x + $w}] $yb
    rect pres $x $yb [expr {$x + $w}] $yt
    rect poly $x $yt [expr {$x + $w}] [expr {$yt + 0.43}]
    foreach yc [list [expr {$ybot + 0.07}] [expr {$yt + 0.20}]] {
        rect pc [expr {$x + 0.08}] $yc [expr {$x + $w - 0.08}] [expr {$yc + 0.16}]
        rect m1 [expr {$x + 0.02}] [expr {$yc - 0.025}] [expr {$x + $w - 0.02}] [expr {$yc + 0.265}]
    }
    return [list [expr {$ybot + 0.19}] [expr {$yt + 0.32}]]
}

# Start the cell
cellname rename (UNNAMED) bias
drc off

# Place C1, C3 and C2 in a row with a wiring channel left of each, and keep
# the column above C2 for the resistors
set gap 3.0
set channels {
    {- - VOCM}
    {VSS - rampslow}
    {VSS - ramp}
    {VSS}
}
set order {XC1 XC3 XC2}
set rpitch [expr {$rppd_w + 1.0}]
set rcolumn [expr {[llength $segments] * $rpitch - 1.0}]

proc slot {channel net} {
    global channels chanx
    set i [lsearch -exact [lindex $channels $channel] $net]
    if {$i < 0} { error "slot: $net not in channel $channel" }
    return [expr {[lindex $chanx $channel] + 0.5 + $i * 0.7}]
}

set chanx {0}
set x $gap
foreach name $order {
    lassign $cap($name) w l
    set x [expr {$x + max($w + 1.2, $name eq "XC2" ? $rcolumn : 0)}]
    lappend chanx $x
    set x [expr {$x + $gap}]
}
set c 0
set ytop 0
foreach name $order {
    lassign $cap($name) w l ntop nbot
    set x [expr {[lindex $chanx $c] + $gap}]
    capunit $w $l $x 0 [slot $c $ntop] $ntop [slot [expr {$c + 1}] $nbot] $nbot
    set ytop [expr {max($ytop, $l + 1.2)}]
    if {$name eq "XC2"} { set rx $x; set ry [expr {$l + 1.2 + 3.0}] }
    incr c
}

# Draw the rppd segments side by side on one base line
set heads {}
set i 0
foreach seg $segments {
    lassign $seg l ntop nbot
    set x [expr {$rx + $i * $rpitch}]
    lassign [rseg $x $ry $l] yb yt
    lappend heads [list $ntop $x $yt 1] [list $nbot $x $yb -1]
    incr i
}

# Join the two heads of each inner node on Metal1, and take every other head
# out of the column on a stack to Metal4
foreach net [lsort -unique [lmap h $heads {lindex $h 0}]] {
    set own [lsearch -all -inline -index 0 $heads $net]
    if {[llength $own] == 1 || $net eq "VSS"} {
        foreach h $own {
            lassign $h net x y side
            set yp [expr {$y + $side * 0.6}]
            rect m1 [expr {$x + 0.35}] [expr {min($y, $yp) - 0.15}] [expr {$x + 0.65}] [expr {max($y, $yp) + 0.15}]
            pin4 $net [expr {$x + 0.5}] $yp
        }
        continue
    }
    lassign [lindex $own 0] net xa ya
    lassign [lindex $own 1] net xb yb
    if {$ya != $yb || abs($xb - $xa) != $rpitch} { error "rppd: heads of $net are not side by side" }
    rect m1 [expr {$xa + 0.02}] [expr {$ya - 0.145}] [expr {$xb + $rppd_w - 0.02}] [expr {$ya + 0.145}]
    if {![string match r1? $net]} { pin4 $net [expr {($xa + $xb + $rppd_w) / 2}] $ya }
}

# Run the Metal4 lines up to straps above the row
set capnets [lsort [array names lines]]
set j 0
foreach net $capnets {
    set ystrap($net) [expr {$ytop + 1.5 + $j * $track}]
    incr j
}
foreach net $capnets {
    set xs {}
    foreach pin $lines($net) {
        lassign $pin px py
        if {![info exists low($net,$px)] || $py < $low($net,$px)} { set low($net,$px) $py }
        if {$px ni $xs} { lappend xs $px }
    }
    foreach px $xs {
        set ys $ystrap($net)
        rect m4 [expr {$px - 0.15}] [expr {$low($net,$px) - 0.15}] [expr {$px + 0.15}] [expr {$ys + 0.15}]
        via via3 m3 m4 $px $ys 0.2 0.4
        via via2 m2 m3 $px $ys 0.2 0.4
    }
    add_strap $net $ystrap($net) 0 [tcl::mathfunc::max {*}$xs]
}
set ybot [expr {$ytop + 1.5 + [llength $capnets] * $track + 2.0}]

# Draw the 1:4 core mirror, XM1 split about the centre of XM2, a dummy at each end
lassign [band n VSS $ybot 0 {
    dummy {XM2 XM2} {XM1} {XM2 XM2} {XM2 XM2} {XM1} {XM2 XM2} dummy {XM7} {XM35}
}] ybot

# Draw the 8:1 MODE legs as pairs of fingers in common-centroid order of IB1
# and IB2. The always-on legs XM13 and XM17 sit side by side at the centre.
lassign [band n VSS [expr {$ybot + 1.0}] 0 {
    dummy {XM15a XM15b} {XM19a XM19b} {XM19c XM19d} {XM15c XM13}
    {XM17 XM19e} {XM15d XM15e} {XM15f XM15g} {XM19f XM19g} dummy
}] ybot

# Draw the mode switches, the start-up and the bias-good logic
lassign [band n VSS [expr {$ybot + 1.0}] 0 {
    {XM16 XM16 XM16 XM16 XM16 XM16 XM16 XM20 XM20 XM20 XM20 XM20 XM20 XM20}
    {XM14 XM18} {XM9 XM10} {XM23 XM32} {XM34 XM28 XM29 XM12} {XM39} {XM31}
    {XM5} {XM25 XM25b} {XM37}
}] ybot

# Draw the PMOS mirror interleaved in pairs, a dummy at each end, then its copies
lassign [band p VDD [expr {$ybot + 1.0}] 0 {
    dummy {XM3 XM4 XM4 XM3 XM3 XM4 XM4 XM3 XM3 XM4} dummy {XM22} {XM38} {XM36}
}] ybot

# Draw the divider switch, the power-down and bias-good PMOS and the long
# start-up pull-up
lassign [band p VDD [expr {$ybot + 1.0}] 0 {
    {XM21 XM21 XM21 XM21} {XM8 XM11} {XM26 XM27} {XM24 XM24b} {XM30} {XM33} {XM6}
}] ybot

# Check the finger count of every device
foreach name [array names dev] {
    set n [expr {[info exists drawn($name)] ? $drawn($name) : 0}]
    if {$n != [devfield $name nf]} { error "bias: $name has $n fingers drawn, not [devfield $name nf]" }
}

# Close the nets that lie on a single strap, which need no spine
foreach net [array names straps] {
    if {$net in $ports || [llength $straps($net)] > 1} continue
    lassign [lindex $straps($net) 0] y x1 x2
    rect m2 [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
}

# Run one Metal3 spine a net left of the bands
set spines $ports
foreach net [lsort [array names straps]] {
    if {$net ni $spines && [llength $straps($net)] > 1} { lappend spines $net }
}
set i 0
foreach net $spines {
    set spinex($net) [expr {-1.5 - $i * $spine_pitch}]
    incr i
}
foreach net $spines {
    set x $spinex($net)
    if {![info exists straps($net)]} { error "bias: port $net reaches no device" }
    set ys {}
    foreach s $straps($net) {
        lassign $s y x1 x2
        lappend ys $y
        rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
        via via2 m2 m3 $x $y
    }
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [expr {max([tcl::mathfunc::max {*}$ys], $net in $ports ? $ybot : -1e9)}]
    rect m3 [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [expr {$y2 + 0.15}]
}

# Label the ports at the top of the spines
foreach net $ports {
    set x $spinex($net)
    box [um [expr {$x - 0.15}]] [um [expr {$ybot - 0.3}]] [um [expr {$x + 0.15}]] [um $ybot]
    label $net n metal3
    port make
}

# Write the GDS
select top cell
puts "bias: [box size] um"
set out [expr {[info exists env(BIAS_GDS)] ? $env(BIAS_GDS) : "build/layout/bias.gds"}]
file mkdir [file dirname $out]
gds write $out
puts "bias: wrote $out"
quit -noprompt
