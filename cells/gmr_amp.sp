.subckt gmr_amp inp inn outp outn phi1 phi2 vbn vbc vdda vss

* INPUT PAIR
* Four units a side for an ABBA/BAAB common centroid. outp is the drain of the inp side, so the amplifier inverts.
xpa1 outp inp sp vss sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ gm/Id near 19 at 100 uA
xpa2 outp inp sp vss sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ gm/Id near 19 at 100 uA
xpa3 outp inp sp vss sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ gm/Id near 19 at 100 uA
xpa4 outp inp sp vss sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ gm/Id near 19 at 100 uA
xpb1 outn inn sn vss sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ gm/Id near 19 at 100 uA
xpb2 outn inn sn vss sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ gm/Id near 19 at 100 uA
xpb3 outn inn sn vss sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ gm/Id near 19 at 100 uA
xpb4 outn inn sn vss sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ gm/Id near 19 at 100 uA

* DEGENERATION
* Each half of R_S is two parallel pieces, drawn d a b b a d so that a linear gradient cancels.
* R_S is 1.43 kohm, 20% under the value that gave (gm+gmb) R_S/2 near 2, so that the loads can be 11%
* lower for the same gain. At 85 C, 1.62 V and high R the load drop then leaves the pair its drain
* headroom on the 3-sigma tail of the tail current's mismatch.
xrsa1 sp sm vss sky130_fd_pr__res_high_po w=1 l=3.3 $ half of R_S with xrsa2, (gm+gmb) R_S/2 near 1.6
xrsa2 sp sm vss sky130_fd_pr__res_high_po w=1 l=3.3 $ half of R_S with xrsa1
xrsb1 sm sn vss sky130_fd_pr__res_high_po w=1 l=3.3 $ half of R_S with xrsb2
xrsb2 sm sn vss sky130_fd_pr__res_high_po w=1 l=3.3 $ half of R_S with xrsb1

* NEUTRALISATION
* Cross-coupled off NMOS devices with drain and source on the opposite output cancel the pair's drain overlap.
* Being MOS, they follow Cgd over process. MIM capacitors here moved 18% with the MIM corner and took the
* amplifier's input capacitance from 26 fF cold to 62 fF hot.
xna outn inp outn vss sky130_fd_pr__nfet_01v8 w=45 l=0.15 ad=13.05 as=13.05 pd=90.58 ps=90.58 $ about 1.6 Cgd, input near 50 fF over corners
xnb outp inn outp vss sky130_fd_pr__nfet_01v8 w=45 l=0.15 ad=13.05 as=13.05 pd=90.58 ps=90.58 $ about 1.6 Cgd, input near 50 fF over corners

* LOADS
* Two parallel pieces a side, interleaved like the degeneration. 7.2 kohm a side centres the stage gain
* with the drawn DAC, whose top-plate wiring takes about 4% off beta.
xrla1 vdda outp vss sky130_fd_pr__res_high_po w=1 l=44.2 $ with xrla2 sets a1 near -4.9, stage gain near 4.0 at tt
xrla2 vdda outp vss sky130_fd_pr__res_high_po w=1 l=44.2 $ with xrla1
xrlb1 vdda outn vss sky130_fd_pr__res_high_po w=1 l=44.2 $ with xrlb2
xrlb2 vdda outn vss sky130_fd_pr__res_high_po w=1 l=44.2 $ with xrlb1

* TAIL SWITCHES
* Series switches above the cascodes turn the tails on and off. Switching the cascode gate instead would dump
* its gate charge to vss every cycle and pull about 1 uA from the reference stack.
xswa sp phi2d ca vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 mV drop at 100 uA
xswb sn phi2d cb vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 mV drop at 100 uA

* CASCODES
xca ca vbc ta vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ moderate inversion, low saturation voltage
xcb cb vbc tb vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ moderate inversion, low saturation voltage

* TAILS
* ten units a side against a 3/4-width copy in bias_mirror at 3/4 of the unit current
xta1 ta vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA unit, short L keeps the switching kick on vbn small
xta2 ta vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA unit, short L keeps the switching kick on vbn small
xta3 ta vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA unit, short L keeps the switching kick on vbn small
xta4 ta vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA unit, short L keeps the switching kick on vbn small
xta5 ta vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA unit, short L keeps the switching kick on vbn small
xta6 ta vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA unit, short L keeps the switching kick on vbn small
xta7 ta vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA unit, short L keeps the switching kick on vbn small
xta8 ta vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA unit, short L keeps the switching kick on vbn small
xta9 ta vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA unit, short L keeps the switching kick on vbn small
xta10 ta vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA unit, short L keeps the switching kick on vbn small
xtb1 tb vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA unit, short L keeps the switching kick on vbn small
xtb2 tb vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA unit, short L keeps the switching kick on vbn small
xtb3 tb vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA unit, short L keeps the switching kick on vbn small
xtb4 tb vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA unit, short L keeps the switching kick on vbn small
xtb5 tb vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA unit, short L keeps the switching kick on vbn small
xtb6 tb vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA unit, short L keeps the switching kick on vbn small
xtb7 tb vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA unit, short L keeps the switching kick on vbn small
xtb8 tb vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA unit, short L keeps the switching kick on vbn small
xtb9 tb vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA unit, short L keeps the switching kick on vbn small
xtb10 tb vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA unit, short L keeps the switching kick on vbn small

* RESET
xrst outp phi1b outn vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ outputs sit near vdda in phi1, so PMOS

* CLOCK BUFFERS
xi1n phi1b phi1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ min inverter
xi1p phi1b phi1 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ min inverter
xi2n phi2b phi2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ min inverter
xi2p phi2b phi2 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ min inverter
xi3n phi2d phi2b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 20 um of switch gate
xi3p phi2d phi2b vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives 20 um of switch gate

.ends gmr_amp
