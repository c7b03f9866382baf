# bias: the bias cell of UVULA-TICK (xschem/bias.sch), drawn in Magic for IHP SG13G2.
# Run by `make layout` in build/layout; writes bias.mag and bias.gds.
#
# Floor plan (x to the east, y to the north; um):
#   top      the decaps: six pairs of cap_cmim 20u x 20u (the schematic's m=2 each), two rows of
#            three pairs, TopMetal1 top plates, Metal5 bottom plates (one vss plane under the five
#            pairs whose bottom plate is vss; the vbp pair, top plate vdd, has its own plate).
#            They sit beside the block they decouple, and each drops on Metal4 into channel 0.
#   ch0      Metal3 tracks: the pmos gates (vbp, pd, pdb) and the nets the decaps and the divider
#            reach (vbn, vbtail, vmid, vthi, vtlo, vdd, vss).
#   pmos row the mirror array (MP1..MP4: one 24-finger pmos of 8u/2u fingers, two fingers a 16u
#            unit around its own drain: dummy, MP3 MP4 MP4 MP3 MP1 MP2 MP3 MP4 MP4 MP3, dummy; MP3
#            and MP4 common-centroid about MP1/MP2, the core pair in the middle), then MPPD, MPI, MPS.
#   ch1      upper tracks: the pmos sources and drains; lower tracks: the nmos gates.
#   nmos row dummy, MN2 (2 units), MN1, MN2 (2 units), dummy (MN2 = 4 x MN1, common-centroid,
#            all one-finger 8u/2u units), RC standing upright beside them, MNB (4 fingers between
#            two dummy fingers), MNT, the small power-down and start-up devices, MNDV (28 fingers).
#   ch2      Metal3 tracks: the nmos sources and drains (vss, nr, dbot wide).
#   east     the divider: 24 rppd units 14u x 4u, `bar 0`, two columns of twelve straight bars in
#            series (guard rings shared), vdd at the top of the west column, down to vmid at the
#            bottom, across, and up the east column to dbot at its top; vthi and vtlo tap the
#            same place two units above vmid in either column (the ratio points 10, 12, 14 of 24).
#   west     Metal4 links between the channels, one for each net that is in more than one.
# Channels: one Metal3 track a net (0.4 um; vdd, vss and dbot 1.2 um), each only as long as its vias
# need; a device's end reaches its track on Metal2 straight down (sources, drains, guard rings) or up
# (gates), crossing the other tracks. vdd and vss come in on channel 0's wide tracks; the divider's
# 0.6 mA runs on Metal3 and Metal4 1 to 1.2 um wide (vdd to its top, dbot from its east column to MNDV).
# Signal flow: the core (mirror array, MN1/MN2, RC) on the west, the outputs' diodes and the
# switches east of it, the divider east of the block, the decaps north. Ports and the probed
# internal nets n1, st and nr are labelled on their Metal3 tracks just west of the block.
# Every device has its own guard ring (ntap on vdd for pmos, ptap on vss for nmos and rppd): a tap within a few um of every device
# (LU.a/LU.b), and one substrate ground, vss. Sources and drains leave south on Metal2, gates north.
# Every device is the kit's generator's (sg13g2::); the script draws only the wires.

drc off
# start from nothing: a bias.mag left by an earlier run would be read back
file delete -force bias.mag
load bias
select top cell

# ---------------------------------------------------------------- small drawing procs
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
# a square contact of side s centred at (x, y): one cut for s = 0.3 (0.055 um of metal round it)
proc via {type x y {s 0.3}} {
    set h [expr {$s / 2.0}]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
proc lbl {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# place a generated device by its centre at (x, y); remember its geometry
proc dev {kind name x y params} {
    set p [magic::gencell_defaults $kind sg13g2 $params]
    set p [sg13g2::${kind}_check $p]
    set c [magic::gencell_makecell sg13g2::$kind {*}$p]
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $c child 0 0
    identify $name
    set bb [box values]
    set ::bb($name) $bb
    puts "DEV $name $c at $x $y bbox $bb"
    set ::ctr($name) [list $x $y]
    set ::par($name) $params
    return $bb
}

# a MOS device with its guard ring; sources and drains leave south, the gate north.
# The guard ring is set 1.2 um off the gate contacts so the gate's via fits inside it.
proc mos {kind name x y w l nf {cg 1}} {
    set params [dict create w $w l $l nf $nf guard 1 conn_gates $cg viagate 0 set_y_to_guard 1.2]
    dev $kind $name $x $y $params
}
# a row with ND dummy fingers at either end (drawn with conn_gates 0): Metal1 joins the top gate
# contacts of fingers ND .. nf-1-ND; each end finger's bottom gate contact goes to the guard
# ring, so a dummy's gate, source and drain are all on the ring's net
proc dummies {name inset nd} {
    lassign $::ctr($name) x y
    set w [dict get $::par($name) w]
    set l [dict get $::par($name) l]
    set nf [dict get $::par($name) nf]
    set pitch [expr {$l + 0.38}]
    set f1 [expr {$x + ($nd + 0.5 - $nf / 2.0) * $pitch}]
    set f2 [expr {$x + ($nf - $nd - 0.5 - $nf / 2.0) * $pitch}]
    set g [expr {$y + $w / 2.0 + 0.14}]
    rect metal1 [expr {$f1 - $l / 2.0}] $g [expr {$f2 + $l / 2.0}] [expr {$g + 0.16}]
    set yr [expr {[lindex $::bb($name) 1] + $inset}]
    set ends {}
    for {set k 0} {$k < $nd} {incr k} {lappend ends $k [expr {$nf - 1 - $k}]}
    foreach k $ends {
        set fc [expr {$x + ($k + 0.5 - $nf / 2.0) * $pitch}]
        rect metal1 [expr {$fc - 0.15}] $yr [expr {$fc + 0.15}] [expr {$y - $w / 2.0 - 0.14}]
    }
}
# x of source/drain strip k (0..nf) of a MOS device
proc strip {name k} {
    lassign $::ctr($name) x y
    set l [dict get $::par($name) l]
    set nf [dict get $::par($name) nf]
    return [expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}]
}
# y of the bottom end of a device's source/drain Metal2 strips, and of its top gate bar
proc sdbot {name} {
    lassign $::ctr($name) x y
    return [expr {$y - [dict get $::par($name) w] / 2.0 + 0.03}]
}
proc gtop {name} {
    lassign $::ctr($name) x y
    return [expr {$y + [dict get $::par($name) w] / 2.0 + 0.14}]
}

# channel tracks: set ::trk(CH,NET) = y; ::tw(CH,NET) = width; stacked from y0 going down
proc tracks {ch y0 nets} {
    set y $y0
    foreach n $nets {
        set w 0.4
        if {$n in {vdd vss dbot}} {set w 1.2}
        set y [expr {$y - $w / 2.0}]
        set ::trk($ch,$n) $y
        set ::tw($ch,$n) $w
        set y [expr {$y - $w / 2.0 - 0.7}]
    }
    return $y
}
proc ty {ch net} {return $::trk($ch,$net)}

# Metal2 from (x, y1) to the track of NET in channel CH, with the via2 on the track
proc drop2 {x y1 ch net {w 0.2}} {
    set yt [ty $ch $net]
    lappend ::tx($ch,$net) $x
    set h [expr {$w / 2.0}]
    if {$yt < $y1} {
        rect metal2 [expr {$x - $h}] [expr {$yt - 0.15}] [expr {$x + $h}] $y1
    } else {
        rect metal2 [expr {$x - $h}] $y1 [expr {$x + $h}] [expr {$yt + 0.15}]
    }
    via via2 $x $yt
}
# source/drain strip k of NAME to NET's track in channel CH
proc sd {name k ch net} {
    drop2 [strip $name $k] [expr {[sdbot $name] + 0.3}] $ch $net
}
# the gate: Metal1 up from the top gate bar, a via1, Metal2 north to NET's track in CH
proc gate {name ch net {dx 0}} {
    lassign $::ctr($name) x y
    set x [expr {$x + $dx}]
    set g [gtop $name]
    rect metal1 [expr {$x - 0.15}] $g [expr {$x + 0.15}] [expr {$g + 0.66}]
    # a single finger's bottom gate contact, unused, is under Metal1's minimum area (M1.d): grow it
    if {[dict get $::par($name) nf] == 1} {
        set b [expr {2 * $y - $g}]
        rect metal1 [expr {$x - 0.15}] [expr {$b - 0.46}] [expr {$x + 0.15}] $b
    }
    via via1 $x [expr {$g + 0.51}]
    drop2 $x [expr {$g + 0.51}] $ch $net
}
# the guard ring to NET: a Metal1 tab below the ring's south-west corner, a via1, Metal2 south
proc ring {name ch net {inset 0.46}} {
    lassign $::bb($name) x1 y1 x2 y2
    set xr [expr {$x1 + $inset}]
    set yr [expr {$y1 + $inset}]
    rect metal1 [expr {$xr - 0.15}] [expr {$yr - 0.6}] [expr {$xr + 0.15}] $yr
    via via1 $xr [expr {$yr - 0.4}]
    drop2 $xr [expr {$yr - 0.4}] $ch $net
}

# ---------------------------------------------------------------- devices
set XB 14.0 ;# the block's west edge (the links lie west of it)
set GAP 1.5

# pmos row, centred on y = 0
set x $XB
# place with the west edge at the cursor: place, then move east by the half width
proc row {kind name w l nf y {cg 1}} {
    global x
    mos $kind $name 0 $y $w $l $nf $cg
    lassign $::bb($name) x1 y1 x2 y2
    set dx [expr {$x - $x1}]
    move e ${dx}um
    set ::ctr($name) [list $dx $y]
    set ::bb($name) [list [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2]
    set x [expr {$x2 + $dx + $::GAP}]
}

set YP 0.0
row sg13_lv_pmos PARR 8 2 24 $YP 0
row sg13_lv_pmos MPPD 1 0.13 1 $YP
row sg13_lv_pmos MPI 1 0.13 1 $YP
row sg13_lv_pmos MPS 0.5 10 1 $YP
set XPE $x

# channel 0 above the pmos row, channel 1 below it
set ptop -1e9; set pbot 1e9
foreach n {PARR MPPD MPI MPS} {
    lassign $::bb($n) x1 y1 x2 y2
    set ptop [expr {max($ptop, $y2)}]; set pbot [expr {min($pbot, $y1)}]
}
# channel 0's ten tracks take 12.6 um; its lowest lies 2.3 um above the pmos row (room for the gate vias)
set ch0top [expr {$ptop + 2.3 + 12.6}]
tracks ch0 $ch0top {vtlo vthi vmid vbtail vbn vss vdd pdb pd vbp}
set y [tracks ch1 [expr {$pbot - 1.2}] {vdd n1 vbp vbn vbtail pdb st}]
set y [tracks ch1 [expr {$y - 0.3}] {n1x vbnx vbtailx pdx pdbx stx vssx}]

# nmos row
set ntop [expr {$y - 1.2}]
set YN [expr {$ntop - 9.42}]
set x $XB
row sg13_lv_nmos MD1 8 2 1 $YN
row sg13_lv_nmos MN2A 8 2 2 $YN
row sg13_lv_nmos MN1 8 2 1 $YN
row sg13_lv_nmos MN2B 8 2 2 $YN
row sg13_lv_nmos MD2 8 2 1 $YN
# RC (rppd 1u x 16.5u, MN2's source resistor) upright beside the core
set p [dict create w 1 l 16.5 bar 0]
dev rppd RC 0 $YN $p
lassign $::bb(RC) x1 y1 x2 y2
set dx [expr {$x - $x1}]
move e ${dx}um
set ::ctr(RC) [list $dx $YN]
set ::bb(RC) [list [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2]
set x [expr {$x2 + $dx + $::GAP}]
row sg13_lv_nmos MNB 8 2 6 $YN 0
row sg13_lv_nmos MNT 5 0.5 1 $YN
row sg13_lv_nmos MNTD 1 0.13 1 $YN
row sg13_lv_nmos MNBD 1 0.13 1 $YN
row sg13_lv_nmos MNPD 1 0.13 1 $YN
row sg13_lv_nmos MNI 0.5 0.5 1 $YN
row sg13_lv_nmos MNS 2 0.13 1 $YN
row sg13_lv_nmos MNSD 0.5 0.13 1 $YN
row sg13_lv_nmos MNIV 0.5 0.13 1 $YN
row sg13_lv_nmos MNDV 5 0.13 28 $YN
set XNE $x

set nbot 1e9
foreach n {MD1 MN2A MN1 MN2B MD2 RC MNB MNT MNTD MNBD MNPD MNI MNS MNSD MNIV MNDV} {
    lassign $::bb($n) x1 y1 x2 y2
    set nbot [expr {min($nbot, $y1)}]
}
set y [tracks ch2 [expr {$nbot - 1.2}] {vss n1 vbp nr vbn vbtail pdb st dbot}]
set YB $y

# ---------------------------------------------------------------- pmos wiring
# mirror array: strips even = vdd (sources); odd strip 2u+1 = drain of unit u
set units {vdd vbn vbtail vbtail vbn n1 vbp vbn vbtail vbtail vbn vdd}
for {set k 0} {$k <= 24} {incr k 2} {sd PARR $k ch1 vdd}
for {set u 0} {$u < 12} {incr u} {sd PARR [expr {2 * $u + 1}] ch1 [lindex $units $u]}
gate PARR ch0 vbp -1.19
gate PARR ch0 vbp 1.19
ring PARR ch1 vdd 0.46
dummies PARR 0.46 2
# MPPD: drain vbp, gate pdb; MPI: drain pdb, gate pd; MPS: drain st, gate pd (all sources vdd)
foreach {n d g} {MPPD vbp pdb MPI pdb pd MPS st pd} {
    sd $n 0 ch1 $d
    sd $n 1 ch1 vdd
    gate $n ch0 $g
    ring $n ch1 vdd 0.46
}

# ---------------------------------------------------------------- nmos wiring
# dummies: everything vss
foreach n {MD1 MD2} {
    foreach k {0 1} {sd $n $k ch2 vss}
    gate $n ch1 vssx
    ring $n ch2 vss
}
# MN2 halves, two 8u fingers each: strips nr vbp nr; MN1, one 8u finger: n1 vss
foreach n {MN2A MN2B} {
    foreach k {0 2} {sd $n $k ch2 nr}
    sd $n 1 ch2 vbp
    gate $n ch1 n1x -1.19
    ring $n ch2 vss
}
sd MN1 0 ch2 n1; sd MN1 1 ch2 vss
gate MN1 ch1 n1x
ring MN1 ch2 vss
# MNB: vss vss vbn vss vbn vss vss (a dummy finger at either end)
foreach k {0 1 3 5 6} {sd MNB $k ch2 vss}
foreach k {2 4} {sd MNB $k ch2 vbn}
gate MNB ch1 vbnx
ring MNB ch2 vss
dummies MNB 0.46 1
# single-finger devices: drain (strip 0), source (strip 1), gate
foreach {n d s g} {MNT vbtail vss vbtailx MNTD vbtail vss pdx MNBD vbn vss pdx MNPD n1 vss pdx
                   MNI vbp n1 stx MNS st vss n1x MNSD st vss pdx MNIV pdb vss pdx} {
    sd $n 0 ch2 $d
    sd $n 1 ch2 $s
    gate $n ch1 $g
    ring $n ch2 vss
}
# MNDV: even strips vss, odd strips dbot
for {set k 0} {$k <= 28} {incr k} {
    if {$k % 2 == 0} {sd MNDV $k ch2 vss} else {sd MNDV $k ch2 dbot}
}
gate MNDV ch1 pdbx
ring MNDV ch2 vss
# RC: its south head to nr, its north head to its guard ring (vss)
lassign $::ctr(RC) xc yc
rect metal2 [expr {$xc - 0.3}] [expr {[ty ch2 nr] - 0.15}] [expr {$xc + 0.3}] [expr {$yc - 8.4}]
via via2 $xc [ty ch2 nr]
lappend ::tx(ch2,nr) $xc
rect metal1 [expr {$xc - 0.3}] [expr {$yc + 8.45}] [expr {$xc + 0.3}] [expr {$yc + 9.3}]
ring RC ch2 vss


# ---------------------------------------------------------------- the divider, east
set XE [expr {max($XPE, $XNE) + 0.5}]
set xdbot [expr {$XE + 1.0}]
set xvdd  [expr {$XE + 2.6}]
set xthi  [expr {$XE + 4.0}]
set xtlo  [expr {$XE + 5.0}]
set xmid  [expr {$XE + 6.0}]
set RP 5.98  ;# unit pitch: neighbouring units share their guard ring's side
set xA [expr {$XE + 7.0 + 7.74}]
set xB [expr {$xA + 15.12}]
set y11 [expr {[ty ch0 vbp] - 0.2 - 6.5}]
set y0 [expr {$y11 - 11 * $RP}]
set p [dict create w 14 l 4 bar 0]
for {set j 0} {$j < 12} {incr j} {
    set yj [expr {$y0 + $j * $RP}]
    dev rppd RA$j $xA $yj $p
    dev rppd RB$j $xB $yj $p
    if {$j < 11} {
        foreach xc [list $xA $xB] {
            rect metal2 [expr {$xc - 6.93}] [expr {$yj + 2.055}] [expr {$xc + 6.93}] [expr {$yj + $RP - 2.055}]
        }
    }
}
# vmid: both bottom heads, joined below the bottom units
rect metal2 [expr {$xA - 6.93}] [expr {$y0 - 3.6}] [expr {$xB + 6.93}] [expr {$y0 - 2.055}]
set yv [expr {$y0 - 3.2}]
via via2 [expr {$xA - 6.0}] $yv 0.71
rect metal3 $xmid [expr {$yv - 0.35}] [expr {$xA - 5.6}] [expr {$yv + 0.35}]
set ::lad(vmid) [list $xmid $yv]
# vthi: the west column two units above vmid; vtlo: the east column at the same place
set yb [expr {$y0 + $RP + 2.055}]
set yt [expr {$y0 + 2 * $RP - 2.055}]
via via2 [expr {$xA - 6.0}] [expr {$yb + 0.4}] 0.71
rect metal3 $xthi [expr {$yb + 0.05}] [expr {$xA - 5.6}] [expr {$yb + 0.75}]
set ::lad(vthi) [list $xthi [expr {$yb + 0.4}]]
via via2 [expr {$xB - 6.0}] [expr {$yt - 0.4}] 0.71
rect metal3 $xtlo [expr {$yt - 0.75}] [expr {$xB - 5.6}] [expr {$yt - 0.05}]
set ::lad(vtlo) [list $xtlo [expr {$yt - 0.4}]]
# vdd at the top of the west column, dbot at the top of the east column
rect metal2 [expr {$xA - 6.93}] [expr {$y11 + 2.055}] [expr {$xA + 6.93}] [expr {$y11 + 4.0}]
rect metal2 [expr {$xB - 6.93}] [expr {$y11 + 2.055}] [expr {$xB + 6.93}] [expr {$y11 + 6.0}]
set yvdd [expr {$y11 + 3.4}]
set ydb [expr {$y11 + 5.3}]
foreach dx {-6.0 -4.0 -2.0} {
    via via2 [expr {$xA + $dx}] $yvdd 0.71
    via via2 [expr {$xB + $dx}] $ydb 0.71
}
rect metal3 [expr {$xvdd - 0.5}] [expr {$yvdd - 0.5}] [expr {$xA - 1.6}] [expr {$yvdd + 0.5}]
rect metal3 [expr {$xdbot - 0.5}] [expr {$ydb - 0.5}] [expr {$xB - 1.6}] [expr {$ydb + 0.5}]
# the divider's guard rings (vss): a tab off the west column's west side onto ch2's vss track
set yg [ty ch2 vss]
set xg [expr {$xA - 7.56}]
rect metal1 [expr {$xg - 0.9}] [expr {$yg - 0.4}] $xg [expr {$yg + 0.4}]
via via1 [expr {$xg - 0.6}] $yg
via via2 [expr {$xg - 0.6}] $yg
rect metal2 [expr {$xg - 0.9}] [expr {$yg - 0.3}] [expr {$xg - 0.3}] [expr {$yg + 0.3}]
set h [expr {$::tw(ch2,vss) / 2.0}]
rect metal3 [expr {$XE - 1.0}] [expr {$yg - $h}] [expr {$xg - 0.45}] [expr {$yg + $h}]

# ---------------------------------------------------------------- the decaps, north
set CP 49.0
set x0 [expr {$XB + 21.5}]
set yC1 [expr {$ch0top + 14.5}]
set yC2 [expr {$yC1 + 21.2 + 4.0}]
set p [dict create w 20 l 20 nx 2 ny 1]
# pairs: name, centre x, centre y, top plate net, bottom plate net
set pairs [list \
    XCBP $x0 $yC1 vdd vbp \
    XCBN [expr {$x0 + $CP}] $yC1 vbn vss \
    XCBT [expr {$x0 + 2 * $CP}] $yC1 vbtail vss \
    XCDvmid [expr {$x0 + $CP / 2}] $yC2 vmid vss \
    XCDvthi [expr {$x0 + 1.5 * $CP}] $yC2 vthi vss \
    XCDvtlo [expr {$x0 + 2.5 * $CP}] $yC2 vtlo vss]
set yv5 [expr {$yC1 - 10.6 - 1.6}]
set yv4 [expr {$yv5 - 1.3}]
foreach {n xc yc top bot} $pairs {
    dev cap_cmim $n $xc $yc $p
    # the two top plates joined, and TopMetal1 down the pair's middle to below the first row
    rect metal6 [expr {$xc - 1.5}] [expr {$yc - 9.8}] [expr {$xc + 1.5}] [expr {$yc + 9.8}]
    rect metal6 [expr {$xc - 1.0}] [expr {$yv5 - 0.9}] [expr {$xc + 1.0}] [expr {$yc - 9.0}]
    # the two bottom plates joined
    rect metal5 [expr {$xc - 0.5}] [expr {$yc - 10.6}] [expr {$xc + 0.5}] [expr {$yc + 10.6}]
    via via5 $xc $yv5 0.9
    rect metal5 [expr {$xc - 0.6}] [expr {$yv4 - 0.3}] [expr {$xc + 0.6}] [expr {$yv5 + 0.6}]
    via via4 $xc $yv4
    set ::drop($n) [list $xc $top]
}
# the vss plane under the five pairs whose bottom plate is vss (not under XCBP)
rect metal5 [expr {$x0 + $CP - 21.5}] [expr {$yC1 - 10.6}] [expr {$x0 + 2 * $CP + 21.5}] [expr {$yC2 + 10.6}]
rect metal5 [expr {$x0 + $CP / 2 - 21.5}] [expr {$yC2 - 10.6}] [expr {$x0 + 2.5 * $CP + 21.5}] [expr {$yC2 + 10.6}]
# vss and vbp (XCBP's bottom plate) down to channel 0
foreach {xc net} [list [expr {$x0 + $CP + 10.0}] vss [expr {$x0 - 10.0}] vbp] {
    rect metal5 [expr {$xc - 0.6}] [expr {$yv4 - 0.3}] [expr {$xc + 0.6}] [expr {$yC1 - 10.0}]
    via via4 $xc $yv4
    set ::drop($net) [list $xc $net]
}

# ---------------------------------------------------------------- channel tracks and links
proc base {n} {
    if {[string index $n end] eq "x"} {return [string range $n 0 end-1]}
    return $n
}
# every place on a track: ::tx(CH,NET) (drop2 records the device ends); here the west links (one
# Metal4 line for each net in more than one track), the decaps' drops, the divider's links and the
# labels
foreach key [array names ::trk] {
    lassign [split $key ,] ch n
    lappend ::keys([base $n]) $key
}
set xl 1.0
foreach n [lsort [array names ::keys]] {
    if {[llength $::keys($n)] < 2} continue
    set ::xlink($n) $xl
    foreach key $::keys($n) {lappend ::tx($key) $xl}
    set xl [expr {$xl + 1.0}]
}
if {$xl > $XB - 1.0} {error "too many links for the west margin"}
foreach key [array names ::drop] {
    lassign $::drop($key) xc net
    lappend ::tx(ch0,$net) $xc
}
foreach n {vmid vthi vtlo} {lappend ::tx(ch0,$n) [lindex $::lad($n) 0]}
lappend ::tx(ch0,vdd) $xvdd
lappend ::tx(ch2,dbot) $xdbot
lappend ::tx(ch2,vss) [expr {$XE - 1.0}]
set xlab [expr {$XB - 0.6}]
set labels {ch0 vdd ch0 vss ch0 pd ch0 vbn ch0 vbp ch0 vbtail ch0 vmid ch0 vthi ch0 vtlo ch1 n1 ch1 st ch2 nr}
foreach {ch n} $labels {lappend ::tx($ch,$n) $xlab}
# each track only as long as its places need (0.5 um past the last at either end)
foreach key [array names ::trk] {
    set xs [lsort -real $::tx($key)]
    set y $::trk($key)
    set h [expr {$::tw($key) / 2.0}]
    rect metal3 [expr {[lindex $xs 0] - 0.5}] [expr {$y - $h}] [expr {[lindex $xs end] + 0.5}] [expr {$y + $h}]
}
foreach n [array names ::xlink] {
    set xl $::xlink($n)
    set yl {}
    foreach key $::keys($n) {lappend yl $::trk($key)}
    set yl [lsort -real $yl]
    rect metal4 [expr {$xl - 0.25}] [expr {[lindex $yl 0] - 0.15}] [expr {$xl + 0.25}] [expr {[lindex $yl end] + 0.15}]
    foreach y $yl {via via3 $xl $y}
}
# the decaps' drops: Metal4 from each via4 down to its net's track in channel 0
foreach key [array names ::drop] {
    lassign $::drop($key) xc net
    set yt [ty ch0 $net]
    rect metal4 [expr {$xc - 0.25}] [expr {$yt - 0.15}] [expr {$xc + 0.25}] [expr {$yv4 + 0.15}]
    via via3 $xc $yt
}
# the divider's links: Metal4 from each tap to channel 0 (dbot to channel 2)
foreach n {vmid vthi vtlo} {
    lassign $::lad($n) xc yc
    set yt [ty ch0 $n]
    rect metal4 [expr {$xc - 0.25}] [expr {$yc - 0.15}] [expr {$xc + 0.25}] [expr {$yt + 0.15}]
    via via3 $xc $yc
    via via3 $xc $yt
}
rect metal4 [expr {$xvdd - 0.5}] [expr {$yvdd - 0.5}] [expr {$xvdd + 0.5}] [expr {[ty ch0 vdd] + 0.6}]
via via3 $xvdd $yvdd 0.71
via via3 $xvdd [ty ch0 vdd] 0.71
rect metal4 [expr {$xdbot - 0.5}] [expr {[ty ch2 dbot] - 0.6}] [expr {$xdbot + 0.5}] [expr {$ydb + 0.5}]
via via3 $xdbot $ydb 0.71
via via3 $xdbot [ty ch2 dbot] 0.71

# ---------------------------------------------------------------- labels
# the ports on their channel tracks, just west of the block; n1, st and nr too (bias_dc probes them)
foreach {ch n} $labels {lbl $n metal3 $xlab [ty $ch $n]}

puts "BLOCK: pmos east $XPE nmos east $XNE ch0top $ch0top bottom $YB divider $y0 .. $y11"
select top cell
save bias
gds write bias.gds
quit -noprompt
