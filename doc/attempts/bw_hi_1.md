# bw_hi, attempt 1: the first cut

Row: bw_hi, -3 dB bandwidth of the high range, at least 450 MHz (ac bench).

Built: the first cut of the whole pga at transistor level, schematic cells (as bw_lo_1.md).

Run: ac bench, schematic: 536 MHz at tt, 341 MHz at fs_hot.

Why it missed: at the hot corners at 1.14 V the followers' stack left saturation (design review DR-11, DR-16);
holding the headroom took Vb down and with it the quad's G_m, while the high range's output pole needs the most
G_m of any row.
