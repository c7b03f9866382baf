# UVULA-TICK

UVULA-TICK is a 3.6 GHz fractional-N sampling-clock PLL for a high-speed ADC on IHP SG13G2, designed at
transistor level with open tools. From a 150 MHz reference it makes 3.51 to 3.69 GHz (N = 23.4 to 24.6)
with an NMOS cross-coupled LC oscillator tuned by a MOS varactor and switched cap_cmim banks, a two-flop
phase-frequency detector, a charge pump whose charge-removal transistors clear its current-source nodes
(P. Larsson, "A 2-1600-MHz CMOS Clock Recovery PLL with Low-Vdd Capability", IEEE JSSC, December 1999,
Section V.B), a third-order rppd/cap_cmim filter, a divider of four TSPC 2/3 cells driven by a third-order
MASH 1-1-1 in SystemVerilog, a bias cell, a CML-to-CMOS output buffer and a window monitor on the tuning
voltage. It runs from 1.2 V (1.14 to 1.26 V) over -40 to 105 C with a loop bandwidth of 1.5 MHz. Leaf cells
are xschem schematics (`xschem/`), the levels above hand-written SPICE (`spice/`), the logic SystemVerilog
(`rtl/`).

```
ref_in ──► pfd ──up,dn──► cp ──out──► lpf ──vtune──► vco ──outp,outn──► buf ──clk,clkb──► ADC
            ▲             ▲ icp, preset              ▲ band, fine          │
            └──fb── div (4 × tspc23) ◄───────────────┼──────── clk ────────┘
                     ▲ ratio[3:0]                    │
                     └────────── uvula_ctrl ─────────┘ ◄──hi,lo── vtmon ◄── vtune
                      mash111 now; regs, seq, band_search, drift, lock_det to come (SystemVerilog, 150 MHz)
bias ──► vbn, vbp, vmid to cp; vbtail to vco_core; vthi, vtlo to vtmon
```

## Results of the last whole sign-off run

Each figure is marked by where it comes from: transistors (an ngspice run of the kit's devices on the
schematic, with junction areas and estimated wire loads; nothing is drawn yet, so no figure comes from an
extracted layout), model, logic or flow. Rows not met yet stand in `signoff/pending` with their reason.

<!-- results:begin -->
<!-- results:end -->

## The closed loop at transistor level

`make loop` runs the loop bench (`benches/loop.py`) at the typical corner for 1.3 us: every analog block
is its transistor schematic, the MASH 1-1-1 runs in Icarus inside ngspice (d_cosim) and reaches the
divider through kit buffers, and the run starts from preset codes (band 21, fine 8, icp 3) and a preset
tuning voltage (0.565 V) with the feedback 1.07 ns ahead of the reference, at N = 24.2999992
(3.645 GHz from 150 MHz). Trap integration, at most 5.4 ps a step (50 steps a cycle at 3.7 GHz).

<!-- lock:begin -->
The full lock run has not been recorded yet.
<!-- lock:end -->

Under `signoff run`, which CI runs, the same bench lasts 250 ns at each corner: ngspice takes about
9.5 s a simulated ns on this deck, so a full 1.3 us run (about 3.5 hours) does not fit CI's 120 minutes.
That run shows the loop acquiring; its lock figure is printed and stays pending (notes/loop-simulation-time.md).

## The loop as designed

From the measured pump current and oscillator gain at the typical corner (model/loop_design.py):

| quantity | value | from |
|---|---|---|
| pump current, icp = 3 | 100.4 uA up, 104.2 uA down at 0.6 V (102 uA used) | pump bench, typical, transistors (schematic) |
| oscillator gain, band 21 | 110 MHz/V | vco bench, typical, transistors (schematic) |
| N | 24.3 | |
| filter | R1 = R3 = 13.4 kohm (rppd), C1 = 2.1 pF, C2 = 74 pF, C3 = 1.23 pF in all (cap_cmim, varactor and wire) | model/loop_design.py, zero at fc/6, R3-C3 pole at 10 fc |
| crossover, phase margin | 0.92 MHz, 60.9 deg | model (linear, as designed) |
| closed-loop bandwidth | 1.50 MHz | model (linear, as designed) |

## Two commands

On a fresh machine of this kind (the EDA tools and the kit in `$PDK_ROOT` come with it), each command does
all of its own set-up (a Python virtual environment in `build/venv` from `requirements.txt`, the xschem
netlists, the logic for ngspice's d_cosim):

    make loop     # the main job: the full typical closed-loop lock run (about 3.5 hours of one core);
                  # prints its lock figures and writes docs/lock_transient.png
    make test     # builds everything and passes the tests (pytest)

CI (`bash .ci/run`) runs `make test`, then `signoff run signoff/pll.toml` whole, prints `signoff/pending`, and
fails on SIGNOFF FAIL.

## Sign-off

The project needs the sign-off command `signoff` (installed on the machine; `signoff help`). It judges every
row of the specification from the benches listed in `signoff/pll.toml`, which includes the locked limits
`signoff/pll.limits.toml`. Only a last line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all
that failed is listed, with its reason, in `signoff/pending`.

## What is not built yet

The model bench (bandwidth, phase margin, jitter, cold start and drift over the coarse bands), the
control logic other than the MASH (regs, seq, band_search, drift, lock_det, the uvula_ctrl top) with its
bench and OpenROAD flow, the layouts, and the four planted faults. Each stands in `signoff/pending`.
