* fvs_alone: pga_fvs with its bias and its load at one corner: pga_bias feeding ibp/ibn as in pga_top, the four
* followers driving a real pga_quad (its folding nodes fp/fn held at 0.95 V by sources, its tail fed by pga_bias's
* itail), and the wire loads pga_top puts on the follower outputs (5 fF on each of ga_p, gb_p, ga_n, gb_n) and on
* the two bias lines (10 fF each). Inputs at 0.30 V (the input common mode), each through 50 ohm. The bias outputs
* that feed other blocks are held at 0.60 V, inside each one's output range. The loops are closed (their phase
* margin is benches/fvs_loop.py's, in sign-off).
* Prints per run (one corner):
*  rest (inp = inn = 0.30 V): vb_v = V(gb_p) - V(ga_p), vb_n_v = V(gb_n) - V(ga_n); idd_fvs_ma, the current of
*    pga_fvs's vdd pin (its bias diode Mdp and the vc branch included; ibn's 10 uA comes from pga_bias's supply);
*    ga_p_v, gb_p_v (follower outputs);
*  f3db_a_ghz, f3db_b_ghz: -3 dB of V(ga_p)/V(inp) and V(gb_p)/V(inp) (AC on inp alone, inn's source held),
*    against their 1 MHz values a0_a, a0_b;
*  f3db_vb_ghz: -3 dB of the quad's differential drain current (I(fn) - I(fp), taken in the 0.95 V sources) per
*    volt of differential input (V(inp) - V(inn), AC +-0.5 on the two sources). The quad's G_m is carried by
*    Vb = gb - ga (in square law G_m = 2K*Vb), so the follower pair's A/B imbalance in gain and phase shows here
*    as it reaches the quad; gm0_ms is its 1 MHz value; in the same run (the drive the pga gives them)
*    f3db_a_dm_ghz, f3db_b_dm_ghz: V(ga_p)/V(inp) and V(gb_p)/V(inp) as above (under single-ended drive the
*    quad's common source vs_q carries half the input, under differential drive none of it);
*  at the low-range peak (inp 0.375 V, inn 0.225 V, DC): the smallest Vds - Vdsat (|Vds| - |vdss|, the kit's PSP
*    operating-point quantities) of each role over the four followers: m_m1_v (M1), m_sink_v (Ms), m_casc_v (Mc),
*    m_src_v (Mp), m_vbias_v (Mvb and Mv2 of the vc branch, shared by the four); the feedback device Mf (triode
*    allowed) only by its smallest |Vds|: vsd_fb_min_v. Each M1 is read on its first unit: the units of one
*    follower share all their nets and run on nominal models here.
* Run: python3 scripts/run_deck.py benches/runs/fvs_alone.sp --corner NAME (each of the five corners) and one
* crossing (ss, 85 C, 1.14 V: scripts/crossings.py's ss_hot_lo) through make fvs-alone; results in
* docs/runs/fvs_alone.txt.
.param vip=0.30 vin=0.30 acp=1 acn=0
Vdd vdd 0 {vdd}
Vip sp 0 dc {vip} ac {acp}
Vin sn 0 dc {vin} ac {acn}
Rsp sp inp 50
Rsn sn inn 50
* pga_fvs on its own supply pin (the block's current)
Vddf vdd vddf 0
Xbias vdd 0 b_skfvs b_skcas b_skcmfb b_srfvs b_srcmfb b_tail b_tailp b_tailn b_srfvsb pga_bias
Xfvs vddf 0 inp inn ga_p gb_p ga_n gb_n b_skfvs b_srfvs b_srfvsb pga_fvs
Xquad ga_p gb_p ga_n gb_n fp fn 0 b_tail pga_quad
Vfp fp 0 0.95
Vfn fn 0 0.95
* bias outputs of the other blocks, held inside their ranges
Vh1 b_skcas 0 0.6
Vh2 b_skcmfb 0 0.6
Vh3 b_srcmfb 0 0.6
Vh4 b_tailp 0 0.6
Vh5 b_tailn 0 0.6
* wire loads as in pga_top
XWgap ga_p 0 cparasitic c=5f
XWgbp gb_p 0 cparasitic c=5f
XWgan ga_n 0 cparasitic c=5f
XWgbn gb_n 0 cparasitic c=5f
XWb1 b_skfvs 0 cparasitic c=10f
XWb5 b_srfvs 0 cparasitic c=10f
.option method=gear reltol=1e-4
.control
* --- rest ---
op
let vb_v = v(gb_p) - v(ga_p)
let vb_n_v = v(gb_n) - v(ga_n)
let idd_fvs_ma = i(vddf)*1e3
let ga_p_v = v(ga_p)
let gb_p_v = v(gb_p)
echo "vb_v = $&vb_v"
echo "vb_n_v = $&vb_n_v"
echo "idd_fvs_ma = $&idd_fvs_ma"
echo "ga_p_v = $&ga_p_v"
echo "gb_p_v = $&gb_p_v"
echo "rest: ga_n $&v(ga_n) gb_n $&v(gb_n) vc $&v(xfvs.vc) d1ap $&v(xfvs.d1ap) d1bp $&v(xfvs.d1bp) xap $&v(xfvs.xap) xbp $&v(xfvs.xbp) ibp $&v(b_skfvs) ibn $&v(b_srfvs)"
* --- each follower's -3 dB, AC on inp ---
ac dec 100 1meg 20g
let ff = real(frequency)
let ha = mag(v(ga_p)/v(inp))
let hb = mag(v(gb_p)/v(inp))
let a0_a = ha[0]
let a0_b = hb[0]
let m = ha
let lim = m[0]/sqrt(2)
let fb = 0
let k = 1
while k < length(m)
  if m[k] < lim
    let fb = exp(ln(ff[k-1]) + (ln(ff[k])-ln(ff[k-1]))*(m[k-1]-lim)/(m[k-1]-m[k]))
    break
  end
  let k = k + 1
end
let f3db_a_ghz = fb/1e9
let pk_a = vecmax(ha)/ha[0]
let m = hb
let lim = m[0]/sqrt(2)
let fb = 0
let k = 1
while k < length(m)
  if m[k] < lim
    let fb = exp(ln(ff[k-1]) + (ln(ff[k])-ln(ff[k-1]))*(m[k-1]-lim)/(m[k-1]-m[k]))
    break
  end
  let k = k + 1
end
let f3db_b_ghz = fb/1e9
let pk_b = vecmax(hb)/hb[0]
echo "a0_a = $&a0_a"
echo "a0_b = $&a0_b"
echo "f3db_a_ghz = $&f3db_a_ghz"
echo "f3db_b_ghz = $&f3db_b_ghz"
echo "peaking (max over 1 MHz value): A $&pk_a B $&pk_b"
* --- the quad's differential current per differential input volt ---
alterparam acp=0.5
alterparam acn=-0.5
reset
ac dec 100 1meg 20g
let ff = real(frequency)
let m = mag((i(vfn) - i(vfp))/(v(inp) - v(inn)))
let gm0_ms = m[0]*1e3
let lim = m[0]/sqrt(2)
let fb = 0
let k = 1
while k < length(m)
  if m[k] < lim
    let fb = exp(ln(ff[k-1]) + (ln(ff[k])-ln(ff[k-1]))*(m[k-1]-lim)/(m[k-1]-m[k]))
    break
  end
  let k = k + 1
end
let f3db_vb_ghz = fb/1e9
let pk_vb = vecmax(m)/m[0]
let ha = mag(v(ga_p)/v(inp))
let hb = mag(v(gb_p)/v(inp))
let m = ha
let lim = m[0]/sqrt(2)
let fb = 0
let k = 1
while k < length(m)
  if m[k] < lim
    let fb = exp(ln(ff[k-1]) + (ln(ff[k])-ln(ff[k-1]))*(m[k-1]-lim)/(m[k-1]-m[k]))
    break
  end
  let k = k + 1
end
let f3db_a_dm_ghz = fb/1e9
let m = hb
let lim = m[0]/sqrt(2)
let fb = 0
let k = 1
while k < length(m)
  if m[k] < lim
    let fb = exp(ln(ff[k-1]) + (ln(ff[k])-ln(ff[k-1]))*(m[k-1]-lim)/(m[k-1]-m[k]))
    break
  end
  let k = k + 1
end
let f3db_b_dm_ghz = fb/1e9
echo "f3db_a_dm_ghz = $&f3db_a_dm_ghz"
echo "f3db_b_dm_ghz = $&f3db_b_dm_ghz"
echo "gm0_ms = $&gm0_ms"
echo "f3db_vb_ghz = $&f3db_vb_ghz"
echo "peaking (max over 1 MHz value): quad current $&pk_vb"
* --- the low-range peak: inp 0.375 V, inn 0.225 V ---
alterparam acp=0
alterparam acn=0
alterparam vip=0.375
alterparam vin=0.225
reset
op
let m1ap = abs(@n.xfvs.xm1ap1.nsg13_lv_pmos[vds]) - abs(@n.xfvs.xm1ap1.nsg13_lv_pmos[vdss])
let m1bp = abs(@n.xfvs.xm1bp1.nsg13_lv_pmos[vds]) - abs(@n.xfvs.xm1bp1.nsg13_lv_pmos[vdss])
let m1an = abs(@n.xfvs.xm1an1.nsg13_lv_pmos[vds]) - abs(@n.xfvs.xm1an1.nsg13_lv_pmos[vdss])
let m1bn = abs(@n.xfvs.xm1bn1.nsg13_lv_pmos[vds]) - abs(@n.xfvs.xm1bn1.nsg13_lv_pmos[vdss])
let msap = @n.xfvs.xmsap1.nsg13_lv_nmos[vds] - @n.xfvs.xmsap1.nsg13_lv_nmos[vdss]
let msbp = @n.xfvs.xmsbp1.nsg13_lv_nmos[vds] - @n.xfvs.xmsbp1.nsg13_lv_nmos[vdss]
let msan = @n.xfvs.xmsan1.nsg13_lv_nmos[vds] - @n.xfvs.xmsan1.nsg13_lv_nmos[vdss]
let msbn = @n.xfvs.xmsbn1.nsg13_lv_nmos[vds] - @n.xfvs.xmsbn1.nsg13_lv_nmos[vdss]
let mcap = @n.xfvs.xmcap.nsg13_lv_nmos[vds] - @n.xfvs.xmcap.nsg13_lv_nmos[vdss]
let mcbp = @n.xfvs.xmcbp.nsg13_lv_nmos[vds] - @n.xfvs.xmcbp.nsg13_lv_nmos[vdss]
let mcan = @n.xfvs.xmcan.nsg13_lv_nmos[vds] - @n.xfvs.xmcan.nsg13_lv_nmos[vdss]
let mcbn = @n.xfvs.xmcbn.nsg13_lv_nmos[vds] - @n.xfvs.xmcbn.nsg13_lv_nmos[vdss]
let mpap = abs(@n.xfvs.xmpap.nsg13_lv_pmos[vds]) - abs(@n.xfvs.xmpap.nsg13_lv_pmos[vdss])
let mpbp = abs(@n.xfvs.xmpbp.nsg13_lv_pmos[vds]) - abs(@n.xfvs.xmpbp.nsg13_lv_pmos[vdss])
let mpan = abs(@n.xfvs.xmpan.nsg13_lv_pmos[vds]) - abs(@n.xfvs.xmpan.nsg13_lv_pmos[vdss])
let mpbn = abs(@n.xfvs.xmpbn.nsg13_lv_pmos[vds]) - abs(@n.xfvs.xmpbn.nsg13_lv_pmos[vdss])
let mvb = abs(@n.xfvs.xmvb.nsg13_lv_pmos[vds]) - abs(@n.xfvs.xmvb.nsg13_lv_pmos[vdss])
let mv2 = @n.xfvs.xmv2.nsg13_lv_nmos[vds] - @n.xfvs.xmv2.nsg13_lv_nmos[vdss]
let vfap = abs(@n.xfvs.xmfap.nsg13_lv_pmos[vds])
let vfbp = abs(@n.xfvs.xmfbp.nsg13_lv_pmos[vds])
let vfan = abs(@n.xfvs.xmfan.nsg13_lv_pmos[vds])
let vfbn = abs(@n.xfvs.xmfbn.nsg13_lv_pmos[vds])
echo "peak: ga_p $&v(ga_p) gb_p $&v(gb_p) ga_n $&v(ga_n) gb_n $&v(gb_n) xap $&v(xfvs.xap) xbp $&v(xfvs.xbp) xan $&v(xfvs.xan) xbn $&v(xfvs.xbn) vc $&v(xfvs.vc)"
echo "peak m1 ap $&m1ap bp $&m1bp an $&m1an bn $&m1bn; sink $&msap $&msbp $&msan $&msbn; casc $&mcap $&mcbp $&mcan $&mcbn"
echo "peak src ap $&mpap bp $&mpbp an $&mpan bn $&mpbn; vbias Mvb $&mvb Mv2 $&mv2; fb |vds| $&vfap $&vfbp $&vfan $&vfbn"
let m_m1_v = min(min(m1ap,m1bp),min(m1an,m1bn))
let m_sink_v = min(min(msap,msbp),min(msan,msbn))
let m_casc_v = min(min(mcap,mcbp),min(mcan,mcbn))
let m_src_v = min(min(mpap,mpbp),min(mpan,mpbn))
let m_vbias_v = min(mvb,mv2)
let vsd_fb_min_v = min(min(vfap,vfbp),min(vfan,vfbn))
echo "m_m1_v = $&m_m1_v"
echo "m_sink_v = $&m_sink_v"
echo "m_casc_v = $&m_casc_v"
echo "m_src_v = $&m_src_v"
echo "m_vbias_v = $&m_vbias_v"
echo "vsd_fb_min_v = $&vsd_fb_min_v"
.endc
.end
