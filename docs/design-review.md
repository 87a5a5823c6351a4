# Design review: the project's table

Each finding of the plan's design review (DR-1..DR-10) and each case of the second review (issue 4), with the
run or test that shows it and its result. Source: schematic (kit models, no layout), before trim. "CI run" is
`signoff run signoff/pga.toml` on this commit (five corners); the make targets' outputs are in `docs/runs/`.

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

## Second review (issue 4)

| case | finding | run or test | result |
|---|---|---|---|
| 1 | Linearity, supply and offset budgets use three different quad overdrives | one u0 (0.20 V, pga_bias) and tail (140 x the reference, 3.3 mA at tt) carried through THD, idd and offset: thd bench, idd bench, offset bench (CI run), `make dr1` | the case holds: at this tail THD_lo misses (-36.2 dBc at tt), idd is 5.43 mA (tt) / 5.82 (sf), offset 5.36 mV; the quad alone needs about 4 mA for -47 dBc, which the supply row leaves no room for. Still open (pending) |
| 2 | The start-up row passes when the bias never starts; no row checks the 0.6 V output CM | startup bench: settle_us reads 1000 unless the final supply current is that of a running pga (> 2.5 mA) and the final output CM is within 20 mV of 0.60 V; tests/test_measure.py `test_post_startup_dead_bias_fails_the_row`; the [[fault]] tests/faults/startup_slip.patch (injector on the wrong node) is caught by spec:startup | fixed: faults check passes (the planted slip fails spec:startup at tt, CI run) |
| 3 | Offset sigma only at tt, worst at cold | `make offset-corners`: 30 seeds at every corner (sign-off runs the sampled row at tt) | the case holds: 5.6 (tt), 6.3 (ss_cold), 5.5 (fs_hot), 7.0 (sf_hot), 7.3 mV (ff_cold). Still open (pending) |
| 4 | Follower headroom budget leaves out the input swing | ac bench's `m_fvs_src_v` at inp = 0.375 V (low-range peak) at every corner | the case holds: +0.010 V (tt), +0.002 (ss_cold), -0.131 (fs_hot), -0.108 (sf_hot): the worst case is hot, where the constant-gm law raises Vb and the overdrives. Still open (pending: function, gains, bandwidth, THD at the hot corners) |
| 5 | Trim step budget has no room for unit mismatch | I_u = iref/84 (I_u/G_m about 0.3 mV); trim bench at every corner (CI run); `make dac-carry` (30-seed mismatch run of the -1 -> 0 carry step, DAC alone) | centring done (step 0.62 mV at tt); carry step 0.99 x nominal, sigma 5.5 %, every seed monotonic; trim_step missed at fs_hot/sf_hot (0.83/0.84 mV) where the pga's G_m falls with the followers' headroom. Still open (pending) |
| 6 | One phase-margin figure covers two follower loops | fvs bench breaks follower A's and follower B's loop in turn, each loaded by its quad gate, and prints both and the lower as pm_deg | fixed: A 60.1 / B 58.7 deg at tt; at ff_cold A 55.9, B 49.0 (missed, pending) |
