#-------------------------------------------------------------------------------
# mtb_dline.tcl    unit array of the delay lines
#-------------------------------------------------------------------------------
# Run by Magic in batch with the kit's magicrc, from the output folder. Units
# are um. Sizes are total width, length and fingers, as in circuits/. Keep the
# width of each finger on a 10 nm grid, because the generator centres it.

#---------------------------------------------------------------- device sizes
set unit_xn1     {2.40  0.13  2}
set unit_xp1     {0.90  0.13  1}
set unit_xp2     {4.90  0.13  2}
set unit_xn2     {0.50  0.13  1}
set unit_xr      {0.50  3.35}

set slow_xcm     {0.94  0.50  1}
set slow_xco     {2.50  0.13  2}

set input_xp2    {2.50  0.13  2}
set input_xn2    {1.00  0.13  1}

#---------------------------------------------------------------- floor plan
set gap          0.62
set signal_y     0.76
set tap_p        0.60
set row_space    0.80
set rail_width   0.36
set contact_run  0.26
set first_x      0.70

#===============================================================================
# Drawing helpers
#===============================================================================
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
               [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.16}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] \
                [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.26}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2)}] \
                [expr {$x + $h}] [expr {max($y1, $y2)}]
}

# Cut of 0.2 um on a metal1 pad 0.3 um tall, metal2 0.3 um wide along x.
proc via1 {x y {pad 0.30}} {
    set h [expr {$pad / 2.0}]
    rect metal1 [expr {$x - $h}] [expr {$y - 0.15}] [expr {$x + $h}] [expr {$y + 0.15}]
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.10}] [expr {$x + 0.15}] [expr {$y + 0.10}]
    rect via1   [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

# Poly contact head of 0.3 um with its metal1 pad, tall enough for a via
# when asked.
proc head {x y {via 0}} {
    rect poly     [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    set h [expr {$via ? 0.18 : 0.08}]
    rect metal1   [expr {$x - 0.13}] [expr {$y - $h}]   [expr {$x + 0.13}] [expr {$y + $h}]
    rect polycont [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    if {$via} { via1 $x $y 0.26 }
}

#===============================================================================
# Devices
#===============================================================================
# No guard rings and no gate contacts: the cells share rails and taps, and
# the gates are joined in poly. A device's origin is its middle diffusion
# (two fingers) or its gate (one finger).
proc mos {type size} {
    lassign $size width length fingers
    set finger [expr {$width / $fingers}]
    return [magic::gencell_makecell sg13g2::sg13_lv_$type w $finger \
                l $length nf $fingers guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 \
                diffcov [cover $finger]]
}

proc rppd {size} {
    lassign $size width length
    return [magic::gencell_makecell sg13g2::rppd w $width l $length bar 0 guard 0 vias 0]
}

proc place {cell name x y {flip ""}} {
    box values 0 0 0 0
    getcell $cell {*}$flip child 0 0 parent $x $y
    identify $name
}

proc finger {size} { expr {[lindex $size 0] / [lindex $size 2]} }
proc pitch {size}  { expr {[lindex $size 1] + 0.38} }

# Contact columns are cut to one contact on wide fingers, centred by the
# generator, so that drain and source metal run side by side only there.
# Drains are wired from the column towards the gap, sources to the rail.
proc cover {finger} {
    set column [expr {$finger - 0.14}]
    if {$column <= $::contact_run} { return 100 }
    return [format %.6f [expr {100.0 * $::contact_run / $column}]]
}
proc half_run {finger} { expr {min($finger - 0.14, $::contact_run) / 2.0} }

proc snap {value} { expr {round($value / 0.005) * 0.005} }

# Lower and upper end of a contact column, for an NMOS hanging from y or a
# PMOS standing on it.
proc column_n {finger {top ""}} {
    if {$top eq ""} {set top $::yg0}
    set y [expr {$top - $finger / 2.0}]
    set h [half_run $finger]
    return [list [expr {$y - $h}] [expr {$y + $h}]]
}
proc column_p {finger {base ""}} {
    if {$base eq ""} {set base $::yg1}
    set y [expr {$base + $finger / 2.0}]
    set h [half_run $finger]
    return [list [expr {$y - $h}] [expr {$y + $h}]]
}

proc to_vss {xs finger {top ""}} {
    set y [lindex [column_n $finger $top] 1]
    foreach x $xs { vwire metal1 $x 0 $y }
}
proc to_vdd {xs finger {base ""}} {
    set y [lindex [column_p $finger $base] 0]
    foreach x $xs { vwire metal1 $x $y $::height }
}

# A column under the signal wire reaches vss through metal2, and so do the
# sources of xp2 beside the pd wire.
proc to_vss_over {x finger {top ""}} {
    lassign [column_n $finger $top] low high
    set y [expr {($low + $high) / 2.0}]
    via1 $x $y
    via1 $x 0
    vwire metal2 $x -0.145 [expr {$y + 0.145}] 0.20
}
proc to_vdd_over {xs finger} {
    lassign [column_p $finger] low high
    set y [expr {($low + $high) / 2.0}]
    foreach x $xs {
        via1 $x $y
        via1 $x $::height
        vwire metal2 $x [expr {$y - 0.145}] [expr {$::height + 0.145}] 0.20
    }
}

# NMOS fingers within half of x, strapped under their diffusion and
# contacted on the signal wire. The link to the contact takes the head's
# width where a narrower one would leave a notch.
proc strap_below {x half l} {
    global nbot signal_y
    head $x $signal_y
    rect poly [expr {$x - $half}] [expr {$nbot - 0.20}] [expr {$x + $half}] [expr {$nbot - 0.07}]
    set space [expr {$nbot - 0.20 - $signal_y - 0.15}]
    vwire poly $x $signal_y [expr {$nbot - 0.07}] [expr {$space < 0.18 ? 0.30 : $l}]
}

#===============================================================================
# Cell frame
#===============================================================================
# Rails on the cell's edges, taps under them, and the n-well over the PMOS
# half, in the ranges given. Tap contacts stop short of the cell's sides, so
# that the contact rows of neighbours keep their spacing.
proc frame {width {wells ""}} {
    global height rail_width yg1
    if {$wells eq ""} {set wells [list 0 $width]}
    set r [expr {$rail_width / 2.0}]
    rect metal1 0 [expr {-$r}] $width $r
    rect metal1 0 [expr {$height - $r}] $width [expr {$height + $r}]

    rect psd 0 -0.15 $width 0.15
    rect psc 0.10 -0.08 [expr {$width - 0.10}] 0.08

    foreach {x1 x2} $wells {
        rect nwell $x1 [expr {$yg1 - 0.31}] $x2 [expr {$height + 0.39}]
        set t1 [expr {$x1 + 0.30}]
        set t2 [expr {$x2 - 0.30}]
        if {$t2 - $t1 < 0.30} continue
        rect nsd $t1 [expr {$height - 0.15}] $t2 [expr {$height + 0.15}]
        rect nsc [expr {$t1 + 0.07}] [expr {$height - 0.08}] \
                 [expr {$t2 - 0.07}] [expr {$height + 0.08}]
    }
}

#===============================================================================
# Inverters
#===============================================================================
# First inverter, drains on x0: xn1's two fingers under xp1, whose gate
# continues xn1's right finger. The fingers are strapped in poly under xn1
# and contacted below the strap, where in arrives along the signal wire
# from the cell's edge; the left source crosses that wire in metal2. mid
# rises in metal1 between the drains and turns right in the gap.
proc first_inverter {x0 n1 p1} {
    global unit_xn1 unit_xp1 nbot yg0 yg1 y_mid signal_y
    set p [pitch $unit_xn1]
    set l [lindex $unit_xn1 1]
    set wn [finger $unit_xn1]
    set wp [finger $unit_xp1]

    place $n1 xn1 $x0 [expr {$yg0 - $wn / 2.0}]
    place $p1 xp1 [expr {$x0 + $p / 2.0}] [expr {$yg1 + $wp / 2.0}]
    to_vss_over [expr {$x0 - $p}] $wn
    to_vss [list [expr {$x0 + $p}]] $wn
    to_vdd [list [expr {$x0 + $p}]] $wp

    strap_below $x0 [expr {$p / 2.0 + $l / 2.0}] $l
    vwire poly [expr {$x0 + $p / 2.0}] [expr {$yg0 + 0.17}] [expr {$yg1 - 0.17}] $l
    rect metal1 0 [expr {$signal_y - 0.08}] $x0 [expr {$signal_y + 0.08}]

    vwire metal1 $x0 [lindex [column_n $wn] 0] [lindex [column_p $wp] 1]
    hwire metal1 $y_mid $x0 [expr {$x0 + 2.5 * $p}]
}

# Second inverter one contact pitch right of the first, xn2 under xp2's left
# finger. Both gates are strapped under xp2 and contacted on the mid wire.
# Returns the x of the drains.
proc second_inverter {x0 n2 p2 size_n2 size_p2 {over 0}} {
    global yg0 yg1 y_mid
    set p [pitch $size_p2]
    set l [lindex $size_p2 1]
    set wn [finger $size_n2]
    set wp [finger $size_p2]
    set xg [expr {$x0 + 2.5 * $p}]
    set xd [expr {$x0 + 3 * $p}]

    place $n2 xn2 $xg [expr {$yg0 - $wn / 2.0}] h
    place $p2 xp2 $xd [expr {$yg1 + $wp / 2.0}]
    to_vss [list [expr {$xd - $p}]] $wn
    if {$over} {
        to_vdd_over [list [expr {$xd - $p}] [expr {$xd + $p}]] $wp
    } else {
        to_vdd [list [expr {$xd - $p}] [expr {$xd + $p}]] $wp
    }

    head $xg $y_mid
    rect poly [expr {$xg - $l / 2.0}] [expr {$yg1 - 0.20}] \
              [expr {$xd + $p / 2.0 + $l / 2.0}] [expr {$yg1 - 0.07}]
    vwire poly $xg [expr {$yg0 + 0.17}] [expr {$yg1 - 0.30}] $l
    return $xd
}

#===============================================================================
# Pair cells
#===============================================================================
# Unit pair, or with loads the slow pair. The resistor stands right of xp2:
# pd rises from xp2's drain contact and passes over the source contact to
# the top head, and the bottom head sits on the signal wire, which takes out
# to xn2's drain and on to the next cell's in.
proc pair_cell {name {loads 0}} {
    global unit_xn2 unit_xp2 unit_xr cells x0 yg1 y_r1 y_r2 x_r unit_width signal_y
    load $name -silent
    set xd [second_inverter $x0 [dict get $cells unit_n2] [dict get $cells unit_p2] \
                $unit_xn2 $unit_xp2 1]
    first_inverter $x0 [dict get $cells unit_n1] [dict get $cells unit_p1]

    place [dict get $cells unit_r] xr $x_r [expr {($y_r1 + $y_r2) / 2.0}]
    vwire metal1 $xd [expr {[lindex [column_p [finger $unit_xp2]] 1] - 0.01}] $y_r1 0.16
    hwire metal1 $y_r1 $xd $x_r

    vwire metal1 $xd $signal_y [expr {[lindex [column_n [finger $unit_xn2]] 0] + 0.01}] 0.16
    vwire metal1 $x_r $signal_y $y_r2 0.16
    set width $unit_width
    set wells [list 0 [expr {$xd + [pitch $unit_xp2] + 0.46}]]
    if {$loads} {
        set width [loads_column $xd]
        lappend wells [expr {$::x_load - 0.90}] $width
    }
    rect metal1 [expr {$xd - 0.08}] [expr {$signal_y - 0.08}] $width [expr {$signal_y + 0.08}]
    frame $width $wells
    return $width
}

# Gate loads of the slow pair in a column right of the resistor: xco on
# the signal wire, its sources over it in metal2, and xcm, whose gate takes
# mid over a metal2 jumper from the gap of the second inverter.
proc loads_column {xd} {
    global slow_xcm slow_xco cells x_r nbot yg1 y_mid signal_y
    set p [pitch $slow_xco]
    set l [lindex $slow_xco 1]
    set wo [finger $slow_xco]
    set wm [finger $slow_xcm]
    set pm [pitch $slow_xcm]

    set fingers [lindex $slow_xco 2]
    set half [expr {$fingers * $p / 2.0}]
    set x [expr {$x_r + 0.80 + $half}]
    set ::x_load $x
    set yo [expr {$nbot + $wo / 2.0}]
    place [dict get $cells slow_co] xco $x $yo
    for {set i 0} {$i <= $fingers} {incr i} { via1 [expr {$x - $half + $i * $p}] $yo }
    hwire metal2 $yo [expr {$x - $half}] [expr {$x + $half}] 0.20
    set xs [expr {$x - $half + ($fingers / 2) * $p}]
    via1 $xs 0
    vwire metal2 $xs -0.145 $yo 0.20
    strap_below $x [expr {$half - $p / 2.0 + $l / 2.0}] $l

    set ym [expr {$yg1 + 0.12}]
    place [dict get $cells slow_cm] xcm $x [expr {$ym + $wm / 2.0}]
    to_vdd [list [expr {$x - $pm / 2.0}] [expr {$x + $pm / 2.0}]] $wm $ym
    set yh [expr {$ym + $wm + 0.22}]
    head $x $yh 1
    rect metal1 [expr {$xd - 0.145}] [expr {$y_mid - 0.105}] \
                [expr {$xd + 0.145}] [expr {$y_mid + 0.105}]
    hwire metal1 $y_mid [expr {$xd - 0.5 * [pitch $::unit_xp2]}] $xd
    via1 $xd $y_mid
    hwire metal2 $y_mid $xd $x 0.20
    vwire metal2 $x $y_mid $yh 0.20
    return [snap [expr {$x + $half + 0.32}]]
}

# Cell-input pair: the unit's first inverter, then a second stage without
# resistor whose drains meet on a metal2 spine, the cell's output.
proc input_cell {name} {
    global input_xp2 input_xn2 cells x0 yg0 yg1 input_width
    load $name -silent
    set xd [second_inverter $x0 [dict get $cells input_n2] [dict get $cells input_p2] \
                $input_xn2 $input_xp2]
    first_inverter $x0 [dict get $cells unit_n1] [dict get $cells unit_p1]

    set yn [expr {$yg0 - [finger $input_xn2] / 2.0}]
    set yp [expr {$yg1 + [finger $input_xp2] / 2.0}]
    via1 $xd $yn
    via1 $xd $yp
    vwire metal2 $xd [expr {$yn - 0.15}] [expr {$yp + 0.15}] 0.20
    set ::output_x $xd
    frame $input_width
    return $input_width
}

# Dummy unit: the unit pair's gates and resistor without diffusion, so that
# no transistor is extracted. The gate heads and both resistor heads are
# tied to vss.
proc dummy_cell {name} {
    global unit_xn1 unit_xp1 unit_xp2 unit_xn2 cells x0 nbot yg0 yg1 y_mid y_r1 y_r2 x_r
    global unit_width signal_y
    load $name -silent
    set p [pitch $unit_xn1]
    set l [lindex $unit_xn1 1]
    set xg [expr {$x0 + 2.5 * $p}]
    set gates [list \
        [expr {$x0 - $p / 2.0}]    n [finger $unit_xn1] \
        [expr {$x0 + $p / 2.0}]    n [finger $unit_xn1] \
        [expr {$x0 + $p / 2.0}]    p [finger $unit_xp1] \
        $xg                        n [finger $unit_xn2] \
        $xg                        p [finger $unit_xp2] \
        [expr {$x0 + 3.5 * $p}]    p [finger $unit_xp2]]
    foreach {x side w} $gates {
        if {$side eq "n"} {
            vwire poly $x [expr {$yg0 - $w - 0.18}] [expr {$yg0 + 0.18}] $l
        } else {
            vwire poly $x [expr {$yg1 - 0.18}] [expr {$yg1 + $w + 0.18}] $l
        }
    }
    strap_below $x0 [expr {$p / 2.0 + $l / 2.0}] $l
    vwire poly [expr {$x0 + $p / 2.0}] [expr {$yg0 + 0.17}] [expr {$yg1 - 0.17}] $l
    head $xg $y_mid
    rect poly [expr {$xg - $l / 2.0}] [expr {$yg1 - 0.20}] \
              [expr {$x0 + 3.5 * $p + $l / 2.0}] [expr {$yg1 - 0.07}]
    vwire poly $xg [expr {$yg0 + 0.17}] [expr {$yg1 - 0.30}] $l
    vwire metal1 $x0 0 $signal_y
    vwire metal1 $xg 0 $y_mid

    place [dict get $cells dummy_r] xr $x_r [expr {($y_r1 + $y_r2) / 2.0}]
    rect metal1 [expr {$x_r - 0.45}] 0 [expr {$x_r - 0.25}] [expr {$y_r1 + 0.08}]
    foreach y [list $y_r1 $y_r2] {
        rect metal1 [expr {$x_r - 0.45}] [expr {$y - 0.08}] [expr {$x_r - 0.2}] [expr {$y + 0.08}]
    }
    frame $unit_width [list 0 [expr {$x0 + 4 * [pitch $unit_xp2] + 0.46}]]
    return $unit_width
}

# The bypass spacer carries a pass input over the length of the unit pair's
# out stub, from its bottom resistor head to the cell's edge, so that a
# line's return and its bypass are equal in length.
proc bypass_cell {name width} {
    global signal_y
    load $name -silent
    rect metal1 0 [expr {$signal_y - 0.08}] $width [expr {$signal_y + 0.08}]
    frame $width
    return $width
}

#===============================================================================
# Row plan
#===============================================================================
# All cells share the rails, the signal wire, the top of the NMOS (yg0) and
# the bottom of the PMOS (yg1). The resistor's top head takes pd just above
# xp2's contacts, and a short resistor drops to the signal wire from its
# bottom head. Where a long one would reach below the signal wire, the
# devices move up and the row grows.
set nmos_height [expr {max([finger $unit_xn1], [finger $unit_xn2], [finger $input_xn2], \
                           [finger $slow_xco])}]
set pmos_height [expr {max([finger $unit_xp1], [finger $unit_xp2], [finger $input_xp2], \
                           [finger $slow_xcm] + 0.50)}]
lassign $unit_xr r_width r_length
set r_span [expr {$r_length + 0.56}]

set step 0
while 1 {
    set nbot   [snap [expr {$signal_y + 0.22 + 0.01 * $step}]]
    set yg0    [snap [expr {$nbot + $nmos_height}]]
    set yg1    [snap [expr {$yg0 + $gap}]]
    set height [snap [expr {$yg1 + $pmos_height + $tap_p}]]
    set y_r1   [snap [expr {[lindex [column_p [finger $unit_xp2]] 1] + 0.28}]]
    set y_r2   [snap [expr {$y_r1 - $r_span}]]
    if {$y_r2 >= $signal_y} break
    incr step
}
set y_mid [snap [expr {$yg1 - 0.22}]]

set x0    $first_x
set p     [pitch $unit_xp2]
set x_r   [snap [expr {$x0 + 4 * $p + 0.80}]]
set unit_width  [snap [expr {$x_r + 1.31 - $x0}]]
set input_width [snap [expr {$x0 + 4 * $p + 0.15 + 0.17}]]
set stub  [snap [expr {$unit_width - $x_r + $y_r2 - $signal_y}]]
set pitch_y [snap [expr {$height + $row_space}]]

#===============================================================================
# Cells
#===============================================================================
set cells [dict create \
    unit_n1  [mos nmos $unit_xn1]   unit_p1  [mos pmos $unit_xp1] \
    unit_p2  [mos pmos $unit_xp2]   unit_n2  [mos nmos $unit_xn2] \
    unit_r   [rppd $unit_xr]        dummy_r  [rppd $unit_xr] \
    slow_cm  [mos pmos $slow_xcm]   slow_co  [mos nmos $slow_xco] \
    input_p2 [mos pmos $input_xp2]  input_n2 [mos nmos $input_xn2]]

array set width [list \
    mtb_pair       [pair_cell   mtb_pair] \
    mtb_pair_slow  [pair_cell   mtb_pair_slow 1] \
    mtb_pair_in    [input_cell  mtb_pair_in] \
    mtb_pair_dummy [dummy_cell  mtb_pair_dummy] \
    mtb_bypass     [bypass_cell mtb_bypass $stub]]

#===============================================================================
# Array
#===============================================================================
# Rows from top to bottom; - is a dummy unit, xby_* a bypass spacer.
set rows {
    {-  -       -       -       -       -       -       -       -       -       -       -      }
    {-  xl16_0  xl16_1  xl16_2  xl16_3  xl16_4  xl16_5  xl16_6  xl16_7  xin_b4  xby_a4  xin_a4  -}
    {-  xl8_0   xl8_1   xl8_2   xl8_3   xin_b3  xby_a3  xin_a3  xl4_0   xl4_1   xin_b2  xby_a2  xin_a2  -}
    {-  xl2_0   xin_b1  xby_a1  xin_a1  xl1_slow  xin_b0  xl1_pass  xin_a0  xin_b5  xin_a5  -}
    {-  -       -       -       -       -       -       -       -       -       -       -      }
}

# Input ports at the left end of a cell's in wire, outputs on the spines.
set inputs {
    line5 xl16_0   a4 xby_a4   line4 xl8_0   a3 xby_a3   line3 xl4_0   a2 xby_a2
    line2 xl2_0    a1 xby_a1   line1 xl1_slow  pass1 xl1_pass  a5 xin_a5  b5 xin_b5
}
set outputs {
    ca5 xin_a5  cb5 xin_b5  ca4 xin_a4  cb4 xin_b4  ca3 xin_a3  cb3 xin_b3
    ca2 xin_a2  cb2 xin_b2  ca1 xin_a1  cb1 xin_b1  ca0 xin_a0  cb0 xin_b0
}
set order {a5 b5 ca5 cb5 line5 a4 ca4 cb4 line4 a3 ca3 cb3 line3 a2 ca2 cb2
           line2 a1 ca1 cb1 line1 pass1 ca0 cb0 vdd vss}

proc cell_of {name} {
    switch -glob $name {
        -        { return mtb_pair_dummy }
        xin_*    { return mtb_pair_in }
        xby_*    { return mtb_bypass }
        xl1_slow { return mtb_pair_slow }
        default  { return mtb_pair }
    }
}

load mtb_dline -silent
set y [expr {([llength $rows] - 1) * $pitch_y}]
set dummies 0
foreach row $rows {
    set x 0
    foreach name $row {
        set cell [cell_of $name]
        box values 0 0 0 0
        getcell $cell child 0 0 parent $x $y
        if {$name eq "-"} {
            identify xdummy[incr dummies]
        } else {
            identify $name
            set origin($name) [list $x $y]
        }
        set x [expr {$x + $width($cell)}]
    }
    set y [expr {$y - $pitch_y}]
}

#---------------------------------------------------------------- supply straps
# Metal2 straps over the left dummy column join the rails of every row.
set top [expr {([llength $rows] - 1) * $pitch_y + $height + $rail_width / 2.0}]
set bottom [expr {-$rail_width / 2.0}]
foreach {net x} {vss 1.2 vdd 2.3} {
    rect metal2 [expr {$x - 0.4}] $bottom [expr {$x + 0.4}] $top
    for {set row 0} {$row < [llength $rows]} {incr row} {
        set rail [expr {$row * $pitch_y + ($net eq "vss" ? 0 : $height)}]
        foreach dx {-0.22 0.22} {
            rect via1 [expr {$x + $dx - 0.1}] [expr {$rail - 0.1}] [expr {$x + $dx + 0.1}] [expr {$rail + 0.1}]
        }
    }
    set port($net) [list $x [expr {$top - 0.3}] metal2]
}

#---------------------------------------------------------------- ports
foreach {net name} $inputs {
    lassign $origin($name) x y
    set port($net) [list [expr {$x + 0.15}] [expr {$y + $signal_y}] metal1]
}
foreach {net name} $outputs {
    lassign $origin($name) x y
    set port($net) [list [expr {$x + $output_x}] [expr {$y + ($yg0 + $yg1) / 2.0}] metal2]
}
set index 0
foreach net $order {
    lassign $port($net) x y layer
    box values [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $net c $layer
    select area label
    port make [incr index]
    port class [expr {$net in {vdd vss} ? "inout" : ([string match c* $net] ? "output" : "input")}]
    port use [expr {$net eq "vdd" ? "power" : ($net eq "vss" ? "ground" : "signal")}]
}

#---------------------------------------------------------------- output
select top cell
gds write mtb_dline.gds
quit -noprompt
