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

## Two commands

On a fresh machine of this kind (the EDA tools and the kit in `$PDK_ROOT` come with it), each command does
all of its own set-up (a Python virtual environment in `build/venv` from `requirements.txt`, the xschem
netlists, the logic for ngspice's d_cosim):

    make loop     # the main job: the typical closed loop through signoff; prints its lock figures
                  # and writes docs/lock_transient.png
    make test     # builds everything and passes the tests (pytest)

CI (`bash .ci/run`) runs `make test`, then `signoff run signoff/pll.toml` whole, prints `signoff/pending`, and
fails on SIGNOFF FAIL.

## Sign-off

The project needs the sign-off command `signoff` (installed on the machine; `signoff help`). It judges every
row of the specification from the benches listed in `signoff/pll.toml`, which includes the locked limits
`signoff/pll.limits.toml`. Only a last line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all
that failed is listed, with its reason, in `signoff/pending`.
