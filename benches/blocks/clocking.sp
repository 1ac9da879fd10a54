* Clocking bench: clock buffer, divider and the three demultiplexers
.param wire_all=1 wire_summer=1
.param tde=150p tdo=210p
.csparam vdd_level={vdd}

* supplies, one for each block to read its current
Vckb vdd_ckb 0 {vdd}
Vdiv vdd_div 0 {vdd}
Vdm vdd_dm 0 {vdd}

* 8 GHz clocks from a 100 ohm source, 25 ps linear ramps (15 ps 20-80%). They
* carry no jitter here, because the slicer data below follows the same edges.
Vclkp clkp_src 0 pulse(0 {vdd} 100p 25p 25p 37.5p 125p)
Vclkn clkn_src 0 pulse({vdd} 0 100p 25p 25p 37.5p 125p)
Rclkp clkp_src clk8p 100
Rclkn clkn_src clk8n 100

* Slicer outputs. Each bit starts 35 ps after its slicer clock rises, with
* 10 ps edges, through the 1 kohm of a small latch output. The delays tde and
* tdo are set from the first run, because the buffer delay moves with the corner.
* The even and odd slicers carry a PRBS7 stream (x^7 + x^6 + 1, from all ones)
* in alternate bits, and the error slicer carries the 96 bits that follow it.
Vde de_src 0 pwl(
+ 0 0 370p 0 380p {vdd} 495p {vdd} 505p 0 745p 0 755p {vdd} 870p {vdd}
+ 880p 0 1120p 0 1130p {vdd} 1370p {vdd} 1380p 0 1495p 0 1505p {vdd} 1745p {vdd}
+ 1755p 0 1870p 0 1880p {vdd} 1995p {vdd} 2005p 0 2120p 0 2130p {vdd} 2370p {vdd}
+ 2380p 0 2495p 0 2505p {vdd} 2995p {vdd} 3005p 0 3120p 0 3130p {vdd} 3370p {vdd}
+ 3380p 0 3745p 0 3755p {vdd} 3995p {vdd} 4005p 0 4120p 0 4130p {vdd} 4245p {vdd}
+ 4255p 0 4495p 0 4505p {vdd} 4620p {vdd} 4630p 0 4745p 0 4755p {vdd} 5120p {vdd}
+ 5130p 0 5245p 0 5255p {vdd} 5620p {vdd} 5630p 0 5870p 0 5880p {vdd} 6120p {vdd}
+ 6130p 0 6370p 0 6380p {vdd} 6495p {vdd} 6505p 0 6620p 0 6630p {vdd} 6745p {vdd}
+ 6755p 0 6870p 0 6880p {vdd} 6995p {vdd} 7005p 0 7120p 0 7130p {vdd} 7995p {vdd}
+ 8005p 0 8745p 0 8755p {vdd} 8870p {vdd} 8880p 0 9495p 0 9505p {vdd} 9745p {vdd}
+ 9755p 0 10245p 0 10255p {vdd} 10370p {vdd} 10380p 0 10495p 0 10505p {vdd} 10620p {vdd}
+ 10630p 0 10995p 0 11005p {vdd} 11495p {vdd} 11505p 0 11745p 0 11755p {vdd} 11870p {vdd}
+ 11880p 0
+ ) td={tde}
Vdo do_src 0 pwl(
+ 0 0 745p 0 755p {vdd} 870p {vdd} 880p 0 1495p 0 1505p {vdd} 1745p {vdd}
+ 1755p 0 2245p 0 2255p {vdd} 2370p {vdd} 2380p 0 2495p 0 2505p {vdd} 2620p {vdd}
+ 2630p 0 2995p 0 3005p {vdd} 3495p {vdd} 3505p 0 3745p 0 3755p {vdd} 3870p {vdd}
+ 3880p 0 4245p 0 4255p {vdd} 4370p {vdd} 4380p 0 4495p 0 4505p {vdd} 4745p {vdd}
+ 4755p 0 4995p 0 5005p {vdd} 5370p {vdd} 5380p 0 5495p 0 5505p {vdd} 5620p {vdd}
+ 5630p 0 5745p 0 5755p {vdd} 5870p {vdd} 5880p 0 6120p 0 6130p {vdd} 6745p {vdd}
+ 6755p 0 6870p 0 6880p {vdd} 6995p {vdd} 7005p 0 7495p 0 7505p {vdd} 7870p {vdd}
+ 7880p 0 8245p 0 8255p {vdd} 8370p {vdd} 8380p 0 8620p 0 8630p {vdd} 8745p {vdd}
+ 8755p 0 8995p 0 9005p {vdd} 9245p {vdd} 9255p 0 9370p 0 9380p {vdd} 9620p {vdd}
+ 9630p 0 9745p 0 9755p {vdd} 9870p {vdd} 9880p 0 9995p 0 10005p {vdd} 10245p {vdd}
+ 10255p 0 10370p 0 10380p {vdd} 10870p {vdd} 10880p 0 10995p 0 11005p {vdd} 11245p {vdd}
+ 11255p 0 11620p 0 11630p {vdd} 11870p {vdd} 11880p 0
+ ) td={tdo}
Vdx ex_src 0 pwl(
+ 0 0 120p 0 130p {vdd} 245p {vdd} 255p 0 495p 0 505p {vdd} 620p {vdd}
+ 630p 0 870p 0 880p {vdd} 1120p {vdd} 1130p 0 1245p 0 1255p {vdd} 1495p {vdd}
+ 1505p 0 1620p 0 1630p {vdd} 1745p {vdd} 1755p 0 1870p 0 1880p {vdd} 2120p {vdd}
+ 2130p 0 2245p 0 2255p {vdd} 2745p {vdd} 2755p 0 2870p 0 2880p {vdd} 3120p {vdd}
+ 3130p 0 3495p 0 3505p {vdd} 3745p {vdd} 3755p 0 3870p 0 3880p {vdd} 3995p {vdd}
+ 4005p 0 4245p 0 4255p {vdd} 4370p {vdd} 4380p 0 4495p 0 4505p {vdd} 4870p {vdd}
+ 4880p 0 4995p 0 5005p {vdd} 5370p {vdd} 5380p 0 5620p 0 5630p {vdd} 5870p {vdd}
+ 5880p 0 6120p 0 6130p {vdd} 6245p {vdd} 6255p 0 6370p 0 6380p {vdd} 6495p {vdd}
+ 6505p 0 6620p 0 6630p {vdd} 6745p {vdd} 6755p 0 6870p 0 6880p {vdd} 7745p {vdd}
+ 7755p 0 8495p 0 8505p {vdd} 8620p {vdd} 8630p 0 9245p 0 9255p {vdd} 9495p {vdd}
+ 9505p 0 9995p 0 10005p {vdd} 10120p {vdd} 10130p 0 10245p 0 10255p {vdd} 10370p {vdd}
+ 10380p 0 10745p 0 10755p {vdd} 11245p {vdd} 11255p 0 11495p 0 11505p {vdd} 11620p {vdd}
+ 11630p 0
+ ) td={tde}
Rde de_src de 1k
Rdo do_src do 1k
Rdx ex_src ex 1k

* blocks as in the lane
xckb clk8p clk8n cke cko ckd ckdb vdd_ckb 0 clock_buffer
xdiv ckd ckdb ph0 ph1 ph2 ph3 clk2 vdd_div 0 divider
xdme de ckd ckdb ph0 ph1 ph2 ph3 d0 d2 d4 d6 vdd_dm 0 demux
xdmo do ckdb ckd ph0 ph1 ph2 ph3 d1 d3 d5 d7 vdd_dm 0 demux
xdmx ex ckd ckdb ph0 ph1 ph2 ph3 e0 e1 e2 e3 vdd_dm 0 demux

* slicer clock pins, logic clock and capture flops
Ccke cke 0 12f
Ccko cko 0 6f
Cclk2 clk2 0 10f
Cd0 d0 0 5f
Cd1 d1 0 5f
Cd2 d2 0 5f
Cd3 d3 0 5f
Cd4 d4 0 5f
Cd5 d5 0 5f
Cd6 d6 0 5f
Cd7 d7 0 5f
Ce0 e0 0 5f
Ce1 e1 0 5f
Ce2 e2 0 5f
Ce3 e3 0 5f

.control
let half = vdd_level / 2

* buffer delay from a short run, clk8p rising at 112.5 ps + k x 125 ps
tran 1p 1n 0 1p
meas tran t_first_e when v(cke)=$&half rise=4
meas tran t_first_o when v(cko)=$&half rise=4
let delay_even = t_first_e - 487.5p + 112.5p + 35p
let delay_odd = t_first_o - 550p + 175p + 35p
alterparam tde = $&delay_even
alterparam tdo = $&delay_odd
reset

* main run, 16 words read from 2 ns on
tran 1p 10.5n 0 1p
let tstop = 10.5n
let failed = 0
let tend = time[length(time) - 1]
if tend lt tstop - 1p
  echo "error: transient stopped at $&tend"
  let failed = 1
end

* clock edges, period 40, and 20-80% rise at the slicer pins
let low = 0.2 * vdd_level
let high = 0.8 * vdd_level
meas tran t_src when v(clk8p)=$&half rise=40
meas tran t_cke when v(cke)=$&half rise=40
meas tran t_cko when v(cko)=$&half rise=40
meas tran t_ckd when v(ckd)=$&half rise=40
meas tran rise_cke trig v(cke) val=$&low rise=40 targ v(cke) val=$&high rise=40
meas tran rise_cko trig v(cko) val=$&low rise=40 targ v(cko) val=$&high rise=40
let cke_delay_ps = (t_cke - t_src) * 1e12
let cko_delay_ps = (t_cko - t_src - 62.5p) * 1e12
let cke_cko_ps = (t_cko - t_cke) * 1e12
let ckd_cke_ps = (t_ckd - t_cke) * 1e12
let ck_rise_ps = rise_cke * 1e12
if rise_cko gt rise_cke
  let ck_rise_ps = rise_cko * 1e12
end

* crossing times at mid-rail, one entry for each time step, far where none
let npts = length(time)
let t0 = time[0, npts - 2]
let t1 = time[1, npts - 1]
let far = 1
foreach out clk2 d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 e2 e3
  let a = v($out)[0, npts - 2] - half
  let b = v($out)[1, npts - 1] - half
  let crossing = a * b lt 0
  let frac = a / (a - b + 1 - crossing)
  let ct_$out = crossing * (t0 + frac * (t1 - t0)) + (1 - crossing) * far
end
let rising = (v(clk2)[1, npts - 1] - v(clk2)[0, npts - 2]) gt 0
let ct_clk2 = ct_clk2 * rising + (1 - rising) * far

* sent streams, regenerated with the PRBS7 of the sources
let nsent = 288
let sent = vector(nsent)
let state = vector(7) * 0 + 1
let n = 0
while n lt nsent
  let bit = state[6] + state[5] - 2 * state[6] * state[5]
  let j = 6
  while j gt 0
    let state[j] = state[j - 1]
    let j = j - 1
  end
  let state[0] = bit
  let sent[n] = bit
  let n = n + 1
end

* Words are read at clk2 rising, where the logic captures them, from 2 ns on.
* The divider starts in any of its four states, so the word alignment in the
* sent stream is searched and the best one is used for all twelve bits.
let nwords = 16
let got_data = vector(8 * nwords)
let got_error = vector(4 * nwords)
let delay_min = far
let delay_max = -far
let t_from = 1.9n
let k = 0
while k lt nwords
  let t_edge = vecmin(ct_clk2 + far * (t0 lt t_from))
  if t_edge ge tstop - 500p
    echo "error: clk2 edge missing after $&t_from"
    let failed = 1
    let t_edge = t_from
  end
  let index = mean(time le t_edge) * npts - 1
  let in_word = (t0 ge t_edge) * (t0 lt t_edge + 500p)
  let i = 0
  foreach out d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 e2 e3
    let level = v($out)[index] gt half
    if i lt 8
      let got_data[8 * k + i] = level
    else
      let got_error[4 * k + i - 8] = level
    end
    let t_change = vecmin(ct_$out + far * (1 - in_word))
    if t_change lt far
      let delay = t_change - t_edge
      if delay lt delay_min
        let delay_min = delay
      end
      if delay gt delay_max
        let delay_max = delay
      end
    end
    let i = i + 1
  end
  let t_from = t_edge + 100p
  let k = k + 1
end

* alignment search on the data bits
let ngot = 8 * nwords
let best = ngot
let best_shift = -1
let shift = 0
while shift le 192 - ngot
  let window = sent[shift, shift + ngot - 1]
  let wrong = mean(abs(got_data - window)) * ngot
  if wrong lt best
    let best = wrong
    let best_shift = shift
  end
  let shift = shift + 1
end

* error bits belong to the even data bits of the same word
let error_wrong = 4 * nwords
if best_shift ge 0
  if best_shift - 2 * floor(best_shift / 2) eq 0
    let first = 192 + best_shift / 2
    let window = sent[first, first + 4 * nwords - 1]
    let error_wrong = mean(abs(got_error - window)) * 4 * nwords
  end
end
let demux_errors = best + error_wrong
if delay_max lt 0
  echo "error: no word changed"
  let failed = 1
end
let word_delay_min_ps = delay_min * 1e12
let word_delay_max_ps = delay_max * 1e12

* supply currents over eight clk2 periods
meas tran i_ckb avg i(vckb) from=4n to=8n
meas tran i_div avg i(vdiv) from=4n to=8n
meas tran i_dm avg i(vdm) from=4n to=8n
let i_ckb_ma = -i_ckb * 1e3
let i_div_ma = -i_div * 1e3
let i_demux_ma = -i_dm * 1e3

if failed eq 0
  echo "cke_delay_ps = $&cke_delay_ps"
  echo "cko_delay_ps = $&cko_delay_ps"
  echo "cke_cko_ps = $&cke_cko_ps"
  echo "ckd_cke_ps = $&ckd_cke_ps"
  echo "ck_rise_ps = $&ck_rise_ps"
  echo "demux_bits = $&ngot"
  echo "demux_errors = $&demux_errors"
  echo "word_delay_min_ps = $&word_delay_min_ps"
  echo "word_delay_max_ps = $&word_delay_max_ps"
  echo "i_ckb_ma = $&i_ckb_ma"
  echo "i_div_ma = $&i_div_ma"
  echo "i_demux_ma = $&i_demux_ma"
else
  echo "error: the run failed, so no figures are given"
end
.endc
.end
