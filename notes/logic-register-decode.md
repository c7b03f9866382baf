# logic: band-to-icp table decoded at half its size; MANUAL's icp field masked to 3 bits

- Seen: in the logic bench's register case (first runs of `python3 benches/logic.py`, on the tree of
  commit f2e5fbc, where this note was written), reads of ICP[16..31] at
  0x80..0xBC answered pslverr with prdata 0, and a MANUAL write with icp = 12 was refused. The RTL and
  the twin agreed with each other: the bench's expected values caught both.
- Cause: the table sat at 0x40 + 4 b, decoded by paddr[7:6] == 01, which holds 16 words, not 32; and the
  reserved-bit mask of MANUAL was 0x0707_0F1F, three bits for the four-bit icp field (bits 19:16).
- Fix: the table moved to 0x80..0xFC (paddr[7] high, word-aligned, index paddr[6:2]); the mask is
  0x070F_0F1F. The same changes in the twin; the register case passes (the same bench
  after the fix).
