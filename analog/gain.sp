* Gain stage: resistively loaded differential pair
.subckt gain inp inn outp outn nbias vdd vss

* load
* 450 ohm: 0.26 V of drop at 0.58 mA a side (typical). At a fixed drop the gain goes
* with gm/Id, so the loads are raised and the current lowered until slow reaches 3.5.
RLp vdd outp {450*rscale}
RLn vdd outn {450*rscale}

* input pair, drains crossed so that the stage does not invert
* 220 fins: 2 uA a fin at slow for a gm/Id near 15 hot. More fins at that density
* would add to the input capacitance that sets the CTLE output pole.
* lvt rather than slvt: the higher gate voltage keeps the tail node low enough that the
* pair stays saturated under the 0.43 V output at slow with 0.52 V at the input.
Ninp outn inp tail vss nmos_lvt l=20n nfin=220
Ninn outp inn tail vss nmos_lvt l=20n nfin=220

* self-biased tail
* The tail's gate sits at 0.8 of the output common mode, so the tail is both the
* reference and the error amplifier of the common-mode loop (loop gain about 2). Its
* gate voltage at the stage's current holds the outputs at 0.43 to 0.44 V over the
* three corners and 0.40 to 0.45 V over the crossings.
* A reference divider with an amplifier would put both of the amplifier's input offsets
* one for one on the drop, and its mirror's as well. Here one device decides the drop,
* and 15 mV on the tail moves it by 12 to 14 mV. The price is that the drop follows about
* a third of the resistor spread.
* nbias is not used.
Rcmp outp tailgate {50k*rscale}
Rcmn outn tailgate {50k*rscale}
* 100 kohm against the 25 kohm of the pair above: 0.8
Rtailgate tailgate vss {100k*rscale}
* 220 fins lvt: 0.9 to 1.5 mA at 0.34 to 0.36 V of gate
Ntail tail tailgate vss vss nmos_lvt l=20n nfin=220

* wire load
Cw_outp outp vss {0.15f*wire_all*cscale}
Cw_outn outn vss {0.15f*wire_all*cscale}
Cw_tail tail vss {0.15f*wire_all*cscale}
Cw_tailgate tailgate vss {0.15f*wire_all*cscale}
.ends gain
