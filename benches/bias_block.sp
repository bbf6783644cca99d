lna_bias alone: replica error from vdd/2 and the stage-1 bias at code 8

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.include ../circuits/lna_bias.spice

* SUPPLY, GROUND, REFERENCE AND CODE
* vdd is decoupled to vss on chip, so the supply sits on vss. vss returns to the tester ground
* through its bonds, as in the amplifier benches.
Vdd vdd vss dc {vdd}
.include ground.spice
Iref 0 iref dc 20u
Rref iref 0 10meg  $ source impedance
Vhigh high vss dc {vdd}

* BLOCK
* vlsr is tied to vls and senser to outr, as in the parent.
Xdut vdd vss iref vss vss vss high vbn vcn vcp vls vls vbp2 vcn2 vcp2 vbg vbs outr outr lna_bias

* STAGE-1 LOADS
* vbn feeds the Mn1 gate (about 1 pF) through Xrbn, and vls the 0.5 um by 10 um level-shift
* sink. Each cascode gate is a 20 kohm rhigh and a 39 fF MIM in the stage, behind 20 fF of route.
Rbn vbn gn 20k
Cgn gn vss1 1p
Rcn vcn gcn 20k
Ccn gcn vss1 39f
Cw_vcn vcn vss 20f
Rcp vcp gcp 20k
Ccp gcp vdd 39f
Cw_vcp vcp vss 20f
XMsh mid vls vss1 vss1 sg13_lv_nmos w=0.5u l=10u ng=1
Vmid mid vss1 dc {vdd/2}

* STAGE-2 AND BUFFER LOADS
* The stage-2 decoupling, and the buffer gates behind their resistors.
Cbp2 vbp2 vdd 1p
Ccn2 vcn2 vss 3.75p
Ccp2 vcp2 vdd 3.75p
Rbg vbg g 30k
Cg g vss 100f
Cbs vbs vss 250f

.control
set num_threads=1
op
let replica_error_mv = (v(outr) - v(vss) - {vdd}/2) * 1e3
let vbn = v(vbn)
let vcn = v(vcn)
let vcp = v(vcp)
print replica_error_mv vbn vcn vcp
.endc
.end
