* Gain stage: resistively loaded differential pair
.subckt gain inp inn outp outn nbias vdd vss

* load
* 250 ohm: 0.25 V drop at 1 mA a side
RLp vdd outp {250*rscale}
RLn vdd outn {250*rscale}

* input pair, drains crossed so that the stage does not invert
* 250 fins: 4 uA a fin for a gm/Id near 15, because a gain of 3.5 at 0.25 V of drop needs 14.
* The pair is kept this small because its input capacitance sets the CTLE output pole.
Ninp outn inp tail vss nmos_slvt l=20n nfin=250
Ninn outp inn tail vss nmos_slvt l=20n nfin=250

* tail
* 220 fins: 2 mA at about 0.4 V of gate
Ntail tail cmout vss vss nmos_lvt l=20n nfin=220

* common-mode loop
* The tail gate is set by a loop that holds the load drop at 0.25 V, so the output
* sits at vdd - 0.25 V. A tail copied from nbias would let the drop follow the
* resistor spread and move the output by 40 to 50 mV at the slow and fast corners.
* A fixed drop also holds the gain, which goes with gm/Id times the drop.
Rcmp outp cmsense {50k*rscale}
Rcmn outn cmsense {50k*rscale}

* drop reference
* A PMOS diode at 2.5 uA a fin stays within 12 mV of 0.31 V over the corners, and the
* resistors take 0.8 of it.
* 2 fins: 20 uA from nbias
Nrefsink refdio nbias vss vss nmos_lvt l=20n nfin=2
* 6 fins: 15 uA, the rest goes down the divider
Nrefdio refdio refdio vdd vdd pmos_lvt l=20n nfin=6
Rreftop vdd cmref {50k*rscale}
Rrefbot cmref refdio {12.5k*rscale}
* 2 fins: 20 uA for the amplifier
Ncmtail cmtail nbias vss vss nmos_lvt l=20n nfin=2
* 4 fins each: 2.5 uA a fin for gain
Ncmref cmout cmref cmtail vss nmos_slvt l=20n nfin=4
Ncmsen cmmir cmsense cmtail vss nmos_slvt l=20n nfin=4
Ncmmir cmmir cmmir vdd vdd pmos_lvt l=20n nfin=2
Ncmout cmout cmmir vdd vdd pmos_lvt l=20n nfin=2
* dominant pole of the loop, far below the output poles
Ccm cmout vss {500f*cscale}

* wire load
Cw_outp outp vss {0.15f*wire_all*cscale}
Cw_outn outn vss {0.15f*wire_all*cscale}
Cw_cmsense cmsense vss {0.15f*wire_all*cscale}
Cw_cmref cmref vss {0.15f*wire_all*cscale}
Cw_refdio refdio vss {0.15f*wire_all*cscale}
Cw_cmtail cmtail vss {0.15f*wire_all*cscale}
Cw_cmmir cmmir vss {0.15f*wire_all*cscale}
Cw_cmout cmout vss {0.15f*wire_all*cscale}
Cw_tail tail vss {0.15f*wire_all*cscale}
.ends gain
