* pga_trimdac: signed 6-bit offset-trim DAC, binary-weighted NMOS current-steering cells.
*
* Ports
*   vdd          supply pin of the cell's footprint; no device here needs it (diode, sinks and
*                switches are NMOS to vss; switch gates take their high level from d/db)
*   vss          ground, bulk of every device
*   iref         100 uA reference pushed into the pin from vdd; taken into the NMOS diode XMR
*   outp outn    the amplifier's output nodes (0.60 V common mode, 0.45..0.75 V swing)
*   d0..d5       offset-binary word d = w + 32 (d5 is the inverted sign bit), 0 / vdd
*   db0..db5     complements of d0..d5, 0 / vdd
*
* Function. Unit I_u = iref/84 = 1.19 uA. Cell k (k = 0..5) sinks 2^k I_u from outn when d_k = 1
* and from outp when d_k = 0: 63 I_u always flow (the output common mode does not move with the
* word). Differential sink current (from outn minus from outp) = (2d - 63) I_u = (2w + 1) I_u;
* word +31 pulls outn down most, a positive output shift.
*
* Matching. Every current device is built from fingers of one unit, W_u/L_u = 1.0u/12u (ng = 2^k,
* w = 2^k W_u), a single instance per cell (m copies would share one mismatch draw). Kit figures
* per device of total W, L: sigma(dVt) = 3.9 mV um/sqrt(WL), sigma(beta) = 0.5 %/sqrt(WL),
* sigma(W) = 4 nm. Unit at tt, 27 C: gm/Id = 6.7 /V (1.19 uA, Vgs = 0.49 V), so
*   Vt:   6.7 /V * 3.9 mV/sqrt(12) = 6.7 * 1.13 mV  = 0.75 %
*   beta: 0.5 %/sqrt(12)                           = 0.14 %
*   W:    4 nm / 1.0 um                            = 0.40 %
*   unit sigma = sqrt(0.75^2 + 0.14^2 + 0.40^2)     = 0.87 %  (limit 1 %)
* The -1 -> 0 carry (cell 5 against cells 0..4) then has sigma = sqrt(63*(0.75^2+0.14^2) + 6*0.40^2)
* = 6.2 % of its nominal 2 I_u step: monotonic with a wide margin. Gate area: 147 units x 12 um^2
* = 1764 um^2 (diode 84 units, cells 63).
*
* Why no cascode. The unit sits at vdss = 0.26 V (tt, 27 C) and about 0.31 V (85 C), read from
* the PSP model at 1.19 uA. Any device stacked in saturation above it needs about 0.1 V more and
* the output trough is 0.45 V, so the switch itself is the only device above the sink. A unit with
* less overdrive needs more area for the same 1 % (area goes as (gm/Id)^2).
*
* Switches. Minimum length; cells 2..5 at one current density (31.7 uA/um: w = 2^k I_u / 31.7
* uA/um), cells 0 and 1 at the minimum width. Gate at vdd, the on switch holds its sink's drain at
* 0.43..0.56 V (cells 3..0) at a 0.60 V output and 1.2 V. At a 0.45 V output and vdd = 1.14 V the
* sinks keep Vds - vdss >= 0.082 V at tt. Narrower switches would make that margin negative at
* 85 C; wider ones raise the on-side capacitance: through a switch in triode the output sees its
* sink's drain (about 0.8 fF per um of sink width, overlap and junction).
*
* Figures (benches/dac_check.sp, tt, 27 C, schematic):
*   I_d at words -32 -1 0 +1 +31, outputs 0.60 V: -74.62 -1.172 +1.173 +3.572 +74.62 uA
*   (ideal -74.98 -1.190 +1.190 +3.571 +74.98); full scale 0.995 of 63 iref/84
*   steps between adjacent words 0.925..1.008 x 2 I_u at 0.60 V (0.940..0.994 at 0.45 V,
*   0.923..1.013 at 0.75 V), monotonic at all three; full scale at 0.45 / 0.75 V: 0.986 / 0.998
*   capacitance per output at 1 GHz, outputs 0.60 V, 1.2 V: 2.4 fF with all cells on the other
*   side, 7.7 fF (word -1) and 8.6 fF (word 0) at the centre, 13.3 fF with all 63 units on it; it
*   grows with vdd (switches deeper in triode)
*   mismatch, mos_tt_mismatch, seeds 1..30 (one run each, `make dac-carry`,
*   docs/runs/dac_carry_mismatch.txt): carry step -1 -> 0 mean 0.992, sigma 0.055 of its nominal
*   value; smallest step of any word in any seed 0.79 x 2 I_u
*
* Layout intent: each switch pair sits beside its sink, so c0..c5 are short nets; the outp/outn
* runs across the array are the output nets' wire load (placed with pga_top).
*
.subckt pga_trimdac vdd vss iref outp outn d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5
* reference diode: 84 unit fingers, same W_u and L_u as the cells, so I_u = iref/84 by finger
* count alone (a diode at half the length and half the fingers, 7 um against 14 um, was
* measured 6..12 % off over corners). Vds = Vgs = 0.49 V, near the cells' 0.43..0.56 V.
XMR  iref iref vss vss sg13_lv_nmos w=84u l=12u ng=84

* cell 0: 1 I_u, one unit finger (0.87 % sigma, see header)
XMS0 c0 iref vss vss sg13_lv_nmos w=1u l=12u ng=1
* switches at minimum width: 1.19 uA at 7.9 uA/um
XMN0 outn d0  c0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMP0 outp db0 c0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* cell 1: 2 I_u, 2 unit fingers (0.58 % sigma)
XMS1 c1 iref vss vss sg13_lv_nmos w=2u l=12u ng=2
* minimum width: 2.38 uA at 15.9 uA/um
XMN1 outn d1  c1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMP1 outp db1 c1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* cell 2: 4 I_u, 4 unit fingers (0.39 % sigma)
XMS2 c2 iref vss vss sg13_lv_nmos w=4u l=12u ng=4
* 4.76 uA at 31.7 uA/um (the common density of cells 2..5)
XMN2 outn d2  c2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMP2 outp db2 c2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* cell 3: 8 I_u, 8 unit fingers (0.27 % sigma)
XMS3 c3 iref vss vss sg13_lv_nmos w=8u l=12u ng=8
* 9.52 uA at 31.7 uA/um
XMN3 outn d3  c3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP3 outp db3 c3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* cell 4: 16 I_u, 16 unit fingers (0.19 % sigma)
XMS4 c4 iref vss vss sg13_lv_nmos w=16u l=12u ng=16
* 19.0 uA at 31.7 uA/um
XMN4 outn d4  c4 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMP4 outp db4 c4 vss sg13_lv_nmos w=0.6u l=0.13u ng=1

* cell 5: 32 I_u, 32 unit fingers (0.14 % sigma: the Vt and beta terms fall as 1/sqrt(n),
* the 4 nm width term as 1/n)
XMS5 c5 iref vss vss sg13_lv_nmos w=32u l=12u ng=32
* 38.1 uA at 31.7 uA/um
XMN5 outn d5  c5 vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XMP5 outp db5 c5 vss sg13_lv_nmos w=1.2u l=0.13u ng=1
.ends pga_trimdac
