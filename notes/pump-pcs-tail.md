# pump: slow charge removal on pcs gave a current tail and +27..+36 ps at the fast corner

- Seen: pump bench at the fast corner (benches/pump.py --corner fast, and --seed 1): static phase error
  +27 ps nominal, +36 ps with mismatch seed 1. The charge trace of one cycle showed +9 fC arriving after
  up had fallen: pcs was still above vqbp + |Vtp| for about 50 ps while ncs had already been cleared.
- Cause: the charge-removal nmos on pcs (1u, then 3u) was weak against the pcs node (MOP 48u source and
  MSP 32u drain), so the up source kept conducting after its switch opened; the ncs node is smaller and its
  pmos remover cleared it fast.
- Fix: the charge-removal nmos on pcs 6u (ng=2) in xschem/cp.sch (then drawn from a script that is gone since), and the dn/dnb load balance raised to match (32u).
  Fast corner: +13.8 ps nominal, +17.9 ps with seed 1 (same bench).
