closematch_lna input 1 dB compression at 7 GHz, trimmed

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.include dut.spice

* TONE
* Each 30-cycle run is taken with a 2 ps maximum step.
.param amp=1m
vsrc src 0 dc 0 sin(0 {amp} 7e9 0) ac 1
Rsource src rfin 50
Rload rfout 0 50

.include production_trim.spice

.control
let vdsat_s1_n1 = 0
let vdsat_s1_n2 = 0
let vdsat_s1_p2 = 0
let vdsat_s1_p1 = 0
let vdsat_s2_n1 = 0
let vdsat_s2_n2 = 0
let vdsat_s2_p2 = 0
let vdsat_s2_p1 = 0
let vdsat_buf_f = 0
let vdsat_buf_s = 0
op
let vdsat_s1_n1 = @n.xdut.xs1.xmn1.nsg13_lv_nmos[vdss]
let vdsat_s1_n2 = @n.xdut.xs1.xmn2.nsg13_lv_nmos[vdss]
let vdsat_s1_p2 = @n.xdut.xs1.xmp2.nsg13_lv_pmos[vdss]
let vdsat_s1_p1 = @n.xdut.xs1.xmp1.nsg13_lv_pmos[vdss]
let vdsat_s2_n1 = @n.xdut.xs2.xmn1.nsg13_lv_nmos[vdss]
let vdsat_s2_n2 = @n.xdut.xs2.xmn2.nsg13_lv_nmos[vdss]
let vdsat_s2_p2 = @n.xdut.xs2.xmp2.nsg13_lv_pmos[vdss]
let vdsat_s2_p1 = @n.xdut.xs2.xmp1.nsg13_lv_pmos[vdss]
let vdsat_buf_f = @n.xdut.xbuf.xmf.nsg13_lv_nmos[vdss]
let vdsat_buf_s = @n.xdut.xbuf.xms.nsg13_lv_nmos[vdss]
destroy all

* STEPPED POWER
* Each power is a run of its own, written out for the post script.
foreach dbm -40 -34 -30 -27 -25 -23 -22 -21 -19 -17 -15 -12
  let emf = sqrt(8 * 50 * 1e-3 * 10^($dbm / 10))
  alterparam amp = $&emf
  reset
  save v(src) v(rfout) v(vdd) v(vdd1) v(xdut.o1) v(xdut.o2) v(xdut.xs1.xn) v(xdut.xs1.xp) v(xdut.xs2.xn) v(xdut.xs2.xp) v(xdut.xbuf.src)
  tran 2p 4.2857n 0 2p
  wrdata tone_$dbm v(src) v(rfout)

* HEADROOM AT THE PEAKS
* Least Vds over the last 20 cycles, less the device's Vdsat at rest, at -22 dBm.
  if $dbm = -22
    meas tran low_s1_n1 min v(xdut.xs1.xn) from=1.4286n to=4.2857n
    let vds_s1_n2 = v(xdut.o1)-v(xdut.xs1.xn)
    meas tran low_s1_n2 min vds_s1_n2 from=1.4286n to=4.2857n
    let vds_s1_p2 = v(xdut.xs1.xp)-v(xdut.o1)
    meas tran low_s1_p2 min vds_s1_p2 from=1.4286n to=4.2857n
    let vds_s1_p1 = v(vdd1)-v(xdut.xs1.xp)
    meas tran low_s1_p1 min vds_s1_p1 from=1.4286n to=4.2857n
    meas tran low_s2_n1 min v(xdut.xs2.xn) from=1.4286n to=4.2857n
    let vds_s2_n2 = v(xdut.o2)-v(xdut.xs2.xn)
    meas tran low_s2_n2 min vds_s2_n2 from=1.4286n to=4.2857n
    let vds_s2_p2 = v(xdut.xs2.xp)-v(xdut.o2)
    meas tran low_s2_p2 min vds_s2_p2 from=1.4286n to=4.2857n
    let vds_s2_p1 = v(vdd)-v(xdut.xs2.xp)
    meas tran low_s2_p1 min vds_s2_p1 from=1.4286n to=4.2857n
    let vds_buf_f = v(vdd)-v(xdut.xbuf.src)
    meas tran low_buf_f min vds_buf_f from=1.4286n to=4.2857n
    meas tran low_buf_s min v(xdut.xbuf.src) from=1.4286n to=4.2857n
    let peak_margin_s1_n1 = low_s1_n1 - vdsat_s1_n1
    let peak_margin_s1_n2 = low_s1_n2 - vdsat_s1_n2
    let peak_margin_s1_p2 = low_s1_p2 - vdsat_s1_p2
    let peak_margin_s1_p1 = low_s1_p1 - vdsat_s1_p1
    let peak_margin_s2_n1 = low_s2_n1 - vdsat_s2_n1
    let peak_margin_s2_n2 = low_s2_n2 - vdsat_s2_n2
    let peak_margin_s2_p2 = low_s2_p2 - vdsat_s2_p2
    let peak_margin_s2_p1 = low_s2_p1 - vdsat_s2_p1
    let peak_margin_buf_f = low_buf_f - vdsat_buf_f
    let peak_margin_buf_s = low_buf_s - vdsat_buf_s
    print peak_margin_s1_n1 peak_margin_s1_n2 peak_margin_s1_p2 peak_margin_s1_p1
    print peak_margin_s2_n1 peak_margin_s2_n2 peak_margin_s2_p2 peak_margin_s2_p1
    print peak_margin_buf_f peak_margin_buf_s
  end
  destroy all
end
.endc
.end
