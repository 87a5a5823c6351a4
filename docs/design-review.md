# Design review: the project's table

Each finding of the plan's design review (DR-1..DR-10) and each case of the second review (of the first cut), with the
run or test that shows it and its result. The DR-1..DR-10 and second-review tables record the first cut's runs
(schematic, kit models, no layout, before trim); the DR-11..DR-19 table at the end records this commit's
CI run (`signoff run signoff/pga.toml`, five corners, drawn core extracted). The make targets' outputs are in
`docs/runs/`.

## DR-1..DR-10

| id | finding | run or test | result |
|---|---|---|---|
| DR-1 | Low-range peak (ViD = 150 mV): the weak pair's overdrive falls with signal; THD at risk; tail to hold a constant overdrive | `make dr1` (scripts/quad_thd_sweep.py: the quad alone against L, Vb and tail); thd bench at every corner (CI run), which prints the weakest device's overdrive at the peak (`q_weak_ov_v`); pga_bias's constant-overdrive tail reference (u0 = 0.196..0.206 V over the corners, block runs) | quad alone at the cell's point: -42.5 dBc (tt), -38.7 at ff_cold with tt's tail, -44.1 with the tail the bias gives there (x1.5); -46.9 dBc needs a 4 mA tail. In the pga: thd_lo -36.2 dBc at tt, -41.2 ff_cold, -29.9 ss_cold, -17.1 fs_hot, -17.6 sf_hot (CI run); weakest device 0.023 V at tt, 0.070 ff_cold, -0.060 fs_hot (thd bench, CI run). **Open** (pending) |
| DR-2 | Output trough: drains at 0.45 V leave no Vds; folded output needed; fs_hot the headroom corner | ac bench: Vds - Vdsat at the low-range peak (+150 mV DC) at every corner (`m_quad_v`, `m_fold_casc_v`, `m_fold_src_v`, `m_sink_v`, `m_fvs_src_v`, `m_tail_v`); thd_lo at fs_hot | folded output built. Margins (V, CI run) tt / ss_cold / fs_hot / sf_hot / ff_cold: quad 0.26/0.37/0.08/0.15/0.42; fold cascode 0.006/0.007/-0.029/-0.050/0.044; fold source 0.018/-0.008/0.050/0.042/0.033; output sink (cascode pair) -0.025/-0.030/-0.016/-0.022/-0.041; follower current source 0.010/0.002/-0.131/-0.108/0.195. **Open**: the hot corners fail on the followers' headroom |
| DR-3 | Offset: gate errors refer to the input x (u +- Vb/2)/Vb; areas vs bandwidth | offset bench, 30 seeds at tt (CI run); `make dr3` (per-device sensitivity by group); `make offset-corners` (30 seeds at every corner); bw_lo/bw_hi at ss_cold and sf_hot (CI run) | 5.36 mV sigma at tt (CI run); groups (dr3, tt): quad 3.2, fold sources 2.3, followers 2.1, follower sinks 1.4, fold cascodes 0.8, sinks 0.7, total 4.8 mV. The kit also draws L (2 nm) and W (4 nm): the L term was not in the plan's budget (docs/design-notes.md). bw_lo 869 (ss_cold) / 641 (sf_hot) MHz, bw_hi 725 / 359 MHz. **Open** |
| DR-4 | Supply current over 6.0 mA at a slow process with low R | idd bench at the five processes at 1.2 V, 27 C, with each block's share (CI run) | 4.98..5.82 mA (sf's process the worst); shares at tt: load 4.72, followers 0.48, bias 0.17, CMFB 0.06 mA (the trim DAC draws through the outputs, inside the load's share). Met |
| DR-5 | The first wiring inverted the gain | signed gain in the top and ac benches (CI run); tests/test_measure.py: `test_signed_gain_inverting_reads_negative`, `test_post_top_inverted_fails_the_row`; trim bench's signed shifts | gain positive at every corner (+1.98 V/V low range at tt); trim: word +31 gives +19.0 mV, word -32 -19.6 mV at tt. Met |
| DR-6 | CMFB with a CM pole near 60 MHz: PM ~10 deg | cmfb bench, loop broken at vctl in both ranges at every corner with Middlebrook's two injections (the steered sinks' gates are not a light load); top bench's CM recovery after the range toggle | PM 61.2..72.2 deg (ff_cold lowest), crossover ~19 MHz at tt; compensation: 1.95 pF MIM with a 5.2 kOhm rppd on vctl. CM kick 21-28 mV, back within 10 mV in 11-32 ns (CI run). Met |
| DR-7 | Follower A in weak inversion makes Vb PTAT | ac bench prints the followers' overdrive (`ov_fva_v`, `ov_fvb_v`); gain_lo/gain_hi at sf_hot and ff_cold (CI run) | follower A 0.073 V at tt, 0.101 (fs_hot) and 0.102 V (sf_hot) at 85 C: >= 0.1 V at 85 C. Gains at ff_cold 2.13 / 5.19 (met), at sf_hot 1.36 / 3.45 (missed: headroom, DR-2) |
| DR-8 | Range switch at the 0.6 V output CM: Ron high at ss_cold; its capacitance in the CM loop; toggling kicks the CM | gain_lo at ss_cold; cmfb_pm_lo (switch on); top bench with rng toggled under signal (CI run); switch Ron by a deck of the switch alone (kit devices, 0.6 V common mode) | Ron 300 ohm at tt, 2.4 kOhm at ss_cold (16u/24u switch): gain_lo 2.59 at ss_cold, missed; three times the switch gave 710 ohm there but bw_hi 387 MHz at tt. cmfb_pm_lo 61-72 deg; toggle: kick 21-28 mV, recovery 11-32 ns. **Open** |
| DR-9 | Floating rng or trim pins: undefined gain, crowbar current | `make dr9` (benches/runs/open_pins.sp: all seven pins open, starting at mid-rail); tests/test_ctrl_cells.py open-pin case | pins fall to 0 (rng below 0.12 V in 27 ns); gain 1.97 V/V (the low range), idd 5.53 mA including the 0.1 mA reference: defined. Met. The logic bench's open-pin cases come with the logic bench (not built) |
| DR-10 | Output CM at vdd/2 is 0.57 V at 1.14 V | top bench prints the output CM in each range at every corner; the startup row also needs the final CM within 20 mV of 0.60 V | 0.586..0.597 V over the corners (both ranges): within 0.60 V +- 20 mV. Met |

## Second review: the first cut

| case | finding | run or test | result |
|---|---|---|---|
| 1 | Linearity, supply and offset budgets use three different quad overdrives | one u0 (0.20 V, pga_bias) and tail (140 x the reference, 3.3 mA at tt) carried through THD, idd and offset: thd bench, idd bench, offset bench (CI run), `make dr1` | the case holds: at this tail THD_lo misses (-36.2 dBc at tt), idd is 5.43 mA (tt) / 5.82 (sf), offset 5.36 mV; the quad alone needs about 4 mA for -47 dBc, which the supply row leaves no room for. Still open (pending) |
| 2 | The start-up row passes when the bias never starts; no row checks the 0.6 V output CM | startup bench: settle_us reads 1000 unless the final supply current is that of a running pga (> 2.5 mA) and the final output CM is within 20 mV of 0.60 V; tests/test_measure.py `test_post_startup_dead_bias_fails_the_row`; the [[fault]] tests/faults/startup_slip.patch (injector on the wrong node) is caught by spec:startup | fixed: faults check passes (the planted slip fails spec:startup at tt, CI run) |
| 3 | Offset sigma only at tt, worst at cold | `make offset-corners`: 30 seeds at every corner (sign-off runs the sampled row at tt) | the case holds: 5.6 (tt), 6.3 (ss_cold), 5.5 (fs_hot), 7.0 (sf_hot), 7.3 mV (ff_cold). Still open (pending) |
| 4 | Follower headroom budget leaves out the input swing | ac bench's `m_fvs_src_v` at inp = 0.375 V (low-range peak) at every corner | the case holds: +0.010 V (tt), +0.002 (ss_cold), -0.131 (fs_hot), -0.108 (sf_hot): the worst case is hot, where the constant-gm law raises Vb and the overdrives. Still open (pending: function, gains, bandwidth, THD at the hot corners) |
| 5 | Trim step budget has no room for unit mismatch | I_u = iref/84 (I_u/G_m about 0.3 mV); trim bench at every corner (CI run); `make dac-carry` (30-seed mismatch run of the -1 -> 0 carry step, DAC alone) | centring done (step 0.62 mV at tt); carry step 0.99 x nominal, sigma 5.5 %, every seed monotonic; trim_step missed at fs_hot/sf_hot (0.83/0.84 mV) where the pga's G_m falls with the followers' headroom. Still open (pending) |
| 6 | One phase-margin figure covers two follower loops | fvs bench breaks follower A's and follower B's loop in turn, each loaded by its quad gate, and prints both and the lower as pm_deg | fixed: A 60.1 / B 58.7 deg at tt; at ff_cold A 55.9, B 49.0 (missed, pending) |

## Second revision of the plan: DR-11..DR-19

Source: the CI run of this commit (`signoff run signoff/pga.toml`: pga_quad and pga_fvs extracted from their
drawn layouts, every other block schematic; before trim) unless a make target is named. Figures by corner in the
order tt / ss_cold / fs_hot / sf_hot / ff_cold. Margins are Vds - Vdsat at the low-range peak (inp 0.375 V,
inn 0.225 V, word 0), from the ac bench.

| id | finding | run or test | result |
|---|---|---|---|
| DR-11 | Follower B's top current source leaves saturation at the hot corners | pga_fvs rebuilt as folded flipped voltage followers (the top device is the loop's feedback device); ac bench: every follower role's margin (`m_fvs_m1_v`, `m_fvs_casc_v`, `m_fvs_sink_v`, `m_fvs_src_v`) and the feedback devices' smallest current (`i_fvs_fb_min_ua`, summed per output over the extracted fingers; tests/test_headroom.py); fvs bench (both loops broken in turn) | margins (V): M1 0.218 / 0.278 / 0.221 / 0.134 / 0.232; folded cascode 0.229 / 0.089 / 0.121 / 0.160 / 0.393; sink 0.128 / 0.208 / 0.054 / 0.091 / 0.158; fold source 0.278 / 0.423 / 0.251 / 0.178 / 0.279: all >= 30 mV at every corner. Feedback current 98 / 61 / 139 / 142 / 69 uA. Loops 67.6 / 75.6 / 66.0 / 62.6 / 68.8 deg. **Met** |
| DR-12 | Range switch Ron at ss_cold (2.4 kOhm) moved gain_lo | switch rebuilt: NMOS 48u/0.35u in an isolation box (p-well on the loads' midpoint) + PMOS 8u/0.35u (n-well there); `make dr12` (benches/runs/switch_ron.sp, the switch alone) | Ron 68 / 113 / 88 / 107 / 39 ohm, off capacitance 33-35 fF (docs/runs/switch_ron.txt): gain_lo moves about 2 % with it (R_lo = R_hi || (segment + Ron), segment 2.2 kOhm), within the 3 % of the finding. gain_lo at ss_cold 2.09 V/V. **Met** (the switch); its off capacitance is part of the high range's own output capacitance (DR-14) |
| DR-13 | Offset at every corner; the kit's per-instance draw of L | offset bench, 30 seeds at each corner (CI run); every large device modelled as the units a layout would draw (quad 4 units a device, drawn; followers' M1 6 / 4 units, drawn; load sources 16 units a side, not drawn); `make dr3` (per-group sensitivity, ff_cold and tt) | sigma 3.79 / 4.91 / 3.08 / 3.26 / 5.18 mV; per group at ff_cold (make dr3, schematic): quad 2.55, follower sinks 2.49, fold sources 1.97, followers 1.81, fold cascodes 1.23, output sinks 1.06 mV, total 4.80 (docs/runs/dr3_offset_sensitivity.txt). **Missed** at ff_cold (pending, with its attempts) |
| DR-14 | The outputs' own capacitance sets R, G_m, tail and supply | ac bench `cout_own_ff` (unloaded copy of the pga); trim DAC moved to the folding nodes; idd bench at the five processes | own capacitance 210 / 214 / 212 / 218 / 210 fF against the 70 fF budget: **missed** (the third-round load's wider fold and sink cascodes hold the low-range peak's headroom at 1.14 V; docs/design-notes.md 43); idd 6.02 / 5.58 / 6.47 / 6.61 / 5.62 (each process at 1.2 V, 27 C) mA: **missed** at tt and the bcs processes (pending) |
| DR-15 | Passband sag in the high range | ac bench `pass_dev_lo_db` / `pass_dev_hi_db` (largest dip or peak below the -3 dB frequency) | low range 0.67 / 0.64 / 0.90 / 0.84 / 0.51 dB, high range 1.08 / 1.04 / 1.17 / 1.05 / 1.07 dB against the 1 dB design target: the low range within the 1 dB target; the high range 0.04-0.17 dB over it (the followers' loops). A design target, not a locked row: open |
| DR-16 | Vb from the hot budget; x's margin both ways | pga_fvs: Vb ~0.12 V at tt (signoff/pga_fvs.toml `fvs_vb` on the extracted block: 0.1215 / 0.0797 / 0.1629 / 0.1623 / 0.0843 V, 0.65-1.34 x tt); quad K x 2.5 (80u/0.8u); x's margin both ways = the folded cascode's margin (x above d1) and the fold source's (x below vdd), ac bench | Vb span met; x: cascode 0.229 / 0.089 / 0.121 / 0.160 / 0.393 V, source 0.278 / 0.423 / 0.251 / 0.178 / 0.279 V. **Met**. The follower bandwidth (~1 GHz, make fvs-alone) limits bw_lo (DR below, pending) |
| DR-17 | Quad linearity where Vb is smallest | `make dr17` (scripts/quad_cell_thd.py: the quad alone at the cell's own Vb and tail, five corners); thd bench (CI run) with the weakest device's overdrive `q_weak_ov_v` | quad alone -46.1 / -45.5 / -46.1 / -46.0 / -46.2 dBc, tail 3.71 / 4.33 / 3.09 / 2.97 / 5.09 mA (docs/runs/dr17_quad_cell_thd.txt): **met** (<= -45). Whole pga thd_lo -44.5 / -42.9 / -38.4 / -40.4 / -48.0 dBc, weakest device 0.079 / 0.082 / 0.052 / 0.048 / 0.107 V: missed at fs_hot (the load's headroom at 1.14 V: -42.0 dBc at 1.20 V, -44.2 at 1.26 V, design-notes 49) |
| DR-18 | Offset areas set at ff_cold | quad devices 64 um^2 each as four drawn units in common centroid; follower M1 36 / 39 um^2 (units in a 2 x 2 common centroid, drawn); offset bench at ff_cold; `make dr3` at ff_cold | ff_cold sigma 5.18 mV. **Missed** at ff_cold (pending, with its attempts) |
| DR-19 | Fold current from the tail fell hot | fold part a V/R current (vcmi over 14 rppd units of R_L); ac bench: the fold cascodes' smallest current at the peak with words +31 / -32 (`i_fold_casc_p31_ua`, `i_fold_casc_m32_ua`); benches/runs/load_alone.sp `fold_ratio` (fold part / (1.5 x peak + DAC share)), make load-alone; fold reference's loop, make fold-loop | fold cascodes' smallest current 317 / 361 / 317 / 408 / 381 uA (+31) and 374 / 415 / 376 / 468 / 439 uA (-32): never below 0.25 mA; fold_ratio 1.17 / 1.10 / 1.20 / 1.22 / 1.11 (docs/runs/load_alone.txt); reference loop 79 / 76 / 83 / 84 / 67 deg (docs/runs/fold_loop.txt). **Met** |

Headroom of the rest at the low-range peak (ac bench, the sign-off run of commit f6944d4's circuit; the architecture
asks >= 30 mV): quad 0.357 / 0.385 / 0.199 / 0.279 / 0.454 V; tail 0.158 / 0.149 / 0.219 / 0.146 / 0.125; fold
cascodes 0.110 / 0.085 / 0.067 / 0.049 / 0.140; fold sources 0.025 / 0.029 / -0.005 / -0.005 / 0.089; output sinks
-0.012 / -0.010 / -0.027 / -0.055 / 0.002; sink cascodes 0.093 / 0.142 / 0.077 / 0.087 / 0.109. The fold sources
and the output sinks are under 30 mV at every corner but ff_cold (the sinks below saturation at the other four, the
sources at fs_hot and sf_hot): at 1.14 V the 0.75 V output peak leaves 0.39 V for a source and a fold cascode and
the 0.44 V trough little more for a sink and its cascode; the load's third round traded the 30 mV for capacitance
as far as its own deck showed (>= 5 mV there, docs/runs/load_alone.txt), and the whole pga's larger gain takes
the rest. Open: it is where thd_lo at fs_hot is lost (design-notes 49).

Crossings (`make crossings` on the cells of commit f6944d4, scripts/crossings.py: each block's shortest bench once
at each crossing the ranges allow and no locked corner holds, and the gain bench at every supply and temperature
crossing of tt, ss and ff with typical passives; schematic cells with pga_quad and pga_fvs extracted, before trim;
docs/runs/crossings.txt). No block stopped working. The grid's gains are 1.88-2.11 and 4.67-5.36 V/V: met. Misses:
bandwidth at every crossing; thd_lo at ss, 85 C, 1.14 V, res bcs (-34.1 dBc), at ff, 85 C, 1.14 V, res bcs (-39.6)
and at tt, 85 C, 1.14 V (-38.8), thd_lo's cause; gain_hi 5.55 V/V at sf, 27 C, 1.26 V, res wcs (design notes 70);
start-up at ff, 85 C, 1.14 V, where the bench reads 1000 us because the final output common mode sits 22 mV below
0.60 V (the row allows 20 mV; idd 5.54 mA, the bias running), the CMFB's accuracy. Each is listed in
signoff/pending, not mended.

## The model, the logic, the bad inputs

The findings that the model, the logic and the bad-input runs touch, with the run or test that shows each. Model figures:
the model bench in CI's sign-off run (`signoff run signoff/pga.toml`, parameters from the extracted core at each
corner, before trim); bad-input runs: schematic cells through scripts/run_deck.py (docs/runs/).

| id | finding | run or test | result |
|---|---|---|---|
| DR-5 | A wrong sign inverts the gain and the trim's sense | the model bench's fits refuse an inverting gain (fit_cubic, fit_transconductance) and a trim whose +31 does not shift up (trim_gm): tests/test_model_bench.py `test_cubic_fit_bad_inputs`, `test_transconductance_fit_rejects_inverting_and_unstable`, `test_trim_gm_known_and_sign`; model_gain compares signed gains (`test_gain_err_both_orders_and_sign`: an inverted model reads 200 %) | the model's gain is positive at every corner and within 1.2-2.5 % of the transistors at 100 MHz (model_gain); +31 shifts the offset up at every corner |
| DR-9 | Open rng or trim pins: undefined outputs, an X in Icarus | the logic bench's power-up test: every pin open as the pull-downs make it (tri0), each driven and released, no unknown output from the first sample, RTL and gate netlist (benches/logic.py; tests/test_logic_bench.py counts an RTL with an X on sel_b as unknown); `make dr9` at the five corners | logic_bench 0 failures of 1218 checks (RTL and gates); open pins read word 0 and the low range at every corner, gain 1.86-2.49 V/V, idd as with the pins driven (docs/runs/dr9_open_pins.txt) |
| DR-15 | A pole-zero doublet in the passband | the model's fit leaves out the followers' slow doublet (|g| about 2 % down near 60 MHz); its error at 100 MHz is read at every corner (model_gain) | the model reads 1.2-2.5 % high at 100 MHz at every corner (the doublet's dip), under the row's 3 %; the model's -3 dB points: high range +1.1..+1.8 %, low range 3-6 % low (benches/model.py figures bw_*_model_mhz) |
| DR-1, DR-17 | Linearity against amplitude, not only at 600 mVpp | `make model-records`: THD at 50 MHz against output amplitude from the model, with transistor points at 0.3, 0.6 and 0.9 Vpp (tt) | model -42.4 / -56.3 dBc at 600 mVpp against the transistors' -42.1 / -55.4 (low / high); at 0.9 Vpp the transistors -33.0 / -45.7 dBc (docs/runs/model_records.txt) |
| DR-19 | The fold current with a full trim word's share at the folding node | `make trim-extremes`: THD at 600 mVpp with words +31 and -32, outputs centred, tt, fs_hot, sf_hot | THD 0.8-1.6 dB worse than at word 0; low range -39.2 dBc at sf_hot (word 0 -40.3): a part trimmed to its extremes misses thd_lo there; an ideal current in place of the DAC gives the same, so the imbalance in the quad, not the DAC (design-notes 59); listed, not mended |
| DR-10 | Output common mode | the model carries vocm and 2 x the input common mode; `make slow-ramp`: the final output common mode after a 1 ms ramp at 1.14 and 1.26 V | 0.588-0.597 V at the ramp's end, equal to each corner's operating point (docs/runs/slow_ramp.txt) |
| second review, case 2 | A start-up row that passes when the bias never starts | `make slow-ramp`: 0 to vdd in 1 ms at the five corners (a ramp slow against every loop), the bias and idd read at the end against the operating point | the bias starts at 0.48-0.59 V of supply at every corner; no zero-current state (stuck = 0) |
| (iref) | Without the trim reference | `make iref-open`: iref left open at the five corners | the trim does nothing (shift under 0.022 mV), gain within 1 %, common mode within 2.6 mV, idd 0.11 mA lower (docs/runs/iref_open.txt) |

## Third revision: DR-20..DR-25 and the review of the G_m loop's plan

Source: `signoff run signoff/pga.toml` on this commit (pga_quad and pga_fvs extracted, the rest schematic, before
trim), figures tt / ss_cold / fs_hot / sf_hot / ff_cold, unless a make target is named. F1..F8 are the findings of
the reviewer who read only the specification and the plan of a G_m loop (a 1:64 replica of the quad on replica
followers, held at G_m,r = 1/R_ref, setting follower B's current).

| id | failing case | severity | fix, or the reason for none | test or run, and result |
|---|---|---|---|---|
| DR-20 | G_m = gm_B H_B - gm_A H_A amplifies the A/B phase difference | major | none in this revision: follower B's sinks were split into units (offset) and its current now follows a law of its own; matching the followers' dynamics is open | ac bench: bw_lo 639 / 557 / 657 / 751 / 690 MHz; fvs bench 68.5 / 73.8 / 67.0 / 61.2 / 69.9 deg. Open (bw_lo out of reach) |
| DR-21 | Pole budget: output node, folding node, fold ratio | major | the bandwidth rows are locked out of reach; what 1 GHz would cost is recorded | `make bw-current` (docs/runs/bw_current.txt, schematic): bw_lo 745 / 953 / 1139 / 1425 MHz at 1 / 1.25 / 1.5 / 2 x the followers' and tail current at tt (5.4 / 6.5 / 7.5 / 9.5 mA), 1029 MHz at 1.5 x at ss_cold; bw_hi 243-259 MHz throughout |
| DR-22 | Gain spread is G_m R_B itself, 1.20 ff/ss at -40 C | blocking | follower B's bias law: 1.238 I_B less 0.189 of the v2 stack's current and 0.038 of the tail reference (pga_bias isrc_fvsb into pga_fvs ibnb); the low-range segment sets the high-to-low ratio | ac bench: gain_lo 2.08 / 2.13 / 1.83 / 1.88 / 2.06, gain_hi 5.27 / 5.10 / 4.63 / 4.66 / 5.14 V/V: met. top bench (word +5): function 4.4 / 3.9 / 10.7 / 8.0 / 2.1 %: open |
| DR-23 | Supply over 6.0 mA; idd summed whatever columns were written | blocking | tail reference 15 % lower (Mr 1.28u); post_idd requires every block's share and no other | idd bench 5.43 / 5.01 / 5.86 / 5.98 / 5.06 mA: met. tests/test_measure.py test_post_idd_missing_share_fails, test_post_idd_unknown_column_fails |
| DR-24 | The model is fitted to the pga it is compared with | major | not in this revision (the model's parameters from block runs come with the views' revision) | model_gain 1.35 / 1.73 / 2.51 / 1.86 / 1.58 %; the fold-cascode fault re-cut for the units still moves it (71 % at tt) |
| DR-25 | Gain rows held at the five corners, not inside the ranges: 4.47-5.86 V/V at tt, ss, ff | blocking | follower B's law gained a supply-sensitive third term (design notes 70) | gain_lo_span, gain_hi_span: 1.90-2.14, 4.79-5.44 V/V: met |
| F1 | A 1:64 replica's offset (sigma Vt 3.9 mV on 1 um^2, times (u +- Vb/2)/Vb) is 15 mV against a 70 mV test voltage: gain sigma about 20 % | blocking | the loop is not built; the gain is held by a bias law instead | `make gmloop-replica` (docs/runs/gmloop_replica.txt): twelve seeds at tt, gain_lo 1.31-2.67 V/V |
| F2 | Replica followers narrower than whole fingers shift the replica's Vb by about 38 mV | blocking | moot (no loop); the replica run used whole-finger followers at 1:8 and 1:9.5 | run above: replica Vb within a few mV at the five corners |
| F3 | Supply at the sf process with the loop's 0.15 mA | major | moot (no loop); the tail cut alone holds the row | idd 5.97 mA at the sf process: met, 0.03 mA to spare |
| F4 | The loop's crossover 1.3-6 MHz, near the fold reference's loop, and slew from the comparator's error | major | moot (no loop) | none |
| F5 | Output range +-44 % on I1_B is +-35-46 % on Vb, not +-18 % | major | moot (no loop); the bias law moves B's current 4-9 % from the constant-gm value | bias law run (design notes 63) |
| F6 | 19/16 units of B's sink cannot be built | minor | moot (no loop) | none |
| F7 | R_ref not derived from the replica's pass | minor | moot (no loop) | none |
| F8 | The high-to-low ratio (2.26-2.41) is outside any loop | minor | low-range segment 8.2 to 7.55 um: ratio 2.40-2.53 | ac bench gains above |
| matched core | A cascoded beta multiplier with M2 in its own p-well halves the law's spread but its operating point fails at ss_cold | blocking | not kept; the committed core stays and the bias law takes up its error | design notes 62 |
| thd_lo | thd_lo at the hot corners is follower B's distortion multiplied by the quad, not the load | major | open | thd bench: -42.1 / -41.4 / -36.5 / -38.9 / -43.2 dBc; `make thd-supply`; design notes 65 |
| offset | Follower B's sinks and the fold cascodes were single draws | major | units as drawn, B's sinks at L = 2.5 um | offset bench, 30 seeds a corner: met at every corner (4.68 mV at ff_cold); `make dr3` 4.49 mV at ff_cold (schematic) |

## Layout rules beyond the kit's deck

The kit's DRC deck is run by the sign-off of each drawn block; the finding below is a rule that the deck reads more
loosely than its words.

| id | finding | fix | test or run, and result |
|---|---|---|---|
| LU.b | The deck passes an N+ region when any part of it lies within 20 um of a substrate tie; in pga_quad the ring alone left the middle units of the lower rows up to 24.0 um from one | ptap1 strips in the three gaps where rows face each other with their source/drain edges, joined to the ring (design notes 73) | layout/tie_reach.py in `make layout` (every point of N+ active; tests/test_tie_reach.py): 10.1 um in pga_quad, 12.1 um in pga_fvs. **Met** |
