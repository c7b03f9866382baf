# VCO noise: the kick's voltage step read 6% high on a synthetic run

**Seen:** the unit test of the ISF extraction (a sine whose state jumps at each kick, tests/
test_vco_noise.py) gave the differential capacitance 0.937 pF for 1 pF, so the ISF came out 6% low;
the steps of three kicks were off by up to 2.4 mV of a 2 mV step.
**Cause:** the 4-point interpolation of the reference, shifted by the kicks' phase so far, took in a
time point 3e-24 s from another (a kick's breakpoint next to a grid point): the Lagrange weights blew
up. ngspice can leave breakpoints that close as well.
**Fix:** the interpolation drops time points closer than a millionth of the median step to the one
before. Also met there: a window after a kick holds about three periods (0.82 ns at 3.6 GHz), five or
six zero crossings; the reader asks for two of each direction, not three.
