* TESTER
* Supplies, reference current and code pins as a tester drives them. The code pins are
* driven through 1 kohm with 0.2 ns edges. They hold their codes from the start (preset 1)
* or load them at tload (preset 0).
.param vcode={vdd} preset=1 tload=1n tramp=1u cblock=20p
.param bit0=0 bit1=0 bit2=0 bit3=1 cbit0=0 cbit1=0 cbit2=1  $ reset codes, bias 8 and cap 4

.include supply.spice

* CODES
vb0 b0s 0 pwl(0 {bit0*vcode*preset} {tload} {bit0*vcode*preset} {tload+0.2n} {bit0*vcode})
vb1 b1s 0 pwl(0 {bit1*vcode*preset} {tload} {bit1*vcode*preset} {tload+0.2n} {bit1*vcode})
vb2 b2s 0 pwl(0 {bit2*vcode*preset} {tload} {bit2*vcode*preset} {tload+0.2n} {bit2*vcode})
vb3 b3s 0 pwl(0 {bit3*vcode*preset} {tload} {bit3*vcode*preset} {tload+0.2n} {bit3*vcode})
vc0 c0s 0 pwl(0 {cbit0*vcode*preset} {tload} {cbit0*vcode*preset} {tload+0.2n} {cbit0*vcode})
vc1 c1s 0 pwl(0 {cbit1*vcode*preset} {tload} {cbit1*vcode*preset} {tload+0.2n} {cbit1*vcode})
vc2 c2s 0 pwl(0 {cbit2*vcode*preset} {tload} {cbit2*vcode*preset} {tload+0.2n} {cbit2*vcode})
Rb0 b0s b0 1k
Rb1 b1s b1 1k
Rb2 b2s b2 1k
Rb3 b3s b3 1k
Rc0 c0s c0 1k
Rc1 c1s c1 1k
Rc2 c2s c2 1k
