# Drawing helpers for the Magic layout scripts, sourced from the project root
#
# mos and place draw into the cell named by $drawing and read the rows from nbottom, pbottom and
# size, which the calling script sets.

proc rect {layer x1 y1 x2 y2} {
    set xl [expr {min($x1, $x2)}]; set xh [expr {max($x1, $x2)}]
    set yl [expr {min($y1, $y2)}]; set yh [expr {max($y1, $y2)}]
    box values ${xl}um ${yl}um ${xh}um ${yh}um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# one cut with metal around it on both sides; narrow ones fit the 0.51 um column pitch
proc via {level x y {narrow 0}} {
    set lower [dict get {1 metal1 2 metal2 3 metal3 4 metal4} $level]
    set upper [dict get {1 metal2 2 metal3 3 metal4 4 metal5} $level]
    if {$narrow} {
        foreach layer [list $lower $upper] {
            rect $layer [expr {$x - 0.1}] [expr {$y - 0.18}] [expr {$x + 0.1}] [expr {$y + 0.18}]
        }
        square via$level $x $y 0.2
    } else {
        square $lower $x $y 0.4
        square $upper $x $y 0.4
        square via$level $x $y 0.26
    }
}

proc hwire {layer x1 x2 y {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc label_net {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name n $layer
}

proc label_port {name layer x y} {
    square $layer $x $y 0.3
    box values ${x}um ${y}um ${x}um ${y}um
    label $name n $layer
    select area label
    port make
    select clear
}

# ports numbered in the order given, which must be the netlist's
proc label_ports {ports} {
    set index 1
    foreach {name layer x y} $ports {
        label_port $name $layer $x $y
        port $name index $index
        incr index
    }
}

# kit generators, one generated cell for each set of parameters
set generated [dict create]
proc generate {device args} {
    global generated
    set key [list $device {*}$args]
    if {![dict exists $generated $key]} {
        dict set generated $key [magic::gencell_makecell sg13g2::$device {*}$args doports 0]
    }
    return [dict get $generated $key]
}

proc place {cell name x y} {
    global drawing
    load $drawing
    select clear
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

proc track {name} {
    global tracks
    return [dict get $tracks $name]
}

# A MOS device of a half with its gate contacts on the output track's side. Returns its
# columns, gate bar centre and diffusion edges (u).
proc mos {s name type x kind} {
    global nbottom pbottom size
    lassign [dict get $size $kind] w l nf
    set bottom [expr {$type eq "n" ? $nbottom : $pbottom}]
    set top [expr {$bottom + $w}]
    if {$type eq "n"} {
        set origin [expr {($bottom + $top) / 2.0 + 0.095}]
        set gate [expr {$top + 0.22}]
        set side [expr {$s > 0 ? "topc 1 botc 0" : "topc 0 botc 1"}]
    } else {
        set origin [expr {($bottom + $top) / 2.0 - 0.095}]
        set gate [expr {$bottom - 0.22}]
        set side [expr {$s > 0 ? "topc 0 botc 1" : "topc 1 botc 0"}]
    }
    set cell [generate sg13_lv_${type}mos w $w l $l nf $nf guard 0 viasrc 0 viadrn 0 viagate 0 \
        conn_gates 1 {*}$side]
    place $cell $name $x [expr {$s * $origin}]
    set pitch [expr {$l + 0.38}]
    set columns {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend columns [expr {$x + ($i - $nf / 2.0) * $pitch}]
    }
    return [dict create columns $columns gate $gate bottom $bottom top $top]
}

proc column {device index} {
    return [lindex [dict get $device columns] $index]
}

# a device's strip stretched on metal1 to u
proc strip_to {s device index u} {
    set x [column $device $index]
    if {$u < [dict get $device bottom]} {
        set from [expr {[dict get $device bottom] + 0.1}]
    } else {
        set from [expr {[dict get $device top] - 0.1}]
    }
    vwire metal1 $x [expr {$s * $from}] [expr {$s * $u}] 0.26
}

proc strip_via {s device index u {narrow 0}} {
    via 1 [column $device $index] [expr {$s * $u}] $narrow
}

# gate bar stretched to x, with a via1 pad there
proc gate_to {s device x} {
    set columns [dict get $device columns]
    set middle [expr {([lindex $columns 0] + [lindex $columns end]) / 2.0}]
    set u [dict get $device gate]
    hwire metal1 $middle $x [expr {$s * $u}] 0.16
    via 1 $x [expr {$s * $u}]
}

# metal2 from u1 to u2 at x with a via2 onto a track
proc drop {s x u1 u2 name {w 0.3}} {
    vwire metal2 $x [expr {$s * $u1}] [expr {$s * $u2}] $w
    via 2 $x [expr {$s * [track $name]}]
}
