# bw_hi, attempt 3: the load's third round

Row: bw_hi, at least 450 MHz (ac bench).

Built: pga_load's third round, every device saturated at the low-range peak (design notes 43-46), pga_quad and
pga_fvs drawn and extracted.

Run: ac bench in the sign-off run, drawn core extracted: 253 / 250 / 254 / 266 / 256 MHz at tt / ss_cold /
fs_hot / sf_hot / ff_cold. With follower B's later bias laws (design notes 63 and 70): 252 / 251 / 254 / 267 /
262 MHz (sign-off run of commit f6944d4).

Why it missed: see bw_hi_analysis.md.
