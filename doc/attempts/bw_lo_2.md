# bw_lo, attempt 2: folded flipped followers

Row: bw_lo, at least 1000 MHz (ac bench).

Built: pga_fvs as flipped followers with their x node folded, in two rounds: first with a dominant pole at x
(design notes 26), then with x made low-impedance at high frequency by an rppd R_x and a gate capacitor (design
notes 37).

Runs: ac bench, schematic. First round 179 MHz at tt (the dominant pole at x limits the followers above their
loop's crossover); second round 690-719 MHz at tt.

Why it missed: each follower drives the quad's gates (about 0.7 pF, sized by offset_sigma); the quad's G_m, the
difference of follower B's and A's responses, rolls off near 0.8 GHz, and the load's folding node and output
pole follow it.
