# OTA layout, integrator 1 (k = 4)

namespace eval ota_layout {
    variable top ""
    variable track [dict create]
    variable reach [dict create]
    variable halves {}
    variable channel {}
}

# Snap a coordinate to the 5 nm grid
proc ota_layout::q {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc ota_layout::rect {layer x1 y1 x2 y2} {
    set xa [q [expr {min($x1, $x2)}]]
    set xb [q [expr {max($x1, $x2)}]]
    set ya [q [expr {min($y1, $y2)}]]
    set yb [q [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc ota_layout::wipe {layers x1 y1 x2 y2} {
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    foreach layer $layers {erase $layer}
}

# Via stacks, centred
proc ota_layout::via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc ota_layout::via2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.16}] [expr {$x + 0.2}] [expr {$y + 0.16}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc ota_layout::via3 {x y} {
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# Run a met2 strap from x to the net's channel track, and note its height
proc ota_layout::strap {net side x y} {
    variable track
    variable reach
    set key $net/$side
    if {![dict exists $track $key]} {error "ota_layout: no $side track for $net"}
    set xt [dict get $track $key]
    rect m2 $x [expr {$y - 0.16}] [expr {$xt + ($xt > $x ? 0.2 : -0.2)}] [expr {$y + 0.16}]
    via2 $xt $y
    if {[dict exists $reach $key]} {
        dict set reach $key [expr {min([dict get $reach $key], $y)}]
    } else {
        dict set reach $key $y
    }
}

# Draw a kit device in its own cell and place its centre at (cx, cy)
proc ota_layout::devcell {name type params cx cy} {
    variable top
    set cell ${top}_$name
    load $cell
    set base [sky130::sky130_fd_pr__${type}_01v8_defaults]
    set p [dict merge $base $params]
    sky130::sky130_fd_pr__${type}_01v8_draw $p
    return $cell
}

proc ota_layout::place {cell cx cy} {
    variable top
    load $top
    box values [q $cx]um [q $cy]um [q $cx]um [q $cy]um
    getcell $cell child 0 0
}

# Multi-finger device: contacts lists the nf+1 diffusion nets from west to
# east, gates the nf finger gates ("-" ties a dummy to its outer contact).
# dir is +1 with the channel east of the device, -1 with it west.
# Returns {bottom top west east} in um.
proc ota_layout::mos {name type w l contacts gates body dir cx cy} {
    set nf [expr {[llength $contacts] - 1}]
    set dx [expr {$l + 0.29}]
    set gtp [expr {$type eq "p" ? 0.32 : 0.275}]
    set yt [expr {$w / 2.0 + $gtp}]
    set gx [expr {$nf * $dx + 1.14}]
    set gy [expr {$w + 2 * $gtp + 1.02}]
    set pw [expr {max($l - 0.16, 0.17) / 2.0 + 0.06}]
    set kind [expr {$type eq "p" ? "pfet" : "nfet"}]

    # Sort the gate nets: the first on the top row, a second on the bottom
    set rows {}
    foreach g $gates {
        if {$g ne "-" && [lsearch $rows $g] < 0} {lappend rows $g}
    }
    if {[llength $rows] > 2} {error "ota_layout: $name has more than two gate nets"}

    # Draw the device and strip the pads that the other row owns
    set cell [devcell $name $kind [list w $w l $l nf $nf guard 1 topc 1 botc 1 \
        full_metal 1 viasrc 100 viadrn 100 viagate 100] $cx $cy]
    for {set j 0} {$j < $nf} {incr j} {
        set xf [expr {($j + 0.5 - $nf / 2.0) * $dx}]
        set g [lindex $gates $j]
        set strip {}
        if {$g eq "-"} {
            set strip {1 -1}
        } elseif {[llength $rows] == 2} {
            set strip [expr {$g eq [lindex $rows 0] ? -1 : 1}]
        }
        foreach s $strip {
            wipe {m1 mcon} [expr {$xf - $pw - 0.01}] [expr {$s * $yt - 0.13}] \
                [expr {$xf + $pw + 0.01}] [expr {$s * $yt + 0.13}]
        }
        if {$g eq "-"} {
            # Tie a dummy's gate to its outer contact in local interconnect
            set xo [expr {$j == 0 ? -$nf / 2.0 * $dx : $nf / 2.0 * $dx}]
            rect li $xf [expr {$yt - 0.085}] $xo [expr {$yt + 0.085}]
            rect li [expr {$xo - 0.085}] 0 [expr {$xo + 0.085}] [expr {$yt + 0.085}]
        }
    }
    place $cell $cx $cy

    # Strap each diffusion net on its own height across the fingers
    set nets {}
    foreach n $contacts {
        if {[lsearch $nets $n] < 0} {lappend nets $n}
    }
    set count [llength $nets]
    set span [expr {$w - 0.42}]
    set pitch [expr {$count > 1 ? min(0.7, $span / ($count - 1)) : 0}]
    if {$count > 1 && $pitch < 0.46} {error "ota_layout: $name is too narrow for $count straps"}
    set side [expr {$dir > 0 ? "L" : "R"}]
    set k 0
    foreach n $nets {
        set y [expr {$cy - ($count - 1) * $pitch / 2.0 + $k * $pitch}]
        set xs {}
        for {set i 0} {$i <= $nf} {incr i} {
            if {[lindex $contacts $i] ne $n} continue
            set x [expr {$cx + ($i - $nf / 2.0) * $dx}]
            via1 $x $y
            lappend xs $x
        }
        set xfar [expr {$dir > 0 ? [tcl::mathfunc::min {*}$xs] : [tcl::mathfunc::max {*}$xs]}]
        strap $n $side $xfar $y
        incr k
    }

    # Join each gate row in met1 and leave the device on the channel side
    set xexit [expr {$cx + $dir * ($gx / 2.0 + 0.6)}]
    set r 0
    foreach g $rows {
        set s [expr {$r == 0 ? 1 : -1}]
        set y [expr {$cy + $s * $yt}]
        set xs {}
        for {set j 0} {$j < $nf} {incr j} {
            if {[lindex $gates $j] eq $g} {lappend xs [expr {$cx + ($j + 0.5 - $nf / 2.0) * $dx}]}
        }
        set xfar [expr {$dir > 0 ? [tcl::mathfunc::min {*}$xs] - $pw : [tcl::mathfunc::max {*}$xs] + $pw}]
        rect m1 $xfar [expr {$y - 0.115}] $xexit [expr {$y + 0.115}]
        via1 $xexit $y
        strap $g $side $xexit $y
        incr r
    }

    # Tap the guard ring near its far corner and strap it below the device
    set yring [expr {$cy - $gy / 2.0}]
    set xb [expr {$cx - $dir * ($gx / 2.0 - 0.5)}]
    set ybody [expr {$yring - 0.75}]
    rect li [expr {$xb - 0.165}] [expr {$yring - 0.165}] [expr {$xb + 0.165}] [expr {$yring + 0.165}]
    rect mcon [expr {$xb - 0.085}] [expr {$yring - 0.085}] [expr {$xb + 0.085}] [expr {$yring + 0.085}]
    rect m1 [expr {$xb - 0.145}] [expr {$ybody}] [expr {$xb + 0.145}] [expr {$yring + 0.145}]
    via1 $xb $ybody
    strap $body $side $xb $ybody

    set west [expr {min($cx - $gx / 2.0 - 0.4, $xexit - 0.3)}]
    set east [expr {max($cx + $gx / 2.0 + 0.4, $xexit + 0.3)}]
    return [list [expr {$ybody - 0.3}] [expr {$cy + $gy / 2.0 + 0.4}] $west $east]
}

# Single-finger switch with its contacts, gate and ring strapped at the
# given heights; the near contact sits on the device's centre line
proc ota_layout::swdev {name type w near far gate body dir cx cy ygate ybody yfar} {
    set l 0.15
    set gtp [expr {$type eq "p" ? 0.32 : 0.275}]
    set yt [expr {$w / 2.0 + $gtp}]
    set gx 1.58
    set gy [expr {$w + 2 * $gtp + 1.02}]
    set kind [expr {$type eq "p" ? "pfet" : "nfet"}]
    set cell [devcell $name $kind [list w $w l $l nf 1 guard 1 topc 1 botc 1 \
        full_metal 1 viasrc 100 viadrn 100 viagate 100] $cx $cy]
    place $cell $cx $cy
    set side [expr {$dir > 0 ? "L" : "R"}]

    # Near contact on the centre line
    set xn [expr {$cx + $dir * 0.22}]
    via1 $xn $cy
    strap $near $side $xn $cy

    # Far contact: out past the pads, then down below the ring
    set xf [expr {$cx - $dir * 0.22}]
    set xj [expr {$cx - $dir * 0.66}]
    rect m1 $xf [expr {$cy - 0.115}] $xj [expr {$cy + 0.115}]
    rect m1 [expr {$xj - 0.13}] $yfar [expr {$xj + 0.13}] [expr {$cy + 0.115}]
    via1 $xj $yfar
    strap $far $side $xj $yfar

    # Gate: up from the top pad; the idle bottom pad grows to legal area
    rect m1 [expr {$cx - 0.145}] [expr {$cy - $yt - 0.26}] [expr {$cx + 0.145}] [expr {$cy - $yt + 0.115}]
    rect m1 [expr {$cx - 0.145}] [expr {$cy + $yt}] [expr {$cx + 0.145}] $ygate
    via1 $cx $ygate
    strap $gate $side $cx $ygate

    # Ring: tapped on its bottom side, near the channel (the contact sits
    # on the ring's own strip: a wider pad leaves notches at the corner)
    set yring [expr {$cy - $gy / 2.0}]
    set xb [expr {$cx + $dir * 0.45}]
    rect mcon [expr {$xb - 0.085}] [expr {$yring - 0.085}] [expr {$xb + 0.085}] [expr {$yring + 0.085}]
    rect m1 [expr {$xb - 0.145}] $ybody [expr {$xb + 0.145}] [expr {$yring + 0.145}]
    via1 $xb $ybody
    strap $body $side $xb $ybody
    return [list [expr {$cy - $gy / 2.0}] [expr {$cy + $gy / 2.0}]]
}

# A row of n MIM units on one bottom plate, east of a channel at x0;
# the joined tops leave beside the plate's west end
proc ota_layout::caprow {top bottom n x0 cy} {
    set pitch 4.9
    set xp0 [expr {$x0 + 3.2}]
    set xp1 [expr {$xp0 + $n * $pitch - 1.2 + 0.4}]
    rect m3 [expr {$xp0 - 0.7}] [expr {$cy - 2.05}] $xp1 [expr {$cy + 2.05}]
    for {set i 0} {$i < $n} {incr i} {
        set xc [expr {$xp0 + 2.05 + $i * $pitch}]
        rect mimcap [expr {$xc - 1.85}] [expr {$cy - 1.85}] [expr {$xc + 1.85}] [expr {$cy + 1.85}]
        rect mimcc [expr {$xc - 1.65}] [expr {$cy - 1.65}] [expr {$xc + 1.65}] [expr {$cy + 1.65}]
        rect m4 [expr {$xc - 1.655}] [expr {$cy - 1.655}] [expr {$xc + 1.655}] [expr {$cy + 1.655}]
    }

    # Join the tops in met4 and bring them down west of the plate
    set xfirst [expr {$xp0 + 2.05}]
    set xlast [expr {$xfirst + ($n - 1) * $pitch}]
    set xv [expr {$xp0 - 2.3}]
    rect m4 $xfirst [expr {$cy - 1.655}] $xlast [expr {$cy + 1.655}]
    rect m4 $xv [expr {$cy + 0.3}] $xfirst [expr {$cy + 1.0}]
    via3 $xv [expr {$cy + 0.6}]
    via2 $xv [expr {$cy + 0.6}]
    strap $top R $xv [expr {$cy + 0.6}]

    # Bottom plate: its west margin, clear of the mimcap
    via2 [expr {$xp0 - 0.4}] [expr {$cy - 1.4}]
    strap $bottom R [expr {$xp0 - 0.4}] [expr {$cy - 1.4}]
    return [list [expr {$cy - 2.05}] [expr {$cy + 2.05}]]
}

# Draw the whole ota (k = 4) into cellname; returns port -> {x y layer}
proc ota_layout::draw {cellname} {
    variable top
    variable track
    variable reach
    set top $cellname
    set track [dict create]
    set reach [dict create]
    load $top
    box values 0 0 0 0

    # Channel tracks: the west half serves the west column, the east half
    # the east column; nets in both halves are linked over the devices
    set west {inp inn cs fa fb outn outp rf vbn vbcn pa pb vbcp ib vdd vss}
    set east {vdd vss ib vbn vbcn vbcp rf pa pb outp outn ri rp yp xn ctl ctlnom \
        ap bp an bn vocm cm cmb cms cmsb}
    set x0 61.0
    set x $x0
    foreach n $west {
        dict set track $n/L $x
        set x [expr {$x + 0.8}]
    }
    foreach n $east {
        dict set track $n/R $x
        set x [expr {$x + 0.8}]
    }
    set xr [expr {$x + 0.6}]
    set xl [expr {$x0 - 1.0}]

    # West column, from the bottom: folding sinks, cascodes, pair, tail
    set y 1.0
    set sinkA [list rf]
    set sinkB [list vss]
    foreach a {fa fb fb fa fa fb fb fa} b {fb fa fa fb fb fa fa fb} {
        lappend sinkA vss $a
        lappend sinkB vss $b
    }
    lappend sinkA vss vss
    lappend sinkB vss vss
    set gA [concat [lrepeat 17 vbn] -]
    set gB [concat - [lrepeat 16 vbn] -]
    set y [west_row sinka n 10 2 $sinkA $gA vss $xl $y]
    set y [west_row sinkb n 10 2 $sinkB $gB vss $xl $y]
    set y [west_row ncasa n 10 1 [alternate fa outn 8] [lrepeat 8 vbcn] vss $xl $y]
    set y [west_row ncasb n 10 1 [alternate fb outp 8] [lrepeat 8 vbcn] vss $xl $y]

    # Input pair: ABBA drains between shared sources, a dummy at each end
    set pair {cs cs}
    set gp {-}
    foreach d {fa fb fb fa fa fb fb fa fa fb fb fa fa fb fb fa} {
        lappend pair $d cs
        set g [expr {$d eq "fa" ? "inp" : "inn"}]
        lappend gp $g $g
    }
    lappend pair cs
    lappend gp -
    set y [west_row pair p 12 0.5 $pair $gp cs $xl $y]
    set y [west_row pcasa p 10 1 [alternate pa outn 16] [lrepeat 16 vbcp] vdd $xl $y]
    set y [west_row pcasb p 10 1 [alternate pb outp 16] [lrepeat 16 vbcp] vdd $xl $y]

    # Tail and the reference-gated devices of width 10
    set tail {vbn vdd}
    for {set i 0} {$i < 10} {incr i} {lappend tail cs vdd}
    lappend tail ib vdd
    for {set i 0} {$i < 10} {incr i} {lappend tail cs vdd}
    lappend tail vbcn
    set y [west_row tail p 10 1 $tail [lrepeat 44 ib] vdd $xl $y]
    set ytopw $y

    # East column: reference-gated width 2.5 row with the top sources
    set y 1.0
    set row9 {ri vdd ri vdd ri vdd}
    foreach d {pa pb pb pa pa pb pb pa pa pb pb pa pa pb pb pa} {
        lappend row9 $d vdd
    }
    lappend row9 rp
    set y [east_row top9 p 2.5 1 $row9 [lrepeat 38 ib] vdd $xr $y]
    set row11 {rp vdd}
    set g11 {ctlnom}
    foreach d {pa pb pb pa pa pb pb pa pa pb pb pa pa pb pb pa} {
        lappend row11 $d vdd
        lappend g11 ctl ctl
    }
    set y [east_row top11 p 2 0.5 $row11 $g11 vdd $xr $y]

    # Bias and replica devices
    set y [east_row nb n 5 2 {vbn vss vbcp} {vbn vbn} vss $xr $y]
    set y [east_row rc n 5 1 {ctlnom rf} {vbcn} vss $xr $y]
    set y [east_row nc1 n 6.6 1 {vbcn xn} {vbcn} vss $xr $y]
    set y [east_row nc2 n 1 4 {xn vss} {vbcn} vss $xr $y]
    set y [east_row rj p 8.3 1 {rf ri rf} {vbcp vbcp} vdd $xr $y]
    set y [east_row rp p 5 1 {ctlnom rp ctlnom} {vbcp vbcp} vdd $xr $y]
    set y [east_row pc1 p 6.65 1 {vbcp yp vbcp} {vbcp vbcp} vdd $xr $y]
    set y [east_row pc2 p 2 1 {yp vdd} {vbcp} vdd $xr $y]

    # CMFB capacitors: Cs per side on its own plate, then Cc
    set y [expr {$y + 0.5}]
    foreach {t b n} {ap bp 5 an bn 5 outp ctl 1 outn ctl 1} {
        set box [caprow $t $b $n $xr [expr {$y + 2.05}]]
        set y [expr {[lindex $box 1] + 1.3}]
    }

    # CMFB switches: each band staggers its devices by one strap pitch
    set y [switch_band n 0.42 {
        {ap vocm cms} {bp ctlnom cms} {an vocm cms} {bn ctlnom cms}
        {ap outp cm} {bp ctl cm} {an outn cm} {bn ctl cm}} vss $xr $y]
    set y [switch_band p 1 {
        {ap vocm cmsb} {bp ctlnom cmsb} {an vocm cmsb} {bn ctlnom cmsb}
        {ap outp cmb} {bp ctl cmb} {an outn cmb} {bn ctl cmb}} vdd $xr $y]
    set ytope $y

    # Links between the halves, then the tracks up to the top edge
    set ylink [expr {max($ytopw, $ytope) + 1.0}]
    foreach n $west {
        if {[dict exists $track $n/R]} {
            set xa [dict get $track $n/L]
            set xb [dict get $track $n/R]
            rect m2 [expr {$xa - 0.2}] [expr {$ylink - 0.16}] [expr {$xb + 0.2}] [expr {$ylink + 0.16}]
            via2 $xa $ylink
            via2 $xb $ylink
            foreach key [list $n/L $n/R] {
                dict set reach $key [expr {min([dict get $reach $key], $ylink)}]
            }
            set ylink [expr {$ylink + 0.6}]
        }
    }
    set ytop [expr {$ylink + 1.0}]
    dict for {key ylow} $reach {
        set xt [dict get $track $key]
        rect m3 [expr {$xt - 0.2}] [expr {$ylow - 0.2}] [expr {$xt + 0.2}] $ytop
    }

    # Ports at the top ends of their tracks
    set ports [dict create]
    foreach n {inp inn outp outn cm cmb cms cmsb vocm ib vdd vss} {
        set key [expr {[dict exists $track $n/L] ? "$n/L" : "$n/R"}]
        dict set ports $n [list [q [dict get $track $key]] [q [expr {$ytop - 0.2}]] metal3]
    }
    return $ports
}

proc ota_layout::alternate {s d nf} {
    set out {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend out [expr {$i % 2 ? $d : $s}]
    }
    lappend out [expr {$nf % 2 ? $d : $s}]
    return $out
}

# Stack a device in the west column (channel east) above height y
proc ota_layout::west_row {name type w l contacts gates body xeast y} {
    set nf [expr {[llength $contacts] - 1}]
    set gtp [expr {$type eq "p" ? 0.32 : 0.275}]
    set gx [expr {$nf * ($l + 0.29) + 1.14}]
    set gy [expr {$w + 2 * $gtp + 1.02}]
    set cx [expr {$xeast - $gx / 2.0 - 1.0}]
    set cy [expr {$y + $gy / 2.0 + 1.2}]
    set box [mos $name $type $w $l $contacts $gates $body 1 $cx $cy]
    return [expr {[lindex $box 1] + 0.6}]
}

proc ota_layout::east_row {name type w l contacts gates body xwest y} {
    set nf [expr {[llength $contacts] - 1}]
    set gtp [expr {$type eq "p" ? 0.32 : 0.275}]
    set gx [expr {$nf * ($l + 0.29) + 1.14}]
    set gy [expr {$w + 2 * $gtp + 1.02}]
    set cx [expr {$xwest + $gx / 2.0 + 1.0}]
    set cy [expr {$y + $gy / 2.0 + 1.2}]
    set box [mos $name $type $w $l $contacts $gates $body -1 $cx $cy]
    return [expr {[lindex $box 1] + 0.6}]
}

# A band of switches side by side east of the channel; each list item is
# {near far gate}
proc ota_layout::switch_band {type w list body xwest y} {
    set n [llength $list]
    set gtp [expr {$type eq "p" ? 0.32 : 0.275}]
    set gy [expr {$w + 2 * $gtp + 1.02}]
    set step 0.5
    set ylow [expr {$y + 0.4}]
    set ybase [expr {$ylow + 2 * $n * $step + 0.6 + $gy / 2.0}]
    set ymax [expr {$ybase + ($n - 1) * $step + $gy / 2.0 + 0.6}]
    set i 0
    foreach item $list {
        lassign $item near far gate
        set cx [expr {$xwest + 1.6 + $i * 2.2}]
        set cy [expr {$ybase + $i * $step}]
        set ygate [expr {$ymax + $i * $step}]
        set ybody [expr {$ylow + (2 * $i) * $step}]
        set yfar [expr {$ylow + (2 * $i + 1) * $step}]
        swdev ${type}sw$i $type $w $near $far $gate $body -1 $cx $cy $ygate $ybody $yfar
        incr i
    }
    # One well for the PMOS band, so that no narrow gaps remain
    if {$type eq "p"} {
        set xa [expr {$xwest + 1.6 - 1.055}]
        set xb [expr {$xwest + 1.6 + ($n - 1) * 2.2 + 1.055}]
        rect nwell $xa [expr {$ybase - $gy / 2.0 - 0.265}] $xb \
            [expr {$ybase + ($n - 1) * $step + $gy / 2.0 + 0.265}]
    }
    return [expr {$ymax + $n * $step + 0.4}]
}
