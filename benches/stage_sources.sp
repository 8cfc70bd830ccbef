.include benches/stage_bench.sp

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
