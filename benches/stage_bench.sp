.include benches/levels.sp

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrefp_src refp_ideal 0 {vrefp_v}
vrefn_src refn_ideal 0 {vrefn_v}
vcm_src vcm_ideal 0 {vcm_v}
vcmx_src vcmx_ideal 0 {vcmx_v}
rrefp refp_ideal vrefp 20
rrefn refn_ideal vrefn 20
rvcm vcm_ideal vcm 20
rvcmx vcmx_ideal vcmx 20
iref_src vdda iref 10u

* STAGE AND NEXT-STAGE LOAD
xstage vinp vinn vrefp vrefn vcm vcmx iref phi1 phi1e phi2 strobe dith
+ q1 q2 q3 q4 q5 q6 q7 outp outn vdda vddd 0 nempipe_stage
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
