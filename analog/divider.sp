* Divide-by-four Johnson counter for the four 2 GHz phases and clk2
.subckt divider ckd ckdb ph0 ph1 ph2 ph3 clk2 vdd vss

* Both flops switch on ckdb rising, and all four states of the counter are
* legal, so it needs no reset. The demultiplexers sample ph3 on ckd and on
* ckdb, so its edges must fall between the two clock edges. Two inverters from
* the slave latch node put them 20 to 34 ps after ckdb rises over the corners.
* At the slow corner they can move about 10 ps later before the even enable is
* sampled a cycle late. clk2 follows ph1 through five inverters that track the
* demux output flops, so the word changes close to 250 ps after clk2 rises.

* counter flops, 1 fin: 0.3 fF loads at 8 GHz
Nfa_mtn ph1_b1 ckd fa_m vss nmos_lvt l=20n nfin=1
Nfa_mtp ph1_b1 ckdb fa_m vdd pmos_lvt l=20n nfin=1
Nfa_mip fa_mb fa_m vdd vdd pmos_lvt l=20n nfin=1
Nfa_min fa_mb fa_m vss vss nmos_lvt l=20n nfin=1
Nfa_mkp fa_mf fa_mb vdd vdd pmos_lvt l=20n nfin=1
Nfa_mkn fa_mf fa_mb vss vss nmos_lvt l=20n nfin=1
Nfa_mfn fa_mf ckdb fa_m vss nmos_lvt l=20n nfin=1
Nfa_mfp fa_mf ckd fa_m vdd pmos_lvt l=20n nfin=1
Nfa_stn fa_mb ckdb fa_s vss nmos_lvt l=20n nfin=1
Nfa_stp fa_mb ckd fa_s vdd pmos_lvt l=20n nfin=1
Nfa_sip fa_q fa_s vdd vdd pmos_lvt l=20n nfin=1
Nfa_sin fa_q fa_s vss vss nmos_lvt l=20n nfin=1
Nfa_skp fa_sf fa_q vdd vdd pmos_lvt l=20n nfin=1
Nfa_skn fa_sf fa_q vss vss nmos_lvt l=20n nfin=1
Nfa_sfn fa_sf ckd fa_s vss nmos_lvt l=20n nfin=1
Nfa_sfp fa_sf ckdb fa_s vdd pmos_lvt l=20n nfin=1

Nfb_mtn fa_q ckd fb_m vss nmos_lvt l=20n nfin=1
Nfb_mtp fa_q ckdb fb_m vdd pmos_lvt l=20n nfin=1
Nfb_mip fb_mb fb_m vdd vdd pmos_lvt l=20n nfin=1
Nfb_min fb_mb fb_m vss vss nmos_lvt l=20n nfin=1
Nfb_mkp fb_mf fb_mb vdd vdd pmos_lvt l=20n nfin=1
Nfb_mkn fb_mf fb_mb vss vss nmos_lvt l=20n nfin=1
Nfb_mfn fb_mf ckdb fb_m vss nmos_lvt l=20n nfin=1
Nfb_mfp fb_mf ckd fb_m vdd pmos_lvt l=20n nfin=1
Nfb_stn fb_mb ckdb fb_s vss nmos_lvt l=20n nfin=1
Nfb_stp fb_mb ckd fb_s vdd pmos_lvt l=20n nfin=1
Nfb_sip fb_q fb_s vdd vdd pmos_lvt l=20n nfin=1
Nfb_sin fb_q fb_s vss vss nmos_lvt l=20n nfin=1
Nfb_skp fb_sf fb_q vdd vdd pmos_lvt l=20n nfin=1
Nfb_skn fb_sf fb_q vss vss nmos_lvt l=20n nfin=1
Nfb_sfn fb_sf ckd fb_s vss nmos_lvt l=20n nfin=1
Nfb_sfp fb_sf ckdb fb_s vdd pmos_lvt l=20n nfin=1

* ph3 and ph1, 2 then 6 fins for the 5 fF of demux flop clocks
Nph3_b1p ph3_b1 fb_s vdd vdd pmos_lvt l=20n nfin=2
Nph3_b1n ph3_b1 fb_s vss vss nmos_lvt l=20n nfin=2
Nph3p ph3 ph3_b1 vdd vdd pmos_lvt l=20n nfin=6
Nph3n ph3 ph3_b1 vss vss nmos_lvt l=20n nfin=6
Nph1_b1p ph1_b1 fb_q vdd vdd pmos_lvt l=20n nfin=2
Nph1_b1n ph1_b1 fb_q vss vss nmos_lvt l=20n nfin=2
Nph1p ph1 ph1_b1 vdd vdd pmos_lvt l=20n nfin=6
Nph1n ph1 ph1_b1 vss vss nmos_lvt l=20n nfin=6

* ph0 and ph2, 1 then 2 fins, lightly loaded
Nph0_b1p ph0_b1 fa_q vdd vdd pmos_lvt l=20n nfin=1
Nph0_b1n ph0_b1 fa_q vss vss nmos_lvt l=20n nfin=1
Nph0p ph0 ph0_b1 vdd vdd pmos_lvt l=20n nfin=2
Nph0n ph0 ph0_b1 vss vss nmos_lvt l=20n nfin=2
Nph2_b1p ph2_b1 fa_s vdd vdd pmos_lvt l=20n nfin=1
Nph2_b1n ph2_b1 fa_s vss vss nmos_lvt l=20n nfin=1
Nph2p ph2 ph2_b1 vdd vdd pmos_lvt l=20n nfin=2
Nph2n ph2 ph2_b1 vss vss nmos_lvt l=20n nfin=2

* clk2 delay, 1 fin, and driver, 6 fins for 10 fF of logic clock
Nclk2_b1p clk2_b1 ph1_b1 vdd vdd pmos_lvt l=20n nfin=1
Nclk2_b1n clk2_b1 ph1_b1 vss vss nmos_lvt l=20n nfin=1
Nclk2_b2p clk2_b2 clk2_b1 vdd vdd pmos_lvt l=20n nfin=1
Nclk2_b2n clk2_b2 clk2_b1 vss vss nmos_lvt l=20n nfin=1
Nclk2_b3p clk2_b3 clk2_b2 vdd vdd pmos_lvt l=20n nfin=1
Nclk2_b3n clk2_b3 clk2_b2 vss vss nmos_lvt l=20n nfin=1
Nclk2_b4p clk2_b4 clk2_b3 vdd vdd pmos_lvt l=20n nfin=2
Nclk2_b4n clk2_b4 clk2_b3 vss vss nmos_lvt l=20n nfin=2
Nclk2p clk2 clk2_b4 vdd vdd pmos_lvt l=20n nfin=6
Nclk2n clk2 clk2_b4 vss vss nmos_lvt l=20n nfin=6

* wire loads
Cw_fa_m fa_m vss {0.15f*wire_all*cscale}
Cw_fa_mb fa_mb vss {0.15f*wire_all*cscale}
Cw_fa_mf fa_mf vss {0.15f*wire_all*cscale}
Cw_fa_s fa_s vss {0.15f*wire_all*cscale}
Cw_fa_q fa_q vss {0.15f*wire_all*cscale}
Cw_fa_sf fa_sf vss {0.15f*wire_all*cscale}
Cw_fb_m fb_m vss {0.15f*wire_all*cscale}
Cw_fb_mb fb_mb vss {0.15f*wire_all*cscale}
Cw_fb_mf fb_mf vss {0.15f*wire_all*cscale}
Cw_fb_s fb_s vss {0.15f*wire_all*cscale}
Cw_fb_q fb_q vss {0.15f*wire_all*cscale}
Cw_fb_sf fb_sf vss {0.15f*wire_all*cscale}
Cw_ph3_b1 ph3_b1 vss {0.15f*wire_all*cscale}
Cw_ph3 ph3 vss {0.15f*wire_all*cscale}
Cw_ph1_b1 ph1_b1 vss {0.15f*wire_all*cscale}
Cw_ph1 ph1 vss {0.15f*wire_all*cscale}
Cw_ph0_b1 ph0_b1 vss {0.15f*wire_all*cscale}
Cw_ph0 ph0 vss {0.15f*wire_all*cscale}
Cw_ph2_b1 ph2_b1 vss {0.15f*wire_all*cscale}
Cw_ph2 ph2 vss {0.15f*wire_all*cscale}
Cw_clk2_b1 clk2_b1 vss {0.15f*wire_all*cscale}
Cw_clk2_b2 clk2_b2 vss {0.15f*wire_all*cscale}
Cw_clk2_b3 clk2_b3 vss {0.15f*wire_all*cscale}
Cw_clk2_b4 clk2_b4 vss {0.15f*wire_all*cscale}
Cw_clk2 clk2 vss {0.15f*wire_all*cscale}
.ends divider
