* Summer: unity-gain slicer-input stage that also carries the IIR tap current
.subckt summer inp inn outp outn nbias vdd vss

* input pair
* 500 fins: about 1.5 uA a fin, deep enough in weak inversion that gm follows the
* tail current over temperature
Nin1 outn inp srcp vss nmos_slvt l=20n nfin=500
Nin2 outp inn srcn vss nmos_slvt l=20n nfin=500

* split tails
* 300 fins at a quarter of nbias's current density, over 130 ohm. The tail then drops
* about n*kT/q*ln(4) across its resistor, so its current goes as T/R and the pair's gm
* as 1/R, which holds the gain against R_load/R_deg over the corners. The resistor also
* cuts the tail's share of its own and nbias's threshold draw by about half.
* 0.75 mA a side at typical, 0.8 mA at slow.
Ntl1 srcp nbias tailp vss nmos_lvt l=20n nfin=300
Ntl2 srcn nbias tailn vss nmos_lvt l=20n nfin=300
Rtl1 tailp vss {130*rscale}
Rtl2 tailn vss {130*rscale}

* Degeneration sits between the split tails, so it carries no bias current and
* costs no headroom. It sets the gain to one against the loads.
Rdeg srcp srcn {155*rscale}

* loads, shared with the IIR tap transconductor
Rlp vdd outp {150*rscale}
Rln vdd outn {150*rscale}

* common-mode loop
* The tails and the tap's transconductor put about 1.45 mA a side into the outputs.
* The loads carry 1.1 mA of it at slow with the output at 0.71 vdd, 1.35 mA at typical
* and 1.65 mA at fast, so the PMOS sources carry the rest at slow and typical, and at
* fast they are off with the output up to 25 mV above target. A slicer's trim step
* grows where its input sits below 0.70 vdd and is harmless above it.
* The PMOS conductance is about I/1 V and takes gain straight off the loads, so the
* tails are kept low enough that the sources carry 0.4 mA at slow. A seed whose loop
* offset lifts the output 45 mV (2.5 sigma) puts 0.65 mA at 145 mV of source-drain
* voltage on them, and the gain falls about 8%.
* 600 fins: 1 uA a fin at slow, in weak inversion, so they stay saturated at 145 mV
Nblp outp cmgate vdd vdd pmos_lvt l=20n nfin=600
Nbln outn cmgate vdd vdd pmos_lvt l=20n nfin=600
Rcmp outp cmsense {50k*rscale}
Rcmn outn cmsense {50k*rscale}

* reference, 0.70 vdd
* The amplifier's own systematic offset lifts the output by 7 to 9 mV, to 0.71 vdd.
Rreftop vdd cmref {30k*rscale}
Rrefbot cmref vss {70k*rscale}

* amplifier: a lower output common mode raises the reference side's current, which
* pulls cmgate down and opens the PMOS sources
* 2 fins: 20 uA from nbias
Ncmtail cmtail nbias vss vss nmos_lvt l=20n nfin=2
* 4 fins each: 2.5 uA a fin for gain
Ncmref cmgate cmref cmtail vss nmos_slvt l=20n nfin=4
Ncmsen cmmir cmsense cmtail vss nmos_slvt l=20n nfin=4
* The mirror's threshold draws reached the output common mode as fully as the pair's.
* 5 kohm under each mirror device halves their share. slvt keeps the pair's drains
* above its sources at slow with the 50 mV the resistors drop, where a 2-fin lvt mirror
* left them at 70 mV and the loop gain under 3.
Ncmmir cmmir cmmir mirrorsrc vdd pmos_slvt l=20n nfin=4
Ncmout cmgate cmmir outsrc vdd pmos_slvt l=20n nfin=4
Rcmmir vdd mirrorsrc {5k*rscale}
Rcmout vdd outsrc {5k*rscale}
* dominant pole of the loop, far below the output poles
Ccm cmgate vdd {500f*cscale}

* wire loads
Cw_outp outp vss {0.15f*wire_all*wire_summer*cscale}
Cw_outn outn vss {0.15f*wire_all*wire_summer*cscale}
Cw_srcp srcp vss {0.15f*wire_all*wire_summer*cscale}
Cw_srcn srcn vss {0.15f*wire_all*wire_summer*cscale}
Cw_tailp tailp vss {0.15f*wire_all*wire_summer*cscale}
Cw_tailn tailn vss {0.15f*wire_all*wire_summer*cscale}
Cw_cmgate cmgate vss {0.15f*wire_all*wire_summer*cscale}
Cw_cmsense cmsense vss {0.15f*wire_all*wire_summer*cscale}
Cw_cmref cmref vss {0.15f*wire_all*wire_summer*cscale}
Cw_cmtail cmtail vss {0.15f*wire_all*wire_summer*cscale}
Cw_cmmir cmmir vss {0.15f*wire_all*wire_summer*cscale}
Cw_mirrorsrc mirrorsrc vss {0.15f*wire_all*wire_summer*cscale}
Cw_outsrc outsrc vss {0.15f*wire_all*wire_summer*cscale}
.ends summer
