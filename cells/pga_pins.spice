* pga_pins: weak pull-downs on the seven logic pins of the pga (trim[5:0], rng).
* An open pin reads 0: an open trim word gives w = 0 and an open rng the low range
* (2 V/V); rtl/pga_ctrl.sv gives open pins the same meaning.
*
* Each pull-down is one long-channel NMOS, gate at vdd, drain at the pin, source at vss,
* in saturation when the pin is high: a current sink of about 1 uA that no logic driver
* notices. 0.15 um is the minimum width; L = 24 um sets the current: 0.99 uA per high pin
* at tt, 1.20 V, 27 C (tests/test_ctrl_cells.py driven case, which bounds it at 0.5..2 uA).
* Corner spread, from Id at Vgs = Vds = 1.2 V of the same device at L = 20 um (sizing
* sweeps on the kit models, not kept): x0.70 at ss 85 C, x1.47 at ff -40 C.
* Near 0 V the device is in triode, a few hundred kOhm. A pin left open after being driven
* to vdd falls below 0.1*vdd in 177 ns (trim) and 192 ns (rng, x4 input stages) with
* 100 fF of wiring per pin (tests/test_ctrl_cells.py open-pin case, bound 400 ns). The
* sizing runs, not kept, gave about 25/40 ns on the logic's own input alone and about
* 1.5 us with 1 pF on the pin: a pad with ESD needs that long before an open word is valid.
* Gate leakage of the logic's inputs (pA) moves a low pin by well under 1 mV.
*
* Supply current: idd contribution only via the pins. The gates draw nothing from vdd;
* drain current flows only into a pin driven high, from that pin's driver (about 1 uA per
* high pin, at most 7 uA); an open or low pin draws only leakage (under 20 nA in the test).
* It reaches the pga's idd only where the pins are driven from the pga's own vdd.
.subckt pga_pins trim0 trim1 trim2 trim3 trim4 trim5 rng vdd vss
* trim[5:0]: 0.15/24 um, ~1 uA at a high pin, an open bit reads 0 (word 0)
XMpd0 trim0 vdd vss vss sg13_lv_nmos w=0.15u l=24u ng=1
XMpd1 trim1 vdd vss vss sg13_lv_nmos w=0.15u l=24u ng=1
XMpd2 trim2 vdd vss vss sg13_lv_nmos w=0.15u l=24u ng=1
XMpd3 trim3 vdd vss vss sg13_lv_nmos w=0.15u l=24u ng=1
XMpd4 trim4 vdd vss vss sg13_lv_nmos w=0.15u l=24u ng=1
XMpd5 trim5 vdd vss vss sg13_lv_nmos w=0.15u l=24u ng=1
* rng: same 0.15/24 um device, ~1 uA; an open rng reads 0, the low range
XMpdr rng vdd vss vss sg13_lv_nmos w=0.15u l=24u ng=1
.ends pga_pins
