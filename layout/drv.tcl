# ============================================================================
# drv.tcl  drawn gate driver from the kit's device generators
# ============================================================================
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#       layout/drv.tcl            (writes build/layout/drv.gds)
# Units are um on the 5 nm grid. The PG half sits above y = 0, the NG half
# below; the level shifters are one cell, placed and mirrored about y = 0.
# Layers: met1 gates and straps, met2 source/drain bars, met3 vertical
# spines, met4 supply plates and channel tracks, met5 joins the two VIN plates.

file mkdir build/layout
cd build/layout
# cells are drawn in memory; a stale .mag here would be loaded instead
foreach f [glob -nocomplain *.mag] { file delete $f }

# ---------------------------------------------------------------------------
# drawing helpers
# ---------------------------------------------------------------------------
proc on_grid {x} { format %.3f [expr {round($x*200.0)/200.0}] }
proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}
# vias, centred; via1_wide keeps its metal1 within 0.26 um of height
proc via1 {x y} {
    rect m1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    rect m2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc via1_wide {x y} {
    rect m1 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
    rect m2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc via2 {x y} {
    rect m2 [expr {$x-0.185}] [expr {$y-0.14}] [expr {$x+0.185}] [expr {$y+0.14}]
    rect m3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
proc via3 {x y} {
    rect m3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect m4 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}
proc via12 {x y} { via1 $x $y; via2 $x $y }
proc via23 {x y} { via2 $x $y; via3 $x $y }
proc via123 {x y} { via1 $x $y; via2 $x $y; via3 $x $y }
proc pin {name layer x y} {
    box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    label $name FreeSans 0.3 0 0 0 c $layer
    port make
}

# ---------------------------------------------------------------------------
# devices: a generator cell centred at cx cy; its stripes carry the listed nets
# (the ring gets metal1 on its left and right sides only: with two sides that
# meet, the generator draws overlapping contact arrays at the corner)
# ---------------------------------------------------------------------------
proc device {name type w l nf cx cy nets {sides 1}} {
    global dev
    box 0 0 0 0
    set side_via [expr {$sides ? 100 : 0}]
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf guard 1 \
        viagl $side_via viagr $side_via viagt 0 viagb 0
    set bbox [cellname property [instance list celldef $name] FIXED_BBOX]
    set half_width [expr {-[lindex $bbox 0]*0.005}]
    set half_height [expr {-[lindex $bbox 1]*0.005}]
    if {abs($half_width - [ring_half_width $type $l $nf]) > 0.003} {
        error "$name: ring half width $half_width"
    }
    select cell $name
    set dx [on_grid [expr {$cx-$half_width}]]; set dy [on_grid [expr {$cy-$half_height}]]
    if {$dx >= 0} {move e ${dx}um} else {move w [on_grid [expr {-$dx}]]um}
    if {$dy >= 0} {move n ${dy}um} else {move s [on_grid [expr {-$dy}]]um}
    select clear
    set dev($name) [dict create type $type w $w l $l nf $nf cx $cx cy $cy \
        half_width $half_width half_height $half_height pitch [expr {$l+0.29}] nets $nets \
        pad_gap [expr {[string index $type 0] eq "p" ? 0.205 : 0.16}] \
        pad_half [expr {max($l/2.0-0.02, 0.145)}]]
    # ring sides 0.32 um wide, so that vias and straps on them leave no notch;
    # with sides 0 (rows of a stack, whose rings overlap) the ring's sides get
    # no contacts, since two rows' contacts would meet at the shared corners
    if {$sides} {
        foreach x [list [ring_left $name] [ring_right $name]] {
            rect m1 [expr {$x-0.16}] [ring_bottom $name] [expr {$x+0.16}] [ring_top $name]
        }
    }
    # thin-oxide gate pads are under the metal1 minimum area: grow them outwards
    if {[string first 01v8 $type] >= 0} {
        set x1 [expr {[gate_x $name 0]-0.145}]; set x2 [expr {[gate_x $name 0]+0.145}]
        lassign [pad_rows $name t] y1 y2; rect m1 $x1 $y1 $x2 [expr {$y2+0.12}]
        lassign [pad_rows $name b] y1 y2; rect m1 $x1 [expr {$y1-0.12}] $x2 $y2
    }
}
# ring half width that the generator draws
proc ring_half_width {type l nf} {
    expr {$nf*($l+0.29)/2.0 + ([string first 01v8 $type] >= 0 ? 0.57 : 0.67)}
}
# ring half height
proc ring_half_height {type w} {
    set p [expr {[string index $type 0] eq "p"}]
    if {[string first 01v8 $type] >= 0} {
        return [expr {$w/2.0 + ($p ? 0.83 : 0.785)}]
    }
    expr {$w/2.0 + ($p ? 1.01 : 0.965)}
}
proc param {name key} { global dev; dict get $dev($name) $key }
proc stripe_x {name i} { expr {[param $name cx] + ($i - [param $name nf]/2.0)*[param $name pitch]} }
proc gate_x {name i} { expr {[param $name cx] + ($i + 0.5 - [param $name nf]/2.0)*[param $name pitch]} }
proc diff_top {name} { expr {[param $name cy] + [param $name w]/2.0} }
proc diff_bottom {name} { expr {[param $name cy] - [param $name w]/2.0} }
proc ring_left {name} { expr {[param $name cx] - [param $name half_width]} }
proc ring_right {name} { expr {[param $name cx] + [param $name half_width]} }
proc ring_top {name} { expr {[param $name cy] + [param $name half_height]} }
proc ring_bottom {name} { expr {[param $name cy] - [param $name half_height]} }
# gate pad row of side t or b: {y1 y2}
proc pad_rows {name side} {
    set gap [param $name pad_gap]
    if {$side eq "t"} {
        set y1 [expr {[diff_top $name] + $gap}]
        return [list $y1 [expr {$y1+0.23}]]
    }
    set y2 [expr {[diff_bottom $name] - $gap}]
    list [expr {$y2-0.23}] $y2
}
proc pad_centre {name side} { lassign [pad_rows $name $side] a b; expr {($a+$b)/2.0} }
# metal1 over gate pads i0..i1 of one side
proc gate_bar {name side {i0 0} {i1 -1}} {
    lassign [pad_rows $name $side] y1 y2
    if {$i1 < 0} {set i1 [expr {[param $name nf]-1}]}
    set h [param $name pad_half]
    rect m1 [expr {[gate_x $name $i0]-$h}] $y1 [expr {[gate_x $name $i1]+$h}] $y2
}
# metal2 bar over y1..y2 from x_from to x_to, via1 on every stripe of net
proc bar {name net y1 y2 x_from x_to} {
    rect m2 $x_from $y1 $x_to $y2
    set i 0
    foreach n [param $name nets] {
        if {$n eq $net} {
            set x [stripe_x $name $i]
            rect m1 [expr {$x-0.13}] [diff_bottom $name] [expr {$x+0.13}] [diff_top $name]
            rect via1 [expr {$x-0.13}] [expr {$y1+0.03}] [expr {$x+0.13}] [expr {$y2-0.03}]
        }
        incr i
    }
}
# first and last stripe of a net
proc stripe_span {name net} {
    set xs {}; set i 0
    foreach n [param $name nets] { if {$n eq $net} {lappend xs [stripe_x $name $i]}; incr i }
    list [lindex $xs 0] [lindex $xs end]
}
# end stripes of net joined to the ring beside them
proc bridge {name net} {
    set y [param $name cy]
    set n [param $name nf]
    if {[lindex [param $name nets] 0] eq $net} {
        rect m1 [ring_left $name] [expr {$y-0.15}] [stripe_x $name 0] [expr {$y+0.15}]
    }
    if {[lindex [param $name nets] end] eq $net} {
        rect m1 [stripe_x $name $n] [expr {$y-0.15}] [ring_right $name] [expr {$y+0.15}]
    }
}
# ring of side t or b up to the met4 plate (one contact on its local interconnect)
proc tie {name side {x ""}} {
    if {$x eq ""} {set x [param $name cx]}
    set y [expr {$side eq "t" ? [ring_top $name] : [ring_bottom $name]}]
    rect mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    via123 $x $y
}
# met2 strip up to met4 through via2 and via3 strips
proc up_to_plate {x1 y1 x2 y2} {
    rect via2 [expr {$x1+0.1}] [expr {$y1+0.05}] [expr {$x2-0.1}] [expr {$y2-0.05}]
    rect m3 [expr {$x1+0.05}] $y1 [expr {$x2-0.05}] $y2
    rect via3 [expr {$x1+0.1}] [expr {$y1+0.05}] [expr {$x2-0.1}] [expr {$y2-0.05}]
}
proc alternate {a b n} {
    set l {}
    for {set i 0} {$i <= $n} {incr i} { lappend l [expr {$i%2 ? $b : $a}] }
    return $l
}

# ---------------------------------------------------------------------------
# rows (PG half; the NG half is the same with y negated)
# ---------------------------------------------------------------------------
# NMOS row: diffusion edge towards the channel; PMOS row likewise
set y_nmos 11.6
set y_pmos 16.575
# channel between the rings: stage inputs on met1, tracks on met2 and met4
set y_channel 14.065
set y_vdd_channel 12.9
set y_tracks {13.6 14.1 14.7}
set y_pgoff 14.0
set y_ng 15.15
# weak row above the PMOS row, VDD track along the edge
set y_weak 29.755
set y_vdd 31.7
# plates (met4): PGND over both NMOS rows, VIN over each PMOS row
set y_pgnd 12.2
set y_vin_inner 15.8
set y_vin_outer 31.0

# bars of a stage device, counted from the channel-facing edge; D bars reach
# the spine at xsp, S bars the ring on the left
proc bars {name s dnet snet xsp} {
    set w [param $name w]
    set p [expr {[string index [param $name type] 0] eq "p"}]
    if {$p} {
        set e0 [expr {$s>0 ? [diff_bottom $name] : [diff_top $name]}]; set dir $s
    } else {
        set e0 [expr {$s>0 ? [diff_top $name] : [diff_bottom $name]}]; set dir [expr {-$s}]
    }
    set inner 0
    set n [param $name nf]
    for {set i 1} {$i < $n} {incr i} {
        if {[lindex [param $name nets] $i] eq $snet} {set inner 1}
    }
    if {$w < 2} {
        set nb 1; set pitch $w; set h [expr {min($w, 1.2)}]
    } else {
        set nb [expr {max(2, int($w/2.0))}]
        set pitch [expr {$w/double($nb)}]
        set h [expr {min(1.2, $pitch-0.4)}]
    }
    for {set k 0} {$k < $nb} {incr k} {
        set yc [expr {$e0 + $dir*($k+0.5)*$pitch}]
        set y1 [expr {$yc-$h/2.0}]; set y2 [expr {$yc+$h/2.0}]
        if {$k % 2 == 0 || !$inner} {
            lassign [stripe_span $name $dnet] xa xb
            bar $name $dnet $y1 $y2 [expr {$xa-0.2}] [expr {$xsp+0.45}]
            if {$h >= 0.5} {
                rect via2 [expr {$xa-0.1}] [expr {$y1+0.05}] [expr {$xsp+0.40}] [expr {$y2-0.05}]
                rect m3 [expr {$xa-0.15}] $y1 $xsp $y2
            } else {
                rect via2 [expr {$xsp+0.12}] [expr {$y1+0.05}] [expr {$xsp+0.40}] [expr {$y2-0.05}]
            }
        } else {
            lassign [stripe_span $name $snet] xa xb
            set xe [expr {max($xb+0.15, $xa+0.55)}]
            bar $name $snet $y1 $y2 [expr {[ring_left $name]-0.16}] [expr {$xe+0.05}]
            via1 [ring_left $name] $yc
            up_to_plate [expr {$xa-0.05}] $y1 $xe $y2
        }
    }
    bridge $name $snet
}

# inverter column: PMOS over channel over NMOS (PG half), left ring line x0;
# the input comes on met1 from a via at x_input, the output spine starts at xsp
# (default: the column's right ring line); returns the right ring line
proc column {tag s x0 wp lp mp wn ln mn x_input dnet {xsp ""}} {
    global y_nmos y_pmos y_channel
    set hv_p pfet_g5v0d10v5; set hv_n nfet_g5v0d10v5
    set pfar [expr {$s>0 ? "t" : "b"}]; set nfar [expr {$s>0 ? "b" : "t"}]
    device ${tag}p $hv_p $wp $lp $mp [expr {$x0+[ring_half_width $hv_p $lp $mp]}] \
        [expr {$s*($y_pmos+$wp/2.0)}] [alternate VIN $dnet $mp]
    device ${tag}n $hv_n $wn $ln $mn [expr {$x0+[ring_half_width $hv_n $ln $mn]}] \
        [expr {$s*($y_nmos-$wn/2.0)}] [alternate PGND $dnet $mn]
    set x_ring [expr {max([ring_right ${tag}p], [ring_right ${tag}n])}]
    if {$xsp eq ""} {set xsp $x_ring}
    # gates: pads towards the channel, joined through it
    set ps [expr {$s>0 ? "b" : "t"}]; set ns [expr {$s>0 ? "t" : "b"}]
    gate_bar ${tag}p $ps; gate_bar ${tag}n $ns
    lassign [pad_rows ${tag}p $ps] a1 a2; lassign [pad_rows ${tag}n $ns] b1 b2
    set ya [expr {min($a1,$b1)}]; set yb [expr {max($a2,$b2)}]
    set last [expr {[gate_x ${tag}n [expr {$mn-1}]] + [param ${tag}n pad_half] - 0.15}]
    set last [expr {min($last, [gate_x ${tag}p [expr {$mp-1}]] + [param ${tag}p pad_half] - 0.15)}]
    for {set x [gate_x ${tag}p 0]} {$x <= $last + 0.001} {set x [expr {$x + 3.95}]} {
        rect m1 [expr {$x-0.15}] $ya [expr {$x+0.15}] $yb
    }
    rect m1 $x_input [expr {$s*$y_channel-0.15}] [gate_x ${tag}p 0] [expr {$s*$y_channel+0.15}]
    via12 $x_input [expr {$s*$y_channel}]
    # drains to the spine, sources to the plates
    bars ${tag}p $s $dnet VIN $xsp
    bars ${tag}n $s $dnet PGND $xsp
    tie ${tag}p $pfar; tie ${tag}n $nfar
    return $x_ring
}
# spine of a column output, met3, through both rows
proc spine {s x0 x1 {top 27.9}} {
    rect m3 $x0 [expr {$s*0.9}] $x1 [expr {$s*$top}]
}

# ===========================================================================
# level shifter cell (drawn once, placed twice)
# ===========================================================================
load drv_ls -silent
# thin-oxide columns: inverters I1..I3, rings 0.5 um apart
set x_thin 1.8
set y_thin_nmos 2.685
set y_thin_pmos 5.9
set y_thin_channel 4.27
set thin_n nfet_01v8; set thin_p pfet_01v8
set i 0
foreach {inv wn wp a y} {i1 0.42 0.84 IN inb i2 1 2 inb ind i3 1 2 ind inr} {
    set cx [expr {$x_thin + 0.79 + 2.08*$i}]
    device ${inv}n $thin_n $wn 0.15 1 $cx [expr {$y_thin_nmos-$wn/2.0}] [list VSS $y]
    device ${inv}p $thin_p $wp 0.15 1 $cx [expr {$y_thin_pmos+$wp/2.0}] [list VDD $y]
    rect m1 [expr {$cx-0.15}] [lindex [pad_rows ${inv}n t] 0] [expr {$cx+0.15}] [lindex [pad_rows ${inv}p b] 1]
    bridge ${inv}n VSS; bridge ${inv}p VDD
    # output: drain to drain on met2, beside the gate line
    set xd [expr {$cx+0.55}]
    foreach d [list ${inv}n ${inv}p] {
        via1 [stripe_x $d 1] [param $d cy]
        rect m2 [stripe_x $d 1] [expr {[param $d cy]-0.13}] $xd [expr {[param $d cy]+0.13}]
    }
    rect m2 [expr {$xd-0.16}] [param ${inv}n cy] [expr {$xd+0.16}] [param ${inv}p cy]
    set x_output($y) $xd
    # rings joined to the previous column's
    if {$i > 0} {
        rect m1 [ring_right ${prev}n] 1.6 [ring_left ${inv}n] 2.0
        rect m1 [ring_right ${prev}p] 5.4 [ring_left ${inv}p] 5.9
    }
    set prev $inv
    incr i
}
# input of I1 (the port is drawn in the top cell), I2 and I3 from the outputs
via1 [param i1n cx] $y_thin_channel
foreach {inv a} {i2 inb i3 ind} {
    via1 $x_output($a) $y_thin_channel
    rect m1 $x_output($a) [expr {$y_thin_channel-0.15}] [param ${inv}n cx] [expr {$y_thin_channel+0.15}]
}
# input pair M1/M2 (nf 2 x 5 um) and latch pair M3/M4, side by side
set hv_n nfet_g5v0d10v5; set hv_p pfet_g5v0d10v5
set x_input1 [expr {[ring_right i3n] + 2.6 + 1.46}]
set x_input2 [expr {$x_input1 + 3.87}]
set y_input [expr {2.4 + [ring_half_height $hv_n 5]}]
device m1 $hv_n 5 0.5 2 $x_input1 $y_input {VSS OUTB VSS}
device m2 $hv_n 5 0.5 2 $x_input2 $y_input {VSS OUT VSS}
device m3 $hv_p 0.75 1 1 [expr {$x_input1-0.645}] [expr {$y_pmos+0.375}] {VIN OUTB}
device m4 $hv_p 0.75 1 1 [expr {$x_input2-0.645}] [expr {$y_pmos+0.375}] {VIN OUT}
foreach m {m1 m2} { bridge $m VSS }
foreach m {m3 m4} { bridge $m VIN; tie $m t }
# one well for the latch pair
rect nwell [ring_left m3] [expr {[ring_bottom m3]-0.475}] [ring_right m4] [expr {[ring_top m3]+0.475}]
# gates of M1/M2 from below: ind and inr on met3 tracks under the pair
foreach {m net yt} {m1 ind 1.7 m2 inr 0.9} {
    gate_bar $m b
    set xg [expr {[ring_left $m]+0.6}]
    set yg [pad_centre $m b]
    rect m1 $xg [lindex [pad_rows $m b] 0] [gate_x $m 0] [lindex [pad_rows $m b] 1]
    via1_wide $xg $yg; via2 $xg $yg
    rect m3 [expr {$xg-0.2}] [expr {$yt-0.2}] [expr {$xg+0.2}] $yg
    rect m2 [expr {$x_output($net)-0.16}] $yt [expr {$x_output($net)+0.16}] [param i2n cy]
    via2 $x_output($net) $yt
    rect m3 $x_output($net) [expr {$yt-0.2}] $xg [expr {$yt+0.2}]
}
# OUTB and OUT: input drain up to latch drain on met2
foreach {mn mp} {m1 m3 m2 m4} {
    set x [param $mn cx]
    rect m1 [expr {$x-0.13}] [diff_bottom $mn] [expr {$x+0.13}] [diff_top $mn]
    rect via1 [expr {$x-0.13}] [expr {[diff_bottom $mn]+0.1}] [expr {$x+0.13}] [expr {[diff_top $mn]-0.1}]
    rect m1 [expr {$x-0.13}] [diff_bottom $mp] [expr {$x+0.13}] [diff_top $mp]
    rect via1 [expr {$x-0.13}] [expr {[diff_bottom $mp]+0.03}] [expr {$x+0.13}] [expr {[diff_top $mp]-0.03}]
    rect m2 [expr {$x-0.16}] [diff_bottom $mn] [expr {$x+0.16}] [diff_top $mp]
}
# cross-coupling: M4 gate from OUTB, M3 gate from OUT
foreach {mp src y} {m4 m1 14.8 m3 m2 13.6} {
    set xg [param $mp cx]
    rect m1 [expr {$xg-0.15}] $y [expr {$xg+0.15}] [lindex [pad_rows $mp b] 1]
    via1 [param $src cx] $y
    rect m1 [param $src cx] [expr {$y-0.15}] $xg [expr {$y+0.15}]
}
# VSS: thin and input-pair rings down to the domain ring
set x_domain_right [expr {[ring_right m2] + 1.0}]
set x_domain_left 0.6
rect m1 [expr {$x_thin-0.16}] 0 [expr {$x_thin+0.16}] [ring_bottom i1n]
foreach m {m1 m2} { rect m1 [expr {[param $m cx]-0.15}] 0 [expr {[param $m cx]+0.15}] [ring_bottom $m] }
# VDD: thin PMOS rings to the VDD line (met3, top cell)
via12 $x_thin 6.5
# domain ring (VSS, p tap) round the VDD-domain devices; the substrate inside
# is cut off from PGND's (81/53), else the two grounds would extract shorted
set y_domain_top 10.0
# (its side on the axis is common to both cells and drawn in the top cell)
proc tap_line {x1 y1 x2 y2} {
    rect psd [expr {$x1-0.145}] [expr {$y1-0.145}] [expr {$x2+0.145}] [expr {$y2+0.145}]
    rect li [expr {$x1-0.085}] [expr {$y1-0.085}] [expr {$x2+0.085}] [expr {$y2+0.085}]
    rect m1 [expr {$x1-0.145}] [expr {$y1-0.145}] [expr {$x2+0.145}] [expr {$y2+0.145}]
    if {$y1 == $y2} {
        rect psc [expr {$x1+0.4}] [expr {$y1-0.085}] [expr {$x2-0.4}] [expr {$y2+0.085}]
        rect mcon [expr {$x1+0.4}] [expr {$y1-0.085}] [expr {$x2-0.4}] [expr {$y2+0.085}]
    } else {
        rect psc [expr {$x1-0.085}] [expr {$y1+0.4}] [expr {$x2+0.085}] [expr {$y2-0.4}]
        rect mcon [expr {$x1-0.085}] [expr {$y1+0.4}] [expr {$x2+0.085}] [expr {$y2-0.4}]
    }
}
tap_line $x_domain_left $y_domain_top $x_domain_right $y_domain_top
tap_line $x_domain_left 0 $x_domain_left $y_domain_top
tap_line $x_domain_right 0 $x_domain_right $y_domain_top
rect isosub [expr {$x_domain_left-0.6}] 0 [expr {$x_domain_right+0.6}] [expr {$y_domain_top+0.6}]

# ===========================================================================
# VDD-good detector cell (layout/drv_vg.tcl), left of the shifters
# ===========================================================================
source ../../layout/drv_vg.tcl

# ===========================================================================
# top cell
# ===========================================================================
load drv -silent
box 0 0 0 0
getcell drv_ls child 0 0 parent 0 0
getcell drv_ls child 0 0 parent 0 0 v
getcell drv_vg child 0 0 parent -1um 0
tap_line $x_domain_left 0 $x_domain_right 0
# level shifter nets in the top cell's frame (PG half; NG half mirrored)
set x_outb [param m1 cx]; set x_out [param m2 cx]
set x_vdd $x_thin

# met3 lines beside the shifters: lpb and lnb within their own half, lp and
# ln across the axis, pgoff off its channel track
set x_lpb [expr {$x_domain_right + 1.1}]
set x_lnb [expr {$x_lpb + 0.8}]
set x_lp [expr {$x_lnb + 0.8}]
set x_ln [expr {$x_lp + 0.8}]
set x_pgoff [expr {$x_ln + 0.8}]

# ---------------------------------------------------------------------------
# go gates: NAND of own input, other input low, other gate sensed off, VDD
# ---------------------------------------------------------------------------
# each go gate sits in the half of the sense inverter that feeds it, so
# the weak sense outputs stay short; its output crosses the axis instead
# strong NMOS of the NG sense in the NMOS row before the go gates
set x_sense_nmos [expr {$x_pgoff + 1.2}]
set x_go [expr {$x_sense_nmos + 2.13 + 0.95}]
proc go_gate {s tag x0 wf wp wn nfoot own_input other_complement sensed_off out foot} {
    global y_nmos y_pmos
    set hv_n nfet_g5v0d10v5; set hv_p pfet_g5v0d10v5
    set ns [expr {$s>0 ? "t" : "b"}]; set ps [expr {$s>0 ? "b" : "t"}]
    # VDD foot: nf fingers of 5 um, foot node in the odd stripes
    set hf [ring_half_width $hv_n 0.5 $nfoot]
    device ${tag}7 $hv_n $wf 0.5 $nfoot [expr {$x0+$hf}] [expr {$s*($y_nmos-$wf/2.0)}] \
        [alternate PGND $foot $nfoot]
    # series stack, foot end on the left: sensed_off, other_complement, own_input
    set xs [expr {[ring_right ${tag}7] + 0.95}]
    set h3 [ring_half_width $hv_n 0.5 3]
    device ${tag}n $hv_n $wn 0.5 3 [expr {$xs+$h3}] [expr {$s*($y_nmos-$wn/2.0)}] \
        [list $foot ${foot}2 ${foot}1 $out]
    device ${tag}p $hv_p $wp 0.5 3 [expr {$xs+$h3}] [expr {$s*($y_pmos+$wp/2.0)}] \
        [list VIN $out VIN $out]
    # one gate line through the channel per finger pair
    set i 0
    foreach net [list $sensed_off $other_complement $own_input] {
        set x [gate_x ${tag}n $i]
        lassign [pad_rows ${tag}n $ns] a1 a2; lassign [pad_rows ${tag}p $ps] b1 b2
        rect m1 [expr {$x-0.15}] [expr {min($a1,$b1)}] [expr {$x+0.15}] [expr {max($a2,$b2)}]
        incr i
    }
    # foot gate bar
    gate_bar ${tag}7 $ns
    set xf [gate_x ${tag}7 0]
    rect m1 [expr {$xf-0.15}] [lindex [pad_rows ${tag}7 $ns] 0] [expr {$xf+0.15}] [lindex [pad_rows ${tag}7 $ns] 1]
    return [ring_right ${tag}n]
}
# bars of the go gates: slot k from the channel-facing edge of a device
proc slot {name s k pitch h} {
    set p [expr {[string index [param $name type] 0] eq "p"}]
    if {$p} {
        set e0 [expr {$s>0 ? [diff_bottom $name] : [diff_top $name]}]; set dir $s
    } else {
        set e0 [expr {$s>0 ? [diff_top $name] : [diff_bottom $name]}]; set dir [expr {-$s}]
    }
    set yc [expr {$e0 + $dir*($k+0.5)*$pitch}]
    list [expr {$yc-$h/2.0}] [expr {$yc+$h/2.0}]
}
proc go_bars {s tag out foot xsp} {
    set pfar [expr {$s>0 ? "t" : "b"}]; set nfar [expr {$s>0 ? "b" : "t"}]
    # PMOS: out to the spine, VIN stripes to the ring
    set pitch [expr {[param ${tag}p w]/2.0}]
    set h [expr {min(1.2, $pitch-0.35)}]
    lassign [slot ${tag}p $s 0 $pitch $h] y1 y2
    lassign [stripe_span ${tag}p $out] xa xb
    bar ${tag}p $out $y1 $y2 [expr {$xa-0.2}] [expr {$xsp+0.45}]
    rect via2 [expr {$xsp+0.12}] [expr {$y1+0.05}] [expr {$xsp+0.40}] [expr {$y2-0.05}]
    lassign [slot ${tag}p $s 1 $pitch $h] y1 y2
    lassign [stripe_span ${tag}p VIN] xa xb
    bar ${tag}p VIN $y1 $y2 [expr {[ring_left ${tag}p]-0.2}] [expr {$xb+0.2}]
    via1 [ring_left ${tag}p] [expr {($y1+$y2)/2.0}]
    bridge ${tag}p VIN
    tie ${tag}p $pfar
    # NMOS stack: out to the spine, foot node to the foot device
    set pitch [expr {[param ${tag}n w]/2.0}]
    set h [expr {min(1.2, $pitch-0.4)}]
    lassign [slot ${tag}n $s 0 $pitch $h] y1 y2
    bar ${tag}n $out $y1 $y2 [expr {[stripe_x ${tag}n 3]-0.2}] [expr {$xsp+0.45}]
    rect via2 [expr {$xsp+0.12}] [expr {$y1+0.05}] [expr {$xsp+0.40}] [expr {$y2-0.05}]
    lassign [slot ${tag}n $s 1 $pitch $h] y1 y2
    lassign [stripe_span ${tag}7 $foot] xa xb
    bar ${tag}7 $foot $y1 $y2 [expr {$xa-0.2}] [expr {[stripe_x ${tag}n 0]+0.2}]
    bar ${tag}n $foot $y1 $y2 [expr {$xa-0.2}] [expr {[stripe_x ${tag}n 0]+0.2}]
    tie ${tag}n $nfar
    # foot: PGND stripes to the ring and the plate
    bridge ${tag}7 PGND
    if {[param ${tag}7 nf] > 2} {
        lassign [slot ${tag}n $s 0 $pitch $h] y1 y2
        lassign [stripe_span ${tag}7 PGND] xa xb
        bar ${tag}7 PGND $y1 $y2 [expr {[ring_left ${tag}7]-0.2}] [expr {$xb+0.2}]
        up_to_plate [expr {$xa-0.05}] $y1 [expr {$xb+0.15}] $y2
    }
    tie ${tag}7 $nfar
}
# NG half: A gates (lp, lnb, ngoff) to pgl; PG half: B gates (ln, lpb, pgoff) to ngb
set x_go_a [go_gate -1 a $x_go 5 1.5 3 2 lp lnb ngoff pgl a3]
set x_go_b [go_gate 1 b $x_go 5 3 5 3 ln lpb pgoff ngb b3]
set x_go_right [expr {max($x_go_a, $x_go_b)}]
# spines of pgl (up to the PG taper) and ngb (down to the NG taper)
set x_pgl [expr {$x_go_right+0.475}]
set x_ngb [expr {$x_go_right+2.225}]
go_bars -1 a pgl a3 [expr {$x_pgl-0.26}]
go_bars 1 b ngb b3 [expr {$x_ngb-0.26}]
# (0.5 um: a go node carries only the first stage's gate charge)
rect m3 [expr {$x_pgl-0.25}] [expr {-$y_pmos-1.0}] [expr {$x_pgl+0.25}] 30.2
rect m3 [expr {$x_ngb-0.25}] -30.2 [expr {$x_ngb+0.25}] [expr {$y_pmos+3.2}]

# weak pulls (L 20): hold the go node off with VDD absent; gates on VDD
proc weak_pull {s tag xs0 node} {
    global y_weak y_vdd
    set hv_p pfet_g5v0d10v5
    set hx [ring_half_width $hv_p 20 2]
    device $tag $hv_p 0.42 20 2 [expr {$xs0+$hx-0.67}] [expr {$s*$y_weak}] [list $node ${tag}m VIN]
    set side [expr {$s>0 ? "t" : "b"}]
    gate_bar $tag $side
    # node stripe onto the go spine
    via12 $xs0 [expr {$s*$y_weak}]
    # VIN stripe to the ring, ring to the plate
    bridge $tag VIN
    via123 [ring_right $tag] [expr {$s*$y_weak}]
    # gates up to the VDD track
    set xg [expr {[gate_x $tag 0]}]
    set yg [pad_centre $tag $side]
    via1_wide $xg $yg
    rect m2 [expr {$xg-0.16}] $yg [expr {$xg+0.16}] [expr {$s*$y_vdd}]
    via23 $xg [expr {$s*$y_vdd}]
}
weak_pull 1 aw $x_pgl pgl
weak_pull -1 bw $x_ngb ngb

# ---------------------------------------------------------------------------
# tapers, about x4 a stage; spines between the columns carry each output
# ---------------------------------------------------------------------------
# PG last stage: 27 pF in about 2 ns, 49 mA peak at tt and 64 mA at ff_cold
# (blk_drv); its spine is 5 um of met3, 74 mA at the kit's 14.9 mA/um r.m.s.
# (90 C), and its three drain bars are each 1.2 um of met2 under 1.1 um of
# met3, 71 mA together. NG last stage: 16 pF in about 1.3 ns, 40 mA peak at
# tt and 59 mA at ff_cold, the same straps.
set x [expr {$x_ngb+1.425}]
set x_input $x_pgl
foreach {tag wp mp wn mn o} {p1 5 1 3 1 p1  p2 10 2 7 1 p2  p3 10 8 10 4 p3} {
    set x_ring [column $tag 1 $x $wp 0.5 $mp $wn 0.5 $mn $x_input $o]
    set x_input [expr {$x_ring+0.475}]
    spine 1 [expr {$x_ring-0.15}] [expr {$x_ring+1.1}]
    set x [expr {$x_ring+0.95}]
}
set x_pg [column p4 1 $x 10 0.5 34 10 0.5 16 [expr {$x-0.475}] PG]
spine 1 [expr {$x_pg-0.15}] [expr {$x_pg+5.0}]
set x [expr {$x_ngb+1.425}]
set x_input $x_ngb
foreach {tag wp mp wn mn o} {n1 10 2 7 1 n1  n2 10 8 10 3 n2} {
    set x_ring [column $tag -1 $x $wp 0.5 $mp $wn 0.5 $mn $x_input $o]
    set x_input [expr {$x_ring+0.475}]
    spine -1 [expr {$x_ring-0.15}] [expr {$x_ring+1.1}]
    set x [expr {$x_ring+0.95}]
}
set x_ng [column n3 -1 $x 10 0.5 30 10 0.5 35 [expr {$x-0.475}] NG]
spine -1 [expr {$x_ng-0.15}] [expr {$x_ng+5.0}]

# ---------------------------------------------------------------------------
# gate sense: each output of a weak device is kept to a few um of wire, since
# its load sets the dead time (24 fF of wire on pgon tripled the pn dead time)
# ---------------------------------------------------------------------------
set hv_n nfet_g5v0d10v5; set hv_p pfet_g5v0d10v5
# PG sense beside the last PG stage: weak NMOS (L 20) along the channel with
# its drain under the strong PMOS (7 um as 2 x 3.5), inverter to pgoff beside
set x_weak_drain [expr {$x_pg+10.85}]
device spp $hv_p 3.5 0.5 2 $x_weak_drain [expr {$y_pmos+1.75}] {VIN pgon VIN}
device spn $hv_n 0.42 20 1 [expr {$x_weak_drain+0.67-[ring_half_width $hv_n 20 1]}] [expr {$y_nmos-0.21}] {PGND pgon}
set x_inverter [expr {[ring_right spp]+0.95}]
device sqp $hv_p 1.5 0.5 1 [expr {$x_inverter+1.065}] [expr {$y_pmos+0.75}] {VIN pgoff}
device sqn $hv_n 1 0.5 1 [expr {$x_inverter+1.065}] [expr {$y_nmos-0.5}] {PGND pgoff}
foreach d {spp sqp} { bridge $d VIN; tie $d t }
foreach d {sqn spn} { bridge $d PGND }
tie sqn b
# the weak NMOS's ring reaches PGND through the last stage's ring (met1)
rect m1 [ring_right p4n] [expr {[ring_top spn]-0.5}] [ring_left spn] [expr {[ring_top spn]-0.2}]
# PG from the spine through the channel to both gates
gate_bar spp b; gate_bar spn t
set xg [gate_x spp 0]
rect m1 [expr {$xg-0.15}] [lindex [pad_rows spn t] 0] [expr {$xg+0.15}] [lindex [pad_rows spp b] 1]
rect m1 [expr {$x_pg+4.6}] [expr {$y_channel-0.15}] $xg [expr {$y_channel+0.15}]
via12 [expr {$x_pg+4.6}] $y_channel
# pgon: weak drain straight up to the strong drain, across to the inverter
set x_inverter_gate [gate_x sqp 0]
via1 $x_weak_drain [param spn cy]
rect m1 [expr {$x_weak_drain-0.13}] [diff_bottom spp] [expr {$x_weak_drain+0.13}] [diff_top spp]
rect via1 [expr {$x_weak_drain-0.13}] [expr {[diff_bottom spp]+0.1}] [expr {$x_weak_drain+0.13}] [expr {[diff_bottom spp]+1.0}]
rect m2 [expr {$x_weak_drain-0.16}] [param spn cy] [expr {$x_weak_drain+0.16}] [expr {[diff_bottom spp]+1.0}]
rect m1 [expr {$x_inverter_gate-0.15}] [lindex [pad_rows sqn t] 0] [expr {$x_inverter_gate+0.15}] [lindex [pad_rows sqp b] 1]
gate_bar sqn t; gate_bar sqp b
rect m2 $x_weak_drain [expr {13.3-0.15}] $x_inverter_gate [expr {13.3+0.15}]
via1 $x_inverter_gate 13.3
# pgoff: to its spine and onto the channel track
set x_ring [ring_right sqp]
foreach d {sqp sqn} {
    set y1 [expr {[param $d cy]-[param $d w]/2.0+0.1}]; set y2 [expr {[param $d cy]+[param $d w]/2.0-0.1}]
    bar $d pgoff $y1 $y2 [expr {[stripe_x $d 1]-0.2}] [expr {$x_ring+0.45}]
    rect via2 [expr {$x_ring+0.12}] [expr {$y1+0.05}] [expr {$x_ring+0.40}] [expr {$y2-0.05}]
}
rect m3 [expr {$x_ring-0.15}] [diff_bottom sqn] [expr {$x_ring+1.1}] [diff_top sqp]
via3 [expr {$x_ring+0.475}] $y_pgoff
set x_right [expr {$x_ring+1.1}]

# NG sense beside the first NG stage, next to the go gate that uses ngoff:
# strong NMOS in the NMOS row, weak PMOS W0.67 L6 and 2 x W0.42 L8 stacked under
# the channel, drains on the right against the go gate; the NG strap comes down
# at x_sense_gate, which lies over every gate only while each is 5.7 um or longer
device sn3 $hv_n 3 0.5 1 [expr {$x_sense_nmos+1.065}] [expr {-($y_nmos-1.5)}] {ngoff PGND}
bridge sn3 PGND; tie sn3 t [expr {[param sn3 cx]+0.4}]
set x_sense_drain [expr {[ring_left ap]-0.95-0.67}]
set yk [expr {-$y_pmos-0.21}]
foreach {tag w l} {sn1 0.67 6 sn2 0.42 8 sn4 0.42 8} {
    device $tag $hv_p $w $l 1 [expr {$x_sense_drain-($l+0.29)/2.0}] [expr {$yk-($w-0.42)/2.0}] {VIN ngoff}
    set yk [expr {[ring_bottom $tag]-0.95-[ring_half_height $hv_p 0.42]}]
    bridge $tag VIN
    via123 [ring_left $tag] [param $tag cy]
    via1 $x_sense_drain [param $tag cy]
    gate_bar $tag t
}
# gates: NG on the NG-channel met4 track, down through the stacked pads
lassign $y_tracks y_track0 y_track1 y_track2
set x_sense_gate [expr {$x_sense_nmos-0.33}]
via123 $x_sense_gate [expr {-$y_ng}]
rect m1 [expr {$x_sense_gate-0.15}] [lindex [pad_rows sn4 t] 0] [expr {$x_sense_gate+0.15}] [expr {-$y_ng}]
gate_bar sn3 b
rect m1 [expr {[param sn3 cx]-0.15}] [expr {-$y_ng-0.15}] [expr {[param sn3 cx]+0.15}] [lindex [pad_rows sn3 b] 1]
rect m1 $x_sense_gate [expr {-$y_ng-0.15}] [param sn3 cx] [expr {-$y_ng+0.15}]
rect m4 [expr {$x_sense_gate-0.25}] [expr {-$y_ng-0.2}] [expr {$x_ng+1.0}] [expr {-$y_ng+0.2}]
via3 [expr {$x_ng+0.75}] [expr {-$y_ng}]
# ngoff: both drains onto a track of its own, 0.7 um from the others
set x_sense_nmos_drain [stripe_x sn3 0]
set y_ngoff -15.0
via1 $x_sense_nmos_drain [param sn3 cy]; via2 $x_sense_nmos_drain [param sn3 cy]
rect m3 [expr {$x_sense_nmos_drain-0.25}] $y_ngoff [expr {$x_sense_nmos_drain+0.25}] [param sn3 cy]
via2 $x_sense_nmos_drain $y_ngoff
rect m2 [expr {$x_sense_drain-0.16}] [param sn4 cy] [expr {$x_sense_drain+0.16}] $y_ngoff
set x [gate_x an 0]
rect m2 $x_sense_nmos_drain [expr {$y_ngoff-0.15}] $x [expr {$y_ngoff+0.15}]
via1 $x $y_ngoff

# ---------------------------------------------------------------------------
# channels: level-shifter outputs, pgoff and VDD to the go gates
# ---------------------------------------------------------------------------
# a track of the channel to finger i of a go gate, from a via2 at xc
proc feed {xc y tag i} {
    via2 $xc $y
    set x [gate_x ${tag}n $i]
    rect m2 $xc [expr {$y-0.15}] $x [expr {$y+0.15}]
    via1 $x $y
}
# lpb: OUTB of the PG-half shifter, met3 at y 11, to the B gate
via2 $x_outb 11.0
rect m3 $x_outb 10.8 $x_lpb 11.2
rect m3 [expr {$x_lpb-0.2}] 10.8 [expr {$x_lpb+0.2}] $y_track1
feed $x_lpb $y_track1 b 1
# lnb: OUTB of the NG-half shifter, met4 at y -11, to the A gate
via23 $x_outb -11.0
rect m4 $x_outb -11.2 $x_lnb -10.8
via3 $x_lnb -11.0
rect m3 [expr {$x_lnb-0.2}] [expr {-$y_track1}] [expr {$x_lnb+0.2}] -11.0
feed $x_lnb [expr {-$y_track1}] a 1
# lp: OUT of the PG-half shifter, met2 at y 12.9, across to the A gate
rect m2 $x_out 12.75 $x_lp 13.05
via2 $x_lp 12.9
rect m3 [expr {$x_lp-0.2}] [expr {-$y_track0}] [expr {$x_lp+0.2}] 12.9
feed $x_lp [expr {-$y_track0}] a 2
# ln: OUT of the NG-half shifter, across to the B gate
rect m2 $x_out -13.05 $x_ln -12.75
via2 $x_ln -12.9
rect m3 [expr {$x_ln-0.2}] -12.9 [expr {$x_ln+0.2}] $y_track0
feed $x_ln $y_track0 b 2
# pgoff: PG-channel met4 track to the B gate
rect m4 $x_pgoff [expr {$y_pgoff-0.2}] [expr {$x_right-0.6}] [expr {$y_pgoff+0.2}]
via3 $x_pgoff $y_pgoff
rect m3 [expr {$x_pgoff-0.25}] $y_pgoff [expr {$x_pgoff+0.25}] $y_track2
feed $x_pgoff $y_track2 b 0
# VDD: one met3 line through both shifters, tracks to the weak pulls; the
# feet take vf, VDD switched by the detector, on the channel tracks
rect m3 [expr {$x_vdd-0.2}] [expr {-$y_vdd}] [expr {$x_vdd+0.2}] $y_vdd
foreach s {1 -1} tag {b a} w {aw bw} {
    set xf [gate_x ${tag}7 0]
    rect m4 -1.0 [expr {$s*$y_vdd_channel-0.2}] $xf [expr {$s*$y_vdd_channel+0.2}]
    via123 $xf [expr {$s*$y_vdd_channel}]
    rect m1 [expr {$xf-0.15}] [expr {$s*$y_vdd_channel}] [expr {$xf+0.15}] [pad_centre ${tag}7 [expr {$s>0 ? "t" : "b"}]]
    via3 $x_vdd [expr {$s*$y_vdd}]
    rect m4 $x_vdd [expr {$s*$y_vdd-0.25}] [gate_x $w 0] [expr {$s*$y_vdd+0.25}]
}

# detector: VDD from the met3 line, VSS from the shifters' domain ring, VIN
# from the NG half's plate; vf named on its track
rect m3 -1.0 19.8 [expr {$x_vdd+0.2}] 20.2
rect m1 -1.0 4.7 $x_domain_left 5.3
rect m4 -1.0 [expr {-$y_vin_outer}] [expr {$x_vdd+0.6}] [expr {-$y_vin_inner}]
box 0.5um [on_grid [expr {$y_vdd_channel-0.1}]]um 0.5um [on_grid [expr {$y_vdd_channel-0.1}]]um
label vf FreeSans 0.3 0 0 0 c m4

# ---------------------------------------------------------------------------
# plates and ports
# ---------------------------------------------------------------------------
set x_end [expr {$x_right + 0.5}]
rect m4 [expr {$x_sense_nmos+1.2}] [expr {-$y_pgnd}] $x_end $y_pgnd
rect m4 [expr {[ring_left m3]-0.5}] $y_vin_inner $x_end $y_vin_outer
rect m4 [expr {$x_vdd+0.5}] [expr {-$y_vin_inner}] $x_end [expr {-$y_vin_outer}]
# VIN plates joined on met5 over the tapers
foreach x_strap [list [expr {$x_go_a+6.0}] [expr {$x_pg-4.0}]] {
    rect m5 [expr {$x_strap-1.5}] [expr {-$y_vin_outer}] [expr {$x_strap+1.5}] $y_vin_outer
    foreach s {1 -1} {
        rect via4 [expr {$x_strap-1.3}] [expr {$s*($y_vin_inner+0.3)}] [expr {$x_strap+1.3}] [expr {$s*($y_vin_outer-0.3)}]
    }
}
# inputs on met2 from the left edge
foreach s {1 -1} name {PON NON} {
    rect m2 -0.3 [expr {$s*$y_thin_channel-0.15}] [param i1n cx] [expr {$s*$y_thin_channel+0.15}]
    pin $name m2 -0.2 [expr {$s*$y_thin_channel}]
}
rect m1 [expr {$x_domain_left+1.0}] -0.145 [expr {$x_domain_left+2.0}] 0.145
pin VSS m1 [expr {$x_domain_left+1.5}] 0
pin VDD m4 [expr {$x_vdd+1.0}] $y_vdd
pin VIN m5 [expr {$x_pg-4.0}] 0
pin PGND m4 [expr {$x_go+1.0}] 0
pin PG m3 [expr {$x_pg+2.5}] 20.0
pin NG m3 [expr {$x_ng+2.5}] -20.0

gds write drv.gds
quit -noprompt
