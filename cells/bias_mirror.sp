.subckt bias_mirror iref vbn vbc vdda vss

* WIDLAR CORE
* The tail copies a Widlar current rather than iref. Its I x R_E is a near-fixed number of thermal voltages,
* so the tail rises with T and falls with R, which holds back most of the pair's gm x R_S drift over temperature
* and resistor corner. xm1 runs in moderate inversion, which keeps the hot-corner tail (and the drop on the
* loads at 1.62 V) lower than a full PTAT copy would.
xm1 iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ takes iref, moderate inversion, long for matching
xm2 fold iref emit vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 2 x xm1 at a quarter of the current, weak inversion
xre1 emit re1 vss sky130_fd_pr__res_high_po w=0.69 l=24.6 $ R_E in six segments, 72 kohm, 2.3 uA and a 96 uA tail at tt
xre2 re1 re2 vss sky130_fd_pr__res_high_po w=0.69 l=24.6 $ R_E segment
xre3 re2 re3 vss sky130_fd_pr__res_high_po w=0.69 l=24.6 $ R_E segment
xre4 re3 re4 vss sky130_fd_pr__res_high_po w=0.69 l=24.6 $ R_E segment
xre5 re4 re5 vss sky130_fd_pr__res_high_po w=0.69 l=24.6 $ R_E segment
xre6 re5 vss vss sky130_fd_pr__res_high_po w=0.69 l=24.6 $ R_E segment

* PMOS FOLD
* W/L of 2 keeps V_SG near 1.2 V at ss_cold, so the Widlar device keeps 0.19 V of V_DS at 1.62 V.
xp1 fold fold vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ four 4 um fingers, 2.3 uA, large area for a 1% ratio
xp2 stack fold vdda vdda sky130_fd_pr__pfet_01v8 w=48 l=8 ad=13.92 as=13.92 pd=102.96 ps=102.96 $ 3 x, 7 uA into the stack

* REFERENCE STACK
* The stack current drops across xrb to set the cascode gate, so one branch gives both bias lines. xcr and xtr
* copy a tail unit and its cascode at 3/4 width for 3/4 of the unit current, so the reference sees the tails'
* drain voltage (about 0.12 V).
xrb1 stack rb vss sky130_fd_pr__res_high_po w=0.5 l=20 $ with xrb2, 0.18 V at 7 uA, tail V_DS above V_DSAT at 85 C
xrb2 rb vbn vss sky130_fd_pr__res_high_po w=0.5 l=20 $ second half of the cascode drop
xcr vbn stack nref vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ tail cascode at 3/40
xtr nref vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3/4 of a tail unit

* CASCODE GATE FILTER
* Each MIM sits over a MOS capacitor that covers it, with the MIM's met3 plate on vss between them. The kit's
* nfet_01v8 has no bin past L = 20 um.
xrf stack vbc vss sky130_fd_pr__res_high_po w=0.5 l=29 $ keeps cascode kicks out of the stack
xcdc vbc vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF
xcmc vss vbc vss vss sky130_fd_pr__nfet_01v8 w=18 l=18 ad=10.8 as=10.8 pd=37.2 ps=37.2 $ 2.3 pF under xcdc, inverted at vbc

* TAIL GATE DECOUPLING
xcdn1 vbn vss sky130_fd_pr__cap_mim_m3_1 w=17 l=31 $ 1.05 pF
xcdn2 vbn vss sky130_fd_pr__cap_mim_m3_1 w=17 l=31 $ 1.05 pF
xcmn1 vss vbn vss vss sky130_fd_pr__nfet_01v8 w=34 l=20 ad=20.4 as=20.4 pd=69.2 ps=69.2 $ 4.8 pF under xcdn1, holds vbn through the tail kicks
xcmn2 vss vbn vss vss sky130_fd_pr__nfet_01v8 w=34 l=20 ad=20.4 as=20.4 pd=69.2 ps=69.2 $ 4.8 pF under xcdn2
.ends bias_mirror
