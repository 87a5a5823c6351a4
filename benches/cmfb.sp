* cmfb: the common-mode loop broken at vctl, in each range, between the CMFB amplifier's output (vctl_c) and
* the load's steered-sink gates (vctl_l), by Middlebrook's two injections: a series voltage (run 1:
* T_v = -v(vctl_c)/v(vctl_l)) and a current into vctl_c (run 2: T_i from the current through the series
* source). The steered sinks' gates (~1 pF) are not light against the compensated output, so neither alone
* is the loop gain; T = (T_v*T_i - 1)/(T_v + T_i + 2) is. benches/post/measure.py cmfb gives the
* crossover and the phase margin.
.include benches/lib/pga_split.spice
.include benches/lib/outload.spice
.include benches/lib/eq_pair.spice
.include benches/lib/word.spice
.param rngh=0 vz=1 iz=0
Vdd vdd 0 {vdd}
Vip sp 0 0.3
Vin sn 0 0.3
Rsp sp inp 50
Rsn sn inn 50
Iref vdd iref 100u
Vrng rng 0 {rngh*vdd}
Xw trim0 trim1 trim2 trim3 trim4 trim5 0 word_pins w=0 vh={vdd}
Vinj vctl_l vctl_c dc 0 ac {vz}
Iinj 0 vctl_c dc 0 ac {iz}
Xdut vdd vdd vdd vdd vdd vdd 0 inp inn outp outn iref rng trim0 trim1 trim2 trim3 trim4 trim5 vctl_c vctl_l pga_split
Xld outp outn 0 outload
.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
foreach r 0 1
  alterparam rngh=$r
  alterparam vz=1
  alterparam iz=0
  reset
  ac dec 40 10k 10g
  let tv = -v(vctl_c)/v(vctl_l)
  wrdata cm_v{$r}.dat tv
  alterparam vz=0
  alterparam iz=1
  reset
  ac dec 40 10k 10g
  let ii = i(vinj)
  wrdata cm_i{$r}.dat ii
end
.endc
.end
