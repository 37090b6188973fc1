# wurx_core -- the drawn core: the pair with its tank and kick capacitors, the tank's frequency trim,
# the quench DAC (sinks and shaped ramp) and the peak detector, from the kit's own devices (Magic
# PCells; painted are the MIMs outside the PCell's 2 to 30 um and the trim's, whose bottom plates
# share one met3 sheet a tank node). Each part is drawn as its own cell by the procs below, then
# placed and joined by short straight wires in draw_wurx_core. Run in batch from build/layout (`make layout`):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/wurx_core.tcl
# Coordinates are in um, origin at each cell's lower-left. Writes wurx_core.gds in the working folder.

# The oscillator pair with its tank MIMs (wurx_pair) and the peak detector (wurx_pkdet). The tank MIMs
# and the 1 um kick MIM are painted.

# ---- pair helpers -----------------------------------------------------------------------------
proc pr_box {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# a contact area of w x h at (cx,cy) with its lower metal bloated by (bx,by), its upper by (tx,ty)
proc pr_via {type cx cy w h bx by tx ty} {
    set lay [dict get {mcon {locali metal1} via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}} $type]
    set hw [expr {$w/2.0}]; set hh [expr {$h/2.0}]
    pr_box [lindex $lay 0] [expr {$cx-$hw-$bx}] [expr {$cy-$hh-$by}] [expr {$cx+$hw+$bx}] [expr {$cy+$hh+$by}]
    pr_box [lindex $lay 1] [expr {$cx-$hw-$tx}] [expr {$cy-$hh-$ty}] [expr {$cx+$hw+$tx}] [expr {$cy+$hh+$ty}]
    pr_box $type [expr {$cx-$hw}] [expr {$cy-$hh}] [expr {$cx+$hw}] [expr {$cy+$hh}]
}

# ptap ring of width w: tap contacts along the inner side, li-to-met1 contacts along the outer side
proc pr_ring {x1 y1 x2 y2 w} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1+$w}]  $x1 [expr {$y2-$w}] $x2 $y2 \
                            $x1 $y1 [expr {$x1+$w}] $y2  [expr {$x2-$w}] $y1 $x2 $y2] {
        pr_box psubdiff $a $b $c $d
        pr_box locali   $a $b $c $d
        pr_box metal1   $a $b $c $d
    }
    set i [expr {$w-0.29}]; set j [expr {$w-0.12}]
    foreach {t o p} [list psc $i $j  mcon 0.12 0.29] {
        pr_box $t [expr {$x1+$o}] [expr {$y1+$o}] [expr {$x2-$o}] [expr {$y1+$p}]
        pr_box $t [expr {$x1+$o}] [expr {$y2-$p}] [expr {$x2-$o}] [expr {$y2-$o}]
        pr_box $t [expr {$x1+$o}] [expr {$y1+$o}] [expr {$x1+$p}] [expr {$y2-$o}]
        pr_box $t [expr {$x2-$p}] [expr {$y1+$o}] [expr {$x2-$o}] [expr {$y2-$o}]
    }
}

# painted MIM: capm of w x h at lower-left (x,y), met3 plate 0.3 beyond it, top plate contact 0.2 inside
proc pr_mim {x y w h} {
    pr_box metal3 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+$w+0.3}] [expr {$y+$h+0.3}]
    pr_box mimcap $x $y [expr {$x+$w}] [expr {$y+$h}]
    pr_box metal4 [expr {$x+0.19}] [expr {$y+0.19}] [expr {$x+$w-0.19}] [expr {$y+$h-0.19}]
    pr_box mimcapcontact [expr {$x+0.2}] [expr {$y+0.2}] [expr {$x+$w-0.2}] [expr {$y+$h-0.2}]
}

proc pr_port {name idx layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make $idx
}

# ---- wurx_pair --------------------------------------------------------------------------------
set tank_mim 25.7
proc pair_width {} { return [expr {2*(2.0+$::tank_mim) + 17.0}] }
proc draw_wurx_pair {} {
    load wurx_pair -silent
    snap internal
    set M $::tank_mim                 ;# tank MIM side: the trim's bank (wurx_ftune) adds the rest
    set W [pair_width]; set H 34.0
    set cx [expr {$W/2}]; set cy 27.2 ;# pair row centre: between the MIMs, near the top edge where the coils land
    # outer guard ring on vss around the whole part; 1 um wide so the MIM plates' vss vias sit on it
    pr_ring 0 0 $W $H 1.0

    # M1/M2 as one 8-finger row of 5 um fingers sharing diffusion: S d S d S d S d S with
    # fingers A A B B B B A A (ABBA of 2-finger halves, common centroid at cx); A = M1, B = M2
    box [format %.3fum [expr {$cx-2.065}]] [format %.3fum [expr {$cy-2.94}]] [format %.3fum $cx] [format %.3fum $cy]
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 xm12 w 5 l 0.15 nf 8 guard 0
    # dummies on separate diffusion at both ends of the row, gate/source/drain on vss (one m1 sheet)
    foreach s {-1 1} n {xdl xdr} {
        set dx [expr {$cx+$s*2.75}]
        box [format %.3fum [expr {$dx-0.365}]] [format %.3fum [expr {$cy-2.94}]] [format %.3fum $dx] [format %.3fum $cy]
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 $n w 5 l 0.15 nf 1 guard 0
        pr_box metal1 [expr {$dx-0.335}] [expr {$cy-5.4}] [expr {$dx+0.335}] [expr {$cy+5.4}]
    }
    # local ptap ring right around the row and its dummies
    pr_ring [expr {$cx-5.0}] [expr {$cy-5.4}] [expr {$cx+5.0}] [expr {$cy+5.4}] 0.7
    # two straps tie the local ring to the outer one in metal, symmetric about the centre line
    foreach s {-1 1} {
        pr_box metal1 [expr {$cx+$s*2.4-0.3}] 0.5 [expr {$cx+$s*2.4+0.3}] [expr {$cy-4.8}]
    }

    # m2 tracks over the row: tp drains above the centre line, tn drains mirrored below, tail in between
    set xl [expr {$cx-3.9}]; set xr [expr {$cx+3.9}]
    pr_box metal2 $xl [expr {$cy+0.85}] $xr [expr {$cy+1.35}]     ;# tp drains (strips 1, 7)
    pr_box metal2 $xl [expr {$cy-1.35}] $xr [expr {$cy-0.85}]     ;# tn drains (strips 3, 5)
    pr_box metal2 [expr {$cx-2.1}] [expr {$cy-0.45}] [expr {$cx+2.1}] [expr {$cy+0.45}] ;# tail (even strips)
    foreach k {0 1 2 3 4 5 6 7 8} net {tail tp tail tn tail tn tail tp tail} {
        set x [expr {$cx-1.92+0.48*$k}]
        set y [dict get [list tail [expr {$cy-0.2}] tp [expr {$cy+1.1}] tn [expr {$cy-1.1}]] $net]
        pr_via via1 $x $y 0.26 0.26 0 0.06 0.06 0.06
    }
    # gate tracks: tn gates (fingers 2, 8 on top; 1, 7 below), tp gates (4, 6 on top; 3, 5 below);
    # the nearer track swaps between top and bottom so that tp and tn see the same stack-up
    pr_box metal2 $xl [expr {$cy+3.2}] $xr [expr {$cy+3.6}]      ;# top near: tn
    pr_box metal2 $xl [expr {$cy+3.9}] $xr [expr {$cy+4.3}]      ;# top far:  tp
    pr_box metal2 $xl [expr {$cy-3.6}] $xr [expr {$cy-3.2}]      ;# bottom near: tp
    pr_box metal2 $xl [expr {$cy-4.3}] $xr [expr {$cy-3.9}]      ;# bottom far:  tn
    foreach j {1 2 3 4 5 6 7 8} y {-4.1 3.4 -3.4 4.1 -3.4 4.1 -4.1 3.4} {
        set x [expr {$cx-1.68+0.48*($j-1)}]
        set yp [expr {$y > 0 ? 2.66 : -2.66}]
        set ye [expr {$y > 0 ? $y+0.19 : $y-0.19}]
        pr_box metal1 [expr {$x-0.13}] [expr {$cy+min($yp,$ye)}] [expr {$x+0.13}] [expr {$cy+max($yp,$ye)}]
        pr_via via1 $x [expr {$cy+$y}] 0.26 0.26 0 0.06 0.06 0.06
    }
    # cross-coupling links at the row ends, mirror images: tp on the left (C1 side), tn on the right (C2 side)
    foreach s {-1 1} ys {{4.1 1.1 0 -3.4} {3.4 -1.1 0 -4.1}} {
        set x [expr {$cx+$s*3.7}]
        pr_box metal1 [expr {$x-0.2}] [expr {$cy-4.3}] [expr {$x+0.2}] [expr {$cy+4.3}]
        foreach y $ys { pr_via via1 $x [expr {$cy+$y}] 0.26 0.26 0.07 0.06 0.06 0.06 }
        # exit in m2 on the centre line to the MIM's via stack (m2 -> m3 -> m4), offset to keep the cuts unstacked
        set xs [expr {$cx+$s*6.4}]
        pr_box metal2 [expr {min($x,$xs)-0.4}] [expr {$cy-0.4}] [expr {max($x,$xs)+0.4}] [expr {$cy+0.4}]
        pr_via via1 $x $cy 0.26 0.6 0.07 0.06 0.06 0.06
        pr_box metal3 [expr {$xs-0.4}] [expr {$cy-0.4}] [expr {$xs+0.4}] [expr {$cy+1.4}]
        pr_via via2 $xs $cy 0.5 0.5 0.15 0.15 0.15 0.15
        pr_via via3 $xs [expr {$cy+1.0}] 0.5 0.5 0.15 0.15 0.15 0.15
        # m4 from the stack into the MIM's top plate, and the 2 um port strip straight up to the top edge
        pr_box metal4 [expr {min($xs,$cx+$s*8.7)-0.4}] [expr {$cy-1.0}] [expr {max($xs,$cx+$s*8.7)+0.4}] [expr {$cy+1.4}]
        pr_box metal4 [expr {$xs-1.0}] [expr {$cy-1.0}] [expr {$xs+1.0}] $H
    }
    # tail: via2 row on the tail track, m3 straight down to the bottom edge centre (the DAC's switch)
    pr_box metal3 [expr {$cx-2.0}] [expr {$cy-0.1}] [expr {$cx+2.0}] [expr {$cy+0.45}]
    pr_box via2   [expr {$cx-1.9}] [expr {$cy+0.03}] [expr {$cx+1.9}] [expr {$cy+0.31}]
    pr_box metal3 [expr {$cx-0.5}] 0 [expr {$cx+0.5}] [expr {$cy+0.45}]

    # C1 (tp) left and C2 (tn) right of the pair, mirror images, bottom plates on vss
    pr_mim 2.0 2.0 $M $M
    pr_mim [expr {$W-2.0-$M}] 2.0 $M $M
    # bottom plates reach over the outer ring's sides (0.3 um short of the cell's edge, where the
    # trim's pins pass); via2 and via1 columns tie them to the ring
    foreach x1 [list 0.3 [expr {$W-1.7}]] x2 [list 1.7 [expr {$W-0.3}]] xv2 [list 1.0 [expr {$W-1.0}]] \
            xv1 [list 0.53 [expr {$W-0.53}]] {
        pr_box metal3 $x1 1.0 $x2 33.0
        pr_box metal2 [expr {min($xv2,$xv1)-0.14}] 1.0 [expr {max($xv2,$xv1)+0.14}] 33.0
        pr_box via2 [expr {$xv2-0.14}] 1.2 [expr {$xv2+0.14}] 32.8
        pr_box via1 [expr {$xv1-0.13}] 1.2 [expr {$xv1+0.13}] 32.8
    }
    # C3 (kick) 1 x 1 um just below tp's via stack: top plate on the tp m4, bottom plate (kd) on met3
    set kx [expr {$cx-6.2}]; set ky [expr {$cy-3.0}]
    pr_box metal3 [expr {$kx-0.7}] [expr {$ky-1.7}] [expr {$kx+0.7}] [expr {$ky+0.7}]
    pr_box mimcap [expr {$kx-0.5}] [expr {$ky-0.5}] [expr {$kx+0.5}] [expr {$ky+0.5}]
    pr_box metal4 [expr {$kx-0.31}] [expr {$ky-0.31}] [expr {$kx+0.31}] [expr {$cy-0.9}]
    pr_box mimcapcontact [expr {$kx-0.3}] [expr {$ky-0.3}] [expr {$kx+0.3}] [expr {$ky+0.3}]

    # kick driver MK1 (the port's inverter) and MK2 (drives kd), right under C3 between C1 and the
    # pair's strap: an NMOS band with a PMOS band over it in its own n-well, the DAC's band pattern;
    # met3 spines, 1.2 um or more from C1's plate: kick (x 30) from its port, kb (30.7), kd (31.4) up
    # into C3's bottom plate, vdd (32.1) down to its met4 port. The n band's vss track ties to the pair's strap.
    global qr
    array unset qr
    set qr(bands) {}
    qr_band K0 n
    qr_band K1 p
    qr_at K0 29.5; qr_at K1 29.5
    qr_dev K0 XMK1a n 0.65 0.15 kick vss kb
    qr_dev K0 XMK2a n 0.65 0.15 kb vss kd
    qr_dev K1 XMK1b p 1.3 0.15 kick vdd kb
    qr_dev K1 XMK2b p 1.3 0.15 kb vdd kd
    qr_tracks K0 sd {
        0  vss 28.485 33.8
        1  kb 30.085 30.7
        2  kd 31.215 31.4
    }
    qr_tracks K0 g {
        0  kick 29.865 30.0
        1  kb 30.7 30.995
    }
    qr_tracks K1 sd {
        0  vdd 28.485 32.1
        1  kb 30.265 30.7
        2  kd 31.4 31.475
    }
    qr_tracks K1 g {
        0  kick 30.0 30.045
        1  kb 30.7 31.255
    }
    set y [qr_draw_band K0 1.3]
    set ytk [qr_draw_band K1 $y]
    qr_v1 33.8 $qr(y,vss,K0,sd)                                   ;# vss track onto the strap
    foreach {net x ylo yhi} [list vdd 32.1 0.5 $qr(y,vdd,K1,sd) \
                                  kick $kx 0.5 $qr(y,kick,K1,g) \
                                  kb 30.7 $qr(y,kb,K0,sd) $qr(y,kb,K1,g) \
                                  kd 31.4 $qr(y,kd,K0,sd) [expr {$ky-1.2}]] {
        foreach b {K0 K1} { foreach reg {sd g} {
            if {[info exists qr(y,$net,$b,$reg)]} { qr_v2 $x $qr(y,$net,$b,$reg) }
        } }
        qr_box metal3 [expr {$x-0.2}] [expr {$ylo-0.2}] [expr {$x+0.2}] [expr {$yhi+0.2}]
    }
    qr_box metal3 [expr {$kx+0.5}] [expr {$ky-1.7}] 31.6 [expr {$ky-1.0}]   ;# kd spine into C3's plate
    qr_v2 $kx 0.5                                                  ;# kick port (met2) onto its spine
    qr_box metal2 [expr {$kx-0.25}] 0 [expr {$kx+0.25}] 0.75
    qr_box metal4 31.6 0 32.6 1.0                                  ;# vdd port, met4, via3 from its spine
    qr_v3 32.1 0.5

    # ports, in the .subckt order: tp tn tail kick vdd vss
    pr_port tp   1 metal4 [expr {$cx-7.4}] [expr {$H-1.0}] [expr {$cx-5.4}] $H
    pr_port tn   2 metal4 [expr {$cx+5.4}] [expr {$H-1.0}] [expr {$cx+7.4}] $H
    pr_port tail 3 metal3 [expr {$cx-0.5}] 0 [expr {$cx+0.5}] 1.0
    pr_port kick 4 metal2 [expr {$kx-0.25}] 0 [expr {$kx+0.25}] 0.75
    pr_port vdd  5 metal4 31.6 0 32.6 1.0
    set xv [expr {$cx-10.5}]
    pr_box metal2 [expr {$xv-1.0}] 0 [expr {$xv+1.0}] 1.0
    pr_via via1 $xv 0.5 1.2 0.26 0.06 0.06 0.06 0.06
    pr_port vss  6 metal2 [expr {$xv-1.0}] 0 [expr {$xv+1.0}] 1.0
    select top cell
}

# ---- detector helpers -------------------------------------------------------------------------
proc pk_dev {name dev llx lly args} {
    box [format %.3fum $llx] [format %.3fum $lly] [format %.3fum $llx] [format %.3fum $lly]
    eval [list magic::gencell sky130::sky130_fd_pr__$dev $name] $args
}
# small ptap (vss) with met1 on top, w x h centred at (cx,cy)
proc pk_tap {cx cy w h} {
    set x1 [expr {$cx-$w/2.0}]; set y1 [expr {$cy-$h/2.0}]; set x2 [expr {$cx+$w/2.0}]; set y2 [expr {$cy+$h/2.0}]
    pr_box psubdiff $x1 $y1 $x2 $y2
    pr_box locali $x1 $y1 $x2 $y2
    pr_box metal1 $x1 $y1 $x2 $y2
    pr_box psc [expr {$x1+0.12}] [expr {$y1+0.12}] [expr {$x1+0.29}] [expr {$y2-0.12}]
    pr_box mcon [expr {$x2-0.29}] [expr {$y1+0.12}] [expr {$x2-0.12}] [expr {$y2-0.12}]
}
# m4 -> m3 -> m2 stack with unstacked cuts: via3 at (x,y3), via2 at (x,y2)
proc pk_stack {x y3 y2} {
    pr_box metal3 [expr {$x-0.4}] [expr {min($y3,$y2)-0.4}] [expr {$x+0.4}] [expr {max($y3,$y2)+0.4}]
    pr_via via3 $x $y3 0.5 0.5 0.15 0.15 0.15 0.15
    pr_via via2 $x $y2 0.5 0.5 0.15 0.15 0.15 0.15
}
proc pk_v1 {x y} { pr_via via1 $x $y 0.26 0.26 0 0.06 0.06 0.06 }
proc pk_v1h {x y} { pr_via via1 $x $y 0.26 0.26 0.06 0 0.06 0 }
proc pk_v2 {x y} { pr_via via2 $x $y 0.28 0.28 0.06 0.06 0.06 0.06 }

# ---- wurx_pkdet -------------------------------------------------------------------------------
proc draw_wurx_pkdet {} {
    load wurx_pkdet -silent
    snap internal
    set W 54.0; set H 48.0; set xc 27.0
    pr_ring 0 0 $W $H 1.0                        ;# vss guard ring around the detector

    # --- followers and replica: one 16-finger row (W=5, L=0.2), units of two fingers round a source:
    #     R A B R R B A R (R = MF3/MF4 on vcm/vref, A = MF1 on tp, B = MF2 on tn): one common centroid
    #     at xc for A, B and R; drains (vdd) shared between units. Row nearest the tank ports.
    set yF 7.5
    pk_dev xmf nfet_01v8 [expr {$xc-4.065}] [expr {$yF-2.94}] w 5 l 0.2 nf 16 guard 0
    set Ugate {vcm tp tn vcm vcm tn tp vcm}; set Usrc {vref s s vref vref s s vref}
    foreach s {-1 1} n {xfdl xfdr} {             ;# end dummies, all on vss through the bottom ring
        set dx [expr {$xc+$s*4.8}]
        pk_dev $n nfet_01v8 [expr {$dx-0.39}] [expr {$yF-2.94}] w 5 l 0.2 nf 1 guard 0
        pr_box metal1 [expr {$dx-0.36}] 0.5 [expr {$dx+0.36}] [expr {$yF+2.94}]
    }
    # over the row: s above, vdd on the centre line, vref below (mirror of s)
    pr_box metal2 [expr {$xc-4.2}] [expr {$yF+0.95}] [expr {$xc+4.2}] [expr {$yF+1.45}]
    pr_box metal2 [expr {$xc-4.2}] [expr {$yF-0.25}] [expr {$xc+4.2}] [expr {$yF+0.25}]
    pr_box metal2 [expr {$xc-4.2}] [expr {$yF-1.45}] [expr {$xc+4.2}] [expr {$yF-0.95}]
    for {set k 0} {$k <= 16} {incr k} {
        set x [expr {$xc-3.92+0.49*$k}]
        if {$k % 2 == 0} { pk_v1 $x $yF; continue }
        set net [lindex $Usrc [expr {($k-1)/2}]]
        pk_v1 $x [expr {$net eq "s" ? $yF+1.2 : $yF-1.2}]
    }
    # gate tracks: top vcm/tp/tn, bottom vcm/tn/tp (near to far), each gate net gets one mid and one far track
    set ytop [dict create vcm 3.4 tp 4.1 tn 4.8]; set ybot [dict create vcm -3.4 tn -4.1 tp -4.8]
    pr_box metal2 3.8 [expr {$yF+3.2}] 50.2 [expr {$yF+3.6}]                          ;# vcm top, out to RCA/RCB columns
    pr_box metal2 [expr {$xc-5.9}] [expr {$yF+3.9}] [expr {$xc+5.9}] [expr {$yF+4.3}]  ;# tp top
    pr_box metal2 [expr {$xc-5.9}] [expr {$yF+4.6}] [expr {$xc+5.9}] [expr {$yF+5.0}]  ;# tn top
    pr_box metal2 [expr {$xc-6.6}] [expr {$yF-3.6}] [expr {$xc+6.6}] [expr {$yF-3.2}]  ;# vcm bottom
    pr_box metal2 [expr {$xc-2.0}] [expr {$yF-4.3}] [expr {$xc+5.9}] [expr {$yF-3.9}]  ;# tn bottom
    pr_box metal2 1.8 [expr {$yF-5.0}] [expr {$xc+2.5}] [expr {$yF-4.6}]              ;# tp bottom, out to RCA
    pr_box metal2 [expr {$xc+5.5}] [expr {$yF-5.0}] 52.2 [expr {$yF-4.6}]             ;# tn: mirror of the tp run, to RCB
    for {set j 1} {$j <= 16} {incr j} {
        set x [expr {$xc-3.675+0.49*($j-1)}]
        set net [lindex $Ugate [expr {($j-1)/2}]]
        if {$j % 2 == 0} {
            set y [dict get $ytop $net]
            pr_box metal1 [expr {$x-0.13}] [expr {$yF+2.66}] [expr {$x+0.13}] [expr {$yF+$y+0.19}]
        } else {
            set y [dict get $ybot $net]
            pr_box metal1 [expr {$x-0.13}] [expr {$yF+$y-0.19}] [expr {$x+0.13}] [expr {$yF-2.66}]
        }
        pk_v1 $x [expr {$yF+$y}]
    }
    # links at the row ends: tp left, tn right (mirror), vcm on both sides
    foreach x [list [expr {$xc-5.7}] [expr {$xc+5.7}]] ys {{-4.8 4.1} {-4.8 -4.1 4.8}} {
        pr_box metal1 [expr {$x-0.2}] [expr {$yF-5.0}] [expr {$x+0.2}] [expr {$yF+[lindex $ys end]+0.2}]
        foreach y $ys { pr_via via1 $x [expr {$yF+$y}] 0.26 0.26 0.07 0.06 0.06 0.06 }
    }
    foreach x [list [expr {$xc-6.4}] [expr {$xc+6.4}]] {
        pr_box metal1 [expr {$x-0.2}] [expr {$yF-3.6}] [expr {$x+0.2}] [expr {$yF+3.6}]
        foreach y {-3.4 3.4} { pr_via via1 $x [expr {$yF+$y}] 0.26 0.26 0.07 0.06 0.06 0.06 }
    }
    # tp/tn enter from the bottom edge on met4 (2 um, straight from the pair), down to the m2 runs
    foreach x [list [expr {$xc-6.4}] [expr {$xc+6.4}]] {
        pr_box metal4 [expr {$x-1.0}] 0 [expr {$x+1.0}] [expr {$yF-4.8+0.2}]
        pk_stack $x 1.7 [expr {$yF-4.8}]
    }

    # --- RCA (tp-vcm) and RCB (tn-vcm): 40 um xhigh-po, vertical, mirror images at the two side edges
    pk_dev xrca res_xhigh_po_0p35 1.825 1.6 w 0.35 l 40 guard 0
    pk_dev xrcb res_xhigh_po_0p35 [expr {$W-2.175}] 1.6 w 0.35 l 40 guard 0
    foreach x {2.0 52.0} xv {4.0 50.0} {
        pk_v1 $x [expr {$yF-4.8}]                        ;# bottom end on tp / tn
        pk_v1 $x 44.7                                    ;# top end on vcm
        pr_box metal2 [expr {min($x,$xv)-0.2}] 44.5 [expr {max($x,$xv)+0.2}] 44.9
        pr_box metal2 [expr {$xv-0.2}] [expr {$yF+3.2}] [expr {$xv+0.2}] 44.9   ;# vcm column under the MIMs
    }

    # --- sinks: one 18-finger row (W=1, L=2, gates contacted on top only): dummy | R R B S1 S2 B R R | dummy
    #     (R = MR, B = MB, S1 = MS1, S2 = MS2), sources vss shared, MS1/MS2 mirrored about xc
    set yS 16.0
    pk_dev xms nfet_01v8 [expr {$xc-20.755}] [expr {$yS-0.835}] w 1 l 2 nf 18 guard 0 botc 0
    pr_box psubdiff 6.1 [expr {$yS-2.9}] 47.9 [expr {$yS-2.3}]     ;# vss tap strip under the row
    pr_box locali 6.1 [expr {$yS-2.9}] 47.9 [expr {$yS-2.3}]
    pr_box metal1 6.1 [expr {$yS-2.9}] 47.9 [expr {$yS-2.3}]
    pr_box psc 6.25 [expr {$yS-2.78}] 47.75 [expr {$yS-2.61}]
    pr_box mcon 6.25 [expr {$yS-2.59}] 47.75 [expr {$yS-2.42}]
    pr_box metal1 0.5 [expr {$yS-2.8}] 6.2 [expr {$yS-2.4}]; pr_box metal1 47.8 [expr {$yS-2.8}] 53.5 [expr {$yS-2.4}]  ;# to the ring
    pr_box metal1 [expr {$xc-18.155}] [expr {$yS+0.505}] [expr {$xc+18.155}] [expr {$yS+0.935}]  ;# ib bar on the gate pads
    foreach s {-1 1} {                                                  ;# dummy gates to their outer (vss) strip
        pr_box metal1 [expr {$xc+$s*20.725}] [expr {$yS+0.285}] [expr {$xc+$s*20.3}] [expr {$yS+0.735}]
    }
    set D {0 rs 0 rs 0 ib 0 vpk 0 vref 0 ib 0 rs 0 rs 0}
    for {set k 0} {$k <= 18} {incr k} {
        set x [expr {$xc-20.61+2.29*$k}]
        if {$k % 2 == 1 || $k == 0 || $k == 18} {
            pr_box metal1 [expr {$x-0.115}] [expr {$yS-2.4}] [expr {$x+0.115}] [expr {$yS-0.6}]; continue
        }
        switch [lindex $D [expr {$k-1}]] {
            ib   { pr_box metal1 [expr {$x-0.13}] [expr {$yS-1.99}] [expr {$x+0.13}] [expr {$yS-0.6}]; pk_v1 $x [expr {$yS-1.8}] }
            rs   { pr_box metal1 [expr {$x-0.13}] [expr {$yS-1.34}] [expr {$x+0.13}] [expr {$yS-0.6}]; pk_v1 $x [expr {$yS-1.15}] }
            default { pk_v1 $x [expr {$yS-0.35}]; pk_v2 $x [expr {$yS+0.0}] }
        }
    }
    pr_box metal2 [expr {$xc-16.2}] [expr {$yS-1.35}] [expr {$xc+16.2}] [expr {$yS-0.95}]   ;# rs track
    pr_box metal2 4.8 [expr {$yS-2.0}] [expr {$xc+7.1}] [expr {$yS-1.6}]                    ;# ib track (MB drains)
    pk_v1h [expr {$xc-17.5}] [expr {$yS+0.72}]                                               ;# ib bar to the ib column
    pr_box metal2 4.8 [expr {$yS+0.52}] [expr {$xc-17.3}] [expr {$yS+0.92}]
    set yV [expr {$yS-0.15}]

    # --- spines on met3 from the follower tracks (no MIM within reach): s, vdd, vref
    set xsS 23.0; set xsD 27.5; set xsR [expr {$xc+2.29}]
    pk_v2 $xsS [expr {$yF+1.2}]; pr_box metal3 [expr {$xsS-0.2}] [expr {$yF+1.0}] [expr {$xsS+0.2}] 23.8; pk_v2 $xsS 23.6
    pk_v2 $xsD $yF;              pr_box metal3 [expr {$xsD-0.3}] [expr {$yF-0.2}] [expr {$xsD+0.3}] 27.8
    pk_v2 $xsR [expr {$yF-1.2}]; pr_box metal3 [expr {$xsR-0.2}] [expr {$yF-1.4}] [expr {$xsR+0.2}] [expr {$yS+3.0}]
    pk_v2 $xsR [expr {$yS+2.8}]
    pr_box metal2 [expr {$xsR-0.2}] [expr {$yS+2.6}] [expr {$xsR+0.2}] 29.5        ;# vref up to the hold MIMs

    # --- R1 (vpk-s) straight above MS1's drain: its bottom end on vpk, top end on s
    set xR [expr {$xc-2.29}]
    pk_dev xr1 res_high_po_2p85 [expr {$xR-1.425}] 18.4 w 2.85 l 2.85 guard 0
    pr_box metal3 [expr {$xR-0.2}] $yV [expr {$xR+0.2}] 19.1; pk_v2 $xR 18.9     ;# vpk from MS1 on met3
    pk_v1 $xR 19.5
    pr_box metal2 [expr {$xR-0.2}] 18.7 [expr {$xR+0.2}] 29.5                        ;# vpk up to the hold MIMs
    # --- MSW (s-rsti-rs) left and MSD (vref-vss-vss) right, mirror images about xc
    set yW 24.4; set xW [expr {$xc-6.0}]; set xD [expr {$xc+6.0}]
    pk_dev xmsw nfet_01v8 [expr {$xW-0.365}] [expr {$yW-0.94}] w 1 l 0.15 nf 1 guard 0
    pk_dev xmsd nfet_01v8 [expr {$xD-0.365}] [expr {$yW-0.94}] w 1 l 0.15 nf 1 guard 0
    foreach x [list $xW $xD] { pr_box metal1 [expr {$x-0.145}] [expr {$yW-1.0}] [expr {$x+0.145}] [expr {$yW-0.66}] }
    pr_box metal1 [expr {$xW+0.105}] [expr {$yW-0.2}] [expr {$xR-1.2}] [expr {$yW+0.2}]   ;# MSW drain to R1 top (s)
    pk_v1 $xsS $yW; pr_box metal2 [expr {$xsS-0.19}] 23.45 [expr {$xsS+0.19}] [expr {$yW+0.19}]
    pr_via via1 [expr {$xW-0.22}] [expr {$yW+0.3}] 0.26 0.26 0 0.06 0.06 0                                           ;# MSW source -> rs
    pr_box metal2 19.8 [expr {$yW+0.17}] [expr {$xW-0.03}] [expr {$yW+0.43}]
    pr_box metal2 19.8 [expr {$yS-1.35}] 20.2 [expr {$yW+0.43}]
    pk_v1h $xW [expr {$yW+0.775}]                                                       ;# MSW gate (rsti)
    pr_via via1 [expr {$xD-0.22}] [expr {$yW-0.3}] 0.26 0.26 0 0.06 0.06 0                                           ;# MSD drain <- vref
    pr_box metal2 [expr {$xsR-0.2}] [expr {$yW-0.43}] [expr {$xD-0.16}] [expr {$yW-0.17}]
    pr_via via1 [expr {$xD+0.22}] [expr {$yW+0.3}] 0.26 0.26 0 0.06 0.06 0                                           ;# MSD source, gate -> tap
    pk_v1h $xD [expr {$yW+0.775}]
    pr_box metal2 [expr {$xD-0.19}] [expr {$yW+0.17}] [expr {$xD+1.6}] [expr {$yW+0.905}]
    pk_tap [expr {$xD+1.4}] [expr {$yW+0.5}] 0.6 0.9
    pr_box metal1 [expr {$xD+1.1}] [expr {$yW+0.3}] [expr {$W-0.5}] [expr {$yW+0.7}]   ;# tap to the ring in metal
    pk_v1 [expr {$xD+1.4}] [expr {$yW+0.5}]

    # --- pk_rst inverters MI1 (x 8) and MI2 (x 12.5), far from the tank: N at 20.5, P (own n-well ring) at 24.5
    foreach xi {8.0 12.5} n {1 2} {
        pk_dev xmi${n}n nfet_01v8 [expr {$xi-0.365}] 19.81 w 0.5 l 0.15 nf 1 guard 0
        pk_dev xmi${n}p pfet_01v8 [expr {$xi-0.79}] 23.17 w 1 l 0.15 nf 1 guard 1    ;# the PCell's n-well reaches 0.265 past its box
        pr_box metal1 [expr {$xi-0.13}] 20.9 [expr {$xi+0.13}] 23.8                    ;# gate N-P
        pr_via via1 [expr {$xi-0.22}] 20.5 0.26 0.26 0 0.06 0 0.06; pk_tap [expr {$xi-1.15}] 20.5 0.6 0.8; pk_v1 [expr {$xi-1.15}] 20.5
        pr_box metal2 [expr {$xi-1.34}] 20.37 [expr {$xi-0.09}] 20.63                   ;# N source -> vss tap
        pr_via via1 [expr {$xi-0.22}] 24.5 0.26 0.26 0 0.06 0 0.06                     ;# P source and n-well ring -> vdd
        pr_box locali [expr {$xi-0.8}] 24.4 [expr {$xi-0.2}] 24.6
        pr_box metal2 [expr {$xi-1.3}] 24.37 [expr {$xi-0.09}] 24.63
        pr_box metal2 [expr {$xi-1.3}] 24.37 [expr {$xi-1.0}] 27.6
        pk_v2 [expr {$xi-1.15}] 27.45
        pr_via via1 [expr {$xi+0.22}] 20.5 0.26 0.26 0 0.06 0 0.06                     ;# output column on m2
        pr_via via1 [expr {$xi+0.22}] 24.5 0.26 0.26 0 0.06 0 0.06
        pr_box metal2 [expr {$xi+0.09}] 20.37 [expr {$xi+0.98}] 20.63
        pr_box metal2 [expr {$xi+0.09}] 24.37 [expr {$xi+0.98}] 24.63
        pr_box metal1 [expr {$xi-0.145}] 19.6 [expr {$xi+0.145}] 20.09                  ;# spare gate pads up to min area
        pr_box metal2 [expr {$xi+0.72}] 20.37 [expr {$xi+0.98}] 24.63
    }
    pk_v1 12.5 22.3; pr_box metal2 8.72 22.17 12.69 22.43                               ;# rstb: MI1 out -> MI2 gate
    pr_box metal2 13.22 24.37 13.48 25.305; pr_box metal2 13.22 25.045 [expr {$xW+0.19}] 25.305  ;# rsti -> MSW gate
    pr_box metal1 12.355 25.2 12.645 25.55
    pr_box metal1 0.5 19.0 11.65 19.35; pr_box metal1 0.5 19.0 0.9 20.0                 ;# inverter taps to the ring in metal
    foreach xi {8.0 12.5} { pr_box metal1 [expr {$xi-1.45}] 19.0 [expr {$xi-0.85}] 20.1 }
    pk_v1h 8.0 25.32; pr_box metal2 7.8 25.19 8.2 $H                                    ;# pk_rst up to the top edge
    pr_box metal3 0 27.2 35.2 27.8                                                      ;# vdd rail into C8's plate

    # --- C8 (vcm over vdd) on the right, its bottom plate joins the vdd rail; top plate to the vcm column
    pk_dev xc8 cap_mim_m3_1 35.0 17.2 w 10 l 10
    select cell xc8; sideways
    pr_box metal4 44.0 22.0 48.9 23.0
    pk_stack 48.6 22.3 23.1
    pr_box metal2 48.3 22.95 50.2 23.25

    # --- hold MIMs, far side from the tank: C1 C2 (vpk) | C4 C3 (vref), mirror images about xc
    pk_dev xc1 cap_mim_m3_1 0.83 38.8 w 7 l 7;    select cell xc1; sideways
    pk_dev xc2 cap_mim_m3_1 10.89 31.8 w 14 l 14
    pk_dev xc4 cap_mim_m3_1 27.25 31.8 w 14 l 14; select cell xc4; sideways
    pk_dev xc3 cap_mim_m3_1 44.31 38.8 w 7 l 7
    pr_box metal3 0.83 46.2 53.17 46.6                                                  ;# bottom plates joined (vss)
    pr_box metal3 26.75 31.8 27.25 46.2                                                  ;# C2 and C4 plates as one
    pr_box metal4 9.2 40.0 11.4 45.0; pr_box metal4 42.6 40.0 44.8 45.0                  ;# C1-C2 and C4-C3 top plates
    foreach xv2 {1.84 52.13} x1 {0.3 51.85} x2 {2.1 53.7} xv1 {0.53 53.47} {            ;# plates to the ring
        pr_box metal2 $x1 39.2 $x2 43.5
        pr_box via2 [expr {$xv2-0.14}] 39.4 [expr {$xv2+0.14}] 43.3
        pr_box via1 [expr {$xv1-0.13}] 39.4 [expr {$xv1+0.13}] 43.3
    }
    foreach x {17.0 37.0} xo {7.0 47.0} xd [list $xR $xsR] {
        pr_box metal4 [expr {$x-0.5}] 29.6 [expr {$x+0.5}] 32.6
        pr_box metal3 [expr {min($xo,$xd)-0.2}] 29.1 [expr {max($xo,$xd)+0.2}] 29.5
        pk_stack $x 30.0 29.3
        pk_v2 $xd 29.3; pk_v2 $xo 29.3
        pr_box metal2 [expr {$xo-0.2}] 29.1 [expr {$xo+0.2}] $H                         ;# vpk / vref ports
    }
    pr_box metal2 4.8 [expr {$yS-2.0}] 5.2 $H                                          ;# ib up to the top edge

    # ports, in the .subckt order: tp tn vpk vref pk_rst ib vdd vss
    pr_port tp     1 metal4 [expr {$xc-7.4}] 0 [expr {$xc-5.4}] 1.0
    pr_port tn     2 metal4 [expr {$xc+5.4}] 0 [expr {$xc+7.4}] 1.0
    pr_port vpk    3 metal2 6.8 [expr {$H-1.0}] 7.2 $H
    pr_port vref   4 metal2 46.8 [expr {$H-1.0}] 47.2 $H
    pr_port pk_rst 5 metal2 7.8 [expr {$H-1.0}] 8.2 $H
    pr_port ib     6 metal2 4.8 [expr {$H-1.0}] 5.2 $H
    pr_port vdd    7 metal3 0 27.2 1.0 27.8
    pr_box metal2 [expr {$xc-1.0}] 0 [expr {$xc+1.0}] 1.0
    pr_via via1 $xc 0.5 1.2 0.26 0.06 0.06 0.06 0.06
    pr_port vss    8 metal2 [expr {$xc-1.0}] 0 [expr {$xc+1.0}] 1.0
    select top cell
}

# wurx_qdac_sink -- quench DAC sinks: 63-unit common-centroid array (MS0..MS5) with its diode MB0,
# the bit switches MW0..MW5, the tail switch MON, the dump MDP and the code/q_off inverters.
# Floor plan, bottom to top: logic (n-well, inverters) | cd channel | ptap guard | switches |
# s channel | sink array in a ring of dummies | MON under the tail port. The tank sits above.
# Coordinates in um, origin at the lower-left corner.

# paint one rectangle
proc qs_r {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# via1 centred at x y, h tall (cuts are arrayed by Magic), with met1/met2 enclosure
proc qs_v1 {x y {h 0.26}} {
    set hh [expr {$h / 2.0}]
    qs_r m1 [expr {$x - 0.13}] [expr {$y - $hh - 0.03}] [expr {$x + 0.13}] [expr {$y + $hh + 0.03}]
    qs_r m2 [expr {$x - 0.16}] [expr {$y - $hh}] [expr {$x + 0.16}] [expr {$y + $hh}]
    qs_r via1 [expr {$x - 0.13}] [expr {$y - $hh}] [expr {$x + 0.13}] [expr {$y + $hh}]
}

# via1 filling the overlap of a met1 and a met2 wire (rectangle given), 0.06 in from its edges
proc qs_v1r {x1 y1 x2 y2} {
    qs_r via1 [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
}

# li-met1 contact centred at x y
proc qs_mcon {x y} {
    qs_r li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    qs_r m1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    qs_r mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# ptap stripe tied to vss: diffusion, contacts, li (x1..x2, y1..y2 at least 0.5 tall)
proc qs_ptap {x1 y1 x2 y2} {
    set yc [expr {($y1 + $y2) / 2.0}]
    qs_r ptap $x1 $y1 $x2 $y2
    qs_r li $x1 $y1 $x2 $y2
    qs_r ptapc [expr {$x1 + 0.12}] [expr {$yc - 0.085}] [expr {$x2 - 0.12}] [expr {$yc + 0.085}]
}
proc qs_ptapv {x1 y1 x2 y2} {
    set xc [expr {($x1 + $x2) / 2.0}]
    qs_r ptap $x1 $y1 $x2 $y2
    qs_r li $x1 $y1 $x2 $y2
    qs_r ptapc [expr {$xc - 0.085}] [expr {$y1 + 0.12}] [expr {$xc + 0.085}] [expr {$y2 - 0.12}]
}

# one kit transistor (nf=1), diffusion centred on x with its bottom edge at yb;
# side top|bot is the gate contact; extra PCell parameters in ex
proc qs_dev {inst type w l side x yb {ex {}}} {
    global qs_cells
    set key "$type $w $l $side $ex"
    if {$side eq "top"} {set pc {topc 1 botc 0}} else {set pc {topc 0 botc 1}}
    if {![info exists qs_cells($key)]} {
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__${type}_01v8 qs_tmp w $w l $l nf 1 guard 0 {*}$pc {*}$ex
        set qs_cells($key) [instance list celldef qs_tmp]
        select cell qs_tmp
        delete
    }
    # diffusion centre of the kit's cell relative to its origin
    if {$type eq "pfet"} {set dc -0.18} elseif {$side eq "top"} {set dc -0.155} else {set dc 0.155}
    set y [expr {$yb + $w / 2.0 - $dc}]
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    set u [getcell $qs_cells($key) child 0 0]
    select cell $u
    identify $inst
    select clear
}

# port label on a metal rectangle
proc qs_port {name idx layer x1 y1 x2 y2} {
    qs_r $layer $x1 $y1 $x2 $y2
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make $idx
}

# the logic's n-well from x1 to x2 (y 1.4..5.0) with its vdd rail: an n-tap under met1 at y 2.1
proc qs_logic_rail {x1 x2} {
    qs_r nwell $x1 1.4 $x2 5.0
    qs_r ntap [expr {$x1 + 0.4}] 1.8 [expr {$x2 - 0.4}] 2.4
    qs_r li [expr {$x1 + 0.4}] 1.8 [expr {$x2 - 0.4}] 2.4
    qs_r ntapc [expr {$x1 + 0.52}] 2.015 [expr {$x2 - 0.52}] 2.185
    qs_r m1 [expr {$x1 + 0.1}] 1.65 [expr {$x2 - 0.4}] 2.55
    qs_r mcon [expr {$x1 + 0.52}] 2.015 [expr {$x2 - 0.52}] 2.185
}

# two inverters in series (n: instance prefix) on that rail, PMOS row at y 3.0, NMOS row at 5.6: the
# input inverter (a/b) at X+3.0 with its input via1 at (X+3.65, 4.965), the output inverter (c/d) at
# X+0.8 with its output on the met1 drain strip at X+0.58; NMOS sources up to a ptap guard at y 11.9
proc qs_buffer {n X} {
    foreach {sfx xi} [list a [expr {$X + 3.0}] c [expr {$X + 0.8}]] {
        qs_dev ${n}${sfx}n nfet 0.65 0.15 bot $xi 5.6 {viagate 0}
        qs_dev ${n}${sfx}p pfet 1.3 0.15 top $xi 3.0 {viagate 0}
        # gate joint (li) between the two gate contacts, input stub to the right
        qs_r li [expr {$xi - 0.085}] 4.5 [expr {$xi + 0.085}] 5.41
        qs_r li [expr {$xi - 0.085}] 4.88 [expr {$xi + 0.735}] 5.05
        qs_mcon [expr {$xi + 0.65}] 4.965
        # drains joined (met1), PMOS source down to the vdd rail, NMOS source up to the guard
        qs_r m1 [expr {$xi - 0.335}] 4.2 [expr {$xi - 0.105}] 5.7
        qs_r m1 [expr {$xi + 0.105}] 2.5 [expr {$xi + 0.335}] 3.1
        qs_r m1 [expr {$xi + 0.105}] 6.2 [expr {$xi + 0.335}] 11.9
        qs_mcon [expr {$xi + 0.22}] 11.9
    }
    # cb: output of a/b to the input of c/d
    qs_r m1 [expr {$X + 1.305}] 4.82 [expr {$X + 2.895}] 5.11
    qs_v1 [expr {$X + 3.65}] 4.965
}

# bit of the array cell in active row r (0..2), column c (0..20): row-major index i is
# point-symmetric (62-i) about the centre cell 31 (MS0); the pair j = min(i, 62-i) takes bit
# 5 - (trailing zeros of j+1), which interleaves every bit through both halves of the array
proc qs_bit {r c} {
    set i [expr {$r * 21 + $c}]
    if {$i == 31} {return 0}
    set j [expr {$i < 31 ? $i + 1 : 63 - $i}]
    set t 0
    while {($j & 1) == 0} {set j [expr {$j >> 1}]; incr t}
    return [expr {5 - $t}]
}

# array site centre x of column c, diffusion bottom y of row r
proc qs_xc {c} {expr {8.4 + 2.0 * ($c + 1)}}
proc qs_yb {r} {expr {28.0 + 10.0 * ($r + 1)}}

proc draw_wurx_qdac_sink {} {
    global qs_cells
    array unset qs_cells
    array unset used
    load wurx_qdac_sink -silent
    set sn [snap]
    snap internal
    set XW 61.4 ;# cell width
    set YH 90.8 ;# cell height

    # ---- guard ring around the part (vss): ptap, li and met1, on the cell's boundary
    qs_ptap 0 0 $XW 0.6
    qs_ptap 0 [expr {$YH - 0.6}] $XW $YH
    qs_ptapv 0 0 0.6 $YH
    qs_ptapv [expr {$XW - 0.6}] 0 $XW $YH
    # its met1 is 1.0 wide (the sinks' 2 mA returns through it to the vss port)
    foreach {x1 y1 x2 y2} [list 0 0 $XW 1.0  0 [expr {$YH - 0.6}] $XW $YH  0 0 1.0 $YH \
                             [expr {$XW - 1.0}] 0 $XW $YH] {
        qs_r m1 $x1 $y1 $x2 $y2
    }
    qs_r mcon 0.215 0.215 [expr {$XW - 0.215}] 0.385
    qs_r mcon 0.215 [expr {$YH - 0.385}] [expr {$XW - 0.215}] [expr {$YH - 0.215}]
    qs_r mcon 0.215 0.215 0.385 [expr {$YH - 0.215}]
    qs_r mcon [expr {$XW - 0.385}] 0.215 [expr {$XW - 0.215}] [expr {$YH - 0.215}]

    # ================= sink array: 23 x 5 sites of W=8 L=1, pitch 2.0 x 10.0 =================
    # columns -1 and 21, rows -1 and 3 are dummies (all terminals on vss); units in rows 0..2
    set unitex {viagate 100}
    # met2 tracks inside a row band (offsets from the diffusion bottom): vss and s5..s0,
    # widths follow the current (vss 2 mA, s5 1 mA, ... s0 32 uA)
    array set trk {vss {0.2 1.7} 5 {2.1 3.1} 4 {3.5 4.1} 3 {4.5 4.9} 2 {5.3 5.7} 1 {6.1 6.5} 0 {6.9 7.3}}
    # collectors on the left of the array (met1, centre and width) and the s channel lines
    # below it (met2); all run straight to their switch
    array set col {5 {2.0 1.0} 4 {3.2 0.6} 3 {4.1 0.4} 2 {4.9 0.4} 1 {5.7 0.4} 0 {6.5 0.4}}
    array set sch {isum {18.8 20.3} 5 {20.7 21.7} 4 {22.1 22.7} 3 {23.1 23.5} 2 {23.9 24.3} 1 {24.7 25.1} 0 {25.5 25.9}}
    set xib 56.4  ;# ib vertical (met1) on the right of the array
    set xis 57.95 ;# isum vertical (met1, 1.5 wide)
    set xqb 59.5  ;# qb vertical (met1) to MON's gate

    for {set r -1} {$r <= 3} {incr r} {
        set yb [qs_yb $r]
        set ytop [expr {$yb + 8.0}]
        set vl [expr {$yb + [lindex $trk(vss) 0]}]
        set vh [expr {$yb + [lindex $trk(vss) 1]}]
        # vss track across the whole part, tied to the ring at both ends
        qs_r m2 0 $vl $XW $vh
        qs_v1r 0 $vl 0.6 $vh
        qs_v1r [expr {$XW - 0.6}] $vl $XW $vh
        array unset maxx
        for {set c -1} {$c <= 21} {incr c} {
            set x [qs_xc $c]
            set active [expr {$r >= 0 && $r <= 2 && $c >= 0 && $c <= 20}]
            qs_dev ms_${r}_$c nfet 8 1 top $x $yb $unitex
            if {$active} {
                set b [qs_bit $r $c]
                # drain (left strip) to its bit's track, source (right strip) to vss
                set tl [expr {$yb + [lindex $trk($b) 0]}]
                set th [expr {$yb + [lindex $trk($b) 1]}]
                qs_v1 [expr {$x - 0.645}] [expr {($tl + $th) / 2.0}]
                set maxx($b) [expr {$x - 0.645 + 0.16}]
                set used($r,$b) 1
            } else {
                # dummy: gate, drain and source shorted by met1 across the top
                qs_r m1 [expr {$x - 0.76}] [expr {$ytop - 0.3}] [expr {$x + 0.76}] [expr {$ytop + 0.39}]
            }
            qs_v1 [expr {$x + 0.645}] [expr {($vl + $vh) / 2.0}] 0.6
        }
        if {$r >= 0 && $r <= 2} {
            # gate strap of the row's units (met1 over their gate contacts), hop on met2 over
            # the dummy to the ib vertical
            qs_r m1 [expr {[qs_xc 0] - 0.48}] [expr {$ytop + 0.16}] [expr {[qs_xc 20] + 0.48}] [expr {$ytop + 0.39}]
            set yg [expr {$ytop + 0.275}]
            qs_v1 [qs_xc 20] $yg
            qs_r m2 [expr {[qs_xc 20] - 0.16}] [expr {$yg - 0.13}] [expr {$xib + 0.16}] [expr {$yg + 0.13}]
            qs_v1 $xib $yg
            # bit tracks from the collector to the row's last unit of the bit
            foreach b {5 4 3 2 1 0} {
                if {![info exists used($r,$b)]} continue
                set tl [expr {$yb + [lindex $trk($b) 0]}]
                set th [expr {$yb + [lindex $trk($b) 1]}]
                set cx [lindex $col($b) 0]
                set cw [expr {[lindex $col($b) 1] / 2.0}]
                qs_r m2 [expr {$cx - $cw}] $tl $maxx($b) $th
                qs_v1r [expr {$cx - $cw}] $tl [expr {$cx + $cw}] $th
                set ctop($b) $th
            }
        }
        # substrate tap stripe in the gap above the row (li), tied to the ring
        qs_ptap 0 [expr {$ytop + 0.9}] $XW [expr {$ytop + 1.4}]
    }
    # tap stripe under the array
    qs_ptap 0 27.0 $XW 27.5

    # collectors: from the s channel line up to the highest track of the bit
    foreach b {5 4 3 2 1 0} {
        set cx [lindex $col($b) 0]
        set cw [expr {[lindex $col($b) 1] / 2.0}]
        set ll [lindex $sch($b) 0]
        set lh [lindex $sch($b) 1]
        qs_r m1 [expr {$cx - $cw}] $ll [expr {$cx + $cw}] $ctop($b)
        qs_v1r [expr {$cx - $cw}] $ll [expr {$cx + $cw}] $lh
    }

    # MB0, the reference diode, right beside the array in the centre row, same orientation;
    # its source on the row's vss track, drain tied to its gate and to the ib vertical
    set xmb 54.6
    set ymb [qs_yb 1]
    qs_dev mb0 nfet 5.5 1 top $xmb $ymb $unitex
    qs_v1 [expr {$xmb + 0.645}] [expr {$ymb + 0.95}] 0.6
    qs_r m1 [expr {$xmb - 0.76}] [expr {$ymb + 5.3}] $xmb [expr {$ymb + 5.89}]
    qs_r m1 $xmb [expr {$ymb + 5.66}] [expr {$xib + 0.2}] [expr {$ymb + 5.89}]
    qs_r m1 [expr {$xib - 0.2}] [expr {[qs_yb 0] + 8.1}] [expr {$xib + 0.2}] [expr {[qs_yb 2] + 8.45}]
    # ib port: met2 from the ib vertical to the right edge, in the gap above the centre row
    set yi [expr {[qs_yb 1] + 8.9}]
    qs_r m2 [expr {$xib - 0.16}] $yi $XW [expr {$yi + 0.4}]
    qs_v1r [expr {$xib - 0.2}] $yi [expr {$xib + 0.2}] [expr {$yi + 0.4}]
    qs_port ib 9 m2 [expr {$XW - 0.5}] $yi $XW [expr {$yi + 0.4}]

    # ================= logic: seven inverter pairs at the bottom, away from the tank ==========
    # pair p at X = 8.5 + 6p: input inverter (a/b) at X+3.0, output inverter (c/d) at X+0.8;
    # PMOS row in the n-well at the bottom (vdd rail on an n-tap), NMOS row above
    qs_logic_rail 1.4 52.6
    set names {0 1 2 3 4 5 q}
    for {set p 0} {$p < 7} {incr p} {
        set n [lindex $names $p]
        set X [expr {8.5 + 6.0 * $p}]
        qs_buffer mi$n $X
        # code input on met2 from the bottom edge
        set xin [expr {$X + 3.65}]
        if {$n eq "q"} {set pn q_off; set pi 7} else {set pn code$n; set pi [expr {6 - $n}]}
        qs_port $pn $pi m2 [expr {$xin - 0.16}] 0 [expr {$xin + 0.16}] 4.965
    }
    # channel (met2) from the logic to the right edge: cd0..cd5 ports and qb to its vertical
    for {set k 0} {$k < 6} {incr k} {
        set X [expr {8.5 + 6.0 * $k}]
        set yl [expr {6.8 + 0.6 * $k}]
        set xo [expr {$X + 0.58}]
        # cd_k runs up from the c/d drain to MW_k's gate, tapped here by its channel line
        qs_r m1 [expr {$xo - 0.115}] 6.2 [expr {$xo + 0.115}] 13.04
        qs_v1 $xo [expr {$yl + 0.15}]
        qs_r m2 [expr {$xo - 0.16}] $yl [expr {$XW - 0.5}] [expr {$yl + 0.3}]
        qs_port cd$k [expr {16 - $k}] m2 [expr {$XW - 0.5}] $yl $XW [expr {$yl + 0.3}]
    }
    set XQ [expr {8.5 + 36.0}]
    # qb: drain of q's a/b up to its channel line, then to the qb vertical up to MON
    set xqa [expr {$XQ + 3.0 - 0.22}]
    qs_r m1 [expr {$xqa - 0.115}] 6.2 [expr {$xqa + 0.115}] 10.7
    qs_v1 $xqa 10.55
    qs_r m2 [expr {$xqa - 0.16}] 10.4 [expr {$xqb + 0.16}] 10.7
    qs_v1 $xqb 10.55
    qs_r m1 [expr {$xqb - 0.2}] 10.3 [expr {$xqb + 0.2}] 78.2
    # qd: drain of q's c/d up to MDP's gate
    set xqd [expr {$XQ + 0.58}]
    qs_r m1 [expr {$xqd - 0.115}] 6.2 [expr {$xqd + 0.115}] 13.04

    # ptap guard between the logic and the analog part (li only, so the logic's met1 crosses)
    qs_ptap 0 11.6 $XW 12.2

    # ================= switches, in a row above the guard, each over its own inverter pair ====
    # MW_k as nf=1 devices (W per finger as drawn in the schematic), gate contacts at the bottom
    # joined by a met1 bar to cd_k; drain strips up to the isum line, source strips to s_k
    set ysw 13.2
    array set mw {0 {0.65 1} 1 {1.25 1} 2 {2.5 1} 3 {5 1} 4 {5 2} 5 {5 4}}
    foreach ln {isum 5 4 3 2 1 0} {
        set ll [lindex $sch($ln) 0]
        set lh [lindex $sch($ln) 1]
        if {$ln eq "isum"} {
            # isum runs on to the right edge (port) past the isum vertical
            qs_r m2 9.5 $ll $XW $lh
            qs_v1r [expr {$xis - 0.75}] $ll [expr {$xis + 0.75}] $lh
        } else {
            set X [expr {8.5 + 6.0 * $ln}]
            set nd [lindex $mw($ln) 1]
            qs_r m2 [expr {[lindex $col($ln) 0] - [lindex $col($ln) 1] / 2.0}] $ll \
                [expr {$X + 1.5 + 1.2 * ($nd - 1) + 0.4}] $lh
        }
    }
    qs_port isum 10 m2 [expr {$XW - 0.5}] [lindex $sch(isum) 0] $XW [lindex $sch(isum) 1]
    for {set k 0} {$k < 6} {incr k} {
        set X [expr {8.5 + 6.0 * $k}]
        set w [lindex $mw($k) 0]
        set nd [lindex $mw($k) 1]
        set sl [lindex $sch($k) 0]
        set sh [lindex $sch($k) 1]
        set il [lindex $sch(isum) 0]
        set ih [lindex $sch(isum) 1]
        for {set i 0} {$i < $nd} {incr i} {
            set x [expr {$X + 1.5 + 1.2 * $i}]
            qs_dev mw${k}_$i nfet $w 0.15 bot $x $ysw
            set yt [expr {$ysw + $w}]
            qs_r m1 [expr {$x - 0.335}] [expr {$yt - 0.1}] [expr {$x - 0.105}] $ih
            qs_v1 [expr {$x - 0.22}] [expr {($il + $ih) / 2.0}] 1.2
            qs_r m1 [expr {$x + 0.105}] [expr {$yt - 0.1}] [expr {$x + 0.335}] $sh
            qs_v1 [expr {$x + 0.22}] [expr {($sl + $sh) / 2.0}] [expr {$sh - $sl - 0.06}]
        }
        qs_r m1 [expr {$X + 0.465}] 12.81 [expr {$X + 1.5 + 1.2 * ($nd - 1) + 0.145}] 13.04
    }
    # MDP (dump, 4 x W=5) over the q pair: source to isum, drain on a met2 bar to the vdd vertical
    set xvd 51.1
    for {set i 0} {$i < 4} {incr i} {
        set x [expr {$XQ + 1.5 + 1.2 * $i}]
        qs_dev mdp_$i nfet 5 0.15 bot $x $ysw
        qs_r m1 [expr {$x + 0.105}] [expr {$ysw + 4.9}] [expr {$x + 0.335}] [lindex $sch(isum) 1]
        qs_v1 [expr {$x + 0.22}] [expr {([lindex $sch(isum) 0] + [lindex $sch(isum) 1]) / 2.0}] 1.2
        qs_v1 [expr {$x - 0.22}] 14.2 1.1
    }
    qs_r m1 [expr {$XQ + 0.465}] 12.81 [expr {$XQ + 1.5 + 3.6 + 0.145}] 13.04
    qs_r m2 [expr {$XQ + 1.1}] 13.6 [expr {$xvd + 0.5}] 14.8
    qs_r m1 [expr {$xvd - 0.5}] 1.65 [expr {$xvd + 0.5}] 14.8
    qs_v1r [expr {$xvd - 0.5}] 13.6 [expr {$xvd + 0.5}] 14.8

    # isum vertical up the right side to MON
    qs_r m1 [expr {$xis - 0.75}] 18.8 [expr {$xis + 0.75}] 81.5

    # ================= MON at the top centre, right under the pair's tail port ================
    # 4 x W=10 nf=1; gates (bottom) on a met1 bar fed by qb, sources on the isum bar (met2,
    # lower half), drains on the tail bar (met2, upper half) and up on met3 to the top edge
    set ymon 79.2
    set xm0 28.6
    for {set i 0} {$i < 4} {incr i} {
        set x [expr {$xm0 + 1.2 * $i}]
        qs_dev mon_$i nfet 10 0.15 bot $x $ymon
        qs_v1 [expr {$x + 0.22}] 80.75 1.2
        qs_v1 [expr {$x - 0.22}] 87.25 1.2
    }
    qs_r m1 [expr {$xm0 - 0.145}] 78.81 [expr {$xm0 + 3.6 + 0.145}] 79.04
    qs_r m1 30.27 77.89 30.53 79.04
    qs_v1 30.4 78.05
    qs_r m2 30.24 77.9 [expr {$xqb + 0.16}] 78.2
    qs_v1 $xqb 78.05
    qs_r m2 [expr {$xm0 + 0.06}] 80.0 [expr {$xis + 0.75}] 81.5
    qs_v1r [expr {$xis - 0.75}] 80.0 [expr {$xis + 0.75}] 81.5
    qs_r m2 28.2 86.5 32.6 88.0
    qs_r via2 28.4 86.9 32.4 87.6
    qs_port tail 8 m3 28.0 86.4 32.8 $YH

    # ================= power ports on the bottom edge ==========================================
    # vdd right under the vdd vertical that feeds MDP (the dump's 2 mA), vss wide on the ring
    qs_r m2 [expr {$xvd - 0.5}] 0 [expr {$xvd + 0.5}] 2.55
    qs_v1r [expr {$xvd - 0.5}] 1.65 [expr {$xvd + 0.5}] 2.55
    qs_port vdd 17 m2 [expr {$xvd - 0.5}] 0 [expr {$xvd + 0.5}] 0.5
    qs_r m2 3.0 0 6.0 1.0
    qs_v1r 3.0 0 6.0 1.0
    qs_port vss 18 m2 3.0 0 6.0 0.5
    snap $sn
    select clear
}

# wurx_qdac_ramp -- the quench DAC's shaped ramp generator, drawn from the kit's PCells.
# Devices sit in horizontal bands; each band has met2 tracks for sources/drains below it and for
# gates above it, every device terminal drops straight onto its net's track, and nets that leave
# a band run on vertical met3 spines. Tracks and spines are the tables written next to each band.

# ---------------------------------------------------------------- drawing primitives
proc qr_g {v} { return [expr {round($v * 200.0) / 200.0}] }
proc qr_box {layer x1 y1 x2 y2} {
    box [qr_g $x1]um [qr_g $y1]um [qr_g $x2]um [qr_g $y2]um
    paint $layer
}
# via1 / via2 / via3 landing pads centred on (x, y)
proc qr_v1 {x y} { qr_box via1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}] }
proc qr_v2 {x y} { qr_box via2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}] }
proc qr_v3 {x y} { qr_box via3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}] }
# vertical met1 wire of the PCell's stripe width between y1 and y2 at x
proc qr_m1v {x y1 y2} {
    qr_box metal1 [expr {$x-0.115}] [expr {min($y1,$y2)}] [expr {$x+0.115}] [expr {max($y1,$y2)}]
}
# a port: label on a metal rectangle, numbered in the subcircuit's order
proc qr_port {name idx layer x1 y1 x2 y2} {
    qr_box $layer $x1 $y1 $x2 $y2
    box [qr_g $x1]um [qr_g $y1]um [qr_g $x2]um [qr_g $y2]um
    label $name c $layer
    port make $idx
}
# tap strip (ptap in the substrate, ntap in an n-well) with an mcon at its left end
proc qr_tap {kind x1 x2 y} {
    if {$kind eq "p"} { set d psubdiff; set c psubdiffcont } else { set d nsubdiff; set c nsubdiffcont }
    qr_box $d $x1 $y $x2 [expr {$y+0.41}]
    qr_box locali [expr {$x1+0.04}] [expr {$y+0.04}] [expr {$x2-0.04}] [expr {$y+0.37}]
    qr_box $c [expr {$x1+0.45}] [expr {$y+0.12}] [expr {$x2-0.12}] [expr {$y+0.29}]
    qr_box viali [expr {$x1+0.1}] [expr {$y+0.12}] [expr {$x1+0.27}] [expr {$y+0.29}]
    qr_box metal1 [expr {$x1+0.04}] [expr {$y+0.09}] [expr {$x1+0.33}] [expr {$y+0.32}]
}
# ptap strip tied to vss: diffusion, li and met1 over its whole area, contacts along it
proc qr_guard {x1 y1 x2 y2} {
    qr_box psubdiff $x1 $y1 $x2 $y2
    qr_box locali $x1 $y1 $x2 $y2
    qr_box metal1 $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        qr_box psubdiffcont [expr {$x1+0.2}] [expr {$y1+0.12}] [expr {$x2-0.2}] [expr {$y1+0.29}]
        qr_box viali [expr {$x1+0.2}] [expr {$y2-0.29}] [expr {$x2-0.2}] [expr {$y2-0.12}]
    } else {
        qr_box psubdiffcont [expr {$x1+0.12}] [expr {$y1+0.9}] [expr {$x1+0.29}] [expr {$y2-0.9}]
        qr_box viali [expr {$x2-0.29}] [expr {$y1+0.9}] [expr {$x2-0.12}] [expr {$y2-0.9}]
    }
}

# ---------------------------------------------------------------- bands, devices, pins
# A band is one row of devices of one type (n or p); qr_dev appends a device at the band's cursor.
proc qr_band {b type} {
    global qr
    lappend qr(bands) $b
    set qr($b,type) $type
    set qr($b,x) 3.0
    set qr($b,devs) {}
    set qr($b,xmin) 1e9
    set qr($b,xmax) -1e9
}
proc qr_skip {b dx} { global qr; set qr($b,x) [expr {$qr($b,x) + $dx}] }
proc qr_at {b x} { global qr; set qr($b,x) $x }
# mode: "" (gate on its own track), "diode" (gate tied to drain), "dummy" (all terminals on vss)
proc qr_dev {b name model w l g s d {mode ""}} {
    global qr
    set p [expr {$model ne "n"}]
    set hw [expr {$l/2.0 + ($p ? 0.47 : 0.29)}]
    set ox [expr {$qr($b,x) + $hw}]
    set qr($b,x) [expr {$ox + $hw + ($p ? 0.12 : 0.4)}]
    if {$mode eq "dummy"} { set g vss; set s vss; set d vss }
    lappend qr($b,devs) [list $name $model $w $l $ox $g $s $d $mode]
    set qr($b,xmin) [expr {min($qr($b,xmin), $ox - $hw)}]
    set qr($b,xmax) [expr {max($qr($b,xmax), $ox + $hw)}]
    set e [expr {$l/2.0 + 0.145}]
    lappend qr($b,sd,pins) [list $s [expr {$ox - $e}]] [list $d [expr {$ox + $e}]]
    if {$mode eq ""} { lappend qr($b,g,pins) [list $g $ox] }
}

# one row of a common-centroid array at band b's cursor: an end dummy, then for each entry of row a
# unit X<u><bit>_<r>_<c> on gate g, source s and drain d (%k stands for its bit) or, at "d", a dummy
# X<dm><r>_<c>, and an end dummy
proc qr_array_row {b u dm r row w l g s d} {
    qr_dev $b X${dm}${r}l n $w $l vss vss vss dummy
    set c 0
    foreach k $row {
        if {$k eq "d"} {
            qr_dev $b X${dm}${r}_$c n $w $l vss vss vss dummy
        } else {
            qr_dev $b X${u}${k}_${r}_$c n $w $l {*}[string map [list %k $k] [list $g $s $d]]
        }
        incr c
    }
    qr_dev $b X${dm}${r}r n $w $l vss vss vss dummy
}

# ---------------------------------------------------------------- wiring tables
# qr_tracks B REG {T net x1 x2 ...}: met2 track T (0 nearest the devices' source/drain side, 0.6 um
# pitch) of band B's source/drain region (sd, below the devices) or gate region (g, above them)
# carries each listed net from x1 to x2.
proc qr_tracks {b reg rows} {
    global qr
    set qr($b,$reg,n) 0
    foreach row [split $rows \n] {
        if {[llength $row] == 0} continue
        set t [lindex $row 0]
        foreach {net x1 x2} [lrange $row 1 end] { set qr(tr,$b,$reg,$net) [list $t $x1 $x2] }
        set qr($b,$reg,n) [expr {max($qr($b,$reg,n), $t + 1)}]
    }
}
# qr_spine_list {net x from to ...}: a met3 spine at x joins the net's tracks in bands from..to
# (bot: down to the bottom edge, top: up to the top edge)
proc qr_spine_list {rows} {
    global qr
    foreach {net x from to} $rows { set qr(spine,$net) [list $x $from $to] }
}
# a terminal must lie on its net's track: the tables and the placement are kept in step by hand
proc qr_on_track {b reg net x} {
    global qr
    if {![info exists qr(tr,$b,$reg,$net)]} { error "qr: $net has no track in $b $reg" }
    lassign $qr(tr,$b,$reg,$net) t x1 x2
    if {$x < $x1 - 0.01 || $x > $x2 + 0.01} { error "qr: $net at $x is off its track $x1..$x2 in $b $reg" }
    return $t
}

# ---------------------------------------------------------------- drawing a band
proc qr_draw_band {b y0} {
    global qr
    set p [expr {$qr($b,type) eq "p"}]
    foreach reg {sd g} { if {![info exists qr($b,$reg,n)]} { set qr($b,$reg,n) 0 } }
    set nsd [expr {max(1, $qr($b,sd,n))}]
    set ytr [expr {$y0 + 0.4}]
    set ys [expr {$ytr + ($nsd - 1) * 0.6 + 0.46}]
    set yd [expr {$ys + 0.81}]
    set ytop $yd
    foreach dv $qr($b,devs) {
        lassign $dv name model w l ox g s d mode
        set cell [dict get {n sky130_fd_pr__nfet_01v8 p sky130_fd_pr__pfet_01v8 pl sky130_fd_pr__pfet_01v8_lvt} $model]
        set hw [expr {$l/2.0 + ($p ? 0.47 : 0.29)}]
        set oy [expr {$yd + $w/2.0 + ($p ? 0.18 : 0.155)}]
        set bylo [expr {$oy - $w/2.0 - ($p ? 0.49 : 0.285)}]
        box [qr_g [expr {$ox - $hw}]]um [qr_g $bylo]um [qr_g [expr {$ox - $hw}]]um [qr_g $bylo]um
        magic::gencell sky130::$cell $name w $w l $l nf 1 guard 0 topc 1 botc 0
        set dtop [expr {$yd + $w}]
        set pb [expr {$dtop + ($p ? 0.205 : 0.16)}]
        set pt [expr {$pb + 0.23}]
        set phw [expr {max(0.085, $l/2.0 - 0.08) + 0.06}]
        set e [expr {$l/2.0 + 0.145}]
        if {$mode eq "diode"} {
            qr_m1v [expr {$ox + $e}] [expr {$dtop - 0.1}] $pt
            qr_box metal1 [expr {$ox - $phw}] $pb [expr {$ox + $e + 0.115}] $pt
        } elseif {$mode eq "dummy"} {
            qr_m1v [expr {$ox - $e}] [expr {$dtop - 0.1}] $pt
            qr_box metal1 [expr {$ox - $e - 0.115}] $pb [expr {$ox + $phw}] $pt
        }
        lappend qr($b,gpads) [list $ox $pb]
        set ytop [expr {max($ytop, $dtop + ($p ? 0.5 : 0.44))}]
    }
    # substrate or well taps along the band, just below the devices; the tap's mcon joins the
    # supply track like a source
    set tx1 [expr {$qr($b,xmin) - 1.2}]
    qr_tap [expr {$p ? "n" : "p"}] $tx1 [expr {$qr($b,xmax) + 0.3}] $ys
    lappend qr($b,sd,pins) [list [expr {$p ? "vdd" : "vss"}] [expr {$tx1 + 0.185}]]
    if {$p} {
        qr_box nwell [expr {$tx1 - 0.3}] [expr {$ys - 0.3}] [expr {$qr($b,xmax) + 0.6}] [expr {$ytop + 0.1}]
    }
    set gy [expr {$ytop + 0.45}]
    # source/drain drops and gate rises onto their tracks, then the tracks as the table gives them
    foreach reg {sd g} {
        if {![info exists qr($b,$reg,pins)]} continue
        set base [expr {$reg eq "sd" ? $ytr : $gy}]
        foreach pn $qr($b,$reg,pins) {
            lassign $pn net x
            set ty [expr {$base + [qr_on_track $b $reg $net $x] * 0.6}]
            if {$reg eq "sd"} {
                set yp [expr {abs($x - ($tx1 + 0.185)) < 0.01 ? $ys + 0.2 : $yd}]
                qr_m1v $x [expr {$ty - 0.16}] [expr {$yp + 0.01}]
            } else {
                set yp $yd
                foreach gp $qr($b,gpads) { if {abs([lindex $gp 0] - $x) < 0.01} { set yp [lindex $gp 1] } }
                qr_m1v $x $yp [expr {$ty + 0.16}]
            }
            qr_v1 $x $ty
        }
        foreach key [array names qr tr,$b,$reg,*] {
            lassign $qr($key) t x1 x2
            set ty [expr {$base + $t * 0.6}]
            qr_box metal2 [expr {$x1 - 0.16}] [expr {$ty - 0.16}] [expr {$x2 + 0.16}] [expr {$ty + 0.16}]
            set qr(y,[lindex [split $key ,] 3],$b,$reg) $ty
        }
    }
    return [expr {$gy + (max(1, $qr($b,g,n)) - 1) * 0.6 + 0.6}]
}

# ---------------------------------------------------------------- common-centroid patterns
# R x C slots, point-symmetric pairs sorted by distance from the centre. The centre pair holds the
# LSB and a dummy; pair i>0 goes to the bit given by the lowest set bit of i, so every bit spreads
# from the centre outwards and the MSB holds the pairs next to the centroid.
proc qr_cc {R C nbits px py} {
    set pairs {}
    for {set r 0} {$r < $R} {incr r} {
        for {set c 0} {$c < $C} {incr c} {
            set r2 [expr {$R-1-$r}]; set c2 [expr {$C-1-$c}]
            if {$r*$C+$c < $r2*$C+$c2} {
                set dd [expr {pow(($r-($R-1)/2.0)*$py,2) + pow(($c-($C-1)/2.0)*$px,2)}]
                lappend pairs [list $dd $r $c $r2 $c2]
            }
        }
    }
    # pairs at equal distance alternate their side, so the bits interleave left and right
    set sorted {}; set grp {}; set last -1; set g 0
    foreach pr [lsort -real -index 0 $pairs] {
        if {abs([lindex $pr 0] - $last) > 1e-9 && [llength $grp]} {
            lappend sorted {*}[expr {$g % 2 ? [lreverse $grp] : $grp}]; set grp {}; incr g
        }
        lappend grp $pr; set last [lindex $pr 0]
    }
    set pairs [concat $sorted [expr {$g % 2 ? [lreverse $grp] : $grp}]]
    for {set r 0} {$r < $R} {incr r} { for {set c 0} {$c < $C} {incr c} { set m($r,$c) d } }
    set i 0
    foreach pr $pairs {
        lassign $pr dd r c r2 c2
        if {$i == 0} {
            set m($r,$c) 0; set m($r2,$c2) d
        } else {
            set k 0
            while {($i >> $k & 1) == 0} { incr k }
            set bit [expr {$nbits - 1 - $k}]
            set m($r,$c) $bit; set m($r2,$c2) $bit
        }
        incr i
    }
    set rows {}
    for {set r 0} {$r < $R} {incr r} {
        set row {}
        for {set c 0} {$c < $C} {incr c} { lappend row $m($r,$c) }
        lappend rows $row
    }
    return $rows
}


# ---------------------------------------------------------------- the cell
proc draw_wurx_qdac_ramp {} {
    global qr
    array unset qr
    set qr(bands) {}
    load wurx_qdac_ramp -silent
    box 0 0 0 0

    # bands L0/L1: ramp_en inverter and the five steering-logic slices, at the bottom edge where rh4..rh0
    # and ramp_en arrive, in their own n-well band, away from the analog devices
    qr_band L0 n
    qr_band L1 p
    qr_dev L0 XMRa n 0.65 0.15 ramp_en vss rb
    qr_dev L1 XMRb p 1.3 0.15 ramp_en vdd rb
    for {set j 0} {$j < 5} {incr j} {
        # n and p halves of one slice stacked in the same x span, so each slice's nets stay local
        set x [expr {max($qr(L0,x), $qr(L1,x)) + 0.6}]
        qr_at L0 $x; qr_at L1 $x
        qr_dev L0 XMJ${j}a n 0.65 0.15 rh$j vss hb$j
        qr_dev L0 XMJ${j}c n 0.65 0.15 hb$j vss hd$j
        qr_dev L0 XMJ${j}e n 0.65 0.15 rb vss hd$j
        qr_dev L0 XMJ${j}g n 0.65 0.15 hd$j vss hdb$j
        qr_dev L1 XMJ${j}b p 1.3 0.15 rh$j vdd hb$j
        qr_dev L1 XMJ${j}f p 2.6 0.15 rb vdd hn$j
        qr_dev L1 XMJ${j}d p 2.6 0.15 hb$j hn$j hd$j
        qr_dev L1 XMJ${j}h p 1.3 0.15 hd$j vdd hdb$j
    }
    # supply on track 0; rb from the inverter to its spine at x=16 on the lowest free track; each
    # slice's hb/hd/hdb/hn from its own devices to its own spines, sharing tracks along the band
    qr_tracks L0 sd {
        0  vss 1.98 30.4
        1  rb 3.58 16   hd2 17.4 21.6   hd3 22.84 25.6   hb4 27.15 28   hdb4 30.54 31.2
        2  hb0 5.39 6.4   hdb0 8.78 15.2   hb2 16.27 18.4   hdb2 19.66 23.2   hdb3 25.1 27.2   hd4 28.28 29.6
        3  hd0 6.52 14.4   hb3 21.71 24
        4  hb1 10.83 12   hdb1 14.22 19.2
        5  hd1 11.96 17.6
    }
    qr_tracks L0 g {
        0  ramp_en 3.2 3.37   rh0 5.17 5.6   rb 7.43 29.2
        1  hb0 6.3 6.4   hd0 8.56 14.4   hb2 17.18 18.4   hd2 19.44 21.6   hb3 22.62 24   rh4 26.4 26.94   hb4 28 28.07   hd4 29.6 30.33
        2  rh1 10.4 10.62   hb1 11.74 12   rh2 13.6 16.06   rh3 21.49 22.4   hd3 24.88 25.6
        3  hd1 14 17.6
    }
    qr_tracks L1 sd {
        0  vdd 1.98 30.53
        1  rb 3.76 16   hn2 17.66 18.44   hdb2 20.08 23.2   hd3 24.31 25.6   hb4 27.33 28   hd4 29.6 29.76   hdb4 30.96 31.2
        2  hb0 5.57 6.4   hd0 7.99 14.4   hb2 16.45 18.4   hb3 21.89 24   hdb3 25.52 27.2   hn4 28.54 29.32
        3  hn0 6.78 7.56   hdb0 9.2 15.2   hd2 18.87 21.6   hn3 23.1 23.88
        4  hb1 11.01 12   hd1 13.43 17.6
        5  hn1 12.22 13   hdb1 14.64 19.2
    }
    qr_tracks L1 g {
        0  ramp_en 3.2 3.55   rh0 5.35 5.6   rb 6.56 28.33   hd4 29.6 30.75
        1  hb0 6.4 7.78   hd0 8.98 14.4   hb2 18.4 18.66   hd2 19.86 21.6   hb3 24 24.1   hd3 25.3 25.6   hb4 28 29.54
        2  rh1 10.4 10.8   hb1 12 13.22   hd1 14.42 17.6   rh3 21.67 22.4   rh4 26.4 27.12
        3  rh2 13.6 16.24
    }
    # band S: code switches MX5..MX0 at the left edge next to isum and cd5..cd0 (MX5 as four 5.2 um
    # fingers, MX4 as two), MN1 next to ib; then the steering switches MH/MHD next to the generator
    qr_band S n
    qr_dev S XMX5a n 5.2 0.15 cd5 isum a5
    qr_dev S XMX5b n 5.2 0.15 cd5 isum a5
    qr_dev S XMX5c n 5.2 0.15 cd5 isum a5
    qr_dev S XMX5d n 5.2 0.15 cd5 isum a5
    qr_dev S XMX4a n 5.2 0.15 cd4 isum a4
    qr_dev S XMX4b n 5.2 0.15 cd4 isum a4
    qr_dev S XMX3 n 5.2 0.15 cd3 isum a3
    qr_dev S XMX2 n 2.6 0.15 cd2 isum a2
    qr_dev S XMX1 n 1.3 0.15 cd1 isum a1
    qr_dev S XMX0 n 0.65 0.15 cd0 isum a0
    qr_skip S 0.6
    qr_dev S XMN1 n 1 2.4 ib vss pb
    qr_skip S 0.6
    qr_dev S XMGR n 1 0.15 rb vss vg
    qr_dev S XMN2 n 1 0.15 rb vst vramp
    for {set j 0} {$j < 5} {incr j} {
        qr_dev S XMH$j n 1 0.15 hd$j u$j gsum
        qr_dev S XMHD$j n 1 0.15 hdb$j u$j vdd
    }
    # isum and the code gates cd0..cd5, ib run from the left edge; the ramp-copy drains a5..a0 on
    # consecutive tracks in bit order, the steering nodes u0..u4 further right on the same tracks
    qr_tracks S sd {
        0  vss 1.98 30.4
        1  isum 0.2 13.32   vdd 16.8 31.9
        2  a5 3.58 13.6   pb 17.73 22.4   u1 23.54 33.6
        3  a4 8.1 18.4   vst 20.15 24   u2 25.8 34.4
        4  a3 10.36 20   u0 21.28 32.8
        5  a2 11.49 20.8   gsum 21.72 30.77
        6  a1 12.62 12.8   u4 30.32 36
        7  a0 12 13.76   u3 28.06 35.2
        8  vg 11.2 19.47   vramp 20.59 32
    }
    qr_tracks S g {
        0  cd0 0.2 13.54   hdb0 15.2 22.64   hd3 25.6 28.29   hd4 29.6 30.55
        1  cd1 0.2 12.41   hd0 14.4 21.51   hdb2 23.2 27.16   hdb4 31.2 31.68
        2  cd2 0.2 11.28   rb 16 20.38   hd2 21.6 26.03   hdb3 27.2 29.42
        3  cd3 0.2 10.15   hd1 17.6 23.77
        4  cd4 0.2 9.02   hdb1 19.2 24.9
        5  cd5 0.2 6.76
        6  ib 0.2 16.39
    }
    # bands A0..A5: ramp copies MA0..MA5, 4 x 16 units (W=2 L=0.5) in common centroid with a dummy row
    # above and below and a dummy at each row end (left half of the band)
    set ma [qr_cc 4 16 6 1.48 8.0]
    # MU0..MU4 (W=2 L=1) and cascodes MC0..MC4 (W=0.5 L=2): the same 4 x 8 common-centroid map in
    # both arrays, with end dummies (right half of the band, next to the ramp MIM)
    set mu [qr_cc 4 8 5 1.98 8.0]
    set xr 30.0
    for {set r 0} {$r < 6} {incr r} {
        set b A$r
        qr_band $b n
        set row [expr {($r == 0 || $r == 5) ? [lrepeat 16 d] : [lindex $ma [expr {$r-1}]]}]
        qr_array_row $b MA DA $r $row 2 0.5 vg vss a%k
        qr_at $b $xr
        if {$r < 4} { qr_array_row $b MU DU $r [lindex $mu $r] 2 1 vramp vss c%k }
        if {$r == 4} {
            # start-level replica MR0 (W=128 L=1) as 16 diode-connected units of W=8 in one row
            # right over the generator units' last row, same L and orientation, a dummy at each end
            qr_dev $b XDR4l n 8 1 vss vss vss dummy
            for {set k 0} {$k < 16} {incr k} { qr_dev $b XMR0_$k n 8 1 vst vss vst diode }
            qr_dev $b XDR4r n 8 1 vss vss vss dummy
        }
    }
    # vss on track 0; copy drains a5..a0 and generator drains c4..c0 above it, MSB lowest where the
    # x ranges allow (nets whose ranges do not overlap share a track); gates: vg (copies), vramp (MU)
    qr_tracks A0 sd {
        0  vss 1.98 49.26
        1  c4 33.41 45.3
        2  c1 39.35 41.6   c3 43.31 47.28
        3  c2 35.39 44.8
    }
    qr_tracks A0 g {
        0  vramp 32 46.63
    }
    qr_tracks A1 sd {
        0  vss 1.98 49.26
        1  a5 5.41 26.14   c4 33.41 45.3
        2  a1 12.8 15.78   a4 18.4 27.62
        3  a3 6.89 20   c2 35.39 44.8
        4  a2 9.85 20.8   c0 39.35 40.8   c3 43.31 47.28
    }
    qr_tracks A1 g {
        0  vg 5.02 27.22   vramp 32 46.63
    }
    qr_tracks A2 sd {
        0  vss 1.98 49.26
        1  a5 5.41 26.14   c3 33.41 45.6
        2  a0 12 15.78   a4 18.4 27.62
        3  a3 6.89 20   c4 35.39 47.28
        4  a2 9.85 20.8   c2 44.8 45.3
    }
    qr_tracks A2 g {
        0  vg 5.02 27.22   vramp 32 46.63
    }
    qr_tracks A3 sd {
        0  vss 1.98 49.26
        1  a5 6.89 27.62   c4 35.39 47.28
        2  a4 5.41 18.4   a3 20 26.14   c3 33.41 45.6
        3  a2 20.8 23.18   c1 41.33 41.6   c2 44.8 45.3
    }
    qr_tracks A3 g {
        0  vg 5.02 27.22   vramp 32 46.63
    }
    qr_tracks A4 sd {
        0  vss 1.98 65.095
        1  a5 6.89 27.62
        2  a4 5.41 18.4   a3 20 26.14
        3  a1 12.8 17.26   a2 20.8 23.18   vst 24 63.115
    }
    qr_tracks A4 g {
        0  vg 5.02 27.22
    }
    qr_tracks A5 sd {
        0  vss 1.98 30.4
    }
    # bands C0..C3: cascode rows (right), the bias NMOS and the limiter pair (left)
    for {set r 0} {$r < 4} {incr r} {
        set b C$r
        qr_band $b n
        if {$r == 0} {
            # (the start-level replica MR0 is in band A4, over the generator units)
            qr_skip $b 7.92
            qr_dev $b XMG n 4.5 0.5 vg vss vg diode
        } elseif {$r == 1} {
            # limiter pair MKA/MKB side by side, same orientation, with the bias diode MCB
            qr_dev $b XMKA n 0.5 8 lb vss gsum
            qr_dev $b XMKB n 0.5 8 lb vss vg
        } elseif {$r == 2} {
            qr_dev $b XMCB n 0.5 2 lb vss lb diode
        }
        qr_at $b $xr
        qr_array_row $b MC DC $r [lindex $mu $r] 0.5 2 lb c%k u%k
    }
    # vss on track 0; cascode sources c4..c0 mostly below their drains u4..u0, the left devices' nets
    # vst, vg, gsum, lb sharing those tracks; the shared cascode gate lb on one track
    qr_tracks C0 sd {
        0  vss 1.98 59.26
        1  c4 33.12 51.01
        2  vg 11.2 11.86   u1 33.6 44.36   c3 45.6 53.99
        3  c2 36.1 44.8
        4  u2 34.4 39.2   c1 41.6 42.07
        5  u4 35.41 53.3
        6  u3 35.2 56.28
    }
    qr_tracks C0 g {
        0  lb 31.2 55.13
    }
    qr_tracks C1 sd {
        0  vss 1.98 59.26
        1  gsum 11.43 24.8   c4 33.12 51.01
        2  vg 11.2 20.42   u0 32.8 44.36   c3 45.6 53.99
        3  c2 36.1 44.8
        4  u2 34.4 39.2   c0 40.8 42.07
        5  u4 35.41 53.3
        6  u3 35.2 56.28
    }
    qr_tracks C1 g {
        0  lb 7.29 55.13
    }
    qr_tracks C2 sd {
        0  vss 1.98 59.26
        1  c4 36.1 53.99
        2  lb 5.43 31.2   c3 33.12 45.6
        3  u3 35.2 42.4   c2 44.8 51.01
        4  u4 36 56.28
        5  u2 34.4 53.3
    }
    qr_tracks C2 g {
        0  lb 31.2 55.13
    }
    qr_tracks C3 sd {
        0  vss 28.98 59.26
        1  c4 36.1 53.99
        2  c3 33.12 45.6
        3  u3 35.2 42.4   c2 44.8 51.01
        4  c1 41.6 45.05
        5  u4 36 56.28
        6  u2 34.4 53.3
        7  u1 33.6 47.34
    }
    qr_tracks C3 g {
        0  lb 31.2 55.13
    }
    # band P: PMOS mirrors in one n-well: MP1 | MP0 | MP5 side by side around the diode, MPG/MPM
    # interdigitated M G G M as W=4 halves, MP2 (L=2, as MP0) and the slope switch MP3
    qr_band P p
    qr_dev P XMP1 p 2 2 pb vdd sl
    qr_dev P XMP0 p 2 2 pb vdd pb diode
    qr_dev P XMP5 p 2 2 pb vdd lb
    qr_skip P 0.5
    qr_dev P XMP3 p 1 0.15 rb sl vramp
    qr_skip P 0.5
    qr_dev P XMPMa pl 4 1 gsum vdd vg
    qr_dev P XMPGa pl 4 1 gsum vdd gsum diode
    qr_dev P XMPGb pl 4 1 gsum vdd gsum diode
    qr_dev P XMPMb pl 4 1 gsum vdd vg
    qr_skip P 0.5
    qr_dev P XMP2 p 2.5 2 pb vdd vst
    # vdd on track 0, the mirror rail pb next, the mirror outputs sl, vst, vg, lb, vramp above it;
    # gates: rb (MP3), pb (the mirror), gsum (MPG/MPM)
    qr_tracks P sd {
        0  vdd 1.98 23.46
        1  pb 8.67 22.4   vst 24 25.75
        2  sl 5.61 13.01   gsum 18.06 24.8
        3  vg 11.2 22.19
        4  lb 11.73 31.2
        5  vramp 13.44 32
    }
    qr_tracks P g {
        0  rb 13.22 16
        1  pb 4.47 24.605
        2  gsum 15.36 24.8
    }

    # vertical met3 spines: net, x, bands joined. Logic spines sit over their own slice, the copy
    # bus a5..a0 over the copies' centroid, u0..u4 in bit order left of the MIM's guard (they cross
    # band S, beside the MIM), c0..c4 over the MU/MC arrays
    qr_spine_list {
        vss      30.4   bot C3     vdd      16.8   L1  top
        ramp_en  3.2    bot L1     rb       16     L0  P
        rh0 5.6  bot L1   hb0 6.4  L0 L1   hd0 14.4 L0 S   hdb0 15.2 L0 S
        rh1 10.4 bot L1   hb1 12   L0 L1   hd1 17.6 L0 S   hdb1 19.2 L0 S
        rh2 13.6 bot L1   hb2 18.4 L0 L1   hd2 21.6 L0 S   hdb2 23.2 L0 S
        rh3 22.4 bot L1   hb3 24   L0 L1   hd3 25.6 L0 S   hdb3 27.2 L0 S
        rh4 26.4 bot L1   hb4 28   L0 L1   hd4 29.6 L0 S   hdb4 31.2 L0 S
        a5 13.6  S A4     a4 18.4  S A4    a3 20    S A4   a2 20.8  S A4   a1 12.8 S A4   a0 12 S A2
        vg       11.2   S   P      pb       22.4   S   P      vst      24     S   P
        gsum     24.8   S   P      vramp    32     S   P      lb       31.2   C0  P
        u0 32.8  S C1     u1 33.6  S C3    u2 34.4  S C3   u3 35.2  S C3   u4 36   S C3
        c0 40.8  A1 C1    c1 41.6  A0 C3   c2 44.8  A0 C3  c3 45.6  A0 C3  c4 44   A0 C3
    }

    # bands from the bottom up; a ptap guard strip splits the logic from the analog bands
    set y 1.0
    foreach b $qr(bands) {
        set y [qr_draw_band $b $y]
        if {$b eq "L1"} {
            set qr(guard) [expr {$y + 0.2}]
            set y [expr {$y + 1.4}]
        }
    }
    set ytopr $y
    set xrows [tcl::mathfunc::max {*}[lmap b $qr(bands) {set qr($b,xmax)}]]

    # ramp MIM CR (31.5 x 31.5, painted: wider than the PCell's limit) in the bottom-right corner, the
    # part's far side from the tank, right of the logic and switch bands and below the arrays
    set mx 38.0
    set my 1.5
    set W [expr {max($mx + 31.9 + 2.0, $xrows + 2.0)}]
    set H [expr {$ytopr + 1.2}]
    qr_box metal3 $mx $my [expr {$mx+31.9}] [expr {$my+31.9}]
    qr_box mimcap [expr {$mx+0.2}] [expr {$my+0.2}] [expr {$mx+31.7}] [expr {$my+31.7}]
    qr_box mimcapcontact [expr {$mx+0.4}] [expr {$my+0.4}] [expr {$mx+31.5}] [expr {$my+31.5}]
    qr_box metal4 [expr {$mx+0.395}] [expr {$my+0.395}] [expr {$mx+31.505}] [expr {$my+31.505}]
    # top plate (vramp) on met4 straight left to the vramp spine, at its track in band S
    set vx [lindex $qr(spine,vramp) 0]
    set vy $qr(y,vramp,S,sd)
    qr_box metal4 [expr {$vx - 0.3}] [expr {$vy - 0.5}] [expr {$mx + 1.0}] [expr {$vy + 0.5}]
    qr_v3 $vx $vy
    # bottom plate (vss) down to the guard ring
    qr_box metal3 [expr {$mx + 10.0}] 0.3 [expr {$mx + 21.9}] [expr {$my + 1.0}]
    for {set k 0} {$k < 10} {incr k} {
        set x [expr {$mx + 10.6 + $k * 1.2}]
        qr_v2 $x 0.55; qr_v1 $x 0.55
    }

    # spines: met3 from the lowest to the highest track of the net in its bands, via2 onto each track
    set bot 0.55; set top [expr {$H - 0.55}]
    foreach key [array names qr spine,*] {
        set net [string range $key 6 end]
        lassign $qr($key) x from to
        set ys [expr {$net eq "vramp" ? [list $vy] : {}}]
        if {$from eq "bot"} { lappend ys $bot; set from [lindex $qr(bands) 0] }
        if {$to eq "top"} { lappend ys $top; set to [lindex $qr(bands) end] }
        foreach b [lrange $qr(bands) [lsearch $qr(bands) $from] [lsearch $qr(bands) $to]] {
            foreach reg {sd g} {
                if {![info exists qr(y,$net,$b,$reg)]} continue
                qr_on_track $b $reg $net $x
                qr_v2 $x $qr(y,$net,$b,$reg)
                lappend ys $qr(y,$net,$b,$reg)
            }
        }
        qr_box metal3 [expr {$x-0.2}] [expr {[tcl::mathfunc::min {*}$ys]-0.2}] [expr {$x+0.2}] [expr {[tcl::mathfunc::max {*}$ys]+0.2}]
    }

    # ptap guard ring round the part, the strip between logic and analog bands, and an L round the
    # MIM's left and top sides that parts it from the devices, all on vss
    set gx [expr {$mx - 1.3}]
    qr_guard 0.2 0.2 [expr {$W-0.2}] 0.9
    qr_guard 0.2 [expr {$H-0.9}] [expr {$W-0.2}] [expr {$H-0.2}]
    qr_guard 0.2 0.2 0.9 [expr {$H-0.2}]
    qr_guard [expr {$W-0.9}] 0.2 [expr {$W-0.2}] [expr {$H-0.2}]
    qr_guard 0.2 $qr(guard) [expr {$gx+0.7}] [expr {$qr(guard)+0.7}]
    qr_guard $gx 0.2 [expr {$gx+0.7}] [expr {$my+32.6}]
    qr_guard $gx [expr {$my+31.9}] [expr {$W-0.2}] [expr {$my+32.6}]
    qr_v1 [lindex $qr(spine,vss) 0] $bot

    # ports: code side on the left edge (on their band-S tracks), control on the bottom edge and
    # vss (on their spines), vdd on the top edge
    set i 1
    foreach n {rh4 rh3 rh2 rh1 rh0 ramp_en ib isum cd5 cd4 cd3 cd2 cd1 cd0 vdd vss} {
        if {[string match cd* $n] || $n eq "ib" || $n eq "isum"} {
            set ty $qr(y,$n,S,[expr {$n eq "isum" ? "sd" : "g"}])
            qr_port $n $i metal2 0.0 [expr {$ty-0.16}] 1.0 [expr {$ty+0.16}]
        } elseif {$n ne "vdd"} {
            set x [lindex $qr(spine,$n) 0]
            qr_v2 $x $bot
            qr_port $n $i metal2 [expr {$x-0.2}] 0.0 [expr {$x+0.2}] 0.75
        } else {
            set x [lindex $qr(spine,$n) 0]
            qr_v2 $x $top
            qr_port $n $i metal2 [expr {$x-0.2}] [expr {$H-0.75}] [expr {$x+0.2}] $H
        }
        incr i
    }
    set qr(W) $W; set qr(H) $H
    select top cell
}

# ==================================================================================================
# wurx_ftune -- the tank's frequency trim. Bit k is one row up the axis (bit 0 lowest): the MIM CPk
# on tp left of the axis and its mirror CNk on tn right of it, bottom plates on the tank node, top
# plates on a_k and b_k; the switch MSk on the axis between them, turned a quarter so that its
# fingers stack up the axis, a_k combed out to the left and b_k to the right, mirror images. The
# bottom plates of a node lie on one met3 sheet, which joins the pair's met4 tank tap (axis -/+6.4
# um) at the bottom edge to the detector's at the top. Beside each switch, 3.6 um either side of the
# axis, its two bleeds MBAk (a_k to vss) and MBBk (b_k to vss), gated by g_k, mirror images too.
# The inverter pairs MIka..MIkd are one row at the bottom edge (the DAC's logic pattern); each g_k
# climbs the axis on its own met3 line. ftune7..0
# enter on the left edge, vdd on the right. Coordinates in um, origin at the lower-left; the axis
# at x = 22.

# via2 onto a 0.3 um met3 line at x, its pads pushed by dx (+/-0.05) away from a neighbouring line
proc ft_v2 {x y dx} {
    set x [expr {$x + $dx}]
    pr_box metal2 [expr {$x - 0.2}] [expr {$y - 0.14}] [expr {$x + 0.2}] [expr {$y + 0.14}]
    pr_box metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    pr_box via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# the switch MSk: the kit's nfet (nf fingers of w, gate contacts on both sides) turned a quarter, so
# that its strips run across the axis; centred at (x, y)
proc ft_switch {k x y w nf} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 ft_tmp w $w l 0.15 nf $nf guard 0 topc 1 botc 1 viagate 0
    set def [instance list celldef ft_tmp]
    select cell ft_tmp
    delete
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    select cell [getcell $def 90 child 0 0]
    identify xms$k
    select clear
}

# bit k in the row from y0 up: its inverter pair in the logic row, the switch, the two MIMs, the
# two bleeds and their wiring. Returns the row's top.
proc ft_bit {k y0} {
    set ax 22.0
    set s [lindex {1.20 1.70 2.40 3.39 4.80 6.79 9.60 13.58} $k]  ;# MIM side, 1.2 um x 2^(k/2)
    set nf [lindex {1 1 1 2 4 8 16 32} $k]                         ;# MSk, W = 0.7 um x 2^k, in
    set wf [lindex {0.7 1.4 2.8 2.8 2.8 2.8 2.8 2.8} $k]           ;# fingers of 2.8 um at most
    set hn [expr {$nf * 0.24}]                     ;# half the switch's strips' span
    set hr [expr {max($s + 0.9, 2*$hn + 2.5)}]     ;# the MIM with capm.2a's 0.84 um, or the switch's stack
    set yc [expr {$y0 + $hr/2}]
    set yd [expr {$yc - 0.05}]                     ;# the switch with its tap (below) and gate lead (above)
    set xl [expr {$ax + ($k - 3.5)*0.6}]           ;# g_k's met3 line

    # logic: the inverter pair at X; ftune_k on met2 from the left edge at its own level, the
    # lowest for the pair farthest right, up to the input via; g_k on met2 at its own level to its line
    set X [expr {2.36 + 5.0*$k}]
    qs_buffer xmi$k $X
    set yi [expr {1.3 + 0.4*(7 - $k)}]
    pr_box metal2 0 [expr {$yi - 0.1}] [expr {$X + 3.75}] [expr {$yi + 0.1}]
    pr_box metal2 [expr {$X + 3.55}] [expr {$yi - 0.1}] [expr {$X + 3.75}] 4.965
    pr_port ftune$k [expr {10 - $k}] metal2 0 [expr {$yi - 0.1}] 0.5 [expr {$yi + 0.1}]
    set xo [expr {$X + 0.58}]; set yo [expr {6.7 + 0.7*$k}]
    qs_r m1 [expr {$xo - 0.115}] 6.2 [expr {$xo + 0.115}] [expr {$yo + 0.1}]
    qs_v1 $xo $yo
    pr_box metal2 [expr {min($xo, $xl) - 0.14}] [expr {$yo - 0.15}] [expr {max($xo, $xl) + 0.14}] [expr {$yo + 0.15}]
    ft_v2 $xl $yo 0.05

    # switch, with a ptap strip under it (li; latch-up), out under the bleeds' sources
    ft_switch $k $ax $yd $wf $nf
    qs_ptap [expr {$ax - 4.35}] [expr {$yd - $hn - 1.045}] [expr {$ax + 4.35}] [expr {$yd - $hn - 0.545}]
    # gate: the contacts alternate sides finger by finger; an li column on each side and an li bar
    # over the top strip join them, and g_k lands on the bar on the axis (mcon, met1, via1, met2, via2)
    set gt [expr {$yd + $hn + 0.51}]
    foreach side {-1 1} {
        set x1 [expr {$ax + $side*($wf/2 + 0.19)}]; set x2 [expr {$ax + $side*($wf/2 + 0.36)}]
        pr_box locali [expr {min($x1,$x2)}] [expr {$yd - $hn + 0.075}] [expr {max($x1,$x2)}] $gt
    }
    pr_box locali [expr {$ax - $wf/2 - 0.36}] [expr {$gt - 0.17}] [expr {$ax + $wf/2 + 0.36}] $gt
    qs_mcon $ax [expr {$gt - 0.085}]
    set yg [expr {$yd + $hn + 1.0}]
    pr_box metal1 [expr {$ax - 0.13}] [expr {$gt - 0.23}] [expr {$ax + 0.13}] $yg
    pr_via via1 $ax $yg 0.26 0.26 0 0.06 0.06 0.06
    pr_box metal2 [expr {min($ax, $xl) - 0.19}] [expr {$yg - 0.15}] [expr {max($ax, $xl) + 0.19}] [expr {$yg + 0.15}]
    ft_v2 $xl $yg -0.05
    pr_box metal3 [expr {$xl - 0.15}] [expr {$yo - 0.15}] [expr {$xl + 0.15}] [expr {$yg + 0.15}]

    # a_k: the even strips (from the top) combed out to the left; b_k: the odd ones, to the right.
    # Each comb leaves from its strip nearest the centre: via1, met2, via2, a met3 island 1.4 um from
    # the MIMs (capm.2b_a, capm.11), via3 and met4 into its MIM's top plate; the MIM's bottom plate
    # lies on the tank node's met3 sheet
    foreach side {-1 1} par {0 1} {
        set ys {}
        for {set i $par} {$i <= $nf} {incr i 2} { lappend ys [expr {$yd + $hn - 0.48*$i}] }
        set yn [lindex $ys 0]
        foreach y $ys { if {abs($y - $yd) < abs($yn - $yd)} { set yn $y } }
        set xe [expr {$ax + $side*$wf/2}]; set xc [expr {$ax + $side*($wf/2 + 0.5)}]
        set xo [expr {$ax + $side*($wf/2 + 0.85)}]
        foreach y $ys { pr_box metal1 [expr {min($xe,$xc)}] [expr {$y - 0.115}] [expr {max($xe,$xc)}] [expr {$y + 0.115}] }
        pr_box metal1 [expr {min($xc,$xo)}] [expr {[tcl::mathfunc::min {*}$ys] - 0.115}] \
            [expr {max($xc,$xo)}] [expr {[tcl::mathfunc::max {*}$ys] + 0.115}]
        set x1 [expr {$ax + $side*2.85}]; set x2 [expr {$ax + $side*3.7}]
        pr_box metal1 [expr {min($xo,$x1)}] [expr {$yn - 0.13}] [expr {max($xo,$x1)}] [expr {$yn + 0.13}]
        pr_via via1 $x1 $yn 0.26 0.26 0 0.06 0.06 0.06
        pr_box metal2 [expr {min($x1,$x2)}] [expr {$yn - 0.19}] [expr {max($x1,$x2)}] [expr {$yn + 0.19}]
        pr_via via2 $x2 $yn 0.28 0.28 0.06 0.06 0.06 0.06
        pr_box metal3 [expr {$x2 - 0.3}] [expr {$yn - 0.3}] [expr {$x2 + 0.3}] [expr {$yn + 0.9}]
        pr_via via3 $x2 [expr {$yn + 0.6}] 0.32 0.32 0.06 0.06 0.06 0.06
        set xm [expr {$ax + $side*(5.4 + $s/2)}]
        pr_box metal4 [expr {min($x2 - $side*0.22, $ax + $side*5.8)}] [expr {min($yn + 0.3, $yc - 0.2)}] \
            [expr {max($x2 - $side*0.22, $ax + $side*5.8)}] [expr {max($yn + 0.9, $yc + 0.2)}]
        pr_mim [expr {$xm - $s/2}] [expr {$yc - $s/2}] $s $s

        # the bleed on this plate's node (MBAk on a_k left, MBBk on b_k right; W 0.42 L 0.5, mirror
        # images 3.6 um from the axis, clear of the comb and under the plate's lead): gate contact on
        # top, an li bar into the switch's gate column (g_k); drain, the inner strip, up on met1 to
        # the lead; source, the outer strip, down on met1 to the ptap strip under the switch (vss).
        # Its diffusion centre sits 0.6 um under the switch's centre line, or as low as the gate bar
        # still meets the column and clears the ptap strip (the one-finger switches)
        set xb [expr {$ax + $side*3.6}]
        set yb [expr {max($yd - 0.6, $yd - $hn + 0.05)}]
        qs_dev xmb[lindex {a b} $par]$k nfet 0.42 0.5 top $xb [expr {$yb - 0.21}] {viagate 0}
        pr_box locali [expr {min($ax + $side*($wf/2 + 0.19), $xb)}] [expr {$yb + 0.40}] \
            [expr {max($ax + $side*($wf/2 + 0.19), $xb)}] [expr {$yb + 0.57}]
        set xd1 [expr {$ax + $side*3.09}]; set xd2 [expr {$ax + $side*3.32}]
        pr_box metal1 [expr {min($xd1,$xd2)}] [expr {min($yb - 0.21, $yn - 0.19)}] \
            [expr {max($xd1,$xd2)}] [expr {max($yb + 0.21, $yn + 0.19)}]
        pr_box metal1 [expr {min($x1,$xd2)}] [expr {$yn - 0.19}] [expr {max($x1,$xd2)}] [expr {$yn + 0.19}]
        set xsr [expr {$ax + $side*3.995}]; set yp [expr {$yd - $hn - 0.795}]
        qs_mcon $xsr $yp
        pr_box metal1 [expr {$xsr - 0.115}] $yp [expr {$xsr + 0.115}] $yb
        # vss by metal: the ptap strip and the source out to this side's met1 spine (axis -/+4.5),
        # which runs down from row to row to the logic row's guard
        set xv [expr {$ax + $side*4.5}]
        set xw [expr {$xv + $side*0.115}]
        pr_box metal1 [expr {min($xsr,$xw)}] [expr {$yp - 0.145}] [expr {max($xsr,$xw)}] [expr {$yp + 0.145}]
        pr_box metal1 [expr {$xv - 0.115}] $::ft_yv [expr {$xv + 0.115}] [expr {$yp + 0.145}]
    }
    set ::ft_yv $yp
    return [expr {$y0 + $hr}]
}

proc draw_wurx_ftune {} {
    global qs_cells
    array unset qs_cells
    load wurx_ftune -silent
    snap internal
    set W 44.0; set ax 22.0
    # logic row: n-well and vdd rail, the guard above the NMOS row (li, tied to the ring)
    qs_logic_rail 1.4 [expr {$W - 1.4}]
    qs_ptap 0 11.6 $W 12.2
    foreach side {-1 1} { qs_mcon [expr {$ax + $side*4.5}] 11.9 }   ;# the bleeds' vss spines
    set ::ft_yv 11.9
    set y 12.6
    for {set k 0} {$k < 8} {incr k} { set y [ft_bit $k $y] }
    set H [expr {$y + 1.8}]
    pr_ring 0 0 $W $H 1.0
    # the tank nodes: one met3 sheet each under all its MIMs (the gaps between bottom plates filled,
    # capm.2b), from the first MIM (1 um clear of the highest g_k level, g7 under tn's sheet) to the
    # top; met4 taps at both edges, on the pair's axis -/+6.4
    foreach side {-1 1} n {tp tn} i {1 2} {
        set x1 [expr {$ax + $side*7.4}]; set x2 [expr {$ax + $side*5.4}]
        set x3 [expr {$ax + $side*5.1}]; set x4 [expr {$ax + $side*(5.4 + 13.58 + 0.3)}]
        pr_box metal3 [expr {min($x3,$x4)}] 12.75 [expr {max($x3,$x4)}] [expr {$y + 0.8}]
        pr_box metal4 [expr {min($x1,$x2)}] 0 [expr {max($x1,$x2)}] 13.3
        pr_box metal4 [expr {min($x1,$x2)}] $y [expr {max($x1,$x2)}] $H
        foreach yv [list 13.0 [expr {$y + 0.4}]] { pr_via via3 [expr {$ax + $side*6.4}] $yv 1.4 0.32 0.06 0.06 0.06 0.06 }
        pr_port $n $i metal4 [expr {min($x1,$x2)}] 0 [expr {max($x1,$x2)}] 1.0
    }
    # vdd: the rail to the right edge on met2; vss on the ring
    pr_via via1 [expr {$W - 2.2}] 2.1 0.26 0.26 0.06 0.06 0.06 0.06
    pr_box metal2 [expr {$W - 2.39}] 1.91 $W 2.29
    pr_port vdd 11 metal2 [expr {$W - 0.5}] 1.91 $W 2.29
    pr_box metal2 [expr {$ax - 1.0}] 0 [expr {$ax + 1.0}] 1.0
    pr_via via1 $ax 0.5 1.2 0.26 0.06 0.06 0.06 0.06
    pr_port vss 12 metal2 [expr {$ax - 1.0}] 0 [expr {$ax + 1.0}] 1.0
    select top cell
    return $H
}

# ==================================================================================================
# wurx_core -- the parts placed and joined.
# Floor plan: the DAC's sinks (bottom left) and its ramp (bottom right) with an 11.5 um channel
# between them for the eight nets they share; the pair right above the sinks, so that the tail runs
# 2 um straight up from MON into the pair's sources; the trim right above the pair and the detector
# above the trim, all three on the pair's axis (x 41.5), the trim's spines joining the pair's tp/tn
# met4 taps to the detector's (the coils attach at the pair's). The ramp MIM sits in the ramp's far
# corner, away from the tank. Logic inputs enter on the bottom edge (code, q_off, rh, ramp_en, and
# ftune down the core's left edge) and the detector's lines on the top edge. vdd comes on met5 to
# each part; vss rings are joined in met1 or by abutment.

# a via2 (met2-met3) pad and via3/via4 stacks centred on (x, y)
proc wc_via2 {x y} { pr_via via2 $x $y 0.28 0.28 0.06 0.06 0.06 0.06 }
proc wc_via3 {x y} {
    pr_box metal3 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]   ;# met3.6 area
    pr_via via3 $x $y 0.32 0.32 0.06 0.06 0.06 0.06
}
proc wc_via4 {x y} {
    pr_box metal4 [expr {$x-0.95}] [expr {$y-0.95}] [expr {$x+0.95}] [expr {$y+0.95}]
    pr_box metal5 [expr {$x-0.95}] [expr {$y-0.95}] [expr {$x+0.95}] [expr {$y+0.95}]
    pr_box via4   [expr {$x-0.59}] [expr {$y-0.59}] [expr {$x+0.59}] [expr {$y+0.59}]
}
# a child placed with its lower-left corner at (x, y)
proc wc_place {cell inst x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cell
    identify $inst
}
# a labelled port of the top cell on a rectangle of metal
proc wc_port {name idx layer x1 y1 x2 y2} {
    pr_box $layer $x1 $y1 $x2 $y2
    pr_port $name $idx $layer $x1 $y1 $x2 $y2
}

proc draw_wurx_core {} {
    draw_wurx_pair
    draw_wurx_pkdet
    draw_wurx_qdac_sink
    draw_wurx_qdac_ramp
    set hf [draw_wurx_ftune]
    load wurx_core -silent
    snap internal
    set xs 11.1; set xr 84.0; set yp 92.8; set yf 126.8; set xk 14.5; set yk [expr {$yf + $hf}]
    wc_place wurx_qdac_sink xsink $xs 0
    wc_place wurx_qdac_ramp xramp $xr 0
    wc_place wurx_pair      xpair [expr {41.5 - [pair_width]/2.0}] $yp   ;# its axis at x 41.5
    wc_place wurx_ftune     xft   19.5 $yf     ;# 44 um wide, the same axis
    wc_place wurx_pkdet     xpk   $xk $yk

    # tail: MON's drains (sink top edge) straight up into the pair's sources
    pr_box metal3 41.0 89.0 42.0 93.8
    # vss: the sink's top ring to the pair's bottom ring; the sink's bottom ring to the ramp's
    pr_box metal1 12.0 90.2 28.0 93.8
    pr_box metal1 72.0 0.2 85.0 0.6

    # the channel: ib, isum and cd0..cd5 from the sink's right edge (x 72.5) to the ramp's left
    # edge (x 84) -- a met2 stub at each end and a met3 column each, 1 um apart, in bit order
    foreach {net ys yr xc} {cd0 6.95 34.19 74.0  cd1 7.55 34.79 75.0  cd2 8.15 35.39 76.0
                            cd3 8.75 35.99 77.0  cd4 9.35 36.59 78.0  cd5 9.95 37.19 79.0
                            isum 19.55 22.63 80.0  ib 57.1 37.79 81.0} {
        pr_box metal2 72.0 [expr {$ys-0.15}] [expr {$xc+0.2}] [expr {$ys+0.15}]
        wc_via2 $xc $ys
        pr_box metal3 [expr {$xc-0.2}] [expr {min($ys,$yr)-0.2}] [expr {$xc+0.2}] [expr {max($ys,$yr)+0.2}]
        wc_via2 $xc $yr
        pr_box metal2 [expr {$xc-0.2}] [expr {$yr-0.15}] 85.0 [expr {$yr+0.15}]
    }
    # ib_dac leaves on the bottom edge, on its own column
    pr_box metal3 80.8 0 81.2 37.79

    # kick: from the pair's bottom edge, left through the gap to the core's left edge, on met3 under
    # the ftune columns
    pr_box metal2 35.05 91.5 35.55 93.3
    pr_box metal2 3.8 91.5 35.55 91.8
    wc_via2 4.0 91.65
    pr_box metal3 0 91.45 4.2 91.85

    # vdd on met5: the sink's vdd stub, a trunk up the channel's right side, branches to the
    # ramp's top-edge port and the detector's left-edge port
    wc_via2 62.2 1.3; wc_via3 62.2 1.3; wc_via4 62.2 1.3
    pr_box metal5 61.25 0.5 84.8 2.1
    pr_box metal5 83.2 0.5 84.8 [expr {$yk + 28.3}]
    set hr $::qr(H)                            ;# the ramp's height: its vdd port is on its top edge
    pr_box metal2 100.6 [expr {$hr-0.8}] 101.0 [expr {$hr+1.8}]
    wc_via2 100.8 [expr {$hr+1.1}]; wc_via3 100.8 [expr {$hr+1.1}]; wc_via4 100.8 [expr {$hr+1.1}]
    pr_box metal5 83.2 [expr {$hr+0.3}] 101.75 [expr {$hr+1.9}]
    pr_box metal3 11.5 [expr {$yk + 27.1}] 15.5 [expr {$yk + 27.9}]
    wc_via3 12.5 [expr {$yk + 27.5}]; wc_via4 12.5 [expr {$yk + 27.5}]
    pr_box metal5 11.55 [expr {$yk + 26.7}] 84.8 [expr {$yk + 28.3}]
    # and to the trim's right-edge port on met2
    pr_box metal2 63.5 [expr {$yf + 1.91}] 84.2 [expr {$yf + 2.29}]
    wc_via2 84.0 [expr {$yf + 2.1}]; wc_via3 84.0 [expr {$yf + 2.1}]
    pr_box metal4 83.2 [expr {$yf + 1.3}] 84.8 [expr {$yf + 2.9}]       ;# via4 inside the trunk
    pr_box via4 83.41 [expr {$yf + 1.51}] 84.59 [expr {$yf + 2.69}]

    # and to the pair's kick driver: met4 just under the pair's bottom edge, from the trunk (via4 inside
    # it) to the pair's vdd port (pair x 32.1), under the pair's bottom edge, clear of the tank's met4
    set xpv [expr {41.5 - [pair_width]/2.0 + 32.1}]
    pr_box metal4 [expr {$xpv-0.5}] 91.0 84.8 91.8
    pr_box metal4 [expr {$xpv-0.5}] 91.0 [expr {$xpv+0.5}] [expr {$yp+1.0}]
    pr_box metal4 83.2 90.6 84.8 92.2
    pr_box via4 83.41 90.81 84.59 91.99

    # ftune7..ftune0: met2 from the trim's left edge to a column each at the core's left edge, clear
    # of the pair's plates, straight down to the bottom edge (the lowest level to the column farthest
    # right, so that none crosses)
    for {set k 0} {$k < 8} {incr k} {
        set y [expr {$yf + 1.3 + 0.4*(7 - $k)}]; set x [expr {0.3 + 0.45*$k}]
        pr_box metal2 [expr {$x - 0.1}] [expr {$y - 0.1}] 19.5 [expr {$y + 0.1}]
        pr_box metal2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $y
    }

    # ports, in the .subckt order of spice/wurx_core.spice
    wc_port tp 1 metal4 34.1 126.3 36.1 127.3
    wc_port tn 2 metal4 46.9 126.3 48.9 127.3
    set i 3
    foreach x {41.99 35.99 29.99 23.99 17.99 11.99} n {code5 code4 code3 code2 code1 code0} {
        wc_port $n $i metal2 [expr {$xs+$x}] 0 [expr {$xs+$x+0.32}] 0.5; incr i
    }
    foreach x {26.2 22.2 13.4 10.2 5.4} n {rh4 rh3 rh2 rh1 rh0} {
        wc_port $n $i metal2 [expr {$xr+$x}] 0 [expr {$xr+$x+0.4}] 0.5; incr i
    }
    for {set k 7} {$k >= 0} {incr k -1} {
        set x [expr {0.3 + 0.45*$k}]
        wc_port ftune$k $i metal2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] 0.5; incr i
    }
    wc_port q_off   22 metal2 [expr {$xs+47.99}] 0 [expr {$xs+48.31}] 0.5
    wc_port ramp_en 23 metal2 [expr {$xr+3.0}] 0 [expr {$xr+3.4}] 0.5
    wc_port kick    24 metal3 0 91.45 0.5 91.85
    wc_port pk_rst  25 metal2 [expr {$xk+7.8}] [expr {$yk+47.5}] [expr {$xk+8.2}] [expr {$yk+48.0}]
    wc_port vpk     26 metal2 [expr {$xk+6.8}] [expr {$yk+47.5}] [expr {$xk+7.2}] [expr {$yk+48.0}]
    wc_port vref    27 metal2 [expr {$xk+46.8}] [expr {$yk+47.5}] [expr {$xk+47.2}] [expr {$yk+48.0}]
    wc_port ib_dac  28 metal3 80.8 0 81.2 0.5
    wc_port ib_pk   29 metal2 [expr {$xk+4.8}] [expr {$yk+47.5}] [expr {$xk+5.2}] [expr {$yk+48.0}]
    wc_port vdd     30 metal2 [expr {$xs+50.6}] 0 [expr {$xs+51.6}] 0.5
    wc_port vss     31 metal2 [expr {$xs+3.0}] 0 [expr {$xs+6.0}] 0.5
    select top cell
}

draw_wurx_core
select top cell
cif ostyle gdsii
gds write wurx_core.gds
puts "wurx_core: [box width]um x [box height]um"
quit -noprompt
