* Path offset DAC: 7-bit sign-magnitude push-pull current into the CTLE load
.subckt path_dac outp outn path0 path1 path2 path3 path4 path5 path6 nbias vdd vss

* Each set magnitude bit pushes its current into one output and pulls the same
* current from the other, so the CTLE load sees a differential current and no
* common-mode current. The sign bit picks the side: path6 low pushes into outp.
* The unit current is a fixed voltage across Rset, a resistor of the same kind as the
* 250 ohm loads, so current times load stays put and full code gives about 200 mV at
* the CTLE output at every corner.

* drop reference
* We use the CTLE's load-drop reference, 0.8 of a PMOS diode at 2.5 uA a fin. It stays
* at 0.25 V within 2% over the corners, where a fraction of vdd would move 5%. As the
* CTLE holds its own drop to the same reference, the range tracks the CTLE's headroom.
* 1 fin: 10 uA from nbias
Nrefsink refdio nbias vss vss nmos_lvt l=20n nfin=1
* 3 fins: 7.5 uA, the rest goes down the divider
Nrefdio refdio refdio vdd vdd pmos_lvt l=20n nfin=3
Rreftop vdd dropref {100k*rscale}
Rrefbot dropref refdio {25k*rscale}

* unit current
* The loop sets the drop across Rset to vdd - dropref, 0.25 V, so Nset carries 7 uA
* at its 0.45 V drain. A unit at its lower drain voltage carries 6.5 uA, so 63 units
* give 0.4 mA, or 200 mV across the two 250 ohm loads.
Rset vdd rset {36k*rscale}
* 1 fin: one unit, at the unit density
Nset rset ndac vss vss nmos_lvt l=20n nfin=1

* loop amplifier
* 1 fin: 10 uA from nbias
Namptail amptail nbias vss vss nmos_lvt l=20n nfin=1
* 2 fins each: 2.5 uA a fin, as in the CTLE's common-mode amplifier
Nampsen ampout rset amptail vss nmos_slvt l=20n nfin=2
Nampref ampmir dropref amptail vss nmos_slvt l=20n nfin=2
* 2 fins: the density of Nfeed, so ampout sits within 10 mV of ampmir at every corner
* and the mirror stays balanced as vdd moves
Nampmir ampmir ampmir vdd vdd pmos_lvt l=20n nfin=2
Nampout ampout ampmir vdd vdd pmos_lvt l=20n nfin=2
* Dominant pole, 12 to 40 MHz of loop bandwidth with about 90 degrees of margin. It
* also holds ampout while a code step kicks ndac and, through Nset, rset.
Ccomp ampout vdd {2p*cscale}

* sink bias
* 10 fins: 4 units at the density of the amplifier's mirror
Nfeed ndac ampout vdd vdd pmos_lvt l=20n nfin=10
* 4 fins: 4 units. The sink drains swing when a bit switches and kick ndac. A diode
* of 4 units brings ndac back within the 0.6 ns that the path staircase gives a code.
Nndio ndac ndac vss vss nmos_lvt l=20n nfin=4

* source bias
* 4 fins: 4 units. The source drains kick pdac in the same way, and a diode of 2 units
* left the output 2 mV off at the end of a 0.6 ns step after a large code change.
Ncopy pdac ndac vss vss nmos_lvt l=20n nfin=4
* 64 fins: 4 units at the unit density
Npdio dpdio pdac vdd vdd pmos_lvt l=20n nfin=64
* The resistor lifts the diode drain by 35 mV, so that the diode's drain voltage sits
* within the 0.12 to 0.24 V that the sources see between full code and code 1.
Rpdio dpdio pdac {1.25k*rscale}

* sign inverter
Nin6 sign_b path6 vss vss nmos_lvt l=20n nfin=2
Nip6 sign_b path6 vdd vdd pmos_lvt l=20n nfin=2

* At full code the pushed output is 0.1 V above its usual vdd - 0.25 V, so at slow
* only 0.14 V is left above it. That leaves room for one switch: each bit steers its
* sources straight into outp or outn through a gate of its own. The pulled output
* stays above 0.3 V, so the pull side keeps a bit switch and a sign switch in series.
* Both are NMOS because near 0.3 V an NMOS with its gate at vdd conducts twice as well
* as a PMOS with its gate at vss.

* bit 0: 1 unit source and 1 unit sink
* 16 fins: 0.4 uA a fin, where vdssat is 114 mV at slow against the 124 mV of source
* drain voltage that full code leaves
Nsrc0_0 src0 pdac vdd vdd pmos_lvt l=20n nfin=16
* 1 fin: one unit at the density of Nset
Nsnk0_0 snk0 ndac vss vss nmos_lvt l=20n nfin=1
* steering gates: pos0_b low for a set bit and path6 low, neg0_b for path6 high
Npos0_na pos0_b path0 pos0_stack vss nmos_lvt l=20n nfin=2
Npos0_nb pos0_stack sign_b vss vss nmos_lvt l=20n nfin=2
Npos0_pa pos0_b path0 vdd vdd pmos_lvt l=20n nfin=2
Npos0_pb pos0_b sign_b vdd vdd pmos_lvt l=20n nfin=2
Nneg0_na neg0_b path0 neg0_stack vss nmos_lvt l=20n nfin=2
Nneg0_nb neg0_stack path6 vss vss nmos_lvt l=20n nfin=2
Nneg0_pa neg0_b path0 vdd vdd pmos_lvt l=20n nfin=2
Nneg0_pb neg0_b path6 vdd vdd pmos_lvt l=20n nfin=2
* 6 fins a unit: 13 mV of drop at full code at slow
Npushp0 src0 pos0_b outp vdd pmos_lvt l=20n nfin=6
Npushn0 src0 neg0_b outn vdd pmos_lvt l=20n nfin=6
* 1 fin a unit: with the sign switch, 0.14 V of drop at full code at slow, which
* leaves the sinks 0.19 V against 0.15 V of vdssat
Nswn0 pull path0 snk0 vss nmos_lvt l=20n nfin=1

* bit 1: 2 unit sources and 2 unit sinks
Nsrc1_0 src1 pdac vdd vdd pmos_lvt l=20n nfin=16
Nsrc1_1 src1 pdac vdd vdd pmos_lvt l=20n nfin=16
Nsnk1_0 snk1 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk1_1 snk1 ndac vss vss nmos_lvt l=20n nfin=1
Npos1_na pos1_b path1 pos1_stack vss nmos_lvt l=20n nfin=2
Npos1_nb pos1_stack sign_b vss vss nmos_lvt l=20n nfin=2
Npos1_pa pos1_b path1 vdd vdd pmos_lvt l=20n nfin=2
Npos1_pb pos1_b sign_b vdd vdd pmos_lvt l=20n nfin=2
Nneg1_na neg1_b path1 neg1_stack vss nmos_lvt l=20n nfin=2
Nneg1_nb neg1_stack path6 vss vss nmos_lvt l=20n nfin=2
Nneg1_pa neg1_b path1 vdd vdd pmos_lvt l=20n nfin=2
Nneg1_pb neg1_b path6 vdd vdd pmos_lvt l=20n nfin=2
Npushp1 src1 pos1_b outp vdd pmos_lvt l=20n nfin=12
Npushn1 src1 neg1_b outn vdd pmos_lvt l=20n nfin=12
Nswn1 pull path1 snk1 vss nmos_lvt l=20n nfin=2

* bit 2: 4 unit sources and 4 unit sinks
Nsrc2_0 src2 pdac vdd vdd pmos_lvt l=20n nfin=16
Nsrc2_1 src2 pdac vdd vdd pmos_lvt l=20n nfin=16
Nsrc2_2 src2 pdac vdd vdd pmos_lvt l=20n nfin=16
Nsrc2_3 src2 pdac vdd vdd pmos_lvt l=20n nfin=16
Nsnk2_0 snk2 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk2_1 snk2 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk2_2 snk2 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk2_3 snk2 ndac vss vss nmos_lvt l=20n nfin=1
Npos2_na pos2_b path2 pos2_stack vss nmos_lvt l=20n nfin=2
Npos2_nb pos2_stack sign_b vss vss nmos_lvt l=20n nfin=2
Npos2_pa pos2_b path2 vdd vdd pmos_lvt l=20n nfin=2
Npos2_pb pos2_b sign_b vdd vdd pmos_lvt l=20n nfin=2
Nneg2_na neg2_b path2 neg2_stack vss nmos_lvt l=20n nfin=2
Nneg2_nb neg2_stack path6 vss vss nmos_lvt l=20n nfin=2
Nneg2_pa neg2_b path2 vdd vdd pmos_lvt l=20n nfin=2
Nneg2_pb neg2_b path6 vdd vdd pmos_lvt l=20n nfin=2
Npushp2 src2 pos2_b outp vdd pmos_lvt l=20n nfin=24
Npushn2 src2 neg2_b outn vdd pmos_lvt l=20n nfin=24
Nswn2 pull path2 snk2 vss nmos_lvt l=20n nfin=4

* bit 3: 8 unit sources and 8 unit sinks
Nsrc3_0 src3 pdac vdd vdd pmos_lvt l=20n nfin=16
Nsrc3_1 src3 pdac vdd vdd pmos_lvt l=20n nfin=16
Nsrc3_2 src3 pdac vdd vdd pmos_lvt l=20n nfin=16
Nsrc3_3 src3 pdac vdd vdd pmos_lvt l=20n nfin=16
Nsrc3_4 src3 pdac vdd vdd pmos_lvt l=20n nfin=16
Nsrc3_5 src3 pdac vdd vdd pmos_lvt l=20n nfin=16
Nsrc3_6 src3 pdac vdd vdd pmos_lvt l=20n nfin=16
Nsrc3_7 src3 pdac vdd vdd pmos_lvt l=20n nfin=16
Nsnk3_0 snk3 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk3_1 snk3 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk3_2 snk3 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk3_3 snk3 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk3_4 snk3 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk3_5 snk3 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk3_6 snk3 ndac vss vss nmos_lvt l=20n nfin=1
Nsnk3_7 snk3 ndac vss vss nmos_lvt l=20n nfin=1
Npos3_na pos3_b path3 pos3_stack vss nmos_lvt l=20n nfin=2
Npos3_nb pos3_stack sign_b vss vss nmos_lvt l=20n nfin=2
Npos3_pa pos3_b path3 vdd vdd pmos_lvt l=20n nfin=2
Npos3_pb pos3_b sign_b vdd vdd pmos_lvt l=20n nfin=2
Nneg3_na neg3_b path3 neg3_stack vss nmos_lvt l=20n nfin=2
Nneg3_nb neg3_stack path6 vss vss nmos_lvt l=20n nfin=2
Nneg3_pa neg3_b path3 vdd vdd pmos_lvt l=20n nfin=2
Nneg3_pb neg3_b path6 vdd vdd pmos_lvt l=20n nfin=2
Npushp3 src3 pos3_b outp vdd pmos_lvt l=20n nfin=48
Npushn3 src3 neg3_b outn vdd pmos_lvt l=20n nfin=48
Nswn3 pull path3 snk3 vss nmos_lvt l=20n nfin=8

* bit 4: 16 unit sources and 16 unit sinks
Nsrc4_0 src4 pdac vdd vdd pmos_lvt l=20n nfin=16
Nsrc4_1 src4 pdac vdd vdd pmos_lvt l=20n nfin=16
Nsrc4_2 src4 pdac vdd vdd pmos_lvt l=20n nfin=16
Nsrc4_3 src4 pdac vdd vdd pmos_lvt l=20n nfin=16
Nsrc4_4 src4 pdac vdd vdd pmos_lvt l=20n nfin=16
Nsrc4_5 src4 pdac vdd vdd pmos_lvt l=20n nfin=16
Nsrc4_6 src4 pdac vdd vdd pmos_lvt l=20n nfin=16
Nsrc4_7 src4 pdac vdd vdd pmos_lvt l=20n nfin=16
Nsrc4_8 src4 pdac vdd vdd pmos_lvt l=20n nfin=16
Nsrc4_9 src4 pdac vdd vdd pmos_lvt l=20n nfin=16
Nsrc4_10 src4 pdac vdd vdd pmos_lvt l=20n nfin=16
Nsrc4_11 src4 pdac vdd vdd pmos_lvt l=20n nfin=16
Nsrc4_12 src4 pdac vdd vdd pmos_lvt l=20n nfin=16
Nsrc4_13 src4 pdac vdd vdd pmos_lvt l=20n nfin=16
Nsrc4_14 src4 pdac vdd vdd pmos_lvt l=20n nfin=16
Nsrc4_15 src4 pdac vdd vdd pmos_lvt l=20n nfin=16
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
Npos4_na pos4_b path4 pos4_stack vss nmos_lvt l=20n nfin=2
Npos4_nb pos4_stack sign_b vss vss nmos_lvt l=20n nfin=2
Npos4_pa pos4_b path4 vdd vdd pmos_lvt l=20n nfin=2
Npos4_pb pos4_b sign_b vdd vdd pmos_lvt l=20n nfin=2
Nneg4_na neg4_b path4 neg4_stack vss nmos_lvt l=20n nfin=2
Nneg4_nb neg4_stack path6 vss vss nmos_lvt l=20n nfin=2
Nneg4_pa neg4_b path4 vdd vdd pmos_lvt l=20n nfin=2
Nneg4_pb neg4_b path6 vdd vdd pmos_lvt l=20n nfin=2
Npushp4 src4 pos4_b outp vdd pmos_lvt l=20n nfin=96
Npushn4 src4 neg4_b outn vdd pmos_lvt l=20n nfin=96
Nswn4 pull path4 snk4 vss nmos_lvt l=20n nfin=16

* bit 5: 32 unit sources and 32 unit sinks
Nsrc5_0 src5 pdac vdd vdd pmos_lvt l=20n nfin=16
Nsrc5_1 src5 pdac vdd vdd pmos_lvt l=20n nfin=16
Nsrc5_2 src5 pdac vdd vdd pmos_lvt l=20n nfin=16
Nsrc5_3 src5 pdac vdd vdd pmos_lvt l=20n nfin=16
Nsrc5_4 src5 pdac vdd vdd pmos_lvt l=20n nfin=16
Nsrc5_5 src5 pdac vdd vdd pmos_lvt l=20n nfin=16
Nsrc5_6 src5 pdac vdd vdd pmos_lvt l=20n nfin=16
Nsrc5_7 src5 pdac vdd vdd pmos_lvt l=20n nfin=16
Nsrc5_8 src5 pdac vdd vdd pmos_lvt l=20n nfin=16
Nsrc5_9 src5 pdac vdd vdd pmos_lvt l=20n nfin=16
Nsrc5_10 src5 pdac vdd vdd pmos_lvt l=20n nfin=16
Nsrc5_11 src5 pdac vdd vdd pmos_lvt l=20n nfin=16
Nsrc5_12 src5 pdac vdd vdd pmos_lvt l=20n nfin=16
Nsrc5_13 src5 pdac vdd vdd pmos_lvt l=20n nfin=16
Nsrc5_14 src5 pdac vdd vdd pmos_lvt l=20n nfin=16
Nsrc5_15 src5 pdac vdd vdd pmos_lvt l=20n nfin=16
Nsrc5_16 src5 pdac vdd vdd pmos_lvt l=20n nfin=16
Nsrc5_17 src5 pdac vdd vdd pmos_lvt l=20n nfin=16
Nsrc5_18 src5 pdac vdd vdd pmos_lvt l=20n nfin=16
Nsrc5_19 src5 pdac vdd vdd pmos_lvt l=20n nfin=16
Nsrc5_20 src5 pdac vdd vdd pmos_lvt l=20n nfin=16
Nsrc5_21 src5 pdac vdd vdd pmos_lvt l=20n nfin=16
Nsrc5_22 src5 pdac vdd vdd pmos_lvt l=20n nfin=16
Nsrc5_23 src5 pdac vdd vdd pmos_lvt l=20n nfin=16
Nsrc5_24 src5 pdac vdd vdd pmos_lvt l=20n nfin=16
Nsrc5_25 src5 pdac vdd vdd pmos_lvt l=20n nfin=16
Nsrc5_26 src5 pdac vdd vdd pmos_lvt l=20n nfin=16
Nsrc5_27 src5 pdac vdd vdd pmos_lvt l=20n nfin=16
Nsrc5_28 src5 pdac vdd vdd pmos_lvt l=20n nfin=16
Nsrc5_29 src5 pdac vdd vdd pmos_lvt l=20n nfin=16
Nsrc5_30 src5 pdac vdd vdd pmos_lvt l=20n nfin=16
Nsrc5_31 src5 pdac vdd vdd pmos_lvt l=20n nfin=16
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
Npos5_na pos5_b path5 pos5_stack vss nmos_lvt l=20n nfin=2
Npos5_nb pos5_stack sign_b vss vss nmos_lvt l=20n nfin=2
Npos5_pa pos5_b path5 vdd vdd pmos_lvt l=20n nfin=2
Npos5_pb pos5_b sign_b vdd vdd pmos_lvt l=20n nfin=2
Nneg5_na neg5_b path5 neg5_stack vss nmos_lvt l=20n nfin=2
Nneg5_nb neg5_stack path6 vss vss nmos_lvt l=20n nfin=2
Nneg5_pa neg5_b path5 vdd vdd pmos_lvt l=20n nfin=2
Nneg5_pb neg5_b path6 vdd vdd pmos_lvt l=20n nfin=2
Npushp5 src5 pos5_b outp vdd pmos_lvt l=20n nfin=192
Npushn5 src5 neg5_b outn vdd pmos_lvt l=20n nfin=192
Nswn5 pull path5 snk5 vss nmos_lvt l=20n nfin=32

* sign switches for the pull side
* 60 fins: 0.35 mA at full code at slow with 85 mV of drop
Nposn outn sign_b pull vss nmos_lvt l=20n nfin=60
Nnegp outp path6 pull vss nmos_lvt l=20n nfin=60

* wire load
Cw_outp outp vss {0.15f*wire_all*cscale}
Cw_outn outn vss {0.15f*wire_all*cscale}
Cw_refdio refdio vss {0.15f*wire_all*cscale}
Cw_dropref dropref vss {0.15f*wire_all*cscale}
Cw_rset rset vss {0.15f*wire_all*cscale}
Cw_ndac ndac vss {0.15f*wire_all*cscale}
Cw_amptail amptail vss {0.15f*wire_all*cscale}
Cw_ampmir ampmir vss {0.15f*wire_all*cscale}
Cw_ampout ampout vss {0.15f*wire_all*cscale}
Cw_pdac pdac vss {0.15f*wire_all*cscale}
Cw_dpdio dpdio vss {0.15f*wire_all*cscale}
Cw_pull pull vss {0.15f*wire_all*cscale}
Cw_sign_b sign_b vss {0.15f*wire_all*cscale}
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
Cw_pos0_b pos0_b vss {0.15f*wire_all*cscale}
Cw_neg0_b neg0_b vss {0.15f*wire_all*cscale}
Cw_pos1_b pos1_b vss {0.15f*wire_all*cscale}
Cw_neg1_b neg1_b vss {0.15f*wire_all*cscale}
Cw_pos2_b pos2_b vss {0.15f*wire_all*cscale}
Cw_neg2_b neg2_b vss {0.15f*wire_all*cscale}
Cw_pos3_b pos3_b vss {0.15f*wire_all*cscale}
Cw_neg3_b neg3_b vss {0.15f*wire_all*cscale}
Cw_pos4_b pos4_b vss {0.15f*wire_all*cscale}
Cw_neg4_b neg4_b vss {0.15f*wire_all*cscale}
Cw_pos5_b pos5_b vss {0.15f*wire_all*cscale}
Cw_neg5_b neg5_b vss {0.15f*wire_all*cscale}
Cw_pos0_stack pos0_stack vss {0.15f*wire_all*cscale}
Cw_neg0_stack neg0_stack vss {0.15f*wire_all*cscale}
Cw_pos1_stack pos1_stack vss {0.15f*wire_all*cscale}
Cw_neg1_stack neg1_stack vss {0.15f*wire_all*cscale}
Cw_pos2_stack pos2_stack vss {0.15f*wire_all*cscale}
Cw_neg2_stack neg2_stack vss {0.15f*wire_all*cscale}
Cw_pos3_stack pos3_stack vss {0.15f*wire_all*cscale}
Cw_neg3_stack neg3_stack vss {0.15f*wire_all*cscale}
Cw_pos4_stack pos4_stack vss {0.15f*wire_all*cscale}
Cw_neg4_stack neg4_stack vss {0.15f*wire_all*cscale}
Cw_pos5_stack pos5_stack vss {0.15f*wire_all*cscale}
Cw_neg5_stack neg5_stack vss {0.15f*wire_all*cscale}
.ends path_dac
