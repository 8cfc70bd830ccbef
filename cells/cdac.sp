* SWITCH CELLS

.subckt cdac_inv a y vdd vss wn=0.5 wp=1
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends cdac_inv

* series NMOS stack shares one diffusion, so its inner node gets no contact area
.subckt cdac_nand a b y vdd vss
xn1 y a mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=0.3
xn2 mid b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.15 as=0.29 pd=0.3 ps=2.58
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cdac_nand

.subckt cdac_tg a b s sb vdd vss wn=1 wp=2
xn a s b vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xp a sb b vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends cdac_tg

* Mid-rail switch on low-threshold devices. A standard gate passing 0.9 V at ss_cold is 179 kohm
* (both devices near cut-off with body effect); this one is 5.5 kohm at wn = 2, wp = 4.
.subckt cdac_tgl a b s sb vdd vss wn=1 wp=2
xn a s b vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xp a sb b vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends cdac_tgl

* phase buffer: sb follows one stage after the pin, s one stage later
.subckt cdac_drv in s sb vdd vss
x1 in sb vdd vss cdac_inv wn=2 wp=4
x2 sb s vdd vss cdac_inv wn=4 wp=8
.ends cdac_drv

* group decode: hi selects vrefp on the p side (vrefn on the n side), lo the opposite
.subckt cdac_sel t ph2 hi hib lo lob vdd vss
x1 t tb vdd vss cdac_inv wn=0.5 wp=1
x2 ph2 t hib vdd vss cdac_nand
x3 ph2 tb lob vdd vss cdac_nand
x4 hib hi vdd vss cdac_inv wn=1 wp=2
x5 lob lo vdd vss cdac_inv wn=1 wp=2
.ends cdac_sel

* one group of four units on each side: input in phi1, reference by t in phi2
.subckt cdac_group topp topn vinp vinn vrefp vrefn t ph1 ph1b ph2 vddd vss
xsel t ph2 hi hib lo lob vddd vss cdac_sel
xsip bp vinp ph1 ph1b vddd vss cdac_tgl wn=2 wp=4
xshp bp vrefp hi hib vddd vss cdac_tg wn=1 wp=2
xslp bp vrefn lo lob vddd vss cdac_tg wn=1 wp=2
xsin bn vinn ph1 ph1b vddd vss cdac_tgl wn=2 wp=4
xshn bn vrefn hi hib vddd vss cdac_tg wn=1 wp=2
xsln bn vrefp lo lob vddd vss cdac_tg wn=1 wp=2
* 15.6 fF units, each its own instance so that every unit takes its own mismatch draw
xcp1 topp bp sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcp2 topp bp sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcp3 topp bp sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcp4 topp bp sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcn1 topn bn sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcn2 topn bn sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcn3 topn bn sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcn4 topn bn sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
.ends cdac_group

* ARRAY

.subckt cdac vinp vinn vrefp vrefn vcm vcmx phi1 phi1e phi2 dith t1 t2 t3 t4 t5 t6 t7 topp topn vddd vss

* phase buffers
xd1 phi1 ph1 ph1b vddd vss cdac_drv
xde phi1e ph1e ph1eb vddd vss cdac_drv
xd2 phi2 ph2 ph2b vddd vss cdac_drv

* groups 1 to 7 follow the latched comparator bits
xg1 topp topn vinp vinn vrefp vrefn t1 ph1 ph1b ph2 vddd vss cdac_group
xg2 topp topn vinp vinn vrefp vrefn t2 ph1 ph1b ph2 vddd vss cdac_group
xg3 topp topn vinp vinn vrefp vrefn t3 ph1 ph1b ph2 vddd vss cdac_group
xg4 topp topn vinp vinn vrefp vrefn t4 ph1 ph1b ph2 vddd vss cdac_group
xg5 topp topn vinp vinn vrefp vrefn t5 ph1 ph1b ph2 vddd vss cdac_group
xg6 topp topn vinp vinn vrefp vrefn t6 ph1 ph1b ph2 vddd vss cdac_group
xg7 topp topn vinp vinn vrefp vrefn t7 ph1 ph1b ph2 vddd vss cdac_group

* group 8 samples the input and returns to vcm
xs8ip b8p vinp ph1 ph1b vddd vss cdac_tgl wn=2 wp=4
xs8cp b8p vcm ph2 ph2b vddd vss cdac_tgl wn=1 wp=2
xs8in b8n vinn ph1 ph1b vddd vss cdac_tgl wn=2 wp=4
xs8cn b8n vcm ph2 ph2b vddd vss cdac_tgl wn=1 wp=2
xc8p1 topp b8p sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xc8p2 topp b8p sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xc8p3 topp b8p sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xc8p4 topp b8p sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xc8n1 topn b8n sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xc8n2 topn b8n sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xc8n3 topn b8n sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xc8n4 topn b8n sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64

* dither unit sits on vcm while the input is tracked, then goes to a reference by dith
xseld dith ph2 dhi dhib dlo dlob vddd vss cdac_sel
xsdcp bdp vcm ph1 ph1b vddd vss cdac_tgl wn=0.5 wp=1
xsdhp bdp vrefp dhi dhib vddd vss cdac_tg wn=0.5 wp=1
xsdlp bdp vrefn dlo dlob vddd vss cdac_tg wn=0.5 wp=1
xsdcn bdn vcm ph1 ph1b vddd vss cdac_tgl wn=0.5 wp=1
xsdhn bdn vrefn dhi dhib vddd vss cdac_tg wn=0.5 wp=1
xsdln bdn vrefp dlo dlob vddd vss cdac_tg wn=0.5 wp=1
xcdp topp bdp sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcdn topn bdn sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64

* top plates held at vcmx until the sampling edge; wide enough for 0.6 pF to settle in 44 ns
* Low-threshold devices, because a standard gate at 1.05 V is barely on at ss_cold and left the plates unreset.
xstp topp vcmx ph1e ph1eb vddd vss cdac_tgl wn=4 wp=8
xstn topn vcmx ph1e ph1eb vddd vss cdac_tgl wn=4 wp=8
.ends cdac
