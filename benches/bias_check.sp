* bias_check -- pga_bias alone at one corner (a block check, not a sign-off bench)
*
* Run: python3 scripts/run_deck.py benches/bias_check.sp --corner NAME   (NAME: tt ss_cold fs_hot
* sf_hot ff_cold). As for the other benches, the deck carries no model lines: the script puts the
* corner's model libraries, .temp, .param vdd and every leaf cell of cells/ in front of it.
*
* Loads: every output drives the diode it has in the IP: PMOS diodes to vdd on the sinks (isk_fvs
* 4u/1u, isk_cas 4u/0.13u, isk_cmfb 3.2u/0.25u, itailp 9u/0.25u), NMOS diodes to vss on the sources
* (isrc_fvs 5u/2u, isrc_fvsb 5u/2.5u, isrc_cmfb 1.75u/0.5u, itailn 5.5u/1u) and the quad's tail-mirror
* diode (2.5u/0.35u) on itail. 0 V sources in series with the diodes read the currents.
*
* Runs: (1) transient, supply ramped 0 -> vdd in 10 us, run to 40 us: final currents, supply
*       current, start-up residuals, time to within 2 % of the final I_B, isk_fvs and itail, and the
*       core's law: gm1_rb = gm(M1)*R_B (1 in square law; R_B = V(ns)/I(M2)), the core devices' Vds,
*       M1's overdrive and M2's threshold shift against M1 (body effect);
*       (2) the same with a 100 ns ramp, run to 10 us; (3) a dc sweep of a bench copy of the
*       replica (W=1.28u L=0.8u as Mr, drain at the replica's drain voltage) for its square-law slope,
*       giving u0 from the replica current: u0_sq = sqrt(I_r)/max(d sqrt(Id)/dVgs).
* Prints every figure as `name = number`; `started = 1` when I_B ends above 1 uA in both ramps.
* idd_ua is all the current drawn from vdd: the block plus the sources' consumer diodes. su_inj_na is
* the injector's residual current, su_leg_na the start-up pull-down's, su_res_pct both against I_B.

.param tramp=10u
.option method=gear reltol=1e-4

Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Xb vdd 0 k1 k2 k3 s1 s3 tl tp tn s2 pga_bias

* consumers of the sinks: PMOS diodes to vdd
Vk1 vdd k1d 0
XDk1 k1 k1 k1d vdd sg13_lv_pmos w=4u l=1u ng=1
Vk2 vdd k2d 0
XDk2 k2 k2 k2d vdd sg13_lv_pmos w=4u l=0.13u ng=1
Vk3 vdd k3d 0
XDk3 k3 k3 k3d vdd sg13_lv_pmos w=3.2u l=0.25u ng=1
Vtp vdd tpd 0
XDtp tp tp tpd vdd sg13_lv_pmos w=9u l=0.25u ng=4
* consumers of the sources: NMOS diodes to vss
Vs1 s1d 0 0
XDs1 s1 s1 s1d 0 sg13_lv_nmos w=5u l=2u ng=1
Vs2 s2d 0 0
XDs2 s2 s2 s2d 0 sg13_lv_nmos w=5u l=2.5u ng=1
Vs3 s3d 0 0
XDs3 s3 s3 s3d 0 sg13_lv_nmos w=1.75u l=0.5u ng=1
Vtn tnd 0 0
XDtn tn tn tnd 0 sg13_lv_nmos w=5.5u l=1u ng=1
* consumer of itail: the quad's tail-mirror diode
Vtl tld 0 0
XDtl tl tl tld 0 sg13_lv_nmos w=2.5u l=0.35u ng=1

* bench copy of the replica, for its square-law slope at this corner (not connected to the block)
Vgc gc 0 0
Vdc dc 0 0.7
XMc dc gc 0 0 sg13_lv_nmos w=1.28u l=0.8u ng=1

.control
set num_threads=1
save i(Vdd) i(Vk1) i(Vk2) i(Vk3) i(Vtp) i(Vs1) i(Vs2) i(Vs3) i(Vtn) i(Vtl)
save vdd xb.g xb.vt xb.pt xb.xsu xb.vn xb.pb
save xb.ns
save @n.xb.xm1.nsg13_lv_nmos[ids] @n.xb.xmr.nsg13_lv_nmos[ids]
save @n.xb.xm1.nsg13_lv_nmos[gm] @n.xb.xm1.nsg13_lv_nmos[vds] @n.xb.xm1.nsg13_lv_nmos[vgt]
save @n.xb.xm1.nsg13_lv_nmos[vth] @n.xb.xm2a.nsg13_lv_nmos[vth] @n.xb.xm2a.nsg13_lv_nmos[vds]
save @n.xb.xm2a.nsg13_lv_nmos[ids] @n.xb.xm3.nsg13_lv_pmos[vds] @n.xb.xm4.nsg13_lv_pmos[vds]
save @n.xb.xmsi.nsg13_lv_pmos[ids] @n.xb.xmsb.nsg13_lv_nmos[ids]

* ---------- (1) 10 us supply ramp ----------
tran 20n 40u
let ib = @n.xb.xm1.nsg13_lv_nmos[ids]
let ik = i(Vk1)
let it = i(Vtl)
let n = length(time)
let last = n - 1
let ibf = ib[last]
let ikf = ik[last]
let itf = it[last]
* time after which I_B, isk_fvs and itail all stay within 2 % of their final values
let k = last
let tset = 0
while k gt 0
  let e1 = abs(ib[k]/ibf - 1)
  let e2 = abs(ik[k]/ikf - 1)
  let e3 = abs(it[k]/itf - 1)
  if e1 gt 0.02 or e2 gt 0.02 or e3 gt 0.02
    let tset = time[k+1]
    break
  end
  let k = k - 1
end
* end of the ramp, read from the supply waveform
let vddw = v(vdd)
let vr = 0.999*vecmax(vddw)
meas tran t_ramp when v(vdd)=$&vr rise=1
let settle_from_t0_us = tset*1e6
let settle_after_ramp_us = (tset - t_ramp)*1e6
if settle_after_ramp_us lt 0
  let settle_after_ramp_us = 0
end
let ib_ua = ibf*1e6
let isk_fvs_ua = ikf*1e6
let isk_cas_ua = i(Vk2)[last]*1e6
let isk_cmfb_ua = i(Vk3)[last]*1e6
let isrc_fvs_ua = i(Vs1)[last]*1e6
let isrc_fvsb_ua = i(Vs2)[last]*1e6
let isrc_cmfb_ua = i(Vs3)[last]*1e6
let itail_ua = itf*1e6
let itailp_ua = i(Vtp)[last]*1e6
let itailn_ua = i(Vtn)[last]*1e6
* core law: gm(M1) R_B, R_B from its own voltage and current
let gm1v = @n.xb.xm1.nsg13_lv_nmos[gm]
let i2v = @n.xb.xm2a.nsg13_lv_nmos[ids]
let nsv = v(xb.ns)
let rb_kohm = nsv[last]/(4*i2v[last])*1e-3
let gm1_rb = gm1v[last]*rb_kohm*1e3
let v1 = @n.xb.xm1.nsg13_lv_nmos[vds]
let v2 = @n.xb.xm2a.nsg13_lv_nmos[vds]
let v3 = @n.xb.xm3.nsg13_lv_pmos[vds]
let v4 = @n.xb.xm4.nsg13_lv_pmos[vds]
let vds_m1 = v1[last]
let vds_m2 = v2[last]
let vsd_m3 = abs(v3[last])
let vsd_m4 = abs(v4[last])
let ovv = @n.xb.xm1.nsg13_lv_nmos[vgt]
let ov_m1 = ovv[last]
let t1 = @n.xb.xm1.nsg13_lv_nmos[vth]
let t2 = @n.xb.xm2a.nsg13_lv_nmos[vth]
let dvth_m2_mv = (t2[last] - t1[last])*1e3
let idd_ua = -i(Vdd)[last]*1e6
let irv = @n.xb.xmr.nsg13_lv_nmos[ids]
let ir = irv[last]
let ir_ua = ir*1e6
let vg = v(xb.g)
let vt = v(xb.vt)
let u0_gt_v = vg[last] - vt[last]
let vpt = v(xb.pt)
let vrd = vpt[last]
let isi = @n.xb.xmsi.nsg13_lv_pmos[ids]
let isb = @n.xb.xmsb.nsg13_lv_nmos[ids]
let su_inj_na = abs(isi[last])*1e9
let su_leg_na = abs(isb[last])*1e9
let su_peak_ua = vecmax(abs(isi))*1e6
let su_res_pct = (su_inj_na + su_leg_na)*1e-9/ibf*100
let started_slow = ibf gt 1e-6
echo "ib_ua = $&ib_ua"
echo "isk_fvs_ua = $&isk_fvs_ua"
echo "isk_cas_ua = $&isk_cas_ua"
echo "isk_cmfb_ua = $&isk_cmfb_ua"
echo "isrc_fvs_ua = $&isrc_fvs_ua"
echo "isrc_fvsb_ua = $&isrc_fvsb_ua"
echo "isrc_cmfb_ua = $&isrc_cmfb_ua"
echo "itail_ua = $&itail_ua"
echo "itailp_ua = $&itailp_ua"
echo "itailn_ua = $&itailn_ua"
echo "rb_kohm = $&rb_kohm"
echo "gm1_rb = $&gm1_rb"
echo "ov_m1 = $&ov_m1"
echo "dvth_m2_mv = $&dvth_m2_mv"
echo "vds_m1 = $&vds_m1"
echo "vds_m2 = $&vds_m2"
echo "vsd_m3 = $&vsd_m3"
echo "vsd_m4 = $&vsd_m4"
echo "replica_ua = $&ir_ua"
echo "u0_gt_v = $&u0_gt_v"
echo "idd_ua = $&idd_ua"
echo "settle_from_t0_us = $&settle_from_t0_us"
echo "settle_after_ramp_us = $&settle_after_ramp_us"
echo "su_peak_ua = $&su_peak_ua"
echo "su_inj_na = $&su_inj_na"
echo "su_leg_na = $&su_leg_na"
echo "su_res_pct = $&su_res_pct"
* keep what the later runs need as control variables
set ir_keep = $&ir
set vrd_keep = $&vrd
set started_slow_keep = $&started_slow

* ---------- (2) 100 ns supply ramp ----------
alterparam tramp=100n
reset
save i(Vk1) i(Vtl) @n.xb.xm1.nsg13_lv_nmos[ids] @n.xb.xmsi.nsg13_lv_pmos[ids]
tran 2n 10u
let ib2 = @n.xb.xm1.nsg13_lv_nmos[ids]
let ik2 = i(Vk1)
let it2 = i(Vtl)
let n2 = length(time)
let last2 = n2 - 1
let ib2f = ib2[last2]
let ik2f = ik2[last2]
let it2f = it2[last2]
let k = last2
let tset2 = 0
while k gt 0
  let e1 = abs(ib2[k]/ib2f - 1)
  let e2 = abs(ik2[k]/ik2f - 1)
  let e3 = abs(it2[k]/it2f - 1)
  if e1 gt 0.02 or e2 gt 0.02 or e3 gt 0.02
    let tset2 = time[k+1]
    break
  end
  let k = k - 1
end
let settle_fast_us = tset2*1e6
let ib_fast_ua = ib2f*1e6
let started_fast = ib2f gt 1e-6
let isi2 = @n.xb.xmsi.nsg13_lv_pmos[ids]
let su_peak_fast_ua = vecmax(abs(isi2))*1e6
echo "su_peak_fast_ua = $&su_peak_fast_ua"
echo "settle_fast_us = $&settle_fast_us"
echo "ib_fast_ua = $&ib_fast_ua"
let started = started_fast and $started_slow_keep
echo "started = $&started"

* ---------- (3) replica slope at this corner ----------
alter Vdc dc = $vrd_keep
save i(Vdc)
dc Vgc 0 1.0 2m
let idc = -i(Vdc)
let sq = sqrt(abs(idc))
let dsq = deriv(sq)
let kmax = vecmax(dsq)
let u0_sq_v = sqrt($ir_keep)/kmax
echo "u0_sq_v = $&u0_sq_v"

.endc
.end
