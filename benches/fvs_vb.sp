* fvs_vb: Vb of pga_fvs alone, the block that signoff/pga_fvs.toml judges (extracted layout).
* Vb = V(gb_p) - V(ga_p), the quad's bias offset (architecture: Budgets, Vb across corners), with both inputs at
* the 0.30 V input common mode, each driven through 50 ohm. Each follower output carries 0.6 pF, the quad gates
* it drives (4 units of 20u/0.8u, about 0.6 pF in all; a DC figure, so the load only has to be there).
* The bias currents stand for pga_bias's outputs: isk_fvs pulls isk out of ibp (the PMOS diode), isrc_fvs pushes
* isrc into ibn (the NMOS diode). Per corner (signoff/pga_fvs.toml), from runs of benches/bias_check.sp:
* isk / isrc 10.0 / 10.1 uA tt, 6.3 / 6.3 ss_cold, 14.3 / 14.5 fs_hot, 14.6 / 14.7 sf_hot, 7.0 / 7.1 ff_cold.
* Prints vb (inp side, the judged figure), vb_n (inn side), vb_mismatch_mv (vb - vb_n: the layout's own
* imbalance, nominal models), and the four follower outputs.
Vdd vdd 0 {vdd}
Vinp inp_s 0 0.30
Vinn inn_s 0 0.30
Rinp inp_s inp 50
Rinn inn_s inn 50
Isk ibp 0 dc {isk}
Isrc 0 ibn dc {isrc}
Isrcb 0 ibnb dc {isrc}
Cgap ga_p 0 0.6p
Cgbp gb_p 0 0.6p
Cgan ga_n 0 0.6p
Cgbn gb_n 0 0.6p
Xdut vdd 0 inp inn ga_p gb_p ga_n gb_n ibp ibn ibnb pga_fvs
.control
op
let vb = v(gb_p) - v(ga_p)
let vb_n = v(gb_n) - v(ga_n)
let vb_mismatch_mv = 1000 * (vb - vb_n)
let ga_p_v = v(ga_p)
let gb_p_v = v(gb_p)
let ga_n_v = v(ga_n)
let gb_n_v = v(gb_n)
let idd_ua = -1e6 * i(vdd)
print vb
print vb_n
print vb_mismatch_mv
print ga_p_v
print gb_p_v
print ga_n_v
print gb_n_v
print idd_ua
.endc
.end
