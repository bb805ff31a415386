bitcell write margin
vdd vdd 0 {vdd}
vwl wl 0 {vdd}
vblb blb 0 {vdd}

* bitline falls slowly, so the cell flips at its static trip point
vbl bl 0 pwl(0 {vdd} 2n {vdd} 202n 0)
xcell bl blb wl vdd 0 lyssram_bitcell
.ic v(xcell.q)={vdd} v(xcell.qb)=0

.control
set num_threads=1
save v(bl) v(xcell.q) v(xcell.qb)
tran 50p 202n 0 200p uic
meas tran t_flip when v(xcell.q)=v(xcell.qb) cross=1
meas tran bl_flip find v(bl) at=t_flip
let write_margin_mv = 1000 * bl_flip
print write_margin_mv
.endc
.end
