* pga_load: folded output stage (DR-2), range switch (DR-12) and fold-current reference (DR-14, DR-19).
* The quad drains into the low-impedance folding nodes fp/fn (~0.95 V), fed by PMOS current sources; PMOS
* common-gate devices fold the difference down into outp/outn (0.60 V common mode), where cascoded NMOS sinks
* and the rppd loads sit. A part of each sink is steered by vctl (CMFB).
* PMOS sources = the quad's half tail (XMsp*/XMsn*, from ibt: pga_bias itailp, which equals the tail reference)
* + the fold part (XMfp*/XMfn*, from g: a V/R current, vcmi across an rppd matched to R_L, subcircuit
* pga_load_fref below), so the fold current follows the low-range peak signal current (0.15 V / R_half,lo) at
* every corner (DR-19).
* Range: R_hi (two halves, outp-vgd-outn) is always there; the low-range segment (two halves) is closed at its
* midpoint (the output common mode) by XMgn (isolated p-well on vgd) and XMgp (n-well on vgd). sel=1/sel_b=0
* closes it: low range, 2 V/V.
* Ports: ibt = PMOS diode node pulled down by itailp (~20 uA at tt); ibn = NMOS diode node fed by itailn (same
* current); ibc = node pulled down by 10 uA constant-gm (isk_cas); vcmi = input common mode (~0.30 V, 25 kOhm
* source), gate loads only.
* Figures in these comments: this schematic; benches/runs/load_alone.sp (the load with pga_bias, pga_quad,
* pga_cmfb, pga_trimdac, the quad's gates held by ideal sources; results in docs/runs/load_alone.txt),
* benches/runs/fold_loop.sp (the fold-reference loop, docs/runs/fold_loop.txt), benches/runs/load_startup.sp
* and benches/runs/switch_ron.sp, corners as named.
* Headroom against bandwidth (third round). At 1.14 V the low-range peak leaves vdd - 0.75 V = 0.39 V for a source
* (~2.2 mA a side at the hot corners) and a fold cascode (0.75-0.80 mA on the high side), and the 0.41-0.45 V
* trough for a sink and its cascode. The second round (sources 2.25u fingers at L = 0.35u, fold cascode 60u, sink
* cascode 20u) reached quad+load 813 / 332 MHz (lo / hi, tt) with all four below saturation at the peak at fs_hot
* and sf_hot (sources -0.035, fold cascodes -0.074, sinks -0.021 V) and the sources at -0.039 V at ss_cold (fold
* ratio 0.97 there). This round holds every margin >= 0 at the five corners with the output common mode where the
* second round had it, trading the architecture's 30 mV down to 5-10 mV at fs_hot and sf_hot (smallest: sinks
* +4.7 mV at both, fold cascodes +6.7 mV at sf_hot, sources +8.0 mV at fs_hot), and pays with capacitance: about
* half the current density in the sources (C at fp 0.80 -> 1.38 pF, fold pole 1.44 -> 0.96 GHz) and a 160u fold
* cascode with a 50u sink cascode (own C at the outputs 90 -> 172 fF, lo range): quad+load 582 / 245 MHz at tt
* (813 / 332 before), gain 2.11 / 5.14 with ideal gate drive (1.96 / 4.68 before: the fold passes 81 % of the
* quad's current against 76 %). Whole pga at tt (ac bench, schematic): bw_lo 623 MHz, bw_hi 253 MHz, gain 2.18 /
* 5.24, own C 210 fF. Neither bandwidth row is in reach of the load at the quad's present G_m
* (docs/runs/load_alone.txt).
.subckt pga_load vdd vss fp fn outp outn vctl sel sel_b vcmi ibc ibt ibn
*
* --- tail part of the sources: 104 x the ibt diode's current ---
* The quad's tail is 192 x its diode by width, but its one-finger 2.5 um diode against 5 um tail fingers makes
* the real tail 1.10-1.23 x that (tt 1.16, ss_cold 1.10, fs_hot 1.23); 104 x (416 fingers a side against the
* diode's 4) gives 1.083 x half the nominal tail; the rest comes out of the fold cascodes (0.45 mA at rest, tt)
* and the sinks follow (fixed part 27 x). 108 x put 0.07 mA more through the fold cascodes and cost ~4 mV of
* the sources' and fold cascodes' summed margin at sf_hot.
* Fingers of 2.25 um at L = 0.25 um, at about half the second round's current density (vdss 0.17 V at fs_hot's
* peak); L = 0.25 um gives ~1.3 x the current per um of L = 0.35 um at the same vdss. The kit's 2 nm sigma of L is
* 0.8 % of current per instance at L = 0.25 um: each side is 16 units of 26 fingers (58.5u), the units a layout
* would draw (the load is not drawn yet), so the draws average over 16 (the second round's 8 units at L = 0.35 um
* average to about the same). Output offset over
* 30 seeds (load_alone with mismatch, tt, quad gates ideal, op only): 5.49 mV sigma at gain 2.11 against 5.44 mV
* at gain 1.96 in the second round (2.6 / 2.8 mV at the input); 8 units at L = 0.2 um gave 6.21 mV (gain 2.03).
* The diode (4 fingers) sits under a replica of the fold cascode (XMdtc, gate ibc, the cascode's density) so that
* its Vsd is the sources' Vsd (~0.2 V).
XMdt t1 ibt vdd vdd sg13_lv_pmos w=9u l=0.25u ng=4
XMdtc ibt ibc t1 vdd sg13_lv_pmos w=6.4u l=0.13u ng=1
XMsp01 fp ibt vdd vdd sg13_lv_pmos w=58.5u l=0.25u ng=26
XMsp02 fp ibt vdd vdd sg13_lv_pmos w=58.5u l=0.25u ng=26
XMsp03 fp ibt vdd vdd sg13_lv_pmos w=58.5u l=0.25u ng=26
XMsp04 fp ibt vdd vdd sg13_lv_pmos w=58.5u l=0.25u ng=26
XMsp05 fp ibt vdd vdd sg13_lv_pmos w=58.5u l=0.25u ng=26
XMsp06 fp ibt vdd vdd sg13_lv_pmos w=58.5u l=0.25u ng=26
XMsp07 fp ibt vdd vdd sg13_lv_pmos w=58.5u l=0.25u ng=26
XMsp08 fp ibt vdd vdd sg13_lv_pmos w=58.5u l=0.25u ng=26
XMsp09 fp ibt vdd vdd sg13_lv_pmos w=58.5u l=0.25u ng=26
XMsp10 fp ibt vdd vdd sg13_lv_pmos w=58.5u l=0.25u ng=26
XMsp11 fp ibt vdd vdd sg13_lv_pmos w=58.5u l=0.25u ng=26
XMsp12 fp ibt vdd vdd sg13_lv_pmos w=58.5u l=0.25u ng=26
XMsp13 fp ibt vdd vdd sg13_lv_pmos w=58.5u l=0.25u ng=26
XMsp14 fp ibt vdd vdd sg13_lv_pmos w=58.5u l=0.25u ng=26
XMsp15 fp ibt vdd vdd sg13_lv_pmos w=58.5u l=0.25u ng=26
XMsp16 fp ibt vdd vdd sg13_lv_pmos w=58.5u l=0.25u ng=26
XMsn01 fn ibt vdd vdd sg13_lv_pmos w=58.5u l=0.25u ng=26
XMsn02 fn ibt vdd vdd sg13_lv_pmos w=58.5u l=0.25u ng=26
XMsn03 fn ibt vdd vdd sg13_lv_pmos w=58.5u l=0.25u ng=26
XMsn04 fn ibt vdd vdd sg13_lv_pmos w=58.5u l=0.25u ng=26
XMsn05 fn ibt vdd vdd sg13_lv_pmos w=58.5u l=0.25u ng=26
XMsn06 fn ibt vdd vdd sg13_lv_pmos w=58.5u l=0.25u ng=26
XMsn07 fn ibt vdd vdd sg13_lv_pmos w=58.5u l=0.25u ng=26
XMsn08 fn ibt vdd vdd sg13_lv_pmos w=58.5u l=0.25u ng=26
XMsn09 fn ibt vdd vdd sg13_lv_pmos w=58.5u l=0.25u ng=26
XMsn10 fn ibt vdd vdd sg13_lv_pmos w=58.5u l=0.25u ng=26
XMsn11 fn ibt vdd vdd sg13_lv_pmos w=58.5u l=0.25u ng=26
XMsn12 fn ibt vdd vdd sg13_lv_pmos w=58.5u l=0.25u ng=26
XMsn13 fn ibt vdd vdd sg13_lv_pmos w=58.5u l=0.25u ng=26
XMsn14 fn ibt vdd vdd sg13_lv_pmos w=58.5u l=0.25u ng=26
XMsn15 fn ibt vdd vdd sg13_lv_pmos w=58.5u l=0.25u ng=26
XMsn16 fn ibt vdd vdd sg13_lv_pmos w=58.5u l=0.25u ng=26
*
* --- fold part of the sources: 60 x I_ref, I_ref = vcmi / R_ref (pga_load_fref) ---
* 180 fingers a side (6 units of 30, 2.25u/0.25u, three fingers per I_ref, near the tail part's density: with two
* these units sat 12 mV below the tail units at the peak): 0.58 mA at tt, 0.53-0.64 mA over the corners;
* >= 1.5 x the quad's peak current per side + the DAC's 75 uA at every corner (fold_ratio 1.10 ss_cold - 1.22
* sf_hot in benches/runs/load_alone.sp). The fold passes 81 % of the quad's current at tt (76 % in the second
* round: the sources' gds at fp against the cascode's gm+gmb).
Xref vdd vss vcmi ibc ibt g x x pga_load_fref
XMfp1 fp g vdd vdd sg13_lv_pmos w=67.5u l=0.25u ng=30
XMfp2 fp g vdd vdd sg13_lv_pmos w=67.5u l=0.25u ng=30
XMfp3 fp g vdd vdd sg13_lv_pmos w=67.5u l=0.25u ng=30
XMfp4 fp g vdd vdd sg13_lv_pmos w=67.5u l=0.25u ng=30
XMfp5 fp g vdd vdd sg13_lv_pmos w=67.5u l=0.25u ng=30
XMfp6 fp g vdd vdd sg13_lv_pmos w=67.5u l=0.25u ng=30
XMfn1 fn g vdd vdd sg13_lv_pmos w=67.5u l=0.25u ng=30
XMfn2 fn g vdd vdd sg13_lv_pmos w=67.5u l=0.25u ng=30
XMfn3 fn g vdd vdd sg13_lv_pmos w=67.5u l=0.25u ng=30
XMfn4 fn g vdd vdd sg13_lv_pmos w=67.5u l=0.25u ng=30
XMfn5 fn g vdd vdd sg13_lv_pmos w=67.5u l=0.25u ng=30
XMfn6 fn g vdd vdd sg13_lv_pmos w=67.5u l=0.25u ng=30
*
* --- fold cascodes: carry the fold part less the DAC's share, +- the signal current (0.45 mA at rest, tt) ---
* 160u/0.13u: vdss at 0.89 mA (sf_hot, Vsd 0.19 V, one device of the kit) is 0.26 V at 60u, 0.215 at 120u, 0.19
* at 240u, and the 0.39 V above the peak holds the source's vdss too. Each 60u costs ~40 fF of drain at the
* output (own C 90 -> 129 fF at 60 -> 120u, tt), the largest share of the output's own capacitance; 140u left
* the fold cascodes at -3 mV at sf_hot with the common mode held. L = 0.2 um was run in the second round and lost
* more gm than it saved.
* ten units of two fingers on a shared drain a side: the kit draws dL once per unit (2 nm is 1.5 % of L)
XMcp01 outp ibc fp vdd sg13_lv_pmos w=16u l=0.13u ng=2
XMcp02 outp ibc fp vdd sg13_lv_pmos w=16u l=0.13u ng=2
XMcp03 outp ibc fp vdd sg13_lv_pmos w=16u l=0.13u ng=2
XMcp04 outp ibc fp vdd sg13_lv_pmos w=16u l=0.13u ng=2
XMcp05 outp ibc fp vdd sg13_lv_pmos w=16u l=0.13u ng=2
XMcp06 outp ibc fp vdd sg13_lv_pmos w=16u l=0.13u ng=2
XMcp07 outp ibc fp vdd sg13_lv_pmos w=16u l=0.13u ng=2
XMcp08 outp ibc fp vdd sg13_lv_pmos w=16u l=0.13u ng=2
XMcp09 outp ibc fp vdd sg13_lv_pmos w=16u l=0.13u ng=2
XMcp10 outp ibc fp vdd sg13_lv_pmos w=16u l=0.13u ng=2
XMcn01 outn ibc fn vdd sg13_lv_pmos w=16u l=0.13u ng=2
XMcn02 outn ibc fn vdd sg13_lv_pmos w=16u l=0.13u ng=2
XMcn03 outn ibc fn vdd sg13_lv_pmos w=16u l=0.13u ng=2
XMcn04 outn ibc fn vdd sg13_lv_pmos w=16u l=0.13u ng=2
XMcn05 outn ibc fn vdd sg13_lv_pmos w=16u l=0.13u ng=2
XMcn06 outn ibc fn vdd sg13_lv_pmos w=16u l=0.13u ng=2
XMcn07 outn ibc fn vdd sg13_lv_pmos w=16u l=0.13u ng=2
XMcn08 outn ibc fn vdd sg13_lv_pmos w=16u l=0.13u ng=2
XMcn09 outn ibc fn vdd sg13_lv_pmos w=16u l=0.13u ng=2
XMcn10 outn ibc fn vdd sg13_lv_pmos w=16u l=0.13u ng=2
* cascode gate: a 1/40 replica of the cascode (4u/0.13u) as a diode plus R_c carrying I_c: fp ~ vdd - I_c*R_c.
* I_c = 10 uA constant-gm (isk_cas) + ~22 uA copied from the tail reference (XMcs from ibn): the constant-gm
* part's drop falls at cold (I ~ 1/(mu R^2)) while the tail reference's rises, so the tail share is weighted
* ~2 : 1 to move fp down at ss_cold, where the cascode has room and the sources have none (with 1 : 1 the sources
* were at -0.006 V and the cascode at +0.096 V there); R_c is set for the balance at fs_hot and sf_hot.
XMcd c1 c1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XRc c1 ibc vss rppd w=0.5u l=12.9u b=0
XMdn ibn ibn vss vss sg13_lv_nmos w=5.5u l=1u ng=1
XMcs ibc ibn vss vss sg13_lv_nmos w=6u l=1u ng=1
*
* --- NMOS sinks at the outputs: the fold part less the DAC's mean share (37.5 uA) and the CMFB sense current
* (~15 uA), a V/R current as the fold part: XMfk (three fingers, as XMv) under a cascode replica XMfkc (its Vsd
* as the sources': without it the copy ran 13 % high at L = 0.2 um) feeds the diode XMdk; fixed 27 x (kd, 5u
* fingers), steered 21 x (2.5u fingers). Fixed fingers of 5u at L = 1u (second round 2.5u): vdss 0.175 V at the
* trough at fs_hot and sf_hot. The steered fingers stay at 2.5u so that vctl sits where the second round had it
* (0.36 V at fs_hot): at 5u vctl fell to 0.29 V and the CMFB's output common mode with it (0.561 V at fs_hot,
* against 0.579-0.580 V) ---
XMfk kf1 g vdd vdd sg13_lv_pmos w=6.75u l=0.25u ng=3
XMfkc kd ibc kf1 vdd sg13_lv_pmos w=3.2u l=0.13u ng=1
XMdk kd kd vss vss sg13_lv_nmos w=5u l=1u ng=1
XMkp kp kd vss vss sg13_lv_nmos w=135u l=1u ng=27
XMkn kn kd vss vss sg13_lv_nmos w=135u l=1u ng=27
XMvp kp vctl vss vss sg13_lv_nmos w=52.5u l=1u ng=21
XMvn kn vctl vss vss sg13_lv_nmos w=52.5u l=1u ng=21
* cascodes 50u/0.13u (vdss 0.18 V at 0.52 mA, sf_hot; 0.23 V at 20u); gate vnc (~0.73-0.79 V hot) from a weak
* diode (0.40u/2u) fed by ~10 uA (two 2.25u fingers at the ibt diode's density), a copy of the tail reference:
* the sinks' drains sit at ~0.20 V at the trough
XMop outp vnc kp vss sg13_lv_nmos w=50u l=0.13u ng=10
XMon outn vnc kn vss sg13_lv_nmos w=50u l=0.13u ng=10
XMnc1 vnc ibt vdd vdd sg13_lv_pmos w=4.5u l=0.25u ng=2
XMnc2 vnc vnc vss vss sg13_lv_nmos w=0.40u l=2u ng=1
*
* --- loads: rppd, w = 2u ---
* Fold transimpedance per side (quad current at fp/fn to the output; tt, benches/runs/load_alone.sp through
* scripts/run_deck.py): R_half 637 / 1636 ohm (lo/hi) at the outputs, of which the fold passes 81 %.
* high range: R_hi half, ~2.17 kOhm
XRhp outp vgd vss rppd w=2u l=16.5u b=0
XRhn vgd outn vss rppd w=2u l=16.5u b=0
* low-range segment halves, ~1.2 kOhm
XRlp outp la vss rppd w=2u l=7.55u b=0
XRln lb outn vss rppd w=2u l=7.55u b=0
* range switch at the segment's midpoint (0.60 V): NMOS in an isolation box, p-well on vgd; PMOS, n-well on vgd.
* Ron 68 ohm tt, 113 ss_cold, 88 fs_hot, 107 sf_hot, 39 ff_cold (benches/runs/switch_ron.sp): gain_lo moves
* -0.7..+1.1 % against tt (1.8 % spread). Off, 34 fF a side at la/lb, seen through the segment in the high range.
* Most of its conductance is the NMOS (PMOS 1.7-3.0 kOhm): the PMOS is kept small for the capacitance.
XMgn la sel lb vgd sg13_lv_nmos w=48u l=0.35u ng=8
XIgn vgd vdd vss isolbox w=12u l=10u
XMgp la sel_b lb vgd sg13_lv_pmos w=8u l=0.35u ng=2
.ends pga_load
*
* pga_load_fref: the fold-current reference of pga_load. I_ref = vcmi / R_ref; g drives the fold sources' gates.
* xs (the replica's drain, R_ref's top) and xi (the OTA's input) are one node x in pga_load; they are two ports
* so that benches/runs/fold_loop.sp can break the loop there (Middlebrook's two injections).
* R_ref = 14 units of the R_hi half in series (same w, l and heads: the ratio holds at every res corner and
* temperature), ~30.8 kOhm at tt: I_ref 9.7 uA (9.0 ss_cold/ff_cold, 10.6 fs_hot/sf_hot). XMv (three 2.25 um fingers
* at the sources' density) with its cascode XMvc (a replica of the fold cascode, gate ibc) is the replica of one
* fold-source I_ref at the sources' Vsd; the loop (OTA XMia/XMib, XMn2, diode XMd) holds x = vcmi (within 5 mV, tt).
.subckt pga_load_fref vdd vss vcmi ibc ibt g xs xi
XMv y g vdd vdd sg13_lv_pmos w=6.75u l=0.25u ng=3
XMvc xs ibc y vdd sg13_lv_pmos w=3.2u l=0.13u ng=1
XRr1 xs r1 vss rppd w=2u l=16.5u b=0
XRr2 r1 r2 vss rppd w=2u l=16.5u b=0
XRr3 r2 r3 vss rppd w=2u l=16.5u b=0
XRr4 r3 r4 vss rppd w=2u l=16.5u b=0
XRr5 r4 r5 vss rppd w=2u l=16.5u b=0
XRr6 r5 r6 vss rppd w=2u l=16.5u b=0
XRr7 r6 r7 vss rppd w=2u l=16.5u b=0
XRr8 r7 r8 vss rppd w=2u l=16.5u b=0
XRr9 r8 r9 vss rppd w=2u l=16.5u b=0
XRr10 r9 r10 vss rppd w=2u l=16.5u b=0
XRr11 r10 r11 vss rppd w=2u l=16.5u b=0
XRr12 r11 r12 vss rppd w=2u l=16.5u b=0
XRr13 r12 r13 vss rppd w=2u l=16.5u b=0
XRr14 r13 vss vss rppd w=2u l=16.5u b=0
* OTA: PMOS pair (inputs at 0.30 V), n-well on its source node; ~1 uA tail from ibt (a 0.5u finger against the
* diode's 4 x 2.25u); NMOS mirror load. x up -> XMib less -> o down -> XMn2 less -> g up -> XMv less -> x down.
XMot ts ibt vdd vdd sg13_lv_pmos w=0.5u l=0.25u ng=1
XMia m1 vcmi ts ts sg13_lv_pmos w=4u l=1u ng=1
XMib o xi ts ts sg13_lv_pmos w=4u l=1u ng=1
XMm1 m1 m1 vss vss sg13_lv_nmos w=2u l=2u ng=1
XMm2 o m1 vss vss sg13_lv_nmos w=2u l=2u ng=1
* dominant pole at o (MIM 30u x 30u, ~1.35 pF); g's pole (diode XMd against the 360 fold-source fingers' gates)
* lies above the crossover: XMd is 4 x XMv (12 fingers), so it carries ~4 I_ref as in the second round; with
* XMd at 1.4 x XMv (a first try of this round) g's pole fell near the crossover: 42 deg at ff_cold, 57 at ss_cold.
* Loop gain 36-42 dB, crossover 2.9-11 MHz, phase margin 67.4 (ff_cold) - 83.7 deg (sf_hot), gain margin >= 18 dB
* (benches/runs/fold_loop.sp, docs/runs/fold_loop.txt); start-up from a 10 us supply ramp clean at ss_cold and
* ff_cold (benches/runs/load_startup.sp).
XCo o vss cap_cmim w=30u l=30u
XMn2 g o vss vss sg13_lv_nmos w=8u l=0.5u ng=2
XMd g g vdd vdd sg13_lv_pmos w=27u l=0.25u ng=12
.ends pga_load_fref
