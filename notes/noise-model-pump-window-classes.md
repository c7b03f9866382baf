# Noise model: the pump's noise was weighted by the duty for every device

**Seen:** model/noise.py weighted the pump's on-state noise current (up and dn both on) by the duty
d = 0.066 for every device, the pump's and the bias cell's alike, and called that exact for the white
part. The on-state deck of `python3 tools/loop_noise.py slow DIR --icp 3 --vtune 0.537` (commit
0811431), rerun by hand with its sweep taken to 20 GHz, gave each device's white noise at the pump's
output (transistors; cp and bias extracted): the output devices MOP and MON and the switches MSP and
MSN white to beyond 300 MHz (their 75 MHz level 0.96 to 0.99 of their 1 MHz level; 30% of the white
noise at 1 MHz), while the mirror diodes MQP and MQN, the units, the replicas and the bias cell's
devices fell to 0.02 to 0.03 of it by 75 MHz (a pole near 12 MHz, the mirrors' decaps; the bias cell's
0.003): 70% of the white noise, and all of the flicker, is band-limited far below the reference rate.
A noise slower than the detector's 440 ps window is frozen over it: the window passes its mean, d
times its amplitude, so d^2 of its power reaches the loop band; only a noise white across the
window's harmonics keeps d. The estimate's pump share was 0.353 ps and the bias cell's through the
pump 0.152 ps (the clean-clone CI run of commit 1f70095).

**Fix:** tools/loop_noise.py splits the on state device by device by class (device_classes): a device
whose white noise at f_ref / 2 is under a tenth of its 1 MHz level is band-limited, any other a
window device (an upper bound for one between the two). model/noise.py weighs the window devices'
white noise by d, the band-limited devices' and every flicker by d^2 (gate_weight), the idle state by
1 - d. tests/test_noise.py gates a white source and a band-limited one made there and checks d and
d^2 (5%); the swapped weights differ by 1/d. tests/test_loop_noise.py classes known spectra on both
sides of the limit. In `signoff sim signoff/pll.toml model --corner slow` at commit b72f1cf (model
estimate): the pump 0.169 ps (its window devices 0.147, band-limited 0.048, flicker 0.068 ps), the bias
cell through the pump 0.039 ps; the old weighting on the same run gives 0.356 and 0.154 ps.
