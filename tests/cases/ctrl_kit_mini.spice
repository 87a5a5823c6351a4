* reduced kit cell file for the converter's tests: the port orders here differ on
* purpose from the real kit (sg13g2_inv_1: A VSS Y VDD), so a converter that assumes
* an order instead of reading it gives a different line. No tie cells in this file.
.subckt sg13g2_inv_1 A VSS Y
+ VDD
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
.ends
.subckt sg13g2_nand2_1 B Y A VDD VSS
.ends
