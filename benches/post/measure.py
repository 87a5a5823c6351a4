"""Measurements of the pga benches.

Each bench deck simulates and writes its vectors with ngspice `wrdata` (one scale column, a header of
vector names); `python3 benches/post/measure.py BENCH` runs in the project's root after the deck, reads
those files from $SIGNOFF_DIR and prints the bench's figures as `name = number`.

A measurement that cannot be made (a missing or garbled file, no crossing, a window outside the run)
raises MeasureError and the script exits non-zero, printing no figure: it is never a pass.
"""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import headroom  # noqa: E402


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------------------------------------------
# reading
def load_table(path):
    """A wrdata file written with wr_singlescale and wr_vecnames: a header line, then rows of numbers.
    Complex vectors (from .ac) come as two columns, real and imaginary, under one name; the header then
    holds the name once and the row one more number: such files are read with load_complex()."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing data file {path}")
    with open(path) as f:
        lines = [ln.split() for ln in f if ln.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: too few rows")
    names = [n.lower() for n in lines[0]]
    rows = []
    for k, ln in enumerate(lines[1:], 2):
        if len(ln) != len(names):
            raise MeasureError(f"{path}:{k}: {len(ln)} columns, header has {len(names)}")
        try:
            rows.append([float(x) for x in ln])
        except ValueError:
            raise MeasureError(f"{path}:{k}: not a number: {' '.join(ln)}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return {n: data[:, i] for i, n in enumerate(names)}


def load_params(path):
    """A deck's own timing and settings, one `name value` line each (written with ngspice echo)."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing parameter file {path}")
    out = {}
    with open(path) as f:
        for k, ln in enumerate(f, 1):
            parts = ln.split()
            if not parts:
                continue
            if len(parts) != 2:
                raise MeasureError(f"{path}:{k}: want `name value`")
            try:
                v = float(parts[1])
            except ValueError:
                raise MeasureError(f"{path}:{k}: not a number: {parts[1]}")
            if not math.isfinite(v):
                raise MeasureError(f"{path}:{k}: not finite")
            out[parts[0].lower()] = v
    if not out:
        raise MeasureError(f"{path}: empty")
    return out


def columns(table, path, *names):
    """The named columns of a table read by load_table; a missing one is an error."""
    missing = [n for n in names if n not in table]
    if missing:
        raise MeasureError(f"{path}: no column " + ", ".join(missing))
    return [table[n] for n in names]


def need(params, *names):
    missing = [n for n in names if n not in params]
    if missing:
        raise MeasureError("missing parameter(s): " + ", ".join(missing))
    return [params[n] for n in names]


def load_complex(path, names):
    """A wrdata file of .ac vectors: frequency then, for each name, real and imaginary columns."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing data file {path}")
    rows = []
    with open(path) as f:
        for k, ln in enumerate(f, 1):
            parts = ln.split()
            if not parts:
                continue
            try:
                vals = [float(x) for x in parts]
            except ValueError:
                if k == 1:
                    continue  # the header line
                raise MeasureError(f"{path}:{k}: not a number")
            if len(vals) != 1 + 2 * len(names):
                raise MeasureError(f"{path}:{k}: {len(vals)} columns, want {1 + 2 * len(names)}")
            rows.append(vals)
    if len(rows) < 3:
        raise MeasureError(f"{path}: too few rows")
    d = np.array(rows)
    if not np.all(np.isfinite(d)):
        raise MeasureError(f"{path}: a value is not finite")
    out = {"frequency": d[:, 0]}
    for i, n in enumerate(names):
        out[n] = d[:, 1 + 2 * i] + 1j * d[:, 2 + 2 * i]
    return out


# ---------------------------------------------------------------------------------------------------
# time-domain helpers
def window_mean(t, y, t0, t1):
    """Mean of y over [t0, t1], time-weighted (the transient's steps are not uniform)."""
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(f"window {t0:g}..{t1:g} s outside the run {t[0]:g}..{t[-1]:g} s")
    tt = np.linspace(t0, t1, 401)
    return float(np.mean(np.interp(tt, t, y)))


def last_outside(t, y, lo, hi, t_from=None):
    """The last time at which y lies outside [lo, hi] (interpolated at the band edge); t[0] if never,
    t_from if given and y stays inside from there. A y still outside at the end is an error."""
    inside = (y >= lo) & (y <= hi)
    if not inside[-1]:
        raise MeasureError("the signal is outside its band at the end of the run")
    out = np.nonzero(~inside)[0]
    if t_from is not None:
        out = out[t[out] >= t_from]
    if len(out) == 0:
        return float(t[0] if t_from is None else t_from)
    k = out[-1]
    edge = hi if y[k] > hi else lo
    # crossing between k and k+1
    y0, y1 = y[k], y[k + 1]
    frac = (edge - y0) / (y1 - y0) if y1 != y0 else 0.0
    return float(t[k] + frac * (t[k + 1] - t[k]))


def settle_time(t, y, final, rel=None, absol=None, t_from=None):
    """Time from t_from (or the start) until y stays within rel*|final| or absol of final."""
    tol = (abs(final) * rel) if rel is not None else absol
    if tol is None or tol <= 0:
        raise MeasureError("settle_time needs a positive tolerance")
    start = t[0] if t_from is None else t_from
    return last_outside(t, y, final - tol, final + tol, t_from) - start


def thd_dbc(t, y, f0, ncycles, harmonics=10):
    """THD of y over the last ncycles periods of f0, resampled uniformly, harmonics 2..harmonics."""
    period = 1.0 / f0
    t1 = t[-1]
    t0 = t1 - ncycles * period
    if t0 < t[0]:
        raise MeasureError("the run is shorter than the THD window")
    n = 64 * ncycles * 4
    tt = t0 + (np.arange(n) + 0.5) * (t1 - t0) / n
    yy = np.interp(tt, t, y)
    spec = np.abs(np.fft.rfft(yy - yy.mean())) / n
    fund = spec[ncycles]
    if fund <= 0:
        raise MeasureError("no fundamental")
    harm = [spec[ncycles * h] for h in range(2, harmonics + 1)]
    return 20 * math.log10(math.sqrt(sum(h * h for h in harm)) / fund)


# ---------------------------------------------------------------------------------------------------
# frequency-domain helpers
def value_at(f, h, f0):
    """Complex h at frequency f0, interpolated on log f (real and imaginary parts apart)."""
    if not (f[0] <= f0 <= f[-1]):
        raise MeasureError(f"{f0:g} Hz outside the sweep")
    lf = np.log(f)
    return complex(np.interp(math.log(f0), lf, h.real), np.interp(math.log(f0), lf, h.imag))


def signed_gain(f, h, f0):
    """|h| at f0 with the sign of its real part: an inverting amplifier reads negative."""
    v = value_at(f, h, f0)
    return abs(v) if v.real >= 0 else -abs(v)


def bandwidth_3db(f, h, f_ref):
    """First frequency above f_ref where |h| falls to |h(f_ref)|/sqrt(2), interpolated on log f."""
    ref = abs(value_at(f, h, f_ref)) / math.sqrt(2)
    m = np.abs(h)
    above = np.nonzero((f > f_ref) & (m < ref))[0]
    if len(above) == 0:
        raise MeasureError("no -3 dB point inside the sweep")
    k = above[0]
    if k == 0:
        raise MeasureError("-3 dB at the first point")
    l0, l1 = math.log(f[k - 1]), math.log(f[k])
    m0, m1 = 20 * math.log10(m[k - 1]), 20 * math.log10(m[k])
    r = 20 * math.log10(ref)
    return math.exp(l0 + (r - m0) / (m1 - m0) * (l1 - l0))


def passband_deviation_db(f, h, f_ref):
    """Largest departure from a flat passband below the -3 dB frequency f3 (DR-15), in dB, >= 0: the larger of
    the highest peak above |h(f_ref)| anywhere in f_ref..f3, and the deepest sag below it in f_ref..f3/2. A
    single real pole sags 0.97 dB at f3/2 and a two-pole Butterworth 0.26 dB, so a figure over ~1 dB is a
    doublet's shoulder or a dip (the first cut's high range: 2.5 dB near 400 MHz with f3 at 536 MHz)."""
    f3 = bandwidth_3db(f, h, f_ref)
    ref = abs(value_at(f, h, f_ref))
    band = (f >= f_ref) & (f <= f3)
    if np.count_nonzero(band) < 3:
        raise MeasureError("too few points between the reference and the -3 dB frequency")
    dev = 20 * np.log10(np.abs(h[band]) / ref)
    low = f[band] <= f3 / 2
    if not np.any(low):
        raise MeasureError("no point below half the -3 dB frequency")
    peak = max(0.0, float(dev.max()))
    sag = max(0.0, float(-dev[low].min()))
    return max(peak, sag)


def own_capacitance_f(f, zd, f0):
    """Capacitance per side of a differential port from its differential impedance zd(f) (volts across the
    port for a unit current driven into one side and out of the other), at f0: the two sides' capacitances to
    ground are in series across the port, so C_side = 2 Im(1/zd) / (2 pi f0). Resistive parts (loads,
    output conductances) fall into Re(1/zd) and are not counted."""
    z = value_at(f, zd, f0)
    if z == 0:
        raise MeasureError("zero impedance")
    c = 2.0 * (1.0 / z).imag / (2 * math.pi * f0)
    if c <= 0:
        raise MeasureError(f"the port is not capacitive at {f0:g} Hz")
    return c


def phase_margin(f, loop):
    """Phase margin of a loop gain T(f) (positive and real at low frequency for negative feedback):
    180 + phase(T) at the first frequency where |T| falls through 1, phase unwrapped from the lowest
    frequency. Returns (crossover_hz, pm_deg)."""
    if abs(loop[0]) <= 1:
        raise MeasureError("loop gain below 1 at the lowest frequency")
    if loop[0].real <= 0:
        raise MeasureError("loop gain not positive at the lowest frequency (wrong sense)")
    ph = np.unwrap(np.angle(loop))
    m = np.abs(loop)
    k = np.nonzero(m < 1)[0]
    if len(k) == 0:
        raise MeasureError("no unity-gain crossover inside the sweep")
    k = k[0]
    l0, l1 = math.log(f[k - 1]), math.log(f[k])
    d0, d1 = math.log(m[k - 1]), math.log(m[k])
    a = (0 - d0) / (d1 - d0)
    fc = math.exp(l0 + a * (l1 - l0))
    phc = ph[k - 1] + a * (ph[k] - ph[k - 1])
    return fc, 180.0 + math.degrees(phc)


def trim_figures(words, shifts_mv):
    """Trim figures from the input-referred shift of each word against word 0:
    pos (word +31), neg (word -32), and the largest and smallest step between adjacent words."""
    words = list(words)
    if sorted(words) != list(range(-32, 32)) or words != sorted(words):
        raise MeasureError("trim needs the 64 words -32..31 in order")
    s = np.asarray(shifts_mv, dtype=float)
    steps = np.diff(s)
    return {"pos_mv": float(s[words.index(31)]), "neg_mv": float(s[words.index(-32)]),
            "step_max_mv": float(steps.max()), "step_min_mv": float(steps.min())}


def step_overshoot_pct(t, y, level_a, level_b, t0, t1):
    """Largest overshoot of a square wave's steps between two settled levels, in percent of the step, over
    the edges in [t0, t1]. An edge is a passage from below 25 % to above 75 % of the step (or back), so ringing
    that stays on its own side is not an edge. After each edge, the excursion beyond the level it heads for is
    taken until the next edge or t1; a step that never reaches its level reads 0."""
    low, high = min(level_a, level_b), max(level_a, level_b)
    step = high - low
    if step <= 0:
        raise MeasureError("the two settled levels are equal")
    sel = (t >= t0) & (t <= t1)
    if np.count_nonzero(sel) < 3:
        raise MeasureError(f"no samples in {t0:g}..{t1:g} s")
    ts, ys = t[sel], y[sel]
    below, above = low + 0.25 * step, low + 0.75 * step

    # edges with hysteresis
    state = None
    edges = []
    for k, v in enumerate(ys):
        now = "high" if v > above else "low" if v < below else None
        if now is None or now == state:
            continue
        if state is not None:
            edges.append((k, now))
        state = now
    if not edges:
        raise MeasureError(f"no step between the settled levels in {t0:g}..{t1:g} s")

    worst = 0.0
    for n, (k, heading) in enumerate(edges):
        end = edges[n + 1][0] if n + 1 < len(edges) else len(ys)
        part = ys[k:end]
        excursion = float(part.max() - high) if heading == "high" else float(low - part.min())
        worst = max(worst, 100.0 * excursion / step)
    return worst


def worst_gain_error_pct(gains, nominals):
    """Largest |gain/nominal - 1| in percent over the ranges; a negative (inverted) gain reads >= 100%."""
    if len(gains) != len(nominals) or not gains:
        raise MeasureError("one gain for each range")
    return max(abs(g / n - 1.0) * 100.0 for g, n in zip(gains, nominals))


def signoff_env(bench):
    """The sign-off tool's settings of a command bench run (root, run folder, netlist, header, vdd), or None with
    a message when the bench is not run by signoff."""
    env = {"root": os.getcwd(), "dir": os.environ.get("SIGNOFF_DIR"), "netlist": os.environ.get("SIGNOFF_NETLIST"),
           "header": os.environ.get("SIGNOFF_HEADER"), "vdd": os.environ.get("SIGNOFF_VDD")}
    if not all(env.values()):
        print(f"{bench}: run by signoff (SIGNOFF_DIR, _NETLIST, _HEADER, _VDD)", file=sys.stderr)
        return None
    return env


def emit(name, value):
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name} is not a number")
    print(f"{name} = {value:.6g}")


# ---------------------------------------------------------------------------------------------------
# the benches' figures
def post_top(d):
    p = load_table(os.path.join(d, "top.dat"))
    w = load_params(os.path.join(d, "top_win.txt"))  # the deck's own timing
    t, vo, vc = columns(p, "top.dat", "time", "vod", "voc")
    gains = []
    levels = {}
    for tag in ("lo", "hi"):
        vid, p0, p1, n0, n1 = need(w, f"vid_{tag}", f"{tag}_pos0", f"{tag}_pos1", f"{tag}_neg0", f"{tag}_neg1")
        levels[tag] = (window_mean(t, vo, p0, p1), window_mean(t, vo, n0, n1))
        g = (levels[tag][0] - levels[tag][1]) / (2 * vid)
        gains.append(g)
        emit(f"gain_{tag}_vv", g)
    emit("gain_err_pct", worst_gain_error_pct(gains, [2.0, 5.0]))
    t_sw, t_end = need(w, "t_toggle", "t_cm_end")

    # low-range overshoot
    # The deck writes no edge times, so the edges are searched from one period before the first settled
    # window (the windows are a half period apart) up to the range toggle. The square wave's first edge, a
    # half step from rest, falls before the search.
    lo_pos0, lo_neg0 = need(w, "lo_pos0", "lo_neg0")
    half = abs(lo_neg0 - lo_pos0)
    emit("overshoot_lo_pct", step_overshoot_pct(t, vo, *levels["lo"], min(lo_pos0, lo_neg0) - 2 * half, t_sw))

    # output common mode across the toggle
    cm_before = window_mean(t, vc, t_sw - 20e-9, t_sw - 2e-9)
    cm_final = window_mean(t, vc, t_end - 20e-9, t_end)
    emit("vocm_lo_v", cm_before)
    emit("vocm_hi_v", cm_final)
    sel = (t >= t_sw) & (t <= t_end)
    emit("cm_kick_mv", 1e3 * float(np.max(np.abs(vc[sel] - cm_final))))
    tr = settle_time(t[sel], vc[sel], cm_final, absol=10e-3, t_from=t_sw)
    emit("cm_recovery_ns", tr * 1e9)


def post_ac(d):
    a = load_complex(os.path.join(d, "ac_lo.dat"), ["h", "zd"])
    b = load_complex(os.path.join(d, "ac_hi.dat"), ["h", "zd"])
    emit("gain_lo_vv", signed_gain(a["frequency"], a["h"], 10e6))
    emit("gain_hi_vv", signed_gain(b["frequency"], b["h"], 10e6))
    emit("bw_lo_mhz", bandwidth_3db(a["frequency"], a["h"], 10e6) / 1e6)
    emit("bw_hi_mhz", bandwidth_3db(b["frequency"], b["h"], 10e6) / 1e6)
    emit("pass_dev_lo_db", passband_deviation_db(a["frequency"], a["h"], 10e6))
    emit("pass_dev_hi_db", passband_deviation_db(b["frequency"], b["h"], 10e6))
    # own capacitance per output at 1 GHz, the larger of the two ranges (the switch's off-state capacitance
    # reaches the outputs through the segment in the high range)
    emit("cout_own_ff", 1e15 * max(own_capacitance_f(a["frequency"], a["zd"], 1e9),
                                   own_capacitance_f(b["frequency"], b["zd"], 1e9)))
    post_headroom(d)


def post_gain(d):
    for tag in ("lo", "hi"):
        a = load_complex(os.path.join(d, f"gain_{tag}.dat"), ["h"])
        emit(f"gain_{tag}_vv", signed_gain(a["frequency"], a["h"], 10e6))


def post_headroom(d, top="cells/pga_top.spice"):
    """Margins Vds - Vdsat by role at the low-range peak (word 0), the fold cascodes' smallest current
    with words +31 and -32, and the flipped followers' feedback devices' smallest current (benches/post/
    headroom.py reads the roles from the simulated netlist's nets)."""
    try:
        devs = headroom.classify(headroom.read_text(os.path.join(d, "cells.spice")), headroom.read_text(top))
        pk = headroom.read_show(os.path.join(d, "show_pk.txt"))
        for role, (m, _) in sorted(headroom.margins(pk, devs).items()):
            if role != "fvs_fb":
                emit(f"m_{role}_v", m)
        emit("i_fvs_fb_min_ua", 1e6 * headroom.smallest_net_current(pk, devs, "fvs_fb", headroom.OUT_NETS)[0])
        for tag in ("p31", "m32"):
            sh = headroom.read_show(os.path.join(d, f"show_{tag}.txt"))
            cur = headroom.role_currents(sh, devs, "fold_casc", ("fp", "fn"))
            emit(f"i_fold_casc_{tag}_ua", 1e6 * min(cur.values()))
    except headroom.HeadroomError as e:
        raise MeasureError(str(e))


def post_thd(d, top="cells/pga_top.spice"):
    for tag in ("lo", "hi"):
        p = load_table(os.path.join(d, f"thd_{tag}.dat"))
        t, vod = columns(p, f"thd_{tag}.dat", "time", "vod")
        f0 = 50e6
        emit(f"thd_{tag}_dbc", thd_dbc(t, vod, f0, 4))
        emit(f"vpp_{tag}_v", float(np.ptp(vod[t >= t[-1] - 4 / f0])))
    # DR-1: the weakest quad device's overdrive at the low-range peak (vgt of the quad's devices, by nets)
    try:
        devs = headroom.classify(headroom.read_text(os.path.join(d, "cells.spice")),
                                 headroom.read_text(top), blocks=("pga_quad",))
        sh = headroom.read_show(os.path.join(d, "show_thd.txt"))
        emit("q_weak_ov_v", headroom.smallest(sh, devs, "quad", "vgt", absolute=False)[0])
    except headroom.HeadroomError as e:
        raise MeasureError(str(e))


def post_offset(d):
    w = load_params(os.path.join(d, "offset_op.txt"))
    v0, v1, vstep = need(w, "vod0", "vod1", "vstep")
    g = (v1 - v0) / vstep
    if g <= 0:
        raise MeasureError("offset bench: the gain is not positive")
    emit("gain_hi_vv", g)
    # the input that nulls the output is -v0/g; the offset referred to the input is v0/g
    emit("vos_hi_mv", 1e3 * v0 / g)


def trim_shifts(d):
    """(words -32..31, input-referred shift of each against word 0 in mV, gain) of a trim bench run."""
    p = load_table(os.path.join(d, "trim.dat"))
    w = load_params(os.path.join(d, "trim_win.txt"))
    t, vo = p["time"], p["vod"]
    tw, t0, g0a, g0b, vstep = need(w, "tword", "t0", "g0", "g1", "vstep")
    vals = []
    for c in range(64):
        a = t0 + c * tw
        vals.append(window_mean(t, vo, a + 0.6 * tw, a + 0.95 * tw))
    vz = window_mean(t, vo, g0a + 0.6 * tw, g0a + 0.95 * tw)
    vs = window_mean(t, vo, g0b + 0.6 * tw, g0b + 0.95 * tw)
    g = (vs - vz) / vstep
    if g <= 0:
        raise MeasureError("trim bench: the gain is not positive")
    words = list(range(-32, 32))
    v0 = vals[words.index(0)]
    return words, [1e3 * (v - v0) / g for v in vals], g


def post_trim(d):
    words, shifts, g = trim_shifts(d)
    emit("gain_hi_vv", g)
    for k, v in trim_figures(words, shifts).items():
        emit(k, v)


def middlebrook(tv, i_series):
    """Loop gain from Middlebrook's two injections at one break: tv = -v(driver side)/v(load side) with a
    series voltage; i_series = the current through the (0 V) series source, load side to driver side,
    for a unit current injected into the driver side. T_i = -(I + 1)/I; T = (T_v T_i - 1)/(T_v + T_i + 2)."""
    ti = -(i_series + 1.0) / i_series
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def post_cmfb(d):
    for k, tag in ((0, "lo"), (1, "hi")):
        a = load_complex(os.path.join(d, f"cm_v{k}.dat"), ["tv"])
        b = load_complex(os.path.join(d, f"cm_i{k}.dat"), ["ii"])
        if len(a["frequency"]) != len(b["frequency"]) or not np.allclose(a["frequency"], b["frequency"]):
            raise MeasureError("the two injections' sweeps differ")
        fc, pm = phase_margin(a["frequency"], middlebrook(a["tv"], b["ii"]))
        emit(f"fc_{tag}_mhz", fc / 1e6)
        emit(f"pm_{tag}_deg", pm)


def post_startup(d):
    p = load_table(os.path.join(d, "startup.dat"))
    w = load_params(os.path.join(d, "startup_win.txt"))
    t, idd, vc = columns(p, "startup.dat", "time", "idd", "voc")
    t_end = t[-1]
    t_ramp_end, i_min, c_tol = need(w, "t_ramp", "idd_min", "cm_tol")
    i_final = window_mean(t, idd, t_end - 0.5e-6, t_end)
    c_final = window_mean(t, vc, t_end - 0.5e-6, t_end)
    emit("idd_final_ma", i_final * 1e3)
    emit("vocm_final_v", c_final)
    # a bias that never started also sits still: it must be running, with the output CM at 0.60 V
    if i_final < i_min or abs(c_final - 0.60) > c_tol:
        emit("settle_us", 1e3)
        return
    # A loop still ringing at the end can sit inside its band on the last sample; it must stay inside over the
    # whole final window, or it has not settled in the run.
    last = t >= t_end - 0.5e-6
    if np.any(np.abs(idd[last] - i_final) > 0.02 * abs(i_final)) or np.any(np.abs(vc[last] - c_final) > 10e-3):
        emit("settle_us", 1e3)
        return
    ti = settle_time(t, idd, i_final, rel=0.02, t_from=t_ramp_end)
    tc = settle_time(t, vc, c_final, absol=10e-3, t_from=t_ramp_end)
    emit("settle_us", max(ti, tc) * 1e6)


# the idd bench's shares, one i_NAME column each
IDD_SHARES = ("bias", "fvs", "load", "cmfb", "dac", "ctrl")


def post_idd(d):
    p = load_table(os.path.join(d, "idd.dat"))
    wanted = ["i_" + n for n in IDD_SHARES]
    t, *_ = columns(p, "idd.dat", "time", *wanted)
    unknown = [n for n in p if n != "time" and n not in wanted]
    if unknown:
        raise MeasureError("idd.dat: column(s) of no known share " + ", ".join(unknown))
    t1 = t[-1]
    total = 0.0
    for n in wanted:
        v = window_mean(t, p[n], t1 - 50e-9, t1)
        total += v
        emit(n[2:] + "_ma", v * 1e3)
    emit("idd_ma", total * 1e3)


BENCHES = {"top": post_top, "ac": post_ac, "gain": post_gain, "thd": post_thd, "offset": post_offset, "trim": post_trim,
           "cmfb": post_cmfb, "startup": post_startup, "idd": post_idd}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print("usage: measure.py " + "|".join(sorted(BENCHES)), file=sys.stderr)
        return 2
    d = os.environ.get("SIGNOFF_DIR", ".")
    try:
        BENCHES[argv[1]](d)
    except MeasureError as e:
        print(f"measure error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
