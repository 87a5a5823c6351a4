# bw_lo, attempt 3: the load's third round

Row: bw_lo, at least 1000 MHz (ac bench).

Built: pga_load's third round, every device saturated at the low-range peak at every corner (design notes 43-46),
with pga_quad and pga_fvs drawn and extracted.

Run: ac bench in the sign-off run, drawn core extracted: 623 / 534 / 629 / 699 / 634 MHz at tt / ss_cold /
fs_hot / sf_hot / ff_cold. With follower B's later bias laws (design notes 63 and 70) the same bench reads
639 / 557 / 657 / 751 / 690 MHz (sign-off run of commit f6944d4).

Why it missed: the analysis (bw_lo_analysis.md): the followers into the quad's gates, the folding node and the
output pole each sit near 0.6-1.1 GHz; the second round of the load that made the folding node faster took the
P-side stack out of saturation at the hot corners.
