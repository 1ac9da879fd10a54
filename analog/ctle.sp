* CTLE: source-degenerated pseudo-differential pair, 2-bit peaking select
.subckt ctle inp inn outp outn peak0 peak1 nbias vdd vss

* load
* 250 ohm: 0.25 V at the 1 mA a side that the common-mode loop sets
RLp vdd outp {250*rscale}
RLn vdd outn {250*rscale}

* input pair, drains crossed so that the stage does not invert
* 200 fins: 5 uA a fin for about 13 mS, and a low gate voltage that leaves the tail room
Ninp outn inp srcp vss nmos_slvt l=20n nfin=200
Ninn outp inn srcn vss nmos_slvt l=20n nfin=200

* tail sources
* 110 fins: 1 mA a side at about 0.4 V of gate
Ntailp srcp cmout vss vss nmos_lvt l=20n nfin=110
Ntailn srcn cmout vss vss nmos_lvt l=20n nfin=110

* degeneration
* 950 ohm: DC gain 0.7
Rdeg srcp srcn {950*rscale}
* 40 fF: the least peaking (code 0). The codes step the capacitor through 40, 50, 58
* and 68 fF, which moves the first post-cursor by 2.5 to 5% of the main cursor a code. The
* top code stops at 68 fF because more peaking turns into an h2 undershoot at slow.
* A larger capacitor puts the zero near 2 GHz, and the long high-pass then undershoots
* the pulse at h2.
Cdeg srcp srcn {40f*cscale}

* peaking select
* Each switched capacitor is split into two series halves with an NMOS switch
* between them. The switch nodes are held at vss by resistors because nothing else
* gives them a DC level.
* 20 fF halves: 10 fF more across the sources
Cpk0p srcp pk0p {20f*cscale}
Cpk0n srcn pk0n {20f*cscale}
* 100 fins: under 75 ohm at the slow corner, beside 1 kohm for 20 fF at 8 GHz
Npk0 pk0p peak0 pk0n vss nmos_lvt l=20n nfin=100
Rpk0p pk0p vss {20k*rscale}
Rpk0n pk0n vss {20k*rscale}
* 36 fF halves: 18 fF more across the sources
Cpk1p srcp pk1p {36f*cscale}
Cpk1n srcn pk1n {36f*cscale}
* 200 fins: twice the switch for twice the capacitor
Npk1 pk1p peak1 pk1n vss nmos_lvt l=20n nfin=200
Rpk1p pk1p vss {20k*rscale}
Rpk1n pk1n vss {20k*rscale}

* common-mode loop
* The tail gate is set by a loop that holds the load drop at 0.25 V, so the output
* sits at vdd - 0.25 V. A tail copied from nbias would let the drop follow the
* resistor spread and put the output at 0.39 V slow and 0.52 V fast. A fixed drop
* also holds the gain, which goes with gm/Id times the drop.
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
Cw_srcp srcp vss {0.15f*wire_all*cscale}
Cw_srcn srcn vss {0.15f*wire_all*cscale}
Cw_pk0p pk0p vss {0.15f*wire_all*cscale}
Cw_pk0n pk0n vss {0.15f*wire_all*cscale}
Cw_pk1p pk1p vss {0.15f*wire_all*cscale}
Cw_pk1n pk1n vss {0.15f*wire_all*cscale}
.ends ctle
