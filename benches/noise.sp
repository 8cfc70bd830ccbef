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

* PHASES AND CODE, held at DC: n = 7 and dither high, the largest DAC swing
vphi1_src phi1 0 {vdd}
vphi1e_src phi1e 0 {vdd}
vphi2_src phi2 0 0
vcode code 0 {vdd}
.csparam supply={vdd}

* SIGNAL PATH
xcdac vinp vinn vrefp vrefn vcm vcmx phi1 phi1e phi2 code code code code code code code code
+ topp topn vddd 0 cdac
xamp topp topn outp outn phi1 phi2 vbn vbc vdda 0 gmr_amp
xbias iref vbn vbc vdda 0 bias_mirror
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* The top plates float in phi2, so .op has no DC level for them. These hold them at vcmx for the
* small-signal runs only; with 0.6 pF their corner is below 1 Hz, three decades under the band.
rholdp topp vcmx 1e12
rholdn topn vcmx 1e12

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

* phi1: tracking, top plates on vcmx
noise v(chargep,chargen) vsigp dec 20 1k 100g
setplot noise1
wrdata noise_phi1.txt onoise_spectrum

* phi2: tails on, DAC on the references
alter vphi1_src dc=0
alter vphi1e_src dc=0
alter vphi2_src dc=$&supply
ac dec 10 1k 10k
let dac_to_top = mag(v(topp) - v(topn))
let dac_to_out = mag(v(outp) - v(outn))
wrdata noise_gain.txt dac_to_top dac_to_out
noise v(outp,outn) vsigp dec 20 1k 100g
setplot noise3
wrdata noise_phi2.txt onoise_spectrum
.endc
.end
