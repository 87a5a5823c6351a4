* pga_load: folded output stage (DR-2). The quad drains into the low-impedance folding nodes fp/fn (~0.93 V),
* fed by PMOS current sources; PMOS common-gate devices fold the difference down into outp/outn (0.60 V common
* mode), where NMOS sinks and the rppd loads sit. A part of each sink is steered by vctl (CMFB).
* Range: R_hi (two halves, outp-vgd-outn) is always there; the low-range segment (two rppd halves) is switched in
* by a transmission gate at its midpoint, which sits at the output common mode and carries no differential signal
* when on (DR-8). sel=1/sel_b=0 closes it: low range, 2 V/V.
* Bias: ibt = PMOS diode node pulled by the tail's reference (pga_bias itailp); ibn = NMOS diode node fed by
* the same current (itailn); ibc = cascode-bias node pulled by 10 uA, constant gm (isk_cas).
.subckt pga_load vdd vss fp fn outp outn vctl sel sel_b ibn ibc ibt
* --- PMOS sources at fp/fn: half the tail plus the fold current, ~0.7 x the tail (2.3 mA each at tt) ---
* ibt is a PMOS diode fed by the tail's own reference (pga_bias itailp, 22 uA at tt, constant overdrive),
* so the fold current (0.2 x the tail, 0.66 mA at tt, > 1.9 x the low-range peak signal current) is a fixed
* share of a current that follows the tail at every corner, not a difference of unrelated currents.
* diode 8.75u/0.35u at 22 uA (~0.15 V overdrive); sources 115 x: 1008u/0.35u (6 um fingers); L = 0.35u keeps
* the kit's 2 nm sigma of L at 0.6 % of each source's current (offset, make dr3)
XMdt ibt ibt vdd vdd sg13_lv_pmos w=8.75u l=0.35u ng=2
XMsp fp ibt vdd vdd sg13_lv_pmos w=1008u l=0.35u ng=168
XMsn fn ibt vdd vdd sg13_lv_pmos w=1008u l=0.35u ng=168
* --- fold cascodes: 48u/0.15u carry the fold current (0.61 mA at tt) +- 0.34 mA at the low-range peak ---
XMcp outp ibc fp vdd sg13_lv_pmos w=48u l=0.15u ng=8
XMcn outn ibc fn vdd sg13_lv_pmos w=48u l=0.15u ng=8
* cascode gate: a 1/40 replica of the cascode as a diode plus R_c carrying I_c: fp = vdd - I_c*R_c, so the
* sources' Vsd is ~0.25 V whatever vdd, and the cascode keeps Vsd >= 0.15 V at the 0.75 V output peak at tt.
* The sources' overdrive follows the tail's constant overdrive, so the drop should not move with mobility:
* I_c is half constant-gm (10 uA, isk_cas: ~1/(beta*R)) and half a copy of the tail reference (Mcs, 10 uA:
* ~beta*R), and the sum times R_c stays within ~15 % over the corners.
XMcd c1 c1 vdd vdd sg13_lv_pmos w=1.2u l=0.15u ng=1
XRc c1 ibc vss rppd w=0.5u l=31u b=0
XMcs ibc ibn vss vss sg13_lv_nmos w=2.5u l=1u ng=1
* --- NMOS sinks at the outputs: ~0.6 mA in all at tt (fold current less sense ~15 uA less trim DAC ~38 uA) ---
* Cascoded: an uncascoded sink's r_o (~5k at L=0.5u) would load R_half (1.3k) by 20% and vary over corners.
* ibn is an NMOS diode fed by the tail's reference again (pga_bias itailn, 22 uA at tt), so the sinks follow
* the fold current; the steered part (gate vctl, ~40 %) takes up what is left.
* diode 5.5u/1u at 22 uA; fixed part 12 x = 66u/1u (0.26 mA); steered part 10 x at vctl ~ diode voltage.
* Sinks' drains (node kp/kn) sit at ~0.25 V; the cascode keeps the trough (0.45 V) with 0.15 V for itself.
XMdn ibn ibn vss vss sg13_lv_nmos w=5.5u l=1u ng=1
XMkp kp ibn vss vss sg13_lv_nmos w=66u l=1u ng=12
XMkn kn ibn vss vss sg13_lv_nmos w=66u l=1u ng=12
XMvp kp vctl vss vss sg13_lv_nmos w=55u l=1u ng=10
XMvn kn vctl vss vss sg13_lv_nmos w=55u l=1u ng=10
* cascodes 32u/0.13u (~0.12 V overdrive at 0.6 mA); gate vnc ~0.7 V from a weak diode (0.4u/1.5u) fed by
* ~11 uA, a copy of the tail reference
XMop outp vnc kp vss sg13_lv_nmos w=32u l=0.13u ng=4
XMon outn vnc kn vss sg13_lv_nmos w=32u l=0.13u ng=4
XMnc1 vnc ibt vdd vdd sg13_lv_pmos w=4.4u l=0.35u ng=1
XMnc2 vnc vnc vss vss sg13_lv_nmos w=0.4u l=1.5u ng=1
* --- loads: rppd, w = 2u (low mismatch and head resistance) ---
* high range: R_half ~1.3k (gain 5 with the in-circuit G_m ~3.9 mS, after the sense resistors and the output
* resistance in parallel; ac bench at tt)
XRhp outp vgd vss rppd w=2u l=13.6u b=0
XRhn vgd outn vss rppd w=2u l=13.6u b=0
* low-range segment: two halves of ~0.68k; with the switch and R_hi in parallel R_half ~0.5k (gain 2)
XRlp outp la vss rppd w=2u l=5.1u b=0
XRln lb outn vss rppd w=2u l=5.1u b=0
* transmission gate at the segment's midpoint (common mode ~0.6 V), 16u NMOS + 24u PMOS: Ron 300 ohm at tt, in
* series with the 1.4k segment and counted in its value; 2.4 kOhm at ss_cold, where the gate drive is
* vdd - 0.6 V against thresholds near 0.55 V (DR-8, open: three times the size gave 710 ohm there but took
* the high-range bandwidth to 387 MHz at tt through the switch's capacitance on la/lb)
XMgn la sel lb vss sg13_lv_nmos w=16u l=0.13u ng=4
XMgp la sel_b lb vdd sg13_lv_pmos w=24u l=0.13u ng=6
.ends pga_load
