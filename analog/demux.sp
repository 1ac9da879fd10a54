* 1:4 CMOS latch demultiplexer for one slicer
.subckt demux in ck ckb ph0 ph1 ph2 ph3 q0 q1 q2 q3 vdd vss

* The slicer bit is shifted through three flops on ck. A flop on ck samples
* ph3, and its output enables the four load flops for two ck cycles in every
* 2 GHz cycle. The second load holds the incoming bit and the three shifted
* ones in order, and the output flops take that word on the next ph3 rising
* edge. Data runs inverted from the input inverter to the output inverters.

* The odd demux gets ck and ckb swapped, so ph3 is sampled on ckd in two of
* the demultiplexers and on ckdb in the third. The enable is therefore retimed
* here, and the divider places the ph3 edges between the two clocks. ph0 and
* ph2 are not used.

* input inverter, 1 fin keeps the slicer load under 0.3 fF
Ninp inb in vdd vdd pmos_lvt l=20n nfin=1
Ninn inb in vss vss nmos_lvt l=20n nfin=1

* shift flops on ck, 1 fin: 0.3 fF loads at 8 GHz
Nsh0_mtn inb ckb sh0_m vss nmos_lvt l=20n nfin=1
Nsh0_mtp inb ck sh0_m vdd pmos_lvt l=20n nfin=1
Nsh0_mip sh0_mb sh0_m vdd vdd pmos_lvt l=20n nfin=1
Nsh0_min sh0_mb sh0_m vss vss nmos_lvt l=20n nfin=1
Nsh0_mkp sh0_mf sh0_mb vdd vdd pmos_lvt l=20n nfin=1
Nsh0_mkn sh0_mf sh0_mb vss vss nmos_lvt l=20n nfin=1
Nsh0_mfn sh0_mf ck sh0_m vss nmos_lvt l=20n nfin=1
Nsh0_mfp sh0_mf ckb sh0_m vdd pmos_lvt l=20n nfin=1
Nsh0_stn sh0_mb ck sh0_s vss nmos_lvt l=20n nfin=1
Nsh0_stp sh0_mb ckb sh0_s vdd pmos_lvt l=20n nfin=1
Nsh0_sip sh0_q sh0_s vdd vdd pmos_lvt l=20n nfin=1
Nsh0_sin sh0_q sh0_s vss vss nmos_lvt l=20n nfin=1
Nsh0_skp sh0_sf sh0_q vdd vdd pmos_lvt l=20n nfin=1
Nsh0_skn sh0_sf sh0_q vss vss nmos_lvt l=20n nfin=1
Nsh0_sfn sh0_sf ckb sh0_s vss nmos_lvt l=20n nfin=1
Nsh0_sfp sh0_sf ck sh0_s vdd pmos_lvt l=20n nfin=1

Nsh1_mtn sh0_q ckb sh1_m vss nmos_lvt l=20n nfin=1
Nsh1_mtp sh0_q ck sh1_m vdd pmos_lvt l=20n nfin=1
Nsh1_mip sh1_mb sh1_m vdd vdd pmos_lvt l=20n nfin=1
Nsh1_min sh1_mb sh1_m vss vss nmos_lvt l=20n nfin=1
Nsh1_mkp sh1_mf sh1_mb vdd vdd pmos_lvt l=20n nfin=1
Nsh1_mkn sh1_mf sh1_mb vss vss nmos_lvt l=20n nfin=1
Nsh1_mfn sh1_mf ck sh1_m vss nmos_lvt l=20n nfin=1
Nsh1_mfp sh1_mf ckb sh1_m vdd pmos_lvt l=20n nfin=1
Nsh1_stn sh1_mb ck sh1_s vss nmos_lvt l=20n nfin=1
Nsh1_stp sh1_mb ckb sh1_s vdd pmos_lvt l=20n nfin=1
Nsh1_sip sh1_q sh1_s vdd vdd pmos_lvt l=20n nfin=1
Nsh1_sin sh1_q sh1_s vss vss nmos_lvt l=20n nfin=1
Nsh1_skp sh1_sf sh1_q vdd vdd pmos_lvt l=20n nfin=1
Nsh1_skn sh1_sf sh1_q vss vss nmos_lvt l=20n nfin=1
Nsh1_sfn sh1_sf ckb sh1_s vss nmos_lvt l=20n nfin=1
Nsh1_sfp sh1_sf ck sh1_s vdd pmos_lvt l=20n nfin=1

Nsh2_mtn sh1_q ckb sh2_m vss nmos_lvt l=20n nfin=1
Nsh2_mtp sh1_q ck sh2_m vdd pmos_lvt l=20n nfin=1
Nsh2_mip sh2_mb sh2_m vdd vdd pmos_lvt l=20n nfin=1
Nsh2_min sh2_mb sh2_m vss vss nmos_lvt l=20n nfin=1
Nsh2_mkp sh2_mf sh2_mb vdd vdd pmos_lvt l=20n nfin=1
Nsh2_mkn sh2_mf sh2_mb vss vss nmos_lvt l=20n nfin=1
Nsh2_mfn sh2_mf ck sh2_m vss nmos_lvt l=20n nfin=1
Nsh2_mfp sh2_mf ckb sh2_m vdd pmos_lvt l=20n nfin=1
Nsh2_stn sh2_mb ck sh2_s vss nmos_lvt l=20n nfin=1
Nsh2_stp sh2_mb ckb sh2_s vdd pmos_lvt l=20n nfin=1
Nsh2_sip sh2_q sh2_s vdd vdd pmos_lvt l=20n nfin=1
Nsh2_sin sh2_q sh2_s vss vss nmos_lvt l=20n nfin=1
Nsh2_skp sh2_sf sh2_q vdd vdd pmos_lvt l=20n nfin=1
Nsh2_skn sh2_sf sh2_q vss vss nmos_lvt l=20n nfin=1
Nsh2_sfn sh2_sf ckb sh2_s vss nmos_lvt l=20n nfin=1
Nsh2_sfp sh2_sf ck sh2_s vdd pmos_lvt l=20n nfin=1

* load enable, ph3 retimed on ck, 1 fin
Nen_mtn ph3 ckb en_m vss nmos_lvt l=20n nfin=1
Nen_mtp ph3 ck en_m vdd pmos_lvt l=20n nfin=1
Nen_mip en_mb en_m vdd vdd pmos_lvt l=20n nfin=1
Nen_min en_mb en_m vss vss nmos_lvt l=20n nfin=1
Nen_mkp en_mf en_mb vdd vdd pmos_lvt l=20n nfin=1
Nen_mkn en_mf en_mb vss vss nmos_lvt l=20n nfin=1
Nen_mfn en_mf ck en_m vss nmos_lvt l=20n nfin=1
Nen_mfp en_mf ckb en_m vdd pmos_lvt l=20n nfin=1
Nen_stn en_mb ck en_s vss nmos_lvt l=20n nfin=1
Nen_stp en_mb ckb en_s vdd pmos_lvt l=20n nfin=1
Nen_sip en_q en_s vdd vdd pmos_lvt l=20n nfin=1
Nen_sin en_q en_s vss vss nmos_lvt l=20n nfin=1
Nen_skp en_sf en_q vdd vdd pmos_lvt l=20n nfin=1
Nen_skn en_sf en_q vss vss nmos_lvt l=20n nfin=1
Nen_sfn en_sf ckb en_s vss nmos_lvt l=20n nfin=1
Nen_sfp en_sf ck en_s vdd pmos_lvt l=20n nfin=1
Nenbp en_b en_q vdd vdd pmos_lvt l=20n nfin=1
Nenbn en_b en_q vss vss nmos_lvt l=20n nfin=1

* load flop 0 with its enable mux, 1 fin
Nld0_xsn sh2_q en_q ld0_d vss nmos_lvt l=20n nfin=1
Nld0_xsp sh2_q en_b ld0_d vdd pmos_lvt l=20n nfin=1
Nld0_xhn ld0_q en_b ld0_d vss nmos_lvt l=20n nfin=1
Nld0_xhp ld0_q en_q ld0_d vdd pmos_lvt l=20n nfin=1
Nld0_mtn ld0_d ckb ld0_m vss nmos_lvt l=20n nfin=1
Nld0_mtp ld0_d ck ld0_m vdd pmos_lvt l=20n nfin=1
Nld0_mip ld0_mb ld0_m vdd vdd pmos_lvt l=20n nfin=1
Nld0_min ld0_mb ld0_m vss vss nmos_lvt l=20n nfin=1
Nld0_mkp ld0_mf ld0_mb vdd vdd pmos_lvt l=20n nfin=1
Nld0_mkn ld0_mf ld0_mb vss vss nmos_lvt l=20n nfin=1
Nld0_mfn ld0_mf ck ld0_m vss nmos_lvt l=20n nfin=1
Nld0_mfp ld0_mf ckb ld0_m vdd pmos_lvt l=20n nfin=1
Nld0_stn ld0_mb ck ld0_s vss nmos_lvt l=20n nfin=1
Nld0_stp ld0_mb ckb ld0_s vdd pmos_lvt l=20n nfin=1
Nld0_sip ld0_q ld0_s vdd vdd pmos_lvt l=20n nfin=1
Nld0_sin ld0_q ld0_s vss vss nmos_lvt l=20n nfin=1
Nld0_skp ld0_sf ld0_q vdd vdd pmos_lvt l=20n nfin=1
Nld0_skn ld0_sf ld0_q vss vss nmos_lvt l=20n nfin=1
Nld0_sfn ld0_sf ckb ld0_s vss nmos_lvt l=20n nfin=1
Nld0_sfp ld0_sf ck ld0_s vdd pmos_lvt l=20n nfin=1

* load flop 1 with its enable mux, 1 fin
Nld1_xsn sh1_q en_q ld1_d vss nmos_lvt l=20n nfin=1
Nld1_xsp sh1_q en_b ld1_d vdd pmos_lvt l=20n nfin=1
Nld1_xhn ld1_q en_b ld1_d vss nmos_lvt l=20n nfin=1
Nld1_xhp ld1_q en_q ld1_d vdd pmos_lvt l=20n nfin=1
Nld1_mtn ld1_d ckb ld1_m vss nmos_lvt l=20n nfin=1
Nld1_mtp ld1_d ck ld1_m vdd pmos_lvt l=20n nfin=1
Nld1_mip ld1_mb ld1_m vdd vdd pmos_lvt l=20n nfin=1
Nld1_min ld1_mb ld1_m vss vss nmos_lvt l=20n nfin=1
Nld1_mkp ld1_mf ld1_mb vdd vdd pmos_lvt l=20n nfin=1
Nld1_mkn ld1_mf ld1_mb vss vss nmos_lvt l=20n nfin=1
Nld1_mfn ld1_mf ck ld1_m vss nmos_lvt l=20n nfin=1
Nld1_mfp ld1_mf ckb ld1_m vdd pmos_lvt l=20n nfin=1
Nld1_stn ld1_mb ck ld1_s vss nmos_lvt l=20n nfin=1
Nld1_stp ld1_mb ckb ld1_s vdd pmos_lvt l=20n nfin=1
Nld1_sip ld1_q ld1_s vdd vdd pmos_lvt l=20n nfin=1
Nld1_sin ld1_q ld1_s vss vss nmos_lvt l=20n nfin=1
Nld1_skp ld1_sf ld1_q vdd vdd pmos_lvt l=20n nfin=1
Nld1_skn ld1_sf ld1_q vss vss nmos_lvt l=20n nfin=1
Nld1_sfn ld1_sf ckb ld1_s vss nmos_lvt l=20n nfin=1
Nld1_sfp ld1_sf ck ld1_s vdd pmos_lvt l=20n nfin=1

* load flop 2 with its enable mux, 1 fin
Nld2_xsn sh0_q en_q ld2_d vss nmos_lvt l=20n nfin=1
Nld2_xsp sh0_q en_b ld2_d vdd pmos_lvt l=20n nfin=1
Nld2_xhn ld2_q en_b ld2_d vss nmos_lvt l=20n nfin=1
Nld2_xhp ld2_q en_q ld2_d vdd pmos_lvt l=20n nfin=1
Nld2_mtn ld2_d ckb ld2_m vss nmos_lvt l=20n nfin=1
Nld2_mtp ld2_d ck ld2_m vdd pmos_lvt l=20n nfin=1
Nld2_mip ld2_mb ld2_m vdd vdd pmos_lvt l=20n nfin=1
Nld2_min ld2_mb ld2_m vss vss nmos_lvt l=20n nfin=1
Nld2_mkp ld2_mf ld2_mb vdd vdd pmos_lvt l=20n nfin=1
Nld2_mkn ld2_mf ld2_mb vss vss nmos_lvt l=20n nfin=1
Nld2_mfn ld2_mf ck ld2_m vss nmos_lvt l=20n nfin=1
Nld2_mfp ld2_mf ckb ld2_m vdd pmos_lvt l=20n nfin=1
Nld2_stn ld2_mb ck ld2_s vss nmos_lvt l=20n nfin=1
Nld2_stp ld2_mb ckb ld2_s vdd pmos_lvt l=20n nfin=1
Nld2_sip ld2_q ld2_s vdd vdd pmos_lvt l=20n nfin=1
Nld2_sin ld2_q ld2_s vss vss nmos_lvt l=20n nfin=1
Nld2_skp ld2_sf ld2_q vdd vdd pmos_lvt l=20n nfin=1
Nld2_skn ld2_sf ld2_q vss vss nmos_lvt l=20n nfin=1
Nld2_sfn ld2_sf ckb ld2_s vss nmos_lvt l=20n nfin=1
Nld2_sfp ld2_sf ck ld2_s vdd pmos_lvt l=20n nfin=1

* load flop 3 with its enable mux, 1 fin
Nld3_xsn inb en_q ld3_d vss nmos_lvt l=20n nfin=1
Nld3_xsp inb en_b ld3_d vdd pmos_lvt l=20n nfin=1
Nld3_xhn ld3_q en_b ld3_d vss nmos_lvt l=20n nfin=1
Nld3_xhp ld3_q en_q ld3_d vdd pmos_lvt l=20n nfin=1
Nld3_mtn ld3_d ckb ld3_m vss nmos_lvt l=20n nfin=1
Nld3_mtp ld3_d ck ld3_m vdd pmos_lvt l=20n nfin=1
Nld3_mip ld3_mb ld3_m vdd vdd pmos_lvt l=20n nfin=1
Nld3_min ld3_mb ld3_m vss vss nmos_lvt l=20n nfin=1
Nld3_mkp ld3_mf ld3_mb vdd vdd pmos_lvt l=20n nfin=1
Nld3_mkn ld3_mf ld3_mb vss vss nmos_lvt l=20n nfin=1
Nld3_mfn ld3_mf ck ld3_m vss nmos_lvt l=20n nfin=1
Nld3_mfp ld3_mf ckb ld3_m vdd pmos_lvt l=20n nfin=1
Nld3_stn ld3_mb ck ld3_s vss nmos_lvt l=20n nfin=1
Nld3_stp ld3_mb ckb ld3_s vdd pmos_lvt l=20n nfin=1
Nld3_sip ld3_q ld3_s vdd vdd pmos_lvt l=20n nfin=1
Nld3_sin ld3_q ld3_s vss vss nmos_lvt l=20n nfin=1
Nld3_skp ld3_sf ld3_q vdd vdd pmos_lvt l=20n nfin=1
Nld3_skn ld3_sf ld3_q vss vss nmos_lvt l=20n nfin=1
Nld3_sfn ld3_sf ckb ld3_s vss nmos_lvt l=20n nfin=1
Nld3_sfp ld3_sf ck ld3_s vdd pmos_lvt l=20n nfin=1

* output flop 0 on ph3, 1 fin; output inverter 2 fins for 5 fF
Not0_mtn ld0_q ph1 ot0_m vss nmos_lvt l=20n nfin=1
Not0_mtp ld0_q ph3 ot0_m vdd pmos_lvt l=20n nfin=1
Not0_mip ot0_mb ot0_m vdd vdd pmos_lvt l=20n nfin=1
Not0_min ot0_mb ot0_m vss vss nmos_lvt l=20n nfin=1
Not0_mkp ot0_mf ot0_mb vdd vdd pmos_lvt l=20n nfin=1
Not0_mkn ot0_mf ot0_mb vss vss nmos_lvt l=20n nfin=1
Not0_mfn ot0_mf ph3 ot0_m vss nmos_lvt l=20n nfin=1
Not0_mfp ot0_mf ph1 ot0_m vdd pmos_lvt l=20n nfin=1
Not0_stn ot0_mb ph3 ot0_s vss nmos_lvt l=20n nfin=1
Not0_stp ot0_mb ph1 ot0_s vdd pmos_lvt l=20n nfin=1
Not0_sip ot0_q ot0_s vdd vdd pmos_lvt l=20n nfin=1
Not0_sin ot0_q ot0_s vss vss nmos_lvt l=20n nfin=1
Not0_skp ot0_sf ot0_q vdd vdd pmos_lvt l=20n nfin=1
Not0_skn ot0_sf ot0_q vss vss nmos_lvt l=20n nfin=1
Not0_sfn ot0_sf ph1 ot0_s vss nmos_lvt l=20n nfin=1
Not0_sfp ot0_sf ph3 ot0_s vdd pmos_lvt l=20n nfin=1
Nq0p q0 ot0_q vdd vdd pmos_lvt l=20n nfin=2
Nq0n q0 ot0_q vss vss nmos_lvt l=20n nfin=2

* output flop 1 on ph3, 1 fin; output inverter 2 fins for 5 fF
Not1_mtn ld1_q ph1 ot1_m vss nmos_lvt l=20n nfin=1
Not1_mtp ld1_q ph3 ot1_m vdd pmos_lvt l=20n nfin=1
Not1_mip ot1_mb ot1_m vdd vdd pmos_lvt l=20n nfin=1
Not1_min ot1_mb ot1_m vss vss nmos_lvt l=20n nfin=1
Not1_mkp ot1_mf ot1_mb vdd vdd pmos_lvt l=20n nfin=1
Not1_mkn ot1_mf ot1_mb vss vss nmos_lvt l=20n nfin=1
Not1_mfn ot1_mf ph3 ot1_m vss nmos_lvt l=20n nfin=1
Not1_mfp ot1_mf ph1 ot1_m vdd pmos_lvt l=20n nfin=1
Not1_stn ot1_mb ph3 ot1_s vss nmos_lvt l=20n nfin=1
Not1_stp ot1_mb ph1 ot1_s vdd pmos_lvt l=20n nfin=1
Not1_sip ot1_q ot1_s vdd vdd pmos_lvt l=20n nfin=1
Not1_sin ot1_q ot1_s vss vss nmos_lvt l=20n nfin=1
Not1_skp ot1_sf ot1_q vdd vdd pmos_lvt l=20n nfin=1
Not1_skn ot1_sf ot1_q vss vss nmos_lvt l=20n nfin=1
Not1_sfn ot1_sf ph1 ot1_s vss nmos_lvt l=20n nfin=1
Not1_sfp ot1_sf ph3 ot1_s vdd pmos_lvt l=20n nfin=1
Nq1p q1 ot1_q vdd vdd pmos_lvt l=20n nfin=2
Nq1n q1 ot1_q vss vss nmos_lvt l=20n nfin=2

* output flop 2 on ph3, 1 fin; output inverter 2 fins for 5 fF
Not2_mtn ld2_q ph1 ot2_m vss nmos_lvt l=20n nfin=1
Not2_mtp ld2_q ph3 ot2_m vdd pmos_lvt l=20n nfin=1
Not2_mip ot2_mb ot2_m vdd vdd pmos_lvt l=20n nfin=1
Not2_min ot2_mb ot2_m vss vss nmos_lvt l=20n nfin=1
Not2_mkp ot2_mf ot2_mb vdd vdd pmos_lvt l=20n nfin=1
Not2_mkn ot2_mf ot2_mb vss vss nmos_lvt l=20n nfin=1
Not2_mfn ot2_mf ph3 ot2_m vss nmos_lvt l=20n nfin=1
Not2_mfp ot2_mf ph1 ot2_m vdd pmos_lvt l=20n nfin=1
Not2_stn ot2_mb ph3 ot2_s vss nmos_lvt l=20n nfin=1
Not2_stp ot2_mb ph1 ot2_s vdd pmos_lvt l=20n nfin=1
Not2_sip ot2_q ot2_s vdd vdd pmos_lvt l=20n nfin=1
Not2_sin ot2_q ot2_s vss vss nmos_lvt l=20n nfin=1
Not2_skp ot2_sf ot2_q vdd vdd pmos_lvt l=20n nfin=1
Not2_skn ot2_sf ot2_q vss vss nmos_lvt l=20n nfin=1
Not2_sfn ot2_sf ph1 ot2_s vss nmos_lvt l=20n nfin=1
Not2_sfp ot2_sf ph3 ot2_s vdd pmos_lvt l=20n nfin=1
Nq2p q2 ot2_q vdd vdd pmos_lvt l=20n nfin=2
Nq2n q2 ot2_q vss vss nmos_lvt l=20n nfin=2

* output flop 3 on ph3, 1 fin; output inverter 2 fins for 5 fF
Not3_mtn ld3_q ph1 ot3_m vss nmos_lvt l=20n nfin=1
Not3_mtp ld3_q ph3 ot3_m vdd pmos_lvt l=20n nfin=1
Not3_mip ot3_mb ot3_m vdd vdd pmos_lvt l=20n nfin=1
Not3_min ot3_mb ot3_m vss vss nmos_lvt l=20n nfin=1
Not3_mkp ot3_mf ot3_mb vdd vdd pmos_lvt l=20n nfin=1
Not3_mkn ot3_mf ot3_mb vss vss nmos_lvt l=20n nfin=1
Not3_mfn ot3_mf ph3 ot3_m vss nmos_lvt l=20n nfin=1
Not3_mfp ot3_mf ph1 ot3_m vdd pmos_lvt l=20n nfin=1
Not3_stn ot3_mb ph3 ot3_s vss nmos_lvt l=20n nfin=1
Not3_stp ot3_mb ph1 ot3_s vdd pmos_lvt l=20n nfin=1
Not3_sip ot3_q ot3_s vdd vdd pmos_lvt l=20n nfin=1
Not3_sin ot3_q ot3_s vss vss nmos_lvt l=20n nfin=1
Not3_skp ot3_sf ot3_q vdd vdd pmos_lvt l=20n nfin=1
Not3_skn ot3_sf ot3_q vss vss nmos_lvt l=20n nfin=1
Not3_sfn ot3_sf ph1 ot3_s vss nmos_lvt l=20n nfin=1
Not3_sfp ot3_sf ph3 ot3_s vdd pmos_lvt l=20n nfin=1
Nq3p q3 ot3_q vdd vdd pmos_lvt l=20n nfin=2
Nq3n q3 ot3_q vss vss nmos_lvt l=20n nfin=2

* wire loads
Cw_inb inb vss {0.15f*wire_all*cscale}
Cw_sh0_m sh0_m vss {0.15f*wire_all*cscale}
Cw_sh0_mb sh0_mb vss {0.15f*wire_all*cscale}
Cw_sh0_mf sh0_mf vss {0.15f*wire_all*cscale}
Cw_sh0_s sh0_s vss {0.15f*wire_all*cscale}
Cw_sh0_q sh0_q vss {0.15f*wire_all*cscale}
Cw_sh0_sf sh0_sf vss {0.15f*wire_all*cscale}
Cw_sh1_m sh1_m vss {0.15f*wire_all*cscale}
Cw_sh1_mb sh1_mb vss {0.15f*wire_all*cscale}
Cw_sh1_mf sh1_mf vss {0.15f*wire_all*cscale}
Cw_sh1_s sh1_s vss {0.15f*wire_all*cscale}
Cw_sh1_q sh1_q vss {0.15f*wire_all*cscale}
Cw_sh1_sf sh1_sf vss {0.15f*wire_all*cscale}
Cw_sh2_m sh2_m vss {0.15f*wire_all*cscale}
Cw_sh2_mb sh2_mb vss {0.15f*wire_all*cscale}
Cw_sh2_mf sh2_mf vss {0.15f*wire_all*cscale}
Cw_sh2_s sh2_s vss {0.15f*wire_all*cscale}
Cw_sh2_q sh2_q vss {0.15f*wire_all*cscale}
Cw_sh2_sf sh2_sf vss {0.15f*wire_all*cscale}
Cw_en_m en_m vss {0.15f*wire_all*cscale}
Cw_en_mb en_mb vss {0.15f*wire_all*cscale}
Cw_en_mf en_mf vss {0.15f*wire_all*cscale}
Cw_en_s en_s vss {0.15f*wire_all*cscale}
Cw_en_q en_q vss {0.15f*wire_all*cscale}
Cw_en_sf en_sf vss {0.15f*wire_all*cscale}
Cw_en_b en_b vss {0.15f*wire_all*cscale}
Cw_ld0_d ld0_d vss {0.15f*wire_all*cscale}
Cw_ld0_m ld0_m vss {0.15f*wire_all*cscale}
Cw_ld0_mb ld0_mb vss {0.15f*wire_all*cscale}
Cw_ld0_mf ld0_mf vss {0.15f*wire_all*cscale}
Cw_ld0_s ld0_s vss {0.15f*wire_all*cscale}
Cw_ld0_q ld0_q vss {0.15f*wire_all*cscale}
Cw_ld0_sf ld0_sf vss {0.15f*wire_all*cscale}
Cw_ld1_d ld1_d vss {0.15f*wire_all*cscale}
Cw_ld1_m ld1_m vss {0.15f*wire_all*cscale}
Cw_ld1_mb ld1_mb vss {0.15f*wire_all*cscale}
Cw_ld1_mf ld1_mf vss {0.15f*wire_all*cscale}
Cw_ld1_s ld1_s vss {0.15f*wire_all*cscale}
Cw_ld1_q ld1_q vss {0.15f*wire_all*cscale}
Cw_ld1_sf ld1_sf vss {0.15f*wire_all*cscale}
Cw_ld2_d ld2_d vss {0.15f*wire_all*cscale}
Cw_ld2_m ld2_m vss {0.15f*wire_all*cscale}
Cw_ld2_mb ld2_mb vss {0.15f*wire_all*cscale}
Cw_ld2_mf ld2_mf vss {0.15f*wire_all*cscale}
Cw_ld2_s ld2_s vss {0.15f*wire_all*cscale}
Cw_ld2_q ld2_q vss {0.15f*wire_all*cscale}
Cw_ld2_sf ld2_sf vss {0.15f*wire_all*cscale}
Cw_ld3_d ld3_d vss {0.15f*wire_all*cscale}
Cw_ld3_m ld3_m vss {0.15f*wire_all*cscale}
Cw_ld3_mb ld3_mb vss {0.15f*wire_all*cscale}
Cw_ld3_mf ld3_mf vss {0.15f*wire_all*cscale}
Cw_ld3_s ld3_s vss {0.15f*wire_all*cscale}
Cw_ld3_q ld3_q vss {0.15f*wire_all*cscale}
Cw_ld3_sf ld3_sf vss {0.15f*wire_all*cscale}
Cw_ot0_m ot0_m vss {0.15f*wire_all*cscale}
Cw_ot0_mb ot0_mb vss {0.15f*wire_all*cscale}
Cw_ot0_mf ot0_mf vss {0.15f*wire_all*cscale}
Cw_ot0_s ot0_s vss {0.15f*wire_all*cscale}
Cw_ot0_q ot0_q vss {0.15f*wire_all*cscale}
Cw_ot0_sf ot0_sf vss {0.15f*wire_all*cscale}
Cw_q0 q0 vss {0.15f*wire_all*cscale}
Cw_ot1_m ot1_m vss {0.15f*wire_all*cscale}
Cw_ot1_mb ot1_mb vss {0.15f*wire_all*cscale}
Cw_ot1_mf ot1_mf vss {0.15f*wire_all*cscale}
Cw_ot1_s ot1_s vss {0.15f*wire_all*cscale}
Cw_ot1_q ot1_q vss {0.15f*wire_all*cscale}
Cw_ot1_sf ot1_sf vss {0.15f*wire_all*cscale}
Cw_q1 q1 vss {0.15f*wire_all*cscale}
Cw_ot2_m ot2_m vss {0.15f*wire_all*cscale}
Cw_ot2_mb ot2_mb vss {0.15f*wire_all*cscale}
Cw_ot2_mf ot2_mf vss {0.15f*wire_all*cscale}
Cw_ot2_s ot2_s vss {0.15f*wire_all*cscale}
Cw_ot2_q ot2_q vss {0.15f*wire_all*cscale}
Cw_ot2_sf ot2_sf vss {0.15f*wire_all*cscale}
Cw_q2 q2 vss {0.15f*wire_all*cscale}
Cw_ot3_m ot3_m vss {0.15f*wire_all*cscale}
Cw_ot3_mb ot3_mb vss {0.15f*wire_all*cscale}
Cw_ot3_mf ot3_mf vss {0.15f*wire_all*cscale}
Cw_ot3_s ot3_s vss {0.15f*wire_all*cscale}
Cw_ot3_q ot3_q vss {0.15f*wire_all*cscale}
Cw_ot3_sf ot3_sf vss {0.15f*wire_all*cscale}
Cw_q3 q3 vss {0.15f*wire_all*cscale}
.ends demux
