# blixer_core: balun-LNA, gain boost and I/Q mixer quads on the kit's generated devices.
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/blixer_core.tcl
# floorplan: vin capacitors (RF side, left), LNA row, mixer quads (LO side, right) on its drains;
# bias resistors, C_D, C1, C_L and the boost above the LNA row

# sizes (um)
set l_lna  0.13 ;# M1, M2, MD
set wf_lna 0.9  ;# finger of M1, M2, MD
set nf_u   10   ;# fingers of one M1/M2 unit; 5 units each
set nf_md  6    ;# MD
set l_sw   0.13 ;# mixer switch
set wf_sw  2.0  ;# switch finger: W 8 um in 4
set nf_sw  4
set l_mn   0.13 ;# MN: W 14 um in 2
set wf_mn  7.0
set nf_mn  2
set l_mp   0.2  ;# MP: W 19.5 um in 13; MPD one such finger
set wf_mp  1.5
set nf_mp  13
set nf_mpd 1
set c_2    24   ;# C2: 4 in parallel
set c_n    30
set c_p    20
set c_d    25.8
set c_1    25.8
set c_l    25.8 ;# C_L: 2 in parallel
set c_dp   10
set w_rb   0.5  ;# R_B1, R_B2, R_F, R_BP
set l_rb   40
set w_rl   2    ;# R_L
set l_rl   1

drc off
load blixer_core

# drawing helpers
proc p {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
proc pv {layer x w y1 y2} {p $layer [expr {$x - $w/2.0}] $y1 [expr {$x + $w/2.0}] $y2}
proc mid {b} {expr {([lindex $b 0] + [lindex $b 1])/2.0}}
# via stack from metal a up to metal b, centred at x y
proc via {x y a b} {
    for {set i $a} {$i < $b} {incr i} {
        if {$i == 5} {
            # TopVia1: one cut, TopMetal1 0.42 round it
            p m5 [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]
            p m6 [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]
            set h 0.5
        } else {set h 0.2}
        p via$i [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}
proc pin {name layer x1 y1 x2 y2} {
    p $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
# substrate (psc) or n-well (nsc) ring round x1 y1 x2 y2
proc ring {type x1 y1 x2 y2} {
    set r 0.44
    p $type [expr {$x1 - $r}] [expr {$y1 - $r}] [expr {$x2 + $r}] $y1
    p $type [expr {$x1 - $r}] $y2 [expr {$x2 + $r}] [expr {$y2 + $r}]
    p $type [expr {$x1 - $r}] $y1 $x1 $y2
    p $type $x2 $y1 [expr {$x2 + $r}] $y2
    if {$type eq "nsc"} {p nwell [expr {$x1 - 0.8}] [expr {$y1 - 0.8}] [expr {$x2 + 0.8}] [expr {$y2 + 0.8}]}
}
# a generated device with its lower left corner at x y; returns its box
proc dev {type name x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$args
    select cell $name
    move to ${x}um ${y}um
    select cell $name
    return [box values]
}
# a transistor centred at x y; the contacts' x positions go to ::cx($name)
proc mos {type name x y nf wf l} {
    set pt [expr {$l + 0.38}] ;# finger pitch: L and the kit's two gate-to-contact 0.19
    set wd [expr {$nf * $pt + 0.3}]
    if {[string match *pmos $type]} {set wd [expr {$wd + 0.62}]}
    dev $type $name [expr {$x - $wd/2.0}] [expr {$y - ($wf + 0.74)/2.0}] \
        w $wf l $l nf $nf guard 0 conn_gates 1 viagate 0 doports 0
    set ::cx($name) {}
    for {set k 0} {$k <= $nf} {incr k} {lappend ::cx($name) [expr {$x + ($k - $nf/2.0)*$pt}]}
}
proc kx {name k} {lindex $::cx($name) $k}
# metal2 from the contacts ks of a transistor at y0 to a collector y1..y2
proc comb {name ks y0 y1 y2} {
    foreach k $ks {pv m2 [kx $name $k] 0.2 [expr {min($y0, $y1)}] [expr {max($y0, $y2)}]}
    p m2 [expr {[kx $name [lindex $ks 0]] - 0.2}] $y1 [expr {[kx $name [lindex $ks end]] + 0.2}] $y2
}
# via2 from a collector across the contacts ks onto a metal3 bus y1..y2
proc tap2 {name ks y1 y2} {
    p via2 [expr {[kx $name [lindex $ks 0]] - 0.2}] [expr {$y1 + 0.05}] \
        [expr {[kx $name [lindex $ks end]] + 0.2}] [expr {$y2 - 0.05}]
}
# gate link: metal1 from the gate bar at yb to a via pad at y on metal 3
proc gate {x yb y} {
    pv m1 $x 0.3 [expr {min($yb, $y)}] [expr {max($yb, $y)}]
    via $x $y 1 3
}
proc odd {nf} {set l {}; for {set k 1} {$k < $nf} {incr k 2} {lappend l $k}; return $l}
proc even {nf} {set l {}; for {set k 0} {$k <= $nf} {incr k 2} {lappend l $k}; return $l}
# dummy: contacts and both gate bars tied on metal1 towards the ring at xr
proc dummy {name nf wf y xr} {
    set h [expr {$wf/2.0 + 0.22}]
    set x0 [expr {min($xr, [kx $name 0])}]
    set x1 [expr {max($xr, [kx $name $nf])}]
    p m1 $x0 [expr {$y - 0.1}] $x1 [expr {$y + 0.1}]
    foreach yb [list [expr {$y + $h}] [expr {$y - $h}]] {p m1 $x0 [expr {$yb - 0.08}] $x1 [expr {$yb + 0.08}]}
}

# ---- LNA row: D ABABA MD BABAB D, centred on y 0; sources and gates up, drains down
# buses (metal3): y ranges
set b_vin {1.3 2.1}
set b_vss {2.5 3.3}
set b_g1  {3.7 4.2}
set b_g2  {4.5 5.0}
set b_ib  {5.3 5.8}
set b_lp  {-1.9 -1.3}
set b_ln  {-2.9 -2.3}
set pt_lna [expr {$l_lna + 0.38}]
set row {D A B A B A MD B A B A B D}
set x 2.0
set n 0
foreach u $row {
    if {$u eq "MD"} {set nf $nf_md} elseif {$u eq "D"} {set nf 2} else {set nf $nf_u}
    set wd [expr {$nf * $pt_lna + 0.3}]
    set name lna$n
    mos sg13_lv_nmos $name [expr {$x + $wd/2.0}] 0 $nf $wf_lna $l_lna
    set kind($name) $u
    lappend lna $name
    set x [expr {$x + $wd + 0.8}]
    incr n
}
set x_lna [expr {$x - 0.8}]
set yt [expr {$wf_lna/2.0 + 0.22}] ;# gate bar centre
foreach name $lna {
    set nf [expr {[llength $::cx($name)] - 1}]
    set xc [kx $name [expr {$nf/2}]]
    switch $kind($name) {
        A {
            comb $name [even $nf] 0 1.15 [lindex $b_vin 1]
            tap2 $name [even $nf] {*}$b_vin
            # as long as M2's, which cross the lna_p bus: the pair stays balanced
            comb $name [odd $nf] 0 [lindex $b_ln 0] -1.15
            tap2 $name [odd $nf] {*}$b_lp
            gate $xc $yt [mid $b_g1]
        }
        B {
            comb $name [even $nf] 0 1.15 [lindex $b_vss 1]
            tap2 $name [even $nf] {*}$b_vss
            comb $name [odd $nf] 0 [lindex $b_ln 0] -1.15
            tap2 $name [odd $nf] {*}$b_ln
            gate $xc $yt [mid $b_g2]
        }
        MD {
            comb $name [even $nf] 0 1.15 [lindex $b_vss 1]
            tap2 $name [even $nf] {*}$b_vss
            # diode: drains joined under the row and tied up to the lower gate bar
            comb $name [odd $nf] 0 -1.25 -0.85
            set xd [kx $name [lindex [odd $nf] 1]]
            p m1 [expr {$xd - 0.2}] -1.25 [expr {$xd + 0.2}] -$yt
            p via1 [expr {$xd - 0.2}] -1.25 [expr {$xd + 0.2}] -0.85
            gate $xc $yt [mid $b_ib]
        }
    }
}
# row ends: dummies tied to the ring
set ring_lna [list 1.0 -3.3 [expr {$x_lna + 1.0}] 6.2]
dummy [lindex $lna 0] 2 $wf_lna 0 1.0
dummy [lindex $lna end] 2 $wf_lna 0 [lindex $ring_lna 2]
ring psc {*}$ring_lna
# buses: sources and gates run left to the input side, drains right into the quads
set xr_lna [lindex $ring_lna 2]
foreach b [list $b_vss $b_g1 $b_ib] {p m3 1.2 [lindex $b 0] [expr {$x_lna - 0.5}] [lindex $b 1]}
p m3 -3.4 [lindex $b_vin 0] [expr {$x_lna - 0.5}] [lindex $b_vin 1]
p m3 -1.8 [lindex $b_g2 0] [expr {$x_lna - 0.5}] [lindex $b_g2 1]
# vss bus onto the ring at both ends
foreach xv [list 1.45 [expr {$xr_lna - 0.45}]] {
    p m1 [expr {$xv - 0.45}] [lindex $b_vss 0] [expr {$xv + 0.45}] [lindex $b_vss 1]
    via $xv [mid $b_vss] 1 3
}

# ---- mixer quads: rows of D S S D, 2 x 2 cross-coupled (rows share the LNA drain, columns the
# output, diagonals the LO phase); the drains' pair runs through the channel between the rows
set y_r1 0.9   ;# upper row: lna_p
set y_r2 -5.1  ;# lower row: lna_n
set b_la1 {3.5 4.0}
set b_lb1 {4.4 4.9}
set b_la2 {-8.2 -7.7}
set b_lb2 {-9.1 -8.6}
set pt_sw [expr {$l_sw + 0.38}]
set wd_sw [expr {$nf_sw * $pt_sw + 0.3}]
set wd_d [expr {2 * $pt_sw + 0.3}]
set y_pin {6.6 8.0}
# quad at x: {lo_a lo_b out_left out_right}, lo_a on the upper left and lower right switch
proc quad {q x lo_a lo_b out_l out_r} {
    global y_r1 y_r2 b_lp b_ln b_la1 b_lb1 b_la2 b_lb2 nf_sw wf_sw l_sw wd_sw wd_d y_pin
    set h [expr {$wf_sw/2.0 + 0.22}]
    set xd0 [expr {$x + $wd_d/2.0}]
    set xl [expr {$x + $wd_d + 0.8 + $wd_sw/2.0}]
    set xr [expr {$xl + $wd_sw + 0.8}]
    set xd1 [expr {$xr + $wd_sw/2.0 + 0.8 + $wd_d/2.0}]
    set xe [expr {$xd1 + $wd_d/2.0}]
    foreach y [list $y_r1 $y_r2] r {1 2} {
        mos sg13_lv_nmos ${q}d${r}0 $xd0 $y 2 $wf_sw $l_sw
        mos sg13_lv_nmos ${q}d${r}1 $xd1 $y 2 $wf_sw $l_sw
        mos sg13_lv_nmos ${q}s${r}l $xl $y $nf_sw $wf_sw $l_sw
        mos sg13_lv_nmos ${q}s${r}r $xr $y $nf_sw $wf_sw $l_sw
        dummy ${q}d${r}0 2 $wf_sw $y [expr {$x - 2.2}]
        dummy ${q}d${r}1 2 $wf_sw $y [expr {$xe + 2.2}]
    }
    set ins [odd $nf_sw]
    set outs [even $nf_sw]
    foreach s [list ${q}s1l ${q}s1r] xc [list $xl $xr] b [list $b_la1 $b_lb1] {
        comb $s $ins $y_r1 [lindex $b_lp 0] -0.85
        tap2 $s $ins {*}$b_lp
        comb $s $outs $y_r1 2.6 3.0
        via $xc 2.8 2 4
        gate $xc [expr {$y_r1 + $h}] [mid $b]
    }
    foreach s [list ${q}s2l ${q}s2r] xc [list $xl $xr] b [list $b_lb2 $b_la2] {
        comb $s $ins $y_r2 -3.35 [lindex $b_ln 1]
        tap2 $s $ins {*}$b_ln
        comb $s $outs $y_r2 -7.2 -6.8
        via $xc -7.0 2 4
        gate $xc [expr {$y_r2 - $h}] [mid $b]
    }
    # LO buses and their joins; outputs up to the pins
    set ja [expr {$x - 1.0}]
    set jb [expr {$xe + 1.0}]
    p m3 [expr {$ja - 0.3}] [lindex $b_la1 0] [expr {$xl + 0.2}] [lindex $b_la1 1]
    p m3 [expr {$xr - 0.2}] [lindex $b_lb1 0] [expr {$jb + 0.3}] [lindex $b_lb1 1]
    p m3 [expr {$ja - 0.3}] [lindex $b_la2 0] [expr {$xr + 0.2}] [lindex $b_la2 1]
    p m3 [expr {$xl - 0.2}] [lindex $b_lb2 0] [expr {$jb + 0.3}] [lindex $b_lb2 1]
    foreach j [list $ja $jb] b1 [list $b_la1 $b_lb1] b2 [list $b_la2 $b_lb2] lo [list $lo_a $lo_b] {
        via $j [mid $b1] 3 4
        via $j [mid $b2] 3 4
        pv m4 $j 0.5 [lindex $b2 0] [lindex $y_pin 0]
        pin $lo m4 [expr {$j - 0.25}] [lindex $y_pin 0] [expr {$j + 0.25}] [lindex $y_pin 1]
    }
    foreach xc [list $xl $xr] out [list $out_l $out_r] {
        pv m4 $xc 0.5 -7.2 [lindex $y_pin 0]
        pin $out m4 [expr {$xc - 0.25}] [lindex $y_pin 0] [expr {$xc + 0.25}] [lindex $y_pin 1]
    }
    return $xe
}
set x_i [expr {$xr_lna + 3.68}]
set xe_i [quad qi $x_i lo_0 lo_180 out_ip out_in]
set x_q [expr {$xe_i + 2.2 + 0.44 + 2.2}]
set xe_q [quad qq $x_q lo_90 lo_270 out_qn out_qp]
ring psc [expr {$x_i - 2.2}] -9.6 [expr {$xe_i + 2.2}] 5.4
ring psc [expr {$x_q - 2.2}] -9.6 [expr {$xe_q + 2.2}] 5.4
# the drains' pair: from the LNA row through both channels
foreach b [list $b_lp $b_ln] {p m3 2.0 [lindex $b 0] [expr {$xe_q + 0.5}] [lindex $b 1]}

# the LNA ring onto the first quad ring
p m1 $xr_lna 4.4 [expr {$x_i - 2.2}] 5.2
# inner nets that the benches probe
box values 10um -1.9um 11um -1.3um
label lna_p c m3
box values 10um -2.9um 11um -2.3um
label lna_n c m3

# ---- vin capacitors (RF side): C2 (2 x 2 units), CN and CP share one Metal5 bottom plate, vin
set c2w [expr {$c_2 + 1.2}]
set x_c2 [expr {-3.6 - 2 * $c2w}]
set y_c2 -13.0
set n 0
foreach dx {0 1} {
    foreach dy {0 1} {
        dev cap_cmim c2_$n [expr {$x_c2 + $dx * $c2w}] [expr {$y_c2 + $dy * $c2w}] w $c_2 l $c_2 doports 0
        incr n
    }
}
set y_top2 [expr {$y_c2 + 2 * $c2w}]
p m6 [expr {$x_c2 + 0.8}] [expr {$y_c2 + 0.8}] [expr {-3.6 - 0.8}] [expr {$y_top2 - 0.8}] ;# g2
set cnw [expr {$c_n + 1.2}]
set cpw [expr {$c_p + 1.2}]
set x_cn [expr {-1.6 - $cnw}]
dev cap_cmim cn $x_cn [expr {$y_top2 + 0.2}] w $c_n l $c_n doports 0
dev cap_cmim cp [expr {$x_cn - 0.2 - $cpw}] [expr {$y_top2 + 0.2}] w $c_p l $c_p doports 0
p m5 [expr {$x_cn - 0.2 - $cpw}] $y_top2 -1.6 [expr {$y_top2 + 0.2}]
p m5 [expr {$x_cn - 0.2}] [expr {$y_top2 + 0.2}] $x_cn [expr {$y_top2 + 0.2 + $cpw}]
pin vin m5 $x_c2 0 [expr {$x_c2 + 2.0}] 10
# vin onto the LNA's source bus
p m5 -3.6 1.1 -2.0 2.3
via -2.8 1.7 3 5
# g2: C2's top plate down to M2's gate bus
p m6 -5.0 3.85 -0.4 5.65
via -1.3 4.75 3 6

# ---- bias resistors R_B2, R_B1 above the LNA row: gates at the left ends, ib_lna at the right
proc res {name x y w l} {
    dev rppd $name 0 0 w $w l $l bar 0 guard 0 doports 0
    rotate 90
    move to ${x}um [expr {$y - $w/2.0}]um
    select cell $name
    lassign [box values] x1 y1 x2 y2
    return [list [expr {$x1 + 0.19}] [expr {$x2 - 0.19}]]
}
proc drop {x y1 y2 {w 0.4}} {pv m4 $x $w [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]}
set y_rb2 7.7
set y_rb1 9.0
lassign [res rb2 3.0 $y_rb2 $w_rb $l_rb] xa xb
via $xa $y_rb2 2 4 ; drop $xa $y_rb2 [mid $b_g2] ; via $xa [mid $b_g2] 3 4
via $xb $y_rb2 2 4 ; drop $xb $y_rb2 [mid $b_ib] ; via $xb [mid $b_ib] 3 4
lassign [res rb1 4.6 $y_rb1 $w_rb $l_rb] xa xb
via $xa $y_rb1 2 4 ; drop $xa $y_rb1 [mid $b_g1] ; via $xa [mid $b_g1] 3 4
via $xb $y_rb1 2 4 ; drop $xb $y_rb1 [mid $b_ib] ; via $xb [mid $b_ib] 3 4
pin ib_lna m3 1.2 [lindex $b_ib 0] 2.0 [lindex $b_ib 1]
pin vss m3 1.2 [lindex $b_vss 0] 2.0 [lindex $b_vss 1]

# ---- C_D, C1, C_L (2 units) in a row above
set y_cb 10.5
set cdw [expr {$c_d + 1.2}]
set c1w [expr {$c_1 + 1.2}]
set clw [expr {$c_l + 1.2}]
set x_cd 2.0
set x_c1 [expr {$x_cd + $cdw + 2.0}]
set x_cl [expr {$x_c1 + $c1w + 2.0}]
dev cap_cmim cd $x_cd $y_cb w $c_d l $c_d doports 0
dev cap_cmim c1 $x_c1 $y_cb w $c_1 l $c_1 doports 0
dev cap_cmim cl0 $x_cl $y_cb w $c_l l $c_l doports 0
dev cap_cmim cl1 [expr {$x_cl + $clw + 2.0}] $y_cb w $c_l l $c_l doports 0
# top plate tabs: C_D to ib_lna, C1 to M1's gate bus
proc toptab {x y y0} {
    p m6 [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {max($y0, $y + 0.9)}]
    via $x $y 4 6
}
toptab 25.0 9.3 12.0 ; drop 25.0 9.3 [mid $b_ib] ; via 25.0 [mid $b_ib] 3 4
toptab [expr {$x_c1 + 21.0}] 9.3 12.0
drop [expr {$x_c1 + 21.0}] 9.3 [mid $b_g1] ; via [expr {$x_c1 + 21.0}] [mid $b_g1] 3 4
# bottom plates to the vss bus
set xv [expr {([kx lna2 10] + [kx lna3 0])/2.0}]
p m5 [expr {$xv - 0.4}] 9.9 [expr {$xv + 0.4}] $y_cb
via $xv 10.1 4 5 ; drop $xv 10.1 [mid $b_vss] ; via $xv [mid $b_vss] 3 4
set xv [expr {$x_cl - 0.5}]
p m5 [expr {$xv - 0.2}] 12.3 $x_cl 12.7
via $xv 12.5 4 5 ; drop $xv 12.5 [mid $b_vss] ; via $xv [mid $b_vss] 3 4
# C_L's two units
p m5 [expr {$x_cl + $clw}] 20.0 [expr {$x_cl + $clw + 2.0}] 22.0
p m6 [expr {$x_cl + $clw - 1.0}] 20.0 [expr {$x_cl + $clw + 3.0}] 22.0

# ---- boost: MN (substrate ring), MP and MPD (n-well ring) over trunks
set y_b 46.0
set t_gp  {38.8 39.3}
set t_gn  {39.6 40.1}
set t_vdd {40.6 41.2}
set t_vg1 {51.0 51.6}
set t_ibg {52.0 52.6}
set x_mn 6.0
set x_mp 18.0
set x_mpd 24.0
mos sg13_lv_nmos mn $x_mn $y_b $nf_mn $wf_mn $l_mn
mos sg13_lv_pmos mp $x_mp $y_b $nf_mp $wf_mp $l_mp
mos sg13_lv_pmos mpd $x_mpd $y_b $nf_mpd $wf_mp $l_mp
set hn [expr {$wf_mn/2.0 + 0.22}]
set hp [expr {$wf_mp/2.0 + 0.22}]
# MN: drain up to vg1, sources to the ring, gate down to gn
comb mn [odd $nf_mn] $y_b 50.2 [lindex $t_vg1 1]
tap2 mn [odd $nf_mn] {*}$t_vg1
comb mn [even $nf_mn] $y_b 41.2 41.6
p m2 [expr {$x_mn - 2.0}] 41.2 [kx mn 0] 41.6
p m1 [expr {$x_mn - 2.2}] 41.2 [expr {$x_mn - 1.4}] 41.6
p via1 [expr {$x_mn - 2.0}] 41.2 [expr {$x_mn - 1.6}] 41.6
gate $x_mn [expr {$y_b - $hn}] [mid $t_gn]
ring psc [expr {$x_mn - 2.2}] 38.3 [expr {$x_mn + 2.2}] 50.3
p m1 [expr {$x_mn - 0.3}] 37.2 [expr {$x_mn + 0.3}] 37.9
via $x_mn 37.45 1 5
# MP: drains up to vg1, sources down to vdd, gate down to gp; MPD a diode on ib_gb
set evp [even $nf_mp]
set odp [odd [expr {$nf_mp + 1}]]
comb mp $odp $y_b 47.5 [lindex $t_vg1 1]
tap2 mp $odp {*}$t_vg1
comb mp $evp $y_b [lindex $t_vdd 0] 44.4
tap2 mp $evp {*}$t_vdd
gate $x_mp [expr {$y_b - $hp}] [mid $t_gp]
comb mpd 1 $y_b 47.5 [lindex $t_ibg 1]
tap2 mpd 1 {*}$t_ibg
comb mpd 0 $y_b [lindex $t_vdd 0] 44.4
tap2 mpd 0 {*}$t_vdd
pv m1 $x_mpd 0.3 [expr {$y_b + $hp}] 48.2
p via1 [expr {$x_mpd - 0.2}] 47.8 [expr {$x_mpd + 0.2}] 48.2
ring nsc 12.3 38.4 26.2 48.8
p m1 12.3 [lindex $t_vdd 0] 13.1 [lindex $t_vdd 1]
via 12.7 [mid $t_vdd] 1 3
# trunks
p m3 [expr {$x_mn - 0.2}] [lindex $t_vg1 0] 55.4 [lindex $t_vg1 1]
p m3 [expr {[kx mpd 1] - 0.2}] [lindex $t_ibg 0] 44.4 [lindex $t_ibg 1]
p m3 12.3 [lindex $t_vdd 0] 39.7 [lindex $t_vdd 1]
p m3 0.9 [lindex $t_gn 0] [expr {$x_mn + 0.2}] [lindex $t_gn 1]
p m3 -56.2 [lindex $t_gp 0] [expr {$x_mp + 0.2}] [lindex $t_gp 1]
pin vdd m3 14.0 [lindex $t_vdd 0] 15.0 [lindex $t_vdd 1]
pin ib_gb m3 43.4 [lindex $t_ibg 0] 44.4 [lindex $t_ibg 1]
box values 30um [lindex $t_vg1 0]um 31um [lindex $t_vg1 1]um
label vg1 c m3
# gn from CN's top plate, gp from CP's
p m6 -3.0 38.95 2.0 40.75
via 1.1 [mid $t_gn] 3 6
p m6 [expr {$x_cn - 0.2 - $cpw - 2.9}] 39.6 [expr {$x_cn - 0.2 - $cpw + 1.0}] 41.4
set xg [expr {$x_cn - 0.2 - $cpw - 2.0}]
via $xg 40.5 3 6
p m3 [expr {$xg - 0.2}] [lindex $t_gp 0] [expr {$xg + 0.2}] 40.5
# R_F (vg1 to gn) and R_BP (ib_gb to gp)
set y_rf 53.5
set y_rbp 55.0
lassign [res rf 2.0 $y_rf $w_rb $l_rb] xa xb
via $xa $y_rf 2 4 ; drop $xa $y_rf [mid $t_gn] ; via $xa [mid $t_gn] 3 4
via $xb $y_rf 2 4 ; drop $xb $y_rf [mid $t_vg1] ; via $xb [mid $t_vg1] 3 4
lassign [res rbp 3.5 $y_rbp $w_rb $l_rb] xa xb
via $xa $y_rbp 2 4 ; drop $xa $y_rbp [mid $t_gp] ; via $xa [mid $t_gp] 3 4
via $xb $y_rbp 2 4 ; drop $xb $y_rbp [mid $t_ibg] ; via $xb [mid $t_ibg] 3 4
# R_L on the vg1 trunk; vl on TopMetal1 to C_L
dev rppd rl 47.0 51.1 w $w_rl l $l_rl bar 0 guard 0 doports 0
p via2 47.8 51.09 48.2 51.49
via 48.0 52.77 2 6
p m6 47.1 51.8 [expr {$x_cl + 3.5}] 53.7
p m6 [expr {$x_cl + 1.5}] 36.0 [expr {$x_cl + 3.5}] 53.7
# vg1 down to C1's bottom plate
via 55.0 [mid $t_vg1] 3 5
p m5 54.6 [expr {$y_cb + $c1w - 0.2}] 55.4 [mid $t_vg1]
# C_DP: ib_gb on top, vdd below
dev cap_cmim cdp 30.0 57.5 w $c_dp l $c_dp doports 0
p m6 34.1 54.7 35.9 59.0
via 35.0 55.6 4 6 ; drop 35.0 55.6 [mid $t_ibg] ; via 35.0 [mid $t_ibg] 3 4
p m5 39.1 56.8 39.9 57.5
via 39.5 57.0 4 5 ; drop 39.5 57.0 [mid $t_vdd] ; via 39.5 [mid $t_vdd] 3 4

# ---- write
select top cell
puts "blixer_core: [box values]"
file mkdir build/gds
gds write build/gds/blixer_core.gds
quit -noprompt
