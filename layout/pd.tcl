# Detector pd: the top, pd_xor on the left and pd_stage on the right

source layout/pd_lib.tcl
source layout/pd_xor.tcl
source layout/pd_stage.tcl

namespace eval pdt {
    # room between the halves for the five joins and the vcc strap
    variable gap 8.0
}

# the centre of a labelled pin of an instance
proc pdt::at {inst lab} {
    if {[goto $inst/$lab] eq ""} { error "pd: no pin $lab in $inst" }
    lassign [box values] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# a band 2 um high inside a cell's vcc strap, from its port label
proc pdt::vcc_y {inst} {
    lassign [at $inst vcc] x y
    return [list [expr {$y - 1.0}] [expr {$y + 1.0}]]
}

proc pdt::draw {} {
    variable gap
    pdx::draw
    draw_pd_stage
    load pd -silent
    set xs [expr {$pdx::W + $gap}]
    getcell pd_xor child 0 0 parent 0 0
    identify xor
    getcell pd_stage child 0 0 parent ${xs}um 0
    identify stage
    select clear
    expand

    # join the five interface nets, each on metal2 with a metal3 step where the heights differ
    set k 0
    foreach net {g ln lb l pg} {
        lassign [at xor $net] xa ya
        lassign [at stage $net] xb yb
        set xm [expr {$pdx::W + 1.5 + $k * 0.8}]
        lay::rect metal2 [expr {$xa - 0.15}] [expr {$ya - 0.15}] [expr {$xm + 0.15}] [expr {$ya + 0.15}]
        lay::rect metal2 [expr {$xm - 0.15}] [expr {$yb - 0.15}] [expr {$xb + 0.15}] [expr {$yb + 0.15}]
        if {abs($ya - $yb) > 0.001} {
            lay::via 2 $xm $ya h v
            lay::via 2 $xm $yb h v
            lay::rect metal3 [expr {$xm - 0.15}] [expr {min($ya,$yb) - 0.15}] [expr {$xm + 0.15}] [expr {max($ya,$yb) + 0.15}]
        }
        incr k
    }

    # join the rails: gnd and vdd straight, vcc by a vertical strap in the gap
    lay::rect metal4 $pdx::W 0 $xs 3.0
    lay::rect metal4 $pdx::W 3.5 $xs 6.5
    lassign [vcc_y stage] s1 s2
    set v1 [expr {$pdx::H - 3.0}]
    set xv [expr {$xs - 2.0}]
    lay::rect metal4 $xv [expr {min($v1, $s1)}] $xs [expr {max($pdx::H, $s2)}]
    lay::rect metal4 [expr {$pdx::W - 0.5}] $v1 $xv $pdx::H
    lay::rect metal4 $xv $s1 [expr {$xs + 0.5}] $s2

    # label the ports of pd
    foreach net {ref_p ref_n fb_p fb_n en} {
        lassign [at xor $net] x y
        pdx::pin $net metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    set layer [goto stage/icp]
    if {$layer eq ""} { error "pd: no pin icp in stage" }
    paint $layer
    label icp c $layer
    port make
    pdx::pin gnd metal4 0 0 1.0 3.0
    pdx::pin vdd metal4 0 3.5 1.0 6.5
    pdx::pin vcc metal4 0 $v1 1.0 $pdx::H
}

pdt::draw
load pd
lay::report build/layout/wires.csv
file mkdir build/layout
gds write build/layout/pd.gds
catch {cellname delete "(UNNAMED)"}
cd build/layout
writeall force
cd ../..
quit -noprompt
