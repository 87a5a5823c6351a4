* bw_current: the bandwidth that the followers' and the tail's current buy (design-review run)
* ============================================================================
* bw_current.sp  --  bandwidth against follower and tail current
* ============================================================================
* k scales the followers' bias (ibp, ibn, ibnb) and the tail reference (the
* quad's tail, the load's tail part and sinks) by extra bench currents into
* pga_top's bias nets, set from the operating point at k = 1.
.include cells/pga_top.spice
.include benches/lib/outload.spice
.include benches/lib/eq_pair.spice
.include benches/lib/word.spice
.param k=1 rngh=0
Vdd vdd 0 {vdd}
Vip sp 0 dc 0.3 ac 0.5
Vin sn 0 dc 0.3 ac -0.5
Rsp sp inp 50
Rsn sn inn 50
Iref vdd iref 100u
Vrng rng 0 {rngh*vdd}
Xw trim0 trim1 trim2 trim3 trim4 trim5 0 word_pins w=0 vh={vdd}
Xdut vdd 0 inp inn outp outn iref rng trim0 trim1 trim2 trim3 trim4 trim5 pga_top
Xld outp outn 0 outload
Vk kval 0 {k}

* extra bias currents
Ixsp xdut.b_skfvs 0 dc 0
Ixsn 0 xdut.b_srfvs dc 0
Ixsb 0 xdut.b_srfvsb dc 0
Ixt 0 xdut.b_tail dc 0
Ixtp xdut.b_tailp 0 dc 0
Ixtn 0 xdut.b_tailn dc 0
.option method=gear reltol=1e-4
.control
op
let i_skfvs = @n.xdut.xfvs.xmdp.nsg13_lv_pmos[ids]
let i_srfvs = @n.xdut.xfvs.xmdn.nsg13_lv_nmos[ids]
let i_srfvsb = @n.xdut.xfvs.xmdnb.nsg13_lv_nmos[ids]
let i_tail = @n.xdut.xquad.xmtd.nsg13_lv_nmos[ids]
let i_tailp = @n.xdut.xload.xmdt.nsg13_lv_pmos[ids]
let i_tailn = @n.xdut.xload.xmdn.nsg13_lv_nmos[ids]
let kk = v(kval) - 1
let a1 = abs(i_skfvs)*kk
let a2 = abs(i_srfvs)*kk
let a3 = abs(i_srfvsb)*kk
let a4 = abs(i_tail)*kk
let a5 = abs(i_tailp)*kk
let a6 = abs(i_tailn)*kk
let apush = a2 + a3 + a4 + a6
set s1 = "$&a1"
set s2 = "$&a2"
set s3 = "$&a3"
set s4 = "$&a4"
set s5 = "$&a5"
set s6 = "$&a6"
set spush = "$&apush"
alter ixsp dc = $s1
alter ixsn dc = $s2
alter ixsb dc = $s3
alter ixt dc = $s4
alter ixtp dc = $s5
alter ixtn dc = $s6
op
* pushed bench currents would come from vdd through the bias; iref is the bench's
let idd_ma = 1000*(-i(vdd) + $spush - 100e-6)
echo "idd_ma = $&idd_ma"
ac dec 40 1meg 20g
let h = v(outp)-v(outn)
let h10 = mag(h[0])
let hm = mag(h)
meas ac bw_lo when hm=0.707107*h10 fall=1
let bw_lo_mhz = bw_lo/1e6
echo "gain_lo = $&h10"
echo "bw_lo_mhz = $&bw_lo_mhz"
alterparam rngh=1
reset
alter ixsp dc = $s1
alter ixsn dc = $s2
alter ixsb dc = $s3
alter ixt dc = $s4
alter ixtp dc = $s5
alter ixtn dc = $s6
ac dec 40 1meg 20g
let h = v(outp)-v(outn)
let h10 = mag(h[0])
let hm = mag(h)
meas ac bw_hi when hm=0.707107*h10 fall=1
let bw_hi_mhz = bw_hi/1e6
echo "gain_hi = $&h10"
echo "bw_hi_mhz = $&bw_hi_mhz"
.endc
.end
