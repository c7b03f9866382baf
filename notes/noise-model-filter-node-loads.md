# Noise model: G(s) had the filter cell alone, without the loads on its two nodes

**Seen:** the jitter estimate's G(s) took the lpf cell's fitted R1, C1, C2, R3, C3 (an .ac of the cell
alone): C3 (1.026 pF at slow) without the varactor, the window monitor's input and vtune's wire, C1
(1.174 pF) without the pump's output and its wire, although the loop has them all on those nodes.
**Measured** (`signoff sim signoff/pll.toml model --corner slow` at commit b72f1cf; transistors): on
vtune the oscillating VCO's mean load 339 fF (tools/vco_noise.py: a 10 mV sine at 500 MHz on vtune
against the same run without it; 5 to 20 mV at 200 and 500 MHz agreed within 0.4%), the window
monitor's input and vtune's 15 fF wire 25 fF (an .ac), together 364 fF; on the filter's input the idle
pump's output and its 15 fF wire 213 fF. The VCO at rest, in an .ac at its operating point, puts 387
fF on vtune (a design run: tools/loop_noise.py's load deck with the VCO on the driven node): an .ac
would overstate its load by 48 fF. With the loads the operating point's phase margin is 64.3 deg
(68.7 the cell alone), the closed loop's bandwidth 1.70 MHz (1.64), the crossover 1.05 MHz (1.08); the
R3-C3 pole, 10.6 MHz for the cell, sits at 7.8 MHz, and the MASH's share falls from 0.331 to 0.243 ps.

**Fix:** model/loop_design.py's with_loads adds the two loads (C1 + c_in, C3 + c_vtune); model/noise.py
builds G(s), HP and LP of every source from the filter so loaded and reports the operating point's
fc, pm and bw both ways. **Open:** the model bench's bw_mhz and pm_deg rows and the edge-by-edge model
(pll_model's linear_view and LoopModel, on params' filter) still use the cell alone.
