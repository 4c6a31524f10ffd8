.subckt tacsyn_tspc_div2 clk out outb vdd vss

* input stage, inverts q while clk is low
Xp1 stack q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two pfets in series, sized up for 2.5 GHz
Xp2 first clk stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two pfets in series, sized up for 2.5 GHz
Xn1 first q vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ one nfet against two series pfets
Cfirst first vss 1f $ wire load
Cstack stack vss 0.5f $ wire load

* precharged stage, evaluates on the rising edge
Xp3 second clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ precharge within half a 2.5 GHz cycle
Xn2 second first foot vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two nfets in series discharge second fast
Xn3 foot clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two nfets in series discharge second fast
Csecond second vss 1f $ wire load
Cfoot foot vss 0.5f $ wire load

* output stage, q is the inverse of first after the edge
Xp4 q second vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives q and its two inverters
Xn4 q clk tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two nfets in series, matched to xp4
Xn5 tail second vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two nfets in series, matched to xp4
Cq q vss 1f $ wire load
Ctail tail vss 0.5f $ wire load

* output buffers
Xno out q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the next clock input
Xpo out q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the next clock input
Xnb outb out vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same strength as out
Xpb outb out vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same strength as out
Cout out vss 1f $ wire load
Coutb outb vss 1f $ wire load

.ends tacsyn_tspc_div2
