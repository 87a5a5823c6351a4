* pga_top: the whole pga, wiring only (not a leaf cell; .included by the benches).
* Ports: supply, differential input (0.30 V common mode), differential output (0.60 V common mode), the
* 100 uA trim reference current (pushed into iref), the range pin (0: 2 V/V, 1: 5 V/V) and the signed
* trim word trim[5:0] (two's complement, w = -32..31).
* The cparasitic instances are the estimated wire loads of the routes between blocks (2-10 fF each, by the
* expected route length). The drawn blocks (pga_quad, pga_fvs) bring their own internal wiring with their
* extraction (signoff/pga.toml, the layout key); no estimate of it stands here. The routes between blocks stay
* estimates until the top level is drawn (not drawn yet).
.subckt pga_top vdd vss inp inn outp outn iref rng trim0 trim1 trim2 trim3 trim4 trim5
* --- blocks ---
Xbias vdd vss b_skfvs b_skcas b_skcmfb b_srfvs b_srcmfb b_tail b_tailp b_tailn b_srfvsb pga_bias
Xfvs vdd vss inp inn ga_p gb_p ga_n gb_n b_skfvs b_srfvs b_srfvsb pga_fvs
Xquad ga_p gb_p ga_n gb_n fp fn vss b_tail pga_quad
Xload vdd vss fp fn outp outn vctl sel sel_b vcmi b_skcas b_tailp b_tailn pga_load
Xcmfb vdd vss outp outn inp inn vctl vcmi b_skcmfb b_srcmfb pga_cmfb
Xdac vdd vss iref fp fn d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5 pga_trimdac
Xctrl trim0 trim1 trim2 trim3 trim4 trim5 rng d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5 sel sel_b vdd vss pga_ctrl
Xpins trim0 trim1 trim2 trim3 trim4 trim5 rng vdd vss pga_pins
* --- estimated wire loads ---
* follower outputs to quad gates: short, matched routes (~40 um)
XWgap ga_p vss cparasitic c=5f
XWgbp gb_p vss cparasitic c=5f
XWgan ga_n vss cparasitic c=5f
XWgbn gb_n vss cparasitic c=5f
* quad drains to the folding nodes and the trim DAC (~50 um, wide)
XWfp fp vss cparasitic c=8f
XWfn fn vss cparasitic c=8f
* outputs: load and CMFB sense (~80 um)
XWop outp vss cparasitic c=10f
XWon outn vss cparasitic c=10f
* CMFB control and the range switch gates
XWvc vctl vss cparasitic c=5f
XWsel sel vss cparasitic c=5f
XWselb sel_b vss cparasitic c=5f
* bias lines from pga_bias to each block (~100-200 um, low current)
XWb1 b_skfvs vss cparasitic c=10f
XWb2 b_tailn vss cparasitic c=10f
XWb3 b_skcas vss cparasitic c=10f
XWb4 b_skcmfb vss cparasitic c=10f
XWb5 b_srfvs vss cparasitic c=10f
XWb6 b_srfvsb vss cparasitic c=10f
XWb7 b_srcmfb vss cparasitic c=10f
XWb8 b_tail vss cparasitic c=10f
XWb9 b_tailp vss cparasitic c=10f
* trim word to the DAC switches (~100 um each)
XWd0 d0 vss cparasitic c=3f
XWd1 d1 vss cparasitic c=3f
XWd2 d2 vss cparasitic c=3f
XWd3 d3 vss cparasitic c=3f
XWd4 d4 vss cparasitic c=3f
XWd5 d5 vss cparasitic c=3f
XWdb0 db0 vss cparasitic c=3f
XWdb1 db1 vss cparasitic c=3f
XWdb2 db2 vss cparasitic c=3f
XWdb3 db3 vss cparasitic c=3f
XWdb4 db4 vss cparasitic c=3f
XWdb5 db5 vss cparasitic c=3f
.ends pga_top
