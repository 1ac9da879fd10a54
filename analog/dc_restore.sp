* DC restore: replica-referenced servo that sinks the mean photocurrent
.subckt dc_restore tia_out rep_out rep_filt sink nbias vdd vss

* matched low-passes at 16 kHz, the dominant pole of the loop
Rlpm tia_out tia_filt {1meg*rscale}
Clpm tia_filt vss {10p*cscale}
Rlpr rep_out rep_filt {1meg*rscale}
Clpr rep_filt vss {10p*cscale}

* error amplifier, 20 uA tail from nbias
Ntail tail nbias vss vss nmos_lvt l=20n nfin=2
* slvt pair in weak inversion at 0.25 uA a fin keeps the tail near 0.19 V with a 0.33 V input
Nin1 mirror tia_filt tail vss nmos_slvt l=20n nfin=40
Nin2 error rep_filt tail vss nmos_slvt l=20n nfin=40
* 4 fins at 2.5 uA a fin
Npm1 mirror mirror vdd vdd pmos_lvt l=20n nfin=4
Npm2 error mirror vdd vdd pmos_lvt l=20n nfin=4

* 6 fins against the 4-fin mirror: 15 uA at balance, so the error node stays
* well above the tail at full sink current
Npd control error vdd vdd pmos_lvt l=20n nfin=6
* 2 fins, mirrored 1:8 into the sink
Ndiode control control vss vss nmos_lvt l=20n nfin=2

* The mirror gate is filtered at 4 MHz because the 1:8 ratio would otherwise
* multiply the noise of the driver and diode into the TIA input. A small R and
* a large C keep the resistor's own noise at the gate low.
Rgate control gate {5k*rscale}
Cgate gate vss {8p*cscale}

* 16 fins: 120 uA at balance, 200 uA at 12.5 uA a fin. Few fins keep gm, and
* so the noise current into the TIA input, low for the current carried.
Nsink sink gate vss vss nmos_lvt l=20n nfin=16

Cw_tia_filt tia_filt vss {0.15f*wire_all*cscale}
Cw_rep_filt rep_filt vss {0.15f*wire_all*cscale}
Cw_tail tail vss {0.15f*wire_all*cscale}
Cw_mirror mirror vss {0.15f*wire_all*cscale}
Cw_error error vss {0.15f*wire_all*cscale}
Cw_control control vss {0.15f*wire_all*cscale}
Cw_gate gate vss {0.15f*wire_all*cscale}
Cw_sink sink vss {0.15f*wire_all*cscale}
.ends dc_restore
