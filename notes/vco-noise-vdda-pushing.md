# VCO noise: the supply's pushing was not in the jitter estimate

**Seen:** the estimate held vdda ideal and said nothing of the supply noise the IP needs, while the
VCO's tank and varactor sit on vdda through the coil's centre tap.
**Measured** (slow, 105 C, band 27, fine 8, vtune 0.537 V; transistors (schematic)): the VCO's supply
alone offset by +-10 mV moved its frequency by -89.3 MHz/V (a design run: tools/vco_noise.py's state
deck of commit 0811431 with the VCO's supply source alone offset); the VCO's and the bias cell's supply together,
as vdda feeds both in the loop, -91.3 MHz/V (tools/vco_noise.py's vn_vdda_hi and vn_vdda_lo in
`signoff sim signoff/pll.toml model --corner slow` at commit b72f1cf). At a white supply noise of
S_v, the output's S_phi = kvdda^2 S_v / f^2 through the loop's high-pass: 0.058 ps for every 10
nV/sqrt(Hz) (model estimate).

**Fix:** tools/vco_noise.py measures kvdda_hz_per_v (two 12 ns transients, about 14 s each at slow);
model/noise.py carries the supply at SUPPLY_NOISE_V_RTHZ = 20 nV/sqrt(Hz), white from 10 kHz to 75
MHz, stated as the IP's requirement on vdda: 0.116 ps of the 0.511 ps total at slow. **Open:** the
pump's, the divider's and the detector's supply sensitivities (vdda and vddd) are not in the estimate.
