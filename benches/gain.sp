* gain: differential gain of the whole pga in both ranges at 10 MHz (.ac), 50-ohm sources, full loads, trim word 0;
* the ac bench's gain without its bandwidth sweep, short enough to run at every supply and temperature crossing
.include cells/pga_top.spice
.include benches/lib/outload.spice
.include benches/lib/eq_pair.spice
.include benches/lib/word.spice
.include benches/lib/ac_drive.spice
.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
ac dec 10 1meg 100meg
let h = v(outp)-v(outn)
wrdata gain_lo.dat h
alterparam rngh=1
reset
ac dec 10 1meg 100meg
let h = v(outp)-v(outn)
wrdata gain_hi.dat h
.endc
.end
