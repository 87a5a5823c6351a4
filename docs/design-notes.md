# Design notes

Each design failure met while building the pga, with its cause and its fix. Figures are from the
schematic (kit models, no layout) at the corner named; "run" names the deck or command that made them.

## Core (pga_fvs, pga_quad, pga_load, pga_cmfb)

1. **Output common mode at 0 V on the first operating point.** Cause: the fold cascodes' gates were drawn
   on a net (`vbc`) that nothing drove; the cascode-bias string ended on another node. Fix: the gates sit on
   the string's node `ibc`.
2. **Fold current a difference of unrelated currents.** The PMOS sources at fp/fn carried a constant-gm
   current while the quad's tail follows a constant overdrive, so the fold current (sources less half the
   tail) was 0.24 mA at ss_cold and 1.0 mA at sf_hot (opdump run at the five corners). Fix: pga_bias gives
   the tail's own reference current as a sink (`itailp`) and a source (`itailn`); the PMOS sources mirror it
   (0.7 x the tail: half the tail plus a 0.2 x fold current) and so do the output sinks. Fold current after:
   0.47 mA (fs_hot) to 0.97 mA (ff_cold), 0.61 mA at tt.
3. **PMOS source mirror 10 % low.** The sources sit at Vsd 0.3 V against the diode's 0.52 V (channel-length
   modulation at L = 0.2 um), and the outputs fell to 0.52 V with vctl at its floor. Fix: ratios raised to
   the simulated value; the CMFB's steered part (about 40 % of the sinks) takes up the rest.
4. **Gain 20 % low: output resistance.** Uncascoded NMOS sinks (L = 0.5 um) had r_o of about 5 kOhm in
   parallel with R_half = 1.3 kOhm (operating-point gds, tt). Fix: L = 1 um sinks with NMOS cascodes.
5. **Cascoded sinks in triode.** The cascode gate came from a 0.6u/1u diode at 10 uA (0.58 V), leaving the
   sinks' drains at 0.03 V. Fix: a weaker diode (0.4u/1.5u), 0.71 V, sinks' drains at 0.13 V.
6. **Fold cascode output resistance.** At L = 0.13 um the cascode's intrinsic gain (about 9) left about
   6.7 kOhm at the outputs. Fix: L = 0.15 um (48u), and the output loads recalculated.
7. **Fold-node headroom moved with mobility.** fp = vdd - I*R_c with a constant-gm I put the sources' Vsd
   at 0.16 V (ss_cold) and 0.33 V (fs_hot) while their overdrive, which follows the tail, hardly moves.
   Fix: I_c is half constant-gm (~1/(beta*R)) and half a copy of the tail reference (~beta*R); the drop is
   now 0.20 to 0.28 V over the corners.
8. **THD in the low range.** With 0.45 mA of fold current against a 0.34 mA peak signal current the fold
   cascode nearly cut off at the peak: -36.8 dBc at tt (in-circuit 50 MHz transient). Fix: fold current
   0.6 mA and more (item 2): -38.2 dBc. The quad alone gives about -42.5 dBc at this tail and Vb
   (scripts/quad_thd_sweep.py); the limit is the quad's linear range at the low-range peak (DR-1), still
   open (signoff/pending).
9. **Follower loops unstable.** The super source followers' local loops crossed at 1.2 GHz with 23 deg (A)
   and 39 deg (B) of margin (loop broken at the shunt's drain, tt). A 250 fF MIM at each x node gave 67/83
   deg but the low-range bandwidth fell to 567 MHz: above the loop's crossover a follower is a plain source
   follower, pole gm1/C_load, and follower B's gm1 is low (0.3 V overdrive). Fix: weaker shunts and less
   shunt current (50 uA): A 2u/0.25u with a 75 fF MIM at x, B 0.75u/0.25u with none. fvs bench at tt:
   60 deg (A), 58.5 deg (B), low-range bandwidth 1.0 GHz.
10. **Follower A near triode.** A 1u shunt at 50 uA sits at Vgs 0.62 V, leaving M1A 0.14 V of Vsd (THD of
    the follower 1.3 %). Fix: A's shunt 2u (x at 0.53 V).
11. **CMFB margin.** First compensation (1 pF MIM on vctl, series rppd of 2.1 kOhm) gave 55 deg at a
    14 MHz crossover (cmfb bench, tt). Fix: the series rppd at 10u/0.5u (5.2 kOhm) puts the zero below the
    output common-mode pole: 73 deg.
12. **Offset: the kit's mismatch of L.** The first cut read 7.7 mV sigma (30 seeds, tt) against the 3.8 mV
    that the area (Pelgrom) budget gave. The kit's mismatch library also draws L with a 2 nm sigma and W
    with 4 nm on every device: 0.8 % of current at L = 0.25 um. The per-device run (make dr3) showed the
    followers' current sinks (2.8 mV each for B: an I1 error moves Vsg by (ov/2)*dI/I), the fold sources'
    L term (1.6 mV each) and the quad (2.0 mV each for M1/M3) on top. Fix: follower sinks at L = 2 um and
    0.3 V overdrive, fold sources at L = 0.35 um: 5.4 mV sigma (30 seeds, tt). The quad's area is held by
    the followers' bandwidth (a 41u/0.45u quad dropped the low-range bandwidth to 923 MHz); still open.
13. **Follower B loop after the sink change.** The L = 2 um sinks raised r_x and the loop's crossover to
    830 MHz (50 deg). A MIM at x cost the bandwidth again (item 9). Fix: B's shunt from 1u to 0.75u.

## Benches

14. **The top bench sampled a pga that had not started.** On a 100 ns supply ramp the beta multiplier takes
    0.3-0.5 us to start (block runs); gains read 1.07 V/V with the outputs still rising. Fix: the signal
    starts at 1.5 us.
15. **THD at the wrong amplitude.** The amplitude from the small-signal gain gave 570 mVpp at the output
    (compression). Fix: one correction from a first transient; 596-599 mVpp analysed.
16. **ngspice control language.** `reset` deletes vectors, so values carried across runs go through `set`
    variables; `wrdata` writes a header only with `wr_vecnames` and one scale with `wr_singlescale`.

## Blocks by helpers (their runs in the block's file or check deck)

17. **pga_bias, u0 at ss_cold.** A single rppd string (u0 = r*(vdd - V_T)) lost 16 % at ss_cold. Fix: a
    three-node rppd network with a stacked-diode node: u0 = 0.196..0.206 V over the corners.
18. **pga_bias, start-up sense leaked.** The first sense stack drew 234 nA at ff_cold (3 % of I_B). Fix: a
    weak, threshold-gated pull-down of two 0.15u/10u devices: 13-30 nA.
19. **pga_bias, tail mirror below saturation at cold** (25-32 uA there). Fix: wider mirror and cascode,
    narrower cascode-gate diode.
20. **pga_trimdac, capacitance and saturation.** The first unit (0.8u/14u, switches up to 2 um) gave
    11.4 fF per output and no saturation margin at ss, 85 C. Fix: unit 1.0u/12u, switches at half width.
    No cascode fits under the 0.45 V trough; the DAC's capacitance exceeds 10 fF at ff_cold (12-23 fF).
21. **pga_ctrl, buffers on aliases.** Buffering straight after ABC gave 28 cells. Fix: `opt_clean -purge`
    before `insbuf`: 14 cells.
22. **pga_pins, pull-down strength.** A minimum-width device passed more than the square-law estimate
    (1.18 uA at L = 20 um). Fix: L = 24 um, 0.99 uA.
23. **eq_pair (bench load).** A 1 mA pair at a 0.60 V input common mode is about 40 fF per side; the plan
    budgets 15 fF. The copy keeps 15 fF (75 uA); see its file.

## Corners, mismatch and the drawn core

24. **A PMOS cascode under M1 can't free a flipped follower's x node.** A plain flipped follower ties M1's
    drain to x = vdd - Vsg_f, ~0.75 V at ff_cold (1.26 V), above inp_trough + |Vtp| (~0.6 V): M1 leaves
    saturation at the input trough. A PMOS cascode in series puts x below M1's drain, so the bound on x
    only tightens. Fix: folded: M1 drains into a low-impedance node d1 held by an NMOS sink, and an NMOS
    cascode folds the difference up to x (fed by a PMOS source), so d1 sits at ~Vgs of a sink unit and x
    floats at vdd - Vsg_f (cells/pga_fvs.spice, first round).
25. **Flipped followers' loops unstable.** Uncompensated, -31 deg (A) and -41 deg (B) near 640 MHz: the
    output (the quad's gate, ~0.5 pF) is the loop's second pole. Fix in the first round: a gate capacitor at
    x (100 / 200 um^2 of NMOS gate): 60-66 deg at every corner (fvs bench).
26. **The followers' bandwidth with a dominant pole at x.** Above the loop's crossover (70-140 MHz in the
    first round) each follower is a plain source follower, pole gm1/C_L: 379 MHz (A) and 241 MHz (B) at tt
    with the 80u/0.8u quad's ~0.5 pF gates, and the quad turns the two followers' outputs into current as
    gm_B*H_B - gm_A*H_A (gm_B/G_m ~ 2.4, gm_A/G_m ~ 1.4 at Vb = 0.125 V), so a phase difference between
    A and B is amplified: bw_lo 179 MHz at tt (ac bench; the ga/gb differential at 211 MHz: 28 and 40 deg
    of lag). Being reworked (the second round: a low-impedance x whose pole sits above the closed loop's).
27. **Cascode bias of the followers out of saturation hot** (-0.058 V, vc too high). Fix: Mv2 and Mc wider
    (weak inversion), Mv1 wider; then the sinks fell to 0.015 V at fs_hot (d1 too low) with Mv1 at four
    units: back to two. Mc at -0.022 V at ss, 85 C, 1.14 V (x too low): d1 lowered, Mf larger.
28. **pga_load: sinks in triode** (drains at 0.12 V; the sink cascode needed 0.59 V of Vgs under a 0.71 V
    gate). Fix: a weaker gate diode (0.3u/2u, 0.85 V) and a 20u cascode: drains at 0.21 V.
29. **pga_load: the fold passed 84 % of the signal** (the sources' output resistance ~0.95 kOhm near
    saturation against the cascode's 4.3 mS). Fix: loads sized on the quad-to-output transimpedance and a
    60u/0.13u cascode (5.3 mS): 86 %.
30. **pga_load: the fold current at ss_cold** was 0.479 mA against the 0.482 mA needed (1.5 x the peak signal
    current plus the DAC's share) with 54 fingers a side. Fix: 57 fingers.
31. **Range switch: the PMOS at a 0.6 V channel** gives about a fifth of the NMOS's conductance per fF
    (switch-alone deck), so it stays at 8u beside a 48u/0.35u NMOS in an isolation box: Ron 39-113 ohm
    over the five corners (docs/runs/switch_ron.txt).
32. **A deck parameter named `ln`** clashed with ngspice's logarithm and broke the kit's model expressions
    ("Undefined parameter [l]"). Fix: renamed.
33. **Layout of pga_fvs: everything on one PMOS net.** The kit's PMOS PCell draws some source/drain strips
    twice, which broke the script's strip alternation. Fix: one strip per x position, and the count is
    checked against ng + 1.
34. **Layout of pga_fvs: an output shorted to vdd through Metal3** where risers from the rows above and
    below crossed in a shared channel. Fix: a channel's lower half takes the row below, its upper half the
    row above.
35. **Layout of pga_fvs: DRC** (Metal2 minimum area of 0.3 x 0.3 pads, latch-up tie distances LU.a/LU.b,
    contact spacing at a ring corner). Fixes: 0.3 x 0.5 pads, ties in every NMOS row and three in the vdd
    row, a gap option in the ring helper.
36. **Layout of pga_fvs: coupling.** Buses 0.26 um apart put 76 fF on ga_p and 27 fF between xap and xbp
    and cost 2.6 deg of follower A's margin at sf_hot (fvs bench on the extracted block). Fix: 0.6 um apart:
    57 fF on ga_p, 1.4 deg lost, 25 % more area.
37. **The followers' second round: x made low-impedance at high frequency.** x is loaded by an rppd R_x in
    series with the 200u/2u gate capacitor (A: 8 squares, B: 5.4), so above the loop's crossover the
    capacitor's zero keeps x's impedance at R_x and the follower stays a flipped follower up to a few hundred
    MHz more; Mf 16u/0.13u (A), 32u/0.13u (B), Mp six units (60 uA). Follower -3 dB (own decks, schematic,
    quad gates as load): A 1.10 GHz, B 0.92 GHz at tt, 0.73-1.31 GHz over the corners; loops 65.5 / 66.7 deg
    at tt, >= 60.2 deg at every corner. Tried and dropped on the way:
    - x as an N:1 diode-connected mirror: N = 5 left 30 deg of margin, N = 3 reached only 0.92 / 0.82 GHz;
    - twice the fold-cascode current: no bandwidth gained (x's pole is set by Mf's gate and R_x, not by it);
    - a longer R_x: more bandwidth but the margin fell fastest in follower B;
    - follower B's M1 at six units (as A): the loop's margin broke (more gate load on x);
    - a peaking setting reaching 987 MHz for B: dropped for the peak it put in the passband;
    - the cascode bias device Mvb at -0.011 V at ss, 85 C, 1.14 V: widened.
38. **The plan's follower budget can't be met as written.** A source follower's pole is gm1/(2 pi C_L); with
    the quad's ~0.5 pF of gates a pole above 3 GHz needs gm1 of ~10 mS, several mA per follower against the
    0.1-0.15 mA the plan gives. The flipped follower's loop lifts the pole only up to its own crossover, so
    the followers (four, 0.71 mA in all at tt) end near 1 GHz, and the whole amplifier's bandwidth rows rest on
    the load's poles lying well above that (docs/design-review.md, DR-16).
39. **A follower's bandwidth read with one input driven is 3-7 % low.** Driving inp alone also moves the nodes
    the four followers share (the bias lines ibn, ibp, vc and the quad's common source), which cancel under the
    differential drive the pga gives them; with those nodes held by large capacitors the one-sided figures
    equal the differential ones (1.09 / 0.88 GHz against 1.08 / 0.87 at tt, scratch runs). Fix: the cell's
    bandwidth figures are the differential ones of benches/runs/fvs_alone.sp (docs/runs/fvs_alone.txt).
40. **Layout of pga_fvs, second round: joining columns at the block's side.** With each multi-channel net
    joined by a Metal3 column at the side, x carried 26-32 fF (xap-xbp 9 fF side by side) and ga/gb 51-55 fF;
    the loops' crossovers fell 11-12.5 % against the schematic. Fix: the cascode row moved between the follower
    rows and the vdd row (x stays local) and the columns drawn in Metal5 at the nets' own risers: x 12-14 fF,
    ga 46 fF, gb 36-37 fF (signoff extract); whole pga at tt, extracted block against schematic: bw_lo 690
    against 752 MHz, loops 67.9 / 71.0 deg against 67.5 / 70.7 (fvs and ac benches, tt).
41. **Layout of pga_fvs: a riser clash** (a tap riser 0.1 um from a vss riser on the same bus: M3.b, V3.b).
    Fix: the second riser joins the first in Metal3 with one Via3 array.
42. **The feedback devices' smallest current read one finger on the extracted block** (15.95 against 97.8 uA):
    Magic extracts each finger as its own device. Fix: the current is summed per output net before the
    smallest is taken (benches/post/headroom.py, with a test in both orders).
43. **pga_load, second round (bandwidth): the P-side stack out of saturation.** Source fingers halved (2.25 um
    at L = 0.35 um) and a 60u fold cascode reached quad+load 813 / 332 MHz (lo / hi, tt, load_alone with ideal
    gate drive; 640 / 288 in the first round), but at 1.14 V the low-range peak (output 0.75 V) leaves 0.39 V
    for a source and a fold cascode: at the peak the sources sat at -0.035 V, the fold cascodes at -0.074 V,
    the sinks at -0.021 V (fs_hot, sf_hot), the sources at -0.039 V at ss_cold with a fold ratio of 0.97, and
    the whole pga's gain fell to 1.58 / 3.36 V/V at ss_cold (ac bench, a snapshot of this round). Fix (third
    round): every margin >= 0 at the five corners (4.7-8 mV at fs_hot and sf_hot: the architecture's 30 mV
    given up there, written in the cell), paid in capacitance: C at fp 0.80 -> 1.38 pF, own C 90 -> 172 fF,
    quad+load 582 / 245 MHz at tt (docs/runs/load_alone.txt).
44. **pga_load: sources at L = 0.2 um in eight units** raised the output offset from 5.44 to 6.21 mV sigma
    (30 seeds, load_alone, tt: the kit's per-instance draw of L). Fix: L = 0.25 um in 16 units a side.
45. **pga_load: the fold reference's loop at 42 deg (ff_cold)** with its diode at ~1.4 x the replica: g's pole
    came down to the crossover. Fix: the diode at 4 x and a 30 x 30 um MIM: 67-84 deg over the corners
    (benches/runs/fold_loop.sp, docs/runs/fold_loop.txt).
46. **pga_load: smaller fixes of the third round.** Steered sinks at 5 um pulled vctl to 0.29 V and the rest
    common mode to 0.561 V at fs_hot (kept at 2.5 um); a 1:1 mix in the folding node's bias left the sources at
    -6 mV at ss_cold (2:1 toward the tail copy); XMfk without a cascode copied I_ref 13 % high at L = 0.2 um
    (cascode added); fold units at two fingers per I_ref sat 12 mV below the tail units (three); a shorter
    low-range segment cut the fold ratio to 1.08 (dropped); sources at three times the density with a 100 um
    cascode gave less high-range gain-bandwidth (861 against 909 MHz, sf_hot; rejected). Not run: a gain-boosted
    fold cascode (its booster would need ~2 mS a side to act above the folding node's pole) and the switch at a
    tap of R_hi (estimated 5.3 % gain_lo spread from Ron in series).
47. **CMFB margin after the load's third round: 38 deg at ff_cold** (45 at tt; cmfb bench). The outputs'
    own capacitance rose from ~125 to 210 fF and the common-mode node's pole fell to ~2-3 MHz, below the
    compensation zero (16 MHz). A larger R_z only raised the crossover (39 / 36 deg with 16 / 22 um), a smaller
    one at the same capacitor moved the zero up with it (34 deg). Fix: the zero moved down by the capacitor:
    70 x 70 um MIM with R_z 8 um: 60.9-76.4 deg over the corners (cells/pga_cmfb.spice).
48. **Gain spread over the corners: 1.88-2.51 V/V (low range) with the headroom held** (ac bench, signoff run
    before any servo): the quad's G_m times the load's R does not stay constant under the constant-gm law
    (follower A near weak inversion, B's longer L adds a fixed dVt to Vb), 16 % high at ff_cold. Tried: the Vb
    servo of the plan, pga_gmservo (commit 2c062b2: the G_m of a 1:64 replica quad on 1:8 / 1:9.5 replica
    followers held at 1/R_ref, R_ref of R_L's rppd units, through the followers' sink current, pga_fvs's ibn).
    Whole pga (signoff run of that commit with R_ref at 17.7 kOhm, drawn core extracted): gain_lo 2.00-2.18,
    gain_hi 4.52-5.21 V/V, both rows met; but the start-up row failed at fs_hot (no settled state in 10 us:
    1000 us read), the followers' loops fell to 51.7 / 45.1 deg at fs_hot / sf_hot (the servo raises their
    current hot), 8 of the 150 offset seeds found no operating point, idd rose to 6.2 mA at tt and 6.9 at the
    sf process, bw_lo at ff_cold fell from 634 to 354 MHz (the servo cuts the followers' current cold) and
    the top bench read 20.7 % at ss_cold (the servo had not settled 1.5 us after the ramp; ~3 us there, a
    scratch run). Removed from the wiring: its faults cost more rows than it met. On the way (its own runs):
    - the replica quad loaded by a PMOS mirror: its drains at vdd - Vsg (0.52 V at fs_hot), triode;
    - no floor on the ibn current: the servo latched at ~2 uA at ss_cold and ff_cold (a follower whose sink
      current falls below its source current breaks and reads a large Vb, "G_m too high");
    - the I_d sink on the mirror's diode (G_m error -5..+15 %); I_d copies at unequal drain voltages (2.8-4.7 %
      apart); a fold current from the tail law alone (mirror in triode hot); C_o at a third of its size
      (49 deg at ff_cold); R_ref of 18.5 kOhm (gain_hi 4.35 at ss_cold, where the load's high-to-low ratio is
      2.26 against 2.40 at tt).
    Open: servoing follower B alone, as the plan words it, cuts less current cold and moves less hot, but needs
    a separate bias node for B in the drawn pga_fvs; the start-up at fs_hot needs its cause found first.
49. **THD in the low range at fs_hot (-38.4 dBc) follows the supply** (thd bench at fs, 85 C, bcs: -38.3 dBc at
    1.14 V, -42.0 at 1.20 V, -44.2 at 1.26 V; scratch runs through scripts/run_deck.py): the load's P-side stack
    (source and fold cascode in 0.39 V at the low-range peak) and the output sinks at the trough, not the quad
    (quad alone at fs_hot -46.1 dBc, make dr17).

## Rows still missed: the attempts

Figures: whole pga, signoff runs (drawn core extracted where drawn), tt / ss_cold / fs_hot / sf_hot / ff_cold.

- **bw_lo (>= 1000 MHz), bw_hi (>= 450 MHz).** (1) First cut: 1002 / 536 MHz at tt, but Vb 0.2 V broke the
  hot corners' headroom (DR-11, DR-16). (2) Followers folded with a dominant pole at x (first round): bw_lo 179
  MHz at tt (note 26). (3) Followers' second round (x loaded by R_x and a gate capacitor, note 37): 690-719 MHz
  at tt; the load's second round (faster folding node) reached quad+load 813 / 332 MHz with ideal gate drive but
  left the P-side stack below saturation hot (note 43); the third round holds the headroom: bw_lo 623 / 534 /
  629 / 699 / 634 MHz, bw_hi 253 / 250 / 254 / 266 / 256 MHz (CI run). Analysis: the followers with the quad's
  ~0.5 pF of gates end near 1 GHz (the quad's current per volt of input: 0.85-1.06 GHz, make fvs-alone); the
  output pole R_half,lo x (own 210 + 164 fF of bench load) is ~0.64 GHz; in the high range gain 5 at 450 MHz
  into ~0.37 pF needs an effective G_m of ~6.4 mS against ~3.2 mS (3.9 mS x the fold's 0.81). Doubling G_m
  needs twice K (twice the tail at the same overdrive: ~8 mA against the 6.0 mA supply row) or twice Vb (the
  hot headroom of DR-16). Both rows are out of reach of this architecture within the supply and headroom rows;
  they stay pending with these figures (candidates for out_of_reach).
- **gain_lo (1.8-2.2), gain_hi (4.5-5.5), function (<= 10 %).** (1) First cut on the constant-gm law alone:
  1.36-2.59 (hot headroom, switch Ron). (2) Headroom and switch repaired: 1.88-2.51 / 4.47-5.91, function
  6.5-23.3 % (ff_cold: G_m x R 16 % high there). (3) The Vb servo (note 48): gains met at every corner
  (2.00-2.18 / 4.52-5.21) but start-up failed at fs_hot, the followers' loops fell to 45 deg and offset
  seeds failed; taken out. (4) Follower B's two-term law (note 63): gains met at the five corners, function
  10.5-10.8 % at ss_cold, fs_hot and sf_hot, gain 4.47-5.86 V/V inside the ranges. (5) Its three-term law (note
  70): the gain rows met at every supply and temperature crossing of tt, ss and ff; function 10.7 % at fs_hot
  alone (low range 1.83 V/V there). Pending with figure (5).
- **thd_lo (<= -40 dBc) at fs_hot.** (1) First cut -17.1 dBc (headroom). (2) Folded followers, the DR-17
  tail and the load's third round: -38.4 dBc; the quad alone there is -46.1 dBc (make dr17) and the whole pga
  reads -42.0 dBc at 1.20 V and -44.2 at 1.26 V (note 49): the load's stack at 1.14 V. (3) With the servo's
  higher Vb hot: -35.2 dBc. (4) Follower B's three-term law (note 70, lower Vb at the hot corners): -36.5 dBc
  at fs_hot, -38.9 at sf_hot, -41.4 at ss_cold (met); the typical process at 1.14 V, 85 C reads -38.8 dBc (make
  crossings). Pending with these figures.
- **offset_sigma (<= 5 mV) at ff_cold.** (1) First cut 7.3 mV at ff_cold (tt areas). (2) Areas set at ff_cold
  (DR-18: quad 64 um^2 a device as four drawn units, follower M1 36 / 39 um^2 as drawn units): 3.1-5.2 mV, the
  worst at ff_cold. (3) The load's sources at L = 0.25 um in 16 units a side instead of 0.2 um in 8 (the kit's
  per-instance draw of L: 5.44 -> 6.21 mV at the output with the latter, load_alone, note 44). Pending with the
  CI run's ff_cold figure; the per-group split is in docs/runs/dr3_offset_sensitivity.txt.
- **idd (<= 6.0 mA).** (1) First cut 5.43 / 5.82 mA (tt / sf). (2) Load's first round with the DR-17 tail and
  DR-19 fold part: 5.54 mA at tt. (3) Third round: 6.02 mA at tt, 6.47 (fs) and 6.61 (sf) at 27 C. Shares at
  tt: load 5.09 (the quad's tail ~4.0, the fold parts 2 x 0.58), followers 0.71, bias 0.16, CMFB 0.06. The
  plan's 5.3 mA had a 3.5 mA tail, 2 x 0.5 mA of fold and 0.5 mA of followers; each of the three is held where
  it is by another row (DR-17's -45 dBc quad alone has 0.5 dB left at ss_cold; the fold ratio is 1.10 at
  ss_cold against 1.0 needed; the followers' current is their bandwidth). Pending with these figures.
50. **Crossings** (make crossings, docs/runs/crossings.txt): at ff, 85 C, 1.14 V the start-up bench reads 1000 us
    because the settled output common mode is 0.5795 V, 20.5 mV under 0.60 V (the row's 20 mV): the CMFB's
    common-mode accuracy, 0.580 V already at fs_hot. Listed, not mended. The other crossing misses
    (gain spread, thd_lo at ss, 85 C, 1.14 V, bandwidth) are the pending rows' causes.
51. **Tooling met on the way.** The crossings' ac runs failed ("missing netlist cells.spice": the headroom
    measurement reads the devices from the netlist that ran, which run_deck does not write): crossings.py writes
    it, as the sign-off tool does. `make plots` stopped at the first sign-off sim (it exits non-zero when a row
    misses) and plots.py read the ac files as three columns after the ac bench gained the unloaded copy's two:
    the sims' exit is ignored there (plots.py fails on a missing file) and the files are read with both columns.

## The model, the logic and its flow, bad inputs

Figures: `signoff sim signoff/pga.toml model --corner tt` (pga_quad and pga_fvs extracted, the rest schematic,
before trim) unless a note names another run.

52. **The model's first form: one real pole in g, the output pole from z_u.** g = h / z_l (the transconductance
    into the output node) is not one pole: |g| is flat to 1 % up to 250 MHz while its phase falls to -33 deg,
    then rises 8 % near 630 MHz before a fast turn near 0.8 GHz (scratch deck at tt, schematic): a pole pair
    near 0.57 GHz with q 0.76-1.1, the followers against the quad's gates. One real pole fitted to it put the
    model's -3 dB points at 205 MHz (high range, transistors 250) and 343 MHz (low, transistors 700). Fix: g
    as a pole pair (model/pga.va: two poles per range, the output pole completed by the load).
53. **The fit's weighting.** Least squares of 1/g = a + b s + c s^2 weighs the high end of the band: the model
    read 1.1 % low at 1 MHz. The columns also differ by 1e16 in size (rcond cut them off: the pair came out
    nan). Fixed: the relative error a g (1 + b s + c s^2) - 1 is fitted (linear in a, ab, ac) with each column
    scaled to one; the band is 1 MHz .. 1.2 x the range's -3 dB frequency. Left in the error: the followers'
    slow doublet (|g| 2 % down near 60 MHz); the model reads +1.35 % at 100 MHz, high range, tt.
54. **The cubic from a DC sweep.** A DC sweep of the differential input stands for the low-frequency amplitude
    sweep (the nonlinearity is static at 50 MHz: the model's THD at 600 mVpp is -44.8 / -55.8 dBc against the
    transistors' -44.5 / -55.3 at 50 MHz, make model-records). A cubic fitted over +-91 mV (1.6 x that input, high range,
    schematic scratch deck at tt) predicts -51.2 dBc against -53.0 over the 600 mVpp input itself: the fit
    span is the 600 mVpp input, where the row is judged.
55. **A bench that can't measure under a fault is a crash, not a catch.** With the planted fold-cascode slip,
    the high range's gain fell to about 2 V/V at ss_cold, fs_hot and sf_hot, and the DC sweep's +-0.1 V no longer
    reached the 600 mVpp input: the bench exited 1 there. The sweep is now +-0.25 V (high) and +-0.4 V (low),
    enough at half the nominal gain.
56. **Candidates for the model's circuit fault.** The CMFB's sense resistor on outn typed l=3.8u (a decimal
    slip): the asymmetric sense lets the common-mode loop act on the differential output impedance (|z_u|
    6 % down by 63 MHz, a doublet near the loop's crossover) and model_gain read 3.70 % at tt: too close to the
    limit to stand as a catch. Both sense resistors on outp: 2.66 % (not caught). Chosen: one fold cascode of
    the matched pair typed 16u for 160u (tests/faults/load_cascode_width.patch): in scratch runs 74.9 % at tt, 15.7 % at
    ss_cold, 61.7 % at fs_hot, 42.4 % at sf_hot, 74.1 % at ff_cold (before the sweep's step went to 5 mV); the
    sign-off run's fault check: 74.3 % at tt, 16.3-74.3 % over the five corners.
57. **Runs outside sign-off need the kit's device models loaded.** scripts/model_records.py's first run failed
    ("Unknown model type psp103va"): sign-off's runs load the kit's OSDI models by its own start-up; the script
    now writes the run folder's .spiceinit as scripts/run_deck.py does.
58. **The stock flow's own synthesis is not the simulated netlist.** Left to itself the flow mapped 28 cells
    (inv_2, a buf_1 on all 21 ports, sel/sel_b from x1 buffers) against mk/logic.mk's 14: equal in function (a
    Yosys SAT check) but not what the analog benches simulate. The flow now routes build/logic/pga_ctrl_mapped.v
    with no port buffers, and benches/flow.py fails if the routed netlist differs from it. A first floorplan of
    a 140 um die left a 99.8 x 94.5 um core after the rows snapped, under the 100 um that the power ring wants:
    150 um die.
59. **The extreme trim words cost THD** (make trim-extremes, schematic): with the outputs centred by a DC
    input that stands for the part's own offset, words +31 / -32 give -39.2 dBc in the low range at sf_hot
    against -40.3 at word 0 (-43.2 against -44.4 at tt; fs_hot -37.1 against -38.3, already short at word 0).
    An ideal 36.7 uA differential current at the folding nodes in place of the DAC gives the same figures
    (-39.20 / -37.12): the imbalance that the quad then carries, not the DAC. The thd row at word 0 does not
    cover a part trimmed to its extremes; listed, not mended. Whether an offset from real mismatch costs the same
    was not run.
60. **Tooling of the logic bench and the flow.** The kit's Verilog cell models compile in Icarus 13 with about 70
    lines of "sorry: ifnone with an edge-sensitive path is not supported" from their specify blocks; Icarus
    ignores specify blocks by default, so the gate run is zero-delay (benches/logic.py keeps those lines in
    gate/iverilog.log). A released pin reads 0 at once in Icarus; in the circuit it takes up to 200 ns
    (tests/test_ctrl_cells.py). In this OpenROAD (STA 3.1) report_worst_slack has no corner option and the stock
    6_finish.rpt gives one worst slack over both corners: flow/corner_slack.tcl reports each corner apart
    (report_checks -scenes). The router writes an empty 5_route_drc.rpt when the route is clean: benches/flow.py
    reads an empty file as 0 and a missing one as a failure, and checks it against the router's own count.

## Gain law, supply and offset at every corner

Figures: schematic cells through scripts/run_deck.py or `signoff sim ... --schematic` where a note says so,
otherwise `signoff sim` with pga_quad and pga_fvs extracted; before trim.

61. **A replica G_m loop sets the gain with the replica's offset.** A loop holding a 1:64 replica of the quad
    (one 1.25u/0.8u device for each 80u/0.8u) on replica followers at G_m,r = 1/R_ref, acting on follower B's
    sink current, held the gain within 1.98-2.16 / 4.49-5.17 V/V over the five corners, started at every corner
    and at ss, 85 C, 1.14 V, and drew about 0.3 mA (make gmloop-replica, benches/runs/gmloop_replica.sp,
    docs/runs/gmloop_replica.txt; recorded on the cells before the bias law and the sinks' units, with the replica's
    B sinks at L = 2 um as the main ones were then; the deck now follows the main sinks' 2.5 um and was not rerun). Twelve mismatch seeds at tt gave gain_lo from 1.31 to 2.67 V/V. Cause: a
    replica device of 1 um^2 has sigma Vt 3.9 mV, and the quad refers it to its input by (u +- Vb/2)/Vb, so the
    replica's offset is about 15 mV against its 70-75 mV test voltage. A larger test voltage leaves the quad's
    square-law range (doubling it moved the nominal gain 15 %), a composite replica of series units (16 um^2 a
    device) halved the spread but lost the corner tracking (1.94-2.42 V/V), and a replica of the main quad's
    area costs its tail current. Fix: no loop. The gain is held by follower B's own bias law (note 63). The
    earlier servo's eight failed offset seeds came from the same replica.
62. **A cascoded bias core does not converge at ss_cold.** The beta multiplier with low-voltage cascodes on both
    legs and M2 in its own p-well moved gm1*R_B over the corners from a 16 % to a 7.4 % spread (benches/bias_check.sp,
    schematic), but the whole pga's operating point at ss_cold failed (gmin stepping, source stepping and the
    transient operating point) in the ac bench, with the extracted followers, after any small change of the bias
    (an 8 % wider copy of I_B was enough); tying the isolation box's n-well to ns, or M2's bulk to vss, moved the
    failure but did not remove it, and itl1 = 1000 did not help. Fix: the committed core kept (robust at every
    corner since the first cut); its ff_cold error is taken up by the bias law of note 63.
63. **Gain spread: follower B's current law.** G_m*R_L ran 1.88-2.51 V/V (low range) over the corners with both
    followers on one constant-gm current. Follower B's sinks now have their own diode (pga_fvs port ibnb) fed by
    pga_bias isrc_fvsb = 1.13 I_B less 0.06 of the tail reference: the tail law is strongest at the fast, cold
    corner, where Vb is otherwise too large, and weakest hot. With the low-range segment at 7.0 um (the high-to-low
    ratio 2.50-2.65) the gains read 1.82-2.09 / 4.53-5.45 V/V (run_deck, schematic). The gain's sensitivity to B's
    current is about 1.2 % per %, so the copy's width was set from runs, not from the law's first-order model: a
    2:1 narrower tail copy subtracted 10-15 % more than its width ratio.
64. **Supply.** The tail reference 15 % lower (the replica Mr 1.5u to 1.28u) took 0.6 mA off at tt and at the sf
    process (idd bench, schematic). It costs about 1 dB of thd_lo at fs_hot and sf_hot, where the tail per side
    also falls with the supply (1.40 / 1.50 / 1.60 mA at 1.14 / 1.20 / 1.26 V at fs, 85 C).
65. **thd_lo at fs_hot is the followers' distortion, not the load's headroom.** A transient of the thd bench at
    fs_hot with sensors at the quad's drains split the -37.4 dBc into the quad's output current (-38.8 dBc), the
    fold (+1.4 dB) and the output node (nothing); no P-side device left saturation over the cycle. The quad fed
    ideal sine gates reads -43.6 dBc, fed the recorded gates -39.0: follower B's differential output carries
    HD3 -55.7 dBc and a 2f common mode of 1.15 mV, which the quad multiplies by (u +- Vb/2)/Vb, and B's gain falls
    from 0.987 at 1 MHz to 0.958 at 63 MHz (the 0.97 dB passband dip), so the quad needs a larger input. Tried on
    the load: a folding node 10 mV lower (-37.52 dBc), fold cascodes 12 units a side (-37.87 dBc, 4-5 % bandwidth).
    Neither kept; the lever is follower B (its linearity near vdd and its 5-60 MHz droop).
66. **Offset: the units that the layout draws.** Follower B's sinks (one 95u/2u instance each) now 9 units of
    10u/2.5u and one 5u/2.5u a side, drawn interleaved; A's sinks 8 units of 10u/2u; the fold cascodes 10 units of
    16u/0.13u a side. L = 3 um for B's sinks left 23 mV of headroom at fs_hot (2.5 um: 38 mV). make dr3 at ff_cold:
    4.80 to 4.49 mV in all, B's sink share 1.60 to 1.33 mV each, the fold cascodes 1.23 to 0.48 mV.
67. **Extracted offset runs draw each finger.** The extraction gives every finger its own device (257 NMOS in
    pga_fvs), so the kit's per-instance draw of L and W falls on each finger of the extracted blocks, finer than the
    units that the layout draws; the offset row on the extracted core reads low against the schematic (3.82 against
    5.27 mV at ff_cold in one 30-seed pair, each within about 13 % from sampling alone).
68. **Layout of pga_fvs with its sinks in units.** The interleaved rows stretch each d1 bus across the row: d1 48 /
    40 fF to 63 / 60 fF (A / B), every follower loop still >= 60 deg. The block grew to 119 x 156 um.
69. **Tooling.** A bench whose supply current still rang at the end of the run read a settle time under the
    limit: post_startup now requires both signals inside their bands over the whole last 0.5 us. The isolation
    box's diodes needed an n-well node in the bias core (note 62). The sign-off's spice options gained itl1 and
    itl2 (the DC iteration limits, 1000 and 500) while the cascoded core was tried; they are kept and raise only the
    solver's iteration count.
70. **Gain inside the supply and temperature ranges.** The law of note 63 was set on the five corners, where tt
    sits at 1.20 V alone and ff at 1.26 V, -40 C alone; the gain bench at every crossing of 1.14 / 1.20 / 1.26 V and
    -40 / 27 / 85 C read 4.47-5.86 V/V (high range) at tt, ss and ff with typical passives, up to 6.01 with high
    resistors (scratch runs of the same deck). 0 V ammeters between the quad's drains and the
    folding nodes split the gain into the quad's G_m and the fold's transimpedance: at a fixed Vb the gain rose
    about 4 % per 120 mV of supply (G_m with the quad's Vds, the fold's share as the fold cascodes' Vds grows), and
    over temperature it peaked near 27 C (G_m falls hot faster than Vb rises; the fold's share rises hot). A re-fit
    of the two-term law could not cover the spread: the corners' own figures set its two weights. Fix: a third,
    supply-sensitive term. Follower B's current is now 1.238 I_B, less 0.189 of the v2 stack's current (a copy of
    Mb1, (vdd - v2)/R4, which rises with the supply) and 0.038 of the tail reference; the low-range segment is
    7.55 um. The weights came from a minimax fit of the gains at 52 crossings (tt, ss and ff at every supply and
    temperature crossing with typical resistors, ss and ff with the high ones, low resistors at the hot low supply
    and at 27 C, fs_hot, sf_hot), linear in the three widths about a first point (scratch runs, schematic cells,
    quad and followers extracted), with Vb at fs_hot and sf_hot no higher than before (167 and 174 mV against 176:
    thd_lo) and at least 72 mV at ff_cold (77 before: offset). Not kept: a share of rsil in each load and reference resistor (its +3100 ppm/K would cancel the hot fall:
    +-6.0 to 7.5 % at a 0.2-0.5 share), because the loads are rppd by the specification; an rppd current from vdd
    into a diode as the supply term (too strong at 0.5 uA, 13 % worst); fold cascodes of L = 0.15-0.18 um (1 % of
    the supply term, bandwidth lost). Left: the slow-NMOS, fast-PMOS process at 1.26 V, 27 C with high resistors,
    which no weighting of the three terms brings inside the window together with the hot corners.
71. **The top bench read ss_cold before it settled.** At ss_cold the bias starts about 1.0 us into the top bench and
    the output common mode is within 10 mV of its final value only at about 1.8 us; the square wave began at 1.5 us,
    so the low range's gain was read with the common mode still falling (0.69 to 0.65 V over its windows). The
    same held for the circuit before note 70. Fix: the stimulus and the range toggle 1 us later (2.5 and 2.59 us).
72. **Tooling.** The sign-off marked bw_lo and bw_hi as errors: the lock now names each attempt by a record file
    (doc/attempts/), and the copied limits still held the attempts as text. Fix: the limits copied again and the
    eight records written. results_table.py kept one figure a corner, the last read, so a row judged at several
    supplies and temperatures showed and judged only its last point; it now keeps them all, gives their span and
    judges each (tests/test_results_table.py).
73. **Layout of pga_quad: substrate ties (LU.b).** The ring alone left the two middle columns of the array's lower
    rows up to 24.0 um from a tie. The kit's deck passes an N+ region when any part of it is within 20 um, so DRC
    was clean, but the rule asks it of every part. Fix: a ptap1 strip, 0.30 um, in each of the three 1 um gaps
    where rows face each other with their source/drain edges, joined to the ring in Metal1; every quad row has one
    along it. layout/tie_reach.py reads the farthest point of N+ active from a tie in `make layout` and fails above
    20 um: 10.1 um in pga_quad (in the tail), 12.1 um in pga_fvs.
