copixeltanh stability of the input gate-line follower loop at x = -2.5 and +2.5
* the loop is closed inside input_mirror, so its phase margin is estimated from the closed-loop response of
* the gate line to the input current: for a second-order loop, the gain at -90 degrees against the gain at low
* frequency gives the damping, and the damping gives the phase margin
.include ../cells/copixeltanh.spice
.param ibias=-5u

vdd vdd 0 {vdd}
iin 0 isn dc {ibias} ac 1
vsn isn iin 0
rin iin 0 100meg
cin iin 0 1p
iref 0 iref 4u
rref iref 0 100meg
cref iref 0 1p

* code 16 and the comparator disabled, as after calibration
xt4 0 0 vdd vdd trim4 nc4 sky130_fd_sc_hd__conb_1
xt3 0 0 vdd vdd nc3 trim3 sky130_fd_sc_hd__conb_1
xt2 0 0 vdd vdd nc2 trim2 sky130_fd_sc_hd__conb_1
xt1 0 0 vdd vdd nc1 trim1 sky130_fd_sc_hd__conb_1
xt0 0 0 vdd vdd nc0 trim0 sky130_fd_sc_hd__conb_1
xten 0 0 vdd vdd nce en sky130_fd_sc_hd__conb_1

xdut vdd 0 iin iout iref trim4 trim3 trim2 trim1 trim0 en cmp copixeltanh

vmo iout tg 0
xtgn tg vdd ld 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgp tg 0 ld vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xld ld ld 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcl ld 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

.control
set num_threads=1
let margins = vector(2)
let index = 0
foreach bias -5u 5u
  alterparam ibias=$bias
  reset
  ac dec 40 1k 10g
  let gain = mag(v(xdut.gin))
  let phase = 180/pi*cph(v(xdut.gin))
  meas ac g0 find gain at=1k
  meas ac f90 when phase=-90
  meas ac g90 find gain at=f90
  let zeta = g0/(2*g90)
  let margins[index] = 180/pi*atan(2*zeta/sqrt(sqrt(1+4*zeta^4)-2*zeta^2))
  let index = index + 1
end
let pm_low_x = margins[0]
let pm_high_x = margins[1]
print pm_low_x pm_high_x
let phase_margin_deg = vecmin(margins)
print phase_margin_deg
.endc
.end
