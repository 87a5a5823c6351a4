* fold_loop: loop gain and phase margin of pga_load's fold-current reference (subcircuit pga_load_fref: OTA,
* XMn2, diode XMd, replica XMv/XMvc into R_ref), at one corner.
* The load runs in its own environment as in benches/runs/load_alone.sp (pga_bias, pga_quad with ideal gate
* voltages, pga_trimdac, pga_cmfb, pga_load and the bench load), which sets the bias nets ibt, ibc and vcmi. A
* second pga_load_fref on the same bias nets is the one measured: its loop is broken between xs (the replica's
* drain, R_ref's top) and xi (the OTA's input), which pga_load joins as its node x, and its g drives the gates
* that g drives in pga_load (12 fold-source units of 30 fingers 2.25u/0.25u and XMfk, 3 x 2.25u/0.25u, copied
* from cells/pga_load.spice), with their drains held at the folding nodes' operating voltage.
* Loop gain by Middlebrook's two injections at the break (exact for any impedances there): a voltage source in
* series (v(xi) - v(xs) = vz) gives Tv = -v(xs)/v(xi); a current into xs gives Ti = i_r/i_f, i_f the current on
* into xi, i_r the rest (into xs's side); T = (Tv*Ti - 1)/(Tv + Ti + 2).
* Prints: t_dc_db (loop gain at 1 kHz), f_c_mhz (|T| = 1), pm_deg (180 + phase of T there), gm_db (-|T| at
* the -180 deg crossing, 0 if none below 20 GHz), iref_ua.
* Run: python3 scripts/run_deck.py benches/runs/fold_loop.sp --corner NAME (each of the five corners);
* results in docs/runs/fold_loop.txt.
.include benches/lib/outload.spice
.include benches/lib/eq_pair.spice
.param av=1 ai=0
Vdd vdd 0 {vdd}
Vip sp 0 0.3
Vin sn 0 0.3
Rsp sp inp 50
Rsn sn inn 50
Vgap ga_p 0 0.88
Vgbp gb_p 0 1.00
Vgan ga_n 0 0.88
Vgbn gb_n 0 1.00
Iref vdd iref 100u
* trim word 0 (offset binary 100000)
Vd0 d0 0 0
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 0
Vd4 d4 0 0
Vd5 d5 0 {vdd}
Vb0 db0 0 {vdd}
Vb1 db1 0 {vdd}
Vb2 db2 0 {vdd}
Vb3 db3 0 {vdd}
Vb4 db4 0 {vdd}
Vb5 db5 0 0
Vsel sel 0 {vdd}
Vselb sel_b 0 0
* --- the load in its environment (as benches/runs/load_alone.sp, copy L) ---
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
* --- the reference under test, broken at x ---
Xref vdd 0 vcmi b_skcas b_tailp g xs xi pga_load_fref
Vz xi xs dc 0 ac {av}
Iz 0 xs dc 0 ac {ai}
* g's load as in cells/pga_load.spice: the fold part's 12 units and XMfk; drains at fp's operating voltage
Efd fd 0 fp 0 1
Vkd kd 0 0.6
XMfp1 fd g vdd vdd sg13_lv_pmos w=67.5u l=0.25u ng=30
XMfp2 fd g vdd vdd sg13_lv_pmos w=67.5u l=0.25u ng=30
XMfp3 fd g vdd vdd sg13_lv_pmos w=67.5u l=0.25u ng=30
XMfp4 fd g vdd vdd sg13_lv_pmos w=67.5u l=0.25u ng=30
XMfp5 fd g vdd vdd sg13_lv_pmos w=67.5u l=0.25u ng=30
XMfp6 fd g vdd vdd sg13_lv_pmos w=67.5u l=0.25u ng=30
XMfn1 fd g vdd vdd sg13_lv_pmos w=67.5u l=0.25u ng=30
XMfn2 fd g vdd vdd sg13_lv_pmos w=67.5u l=0.25u ng=30
XMfn3 fd g vdd vdd sg13_lv_pmos w=67.5u l=0.25u ng=30
XMfn4 fd g vdd vdd sg13_lv_pmos w=67.5u l=0.25u ng=30
XMfn5 fd g vdd vdd sg13_lv_pmos w=67.5u l=0.25u ng=30
XMfn6 fd g vdd vdd sg13_lv_pmos w=67.5u l=0.25u ng=30
XMfk kd g vdd vdd sg13_lv_pmos w=6.75u l=0.25u ng=3
.option method=gear reltol=1e-4
.control
op
let iref_ua = abs(@n.xref.xmv.nsg13_lv_pmos[ids])*1e6
let iref_load_ua = abs(@n.xload.xref.xmv.nsg13_lv_pmos[ids])*1e6
echo "iref_ua = $&iref_ua"
echo "iref_load_ua = $&iref_load_ua"
echo "op: xs $&v(xs) vcmi $&v(vcmi) g $&v(g) load's g $&v(xload.g) fp $&v(fp) o $&v(xref.o)"
* voltage injection
ac dec 40 1k 20g
let tv = -v(xs)/v(xi)
* current injection
alterparam av=0
alterparam ai=1
reset
ac dec 40 1k 20g
let ifw = -i(vz)
let ti = (1 - ifw)/ifw
let ff = real(frequency)
let tvv = ac1.tv
let t = (tvv*ti - 1)/(tvv + ti + 2)
let tm = mag(t)
let tp = 180*cph(t)/pi
let t_dc_db = 20*log10(tm[0])
echo "t_dc_db = $&t_dc_db"
let k = 1
let fc = 0
let pm = 0
while k < length(tm)
  if tm[k] < 1
    let fc = exp(ln(ff[k-1]) + (ln(ff[k])-ln(ff[k-1]))*(tm[k-1]-1)/(tm[k-1]-tm[k]))
    let ph = tp[k-1] + (tp[k]-tp[k-1])*(tm[k-1]-1)/(tm[k-1]-tm[k])
    let pm = 180 + ph
    break
  end
  let k = k + 1
end
let f_c_mhz = fc/1e6
let pm_deg = pm
echo "f_c_mhz = $&f_c_mhz"
echo "pm_deg = $&pm_deg"
let k = 1
let gmarg = 0
while k < length(tm)
  if tp[k] < -180
    let gmarg = -20*log10(tm[k])
    break
  end
  let k = k + 1
end
let gm_db = gmarg
echo "gm_db = $&gm_db"
.endc
.end
