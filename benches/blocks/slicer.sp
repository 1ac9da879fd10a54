* Slicer bench: offset, trim and threshold DACs, clock to q, kickback, clock load, supply
.param wire_all=1 wire_summer=1
.param vcm=0.45

* Supplies, the slicer on its own source
vdd vdd 0 {vdd}
vdut vdut 0 {vdd}

* Bias until the bias block exists: 20 uA into a 2-fin diode
ibias vdd nbias 20u
Nbias nbias nbias 0 0 nmos_lvt l=20n nfin=2

* Clock: 15 ps edges through the last two stages of a clock buffer, then an ammeter
vck ck0 0 pulse(0 {vdd} 40p 15p 15p 47.5p 125p)
Nckn1 ck1 ck0 0 0 nmos_lvt l=20n nfin=4
Nckp1 ck1 ck0 vdd vdd pmos_lvt l=20n nfin=5
Nckn2 ck2 ck1 0 0 nmos_lvt l=20n nfin=8
Nckp2 ck2 ck1 vdd vdd pmos_lvt l=20n nfin=10
Cck1 ck1 0 {0.3f*cscale}
Cck2 ck2 0 {1f*cscale}
vclkm ck2 clk 0

* Summer outputs, 150 ohm a side
vip sp0 0 dc {vcm} ac 0
vin sn0 0 dc {vcm}
vipp sp sp0 pulse(0 0 115p 20p 20p 105p 250p)
vinp sn sn0 pulse(0 0 115p 20p 20p 105p 250p)
rip sp inp 150
rin sn inn 150

* Codes at rail level through 1 kohm
vt0 c_t0 0 0
vt1 c_t1 0 0
vt2 c_t2 0 0
vt3 c_t3 0 0
vt4 c_t4 0 0
vt5 c_t5 0 0
vh0 c_h0 0 0
vh1 c_h1 0 0
vh2 c_h2 0 0
vh3 c_h3 0 0
vh4 c_h4 0 0
vh5 c_h5 0 0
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
let vcm = 0
let npts = 0
let i = 0
let mag = 0
let sgn = 0
let hc = 0
let cm = 0
let lo = 0
let hi = 0
let step = 0
let mid = 0
let tend = 0
let qlast = 0
let j = 0
let a = 0
let am = 0
let ok = 0
let nbad = 0
let dq = 0
let dqb = 0
let tcq = 0
let tr5 = 1
let tr6 = 1
let tq5 = 1
let tqb5 = 1
let tq6 = 1
let tqb6 = 1
let t_a = 0
let t_b = 0
let t_c = 0
let idut = 1
let qclk = 1
let kmax = 1
let kmin = 1
let cmax = 1
let cmin = 1
let idmax = 1
let cin_reset_ff = 0
let cin_eval_ff = 0
compose tl values 0 1 (-1) 8 (-8) 15 16 31 (-31) 0 0 0 0 0 1 (-1) 1 (-1) 31 (-31)
compose hl values 0 0 0 0 0 0 0 0 0 1 8 31 32 63 0 0 0 0 0 0
compose cl values 0.45 0.45 0.45 0.45 0.45 0.45 0.45 0.45 0.45 0.45 0.45 0.45 0.45 0.45 0.38 0.38 0.52 0.52 0.52 0.52
compose amps values 0.01 0.001
let npts = length(tl)
let vos = vector(npts)

op
let vd = v(vdd)
let half = vd/2
let vcm = v(sp)

* Offset at a list of codes and input common modes, by bisection on two clock cycles.
* Decisions are read from the last sample, so nothing here depends on a measure.
let i = 0
while i lt npts
  let mag = abs(tl[i])
  let sgn = tl[i] lt 0
  let hc = hl[i]
  let cm = cl[i]
  alter vt0 dc = vd*(floor(mag/1) - 2*floor(mag/2))
  alter vt1 dc = vd*(floor(mag/2) - 2*floor(mag/4))
  alter vt2 dc = vd*(floor(mag/4) - 2*floor(mag/8))
  alter vt3 dc = vd*(floor(mag/8) - 2*floor(mag/16))
  alter vt4 dc = vd*(floor(mag/16) - 2*floor(mag/32))
  alter vt5 dc = vd*sgn
  alter vh0 dc = vd*(floor(hc/1) - 2*floor(hc/2))
  alter vh1 dc = vd*(floor(hc/2) - 2*floor(hc/4))
  alter vh2 dc = vd*(floor(hc/4) - 2*floor(hc/8))
  alter vh3 dc = vd*(floor(hc/8) - 2*floor(hc/16))
  alter vh4 dc = vd*(floor(hc/16) - 2*floor(hc/32))
  alter vh5 dc = vd*(floor(hc/32) - 2*floor(hc/64))
  let lo = -0.45
  let hi = 0.45
  let step = 0
  while step lt 13
    let mid = (lo + hi)/2
    alter vip dc = cm + mid/2
    alter vin dc = cm - mid/2
    tran 1p 290p
    let tend = time[length(time)-1]
    if tend lt 289p
      let fail = fail + 1
    end
    let qlast = v(q)[length(time)-1]
    if qlast gt half
      let hi = mid
    else
      let lo = mid
    end
    let step = step + 1
  end
  let vos[i] = -500*(lo + hi)
  let i = i + 1
end

* q is high when inp - inn + offset > 0, so a trim code raises the offset and a
* threshold code lowers it
if fail eq 0
  let offset_mv = vos[0]
  let trim_lsb_mv = (vos[1] - vos[2])/2
  let trim_p8_mv = vos[3] - vos[0]
  let trim_n8_mv = vos[4] - vos[0]
  let trim_step_16_mv = vos[6] - vos[5]
  let trim_range_mv = (vos[7] - vos[8])/2
  let thr_lsb_mv = vos[0] - vos[9]
  let thr_8_mv = vos[0] - vos[10]
  let thr_step_32_mv = vos[11] - vos[12]
  let thr_range_mv = vos[0] - vos[13]
  let trim_lsb_cm38_mv = (vos[14] - vos[15])/2
  let trim_lsb_cm52_mv = (vos[16] - vos[17])/2
  let trim_range_cm52_mv = (vos[18] - vos[19])/2
  echo "offset_mv = $&offset_mv"
  echo "trim_lsb_mv = $&trim_lsb_mv"
  echo "trim_p8_mv = $&trim_p8_mv"
  echo "trim_n8_mv = $&trim_n8_mv"
  echo "trim_step_16_mv = $&trim_step_16_mv"
  echo "trim_range_mv = $&trim_range_mv"
  echo "thr_lsb_mv = $&thr_lsb_mv"
  echo "thr_8_mv = $&thr_8_mv"
  echo "thr_step_32_mv = $&thr_step_32_mv"
  echo "thr_range_mv = $&thr_range_mv"
  echo "trim_lsb_cm38_mv = $&trim_lsb_cm38_mv"
  echo "trim_lsb_cm52_mv = $&trim_lsb_cm52_mv"
  echo "trim_range_cm52_mv = $&trim_range_cm52_mv"
else
  echo "error: $&fail offset transients stopped early"
end

* Codes back to zero for the timing runs
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = 0
alter vh0 dc = 0
alter vh1 dc = 0
alter vh2 dc = 0
alter vh3 dc = 0
alter vh4 dc = 0
alter vh5 dc = 0
alter vip dc = vcm
alter vin dc = vcm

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
alter vt0 dc = vd
alter vt1 dc = vd
alter vt2 dc = vd
alter vt3 dc = vd
alter vt4 dc = vd
alter vh0 dc = vd
alter vh1 dc = vd
alter vh2 dc = vd
alter vh3 dc = vd
alter vh4 dc = vd
alter vh5 dc = vd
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
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vh0 dc = 0
alter vh1 dc = 0
alter vh2 dc = 0
alter vh3 dc = 0
alter vh4 dc = 0
alter vh5 dc = 0
alter @vip[acmag] = 1
alter @vck[pulse] = [ 0 0 0 1p 1p 1n 2n ]
ac lin 1 1g 1g
let cin_reset_ff = -imag(i(vip))/(2*pi*1e9)*1e15
alter @vck[pulse] = [ $&vd $&vd 0 1p 1p 1n 2n ]
ac lin 1 1g 1g
let cin_eval_ff = -imag(i(vip))/(2*pi*1e9)*1e15
echo "cin_reset_ff = $&cin_reset_ff"
echo "cin_eval_ff = $&cin_eval_ff"

echo "bench_failures = $&fail"
.endc
.end
