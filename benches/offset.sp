* offset: input-referred offset in the high range, trim word 0, before trim. Two operating points: the inputs at
* 0.30 V, then with a +10 mV differential input for the gain; vos = (output at zero input) / gain, by
* benches/post/measure.py offset. (The first cut read the same two states from a 300 ns transient started at its
* own operating point, 100 ns after each input: about 50 s a seed against about 2 s; 150 seeds a sign-off run.)
* Mismatch: one fixed-seed sample per run (the row's samples), kept across alterparam and reset.
.include cells/pga_top.spice
.include benches/lib/outload.spice
.include benches/lib/eq_pair.spice
.include benches/lib/word.spice
Vdd vdd 0 {vdd}
.param vdc=0
Vip sp 0 {0.3+vdc/2}
Vin sn 0 {0.3-vdc/2}
Rsp sp inp 50
Rsn sn inn 50
Iref vdd iref 100u
Vrng rng 0 {vdd}
Xw trim0 trim1 trim2 trim3 trim4 trim5 0 word_pins w=0 vh={vdd}
Xdut vdd 0 inp inn outp outn iref rng trim0 trim1 trim2 trim3 trim4 trim5 pga_top
Xld outp outn 0 outload
.option method=gear reltol=1e-4
.control
op
let vod = v(outp)-v(outn)
echo "vod0 $&vod" > offset_op.txt
alterparam vdc=0.01
reset
op
let vod = v(outp)-v(outn)
echo "vod1 $&vod" >> offset_op.txt
echo "vstep 0.01" >> offset_op.txt
.endc
.end
