* CTLE: source-degenerated pseudo-differential pair, 2-bit peaking select
.subckt ctle inp inn outp outn peak0 peak1 nbias vdd vss

* load
* 250 ohm: about 0.25 V at the 1 mA a side that the common-mode loop sets
RLp vdd outp {250*rscale}
RLn vdd outn {250*rscale}
* 10 fF: with the gain-stage input, the path DAC and the wires this puts the load
* pole at 14 GHz (12.7 slow, 15.9 fast), so the gain falls off above Nyquist
Cloadp outp vss {10f*cscale}
Cloadn outn vss {10f*cscale}

* input pair, drains crossed so that the stage does not invert
* 400 fins: 2.5 uA a fin. The lower gate voltage leaves the tails 40 to 45 mV more
* drain voltage than 5 uA a fin did. At ss, 100 C, 0.665 V with R -15% the tails
* were in triode at 0.115 V, and their 175 ohm in parallel with the degeneration
* flattened every peaking code. They now see 0.16 V and 340 ohm.
Ninp outn inp srcp vss nmos_slvt l=20n nfin=400
Ninn outp inn srcn vss nmos_slvt l=20n nfin=400

* tail sources
* 110 fins: 1 mA a side. More fins would add headroom but raise gm/Id, and with it
* the split tails' offset at the gain input, which the path DAC range is sized for.
Ntailp srcp cmout vss vss nmos_lvt l=20n nfin=110
Ntailn srcn cmout vss vss nmos_lvt l=20n nfin=110

* degeneration
* The tails' own output resistance sits in parallel with half of Rdeg, so the DC
* gain is about 0.67 (0.64 slow, 0.75 fast) and the zero comes from all three.
Rdeg srcp srcn {850*rscale}
* 48 fF: code 0, the least peaking. The codes step through 48, 60, 76 and 88 fF,
* 3.8 to 7.3 dB at 8 GHz at typical. The upper steps are the larger ones because
* at fast (R and C -15%) a step moves the first post-cursor only about two thirds
* as far as at slow, and fast needs the upper codes.
* A series resistor in the capacitor branch would cut the gain above Nyquist, but
* then the codes that reach h1 = 0 at slow put h2 at -3 to -6% of h0.
Cdeg srcp srcn {48f*cscale}

* peaking select
* Each switched capacitor is split into two series halves with an NMOS switch
* between them. The switch nodes are held at vss by resistors because nothing else
* gives them a DC level.
* 24 fF halves: 12 fF more across the sources
Cpk0p srcp pk0p {24f*cscale}
Cpk0n srcn pk0n {24f*cscale}
* 130 fins: 55 ohm at slow, under 4% of the branch reactance at 8 GHz
Npk0 pk0p peak0 pk0n vss nmos_lvt l=20n nfin=130
Rpk0p pk0p vss {20k*rscale}
Rpk0n pk0n vss {20k*rscale}
* 56 fF halves: 28 fF more across the sources
Cpk1p srcp pk1p {56f*cscale}
Cpk1n srcn pk1n {56f*cscale}
* 300 fins: 24 ohm at slow, the same share for the larger capacitor
Npk1 pk1p peak1 pk1n vss nmos_lvt l=20n nfin=300
Rpk1p pk1p vss {20k*rscale}
Rpk1n pk1n vss {20k*rscale}

* common-mode loop
* The tail gate is set by a loop that holds the output common mode at 0.64 vdd
* (0.448 V, 0.430 V slow, 0.468 V fast). A tail copied from nbias would let the
* drop follow the resistor spread.
Rcmp outp cmsense {50k*rscale}
Rcmn outn cmsense {50k*rscale}

* drop reference
* A plain divider, so no transistor offset enters the reference. The earlier PMOS
* diode moved the drop by 11 mV for 15 mV on the diode.
Rreftop vdd cmref {36k*rscale}
Rrefbot cmref vss {64k*rscale}

* amplifier
* Its offset still moves the drop one for one. The degeneration keeps that out of
* most of the gain: 15 mV on one input device moves the drop 14.5 mV and the DC
* gain 3.6%.
* 2 fins: 20 uA from nbias
Ncmtail cmtail nbias vss vss nmos_lvt l=20n nfin=2
* 8 fins each: 1.25 uA a fin, near weak inversion, so the pair's gm stands well
* above the mirror's and the mirror's offset counts for less
Ncmsen cmmir cmsense cmtail vss nmos_slvt l=20n nfin=8
Ncmref cmout cmref cmtail vss nmos_slvt l=20n nfin=8
* 2 fins slvt: keeps the mirror gate above 0.3 V at slow, where an lvt mirror
* would push the input pair toward triode
Ncmmir cmmir cmmir vdd vdd pmos_slvt l=20n nfin=2
Ncmout cmout cmmir vdd vdd pmos_slvt l=20n nfin=2
* dominant pole of the loop, far below the output poles
Ccm cmout vss {500f*cscale}

* wire load
Cw_outp outp vss {0.15f*wire_all*cscale}
Cw_outn outn vss {0.15f*wire_all*cscale}
Cw_cmsense cmsense vss {0.15f*wire_all*cscale}
Cw_cmref cmref vss {0.15f*wire_all*cscale}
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
