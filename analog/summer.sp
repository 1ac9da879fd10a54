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
Rdeg srcp srcn {260*rscale}

* loads, shared with the IIR tap transconductor
Rlp vdd outp {185*rscale}
Rln vdd outn {185*rscale}

* common-mode loop
* The tails and the tap's transconductor put about 2 mA a side into the loads, which
* would leave the output near 0.33 V. PMOS sources carry the part above what the loads
* may drop, so the output sits at 0.65 vdd, the common mode of the slicers' reference
* nodes, and the trim pairs weigh their codes as the input pairs do at every corner.
* 200 fins: 0.3 to 0.9 mA a side over the corners at about 0.25 V of source-drain
Nblp outp cmgate vdd vdd pmos_lvt l=20n nfin=200
Nbln outn cmgate vdd vdd pmos_lvt l=20n nfin=200
Rcmp outp cmsense {50k*rscale}
Rcmn outn cmsense {50k*rscale}

* reference, the same resistor ratio as the slicers' reference nodes
Rreftop vdd cmref {35k*rscale}
Rrefbot cmref vss {65k*rscale}

* amplifier: a lower output common mode raises the reference side's current, which
* pulls cmgate down and opens the PMOS sources
* 2 fins: 20 uA from nbias
Ncmtail cmtail nbias vss vss nmos_lvt l=20n nfin=2
* 4 fins each: 2.5 uA a fin for gain
Ncmref cmgate cmref cmtail vss nmos_slvt l=20n nfin=4
Ncmsen cmmir cmsense cmtail vss nmos_slvt l=20n nfin=4
Ncmmir cmmir cmmir vdd vdd pmos_lvt l=20n nfin=2
Ncmout cmgate cmmir vdd vdd pmos_lvt l=20n nfin=2
* dominant pole of the loop, far below the output poles
Ccm cmgate vdd {500f*cscale}

* wire loads
Cw_outp outp vss {0.15f*wire_all*wire_summer*cscale}
Cw_outn outn vss {0.15f*wire_all*wire_summer*cscale}
Cw_srcp srcp vss {0.15f*wire_all*wire_summer*cscale}
Cw_srcn srcn vss {0.15f*wire_all*wire_summer*cscale}
Cw_cmgate cmgate vss {0.15f*wire_all*wire_summer*cscale}
Cw_cmsense cmsense vss {0.15f*wire_all*wire_summer*cscale}
Cw_cmref cmref vss {0.15f*wire_all*wire_summer*cscale}
Cw_cmtail cmtail vss {0.15f*wire_all*wire_summer*cscale}
Cw_cmmir cmmir vss {0.15f*wire_all*wire_summer*cscale}
.ends summer
