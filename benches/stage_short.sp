stage_short: whole stage over twelve held input levels for the gain
.include stage/nempipe_stage.sp
.include benches/stage_sources.sp

* SOURCE: one held level a cycle after three start-up cycles, read at (3 + i) x 100 ns + 44 ns
* Each level puts the amplifier input (vin - DAC - dither) at the target below with the
* committed dither bit of its cycle, and stays 8.75 mV or more inside its code's sub-range.
* Every code from 1 to 6 gets one positive and one negative target of the same size, so the
* DAC's own level errors do not tilt the fitted slope.
.param level3=-0.30875  $ cycle 3, dither 0, code 1, target +85 mV
.param level4=+0.12625  $ cycle 4, dither 0, code 4, target +70 mV
.param level5=+0.33875  $ cycle 5, dither 1, code 6, target -55 mV
.param level6=-0.24625  $ cycle 6, dither 1, code 2, target -40 mV
.param level7=-0.44125  $ cycle 7, dither 1, code 1, target -85 mV
.param level8=+0.23125  $ cycle 8, dither 0, code 5, target +25 mV
.param level9=-0.08375  $ cycle 9, dither 0, code 3, target +10 mV
.param level10=+0.02375  $ cycle 10, dither 1, code 4, target -70 mV
.param level11=-0.06625  $ cycle 11, dither 1, code 3, target -10 mV
.param level12=+0.41125  $ cycle 12, dither 0, code 6, target +55 mV
.param level13=+0.21875  $ cycle 13, dither 1, code 5, target -25 mV
.param level14=-0.20375  $ cycle 14, dither 0, code 2, target +40 mV
vsigp sigp 0 pwl(0 {vcm_v+level3/2}
+ 401n {vcm_v+level3/2} 411n {vcm_v+level4/2}
+ 501n {vcm_v+level4/2} 511n {vcm_v+level5/2}
+ 601n {vcm_v+level5/2} 611n {vcm_v+level6/2}
+ 701n {vcm_v+level6/2} 711n {vcm_v+level7/2}
+ 801n {vcm_v+level7/2} 811n {vcm_v+level8/2}
+ 901n {vcm_v+level8/2} 911n {vcm_v+level9/2}
+ 1001n {vcm_v+level9/2} 1011n {vcm_v+level10/2}
+ 1101n {vcm_v+level10/2} 1111n {vcm_v+level11/2}
+ 1201n {vcm_v+level11/2} 1211n {vcm_v+level12/2}
+ 1301n {vcm_v+level12/2} 1311n {vcm_v+level13/2}
+ 1401n {vcm_v+level13/2} 1411n {vcm_v+level14/2}
+ 1500n {vcm_v+level14/2})
vsign sign 0 pwl(0 {vcm_v-level3/2}
+ 401n {vcm_v-level3/2} 411n {vcm_v-level4/2}
+ 501n {vcm_v-level4/2} 511n {vcm_v-level5/2}
+ 601n {vcm_v-level5/2} 611n {vcm_v-level6/2}
+ 701n {vcm_v-level6/2} 711n {vcm_v-level7/2}
+ 801n {vcm_v-level7/2} 811n {vcm_v-level8/2}
+ 901n {vcm_v-level8/2} 911n {vcm_v-level9/2}
+ 1001n {vcm_v-level9/2} 1011n {vcm_v-level10/2}
+ 1101n {vcm_v-level10/2} 1111n {vcm_v-level11/2}
+ 1201n {vcm_v-level11/2} 1211n {vcm_v-level12/2}
+ 1301n {vcm_v-level12/2} 1311n {vcm_v-level13/2}
+ 1401n {vcm_v-level13/2} 1411n {vcm_v-level14/2}
+ 1500n {vcm_v-level14/2})
rsigp sigp vinp 200
rsign sign vinn 200

.control
set num_threads=1
* reltol relaxed from the project's 1e-4, which doubles the CPU time for the same figures
option reltol=1e-3
save v(vinp) v(vinn) v(outp) v(outn) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(dith)
+ v(vrefp) v(vrefn) vrefp_src#branch vrefn_src#branch
tran 1n 1500n 0 2n
let vin = v(vinp) - v(vinn)
let residue = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2
set wr_vecnames
set wr_singlescale
wrdata stage_short.txt vin residue v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(dith)
+ common v(vrefp) v(vrefn) i(vrefp_src) i(vrefn_src)
.endc
.end
