# cp: the charge pump of UVULA-TICK drawn in Magic (IHP SG13G2), one cell. Run by `make layout`
# in build/layout: writes cp.mag and cp.gds.
#
# Floor plan (x to the right, y up; all in um):
#   left, about 88 um wide: seven rows, bottom to top; in the six transistor rows the kit's guard
#     ring is around every device (ptap rings on vss, ntap rings in the nwell on vdd) and a Metal1 rail
#     under the row joins the rings (taps within a few um everywhere, LU.a/LU.b):
#       row 0  nmos current units MNA* (8u/2u), 16 units binary-weighted common-centroid in one row
#              (3 2 3 1 3 2 3 0 u 3 2 3 1 3 2 3: the centroid of every bit at the row's middle), a
#              dummy unit at each end, and MBU1 (the copy of one unit's diode) beside them
#       row 1  the nmos unit switches MNS*, each above its own unit; MNCU, MBU2 at the right
#       row 2  the kit standard cells: preset inverter, the four enable gates and their inverters
#       row 3  the pmos unit switches MPS*, each under its own unit; MCP at the right
#       row 4  pmos current units MPA* (16u/2u), the same common-centroid order, with the two
#              cascode-bias units MBUU and MBNU (copies of a unit) inside the end dummies
#       row 5  output branch, pmos: MQPS, MSP, MOP with its replica MQP as an ABBA quad (each drawn as
#              two halves of 4 fingers: MQP MOP MOP MQP, a dummy at each end), MRP, the preset gate
#              MTP, the line dummies MDUP and MDDP
#       row 6  output branch, nmos: MBN, MQNS, MCN, MRN over MSP (pcs), then the sink, its cascode and
#              their replicas as one common-centroid row of eight halves between dummies, MQN MQNC MON
#              MONC MONC MON MQNC MQN (each MONC beside its MON; xn, the cascode node, joined in
#              Metal2 from bar to bar within the row, with no channel track), centred over
#              the MOP quad (out is one short wide track), MSN over MRP (ncs), MTN, the line dummies
#              MDXD, MDXB, MDUN, MDDN; the output devices and out lie next to the spine column
#     Signal flow: the enables come from the standard cells in the middle row and go down to the nmos
#     switches and up to the pmos ones; the unit currents meet in nsum (row 1, into MNCU: vqbp) and
#     vqbn (row 3); the output branch (rows 5 and 6) is fed by vqbp and vqbn and drives out.
#     Wiring: each device's fingers are joined in Metal2 inside its ring (a drain bar over the upper
#     half, a source bar over the lower half, gate bars over both gate contact rows); one Metal3 stub
#     a terminal runs up or down to a Metal2 track in the channel between the rows (one track a net,
#     0.3 um wide, 0.6 um for out, pcs and ncs); a net that leaves its channel goes to its own
#     vertical Metal4 spine in the column right of the rows, where the ports are labelled. The script
#     checks that no two stubs of different nets come closer than the Metal3 space (it prints
#     "CPLAYOUT stub conflicts: N" in build/layout/cp.log and writes no GDS unless N is 0).
#   middle, over the spine column: the kick capacitors (cap_cmim; bottom plate on Metal5 dropped by
#     Via4 straight onto its spine, top plate by TopVia1 onto another): CKU, CKP, CKND in the lower
#     window, CKDB, CKN in the upper one, so that the detector lines' wiring pairs up (upb with dn,
#     up with dnb: within about 3 fF extracted).
#   right: the decaps as two arrays of 8 x 2 cap_cmim 20u x 20u, CDP (vdd to vqbp) below, CDN (vqbn to
#     vss) above, beside the output branch they hold; Metal5 (bottom plates) and TopMetal1 (top
#     plates) straps along their edges to the spines.
# Supplies: vss is the one substrate ground (all ptap rings, the standard cells' taps); vdd every
# nwell. Matched devices all in the same orientation.

# ---------------------------------------------------------------- helpers
proc q {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }
proc rect {layer x1 y1 x2 y2} {
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}
proc cvia {layer x y {s 0.2}} {
    set h [expr {$s / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
set ::ncell 0
proc gen {dev pars} {
    set key "$dev $pars"
    if {[info exists ::gencache($key)]} { return $::gencache($key) }
    set p [magic::gencell_defaults $dev sg13g2 $pars]
    set p [sg13g2::${dev}_check $p]
    set c [magic::gencell_makecell sg13g2::$dev {*}$p]
    set ::gencache($key) $c
    return $c
}
proc place {c x y name} {
    box values [q $x]um [q $y]um [q $x]um [q $y]um
    getcell $c child 0 0
    identify $name
}

file delete -force cp.mag
load cp
# ---------------------------------------------------------------- device rows (pass 1: data)
# A device: name type(n/p) w(finger) l nf {D net dir} {G net dir} {S net dir}; dir u = channel above
# the row, d = channel below. A row: type (n, p or std) and its devices, left to right.
set GAP 0.6
set ::pins {}
set ::rows {}
proc hx {l nf} { return [expr {($l + 0.38) * $nf / 2.0 + 0.59}] }

# unit order, common-centroid for the binary weights 8 4 2 1 and the always-on unit
set SEQ {3 2 3 1 3 2 3 0 u 3 2 3 1 3 2 3}
set UPITCH 4.2
set X0 2.0
proc unitx {i} { return [expr {$::X0 + $::UPITCH * ($i + 0.5)}] }

# row 0: nmos units
set r0 {}
lappend r0 [list DNA0 n 8 2 1 {vss d} {vss d} {vss d} [unitx 0]]
set i 1
foreach k $SEQ {
    lappend r0 [list MNA$k.$i n 8 2 1 [list na$k u] {vbn d} {vss d} [unitx $i]]
    incr i
}
lappend r0 [list DNA1 n 8 2 1 {vss d} {vss d} {vss d} [unitx 17]]
lappend r0 [list MBU1 n 8 2 1 {bu1 u} {bu1 u} {vss d} [unitx 18]]
# row 1: nmos switches over their units, then MNCU and MBU2
set r1 {}
set i 1
foreach k $SEQ {
    set g [expr {$k eq "u" ? "presetb" : "en$k"}]
    lappend r1 [list MNS$k.$i n 2 0.13 1 {nsum u} [list $g u] [list na$k d] [unitx $i]]
    incr i
}
lappend r1 [list MBU2 n 6 0.5 1 {vcu u} {vcu u} {bu1 d} [unitx 18]]
lappend r1 [list MNCU n 8 0.5 4 {vqbp u} {vcu u} {nsum u}]
# row 3: pmos switches under their units (the pmos row has MBUU first, so unit i sits at i + 1)
set r3 {}
set i 1
foreach k $SEQ {
    set g [expr {$k eq "u" ? "preset" : "enb$k"}]
    lappend r3 [list MPS$k.$i p 4 0.13 1 {vqbn u} [list $g d] [list pa$k u] [unitx [expr {$i + 1}]]]
    incr i
}
lappend r3 [list MCP p 1 0.13 1 {vqbp u} {presetb d} {vdd u} [unitx 19]]
# row 4: pmos units
set r4 {}
lappend r4 [list DPA0 p 16 2 1 {vdd u} {vdd u} {vdd u} [unitx 0]]
lappend r4 [list MBUU p 16 2 1 {vcu u} {vbp u} {vdd u} [unitx 1]]
set i 1
foreach k $SEQ {
    lappend r4 [list MPA$k.$i p 16 2 1 [list pa$k d] {vbp u} {vdd u} [unitx [expr {$i + 1}]]]
    incr i
}
lappend r4 [list MBNU p 16 2 1 {vcn u} {vbp u} {vdd u} [unitx 18]]
lappend r4 [list DPA1 p 16 2 1 {vdd u} {vdd u} {vdd u} [unitx 19]]
# rows 5 and 6, the output branch. Row 6 (nmos): MBN, MQNS, MCN, MRN (pcs), then the sink and its
# replica as one common-centroid row of eight between dummies, MQN MQNC MON MONC MONC MON MQNC MQN
# (each MONC beside the MON under it in the stack, so that xn is short; every pair's centroid in the
# middle), then MSN (ncs), MTN and the line dummies. Row 5 (pmos) under it: MQPS, MSP under MRN, the
# MOP/MQP quad centred under the MONC pair (out short), MRP under MSN, MTP and the line dummies. Row 6
# is placed first; row 5's devices refer to it (@NAME+dx: dx from a device of row 6), each offset so
# that the two rows' stubs into the channel between them never meet.
set r6 {}
lappend r6 [list MBN n 0.75 1 1 {vcn d} {vcn d} {vss u}]
lappend r6 [list MQNS n 2 0.13 4 {qns d} {vdd d} {vss u}]
lappend r6 [list MCN n 1 0.13 1 {vqbn d} {preset d} {vss u}]
lappend r6 [list MRN n 3 0.13 2 {pcs d} {upb d} {vss u}]
lappend r6 [list DON0 n 8 1 1 {vss u} {vss u} {vss u}]
lappend r6 [list MQN.a n 8 1 2 {yn d} {vqbn d} {qns d}]
lappend r6 [list MQNC.a n 8 0.5 2 {vqbn d} {vcn d} {yn d}]
lappend r6 [list MON.a n 8 1 2 {xn j} {vqbn d} {ncs d}]
lappend r6 [list MONC.a n 8 0.5 2 {out d} {vcn d} {xn j}]
lappend r6 [list MONC.b n 8 0.5 2 {out d} {vcn d} {xn j}]
lappend r6 [list MON.b n 8 1 2 {xn j} {vqbn d} {ncs d}]
lappend r6 [list MQNC.b n 8 0.5 2 {vqbn d} {vcn d} {yn d}]
lappend r6 [list MQN.b n 8 1 2 {yn d} {vqbn d} {qns d}]
lappend r6 [list DON1 n 8 1 1 {vss u} {vss u} {vss u}]
lappend r6 [list MSN n 2 0.13 4 {ncs d} {dn d} {vss u}]
lappend r6 [list MTN n 2 0.13 1 {out d} {preset d} {vmid d}]
lappend r6 [list MDXD n 4 0.13 8 {vss u} {dn d} {vss u}]
lappend r6 [list MDXB n 4 0.13 8 {vss u} {dnb d} {vss u}]
lappend r6 [list MDUN n 3 0.13 2 {vss u} {up d} {vss u}]
lappend r6 [list MDDN n 2 0.13 4 {vss u} {dnb d} {vss u}]
# row 5: output branch, pmos; the quad's middle (MOP.a, MOP.b) 1.77 + QDX right of MONC.a
set QDX 0.25
set r5 {}
lappend r5 [list MQPS p 4 0.13 8 {qps u} {vss u} {vdd u}]
lappend r5 [list MSP p 4 0.13 8 {pcs u} {upb u} {vdd u} @MRN+-1.5]
lappend r5 [list DOP0 p 8 0.8 1 {vdd u} {vdd u} {vdd u} @MONC.a+[expr {-12.71 + $QDX}]]
lappend r5 [list MQP.a p 8 0.8 4 {vqbp u} {vqbp u} {qps u} @MONC.a+[expr {-7.98 + $QDX}]]
lappend r5 [list MOP.a p 8 0.8 4 {out u} {vqbp u} {pcs u} @MONC.a+[expr {-1.48 + $QDX}]]
lappend r5 [list MOP.b p 8 0.8 4 {out u} {vqbp u} {pcs u} @MONC.a+[expr {5.02 + $QDX}]]
lappend r5 [list MQP.b p 8 0.8 4 {vqbp u} {vqbp u} {qps u} @MONC.a+[expr {11.52 + $QDX}]]
lappend r5 [list DOP1 p 8 0.8 1 {vdd u} {vdd u} {vdd u} @MONC.a+[expr {16.25 + $QDX}]]
lappend r5 [list MRP p 3 0.13 2 {ncs u} {dn u} {vdd u} @MSN+-1.5]
lappend r5 [list MTP p 4 0.13 1 {out u} {presetb d} {vmid u}]
lappend r5 [list MDUP p 4 0.13 8 {vdd u} {up u} {vdd u}]
lappend r5 [list MDDP p 3 0.13 2 {vdd u} {dnb u} {vdd u}]

# row 2: standard cells: name cell {pin net dir x y} ... (pin places from the kit's GDS, cell origin)
set INV {{A 0.4675 1.685} {Y 0.97 2.8}}
set NOR {{B_N 0.445 1.685} {A 1.895 1.685} {Y 1.895 2.7}}
set r2 {}
lappend r2 [list XIPR sg13g2_inv_1 1.44 {A preset d} {Y presetb d}]
foreach k {0 1 2 3} {
    lappend r2 [list XEN$k sg13g2_nor2b_1 2.4 {A preset d} [list B_N icp\[$k\] u] [list Y en$k u]]
    lappend r2 [list XENB$k sg13g2_inv_1 1.44 [list A en$k u] [list Y enb$k u]]
}
set ROWS [list [list n $r0] [list n $r1] [list std $r2] [list p $r3] [list p $r4] [list p $r5] [list n $r6]]
set NR [llength $ROWS]

# x placement: explicit x where given, else packed after the previous device
proc devx {row {x0 ""}} {
    set out {}
    set cur [expr {$x0 eq "" ? $::X0 : $x0}]
    foreach d $row {
        lassign $d name t w l nf D G S x
        set h [hx $l $nf]
        if {$x eq ""} {
            set x [expr {$cur + $h}]
        } elseif {[regexp {^@([^+]+)\+(.*)$} $x -> ref dx]} {
            set x [expr {$::devxof($ref) + $dx}]
        }
        if {$x - $h < $cur - $::GAP + 0.6 - 1e-6} { puts "CPLAYOUT overlap: $name at x [q $x]" }
        set cur [expr {$x + $h + $::GAP}]
        set ::devxof($name) $x
        lappend out $x
    }
    return $out
}

# xn (dir j) takes no stub: MON's drain bars and MONC's source bars are joined in Metal2 within the
# row (join below), so that the cascode node carries no channel track.
# row 6 placed first (row 5 refers to it); row 6 starts right of MQPS
set ROW6X0 [expr {$X0 + 2 * [hx 0.13 8] + $GAP}]
devx $r6 $ROW6X0

# pin list: {net x dy dir row}, dy from the row base (ring bottom)
proc mospins {r d x} {
    lassign $d name t w l nf D G S
    set p [expr {$l + 0.38}]
    set cy [expr {$w / 2.0 + 0.67}]
    set out {}
    if {$w >= 1} {
        set dd [expr {$w >= 2 ? $w / 4.0 : 0.23}]
        lappend out [list [lindex $D 0] [expr {$x - 0.5}] [expr {$cy + $dd}] [lindex $D 1] $r]
        lappend out [list [lindex $S 0] [expr {$x + 0.5}] [expr {$cy - $dd}] [lindex $S 1] $r]
    } else {
        set x0 [expr {$x - $p * $nf / 2.0}]
        lappend out [list [lindex $D 0] $x0 $cy [lindex $D 1] $r]
        lappend out [list [lindex $S 0] [expr {$x0 + $p}] $cy [lindex $S 1] $r]
    }
    lappend out [list [lindex $G 0] $x [expr {$cy + $w / 2.0 + 0.22}] [lindex $G 1] $r]
    set kept {}
    foreach p $out { if {[lindex $p 3] ne "j"} { lappend kept $p } }
    return $kept
}
set ::allpins {}
set ::rowx {}
for {set r 0} {$r < $NR} {incr r} {
    lassign [lindex $ROWS $r] t row
    if {$t eq "std"} {
        # one cell in each gap between the pmos switches' gate stubs (unit pitch), so that no stub
        # of a cell meets a switch's; the rails run on through the gaps in Metal1
        set xs {}
        set n 0
        foreach c $row {
            set cur [expr {[unitx [expr {$n + 2}]] + 0.5}]
            incr n
            lappend xs $cur
            set lib [expr {[lindex $c 1] eq "sg13g2_inv_1" ? $INV : $NOR}]
            foreach pin [lrange $c 3 end] {
                lassign $pin pn net dir
                foreach lp $lib {
                    if {[lindex $lp 0] eq $pn} {
                        lappend ::allpins [list $net [expr {$cur + [lindex $lp 1]}] [lindex $lp 2] $dir $r]
                    }
                }
            }
            set cur [expr {$cur + [lindex $c 2]}]
        }
        lappend ::rowx $xs
    } else {
        set xs [devx $row [expr {$r == 6 ? $::ROW6X0 : $::X0}]]
        lappend ::rowx $xs
        foreach d $row x $xs {
            foreach p [mospins $r $d $x] { lappend ::allpins $p }
        }
    }
}

# channels: channel c lies under row c (c = 0..NR); its nets in order of first use
for {set c 0} {$c <= $NR} {incr c} { set ::chnets($c) {} }
foreach p $::allpins {
    lassign $p net x dy dir r
    set c [expr {$dir eq "u" ? $r + 1 : $r}]
    if {[lsearch -exact $::chnets($c) $net] < 0} { lappend ::chnets($c) $net }
}

# the output and the switch nets get tracks 0.6 um wide (two track places)
set WIDE {out pcs ncs}
proc twide {net} { return [expr {[lsearch -exact $::WIDE $net] >= 0}] }
proc tslots {c} {
    set n 0
    foreach net $::chnets($c) { incr n [expr {1 + [twide $net]}] }
    return $n
}
proc tracky {c net} {
    set k 0
    foreach m $::chnets($c) {
        if {$m eq $net} break
        incr k [expr {1 + [twide $m]}]
    }
    return [expr {[lindex $::chy0 $c] + ($k + 0.5 * [twide $net]) * $::TP}]
}

# ---------------------------------------------------------------- vertical plan (pass 2)
set TP 0.64
set ::chy0 {}
set ::rowy {}
set y 0.0
for {set r 0} {$r <= $NR} {incr r} {
    set n [tslots $r]
    lappend ::chy0 [expr {$y + 0.7}]
    set y [expr {$y + 0.7 + $n * $TP + 0.5}]
    if {$r == $NR} break
    lassign [lindex $ROWS $r] t row
    if {$t eq "std"} {
        set y [expr {$y + 0.3}]
        lappend ::rowy $y
        set y [expr {$y + 3.78 + 0.5}]
    } else {
        set y [expr {$y + 0.5}]
        lappend ::rowy $y
        set hmax 0
        foreach d $row {
            set h [expr {[lindex $d 2] + 1.34}]
            if {$h > $hmax} { set hmax $h }
        }
        set y [expr {$y + $hmax + 0.2}]
    }
}
set YTOP $y
# ---------------------------------------------------------------- draw the rows (pass 3)
set ::xmax 0
set ::hasrail {}
for {set r 0} {$r < $NR} {incr r} {
    lassign [lindex $ROWS $r] t row
    set yb [lindex $::rowy $r]
    set xs [lindex $::rowx $r]
    if {$t eq "std"} {
        gds readonly true
        gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
        load cp
        foreach c $row x $xs {
            place [lindex $c 1] $x $yb [lindex $c 0]
            set xe [expr {$x + [lindex $c 2]}]
        }
        # rails (the cells' own, 0.44 wide) carried to the spines
        lappend ::hasrail [list vss [lindex $xs 0] $xe $yb] [list vdd [lindex $xs 0] $xe [expr {$yb + 3.78}]]
        continue
    }
    foreach d $row x $xs {
        lassign $d name tt w l nf D G S
        set dev [expr {$tt eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
        set c [gen $dev [dict create w $w l $l nf $nf guard 1 conn_gates 1 viasrc 0 viadrn 0]]
        set cy [expr {$yb + $w / 2.0 + 0.67}]
        place $c $x $cy $name
        set p [expr {$l + 0.38}]
        set x0 [expr {$x - $p * $nf / 2.0}]
        set xn [expr {$x0 + $p * $nf}]
        # gate bars: Metal2 over both gate contact rows (the generator's own Via1 on each gate)
        set gy [expr {$cy + $w / 2.0 + 0.22}]
        set ga [expr {min($x0, $x - 0.6)}]
        set gb [expr {max($xn, $x + 0.6)}]
        foreach yy [list $gy [expr {2 * $cy - $gy}]] {
            rect metal2 $ga [expr {$yy - 0.105}] $gb [expr {$yy + 0.105}]
        }
        if {$w >= 1} {
            set hb [expr {$w >= 2 ? 0.15 : 0.12}]
            set dd [expr {$w >= 2 ? $w / 4.0 : 0.23}]
            set yd [expr {$cy + $dd}]
            set ys [expr {$cy - $dd}]
            set ba [expr {min($x0, $x - 0.6) - 0.13}]
            set bb [expr {max($xn, $x + 0.6) + 0.13}]
            rect metal2 $ba [expr {$yd - $hb}] $bb [expr {$yd + $hb}]
            rect metal2 $ba [expr {$ys - $hb}] $bb [expr {$ys + $hb}]
            set ::bar($name,D) [list $ba $bb $yd]
            set ::bar($name,S) [list $ba $bb $ys]
            for {set i 0} {$i <= $nf} {incr i} {
                set sx [expr {$x0 + $i * $p}]
                if {$i % 2 == 0} { cvia via1 $sx $yd } else { cvia via1 $sx $ys }
            }
        } else {
            foreach sx [list $x0 [expr {$x0 + $p}]] {
                rect metal2 [expr {$sx - 0.15}] [expr {$cy - 0.25}] [expr {$sx + 0.15}] [expr {$cy + 0.25}]
                cvia via1 $sx $cy
            }
        }
        set he [expr {$x + [hx $l $nf]}]
        if {$he > $::xmax} { set ::xmax $he }
    }
    # the row's rail: Metal1 under the rings, one short strap up to each ring (a rail merged into the
    # rings' edge would widen it beside the bottom gate contacts: M1.e)
    set net [expr {$t eq "n" ? "vss" : "vdd"}]
    set d0 [lindex $row 0]
    set xa [expr {[lindex $xs 0] - [hx [lindex $d0 3] [lindex $d0 4]]}]
    foreach x $xs { rect metal1 [expr {$x - 0.2}] [expr {$yb - 0.5}] [expr {$x + 0.2}] [expr {$yb + 0.08}] }
    lappend ::hasrail [list $net $xa $::xmax [expr {$yb - 0.58}]]
}
# xn joined in Metal2 inside row 6: a bar's end to the next device's bar, over the gap between them
# (a vertical jumper in the middle of the gap where the two bars lie at different heights)
proc barjoin {a b} {
    lassign $::bar($a) a1 a2 ya
    lassign $::bar($b) b1 b2 yb
    if {abs($ya - $yb) < 1e-6} {
        rect metal2 [expr {$a2 - 0.1}] [expr {$ya - 0.15}] [expr {$b1 + 0.1}] [expr {$ya + 0.15}]
        return
    }
    set jx [expr {($a2 + $b1) / 2.0}]
    rect metal2 [expr {$a2 - 0.1}] [expr {$ya - 0.15}] [expr {$jx + 0.15}] [expr {$ya + 0.15}]
    rect metal2 [expr {$jx - 0.15}] [expr {min($ya, $yb) - 0.15}] [expr {$jx + 0.15}] [expr {max($ya, $yb) + 0.15}]
    rect metal2 [expr {$jx - 0.15}] [expr {$yb - 0.15}] [expr {$b1 + 0.1}] [expr {$yb + 0.15}]
}
barjoin MON.a,D MONC.a,S
barjoin MONC.a,S MONC.b,S
barjoin MONC.b,S MON.b,D

# ---------------------------------------------------------------- spines
# order: the kick capacitors' nets side by side (each capacitor sits over its two spines)
set SPORDER {up vss dn dnb vqbn upb vqbp vdd vbn vbp out vmid preset presetb icp[0] icp[1] icp[2] icp[3]}
set PORTS {up upb dn dnb icp[3] icp[2] icp[1] icp[0] preset vbn vbp vmid out vdd vss}
array set nch {}
foreach p $::allpins {
    lassign $p net x dy dir r
    set c [expr {$dir eq "u" ? $r + 1 : $r}]
    set nch($net,$c) 1
}
set spnets $SPORDER
for {set c 0} {$c <= $NR} {incr c} {
    foreach net $::chnets($c) {
        if {[lsearch -exact $spnets $net] >= 0} continue
        set k 0
        foreach key [array names nch "$net,*"] { incr k }
        if {$k > 1} { lappend spnets $net }
    }
}
set SPX0 [expr {ceil(($::xmax + 2.0) * 10) / 10.0}]
set SPP 0.9
proc spx {net} {
    set i [lsearch -exact $::spnets $net]
    if {$i < 0} { return "" }
    return [expr {$::SPX0 + $i * $::SPP}]
}
set SPX1 [expr {$SPX0 + [llength $spnets] * $SPP}]
# spine extents collected as we go
proc spuse {net y} {
    if {![info exists ::spy($net)]} { set ::spy($net) [list $y $y] }
    lassign $::spy($net) a b
    set ::spy($net) [list [expr {min($a, $y)}] [expr {max($b, $y)}]]
}
# stack from Metal2 (or Metal1) at a spine: via2, Metal3 pad, via3 onto the spine
proc spstack {net y {from 2}} {
    set x [spx $net]
    if {$from == 1} {
        cvia via1 $x $y
        rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    }
    cvia via2 $x $y
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    cvia via3 $x $y
    spuse $net $y
}

# ---------------------------------------------------------------- stubs and tracks
set ::stubs {}
foreach p $::allpins {
    lassign $p net x dy dir r
    set c [expr {$dir eq "u" ? $r + 1 : $r}]
    set y [expr {[lindex $::rowy $r] + $dy}]
    set ty [tracky $c $net]
    if {[lindex [lindex $ROWS $r] 0] eq "std"} {
        # on a standard cell pin: via1 and a Metal2 pad under the stub's foot
        cvia via1 $x $y
        rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    }
    cvia via2 $x $y
    cvia via2 $x $ty
    set ya [expr {min($y, $ty) - 0.15}]
    set yb [expr {max($y, $ty) + 0.15}]
    rect metal3 [expr {$x - 0.13}] $ya [expr {$x + 0.13}] $yb
    lappend ::stubs [list $net [expr {$x - 0.13}] $ya [expr {$x + 0.13}] $yb]
    lappend ::tx($c,$net) $x
}
# report any two Metal3 stubs of different nets closer than the rule
set nconf 0
set ns [llength $::stubs]
for {set i 0} {$i < $ns} {incr i} {
    lassign [lindex $::stubs $i] na a1 b1 a2 b2
    for {set j [expr {$i + 1}]} {$j < $ns} {incr j} {
        lassign [lindex $::stubs $j] nb c1 d1 c2 d2
        if {$na eq $nb} continue
        if {$c1 < $a2 + 0.21 && $a1 < $c2 + 0.21 && $d1 < $b2 + 0.21 && $b1 < $d2 + 0.21} {
            puts "CPLAYOUT stub conflict: $na and $nb near x [q $a1] y [q $b1]"
            incr nconf
        }
    }
}
puts "CPLAYOUT stub conflicts: $nconf"
if {$nconf > 0} {
    puts "CPLAYOUT stopped: stubs of different nets meet; no GDS written"
    quit -noprompt
}
foreach key [array names ::tx] {
    lassign [split $key ,] c net
    set xs [lsort -real $::tx($key)]
    set xa [expr {[lindex $xs 0] - 0.2}]
    set xb [expr {max([lindex $xs end] + 0.2, $xa + 0.6)}]
    set ty [tracky $c $net]
    set s [spx $net]
    if {$s ne ""} {
        set xb [expr {$s + 0.15}]
        spstack $net $ty
    }
    set hw [expr {[twide $net] ? 0.3 : 0.15}]
    rect metal2 $xa [expr {$ty - $hw}] $xb [expr {$ty + $hw}]
}
foreach rl $::hasrail {
    lassign $rl net xa xb y
    set s [spx $net]
    rect metal1 $xa [expr {$y - 0.22}] [expr {$s + 0.2}] [expr {$y + 0.22}]
    spstack $net $y 1
}

# ---------------------------------------------------------------- capacitors
# top-plate drop at a spine: TopMetal1 tab to y0 + 2.1, TopVia1 onto a Metal5 pad, Via4 onto the spine
proc tmdrop {net x y0} {
    rect metal5 [expr {$x - 0.5}] $y0 [expr {$x + 0.5}] [expr {$y0 + 1.7}]
    cvia via4 $x [expr {$y0 + 0.35}]
    cvia via5 $x [expr {$y0 + 1.15}] 0.62
    spuse $net [expr {$y0 + 0.35}]
}
# decap arrays, 8 x 2 cap_cmim 20u x 20u each
set ACX [expr {ceil(($SPX1 + 3.0 + 87.2) * 10) / 10.0}]
set AY1 [expr {ceil(max(24.0, $YTOP / 2.0 - 24.0) * 10) / 10.0}]
set AY2 [expr {$AY1 + 48.5}]
set arr [gen cap_cmim [dict create w 20 l 20 nx 8 ny 2]]
foreach {name ay top bot} [list CDP $AY1 vdd vqbp CDN $AY2 vqbn vss] {
    place $arr $ACX $ay $name
    # bottom plates (Metal5) joined along the lower edge, top plates (TopMetal1) along the upper
    for {set i 0} {$i < 8} {incr i} {
        set cx [expr {$ACX + ($i - 3.5) * 21.8}]
        rect metal5 [expr {$cx - 0.5}] [expr {$ay - 22.4}] [expr {$cx + 0.5}] [expr {$ay - 21.6}]
        rect metal6 [expr {$cx - 0.82}] [expr {$ay + 21.0}] [expr {$cx + 0.82}] [expr {$ay + 22.5}]
    }
    rect metal5 [expr {[spx $bot] - 0.5}] [expr {$ay - 23.4}] [expr {$ACX + 80.0}] [expr {$ay - 22.2}]
    cvia via4 [spx $bot] [expr {$ay - 22.8}]
    spuse $bot [expr {$ay - 22.8}]
    rect metal6 [expr {[spx $top] - 0.82}] [expr {$ay + 22.4}] [expr {$ACX + 77.12}] [expr {$ay + 24.4}]
    rect metal5 [expr {[spx $top] - 0.5}] [expr {$ay + 22.55}] [expr {[spx $top] + 0.5}] [expr {$ay + 24.25}]
    cvia via5 [spx $top] [expr {$ay + 23.4}] 0.62
    cvia via4 [spx $top] [expr {$ay + 23.4}]
    spuse $top [expr {$ay + 23.4}]
}

# kick capacitors over the spine column, in the two windows the decap straps leave free
# (name, side, top plate, bottom plate; "-" starts the upper window). Placed so that the spines of
# upb and dn, the lines that switch the output branch, are about as long as each other, and those of
# up and dnb too (extracted wiring: upb 42, dn 40, up 32, dnb 33 fF)
set KICK {{CKU 5.8 vss up} {CKP 5.8 vqbp upb} {CKND 2 vss dn} {-} {CKDB 5.8 vss dnb} {CKN 5.56 vqbn dn}}
set ky [expr {$AY1 - 21.6}]
foreach k $KICK {
    lassign $k name w top bot
    if {$name eq "-"} { set ky [expr {$AY1 + 27.0}]; continue }
    set c [gen cap_cmim [dict create w $w l $w]]
    set h5 [expr {$w / 2.0 + 0.6}]
    if {$ky < $AY1 + 20.0 && $ky + 2 * $h5 + 2.2 > $AY1 + 20.7} { set ky [expr {$AY1 + 27.0}] }
    puts "CPLAYOUT $name at y [q $ky]"
    set cx [spx $top]
    set cy [expr {$ky + $h5}]
    place $c $cx $cy $name
    cvia via4 [spx $bot] $cy
    spuse $bot $cy
    set y0 [expr {$cy + $h5 + 0.3}]
    rect metal6 [expr {$cx - 0.82}] [expr {$cy - 0.5}] [expr {$cx + 0.82}] [expr {$y0 + 1.9}]
    tmdrop $top $cx $y0
    set ky [expr {$y0 + 1.9 + 1.8}]
}
# ---------------------------------------------------------------- spines and ports
foreach net $spnets {
    if {![info exists ::spy($net)]} continue
    lassign $::spy($net) a b
    set x [spx $net]
    rect metal4 [expr {$x - 0.15}] [expr {$a - 0.3}] [expr {$x + 0.15}] [expr {$b + 0.3}]
}
foreach net $PORTS {
    set x [spx $net]
    lassign $::spy($net) a b
    set y [expr {($a + $b) / 2.0}]
    box values [q [expr {$x - 0.15}]]um [q [expr {$y - 0.15}]]um [q [expr {$x + 0.15}]]um [q [expr {$y + 0.15}]]um
    label $net c metal4
}
puts "CPLAYOUT size [q $SPX1] x [q $YTOP], arrays to x [q [expr {$ACX + 87.2}]]"

save cp
gds write cp.gds
quit -noprompt
