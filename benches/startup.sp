* startup: the whole pga from a 10 us supply ramp from 0 V (all nodes at 0, uic), inputs at 0.30 V, trim
* word 0, low range; 15 us in all. benches/post/measure.py startup: settle_us is the time after the ramp
* until the supply current is within 2% and the output common mode within 10 mV of their final values;
* a bias that stayed in its zero-current state would also sit still, so the final supply current must be
* that of a running pga (above idd_min) and the final output common mode within cm_tol (20 mV, the
* tolerance of DR-10) of 0.60 V, or
* settle_us reads 1000.
.include cells/pga_top.spice
.include benches/lib/outload.spice
.include benches/lib/eq_pair.spice
.include benches/lib/word.spice
Vdd vdd 0 pwl(0 0 10u {vdd})
Vip sp 0 0.3
Vin sn 0 0.3
Rsp sp inp 50
Rsn sn inn 50
Iref vdd iref 100u
Vrng rng 0 0
Xw trim0 trim1 trim2 trim3 trim4 trim5 0 word_pins w=0 vh=0
Xdut vdd 0 inp inn outp outn iref rng trim0 trim1 trim2 trim3 trim4 trim5 pga_top
Xld outp outn 0 outload
.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
tran 1n 15u 0 20n uic
let idd = -i(vdd)
let voc = (v(outp)+v(outn))/2
wrdata startup.dat idd voc
echo "t_ramp 10e-6" > startup_win.txt
echo "idd_min 2.5e-3" >> startup_win.txt
echo "cm_tol 0.02" >> startup_win.txt
.endc
.end
