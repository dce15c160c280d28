# Detector pd: drawing helpers for both halves

# All lengths in um on a 5 nm grid. Wires and cuts drawn while a net is set with `on` are recorded with
# the mean current they carry, in units of I; layout/density.py checks them against the kit's limits.
namespace eval lay {
    variable net ""
    variable current 1.0
    variable records {}
    # Magic's cut arrays: cut, spacing in small and in large arrays, border, the size from which an array is large
    variable cut {via1 {0.19 0.22 0.29 0.005 1.42} via2 {0.19 0.22 0.29 0.005 1.42} via3 {0.19 0.22 0.29 0.005 1.42}
        via4 {0.19 0.22 0.29 0.005 1.42} via5 {0.42 0.42 0.42 0.1 100}}
}

proc lay::snap {v} { expr {round($v / 0.005) * 0.005} }

# paint a rectangle on one layer
proc lay::rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# set the net whose wires the next calls record, with the current they carry in units of I
proc lay::on {name {part 1.0}} {
    variable net
    variable current
    set net $name
    set current $part
}

proc lay::off {} { on "" }

# note one wire (its width) or one via site (its cuts) on the current net
proc lay::note {kind layer size} {
    variable net
    variable current
    variable records
    regsub {^metal} $layer m layer
    if {$net ne ""} { lappend records [list $net $current $kind $layer $size] }
}

# write the notes for layout/density.py
proc lay::report {path} {
    variable records
    set f [open $path w]
    puts $f "net,current_i,kind,layer,size"
    foreach r $records { puts $f [join $r ,] }
    close $f
}

# draw a pad of a via: 0.38 um square (sq), or 0.3 by 0.5 um, long side vertical (v) or horizontal (h)
proc lay::pad {layer x y {shape sq}} {
    switch $shape {
        sq { set a 0.19; set b 0.19 }
        v { set a 0.15; set b 0.25 }
        h { set a 0.25; set b 0.15 }
    }
    rect $layer [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
}

# draw a single via n (1..4: Via1..Via4) with its pads
proc lay::via {n x y {lo sq} {hi sq}} {
    pad m$n $x $y $lo
    pad m[expr {$n + 1}] $x $y $hi
    set c [expr {$lo eq "sq" && $hi eq "sq" ? 0.13 : 0.1}]
    rect via$n [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
    note cut via$n 1
}

# stack vias from metal a up to metal b
proc lay::stack {x y a b {shape sq}} {
    for {set n $a} {$n < $b} {incr n} { via $n $x $y $shape $shape }
}

# return the cuts that Magic draws along a side of length d
proc lay::along {n d large} {
    variable cut
    lassign [dict get $cut via$n] s g1 g2 e
    set g [expr {$large ? $g2 : $g1}]
    return [expr {max(0, int(floor(($d - 2 * $e + $g) / ($s + $g) + 1e-6)))}]
}

# draw a via array n over a rectangle, its metals 0.05 um beyond it
proc lay::cuts {n x1 y1 x2 y2} {
    variable cut
    set big [lindex [dict get $cut via$n] 4]
    set dx [expr {$x2 - $x1}]
    set dy [expr {$y2 - $y1}]
    set large [expr {$dx >= $big && $dy >= $big}]
    foreach m [list m$n m[expr {$n + 1}]] {
        rect $m [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    }
    rect via$n $x1 $y1 $x2 $y2
    note cut via$n [expr {[along $n $dx $large] * [along $n $dy $large]}]
}

# draw a horizontal wire of width w centred on y
proc lay::hw {layer y x1 x2 {w 0.4}} {
    rect $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}]
    note wire $layer $w
}

# draw a vertical wire of width w centred on x
proc lay::vw {layer x y1 y2 {w 0.4}} {
    rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2
    note wire $layer $w
}

# draw a k by k via array n centred on x y
proc lay::site {n x y k} {
    set h [expr {($k * 0.19 + ($k - 1) * 0.22 + 0.01) / 2}]
    cuts $n [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# tie a MOS device's substrate ring to gnd: Metal1 from its bottom side (or top side) to y
proc lay::ringtie {x ring y} {
    on gnd 0.01
    rect m1 [expr {$x - 0.15}] [expr {min($ring, $y)}] [expr {$x + 0.15}] [expr {max($ring, $y)}]
    off
}

# draw two cuts of via n side by side, centred on x y
proc lay::pair {n x y} {
    cuts $n [expr {$x - 0.305}] [expr {$y - 0.1}] [expr {$x + 0.305}] [expr {$y + 0.1}]
}
