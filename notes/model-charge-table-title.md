# Model bench: the charge table's decks failed on their own title line

**Seen:** the first design run of the charge table (model/blocks.py ChargeTablePlan, the detector-and-pump
transfer from the pump bench's decks, at typical, the table's runs alone through a strict Runner of one
process) failed on its first offset-type deck, the drive paths' delay run, with `ngspice reported
'Circuit: * pump bench: static phase error, source offset 0.000 ps'`; every offset deck waiting on that
run failed with it. The bias start runs and operating points (titles without the word) had passed.

**Cause:** ngspice prints each deck's title line, and the Runner's check (blocks.check_output) fails a
run on any line that holds one of its error words, "error" among them. The pump bench's offset and delay
decks are titled "static phase error, ..."; that bench reads its logs with tools/pump_measure.py's
check_log, which looks for ngspice's own error phrases only, so the title never tripped it there.

**Fix:** benches/pump.py's offset_text and delay_text take the title's head as an argument (the pump
bench's own decks keep theirs, byte for byte), and the charge table's decks are titled "detector-and-pump
transfer" (blocks.CHARGE_TITLE). The fake ngspice of tests/test_blocks.py's charge table tests now prints
each deck's title line first, as ngspice does; with the former title the test fails.
