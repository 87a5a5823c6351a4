* Bench drivers of the logic pins: the signed trim word w (two's complement on trim[5:0]) and rng,
* as ideal 0 / vh levels.
.subckt word_pins t0 t1 t2 t3 t4 t5 vss w=0 vh=1.2
.param u={w<0 ? w+64 : w}
Vt0 t0 vss {vh*(floor(u/1)-2*floor(u/2))}
Vt1 t1 vss {vh*(floor(u/2)-2*floor(u/4))}
Vt2 t2 vss {vh*(floor(u/4)-2*floor(u/8))}
Vt3 t3 vss {vh*(floor(u/8)-2*floor(u/16))}
Vt4 t4 vss {vh*(floor(u/16)-2*floor(u/32))}
Vt5 t5 vss {vh*(floor(u/32)-2*floor(u/64))}
.ends word_pins
