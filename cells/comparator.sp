.subckt comparator inp inn refp refn strobe q qb vdda vss

* GATE ISOLATION
* Each gate draws its inversion charge at the strobe rise from its own capacitor behind a resistor,
* so the source line and the ladder tap, whose impedances differ, carry almost none of the kick
* during the decision. The four networks are identical, which keeps the threshold exact.
* Without them the input line lost up to a third of the signal to the kick and the outer
* thresholds moved by 100 mV (schematic, tt, comp_trip).
* Note that the 0.7 ns RC delays the input that the pair sees, which moves the effective
* decision instant from 44.5 ns to about 43.8 ns, close to the DAC's sampling edge.
xrinp inp gp vss sky130_fd_pr__res_high_po w=0.69 l=9.5 $ 5 kohm, tau 0.7 ns with the gate
xrinn inn gn vss sky130_fd_pr__res_high_po w=0.69 l=9.5 $ 5 kohm, tau 0.7 ns with the gate
xrrefp refp grp vss sky130_fd_pr__res_high_po w=0.69 l=9.5 $ same as signal side
xrrefn refn grn vss sky130_fd_pr__res_high_po w=0.69 l=9.5 $ same as signal side
xcinp gp vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, 3x the gate
xcinn gn vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, 3x the gate
xcrefp grp vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ same as signal side
xcrefn grn vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ same as signal side

* INPUT PAIRS
* inp and refn share drain xa, inn and refp share xb, so the sign is (inp-inn)-(refp-refn).
* Two fingers a device, crossed in two rows so that the four devices share one centroid.
xinp1 xa gp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of 8 um, area for 2 mV sigma Vt
xinp2 xa gp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of 8 um, area for 2 mV sigma Vt
xinn1 xb gn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of 8 um, area for 2 mV sigma Vt
xinn2 xb gn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of 8 um, area for 2 mV sigma Vt
xrefp1 xb grp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as signal pair
xrefp2 xb grp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as signal pair
xrefn1 xa grn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as signal pair
xrefn2 xa grn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as signal pair
xtail1 tail strobe vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of a fast 4 um tail
xtail2 tail strobe vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of a fast 4 um tail

* LATCH
xna outa outb xa vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long L for matching
xnb outb outa xb vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long L for matching
xpa outa outb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long L for matching
xpb outb outa vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long L for matching

* RESET
xrxa xa strobe vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, 50 ns to reset
xrxb xb strobe vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, 50 ns to reset
xroa outa strobe vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, 50 ns to reset
xrob outb strobe vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, 50 ns to reset

* OUTPUT BUFFERS
* Inverters give outa and outb a load that does not depend on the state held in the SR latch,
* which would otherwise feed back into the regeneration and add hysteresis.
xbpa set outa vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on outa
xbna set outa vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ light load on outa
xbpb reset outb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on outb
xbnb reset outb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ light load on outb

* SR LATCH
* cross-coupled NOR, set and reset both low during the reset phase
xsp1 sq1 reset vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pair drives 20 fF
xsp2 q qb sq1 vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pair drives 20 fF
xsn1 q reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xsn2 q qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xsp3 sq2 set vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ mirror of q side
xsp4 qb q sq2 vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ mirror of q side
xsn3 qb set vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of q side
xsn4 qb q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of q side

.ends
