.subckt gl_buffer VDD VSS VPOST OUT PD PDB NB

* FOLLOWER
* The body sits at VSS: V_SB = OUT costs about 0.1 of gain and puts OUT near VPOST - 0.79 V.
* Drawn as four pairs of fingers, OUT between two VDD columns, among the tail's fingers: the
* junctions are the drawn ones, four columns on OUT and eight on VDD.
XMSF VDD VPOST OUT VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.3 nf=8 ad=11.6 as=5.8 pd=84.64 ps=42.32 ; gm about 7 mS, L 0.3 or more for leakage

* TAIL
* Drawn as 8, 16 and 8 fingers in each of two rows: 32 drain columns on OUT, 38 on TAILS.
XMTAIL OUT NB TAILS VSS sky130_fd_pr__nfet_01v8 w=128 l=0.5 nf=64 ad=18.56 as=22.04 pd=146.56 ps=174.04 ; 64 NB units, 0.73 mA (tt, wake bench .op) after degeneration
* Four units of the widest drawable width in parallel. Alone at tt, ss, ff the four give 53.6,
* 59.4, 47.2 Ohm (the undrawable w=20, l=2: 53.6, 59.6, 47.2).
XRTAIL1 TAILS VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.5 ; 53.6 Ohm together, 43 mV, tail noise power down 2.2x
XRTAIL2 TAILS VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.5
XRTAIL3 TAILS VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.5
XRTAIL4 TAILS VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.5

* POWER-DOWN
* NB is clamped to VSS in gl_bias, so the tail needs no switch of its own.
XMPDOUT OUT PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends gl_buffer
