.subckt nempipe_stage vinp vinn vrefp vrefn vcm vcmx iref phi1 phi1e phi2 strobe dith
+ q1 q2 q3 q4 q5 q6 q7 outp outn vdda vddd vss

* SUB-ADC
xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 vss ladder
xcomp1 vinp vinn tap1 tap7 strobe q1 qb1 vdda vss comparator
xcomp2 vinp vinn tap2 tap6 strobe q2 qb2 vdda vss comparator
xcomp3 vinp vinn tap3 tap5 strobe q3 qb3 vdda vss comparator
xcomp4 vinp vinn tap4 tap4 strobe q4 qb4 vdda vss comparator
xcomp5 vinp vinn tap5 tap3 strobe q5 qb5 vdda vss comparator
xcomp6 vinp vinn tap6 tap2 strobe q6 qb6 vdda vss comparator
xcomp7 vinp vinn tap7 tap1 strobe q7 qb7 vdda vss comparator

* DAC AND AMPLIFIER
xcdac vinp vinn vrefp vrefn vcm vcmx phi1 phi1e phi2 dith q1 q2 q3 q4 q5 q6 q7 topp topn vddd vss cdac
xamp topp topn outp outn phi1 phi2 vbn vbc vdda vss gmr_amp
xbias iref vbn vbc vdda vss bias_mirror

* routing between blocks
cw_q1 q1 vss 4f  $ wire load estimate, comparator to DAC decode
cw_q2 q2 vss 4f  $ wire load estimate
cw_q3 q3 vss 4f  $ wire load estimate
cw_q4 q4 vss 4f  $ wire load estimate
cw_q5 q5 vss 4f  $ wire load estimate
cw_q6 q6 vss 4f  $ wire load estimate
cw_q7 q7 vss 4f  $ wire load estimate
* The input bus carries the seven comparator inputs' share (3 fF each) that each comparator
* schematic held before the comparator was drawn; its extraction covers only the wiring inside it.
cw_vinp vinp vss 41f  $ wire load estimate, input bus to seven comparators and the DAC
cw_vinn vinn vss 41f  $ wire load estimate
* Each ladder tap runs to two comparator reference inputs (3 fF each, formerly inside the comparator).
cw_tap1 tap1 vss 6f  $ wire load estimate, ladder tap to its comparators
cw_tap2 tap2 vss 6f  $ wire load estimate
cw_tap3 tap3 vss 6f  $ wire load estimate
cw_tap4 tap4 vss 6f  $ wire load estimate
cw_tap5 tap5 vss 6f  $ wire load estimate
cw_tap6 tap6 vss 6f  $ wire load estimate
cw_tap7 tap7 vss 6f  $ wire load estimate
cw_vbn vbn vss 5f  $ wire load estimate, bias lines to the amplifier
cw_vbc vbc vss 5f  $ wire load estimate
cw_topp topp vss 7f  $ wire load estimate, 52 um of met4 from the DAC's collector to the amplifier placed 2 um above the DAC
cw_topn topn vss 7f  $ wire load estimate
.ends nempipe_stage
