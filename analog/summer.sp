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
* 0.75 mA a side at typical, 0.8 mA at slow. 155 ohm (0.7 mA) took PMOS current off but
* lost 0.1 of gain at typical on a seed whose summer input sits 70 mV off balance at the
* trained codes, with one side of the pair down to 0.24 mA.
Ntl1 srcp nbias tailp vss nmos_lvt l=20n nfin=300
Ntl2 srcn nbias tailn vss nmos_lvt l=20n nfin=300
Rtl1 tailp vss {130*rscale}
Rtl2 tailn vss {130*rscale}

* Degeneration sits between the split tails, so it carries no bias current and
* costs no headroom. It sets the gain with no draw just under one (0.99 at slow, 1.02 at typical), which
* centres the spread over the mismatch seeds and keeps the largest h0 down for the tap's
* range.
Rdeg srcp srcn {148*rscale}

* loads, shared with the IIR tap transconductor
Rlp vdd outp {150*rscale}
Rln vdd outn {150*rscale}

* common-mode loop
* The tails and the IIR tap's transconductor put about 1.6 mA a side into the outputs at
* slow. The loads carry 1.1 mA of it with the output at 0.71 vdd, so the PMOS sources
* carry about 0.55 mA. At fast the loads take nearly all of it and the sources are
* almost off, with the output a little above target, which is harmless to the slicers'
* trim step (it grows only where their input sits below 0.70 vdd).
* The sources sit at 190 mV of source-drain voltage in moderate inversion. Their output
* conductance is about I/1 V there and 1.7 I/V at 150 mV, and it comes straight off the
* loads. A seed whose loop offset lifts the output 40 mV therefore loses about 10% of
* gain, which sets the low end of the spread over the seeds.
* 600 fins: 1200 raised the worst seeds' gain by under 1%
Nblp outp cmgate vdd vdd pmos_lvt l=20n nfin=600
Nbln outn cmgate vdd vdd pmos_lvt l=20n nfin=600
Rcmp outp cmsense {50k*rscale}
Rcmn outn cmsense {50k*rscale}

* reference, 0.71 vdd
* With a 1-fin tail the amplifier's systematic offset is under 1 mV, so the reference
* sits at the target itself.
Rreftop vdd cmref {29k*rscale}
Rrefbot cmref vss {71k*rscale}

* amplifier: a lower output common mode raises the reference side's current, which
* pulls cmgate down and opens the PMOS sources
* 1 fin: 10 uA from nbias. The pair's threshold draws (21 mV sigma) reach the output
* common mode in full (the loop gain is 15 at slow). With 2 fins the three worst of the
* 20 offset seeds sat 42 mV above target at slow and lost 12% of gain, and with 1 fin
* they sit 35 mV above it and lose 10%.
Ncmtail cmtail nbias vss vss nmos_lvt l=20n nfin=1
* 4 fins each: 1.25 uA a fin, in weak inversion
Ncmref cmgate cmref cmtail vss nmos_slvt l=20n nfin=4
Ncmsen cmmir cmsense cmtail vss nmos_slvt l=20n nfin=4
* The mirror's threshold draws reached the output common mode as fully as the pair's.
* 5 kohm under each mirror device halves their share. slvt keeps the pair's drains
* above its sources at slow with the 30 mV the resistors drop, where a 2-fin lvt mirror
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
