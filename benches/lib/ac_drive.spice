* Small-signal drive of the whole pga for the .ac benches: supply, 50-ohm sources at the 0.30 V input common
* mode with 1 V of differential AC, the 100 uA trim reference, the range pin (rngh), the trim word (wd), the
* output load. vdc is a differential DC input for operating points at the low-range peak.
.param rngh=0 vdc=0 wd=0
Vdd vdd 0 {vdd}
Vip sp 0 dc {0.3+vdc/2} ac 0.5
Vin sn 0 dc {0.3-vdc/2} ac -0.5
Rsp sp inp 50
Rsn sn inn 50
Iref vdd iref 100u
Vrng rng 0 {rngh*vdd}
Xw trim0 trim1 trim2 trim3 trim4 trim5 0 word_pins w={wd} vh={vdd}
Xdut vdd 0 inp inn outp outn iref rng trim0 trim1 trim2 trim3 trim4 trim5 pga_top
Xld outp outn 0 outload
