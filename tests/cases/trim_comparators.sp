behavioural comparators with known offsets and trim steps for the trim search
* Comparator 0 trips 3.3 mV high and comparator 1 7.1 mV low, with trim steps of 2 mV and 1 mV.
vp0 p0 0 dc 0.65
vn0 n0 0 dc 0.65
vp1 p1 0 dc 0.65
vn1 n1 0 dc 0.65
vt0_5 t0_5 0 dc 0
vt0_4 t0_4 0 dc 0
vt0_3 t0_3 0 dc 0
vt0_2 t0_2 0 dc 0
vt0_1 t0_1 0 dc 0
vt0_0 t0_0 0 dc 0
vt1_5 t1_5 0 dc 0
vt1_4 t1_4 0 dc 0
vt1_3 t1_3 0 dc 0
vt1_2 t1_2 0 dc 0
vt1_1 t1_1 0 dc 0
vt1_0 t1_0 0 dc 0
bm0 m0 0 v = (v(t0_5) > 0.6 ? 1 : -1) * (16*(v(t0_4) > 0.6) + 8*(v(t0_3) > 0.6) + 4*(v(t0_2) > 0.6) + 2*(v(t0_1) > 0.6) + (v(t0_0) > 0.6))
bm1 m1 0 v = (v(t1_5) > 0.6 ? 1 : -1) * (16*(v(t1_4) > 0.6) + 8*(v(t1_3) > 0.6) + 4*(v(t1_2) > 0.6) + 2*(v(t1_1) > 0.6) + (v(t1_0) > 0.6))
bq0 q0 0 v = v(p0) - v(n0) > 3.3m + 2m*v(m0) ? 1.2 : 0
bq1 q1 0 v = v(p1) - v(n1) > -7.1m + 1m*v(m1) ? 1.2 : 0
.end
