* OPERATING POINT
* Stage currents and Vds - Vdsat of every signal-path device at the bench's own corner.
.control
op
let istage1_ma = -i(vdd1) * 1e3
let istage2_ma = @n.xdut.xs2.xmp1.nsg13_lv_pmos[ids] * 1e3
let ibuffer_ma = @n.xdut.xbuf.xmf.nsg13_lv_nmos[ids] * 1e3
let itotal_ma = -(i(vdd) + i(vdd1)) * 1e3
let vo1 = v(xdut.o1)
let vo2 = v(xdut.o2)
let replica_error_mv = (v(xdut.outr) - v(vdd) / 2) * 1e3
let margin_s1_n1 = @n.xdut.xs1.xmn1a.nsg13_lv_nmos[vds] - @n.xdut.xs1.xmn1a.nsg13_lv_nmos[vdss]
let margin_s1_n2 = @n.xdut.xs1.xmn2a.nsg13_lv_nmos[vds] - @n.xdut.xs1.xmn2a.nsg13_lv_nmos[vdss]
let margin_s1_p2 = @n.xdut.xs1.xmp2a.nsg13_lv_pmos[vds] - @n.xdut.xs1.xmp2a.nsg13_lv_pmos[vdss]
let margin_s1_p1 = @n.xdut.xs1.xmp1a.nsg13_lv_pmos[vds] - @n.xdut.xs1.xmp1a.nsg13_lv_pmos[vdss]
let margin_s2_n1 = @n.xdut.xs2.xmn1.nsg13_lv_nmos[vds] - @n.xdut.xs2.xmn1.nsg13_lv_nmos[vdss]
let margin_s2_n2 = @n.xdut.xs2.xmn2.nsg13_lv_nmos[vds] - @n.xdut.xs2.xmn2.nsg13_lv_nmos[vdss]
let margin_s2_p2 = @n.xdut.xs2.xmp2.nsg13_lv_pmos[vds] - @n.xdut.xs2.xmp2.nsg13_lv_pmos[vdss]
let margin_s2_p1 = @n.xdut.xs2.xmp1.nsg13_lv_pmos[vds] - @n.xdut.xs2.xmp1.nsg13_lv_pmos[vdss]
let margin_buf_f = @n.xdut.xbuf.xmf.nsg13_lv_nmos[vds] - @n.xdut.xbuf.xmf.nsg13_lv_nmos[vdss]
let margin_buf_s = @n.xdut.xbuf.xmsa.nsg13_lv_nmos[vds] - @n.xdut.xbuf.xmsa.nsg13_lv_nmos[vdss]
print istage1_ma istage2_ma ibuffer_ma itotal_ma vo1 vo2 replica_error_mv
* stage-1 bias, which the stage-1 block bench takes at each corner
let bias_vbn = v(xdut.vbn)
let bias_vcn = v(xdut.vcn)
let bias_vcp = v(xdut.vcp)
let bias_vls = v(xdut.vls)
print bias_vbn bias_vcn bias_vcp bias_vls
print margin_s1_n1 margin_s1_n2 margin_s1_p2 margin_s1_p1
print margin_s2_n1 margin_s2_n2 margin_s2_p2 margin_s2_p1 margin_buf_f margin_buf_s
.endc
