* trim_extremes: the whole pga at the extreme trim words +31 and -32, and at word 0 for comparison, in both
* ranges: gain, output common mode, and the output swing held (THD at 600 mVpp differential output, 50 MHz,
* as benches/thd.sp measures it at word 0). The extreme words put the trim DAC's whole 63 I_u (75 uA at tt) on
* one folding node. A part is trimmed to an extreme word only when its own offset is that large, so its
* outputs then sit centred. This run has no mismatch: the word's own output offset is cancelled by a DC
* differential input of the same size (vdc = -offset / 1 MHz gain), as a trimmed part's offset would cancel
* it, and the sine rides on it. The quad then carries the imbalance and the fold cascodes and sinks their
* word-0 currents (the untrimmed case, fold cascodes starved by the DAC, is the ac bench's DR-19 figure).
* Per range and word: .ac (1..50 MHz, 1 MHz steps: the gain at 1, 10 and 50 MHz), an operating point at zero
* input (the word's output offset and output common mode), then at vdc the sine for 0.30 V differential output
* peak from the 50 MHz gain, corrected once for the output's compression from a first transient, as
* benches/thd.sp does; THD over the last 4 of 8 periods by a DFT of harmonics 2..10 (as benches/post/
* measure.py thd: same window, same harmonics), with the output's peak-to-peak and each output's extremes.
* Run: python3 scripts/run_deck.py benches/runs/trim_extremes.sp --corner NAME (tt, fs_hot, sf_hot; schematic).
* Prints per range (lo, hi) and word (z0, p31, m32): gain_R_W_vv (10 MHz), vos_R_W_mv (output offset at zero
* input, referred to the input by the 1 MHz gain), ocm_R_W_v, thd_R_W_dbc, vpp_R_W_v, outmax_R_W_v and
* outmin_R_W_v (highest and lowest single-ended output over the analysed window).
* Results (docs/runs/trim_extremes.txt, schematic): at +31 and -32 the gain is within 0.05 % (low range) and
* 0.3 % (high range) of word 0's, the output common mode within 0.01 mV, the word's offset +-18.9 (tt),
* +-19.8 (fs_hot), +-20.2 mV (sf_hot) at the input; THD at 600 mVpp, low range, word 0 / extreme words:
* -44.4 / -43.2 (tt), -38.3 / -37.1 (fs_hot), -40.3 / -39.2 dBc (sf_hot); high range -55.3 / -53.7,
* -49.1 / -47.7, -48.1 / -47.4 dBc. The extreme words cost 0.8-1.6 dB of THD; the low range misses -40 dBc
* at sf_hot with them (and at fs_hot at every word).
.include cells/pga_top.spice
.include benches/lib/outload.spice
.include benches/lib/eq_pair.spice
.include benches/lib/word.spice
.param rngh=0 wd=0 vamp=0 vdc=0
Vdd vdd 0 {vdd}
Vip sp 0 dc {0.3+vdc/2} ac 0.5 sin({0.3+vdc/2} {vamp/2} 50meg)
Vin sn 0 dc {0.3-vdc/2} ac -0.5 sin({0.3-vdc/2} {-vamp/2} 50meg)
Rsp sp inp 50
Rsn sn inn 50
Iref vdd iref 100u
Vrng rng 0 {rngh*vdd}
Xw trim0 trim1 trim2 trim3 trim4 trim5 0 word_pins w={wd} vh={vdd}
Xdut vdd 0 inp inn outp outn iref rng trim0 trim1 trim2 trim3 trim4 trim5 pga_top
Xld outp outn 0 outload
.option method=gear reltol=1e-4
.control
foreach r 0 1
  if $r = 0
    set rt = lo
  else
    set rt = hi
  end
  foreach w 0 31 -32
    if $w = 0
      set wt = z0
    end
    if $w > 0
      set wt = p31
    end
    if $w < 0
      set wt = m32
    end
    alterparam rngh = $r
    alterparam wd = $w
    alterparam vdc = 0
    alterparam vamp = 0
    reset
    ac lin 50 1meg 50meg
    let h = mag(v(outp)-v(outn))
    let g1 = h[0]
    let g10 = h[9]
    let a = 0.3/h[49]
    set g1 = "$&g1"
    set amp = "$&a"
    echo "gain_{$rt}_{$wt}_vv = $&g10"
    op
    let ocm = (v(outp)+v(outn))/2
    let vos = (v(outp)-v(outn))/$g1*1e3
    let c = -(v(outp)-v(outn))/$g1
    set vdc = "$&c"
    echo "vos_{$rt}_{$wt}_mv = $&vos"
    echo "ocm_{$rt}_{$wt}_v = $&ocm"
    * first transient: the amplitude's correction for the output's compression
    alterparam vdc = $vdc
    alterparam vamp = $amp
    reset
    save outp outn
    tran 10p 160n 0 20p
    let vod = v(outp)-v(outn)
    meas tran vpp1 pp vod from=80n to=160n
    let a = $amp*0.6/vpp1
    set amp = "$&a"
    alterparam vamp = $amp
    reset
    tran 10p 160n 0 20p
    let vod = v(outp)-v(outn)
    let vp = v(outp)
    let vn = v(outn)
    linearize vod vp vn
    * the last 4 periods: 8000 points of 10 ps, 80.01..160 ns
    let n = length(time)
    let tw = time[n-8000,n-1]
    let yw = vod[n-8000,n-1]
    let ym = yw - mean(yw)
    let a1 = 0
    let hs = 0
    let k = 1
    while k <= 10
      let cc = 2*mean(ym*cos(2*pi*50e6*k*tw))
      let ss = 2*mean(ym*sin(2*pi*50e6*k*tw))
      if k = 1
        let a1 = sqrt(cc*cc+ss*ss)
      else
        let hs = hs + cc*cc + ss*ss
      end
      let k = k + 1
    end
    let thd = db(sqrt(hs)/a1)
    let vpp = vecmax(yw) - vecmin(yw)
    let pw = vp[n-8000,n-1]
    let nw = vn[n-8000,n-1]
    let omax = vecmax(pw)
    let omin = vecmin(pw)
    if vecmax(nw) > omax
      let omax = vecmax(nw)
    end
    if vecmin(nw) < omin
      let omin = vecmin(nw)
    end
    echo "thd_{$rt}_{$wt}_dbc = $&thd"
    echo "vpp_{$rt}_{$wt}_v = $&vpp"
    echo "outmax_{$rt}_{$wt}_v = $&omax"
    echo "outmin_{$rt}_{$wt}_v = $&omin"
  end
end
.endc
.end
