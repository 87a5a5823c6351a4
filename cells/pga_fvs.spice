* pga_fvs: floating voltage source of the bias-offset quad: four flipped voltage followers (DR-11, DR-16), second
* round: the loop is made fast and damped by an AC load on x instead of a dominant capacitor on x.
* Per input (inp, inn) two followers, A and B, each driving one quad gate (4 units of 20u/0.8u, ~0.5 pF, + 5 fF wire):
*   follower A: ga = in + Vsg_A, follower B: gb = in + Vsg_B; Vb = Vsg_B - Vsg_A, set by the followers' currents I1
*   and sizes alone (each M1's bulk on its source: no body effect).
* One follower (k = ap, bp, an, bn):
*   M1k  PMOS follower, gate = input, source = bulk = output; its drain d1k is a low-impedance node;
*   Msk  NMOS sink at d1k (constant gm, units of the ibn diode), carries I1 + Ip;
*   Mck  NMOS folded cascode from xk down to d1k (gate vc), carries Ip; Mpk PMOS source into xk (units of the ibp
*        diode) carries Ip, so M1 carries I1 = Is - Ip (both constant gm);
*   Mfk  PMOS feedback device from vdd to the output, gate on xk;
*   Rxk, Cbk  x's AC load: R_x (rppd) in series with a large gate capacitor. Round 1 put a capacitor on x (loop
*        dominant at x, crossover 70-140 MHz, follower a plain source follower above it: 0.39 / 0.26 GHz at tt,
*        whole pga bw_lo 184 MHz). Here x is high impedance at dc only; above ~50 MHz it is R_x, so the loop gain is
*        flat (gm_f*R_x) up to x's pole, and the loop crosses over at 0.4-0.8 GHz with PM >= 60 deg.
* Why not a PMOS diode on x that Mf mirrors N:1: tried (N = 3 and 5, at tt, in the second round's design runs, not kept): a PMOS of L = 0.13 um has f_T of
* 3-12 GHz at the overdrives that keep Mf near saturation (kit, schematic, |Vds| 0.15-0.3 V), so x's pole
* f_T/(N+1) is ~1 GHz: PM 30 deg at N = 5, and at N = 3 the followers reach 0.9 GHz; and Mf in triode at B's hot
* peak would move the mirror ratio, hence I1 and Vb, with the signal. The AC load keeps I1 exact at dc.
* Limit (what this cut does not reach): the loop carries M1's drain capacitance (d1, ~0.1-0.2 pF) and Mf's gate
* (PMOS f_T); the closed-loop -3 dB is ~sqrt(f_out * f_loop) ~1 GHz, not the 2.5-3 GHz the whole pga needs.
* Why folded: a plain flipped follower ties M1's drain to xk = vdd - Vsg_f, ~0.76 V at ff_cold (1.26 V), above
* inp_trough + |Vtp| (~0.6 V): M1 leaves saturation at the input trough. Folded, M1's drain sits at d1 ~ Vgs of a
* sink unit (the wide-swing bias vc below) whatever vdd, and xk floats at vdd - Vsg_f above it.
* Bias: ibp is the node of a PMOS diode pulled down by 10 uA (pga_bias isk_fvs); ibn the node of an NMOS diode fed
* 10 uA (pga_bias isrc_fvs). Both follow the constant-gm law, so Vb ~ sqrt(I/beta_p).
* Figures below: schematic; fvs_alone = benches/runs/fvs_alone.sp (pga_bias + pga_fvs + a pga_quad as the gate
* load, folding nodes held at 0.95 V, wire loads as pga_top; rest = 0.30 V in, peak = inp 0.375 / inn 0.225 V;
* make fvs-alone, docs/runs/fvs_alone.txt; node voltages in each run's log). Vb (rest): tt 0.122, ss_cold 0.080,
* ff_cold 0.084, fs_hot 0.163, sf_hot 0.162 V; block current 0.71 mA at tt (0.44-1.03 mA over the corners).
* Follower -3 dB under the differential drive the pga gives (A / B): tt 1.08 / 0.87 GHz, ss_cold 0.89 / 0.72,
* fs_hot 1.23 / 0.95, sf_hot 1.27 / 1.00, ff_cold 0.97 / 0.80; the quad's differential current per volt of input
* (both followers and the quad's gates) 0.94 GHz at tt, 0.85-1.06 GHz over the corners. Loops: fvs bench.
.subckt pga_fvs vdd vss inp inn ga_p gb_p ga_n gb_n ibp ibn ibnb
* --- bias diodes (units of the mirrors below) ---
* PMOS unit 4u/1u at 10 uA: the fold sources Mp and the vc branch are copies of it
XMdp ibp ibp vdd vdd sg13_lv_pmos w=4u l=1u ng=1
* NMOS unit 5u/2u at 10 uA: A's sinks and the vc stack are whole numbers of it (long L: the kit's 2 nm sigma of L is
* 0.1 % of the current; a sink's error moves Vsg by (ov1/2)*dI/I)
XMdn ibn ibn vss vss sg13_lv_nmos w=5u l=2u ng=1
* follower B's sink diode, its own node for the G_m loop; B's unit 5u/2.5u (sink mismatch ~1/L, headroom at fs_hot)
XMdnb ibnb ibnb vss vss sg13_lv_nmos w=5u l=2.5u ng=1
* --- cascode gate vc (wide swing): 10 uA into a stack of two sink units (Mv1, vm) and Mv2 ---
XMvb vc ibp vdd vdd sg13_lv_pmos w=4u l=1u ng=1
* vc: half copy of Mc's density (2.5 vs 3 uA/um, same L), so d1 ~ V(vm); Mvb keeps >= 0.045 V at ss 85 C 1.14 V (fvs_alone)
XMv2 vc vc vm vss sg13_lv_nmos w=4u l=0.2u ng=1
XMv1 vm vm vss vss sg13_lv_nmos w=10u l=2u ng=2
* --- follower A, inp side: I1 = 100 uA ---
* M1: 6 units of 20u/0.3u (4 fingers of 5 um), 36 um^2 in all (offset: sigma Vt ~0.37 mV); sized for the plan's
* ~0.05 V overdrive at tt (DR-16). Each unit its own instance, as drawn (the kit draws dL/dW once per instance).
XM1ap1 d1ap inp ga_p ga_p sg13_lv_pmos w=20u l=0.3u ng=4
XM1ap2 d1ap inp ga_p ga_p sg13_lv_pmos w=20u l=0.3u ng=4
XM1ap3 d1ap inp ga_p ga_p sg13_lv_pmos w=20u l=0.3u ng=4
XM1ap4 d1ap inp ga_p ga_p sg13_lv_pmos w=20u l=0.3u ng=4
XM1ap5 d1ap inp ga_p ga_p sg13_lv_pmos w=20u l=0.3u ng=4
XM1ap6 d1ap inp ga_p ga_p sg13_lv_pmos w=20u l=0.3u ng=4
* sink: 16 units (160 uA = I1 100 + Ip 60), drawn as 8 pairs on a shared drain
XMsap1 d1ap ibn vss vss sg13_lv_nmos w=10u l=2u ng=2
XMsap2 d1ap ibn vss vss sg13_lv_nmos w=10u l=2u ng=2
XMsap3 d1ap ibn vss vss sg13_lv_nmos w=10u l=2u ng=2
XMsap4 d1ap ibn vss vss sg13_lv_nmos w=10u l=2u ng=2
XMsap5 d1ap ibn vss vss sg13_lv_nmos w=10u l=2u ng=2
XMsap6 d1ap ibn vss vss sg13_lv_nmos w=10u l=2u ng=2
XMsap7 d1ap ibn vss vss sg13_lv_nmos w=10u l=2u ng=2
XMsap8 d1ap ibn vss vss sg13_lv_nmos w=10u l=2u ng=2
* fold cascode, 60 uA (Ip): short and wide for d1's pole (gm_c / C_d1) and a low saturation voltage
XMcap xap vc d1ap vss sg13_lv_nmos w=20u l=0.2u ng=4
* fold source Mp: 6 units of the ibp diode, Ip = 60 uA (sets I1 = Is - Ip; x is high impedance at dc)
XMpap xap ibp vdd vdd sg13_lv_pmos w=24u l=1u ng=6
* feedback device: short for its f_T (the loop's x node is gm_f / C_x limited); carries I1 with x >= 0.52 V (fvs_alone, ss 85 C 1.14 V)
XMfap ga_p xap vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
* AC load of x: R_x (rppd, 8 squares, ~2.1 kOhm) to a gate capacitor; at dc x stays high impedance (I1 exact
* whatever Mf's region), from ~30 MHz up the loop gain is flat, gm_f*R_x ~ 2-3, and x's pole sits at 1/(R_x*C_x):
* R_x sets the phase margin (fvs bench)
XRap xap rap vss rppd w=0.5u l=4u
* C_b: 200u/2u NMOS gate (~1.5 pF) puts the zero 1/(R_x*C_b) near 50 MHz, below the output pole
XCap vss rap vss vss sg13_lv_nmos w=200u l=2u ng=40
* --- follower B, inp side: I1 = 130 uA ---
* M1: 4 units of 14u/0.7u (2 fingers of 7 um), 39 um^2 in all. Its longer L
* gives a |Vt| ~0.019 V below A's, which Vb includes.
XM1bp1 d1bp inp gb_p gb_p sg13_lv_pmos w=14u l=0.7u ng=2
XM1bp2 d1bp inp gb_p gb_p sg13_lv_pmos w=14u l=0.7u ng=2
XM1bp3 d1bp inp gb_p gb_p sg13_lv_pmos w=14u l=0.7u ng=2
XM1bp4 d1bp inp gb_p gb_p sg13_lv_pmos w=14u l=0.7u ng=2
* sink: 19 units of the ibnb diode (190 uA = I1 130 + Ip 60), drawn as 9 pairs on a shared drain and one single
XMsbp1 d1bp ibnb vss vss sg13_lv_nmos w=10u l=2.5u ng=2
XMsbp2 d1bp ibnb vss vss sg13_lv_nmos w=10u l=2.5u ng=2
XMsbp3 d1bp ibnb vss vss sg13_lv_nmos w=10u l=2.5u ng=2
XMsbp4 d1bp ibnb vss vss sg13_lv_nmos w=10u l=2.5u ng=2
XMsbp5 d1bp ibnb vss vss sg13_lv_nmos w=10u l=2.5u ng=2
XMsbp6 d1bp ibnb vss vss sg13_lv_nmos w=10u l=2.5u ng=2
XMsbp7 d1bp ibnb vss vss sg13_lv_nmos w=10u l=2.5u ng=2
XMsbp8 d1bp ibnb vss vss sg13_lv_nmos w=10u l=2.5u ng=2
XMsbp9 d1bp ibnb vss vss sg13_lv_nmos w=10u l=2.5u ng=2
XMsbp10 d1bp ibnb vss vss sg13_lv_nmos w=5u l=2.5u ng=1
XMcbp xbp vc d1bp vss sg13_lv_nmos w=20u l=0.2u ng=4
XMpbp xbp ibp vdd vdd sg13_lv_pmos w=24u l=1u ng=6
* feedback device: at the peak B's output reaches 0.97-1.0 V at 1.14 V hot, Mf in triode; 32u holds x >= 0.54 V
* (ss 85 C 1.14 V, fvs_alone) for the cascode below it
XMfbp gb_p xbp vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8
* R_x shorter than A's (5.4 squares): B's Mf has twice A's gm_f (phase margin: fvs bench)
XRbp xbp rbp vss rppd w=0.5u l=2.7u
XCbp vss rbp vss vss sg13_lv_nmos w=200u l=2u ng=40
* --- inn side: matched copies, separate instances ---
XM1an1 d1an inn ga_n ga_n sg13_lv_pmos w=20u l=0.3u ng=4
XM1an2 d1an inn ga_n ga_n sg13_lv_pmos w=20u l=0.3u ng=4
XM1an3 d1an inn ga_n ga_n sg13_lv_pmos w=20u l=0.3u ng=4
XM1an4 d1an inn ga_n ga_n sg13_lv_pmos w=20u l=0.3u ng=4
XM1an5 d1an inn ga_n ga_n sg13_lv_pmos w=20u l=0.3u ng=4
XM1an6 d1an inn ga_n ga_n sg13_lv_pmos w=20u l=0.3u ng=4
XMsan1 d1an ibn vss vss sg13_lv_nmos w=10u l=2u ng=2
XMsan2 d1an ibn vss vss sg13_lv_nmos w=10u l=2u ng=2
XMsan3 d1an ibn vss vss sg13_lv_nmos w=10u l=2u ng=2
XMsan4 d1an ibn vss vss sg13_lv_nmos w=10u l=2u ng=2
XMsan5 d1an ibn vss vss sg13_lv_nmos w=10u l=2u ng=2
XMsan6 d1an ibn vss vss sg13_lv_nmos w=10u l=2u ng=2
XMsan7 d1an ibn vss vss sg13_lv_nmos w=10u l=2u ng=2
XMsan8 d1an ibn vss vss sg13_lv_nmos w=10u l=2u ng=2
XMcan xan vc d1an vss sg13_lv_nmos w=20u l=0.2u ng=4
XMpan xan ibp vdd vdd sg13_lv_pmos w=24u l=1u ng=6
XMfan ga_n xan vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
XRan xan ran vss rppd w=0.5u l=4u
XCan vss ran vss vss sg13_lv_nmos w=200u l=2u ng=40
XM1bn1 d1bn inn gb_n gb_n sg13_lv_pmos w=14u l=0.7u ng=2
XM1bn2 d1bn inn gb_n gb_n sg13_lv_pmos w=14u l=0.7u ng=2
XM1bn3 d1bn inn gb_n gb_n sg13_lv_pmos w=14u l=0.7u ng=2
XM1bn4 d1bn inn gb_n gb_n sg13_lv_pmos w=14u l=0.7u ng=2
XMsbn1 d1bn ibnb vss vss sg13_lv_nmos w=10u l=2.5u ng=2
XMsbn2 d1bn ibnb vss vss sg13_lv_nmos w=10u l=2.5u ng=2
XMsbn3 d1bn ibnb vss vss sg13_lv_nmos w=10u l=2.5u ng=2
XMsbn4 d1bn ibnb vss vss sg13_lv_nmos w=10u l=2.5u ng=2
XMsbn5 d1bn ibnb vss vss sg13_lv_nmos w=10u l=2.5u ng=2
XMsbn6 d1bn ibnb vss vss sg13_lv_nmos w=10u l=2.5u ng=2
XMsbn7 d1bn ibnb vss vss sg13_lv_nmos w=10u l=2.5u ng=2
XMsbn8 d1bn ibnb vss vss sg13_lv_nmos w=10u l=2.5u ng=2
XMsbn9 d1bn ibnb vss vss sg13_lv_nmos w=10u l=2.5u ng=2
XMsbn10 d1bn ibnb vss vss sg13_lv_nmos w=5u l=2.5u ng=1
XMcbn xbn vc d1bn vss sg13_lv_nmos w=20u l=0.2u ng=4
XMpbn xbn ibp vdd vdd sg13_lv_pmos w=24u l=1u ng=6
XMfbn gb_n xbn vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8
XRbn xbn rbn vss rppd w=0.5u l=2.7u
XCbn vss rbn vss vss sg13_lv_nmos w=200u l=2u ng=40
.ends pga_fvs
