* Summer: unity-gain slicer-input stage that also carries the IIR tap current
.subckt summer inp inn outp outn nbias vdd vss

* input pair
* 500 fins: 2 uA a fin keeps vgs near 0.22 V hot, so a 0.38 V input still leaves about 0.15 V on the tail
Nin1 outn inp srcp vss nmos_slvt l=20n nfin=500
Nin2 outp inn srcn vss nmos_slvt l=20n nfin=500

* split tails
* 109 fins: 1.0 mA from nbias, 9% over nominal for the low vds
Ntl1 srcp nbias vss vss nmos_lvt l=20n nfin=109
Ntl2 srcn nbias vss vss nmos_lvt l=20n nfin=109

* Degeneration sits between the split tails, so it carries no bias current and
* costs no headroom. It sets the gain to one against the loads and the PMOS sources.
Rdeg srcp srcn {180*rscale}

* loads, shared with the IIR tap transconductor
* 150 ohm: the loads take as much of the 1.7 mA a side as the common mode allows, so
* the PMOS sources below carry less at slow, where they have under 0.2 V
Rlp vdd outp {150*rscale}
Rln vdd outn {150*rscale}

* common-mode loop
* The tails and the tap's transconductor put 1.7 mA a side into the outputs, which
* would leave them near 0.45 V with no headroom at slow. PMOS sources carry the part
* above what the loads may drop, so the output sits at 0.71 vdd at every corner. A
* slicer's trim moves its threshold by the trim's own step on refp - refn where the
* input sits near 0.70 vdd, above the reference nodes' static 0.65 vdd. Lower, the
* step grows (1.7 times at fast at 0.61 vdd) and stops following a smooth curve of
* the reference nodes.
* 200 fins: 0.1 to 0.7 mA a side over the corners (fast to slow) at 0.18 to 0.20 V
Nblp outp cmgate vdd vdd pmos_lvt l=20n nfin=200
Nbln outn cmgate vdd vdd pmos_lvt l=20n nfin=200
Rcmp outp cmsense {50k*rscale}
Rcmn outn cmsense {50k*rscale}

* reference, 0.71 vdd
Rreftop vdd cmref {29k*rscale}
Rrefbot cmref vss {71k*rscale}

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
