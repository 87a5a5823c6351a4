* offset: input-referred offset in the high range, trim word 0, before trim. A transient from the operating
* point: inputs at 0.30 V (output read 100-140 ns), then a +10 mV differential step at 150 ns (read
* 250-290 ns) for the gain; vos = (output at zero input) / gain, by benches/post/measure.py offset.
* Mismatch: one fixed-seed sample per run (the row's samples).
.include cells/pga_top.spice
.include benches/lib/outload.spice
.include benches/lib/eq_pair.spice
.include benches/lib/word.spice
Vdd vdd 0 {vdd}
Vip sp 0 pwl(0 0.3 150n 0.3 150.02n 0.305)
Vin sn 0 pwl(0 0.3 150n 0.3 150.02n 0.295)
Rsp sp inp 50
Rsn sn inn 50
Iref vdd iref 100u
Vrng rng 0 {vdd}
Xw trim0 trim1 trim2 trim3 trim4 trim5 0 word_pins w=0 vh={vdd}
Xdut vdd 0 inp inn outp outn iref rng trim0 trim1 trim2 trim3 trim4 trim5 pga_top
Xld outp outn 0 outload
.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
tran 10p 300n 0 100p
let vod = v(outp)-v(outn)
wrdata offset.dat vod
echo "z0 100e-9" > offset_win.txt
echo "z1 140e-9" >> offset_win.txt
echo "s0 250e-9" >> offset_win.txt
echo "s1 290e-9" >> offset_win.txt
echo "vstep 0.01" >> offset_win.txt
.endc
.end
