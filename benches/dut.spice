* DEVICE UNDER TEST
* The amplifier on the tester, with the RF ports left to each bench.
.include blocks.spice
.include amplifier.spice
