* trim: all 64 words of the signed trim word stepped in one transient, high range. Before t0 the word is
* -32 and a +10 mV differential input step (100-160 ns) gives the gain; from t0 the pins count the word
* from -32 to +31, one word per tw. benches/post/measure.py trim reads each word's settled output and
* refers its shift against word 0 to the input.
.include cells/pga_top.spice
.include benches/lib/outload.spice
.include benches/lib/eq_pair.spice
.param t0=200n tw=15n
Vdd vdd 0 {vdd}
Vip sp 0 pwl(0 0.3 100n 0.3 100.02n 0.305 160n 0.305 160.02n 0.3)
Vin sn 0 pwl(0 0.3 100n 0.3 100.02n 0.295 160n 0.295 160.02n 0.3)
Rsp sp inp 50
Rsn sn inn 50
Iref vdd iref 100u
Vrng rng 0 {vdd}
* the pins count c = 0..63 (w = c - 32: bits 0-4 of w are those of c, bit 5 is c's inverted)
Vt0 trim0 0 pulse(0 {vdd} {t0+1*tw} 20p 20p {1*tw-20p} {2*tw})
Vt1 trim1 0 pulse(0 {vdd} {t0+2*tw} 20p 20p {2*tw-20p} {4*tw})
Vt2 trim2 0 pulse(0 {vdd} {t0+4*tw} 20p 20p {4*tw-20p} {8*tw})
Vt3 trim3 0 pulse(0 {vdd} {t0+8*tw} 20p 20p {8*tw-20p} {16*tw})
Vt4 trim4 0 pulse(0 {vdd} {t0+16*tw} 20p 20p {16*tw-20p} {32*tw})
Vt5 trim5 0 pulse({vdd} 0 {t0+32*tw} 20p 20p {32*tw-20p} {64*tw})
Xdut vdd 0 inp inn outp outn iref rng trim0 trim1 trim2 trim3 trim4 trim5 pga_top
Xld outp outn 0 outload
.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
tran 10p 1160n 0 200p
let vod = v(outp)-v(outn)
wrdata trim.dat vod
echo "t0 200e-9" > trim_win.txt
echo "tword 15e-9" >> trim_win.txt
echo "g0 70e-9" >> trim_win.txt
echo "g1 130e-9" >> trim_win.txt
echo "vstep 0.01" >> trim_win.txt
.endc
.end
