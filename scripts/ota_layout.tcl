# OTA layout, integrator 1 (k = 4)

namespace eval ota_layout {
    variable top ""
    variable track [dict create]
    variable reach [dict create]
    variable width [dict create]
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

# Run a met2 strap from x to the net's channel track, and note its height
proc ota_layout::strap {net side x y} {
    variable track
    variable reach
    set key $net/$side
    if {![dict exists $track $key]} {error "ota_layout: no $side track for $net"}
    set xt [dict get $track $key]
    rect m2 $x [expr {$y - 0.16}] [expr {$xt + ($xt > $x ? 0.2 : -0.2)}] [expr {$y + 0.16}]
    via2 $xt $y
    touch $key $y
}

# Note the span of heights that a track has to cover
proc ota_layout::touch {key y} {
    variable reach
    if {[dict exists $reach $key]} {
        lassign [dict get $reach $key] low high
        dict set reach $key [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        dict set reach $key [list $y $y]
    }
}

# Load a cell and clear whatever an earlier run left in it
proc ota_layout::fresh {cell} {
    load $cell
    box values -1000um -1000um 1000um 1000um
    select area
    delete
    select clear
}

# Draw a kit device in its own cell, centred on its origin
proc ota_layout::devcell {name type params} {
    variable top
    set cell ${top}_$name
    fresh $cell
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

proc ota_layout::distinct {items} {
    set out {}
    foreach i $items {
        if {$i ne "-" && [lsearch $out $i] < 0} {lappend out $i}
    }
    return $out
}

# Diffusion nets in strap order; on a wide device the supplies and the
# tail node get three straps, for the current they carry
proc ota_layout::strapnets {w contacts} {
    set nets [distinct $contacts]
    if {$w < 8} {return $nets}
    set heavy {}
    set light {}
    foreach n $nets {
        if {$n in {vdd vss cs}} {lappend heavy $n} else {lappend light $n}
    }
    return [concat $heavy $light $heavy $heavy]
}

# Heights of a device's straps from its centre: diffusion nets, gate
# rows, then the ring's strap below
proc ota_layout::rows {type w contacts gates} {
    set gtp [expr {$type eq "p" ? 0.32 : 0.275}]
    set yt [expr {$w / 2.0 + $gtp}]
    set gy [expr {$w + 2 * $gtp + 1.02}]
    set count [llength [strapnets $w $contacts]]
    set pitch [expr {$count > 1 ? min(0.7, ($w - 0.42) / ($count - 1)) : 0}]
    if {$count > 1 && $pitch < 0.46} {error "ota_layout: w = $w is too narrow for $count straps"}
    set out {}
    for {set k 0} {$k < $count} {incr k} {
        lappend out [expr {-($count - 1) * $pitch / 2.0 + $k * $pitch}]
    }
    set r 0
    foreach g [distinct $gates] {
        lappend out [expr {$r == 0 ? $yt : -$yt}]
        incr r
    }
    lappend out [expr {-$gy / 2.0 - 0.75}]
    return $out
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
        full_metal 1 viasrc 100 viadrn 100 viagate 100]]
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
    set nets [strapnets $w $contacts]
    set side [expr {$dir > 0 ? "L" : "R"}]
    set k 0
    foreach n $nets dy [lrange [rows $type $w $contacts $gates] 0 [llength $nets]-1] {
        set y [expr {$cy + $dy}]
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
        full_metal 1 viasrc 100 viadrn 100 viagate 100]]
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

# Run a met4 strap from x to the net's east-half track
proc ota_layout::strap4 {net x y} {
    variable track
    variable reach
    set xt [dict get $track $net/R]
    rect m4 $x [expr {$y - 0.2}] [expr {$xt + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$xt - 0.2}] [expr {$y - 0.3}] [expr {$xt + 0.2}] [expr {$y + 0.3}]
    rect via3 [expr {$xt - 0.16}] [expr {$y - 0.16}] [expr {$xt + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$xt - 0.2}] [expr {$y - 0.3}] [expr {$xt + 0.2}] [expr {$y + 0.3}]
    touch $net/R $y
}

# A row of n MIM units on one bottom plate that ends at xeast; the plate
# and the joined tops leave east in met4. Two top nets split the row: the
# west unit's top then leaves over the row.
proc ota_layout::caprow {top bottom n xeast cy} {
    set pitch 4.9
    set xp1 $xeast
    set xp0 [expr {$xp1 - $n * $pitch - 1.2}]
    rect m3 $xp0 [expr {$cy - 2.05}] $xp1 [expr {$cy + 2.05}]
    for {set i 0} {$i < $n} {incr i} {
        set xc [expr {$xp0 + 2.05 + $i * $pitch}]
        rect mimcap [expr {$xc - 1.85}] [expr {$cy - 1.85}] [expr {$xc + 1.85}] [expr {$cy + 1.85}]
        rect mimcc [expr {$xc - 1.65}] [expr {$cy - 1.65}] [expr {$xc + 1.65}] [expr {$cy + 1.65}]
        rect m4 [expr {$xc - 1.655}] [expr {$cy - 1.655}] [expr {$xc + 1.655}] [expr {$cy + 1.655}]
    }

    # Join the tops in met4
    set xfirst [expr {$xp0 + 2.05}]
    set xlast [expr {$xfirst + ($n - 1) * $pitch}]
    if {[llength $top] == 2} {
        set yover [expr {$cy + 2.65}]
        rect m4 [expr {$xfirst - 0.2}] $cy [expr {$xfirst + 0.2}] [expr {$yover + 0.2}]
        strap4 [lindex $top 0] $xfirst $yover
        strap4 [lindex $top 1] $xlast [expr {$cy + 0.8}]
    } else {
        rect m4 $xfirst [expr {$cy - 1.655}] $xlast [expr {$cy + 1.655}]
        strap4 $top $xlast [expr {$cy + 0.8}]
    }

    # Plate: up through a via on its east margin
    set xv [expr {$xp1 - 0.6}]
    rect via3 [expr {$xv - 0.16}] [expr {$cy - 1.36}] [expr {$xv + 0.16}] [expr {$cy - 1.04}]
    rect m4 [expr {$xv - 0.3}] [expr {$cy - 1.5}] [expr {$xv + 0.3}] [expr {$cy - 0.9}]
    strap4 $bottom $xv [expr {$cy - 1.2}]
    return [list [expr {$cy - 2.05}] [expr {$cy + 2.05}]]
}

# Draw the whole ota (k = 4) into cellname, its devices into cells named
# cellname_*; cellname is the edit cell on return. Returns port -> {x y
# layer} in um from the cell's origin.
proc ota_layout::draw {cellname} {
    variable top
    variable track
    variable reach
    variable width
    set top $cellname
    set track [dict create]
    set reach [dict create]
    set width [dict create vdd 1.0 vss 1.0]
    fresh $top

    # Lay out the channel: the west half serves the west column, the east
    # half the east column, and nets in both are linked above the devices
    set west {fa inp cs inn fb vss vdd ib vbn vbcn vbcp rf pa outn outp pb}
    # ctlnom runs between the two supplies, away from the phase lines and
    # the outputs, which would kick it
    set east {pa outn outp pb rf vbcp vbcn vbn ib vdd ctlnom vss ri yp rp xn \
        ctl ap bp bn an vocm cm cms cmb cmsb}
    set x0 46.0
    set x $x0
    foreach half {L R} nets [list $west $east] {
        foreach n $nets {
            set half_width [expr {[dict exists $width $n] ? [dict get $width $n] / 2.0 : 0.2}]
            set x [expr {$x + $half_width}]
            dict set track $n/$half $x
            set x [expr {$x + $half_width + 0.4}]
        }
    }
    set xr [expr {$x + 0.2}]
    set xl [expr {$x0 - 0.6}]

    # West column: folding sinks in two mirrored rows, cascodes, pair, tail
    set y 0.5
    set sinkA [list rf]
    set sinkB [list vss]
    foreach a {fa fb fb fa fa fb fb fa} b {fb fa fa fb fb fa fa fb} {
        lappend sinkA vss $a
        lappend sinkB vss $b
    }
    lappend sinkA vss vss
    lappend sinkB vss vss
    set y [row sinka n 10 2 $sinkA [concat [lrepeat 17 vbn] -] vss 1 $xl $y]
    set y [row sinkb n 10 2 $sinkB [concat - [lrepeat 16 vbn] -] vss 1 $xl $y]
    set y [row ncasa n 8 1 [alternate fa outn 10] [lrepeat 10 vbcn] vss 1 $xl $y]
    set y [row ncasb n 8 1 [alternate fb outp 10] [lrepeat 10 vbcn] vss 1 $xl $y]

    # Input pair: ABBA drains between shared sources, a dummy at each end
    set pair {cs cs}
    set gp {-}
    foreach quad [lrepeat 6 {fa fb fb fa}] {
        foreach d $quad {
            lappend pair $d cs
            set g [expr {$d eq "fa" ? "inp" : "inn"}]
            lappend gp $g $g
        }
    }
    lappend pair cs
    lappend gp -
    set y [row pair p 8 0.5 $pair $gp cs 1 $xl $y]
    set y [row pcasa p 8 1 [alternate pa outn 20] [lrepeat 20 vbcp] vdd 1 $xl $y]
    set y [row pcasb p 8 1 [alternate pb outp 20] [lrepeat 20 vbcp] vdd 1 $xl $y]

    # Tail beside its reference diode, fingers as wide as the schematic's:
    # the replica's input source tracks the tail only at equal widths
    set tail {ib vdd}
    for {set i 0} {$i < 10} {incr i} {lappend tail cs vdd}
    lappend tail vdd
    set y [row tail p 20 1 $tail [concat [lrepeat 21 ib] -] vdd 1 $xl $y]

    # ib's decoupling, gate capacitors to vdd
    set ydecap $y
    set decap [lrepeat 11 vdd]
    set y [row dib1 p 20 2 $decap [lrepeat 10 ib] vdd 1 $xl $y]
    set y [row dib2 p 20 2 $decap [lrepeat 10 ib] vdd 1 $xl $y]
    set ydecap_top $y

    # CMFB capacitors over the decoupling, strapped in met4 across the
    # channel: Cs of each side on its own plate, then Cc on one. They sit
    # on a met2 shield on vdd, since over the tail its moving drain kicked
    # the control node.
    set xcap [expr {$x0 - 2.0}]
    set y [expr {$ydecap + 0.5}]
    set ycap $y
    foreach {t b n} {ap bp 5 an bn 5 {outp outn} ctl 2} {
        set box [caprow $t $b $n $xcap [expr {$y + 2.05}]]
        set y [expr {[lindex $box 1] + ([llength $t] == 2 ? 2.3 : 1.3)}]
    }
    set xcap_west [expr {$xcap - 5 * 4.9 - 1.2}]
    set ycap_top $y
    set xshield [expr {$xl - 0.75}]
    rect m2 [expr {$xcap_west - 0.5}] [expr {$ycap - 0.5}] $xshield [expr {$ycap_top - 0.8}]
    set ytopw [expr {max($ydecap_top, $ycap_top)}]

    # East column: top sources, interdigitated, with the replica's
    set y 0.5
    set row9 {vdd vdd}
    foreach d {pa pb pb pa pa pb pb pa pa pb pb pa pa pb pb pa} {
        lappend row9 $d vdd
    }
    lappend row9 rp
    set y [row top9 p 2.5 1 $row9 [concat - [lrepeat 33 ib]] vdd -1 $xr $y]
    set row11 {rp vdd}
    set g11 {ctlnom}
    foreach d {pa pb pb pa pa pb pb pa pa pb pb pa pa pb pb pa} {
        lappend row11 $d vdd
        lappend g11 ctl ctl
    }
    lappend row11 vdd
    lappend g11 -
    set y [row top11 p 2 0.5 $row11 $g11 vdd -1 $xr $y]

    # Bias and replica devices side by side, tallest nearest the channel
    set y [band {
        {pc1 p 13.3 1 {vbcp yp} {vbcp} vdd}
        {pb p 10 1 {vbn vdd vbcn} {ib ib} vdd}
        {ri p 12.5 1 {vdd ri} {ib} vdd}
        {rp p 10 1 {ctlnom rp} {vbcp} vdd}
        {rj p 8.3 1 {rf ri rf} {vbcp vbcp} vdd}
        {pc2 p 2 1 {yp vdd} {vbcp} vdd}
        {nc1 n 6.6 1 {vbcn xn} {vbcn} vss}
        {rc n 5 1 {ctlnom rf} {vbcn} vss}
        {nb n 5 2 {vbn vss vbcp} {vbn vbn} vss}
        {nc2 n 1 4 {xn vss} {vbcn} vss}} -1 $xr $y]

    # ctlnom's decoupling, gate capacitors to vdd
    set y [row dnom p 10 2 [lrepeat 9 vdd] [lrepeat 8 ctlnom] vdd -1 $xr $y]

    # CMFB switches; the band's width is its widest device's
    # The output side's connect switches are 16 times the minimum: at 1.62 V
    # and -40 C the outputs sit in their dead band, and narrower ones left the
    # refresh unsettled or settled it slowly across a transfer.
    set y [switch_band n 6.72 {
        {ap vocm cms 0.42} {bp ctlnom cms 0.42} {bn ctlnom cms 0.42} {an vocm cms 0.42}
        {ap outp cm} {bp ctl cm 0.42} {bn ctl cm 0.42} {an outn cm}} vss -1 $xr $y]
    set y [switch_band p 16 {
        {ap vocm cmsb 1} {bp ctlnom cmsb 1} {bn ctlnom cmsb 1} {an vocm cmsb 1}
        {ap outp cmb} {bp ctl cmb 1} {bn ctl cmb 1} {an outn cmb}} vdd -1 $xr $y]
    set ytope $y

    # Link the halves above the devices
    set ylink [expr {max($ytopw, $ytope) + 0.6}]
    foreach n $west {
        if {![dict exists $track $n/R] || ![dict exists $reach $n/L] || ![dict exists $reach $n/R]} continue
        set xa [dict get $track $n/L]
        set xb [dict get $track $n/R]
        rect m2 [expr {$xa - 0.2}] [expr {$ylink - 0.16}] [expr {$xb + 0.2}] [expr {$ylink + 0.16}]
        via2 $xa $ylink
        via2 $xb $ylink
        touch $n/L $ylink
        touch $n/R $ylink
        set ylink [expr {$ylink + 0.5}]
    }

    # Run the port tracks up to the top edge; the others end at their
    # last strap, so that no inner net is exposed to the level above
    set portnets {inp inn outp outn cm cmb cms cmsb vocm ib vdd vss}
    set ytop [expr {$ylink + 0.6}]
    dict for {key span} $reach {
        lassign [split $key /] n
        lassign $span ylow yhigh
        set xt [dict get $track $key]
        set half_width [expr {[dict exists $width $n] ? [dict get $width $n] / 2.0 : 0.2}]
        set yend [expr {[lsearch $portnets $n] >= 0 ? $ytop : $yhigh + 0.3}]
        rect m3 [expr {$xt - $half_width}] [expr {$ylow - 0.3}] [expr {$xt + $half_width}] $yend
    }

    # Label the ports at the top ends of their tracks
    set ports [dict create]
    foreach n $portnets {
        set key [expr {[dict exists $reach $n/L] ? "$n/L" : "$n/R"}]
        set xt [q [dict get $track $key]]
        set yp [q [expr {$ytop - 0.2}]]
        box values ${xt}um ${yp}um ${xt}um ${yp}um
        label $n FreeSans 0.1um 0 0 0 c metal3
        dict set ports $n [list $xt $yp metal3]
    }

    # Declare the outline from the origin
    set xmax [expr {int(ceil([lindex [bbox_um] 2] * 10)) / 10.0}]
    set ymax [expr {int(ceil($ytop * 10)) / 10.0}]
    property FIXED_BBOX "0 0 [expr {round($xmax * 200)}] [expr {round($ymax * 200)}]"
    return $ports
}

# Bounding box of the edit cell in um
proc ota_layout::bbox_um {} {
    select top cell
    set b [box values]
    select clear
    return [lmap v $b {expr {$v * 0.005}}]
}

proc ota_layout::alternate {s d nf} {
    set out {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend out [expr {$i % 2 ? $d : $s}]
    }
    lappend out [expr {$nf % 2 ? $d : $s}]
    return $out
}

# Stack a device above height y, beside the channel edge xedge; dir is
# +1 for the west column (channel east) and -1 for the east column
proc ota_layout::row {name type w l contacts gates body dir xedge y} {
    set nf [expr {[llength $contacts] - 1}]
    set gtp [expr {$type eq "p" ? 0.32 : 0.275}]
    set gx [expr {$nf * ($l + 0.29) + 1.14}]
    set gy [expr {$w + 2 * $gtp + 1.02}]
    set cx [expr {$xedge - $dir * ($gx / 2.0 + 1.0)}]
    set cy [expr {$y + $gy / 2.0 + 1.0}]
    set box [mos $name $type $w $l $contacts $gates $body $dir $cx $cy]
    return [expr {[lindex $box 1] + 0.45}]
}

# Devices side by side outward from the channel edge xedge; each one
# rises until its straps clear those of the devices it crosses
proc ota_layout::band {specs dir xedge y} {
    set taken {}
    set top $y
    foreach spec $specs {
        lassign $spec name type w l contacts gates body
        set nf [expr {[llength $contacts] - 1}]
        set gtp [expr {$type eq "p" ? 0.32 : 0.275}]
        set gx [expr {$nf * ($l + 0.29) + 1.14}]
        set gy [expr {$w + 2 * $gtp + 1.02}]
        set cx [expr {$xedge - $dir * ($gx / 2.0 + 1.0)}]
        set cy [expr {$y + $gy / 2.0 + 1.0}]
        set rel [rows $type $w $contacts $gates]
        while {![clear $rel $cy $taken]} {
            set cy [expr {$cy + 0.05}]
        }
        set box [mos $name $type $w $l $contacts $gates $body $dir $cx $cy]
        foreach r $rel {lappend taken [expr {$cy + $r}]}
        set top [expr {max($top, [lindex $box 1] + 0.45)}]
        set xedge [expr {$cx - $dir * ($gx / 2.0 + 1.2)}]
    }
    return $top
}

proc ota_layout::clear {rel cy taken} {
    foreach r $rel {
        foreach t $taken {
            if {abs($cy + $r - $t) < 0.5} {return 0}
        }
    }
    return 1
}

# A band of switches side by side beside the channel; each list item is
# {near far gate}
proc ota_layout::switch_band {type w list body dir xedge y} {
    set n [llength $list]
    set gtp [expr {$type eq "p" ? 0.32 : 0.275}]
    set gy [expr {$w + 2 * $gtp + 1.02}]
    set step 0.5
    set ylow [expr {$y + 0.4}]
    set ybase [expr {$ylow + 2 * $n * $step + 0.6 + $gy / 2.0}]
    set ymax [expr {$ybase + ($n - 1) * $step + $gy / 2.0 + 0.6}]
    set i 0
    foreach item $list {
        lassign $item near far gate wide
        if {$wide eq ""} { set wide $w }
        set cx [expr {$xedge - $dir * (1.6 + $i * 2.2)}]
        set cy [expr {$ybase + $i * $step}]
        set ygate [expr {$ymax + $i * $step}]
        set ybody [expr {$ylow + (2 * $i) * $step}]
        set yfar [expr {$ylow + (2 * $i + 1) * $step}]
        swdev ${type}sw$i $type $wide $near $far $gate $body $dir $cx $cy $ygate $ybody $yfar
        incr i
    }

    # One well for the PMOS band, so that no narrow gaps remain
    if {$type eq "p"} {
        set xa [expr {$xedge - $dir * 1.6}]
        set xb [expr {$xedge - $dir * (1.6 + ($n - 1) * 2.2)}]
        rect nwell [expr {min($xa, $xb) - 1.055}] [expr {$ybase - $gy / 2.0 - 0.265}] \
            [expr {max($xa, $xb) + 1.055}] [expr {$ybase + ($n - 1) * $step + $gy / 2.0 + 0.265}]
    }
    return [expr {$ymax + $n * $step + 0.4}]
}
