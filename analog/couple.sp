* AC coupling to the CTLE with break-before-make mute
.subckt couple inp inn outp outn vcm mute vdd vss

* coupling capacitors
Ccp inp farp {10p*cscale}
Ccn inn farn {10p*cscale}

* Far plates stay at vcm through the mute, so the capacitors keep tracking the
* DC restore and release after it has settled gives no step; while the light's
* turn-on still settles, they follow it through this resistor alone. 200k here
* and 200k after the switch put the corner at 160 kHz.
Rholdp farp vcm {200k*rscale}
Rholdn farn vcm {200k*rscale}

* mute decode
Nmi_n mute_b mute vss vss nmos_lvt l=20n nfin=2
Nmi_p mute_b mute vdd vdd pmos_lvt l=20n nfin=2

* series enable = NOR(mute, short delayed)
Nen_n1 pass mute vss vss nmos_lvt l=20n nfin=2
Nen_n2 pass short_dly vss vss nmos_lvt l=20n nfin=2
Nen_p1 pass_s mute vdd vdd pmos_lvt l=20n nfin=4
Nen_p2 pass short_dly pass_s vdd pmos_lvt l=20n nfin=4

* short enable = NOR(mute_b, series delayed)
Nsh_n1 short mute_b vss vss nmos_lvt l=20n nfin=2
Nsh_n2 short pass_dly vss vss nmos_lvt l=20n nfin=2
Nsh_p1 short_s mute_b vdd vdd pmos_lvt l=20n nfin=4
Nsh_p2 short pass_dly short_s vdd pmos_lvt l=20n nfin=4

* gate buffers; the second inverter of each pair is also the feedback delay
* 4 and 6 fins: pass_b drives 64 switch fins
Npa1_n pass_b pass vss vss nmos_lvt l=20n nfin=4
Npa1_p pass_b pass vdd vdd pmos_lvt l=20n nfin=6
Npa2_n pass_dly pass_b vss vss nmos_lvt l=20n nfin=4
Npa2_p pass_dly pass_b vdd vdd pmos_lvt l=20n nfin=6
Nsa1_n short_b short vss vss nmos_lvt l=20n nfin=2
Nsa1_p short_b short vdd vdd pmos_lvt l=20n nfin=3
Nsa2_n short_dly short_b vss vss nmos_lvt l=20n nfin=2
Nsa2_p short_dly short_b vdd vdd pmos_lvt l=20n nfin=3

* series switches; at 0.45 V the PMOS carries most of the conductance
* 32 fins: about 300 ohm at the slow corner, 40 GHz into 10 fF
Nsp_p farp pass_b outp vdd pmos_slvt l=20n nfin=32
Nsn_p farn pass_b outn vdd pmos_slvt l=20n nfin=32
* 16 fins: helps near the top of the swing and offsets part of the PMOS charge
Nsp_n farp pass_dly outp vss nmos_slvt l=20n nfin=16
Nsn_n farn pass_dly outn vss nmos_slvt l=20n nfin=16

* mute short across the CTLE inputs, speed not critical
Nmute_p outp short_b outn vdd pmos_slvt l=20n nfin=8
Nmute_n outp short_dly outn vss nmos_slvt l=20n nfin=4

* CTLE-side bias
Rbiasp outp vcm {200k*rscale}
Rbiasn outn vcm {200k*rscale}

Cw_farp farp vss {0.15f*wire_all*cscale}
Cw_farn farn vss {0.15f*wire_all*cscale}
Cw_outp outp vss {0.15f*wire_all*cscale}
Cw_outn outn vss {0.15f*wire_all*cscale}
Cw_mute_b mute_b vss {0.15f*wire_all*cscale}
Cw_pass pass vss {0.15f*wire_all*cscale}
Cw_pass_s pass_s vss {0.15f*wire_all*cscale}
Cw_short short vss {0.15f*wire_all*cscale}
Cw_short_s short_s vss {0.15f*wire_all*cscale}
Cw_pass_b pass_b vss {0.15f*wire_all*cscale}
Cw_pass_dly pass_dly vss {0.15f*wire_all*cscale}
Cw_short_b short_b vss {0.15f*wire_all*cscale}
Cw_short_dly short_dly vss {0.15f*wire_all*cscale}
.ends couple
