# loop noise: a factor-2 test that could not fail

- Seen: the test that a device's total is not counted with its own sources asserted that the
  spectrum was not np.allclose to twice its value, and failed: 4e-16 and 8e-16 V^2/Hz were "close".
- Cause: np.allclose's default absolute tolerance (1e-8) is far above every noise density (1e-30 to
  1e-13), so every comparison of spectra with it passed whatever the values.
- Fix: the tests compare with relative tolerance only (a helper with atol=0); every spectrum test
  was rerun that way (13 passed).
