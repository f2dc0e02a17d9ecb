# First integrator layout

# Device sizes: type, L, finger width, fingers, drain, gate, source
array set dev {
    XM1  {p 1    5    2  IB1  IB1  VDD}
    XM2  {p 1    5    3  VBN  IB1  VDD}
    XM3  {n 1    5    3  VBN  VBN  VSS}
    XM4  {n 1    5    20 VDD  VBN  VFR}
    XM5  {n 1    4.5  1  VFR  VBN  VSS}
    XM6  {n 1    5    3  VCP  VBN  VSS}
    XM7  {p 0.5  2.5  1  VCP  VCP  VDD}
    XM10 {p 1    5    42 TAIL IB1  VDD}
    XM11 {p 0.3  5    30 FOLDN SUMP TAIL}
    XM12 {p 0.3  5    30 FOLDP SUMN TAIL}
    XM13 {n 1    5    45 FOLDP CMC VSS}
    XM14 {n 1    5    45 FOLDN CMC VSS}
    XM15 {n 0.5  5    16 OUTP GCP FOLDP}
    XM16 {n 0.5  5    16 OUTN GCN FOLDN}
    XM17 {p 0.5  5    40 OUTP VCP SP}
    XM18 {p 0.5  5    40 OUTN VCP SN}
    XM19 {p 1    5    24 SP   IB1  VDD}
    XM20 {p 1    5    24 SN   IB1  VDD}
    XM60 {p 1    5    4  BTP  IB1  VDD}
    XM61 {p 1    3    4  BMP  VFR  BTP}
    XM62 {p 1    3    4  GCP  FOLDP BTP}
    XM63 {n 2    2    2  BMP  BMP  VSS}
    XM64 {n 2    2    2  GCP  BMP  VSS}
    XM65 {p 1    5    4  BTN  IB1  VDD}
    XM66 {p 1    3    4  BMN  VFR  BTN}
    XM67 {p 1    3    4  GCN  FOLDN BTN}
    XM68 {n 2    2    2  BMN  BMN  VSS}
    XM69 {n 2    2    2  GCN  BMN  VSS}
    XM30 {n 1    1    1  OUTP P1   CSP}
    XM31 {p 0.13 2    1  OUTP P1B  CSP}
    XM32 {n 0.13 0.5  1  CMC  P1   CSCP}
    XM33 {n 1    1    1  VOCM P2   CSP}
    XM34 {p 0.13 2    1  VOCM P2B  CSP}
    XM35 {n 0.13 0.5  1  VBN  P2   CSCP}
    XM36 {n 1    1    1  VOCM RST  CSP}
    XM37 {p 0.13 2    1  VOCM RSTB CSP}
    XM38 {n 0.13 0.5  1  VBN  RST  CSCP}
    XM39 {n 1    2    1  OUTP RST  VOCM}
    XM40 {p 0.13 2    1  OUTP RSTB VOCM}
    XM41 {n 1    1    1  OUTN P1   CSN}
    XM42 {p 0.13 2    1  OUTN P1B  CSN}
    XM43 {n 0.13 0.5  1  CMC  P1   CSCN}
    XM44 {n 1    1    1  VOCM P2   CSN}
    XM45 {p 0.13 2    1  VOCM P2B  CSN}
    XM46 {n 0.13 0.5  1  VBN  P2   CSCN}
    XM47 {n 1    1    1  VOCM RST  CSN}
    XM48 {p 0.13 2    1  VOCM RSTB CSN}
    XM49 {n 0.13 0.5  1  VBN  RST  CSCN}
    XM50 {n 1    2    1  OUTN RST  VOCM}
    XM51 {p 0.13 2    1  OUTN RSTB VOCM}
    XM52 {n 0.13 1    1  CMC  RST  VBN}
    XM53 {n 0.13 1    1  GCP  RST  VSS}
    XM54 {n 0.13 1    1  GCN  RST  VSS}
    XM55 {p 0.13 1    1  VCP  RSTB VDD}
    sinp_n  {n 0.13 5 2 BOTP P1   VINP}
    sinp_p  {p 0.13 5 2 BOTP P1B  VINP}
    sinn_n  {n 0.13 5 2 BOTN P1   VINN}
    sinn_p  {p 0.13 5 2 BOTN P1B  VINN}
    srpp_n  {n 0.13 5 4 BOTP DP   VREFP}
    srpp_p  {p 0.13 5 4 BOTP DPB  VREFP}
    srnp    {n 0.13 5 2 BOTP DN   VREFN}
    srnn    {n 0.13 5 2 BOTN DP   VREFN}
    srpn_n  {n 0.13 5 4 BOTN DN   VREFP}
    srpn_p  {p 0.13 5 4 BOTN DNB  VREFP}
    stcp    {n 0.13 4 1 TOPP P1E  VCM}
    stcn    {n 0.13 4 1 TOPN P1E  VCM}
    stsp    {n 0.13 5 2 TOPP P2E  SUMN}
    stsn    {n 0.13 5 2 TOPN P2E  SUMP}
    srst_p  {n 0.13 2 1 SUMN RST  VCM}
    srst_n  {n 0.13 2 1 SUMP RST  VCM}
}

# Capacitors: mimcap side in um
set unit 25.77
set cmfb_out 11.5
set cmfb_ref 9.0

# Ports of int1, in the schematic's order
set ports {VDD VSS VINP VINN VREFP VREFN VCM VOCM IB1 P1 P1B P1E P1EB P2 P2B
    P2E P2EB DP DPB DN DNB RST RSTB OUTP OUTN}

# Nets that get a VSS line on each side wherever they run in parallel: the
# summing nodes; the CMFB nodes, whose coupling to one output alone made the
# output common mode follow the differential signal; and IB1, whose spine
# beside P1 moved the bias by up to 1.8 % with the clock
set shielded {SUMP SUMN CMC CSP CSN CSCP CSCN IB1}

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
    if {[string match dummy* $name]} { return "" }
    set i [lsearch {type l w nf d g s} $field]
    return [lindex $dev($name) $i]
}

# Strip nets of one diffusion island from its finger owners. Runs of one
# device must be even inside the island, so that neighbours share a source.
# A dummy in an island has gate, source and drain on the strip beside it, and
# a dummy island is tied to the rail, so that LVS drops both.
proc fold {owners rail} {
    set real {}
    foreach o $owners { if {![string match dummy* $o]} { lappend real $o } }
    if {$real eq ""} {
        return [list [lrepeat [llength $owners] $rail] [lrepeat [expr {[llength $owners] + 1}] $rail]]
    }
    set first [lindex $real 0]
    set run 0
    foreach o $real { if {$o ne $first} break; incr run }
    set strip [expr {$run % 2 ? [devfield $first d] : [devfield $first s]}]
    set strips {}
    set gates {}
    set lead 0
    foreach o $owners {
        if {[string match dummy* $o]} { incr lead } else break
    }
    for {set i 0} {$i <= $lead} {incr i} { lappend strips $strip }
    for {set i 0} {$i < $lead} {incr i} { lappend gates $strip }
    set prev ""
    foreach o [lrange $owners $lead end] {
        if {[string match dummy* $o]} {
            lappend gates $strip
            lappend strips $strip
            continue
        }
        set s [devfield $o s]
        set d [devfield $o d]
        if {$prev ne "" && $prev ne $o && $strip ne $s} {
            error "fold: $prev and $o share no source at $strip"
        }
        set strip [expr {$strip eq $s ? $d : $s}]
        lappend gates [devfield $o g]
        lappend strips $strip
        set prev $o
    }
    return [list $gates $strips]
}

# Track order with VSS lines around the shielded nets
proc tracks {nets} {
    global shielded
    set out {}
    foreach net $nets {
        if {$net in $shielded} {
            if {[lindex $out end] ne "VSS"} { lappend out VSS }
            lappend out $net VSS
        } else {
            lappend out $net
        }
    }
    return $out
}

# Straps of every band, for the spines: net -> list of {y xmin xmax}
array set straps {}

proc add_strap {net y x1 x2} {
    global straps
    lappend straps($net) [list $y $x1 $x2]
}

# One tap column 0.30 wide at tx over the band's full height, its contact
# strip joined to the body net by a strap pin in sdx.
proc tapcol {tap tcont body tx y0 wmax sdxvar} {
    upvar $sdxvar sdx
    rect $tap $tx $y0 [expr {$tx + 0.30}] [expr {$y0 + $wmax}]
    rect $tcont [expr {$tx + 0.07}] [expr {$y0 + 0.07}] [expr {$tx + 0.23}] [expr {$y0 + $wmax - 0.07}]
    lappend sdx [list $body [expr {$tx + 0.15}] [expr {$y0 + $wmax - 0.02}]]
}

# One band of diffusion islands of one type on one body net, gates on
# straps above, sources, drains and taps on straps below.
proc band {type body ybot x0 islands} {
    global track lu_span lu_max
    set rail [expr {$type eq "p" ? "VDD" : "VSS"}]
    set diff [expr {$type eq "p" ? "pdiff" : "ndiff"}]
    set dcont [expr {$type eq "p" ? "pdc" : "ndc"}]
    set tap [expr {$type eq "p" ? "nsd" : "psd"}]
    set tcont [expr {$type eq "p" ? "nsc" : "psc"}]

    # Fold each island and collect its nets
    set sdnets {}
    set gnets {}
    set wmax 0
    set folded {}
    set sizes {}
    foreach owners $islands {
        set real [lsearch -inline -not -glob $owners dummy*]
        lappend sizes [expr {$real eq "" ? "" : $real}]
    }

    # A dummy island takes the size of the next island, or the last one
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
            if {![string match dummy* $o] && ([devfield $o l] != $l || [devfield $o w] != $w)} {
                error "band: $o differs in size from $real"
            }
        }
        lassign [fold $owners $rail] gates strips
        foreach n $strips { if {$n ni $sdnets} { lappend sdnets $n } }
        foreach n $gates { if {$n ni $gnets} { lappend gnets $n } }
        if {$w > $wmax} { set wmax $w }
        lappend folded [list $l $w $gates $strips]
    }
    if {$body ni $sdnets} { lappend sdnets $body }
    set sdtracks [tracks $sdnets]
    set gtracks [tracks $gnets]

    # Vertical plan
    set nsd [llength $sdtracks]
    set y0 [expr {$ybot + 0.6 + ($nsd - 1) * $track + 0.9}]
    set ytop [expr {$y0 + $wmax + 1.1 + ([llength $gtracks] - 1) * $track + 0.6}]
    # A net's strips join its first track; each further VSS track is a
    # shield strap of its own over the band's width
    set shields {}
    set j 0
    foreach net $sdtracks {
        set y [expr {$y0 - 0.9 - $j * $track}]
        if {[info exists ysd($net)]} { lappend shields $y } else { set ysd($net) $y }
        incr j
    }
    set j 0
    foreach net $gtracks {
        set y [expr {$y0 + $wmax + 1.1 + $j * $track}]
        if {[info exists yg($net)]} { lappend shields $y } else { set yg($net) $y }
        incr j
    }

    set x $x0
    set lasttap -1e9
    set sdx {}
    set gx {}
    set ntaps 0
    foreach isl $folded {
        lassign $isl l w gates strips
        set p [expr {$l + 0.44}]
        set n [llength $gates]
        set width [expr {0.30 + $n * $p}]
        if {$width / 2 + 0.70 > $lu_max} {
            error "band: an island of $width um has its middle over $lu_max um from a tap"
        }

        # Tap column where the last one is too far for latch-up, unless one
        # stands just before
        if {($x + $width - $lasttap > $lu_span && $x - $lasttap > 1.2) || $lasttap < $x0} {
            tapcol $tap $tcont $body $x $y0 $wmax sdx
            set lasttap $x
            set x [expr {$x + 0.30 + 0.40}]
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
            set x [expr {$x + 0.30 + 0.40}]
        }
        set x [expr {$x + 0.10}]
    }

    # Closing tap
    if {$lasttap < $x - 1.2} {
        tapcol $tap $tcont $body $x $y0 $wmax sdx
        set x [expr {$x + 0.30}]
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
    foreach net $sdtracks {
        set xmax [expr {[info exists reach($net)] ? [tcl::mathfunc::max {*}$reach($net)] : $x0}]
        add_strap $net $ysd($net) $x0 $xmax
    }
    foreach net $gtracks {
        set xmax [expr {[info exists greach($net)] ? [tcl::mathfunc::max {*}$greach($net)] : $x0}]
        add_strap $net $yg($net) $x0 $xmax
    }
    foreach y $shields { add_strap VSS $y $x0 $x }
    return [list $ytop $x]
}

# Capacitor unit: bottom plate metal5, top plate through Vmim to TopMetal1.
# Its top plate reaches a TopMetal1 landing over the line xtop in the channel
# on its left, and its bottom plate a Metal5 tab to the line xbot on its right.
array set lines {}

proc capunit {side x y xtop ntop xbot nbot} {
    global lines
    set m [expr {$side + 1.2}]
    rect m5 $x $y [expr {$x + $m}] [expr {$y + $m}]
    rect mimcap [expr {$x + 0.6}] [expr {$y + 0.6}] [expr {$x + 0.6 + $side}] [expr {$y + 0.6 + $side}]
    rect mimcc [expr {$x + 0.8}] [expr {$y + 0.8}] [expr {$x + 0.4 + $side}] [expr {$y + 0.4 + $side}]

    # Top plate to its landing
    set yt [expr {$y + $m - 3.0}]
    if {$xtop + 0.82 > $x - 0.21} { error "capunit: landing at $xtop too near its plate" }
    rect m6 [expr {$xtop - 0.82}] [expr {$yt - 0.82}] [expr {$x + 1.6}] [expr {$yt + 0.82}]
    rect m5 [expr {$xtop - 0.82}] [expr {$yt - 0.82}] [expr {$xtop + 0.82}] [expr {$yt + 0.82}]
    rect via5 [expr {$xtop - 0.31}] [expr {$yt - 0.12}] [expr {$xtop + 0.31}] [expr {$yt + 0.50}]
    via via4 m4 m5 $xtop [expr {$yt - 0.6}]
    set yt [expr {$yt - 0.6}]
    lappend lines($ntop) [list $xtop $yt]

    # Bottom plate tab
    set yb [expr {$y + 2.0}]
    rect m5 [expr {$x + $m}] [expr {$yb - 0.5}] [expr {$xbot + 0.15}] [expr {$yb + 0.5}]
    via via4 m4 m5 $xbot $yb
    lappend lines($nbot) [list $xbot $yb]
}

# Start the cell
cellname rename (UNNAMED) int1
drc off

# Capacitor array: C_I1 units cross-coupled about the centre, the two C_S1
# units in the middle column, a ring of dummy units on VSS
set gap 6.0
set plate [expr {$unit + 1.2}]
set colpitch [expr {$plate + $gap}]
set rowpitch [expr {$plate + 2.0}]
set array {
    {dummy dummy dummy dummy dummy}
    {dummy {SUMN OUTP} {TOPP BOTP} {SUMP OUTN} dummy}
    {dummy {SUMP OUTN} {TOPN BOTN} {SUMN OUTP} dummy}
    {dummy dummy dummy dummy dummy}
}

# Channel lines by slot: bottom plates on slots 0 and 1, top plates from 2 up
set channels {
    {- - VSS}
    {VSS - VSS SUMN VSS SUMP VSS}
    {OUTP OUTN VSS TOPP TOPN}
    {BOTP BOTN VSS SUMP VSS SUMN VSS}
    {OUTN OUTP VSS}
    {- - VSS OUTP OUTN VSS CSP VSS CSN VSS}
    {CMC CSCP CSCN}
}

# The CMFB column stands this much further right, for the shields of its
# channel
set cmfb_shift 2.1

proc slot {channel net {start 0}} {
    global channels gap colpitch
    set i [lsearch -exact -start $start [lindex $channels $channel] $net]
    if {$i < 0} { error "slot: $net not in channel $channel" }
    return [expr {$channel * $colpitch + 0.5 + $i * 0.7}]
}

set r 0
foreach row $array {
    set c 0
    foreach cell $row {
        lassign [expr {$cell eq "dummy" ? {VSS VSS} : $cell}] ntop nbot
        set x [expr {$gap + $c * $colpitch}]
        set y [expr {$r * $rowpitch}]
        capunit $unit $x $y [slot $c $ntop 2] $ntop [slot [expr {$c + 1}] $nbot] $nbot
        incr c
    }
    incr r
}

# CMFB capacitors of ota1 in a column right of the array. The lines of the
# sense nodes CSP and CSN each run between two VSS lines up the channel: on
# the line beside OUTN alone, CSP picked up 19 fF from OUTN and none of CSN
# from OUTP, and the output common mode followed the differential signal.
set x [expr {$gap + 5 * $colpitch + $cmfb_shift}]
set y 0
foreach {side ntop nbot} [list $cmfb_out OUTP CMC $cmfb_out OUTN CMC \
        $cmfb_ref CSP CSCP $cmfb_ref CSN CSCN] {
    capunit $side $x $y [slot 5 $ntop 2] $ntop [expr {$x + $side + 1.2 + 0.5 + \
        [lsearch [lindex $channels 6] $nbot] * 0.7}] $nbot
    if {$ntop eq "CSP"} { set ycs [expr {$y + $side + 1.2 - 3.6 - 1.0}] }
    set y [expr {$y + $side + 1.2 + 3.0}]
}
foreach i {5 7 9} {
    lappend lines(VSS) [list [expr {5 * $colpitch + 0.5 + $i * 0.7}] $ycs]
}

# Channel lines up to straps above the array
set ytop [expr {4 * $rowpitch}]
set capnets {}
foreach net [array names lines] { lappend capnets $net }
set capnets [tracks [lsort $capnets]]
set j 0
set shields {}
foreach net $capnets {
    set y [expr {$ytop + 1.5 + $j * $track}]
    if {[info exists ystrap($net)]} { lappend shields $y } else { set ystrap($net) $y }
    incr j
}
foreach net [array names lines] {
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
    lappend allx {*}$xs
}
foreach y $shields { add_strap VSS $y 0 [tcl::mathfunc::max {*}$allx] }
set ybot [expr {$ytop + 1.5 + [llength $capnets] * $track + 2.0}]

# Switches of int1net beside the array, each half on its own side
lassign [band n VSS $ybot 0 {
    {sinp_n sinp_n} {srpp_n srpp_n srpp_n srpp_n} {srnp srnp} {stcp} {stsp stsp} {srst_p}
    {srst_n} {stsn stsn} {stcn} {srnn srnn} {srpn_n srpn_n srpn_n srpn_n} {sinn_n sinn_n}
}] ybot
lassign [band p VDD [expr {$ybot + 1.0}] 0 {
    {sinp_p sinp_p} {sinn_p sinn_p}
}] ybot
lassign [band p VREFP [expr {$ybot + 1.0}] 0 {
    {srpp_p srpp_p srpp_p srpp_p} {srpn_p srpn_p srpn_p srpn_p}
}] ybot

# Sinks with the bias devices. The sinks stand in five islands of 18
# fingers with taps between them, each island interleaved in pairs with one
# finger of each side at its ends.
set sinks {}
for {set k 0} {$k < 5} {incr k} {
    set island [list XM13]
    for {set i 0} {$i < 4} {incr i} { lappend island XM14 XM14 XM13 XM13 }
    lappend island XM14
    lappend sinks $island
}
lassign [band n VSS [expr {$ybot + 1.0}] 0 [list \
    dummy {*}$sinks dummy [lrepeat 3 XM3] [lrepeat 3 XM6] {XM5} [lrepeat 20 XM4]]] ybot

# NMOS cascodes in groups of four, booster mirrors and CMFB switches
set casc {}
foreach who {XM15 XM16 XM16 XM15 XM15 XM16 XM16 XM15} { lappend casc [lrepeat 4 $who] }
lassign [band n VSS [expr {$ybot + 1.0}] 0 [list dummy {*}$casc dummy \
    dummy {XM63 XM64 XM64 XM63} dummy {XM68 XM69 XM69 XM68} dummy \
    {XM30} {XM33} {XM36} {XM39} {XM41} {XM44} {XM47} {XM50} \
    {XM32} {XM35} {XM38} {XM43} {XM46} {XM49} {XM52} {XM53} {XM54}]] ybot

# Input pair: ABBA in pairs of fingers, two dummies at each end, mirrored
# about a middle island that holds two fingers of each side in single-finger
# ABBA. Five islands keep every finger near a tap.
set abba {XM11 XM11 XM12 XM12 XM12 XM12 XM11 XM11}
set half {dummy dummy}
for {set i 0} {$i < 3} {incr i} { lappend half {*}$abba }
lappend half {*}[lrange $abba 0 3]
set pair [list [lrange $half 0 13] [lrange $half 14 end] {XM11 XM12 XM12 XM11} \
    [lreverse [lrange $half 14 end]] [lreverse [lrange $half 0 13]]]
lassign [band p TAIL [expr {$ybot + 1.0}] 0 $pair] ybot

# Tail, bias diodes and booster tails
set tail [list [lrepeat 14 XM10] [lrepeat 14 XM10] [lrepeat 14 XM10]]
lassign [band p VDD [expr {$ybot + 1.0}] 0 [list {*}$tail \
    {XM1 XM1} {XM2 XM2 XM2} {XM60 XM60 XM65 XM65 XM65 XM65 XM60 XM60}]] ybot

# Current sources of the PMOS cascodes in a row of their own, below the
# cascodes that they feed
set sources {}
for {set i 0} {$i < 6} {incr i} { lappend sources {XM19 XM19 XM20 XM20 XM20 XM20 XM19 XM19} }
lassign [band p VDD [expr {$ybot + 1.0}] 0 $sources] ybot

# PMOS cascodes in groups of four, booster pairs and CMFB switches
set casc {}
for {set i 0} {$i < 5} {incr i} {
    foreach who {XM17 XM18 XM18 XM17} { lappend casc [lrepeat 4 $who] }
}
lassign [band p VDD [expr {$ybot + 1.0}] 0 [list dummy {*}$casc dummy {XM7} \
    dummy {XM61 XM62 XM62 XM61 XM61 XM62 XM62 XM61} dummy \
    {XM66 XM67 XM67 XM66 XM66 XM67 XM67 XM66} dummy \
    {XM31} {XM34} {XM37} {XM40} {XM42} {XM45} {XM48} {XM51} {XM55}]] ybot

# Spines: one Metal3 line a net left of the bands, VSS on both sides of the
# summing nodes
set order [tracks [concat $ports [lsort [array names straps]]]]
set spines {}
foreach net $order {
    if {$net in $spines && $net ne "VSS"} continue
    lappend spines $net
}
set i 0
foreach net $spines {
    lappend spinex($net) [expr {-1.5 - $i * $spine_pitch}]
    incr i
}
foreach net [array names spinex] {
    if {![info exists straps($net)]} {
        set x [lindex $spinex($net) 0]
        rect m3 [expr {$x - 0.15}] [expr {$ybot - 4.0}] [expr {$x + 0.15}] $ybot
        continue
    }
    set ys {}
    foreach s $straps($net) {
        lassign $s y x1 x2
        lappend ys $y
        set xl [tcl::mathfunc::min {*}$spinex($net)]
        rect m2 [expr {$xl - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
        foreach x $spinex($net) { via via2 m2 m3 $x $y }
    }
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [expr {max([tcl::mathfunc::max {*}$ys], $net in $ports ? $ybot : -1e9)}]
    foreach x $spinex($net) {
        rect m3 [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [expr {$y2 + 0.15}]
    }
}

# Port labels at the top of the spines
foreach net $ports {
    set x [lindex $spinex($net) 0]
    box [um [expr {$x - 0.15}]] [um [expr {$ybot - 0.3}]] [um [expr {$x + 0.15}]] [um $ybot]
    label $net n metal3
    port make
}

# Write the GDS
select top cell
puts "int1: [box size] um"
set out [expr {[info exists env(INT1_GDS)] ? $env(INT1_GDS) : "build/layout/int1.gds"}]
file mkdir [file dirname $out]
gds write $out
puts "int1: wrote $out"
quit -noprompt
