# Cap-bank bench printed zero for code 0

The first cut of the lna_capbank bench ran code 0 and code 7 one after the other with
alterparam and reset, and printed a code-0 capacitance of exactly 0 fF, so that the reach read
43.6 fF at typical (signoff sim of capbank_block, schematic).

Cause: the code-0 figures were assigned in the plot of the first AC run, which `destroy all`
removed before the figures were printed. The value printed was the initial one.

Fix: the bench holds two copies of the bank, one at each code, each with its own out node,
hold resistor and drive, and reads both from one AC run. The reach is now 28.7 fF at typical
on the schematic.
