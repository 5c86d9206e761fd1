# Finger test cell for Magic, run headless with the kit's magicrc from the project root
#
# Four of dcell's multi-finger devices on their own, drawn by the same helpers as dcell, so that
# their extraction can be compared with one device of ng fingers (tb/fingers.cir).

set outdir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $outdir

source layout/draw.tcl

# dcell's sizes and rows
set size [dict create \
    switch_n {1.5 0.13 4} band_n {1.0 0.13 2} \
    switch_p {3.0 0.13 4} starve_p {3.0 0.5 6}]
set nbottom 1.3
set pbottom 4.5
set sbar {0.75 1.01}
set pbar {7.75 8.01}
set vdd_rail {8.4 9.4}
set width 15.0

cellname create fingers
set drawing fingers
load fingers

# Sources on a metal1 bar beyond the diffusion, drains on metal2 across the middle of the
# strips, the gate bar out to a via1 pad right of the device.
proc device {name type x kind bar} {
    global size
    set d [mos 1 $name $type $x $kind]
    set nf [lindex [dict get $size $kind] 2]
    set middle [expr {([dict get $d bottom] + [dict get $d top]) / 2.0}]
    set narrow [expr {[lindex [dict get $size $kind] 1] < 0.3}]
    set u_bar [expr {([lindex $bar 0] + [lindex $bar 1]) / 2.0}]

    for {set i 0} {$i <= $nf} {incr i 2} {
        strip_to 1 $d $i $u_bar
    }
    rect metal1 [expr {[column $d 0] - 0.13}] [lindex $bar 0] [expr {[column $d $nf] + 0.13}] [lindex $bar 1]

    for {set i 1} {$i < $nf} {incr i 2} {
        strip_via 1 $d $i $middle $narrow
    }
    hwire metal2 [expr {[column $d 1] - 0.1}] [expr {[column $d [expr {$nf - 1}]] + 0.1}] $middle

    set x_gate [expr {[column $d $nf] + 1.2}]
    gate_to 1 $d $x_gate
    return [list D$name metal2 [column $d 1] $middle   G$name metal2 $x_gate [dict get $d gate] \
        S$name metal1 [column $d 0] $u_bar]
}

set ports {}
lappend ports {*}[device N4 n 3.0 switch_n $sbar]
lappend ports {*}[device N2 n 9.0 band_n $sbar]
lappend ports {*}[device P4 p 3.0 switch_p $pbar]
lappend ports {*}[device P6 p 10.0 starve_p $pbar]

# rails with their taps, and the NWell of the PMOS row
set u_vdd [expr {([lindex $vdd_rail 0] + [lindex $vdd_rail 1]) / 2.0}]
rect metal1 0 -0.5 $width 0.5
rect psd 0.3 -0.3 [expr {$width - 0.3}] 0.3
rect psc 0.4 -0.1 [expr {$width - 0.4}] 0.1
rect metal1 0 [lindex $vdd_rail 0] $width [lindex $vdd_rail 1]
rect nwell 0 4.0 $width 9.7
rect nsd 0.3 [expr {$u_vdd - 0.3}] [expr {$width - 0.3}] [expr {$u_vdd + 0.3}]
rect nsc 0.4 [expr {$u_vdd - 0.1}] [expr {$width - 0.4}] [expr {$u_vdd + 0.1}]

lappend ports VDD metal1 0.15 $u_vdd   VSS metal1 0.15 0
label_ports $ports

select top cell
puts "fingers bounding box [box values]"

cd $outdir
writeall force
load fingers
gds write fingers.gds
quit -noprompt
