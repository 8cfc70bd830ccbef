.subckt bias_mirror iref vbn vbc vdda vss

* WIDLAR CORE
* The tail copies a Widlar current rather than iref. Its I x R_E is a near-fixed number of thermal voltages,
* so the tail rises with T and falls with R, which holds back most of the pair's gm x R_S drift over temperature
* and resistor corner. xm1 runs in moderate inversion, which keeps the hot-corner tail (and the drop on the
* loads at 1.62 V) lower than a full PTAT copy would.
xm1 iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ takes iref, moderate inversion, long for matching
xm2 fold iref emit vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 x xm1 at a quarter of the current, weak inversion
xre emit vss vss sky130_fd_pr__res_high_po w=0.69 l=146 $ 69 kohm, sets 2.3 uA and a 92 uA tail at tt

* PMOS FOLD
xp1 fold fold vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong inversion and large area for a 1% ratio
xp2 stack fold vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 3 x, 7.5 uA into the stack

* REFERENCE STACK
* The stack current drops across xrb to set the cascode gate, so one branch gives both bias lines. xcr and xtr
* copy a tail unit and its cascode at 3/4 width for 3/4 of the unit current, so the reference sees the tails'
* drain voltage (about 0.12 V).
xrb stack vbn vss sky130_fd_pr__res_high_po w=0.5 l=34.7 $ 0.18 V at 7.5 uA
xcr vbn stack nref vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ tail cascode at 3/40
xtr nref vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3/4 of a tail unit

* CASCODE GATE FILTER
xrf stack vbc vss sky130_fd_pr__res_high_po w=0.5 l=29 $ keeps cascode kicks out of the stack
xcdc vbc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF

* TAIL GATE DECOUPLING
xcdn vbn vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 10 pF, holds vbn through the tail kicks
.ends bias_mirror
