# ----------------------------------------------------------------------------
# integrator1.tcl   first integrator drawn in Magic
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------------

# name      W (um)   L (um)  ng   m
array set size {
    MPR     {4       2       1    8}
    MPT     {4       2       1    28}
    MP1     {140     1.5     14   1}
    MP2     {140     1.5     14   1}
    MN1     {44      4       22   1}
    MN2     {44      4       22   1}
    MNC1    {32      1       4    1}
    MNC2    {32      1       4    1}
    MPC1    {32      2       8    1}
    MPC2    {32      2       8    1}
    MPS1    {4       4       1    16}
    MPS2    {4       4       1    16}
    MPA     {4       2       1    2}
    MNAC    {24      3       4    1}
    MNA     {3.7     4       2    1}
    MPB     {4       2       1    1}
    MNB     {1       6       1    1}
    MPCT    {4       2       1    2}
    MPCB    {0.5     2       1    1}
    MNCB    {2       10      1    1}
    MBTA    {2       2       1    4}
    MBTB    {2       2       1    4}
    MBIA    {4       1       1    1}
    MBIB    {4       1       1    1}
    MBRA    {4       1       1    1}
    MBRB    {4       1       1    1}
    MBMA    {2       2       1    1}
    MBMB    {2       2       1    1}
    MBDA    {2       2       1    1}
    MBDB    {2       2       1    1}
    MCI     {5       0.13    1    1}
    MIS     {5       0.13    1    1}
    MCO     {8       0.13    1    1}
    MIP     {2       0.13    1    1}
    MIN     {1       0.13    1    1}
    MX      {5       0.25    1    1}
    MR      {5       0.25    1    1}
    MT      {2       1       1    1}
    MS      {6       1       1    1}
    MRO     {4       1       1    1}
    MRI     {2       1       1    1}
    MSC     {1       1       1    1}
    MSCN    {0.15    0.5     1    1}
}

# name      side (um)
array set capside {
    unit    31.625
    CMX     45
    CC      18.3
    CS      14.1
}

# name      W (um)   L (um)
array set ressize {
    RA      {1       176}
}

proc W {name}  { lindex $::size($name) 0 }
proc L {name}  { lindex $::size($name) 1 }
proc NG {name} { lindex $::size($name) 2 }
proc M {name}  { lindex $::size($name) 3 }
proc finger {name} { expr {[W $name] / [NG $name]} }
proc fingers {name} { expr {[NG $name] * [M $name]} }

# ----------------------------------------------------------------------------
# Band of horizontal Metal4 tracks, one a net
# ----------------------------------------------------------------------------

# A dot is an empty track. The plate nets sit apart from each other and from
# the clocks, which are kept to the far side of the band. The OTA's paired nets
# are mirrored about the empty track between on and op, so that each net has
# the neighbours of its partner.
set tracks {
    vss . sump . tp . vcmi . tn . sumn . vdd
    ap . an . xp xn yp yn vcmx vocm
    fp . fn . cmc ctap ctan cbap cban vbn vcn
    ibias tail pm na bdb gbb btb gb yb sb xb . on . op . xa sa ya ga bta gba bda vcp
    p1x p1y p2d p1 p2 rst p1d ch chb ocha ochb
}

set ports {vdd vss xp xn yp yn p1 p1d p1x p1y p2 p2d ch chb rst vcmi vocm ibias op on fp fn}

# Inner nets by their names in the flattened schematic, for the extraction
# that the benches simulate. They are labelled there, not in the GDS, where
# every label is read as a pin.
set flatnames {
    tail xota_tail  pm xota_pm   na xota_na   vcp xota_vcp  vcn xota_vcn
    xa xota_xa      xb xota_xb   ya xota_ya   yb xota_yb    sa xota_sa
    sb xota_sb      ga xota_ga   gb xota_gb   gba xota_gba  gbb xota_gbb
    bta xota_bta    btb xota_btb bda xota_bda bdb xota_bdb  ocha xota_ocha
    ochb xota_ochb  ctap xcmfb_tap ctan xcmfb_tan cbap xcmfb_bap cban xcmfb_ban
}

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc g {v} { format %.3f [expr {round($v / 0.005) * 0.005}] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

# The centre is snapped first, so that a via keeps its full size
proc square {layer x y half} {
    set x [g $x]
    set y [g $y]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

set band0    0
set pitch4   0.8
set stubs    {}
set reach    [dict create]
set rails    {}
set taps     {}

proc tracky {net} {
    set index [lsearch -exact $::tracks $net]
    if {$index < 0} { error "no track for $net" }
    expr {$::band0 + 0.6 + $index * $::pitch4}
}

proc reach {net x} {
    if {[dict exists $::reach $net]} {
        lassign [dict get $::reach $net] lo hi
        dict set ::reach $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        dict set ::reach $net [list $x $x]
    }
}

# A stub may not run beside another stub, so each is checked against those drawn.
# Stubs of the sum nodes and of tp, tn keep 1.5 um from the others, to limit
# their coupling over the height of the band.
set quiet {sump sumn tp tn}

proc free {net x y1 y2} {
    foreach one $::stubs {
        lassign $one other sx sy1 sy2
        if {$other eq $net && abs($sx - $x) < 0.001} continue
        set room [expr {$net in $::quiet || $other in $::quiet ? 1.5 : 0.55}]
        if {abs($sx - $x) < $room && $y1 < $sy2 + 0.8 && $y2 > $sy1 - 0.8} { return 0 }
    }
    return 1
}

# Metal3 from a point down or up to the net's track
proc drop {net x y {via2 1}} {
    set ty [tracky $net]
    set y1 [expr {min($y, $ty) - 0.25}]
    set y2 [expr {max($y, $ty) + 0.25}]
    if {$via2} { square via2 $x $y 0.1 }
    rect m3 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    square via3 $x $ty 0.1
    lappend ::stubs [list $net $x $y1 $y2]
    reach $net $x
}

# First free place on a Metal2 rail from x1 to x2, which is lengthened to reach
# it where the rail is too crowded.
proc stub {net x1 x2 y} {
    set ty [tracky $net]
    set candidates {}
    for {set x [expr {$x1 + 0.25}]} {$x <= $x2 - 0.25} {set x [expr {$x + 0.05}]} { lappend candidates $x }
    for {set d 0.05} {$d <= 2.2} {set d [expr {$d + 0.05}]} {
        lappend candidates [expr {$x2 - 0.25 + $d}] [expr {$x1 + 0.25 - $d}]
    }
    foreach x $candidates {
        if {[free $net $x [expr {min($y, $ty)}] [expr {max($y, $ty)}]]} {
            rect m2 [expr {min($x1, $x - 0.25)}] [expr {$y - 0.2}] [expr {max($x2, $x + 0.25)}] [expr {$y + 0.2}]
            drop $net $x $y
            return $x
        }
    }
    error "no room for a stub of $net between $x1 and $x2"
}

# ----------------------------------------------------------------------------
# Transistor row
# ----------------------------------------------------------------------------

# Fingers narrower than a contact get a diffusion tab around each contact, and
# the wider spacing keeps the tabs 0.07 um from the gates (Gat.d).
proc spacing {wf} { expr {$wf < 0.3 ? 0.44 : 0.40} }

# One active strip. gates holds a letter a finger: a (bar below), b (bar above)
# or d (dummy tied to both sides). slots maps each net to a rail, b0 b1 .. below
# and t0 t1 .. above. The rails of nets in inner get no stub to the band. Returns
# the x of the row's right end.
proc row {kind x0 y0 wf l gates diffs slots gatea gateb bulk {inner {}}} {
    set sd [spacing $wf]
    set nf [string length $gates]
    if {[llength $diffs] != $nf + 1} { error "row at $x0: $nf fingers and [llength $diffs] diffusions" }
    if {$kind eq "n"} {
        lassign {ndiff ndc nmos psd psc} diff cont gate tapdiff tapcont
    } else {
        lassign {pdiff pdc pmos nsd nsc} diff cont gate tapdiff tapcont
    }
    set xa [expr {$x0 + $nf * ($sd + $l) + $sd}]
    set top [expr {$y0 + $wf}]

    # Rails
    set below 0
    set above 0
    foreach {net slot} $slots {
        set side [string index $slot 0]
        set k [string range $slot 1 end]
        if {$side eq "b"} {
            set railtop [expr {$y0 - 1.51 - $k * 0.75}]
            set rail($net) [list [expr {$railtop - 0.4}] $railtop]
            set below [expr {max($below, $k + 1)}]
        } else {
            set railbot [expr {$top + 1.51 + $k * 0.75}]
            set rail($net) [list $railbot [expr {$railbot + 0.4}]]
            set above [expr {max($above, $k + 1)}]
        }
    }

    # Active and gates
    rect $diff $x0 $y0 $xa $top
    for {set i 0} {$i < $nf} {incr i} {
        set gx [expr {$x0 + $sd + $i * ($sd + $l)}]
        set kindof [string index $gates $i]
        set lo [expr {$y0 - 0.18}]
        set hi [expr {$top + 0.18}]
        if {$kindof eq "a"} { set lo [expr {$y0 - 0.80}] }
        if {$kindof eq "b"} { set hi [expr {$top + 0.80}] }
        if {$kindof eq "d"} { set hi [expr {$top + 0.38}] }
        rect poly $gx $lo [expr {$gx + $l}] $hi
        rect $gate $gx $y0 [expr {$gx + $l}] $top
        if {$kindof eq "d"} {
            rect pc [expr {$gx + 0.07}] [expr {$top + 0.15}] [expr {$gx + $l - 0.07}] [expr {$top + 0.31}]
            set dx [expr {$gx - $sd}]
            rect m1 [expr {$dx + 0.07}] [expr {$top + 0.10}] [expr {$gx + $l + 0.33}] [expr {$top + 0.36}]
        }
    }

    # Gate bars with their pads at the row ends
    foreach {letter net} [list a $gatea b $gateb] {
        set first [string first $letter $gates]
        if {$first < 0} continue
        set last [string last $letter $gates]
        set fx [expr {$x0 + $sd + $first * ($sd + $l)}]
        set lx [expr {$x0 + $sd + $last * ($sd + $l) + $l}]
        if {$letter eq "a"} {
            set yc [expr {$y0 - 0.98}]
            rect poly [expr {$x0 - 1.0}] [expr {$yc - 0.18}] $lx [expr {$yc + 0.18}]
            set px [expr {$x0 - 0.7}]
        } else {
            set yc [expr {$top + 0.98}]
            rect poly $fx [expr {$yc - 0.18}] [expr {$xa + 1.0}] [expr {$yc + 0.18}]
            set px [expr {$xa + 0.7}]
        }
        rect pc [expr {$px - 0.2}] [expr {$yc - 0.08}] [expr {$px + 0.2}] [expr {$yc + 0.08}]
        rect m1 [expr {$px - 0.25}] [expr {$yc - 0.18}] [expr {$px + 0.25}] [expr {$yc + 0.18}]
        square via1 $px $yc 0.1
        square m2 $px $yc 0.25
        stub $net [expr {$px - 0.25}] [expr {$px + 0.25}] $yc
    }

    # Contacts and Metal1 columns
    for {set i 0} {$i <= $nf} {incr i} {
        set dx [expr {$x0 + $i * ($sd + $l)}]
        set cx [expr {$dx + $sd / 2}]
        set net [lindex $diffs $i]
        if {$wf < 0.3} {
            set yc [expr {$y0 + $wf / 2}]
            rect $diff [expr {$cx - 0.15}] [expr {$yc - 0.15}] [expr {$cx + 0.15}] [expr {$yc + 0.15}]
            rect $cont [expr {$cx - 0.08}] [expr {$yc - 0.08}] [expr {$cx + 0.08}] [expr {$yc + 0.08}]
            set lo [expr {$yc - 0.13}]
            set hi [expr {$yc + 0.13}]
        } else {
            rect $cont [expr {$cx - 0.08}] [expr {$y0 + 0.07}] [expr {$cx + 0.08}] [expr {$top - 0.07}]
            set lo [expr {$y0 + 0.02}]
            set hi [expr {$top - 0.02}]
        }
        if {[string index $gates [expr {$i - 1}]] eq "d" || [string index $gates $i] eq "d"} {
            set hi [expr {$top + 0.36}]
        }
        if {[info exists rail($net)]} {
            lassign $rail($net) r1 r2
            set rc [expr {($r1 + $r2) / 2}]
            set lo [expr {min($lo, $rc - 0.15)}]
            set hi [expr {max($hi, $rc + 0.15)}]
            square via1 $cx $rc 0.1
            lappend span($net) $cx
        }
        rect m1 [expr {$cx - 0.13}] $lo [expr {$cx + 0.13}] $hi
    }

    # Rail segments, each with its stub to the band
    foreach {net slot} $slots {
        lassign $rail($net) r1 r2
        set xs [lsort -real $span($net)]
        set s1 [expr {[lindex $xs 0] - 0.2}]
        set s2 [expr {[lindex $xs end] + 0.2}]
        if {$s2 - $s1 < 1.2} { set s2 [expr {$s1 + 1.2}] }
        rect m2 $s1 $r1 $s2 $r2
        if {$net ni $inner} { stub $net $s1 $s2 [expr {($r1 + $r2) / 2}] }
        lappend ::rails [list $net $s1 $s2 [expr {($r1 + $r2) / 2}]]
    }

    # Tap strip below the lowest rail
    set ty [expr {$y0 - 1.51 - $below * 0.75 - 0.35}]
    rect $tapdiff [expr {$x0 - 0.3}] [expr {$ty - 0.6}] [expr {$xa + 0.3}] $ty
    rect $tapcont [expr {$x0 - 0.2}] [expr {$ty - 0.38}] [expr {$xa + 0.2}] [expr {$ty - 0.22}]
    rect m1 [expr {$x0 - 0.25}] [expr {$ty - 0.5}] [expr {$xa + 0.25}] [expr {$ty - 0.1}]
    set tc [expr {$ty - 0.3}]
    for {set x [expr {$x0 + 0.2}]} {$x < $xa - 0.2} {set x [expr {$x + 2.0}]} { square via1 $x $tc 0.1 }
    rect m2 [expr {$x0 - 0.25}] [expr {$tc - 0.2}] [expr {$xa + 0.25}] [expr {$tc + 0.2}]
    stub $bulk [expr {$x0 - 0.25}] [expr {$xa + 0.25}] $tc
    lappend ::taps [list $bulk [expr {$x0 - 0.25}] [expr {$xa + 0.25}] $tc]

    set ::lastrow [list $x0 [expr {$ty - 0.6}] $xa [expr {$top + 1.51 + $above * 0.75}]]
    return [expr {$xa + 1.0}]
}

# One device or a group of m copies side by side: S D S D ..
proc device {kind x0 y0 name s d g bulk} {
    set nf [fingers $name]
    set diffs {}
    for {set i 0} {$i <= $nf} {incr i} { lappend diffs [expr {$i % 2 ? $d : $s}] }
    row $kind $x0 $y0 [finger $name] [L $name] [string repeat a $nf] $diffs [list $s b0 $d b1] $g {} $bulk
}

# n-well around the last row, grown to cover the gate pads too
proc well {{grow 0.6}} {
    lassign $::lastrow x1 y1 x2 y2
    rect nwell [expr {$x1 - $grow - 1.0}] [expr {$y1 - $grow}] [expr {$x2 + $grow + 1.0}] [expr {$y2 + $grow}]
}

# ----------------------------------------------------------------------------
# Start
# ----------------------------------------------------------------------------

drc off
snap internal
load integrator1 -silent
select top cell
erase *

set gap 5.0

# ----------------------------------------------------------------------------
# NMOS line, below the band
# ----------------------------------------------------------------------------

# The OTA and bias rows are mirrored about the centre line of the plate-net
# switches, which is also the centre line of the unit array. Each pair of rows
# lies at the same distance from it, so both sides of the OTA see the same
# wiring.
proc span {nf l {wf 1.0}} {
    set sd [spacing $wf]
    expr {$nf * ($sd + $l) + $sd}
}

# Rails of one net from x1 to x2, which must share one height, joined in Metal2
proc link {net x1 x2} {
    set xs {}
    set ys {}
    foreach one $::rails {
        lassign $one other s1 s2 ry
        if {$other ne $net || $s1 < $x1 || $s2 > $x2} continue
        lappend xs $s1 $s2
        lappend ys $ry
    }
    if {[llength [lsort -unique -real $ys]] != 1} { error "rails of $net not level" }
    set ry [lindex $ys 0]
    rect m2 [tcl::mathfunc::min {*}$xs] [expr {$ry - 0.2}] [tcl::mathfunc::max {*}$xs] [expr {$ry + 0.2}]
}

# Two rows, the first left of the centre line and the second right of it, at
# the distance held in the named variable, which then moves past both. Each
# script draws its row with x0 taken from the variable x.
proc mirror {distvar width1 script1 width2 script2 {space 0}} {
    upvar 1 $distvar dist
    uplevel 1 [list set x [expr {$::xm - $dist - $width1}]]
    uplevel 1 $script1
    uplevel 1 [list set x [expr {$::xm + $dist}]]
    uplevel 1 $script2
    set dist [expr {$dist + max($width1, $width2) + 1.0 + $::gap + $space}]
}

set rowpitch 8.0
set ytop [expr {$band0 - 8.0}]
set blocky [expr {$ytop - 2 * $rowpitch}]
set ny [expr {$blocky + 2.6}]

# Switches on the plate nets, mirrored about the line between MT and MRI. The
# input switches sit against the input choppers to keep sumpi and sumni short.
set near 3.0
set x 0.0
set xstart $x
set x [expr {[row n $x $ny [W MSC] [L MSC] a {cbap fp} {cbap b0 fp b1} p1 {} vss] + $gap}]
set x [expr {[row n $x $ny [W MX] [L MX] ab {xp ap yn} {xp b0 ap b1 yn b2} p1x p1y vss] + $gap}]
set from $x
set x [expr {[row n $x $ny [W MS] [L MS] a {tp sump} {tp b0 sump b1} p2 {} vss] + $gap}]
set x [expr {[row n $x $ny [W MIS] [L MIS] ab {sump sumpi sump} {sumpi b0 sump b1} p1 p2 vss {sump sumpi}] + $near}]
set x [expr {[row n $x $ny [W MCI] [L MCI] ab {ga sumpi gb} {sumpi b0 ga b1 gb b2} ch chb vss {sumpi}] + $gap}]
link sump $from $x
link sumpi $from $x
set x [expr {[row n $x $ny [W MR] [L MR] aa {ap vcmx an} {ap b0 vcmx b1 an b2} p2d {} vss] + $gap}]
set x [expr {[row n $x $ny [W MT] [L MT] aa {tp vcmi tn} {tp b0 vcmi b1 tn b2} p1 {} vss]}]
set xm [expr {$x + $gap / 2}]
set x [expr {$x + $gap}]
set x [expr {[row n $x $ny [W MRI] [L MRI] aa {sump vcmi sumn} {sump b0 vcmi b1 sumn b2} rst {} vss] + $gap}]
set x [expr {[row n $x $ny [W MRO] [L MRO] a {op on} {op b0 on b1} rst {} vss] + $gap}]
set from $x
set x [expr {[row n $x $ny [W MCI] [L MCI] ab {gb sumni ga} {sumni b0 gb b1 ga b2} ch chb vss {sumni}] + $near}]
set x [expr {[row n $x $ny [W MIS] [L MIS] ba {sumn sumni sumn} {sumni b0 sumn b1} p1 p2 vss {sumn sumni}] + $gap}]
set x [expr {[row n $x $ny [W MS] [L MS] a {sumn tn} {tn b0 sumn b1} p2 {} vss] + $gap}]
link sumni $from $x
link sumn $from $x
set x [expr {[row n $x $ny [W MX] [L MX] ba {yp an xn} {xn b0 an b1 yp b2} p1x p1y vss] + $gap}]
set x [expr {[row n $x $ny [W MSC] [L MSC] a {fn cban} {cban b0 fn b1} p1 {} vss] + $gap}]
set dist [expr {max($x - $xm, $xm - $xstart + 1.0 + $gap)}]

# Cascodes, output choppers and booster mirrors
mirror dist [span [fingers MNC1] [L MNC1]] {
    device n $x $ny MNC1 sa op gba vss
} [span [fingers MNC2] [L MNC2]] {
    device n $x $ny MNC2 sb on gbb vss
}
mirror dist [span 2 [L MCO]] {
    row n $x $ny [W MCO] [L MCO] ab {sa xa sb} {sa b0 xa b1 sb b2} ocha ochb vss
} [span 2 [L MCO]] {
    row n $x $ny [W MCO] [L MCO] ba {sa xb sb} {sb b0 xb b1 sa b2} ocha ochb vss
}
mirror dist [span 2 [L MBMA]] {
    row n $x $ny [W MBMA] [L MBMA] aa {gba vss bda} {vss b0 gba b1 bda b2} bda {} vss
} [span 2 [L MBMB]] {
    row n $x $ny [W MBMB] [L MBMB] aa {bdb vss gbb} {vss b0 gbb b1 bdb b2} bdb {} vss
}

# Shared bias, inverters and common-mode feedback switches, split evenly
mirror dist [span [fingers MNAC] [L MNAC]] {
    device n $x $ny MNAC na vbn vcn vss
} [span [fingers MNCB] [L MNCB]] {
    device n $x $ny MNCB vss vcp vbn vss
}
mirror dist [span [fingers MNA] [L MNA]] {
    device n $x $ny MNA vss na vbn vss
} [span [fingers MNB] [L MNB]] {
    device n $x $ny MNB vss vcn vcn vss
}
mirror dist [span 2 [L MIN]] {
    row n $x $ny [W MIN] [L MIN] ab {ocha vss ochb} {vss b0 ocha b1 ochb b2} chb ch vss
} [span 2 [L MSCN] [W MSCN]] {
    row n $x $ny [W MSCN] [L MSCN] aa {ctap vbn ctan} {ctap b0 vbn b1 ctan b2} p2 {} vss
}
mirror dist [span 2 [L MSC]] {
    row n $x $ny [W MSC] [L MSC] aa {cbap vocm cban} {cbap b0 vocm b1 cban b2} p2 {} vss
} [span 2 [L MSCN] [W MSCN]] {
    row n $x $ny [W MSCN] [L MSCN] aa {ctap cmc ctan} {ctap b0 cmc b1 ctan b2} p1 {} vss
}

# Sink pair in two blocks of two rows, one at each end. The right block is the
# left one mirrored with xa and xb exchanged, and each row of units alternates
# xa and xb, with a dummy at each end.
proc sinks {x first slots} {
    set perrow [expr {[fingers MN1] / 2}]
    foreach r {0 1} {
        set lead [expr {$r == 0 ? $first : ($first eq "xa" ? "xb" : "xa")}]
        set other [expr {$lead eq "xa" ? "xb" : "xa"}]
        set diffs {vss vss}
        set gates d
        for {set u 0} {$u < $perrow} {incr u} {
            lappend diffs [expr {$u % 2 ? $other : $lead}] vss
            append gates aa
        }
        lappend diffs vss
        append gates d
        set xend [row n $x [expr {$::blocky + $r * $::rowpitch + 2.6}] [expr {[finger MN1] / 2.0}] [L MN1] $gates $diffs $slots cmc {} vss]
    }
    return $xend
}
set width [span [expr {[fingers MN1] + 2}] [L MN1]]
mirror dist $width {
    sinks $x xa {vss b0 xa b1 xb t0}
} $width {
    sinks $x xb {vss b0 xb b1 xa t0}
}
set nleft [expr {$xm - $dist}]
set nright [expr {$xm + $dist}]

# ----------------------------------------------------------------------------
# PMOS line, above the band
# ----------------------------------------------------------------------------

set py [expr {$band0 + [llength $tracks] * $pitch4 + 8.0}]

# Input pair, two rows of units in common centroid, in the tail well, centred
# on the centre line. The rails of xa and xb change places in the second row,
# so that each meets the tail rail once.
set wf [expr {[finger MP1] / 2.0}]
set perrow [fingers MP1]
set prowpitch 12.0
set x1 [expr {$xm - [span [expr {2 * $perrow + 2}] [L MP1]] / 2}]
foreach r {0 1} {
    set first [expr {$r == 0 ? "a" : "b"}]
    set diffs {tail tail}
    set gates d
    for {set u 0} {$u < $perrow} {incr u} {
        set isa [expr {($u % 2 == 0) == ($first eq "a")}]
        lappend diffs [expr {$isa ? "xa" : "xb"}] tail
        append gates [expr {$isa ? "aa" : "bb"}]
    }
    lappend diffs tail
    append gates d
    set slots [expr {$r == 0 ? {tail b0 xa b1 xb t0} : {tail b0 xb b1 xa t0}}]
    set xend [row p $x1 [expr {$py + 4.0 + $r * $prowpitch}] $wf [L MP1] $gates $diffs $slots ga gb tail]
    if {$r == 0} { set y1 [lindex $lastrow 1] }
}
rect nwell [expr {$x1 - 2.2}] [expr {$y1 - 0.6}] [expr {$xend + 1.2}] [expr {[lindex $lastrow 3] + 0.6}]
set dist [expr {$xend - $xm + $gap + 4.0}]

# Booster inputs, each pair in its own well
mirror dist [span 2 [L MBIA]] {
    row p $x [expr {$py + 4.0}] [W MBIA] [L MBIA] ab {gba bta bda} {bta b0 gba b1 bda b2} sa na bta
    well
} [span 2 [L MBIB]] {
    row p $x [expr {$py + 4.0}] [W MBIB] [L MBIB] ba {bdb btb gbb} {btb b0 gbb b1 bdb b2} sb na btb
    well
} 4.0

# Cascodes, output sources, booster tails and bias rows share the vdd well potential
mirror dist [span [fingers MPC1] [L MPC1]] {
    device p $x [expr {$py + 4.0}] MPC1 ya op vcp vdd
    well
} [span [fingers MPC2] [L MPC2]] {
    device p $x [expr {$py + 4.0}] MPC2 yb on vcp vdd
    well
} 2.0
mirror dist [span [fingers MPS1] [L MPS1]] {
    device p $x [expr {$py + 4.0}] MPS1 vdd ya ibias vdd
    well
} [span [fingers MPS2] [L MPS2]] {
    device p $x [expr {$py + 4.0}] MPS2 vdd yb ibias vdd
    well
} 2.0
mirror dist [span [fingers MBTA] [L MBTA]] {
    device p $x [expr {$py + 4.0}] MBTA vdd bta ibias vdd
    well
} [span [fingers MBTB] [L MBTB]] {
    device p $x [expr {$py + 4.0}] MBTB vdd btb ibias vdd
    well
} 2.0

# Bias mirror on ibias in two rows, each with half the reference and tail
proc biasrow {x groups} {
    set diffs vdd
    set gates ""
    set slots {vdd b0}
    foreach {drain count} $groups {
        for {set i 0} {$i < $count} {incr i} {
            lappend diffs [expr {$i % 2 ? "vdd" : $drain}]
            append gates a
        }
        lappend slots $drain b1
    }
    row p $x [expr {$::py + 4.0}] [finger MPR] [L MPR] $gates $diffs $slots ibias {} vdd
    well
}
set left  {pm 2 ibias 4 tail 14}
set right {tail 14 ibias 4 vbn 2 vcn 1}
mirror dist [span 20 [L MPR]] {
    biasrow $x $left
} [span 21 [L MPR]] {
    biasrow $x $right
} 2.0

# Shared cascode bias and chopper inverters
mirror dist [span 1 [L MPCB]] {
    device p $x [expr {$py + 4.0}] MPCB pm vcp vcp vdd
    well
} [span 2 [L MIP]] {
    row p $x [expr {$py + 4.0}] [W MIP] [L MIP] ab {ocha vdd ochb} {vdd b0 ocha b1 ochb b2} chb ch vdd
    well
} 2.0
set pleft [expr {$xm - $dist}]
set pright [expr {$xm + $dist}]

# ----------------------------------------------------------------------------
# Routing below the NMOS line
# ----------------------------------------------------------------------------

# Candidate places along a Metal2 rail from x1 to x2, then beyond its ends
proc candidates {x1 x2} {
    set list {}
    for {set x [expr {$x1 + 0.25}]} {$x <= $x2 - 0.25} {set x [expr {$x + 0.05}]} { lappend list $x }
    for {set d 0.05} {$d <= 2.2} {set d [expr {$d + 0.05}]} {
        lappend list [expr {$x2 - 0.25 + $d}] [expr {$x1 + 0.25 - $d}]
    }
    return $list
}

# Metal3 from y1 up to y2 at x
proc riser {net x y1 y2} {
    rect m3 [expr {$x - 0.15}] [expr {$y1 - 0.25}] [expr {$x + 0.15}] [expr {$y2 + 0.25}]
    lappend ::stubs [list $net $x [expr {$y1 - 0.25}] [expr {$y2 + 0.25}]]
}

# Metal3 from x at height y up to the net's rail nearest to near, with a
# Metal4 jog at height yj when the rail lies to one side. Risers closer than
# 0.3 um overlap in Metal3 and need no jog.
proc feed {net x y yj near} {
    set best {}
    foreach one $::rails {
        lassign $one other s1 s2 ry
        if {$other ne $net} continue
        set d [expr {abs(($s1 + $s2) / 2 - $near)}]
        if {$best eq "" || $d < [lindex $best 0]} { set best [list $d $s1 $s2 $ry] }
    }
    if {$best eq ""} { error "no rail of $net" }
    lassign $best d s1 s2 ry
    foreach xr [candidates $s1 $s2] {
        if {![free $net $xr $yj $ry]} continue
        rect m2 [expr {min($s1, $xr - 0.25)}] [expr {$ry - 0.2}] [expr {max($s2, $xr + 0.25)}] [expr {$ry + 0.2}]
        square via2 $xr $ry 0.1
        riser $net $xr $yj $ry
        riser $net $x $y $yj
        if {abs($xr - $x) >= 0.3} {
            rect m4 [expr {min($x, $xr) - 0.25}] [expr {$yj - 0.2}] [expr {max($x, $xr) + 0.25}] [expr {$yj + 0.2}]
            square via3 $x $yj 0.1
            square via3 $xr $yj 0.1
        }
        return $xr
    }
    error "no room to feed $net"
}

# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------

# MIM unit: Metal5 bottom plate, TopMetal1 top plate over the contact field.
# The contact field is inset 0.85 um so that TopMetal1 stays under 30 um and
# needs no slots.
proc mim {x y w h} {
    rect m5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + $w + 0.6}] [expr {$y + $h + 0.6}]
    rect mimcap $x $y [expr {$x + $w}] [expr {$y + $h}]
    rect mimcc [expr {$x + 0.85}] [expr {$y + 0.85}] [expr {$x + $w - 0.85}] [expr {$y + $h - 0.85}]
}

# Metal5 to Metal3, with the Metal3 running on to the net's track
proc lift {net x y} {
    square m5 $x $y 0.3
    square via4 $x $y 0.1
    square m4 $x $y 0.3
    square via3 $x $y 0.1
    drop $net $x $y 0
}

# Metal5 to Metal3 only
proc sink {x y} {
    square m5 $x $y 0.3
    square via4 $x $y 0.1
    square m4 $x $y 0.3
    square via3 $x $y 0.1
}

# TopMetal1 to Metal5
proc down {x y} {
    square m6 $x $y 1.2
    square via5 $x $y 0.31
    square m5 $x $y 0.6
}

# Ends are snapped before the width is added, so that a strap keeps its 2 um
proc tm2 {x1 y1 x2 y2} {
    lassign [list [g $x1] [g $y1] [g $x2] [g $y2]] x1 y1 x2 y2
    rect m7 [expr {min($x1, $x2) - 1.0}] [expr {min($y1, $y2) - 1.0}] [expr {max($x1, $x2) + 1.0}] [expr {max($y1, $y2) + 1.0}]
}
proc contact {x y} { square via6 [g $x] [g $y] 0.95 }

# Unit array: 14 columns by 2 rows of equal units in a ring of dummies.
# Ci1P (P) and Cs1P (p) fill the left half and Ci1N, Cs1N the mirrored right
# half, so each net meets the same wiring as its partner. Columns of a half,
# from the outer edge in:
set columns {P P p P p P P}

set u      $capside(unit)
set s      [expr {$u + 1.2}]
set cpitch [expr {$s + 4.0}]

set lowest [lindex [lsort -real -index 3 $taps] 0 3]
set jog0   [expr {$lowest - 2.0}]
set atop   [expr {$jog0 - 4 * 1.2 - 2.0}]
set ax0    [expr {$xm - 8 * $cpitch + 2.0}]

proc px {i} { expr {$::ax0 + $i * $::cpitch} }
proc py {j} { expr {$::atop - $::s - (3 - $j) * $::cpitch} }
proc xc {i} { expr {[px $i] + $::s / 2} }
proc yc {j} { expr {[py $j] + $::s / 2} }
proc yl {j} { expr {[py $j] + 0.3 * $::s} }
proc yu {j} { expr {[py $j] + 0.7 * $::s} }

for {set i 0} {$i < 16} {incr i} {
    for {set j 0} {$j < 4} {incr j} {
        mim [expr {[px $i] + 0.6}] [expr {[py $j] + 0.6}] $u $u
    }
}

# Dummy ring on vss: Metal5 across the gaps, TopMetal2 over the units
set ring {}
for {set i 0} {$i < 16} {incr i} { lappend ring [list $i 0] [list $i 3] }
foreach j {1 2} { lappend ring [list 0 $j] [list 15 $j] }
foreach one $ring {
    lassign $one i j
    contact [xc $i] [yc $j]
}
foreach j {0 3} {
    for {set i 0} {$i < 15} {incr i} {
        rect m5 [expr {[px $i] + $s - 0.1}] [expr {[yc $j] - 1.5}] [expr {[px [expr {$i + 1}]] + 0.1}] [expr {[yc $j] + 1.5}]
    }
    tm2 [xc 0] [yc $j] [xc 15] [yc $j]
}
foreach i {0 15} {
    for {set j 0} {$j < 3} {incr j} {
        rect m5 [expr {[xc $i] - 1.5}] [expr {[py $j] + $s - 0.1}] [expr {[xc $i] + 1.5}] [expr {[py [expr {$j + 1}]] + 0.1}]
    }
    tm2 [xc $i] [yc 0] [xc $i] [yc 3]
}
foreach i {0 14} {
    foreach j {0 3} {
        set x [expr {[px $i] + $s + 2.0}]
        contact $x [yc $j]
        down $x [yc $j]
    }
}

# Plates of one half. dir is +1 on the left half, where the centre line lies
# to the right, and -1 on the right half.
proc plates {dir top1 top2 bot1 bot2} {
    set s $::s
    set ych [expr {[py 2] + $s + 2.0}]
    set cols {}
    for {set c 0} {$c < 7} {incr c} { lappend cols [expr {$dir > 0 ? 1 + $c : 14 - $c}] }
    set big {}
    set small {}
    for {set c 0} {$c < 7} {incr c} {
        if {[lindex $::columns $c] eq "P"} { lappend big $c } else { lappend small $c }
    }

    # Top plates, Ci1 on the lower quarter line and Cs1 on the upper
    foreach c $big {
        set x [xc [lindex $cols $c]]
        contact $x [yl 1]
        contact $x [yl 2]
        tm2 $x [yl 1] $x [yl 2]
    }
    tm2 [xc [lindex $cols [lindex $big 0]]] [yl 1] [xc [lindex $cols [lindex $big end]]] [yl 1]
    foreach c $small {
        set x [xc [lindex $cols $c]]
        contact $x [yu 1]
        contact $x [yu 2]
        tm2 $x [yu 1] $x [yu 2]
    }
    tm2 [xc [lindex $cols [lindex $small 0]]] [yu 2] [xc [lindex $cols [lindex $small end]]] [yu 2]

    # Bottom plates, joined across the gaps in Metal5 and under other units in Metal4
    foreach c [concat $big $small] {
        set x [expr {[xc [lindex $cols $c]] - $dir * 8.0}]
        rect m5 [expr {$x - 1.5}] [expr {[py 1] + $s - 0.1}] [expr {$x + 1.5}] [expr {[py 2] + 0.1}]
    }
    foreach group [list $big $small] row {1 2} {
        foreach a [lrange $group 0 end-1] b [lrange $group 1 end] {
            set xa [xc [lindex $cols $a]]
            set xb [xc [lindex $cols $b]]
            if {$b == $a + 1} {
                foreach j {1 2} {
                    rect m5 [expr {min($xa, $xb) + $s / 2 - 0.1}] [expr {[yc $j] - 1.5}] [expr {max($xa, $xb) - $s / 2 + 0.1}] [expr {[yc $j] + 1.5}]
                }
            } else {
                set y [yc $row]
                set x1 [expr {$xa + $dir * ($s / 2 - 2.0)}]
                set x2 [expr {$xb - $dir * ($s / 2 - 2.0)}]
                rect m4 [expr {min($x1, $x2) - 0.3}] [expr {$y - 0.3}] [expr {max($x1, $x2) + 0.3}] [expr {$y + 0.3}]
                square via4 $x1 $y 0.1
                square via4 $x2 $y 0.1
            }
        }
    }

    # Exits from the inner units of the upper row into the channel above it
    set inbig   [xc [lindex $cols [lindex $big end]]]
    set insmall [xc [lindex $cols [lindex $small end]]]
    set exits {}
    foreach {net x y} [list $top1 $inbig [yl 2] $top2 $insmall [yu 2]] {
        tm2 $x $y $x $ych
        contact $x $ych
        down $x $ych
        sink $x $ych
        lappend exits $net $x
    }
    foreach {net x} [list $bot1 $inbig $bot2 $insmall] {
        set x [expr {$x + $dir * 8.0}]
        rect m5 [expr {$x - 0.6}] [expr {[py 2] + $s - 0.1}] [expr {$x + 0.6}] [expr {$ych + 0.6}]
        sink $x $ych
        lappend exits $net $x
    }
    return $exits
}

set exits [concat [plates 1 sump tp fp ap] [plates -1 sumn tn fn an]]

# Each exit climbs past the dummy row and jogs on Metal4 to its switch
set ych [expr {[py 2] + $s + 2.0}]
set level [dict create sump 0 sumn 0 tp 1 tn 1 ap 2 an 2 fp 3 fn 3]
foreach {net x} $exits {
    feed $net $x $ych [expr {$jog0 - [dict get $level $net] * 1.2}] $x
}

# Ring to vss through a tap strip above it, once from each half
proc tie {x y} {
    foreach one [lsort -real -index 3 $::taps] {
        lassign $one net x1 x2 tc
        if {$net ne "vss" || $x < $x1 + 0.3 || $x > $x2 - 0.3} continue
        if {![free vss $x $y $tc]} continue
        sink $x $y
        riser vss $x $y $tc
        square via2 $x $tc 0.1
        return 1
    }
    return 0
}

set fed 0
foreach order {{0 1 2 3 4 5 6} {14 13 12 11 10 9 8}} {
    set done 0
    foreach k $order {
        for {set d 0.8} {$d <= 3.2 && !$done} {set d [expr {$d + 0.1}]} {
            set done [tie [expr {[px $k] + $s + $d}] [yc 3]]
        }
        if {$done} break
    }
    incr fed $done
}
if {$fed < 2} { error "dummy ring not tied to vss" }

# ----------------------------------------------------------------------------
# Common-mode feedback and vcmx capacitors, right of the transistor lines
# ----------------------------------------------------------------------------

set xr0 [expr {max($nright, $pright) + 8.0}]
set cx0 [expr {$xr0 + 4.0}]
set cyy [expr {$band0 + [llength $tracks] * $pitch4 + 5.0}]
foreach {name topnet botnet} {CC cmc fp CC cmc fn CS ctap cbap CS ctan cban CMX vcmx vss} {
    set side $capside($name)
    if {$name eq "CMX"} {
        # Four quarters, since TopMetal1 over one 45 um plate would need slots
        set half [expr {$side / 2.0}]
        foreach {qx qy} {0 0 1 0 0 1 1 1} {
            set mx [expr {$cx0 + $qx * ($half + 3.0)}]
            set my [expr {$cyy + $qy * ($half + 3.0)}]
            mim $mx $my $half $half
            square via6 [g [expr {$mx + $half / 2}]] [g [expr {$my + $half / 2}]] 0.95
        }
        rect m5 [expr {$cx0 + $half}] [expr {$cyy + 1.0}] [expr {$cx0 + $half + 3.0}] [expr {$cyy + 3.0}]
        rect m5 [expr {$cx0 + $half}] [expr {$cyy + $half + 4.0}] [expr {$cx0 + $half + 3.0}] [expr {$cyy + $half + 6.0}]
        rect m5 [expr {$cx0 + 1.0}] [expr {$cyy + $half}] [expr {$cx0 + 3.0}] [expr {$cyy + $half + 3.0}]
        rect m7 [g [expr {$cx0 + $half / 2 - 1.5}]] [g [expr {$cyy + $half / 2 - 1.5}]] [g [expr {$cx0 + $half * 1.5 + 4.5}]] [g [expr {$cyy + $half / 2 + 1.5}]]
        rect m7 [g [expr {$cx0 + $half / 2 - 1.5}]] [g [expr {$cyy + $half * 1.5 + 1.5}]] [g [expr {$cx0 + $half * 1.5 + 4.5}]] [g [expr {$cyy + $half * 1.5 + 4.5}]]
        rect m7 [g [expr {$cx0 + $half * 1.5 + 1.5}]] [g [expr {$cyy + $half / 2 - 1.5}]] [g [expr {$cx0 + $half * 1.5 + 4.5}]] [g [expr {$cyy + $half * 1.5 + 4.5}]]
        set side [expr {$side + 3.0}]
    } else {
        mim $cx0 $cyy $side $side
    }

    # Bottom plate down to its track
    set bx [expr {$cx0 + ($name eq "CMX" ? $side / 4 : $side / 2)}]
    set by [expr {$cyy - 2.0}]
    rect m5 [expr {$bx - 0.5}] $by [expr {$bx + 0.5}] $cyy
    lift $botnet $bx $by

    # Top plate on TopMetal2 to a landing in the gap on the right
    set tx [expr {$cx0 + $side + 4.0}]
    set ty [expr {$cyy + $side / 2}]
    if {$name ne "CMX"} { square via6 [g [expr {$cx0 + $side / 2}]] [g $ty] 0.95 }
    rect m7 [g [expr {$cx0 + $side / 2 - 1.5}]] [g [expr {$ty - 1.5}]] [g [expr {$tx + 1.5}]] [g [expr {$ty + 1.5}]]
    square via6 [g $tx] [g $ty] 0.95
    down [g $tx] [g $ty]
    lift $topnet [g $tx] [g $ty]

    set cx0 [expr {$cx0 + $side + 8.0}]
}

# ----------------------------------------------------------------------------
# Resistors to vcmx, below the band and turned to lie along it
# ----------------------------------------------------------------------------

set i 0
foreach net {xp xn yp yn} {
    set rx [expr {$xr0 + 4.0 + $i * 2.0}]
    set ry [expr {$ytop - 6.0 - $i * 7.0}]
    box [g $rx]um [g $ry]um [g $rx]um [g $ry]um
    magic::gencell sg13g2::rhigh rhigh_$net w [lindex $ressize(RA) 0] l [lindex $ressize(RA) 1] m 1 nx 1 bar 0 guard 0
    select clear
    select cell rhigh_$net
    clockwise 90
    select clear

    # The turned cell keeps its lower left corner, and its ends lie 0.19 um in
    set ends [expr {[lindex $ressize(RA) 1] + 0.67}]
    stub $net [expr {$rx - 1.0}] [expr {$rx + 0.4}] [expr {$ry + 0.5}]
    stub vcmx [expr {$rx + $ends - 0.2}] [expr {$rx + $ends + 1.2}] [expr {$ry + 0.5}]
    incr i
}

# ----------------------------------------------------------------------------
# Band tracks and port labels
# ----------------------------------------------------------------------------

set innerlabels {}
foreach net $tracks {
    if {$net eq "."} continue
    set ty [tracky $net]
    if {[dict exists $reach $net]} {
        lassign [dict get $reach $net] lo hi
    } elseif {$net in $ports} {
        lassign {0 0} lo hi
    } else {
        error "track $net reaches nothing"
    }
    if {$hi - $lo < 1.0} { set hi [expr {$lo + 1.0}] }
    rect m4 [expr {$lo - 0.25}] [expr {$ty - 0.2}] [expr {$hi + 0.25}] [expr {$ty + 0.2}]
    set labelbox [list [g $lo]um [g [expr {$ty - 0.2}]]um [g [expr {$lo + 0.4}]]um [g [expr {$ty + 0.2}]]um]
    if {$net in $ports} {
        box {*}$labelbox
        label $net c metal4
    } else {
        set name [expr {[dict exists $flatnames $net] ? [dict get $flatnames $net] : $net}]
        lappend innerlabels "box $labelbox; label $name c metal4"
    }
}

# ----------------------------------------------------------------------------
# Write
# ----------------------------------------------------------------------------

# The resistor cells must be on disk before Magic writes the GDS
cd $::env(LAYOUT_DIR)
set handle [open integrator1_labels.tcl w]
puts $handle [join $innerlabels "\n"]
close $handle
select top cell
writeall force
gds write integrator1.gds
