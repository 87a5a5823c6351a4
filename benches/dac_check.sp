* dac_check: pga_trimdac (cells/pga_trimdac.spice) alone, tt, 27 C. Not a sign-off bench.
*
* X1: outputs held at one voltage by ideal sources, iref = 100 uA from vdd, the 64 words
*     -32..+31 stepped in one transient (20 ns a word, d/db ideal PWL 0 / 1.2 V), run at outputs
*     0.60, 0.45 and 0.75 V. The differential sink current I_d (from outn minus from outp) is read
*     2 ns before the end of each word; ideal I_d = (2w + 1) I_u, I_u = iref/84.
* X2: sink saturation at the trough: outputs at 0.45 V, vdd and logic high 1.14 V, every cell
*     connected to an output; prints Vds - vdss of each sink (vdss from the PSP model).
* X3, X4: capacitance into outp (X3) and outn (X4) at 1 GHz, outputs at 0.60 V, for four words.
*
* Run: ngspice -b dac_check.sp (a .spiceinit loading the PSP and r3_cmc OSDI models beside it).
* Mismatch: the same deck with `.lib cornerMOSlv.lib mos_tt_mismatch` and `.option seed=N`, one
* run per seed; the line to read is "carry" (word -1 -> 0, cell 5 against cells 0..4).
*
.lib cornerMOSlv.lib mos_tt
.include ../cells/pga_trimdac.spice
.option method=gear reltol=1e-4
.temp 27

* ---- X1: word sweep -------------------------------------------------------------------------
Vdd  vdd  0 1.2
Iref vdd  iref 100u
Vop  outp 0 dc 0.6
Von  outn 0 dc 0.6
* bit k of d = w + 32 toggles every 2^k words; d = 0 (w = -32) from 0 to 20 ns
Vd0  d0  0 PWL(0 0   0.5n 0   20n 0   20.5n 1.2 40n 1.2 40.5n 0)   r=0.5n
Vdb0 db0 0 PWL(0 1.2 0.5n 1.2 20n 1.2 20.5n 0   40n 0   40.5n 1.2) r=0.5n
Vd1  d1  0 PWL(0 0   0.5n 0   40n 0   40.5n 1.2 80n 1.2 80.5n 0)   r=0.5n
Vdb1 db1 0 PWL(0 1.2 0.5n 1.2 40n 1.2 40.5n 0   80n 0   80.5n 1.2) r=0.5n
Vd2  d2  0 PWL(0 0   0.5n 0   80n 0   80.5n 1.2 160n 1.2 160.5n 0)   r=0.5n
Vdb2 db2 0 PWL(0 1.2 0.5n 1.2 80n 1.2 80.5n 0   160n 0   160.5n 1.2) r=0.5n
Vd3  d3  0 PWL(0 0   0.5n 0   160n 0   160.5n 1.2 320n 1.2 320.5n 0)   r=0.5n
Vdb3 db3 0 PWL(0 1.2 0.5n 1.2 160n 1.2 160.5n 0   320n 0   320.5n 1.2) r=0.5n
Vd4  d4  0 PWL(0 0   0.5n 0   320n 0   320.5n 1.2 640n 1.2 640.5n 0)   r=0.5n
Vdb4 db4 0 PWL(0 1.2 0.5n 1.2 320n 1.2 320.5n 0   640n 0   640.5n 1.2) r=0.5n
Vd5  d5  0 PWL(0 0   0.5n 0   640n 0   640.5n 1.2 1280n 1.2 1280.5n 0)   r=0.5n
Vdb5 db5 0 PWL(0 1.2 0.5n 1.2 640n 1.2 640.5n 0   1280n 0   1280.5n 1.2) r=0.5n
X1 vdd 0 iref outp outn d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5 pga_trimdac

* ---- X2: saturation probe, 1.14 V, outputs 0.45 V, word -1 (cells 0..4 on outp, 5 on outn) ---
V2dd vdd2 0 1.14
I2ref vdd2 iref2 100u
V2o  o2 0 0.45
X2 vdd2 0 iref2 o2 o2 vdd2 vdd2 vdd2 vdd2 vdd2 0 0 0 0 0 0 vdd2 pga_trimdac

* ---- X3, X4: output capacitance; word set by DC sources va/vab (altered below) ---------------
V3dd vdd3 0 1.2
I3ref vdd3 iref3 100u
I4ref vdd3 iref4 100u
V3p o3p 0 dc 0.6 ac 1
V3n o3n 0 dc 0.6
V4p o4p 0 dc 0.6
V4n o4n 0 dc 0.6 ac 1
Va0 a0 0 0
Va1 a1 0 0
Va2 a2 0 0
Va3 a3 0 0
Va4 a4 0 0
Va5 a5 0 0
Vab0 ab0 0 1.2
Vab1 ab1 0 1.2
Vab2 ab2 0 1.2
Vab3 ab3 0 1.2
Vab4 ab4 0 1.2
Vab5 ab5 0 1.2
X3 vdd3 0 iref3 o3p o3n a0 a1 a2 a3 a4 a5 ab0 ab1 ab2 ab3 ab4 ab5 pga_trimdac
X4 vdd3 0 iref4 o4p o4n a0 a1 a2 a3 a4 a5 ab0 ab1 ab2 ab3 ab4 ab5 pga_trimdac

.control
set num_threads=1
set noaskquit

* ---- operating point: iref pin, saturation margins ----
op
let vsat0 = v(x2.c0) - @n.x2.xms0.nsg13_lv_nmos[vdss]
let vsat1 = v(x2.c1) - @n.x2.xms1.nsg13_lv_nmos[vdss]
let vsat2 = v(x2.c2) - @n.x2.xms2.nsg13_lv_nmos[vdss]
let vsat3 = v(x2.c3) - @n.x2.xms3.nsg13_lv_nmos[vdss]
let vsat4 = v(x2.c4) - @n.x2.xms4.nsg13_lv_nmos[vdss]
let vsat5 = v(x2.c5) - @n.x2.xms5.nsg13_lv_nmos[vdss]
let vdss_unit = @n.x2.xms0.nsg13_lv_nmos[vdss]
echo "== iref pin voltage (V) and unit-sink vdss at the 0.45 V probe (V)"
print v(iref) vdss_unit
echo "== sink Vds - vdss (V) at outputs 0.45 V, vdd 1.14 V, cells 0..5 (all must be > 0)"
print vsat0 vsat1 vsat2 vsat3 vsat4 vsat5
let vsatmin = vecmin(vsat0)
if vecmin(vsat1) < vsatmin
  let vsatmin = vecmin(vsat1)
end
if vecmin(vsat2) < vsatmin
  let vsatmin = vecmin(vsat2)
end
if vecmin(vsat3) < vsatmin
  let vsatmin = vecmin(vsat3)
end
if vecmin(vsat4) < vsatmin
  let vsatmin = vecmin(vsat4)
end
if vecmin(vsat5) < vsatmin
  let vsatmin = vecmin(vsat5)
end
if vsatmin > 0
  echo "saturation at 0.45 V / 1.14 V: PASS"
else
  echo "saturation at 0.45 V / 1.14 V: FAIL"
end

* ---- capacitance per output at 1 GHz, outputs 0.60 V ----
foreach w -32 -1 0 31
  let dw = $w + 32
  foreach k 0 1 2 3 4 5
    let bit = floor(dw/2^$k) - 2*floor(dw/2^($k+1))
    let vhi = 1.2*bit
    let vlo = 1.2 - vhi
    alter va$k dc = $&vhi
    alter vab$k dc = $&vlo
  end
  ac lin 1 1e9 1e9
  let cp_ff = -imag(i(v3p))/(2*pi*1e9)*1e15
  let cn_ff = -imag(i(v4n))/(2*pi*1e9)*1e15
  echo "== capacitance (fF) into outp and outn, word $w"
  print cp_ff cn_ff
end

* ---- word sweep at three output voltages ----
foreach vo 0.60 0.45 0.75
  alter vop dc = $vo
  alter von dc = $vo
  tran 0.2n 1280n
* i(V) flows into the source's + node: the DAC sinks -i(von) from outn and -i(vop) from outp
  let idiff = i(vop) - i(von)
* resample on the 0.2 ns grid; the sample of word n sits at (n + 1)*20 ns - 2 ns
  linearize idiff
  let iu = 100e-6/84
  let id = vector(64)
  let n = 0
  while n < 64
    let id[n] = idiff[100*(n + 1) - 10]
    let n = n + 1
  end
  let step = id[1,63] - id[0,62]
  let im32 = id[0]*1e6
  let im1 = id[31]*1e6
  let i0 = id[32]*1e6
  let ip1 = id[33]*1e6
  let ip31 = id[63]*1e6
  let fs_iu = (id[63] - id[0])/(126*iu)
  let carry = (id[32] - id[31])/(2*iu)
  let stepmax = vecmax(step)/(2*iu)
  let stepmin = vecmin(step)/(2*iu)
  echo "== outputs at $vo V: I_d (uA) at words -32 -1 0 +1 +31"
  echo "   (ideal -74.98 -1.19 1.19 3.57 74.98)"
  print im32 im1 i0 ip1 ip31
  echo "== outputs at $vo V: full scale / ideal; carry step -1 -> 0, largest and smallest"
  echo "   step between adjacent words, each in units of 2 I_u"
  print fs_iu carry stepmax stepmin
  if stepmin > 0
    echo "monotonic at $vo V: PASS"
  else
    echo "monotonic at $vo V: FAIL"
  end
end
.endc
.end
