* ac: small-signal gain and bandwidth of the whole pga in both ranges (.ac), 50-ohm sources, full loads,
* trim word 0; the passband's largest dip or peak (DR-15) and the outputs' own capacitance (DR-14) from the
* same runs. Also the headroom margins at the low-range peak (DR-2, DR-7, DR-11, DR-16, DR-19): operating
* points with +150 mV differential input in the low range at trim words 0, +31 and -32.
.include cells/pga_top.spice
.include benches/lib/outload.spice
.include benches/lib/eq_pair.spice
.include benches/lib/word.spice
.include benches/lib/ac_drive.spice
* unloaded copy for the outputs' own capacitance (the IP's, without the 150 fF and the equalizer pair): inputs
* held at their common mode through 50 ohm, 1 A (AC) into zop and out of zon
Vzp zsp 0 0.3
Vzn zsn 0 0.3
Rzp zsp zip 50
Rzn zsn zin 50
Iref2 vdd iref2 100u
Xdz vdd 0 zip zin zop zon iref2 rng trim0 trim1 trim2 trim3 trim4 trim5 pga_top
Izp 0 zop dc 0 ac 1
Izn zon 0 dc 0 ac 1
.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
* h: the gain; zd: the unloaded copy's differential output impedance (its outputs' own capacitance)
ac dec 40 1meg 20g
let h = v(outp)-v(outn)
let zd = v(zop)-v(zon)
wrdata ac_lo.dat h zd
alterparam rngh=1
reset
ac dec 40 1meg 20g
let h = v(outp)-v(outn)
let zd = v(zop)-v(zon)
wrdata ac_hi.dat h zd
* headroom at the low-range peak: operating points with +150 mV differential input in the low range (outp at
* its 0.75 V peak, outn at its 0.45 V trough), trim word 0, +31 and -32; every device's vds, vdss, ids and
* vgt to a file that benches/post/measure.py ac reads by the devices' nets (schematic or extracted)
alterparam rngh=0
alterparam vdc=0.15
reset
op
show all : vds vdss ids vgt > show_pk.txt
alterparam wd=31
reset
op
show all : vds vdss ids vgt > show_p31.txt
alterparam wd=-32
reset
op
show all : vds vdss ids vgt > show_m32.txt
.endc
.end
