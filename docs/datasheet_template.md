# pga: differential programmable-gain amplifier, IHP SG13G2 (datasheet)

A fully differential programmable-gain amplifier for the receive path of an optical-link transceiver, between
the transimpedance stage and the equalizer: 2 V/V or 5 V/V by one pin, sg13_lv devices only, 1.14-1.26 V,
-40..85 C. Its transconductor is a bias-offset cross-coupled quad (I_oD = 2 K Vb ViD) driven by two matched
pairs of PMOS followers whose Vsg difference is the floating source Vb; a constant-gm beta multiplier with an
rppd resistor biases the followers, so that the gain follows a resistor ratio. A folded output with rppd loads
and a range switch, a common-mode loop that sets the outputs to twice the input common mode, and a signed
6-bit current DAC that trims the offset complete it.

Status: not every row of the specification is met; the rows that miss are listed with their figures in the
table below and in signoff/pending. Every figure here names its run and source. The tables and the plots
marked "generated" are written by scripts/datasheet.py (`make datasheet`) from the sign-off run
(`signoff run signoff/pga.toml`, the run CI makes) and from `make model-records`; the rest of this text is
docs/datasheet_template.md.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| vdd, vss | supply | 1.14-1.26 V | supply and ground; the supply current is given under the operating conditions |
| inp, inn | input | common mode 0.30 V (from the transimpedance stage), differential up to +-150 mV (low range) or +-60 mV (high range) for 600 mVpp out | differential input; gates only (the followers), no DC current |
| outp, outn | output | common mode 0.60 V (2 x the input common mode, set by the CMFB with an rppd ratio), 600 mVpp differential | differential output; the load assumed below |
| iref | input, current | 100 uA pushed into the pin from vdd; the pin sits near 0.44-0.52 V (into an NMOS diode) | reference of the trim DAC only (I_unit = iref / 84); the amplifier biases itself |
| rng | input, CMOS | 0 / vdd; open reads 0 | 0: low range (2 V/V, the range switch closed), 1: high range (5 V/V) |
| trim[5:0] | input, CMOS | 0 / vdd; open reads 0 | signed offset-trim word w, -32..+31, two's complement; +31 shifts the input-referred offset up by about 19 mV, -32 down by as much |

Every logic pin has a weak pull-down (about 1 uA when driven high, cells/pga_pins.spice): an open word reads 0
and an open rng the low range. The logic (rtl/pga_ctrl.sv, mapped to the kit's cells) is combinational: the word
reaches the DAC in offset binary, d = w + 32, with complements; rng reaches the switch as sel / sel_b.

## Operating conditions

| quantity | range |
|---|---|
| supply | 1.14 .. 1.26 V |
| temperature | -40 .. 85 C |
| input common mode | 0.30 V |
| source | 50 ohm on each input (the benches' sources) |
| load on each output (assumed) | 150 fF plus one gate of the equalizer's input pair (sg13_lv NMOS, 6.8 um / 0.2 um, 8 fingers): {{LOAD_FF}} fF in all at tt (the model bench's loaded and unloaded output impedances at 10 MHz; about {{EQ_FF}} fF of it the equalizer pair) |
| corners judged | tt (1.20 V, 27 C), ss_cold (ss, 1.14 V, -40 C, R and C high), fs_hot (fs, 1.14 V, 85 C, R and C low), sf_hot (sf, 1.14 V, 85 C, R low, C high), ff_cold (ff, 1.26 V, -40 C, R high, C low) |

The supply current is the IP's alone, idle, with both inputs at 0.30 V, trim word 0 and the low range. The first
column is the idd row (1.20 V and 27 C with each corner's process, the idd bench's sum of the block supplies);
the second is the start-up bench's current 15 us after the supply ramp at the corner's own supply and
temperature, less the 0.1 mA trim reference that the bench feeds from vdd. Both are transistor runs of the
sign-off (pga_quad and pga_fvs extracted, the rest schematic).

{{SUPPLY}}

## Block diagram

```
 inp -50R->+-----------+ ga_p gb_p +----------+ fp,fn    +--------------+ outp -+- 150 fF + equalizer pair
 inn -50R->| pga_fvs   |---------->| pga_quad |--------->| pga_load     | outn -+- 150 fF + equalizer pair
  (0.30 V) | 4 folded  | ga_n gb_n | 4 NMOS   | (~0.95 V)| PMOS sources |   |
           | flipped   |           | (16 units| <--------| (tail part + |   +--> pga_cmfb: outputs/2 against
           | voltage   |           | drawn) + |  steers  | V/R fold     |   |    the input CM (vcmi)
           | followers |           | tail     | 1..32 I_u| part), fold  |<--+--- vctl (steered sinks)
           | (drawn)   |           +----------+ pga_     | cascodes,    |<------ vcmi (fold reference)
           +-----------+                ^ itail trimdac  | NMOS sinks,  |
                ^ const-gm        +-----+------+  ^ iref | rppd R_L,    |
                +-----------------| pga_bias   |  |      | range switch |
                                  | beta mult. |--+------| (isolated    |
                                  | + start-up |  itailp,| NMOS + PMOS) |
                                  +------------+  itailn +--------------+
 trim[5:0], rng --> pga_pins (weak pull-downs) --> pga_ctrl (kit cells) --> d/db[5:0] (DAC), sel/sel_b (switch)
```

pga_quad and pga_fvs are drawn (layout/pga_quad.py, layout/pga_fvs.py: the kit's PCells placed by KLayout
scripts, DRC clean in the kit's deck, LVS matched by Magic and netgen) and every bench simulates their
extraction. Every point of their N+ active is within 20 um of a substrate tie (LU.b read for each part of the
active by layout/tie_reach.py in `make layout`): at most 10.1 um in pga_quad and 12.1 um in pga_fvs. The other
blocks are simulated from their schematics with estimated wire loads (cells/pga_top.spice).

![pga_quad](plots/pga_quad_layout.png) ![pga_fvs](plots/pga_fvs_layout.png)

## Specification: every row at every corner (generated)

Run: `signoff run signoff/pga.toml` (`make signoff`, the command that CI runs) on commit 7fc181c, the circuit of this
datasheet. Source: "transistors" means the whole pga
at transistor level with pga_quad and pga_fvs extracted from their layouts and every other block schematic;
the sign-off tool's own table labels these runs "schematic" because not every block is drawn. Trim: "before"
is trim word 0. The idd row is at 1.20 V, 27 C with each corner's process. Stretch rows gate nothing.

{{ROWS}}

## The Verilog-A model (generated)

model/pga.va (OpenVAF, continuous-time only) is pin for pin with the transistor pga: a differential input with
its offset and the trim word's shift (w I_unit / gm_trim), two poles per range, the quad's cubic, the
transconductance into each output's resistance and own capacitance, the output common mode at twice the input
common mode; rng and trim[5:0] act through smooth thresholds at vdd/2; the supply draws idd, iref loads ri_ref.
Not modelled: noise, supply rejection, start-up, even-order terms, the followers' slow doublet (about 2 % near
50 MHz). The model bench (benches/model.py) takes the parameters at each corner from runs of the transistors
(the extracted core) in the benches' environment, writes them into its run folder, and compares the model with
the transistors at 100 MHz in the high range (row model_gain); im3 is the model's two-tone figure. Parameters
at each corner (params.txt of each corner's model run; vos is the systematic offset of the schematic without
mismatch, most of it the DAC's half step at word 0):

{{MODEL}}

## Plots (generated)

Gain against frequency in both ranges at the five corners (ac bench, transistors, before trim):

![gain](plots/ds_gain.png)

THD at 50 MHz against the differential output amplitude, the model with the transistors' points beside it
(tt, before trim; {{RECORDS}}):

![thd](plots/ds_thd.png)

Trim transfer: the input-referred shift of each word against word 0 (trim bench, high range, transistors):

![trim](plots/ds_trim.png)

Offset of the 30 fixed seeds at each corner before trim (offset bench, high range, transistors; sigma
tt / ss_cold / fs_hot / sf_hot / ff_cold {{OFFSET_SIGMA}} mV):

![offset](plots/ds_offset.png)

The common-mode loop (low range) and follower B's local loop, each broken by Middlebrook's two injections
(cmfb and fvs benches, transistors):

![loops](plots/ds_loops.png)

## Bad inputs

Each run once with its behaviour recorded; schematic cells (no extraction) through scripts/run_deck.py, before
trim unless the words are named. Files in docs/runs/.

- **iref open** (`make iref-open`, benches/runs/iref_open.sp, five corners; docs/runs/iref_open.txt): the trim
  has no effect (shift at +31 and -32 under 0.022 mV); the gain changes by no more than 1 % (high range, sf_hot
  -1.0 %), the bandwidth by no more than +1.3 %, the output common mode by no more than 2.6 mV; idd is 0.11 mA
  lower. The iref pin then sits within 2 mV of vss.
- **rng and the word left open** (`make dr9`, benches/runs/open_pins.sp, five corners; docs/runs/dr9_open_pins.txt):
  an open word reads 0 and an open rng the low range (gain 1.86-2.49 V/V over the corners, as with the pins
  driven); the pga's own pull-downs bring a pin from mid-rail below 0.12 V in 18-40 ns without pad capacitance
  (about 1.5 us with 1 pF on a pin, cells/pga_pins.spice); idd is that of the pins driven to 0.
- **The extreme trim words** (`make trim-extremes`, benches/runs/trim_extremes.sp, tt, fs_hot, sf_hot;
  docs/runs/trim_extremes.txt): words +31 and -32 in both ranges, the outputs centred by a DC input that stands
  for the part's own offset: gain within 0.3 % and the output common mode within 0.01 mV of word 0's; THD at
  600 mVpp, 50 MHz is 0.8-1.6 dB worse than at word 0 (low range -43.2 dBc at tt, -39.2 at sf_hot, -37.1 at
  fs_hot; high range -47.4 dBc or better). A part trimmed to its extremes misses thd_lo at sf_hot.
- **The supply at 1.14 and 1.26 V with a slow ramp** (`make slow-ramp`, benches/runs/slow_ramp.sp, 0 to vdd in
  1 ms, five corners: 1.14 V at ss_cold, fs_hot, sf_hot, 1.26 V at ff_cold; docs/runs/slow_ramp.txt): the bias
  starts at 0.48-0.59 V of supply and the pga is at its operating point when the ramp ends (bias current, idd
  and output common mode equal to the full-supply operating point's); no zero-current state was met.

## The logic and its flow

- Self-checking bench (benches/logic.py, benches/logic/pga_ctrl_tb.sv, Icarus): every word in both ranges
  against a reference model of the function, and a power-up test with the pins open as the pull-downs make
  them, on the RTL and on the gate netlist that the analog benches simulate; row logic_bench above.
- Stock flow (flow/, benches/flow.py): the kit's OpenROAD flow places and routes that same gate netlist
  (build/logic/pga_ctrl_mapped.v, 14 cells; no synthesis of its own, no port buffers), timed at the kit's slow
  (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty with a 5 % derate and a 5 ns virtual clock with 1 ns input and
  output delays; rows flow_violations, flow_slack_slow, flow_slack_fast above. The routed netlist is checked to
  be the simulated one.

## What is not met

Rows that miss at some corner in this run (generated): {{MISSED}}. Each is listed with its figures, its
recorded attempts and its reason in signoff/pending and docs/design-notes.md ("Rows still missed").

Inside the ranges, where no locked corner sits (`make crossings`, docs/runs/crossings.txt: transistors, before
trim), these fail as well: thd_lo at the typical process at 1.14 V, 85 C (-38.8 dBc), and at the slow and the
fast process at 1.14 V, 85 C with low resistors (-34.1, -39.6 dBc); gain_hi at the sf process, 1.26 V, 27 C
with high resistors (5.55 V/V); and at the fast process, 1.14 V, 85 C, low resistors, the output common mode
sits 22 mV under 0.60 V (the start-up row allows 20 mV). Each is listed in signoff/pending.
