* eq_pair: bench load, a copy of the next stage's input pair (the NMOS input pair of a CML
* continuous-time linear equaliser) hung on each PGA output. Not IP: the tail's bias comes from an
* ideal bench-side current source inside this subcircuit.
*
* Ports: inp inn (the pair's gates, on the PGA's outp / outn at 0.60 V common mode), vdd, vss.
*
* What the gates see: Cgs of XM1/XM2 (their sources are a differential virtual ground), Cgd
* multiplied by the pair's gain (rppd loads, so the Miller factor is the real one), gate overlaps;
* drain and source junctions come from ng (the kit computes as/ad/ps/pd).
*
* Input capacitance, estimate. At the ~0.45 V of Vgs left under a 0.60 V gate (see Current), the
* pair is in weak-to-moderate inversion and the gate charge is mostly overlap: per side, PSP at tt
* gives intrinsic Cgg 4.1 fF, source overlap 3.1 fF, drain overlap 2.7 fF (0.4 fF/um of W), and
* the drain overlap is multiplied by 1 + A, A = 1.9 (the pair's gain at 100 MHz):
*   4.1 + 3.1 + 2.7 * 2.9 = 15.0 fF per side.
* Measured (.ac, gates driven in antiphase at 0.60 V, tt, 1.2 V, schematic, run folder of this
* block): 15.0 fF per side at 100 MHz, 14.5 fF at 1 GHz (the drain pole trims A); common-mode
* drive 6.1..6.9 fF. Over the locked corners 13.4 (sf_hot) .. 16.6 fF (ff_cold) at 1 GHz.
* L = 0.2 um, not the minimum: at these gate biases it carries more current per fF of gate than
* L = 0.13 um, whose halo raises its threshold (tt, Vgs 0.45 V: 6 against 2 uA/um).
*
* Current. The gates sit at 0.60 V, so Vgs + tail Vds <= 0.6 V. The tail needs about 0.12 V
* (weak inversion), which leaves the pair Vgs ~ 0.45 V: at that bias a pair that presents 15 fF
* per side carries 75 uA in all (tt), not the 1 mA first asked for. A 1 mA pair at this gate common
* mode presents about 40 fF per side even with its sources at vss (Vgs = 0.6 V, 30 uA/um at
* L = 0.2 um -> 17 um a side; .ac at tt: 1.2 mA, 38 fF per side at a gain of only 1.3), and several
* times that with a tail. The capacitance is what the PGA sees, so this copy keeps 15 fF and runs
* the current that fits it. At ss_cold the tail leaves saturation (59 uA); the load stays within
* the range above.
*
.subckt eq_pair inp inn vdd vss
* input pair: L = 0.2 um (most current per fF of gate at Vgs ~ 0.45 V), W = 6.8 um in 8 fingers
* of 0.85 um for 15 fF per side including the Miller term
XM1 eqon inp  eqs vss sg13_lv_nmos w=6.8u l=0.2u ng=8
XM2 eqop inn  eqs vss sg13_lv_nmos w=6.8u l=0.2u ng=8

* loads: rppd 14 squares (about 3.6 kohm): gm * R ~ 1.9 (gm 0.55 mS at 37 uA a side), the
* equaliser's gain that sets Cgd's Miller factor; drains sit ~0.14 V below vdd
XR1 vdd eqon vss rppd w=1u l=14u b=0
XR2 vdd eqop vss rppd w=1u l=14u b=0
* the equaliser's output node: its next stage and wire (estimate), which sets the drain pole
* (~3 GHz) and so the Miller factor at 1 GHz
XC1 eqon vss cparasitic c=10f
XC2 eqop vss cparasitic c=10f

* tail: 30 fingers of 2 um at L = 0.5 um, weak inversion at 75 uA so it stays saturated
* (vdss ~ 0.13 V) with the 0.15 V left under the pair's sources at tt
XMT eqs eqb vss vss sg13_lv_nmos w=60u l=0.5u ng=30
* tail mirror diode: 2 fingers of the same 2 um x 0.5 um (ratio 15 by finger count; the tail's
* lower Vds makes it 12.5 at tt)
XMB eqb eqb vss vss sg13_lv_nmos w=4u l=0.5u ng=2
* bench-side bias: ideal 6 uA from vdd (a bench load, not IP)
IB  vdd eqb 6u
.ends eq_pair
