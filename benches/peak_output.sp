peak output at full-scale code, one path at a time

.include $ROOT/circuits/envelope_path.sp
.include $ROOT/circuits/modulator_core.sp
.include $ROOT/benches/fixtures.inc

* supplies and test set
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
xlo lo_ip lo_in lo_qp lo_qn 0 quadrature_lo start=0
rload rf_out 0 50

* static controls through 1 kohm: awake, polarity 0, both codes 63
rpower_down power_down 0 1k
rpolarity_i polarity_i 0 1k
rpolarity_q polarity_q 0 1k
rcode code vddd 1k

* LO parked for the operating point, then switching from 2 ns
vlo_enable lo_enable_source 0 pwl(0 0 2n 0 2.05n {vddd})
rlo_enable lo_enable_source lo_enable 1k

* I path on until 21 ns, then Q path on
* The I window opens 16 ns after the LO starts switching, because the output at ss_1v08_m40c
* and 8 GHz still falls by about 0.15 dB after the 9.2 ns LO start-up. The Q window opens
* 6 ns after the swap, about ten time constants of the baseband filter.
.param t_read_i=18n t_swap=21n t_settle=6n
von_i on_i_source 0 pwl(0 0 {t_swap} 0 {t_swap+50p} {vdd})
voff_i off_i_source 0 pwl(0 {vdd} {t_swap+20p} {vdd} {t_swap+70p} 0)
von_q on_q_source 0 pwl(0 {vdd} {t_swap+20p} {vdd} {t_swap+70p} 0)
voff_q off_q_source 0 pwl(0 0 {t_swap} 0 {t_swap+50p} {vdd})
ron_i on_i_source on_i 100
roff_i off_i_source off_i 100
ron_q on_q_source on_q 100
roff_q off_q_source off_q 100

* weights 63 on every segment
ruse use 0 100
rdrop drop vdd 100

xdut vdd 0 lo_ip lo_in lo_qp lo_qn rf_out power_down lo_enable polarity_i polarity_q
+ code code code code code code code code code code code code
+ on_i off_i on_q off_q use drop static_core

* correlation with the LO
bcorrelate_c corr_c 0 v=v(rf_out)*cos({6.283185307*flo}*time)
bcorrelate_s corr_s 0 v=v(rf_out)*sin({6.283185307*flo}*time)

* Hold the timestep to a 14th of the LO period with trapezoidal integration, as the pulse
* testbench does
.option reltol=2e-3 trtol=14 method=trap
.tran {1/(14*flo)} 30n 0 {1/(14*flo)}
.save v(rf_out) v(corr_c) v(corr_s)

* measure over 12 whole LO periods
.meas tran ci_c integ v(corr_c) from={t_read_i} to={t_read_i+12/flo}
.meas tran ci_s integ v(corr_s) from={t_read_i} to={t_read_i+12/flo}
.meas tran cq_c integ v(corr_c) from={t_swap+t_settle} to={t_swap+t_settle+12/flo}
.meas tran cq_s integ v(corr_s) from={t_swap+t_settle} to={t_swap+t_settle+12/flo}
.meas tran peak_i_dbm param='10*log10((2*flo/12)^2*(ci_c^2+ci_s^2)/100/1e-3)'
.meas tran peak_q_dbm param='10*log10((2*flo/12)^2*(cq_c^2+cq_s^2)/100/1e-3)'
.meas tran peak_dbm param='min(peak_i_dbm, peak_q_dbm)'


* headroom with the LO running: the highest unit drain of bits 3 to 5 in segments 0, 5 and 10,
* against the saturation voltage of a replica unit on the same reference line
* The replica's drain sits at vdd/2, deep in saturation, so its Vdsat is that of a unit at the same gate bias.
xreplica_i replica_drain_i xdut.xcore.vbp_i vdd vdd sg13_lv_pmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xreplica_q replica_drain_q xdut.xcore.vbp_q vdd vdd sg13_lv_pmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
vreplica_i replica_drain_i 0 {vdd/2}
vreplica_q replica_drain_q 0 {vdd/2}

.save @n.xreplica_i.nsg13_lv_pmos[vdss] @n.xreplica_q.nsg13_lv_pmos[vdss] v(xdut.xcore.xpath_i.filtered) v(xdut.xcore.mix_ip) v(xdut.xcore.xpath_q.filtered) v(xdut.xcore.mix_qp)
.save v(xdut.xcore.xpath_i.xdac.xsegment0_unit3)
.save v(xdut.xcore.xpath_i.xdac.xsegment0_unit4)
.save v(xdut.xcore.xpath_i.xdac.xsegment0_unit5)
.save v(xdut.xcore.xpath_i.xdac.xsegment5_unit3)
.save v(xdut.xcore.xpath_i.xdac.xsegment5_unit4)
.save v(xdut.xcore.xpath_i.xdac.xsegment5_unit5)
.save v(xdut.xcore.xpath_i.xdac.xsegment10_unit3)
.save v(xdut.xcore.xpath_i.xdac.xsegment10_unit4)
.save v(xdut.xcore.xpath_i.xdac.xsegment10_unit5)
.save v(xdut.xcore.xpath_q.xdac.xsegment0_unit3)
.save v(xdut.xcore.xpath_q.xdac.xsegment0_unit4)
.save v(xdut.xcore.xpath_q.xdac.xsegment0_unit5)
.save v(xdut.xcore.xpath_q.xdac.xsegment5_unit3)
.save v(xdut.xcore.xpath_q.xdac.xsegment5_unit4)
.save v(xdut.xcore.xpath_q.xdac.xsegment5_unit5)
.save v(xdut.xcore.xpath_q.xdac.xsegment10_unit3)
.save v(xdut.xcore.xpath_q.xdac.xsegment10_unit4)
.save v(xdut.xcore.xpath_q.xdac.xsegment10_unit5)
.meas tran drain_i0_3 max v(xdut.xcore.xpath_i.xdac.xsegment0_unit3) from={t_read_i} to={t_read_i+12/flo}
.meas tran drain_i0_4 max v(xdut.xcore.xpath_i.xdac.xsegment0_unit4) from={t_read_i} to={t_read_i+12/flo}
.meas tran drain_i0_5 max v(xdut.xcore.xpath_i.xdac.xsegment0_unit5) from={t_read_i} to={t_read_i+12/flo}
.meas tran drain_i5_3 max v(xdut.xcore.xpath_i.xdac.xsegment5_unit3) from={t_read_i} to={t_read_i+12/flo}
.meas tran drain_i5_4 max v(xdut.xcore.xpath_i.xdac.xsegment5_unit4) from={t_read_i} to={t_read_i+12/flo}
.meas tran drain_i5_5 max v(xdut.xcore.xpath_i.xdac.xsegment5_unit5) from={t_read_i} to={t_read_i+12/flo}
.meas tran drain_i10_3 max v(xdut.xcore.xpath_i.xdac.xsegment10_unit3) from={t_read_i} to={t_read_i+12/flo}
.meas tran drain_i10_4 max v(xdut.xcore.xpath_i.xdac.xsegment10_unit4) from={t_read_i} to={t_read_i+12/flo}
.meas tran drain_i10_5 max v(xdut.xcore.xpath_i.xdac.xsegment10_unit5) from={t_read_i} to={t_read_i+12/flo}
.meas tran highest_drain_i param='max(max(max(max(max(max(max(max(drain_i0_3,drain_i0_4),drain_i0_5),drain_i5_3),drain_i5_4),drain_i5_5),drain_i10_3),drain_i10_4),drain_i10_5)'
.meas tran vdsat_i avg @n.xreplica_i.nsg13_lv_pmos[vdss] from={t_read_i} to={t_read_i+12/flo}
.meas tran headroom_i param='vdd - highest_drain_i - vdsat_i'
.meas tran switch_drop_i avg par('v(xdut.xcore.xpath_i.filtered) - v(xdut.xcore.mix_ip)') from={t_read_i} to={t_read_i+12/flo}
.meas tran drain_q0_3 max v(xdut.xcore.xpath_q.xdac.xsegment0_unit3) from={t_swap+t_settle} to={t_swap+t_settle+12/flo}
.meas tran drain_q0_4 max v(xdut.xcore.xpath_q.xdac.xsegment0_unit4) from={t_swap+t_settle} to={t_swap+t_settle+12/flo}
.meas tran drain_q0_5 max v(xdut.xcore.xpath_q.xdac.xsegment0_unit5) from={t_swap+t_settle} to={t_swap+t_settle+12/flo}
.meas tran drain_q5_3 max v(xdut.xcore.xpath_q.xdac.xsegment5_unit3) from={t_swap+t_settle} to={t_swap+t_settle+12/flo}
.meas tran drain_q5_4 max v(xdut.xcore.xpath_q.xdac.xsegment5_unit4) from={t_swap+t_settle} to={t_swap+t_settle+12/flo}
.meas tran drain_q5_5 max v(xdut.xcore.xpath_q.xdac.xsegment5_unit5) from={t_swap+t_settle} to={t_swap+t_settle+12/flo}
.meas tran drain_q10_3 max v(xdut.xcore.xpath_q.xdac.xsegment10_unit3) from={t_swap+t_settle} to={t_swap+t_settle+12/flo}
.meas tran drain_q10_4 max v(xdut.xcore.xpath_q.xdac.xsegment10_unit4) from={t_swap+t_settle} to={t_swap+t_settle+12/flo}
.meas tran drain_q10_5 max v(xdut.xcore.xpath_q.xdac.xsegment10_unit5) from={t_swap+t_settle} to={t_swap+t_settle+12/flo}
.meas tran highest_drain_q param='max(max(max(max(max(max(max(max(drain_q0_3,drain_q0_4),drain_q0_5),drain_q5_3),drain_q5_4),drain_q5_5),drain_q10_3),drain_q10_4),drain_q10_5)'
.meas tran vdsat_q avg @n.xreplica_q.nsg13_lv_pmos[vdss] from={t_swap+t_settle} to={t_swap+t_settle+12/flo}
.meas tran headroom_q param='vdd - highest_drain_q - vdsat_q'
.meas tran switch_drop_q avg par('v(xdut.xcore.xpath_q.filtered) - v(xdut.xcore.mix_qp)') from={t_swap+t_settle} to={t_swap+t_settle+12/flo}
.meas tran unit_headroom_v param='min(headroom_i, headroom_q)'
.meas tran polarity_drop_v param='max(switch_drop_i, switch_drop_q)'

.end
