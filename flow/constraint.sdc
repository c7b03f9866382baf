# uvula_ctrl: timing constraints for the OpenROAD flow (flow/config.mk), read at the slow and fast
# corners. Times in ns, loads in pF.
current_design uvula_ctrl

# ---- clocks
# clk_ref: the 150 MHz reference. The platform reads this literal line for ABC's target period.
set clk_period 6.667
create_clock -name clk_ref -period $clk_period [get_ports clk_ref]

# clk_fb: the divider's output, which clocks fb_count's counter (bcnt, gray) and ratio_fb's clk_fb
# side (the synchroniser q1, q2, q3, the copy nint_fb and frac_fb of N, the MASH 1-1-1's residues,
# carries and dn, and the ratio register). Its fastest rate is the oscillator's top over the
# smallest ratio the design allows: ratio_fb saturates N + dn to 20..29, so the divider divides by
# 20 at least; the oscillator's highest band reaches 3.70 to 3.98 GHz over the corners and both
# temperature ends (the vco bench's fmax_ghz, transistors (schematic), in the whole sign-off run of
# commit 5ea2e13), under the 4 GHz that fb_count's crossing argument takes. clk_fb: 4 GHz / 20 =
# 200 MHz at most.
set fb_period 5.0
create_clock -name clk_fb -period $fb_period [get_ports clk_fb]

# ---- 5% derate on every delay: late paths 5% slower, early paths 5% faster.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---- ports
# The APB port (psel, penable, pwrite, paddr, pwdata in; prdata, pready, pslverr out) is synchronous
# to clk_ref. prdata and pslverr are combinational (regs: decoded from psel, penable, pwrite, paddr and
# pwdata in the transfer's access phase, with the registers' flops of clk_ref), so their paths run from
# the input ports and from those flops; pready is a constant 1. The outputs to the analog and the
# status flags (band, fine, icp, preset, pd, lock, lol, cal_fail, cal_done) are flops of clk_ref.
# A fifth of the period is left to the logic outside the block on each side.
set io_pct 0.2
set ref_inputs [get_ports {psel penable pwrite paddr* pwdata*}]
set_input_delay [expr {$clk_period * $io_pct}] -clock clk_ref $ref_inputs
set ref_outputs [get_ports {prdata* pready pslverr band* fine* icp* preset pd lock lol cal_fail cal_done}]
set_output_delay [expr {$clk_period * $io_pct}] -clock clk_ref $ref_outputs
# ratio goes to the divider, which takes it after its own output edge: timed on clk_fb.
set_output_delay [expr {$fb_period * $io_pct}] -clock clk_fb [get_ports {ratio*}]
set_load 0.010 [all_outputs]

# hi and lo come from vtmon, clocked by the monitor's own comparator clock: asynchronous to clk_ref.
# Each goes to the first of two flops (hi1, hi2 and lo1, lo2 in uvula_ctrl) and nowhere else, so no
# timing path from these ports is meaningful; the second flop gives a metastable first one a full
# clk_ref period to resolve.
set_false_path -from [get_ports {hi lo}]

# rst_n is asynchronous and active low. It reaches only the two reset synchronisers (rst_sync: the
# flops r1 and rst_sync_n of u_rst_ref and u_rst_fb), which assert at once and release two edges of
# their own clock after rst_n rises, so rst_n has no timing relation to either clock. The domains'
# synchronised resets (rst_ref_n, rst_fb_n) are flops of their own clock and are timed (recovery
# and removal) as usual.
set_false_path -from [get_ports rst_n]

# ---- the two clock domains' crossings (clk_ref and clk_fb are unrelated: the divider's output
# moves against the reference by the loop's phase error and the MASH's ratio steps)
# Every path between the domains ends at one of the registers below; each is given a datapath bound
# of one clk_fb period (the shorter period), counted from the launching flop's clock pin without
# either clock's tree latency, and no hold check, since the two clocks have no edge relation: what
# makes each crossing safe is the RTL's synchroniser or handshake, and the bound keeps the arrival
# within the time that argument assumes. Any other path between the domains stays timed as a
# synchronous path, and would show as a failure.
set xing_max $fb_period

# clk_fb -> clk_ref, fb_count: the edge count crosses as a Gray code (gray, whose top bit synthesis
# merges with bcnt[3]) into the first synchroniser flops s1. Only one bit changes at each clk_fb
# edge, so s1 takes the old or the new count, never a mix, as long as each bit's change reaches s1
# within one clk_fb period of the edge that launched it (the bound).
set fb_to_ref_gray [get_cells {u_fb_count.s1*}]
set_max_delay -ignore_clock_latency -from [get_clocks clk_fb] -to $fb_to_ref_gray $xing_max
set_false_path -hold -from [get_clocks clk_fb] -to $fb_to_ref_gray

# clk_fb -> clk_ref, ratio_fb: the acknowledge q3, a single-bit toggle, into the two flops a1, a2.
set fb_to_ref_ack [get_cells {u_ratio.a1*}]
set_max_delay -ignore_clock_latency -from [get_clocks clk_fb] -to $fb_to_ref_ack $xing_max
set_false_path -hold -from [get_clocks clk_fb] -to $fb_to_ref_ack

# clk_ref -> clk_fb, ratio_fb: the request req, a single-bit toggle, into the two flops q1, q2.
set ref_to_fb_req [get_cells {u_ratio.q1*}]
set_max_delay -ignore_clock_latency -from [get_clocks clk_ref] -to $ref_to_fb_req $xing_max
set_false_path -hold -from [get_clocks clk_ref] -to $ref_to_fb_req

# clk_ref -> clk_fb, ratio_fb: N (hold_nint, hold_frac: 25 quasi-static bits) into nint_fb and
# frac_fb. hold changes only at the clk_ref edge that toggles req, and stays until the acknowledge
# has come back through a1 and a2; the clk_fb side loads it at the edge after q2 has changed, at
# least two clk_fb periods after q1 took the toggle, so each bit has had two periods (more than the
# bound) to settle, and is still held for two clk_ref edges after it is loaded (no hold relation).
set ref_to_fb_n [get_cells {u_ratio.nint_fb* u_ratio.frac_fb*}]
set_max_delay -ignore_clock_latency -from [get_clocks clk_ref] -to $ref_to_fb_n $xing_max
set_false_path -hold -from [get_clocks clk_ref] -to $ref_to_fb_n
