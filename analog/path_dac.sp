* Path offset DAC: 7-bit sign-magnitude push-pull current into the CTLE load
.subckt path_dac outp outn path0 path1 path2 path3 path4 path5 path6 nbias vdd vss

* Each set magnitude bit pushes its current into one output and pulls the same
* current from the other, so the CTLE load sees a differential current and no
* common-mode current. The sign bit picks the side: path6 low pushes into outp.

* local bias
* 2 fins: 20 uA from nbias
Nbref pdac nbias vss vss nmos_lvt l=20n nfin=2
* 6 fins: about 3.3 uA a fin, the unit current (1.7 mV a step across 2 x 250 ohm)
Npdio dpdio pdac vdd vdd pmos_lvt l=20n nfin=6
* The resistor lifts the diode drain by 0.1 V to match the unit sources at about 0.2 V.
Rpdio dpdio pdac {5.1k*rscale}
* 6 fins: the same 20 uA into the NMOS diode
Npmir ndac pdac vdd vdd pmos_lvt l=20n nfin=6
* 6 fins: the unit current again, for the sinks
Nndio ndac ndac vss vss nmos_lvt l=20n nfin=6

* code inverters
Nin0 path0_b path0 vss vss nmos_lvt l=20n nfin=2
Nip0 path0_b path0 vdd vdd pmos_lvt l=20n nfin=2
Nin1 path1_b path1 vss vss nmos_lvt l=20n nfin=2
Nip1 path1_b path1 vdd vdd pmos_lvt l=20n nfin=2
Nin2 path2_b path2 vss vss nmos_lvt l=20n nfin=2
Nip2 path2_b path2 vdd vdd pmos_lvt l=20n nfin=2
Nin3 path3_b path3 vss vss nmos_lvt l=20n nfin=2
Nip3 path3_b path3 vdd vdd pmos_lvt l=20n nfin=2
Nin4 path4_b path4 vss vss nmos_lvt l=20n nfin=2
Nip4 path4_b path4 vdd vdd pmos_lvt l=20n nfin=2
Nin5 path5_b path5 vss vss nmos_lvt l=20n nfin=2
Nip5 path5_b path5 vdd vdd pmos_lvt l=20n nfin=2
Nin6 sign_b path6 vss vss nmos_lvt l=20n nfin=2
Nip6 sign_b path6 vdd vdd pmos_lvt l=20n nfin=2

* bit 0: 1 unit source and 1 unit sink
Nsrc0_0 src0 pdac vdd vdd pmos_lvt l=20n nfin=1
Nsnk0_0 snk0 ndac vss vss nmos_lvt l=20n nfin=1
* 2 fins: under 25 mV of drop at the slow corner
Nswp0 src0 path0_b push vdd pmos_lvt l=20n nfin=2
Nswn0 pull path0_b snk0 vdd pmos_lvt l=20n nfin=2

* bit 1: 2 unit sources and 2 unit sinks
Nsrc1_0 src1 pdac vdd vdd pmos_lvt l=20n nfin=1
Nsrc1_1 src1 pdac vdd vdd pmos_lvt l=20n nfin=1
Nsnk1_0 snk1 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk1_1 snk1 ndac vss vss nmos_lvt l=20n nfin=1
* 4 fins: under 25 mV of drop at the slow corner
Nswp1 src1 path1_b push vdd pmos_lvt l=20n nfin=4
Nswn1 pull path1_b snk1 vdd pmos_lvt l=20n nfin=4

* bit 2: 4 unit sources and 4 unit sinks
Nsrc2_0 src2 pdac vdd vdd pmos_lvt l=20n nfin=1
Nsrc2_1 src2 pdac vdd vdd pmos_lvt l=20n nfin=1
Nsrc2_2 src2 pdac vdd vdd pmos_lvt l=20n nfin=1
Nsrc2_3 src2 pdac vdd vdd pmos_lvt l=20n nfin=1
Nsnk2_0 snk2 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk2_1 snk2 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk2_2 snk2 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk2_3 snk2 ndac vss vss nmos_lvt l=20n nfin=1
* 8 fins: under 25 mV of drop at the slow corner
Nswp2 src2 path2_b push vdd pmos_lvt l=20n nfin=8
Nswn2 pull path2_b snk2 vdd pmos_lvt l=20n nfin=8

* bit 3: 8 unit sources and 8 unit sinks
Nsrc3_0 src3 pdac vdd vdd pmos_lvt l=20n nfin=1
Nsrc3_1 src3 pdac vdd vdd pmos_lvt l=20n nfin=1
Nsrc3_2 src3 pdac vdd vdd pmos_lvt l=20n nfin=1
Nsrc3_3 src3 pdac vdd vdd pmos_lvt l=20n nfin=1
Nsrc3_4 src3 pdac vdd vdd pmos_lvt l=20n nfin=1
Nsrc3_5 src3 pdac vdd vdd pmos_lvt l=20n nfin=1
Nsrc3_6 src3 pdac vdd vdd pmos_lvt l=20n nfin=1
Nsrc3_7 src3 pdac vdd vdd pmos_lvt l=20n nfin=1
Nsnk3_0 snk3 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk3_1 snk3 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk3_2 snk3 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk3_3 snk3 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk3_4 snk3 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk3_5 snk3 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk3_6 snk3 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk3_7 snk3 ndac vss vss nmos_lvt l=20n nfin=1
* 16 fins: under 25 mV of drop at the slow corner
Nswp3 src3 path3_b push vdd pmos_lvt l=20n nfin=16
Nswn3 pull path3_b snk3 vdd pmos_lvt l=20n nfin=16

* bit 4: 16 unit sources and 16 unit sinks
Nsrc4_0 src4 pdac vdd vdd pmos_lvt l=20n nfin=1
Nsrc4_1 src4 pdac vdd vdd pmos_lvt l=20n nfin=1
Nsrc4_2 src4 pdac vdd vdd pmos_lvt l=20n nfin=1
Nsrc4_3 src4 pdac vdd vdd pmos_lvt l=20n nfin=1
Nsrc4_4 src4 pdac vdd vdd pmos_lvt l=20n nfin=1
Nsrc4_5 src4 pdac vdd vdd pmos_lvt l=20n nfin=1
Nsrc4_6 src4 pdac vdd vdd pmos_lvt l=20n nfin=1
Nsrc4_7 src4 pdac vdd vdd pmos_lvt l=20n nfin=1
Nsrc4_8 src4 pdac vdd vdd pmos_lvt l=20n nfin=1
Nsrc4_9 src4 pdac vdd vdd pmos_lvt l=20n nfin=1
Nsrc4_10 src4 pdac vdd vdd pmos_lvt l=20n nfin=1
Nsrc4_11 src4 pdac vdd vdd pmos_lvt l=20n nfin=1
Nsrc4_12 src4 pdac vdd vdd pmos_lvt l=20n nfin=1
Nsrc4_13 src4 pdac vdd vdd pmos_lvt l=20n nfin=1
Nsrc4_14 src4 pdac vdd vdd pmos_lvt l=20n nfin=1
Nsrc4_15 src4 pdac vdd vdd pmos_lvt l=20n nfin=1
Nsnk4_0 snk4 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk4_1 snk4 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk4_2 snk4 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk4_3 snk4 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk4_4 snk4 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk4_5 snk4 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk4_6 snk4 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk4_7 snk4 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk4_8 snk4 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk4_9 snk4 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk4_10 snk4 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk4_11 snk4 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk4_12 snk4 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk4_13 snk4 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk4_14 snk4 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk4_15 snk4 ndac vss vss nmos_lvt l=20n nfin=1
* 32 fins: under 25 mV of drop at the slow corner
Nswp4 src4 path4_b push vdd pmos_lvt l=20n nfin=32
Nswn4 pull path4_b snk4 vdd pmos_lvt l=20n nfin=32

* bit 5: 32 unit sources and 32 unit sinks
Nsrc5_0 src5 pdac vdd vdd pmos_lvt l=20n nfin=1
Nsrc5_1 src5 pdac vdd vdd pmos_lvt l=20n nfin=1
Nsrc5_2 src5 pdac vdd vdd pmos_lvt l=20n nfin=1
Nsrc5_3 src5 pdac vdd vdd pmos_lvt l=20n nfin=1
Nsrc5_4 src5 pdac vdd vdd pmos_lvt l=20n nfin=1
Nsrc5_5 src5 pdac vdd vdd pmos_lvt l=20n nfin=1
Nsrc5_6 src5 pdac vdd vdd pmos_lvt l=20n nfin=1
Nsrc5_7 src5 pdac vdd vdd pmos_lvt l=20n nfin=1
Nsrc5_8 src5 pdac vdd vdd pmos_lvt l=20n nfin=1
Nsrc5_9 src5 pdac vdd vdd pmos_lvt l=20n nfin=1
Nsrc5_10 src5 pdac vdd vdd pmos_lvt l=20n nfin=1
Nsrc5_11 src5 pdac vdd vdd pmos_lvt l=20n nfin=1
Nsrc5_12 src5 pdac vdd vdd pmos_lvt l=20n nfin=1
Nsrc5_13 src5 pdac vdd vdd pmos_lvt l=20n nfin=1
Nsrc5_14 src5 pdac vdd vdd pmos_lvt l=20n nfin=1
Nsrc5_15 src5 pdac vdd vdd pmos_lvt l=20n nfin=1
Nsrc5_16 src5 pdac vdd vdd pmos_lvt l=20n nfin=1
Nsrc5_17 src5 pdac vdd vdd pmos_lvt l=20n nfin=1
Nsrc5_18 src5 pdac vdd vdd pmos_lvt l=20n nfin=1
Nsrc5_19 src5 pdac vdd vdd pmos_lvt l=20n nfin=1
Nsrc5_20 src5 pdac vdd vdd pmos_lvt l=20n nfin=1
Nsrc5_21 src5 pdac vdd vdd pmos_lvt l=20n nfin=1
Nsrc5_22 src5 pdac vdd vdd pmos_lvt l=20n nfin=1
Nsrc5_23 src5 pdac vdd vdd pmos_lvt l=20n nfin=1
Nsrc5_24 src5 pdac vdd vdd pmos_lvt l=20n nfin=1
Nsrc5_25 src5 pdac vdd vdd pmos_lvt l=20n nfin=1
Nsrc5_26 src5 pdac vdd vdd pmos_lvt l=20n nfin=1
Nsrc5_27 src5 pdac vdd vdd pmos_lvt l=20n nfin=1
Nsrc5_28 src5 pdac vdd vdd pmos_lvt l=20n nfin=1
Nsrc5_29 src5 pdac vdd vdd pmos_lvt l=20n nfin=1
Nsrc5_30 src5 pdac vdd vdd pmos_lvt l=20n nfin=1
Nsrc5_31 src5 pdac vdd vdd pmos_lvt l=20n nfin=1
Nsnk5_0 snk5 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk5_1 snk5 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk5_2 snk5 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk5_3 snk5 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk5_4 snk5 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk5_5 snk5 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk5_6 snk5 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk5_7 snk5 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk5_8 snk5 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk5_9 snk5 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk5_10 snk5 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk5_11 snk5 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk5_12 snk5 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk5_13 snk5 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk5_14 snk5 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk5_15 snk5 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk5_16 snk5 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk5_17 snk5 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk5_18 snk5 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk5_19 snk5 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk5_20 snk5 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk5_21 snk5 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk5_22 snk5 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk5_23 snk5 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk5_24 snk5 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk5_25 snk5 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk5_26 snk5 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk5_27 snk5 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk5_28 snk5 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk5_29 snk5 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk5_30 snk5 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk5_31 snk5 ndac vss vss nmos_lvt l=20n nfin=1
* 64 fins: under 25 mV of drop at the slow corner
Nswp5 src5 path5_b push vdd pmos_lvt l=20n nfin=64
Nswn5 pull path5_b snk5 vdd pmos_lvt l=20n nfin=64

* sign steering
* Both ends of every switch sit near 0.45 V, where a PMOS with its gate at vss
* conducts far better than an NMOS with its gate at vdd.
* 128 fins: 200 uA at full code with about 20 mV of drop at the slow corner
Nposp push path6 outp vdd pmos_lvt l=20n nfin=128
Nposn outn path6 pull vdd pmos_lvt l=20n nfin=128
Nnegn push sign_b outn vdd pmos_lvt l=20n nfin=128
Nnegp outp sign_b pull vdd pmos_lvt l=20n nfin=128

* wire load
Cw_outp outp vss {0.15f*wire_all*cscale}
Cw_outn outn vss {0.15f*wire_all*cscale}
Cw_pdac pdac vss {0.15f*wire_all*cscale}
Cw_dpdio dpdio vss {0.15f*wire_all*cscale}
Cw_ndac ndac vss {0.15f*wire_all*cscale}
Cw_push push vss {0.15f*wire_all*cscale}
Cw_pull pull vss {0.15f*wire_all*cscale}
Cw_sign_b sign_b vss {0.15f*wire_all*cscale}
Cw_path0_b path0_b vss {0.15f*wire_all*cscale}
Cw_path1_b path1_b vss {0.15f*wire_all*cscale}
Cw_path2_b path2_b vss {0.15f*wire_all*cscale}
Cw_path3_b path3_b vss {0.15f*wire_all*cscale}
Cw_path4_b path4_b vss {0.15f*wire_all*cscale}
Cw_path5_b path5_b vss {0.15f*wire_all*cscale}
Cw_src0 src0 vss {0.15f*wire_all*cscale}
Cw_src1 src1 vss {0.15f*wire_all*cscale}
Cw_src2 src2 vss {0.15f*wire_all*cscale}
Cw_src3 src3 vss {0.15f*wire_all*cscale}
Cw_src4 src4 vss {0.15f*wire_all*cscale}
Cw_src5 src5 vss {0.15f*wire_all*cscale}
Cw_snk0 snk0 vss {0.15f*wire_all*cscale}
Cw_snk1 snk1 vss {0.15f*wire_all*cscale}
Cw_snk2 snk2 vss {0.15f*wire_all*cscale}
Cw_snk3 snk3 vss {0.15f*wire_all*cscale}
Cw_snk4 snk4 vss {0.15f*wire_all*cscale}
Cw_snk5 snk5 vss {0.15f*wire_all*cscale}
.ends path_dac
