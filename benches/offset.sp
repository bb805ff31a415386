sense amplifier offset referred to the split a cell supplies on the column
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2
.param previous=0

vdd vdd 0 {vdd}

* column bitlines: 16 idle cells, precharge and equalizer, write driver, wire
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
xprecharge bl blb pchi_n vdd lyssram_precharge
xwrite bl blb 0 wri vdd 0 lyssram_write_driver
cbl bl 0 8f
cblb blb 0 8f

* the previous decision, erased by the equalizer before the read
.ic v(out)={vdd*previous} v(outb)={vdd*(1-previous)} v(xlatch.state)={vdd*previous}
.ic v(xcell0.q)={vdd} v(xcell1.q)=0 v(xcell2.q)={vdd} v(xcell3.q)=0 v(xcell4.q)={vdd} v(xcell5.q)=0 v(xcell6.q)={vdd} v(xcell7.q)=0
.ic v(xcell8.q)={vdd} v(xcell9.q)=0 v(xcell10.q)={vdd} v(xcell11.q)=0 v(xcell12.q)={vdd} v(xcell13.q)=0 v(xcell14.q)={vdd} v(xcell15.q)=0

* sense amplifier, output latch and the flop that takes q
xsense bl blb equalize smp_n pwr pwr_n out outb vdd 0 lyssram_sense_amp
xlatch out outb ole q vdd 0 lyssram_output_latch
xflop flop_q flop_qn 0 q vdd vdd 0 sg13g2_dfrbp_1
cout out 0 0.5f
coutb outb 0 0.5f
cq q 0 5f

* input: a falling edge coupled onto one bitline, as a cell pulls it during the word line
* the coupling is far below any kit capacitor, so it is a plain capacitor that the bisection alters
vinject inject_in 0 pwl(0 {vdd} 4.35n {vdd} 4.4n 0)
xbinject inject inject_in vdd 0 sg13g2_buf_1
cinjtrue inject bl 0
cinjcomp inject blb 0

* phases through kit buffers, with the rest of each line
* EQ is held 4 ns, about the low half of a 10 ns clock less the controller's delays, as in the
* macro; at ss and -40 C the equalizer leaves 67 mV between the latch nodes after 1 ns
veq eq_in 0 pwl(0 {vdd} 4n {vdd} 4.05n 0)
vsmp smp_in 0 pwl(0 {vdd} 4.1n {vdd} 4.15n 0 4.5n 0 4.55n {vdd})
vpch pch_in 0 pwl(0 0 4.25n 0 4.3n {vdd})
vwri wri_in 0 0
vpwr pwr_in 0 pwl(0 0 4.65n 0 4.7n {vdd})
vpwrn pwrn_in 0 pwl(0 {vdd} 4.65n {vdd} 4.7n 0)
vole ole_in 0 pwl(0 0 4.85n 0 4.9n {vdd})
xbeq equalize eq_in vdd 0 sg13g2_buf_1
xbsmp smp_n smp_in vdd 0 sg13g2_buf_2
xbpch pchi_n pch_in vdd 0 sg13g2_buf_2
xbwri wri wri_in vdd 0 sg13g2_buf_1
xbpwr pwr pwr_in vdd 0 sg13g2_buf_1
xbpwrn pwr_n pwrn_in vdd 0 sg13g2_buf_1
xbole ole ole_in vdd 0 sg13g2_buf_1
ceq equalize 0 28f
csmp smp_n 0 58f
cpch pchi_n 0 48f
cwri wri 0 20f
cpwr pwr 0 38f
cpwrn pwr_n 0 38f
cole ole 0 28f

.control
set num_threads=1
save v(out) v(outb) v(bl) v(blb) v(smp_n) v(pchi_n) v(pwr) v(ole) v(q) v(xsense.tail)
let supply = @vdd[dc]
let half = supply / 2
let level = 0.9 * supply
let offsets = vector(2)
let drift = 0
let tail_rise = 0
let gain = 0

* coupling c on blb (c gt 0) or on bl (c lt 0), bisected for the c that flips the decision
* after each previous decision; the second search starts from the first one's answer
let state = 0
let low = -2f
let high = 2f
let trials = 14
while state lt 2
  alterparam previous = $&state
  reset
  let trial = 0
  let split_zero = 0
  while trial lt trials
    let middle = (low + high) / 2
    let probe = 0
    if state eq 0
      if trial eq 1
        let middle = 1f
        let probe = 1
      end
    end
    if middle gt 0
      alter cinjcomp = $&middle
      alter cinjtrue = 0
    else
      let mirror = -middle
      alter cinjtrue = $&mirror
      alter cinjcomp = 0
    end
    tran 10p 5.5n 0 10p
    let split = v(bl) - v(blb)
    meas tran split_end find split when v(smp_n)=$&half rise=1

    * no input: the split and the tail from the precharge release to the sample end
    if state eq 0
      if trial eq 0
        meas tran split_release find split when v(pchi_n)=$&half rise=1
        meas tran tail_release find v(xsense.tail) when v(pchi_n)=$&half rise=1
        meas tran tail_end find v(xsense.tail) when v(smp_n)=$&half rise=1
        let split_zero = split_end
        let drift = split_end - split_release
        let tail_rise = tail_end - tail_release
      end
      if trial eq 1
        let gain = (split_end - split_zero) / 1f
      end
    end

    let last = length(time) - 1
    let decision = v(out)[last] - v(outb)[last]
    if probe eq 0
      if decision gt 0
        let high = middle
      else
        let low = middle
      end
    end
    destroy all
    let trial = trial + 1
  end
  if high ge 2f or low le -2f
    echo error: the decision never flipped inside the coupling range
    quit 1
  end
  if gain lt 10e12
    echo error: the coupling does not move the bitline split
    quit 1
  end
  let offsets[state] = gain * (low + high) / 2
  let centre = (low + high) / 2
  let low = centre - 0.3f
  let high = centre + 0.3f
  let trials = 10
  let state = state + 1
end
if abs(offsets[1] - offsets[0]) ge 0.29f * gain
  echo error: the second search met the edge of its range
  quit 1
end

* resolution and q from 20 mV of input beyond the flip point, after a read of zero
alterparam previous = 0
reset
let coupling = (offsets[0] + 20m) / gain
if coupling gt 0
  alter cinjcomp = $&coupling
  alter cinjtrue = 0
else
  let mirror = -coupling
  alter cinjtrue = $&mirror
  alter cinjcomp = 0
end
tran 5p 6.5n 0 5p
let separation = abs(v(out) - v(outb))
meas tran resolved trig v(pwr) val=$&half rise=1 targ separation val=$&level rise=1
meas tran q_delay trig v(ole) val=$&half rise=1 targ v(q) val=$&half rise=1
let last = length(time) - 1
if v(q)[last] lt level
  echo error: q did not follow a read of one
  quit 1
end

let offset_mv = 1000 * (offsets[0] + offsets[1]) / 2
let memory_mv = 1000 * (offsets[1] - offsets[0])
let gain_mv_ff = gain * 1e-12
let t_res_ps = resolved * 1e12
let t_q_ps = q_delay * 1e12
let drift_mv = 1000 * drift
let tail_rise_mv = 1000 * tail_rise
echo offset_mv = $&offset_mv
echo drift_mv = $&drift_mv
echo tail_rise_mv = $&tail_rise_mv
echo memory_mv = $&memory_mv
echo gain_mv_ff = $&gain_mv_ff
echo t_res_ps = $&t_res_ps
echo t_q_ps = $&t_q_ps
.endc
.end
