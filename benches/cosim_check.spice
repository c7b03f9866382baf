* cosim_check: the MASH ratio register (mash_ratio, Icarus Verilog in ngspice's d_cosim) clocked by a kit
* CMOS clock, driving four kit buffers as a synthesised block would. 150 MHz, fraction 314573/2^20 (N = 24.3).
*
* Run (about 12 minutes, 1000 fb cycles at a 5 ps step; writes a 245 MB waveform into RUNDIR):
*   make rtl && mkdir -p RUNDIR && cp build/rtl/mash_ratio.vvp RUNDIR/
*   python3 tools/sim.py typical benches/cosim_check.spice RUNDIR
* The compiled file must sit in the folder ngspice runs in, under a lower-case name (ngspice lowers the
* case of the path in sim_args).
*
* Recipe for a deck that runs the logic in d_cosim:
* - adc_bridge on every analog input: in_low = in_high = vdd/2 (between two different thresholds the bridge
*   outputs UNKNOWN, and a 0 -> x -> 1 edge clocks the Verilog twice); rise/fall delays set (10 ps here,
*   never the 1 ns default).
* - d_cosim: inputs in the module's port order (clk_fb, rst_n), outputs MSB first (ratio[3] .. ratio[0]);
*   its own delay set (10 ps), never the 1 ns default that would answer a cycle late.
* - dac_bridge into kit buffers (sg13g2_buf_1 at vdd), whose outputs are the ratio nets.
* - rst_n from the bench: high at t = 0, low at 0.25 ns (d_cosim starts every input at 0, so without a
*   falling edge the asynchronous reset would wait for the first clock), released after a few fb cycles.
* Measured in this deck (typical corner): ratio sequence equal to the Icarus bench for 1001 cycles, mean
* 8.2987; fb rising edge (vdd/2) to ratio buffer output (vdd/2) 108.5 .. 110.4 ps, within 10 % of vdd
* of the final value by 158 ps.
.include header.spice
.option method=trap
.param tclk={1/150e6}

Vdd vdd 0 {vdd}
* Clock: pulse source with 40 ps edges through 50 ohm into a kit inverter; fb is the CMOS clock.
Vclk clk_src 0 pulse(0 {vdd} 1n 40p 40p {tclk/2-40p} {tclk})
Rclk clk_src clk_in 50
Xclk fb clk_in vdd 0 sg13g2_inv_1
Xfbload fbl fb vdd 0 sg13g2_inv_1
Cfb fb 0 {2f*cap_cpara}
* Reset from the bench: a falling edge at 0.25 ns clears every register at once (Icarus sees no edge on an
* input that starts low), then released between the third and fourth fb edges.
Vrst rst_n 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0 22n 0 22.05n {vdd})

* ---- d_cosim hookup (the loop bench repeats these lines) ----
Afbin [fb rst_n] [fb_d rst_n_d] mash_adc
.model mash_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
Amash [fb_d rst_n_d] [r3_d r2_d r1_d r0_d] mash_vlog
.model mash_vlog d_cosim(simulation="ivlng" sim_args=["mash_ratio.vvp"] delay=10p)
Aout [r3_d r2_d r1_d r0_d] [r3_a r2_a r1_a r0_a] mash_dac
.model mash_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=40p t_fall=40p)
Xb3 ratio3 r3_a vdd 0 sg13g2_buf_1
Xb2 ratio2 r2_a vdd 0 sg13g2_buf_1
Xb1 ratio1 r1_a vdd 0 sg13g2_buf_1
Xb0 ratio0 r0_a vdd 0 sg13g2_buf_1
* ---- end of hookup ----
* Load: a wire and one gate input on each ratio net.
Xl3 l3 ratio3 vdd 0 sg13g2_inv_1
Xl2 l2 ratio2 vdd 0 sg13g2_inv_1
Xl1 l1 ratio1 vdd 0 sg13g2_inv_1
Xl0 l0 ratio0 vdd 0 sg13g2_inv_1
Cw3 ratio3 0 {5f*cap_cpara}
Cw2 ratio2 0 {5f*cap_cpara}
Cw1 ratio1 0 {5f*cap_cpara}
Cw0 ratio0 0 {5f*cap_cpara}

.control
tran 5p 6.7u 0 5p
wrdata cosim_check.txt v(fb) v(ratio3) v(ratio2) v(ratio1) v(ratio0)
.endc
.end
