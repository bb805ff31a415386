lyssram delay line, sample window of each trim code
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vcore VDD 0 {vdd}
vbench VBENCH 0 {vdd}

* one line for each code, each from its own kit buffer
vsource IN_SOURCE 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)
xdrive0 IN0 IN_SOURCE VBENCH 0 sg13g2_buf_1
xdrive1 IN1 IN_SOURCE VBENCH 0 sg13g2_buf_1
xdrive2 IN2 IN_SOURCE VBENCH 0 sg13g2_buf_1
xdrive3 IN3 IN_SOURCE VBENCH 0 sg13g2_buf_1

xline0 IN0 0 0 OUT0 VDD 0 lyssram_delay_line
xline1 IN1 VDD 0 OUT1 VDD 0 lyssram_delay_line
xline2 IN2 0 VDD OUT2 VDD 0 lyssram_delay_line
xline3 IN3 VDD VDD OUT3 VDD 0 lyssram_delay_line

* tap load: the set NMOS of the sample-done latch, the TAP pair of the WLE driver and a little wire
xloadn0 0 OUT0 0 0 sg13_lv_nmos w=1.0u l=0.13u ng=1
xloadp0 VDD OUT0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xwlep0 VDD OUT0 VDD VDD sg13_lv_pmos w=6.5u l=0.13u ng=1
xwlen0 0 OUT0 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1
cwire0 OUT0 0 2f
xloadn1 0 OUT1 0 0 sg13_lv_nmos w=1.0u l=0.13u ng=1
xloadp1 VDD OUT1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xwlep1 VDD OUT1 VDD VDD sg13_lv_pmos w=6.5u l=0.13u ng=1
xwlen1 0 OUT1 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1
cwire1 OUT1 0 2f
xloadn2 0 OUT2 0 0 sg13_lv_nmos w=1.0u l=0.13u ng=1
xloadp2 VDD OUT2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xwlep2 VDD OUT2 VDD VDD sg13_lv_pmos w=6.5u l=0.13u ng=1
xwlen2 0 OUT2 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1
cwire2 OUT2 0 2f
xloadn3 0 OUT3 0 0 sg13_lv_nmos w=1.0u l=0.13u ng=1
xloadp3 VDD OUT3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xwlep3 VDD OUT3 VDD VDD sg13_lv_pmos w=6.5u l=0.13u ng=1
xwlen3 0 OUT3 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1
cwire3 OUT3 0 2f

.control
set num_threads=1
save v(IN0) v(IN1) v(IN2) v(IN3) v(OUT0) v(OUT1) v(OUT2) v(OUT3)
tran 1p 4n 0 5p
let half = @vcore[dc] / 2

* a missing edge leaves the sentinel, which fails the step row
let t0 = -1
let t1 = -1
let t2 = -1
let t3 = -1
meas tran t0 trig v(IN0) val=half rise=1 targ v(OUT0) val=half rise=1
meas tran t1 trig v(IN1) val=half rise=1 targ v(OUT1) val=half rise=1
meas tran t2 trig v(IN2) val=half rise=1 targ v(OUT2) val=half rise=1
meas tran t3 trig v(IN3) val=half rise=1 targ v(OUT3) val=half rise=1

* every tap must also return low after the input falls
let last = length(time) - 1
let idle = (v(OUT0)[last] lt half) and (v(OUT1)[last] lt half)
let idle = idle and (v(OUT2)[last] lt half) and (v(OUT3)[last] lt half)

let step = t1 - t0
if t2 - t1 lt step
  let step = t2 - t1
end
if t3 - t2 lt step
  let step = t3 - t2
end
if (t0 lt 0) or (idle eq 0)
  let step = -1e-9
end

let t_tap0_ps = t0 * 1e12
let t_tap1_ps = t1 * 1e12
let t_tap2_ps = t2 * 1e12
let t_tap3_ps = t3 * 1e12
let min_step_ps = step * 1e12
echo t_tap0_ps = $&t_tap0_ps
echo t_tap1_ps = $&t_tap1_ps
echo t_tap2_ps = $&t_tap2_ps
echo t_tap3_ps = $&t_tap3_ps
echo min_step_ps = $&min_step_ps
.endc
.end
