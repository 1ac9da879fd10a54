* Path offset DAC bench: differential and common mode at the gain-stage input per code,
* the steps over every code and the gain-stage output at full code
.param wire_all=1 wire_summer=1
.param mag=0 sign=0

Vdd vdd 0 {vdd}
Vdd_pdac vdd_pdac 0 {vdd}

* bias from a 20 uA reference
Iref vdd iref 20u
xbias iref nbias pbias vcm vdd 0 bias

* CTLE inputs at vcm through the coupling source impedance, no signal
Rinp vcm ctle_inp 150
Rinn vcm ctle_inn 150

* codes at rail level through 1 kohm, sign-magnitude
Vpeak peak_src 0 0
Rpeak0 peak_src peak0 1k
Rpeak1 peak_src peak1 1k
Vpath0 path0_src 0 {vdd*(floor(mag/1) - 2*floor(mag/2))}
Vpath1 path1_src 0 {vdd*(floor(mag/2) - 2*floor(mag/4))}
Vpath2 path2_src 0 {vdd*(floor(mag/4) - 2*floor(mag/8))}
Vpath3 path3_src 0 {vdd*(floor(mag/8) - 2*floor(mag/16))}
Vpath4 path4_src 0 {vdd*(floor(mag/16) - 2*floor(mag/32))}
Vpath5 path5_src 0 {vdd*(floor(mag/32) - 2*floor(mag/64))}
Vpath6 path6_src 0 {vdd*sign}
Rpath0 path0_src path0 1k
Rpath1 path1_src path1 1k
Rpath2 path2_src path2 1k
Rpath3 path3_src path3 1k
Rpath4 path4_src path4 1k
Rpath5 path5_src path5 1k
Rpath6 path6_src path6 1k

* chain as in the lane
xctle ctle_inp ctle_inn ctle_outp ctle_outn peak0 peak1 nbias vdd 0 ctle
xpdac ctle_outp ctle_outn path0 path1 path2 path3 path4 path5 path6 nbias vdd_pdac 0 path_dac
xgain ctle_outp ctle_outn gain_outp gain_outn nbias vdd 0 gain
Csump gain_outp 0 {4f*cscale}
Csumn gain_outn 0 {4f*cscale}
Cwsump gain_outp 0 {0.15f*wire_all*cscale}
Cwsumn gain_outn 0 {0.15f*wire_all*cscale}

.control
* codes 0, +1, +63, -63, -1, +32 and +31
let diff = vector(7)
let cm = vector(7)
let gain = vector(7)
let ipdac = vector(7)
let sweep = vector(127)
let sweep_cm = vector(127)
compose mags values 0 1 63 63 1 32 31
compose signs values 0 0 0 1 1 0 0
let k = 0
while k < 7
  let m = mags[k]
  let s = signs[k]
  alterparam mag = $&m
  alterparam sign = $&s
  reset
  op
  let diff[k] = (v(ctle_outp) - v(ctle_outn)) * 1000
  let cm[k] = (v(ctle_outp) + v(ctle_outn)) / 2 * 1000
  let gain[k] = (v(gain_outp) - v(gain_outn)) * 1000
  let ipdac[k] = -i(vdd_pdac) * 1000
  let k = k + 1
end
print diff cm gain ipdac

* every code from -63 to +63, for the steps and the common mode against code 0
let k = 0
while k < 127
  let code = k - 63
  let m = abs(code)
  let s = 0
  if code < 0
    let s = 1
  end
  alterparam mag = $&m
  alterparam sign = $&s
  reset
  op
  let sweep[k] = (v(ctle_outp) - v(ctle_outn)) * 1000
  let sweep_cm[k] = (v(ctle_outp) + v(ctle_outn)) / 2 * 1000
  let k = k + 1
end
let step_min = sweep[1] - sweep[0]
let step_max = step_min
let cm_shift = 0
let k = 0
while k < 127
  if k > 0
    let step = sweep[k] - sweep[k - 1]
    if step < step_min
      let step_min = step
    end
    if step > step_max
      let step_max = step
    end
  end
  let shift = abs(sweep_cm[k] - cm[0])
  if shift > cm_shift
    let cm_shift = shift
  end
  let k = k + 1
end

let path_zero_mv = diff[0]
let path_lsb_mv = (diff[1] - diff[4]) / 2
let path_range_mv = (diff[2] - diff[3]) / 2
let path_pos_full_mv = diff[2]
let path_neg_full_mv = diff[3]
let path_msb_step_lsb = (diff[5] - diff[6]) / path_lsb_mv
let path_step_min_lsb = step_min / path_lsb_mv
let path_step_max_lsb = step_max / path_lsb_mv
let path_cm_shift_mv = cm_shift
let gain_pos_full_mv = gain[2]
let gain_neg_full_mv = gain[3]
let i_pdac_zero_ma = ipdac[0]
let i_pdac_full_ma = ipdac[2]
echo "path_zero_mv = $&path_zero_mv"
echo "path_lsb_mv = $&path_lsb_mv"
echo "path_range_mv = $&path_range_mv"
echo "path_pos_full_mv = $&path_pos_full_mv"
echo "path_neg_full_mv = $&path_neg_full_mv"
echo "path_msb_step_lsb = $&path_msb_step_lsb"
echo "path_step_min_lsb = $&path_step_min_lsb"
echo "path_step_max_lsb = $&path_step_max_lsb"
echo "path_cm_shift_mv = $&path_cm_shift_mv"
echo "gain_pos_full_mv = $&gain_pos_full_mv"
echo "gain_neg_full_mv = $&gain_neg_full_mv"
echo "i_pdac_zero_ma = $&i_pdac_zero_ma"
echo "i_pdac_full_ma = $&i_pdac_full_ma"
.endc
.end
