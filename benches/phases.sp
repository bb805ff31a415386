lyssram phase generator with one column, write 1, read, write 0, read
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/lyssram_buffer.spice
.include $ROOT/spice/lyssram_column.spice

* supplies ramp up from zero, so the run starts from power-up with every input low
vcore VDD 0 pwl(0 0 1n {vdd})
vbench VBENCH 0 pwl(0 0 1n {vdd})
vtrim0 TRIM0 0 pwl(0 0 1n {vdd})
vtrim1 TRIM1 0 0

* clock gates: edges at 2, 12, 22 and 32 ns, high for 5 ns
vsource_access ACCESS_SOURCE 0 pwl(0 0 2n 0 2.05n {vdd} 7n {vdd} 7.05n 0 12n 0 12.05n {vdd} 17n {vdd} 17.05n 0
+ 22n 0 22.05n {vdd} 27n {vdd} 27.05n 0 32n 0 32.05n {vdd} 37n {vdd} 37.05n 0)
vsource_sense SENSE_SOURCE 0 pwl(0 0 12n 0 12.05n {vdd} 17n {vdd} 17.05n 0 32n 0 32.05n {vdd} 37n {vdd} 37.05n 0)
vsource_wren WREN_SOURCE 0 pwl(0 0 2n 0 2.05n {vdd} 7n {vdd} 7.05n 0 22n 0 22.05n {vdd} 27n {vdd} 27.05n 0)
xdrive_pch_n PCH_N ACCESS_SOURCE VBENCH 0 sg13g2_buf_1
xdrive_wlen WLEN ACCESS_SOURCE VBENCH 0 sg13g2_buf_1
xdrive_sense SENSE SENSE_SOURCE VBENCH 0 sg13g2_buf_1
xdrive_wren WREN WREN_SOURCE VBENCH 0 sg13g2_buf_1

* the core's input buffers behind the pins, and the wire to them, as in the macro
xbuffer_pch_n PCH_N PCH_N_CORE VDD 0 lyssram_buffer
xbuffer_wlen WLEN WLEN_CORE VDD 0 lyssram_buffer
xbuffer_sense SENSE SENSE_CORE VDD 0 lyssram_buffer
xbuffer_wren WREN WREN_CORE VDD 0 lyssram_buffer
cwire_pch_n PCH_N 0 3f
cwire_wlen WLEN 0 3f
cwire_sense SENSE 0 3f
cwire_wren WREN 0 3f

* registered data, one flop delay after the edge
vsource_d D_SOURCE 0 pwl(0 0 2.25n 0 2.3n {vdd} 22.25n {vdd} 22.3n 0)
xdrive_d DQ D_SOURCE VBENCH 0 sg13g2_buf_1
xbuffer_dq DQ D VDD 0 lyssram_buffer

* registered address into a second decoder, with WLE held low so that no row opens
* the sequence 0 1 0 2 0 3 1 2 1 3 2 3 0 on A1 A0 and on A3 A2 moves every
* predecoded line both ways from each of its inputs, one step every 2 ns from 3 ns
vsource_a0 A0_SOURCE 0 pwl(0 0 3n 0 3.05n {vdd} 5n {vdd} 5.05n 0 11n 0 11.05n {vdd} 15n {vdd} 15.05n 0
+ 17n 0 17.05n {vdd} 21n {vdd} 21.05n 0 23n 0 23.05n {vdd} 25n {vdd} 25.05n 0)
vsource_a1 A1_SOURCE 0 pwl(0 0 7n 0 7.05n {vdd} 9n {vdd} 9.05n 0 11n 0 11.05n {vdd} 13n {vdd} 13.05n 0
+ 15n 0 15.05n {vdd} 17n {vdd} 17.05n 0 19n 0 19.05n {vdd} 25n {vdd} 25.05n 0)
xdrive_aq0 AQ0 A0_SOURCE VBENCH 0 sg13g2_buf_1
xdrive_aq1 AQ1 A1_SOURCE VBENCH 0 sg13g2_buf_1
xdrive_aq2 AQ2 A0_SOURCE VBENCH 0 sg13g2_buf_1
xdrive_aq3 AQ3 A1_SOURCE VBENCH 0 sg13g2_buf_1
xbuffer_aq0 AQ0 A0 VDD 0 lyssram_buffer
xbuffer_aq1 AQ1 A1 VDD 0 lyssram_buffer
xbuffer_aq2 AQ2 A2 VDD 0 lyssram_buffer
xbuffer_aq3 AQ3 A3 VDD 0 lyssram_buffer
xaddress A0 A1 A2 A3 0 IDLE0 IDLE1 IDLE2 IDLE3 IDLE4 IDLE5 IDLE6 IDLE7 IDLE8 IDLE9 IDLE10 IDLE11 IDLE12 IDLE13
+ IDLE14 IDLE15 IDLE_REPLICA VDD 0 lyssram_decoder

xphase PCH_N_CORE WLEN_CORE SENSE_CORE WREN_CORE RWL TAP DLY_IN WLE PCHI_N WRI EQUALIZE SMP_N PWR PWR_N OLE VDD 0 lyssram_phase_gen
xdelay DLY_IN TRIM0 TRIM1 TAP VDD 0 lyssram_delay_line

* decoder stand-in: the selected row and the replica row
xrow_first ROW_MID WLE VDD 0 sg13g2_inv_1
xrow_driver WL ROW_MID VDD 0 sg13g2_inv_2
cwire_wl WL 0 8f
xreplica_first REPLICA_MID WLE VDD 0 sg13g2_inv_1
xreplica_driver RWL REPLICA_MID VDD 0 sg13g2_inv_2
cwire_rwl RWL 0 6.8f
xgate0 0 RWL 0 0 sg13_lv_nmos w=0.15u l=0.65u ng=1
xgate1 0 RWL 0 0 sg13_lv_nmos w=0.15u l=0.65u ng=1
xgate2 0 RWL 0 0 sg13_lv_nmos w=0.15u l=0.65u ng=1
xgate3 0 RWL 0 0 sg13_lv_nmos w=0.15u l=0.65u ng=1
xgate4 0 RWL 0 0 sg13_lv_nmos w=0.15u l=0.65u ng=1
xgate5 0 RWL 0 0 sg13_lv_nmos w=0.15u l=0.65u ng=1
xgate6 0 RWL 0 0 sg13_lv_nmos w=0.15u l=0.65u ng=1
xgate7 0 RWL 0 0 sg13_lv_nmos w=0.15u l=0.65u ng=1

* one real column; each line also carries the gates of the other 15 columns and the
* core's 12 fF wire estimate, and WLE the decoder inputs beyond the two stand-in gates
xcolumn WL 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 PCHI_N WRI D EQUALIZE SMP_N PWR PWR_N OLE Q VDD 0 lyssram_column
.ic v(xcolumn.xcell0.Q)=0 v(xcolumn.xcell0.QB)={vdd}
cline_smp_n SMP_N 0 62.6f
cline_eq EQUALIZE 0 16.2f
cline_pwr PWR 0 37.3f
cline_pwr_n PWR_N 0 20.4f
cline_ole OLE 0 27.9f
cline_pchi_n PCHI_N 0 34.5f
cline_wri WRI 0 30.8f
cline_wle WLE 0 10.8f

* output into a flop and its wire
xflop FLOP_Q FLOP_QN 0 Q VDD VDD 0 sg13g2_dfrbp_1
cwire_q Q 0 5f

.control
set num_threads=1
save v(VDD) v(PCH_N) v(WLEN) v(SENSE) v(WREN) v(WLE) v(WL) v(RWL) v(TAP) v(PCHI_N) v(WRI) v(EQUALIZE) v(SMP_N) v(PWR) v(PWR_N) v(OLE) v(Q)
+ v(xcolumn.BL) v(xcolumn.BLB) v(DQ) v(D) v(xcolumn.xwrite.DATA_N)
+ v(AQ0) v(AQ1) v(AQ2) v(AQ3) v(A2) v(A3) v(xaddress.A2_N) v(xaddress.A3_N)
+ v(xaddress.LOW0) v(xaddress.LOW1) v(xaddress.LOW2) v(xaddress.LOW3)
tran 5p 42n 0 50p uic

let supply = v(VDD)[length(time) - 1]
let half = supply / 2
let low = 0.1 * supply
let last = length(time) - 1
let order_errors = 0
let missing = 0
let wlen_to_wle = 1
let wren_to_wri = 1

* edges counted on the sampled waveform, one access at a time
let tw = time[1,last]
let smp_on = v(SMP_N) lt half
let smp_falls = smp_on[1,last] gt smp_on[0,last - 1]
let wle_on = v(WLE) gt half
let wle_rises = wle_on[1,last] gt wle_on[0,last - 1]
let pwr_on = v(PWR) gt half
let pwr_rises = pwr_on[1,last] gt pwr_on[0,last - 1]

* read cycles at 12 and 32 ns
foreach edge 12e-9 32e-9
  let rise = $edge
  let fall = $edge + 5e-9
  let stop = $edge + 10e-9
  let t_eq_off = -1
  let t_smp = -1
  let t_pch_off = -1
  let t_wlen = -1
  let t_wle = -1
  let t_rwl = -1
  let t_tap = -1
  let t_wle_off = -1
  let t_rwl_off = -1
  let t_wl_closed = -1
  let t_smp_end = -1
  let t_pwr = -1
  let t_ole = -1
  let t_ole_off = -1
  let t_pwr_off = -1
  let t_eq_on = -1
  let t_pch_on = -1
  meas tran t_eq_off when v(EQUALIZE)=$&half fall=1 from=$&rise to=$&fall
  meas tran t_smp when v(SMP_N)=$&half fall=1 from=$&rise to=$&fall
  meas tran t_pch_off when v(PCHI_N)=$&half rise=1 from=$&rise to=$&fall
  meas tran t_wlen when v(WLEN)=$&half rise=1 from=$&rise to=$&fall
  meas tran t_wle when v(WLE)=$&half rise=1 from=$&rise to=$&fall
  meas tran t_rwl when v(RWL)=$&half rise=1 from=$&rise to=$&fall
  meas tran t_tap when v(TAP)=$&half rise=1 from=$&rise to=$&fall
  meas tran t_wle_off when v(WLE)=$&half fall=1 from=$&rise to=$&fall
  meas tran t_rwl_off when v(RWL)=$&half fall=1 from=$&rise to=$&fall
  meas tran t_wl_closed when v(WL)=$&low fall=1 from=$&rise to=$&fall
  meas tran t_smp_end when v(SMP_N)=$&half rise=1 from=$&rise to=$&fall
  meas tran t_pwr when v(PWR)=$&half rise=1 from=$&rise to=$&fall
  meas tran t_ole when v(OLE)=$&half rise=1 from=$&rise to=$&fall
  meas tran t_ole_off when v(OLE)=$&half fall=1 from=$&fall to=$&stop
  meas tran t_pwr_off when v(PWR)=$&half fall=1 from=$&fall to=$&stop
  meas tran t_eq_on when v(EQUALIZE)=$&half rise=1 from=$&fall to=$&stop
  meas tran t_pch_on when v(PCHI_N)=$&half fall=1 from=$&fall to=$&stop
  let found = (t_eq_off gt 0) and (t_smp gt 0) and (t_pch_off gt 0) and (t_wle gt 0) and (t_rwl gt 0)
  let found = found and (t_wlen gt 0)
  let found = found and (t_tap gt 0) and (t_wle_off gt 0) and (t_rwl_off gt 0) and (t_wl_closed gt 0)
  let found = found and (t_smp_end gt 0) and (t_pwr gt 0) and (t_ole gt 0) and (t_ole_off gt 0)
  let found = found and (t_pwr_off gt 0) and (t_eq_on gt 0) and (t_pch_on gt 0)
  if found eq 0
    let missing = missing + 1
  end
  if (t_wle - t_wlen) lt wlen_to_wle
    let wlen_to_wle = t_wle - t_wlen
  end

  * interlocks of the read
  let order_errors = order_errors + (t_smp lt t_eq_off) + (t_pch_off lt t_smp) + (t_wle lt t_pch_off)
  let order_errors = order_errors + (t_smp_end lt t_rwl_off) + (t_pwr lt t_smp_end) + (t_pwr lt t_wl_closed)
  let order_errors = order_errors + (t_ole lt t_pwr) + (t_pwr_off lt t_ole_off) + (t_eq_on lt t_pwr_off)
  let order_errors = order_errors + (t_pch_on lt t_wl_closed)
  let inside = (tw gt rise) and (tw lt stop)
  let order_errors = order_errors + (abs(mean(smp_falls * inside) * length(tw) - 1) gt 0.5)
  let order_errors = order_errors + (abs(mean(wle_rises * inside) * length(tw) - 1) gt 0.5)
  let order_errors = order_errors + (abs(mean(pwr_rises * inside) * length(tw) - 1) gt 0.5)

  if $edge lt 20e-9
    let t_eq_off_ps = (t_eq_off - rise) * 1e12
    let t_smp_ps = (t_smp - rise) * 1e12
    let t_pch_off_ps = (t_pch_off - rise) * 1e12
    let t_wle_ps = (t_wle - rise) * 1e12
    let t_rwl_ps = (t_rwl - rise) * 1e12
    let t_tap_ps = (t_tap - rise) * 1e12
    let t_wle_off_ps = (t_wle_off - rise) * 1e12
    let t_wl_closed_ps = (t_wl_closed - rise) * 1e12
    let t_smp_end_ps = (t_smp_end - rise) * 1e12
    let t_pwr_ps = (t_pwr - rise) * 1e12
    let t_ole_ps = (t_ole - rise) * 1e12
    let t_ole_off_ps = (t_ole_off - fall) * 1e12
    let t_pwr_off_ps = (t_pwr_off - fall) * 1e12
    let t_eq_on_ps = (t_eq_on - fall) * 1e12
    let t_pch_on_ps = (t_pch_on - fall) * 1e12
    let smp_to_pch_ps = (t_pch_off - t_smp) * 1e12
    let ole_gap_ps = (t_ole - t_pwr) * 1e12
    echo t_eq_off_ps = $&t_eq_off_ps
    echo t_smp_ps = $&t_smp_ps
    echo t_pch_off_ps = $&t_pch_off_ps
    echo t_wle_ps = $&t_wle_ps
    echo t_rwl_ps = $&t_rwl_ps
    echo t_tap_ps = $&t_tap_ps
    echo t_wle_off_ps = $&t_wle_off_ps
    echo t_wl_closed_ps = $&t_wl_closed_ps
    echo t_smp_end_ps = $&t_smp_end_ps
    echo t_pwr_ps = $&t_pwr_ps
    echo t_ole_ps = $&t_ole_ps
    echo t_ole_off_ps = $&t_ole_off_ps
    echo t_pwr_off_ps = $&t_pwr_off_ps
    echo t_eq_on_ps = $&t_eq_on_ps
    echo t_pch_on_ps = $&t_pch_on_ps
    echo smp_to_pch_ps = $&smp_to_pch_ps
    echo ole_gap_ps = $&ole_gap_ps
  end
end

* write cycles at 2 and 22 ns, the bitline that falls is the one of the new data
foreach edge 2e-9 22e-9
  let rise = $edge
  let fall = $edge + 5e-9
  let stop = $edge + 10e-9
  let t_wren = -1
  let t_wri = -1
  let t_wlen = -1
  let t_wle = -1
  let t_pch_off = -1
  let t_bitline = -1
  let t_wl = -1
  let t_wl_closed = -1
  let t_wri_off = -1
  let t_pch_on = -1
  meas tran t_wren when v(WREN)=$&half rise=1 from=$&rise to=$&fall
  meas tran t_wri when v(WRI)=$&half rise=1 from=$&rise to=$&fall
  meas tran t_wlen when v(WLEN)=$&half rise=1 from=$&rise to=$&fall
  meas tran t_wle when v(WLE)=$&half rise=1 from=$&rise to=$&fall
  meas tran t_pch_off when v(PCHI_N)=$&half rise=1 from=$&rise to=$&fall
  if $edge lt 20e-9
    meas tran t_bitline when v(xcolumn.BLB)=$&half fall=1 from=$&rise to=$&fall
  else
    meas tran t_bitline when v(xcolumn.BL)=$&half fall=1 from=$&rise to=$&fall
  end
  meas tran t_wl when v(WL)=$&half rise=1 from=$&rise to=$&fall
  meas tran t_wl_closed when v(WL)=$&low fall=1 from=$&fall to=$&stop
  meas tran t_wri_off when v(WRI)=$&half fall=1 from=$&fall to=$&stop
  meas tran t_pch_on when v(PCHI_N)=$&half fall=1 from=$&fall to=$&stop
  let found = (t_wri gt 0) and (t_pch_off gt 0) and (t_bitline gt 0) and (t_wl gt 0) and (t_wren gt 0)
  let found = found and (t_wl_closed gt 0) and (t_wri_off gt 0) and (t_pch_on gt 0)
  let found = found and (t_wlen gt 0) and (t_wle gt 0)
  if found eq 0
    let missing = missing + 1
  end
  if (t_wle - t_wlen) lt wlen_to_wle
    let wlen_to_wle = t_wle - t_wlen
  end
  if (t_wri - t_wren) lt wren_to_wri
    let wren_to_wri = t_wri - t_wren
  end

  * interlocks of the write
  let order_errors = order_errors + (t_wl lt t_wri) + (t_wl lt t_bitline) + (t_wl lt t_pch_off)
  let order_errors = order_errors + (t_wri_off lt t_wl_closed) + (t_pch_on lt t_wl_closed)
  let inside = (tw gt rise) and (tw lt stop)
  let order_errors = order_errors + (abs(mean(smp_falls * inside) * length(tw) - 0) gt 0.5)
  let order_errors = order_errors + (abs(mean(wle_rises * inside) * length(tw) - 1) gt 0.5)
  let order_errors = order_errors + (abs(mean(pwr_rises * inside) * length(tw) - 0) gt 0.5)

  if $edge lt 20e-9
    let t_wri_ps = (t_wri - rise) * 1e12
    let t_write_wl_ps = (t_wl - rise) * 1e12
    let wri_to_wl_ps = (t_wl - t_wri) * 1e12
    let t_wri_off_ps = (t_wri_off - fall) * 1e12
    echo t_wri_ps = $&t_wri_ps
    echo t_write_wl_ps = $&t_write_wl_ps
    echo wri_to_wl_ps = $&wri_to_wl_ps
    echo t_wri_off_ps = $&t_wri_off_ps
  end
end

* matched delays from the pins, shortest of the four accesses
let wlen_to_wle_ps = wlen_to_wle * 1e12
let wren_to_wri_ps = wren_to_wri * 1e12
echo wlen_to_wle_ps = $&wlen_to_wle_ps
echo wren_to_wri_ps = $&wren_to_wri_ps

* address pin to the last line it moves where WLE meets it: the predecoded
* lines at the row gates, and A2 and A3 both ways at the gated predecoder
* Every crossing of half the supply is taken from the samples, because a line
* that glitches and settles late counts, and a quiet line must not stop the run.
let t_before = time[0,last - 1]
let t_after = time[1,last]
let aq_to_row = 0
foreach edge 3e-9 5e-9 7e-9 9e-9 11e-9 13e-9 15e-9 17e-9 19e-9 21e-9 23e-9 25e-9
  let start = $edge
  let stop = $edge + 1.9e-9
  let t_pin = 1
  foreach pin AQ0 AQ1 AQ2 AQ3
    let wave = v($pin)
    let before = wave[0,last - 1]
    let after = wave[1,last]
    let crossing = t_before + (half - before) * (t_after - t_before) / (after - before + (after eq before))
    let hit = ((before gt half) ne (after gt half)) * (crossing gt start) * (crossing lt stop)
    let t_pin = min(t_pin, vecmin(hit * crossing + (1 - hit)))
  end
  let t_settled = 0
  foreach line A2 A3 xaddress.A2_N xaddress.A3_N xaddress.LOW0 xaddress.LOW1 xaddress.LOW2 xaddress.LOW3
    let wave = v($line)
    let before = wave[0,last - 1]
    let after = wave[1,last]
    let crossing = t_before + (half - before) * (t_after - t_before) / (after - before + (after eq before))
    let hit = ((before gt half) ne (after gt half)) * (crossing gt start) * (crossing lt stop)
    let t_settled = max(t_settled, vecmax(hit * crossing))
  end
  if (t_pin lt stop) and (t_settled gt t_pin)
    let aq_to_row = max(aq_to_row, t_settled - t_pin)
  else
    let missing = missing + 1
  end
end

* data pin to the write driver's pull-down gates, D and its inverse
let dq_to_driver = 0
foreach edge 2.25e-9 22.25e-9
  let start = $edge
  let stop = $edge + 1.9e-9
  let t_pin = -1
  meas tran t_pin when v(DQ)=$&half cross=1 from=$&start to=$&stop
  let t_settled = 0
  foreach line D xcolumn.xwrite.DATA_N
    let wave = v($line)
    let before = wave[0,last - 1]
    let after = wave[1,last]
    let crossing = t_before + (half - before) * (t_after - t_before) / (after - before + (after eq before))
    let hit = ((before gt half) ne (after gt half)) * (crossing gt start) * (crossing lt stop)
    let t_settled = max(t_settled, vecmax(hit * crossing))
  end
  if (t_pin gt start) and (t_settled gt t_pin)
    let dq_to_driver = max(dq_to_driver, t_settled - t_pin)
  else
    let missing = missing + 1
  end
end

* latest arrival after the enable's pin that the core still meets
let aq_to_row_ps = aq_to_row * 1e12
let dq_to_driver_ps = dq_to_driver * 1e12
let aq_budget_ps = wlen_to_wle_ps - aq_to_row_ps
let dq_budget_ps = wren_to_wri_ps - dq_to_driver_ps
echo aq_to_row_ps = $&aq_to_row_ps
echo dq_to_driver_ps = $&dq_to_driver_ps
echo aq_budget_ps = $&aq_budget_ps
echo dq_budget_ps = $&dq_budget_ps

* every phase back at idle after the last access
let idle_errors = (v(PCHI_N)[last] gt half) + (v(WRI)[last] gt half) + (v(EQUALIZE)[last] lt half)
let idle_errors = idle_errors + (v(SMP_N)[last] lt half) + (v(PWR)[last] gt half)
let idle_errors = idle_errors + (v(PWR_N)[last] lt half) + (v(OLE)[last] gt half) + (v(WLE)[last] gt half)

* Q after the first read (1) and after the second (0)
let errors = (v(Q)[last] gt half)
let settled = 0
meas tran settled find v(Q) at=21.9e-9
let errors = errors + (settled lt half)

* a missing event counts as a violated interlock
let order_errors = order_errors + missing * 100
echo order_errors = $&order_errors
echo idle_errors = $&idle_errors
echo errors = $&errors
.endc
.end
