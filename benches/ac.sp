* ac: small-signal gain and bandwidth of the whole pga in both ranges (.ac), 50-ohm sources, full loads,
* trim word 0. Also the headroom margins at the low-range peak (DR-2, DR-7): an operating point with
* +150 mV differential input in the low range (outp at its 0.75 V peak, outn at its 0.45 V trough).
.include cells/pga_top.spice
.include benches/lib/outload.spice
.include benches/lib/eq_pair.spice
.include benches/lib/word.spice
.param rngh=0 vdc=0
Vdd vdd 0 {vdd}
Vip sp 0 dc {0.3+vdc/2} ac 0.5
Vin sn 0 dc {0.3-vdc/2} ac -0.5
Rsp sp inp 50
Rsn sn inn 50
Iref vdd iref 100u
Vrng rng 0 {rngh*vdd}
Xw trim0 trim1 trim2 trim3 trim4 trim5 0 word_pins w=0 vh={vdd}
Xdut vdd 0 inp inn outp outn iref rng trim0 trim1 trim2 trim3 trim4 trim5 pga_top
Xld outp outn 0 outload
.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
ac dec 40 1meg 20g
let h = v(outp)-v(outn)
wrdata ac_lo.dat h
alterparam rngh=1
reset
ac dec 40 1meg 20g
let h = v(outp)-v(outn)
wrdata ac_hi.dat h
* headroom at the low-range peak
alterparam rngh=0
alterparam vdc=0.15
reset
op
let mq1 = @n.xdut.xquad.xm1.nsg13_lv_nmos[vds]-@n.xdut.xquad.xm1.nsg13_lv_nmos[vdss]
let mq2 = @n.xdut.xquad.xm2.nsg13_lv_nmos[vds]-@n.xdut.xquad.xm2.nsg13_lv_nmos[vdss]
let mq3 = @n.xdut.xquad.xm3.nsg13_lv_nmos[vds]-@n.xdut.xquad.xm3.nsg13_lv_nmos[vdss]
let mq4 = @n.xdut.xquad.xm4.nsg13_lv_nmos[vds]-@n.xdut.xquad.xm4.nsg13_lv_nmos[vdss]
let m_quad_v = min(min(mq1,mq2),min(mq3,mq4))
let mc1 = abs(@n.xdut.xload.xmcp.nsg13_lv_pmos[vds])-abs(@n.xdut.xload.xmcp.nsg13_lv_pmos[vdss])
let mc2 = abs(@n.xdut.xload.xmcn.nsg13_lv_pmos[vds])-abs(@n.xdut.xload.xmcn.nsg13_lv_pmos[vdss])
let m_fold_casc_v = min(mc1,mc2)
let ms1 = abs(@n.xdut.xload.xmsp.nsg13_lv_pmos[vds])-abs(@n.xdut.xload.xmsp.nsg13_lv_pmos[vdss])
let ms2 = abs(@n.xdut.xload.xmsn.nsg13_lv_pmos[vds])-abs(@n.xdut.xload.xmsn.nsg13_lv_pmos[vdss])
let m_fold_src_v = min(ms1,ms2)
let mk1 = @n.xdut.xload.xmop.nsg13_lv_nmos[vds]-@n.xdut.xload.xmop.nsg13_lv_nmos[vdss]
let mk2 = @n.xdut.xload.xmon.nsg13_lv_nmos[vds]-@n.xdut.xload.xmon.nsg13_lv_nmos[vdss]
let mk3 = @n.xdut.xload.xmkp.nsg13_lv_nmos[vds]-@n.xdut.xload.xmkp.nsg13_lv_nmos[vdss]
let mk4 = @n.xdut.xload.xmkn.nsg13_lv_nmos[vds]-@n.xdut.xload.xmkn.nsg13_lv_nmos[vdss]
let m_sink_v = min(min(mk1,mk2),min(mk3,mk4))
let mf1 = abs(@n.xdut.xfvs.xmtbp.nsg13_lv_pmos[vds])-abs(@n.xdut.xfvs.xmtbp.nsg13_lv_pmos[vdss])
let mf2 = abs(@n.xdut.xfvs.xmtap.nsg13_lv_pmos[vds])-abs(@n.xdut.xfvs.xmtap.nsg13_lv_pmos[vdss])
let m_fvs_src_v = min(mf1,mf2)
let mt = @n.xdut.xquad.xmt.nsg13_lv_nmos[vds]-@n.xdut.xquad.xmt.nsg13_lv_nmos[vdss]
let m_tail_v = mt
let ov_fva_v = min(abs(@n.xdut.xfvs.xm1ap.nsg13_lv_pmos[vgt]),abs(@n.xdut.xfvs.xm1an.nsg13_lv_pmos[vgt]))
let ov_fvb_v = min(abs(@n.xdut.xfvs.xm1bp.nsg13_lv_pmos[vgt]),abs(@n.xdut.xfvs.xm1bn.nsg13_lv_pmos[vgt]))
echo "m_quad_v = $&m_quad_v"
echo "m_fold_casc_v = $&m_fold_casc_v"
echo "m_fold_src_v = $&m_fold_src_v"
echo "m_sink_v = $&m_sink_v"
echo "m_fvs_src_v = $&m_fvs_src_v"
echo "m_tail_v = $&m_tail_v"
echo "ov_fva_v = $&ov_fva_v"
echo "ov_fvb_v = $&ov_fvb_v"
.endc
.end
