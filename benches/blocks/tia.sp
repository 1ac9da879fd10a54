* TIA block bench: main TIA, replica, DC restore and coupling from the bench photodiode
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

* supplies, one per block for the current figures
vdd_tia vdd_t 0 {vdd}
vdd_rep vdd_r 0 {vdd}
vdd_dcr vdd_d 0 {vdd}
vdd_cpl vdd_c 0 {vdd}
vdd_load vdd_l 0 {vdd}

* bias stand-ins
ibias vdd_l nbias 20u
Nbias nbias nbias 0 0 nmos_lvt l=20n nfin=2
vvcm vcm_src 0 0.45
Rvcm vcm_src vcm 100
vmute mute_src 0 0
Rmute mute_src mute 1k

* light at the mean, then PRBS7 at 100 uA OMA (1 V is 1 mA)
vlight light 0 pwl(
+ 0p 0.0836 995p 0.0836 1005p 0.0336 1370p 0.0336 1380p 0.1336 1432.5p 0.1336 1442.5p 0.0336 1745p
+ 0.0336 1755p 0.1336 1870p 0.1336 1880p 0.0336 2120p 0.0336 2130p 0.1336 2182.5p 0.1336 2192.5p
+ 0.0336 2245p 0.0336 2255p 0.1336 2307.5p 0.1336 2317.5p 0.0336 2495p 0.0336 2505p 0.1336 2745p
+ 0.1336 2755p 0.0336 2870p 0.0336 2880p 0.1336 2932.5p 0.1336 2942.5p 0.0336 3120p 0.0336 3130p
+ 0.1336 3182.5p 0.1336 3192.5p 0.0336 3245p 0.0336 3255p 0.1336 3370p 0.1336 3380p 0.0336 3495p
+ 0.0336 3505p 0.1336 3682.5p 0.1336 3692.5p 0.0336 3745p 0.0336 3755p 0.1336 3807.5p 0.1336
+ 3817.5p 0.0336 3870p 0.0336 3880p 0.1336 3932.5p 0.1336 3942.5p 0.0336 4057.5p 0.0336 4067.5p
+ 0.1336 4370p 0.1336 4380p 0.0336 4432.5p 0.0336 4442.5p 0.1336 4495p 0.1336 4505p 0.0336 4745p
+ 0.0336 4755p 0.1336 4932.5p 0.1336 4942.5p 0.0336 5120p 0.0336 5130p 0.1336 5182.5p 0.1336
+ 5192.5p 0.0336 5307.5p 0.0336 5317.5p 0.1336 5370p 0.1336 5380p 0.0336 5495p 0.0336 5505p 0.1336
+ 5620p 0.1336 5630p 0.0336 5682.5p 0.0336 5692.5p 0.1336 5807.5p 0.1336 5817.5p 0.0336 5870p
+ 0.0336 5880p 0.1336 5932.5p 0.1336 5942.5p 0.0336 5995p 0.0336 6005p 0.1336 6120p 0.1336 6130p
+ 0.0336 6182.5p 0.0336 6192.5p 0.1336 6432.5p 0.1336 6442.5p 0.0336 6495p 0.0336 6505p 0.1336
+ 6620p 0.1336 6630p 0.0336 6807.5p 0.0336 6817.5p 0.1336 6932.5p 0.1336 6942.5p 0.0336 6995p
+ 0.0336 7005p 0.1336 7057.5p 0.1336 7067.5p 0.0336 7182.5p 0.0336 7192.5p 0.1336 7245p 0.1336
+ 7255p 0.0336 7307.5p 0.0336 7317.5p 0.1336 7495p 0.1336 7505p 0.0336 7557.5p 0.0336 7567.5p
+ 0.1336 7745p 0.1336 7755p 0.0336 7870p 0.0336 7880p 0.1336 7995p 0.1336 8005p 0.0336 8120p
+ 0.0336 8130p 0.1336 8182.5p 0.1336 8192.5p 0.0336 8245p 0.0336 8255p 0.1336 8307.5p 0.1336
+ 8317.5p 0.0336 8370p 0.0336 8380p 0.1336 8432.5p 0.1336 8442.5p 0.0336 8495p 0.0336 8505p 0.1336
+ 8937.5p 0.1336
+ ) ac 1
xpd light pd vdd_l photodiode

* front end as in the lane
xtia pd tia_out vdd_t 0 tia
xrep rep_in rep_out vdd_r 0 tia scale=0.286
xdcr tia_out rep_out rep_filt pd nbias vdd_d 0 dc_restore
xcpl tia_out rep_filt ctle_inp ctle_inn vcm mute vdd_c 0 couple
xload ctle_inp ctle_inn vdd_l 0 ctle_stub

* Second front end for the pulse response: one 62.5 ps bit of 50 uA on top of
* the mean light at 1 ns.
vlight_p light_p 0 pwl(0 0.0836 995p 0.0836 1005p 0.1336 1057.5p 0.1336 1067.5p 0.0836)
xpd_p light_p pd_p vdd_l photodiode
xtia_p pd_p tia_out_p vdd_l 0 tia
xrep_p rep_in_p rep_out_p vdd_l 0 tia scale=0.286
xdcr_p tia_out_p rep_out_p rep_filt_p pd_p nbias vdd_l 0 dc_restore
xcpl_p tia_out_p rep_filt_p ctle_inp_p ctle_inn_p vcm mute vdd_l 0 couple
xload_p ctle_inp_p ctle_inn_p vdd_l 0 ctle_stub

* second main TIA with its input open, for the zero-current match to the replica
xtia0 open0 tia0_out vdd_l 0 tia

* Start the TIA nodes near their trip point. From all-zero the first Newton
* steps of this deck can reach voltages where the device model returns NaN
* (seen at the fast corner), and gmin stepping does not recover from that.
.nodeset v(pd)=0.35 v(tia_out)=0.35 v(rep_out)=0.35 v(pd_p)=0.35 v(tia_out_p)=0.35
+ v(rep_out_p)=0.35 v(open0)=0.35 v(tia0_out)=0.35

.control
set noaskquit

* operating point at the mean light
op
let i_main = -i(vdd_tia)*1e3
let i_rep = -i(vdd_rep)*1e3
let i_dcr = -i(vdd_dcr)*1e3
let i_cpl = -i(vdd_cpl)*1e3
let tia_out_v = v(tia_out)
let rep_out_v = v(rep_out)
let rep_filt_v = v(rep_filt)
let restore_mv = (v(tia_out) - v(rep_filt))*1e3
let zero_match_mv = (v(tia0_out) - v(rep_out))*1e3
echo "i_ma = $&i_main"
echo "i_rep_ma = $&i_rep"
echo "i_dcr_ma = $&i_dcr"
echo "i_couple_ma = $&i_cpl"
echo "tia_out_v = $&tia_out_v"
echo "rep_out_v = $&rep_out_v"
echo "rep_filt_v = $&rep_filt_v"
echo "restore_error_mv = $&restore_mv"
echo "zero_current_match_mv = $&zero_match_mv"

* transimpedance from the photocurrent (fast plus tail) to tia_out
ac dec 50 1meg 50g
let iph = 0.75m*v(xpd.fast) + 0.25m*v(xpd.tail)
let ztm = mag(v(tia_out)/iph)
meas ac zt_mid find ztm at=100meg
let zt_lim = zt_mid/sqrt(2)
meas ac bw_hz when ztm=zt_lim fall=1 from=100meg
meas ac zt_peak max ztm from=100meg to=50g
let bw_ghz = bw_hz/1e9
let peak_db = 20*log10(zt_peak/zt_mid)
echo "zt_ohm = $&zt_mid"
echo "bw_ghz = $&bw_ghz"
echo "zt_peaking_db = $&peak_db"

* Noise referred to the photocurrent. The 1k filter resistors inside the
* photodiode model are not physical, so their noise is switched off.
alter @r.xpd.rfast[noisy]=0
alter @r.xpd.rtail[noisy]=0
ac lin 1600 10meg 8g
let iphl = 0.75m*v(xpd.fast) + 0.25m*v(xpd.tail)
let ztl = mag(v(tia_out)/iphl)
set acplot = $curplot
noise v(tia_out) vlight lin 1600 10meg 8g
setplot previous
let in2 = onoise_spectrum^2 / ({$acplot}.ztl^2)
let noise_ua = sqrt(mean(in2)*(8g-10meg))*1e6
let in_8g = sqrt(in2[length(in2)-1])*1e12
echo "noise_ua = $&noise_ua"
echo "noise_density_8ghz_pa = $&in_8g"

* pulse response at tia_out, cursors spaced one UI from the peak
tran 0.25p 2.5n 0 0.5p
let t_pulse_last = time[length(time)-1]
let pulse = v(tia_out_p)[0] - v(tia_out_p)
meas tran t_peak max_at pulse from=1n to=1.5n
meas tran h0 find pulse at=t_peak
let t_m1 = t_peak - 62.5p
let t_1 = t_peak + 62.5p
let t_2 = t_peak + 125p
let t_3 = t_peak + 187.5p
meas tran hm1 find pulse at=t_m1
meas tran h1 find pulse at=t_1
meas tran h2 find pulse at=t_2
meas tran h3 find pulse at=t_3
let pulse_h0_mv = h0*1e3
let pulse_hm1_pct = 100*hm1/h0
let pulse_h1_pct = 100*h1/h0
let pulse_h2_pct = 100*h2/h0
let pulse_h3_pct = 100*h3/h0
if t_pulse_last > 2.499n
  echo "pulse_h0_mv = $&pulse_h0_mv"
  echo "pulse_hm1_pct = $&pulse_hm1_pct"
  echo "pulse_h1_pct = $&pulse_h1_pct"
  echo "pulse_h2_pct = $&pulse_h2_pct"
  echo "pulse_h3_pct = $&pulse_h3_pct"
else
  echo "pulse transient stopped at $&t_pulse_last s"
end

* PRBS7 at 100 uA OMA, eye at tia_out over a 2 UI phase sweep
tran 0.5p 9n 0 0.5p
linearize v(tia_out)
let t_last = time[length(time)-1]
let vo = v(tia_out)
compose bits values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1
let best = -1
let best_phase = 0
let swing = 0
let phase = 0
while phase < 250
  let zlow = 10
  let ohigh = -10
  let zsum = 0
  let osum = 0
  let ones = 0
  let k = 12
  while k < 127
    let idx = 2000 + k*125 + phase
    let s = vo[idx]
    if bits[k] > 0.5
      let osum = osum + s
      let ones = ones + 1
      if s > ohigh
        let ohigh = s
      end
    else
      let zsum = zsum + s
      if s < zlow
        let zlow = s
      end
    end
    let k = k + 1
  end
  let eye = zlow - ohigh
  if eye > best
    let best = eye
    let best_phase = phase
    let swing = zsum/(115-ones) - osum/ones
  end
  let phase = phase + 5
end
let tia_eye_mv = best*1e3
let tia_swing_mv = swing*1e3
let tia_eye_phase_ps = best_phase*0.5
if t_last > 8.999n
  echo "tia_eye_mv = $&tia_eye_mv"
  echo "tia_swing_mv = $&tia_swing_mv"
  echo "tia_eye_phase_ps = $&tia_eye_phase_ps"
else
  echo "transient stopped at $&t_last s"
end
.endc
.end
