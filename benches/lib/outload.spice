* Output load of the pga in every bench: 150 fF on each output and the next stage's input pair
* (benches/lib/eq_pair.spice) across both. The pair runs from its own bench supply veq, so the
* pga's supply current holds the pga alone.
.subckt outload outp outn vss
Cp outp vss 150f
Cn outn vss 150f
Xeq outp outn veq vss eq_pair
Veq veq vss 1.2
.ends outload
