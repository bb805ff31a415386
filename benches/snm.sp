bitcell read butterfly
vdd vdd 0 {vdd}
vwl wl 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}

* two copies, each with one storage node forced by the sweep
xright bl blb wl vdd 0 lyssram_bitcell
xleft bl blb wl vdd 0 lyssram_bitcell
vsweep sweep 0 0
eq xright.q 0 sweep 0 1
eqb xleft.qb 0 sweep 0 1

.control
set num_threads=1
set wr_singlescale
let top = @vdd[dc]
let step = top / 400
dc vsweep 0 $&top $&step
wrdata vtc_right.txt v(xright.qb)
wrdata vtc_left.txt v(xleft.q)
.endc
.end
