* pga_fvs: floating voltage source of the bias-offset quad.
* Per input (inp, inn) two matched PMOS followers with local shunt feedback (super source follower):
*   follower A: ga = in + Vsg_A (low overdrive, about 0.1 V at tt; >= 0.1 V at 85 C as the currents rise there)
*   follower B: gb = in + Vsg_B (about 0.3 V overdrive)
*   Vb = Vsg_B - Vsg_A, about 0.20 V at tt, the quad's bias offset.
* Each follower: M1 follows (bulk tied to its source: no body effect), its drain current I1 is fixed by an NMOS
* sink at node x; the shunt NMOS M2 (gate x) takes whatever the load needs, so Vsg of M1 stays set by I1 alone and
* the output resistance falls by the loop gain gm1*r_x*gm2/(gm1) ~ gm2*r_x. Cx at x sets the loop's dominant pole.
* Bias: ibp is the node of a PMOS diode fed (pulled down) by 10 uA from pga_bias (isk_fvs); ibn is the node of an
* NMOS diode fed (pushed) by 10 uA from pga_bias (isrc_fvs). Both follow the constant-gm law, so
* Vb ~ sqrt(I/beta_p) ~ 1/(R_B*sqrt(beta_n*beta_p)) and the gain K*Vb*R_L tracks sqrt(beta_n/beta_p)*R_L/R_B.
.subckt pga_fvs vdd vss inp inn ga_p gb_p ga_n gb_n ibp ibn
* --- bias diodes ---
* PMOS unit: W/L = 3.2u/0.25u carries 10 uA at ~0.15 V overdrive, so the top sources keep saturation with 0.18 V
XMdp ibp ibp vdd vdd sg13_lv_pmos w=3.2u l=0.25u ng=1
* NMOS unit: W/L = 1.75u/2u at 10 uA, ~0.3 V overdrive: the I1 sinks set each follower's Vsg, and a sink's
* current error moves it by (ov1/2)*dI/I (x1.5 at the input for B), so the sinks run at a high overdrive (low
* gm/I) with a long L (the kit's 2 nm sigma of L is 0.1 %) and 35 um^2 for B's (sigmaVt 0.66 mV)
XMdn ibn ibn vss vss sg13_lv_nmos w=1.75u l=2u ng=1
* --- inp side ---
* follower A: W/L = 50u/0.35u at 50 uA -> overdrive ~0.1 V (strong inversion kept, DR-7); area 17.5 um^2 for matching
XM1ap xap inp ga_p ga_p sg13_lv_pmos w=50u l=0.35u ng=10
* top source: 12 units = 120 uA (I1 50 uA + shunt 70 uA)
XMtap ga_p ibp vdd vdd sg13_lv_pmos w=32u l=0.25u ng=10
* I1 sink: 5 units = 50 uA
XMsap xap ibn vss vss sg13_lv_nmos w=8.75u l=2u ng=5
* shunt: 70 uA at x ~0.5 V
XM2ap ga_p xap vss vss sg13_lv_nmos w=2u l=0.25u ng=1
* follower B: W/L = 16u/0.5u at 100 uA -> overdrive ~0.3 V; area 8 um^2 for matching (B maps 1.7:1 to the input)
XM1bp xbp inp gb_p gb_p sg13_lv_pmos w=16u l=0.5u ng=4
* top source: 17 units = 170 uA
XMtbp gb_p ibp vdd vdd sg13_lv_pmos w=48u l=0.25u ng=15
* I1 sink: 10 units = 100 uA
XMsbp xbp ibn vss vss sg13_lv_nmos w=17.5u l=2u ng=10
XM2bp gb_p xbp vss vss sg13_lv_nmos w=0.75u l=0.25u ng=1
* --- inn side: matched copies, separate instances ---
XM1an xan inn ga_n ga_n sg13_lv_pmos w=50u l=0.35u ng=10
XMtan ga_n ibp vdd vdd sg13_lv_pmos w=32u l=0.25u ng=10
XMsan xan ibn vss vss sg13_lv_nmos w=8.75u l=2u ng=5
XM2an ga_n xan vss vss sg13_lv_nmos w=2u l=0.25u ng=1
XM1bn xbn inn gb_n gb_n sg13_lv_pmos w=16u l=0.5u ng=4
XMtbn gb_n ibp vdd vdd sg13_lv_pmos w=48u l=0.25u ng=15
XMsbn xbn ibn vss vss sg13_lv_nmos w=17.5u l=2u ng=10
XM2bn gb_n xbn vss vss sg13_lv_nmos w=0.75u l=0.25u ng=1
* --- loop compensation: MIM 12.8u x 12.8u (~250 fF) at each x sets the local loop's dominant pole; loop
* broken at the shunt's drain (fvs bench), tt: follower B crossover ~230 MHz, PM ~83 deg; A ~300 MHz, ~67 deg ---
XCxap xap vss cap_cmim w=8.5u l=8.5u
XCxan xan vss cap_cmim w=8.5u l=8.5u
.ends pga_fvs
