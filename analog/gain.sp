* Gain stage: resistively loaded differential pair
.subckt gain inp inn outp outn nbias vdd vss

* load
* 430 ohm: 0.27 V of drop at 0.63 mA a side (typical). At a fixed drop the gain goes
* with gm/Id, so the loads are raised and the current lowered until slow reaches 3.5.
RLp vdd outp {430*rscale}
RLn vdd outn {430*rscale}

* input pair, drains crossed so that the stage does not invert
* 220 fins: 2.3 uA a fin at slow for a gm/Id near 14 hot. More fins at that density
* would add to the input capacitance that sets the CTLE output pole.
* lvt rather than slvt: the higher gate voltage keeps the tail node low enough that the
* pair stays saturated under the 0.41 V output at slow with 0.52 V at the input.
Ninp outn inp tail vss nmos_lvt l=20n nfin=220
Ninn outp inn tail vss nmos_lvt l=20n nfin=220

* tail
* 220 fins: 1.0 to 1.6 mA at about 0.36 V of gate
Ntail tail cmout vss vss nmos_lvt l=20n nfin=220

* common-mode loop
* The tail gate is set by a loop that holds the output common mode at 0.62 vdd. The
* reference is a plain divider, so no transistor offset enters it, and the output keeps
* 0.41 V at slow. The amplifier's own offset still moves the drop one for one, so each
* of its two input devices is worth about 14 mV of drop and 2% of gain.
Rcmp outp cmsense {50k*rscale}
Rcmn outn cmsense {50k*rscale}

* drop reference
* 100 kohm: 7 uA from vdd
Rreftop vdd cmref {38k*rscale}
Rrefbot cmref vss {62k*rscale}

* amplifier
* 2 fins: 20 uA from nbias
Ncmtail cmtail nbias vss vss nmos_lvt l=20n nfin=2
* 8 fins each: 1.25 uA a fin, near weak inversion, so that the pair's gm stands well
* above the mirror's and the mirror's offset counts for less
Ncmsen cmmir cmsense cmtail vss nmos_slvt l=20n nfin=8
Ncmref cmout cmref cmtail vss nmos_slvt l=20n nfin=8
* 2 fins slvt: 5 uA a fin keeps the mirror's gm/Id low. slvt puts the mirror's gate at
* the tail gate's voltage at slow, so both halves see the same drain voltage. An lvt
* mirror sits 60 mV lower there, leaves the sense device 85 mV of drain voltage and
* shifts the output by 9 mV.
Ncmmir cmmir cmmir vdd vdd pmos_slvt l=20n nfin=2
Ncmout cmout cmmir vdd vdd pmos_slvt l=20n nfin=2

* dominant pole of the loop, far below the output poles
Ccm cmout vss {500f*cscale}

* wire load
Cw_outp outp vss {0.15f*wire_all*cscale}
Cw_outn outn vss {0.15f*wire_all*cscale}
Cw_tail tail vss {0.15f*wire_all*cscale}
Cw_cmref cmref vss {0.15f*wire_all*cscale}
Cw_cmsense cmsense vss {0.15f*wire_all*cscale}
Cw_cmtail cmtail vss {0.15f*wire_all*cscale}
Cw_cmmir cmmir vss {0.15f*wire_all*cscale}
Cw_cmout cmout vss {0.15f*wire_all*cscale}
.ends gain
