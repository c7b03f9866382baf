* vtmon check: the window monitor's decisions and its kick-back, at one corner (a design deck, run with
* tools/sim.py CORNER benches/vtmon_check.spice RUNDIR, or after sim.prepare(corner, rundir, temp=T) for
* the other temperature end; not a sign-off bench).
* Clock as in the loop: the reference input (a 150 MHz pulse with 40 ps edges through 50 ohm) into a kit
* inv_2 and an inv_4, whose output ref_in clocks the monitor. vthi and vtlo come from the bias cell with
* its decaps (as in the loop); vtune is the loop filter's output node (lpf: R3 and C3 with its wire), its
* input held by a source at the level under test, so the monitor's kick on vtune is taken by C3 through R3
* as in the loop (the pump's output and C1/C2 make that input less stiff in the loop: the vtune kick here
* is a lower estimate). hi and lo each drive a kit inv_1 (the logic's input) with 5 fF of wire.
* Four runs, each from the operating point with vtune's source at: vthi + 10 mV (hi must be 1), vthi -
* 10 mV (hi 0), vtlo - 10 mV (lo 1), vtlo + 10 mV (lo 0). Each lasts 15 reference cycles; hi's and lo's
* lowest and highest levels over the last 8 (48 to 101 ns) give the decisions (a wrong or flipping
* decision, or a glitch, shows there), and the kick is the peak to peak of vthi, vtlo and vtune over the
* last 2 cycles.
* Prints per run: vtune's level, hi's and lo's lowest and highest level over the read window, the p-p
* of vthi, vtlo and vtune, and hi's and lo's 20-80% edge times where they switch.
.include "header.spice"
.include "cells.spice"
vdd vdd 0 {vdd}
vref refs 0 pulse(0 {vdd} 1n 40p 40p 3.29333n 6.66667n)
rref refs ref0 50
xir1 ref1 ref0 vdd 0 sg13g2_inv_2
xir2 ref ref1 vdd 0 sg13g2_inv_4
xbias 0 vbn vbp vbtail vmid vthi vtlo vdd 0 bias
* the bias cell's other loads: the VCO's tail mirror (m=8 copies of its diode) as in the pump bench
xtail tailx vbtail 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=8
rtail vdd tailx 1k
vset lin 0 0.6
xlpf lin vtune 0 lpf
cw_vt vtune 0 {15f*cap_cpara}
xvtmon vtune vthi vtlo ref hi lo vdd 0 vtmon
cw_hi hi 0 {5f*cap_cpara}
cw_lo lo 0 {5f*cap_cpara}
xhil hin hi vdd 0 sg13g2_inv_1
xlol lon lo vdd 0 sg13g2_inv_1
.options method=gear reltol=1e-3 chgtol=1e-16
.control
set wr_singlescale
op
let vh0 = v(vthi)
let vl0 = v(vtlo)
let l0 = vh0 + 0.01
let l1 = vh0 - 0.01
let l2 = vl0 - 0.01
let l3 = vl0 + 0.01
let x20 = 0.2 * v(vdd)
let x80 = 0.8 * v(vdd)
set lev0 = "$&l0"
set lev1 = "$&l1"
set lev2 = "$&l2"
set lev3 = "$&l3"
set v20 = "$&x20"
set v80 = "$&x80"
echo "bias: vthi $&vh0 vtlo $&vl0"
foreach lv $lev0 $lev1 $lev2 $lev3
  alter vset dc = $lv
  tran 5p 101n 0 10p
  meas tran hmin min v(hi) from=48n to=101n
  meas tran hmax max v(hi) from=48n to=101n
  meas tran lmin min v(lo) from=48n to=101n
  meas tran lmax max v(lo) from=48n to=101n
  meas tran thi_pp pp v(vthi) from=87.6667n to=101n
  meas tran tlo_pp pp v(vtlo) from=87.6667n to=101n
  meas tran vt_pp pp v(vtune) from=87.6667n to=101n
  meas tran vt_avg avg v(vtune) from=87.6667n to=101n
  meas tran thi_avg avg v(vthi) from=87.6667n to=101n
  meas tran tlo_avg avg v(vtlo) from=87.6667n to=101n
  meas tran hrise trig v(hi) val=$v20 rise=1 targ v(hi) val=$v80 rise=1
  meas tran hfall trig v(hi) val=$v80 fall=1 targ v(hi) val=$v20 fall=1
  meas tran lrise trig v(lo) val=$v20 rise=1 targ v(lo) val=$v80 rise=1
  meas tran lfall trig v(lo) val=$v80 fall=1 targ v(lo) val=$v20 fall=1
  echo "case $lv: vtune $&vt_avg vthi $&thi_avg vtlo $&tlo_avg hi $&hmin to $&hmax lo $&lmin to $&lmax"
  echo "case $lv: kick pp vthi $&thi_pp vtlo $&tlo_pp vtune $&vt_pp"
end
quit
.endc
.end
