noise: sampled kT/C of the phi1 network and amplifier noise of the phi2 network, from .noise
.include benches/levels.sp

* SUPPLIES, REFERENCES AND SOURCE
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrefp_src refp_ideal 0 {vrefp_v} ac 0.5
vrefn_src refn_ideal 0 {vrefn_v} ac -0.5
vcm_src vcm_ideal 0 {vcm_v}
vcmx_src vcmx_ideal 0 {vcmx_v}
rrefp refp_ideal vrefp 20
rrefn refn_ideal vrefn 20
rvcm vcm_ideal vcm 20
rvcmx vcmx_ideal vcmx 20
iref_src vdda iref 10u
vsigp sigp 0 {vcm_v} ac 1
vsign sign 0 {vcm_v}
rsigp sigp vinp 200
rsign sign vinn 200

* PHASES AND CODE: n = 7 and dither high, the largest DAC swing
* The pulses serve the common-mode transient and the dc values the small-signal runs, which start in phi1.
* phi1 and phi1e start high, so that the transient's operating point already tracks. Pulses that rose
* at t = 0 left the bottom plates floating at the operating point, and with the DAC extracted the
* transient stopped in its first femtoseconds at ss_cold and ff_hot (timestep too small at vrefp).
vphi1_src phi1_ideal 0 dc {vdd} pulse({vdd} 0 44.95n 0.1n 0.1n 54.9n 100n)
vphi1e_src phi1e_ideal 0 dc {vdd} pulse({vdd} 0 43.95n 0.1n 0.1n 55.9n 100n)
vphi2_src phi2_ideal 0 dc 0 pulse(0 {vdd} 50n 0.1n 0.1n 44.9n 100n)
rphi1 phi1_ideal phi1 100
rphi1e phi1e_ideal phi1e 100
rphi2 phi2_ideal phi2 100
vcode code 0 {vdd}
.csparam supply={vdd}
.csparam input_cm={vcm_v}

* Input for the transient at the middle of the n = 7 sub-range, (7/8 + 1/32) x 0.6 V with the
* dither, so the amplifier input is near zero in phi2 as it is at the read in the stage
.csparam inp_mid={vcm_v + 0.271875}
.csparam inn_mid={vcm_v - 0.271875}

* SIGNAL PATH
xcdac vinp vinn vrefp vrefn vcm vcmx phi1 phi1e phi2 code code code code code code code code
+ topp topn vddd 0 cdac
xamp topp topn outp outn phi1 phi2 vbn vbc vdda 0 gmr_amp
xbias iref vbn vbc vdda 0 bias_mirror
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* TOP-PLATE HOLD
* The top plates float in phi2, so .op needs a DC path for them. Through 1e12 ohm the node's own
* leakage set their level (0.907 V against a vcmx of 1.1 V at ss_cold), so inductors are used. They are a
* short at DC, resonate with 0.6 pF near 6 Hz, far below the band, and add no noise. The reference
* is vcmx in phi1 and the stage's phi2 common mode, found by the transient, for the phi2 runs.
vhold_src hold 0 {vcmx_v}
lholdp topp hold 1e9
lholdn topn hold 1e9

* CHARGE PROBE
* Top-plate charge over the sampling capacitance, per side, from the voltage across each group;
* it loads nothing. The parasitic share of the charge (about a tenth) is left out.
bchargep chargep 0 v = (4*(v(topp)-v(xcdac.xg1.bp)) + 4*(v(topp)-v(xcdac.xg2.bp)) + 4*(v(topp)-v(xcdac.xg3.bp))
+ + 4*(v(topp)-v(xcdac.xg4.bp)) + 4*(v(topp)-v(xcdac.xg5.bp)) + 4*(v(topp)-v(xcdac.xg6.bp))
+ + 4*(v(topp)-v(xcdac.xg7.bp)) + 4*(v(topp)-v(xcdac.b8p)) + (v(topp)-v(xcdac.bdp))) / 32
bchargen chargen 0 v = (4*(v(topn)-v(xcdac.xg1.bn)) + 4*(v(topn)-v(xcdac.xg2.bn)) + 4*(v(topn)-v(xcdac.xg3.bn))
+ + 4*(v(topn)-v(xcdac.xg4.bn)) + 4*(v(topn)-v(xcdac.xg5.bn)) + 4*(v(topn)-v(xcdac.xg6.bn))
+ + 4*(v(topn)-v(xcdac.xg7.bn)) + 4*(v(topn)-v(xcdac.b8n)) + (v(topn)-v(xcdac.bdn))) / 32

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* PHI2 COMMON MODE
* The tails pull the floating top plates down when they turn on, and that level sets the tails'
* headroom. It is read at 94 ns of the third conversion, because the first reads up to 8 mV low.
save v(topp) v(topn)
alter vsigp dc=$&inp_mid
alter vsign dc=$&inn_mid
* Gear integration at the stage benches' reltol of 1e-3. With the DAC extracted, trapezoidal
* integration stopped this transient in its first femtoseconds at one corner or another (timestep too
* small at vrefp), at either tolerance. The level it finds needs only millivolts.
option reltol=1e-3 method=gear
tran 1n 300n 0 2n
meas tran topp_phi2_v find v(topp) at=294n
meas tran topn_phi2_v find v(topn) at=294n
let top_cm = (topp_phi2_v + topn_phi2_v) / 2
option reltol=1e-4 method=trap
set hold_cm = $&top_cm
wrdata noise_tran.txt v(topp) v(topn)
alter vsigp dc=$&input_cm
alter vsign dc=$&input_cm
* .noise saves nothing under a save list, so it is cleared
delete all

* phi1: tracking, top plates on vcmx
noise v(chargep,chargen) vsigp dec 20 1k 100g
setplot noise1
wrdata noise_phi1.txt onoise_spectrum

* phi2: tails on, DAC on the references, top plates held at the transient's common mode
alter vphi1_src dc=0
alter vphi1e_src dc=0
alter vphi2_src dc=$&supply
alter vhold_src dc=$hold_cm
op
wrdata noise_hold.txt v(topp) v(topn)
ac dec 10 1k 10k
let dac_to_top = mag(v(topp) - v(topn))
let dac_to_out = mag(v(outp) - v(outn))
wrdata noise_gain.txt dac_to_top dac_to_out
noise v(outp,outn) vsigp dec 20 1k 100g
setplot noise3
wrdata noise_phi2.txt onoise_spectrum
.endc
.end
