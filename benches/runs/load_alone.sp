* load_alone: pga_load at one corner with pga_bias, pga_quad, pga_cmfb and pga_trimdac as cells; the followers
* replaced by ideal gate voltages on the quad (ga = 0.88 V, gb = 1.00 V, plus the AC drive of the quad+load
* transfer), so that the folding nodes carry the quad's drains and the outputs the wire loads of pga_top.
* Two copies: L with the output load of every bench (150 fF + the equalizer pair, benches/lib/outload.spice),
* U without it (the outputs' own capacitance and R_half, as the ac bench's unloaded copy).
* Prints per run (one corner):
*  rest: itail_ma, idd_load_ma (the load cell's supply current), iref_ua (V/R reference), ifold_ma (fold part of
*    one side's sources: 6 units), itpart_ma (tail part: 16 units), icasc_ma (one side's fold cascode: 10 units),
*    isinkfix_ma, isinkst_ma;
*  rhalf_lo_ohm, rhalf_hi_ohm: Re of the unloaded output impedance per side at 1 MHz;
*  cown_lo_ff, cown_hi_ff: own capacitance per side at 1 GHz (unloaded copy, as the ac bench computes it);
*  cfp_ff, gfp_ms, f_fold_ghz: the folding node (copy L, low range): C = Im(Y)/w at 100 MHz, G = Re(Y) at 1 MHz
*    of the half-circuit admittance at fp, pole G/(2 pi C);
*  ctot_lo_ff, ctot_hi_ff, f_out_lo_ghz, f_out_hi_ghz: the output node of copy L, C at 1 GHz and the pole
*    1/(2 pi R_half C);
*  rfold_lo_ohm, rfold_hi_ohm: fold transimpedance per side (current at fp/fn to the output), 1 MHz;
*  gain_ql_lo, bw_ql_lo_mhz, gain_ql_hi, bw_ql_hi_mhz: quad + load with ideal gate drive (no follower pole);
*  isig_pk_ma (quad's peak current per side at vod = 0.30 V), fold_need_ma = 1.5 isig_pk + 75 uA,
*    fold_ratio = ifold / fold_need;
*  at the low-range peak (outputs 0.30 V apart, the quad's differential current from ideal sources on top of its
*    DC), words 0, +31, -32: the smallest margin Vds - Vdsat of the sources (m_src), fold cascodes (m_casc),
*    sinks and their cascodes (m_sink), and the fold cascodes' smallest current (icasc_min, mA).
*  iquad_ma, quad_ratio: the quad's real tail current and its ratio to 192 x its diode's current.
* Run: python3 scripts/run_deck.py benches/runs/load_alone.sp --corner NAME (each of the five corners);
* results in docs/runs/load_alone.txt.
.include benches/lib/outload.spice
.include benches/lib/eq_pair.spice
.param rngh=0 gk=0 vt=0 azo=0 azf=0 azg=0 dw=32 isg=0
Vdd vdd 0 {vdd}
Vip sp 0 0.3
Vin sn 0 0.3
Rsp sp inp 50
Rsn sn inn 50
Vgap ga_p 0 dc 0.88 ac {azg/2}
Vgbp gb_p 0 dc 1.00 ac {azg/2}
Vgan ga_n 0 dc 0.88 ac {-azg/2}
Vgbn gb_n 0 dc 1.00 ac {-azg/2}
Iref vdd iref 100u
Vd0 d0 0 {vdd*(floor(dw/1)-2*floor(dw/2))}
Vd1 d1 0 {vdd*(floor(dw/2)-2*floor(dw/4))}
Vd2 d2 0 {vdd*(floor(dw/4)-2*floor(dw/8))}
Vd3 d3 0 {vdd*(floor(dw/8)-2*floor(dw/16))}
Vd4 d4 0 {vdd*(floor(dw/16)-2*floor(dw/32))}
Vd5 d5 0 {vdd*(floor(dw/32)-2*floor(dw/64))}
Bb0 db0 0 V = {vdd} - v(d0)
Bb1 db1 0 V = {vdd} - v(d1)
Bb2 db2 0 V = {vdd} - v(d2)
Bb3 db3 0 V = {vdd} - v(d3)
Bb4 db4 0 V = {vdd} - v(d4)
Bb5 db5 0 V = {vdd} - v(d5)
Vsel sel 0 {(1-rngh)*vdd}
Vselb sel_b 0 {rngh*vdd}
* --- copy L (loaded) ---
Xbias vdd 0 b_skfvs b_skcas b_skcmfb b_srfvs b_srcmfb b_tail b_tailp b_tailn b_srfvsb pga_bias
XMl1 b_skfvs b_skfvs vdd vdd sg13_lv_pmos w=3.2u l=0.25u ng=1
XMl2 b_srfvs b_srfvs 0 0 sg13_lv_nmos w=1.75u l=0.5u ng=1
Xquad ga_p gb_p ga_n gb_n fp fn 0 b_tail pga_quad
Xdac vdd 0 iref fp fn d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5 pga_trimdac
Xcmfb vdd 0 outp outn inp inn vctl vcmi b_skcmfb b_srcmfb pga_cmfb
Vddl vdd vddl 0
Xload vddl 0 fp fn outp outn vctl sel sel_b vcmi b_skcas b_tailp b_tailn pga_load
XWfp fp 0 cparasitic c=8f
XWfn fn 0 cparasitic c=8f
XWop outp 0 cparasitic c=10f
XWon outn 0 cparasitic c=10f
XWvc vctl 0 cparasitic c=5f
Xld outp outn 0 outload
Bsp fp 0 I = -{gk}*({vt} - (v(outp)-v(outn))) - {isg}
Bsn fn 0 I = {gk}*({vt} - (v(outp)-v(outn))) + {isg}
Iqp fp 0 dc 0 ac {azf}
Iqn 0 fn dc 0 ac {azf}
Izp 0 outp dc 0 ac {azo}
Izn outn 0 dc 0 ac {azo}
* --- copy U (unloaded; the gates held at DC) ---
Vgu1 uga 0 0.88
Vgu2 ugb 0 1.00
Iref2 vdd iref2 100u
Xbias2 vdd 0 u_skfvs u_skcas u_skcmfb u_srfvs u_srcmfb u_tail u_tailp u_tailn u_srfvsb pga_bias
XMu1 u_skfvs u_skfvs vdd vdd sg13_lv_pmos w=3.2u l=0.25u ng=1
XMu2 u_srfvs u_srfvs 0 0 sg13_lv_nmos w=1.75u l=0.5u ng=1
Xquad2 uga ugb uga ugb ufp ufn 0 u_tail pga_quad
Xdac2 vdd 0 iref2 ufp ufn d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5 pga_trimdac
Xcmfb2 vdd 0 uop uon inp inn uvctl uvcmi u_skcmfb u_srcmfb pga_cmfb
Xload2 vdd 0 ufp ufn uop uon uvctl sel sel_b uvcmi u_skcas u_tailp u_tailn pga_load
XWufp ufp 0 cparasitic c=8f
XWufn ufn 0 cparasitic c=8f
XWuop uop 0 cparasitic c=10f
XWuon uon 0 cparasitic c=10f
XWuvc uvctl 0 cparasitic c=5f
Iup 0 uop dc 0 ac {azo}
Iun uon 0 dc 0 ac {azo}
.option method=gear reltol=1e-4
.control
op
let itail_ma = 192*@n.xquad.xmtd.nsg13_lv_nmos[ids]*1e3
let idd_load_ma = i(vddl)*1e3
let iref_ua = abs(@n.xload.xref.xmv.nsg13_lv_pmos[ids])*1e6
let ifold_ma = abs(@n.xload.xmfp1.nsg13_lv_pmos[ids])*6*1e3
let itpart_ma = abs(@n.xload.xmsp01.nsg13_lv_pmos[ids])*16*1e3
let icasc_ma = abs(@n.xload.xmcp01.nsg13_lv_pmos[ids])*10*1e3
let isinkfix_ma = @n.xload.xmkp.nsg13_lv_nmos[ids]*1e3
let isinkst_ma = @n.xload.xmvp.nsg13_lv_nmos[ids]*1e3
let gmc_ms = @n.xload.xmcp01.nsg13_lv_pmos[gm]*10*1e3
echo "itail_ma = $&itail_ma"
echo "idd_load_ma = $&idd_load_ma"
echo "iref_ua = $&iref_ua"
echo "ifold_ma = $&ifold_ma"
set ifold = "$&ifold_ma"
echo "itpart_ma = $&itpart_ma"
echo "icasc_ma = $&icasc_ma"
echo "isinkfix_ma = $&isinkfix_ma"
echo "isinkst_ma = $&isinkst_ma"
echo "gmc_ms = $&gmc_ms"
let iquad_ma = @n.xquad.xmt.nsg13_lv_nmos[ids]*1e3
let quad_ratio = iquad_ma/itail_ma
echo "iquad_ma = $&iquad_ma"
echo "quad_ratio = $&quad_ratio"
echo "rest: fp $&v(fp) outp $&v(outp) outn $&v(outn) vctl $&v(vctl) x $&v(xload.x) vcmi $&v(vcmi) g $&v(xload.g)"
* --- outputs: R_half, own C (U), total C (L); low then high range ---
alterparam azo=1
reset
ac lin 3 1meg 1g
let zu = v(uop)-v(uon)
let zl = v(outp)-v(outn)
let rhalf_lo_ohm = real(zu[0])/2
let cown_lo_ff = 2*imag(1/zu[2])/(2*pi*1e9)*1e15
let ctot_lo_ff = 2*imag(1/zl[2])/(2*pi*1e9)*1e15
let rl = real(zl[0])/2
let f_out_lo_ghz = 1/(2*pi*rl*ctot_lo_ff*1e-15)/1e9
echo "rhalf_lo_ohm = $&rhalf_lo_ohm"
echo "cown_lo_ff = $&cown_lo_ff"
echo "ctot_lo_ff = $&ctot_lo_ff"
echo "f_out_lo_ghz = $&f_out_lo_ghz"
alterparam rngh=1
reset
ac lin 3 1meg 1g
let zu = v(uop)-v(uon)
let zl = v(outp)-v(outn)
let rhalf_hi_ohm = real(zu[0])/2
let cown_hi_ff = 2*imag(1/zu[2])/(2*pi*1e9)*1e15
let ctot_hi_ff = 2*imag(1/zl[2])/(2*pi*1e9)*1e15
let rl = real(zl[0])/2
let f_out_hi_ghz = 1/(2*pi*rl*ctot_hi_ff*1e-15)/1e9
echo "rhalf_hi_ohm = $&rhalf_hi_ohm"
echo "cown_hi_ff = $&cown_hi_ff"
echo "ctot_hi_ff = $&ctot_hi_ff"
echo "f_out_hi_ghz = $&f_out_hi_ghz"
* --- fold transimpedance (hi, then lo) and the folding node ---
alterparam azo=0
alterparam azf=1
reset
ac dec 1 1meg 1g
let rf = -real(v(outp)-v(outn))/2
let rfold_hi_ohm = rf[0]
echo "rfold_hi_ohm = $&rfold_hi_ohm"
alterparam rngh=0
reset
ac dec 1 1meg 1g
let rf = -real(v(outp)-v(outn))/2
let rfold_lo_ohm = rf[0]
let yf = 2/(v(fp)-v(fn))
let gfp_ms = abs(real(yf[0]))*1e3
let cfp_ff = abs(imag(yf[2]))/(2*pi*1e8)*1e15
let f_fold_ghz = gfp_ms*1e-3/(2*pi*cfp_ff*1e-15)/1e9
echo "rfold_lo_ohm = $&rfold_lo_ohm"
echo "gfp_ms = $&gfp_ms"
echo "cfp_ff = $&cfp_ff"
echo "f_fold_ghz = $&f_fold_ghz"
* --- quad + load with ideal gate drive ---
alterparam azf=0
alterparam azg=1
reset
ac dec 40 1meg 20g
let m = mag(v(outp)-v(outn))
let ff = real(frequency)
let g0 = m[0]
let lim = g0/sqrt(2)
let k = 1
let fb = 0
while k < length(m)
  if m[k] < lim
    let fb = exp(ln(ff[k-1]) + (ln(ff[k])-ln(ff[k-1]))*(m[k-1]-lim)/(m[k-1]-m[k]))
    break
  end
  let k = k + 1
end
let gain_ql_lo = g0
let bw_ql_lo_mhz = fb/1e6
echo "gain_ql_lo = $&gain_ql_lo"
echo "bw_ql_lo_mhz = $&bw_ql_lo_mhz"
alterparam rngh=1
reset
ac dec 40 1meg 20g
let m = mag(v(outp)-v(outn))
let ff = real(frequency)
let g0 = m[0]
let lim = g0/sqrt(2)
let k = 1
let fb = 0
while k < length(m)
  if m[k] < lim
    let fb = exp(ln(ff[k-1]) + (ln(ff[k])-ln(ff[k-1]))*(m[k-1]-lim)/(m[k-1]-m[k]))
    break
  end
  let k = k + 1
end
let gain_ql_hi = g0
let bw_ql_hi_mhz = fb/1e6
echo "gain_ql_hi = $&gain_ql_hi"
echo "bw_ql_hi_mhz = $&bw_ql_hi_mhz"
* --- the low-range peak: vod servoed to +0.30 V, words 0, +31, -32 ---
alterparam azg=0
alterparam rngh=0
alterparam gk=1
alterparam vt=0.3
reset
op
let isgv = 0.3-(v(outp)-v(outn))
let isig_pk_ma = isgv*1e3
let fold_need_ma = 1.5*isig_pk_ma + 0.075
echo "isig_pk_ma = $&isig_pk_ma"
echo "fold_need_ma = $&fold_need_ma"
let fold_ratio = $ifold/fold_need_ma
echo "fold_ratio = $&fold_ratio"
alterparam gk=0
alterparam vt=0
alterparam isg = $&isgv
foreach ww 32 63 0
  alterparam dw = $ww
  reset
  op
  let icp = abs(@n.xload.xmcp01.nsg13_lv_pmos[ids])*10*1e3
  let icn = abs(@n.xload.xmcn01.nsg13_lv_pmos[ids])*10*1e3
  let ms = abs(@n.xload.xmsp01.nsg13_lv_pmos[vds])-abs(@n.xload.xmsp01.nsg13_lv_pmos[vdss])
  let ms2 = abs(@n.xload.xmsn01.nsg13_lv_pmos[vds])-abs(@n.xload.xmsn01.nsg13_lv_pmos[vdss])
  let mf = abs(@n.xload.xmfp1.nsg13_lv_pmos[vds])-abs(@n.xload.xmfp1.nsg13_lv_pmos[vdss])
  let mf2 = abs(@n.xload.xmfn1.nsg13_lv_pmos[vds])-abs(@n.xload.xmfn1.nsg13_lv_pmos[vdss])
  let mc = abs(@n.xload.xmcp01.nsg13_lv_pmos[vds])-abs(@n.xload.xmcp01.nsg13_lv_pmos[vdss])
  let mc2 = abs(@n.xload.xmcn01.nsg13_lv_pmos[vds])-abs(@n.xload.xmcn01.nsg13_lv_pmos[vdss])
  let mo = @n.xload.xmop.nsg13_lv_nmos[vds]-@n.xload.xmop.nsg13_lv_nmos[vdss]
  let mo2 = @n.xload.xmon.nsg13_lv_nmos[vds]-@n.xload.xmon.nsg13_lv_nmos[vdss]
  let mk = @n.xload.xmkp.nsg13_lv_nmos[vds]-@n.xload.xmkp.nsg13_lv_nmos[vdss]
  let mk2 = @n.xload.xmkn.nsg13_lv_nmos[vds]-@n.xload.xmkn.nsg13_lv_nmos[vdss]
  let mv = @n.xload.xmvp.nsg13_lv_nmos[vds]-@n.xload.xmvp.nsg13_lv_nmos[vdss]
  let mv2 = @n.xload.xmvn.nsg13_lv_nmos[vds]-@n.xload.xmvn.nsg13_lv_nmos[vdss]
  let msrc = min(min(ms,ms2),min(mf,mf2))
  let mcas = min(mc,mc2)
  let msk = min(min(min(mo,mo2),min(mk,mk2)),min(mv,mv2))
  echo "peak_w$ww: outp $&v(outp) outn $&v(outn) fp $&v(fp) fn $&v(fn) icp $&icp icn $&icn ms $&ms $&ms2 mf $&mf $&mf2 mc $&mc $&mc2 mo $&mo $&mo2 mk $&mk $&mk2 mv $&mv $&mv2"
  let icmin = min(icp,icn)
  echo "icasc_min_w$ww = $&icmin"
  echo "m_src_w$ww = $&msrc"
  echo "m_casc_w$ww = $&mcas"
  echo "m_sink_w$ww = $&msk"
end
.endc
.end
