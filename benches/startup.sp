closematch_lna start-up from a supply ramp, bias nodes starting at 0 and at vdd

* vbn and the stage-2 self-bias and sense filter nodes start together at 0 or at vdd.
* The codes are the trim register's reset values, bias code 8 and cap code 4, which the
* bench loads after the ramp as the register would hold them at power-up.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.include dut.spice

vsrc src 0 dc 0 ac 1
Rsource src rfin 50
Rload rfout 0 50

.param vbn_start=0
.ic v(xdut.vbn)={vbn_start} v(xdut.xs2.fb)={vbn_start} v(xdut.xs2.sg)={vbn_start}

.control
* OPERATING POINT TO SETTLE TO
let i1 = 0
let o1 = 0
let o2 = 0
let vc = 0
op
let vc = v(vdd)
let i1 = -i(vdd1)
let o1 = v(xdut.o1)
let o2 = v(xdut.o2)
echo "istage1 = $&i1" > startup_ref.txt
echo "stage1_out = $&o1" >> startup_ref.txt
echo "stage2_out = $&o2" >> startup_ref.txt
destroy all

* RAMP FROM EACH START
* The supplies rise over 1 us and the codes load at 1.1 us. The run ends 11 us after the
* ramp, so an unsettled run reads longer than the 10 us allowed.
alterparam preset = 0
alterparam tload = 1.1u
alterparam vbn_start = 0
reset
save i(vdd1) v(xdut.outr) v(vdd) v(xdut.o1) v(xdut.o2)
tran 1n 12u 0 1n
let istage1 = -i(vdd1)
wrdata startup_low.txt istage1 v(xdut.outr) v(vdd) v(xdut.o1) v(xdut.o2)
destroy all
alterparam vbn_start = $&vc
reset
save i(vdd1) v(xdut.outr) v(vdd) v(xdut.o1) v(xdut.o2)
tran 1n 12u 0 1n
let istage1 = -i(vdd1)
wrdata startup_high.txt istage1 v(xdut.outr) v(vdd) v(xdut.o1) v(xdut.o2)
.endc
.end
