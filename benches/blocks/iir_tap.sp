* IIR tap bench: step per code, pulse response, time constant and delay at the summer output
.param wire_all=1 wire_summer=1
.param code=127 tau_code=3
.param e0=0 o0=0 t_even=100n t_odd=100n hold_even=100n hold_odd=100n

* supplies, each block on its own ground return so its current can be read
vsup vdd 0 {vdd}
vsum_ret sum_vss 0 0
vtap_ret tap_vss 0 0

* nbias stand-in until the bias block is in: 20 uA into a two-fin diode
ibias vdd nbias 20u
Nbias nbias nbias 0 0 nmos_lvt l=20n nfin=2

* gain stage output at rest, 150 ohm a side
vinp srcp 0 0.45
vinn srcn 0 0.45
Rsrcp srcp inp 150
Rsrcn srcn inn 150

xsum inp inn sp sn nbias vdd sum_vss summer
xtap de deb do dob t0 t1 t2 t3 t4 t5 t6 u0 u1 u2 sp sn nbias vdd tap_vss iir_tap

* three slicer inputs at 3 fF a side, and their wire
Cslp sp 0 9f
Csln sn 0 9f
Cwsp sp 0 0.45f
Cwsn sn 0 0.45f

* Decisions come from an SR latch: 300 ohm, 15 ps edges, and the complement
* moves with its true output. Each decision starts at e0 or o0, flips at t_X
* and flips back after hold_X.
.param e1={1-e0} o1={1-o0}
vde des 0 ac 1 pwl(0 {e0*vdd} {t_even} {e0*vdd} {t_even+15p} {e1*vdd} {t_even+hold_even} {e1*vdd} {t_even+hold_even+15p} {e0*vdd})
vdeb debs 0 pwl(0 {e1*vdd} {t_even} {e1*vdd} {t_even+15p} {e0*vdd} {t_even+hold_even} {e0*vdd} {t_even+hold_even+15p} {e1*vdd})
vdo dos 0 pwl(0 {o0*vdd} {t_odd} {o0*vdd} {t_odd+15p} {o1*vdd} {t_odd+hold_odd} {o1*vdd} {t_odd+hold_odd+15p} {o0*vdd})
vdob dobs 0 pwl(0 {o1*vdd} {t_odd} {o1*vdd} {t_odd+15p} {o0*vdd} {t_odd+hold_odd} {o0*vdd} {t_odd+hold_odd+15p} {o1*vdd})
Rde des de 300
Rdeb debs deb 300
Rdo dos do 300
Rdob dobs dob 300

* static codes at rail level through 1 kohm
.func bit(c, b) {floor(c / 2**b) - 2 * floor(c / 2**(b + 1))}
vt0 t0s 0 {vdd * bit(code, 0)}
vt1 t1s 0 {vdd * bit(code, 1)}
vt2 t2s 0 {vdd * bit(code, 2)}
vt3 t3s 0 {vdd * bit(code, 3)}
vt4 t4s 0 {vdd * bit(code, 4)}
vt5 t5s 0 {vdd * bit(code, 5)}
vt6 t6s 0 {vdd * bit(code, 6)}
vu0 u0s 0 {vdd * bit(tau_code, 0)}
vu1 u1s 0 {vdd * bit(tau_code, 1)}
vu2 u2s 0 {vdd * bit(tau_code, 2)}
Rt0 t0s t0 1k
Rt1 t1s t1 1k
Rt2 t2s t2 1k
Rt3 t3s t3 1k
Rt4 t4s t4 1k
Rt5 t5s t5 1k
Rt6 t6s t6 1k
Ru0 u0s u0 1k
Ru1 u1s u1 1k
Ru2 u2s u2 1k

.control
set noaskquit

* settled step per code: decisions all 0, then all 1
foreach c 0 1 64 127
  alterparam code=$c
  alterparam e0=0
  alterparam o0=0
  reset
  op
  let low = v(sp) - v(sn)
  set low = $&low
  alterparam e0=1
  alterparam o0=1
  reset
  op
  let high = v(sp) - v(sn)
  let step_mv = ($low - high) * 1000
  echo "tap_step_code{$c}_mv = $&step_mv"
end

* current and output common mode at full code, decisions split
alterparam code=127
alterparam e0=1
alterparam o0=0
reset
op
let itap = i(vtap_ret) * 1000
let cm = (v(sp) + v(sn)) / 2
echo "i_tap_ma = $&itap"
echo "tap_cm_code127_v = $&cm"
alterparam code=0
reset
op
let cm0 = (v(sp) + v(sn)) / 2
echo "tap_cm_code0_v = $&cm0"

* load on a decision pin, at 8 GHz
ac lin 1 8g 8g
let yde = (v(des) - v(de)) / 300 / v(de)
let cde = imag(yde) / (2 * pi * 8e9) * 1e15
echo "tap_cin_de_ff = $&cde"

* even half alone, held, as the reference for the pulse
alterparam code=127
alterparam e0=0
alterparam o0=0
reset
op
let base = v(sp) - v(sn)
set base = $&base
alterparam e0=1
reset
op
let even_held = v(sp) - v(sn)
let even_step = $base - even_held
set even_step = $&even_step
let even_mv = even_step * 1000
echo "tap_step_even_mv = $&even_mv"

* Pulse: one even decision of 1 held 2 UI, as fractions of the even half's own
* settled step. The sampling edge is at 200 ps and the latch output moves 35 ps later.
alterparam e0=0
alterparam t_even=235p
alterparam hold_even=125p
reset
tran 0.5p 700p 0 0.5p
let tap = $base - (v(sp) - v(sn))
meas tran p1 find tap at=262.5p
meas tran p2 find tap at=325p
meas tran p3 find tap at=387.5p
meas tran p4 find tap at=450p
let g1 = p1 / $even_step
let g2 = p2 / $even_step
let g3 = p3 / $even_step
let g4 = p4 / $even_step
echo "g1 = $&g1"
echo "g2 = $&g2"
echo "g3 = $&g3"
echo "g4 = $&g4"

* Decision to DAC current: the RC current steps when the DAC switches, so the
* time derivative of ra - rb crosses half its new value at the switch.
let slope = deriv(v(xtap.ra) - v(xtap.rb))
meas tran de_cross when v(de)=0.35 rise=1
meas tran slope_max min slope from=235p to=320p
let slope_half = slope_max / 2
meas tran dac_cross when slope=slope_half fall=1
let delay = (dac_cross - de_cross) * 1e12
echo "tap_delay_ps = $&delay"

* Time constant from the settling of a step of both halves. The remaining error
* is read 150 and 600 ps after the step, well clear of the switching.
foreach tc 0 3 7
  alterparam tau_code=$tc
  alterparam e0=1
  alterparam o0=1
  alterparam t_even=100n
  alterparam t_odd=100n
  reset
  op
  let final = v(sp) - v(sn)
  set final = $&final
  alterparam e0=0
  alterparam o0=0
  alterparam t_even=200p
  alterparam t_odd=200p
  alterparam hold_even=100n
  alterparam hold_odd=100n
  reset
  tran 1p 900p 0 1p
  let rest = v(sp) - v(sn) - $final
  meas tran rest_early_$tc find rest at=350p
  meas tran rest_late_$tc find rest at=800p
  let tau_ps = 450 / ln(rest_early_$tc / rest_late_$tc)
  echo "tau_ps_code{$tc} = $&tau_ps"
end
.endc
.end
