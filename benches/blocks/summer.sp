* Summer bench: gain, bandwidth, common mode and current, slicers and IIR tap on the outputs
.param wire_all=1 wire_summer=1
.param vin_cm=0.45 vin_step=0

* supplies, each block on its own ground return so its current can be read
vsup vdd 0 {vdd}
vsum_ret sum_vss 0 0
vtap_ret tap_vss 0 0

* nbias stand-in until the bias block is in: 20 uA into a two-fin diode
ibias vdd nbias 20u
Nbias nbias nbias 0 0 nmos_lvt l=20n nfin=2

* gain stage output, 150 ohm a side with 15 ps edges
vinp srcp 0 dc {vin_cm} ac 0.5 pulse({vin_cm-vin_step/2} {vin_cm+vin_step/2} 50p 15p 15p 1n 2n)
vinn srcn 0 dc {vin_cm} ac -0.5 pulse({vin_cm+vin_step/2} {vin_cm-vin_step/2} 50p 15p 15p 1n 2n)
Rsrcp srcp inp {150*rscale}
Rsrcn srcn inn {150*rscale}

xsum inp inn sp sn nbias vdd sum_vss summer

* IIR tap at code 0, decisions static through 1 kohm
xtap de deb do dob t0 t1 t2 t3 t4 t5 t6 u0 u1 u2 sp sn nbias vdd tap_vss iir_tap
Rde de 0 1k
Rdeb deb vdd 1k
Rdo do 0 1k
Rdob dob vdd 1k
Rt0 t0 0 1k
Rt1 t1 0 1k
Rt2 t2 0 1k
Rt3 t3 0 1k
Rt4 t4 0 1k
Rt5 t5 0 1k
Rt6 t6 0 1k
Ru0 u0 vdd 1k
Ru1 u1 vdd 1k
Ru2 u2 0 1k

* three slicer inputs at 3 fF a side, and their wire
Cslp sp 0 9f
Csln sn 0 9f
Cwsp sp 0 {0.45f*cscale}
Cwsn sn 0 {0.45f*cscale}

.control
set noaskquit

* operating point
op
let isum = i(vsum_ret) * 1000
let cmout = (v(sp) + v(sn)) / 2
let srcmin = v(xsum.srcp) - v(xsum.tailp)
let headroom = v(vdd) - cmout
echo "i_sum_ma = $&isum"
echo "sum_cm_v = $&cmout"
echo "sum_tail_vds_v = $&srcmin"
echo "sum_pmos_vsd_v = $&headroom"

* small-signal gain and bandwidth at the input pins
ac dec 40 10meg 200g
let gdiff = mag((v(sp) - v(sn)) / (v(inp) - v(inn)))
meas ac g_dc find gdiff at=10meg
let g_3db = g_dc / sqrt(2)
meas ac f_3db when gdiff=g_3db fall=1
let bw = f_3db / 1e9
echo "sum_gain = $&g_dc"
echo "sum_bw_ghz = $&bw"

* input capacitance of one side under differential drive, at 8 GHz
let yin = (v(srcp) - v(inp)) / @rsrcp[resistance] / v(inp)
let cin = imag(yin) / (2 * pi * frequency) * 1e15
meas ac sum_cin_ff find cin at=8g

* large signal: a step from -250 to +250 mV differential
alterparam vin_step=0.25
reset
tran 0.5p 600p
meas tran vpos find v(inp) at=500p
meas tran vneg find v(inn) at=500p
meas tran opos find v(sp) at=500p
meas tran oneg find v(sn) at=500p
let glarge = (opos - oneg) / (vpos - vneg)
echo "sum_gain_250mv = $&glarge"
let dout = v(sp) - v(sn)
meas tran dstart find dout at=45p
let dfinal = opos - oneg
let d10 = dstart + 0.1 * (dfinal - dstart)
let d90 = dstart + 0.9 * (dfinal - dstart)
meas tran t10 when dout=d10 rise=1
meas tran t90 when dout=d90 rise=1
let rise = (t90 - t10) * 1e12
echo "sum_rise_ps = $&rise"

* large signal: a step from -125 to +125 mV differential
alterparam vin_step=0.125
reset
tran 0.5p 600p
meas tran hpos find v(inp) at=500p
meas tran hneg find v(inn) at=500p
meas tran hopos find v(sp) at=500p
meas tran honeg find v(sn) at=500p
let ghalf = (hopos - honeg) / (hpos - hneg)
echo "sum_gain_125mv = $&ghalf"

* input common mode at the ends of the interface range
alterparam vin_step=0
alterparam vin_cm=0.38
reset
op
let cm_low = (v(sp) + v(sn)) / 2
echo "sum_cm_in_low_v = $&cm_low"
alterparam vin_cm=0.52
reset
op
let cm_high = (v(sp) + v(sn)) / 2
echo "sum_cm_in_high_v = $&cm_high"
.endc
.end
