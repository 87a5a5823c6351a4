* slow_ramp: the whole pga from a slow supply ramp, 0 -> vdd in 1 ms (all nodes at 0, uic), then 20 us held;
* inputs at 0.30 V, trim word 0, low range, iref from its bench source, as benches/startup.sp has them. Run at
* the five corners: the ramp ends at 1.14 V (ss_cold, fs_hot, sf_hot), 1.20 V (tt) and 1.26 V (ff_cold).
* Why 1 ms is slow: the start-up row's ramp is 10 us, and the whole pga settles within it (benches/startup.sp,
* settle_us 0 at the five corners in the README's results table); the loops that could hold a zero-current state
* close at MHz (CMFB crossover 12-18 MHz, fold-current reference 2.9-11 MHz: pga_cmfb, pga_load). At 1 ms
* (1.1-1.3 mV per us) every node follows its operating point at the momentary supply: no supply edge helps the
* start-up, and only a start-up that acts at DC brings the beta multiplier out of its zero-current state. The
* time step is at most 200 ns (0.25 mV of ramp) and ngspice shortens it where something moves.
* Reference: an operating point of the same circuit at full supply (ramp = 0: the source starts at its end
* value). At the end of the run the bias current I_B (pga_bias M3), the beta multiplier's source node ns, the
* tail-mirror node b_tail, idd and the output common mode are compared with it.
* Prints: *_op and *_end of ib_ua (I_B), ns_v, btail_v, idd_ma, ocm_v; vdd_bias_on_v (the supply when ns first
* reaches half its end value: where the bias leaves its zero-current state); settle_us (time after the ramp
* ends until idd stays within 2 % and the output common mode within 10 mV of their end values, 0 if they
* already are at the ramp's end: the measure of benches/startup.sp); vdd_ocm_ok_v and vdd_idd90_v (the supply
* from which the output common mode stays within 10 mV, and idd within 10 %, of its end value); stuck = 1 if
* an end value differs from the operating point's by more than 5 % (currents) or 10 mV (voltages), else 0.
* Run: python3 scripts/run_deck.py benches/runs/slow_ramp.sp --corner NAME (schematic cells).
* Results (docs/runs/slow_ramp.txt, schematic): the bias leaves its zero-current state at a supply of 0.48 V
* (ff_cold) .. 0.59 V (fs_hot); at the end every figure equals the operating point's (I_B 6.2-14.2 uA, idd
* 5.81-7.46 mA, output common mode 0.588-0.597 V), stuck = 0 and settle_us = 0 at the five corners; the output
* common mode is within 10 mV of its end value from 0.85-1.06 V of supply, idd within 10 % from 1.03-1.17 V.
.include cells/pga_top.spice
.include benches/lib/outload.spice
.include benches/lib/eq_pair.spice
.include benches/lib/word.spice
.param ramp=0
Vdd vdd 0 pwl(0 {(1-ramp)*vdd} 1m {vdd})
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
op
let ib_op = abs(@n.xdut.xbias.xm3.nsg13_lv_pmos[ids])*1e6
let ns_op = v(xdut.xbias.ns)
let bt_op = v(xdut.b_tail)
let idd_op = -i(vdd)*1e3
let ocm_op = (v(outp)+v(outn))/2
set ib_op = "$&ib_op"
set ns_op = "$&ns_op"
set bt_op = "$&bt_op"
set idd_op = "$&idd_op"
set ocm_op = "$&ocm_op"
echo "ib_ua_op = $ib_op"
echo "ns_v_op = $ns_op"
echo "btail_v_op = $bt_op"
echo "idd_ma_op = $idd_op"
echo "ocm_v_op = $ocm_op"
* the ramp from 0 V
alterparam ramp=1
reset
save vdd outp outn xdut.xbias.ns xdut.b_tail vdd#branch
tran 10n 1.02m 0 200n uic
let n = length(time) - 1
let ib_end = abs(@n.xdut.xbias.xm3.nsg13_lv_pmos[ids])*1e6
let ns_end = v(xdut.xbias.ns)[n]
let bt_end = v(xdut.b_tail)[n]
let idd = -i(vdd)*1e3
let ocm = (v(outp)+v(outn))/2
let idd_end = idd[n]
let ocm_end = ocm[n]
echo "ib_ua_end = $&ib_end"
echo "ns_v_end = $&ns_end"
echo "btail_v_end = $&bt_end"
echo "idd_ma_end = $&idd_end"
echo "ocm_v_end = $&ocm_end"
* the supply where ns first reaches half its end value: the smallest index of the points above half (every
* point below half counted as the last index + 1)
let idx = vector(length(time))
let up = v(xdut.xbias.ns) gt 0.5*ns_end
let first = vecmin(idx + (1-up)*length(time))
let vbon = v(vdd)[first]
echo "vdd_bias_on_v = $&vbon"
* settling after the ramp: the last point outside the bands, from 1 ms on
let late = time ge 1m
let bad = late * ((abs(idd-idd_end) gt 0.02*abs(idd_end)) + (abs(ocm-ocm_end) gt 0.01))
let lastbad = vecmax(idx * (bad gt 0))
let st = 0
if lastbad > 0
  let st = (time[lastbad+1] - 1m)*1e6
end
echo "settle_us = $&st"
* over the whole run: the supply from which the output common mode stays within 10 mV of its end value, and
* from which idd stays within 10 % of its end value (the 2 % band of settle_us is mostly idd's own supply
* dependence near the top of the ramp)
let lastc = vecmax(idx * (abs(ocm-ocm_end) gt 0.01))
let vocm = v(vdd)[lastc+1]
echo "vdd_ocm_ok_v = $&vocm"
let lasti = vecmax(idx * (abs(idd-idd_end) gt 0.1*abs(idd_end)))
let vidd = v(vdd)[lasti+1]
echo "vdd_idd90_v = $&vidd"
let bad = 0
if abs(ib_end/$ib_op - 1) > 0.05
  let bad = 1
end
if abs(idd_end/$idd_op - 1) > 0.05
  let bad = 1
end
if abs(ns_end - $ns_op) > 0.01
  let bad = 1
end
if abs(bt_end - $bt_op) > 0.01
  let bad = 1
end
if abs(ocm_end - $ocm_op) > 0.01
  let bad = 1
end
let stuck = bad
echo "stuck = $&stuck"
.endc
.end
