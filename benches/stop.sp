sense amplifier sampling after a long stop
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
* both latch nodes discharged by a long stop, or left at mid-supply
.param start=0
.ic v(out)={start} v(outb)={start}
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
* precharge releases 0.22 ns after the sample starts, the phase generator's gap at tt
vpch pch_in 0 pwl(0 0 1.32n 0 1.37n {vdd})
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
save v(out) v(outb) v(smp_n)
let supply = @vdd[dc]
let half = supply / 2
let common_cold = 0
let common_warm = 0
let split_cold = 0
let split_warm = 0

* 40 mV split from the restore levels
alter vhigh dc = supply + 20m
alter vlow dc = supply - 20m

* latch nodes discharged
tran 5p 1.9n 0 5p
let common = (v(out) + v(outb)) / 2
let split = v(out) - v(outb)
meas tran cold_common find common when v(smp_n)=$&half rise=1
meas tran cold_split find split when v(smp_n)=$&half rise=1
let common_cold = cold_common
let split_cold = cold_split
destroy all

* latch nodes at mid-supply
alterparam start = $&half
reset
alter vhigh dc = supply + 20m
alter vlow dc = supply - 20m
tran 5p 1.9n 0 5p
let common = (v(out) + v(outb)) / 2
let split = v(out) - v(outb)
meas tran warm_common find common when v(smp_n)=$&half rise=1
meas tran warm_split find split when v(smp_n)=$&half rise=1
let common_warm = warm_common
let split_warm = warm_split
destroy all

* a failed measure leaves its zero
if split_cold <= 0 or split_warm <= 0 or common_cold <= 0 or common_warm <= 0
  echo error: a sample measure failed or the split came out reversed
  quit 1
end
let common_worst = common_cold
if common_warm < common_cold
  let common_worst = common_warm
end
let cm_pct = 100 * common_worst / supply
let split_ratio_pct = 100 * split_cold / split_warm
echo cm_pct = $&cm_pct
echo split_ratio_pct = $&split_ratio_pct
.endc
.end
