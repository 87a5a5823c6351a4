* pga_load: folded output stage (DR-2). The quad drains into the low-impedance folding nodes fp/fn (~0.93 V),
* fed by PMOS current sources; PMOS common-gate devices fold the difference down into outp/outn (0.60 V common
* mode), where NMOS sinks and the rppd loads sit. A part of each sink is steered by vctl (CMFB).
* Range: R_hi (two halves, outp-vgd-outn) is always there; the low-range segment (two rppd halves) is switched in
* by a transmission gate at its midpoint, which sits at the output common mode and carries no differential signal
* when on (DR-8). sel=1/sel_b=0 closes it: low range, 2 V/V.
* Bias: ibp = PMOS diode node fed by 10 uA (pga_bias isk_load); ibn = NMOS diode node fed by 10 uA (isrc_load);
* ibc = cascode-bias node pulled by 10 uA (isk_cas).
.subckt pga_load vdd vss fp fn outp outn vctl sel sel_b ibp ibn ibc ibt
* --- PMOS sources at fp/fn: 1.6 mA each = half the tail (1.2 mA) + the fold current (0.4 mA) ---
* The tail half tracks the quad's tail: ibt is a PMOS diode fed by the tail's own reference (pga_bias itailp),
* so the fold current is not a difference of two unrelated currents across corners.
* diodes at 2.5u/0.2u per 10 uA (~0.15 V overdrive: saturated with Vsd ~0.27 V)
XMdt ibt ibt vdd vdd sg13_lv_pmos w=6.25u l=0.25u ng=2
XMdp ibp ibp vdd vdd sg13_lv_pmos w=3.125u l=0.25u ng=1
* tail part: 60 x the 20 uA tail reference = 1.2 mA
XMstp fp ibt vdd vdd sg13_lv_pmos w=500u l=0.25u ng=80
XMstn fn ibt vdd vdd sg13_lv_pmos w=500u l=0.25u ng=80
* fold part: 40 units = 0.4 mA
XMsfp fp ibp vdd vdd sg13_lv_pmos w=250u l=0.25u ng=40
XMsfn fn ibp vdd vdd sg13_lv_pmos w=250u l=0.25u ng=40
* --- fold cascodes: 48u/0.13u carry 0.4 mA +- 0.3 mA (low-range peak); gm ~5 mS puts the fp/fn pole > 1.5 GHz ---
XMcp outp ibc fp vdd sg13_lv_pmos w=48u l=0.15u ng=8
XMcn outn ibc fn vdd sg13_lv_pmos w=48u l=0.15u ng=8
* cascode gate: a 1/40 replica of the cascode as a diode plus R_c carrying 10 uA: fp = vdd - 10uA*R_c, so the
* sources' Vsd is ~0.27 V whatever vdd, and the cascode keeps Vsd >= 0.15 V at the 0.75 V output peak at tt
XMcd c1 c1 vdd vdd sg13_lv_pmos w=1.2u l=0.15u ng=1
XRc c1 ibc vss rppd w=0.5u l=62u b=0
* --- NMOS sinks at the outputs: ~0.35 mA in all at tt (fold current less sense ~15 uA less trim DAC ~38 uA) ---
* Cascoded: an uncascoded sink's r_o (~5k at L=0.5u) would load R_half (1.3k) by 20% and vary over corners.
* unit diode 2.5u/1u at 10 uA; fixed part 16 units = 0.16 mA; steered part 15 units at vctl ~ diode voltage.
* Sinks' drains (node kp/kn) sit at ~0.25 V; the cascode keeps the trough (0.45 V) with 0.15 V for itself.
XMdn ibn ibn vss vss sg13_lv_nmos w=2.5u l=1u ng=1
XMkp kp ibn vss vss sg13_lv_nmos w=60u l=1u ng=12
XMkn kn ibn vss vss sg13_lv_nmos w=60u l=1u ng=12
XMvp kp vctl vss vss sg13_lv_nmos w=37.5u l=1u ng=8
XMvn kn vctl vss vss sg13_lv_nmos w=37.5u l=1u ng=8
* cascodes 24u/0.13u (~0.12 V overdrive at 0.35 mA); gate vnc from a weak diode (0.6u/1u) fed by 10 uA
XMop outp vnc kp vss sg13_lv_nmos w=32u l=0.13u ng=4
XMon outn vnc kn vss sg13_lv_nmos w=32u l=0.13u ng=4
XMnc1 vnc ibp vdd vdd sg13_lv_pmos w=3.125u l=0.25u ng=1
XMnc2 vnc vnc vss vss sg13_lv_nmos w=0.4u l=1.5u ng=1
* --- loads: rppd, w = 2u (low mismatch and head resistance) ---
* high range: R_half ~1.3k (gain 5 with G_m ~4.1 mS, after the sense resistors and output resistance in parallel)
XRhp outp vgd vss rppd w=2u l=14u b=0
XRhn vgd outn vss rppd w=2u l=14u b=0
* low-range segment: two halves of ~0.85k; with R_hi in parallel R_half ~0.5k (gain 2)
XRlp outp la vss rppd w=2u l=5.5u b=0
XRln lb outn vss rppd w=2u l=5.5u b=0
* transmission gate at the segment's midpoint (common mode ~0.6 V): Ron ~25 ohm at tt, in series with 1.7k
XMgn la sel lb vss sg13_lv_nmos w=16u l=0.13u ng=4
XMgp la sel_b lb vdd sg13_lv_pmos w=24u l=0.13u ng=6
.ends pga_load
