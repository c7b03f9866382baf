# pump: gate kick on vqbp cut the up current during each pulse

- Seen: typical pump bench: vqbp rose 6-11 mV while pcs swung from vss to vdd at each pulse, and the up
  current during the overlap was about 4-6 % below dn (net -1.5 to -2 fC per cycle from that alone).
- Cause: in the charge-removal pump the source node of MOP swings rail to rail every cycle, so MOP's gate
  charge (overlap plus channel) is drawn from vqbp at turn-on; the decap (4.8 pF) was too small.
- Fix: decap 9.6 pF on vqbp and on vqbn, plus a compensation cap (about 50 fF) from upb to vqbp and from
  dn to vqbn that returns that charge at the same edge (xschem/cp.sch, CKP/CKN).
