# bw_lo: analysis

Row: bw_lo, at least 1000 MHz (ac bench). Best figure: 557 MHz at ss_cold (639 / 557 / 657 / 751 / 690 MHz at
tt / ss_cold / fs_hot / sf_hot / ff_cold, sign-off run of commit f6944d4, drawn core extracted).

- Each follower drives about 0.7 pF (the quad's gates, their area set by offset_sigma). The quad's G_m is the
  difference of follower B's and A's responses and rolls off near 0.8 GHz (make fvs-alone: the quad's current per
  volt of input at 0.85-1.06 GHz).
- The folding node (about 1.4 pF) sits near 1.06 GHz.
- The output pole, R_half,lo against the outputs' own 210-230 fF and the 164 fF load, sits near 0.64 GHz.
- With the outputs' own capacitance emulated at 70 fF and the folding pole removed the low range reaches 745 MHz
  at tt; 1.5 x the followers' current reaches 810 MHz at fs_hot at 6.58 mA of supply against the 6.0 mA row.
- A sweep of the followers' and the tail's current (make bw-current, docs/runs/bw_current.txt, schematic): the low
  range passes 1 GHz near 1.4 x at tt (about 7 mA) and 1.5 x at ss_cold (1029 MHz, 7.8 mA).

Doubling the speed of all three poles needs about twice the quad's K at the same overdrive (twice the tail, about
8 mA against the 6.0 mA supply row) or twice Vb (the hot headroom of DR-16). Out of reach of this architecture
within the supply and headroom rows.
