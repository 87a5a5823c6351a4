# bw_hi: analysis

Row: bw_hi, at least 450 MHz (ac bench). Best figure: 251 MHz at ss_cold (252 / 251 / 254 / 267 / 262 MHz at
tt / ss_cold / fs_hot / sf_hot / ff_cold, sign-off run of commit f6944d4, drawn core extracted).

- The high range is set by its output pole: R_half,hi against the outputs' own 210-230 fF of capacitance and the
  164 fF load, about 0.37 pF a side.
- Gain 5 into about 0.37 pF at 450 MHz needs about 5.3 mS of effective G_m against 2.8-3.1 mS here (the quad's
  G_m of 3.7-4.1 mS times a fold ratio of 0.76-0.82).
- With the outputs' own capacitance emulated at 70 fF and the folding pole removed the high range reaches 488 MHz
  at tt alone.
- From 1 to 2 times the followers' and tail current the high range stayed within 243-259 MHz (make bw-current,
  docs/runs/bw_current.txt, schematic): it does not follow the current, since the output pole holds it.

Reaching 450 MHz needs about 1.8 times the effective G_m at the same load resistance, which is about twice the
quad's K at the same overdrive (twice the tail, beyond the 6.0 mA supply row), or a smaller output capacitance
than the switch, the loads and the fold's drains allow. Out of reach of this architecture within the supply row.
