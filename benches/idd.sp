* idd: the pga's idle supply current from a transient (the last 50 ns of 250 ns from the operating point),
* inputs at 0.30 V, low range, trim word 0, iref from its bench source. Each block's supply has an ammeter
* (the pga_split harness), so the bench prints each block's share and their sum, idd_ma (DR-4).
.include benches/lib/pga_split.spice
.include benches/lib/outload.spice
.include benches/lib/eq_pair.spice
.include benches/lib/word.spice
Vdd vdd 0 {vdd}
Vbias vdd vdd_bias 0
Vfvs vdd vdd_fvs 0
Vload vdd vdd_load 0
Vcmfb vdd vdd_cmfb 0
Vdac vdd vdd_dac 0
Vctrl vdd vdd_ctrl 0
Vvc vctl_c vctl_l 0
Vip sp 0 0.3
Vin sn 0 0.3
Rsp sp inp 50
Rsn sn inn 50
Iref vdd iref 100u
Vrng rng 0 0
Xw trim0 trim1 trim2 trim3 trim4 trim5 0 word_pins w=0 vh={vdd}
Xdut vdd_bias vdd_fvs vdd_load vdd_cmfb vdd_dac vdd_ctrl 0 inp inn outp outn iref rng trim0 trim1 trim2 trim3 trim4 trim5 vctl_c vctl_l pga_split
Xld outp outn 0 outload
.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
tran 100p 250n
let i_bias = i(vbias)
let i_fvs = i(vfvs)
let i_load = i(vload)
let i_cmfb = i(vcmfb)
let i_dac = i(vdac)
let i_ctrl = i(vctrl)
wrdata idd.dat i_bias i_fvs i_load i_cmfb i_dac i_ctrl
.endc
.end
