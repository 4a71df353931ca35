.subckt gl_replica VDD VSS PD PDB NB PB PG VLSO VLS RT

* REPLICA TIA
* one of each unit that gl_tia repeats four times
XMNA RT RI VSS VSS sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58
XMNB RT RI VSS VSS sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58
* input device dummies, as gl_tia's
XMNDL VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58
XMNDR VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58
XMLA RT PB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMLB RT PB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMLC RT PB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMLD RT PB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMLE RT PB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Rf and the pull-down times four, from the same 1 kOhm units
XRF1 RT rf1 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRF2 rf1 rf2 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRF3 rf2 rf3 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRF4 rf3 rf4 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRF5 rf4 rf5 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRF6 rf5 rf6 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRF7 rf6 rf7 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRF8 rf7 rf8 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRF9 rf8 rf9 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRF10 rf9 rf10 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRF11 rf10 rf11 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRF12 rf11 rf12 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRF13 rf12 rf13 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRF14 rf13 rf14 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRF15 rf14 rf15 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRF16 rf15 rf16 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRF17 rf16 rf17 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRF18 rf17 rf18 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRF19 rf18 rf19 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRF20 rf19 RI VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRPD1 RT rpd1 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRPD2 rpd1 rpd2 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRPD3 rpd2 rpd3 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRPD4 rpd3 rpd4 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRPD5 rpd4 rpd5 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRPD6 rpd5 rpd6 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRPD7 rpd6 rpd7 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRPD8 rpd7 rpd8 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRPD9 rpd8 rpd9 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRPD10 rpd9 rpd10 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRPD11 rpd10 rpd11 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRPD12 rpd11 rpd12 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRPD13 rpd12 rpd13 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRPD14 rpd13 rpd14 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRPD15 rpd14 rpd15 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRPD16 rpd15 rpd16 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRPD17 rpd16 rpd17 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRPD18 rpd17 rpd18 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRPD19 rpd18 rpd19 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRPD20 rpd19 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XMTPD RT PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* REPLICA LEVEL SHIFT
XMLS RI VLS LSR LSR sky130_fd_pr__pfet_01v8 w=22.5 l=0.5 nf=1 ad=6.525 as=6.525 pd=45.58 ps=45.58
XRLS1 LSWR rls1 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRLS2 rls1 rls2 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRLS3 rls2 rls3 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRLS4 rls3 rls4 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRLS5 rls4 rls5 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRLS6 rls5 rls6 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRLS7 rls6 rls7 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRLS8 rls7 LSR VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XMLSW LSWR PD VDD VDD sky130_fd_pr__pfet_01v8 w=22.5 l=0.25 nf=1 ad=6.525 as=6.525 pd=45.58 ps=45.58
XMSK RI NB SKR VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRSK1 SKR rsk1 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRSK2 rsk1 rsk2 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRSK3 rsk2 rsk3 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRSK4 rsk3 rsk4 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRSK5 rsk4 rsk5 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRSK6 rsk5 rsk6 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRSK7 rsk6 rsk7 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRSK8 rsk7 rsk8 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRSK9 rsk8 rsk9 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRSK10 rsk9 rsk10 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRSK11 rsk10 rsk11 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRSK12 rsk11 rsk12 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRSK13 rsk12 rsk13 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRSK14 rsk13 rsk14 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRSK15 rsk14 rsk15 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRSK16 rsk15 rsk16 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRSK17 rsk16 rsk17 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRSK18 rsk17 rsk18 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRSK19 rsk18 rsk19 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XRSK20 rsk19 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=3.13

* REPLICA POST-AMPLIFIER
XMSW SWR PD VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.25 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XRS1 SWR SR1 VSS sky130_fd_pr__res_high_po w=5.73 l=4.15 ; Rs times four: the two units in series
XRS2 SR1 SR VSS sky130_fd_pr__res_high_po w=5.73 l=4.15
XMPI VPR RT SR VDD sky130_fd_pr__pfet_01v8 w=22.5 l=0.18 nf=1 ad=6.525 as=6.525 pd=45.58 ps=45.58
XMSINK VPR NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRDA1 VPR rda1 VSS sky130_fd_pr__res_high_po w=1.41 l=2.4 ; divider times four, k of 3/5
XRDA2 rda1 rda2 VSS sky130_fd_pr__res_high_po w=1.41 l=2.4
XRDA3 rda2 rda3 VSS sky130_fd_pr__res_high_po w=1.41 l=2.4
XRDA4 rda3 rda4 VSS sky130_fd_pr__res_high_po w=1.41 l=2.4
XRDA5 rda4 rda5 VSS sky130_fd_pr__res_high_po w=1.41 l=2.4
XRDA6 rda5 rda6 VSS sky130_fd_pr__res_high_po w=1.41 l=2.4
XRDA7 rda6 rda7 VSS sky130_fd_pr__res_high_po w=1.41 l=2.4
XRDA8 rda7 G1R VSS sky130_fd_pr__res_high_po w=1.41 l=2.4
XRDB1 G1R rdb1 VSS sky130_fd_pr__res_high_po w=1.41 l=2.4
XRDB2 rdb1 rdb2 VSS sky130_fd_pr__res_high_po w=1.41 l=2.4
XRDB3 rdb2 rdb3 VSS sky130_fd_pr__res_high_po w=1.41 l=2.4
XRDB4 rdb3 rdb4 VSS sky130_fd_pr__res_high_po w=1.41 l=2.4
XRDB5 rdb4 rdb5 VSS sky130_fd_pr__res_high_po w=1.41 l=2.4
XRDB6 rdb5 rdb6 VSS sky130_fd_pr__res_high_po w=1.41 l=2.4
XRDB7 rdb6 rdb7 VSS sky130_fd_pr__res_high_po w=1.41 l=2.4
XRDB8 rdb7 rdb8 VSS sky130_fd_pr__res_high_po w=1.41 l=2.4
XRDB9 rdb8 rdb9 VSS sky130_fd_pr__res_high_po w=1.41 l=2.4
XRDB10 rdb9 rdb10 VSS sky130_fd_pr__res_high_po w=1.41 l=2.4
XRDB11 rdb10 rdb11 VSS sky130_fd_pr__res_high_po w=1.41 l=2.4
XRDB12 rdb11 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=2.4
XM1 YR G1R VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM2 D2 YR VPR VPR sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drains into the sense diode
XRY1 YR ry1 VSS sky130_fd_pr__res_high_po w=1.41 l=2.4 ; R_Y times four
XRY2 ry1 ry2 VSS sky130_fd_pr__res_high_po w=1.41 l=2.4
XRY3 ry2 ry3 VSS sky130_fd_pr__res_high_po w=1.41 l=2.4
XRY4 ry3 ry4 VSS sky130_fd_pr__res_high_po w=1.41 l=2.4
XRY5 ry4 ry5 VSS sky130_fd_pr__res_high_po w=1.41 l=2.4
XRY6 ry5 ry6 VSS sky130_fd_pr__res_high_po w=1.41 l=2.4
XRY7 ry6 ry7 VSS sky130_fd_pr__res_high_po w=1.41 l=2.4
XRY8 ry7 ry8 VSS sky130_fd_pr__res_high_po w=1.41 l=2.4
XRY9 ry8 ry9 VSS sky130_fd_pr__res_high_po w=1.41 l=2.4
XRY10 ry9 ry10 VSS sky130_fd_pr__res_high_po w=1.41 l=2.4
XRY11 ry10 ry11 VSS sky130_fd_pr__res_high_po w=1.41 l=2.4
XRY12 ry11 ry12 VSS sky130_fd_pr__res_high_po w=1.41 l=2.4
XRY13 ry12 ry13 VSS sky130_fd_pr__res_high_po w=1.41 l=2.4
XRY14 ry13 ry14 VSS sky130_fd_pr__res_high_po w=1.41 l=2.4
XRY15 ry14 ry15 VSS sky130_fd_pr__res_high_po w=1.41 l=2.4
XRY16 ry15 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=2.4
XMCY VDD YR VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1.6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMIY YR PG VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPDV VPR PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPDY YR PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* M2 CURRENT SENSE
* The loop holds I_M2r at 1.6 NB units: the up mirror copies 20/8 of it against four NB units
* into VLSO, which integrates the difference. VLSO starts at VSS after power-down with both
* level-shift sources fully on, so the replica's M2 starts far above its target and its own
* excess current slews VLSO up; no reference or timed pulse is needed.
XMDA D2 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; eight 2/0.5 units, V_GS near 0.7 V
XMDB D2 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDC D2 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDD D2 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDE D2 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDF D2 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDG D2 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDH D2 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXA PU D2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 20/8 of I_M2r
XMXB PU D2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXC PU D2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXD PU D2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXE PU D2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXF PU D2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXG PU D2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXH PU D2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXI PU D2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXJ PU D2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXK PU D2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXL PU D2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXM PU D2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXN PU D2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXO PU D2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXP PU D2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXQ PU D2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXR PU D2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXS PU D2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXT PU D2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPU PU PU VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMUP VLSO PU VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; pulls VLSO up
* sense mirror dummies, one each end of the diode and up-mirror row
XMDML VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDMR VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDNA VLSO NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; four NB units pull VLSO down
XMDNB VLSO NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDNC VLSO NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDND VLSO NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BIAS-READY HOLD
* VLSO is held at VSS until NB is nearly up: while the bias still settles, the TIA load and the
* replica's I_Y (PG follows NB) lag, so the replica's M2 runs above its target and would wind
* VLSO up past the level where the sources turn off, from where the loop returns slowly. A
* ratioed inverter on NB releases it, at a PD edge and at power-up alike.
XMRDN RDY NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; regular Vt and weak: trips at NB 0.66 to 0.72 V, 0.09 to 0.2 V under NB's final value, as NB's Vt tracks; RDY then sits under 26 mV
XMRDP RDY NB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, under 0.4 uA once NB is up
XMRCL VLSO RDY VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LOOP CAPACITOR
* One node carries the loop's only slow pole and drives VLS: 4.7 (ss) to 6.4 pF (tt) by the .op's
* gate capacitance keeps its kT/C noise on the level-shift gates under 30 uV. VLSO runs from
* 0.13 V (ss) to 1.23 V (ff), so half the gate area goes to each rail and one half is always in
* inversion.
XCCNA VSS VLSO VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCCNB VSS VLSO VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCCNC VSS VLSO VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCCND VSS VLSO VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCCNE VSS VLSO VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCCPA VDD VLSO VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCCPB VDD VLSO VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCCPC VDD VLSO VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCCPD VDD VLSO VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCCPE VDD VLSO VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* PG FILTER
* PG carries the I_Y reference's noise to both mirrors, so it gets a gate capacitor to VDD.
XCPGA VDD PG VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=6 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; four units, 0.35 pF each at V_SG 1.05 (ff) to 1.21 V (ss)
XCPGB VDD PG VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=6 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCPGC VDD PG VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=6 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCPGD VDD PG VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=6 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* POWER-DOWN
XMCLC VLSO PD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCLU PU PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends gl_replica
