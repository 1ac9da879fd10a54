* Coupling bench: through path, mute short, break-before-make and release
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

* The TIA output is driven through 40 ohm. The replica side comes through the
* 1 Mohm and 10 pF of the DC restore filter. The TIA side sits 20 mV above the
* replica to stand for the restore residual and TIA mismatch.
.subckt drive sig inp inn
vtia tia_src 0 0.358 ac 1
Rtia tia_src inp 40
vrep rep_src 0 0.338
Rrep rep_src inn 1meg
Crep inn 0 10p
.ends drive

vdd vdd 0 {vdd}
vdd_m vdd_m 0 {vdd}
vdd_r vdd_r 0 {vdd}
vdd_l vdd_l 0 {vdd}
vvcm vcm_src 0 0.45
Rvcm vcm_src vcm 100

* through path, mute low
vmute_t mute_t_src 0 0
Rmute_t mute_t_src mute_t 1k
xdrv_t sig_t inp_t inn_t drive
xc_t inp_t inn_t outp_t outn_t vcm mute_t vdd 0 couple
xl_t outp_t outn_t vdd_l 0 ctle_stub

* muted
vmute_m mute_m_src 0 {vdd}
Rmute_m mute_m_src mute_m 1k
xdrv_m sig_m inp_m inn_m drive
xc_m inp_m inn_m outp_m outn_m vcm mute_m vdd_m 0 couple
xl_m outp_m outn_m vdd_l 0 ctle_stub

* release at 5 ns and mute again at 30 ns, 20 ps edges
vmute_r mute_r_src 0 pwl(0 {vdd} 5n {vdd} 5.02n 0 30n 0 30.02n {vdd})
Rmute_r mute_r_src mute_r 1k
xdrv_r sig_r inp_r inn_r drive
xc_r inp_r inn_r outp_r outn_r vcm mute_r vdd_r 0 couple
xl_r outp_r outn_r vdd_l 0 ctle_stub

.control
set noaskquit

op
let i_cpl_ua = -i(vdd)*1e6
let i_cpl_muted_ua = -i(vdd_m)*1e6
let far_dc_mv = (v(xc_t.farp) - v(vcm))*1e3
let out_dc_mv = (v(outp_t) - v(outn_t))*1e3
echo "couple_supply_ua = $&i_cpl_ua"
echo "couple_supply_muted_ua = $&i_cpl_muted_ua"
echo "far_plate_offset_mv = $&far_dc_mv"
echo "out_diff_dc_mv = $&out_dc_mv"

* through path and mute short, from the TIA-side source
ac dec 50 1k 300g
let thru = mag(v(outp_t) - v(outn_t))
let muted = mag(v(outp_m) - v(outn_m))
meas ac thru_1g find thru at=1g
let thru_lim = thru_1g/sqrt(2)
meas ac f_low when thru=thru_lim rise=1
meas ac f_high when thru=thru_lim fall=1 from=1g
meas ac mute_1g find muted at=1g
meas ac mute_max max muted from=1k to=20g
let loss_db = -20*log10(thru_1g)
let corner_khz = f_low/1e3
let bw_ghz = f_high/1e9
let mute_db = 20*log10(mute_1g/thru_1g)
let mute_worst_db = 20*log10(mute_max/thru_1g)
echo "thru_loss_1ghz_db = $&loss_db"
echo "low_corner_khz = $&corner_khz"
echo "thru_bw_ghz = $&bw_ghz"
echo "mute_isolation_1ghz_db = $&mute_db"
echo "mute_isolation_worst_db = $&mute_worst_db"

* release and re-mute
tran 0.5p 40n 0 1p
let t_last = time[length(time)-1]
let half = vdd/2
meas tran t_short_off when v(xc_r.short_dly)=half fall=1
meas tran t_pass_on when v(xc_r.pass_dly)=half rise=1
meas tran t_pass_off when v(xc_r.pass_dly)=half fall=1
meas tran t_short_on when v(xc_r.short_dly)=half rise=1
let gap_release_ps = (t_pass_on - t_short_off)*1e12
let gap_mute_ps = (t_short_on - t_pass_off)*1e12
let diff = (v(outp_r) - v(outn_r))*1e3
let cm = ((v(outp_r) + v(outn_r))/2 - v(vcm))*1e3
meas tran diff_pk max diff from=5n to=29n
meas tran diff_min min diff from=5n to=29n
meas tran diff_late find diff at=25n
meas tran cm_pk max cm from=5n to=29n
meas tran cm_min min cm from=5n to=29n
let step_mv = max(abs(diff_pk), abs(diff_min))
let cm_step_mv = max(abs(cm_pk), abs(cm_min))
if t_last > 39.99n
  echo "break_before_make_release_ps = $&gap_release_ps"
  echo "break_before_make_mute_ps = $&gap_mute_ps"
  echo "release_step_mv = $&step_mv"
  echo "release_diff_20ns_mv = $&diff_late"
  echo "release_cm_step_mv = $&cm_step_mv"
else
  echo "transient stopped at $&t_last s"
end
.endc
.end
