* StrongARM slicer with SR latch, signed offset trim and threshold DAC
.subckt slicer inp inn clk q qb trim0 trim1 trim2 trim3 trim4 trim5 thr0 thr1 thr2 thr3 thr4 thr5 nbias vdd vss

* Input pair and clocked tail
* 12 fins: tail current sets the evaluation speed, and the trim currents scale with it
Ntail tail clk vss vss nmos_lvt l=20n nfin=12
* 14 fins: under 1 fF a side at the pin, gm sets the trim gain
Ninp xp inp tail vss nmos_lvt l=20n nfin=14
Ninn xn inn tail vss nmos_lvt l=20n nfin=14

* Cross-coupled latch
* 6 fins slvt: regeneration starts from x near 0.35 V, so the low threshold buys speed
Nlatp ap an xp vss nmos_slvt l=20n nfin=6
Nlatn an ap xn vss nmos_slvt l=20n nfin=6
* 4 fins slvt: PMOS pull-up matched to the NMOS regeneration
Nloadp ap an vdd vdd pmos_slvt l=20n nfin=4
Nloadn an ap vdd vdd pmos_slvt l=20n nfin=4

* Reset
* 3 fins: x and a/b nodes back at vdd well inside the 62 ps low phase
Nrstxp xp clk vdd vdd pmos_lvt l=20n nfin=3
Nrstxn xn clk vdd vdd pmos_lvt l=20n nfin=3
Nrstap ap clk vdd vdd pmos_lvt l=20n nfin=3
Nrstan an clk vdd vdd pmos_lvt l=20n nfin=3

* Output buffers
* 2/3 fins: the latch nodes always see one inverter, whatever the last decision
Nbufpn sp ap vss vss nmos_lvt l=20n nfin=2
Nbufpp sp ap vdd vdd pmos_lvt l=20n nfin=3
Nbufnn sn an vss vss nmos_lvt l=20n nfin=2
Nbufnp sn an vdd vdd pmos_lvt l=20n nfin=3
* 3/4 fins: second stage, active-low set for the output pull-ups
Ndelpn spb sp vss vss nmos_lvt l=20n nfin=3
Ndelpp spb sp vdd vdd pmos_lvt l=20n nfin=4
Ndelnn snb sn vss vss nmos_lvt l=20n nfin=3
Ndelnp snb sn vdd vdd pmos_lvt l=20n nfin=4

* Output latch: both outputs are driven at once, a weak keeper holds them during reset
* 6 fins: q and qb swing into 4 fF plus wire in about 10 ps
Nsetq q spb vdd vdd pmos_lvt l=20n nfin=6
Nclrqb qb sp vss vss nmos_lvt l=20n nfin=6
Nsetqb qb snb vdd vdd pmos_lvt l=20n nfin=6
Nclrq q sn vss vss nmos_lvt l=20n nfin=6
* 1 fin: keeper, overpowered by the 6-fin drivers
Nkpqn q qb vss vss nmos_lvt l=20n nfin=1
Nkpqp q qb vdd vdd pmos_lvt l=20n nfin=1
Nkpbn qb q vss vss nmos_lvt l=20n nfin=1
Nkpbp qb q vdd vdd pmos_lvt l=20n nfin=1

* Trim sign
* 1 fin: static inverter
Nsgnn trim5b trim5 vss vss nmos_lvt l=20n nfin=1
Nsgnp trim5b trim5 vdd vdd pmos_lvt l=20n nfin=1

* Offset trim. Each side has a binary sink array that pulls current out of its own x
* node while clk is high. The sign picks the side by putting nbias on that array's gates
* and grounding the other's, so the code only ever switches static nodes. While clk is low
* the PMOS dump feeds the array from vdd, so u is already high when the steering device
* opens and no charge is kicked into x. We gave up on gating the sinks at their sources,
* because a clocked switch there drops tens of mV at full code and the units follow it.

* Trim array, positive codes sink from xp
* 1 fin: gate select, static
Ngsnp nbias trim5b gp vss nmos_lvt l=20n nfin=1
Ngspp nbias trim5 gp vdd pmos_lvt l=20n nfin=1
Ngclp gp trim5 vss vss nmos_lvt l=20n nfin=1
* 20 fF: holds the array gate against kick from the unit drains
Cgp gp vss {20f*cscale}
* 12 fins: steering carries the full-code current (about 0.2 mA)
Nstp xp clk up vss nmos_lvt l=20n nfin=12
* 10 fins: keeps u near vdd between evaluations at full code
Ndpp up clk vdd vdd pmos_lvt l=20n nfin=10
* unit of 1 fin and 4.5 kohm, about 7 uA at nbias. Bit k is one device of 2^k fins over
* 4.5k/2^k. The degeneration takes about a third off the effect of a threshold draw,
* and the switch fins follow the bit weight
Ntswp0 up trim0 dp0 vss nmos_lvt l=20n nfin=1
Ntup0 dp0 gp sp0 vss nmos_lvt l=20n nfin=1
Rtp0 sp0 vss {4.5k*rscale}
Ntswp1 up trim1 dp1 vss nmos_lvt l=20n nfin=2
Ntup1 dp1 gp sp1 vss nmos_lvt l=20n nfin=2
Rtp1 sp1 vss {2.25k*rscale}
Ntswp2 up trim2 dp2 vss nmos_lvt l=20n nfin=4
Ntup2 dp2 gp sp2 vss nmos_lvt l=20n nfin=4
Rtp2 sp2 vss {1.125k*rscale}
Ntswp3 up trim3 dp3 vss nmos_lvt l=20n nfin=8
Ntup3 dp3 gp sp3 vss nmos_lvt l=20n nfin=8
Rtp3 sp3 vss {0.5625k*rscale}
Ntswp4 up trim4 dp4 vss nmos_lvt l=20n nfin=16
Ntup4 dp4 gp sp4 vss nmos_lvt l=20n nfin=16
Rtp4 sp4 vss {0.28125k*rscale}

* Trim array, negative codes sink from xn
* 1 fin: gate select, static
Ngsnn nbias trim5 gn vss nmos_lvt l=20n nfin=1
Ngspn nbias trim5b gn vdd pmos_lvt l=20n nfin=1
Ngcln gn trim5b vss vss nmos_lvt l=20n nfin=1
* 20 fF: holds the array gate against kick from the unit drains
Cgn gn vss {20f*cscale}
* 12 fins: steering carries the full-code current (about 0.2 mA)
Nstn xn clk un vss nmos_lvt l=20n nfin=12
* 10 fins: keeps u near vdd between evaluations at full code
Ndpn un clk vdd vdd pmos_lvt l=20n nfin=10
* unit of 1 fin and 4.5 kohm, about 7 uA at nbias. Bit k is one device of 2^k fins over
* 4.5k/2^k. The degeneration takes about a third off the effect of a threshold draw,
* and the switch fins follow the bit weight
Ntswn0 un trim0 dn0 vss nmos_lvt l=20n nfin=1
Ntun0 dn0 gn sn0 vss nmos_lvt l=20n nfin=1
Rtn0 sn0 vss {4.5k*rscale}
Ntswn1 un trim1 dn1 vss nmos_lvt l=20n nfin=2
Ntun1 dn1 gn sn1 vss nmos_lvt l=20n nfin=2
Rtn1 sn1 vss {2.25k*rscale}
Ntswn2 un trim2 dn2 vss nmos_lvt l=20n nfin=4
Ntun2 dn2 gn sn2 vss nmos_lvt l=20n nfin=4
Rtn2 sn2 vss {1.125k*rscale}
Ntswn3 un trim3 dn3 vss nmos_lvt l=20n nfin=8
Ntun3 dn3 gn sn3 vss nmos_lvt l=20n nfin=8
Rtn3 sn3 vss {0.5625k*rscale}
Ntswn4 un trim4 dn4 vss nmos_lvt l=20n nfin=16
Ntun4 dn4 gn sn4 vss nmos_lvt l=20n nfin=16
Rtn4 sn4 vss {0.28125k*rscale}

* Threshold DAC, always sinks from xn
* 100 kohm and 20 fF: isolates nbias from the kick of the unit drains
Rgh nbias gh {100k*rscale}
Cgh gh vss {20f*cscale}
* 8 fins steering and dump, as the trim arrays
Nsth xn clk uh vss nmos_lvt l=20n nfin=8
Ndph uh clk vdd vdd pmos_lvt l=20n nfin=8
* same steering on xp with a 32-fin dummy for the threshold switches, so xp and xn
* carry the same capacitance at threshold zero
Nsthd xp clk uhd vss nmos_lvt l=20n nfin=8
Ndphd uhd clk vdd vdd pmos_lvt l=20n nfin=8
Nhdum uhd vss vss vss nmos_lvt l=20n nfin=32
* 11 kohm units. The two top bits are weighted 14.5 and 28 instead of 16 and 32 to
* offset the latch's expansion at large injection while keeping every step positive
Nhsw0 uh thr0 dh0 vss nmos_lvt l=20n nfin=1
Nhu0 dh0 gh sh0 vss nmos_lvt l=20n nfin=1
Rh0 sh0 vss {11k*rscale}
Nhsw1 uh thr1 dh1 vss nmos_lvt l=20n nfin=1
Nhu1 dh1 gh sh1 vss nmos_lvt l=20n nfin=2
Rh1 sh1 vss {5.5k*rscale}
Nhsw2 uh thr2 dh2 vss nmos_lvt l=20n nfin=2
Nhu2 dh2 gh sh2 vss nmos_lvt l=20n nfin=4
Rh2 sh2 vss {2.75k*rscale}
Nhsw3 uh thr3 dh3 vss nmos_lvt l=20n nfin=4
Nhu3 dh3 gh sh3 vss nmos_lvt l=20n nfin=8
Rh3 sh3 vss {1.375k*rscale}
Nhsw4 uh thr4 dh4 vss nmos_lvt l=20n nfin=8
Nhu4 dh4 gh sh4 vss nmos_lvt l=20n nfin=16
Rh4 sh4 vss {0.7586k*rscale}
Nhsw5 uh thr5 dh5 vss nmos_lvt l=20n nfin=16
Nhu5 dh5 gh sh5 vss nmos_lvt l=20n nfin=32
Rh5 sh5 vss {0.3929k*rscale}

* Wire load
Cw_tail tail vss {0.15f*wire_all*cscale}
Cw_xp xp vss {0.15f*wire_all*cscale}
Cw_xn xn vss {0.15f*wire_all*cscale}
Cw_ap ap vss {0.15f*wire_all*cscale}
Cw_an an vss {0.15f*wire_all*cscale}
Cw_sp sp vss {0.15f*wire_all*cscale}
Cw_sn sn vss {0.15f*wire_all*cscale}
Cw_q q vss {0.15f*wire_all*cscale}
Cw_qb qb vss {0.15f*wire_all*cscale}
Cw_spb spb vss {0.15f*wire_all*cscale}
Cw_snb snb vss {0.15f*wire_all*cscale}
Cw_trim5b trim5b vss {0.15f*wire_all*cscale}
Cw_gp gp vss {0.15f*wire_all*cscale}
Cw_up up vss {0.15f*wire_all*cscale}
Cw_dp0 dp0 vss {0.15f*wire_all*cscale}
Cw_sp0 sp0 vss {0.15f*wire_all*cscale}
Cw_dp1 dp1 vss {0.15f*wire_all*cscale}
Cw_sp1 sp1 vss {0.15f*wire_all*cscale}
Cw_dp2 dp2 vss {0.15f*wire_all*cscale}
Cw_sp2 sp2 vss {0.15f*wire_all*cscale}
Cw_dp3 dp3 vss {0.15f*wire_all*cscale}
Cw_sp3 sp3 vss {0.15f*wire_all*cscale}
Cw_dp4 dp4 vss {0.15f*wire_all*cscale}
Cw_sp4 sp4 vss {0.15f*wire_all*cscale}
Cw_gn gn vss {0.15f*wire_all*cscale}
Cw_un un vss {0.15f*wire_all*cscale}
Cw_dn0 dn0 vss {0.15f*wire_all*cscale}
Cw_sn0 sn0 vss {0.15f*wire_all*cscale}
Cw_dn1 dn1 vss {0.15f*wire_all*cscale}
Cw_sn1 sn1 vss {0.15f*wire_all*cscale}
Cw_dn2 dn2 vss {0.15f*wire_all*cscale}
Cw_sn2 sn2 vss {0.15f*wire_all*cscale}
Cw_dn3 dn3 vss {0.15f*wire_all*cscale}
Cw_sn3 sn3 vss {0.15f*wire_all*cscale}
Cw_dn4 dn4 vss {0.15f*wire_all*cscale}
Cw_sn4 sn4 vss {0.15f*wire_all*cscale}
Cw_gh gh vss {0.15f*wire_all*cscale}
Cw_uh uh vss {0.15f*wire_all*cscale}
Cw_uhd uhd vss {0.15f*wire_all*cscale}
Cw_dh0 dh0 vss {0.15f*wire_all*cscale}
Cw_sh0 sh0 vss {0.15f*wire_all*cscale}
Cw_dh1 dh1 vss {0.15f*wire_all*cscale}
Cw_sh1 sh1 vss {0.15f*wire_all*cscale}
Cw_dh2 dh2 vss {0.15f*wire_all*cscale}
Cw_sh2 sh2 vss {0.15f*wire_all*cscale}
Cw_dh3 dh3 vss {0.15f*wire_all*cscale}
Cw_sh3 sh3 vss {0.15f*wire_all*cscale}
Cw_dh4 dh4 vss {0.15f*wire_all*cscale}
Cw_sh4 sh4 vss {0.15f*wire_all*cscale}
Cw_dh5 dh5 vss {0.15f*wire_all*cscale}
Cw_sh5 sh5 vss {0.15f*wire_all*cscale}
.ends slicer
