* Slicer bench: trim and threshold transfers, clock to q, kickback, clock load, supply
.param wire_all=1 wire_summer=1
.param vcm=0.45

* Tracking loop timing: one code a slot of 12 clock cycles, the mean of the input
* over the slot's last 4 cycles is the decision threshold at that code
.param tclk=125p
.param tslot={12*tclk}
.param tlead=3n

* Supplies, the slicer on its own source
vdd vdd 0 {vdd}
vdut vdut 0 {vdd}

* Bias until the bias block exists: 20 uA into a 2-fin diode
ibias vdd nbias 20u
Nbias nbias nbias 0 0 nmos_lvt l=20n nfin=2

* Clock: 15 ps edges through the last two stages of a clock buffer, then an ammeter
vck ck0 0 pulse(0 {vdd} 40p 15p 15p 47.5p {tclk})
Nckn1 ck1 ck0 0 0 nmos_lvt l=20n nfin=4
Nckp1 ck1 ck0 vdd vdd pmos_lvt l=20n nfin=5
Nckn2 ck2 ck1 0 0 nmos_lvt l=20n nfin=8
Nckp2 ck2 ck1 vdd vdd pmos_lvt l=20n nfin=10
Cck1 ck1 0 {0.3f*cscale}
Cck2 ck2 0 {1f*cscale}
vclkm ck2 clk 0

* Tracking loop at the bench boundary. acc integrates the decision, so the input
* walks down while q is high and up while it is low, by dstep a cycle. The reference
* nodes take about 3 cycles to settle after a code change. Then vff moves acc by about
* one step of the swept DAC (set for each sweep) and the loop step is 3 times larger,
* falling to dstep over 2 cycles, so the loop dithers around the new threshold by the
* last 4 cycles of the slot. At the start of a run the step is 31 times larger,
* because the code-zero offset can be 100 mV. The pulses need their 1p widths, because
* ngspice reads a zero width as tstop. vloop holds the loop off at the operating point,
* where the open integrator would leave acc without a DC solution.
.param dstep=0.5m
vgear gear 0 pulse(0 2 {tlead+3*tclk-5p} 1p {2*tclk} 1p {tslot})
vff ff 0 pulse(0 0 {tlead+tslot+3*tclk-5p} 1p 1p 20p {tslot})
Cacc acc 0 1p
Racc acc 0 1e12
vloop loop 0 pulse(0 1 0 1p 1p 1 2)
Bacc acc 0 I = 1p*(v(loop)*({dstep}/{tclk})*(1 + v(gear) + 30*exp(-time/0.8n))*(v(q)-v(qb))/{vdd} - v(ff)*1m/21p)
.ic v(acc)=0

* Summer outputs, 150 ohm a side. The pulses carry the clock-to-q input steps.
bip sp0 0 V = {vcm} + v(acc)/2
bin sn0 0 V = {vcm} - v(acc)/2
vipp sp sp0 pulse(0 0 115p 20p 20p 105p 250p) ac 0
vinp sn sn0 pulse(0 0 115p 20p 20p 105p 250p)
rip sp inp 150
rin sn inn 150

* Codes at rail level through 1 kohm. In a sweep each bit is a counter stage, so
* the code is c during slot c after tlead.
vt0 c_t0 0 pulse(0 0 0 10p 10p 1n 2n)
vt1 c_t1 0 pulse(0 0 0 10p 10p 1n 2n)
vt2 c_t2 0 pulse(0 0 0 10p 10p 1n 2n)
vt3 c_t3 0 pulse(0 0 0 10p 10p 1n 2n)
vt4 c_t4 0 pulse(0 0 0 10p 10p 1n 2n)
vt5 c_t5 0 pulse(0 0 0 10p 10p 1n 2n)
vh0 c_h0 0 pulse(0 0 0 10p 10p 1n 2n)
vh1 c_h1 0 pulse(0 0 0 10p 10p 1n 2n)
vh2 c_h2 0 pulse(0 0 0 10p 10p 1n 2n)
vh3 c_h3 0 pulse(0 0 0 10p 10p 1n 2n)
vh4 c_h4 0 pulse(0 0 0 10p 10p 1n 2n)
vh5 c_h5 0 pulse(0 0 0 10p 10p 1n 2n)
rt0 c_t0 t0 1k
rt1 c_t1 t1 1k
rt2 c_t2 t2 1k
rt3 c_t3 t3 1k
rt4 c_t4 t4 1k
rt5 c_t5 t5 1k
rh0 c_h0 h0 1k
rh1 c_h1 h1 1k
rh2 c_h2 h2 1k
rh3 c_h3 h3 1k
rh4 c_h4 h4 1k
rh5 c_h5 h5 1k

xdut inp inn clk q qb t0 t1 t2 t3 t4 t5 h0 h1 h2 h3 h4 h5 nbias vdut 0 slicer

* Loads: IIR tap input and demux latch input on each output, plus wire
Cqtap q 0 {2f*cscale}
Cqbtap qb 0 {2f*cscale}
Nqdn qd q 0 0 nmos_lvt l=20n nfin=4
Nqdp qd q vdd vdd pmos_lvt l=20n nfin=5
Nqbdn qbd qb 0 0 nmos_lvt l=20n nfin=4
Nqbdp qbd qb vdd vdd pmos_lvt l=20n nfin=5
Cwq q 0 {0.3f*wire_all*cscale}
Cwqb qb 0 {0.3f*wire_all*cscale}

.control
set noaskquit

* Every vector that outlives one analysis is made in the const plot first
setplot const
let fail = 0
let sentinel = 1
let vd = 0
let half = 0
let tclk = 125p
let tslot = 12*tclk
let tlead = 3n
let navg = 4
let ppmax = 1.75m
let run = 0
let nslot = 0
let tstop = 0
let tend = 0
let c = 0
let k = 0
let w = 0
let t_a = 0
let t_b = 0
let avg = 1
let pp = 1
let nbad = 0
let unsettled = 0
let v0 = 0
let v1 = 0
let stepmax = 0
let stepmin = 0
let cm = 0
let sgn = 0
let j = 0
let a = 0
let am = 0
let ok = 0
let t_c = 0
let dq = 0
let dqb = 0
let tcq = 0
let tr5 = 1
let tr6 = 1
let tq5 = 1
let tqb5 = 1
let tq6 = 1
let tqb6 = 1
let idut = 1
let qclk = 1
let kmax = 1
let kmin = 1
let cmax = 1
let cmin = 1
let idmax = 1
let cin_reset_ff = 0
let cin_eval_ff = 0
let pos = vector(32)
let neg = vector(32)
let thr = vector(64)
let cmlist = vector(2)
let cmlist[0] = 0.38
let cmlist[1] = 0.52
let cmreach = vector(2)
compose amps values 0.01 0.001

op
let vd = v(vdd)
let half = vd/2
if vd lt 0.6
  echo "error: operating point failed"
  let fail = fail + 1
end

* Transfers by the tracking loop: run 0 sweeps the trim magnitude 0 to 31 with the
* sign clear, run 1 the same with the sign set, run 2 the threshold 0 to 63.
* Every slot must end with the loop dithering: a loop still walking through the whole
* 4-cycle window shows 4 x dstep = 2 mV peak to peak, so ppmax sits just under that.
let run = 0
while run lt 3
  let nslot = 32
  if run eq 2
    let nslot = 64
  end
  let tstop = tlead + nslot*tslot

  * counters on the swept bits, every other code source at 0
  let w = tslot
  let t_a = tlead + w - 5p
  let v1 = w - 10p
  let t_b = 2*w
  if run lt 2
    alter @vt0[pulse] = [ 0 $&vd $&t_a 10p 10p $&v1 $&t_b ]
    alter @vh0[pulse] = [ 0 0 0 10p 10p 1n 2n ]
  else
    alter @vt0[pulse] = [ 0 0 0 10p 10p 1n 2n ]
    alter @vh0[pulse] = [ 0 $&vd $&t_a 10p 10p $&v1 $&t_b ]
  end
  let w = 2*tslot
  let t_a = tlead + w - 5p
  let v1 = w - 10p
  let t_b = 2*w
  if run lt 2
    alter @vt1[pulse] = [ 0 $&vd $&t_a 10p 10p $&v1 $&t_b ]
    alter @vh1[pulse] = [ 0 0 0 10p 10p 1n 2n ]
  else
    alter @vt1[pulse] = [ 0 0 0 10p 10p 1n 2n ]
    alter @vh1[pulse] = [ 0 $&vd $&t_a 10p 10p $&v1 $&t_b ]
  end
  let w = 4*tslot
  let t_a = tlead + w - 5p
  let v1 = w - 10p
  let t_b = 2*w
  if run lt 2
    alter @vt2[pulse] = [ 0 $&vd $&t_a 10p 10p $&v1 $&t_b ]
    alter @vh2[pulse] = [ 0 0 0 10p 10p 1n 2n ]
  else
    alter @vt2[pulse] = [ 0 0 0 10p 10p 1n 2n ]
    alter @vh2[pulse] = [ 0 $&vd $&t_a 10p 10p $&v1 $&t_b ]
  end
  let w = 8*tslot
  let t_a = tlead + w - 5p
  let v1 = w - 10p
  let t_b = 2*w
  if run lt 2
    alter @vt3[pulse] = [ 0 $&vd $&t_a 10p 10p $&v1 $&t_b ]
    alter @vh3[pulse] = [ 0 0 0 10p 10p 1n 2n ]
  else
    alter @vt3[pulse] = [ 0 0 0 10p 10p 1n 2n ]
    alter @vh3[pulse] = [ 0 $&vd $&t_a 10p 10p $&v1 $&t_b ]
  end
  let w = 16*tslot
  let t_a = tlead + w - 5p
  let v1 = w - 10p
  let t_b = 2*w
  if run lt 2
    alter @vt4[pulse] = [ 0 $&vd $&t_a 10p 10p $&v1 $&t_b ]
    alter @vh4[pulse] = [ 0 0 0 10p 10p 1n 2n ]
  else
    alter @vt4[pulse] = [ 0 0 0 10p 10p 1n 2n ]
    alter @vh4[pulse] = [ 0 $&vd $&t_a 10p 10p $&v1 $&t_b ]
  end
  let w = 32*tslot
  let t_a = tlead + w - 5p
  let v1 = w - 10p
  let t_b = 2*w
  if run lt 2
    alter @vh5[pulse] = [ 0 0 0 10p 10p 1n 2n ]
  else
    alter @vh5[pulse] = [ 0 $&vd $&t_a 10p 10p $&v1 $&t_b ]
  end
  * feed-forward in mV, near one step of the swept DAC and in its direction
  let t_a = tlead + tslot + 3*tclk - 5p
  let v0 = -4.5
  if run eq 1
    let v0 = 4.5
  end
  if run eq 2
    let v0 = 2.8
  end
  alter @vff[pulse] = [ 0 $&v0 $&t_a 1p 1p 20p $&tslot ]
  if run eq 1
    alter @vt5[pulse] = [ $&vd $&vd 0 10p 10p 1n 2n ]
  else
    alter @vt5[pulse] = [ 0 0 0 10p 10p 1n 2n ]
  end

  tran 0.5p $&tstop 0 1.5p
  let tend = time[length(time)-1]
  if tend lt tstop - 1p
    echo "error: tracking run $&run stopped at $&tend s"
    let fail = fail + 1
  end

  let c = 0
  while c lt nslot
    let t_b = tlead + (c + 1)*tslot
    let t_a = t_b - navg*tclk
    let avg = sentinel
    let pp = sentinel
    meas tran avg avg v(acc) from=$&t_a to=$&t_b
    meas tran pp pp v(acc) from=$&t_a to=$&t_b
    if (avg eq sentinel) or (pp eq sentinel)
      let nbad = nbad + 1
    end
    if pp gt ppmax
      let unsettled = unsettled + 1
    end
    if run eq 0
      let pos[c] = 1000*avg
    end
    if run eq 1
      let neg[c] = 1000*avg
    end
    if run eq 2
      let thr[c] = 1000*avg
    end
    let c = c + 1
  end
  let run = run + 1
end
if nbad gt 0
  echo "error: $&nbad tracking measures failed"
  let fail = fail + 1
end
if unsettled gt 0
  echo "error: $&unsettled code slots ended with the loop still moving"
  let fail = fail + 1
end

* Decision thresholds in mV of inp - inn. A positive trim code is added to the input,
* so it lowers the threshold, and a threshold code raises it. thr_mv is the shift
* from threshold code 0.
let c = 0
while c lt 32
  let v0 = pos[c]
  let v1 = neg[c]
  if c lt 10
    echo "trim_mv_p0$&c = $&v0"
    echo "trim_mv_n0$&c = $&v1"
  else
    echo "trim_mv_p$&c = $&v0"
    echo "trim_mv_n$&c = $&v1"
  end
  let c = c + 1
end
let c = 0
while c lt 64
  let v0 = thr[c] - thr[0]
  if c lt 10
    echo "thr_mv_0$&c = $&v0"
  else
    echo "thr_mv_$&c = $&v0"
  end
  let c = c + 1
end

* Steps along the signed code, -31 to -0 and +0 to +31; the -0 to +0 pair is no step
let stepmax = neg[31] - neg[30]
let stepmin = stepmax
let c = 1
while c lt 32
  let v0 = neg[c] - neg[c-1]
  let v1 = pos[c-1] - pos[c]
  if v0 gt stepmax
    let stepmax = v0
  end
  if v1 gt stepmax
    let stepmax = v1
  end
  if v0 lt stepmin
    let stepmin = v0
  end
  if v1 lt stepmin
    let stepmin = v1
  end
  let c = c + 1
end
let offset_mv = -pos[0]
let trim_lsb_mv = (neg[1] - pos[1])/2
let trim_range_p31_mv = pos[0] - pos[31]
let trim_range_n31_mv = neg[31] - neg[0]
let trim_zero_split_mv = neg[0] - pos[0]
let trim_step_max_mv = stepmax
let trim_step_min_mv = stepmin
echo "offset_mv = $&offset_mv"
echo "trim_lsb_mv = $&trim_lsb_mv"
echo "trim_range_p31_mv = $&trim_range_p31_mv"
echo "trim_range_n31_mv = $&trim_range_n31_mv"
echo "trim_zero_split_mv = $&trim_zero_split_mv"
echo "trim_step_max_mv = $&trim_step_max_mv"
echo "trim_step_min_mv = $&trim_step_min_mv"

let stepmax = thr[1] - thr[0]
let stepmin = stepmax
let c = 1
while c lt 64
  let v0 = thr[c] - thr[c-1]
  if v0 gt stepmax
    let stepmax = v0
  end
  if v0 lt stepmin
    let stepmin = v0
  end
  let c = c + 1
end
let thr_lsb_mv = thr[1] - thr[0]
let thr_63_mv = thr[63] - thr[0]
let thr_step_max_mv = stepmax
let thr_step_min_mv = stepmin
echo "thr_lsb_mv = $&thr_lsb_mv"
echo "thr_63_mv = $&thr_63_mv"
echo "thr_step_max_mv = $&thr_step_max_mv"
echo "thr_step_min_mv = $&thr_step_min_mv"

* Trim reach at the ends of the input common-mode range: the loop on codes +31 and
* -31 alone, a run each, starting from the reach at the bench common mode (vff moves
* acc there in the first 20 ps). reset re-reads the deck, so the codes are set after it.
let t_b = tlead + tslot
let t_a = t_b - navg*tclk
let w = 0
while w lt 2
  let cm = cmlist[w]
  let v0 = 0
  let v1 = 0
  let k = 0
  while k lt 2
    alterparam vcm = $&cm
    reset
    alter @vt0[pulse] = [ $&vd $&vd 0 10p 10p 1n 2n ]
    alter @vt1[pulse] = [ $&vd $&vd 0 10p 10p 1n 2n ]
    alter @vt2[pulse] = [ $&vd $&vd 0 10p 10p 1n 2n ]
    alter @vt3[pulse] = [ $&vd $&vd 0 10p 10p 1n 2n ]
    alter @vt4[pulse] = [ $&vd $&vd 0 10p 10p 1n 2n ]
    let sgn = vd*k
    alter @vt5[pulse] = [ $&sgn $&sgn 0 10p 10p 1n 2n ]
    let sgn = pos[31]
    if k eq 1
      let sgn = neg[31]
    end
    alter @vff[pulse] = [ 0 $&sgn 1p 1p 1p 20p 1 ]
    tran 0.5p $&t_b 0 1.5p
    let tend = time[length(time)-1]
    let avg = sentinel
    let pp = sentinel
    meas tran avg avg v(acc) from=$&t_a to=$&t_b
    meas tran pp pp v(acc) from=$&t_a to=$&t_b
    if (tend lt t_b - 1p) or (avg eq sentinel) or (pp eq sentinel) or (pp gt ppmax)
      echo "error: trim reach at $&cm V common mode not resolved"
      let fail = fail + 1
    end
    if k eq 0
      let v0 = 1000*avg
    else
      let v1 = 1000*avg
    end
    let k = k + 1
  end
  let cmreach[w] = (v1 - v0)/2
  let w = w + 1
end
let trim_range_cm38_mv = cmreach[0]
let trim_range_cm52_mv = cmreach[1]
echo "trim_range_cm38_mv = $&trim_range_cm38_mv"
echo "trim_range_cm52_mv = $&trim_range_cm52_mv"

* Back to the bench common mode with every code at 0 and the loop held still. vff
* parks acc at the code-zero threshold in the first 20 ps, so the timing inputs below
* swing about the threshold and not about zero.
alterparam vcm = 0.45
reset
alter @vloop[pulse] = [ 0 0 0 1p 1p 1 2 ]
alter @vgear[pulse] = [ 0 0 0 1p 1p 1n 2n ]
let v0 = pos[0]
alter @vff[pulse] = [ 0 $&v0 1p 1p 1p 20p 1 ]

* Clock to q with the input alternating every cycle, 10 mV then 1 mV. Input edges
* of 20 ps sit in the reset phase. The later of the two rising outputs is taken,
* over the 5th and 6th clock edges.
let j = 0
while j lt 2
  let a = amps[j]/2
  let am = -a
  alter @vipp[pulse] = [ $&am $&a 115p 20p 20p 105p 250p ]
  alter @vinp[pulse] = [ $&a $&am 115p 20p 20p 105p 250p ]
  tran 0.5p 1.1n
  let tend = time[length(time)-1]
  let ok = tend gt 1.099n
  let tr5 = sentinel
  let tr6 = sentinel
  let tq5 = sentinel
  let tqb5 = sentinel
  let tq6 = sentinel
  let tqb6 = sentinel
  meas tran tr5 when v(clk)=$&half rise=5
  meas tran tr6 when v(clk)=$&half rise=6
  meas tran tq5 when v(q)=$&half rise=1 from=$&tr5
  meas tran tqb5 when v(qb)=$&half rise=1 from=$&tr5
  meas tran tq6 when v(q)=$&half rise=1 from=$&tr6
  meas tran tqb6 when v(qb)=$&half rise=1 from=$&tr6
  let nbad = (tr5 eq sentinel) + (tr6 eq sentinel) + (tq5 eq sentinel) + (tqb5 eq sentinel) + (tq6 eq sentinel) + (tqb6 eq sentinel)
  let dq = tq5 - tr5
  if dq gt 125p
    let dq = tq6 - tr6
  end
  let dqb = tqb5 - tr5
  if dqb gt 125p
    let dqb = tqb6 - tr6
  end
  let nbad = nbad + (dq gt 125p) + (dqb gt 125p) + (ok eq 0)
  let tcq = dq
  if dqb gt dq
    let tcq = dqb
  end
  if nbad gt 0
    echo "error: clock to q not resolved at $&amps[j] V input"
    let fail = fail + 1
  else
    if j eq 0
      let tcq_ps = tcq*1e12
      let tcq_q_ps = dq*1e12
      let tcq_qb_ps = dqb*1e12
      echo "tcq_ps = $&tcq_ps"
      echo "tcq_q_ps = $&tcq_q_ps"
      echo "tcq_qb_ps = $&tcq_qb_ps"
    else
      let tcq_1mv_ps = tcq*1e12
      echo "tcq_1mv_ps = $&tcq_1mv_ps"
    end
  end

  if j eq 0
    * Supply current and clock charge at 8 GHz, two periods from the 5th edge
    let t_c = tr5 + 250p
    let t_a = tr5 - 25p
    let t_b = tr5 + 25p
    let idut = sentinel
    let qclk = sentinel
    meas tran idut avg i(vdut) from=$&tr5 to=$&t_c
    meas tran qclk integ i(vclkm) from=$&t_a to=$&t_b
    let kick = v(inp) - v(inn) - v(sp) + v(sn)
    let kcm = (v(inp) + v(inn) - v(sp) - v(sn))/2
    let kmax = sentinel
    let kmin = sentinel
    let cmax = sentinel
    let cmin = sentinel
    meas tran kmax max kick from=$&tr5 to=$&t_c
    meas tran kmin min kick from=$&tr5 to=$&t_c
    meas tran cmax max kcm from=$&tr5 to=$&t_c
    meas tran cmin min kcm from=$&tr5 to=$&t_c
    let nbad = (idut eq sentinel) + (qclk eq sentinel) + (kmax eq sentinel) + (kmin eq sentinel) + (cmax eq sentinel) + (cmin eq sentinel) + (ok eq 0)
    if nbad gt 0
      echo "error: supply, clock or kickback measure failed"
      let fail = fail + 1
    else
      let i_ma = -idut*1000
      let clk_cap_ff = qclk/vd*1e15
      let kickback_mv = 1000*kmax
      if -kmin gt kmax
        let kickback_mv = -1000*kmin
      end
      let kick_cm_mv = 1000*(cmax - cmin)
      echo "i_ma = $&i_ma"
      echo "clk_cap_ff = $&clk_cap_ff"
      echo "kickback_mv = $&kickback_mv"
      echo "kick_cm_mv = $&kick_cm_mv"
    end
  end
  let j = j + 1
end

* Supply current with both DACs at full code
alter @vt0[pulse] = [ $&vd $&vd 0 10p 10p 1n 2n ]
alter @vt1[pulse] = [ $&vd $&vd 0 10p 10p 1n 2n ]
alter @vt2[pulse] = [ $&vd $&vd 0 10p 10p 1n 2n ]
alter @vt3[pulse] = [ $&vd $&vd 0 10p 10p 1n 2n ]
alter @vt4[pulse] = [ $&vd $&vd 0 10p 10p 1n 2n ]
alter @vh0[pulse] = [ $&vd $&vd 0 10p 10p 1n 2n ]
alter @vh1[pulse] = [ $&vd $&vd 0 10p 10p 1n 2n ]
alter @vh2[pulse] = [ $&vd $&vd 0 10p 10p 1n 2n ]
alter @vh3[pulse] = [ $&vd $&vd 0 10p 10p 1n 2n ]
alter @vh4[pulse] = [ $&vd $&vd 0 10p 10p 1n 2n ]
alter @vh5[pulse] = [ $&vd $&vd 0 10p 10p 1n 2n ]
tran 0.5p 800p
let idmax = sentinel
meas tran idmax avg i(vdut) from=550p to=800p
if idmax eq sentinel
  echo "error: full-code supply measure failed"
  let fail = fail + 1
else
  let i_full_code_ma = -idmax*1000
  echo "i_full_code_ma = $&i_full_code_ma"
end

* Input capacitance at 1 GHz, small signal, with the clock held low and high
alter @vt0[pulse] = [ 0 0 0 10p 10p 1n 2n ]
alter @vt1[pulse] = [ 0 0 0 10p 10p 1n 2n ]
alter @vt2[pulse] = [ 0 0 0 10p 10p 1n 2n ]
alter @vt3[pulse] = [ 0 0 0 10p 10p 1n 2n ]
alter @vt4[pulse] = [ 0 0 0 10p 10p 1n 2n ]
alter @vh0[pulse] = [ 0 0 0 10p 10p 1n 2n ]
alter @vh1[pulse] = [ 0 0 0 10p 10p 1n 2n ]
alter @vh2[pulse] = [ 0 0 0 10p 10p 1n 2n ]
alter @vh3[pulse] = [ 0 0 0 10p 10p 1n 2n ]
alter @vh4[pulse] = [ 0 0 0 10p 10p 1n 2n ]
alter @vh5[pulse] = [ 0 0 0 10p 10p 1n 2n ]
alter @vipp[acmag] = 1
alter @vck[pulse] = [ 0 0 0 1p 1p 1n 2n ]
ac lin 1 1g 1g
let cin_reset_ff = -imag(i(vipp))/(2*pi*1e9)*1e15
alter @vck[pulse] = [ $&vd $&vd 0 1p 1p 1n 2n ]
ac lin 1 1g 1g
let cin_eval_ff = -imag(i(vipp))/(2*pi*1e9)*1e15
echo "cin_reset_ff = $&cin_reset_ff"
echo "cin_eval_ff = $&cin_eval_ff"

echo "bench_failures = $&fail"
.endc
.end
