sense amplifier offset through precharged bitlines
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2

* supplies
vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 {vdd}

* bitlines, 16 idle cells and wire on each pair
xcell0 bl blb 0 vdd 0 lyssram_bitcell
xcell1 bl blb 0 vdd 0 lyssram_bitcell
xcell2 bl blb 0 vdd 0 lyssram_bitcell
xcell3 bl blb 0 vdd 0 lyssram_bitcell
xcell4 bl blb 0 vdd 0 lyssram_bitcell
xcell5 bl blb 0 vdd 0 lyssram_bitcell
xcell6 bl blb 0 vdd 0 lyssram_bitcell
xcell7 bl blb 0 vdd 0 lyssram_bitcell
xcell8 bl blb 0 vdd 0 lyssram_bitcell
xcell9 bl blb 0 vdd 0 lyssram_bitcell
xcell10 bl blb 0 vdd 0 lyssram_bitcell
xcell11 bl blb 0 vdd 0 lyssram_bitcell
xcell12 bl blb 0 vdd 0 lyssram_bitcell
xcell13 bl blb 0 vdd 0 lyssram_bitcell
xcell14 bl blb 0 vdd 0 lyssram_bitcell
xcell15 bl blb 0 vdd 0 lyssram_bitcell
* the last decision was a zero, erased by the equalizer before the read
.ic v(out)=0 v(outb)={vdd}
.ic v(xlatch.state)=0 v(xcell0.q)={vdd} v(xcell1.q)=0 v(xcell2.q)={vdd} v(xcell3.q)=0 v(xcell4.q)={vdd} v(xcell5.q)=0 v(xcell6.q)={vdd} v(xcell7.q)=0 v(xcell8.q)={vdd} v(xcell9.q)=0 v(xcell10.q)={vdd} v(xcell11.q)=0 v(xcell12.q)={vdd} v(xcell13.q)=0 v(xcell14.q)={vdd} v(xcell15.q)=0
cbl bl 0 12f
cblb blb 0 12f

* each bitline restores to its own level
xpchtrue bl spare_true pchi_n high lyssram_precharge
xpchcomp spare_comp blb pchi_n low lyssram_precharge

* sense amplifier, output latch and the flop that takes q
xsense bl blb equalize smp_n pwr pwr_n out outb vdd 0 lyssram_sense_amp
xlatch out outb ole q vdd 0 lyssram_output_latch
xflop flop_q flop_qn 0 q vdd vdd 0 sg13g2_dfrbp_1
cq q 0 5f

* phases through kit buffers, with the rest of each line
veq eq_in 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
vsmp smp_in 0 pwl(0 {vdd} 1.1n {vdd} 1.15n 0 1.5n 0 1.55n {vdd})
vpch pch_in 0 pwl(0 0 1.25n 0 1.3n {vdd})
vpwr pwr_in 0 pwl(0 0 1.65n 0 1.7n {vdd})
vpwrn pwrn_in 0 pwl(0 {vdd} 1.65n {vdd} 1.7n 0)
vole ole_in 0 pwl(0 0 1.85n 0 1.9n {vdd})
xbeq equalize eq_in vdd 0 sg13g2_buf_1
xbsmp smp_n smp_in vdd 0 sg13g2_buf_2
xbpch pchi_n pch_in vdd 0 sg13g2_buf_2
xbpwr pwr pwr_in vdd 0 sg13g2_buf_1
xbpwrn pwr_n pwrn_in vdd 0 sg13g2_buf_1
xbole ole ole_in vdd 0 sg13g2_buf_1
ceq equalize 0 28f
csmp smp_n 0 58f
cpch pchi_n 0 48f
cpwr pwr 0 38f
cpwrn pwr_n 0 38f
cole ole 0 28f

.control
set num_threads=1
save v(out) v(outb) v(pwr) v(ole) v(bl) v(blb) v(q)
let supply = @vdd[dc]
let half = supply / 2
let level = 0.9 * supply

* bisection of the restore levels, bitline high minus bitline low
let low = -64m
let high = 64m
let step = 0
while step < 12
  let middle = (low + high) / 2
  alter vhigh dc = supply + middle / 2
  alter vlow dc = supply - middle / 2
  tran 10p 2.5n 0 10p
  let last = length(time) - 1
  let decision = v(out)[last] - v(outb)[last]
  if decision > 0
    let high = middle
  else
    let low = middle
  end
  destroy all
  let step = step + 1
end
if high >= 64m or low <= -64m
  echo error: the decision never flipped inside 64 mV
  quit 1
end
let offset = (low + high) / 2

* the supply step only sets the split, so read the split that the latch
* takes on the bitlines once sampling is over, at the flip point and 20 mV on
let split_flip = 0
let split_step = 0
alter vhigh dc = supply + offset / 2
alter vlow dc = supply - offset / 2
tran 10p 2.5n 0 10p
let split = v(bl) - v(blb)
meas tran flip_found find split when v(pwr)=$&half rise=1
let split_flip = flip_found
destroy all
alter vhigh dc = supply + (offset + 20m) / 2
alter vlow dc = supply - (offset + 20m) / 2
tran 10p 2.5n 0 10p
let split = v(bl) - v(blb)
meas tran step_found find split when v(pwr)=$&half rise=1
let split_step = step_found
destroy all
let gain = (split_step - split_flip) / 20m
if gain < 0.5
  echo error: the bitline split does not follow the supply step
  quit 1
end

* resolution and kickback from a 20 mV split beyond the flip point
alter vhigh dc = supply + (offset + 20m / gain) / 2
alter vlow dc = supply - (offset + 20m / gain) / 2
tran 5p 3.5n 0 5p
let separation = abs(v(out) - v(outb))
let split = v(bl) - v(blb)
meas tran resolved trig v(pwr) val=$&half rise=1 targ separation val=$&level rise=1
meas tran split_power find split when v(pwr)=$&half rise=1
meas tran split_enable find split when v(ole)=$&half rise=1
meas tran q_delay trig v(ole) val=$&half rise=1 targ v(q) val=$&half rise=1
let last = length(time) - 1
if v(q)[last] < level
  echo error: q did not follow a read of one
  quit 1
end

let offset_mv = split_flip * 1000
let t_res_ps = resolved * 1e12
let kick_mv = abs(split_enable - split_power) * 1000
let t_q_ps = q_delay * 1e12
echo offset_mv = $&offset_mv
echo t_res_ps = $&t_res_ps
echo kick_mv = $&kick_mv
echo t_q_ps = $&t_q_ps
.endc
.end
