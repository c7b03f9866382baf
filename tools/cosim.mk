# Logic compiled for ngspice's d_cosim (Icarus Verilog run inside the transistor closed loop).
#
# build/rtl/mash_ratio.vvp is mash_ratio (the MASH 1-1-1 and the divider's ratio register) with its
# default ratio, N = NINT + FRAC/2^20 = 24 + 314573/2^20 = 24.3 (3.645 GHz from 150 MHz).
# A deck that needs another ratio compiles its own copy, for example N = 23.7:
#   iverilog -g2012 -s mash_ratio -P mash_ratio.NINT=23 -P mash_ratio.FRAC=734003 \
#       -o RUNDIR/mash_ratio_23p7.vvp rtl/*.sv
# with FRAC = round(fraction * 2^20), NINT 23..25 (mash_ratio stops elaboration otherwise).
# The .vvp goes into the run folder under a lower-case name: ngspice lowers the case of the path in
# d_cosim's sim_args and looks for it from the folder it runs in.

COSIM_SV := $(sort $(wildcard rtl/*.sv))
COSIM_TARGETS := build/rtl/mash_ratio.vvp

build/rtl/mash_ratio.vvp: $(COSIM_SV)
	@mkdir -p build/rtl
	iverilog -g2012 -s mash_ratio -P mash_ratio.NINT=24 -P mash_ratio.FRAC=314573 -o $@ $(COSIM_SV)
