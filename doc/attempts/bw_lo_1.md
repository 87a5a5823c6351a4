# bw_lo, attempt 1: the first cut

Row: bw_lo, -3 dB bandwidth of the low range, at least 1000 MHz (ac bench).

Built: the first cut of the whole pga at transistor level, schematic cells: plain PMOS source followers biased by
the constant-gm core, the quad at the plan's sizes with Vb about 0.2 V, the rppd loads.

Run: ac bench, schematic: 1002 MHz at tt, 604 MHz at fs_hot.

Why it missed: at the hot corners at 1.14 V the followers' stack left saturation (the large Vb and |Vtp| took the
headroom), so the followers' pole fell with their output resistance (design notes, DR-11 and DR-16 in the design
review). Holding the headroom needed a smaller Vb and folded followers (attempt 2).
