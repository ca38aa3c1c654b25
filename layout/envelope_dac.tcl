# envelope_dac layout

# All coordinates are in um on the 5 nm grid. Every device comes from the kit's
# generator with its gate contact on top only, so that source and drain stripes
# can run down in Metal1 to the horizontal Metal2 tracks of the channel below.

set unit_pitch 1.6
set band_pitch 13.6
set track_base 0.5
set track_pitch 0.56
set device_base 5.6
set gate_base 5.7

proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc via {type x y} {
    rect $type [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

proc pin {name layer x y} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
    port make
}

# Name an inner net for the testbenches' probes, as the schematic's flattened name
proc probe {name layer x y} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
}

# Draw a well or substrate tap, its contacts inset from the diffusion edge
proc tap {type x1 y1 x2 y2} {
    set diffusion [expr {$type eq "nsc" ? "nsd" : "psd"}]
    rect $diffusion $x1 $y1 $x2 $y2
    rect $type [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# Place one device with its diffusion centred on (x, y)
proc device {name model w l nf x y} {
    set pitch [expr {$l + 0.38}]
    if {[string match *pmos $model]} {
        set side 0.46
        set below 0.31
    } else {
        set side 0.15
        set below 0.18
    }
    set half [expr {$nf * $pitch / 2.0 + $side}]
    set left [grid [expr {$x - $half}]]
    set bottom [grid [expr {$y - $w / 2.0 - $below}]]
    box ${left}um ${bottom}um ${left}um ${bottom}um
    magic::gencell sg13g2::$model $name w $w l $l nf $nf topc 1 botc 0 \
        viasrc 0 viadrn 0 viagate 0 conn_gates 1 doports 0
    return [list $x $y $w $pitch $nf $half]
}

# Track bookkeeping: each net keeps the x of every via on its track
array set reach {}

proc touch {key x} {
    global reach
    lappend reach($key) $x
}

proc track_y {band t} {
    global track_base track_pitch
    return [expr {$band + $track_base + $t * $track_pitch}]
}

proc gate_y {band j} {
    global gate_base track_pitch
    return [expr {$band + $gate_base + $j * $track_pitch}]
}

# Drop a source or drain stripe to its channel track
proc stripe {geometry i band t key} {
    lassign $geometry x y w pitch nf
    set sx [expr {$x + ($i - $nf / 2.0) * $pitch}]
    set ty [track_y $band $t]
    rect metal1 [expr {$sx - 0.13}] $ty [expr {$sx + 0.13}] $y
    via via1 $sx $ty
    touch $key $sx
}

# Lift the gate to its Metal3 track through a Metal2 stub
proc gate {geometry band j key} {
    lassign $geometry x y w
    set top [expr {$y + $w / 2.0}]
    set vy [expr {$top + 0.5}]
    rect metal1 [expr {$x - 0.145}] [expr {$top + 0.14}] [expr {$x + 0.145}] $vy
    via via1 $x $vy
    set gy [gate_y $band $j]

    # Keep a short stub above the Metal2 minimum area
    set low [expr {min($vy, $gy) - 0.145}]
    set high [expr {max($vy, $gy) + 0.145}]
    if {$high - $low < 0.6} {
        set high [expr {$low + 0.6}]
    }
    rect metal2 [expr {$x - 0.145}] $low [expr {$x + 0.145}] $high
    via via2 $x $gy
    touch $key $x
}

# Draw a Metal2 channel track over the span of its vias
proc channel_track {key band t {from {}} {to {}}} {
    global reach
    set xs $reach($key)
    if {$from ne {}} {lappend xs $from}
    if {$to ne {}} {lappend xs $to}
    set ty [track_y $band $t]
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    rect metal2 [expr {$low - 0.15}] [expr {$ty - 0.15}] [expr {$high + 0.15}] [expr {$ty + 0.15}]
}

proc gate_track {key band j {to {}}} {
    global reach
    set xs $reach($key)
    if {$to ne {}} {lappend xs $to}
    set gy [gate_y $band $j]
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    rect metal3 [expr {$low - 0.145}] [expr {$gy - 0.145}] [expr {$high + 0.145}] [expr {$gy + 0.145}]
    return [list $low $high $gy]
}

# Bit of each unit column: the centre unit is bit 0, and every other bit is
# spread in mirrored pairs, so each bit has its centroid at the row centre
proc column_bit {c} {
    set q [expr {abs($c - 32)}]
    if {$q == 0} {return 0}
    set zeros 0
    while {$q % 2 == 0} {
        set q [expr {$q / 2}]
        incr zeros
    }
    return [expr {5 - $zeros}]
}

# Skip the interactive checks, which ran after every paint and took a third of the time
crashbackups stop
drc off
load envelope_dac
set origin_x 0.0
set bands 13
set column_x {}
for {set c 0} {$c < 65} {incr c} {
    lappend column_x [expr {$origin_x + $c * $unit_pitch}]
}
set array_left [expr {$origin_x - 0.8}]
set array_right [expr {$origin_x + 64 * $unit_pitch + 0.8}]
set tie_left [expr {$array_left - 1.3}]
set tie_right [expr {$array_left - 0.8}]
set vbp_x [expr {$tie_left - 1.5}]
set steering_x [expr {$array_right + 3.5}]

# Order segments so that neighbours in time sit apart and pairs k, 10-k mirror
set row_segment {1 3 0 4 2 5 8 6 10 7 9}

set bit_widths {0.3 0.3 0.5 1 2 4}

# Unit rows, with dummy rows at top and bottom
for {set b 0} {$b < $bands} {incr b} {
    set band [expr {$b * $band_pitch}]
    set unit_y [expr {$band + $device_base + 0.25}]
    set active [expr {$b > 0 && $b < $bands - 1}]
    if {$active} {
        set k [lindex $row_segment [expr {$b - 1}]]
    } else {
        set k dummy$b
    }
    for {set c 0} {$c < 65} {incr c} {
        set x [lindex $column_x $c]
        set geometry [device unit_${b}_$c sg13_lv_pmos 0.5 0.3 1 $x $unit_y]
        stripe $geometry 1 $band 0 vdd_$b
        if {$active && $c > 0 && $c < 64} {
            set bit [column_bit $c]
            stripe $geometry 0 $band [expr {1 + $bit}] bit_${k}_$bit
            set gy [expr {$unit_y + 0.25 + 0.5}]
            rect metal1 [expr {$x - 0.145}] [expr {$unit_y + 0.39}] [expr {$x + 0.145}] $gy
            via via1 $x $gy
        } else {
            # Tie a dummy's gate to its source so the whole device sits at vdd
            stripe $geometry 0 $band 0 vdd_$b
            set top [expr {$unit_y + 0.25}]
            rect metal1 [expr {$x - 0.13}] [expr {$top + 0.14}] [expr {$x + 0.47}] [expr {$top + 0.30}]
            rect metal1 [expr {$x + 0.21}] $unit_y [expr {$x + 0.47}] [expr {$top + 0.30}]
        }
    }

    # Tie the well along the row, because every unit must sit within 20 um of a tap
    tap nsc $tie_left [expr {$unit_y + 1.25}] [expr {$array_right - 0.4}] [expr {$unit_y + 1.75}]

    # Join vdd to the well tie strip
    via via1 [expr {($tie_left + $tie_right) / 2.0}] [track_y $band 0]
    channel_track vdd_$b $band 0 [expr {($tie_left + $tie_right) / 2.0}]

    # Run vbp along the gates to the spine at the left
    if {$active} {
        set gy [expr {$unit_y + 0.75}]
        rect metal2 [expr {$vbp_x - 0.145}] [expr {$gy - 0.2}] [expr {[lindex $column_x 63] + 0.2}] [expr {$gy + 0.2}]
        via via2 $vbp_x $gy
    }
}

# Array well and its vdd tie
set well_bottom [expr {$device_base - 0.5}]
set well_top [expr {($bands - 1) * $band_pitch + $device_base + 2.7}]
rect nwell [expr {$tie_left - 0.5}] $well_bottom [expr {$array_right + 0.3}] $well_top
tap nsc $tie_left [expr {$well_bottom + 0.3}] $tie_right [expr {$well_top - 0.5}]

# vbp spine
rect metal3 [expr {$vbp_x - 0.2}] [expr {$band_pitch + $device_base}] [expr {$vbp_x + 0.2}] [expr {($bands - 2) * $band_pitch + $device_base + 1.5}]
pin vbp metal3 $vbp_x [expr {$band_pitch + $device_base + 0.5}]
pin vdd metal1 [expr {($tie_left + $tie_right) / 2.0}] [expr {$well_bottom + 0.6}]

# Steering pairs of each segment at the row end, in their own well on the segment node
set right_edge 0
# Tie a well or the substrate to a channel track of its band
proc tie {type x band track key} {
    global device_base
    tap $type $x [expr {$band + $device_base}] [expr {$x + 0.5}] [expr {$band + $device_base + 1.0}]
    set ty [track_y $band $track]
    rect metal1 [expr {$x + 0.12}] $ty [expr {$x + 0.38}] [expr {$band + $device_base + 0.5}]
    via via1 [expr {$x + 0.25}] $ty
    touch $key [expr {$x + 0.25}]
}

set spines {}
for {set b 1} {$b < $bands - 1} {incr b} {
    set band [expr {$b * $band_pitch}]
    set k [lindex $row_segment [expr {$b - 1}]]
    set x $steering_x

    # Tie the well to the segment node
    tie nsc $x $band 7 segment_$k
    set x [expr {$x + 1.5}]

    set j 0
    for {set bit 0} {$bit < 6} {incr bit} {
        set w [lindex $bit_widths $bit]
        foreach side {drop use} {
            set half [expr {0.51 / 2.0 + 0.46}]
            set geometry [device ${side}_${k}_$bit sg13_lv_pmos $w 0.13 1 [expr {$x + $half}] [expr {$band + $device_base + $w / 2.0}]]
            if {$side eq "drop"} {
                stripe $geometry 0 $band 0 vss_$k
                stripe $geometry 1 $band [expr {1 + $bit}] bit_${k}_$bit
            } else {
                stripe $geometry 0 $band [expr {1 + $bit}] bit_${k}_$bit
                stripe $geometry 1 $band 7 segment_$k
            }
            gate $geometry $band $j ${side}${k}_$bit
            set gate_net(${side}${k}_$bit) $j
            incr j
            set x [expr {$x + 2 * $half + 0.3}]
        }
    }
    foreach {side drain} {sel_out out sel_dump vss} {
        set half [expr {4 * 0.51 / 2.0 + 0.46}]
        set geometry [device ${side}_$k sg13_lv_pmos 6 0.13 4 [expr {$x + $half}] [expr {$band + $device_base + 3.0}]]
        for {set i 0} {$i <= 4} {incr i} {
            if {$i % 2 == 0} {
                stripe $geometry $i $band 7 segment_$k
            } elseif {$drain eq "out"} {
                stripe $geometry $i $band 8 out_$k
            } else {
                stripe $geometry $i $band 0 vss_$k
            }
        }
        gate $geometry $band $j ${side}$k
        set gate_net(${side}$k) $j
        incr j
        set x [expr {$x + 2 * $half + 0.3}]
    }

    # Tie the far end of the well too
    set x [expr {$x + 0.7}]
    tie nsc $x $band 7 segment_$k
    set x [expr {$x + 0.8}]
    rect nwell [expr {$steering_x - 0.5}] [expr {$band + $device_base - 0.5}] [expr {$x + 0.2}] [expr {$band + $device_base + 6.9}]

    # Bit, segment, vss and out tracks
    for {set bit 0} {$bit < 6} {incr bit} {
        channel_track bit_${k}_$bit $band [expr {1 + $bit}]
    }
    channel_track segment_$k $band 7

    # Name the unit drains and the segment node, which the headroom testbench reads
    for {set bit 0} {$bit < 6} {incr bit} {
        set low [tcl::mathfunc::min {*}$reach(bit_${k}_$bit)]
        probe xsegment${k}_unit$bit metal2 $low [track_y $band [expr {1 + $bit}]]
    }
    probe xsegment${k}_segment metal2 [tcl::mathfunc::min {*}$reach(segment_$k)] [track_y $band 7]
    set spine_x [expr {$x + 1.0}]
    set vss_x $spine_x
    set out_x [expr {$spine_x + 1.5}]
    channel_track vss_$k $band 0 [expr {$vss_x - 0.6}]
    channel_track out_$k $band 8 [expr {$out_x - 0.6}]
    foreach {net sx t} [list vss $vss_x 0 out $out_x 8] {
        set ty [track_y $band $t]
        via via2 [expr {$sx - 0.6}] $ty
        rect metal3 [expr {$sx - 0.745}] [expr {$ty - 0.145}] [expr {$sx + 0.145}] [expr {$ty + 0.145}]
        via via3 $sx $ty
    }
    set edge [expr {$out_x + 1.5}]
    set right_edge [expr {max($right_edge, $edge)}]
    set steering_band($b) $k
}

# Gate tracks out to the right edge, where each carries its port label
for {set b 1} {$b < $bands - 1} {incr b} {
    set band [expr {$b * $band_pitch}]
    set k $steering_band($b)
    for {set bit 0} {$bit < 6} {incr bit} {
        foreach side {drop use} {
            set net ${side}${k}_$bit
            lassign [gate_track $net $band $gate_net($net) $right_edge] low high gy
            pin $net metal3 [expr {$right_edge - 0.1}] $gy
        }
    }
    foreach side {sel_out sel_dump} {
        set net ${side}$k
        lassign [gate_track $net $band $gate_net($net) $right_edge] low high gy
        pin $net metal3 [expr {$right_edge - 0.1}] $gy
    }
}

# Polarity switch in the band below the array
set band [expr {-$band_pitch}]
set x [expr {$tie_right + 1.0}]
set tracks {vss 0 vdd 1 select_p 2 select_n 3 mid 4 filtered 5 bb_p 6 bb_n 7}
array set track_of $tracks

# Tie the substrate to vss
tie psc $x $band 0 polarity_vss
set x [expr {$x + 1.5}]

# Each entry: name, model, w, fingers, gate net and gate track, stripe nets
set polarity_devices {
    nand_a sg13_lv_nmos 6 1 analog_awake 1 {mid vss}
    nand_p sg13_lv_nmos 6 1 polarity 0 {select_p mid}
    inv_n sg13_lv_nmos 3 1 select_p 2 {select_n vss}
    switch_p sg13_lv_nmos 5 8 select_p 2 {filtered bb_p}
    switch_n sg13_lv_nmos 5 8 select_n 3 {filtered bb_n}
}
set pmos_devices {
    nand_pp sg13_lv_pmos 4 1 polarity 0 {select_p vdd}
    nand_pa sg13_lv_pmos 4 1 analog_awake 1 {select_p vdd}
    inv_p sg13_lv_pmos 6 1 select_p 2 {select_n vdd}
}

proc place_group {devices x band} {
    global device_base
    foreach {name model w nf gate_key j nets} $devices {
        set side [expr {[string match *pmos $model] ? 0.46 : 0.15}]
        set half [expr {$nf * 0.51 / 2.0 + $side}]
        set geometry [device $name $model $w 0.13 $nf [expr {$x + $half}] [expr {$band + $device_base + $w / 2.0}]]
        for {set i 0} {$i <= $nf} {incr i} {
            set net [lindex $nets [expr {$i % 2}]]
            global track_of
            stripe $geometry $i $band $track_of($net) polarity_$net
        }
        gate $geometry $band $j gate_$gate_key
        set x [expr {$x + 2 * $half + 0.4}]
    }
    return $x
}

set x [place_group $polarity_devices $x $band]
set well_left [expr {$x + 1.5}]
set x [expr {$well_left + 0.5}]
tie nsc $x $band 1 polarity_vdd
set x [expr {$x + 1.5}]
set x [place_group $pmos_devices $x $band]

# Cover the tallest PMOS with the well
set pmos_top 0
foreach {name model w nf gate_key j nets} $pmos_devices {
    set pmos_top [expr {max($pmos_top, $w)}]
}
rect nwell [expr {$well_left}] [expr {$band + $device_base - 0.5}] [expr {$x + 0.3}] [expr {$band + $device_base + $pmos_top + 0.9}]

# Join the select nets' gate tracks to their channel tracks
set join_x [expr {$x + 1.0}]
foreach net {select_p select_n} {
    set t $track_of($net)
    set j [expr {$net eq "select_p" ? 2 : 3}]
    touch polarity_$net $join_x
    touch gate_$net $join_x
    rect metal3 [expr {$join_x - 0.145}] [track_y $band $t] [expr {$join_x + 0.145}] [gate_y $band $j]
    via via2 $join_x [track_y $band $t]
    set join_x [expr {$join_x + 1.0}]
}

# Polarity tracks, with vdd brought down from the array's well tie
set tie_x [expr {($tie_left + $tie_right) / 2.0}]
rect metal1 [expr {$tie_x - 0.13}] [track_y $band 1] [expr {$tie_x + 0.13}] [expr {$well_bottom + 0.5}]
via via1 $tie_x [track_y $band 1]
touch polarity_vdd $tie_x
set vss_x [expr {$right_edge - 3.0}]
touch polarity_vss [expr {$vss_x - 0.6}]
foreach {net t} $tracks {
    channel_track polarity_$net $band $t
}
set ty [track_y $band 0]
via via2 [expr {$vss_x - 0.6}] $ty
rect metal3 [expr {$vss_x - 0.745}] [expr {$ty - 0.145}] [expr {$vss_x + 0.145}] [expr {$ty + 0.145}]
via via3 $vss_x $ty
foreach {key j} {polarity 0 analog_awake 1 select_p 2 select_n 3} {
    lassign [gate_track gate_$key $band $j] low high gy
    if {$key in {polarity analog_awake}} {
        pin $key metal3 [expr {$low + 0.1}] $gy
    }
}
foreach net {filtered bb_p bb_n} {
    global reach
    set low [tcl::mathfunc::min {*}$reach(polarity_$net)]
    pin $net metal2 $low [track_y $band $track_of($net)]
}
pin vss metal2 [expr {$vss_x - 0.6}] [track_y $band 0]

# vss and out spines in Metal4
set top_band [expr {($bands - 2) * $band_pitch}]
rect metal4 [expr {$vss_x - 0.2}] [expr {[track_y $band 0] - 0.2}] [expr {$vss_x + 0.2}] [expr {[track_y $top_band 0] + 0.2}]
set out_x [expr {$vss_x + 1.5}]
rect metal4 [expr {$out_x - 0.2}] [expr {[track_y $band_pitch 8] - 0.2}] [expr {$out_x + 0.2}] [expr {[track_y $top_band 8] + 0.2}]
pin out metal4 $out_x [track_y $band_pitch 8]

# Write the layout
select top cell
gds write envelope_dac.gds
puts "envelope_dac: [box values]"
quit -noprompt
