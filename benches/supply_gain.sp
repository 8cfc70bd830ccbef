supply_gain: stage gain on four held levels at vdd - 20 mV and vdd + 20 mV
.include stage/nempipe_stage.sp
.include benches/stage_sources.sp

* SUPPLY STEPS
.csparam supply_low={vdd-0.02}
.csparam supply_high={vdd+0.02}

* SOURCE: the first four levels of stage_short, read at (3 + i) x 100 ns + 44 ns
* Codes 1, 4, 6 and 2 with amplifier inputs of +85, +70, -55 and -40 mV.
.param level3=-0.30875
.param level4=+0.12625
.param level5=+0.33875
.param level6=-0.24625
vsigp sigp 0 pwl(0 {vcm_v+level3/2}
+ 401n {vcm_v+level3/2} 411n {vcm_v+level4/2}
+ 501n {vcm_v+level4/2} 511n {vcm_v+level5/2}
+ 601n {vcm_v+level5/2} 611n {vcm_v+level6/2}
+ 700n {vcm_v+level6/2})
vsign sign 0 pwl(0 {vcm_v-level3/2}
+ 401n {vcm_v-level3/2} 411n {vcm_v-level4/2}
+ 501n {vcm_v-level4/2} 511n {vcm_v-level5/2}
+ 601n {vcm_v-level5/2} 611n {vcm_v-level6/2}
+ 700n {vcm_v-level6/2})
rsigp sigp vinp 200
rsign sign vinn 200

.control
set num_threads=1
option reltol=1e-3
save v(vdda) v(vddd) v(vinp) v(vinn) v(outp) v(outn) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(dith)
set wr_vecnames
set wr_singlescale

* Each supply gets its own transient from its own operating point, because the bias takes
* microseconds to follow a supply step.
alter vdda dc = $&supply_low
alter vddd dc = $&supply_low
tran 1n 695n 0 2n
let vin = v(vinp) - v(vinn)
let residue = v(outp) - v(outn)
wrdata supply_gain_low.txt v(vdda) v(vddd) vin residue v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(dith)

alter vdda dc = $&supply_high
alter vddd dc = $&supply_high
tran 1n 695n 0 2n
let vin = v(vinp) - v(vinn)
let residue = v(outp) - v(outn)
wrdata supply_gain_high.txt v(vdda) v(vddd) vin residue v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(dith)
.endc
.end
