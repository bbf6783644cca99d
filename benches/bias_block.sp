lna_bias alone: replica error from vdd/2 and the stage-1 bias at code 8

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.include ../circuits/lna_bias.spice

* SUPPLY, REFERENCE AND CODE
Vdd vdd 0 dc {vdd}
Iref 0 iref dc 20u
Rref iref 0 10meg  $ source impedance
Vhigh high 0 dc {vdd}

* BLOCK
* vlsr is tied to vls and senser to outr, as in the parent.
Xdut vdd 0 iref 0 0 0 high vbn vcn vcp vls vls vbp2 vcn2 vcp2 vbg vbs outr outr lna_bias

* STAGE-1 LOADS
* vbn feeds the Mn1 gate (about 1 pF) through Xrbn, and vls the 0.75 um by 10 um level-shift sink.
Rbn vbn gn 20k
Cgn gn 0 1p
Ccn vcn 0 60f
Ccp vcp 0 60f
XMsh mid vls 0 0 sg13_lv_nmos w=0.75u l=10u ng=1
Vmid mid 0 dc {vdd/2}

* STAGE-2 AND BUFFER LOADS
* The stage-2 decoupling, and the buffer gates behind their resistors.
Cbp2 vbp2 vdd 1p
Ccn2 vcn2 0 3.75p
Ccp2 vcp2 vdd 3.75p
Rbg vbg g 30k
Cg g 0 100f
Cbs vbs 0 250f

.control
set num_threads=1
op
let replica_error_mv = (v(outr) - {vdd}/2) * 1e3
let vbn = v(vbn)
let vcn = v(vcn)
let vcp = v(vcp)
print replica_error_mv vbn vcn vcp
.endc
.end
