# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/stim_core.tcl
# Writes build/layout/stim_core.gds (or $env(CORE_GDS)).

set out [expr {[info exists env(CORE_GDS)] ? $env(CORE_GDS) : "build/layout/stim_core.gds"}]
drc off
snap internal
cellname rename (UNNAMED) stim_core
load stim_core

# DRAWING PRIMITIVES (micrometres, 5 nm grid)
proc grid {x} { return [expr {int(round($x * 200.0))}] }
proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1,$x2)}]] [grid [expr {min($y1,$y2)}]] [grid [expr {max($x1,$x2)}]] [grid [expr {max($y1,$y2)}]]
    paint $layer
}
proc via1 {x y {h 0.26}} {
    rect m1 [expr {$x-0.13}] [expr {$y-$h/2-0.03}] [expr {$x+0.13}] [expr {$y+$h/2+0.03}]
    rect m2 [expr {$x-0.13}] [expr {$y-$h/2-0.03}] [expr {$x+0.13}] [expr {$y+$h/2+0.03}]
    rect via1 [expr {$x-0.13}] [expr {$y-$h/2}] [expr {$x+0.13}] [expr {$y+$h/2}]
}
proc via2 {x y} {
    rect m2 [expr {$x-0.14}] [expr {$y-0.185}] [expr {$x+0.14}] [expr {$y+0.185}]
    rect m3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
proc via3 {x y} {
    rect m3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect m4 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}
proc mcon {x y} {
    rect m1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect viali [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
}
proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [grid $x] [grid $y]
}

# DEVICE GEOMETRY
# Offsets are those of the kit's generator with a guard ring: columns at
# pitch l + 0.29, gate contacts w/2 + 0.275 (n) or 0.32 (p) off centre,
# guard ring 0.51 (thin oxide) or 0.61 (thick oxide) outside the core.
array set generated {}
proc device {type wf l nf} {
    global generated
    set key "$type/$wf/$l/$nf"
    if {![info exists generated($key)]} {
        # Rename at once: the generator's short hash gives some different sizes one
        # name, and its next call would then draw over the first device.
        set name [magic::gencell_makecell sky130::sky130_fd_pr__$type \
            w $wf l $l nf $nf m 1 guard 1 full_metal 1]
        set generated($key) [string map {. p} "${type}_w${wf}_l${l}_nf$nf"]
        cellname rename $name $generated($key)
    }
    return $generated($key)
}
proc shape {type wf l nf} {
    set p [expr {[string match pfet* $type] || [string match *pfet* $type]}]
    set thick [string match *g5v0* $type]
    set pitch [expr {$l + 0.29}]
    set cx [expr {($nf * $pitch + 0.29) / 2.0}]
    set cy [expr {$wf / 2.0 + ($p ? 0.485 : 0.44)}]
    set rx [expr {$thick ? 0.61 : 0.51}]
    set ry [expr {$thick ? 0.61 : 0.43}]
    set interleaved [expr {$nf > 1 && $l < 0.26 && !$thick}]
    return [dict create pitch $pitch cx $cx cy $cy rx $rx ry $ry \
        gate [expr {$wf / 2.0 + ($p ? 0.32 : 0.275)}] wf $wf nf $nf interleaved $interleaved \
        ox [expr {$cx + $rx}] oy [expr {$cy + $ry}]]
}

# ROWS AND CHANNELS
# A row holds devices side by side on one baseline; every terminal drops a
# metal-2 stub into the channel below, onto a metal-3 track of its net.
# Nets that reach more than one channel meet on metal-4 spines at the left.
array set stubs {}
array set channel_of {}
array set track_y {}
array set track_width {}
set wide_nets {GND LVDD VHL DX DT E0 E1}

proc stub {channel net x ytop} {
    global stubs
    lappend stubs($channel) [list $net $x $ytop]
}

# Draw one device centred at (x, y) and record its stubs; nets are {d g s b}.
proc transistor {channel type w l nf nets x y {flip 0}} {
    set wf [expr {round(1000.0 * $w / $nf) / 1000.0}]
    set s [shape $type $wf $l $nf]
    dict with s {}
    place [device $type $wf $l $nf] $x $y
    lassign $nets drain gatenet source body

    # source and drain columns
    for {set i 0} {$i <= $nf} {incr i} {
        set xc [expr {$x - $nf * $pitch / 2.0 + $i * $pitch}]
        set h [expr {min($wf - 0.1, 2.0)}]
        via1 $xc $y $h
        stub $channel [expr {$i % 2 ? $drain : $source}] $xc [expr {$y + $h / 2}]
    }

    # gate bar under the bottom contacts, out to the guard ring
    set side [expr {$flip ? 1 : -1}]
    set xg [expr {$x + $side * ($ox - 0.085)}]
    set xa [expr {$x - $nf * $pitch / 2.0 + $pitch / 2.0 - 0.23}]
    set xb [expr {$x + $nf * $pitch / 2.0 - $pitch / 2.0 + 0.23}]
    foreach sign [expr {$interleaved ? {-1 1} : {-1}}] {
        set yg [expr {$y + $sign * $gate}]
        rect m1 [expr {min($xa, $xg - 0.16)}] [expr {$yg - 0.115}] [expr {max($xb, $xg + 0.16)}] [expr {$yg + 0.115}]
    }
    # unused top contacts widened to the minimum metal area
    if {!$interleaved} {
        rect m1 $xa [expr {$y + $gate - 0.115}] $xb [expr {$y + $gate + 0.115}]
    }
    if {$interleaved} {
        rect m1 [expr {$xg - 0.16}] [expr {$y - $gate - 0.115}] [expr {$xg + 0.16}] [expr {$y + $gate + 0.115}]
    }
    via1 $xg [expr {$y - $gate}] 0.26
    stub $channel $gatenet $xg [expr {$y - $gate + 0.13}]

    # body through the guard ring corner
    set xr [expr {$x - $side * ($ox - 0.085)}]
    set yr [expr {$y - $oy + 0.085}]
    mcon $xr $yr
    via1 $xr $yr 0.26
    stub $channel $body $xr [expr {$yr + 0.13}]
}

# Place a list of devices left to right from x0 with their rings on baseline y0.
proc row {channel x0 y0 gap devices} {
    set x $x0
    foreach d $devices {
        lassign $d type w l nf nets
        set s [shape $type [expr {double($w) / $nf}] $l $nf]
        set x [expr {$x + [dict get $s ox]}]
        transistor $channel $type $w $l $nf $nets $x [expr {$y0 + [dict get $s oy]}]
        set x [expr {$x + [dict get $s ox] + $gap}]
    }
    return $x
}

# Lay out the tracks of a channel from its top edge down, in the order given.
proc tracks {channel ytop nets} {
    global track_y track_width wide_nets channel_of
    set y [expr {$ytop - 0.6}]
    foreach net $nets {
        set width [expr {[lsearch $wide_nets $net] >= 0 ? 1.0 : 0.4}]
        set y [expr {$y - $width / 2.0}]
        set track_y($channel,$net) $y
        set track_width($channel,$net) $width
        lappend channel_of($net) $channel
        set y [expr {$y - $width / 2.0 - 0.5}]
    }
    return $y
}

# Draw the stubs of a channel and its tracks, from the spine (or the first stub) to the last stub.
proc route {channel} {
    global stubs track_y track_width spine_x
    array set left {}
    array set right {}
    foreach s $stubs($channel) {
        lassign $s net x ytop
        if {![info exists track_y($channel,$net)]} { error "no track for $net in $channel" }
        set yt $track_y($channel,$net)
        rect m2 [expr {$x - 0.13}] [expr {$yt - 0.2}] [expr {$x + 0.13}] $ytop
        via2 $x $yt
        set left($net) [expr {[info exists left($net)] ? min($left($net), $x) : $x}]
        set right($net) [expr {[info exists right($net)] ? max($right($net), $x) : $x}]
    }
    foreach key [array names track_y $channel,*] {
        set net [lindex [split $key ,] 1]
        set yt $track_y($key)
        set half [expr {$track_width($key) / 2.0}]
        if {[info exists spine_x($net)]} {
            set left($net) $spine_x($net)
            via3 $spine_x($net) $yt
        }
        global reach
        if {[info exists reach($key)]} {
            foreach x $reach($key) {
                set left($net) [expr {[info exists left($net)] ? min($left($net), $x) : $x}]
                set right($net) [expr {[info exists right($net)] ? max($right($net), $x) : $x}]
            }
        }
        if {![info exists right($net)]} { set right($net) $left($net) }
        rect m3 [expr {$left($net) - 0.3}] [expr {$yt - $half}] [expr {$right($net) + 0.3}] [expr {$yt + $half}]
    }
}

proc label_port {net layer x y} {
    box values [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
    label $net c $layer
    port make
}

# DAC UNIT CELLS
# A unit is the bias device (bottom, 40 fingers) under its cascode (top, 40
# fingers); the two guard rings share one side. Columns of the bottom device
# alternate ground and X, those of the top device X and DX.
set unit_dev [device nfet_01v8 10 0.5 40]
set ring_y 5.785
set gate_y 11.06
set cell_x 16.455
set cell_y 11.655
proc unit_column {i} { return [expr {-15.8 + 0.79 * $i}] }

proc gate_bars {xa xb} {
    global gate_y
    rect m1 $xa [expr {-$gate_y - 0.115}] $xb [expr {-$gate_y + 0.115}]
    rect m1 $xa [expr {$gate_y - 0.115}] $xb [expr {$gate_y + 0.115}]
}

# tie every column and gate of a device (centre x, nf fingers, at height yc) to its ring
proc tie_dummy {xc nf yc} {
    set half [expr {$nf * 0.79 / 2.0}]
    for {set i 0} {$i < $nf} {incr i} {
        set xa [expr {$xc - $half + $i * 0.79 + 0.085}]
        rect li $xa [expr {$yc - 0.1}] [expr {$xa + 0.62}] [expr {$yc + 0.1}]
    }
    set ring [expr {$half + 0.145 + 0.51 - 0.085}]
    rect li [expr {$xc - $ring}] [expr {$yc - 0.1}] [expr {$xc - $half - 0.085}] [expr {$yc + 0.1}]
    rect li [expr {$xc + $half + 0.085}] [expr {$yc - 0.1}] [expr {$xc + $ring}] [expr {$yc + 0.1}]
    set yg [expr {$yc + ($yc < 0 ? -5.275 : 5.275)}]
    rect m1 [expr {$xc - $ring - 0.16}] [expr {$yg - 0.115}] [expr {$xc + $half - 0.165}] [expr {$yg + 0.115}]
    mcon [expr {$xc - $ring}] $yg
}

# Contacts of a stacked pair's source and drain columns: even columns join the outer
# rails, odd ones the middle node.
proc column_contacts {x0 fingers} {
    for {set i 0} {$i <= $fingers} {incr i} {
        set x [expr {$x0 + 0.79 * $i}]
        if {$i % 2 == 0} {
            via1 $x -8.285 1.8
            via1 $x 3.285 1.8
        } else {
            via1 $x -3.285 1.8
            via1 $x 8.285 1.8
        }
    }
}

load dac_unit
place $unit_dev 0 -$ring_y
place $unit_dev 0 $ring_y
gate_bars -15.635 15.635
column_contacts -15.8 40
rect m2 -15.93 -9.285 15.93 -7.285
rect m2 -15.93 -4.285 15.93 4.285
rect m2 -15.93 7.285 15.93 9.285
rect li -16.37 -5.885 -15.885 -5.685

load dac_dummy
place $unit_dev 0 -$ring_y
place $unit_dev 0 $ring_y
tie_dummy 0 40 -$ring_y
tie_dummy 0 40 $ring_y

# Reference: 8 fingers of each device between 14-finger dummies, in the
# footprint of a unit. Its top device's drain is BIAS, its middle node XR.
set reference_dev [device nfet_01v8 10 0.5 8]
set reference_dummy [device nfet_01v8 10 0.5 14]
set dummy_x 9.83
load dac_reference
foreach y [list -$ring_y $ring_y] {
    place $reference_dev 0 $y
    place $reference_dummy -$dummy_x $y
    place $reference_dummy $dummy_x $y
    tie_dummy -$dummy_x 14 $y
    tie_dummy $dummy_x 14 $y
}
gate_bars -2.995 2.995
column_contacts -3.16 8
rect m2 -3.455 -9.285 11 -7.285
rect m2 -3.455 -4.285 3.455 4.285
rect m2 -3.455 7.285 3.455 9.285
rect li -3.73 -5.885 -3.245 -5.685

load stim_core

# DAC ARRAY
# Common centroid, rows from the bottom; 3 2 1 0 are the bit weights 8 4 2 1,
# R the reference. Every weight is point-symmetric about the centre, and the
# LSB unit and the reference are a symmetric pair.
set centroid {
    {3 2 1 3}
    {2 0 3 3}
    {3 3 R 2}
    {3 1 2 3}
}
set pitch_x 33.5
set gap_y 6.0
set pitch_y [expr {2 * $cell_y + $gap_y}]
set array_bottom 0.0
proc column_x {c} { global pitch_x; return [expr {($c - 2.5) * $pitch_x}] }
proc row_y {r} { global array_bottom cell_y pitch_y; return [expr {$array_bottom + $cell_y + $r * $pitch_y}] }
set line_nets {C3 C2 C1 C0 CAS BIAS}
proc line_y {r net} {
    global line_nets cell_y
    return [expr {[row_y $r] + $cell_y + 0.9 + 0.8 * [lsearch $line_nets $net]}]
}
set array_left [expr {[column_x 0] - $cell_x}]
set array_right [expr {[column_x 5] + $cell_x}]
set array_top [expr {[row_y 5] + $cell_y}]

for {set r 0} {$r < 6} {incr r} {
    for {set c 0} {$c < 6} {incr c} {
        set x [column_x $c]
        set y [row_y $r]
        if {$r == 0 || $r == 5 || $c == 0 || $c == 5} {
            place dac_dummy $x $y
            continue
        }
        set kind [lindex $centroid [expr {$r - 1}] [expr {$c - 1}]]
        if {$kind eq "R"} {
            place dac_reference $x $y
            set top_net CAS
        } else {
            place dac_unit $x $y
            set top_net C$kind
        }

        # cascode gate up to its line, bias gate down to BIAS
        set yl [line_y $r $top_net]
        rect m1 [expr {$x - 1.13}] [expr {$y + $gate_y - 0.115}] [expr {$x - 0.87}] [expr {$yl + 0.16}]
        via1 [expr {$x - 1.0}] $yl
        set yl [line_y [expr {$r - 1}] BIAS]
        rect m1 [expr {$x + 0.87}] [expr {$yl - 0.16}] [expr {$x + 1.13}] [expr {$y - $gate_y + 0.115}]
        via1 [expr {$x + 1.0}] $yl

        # ground bar to the ground trunk; drain bar to DX, or the reference's to BIAS
        rect via2 [expr {$x + 7.3}] [expr {$y - 9.2}] [expr {$x + 10.7}] [expr {$y - 7.37}]
        if {$kind eq "R"} {
            set yl [line_y $r BIAS]
            rect via2 [expr {$x + 1.6}] [expr {$y + 7.37}] [expr {$x + 3.0}] [expr {$y + 9.2}]
            rect m3 [expr {$x + 1.5}] [expr {$y + 7.3}] [expr {$x + 3.1}] [expr {$yl + 0.3}]
            via2 [expr {$x + 2.3}] $yl
        } else {
            rect via2 [expr {$x - 10.7}] [expr {$y + 7.37}] [expr {$x - 7.3}] [expr {$y + 9.2}]
        }
    }
}

# ground and DX trunks over the four inner columns
for {set c 1} {$c < 5} {incr c} {
    set x [column_x $c]
    rect m3 [expr {$x + 7}] [expr {$array_bottom}] [expr {$x + 11}] [expr {$array_top}]
    rect m3 [expr {$x - 11}] [expr {$array_bottom}] [expr {$x - 7}] [expr {$array_top}]
}

# UPPER ROW: switches, wells and the cascode, mirrored about x = 0
set top_base [expr {$array_top + 24.0}]
set gap_mv 3.0
proc mirrored {type w l nf nets0 nets1 x} {
    global top_base
    set s [shape $type [expr {double($w) / $nf}] $l $nf]
    set y [expr {$top_base + [dict get $s oy]}]
    transistor upper $type $w $l $nf $nets0 -$x $y 0
    transistor upper $type $w $l $nf $nets1 $x $y 1
    return $s
}
set cascode [mirrored nfet_g5v0d10v5 250 0.5 25 {DT LVDD DX GND} {DT LVDD DX GND} 11.63]
set wellon_x [expr {11.63 + [dict get $cascode ox] + 14.0}]
set wellon [mirrored nfet_g5v0d10v5 10 0.5 1 {DX GATED0 BODY0 BODY0} {DX GATED1 BODY1 BODY1} $wellon_x]
set swd_x [expr {$wellon_x + [dict get $wellon ox] + $gap_mv + 5.495}]
set swd [mirrored nfet_g5v0d10v5 120 0.5 12 {E0 GATED0 DT BODY0} {E1 GATED1 DT BODY1} $swd_x]
set swd_outer [expr {$swd_x + [dict get $swd ox]}]
set welloff_x [expr {11.63 + [dict get $cascode ox] + 4.0}]
mirrored nfet_g5v0d10v5 4 0.5 1 {BODY0 GATEOFFD0 GND GND} {BODY1 GATEOFFD1 GND GND} $welloff_x
set swg_x [expr {$swd_outer + 14.0 + 5.495}]
mirrored nfet_g5v0d10v5 120 0.5 12 {E0 GATEG0 GND GND} {E1 GATEG1 GND GND} $swg_x

# deep n-wells under the isolated wells of SWD and its well switch, ring at LVDD
set dnw_x1 [expr {$wellon_x - [dict get $wellon ox] - 2.2}]
set dnw_x2 [expr {$swd_outer + 2.2}]
set dnw_y1 [expr {$top_base - 2.2}]
set dnw_y2 [expr {$top_base + 2 * [dict get $swd oy] + 2.2}]
foreach sign {-1 1} {
    set xa [expr {$sign * $dnw_x1}]
    set xb [expr {$sign * $dnw_x2}]
    box values [grid [expr {min($xa,$xb)}]] [grid $dnw_y1] [grid [expr {max($xa,$xb)}]] [grid $dnw_y2]
    sky130::deep_nwell_draw
    set xt [expr {$sign * ($dnw_x1 + 1.0)}]
    mcon $xt [expr {$dnw_y1 - 0.03}]
    via1 $xt [expr {$dnw_y1 - 0.03}]
    stub upper LVDD $xt [expr {$dnw_y1 + 0.1}]
}

# LOWER ROWS: DAC bias, bit switches, gate sense and the four gate drivers
proc driver {prefix in gate mid} {
    return [list \
        [list nfet_01v8 0.84 0.15 1 [list ${prefix}_inb $in GND GND]] \
        [list pfet_01v8 1.68 0.15 1 [list ${prefix}_inb $in LVDD LVDD]] \
        [list nfet_g5v0d10v5 4 0.5 1 [list ${prefix}_shiftb $in GND GND]] \
        [list nfet_g5v0d10v5 4 0.5 1 [list ${prefix}_shift ${prefix}_inb GND GND]] \
        [list pfet_g5v0d10v5 1 1 1 [list ${prefix}_shiftb ${prefix}_shift VHL VHL]] \
        [list pfet_g5v0d10v5 1 1 1 [list ${prefix}_shift ${prefix}_shiftb VHL VHL]] \
        [list nfet_g5v0d10v5 2 0.5 1 [list $mid ${prefix}_shift GND GND]] \
        [list pfet_g5v0d10v5 4 0.5 1 [list $mid ${prefix}_shift VHL VHL]] \
        [list nfet_g5v0d10v5 8 0.5 1 [list $gate $mid GND GND]] \
        [list pfet_g5v0d10v5 16 0.5 2 [list $gate $mid VHL VHL]]]
}
proc bit {k} {
    return [list \
        [list pfet_01v8 1 0.15 1 [list B${k}B B$k LVDD LVDD]] \
        [list nfet_01v8 0.5 0.15 1 [list B${k}B B$k GND GND]] \
        [list nfet_01v8 4 0.5 1 [list C$k B$k CAS GND]] \
        [list pfet_01v8 4 0.5 1 [list C$k B${k}B CAS LVDD]] \
        [list nfet_01v8 1 0.15 1 [list C$k B${k}B GND GND]]]
}
proc sense {k} {
    return [list \
        [list nfet_g5v0d10v5 0.42 2 1 [list sense${k}_gateb GATEG$k GND GND]] \
        [list pfet_g5v0d10v5 2 0.5 1 [list sense${k}_gateb GATEG$k LVDD LVDD]] \
        [list nfet_01v8 0.42 0.15 1 [list GON$k sense${k}_gateb GND GND]] \
        [list pfet_01v8 0.84 0.15 1 [list GON$k sense${k}_gateb LVDD LVDD]]]
}
set bias_row {
    {pfet_01v8 1 0.15 1 {ENB EN LVDD LVDD}}
    {nfet_01v8 0.5 0.15 1 {ENB EN GND GND}}
    {nfet_01v8 2 0.5 1 {IREF EN BIAS GND}}
    {nfet_01v8 1 0.15 1 {BIAS ENB GND GND}}
    {nfet_g5v0d10v5 4 0.5 1 {DX ENB GND GND}}
    {nfet_01v8 10 0.5 1 {PG BIAS GND GND}}
    {pfet_01v8 8 1 1 {PG PG LVDD LVDD}}
    {pfet_01v8 8 1 1 {GATE PG LVDD LVDD}}
    {pfet_01v8 1 0.15 1 {PG EN LVDD LVDD}}
    {nfet_01v8 40 1 4 {GATE GATE REPLICA GND}}
    {nfet_01v8 2.5 2.5 1 {REPLICA REPLICA MS GND}}
    {nfet_01v8 20 0.15 2 {MS BIAS GND GND}}
    {pfet_01v8 1 0.15 1 {GATE EN LVDD LVDD}}
    {nfet_01v8 5 10 1 {GND GATE GND GND}}
    {nfet_01v8 40 1 4 {LVDD GATE CAS GND}}
    {nfet_01v8 2.5 2.5 1 {CAS CAS MD GND}}
    {nfet_01v8 2 0.15 1 {MD EN GND GND}}
    {nfet_01v8 26.67 0.5 3 {XI BIAS GND GND}}
    {nfet_01v8 26.67 0.5 3 {IBC CAS XI GND}}
}
set lower_rows [list \
    [list bias $bias_row] \
    [list bits [concat [bit 0] [bit 1] [bit 2] [bit 3] [sense 0] [sense 1]]] \
    [list drive_g [concat [driver shiftg0 G0 GATEG0 GATEOFFG0] [driver shiftg1 G1 GATEG1 GATEOFFG1]]] \
    [list drive_d [concat [driver shiftd0 D0 GATED0 GATEOFFD0] [driver shiftd1 D1 GATED1 GATEOFFD1]]]]

proc row_width {devices gap} {
    set width [expr {-$gap}]
    set height 0
    foreach d $devices {
        lassign $d type w l nf
        set s [shape $type [expr {double($w) / $nf}] $l $nf]
        set width [expr {$width + 2 * [dict get $s ox] + $gap}]
        set height [expr {max($height, 2 * [dict get $s oy])}]
    }
    return [list $width $height]
}

# channel nets in the order of their first stub
proc channel_nets {channel} {
    global stubs
    set nets {}
    foreach s $stubs($channel) {
        if {[lsearch $nets [lindex $s 0]] < 0} { lappend nets [lindex $s 0] }
    }
    return $nets
}

set channels {upper}
set upper_bottom [tracks upper $top_base [channel_nets upper]]
set y [expr {$array_bottom - 4.0}]
foreach entry $lower_rows {
    lassign $entry name devices
    lassign [row_width $devices $gap_mv] width height
    set base [expr {$y - $height}]
    row $name [expr {-$width / 2.0}] $base $gap_mv $devices
    set y [expr {[tracks $name $base [channel_nets $name]] - 3.0}]
    lappend channels $name
}
set lower_bottom $y

# SPINES
set spine_nets [concat $line_nets DX GND]
foreach net [lsort [array names channel_of]] {
    if {[llength $channel_of($net)] > 1 && [lsearch $spine_nets $net] < 0} { lappend spine_nets $net }
}
set k 0
foreach net $spine_nets {
    set spine_x($net) [expr {$array_left - 2.0 - 1.2 * $k}]
    incr k
}

# array trunks reach along their tracks
for {set c 1} {$c < 5} {incr c} {
    lappend reach(upper,DX) [expr {[column_x $c] - 9.0}]
    lappend reach(bias,GND) [expr {[column_x $c] + 9.0}]
}
foreach channel $channels { route $channel }

# gate lines of the array, out to their spines
for {set r 0} {$r < 5} {incr r} {
    foreach net $line_nets {
        set y [line_y $r $net]
        rect m2 [expr {$spine_x($net) - 0.3}] [expr {$y - 0.2}] $array_right [expr {$y + 0.2}]
        via2 $spine_x($net) $y
        via3 $spine_x($net) $y
    }
}

foreach net $spine_nets {
    set ys {}
    foreach channel $channel_of($net) { lappend ys $track_y($channel,$net) }
    if {[lsearch $line_nets $net] >= 0} { lappend ys [line_y 0 $net] [line_y 4 $net] }
    set x $spine_x($net)
    rect m4 [expr {$x - 0.3}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] [expr {$x + 0.3}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
}

# array trunks: DX up into the upper channel, ground down into the bias channel
for {set c 1} {$c < 5} {incr c} {
    set x [expr {[column_x $c] - 9.0}]
    set yt $track_y(upper,DX)
    via3 $x [expr {$array_top - 0.5}]
    via3 $x $yt
    rect m4 [expr {$x - 1.0}] [expr {$array_top - 1.0}] [expr {$x + 1.0}] [expr {$yt + 0.3}]
    set x [expr {[column_x $c] + 9.0}]
    set yt $track_y(bias,GND)
    via3 $x [expr {$array_bottom + 0.5}]
    via3 $x $yt
    rect m4 [expr {$x - 1.0}] [expr {$yt - 0.3}] [expr {$x + 1.0}] [expr {$array_bottom + 1.0}]
}

# PORTS
set k 0
foreach net {E0 E1 DT DX IREF B0 B1 B2 B3 EN IBC G0 G1 D0 D1 GON0 GON1 BODY0 BODY1 VHL LVDD GND} {
    if {[info exists spine_x($net)]} {
        set ys {}
        foreach channel $channel_of($net) { lappend ys $track_y($channel,$net) }
        label_port $net m4 $spine_x($net) [tcl::mathfunc::min {*}$ys]
    } else {
        set channel [lindex $channel_of($net) 0]
        set xs {}
        foreach s $stubs($channel) { if {[lindex $s 0] eq $net} { lappend xs [lindex $s 1] } }
        label_port $net m3 [tcl::mathfunc::min {*}$xs] $track_y($channel,$net)
    }
    port $net index $k
    incr k
}

# GDS
select top cell
file mkdir [file dirname $out]
gds write $out
puts "stim_core: [box size] written to $out"
quit -noprompt
