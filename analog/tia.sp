* Inverter shunt-feedback TIA, also used as the replica at reduced scale
.subckt tia in out vdd vss params: scale=1

* input damping
* 50 ohm between the pad and the gates. With the gate capacitance behind it, it
* is a series RC across the pad that damps the bondwire resonating with the
* photodiode junction near 13 GHz. Without it the transimpedance rose 4 to 9 dB
* at 14 GHz, and the CTLE turned that into ringing at the slicer.
Rin in gate {50/scale*rscale}

* 700 fins: 3.5 mA self-biased at the trip point, 5 uA a fin
Nn out gate vss vss nmos_lvt l=20n nfin={max(1,floor(700*scale+0.5))}
* same count as the NMOS so the replica keeps the P/N ratio after rounding
Np out gate vdd vdd pmos_lvt l=20n nfin={max(1,floor(700*scale+0.5))}

* 750 ohm: Z_T about 715 ohm with a loop gain near 20. The damping resistor
* slows the loop at the slow corner, and 870 ohm left it too slow there.
Rf in out {750/scale*rscale}

Cw_gate gate vss {0.15f*wire_all*cscale}
Cw_out out vss {0.15f*wire_all*cscale}
.ends tia
