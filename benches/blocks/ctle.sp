* CTLE and gain stage bench: response per peaking code, common modes, supply currents
.param wire_all=1 wire_summer=1
.param peak0=0 peak1=0

* supplies, one a block so that each current is read on its own
Vdd vdd 0 {vdd}
Vdd_bias vdd_bias 0 {vdd}
Vdd_ctle vdd_ctle 0 {vdd}
Vdd_pdac vdd_pdac 0 {vdd}
Vdd_gain vdd_gain 0 {vdd}

* bias from a 20 uA reference
Iref vdd_bias iref 20u
xbias iref nbias pbias vcm vdd_bias 0 bias

* The coupling block is replaced by its source impedance, 150 ohm a side, at vcm.
Vsigp vcm sigp dc 0 ac 0.5
Vsign vcm sign dc 0 ac -0.5
Rsigp sigp ctle_inp 150
Rsign sign ctle_inn 150

* codes at rail level through 1 kohm
Vpeak0 peak0_src 0 {peak0*vdd}
Vpeak1 peak1_src 0 {peak1*vdd}
Rpeak0 peak0_src peak0 1k
Rpeak1 peak1_src peak1 1k
Vpath path_src 0 0
Rpath0 path_src path0 1k
Rpath1 path_src path1 1k
Rpath2 path_src path2 1k
Rpath3 path_src path3 1k
Rpath4 path_src path4 1k
Rpath5 path_src path5 1k
Rpath6 path_src path6 1k

* chain as in the lane
* The gain-stage figures are taken from the CTLE output to the gain output, so they
* leave out the pole that the gain-stage input makes with the CTLE load.
xctle ctle_inp ctle_inn ctle_outp ctle_outn peak0 peak1 nbias vdd_ctle 0 ctle
xpdac ctle_outp ctle_outn path0 path1 path2 path3 path4 path5 path6 nbias vdd_pdac 0 path_dac
xgain ctle_outp ctle_outn gain_outp gain_outn nbias vdd_gain 0 gain

* summer input, 4 fF a side and its wire
Csump gain_outp 0 {4f*cscale}
Csumn gain_outn 0 {4f*cscale}
Cwsump gain_outp 0 {0.15f*wire_all*cscale}
Cwsumn gain_outn 0 {0.15f*wire_all*cscale}

.control
set failed = 0

* operating point, code 0
op
let ctle_cm = (v(ctle_outp) + v(ctle_outn)) / 2
let gain_cm = (v(gain_outp) + v(gain_outn)) / 2
let vcm_v = v(vcm)
let nbias_v = v(nbias)
let i_ctle = -i(vdd_ctle) * 1000
let i_gain = -i(vdd_gain) * 1000
let i_bias = (-i(vdd_bias) - 20u) * 1000
let i_pdac = -i(vdd_pdac) * 1000
echo "ctle_cm_v = $&ctle_cm"
echo "gain_cm_v = $&gain_cm"
echo "vcm_v = $&vcm_v"
echo "nbias_v = $&nbias_v"
echo "i_ctle_ma = $&i_ctle"
echo "i_gain_ma = $&i_gain"
echo "i_bias_ma = $&i_bias"
echo "i_pdac_code0_ma = $&i_pdac"

* response for each peaking code
foreach code 0 1 2 3
  if $code = 0
    alterparam peak0 = 0
    alterparam peak1 = 0
  end
  if $code = 1
    alterparam peak0 = 1
    alterparam peak1 = 0
  end
  if $code = 2
    alterparam peak0 = 0
    alterparam peak1 = 1
  end
  if $code = 3
    alterparam peak0 = 1
    alterparam peak1 = 1
  end
  reset
  ac dec 50 10meg 300g
  let ctle_h = db(v(ctle_outp) - v(ctle_outn))
  let chain_h = db(v(gain_outp) - v(gain_outn))
  let gain_h = chain_h - ctle_h
  let ctle_lo_c$code = -1000
  let ctle_8g_c$code = -1000
  meas ac ctle_lo_c$code find ctle_h at=100meg
  meas ac ctle_8g_c$code find ctle_h at=8g
  let ctle_lo = ctle_lo_c$code
  let ctle_8g = ctle_8g_c$code
  let peak = ctle_8g - ctle_lo
  if ctle_lo < -100 | ctle_8g < -100
    echo "ERROR: CTLE response not measured for code $code"
    set failed = 1
  else
    echo "ctle_peak_db_code$code = $&peak"
  end

  if $code = 0
    let ctle_dc = 10^(ctle_lo / 20)
    if ctle_lo > -100
      echo "ctle_dc_gain = $&ctle_dc"
    end

    let gain_lo = -1000
    let gain_bw = -1
    meas ac gain_lo find gain_h at=100meg
    let gain_dc = 10^(gain_lo / 20)
    let gain_edge = gain_lo - 3
    meas ac gain_bw when gain_h=gain_edge fall=1
    let gain_bw_ghz = gain_bw / 1e9
    if gain_bw < 0 | gain_lo < -100
      echo "ERROR: gain stage -3 dB point not found below 300 GHz"
      set failed = 1
    else
      echo "gain_dc = $&gain_dc"
      echo "gain_bw_ghz = $&gain_bw_ghz"
    end

    let chain_lo = -1000
    meas ac chain_lo find chain_h at=100meg
    let chain_dc = 10^(chain_lo / 20)
    if chain_lo > -100
      echo "chain_dc_gain = $&chain_dc"
    end
  end
end

if $failed = 1
  echo "ERROR: a measurement failed"
end
.endc
.end
