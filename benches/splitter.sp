copixeltanh splitter: half lines and pin level over the input range, recovery and full-scale steps
.include ../cells/bias.spice
.include ../cells/trim_dac.spice
.include ../cells/splitter.spice
.option method=gear

* stand-in for the pieces and the comparator of one half: 45 units and their cascodes from a pmos diode
.subckt half_load vdd vss h drain diode
xua u_1 h vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=12 m=45 mult=45 ad=0.145 as=0.145 pd=1.58 ps=1.58
xub drain_u h u_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=12 m=45 mult=45 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc drain h drain_u vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=45 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd diode diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cw1 drain vss 10f
cw2 drain_u vss 2f
cw3 u_1 vss 2f
.ends half_load

vdd vdd 0 {vdd}
vsup vdds 0 {vdd}

* +2.5 ua, to +7.5 and back at 10 and 15 us; -2.5 ua from 25 us, to -7.5 and back at 35 and 40 us; -5 ua from
* 50 us, full-scale steps up at 60 us and down at 70 us; 20 ns edges
iin 0 isn dc 0 pwl(0 2.5u 10u 2.5u 10.02u 7.5u 15u 7.5u 15.02u 2.5u 25u 2.5u 25.02u -2.5u 35u -2.5u
+ 35.02u -7.5u 40u -7.5u 40.02u -2.5u 50u -2.5u 50.02u -5u 60u -5u 60.02u 5u 70u 5u 70.02u -5u)
vsn isn iin 0
rin iin 0 100meg
cin iin 0 1p

* code 16
xt4 0 0 vdd vdd trim4 nc4 sky130_fd_sc_hd__conb_1
xt3 0 0 vdd vdd nc3 trim3 sky130_fd_sc_hd__conb_1
xt2 0 0 vdd vdd nc2 trim2 sky130_fd_sc_hd__conb_1
xt1 0 0 vdd vdd nc1 trim1 sky130_fd_sc_hd__conb_1
xt0 0 0 vdd vdd nc0 trim0 sky130_fd_sc_hd__conb_1
xbias vdd 0 vbp_raw vcp_raw bias
xdac vdd 0 vbp_raw vcp_raw trim4 trim3 trim2 trim1 trim0 vcn vbn vcn vbp vcp trim_dac

xdut vdds 0 vbn vcn vbp vcp iin hp hn splitter

* half-line loads, each through its ammeter
xlp vdd 0 hp drain_p diode_p half_load
vlp diode_p drain_p 0
xln vdd 0 hn drain_n diode_n half_load
vln diode_n drain_n 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* static sweep, a little past full scale so that the ends can be read; a half line is the current of
* 10 units, 10/45 of its load
dc iin -5.01u 5.01u 20n
let isrc = i(vsn)
let iplus = i(vlp) * 10 / 45
let iminus = i(vln) * 10 / 45
let loss = v(iin) / 100meg
let sum_error = 100 * ((iplus - iminus) / 0.4 - isrc) / 2u
let sum_error_cell = 100 * ((iplus - iminus) / 0.4 - (isrc - loss)) / 2u
let sum_error_pct = vecmax(abs(sum_error))
let sum_error_cell_pct = vecmax(abs(sum_error_cell))
let pin_v_min = vecmin(v(iin))
let pin_v_max = vecmax(v(iin))
let pin_loss_pct = 100 * vecmax(abs(loss)) / 2u
print sum_error_pct sum_error_cell_pct pin_v_min pin_v_max pin_loss_pct

* a failed measurement keeps its old value, so each starts negative and is counted
let missing_measurements = 0
foreach name qp qn hp_m25 hp_m12 hp_m005 hp_p005 hp_p12 hp_p25 hn_m25 hn_m12 hn_m005 hn_p005 hn_p12 hn_p25 sup0 unit_vds_plus unit_vds_minus load_vds_plus load_vds_minus
  let $name = -1
end
meas dc qp find iplus at=0
meas dc qn find iminus at=0
meas dc hp_m25 find iplus at=-5u
meas dc hp_m12 find iplus at=-2.4u
meas dc hp_m005 find iplus at=-0.1u
meas dc hp_p005 find iplus at=0.1u
meas dc hp_p12 find iplus at=2.4u
meas dc hp_p25 find iplus at=5u
meas dc hn_m25 find iminus at=-5u
meas dc hn_m12 find iminus at=-2.4u
meas dc hn_m005 find iminus at=-0.1u
meas dc hn_p005 find iminus at=0.1u
meas dc hn_p12 find iminus at=2.4u
meas dc hn_p25 find iminus at=5u
meas dc sup0 find i(vsup) at=0
let q_na_plus = 1e9 * qp / 0.4
let q_na_minus = 1e9 * qn / 0.4
print q_na_plus q_na_minus

* each half against its share of the input, in % of 2 ua: the on half against |iin|, the off half against 0
let half_error_plus_m25 = 100 * (hp_m25 / 0.4) / 2u
let half_error_plus_m12 = 100 * (hp_m12 / 0.4) / 2u
let half_error_plus_m005 = 100 * (hp_m005 / 0.4) / 2u
let half_error_plus_p005 = 100 * (hp_p005 / 0.4 - 0.1u) / 2u
let half_error_plus_p12 = 100 * (hp_p12 / 0.4 - 2.4u) / 2u
let half_error_plus_p25 = 100 * (hp_p25 / 0.4 - 5u) / 2u
let half_error_minus_m25 = 100 * (hn_m25 / 0.4 - 5u) / 2u
let half_error_minus_m12 = 100 * (hn_m12 / 0.4 - 2.4u) / 2u
let half_error_minus_m005 = 100 * (hn_m005 / 0.4 - 0.1u) / 2u
let half_error_minus_p005 = 100 * (hn_p005 / 0.4) / 2u
let half_error_minus_p12 = 100 * (hn_p12 / 0.4) / 2u
let half_error_minus_p25 = 100 * (hn_p25 / 0.4) / 2u
print half_error_plus_m25 half_error_plus_m12 half_error_plus_m005 half_error_plus_p005 half_error_plus_p12 half_error_plus_p25
print half_error_minus_m25 half_error_minus_m12 half_error_minus_m005 half_error_minus_p005 half_error_minus_p12 half_error_minus_p25

* supply of the block at x = 0 and its worst over the sweep
let supply_ua = -1e6 * sup0
let supply_max_ua = 1e6 * vecmax(-i(vsup))
print supply_ua supply_max_ua

* drain voltage of the half-line units at full scale, in the diodes and in the loads
meas dc unit_vds_plus find v(xdut.nmn) at=5u
meas dc unit_vds_minus find v(xdut.nhn) at=-5u
meas dc load_vds_plus find v(xlp.drain_u) at=5u
meas dc load_vds_minus find v(xln.drain_u) at=-5u

foreach name qp qn hp_m25 hp_m12 hp_m005 hp_p005 hp_p12 hp_p25 hn_m25 hn_m12 hn_m005 hn_p005 hn_p12 hn_p25 sup0 unit_vds_plus unit_vds_minus load_vds_plus load_vds_minus
  let missing_measurements = missing_measurements + ($name eq -1)
end
print missing_measurements

* recovery and full-scale steps
tran 2n 80u 0 10n
let isrc = i(vsn)
let iplus = i(vlp) * 10 / 45
let iminus = i(vln) * 10 / 45
wrdata splitter.dat isrc iplus iminus
.endc
.end
