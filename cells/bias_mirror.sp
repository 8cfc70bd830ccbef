.subckt bias_mirror iref vbn vbc vdda vss
* vdda is not used inside; iref is sourced from it by the testbench or the stage.

* REFERENCE STACK
* iref drops across xrb to set the cascode gate, so one branch gives both bias lines. xcr and xtr copy one tail
* unit and its cascode, so the reference sees the same drain voltage as the tails (about 0.12 V).
xrb iref vbn vss sky130_fd_pr__res_high_po w=0.5 l=26 $ 0.18 V at 10 uA
xcr vbn iref nref vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail cascode at 1/10
xtr nref vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one tail unit

* CASCODE GATE FILTER
xrf iref vbc vss sky130_fd_pr__res_high_po w=0.5 l=29 $ keeps cascode kicks out of the stack
xcdc vbc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF

* TAIL GATE DECOUPLING
xcdn vbn vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 10 pF, holds vbn through the tail kicks
.ends bias_mirror
