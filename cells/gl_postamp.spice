.subckt gl_postamp VDD VSS TOUT VPOST PD PDB NB VTUNE PG

* POST-AMPLIFIER
* The switch's on-resistance (about 90 Ohm at tt) is part of the degeneration. L = 0.25 keeps its
* leakage in power-down near 0.1 nA at ff, 85 C, where L = 0.15 leaks about 0.4 uA.
XMSWA SW PD VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.25 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; the four about 90 Ohm on at tt
XMSWB SW PD VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.25 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMSWC SW PD VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.25 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMSWD SW PD VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.25 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XRSA SW S VSS sky130_fd_pr__res_high_po w=5.73 l=4.15 ; two 308 Ohm units in parallel, 154 Ohm
XRSB SW S VSS sky130_fd_pr__res_high_po w=5.73 l=4.15
XMPIA VPOST TOUT S VDD sky130_fd_pr__pfet_01v8 w=22.5 l=0.18 nf=1 ad=6.525 as=6.525 pd=45.58 ps=45.58 ; L 0.18 for output resistance
XMPIB VPOST TOUT S VDD sky130_fd_pr__pfet_01v8 w=22.5 l=0.18 nf=1 ad=6.525 as=6.525 pd=45.58 ps=45.58
XMPIC VPOST TOUT S VDD sky130_fd_pr__pfet_01v8 w=22.5 l=0.18 nf=1 ad=6.525 as=6.525 pd=45.58 ps=45.58
XMPID VPOST TOUT S VDD sky130_fd_pr__pfet_01v8 w=22.5 l=0.18 nf=1 ad=6.525 as=6.525 pd=45.58 ps=45.58

* SINK AND DIVIDER
XMSINKA VPOST NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; half-width NB units, 38 uA in all (tt): a larger sink leaves the post-amplifier in triode at slow transistors, low passives, 1.62 V, 85 C
XMSINKB VPOST NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSINKC VPOST NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSINKD VPOST NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* k = 3/5 from five equal units, Thevenin 1.0 kOhm, about 0.28 mA
XRD1 VPOST DA VSS sky130_fd_pr__res_high_po w=1.41 l=2.4 ; 830 Ohm unit
XRD2 DA G1 VSS sky130_fd_pr__res_high_po w=1.41 l=2.4
XRD3 G1 DB VSS sky130_fd_pr__res_high_po w=1.41 l=2.4
XRD4 DB DC VSS sky130_fd_pr__res_high_po w=1.41 l=2.4
XRD5 DC VSS VSS sky130_fd_pr__res_high_po w=1.41 l=2.4

* GYRATOR
* M1 runs near threshold, so VPOST settles near V_GS(M1)/k
XM1A Y G1 VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 ; about 30 uA, gm1 0.57 mS
XM1B Y G1 VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM1C Y G1 VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM1D Y G1 VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM2A D2 Y VPOST VPOST sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; own n-well on VPOST, about 0.13 mA
XM2B D2 Y VPOST VPOST sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2C D2 Y VPOST VPOST sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2D D2 Y VPOST VPOST sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* M2 drains into four copies of the replica's sense diode: at L = 0.15 its current follows V_SD,
* and the replica holds the main device only when both drains sit at the same level
XMD2A D2 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMD2B D2 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMD2C D2 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMD2D D2 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* R_Y, 3.3 kOhm from four divider units, sets k*gm1*R_Y near 1.1 (tt)
XRY1 Y YR1 VSS sky130_fd_pr__res_high_po w=1.41 l=2.4
XRY2 YR1 YR2 VSS sky130_fd_pr__res_high_po w=1.41 l=2.4
XRY3 YR2 YR3 VSS sky130_fd_pr__res_high_po w=1.41 l=2.4
XRY4 YR3 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=2.4
* C_Y is a PMOS gate to VDD so that it stays in inversion with Y near 0.2 V
XMCY VDD Y VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1.6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 ; Y holds about 160 fF in all (C_Y, M2's gate, the drains, the wiring), zero near 375 MHz (model bench, tt)
XMIYA Y PG VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; I_Y, 2.4 times the reference
XMIYB Y PG VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMIYC Y PG VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMIYD Y PG VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Y CURRENT REFERENCE AND TRIM
* A PMOS diode needs an NMOS sink, so the reference is an NB unit plus the trim. PG also
* feeds the replica's I_Y.
XMPG PG PG VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; wide so PG leaves headroom for the trim device
XMREF PG NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; NB unit, 20 uA
* VTUNE sees a gate only
XMTUNE PG VTUNE T VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt keeps the trim linear down to 0.6 V
XRT T TB VSS sky130_fd_pr__res_high_po w=0.35 l=18 ; 18.9 kOhm, I_Y -29 % to +33 % over 0.6 to 1.2 V
XMTSW TB PDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; opens the trim branch in power-down

* POWER-DOWN
XMCLP PG PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror gate to VDD
XMPDV VPOST PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPDY Y PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends gl_postamp
