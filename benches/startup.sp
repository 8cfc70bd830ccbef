startup: the stage from iref's first microamp, then a clock pause and restart, on one held level
.include stage/nempipe_stage.sp
.include benches/stage_bench.sp

* IREF, held off for the first 10 ns by an equal and opposite source
icancel iref vdda pwl(0 10u 10n 10u 10.1n 0)

* PHASES, 60 conversions, a 5 us pause with every phase low, then 20 more from 11 us
vphi1_run phi1_run 0 pulse(0 {vdd} 0 0.1n 0.1n 44.9n 100n 60)
vphi1_src phi1_ideal phi1_run pulse(0 {vdd} 11u 0.1n 0.1n 44.9n 100n 20)
vphi1e_run phi1e_run 0 pulse(0 {vdd} 0 0.1n 0.1n 43.9n 100n 60)
vphi1e_src phi1e_ideal phi1e_run pulse(0 {vdd} 11u 0.1n 0.1n 43.9n 100n 20)
vstrobe_run strobe_run 0 pulse(0 {vdd} 44.5n 0.1n 0.1n 50.4n 100n 60)
vstrobe_src strobe_ideal strobe_run pulse(0 {vdd} 11.0445u 0.1n 0.1n 50.4n 100n 20)
vphi2_run phi2_run 0 pulse(0 {vdd} 50n 0.1n 0.1n 44.9n 100n 60)
vphi2_src phi2_ideal phi2_run pulse(0 {vdd} 11.05u 0.1n 0.1n 44.9n 100n 20)
rphi1 phi1_ideal phi1 100
rphi1e phi1e_ideal phi1e 100
rstrobe strobe_ideal strobe 100
rphi2 phi2_ideal phi2 100

* DITHER, held low so that every conversion is the same
vdither dither_ideal 0 0
rdither dither_ideal dith 100

* SOURCE: code 4 with the amplifier input at +70 mV
.param level=+0.12625
vsigp sigp 0 {vcm_v+level/2}
vsign sign 0 {vcm_v-level/2}
rsigp sigp vinp 200
rsign sign vinn 200

.control
set num_threads=1
* reltol relaxed from the project's 1e-4, as in stage_short
option reltol=1e-3
save v(outp) v(outn) v(xstage.vbn) v(xstage.vbc)
tran 1n 13u 0 2n
let residue = v(outp) - v(outn)
set wr_vecnames
set wr_singlescale
wrdata startup.txt residue v(xstage.vbn) v(xstage.vbc)
.endc
.end
