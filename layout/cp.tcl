# cp: the charge pump of UVULA-TICK drawn in Magic (IHP SG13G2), one cell. Run by `make layout`
# in build/layout: writes cp.mag and cp.gds.
#
# Floor plan (x to the right, y up; all in um; about 133 x 131):
#   left edge: the supplies' left trunks, vss (x 0.6 to 4.2, outermost) and vdd (5.2 to 8.8), each
#     Metal3 and Metal4 stitched by Via3, the full height of the cell.
#   then, from x 10.6, about 84 um wide: seven rows, bottom to top; in the six transistor rows the
#     kit's guard ring is around every device (ptap rings on vss, ntap rings in the nwell on vdd) and
#     a Metal1 rail under the row joins the rings (taps within a few um everywhere, LU.a/LU.b):
#       row 0  nmos current units MNA* (8u/2u), 16 units binary-weighted common-centroid in one row,
#              3 2 3 1 3 2 3 0 u 3 2 3 1 3 2 3: the centroids of bits 3, 2 and 1 at the row's middle,
#              bit 0 and the always-on unit u (one unit each) 2.1 um (half a unit pitch) either side of
#              it; a dummy unit at each end, and MBU1 (the copy of one unit's diode) beside them
#       row 1  the nmos unit switches MNS*, each above its own unit; MNCU, MBU2 at the right
#       row 2  the kit standard cells: preset inverter, the four enable gates and their inverters
#       row 3  the pmos unit switches MPS*, each under its own unit; MCP at the right
#       row 4  pmos current units MPA* (16u/2u), the same order and centroids as row 0, with the two
#              cascode-bias units MBUU and MBNU (copies of a unit) inside the end dummies
#       row 5  output branch, pmos: MQPS beside MSP (the replica's switch beside the source's), MOP
#              with its replica MQP as an ABBA quad (each drawn as two halves of 4 fingers: MQP MOP MOP
#              MQP, a dummy at each end), the preset gate MTP, MRP, the line dummies MDUP and MDDP
#       row 6  output branch, nmos: MBN, MCN, MRN over MSP (pcs), then the sink, its cascode and
#              their replicas as one common-centroid row of eight halves between dummies, MQN MQNC MON
#              MONC MONC MON MQNC MQN (each MONC beside its MON; xn, the cascode node, on the middle
#              stripe of every MON and MONC half, the one with the least junction, and joined in Metal2
#              from bar to bar within the row, with no channel track), centred over the MOP quad; MTN;
#              MSN over MRP (ncs) with the replica's switch MQNS beside it; the line dummies
#              MDXD, MDXB, MDUN, MDDN at the right end
#     out is one 0.6 um Metal2 track, about 24 um long, in the channel between rows 5 and 6 from the
#     quad's first drain to MTN and MTP, and is labelled there: it does not go to the spine column.
#     Signal flow: the enables come from the standard cells in the middle row and go down to the nmos
#     switches and up to the pmos ones; the unit currents meet in nsum (row 1, into MNCU: vqbp) and
#     vqbn (row 3); the output branch (rows 5 and 6) is fed by vqbp and vqbn and drives out.
#     Wiring: each device's fingers are joined in Metal2 inside its ring (a drain bar and a source bar
#     across the device, gate bars over both gate contact rows); one Metal3 stub a terminal (one Via2
#     cut at each end) runs up or down to a Metal2 track in the channel between the rows (one track a
#     net, 0.3 um wide; 0.6 um for out, pcs and ncs, and in the output branch's channel also for qps,
#     qns, vqbp and vqbn); a net that leaves its channel goes to its own vertical Metal4 spine in the
#     column right of the rows, where the ports but out, vdd and vss are labelled. The mirror gates:
#     the top gate bars of MQP and MOP are joined in Metal2 straight up to the vqbp track, the lowest
#     of the channel above them; MQN and MON take their gate from the bottom gate row through a
#     stub 1 um wide with two Via2 cuts at each end (their drain and source pins 1 um to either side).
#     The script checks that no two stubs of different nets come closer than the Metal3 space (it
#     prints "CPLAYOUT stub conflicts: N" in build/layout/cp.log and writes no GDS unless N is 0), and
#     fills the gap between two wires of one net that would leave a notch.
#   right of the rows: the right trunks, vdd (from 1.2 um past the rows' end, 7.2 um wide) and vss
#     (outermost, 7.2 um), Metal3 and Metal4 as on the left; then the spine column (from x 112.5, 0.9
#     um pitch), with the kick capacitors (cap_cmim; bottom plate on Metal5 dropped by Via4 straight
#     onto its spine, top plate by TopVia1 onto another) stacked from y 22.7: CKU, CKP, CKND, CKDB,
#     CKN, so that the detector lines' wiring pairs up (upb with dn, up with dnb: within about 4 fF
#     extracted).
#   over everything: the decaps, 32 cap_cmim 20u x 20u in a 6 x 6 grid at 21.8 um pitch (the cell's
#     area, about 17,200 um2, is about the grid's): CDN (top plate vqbn, bottom plate vss) over the
#     lower rows, CDP (top plate vqbp, bottom plate vdd) over the upper ones, so that each bottom plate,
#     the plate over the substrate, sits on a supply; the kick capacitors fill three slots of the last
#     column, and one slot over the output branch's quad and octet is left open, where both decaps'
#     top plates drop (TopMetal1 tabs, TopVia1, Via4, Via3 and Via2 arrays) onto the vqbn and vqbp
#     tracks beside the gates they hold; each bottom plate over a trunk of its own supply drops onto
#     it through Via4 arrays in its margins.
# Supplies, sized for the currents (units of 25 uA: at icp 4, the highest code of the band-to-icp table,
# 125 uA into each unit row and 250 uA through each output row; at code 15 400 and 800 uA): a device
# whose source is on a supply (w of 2 um or more) has a column of Via1 cuts on every source stripe
# under a Metal2 plate over half the device and one or two Metal3 straps (Via2 arrays) to a supply bus: vss under row 0 and over row 6, vdd
# between rows 4 and 5 (row 5's sources come down to it). Each bus is 2.86 um of Metal2, Metal3 and
# Metal4 (no other net crosses it; the channel's other nets lie on either side) and runs from its left
# trunk to its right trunk, so every row is fed from both ends; each ring rail climbs onto both trunks
# too. vdd and vss are labelled on their right trunks beside the buses of the unit rows (vss at row 0's,
# vdd at that of rows 4 and 5), whose currents are set against the bias cell's outputs; the output
# rows' drops reach the replica and the switch it copies alike (MQNS beside MSN, MQPS beside MSP, on
# one bus). vss is the one substrate ground (all ptap rings, the standard cells' taps); vdd every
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
# left of the rows: the supplies' left trunks (vss outermost, then vdd), Metal3 and Metal4
set TRL(vss) {0.6 4.2}
set TRL(vdd) {5.2 8.8}
set X0 10.6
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
lappend r6 [list MCN n 1 0.13 1 {vqbn d} {preset d} {vss u}]
lappend r6 [list MRN n 3 0.13 2 {pcs d} {upb d} {vss u}]
lappend r6 [list DON0 n 8 1 1 {vss u} {vss u} {vss u}]
lappend r6 [list MQN.a n 8 1 2 {yn d} {vqbn d} {qns d}]
lappend r6 [list MQNC.a n 8 0.5 2 {vqbn d} {vcn d} {yn d}]
lappend r6 [list MON.a n 8 1 2 {ncs d} {vqbn d} {xn j}]
lappend r6 [list MONC.a n 8 0.5 2 {out d} {vcn d} {xn j}]
lappend r6 [list MONC.b n 8 0.5 2 {out d} {vcn d} {xn j}]
lappend r6 [list MON.b n 8 1 2 {ncs d} {vqbn d} {xn j}]
lappend r6 [list MQNC.b n 8 0.5 2 {vqbn d} {vcn d} {yn d}]
lappend r6 [list MQN.b n 8 1 2 {yn d} {vqbn d} {qns d}]
lappend r6 [list DON1 n 8 1 1 {vss u} {vss u} {vss u}]
lappend r6 [list MTN n 2 0.13 1 {out d} {preset d} {vmid d}]
lappend r6 [list MSN n 2 0.13 4 {ncs d} {dn d} {vss u}]
lappend r6 [list MQNS n 2 0.13 4 {qns d} {vdd d} {vss u}]
lappend r6 [list MDXD n 4 0.13 8 {vss u} {dn d} {vss u}]
lappend r6 [list MDXB n 4 0.13 8 {vss u} {dnb d} {vss u}]
lappend r6 [list MDUN n 3 0.13 2 {vss u} {up d} {vss u}]
lappend r6 [list MDDN n 2 0.13 4 {vss u} {dnb d} {vss u}]
# row 5: output branch, pmos; the quad's middle (MOP.a, MOP.b) 1.77 + QDX right of MONC.a; the
# sources on vdd go down, to the vdd bus in the channel that row 5 shares with row 4
set QDX 0.25
set r5 {}
lappend r5 [list MQPS p 4 0.13 8 {qps u} {vss u} {vdd d}]
lappend r5 [list MSP p 4 0.13 8 {pcs u} {upb u} {vdd d} @MRN+-1.5]
lappend r5 [list DOP0 p 8 0.8 1 {vdd d} {vdd d} {vdd d} @MONC.a+[expr {-12.71 + $QDX}]]
lappend r5 [list MQP.a p 8 0.8 4 {vqbp u} {vqbp u} {qps u} @MONC.a+[expr {-7.98 + $QDX}]]
lappend r5 [list MOP.a p 8 0.8 4 {out u} {vqbp u} {pcs u} @MONC.a+[expr {-1.48 + $QDX}]]
lappend r5 [list MOP.b p 8 0.8 4 {out u} {vqbp u} {pcs u} @MONC.a+[expr {5.02 + $QDX}]]
lappend r5 [list MQP.b p 8 0.8 4 {vqbp u} {vqbp u} {qps u} @MONC.a+[expr {11.52 + $QDX}]]
lappend r5 [list DOP1 p 8 0.8 1 {vdd d} {vdd d} {vdd d} @MONC.a+[expr {16.25 + $QDX}]]
lappend r5 [list MTP p 4 0.13 1 {out u} {presetb d} {vmid u}]
lappend r5 [list MRP p 3 0.13 2 {ncs u} {dn u} {vdd d} @MSN+-1.5]
lappend r5 [list MDUP p 4 0.13 8 {vdd d} {up u} {vdd d}]
lappend r5 [list MDDP p 3 0.13 2 {vdd d} {dnb u} {vdd d}]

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

# xn (dir j) takes no stub. It lies on the middle stripe of each two-finger half of MON and MONC (drawn
# here as their source; MON's drain in the schematic, which LVS takes either way): with xn on MON's two
# outer stripes the pump bench's first pulse after its idle start opened the window 8.1 mV off the hold
# at fast, sample 8. Those source bars are joined in Metal2 within the row (join below), so that the
# cascode node carries no channel track.
# row 6 placed first (row 5 refers to it); row 6 starts right of MQPS
set ROW6X0 [expr {$X0 + 2 * [hx 0.13 8] + $GAP}]
devx $r6 $ROW6X0

# A device's source on a supply (its drain not, w >= 2) is strapped: its source stripes carry a
# column of Via1 cuts under a Metal2 plate over the half of the device towards the strap's channel,
# and a wide Metal3 strap (Via2 arrays at both ends) runs from the plate to that channel's supply bus;
# the drain bar lies in the other half. Geometry relative to the row base: cy, the drain and source
# bar heights, and for a strap the plate's y range and the strap's x range (beside the gate stub).
proc issupply {net} { return [expr {$net eq "vdd" || $net eq "vss"}] }
proc devgeom {d x} {
    lassign $d name t w l nf D G S
    set cy [expr {$w / 2.0 + 0.67}]
    set g [dict create cy $cy strap 0]
    if {$w >= 1} {
        set dd [expr {$w >= 2 ? $w / 4.0 : 0.23}]
        dict set g yd [expr {$cy + $dd}]
        dict set g ys [expr {$cy - $dd}]
    }
    if {$w >= 2 && [issupply [lindex $S 0]] && ![issupply [lindex $D 0]]} {
        set dd [expr {$w / 4.0}]
        if {[lindex $S 1] eq "d"} {
            dict set g yd [expr {$cy + $dd}]
            dict set g py [list [expr {$cy - $w / 2.0 + 0.175}] [expr {$cy + $dd - 0.4}]]
        } else {
            dict set g yd [expr {$cy - $dd}]
            dict set g py [list [expr {$cy - $dd + 0.4}] [expr {$cy + $w / 2.0 - 0.175}]]
        }
        set h [hx $l $nf]
        dict set g sx [list [expr {$x + 0.38}] [expr {min($x + $h - 0.05, $x + 2.75)}]]
        # a second strap left of the gate stub where the drain leaves the other way (its stub then
        # ends at the drain bar, on the far side of the plate)
        dict set g sxl {}
        if {[lindex $D 1] ne [lindex $S 1]} {
            dict set g sxl [list [expr {max($x - $h + 0.05, $x - 2.75)}] [expr {$x - 0.38}]]
        }
        dict set g strap 1
    }
    return $g
}
# pin list: {net x dy dir row [strap x1 x2 y1 y2]}, dy from the row base (ring bottom); a strap pin
# carries its strap's x range and its plate's y range
# The sink's and its replica's halves (gate vqbn, the decap CDN's net) take their gate from the bottom
# gate row through a stub 1 um wide (two Via2 cuts at each end), their drain and source pins 1 um
# either side of it
set WIDEG {MQN.a MQN.b MON.a MON.b}
proc mospins {r d x} {
    lassign $d name t w l nf D G S
    set p [expr {$l + 0.38}]
    set g [devgeom $d $x]
    set cy [dict get $g cy]
    set out {}
    if {[lsearch -exact $::WIDEG $name] >= 0} {
        lappend out [list [lindex $D 0] [expr {$x - 1.0}] [dict get $g yd] [lindex $D 1] $r]
        lappend out [list [lindex $S 0] [expr {$x + 1.0}] [dict get $g ys] [lindex $S 1] $r]
        lappend out [list [lindex $G 0] $x [expr {$cy - $w / 2.0 - 0.22}] [lindex $G 1] $r wide]
        set kept {}
        foreach p $out { if {[lindex $p 3] ne "j"} { lappend kept $p } }
        return $kept
    }
    if {$w >= 1} {
        lappend out [list [lindex $D 0] [expr {$x - 0.5}] [dict get $g yd] [lindex $D 1] $r]
        if {[dict get $g strap]} {
            lassign [dict get $g sx] sx1 sx2
            lassign [dict get $g py] py1 py2
            lappend out [list [lindex $S 0] [expr {($sx1 + $sx2) / 2.0}] [expr {($py1 + $py2) / 2.0}] [lindex $S 1] $r strap $sx1 $sx2 $py1 $py2]
            if {[dict get $g sxl] ne ""} {
                lassign [dict get $g sxl] sx1 sx2
                lappend out [list [lindex $S 0] [expr {($sx1 + $sx2) / 2.0}] [expr {($py1 + $py2) / 2.0}] [lindex $S 1] $r strap $sx1 $sx2 $py1 $py2]
            }
        } else {
            lappend out [list [lindex $S 0] [expr {$x + 0.5}] [dict get $g ys] [lindex $S 1] $r]
        }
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

# in a channel with a supply bus the nets reached only from the row below lie under the bus and the
# rest over it, so that no stub has to pass the bus beside a strap
foreach p $::allpins {
    lassign $p net x dy dir r
    set c [expr {$dir eq "u" ? $r + 1 : $r}]
    if {$dir ne "u"} { set ::fromabove($c,$net) 1 }
}
foreach {c bnet} {0 vss 5 vdd 7 vss} {
    set lo {}
    set hi {}
    foreach net $::chnets($c) {
        if {$net eq $bnet} continue
        if {[info exists ::fromabove($c,$net)]} { lappend hi $net } else { lappend lo $net }
    }
    set ::chnets($c) [concat $lo [list $bnet] $hi]
}

# in the output branch's channel (6) the mirror gates vqbp and vqbn take the two lowest tracks, under
# the MIM grid's hole over the output branch, where the decaps drop onto them
set ::chnets(6) [concat {vqbp vqbn} [lsearch -all -inline -not -regexp $::chnets(6) {^(vqbp|vqbn)$}]]

# the output and the switch nets get tracks 0.6 um wide (two track places), and in the channel of the
# output branch (6) so do the mirror sources' nets and the mirror gates (the decaps' path to them);
# a supply bus (vss under row 0 and over row 6, vdd between rows 4 and 5, where the strapped sources
# land) takes BUSN track places
set WIDE {out pcs ncs}
set WIDE6 {out pcs ncs qps qns vqbp vqbn}
set BUSN 5
array set ::bus {0 vss 5 vdd 7 vss}
proc isbus {c net} { return [expr {[info exists ::bus($c)] && $::bus($c) eq $net}] }
proc tw {c net} {
    if {[isbus $c $net]} { return $::BUSN }
    set w [expr {$c == 6 ? $::WIDE6 : $::WIDE}]
    return [expr {[lsearch -exact $w $net] >= 0 ? 2 : 1}]
}
proc thw {c net} {
    set n [tw $c $net]
    return [expr {$n == 1 ? 0.15 : ($n == 2 ? 0.3 : ($n * $::TP - 0.34) / 2.0)}]
}
proc tslots {c} {
    set n 0
    foreach net $::chnets($c) { incr n [tw $c $net] }
    return $n
}
proc tracky {c net} {
    set k 0
    foreach m $::chnets($c) {
        if {$m eq $net} break
        incr k [tw $c $m]
    }
    return [expr {[lindex $::chy0 $c] + ($k + 0.5 * ([tw $c $net] - 1)) * $::TP}]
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
set ::gatex {}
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
        if {$r == 5 && [lindex $G 0] eq "vqbp"} {
            lappend ::gatex $name $x
            set ::gatey($name) [list [expr {$gy - 0.105}]]
        }
        set ga [expr {min($x0, $x - 0.6)}]
        set gb [expr {max($xn, $x + 0.6)}]
        foreach yy [list $gy [expr {2 * $cy - $gy}]] {
            rect metal2 $ga [expr {$yy - 0.105}] $gb [expr {$yy + 0.105}]
        }
        set g [devgeom $d $x]
        if {$w >= 1} {
            set hb [expr {$w >= 2 ? 0.15 : 0.12}]
            set yd [expr {$yb + [dict get $g yd]}]
            set ys [expr {$yb + [dict get $g ys]}]
            set ba [expr {min($x0, $x - 0.6) - 0.13}]
            set bb [expr {max($xn, $x + 0.6) + 0.13}]
            rect metal2 $ba [expr {$yd - $hb}] $bb [expr {$yd + $hb}]
            set ::bar($name,D) [list $ba $bb $yd]
            if {[dict get $g strap]} {
                # the source plate, and a column of Via1 cuts on every source stripe under it
                lassign [dict get $g py] py1 py2
                set py1 [expr {$yb + $py1}]
                set py2 [expr {$yb + $py2}]
                rect metal2 $ba $py1 $bb $py2
                set ::bar($name,S) [list $ba $bb [expr {($py1 + $py2) / 2.0}]]
                for {set i 0} {$i <= $nf} {incr i} {
                    set sx [expr {$x0 + $i * $p}]
                    if {$i % 2 == 0} {
                        cvia via1 $sx $yd
                    } else {
                        rect via1 [expr {$sx - 0.1}] [expr {$py1 + 0.05}] [expr {$sx + 0.1}] [expr {$py2 - 0.05}]
                    }
                }
            } else {
                rect metal2 $ba [expr {$ys - $hb}] $bb [expr {$ys + $hb}]
                set ::bar($name,S) [list $ba $bb $ys]
                for {set i 0} {$i <= $nf} {incr i} {
                    set sx [expr {$x0 + $i * $p}]
                    if {$i % 2 == 0} { cvia via1 $sx $yd } else { cvia via1 $sx $ys }
                }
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
barjoin MON.a,S MONC.a,S
barjoin MONC.a,S MONC.b,S
barjoin MONC.b,S MON.b,S

# ---------------------------------------------------------------- trunks and spines
# Right of the rows: the supplies' right trunks (vdd, then vss outermost), Metal3 and Metal4, then the
# spine column. Each supply bus runs in Metal2 from its left trunk to its right trunk (passing under the
# other supply's trunk) and climbs onto both through Via2 and Via3 arrays; so does each row's ring rail
# (Metal1, through Via1 to a Metal2 pad).
set TRW 7.2
set TRR(vdd) [list [expr {$::xmax + 1.2}] [expr {$::xmax + 1.2 + $TRW}]]
set TRR(vss) [list [expr {$::xmax + 2.2 + $TRW}] [expr {$::xmax + 2.2 + 2 * $TRW}]]
# order: the kick capacitors' nets side by side (each capacitor sits over its two spines)
set SPORDER {up vss dn dnb vqbn upb vqbp vdd vbn vbp vmid preset presetb icp[0] icp[1] icp[2] icp[3]}
set PORTS {up upb dn dnb icp[3] icp[2] icp[1] icp[0] preset vbn vbp vmid}
array set nch {}
foreach p $::allpins {
    lassign $p net x dy dir r
    set c [expr {$dir eq "u" ? $r + 1 : $r}]
    set nch($net,$c) 1
}
set spnets $SPORDER
for {set c 0} {$c <= $NR} {incr c} {
    foreach net $::chnets($c) {
        if {[lsearch -exact $spnets $net] >= 0 || $net eq "out"} continue
        set k 0
        foreach key [array names nch "$net,*"] { incr k }
        if {$k > 1} { lappend spnets $net }
    }
}
# the MIM grid (decaps, below) has its columns at GP pitch from x = 0; the kick capacitors sit in its
# last column (5), so the spine column starts where they clear column 4's plates
set GP 21.8
set SPX0 [expr {ceil(max([lindex $TRR(vss) 1] + 1.2, 5 * $GP + 2.9) * 10) / 10.0}]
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
# a Metal2 piece (y1..y2, over the trunk's full width) onto a trunk: a Via2 array (the trunk's
# Metal3 above; Via3 stitches it to the trunk's Metal4); from Metal1 a Metal2 pad and a Via1 array first
proc trstack {x1 x2 y1 y2 {from 2}} {
    if {$from == 1} {
        rect metal2 $x1 [expr {$y1 - 0.05}] $x2 [expr {$y2 + 0.05}]
        rect via1 [expr {$x1 + 0.1}] [expr {$y1 + 0.03}] [expr {$x2 - 0.1}] [expr {$y2 - 0.03}]
        set y1 [expr {$y1 - 0.05}]
        set y2 [expr {$y2 + 0.05}]
    }
    rect via2 [expr {$x1 + 0.1}] [expr {$y1 + 0.05}] [expr {$x2 - 0.1}] [expr {$y2 - 0.05}]
}

# ---------------------------------------------------------------- stubs, straps and tracks
# A stub: Via2 at the pin, a Metal3 wire 0.26 wide to the track, Via2 at the track. A strap (a strapped
# source): Metal3 over the strap's x range from the source plate to the supply bus, with a Via2 array
# on the plate; on the bus it joins the bus's own Metal3.
set ::stubs {}
foreach p $::allpins {
    lassign $p net x dy dir r kind sx1 sx2 py1 py2
    set c [expr {$dir eq "u" ? $r + 1 : $r}]
    set yb0 [lindex $::rowy $r]
    set y [expr {$yb0 + $dy}]
    set ty [tracky $c $net]
    if {$kind eq "strap"} {
        set py1 [expr {$yb0 + $py1}]
        set py2 [expr {$yb0 + $py2}]
        set hw [thw $c $net]
        set ya [expr {min($py1, $ty - $hw)}]
        set yb [expr {max($py2, $ty + $hw)}]
        rect metal3 $sx1 $ya $sx2 $yb
        rect via2 [expr {$sx1 + 0.05}] [expr {$py1 + 0.05}] [expr {$sx2 - 0.05}] [expr {$py2 - 0.05}]
        lappend ::stubs [list $net $sx1 $ya $sx2 $yb]
        lappend ::tx($c,$net) $sx1 $sx2
        continue
    }
    if {$kind eq "wide"} {
        set hw [thw $c $net]
        set ya [expr {min($y, $ty) - 0.15}]
        set yb [expr {max($y, $ty) + 0.15}]
        rect metal3 [expr {$x - 0.5}] $ya [expr {$x + 0.5}] $yb
        rect via2 [expr {$x - 0.45}] [expr {$y - 0.1}] [expr {$x + 0.45}] [expr {$y + 0.1}]
        rect via2 [expr {$x - 0.45}] [expr {$ty - $hw + 0.05}] [expr {$x + 0.45}] [expr {$ty + $hw - 0.05}]
        lappend ::stubs [list $net [expr {$x - 0.5}] $ya [expr {$x + 0.5}] $yb]
        lappend ::tx($c,$net) $x
        continue
    }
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
        if {$na eq $nb} {
            # two wires of one net side by side, closer than the space rule: the gap is filled
            set ylo [expr {max($b1, $d1)}]
            set yhi [expr {min($b2, $d2)}]
            set gl [expr {max($a1, $c1) > min($a2, $c2) ? min($a2, $c2) : ""}]
            if {$gl ne "" && $yhi > $ylo && max($a1, $c1) - $gl < 0.25} {
                rect metal3 $gl $ylo [expr {max($a1, $c1)}] $yhi
            }
            continue
        }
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
foreach key [lsort [array names ::tx]] {
    lassign [split $key ,] c net
    set xs [lsort -real $::tx($key)]
    set xa [expr {[lindex $xs 0] - 0.2}]
    set xb [expr {max([lindex $xs end] + 0.2, $xa + 0.6)}]
    set ty [tracky $c $net]
    set hw [thw $c $net]
    if {[isbus $c $net]} {
        # a supply bus, from trunk to trunk
        set xa [lindex $::TRL($net) 0]
        set xb [lindex $::TRR($net) 1]
        trstack {*}$::TRL($net) [expr {$ty - $hw}] [expr {$ty + $hw}]
        trstack {*}$::TRR($net) [expr {$ty - $hw}] [expr {$ty + $hw}]
        # the bus doubled in Metal3 and Metal4 (no stub crosses a bus: the channel's other nets lie on
        # either side of it), stitched in patches by Via2 and Via3; where it passes under the other
        # supply's trunk only its Metal2 runs
        set other [expr {$net eq "vss" ? "vdd" : "vss"}]
        set inner [expr {[lindex $::TRL($net) 0] > [lindex $::TRL($other) 0]}]
        if {$inner} {
            set ma [lindex $::TRL($net) 0]
            set mb [lindex $::TRR($net) 1]
        } else {
            set ma [expr {[lindex $::TRL($other) 1] + 0.4}]
            set mb [expr {[lindex $::TRR($other) 0] - 0.4}]
        }
        rect metal3 $ma [expr {$ty - $hw}] $mb [expr {$ty + $hw}]
        rect metal4 $ma [expr {$ty - $hw}] $mb [expr {$ty + $hw}]
        # Metal2 to Metal3: one Via2 array along the bus; Metal3 to Metal4: Via3 patches; both
        # between the inner trunks
        set va [expr {[lindex $::TRL(vdd) 1] + 0.5}]
        set vb [expr {[lindex $::TRR(vdd) 0] - 0.5}]
        rect via2 $va [expr {$ty - $hw + 0.1}] $vb [expr {$ty + $hw - 0.1}]
        for {set px $va} {$px + 2.5 < $vb} {set px [expr {$px + 4.0}]} {
            rect via3 $px [expr {$ty - $hw + 0.1}] [expr {$px + 2.5}] [expr {$ty + $hw - 0.1}]
        }
    } else {
        set s [spx $net]
        if {$s ne ""} {
            set xb [expr {$s + 0.15}]
            spstack $net $ty
        }
    }
    rect metal2 $xa [expr {$ty - $hw}] $xb [expr {$ty + $hw}]
    set ::track($c,$net) [list $xa $xb $ty]
}
# the source's and its replica's halves (row 5, gate vqbp, the decap CDP's net): their top gate bars
# joined in Metal2 straight up to the vqbp track, the lowest of the channel above them
foreach {name x} $::gatex {
    lassign $::track(6,vqbp) ta tb ty
    rect metal2 [expr {$x - 1.2}] [lindex $::gatey($name) 0] [expr {$x + 1.2}] [expr {$ty + 0.3}]
}
foreach rl $::hasrail {
    lassign $rl net xa xb y
    set s [spx $net]
    rect metal1 [lindex $::TRL($net) 0] [expr {$y - 0.22}] [expr {$s + 0.2}] [expr {$y + 0.22}]
    spstack $net $y 1
    trstack {*}$::TRL($net) [expr {$y - 0.22}] [expr {$y + 0.22}] 1
    trstack {*}$::TRR($net) [expr {$y - 0.22}] [expr {$y + 0.22}] 1
}
# the trunks: Metal3 and Metal4 from the bottom to the top of the rows, stitched by Via3 in patches
# (one gap in each right trunk holds the port's label on plain Metal4)
set TY1 0.3
set TY2 [expr {$YTOP - 0.2}]
# the supply pins: on the right trunks beside the buses of the unit rows (vss: row 0's, vdd: the bus of
# rows 4 and 5), whose currents are set against the bias cell's outputs
set LABY(vss) [tracky 0 vss]
set LABY(vdd) [tracky 5 vdd]
foreach net {vss vdd} {
    foreach side {TRL TRR} {
        lassign [set ::${side}($net)] x1 x2
        rect metal3 $x1 $TY1 $x2 $TY2
        rect metal4 $x1 $TY1 $x2 $TY2
        for {set y [expr {$TY1 + 0.3}]} {$y + 3.0 < $TY2} {set y [expr {$y + 5.0}]} {
            if {$side eq "TRR" && $y < $LABY($net) + 1.0 && $y + 3.0 > $LABY($net) - 1.0} continue
            rect via3 [expr {$x1 + 0.1}] $y [expr {$x2 - 0.1}] [expr {$y + 3.0}]
        }
    }
}

# ---------------------------------------------------------------- capacitors
# top-plate drop at a spine: TopMetal1 tab to y0 + 2.1, TopVia1 onto a Metal5 pad, Via4 onto the spine
proc tmdrop {net x y0} {
    rect metal5 [expr {$x - 0.5}] $y0 [expr {$x + 0.5}] [expr {$y0 + 1.7}]
    cvia via4 $x [expr {$y0 + 0.35}]
    cvia via5 $x [expr {$y0 + 1.15}] 0.62
    spuse $net [expr {$y0 + 0.35}]
}
# kick capacitors in the MIM grid's last column over the spine column, stacked from the top of the
# grid's first row (name, side, top plate, bottom plate). Placed so that the spines of upb and dn, the
# lines that switch the output branch, are about as long as each other, and those of up and dnb too
set KICK {{CKU 5.8 vss up} {CKP 5.8 vqbp upb} {CKND 2 vss dn} {CKDB 5.8 vss dnb} {CKN 5.56 vqbn dn}}
set ky [expr {$GP + 0.9}]
foreach k $KICK {
    lassign $k name w top bot
    set c [gen cap_cmim [dict create w $w l $w]]
    set h5 [expr {$w / 2.0 + 0.6}]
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
if {$ky > 4 * $GP - 0.6} { puts "CPLAYOUT kick capacitors run into the drop slot" }
# The decaps: 32 cap_cmim 20u x 20u in a 6 x 6 grid at GP pitch over the rows, the trunks and the spine
# column; column 5 holds the kick capacitors in rows 1 to 3, and the slot of column 2, row 4, over the
# output branch's quad and octet, is left open for the decaps' top-plate drops onto vqbn and vqbp.
# CDN (top plate vqbn, bottom plate vss): row 0, columns 0-4 of row 1, columns 1-4 of row 2, column 2
# of row 3. CDP (top plate vqbp, bottom plate vdd): row 5, columns 0, 1, 3, 4, 5 of row 4, columns 0,
# 1, 3, 4 of row 3, column 0 of row 2. Neighbours of one decap are joined by Metal5 (bottom) and
# TopMetal1 (top) bridges; each bottom plate over a trunk of its own supply drops onto it through Via4
# arrays in the plate's margins outside the MIM.
array set slot {}
foreach {i j} {0 0 1 0 2 0 3 0 4 0 5 0 0 1 1 1 2 1 3 1 4 1 1 2 2 2 3 2 4 2 2 3} { set slot($i,$j) CDN }
foreach {i j} {0 5 1 5 2 5 3 5 4 5 5 5 0 4 1 4 3 4 4 4 5 4 0 3 1 3 3 3 4 3 0 2} { set slot($i,$j) CDP }
array set bottom {CDN vss CDP vdd}
set mim [gen cap_cmim [dict create w 20 l 20]]
set nmim 0
foreach key [lsort [array names slot]] {
    lassign [split $key ,] i j
    set name $slot($key)
    set x0 [expr {$i * $GP}]
    set y0 [expr {$j * $GP}]
    place $mim [expr {$x0 + $GP / 2.0}] [expr {$y0 + $GP / 2.0}] $name.$i.$j
    incr nmim
    if {[info exists slot([expr {$i + 1}],$j)] && $slot([expr {$i + 1}],$j) eq $name} {
        set xe [expr {$x0 + $GP}]
        rect metal5 [expr {$xe - 0.4}] [expr {$y0 + 5.0}] [expr {$xe + 0.4}] [expr {$y0 + 16.8}]
        rect metal6 [expr {$xe - 1.2}] [expr {$y0 + 5.0}] [expr {$xe + 1.2}] [expr {$y0 + 16.8}]
    }
    if {[info exists slot($i,[expr {$j + 1}])] && $slot($i,[expr {$j + 1}]) eq $name} {
        set ye [expr {$y0 + $GP}]
        rect metal5 [expr {$x0 + 5.0}] [expr {$ye - 0.4}] [expr {$x0 + 16.8}] [expr {$ye + 0.4}]
        rect metal6 [expr {$x0 + 5.0}] [expr {$ye - 1.2}] [expr {$x0 + 16.8}] [expr {$ye + 1.2}]
    }
    foreach side {TRL TRR} {
        lassign [set ::${side}($bottom($name))] t1 t2
        set a [expr {max($t1, $x0 + 0.3) + 0.1}]
        set b [expr {min($t2, $x0 + $GP - 0.3) - 0.1}]
        if {$b - $a < 0.3} continue
        rect via4 $a [expr {$y0 + 0.4}] $b [expr {$y0 + 0.8}]
        rect via4 $a [expr {$y0 + $GP - 0.8}] $b [expr {$y0 + $GP - 0.4}]
    }
}
if {$nmim != 32} { puts "CPLAYOUT decap count $nmim, not 32" }
# The drops, in the open slot: stacks from the vqbn and vqbp tracks (Via2, Metal3, Via3, a Metal4 pad,
# Via4 arrays, a Metal5 pad, TopVia1 cuts) up to TopMetal1, each where no stub of channel 6 passes:
# vqbn's in the slot's left half, joined by a TopMetal1 tab up from CDN's plate below the slot;
# vqbp's in its right half, joined by a tab down from CDP's plate above it.
set DX0 [expr {2 * $GP}]
set DY0 [expr {4 * $GP}]
# free x positions for a 1.2 um wide Metal3 pad over y1..y2 within xa..xb, 0.3 um clear of every stub
proc freex {y1 y2 xa xb} {
    set out {}
    set x $xa
    while {$x + 1.2 <= $xb} {
        set hit ""
        foreach s $::stubs {
            lassign $s n s1 t1 s2 t2
            if {$s1 < $x + 1.5 && $x - 0.3 < $s2 && $t1 < $y2 + 0.3 && $y1 - 0.3 < $t2} { set hit $s2; break }
        }
        if {$hit eq ""} {
            lappend out $x
            set x [expr {$x + 2.4}]
        } else {
            set x [expr {max($x + 0.05, $hit + 0.3)}]
        }
    }
    return $out
}
set ::ndrop 0
foreach {net xa xb} [list vqbn [expr {$DX0 + 0.9}] [expr {$DX0 + $GP / 2.0 - 1.6}] vqbp [expr {$DX0 + $GP / 2.0 + 1.6}] [expr {$DX0 + $GP - 0.9}]] {
    lassign $::track(6,$net) ta tb ty
    set xs [freex [expr {$ty - 0.3}] [expr {$ty + 0.3}] [expr {max($xa, $ta + 0.1)}] [expr {min($xb, $tb - 1.3)}]]
    set pads {}
    foreach x $xs {
        # Metal3 pad on the track with a Via2 array; Metal4 and Metal5 pads 2.4 um tall centred on it
        rect metal3 $x [expr {$ty - 0.3}] [expr {$x + 1.2}] [expr {$ty + 0.3}]
        rect via2 [expr {$x + 0.05}] [expr {$ty - 0.25}] [expr {$x + 1.15}] [expr {$ty + 0.25}]
        rect via3 [expr {$x + 0.05}] [expr {$ty - 0.25}] [expr {$x + 1.15}] [expr {$ty + 0.25}]
        rect metal4 $x [expr {$ty - 1.2}] [expr {$x + 1.2}] [expr {$ty + 1.2}]
        rect via4 [expr {$x + 0.1}] [expr {$ty - 1.1}] [expr {$x + 1.1}] [expr {$ty + 1.1}]
        rect metal5 [expr {$x - 0.1}] [expr {$ty - 1.3}] [expr {$x + 1.3}] [expr {$ty + 1.3}]
        rect via5 [expr {$x + 0.0}] [expr {$ty - 1.2}] [expr {$x + 1.2}] [expr {$ty + 1.2}]
        lappend pads $x
        incr ::ndrop
    }
    if {[llength $pads] == 0} { puts "CPLAYOUT no room for a drop onto $net"; continue }
    set p1 [expr {[lindex $pads 0] - 0.3}]
    set p2 [expr {[lindex $pads end] + 1.5}]
    if {$net eq "vqbn"} {
        rect metal6 $p1 [expr {$DY0 - 1.2}] [expr {max($p2, $p1 + 1.7)}] [expr {$ty + 1.5}]
    } else {
        rect metal6 $p1 [expr {$ty - 1.5}] [expr {max($p2, $p1 + 1.7)}] [expr {$DY0 + $GP + 1.2}]
    }
    puts "CPLAYOUT decap drops onto $net at x [join [lmap x $pads {q $x}] { }]"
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
# out on its own track (Metal2) beside the preset pair; vdd and vss on their right trunks' Metal4
lassign $::track(6,out) xa xb ty
box values [q [expr {$xb - 0.45}]]um [q [expr {$ty - 0.15}]]um [q [expr {$xb - 0.15}]]um [q [expr {$ty + 0.15}]]um
label out c metal2
foreach net {vdd vss} {
    set x [expr {([lindex $TRR($net) 0] + [lindex $TRR($net) 1]) / 2.0}]
    box values [q [expr {$x - 0.15}]]um [q [expr {$LABY($net) - 0.15}]]um [q [expr {$x + 0.15}]]um [q [expr {$LABY($net) + 0.15}]]um
    label $net c metal4
}
puts "CPLAYOUT out track [q [expr {$xb - $xa}]] um long"
puts "CPLAYOUT size [q $SPX1] x [q $YTOP], MIM grid to [q [expr {6 * $GP}]] x [q [expr {6 * $GP}]]"

save cp
gds write cp.gds
quit -noprompt
