# Model: the detector's error read once a period came out 130 ps low

Seen: in the edge-by-edge model in lock (N = 24.2999992, typical, stand-in parameters), the mean of
the detector's error as reported each reference period was -112 ps, where the nearest-edge error of
tools/loopmeas.py's definition, over the same edges, had a mean of +19.5 ps (a model run by a design
script not kept in the repository, on the tree of commit aa6b329, where this note was written); without the modulator (N = 24) both read +17.1 ps, the pump mismatch times the overlap.
Cause: a pair whose fb edge lags its reference edge completes in the next period; when that period
also completes a pair whose fb edge leads, only the last one was kept, so the lagging pairs were
under-counted.
Fix: the model reports each completed pair with the time of its reference edge
(phase_error_ref_s); the phase-step run reads the detector's error by the nearest-edge rule.
