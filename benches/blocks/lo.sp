lo path block bench: balun, buffer, detector and test switch

.param vdd=3.3 vdd_core=1.2 lo_dbm=-4 lpeak=5.6n
.param lo_amp={2*sqrt(2*50*10**(lo_dbm/10)*1e-3)}

.include ../../circuits/coil.spice
.include ../../circuits/lo_balun.spice
.include ../../circuits/lo_buffer.spice
.include ../../circuits/lo_detector.spice
.include ../../circuits/tm_switch.spice

* supplies and bias stand-ins
vcc vcc 0 {vdd}
vdd vdd 0 {vdd_core}
vlo_bias vb_lo 0 {vdd-1.1}
iptat vcc vb_ptat 0.75m
xqu vb_ptat vb_ptat reu 0 npn13G2 Nx=1
xreu reu 0 0 rppd w=2u l=1.31u
isink vcc vg_sink 0.25m
xmu vg_sink vg_sink 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u
vmon mon_src 0 0.15
rmon mon_src mon 25

* lo source
vlo lo_src 0 dc 0 sin(0 {lo_amp} 5.79g)
rlo lo_src lo 50

* lo path
xbal lo inp inn 0 lo_balun
xbuf inp inn outp outn lp ln ls vcc 0 vb_lo vb_ptat lo_buffer
xlp lp ls coil l={lpeak}
xln ln ls coil l={lpeak}
xdet inp inn hold det_gate vcc 0 lo_detector
xsw sel_det sel_tail hold mon det_gate vg_sink dcmon vcc 0 tm_switch

* quad base stand-ins
xcqp outp qbp cap_cmim w=18.3u l=18.3u
xcqn outn qbn cap_cmim w=18.3u l=18.3u
vquad vq 0 1.75
xrqp vq qbp 0 rppd w=2u l=5.15u
xrqn vq qbn 0 rppd w=2u l=5.15u
cqp qbp 0 80f
cqn qbn 0 80f

* test mode 01, dcmon load
vsd sd_src 0 pwl(0 0 1n {vdd_core})
rsd sd_src sel_det 1k
vst st_src 0 0
rst st_src sel_tail 1k
rdm dcmon 0 1meg
cdm dcmon 0 10p

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(qbp) v(qbn) v(outp) v(outn) v(inp) v(inn) v(hold) v(dcmon) v(vcc) v(xbuf.tail) v(xbuf.re) v(xdet.c1) v(xdet.c2) i(vcc)


foreach dbm -4 -10
  alterparam lo_dbm = $dbm
  reset
  tran 2p 40n 0 2p
  meas tran qp_max max v(qbp) from=30n to=40n
  meas tran qp_min min v(qbp) from=30n to=40n
  meas tran qn_max max v(qbn) from=30n to=40n
  meas tran qn_min min v(qbn) from=30n to=40n
  meas tran hold_avg avg v(hold) from=30n to=40n
  meas tran dcmon_avg avg v(dcmon) from=30n to=40n
  meas tran icc_avg avg i(vcc) from=30n to=40n
  let ap = (qp_max - qp_min)/2
  let an = (qn_max - qn_min)/2
  echo "tt 3.3 V 27 C lo $dbm dBm: swing per side (V) $&ap $&an, hold (V) $&hold_avg, dcmon (V) $&dcmon_avg"
end

* peak vce at 3.6 v and -40 c
alterparam vdd = 3.6
option temp = -40
foreach dbm -4 -10
  alterparam lo_dbm = $dbm
  reset
  tran 2p 40n 0 2p
  let vce_buf_q1 = v(outn)-v(xbuf.tail)
  meas tran vce_buf_q1_pk max vce_buf_q1 from=30n to=40n
  let vce_buf_q2 = v(outp)-v(xbuf.tail)
  meas tran vce_buf_q2_pk max vce_buf_q2 from=30n to=40n
  let vce_buf_q3 = v(xbuf.tail)-v(xbuf.re)
  meas tran vce_buf_q3_pk max vce_buf_q3 from=30n to=40n
  let vce_det_d1 = v(vcc)-v(xdet.c1)
  meas tran vce_det_d1_pk max vce_det_d1 from=30n to=40n
  let vce_det_d2 = v(vcc)-v(xdet.c2)
  meas tran vce_det_d2_pk max vce_det_d2 from=30n to=40n
  let vce_det_q1 = v(xdet.c1)-v(hold)
  meas tran vce_det_q1_pk max vce_det_q1 from=30n to=40n
  let vce_det_q2 = v(xdet.c2)-v(hold)
  meas tran vce_det_q2_pk max vce_det_q2 from=30n to=40n
  echo "3.6 V -40 C lo $dbm dBm peak vce (V): xbuf.xq1 $&vce_buf_q1_pk xbuf.xq2 $&vce_buf_q2_pk xbuf.xq3 $&vce_buf_q3_pk xdet.xd1 $&vce_det_d1_pk xdet.xd2 $&vce_det_d2_pk xdet.xq1 $&vce_det_q1_pk xdet.xq2 $&vce_det_q2_pk"
end
.endc
.end
