* IIR DFE tap: two steered 7-bit current DACs, a trimmed RC and a transconductor onto the summer loads
.subckt iir_tap de deb do dob tap0 tap1 tap2 tap3 tap4 tap5 tap6 tau0 tau1 tau2 outp outn nbias vdd vss

* decision buffers
* 4+4 fins keep each input pin well under 2 fF; 12+12 fins drive a 64-fin steering gate in a few ps.
* Two stages keep the sense, so a latch whose rising output moves first makes before it breaks.
Ndein dei de vss vss nmos_lvt l=20n nfin=4
Ndeip dei de vdd vdd pmos_lvt l=20n nfin=4
Ngean gea dei vss vss nmos_lvt l=20n nfin=12
Ngeap gea dei vdd vdd pmos_lvt l=20n nfin=12
Ndebin debi deb vss vss nmos_lvt l=20n nfin=4
Ndebip debi deb vdd vdd pmos_lvt l=20n nfin=4
Ngebn geb debi vss vss nmos_lvt l=20n nfin=12
Ngebp geb debi vdd vdd pmos_lvt l=20n nfin=12
Ndoin doi do vss vss nmos_lvt l=20n nfin=4
Ndoip doi do vdd vdd pmos_lvt l=20n nfin=4
Ngoan goa doi vss vss nmos_lvt l=20n nfin=12
Ngoap goa doi vdd vdd pmos_lvt l=20n nfin=12
Ndobin dobi dob vss vss nmos_lvt l=20n nfin=4
Ndobip dobi dob vdd vdd pmos_lvt l=20n nfin=4
Ngobn gob dobi vss vss nmos_lvt l=20n nfin=12
Ngobp gob dobi vdd vdd pmos_lvt l=20n nfin=12

* code buffers, static, so minimum size
Ntoff0n toff0 tap0 vss vss nmos_lvt l=20n nfin=2
Ntoff0p toff0 tap0 vdd vdd pmos_lvt l=20n nfin=2
Nton0n ton0 toff0 vss vss nmos_lvt l=20n nfin=2
Nton0p ton0 toff0 vdd vdd pmos_lvt l=20n nfin=2
Ntoff1n toff1 tap1 vss vss nmos_lvt l=20n nfin=2
Ntoff1p toff1 tap1 vdd vdd pmos_lvt l=20n nfin=2
Nton1n ton1 toff1 vss vss nmos_lvt l=20n nfin=2
Nton1p ton1 toff1 vdd vdd pmos_lvt l=20n nfin=2
Ntoff2n toff2 tap2 vss vss nmos_lvt l=20n nfin=2
Ntoff2p toff2 tap2 vdd vdd pmos_lvt l=20n nfin=2
Nton2n ton2 toff2 vss vss nmos_lvt l=20n nfin=2
Nton2p ton2 toff2 vdd vdd pmos_lvt l=20n nfin=2
Ntoff3n toff3 tap3 vss vss nmos_lvt l=20n nfin=2
Ntoff3p toff3 tap3 vdd vdd pmos_lvt l=20n nfin=2
Nton3n ton3 toff3 vss vss nmos_lvt l=20n nfin=2
Nton3p ton3 toff3 vdd vdd pmos_lvt l=20n nfin=2
Ntoff4n toff4 tap4 vss vss nmos_lvt l=20n nfin=2
Ntoff4p toff4 tap4 vdd vdd pmos_lvt l=20n nfin=2
Nton4n ton4 toff4 vss vss nmos_lvt l=20n nfin=2
Nton4p ton4 toff4 vdd vdd pmos_lvt l=20n nfin=2
Ntoff5n toff5 tap5 vss vss nmos_lvt l=20n nfin=2
Ntoff5p toff5 tap5 vdd vdd pmos_lvt l=20n nfin=2
Nton5n ton5 toff5 vss vss nmos_lvt l=20n nfin=2
Nton5p ton5 toff5 vdd vdd pmos_lvt l=20n nfin=2
Ntoff6n toff6 tap6 vss vss nmos_lvt l=20n nfin=2
Ntoff6p toff6 tap6 vdd vdd pmos_lvt l=20n nfin=2
Nton6n ton6 toff6 vss vss nmos_lvt l=20n nfin=2
Nton6p ton6 toff6 vdd vdd pmos_lvt l=20n nfin=2

* DAC, even half
* Each unit is one fin on nbias with 41 kohm under its source, about 2.4 uA. The resistor
* sets the current, so a unit's threshold draw moves it by about 10% and no shared
* reference device carries a draw for the whole DAC.
* bit 6: 64 units
Nue6_0 ue6 nbias sue6_0 vss nmos_lvt l=20n nfin=1
Rue6_0 sue6_0 vss {41k*rscale}
Nue6_1 ue6 nbias sue6_1 vss nmos_lvt l=20n nfin=1
Rue6_1 sue6_1 vss {41k*rscale}
Nue6_2 ue6 nbias sue6_2 vss nmos_lvt l=20n nfin=1
Rue6_2 sue6_2 vss {41k*rscale}
Nue6_3 ue6 nbias sue6_3 vss nmos_lvt l=20n nfin=1
Rue6_3 sue6_3 vss {41k*rscale}
Nue6_4 ue6 nbias sue6_4 vss nmos_lvt l=20n nfin=1
Rue6_4 sue6_4 vss {41k*rscale}
Nue6_5 ue6 nbias sue6_5 vss nmos_lvt l=20n nfin=1
Rue6_5 sue6_5 vss {41k*rscale}
Nue6_6 ue6 nbias sue6_6 vss nmos_lvt l=20n nfin=1
Rue6_6 sue6_6 vss {41k*rscale}
Nue6_7 ue6 nbias sue6_7 vss nmos_lvt l=20n nfin=1
Rue6_7 sue6_7 vss {41k*rscale}
Nue6_8 ue6 nbias sue6_8 vss nmos_lvt l=20n nfin=1
Rue6_8 sue6_8 vss {41k*rscale}
Nue6_9 ue6 nbias sue6_9 vss nmos_lvt l=20n nfin=1
Rue6_9 sue6_9 vss {41k*rscale}
Nue6_10 ue6 nbias sue6_10 vss nmos_lvt l=20n nfin=1
Rue6_10 sue6_10 vss {41k*rscale}
Nue6_11 ue6 nbias sue6_11 vss nmos_lvt l=20n nfin=1
Rue6_11 sue6_11 vss {41k*rscale}
Nue6_12 ue6 nbias sue6_12 vss nmos_lvt l=20n nfin=1
Rue6_12 sue6_12 vss {41k*rscale}
Nue6_13 ue6 nbias sue6_13 vss nmos_lvt l=20n nfin=1
Rue6_13 sue6_13 vss {41k*rscale}
Nue6_14 ue6 nbias sue6_14 vss nmos_lvt l=20n nfin=1
Rue6_14 sue6_14 vss {41k*rscale}
Nue6_15 ue6 nbias sue6_15 vss nmos_lvt l=20n nfin=1
Rue6_15 sue6_15 vss {41k*rscale}
Nue6_16 ue6 nbias sue6_16 vss nmos_lvt l=20n nfin=1
Rue6_16 sue6_16 vss {41k*rscale}
Nue6_17 ue6 nbias sue6_17 vss nmos_lvt l=20n nfin=1
Rue6_17 sue6_17 vss {41k*rscale}
Nue6_18 ue6 nbias sue6_18 vss nmos_lvt l=20n nfin=1
Rue6_18 sue6_18 vss {41k*rscale}
Nue6_19 ue6 nbias sue6_19 vss nmos_lvt l=20n nfin=1
Rue6_19 sue6_19 vss {41k*rscale}
Nue6_20 ue6 nbias sue6_20 vss nmos_lvt l=20n nfin=1
Rue6_20 sue6_20 vss {41k*rscale}
Nue6_21 ue6 nbias sue6_21 vss nmos_lvt l=20n nfin=1
Rue6_21 sue6_21 vss {41k*rscale}
Nue6_22 ue6 nbias sue6_22 vss nmos_lvt l=20n nfin=1
Rue6_22 sue6_22 vss {41k*rscale}
Nue6_23 ue6 nbias sue6_23 vss nmos_lvt l=20n nfin=1
Rue6_23 sue6_23 vss {41k*rscale}
Nue6_24 ue6 nbias sue6_24 vss nmos_lvt l=20n nfin=1
Rue6_24 sue6_24 vss {41k*rscale}
Nue6_25 ue6 nbias sue6_25 vss nmos_lvt l=20n nfin=1
Rue6_25 sue6_25 vss {41k*rscale}
Nue6_26 ue6 nbias sue6_26 vss nmos_lvt l=20n nfin=1
Rue6_26 sue6_26 vss {41k*rscale}
Nue6_27 ue6 nbias sue6_27 vss nmos_lvt l=20n nfin=1
Rue6_27 sue6_27 vss {41k*rscale}
Nue6_28 ue6 nbias sue6_28 vss nmos_lvt l=20n nfin=1
Rue6_28 sue6_28 vss {41k*rscale}
Nue6_29 ue6 nbias sue6_29 vss nmos_lvt l=20n nfin=1
Rue6_29 sue6_29 vss {41k*rscale}
Nue6_30 ue6 nbias sue6_30 vss nmos_lvt l=20n nfin=1
Rue6_30 sue6_30 vss {41k*rscale}
Nue6_31 ue6 nbias sue6_31 vss nmos_lvt l=20n nfin=1
Rue6_31 sue6_31 vss {41k*rscale}
Nue6_32 ue6 nbias sue6_32 vss nmos_lvt l=20n nfin=1
Rue6_32 sue6_32 vss {41k*rscale}
Nue6_33 ue6 nbias sue6_33 vss nmos_lvt l=20n nfin=1
Rue6_33 sue6_33 vss {41k*rscale}
Nue6_34 ue6 nbias sue6_34 vss nmos_lvt l=20n nfin=1
Rue6_34 sue6_34 vss {41k*rscale}
Nue6_35 ue6 nbias sue6_35 vss nmos_lvt l=20n nfin=1
Rue6_35 sue6_35 vss {41k*rscale}
Nue6_36 ue6 nbias sue6_36 vss nmos_lvt l=20n nfin=1
Rue6_36 sue6_36 vss {41k*rscale}
Nue6_37 ue6 nbias sue6_37 vss nmos_lvt l=20n nfin=1
Rue6_37 sue6_37 vss {41k*rscale}
Nue6_38 ue6 nbias sue6_38 vss nmos_lvt l=20n nfin=1
Rue6_38 sue6_38 vss {41k*rscale}
Nue6_39 ue6 nbias sue6_39 vss nmos_lvt l=20n nfin=1
Rue6_39 sue6_39 vss {41k*rscale}
Nue6_40 ue6 nbias sue6_40 vss nmos_lvt l=20n nfin=1
Rue6_40 sue6_40 vss {41k*rscale}
Nue6_41 ue6 nbias sue6_41 vss nmos_lvt l=20n nfin=1
Rue6_41 sue6_41 vss {41k*rscale}
Nue6_42 ue6 nbias sue6_42 vss nmos_lvt l=20n nfin=1
Rue6_42 sue6_42 vss {41k*rscale}
Nue6_43 ue6 nbias sue6_43 vss nmos_lvt l=20n nfin=1
Rue6_43 sue6_43 vss {41k*rscale}
Nue6_44 ue6 nbias sue6_44 vss nmos_lvt l=20n nfin=1
Rue6_44 sue6_44 vss {41k*rscale}
Nue6_45 ue6 nbias sue6_45 vss nmos_lvt l=20n nfin=1
Rue6_45 sue6_45 vss {41k*rscale}
Nue6_46 ue6 nbias sue6_46 vss nmos_lvt l=20n nfin=1
Rue6_46 sue6_46 vss {41k*rscale}
Nue6_47 ue6 nbias sue6_47 vss nmos_lvt l=20n nfin=1
Rue6_47 sue6_47 vss {41k*rscale}
Nue6_48 ue6 nbias sue6_48 vss nmos_lvt l=20n nfin=1
Rue6_48 sue6_48 vss {41k*rscale}
Nue6_49 ue6 nbias sue6_49 vss nmos_lvt l=20n nfin=1
Rue6_49 sue6_49 vss {41k*rscale}
Nue6_50 ue6 nbias sue6_50 vss nmos_lvt l=20n nfin=1
Rue6_50 sue6_50 vss {41k*rscale}
Nue6_51 ue6 nbias sue6_51 vss nmos_lvt l=20n nfin=1
Rue6_51 sue6_51 vss {41k*rscale}
Nue6_52 ue6 nbias sue6_52 vss nmos_lvt l=20n nfin=1
Rue6_52 sue6_52 vss {41k*rscale}
Nue6_53 ue6 nbias sue6_53 vss nmos_lvt l=20n nfin=1
Rue6_53 sue6_53 vss {41k*rscale}
Nue6_54 ue6 nbias sue6_54 vss nmos_lvt l=20n nfin=1
Rue6_54 sue6_54 vss {41k*rscale}
Nue6_55 ue6 nbias sue6_55 vss nmos_lvt l=20n nfin=1
Rue6_55 sue6_55 vss {41k*rscale}
Nue6_56 ue6 nbias sue6_56 vss nmos_lvt l=20n nfin=1
Rue6_56 sue6_56 vss {41k*rscale}
Nue6_57 ue6 nbias sue6_57 vss nmos_lvt l=20n nfin=1
Rue6_57 sue6_57 vss {41k*rscale}
Nue6_58 ue6 nbias sue6_58 vss nmos_lvt l=20n nfin=1
Rue6_58 sue6_58 vss {41k*rscale}
Nue6_59 ue6 nbias sue6_59 vss nmos_lvt l=20n nfin=1
Rue6_59 sue6_59 vss {41k*rscale}
Nue6_60 ue6 nbias sue6_60 vss nmos_lvt l=20n nfin=1
Rue6_60 sue6_60 vss {41k*rscale}
Nue6_61 ue6 nbias sue6_61 vss nmos_lvt l=20n nfin=1
Rue6_61 sue6_61 vss {41k*rscale}
Nue6_62 ue6 nbias sue6_62 vss nmos_lvt l=20n nfin=1
Rue6_62 sue6_62 vss {41k*rscale}
Nue6_63 ue6 nbias sue6_63 vss nmos_lvt l=20n nfin=1
Rue6_63 sue6_63 vss {41k*rscale}
* bit 5: 32 units
Nue5_0 ue5 nbias sue5_0 vss nmos_lvt l=20n nfin=1
Rue5_0 sue5_0 vss {41k*rscale}
Nue5_1 ue5 nbias sue5_1 vss nmos_lvt l=20n nfin=1
Rue5_1 sue5_1 vss {41k*rscale}
Nue5_2 ue5 nbias sue5_2 vss nmos_lvt l=20n nfin=1
Rue5_2 sue5_2 vss {41k*rscale}
Nue5_3 ue5 nbias sue5_3 vss nmos_lvt l=20n nfin=1
Rue5_3 sue5_3 vss {41k*rscale}
Nue5_4 ue5 nbias sue5_4 vss nmos_lvt l=20n nfin=1
Rue5_4 sue5_4 vss {41k*rscale}
Nue5_5 ue5 nbias sue5_5 vss nmos_lvt l=20n nfin=1
Rue5_5 sue5_5 vss {41k*rscale}
Nue5_6 ue5 nbias sue5_6 vss nmos_lvt l=20n nfin=1
Rue5_6 sue5_6 vss {41k*rscale}
Nue5_7 ue5 nbias sue5_7 vss nmos_lvt l=20n nfin=1
Rue5_7 sue5_7 vss {41k*rscale}
Nue5_8 ue5 nbias sue5_8 vss nmos_lvt l=20n nfin=1
Rue5_8 sue5_8 vss {41k*rscale}
Nue5_9 ue5 nbias sue5_9 vss nmos_lvt l=20n nfin=1
Rue5_9 sue5_9 vss {41k*rscale}
Nue5_10 ue5 nbias sue5_10 vss nmos_lvt l=20n nfin=1
Rue5_10 sue5_10 vss {41k*rscale}
Nue5_11 ue5 nbias sue5_11 vss nmos_lvt l=20n nfin=1
Rue5_11 sue5_11 vss {41k*rscale}
Nue5_12 ue5 nbias sue5_12 vss nmos_lvt l=20n nfin=1
Rue5_12 sue5_12 vss {41k*rscale}
Nue5_13 ue5 nbias sue5_13 vss nmos_lvt l=20n nfin=1
Rue5_13 sue5_13 vss {41k*rscale}
Nue5_14 ue5 nbias sue5_14 vss nmos_lvt l=20n nfin=1
Rue5_14 sue5_14 vss {41k*rscale}
Nue5_15 ue5 nbias sue5_15 vss nmos_lvt l=20n nfin=1
Rue5_15 sue5_15 vss {41k*rscale}
Nue5_16 ue5 nbias sue5_16 vss nmos_lvt l=20n nfin=1
Rue5_16 sue5_16 vss {41k*rscale}
Nue5_17 ue5 nbias sue5_17 vss nmos_lvt l=20n nfin=1
Rue5_17 sue5_17 vss {41k*rscale}
Nue5_18 ue5 nbias sue5_18 vss nmos_lvt l=20n nfin=1
Rue5_18 sue5_18 vss {41k*rscale}
Nue5_19 ue5 nbias sue5_19 vss nmos_lvt l=20n nfin=1
Rue5_19 sue5_19 vss {41k*rscale}
Nue5_20 ue5 nbias sue5_20 vss nmos_lvt l=20n nfin=1
Rue5_20 sue5_20 vss {41k*rscale}
Nue5_21 ue5 nbias sue5_21 vss nmos_lvt l=20n nfin=1
Rue5_21 sue5_21 vss {41k*rscale}
Nue5_22 ue5 nbias sue5_22 vss nmos_lvt l=20n nfin=1
Rue5_22 sue5_22 vss {41k*rscale}
Nue5_23 ue5 nbias sue5_23 vss nmos_lvt l=20n nfin=1
Rue5_23 sue5_23 vss {41k*rscale}
Nue5_24 ue5 nbias sue5_24 vss nmos_lvt l=20n nfin=1
Rue5_24 sue5_24 vss {41k*rscale}
Nue5_25 ue5 nbias sue5_25 vss nmos_lvt l=20n nfin=1
Rue5_25 sue5_25 vss {41k*rscale}
Nue5_26 ue5 nbias sue5_26 vss nmos_lvt l=20n nfin=1
Rue5_26 sue5_26 vss {41k*rscale}
Nue5_27 ue5 nbias sue5_27 vss nmos_lvt l=20n nfin=1
Rue5_27 sue5_27 vss {41k*rscale}
Nue5_28 ue5 nbias sue5_28 vss nmos_lvt l=20n nfin=1
Rue5_28 sue5_28 vss {41k*rscale}
Nue5_29 ue5 nbias sue5_29 vss nmos_lvt l=20n nfin=1
Rue5_29 sue5_29 vss {41k*rscale}
Nue5_30 ue5 nbias sue5_30 vss nmos_lvt l=20n nfin=1
Rue5_30 sue5_30 vss {41k*rscale}
Nue5_31 ue5 nbias sue5_31 vss nmos_lvt l=20n nfin=1
Rue5_31 sue5_31 vss {41k*rscale}
* bit 4: 16 units
Nue4_0 ue4 nbias sue4_0 vss nmos_lvt l=20n nfin=1
Rue4_0 sue4_0 vss {41k*rscale}
Nue4_1 ue4 nbias sue4_1 vss nmos_lvt l=20n nfin=1
Rue4_1 sue4_1 vss {41k*rscale}
Nue4_2 ue4 nbias sue4_2 vss nmos_lvt l=20n nfin=1
Rue4_2 sue4_2 vss {41k*rscale}
Nue4_3 ue4 nbias sue4_3 vss nmos_lvt l=20n nfin=1
Rue4_3 sue4_3 vss {41k*rscale}
Nue4_4 ue4 nbias sue4_4 vss nmos_lvt l=20n nfin=1
Rue4_4 sue4_4 vss {41k*rscale}
Nue4_5 ue4 nbias sue4_5 vss nmos_lvt l=20n nfin=1
Rue4_5 sue4_5 vss {41k*rscale}
Nue4_6 ue4 nbias sue4_6 vss nmos_lvt l=20n nfin=1
Rue4_6 sue4_6 vss {41k*rscale}
Nue4_7 ue4 nbias sue4_7 vss nmos_lvt l=20n nfin=1
Rue4_7 sue4_7 vss {41k*rscale}
Nue4_8 ue4 nbias sue4_8 vss nmos_lvt l=20n nfin=1
Rue4_8 sue4_8 vss {41k*rscale}
Nue4_9 ue4 nbias sue4_9 vss nmos_lvt l=20n nfin=1
Rue4_9 sue4_9 vss {41k*rscale}
Nue4_10 ue4 nbias sue4_10 vss nmos_lvt l=20n nfin=1
Rue4_10 sue4_10 vss {41k*rscale}
Nue4_11 ue4 nbias sue4_11 vss nmos_lvt l=20n nfin=1
Rue4_11 sue4_11 vss {41k*rscale}
Nue4_12 ue4 nbias sue4_12 vss nmos_lvt l=20n nfin=1
Rue4_12 sue4_12 vss {41k*rscale}
Nue4_13 ue4 nbias sue4_13 vss nmos_lvt l=20n nfin=1
Rue4_13 sue4_13 vss {41k*rscale}
Nue4_14 ue4 nbias sue4_14 vss nmos_lvt l=20n nfin=1
Rue4_14 sue4_14 vss {41k*rscale}
Nue4_15 ue4 nbias sue4_15 vss nmos_lvt l=20n nfin=1
Rue4_15 sue4_15 vss {41k*rscale}
* bit 3: 8 units
Nue3_0 ue3 nbias sue3_0 vss nmos_lvt l=20n nfin=1
Rue3_0 sue3_0 vss {41k*rscale}
Nue3_1 ue3 nbias sue3_1 vss nmos_lvt l=20n nfin=1
Rue3_1 sue3_1 vss {41k*rscale}
Nue3_2 ue3 nbias sue3_2 vss nmos_lvt l=20n nfin=1
Rue3_2 sue3_2 vss {41k*rscale}
Nue3_3 ue3 nbias sue3_3 vss nmos_lvt l=20n nfin=1
Rue3_3 sue3_3 vss {41k*rscale}
Nue3_4 ue3 nbias sue3_4 vss nmos_lvt l=20n nfin=1
Rue3_4 sue3_4 vss {41k*rscale}
Nue3_5 ue3 nbias sue3_5 vss nmos_lvt l=20n nfin=1
Rue3_5 sue3_5 vss {41k*rscale}
Nue3_6 ue3 nbias sue3_6 vss nmos_lvt l=20n nfin=1
Rue3_6 sue3_6 vss {41k*rscale}
Nue3_7 ue3 nbias sue3_7 vss nmos_lvt l=20n nfin=1
Rue3_7 sue3_7 vss {41k*rscale}
* bit 2: 4 units
Nue2_0 ue2 nbias sue2_0 vss nmos_lvt l=20n nfin=1
Rue2_0 sue2_0 vss {41k*rscale}
Nue2_1 ue2 nbias sue2_1 vss nmos_lvt l=20n nfin=1
Rue2_1 sue2_1 vss {41k*rscale}
Nue2_2 ue2 nbias sue2_2 vss nmos_lvt l=20n nfin=1
Rue2_2 sue2_2 vss {41k*rscale}
Nue2_3 ue2 nbias sue2_3 vss nmos_lvt l=20n nfin=1
Rue2_3 sue2_3 vss {41k*rscale}
* bit 1: 2 units
Nue1_0 ue1 nbias sue1_0 vss nmos_lvt l=20n nfin=1
Rue1_0 sue1_0 vss {41k*rscale}
Nue1_1 ue1 nbias sue1_1 vss nmos_lvt l=20n nfin=1
Rue1_1 sue1_1 vss {41k*rscale}
* bit 0: 1 unit
Nue0_0 ue0 nbias sue0_0 vss nmos_lvt l=20n nfin=1
Rue0_0 sue0_0 vss {41k*rscale}

* code switches, one fin a unit so every bit sees the same drop
* An off bit still draws its current, through top, so the RC common mode does not move with the code.
None6 ce ton6 ue6 vss nmos_lvt l=20n nfin=64
Nofe6 top toff6 ue6 vss nmos_lvt l=20n nfin=64
None5 ce ton5 ue5 vss nmos_lvt l=20n nfin=32
Nofe5 top toff5 ue5 vss nmos_lvt l=20n nfin=32
None4 ce ton4 ue4 vss nmos_lvt l=20n nfin=16
Nofe4 top toff4 ue4 vss nmos_lvt l=20n nfin=16
None3 ce ton3 ue3 vss nmos_lvt l=20n nfin=8
Nofe3 top toff3 ue3 vss nmos_lvt l=20n nfin=8
None2 ce ton2 ue2 vss nmos_lvt l=20n nfin=4
Nofe2 top toff2 ue2 vss nmos_lvt l=20n nfin=4
None1 ce ton1 ue1 vss nmos_lvt l=20n nfin=2
Nofe1 top toff1 ue1 vss nmos_lvt l=20n nfin=2
None0 ce ton0 ue0 vss nmos_lvt l=20n nfin=1
Nofe0 top toff0 ue0 vss nmos_lvt l=20n nfin=1

* DAC, odd half
* Each unit is one fin on nbias with 41 kohm under its source, about 2.4 uA. The resistor
* sets the current, so a unit's threshold draw moves it by about 10% and no shared
* reference device carries a draw for the whole DAC.
* bit 6: 64 units
Nuo6_0 uo6 nbias suo6_0 vss nmos_lvt l=20n nfin=1
Ruo6_0 suo6_0 vss {41k*rscale}
Nuo6_1 uo6 nbias suo6_1 vss nmos_lvt l=20n nfin=1
Ruo6_1 suo6_1 vss {41k*rscale}
Nuo6_2 uo6 nbias suo6_2 vss nmos_lvt l=20n nfin=1
Ruo6_2 suo6_2 vss {41k*rscale}
Nuo6_3 uo6 nbias suo6_3 vss nmos_lvt l=20n nfin=1
Ruo6_3 suo6_3 vss {41k*rscale}
Nuo6_4 uo6 nbias suo6_4 vss nmos_lvt l=20n nfin=1
Ruo6_4 suo6_4 vss {41k*rscale}
Nuo6_5 uo6 nbias suo6_5 vss nmos_lvt l=20n nfin=1
Ruo6_5 suo6_5 vss {41k*rscale}
Nuo6_6 uo6 nbias suo6_6 vss nmos_lvt l=20n nfin=1
Ruo6_6 suo6_6 vss {41k*rscale}
Nuo6_7 uo6 nbias suo6_7 vss nmos_lvt l=20n nfin=1
Ruo6_7 suo6_7 vss {41k*rscale}
Nuo6_8 uo6 nbias suo6_8 vss nmos_lvt l=20n nfin=1
Ruo6_8 suo6_8 vss {41k*rscale}
Nuo6_9 uo6 nbias suo6_9 vss nmos_lvt l=20n nfin=1
Ruo6_9 suo6_9 vss {41k*rscale}
Nuo6_10 uo6 nbias suo6_10 vss nmos_lvt l=20n nfin=1
Ruo6_10 suo6_10 vss {41k*rscale}
Nuo6_11 uo6 nbias suo6_11 vss nmos_lvt l=20n nfin=1
Ruo6_11 suo6_11 vss {41k*rscale}
Nuo6_12 uo6 nbias suo6_12 vss nmos_lvt l=20n nfin=1
Ruo6_12 suo6_12 vss {41k*rscale}
Nuo6_13 uo6 nbias suo6_13 vss nmos_lvt l=20n nfin=1
Ruo6_13 suo6_13 vss {41k*rscale}
Nuo6_14 uo6 nbias suo6_14 vss nmos_lvt l=20n nfin=1
Ruo6_14 suo6_14 vss {41k*rscale}
Nuo6_15 uo6 nbias suo6_15 vss nmos_lvt l=20n nfin=1
Ruo6_15 suo6_15 vss {41k*rscale}
Nuo6_16 uo6 nbias suo6_16 vss nmos_lvt l=20n nfin=1
Ruo6_16 suo6_16 vss {41k*rscale}
Nuo6_17 uo6 nbias suo6_17 vss nmos_lvt l=20n nfin=1
Ruo6_17 suo6_17 vss {41k*rscale}
Nuo6_18 uo6 nbias suo6_18 vss nmos_lvt l=20n nfin=1
Ruo6_18 suo6_18 vss {41k*rscale}
Nuo6_19 uo6 nbias suo6_19 vss nmos_lvt l=20n nfin=1
Ruo6_19 suo6_19 vss {41k*rscale}
Nuo6_20 uo6 nbias suo6_20 vss nmos_lvt l=20n nfin=1
Ruo6_20 suo6_20 vss {41k*rscale}
Nuo6_21 uo6 nbias suo6_21 vss nmos_lvt l=20n nfin=1
Ruo6_21 suo6_21 vss {41k*rscale}
Nuo6_22 uo6 nbias suo6_22 vss nmos_lvt l=20n nfin=1
Ruo6_22 suo6_22 vss {41k*rscale}
Nuo6_23 uo6 nbias suo6_23 vss nmos_lvt l=20n nfin=1
Ruo6_23 suo6_23 vss {41k*rscale}
Nuo6_24 uo6 nbias suo6_24 vss nmos_lvt l=20n nfin=1
Ruo6_24 suo6_24 vss {41k*rscale}
Nuo6_25 uo6 nbias suo6_25 vss nmos_lvt l=20n nfin=1
Ruo6_25 suo6_25 vss {41k*rscale}
Nuo6_26 uo6 nbias suo6_26 vss nmos_lvt l=20n nfin=1
Ruo6_26 suo6_26 vss {41k*rscale}
Nuo6_27 uo6 nbias suo6_27 vss nmos_lvt l=20n nfin=1
Ruo6_27 suo6_27 vss {41k*rscale}
Nuo6_28 uo6 nbias suo6_28 vss nmos_lvt l=20n nfin=1
Ruo6_28 suo6_28 vss {41k*rscale}
Nuo6_29 uo6 nbias suo6_29 vss nmos_lvt l=20n nfin=1
Ruo6_29 suo6_29 vss {41k*rscale}
Nuo6_30 uo6 nbias suo6_30 vss nmos_lvt l=20n nfin=1
Ruo6_30 suo6_30 vss {41k*rscale}
Nuo6_31 uo6 nbias suo6_31 vss nmos_lvt l=20n nfin=1
Ruo6_31 suo6_31 vss {41k*rscale}
Nuo6_32 uo6 nbias suo6_32 vss nmos_lvt l=20n nfin=1
Ruo6_32 suo6_32 vss {41k*rscale}
Nuo6_33 uo6 nbias suo6_33 vss nmos_lvt l=20n nfin=1
Ruo6_33 suo6_33 vss {41k*rscale}
Nuo6_34 uo6 nbias suo6_34 vss nmos_lvt l=20n nfin=1
Ruo6_34 suo6_34 vss {41k*rscale}
Nuo6_35 uo6 nbias suo6_35 vss nmos_lvt l=20n nfin=1
Ruo6_35 suo6_35 vss {41k*rscale}
Nuo6_36 uo6 nbias suo6_36 vss nmos_lvt l=20n nfin=1
Ruo6_36 suo6_36 vss {41k*rscale}
Nuo6_37 uo6 nbias suo6_37 vss nmos_lvt l=20n nfin=1
Ruo6_37 suo6_37 vss {41k*rscale}
Nuo6_38 uo6 nbias suo6_38 vss nmos_lvt l=20n nfin=1
Ruo6_38 suo6_38 vss {41k*rscale}
Nuo6_39 uo6 nbias suo6_39 vss nmos_lvt l=20n nfin=1
Ruo6_39 suo6_39 vss {41k*rscale}
Nuo6_40 uo6 nbias suo6_40 vss nmos_lvt l=20n nfin=1
Ruo6_40 suo6_40 vss {41k*rscale}
Nuo6_41 uo6 nbias suo6_41 vss nmos_lvt l=20n nfin=1
Ruo6_41 suo6_41 vss {41k*rscale}
Nuo6_42 uo6 nbias suo6_42 vss nmos_lvt l=20n nfin=1
Ruo6_42 suo6_42 vss {41k*rscale}
Nuo6_43 uo6 nbias suo6_43 vss nmos_lvt l=20n nfin=1
Ruo6_43 suo6_43 vss {41k*rscale}
Nuo6_44 uo6 nbias suo6_44 vss nmos_lvt l=20n nfin=1
Ruo6_44 suo6_44 vss {41k*rscale}
Nuo6_45 uo6 nbias suo6_45 vss nmos_lvt l=20n nfin=1
Ruo6_45 suo6_45 vss {41k*rscale}
Nuo6_46 uo6 nbias suo6_46 vss nmos_lvt l=20n nfin=1
Ruo6_46 suo6_46 vss {41k*rscale}
Nuo6_47 uo6 nbias suo6_47 vss nmos_lvt l=20n nfin=1
Ruo6_47 suo6_47 vss {41k*rscale}
Nuo6_48 uo6 nbias suo6_48 vss nmos_lvt l=20n nfin=1
Ruo6_48 suo6_48 vss {41k*rscale}
Nuo6_49 uo6 nbias suo6_49 vss nmos_lvt l=20n nfin=1
Ruo6_49 suo6_49 vss {41k*rscale}
Nuo6_50 uo6 nbias suo6_50 vss nmos_lvt l=20n nfin=1
Ruo6_50 suo6_50 vss {41k*rscale}
Nuo6_51 uo6 nbias suo6_51 vss nmos_lvt l=20n nfin=1
Ruo6_51 suo6_51 vss {41k*rscale}
Nuo6_52 uo6 nbias suo6_52 vss nmos_lvt l=20n nfin=1
Ruo6_52 suo6_52 vss {41k*rscale}
Nuo6_53 uo6 nbias suo6_53 vss nmos_lvt l=20n nfin=1
Ruo6_53 suo6_53 vss {41k*rscale}
Nuo6_54 uo6 nbias suo6_54 vss nmos_lvt l=20n nfin=1
Ruo6_54 suo6_54 vss {41k*rscale}
Nuo6_55 uo6 nbias suo6_55 vss nmos_lvt l=20n nfin=1
Ruo6_55 suo6_55 vss {41k*rscale}
Nuo6_56 uo6 nbias suo6_56 vss nmos_lvt l=20n nfin=1
Ruo6_56 suo6_56 vss {41k*rscale}
Nuo6_57 uo6 nbias suo6_57 vss nmos_lvt l=20n nfin=1
Ruo6_57 suo6_57 vss {41k*rscale}
Nuo6_58 uo6 nbias suo6_58 vss nmos_lvt l=20n nfin=1
Ruo6_58 suo6_58 vss {41k*rscale}
Nuo6_59 uo6 nbias suo6_59 vss nmos_lvt l=20n nfin=1
Ruo6_59 suo6_59 vss {41k*rscale}
Nuo6_60 uo6 nbias suo6_60 vss nmos_lvt l=20n nfin=1
Ruo6_60 suo6_60 vss {41k*rscale}
Nuo6_61 uo6 nbias suo6_61 vss nmos_lvt l=20n nfin=1
Ruo6_61 suo6_61 vss {41k*rscale}
Nuo6_62 uo6 nbias suo6_62 vss nmos_lvt l=20n nfin=1
Ruo6_62 suo6_62 vss {41k*rscale}
Nuo6_63 uo6 nbias suo6_63 vss nmos_lvt l=20n nfin=1
Ruo6_63 suo6_63 vss {41k*rscale}
* bit 5: 32 units
Nuo5_0 uo5 nbias suo5_0 vss nmos_lvt l=20n nfin=1
Ruo5_0 suo5_0 vss {41k*rscale}
Nuo5_1 uo5 nbias suo5_1 vss nmos_lvt l=20n nfin=1
Ruo5_1 suo5_1 vss {41k*rscale}
Nuo5_2 uo5 nbias suo5_2 vss nmos_lvt l=20n nfin=1
Ruo5_2 suo5_2 vss {41k*rscale}
Nuo5_3 uo5 nbias suo5_3 vss nmos_lvt l=20n nfin=1
Ruo5_3 suo5_3 vss {41k*rscale}
Nuo5_4 uo5 nbias suo5_4 vss nmos_lvt l=20n nfin=1
Ruo5_4 suo5_4 vss {41k*rscale}
Nuo5_5 uo5 nbias suo5_5 vss nmos_lvt l=20n nfin=1
Ruo5_5 suo5_5 vss {41k*rscale}
Nuo5_6 uo5 nbias suo5_6 vss nmos_lvt l=20n nfin=1
Ruo5_6 suo5_6 vss {41k*rscale}
Nuo5_7 uo5 nbias suo5_7 vss nmos_lvt l=20n nfin=1
Ruo5_7 suo5_7 vss {41k*rscale}
Nuo5_8 uo5 nbias suo5_8 vss nmos_lvt l=20n nfin=1
Ruo5_8 suo5_8 vss {41k*rscale}
Nuo5_9 uo5 nbias suo5_9 vss nmos_lvt l=20n nfin=1
Ruo5_9 suo5_9 vss {41k*rscale}
Nuo5_10 uo5 nbias suo5_10 vss nmos_lvt l=20n nfin=1
Ruo5_10 suo5_10 vss {41k*rscale}
Nuo5_11 uo5 nbias suo5_11 vss nmos_lvt l=20n nfin=1
Ruo5_11 suo5_11 vss {41k*rscale}
Nuo5_12 uo5 nbias suo5_12 vss nmos_lvt l=20n nfin=1
Ruo5_12 suo5_12 vss {41k*rscale}
Nuo5_13 uo5 nbias suo5_13 vss nmos_lvt l=20n nfin=1
Ruo5_13 suo5_13 vss {41k*rscale}
Nuo5_14 uo5 nbias suo5_14 vss nmos_lvt l=20n nfin=1
Ruo5_14 suo5_14 vss {41k*rscale}
Nuo5_15 uo5 nbias suo5_15 vss nmos_lvt l=20n nfin=1
Ruo5_15 suo5_15 vss {41k*rscale}
Nuo5_16 uo5 nbias suo5_16 vss nmos_lvt l=20n nfin=1
Ruo5_16 suo5_16 vss {41k*rscale}
Nuo5_17 uo5 nbias suo5_17 vss nmos_lvt l=20n nfin=1
Ruo5_17 suo5_17 vss {41k*rscale}
Nuo5_18 uo5 nbias suo5_18 vss nmos_lvt l=20n nfin=1
Ruo5_18 suo5_18 vss {41k*rscale}
Nuo5_19 uo5 nbias suo5_19 vss nmos_lvt l=20n nfin=1
Ruo5_19 suo5_19 vss {41k*rscale}
Nuo5_20 uo5 nbias suo5_20 vss nmos_lvt l=20n nfin=1
Ruo5_20 suo5_20 vss {41k*rscale}
Nuo5_21 uo5 nbias suo5_21 vss nmos_lvt l=20n nfin=1
Ruo5_21 suo5_21 vss {41k*rscale}
Nuo5_22 uo5 nbias suo5_22 vss nmos_lvt l=20n nfin=1
Ruo5_22 suo5_22 vss {41k*rscale}
Nuo5_23 uo5 nbias suo5_23 vss nmos_lvt l=20n nfin=1
Ruo5_23 suo5_23 vss {41k*rscale}
Nuo5_24 uo5 nbias suo5_24 vss nmos_lvt l=20n nfin=1
Ruo5_24 suo5_24 vss {41k*rscale}
Nuo5_25 uo5 nbias suo5_25 vss nmos_lvt l=20n nfin=1
Ruo5_25 suo5_25 vss {41k*rscale}
Nuo5_26 uo5 nbias suo5_26 vss nmos_lvt l=20n nfin=1
Ruo5_26 suo5_26 vss {41k*rscale}
Nuo5_27 uo5 nbias suo5_27 vss nmos_lvt l=20n nfin=1
Ruo5_27 suo5_27 vss {41k*rscale}
Nuo5_28 uo5 nbias suo5_28 vss nmos_lvt l=20n nfin=1
Ruo5_28 suo5_28 vss {41k*rscale}
Nuo5_29 uo5 nbias suo5_29 vss nmos_lvt l=20n nfin=1
Ruo5_29 suo5_29 vss {41k*rscale}
Nuo5_30 uo5 nbias suo5_30 vss nmos_lvt l=20n nfin=1
Ruo5_30 suo5_30 vss {41k*rscale}
Nuo5_31 uo5 nbias suo5_31 vss nmos_lvt l=20n nfin=1
Ruo5_31 suo5_31 vss {41k*rscale}
* bit 4: 16 units
Nuo4_0 uo4 nbias suo4_0 vss nmos_lvt l=20n nfin=1
Ruo4_0 suo4_0 vss {41k*rscale}
Nuo4_1 uo4 nbias suo4_1 vss nmos_lvt l=20n nfin=1
Ruo4_1 suo4_1 vss {41k*rscale}
Nuo4_2 uo4 nbias suo4_2 vss nmos_lvt l=20n nfin=1
Ruo4_2 suo4_2 vss {41k*rscale}
Nuo4_3 uo4 nbias suo4_3 vss nmos_lvt l=20n nfin=1
Ruo4_3 suo4_3 vss {41k*rscale}
Nuo4_4 uo4 nbias suo4_4 vss nmos_lvt l=20n nfin=1
Ruo4_4 suo4_4 vss {41k*rscale}
Nuo4_5 uo4 nbias suo4_5 vss nmos_lvt l=20n nfin=1
Ruo4_5 suo4_5 vss {41k*rscale}
Nuo4_6 uo4 nbias suo4_6 vss nmos_lvt l=20n nfin=1
Ruo4_6 suo4_6 vss {41k*rscale}
Nuo4_7 uo4 nbias suo4_7 vss nmos_lvt l=20n nfin=1
Ruo4_7 suo4_7 vss {41k*rscale}
Nuo4_8 uo4 nbias suo4_8 vss nmos_lvt l=20n nfin=1
Ruo4_8 suo4_8 vss {41k*rscale}
Nuo4_9 uo4 nbias suo4_9 vss nmos_lvt l=20n nfin=1
Ruo4_9 suo4_9 vss {41k*rscale}
Nuo4_10 uo4 nbias suo4_10 vss nmos_lvt l=20n nfin=1
Ruo4_10 suo4_10 vss {41k*rscale}
Nuo4_11 uo4 nbias suo4_11 vss nmos_lvt l=20n nfin=1
Ruo4_11 suo4_11 vss {41k*rscale}
Nuo4_12 uo4 nbias suo4_12 vss nmos_lvt l=20n nfin=1
Ruo4_12 suo4_12 vss {41k*rscale}
Nuo4_13 uo4 nbias suo4_13 vss nmos_lvt l=20n nfin=1
Ruo4_13 suo4_13 vss {41k*rscale}
Nuo4_14 uo4 nbias suo4_14 vss nmos_lvt l=20n nfin=1
Ruo4_14 suo4_14 vss {41k*rscale}
Nuo4_15 uo4 nbias suo4_15 vss nmos_lvt l=20n nfin=1
Ruo4_15 suo4_15 vss {41k*rscale}
* bit 3: 8 units
Nuo3_0 uo3 nbias suo3_0 vss nmos_lvt l=20n nfin=1
Ruo3_0 suo3_0 vss {41k*rscale}
Nuo3_1 uo3 nbias suo3_1 vss nmos_lvt l=20n nfin=1
Ruo3_1 suo3_1 vss {41k*rscale}
Nuo3_2 uo3 nbias suo3_2 vss nmos_lvt l=20n nfin=1
Ruo3_2 suo3_2 vss {41k*rscale}
Nuo3_3 uo3 nbias suo3_3 vss nmos_lvt l=20n nfin=1
Ruo3_3 suo3_3 vss {41k*rscale}
Nuo3_4 uo3 nbias suo3_4 vss nmos_lvt l=20n nfin=1
Ruo3_4 suo3_4 vss {41k*rscale}
Nuo3_5 uo3 nbias suo3_5 vss nmos_lvt l=20n nfin=1
Ruo3_5 suo3_5 vss {41k*rscale}
Nuo3_6 uo3 nbias suo3_6 vss nmos_lvt l=20n nfin=1
Ruo3_6 suo3_6 vss {41k*rscale}
Nuo3_7 uo3 nbias suo3_7 vss nmos_lvt l=20n nfin=1
Ruo3_7 suo3_7 vss {41k*rscale}
* bit 2: 4 units
Nuo2_0 uo2 nbias suo2_0 vss nmos_lvt l=20n nfin=1
Ruo2_0 suo2_0 vss {41k*rscale}
Nuo2_1 uo2 nbias suo2_1 vss nmos_lvt l=20n nfin=1
Ruo2_1 suo2_1 vss {41k*rscale}
Nuo2_2 uo2 nbias suo2_2 vss nmos_lvt l=20n nfin=1
Ruo2_2 suo2_2 vss {41k*rscale}
Nuo2_3 uo2 nbias suo2_3 vss nmos_lvt l=20n nfin=1
Ruo2_3 suo2_3 vss {41k*rscale}
* bit 1: 2 units
Nuo1_0 uo1 nbias suo1_0 vss nmos_lvt l=20n nfin=1
Ruo1_0 suo1_0 vss {41k*rscale}
Nuo1_1 uo1 nbias suo1_1 vss nmos_lvt l=20n nfin=1
Ruo1_1 suo1_1 vss {41k*rscale}
* bit 0: 1 unit
Nuo0_0 uo0 nbias suo0_0 vss nmos_lvt l=20n nfin=1
Ruo0_0 suo0_0 vss {41k*rscale}

* code switches, one fin a unit so every bit sees the same drop
* An off bit still draws its current, through top, so the RC common mode does not move with the code.
Nono6 co ton6 uo6 vss nmos_lvt l=20n nfin=64
Nofo6 top toff6 uo6 vss nmos_lvt l=20n nfin=64
Nono5 co ton5 uo5 vss nmos_lvt l=20n nfin=32
Nofo5 top toff5 uo5 vss nmos_lvt l=20n nfin=32
Nono4 co ton4 uo4 vss nmos_lvt l=20n nfin=16
Nofo4 top toff4 uo4 vss nmos_lvt l=20n nfin=16
Nono3 co ton3 uo3 vss nmos_lvt l=20n nfin=8
Nofo3 top toff3 uo3 vss nmos_lvt l=20n nfin=8
Nono2 co ton2 uo2 vss nmos_lvt l=20n nfin=4
Nofo2 top toff2 uo2 vss nmos_lvt l=20n nfin=4
Nono1 co ton1 uo1 vss nmos_lvt l=20n nfin=2
Nofo1 top toff1 uo1 vss nmos_lvt l=20n nfin=2
Nono0 co ton0 uo0 vss nmos_lvt l=20n nfin=1
Nofo0 top toff0 uo0 vss nmos_lvt l=20n nfin=1

* steering, a decision of 1 pulls ra down and so lowers outp - outn
* 64 fins: 300 uA at about 5 uA a fin, which holds ce and co near 0.3 V for the unit drains
Nsea ra gea ce vss nmos_lvt l=20n nfin=64
Nseb rb geb ce vss nmos_lvt l=20n nfin=64
Nsoa ra goa co vss nmos_lvt l=20n nfin=64
Nsob rb gob co vss nmos_lvt l=20n nfin=64

* RC, 440 ps at tau code 3
* Rtop drops 80 mV at the full 600 uA, which keeps the transconductor gates low enough
* for its drains at the summer output common mode.
Rtop vdd top {126*rscale}
Rra top ra {189*rscale}
Rrb top rb {189*rscale}
Cfa ra vss {1.63p*cscale}
Cfb rb vss {1.63p*cscale}

* time constant trim, 0.1, 0.2 and 0.4 of nominal
* Switch fins scale with the capacitor so each branch has about 20 ps of series RC.
Cta0 ra xa0 {0.2328p*cscale}
Nta0 xa0 tau0 vss vss nmos_lvt l=20n nfin=62
Ctb0 rb xb0 {0.2328p*cscale}
Ntb0 xb0 tau0 vss vss nmos_lvt l=20n nfin=62
Cta1 ra xa1 {0.4656p*cscale}
Nta1 xa1 tau1 vss vss nmos_lvt l=20n nfin=124
Ctb1 rb xb1 {0.4656p*cscale}
Ntb1 xb1 tau1 vss vss nmos_lvt l=20n nfin=124
Cta2 ra xa2 {0.9312p*cscale}
Nta2 xa2 tau2 vss vss nmos_lvt l=20n nfin=248
Ctb2 rb xb2 {0.9312p*cscale}
Ntb2 xb2 tau2 vss vss nmos_lvt l=20n nfin=248

* transconductor into the summer loads
* 24 fins: 5 uA a fin; 12-fin tails: 120 uA a side from nbias
Ngp outn ra sgp vss nmos_lvt l=20n nfin=24
Ngn outp rb sgn vss nmos_lvt l=20n nfin=24
Ngtp sgp nbias vss vss nmos_lvt l=20n nfin=12
Ngtn sgn nbias vss vss nmos_lvt l=20n nfin=12
* Degeneration between split tails keeps the RC swing of +-110 mV in the linear range.
Rgd sgp sgn {1900*rscale}

* wire loads
Cw_dei dei vss {0.15f*wire_all*wire_summer*cscale}
Cw_gea gea vss {0.15f*wire_all*wire_summer*cscale}
Cw_debi debi vss {0.15f*wire_all*wire_summer*cscale}
Cw_geb geb vss {0.15f*wire_all*wire_summer*cscale}
Cw_doi doi vss {0.15f*wire_all*wire_summer*cscale}
Cw_goa goa vss {0.15f*wire_all*wire_summer*cscale}
Cw_dobi dobi vss {0.15f*wire_all*wire_summer*cscale}
Cw_gob gob vss {0.15f*wire_all*wire_summer*cscale}
Cw_toff0 toff0 vss {0.15f*wire_all*wire_summer*cscale}
Cw_ton0 ton0 vss {0.15f*wire_all*wire_summer*cscale}
Cw_toff1 toff1 vss {0.15f*wire_all*wire_summer*cscale}
Cw_ton1 ton1 vss {0.15f*wire_all*wire_summer*cscale}
Cw_toff2 toff2 vss {0.15f*wire_all*wire_summer*cscale}
Cw_ton2 ton2 vss {0.15f*wire_all*wire_summer*cscale}
Cw_toff3 toff3 vss {0.15f*wire_all*wire_summer*cscale}
Cw_ton3 ton3 vss {0.15f*wire_all*wire_summer*cscale}
Cw_toff4 toff4 vss {0.15f*wire_all*wire_summer*cscale}
Cw_ton4 ton4 vss {0.15f*wire_all*wire_summer*cscale}
Cw_toff5 toff5 vss {0.15f*wire_all*wire_summer*cscale}
Cw_ton5 ton5 vss {0.15f*wire_all*wire_summer*cscale}
Cw_toff6 toff6 vss {0.15f*wire_all*wire_summer*cscale}
Cw_ton6 ton6 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue6_0 sue6_0 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue6_1 sue6_1 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue6_2 sue6_2 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue6_3 sue6_3 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue6_4 sue6_4 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue6_5 sue6_5 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue6_6 sue6_6 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue6_7 sue6_7 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue6_8 sue6_8 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue6_9 sue6_9 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue6_10 sue6_10 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue6_11 sue6_11 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue6_12 sue6_12 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue6_13 sue6_13 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue6_14 sue6_14 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue6_15 sue6_15 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue6_16 sue6_16 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue6_17 sue6_17 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue6_18 sue6_18 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue6_19 sue6_19 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue6_20 sue6_20 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue6_21 sue6_21 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue6_22 sue6_22 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue6_23 sue6_23 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue6_24 sue6_24 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue6_25 sue6_25 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue6_26 sue6_26 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue6_27 sue6_27 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue6_28 sue6_28 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue6_29 sue6_29 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue6_30 sue6_30 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue6_31 sue6_31 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue6_32 sue6_32 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue6_33 sue6_33 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue6_34 sue6_34 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue6_35 sue6_35 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue6_36 sue6_36 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue6_37 sue6_37 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue6_38 sue6_38 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue6_39 sue6_39 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue6_40 sue6_40 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue6_41 sue6_41 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue6_42 sue6_42 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue6_43 sue6_43 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue6_44 sue6_44 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue6_45 sue6_45 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue6_46 sue6_46 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue6_47 sue6_47 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue6_48 sue6_48 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue6_49 sue6_49 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue6_50 sue6_50 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue6_51 sue6_51 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue6_52 sue6_52 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue6_53 sue6_53 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue6_54 sue6_54 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue6_55 sue6_55 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue6_56 sue6_56 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue6_57 sue6_57 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue6_58 sue6_58 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue6_59 sue6_59 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue6_60 sue6_60 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue6_61 sue6_61 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue6_62 sue6_62 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue6_63 sue6_63 vss {0.15f*wire_all*wire_summer*cscale}
Cw_ue6 ue6 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue5_0 sue5_0 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue5_1 sue5_1 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue5_2 sue5_2 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue5_3 sue5_3 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue5_4 sue5_4 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue5_5 sue5_5 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue5_6 sue5_6 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue5_7 sue5_7 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue5_8 sue5_8 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue5_9 sue5_9 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue5_10 sue5_10 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue5_11 sue5_11 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue5_12 sue5_12 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue5_13 sue5_13 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue5_14 sue5_14 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue5_15 sue5_15 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue5_16 sue5_16 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue5_17 sue5_17 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue5_18 sue5_18 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue5_19 sue5_19 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue5_20 sue5_20 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue5_21 sue5_21 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue5_22 sue5_22 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue5_23 sue5_23 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue5_24 sue5_24 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue5_25 sue5_25 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue5_26 sue5_26 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue5_27 sue5_27 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue5_28 sue5_28 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue5_29 sue5_29 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue5_30 sue5_30 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue5_31 sue5_31 vss {0.15f*wire_all*wire_summer*cscale}
Cw_ue5 ue5 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue4_0 sue4_0 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue4_1 sue4_1 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue4_2 sue4_2 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue4_3 sue4_3 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue4_4 sue4_4 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue4_5 sue4_5 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue4_6 sue4_6 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue4_7 sue4_7 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue4_8 sue4_8 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue4_9 sue4_9 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue4_10 sue4_10 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue4_11 sue4_11 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue4_12 sue4_12 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue4_13 sue4_13 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue4_14 sue4_14 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue4_15 sue4_15 vss {0.15f*wire_all*wire_summer*cscale}
Cw_ue4 ue4 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue3_0 sue3_0 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue3_1 sue3_1 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue3_2 sue3_2 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue3_3 sue3_3 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue3_4 sue3_4 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue3_5 sue3_5 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue3_6 sue3_6 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue3_7 sue3_7 vss {0.15f*wire_all*wire_summer*cscale}
Cw_ue3 ue3 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue2_0 sue2_0 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue2_1 sue2_1 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue2_2 sue2_2 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue2_3 sue2_3 vss {0.15f*wire_all*wire_summer*cscale}
Cw_ue2 ue2 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue1_0 sue1_0 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue1_1 sue1_1 vss {0.15f*wire_all*wire_summer*cscale}
Cw_ue1 ue1 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sue0_0 sue0_0 vss {0.15f*wire_all*wire_summer*cscale}
Cw_ue0 ue0 vss {0.15f*wire_all*wire_summer*cscale}
Cw_ce ce vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo6_0 suo6_0 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo6_1 suo6_1 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo6_2 suo6_2 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo6_3 suo6_3 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo6_4 suo6_4 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo6_5 suo6_5 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo6_6 suo6_6 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo6_7 suo6_7 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo6_8 suo6_8 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo6_9 suo6_9 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo6_10 suo6_10 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo6_11 suo6_11 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo6_12 suo6_12 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo6_13 suo6_13 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo6_14 suo6_14 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo6_15 suo6_15 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo6_16 suo6_16 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo6_17 suo6_17 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo6_18 suo6_18 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo6_19 suo6_19 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo6_20 suo6_20 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo6_21 suo6_21 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo6_22 suo6_22 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo6_23 suo6_23 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo6_24 suo6_24 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo6_25 suo6_25 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo6_26 suo6_26 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo6_27 suo6_27 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo6_28 suo6_28 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo6_29 suo6_29 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo6_30 suo6_30 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo6_31 suo6_31 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo6_32 suo6_32 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo6_33 suo6_33 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo6_34 suo6_34 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo6_35 suo6_35 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo6_36 suo6_36 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo6_37 suo6_37 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo6_38 suo6_38 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo6_39 suo6_39 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo6_40 suo6_40 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo6_41 suo6_41 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo6_42 suo6_42 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo6_43 suo6_43 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo6_44 suo6_44 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo6_45 suo6_45 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo6_46 suo6_46 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo6_47 suo6_47 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo6_48 suo6_48 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo6_49 suo6_49 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo6_50 suo6_50 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo6_51 suo6_51 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo6_52 suo6_52 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo6_53 suo6_53 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo6_54 suo6_54 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo6_55 suo6_55 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo6_56 suo6_56 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo6_57 suo6_57 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo6_58 suo6_58 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo6_59 suo6_59 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo6_60 suo6_60 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo6_61 suo6_61 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo6_62 suo6_62 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo6_63 suo6_63 vss {0.15f*wire_all*wire_summer*cscale}
Cw_uo6 uo6 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo5_0 suo5_0 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo5_1 suo5_1 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo5_2 suo5_2 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo5_3 suo5_3 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo5_4 suo5_4 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo5_5 suo5_5 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo5_6 suo5_6 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo5_7 suo5_7 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo5_8 suo5_8 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo5_9 suo5_9 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo5_10 suo5_10 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo5_11 suo5_11 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo5_12 suo5_12 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo5_13 suo5_13 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo5_14 suo5_14 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo5_15 suo5_15 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo5_16 suo5_16 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo5_17 suo5_17 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo5_18 suo5_18 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo5_19 suo5_19 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo5_20 suo5_20 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo5_21 suo5_21 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo5_22 suo5_22 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo5_23 suo5_23 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo5_24 suo5_24 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo5_25 suo5_25 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo5_26 suo5_26 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo5_27 suo5_27 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo5_28 suo5_28 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo5_29 suo5_29 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo5_30 suo5_30 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo5_31 suo5_31 vss {0.15f*wire_all*wire_summer*cscale}
Cw_uo5 uo5 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo4_0 suo4_0 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo4_1 suo4_1 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo4_2 suo4_2 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo4_3 suo4_3 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo4_4 suo4_4 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo4_5 suo4_5 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo4_6 suo4_6 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo4_7 suo4_7 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo4_8 suo4_8 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo4_9 suo4_9 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo4_10 suo4_10 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo4_11 suo4_11 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo4_12 suo4_12 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo4_13 suo4_13 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo4_14 suo4_14 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo4_15 suo4_15 vss {0.15f*wire_all*wire_summer*cscale}
Cw_uo4 uo4 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo3_0 suo3_0 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo3_1 suo3_1 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo3_2 suo3_2 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo3_3 suo3_3 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo3_4 suo3_4 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo3_5 suo3_5 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo3_6 suo3_6 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo3_7 suo3_7 vss {0.15f*wire_all*wire_summer*cscale}
Cw_uo3 uo3 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo2_0 suo2_0 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo2_1 suo2_1 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo2_2 suo2_2 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo2_3 suo2_3 vss {0.15f*wire_all*wire_summer*cscale}
Cw_uo2 uo2 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo1_0 suo1_0 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo1_1 suo1_1 vss {0.15f*wire_all*wire_summer*cscale}
Cw_uo1 uo1 vss {0.15f*wire_all*wire_summer*cscale}
Cw_suo0_0 suo0_0 vss {0.15f*wire_all*wire_summer*cscale}
Cw_uo0 uo0 vss {0.15f*wire_all*wire_summer*cscale}
Cw_co co vss {0.15f*wire_all*wire_summer*cscale}
Cw_top top vss {0.15f*wire_all*wire_summer*cscale}
Cw_ra ra vss {0.15f*wire_all*wire_summer*cscale}
Cw_rb rb vss {0.15f*wire_all*wire_summer*cscale}
Cw_xa0 xa0 vss {0.15f*wire_all*wire_summer*cscale}
Cw_xb0 xb0 vss {0.15f*wire_all*wire_summer*cscale}
Cw_xa1 xa1 vss {0.15f*wire_all*wire_summer*cscale}
Cw_xb1 xb1 vss {0.15f*wire_all*wire_summer*cscale}
Cw_xa2 xa2 vss {0.15f*wire_all*wire_summer*cscale}
Cw_xb2 xb2 vss {0.15f*wire_all*wire_summer*cscale}
Cw_sgp sgp vss {0.15f*wire_all*wire_summer*cscale}
Cw_sgn sgn vss {0.15f*wire_all*wire_summer*cscale}
Cw_outp outp vss {0.15f*wire_all*wire_summer*cscale}
Cw_outn outn vss {0.15f*wire_all*wire_summer*cscale}
.ends iir_tap
