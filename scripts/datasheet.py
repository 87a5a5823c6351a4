"""The datasheet (docs/datasheet.md) and its plots (docs/plots/ds_*.png) from a sign-off run (make datasheet).

    python3 scripts/datasheet.py [RUN]      RUN: build/signoff/pga, left by `signoff run signoff/pga.toml`

Reads, and fails on anything missing or garbled (no datasheet is written from a part of a run):
  RUN/spec/values.csv                    every row's figure at each corner (the tables)
  RUN/spec/ac/<corner>/ac_{lo,hi}.dat    gain against frequency at the five corners
  RUN/spec/trim/<corner>/                the trim transfer (benches/post/measure.py trim_shifts)
  RUN/spec/offset/<corner>_sample_<n>/post.log    the 30 seeds' offsets at each corner
  RUN/spec/cmfb/<corner>/cm_{v,i}{0,1}.dat, RUN/spec/fvs/<corner>/fvs_{a,b}_{v,i}.dat    the loop gains
  RUN/spec/model/<corner>/params.txt, tr_ac_hi.dat    the model's parameters, the load's capacitance
  RUN/spec/idd/<corner>_temp_27_vdd_1.2/post.log, RUN/spec/startup/<corner>/post.log    the supply current
  docs/runs/model_records.txt            THD against amplitude (make model-records)
  docs/datasheet_template.md             the text; each {{NAME}} marker is replaced by a generated part
and signoff/pga.limits.toml (the rows' limits). Writes docs/datasheet.md and docs/plots/ds_gain.png, ds_thd.png,
ds_trim.png, ds_offset.png, ds_loops.png (generated files, committed with this script and the template).
Needs matplotlib.
"""
import math
import os
import re
import sys
import tomllib

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import measure  # noqa: E402
import results_table as rt  # noqa: E402

CORNERS = rt.CORNERS
SAMPLES = 30
TEMPLATE = os.path.join(ROOT, "docs", "datasheet_template.md")
PLOTS = os.path.join(ROOT, "docs", "plots")

# where each row's figure comes from, and whether before or after trim
TRANSISTORS = "transistors: pga_quad, pga_fvs extracted; the rest schematic"
SOURCE = {
    "function_tt": (TRANSISTORS, "word +5"), "function": (TRANSISTORS, "word +5"),
    "trim_pos": (TRANSISTORS, "words -32..+31"), "trim_neg": (TRANSISTORS, "words -32..+31"),
    "trim_step": (TRANSISTORS, "words -32..+31"), "trim_monotonic": (TRANSISTORS, "words -32..+31"),
    "model_gain": ("model against transistors (extracted core)", "before"),
    "im3": ("model (parameters from the extracted core)", "before"),
    "logic_bench": ("RTL and gate netlist, Icarus", "-"),
    "flow_violations": ("stock OpenROAD flow", "-"), "flow_slack_slow": ("stock OpenROAD flow, slow Liberty", "-"),
    "flow_slack_fast": ("stock OpenROAD flow, fast Liberty", "-"),
}
BENCH = {"function_tt": "top", "function": "top", "gain_lo": "ac", "gain_hi": "ac", "bw_lo": "ac", "bw_hi": "ac",
         "thd_lo": "thd", "thd_hi": "thd", "offset_sigma": "offset (30 seeds)", "trim_pos": "trim",
         "trim_neg": "trim", "trim_step": "trim", "trim_monotonic": "trim", "cmfb_pm_lo": "cmfb",
         "cmfb_pm_hi": "cmfb", "fvs_pm": "fvs", "startup": "startup", "idd": "idd", "model_gain": "model",
         "noise": "noise", "im3": "model", "logic_bench": "logic", "flow_violations": "flow",
         "flow_slack_slow": "flow", "flow_slack_fast": "flow",
         "gain_lo_span": "gain (1.14 / 1.20 / 1.26 V x -40 / 27 / 85 C)",
         "gain_hi_span": "gain (1.14 / 1.20 / 1.26 V x -40 / 27 / 85 C)"}


class SheetError(Exception):
    pass


def need_dir(path):
    if not os.path.isdir(path):
        raise SheetError(f"missing run folder {path}")
    return path


# ---------------------------------------------------------------------------------------------------
# tables
def rows_table(vals, units, specs):
    """The rows' Markdown table, and the rows that miss at some corner ('NAME missed at A, B')."""
    missed = []
    out = ["| row | limit | unit | " + " | ".join(CORNERS) + " | status | source | trim | bench |",
           "|---|---|---|" + "---|" * len(CORNERS) + "---|---|---|---|"]
    for s in specs:
        name, lo, hi = s["name"], s.get("min"), s.get("max")
        limit = rt.limit_text(s)
        src, trim = SOURCE.get(name, (TRANSISTORS, "before"))
        label = name + (" (stretch)" if s.get("stretch") else "")
        v = vals.get(name)
        if not v:
            raise SheetError(f"row {name} has no figure in the run")
        cells = [rt.cell(v[c]) if c in v else "" for c in CORNERS]
        verdict = rt.verdict(v, lo, hi)
        if verdict != "met":
            missed.append(f"{label} {verdict}")
        out.append(f"| {label} | {limit} | {units.get(name, s.get('unit', ''))} | " + " | ".join(cells)
                   + f" | {verdict} | {src} | {trim} | {BENCH.get(name, '')} |")
    return "\n".join(out), missed


def model_params(run):
    out = {}
    for c in CORNERS:
        p = measure.load_params(os.path.join(need_dir(os.path.join(run, "spec", "model", c)), "params.txt"))
        out[c] = p
    return out


MODEL_ROWS = [("gm_lo", "gm, low range", "mS", 1e3), ("gm_hi", "gm, high range", "mS", 1e3),
              ("f0_lo", "f0 of the two poles, low", "MHz", 1e-6), ("q_lo", "q, low", "", 1),
              ("f0_hi", "f0 of the two poles, high", "MHz", 1e-6), ("q_hi", "q, high", "", 1),
              ("ro_lo", "ro per output, low", "ohm", 1), ("ro_hi", "ro per output, high", "ohm", 1),
              ("co_lo", "co per output, low", "fF", 1e15), ("co_hi", "co per output, high", "fF", 1e15),
              ("c3_lo", "c3, low", "1/V^2", 1), ("c3_hi", "c3, high", "1/V^2", 1),
              ("vos", "vos (systematic, no mismatch)", "mV", 1e3), ("gm_trim", "gm_trim", "mS", 1e3),
              ("ri_ref", "ri_ref", "ohm", 1), ("vocm", "vocm", "V", 1), ("idd", "idd", "mA", 1e3)]


def model_table(params):
    out = ["| parameter | unit | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for key, label, unit, k in MODEL_ROWS:
        cells = []
        for c in CORNERS:
            if key not in params[c]:
                raise SheetError(f"model parameters at {c}: no {key}")
            cells.append(f"{params[c][key] * k:.4g}")
        out.append(f"| {label} (`{key}`) | {unit} | " + " | ".join(cells) + " |")
    return "\n".join(out)


def load_capacitance(run):
    """The bench's load per output (150 fF + the equalizer pair), from the model bench's loaded and unloaded
    output impedances at tt, 10 MHz: C = 2 Im(1/z_l - 1/z_u) / w."""
    a = measure.load_complex(os.path.join(run, "spec", "model", "tt", "tr_ac_hi.dat"), ["h", "zl", "zu"])
    f0 = 10e6
    y = 1 / measure.value_at(a["frequency"], a["zl"], f0) - 1 / measure.value_at(a["frequency"], a["zu"], f0)
    c = 2 * y.imag / (2 * math.pi * f0)
    if not (50e-15 < c < 2e-12):
        raise SheetError(f"load capacitance {c:g} F is not plausible")
    return c


# ---------------------------------------------------------------------------------------------------
# plots
def finish(fig, ax, xlabel, ylabel, title, name):
    """Labels, grid, legend and title of a one-axis plot, saved as docs/plots/NAME."""
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7)
    ax.set_title(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(PLOTS, name))
    plt.close(fig)


def plot_gain(run):
    fig, ax = plt.subplots(1, 2, figsize=(8, 3.4), dpi=100, sharey=True)
    for k, (tag, title) in enumerate((("lo", "low range (rng = 0)"), ("hi", "high range (rng = 1)"))):
        for c in CORNERS:
            a = measure.load_complex(os.path.join(need_dir(os.path.join(run, "spec", "ac", c)), f"ac_{tag}.dat"),
                                     ["h", "zd"])
            ax[k].semilogx(a["frequency"], 20 * np.log10(np.abs(a["h"])), lw=0.9, label=c)
        ax[k].set_title(title, fontsize=9)
        ax[k].set_xlabel("frequency (Hz)")
        ax[k].set_xlim(1e6, 1e10)
        ax[k].set_ylim(-15, 20)
        ax[k].grid(True, which="both", alpha=0.3)
    ax[0].set_ylabel("differential gain (dB)")
    ax[1].legend(fontsize=7)
    fig.suptitle("ac bench, five corners, core extracted, before trim", fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(PLOTS, "ds_gain.png"))
    plt.close(fig)


def read_records(path):
    if not os.path.isfile(path):
        raise SheetError(f"missing {path} (make model-records)")
    pts = {}
    head = None
    for ln in open(path):
        if ln.startswith("# scripts/model_records.py"):
            head = ln[2:].strip()
        parts = ln.split()
        if len(parts) == 5 and parts[0] in ("model", "transistors") and parts[1] in ("lo", "hi"):
            try:
                pts.setdefault((parts[0], parts[1]), []).append((float(parts[3]), float(parts[4])))
            except ValueError:
                raise SheetError(f"{path}: garbled line {ln.strip()}")
    for key in (("model", "lo"), ("model", "hi"), ("transistors", "lo"), ("transistors", "hi")):
        if len(pts.get(key, [])) < 3:
            raise SheetError(f"{path}: too few {key[0]} points in the {key[1]} range")
    if head is None:
        raise SheetError(f"{path}: no header line")
    return pts, head


def plot_thd(pts):
    fig, ax = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    for r, col in (("lo", "C0"), ("hi", "C1")):
        m = np.array(pts[("model", r)])
        t = np.array(pts[("transistors", r)])
        ax.plot(m[:, 0], m[:, 1], "-", color=col, label=f"model, {r} range")
        ax.plot(t[:, 0], t[:, 1], "o", color=col, label=f"transistors, {r} range")
    ax.axhline(-40, color="gray", ls="--", lw=0.7)
    ax.axvline(0.6, color="gray", ls=":", lw=0.7)
    finish(fig, ax, "differential output (Vpp)", "THD at 50 MHz (dBc)",
           "THD against amplitude, tt, before trim (make model-records)", "ds_thd.png")


def plot_trim(run):
    fig, ax = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    for c in CORNERS:
        words, shifts, _ = measure.trim_shifts(need_dir(os.path.join(run, "spec", "trim", c)))
        ax.plot(words, shifts, ".-", lw=0.7, ms=3, label=c)
    finish(fig, ax, "trim word w", "input-referred shift (mV)",
           "trim transfer, high range, trim bench, core extracted", "ds_trim.png")


def offsets(run):
    """{corner: [30 offsets in mV]} from each seed's post.log."""
    out = {}
    for c in CORNERS:
        vals = [post_figure(os.path.join(run, "spec", "offset", f"{c}_sample_{n}", "post.log"), "vos_hi_mv")
                for n in range(1, SAMPLES + 1)]
        out[c] = vals
    return out


def post_figure(path, name):
    """The one figure NAME that a bench's post.log printed."""
    if not os.path.isfile(path):
        raise SheetError(f"missing {path}")
    m = re.findall(rf"(?m)^{name} = (\S+)$", open(path).read())
    if len(m) != 1:
        raise SheetError(f"{path}: want one {name} line")
    try:
        return float(m[0])
    except ValueError:
        raise SheetError(f"{path}: not a number: {m[0]}")


def read_corners(path):
    with open(path, "rb") as f:
        return {c["name"]: c for c in tomllib.load(f)["corner"]}


def supply_table(run, corners):
    """Supply current at 1.20 V, 27 C (idd bench) and at each corner's own supply and temperature (start-up
    bench, after the ramp), one row a corner."""
    lines = ["| corner | process | at 1.20 V, 27 C (mA) | at the corner's supply and temperature (mA) |",
             "|---|---|---|---|"]
    for c in CORNERS:
        idd = post_figure(os.path.join(run, "spec", "idd", f"{c}_temp_27_vdd_1.2", "post.log"), "idd_ma")
        hot = post_figure(os.path.join(run, "spec", "startup", c, "post.log"), "idd_final_ma")
        k = corners[c]
        lines.append(f"| {c} | {k['process']}, {k['vdd']:.2f} V, {k['temp']} C | {idd:.2f} | {hot - 0.1:.2f} |")
    return "\n".join(lines)


def plot_offset(offs):
    fig, ax = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    bins = np.linspace(-16, 16, 33)
    for c in CORNERS:
        ax.hist(offs[c], bins=bins, histtype="step", lw=1.0,
                label=f"{c}: sigma {np.std(offs[c], ddof=1):.2f} mV")
    finish(fig, ax, "input-referred offset (mV), word 0, high range", "seeds",
           "offset of the 30 fixed seeds at each corner, before trim", "ds_offset.png")


def plot_loops(run):
    fig, ax = plt.subplots(2, 2, figsize=(8, 5), dpi=100, sharex="col")
    for c in CORNERS:
        for k, (bench, vfile, ifile) in enumerate((("cmfb", "cm_v0.dat", "cm_i0.dat"),
                                                   ("fvs", "fvs_b_v.dat", "fvs_b_i.dat"))):
            d = need_dir(os.path.join(run, "spec", bench, c))
            a = measure.load_complex(os.path.join(d, vfile), ["tv"])
            b = measure.load_complex(os.path.join(d, ifile), ["ii"])
            t = measure.middlebrook(a["tv"], b["ii"])
            ax[0][k].semilogx(a["frequency"], 20 * np.log10(np.abs(t)), lw=0.8, label=c)
            ax[1][k].semilogx(a["frequency"], np.degrees(np.unwrap(np.angle(t))), lw=0.8)
    ax[0][0].set_title("CMFB loop gain, low range (cmfb bench)", fontsize=9)
    ax[0][1].set_title("follower B loop gain (fvs bench)", fontsize=9)
    for k in (0, 1):
        ax[0][k].axhline(0, color="gray", lw=0.6)
        ax[0][k].grid(True, which="both", alpha=0.3)
        ax[1][k].grid(True, which="both", alpha=0.3)
        ax[1][k].set_xlabel("frequency (Hz)")
    ax[0][0].set_ylabel("|T| (dB)")
    ax[1][0].set_ylabel("phase of T (deg)")
    ax[0][1].legend(fontsize=7)
    fig.suptitle("loop gains by Middlebrook's two injections, five corners, core extracted", fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(PLOTS, "ds_loops.png"))
    plt.close(fig)


# ---------------------------------------------------------------------------------------------------
def fill(template, parts):
    text = open(template).read()
    for k, v in parts.items():
        marker = "{{" + k + "}}"
        if marker not in text:
            raise SheetError(f"{template}: no marker {marker}")
        text = text.replace(marker, v)
    left = re.findall(r"\{\{[A-Z_]+\}\}", text)
    if left:
        raise SheetError(f"{template}: markers left unfilled: {left}")
    return text


def main(argv):
    run = os.path.abspath(argv[1]) if len(argv) > 1 else os.path.join(ROOT, "build", "signoff", "pga")
    try:
        vals, units = rt.read_values(os.path.join(need_dir(os.path.join(run, "spec")), "values.csv"))
        specs = rt.read_limits(os.path.join(ROOT, "signoff", "pga.limits.toml"))
        specs += rt.read_project_rows(os.path.join(ROOT, "signoff", "pga.toml"))
        params = model_params(run)
        offs = offsets(run)
        pts, head = read_records(os.path.join(ROOT, "docs", "runs", "model_records.txt"))
        os.makedirs(PLOTS, exist_ok=True)
        plot_gain(run)
        plot_thd(pts)
        plot_trim(run)
        plot_offset(offs)
        plot_loops(run)
        c_load = load_capacitance(run)
        supply = supply_table(run, read_corners(os.path.join(ROOT, "signoff", "pga.limits.toml")))
        sig = " / ".join(f"{np.std(offs[c], ddof=1):.2f}" for c in CORNERS)
        rows, missed = rows_table(vals, units, specs)
        parts = {"MISSED": "; ".join(missed) if missed else "none",
                 "ROWS": rows, "MODEL": model_table(params),
                 "LOAD_FF": f"{c_load * 1e15:.0f}", "EQ_FF": f"{c_load * 1e15 - 150:.0f}",
                 "OFFSET_SIGMA": sig, "RECORDS": head, "SUPPLY": supply}
        text = fill(TEMPLATE, parts)
    except (SheetError, measure.MeasureError, rt.TableError, OSError) as e:
        print(f"datasheet: {e}", file=sys.stderr)
        return 1
    with open(os.path.join(ROOT, "docs", "datasheet.md"), "w") as f:
        f.write("<!-- generated by scripts/datasheet.py (make datasheet) from docs/datasheet_template.md and a "
                "sign-off run; do not edit -->\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
