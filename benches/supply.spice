* SUPPLIES
* The including bench sets vdd, preset and tramp.
* vramp adds nothing while preset is 1. With preset 0 the supplies rise from zero over tramp.
vdd vdd_tester vddramp {vdd}
vdd1 vdd1_tester vdd1ramp {vdd}
vramp vddramp 0 pwl(0 {-vdd*(1-preset)} {tramp} 0)
vramp1 vdd1ramp 0 pwl(0 {-vdd*(1-preset)} {tramp} 0)

* BOND WIRES AND PADS
* The macro's supply pins vdd and vdd1 sit behind a bond wire each. Node 0 is the tester ground,
* where the RF source and load, the supplies and the reference return. A bench compares with an
* ideal supply by setting lbond and rbond near zero.
.param lbond=1n rbond=0.2
Lbond vdd_tester vdd_pad {lbond}
Rbond vdd_pad vdd {rbond}
Lbond1 vdd1_tester vdd1_pad {lbond}
Rbond1 vdd1_pad vdd1 {rbond}
.include ground.spice

* REFERENCE
Iref vdd_tester iref 20u
Rref iref 0 10meg  $ tester source impedance
