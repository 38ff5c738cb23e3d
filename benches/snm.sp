* Hold SNM bench of the 16T cell
* ----------------------------------------------------------------------
* snm.sp  Hold SNM butterflies of the 16T cell
* ----------------------------------------------------------------------
* Each storage node is forced in turn through a 1 mohm resistor while the
* other three hang on 1 Tohm, so one DC sweep traces one inverter's curve
* with the cell's own loading. The curves go to snm_<node>.dat in the run
* folder, and abbmatch.measure.snm reads them after the run.

Vdd   vdd  0  {vdd}
Vss   vss  0  0
Vwl   wl   0  0

* bit lines parked low by the idle write drivers
Vbl1  bl1  0  0
Vbl1b bl1b 0  0
Vbl0  bl0  0  0
Vbl0b bl0b 0  0

* search lines and match lines idle
Vsl   sl   0  0
Vslb  slb  0  0
Vml   ml   0  0
Vmlp  mlp  0  0

Xdut vdd vss wl bl1 bl1b bl0 bl0b sl slb ml mlp q1 q1b q0 q0b tcam_cell

* forcing network
Rq1   q1   fq1   1e12
Rq1b  q1b  fq1b  1e12
Rq0   q0   fq0   1e12
Rq0b  q0b  fq0b  1e12
Vq1   fq1  0  0
Vq1b  fq1b 0  0
Vq0   fq0  0  0
Vq0b  fq0b 0  0

.control
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
set top = $&supply

alter rq1 = 1e-3
dc vq1 0 $top 5m
wrdata snm_q1.dat v(q1b)
alter rq1 = 1e12

alter rq1b = 1e-3
dc vq1b 0 $top 5m
wrdata snm_q1b.dat v(q1)
alter rq1b = 1e12

alter rq0 = 1e-3
dc vq0 0 $top 5m
wrdata snm_q0.dat v(q0b)
alter rq0 = 1e12

alter rq0b = 1e-3
dc vq0b 0 $top 5m
wrdata snm_q0b.dat v(q0)
alter rq0b = 1e12
.endc

.end
