.subckt gl_tia VDD VSS IIN RFI TOUT PD PDB PB NB VLS

* INPUT DEVICE
* eight 5.5/0.15 units run about 0.84 mA at V_GS 0.81 V (tt); the replica loop sets TOUT
* Every matched device here is built from single-finger units that gl_replica repeats once:
* the kit's model moves the current of a finger with the finger count.
XMNA TOUT IIN VSS VSS sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58
XMNB TOUT IIN VSS VSS sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58
XMNC TOUT IIN VSS VSS sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58
XMND TOUT IIN VSS VSS sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58
XMNE TOUT IIN VSS VSS sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58
XMNF TOUT IIN VSS VSS sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58
XMNG TOUT IIN VSS VSS sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58
XMNH TOUT IIN VSS VSS sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58

* input device dummies
XMNDL VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58
XMNDR VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58

* LOAD
* twenty 10/0.5 units from PB, about 0.92 mA (tt) for the input device and the pull-down
XMLA TOUT PB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMLB TOUT PB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMLC TOUT PB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMLD TOUT PB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMLE TOUT PB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMLF TOUT PB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMLG TOUT PB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMLH TOUT PB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMLI TOUT PB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMLJ TOUT PB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMLK TOUT PB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMLL TOUT PB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMLM TOUT PB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMLN TOUT PB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMLO TOUT PB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMLP TOUT PB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMLQ TOUT PB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMLR TOUT PB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMLS TOUT PB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMLT TOUT PB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* FEEDBACK RESISTOR
* five 1 kOhm units in series, 1.41 um wide as the generator draws them; RFI is tied to
* IIN one level up, so the loop-gain bench can break the loop there
XRF1 TOUT rf1 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRF2 rf1 rf2 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRF3 rf2 rf3 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRF4 rf3 rf4 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRF5 rf4 RFI VSS sky130_fd_pr__res_high_po w=1.41 l=3.13

* PULL-DOWN
* 5 kOhm holds the loop gain near 11 (stb bench, tt); it carries no current in power-down
XRPD1 TOUT rpd1 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRPD2 rpd1 rpd2 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRPD3 rpd2 rpd3 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRPD4 rpd3 rpd4 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRPD5 rpd4 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=3.13

* LEVEL SHIFT
* The replica loop sets VLS so that the net current into IIN runs from about +91 uA (ss) to
* -56 uA (ff), +24 uA at tt. Both halves are degenerated for noise, about 4kT/R each.
XMLSA IIN VLS LS LS sky130_fd_pr__pfet_01v8 w=22.5 l=0.5 nf=1 ad=6.525 as=6.525 pd=45.58 ps=45.58 ; own well at LS: its |Vt| reaches 1.12 V at ss
XMLSB IIN VLS LS LS sky130_fd_pr__pfet_01v8 w=22.5 l=0.5 nf=1 ad=6.525 as=6.525 pd=45.58 ps=45.58
XMLSC IIN VLS LS LS sky130_fd_pr__pfet_01v8 w=22.5 l=0.5 nf=1 ad=6.525 as=6.525 pd=45.58 ps=45.58
XMLSD IIN VLS LS LS sky130_fd_pr__pfet_01v8 w=22.5 l=0.5 nf=1 ad=6.525 as=6.525 pd=45.58 ps=45.58
XRLS1 LSW rls1 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13 ; 2 kOhm from two Rf units: 124 uA at ss with VLS at 0.11 V
XRLS2 rls1 LS VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
* VLS rests at VSS in power-down, so the source has a switch of its own
XMLSWA LSW PD VDD VDD sky130_fd_pr__pfet_01v8 w=22.5 l=0.25 nf=1 ad=6.525 as=6.525 pd=45.58 ps=45.58 ; 50 to 70 Ohm on, part of the degeneration
XMLSWB LSW PD VDD VDD sky130_fd_pr__pfet_01v8 w=22.5 l=0.25 nf=1 ad=6.525 as=6.525 pd=45.58 ps=45.58
XMLSWC LSW PD VDD VDD sky130_fd_pr__pfet_01v8 w=22.5 l=0.25 nf=1 ad=6.525 as=6.525 pd=45.58 ps=45.58
XMLSWD LSW PD VDD VDD sky130_fd_pr__pfet_01v8 w=22.5 l=0.25 nf=1 ad=6.525 as=6.525 pd=45.58 ps=45.58
XMSKA IIN NB SK VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 33 uA at ss, 44 uA at tt, 59 uA at ff: lvt puts more of NB across RSK, so TOUT reaches the post-amplifier's level at ff without a noisier RSK
XMSKB IIN NB SK VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMSKC IIN NB SK VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMSKD IIN NB SK VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRSK1 SK rsk1 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13 ; 5 kOhm from five Rf units
XRSK2 rsk1 rsk2 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRSK3 rsk2 rsk3 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRSK4 rsk3 rsk4 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRSK5 rsk4 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=3.13

* POWER DOWN
* PB is clamped to VDD and NB and VLS to VSS outside, and the level-shift source is switched
* off, so only TOUT needs a pull-down.
* PDB is not used inside; it stays on the port list of every block.
XMPD TOUT PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends gl_tia
