# Delay line layout for Magic, run headless with the kit's magicrc from the project root
#
# dcell is two mirrored halves about a shared VSS rail: half a (INP to OUTN) above and half b
# (INN to OUTP) below. A half has its NMOS row next to the VSS rail and its PMOS row under its own
# VDD rail, with the output track between the two rows. The input of a half comes in on the left
# at the height of its output track, so the next cell is the mirror image (flipped about the VSS
# rail) and the tap nets run straight across the boundary. The MIM units sit over the devices on
# one metal5 VSS plate. dline is then built from twelve such cells, every other one flipped.
# Coordinates are in um. In a half, u is the distance from the VSS rail (y = u in half a, y = -u
# in half b).

set outdir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $outdir

# device sizes: width of one finger, length, fingers (the schematic's w is the total)
set size [dict create \
    starve_n {2.0 0.5 4} starve_p {3.0 0.5 6} \
    switch_n {1.5 0.13 4} switch_p {3.0 0.13 4} \
    keep_n {0.3 0.5 1} keep_p {0.6 0.5 1} \
    band_n {1.0 0.13 2} band_p {1.0 0.13 2} \
    inv_n {0.3 0.13 1} inv_p {0.6 0.13 1} \
    unit {5 5}]

# rows (u): NMOS bottoms and PMOS bottoms are aligned, so all gate bars face the output track
set vss_half 0.5
set sbar {0.75 1.01}
set nbottom 1.3
set pbottom 4.5
set pbar {7.75 8.01}
set vdd_rail {8.4 9.4}
set nwell_bottom 4.0
set half_height 9.7
set plate_top 7.1
set cap_u 4.0
set cap_track 7.88

# metal3 tracks (u): the output alone between the rows, bias lines outermost and away from it
set tracks [dict create bias_n 1.5 band1 2.15 band0 2.8 out 3.9 band0n 5.0 band1n 5.65 bias_p 6.3]

# columns (x)
set x_in 0.9
set x_switch 2.77
set x_starve_n 6.61
set x_starve_p 7.49
set x_bias_n 9.3
set x_bias_p 10.7
set x_keep_a 11.4
set x_keep_b 12.8
set x_keeper 13.99
set x_gates {15.86 18.06 20.26}
set x_inverter 22.405
set x_cross [dict create VDD 12.1 b0n 23.9 b1n 24.6 B0 25.3 B1 26.0 VBN 26.7 VBP 27.4]
set x_caps {12.0 18.3 24.6}
set x_plate_ties {2.5 9.9 17.0 19.2 21.4}
set width 28.0

source layout/draw.tcl

# one half: s = 1 for half a, -1 for half b
proc half {s nets} {
    global x_in x_switch x_starve_n x_starve_p x_bias_n x_bias_p x_keeper x_gates x_inverter
    global x_keep_a x_keep_b x_cross x_caps sbar pbar vdd_rail width cap_track cap_u size
    dict with nets {}
    set u_out [track out]
    set u_vdd [expr {([lindex $vdd_rail 0] + [lindex $vdd_rail 1]) / 2.0}]

    # switch pair, the two drain columns straight across to the output track
    set mn [mos $s MN$tag n $x_switch switch_n]
    set mp [mos $s MP$tag p $x_switch switch_p]
    # starving devices share columns: MSN's five line up with MSP's first five
    set msn [mos $s MSN$tag n $x_starve_n starve_n]
    set msp [mos $s MSP$tag p $x_starve_p starve_p]

    # source nodes on metal1 bars beyond the rows
    rect metal1 [expr {[column $mn 0] - 0.13}] [expr {$s * [lindex $sbar 0]}] \
        [expr {[column $msn 3] + 0.13}] [expr {$s * [lindex $sbar 1]}]
    foreach i {0 2 4} { strip_to $s $mn $i [lindex $sbar 0] }
    foreach i {1 3} { strip_to $s $msn $i [lindex $sbar 0] }
    rect metal1 [expr {[column $mp 0] - 0.13}] [expr {$s * [lindex $pbar 0]}] \
        [expr {[column $msp 5] + 0.13}] [expr {$s * [lindex $pbar 1]}]
    foreach i {0 2 4} { strip_to $s $mp $i [lindex $pbar 1] }
    foreach i {1 3 5} { strip_to $s $msp $i [lindex $pbar 1] }
    set u_sbar [expr {([lindex $sbar 0] + [lindex $sbar 1]) / 2.0}]
    set u_pbar [expr {([lindex $pbar 0] + [lindex $pbar 1]) / 2.0}]
    label_net sn$half metal1 [column $msn 1] [expr {$s * $u_sbar}]
    label_net sp$half metal1 [column $msp 1] [expr {$s * $u_pbar}]

    # starving sources reach the rails on metal2 across those bars
    foreach i {0 2 4} {
        set x [column $msn $i]
        strip_via $s $msn $i 1.65
        vwire metal2 $x 0 [expr {$s * 1.85}]
        via 1 $x 0
    }
    foreach i {0 2 4 6} {
        set x [column $msp $i]
        strip_via $s $msp $i 7.2
        vwire metal2 $x [expr {$s * 7.0}] [expr {$s * $u_vdd}]
        via 1 $x [expr {$s * $u_vdd}]
    }

    # output
    foreach i {1 3} {
        strip_via $s $mn $i 2.0
        strip_via $s $mp $i 6.0
        drop $s [column $mn $i] 1.8 6.2 out
    }
    hwire metal3 [expr {[column $mn 1] - 0.2}] $width [expr {$s * $u_out}]

    # input: from the left edge on the output track's height to both gate bars
    gate_to $s $mn $x_in
    gate_to $s $mp $x_in
    drop $s $x_in [dict get $mn gate] [dict get $mp gate] out
    hwire metal3 0 [expr {$x_in + 0.2}] [expr {$s * $u_out}]

    # bias gates to their tracks, pads clear of the devices
    gate_to $s $msn $x_bias_n
    drop $s $x_bias_n [track bias_n] [dict get $msn gate] bias_n 0.4
    gate_to $s $msp $x_bias_p
    drop $s $x_bias_p [dict get $msp gate] [track bias_p] bias_p 0.4

    # keepers: drains on this half's output, gates on the other half's output column
    set mkn [mos $s MKN$tag n $x_keeper keep_n]
    set mkp [mos $s MKP$tag p $x_keeper keep_p]
    strip_to $s $mkn 0 0
    strip_to $s $mkp 0 [lindex $vdd_rail 0]
    strip_to $s $mkn 1 1.0
    via 1 [column $mkn 1] [expr {$s * 1.0}]
    strip_via $s $mkp 1 4.8
    drop $s [column $mkn 1] 0.8 5.0 out
    set x_other [expr {$s > 0 ? $x_keep_a : $x_keep_b}]
    gate_to $s $mkn $x_other
    gate_to $s $mkp $x_other

    # band gates. Only the output column crosses on metal2; the unit side of each gate meets on
    # metal1 bars beyond the devices and climbs on metal4, so the unit node does not run beside
    # the output.
    set um [lindex [dict get $size unit] 1]
    foreach index {0 1 2} x $x_gates band {band0 band1 band1} bandn {band0n band1n band1n} {
        set tn [mos $s MBN$tag$index n $x band_n]
        set tp [mos $s MBP$tag$index p $x band_p]
        strip_via $s $tn 1 1.8 1
        strip_via $s $tp 1 5.0 1
        drop $s [column $tn 1] 1.62 5.18 out 0.2

        set x0 [column $tn 0]
        set x2 [column $tn 2]
        rect metal1 [expr {$x0 - 0.13}] [expr {$s * [lindex $sbar 0]}] [expr {$x2 + 0.13}] [expr {$s * [lindex $sbar 1]}]
        strip_to $s $tn 0 [lindex $sbar 0]
        strip_to $s $tn 2 [lindex $sbar 0]
        rect metal1 [expr {$x0 - 0.13}] [expr {$s * [lindex $pbar 0]}] [expr {$x2 + 0.13}] [expr {$s * [lindex $pbar 1]}]
        strip_to $s $tp 0 [lindex $pbar 1]
        strip_to $s $tp 2 [lindex $pbar 1]
        set ub [expr {([lindex $sbar 0] + [lindex $sbar 1]) / 2.0}]
        foreach level {1 2 3} { via $level $x0 [expr {$s * $ub}] }
        foreach level {1 2 3} { via $level $x0 [expr {$s * $cap_track}] }
        vwire metal4 $x0 [expr {$s * $ub}] [expr {$s * $cap_track}]

        # gate pads just right of the pair
        set xg [expr {$x + 1.09}]
        gate_to $s $tn $xg
        gate_to $s $tp $xg
        drop $s $xg [track $band] [dict get $tn gate] $band
        drop $s $xg [dict get $tp gate] [track $bandn] $bandn

        # unit: metal4 along the cap track, then metal5 and TopVia1 beside the plate. Every unit
        # has the same run, landing and tab, so the six units match.
        set xcap [lindex $x_caps $index]
        set x4 [expr {$xcap - 0.55}]
        hwire metal4 [expr {min($x0, $x4) - 0.2}] [expr {max($x0, $x4) + 0.2}] [expr {$s * $cap_track}]
        rect metal5 [expr {$xcap - 0.8}] [expr {$s * ($cap_track - 0.31)}] [expr {$xcap + 0.31}] [expr {$s * ($cap_track + 0.31)}]
        via 4 $x4 [expr {$s * $cap_track}]
        square via5 $xcap [expr {$s * $cap_track}] 0.62
        rect metal6 [expr {$xcap - 0.82}] [expr {$s * ($cap_track - 0.82)}] [expr {$xcap + 0.82}] [expr {$s * ($cap_track + 0.82)}]
        rect metal6 [expr {$xcap - 0.82}] [expr {$s * $cap_u}] [expr {$xcap + 0.82}] [expr {$s * $cap_track}]
        lassign [dict get $size unit] cw cl
        place [generate cap_cmim w $cw l $cl] C$tag$index $xcap [expr {$s * $cap_u}]
        label_net $unit$index metal4 $x4 [expr {$s * $cap_track}]
    }

    # band select inverter of this half
    set in [mos $s MIN$tag n $x_inverter inv_n]
    set ip [mos $s MIP$tag p $x_inverter inv_p]
    strip_to $s $in 0 0
    strip_to $s $ip 0 [lindex $vdd_rail 0]
    strip_to $s $in 1 1.0
    via 1 [column $in 1] [expr {$s * 1.0}]
    strip_via $s $ip 1 4.8
    drop $s [column $in 1] 0.8 [expr {max(5.0, [track $inverter_out])}] $inverter_out
    label_net $inverter_net metal3 [column $in 1] [expr {$s * [track $inverter_out]}]
    set xg [expr {$x_inverter + 0.845}]
    gate_to $s $in $xg
    gate_to $s $ip $xg
    drop $s $xg [expr {min([dict get $in gate], [track $inverter_in])}] [dict get $ip gate] $inverter_in

    # tracks of this half
    foreach name {bias_n band0 band1 bias_p} {
        hwire metal3 0 $width [expr {$s * [track $name]}]
    }
    hwire metal3 [expr {[lindex $x_gates 0] + 0.89}] [expr {[dict get $x_cross b0n] + 0.2}] [expr {$s * [track band0n]}]
    hwire metal3 [expr {[lindex $x_gates 1] + 0.89}] [expr {[dict get $x_cross b1n] + 0.2}] [expr {$s * [track band1n]}]
}

# top cell: the halves are mirror images, so OUTP and OUTN see the same devices and wiring
cellname create dcell
set drawing dcell
load dcell

half 1 [dict create tag a half a unit cn inverter_in band0 inverter_out band0n inverter_net b0n]
half -1 [dict create tag b half b unit cp inverter_in band1 inverter_out band1n inverter_net b1n]

# keeper crossing: each half's keepers take the other half's output, with the VDD column
# between the two so that OUTP and OUTN do not run side by side
set u_keep [expr {$pbottom - 0.22}]
vwire metal2 $x_keep_a [expr {-[track out] - 0.2}] [expr {$u_keep + 0.2}]
via 2 $x_keep_a [expr {-[track out]}]
vwire metal2 $x_keep_b [expr {[track out] + 0.2}] [expr {-$u_keep - 0.2}]
via 2 $x_keep_b [track out]

# the halves' through lines joined at the cell's end
foreach {net name} {b0n band0n b1n band1n B0 band0 B1 band1 VBN bias_n VBP bias_p} {
    set x [dict get $x_cross $net]
    set u [track $name]
    vwire metal2 $x [expr {-$u - 0.2}] [expr {$u + 0.2}]
    via 2 $x $u
    via 2 $x [expr {-$u}]
}
set u_vdd [expr {([lindex $vdd_rail 0] + [lindex $vdd_rail 1]) / 2.0}]
set x [dict get $x_cross VDD]
vwire metal2 $x [expr {-$u_vdd - 0.2}] [expr {$u_vdd + 0.2}]
via 1 $x $u_vdd
via 1 $x [expr {-$u_vdd}]

# rails, taps and the NWell of both PMOS rows
rect metal1 0 -$vss_half $width $vss_half
rect psd 0.3 -0.3 [expr {$width - 0.3}] 0.3
rect psc 0.4 -0.1 [expr {$width - 0.4}] 0.1
foreach s {1 -1} {
    rect metal1 0 [expr {$s * [lindex $vdd_rail 0]}] $width [expr {$s * [lindex $vdd_rail 1]}]
    rect nwell 0 [expr {$s * $nwell_bottom}] $width [expr {$s * $half_height}]
    rect nsd 0.3 [expr {$s * ($u_vdd - 0.3)}] [expr {$width - 0.3}] [expr {$s * ($u_vdd + 0.3)}]
    rect nsc 0.4 [expr {$s * ($u_vdd - 0.1)}] [expr {$width - 0.4}] [expr {$s * ($u_vdd + 0.1)}]
}

# MIM bottom plates: one metal5 VSS plate over both halves, tied to the VSS rail by via stacks
# where no metal2 column crosses the rail
rect metal5 0 -$plate_top $width $plate_top
foreach x $x_plate_ties {
    foreach level {1 2 3 4} { via $level $x 0 }
}

# ports, in the schematic's order
set u_out [track out]
set ports [list \
    INP metal3 0.15 $u_out   INN metal3 0.15 -$u_out \
    OUTP metal3 [expr {$width - 0.15}] -$u_out   OUTN metal3 [expr {$width - 0.15}] $u_out \
    VBN metal3 0.15 [track bias_n]   VBP metal3 0.15 [track bias_p] \
    B0 metal3 0.15 [track band0]   B1 metal3 0.15 [track band1] \
    VDD metal1 0.15 $u_vdd   VSS metal1 0.15 0]
label_ports $ports

select top cell
puts "dcell bounding box [box values]"
drc check
drc catchup
puts "Magic DRC in dcell: [llength [drc listall why]] rule(s) broken"

# dline: the lead-in cell, ten tapped cells and the end cell in one row, every other cell
# flipped. A kit inverter loads each OUTN tap and both outputs of the lead-in and end cells.
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
cellname create dline
load dline
set line_cells 12
for {set p 0} {$p < $line_cells} {incr p} {
    select clear
    box values 0 0 0 0
    if {$p % 2} {
        getcell dcell v child 0 0 parent [expr {$p * $width}]um 0
    } else {
        getcell dcell child 0 0 parent [expr {$p * $width}]um 0
    }
    identify xdcell$p
}
select clear

# The inverter stands beyond the VDD rail of the tap's side, flipped there so that its VDD rail
# faces the cell's. Its rails carry their own tap diffusion, so it keeps 0.35 um from the cell's
# ntap strip and a metal1 strip joins the two VDD rails. Its input is reached on metal2 just past
# the cell boundary, between the joining columns of one cell and the input column of the next.
# Its VSS rail is tied to the metal5 plate, because the cell's VSS rail is on the far side of the
# row.
set inverter_a 0.445
set inverter_vdd 9.7
set inverter_a_u 11.795
set inverter_vss 13.48
proc dummy {name x s} {
    global inverter_a inverter_a_u inverter_vss inverter_vdd plate_top vdd_rail
    set u_out [track out]
    set xv [expr {$x + 0.15}]
    hwire metal3 [expr {$x - 0.2}] [expr {$x + 0.4}] [expr {$s * $u_out}]
    via 2 $xv [expr {$s * $u_out}]
    vwire metal2 $xv [expr {$s * $u_out}] [expr {$s * ($inverter_a_u + 0.18)}]
    rect metal2 [expr {$xv - 0.1}] [expr {$s * ($inverter_a_u - 0.18)}] [expr {$xv + 0.1}] [expr {$s * ($inverter_a_u + 0.18)}]
    square via1 $xv [expr {$s * $inverter_a_u}] 0.2
    label_net $name metal2 $xv [expr {$s * ($u_out + 1.0)}]

    select clear
    box values 0 0 0 0
    set x0 [expr {$xv - $inverter_a}]
    if {$s > 0} {
        getcell sg13g2_inv_2 v child 0 0 parent ${x0}um ${inverter_vss}um
    } else {
        getcell sg13g2_inv_2 child 0 0 parent ${x0}um -${inverter_vss}um
    }
    identify xdummy_$name
    select clear
    rect metal1 $x0 [expr {$s * ([lindex $vdd_rail 1] - 0.1)}] [expr {$x0 + 1.92}] [expr {$s * ($inverter_vdd + 0.1)}]

    set xt [expr {$x - 0.7}]
    hwire metal1 [expr {$x - 0.9}] [expr {$x0 + 0.1}] [expr {$s * $inverter_vss}] 0.44
    foreach level {1 2 3 4} { via $level $xt [expr {$s * $inverter_vss}] }
    rect metal5 [expr {$x - 1.2}] [expr {$s * ($plate_top - 0.1)}] [expr {$x - 0.2}] [expr {$s * ($inverter_vss + 0.25)}]
}

set u_out [track out]
dummy a0 $width -1
dummy an0 $width 1
for {set k 0} {$k < 10} {incr k} {
    set p [expr {$k + 1}]
    set x [expr {($p + 1) * $width}]
    dummy tn$k $x [expr {$p % 2 ? -1 : 1}]
}
dummy e0 [expr {$line_cells * $width}] 1
dummy en0 [expr {$line_cells * $width}] -1

# ports, in the line netlist's order; tap k is OUTP of the cell at position k + 1
set ports [list INP metal3 0.15 $u_out   INN metal3 0.15 -$u_out \
    VBN metal3 0.15 [track bias_n]   VBP metal3 0.15 [track bias_p] \
    B0 metal3 0.15 [track band0]   B1 metal3 0.15 [track band1]]
for {set k 0} {$k < 10} {incr k} {
    set p [expr {$k + 1}]
    lappend ports T$k metal3 [expr {($p + 1) * $width - 0.6}] [expr {$p % 2 ? $u_out : -$u_out}]
}
lappend ports VDD metal1 0.15 $u_vdd   VSS metal1 0.15 0
label_ports $ports

select top cell
puts "dline bounding box [box values]"

cd $outdir
writeall force
load dcell
gds write dcell.gds
load dline
gds write dline.gds
quit -noprompt
