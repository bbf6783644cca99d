# A breakpoint grid made the trim transients a hundred times slower

The compression bench first forced its 2 ps step with a PWL source holding a breakpoint every
2 ps for the whole run. The trim runs in the same deck then took about 3 minutes each instead
of a second, because their 20 ns transients also stepped every 2 ps and less.

Fix: the compression runs take a 2 ps maximum step from tran itself. The function bench keeps
the grid, but starts it at the tone (td = ttone), after the trim and the settling.
