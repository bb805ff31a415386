column slice writes and reads through kit buffers
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2

vdd vdd 0 {vdd}

xslice wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pchi_n wri d eq smp_n pwr pwr_n ole q vdd 0 lyssram_column

* q into a flop and its wire
xflop flop_q flop_qn 0 q vdd vdd 0 sg13g2_dfrbp_1
cq q 0 5f

* write one into word 0 and zero into word 15, then read both
vpch pch_in 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0 5n 0 5.05n {vdd} 7n {vdd} 7.05n 0
+ 9.2n 0 9.25n {vdd} 12n {vdd} 12.05n 0 14.2n 0 14.25n {vdd} 17n {vdd} 17.05n 0)
vwri wri_in 0 pwl(0 0 1.1n 0 1.15n {vdd} 2.9n {vdd} 2.95n 0 5.1n 0 5.15n {vdd} 6.9n {vdd} 6.95n 0)
vd d_in 0 pwl(0 {vdd} 4n {vdd} 4.05n 0)
vwl0 wl0_in 0 pwl(0 0 1.3n 0 1.35n {vdd} 2.5n {vdd} 2.55n 0 9.4n 0 9.45n {vdd} 9.8n {vdd} 9.85n 0)
vwl15 wl15_in 0 pwl(0 0 5.3n 0 5.35n {vdd} 6.5n {vdd} 6.55n 0 14.4n 0 14.45n {vdd} 14.8n {vdd}
+ 14.85n 0)
veq eq_in 0 pwl(0 {vdd} 9n {vdd} 9.05n 0 12n 0 12.05n {vdd} 14n {vdd} 14.05n 0 17n 0 17.05n {vdd})
vsmp smp_in 0 pwl(0 {vdd} 9.1n {vdd} 9.15n 0 10n 0 10.05n {vdd} 14.1n {vdd} 14.15n 0 15n 0
+ 15.05n {vdd})
vpwr pwr_in 0 pwl(0 0 10.2n 0 10.25n {vdd} 11.8n {vdd} 11.85n 0 15.2n 0 15.25n {vdd} 16.8n {vdd}
+ 16.85n 0)
vole ole_in 0 pwl(0 0 10.6n 0 10.65n {vdd} 11.6n {vdd} 11.65n 0 15.6n 0 15.65n {vdd} 16.6n {vdd}
+ 16.65n 0)
vidle idle 0 0

* kit buffers with real edges into every input
xbpch pchi_n pch_in vdd 0 sg13g2_buf_2
xbwri wri wri_in vdd 0 sg13g2_buf_2
xbd d d_in vdd 0 sg13g2_buf_1
xbeq eq eq_in vdd 0 sg13g2_buf_1
xbsmp smp_n smp_in vdd 0 sg13g2_buf_2
xbpwr pwr pwr_in vdd 0 sg13g2_buf_1
xinvpwr pwr_n pwr vdd 0 sg13g2_inv_1
xbole ole ole_in vdd 0 sg13g2_buf_1
xbwl0 wl0 wl0_in vdd 0 sg13g2_buf_2
xbwl15 wl15 wl15_in vdd 0 sg13g2_buf_2
xbwl1 wl1 idle vdd 0 sg13g2_buf_1
xbwl2 wl2 idle vdd 0 sg13g2_buf_1
xbwl3 wl3 idle vdd 0 sg13g2_buf_1
xbwl4 wl4 idle vdd 0 sg13g2_buf_1
xbwl5 wl5 idle vdd 0 sg13g2_buf_1
xbwl6 wl6 idle vdd 0 sg13g2_buf_1
xbwl7 wl7 idle vdd 0 sg13g2_buf_1
xbwl8 wl8 idle vdd 0 sg13g2_buf_1
xbwl9 wl9 idle vdd 0 sg13g2_buf_1
xbwl10 wl10 idle vdd 0 sg13g2_buf_1
xbwl11 wl11 idle vdd 0 sg13g2_buf_1
xbwl12 wl12 idle vdd 0 sg13g2_buf_1
xbwl13 wl13 idle vdd 0 sg13g2_buf_1
xbwl14 wl14 idle vdd 0 sg13g2_buf_1

.control
set num_threads=1
save v(q) v(ole)
tran 10p 18n 0 20p
let half = @vdd[dc] / 2
meas tran q_word0 find v(q) at=11.5n
meas tran q_word15 find v(q) at=16.5n
let errors = (q_word0 lt half) + (q_word15 gt half)
echo errors = $&errors
meas tran q_delay trig v(ole) val=$&half rise=2 targ v(q) val=$&half fall=1 td=15n
let t_q_ps = q_delay * 1e12
echo t_q_ps = $&t_q_ps
.endc
.end
