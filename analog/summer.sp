* Summer: unity-gain slicer-input stage that also carries the IIR tap current
.subckt summer inp inn outp outn nbias vdd vss

* input pair
* 500 fins: 2.5 uA a fin keeps vgs near 0.23 V hot, so a 0.38 V input still leaves about 0.15 V on the tail
Nin1 outn inp srcp vss nmos_slvt l=20n nfin=500
Nin2 outp inn srcn vss nmos_slvt l=20n nfin=500

* split tails
* 136 fins: 1.25 mA from nbias, 9% over nominal for the low vds
Ntl1 srcp nbias vss vss nmos_lvt l=20n nfin=136
Ntl2 srcn nbias vss vss nmos_lvt l=20n nfin=136

* Degeneration sits between the split tails, so it carries no bias current and
* costs no headroom. It sets the gain to one against the loads.
Rdeg srcp srcn {300*rscale}

* loads, shared with the IIR tap transconductor
Rlp vdd outp {185*rscale}
Rln vdd outn {185*rscale}

* wire loads
Cw_outp outp vss {0.15f*wire_all*wire_summer*cscale}
Cw_outn outn vss {0.15f*wire_all*wire_summer*cscale}
Cw_srcp srcp vss {0.15f*wire_all*wire_summer*cscale}
Cw_srcn srcn vss {0.15f*wire_all*wire_summer*cscale}
.ends summer
