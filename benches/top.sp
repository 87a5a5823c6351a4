* top: the whole pga from a supply ramp (0 -> vdd in 100 ns, all nodes at 0), trim word +5; the bias starts
* and the loops settle in the first 2.5 us (the output common mode is within 10 mV of its final value by 1.8 us
* at ss_cold, the latest corner). From 2500 ns a differential square wave (20 ns halves, 20 ps edges) at +-100 mV
* in the low range; rng is toggled to the high range at 2590 ns, under signal; from 2600 ns the square wave is
* +-40 mV. benches/post/measure.py top takes the signed gain of each range from settled half-periods, the worst
* gain error, and the output common mode before and after the toggle with its kick and recovery to within
* 10 mV (DR-6, DR-8, DR-10).
.include cells/pga_top.spice
.include benches/lib/outload.spice
.include benches/lib/eq_pair.spice
.include benches/lib/word.spice
Vdd vdd 0 pwl(0 0 100n {vdd})
* differential square wave: +a, -a, ... from 2500 ns; a = 0.10 V (low range) until 2600 ns, then 0.04 V
Vid vid 0 pwl(0 0 2500n 0 2500.02n 0.1 2520n 0.1 2520.02n -0.1 2540n -0.1 2540.02n 0.1 2560n 0.1 2560.02n -0.1
+ 2580n -0.1 2580.02n 0.1 2600n 0.1 2600.02n -0.04 2620n -0.04 2620.02n 0.04 2640n 0.04 2640.02n -0.04
+ 2660n -0.04 2660.02n 0.04 2680n 0.04 2680.02n -0.04 2700n -0.04 2700.02n 0.04 2720n 0.04 2720.02n -0.04 2740n -0.04)
Ep sp 0 vol='0.3+v(vid)/2'
En sn 0 vol='0.3-v(vid)/2'
Rsp sp inp 50
Rsn sn inn 50
Iref vdd iref 100u
Vrng rng 0 pwl(0 0 2590n 0 2590.02n {vdd})
Xw trim0 trim1 trim2 trim3 trim4 trim5 0 word_pins w=5 vh={vdd}
Xdut vdd 0 inp inn outp outn iref rng trim0 trim1 trim2 trim3 trim4 trim5 pga_top
Xld outp outn 0 outload
.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
tran 5p 2740n 0 100p uic
let vod = v(outp)-v(outn)
let voc = (v(outp)+v(outn))/2
wrdata top.dat vod voc
echo "vid_lo 0.1" > top_win.txt
echo "lo_pos0 2548e-9" >> top_win.txt
echo "lo_pos1 2558e-9" >> top_win.txt
echo "lo_neg0 2568e-9" >> top_win.txt
echo "lo_neg1 2578e-9" >> top_win.txt
echo "vid_hi 0.04" >> top_win.txt
echo "hi_pos0 2708e-9" >> top_win.txt
echo "hi_pos1 2718e-9" >> top_win.txt
echo "hi_neg0 2728e-9" >> top_win.txt
echo "hi_neg1 2738e-9" >> top_win.txt
echo "t_toggle 2590e-9" >> top_win.txt
echo "t_cm_end 2740e-9" >> top_win.txt
.endc
.end
