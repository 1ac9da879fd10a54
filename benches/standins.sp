* Behavioural stand-ins for the lane's leaf blocks (bench only, never IP)

* They carry the same ports as the transistor blocks, so the lane deck, the
* lane bench and the comparison can be run end to end before a block exists:
* the lane bench with --standins all, or with the names of the blocks to replace.
* Levels follow the lane budget at typical.

.subckt bias iref nbias pbias vcm vdd vss
Nref iref iref vss vss nmos_lvt l=20n nfin=2
Rnbias iref nbias 1
Vcm vcm vss 0.45
Vpbias pbias vss {vdd-0.4}
.ends bias

* Z_T 700 ohm and an 8 GHz pole, 100 ohm input
.subckt tia in out vdd vss params: scale=1
Vin0 vin0 vss 0.35
Rin in vin0 100
Eamp raw vss vol='0.35 - 7*(v(in) - 0.35)'
Rpole raw out 100
Cpole out vss 199f
.ends tia

* integrating loop, frozen within a lane transient
.subckt dc_restore tia_out rep_out rep_filt sink nbias vdd vss
Rfilt rep_out rep_filt 100k
Cfilt rep_filt vss 10p
Gint vss ctrl cur='1u*(v(rep_filt) - v(tia_out))'
Cint ctrl vss 10p
Rleak ctrl vss 1g
Gsink sink vss cur='max(0, 1m*v(ctrl))'
.ends dc_restore

.subckt couple inp inn outp outn vcm mute vdd vss
Cp inp outp 10p
Cn inn outn 10p
Rp outp vcm 53k
Rn outn vcm 53k
.ends couple

* shelf network for peaking, then gain to 0.7 at DC
.subckt ctle inp inn outp outn peak0 peak1 nbias vdd vss
Vcm cm vss 0.45
Rzp inp xp 1.8k
Czp inp xp 6.6f
Rsp xp cm 1k
Rzn inn xn 1.8k
Czn inn xn 6.6f
Rsn xn cm 1k
Ep yp vss vol='0.45 + 0.98*(v(xp) - v(xn))'
En yn vss vol='0.45 - 0.98*(v(xp) - v(xn))'
Rop yp outp 100
Ron yn outn 100
Cop outp vss 80f
Con outn vss 80f
.ends ctle

.subckt path_dac outp outn path0 path1 path2 path3 path4 path5 path6 nbias vdd vss
Gdac outn outp cur='(v(path6) > 0.35 ? -1 : 1) * 14u * ((v(path0) > 0.35) + 2*(v(path1) > 0.35) + 4*(v(path2) > 0.35) + 8*(v(path3) > 0.35) + 16*(v(path4) > 0.35) + 32*(v(path5) > 0.35))'
.ends path_dac

.subckt gain inp inn outp outn nbias vdd vss
Ep yp vss vol='0.45 + 1.75*(v(inp) - v(inn))'
En yn vss vol='0.45 - 1.75*(v(inp) - v(inn))'
Rop yp outp 100
Ron yn outn 100
Cop outp vss 106f
Con outn vss 106f
.ends gain

* transconductor into 250 ohm loads that the tap shares
.subckt summer inp inn outp outn nbias vdd vss
Vcm cm vss 0.45
Gp cm outp cur='2m*(v(inp) - v(inn))'
Gn cm outn cur='-2m*(v(inp) - v(inn))'
Rlp outp cm 250
Rln outn cm 250
Clp outp vss 32f
Cln outn vss 32f
.ends summer

* each half steers its code's current into a 440 ps RC
.subckt iir_tap de deb do dob tap0 tap1 tap2 tap3 tap4 tap5 tap6 tau0 tau1 tau2 outp outn nbias vdd vss
Bcode code vss v='(v(tap0) > 0.35) + 2*(v(tap1) > 0.35) + 4*(v(tap2) > 0.35) + 8*(v(tap3) > 0.35) + 16*(v(tap4) > 0.35) + 32*(v(tap5) > 0.35) + 64*(v(tap6) > 0.35)'
Bscale scale vss v='0.7 + 0.1*((v(tau0) > 0.35) + 2*(v(tau1) > 0.35) + 4*(v(tau2) > 0.35))'
Gdac vss rc cur='0.5u*v(code)*((v(de) > v(deb) ? 1 : -1) + (v(do) > v(dob) ? 1 : -1))'
Rrc rc vss 1k
Crc rc vss 440f
Gp outp vss cur='0.59m*v(rc)'
Gn outn vss cur='-0.59m*v(rc)'
.ends iir_tap

* master-slave track and hold, so q holds the value at the rising edge
.subckt slicer inp inn clk q qb trim0 trim1 trim2 trim3 trim4 trim5 thr0 thr1 thr2 thr3 thr4 thr5 nbias vdd vss
Boff off vss v='4m*(v(trim5) > 0.35 ? -1 : 1)*((v(trim0) > 0.35) + 2*(v(trim1) > 0.35) + 4*(v(trim2) > 0.35) + 8*(v(trim3) > 0.35) + 16*(v(trim4) > 0.35)) - 2.38m*((v(thr0) > 0.35) + 2*(v(thr1) > 0.35) + 4*(v(thr2) > 0.35) + 8*(v(thr3) > 0.35) + 16*(v(thr4) > 0.35) + 32*(v(thr5) > 0.35))'
Ein in vss vol='v(inp) - v(inn) + v(off)'
Smaster in master clk vss track_low
Cmaster master vss 10f
Emaster mbuf vss master vss 1
Sslave mbuf slave clk vss track_high
Cslave slave vss 10f
Bq qraw vss v='v(slave) > 0 ? v(vdd) : 0'
Rq qraw q 100
Cq q vss 50f
Bqb qbraw vss v='v(slave) > 0 ? 0 : v(vdd)'
Rqb qbraw qb 100
Cqb qb vss 50f
.model track_low sw vt=0.35 vh=0.01 ron=100 roff=1e12
.model track_high sw vt=0.35 vh=0.01 ron=100 roff=1e12
.ends slicer

.subckt clock_buffer clk8p clk8n cke cko ckd ckdb vdd vss
Ee e vss clk8p vss 1
Re e cke 100
Ce cke vss 60f
Eo o vss clk8n vss 1
Ro o cko 100
Co cko vss 60f
Ed d vss clk8p vss 1
Rd d ckd 100
Cd ckd vss 60f
Edb db vss clk8n vss 1
Rdb db ckdb 100
Cdb ckdb vss 60f
.ends clock_buffer

* digital stand-ins, with every delay set well under a UI
.subckt divider ckd ckdb ph0 ph1 ph2 ph3 clk2 vdd vss
Ack [ckd] [dck] abridge
Aff1 dq2n dck nil nil q1 q1n dff
Aff2 q1 dck nil nil q2 q2n dff
Ainv q2 dq2n dinv
Aout [q1 q2 q1n q2n q1] [ph0 ph1 ph2 ph3 clk2] dbridge
.model abridge adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1p fall_delay=1p)
.model dbridge dac_bridge(out_low=0 out_high=0.7 t_rise=10p t_fall=10p)
.model dff d_dff(clk_delay=5p set_delay=5p reset_delay=5p ic=0)
.model dinv d_inverter(rise_delay=1p fall_delay=1p)
.ends divider

* four-bit shift on the slicer's clock, then a word latch on ph2 rising
.subckt demux in ck ckb ph0 ph1 ph2 ph3 q0 q1 q2 q3 vdd vss
Ain [in ckb ph2] [din dck dword] abridge
Af1 din dck nil nil s1 s1n dff
Af2 s1 dck nil nil s2 s2n dff
Af3 s2 dck nil nil s3 s3n dff
Af4 s3 dck nil nil s4 s4n dff
Aw0 s4 dword nil nil w0 w0n dff
Aw1 s3 dword nil nil w1 w1n dff
Aw2 s2 dword nil nil w2 w2n dff
Aw3 s1 dword nil nil w3 w3n dff
Aout [w0 w1 w2 w3] [q0 q1 q2 q3] dbridge
.model abridge adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1p fall_delay=1p)
.model dbridge dac_bridge(out_low=0 out_high=0.7 t_rise=10p t_fall=10p)
.model dff d_dff(clk_delay=5p set_delay=5p reset_delay=5p ic=0)
.ends demux
