* noise: input-referred noise density at 50 MHz, high range, from .noise on the schematic; the 50-ohm
* source resistors are made noiseless, so the figure is the pga's own (stretch row).
.include cells/pga_top.spice
.include benches/lib/outload.spice
.include benches/lib/eq_pair.spice
.include benches/lib/word.spice
Vdd vdd 0 {vdd}
Vid vid 0 dc 0 ac 1
Ep sp 0 vol='0.3+v(vid)/2'
En sn 0 vol='0.3-v(vid)/2'
Rsp sp inp 50 noisy=0
Rsn sn inn 50 noisy=0
Iref vdd iref 100u
Vrng rng 0 {vdd}
Xw trim0 trim1 trim2 trim3 trim4 trim5 0 word_pins w=0 vh={vdd}
Xdut vdd 0 inp inn outp outn iref rng trim0 trim1 trim2 trim3 trim4 trim5 pga_top
Xld outp outn 0 outload
.option method=gear reltol=1e-4
.control
noise v(outp,outn) vid lin 1 50meg 50meg
setplot noise1
let en = inoise_spectrum*1e9
echo "en_nv = $&en"
.endc
.end
