.subckt gl_bias VDD VSS PD PDB NB PB VLS

* POWER-DOWN INVERTER
XMINVP PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the pfet clamps
XMINVN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* BETA-MULTIPLIER CORE
* Units match the NB and PB reference devices, so the output mirrors copy 20 uA a unit.
XMCN1 VN VN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; NB unit, diode
XMCN2A VP VN SRC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; K = 4 units
XMCN2B VP VN SRC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN2C VP VN SRC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN2D VP VN SRC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRCORE SRC VSS VSS sky130_fd_pr__res_high_po w=1 l=12.6 ; about 4.5 kOhm, sets 20 uA
XMCP3 VP VP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; PB unit, diode
XMCP4 VN VP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; PB unit

* START-UP
* The pull-up is gated by PD itself, so nothing stands in power-down. The injector
* sinks from VP to VSS: returning it to VN instead locks VN and VP together near 0.6 V at ss.
XMSUP X PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, about 1 uA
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

* VLS REFERENCE
XMLSA VLSC VN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two NB units, 40 uA
XMLSB VLSC VN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLST VLSC VN VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.5 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 ; trim, V_DS only 0.22 V
XMLSD VLSC VLSC LSS VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; ILS replica
XRLS VDD LSS VSS sky130_fd_pr__res_high_po w=1 l=14 ; ILS replica, about 5 kOhm

* LINE FILTERS
* RC corners near 10 MHz (VLS 17 MHz) with the stated loads. A 5 MHz corner alone takes
* 147 ns to settle within 1 % and would not meet the 150 ns wake.
XRNB NBC NB VSS sky130_fd_pr__res_high_po w=1 l=45 ; about 15 kOhm, NB load up to 0.5 pF
XCNB VSS NB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; about 0.6 pF
XRPB PBC PB VSS sky130_fd_pr__res_high_po w=1 l=22 ; about 7.5 kOhm, PB load up to 1.5 pF
XCPB VDD PB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; about 0.5 pF
XRLSF VLSC VLS VSS sky130_fd_pr__res_high_po w=1 l=60 ; about 20 kOhm, VLS load about 10 fF
XCLS VDD VLS VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=5 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 ; about 0.44 pF

* LINE CLAMPS
XMCLNB1 NBC PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCLNB2 NB PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCLPB1 PBC PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCLPB2 PB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCLLS1 VLSC PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCLLS2 VLS PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends gl_bias
