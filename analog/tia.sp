* Inverter shunt-feedback TIA, also used as the replica at reduced scale
.subckt tia in out vdd vss params: scale=1

* 700 fins: 3.5 mA self-biased at the trip point, 5 uA a fin
Nn out in vss vss nmos_lvt l=20n nfin={max(1,floor(700*scale+0.5))}
* same count as the NMOS so the replica keeps the P/N ratio after rounding
Np out in vdd vdd pmos_lvt l=20n nfin={max(1,floor(700*scale+0.5))}

* 870 ohm: Z_T about 830 ohm with a loop gain near 20
Rf in out {870/scale*rscale}

Cw_out out vss {0.15f*wire_all*cscale}
.ends tia
