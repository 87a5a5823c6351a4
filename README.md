# pga: differential programmable-gain amplifier, IHP SG13G2

A fully differential programmable-gain amplifier for the receive path of an optical-link transceiver, between
the transimpedance stage and the equalizer. Gain 2 V/V or 5 V/V, selected by one pin (`rng`), at least 1 GHz of
bandwidth in the low range; sg13_lv devices, 1.14-1.26 V, -40..85 C. Input common mode 0.30 V, output common mode
0.60 V. Its transconductor is a bias-offset cross-coupled quad (I_oD = 2K*Vb*ViD) driven by two matched PMOS
follower pairs whose Vgs difference is the floating source Vb; a constant-gm beta multiplier with an rppd resistor
biases the followers, so the gain follows a resistor ratio; the quad's tail is held at a constant overdrive. A
signed 6-bit word trims the offset through a binary current DAC.

The whole circuit is at transistor level, with its core drawn: pga_quad and pga_fvs are laid out from the kit's
PCells by KLayout scripts (layout/), DRC clean in the kit's deck, every point of their N+ active within 20 um of a
substrate tie (LU.b, layout/tie_reach.py in `make layout`), LVS matched (Magic + netgen) and simulated from
their extraction in every bench; every other block is simulated from its schematic. A Verilog-A model
(model/pga.va) takes its parameters from the transistors at each corner and is compared with them; the control
logic has a self-checking Icarus bench with a power-up test and goes through the kit's stock OpenROAD flow. The
datasheet: [docs/datasheet.md](docs/datasheet.md).

Verdict of this commit: not releasable. The sign-off of the pga ends SIGNOFF OPEN, so every failed item is on the
pending list, and a release run (`signoff run signoff/pga.toml --release`) fails. The gain rows, the offset, the
supply, the trim, every loop, the start-up, the model and the logic are met at the five corners, and the gain rows
also at every supply and temperature crossing of the typical, slow and fast processes (gain_lo_span,
gain_hi_span). Open are the function row at fs_hot (10.7 % against 10 %), thd_lo at fs_hot and sf_hot and at the
typical process at 1.14 V, 85 C, three crossings of the ranges that no locked corner holds, and the two bandwidth
rows, which are locked as out of reach with their best figures. The drawn blocks' own
sign-offs (signoff/pga_quad.toml, signoff/pga_fvs.toml) end SIGNOFF PASS. `signoff/pending` lists each open item
with its figure, its attempts and its reason, and CI prints it.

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

| block | file | what it is |
|---|---|---|
| pga_bias | cells/pga_bias.spice | NMOS beta multiplier (rppd R_B), start-up, cascoded mirrors; constant-overdrive tail reference (u0 ~0.21 V + a constant-gm term) |
| pga_fvs | cells/pga_fvs.spice, layout/pga_fvs.py | per input, follower A and B as folded flipped voltage followers (x loaded by R_x and a gate capacitor); Vb = Vsg_B - Vsg_A ~0.12 V at tt; drawn |
| pga_quad | cells/pga_quad.spice, layout/pga_quad.py | four 80u/0.8u NMOS, each as four units in a common-centroid 4 x 4 array, and the tail (192 x its diode); drawn |
| pga_load | cells/pga_load.spice | folded output: PMOS sources (the quad's half tail + a V/R fold current from vcmi), PMOS fold cascodes, cascoded NMOS sinks (part steered by the CMFB), rppd loads, range switch at the loads' midpoint |
| pga_cmfb | cells/pga_cmfb.spice | rppd sense against 2 x the input common mode (vcmi), PMOS-input folded cascode, MIM + rppd compensation |
| pga_trimdac | cells/pga_trimdac.spice | I_u = iref/84, cells 1..32 I_u steered between the folding nodes fp/fn |
| pga_ctrl | rtl/pga_ctrl.sv -> cells/pga_ctrl.spice | offset binary d = trim ^ 100000 with complements, range select; mapped to kit cells (`make logic`, generated file) |
| pga_pins | cells/pga_pins.spice | ~1 uA pull-downs on trim[5:0] and rng: an open word reads 0, an open rng the low range |
| pga_top | cells/pga_top.spice | wiring and the estimated wire loads of the routes between blocks, included by the benches |
| model | model/pga.va | Verilog-A model (OpenVAF), pin for pin with pga_top: gain, two poles and the cubic per range, offset, trim, output resistance and capacitance, output common mode; parameters from the transistors at each corner (benches/model.py) |

## Results

Run: `signoff run signoff/pga.toml` (`make signoff`, the command that CI runs) on commit 7fc181c, this circuit: pga_quad and pga_fvs extracted from their
layouts, the other blocks schematic (the sign-off table labels the run "schematic" because not every block is
drawn). Every row is before trim except the function rows, which run the top bench at trim word +5, and the trim
rows, which sweep the words -32..+31. A start-up figure of 0 us means that the bias current and the output common
mode had settled by the end of the 10 us supply ramp. The table is docs/results_table.md, written by `make results-table` (scripts/results_table.py)
from that run's figures (CI prints its own wall time as its last line). Corners: tt (1.20 V, 27 C), ss_cold (1.14 V, -40 C), fs_hot (1.14 V, 85 C), sf_hot
(1.14 V, 85 C), ff_cold (1.26 V, -40 C); the idd row is at 1.20 V, 27 C with each corner's process; function_tt runs
at tt only; noise and im3 are stretch rows that gate nothing; gain_lo_span and gain_hi_span are the project's own
rows (signoff/pga.toml): the gain bench at 1.14 / 1.20 / 1.26 V and -40 / 27 / 85 C at the processes and passives
of tt, ss_cold and ff_cold, each cell the span of its nine figures. model_gain and im3 come from the Verilog-A model
(parameters from the transistors at each corner), logic_bench from Icarus and the flow rows from the kit's stock
OpenROAD flow (run once; the slow and fast Liberty corners are its own). The datasheet gives each row's source
and trim state: [docs/datasheet.md](docs/datasheet.md).

| row | limit | unit | tt | ss_cold | fs_hot | sf_hot | ff_cold | status |
|---|---|---|---|---|---|---|---|---|
| function_tt | <= 10 | % | 4.41 |  |  |  |  | met |
| function | <= 10 | % | 4.41 | 3.91 | 10.7 | 8.03 | 2.09 | missed at fs_hot |
| gain_lo | >= 1.8 .. <= 2.2 | V/V | 2.08 | 2.13 | 1.83 | 1.88 | 2.06 | met |
| gain_hi | >= 4.5 .. <= 5.5 | V/V | 5.27 | 5.1 | 4.63 | 4.66 | 5.14 | met |
| bw_lo | >= 1000 | MHz | 639 | 557 | 657 | 751 | 690 | missed at tt, ss_cold, fs_hot, sf_hot, ff_cold |
| bw_hi | >= 450 | MHz | 252 | 251 | 254 | 267 | 262 | missed at tt, ss_cold, fs_hot, sf_hot, ff_cold |
| thd_lo | <= -40 | dBc | -42.1 | -41.4 | -36.5 | -38.9 | -43.2 | missed at fs_hot, sf_hot |
| thd_hi | <= -40 | dBc | -55.4 | -53 | -49.2 | -48.8 | -56.9 | met |
| offset_sigma | <= 5 | mV | 2.95 | 3.71 | 2.45 | 2.42 | 4.68 | met |
| trim_pos | >= 15 | mV | 18.6 | 18.3 | 19.3 | 19 | 20.4 | met |
| trim_neg | <= -15 | mV | -19.2 | -18.9 | -19.9 | -19.6 | -21 | met |
| trim_step | <= 0.8 | mV | 0.608 | 0.6 | 0.63 | 0.621 | 0.669 | met |
| trim_monotonic | >= 0 | mV | 0.556 | 0.54 | 0.576 | 0.568 | 0.6 | met |
| cmfb_pm_lo | >= 55 | deg | 69 | 68.8 | 72 | 75.5 | 60.3 | met |
| cmfb_pm_hi | >= 55 | deg | 69.2 | 69 | 72.3 | 75.7 | 60.4 | met |
| fvs_pm | >= 55 | deg | 68.5 | 73.8 | 67 | 61.2 | 69.9 | met |
| startup | <= 5 | us | 0 | 0 | 0 | 0 | 0 | met |
| idd | <= 6.0 | mA | 5.43 | 5.01 | 5.86 | 5.98 | 5.06 | met |
| model_gain | <= 3 | % | 1.35 | 1.73 | 2.51 | 1.86 | 1.58 | met |
| noise (stretch) | <= 12 | nV/rtHz | 24.3 | 27.8 | 22.1 | 20.9 | 33.2 | missed at tt, ss_cold, fs_hot, sf_hot, ff_cold |
| im3 (stretch) | <= -45 | dBc | -54.9 | -52 | -50.8 | -50.3 | -56.3 | met |
| logic_bench | <= 0 |  | 0 |  |  |  |  | met |
| flow_violations | <= 0 |  | 0 |  |  |  |  | met |
| flow_slack_slow | >= 0 | ns | 2.09 |  |  |  |  | met |
| flow_slack_fast | >= 0 | ns | 2.04 |  |  |  |  | met |
| gain_lo_span | >= 1.8 .. <= 2.2 | V/V | 1.9..2.11 | 1.92..2.14 |  |  | 1.95..2.11 | met |
| gain_hi_span | >= 4.5 .. <= 5.5 | V/V | 4.79..5.36 | 4.8..5.44 |  |  | 4.98..5.42 | met |

What misses, in short (each with its attempts in docs/design-notes.md):

- Bandwidth, both ranges: out of reach of this architecture within the supply row, locked with its attempts
  (doc/attempts/). A
  sweep of the followers' and the tail's current (`make bw-current`, docs/runs/bw_current.txt, schematic) records
  what it would cost: the low range passes 1 GHz near 1.4 times the followers' and tail current at tt (about 7 mA
  of supply) and 1.5 times at ss_cold (1029 MHz, 7.8 mA), with the gain rising too, while the high range, set by
  its output pole, hardly moves (243-259 MHz).
- function at fs_hot (10.7 %): follower B's bias law (1.238 I_B less 0.189 of the v2 stack's current and 0.038 of
  the tail reference) holds the gain rows to 1.83-2.13 and 4.63-5.27 V/V at the five corners and within their
  windows at every supply and temperature crossing of tt, ss and ff; at fs_hot the low range sits at 1.83 V/V and
  the transient's settled gains about 2 % under the ac figures. A replica G_m loop was rejected by review: its
  replica's offset gives about 24 % sigma of gain (docs/runs/gmloop_replica.txt).
- thd_lo at fs_hot and sf_hot (-36.5, -38.9 dBc), and at the typical process at 1.14 V, 85 C (-38.8 dBc, `make
  crossings`): follower B's distortion, multiplied by the quad, with B's droop between 5 and 60 MHz; measured stage
  by stage in the design notes. At the fs process, 85 C, the figure follows the supply (`make thd-supply`,
  docs/runs/thd_supply.txt).
- Crossings of the ranges that no locked corner holds (`make crossings`, docs/runs/crossings.txt): thd_lo at the
  slow and the fast process at 1.14 V, 85 C, low resistors (-34.1, -39.6 dBc); gain_hi 5.55 V/V at the sf process,
  1.26 V, 27 C, high resistors; and at the fast process, 1.14 V, 85 C, the output common mode 22 mV under 0.60 V,
  which the start-up row allows 20 mV.

Supply current by block (idd bench, 1.20 V, 27 C, mA, tt / ss / fs / sf / ff process): load 4.49 / 4.19 / 4.79 /
4.87 / 4.23 (the quad's tail flows through the load's sources); followers 0.71 / 0.62 / 0.81 / 0.85 / 0.62; bias
0.165 / 0.146 / 0.183 / 0.185 / 0.153; CMFB 0.057 / 0.047 / 0.066 / 0.067 / 0.052; logic below 0.1 uA; in all
5.43 / 5.01 / 5.86 / 5.98 / 5.06. The datasheet gives the supply current at each corner's own supply and
temperature too.

### The drawn core

| block | area | sign-off (kind analog) | its own row, extracted, five corners |
|---|---|---|---|
| pga_quad | 3070.7 um^2 (sign-off's figure): 16 units of 20u/0.8u in a common-centroid 4 x 4 array with a dummy ring, the 96-finger tail beside it with a dummy beyond its diode, a substrate-tie ring and tie strips between the rows | signoff/pga_quad.toml: DRC clean, LVS matched, planted fault (a unit typed as its mirror twin) caught by LVS | quad_gm (3.4-5.2 mS): 4.13 / 3.73 / 4.49 / 4.47 / 3.85 mS |
| pga_fvs | 18647 um^2 (sign-off's figure): the followers' M1 units in a 2 x 2 common centroid of n-well islands tied to their outputs, dummies, the sinks as interleaved units, the x-node gate capacitors in four rows | signoff/pga_fvs.toml: DRC clean, LVS matched, planted fault (the cascodes' gates on the sinks' bias) caught by LVS | fvs_vb: 0.1213 / 0.0798 / 0.1623 / 0.1618 / 0.0841 V (0.06-0.23 V) |

![pga_quad layout](docs/plots/pga_quad_layout.png)
![pga_fvs layout](docs/plots/pga_fvs_layout.png)

Plots of the response: `make plots` (scripts/plots.py) from the ac and top benches at tt.

![ac response at tt](docs/plots/ac_tt.png)
![top bench at tt](docs/plots/top_tt.png)

### The model, the logic and its flow

- **Verilog-A model** (model/pga.va, compiled by OpenVAF; continuous-time only). The command bench model
  (benches/model.py) runs the transistors at each corner (the extracted core; .ac of the gain and of the outputs'
  impedances, a DC sweep of the input, operating points at words 0, +31, -32), fits the parameters, writes them
  into its run folder and simulates the model in the same environment: row model_gain is the high-range gain at
  100 MHz, model against transistors; im3 the model's two-tone figure. THD against amplitude and a long two-tone
  spectrum: `make model-records` (docs/runs/model_records.txt).
- **Logic bench** (benches/logic.py, benches/logic/pga_ctrl_tb.sv): every trim word in both ranges against a
  reference model of the function, and a power-up test with the pins open as the pull-downs make them, on the RTL
  and on the gate netlist mapped from it, in Icarus.
- **Stock flow** (flow/run.sh, flow/config.mk, benches/flow.py): the kit's OpenROAD flow places and routes
  pga_ctrl at the kit's slow and fast Liberty with a 5 % derate. The netlist that it routes is the one the analog
  benches simulate: build/logic/pga_ctrl_mapped.v (mk/logic.mk, 14 cells), with no synthesis of its own and no
  port buffers; benches/flow.py fails unless the routed 6_final.v has the same 14 instances, cells and
  connections (the fill cells are physical only). Left to its own synthesis the flow gave 28 cells (inv_2, a buf_1
  on all 21 ports, sel/sel_b from x1 buffers), equal in function but not the simulated netlist.
  cells/pga_ctrl.spice is written from that netlist by scripts/v2spice.py (Yosys's write_spice does not serve:
  the script's first lines say why).
- **Planted faults** ([[fault]] in signoff/pga.toml and the two drawn blocks' configurations): the start-up slip
  (tests/faults/startup_slip.patch, caught by startup), one fold cascode typed 16u for 160u
  (tests/faults/load_cascode_width.patch, caught by model_gain), the offset-binary mask with its 1 at the wrong end
  (tests/faults/logic_lsb_flip.patch, caught by logic_bench), and one layout fault in each drawn block (caught by
  LVS).

Design failures met and their fixes: `docs/design-notes.md`. The design review's findings and the runs that show
each: `docs/design-review.md`. Runs too long for CI (make targets, results in `docs/runs/`, failures too): the
followers alone (`make fvs-alone`), the load in its environment (`make load-alone`), the fold reference's loop
(`make fold-loop`), the load's start-up (`make load-startup`), the switch alone (`make dr12`), the quad alone at the
cell's Vb and tail (`make dr17`), the per-device offset sensitivity (`make dr3`), the crossings of the ranges that
no locked corner holds (`make crossings`), the bad inputs (`make iref-open`, `make dr9` for the open pins,
`make trim-extremes`, `make slow-ramp`), the model's records (`make model-records`).

## Set-up and use

The project needs, on the machine: ngspice 45, Yosys (with read_slang), the IHP SG13G2 kit under `$PDK_ROOT`,
Icarus Verilog (iverilog, vvp), OpenVAF, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, Magic and
netgen, KLayout (with its Python), Python 3 with numpy, pytest and matplotlib, and `signoff`, the project's
sign-off tool. `signoff` judges every row of the
specification; its last line is its verdict, and only a last line `SIGNOFF PASS` is signed off (`SIGNOFF OPEN`
means that all that failed is on the pending list `signoff/pending`).

Two commands do all set-up on a fresh machine:

    make sim     # the whole amplifier at the typical corner (top bench), through signoff
    make test    # the project's own tests (measurements, model bench, logic bench, flow reports, datasheet, wiring, cells)

Others: `make signoff` (every row at every corner), `make bench BENCH=ac CORNER=ss_cold`, `make logic`,
`make logic-bench`, `make flow` (build/flow), `make runs` (the design-review and bad-input runs listed above, with
dr1, offset-corners and dac-carry), `make model-records`, `make layout` (build/gds/), `make layout-png`,
`make results-table`, `make datasheet` (docs/datasheet.md and its plots from the last `make signoff`). CI is
`.ci/run`.

## Files

cells/ (one block a file), layout/ (KLayout scripts of the drawn blocks), model/ (Verilog-A), rtl/, flow/ (the stock
flow's configuration and script), mk/ (logic, layout), scripts/ (logic netlister, design-review runs, model records,
results table, datasheet), benches/ (plain ngspice decks; command benches fvs_loop.py, model.py, logic.py (with
logic/), flow.py; runs/ the design-review and bad-input decks; lib/ holds the output load, the equalizer pair copy,
the pin drivers and the split harness; post/measure.py the measurements), signoff/ (pga.toml, the locked
pga.limits.toml, pending), tests/ (cases/, faults/), docs/ (datasheet, design notes, review table, runs/, plots/).
