* Gain stage bench: gain, bandwidth and common mode over the input common-mode range, input capacitance and one device's offset
.param wire_all=1 wire_summer=1
.param incm=0.45

Vdd vdd 0 {vdd}
Vdd_gain vdd_gain 0 {vdd}

* bias from a 20 uA reference
Iref vdd iref 20u
xbias iref nbias pbias vcm vdd 0 bias

* The CTLE output is replaced by its 250 ohm load at the chosen common mode, so the
* bandwidth includes the pole of that source with the input capacitance.
Vincm incm 0 {incm}
Vsigp incm sigp dc 0 ac 0.5
Vsign incm sign dc 0 ac -0.5
Rsigp sigp gain_inp {250*rscale}
Rsign sign gain_inn {250*rscale}

xgain gain_inp gain_inn gain_outp gain_outn nbias vdd_gain 0 gain

* summer input, 4 fF a side and its wire
Csump gain_outp 0 {4f*cscale}
Csumn gain_outn 0 {4f*cscale}
Cwsump gain_outp 0 {0.15f*wire_all*cscale}
Cwsumn gain_outn 0 {0.15f*wire_all*cscale}

.control
set failed = 0
foreach cm 38 45 52
  alterparam incm = 0.$cm
  reset
  op
  let out_cm = (v(gain_outp) + v(gain_outn)) / 2
  let i_gain = -i(vdd_gain) * 1000
  if $cm = 45
    echo "gain_cm_v = $&out_cm"
    echo "i_gain_ma = $&i_gain"
  end
  if $cm = 38
    echo "gain_cm_v_incm038 = $&out_cm"
  end
  if $cm = 52
    echo "gain_cm_v_incm052 = $&out_cm"
  end
  ac dec 50 10meg 300g
  let h = db(v(gain_outp) - v(gain_outn))
  let lo_cm$cm = -1000
  let bw_cm$cm = -1
  meas ac lo_cm$cm find h at=100meg
  let lo = lo_cm$cm
  let edge = lo - 3
  meas ac bw_cm$cm when h=edge fall=1
  let bw = bw_cm$cm
  let g = 10^(lo / 20)
  let bw_ghz = bw / 1e9
  if lo < -100
    set failed = 1
  end
  if bw < 0
    set failed = 1
  end
  if $cm = 45
    echo "gain_dc = $&g"
    echo "gain_bw_ghz = $&bw_ghz"
  end
  if $cm = 38
    echo "gain_dc_incm038 = $&g"
    echo "gain_bw_ghz_incm038 = $&bw_ghz"
  end
  if $cm = 52
    echo "gain_dc_incm052 = $&g"
    echo "gain_bw_ghz_incm052 = $&bw_ghz"
  end
end

* reference point at 0.45 V: load drop, and input capacitance a side at 1 GHz with Miller
alterparam incm = 0.45
reset
op
let drop_ref = v(vdd_gain) - (v(gain_outp) + v(gain_outn)) / 2
set drop_ref_v = $&drop_ref
ac dec 50 10meg 300g
let h = db(v(gain_outp) - v(gain_outn))
let cin = imag(i(vsigp) / v(gain_inp)) / (2 * pi * frequency)
let lo_ref = -1000
let cin_ref = -1
meas ac lo_ref find h at=100meg
meas ac cin_ref find cin at=1g
let cin_ff = cin_ref * 1e15
let drop_mv = $drop_ref_v * 1000
echo "gain_cin_ff = $&cin_ff"
echo "gain_drop_mv = $&drop_mv"
set lo_ref_db = $&lo_ref
if lo_ref < -100
  set failed = 1
end
if cin_ref < 0
  set failed = 1
end

* one device's offset
* Each transistor in turn gets 15 mV more threshold on top of whatever it carries, the
* way the mismatch draw sets it, and the shift of the load drop and of the gain is
* printed. The worst over the loop devices follows under its own name, and the input
* pair, listed first, is left out of it because calibration recentres the pair.
set worst_drop_v = 0
set worst_gain_v = 0
set device_count = 0
foreach dev ninp ninn ntail
  let vt_base = @n.xgain.{$dev}[delvtrand]
  let vt_up = vt_base + 15m
  set vt_base_v = $&vt_base
  alter @n.xgain.{$dev}[delvtrand] = $&vt_up
  op
  let drop = v(vdd_gain) - (v(gain_outp) + v(gain_outn)) / 2
  let drop_shift = (drop - $drop_ref_v) * 1000
  set drop_shift_v = $&drop_shift
  ac dec 50 10meg 300g
  let h = db(v(gain_outp) - v(gain_outn))
  let lo_$dev = -1000
  meas ac lo_$dev find h at=100meg
  let lo = lo_$dev
  if lo < -100
    set failed = 1
  end
  let gain_shift = (10^((lo - $lo_ref_db) / 20) - 1) * 100
  let drop_shift = $drop_shift_v
  echo "gain_dvt_drop_mv_$dev = $&drop_shift"
  echo "gain_dvt_gain_pct_$dev = $&gain_shift"
  let count = $device_count + 1
  set device_count = $&count
  if count > 2
    if abs(drop_shift) > abs($worst_drop_v)
      set worst_drop_v = $&drop_shift
    end
    if abs(gain_shift) > abs($worst_gain_v)
      set worst_gain_v = $&gain_shift
    end
  end
  alter @n.xgain.{$dev}[delvtrand] = $vt_base_v
end
echo "gain_dvt_drop_mv = $worst_drop_v"
echo "gain_dvt_gain_pct = $worst_gain_v"

if $failed = 1
  echo "ERROR: a gain or bandwidth measurement failed"
end
.endc
.end
