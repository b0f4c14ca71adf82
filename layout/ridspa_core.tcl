# =============================================================================
# ridspa_core.tcl   drawn core: stacked stage and supply switch
# =============================================================================

# -----------------------------------------------------------------------------
# Sizes from the schematics
# -----------------------------------------------------------------------------

set m1_finger_w     2.0      ;# M1, sg13_lv_nmos, l 0.13
set m1_fingers      275
set m2_finger_w     2.0      ;# M2, sg13_lv_nmos, l 0.13
set m2_fingers      175
set iso_l           92.1     ;# isolbox (nBuLay) of M2
set iso_w           6.0
set cc_side         44.72    ;# Cc, DRV to G1
set c2_side         38.73    ;# C2, G2 to VSS
set c0_side         25.8     ;# C0, D to OUT
set rg1_w           2.0
set rg1_l           1.3
set rg2_w           2.0
set rg2_l           2.2

set sw_finger_w     10.0     ;# switch, sg13_hv_pmos, l 0.4
set sw_fingers      100      ;# fingers in each row
set sw_rows         7
set cb_side         70.0     ;# C_B, three in parallel
set cb_count        3

# -----------------------------------------------------------------------------
# Generator geometry for one finger
# -----------------------------------------------------------------------------

# Offsets inside a device that the kit's generator draws with guard 0,
# measured from its bounding box: finger pitch, first source/drain stripe,
# stripe bottom, gate-bar bottom and top above the finger width, and the
# width that the ends add to the fingers.
set geometry(lv)    {l 0.13 pitch 0.51 sx 0.02 sy 0.44 gb 0.07 gt 0.51 ends 0.30 bar 0.15}
set geometry(hv)    {l 0.40 pitch 0.78 sx 0.64 sy 0.69 gb 0.32 gt 0.76 ends 1.54 bar 0.77}

set stripe_w        0.26
set via_len         0.70     ;# via1 length on each stripe
set out_dir         build/layout

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

proc um {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

proc place {generator name x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$generator $name {*}$args
    select cell $name
    move to [um $x] [um $y]
    set bbox [box values]
    select clear
    return $bbox
}

# Vias from metal n to metal m as a stair to the right, each square s wide
proc stack {x y from to {s 1.2}} {
    set step [expr {$s + 0.6}]
    for {set n $from} {$n < $to} {incr n} {
        set x1 [expr {$x + ($n - $from) * $step}]
        rect via$n $x1 $y [expr {$x1 + $s}] [expr {$y + $s}]
        if {$n + 1 < $to} {
            rect m[expr {$n + 1}] $x1 $y [expr {$x1 + $step + $s}] [expr {$y + $s}]
        } else {
            rect m$to [expr {$x1 - 0.5}] [expr {$y - 0.5}] [expr {$x1 + $s + 0.5}] [expr {$y + $s + 0.5}]
        }
    }
    return [expr {$x + ($to - $from - 1) * $step}]
}

# Tap strip with its contacts on Magic's contact grid, one row
proc tap {type x1 x2 y} {
    set pitch 0.34
    set xs [expr {ceil($x1 / $pitch) * $pitch - 0.1}]
    set xe [expr {floor(($x2 - 0.26) / $pitch) * $pitch + 0.26}]
    set ys [expr {ceil($y / $pitch) * $pitch - 0.1}]
    rect $type $xs $ys $xe [expr {$ys + 0.36}]
    return $ys
}

proc fet {kind name x y w nf} {
    global geometry
    set g $geometry($kind)
    set generator [expr {$kind eq "lv" ? "sg13_lv_nmos" : "sg13_hv_pmos"}]
    set bbox [place $generator $name $x $y w $w l [dict get $g l] nf $nf \
                  guard 0 topc 1 botc 1 conn_gates 1 viasrc 0 viadrn 0 viagate 0]
    set width [expr {$nf * [dict get $g pitch] + [dict get $g ends]}]
    set drawn [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
    if {abs($drawn - $width) > 0.01} {
        error "$name: generator drew $drawn um, expected $width um"
    }
    return $width
}

# Source/drain stripes to metal2: stripe k goes down to ybottom when k has
# the parity given, up to ytop otherwise.
proc strap {kind x y w nf down_parity ybottom ytop} {
    global geometry stripe_w via_len
    set g $geometry($kind)
    set y1 [expr {$y + [dict get $g sy]}]
    set y2 [expr {$y1 + $w - 0.14}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x1 [expr {$x + [dict get $g sx] + $k * [dict get $g pitch]}]
        set x2 [expr {$x1 + $stripe_w}]
        if {$k % 2 == $down_parity} {
            rect via1 $x1 $y1 $x2 [expr {$y1 + $via_len}]
            rect m2 $x1 $ybottom $x2 [expr {$y1 + $via_len}]
        } else {
            rect via1 $x1 [expr {$y2 - $via_len}] $x2 $y2
            rect m2 $x1 [expr {$y2 - $via_len}] $x2 $ytop
        }
    }
}

# Gate bars out to a spine on each side
proc gate_bars {kind x y w width left right} {
    global geometry
    set g $geometry($kind)
    foreach y0 [list [expr {$y + [dict get $g gb]}] [expr {$y + $w + [dict get $g gt]}]] {
        rect m1 $left $y0 [expr {$x + [dict get $g bar] + 0.2}] [expr {$y0 + 0.16}]
        rect m1 [expr {$x + $width - [dict get $g bar] - 0.2}] $y0 $right [expr {$y0 + 0.16}]
    }
}

# -----------------------------------------------------------------------------
# ridspa_stack
# -----------------------------------------------------------------------------

load ridspa_stack
box 0 0 0 0

set h1 [expr {$m1_finger_w + 0.74}]
set h2 [expr {$m2_finger_w + 0.74}]

# M1 and its substrate tap under the VSS bus
set w1 [fet lv M1 0 0 $m1_finger_w $m1_fingers]
tap psc 0.5 [expr {$w1 - 0.5}] -2.4
rect m1  0.5 -2.5 [expr {$w1 - 0.5}] -1.4
rect via1 0.5 -1.8 [expr {$w1 - 0.5}] -1.4
rect m2 -8.0 -3.0 $w1 -1.0

# Isolated well of M2, centred over M1
set x_iso [expr {($w1 - $iso_l) / 2.0}]
set y_iso [expr {$h1 + 1.2}]
box [um $x_iso] [um $y_iso] [um [expr {$x_iso + $iso_l}]] [um [expr {$y_iso + $iso_w}]]
sg13g2::deep_nwell_draw
set iso_top [expr {$y_iso + $iso_w}]

# The generator's ring overlaps nBuLay by 0.365 um, and the kit asks 0.62 um
# (nmosi.d), so the ring is widened inwards.
set band 0.7
rect nwell $x_iso $y_iso [expr {$x_iso + $band}] $iso_top
rect nwell [expr {$x_iso + $iso_l - $band}] $y_iso [expr {$x_iso + $iso_l}] $iso_top
rect nwell $x_iso $y_iso [expr {$x_iso + $iso_l}] [expr {$y_iso + $band}]
rect nwell $x_iso [expr {$iso_top - $band}] [expr {$x_iso + $iso_l}] $iso_top

# M2 and its well tap on MID, 1.24 um inside nBuLay (nmosi.b)
set w2 [fet lv M2 0 0 $m2_finger_w $m2_fingers]
set x2 [expr {($w1 - $w2) / 2.0}]
set p0 [tap psc [expr {$x2 + 0.3}] [expr {$x2 + $w2 - 0.3}] [expr {$y_iso + 1.4}]]
set y2 [expr {$p0 + 0.9}]
select cell M2
move to [um $x2] [um $y2]
select clear
if {$y2 + $m2_finger_w + 0.37 > $iso_top - 1.24 || $x2 - $x_iso < 1.24} {
    error "M2 does not fit into the isolbox of $iso_l by $iso_w um"
}
rect m1   [expr {$x2 + 0.3}] $p0 [expr {$x2 + $w2 - 0.3}] [expr {$p0 + 0.7}]
rect via1 [expr {$x2 + 0.3}] [expr {$p0 + 0.4}] [expr {$x2 + $w2 - 0.3}] [expr {$p0 + 0.7}]

# Source, drain and MID straps
set mid_bottom [expr {$h1 + 0.2}]
set mid_top    [expr {$p0 + 0.7}]
set d_bottom   [expr {$iso_top - 0.5}]
set d_top      [expr {$iso_top + 3.5}]
strap lv 0 0 $m1_finger_w $m1_fingers 0 -1.0 $mid_bottom
strap lv $x2 $y2 $m2_finger_w $m2_fingers 0 $mid_top $d_bottom
rect m2 0 $mid_bottom $w1 $mid_top
rect m2 $x2 $d_bottom [expr {$x2 + $w2}] $d_top

# Ring of the isolated well on D
rect m1   [expr {$x2 + 1.0}] [expr {$iso_top - 0.1}] [expr {$x2 + $w2 - 1.0}] [expr {$iso_top + 0.3}]
rect via1 [expr {$x2 + 1.0}] [expr {$iso_top - 0.1}] [expr {$x2 + $w2 - 1.0}] [expr {$iso_top + 0.3}]

# G1: spines on both sides, joined under the VSS bus
set g1_left  -1.6
set g1_right [expr {$w1 + 1.6}]
gate_bars lv 0 0 $m1_finger_w $w1 $g1_left $g1_right
rect m1 $g1_left -5.0 [expr {$g1_left + 1.0}] [expr {$h1 - 0.07}]
rect m1 [expr {$g1_right - 1.0}] -5.0 $g1_right [expr {$h1 - 0.07}]
rect m1 $g1_left -5.0 $g1_right -4.0

# G2: spines inside the ring, out through metal2 and up in metal3
set g2_left  [expr {$x2 - 0.7}]
set g2_right [expr {$x2 + $w2 + 0.7}]
gate_bars lv $x2 $y2 $m2_finger_w $w2 $g2_left $g2_right
set g2_bar [expr {$d_top + 1.0}]
foreach {spine riser} [list $g2_left [expr {$x_iso - 3.0}] [expr {$g2_right - 0.4}] [expr {$x_iso + $iso_l + 1.0}]] {
    rect m1 $spine [expr {$y2 + 0.07}] [expr {$spine + 0.4}] [expr {$y2 + $h2 - 0.07}]
    rect via1 $spine [expr {$y2 + 0.9}] [expr {$spine + 0.4}] [expr {$y2 + 1.5}]
    rect m2 [expr {min($spine, $riser)}] [expr {$y2 + 0.9}] [expr {max($spine + 0.4, $riser + 2.0)}] [expr {$y2 + 1.5}]
    rect via2 $riser [expr {$y2 + 0.9}] [expr {$riser + 2.0}] [expr {$y2 + 1.5}]
    rect m3 $riser [expr {$y2 + 0.9}] [expr {$riser + 2.0}] [expr {$g2_bar + 2.0}]
}
rect m3 [expr {$x_iso - 3.0}] $g2_bar [expr {$x_iso + $iso_l + 3.0}] [expr {$g2_bar + 2.0}]

# RG2 from VG2 onto the G2 bar
set rg2_x [expr {$x_iso + 2.0}]
set rg2_y [expr {$g2_bar + 0.5}]
place rppd RG2 $rg2_x $rg2_y w $rg2_w l $rg2_l bar 0 guard 0
rect via2 [expr {$rg2_x + 0.07}] [expr {$rg2_y + 0.005}] [expr {$rg2_x + $rg2_w - 0.07}] [expr {$rg2_y + 0.375}]
set vg2_y [expr {$rg2_y + $rg2_l + 0.485}]

# C0 from the D bus, C2 from the G2 bar
set caps_y [expr {$g2_bar + $rg2_l + 5.0}]
set d_x    [expr {$x2 + $w2 / 2.0}]
set top    [stack $d_x [expr {$d_bottom + 1.0}] 2 6]
set c0_x   [expr {$top - $c0_side / 2.0}]
place cap_cmim C0 $c0_x $caps_y w $c0_side l $c0_side wmax 100 lmax 100
rect m6 [expr {$top - 0.4}] [expr {$d_bottom + 1.0}] [expr {$top + 1.6}] [expr {$caps_y + 3.0}]

set top    [stack [expr {$x_iso - 12.0}] [expr {$g2_bar + 0.4}] 3 6]
rect m3 [expr {$x_iso - 12.0}] $g2_bar $x_iso [expr {$g2_bar + 2.0}]
set c2_x   [expr {$top - $c2_side / 2.0}]
place cap_cmim C2 $c2_x $caps_y w $c2_side l $c2_side wmax 100 lmax 100
rect m6 [expr {$top - 0.4}] [expr {$g2_bar + 0.4}] [expr {$top + 1.6}] [expr {$caps_y + 3.0}]

# VSS up the left side to the bottom plate of C2
set rail [expr {$c2_x - 8.0}]
rect m2 $rail -3.0 0 -1.0
rect via2 $rail -2.8 [expr {$rail + 2.0}] -1.2
rect m3 $rail -2.8 [expr {$rail + 2.0}] [expr {$caps_y + 4.0}]
stack $rail [expr {$caps_y + 2.8}] 3 5
rect m5 $rail [expr {$caps_y + 2.8}] [expr {$c2_x + 1.0}] [expr {$caps_y + 4.0}]

# Cc under the G1 join bar, RG1 beside it
set cc_y [expr {-9.0 - $cc_side - 1.2}]
set cc_x [expr {($w1 - $cc_side) / 2.0}]
place cap_cmim CC $cc_x $cc_y w $cc_side l $cc_side wmax 100 lmax 100
set top [stack [expr {$w1 / 2.0 - 4.0}] -4.9 1 5 0.8]
rect m5 $top -9.5 [expr {$top + 0.8}] -4.1

set rg1_x [expr {$g1_left + 4.0}]
set rg1_y [expr {-4.8 - $rg1_l - 0.525}]
place rppd RG1 $rg1_x $rg1_y w $rg1_w l $rg1_l bar 0 guard 0

# Gate nets named for the benches, which probe G1 and G2
box [um [expr {$g1_left + 0.1}]] -4.9 [um [expr {$g1_left + 0.9}]] -4.1
label G1 c m1
box [um [expr {$x_iso - 2.9}]] [um [expr {$g2_bar + 0.2}]] [um [expr {$x_iso - 1.1}]] [um [expr {$g2_bar + 1.8}]]
label G2 c m3

# Ports
pin VSS  m2 [expr {$w1 - 4.0}] -3.0 $w1 -1.0
pin MID  m2 [expr {$w1 - 4.0}] $mid_bottom $w1 $mid_top
pin D    m2 $x2 [expr {$d_top - 1.0}] [expr {$x2 + 4.0}] $d_top
pin OUT  m5 [expr {$c0_x + 0.1}] [expr {$caps_y + 1.0}] [expr {$c0_x + 0.5}] [expr {$caps_y + 5.0}]
pin DRV  m6 [expr {$cc_x + 5.0}] [expr {$cc_y + 5.0}] [expr {$cc_x + 10.0}] [expr {$cc_y + 10.0}]
pin VG1  m1 [expr {$rg1_x + 0.1}] [expr {$rg1_y + 0.05}] [expr {$rg1_x + $rg1_w - 0.1}] [expr {$rg1_y + 0.33}]
pin VG2  m2 [expr {$rg2_x + 0.1}] $vg2_y [expr {$rg2_x + $rg2_w - 0.1}] [expr {$vg2_y + 0.3}]

select top cell
gds write $out_dir/ridspa_stack.gds

# -----------------------------------------------------------------------------
# ridspa_switch
# -----------------------------------------------------------------------------

load ridspa_switch
box 0 0 0 0

set gap     3.0
set hsw     [expr {$sw_finger_w + 1.24}]
set pitch   [expr {$hsw + $gap}]

# Rows with a bus under each: VDDPA on even buses, VSW on odd ones
for {set r 0} {$r < $sw_rows} {incr r} {
    set y [expr {$r * $pitch}]
    set wsw [fet hv MS$r 0 $y $sw_finger_w $sw_fingers]
    strap hv 0 $y $sw_finger_w $sw_fingers [expr {$r % 2}] [expr {$y - 0.3}] [expr {$y + $hsw + 0.3}]
    gate_bars hv 0 $y $sw_finger_w $wsw -1.6 [expr {$wsw + 1.6}]
}
for {set b 0} {$b <= $sw_rows} {incr b} {
    set y [expr {$b * $pitch - $gap}]
    rect m2 0 [expr {$y + 0.3}] $wsw [expr {$y + $gap - 0.3}]
    if {$b % 2 == 0} {
        tap nsc 1.0 [expr {$wsw - 1.0}] [expr {$y + 0.6}]
        rect m1   1.0 [expr {$y + 0.6}] [expr {$wsw - 1.0}] [expr {$y + 2.4}]
        rect via1 1.0 [expr {$y + 1.6}] [expr {$wsw - 1.0}] [expr {$y + 2.4}]
    }
}
set y_low  [expr {-$gap}]
set y_high [expr {$sw_rows * $pitch}]
rect nwell 0 $y_low $wsw $y_high

# Gate spines on both ends, joined under the array
rect m1 -2.6 [expr {$y_low - 3.0}] -1.6 [expr {$y_high - $gap}]
rect m1 [expr {$wsw + 1.6}] [expr {$y_low - 3.0}] [expr {$wsw + 2.6}] [expr {$y_high - $gap}]
rect m1 -2.6 [expr {$y_low - 3.0}] [expr {$wsw + 2.6}] [expr {$y_low - 2.0}]

# Metal3 straps: VDDPA down to its bar, VSW up to the capacitors
set straps [expr {int($wsw / 8.0)}]
for {set s 0} {$s < $straps} {incr s} {
    set x [expr {2.0 + $s * 8.0}]
    if {$s % 2 == 0} {
        rect m3 $x [expr {$y_low - 6.0}] [expr {$x + 3.0}] [expr {$y_high - 0.3}]
        set first 0
    } else {
        rect m3 $x [expr {$y_low + $pitch}] [expr {$x + 3.0}] [expr {$y_high + 3.0}]
        set first 1
    }
    for {set b $first} {$b <= $sw_rows} {incr b 2} {
        set y [expr {$b * $pitch - $gap}]
        rect via2 $x [expr {$y + 0.4}] [expr {$x + 3.0}] [expr {$y + 1.4}]
    }
}
rect m3 0 [expr {$y_low - 6.0}] $wsw [expr {$y_low - 4.0}]
rect m3 0 [expr {$y_high + 1.0}] $wsw [expr {$y_high + 3.0}]

set top [stack [expr {$wsw / 2.0}] [expr {$y_high + 1.4}] 3 6]
set caps_y [expr {$y_high + 8.0}]
set cb_pitch [expr {$cb_side + 4.0}]
for {set c 0} {$c < $cb_count} {incr c} {
    place cap_cmim CB$c [expr {$c * $cb_pitch}] $caps_y w $cb_side l $cb_side wmax 100 lmax 100
}
set cb_right [expr {($cb_count - 1) * $cb_pitch + $cb_side + 1.2}]
rect m6 $top [expr {$y_high + 1.4}] [expr {$top + 2.0}] [expr {$caps_y + 5.0}]
rect m6 1.0 [expr {$caps_y + 1.0}] [expr {$cb_right - 1.0}] [expr {$caps_y + 5.0}]
rect m5 0 [expr {$caps_y + $cb_side - 2.0}] $cb_right [expr {$caps_y + $cb_side + 1.2}]

# Ports
pin GATE  m1 0 [expr {$y_low - 3.0}] 4.0 [expr {$y_low - 2.0}]
pin VDDPA m3 0 [expr {$y_low - 6.0}] 4.0 [expr {$y_low - 4.0}]
pin VSW   m3 [expr {$wsw - 4.0}] [expr {$y_high + 1.0}] $wsw [expr {$y_high + 3.0}]
pin VSS   m5 0 [expr {$caps_y + $cb_side - 2.0}] 4.0 [expr {$caps_y + $cb_side + 1.2}]

select top cell
gds write $out_dir/ridspa_switch.gds
quit -noprompt
