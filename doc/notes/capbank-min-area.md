# Cap-bank pads under the minimum metal area

The first drawing of lna_capbank failed DRC with ten minimum-area errors (signoff run of
signoff/lna_capbank.toml with drc, lvs and pex only): six on Metal1 (M1.d, 0.09 um²) and one
each on Metal2, Metal3 and Metal4 (0.144 um²).

Cause: the hold devices' drain and gate contacts were landed with single-cut via stacks, whose
Metal1 pads are 0.29 um by 0.21 um, and the dummy ring reached vss through a one-cut stack from
Metal1 to Metal5, whose intermediate metals are the same size.

Fix: each hold-device drain and gate pad carries a 0.4 um square of Metal1, and the ring's
stack has two by two cuts. DRC then found no violation.
