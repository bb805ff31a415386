lyssram word line after the sample, with WLEN falling late
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/lyssram_column.spice

* supplies ramp up from zero, so the run starts from power-up with every input low
vcore VDD 0 pwl(0 0 1n {vdd})
vbench VBENCH 0 pwl(0 0 1n {vdd})
vtrim0 TRIM0 0 pwl(0 0 1n {vdd})
vtrim1 TRIM1 0 0

* a read at 2 ns, SENSE falls 0.3 ns ahead of PCH_N and WLEN
vsource_access ACCESS_SOURCE 0 pwl(0 0 2n 0 2.05n {vdd} 7.3n {vdd} 7.35n 0)
vsource_sense SENSE_SOURCE 0 pwl(0 0 2n 0 2.05n {vdd} 7n {vdd} 7.05n 0)
xdrive_pch_n PCH_N ACCESS_SOURCE VBENCH 0 sg13g2_buf_1
xdrive_wlen WLEN ACCESS_SOURCE VBENCH 0 sg13g2_buf_1
xdrive_sense SENSE SENSE_SOURCE VBENCH 0 sg13g2_buf_1
xdrive_wren WREN 0 VBENCH 0 sg13g2_buf_1
xdrive_d D VBENCH VBENCH 0 sg13g2_buf_1

xphase PCH_N WLEN SENSE WREN RWL TAP DLY_IN WLE PCHI_N WRI EQUALIZE SMP_N PWR PWR_N OLE VDD 0 lyssram_phase_gen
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
.ic v(xcolumn.xcell0.Q)={vdd} v(xcolumn.xcell0.QB)=0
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
save v(VDD) v(WL) v(TAP) v(PCHI_N)
tran 5p 10n 0 20p uic

let supply = v(VDD)[length(time) - 1]
let half = supply / 2
let low = 0.05 * supply

* from the word line closed by the sample-done latch to the precharge back on
* The window opens at 5% of VDD, which keeps the tail of the closing edge out of the peak.
let t_closed = -1
let t_precharge = -1
meas tran t_tap when v(TAP)=$&half rise=1
meas tran t_closed when v(WL)=$&low fall=1 from=2e-9
meas tran t_precharge when v(PCHI_N)=$&half fall=1 from=7e-9
if (t_closed lt 0) or (t_precharge lt 0) or (t_closed gt 7e-9)
  let wl_peak_mv = 1e6
else
  meas tran wl_peak max v(WL) from=$&t_closed to=$&t_precharge
  let wl_peak_mv = wl_peak * 1e3
end
echo wl_peak_mv = $&wl_peak_mv
.endc
.end
