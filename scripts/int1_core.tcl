# int1_core layout

set root [file normalize [file join [file dirname [info script]] ..]]
set out_dir [file join $root build layout]
file mkdir $out_dir
cd $out_dir

# Start from nothing: an old view on disk would be read back under the new one
foreach old [glob -nocomplain *.mag *.ext] { file delete $old }

snap internal
drc off
load int1_core
box values 0 0 0 0

# ---------------------------------------------------------------------------
# drawing primitives, coordinates in um

proc internal {v} { expr {round($v * 200.0)} }

proc rect {layer x1 y1 x2 y2} {
    box values [internal [expr {min($x1,$x2)}]] [internal [expr {min($y1,$y2)}]] \
        [internal [expr {max($x1,$x2)}]] [internal [expr {max($y1,$y2)}]]
    paint $layer
}

# Draw a centred square of a layer
proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Contact with its landing pads on both metals
array set via_spec {
    mcon {0.17 locali 0.17 metal1 0.35}
    via1 {0.26 metal1 0.32 metal2 0.32}
    via2 {0.28 metal2 0.40 metal3 0.50}
    via3 {0.32 metal3 0.50 metal4 0.50}
    via4 {1.18 metal4 1.40 metal5 2.00}
}
proc via {type x y} {
    global via_spec
    lassign $via_spec($type) size lower lower_pad upper upper_pad
    square $lower $x $y $lower_pad
    square $upper $x $y $upper_pad
    square $type $x $y $size
    if {$type eq "via1"} {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
        rect metal2 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    }
}

# Stack contacts from one metal to another
set metal_order {metal1 metal2 metal3 metal4 metal5}
set via_between {via1 via2 via3 via4}
proc stack {from to x y} {
    global metal_order via_between
    set a [lsearch $metal_order $from]
    set b [lsearch $metal_order $to]
    if {$a > $b} { lassign [list $a $b] b a }
    for {set i $a} {$i < $b} {incr i} { via [lindex $via_between $i] $x $y }
}

array set wire_width {metal1 0.23 metal2 0.3 metal3 0.5 metal4 0.5 metal5 1.6}
proc vwire {layer x y1 y2} {
    global wire_width
    set h [expr {$wire_width($layer) / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}
proc hwire {layer y x1 x2} {
    global wire_width
    set h [expr {$wire_width($layer) / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

# Place a kit device with its origin at (x, y)
set device_count 0
proc device {generator x y params} {
    global device_count
    incr device_count
    box values [internal -400] [internal -400] [internal -400] [internal -400]
    magic::gencell sky130::$generator tmp_$device_count {*}$params
    select cell tmp_$device_count
    set cell [lindex [lindex [what -list] 2] 0 1]
    delete
    box values [internal $x] [internal $y] [internal $x] [internal $y]
    getcell $cell child 0 0
    select clear
    return $cell
}

proc label_port {name layer x y} {
    square $layer $x $y 0.3
    box values [internal [expr {$x - 0.15}]] [internal [expr {$y - 0.15}]] \
        [internal [expr {$x + 0.15}]] [internal [expr {$y + 0.15}]]
    label $name c $layer
}

# ---------------------------------------------------------------------------
# switch transistor: fingers strapped on metal2, gate ring on metal1
#   returns pins s, d (metal2 strap ends), g (metal2 over the top gate strap)
#   and the centre line of the guard ring's bottom side
proc mos {kind w nf xc ybottom} {
    set wf [expr {round($w / $nf * 100.0) / 100.0}]
    if {$kind eq "n"} {
        set generator sky130_fd_pr__nfet_01v8
        set gate_off 0.275
        set ring_off 0.785
    } else {
        set generator sky130_fd_pr__pfet_01v8
        set gate_off 0.32
        set ring_off 0.83
    }
    set yc [expr {round(($ybottom + $wf / 2.0 + $ring_off) * 200.0) / 200.0}]
    device $generator $xc $yc [list w $wf l 0.15 nf $nf guard 1 full_metal 1 \
        viasrc 100 viadrn 100 viagate 100]
    set half [expr {$nf * 0.24}]
    set ring_x [expr {$half + 0.57}]

    # strap sources and drains
    set strap_off [expr {max($wf / 4.0, 0.265)}]
    set ys [expr {round(($yc - $strap_off) * 200.0) / 200.0}]
    set yd [expr {round(($yc + $strap_off) * 200.0) / 200.0}]
    set xs [expr {$xc - $half - 1.1}]
    set xd [expr {$xc + $half + 1.1}]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$xc + ($i - $nf / 2.0) * 0.48}]
        set y [expr {$i % 2 == 0 ? $ys : $yd}]
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
        via via1 $x $y
    }
    rect metal2 [expr {$xs - 0.19}] [expr {$ys - 0.19}] [expr {$xc + $half + 0.16}] [expr {$ys + 0.19}]
    rect metal2 [expr {$xc - $half - 0.16}] [expr {$yd - 0.19}] [expr {$xd + 0.19}] [expr {$yd + 0.19}]

    # join the gate contacts above and below through the right side
    set yt [expr {$yc + $wf / 2.0 + $gate_off}]
    set yb [expr {$yc - $wf / 2.0 - $gate_off}]
    set xg [expr {$xc + $half + 0.435}]
    set x0 [expr {$xc - $half + 0.24 - 0.145}]
    rect metal1 $x0 [expr {$yt - 0.115}] [expr {$xg + 0.115}] [expr {$yt + 0.115}]
    rect metal1 $x0 [expr {$yb - 0.115}] [expr {$xg + 0.115}] [expr {$yb + 0.115}]
    rect metal1 [expr {$xg - 0.115}] [expr {$yb - 0.115}] [expr {$xg + 0.115}] [expr {$yt + 0.115}]
    set yg [expr {$yt + 0.05}]
    via via1 $xg $yg

    # tap the guard ring's bottom side
    set yr [expr {$yc - $wf / 2.0 - $ring_off}]
    for {set x [expr {$xc - $ring_x + 0.3}]} {$x < $xc + $ring_x - 0.2} {set x [expr {$x + 0.5}]} {
        square mcon $x $yr 0.17
    }
    rect metal1 [expr {$xc - $ring_x + 0.1}] [expr {$yr - 0.145}] [expr {$xc + $ring_x - 0.1}] [expr {$yr + 0.145}]
    return [dict create s [list $xs $ys] d [list $xd $yd] g [list $xg $yg] \
        b [list $xc $yr] ring [list [expr {$xc - $ring_x}] [expr {$xc + $ring_x}]] \
        rail $yr left [expr {$xs - 0.4}] right [expr {$xd + 0.4}] \
        top [expr {$yc + $wf / 2.0 + $ring_off + 0.3}]]
}

# ---------------------------------------------------------------------------
# unit arrays: 16 columns of 16 rows inside a ring of dummies
#   column -> net, first and last row. In the tap array each branch's and
#   DAC1's columns mirror about the centre, so that each one's centroid is the
#   array's centre; Ci1's array below it alternates its two sides.

set unit_pitch_x 9.0
set unit_pitch_y 6.8
set tap_columns {
    1 {dp 2 14}  2 {dn 3 14}  3 {5p 2 14}  4 {1n 3 15}  5 {4p 1 16}  6 {2n 1 16}
    7 {3p 1 15}  8 {3n 1 16}  9 {3p 1 16} 10 {3n 2 16} 11 {2p 1 16} 12 {4n 1 16}
   13 {1p 2 14} 14 {5n 3 15} 15 {dp 3 14} 16 {dn 2 14}
}
set ci_columns {
    1 {p 2 14}  2 {n 1 16}  3 {p 1 16}  4 {n 1 16}  5 {p 1 16}  6 {n 1 16}
    7 {p 1 16}  8 {n 1 16}  9 {p 1 16} 10 {n 1 16} 11 {p 1 16} 12 {n 1 16}
   13 {p 1 16} 14 {n 1 16} 15 {p 1 16} 16 {n 2 14}
}
set array_columns 18
set array_rows 18
set array_y0 0.0
set unit_cell ""

proc unit_x {i} { global unit_pitch_x; expr {$i * $unit_pitch_x} }
proc unit_y {j} { global unit_pitch_y array_y0; expr {$array_y0 + $j * $unit_pitch_y} }

# Return the net of a unit, or "" for a dummy
proc unit_net {i j} {
    global columns
    if {![dict exists $columns $i]} { return "" }
    lassign [dict get $columns $i] net first last
    if {$j < $first || $j > $last} { return "" }
    return $net
}

# Draw the units and their straps
proc draw_array {} {
    global array_columns array_rows unit_pitch_y unit_cell
    for {set i 0} {$i < $array_columns} {incr i} {
        for {set j 0} {$j < $array_rows} {incr j} {
            set x [unit_x $i]
            set y [unit_y $j]
            if {$unit_cell eq ""} {
                set unit_cell [device sky130_fd_pr__cap_mim_m3_1 $x $y {w 5.2 l 5.2}]
            } else {
                box values [internal $x] [internal $y] [internal $x] [internal $y]
                getcell $unit_cell child 0 0
            }
            set net [unit_net $i $j]

            # join the plates of the unit above when it is of the same net
            if {$j + 1 < $array_rows && [unit_net $i [expr {$j + 1}]] eq $net} {
                rect metal3 [expr {$x + 2.0}] [expr {$y + 2.7}] [expr {$x + 3.53}] [expr {$y + $unit_pitch_y - 2.7}]
                rect metal4 [expr {$x - 3.135}] [expr {$y + 2.3}] [expr {$x - 1.635}] [expr {$y + $unit_pitch_y - 2.3}]
            }

            # tie both plates of a dummy to the guards beside it
            if {$net eq ""} {
                rect metal4 [expr {$x - 3.85}] [expr {$y - 0.5}] [expr {$x - 3.0}] [expr {$y + 0.5}]
                rect metal4 [expr {$x + 3.4}] [expr {$y - 0.5}] [expr {$x + 4.0}] [expr {$y + 0.5}]
            }
        }
    }
}

# Draw the guard strips between the columns and their straps
proc draw_guards {} {
    global array_columns array_rows guard_top guard_bottom
    set guard_bottom [expr {[unit_y 0] - 4.3}]
    set guard_top [expr {[unit_y [expr {$array_rows - 1}]] + 4.3}]
    set x_left [expr {[unit_x -1] + 3.91}]
    set x_right [expr {[unit_x [expr {$array_columns - 1}]] + 5.2}]
    for {set i -1} {$i < $array_columns} {incr i} {
        set x [unit_x $i]
        rect metal4 [expr {$x + 3.91}] [expr {$guard_bottom - 0.5}] [expr {$x + 5.2}] [expr {$guard_top + 0.5}]
        rect metal3 [expr {$x + 3.93}] [expr {$guard_bottom - 0.5}] [expr {$x + 4.33}] [expr {$guard_top + 0.5}]
        foreach y [list $guard_bottom $guard_top] { via via3 [expr {$x + 4.13}] $y }
    }
    foreach y [list $guard_bottom $guard_top] {
        rect metal4 $x_left [expr {$y - 0.5}] $x_right [expr {$y + 0.5}]
    }
}

# Bring each column's plates out: bottom plates up on metal2, top plates down
# on metal5; bottom and top give each column's net its two pin names
proc draw_exits {bottom top} {
    global columns exit_x
    set exit_x {}
    dict for {i spec} $columns {
        lassign $spec net first last
        set x [unit_x $i]
        set xl [expr {$x + 2.34}]
        via via2 $xl [unit_y $last]
        pin [string map [list % $net] $bottom] m2 $xl [unit_y $last]
        lappend exit_x $xl
        set xr [expr {$x - 0.73}]
        set yr [expr {[unit_y $first] - 3.26}]
        rect metal4 [expr {$xr - 0.7}] [expr {$yr - 0.59}] [expr {$xr + 0.7}] [expr {[unit_y $first] - 2.3}]
        via via4 $xr $yr
        pin [string map [list % $net] $top] m5 $xr $yr
    }
}

# ---------------------------------------------------------------------------
# channels: one metal3 track a net, vertical stubs from the pins
#   pin kinds: m2 (a metal2 stub), m4 (a metal4 stub over other rows),
#   m5 (an array exit on metal5)

set net_pins [dict create]
proc pin {net kind x y} {
    global net_pins
    dict lappend net_pins $net [list $kind $x $y]
}

# Draw the tracks of a channel from its top down, 1 um apart; label the
# listed nets at x_label, where their tracks begin
proc channel {nets y_top {labelled {}} {x_label 0}} {
    global net_pins track_y
    set y $y_top
    foreach net $nets {
        set y [expr {$y - 1.0}]
        set track_y($net) $y
        set xs {}
        foreach p [dict get $net_pins $net] {
            lassign $p kind x py
            lappend xs $x
            switch $kind {
                tap {
                    via via2 $x $y
                }
                m2 {
                    vwire metal2 $x $py $y
                    via via2 $x $y
                }
                m4 {
                    stack metal2 metal4 $x $py
                    vwire metal4 $x $py $y
                    via via3 $x $y
                }
                plate {
                    vwire metal4 $x $py $y
                    via via3 $x $y
                }
                label {}
                m5 {
                    vwire metal5 $x $py $y
                    stack metal5 metal3 $x $y
                }
            }
        }
        dict unset net_pins $net
        set is_port [expr {[lsearch $labelled $net] >= 0}]
        if {$is_port} { lappend xs $x_label }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
        hwire metal3 $y $x1 $x2
        if {$is_port} { label_port [lindex [split $net .] 0] metal3 [expr {$x_label + 0.2}] $y }
    }
    return [expr {$y - 0.5}]
}

# Place a row of switches left to right, keeping clear of given x positions
#   each entry: name kind w nf s_net d_net g_net s_kind d_kind g_kind [x] [well]
#   kind: the pin's stub, "rail" for a source on the row's supply, or "" where
#   the net is left for later; x: the centre wanted, beside the switch's
#   column; well: the net of a guard ring kept off the row's supply rail.
#   With down_only, only the stubs that leave downwards on metal2 keep clear.
proc switch_row {entries x_start y_rail avoid {down_only 0}} {
    global switch_pins row_pin_x
    set x $x_start
    set rail_left ""
    set breaks {}
    set row_pin_x {}
    foreach entry $entries {
        lassign $entry name kind w nf s_net d_net g_net s_kind d_kind g_kind target well
        set half [expr {$nf * 0.24}]
        set xc [expr {$x + $half + 1.5}]
        if {$target ne "" && $target > $xc} { set xc $target }
        # move right until no stub lands on an exit
        while 1 {
            set clear 1
            set stubs {}
            foreach k [list $s_kind $d_kind $g_kind] px [list [expr {$xc - $half - 1.1}] \
                    [expr {$xc + $half + 1.1}] [expr {$xc + $half + 0.435}]] {
                if {!$down_only || $k eq "m2" && $px != $xc + $half + 0.435} { lappend stubs $px }
            }
            if {$well ne ""} { lappend stubs $xc }
            foreach px $stubs {
                foreach a $avoid { if {abs($px - $a) < 0.8} { set clear 0 } }
            }
            if {$clear} break
            set xc [expr {$xc + 0.1}]
        }
        set xc [expr {round($xc * 200.0) / 200.0}]
        set p [mos $kind $w $nf $xc $y_rail]
        set switch_pins($name) $p
        foreach {net k key} [list $s_net $s_kind s $d_net $d_kind d $g_net $g_kind g] {
            lassign [dict get $p $key] px py
            lappend row_pin_x $net $px
            switch $k {
                "" {}
                rail {
                    vwire metal2 $px $y_rail $py
                    via via1 $px $y_rail
                }
                default { pin $net $k $px $py }
            }
        }

        # a ring on its own net: the row's rail stops short of it, or begins
        # after it
        if {$well eq "" && $rail_left eq ""} { set rail_left [dict get $p left] }
        if {$well ne "" && $rail_left eq ""} {
            lassign [dict get $p b] px py
            via via1 $px $py
            pin $well m2 $px $py
            lappend row_pin_x $well $px
        } elseif {$well ne ""} {
            lassign [dict get $p ring] r1 r2
            lappend breaks [list [expr {$r1 - 0.2}] [expr {$r2 + 0.2}]]
            lassign [dict get $p b] px py
            via via1 $px $py
            pin $well m2 $px $py
            lappend row_pin_x $well $px
        }
        set x [expr {[dict get $p right] + 0.3}]
    }
    set from $rail_left
    foreach gap $breaks {
        lassign $gap g1 g2
        hwire metal1 $y_rail $from $g1
        set from $g2
    }
    hwire metal1 $y_rail $from $x
    return $x
}

# ---------------------------------------------------------------------------
# branches: units, input source of the p side, and switch widths with fingers
#   XS n and p, XE, XR, XT (each as {w nf})
set branches {
    1 {13 inp {20.8 5} {31.2 7} {3.12 2} {5.2 2} {3.9 2}}
    2 {16 inn {25.6 6} {38.4 8} {3.84 2} {6.4 2} {4.8 2}}
    3 {31 inp {49.6 10} {74.4 15} {7.44 2} {12.4 3} {9.3 2}}
    4 {16 inn {25.6 6} {38.4 8} {3.84 2} {6.4 2} {4.8 2}}
    5 {13 inp {20.8 5} {31.2 7} {3.12 2} {5.2 2} {3.9 2}}
}

# DAC1's switches as {w nf}: precharge, its PMOS on REFP, short, early,
# transfer, gate drivers n and p, gating
set dac_sizes {pre {19.75 5} well {150 30} short {14.82 3} early {5.94 2}
    transfer {9.88 2} drive_n {3.95 1} drive_p {7.9 2} gate {1 1}}
proc dac_size {key} { global dac_sizes; dict get $dac_sizes $key }

set x_label -14.0
proc x_t {k} { expr {-6.0 - ($k - 1) * 0.8} }

set columns $tap_columns
draw_array
draw_guards
draw_exits l% r%
set tap_exit_x $exit_x
set array_top [expr {$guard_top + 0.5}]
set array_bottom [expr {$guard_bottom - 0.5}]
set tap_guards [list $guard_bottom $guard_top]

# ---- input side, above the array ----
# each net's XS over its column, each branch's XT after its first XS;
# DAC1's p-side switches before the taps', its n side and its gating after.
# The two PMOS on REFP lead the p row, left of the array, and the row's rail
# begins after them.
set switch_column {dp 1 dn 16 5p 3 1n 4 4p 5 2n 6 3n 8 3p 9 2p 11 4n 12 1p 13 5n 14}
set input_order {5p 1n 4p 2n 3n 3p 2p 4n 1p 5n}
set n_row [list \
    [list XDPNp n {*}[dac_size pre] refn ldp hp m2 m2 m2] \
    [list XDNPpN n {*}[dac_size pre] refp ldp hn m2 m2 m2] \
    [list XDTL n {*}[dac_size short] ldp ldn td m2 m2 m2]]
set p_row [list \
    [list XDNPpP p {*}[dac_size well] refp ldp hnb.top m2 m4 m2 "" refp] \
    [list XDPPnP p {*}[dac_size well] refp ldn hpb.top m2 m4 m2 "" refp] \
    [list XDPNp p {*}[dac_size pre] refn ldp hpb.top m2 m4 m2] \
    [list XDTL p {*}[dac_size short] ldp ldn tdb m4 m4 m2]]
set shorted {}
foreach net $input_order {
    set k [string index $net 0]
    set side [string index $net 1]
    lassign [dict get $branches $k] units source sn sp se sr st
    if {$side eq "n"} { set source [expr {$source eq "inp" ? "inn" : "inp"}] }
    set x [unit_x [dict get $switch_column $net]]
    lappend n_row [list XS$net n {*}$sn $source l$net s$k m2 m2 m2 $x]
    lappend p_row [list XS$net p {*}$sp $source l$net s${k}b m4 m4 m2 $x]
    if {[lsearch $shorted $k] < 0} {
        lappend shorted $k
        lappend n_row [list XT$k n {*}$st l${k}p l${k}n t$k m2 m2 m2]
        lappend p_row [list XT$k p {*}$st l${k}p l${k}n t${k}b m4 m4 m2]
    }
}
set x [expr {[unit_x [dict get $switch_column dn]] - 4.0}]
lappend n_row \
    [list XDNNn n {*}[dac_size pre] refn ldn hn m2 m2 m2 $x] \
    [list XDPPnN n {*}[dac_size pre] refp ldn hp m2 m2 m2] \
    [list XDNA1 n {*}[dac_size gate] x1 hpb0 sd m2 m2 m2] \
    [list XDNA2 n {*}[dac_size gate] vss x1 d rail m2 m2] \
    [list XDNB1 n {*}[dac_size gate] x2 hnb0 sd m2 m2 m2] \
    [list XDNB2 n {*}[dac_size gate] vss x2 db rail m2 m2] \
    [list XDNhp n {*}[dac_size drive_n] vss hp hpb0 rail m2 m2] \
    [list XDNhpb n {*}[dac_size drive_n] vss hpb hp rail m2 m2] \
    [list XDNhn n {*}[dac_size drive_n] vss hn hnb0 rail m2 m2] \
    [list XDNhnb n {*}[dac_size drive_n] vss hnb hn rail m2 m2]
lappend p_row \
    [list XDNNn p {*}[dac_size pre] refn ldn hnb.top m2 m4 m2 $x] \
    [list XDPA1 p {*}[dac_size gate] vdd hpb0 sd.top rail m2 m2] \
    [list XDPA2 p {*}[dac_size gate] vdd hpb0 d.top rail m2 m2] \
    [list XDPB1 p {*}[dac_size gate] vdd hnb0 sd.top rail m2 m2] \
    [list XDPB2 p {*}[dac_size gate] vdd hnb0 db.top rail m2 m2] \
    [list XDPhp p {*}[dac_size drive_p] vdd hp hpb0.top rail m2 m2] \
    [list XDPhpb p {*}[dac_size drive_p] vdd hpb hp.top rail m2 m2] \
    [list XDPhn p {*}[dac_size drive_p] vdd hn hnb0.top rail m2 m2] \
    [list XDPhnb p {*}[dac_size drive_p] vdd hnb hn.top rail m2 m2]

# Nets of the channel between the rows, and those of the channel above the
# p row; a net in both is joined beyond the rows' right ends, and its gates
# in the p row, which reach the upper channel, are NET.top until then
set l_nets {}
foreach net $input_order { lappend l_nets l$net }
lappend l_nets ldp ldn inp inn
set st_nets {s1 s2 s3 s4 s5 t1 t2 t3 t4 t5 td refp refn x1 x2 sd d db hp hn hpb0 hnb0 hpb hnb}
set top_nets {s1b s2b s3b s4b s5b t1b t2b t3b t4b t5b tdb sdb sd.top d.top db.top hp.top hn.top hpb0.top hnb0.top hpb.top hnb.top}
set joined {sd d db hp hn hpb0 hnb0 hpb hnb}

set rail_n [expr {$array_top + 2.0 + [llength $l_nets]}]
set n_end [switch_row $n_row 0.0 $rail_n $tap_exit_x]
set n_up_x {}
foreach {net x} $row_pin_x { if {[lsearch $st_nets $net] >= 0} { lappend n_up_x $x } }
set rail_p [expr {$rail_n + 8.3 + [llength $st_nets]}]
set p_end [switch_row $p_row -50.0 $rail_p $n_up_x 1]
set x_join [expr {max($n_end, $p_end) + 1.0}]
channel $l_nets [expr {$rail_n - 0.5}] {inp inn} $x_label
foreach k {1 2 3 4 5} { pin t$k tap [x_t $k] 0 }
pin td tap [x_t 6] 0
set x $x_join
foreach net $joined {
    pin $net tap $x 0
    set x [expr {$x + 0.8}]
}
channel $st_nets [expr {$rail_p - 1.0}] {s1 s2 s3 s4 s5 refp refn} $x_label
set x $x_join
foreach net $joined {
    pin $net.top m2 $x $track_y($net)
    set x [expr {$x + 0.8}]
}
set join_end $x
# sdb drives nothing in DAC1: its track only carries the port's label
pin sdb label $x_label 0
channel $top_nets [expr {$rail_p + 7.3 + [llength $top_nets]}] \
    {s1b s2b s3b s4b s5b t1b t2b t3b t4b t5b tdb sdb sd.top d.top db.top} $x_label

# ---- summing side, below the array ----
set summing_order {dp 5p 1n 4p 2n 3n 3p 2p 4n 1p 5n dn}
set r_row {}
foreach net $summing_order {
    set k [string index $net 0]
    set sum [expr {[string index $net 1] eq "p" ? "sump" : "sumn"}]
    set x [unit_x [dict get $switch_column $net]]
    if {$k eq "d"} {
        set se [dac_size early]
        set sr [dac_size transfer]
        set gate_e sed
        set gate_t td
    } else {
        lassign [dict get $branches $k] units source sn sp se sr st
        set gate_e se$k
        set gate_t t$k
    }
    lappend r_row [list XE$net n {*}$se vcmi r$net $gate_e m2 m2 m2 [expr {$x - 2.2}]]
    lappend r_row [list XR$net n {*}$sr r$net $sum $gate_t m2 m2 m2]
}
lappend r_row {XQSp n 2 2 vcmi sump rst m2 m2 m2}
lappend r_row {XQSn n 2 2 vcmi sumn rst m2 m2 m2}
lappend r_row {XQOn n 4 2 outp outn rst m2 m2 m2}

set a_nets {}
foreach net $summing_order { lappend a_nets r$net }
set gate_nets {t1 t2 t3 t4 t5 td se1 se2 se3 se4 se5 sed rst}
set a_bottom [expr {$array_bottom - 0.3 - [llength $a_nets]}]
set rail_r [expr {$a_bottom - [llength $gate_nets] - 7.0}]
set r_end [switch_row $r_row 0.0 $rail_r {}]

# route r nets and gates above the row, the rest below it
foreach k {1 2 3 4 5} { pin t$k m2 [x_t $k] $track_y(t$k) }
pin td m2 [x_t 6] $track_y(td)
channel $a_nets [expr {$array_bottom - 0.3}]
channel $gate_nets $a_bottom $gate_nets $x_label
set rail_rp [expr {$rail_r - 0.8 - 6.5 - 5.0}]
set x_right [expr {[unit_x $array_columns] + 1.0}]
set rp_end [switch_row {{XQOp p 4 2 outp outn rstb m2 m2 m2}} $x_right $rail_rp {}]

# keep the two summing tracks apart: each runs beside its own output only
channel {sump outp vcmi rstb outn sumn} [expr {$rail_r - 0.8}] {sump outp vcmi rstb outn sumn} $x_label
set sum_track_y [list $track_y(sump) $track_y(sumn)]

# supply risers beyond every row, then the verticals that join the summing
# side's channels beyond them
set x_vss [expr {max($n_end, $p_end, $r_end, $rp_end, $join_end) + 1.5}]
set x_vdd [expr {$x_vss + 2.0}]
set x_plate [expr {$x_vdd + 2.0}]

# ---- Ci1: 125 units a side in a second array below the switches ----
set columns $ci_columns
set array_y0 [expr {$rail_rp - 4.3 - 4.8 - ($array_rows - 1) * $unit_pitch_y}]
draw_array
draw_guards
set ci_guards [list $guard_bottom $guard_top]

# the outputs' channel above Ci1 meets the summing channel's output tracks
# at x_plate
draw_exits out% sum%
set x $x_plate
foreach net {outp outn} {
    hwire metal3 $track_y($net) 0.0 [expr {$x + 0.25}]
    via via3 $x $track_y($net)
    pin $net plate $x $track_y($net)
    set x [expr {$x + 1.0}]
}
channel {outp outn} [expr {$rail_rp - 0.5}]
set ci_bottom [expr {$guard_bottom - 0.5}]

# ---- supplies ----
foreach {rail end} [list $rail_n $n_end $rail_r $r_end] {
    hwire metal1 $rail $end $x_vss
    via via1 $x_vss $rail
}
foreach {rail end} [list $rail_p $p_end $rail_rp $rp_end] {
    hwire metal1 $rail $end $x_vdd
    via via1 $x_vdd $rail
}
set ci_guard_bottom [lindex $ci_guards 0]
vwire metal2 $x_vss [expr {$ci_guard_bottom - 0.5}] $rail_n
vwire metal2 $x_vdd $rail_rp $rail_p
foreach y [concat $tap_guards $ci_guards] {
    hwire metal4 $y [expr {[unit_x [expr {$array_columns - 1}]] + 5.0}] $x_vss
    stack metal4 metal2 $x_vss $y
}
label_port vss metal2 $x_vss [expr {($rail_r + $rail_n) / 2.0}]
label_port vdd metal2 $x_vdd [expr {($rail_rp + $rail_p) / 2.0}]

puts [format "int1_core: switch rows end at %.1f, %.1f and %.1f um; supplies at %.1f um; Ci1 ends at %.1f um" \
    $n_end $p_end $r_end $x_vss $ci_bottom]

# ---- amplifier below Ci1 ----
set ota_script [file join $root scripts ota_layout.tcl]
set ota_top [expr {$ci_bottom - 1.0}]
source $ota_script
set ota_pins [ota_layout::draw int1_ota]
load int1_ota
select top cell
set ota_height [expr {[lindex [box values] 3] / 200.0}]
load int1_core
set ota_x 0.0
set ota_y [expr {round($ota_top - 14.0 - $ota_height)}]
box values [internal $ota_x] [internal $ota_y] [internal $ota_x] [internal $ota_y]
getcell int1_ota child 0 0

# the amplifier's ports meet their nets in a channel above it
set ota_nets {inp sumn inn sump outp outp outn outn cm cm cmb cmb cms cms \
    cmsb cmsb vocm vocm ib ib vdd vdd vss vss}
dict for {port spec} $ota_pins {
    lassign $spec x y layer
    set x [expr {$ota_x + $x}]
    set y [expr {$ota_y + $y}]
    if {$layer ne "metal2"} { stack $layer metal2 $x $y }
    pin [dict get $ota_nets $port] m2 $x $y
}
set x [expr {$x_plate + 2.0}]
foreach net {sump sumn} y $sum_track_y {
    hwire metal3 $y 0.0 [expr {$x + 0.25}]
    via via3 $x $y
    pin $net plate $x $y
    set x [expr {$x + 1.0}]
}
set x $x_plate
foreach net {outp outn} {
    pin $net plate $x $track_y($net)
    set x [expr {$x + 1.0}]
}
pin vdd m2 $x_vdd $rail_rp
pin vss m2 $x_vss $rail_r
channel {sump outp vdd vss vocm ib cm cmb cms cmsb outn sumn} $ota_top \
    {vocm ib cm cmb cms cmsb} $x_label

# ---- write ----
select top cell
writeall force
gds write int1_core.gds
puts "int1_core: wrote [file join [pwd] int1_core.gds]"
quit -noprompt
