* Lane bias: nbias, pbias and the CTLE input common mode from iref
.subckt bias iref nbias pbias vcm vdd vss

* The reference diode carries iref itself and its gate is nbias, so nbias takes
* no mirror error from a chain. The resistor drops 0.15 V between gate and drain,
* so the diode runs at about 0.25 V of drain voltage like the tails that copy it.
* A plain diode at 0.4 V would leave those copies 5 to 15% low through DIBL.

* reference diode
* 2 fins: 20 uA of iref at 10 uA a fin
Nref dref iref vss vss nmos_lvt l=20n nfin=2
Rref iref dref {7.5k*rscale}

* nbias
* The 2 pF takes the kickback of up to 2,000 fins of gate behind a source of about 6 kohm.
Rnbias iref nbias {1k*rscale}
Cnbias nbias vss {2p*cscale}

* pbias
* 12 fins: 120 uA, so pbias is stiff
Nmirp pbias iref vss vss nmos_lvt l=20n nfin=12
* 12 fins: 10 uA a fin, drain lifted 0.12 V by the resistor for the same reason as above
Npdio dpdio pbias vdd vdd pmos_lvt l=20n nfin=12
Rpdio dpdio pbias {1k*rscale}
Cpbias pbias vdd {1p*cscale}

* vcm
* A replica of the CTLE input device at its own current density, lifted by 180 mV
* so that the CTLE tail sources keep that much drain voltage at every corner.
* 2 fins: 20 uA
Npvcm vcm pbias vdd vdd pmos_lvt l=20n nfin=2
Rvcm vcm dvcm {9k*rscale}
* 4 fins: 5 uA a fin, as in the CTLE input pair
Nvcm dvcm dvcm vss vss nmos_slvt l=20n nfin=4
Cvcm vcm vss {1p*cscale}

* wire load
Cw_dref dref vss {0.15f*wire_all*cscale}
Cw_nbias nbias vss {0.15f*wire_all*cscale}
Cw_pbias pbias vss {0.15f*wire_all*cscale}
Cw_dpdio dpdio vss {0.15f*wire_all*cscale}
Cw_vcm vcm vss {0.15f*wire_all*cscale}
Cw_dvcm dvcm vss {0.15f*wire_all*cscale}
.ends bias
