"""model: the Verilog-A model (model/pga.va) against the transistors, at one corner (command bench).

At the corner that sign-off gives ($SIGNOFF_HEADER: models, temperature, vdd; $SIGNOFF_NETLIST: every leaf
block, the drawn ones extracted), in this run's own folder and with nothing taken from another bench:

1. Transistor runs of the whole pga (cells/pga_top.spice) in the bench's environment (50-ohm sources at a
   0.30 V input common mode, 150 fF and the equalizer pair on each output, iref 100 uA), in two decks
   (transistors_ac.sp with three copies of the pga, transistors_dc.sp with the one):
   - .ac in each range of the gain h, of the loaded outputs' differential impedance z_l (a second, loaded
     copy with its inputs at the common mode and 1 A into outp and out of outn) and of the unloaded outputs'
     z_u (a third, unloaded copy);
   - a DC sweep of the differential input in each range (the low-frequency limit of an amplitude sweep);
   - operating points in the high range at trim words 0, +31 and -32 (offset, trim step, output common mode,
     iref's voltage, supply current).
2. Parameters (extract()), per range r:
   - the transconductance path g = h / z_l: g = gm_r / (1 + s/(w0_r q_r) + s^2/w0_r^2), fitted over
     1 MHz .. FIT_SPAN x the range's -3 dB frequency by linear least squares of the relative error,
     g_fit/g - 1 (fit_transconductance);
   - the output node from z_u: z_u = R_d / (1 + s R_d C_d), the same way; per output ro = R_d/2, co = 2 C_d
     (fit_output);
   - the cubic from the DC sweep over +-A, A the input that gives 600 mVpp differential output: a least-squares
     cubic a0 + a1 x + a2 x^2 + a3 x^3, c3 = -a3/a1 (fit_cubic); the offset vos = a0/a1 (high range);
   - the trim: shift(w) = (vod(w) - vod(0)) / a1_hi referred to the input; gm_trim = 63 I_unit /
     (shift(+31) - shift(-32)), I_unit = 100 uA / 84 (trim_gm).
   They are written into this folder: params.txt (name value) and pga_model.inc (the .model card).
3. The model, compiled here by OpenVAF from model/pga.va, in the same environment: .ac in both ranges, then a
   two-tone transient in the high range (tones at 97.5 and 102.5 MHz, each at 150 mV differential output:
   600 mVpp for the pair's peak), 800 ns, the last 400 ns analysed (a whole number of periods of both tones).

Prints gain_err_pct (|model / transistors - 1| of the high-range gain at 100 MHz, in %, the row
model_gain), im3_dbc (the worse third-order product against the weaker tone, the stretch row im3), and for
the datasheet the gains at 100 MHz, the -3 dB frequencies of both, and the fitted parameters. Any failed
simulation, missing file, failed fit (poles not found, a non-positive resistance, an inverting gain) exits
non-zero with no figure.
"""
import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "post"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

IREF = 100e-6          # the bench's iref (A)
N_IREF = 84            # I_unit = iref / 84 (cells/pga_trimdac.spice)
F_CMP = 100e6          # the row's frequency
F_REF = 10e6           # reference frequency of the -3 dB points (as the ac bench)
FIT_SPAN = 1.2         # the poles are fitted up to 1.2 x each range's -3 dB frequency
OUT_PK = 0.30          # 600 mVpp differential output: 0.30 V peak
TONES = (97.5e6, 102.5e6)
TONE_OUT = 0.15        # each tone's differential output amplitude (V): the pair peaks at 0.30 V
T_STOP, T_WIN = 800e-9, 400e-9
SWEEP = {"hi": (0.25, 0.005), "lo": (0.4, 0.01)}   # DC sweep of the differential input: +-span, step (V); wide
# enough for the 600 mVpp input at half the nominal gain

# ---------------------------------------------------------------------------------------------------
# the decks
SOURCES = """Vdd vdd 0 {vdd}
Vdd2 vdd2 0 {vdd}
Vid vid m dc 0 ac 1 sin(0 {{atone}} {f1})
Vt2 m 0 dc 0 sin(0 {{atone}} {f2})
Ep sp 0 vol='0.3+v(vid,0)/2'
En sn 0 vol='0.3-v(vid,0)/2'
Rsp sp inp 50
Rsn sn inn 50
Iref vdd2 iref {iref}
Vrng rng 0 {{rngh*{vdd}}}
Xw trim0 trim1 trim2 trim3 trim4 trim5 0 word_pins w={{wd}} vh={vdd}
Xld outp outn 0 outload
"""

TR_HEAD = """* model bench, transistor side: the whole pga at this corner ({what})
.include {header}
.include {netlist}
.include {root}/cells/pga_top.spice
.include {root}/benches/lib/outload.spice
.include {root}/benches/lib/eq_pair.spice
.include {root}/benches/lib/word.spice
.param rngh=1 wd=0 atone=0
{sources}Xdut vdd 0 inp inn outp outn iref rng trim0 trim1 trim2 trim3 trim4 trim5 pga_top
"""

# .ac: the gain, and two more copies for the outputs' impedances
TR_AC = """* loaded copy, inputs held at the common mode: 1 A (ac) into lp and out of ln
Vdd3 vdd3 0 {vdd}
Vlp lsp 0 0.3
Vln lsn 0 0.3
Rlp lsp lip 50
Rln lsn lin 50
Iref3 vdd3 iref3 {iref}
Xdl vdd3 0 lip lin lp ln iref3 rng trim0 trim1 trim2 trim3 trim4 trim5 pga_top
Xll lp ln 0 outload
Ilp 0 lp dc 0 ac 1
Iln ln 0 dc 0 ac 1
* unloaded copy: the IP's own output node
Vdd4 vdd4 0 {vdd}
Vzp zsp 0 0.3
Vzn zsn 0 0.3
Rzp zsp zip 50
Rzn zsn zin 50
Iref4 vdd4 iref4 {iref}
Xdz vdd4 0 zip zin zop zon iref4 rng trim0 trim1 trim2 trim3 trim4 trim5 pga_top
Izp 0 zop dc 0 ac 1
Izn zon 0 dc 0 ac 1
.control
set wr_singlescale
set wr_vecnames
ac dec 40 1meg 10g
let h = v(outp)-v(outn)
let zl = v(lp)-v(ln)
let zu = v(zop)-v(zon)
wrdata tr_ac_hi.dat h zl zu
alterparam rngh=0
reset
ac dec 40 1meg 10g
let h = v(outp)-v(outn)
let zl = v(lp)-v(ln)
let zu = v(zop)-v(zon)
wrdata tr_ac_lo.dat h zl zu
.endc
.end
"""

# operating points and the DC sweeps: the one copy alone
TR_DC = """.control
set wr_singlescale
set wr_vecnames
op
let vcm = (v(outp)+v(outn))/2
let vodz = v(outp)-v(outn)
let viref = v(iref)
let idd = -i(vdd)
echo "vcm_hi $&vcm" > ops.txt
echo "vod_0 $&vodz" >> ops.txt
echo "viref $&viref" >> ops.txt
echo "idd $&idd" >> ops.txt
alterparam wd=31
reset
op
let vodw = v(outp)-v(outn)
echo "vod_p31 $&vodw" >> ops.txt
alterparam wd=-32
reset
op
let vodw = v(outp)-v(outn)
echo "vod_m32 $&vodw" >> ops.txt
alterparam wd=0
reset
dc vid -{span_hi} {span_hi} {step_hi}
let vod = v(outp)-v(outn)
wrdata tr_dc_hi.dat vod
alterparam rngh=0
reset
op
let vcm = (v(outp)+v(outn))/2
echo "vcm_lo $&vcm" >> ops.txt
dc vid -{span_lo} {span_lo} {step_lo}
let vod = v(outp)-v(outn)
wrdata tr_dc_lo.dat vod
.endc
.end
"""

MODEL_HEAD = """* model bench, model side: model/pga.va at this corner's parameters
.control
pre_osdi {osdi}
.endc
.include {header}
.include {root}/benches/lib/outload.spice
.include {root}/benches/lib/eq_pair.spice
.include {root}/benches/lib/word.spice
.include {card}
.param rngh=1 wd=0 atone={atone}
{sources}Ndut vdd 0 inp inn outp outn iref rng trim0 trim1 trim2 trim3 trim4 trim5 pga_model
"""

MODEL_AC = """.control
set wr_singlescale
set wr_vecnames
ac dec 40 1meg 10g
let h = v(outp)-v(outn)
wrdata md_ac_hi.dat h
alterparam rngh=0
reset
ac dec 40 1meg 10g
let h = v(outp)-v(outn)
wrdata md_ac_lo.dat h
.endc
.end
"""

MODEL_TRAN = """.control
set wr_singlescale
set wr_vecnames
tran 20p {tstop} 0 20p
let vod = v(outp)-v(outn)
wrdata md_im3.dat vod
.endc
.end
"""

# model parameters in the card's order, and the units of params.txt
CARD = ["gm_lo", "gm_hi", "f0_lo", "f0_hi", "q_lo", "q_hi", "c3_lo", "c3_hi", "ro_lo", "ro_hi", "co_lo", "co_hi",
        "vos", "gm_trim", "n_iref", "ri_ref", "vocm", "idd"]


# ---------------------------------------------------------------------------------------------------
# fits (pure functions, tested in tests/test_model_bench.py)
def _lsq(columns, rhs):
    """Real least squares of a complex system, columns scaled to one so that their sizes don't matter."""
    m = np.column_stack(columns)
    m = np.vstack([m.real, m.imag])
    r = np.concatenate([rhs.real, rhs.imag])
    scale = np.abs(m).max(axis=0)
    if np.any(scale == 0):
        raise MeasureError("a fit column is all zero")
    p = np.linalg.lstsq(m / scale, r, rcond=None)[0]
    return p / scale


def fit_transconductance(f, g, f_max):
    """gm, f0, q of g(f) = gm / (1 + s/(w0 q) + s^2/w0^2), s = j 2 pi f, over f <= f_max: with a = 1/gm,
    b = 1/(w0 q), c = 1/w0^2, the relative error a g (1 + b s + c s^2) - 1 is linear in a, a b, a c."""
    band = f <= f_max
    if np.count_nonzero(band) < 6:
        raise MeasureError("too few points for the transconductance fit")
    gb, w = g[band], 2 * np.pi * f[band]
    a, ab, ac = _lsq([gb, 1j * w * gb, -w * w * gb], np.ones(len(gb), complex))
    if a <= 0:
        raise MeasureError("transconductance fit: gm not positive (an inverting path?)")
    b, c = ab / a, ac / a
    if b <= 0 or c <= 0:
        raise MeasureError(f"transconductance fit: no stable pair of poles (b {b:g}, c {c:g})")
    w0 = 1 / math.sqrt(c)
    return 1 / a, w0 / (2 * math.pi), math.sqrt(c) / b


def fit_output(f, zu, f_max):
    """ro, co per output from the unloaded differential output impedance zu(f) = R_d / (1 + s R_d C_d) over
    f <= f_max (relative error zu (u + s v) - 1, u = 1/R_d, v = C_d): ro = R_d / 2, co = 2 C_d, since the two
    outputs' resistances add across the port and their capacitances are in series."""
    band = f <= f_max
    if np.count_nonzero(band) < 4:
        raise MeasureError("too few points for the output fit")
    z, w = zu[band], 2 * np.pi * f[band]
    u, v = _lsq([z, 1j * w * z], np.ones(len(z), complex))
    if u <= 0 or v <= 0:
        raise MeasureError(f"output fit: not a resistance with a capacitance (1/R {u:g}, C {v:g})")
    return 0.5 / u, 2 * v


def fit_cubic(x, y, out_peak=OUT_PK):
    """a1, c3, a0 of the DC transfer y(x) from a least-squares cubic over |x| <= A, A = out_peak / (the slope
    at x = 0): the span of the 600 mVpp point. The slope at 0 is that of a first fit over the middle fifth."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) < 9 or len(x) != len(y) or not np.all(np.isfinite(y)):
        raise MeasureError("DC sweep: too few or garbled points")
    order = np.argsort(x)
    x, y = x[order], y[order]
    mid = np.abs(x) <= 0.2 * np.max(np.abs(x)) + 1e-15
    if np.count_nonzero(mid) < 3:
        raise MeasureError("DC sweep: too few points near zero")
    slope = np.polyfit(x[mid], y[mid], 1)[0]
    if slope <= 0:
        raise MeasureError("DC sweep: the gain is not positive (DR-5: the pga must not invert)")
    amp = out_peak / slope
    span = np.abs(x) <= amp * (1 + 1e-9)
    if np.max(np.abs(x)) < amp * 0.999:
        raise MeasureError(f"DC sweep: +-{np.max(np.abs(x)):g} V does not reach the 600 mVpp input {amp:g} V")
    if np.count_nonzero(span) < 7:
        raise MeasureError("DC sweep: too few points inside the 600 mVpp span")
    a3, a2, a1, a0 = np.polyfit(x[span], y[span], 3)
    return a1, -a3 / a1, a0


def trim_gm(vod0, vod_p31, vod_m32, a1, i_unit):
    """gm_trim from the outputs at words 0, +31, -32: shifts referred to the input by a1; +31 must shift the
    input-referred offset up and -32 down (DR-5)."""
    sp, sm = (vod_p31 - vod0) / a1, (vod_m32 - vod0) / a1
    if not (sp > 0 > sm):
        raise MeasureError(f"trim: word +31 shifts {sp * 1e3:g} mV and -32 {sm * 1e3:g} mV (want + and -)")
    return 63 * i_unit / (sp - sm), sp, sm


def gain_err_pct(f_m, h_m, f_t, h_t, f0=F_CMP):
    """|model / transistors - 1| in % of the signed gains at f0: a model that inverts reads near 200 %."""
    gt = measure.signed_gain(f_t, h_t, f0)
    if gt == 0:
        raise MeasureError("transistors: zero gain")
    return abs(measure.signed_gain(f_m, h_m, f0) / gt - 1) * 100


def tone_amplitude(t, y, f, t0, t1):
    """Amplitude of the component at f of y over [t0, t1], uniformly resampled; the window must hold a whole
    number of periods of f."""
    cycles = (t1 - t0) * f
    if abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles) or round(cycles) < 1:
        raise MeasureError(f"window {t1 - t0:g} s is not a whole number of periods of {f:g} Hz")
    if not (t[0] <= t0 < t1 <= t[-1] * (1 + 1e-12)):
        raise MeasureError("the analysis window is outside the run")
    n = 4096
    tt = t0 + (np.arange(n) + 0.5) * (t1 - t0) / n
    yy = np.interp(tt, t, y)
    return float(2 * abs(np.mean(yy * np.exp(-2j * np.pi * f * tt))))


def im3_dbc(t, y, f1, f2, t0, t1):
    """The worse of the products at 2 f1 - f2 and 2 f2 - f1 against the weaker tone, in dBc."""
    a1, a2 = tone_amplitude(t, y, f1, t0, t1), tone_amplitude(t, y, f2, t0, t1)
    if min(a1, a2) <= 0:
        raise MeasureError("a tone is missing")
    p = max(tone_amplitude(t, y, 2 * f1 - f2, t0, t1), tone_amplitude(t, y, 2 * f2 - f1, t0, t1))
    return 20 * math.log10(max(p, 1e-300) / min(a1, a2))


def extract(ac, dc, ops):
    """The model's parameters from the transistor runs: ac[r] = {frequency, h, zl, zu}, dc[r] = {x, vod} for
    r in lo, hi; ops the operating points (vod_0, vod_p31, vod_m32, vcm_hi, viref, idd)."""
    p, notes = {}, {}
    for r in ("lo", "hi"):
        f, h = ac[r]["frequency"], ac[r]["h"]
        f3 = measure.bandwidth_3db(f, h, F_REF)
        gm, f0, q = fit_transconductance(f, h / ac[r]["zl"], FIT_SPAN * f3)
        ro, co = fit_output(f, ac[r]["zu"], FIT_SPAN * f3)
        a1, c3, a0 = fit_cubic(dc[r]["x"], dc[r]["vod"])
        p.update({f"gm_{r}": gm, f"f0_{r}": f0, f"q_{r}": q, f"ro_{r}": ro, f"co_{r}": co, f"c3_{r}": c3})
        notes[f"a1_{r}"], notes[f"a0_{r}"], notes[f"bw_{r}"] = a1, a0, f3
    vod0, vp, vm, vcm, viref, idd = measure.need(ops, "vod_0", "vod_p31", "vod_m32", "vcm_hi", "viref", "idd")
    p["vos"] = notes["a0_hi"] / notes["a1_hi"]
    p["gm_trim"], notes["shift_p31"], notes["shift_m32"] = trim_gm(vod0, vp, vm, notes["a1_hi"], IREF / N_IREF)
    if viref <= 0:
        raise MeasureError(f"iref sits at {viref:g} V")
    if idd <= 0:
        raise MeasureError(f"supply current {idd:g} A")
    p.update({"n_iref": N_IREF, "ri_ref": viref / IREF, "vocm": vcm, "idd": idd})
    return p, notes


def model_card(p):
    """The .model card of the OSDI module pga_va, one parameter a line."""
    missing = [k for k in CARD if k not in p]
    if missing:
        raise MeasureError("model card: missing " + ", ".join(missing))
    return ".model pga_model pga_va\n" + "".join(f"+ {k}={p[k]:.8g}\n" for k in CARD)


# ---------------------------------------------------------------------------------------------------
# running
def ngspice(folder, name, text):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as f:
        f.write(text)
    done = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True, timeout=3000)
    log = done.stdout + done.stderr
    with open(os.path.join(folder, name + ".log"), "w") as f:
        f.write(log)
    if done.returncode != 0 or re.search(r"(?m)^\s*Error", log):
        raise MeasureError(f"ngspice failed on {name}.sp: see {name}.log")


def load_dc(path):
    d = measure.load_table(path)
    keys = [k for k in d if k != "vod"]
    if "vod" not in d or len(keys) != 1:
        raise MeasureError(f"{path}: want a sweep column and vod")
    return {"x": d[keys[0]], "vod": d["vod"]}


def run(env):
    root, folder, vdd = env["root"], env["dir"], env["vdd"]
    src = SOURCES.format(vdd=vdd, iref=IREF, f1=TONES[0], f2=TONES[1])
    head = dict(header=env["header"], netlist=env["netlist"], root=root, sources=src)
    ngspice(folder, "transistors_ac", TR_HEAD.format(what=".ac", **head) + TR_AC.format(vdd=vdd, iref=IREF))
    ngspice(folder, "transistors_dc", TR_HEAD.format(what="operating points, DC sweeps", **head) + TR_DC.format(
        span_hi=SWEEP["hi"][0], step_hi=SWEEP["hi"][1], span_lo=SWEEP["lo"][0], step_lo=SWEEP["lo"][1]))
    ac = {r: measure.load_complex(os.path.join(folder, f"tr_ac_{r}.dat"), ["h", "zl", "zu"]) for r in ("lo", "hi")}
    dc = {r: load_dc(os.path.join(folder, f"tr_dc_{r}.dat")) for r in ("lo", "hi")}
    ops = measure.load_params(os.path.join(folder, "ops.txt"))
    p, notes = extract(ac, dc, ops)
    with open(os.path.join(folder, "params.txt"), "w") as f:
        f.write("".join(f"{k} {v:.8g}\n" for k, v in list(p.items()) + list(notes.items())))
    card = os.path.join(folder, "pga_model.inc")
    with open(card, "w") as f:
        f.write("* parameters of model/pga.va at this corner, written by benches/model.py\n" + model_card(p))

    osdi = os.path.join(folder, "pga.osdi")
    done = subprocess.run(["openvaf", os.path.join(root, "model", "pga.va"), "-o", osdi],
                          capture_output=True, text=True, timeout=300)
    if done.returncode != 0 or not os.path.isfile(osdi):
        raise MeasureError("openvaf failed on model/pga.va: " + (done.stdout + done.stderr)[-400:])

    mhead = dict(osdi=osdi, header=env["header"], root=root, card=card, sources=src)
    ngspice(folder, "model_ac", MODEL_HEAD.format(atone=0, **mhead) + MODEL_AC)
    mac = {r: measure.load_complex(os.path.join(folder, f"md_ac_{r}.dat"), ["h"]) for r in ("lo", "hi")}
    g_m = abs(measure.value_at(mac["hi"]["frequency"], mac["hi"]["h"], F_CMP))
    ngspice(folder, "model_im3", MODEL_HEAD.format(atone=TONE_OUT / g_m, **mhead) + MODEL_TRAN.format(tstop=T_STOP))
    tr = measure.load_table(os.path.join(folder, "md_im3.dat"))

    fig = {"gain_err_pct": gain_err_pct(mac["hi"]["frequency"], mac["hi"]["h"], ac["hi"]["frequency"], ac["hi"]["h"]),
           "gain_err_lo_pct": gain_err_pct(mac["lo"]["frequency"], mac["lo"]["h"], ac["lo"]["frequency"], ac["lo"]["h"]),
           "im3_dbc": im3_dbc(tr["time"], tr["vod"], TONES[0], TONES[1], T_STOP - T_WIN, T_STOP)}
    for r in ("lo", "hi"):
        fig[f"g100_{r}_tr"] = measure.signed_gain(ac[r]["frequency"], ac[r]["h"], F_CMP)
        fig[f"g100_{r}_model"] = measure.signed_gain(mac[r]["frequency"], mac[r]["h"], F_CMP)
        fig[f"bw_{r}_tr_mhz"] = notes[f"bw_{r}"] / 1e6
        fig[f"bw_{r}_model_mhz"] = measure.bandwidth_3db(mac[r]["frequency"], mac[r]["h"], F_REF) / 1e6
        fig[f"gm_{r}_ms"] = p[f"gm_{r}"] * 1e3
        fig[f"f0_{r}_mhz"] = p[f"f0_{r}"] / 1e6
        fig[f"q_{r}"] = p[f"q_{r}"]
        fig[f"c3_{r}"] = p[f"c3_{r}"]
    fig["vos_mv"] = p["vos"] * 1e3
    fig["trim_lsb_mv"] = (notes["shift_p31"] - notes["shift_m32"]) / 63 * 1e3
    return fig


def main():
    env = measure.signoff_env("model")
    if env is None:
        return 2
    try:
        fig = run(env)
        for k, v in fig.items():
            measure.emit(k, v)
    except (MeasureError, OSError, subprocess.TimeoutExpired) as e:
        print(f"model: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
