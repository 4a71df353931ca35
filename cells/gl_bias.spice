.subckt gl_bias VDD VSS PD PDB NB PB

* POWER-DOWN INVERTER
XMINVP PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the pfet clamps
XMINVN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* BETA-MULTIPLIER CORE
* Eight cores in parallel: the same current density, so the units below still copy 20 uA, and
* about 2.8 times less relative current noise on NB and PB, which reach the input through every
* current source.
XMCN1_1 VN VN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; NB units, diode
XMCN1_2 VN VN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN1_3 VN VN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN1_4 VN VN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN1_5 VN VN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN1_6 VN VN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN1_7 VN VN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN1_8 VN VN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN2_1 VP VN SRC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; K of 4
XMCN2_2 VP VN SRC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN2_3 VP VN SRC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN2_4 VP VN SRC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN2_5 VP VN SRC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN2_6 VP VN SRC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN2_7 VP VN SRC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN2_8 VP VN SRC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN2_9 VP VN SRC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN2_10 VP VN SRC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN2_11 VP VN SRC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN2_12 VP VN SRC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN2_13 VP VN SRC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN2_14 VP VN SRC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN2_15 VP VN SRC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN2_16 VP VN SRC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN2_17 VP VN SRC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN2_18 VP VN SRC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN2_19 VP VN SRC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN2_20 VP VN SRC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN2_21 VP VN SRC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN2_22 VP VN SRC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN2_23 VP VN SRC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN2_24 VP VN SRC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN2_25 VP VN SRC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN2_26 VP VN SRC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN2_27 VP VN SRC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN2_28 VP VN SRC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN2_29 VP VN SRC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN2_30 VP VN SRC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN2_31 VP VN SRC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN2_32 VP VN SRC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Four 1.41 um and four 0.69 um units: their width and end terms move oppositely over the
* corners, so together they keep the undrawable w=1, l=12.6 (4.47, 4.90, 3.98 kOhm a unit at tt,
* ss, ff) within 0.1 %: 4.47, 4.89, 3.98. All 1.41 um gave 4.91 kOhm at ss and 3.97 at ff, 0.6 %
* more current at ff and 0.1 nA more noise at the ff crossing (Design failures).
XRCORE1 SRC VSS VSS sky130_fd_pr__res_high_po w=1.41 l=18.21 ; 4.47 kOhm each, 20 uA a core
XRCORE2 SRC VSS VSS sky130_fd_pr__res_high_po w=1.41 l=18.21
XRCORE3 SRC VSS VSS sky130_fd_pr__res_high_po w=1.41 l=18.21
XRCORE4 SRC VSS VSS sky130_fd_pr__res_high_po w=1.41 l=18.21
XRCORE5 SRC VSS VSS sky130_fd_pr__res_high_po w=0.69 l=8.38 ; 4.47 kOhm each
XRCORE6 SRC VSS VSS sky130_fd_pr__res_high_po w=0.69 l=8.38
XRCORE7 SRC VSS VSS sky130_fd_pr__res_high_po w=0.69 l=8.38
XRCORE8 SRC VSS VSS sky130_fd_pr__res_high_po w=0.69 l=8.38
XMCP3_1 VP VP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; PB units, diode
XMCP3_2 VP VP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCP3_3 VP VP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCP3_4 VP VP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCP3_5 VP VP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCP3_6 VP VP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCP3_7 VP VP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCP3_8 VP VP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCP4_1 VN VP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCP4_2 VN VP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCP4_3 VN VP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCP4_4 VN VP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCP4_5 VN VP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCP4_6 VN VP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCP4_7 VN VP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCP4_8 VN VP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Dummies at the ends of the drawn rows: ten NB units, six PB units
XMCND1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCND2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCND3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCND4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCND5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCND6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCND7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCND8 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCND9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCND10 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCPD1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCPD2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCPD3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCPD4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCPD5 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCPD6 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* START-UP
* The pull-up is gated by PD itself, so nothing stands in power-down. The injector
* sinks from VP to VSS: returning it to VN instead locks VN and VP together near 0.6 V at ss.
XMSUP X PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, about 1.4 uA at tt
XMSDET X VN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls X low once the core runs, carrying the pull-up's 1.4 uA
XMSINJ VP X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; injector, pulls the pfet gates
XMSCLR X PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CORE CLAMPS
XMCLN VN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCLP VP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NB REFERENCE
* Each reference runs k units at k times 20 uA: same voltage, k times the slew into its filter.
XMNBSA NBC VP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; two PB units, 40 uA
XMNBSB NBC VP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNBDA NBC NBC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two NB units, diode
XMNBDB NBC NBC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PB REFERENCE
XMPBSA PBC VN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; three NB units, 60 uA
XMPBSB PBC VN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPBSC PBC VN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPBST PBC VN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; trim, V_DS 0.58 V against 0.83 V
XMPBDA PBC PBC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; three PB units, diode, fast into 1.5 pF
XMPBDB PBC PBC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPBDC PBC PBC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* LINE FILTERS
* With their gate loads (estimated from gate area) NB's corner sits near 4 MHz, for noise, and
* PB's near 12 MHz, so that the TIA loads settle before the replica loop takes VLS over.
* Alone at tt, ss, ff: RNB 29.6, 32.3, 26.5 kOhm (the undrawable w=1, l=90: 29.6, 32.4, 26.4);
* RPB 7.52, 8.21, 6.73 kOhm (w=1, l=22: 7.53, 8.24, 6.70). Both carry no DC current: 0.69 um, least area.
* Each is drawn as units in series: RNB five, from a top pad to a bottom pad beside C_NB, RPB
* two, both ends on top pads; the units are shorter than a fifth and a half of one long resistor
* by their end terms.
XRNB1 NBC NBF1 VSS sky130_fd_pr__res_high_po w=0.69 l=11.46 ; 29.6 kOhm in five, NB load about 0.75 pF
XRNB2 NBF1 NBF2 VSS sky130_fd_pr__res_high_po w=0.69 l=11.46
XRNB3 NBF2 NBF3 VSS sky130_fd_pr__res_high_po w=0.69 l=11.46
XRNB4 NBF3 NBF4 VSS sky130_fd_pr__res_high_po w=0.69 l=11.46
XRNB5 NBF4 NB VSS sky130_fd_pr__res_high_po w=0.69 l=11.46
* The capacitors are two fingers of 8 um, not four of 4: half the poly ends, whose fringe loads
* the line (C_NB's four fingers alone put 12 fF more on NB)
XCNB VSS NB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=3.8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; about 0.46 pF: the drawn blocks and wiring put about 0.12 pF more on NB, which 5 um of length had cost the ff wake 24 ns
XRPB1 PBC PBF1 VSS sky130_fd_pr__res_high_po w=0.69 l=6.87 ; 7.52 kOhm in two, PB load about 1 pF
XRPB2 PBF1 PB VSS sky130_fd_pr__res_high_po w=0.69 l=6.87
XCPB VDD PB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; about 0.5 pF

* LINE CLAMPS
XMCLNB1 NBC PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCLNB2 NB PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCLPB1 PBC PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCLPB2 PB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends gl_bias
