* StrongARM slicer with SR output latch, offset trim and threshold on an auxiliary input pair
.subckt slicer inp inn clk q qb trim0 trim1 trim2 trim3 trim4 trim5 thr0 thr1 thr2 thr3 thr4 thr5 nbias vdd vss

* A second input pair, a copy of the main one, sits on the same x nodes and tail and
* sees refp - refn, which a resistor DAC sets from the trim and threshold codes. The
* decision then falls where inp - inn + refp - refn = 0, so the trim step follows a
* resistor ratio and vdd instead of the pair's gm. The two pairs only match at the same
* common mode, so refp and refn take part of theirs from the slicer's own inputs.

* Input pair and clocked tail
* 16 fins: shared by both pairs, sets the evaluation speed with the x-node capacitors
Ntail tail clk vss vss nmos_lvt l=20n nfin=16
* 18 fins: more gm per unit of tail current than 14, about 1.2 fF a side at the pin
Ninp xp inp tail vss nmos_lvt l=20n nfin=18
Ninn xn inn tail vss nmos_lvt l=20n nfin=18

* Integration capacitors
* 1 fF: the bare x nodes discharged in about 5 ps at slow, too short an integration
* to average the pairs' channel noise (3.8 mV rms at the input). The noise falls about
* as the square root of the x-node capacitance. At 1.5 fF the latch no longer
* overtook the input pair near balance at slow.
Cxp xp vss {1f*cscale}
Cxn xn vss {1f*cscale}

* Trim pair
* 18 fins: the main pair's size, so a code shifts the threshold by its own refp - refn
Nrefp xp refp tail vss nmos_lvt l=20n nfin=18
Nrefn xn refn tail vss nmos_lvt l=20n nfin=18

* Cross-coupled latch
* 12 fins lvt: with the x-node capacitors an slvt latch turned on early and its gm
* stayed near the input pair's close to balance, so the decision lingered. The higher
* threshold holds the a nodes up until x has fallen further, and regeneration then
* starts at about twice the input pair's gm.
Nlatp ap an xp vss nmos_lvt l=20n nfin=12
Nlatn an ap xn vss nmos_lvt l=20n nfin=12
* 4 fins slvt: PMOS pull-up matched to the NMOS regeneration
Nloadp ap an vdd vdd pmos_slvt l=20n nfin=4
Nloadn an ap vdd vdd pmos_slvt l=20n nfin=4

* Reset
* 4 fins on x: the 1 fF capacitors are back within 1 mV of each other 10 ps before
* the next edge at slow, as the bare nodes were with 3 fins
Nrstxp xp clk vdd vdd pmos_lvt l=20n nfin=4
Nrstxn xn clk vdd vdd pmos_lvt l=20n nfin=4
* 5 fins on the latch nodes, which carry the 12-fin latch and the 4/6 buffers. With
* 3 fins the a nodes kept a trace of the last decision, and at slow the tracking loop
* on the even slicer of the lane draw cycled over six clocks at trim -27 and -31.
Nrstap ap clk vdd vdd pmos_lvt l=20n nfin=5
Nrstan an clk vdd vdd pmos_lvt l=20n nfin=5

* Output buffers
* 4/6 fins: the latch nodes always see one inverter, whatever the last decision.
* Sized up from 2/3 with the output drivers, which buys back the longer integration.
Nbufpn sp ap vss vss nmos_lvt l=20n nfin=4
Nbufpp sp ap vdd vdd pmos_lvt l=20n nfin=6
Nbufnn sn an vss vss nmos_lvt l=20n nfin=4
Nbufnp sn an vdd vdd pmos_lvt l=20n nfin=6
* 4/6 fins: second stage, active-low set for the output pull-ups
Ndelpn spb sp vss vss nmos_lvt l=20n nfin=4
Ndelpp spb sp vdd vdd pmos_lvt l=20n nfin=6
Ndelnn snb sn vss vss nmos_lvt l=20n nfin=4
Ndelnp snb sn vdd vdd pmos_lvt l=20n nfin=6

* Output latch: both outputs are driven at once, a weak keeper holds them during reset
* 12 fins: q and qb swing into 4 fF plus wire in about 6 ps. With 6 fins q took
* 13 ps at slow, a third of the clock to q.
Nsetq q spb vdd vdd pmos_lvt l=20n nfin=12
Nclrqb qb sp vss vss nmos_lvt l=20n nfin=12
Nsetqb qb snb vdd vdd pmos_lvt l=20n nfin=12
Nclrq q sn vss vss nmos_lvt l=20n nfin=12
* 1 fin: keeper, overpowered by the 12-fin drivers
Nkpqn q qb vss vss nmos_lvt l=20n nfin=1
Nkpqp q qb vdd vdd pmos_lvt l=20n nfin=1
Nkpbn qb q vss vss nmos_lvt l=20n nfin=1
Nkpbp qb q vdd vdd pmos_lvt l=20n nfin=1

* Reference nodes
* Each node sees 100 uS in all. The DAC branches below sit at vdd/2 or 0.55 vdd at code
* zero, and 53k to vdd lifts the whole to 0.65 vdd, near the input common mode. The
* rest (29 uS) comes from inp and inn through equal resistors, which carries their
* common mode and no differential signal, so both pairs stay at nearly the same common
* mode over the corners.
* 53k: pull-up, 19 uS a node
Rpup refp vdd {53.19k*rscale}
Rpun refn vdd {53.19k*rscale}
* 68k: 29 uS a node, and 68k of differential load a slicer on the summer
Rcpp inp refp {68.05k*rscale}
Rcpn inn refp {68.05k*rscale}
Rcnp inp refn {68.05k*rscale}
Rcnn inn refn {68.05k*rscale}
* 20 fF: holds the node against the clocked pair's gate charge, and with the 10k
* node resistance still settles within 1 ns of a code change
Chp refp vss {20f*cscale}
Chn refn vss {20f*cscale}

* Trim sign
* 1 fin: static inverter
Nsgnn trim5b trim5 vss vss nmos_lvt l=20n nfin=1
Nsgnp trim5b trim5 vdd vdd pmos_lvt l=20n nfin=1

* Trim DAC. Each bit drives two resistors a node, from gates that sit high (0.55 of the
* weight) and low (0.45) at code zero. A positive code raises refp through gp and
* lowers refn through ngp, a negative one lowers refp through ngn and raises refn
* through gn. The step is the same either way, bit k is 2^k x 5.1 mV on refp - refn
* at 0.70 V, and the common mode moves by 0.05 of the step.
* ngn = nand(bit, sign), gn its inverse; ngp = nand(bit, not sign), gp its inverse
* bits 0 to 2: 1 fin, static gates into loads of 627k and more
* bit 0
Nngn0a ngn0 trim0 mgn0 vss nmos_lvt l=20n nfin=1
Nngn0b mgn0 trim5 vss vss nmos_lvt l=20n nfin=1
Nngn0c ngn0 trim0 vdd vdd pmos_lvt l=20n nfin=1
Nngn0d ngn0 trim5 vdd vdd pmos_lvt l=20n nfin=1
Ngn0n gn0 ngn0 vss vss nmos_lvt l=20n nfin=1
Ngn0p gn0 ngn0 vdd vdd pmos_lvt l=20n nfin=1
Nngp0a ngp0 trim0 mgp0 vss nmos_lvt l=20n nfin=1
Nngp0b mgp0 trim5b vss vss nmos_lvt l=20n nfin=1
Nngp0c ngp0 trim0 vdd vdd pmos_lvt l=20n nfin=1
Nngp0d ngp0 trim5b vdd vdd pmos_lvt l=20n nfin=1
Ngp0n gp0 ngp0 vss vss nmos_lvt l=20n nfin=1
Ngp0p gp0 ngp0 vdd vdd pmos_lvt l=20n nfin=1
Rtan0 ngn0 refp {2.506meg*rscale}
Rtbp0 gp0 refp {3.063meg*rscale}
Rtcp0 ngp0 refn {2.506meg*rscale}
Rtdn0 gn0 refn {3.063meg*rscale}
* bit 1
Nngn1a ngn1 trim1 mgn1 vss nmos_lvt l=20n nfin=1
Nngn1b mgn1 trim5 vss vss nmos_lvt l=20n nfin=1
Nngn1c ngn1 trim1 vdd vdd pmos_lvt l=20n nfin=1
Nngn1d ngn1 trim5 vdd vdd pmos_lvt l=20n nfin=1
Ngn1n gn1 ngn1 vss vss nmos_lvt l=20n nfin=1
Ngn1p gn1 ngn1 vdd vdd pmos_lvt l=20n nfin=1
Nngp1a ngp1 trim1 mgp1 vss nmos_lvt l=20n nfin=1
Nngp1b mgp1 trim5b vss vss nmos_lvt l=20n nfin=1
Nngp1c ngp1 trim1 vdd vdd pmos_lvt l=20n nfin=1
Nngp1d ngp1 trim5b vdd vdd pmos_lvt l=20n nfin=1
Ngp1n gp1 ngp1 vss vss nmos_lvt l=20n nfin=1
Ngp1p gp1 ngp1 vdd vdd pmos_lvt l=20n nfin=1
Rtan1 ngn1 refp {1.253meg*rscale}
Rtbp1 gp1 refp {1.532meg*rscale}
Rtcp1 ngp1 refn {1.253meg*rscale}
Rtdn1 gn1 refn {1.532meg*rscale}
* bit 2
Nngn2a ngn2 trim2 mgn2 vss nmos_lvt l=20n nfin=1
Nngn2b mgn2 trim5 vss vss nmos_lvt l=20n nfin=1
Nngn2c ngn2 trim2 vdd vdd pmos_lvt l=20n nfin=1
Nngn2d ngn2 trim5 vdd vdd pmos_lvt l=20n nfin=1
Ngn2n gn2 ngn2 vss vss nmos_lvt l=20n nfin=1
Ngn2p gn2 ngn2 vdd vdd pmos_lvt l=20n nfin=1
Nngp2a ngp2 trim2 mgp2 vss nmos_lvt l=20n nfin=1
Nngp2b mgp2 trim5b vss vss nmos_lvt l=20n nfin=1
Nngp2c ngp2 trim2 vdd vdd pmos_lvt l=20n nfin=1
Nngp2d ngp2 trim5b vdd vdd pmos_lvt l=20n nfin=1
Ngp2n gp2 ngp2 vss vss nmos_lvt l=20n nfin=1
Ngp2p gp2 ngp2 vdd vdd pmos_lvt l=20n nfin=1
Rtan2 ngn2 refp {626.5k*rscale}
Rtbp2 gp2 refp {765.8k*rscale}
Rtcp2 ngp2 refn {626.5k*rscale}
Rtdn2 gn2 refn {765.8k*rscale}
* bit 3: 2 fins, so the gate's resistance keeps the same share of its 313k load
Nngn3a ngn3 trim3 mgn3 vss nmos_lvt l=20n nfin=2
Nngn3b mgn3 trim5 vss vss nmos_lvt l=20n nfin=2
Nngn3c ngn3 trim3 vdd vdd pmos_lvt l=20n nfin=2
Nngn3d ngn3 trim5 vdd vdd pmos_lvt l=20n nfin=2
Ngn3n gn3 ngn3 vss vss nmos_lvt l=20n nfin=2
Ngn3p gn3 ngn3 vdd vdd pmos_lvt l=20n nfin=2
Nngp3a ngp3 trim3 mgp3 vss nmos_lvt l=20n nfin=2
Nngp3b mgp3 trim5b vss vss nmos_lvt l=20n nfin=2
Nngp3c ngp3 trim3 vdd vdd pmos_lvt l=20n nfin=2
Nngp3d ngp3 trim5b vdd vdd pmos_lvt l=20n nfin=2
Ngp3n gp3 ngp3 vss vss nmos_lvt l=20n nfin=2
Ngp3p gp3 ngp3 vdd vdd pmos_lvt l=20n nfin=2
Rtan3 ngn3 refp {313.2k*rscale}
Rtbp3 gp3 refp {382.9k*rscale}
Rtcp3 ngp3 refn {313.2k*rscale}
Rtdn3 gn3 refn {382.9k*rscale}
* bit 4: 4 fins, likewise for 157k
Nngn4a ngn4 trim4 mgn4 vss nmos_lvt l=20n nfin=4
Nngn4b mgn4 trim5 vss vss nmos_lvt l=20n nfin=4
Nngn4c ngn4 trim4 vdd vdd pmos_lvt l=20n nfin=4
Nngn4d ngn4 trim5 vdd vdd pmos_lvt l=20n nfin=4
Ngn4n gn4 ngn4 vss vss nmos_lvt l=20n nfin=4
Ngn4p gn4 ngn4 vdd vdd pmos_lvt l=20n nfin=4
Nngp4a ngp4 trim4 mgp4 vss nmos_lvt l=20n nfin=4
Nngp4b mgp4 trim5b vss vss nmos_lvt l=20n nfin=4
Nngp4c ngp4 trim4 vdd vdd pmos_lvt l=20n nfin=4
Nngp4d ngp4 trim5b vdd vdd pmos_lvt l=20n nfin=4
Ngp4n gp4 ngp4 vss vss nmos_lvt l=20n nfin=4
Ngp4p gp4 ngp4 vdd vdd pmos_lvt l=20n nfin=4
Rtan4 ngn4 refp {156.6k*rscale}
Rtbp4 gp4 refp {191.4k*rscale}
Rtcp4 ngp4 refn {156.6k*rscale}
Rtdn4 gn4 refn {191.4k*rscale}

* Threshold DAC. A set bit lowers refp through hb and raises refn through ht by the
* same amount, which raises the decision threshold by 2^k x 3.1 mV at 0.70 V and
* leaves the common mode where it is.
* bits 0 to 3: 1 fin
* bit 0
Nhb0n hb0 thr0 vss vss nmos_lvt l=20n nfin=1
Nhb0p hb0 thr0 vdd vdd pmos_lvt l=20n nfin=1
Nht0n ht0 hb0 vss vss nmos_lvt l=20n nfin=1
Nht0p ht0 hb0 vdd vdd pmos_lvt l=20n nfin=1
Rhp0 hb0 refp {4.516meg*rscale}
Rhn0 ht0 refn {4.516meg*rscale}
* bit 1
Nhb1n hb1 thr1 vss vss nmos_lvt l=20n nfin=1
Nhb1p hb1 thr1 vdd vdd pmos_lvt l=20n nfin=1
Nht1n ht1 hb1 vss vss nmos_lvt l=20n nfin=1
Nht1p ht1 hb1 vdd vdd pmos_lvt l=20n nfin=1
Rhp1 hb1 refp {2.258meg*rscale}
Rhn1 ht1 refn {2.258meg*rscale}
* bit 2
Nhb2n hb2 thr2 vss vss nmos_lvt l=20n nfin=1
Nhb2p hb2 thr2 vdd vdd pmos_lvt l=20n nfin=1
Nht2n ht2 hb2 vss vss nmos_lvt l=20n nfin=1
Nht2p ht2 hb2 vdd vdd pmos_lvt l=20n nfin=1
Rhp2 hb2 refp {1.129meg*rscale}
Rhn2 ht2 refn {1.129meg*rscale}
* bit 3
Nhb3n hb3 thr3 vss vss nmos_lvt l=20n nfin=1
Nhb3p hb3 thr3 vdd vdd pmos_lvt l=20n nfin=1
Nht3n ht3 hb3 vss vss nmos_lvt l=20n nfin=1
Nht3p ht3 hb3 vdd vdd pmos_lvt l=20n nfin=1
Rhp3 hb3 refp {564.5k*rscale}
Rhn3 ht3 refn {564.5k*rscale}
* bit 4: 2 fins, as for the trim
Nhb4n hb4 thr4 vss vss nmos_lvt l=20n nfin=2
Nhb4p hb4 thr4 vdd vdd pmos_lvt l=20n nfin=2
Nht4n ht4 hb4 vss vss nmos_lvt l=20n nfin=2
Nht4p ht4 hb4 vdd vdd pmos_lvt l=20n nfin=2
Rhp4 hb4 refp {282.2k*rscale}
Rhn4 ht4 refn {282.2k*rscale}
* bit 5: 4 fins, as for the trim
Nhb5n hb5 thr5 vss vss nmos_lvt l=20n nfin=4
Nhb5p hb5 thr5 vdd vdd pmos_lvt l=20n nfin=4
Nht5n ht5 hb5 vss vss nmos_lvt l=20n nfin=4
Nht5p ht5 hb5 vdd vdd pmos_lvt l=20n nfin=4
Rhp5 hb5 refp {141.1k*rscale}
Rhn5 ht5 refn {141.1k*rscale}
* fixed halves, to vss on refp and to vdd on refn
Rhfp refp vss {71.68k*rscale}
Rhfn refn vdd {71.68k*rscale}

* Wire load
Cw_tail tail vss {0.15f*wire_all*cscale}
Cw_xp xp vss {0.15f*wire_all*cscale}
Cw_xn xn vss {0.15f*wire_all*cscale}
Cw_ap ap vss {0.15f*wire_all*cscale}
Cw_an an vss {0.15f*wire_all*cscale}
Cw_sp sp vss {0.15f*wire_all*cscale}
Cw_sn sn vss {0.15f*wire_all*cscale}
Cw_q q vss {0.15f*wire_all*cscale}
Cw_qb qb vss {0.15f*wire_all*cscale}
Cw_spb spb vss {0.15f*wire_all*cscale}
Cw_snb snb vss {0.15f*wire_all*cscale}
Cw_refp refp vss {0.15f*wire_all*cscale}
Cw_refn refn vss {0.15f*wire_all*cscale}
Cw_trim5b trim5b vss {0.15f*wire_all*cscale}
Cw_ngn0 ngn0 vss {0.15f*wire_all*cscale}
Cw_mgn0 mgn0 vss {0.15f*wire_all*cscale}
Cw_gn0 gn0 vss {0.15f*wire_all*cscale}
Cw_ngp0 ngp0 vss {0.15f*wire_all*cscale}
Cw_mgp0 mgp0 vss {0.15f*wire_all*cscale}
Cw_gp0 gp0 vss {0.15f*wire_all*cscale}
Cw_ngn1 ngn1 vss {0.15f*wire_all*cscale}
Cw_mgn1 mgn1 vss {0.15f*wire_all*cscale}
Cw_gn1 gn1 vss {0.15f*wire_all*cscale}
Cw_ngp1 ngp1 vss {0.15f*wire_all*cscale}
Cw_mgp1 mgp1 vss {0.15f*wire_all*cscale}
Cw_gp1 gp1 vss {0.15f*wire_all*cscale}
Cw_ngn2 ngn2 vss {0.15f*wire_all*cscale}
Cw_mgn2 mgn2 vss {0.15f*wire_all*cscale}
Cw_gn2 gn2 vss {0.15f*wire_all*cscale}
Cw_ngp2 ngp2 vss {0.15f*wire_all*cscale}
Cw_mgp2 mgp2 vss {0.15f*wire_all*cscale}
Cw_gp2 gp2 vss {0.15f*wire_all*cscale}
Cw_ngn3 ngn3 vss {0.15f*wire_all*cscale}
Cw_mgn3 mgn3 vss {0.15f*wire_all*cscale}
Cw_gn3 gn3 vss {0.15f*wire_all*cscale}
Cw_ngp3 ngp3 vss {0.15f*wire_all*cscale}
Cw_mgp3 mgp3 vss {0.15f*wire_all*cscale}
Cw_gp3 gp3 vss {0.15f*wire_all*cscale}
Cw_ngn4 ngn4 vss {0.15f*wire_all*cscale}
Cw_mgn4 mgn4 vss {0.15f*wire_all*cscale}
Cw_gn4 gn4 vss {0.15f*wire_all*cscale}
Cw_ngp4 ngp4 vss {0.15f*wire_all*cscale}
Cw_mgp4 mgp4 vss {0.15f*wire_all*cscale}
Cw_gp4 gp4 vss {0.15f*wire_all*cscale}
Cw_hb0 hb0 vss {0.15f*wire_all*cscale}
Cw_ht0 ht0 vss {0.15f*wire_all*cscale}
Cw_hb1 hb1 vss {0.15f*wire_all*cscale}
Cw_ht1 ht1 vss {0.15f*wire_all*cscale}
Cw_hb2 hb2 vss {0.15f*wire_all*cscale}
Cw_ht2 ht2 vss {0.15f*wire_all*cscale}
Cw_hb3 hb3 vss {0.15f*wire_all*cscale}
Cw_ht3 ht3 vss {0.15f*wire_all*cscale}
Cw_hb4 hb4 vss {0.15f*wire_all*cscale}
Cw_ht4 ht4 vss {0.15f*wire_all*cscale}
Cw_hb5 hb5 vss {0.15f*wire_all*cscale}
Cw_ht5 ht5 vss {0.15f*wire_all*cscale}
.ends slicer
