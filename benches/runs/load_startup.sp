* load_startup: pga_load's own start-up at one corner (run at ss_cold and ff_cold). The load in its environment
* as in benches/runs/load_alone.sp (pga_bias, pga_quad, pga_trimdac, pga_cmfb, the bench load), supply ramped
* from 0 V in 10 us (all nodes at 0, uic) as benches/startup.sp does for the whole pga, 15 us in all; the quad's
* gates follow the supply (0.88 V and 1.00 V at full supply, the followers' levels) and the inputs sit at 0.30 V.
* The loops that could hold a zero-current state here: the fold-current reference (OTA, XMn2, diode XMd, replica
* XMv into R_ref: g at vdd and x at 0), the CMFB (vctl), the cascode gate bias (ibc) and the tail part (ibt).
* An operating point of the same circuit at full supply is the reference; at 15 us the transient's fold current,
* fold-reference current, fold cascode currents, folding node and output common mode are compared with it.
* Prints: the op values (*_op), the same at 15 us (*_end), and stuck = 1 if any of them differs by more than 5 %
* (currents) or 10 mV (voltages), else 0.
* Run: python3 scripts/run_deck.py benches/runs/load_startup.sp --corner NAME (ss_cold, ff_cold).
.include benches/lib/outload.spice
.include benches/lib/eq_pair.spice
.param ramp=0
Vdd vdd 0 pwl(0 {(1-ramp)*vdd} 10u {vdd})
Vip sp 0 0.3
Vin sn 0 0.3
Rsp sp inp 50
Rsn sn inn 50
Bgap ga_p 0 V = 0.88*v(vdd)/{vdd}
Bgbp gb_p 0 V = 1.00*v(vdd)/{vdd}
Bgan ga_n 0 V = 0.88*v(vdd)/{vdd}
Bgbn gb_n 0 V = 1.00*v(vdd)/{vdd}
Iref vdd iref 100u
* trim word 0 (offset binary 100000), low range: control levels follow the supply
Vd0 d0 0 0
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 0
Vd4 d4 0 0
Bd5 d5 0 V = v(vdd)
Bb0 db0 0 V = v(vdd)
Bb1 db1 0 V = v(vdd)
Bb2 db2 0 V = v(vdd)
Bb3 db3 0 V = v(vdd)
Bb4 db4 0 V = v(vdd)
Vb5 db5 0 0
Bsel sel 0 V = v(vdd)
Vselb sel_b 0 0
Xbias vdd 0 b_skfvs b_skcas b_skcmfb b_srfvs b_srcmfb b_tail b_tailp b_tailn b_srfvsb pga_bias
XMl1 b_skfvs b_skfvs vdd vdd sg13_lv_pmos w=3.2u l=0.25u ng=1
XMl2 b_srfvs b_srfvs 0 0 sg13_lv_nmos w=1.75u l=0.5u ng=1
Xquad ga_p gb_p ga_n gb_n fp fn 0 b_tail pga_quad
Xdac vdd 0 iref fp fn d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5 pga_trimdac
Xcmfb vdd 0 outp outn inp inn vctl vcmi b_skcmfb b_srcmfb pga_cmfb
Xload vdd 0 fp fn outp outn vctl sel sel_b vcmi b_skcas b_tailp b_tailn pga_load
XWfp fp 0 cparasitic c=8f
XWfn fn 0 cparasitic c=8f
XWop outp 0 cparasitic c=10f
XWon outn 0 cparasitic c=10f
XWvc vctl 0 cparasitic c=5f
Xld outp outn 0 outload
.option method=gear reltol=1e-4
.control
* reference: the operating point at full supply (ramp = 0: the source starts at its end value)
op
let ifold_op = abs(@n.xload.xmfp1.nsg13_lv_pmos[ids])*6*1e3
let iref_op = abs(@n.xload.xref.xmv.nsg13_lv_pmos[ids])*1e6
let icp_op = abs(@n.xload.xmcp.nsg13_lv_pmos[ids])*1e3
let icn_op = abs(@n.xload.xmcn.nsg13_lv_pmos[ids])*1e3
let fp_op = v(fp)
let g_op = v(xload.g)
echo "g_op = $&g_op"
let ocm_op = (v(outp)+v(outn))/2
echo "ifold_ma_op = $&ifold_op"
echo "iref_ua_op = $&iref_op"
echo "icp_ma_op = $&icp_op"
echo "icn_ma_op = $&icn_op"
echo "fp_op = $&fp_op"
echo "ocm_op = $&ocm_op"
* the ramp from 0 V
alterparam ramp=1
reset
* currents at the end: the devices' values at the transient's last point
save vdd fp outp outn xload.g xload.x vcmi
tran 1n 15u 0 20n uic
let n = length(time) - 1
let ifold_end = abs(@n.xload.xmfp1.nsg13_lv_pmos[ids])*6*1e3
let iref_end = abs(@n.xload.xref.xmv.nsg13_lv_pmos[ids])*1e6
let icp_end = abs(@n.xload.xmcp.nsg13_lv_pmos[ids])*1e3
let icn_end = abs(@n.xload.xmcn.nsg13_lv_pmos[ids])*1e3
let fp_end = v(fp)[n]
let ocm_end = (v(outp)[n]+v(outn)[n])/2
echo "ifold_ma_end = $&ifold_end"
echo "iref_ua_end = $&iref_end"
echo "icp_ma_end = $&icp_end"
echo "icn_ma_end = $&icn_end"
echo "fp_end = $&fp_end"
echo "ocm_end = $&ocm_end"
let g_end = v(xload.g)[n]
let xerr_mv = (v(xload.x)[n] - v(vcmi)[n])*1e3
echo "g_end = $&g_end"
echo "x_minus_vcmi_mv_end = $&xerr_mv"
let bad = 0
if abs(ifold_end/op1.ifold_op - 1) > 0.05
  let bad = 1
end
if abs(iref_end/op1.iref_op - 1) > 0.05
  let bad = 1
end
if abs(icp_end/op1.icp_op - 1) > 0.05
  let bad = 1
end
if abs(icn_end/op1.icn_op - 1) > 0.05
  let bad = 1
end
if abs(fp_end - op1.fp_op) > 0.01
  let bad = 1
end
if abs(ocm_end - op1.ocm_op) > 0.01
  let bad = 1
end
let stuck = bad
echo "stuck = $&stuck"
.endc
.end
