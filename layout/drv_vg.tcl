# ============================================================================
# drv_vg.tcl  VDD-good detector of the driver (drv_vgood) as its own cell
# ============================================================================
# Sourced by drv.tcl once its helper procs exist; draws cell drv_vg with its
# right edge at x = 0 (x -25.0..0, y -31.0..31.6). Ports at the right edge:
# VF (met4, y 12.7..13.1 and -13.1..-12.7), VDD (met3, y 19.8..20.2),
# VSS (met1, y 4.7..5.3), VIN (met4, x -2..0, y -31.0..-15.8); no other
# metal at x > -0.4. Leaves procs vg_* and dev(vg_*) behind, nothing else.
# Rows, top down: 12 lvt loads (VDD well), the VDD inverters and the bypass,
# 6 sense units, latch NMOS and output pair (XF1 in its own VDD well), two
# VIN-domain rows (latch PMOS one over the other) with XZ4 beside them, 2 z
# units (VIN well); a VSS p-tap ring round all, with isosub, as in drv_ls.

load drv_vg -silent

# contact strip and metal1 down both sides of a stack
proc vg_stack_sides {first last} {
    set y1 [ring_bottom $last]; set y2 [ring_top $first]
    foreach x [list [ring_left $first] [ring_right $first]] {
        rect m1 [expr {$x-0.16}] $y1 [expr {$x+0.16}] $y2
        rect mcon [expr {$x-0.085}] [expr {$y1+0.2}] [expr {$x+0.085}] [expr {$y2-0.2}]
    }
}
# stack of n units (L 20) at a pitch of two ring half heights, top unit's
# ring top at y_top; unit k joins unit k+1 by node prefix$k, on side s0
# (0 left, 1 right) for odd k, so the chain snakes from first to last
proc vg_stack {tag type n cx y_top prefix first last s0} {
    set half [ring_half_height $type 0.42]
    for {set k 1} {$k <= $n} {incr k} {
        set above [expr {$k == 1 ? $first : "$prefix[expr {$k-1}]"}]
        set below [expr {$k == $n ? $last : "$prefix$k"}]
        if {($k % 2 == 1) == ($s0 == 0)} {
            set nets [list $below $above]
        } else {
            set nets [list $above $below]
        }
        device $tag$k $type 0.42 20 1 $cx [expr {$y_top - (2*$k-1)*$half}] $nets 0
    }
    for {set k 1} {$k < $n} {incr k} {
        vg_join $tag$k $tag[expr {$k+1}] [stripe_x $tag$k [expr {$k % 2 ? $s0 : 1-$s0}]]
    }
    vg_stack_sides ${tag}1 $tag$n
}
# devices left to right, ring tops at y_top: {gap name type w l nets ?nf?}
# each, gap from the previous ring line (the first from x0)
proc vg_row {x0 y_top specs} {
    set x $x0
    foreach spec $specs {
        lassign $spec gap name type w l nets nf
        if {$nf eq ""} {set nf 1}
        set x [expr {$x + $gap}]
        device $name $type $w $l $nf [expr {$x + [ring_half_width $type $l $nf]}] \
            [expr {$y_top - [ring_half_height $type $w]}] $nets
        set x [ring_right $name]
    }
}
# met2 join of one stripe x in two rows
proc vg_join {upper lower x} {
    via1 $x [param $upper cy]; via1 $x [param $lower cy]
    rect m2 [expr {$x-0.16}] [param $lower cy] [expr {$x+0.16}] [param $upper cy]
}
# met2 from a via1 on a stripe of net to y
proc vg_drop {name net y} {
    set x [lindex [stripe_span $name $net] 0]
    via1 $x [param $name cy]
    rect m2 [expr {$x-0.16}] [param $name cy] [expr {$x+0.16}] $y
    return $x
}
# met3 from a via1 and via2 at x y0 to y
proc vg_drop3 {x y0 y} {
    via12 $x $y0
    rect m3 [expr {$x-0.25}] $y0 [expr {$x+0.25}] $y
    return $x
}
# met1 from a gate pad of side t or b to a via1 at y
proc vg_gate {name side y} {
    set x [gate_x $name 0]
    lassign [pad_rows $name $side] y1 y2
    rect m1 [expr {$x-0.15}] [expr {min($y1, $y-0.16)}] [expr {$x+0.15}] [expr {max($y2, $y+0.16)}]
    via1 $x $y
    return $x
}

proc vg_draw {} {
    set lvt pfet_01v8_lvt; set thin_p pfet_01v8; set thin_n nfet_01v8
    set hv_n nfet_g5v0d10v5; set hv_p pfet_g5v0d10v5
    # VSS ring at 0.6 from the right edge (its metal1 ends at x -0.455); L 20
    # column 11.9 from it, so the z units' n-tap is 0.76 from its p-tap
    set x_ring_right  -0.6
    set cx            [expr {$x_ring_right-11.9}]
    set x_ring_left   [expr {$cx-11.9}]
    set y_ring_top    31.0
    set y_ring_bottom -30.0; # 1.12 under the z units
    # ring tops of the rows; 0.6 between rings of one kind (taps 0.27 apart),
    # 1.05 between an n-tap and a p-tap in high-voltage rows (diff/tap.20)
    set y_loads  [expr {$y_ring_top-0.6}]
    set y_band   4.84;   # 0.6 under the loads' rings
    set y_band_n 4.1;    # I1n's HVI 0.7 from the loads' well (hvi.5)
    set y_sense  1.15;   # 0.6 under I1n's ring
    set y_nmos   -13.55; # 0.6 under the sense units
    set y_f1     -14.0;  # 1.05 under the sense units
    set y_vin1   -18.0;  # two tracks under the NMOS row
    set y_vin2   -21.0;  # 0.56 under VIN row 1, so that the wells merge
    set y_z4     -19.07; # 1.05 under XF1
    set y_z      -24.0;  # 0.56 under VIN row 2, so that the wells merge

    # ---------------------------------------------------------------------
    # devices
    # ---------------------------------------------------------------------
    # loads XL1 to XL12 (l1 joins on the left), s on the right of XL12
    vg_stack vg_l $lvt 12 $cx $y_loads l VDD s 0
    # band: I2n | I2p, XLH, I1p in the loads' well | I1n; 0.54 = p-tap 0.13
    # from the well, 1.34 = I1n's HVI 0.7 from it
    vg_row [expr {$cx-11.0}] $y_band_n [list \
        [list 0    vg_i2n $thin_n 0.42 0.5 {VSS gb}]]
    vg_row [ring_right vg_i2n] $y_band [list \
        [list 0.54 vg_i2p $thin_p 0.42 0.5 {gb VDD}] \
        [list 0.5  vg_lh  $lvt    0.42 1   {VDD l1}] \
        [list 0.5  vg_i1p $thin_p 0.42 1   {VDD g1}]]
    vg_row [ring_right vg_i1p] $y_band_n [list \
        [list 1.34 vg_i1n $hv_n   0.42 4   {g1 VSS}]]
    # sense units XS1 to XS6, m1 joins on the left
    vg_stack vg_s $hv_n 6 $cx $y_sense m s VSS 0
    # NMOS row: latch NMOS (W 4 as 4 fingers of 1), output inverter NMOS,
    # XNZ, XF2; XF1 in its own VDD well beside it
    vg_row [expr {$cx-10.8}] $y_nmos [list \
        [list 0    vg_ny $hv_n 1    0.5 {VSS y VSS y VSS} 4] \
        [list 0.6  vg_nx $hv_n 1    0.5 {VSS x VSS x VSS} 4] \
        [list 0.6  vg_on $hv_n 0.42 0.5 {okb VSS}] \
        [list 0.6  vg_nz $hv_n 1    0.5 {y VSS}] \
        [list 0.6  vg_f2 $hv_n 1    0.5 {VSS VF}]]
    vg_row [ring_right vg_f2] $y_f1 [list \
        [list 1.05 vg_f1 $hv_p 2    0.5 {VF VDD}]]
    # VIN rows: latch PMOS one over the other, the output inverter PMOS under
    # its NMOS, XZ1 under it; VIN wells 5.0 or more from XF1's (nwell.8: 2.0)
    vg_row [expr {$cx-10.8}] $y_vin1 [list \
        [list 0    vg_px $hv_p 0.42 8   {VIN x}] \
        [list 0.6  vg_op $hv_p 0.42 0.5 {okb VIN}]]
    vg_row [expr {$cx-10.8}] $y_vin2 [list \
        [list 0    vg_py $hv_p 0.42 8   {y VIN}] \
        [list 0.6  vg_z1 $hv_p 0.42 2   {VIN z1}]]
    # z pull-down right of XZ1 and under XF1, 1.05 from both
    vg_row [expr {[ring_right vg_z1]+1.05}] $y_z4 [list \
        [list 0    vg_z4 $hv_n 0.42 2   {z VSS}]]
    # z units XZ2 and XZ3, z2 joins on the right
    vg_stack vg_zu $hv_p 2 $cx $y_z z z1 z 1
    # one VDD well for the loads and the band (their wells are 0.03 apart)
    rect nwell [expr {[ring_left vg_i2p]-0.265}] [expr {[ring_top vg_i2p]+0.2}] \
        [expr {[ring_right vg_i1p]+0.265}] [expr {[ring_bottom vg_l12]-0.2}]

    set x_left [stripe_x vg_l1 0]; set x_right [stripe_x vg_l1 1]
    set x_vdd   -1.5;   # VDD spine, met3
    set x_strap -2.9;   # gate straps of the sense and z units, met1

    # ---------------------------------------------------------------------
    # loads and band
    # ---------------------------------------------------------------------
    bridge vg_l1 VDD
    # load gates: one met1 strap up to the VSS ring
    rect m1 [expr {$cx-0.15}] [lindex [pad_rows vg_l12 b] 0] [expr {$cx+0.15}] $y_ring_top
    foreach y {10.0 20.0 28.0} { via12 [ring_right vg_l1] $y }
    foreach d {vg_i2n vg_i1n} { bridge $d VSS }
    foreach d {vg_i2p vg_lh vg_i1p} { bridge $d VDD }
    # s: XL12 down to XS1 on met2, to both I1 gates on met3
    set y_s  3.34
    set y_g1 4.5
    vg_join vg_l12 vg_s1 $x_right
    via2 $x_right $y_s
    rect m3 [gate_x vg_i1p 0] [expr {$y_s-0.15}] $x_right [expr {$y_s+0.15}]
    foreach d {vg_i1n vg_i1p} { via12 [gate_x $d 0] $y_s }
    # g1: I1 drains, up to a met2 track over the gates of XLH and I2
    set x_g1 [vg_drop vg_i1n g1 $y_g1]
    vg_drop vg_i1p g1 $y_g1
    vg_gate vg_i2n t $y_g1
    foreach d {vg_i2p vg_lh} { via1 [gate_x $d 0] $y_g1 }
    rect m2 [gate_x vg_i2n 0] [expr {$y_g1-0.15}] $x_g1 [expr {$y_g1+0.15}]
    # gb: I2 drains on met2
    set y [param vg_i2p cy]
    set x [vg_drop vg_i2n gb $y]
    rect m2 $x [expr {$y-0.13}] [vg_drop vg_i2p gb $y] [expr {$y+0.13}]
    # l1: XLH drain up to the join of XL1 and XL2 (met3, then met2)
    set y [ring_bottom vg_l1]
    set x [vg_drop3 [lindex [stripe_span vg_lh l1] 0] [param vg_lh cy] $y]
    via2 $x $y
    rect m2 $x_left [expr {$y-0.15}] $x [expr {$y+0.15}]
    # VDD: band rings over their tops to the loads' left side, met1
    set y 5.1
    rect m1 [ring_left vg_l1] [expr {$y-0.15}] [ring_right vg_i1p] [expr {$y+0.15}]
    rect m1 [expr {[ring_left vg_l1]-0.16}] [expr {$y-0.15}] [expr {[ring_left vg_l1]+0.16}] [ring_bottom vg_l12]
    foreach d {vg_i2p vg_lh vg_i1p} {
        foreach x [list [ring_left $d] [ring_right $d]] {
            rect m1 [expr {$x-0.16}] [ring_top $d] [expr {$x+0.16}] $y
        }
    }
    # VSS: I2n's ring to the left of the VSS ring, I1n's to the right
    set y [param vg_i2n cy]
    rect m1 $x_ring_left [expr {$y-0.15}] [ring_left vg_i2n] [expr {$y+0.15}]
    rect m1 [ring_right vg_i1n] 1.85 $x_ring_right 2.15

    # ---------------------------------------------------------------------
    # sense units
    # ---------------------------------------------------------------------
    bridge vg_s6 VSS
    # gates: met1 strap, to the VDD spine where the right side has no join
    rect m1 [expr {$x_strap-0.15}] [lindex [pad_rows vg_s6 b] 0] [expr {$x_strap+0.15}] [lindex [pad_rows vg_s1 t] 1]
    foreach k {1 3} {
        set y [ring_bottom vg_s$k]
        via1 $x_strap $y
        rect m2 $x_strap [expr {$y-0.15}] $x_vdd [expr {$y+0.15}]
        via2 $x_vdd $y
    }
    foreach k {1 3 5} {
        set y [ring_bottom vg_s$k]
        rect m1 $x_ring_left [expr {$y-0.15}] [ring_left vg_s1] [expr {$y+0.15}]
        rect m1 [ring_right vg_s1] [expr {$y-0.15}] $x_ring_right [expr {$y+0.15}]
    }

    # ---------------------------------------------------------------------
    # latch, output pair; two tracks between the NMOS row and VIN row 1
    # ---------------------------------------------------------------------
    set y_upper -16.9;  # met2: okb
    set y_lower -17.45; # met3: y
    foreach d {vg_ny vg_nx vg_on vg_nz vg_f2 vg_z4} { bridge $d VSS }
    foreach d {vg_px vg_op vg_py vg_z1} { bridge $d VIN }
    bridge vg_f1 VDD
    # latch NMOS: VSS bar over the upper half of the fingers, drain bar over
    # the lower half (met2); gates joined over the top pads
    foreach {d net} {vg_ny y vg_nx x} {
        set y [param $d cy]
        gate_bar $d t
        bar $d VSS [expr {$y+0.18}] [expr {$y+0.5}] \
            [expr {[stripe_x $d 0]-0.16}] [expr {[stripe_x $d 4]+0.16}]
        bar $d $net [expr {$y-0.5}] [expr {$y-0.18}] \
            [expr {[stripe_x $d 1]-0.16}] [expr {[stripe_x $d 3]+0.16}]
    }
    # g1 and gb from the band over the sense units on met3, in from the top
    set y_gate [expr {([ring_bottom vg_s6]+[ring_top vg_nx])/2.0}]
    foreach {d x0 y0 y_jog} [list vg_nx -15.9 $y_g1 -6.0 vg_ny -21.3 [param vg_i2p cy] -8.0] {
        set x [vg_gate $d t $y_gate]
        via2 $x $y_gate
        via2 $x0 $y0
        rect m3 [expr {$x0-0.2}] [expr {$y_jog-0.2}] [expr {$x0+0.2}] $y0
        rect m3 [expr {min($x0, $x)-0.2}] [expr {$y_jog-0.2}] [expr {max($x0, $x)+0.2}] [expr {$y_jog+0.2}]
        rect m3 [expr {$x-0.2}] $y_gate [expr {$x+0.2}] $y_jog
    }
    # x: XPX's drain up to XNX's drain bar, XPY's top gate pad beside it (met2)
    set y_bar [expr {[param vg_nx cy]-0.34}]
    set xd [lindex [stripe_span vg_px x] 0]
    via1 $xd [param vg_px cy]
    rect m2 [expr {$xd-0.16}] [param vg_px cy] [expr {$xd+0.16}] $y_bar
    rect m2 [stripe_x vg_nx 3] [expr {$y_bar-0.16}] [expr {$xd+0.16}] [expr {$y_bar+0.16}]
    set xg [expr {$xd-0.41}]
    set y [pad_centre vg_py t]
    via1 $xg $y
    rect m2 [expr {$xg-0.16}] $y [expr {$xd+0.16}] [param vg_px cy]
    # y: drains of XNY (bar), XNZ and XPY; gates of XPX and of the output
    # inverter; met3 track
    set x [stripe_x vg_ny 2]; set y [expr {[param vg_ny cy]-0.34}]
    via2 $x $y
    rect m3 [expr {$x-0.25}] $y_lower [expr {$x+0.25}] $y
    set xs [list $x]
    foreach d {vg_nz vg_py} {
        lappend xs [vg_drop3 [lindex [stripe_span $d y] 0] [param $d cy] $y_lower]
    }
    foreach {d side} {vg_px t vg_on t vg_op b} {
        lappend xs [vg_drop3 [gate_x $d 0] [pad_centre $d $side] $y_lower]
    }
    set xs [lsort -real $xs]
    rect m3 [expr {[lindex $xs 0]-0.25}] [expr {$y_lower-0.15}] [expr {[lindex $xs end]+0.25}] [expr {$y_lower+0.15}]
    # okb: inverter drains, gates of the output pair
    set x [vg_drop vg_on okb $y_upper]
    vg_drop vg_op okb $y_upper
    vg_gate vg_f2 b $y_upper
    set x_f1 [gate_x vg_f1 0]; set y [pad_centre vg_f1 b]
    via1 $x_f1 $y
    rect m2 [expr {$x_f1-0.16}] $y [expr {$x_f1+0.16}] $y_upper
    rect m2 $x [expr {$y_upper-0.15}] $x_f1 [expr {$y_upper+0.15}]
    # VF: drains of the output pair on met2, up to met4 at the lower stub
    set y -15.26
    set xa [lindex [stripe_span vg_f2 VF] 0]; set xb [lindex [stripe_span vg_f1 VF] 0]
    via1 $xa $y; via1 $xb $y
    rect m2 $xa [expr {$y-0.13}] $xb [expr {$y+0.13}]
    via2 $xb $y
    rect m3 [expr {$xb-0.25}] $y [expr {$xb+0.25}] -12.9
    via3 $xb -12.9
    # VDD to XF1's ring
    set y [param vg_f1 cy]
    via12 [ring_right vg_f1] $y
    rect m3 [ring_right vg_f1] [expr {$y-0.25}] $x_vdd [expr {$y+0.25}]
    # VSS: NMOS rings joined, and to the VSS ring; XZ4's ring to its right side
    set y [expr {$y_nmos-0.45}]
    rect m1 $x_ring_left [expr {$y-0.15}] [ring_left vg_ny] [expr {$y+0.15}]
    foreach {a b} {vg_ny vg_nx vg_nx vg_on vg_on vg_nz vg_nz vg_f2} {
        rect m1 [ring_right $a] [expr {$y-0.15}] [ring_left $b] [expr {$y+0.15}]
    }
    set y [param vg_z4 cy]
    rect m1 [ring_right vg_z4] [expr {$y-0.15}] $x_ring_right [expr {$y+0.15}]

    # ---------------------------------------------------------------------
    # XZ1 (diode), z units, z pull-down
    # ---------------------------------------------------------------------
    # diode: gate pad onto its drain stripe
    set x [lindex [stripe_span vg_z1 z1] 0]
    lassign [pad_rows vg_z1 b] y1 y2
    rect m1 [expr {[gate_x vg_z1 0]+[param vg_z1 pad_half]-0.1}] $y1 [expr {$x+0.13}] $y2
    rect m1 [expr {$x-0.13}] $y1 [expr {$x+0.13}] [diff_top vg_z1]
    # z1 to XZ2 on met2, through the gap between VIN row 2 and XZ2
    set y_gap [expr {([ring_bottom vg_z1]+$y_z)/2.0}]
    vg_drop vg_z1 z1 $y_gap
    rect m2 $x_left [expr {$y_gap-0.15}] $x [expr {$y_gap+0.15}]
    via1 $x_left [param vg_zu1 cy]
    rect m2 [expr {$x_left-0.16}] [param vg_zu1 cy] [expr {$x_left+0.16}] $y_gap
    # z: XZ3's end along its middle (met2), up to XZ4's drain; XNZ's gate
    # down to it on met1
    set xz [lindex [stripe_span vg_z4 z] 0]
    set y [param vg_zu2 cy]; set y_z4c [param vg_z4 cy]
    via1 $x_left $y
    rect m2 $x_left [expr {$y-0.13}] $xz [expr {$y+0.13}]
    via1 $xz $y_z4c
    rect m2 [expr {$xz-0.16}] $y [expr {$xz+0.16}] $y_z4c
    set xg [gate_x vg_nz 0]
    rect m1 [expr {$xg-0.15}] $y_z4c [expr {$xg+0.15}] [lindex [pad_rows vg_nz b] 1]
    via1 $xg $y_z4c
    rect m2 $xg [expr {$y_z4c-0.13}] $xz [expr {$y_z4c+0.13}]
    # gates of the z units and of XZ4 to the VDD spine through the same gap
    rect m1 [expr {$x_strap-0.15}] [lindex [pad_rows vg_zu2 b] 0] [expr {$x_strap+0.15}] [expr {$y_gap+0.16}]
    via1 $x_strap $y_gap
    set xg [expr {[gate_x vg_z4 0]+0.5}]; set y [pad_centre vg_z4 b]
    via1 $xg $y
    rect m2 [expr {$xg-0.16}] $y_gap [expr {$xg+0.16}] $y
    rect m2 [expr {$xg-0.16}] [expr {$y_gap-0.15}] $x_vdd [expr {$y_gap+0.15}]
    via2 $x_vdd $y_gap
    rect m3 [expr {$x_vdd-0.25}] [expr {$y_gap-0.25}] [expr {$x_vdd+0.25}] 20.2

    # ---------------------------------------------------------------------
    # VIN: rings up to a met4 plate that reaches the right edge
    # ---------------------------------------------------------------------
    foreach d {vg_px vg_op vg_py vg_z1} { via123 [ring_right $d] [param $d cy] }
    foreach d {vg_zu1 vg_zu2} { via123 [ring_left $d] [param $d cy] }
    rect m4 [ring_left vg_zu1] -31.0 0 -15.8

    # ---------------------------------------------------------------------
    # ports, VSS ring and substrate marker
    # ---------------------------------------------------------------------
    # VF: met4 down the right edge, a stub at each end
    rect m4 -1.0 -13.1 -0.6 13.1
    rect m4 [expr {$xb-0.25}] -13.1 0 -12.7
    rect m4 -1.0 12.7 0 13.1
    pin VF m4 -0.2 12.9
    pin VF m4 -0.2 -12.9
    rect m3 $x_vdd 19.8 0 20.2
    pin VDD m3 -0.2 20.0
    rect m1 $x_ring_right 4.7 0 5.3
    pin VSS m1 -0.2 5.0
    pin VIN m4 -1.0 -23.4
    tap_line $x_ring_left $y_ring_top $x_ring_right $y_ring_top
    tap_line $x_ring_left $y_ring_bottom $x_ring_right $y_ring_bottom
    tap_line $x_ring_left $y_ring_bottom $x_ring_left $y_ring_top
    tap_line $x_ring_right $y_ring_bottom $x_ring_right $y_ring_top
    rect isosub [expr {$x_ring_left-0.6}] [expr {$y_ring_bottom-0.6}] \
        [expr {$x_ring_right+0.6}] [expr {$y_ring_top+0.6}]
}
vg_draw
