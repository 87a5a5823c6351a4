* gmloop_replica: the whole pga with a replica G_m loop on follower B's current (design-review run)
* ============================================================================
* gmloop_replica.sp  --  replica G_m loop, gains and replica mismatch
* ============================================================================
* pga_gmloop holds a 1:64 replica quad on replica followers at G_m,r = 1/R_ref
* and sets follower B's sink current; it is not part of the product.
.include benches/lib/outload.spice
.include benches/lib/eq_pair.spice
.include benches/lib/word.spice
.subckt pga_gmloop vdd vss vcmi ibp ibn ibnb itail iref ibo
*
* --- I_d: two fingers of the psg diode (tail law, 4.2 uA at tt) into a wide NMOS diode; two 1:1 copies ---
* wide (60u/2u, near weak inversion) so the copies saturate at ~0.1 V; one sets dV, the other is the target
XMdq rd psg vdd vdd sg13_lv_pmos w=6u l=1u ng=2
XMrn rd rd vss vss sg13_lv_nmos w=60u l=2u ng=12
XMid1 k1 rd vss vss sg13_lv_nmos w=60u l=2u ng=12
XMid1c vrn vcd k1 vss sg13_lv_nmos w=10u l=2u ng=2
XMid2 k2 rd vss vss sg13_lv_nmos w=60u l=2u ng=12
XMid2c k2c vcd k2 vss sg13_lv_nmos w=10u l=2u ng=2
XMid2d fpr vcd2 k2c vss sg13_lv_nmos w=10u l=2u ng=2
* both copies under cascodes on one gate vcd (k1 = k2 whatever the region); the fp_r copy has a second cascode
* (gate vcd2, ~0.12 V higher) so its first cascode's drain k2c sits near vrn (0.26 V) and not at fp_r (0.8 V): with one
* cascode the copies differed by 1.1-2.8 % (k2 - k1 15-45 mV) over the corners, 0.0-1.5 % with two
* cascode gates: a diode at the cascodes' density + 5 uA (half an ibp unit) x 28 kOhm (vcd, k ~0.1-0.2 V) + 24 kOhm (vcd2)
XMkdp vcd2 ibp vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XRk2 vcd2 vcd vss rppd w=0.5u l=46.8u b=0
XRkd vcd vkd vss rppd w=0.5u l=54u b=0
XMkd vkd vkd vss vss sg13_lv_nmos w=10u l=2u ng=2
*
* --- R_ref: units of pga_load's R_L (rppd 2u wide): 8 R_hi halves (16.5u, ~2.17 kOhm) + 3 segment halves (8.2u) in
* parallel (~0.36 kOhm), ~17.7 kOhm ---
* With one segment half (18.5 kOhm) the whole pga gave gain_lo 2.054 at tt but gain_hi 4.35 at ss_cold, where the
* load's high-to-low ratio is 2.26 against 2.40 at tt (signoff ac, extracted quad and followers); 4 % less R_ref
* centres both rows (gain_lo 1.92-2.10 -> ~2.00-2.19, gain_hi 4.35-5.03 -> ~4.53-5.24 expected). 8 units alone gave
* 2.16 (schematic). The short piece sits beside the midpoint (mid ~0.2 unit off centre: ~1 mV of CM).
XRr1 vrp r1 vss rppd w=2u l=16.5u b=0
XRr2 r1 r2 vss rppd w=2u l=16.5u b=0
XRr3 r2 r3 vss rppd w=2u l=16.5u b=0
XRr4 r3 r4 vss rppd w=2u l=16.5u b=0
XRr9 r4 mid vss rppd w=2u l=8.2u b=0
XRr10 r4 mid vss rppd w=2u l=8.2u b=0
XRr11 r4 mid vss rppd w=2u l=8.2u b=0
XRr5 mid r5 vss rppd w=2u l=16.5u b=0
XRr6 r5 r6 vss rppd w=2u l=16.5u b=0
XRr7 r6 r7 vss rppd w=2u l=16.5u b=0
XRr8 r7 vrn vss rppd w=2u l=16.5u b=0
* common-mode loop: PMOS pair (n-wells on their source), tail 4 psg fingers (2 I_d). Mq1 feeds R_ref's top:
* mid up -> Mq1 less -> the chain falls. At balance Mq1 carries I_d (the sink at vrn) and mid = vcmi.
XMqt ts psg vdd vdd sg13_lv_pmos w=12u l=1u ng=4
XMq1 vrp mid ts ts sg13_lv_pmos w=4u l=1u ng=1
XMq2 vss vcmi ts ts sg13_lv_pmos w=4u l=1u ng=1
* weak DC path mid - vcmi (rppd, 10 x 38.5u, ~200 kOhm): defines the chain while the pair is off (operating point,
* start-up); the pair holds mid within 13 mV of vcmi, so it carries <= 65 nA (0.3 % of dV, 1.6 mV on vcmi)
XRcm mid vcmi vss rppd w=0.5u l=38.5u b=9
* the chain's gate capacitors set that loop's dominant pole (a single high-impedance node: the chain)
XCrp vss vrp vss vss sg13_lv_nmos w=10u l=2u ng=2
XCrn vss vrn vss vss sg13_lv_nmos w=10u l=2u ng=2
*
* --- replica cascode gate vc (= node iref): pga_fvs's vc branch at 1:1, fed by isrc_fvs (0.73 V at tt, main 0.728) ---
XMv2 iref iref vm vss sg13_lv_nmos w=4u l=0.2u ng=1
XMv1 vm vm vss vss sg13_lv_nmos w=10u l=2u ng=2
*
* --- replica followers (same L, same current densities as pga_fvs's), dc only: x is compensated by a gate capacitor
* alone (the replica drives 1:64 quad gates, so its output pole is far above x's). Sinks are whole 5u fingers as the
* real ones: a 5.94u-finger sink (B at 1:8) ran 3.7-6.2 % strong and put the replica's Vb 3-7 mV above the real one ---
* A at 1:8: M1 3 fingers of 5u (24 in pga_fvs); sink 2 units; Mp 0.75 ibp unit; Mc, Mf at 1:8
XM1ap d1ap vrp gap gap sg13_lv_pmos w=15u l=0.3u ng=3
XMsap d1ap ibn vss vss sg13_lv_nmos w=10u l=2u ng=2
XMcap xap iref d1ap vss sg13_lv_nmos w=2.5u l=0.2u ng=1
XMpap xap ibp vdd vdd sg13_lv_pmos w=3u l=1u ng=1
XMfap gap xap vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XCap vss xap vss vss sg13_lv_nmos w=5u l=2u ng=1
* B at 1:9.5 (sink 2 of 19 units): M1 5.89u/0.7u, Mp 0.63 ibp unit, Mc and Mf at 1:9.5. Replica Vb 1.4-2.6 mV below
* the real one at the five corners (sv_op runs, schematic)
XM1bp d1bp vrp gbp gbp sg13_lv_pmos w=5.89u l=0.7u ng=1
XMsbp d1bp ibnb vss vss sg13_lv_nmos w=10u l=2.5u ng=2
XMcbp xbp iref d1bp vss sg13_lv_nmos w=2.1u l=0.2u ng=1
XMpbp xbp ibp vdd vdd sg13_lv_pmos w=2.53u l=1u ng=1
XMfbp gbp xbp vdd vdd sg13_lv_pmos w=3.37u l=0.13u ng=1
XCbp vss xbp vss vss sg13_lv_nmos w=5u l=2u ng=1
* A and B on vrn: matched copies
XM1an d1an vrn gan gan sg13_lv_pmos w=15u l=0.3u ng=3
XMsan d1an ibn vss vss sg13_lv_nmos w=10u l=2u ng=2
XMcan xan iref d1an vss sg13_lv_nmos w=2.5u l=0.2u ng=1
XMpan xan ibp vdd vdd sg13_lv_pmos w=3u l=1u ng=1
XMfan gan xan vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XCan vss xan vss vss sg13_lv_nmos w=5u l=2u ng=1
XM1bn d1bn vrn gbn gbn sg13_lv_pmos w=5.89u l=0.7u ng=1
XMsbn d1bn ibnb vss vss sg13_lv_nmos w=10u l=2.5u ng=2
XMcbn xbn iref d1bn vss sg13_lv_nmos w=2.1u l=0.2u ng=1
XMpbn xbn ibp vdd vdd sg13_lv_pmos w=2.53u l=1u ng=1
XMfbn gbn xbn vdd vdd sg13_lv_pmos w=3.37u l=0.13u ng=1
XCbn vss xbn vss vss sg13_lv_nmos w=5u l=2u ng=1
*
* --- replica quad, 1:64: one 1.25u/0.8u device for each of pga_quad's 4 x 20u/0.8u ---
* M1r gate gb(vrp), M2r gate ga(vrn) drain fn_r; M3r gate gb(vrn), M4r gate ga(vrp) drain fp_r (as pga_quad)
XM1r fnr gbp vsr vss sg13_lv_nmos w=1.25u l=0.8u ng=1
XM2r fnr gan vsr vss sg13_lv_nmos w=1.25u l=0.8u ng=1
XM3r fpr gbn vsr vss sg13_lv_nmos w=1.25u l=0.8u ng=1
XM4r fpr gap vsr vss sg13_lv_nmos w=1.25u l=0.8u ng=1
* tail: 7.5u/0.35u = 1:64 of the real tail (480u/0.35u), gate on the tail mirror's node; fingers of 2.5u as XMts
XMtr vsr itail vss vss sg13_lv_nmos w=7.5u l=0.35u ng=3
*
* --- fold: PMOS sources at fp_r/fn_r: a tail-law part just above the replica's drain current (14 psg fingers) plus a
* constant-gm part (0.8 ibp unit), so the fold current (6-14 uA) is mostly constant gm and the mirror's Vds stays
* ~0.1-0.3 V over the corners; a tail-law fold ranged 7.5-18 uA (hot to ff_cold) and left the mirror in triode ---
XMts psg itail vss vss sg13_lv_nmos w=2.5u l=0.35u ng=1
XMpsd psg psg vdd vdd sg13_lv_pmos w=30u l=1u ng=10
XMsfp fpr psg vdd vdd sg13_lv_pmos w=42u l=1u ng=14
XMsgp fpr ibp vdd vdd sg13_lv_pmos w=3.2u l=1u ng=1
XMsfn fnr psg vdd vdd sg13_lv_pmos w=42u l=1u ng=14
XMsgn fnr ibp vdd vdd sg13_lv_pmos w=3.2u l=1u ng=1
* cascodes, gate vm (0.28-0.35 V): fp_r, fn_r ~0.78-0.90 V, the replica quad's drains near the real folding nodes
XMcfp dg vm fpr vdd sg13_lv_pmos w=8u l=0.25u ng=2
XMcfn o vm fnr vdd sg13_lv_pmos w=8u l=0.25u ng=2
* NMOS mirror, self-biased cascode (R_s between the cascode gate dg and the mirror gate dp): mirror devices narrow
* (strong inversion, Vgs well above the cascodes'), cascodes wide; a low-voltage cascode with a fixed gate bias lost
* its diode cascode at the hot corners (dp 0.16 V)
XRs dg dp vss rppd w=0.5u l=11.7u b=0
XMbd nd1 dp vss vss sg13_lv_nmos w=5u l=4u ng=1
XMbdc dp dg nd1 vss sg13_lv_nmos w=40u l=0.5u ng=8
XMbo nd2 dp vss vss sg13_lv_nmos w=5u l=4u ng=1
XMboc o dg nd2 vss sg13_lv_nmos w=40u l=0.5u ng=8
* dominant pole: C_o on o (120u x 4u NMOS gate); a third of it gave 49 deg at ff_cold, 56 at ss_cold
XCo vss o vss vss sg13_lv_nmos w=120u l=4u ng=24
*
* --- output: NMOS pair o vs dg, tail 1.2 x the vm diode (constant gm), into XMpd; 1:1 into ibo; floor XMbs ---
* a single degenerated NMOS on o needed o from 0.26 V (ff_cold) to 0.79 V (sf_hot) for its 1.6-13 uA and pushed the
* fold cascode or the mirror out of saturation at one end; the pair keeps o within ~70 mV of dg
XMoa po o ot vss sg13_lv_nmos w=20u l=1u ng=4
XMob vdd dg ot vss sg13_lv_nmos w=20u l=1u ng=4
XMot ot ibn vss vss sg13_lv_nmos w=3u l=2u ng=1
XMpd po po vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XMpo ibo po vdd vdd sg13_lv_pmos w=4u l=1u ng=1
* floor: 0.6 ibp unit (6 uA at tt), so the followers never have Is < Ip (a broken follower reads a large Vb: without a
* floor the servo latched at ibn ~2 uA at ss_cold and ff_cold); 0.4 unit left the signoff ac operating point failing at
* ss_cold (extracted)
XMbs ibo ibp vdd vdd sg13_lv_pmos w=2.8u l=1u ng=1
.ends pga_gmloop

.subckt pga_top_gml vdd vss inp inn outp outn iref rng trim0 trim1 trim2 trim3 trim4 trim5
Xbias vdd vss b_skfvs b_skcas b_skcmfb b_srfvs b_srcmfb b_tail b_tailp b_tailn b_srfvsb pga_bias
Xfvs vdd vss inp inn ga_p gb_p ga_n gb_n b_skfvs b_srfvs fvs_ibnb pga_fvs
Xgml vdd vss vcmi b_skfvs b_srfvs fvs_ibnb b_tail b_srfvsb fvs_ibnb pga_gmloop
Xquad ga_p gb_p ga_n gb_n fp fn vss b_tail pga_quad
Xload vdd vss fp fn outp outn vctl sel sel_b vcmi b_skcas b_tailp b_tailn pga_load
Xcmfb vdd vss outp outn inp inn vctl vcmi b_skcmfb b_srcmfb pga_cmfb
Xdac vdd vss iref fp fn d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5 pga_trimdac
Xctrl trim0 trim1 trim2 trim3 trim4 trim5 rng d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5 sel sel_b vdd vss pga_ctrl
Xpins trim0 trim1 trim2 trim3 trim4 trim5 rng vdd vss pga_pins
XWgap ga_p vss cparasitic c=5f
XWgbp gb_p vss cparasitic c=5f
XWgan ga_n vss cparasitic c=5f
XWgbn gb_n vss cparasitic c=5f
XWfp fp vss cparasitic c=8f
XWfn fn vss cparasitic c=8f
XWop outp vss cparasitic c=10f
XWon outn vss cparasitic c=10f
XWvc vctl vss cparasitic c=5f
XWsel sel vss cparasitic c=5f
XWselb sel_b vss cparasitic c=5f
XWb1 b_skfvs vss cparasitic c=10f
XWb2 b_tailn vss cparasitic c=10f
XWb3 b_skcas vss cparasitic c=10f
XWb4 b_skcmfb vss cparasitic c=10f
XWb5 b_srfvs vss cparasitic c=10f
XWb6 b_srfvsb vss cparasitic c=10f
XWb7 b_srcmfb vss cparasitic c=10f
XWb8 b_tail vss cparasitic c=10f
XWb9 b_tailp vss cparasitic c=10f
XWd0 d0 vss cparasitic c=3f
XWd1 d1 vss cparasitic c=3f
XWd2 d2 vss cparasitic c=3f
XWd3 d3 vss cparasitic c=3f
XWd4 d4 vss cparasitic c=3f
XWd5 d5 vss cparasitic c=3f
XWdb0 db0 vss cparasitic c=3f
XWdb1 db1 vss cparasitic c=3f
XWdb2 db2 vss cparasitic c=3f
XWdb3 db3 vss cparasitic c=3f
XWdb4 db4 vss cparasitic c=3f
XWdb5 db5 vss cparasitic c=3f
.ends pga_top_gml

.param rngh=0
Vdd vdd 0 {vdd}
Vip sp 0 dc 0.3 ac 0.5
Vin sn 0 dc 0.3 ac -0.5
Rsp sp inp 50
Rsn sn inn 50
Iref vdd iref 100u
Vrng rng 0 {rngh*vdd}
Xw trim0 trim1 trim2 trim3 trim4 trim5 0 word_pins w=0 vh={vdd}
Xdut vdd 0 inp inn outp outn iref rng trim0 trim1 trim2 trim3 trim4 trim5 pga_top_gml
Xld outp outn 0 outload
.option method=gear reltol=1e-4
.control
op
let ibnb_ua = @n.xdut.xfvs.xmdnb.nsg13_lv_nmos[ids]*1e6
let ibn_ua = @n.xdut.xfvs.xmdn.nsg13_lv_nmos[ids]*1e6
let vb_mv = (v(xdut.gb_p) - v(xdut.ga_p))*1e3
echo "ibnb_ua = $&ibnb_ua"
echo "ibn_ua = $&ibn_ua"
echo "vb_mv = $&vb_mv"
ac lin 1 10meg 10meg
let gain_lo = mag(v(outp)-v(outn))
echo "gain_lo = $&gain_lo"
alterparam rngh=1
reset
ac lin 1 10meg 10meg
let gain_hi = mag(v(outp)-v(outn))
echo "gain_hi = $&gain_hi"
.endc
.end
