gmr_amp static transfer sweep with tails on

.include benches/levels.sp
.include cells/bias_mirror.sp

* SUPPLIES AND BIAS
vdda vdda 0 {vdd}
vsense vdda vdda_amp 0
iref vdda iref 10u
xbias iref vbn vbc vdda 0 bias_mirror

* CLOCKS HELD IN PHI2
vphi1 phi1_src 0 0
vphi2 phi2_src 0 {vdd}
rphi1 phi1_src phi1 100
rphi2 phi2_src phi2 100

* DIFFERENTIAL INPUT ABOUT VCMX
vcm cm 0 {vcmx_v}
vx x 0 0
einp inp cm x 0 0.5
einn inn cm x 0 -0.5

xdut inp inn outp outn phi1 phi2 vbn vbc vdda_amp 0 gmr_amp

* NEXT-STAGE LOAD
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

.control
set num_threads=1
save v(outp) v(outn) i(vsense)
op
let tail_ua = i(vsense) * 0.5e6
let outcm_v = (v(outp) + v(outn)) / 2
echo "tail_ua = $&tail_ua"
echo "outcm_v = $&outcm_v"
dc vx -0.075 0.075 0.0046875
let vout = v(outp) - v(outn)
wrdata amp_sweep.txt vout
.endc
.end
