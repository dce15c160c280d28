# Detector pd: the XOR half (cell pd_xor)

namespace eval pdx {
    namespace path ::lay
    variable W 76.0
    variable H 85.3
    # first device column of both rows
    variable x0 9.6
    # NMOS column bottoms, PMOS column tops
    variable yn 9.2
    variable yp 50.8
    # channel tracks, bottom to top: n above the NMOS row, p below the PMOS row
    # The fast nets (a b o n ob g) sit next to the rows, each between static ones.
    variable tracks
    array set tracks {
        n {t1 t2 tc a en b en_b n lb o l nx ob shd0 ref_p ref_n shd1 fb_p fb_n shd g nb lr vcc}
        p {sx vls lr en g nb ob en_b n ln o lb a l b pg}
    }
    variable ty0
    variable xend 0
    variable gl 0
    variable xa 0
    variable ya 0
    variable yu
    variable xu
    array set ty0 {n 15.5 p 30.4}
    variable tp 0.6
}

proc pdx::ty {net ch} {
    variable tracks; variable ty0; variable tp
    set i [lsearch $tracks($ch) $net]
    if {$i < 0} { error "no $ch track for $net" }
    return [expr {$ty0($ch) + $i * $tp}]
}

# place a generated cell with its origin at x y
proc pdx::gen {inst gen params x y} {
    box 0 0 0 0
    eval magic::gencell sg13g2::$gen $inst $params
    select cell $inst
    set cd [instance list celldef $inst]
    delete
    getcell $cd child 0 0 parent ${x}um ${y}um
    identify $inst
    select clear
}

# a MOS with column 0 at x; row n: gates on top, bottoms at yn; row p: gates below, tops at yp
proc pdx::mos {inst gen w l nf x row cols gnet tap bus} {
    variable yn; variable yp
    set wf [expr {$w / $nf}]
    set p [expr {$l + 0.38}]
    set ox [expr {$x + $nf * $p / 2.0}]
    if {$row eq "n"} {
        set oy [expr {$yn + $wf / 2.0 + 0.025}]
        set c1 $yn
        set c2 [expr {$oy + $wf / 2.0 - 0.165}]
        set yg [expr {$oy + $wf / 2.0 + 0.125}]
        set gc {topc 1 botc 0}
    } else {
        set oy [expr {$yp - $wf / 2.0 - 0.025}]
        set c1 [expr {$oy - $wf / 2.0 + 0.165}]
        set c2 $yp
        set yg [expr {$oy - $wf / 2.0 - 0.125}]
        set gc {topc 0 botc 1}
    }
    gen $inst $gen "w $wf l $l nf $nf $gc viasrc 0 viadrn 0 viagate 0 conn_gates 1" $ox $oy
        # join the sources to the row's tap strip; strap each other net's columns on metal2, one jog a net
    set lvl 0
    set done {}
    # the quad's right half mirrors its left: columns taken from the right, jogs at the last
    set mirror [expr {$tap eq "r" && [regexp {^x(m|sw)\d} $inst]}]
    set order {}
    for {set k 0} {$k <= $nf} {incr k} { lappend order $k }
    if {$mirror} { set order [lreverse $order] }
    foreach k $order {
        set cx [expr {$x + $k * $p}]
        set net [lindex $cols $k]
        if {$net eq $bus} {
            if {$row eq "n"} { rect metal1 [expr {$cx-0.13}] [expr {$yn-0.65}] [expr {$cx+0.13}] $c1 } \
            else { rect metal1 [expr {$cx-0.13}] $c2 [expr {$cx+0.13}] [expr {$yp+0.65}] }
            continue
        }
        if {[lsearch $done $net] >= 0} { continue }
        lappend done $net
        if {$row eq "n"} {
            set yv [expr {min($c1 + 0.25 + $lvl * 0.65, $yg - 0.51)}]
        } else {
            set yv [expr {max($c2 - 0.25 - $lvl * 0.65, $yg + 0.51)}]
        }
        set xs {}
        for {set j 0} {$j <= $nf} {incr j} {
            if {[lindex $cols $j] eq $net} { lappend xs [expr {$x + $j * $p}] }
        }
        if {$mirror} { set xs [lreverse $xs] }
        # The tail's net takes a jog at each end, so no single cut carries all of it.
        set two [expr {$net eq "tc" && [llength $xs] > 2}]
        # the tail's 0.6 I: a third a column at most, half a side of its strap and jog
        if {$net eq "tc"} { on tc 0.2 }
        foreach xx $xs { via 1 $xx $yv v v }
        if {$net eq "tc"} { on tc 0.3 }
        hw metal2 $yv [expr {[lindex $xs 0]-0.15}] [expr {[lindex $xs end]+0.15}] 0.3
        jog [lindex $xs 0] $yv $net $row
        if {$two} { jog [lindex $xs end] $yv $net $row }
        off
        incr lvl
    }
    # tap the gate beside the device
    set x1 [expr {$x + $nf * $p}]
    if {$tap eq "r"} { set gx [expr {$x1 + 0.6}] } else { set gx [expr {$x - 0.6}] }
    rect metal1 [expr {min($x,$gx)}] [expr {$yg-0.08}] [expr {max($x1,$gx)}] [expr {$yg+0.08}]
    if {$row eq "n"} { set gy [expr {$yg + 0.07}] } else { set gy [expr {$yg - 0.07}] }
    jog $gx $gy $gnet $row
}

# from metal1 at x y up to metal3 and along it to the net's track in channel ch
proc pdx::jog {x y net ch} {
    set t [ty $net $ch]
    stack $x $y 1 3 v
    if {abs($y - $t) < 0.8} { rect metal2 [expr {$x-0.15}] [expr {min($y,$t)}] [expr {$x+0.15}] [expr {max($y,$t)}] }
    rect metal3 [expr {$x-0.15}] [expr {min($y,$t)-0.15}] [expr {$x+0.15}] [expr {max($y,$t)+0.15}]
    via 2 $x $t h v
    track $net $ch $x
}

# from metal m at x y down to an upper track at yu, along it to xc, down to the net's p track
proc pdx::drop {x y m net yu xc} {
    set t [ty $net p]
    if {$m == 1} { stack $x $y 1 3 v } else { stack $x $y 3 $m v }
    rect metal3 [expr {$x-0.15}] [expr {min($y,$yu)-0.15}] [expr {$x+0.15}] [expr {max($y,$yu)+0.15}]
    via 2 $x $yu h v
    rect metal2 [expr {min($x,$xc)-0.15}] [expr {$yu-0.15}] [expr {max($x,$xc)+0.15}] [expr {$yu+0.15}]
    via 2 $xc $yu h v
    rect metal3 [expr {$xc-0.15}] [expr {$t-0.15}] [expr {$xc+0.15}] [expr {$yu+0.15}]
    via 2 $xc $t h v
    track $net p $xc
}

# remember each track's extent
proc pdx::track {net ch x} {
    variable span
    set k $ch,$net
    if {![info exists span($k)]} { set span($k) [list $x $x]; return }
    lassign $span($k) a b
    set span($k) [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
}

proc pdx::draw_tracks {} {
    variable span
    foreach k [array names span] {
        lassign [split $k ,] ch net
        lassign $span($k) a b
        set y [ty $net $ch]
        if {$net eq "tc"} { on tc 0.6 }
        hw metal2 $y [expr {$a-0.25}] [expr {$b+0.25}] 0.3
        off
    }
}

# tap strip: substrate (p) or n-well (n), metal1 over it
proc pdx::tapstrip {kind x1 y1 x2 y2} {
    if {$kind eq "p"} { set d psd; set c psc } else { set d nsd; set c nsc }
    rect $d $x1 $y1 $x2 $y2
    rect $c [expr {$x1+0.07}] [expr {$y1+0.07}] [expr {$x2-0.07}] [expr {$y2-0.07}]
    rect metal1 $x1 $y1 $x2 $y2
}

# a MIM cap centred on x y, its top plate taken by topmetal1 to an island at xi yi
proc pdx::cap {inst w x y xi yi} {
    gen $inst cap_cmim "w $w l $w" $x $y
    rect metal6 [expr {min($x,$xi)-0.9}] [expr {$yi-0.9}] [expr {max($x,$xi)+0.9}] [expr {$yi+0.9}]
    rect metal6 [expr {$x-0.9}] [expr {min($y,$yi)-0.9}] [expr {$x+0.9}] [expr {max($y,$yi)+0.9}]
    rect metal5 [expr {$xi-1.0}] [expr {$yi-1.0}] [expr {$xi+1.0}] [expr {$yi+1.0}]
    rect via5 [expr {$xi-0.35}] [expr {$yi-0.35}] [expr {$xi+0.35}] [expr {$yi+0.35}]
}

proc pdx::pin {net layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $net c $layer
    port make
}

# draw the NMOS row, its tap strip and the substrate ring
proc pdx::nmos_row {} {
    variable W; variable H; variable x0; variable yn; variable yp; variable span; variable tracks
    variable xend; variable xa; variable ya; variable yu; variable xu; variable gl
    # place the NMOS row
    # The quad mirrors about its centre, its right half's jogs too: the mirror swaps fb_p/fb_n, ref_p/ref_n and
    # t1/t2, so fb_p and fb_n see equal neighbours, a gnd shield beside each outer gate tap.
    set x $x0
    set prev ""
    variable shields {}
    foreach {inst gen w l nf cols g tap} {
        xnbd sg13_lv_nmos 2 0.5 1 {nb gnd} nb r
        xnt sg13_lv_nmos 12 0.5 6 {tc gnd tc gnd tc gnd tc} nb r
        shield - 0 0 0 {} - -
        xm1 sg13_lv_nmos 8 0.13 4 {a t1 a t1 a} fb_p l
        xm2 sg13_lv_nmos 8 0.13 4 {b t1 b t1 b} fb_n l
        xsw1 sg13_lv_nmos 8 0.13 4 {t1 tc t1 tc t1} ref_p l
        xsw2 sg13_lv_nmos 8 0.13 4 {t2 tc t2 tc t2} ref_n r
        xm3 sg13_lv_nmos 8 0.13 4 {b t2 b t2 b} fb_p r
        xm4 sg13_lv_nmos 8 0.13 4 {a t2 a t2 a} fb_n r
        shield - 0 0 0 {} - -
        gap - 0 0 0 {} - -
        xnn sg13_lv_nmos 6 0.13 2 {n gnd n} n r
        xnn2 sg13_lv_nmos 6 0.13 2 {o gnd o} n r
        xi1n sg13_lv_nmos 2 0.13 1 {ob nx} o r
        xi1ne sg13_lv_nmos 2 0.13 1 {nx gnd} en r
        xi2n sg13_lv_nmos 1.4 0.13 1 {g gnd} ob r
        xien sg13_lv_nmos 0.5 0.13 1 {en_b gnd} en r
        xls1 sg13_hv_nmos 10 0.5 2 {lb gnd lb} en r
        xls2 sg13_hv_nmos 10 0.5 2 {l gnd l} en_b r
        xfl sg13_hv_nmos 8 0.5 2 {vcc lr vcc} vcc r
    } {
        if {$inst eq "gap"} { set gl $x; set x [expr {$x + 2.4}]; continue }
        if {$inst eq "shield"} { lappend shields [expr {$x + 0.3}]; set x [expr {$x + 1.2}]; continue }
        if {[string match *hv* $gen] && ![string match *hv* $prev]} { set x [expr {$x + 1.5}] }
        if {$tap eq "l"} { set x [expr {$x + 0.6}] }
        mos $inst $gen $w $l $nf $x n $cols $g $tap gnd
        set x [expr {$x + $nf * ($l + 0.38) + ($tap eq "r" ? 0.6 : 0)}]
        set x [expr {$x + ([string match *hv* $gen] ? 1.2 : 0.6)}]
        set prev $gen
    }
    # tie the substrate under the NMOS row
    tapstrip p 0.2 [expr {$yn-1.25}] [expr {$W-0.2}] [expr {$yn-0.65}]
    foreach gx [list 9.0 20.0 32.0 44.0 [expr {$W-3.0}]] {
        on gnd 0.2
        stack $gx [expr {$yn-0.95}] 1 3 v
        rect metal3 [expr {$gx-0.15}] 1.0 [expr {$gx+0.15}] [expr {$yn-0.8}]
        via 3 $gx 1.5 v v
        off
    }
    # ring the cell with the substrate tie
    tapstrip p 0.2 [expr {$yn-1.25}] 0.8 [expr {$H-2.3}]
    tapstrip p [expr {$W-0.8}] [expr {$yn-1.25}] [expr {$W-0.2}] [expr {$H-2.3}]
    tapstrip p 0.2 [expr {$H-2.9}] [expr {$W-0.2}] [expr {$H-2.3}]
    # ground the shield tracks beside the ref and fb pairs, and the shields beside the quad up to the upper one
    foreach net {shd0 shd1 shd} { jog 9.0 [expr {$yn-0.95}] $net n }
    variable shields
    foreach sx $shields {
        stack $sx [expr {$yn-0.95}] 1 3 v
        set t [ty shd n]
        rect metal3 [expr {$sx-0.15}] [expr {$yn-0.95}] [expr {$sx+0.15}] [expr {$t+0.15}]
        via 2 $sx $t h v
        track shd n $sx
    }
}

# draw the PMOS row in its two wells
proc pdx::pmos_row {} {
    variable W; variable H; variable x0; variable yn; variable yp; variable span; variable tracks
    variable xend; variable xa; variable ya; variable yu; variable xu; variable gl
    # place the PMOS row: the vdd group, then the vcc group in its own well
    set x $x0
    set prev ""
    foreach {inst gen w l nf cols g bus} {
        xpa sg13_lv_pmos 16 0.13 4 {a vdd a vdd a} a vdd
        xpa2 sg13_lv_pmos 16 0.13 4 {o vdd o vdd o} a vdd
        xpb2 sg13_lv_pmos 16 0.13 4 {n vdd n vdd n} b vdd
        xpb sg13_lv_pmos 16 0.13 4 {b vdd b vdd b} b vdd
        xi1p sg13_lv_pmos 2 0.13 1 {ob vdd} o vdd
        xi1pe sg13_lv_pmos 2 0.13 1 {ob vdd} en vdd
        xi2p sg13_lv_pmos 4.4 0.13 1 {g vdd} ob vdd
        xiep sg13_lv_pmos 1 0.13 1 {en_b vdd} en vdd
        xpx sg13_hv_pmos 40 1 4 {nb sx nb sx nb} pg vcc
        xlp1 sg13_hv_pmos 2 0.5 1 {lb vls} l vcc
        xlp2 sg13_hv_pmos 2 0.5 1 {l vls} lb vcc
        xsl sg13_hv_pmos 16 0.5 2 {ln lr ln} lb vcc
    } {
        if {$bus ne $prev} {
            if {$prev ne ""} { set xw($prev) [list $xs [expr {$x - 0.3}]]; set x [expr {max($x + 3.0, $gl + 3.4)}] }
            set xs [expr {$x - 1.0}]
        }
        mos $inst $gen $w $l $nf $x p $cols $g r $bus
        set x [expr {$x + $nf * ($l + 0.38) + 0.6 + ([string match *hv* $gen] ? 1.2 : 0.6)}]
        set prev $bus
    }
    set xw($prev) [list $xs [expr {$x - 0.3}]]
    set xend $x
    # tie each well to its rail
    lset xw(vdd) 0 1.6
    foreach bus {vdd vcc} {
        lassign $xw($bus) a b
        rect nwell $a [expr {$yp-11.0}] $b [expr {$yp+2.05}]
        tapstrip n [expr {$a+0.4}] [expr {$yp+0.65}] [expr {$b-0.4}] [expr {$yp+1.65}]
    }
    # join vdd to its strap on the left, vcc to its strap and down to its track
    rect metal4 0.4 3.5 1.4 [expr {$yp+1.65}]
    rect metal4 0.4 [expr {$yp+0.65}] 2.8 [expr {$yp+1.65}]
    on vdd 1
    foreach n {1 2 3} { site $n 2.5 [expr {$yp+1.15}] 2 }
    off
    lassign $xw(vcc) a b
    set vx [expr {$b - 0.9}]
    stack $vx [expr {$yp+1.15}] 1 4 v
    rect metal4 [expr {$vx-0.5}] [expr {$yp+1.15}] [expr {$vx+0.5}] $H
    set vx [expr {$b + 0.6}]
    rect metal1 [expr {$b-0.5}] [expr {$yp+0.65}] [expr {$vx+0.15}] [expr {$yp+1.65}]
    jog $vx [expr {$yp+1.15}] vcc n
}

# link the two channels
proc pdx::links {} {
    variable W; variable H; variable x0; variable yn; variable yp; variable span; variable tracks
    variable xend; variable xa; variable ya; variable yu; variable xu; variable gl
    # link the nets that use both channels: the inverters' nets in the gap after the quad, the rest left of the rows
    # In the gap o, n, ob and g run a few um; the others' fast ones sit between static ones.
    foreach net {a en b en_b lb l lr nb o n ob g} lx {1.9 2.5 3.1 3.7 4.3 4.9 5.5 6.1 0 0.6 1.2 1.8} {
        if {[lsearch {o n ob g} $net] >= 0} { set lx [expr {$gl + $lx}] }
        set y1 [ty $net n]
        set y2 [ty $net p]
        via 2 $lx $y1 h v
        via 2 $lx $y2 h v
        rect metal3 [expr {$lx-0.15}] [expr {$y1-0.15}] [expr {$lx+0.15}] [expr {$y2+0.15}]
        track $net n $lx
        track $net p $lx
    }
}

# draw the resistors
proc pdx::resistors {} {
    variable W; variable H; variable x0; variable yn; variable yp; variable span; variable tracks
    variable xend; variable xa; variable ya; variable yu; variable xu; variable gl
    # place the long resistors as one array of 24 um segments in series
    # Order lr (16), vls (4), ln (8): the three signal ends sit together.
    set ya [expr {$yp + 17.6}]
    set xa [expr {$x0 + 16.0}]
    gen xrarr rppd "w 0.5 l 24 nx 28 bar 0 vias 0" [expr {$xa + 13.5 * 0.98}] $ya
    set yt [expr {$ya + 12.24}]
    set yb [expr {$ya - 12.24}]
    set xc [expr {$xend + 1.2}]
    array set yu [list lr [expr {$yp + 2.6}] vls [expr {$yp + 3.2}] ln [expr {$yp + 3.8}] lb [expr {$yp + 4.4}]]
    array set xu [list lr $xc vls [expr {$xc + 0.6}] ln [expr {$xc + 1.2}] lb [expr {$xc + 1.8}]]
    foreach {first n sig} {0 16 lr 16 4 vls 20 8 ln} {
        set last [expr {$first + $n - 1}]
        if {$sig eq "lr"} { set s $last; set g $first } else { set s $first; set g $last }
        for {set k $first} {$k < $last} {incr k} {
            set y [expr {($k - $first) % 2 == 0 ? $yt : $yb}]
            rect metal1 [expr {$xa + $k * 0.98}] [expr {$y-0.1}] [expr {$xa + ($k+1) * 0.98}] [expr {$y+0.1}]
        }
        rect metal1 [expr {$xa + $g * 0.98 - 0.115}] [expr {$yb - 0.8}] [expr {$xa + $g * 0.98 + 0.115}] $yb
        drop [expr {$xa + $s * 0.98}] $yb 1 $sig $yu($sig) $xu($sig)
    }
    # join the array's ring to the gnd spine
    set rx [expr {$xa + 27 * 0.98 + 0.75}]
    rect metal1 $rx [expr {$yb - 0.99}] [expr {$W - 1.0}] [expr {$yb - 0.67}]
    stack [expr {$W - 1.25}] [expr {$yb - 0.83}] 1 5 v

    # place the two short resistors beside it, vcc at the top
    set x [expr {$W - 4.5}]
    foreach {inst l sig} {xrvl 9.4 vls xrpx 4 sx} {
        gen $inst rppd "w 1 l $l bar 0 vias 0" $x $ya
        stack $x [expr {$ya + $l / 2 + 0.24}] 1 4 v
        rect metal4 [expr {$x-0.3}] [expr {$ya + $l / 2}] [expr {$x+0.3}] $H
        jog $x [expr {$ya - $l / 2 - 0.24}] $sig p
        set x [expr {$x - 3.0}]
    }
}

# draw the caps
proc pdx::caps {} {
    variable W; variable H; variable x0; variable yn; variable yp; variable span; variable tracks
    variable xend; variable xa; variable ya; variable yu; variable xu; variable gl
    # place the caps over the array (vls, ln) and left of it (lb), plates on gnd
    # xcln's island on its right, clear of the vcc strap
    foreach {inst w x sig side} [list xcvls 14.2 [expr {$xa + 7.8}] vls -1 xcln 11.5 [expr {$xa + 22.4}] ln 1 xclb 8.2 [expr {$xa - 8.0}] lb -1] {
        set xi [expr {$x + $side * ($w / 2.0 - 1.2)}]
        set yi [expr {$ya - $w / 2.0 - 2.4}]
        cap $inst $w $x [expr {$ya + 2.0}] $xi $yi
        drop $xi $yi 5 $sig $yu($sig) $xu($sig)
    }
    rect metal5 [expr {$xa - 12.0}] [expr {$ya + 1.0}] [expr {$W - 0.5}] [expr {$ya + 3.0}]
}

# draw the rails
proc pdx::rails {} {
    variable W; variable H; variable x0; variable yn; variable yp; variable span; variable tracks
    variable xend; variable xa; variable ya; variable yu; variable xu; variable gl
    # draw the rails
    rect metal4 0 0 $W 3.0
    rect metal4 0 3.5 $W 6.5
    rect metal4 0 [expr {$H-3.0}] $W $H
    rect metal5 [expr {$W-2.0}] 0 [expr {$W-0.5}] $H
    stack [expr {$W-1.25}] 1.5 4 5 v
}

# draw the tracks and label the ports
proc pdx::ports {} {
    variable W; variable H; variable x0; variable yn; variable yp; variable span; variable tracks
    variable xend; variable xa; variable ya; variable yu; variable xu; variable gl
    # take the ports to the edges, the ref and fb pairs to equal lengths
    foreach net {ref_p ref_n fb_p fb_n en} { track $net n 0.25 }
    set xs [concat $span(n,ref_p) $span(n,ref_n) $span(n,fb_p) $span(n,fb_n)]
    foreach {p q} {ref_p ref_n fb_p fb_n} {
        foreach x [concat $span(n,$p) $span(n,$q)] { track $p n $x; track $q n $x }
    }
    foreach net {shd0 shd1 shd} {
        track $net n [expr {[tcl::mathfunc::min {*}$xs] + 0.3}]
        track $net n [expr {[tcl::mathfunc::max {*}$xs] + 0.6}]
    }
    track g n [expr {$W - 0.25}]
    foreach net {ln lb l pg} { track $net p [expr {$W - 0.25}] }
    draw_tracks
    foreach net {ref_p ref_n fb_p fb_n en} {
        set y [ty $net n]
        pin $net metal2 0 [expr {$y-0.15}] 0.3 [expr {$y+0.15}]
    }
    set y [ty g n]
    pin g metal2 [expr {$W-0.3}] [expr {$y-0.15}] $W [expr {$y+0.15}]
    foreach net {ln lb l pg} {
        set y [ty $net p]
        pin $net metal2 [expr {$W-0.3}] [expr {$y-0.15}] $W [expr {$y+0.15}]
    }
    pin gnd metal4 0 0 $W 3.0
    pin vdd metal4 0 3.5 $W 6.5
    pin vcc metal4 0 [expr {$H-3.0}] $W $H
}

proc pdx::draw {} {
    variable span
    array unset span
    load pd_xor -silent
    nmos_row
    pmos_row
    links
    resistors
    caps
    rails
    ports
}
