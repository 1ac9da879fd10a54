* DC restore bench: settling after the light steps on, sink range and loop gain
.include benches/photodiode.sp
.param wire_all=1 wire_summer=1

* CTLE input stand-in, one device a side with degeneration and load
.subckt ctle_stub inp inn vdd vss
Nin1 d1 inp s1 vss nmos_lvt l=20n nfin=100
Nin2 d2 inn s2 vss nmos_lvt l=20n nfin=100
Rs1 s1 vss 150
Rs2 s2 vss 150
Rd1 vdd d1 250
Rd2 vdd d2 250
.ends ctle_stub

* front end as in the lane, the sink drain brought out to the bench
.subckt front light sink_drain vdd vss nbias vcm mute
xpd light pd vdd photodiode
xtia pd tia_out vdd vss tia
xrep rep_in rep_out vdd vss tia scale=0.286
xdcr tia_out rep_out rep_filt sink_drain nbias vdd vss dc_restore
xcpl tia_out rep_filt ctle_inp ctle_inn vcm mute vdd vss couple
xload ctle_inp ctle_inn vdd vss ctle_stub
.ends front

vdd vdd 0 {vdd}
ibias vdd nbias 20u
Nbias nbias nbias 0 0 nmos_lvt l=20n nfin=2
vvcm vcm_src 0 0.45
Rvcm vcm_src vcm 100
vmute mute_src 0 0
Rmute mute_src mute 1k

* closed loop: light off, then on at the mean of 100 uA OMA from 0.2 us
vlight_a light_a 0 pwl(0 0 200n 0 201n 0.0836)
xa light_a sink_a vdd 0 nbias vcm mute front
vsink_a xa.pd sink_a 0

* Loop opened at the sink drain for the loop gain. The inductor carries the DC
* sink current to the TIA input, the capacitor returns the AC sink current to
* ground through vsense, and the test current goes in where the light would.
vlight_b light_b 0 0.0836
xb light_b sink_b vdd 0 nbias vcm mute front
Lbreak xb.pd sink_b 1k
Cbreak sink_b sense 1
vsense sense 0 0
itest 0 xb.pd dc 0 ac 1

.control
set noaskquit

* sink range over the light level (1 V of light is 1 mA)
dc vlight_a 0 0.25 0.002
let sink = i(vsink_a)*1e6
let err = (v(xa.tia_out) - v(xa.rep_filt))*1e3
meas dc sink_zero find sink at=0
meas dc err_zero find err at=0
meas dc sink_full find sink at=0.2
meas dc err_full find err at=0.2
meas dc sink_top find sink at=0.25
echo "sink_at_zero_light_ua = $&sink_zero"
echo "restore_error_zero_light_mv = $&err_zero"
echo "sink_at_200ua_ua = $&sink_full"
echo "restore_error_200ua_mv = $&err_full"
echo "sink_at_250ua_ua = $&sink_top"

* loop gain at the mean light
op
let i_dcr = -i(vdd)
ac dec 50 1k 100meg
let loop = -i(vsense)
let loop_mag = mag(loop)
let loop_ph = 180*cph(loop)/pi
meas ac loop_dc find loop_mag at=1k
meas ac ugf_hz when loop_mag=1 fall=1
meas ac ph_ugf find loop_ph at=ugf_hz
let dcr_ugf_khz = ugf_hz/1e3
let dcr_pm_deg = 180 + ph_ugf
echo "dcr_loop_gain_dc = $&loop_dc"
echo "dcr_ugf_khz = $&dcr_ugf_khz"
echo "dcr_pm_deg = $&dcr_pm_deg"

* settling after the light steps on
tran 0.5n 6u 0 1n
let t_last = time[length(time)-1]
let sink_t = i(vsink_a)*1e6
let err_t = (v(xa.tia_out) - v(xa.rep_filt))*1e3
meas tran sink_end find sink_t at=6u
meas tran err_end find err_t at=6u
let err_dev = abs(err_t - err_end)
let sink_dev = abs(sink_t - sink_end)
meas tran t_err when err_dev=1 cross=last
meas tran t_sink when sink_dev=0.836 cross=last
let settle_err_us = (t_err - 201n)*1e6
let settle_sink_us = (t_sink - 201n)*1e6
meas tran err_at_4us find err_t at=4.201u
if t_last > 5.999u
  echo "sink_final_ua = $&sink_end"
  echo "restore_error_final_mv = $&err_end"
  echo "restore_error_at_4us_mv = $&err_at_4us"
  echo "settle_1mv_us = $&settle_err_us"
  echo "settle_sink_1pct_us = $&settle_sink_us"
else
  echo "transient stopped at $&t_last s"
end
.endc
.end
