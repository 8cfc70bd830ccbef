.subckt ladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 vss

* STRING
* 5 kohm a segment (325 ohm/sq body plus heads), 40 kohm in all keeps 0.6 V under 10 uW
xr0 vrefn tap1 vss sky130_fd_pr__res_high_po w=1.41 l=20.5 $ 5 kohm, wide for matching
xr1 tap1 tap2 vss sky130_fd_pr__res_high_po w=1.41 l=20.5 $ 5 kohm, wide for matching
xr2 tap2 tap3 vss sky130_fd_pr__res_high_po w=1.41 l=20.5 $ 5 kohm, wide for matching
xr3 tap3 tap4 vss sky130_fd_pr__res_high_po w=1.41 l=20.5 $ 5 kohm, wide for matching
xr4 tap4 tap5 vss sky130_fd_pr__res_high_po w=1.41 l=20.5 $ 5 kohm, wide for matching
xr5 tap5 tap6 vss sky130_fd_pr__res_high_po w=1.41 l=20.5 $ 5 kohm, wide for matching
xr6 tap6 tap7 vss sky130_fd_pr__res_high_po w=1.41 l=20.5 $ 5 kohm, wide for matching
xr7 tap7 vrefp vss sky130_fd_pr__res_high_po w=1.41 l=20.5 $ 5 kohm, wide for matching

* TAP DECOUPLING
* Kept small on purpose. With 1 pF a tap recovered from the strobe kick with a time constant of
* about 30 ns and what was left of it shifted the outer thresholds by 8 mV (schematic, tt, comp_trip).
* With 100 fF the tap settles within the reset phase, and the kick during the decision itself is
* held off by the gate isolation inside the comparator.
xc1 tap1 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, fast recovery
xc2 tap2 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, fast recovery
xc3 tap3 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, fast recovery
xc4 tap4 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, fast recovery
xc5 tap5 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, fast recovery
xc6 tap6 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, fast recovery
xc7 tap7 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, fast recovery

.ends
