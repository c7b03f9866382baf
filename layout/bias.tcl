# bias: the bias cell of UVULA-TICK (xschem/bias.sch), drawn in Magic for IHP SG13G2.
# Run by `make layout` in build/layout; writes bias.mag and bias.gds.
#
# Floor plan (x to the east, y to the north; um):
#   top      the decaps: six pairs of cap_cmim 20u x 20u (the schematic's m=2 each), two rows of
#            three pairs, TopMetal1 top plates, Metal5 bottom plates (one vss plane under the five
#            pairs whose bottom plate is vss; the vbp pair, top plate vdd, has its own plate).
#            Each pair's top plate, the vss plane and the vbp pair's bottom plate drop on Metal4
#            into channel 0.
#   ch0      Metal3 tracks: the pmos gates (vbp, pd, pdb) and the nets the decaps and the divider
#            reach (vbn, vbtail, vmid, vthi, vtlo, vdd, vss).
#   pmos row the mirror array (MP1..MP4, 8u/2u fingers throughout) on three diffusions side by
#            side, each in its own ring: west a 10-finger pmos of 16u units (two fingers around
#            their own drain): a dummy unit, MP3 MP4 MP4 MP3; in the middle the core quad, MP1 MP2
#            MP2 MP1 as four fingers on the strips n1 vdd vbp vdd n1 (MP1 the two end fingers,
#            their drain strips joined on channel 1's n1 track; MP2 the two middle ones around
#            their shared drain; 16u each); east MP3 MP4 MP4 MP3, a dummy unit. Mirror-symmetric,
#            so every device's centroid is the quad's middle: MP1/MP2 common-centroid, MP3 and MP4
#            about them. The quad has a diffusion of its own because its strips can't continue a
#            run of units whose every second strip is vdd (a finger from a unit's vdd strip to n1
#            would be a third MP1 finger), and no dummy finger, since its end strips are n1 and a
#            dummy there would be a device the schematic does not have; the dummy units' gates,
#            drains and sources are all on vdd. Then MPPD, MPI, MPS.
#            Why 8u fingers: vbp is MP2's gate at the core's current, and the pump's pmos units
#            that copy it are single 16u/2u fingers (layout/cp.tcl). In the kit's pmos model a
#            narrower finger carries more current per um at the same gate voltage (16u/2u at
#            typical, -40 C, vgs -0.628 V, vds -0.6 V: 25.79 uA as one finger, 26.56 as two of 8u,
#            27.39 as four of 4u), so the narrower MP2's fingers, the nearer vdd vbp sits and the
#            less a pump unit gives. 8u is the widest finger that leaves MP1 and MP2 (16u each) the
#            two fingers apiece that common-centroid needs: vbp 0.5719 V at typical, -40 C on the
#            capacitance-only extraction, 0.5682 V on the schematic, 0.5759 V with 4u fingers.
#            MP3 and MP4 have MP2's finger width, so that they copy its current 4:1 whatever that
#            effect. MP1's fingers lie at the ends of the quad's diffusion and MP2's inside it: the
#            kit's model has no diffusion-length (stress) term, so no simulation here weighs that.
#   ch1      upper tracks: the pmos sources and drains; lower tracks: the nmos gates.
#   nmos row MNT and MNB (4 fingers between two dummy fingers, all of a dummy's terminals on vss)
#            next to the cell's vss entry; MN2 (2 fingers), MN1, MN2 (2 fingers) (MN2 = 4 x MN1,
#            common-centroid, 8u/2u fingers; no dummies, since every end strip of these three is
#            on n1, nr or vbp and a dummy there would be a device the schematic does not have); RC
#            standing upright beside them; the small power-down and start-up devices; MNDV (28
#            fingers).
#   ch2      Metal3 tracks: the nmos sources and drains (vss and dbot wide); the divider's return
#            vssd in line with vss, east of where the core's vss track ends.
#   east     the divider: 24 rppd units 14u x 4u, `bar 0`, two columns of twelve straight bars in
#            series (neighbouring units' guard rings overlap), vdd at the top of the west column,
#            down to vmid at the bottom, across, and up the east column to dbot at its top; vthi
#            and vtlo tap the same place two units above vmid in either column (the ratio points
#            10, 12, 14 of 24).
#   west     Metal4 links between the channels, one for each net that is in more than one (vdd and
#            vss 2 um wide, the others 0.5 um).
# Channels: one Metal3 track a net, 0.4 um wide but for vdd and vss (2 um in channel 0, 3 um in
# channels 1 and 2), vmid in channel 0 and dbot (1.2 um), each only as long as its vias need; a
# device's end reaches its track on Metal2 straight down (sources, drains, guard rings) or up
# (gates), crossing the other tracks, through one via2 cut on a 0.4 um track and a column of them on
# a wide one (2 on 1.2 um, 6 on 3 um); a source strip on vdd or vss of a device of l >= 0.5 um (the
# mirror array, MN1, MNB, MNT, MPS; not the strip beside the guard ring's drop) goes down on Metal2
# 0.5 um wide, every other end 0.2 um.
# Supplies: vdd and vss come in on the core's own tracks, at their west ends (the labels): vdd on
# channel 1's (the pmos sources), vss on channel 2's (the nmos sources and rings but MNDV's). The
# divider's 0.6 mA never runs on those two tracks: vdd reaches its top from the entry by the west
# vdd link, channel 0's vdd track and a 1 um Metal4 riser; its current returns through MNDV onto
# vssd, up a 2 um Metal4 riser east of the block onto channel 0's vss track, west along it and
# down the west vss link to the vss entry, where the core's vss track begins. A 2 um link or riser
# joins a wide track through a via3 array (3 x 6 cuts on a 3 um track, 3 x 3 on a 2 um one); the
# west links lie west of the labels. dbot runs from the east column's top to MNDV on Metal4 and
# Metal3 1 to 1.2 um wide.
# Signal flow: the outputs' diodes MNT and MNB at the west end of the nmos row, the core (mirror
# array, MN1/MN2, RC) beside them and above, the switches east, the divider east of the block,
# the decaps north. Ports and the probed internal nets n1, st and nr are labelled on their Metal3
# tracks just west of the block.
# Every device is drawn with its generator's guard ring (ntap on vdd for pmos, ptap on vss for
# nmos and rppd): a tap within a few um of every device (LU.a/LU.b), and one substrate ground, vss
# (MNDV's ring and the divider's on vssd). MOS sources and drains leave south on Metal2, gates
# north.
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
# a contact area s wide and t tall (t defaults to s) centred at (x, y); Magic fills it with cuts
# 0.41 um apart (one for 0.3, two for 0.71 or 0.8, six for 2.6), or 0.48 um apart where the area
# exceeds 1.42 um both ways (1.6 x 1.6: 3 x 3, 1.6 x 2.6: 3 x 6)
proc via {type x y {s 0.3} {t ""}} {
    if {$t eq ""} {set t $s}
    set h [expr {$s / 2.0}]
    set v [expr {$t / 2.0}]
    rect $type [expr {$x - $h}] [expr {$y - $v}] [expr {$x + $h}] [expr {$y + $v}]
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
# a device with NDW dummy fingers at the west end of its own diffusion and NDE (default NDW) at
# the east end (drawn with conn_gates 0): Metal1 joins the top gate contacts of fingers
# NDW .. nf-1-NDE; each end finger's bottom gate contact goes to the guard ring, so a dummy's gate
# is on the ring's net (its outer strip is wired by the caller)
proc dummies {name inset ndw {nde ""}} {
    if {$nde eq ""} {set nde $ndw}
    lassign $::ctr($name) x y
    set w [dict get $::par($name) w]
    set l [dict get $::par($name) l]
    set nf [dict get $::par($name) nf]
    set pitch [expr {$l + 0.38}]
    set f1 [expr {$x + ($ndw + 0.5 - $nf / 2.0) * $pitch}]
    set f2 [expr {$x + ($nf - $nde - 0.5 - $nf / 2.0) * $pitch}]
    set g [expr {$y + $w / 2.0 + 0.14}]
    rect metal1 [expr {$f1 - $l / 2.0}] $g [expr {$f2 + $l / 2.0}] [expr {$g + 0.16}]
    set yr [expr {[lindex $::bb($name) 1] + $inset}]
    set ends {}
    for {set k 0} {$k < $ndw} {incr k} {lappend ends $k}
    for {set k 0} {$k < $nde} {incr k} {lappend ends [expr {$nf - 1 - $k}]}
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

# channel tracks: set ::trk(CH,NET) = y; ::tw(CH,NET) = width; stacked from y0 going down, 0.7 um
# apart; WIDE gives the nets whose track is wider than 0.4 um, with their widths
proc tracks {ch y0 nets {wide {}}} {
    set y $y0
    foreach n $nets {
        set w 0.4
        if {[dict exists $wide $n]} {set w [dict get $wide $n]}
        set y [expr {$y - $w / 2.0}]
        set ::trk($ch,$n) $y
        set ::tw($ch,$n) $w
        set y [expr {$y - $w / 2.0 - 0.7}]
    }
    return $y
}
proc ty {ch net} {return $::trk($ch,$net)}
# the height of a via column on a track: one cut on a 0.4 um track, else as many as its width holds
proc vcol {ch net} {
    set w $::tw($ch,$net)
    if {$w < 1.0} {return 0.3}
    return [expr {$w - 0.4}]
}

# Metal2 from (x, y1) to the track of NET in channel CH, with the via2 column on the track
proc drop2 {x y1 ch net {w 0.2}} {
    set yt [ty $ch $net]
    set vh [vcol $ch $net]
    lappend ::tx($ch,$net) $x
    set h [expr {$w / 2.0}]
    if {$yt < $y1} {
        rect metal2 [expr {$x - $h}] [expr {$yt - $vh / 2.0}] [expr {$x + $h}] $y1
    } else {
        rect metal2 [expr {$x - $h}] $y1 [expr {$x + $h}] [expr {$yt + $vh / 2.0}]
    }
    via via2 $x $yt 0.3 $vh
}
# source/drain strip k of NAME to NET's track in channel CH; a supply strip of a device of
# l >= 0.5 um (fingers 0.88 um apart or more) on Metal2 0.5 um wide, the others 0.2 um (and
# strip 0, whose drop runs beside the guard ring's)
proc sd {name k ch net} {
    set w 0.2
    if {$k > 0 && $net in {vdd vss vssd} && [dict get $::par($name) l] >= 0.5} {set w 0.5}
    drop2 [strip $name $k] [expr {[sdbot $name] + 0.3}] $ch $net $w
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
# the mirror array: MP3/MP4 west (a dummy unit, then MP3 MP4 MP4 MP3), the core quad MP1 MP2 MP2
# MP1 on its own diffusion, MP3/MP4 east (MP3 MP4 MP4 MP3, a dummy unit); 8u/2u fingers throughout
row sg13_lv_pmos PMW 8 2 10 $YP 0
row sg13_lv_pmos PMC 8 2 4 $YP
row sg13_lv_pmos PME 8 2 10 $YP 0
row sg13_lv_pmos MPPD 1 0.13 1 $YP
row sg13_lv_pmos MPI 1 0.13 1 $YP
row sg13_lv_pmos MPS 0.5 10 1 $YP
set XPE $x

# channel 0 above the pmos row, channel 1 below it
set ptop -1e9; set pbot 1e9
foreach n {PMW PMC PME MPPD MPI MPS} {
    lassign $::bb($n) x1 y1 x2 y2
    set ptop [expr {max($ptop, $y2)}]; set pbot [expr {min($pbot, $y1)}]
}
# channel 0's tracks stacked down from its top; its lowest lies 3.0 um above the pmos row (room for
# the gate vias). vdd and vss there carry the divider's current alone (2 um wide); in channels 1
# and 2 they carry the core's (3 um). vmid (1.2 um) carries the filter's charge in preset, so its
# route from the divider to the port is wide (the divider's own output resistance is about 0.5 kohm)
set CH0 {vtlo vthi vmid vbtail vbn vss vdd pdb pd vbp}
set W0 {vss 2.0 vdd 2.0 vmid 1.2}
set h0 0.0
foreach n $CH0 {
    set h0 [expr {$h0 + ([dict exists $W0 $n] ? [dict get $W0 $n] : 0.4) + 0.7}]
}
set ch0top [expr {$ptop + 2.3 + $h0}]
tracks ch0 $ch0top $CH0 $W0
set y [tracks ch1 [expr {$pbot - 1.2}] {vdd n1 vbp vbn vbtail pdb st} {vdd 3.0}]
set y [tracks ch1 [expr {$y - 0.3}] {n1x vbnx vbtailx pdx pdbx stx}]

# nmos row
set ntop [expr {$y - 1.2}]
set YN [expr {$ntop - 9.42}]
set x $XB
# the outputs' diodes first, next to the cell's vss entry (west): MNT, then MNB (4 fingers
# between two dummy fingers)
row sg13_lv_nmos MNT 5 0.5 1 $YN
row sg13_lv_nmos MNB 8 2 6 $YN 0
# the core: MN2 (four 8u/2u fingers) in two halves either side of MN1 (one 8u/2u finger); no
# dummies (each end strip of these three is on n1, nr or vbp, so a dummy there would be a device
# that the schematic does not have)
row sg13_lv_nmos MN2A 8 2 2 $YN
row sg13_lv_nmos MN1 8 2 1 $YN
row sg13_lv_nmos MN2B 8 2 2 $YN
# RC (rppd 1u x 16.5u, MN2's source resistor) upright beside the core
set p [dict create w 1 l 16.5 bar 0]
dev rppd RC 0 $YN $p
lassign $::bb(RC) x1 y1 x2 y2
set dx [expr {$x - $x1}]
move e ${dx}um
set ::ctr(RC) [list $dx $YN]
set ::bb(RC) [list [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2]
set x [expr {$x2 + $dx + $::GAP}]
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
foreach n {MNT MNB MN2A MN1 MN2B RC MNTD MNBD MNPD MNI MNS MNSD MNIV MNDV} {
    lassign $::bb($n) x1 y1 x2 y2
    set nbot [expr {min($nbot, $y1)}]
}
set y [tracks ch2 [expr {$nbot - 1.2}] {vss n1 vbp nr vbn vbtail pdb st dbot} {vss 3.0 dbot 1.2}]
set YB $y
# vssd: the divider's own return (MNDV's sources and ring, the resistors' rings), a separate track
# in line with the core's vss track, east of where that one ends
set ::trk(ch2,vssd) $::trk(ch2,vss)
set ::tw(ch2,vssd) $::tw(ch2,vss)

# ---------------------------------------------------------------- pmos wiring
# mirror array, west and east parts: strips even = vdd (sources); odd strip 2u+1 = drain of unit
# u (two 8u fingers, 16u): west a dummy unit, MP3 MP4 MP4 MP3; east MP3 MP4 MP4 MP3, a dummy unit
foreach {n units ndw nde} {PMW {vdd vbn vbtail vbtail vbn} 2 0 PME {vbn vbtail vbtail vbn vdd} 0 2} {
    set nf [dict get $::par($n) nf]
    if {[llength $units] * 2 != $nf} {error "the units of $n do not fill it"}
    for {set k 0} {$k <= $nf} {incr k 2} {sd $n $k ch1 vdd}
    for {set u 0} {$u < [llength $units]} {incr u} {sd $n [expr {2 * $u + 1}] ch1 [lindex $units $u]}
    gate $n ch0 vbp -1.19
    gate $n ch0 vbp 1.19
    ring $n ch1 vdd 0.46
    dummies $n 0.46 $ndw $nde
}
# the core quad, strips D1 S D2 S D1: n1 vdd vbp vdd n1 (MP1 the two end fingers, their drain
# strips joined on channel 1's n1 track; MP2 the two middle fingers around their shared drain)
foreach k {0 4} {sd PMC $k ch1 n1}
foreach k {1 3} {sd PMC $k ch1 vdd}
sd PMC 2 ch1 vbp
gate PMC ch0 vbp -1.19
gate PMC ch0 vbp 1.19
ring PMC ch1 vdd 0.46
# MPPD: drain vbp, gate pdb; MPI: drain pdb, gate pd; MPS: drain st, gate pd (all sources vdd)
foreach {n d g} {MPPD vbp pdb MPI pdb pd MPS st pd} {
    sd $n 0 ch1 $d
    sd $n 1 ch1 vdd
    gate $n ch0 $g
    ring $n ch1 vdd 0.46
}

# ---------------------------------------------------------------- nmos wiring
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
# MNDV: even strips vssd, odd strips dbot
for {set k 0} {$k <= 28} {incr k} {
    if {$k % 2 == 0} {sd MNDV $k ch2 vssd} else {sd MNDV $k ch2 dbot}
}
gate MNDV ch1 pdbx
ring MNDV ch2 vssd
# RC: its south head to nr, its north head to its guard ring (vss)
lassign $::ctr(RC) xc yc
rect metal2 [expr {$xc - 0.3}] [expr {[ty ch2 nr] - 0.15}] [expr {$xc + 0.3}] [expr {$yc - 8.4}]
via via2 $xc [ty ch2 nr]
lappend ::tx(ch2,nr) $xc
rect metal1 [expr {$xc - 0.3}] [expr {$yc + 8.45}] [expr {$xc + 0.3}] [expr {$yc + 9.3}]
ring RC ch2 vss


# ---------------------------------------------------------------- the divider, east
# XR: the divider's return, Metal4 from its vssd track up to channel 0's vss track
set XE [expr {max($XPE, $XNE) + 2.5}]
set XR [expr {$XE - 1.5}]
set xdbot [expr {$XE + 1.0}]
set xvdd  [expr {$XE + 2.6}]
set xthi  [expr {$XE + 4.0}]
set xtlo  [expr {$XE + 5.0}]
set xmid  [expr {$XE + 6.2}]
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
rect metal3 [expr {$xmid - 0.5}] [expr {$yv - 0.5}] [expr {$xA - 5.6}] [expr {$yv + 0.5}]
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
# the divider's guard rings (vss): a tab off the west column's west side onto the vssd track
set yg [ty ch2 vssd]
set xg [expr {$xA - 7.56}]
if {$yg < $y0 - 2.5 || $yg > $y11 + 2.5} {error "the vssd track misses the divider's west side"}
rect metal1 [expr {$xg - 0.9}] [expr {$yg - 0.4}] $xg [expr {$yg + 0.4}]
via via1 [expr {$xg - 0.6}] $yg
via via2 [expr {$xg - 0.6}] $yg 0.3 [vcol ch2 vssd]
rect metal2 [expr {$xg - 0.9}] [expr {$yg - 0.3}] [expr {$xg - 0.3}] [expr {$yg + 0.3}]
lappend ::tx(ch2,vssd) [expr {$xg - 0.6}]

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
# Metal4 line for each net in more than one track: vdd and vss 2 um wide, the others 0.5 um), the
# decaps' drops, the divider's links and the labels
foreach key [array names ::trk] {
    lassign [split $key ,] ch n
    lappend ::keys([base $n]) $key
}
set xl 0.75
foreach n [lsort [array names ::keys]] {
    if {[llength $::keys($n)] < 2} continue
    set w [expr {$n in {vdd vss} ? 2.0 : 0.5}]
    set ::xlink($n) [expr {$xl + $w / 2.0}]
    set ::lw($n) $w
    foreach key $::keys($n) {lappend ::tx($key) $::xlink($n)}
    set xl [expr {$xl + $w + 0.5}]
}
set xlab [expr {$XB - 0.6}]
if {$xl > $xlab - 0.5} {error "too many links for the west margin"}
foreach key [array names ::drop] {
    lassign $::drop($key) xc net
    lappend ::tx(ch0,$net) $xc
}
foreach n {vmid vthi vtlo} {lappend ::tx(ch0,$n) [lindex $::lad($n) 0]}
lappend ::tx(ch0,vdd) $xvdd
lappend ::tx(ch0,vss) $XR
lappend ::tx(ch2,dbot) $xdbot
lappend ::tx(ch2,vssd) $XR
# the ports (and n1, st, nr, which bias_dc probes), just west of the block: vdd and vss on the
# core's own tracks (channel 1's vdd, channel 2's vss), where the cell's supplies come in
set labels {ch1 vdd ch2 vss ch0 pd ch0 vbn ch0 vbp ch0 vbtail ch0 vmid ch0 vthi ch0 vtlo ch1 n1 ch1 st ch2 nr}
foreach {ch n} $labels {lappend ::tx($ch,$n) $xlab}
# each track only as long as its places need (0.5 um past the last at either end)
foreach key [array names ::trk] {
    set xs [lsort -real $::tx($key)]
    set y $::trk($key)
    set h [expr {$::tw($key) / 2.0}]
    set ::tx1($key) [expr {[lindex $xs 0] - 0.5}]
    set ::tx2($key) [expr {[lindex $xs end] + 0.5}]
    rect metal3 $::tx1($key) [expr {$y - $h}] $::tx2($key) [expr {$y + $h}]
}
if {$::tx1(ch2,vssd) - $::tx2(ch2,vss) < 1.0} {error "the vssd track runs into the core's vss track"}
# a via3 on a track: one cut on a 0.4 um track, else an array as wide as the link and as tall as
# the track hold
proc via3on {key x w} {
    if {$::tw($key) < 1.0 || $w < 1.0} {
        via via3 $x $::trk($key)
    } else {
        via via3 $x $::trk($key) [expr {$w - 0.4}] [expr {$::tw($key) - 0.4}]
    }
}
foreach n [array names ::xlink] {
    set xl $::xlink($n)
    set h [expr {$::lw($n) / 2.0}]
    set yl {}
    foreach key $::keys($n) {lappend yl [list $::trk($key) $key]}
    set yl [lsort -real -index 0 $yl]
    set k1 [lindex $yl 0 1]
    set k2 [lindex $yl end 1]
    rect metal4 [expr {$xl - $h}] [expr {$::trk($k1) - $::tw($k1) / 2.0}] [expr {$xl + $h}] [expr {$::trk($k2) + $::tw($k2) / 2.0}]
    foreach e $yl {via3on [lindex $e 1] $xl $::lw($n)}
}
# the decaps' drops: Metal4 from each via4 down to its net's track in channel 0
foreach key [array names ::drop] {
    lassign $::drop($key) xc net
    set yt [ty ch0 $net]
    rect metal4 [expr {$xc - 0.25}] [expr {$yt - 0.15}] [expr {$xc + 0.25}] [expr {$yv4 + 0.15}]
    via via3 $xc $yt
}
# the divider's links: Metal4 from each tap to channel 0 (dbot to channel 2); vmid's 1 um wide
# through 2 x 2 via3 cuts at either end, vthi's and vtlo's 0.5 um through one
foreach {n h s} {vmid 0.5 0.71 vthi 0.25 0.3 vtlo 0.25 0.3} {
    lassign $::lad($n) xc yc
    set yt [ty ch0 $n]
    rect metal4 [expr {$xc - $h}] [expr {$yc - $s / 2.0}] [expr {$xc + $h}] [expr {$yt + $s / 2.0}]
    via via3 $xc $yc $s
    via via3 $xc $yt $s
}
rect metal4 [expr {$xvdd - 0.5}] [expr {$yvdd - 0.5}] [expr {$xvdd + 0.5}] [expr {[ty ch0 vdd] + 1.0}]
via via3 $xvdd $yvdd 0.71
via3on ch0,vdd $xvdd 1.0
rect metal4 [expr {$xdbot - 0.5}] [expr {[ty ch2 dbot] - 0.6}] [expr {$xdbot + 0.5}] [expr {$ydb + 0.5}]
via via3 $xdbot $ydb 0.71
via via3 $xdbot [ty ch2 dbot] 0.71
# the divider's return: Metal4 2 um wide from its vssd track to channel 0's vss track
rect metal4 [expr {$XR - 1.0}] [expr {[ty ch2 vssd] - $::tw(ch2,vssd) / 2.0}] [expr {$XR + 1.0}] [expr {[ty ch0 vss] + $::tw(ch0,vss) / 2.0}]
via3on ch2,vssd $XR 2.0
via3on ch0,vss $XR 2.0

# ---------------------------------------------------------------- labels
foreach {ch n} $labels {lbl $n metal3 $xlab [ty $ch $n]}

puts "BLOCK: pmos east $XPE nmos east $XNE ch0top $ch0top bottom $YB divider $y0 .. $y11"
puts "TRACKS: ch2 vss $::tx1(ch2,vss) .. $::tx2(ch2,vss), vssd $::tx1(ch2,vssd) .. $::tx2(ch2,vssd); ch1 vdd $::tx1(ch1,vdd) .. $::tx2(ch1,vdd); ch0 vss $::tx1(ch0,vss) .. $::tx2(ch0,vss), vdd $::tx1(ch0,vdd) .. $::tx2(ch0,vdd)"
foreach n [lsort [array names ::xlink]] {puts "LINK $n x $::xlink($n) w $::lw($n)"}
select top cell
save bias
gds write bias.gds
quit -noprompt
