.subckt gl_dcr VDD VSS PD PDB NB PB TOUT RT VLSO VLSF IIN VDC

* LIGHT SOURCE
* Light only pulls current out of IIN, so a source of its own gives it back and carries only
* the light's current: at ss the main level shift already sits near the bottom of its VLS
* range. Four 4/0.5 units take the 55 uA of 50 uA ambient and the pattern's mean at ss (light
* bench); short, for the least drain capacitance on IIN, where 8/1 units cost the ff bandwidth
* 1.4 % (model bench at ff).
XMDSA IIN VDC DS VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDSB IIN VDC DS VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDSC IIN VDC DS VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDSD IIN VDC DS VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDSW DS PD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* INPUT FILTERS
* 38 kOhm into the pair's gate keeps the pair off TOUT at the signal's frequencies; with the
* TOUT side's wide gate the pole sits near 30 MHz, the fast loop's second pole (the Miller zero
* below pays for it)
XRIA1 TOUT ria VSS sky130_fd_pr__res_high_po w=0.35 l=18 ; 18.9 kOhm unit
XRIA2 ria GA VSS sky130_fd_pr__res_high_po w=0.35 l=18
XRIB1 RT rib VSS sky130_fd_pr__res_high_po w=0.35 l=18
XRIB2 rib GB VSS sky130_fd_pr__res_high_po w=0.35 l=18

* TRANSCONDUCTOR
* One pair and one mirror in both modes. PMOS, since TOUT sits at 0.31 V at ss; wide, so that
* the pair stays near weak inversion and leaves its tail some room there. The TOUT side is three
* times wider, so that the loop rests off until TOUT stands well above RT (designed for about
* 37 mV, four sigma of the main path's offset against the replica and of the pair's own; drawn,
* the light source returns 6.3 to 10.2 uA of 20 uA of light, block row dcr_source), so that no
* dark receiver turns the light source on. The second stage swings VDC up to VDD, which the pair's
* own output cannot reach, so the light source turns fully off in the dark.
* 5/0.5 units, drawn interleaved (B B B A A B B B) between two dummies: XMA is two, XMB six
XMAA VO GB PS VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMAB VO GB PS VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMBA DB GA PS VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMBB DB GA PS VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMBC DB GA PS VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMBD DB GA PS VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMBE DB GA PS VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMBF DB GA PS VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMDPL DB VDD DB VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; dummies, off, on DB
XMDPR DB VDD DB VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMDB DB DB NS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOB VO DB NS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2 VDC VO VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML2A VDC PB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two tail units, 4 uA
XML2B VDC PB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* slow tail: a long stack on PB, some nA, which sets the slow mode's crossing
XMTS1 PS PB ts1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=13 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTS2 ts1 PB ts2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=13 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTS3 ts2 PB ts3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=13 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTS4 ts3 PB ts4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=13 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTS5 ts4 PB ts5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=13 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTS6 ts5 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=13 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* fast tail: one 10/1.2 unit on PF (about 3 uA at tt) while the loop acquires. PB's overdrive would
* need 0.25 V under the pair, which has about 0.15 V at tt, so the fast tail and the detector's
* reference take a line of their own in weak inversion.
XMTFA PS PF TF VDD sky130_fd_pr__pfet_01v8 w=10 l=1.2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMSWF TF FB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* TF to VSS in the slow mode, so that the detector's reference is off for certain and the copy
* holds INS high: left floating, TF could leak up through the switch to the copy's few nA
XMTFC TF FB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPFD PF PF VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1.2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPFN PF NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; an eighth of an NB unit

* LOOP CAPACITOR
* Miller, from VDC back to VO, about 3 pF: the slow tail puts the loop's crossing, the signal
* path's low corner, at 11 to 59 kHz on 20 to 50 uA of light (stb_dcr bench, five corners). PMOS
* gates in a well of their own on VDC, so that they sit in inversion in the dark and in
* accumulation when lit. The zero's 38 kOhm, against the second stage's 1/gm of about 20 kOhm,
* gives the fast mode its margin (109 deg or more at 50 uA, drawn).
XRZA VO rz VSS sky130_fd_pr__res_high_po w=0.35 l=18
XRZB rz VOZ VSS sky130_fd_pr__res_high_po w=0.35 l=18
XCMA VDC VOZ VDC VDC sky130_fd_pr__pfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCMB VDC VOZ VDC VDC sky130_fd_pr__pfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCMC VDC VOZ VDC VDC sky130_fd_pr__pfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCMD VDC VOZ VDC VDC sky130_fd_pr__pfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCME VDC VOZ VDC VDC sky130_fd_pr__pfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCMF VDC VOZ VDC VDC sky130_fd_pr__pfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCMG VDC VOZ VDC VDC sky130_fd_pr__pfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCMH VDC VOZ VDC VDC sky130_fd_pr__pfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* VLS FILTER
* The main level shift takes the replica's VLS through 9 kOhm and about 2 pF of gate
* capacitance, near 8 MHz, as the MIM capacitor did: the replica's loop settles the wake, and a
* slower filter here lengthens it at ff.
XRVF VLSO VLSF VSS sky130_fd_pr__res_high_po w=0.35 l=8.55 ; about 9 kOhm
* VLSF runs from 0.13 V (ss) to 1.23 V (ff), so half the gate area goes to each rail
XCVNA VSS VLSF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCVNB VSS VLSF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCVPA VDD VLSF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCVPB VDD VLSF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* LEVEL DETECTOR
* A copy of the TOUT side against 0.3 of a fast-tail unit, which runs about a fifth hotter than
* the one under the pair (0.36 of the tail): it wins while TOUT is no more than about 15 mV above
* the pair's balance, which holds at the end of a lit acquisition and at once in the dark. The
* reference shares the fast tail's switch, so that in the slow mode the copy wins and INS holds
* the latch cleared.
XMXB XB DB NS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRB XB PF TF VDD sky130_fd_pr__pfet_01v8 w=3 l=1.2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* INS = NOR(XB, BOFF). Its pull-up is weak and loaded, about 0.2 us, so that the acquisition
* ends only once the replica has settled too; it is a filter on the detector, and any pass out
* of the window restarts it.
XMIP1 ins1 XB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP2 INS BOFF ins1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN1 INS XB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN2 INS BOFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCINS VSS INS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; about 0.2 pF

* BIAS-OFF DETECTOR
* high while NB is down: in power-down and until the bias has started, at power-up too
XMBON BOFF NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBOP BOFF NB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* MODE LATCH
* F high is the fast mode. PD or BOFF sets it, INS clears it: F = NOR(INS, FB),
* FB = NOR(PD, BOFF, F).
XMFP1 f1 INS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFP2 F FB f1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFN1 F INS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFN2 F FB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGP1 g1 PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGP2 g2 BOFF g1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGP3 FB F g2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGN1 FB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGN2 FB BOFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGN3 FB F VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* POWER-DOWN
* TOUT and RT rest at VSS, so the pair is fully on: VO goes to VSS and the mirror's common
* source opens, so nothing conducts, and VDC is held at VDD with the light source's switch open.
* PB, NB and VLS are clamped outside.
XMCLD VDC PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCLO VO PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNS NS PDB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; a few mV at the fast tail's current
XMCLX XB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends gl_dcr
