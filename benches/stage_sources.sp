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

* PHASES, 100 ps edges through 100 ohm
vphi1_src phi1_ideal 0 pulse(0 {vdd} 0 0.1n 0.1n 44.9n 100n)
vphi1e_src phi1e_ideal 0 pulse(0 {vdd} 0 0.1n 0.1n 43.9n 100n)
vstrobe_src strobe_ideal 0 pulse(0 {vdd} 44.5n 0.1n 0.1n 50.4n 100n)
vphi2_src phi2_ideal 0 pulse(0 {vdd} 50n 0.1n 0.1n 44.9n 100n)
rphi1 phi1_ideal phi1 100
rphi1e phi1e_ideal phi1e 100
rstrobe strobe_ideal strobe 100
rphi2 phi2_ideal phi2 100

* DITHER, one LFSR bit per cycle, changing at 10 ns in phi1
.include benches/stimulus/dither.pwl
edither dither_ideal 0 dither_level 0 {vdd}
rdither dither_ideal dith 100

* STAGE AND NEXT-STAGE LOAD
xstage vinp vinn vrefp vrefn vcm vcmx iref phi1 phi1e phi2 strobe dith
+ q1 q2 q3 q4 q5 q6 q7 outp outn vdda vddd 0 nempipe_stage
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
