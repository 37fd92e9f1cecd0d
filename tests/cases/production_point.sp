* two-line hd buf_8 bus at 200 um, four events as separate transients, for the production deck test
$models
.temp 25
$netlists

* met1 at 0.893 ohm/um, 46 aF/um to ground and 113 aF/um to the neighbour, 200 um
.param rline=178.6 cline=9.2f ccline=22.6f steps=$steps
.param rstep={rline/steps} cstep={cline/steps} ccstep={ccline/steps}

* one T section of both lines
.subckt section a1 a2 b1 b2
ra1 a1 m1 {rstep/2}
rb1 m1 b1 {rstep/2}
ra2 a2 m2 {rstep/2}
rb2 m2 b2 {rstep/2}
cg1 m1 0 {cstep}
cg2 m2 0 {cstep}
cc m1 m2 {ccstep}
.ends section
$chain

* a Liberty transition of 0.1 ns is a 20 % to 80 % time of 0.1 ns in hd (derate 1), so the full swing takes 0.1 ns / 0.6
.param tr={0.1n/0.6} t0=0.3n shift=0
.param v1a=0 v1b=0 v2a=0 v2b=0
vdd vdd 0 1.8
vin1 in1 0 pwl(0 {v1a} {t0} {v1a} {t0+tr} {v1b})
vin2 in2 0 pwl(0 {v2a} {t0+shift} {v2a} {t0+shift+tr} {v2b})
xd1 in1 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_8
xd2 in2 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_8
xr1 f1 0 0 vdd vdd r1 sky130_fd_sc_hd__inv_2
xr2 f2 0 0 vdd vdd r2 sky130_fd_sc_hd__inv_2
co1 r1 0 5f
co2 r2 0 5f
.options method=gear reltol=1e-3

.control
* alterparam takes one parameter a line
* in-phase rise
alterparam v1a=0
alterparam v1b=1.8
alterparam v2a=0
alterparam v2b=1.8
alterparam shift=0
reset
tran 1p 3n 0 1p
meas tran a_in when v(in1)=0.9 rise=1
meas tran a_drv when v(d1)=0.9 rise=last
meas tran a_far when v(f1)=0.9 rise=last
meas tran a_rx when v(r1)=0.9 fall=last
meas tran a_low when v(f1)=0.36 rise=last
meas tran a_high when v(f1)=1.44 rise=last
meas tran a_settle find v(f1) at=2.95n

* out-phase fall, the rising aggressor shifted by $shift_seconds s
alterparam v1a=1.8
alterparam v1b=0
alterparam v2a=0
alterparam v2b=1.8
alterparam shift=$shift_seconds
reset
tran 1p 3n 0 1p
meas tran b_in when v(in1)=0.9 fall=1
meas tran b_drv when v(d1)=0.9 fall=last
meas tran b_far when v(f1)=0.9 fall=last
meas tran b_rx when v(r1)=0.9 rise=last
meas tran b_high when v(f1)=1.44 fall=last
meas tran b_low when v(f1)=0.36 fall=last
meas tran b_settle find v(f1) at=2.95n

* rise with the aggressor held high
alterparam v1a=0
alterparam v1b=1.8
alterparam v2a=1.8
alterparam v2b=1.8
alterparam shift=0
reset
tran 1p 3n 0 1p
meas tran c_in when v(in1)=0.9 rise=1
meas tran c_drv when v(d1)=0.9 rise=last
meas tran c_far when v(f1)=0.9 rise=last
meas tran c_rx when v(r1)=0.9 fall=last
meas tran c_low when v(f1)=0.36 rise=last
meas tran c_high when v(f1)=1.44 rise=last
meas tran c_settle find v(f1) at=2.95n

* victim held low under a rising aggressor
alterparam v1a=0
alterparam v1b=0
alterparam v2a=0
alterparam v2b=1.8
alterparam shift=0
reset
tran 1p 3n 0 1p
meas tran d_peak max v(f1)
meas tran d_settle find v(f1) at=2.95n
quit
.endc
.end
