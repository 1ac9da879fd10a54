* 8 GHz clock buffers for the slicers, the divider and the demultiplexers
.subckt clock_buffer clk8p clk8n cke cko ckd ckdb vdd vss

* Every output has its own two-inverter chain from its input pin. The cko chain
* is the cke chain at half size with half the load, so both have the same delay
* and the edge spacing stays at half a period over the corners.

* cke, 6 then 24 fins: 12 fF of two slicer clock pins with sharp edges at slow
Ncke1p cke_b clk8p vdd vdd pmos_lvt l=20n nfin=6
Ncke1n cke_b clk8p vss vss nmos_lvt l=20n nfin=6
Ncke2p cke cke_b vdd vdd pmos_lvt l=20n nfin=24
Ncke2n cke cke_b vss vss nmos_lvt l=20n nfin=24

* cko, 3 then 12 fins: half of cke for one slicer
Ncko1p cko_b clk8n vdd vdd pmos_lvt l=20n nfin=3
Ncko1n cko_b clk8n vss vss nmos_lvt l=20n nfin=3
Ncko2p cko cko_b vdd vdd pmos_lvt l=20n nfin=12
Ncko2n cko cko_b vss vss nmos_lvt l=20n nfin=12

* ckd and ckdb, 3 then 12 fins: about 7 fF each of divider and demux latches
Nckd1p ckd_b clk8p vdd vdd pmos_lvt l=20n nfin=3
Nckd1n ckd_b clk8p vss vss nmos_lvt l=20n nfin=3
Nckd2p ckd ckd_b vdd vdd pmos_lvt l=20n nfin=12
Nckd2n ckd ckd_b vss vss nmos_lvt l=20n nfin=12
Nckdb1p ckdb_b clk8n vdd vdd pmos_lvt l=20n nfin=3
Nckdb1n ckdb_b clk8n vss vss nmos_lvt l=20n nfin=3
Nckdb2p ckdb ckdb_b vdd vdd pmos_lvt l=20n nfin=12
Nckdb2n ckdb ckdb_b vss vss nmos_lvt l=20n nfin=12

* wire loads
Cw_cke_b cke_b vss {0.15f*wire_all*cscale}
Cw_cke cke vss {0.15f*wire_all*cscale}
Cw_cko_b cko_b vss {0.15f*wire_all*cscale}
Cw_cko cko vss {0.15f*wire_all*cscale}
Cw_ckd_b ckd_b vss {0.15f*wire_all*cscale}
Cw_ckd ckd vss {0.15f*wire_all*cscale}
Cw_ckdb_b ckdb_b vss {0.15f*wire_all*cscale}
Cw_ckdb ckdb vss {0.15f*wire_all*cscale}
.ends clock_buffer
