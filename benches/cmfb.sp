* cmfb: the common-mode loop broken at vctl, in each range, by a series voltage injection between the
* CMFB amplifier's output (vctl_c) and the load's steered-sink gates (vctl_l): T = -v(vctl_c)/v(vctl_l).
* The gates are a capacitive load, far above the amplifier's output impedance near the crossover, where
* the margin is read. benches/post/measure.py cmfb gives the crossover and the phase margin.
.include benches/lib/pga_split.spice
.include benches/lib/outload.spice
.include benches/lib/eq_pair.spice
.include benches/lib/word.spice
.param rngh=0
Vdd vdd 0 {vdd}
Vip sp 0 0.3
Vin sn 0 0.3
Rsp sp inp 50
Rsn sn inn 50
Iref vdd iref 100u
Vrng rng 0 {rngh*vdd}
Xw trim0 trim1 trim2 trim3 trim4 trim5 0 word_pins w=0 vh={vdd}
Vinj vctl_l vctl_c dc 0 ac 1
Xdut vdd vdd vdd vdd vdd vdd 0 inp inn outp outn iref rng trim0 trim1 trim2 trim3 trim4 trim5 vctl_c vctl_l pga_split
Xld outp outn 0 outload
.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
ac dec 40 10k 10g
let t = -v(vctl_c)/v(vctl_l)
wrdata cm_lo.dat t
alterparam rngh=1
reset
ac dec 40 10k 10g
let t = -v(vctl_c)/v(vctl_l)
wrdata cm_hi.dat t
.endc
.end
