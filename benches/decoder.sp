lyssram decoder, word-line drivers and replica word line
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/lyssram_buffer.spice
.param vdd=1.2

* supplies: decoder, core address buffers, bench drivers, array
vdd vdd 0 {vdd}
vaddr vaddr 0 {vdd}
vbench vbench 0 {vdd}
varray varray 0 {vdd}

* one row of 16 cells, bitlines held at the precharge level, alternate data
.subckt word_row wl bitline vcell vss
xcell0 bitline bitline wl vcell vss lyssram_bitcell
xcell1 bitline bitline wl vcell vss lyssram_bitcell
xcell2 bitline bitline wl vcell vss lyssram_bitcell
xcell3 bitline bitline wl vcell vss lyssram_bitcell
xcell4 bitline bitline wl vcell vss lyssram_bitcell
xcell5 bitline bitline wl vcell vss lyssram_bitcell
xcell6 bitline bitline wl vcell vss lyssram_bitcell
xcell7 bitline bitline wl vcell vss lyssram_bitcell
xcell8 bitline bitline wl vcell vss lyssram_bitcell
xcell9 bitline bitline wl vcell vss lyssram_bitcell
xcell10 bitline bitline wl vcell vss lyssram_bitcell
xcell11 bitline bitline wl vcell vss lyssram_bitcell
xcell12 bitline bitline wl vcell vss lyssram_bitcell
xcell13 bitline bitline wl vcell vss lyssram_bitcell
xcell14 bitline bitline wl vcell vss lyssram_bitcell
xcell15 bitline bitline wl vcell vss lyssram_bitcell
.ic v(xcell0.q)=0 v(xcell1.q)={vdd} v(xcell2.q)=0 v(xcell3.q)={vdd} v(xcell4.q)=0 v(xcell5.q)={vdd}
.ic v(xcell6.q)=0 v(xcell7.q)={vdd} v(xcell8.q)=0 v(xcell9.q)={vdd} v(xcell10.q)=0 v(xcell11.q)={vdd}
.ic v(xcell12.q)=0 v(xcell13.q)={vdd} v(xcell14.q)=0 v(xcell15.q)={vdd}
cwire wl vss 8f
.ends word_row

* replica load as in the core: the access gates and wire of a quarter row, source, drain and bulk grounded
.subckt replica_row rwl vss
xgate0 vss rwl vss vss sg13_lv_nmos w=0.15u l=0.65u ng=1
xgate1 vss rwl vss vss sg13_lv_nmos w=0.15u l=0.65u ng=1
xgate2 vss rwl vss vss sg13_lv_nmos w=0.15u l=0.65u ng=1
xgate3 vss rwl vss vss sg13_lv_nmos w=0.15u l=0.65u ng=1
xgate4 vss rwl vss vss sg13_lv_nmos w=0.15u l=0.65u ng=1
xgate5 vss rwl vss vss sg13_lv_nmos w=0.15u l=0.65u ng=1
xgate6 vss rwl vss vss sg13_lv_nmos w=0.15u l=0.65u ng=1
xgate7 vss rwl vss vss sg13_lv_nmos w=0.15u l=0.65u ng=1
cwire rwl vss 6.8f
.ends replica_row

* accesses every 3 ns: rows 5, 5, 10, 15, 0
* the address moves 0.3 ns into a slot and WLE is high from 1.2 ns to 2.0 ns
vsource_a0 a0_source 0 pwl(0 {vdd} 6.3n {vdd} 6.35n 0 9.3n 0 9.35n {vdd} 12.3n {vdd} 12.35n 0)
vsource_a1 a1_source 0 pwl(0 0 6.3n 0 6.35n {vdd} 12.3n {vdd} 12.35n 0)
vsource_a2 a2_source 0 pwl(0 {vdd} 6.3n {vdd} 6.35n 0 9.3n 0 9.35n {vdd} 12.3n {vdd} 12.35n 0)
vsource_a3 a3_source 0 pwl(0 0 6.3n 0 6.35n {vdd} 12.3n {vdd} 12.35n 0)
vsource_wle wle_source 0 pwl(0 0
+ 1.2n 0 1.25n {vdd} 2.0n {vdd} 2.05n 0
+ 4.2n 0 4.25n {vdd} 5.0n {vdd} 5.05n 0
+ 7.2n 0 7.25n {vdd} 8.0n {vdd} 8.05n 0
+ 10.2n 0 10.25n {vdd} 11.0n {vdd} 11.05n 0
+ 13.2n 0 13.25n {vdd} 14.0n {vdd} 14.05n 0)

* address pins as in the core: kit buffer standing in for the controller flop, then the core input buffer
xdrive_a0 aq0 a0_source vbench 0 sg13g2_buf_1
xdrive_a1 aq1 a1_source vbench 0 sg13g2_buf_1
xdrive_a2 aq2 a2_source vbench 0 sg13g2_buf_1
xdrive_a3 aq3 a3_source vbench 0 sg13g2_buf_1
xbuffer_a0 aq0 a0 vaddr 0 lyssram_buffer
xbuffer_a1 aq1 a1 vaddr 0 lyssram_buffer
xbuffer_a2 aq2 a2 vaddr 0 lyssram_buffer
xbuffer_a3 aq3 a3 vaddr 0 lyssram_buffer

* WLE from a kit buffer over the core's wire estimate, with vwle_pin measuring the pin charge alone
xdrive_wle wle_line wle_source vbench 0 sg13g2_buf_1
cwire_wle wle_line 0 8f
vwle_pin wle_line wle 0

xdecoder a0 a1 a2 a3 wle wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vdd 0
+ lyssram_decoder

xrow0 wl0 varray varray 0 word_row
xrow1 wl1 varray varray 0 word_row
xrow2 wl2 varray varray 0 word_row
xrow3 wl3 varray varray 0 word_row
xrow4 wl4 varray varray 0 word_row
xrow5 wl5 varray varray 0 word_row
xrow6 wl6 varray varray 0 word_row
xrow7 wl7 varray varray 0 word_row
xrow8 wl8 varray varray 0 word_row
xrow9 wl9 varray varray 0 word_row
xrow10 wl10 varray varray 0 word_row
xrow11 wl11 varray varray 0 word_row
xrow12 wl12 varray varray 0 word_row
xrow13 wl13 varray varray 0 word_row
xrow14 wl14 varray varray 0 word_row
xrow15 wl15 varray varray 0 word_row
xreplica rwl 0 replica_row

.save v(vdd) v(wle) v(rwl) i(vdd) i(vaddr) i(vwle_pin)
+ v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
+ v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)

.control
set num_threads=1
tran 1p 15n 0 10p

let supply = v(vdd)[0]
let half = supply / 2
let low = 0.1 * supply
let high = 0.9 * supply
compose selected values 5 5 10 15 0

* a measure that finds no event keeps its last value, so each starts from 1 s and is checked
let rise_worst = 0
let fall_worst = 0
let rise_edge_worst = 0
let fall_edge_worst = 0
let skew_rise_min = 1
let skew_rise_max = -1
let skew_fall_min = 1
let skew_fall_max = -1
let glitch = 0
let wrong = 0
let missed = 0
let slot = 0
while slot < 5
  let start = 3e-9 * slot
  let stop = start + 3e-9
  let sel = selected[slot]
  let moved = start + 0.25e-9

  let top = 0
  meas tran top max v(wl$&sel) from=$&start to=$&stop
  if top < high
    let wrong = wrong + 1
  end
  let row = 0
  let other = 0
  while row < 16
    if row <> sel
      let peak = 1
      meas tran peak max v(wl$&row) from=$&moved to=$&stop
      if peak > other
        let other = peak
      end
    end
    let row = row + 1
  end
  if other > half
    let wrong = wrong + 1
  end
  if other > glitch
    let glitch = other
  end

  let wl_up = 1
  let wl_down = 1
  let rwl_up = 1
  let rwl_down = 1
  let wle_up = 1
  let wle_down = 1
  let edge_up = 1
  let edge_down = 1
  meas tran wle_up when v(wle)=$&half rise=1 td=$&start
  meas tran wle_down when v(wle)=$&half fall=1 td=$&start
  meas tran wl_up when v(wl$&sel)=$&half rise=1 td=$&start
  meas tran wl_down when v(wl$&sel)=$&half fall=1 td=$&start
  meas tran rwl_up when v(rwl)=$&half rise=1 td=$&start
  meas tran rwl_down when v(rwl)=$&half fall=1 td=$&start
  meas tran edge_up trig v(wl$&sel) val=$&low rise=1 td=$&start targ v(wl$&sel) val=$&high rise=1 td=$&start
  meas tran edge_down trig v(wl$&sel) val=$&high fall=1 td=$&start targ v(wl$&sel) val=$&low fall=1 td=$&start
  if wle_up > stop | wle_down > stop | wl_up > stop | wl_down > stop | rwl_up > stop | rwl_down > stop
    let missed = missed + 1
  end
  if edge_up > 1e-9 | edge_down > 1e-9
    let missed = missed + 1
  end

  let rise = wl_up - wle_up
  let fall = wl_down - wle_down
  let skew_rise = rwl_up - wl_up
  let skew_fall = rwl_down - wl_down
  if rise > rise_worst
    let rise_worst = rise
  end
  if fall > fall_worst
    let fall_worst = fall
  end
  if edge_up > rise_edge_worst
    let rise_edge_worst = edge_up
  end
  if edge_down > fall_edge_worst
    let fall_edge_worst = edge_down
  end
  if skew_rise < skew_rise_min
    let skew_rise_min = skew_rise
  end
  if skew_rise > skew_rise_max
    let skew_rise_max = skew_rise
  end
  if skew_fall < skew_fall_min
    let skew_fall_min = skew_fall
  end
  if skew_fall > skew_fall_max
    let skew_fall_max = skew_fall
  end
  let slot = slot + 1
end

* an edge that was never found spoils every timing figure
if missed > 0
  let rise_worst = 1
  let fall_worst = 1
  let rise_edge_worst = 1
  let fall_edge_worst = 1
  let skew_rise_min = -1
  let skew_rise_max = 1
  let skew_fall_min = -1
  let skew_fall_max = 1
end

* energy of the second access (address unchanged) and of the third (all four bits change)
meas tran charge_access integ i(vdd) from=3n to=6n
meas tran charge_change integ i(vdd) from=6n to=9n
meas tran charge_address integ i(vaddr) from=6n to=9n
meas tran charge_pin integ i(vwle_pin) from=4.0n to=4.8n

let t_wl_rise_ps = rise_worst * 1e12
let t_wl_fall_ps = fall_worst * 1e12
let t_wl_edge_rise_ps = rise_edge_worst * 1e12
let t_wl_edge_fall_ps = fall_edge_worst * 1e12
let t_rwl_skew_ps = skew_rise_min * 1e12
let t_rwl_skew_max_ps = skew_rise_max * 1e12
let t_rwl_skew_fall_ps = skew_fall_min * 1e12
let t_rwl_skew_fall_max_ps = skew_fall_max * 1e12
let glitch_mv = glitch * 1e3
let e_access_fj = -charge_access * supply * 1e15
let e_change_fj = -(charge_change + charge_address) * supply * 1e15
let c_wle_ff = charge_pin / supply * 1e15
echo t_wl_rise_ps = $&t_wl_rise_ps
echo t_wl_fall_ps = $&t_wl_fall_ps
echo t_wl_edge_rise_ps = $&t_wl_edge_rise_ps
echo t_wl_edge_fall_ps = $&t_wl_edge_fall_ps
echo t_rwl_skew_ps = $&t_rwl_skew_ps
echo t_rwl_skew_max_ps = $&t_rwl_skew_max_ps
echo t_rwl_skew_fall_ps = $&t_rwl_skew_fall_ps
echo t_rwl_skew_fall_max_ps = $&t_rwl_skew_fall_max_ps
echo glitch_mv = $&glitch_mv
echo e_access_fj = $&e_access_fj
echo e_change_fj = $&e_change_fj
echo c_wle_ff = $&c_wle_ff
echo missed = $&missed
echo wrong = $&wrong

* idle current from the operating point, because the floating stack nodes left by an access take microseconds to settle
op
let i_leak_na = -i(vdd) * 1e9
echo i_leak_na = $&i_leak_na
.endc
.end
