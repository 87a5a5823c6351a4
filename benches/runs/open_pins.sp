* DR-9 run: the whole pga with the seven logic pins (trim[5:0], rng) left open. Each pin starts at mid-rail
* (.ic 0.6 V, the worst case for a floating input) and only the pga's own weak pull-downs act on it. After
* 1.5 us a +-50 mV differential square wave (20 ns halves) gives the gain, which must be the low range's
* (an open rng reads 0), and the supply current is read over the last 50 ns before the signal.
* Run by `make dr9` (scripts/run_deck.py at the five corners: the pull-downs are slowest at fs_hot and sf_hot,
* 85 C and 1.14 V, fastest at ff_cold); results in docs/runs/dr9_open_pins.txt.
.include cells/pga_top.spice
.include benches/lib/outload.spice
.include benches/lib/eq_pair.spice
Vdd vdd 0 {vdd}
Vid vid 0 pwl(0 0 1500n 0 1500.02n 0.05 1520n 0.05 1520.02n -0.05 1540n -0.05 1540.02n 0.05 1560n 0.05
+ 1560.02n -0.05 1580n -0.05)
Ep sp 0 vol='0.3+v(vid)/2'
En sn 0 vol='0.3-v(vid)/2'
Rsp sp inp 50
Rsn sn inn 50
Iref vdd iref 100u
Xdut vdd 0 inp inn outp outn iref rng trim0 trim1 trim2 trim3 trim4 trim5 pga_top
Xld outp outn 0 outload
.ic v(trim0)=0.6 v(trim1)=0.6 v(trim2)=0.6 v(trim3)=0.6 v(trim4)=0.6 v(trim5)=0.6 v(rng)=0.6
.option method=gear reltol=1e-4
.control
tran 20p 1580n 0 200p
let vod = v(outp)-v(outn)
meas tran vpos avg vod from=1548n to=1558n
meas tran vneg avg vod from=1568n to=1578n
meas tran idd_open avg i(vdd) from=1440n to=1490n
meas tran v_rng_end find v(rng) at=1490n
meas tran v_trim5_end find v(trim5) at=1490n
meas tran v_trim0_end find v(trim0) at=1490n
meas tran t_rng_low when v(rng)=0.12 fall=1
let gain_open_vv = (vpos-vneg)/0.1
let idd_open_ma = -idd_open*1e3
echo "gain_open_vv = $&gain_open_vv"
echo "idd_open_ma = $&idd_open_ma"
.endc
.end
