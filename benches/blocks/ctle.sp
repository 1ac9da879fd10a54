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
* the coupling block's CTLE-side bias resistors
Rbiasp ctle_inp vcm {200k*rscale}
Rbiasn ctle_inn vcm {200k*rscale}

* differential test current into the CTLE load, off except in the output-pole run
Iload ctle_outp ctle_outn dc 0 ac 0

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
  let ctle_top_c$code = -1000
  let ctle_25g_c$code = -1000
  meas ac ctle_lo_c$code find ctle_h at=100meg
  meas ac ctle_8g_c$code find ctle_h at=8g
  meas ac ctle_25g_c$code find ctle_h at=25g
  meas ac ctle_top_c$code max ctle_h from=100meg to=100g
  let ctle_lo = ctle_lo_c$code
  let ctle_8g = ctle_8g_c$code
  let peak = ctle_8g - ctle_lo
  if ctle_lo < -100 | ctle_8g < -100 | ctle_25g_c$code < -100
    echo "ERROR: CTLE response not measured for code $code"
    set failed = 1
  else
    echo "ctle_peak_db_code$code = $&peak"
    let above = ctle_25g_c$code - ctle_lo
    echo "ctle_25g_db_code$code = $&above"
  end
  if ctle_top_c$code < -100
    echo "ERROR: CTLE peak not found for code $code"
    set failed = 1
  else
    * highest frequency within 1 mdB of the peak
    let index = 0
    let fpeak_ghz = 0
    let points = length(ctle_h)
    while index < points
      if ctle_h[index] >= ctle_top_c$code - 0.001
        let fpeak_ghz = real(frequency[index]) / 1e9
      end
      let index = index + 1
    end
    echo "ctle_fpeak_ghz_code$code = $&fpeak_ghz"
  end

  if $code = 0
    let ctle_dc = 10^(ctle_lo / 20)
    if ctle_lo > -100
      echo "ctle_dc_gain = $&ctle_dc"
    end

    * input capacitance a side at 1 GHz, Miller included
    let iin = (v(sigp) - v(ctle_inp)) / 150
    let cin = imag(iin / v(ctle_inp)) / (2 * pi * 1e9) * 1e15
    let cin_ff = -1
    meas ac cin_ff find cin at=1g
    if cin_ff < 0
      echo "ERROR: CTLE input capacitance not measured"
      set failed = 1
    else
      echo "ctle_cin_ff = $&cin_ff"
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

* output pole: the CTLE load with the gain-stage input, the path DAC and wires,
* driven by a differential test current with the inputs still
alterparam peak0 = 0
alterparam peak1 = 0
reset
alter vsigp ac = 0
alter vsign ac = 0
alter iload ac = 1
ac dec 50 10meg 300g
let zload = mag(v(ctle_outp) - v(ctle_outn))
let zload_dc = zload[0]
let zload_edge = zload_dc / sqrt(2)
let load_pole = -1
meas ac load_pole when zload=zload_edge fall=1
let load_pole_ghz = load_pole / 1e9
if load_pole < 0
  echo "ERROR: the CTLE load pole was not found below 300 GHz"
  set failed = 1
else
  echo "ctle_load_pole_ghz = $&load_pole_ghz"
end

if $failed = 1
  echo "ERROR: a measurement failed"
end
.endc
.end
