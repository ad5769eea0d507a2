# the drawing helpers of all three parts: coordinates in um, on the 5 nm grid
namespace eval draw {}

proc draw::snap {v} { return [expr {round($v * 200) / 200.0}] }

proc draw::rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

namespace eval amp {
    namespace path {::tcl::mathop ::tcl::mathfunc ::draw}
    variable pins {}
    variable devices {}
    variable shapes {}
    # the Metal3 stub of each port at the cell's edge, net to its y span, for the level above
    variable stubs {}
    variable x 0
    variable rail 3.0
    variable pitch 0.8
    variable margin 1.0
    variable bare 0
    variable lift 0
}

proc amp::via {x y layer {h 0.16}} { rect $layer [- $x $h] [- $y $h] [+ $x $h] [+ $y $h] }

# shapes inside a row, drawn once the row has its final height
proc amp::local {row x1 y1 x2 y2 layer} {
    variable shapes
    lappend shapes [list $row $x1 $y1 $x2 $y2 $layer]
}

proc amp::pin {row dir x y net} {
    variable pins
    if {$net ne ""} { lappend pins [list $row $dir [snap $x] $y $net] }
}

# place a gencell at the row cursor, return its bounding box
proc amp::place {row name cell params gap {lift 0}} {
    variable x
    variable devices
    box 0 0 0 0
    magic::gencell $cell $name {*}$params
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [snap $x]um [snap $lift]um
    set bbox [list $x $lift [+ $x [- $x2 $x1]] [+ $lift [- $y2 $y1]]]
    lappend devices [list $name $row {*}[lrange $bbox 1 3]]
    set x [snap [+ [lindex $bbox 2] $gap]]
    return $bbox
}

# strip nets left to right, or a left and right pair per finger when split
# tap is the finger with the gate pin, thru takes that pin across the device to the strip side
proc amp::fet {row name type w l nf strips gates ring {split 0} {flip 0} {gap 1.2} {tap -1} {thru 0}} {
    set conn [expr {[llength $gates] == 1}]
    variable bare
    variable lift
    set open [expr {$bare && $type eq "sg13_lv_nmos"}]
    set params [list w $w l $l nf $nf guard [expr {!$open}] topc [expr {!($open && $flip)}] \
        botc [expr {!$open || $flip}] viagate 0 conn_gates $conn doverlap [expr {!$split}]]
    lassign [place $row $name sg13g2::$type $params $gap [expr {$open ? $lift : 0}]] x1 y1 x2 y2
    set cx [/ [+ $x1 $x2] 2.0]
    set cy [/ [+ $y1 $y2] 2.0]
    if {$open} { set cy [expr {$cy + ($flip ? 0.095 : -0.095)}] }
    set sdir [expr {$flip ? "up" : "down"}]
    set gdir [expr {$flip ? "down" : "up"}]
    set gy [expr {$flip ? $cy - $w / 2.0 - 0.22 : $cy + $w / 2.0 + 0.22}]
    if {$tap < 0} { set tap [expr {$nf / 2}] }
    if {$thru} { set gdir $sdir }
    for {set f 0} {$f < $nf} {incr f} {
        if {$split} {
            set fx [expr {$cx + ($f - ($nf - 1) / 2.0) * ($l + 0.89)}]
            pin $row $sdir [- $fx [+ [/ $l 2.0] 0.19]] $cy [lindex $strips [* 2 $f]]
            pin $row $sdir [+ $fx [+ [/ $l 2.0] 0.19]] $cy [lindex $strips [+ [* 2 $f] 1]]
        } else {
            set fx [expr {$cx + ($f + 0.5 - $nf / 2.0) * ($l + 0.38)}]
        }
        if {(!$conn || $f == $tap) && [lindex $gates [expr {$conn ? 0 : $f}]] ne ""} {
            pin $row $gdir $fx $gy [lindex $gates [expr {$conn ? 0 : $f}]]
            local $row [- $fx 0.3] [- $gy 0.105] [+ $fx 0.3] [+ $gy 0.105] metal1
            local $row [- $fx 0.16] [- $gy 0.1] [+ $fx 0.16] [+ $gy 0.1] via1
        }
        if {!$conn} {
            set oy [expr {2 * $cy - $gy}]
            local $row [- $fx 0.3] [- $oy 0.105] [+ $fx 0.3] [+ $oy 0.105] metal1
        }
    }
    if {!$split} {
        for {set i 0} {$i <= $nf} {incr i} {
            pin $row $sdir [expr {$cx + ($i - $nf / 2.0) * ($l + 0.38)}] $cy [lindex $strips $i]
        }
    }
    if {$ring ne ""} {
        set ry [expr {$flip ? $y2 - 0.46 : $y1 + 0.46}]
        pin $row [expr {$flip ? "down" : "up"}] [+ $x1 0.46] $ry $ring
        local $row [+ $x1 0.3] [- $ry 0.16] [+ $x1 0.62] [+ $ry 0.16] via1
    }
    return [list $x1 $x2 $gy]
}

# substrate tie strip for the cm nmos without rings
proc amp::tie {row net {gap 1.2}} {
    variable x
    variable lift
    local $row $x $lift [+ $x 1.0] [+ $lift 2.4] psubdiff
    foreach layer {psubdiffcont metal1} { local $row [+ $x 0.2] [+ $lift 0.2] [+ $x 0.8] [+ $lift 2.2] $layer }
    local $row [+ $x 0.34] [+ $lift 1.04] [+ $x 0.66] [+ $lift 1.36] via1
    pin $row up [+ $x 0.5] [+ $lift 1.2] $net
    set x [snap [+ $x 1.0 $gap]]
}

# horizontal substrate tie along a row of devices, with vss drops at the tap points
proc amp::band {row net x1 x2 y taps} {
    local $row $x1 $y $x2 [+ $y 1.0] psubdiff
    foreach layer {psubdiffcont metal1} { local $row [+ $x1 0.2] [+ $y 0.2] [- $x2 0.2] [+ $y 0.8] $layer }
    foreach tx $taps {
        local $row [- $tx 0.16] [+ $y 0.34] [+ $tx 0.16] [+ $y 0.66] via1
        pin $row up $tx [+ $y 0.5] $net
    }
}

# rppd stripes in one guard ring, joined in series by metal1 bridges
proc amp::res {row name l tops bottoms bridges {gap 1.2}} {
    set nx [llength $tops]
    lassign [place $row $name sg13g2::rppd [list w 0.5 l $l nx $nx bar 0 vias 0] $gap] x1 y1 x2 y2
    set cx [/ [+ $x1 $x2] 2.0]
    set cy [/ [+ $y1 $y2] 2.0]
    set ty [+ $cy [+ [/ $l 2.0] 0.28]]
    set by [- $cy [+ [/ $l 2.0] 0.28]]
    for {set i 0} {$i < $nx} {incr i} {
        set sx [expr {$cx + ($i - ($nx - 1) / 2.0) * 0.98}]
        foreach yy [list $ty $by] dir {up down} net [list [lindex $tops $i] [lindex $bottoms $i]] {
            if {$net eq ""} continue
            pin $row $dir $sx $yy $net
            local $row [- $sx 0.16] [- $yy 0.16] [+ $sx 0.16] [+ $yy 0.16] via1
        }
    }
    foreach {i side} $bridges {
        set sx [expr {$cx + ($i - ($nx - 1) / 2.0) * 0.98}]
        set yy [expr {$side eq "top" ? $ty : $by}]
        local $row [- $sx 0.1] [- $yy 0.15] [+ $sx 1.08] [+ $yy 0.15] metal1
    }
}

proc amp::chain {n first} {
    set sides [list $first [expr {$first eq "bot" ? "top" : "bot"}]]
    set bridges {}
    for {set i 0} {$i < $n - 1} {incr i} { lappend bridges $i [lindex $sides [% $i 2]] }
    return $bridges
}

proc amp::alt {a b nf} {
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} { lappend strips [expr {$i % 2 ? $b : $a}] }
    return $strips
}

proc amp::devices {} {
    variable x
    variable bare
    variable lift

    # cm loop row, cmc and m kept in the channel above it
    # the cm nmos have no guard ring and one gate contact, which halves the gate capacitance of
    # their 1 um fingers. tie strips and the nmos row below hold the substrate for them.
    set bare 1
    set x 40.6
    res 1 Rk 1.9 {vss vss} {ksp ksn} {}

    # cm sinks side by side, gates joined on metal1
    lassign [fet 1 Mkp sg13_lv_nmos 1 2 9 [alt kp ksp 9] [list ""] "" 0 0] start right gy
    lassign [fet 1 Mkn sg13_lv_nmos 1 2 9 [alt ksn kn 9] cmc "" 0 0 1.2 8] left end
    local 1 [- $right 0.2] [- $gy 0.08] [+ $left 0.2] [+ $gy 0.08] metal1

    # the sinks are 22 um long each, so a tie runs above them, clear of the cmc gate line
    band 1 vss [- $start 0.2] [+ $end 0.2] 3.0 [list [snap [/ [+ $start $right] 2.0]] [snap [/ [+ $left $end] 2.0]]]

    # cmfb devices, diode gates taken across their own fingers
    # their nmos sit at the top of the row to shorten the cmc and m drops
    set lift 4.55
    fet 1 Md sg13_lv_nmos 1 2 1 {dr cmc} cmc "" 0 1 1.2 -1 1
    fet 1 Mra sg13_lv_pmos 4 1 1 {cmc ta} vcm vdd 0 1 2.0
    fet 1 Mrb sg13_lv_pmos 4 1 1 {cmc tb} vcm vdd 0 1 2.0
    fet 1 Mk sg13_lv_nmos 1 2 5 [alt cmc vss 5] m "" 0 1 1.2 4 1
    tie 1 vss 2.0
    fet 1 Msa sg13_lv_pmos 4 1 1 {m ta} outp vdd 0 1 2.0
    fet 1 Msb sg13_lv_pmos 4 1 1 {m tb} outn vdd 0 1 2.0
    fet 1 Mm sg13_lv_nmos 1 2 8 [alt m vss 8] m "" 0 1 2.0 0 1
    tie 1 vss 2.0
    set bare 0
    set lift 0
    fet 1 Mta sg13_lv_pmos 4 2 1 {ta vdd} vbp vdd 0 1 2.0
    fet 1 Mtb sg13_lv_pmos 4 2 1 {tb vdd} vbp vdd 0 1 2.0

    # nmos row, gates down, mirror centred under the cm sinks
    # the level shift sinks face down as well, so gp and gn stay in the bottom channel
    set x 17.5
    fet 0 Mcop sg13_lv_nmos 10 2 4 {outp kp outp kp outp} vbc "" 0 1
    fet 0 Mcdp sg13_lv_nmos 10 2 4 {kdp dp kdp dp kdp} vbc "" 0 1
    lassign [fet 0 Mgp sg13_lv_nmos 4 4 2 {vss gp vss} vbn "" 0 0 1.2 -1 1] left right
    set gpx [/ [+ $left $right] 2.0]

    # current mirrors, common centroid a b c d d c b a with dummies
    fet 0 Mmirror sg13_lv_nmos 5 2 10 \
        {vss vss rdp kdp kp sp sn kn kdn rdn rdn kdn kn sn sp kp kdp rdp vss vss} \
        {vss gp gp gn gn gn gn gp gp vss} "" 1 1
    lassign [fet 0 Mgn sg13_lv_nmos 4 4 2 {vss gn vss} vbn "" 0 0 1.2 0 1] left right
    set gnx [/ [+ $left $right] 2.0]
    fet 0 Mcdn sg13_lv_nmos 10 2 4 {kdn dn kdn dn kdn} vbc "" 0 1
    fet 0 Mcon sg13_lv_nmos 10 2 4 {outn kn outn kn outn} vbc "" 0 1

    # resistors, level shifts as 15 series stripes of 11.215 um
    # their gp and gn ends sit straight above the sink drains
    set x [- $gpx 1.27]
    res 2 Rlsp 11.215 [concat [lrepeat 14 ""] dp] [concat gp [lrepeat 14 ""]] [chain 15 top]
    res 2 Rsink 8.7 {vss vss vss vss} {rdp sp sn rdn} {}

    # degeneration under the input pair, r1a r2a r2b r1b with dummies
    set x 79.8
    res 2 Rdeg 22.1 {vss s1 mid s2 mid vss} {vss r1j "" "" r1j vss} {2 bot}
    set x [- $gnx 1.27]
    res 2 Rlsn 11.215 [concat [lrepeat 14 ""] dn] [concat gn [lrepeat 14 ""]] [chain 15 top]
    res 2 Rd 17.3 vss dr {}

    # pmos row, input pair in four wells a b b a
    set x 3.5
    set pair {Mipa Mina Minb Mipb}
    fet 3 Mqop sg13_lv_pmos 10 2 8 [alt outp qp 8] vbo vdd 0 0 2.0
    fet 3 Mtp sg13_lv_pmos 4 2 15 [alt s1 vdd 15] vbp vdd 0 0 2.0
    foreach name $pair side {p n n p} s {s1 s2 s2 s1} {
        set d [expr {$side eq "p" ? "dp" : "dn"}]
        set in [expr {$side eq "p" ? "inp" : "inn"}]
        fet 3 $name sg13_lv_pmos 5 0.5 6 [list $s $s $d $s $d $s $s] \
            [list $s $in $in $in $in $s] $s 0 0 2.0
    }
    fet 3 Mtn sg13_lv_pmos 4 2 15 [alt vdd s2 15] vbp vdd 0 0 2.0
    fet 3 Mqon sg13_lv_pmos 10 2 8 [alt outn qn 8] vbo vdd 0 0 2.0

    # cascode sources split four and three, crossed between two rows
    set x 3.5
    fet 4 Mpopa sg13_lv_pmos 4 16 4 [alt qp vdd 4] vbo vdd 0 0 2.0
    fet 4 Mpona sg13_lv_pmos 4 16 4 [alt qn vdd 4] vbo vdd 0 0 2.0
    set x 3.5
    fet 5 Mponb sg13_lv_pmos 4 16 3 [alt vdd qn 3] vbo vdd 0 0 2.0
    fet 5 Mpopb sg13_lv_pmos 4 16 3 [alt vdd qp 3] vbo vdd 0 0 2.0
}

# one metal3 track per net and channel, metal2 drops, metal4 links between channels
proc amp::route {} {
    variable pins
    variable devices
    variable rail
    variable pitch
    variable margin
    variable shapes
    variable stubs

    set rows 0
    foreach d $devices { set rows [expr {max($rows, [lindex $d 1] + 1)}] }
    set ports {inp inn vcm vbp vbo vbn vbc outp outn sp sn}
    for {set c 0} {$c <= $rows} {incr c} { set below($c) {}; set above($c) {}; set legs($c) {} }
    foreach p $pins {
        lassign $p row dir x y net
        set c [expr {$dir eq "up" ? $row + 1 : $row}]
        if {($net eq "vss" && $c == 0) || ($net eq "vdd" && $c == $rows)} continue
        if {$dir eq "up"} { lappend below($c) $net } else { lappend above($c) $net }
        lappend legs($c) [list $dir $x $net]
    }

    # lower-only nets at the bottom of a channel, shared ones in the middle
    for {set c 0} {$c <= $rows} {incr c} {
        set lo [lsort -unique $below($c)]
        set hi [lsort -unique $above($c)]
        set order {}
        foreach n $lo { if {$n ni $hi} { lappend order $n } }
        set shared [lmap n $lo { expr {$n in $hi ? $n : [continue]} }]

        # a shared net falling next to another one rising takes the higher track
        set edges {}
        foreach rise $legs($c) {
            foreach fall $legs($c) {
                lassign $rise rdir rx rn
                lassign $fall fdir fx fn
                if {$rdir eq "up" && $fdir eq "down" && $rn ne $fn && abs($rx - $fx) < 0.47} {
                    lappend edges $rn $fn
                }
            }
        }
        while {[llength $shared]} {
            set next ""
            foreach n [lreverse $shared] {
                set blocked 0
                foreach {lower upper} $edges { if {$upper eq $n && $lower in $shared} { set blocked 1 } }
                if {!$blocked} { set next $n }
            }
            if {$next eq ""} { error "drops of $shared cross in channel $c" }
            lappend order $next
            set shared [lsearch -all -inline -not -exact $shared $next]
        }
        foreach n $hi { if {$n ni $lo} { lappend order $n } }
        set tracks($c) {}
        foreach n $order {
            lappend tracks($c) $n
            if {$n in $ports} { lappend tracks($c) "" }
        }
    }

    # gp and gn take the top of the bottom channel, away from the rail and next to the gates
    # spare tracks keep the bias and right-edge ports where they were
    set tracks(0) [list "" "" vbc "" vbn gn gp]
    set tracks(1) [linsert [lsearch -all -inline -not -regexp $tracks(1) {^g[pn]$}] 2 "" ""]

    # dp and dn each lie beside the other side's source, clear of vss
    set tracks(3) [concat {vss mid dn s1 s2 dp} [lsearch -all -inline -not -regexp $tracks(3) {^(vss|mid|dn|s1|s2|dp)$}]]

    # row heights from the placed cells
    for {set r 0} {$r < $rows} {incr r} { set height($r) 0 }
    set xmax 0
    foreach d $devices {
        lassign $d name row lift right h
        set height($row) [max $height($row) $h]
        set xmax [max $xmax $right]
    }
    set y $rail
    for {set c 0} {$c <= $rows} {incr c} {
        set base($c) [+ $y $margin]
        set y [expr {$y + 2 * $margin + max(0, [llength $tracks($c)] - 1) * $pitch}]

        # the bottom channel holds one track more at the same height, so gp runs 0.2 um under the nmos row
        if {$c == 0} { set y [- $y $pitch] }
        if {$c < $rows} { set rowy($c) $y; set y [+ $y $height($c)] }
    }
    set top [+ $y $rail]
    foreach d $devices {
        lassign $d name row lift
        select cell $name
        move to [snap [lindex [box values] 0]]um [snap [+ $rowy($row) $lift]]um
    }
    foreach s $shapes {
        lassign $s row x1 y1 x2 y2 layer
        rect $layer $x1 [+ $y1 $rowy($row)] $x2 [+ $y2 $rowy($row)]
    }

    # metal2 drops to the tracks
    foreach p $pins {
        lassign $p row dir x y net
        set y [+ $y $rowy($row)]
        set c [expr {$dir eq "up" ? $row + 1 : $row}]
        if {$net eq "vss" && $c == 0} {
            set ty [/ $rail 2.0]
            via $x $ty via1
        } elseif {$net eq "vdd" && $c == $rows} {
            set ty [- $top [/ $rail 2.0]]
            via $x $ty via1
        } else {
            set ty [+ $base($c) [* [lsearch $tracks($c) $net] $pitch]]
            lappend span($c,$net)
            set near [lmap vx $span($c,$net) { expr {abs($vx - $x) < 0.5 ? $vx : [continue]} }]

            # drops landing next to each other share one via2
            if {[llength $near]} {
                set near [lindex $near 0]
                rect metal2 [- [min $x $near] 0.1] [- $ty 0.16] [+ [max $x $near] 0.1] [+ $ty 0.16]
            } else {
                rect via2 [- $x 0.1] [- $ty 0.16] [+ $x 0.1] [+ $ty 0.16]
                lappend span($c,$net) $x
            }
        }
        rect metal2 [- $x 0.1] [expr {min($y, $ty)}] [+ $x 0.1] [expr {max($y, $ty)}]
    }

    # links between channels, each near the middle of its net
    set links {}

    # other links keep clear of the high impedance mirror nets to avoid coupling into them
    set quiet {gp gn dp dn}
    foreach key [array names span] {
        lassign [split $key ,] c net
        lappend chans($net) $c
    }
    foreach net [lsort [array names chans]] {
        set ys {}
        set xs {}
        foreach c $chans($net) {
            lappend ys [+ $base($c) [* [lsearch $tracks($c) $net] $pitch]]
            set xs [concat $xs $span($c,$net)]
        }
        if {$net eq "vss"} { lappend ys [/ $rail 2.0] }
        if {$net eq "vdd"} { lappend ys [- $top [/ $rail 2.0]] }
        if {[llength $ys] < 2} continue
        set y1 [min {*}$ys]
        set y2 [max {*}$ys]
        set lx [snap [expr {([min {*}$xs] + [max {*}$xs]) / 2.0}]]

        # level shift nets drop straight from their resistor end to keep gp and gn short
        foreach p $pins {
            lassign $p row dir px py pnet
            if {$pnet eq $net && $row == 2 && $net in {gp gn dp dn}} { set lx $px }
        }
        set step 0.9
        while {1} {
            set clash 0
            foreach l $links {
                lassign $l ox oy1 oy2 onet
                set keep [expr {$net in $quiet || $onet in $quiet ? 3.0 : 0.9}]
                if {abs($ox - $lx) < $keep && $oy1 <= $y2 + 0.5 && $y1 <= $oy2 + 0.5} { set clash 1 }
            }
            if {!$clash} break
            set lx [snap [+ $lx $step]]
            set step [expr {$step > 0 ? -$step - 0.9 : -$step + 0.9}]
        }
        lappend links [list $lx $y1 $y2 $net]
        rect metal4 [- $lx 0.16] [- $y1 0.16] [+ $lx 0.16] [+ $y2 0.16]
        foreach c $chans($net) {
            lappend span($c,$net) $lx
            via $lx [+ $base($c) [* [lsearch $tracks($c) $net] $pitch]] via3
        }
        if {$net eq "vss" || $net eq "vdd"} {
            set ry [expr {$net eq "vss" ? $rail / 2.0 : $top - $rail / 2.0}]
            foreach v {via1 via2 via3} { via $lx $ry $v 0.2 }
        }
        set xmax [expr {max($xmax, $lx + 1.0)}]
    }
    set width [snap [+ $xmax 3.0]]

    # ports on metal3 at the cell edges
    set edge {}
    foreach net {inp inn vcm vbp vbo vbn vbc} { dict set edge $net 0 }
    foreach net {outp outn sp sn} { dict set edge $net $width }
    foreach key [lsort [array names span]] {
        lassign [split $key ,] c net
        set xs $span($key)
        set ty [+ $base($c) [* [lsearch $tracks($c) $net] $pitch]]
        set x1 [- [min {*}$xs] 0.16]
        set x2 [+ [max {*}$xs] 0.16]
        if {$x2 - $x1 < 0.5} { set x1 [- $x1 0.1]; set x2 [+ $x2 0.1] }
        if {[dict exists $edge $net]} {
            set ex [dict get $edge $net]
            dict unset edge $net
            if {$ex == 0} { set x1 0 } else { set x2 $ex }
            set px [expr {$ex == 0 ? 2.0 : $ex - 2.0}]
            rect metal3 [expr {min($ex, $px)}] [- $ty 0.5] [expr {max($ex, $px)}] [+ $ty 0.5]
            dict set stubs $net [list [- $ty 0.5] [+ $ty 0.5]]
            label $net c metal3
        }
        rect metal3 $x1 [- $ty 0.16] $x2 [+ $ty 0.16]
    }

    # rails, substrate tie under vss
    rect metal1 0 0 $width $rail
    rect metal1 0 [- $top $rail] $width $top
    rect psubdiffcont 0.5 0.6 [- $width 0.5] [- $rail 0.6]
    box 0 0 [snap $width]um [snap $rail]um
    label vss c metal1
    box 0 [snap [- $top $rail]]um [snap $width]um [snap $top]um
    label vdd c metal1
    return [list $width $top]
}

proc draw_int2_amp {} {
    load int2_amp
    box 0 0 0 0
    set amp::pins {}
    set amp::devices {}
    set amp::shapes {}
    set amp::stubs {}
    amp::devices
    set size [amp::route]
    select clear
    return $size
}

namespace eval ccarray {
    namespace path ::draw
    variable pitch 16.2
    variable unit 15.45
    variable left 12.0
    variable bottom 42.0

    # bottom plate of each active unit, top row first
    # even map columns have the top plate on sp and odd ones on sn, f is a fixed unit
    variable map {
        44333344
        22444422
        44ffff44
        33444433
        110ff011
        33444433
        44ffff44
        22444422
        44333344
    }
    # the buses run in mirrored order between two vss shields, which gives sp and
    # sn and every x and y pair the same neighbours. An outer bus otherwise
    # picked up about 5 fF more to vss.
    variable buses {sp x4 x3 x2 x1 x0 y0 y1 y2 y3 y4 sn}
    variable switch_width {4 6 3 3 2 1.5 1 0.75 0 0.4}
    # the Metal3 stub of each port at the left edge, net to its y span, for the level above
    variable stubs {}
}

proc ccarray::pin {name layer x y index} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name c $layer
    port make $index
}

# device centred on x y
proc ccarray::device {name x y args} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    magic::gencell sg13g2::sg13_lv_nmos $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [snap [expr {$x - ($x1 + $x2) / 2.0}]]
    set dy [snap [expr {$y - ($y1 + $y2) / 2.0}]]
    if {$dx != 0} {move e ${dx}um}
    if {$dy != 0} {move n ${dy}um}
    select clear
}

proc ccarray::bus_y {net} {
    variable buses
    if {$net eq "low"} {return 22.3}
    if {$net eq "high"} {return [expr {25.9 + 1.2 * [llength $buses]}]}
    return [expr {24.7 + 1.2 * [lsearch $buses $net]}]
}

# via stack from a TopMetal2 lane down to a Metal3 stub, whose y span it returns
# side is 1 for a lane arriving from above and -1 from below
proc ccarray::stub_stack {y side} {
    rect m7 5.5 [expr {$y - 1.5 * $side}] 9.5 [expr {$y + 4.5 * $side}]
    rect m6 5.5 [expr {$y - 0.5 * $side}] 9.5 [expr {$y + 4.5 * $side}]
    rect m5 5.5 [expr {$y - 1.5 * $side}] 9.5 [expr {$y + 2.3 * $side}]
    rect m4 5.5 [expr {$y - 1.5}] 9.5 [expr {$y + 1.5}]
    rect m3 0 [expr {$y - 1.5}] 9.5 [expr {$y + 1.5}]
    rect via6 5.5 [expr {$y + 2.5 * $side}] 9.5 [expr {$y + 4.5 * $side}]
    rect via5 6.0 $y 9.0 [expr {$y + 1.8 * $side}]
    rect via4 7.7 [expr {$y - 1.5 * $side}] 9.5 [expr {$y - 0.3 * $side}]
    rect via3 5.5 [expr {$y - 1.5}] 7.3 [expr {$y + 1.5}]
    return [list [expr {$y - 1.5}] [expr {$y + 1.5}]]
}

# dummy ring to the vss rail, through a TopVia1 below the array
proc ccarray::vss_drop {x} {
    variable bottom
    rect m5 [expr {$x - 1.5}] 0.5 [expr {$x + 1.5}] $bottom
    rect m6 [expr {$x - 1.0}] [expr {$bottom - 4.0}] [expr {$x + 1.0}] [expr {$bottom + 1.5}]
    rect m4 [expr {$x - 1.5}] 6.5 [expr {$x + 1.5}] [expr {[bus_y high] + 0.3}]
    rect m3 [expr {$x - 1.5}] 3.5 [expr {$x + 1.5}] 7.5
    rect m2 [expr {$x - 1.5}] 2.0 [expr {$x + 1.5}] 4.5
    rect via5 [expr {$x - 0.5}] [expr {$bottom - 3.5}] [expr {$x + 0.5}] [expr {$bottom - 2.3}]
    rect via4 [expr {$x - 1.5}] 9.5 [expr {$x + 1.5}] 10.5
    rect via3 [expr {$x - 1.5}] 6.5 [expr {$x + 1.5}] 7.5
    rect via2 [expr {$x - 1.5}] 3.5 [expr {$x + 1.5}] 4.5
    rect via1 [expr {$x - 1.5}] 2.0 [expr {$x + 1.5}] 2.8
    foreach shield {low high} {
        set y [bus_y $shield]
        rect via3 [expr {$x - 1.5}] [expr {$y - 0.3}] [expr {$x + 1.5}] [expr {$y + 0.3}]
    }
}

# switch, two hold devices and their lanes for one bit; returns the y span of its q line's stub
proc ccarray::bit {bit origin} {
    variable switch_width
    set qline [expr {13.0 + 1.8 * $bit}]
    set xbus [bus_y x$bit]
    set ybus [bus_y y$bit]
    set w [dict get $switch_width $bit]
    set middle [expr {4.7 + $w / 2.0}]

    # short gate vias keep the gate metal clear of the drain and source pads
    set hold {w 0.15 l 20 nf 1 polycov 90 viagate 90}
    device hold_y$bit [expr {$origin + 9.5}] 5.0 {*}$hold
    device hold_x$bit [expr {$origin + 10.5}] 7.0 {*}$hold
    # without source and drain vias, because the 0.4 um switch has them too
    # close to its gate pads
    device switch$bit [expr {$origin + 23.0}] $middle w $w l 0.13 nf 1 viasrc 0 viadrn 0

    # the 0.15 um holds come with drain and source metal under the Metal1
    # minimum area, so each pad is lengthened outward
    foreach {x y} [list [expr {$origin - 1.22}] 5.0 [expr {$origin - 0.22}] 7.0 \
                       [expr {$origin + 19.72}] 5.0 [expr {$origin + 20.72}] 7.0] {
        rect m1 $x [expr {$y - 0.105}] [expr {$x + 0.7}] [expr {$y + 0.105}]
    }

    # hold drains to the buses, sources to the rail
    rect m2 [expr {$origin - 0.82}] 5.0 [expr {$origin - 0.62}] $ybus
    rect m2 [expr {$origin + 0.18}] 7.0 [expr {$origin + 0.38}] $xbus
    rect m2 [expr {$origin + 19.62}] 4.9 [expr {$origin + 20.82}] 5.1
    rect m2 [expr {$origin + 20.62}] 2.0 [expr {$origin + 20.82}] 7.0
    rect via1 [expr {$origin + 20.57}] 2.0 [expr {$origin + 20.87}] 2.8

    # switch drain and source jog out to their own lanes
    rect m1 [expr {$origin + 21.85}] [expr {$middle - 0.1}] [expr {$origin + 22.875}] [expr {$middle + 0.1}]
    rect m1 [expr {$origin + 23.125}] [expr {$middle - 0.1}] [expr {$origin + 24.15}] [expr {$middle + 0.1}]
    rect m2 [expr {$origin + 21.9}] $middle [expr {$origin + 22.1}] $xbus
    rect m2 [expr {$origin + 23.9}] $middle [expr {$origin + 24.1}] $ybus
    foreach x [list [expr {$origin + 22.0}] [expr {$origin + 24.0}]] {
        rect via1 [expr {$x - 0.15}] [expr {$middle - 0.15}] [expr {$x + 0.15}] [expr {$middle + 0.15}]
    }

    # gates to the q line, and the unused lower gate pad up to the Metal2 minimum area
    rect m2 [expr {$origin + 22.9}] [expr {$middle - $w / 2.0 - 0.3}] [expr {$origin + 23.1}] [expr {$middle - $w / 2.0 - 0.9}]
    rect m2 [expr {$origin + 9.9}] 5.2 [expr {$origin + 10.1}] $qline
    rect m2 [expr {$origin + 22.9}] [expr {$middle + $w / 2.0 + 0.15}] [expr {$origin + 23.1}] $qline
    rect m3 0 [expr {$qline - 0.5}] [expr {$origin + 23.4}] [expr {$qline + 0.5}]
    foreach x [list [expr {$origin + 10.0}] [expr {$origin + 23.0}]] {
        rect via2 [expr {$x - 0.15}] [expr {$qline - 0.3}] [expr {$x + 0.15}] [expr {$qline + 0.3}]
    }
    foreach {x y} [list [expr {$origin - 0.72}] $ybus [expr {$origin + 0.28}] $xbus \
                       [expr {$origin + 22.0}] $xbus [expr {$origin + 24.0}] $ybus] {
        rect via2 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
    }
    return [list [expr {$qline - 0.5}] [expr {$qline + 0.5}]]
}

proc ccarray::draw {} {
    variable pitch
    variable unit
    variable left
    variable bottom
    variable map
    variable buses
    variable stubs

    set right [expr {$left + 9 * $pitch + $unit}]

    # unit array with the dummy ring
    box values ${left}um ${bottom}um ${left}um ${bottom}um
    magic::gencell sg13g2::cap_cmim unit_0_0 w 14.25 l 14.25
    set unitcell [lindex [cellname list children meaqf_ccarray] 0]
    for {set row 0} {$row < 11} {incr row} {
        for {set col 0} {$col < 10} {incr col} {
            if {$row == 0 && $col == 0} continue
            set x [snap [expr {$left + $col * $pitch}]]
            set y [snap [expr {$bottom + $row * $pitch}]]
            box values ${x}um ${y}um ${x}um ${y}um
            getcell $unitcell
        }
    }
    set top [expr {$bottom + 10 * $pitch + $unit}]
    set last [expr {$left + 9 * $pitch}]
    set upper [expr {$bottom + 10 * $pitch}]
    foreach {x1 y1 x2 y2} [list $left $bottom $right [expr {$bottom + $unit}] \
                               $left $upper $right $top \
                               $left $bottom [expr {$left + $unit}] $top \
                               $last $bottom $right $top] {
        rect m5 $x1 $y1 $x2 $y2
        rect m6 [expr {$x1 + 0.8}] [expr {$y1 + 0.8}] [expr {$x2 - 0.8}] [expr {$y2 - 0.8}]
    }

    # top plate straps and spines
    set centre [expr {$bottom + 5 * $pitch + $unit / 2.0}]
    foreach {net row} [list sp 9 sn 1] {
        set spine($net) [expr {$bottom + $row * $pitch + $unit / 2.0}]
        rect m7 5.5 [expr {$spine($net) - 2.0}] [expr {$left + 8 * $pitch + $unit - 0.8}] [expr {$spine($net) + 2.0}]
    }
    rect m7 5.5 [expr {$centre + 3.0}] 9.5 $spine(sp)
    rect m7 5.5 [expr {$centre - 3.0}] 9.5 $spine(sn)
    set stubs [dict create sp [stub_stack [expr {$centre + 3.0}] 1] sn [stub_stack [expr {$centre - 3.0}] -1]]
    for {set col 1} {$col <= 8} {incr col} {
        set x [expr {$left + $col * $pitch}]
        set net [expr {$col % 2 ? "sp" : "sn"}]
        rect m6 [expr {$x + 0.8}] [expr {$bottom + $pitch + 0.8}] [expr {$x + $unit - 0.8}] [expr {$bottom + 9 * $pitch + $unit - 0.8}]
        rect via6 [expr {$x + 1.3}] [expr {$spine($net) - 2.0}] [expr {$x + $unit - 1.3}] [expr {$spine($net) + 2.0}]
    }

    # buses, and the fixed units' bottom plates out to the stubs
    foreach shield {low high} {
        set y [bus_y $shield]
        rect m3 [expr {$left + 0.3}] [expr {$y - 0.3}] [expr {$right - 0.3}] [expr {$y + 0.3}]
    }
    foreach net $buses {
        set y [bus_y $net]
        set start [expr {$net eq "sp" ? 3.0 : $net eq "sn" ? 1.0 : $left}]
        rect m3 $start [expr {$y - 0.3}] [expr {$right - 0.5}] [expr {$y + 0.3}]
    }
    foreach {net x stub} [list sp 3.0 [expr {$centre + 3.0}] sn 1.0 [expr {$centre - 3.0}]] {
        set y [bus_y $net]
        rect m4 $x [expr {$y - 0.3}] [expr {$x + 1.0}] [expr {$stub + 0.5}]
        rect via3 $x [expr {$y - 0.3}] [expr {$x + 1.0}] [expr {$y + 0.3}]
        rect via3 $x [expr {$stub - 0.5}] [expr {$x + 1.0}] [expr {$stub + 0.5}]
    }

    # bottom plate tracks, one slot per bit under every column
    for {set col 1} {$col <= 8} {incr col} {
        set x [expr {$left + $col * $pitch}]
        set reach [dict create]
        set vias {}
        for {set row 1} {$row <= 9} {incr row} {
            set mark [string index [lindex $map [expr {9 - $row}]] [expr {$col - 1}]]
            if {$mark eq "f"} {
                set slot 0
                set net [expr {$col % 2 ? "sn" : "sp"}]
            } else {
                set slot [expr {5 - $mark}]
                set net [expr {$col % 2 ? "x" : "y"}]$mark
            }
            set track [expr {$x + 1.6 + 2.45 * $slot}]
            set level [expr {$bottom + $row * $pitch + $unit / 2.0}]
            dict set reach $net [list $track $level]
            lappend vias $track $level
        }
        dict for {net place} $reach {
            lassign $place track level
            rect m4 [expr {$track - 0.3}] [expr {[bus_y $net] - 0.3}] [expr {$track + 0.3}] [expr {$level + 2.0}]
        }
        foreach {track level} $vias {
            rect via4 [expr {$track - 0.3}] [expr {$level - 2.0}] [expr {$track + 0.3}] [expr {$level + 2.0}]
        }
        dict for {net place} $reach {
            set track [lindex $place 0]
            set by [bus_y $net]
            rect via3 [expr {$track - 0.3}] [expr {$by - 0.3}] [expr {$track + 0.3}] [expr {$by + 0.3}]
        }
    }

    # switches and hold devices over the vss rail
    vss_drop [expr {$left + 1.8}]
    vss_drop [expr {$right - 1.8}]
    rect m1 0 0 $right 3.0
    rect psd 0.3 0.3 [expr {$right - 0.3}] 1.7
    rect psc 0.5 0.5 [expr {$right - 0.5}] 1.5
    foreach bit {4 3 2 1 0} {
        dict set stubs q$bit [bit $bit [expr {$left + 6.0 + (4 - $bit) * 27.0}]]
    }

    # ports, each labelled at the middle of its stub
    foreach {net index} {sp 1 sn 2 q4 3 q3 4 q2 5 q1 6 q0 7} {
        lassign [dict get $stubs $net] y1 y2
        pin $net metal3 0.5 [expr {($y1 + $y2) / 2.0}] $index
    }
    pin vss metal1 [expr {$right / 2.0}] 1.5 8
}

proc draw_ccarray {} {
    drc off
    units microns
    load meaqf_ccarray
    select top cell
    ccarray::draw
    return meaqf_ccarray
}

# meaqf_int2: the amplifier on the left, the Cc array to its right, a channel between them
namespace eval int2 {
    namespace path {::tcl::mathop ::tcl::mathfunc ::draw}
    variable gap 14.0
    # Metal2 drops of the ports in the channel, left to right
    variable drops {outn outp q4 q3 q2 q1 q0}
    variable drop_pitch 1.4
}

proc int2::port {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

proc int2::draw {} {
    variable gap
    variable drops
    variable drop_pitch
    drc off
    set amp_size [draw_int2_amp]
    draw_ccarray
    lassign $amp_size amp_width amp_height
    set left $amp_width
    set right [+ $amp_width $gap]

    load meaqf_int2
    box 0um 0um 0um 0um
    getcell int2_amp
    identify xamp
    box [snap $right]um 0um [snap $right]um 0um
    getcell meaqf_ccarray
    identify xcc

    # vss rails joined under the channel
    rect metal1 $left 0 $right 3.0

    # outputs and q lines drop to the bottom edge on Metal2, from the stubs that the two cells drew
    set x [+ $left 1.1]
    foreach net $drops {
        if {[string match q* $net]} {
            lassign [dict get $ccarray::stubs $net] y1 y2
            rect metal3 [- $x 0.5] $y1 $right $y2
        } else {
            lassign [dict get $amp::stubs $net] y1 y2
            rect metal3 $left $y1 [+ $x 0.5] $y2
        }
        rect via2 [- $x 0.3] $y1 [+ $x 0.3] $y2
        rect metal2 [- $x 0.3] 0 [+ $x 0.3] $y2
        label $net c metal2
        set x [+ $x $drop_pitch]
    }

    # sp and sn: Metal3 out of the amplifier, Metal4 up the channel, Metal3 into the array
    foreach {net x} [list sp [+ $right -3.5] sn [+ $right -1.5]] {
        lassign [dict get $amp::stubs $net] y1 y2
        lassign [dict get $ccarray::stubs $net] top1 top2
        rect metal3 $left $y1 [+ $x 0.75] $y2
        rect via3 [- $x 0.75] $y1 [+ $x 0.75] $y2
        rect metal4 [- $x 0.75] $y1 [+ $x 0.75] $top2
        rect via3 [- $x 0.75] $top1 [+ $x 0.75] $top2
        rect metal3 [- $x 0.75] $top1 $right $top2
    }

    # ports of the top cell
    foreach net {vbc vbn vbp vcm inn inp vbo} {
        lassign [dict get $amp::stubs $net] y1 y2
        port $net metal3 0 $y1 1.0 $y2
    }
    port vss metal1 $left 0 $right 3.0
    port vdd metal1 0 [- $amp_height 3.0] $amp_width $amp_height
    select clear
}

int2::draw
gds write meaqf_int2.gds
quit -noprompt
