* lock_sampler: a phase-lock flag from the PFD's inputs and outputs
*
* First cut, not yet sized (two inverters of L 0.35 delay each clock): its sizes, their
* reasons and its measured thresholds follow with its sizing tables.
*
* Topology: ref through two inverters clocks a TSPC flip-flop (nine devices) of dn (A); fb
* the same way clocks one of up (B); each flop's third stage gives its inverted output
* (qab, qbb); pok = NOR(qab, qbb) = A and B.
* Ports: vdd, vss; ref, fb (the PFD's inputs); up, dn (the PFD's outputs); pok (output).
.subckt lock_sampler vdd vss ref fb up dn pok
* channel a: ref delayed by two inverters clocks a TSPC flop of dn
Xi1an k1a ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xi1ap k1a ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xi2an ka k1a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xi2ap ka k1a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xp1a xa dn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp2a s1a ka xa vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn1a s1a dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp3a s2a ka vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn2a s2a s1a ya vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xn3a ya ka vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xp4a qab s2a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn4a qab ka za vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xn5a za s2a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* channel b: fb delayed by two inverters clocks a TSPC flop of up
Xi1bn k1b fb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xi1bp k1b fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xi2bn kb k1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xi2bp kb k1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xp1b xb up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp2b s1b kb xb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn1b s1b up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp3b s2b kb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn2b s2b s1b yb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xn3b yb kb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xp4b qbb s2b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn4b qbb kb zb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xn5b zb s2b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pok = A and B = NOR(not A, not B)
Xnop1 nr qab vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xnop2 pok qbb nr vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xnon1 pok qab vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnon2 pok qbb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wire loads (estimates, see the header)
Ccw_k1a k1a vss 0.5f
Ccw_ka ka vss 0.5f
Ccw_xa xa vss 0.5f
Ccw_s1a s1a vss 0.5f
Ccw_s2a s2a vss 0.5f
Ccw_ya ya vss 0.5f
Ccw_qab qab vss 0.5f
Ccw_za za vss 0.5f
Ccw_k1b k1b vss 0.5f
Ccw_kb kb vss 0.5f
Ccw_xb xb vss 0.5f
Ccw_s1b s1b vss 0.5f
Ccw_s2b s2b vss 0.5f
Ccw_yb yb vss 0.5f
Ccw_qbb qbb vss 0.5f
Ccw_zb zb vss 0.5f
Ccw_nr nr vss 0.5f
Ccw_pok pok vss 1f
.ends lock_sampler
