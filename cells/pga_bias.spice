* pga_bias -- bias of the whole pga IP (IHP SG13G2, sg13_lv devices, 1.14-1.26 V, -40..85 C)
*
* Outputs (current at tt, 1.20 V, 27 C; the law each follows):
*   isk_fvs isk_cas isk_cmfb           cascoded NMOS sinks, 10 uA, constant gm: ~ 1/(beta_n*R_B^2).
*                                      Consumer: a diode-connected PMOS to vdd (node 0.4..0.75 V).
*                                      Within 1 % of the current at 0.55 V from 0.35 V to vdd-0.3 V.
*   isrc_fvs isrc_cmfb                 cascoded PMOS sources, 10 uA, constant gm as above.
*                                      Consumer: a diode-connected NMOS to vss (node 0.35..0.75 V).
*                                      Within 1 % from 0 to 0.8 V at vdd = 1.14 V.
*   itail                              cascoded PMOS source, ~20 uA, constant overdrive (DR-1, DR-17):
*                                      the drain current of a 1:62 replica of one quad device whose
*                                      gate sits u0 (~0.21 V + a constant-gm term) above a threshold
*                                      reference.
*                                      Consumer: the quad's NMOS tail-mirror diode (node 0.35..0.75 V).
*   itailp                             the same current as a cascoded NMOS SINK, for pga_load's PMOS
*                                      source diode (fold sources: half the tail plus the fold current).
*   itailn                             the same current as a cascoded PMOS SOURCE, for pga_load's NMOS
*                                      sink diode (output sinks).
*   isrc_fvsb                          cascoded PMOS source less two cascoded NMOS copies, follower B's
*                                      sink diode: its own law (beside Mp2 below).
*
* Core: NMOS beta multiplier. M1 (diode) and M2 (4 units of M1, rppd R_B in its source) carry equal
* currents forced by the PMOS mirror M3/M4, so Vgs1 - Vgs2 = I_B*R_B and, in square law,
* I_B = 2/(beta1*R_B^2)*(1 - 1/sqrt(4))^2 = 1/(2*beta1*R_B^2), gm1 = 1/R_B.
*
* Start-up: in the zero-current state pb sits at vdd, so the sense Msa (a 1/5 copy of M3) is off and
* the weak pull-down Msb/Msd holds xsu low: Msi injects into vn. Once the loop runs, Msa lifts xsu to
* vdd: Msi is off (pA) and only the pull-down's 13-30 nA remain (< 0.5 % of I_B at every corner).
*
* Mirrors out: low-voltage cascodes. Each mirror has a reference leg built like its outputs (mirror
* device with its gate on the cascode's drain), so reference and outputs see the same Vds. The cascode
* gates vcn/vcp come from narrow diodes fed by 5 uA copies of I_B; they scale with the constant-gm
* overdrives, keeping the mirror devices at or above their saturation voltage at every corner.
*
* Constant-overdrive tail (DR-1): Mt is a wide NMOS diode (L = 0.8u as the quad) at about 0.18 uA/um,
* just below its threshold density: its gate vt is the threshold reference V_T. Two stacked diodes
* Mb1+Mb2 give v2 = 2*V_T + d, d = 0.09..0.20 V (Mb2's body effect and overdrive). Node g is the
* rppd-weighted mean of vdd, vt and v2 (conductances 1/16 : 1/2 : 1/4 of one unit segment), so
* u0 = V(g) - V(vt) = 0.077*vdd + 0.31*V(v2) - 0.38*V(vt) = 0.077*vdd + 0.23*V_T + 0.31*d.
* The ratio is set by rppd segments; the supply, threshold and d terms are balanced on the five
* corners (at ss_cold the low supply and low d against the high V_T), and a constant-gm current into g
* adds the small Vb-like term of DR-17 (beside Mp4 below). The quad's resulting overdrive u0 (make dr17,
* docs/runs/dr17_quad_cell_thd.txt) is 0.21-0.23 V over the five corners. A single string
* vdd - R - g - R - vt (u0 = r*(vdd - V_T)) spread 0.175..0.222 V in the first cut's runs.
* Mr is a 1:62 replica of one quad device (80u/0.8u); its drain current, which follows beta_n at a fixed
* overdrive, is mirrored out 1:1 as itail, itailp and itailn (details beside the devices below).
*
* Figures in these comments: this schematic, kit models, operating points and transients at the
* five corners (tt, ss_cold, fs_hot, sf_hot, ff_cold) with the consumer diodes as loads; block alone
* in benches/bias_check.sp. No layout has been drawn.

.subckt pga_bias vdd vss isk_fvs isk_cas isk_cmfb isrc_fvs isrc_cmfb itail itailp itailn isrc_fvsb

* ---- beta multiplier (constant gm) ----
* M1: unit of the 1:4 pair. W/L = 1.5 puts Vgs - Vth at 0.19 V at tt and 0.13 V at ss_cold and
* ff_cold, where constant-gm overdrive is smallest, so M1 stays out of weak inversion (where I_B
* would follow U_T instead of R_B). L = 2u: matching of the 1:4 ratio (sets I_B) and little
* channel-length modulation between M1 (Vds = Vgs) and M2 (Vds 0.48-0.75 V).
XM1  vn vn vss vss sg13_lv_nmos w=3u l=2u ng=1
* M2a-d: K = 4 separate units of M1 (each its own mismatch draw), common source on R_B.
XM2a pb vn ns  vss sg13_lv_nmos w=3u l=2u ng=1
XM2b pb vn ns  vss sg13_lv_nmos w=3u l=2u ng=1
XM2c pb vn ns  vss sg13_lv_nmos w=3u l=2u ng=1
XM2d pb vn ns  vss sg13_lv_nmos w=3u l=2u ng=1
* R_B: rppd, 42.8 squares ~ 10.9 kOhm at tt: the sinks and sources give 10.0-10.1 uA at tt
* (6.3 uA at ss_cold .. 14.7 uA at sf_hot). 1u wide; gm of an NMOS on I_B tracks 1/R_B.
XRB  ns vss vss rppd w=1u l=42.8u b=0
* M3/M4: 1:1 PMOS mirror closing the loop. W/L = 10: Vsg 0.49 V at tt, 0.53 V at most (fs_hot), so
* pb >= 0.61 V keeps M2 saturated at 1.14 V. L = 2u: matching and CLM (M4 sees Vsd 0.66-0.90 V,
* M3 0.43-0.53 V).
XM3  pb pb vdd vdd sg13_lv_pmos w=20u l=2u ng=4
XM4  vn pb vdd vdd sg13_lv_pmos w=20u l=2u ng=4

* ---- start-up ----
* Msa: sense, PMOS on pb, 1/5 of M3: off in the zero-current state (pb ~ vdd); once the loop runs it
* can give ~2 uA (I_B/5 when saturated) and holds xsu at vdd against the nA of Msb/Msd.
XMsa xsu pb vdd vdd sg13_lv_pmos w=4u l=2u ng=1
* Msb + Msd: weak pull-down of xsu, gates on vt (threshold reference of the tail bias below, fed by
* rppd from vdd, so it is up from the first tenths of a volt of any supply ramp, whether the loop
* runs or not). Two 0.15u/10u in series: 13-30 nA over the corners (< 0.5 % of I_B), which is all
* the start-up draws once running; a single 0.15u/2u drew 112 nA at tt.
XMsb xsu vt sx  vss sg13_lv_nmos w=0.15u l=10u ng=1
XMsd sx  vt vss vss sg13_lv_nmos w=0.15u l=10u ng=1
* Msi: injector, PMOS from vdd into vn while xsu is low (uA: M1 turns on, M2 pulls pb down, the loop
* takes over). Off (Vsg ~ 0, pA) once Msa holds xsu at vdd.
XMsi vn xsu vdd vdd sg13_lv_pmos w=1u l=1u ng=1

* ---- NMOS low-voltage cascode mirror: reference leg, cascode gate, sinks ----
* M5: 1:1 copy of I_B (same size and gate as M3) into the NMOS reference.
XM5  ng pb vdd vdd sg13_lv_pmos w=20u l=2u ng=4
* Mnr: mirror unit of the sinks. L = 2u for matching (sigma_Vt ~0.4 mV, ~1 % of current) and output
* resistance; W/L = 10 gives Vgs - Vth = 0.06 V at tt, 0.09 V at the hot corners (I_B x1.45), so
* the sinks hold within 1 % down to 0.33 V at sf_hot (0.35 V asked).
XMnr ndr ng vss vss sg13_lv_nmos w=20u l=2u ng=4
* Mnrc: reference cascode, gate vcn, drain tied to ng (low-voltage cascode diode). W/L = 20: small Vgs.
XMnrc ng vcn ndr vss sg13_lv_nmos w=10u l=0.5u ng=2
* M6/Mcn: vcn = Vgs of a narrow diode (1/33 of the cascode's W/L) at 5 uA: puts the mirror devices
* at Vds = 0.19 V at tt, 0.13 V at ff_cold (Vdsat 0.10 V) .. 0.23 V at sf_hot (Vdsat 0.16 V).
XM6  vcn pb vdd vdd sg13_lv_pmos w=10u l=2u ng=2
XMcn vcn vcn vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
* sinks: copies of Mnr/Mnrc (1:1, 10 uA at tt)
XMk1  k1 ng vss vss sg13_lv_nmos w=20u l=2u ng=4
XMk1c isk_fvs vcn k1 vss sg13_lv_nmos w=10u l=0.5u ng=2
XMk3  k3 ng vss vss sg13_lv_nmos w=20u l=2u ng=4
XMk3c isk_cas vcn k3 vss sg13_lv_nmos w=10u l=0.5u ng=2
XMk4  k4 ng vss vss sg13_lv_nmos w=20u l=2u ng=4
XMk4c isk_cmfb vcn k4 vss sg13_lv_nmos w=10u l=0.5u ng=2

* ---- PMOS low-voltage cascode mirror: reference leg, cascode gate, sources ----
* M7/M7c: NMOS copy of I_B (as a sink) pulling the PMOS reference leg.
XM7  n7 ng vss vss sg13_lv_nmos w=20u l=2u ng=4
XM7c pg vcn n7 vss sg13_lv_nmos w=10u l=0.5u ng=2
* Mpr: mirror unit of the sources. W/L = 32 for Vsg - |Vth| = 0.06 V at tt, 0.09 V at fs_hot (I_B
* x1.45, slow PMOS), so the sources hold within 1 % up to 0.88 V at fs_hot (0.8 V asked).
* L = 1u: matching (PMOS sigma_Vt 2.2 mV*um -> ~0.4 mV) with the area kept moderate.
XMpr pdr pg vdd vdd sg13_lv_pmos w=32u l=1u ng=4
* Mprc: reference cascode, gate vcp, drain tied to pg. Short and wide: small Vsg.
XMprc pg vcp pdr vdd sg13_lv_pmos w=32u l=0.5u ng=4
* M8/M8c/Mcp: vcp = vdd - Vsg of a PMOS diode of 1/40 the cascode's W/L at 5 uA: the source mirror
* devices sit at Vsd = 0.20 V at tt, 0.145 V at ss/ff_cold (Vdsat 0.10 V), 0.25 V at fs_hot.
XM8  n8 ng vss vss sg13_lv_nmos w=10u l=2u ng=2
XM8c vcp vcn n8 vss sg13_lv_nmos w=5u l=0.5u ng=1
XMcp vcp vcp vdd vdd sg13_lv_pmos w=0.8u l=0.5u ng=1
* sources: copies of Mpr/Mprc (1:1, 10 uA at tt)
XMp1  p1 pg vdd vdd sg13_lv_pmos w=32u l=1u ng=4
XMp1c isrc_fvs vcp p1 vdd sg13_lv_pmos w=32u l=0.5u ng=4
XMp3  p3 pg vdd vdd sg13_lv_pmos w=32u l=1u ng=4
XMp3c isrc_cmfb vcp p3 vdd sg13_lv_pmos w=32u l=0.5u ng=4
* follower B's bias: 1.238 I_B, less 0.189 of the v2 stack's current (Mb1 mirrored: (vdd - v2)/R4, which
* rises with the supply) and 0.038 of the tail reference (largest at the fast process, cold), so Vb falls
* where the quad's and the fold's gain at a fixed Vb rise and the gain holds within its window over the
* supply and temperature ranges at tt, ss and ff
XMp2  p2 pg vdd vdd sg13_lv_pmos w=39.63u l=1u ng=4
XMp2c isrc_fvsb vcp p2 vdd sg13_lv_pmos w=39.63u l=0.5u ng=4
* Mvq: 0.189 of Mb1 (14u/0.8u, same L); Mvqc: its cascode, as the sinks'
XMvq  vqd vb vss vss sg13_lv_nmos w=2.64u l=0.8u ng=1
XMvqc isrc_fvsb vcn vqd vss sg13_lv_nmos w=2u l=0.5u ng=1
* Mqf: 0.038 of the tail reference (Mqr 40u/2u); Mqfc: its cascode
XMqf  qfd tq vss vss sg13_lv_nmos w=1.54u l=2u ng=1
XMqfc isrc_fvsb vcn qfd vss sg13_lv_nmos w=2u l=0.5u ng=1

* ---- constant-overdrive tail bias (DR-1, DR-17) ----
* rppd network, all 0.5u x 39u unit segments (~20 kOhm each, drawn as serpentines, b = bends):
* R1 = 16 units (vdd -> g), R3 = 2 units (v2 -> g), R2 = 2 units (g -> vt), and a constant-gm current
* I_g (~1.6 uA at tt, Mp4/Mp4c) into g. u0 = V(g) - V(vt) = weighted mean of the supply, threshold and
* stacked-diode terms, plus I_g times the network's ~17 kOhm: the last term follows the constant-gm law as
* Vb does (x1.45 hot, x0.65 cold), the "small Vb term" of the plan. The quad alone needs a larger
* overdrive hot than cold for the same THD at the low-range peak (make dr1, quad-alone runs at the budget's
* Vb per corner): without I_g the network gave u0 0.226 (tt) .. 0.209 (sf_hot) .. 0.238 V (ff_cold), the
* wrong way round; with it 0.225-0.235 V at every corner (quad's mean vgt, scripts/quad_cell_thd.py).
XR1  vdd g vss rppd w=0.5u l=39u b=15
XR3  v2 g vss rppd w=0.5u l=39u b=1
XR2  g vt vss rppd w=0.5u l=39u b=1
* Mp4/Mp4c: the constant-gm injection into g, a 1:5 copy of the source mirror (matching not critical: a
* 10 % error moves u0 by ~3 mV)
XMp4  p4 pg vdd vdd sg13_lv_pmos w=6.4u l=1u ng=1
XMp4c g vcp p4 vdd sg13_lv_pmos w=6.4u l=0.5u ng=1
* Mt: threshold reference at the quad's L = 0.8u; 28u at ~5 uA (0.18 uA/um, the density that the first
* cut's 0.4 uA/um at L = 0.35u scales to)
XMt  vt vt vss vss sg13_lv_nmos w=28u l=0.8u ng=4
* R4 (~35 kOhm, 2 x 34u) feeds the v2 stack
XR4  vdd v2 vss rppd w=0.5u l=34u b=1
* Mb1/Mb2: two stacked diodes at the quad's L, v2 ~ 2 V_T + Mb2's body effect and overdrive
XMb2 v2 v2 vb vss sg13_lv_nmos w=14u l=0.8u ng=2
XMb1 vb vb vss vss sg13_lv_nmos w=14u l=0.8u ng=2
* Mr: replica of one quad device (80u/0.8u) at 1:62 (1.28u/0.8u), gate g, source vss: Id = K_r*u0^2
* follows beta_n, so the quad's overdrive stays u0 in volts. pga_quad's tail is 192 x its diode, and the
* quad takes 4 K (u0^2 + Vb^2/4). 1:62 sets the tail 15 % under 1:53 (which matched the tail to the
* overdrive, the diode's 2.5 um finger against the tail's 5 um counted) for the supply row.
XMr  pt g vss vss sg13_lv_nmos w=1.28u l=0.8u ng=1
* Mtr/Mtrc: PMOS low-voltage cascode reference of itail (Mr's drain on pt, Vds 0.64-0.84 V). The
* tail current rises at cold (constant overdrive: 25 uA at ss_cold, 32 uA at ff_cold) while vcp
* follows the constant-gm sources, so these are wider than the source mirrors: W/L = 64 keeps
* Vsg - |Vth| <= 0.09 V at ff_cold, the 96u/0.5u cascode keeps its Vsg low, and Mtr's Vsd stays
* above its saturation voltage at every corner (0.131 V against 0.121 V at ff_cold).
XMtr  ptd pt vdd vdd sg13_lv_pmos w=64u l=1u ng=8
XMtrc pt vcp ptd vdd sg13_lv_pmos w=96u l=0.5u ng=8
* itail: 1:1 copy of Mtr/Mtrc
XMto  td pt vdd vdd sg13_lv_pmos w=64u l=1u ng=8
XMtoc itail vcp td vdd sg13_lv_pmos w=96u l=0.5u ng=8
* itailp: the same current as a SINK for pga_load's PMOS tail-part diode (ibt), so the fold sources'
* tail part follows the quad's tail. A third 1:1 copy of Mtr/Mtrc feeds an NMOS low-voltage cascode
* mirror (diode Mqr/Mqrc, 1:1 sink Mqs/Mqsc; long L for matching, sized like the sink mirrors for the
* 32 uA it carries at ff_cold). Tracks itail within 1.4-5.7 % into the load's diode over the corners.
XMqo  qd pt vdd vdd sg13_lv_pmos w=64u l=1u ng=8
XMqoc tq vcp qd vdd sg13_lv_pmos w=96u l=0.5u ng=8
XMqrc tq vcn qrd vss sg13_lv_nmos w=20u l=0.5u ng=4
XMqr  qrd tq vss vss sg13_lv_nmos w=40u l=2u ng=8
XMqs  qsd tq vss vss sg13_lv_nmos w=40u l=2u ng=8
XMqsc itailp vcn qsd vss sg13_lv_nmos w=20u l=0.5u ng=4
* itailn: the same current again as a SOURCE, into pga_load's NMOS sink diode (ibn): the output sinks
* follow the fold current, which follows the tail, so the CMFB's steered part only trims what is left.
XMno  nd pt vdd vdd sg13_lv_pmos w=64u l=1u ng=8
XMnoc itailn vcp nd vdd sg13_lv_pmos w=96u l=0.5u ng=8
* Wire loads of the output nets (bias routes to the other blocks) are placed in pga_top with the other
* inter-block nets.
.ends pga_bias
