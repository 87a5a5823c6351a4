# bw_hi, attempt 2: the load's second round

Row: bw_hi, at least 450 MHz (ac bench).

Built: pga_load's second round for bandwidth: source fingers halved and a faster folding node (design notes 43).

Run: quad and load alone with ideal gate drive (benches/runs/load_alone.sp, schematic): 332 MHz at tt.

Why it missed: the high range is set by its output pole, and the faster folding node took the P-side stack out of
saturation at fs_hot and sf_hot, so the round was not kept as built.
