# Detector current stage pd_stage: bias, mirror, source, steering and sink

# all lengths in um on a 5 nm grid; the top calls stage::draw and reads stage::ports
# Device strips leave their rings upward on Metal2, so routes run Metal2 vertical and Metal3 horizontal;
# gnd and vcc straps on Metal1 to Metal4, vdd on Metal4 alone so gnd's Metal2 drops cross it.
namespace eval stage {
    namespace path ::lay
    # place a kit device with its lower-left corner at x y
    proc dev {name gen x y args} {
        box 0um 0um 0um 0um
        magic::gencell $gen $name {*}$args
        select cell $name
        set b [box values]
        move e [snap [expr {$x - [lindex $b 0]}]]um
        move n [snap [expr {$y - [lindex $b 1]}]]um
        select clear
    }

    # return the bounding box of a placed device
    proc bb {name} {
        select cell $name
        set b [box values]
        select clear
        return $b
    }

    # return the position of a device's terminal label
    proc pin {name lab} {
        if {[goto $name/$lab] eq ""} { error "pd_stage: no label $lab in $name" }
        set b [box values]
        return [list [lindex $b 0] [lindex $b 1]]
    }

    # return the x of strip k of a MOS device (one finger: D is 0, S is 1)
    proc strip {name k {nf 2}} {
        if {$nf == 1} { return [lindex [pin $name [lindex {D S} $k]] 0] }
        set d0 [lindex [pin $name D0] 0]
        set s1 [lindex [pin $name S1] 0]
        return [snap [expr {$d0 + $k * ($s1 - $d0)}]]
    }

    # return the y of a MOS device's centre and of its bottom gate bar
    proc gatey {name nf} {
        set yc [lindex [pin $name [expr {$nf == 1 ? "D" : "D0"}]] 1]
        return [snap [expr {2 * $yc - [lindex [pin $name G] 1]}]]
    }

    # run strip k of a MOS device up on Metal2 to a Metal3 line at y
    proc up {name k nf y {cut 1}} {
        set x [strip $name $k $nf]
        set y0 [lindex [pin $name [expr {$nf == 1 ? "D" : "D0"}]] 1]
        rect m2 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] [expr {$y + 0.19}]
        note wire m2 0.26
        if {$cut} {
            rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
            rect via2 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
            note cut via2 1
        }
    }

    # take a MOS gate out past the open left side of its ring: via1 at the left of the bottom bar
    proc gateout {name nf} {
        set y [gatey $name $nf]
        set x [snap [expr {[lindex [bb $name] 0] - 0.4}]]
        rect m1 [expr {$x - 0.19}] [expr {$y - 0.08}] [strip $name 0 $nf] [expr {$y + 0.08}]
        via 1 $x $y
        return [list $x $y]
    }

    # tie a PMOS well ring's right side up to y on Metal1
    proc welltie {name y} {
        set b [bb $name]
        set x [snap [expr {[lindex $b 2] - 0.77}]]
        vw m1 $x [expr {[lindex $b 1] + 1}] $y 0.16
    }

    # device options: gate bars at both ends, ring open on the left for the gate, strips on Metal2
    variable mos {guard 1 topc 1 botc 1 conn_gates 1 glc 0 viagate 0 full_metal 0}
    variable res {bar 0 guard 0}
    # the sink row, D dummy, S sink unit, M master unit; the npn cell's substrate ring, offset and width
    variable pattern DSSSSSSSSSSMMMMSSSSSSSSSSD
    # the cell's pSD, 0.07 um beyond its Magic box on each side, so neighbours' pSD abut
    variable pitch 7.74
    variable ring {0.13 0.5}

    # draw a strap on Metals a..b with via arrays between them
    # The metals of a strap share its current k (in units of I) about equally.
    proc strap {net k y1 y2 x1 x2 a b} {
        on $net [expr {$k / ($b - $a + 1)}]
        for {set n $a} {$n <= $b} {incr n} { hw m$n [expr {($y1 + $y2) / 2}] $x1 $x2 [expr {$y2 - $y1}] }
        on $net $k
        for {set n $a} {$n < $b} {incr n} { cuts $n [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}] }
        off
    }

    # label a port on metal at a point
    proc pinlabel {name layer x y} {
        box [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
        label $name c $layer
        port make
        variable ports
        dict set ports $name [list $x $y $layer]
    }

    # draw the mirror array: xpd, xpo, xpq as groups of four 10 um fingers, each with its source resistor above
    # Interdigitated (O = xpo, Q = xpq, D = xpd in the centre) so the 1:10:4 ratios share one gradient;
    # the units of one device join on a source line, so xrpo and xpo stay one resistor and one transistor.
    proc mirror {x0 y0} {
        variable mos
        variable res
        set pattern {O O Q O O Q O D O Q O O Q O O}
        set net [dict create O so2 Q vq D s]
        set x $x0
        set k 0
        foreach u $pattern {
            set n mp$k
            dev $n sg13g2::sg13_hv_pmos $x $y0 w 10 l 1 nf 4 {*}$mos
            set b [bb $n]
            if {$k == 0} {
                set top [lindex $b 3]
                set ybus [dict create s [expr {$top + 0.6}] so2 [expr {$top + 1.4}] vq [expr {$top + 2.2}]]
                set ysrc [dict create O [expr {$top + 3.0}] Q [expr {$top + 3.8}] D [expr {$top + 4.6}]]
                set ystrap [expr {$top + 11}]
            } else {
                # join the wells
                rect nwell $xprev [lindex $b 1] [lindex $b 0] [lindex $b 3]
            }
            set yb [dict get $ybus [dict get $net $u]]
            set ys [dict get $ysrc $u]
            on [dict get $net $u] [dict get {O 0.05 Q 0.05 D 0.05} $u]
            foreach s {0 2 4} { up $n $s 4 $yb }
            on [dict get {O so Q sq D sd} $u] 0.05
            foreach s {1 3} { up $n $s 4 $ys }
            if {$u eq "D"} { hw m3 $ys [strip $n 1] [strip $n 3] }
            set xc [strip $n 2]
            dev rp$k sg13g2::rppd [expr {$xc - 0.5}] [expr {$top + 5.4}] w 1 l 4 {*}$res
            on [dict get {O so Q sq D sd} $u] 0.1
            vw m2 $xc [expr {$ys - 0.19}] [lindex [pin rp$k R2] 1]
            via 2 $xc $ys
            on vcc 0.1
            vw m2 $xc [lindex [pin rp$k R1] 1] [expr {$ystrap + 1}]
            off
            welltie $n [expr {$ystrap + 1}]
            set g [gateout $n 4]
            via 2 {*}$g
            set xprev [lindex $b 2]
            set x [expr {$xprev + 0.8}]
            incr k
        }
        set x1 $xprev
        foreach {u y} $ybus {
            on $u [dict get {s 0.1 so2 1 vq 0.4} $u]
            hw m3 $y [expr {$x0 - 3}] [expr {$x1 + 3}] [expr {$u eq "so2" ? 0.6 : 0.4}]
        }
        foreach u {O Q} {
            on [dict get {O so Q sq} $u] 0.1
            hw m3 [dict get $ysrc $u] [strip mp0 1] [strip mp[expr {$k - 1}] 3]
        }
        off
        hw m3 [lindex $g 1] 0 [lindex $g 0]
        return [list $x1 [lindex $g 1] $ybus $ystrap]
    }

    # draw the sink's emitter switches xmsw and xmrep (one finger size) with their emitter resistors above
    proc sinkswitch {x0 y0} {
        variable mos
        variable res
        dev msw sg13g2::sg13_lv_nmos $x0 $y0 w 0.8 l 0.13 nf 20 {*}$mos
        set b [bb msw]
        dev mrep sg13g2::sg13_lv_nmos [expr {[lindex $b 2] + 6}] $y0 w 0.8 l 0.13 nf 4 {*}$mos
        set b2 [bb mrep]
        set top [lindex $b 3]
        set ygnd [expr {$top + 0.7}]
        set ydr [expr {$top + 2.2}]
        # strips up to the switch's lines: sources on the gnd line, drains on es2 (er2 for the replica)
        on gnd 0.2
        for {set s 1} {$s < 20} {incr s 2} { up msw $s 20 $ygnd }
        on es2 0.2
        for {set s 0} {$s <= 20} {incr s 2} { up msw $s 20 $ydr }
        on gnd 0.2
        for {set s 1} {$s < 4} {incr s 2} { up mrep $s 4 $ygnd }
        on er2 0.2
        for {set s 0} {$s <= 4} {incr s 2} { up mrep $s 4 $ydr }
        # emitter resistors: five units for xres, the sixth (xrer) over the replica
        set yr [expr {$top + 3.6}]
        set xr [expr {([lindex $b2 0] + [lindex $b2 2]) / 2}]
        dev rs sg13g2::rppd 0 $yr w 4 l 3.7 nx 6 {*}$res
        select cell rs
        move e [snap [expr {$xr - [lindex [pin rs R1_5] 0]}]]um
        select clear
        set y2 [lindex [pin rs R2_0] 1]
        set y1 [lindex [pin rs R1_0] 1]
        set xs0 [lindex [pin rs R2_0] 0]
        # switch lines on Metal3 to Metal5; each side returns to the gnd strap on its own Metal3 strip
        # The replica's strip is a fifth as wide as the switch's, as long, and lands beside it on the strap.
        set xg [expr {[lindex $b 2] + 0.3}]
        set xg2 [expr {$xg + 2.8}]
        # The drain lines reach 1.2 um above the strips' tops, where the resistors' drops land clear of them.
        set xs4 [lindex [pin rs R2_4] 0]
        foreach {net part x1 x2 y w} [list gnd 2 [lindex $b 0] [expr {$xg + 2.5}] $ygnd 1.0 \
                es2 2 [expr {$xs0 - 0.5}] [expr {max([lindex $b 2], $xs4 + 0.5)}] [expr {$ydr + 0.3}] 1.8 \
                gnd 0.4 $xg2 [lindex $b2 2] $ygnd 1.0 \
                er2 0.4 [lindex $b2 0] [expr {max([lindex $b2 2], $xr + 0.5)}] [expr {$ydr + 0.3}] 1.8] {
            on $net $part
            foreach m {m3 m4 m5} { hw $m $y $x1 $x2 $w }
            foreach n {3 4} { cuts $n [expr {$x1 + 0.1}] [expr {$y - $w / 2 + 0.1}] [expr {$x2 - 0.1}] [expr {$y + $w / 2 - 0.1}] }
        }
        on gnd 2
        vw m3 [expr {$xg + 1.25}] 1.5 $ygnd 2.5
        on gnd 0.4
        vw m3 [expr {$xg2 + 0.25}] 1.5 $ygnd 0.5
        off
        # substrate rings down to the gnd strap
        foreach n {msw mrep} {
            lassign [bb $n] a b c
            ringtie [expr {($a + $c) / 2}] [expr {$b + 0.15}] 1.5
        }
        # g in from the left edge
        set g [gateout msw 20]
        via 2 {*}$g
        hw m3 [lindex $g 1] 0 [lindex $g 0]
        # replica gate to the vdd strap
        set g [gateout mrep 4]
        vw m2 [lindex $g 0] 5 [lindex $g 1]
        stack [lindex $g 0] 5 2 4
        # resistor bottoms down to their lines
        for {set i 0} {$i < 6} {incr i} {
            on [expr {$i < 5 ? "es2" : "er2"}] 0.4
            set x [lindex [pin rs R2_$i] 0]
            vw m2 $x [expr {$ydr + 0.85}] $y2
            via 2 $x [expr {$ydr + 0.85}]
        }
        off
        return [list $y1 [lindex [pin rs R1_5] 0] [lmap i {0 1 2 3 4} {lindex [pin rs R1_$i] 0}]]
    }

    # place a kit npn cell with its lower-left corner at x y
    proc npn {name x y} {
        box 0um 0um 0um 0um
        getcell npn13G2v_x1
        identify $name
        select cell $name
        set b [box values]
        move e [snap [expr {$x - [lindex $b 0]}]]um
        move n [snap [expr {$y - [lindex $b 1]}]]um
        select clear
    }

    # contact an npn cell's substrate ring all round
    proc npnring {name} {
        variable ring
        lassign [bb $name] x1 y1 x2 y2
        lassign $ring o w
        set a [expr {$o + 0.1}]
        set c [expr {$o + $w - 0.1}]
        rect psubdiffcont [expr {$x1 + $a}] [expr {$y1 + $a}] [expr {$x2 - $a}] [expr {$y1 + $c}]
        rect psubdiffcont [expr {$x1 + $a}] [expr {$y2 - $c}] [expr {$x2 - $a}] [expr {$y2 - $a}]
        rect psubdiffcont [expr {$x1 + $a}] [expr {$y1 + $a}] [expr {$x1 + $c}] [expr {$y2 - $a}]
        rect psubdiffcont [expr {$x2 - $c}] [expr {$y1 + $a}] [expr {$x2 - $a}] [expr {$y2 - $a}]
    }

    # draw the sink: 20 units of xqs and the master's four xqr in one row, common-centroid, dummies at the ends
    # The master sits in the middle, so a gradient along the row moves both sides alike.
    proc sink {x0 y0 y1 xer xes} {
        variable pattern
        variable pitch
        variable ring
        set yer [expr {$y0 - 1.0}]
        set yes [expr {$y0 - 3.1}]
        set x $x0
        set k 0
        set ks 0
        set kr 0
        foreach u [split $pattern ""] {
            switch $u {
                S { set q qs[incr ks] }
                M { set q qr[incr kr] }
                D { set q dm[incr k] }
            }
            npn $q $x $y0
            npnring $q
            lassign [pin $q E] xe ye
            lassign [pin $q C] xc yc
            lassign [pin $q B] xb yb
            set xd [expr {$xe + 0.97}]
            lappend order $q
            dict set xs $q $xc
            set rmid [expr {[lindex $ring 0] + [lindex $ring 1] / 2}]
            set yr0 [expr {$y0 + $rmid}]
            set yr1 [expr {[lindex [bb $q] 3] - $rmid}]
            if {$u eq "D"} {
                # a dummy's terminals all on the ring
                vw m2 $xd $yr0 [expr {$ye - 1}]
                via 1 $xd $yr0
                vw m1 $xb $yr0 $yb 0.4
                via 1 $xc $yc
                vw m2 $xc $yc $yr1
                via 1 $xc $yr1
            } else {
                # emitter down to its line, base up to the base line, collector up a level
                if {$u eq "M"} { set yl $yer; on er 0.1 } else { set yl $yes; on es 0.1 }
                vw m2 $xd $yl [expr {$ye - 1}]
                via 2 $xd $yl
                off
                via 1 [expr {$xb - 0.35}] $yb
                via 2 [expr {$xb - 0.35}] $yb
                via 1 $xc $yc
                if {$u eq "S"} { via 2 $xc $yc }
                lappend active $q
            }
            set x [expr {$x + $pitch}]
        }
        set x1 [lindex [bb $q] 2]
        set first [lindex $active 0]
        set last [lindex $active end]
        set qm [lsearch -all -inline $order qr*]
        set qs [lsearch -all -inline $order qs*]
        # tie rows along both sides of the row
        set xt0 [expr {$x0 + [lindex $ring 0]}]
        set xt1 [expr {$x1 - [lindex $ring 0]}]
        foreach yt [list $yr0 $yr1] {
            rect psubdiff $xt0 [expr {$yt - 0.25}] $xt1 [expr {$yt + 0.25}]
            rect psubdiffcont [expr {$xt0 + 0.1}] [expr {$yt - 0.15}] [expr {$xt1 - 0.1}] [expr {$yt + 0.15}]
            rect m1 [expr {$xt0 + 0.1}] [expr {$yt - 0.19}] [expr {$xt1 - 0.1}] [expr {$yt + 0.19}]
        }
        # join the bases and the sink collectors into icp over the master
        on vbr 0.05
        hw m3 $yb [expr {[dict get $xs $first] - 1}] [expr {$x1 + 0.2}] 0.65
        on icp 2
        hw m3 $yc [expr {[dict get $xs [lindex $qs 0]] - 0.2}] [expr {[dict get $xs [lindex $qs end]] + 0.2}] 1.2
        # emitters: the master's on er, a Metal3 and Metal4 band under it; the sink's on es below, Metal3 to Metal5
        # The es band runs on under the master on Metal5, so the sink's two halves join with no via in series.
        set xd0 [expr {[dict get $xs [lindex $qs 0]] + 0.97}]
        set xd1 [expr {[dict get $xs [lindex $qs end]] + 0.97}]
        set xr0 [expr {[dict get $xs [lindex $qm 0]] + 0.97}]
        set xr1 [expr {[dict get $xs [lindex $qm end]] + 0.97}]
        on es 2
        foreach m {m3 m4 m5} { hw $m $yes [expr {$xd0 - 0.5}] [expr {$xd1 + 0.5}] 2.4 }
        foreach {a b} [list [expr {$xd0 - 0.4}] [expr {$xr0 - 3.4}] [expr {$xr1 + 3.4}] [expr {$xd1 + 0.4}]] {
            cuts 3 $a [expr {$yes - 1.1}] $b [expr {$yes + 1.1}]
            cuts 4 $a [expr {$yes - 1.1}] $b [expr {$yes + 1.1}]
        }
        cuts 4 [expr {$xr0 - 3.0}] [expr {$yes - 1.1}] [expr {$xr1 + 3.0}] [expr {$yes + 1.1}]
        on er 0.4
        foreach m {m3 m4} { hw $m $yer [expr {$xr0 - 0.6}] [expr {$xr1 + 0.6}] 1.0 }
        cuts 3 [expr {$xr0 - 0.5}] [expr {$yer - 0.4}] [expr {$xr1 + 0.5}] [expr {$yer + 0.4}]
        # resistor tops up to the bands, each unit alike
        on es 0.4
        foreach x $xes {
            vw m2 $x $y1 $yes
            via 2 $x $yes
        }
        on er 0.4
        vw m2 $xer $y1 $yer 1.0
        via 2 $xer $yer
        off
        return [list $x1 [dict get $xs [lindex $qm 0]] [dict get $xs [lindex $qs end]] $yb $yc $qm $yr0 $yr1 $xs]
    }

    # draw the steering pair xtgp, xtgn and the dump xdmp, their gates in from the left edge on lines at yl
    proc steer {x0 y0 yl} {
        variable mos
        dev dmp sg13g2::sg13_hv_pmos $x0 $y0 w 10 l 0.45 nf 6 {*}$mos
        dev tgn sg13g2::sg13_hv_nmos [expr {[lindex [bb dmp] 2] + 2}] $y0 w 10 l 0.45 nf 8 {*}$mos
        dev tgp sg13g2::sg13_hv_pmos [expr {[lindex [bb tgn] 2] + 2}] $y0 w 10 l 0.45 nf 16 {*}$mos
        set top [lindex [bb dmp] 3]
        set yso2 [expr {$top + 0.6}]
        set yicp [expr {$top + 1.5}]
        set yvdd [expr {$top + 2.4}]
        set yvcc [expr {$top + 3.2}]
        # strips up to their lines, each inner strip with two fingers' share
        for {set s 0} {$s <= 6} {incr s} {
            if {$s % 2} { on vdd 0.34 } else { on so2 0.34 }
            up dmp $s 6 [expr {$s % 2 ? $yvdd : $yso2}]
        }
        for {set s 0} {$s <= 8} {incr s} {
            if {$s % 2} { on so2 0.25 } else { on icp 0.25 }
            up tgn $s 8 [expr {$s % 2 ? $yso2 : $yicp}]
        }
        for {set s 0} {$s <= 16} {incr s} {
            if {$s % 2} { on so2 0.125 } else { on icp 0.125 }
            up tgp $s 16 [expr {$s % 2 ? $yso2 : $yicp}]
        }
        set x1 [lindex [bb tgp] 2]
        on so2 1
        hw m3 $yso2 [expr {$x0 - 3.2}] $x1 0.6
        on icp 1
        hw m3 $yicp [lindex [bb tgn] 0] $x1 0.6
        on vdd 1
        hw m3 $yvdd [expr {$x0 - 5.2}] [lindex [bb dmp] 2] 0.6
        off
        # wells up to a vcc line
        foreach n {dmp tgp} {
            welltie $n $yvcc
            set x [snap [expr {[lindex [bb $n] 2] - 0.77}]]
            via 1 $x $yvcc
            via 2 $x $yvcc
        }
        hw m3 $yvcc [expr {[lindex [bb dmp] 2] - 0.96}] $x1
        # gates in from the left edge: l, ln, lb
        foreach n {dmp tgn tgp} nf {6 8 16} y $yl {
            set g [gateout $n $nf]
            vw m2 [lindex $g 0] $y [lindex $g 1]
            via 2 [lindex $g 0] $y
            hw m3 $y 0 [lindex $g 0]
        }
        # tgn's substrate ring down to the npn row's upper tie row
        variable tierow
        lassign [bb tgn] a b c
        ringtie [expr {($a + $c) / 2}] [expr {$b + 0.15}] $tierow
        return [list $x1 $yso2 $yicp $yvdd $yvcc]
    }

    # join a resistor's unit segments in series, alternating bottom and top pads
    proc chain {name n} {
        for {set i 0} {$i < $n - 1} {incr i} {
            set t [expr {$i % 2 ? "R1" : "R2"}]
            set a [pin $name ${t}_$i]
            set b [pin $name ${t}_[expr {$i + 1}]]
            hw m2 [lindex $a 1] [lindex $a 0] [lindex $b 0] 0.36
        }
    }

    # take a pad down (or up) on Metal2 to a Metal3 line at y
    proc drop {p y} {
        vw m2 [lindex $p 0] [lindex $p 1] $y
        via 2 [lindex $p 0] $y
    }

    # tie a MIM plate out to a via stack: top plate on TopMetal1 through TopVia1, or bottom plate on Metal5
    proc mimtop {x y xc yc} {
        rect m6 [expr {min($x, $xc) - 1}] [expr {min($y, $yc) - 1}] [expr {max($x, $xc) + 1}] [expr {max($y, $yc) + 1}]
        rect m5 [expr {$x - 0.7}] [expr {$y - 0.7}] [expr {$x + 0.7}] [expr {$y + 0.7}]
        rect via5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    }

    # draw the bias: the vcc divider, Rset, the regulation loop and its 2 pF pole cap
    # The divider, Rset and Rt are 32 um segments of one resistor row so R1's tracking holds.
    proc bias {x0 ytop ypg ys} {
        variable mos
        variable res
        set h 32.86
        set y0 [expr {$ytop - $h}]
        dev rd sg13g2::rppd $x0 $y0 w 0.5 l 32 nx 9 {*}$res
        dev rset sg13g2::rppd [expr {[lindex [bb rd] 2] + 2}] $y0 w 1.5 l 32 nx 3 {*}$res
        dev rt sg13g2::rppd [expr {[lindex [bb rset] 2] + 2}] $y0 w 1 l 32 nx 3 {*}$res
        chain rd 9
        chain rset 3
        chain rt 3
        # vcc ends up to the strap, gnd ends down to the gnd strap
        foreach p [list [pin rd R1_0] [pin rt R1_0]] { vw m2 [lindex $p 0] [lindex $p 1] [expr {$ytop + 2}] }
        variable groundy
        foreach p [list [pin rd R2_8] [pin rset R2_2]] { vw m2 [lindex $p 0] $groundy [lindex $p 1] }
        # the loop's four transistors in one row
        set xt [expr {[lindex [bb rt] 2] + 4}]
        set yr [expr {$ytop - 13}]
        dev mn3 sg13g2::sg13_hv_nmos $xt $yr w 2 l 2 {*}$mos
        dev mi1 sg13g2::sg13_hv_pmos [expr {[lindex [bb mn3] 2] + 2}] $yr w 4 l 1 {*}$mos
        dev mi2 sg13g2::sg13_hv_pmos [expr {[lindex [bb mi1] 2] + 1}] $yr w 4 l 1 {*}$mos
        dev mn4 sg13g2::sg13_hv_nmos [expr {[lindex [bb mi2] 2] + 2}] $yr w 2 l 2 {*}$mos
        # join the PMOS wells
        rect nwell [lindex [bb mi1] 2] [lindex [bb mi1] 1] [lindex [bb mi2] 0] [lindex [bb mi1] 3]
        set top [lindex [bb mi1] 3]
        set ytt [expr {$top + 0.6}]
        set yna [expr {$top + 1.4}]
        set ypgr [expr {$top + 2.2}]
        set ygnd [expr {$top + 3.0}]
        up mn3 0 1 $yna
        up mn3 1 1 $ygnd
        up mi1 0 1 $yna
        up mi1 1 1 $ytt
        up mi2 0 1 $ypgr
        up mi2 1 1 $ytt
        up mn4 0 1 $ypgr
        up mn4 1 1 $ygnd
        set x1 [expr {[lindex [bb mn4] 2] + 1.5}]
        hw m3 $ytt [lindex [pin rt R2_2] 0] [strip mi2 1 1]
        hw m3 $yna [expr {$xt - 2}] [strip mi1 0 1]
        hw m3 $ypgr [expr {$xt - 3}] $x1
        hw m3 $ygnd [strip mn3 1 1] $x1
        foreach n {mi1 mi2} { welltie $n [expr {$ytop + 2}] }
        # tt up from Rt's end
        drop [pin rt R2_2] $ytt
        # gnd of the NMOS sources down the right side
        vw m2 $x1 $groundy $ygnd
        via 2 $x1 $ygnd
        # gates on lines below the row: s, v0, na
        set yg [expr {$yr - 0.8}]
        foreach n {mi1 mi2 mn3 mn4} y [list [expr {$yg - 1.6}] [expr {$yg - 0.8}] $yg $yg] {
            set g [gateout $n 1]
            vw m2 [lindex $g 0] $y [lindex $g 1]
            via 2 [lindex $g 0] $y
            dict set gx $n [lindex $g 0]
        }
        hw m3 $yg [dict get $gx mn3] [dict get $gx mn4]
        # na: its gate line up to its drain line
        vw m2 [expr {$xt - 2}] $yg $yna
        via 2 [expr {$xt - 2}] $yg
        via 2 [expr {$xt - 2}] $yna
        hw m3 $yg [expr {$xt - 2}] [dict get $gx mn3]
        # s: from the mirror's s bus and Rset's top to xmi1's gate
        set xs [expr {$xt - 3.8}]
        hw m3 $ys [expr {$x0 - 6}] $xs
        vw m2 $xs [expr {$yg - 1.6}] $ys
        via 2 $xs $ys
        via 2 $xs [expr {$yg - 1.6}]
        hw m3 [expr {$yg - 1.6}] $xs [dict get $gx mi1]
        drop [pin rset R1_0] $ys
        # v0: the divider's tap to xmi2's gate
        set pv [pin rd R1_5]
        drop $pv [expr {$yg - 0.8}]
        hw m3 [expr {$yg - 0.8}] [lindex $pv 0] [dict get $gx mi2]
        # pg: the mirror's gate line up to the loop's output line
        set xp [expr {$xt - 3}]
        hw m3 $ypg [expr {$x0 - 16}] $xp
        vw m2 $xp $ypg $ypgr
        via 2 $xp $ypg
        via 2 $xp $ypgr
        # the 2 pF cap over the bias: bottom plate pg, top plate vcc
        dev cpg sg13g2::cap_cmim $x0 [expr {$ytop - 40}] w 36.5 l 36.5 lmax 40 wmax 40
        set b [bb cpg]
        rect m5 [expr {[lindex $b 0] - 2.5}] [expr {$ypg - 1}] [expr {[lindex $b 0] + 0.5}] [expr {$ypg + 1}]
        stack [expr {[lindex $b 0] - 1.5}] $ypg 3 5
        set xm [expr {([lindex $b 0] + [lindex $b 2]) / 2}]
        mimtop $xm [expr {$ytop + 2.5}] $xm [expr {[lindex $b 3] - 2}]
        via 4 $xm [expr {$ytop + 2.5}]
        return [list $x1 [expr {max($x1 + 1.5, [lindex $b 2])}] [list [lindex [pin rd R2_8] 0] [lindex [pin rset R2_2] 0] $x1]]
    }

    # draw the sink master's helpers: xqh beside the sink row, its collector on vcc, xrh loading vbr
    proc helper {xq yq yline ystrap ybase yvq} {
        variable mos
        variable res
        npn qh $xq $yq
        npnring qh
        lassign [pin qh E] xe ye
        lassign [pin qh C] xc yc
        lassign [pin qh B] xbq yb
        # vbr: the sink row's base line round to the helper's emitter
        set xv [expr {$xq - 0.5}]
        on vbr 0.05
        hw m3 $ybase [expr {$xv - 2}] [expr {$xv + 0.2}] 0.65
        via 2 $xv $ybase
        vw m2 $xv $ybase $ye
        on vbr 0.45
        set xe [expr {$xe - 0.9}]
        hw m2 $ye [expr {$xv - 0.2}] $xe
        # vbr up to xrh's top
        dev rh sg13g2::rppd [expr {$xq + 10}] 8 w 2 l 32 {*}$res
        set pt [pin rh R1]
        set yvb [expr {[lindex $pt 1] + 1.2}]
        vw m2 $xe $ye $yvb
        site 2 $xe $yvb 2
        vw m2 [lindex $pt 0] [lindex $pt 1] $yvb
        site 2 [lindex $pt 0] $yvb 2
        hw m3 $yvb $xe [lindex $pt 0]
        off
        set pb [pin rh R2]
        vw m2 [lindex $pb 0] 1.5 [lindex $pb 1]
        # hc: the helper's collector along a line at yline and up to the vcc strap
        set xc [expr {$xc + 0.9}]
        set xd [expr {$xq + 15}]
        on hc 0.45
        pair 1 $xc $yc
        vw m2 $xc $yc $yline
        pair 2 $xc $yline
        hw m3 $yline $xc $xd
        pair 2 $xd $yline
        vw m2 $xd $yline [expr {$ystrap + 1.5}]
        off
        # vq: the helper's base up on Metal4 to the master's collector line
        stack $xbq $yb 1 4
        vw m4 $xbq $yb $yvq
        via 3 $xbq $yvq
        return [list $xbq $yvq $xd $yvb]
    }

    # draw the cell
    proc draw {} {
        variable ports
        gds readonly true
        gds read build/layout/npn.gds
        cellname create pd_stage
        load pd_stage
        units microns
        # sink switches, emitter resistors and the npn row
        variable pattern
        variable pitch
        set xm [expr {12 + [string first M $pattern] * $pitch}]
        set a [sinkswitch [expr {$xm + 2}] 8]
        set yq [expr {[lindex $a 0] + 5.2}]
        set c [sink 12 $yq {*}$a]
        set yc [lindex [bb qs1] 3]
        set ycol [lindex $c 4]
        set yvq [expr {$yc + 3.2}]
        variable tierow [lindex $c 7]
        # steering and dump, gates on lines l, ln, lb above the npn row
        set d [steer 12 [expr {$yc + 4.4}] [list [expr {$yc + 2.4}] [expr {$yc + 0.8}] [expr {$yc + 1.6}]]]
        lassign $d x1d yso2 yicp yvdd yvcc
        set m [mirror 12 [expr {$yvcc + 3.5}]]
        lassign $m x1m ypg ybus ystrap
        set h [helper [expr {[lindex $c 0] + 2}] $yq [expr {$yc + 3.9}] $ystrap [lindex $c 3] $yvq]
        variable groundy [expr {$ycol + 1.1}]
        set bi [bias [expr {$x1m + 6}] [expr {$ystrap - 1}] $ypg [dict get $ybus s]]
        # the master's 1 pF cap over its helpers (top plate vq) and vbr's 1 pF beside it, bottom plates gnd
        set xcap [expr {[lindex $c 0] + 1}]
        dev cvq sg13g2::cap_cmim $xcap 6.5 w 25.8 l 25.8
        set b [bb cvq]
        rect m5 [expr {[lindex $b 0] + 2}] 0.5 [expr {[lindex $b 0] + 4}] 7
        via 4 [expr {[lindex $b 0] + 3}] 1.5
        set xt [expr {[lindex $b 2] + 2.5}]
        mimtop $xt $yvq [expr {[lindex $b 2] - 2}] [expr {[lindex $b 3] - 2}]
        stack $xt $yvq 3 5
        hw m3 $yvq [lindex $h 0] $xt
        dev cvbr sg13g2::cap_cmim [expr {[lindex $b 2] + 5}] 6.5 w 25.8 l 25.8
        set b [bb cvbr]
        rect m5 [expr {[lindex $b 0] + 2}] 0.5 [expr {[lindex $b 0] + 4}] 7
        via 4 [expr {[lindex $b 0] + 3}] 1.5
        set yvb [lindex $h 3]
        set xt [expr {[lindex $b 2] - 2}]
        mimtop $xt $yvb $xt [expr {[lindex $b 3] - 2}]
        stack $xt $yvb 3 5
        hw m3 $yvb [expr {[lindex [bb rh] 2] - 1}] $xt
        set xend [expr {max([lindex $bi 1], [lindex $b 2]) + 3}]
        # so2: steering bus up to the mirror's bus on the left
        on so2 1
        vw m2 9.2 $yso2 [dict get $ybus so2] 0.7
        site 2 9.2 $yso2 2
        site 2 9.2 [dict get $ybus so2] 2
        # vdd: the dump's source bus down to the vdd strap
        on vdd 1
        vw m2 7 5 $yvdd 0.7
        site 2 7 $yvdd 2
        site 2 7 5 2
        site 3 7 5 2
        off
        # icp: the sink collectors up to the steering drains, and out at the right edge
        set xi [expr {$x1d + 1}]
        on icp 1
        hw m3 $yicp $x1d [expr {$xi + 0.4}] 0.6
        vw m2 $xi $ycol $yicp 0.7
        site 2 $xi $ycol 2
        site 2 $xi $yicp 2
        hw m3 $ycol [lindex $c 2] $xend 0.65
        off
        # vq: the master's collectors, the helper's base, the 1 pF cap and the mirror's xpq drains
        set xsx [lindex $c 8]
        set xv [expr {$x1m + 2.1}]
        on vq 0.1
        foreach q [lindex $c 5] {
            set xq [dict get $xsx $q]
            vw m2 $xq $ycol $yvq
            via 2 $xq $yvq
        }
        on vq 0.4
        hw m3 $yvq [dict get $xsx [lindex $c 5 0]] [lindex $h 0]
        vw m2 $xv $yvq [dict get $ybus vq]
        foreach y [list $yvq [dict get $ybus vq]] { via 2 $xv $y }
        off
        # vcc: the wells' line of the steering row up to the strap
        set xw [expr {$x1m + 3.6}]
        hw m3 $yvcc [expr {$x1d - 1}] $xw
        vw m2 $xw $yvcc [expr {$ystrap + 1.5}]
        via 2 $xw $yvcc
        # shield icp from ln and lb: gnd lines beside it on Metal3, a gnd strip over it on Metal4
        set xs0 [expr {[lindex [bb qs1] 0] + 2}]
        set xs1 [expr {[lindex $c 0] - 1}]
        foreach dy {-1.1 1.1} { hw m3 [expr {$ycol + $dy}] $xs0 $xs1 }
        rect m4 $xs0 [expr {$ycol - 1.3}] $xs1 [expr {$ycol + 1.3}]
        for {set x [expr {$xs0 + 1}]} {$x < $xs1 - 0.5} {set x [expr {$x + 8}]} {
            foreach dy {-1.1 1.1} { via 3 $x [expr {$ycol + $dy}] }
        }
        foreach x [lindex $bi 2] { via 2 $x $groundy }
        # tie rows to gnd: the upper one to the shield, the lower one down to the gnd strap, at cell gaps
        set yr0 [lindex $c 6]
        set yr1 [lindex $c 7]
        for {set k 1} {$k < [string length $pattern]} {incr k 3} {
            set x [expr {12 + $k * $pitch - 0.07}]
            if {[lsearch [lmap xb [lindex $bi 2] {expr {abs($xb - $x) < 1.0}}] 1] >= 0} { continue }
            via 1 $x $yr1
            via 2 $x $groundy
            vw m2 $x $groundy $yr1
            if {$x < $xm - 12 || $x > $xm + 40} {
                via 1 $x $yr0
                vw m2 $x 1.5 $yr0
            }
        }
        # tie the substrate to gnd under its strap and up both sides
        rect psubdiff 1 0.9 [expr {$xend - 1}] 2.1
        rect psubdiffcont 1.2 1.35 [expr {$xend - 1.2}] 1.65
        foreach x [list 1.5 [expr {$xend - 1.5}]] {
            rect psubdiff [expr {$x - 0.6}] 0.9 [expr {$x + 0.6}] [expr {$ystrap - 1}]
            rect psubdiffcont [expr {$x - 0.15}] 1.35 [expr {$x + 0.15}] [expr {$ystrap - 1.45}]
            rect m1 [expr {$x - 0.2}] 1.35 [expr {$x + 0.2}] [expr {$ystrap - 1.3}]
        }
        # rails across the whole cell
        strap vcc 2.2 $ystrap [expr {$ystrap + 3}] 0 $xend 1 4
        strap gnd 4.4 0 3 0 $xend 1 4
        strap vdd 1.2 3.5 6.5 0 $xend 4 4
        # ports: the left edge on Metal2 stubs, icp on the right edge, rails on their straps
        foreach name {g ln lb l pg} y [list [lindex [gatey msw 20] 0] [expr {$yc + 0.8}] [expr {$yc + 1.6}] [expr {$yc + 2.4}] $ypg] {
            rect m2 0 [expr {$y - 0.2}] 0.9 [expr {$y + 0.2}]
            via 2 0.6 $y
            pinlabel $name m2 0.2 $y
        }
        pinlabel icp m3 [expr {$xend - 0.2}] $ycol
        pinlabel gnd m1 1 1.5
        pinlabel vdd m4 1 5
        pinlabel vcc m1 1 [expr {$ystrap + 1.5}]
    }
}

# draw the cell under the name the top calls
proc draw_pd_stage {} { stage::draw }
