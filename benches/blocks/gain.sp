* Gain stage bench: gain, bandwidth and common mode over the input common-mode range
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
if $failed = 1
  echo "ERROR: a gain or bandwidth measurement failed"
end
.endc
.end
