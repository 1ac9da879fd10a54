* ebetail receive lane, photodiode pad to the 2 GHz word
.subckt lane pd iref clk8p clk8n mute
+ path0 path1 path2 path3 path4 path5 path6
+ trim_e0 trim_e1 trim_e2 trim_e3 trim_e4 trim_e5 trim_o0 trim_o1 trim_o2 trim_o3 trim_o4 trim_o5 trim_x0 trim_x1 trim_x2 trim_x3 trim_x4 trim_x5
+ thr0 thr1 thr2 thr3 thr4 thr5
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tau0 tau1 tau2 peak0 peak1
+ d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 e2 e3
+ clk2 vdd vss

* bias and reference
xbias iref nbias pbias vcm vdd vss bias

* front end with replica and DC restore
xtia pd tia_out vdd vss tia
xrep rep_in rep_out vdd vss tia scale=0.286
xdcr tia_out rep_out rep_filt pd nbias vdd vss dc_restore
* The TIA inverts, so its side feeds the CTLE's negative input and a 1 of light
* is a positive slicer input.
xcpl tia_out rep_filt ctle_inn ctle_inp vcm mute vdd vss couple

* equaliser, path offset and gain
xctle ctle_inp ctle_inn ctle_outp ctle_outn peak0 peak1 nbias vdd vss ctle
xpdac ctle_outp ctle_outn path0 path1 path2 path3 path4 path5 path6 nbias vdd vss path_dac
xgain ctle_outp ctle_outn gain_outp gain_outn nbias vdd vss gain

* summer and IIR tap, slicer input sp/sn
xsum gain_outp gain_outn sp sn nbias vdd vss summer
xtap de deb do dob tap0 tap1 tap2 tap3 tap4 tap5 tap6 tau0 tau1 tau2 sp sn nbias vdd vss iir_tap

* slicers: even, odd, error on the even phase
xsle sp sn cke de deb trim_e0 trim_e1 trim_e2 trim_e3 trim_e4 trim_e5 vss vss vss vss vss vss nbias vdd vss slicer
xslo sp sn cko do dob trim_o0 trim_o1 trim_o2 trim_o3 trim_o4 trim_o5 vss vss vss vss vss vss nbias vdd vss slicer
xslx sp sn cke ex exb trim_x0 trim_x1 trim_x2 trim_x3 trim_x4 trim_x5 thr0 thr1 thr2 thr3 thr4 thr5 nbias vdd vss slicer

* clocks and demultiplexers, d0 the oldest bit
xckb clk8p clk8n cke cko ckd ckdb vdd vss clock_buffer
xdiv ckd ckdb ph0 ph1 ph2 ph3 clk2 vdd vss divider
xdme de ckd ckdb ph0 ph1 ph2 ph3 d0 d2 d4 d6 vdd vss demux
xdmo do ckdb ckd ph0 ph1 ph2 ph3 d1 d3 d5 d7 vdd vss demux
xdmx ex ckd ckdb ph0 ph1 ph2 ph3 e0 e1 e2 e3 vdd vss demux
.ends lane
