* pga_quad: bias-offset cross-coupled quad (linearised transconductor), one shared source node vs_q, one tail.
* M1 (gb_p) and M2 (ga_n) drain into fn; M3 (gb_n) and M4 (ga_p) drain into fp.
* I_fn - I_fp = 2K*Vb*ViD in square law (K = 0.5*un*Cox*W/L): when inp rises fn takes more current, less is
* folded into outn, and outn falls: the gain is positive (DR-5).
* Tail: itail is the node of the tail mirror's diode, fed by pga_bias with a current that holds a replica quad
* device at a constant overdrive u0 (DR-1); the tail is 140 times that current (3.1 mA at tt, 22 uA in;
* 4.5 mA at ff_cold, where the mobility is highest and the same overdrive takes more current).
.subckt pga_quad ga_p gb_p ga_n gb_n fp fn vss itail
* quad devices: W/L = 32u/0.35u: G_m = un*Cox*(W/L)*Vb ~ 5.3 mS at Vb = 0.20 V and 3 mA (quad-only sweep,
* tt; ~4.5 mS in the pga with the followers' gain and the fold's loss); area 11.2 um^2 each: sigmaVt
* ~1.2 mV; separate instances (matched, one mismatch draw each)
XM1 fn gb_p vs_q vss sg13_lv_nmos w=32u l=0.35u ng=4
XM2 fn ga_n vs_q vss sg13_lv_nmos w=32u l=0.35u ng=4
XM3 fp gb_n vs_q vss sg13_lv_nmos w=32u l=0.35u ng=4
XM4 fp ga_p vs_q vss sg13_lv_nmos w=32u l=0.35u ng=4
* tail mirror: diode 2.5u/0.35u at ~22 uA (overdrive ~0.15 V); tail 140 x = 350u/0.35u at ~3.1 mA keeps
* saturation with vs_q down to ~0.25 V
XMtd itail itail vss vss sg13_lv_nmos w=2.5u l=0.35u ng=1
XMt vs_q itail vss vss sg13_lv_nmos w=350u l=0.35u ng=70
.ends pga_quad
