* iref_open: the whole pga with its iref pin left open (the user's 100 uA reference absent). The iref node has
* no source: only the trim DAC's reference diode XMR (84 unit fingers, drain and gate on iref, source at vss)
* sits on it, and that diode is the node's DC path to vss, so no added resistor is needed. Beside it, a second
* copy of the pga from its own supply source with its 100 uA (the reference, Xok), driven by the same input,
* range and word.
* Shows: that the amplifier still amplifies (gain at 10 MHz and -3 dB bandwidth, both ranges, .ac, word 0),
* where the iref node sits, the output common mode, the CMFB's control voltage and idd (operating points),
* and the trim's effect: the input-referred shift at words +31 and -32 against word 0 in each range (output
* offset at zero input over the 1 MHz gain), expected near 0 without iref and about +-19 mV with it.
* Run: python3 scripts/run_deck.py benches/runs/iref_open.sp --corner NAME (schematic cells).
* Prints, per range R (lo, hi): gain_R_vv, bw_R_hz (iref open) and ref_gain_R_vv, ref_bw_R_hz (with iref);
* at word 0: v_iref_open_mv_R, v_iref_ref_v_R, ocm_open_v_R, ocm_ref_v_R, vctl_open_v_R, vctl_ref_v_R,
* idd_open_ma_R, idd_ref_ma_R (each copy's own supply; the reference's includes its 100 uA); per range and
* word W (p31, m32): shift_R_W_mv (open) and ref_shift_R_W_mv (with iref).
* Results (docs/runs/iref_open.txt, schematic, the five corners): the iref node sits 0.01-2.0 mV above vss
* (0.44-0.52 V with iref); gain within -0.3..+0.2 % (low range) and -1.0..-0.2 % (high range) of the copy
* with iref, bandwidth 0.3-1.3 % higher; output common mode within 2.6 mV; idd 0.11 mA lower (the 100 uA
* reference and about 10 uA); the shift at +31 and -32 at most 0.022 mV, against +17.4..+19.9 and
* -18.0..-20.5 mV with iref. Without iref the trim is lost; gain, bandwidth and common mode hold as above.
.include cells/pga_top.spice
.include benches/lib/outload.spice
.include benches/lib/eq_pair.spice
.include benches/lib/word.spice
.param rngh=0 wd=0
Vip sp 0 dc 0.3 ac 0.5
Vin sn 0 dc 0.3 ac -0.5
Vrng rng 0 {rngh*vdd}
Xw trim0 trim1 trim2 trim3 trim4 trim5 0 word_pins w={wd} vh={vdd}
* the pga under test: iref open
Vdd vdd 0 {vdd}
Rsp sp inp 50
Rsn sn inn 50
Xdut vdd 0 inp inn outp outn iref rng trim0 trim1 trim2 trim3 trim4 trim5 pga_top
Xld outp outn 0 outload
* the reference: the same pga with its 100 uA from its own supply
Vdd2 vdd2 0 {vdd}
Iref2 vdd2 iref2 100u
Rsp2 sp inp2 50
Rsn2 sn inn2 50
Xok vdd2 0 inp2 inn2 outp2 outn2 iref2 rng trim0 trim1 trim2 trim3 trim4 trim5 pga_top
Xld2 outp2 outn2 0 outload
.option method=gear reltol=1e-4
.control
foreach r 0 1
  if $r = 0
    set rt = lo
  else
    set rt = hi
  end
  alterparam rngh = $r
  alterparam wd = 0
  reset
  * gain and bandwidth at word 0; g1: the 1 MHz gain that refers the offsets to the input
  ac dec 20 1meg 10g
  let h = mag(v(outp)-v(outn))
  let h2 = mag(v(outp2)-v(outn2))
  let g1 = h[0]
  let g1r = h2[0]
  set g1 = "$&g1"
  set g1r = "$&g1r"
  meas ac gain_{$rt}_vv find h at=10meg
  meas ac ref_gain_{$rt}_vv find h2 at=10meg
  let g3 = gain_{$rt}_vv/sqrt(2)
  let g3r = ref_gain_{$rt}_vv/sqrt(2)
  meas ac bw_{$rt}_hz when h=g3 fall=1
  meas ac ref_bw_{$rt}_hz when h2=g3r fall=1
  * word 0: where iref sits, output common mode, CMFB control, supply currents
  op
  let vod0 = v(outp)-v(outn)
  let vod0r = v(outp2)-v(outn2)
  set vod0 = "$&vod0"
  set vod0r = "$&vod0r"
  let viref = v(iref)*1e3
  let virefr = v(iref2)
  let ocm = (v(outp)+v(outn))/2
  let ocmr = (v(outp2)+v(outn2))/2
  let vc = v(xdut.vctl)
  let vcr = v(xok.vctl)
  let idd = -i(vdd)*1e3
  let iddr = -i(vdd2)*1e3
  echo "v_iref_open_mv_{$rt} = $&viref"
  echo "v_iref_ref_v_{$rt} = $&virefr"
  echo "ocm_open_v_{$rt} = $&ocm"
  echo "ocm_ref_v_{$rt} = $&ocmr"
  echo "vctl_open_v_{$rt} = $&vc"
  echo "vctl_ref_v_{$rt} = $&vcr"
  echo "idd_open_ma_{$rt} = $&idd"
  echo "idd_ref_ma_{$rt} = $&iddr"
  * the extreme words: output offset at zero input against word 0, referred to the input by the 1 MHz gain
  foreach w 31 -32
    if $w > 0
      set wt = p31
    else
      set wt = m32
    end
    alterparam wd = $w
    reset
    op
    let sh = (v(outp)-v(outn)-$vod0)/$g1*1e3
    let shr = (v(outp2)-v(outn2)-$vod0r)/$g1r*1e3
    echo "shift_{$rt}_{$wt}_mv = $&sh"
    echo "ref_shift_{$rt}_{$wt}_mv = $&shr"
  end
end
.endc
.end
