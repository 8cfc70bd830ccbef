# Design notes

These notes keep each design failure met while building the stage, with its cause and fix, and the
amplifier's headroom stack. Figures come from schematic simulation unless a note says otherwise,
and name the bench and corner that made them.

## Amplifier headroom at ss_cold

The stack was worked at ss, 1.62 V, -20 C and high R, with the input common mode at vcmx and zero
input, using a DC operating point of gmr_amp with bias_mirror (amp_sweep conditions). It was first
done at vcmx = 1.05 V; the table keeps those figures.

| node or drop | value |
|---|---|
| tail unit drain | 0.134 V (V_DSAT 0.089 V) |
| cascode drain | 0.253 V (V_DS 0.119 V, V_DSAT 0.094 V) |
| series phi2 switch | 0.011 V |
| pair source | 0.264 V |
| pair V_GS | 0.786 V (V_TH 0.768 V with body effect) |
| vbn, vbc | 0.757 V, 0.954 V |
| output common mode | 0.789 V (I_D R_L = 0.831 V) |
| outp at -0.6 V differential output | 0.493 V, with the source at 0.298 V, so the pair keeps V_DS = 0.195 V |

At -0.6 V output the incremental gain is 92% of its mid-scale value, the same as at tt (94%) and
ff_hot (92%), so the compression comes from the pair and not from headroom. The pair's body stays
on vss.

In the stage the top plates float in phi2, and when the tails turn on the pair's gate-source
capacitance pulls their common mode down by about 60 mV (1.050 V to 0.988 V at tt, a 6-cycle
stage transient at +100 mV input). vcmx was therefore set to 1.1 V, so that the common mode in
phi2 sat near the 1.05 V at which the stack above was worked. With the Widlar bias of the gain-spread
work the ss_cold tail fell to 78 uA, and vcmx is now 1.05 V (see the crossed-corner note below).

## Failures and fixes

- **Amplifier gain too low (-3.6 against -4.65).** The body transconductance adds to the
  degeneration, so the effective x = (gm + gmb) R_S / 2 was about 2.9. R_S was cut by 30%, which
  puts x near 2.05 with HD3 at -57 dBc at tt (amp_sweep).
- **Amplifier input capacitance 114 fF a side.** The pair's drain overlap is multiplied by
  (1 + A). Two cross-coupled 3 um x 3 um MIM capacitors (inp to outn, inn to outp) neutralise it,
  giving 44 fF at tt and 26 to 62 fF over the corners (10 MHz AC run).
- **Mirror ratio 12 instead of 10.** One W = 20 um tail device against a W = 2 um reference
  suffers narrow-width effects. Each tail is now ten units of the reference geometry.
- **Tail 6 to 8% above its DC value in phi2.** Larger tail units (W = 8 um, L = 1 um) with 5 pF on
  vbn let the turn-on kick lift vbn by about 8 mV. Units went back to W = 4 um, L = 0.5 um with
  10 pF on vbn, which leaves the tail 1.3% above DC.
- **Compression at ss_cold with vcmx = 1.1 V and a 0.2 V cascode drop.** Pair V_DS fell to
  0.16 V at -0.6 V output, with the incremental gain at 89% of mid-scale. The cascode bias drop
  was cut to 0.18 V.
- **Stage gain 2.86 in the first whole-stage ramp.** The ramp ran on an early amplifier with the
  gain and input capacitance above (a1 near -3.6, 114 fF), so beta fell to about 0.78. With the
  fixed amplifier a 6-cycle stage transient at tt gives a residue of 25.6 mV for 6.25 mV at the
  amplifier input (G = 4.09, beta 0.878).
- **Stage input rebuilt up to 10.8 mV off at ss_cold.** The first ss_cold ramp gave 1 bad sample
  and a rebuild error of 6.1 mV rms, with the bit of comparator 4 weighing 8.7% too much in a fit
  of the residue. Its cause was in the DAC: the switches that pass mid-rail levels (the input
  switches and the group 8 and dither switches to vcm) were standard transmission gates, and at
  1.62 V and -20 C both devices sit near cut-off at 0.9 V with body effect (179 kohm for
  wn = 2 um, wp = 4 um). Group 8 had not reached vcm by the read, so the top plates drifted in
  phi2 by an amount that followed the sign of the input. Those switches are now low-threshold
  gates (5.5 kohm at the same widths), and the DAC alone at ss_cold holds its top-plate step
  within 20 uV from 5 ns to 44 ns into phi2.
- **`pwl file=` refused by ngspice 45** ("parameter value out of range or the wrong type"). The
  dither stimulus is a whole source card in benches/stimulus/dither.pwl, included by the benches.
- **Stage transients ten times slower than needed.** A tran step of 0.1 ns also set the largest
  time step, giving 1,000 points a cycle. The benches give tstep = 1 ns and tmax = 2 ns, and the
  edges still get their breakpoints. The DAC alone went from 10 s to 1.3 s for two cycles with
  the same top-plate result within 3 uV.
- **Noise bench read the top plates alone.** Their noise in phi1 includes the bottom-plate noise
  that the sampled charge does not see, and one group's capacitor alone overstates it because the
  groups' switch noises are partly independent. The bench now reads the top-plate charge over the
  sampling capacitance through a probe that sums the voltage across every group.
- **Comparator thresholds moved by up to 145 mV through input kickback.** With the pairs wired
  straight to the inputs, the StrongARM integrated in about 60 ps, faster than the 200 ohm line
  with 0.5 pF could recover, and comparators 1 and 7 never flipped within +-0.575 V. Each of the
  four gates now sits behind its own 5 kohm res_high_po with 100 fF of MIM to vss. The four
  networks are equal, so the threshold stays exact, and the gate lag of about 0.7 ns moves the
  effective decision instant to about 43.8 ns, close to the sampling edge.
- **Comparator trips depended on history.** A NAND latch driven straight from the StrongARM
  outputs loaded them unequally by state, which shifted one trip by 22 mV. An inverter now buffers
  each StrongARM output into a NOR latch.
- **Ladder taps too slow to recover.** With 1 pF a tap the kick recovered with a 30 ns time
  constant and left 8 to 9 mV of systematic error on the outer thresholds (290 fF still left
  5 mV). 100 fF a tap leaves 0.75 mV at tt. The remainder at the next decision is common to taps
  k and 8 - k within 0.06 mV.
- **Comparator bench decided on slow strobe edges.** With a 20 ns largest step ngspice stepped
  over some pulse-source edges, which gave history-dependent errors up to 25 mV. The strobe is a
  piecewise-linear source with its corners listed, and every edge is checked for a time point.
- **First strobe of each search pass had no previous cycle.** Starting each pass from a fresh
  operating point moved comparator 1 by about 2 mV. The search is one continuous transient that
  pauses and resumes between passes.
- **Comparator search took 45 CPU-s a sample.** Four separate runs and a 1 mV staircase cost
  2.7 s a start and 0.35 s a strobe. One session, a halving search down to 0.5 mV and a 20 ns
  largest step brought it to 57 strobes and about 20 CPU-s. The search also runs at
  reltol = 1e-3 against the project's 1e-4, because both gave the same trips within one 0.5 mV
  step on two mismatch samples at tt and 1e-3 takes less than half the CPU.
- **Noise bench gain 4.68 at ss_cold against 4.39 in the stage.** The 1e12 ohm resistors that
  held the floating top plates for .op let the node's leakage set their level, which was 0.907 V
  at ss_cold instead of 1.1 V (0.967 V at tt, 1.200 V at ff_hot). At ss_cold the pair's sources
  sat at 0.149 V with 43 mV across the tail cascode, and the amplifier gain read 5.16 against
  4.87 at the stage's level. The top plates are now held by 1e9 H inductors, a DC short that
  resonates near 6 Hz and adds no noise. Their reference is the common mode that a
  three-conversion transient in the same deck reads at 94 ns. That level is 1.034 to 1.041 V
  over the corners and lies within 0.1 mV of the top plates' common mode in a 6-cycle stage
  transient at +100 mV input (tt and ss_cold). The post script fails if the phi2 operating point
  is more than 1 mV off that level.

## Gain spread

The first stage ran its gain from 3.497 (ss_hot) to 4.451 (ff_cold) in stage_ramp, a ratio of 1.273
against the 1.286 that 3.5 to 4.5 allows. We split it into the amplifier and the DAC's share before
changing anything. The amplifier's a1 from amp_sweep ran from -4.2475 (ss_hot) to -4.9399 (ff_cold),
a ratio of 1.163, and G / abs(a1) gave beta from 0.82 to 0.91.

- **beta followed the MIM corner twice.** One 2.64 um MIM unit is 15.57 fF at tt, 18.56 fF with high
  C and 12.93 fF with low C (AC run of one unit at 10 MHz), so C_T moves by 18% against MOS parasitics
  that do not. The MIM neutralisation capacitors moved with it, and they cancel (A - 1) times their
  value. The amplifier's input capacitance was therefore 26 fF at ss_cold and 62 fF at ss_hot (10 MHz
  AC, input common mode 1.04 V). Without neutralisation it is 111 to 120 fF, and 58 to 63 fF with the
  outputs held, which puts the pair's Cgd near 12 fF a side.
- **gm x R_S followed temperature and the resistor corner.** With the tail fixed by iref, gm/I_D falls
  from cold to hot while R_S goes from high R at -20 C to low R at 85 C (325 ohm/sq moves by +45 and
  -48 ohm/sq), so x = gm R_S / 2 moves by about 1.7 times between the ends.

Attempts, each on the schematic:

1. Off NMOS devices (W = 45 um, L = 0.15 um, drain and source on the opposite output) replaced the
   MIM neutralisation, and bias_mirror copied a Widlar current (xm1 2/1, xm2 8/1, R_E 48 kohm, PMOS
   fold at L = 1 um) into the reference stack, so the tail rises with T and falls with R. The input
   capacitance stayed between 46 and 50 fF over the five corners, and a 10-level short stage
   transient gave G from 3.767 (ff_hot) to 4.165 (ss_cold), a ratio of 1.106. It failed on matching.
   amp_sweep at ss_hot with 20 mismatch samples gave a tail of 111 to 143 uA and HD3 of -43.2 dBc at
   sample 17, because the small Widlar and fold devices set the tail to 6% rms while the nominal ss_hot
   tail (130 uA) already used most of the drain headroom at 1.62 V.
2. The Widlar pair went to L = 4 um (xm1 4/4, xm2 8/4, ratio 2) and the fold to L = 8 um. xm1 now runs
   in moderate inversion, which compensates less, so the ss_hot tail sits near 110 uA. The tail's
   spread over mismatch fell to 3% rms at ss_hot, and the same short transient gave G from 3.640
   (ss_hot) to 4.147 (ff_cold). Analog power at tt was 237.4 uW (`signoff sim ... power`), too close to
   the 240 uW that we keep as margin.
3. The tail was cut to about 95 uA at tt (R_E 69 kohm) with R_S and R_L raised by 10%, which keeps x
   and A. R_L was then trimmed to centre the ends of the spread on the row's geometric centre.

The result, from `signoff sim signoff/nempipe.toml stage_short` and `amp_sweep` on the schematic
(nominal devices, amp_sweep at vcmx):

| corner | stage_short.gain | amp_sweep a1 | amp_sweep tail (uA) | amp_sweep HD3 (dBc) |
|---|---|---|---|---|
| tt | 4.068 | -4.724 | 95.1 | -56.7 |
| ss_cold | 4.162 | -4.758 | 78.3 | -55.0 |
| ss_hot | 3.742 | -4.441 | 109.0 | -52.8 |
| ff_cold | 4.222 | -4.812 | 77.1 | -56.5 |
| ff_hot | 3.831 | -4.562 | 109.0 | -57.6 |

The ratio is now 1.128, with 6.9% to the low limit and 6.6% to the high one. amp_sweep at ss_hot with
20 mismatch samples gives HD3 of -51.6 dBc at worst, and `signoff sim ... power` at tt gives 222.2 uW
analog. The bias takes 19 uA at tt (iref, 2.3 uA in the Widlar branch and 6.9 uA in the stack)
against 10 uA before.

With the amplifier drawn and extracted (`signoff sim ... stage_short` with the layout key set) the
gains were 4.064 (tt), 4.158 (ss_cold), 3.739 (ss_hot), 4.218 (ff_cold) and 3.826 (ff_hot). The
drawn wiring adds about 3 fF a side at the inputs over the old estimate (10 MHz AC run), which
costs 0.1% of G, and the ends stayed centred, so the neutralisation was not trimmed.

- **HD3 of -43.0 dBc at a crossed corner.** The first crossed-corner run on this design gave HD3 of
  -47.5 dBc at ss, 1.62 V, 85 C with high R and C (nominal), and 20 mismatch samples of amp_sweep
  there (`--corner ss_cold --at temp=85`) gave -43.0 dBc at worst, three samples past the row.
  The Widlar tail falls with R only in part, so high R at 85 C gives the largest load drop, and at
  the sweep's common mode of vcmx = 1.1 V the pair kept 0.19 V of V_DS at the -75 mV end. vcmx
  went to 1.05 V, which lowers the pair's source by 50 mV while the cascode keeps 0.12 V or more at
  ss_cold. The same 20 samples then gave -47.6 dBc at worst (-49.0 dBc at ff, 1.62 V, 85 C, high R
  and C), and the five locked corners with 20 samples each gave -53.4 dBc at worst (ss_cold).
- **Code-dependent residue errors at ss_cold with vcmx = 1.05 V.** stage_short gave 4.123 against
  4.158 with errors of up to 15 mV on codes 2 and 5. The top-plate switch was a standard gate, and
  at 1.05 V, 1.62 V and -20 C its PMOS is barely on with body effect while its NMOS is off, so the
  plates were not reset between conversions. The top-plate switches are now low-threshold gates
  like the other mid-rail switches, and stage_short gave 4.077 (tt), 4.167 (ss_cold), 3.776
  (ss_hot), 4.214 (ff_cold) and 3.838 (ff_hot) with offsets under 25 uV.

## Amplifier layout

`layout/gmr_amp.py` draws the core in 57 x 77 um. These failures were met on the way to a clean
`signoff run signoff/gmr_amp.toml` (KLayout deck, Magic and LVS), each with its fix:

- **LVS refused the schematic.** The four ideal wire-load capacitors in cells/gmr_amp.sp fail LVS.
  They were removed, because the extraction now supplies those loads.
- **rpm.2 in KLayout.** Each resistor had its own rpm box, 0.84 um from the next. One rpm, psdm and
  npc box now covers each resistor group.
- **li.5 at the ends of the source and drain strips.** The contact columns start 0.1 um inside the
  diffusion, so li encloses them.
- **m1.6 on gate contact pads.** Pads of 0.29 x 0.23 um were under the area rule and are now
  0.33 x 0.29 um.
- **nsdm.1 between the stacked cascodes.** A 0.6 um diffusion gap left 0.35 um between implants.
  The gap is 0.8 um.
- **capm.11 in Magic.** A met3 stub off a MIM bottom plate counted as other metal within 1.34 um.
  This went with the MIM neutralisation capacitors.
- **licon.9 and psdm.5a at the reset PMOS.** Its gate contact sat 0.19 um from p+ diffusion, so
  contacts next to p+ get a longer poly neck.
- **poly.2, npc.2 and li.3 at the MOS neutralising devices.** One contact head per finger put the
  heads 0.11 um apart at a 0.44 um finger pitch. The fingers now share one poly bar beyond the
  diffusion, contacted at every finger, and the bar ends reach 0.135 um past the last contacts
  (licon.8).
- **inp and inn open at the neutralising devices.** The gate bus stopped 0.03 um short of the
  devices' met1 bar, which also broke m1.2. The bus now ends on the bar.
- **LVS opens with 14 tail units and with 4 um switches,** found on scaled copies of the cell. The
  drain buses now span every drain, and a met3 jog lands the source trunk on the switch strip.

## Open observations

- Resolved: the noise bench read a stage gain of 4.68 at ss_cold against stage_ramp's 4.39. The
  suspected cause, the 60 mV common-mode drop of the floating top plates in phi2, was refuted by a
  run. With the top plates held at exactly vcmx (1.1 V) the bench reads 4.379 at ss_cold, and
  moving them to the stage's level (1.041 V) raises G by about 0.5% only. The cause was the bench's own hold
  (see the noise bench note under Failures and fixes). The bench now holds the stage's phi2
  common mode, and its gain follows stage_ramp's within 0.3% at every corner. The table gives
  `signoff sim signoff/nempipe.toml noise` at each corner on the schematic, against stage_ramp.gain
  from the CI run in the README (schematic). Noise figures are .noise estimates.

  | corner | top_cm_v (V) | noise.gain | stage_ramp.gain | ktc_uv | amp_uv | input_uv |
  |---|---|---|---|---|---|---|
  | tt | 1.038 | 4.005 | 4.005 | 115.2 | 195.5 | 226.9 |
  | ss_cold | 1.041 | 4.402 | 4.391 | 94.4 | 183.2 | 206.1 |
  | ss_hot | 1.035 | 3.496 | 3.497 | 136.3 | 220.0 | 258.8 |
  | ff_cold | 1.039 | 4.451 | 4.451 | 97.6 | 185.1 | 209.3 |
  | ff_hot | 1.034 | 3.512 | 3.518 | 139.7 | 220.6 | 261.1 |

  The amplifier part at ss_cold rose from 161 uV to 183 uV with the corrected operating point.
  The remaining differences, 0.25% at most, were not chased further, because the bench gives a
  small-signal gain at zero input and stage_ramp a least-squares slope over the ramp.
- The noise table above was run before the gain-spread change below, on the earlier bias and
  neutralisation.

<!-- crossed corners: begin, written by make crossed -->
## Crossed corners

This section is written by `make crossed` (benches/crossed.py) and replaced on every run. The last
run was on 2026-12-20 and took 6.3 min of wall time with 5 simulations at a time.

The 16 crossings are the combinations of the specification's ranges: ss and ff, 1.62 and 1.98 V, -20
and 85 C, and low and high resistors and capacitors together. Each one is reached from the locked
corner with the same process and passives (ss_cold for ss with high R and C, ss_hot for ss with low,
ff_cold and ff_hot likewise for ff), with the supply and temperature set by `signoff sim
signoff/nempipe.toml BENCH --corner BASE --at vdd=V --at temp=T --samples 0`. Every figure comes
from the extractions of the five drawn blocks that the configuration lists, at nominal devices (no
mismatch), from one run each of amp_sweep, comp_trip and stage_short.

A crossing fails where a bench does not run or a figure misses its specification row (HD2 and HD3 at
most -44 dBc, stage gain 3.5 to 4.5, trip error at most 30 mV). It misses margin where HD2 or HD3
lies above -50 dBc. Note that the rows judge HD2 and HD3 with mismatch, and the trip error by the
mean plus three standard deviations over 30 mismatch samples of the largest of the seven, so these
nominal runs show only the systematic part. The amplifier is symmetric at nominal devices, so its
HD2 here is only the sweep's numerical floor.

16 of 16 crossings meet every row and margin, and 0 fail.

| process | supply (V) | temp (C) | R and C | a1 | a2 (1/V) | a3 (1/V^2) | HD2 (dBc) | HD3 (dBc) | output CM (V) | tail (uA) | trip errors 1 to 7 (mV) | worst trip (mV) | stage gain | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss | 1.62 | -20 | high | -5.0038 | 2.89e-10 | 7.554 | -233.3 | -53.5 | 0.933 | 84.6 | -4.75 -5.25 -3.25 -0.75 +1.75 +2.25 -0.75 | 5.25 | 4.199 | met |
| ss | 1.62 | -20 | low | -4.8102 | -3.65e-07 | 7.607 | -170.9 | -53.1 | 0.979 | 105.4 | -1.25 +1.25 +1.75 -0.75 -3.75 -3.75 -3.75 | 3.75 | 3.807 | met |
| ss | 1.62 | 85 | high | -4.8380 | -2.44e-11 | 8.831 | -254.5 | -51.8 | 0.809 | 94.7 | -6.75 -6.75 -4.25 -1.25 +1.75 +2.75 -0.25 | 6.75 | 4.087 | met |
| ss | 1.62 | 85 | low | -4.6654 | 7.65e-07 | 7.363 | -164.2 | -53.1 | 0.865 | 117.5 | -1.25 +0.25 +0.75 -1.25 -3.25 -4.75 -5.25 | 5.25 | 3.719 | met |
| ss | 1.98 | -20 | high | -5.0648 | -2.54e-10 | 6.805 | -234.5 | -54.5 | 1.287 | 85.3 | -4.25 -4.25 -3.25 -0.75 +1.75 +2.25 +0.25 | 4.25 | 4.257 | met |
| ss | 1.98 | -20 | low | -4.8654 | 1.82e-07 | 7.110 | -177.1 | -53.7 | 1.333 | 106.4 | +0.25 +2.25 +2.25 -0.75 -3.75 -4.25 -3.75 | 4.25 | 3.857 | met |
| ss | 1.98 | 85 | high | -4.9546 | -3.32e-10 | 5.394 | -232.0 | -56.3 | 1.163 | 95.4 | -5.75 -5.75 -3.75 -0.75 +1.75 +2.75 +0.75 | 5.75 | 4.178 | met |
| ss | 1.98 | 85 | low | -4.7603 | 2.72e-07 | 5.528 | -173.4 | -55.7 | 1.219 | 118.5 | -0.25 +1.75 +1.25 -0.75 -3.25 -4.75 -4.75 | 4.75 | 3.791 | met |
| ff | 1.62 | -20 | high | -4.9656 | 2.43e-08 | 7.987 | -194.7 | -52.9 | 0.958 | 79.8 | -6.25 -6.25 -4.25 -0.75 +1.75 +2.25 +0.25 | 6.25 | 4.164 | met |
| ff | 1.62 | -20 | low | -4.7711 | -5.92e-07 | 8.095 | -166.6 | -52.4 | 1.003 | 99.1 | -2.25 -0.75 -0.25 -0.75 -2.25 -3.25 -3.25 | 3.25 | 3.764 | met |
| ff | 1.62 | 85 | high | -4.7955 | -2.84e-07 | 8.929 | -173.1 | -51.6 | 0.838 | 89.3 | -8.25 -7.75 -5.25 -1.75 +1.25 +2.75 -0.25 | 8.25 | 4.033 | met |
| ff | 1.62 | 85 | low | -4.6191 | 4.89e-09 | 7.546 | -208.0 | -52.8 | 0.894 | 110.7 | -3.75 -1.75 -1.25 -1.75 -2.25 -3.75 -4.75 | 4.75 | 3.659 | met |
| ff | 1.98 | -20 | high | -5.0266 | -1.61e-08 | 7.273 | -198.4 | -53.8 | 1.312 | 80.4 | -5.25 -5.75 -3.75 -0.75 +2.25 +2.75 +0.75 | 5.75 | 4.222 | met |
| ff | 1.98 | -20 | low | -4.8261 | -2.72e-10 | 7.638 | -233.5 | -53.1 | 1.358 | 100.0 | -1.25 +0.25 +0.25 -0.75 -2.25 -3.25 -3.25 | 3.25 | 3.814 | met |
| ff | 1.98 | 85 | high | -4.9103 | -6.72e-10 | 5.705 | -225.8 | -55.7 | 1.193 | 90.0 | -6.75 -6.75 -4.25 -1.25 +1.75 +2.75 +0.75 | 6.75 | 4.130 | met |
| ff | 1.98 | 85 | low | -4.7131 | -2.52e-07 | 5.846 | -174.0 | -55.2 | 1.249 | 111.5 | -1.75 -0.25 -0.25 -1.25 -2.25 -3.75 -4.25 | 4.25 | 3.735 | met |

Extremes over the crossings that ran:

- highest HD2 (dBc): -164.2 (ss_1.62v_85c_low)
- highest HD3 (dBc): -51.64 (ff_1.62v_85c_high)
- lowest stage gain: 3.659 (ff_1.62v_85c_low)
- highest stage gain: 4.257 (ss_1.98v_-20c_high)
- largest trip error (mV): 8.25 (ff_1.62v_85c_high)
<!-- crossed corners: end -->

## Calibration schedule

This section records the first schedule. It was replaced by the one in "Estimators at the limits"
below, and its figures are those of the first design.

The estimators follow the letter's equations (3) and (5): each step is mu times the dither's sign
times D_LMS, or times abs(D_LMS) for alpha2. The dither enters the residue with a minus sign
(dith = 1 adds 18.75 mV to the DAC level), so the sign taken is -1 for dith = 1. The schedule was
chosen on the model with ideal stages at gain 3.5 to 4.5, HD2 and HD3 between 0 and -44 dBc,
190 to 200 uV of input noise and a -0.5 dBFS sine near 1 MHz, judging each choice by the R12 rule
(`benches/measure/convergence.py`). The figures below are from those model runs.

- First cut: 2^-22 for 2^19 samples, then 2^-26, all three coefficients from the start. From the far
  start (alpha1 = 4/4.5 at G = 3.5) alpha1 and alpha3 settled at 1.094 and 0.205 (the true values
  are 1.143 and 0), with SNDR at 50 to 53 dB after 2^22 samples. alpha1 and alpha3 are driven by the
  same error, and the gated samples differ little from the whole set, so one combination of the
  two settles fast and the other about 40 times slower than alpha1 alone. While alpha1 closes a
  22% error, alpha3 integrates that error too and lands on the slow combination, where it stays.
  Fix: alpha2 and alpha3 update only in the second gear.
- Second cut: alpha2 and alpha3 held for 2^18 samples. Both starts then ended alike, but the run
  needed 2.4M samples by the R12 rule. At 2^-22 alpha1 wanders by about 0.65% rms, the switch to
  2^-26 freezes whatever error it has at that moment, and the slow gear needs about a million
  samples to remove it. A slow gear of 2^-25 recovers faster but wanders enough (0.23%) that SNDR
  moves by more than 1 dB between checkpoints. Fix: a first gear of 2^-23 (0.47% rms wander,
  still settled from a 16% error within 2^19 samples), then 2^-26.
- Kept: alpha1 alone at 2^-23 for 2^19 samples, then all three at 2^-26, alpha2 and alpha3 gated at
  64 LSB12 on the dither-free residue. The ideal stages converged in 0.52M to 1.9M samples, the last
  being G = 3.5 from the far start with HD2 and HD3 both at -44 dBc.

The estimators take D_LMS from the conversion path itself, that is from the bank in use, rather
than from a second correction with the running estimates, which would need a multiplier for
alpha1 x D_RES. The bank lags the estimates by at most 64 + 17 samples, against a loop time
constant of more than 2^16 samples, so the loop behaves as the undelayed one.

Note that alpha3 still moves only along the slow combination, so within a run of 2^22 samples it
stays close to zero and alpha1 absorbs the mean slope of the stage's HD3. With HD3 at -44 dBc and
comparator errors of 30 mV, SNDR is then 54 dB and INL 1.7 LSB; at the amplifier's own HD3 (about
-55 dBc) the loss is below 1 dB. tests/test_model.py checks that alpha3's mean update points to a
known HD3 from both sides; it does not wait for alpha3 to arrive.

## Estimators at the limits

The schedule above passed the corners only because the amplifier's HD3 is about 10 dB inside the
-44 dBc limit. On stages at the limits (HD2 and HD3 of -44 dBc, G = 3.5 or 4.5, 30 mV comparator
errors, 200 uV of noise) it read 53.4 to 54.7 dB at 2^21 samples, never converged by the R12 rule
and left INL at 1.3 to 2.0 LSB, with alpha3 between 0 and 0.01 where the SNDR-best value is 0.06
to 0.09.

### Why the loops were parallel

With the gate on the dither-free residue e, the mean update of a loop over a set of samples is
the mean slope error over that set plus a term at each boundary of the set, because the dither
moves samples across it. On a flat density the boundary terms cancel the inside of the set, so a
set's drive on alpha1 comes only from where the density ends (the sub-range edges, near 256 LSB12,
and the test sine's turning points). For the cube the drive of the set above T on a flat density
of half-width L weighs (L^3 + 2 T^3)/L^3 against alpha1's, so every set that reaches the edges
gives alpha1 and alpha3 nearly the same row: 1.03 at T = 64. The sets of the first design read
-0.1 to 0.03 for 1 - (cross drives)/(own drives) at the limit stages, where 0 is parallel. At
T = 224 the weight is 2.34, and the loops read 0.48 to 0.64 in the model test.

### What is built

- alpha1 takes every sample, alpha2 the samples above 64 LSB12, alpha3 those above 224 LSB12.
- Each alpha3 step is also taken off alpha1 at a quarter (3 alpha1 E[e^2]/512^2 for a busy
  residue), so that alpha1 follows the change of mean slope that alpha3 makes instead of
  relearning it in its slow gears.
- The gears count updates in blocks of 2^17, with the step shifts tabled in the datasheet.

alpha1 leaves a 22% start error within one block at 2^-21, and its last gears are slow enough
that SNDR at 64 to 65 dB stays within the R12 band. alpha3 waits until alpha1 is within about 2%,
because before that its set sees mostly alpha1's error and overshoots.

### Schedules tried

The schedules were compared on the model with a copy of its loop that rebuilt the bank at each
window's end rather than in place, on 16 stages (G 3.5 and 4.5, HD2 and HD3 of -44 dBc of both
signs with alternating 30 mV errors, and HD2 positive with two 10 mV draws), from both starts, on
the calibration sine of the model bench. "Late" counts runs that converged after 2^21 samples.

| schedule | worst convergence | late | worst SNDR at 2^21 | worst at 2^22 | worst INL |
|---|---|---|---|---|---|
| first design: alpha1 every sample, alpha2 and alpha3 above 64, 2^-23 then 2^-26 | never | 17 of 32 | 53.4 dB | 53.6 dB | 1.99 LSB |
| alpha3 above 192, same gears | 4.19M | 32 of 32 | 54.8 dB | 57.2 dB | 1.28 LSB |
| alpha3 above 224, alpha2 and alpha3 at 2^-22 from 256K, 2^-26 from 1.5M | 3.80M | 25 of 32 | 57.9 dB | 61.5 dB | 0.75 LSB |
| and alpha1 at 2^-24 from 256K to 1.5M | 3.34M | 9 of 32 | 60.4 dB | 61.5 dB | 0.71 LSB |
| alpha3 band 64 to 144 with its step negated, alpha1 every sample | never | 6 of 32 | 54.5 dB | 54.8 dB | 1.50 LSB |
| alpha1 above 192, alpha3 band 64 to 144 negated | never, diverged | 30 of 32 | 39.7 dB | 38.8 dB | 8.95 LSB |
| alpha3 above 256, alpha3 gears 2^-21 to 2^-26 from 384K | 3.15M | 5 of 32 | 62.8 dB | 62.7 dB | 0.58 LSB |
| and alpha3's step fed to alpha1 at a quarter, alpha1 down to 2^-27 | 2.16M | 2 of 32 | 62.4 dB | 62.8 dB | 0.57 LSB |
| and alpha1 at 2^-21 for the first 128K | 1.31M | 0 of 32 | 62.9 dB | 62.9 dB | 0.57 LSB |

The last of these was then run on 27 stages (the 16 and the 8 missing HD2-negative draws, and three
stages of -55 dBc at G = 3.7, 4.0 and 4.3 with 10 mV draws, like the corners) with four seeds of
the dither and the noise:

| alpha1 gears after 1M | worst convergence | late | worst SNDR at 2^21 |
|---|---|---|---|
| 2^-25 from 1M, 2^-26 from 1.25M, 2^-27 from 1.75M | 2.62M | 5 of 162 | 62.4 dB |
| 2^-25 from 1M, 2^-26 from 1.5M, 2^-27 from 2M | 2.10M | 0 of 216 | 62.2 dB |
| as built: 2^-26 from 1.5M, 2^-27 from 1.75M, 2^-28 from 2M | 1.84M | 0 of 216 | 62.3 dB |
| as built, without the feed to alpha1 | 1.90M | 0 of 108 | 62.3 dB |
| as built, alpha2 and alpha3 also a gear lower from 1.75M | 1.84M | 0 of 216 | 62.3 dB |

The late runs were the -55 dBc stages, where SNDR sits at 64 to 65 dB and 0.3% of alpha1 wander
moves it by 1 dB. The feed was kept for its 0.5 dB at 2^21 samples.

### Failures met

- The alpha3 gate first sat at 256 LSB12. With ideal comparators the residue ends exactly there,
  so almost no sample passed, and alpha3 stayed wherever the first blocks had left it (0.0505
  against 0.0747, flat from 1M to 4M samples on a G = 4 stage). Fix: the gate at 224 LSB12, which
  leaves the outer 12% of each side for any comparator error within the 30 mV limit. At the
  limit stages 224 and 256 read the same within 0.1 dB.
- alpha3 started at 128K samples at 2^-22 while alpha1 was still 10% off (from the 4/4.5 start
  at G = 3.5). Its set then saw mostly alpha1's error, it overshot by 0.02, and the pair took
  about 3M samples to come back along their slow combination. Fix: alpha3 idle for two blocks,
  and alpha1's first block at 2^-21.
- alpha1 at 2^-24 until 1.5M samples wandered 0.57% in 130K samples on the stages with 10 mV
  draws, which share one noise record, and the switch to 2^-26 froze that error. Fix: alpha1 a
  gear lower every 512K samples, with the feed taking alpha3's change of mean slope.
- The model test of the drive matrix first asked every diagonal entry to be negative. With
  alpha3's share, alpha1's row has a positive diagonal in blocks 4 and 5 (alpha3 at 2^-21, alpha1
  at 2^-24), because alpha3's set answers alpha1's error and a quarter of that comes back. The
  pair still settles (both eigenvalues negative), so the test checks each loop on its own samples
  for the stable sign and the pair with the feed for settling.
- alpha3 settles 10 to 20% from the SNDR-best value on some stages, because the loop drives the
  slope at the residue's edges to zero and the LUT's bins make that point differ from the one
  that minimises the error power. The SNDR then stays within 1.1 dB of the best coefficients at
  2^21 samples (median 0.46 dB, model_limits), so the aim of 5% was not held.

## Calibration word widths

- The first bank held alpha1 (k - 7.5) with 6 fractional bits, and the correction shifted it up by 7
  for k2. A truncation of 1/64 LSB12 became up to 2 LSB12 per code, and SNDR at checkpoints jumped
  between two values 4 to 5 dB apart as the last bit of alpha1 toggled. Fix: the weights carry 13
  fractional bits and the sum drops to 6 after the shifts.
- The RTL first held LUT entries of 12 bits and weights of 18, enough for the coefficients that the
  record reaches (alpha2 and alpha3 below 4e-4) but not for alpha3 at an HD3 of -44 dBc (0.075),
  where an entry would have wrapped while the model, in 64-bit integers, did not. Fix: every entry
  and sum is sized for the full range of the saturating estimators (+-4), weights of 19 bits, LUT
  entries of 18 and the weight sum of 28.
- Those ranges cost area and power for coefficients that no stage reaches. The estimators now
  saturate at +-2 (alpha1) and +-1/4 (alpha2 and alpha3, whose values at the limit stages are
  +-0.022 and +-0.076), and every word below is sized from those ranges. The reason for each width
  is kept next to it in `model/formats.py`.

| word | bits | range or reason |
|---|---|---|
| alpha1 estimate | 34 | signed Q.32, +-2, LSB is the slow step's increment |
| alpha2, alpha3 estimates | 31 | signed Q.32, +-1/4 |
| alpha1 average | 18 | LSB 2^-16: one LSB moves a weight by at most 0.94 LSB |
| alpha2, alpha3 averages | 14 | LSB 2^-15: one LSB moves a LUT entry by at most 0.91 LSB |
| stored weight, k = 8 to 15 | 18 | alpha1 (k - 7.5) in Q.13, below 15 LSB12 |
| LUT2, LUT3 entry | 14 | Q.6, below 116.4 LSB12 |
| weight sum | 26 | 169 weights' worth in Q.13 |
| residue, D_LMS | 19 | Q.6 |
| dout | 14 | Q.2, saturating |

The RTL stores each bank entry in the bits of its own range (1 bit for LUT3's first entry, 14 for
its last) and reads it sign-extended to the table's width.

## Calibration logic in Icarus

- Icarus 13 does not accept a whole unpacked array in a nonblocking assignment ("type doesn't match
  the context type"). This mattered for the two-bank swap, which copied entry by entry.
- The flow's clock gate (OPENROAD_CLKGATE) is a wire in the flow's own file unless the flow defines
  its macro, so a simulation with that file would lose every enable. The benches compile
  `tb/openroad_clkgate.sv` instead, a latch open while CK is low with GCK = CK and the latched E.
- Icarus functions take inputs only, so the testbench's line reader is a task.
- Icarus prints "sorry: constant selects in always_* processes are not fully supported". It only
  widens the sensitivity list; the compile log keeps it.
- The reset test was tried on the two-bank logic against two deliberate omissions in a scratch
  copy: with ready left out of the reset it counted 18 unknown bits, and with LUT3's active entries
  left out it counted 252.

## Calibration logic power and area

The two banks, 2,168 flip-flops clocked every cycle, drew about 2.3 mW at 10 MHz (gate-level
activity of the routed design from the record, typical Liberty). The logic now holds one bank that
the precompute rewrites in place, and every register that does not change on every cycle sits
behind a clock gate (OPENROAD_CLKGATE, mapped by the flow to sky130_fd_sc_hd__dlclkp_1). The
precompute runs under an enable on the single clock, with one set of forward differences that builds
the three tables in turn. Counted from the start of the averaging window, it loads the weights at 0
and writes them at 1 to 8, loads LUT2 at 9 and writes it at 10 to 17, and loads LUT3 at 18 and
writes it at 19 to 34. The correction reads the bank as it stands, so for 34 samples a window it
mixes old and new entries, and the model follows the same write order. dout stays at zero and the
estimators hold until the bank has been written once, which is why the bank needs no reset.

We chose one bank over two with a one-cycle swap. Both banks would sit behind gates, so the second
bank saves almost no power, while it costs about 380 flip-flops (about 7,600 um^2). The mixed bank
lasts 34 samples, and in the slow gear an average moves by about one LSB of 2^-16 a window, so its
effect on D_LMS is far below the LMS noise. The enable period is 1 (35 steps, against the N - 2 = 62
that the window allows). With gated registers a slower precompute draws the same energy and only
lengthens the mixed interval.

- Reading the per-entry bank registers as an unpacked array, yosys (read_slang) turned the writes
  from 16 gated processes into memory init ports and dropped the bank, leaving 388 flip-flops. Fix:
  the tables are packed wires and each entry is its own register inside its generate block.
- One gate per bank entry clocks 32 latches on every cycle. Fix: those gates sit behind one gate
  that opens only for the counts that write, and a table whose average did not move at the window's
  end is not rewritten (its entries would be the same).
- Each table first had its own forward differences, 146 flip-flops and their adders. Fix: one set of
  87 flip-flops builds the three tables in turn, loading through the adders that advance it, which
  saved 2,800 um^2 in yosys.
- The three window sums were 64 flip-flops clocked every cycle. Fix: the RTL sums each term's offset
  from the average in use and adds that sum over N to the average at the window's end, which is
  exactly the model's window sum. A deviation register is clocked only where its term differs from
  the average. Its width holds 2N - 1 steps at the largest step, so it cannot wrap in either gear.
- Each estimate is split at bit 22, the width of the largest step, and its top part is clocked only
  when a step carries into it. The top part takes its own +1 or -1 on that carry, so its adder no
  longer sees the step's sign extension (see the power split below).
- Writing a step down as the complement plus a carry, so that one adder serves both directions, did
  not change the yosys area before the split at bit 22, and it was not kept then. On the split
  estimates it saves area and power (see the attempts below), and it is kept.
- Two `signoff sim ... model` runs at different corners share build/signoff/nempipe.sim.model unless
  each has its own `--out`. Run together, the second stopped at start and a later run overwrote the
  first corner's parameters.json.

The counts below are from yosys synthesis (`read_slang`, `synth -flatten`, `dfflibmap` and `abc` to
the typical Liberty, lpflow cells not used), not from the routed flow. The enable duties are from an
Icarus run of the RTL over samples 589,824 to 655,359 of the record written with
`--samples 655360`, all in the last gear.

| | two banks (commit 8b5b8e9) | one bank in place |
|---|---|---|
| cells | 9,871 | 4,312 |
| cell area | 107,720 um^2 | 38,145 um^2 |
| flip-flops | 2,168 | 714 |
| clocked every cycle | 2,168 | 22, plus 22 behind a gate that is always open |
| clock gates | 0 | 44 |

| registers | flip-flops | clocked in the last gear |
|---|---|---|
| window count, ready, dout, bank filled | 22 | every cycle |
| alpha1 estimate, bits 0 to 21 | 22 | every cycle |
| alpha2 and alpha3 estimates, bits 0 to 21 | 44 | 74% of cycles |
| estimate bits from 22 up | 30 | 0.2% of cycles or less |
| deviation sums | 58 | 71%, 55% and 53% of cycles |
| averages and their change flags | 49 | once a window |
| sample count | 20 | never |
| forward differences | 87 | 25% of cycles |
| bank (8 weights, 8 LUT2 and 16 LUT3 entries) | 382 | at most once a window, 23% of cycles for the outer gate |

These duties come to about 135 flip-flops' worth of clocking, against the 2,168 before.

As a check before layout, yosys netlists were simulated in Icarus with the PDK's functional cell
models (zero delay) against the record. A first comparison with != passed a netlist of an earlier
revision whose dout and alpha1 were X from the first complete bank on, because an unknown compare
is false. The comparison must use !==, as tb/nempipe_cal_tb.sv does. With it, the netlist of this
revision matched the record on dout, ready and alpha1 on all of the first 598,016 samples of the
record written with `--samples 655360`.

OpenSTA, given that run's activity over samples 589,824 to 598,015 (last gear) at the typical
Liberty, reads 233 uW for the netlist of commit a657385, with no clock tree and no wire loads. The
same figure results when only one value per net and time step is kept, so zero-delay glitches do
not inflate it. The two-bank netlist reads 1.18 mW by the same method (samples 16,384 to 24,575 of
its own record), against 2.3 mW once routed. Split by the registers that each cell feeds:

| part | power |
|---|---|
| correction path (every cell that reaches dout) | 81 uW |
| estimator adders, saturation and top-part compares | 60 uW |
| flip-flops and clock gates | 79 uW |
| averaging and precompute logic | 10 uW |

Most of the estimator part was switching in the top bits: each step's sign extension flips with
the dither and the error's sign, so the upper adder bits toggled on about half the cycles although
the top part changes on about 1% of them. The top part now takes its own +1 or -1 on the carry out
of bit 22. Over samples 16,384 to 24,575 (first gear, alpha1 alone) that netlist reads 185 uW
against 193 uW before the change, and both netlists matched the record on those samples. The
last-gear figure of the present netlist was not rerun, and the routed figure will still be above
the 200 uW budget, with the correction path and the estimators' low parts as the largest shares.

The model's own figures did not move by more than 0.01 dB. Each corner's block parameters are
from one `signoff sim signoff/nempipe.toml model --corner CORNER` run (extracted amplifier, other
blocks schematic), and `benches/model_figures.run_model` was run on them with the model before
and after the change.

| corner | sndr_db before | sndr_db after | converge_samples | inl_lsb |
|---|---|---|---|---|
| tt | 62.75 | 62.76 | 1,310,720 | 0.410 |
| ss_cold | 62.53 | 62.54 | 1,245,184 | 0.460 |
| ss_hot | 60.96 | 60.96 | 1,310,720 | 0.559 |
| ff_cold | 62.40 | 62.39 | 1,048,576 | 0.528 |
| ff_hot | 62.09 | 62.08 | 1,245,184 | 0.362 |

converge_samples and inl_lsb are the same before and after at every corner.

### Switching power in the last gear

The figures in this part are pre-layout. Each netlist is from the yosys script above, simulated
with zero delay against the record written with `--samples 589824`, and OpenSTA reads its activity
over samples 524,288 to 589,823 (2^16 samples, all in the last gear) at the typical Liberty, with
no clock tree and no wire loads. The simulator is Verilator 5.046 on the netlist, with each cell's
function written out of the Liberty by yosys. Every netlist below matched the record on dout, ready
and alpha1 on all 589,824 samples. None of these changes alters a stored value, so the model and
its figures are unchanged.

| RTL | cell area | sequential | combinational | clock | total | kept |
|---|---|---|---|---|---|---|
| commit a829396 | 38,145 um^2 | 69.1 uW | 142 uW | 14.3 uW | 225.2 uW | |
| alpha2's direction from the step's sign, no negated step | 38,093 um^2 | 68.9 uW | 142 uW | 14.3 uW | 225.1 uW | yes |
| then the alpha2 and alpha3 step forced to zero while they hold | 39,017 um^2 | 69.4 uW | 154 uW | 14.3 uW | 237.7 uW | no |
| then LUT index magnitude and odd term as complement and carry | 37,769 um^2 | 68.8 uW | 142 uW | 14.3 uW | 225.0 uW | yes |
| then each estimator's low part as one adder, complement and carry | 37,328 um^2 | 69.1 uW | 135 uW | 14.3 uW | 218.8 uW | yes |
| then the dither added as one signed constant | 37,661 um^2 | 69.1 uW | 141 uW | 14.3 uW | 224.2 uW | no |
| then each top part's +1 or -1 as one adder | 37,043 um^2 | 69.1 uW | 137 uW | 14.3 uW | 220.5 uW | no |

Each row builds on the last row that was kept. OpenSTA gives the groups to three digits, and the
totals are the sums over instances. Split by the registers that each cell feeds, the kept netlist draws 78.7 uW in the correction path, 46.6 uW in
the estimator adders and top-part compares (51.8 uW at a829396), 81.0 uW in flip-flops and clock
gates and 9.9 uW in averaging and precompute. The flip-flops clocked on every cycle (window count,
dout and alpha1's low part) change on most cycles, so the next lever is narrower words in the
correction path, which changes the model's rounding.

- Forcing the step of alpha2 and alpha3 to zero while they hold drives the adder inputs to zero
  and back on the next update, so it saves no switching, while the gate's compare drives 23 more
  cells. It cost 12.5 uW and 925 um^2.
- A deviation register that is not clocked has a zero offset at its adder and holds its own
  value, so its adder is already still and isolation there has nothing to hold. The same holds
  for the top-part compares, whose inputs change only when the top part does.
- A difference of a few uW can come from abc's mapping alone. The top part's +1 or -1 as one
  adder saves 285 um^2 but read 1.7 uW more, so it was not kept. Adding the dither as one signed
  constant in place of two constant adders and a mux should be neutral, and it read 5 uW and
  333 um^2 more.
- Icarus with the PDK's cell models had not reached sample 524,288 after 6 minutes, while
  Verilator runs the whole record in 12 s. The cell modules come from `read_liberty` without `-lib`.
  dlclkp has no function in the Liberty, so the clock gate is a hand-written latch model.
- Flattening the cells into the netlist renamed the flip-flop outputs after cell pins, which OpenSTA
  cannot match, so the netlist keeps its cell instances.
- Verilator traces no signal whose name begins with an underscore unless given `--trace-underscore`,
  and most of yosys's net names do.
- In Verilator, the testbench's `$fgets` and `$sscanf` left every input at zero, and 19,965 of the
  first 20,000 samples mismatched. The testbench reads each line with `$fscanf` instead.

## Model bench

- A bench script named benches/model.py shadowed the model package for every import made with
  benches/ on the path. The script is benches/model_bench.py.
- model_match read 0.227 mV rms at tt on its first run. What remains is an almost constant
  -0.22 mV in every code, the ramp's slope (94.5 uV/ns) times an effective sampling instant 0.58 ns
  before the 44 ns read, which is the input's tracking lag. On a sine this is a phase shift, so it
  is not modelled. Ideal DAC levels with the fitted beta would read 1.73 mV rms, and with the noise
  bench's beta 2.15 mV, so the weights from benches/stage_weights.sp are what holds the row (R14).
- The fitted DAC levels at tt sit 0.12% short of ideal as a scale error, and the dither is short by
  the same ratio. beta from the fit (0.8665) is 0.65% above the noise bench's, because it also takes
  in the amplifier's gain at the stage's phi2 common mode (0.983 V) rather than at vcmx.

## Calibration logic flow

- The stock flow on rtl/nempipe_cal.sv places about 11,300 cells (2,160 flip-flops, most of them in
  the two banks). With cells abutting in the rows, the router's pin access took about 7 minutes a
  pass on two threads (13 CPU-min), and it runs before global routing, before detailed routing and
  again for the antenna repair. One free site on each side of every cell brought a pass to 1.7
  minutes (CELL_PAD_IN_SITES_GLOBAL_PLACEMENT and _DETAIL_PLACEMENT = 1).
- Placing at 25% instead of 40% without the padding did not lower the first iteration's violations
  (4,689 against 4,806), so the die stays at 40%. At 25% the router held 5 violations for two
  iterations before it cleared them.
- With the padding the clean-clone run took 62 CPU-min and 23.5 minutes on four threads, with the
  detailed router at 4,726 violations after its first iteration and none after its sixth, and a
  second pass went from 186 to none in four. The bench allows 90 minutes.
- The stock flow repairs one corner. With CORNERS = slow fast and a hold margin of 0.1 ns, the
  routed design meets setup by 23.3 ns at the slow corner and hold by 0.23 ns at the fast corner,
  with a 5% derate and each corner's own extraction (flow/slack.tcl).
- The flow writes its own copy of the constraints at each step and drops set_timing_derate from
  synthesis on, so only the repair after the clock tree sees the derate. flow/slack.tcl reads the
  project's constraints itself, so the reported slack carries the 5% derate.
- This OpenSTA has no sta::find_corner or worst_slack_corner; worst_slack -corner C -max or -min
  serves. Scripts run through `make run` lack the flow's helper procedures, so slack.tcl reads the
  Liberty files itself.
- signoff reads every `name = number` line a bench prints, so the flow's own output goes to
  build/flow/flow.log and only the figures are printed.
- Flow settings passed on the make command line broke the fill-cell step ("PLATFORM variable not
  set"). They belong in flow/config.mk.
- Lowering the global router's capacity on met1 and met2 (0.5 and 0.3, via a FASTROUTE_TCL file)
  cut the detailed router's main pass from 35.9 to 22.5 CPU-min on a stand-in of the same size. It
  is now applied (flow/fastroute.tcl), see "Calibration logic power" for the runs through the slack
  report.

## Calibration logic power

cal_flow measures the routed logic's power once the slack report is read. The flow's final netlist
(6_final.v) runs in Verilator through a record of LAST_GEAR_START + 2^16 samples, and the testbench
(flow/gate_tb.sv) compares dout, ready and the three coefficients with the record on every sample.
It dumps the netlist's nets over the last 2^16 cycles, samples 524,288 to 589,823, which begin with
the last gear. The dump opens a quarter period before the falling edge that applies the window's
first sample, so it holds exactly 2^16 input changes and as many rising and falling clock edges.
flow/cal_power.py counts each net's transitions and its time at 1, and flow/power.tcl sets them on
the net's driving pin (set_power_activity -pins, or -input_ports for an input), extracts the
routed design with the kit's nominal OpenRCX rules and runs report_power at the typical Liberty.
The clock port keeps the clock's own activity, which is the same two transitions a period.

- The simulation has zero delay, so glitch power is not counted.
- OpenSTA's -activity is in transitions per clock period: it divides by the smallest clock period
  and keeps transitions per second. On one output buffer of the two-bank design, -activity 1.0 read
  back as 1e7 per second, and the switching power (0.176 uW) was 0.5 C V^2 f with the net's 10.88 fF
  at 1.8 V. power.tcl reads every driving pin's activity back and fails on one that differs.
- cell_area_um2 counts every instance of 6_final.odb except fill and decap cells: logic, buffers,
  the clock tree, flip-flops, clock gates, the tie cell, antenna diodes and tap cells. The flow
  places no decap cells.
- The bench fails, and prints no figure, on any mismatch with the record, a short or garbled dump
  (the clock must show 2 x 2^16 transitions at a duty of 0.5), a net without simulated activity, a
  missing group of the power report, or a total that is zero or not a number.

| | two banks (commit 8b5b8e9) | one bank in place (commit efabcaa) |
|---|---|---|
| power_uw | 2,283 | 369 |
| clock tree / sequential / combinational (uW) | 866 / 988 / 430 | 96 / 61 / 212 |
| internal / switching / leakage (uW) | 1,596 / 687 / 0.06 | 193 / 175 / 0.03 |
| flip-flops, clock gates | 2,168, 0 | 773, 46 |
| cells, cell_area_um2 | 11,559, 138,668 | 5,173, 53,361 |
| core area at 40% | 305,808 um^2 | 116,518 um^2 |
| setup and hold slack | 23.55 ns, 0.233 ns | 26.50 ns, 0.184 ns |
| flow CPU, power CPU | 34.5 CPU-min, 3.9 CPU-min | 18.0 CPU-min, 1.9 CPU-min |

Both columns are runs with flow/config.mk as committed with this note, and both routed with no
violation left. The two-bank column is one cal_flow run of rtl/nempipe_cal.sv as committed here
(16 minutes on four threads). The one-bank column is run C below, on a copy of the RTL and model of
commit efabcaa. With the flow's earlier settings (clock tree up to clkbuf_16, the platform's router
capacity) the two-bank design read 2,367 uW with 952 uW in the clock tree, after 40.1 CPU-min of
flow. OpenROAD's own report at the end of the flow, which assumes a default activity, reads 16.7 mW
for the one-bank design.

Failures and fixes:

- Verilator 5.046's SAIF output counts T0 and T1 from time 0 when the dump opens later, and gave a
  counter bit one transition too many. The bench counts transitions in a VCD itself.
- Verilator leaves signals whose names start with an underscore out of the trace, and most of the
  netlist's nets are named so (_00053_): only 3,130 of 12,570 nets had an activity. The build uses
  --trace-underscore.
- With every signal traced the window's VCD was 1.6 GB, 70% of it the cell models' inner signals.
  --trace-depth did not cut them, and a Verilator control file with tracing_off on the cell models
  did (450 MB for the two-bank design, 80 CPU-s to read).
- yosys' Liberty reader leaves out dlclkp and sdlclkp, whose function is a state table, so
  flow/clock_gates.v models them: a latch open while CLK is low, and GCLK = CLK & latch. A toggle
  flip-flop behind the gate, with its enable moved in both clock phases (tests/cases), gave 203
  pulses for 203 enabled cycles and none early or short. A plain AND gate in its place gave 47
  early pulses, and the kit's own functional model in Icarus gave the same 203.
- The flow maps OPENROAD_CLKGATE to dlclkp_1 only with the macro defined, which
  VERILOG_DEFINES = -DOPENROAD_CLKGATE does for read_slang (46 gates in the one-bank design).
- A ternary around $fopen made Verilator write C++ that does not compile, and $sscanf with a
  trailing %s returned another count than in Icarus. The testbench avoids both.
- At Verilator's default -Os the two-bank netlist took 163 CPU-s to build and 2.25 s per 20,000
  cycles; at -O1 it took 87 CPU-s and 1.0 s, and at -O0 55 CPU-s and 3.2 s. The build uses -O1.
- The testbench's own signals change at the window's end, so the reader fails only on a change of
  the netlist's nets past the window.

Flow settings for the one-bank design (about 5,200 cells). Each run went through the slack report
at both corners with the 5% derate, on four threads.

| run | utilisation, padding | global router on met1, met2 | clock buffers | first pass violations | detailed route | flow | setup, hold slack | power_uw |
|---|---|---|---|---|---|---|---|---|
| A | 40%, 1 site | 0.2, 0.2 | up to clkbuf_16 | 1,960 | 15.3 CPU-min, 7 passes | 22.7 CPU-min | 25.81 ns, 0.204 ns | 419 |
| B | 55%, 1 site | 0.2, 0.2 | up to clkbuf_16 | 2,057 | 851 left after 3 passes and 14 CPU-min, stopped | | | |
| C | 40%, 1 site | 0.5, 0.3 | clkbuf_2 to clkbuf_8 | 1,241 | 9.4 CPU-min, 5 passes and a clean second run | 18.0 CPU-min | 26.50 ns, 0.184 ns | 369 |
| D | 40%, none | 0.5, 0.3 | clkbuf_2 to clkbuf_8 | 1,793 | 697 left after 2 passes and 6.3 CPU-min, stopped | | | |

- The smaller die of run B made every pass longer (5.4 CPU-min against 3.2 for the first) and left
  more to clear, so the die stays at 40%.
- Without the padding (run D) pin access took 3.7 CPU-min against 1.6 in run C, and the first pass
  3.5 CPU-min against 2.7, so the one free site on each side stays.
- With met1 and met2 held back, the first pass met 1,241 violations against 1,960, with half as
  many shorts on met1 (475 against 975), and the router finished in five passes. flow/config.mk
  takes run C's settings.
- In run A the tree builder chose clkbuf_16 for root and sinks, and put in 23 more as delay buffers
  to balance the gated branches against the others. Those drew 44 uW and the other 162 drew 81 uW
  of the tree's 144 uW. With clkbuf_2 to clkbuf_8 (run C) the tree drew 96 uW and the cell area
  fell from 55,368 to 53,361 um^2. The builder still puts in 24 delay buffers, and
  -delay_buffer_derate 0 did not remove them.

The logic with the shared precompute (commit 1f95d8b, 714 flip-flops and 44 clock gates) then went
through five more runs, each a whole cal_flow run with run C's die, padding and router settings
unless the table says otherwise. Power is power_uw of each run (last-gear window, typical Liberty,
nominal RC, zero delay).

| run | change from run C | clock tree / sequential / combinational (uW) | power_uw | cell_area_um2 | hold slack | flow CPU |
|---|---|---|---|---|---|---|
| E | ABC_AREA = 1 | 110.3 / 66.3 / 205.1 | 381.7 | 49,803 | 0.208 ns | 12.5 CPU-min |
| F | E, and the tree without dummy loads or insertion-delay balance (CTS_ARGS) | 55.7 / 66.0 / 205.1 | 326.8 | 48,978 | 0.102 ns | 16.2 CPU-min |
| G | F at 60% and no padding | 53.1 / 65.6 / 204.0 | 322.6 | 48,424 | 0.097 ns | 37.5 CPU-min |
| H | F with clkbuf_2 and clkbuf_4 only, placement not timing-driven | 44.7 / 66.5 / 213.7 | 324.8 | 48,685 | 0.087 ns | 14.3 CPU-min |
| I | F with clkbuf_2 and clkbuf_4 only (flow/config.mk as committed) | 45.5 / 67.1 / 199.2 | 311.7 | 48,529 | 0.152 ns | 18.9 CPU-min |
| J | run I's settings on the RTL with one adder in each estimator's low part (commit f6ce439), in the clean-clone CI run | 44.5 / 67.0 / 191.6 | 303.1 | 47,566 | 0.098 ns | 19.9 CPU-min |

- In run E the tree drew 110 uW, of which 31 uW went to delay buffers that balance the gated
  branches and 15 uW to the builder's dummy loads (clkload cells). With -dont_use_dummy_load and
  -no_insertion_delay (run F) both were gone and the tree drew 56 uW. Hold is repaired after the
  tree, and the fast corner kept 0.10 ns of hold slack.
- A smaller die (run G) shortened the wires but took 1% off the total only, for 2.3 times the flow's
  CPU time. The power is in the cells, not in the wires, so the die stays at 40%.
- Placement that is not timing-driven (run H) left out about 140 buffers on the high-fanout select
  nets, and the combinational part rose by 9 uW, so timing-driven placement stays. The smaller
  clock buffers of run H saved 11 uW in the tree and are kept (run I).
- RECOVER_POWER, the stock flow's downsizing of gates with slack, stops in global_route.tcl with
  STA-0103 ("-scene keyword required with multi-scene analysis") once CORNERS names two corners,
  so it is not used.
- What remains is the datapath. In run F the 6,255 nets toggled 0.19 times a cycle on average, 30%
  of them more than 0.3 times, and the combinational cells drew 205 uW: full and half adders and
  XOR gates about 70 uW, NAND, NOR, inverter and AOI/OAI cells about 90 uW, and 142 buffers that
  placement put on high-fanout nets 32 uW. The correction path and the estimators' adders work on
  every sample.

## Calibration logic for the new gears

The RTL follows the model's gear tables (ALPHA1_SHIFTS, ALPHA2_SHIFTS and ALPHA3_SHIFTS) and its
feed of alpha3's step to alpha1, and matches the record of 2,105,379 samples, which crosses every
change of gear, on every word. The gear count is a count of averaging windows from the first filled
bank on. It moves once a window, at the count that completes the bank, and stops at 2^15 windows
(2^21 updates). Its 16 flip-flops are therefore clocked once a window and not at all in the last gear,
where the old sample count had 20 flip-flops clocked on every cycle until its gear changed.

- alpha2's step is D_LMS shifted by 4, 2, 1 or 0, alpha3's is alpha2's shifted by 3, 2 or 0, and
  alpha1's is one of three words taken from alpha2's or alpha3's. While alpha3 waits, its word
  serves alpha1 alone, and at block 0 it is D_LMS << 6, which the step word still holds. A shift
  down from these words rounds as the model's does, because none of them has dropped bits.
- alpha1's move is its own step less the shifted alpha3 step and, for a step down with dropped
  bits, one more. It is one adder with a carry in, and the estimate's low part adds the result as
  before.
- The largest step is now D_LMS << 5, so each estimate is split at bit 24 and the deviation sums
  are two bits wider. alpha2 and alpha3 have separate gates, so their low parts have separate clock
  gates.

cal_rtl now runs in Verilator. The bench took 40.7 CPU-s on the full record (13.6 to build, 24.5 to
run). Icarus ran the old record at about 3,150 samples a second (532,480 samples in 169 CPU-s), which
would be about 11 CPU-minutes here. At -O1 the build and the run took the same time as at
Verilator's default, so the default is kept. cal_reset stays in Icarus, which keeps X.

The flow figures below are from `make flow` with NUM_CORES=3 in the environment (run M), against
run J of the old gears.

| | run J (commit f6ce439) | run M, new gears |
|---|---|---|
| power_uw | 303.1 | 308.8 |
| clock tree / sequential / combinational (uW) | 44.5 / 67.0 / 191.6 | 37.7 / 54.3 / 216.9 |
| cell_area_um2 | 47,566 | 49,864 |
| setup, hold slack | | 24.86 ns, 0.098 ns |
| route violations | 0 | 0 |
| flow CPU, power CPU | 19.9 CPU-min | 24.6 CPU-min, 3.9 CPU-min |

Run M has 716 flip-flops and 45 clock gates in 5,690 cells. The detailed router went from 1,405
violations through 324, 342 and 27 to none, and a second run cleared the one left. The gate-level
run matched the record on all 2,162,723 samples, and the power window is samples 2,097,187 to
2,162,722. In that window alpha3's low part is clocked on 19% of the cycles, against 74% for
alpha2's, whose gate it shared before, and the clock tree and sequential parts fell. The
combinational part, which holds the step words and alpha1's move adder, rose by 25 uW.

The area row leaves a margin of 136 um^2. The runs below are whole flow runs in a scratch folder
(the stock make, no slack or power script), each with three threads. Synthesis area is the flow's
own yosys report.

| run | RTL | synthesis area | cell_area_um2 | detailed route | flow CPU |
|---|---|---|---|---|---|
| | commit f6ce439 | 43,339 | | | |
| | each step a case of D_LMS's shifts (7, 4 and 4 words), alpha1's move as step - feed - round | 46,731 | | | |
| | then alpha1's move as one adder with a carry in | 45,977 | | | |
| K | then the gear count once a window | 45,910 | 50,400 | 1,647 to none in five passes | 29.0 CPU-min |
| L | then the steps shifted from alpha2's and alpha3's words (as committed) | 45,451 | 49,839 | 1,631 to 1 in five passes, none after a second run | 35.2 CPU-min |

- Run K missed the 50,000 um^2 row. The step selection was the largest new item. On the step logic
  alone (flip-flops on the outputs, yosys with the flow's abc script), D_LMS's shifts for each step
  read 3,560 um^2, steps from alpha2's word with four words for alpha1 3,349, and the committed
  three words for alpha1 3,032.
- abc's result moves by a few hundred um^2 with the way a function is written. The committed
  logic read 45,726 um^2 with alpha3's wait written as a compare and 45,451 with it in the case.
  Steps from alpha2's word selected by a difference of shifts read 47,026, and alpha3's step forced
  to zero below its gate, so that the feed needs no gate of its own, read 46,480 against 45,977.
  Neither was kept.
- Runs L and M of the same synthesis result differ by 25 um^2 (three more buffers, one more clock
  buffer and one more antenna diode in M, one hold buffer fewer). The largest item that the flow
  adds is the port buffers, 121 clkdlybuf4s15_1 cells of 1,211 um^2 in all.

Failures and fixes:

- `feed = gate3 ? step3 >>> FEED_SHIFT : '0` made the whole conditional unsigned, because `'0` is,
  so the shift brought in zeros. alpha1 mismatched by 2^23 from sample 262,207, the first window end
  after alpha3's first move. The feed is now assigned under an if.
- Verilator 5.046 wrote C++ that does not compile for a ternary around $fopen, as in the gate-level
  testbench. $sscanf with a trailing %s returned -1 on a line of 11 fields, where Icarus returns 11.
  The testbench scans the 11 fields and looks for a twelfth in a second scan.
- Icarus 13 rejects unpacked array parameters ("sorry: unpacked array parameters are not supported
  yet"), so the gear tables are case statements. tests/test_formats.py works out each coefficient's
  shifts from them and compares them with the model's tables.
- The old gate fault no longer applied. The new patch lowers the alpha2 gate to 32 LSB12 and
  leaves alpha3's, and cal_rtl then reads 5,040,058 mismatches.

## CI time

A clean-clone CI run took 53 minutes of wall time and about 236 CPU-minutes on 8 cores, of which
about 170 went to the ngspice benches and the model bench. We measured each bench at one corner,
relaxed the transient tolerance of the stage benches, shortened the comparator search, and aimed
the dither fault at a one-corner row. Every row keeps its samples and corners.

### Measurements

CPU times are user plus system seconds of one run of `signoff sim signoff/nempipe.toml BENCH
--corner C --samples 0 -j 1` (or `--samples N` for a mismatch bench, per sample), or the `cpu_s`
that a command bench prints. Rows marked "ngspice alone" rerun the run's own deck with ngspice
and no post script. All runs used the extracted amplifier and the schematics of the other four
blocks. They were taken while other jobs held 4 to 6 of the machine's 8 cores, and the same run
varied by up to 30% between tries (the old comparator search on one sample took 10.8 to 13.3
CPU-s), so each before and after pair was run side by side or back to back.

| bench | corner | runs in CI | before (CPU-s) | after (CPU-s) |
|---|---|---|---|---|
| stage_ramp | ss_hot | 5 | 306 | 180 |
| stage_ramp | ff_cold | | 397 | 194 |
| stage_short, ngspice alone | tt | 2 | 47 and 48 | 23 and 27 |
| power, ngspice alone | tt | 1 | 58 | 29 |
| noise | tt | 5 | 9 | 9, unchanged |
| amp_sweep, one sample | tt | 143 | about 1 | about 1, unchanged |
| comp_trip, mismatch sample 1 | ss_hot | 150 | 12.1 and 13.3 (57 strobes) | 9.0 and 10.7 (49 strobes) |
| model | tt | 5 | 87 | 51 |
| model | ss_hot | | 58 | 39 |
| dither fault, model reruns | tt | 5 before, 1 after | 58 to 87 each | 46 (on the patched copy) |
| model_match | tt | 1 | 363 | 183 |

The 143 amplifier runs are amp_hd2 and amp_hd3 (which share their 100 runs), amp_hd3_hot_high_r
(40) and the three of `signoff/gmr_amp.toml`. Scaled bucket by bucket from the CI run's own
figures, the work other than the calibration flow goes from about 170 to about 100 CPU-minutes,
and the flow comes on top of that.

| part of CI | before (CPU-min) | estimate after (CPU-min) |
|---|---|---|
| comparator row, 150 searches | 52 | 39 |
| stage_ramp at five corners | 63 | 34 |
| model bench at five corners | 15 | 10 |
| model_match | 12 | 6 |
| dither fault | 15 | 2 |
| amp_sweep rows, noise, power, stage_short, pytest, other faults | 13 | 12 |

The comparator estimate takes the mean of 42.4 strobes over the eight mismatch samples run here
(two at ss_hot, six at tt) against 57. These are estimates from single runs; the CPU time that
`.ci/run` prints for `make check` is the measure.

One whole run confirms the split. `signoff run --only spec,faults -j 3` on a copy of
`signoff/nempipe.toml` with the calibration rows and their fault left out (every stage, amplifier,
comparator and model row, function_short, convergence_tt and the comparator and dither faults) took
49.5 CPU-minutes and 17.9 minutes of wall time with three simulations at a time. In it the 149
comparator searches that ran took 8.6 CPU-s and 42.3 strobes on average (38 to 54), the five model
runs 45.4 CPU-s and model_match 161 CPU-s. Three simulations at a time load the machine less than
CI's eight, so CI's CPU-minutes will read higher.

| corner | comp_error, CI run of the README (mV) | new search (mV) |
|---|---|---|
| tt | 18.8 | 18.8 |
| ss_cold | 20.8 | 20.8 |
| ss_hot | 22.3 | 22.4 |
| ff_cold | 20.1 | 20.1 |
| ff_hot | 19.3 | 19.5 |

One search of the 150 (ff_cold, sample 22) stopped there, because ngspice put the time point of a
strobe's first corner 0.5 ps before it, and the search then required a point strictly inside each
100 ps edge. Over the 150 searches no PWL corner of the strobe was more than 0.8 ps from a time
point, so a point within 5 ps now counts as the corner. The table's ff_cold value takes that
sample from a rerun with the fix, which gives the old search's seven trips.

### Transient tolerance of the stage benches

stage_ramp, stage_short, stage_weights and power set reltol = 1e-3 in their control blocks, in
place of the project's 1e-4. On stage_short at tt, ngspice spent 73% of the transient in device
evaluation at 1e-4, with 19,677 Newton iterations over 4,462 accepted points; at 1e-3 it took
10,591 over 2,662.

stage_ramp was compared at ss_hot (lowest gain) and ff_cold (highest gain and largest residue):

| figure | ss_hot, 1e-4 | ss_hot, 1e-3 | ff_cold, 1e-4 | ff_cold, 1e-3 |
|---|---|---|---|---|
| gain | 3.78014 | 3.77799 | 4.21827 | 4.21834 |
| residue_peak_v | 0.354564 | 0.354585 | 0.395975 | 0.395981 |
| bad_samples | 0 | 0 | 0 | 0 |
| rebuild_rms_mv | 0.405 | 0.417 | 0.391 | 0.394 |
| rebuild_max_mv | 0.966 | 1.095 | 0.886 | 0.892 |

- Samples that took the same code in both runs differ in residue by 35 uV at most at ss_hot and
  28 uV at ff_cold.
- At ss_hot two samples, at -448.85 and +448.80 mV, lie 1.2 mV from the +-450 mV thresholds and
  took the neighbouring code at 1e-3, which the redundancy absorbs. They alone move the fitted gain
  by 0.06%: over the 126 samples with the same code in both runs the gain is 3.77969 at 1e-4 and
  3.77983 at 1e-3.
- At 1e-3 the other corners read 4.0812 (tt), 4.1708 (ss_cold) and 3.8428 (ff_hot), with no bad
  sample, against 4.081, 4.171 and 3.843 in the CI run of the README.
- stage_short at tt, the only corner of function_short: gain 4.07715 and 4.07721, the same codes,
  residues within 28 uV.
- power at tt: analog_uw 221.777 and 221.792, digital_uw 12.016 and 12.096. The digital figure
  moves most because the clock sources deliver small charges on 100 ps edges.

model_match at tt reads 0.2274 mV rms at 1e-4 and 0.2347 mV rms at 1e-3 (limit 2 mV). The ramp
inside it keeps every code, and its residues differ by 42 uV at most. The rest comes through
stage_weights, whose fit moves beta from 0.866528 to 0.866606 and the DAC levels by 13 uV at most.

The model bench was compared at ss_hot, where its figures are worst, with both changes in place
(reltol in stage_weights and the comparator search below):

| figure | before | after |
|---|---|---|
| sndr_db | 60.962 | 61.062 |
| converge_samples | 1310720 | 1507328 |
| inl_lsb | 0.559 | 0.564 |
| beta | 0.851330 | 0.851405 |
| dither_mv | 18.7292 | 18.7325 |
| measured trips (mV) | -447.75 to +447.75 | the same, all seven |

The convergence figure moves by three checkpoints of 65,536 samples, which is its own resolution
at this corner. The model alone, on the old parameters with one of them nudged, reads 1507328 with
the dither 3.3 uV larger, 1245184 with it 3.3 uV smaller, and 1245184 to 1310720 with the DAC levels
moved at random by 15 uV rms (four draws), while SNDR stays within 0.1 dB and INL between 0.53 and
0.59 LSB. The new beta alone leaves the figure at 1310720, and the new levels and dither alone give
1507328.

### Comparator search

The search used to step each comparator outward from its threshold by 32 mV and then halve all
seven brackets together down to 0.5 mV, 57 strobes for every sample. The reach now doubles from
4 mV (4, 8, 16, 32 mV) until the decision flips, and each pass halves only the brackets still
wider than 0.5 mV. A comparator within 4 mV of its threshold then takes 5 strobes and one within
8 mV takes 6. The nominal sample takes 36 strobes; the mismatch samples run here took 38 to 49.

At ss_hot, where comp_error is largest:

| sample | error_mv, old search | error_mv, new search | trips that differ |
|---|---|---|---|
| nominal | 3.25 | 3.25 | none |
| 1 | 16.25 | 16.25 | none |
| 2 | 10.25 | 10.25 | comparator 7, -7.25 mV old and -6.75 mV new |

Twenty of the 21 trips are equal and one moved by one 0.5 mV step. q_delay_ns and comparators_uw
are taken over the strobes that the search places, so they move a little (comparators_uw 19.02 to
19.14 uW on the nominal sample, q_delay_ns 1.250 to 1.204 on sample 2).

### Dither fault

The fault reran the model bench at five corners for the convergence row. It now fails
convergence_tt, a project row with the same figure and limit at tt alone. On a copy with the
patch and the current benches, `signoff sim signoff/nempipe.toml model --corner tt` read
converge_samples = 4259840 against 2097152 (sndr_db 17.3) in 46 CPU-s. In the whole run above,
signoff's fault check caught it and the comparator fault, and its fault phase took 46 s of wall
time.

### Tried and not kept

- bypass = 1 on stage_short at tt left the Newton iterations as they were (19,719) and moved
  residues by up to 0.39 mV at reltol 1e-4 and 1.40 mV at 1e-3.
- trtol = 20 with reltol 1e-3 took 12% fewer iterations but moved residues by up to 0.20 mV.
- abstol = 1e-10 with reltol 1e-3 took 1% fewer iterations.
- comp_trip at reltol 2e-3 or 3e-3 moved four trips of the nominal sample at ss_hot by 0.5 mV
  (comparators 1, 2, 3 and 5) for about 10% less CPU.
- comp_trip with a 50 ns largest step in place of 20 ns took the same CPU.
- stage_ramp with an 8 ns largest step in place of 2 ns, at reltol 1e-3, kept 15% fewer time
  points at tt, ss_hot and ff_cold, with residues within 43 uV, but its CPU fell by 12% at tt and
  by 1% at ss_hot (side by side with the 2 ns run). A 4 ns step saved 3% at tt.

### Clean-clone runs

Three `.ci/run` runs on clean clones measured the result on the 8 cores. The first, before the
estimators' single adders, shared the machine with yosys and Verilator runs and took 80.8
CPU-minutes and 20.0 minutes of wall time. The second and third had the machine to themselves and
took 73.7 and 70.4 CPU-minutes, 16.7 and 15.8 minutes. The third, on the sources that the README
describes, took 11 s for gmr_amp and 14 min 56 s for nempipe, side by side. Its largest items, with the
command benches' own cpu_s and the decks' times read from the times of their run folders' files:

| item | runs | CPU-min |
|---|---|---|
| cal_flow, with the gate-level power run | 1 | 20.3 |
| comp_trip (comp_error) | 150 | 19.7 |
| stage_ramp | 5 | 13.2 |
| model | 5 | 4.5 |
| model_match | 1 | 3.0 |
| amp_sweep | 140 | 2.8 |

Every figure of the three runs but the calibration logic's was the same to the printed digit, and
the second and third agree on every figure.

Three later runs, back to back on the same 8 cores and each with the machine to itself, compared
the estimators at the limits with the sources before them (commit d08755b). The table gives the
first run of the new sources; the second, on the sources as documented, read 135.7 CPU-min and
30.3 minutes with every figure the same (comp_trip 36.1, stage_ramp 34.4, cal_flow 35.5 CPU-min). The machine ran about twice
as slowly as in the runs above: stage_ramp at tt alone took 306 CPU-s against about 158.

| item | commit d08755b | estimators at the limits |
|---|---|---|
| make check | 138.9 CPU-min, 27.4 min | 130.5 CPU-min, 29.5 min |
| nempipe configuration | 26 min 20 s | 28 min 0 s |
| cal_flow, with the gate-level power run | 30.9 | 38.2 |
| comp_trip (comp_error), 150 searches | 39.8 | 32.6 |
| stage_ramp, 5 corners | 34.6 | 31.9 |
| model, 5 corners | 9.6 | 7.9 |
| model_match | 7.7 | 6.5 |
| cal_rtl | about 3 in Icarus | 0.7 in Verilator |
| model_limits | | 1.2 |

The flow grew by 7.3 CPU-min with the larger logic (5,690 cells against 5,369) and its longer
gate-level run (2,162,723 samples against 589,824). cal_rtl and the gate fault's rerun of it save
about 4.6 in Verilator. The unchanged analog items moved by up to 20% between the two runs, so
the CPU budget is judged on runs of the same hour. Against the 120 CPU-minutes that CI is held to,
every run is over on this machine, and the change itself takes 3 to 8 CPU-min less than the
sources before it. The wall time of the second run, 30.3 minutes, is 0.3 over the 30 that CI aims at,
with the nempipe configuration's 28 min 44 s set by the comparator row and the flow.

## Comparator and ladder layout

`layout/comparator.py` draws the comparator in 25.9 x 35.0 um (904 um^2). Each input device is two
fingers of 4 um, in two rows crossed so that inp, inn, refp and refn share one centroid, with a
dummy finger at each row end. The drains xa and xb leave each row on opposite sides and meet at
mirrored trunks, so both nets have the same wire length and vias. The latch, reset devices and
output buffers are mirror images about the axis, and the two cross-coupling lines differ only in
height. The four RC networks sit in two mirrored columns beside the core, resistor below and MIM
capacitor above, and the SR latch is on top. `layout/ladder.py` draws the ladder in 33.1 x 46.9 um
(1,551 um^2): ten segments in one row with the end dummies tied to vss, odd taps to a row of
capacitors above and even taps to a row below.

These failures were met on the way to clean runs of both configurations:

- **LVS refused the ladder schematic.** Its ideal cw_* capacitors cannot be drawn. The wire loads
  inside both blocks were removed, and the wires between blocks stay as estimates in the stage top
  and in comp_trip (input bus 41 fF a side, 6 fF a tap).
- **psdm.1 at the reset PMOS.** The reset pair's p+ implant ended 0.02 um from the latch PMOS
  implant. One psdm box now covers both.
- **li.5 at the strobe contacts on the reset poly bar.** The li pad enclosed the contact on one
  side only. It now reaches 0.08 um past the contact on the other side.
- **LVS counted one nfet too many.** The pair's dummy fingers had their gates on vss and source and
  drain on the tail, which LVS keeps as a device. Their gates now go to the tail through the
  source lines in the channel, so the dummies are shorted and dropped.
- **li.3 and m1.2 at the dummy gate contacts.** A stock via stack put a 0.34 um li pad 0.1 um from
  the diffusion's li and its met1 pad 0.12 um from the lowest gate track. The contact is drawn
  with a minimum li pad, and the gate tracks sit on a 0.5 um pitch 0.2 um higher.

The extraction moves the trip points. comp_trip reads 3.75, 5.25 and 4.25 mV at tt, ss_cold and
ff_hot extracted against 0.25, 2.75 and 2.25 mV on the schematic, and the error follows the
threshold (at tt from -3.75 mV at comparator 1 to -0.25 mV at comparator 6). Runs at tt on edited
copies of the extracted netlist place it in the coupling capacitors inside the comparator. With
the devices alone the error is 0.75 mV, with only the capacitors to vss 1.75 mV, and without the
couplings to outa, outb and the SR latch nodes the slope changes sign. Balancing xa and xb or the
four gate nets by added capacitors, or removing the couplings of the gate nets, moved it by 1 mV
at most. The cause is not found, and the figures are within the 30 mV limit.

## DAC layout

`layout/cdac.py` draws the DAC in 81.6 x 97.1 um (signoff measures 7,927 um^2). From the bottom up
it holds the decode and phase drivers, the switches, an 18-line bottom-plate channel, the MIM array
and the two top-plate collectors, with the top-plate reset switches at the collectors' ends and
met3 supply straps down both sides.

### Array

The 66 units of 2.64 x 2.64 um sit in 12 columns and 6 rows at a pitch of 4.12 x 4.53 um, with six
inner dummies and a ring of dummies around them. Every column belongs to one side, in pairs:
n pp nn pp nn pp n. A group takes one quad on each side, rows i and 5 - i of columns j and 11 - j,
so each group's centroid is the array's centre on both sides, and its p and n quads sit in
neighbouring column pairs. The script checks the centroids when it builds.

| group | rows | p columns | n columns |
|---|---|---|---|
| 1, 2, 3 | (0, 5), (1, 4), (2, 3) | 1, 10 | 0, 11 |
| 4, 5, 6 | (0, 5), (1, 4), (2, 3) | 2, 9 | 3, 8 |
| 7, 8 | (0, 5), (1, 4) | 5, 6 | 4, 7 |
| dither | 2 (p), 3 (n) | 6 | 4 |

The dither units take one site each of the last two quads, and the other six sites are dummies.
A single unit cannot have its centroid at the centre, so the pair's common centroid lies half a
column off it. Dummy bottom plates are vss (the ring is one met3 piece, the inner dummies have a
line of their own), and every dummy's capm is tied down to its bottom plate through via3 beside
the capm.

Each unit's bottom plate extends 0.55 um below its capm, where a via2 lands it on one of four met2
lines under its column: one for each row pair and one for the inner dummies. The lines drop to
the channel, whose met3 buses the slices feed from below.

### Top plates

A met4 bus runs along the middle of each column, over its own units, and contacts each capm
through two via3 cuts. Where it crosses the 1.2 um gaps between rows it lies over a grounded met2
strip, which separates it from the bottom-plate lines beside and below. The p buses end on a met5
collector over the middle of the top dummy row and the n buses on a second one 3.2 um above, so
only the n buses cross the other collector. The reset switches sit at the far ends of the
collectors, above the dummy columns, so that neither drop crosses the other collector.

Extracted wiring capacitance of the top plates (`signoff extract signoff/cdac.toml cdac`,
capacitance only, fF):

| to | topp | topn |
|---|---|---|
| vss | 17.53 | 17.38 |
| the other top plate | 7.59 | 7.59 |
| vcmx | 1.97 | 2.08 |
| vddd, ph1e, ph1eb | 0.80 | 0.80 |
| the other side's bottom plates | 0.64 | 0.44 |
| own bottom plates (8 groups and the dither unit) | 16.55 | 16.13 |
| total | 45.09 | 44.43 |

The own bottom-plate part adds to the signal charge, about 2 fF a group. The stage top now
carries 7 fF a side for the bus from the collectors to the amplifier, taken as 52 um of met4 to
an amplifier placed 2 um above the DAC, half of it over the amplifier's own wiring.

### Switches

The decode strip holds each group's inverter, two NANDs and two inverters, and the three phase
drivers under group 8. The switch strip above it is drawn upside down, so that the two share the
well rail, and holds each group's six transmission gates with the input switches at both ends.
Gates are contacted outside the rows onto met2 tracks, sources and drains on met2 tracks between
the rows, and met3 lanes join the tracks of the two strips. Each slice's two bottom-plate lanes
rise at places clear of the column lines, straight into the channel.

The low-threshold devices have an lvtn box 0.18 um around each device. One nfet_01v8_lvt
(w = 2, l = 0.15) and one pfet_01v8_lvt (w = 4, l = 0.35) were taken through DRC and LVS alone,
with a MIM unit and a dummy, before the array was drawn. ngspice has no nfet_01v8_lvt model under
w = 0.42 um; the smallest in the DAC is the dither's 0.5 um.

### Stage figures

stage_short on `signoff/cdac.toml`, where the DAC and the amplifier core are extracted and the
comparator, ladder and bias mirror stay schematic, against the same configuration with
`--schematic` (no wire loads in the two drawn cells) and against the main branch before this work
(`signoff sim signoff/nempipe.toml stage_short`, DAC schematic with its 12 fF top-plate loads):

| corner | extracted gain, residue_peak_v, bad_samples | schematic | main before |
|---|---|---|---|
| tt | 3.884, 0.332, 0 | 4.152, 0.354, 0 | 4.077, 0.348, 0 |
| ss_cold | 3.995, 0.340, 0 | 4.232, 0.360, 0 | 4.167, 0.355, 0 |
| ff_hot | 3.631, 0.311, 0 | 3.922, 0.335, 0 | 3.838, 0.328, 0 |

The extracted DAC takes 4 to 5% off the stage gain against the old estimates. The same loss at
ss_hot, where stage_ramp read 3.778, would leave about 3.6 against the row's 3.5.

### Failures and fixes

- **Top plates coupled 28 fF to each other.** The first array put the sides in a checkerboard of
  quads, with a met4 bus in every gap between columns, so every bus ran 0.5 um from units of the
  other side. Cutting each top plate's met4 to a pad over its via3 cuts brought it to 15.5 fF,
  with 0.66 fF from each group's bottom plate to the other side's top plate. stage_short then read
  a gain of 3.755 at tt against 4.077. Neighbouring buses of the two sides, 3.7 um apart, coupled
  0.79 fF each over the 26 um of the active rows in Magic, so the buses themselves were the cause. Columns now belong to one side in pairs and the bus runs
  over the column's own units: 7.6 fF between the top plates, 0.05 fF to the other side's bottom
  plates, and a gain of 3.927 at tt before the 7 fF bus estimate was added to the stage.
- **A met3 vss plane under both collectors added 4 fF to topn.** It was removed; nothing switched
  runs under the collectors.
- **capm.8 in Magic at a via2 0.11 um from the capm.** Magic's via2 is larger than the cut. The
  via sits 0.25 um from the capm in a 0.55 um foot of the bottom plate, which sets the row pitch.
- **nsdm.1 and psdm.1 between neighbouring devices.** Each device's implant box stopped 0.1 um from
  the next. One implant box now covers each row of a strip.
- **licon.2, ct.2 and mcon.2 where two tap rails overlapped.** Each rail is drawn once, with the
  well rail of the shared pair drawn by the lower strip only.
- **m2.2 notches on the tracks.** Via pads 0.035 um wider than a track left notches between
  neighbouring pads. Tracks now take the cut alone, with the pad on the arriving layer.
- **m3.2, m3.3cd and Magic's met3.3c/d between the side straps.** The lines are 0.44 um apart.
- **m1.2 at the right end of the decode strip.** The last supply lane sat 0.055 um from the last
  inverter and moved outside the row.
- **The row failed with the other blocks listed without a layout.** signoff holds a listed cell
  with no layout as unmet, "met on the schematic". signoff/cdac.toml lists the DAC and the
  amplifier only, and stage_short includes the comparator, ladder and bias mirror schematics
  itself, which a configuration that lists them drops.

## Bias repairs and layout

The bias now has a fold with headroom at 1.62 V, a tail recentred on the old one at tt, MOS
capacitors under smaller MIMs, and a drawn layout. Figures are from `signoff sim
build/probe.toml BENCH --corner C` on a copy of signoff/nempipe.toml with extra probe benches
(amplifier extracted, other blocks schematic, the bias schematic unless said otherwise). The
operating points come from a DC run of the bias with the amplifier held in phi2 at vcmx, and the
tail's supply slope from a DC step of vdda by 40 mV about the corner's supply.

### Supply sensitivity

At 1.62 V the old fold (xp1 4/8) needed about 1.4 V of V_SG, which left the Widlar device xm2 with
55 to 97 mV of V_DS. The fold is now xp1 16/8 and xp2 48/8 (W/L of 2), and xm2 keeps 0.19 V or
more. The wider fold also removed the compression that had held the 1.62 V tails down, and it
raised the other tails by 4 to 6%, because xp1 and xp2 now sit at closer V_SD. R_E went from 69 to
72 kohm to bring the tt tail back to 95 uA, and the cascode drop resistor from 34.7 to 40 um, so
that a tail unit keeps its V_DS above V_DSAT at 85 C and 1.62 V.

| corner | xm2 V_DS old / new (V) | tail old / new (uA) | tail slope old / new (%/V) | tail unit V_DS - V_DSAT old / new (mV) |
|---|---|---|---|---|
| tt | 0.233 / 0.417 | 94.8 / 95.4 | 5.1 / 4.4 | +3 / +25 |
| ss_cold | 0.055 / 0.190 | 78.1 / 83.3 | 153 / 7.6 | +8 / +34 |
| ss_hot | 0.077 / 0.269 | 108.3 / 116.5 | 129 / 5.8 | -26 / +2 |
| ff_cold | 0.425 / 0.575 | 76.9 / 79.1 | 3.7 / 4.8 | +16 / +38 |
| ff_hot | 0.437 / 0.656 | 108.6 / 110.0 | 3.6 / 4.2 | -12 / +11 |
| ss, 1.62 V, 85 C, high R and C | 0.094 / 0.282 | 90.7 / 93.6 | 85 / 5.1 | -3 / +25 |
| ff, 1.62 V, 85 C, high R and C | 0.121 / 0.310 | 84.7 / 87.3 | 45 / 5.2 | +3 / +30 |

The stage gain, from stage_short at the supply and from supply_gain at 20 mV either side:

| corner | gain at vdd - 20 mV, old / new | gain at vdd, old / new | gain at vdd + 20 mV, old / new | gain_pct_per_10mv, old / new |
|---|---|---|---|---|
| tt | 4.0628 / 4.0649 | 4.077 / 4.0789 | 4.0716 / 4.0735 | 0.054 / 0.053 |
| ss_cold | 4.1169 / 4.2242 | 4.167 / 4.2376 | 4.1953 / 4.2370 | 0.472 / 0.076 |
| ss_hot | 3.7231 / 3.8617 | 3.776 / 3.8777 | 3.8076 / 3.8761 | 0.561 / 0.093 |
| ff_cold | 4.2016 / 4.2297 | 4.214 / 4.2423 | 4.2073 / 4.2362 | 0.033 / 0.038 |
| ff_hot | 3.8220 / 3.8338 | 3.838 / 3.8498 | 3.8289 / 3.8412 | 0.045 / 0.048 |
| ss, 1.62 V, 85 C, high R and C | | 4.099 / 4.1286 | | - / 0.143 |
| ff, 1.62 V, 85 C, high R and C | | 4.013 / 4.0348 | | - / 0.146 |

stage_short's 12 levels and supply_gain's four give slightly different fits, so the middle
column is not exactly between its neighbours. The gain spans 3.850 to 4.242 over the five
corners and the two hot crossings, 10% above the low limit and 5.7% below the high one. power
gives 222.3 uW of analog power at tt, and amp_sweep at tt gives HD3 of -57.1 dBc and a tail of
95.4 uA.

### gain_supply is not met

The gain_supply row (at most 0.05% per 10 mV) fails at tt, ss_cold and ss_hot. Most of what is
left is the amplifier's own supply sensitivity, not the bias's.

- **Fold widened, tail recentred** (the design above). 0.053, 0.076, 0.093, 0.038 and 0.048% per
  10 mV at tt, ss_cold, ss_hot, ff_cold and ff_hot.
- **Bias held on a fixed supply.** A copy of the stage top fed the bias from its own source at the
  nominal supply, so only the amplifier, the DAC and the comparators saw the step (fold 32/8 and
  96/8, tails about 4% above the final ones). supply_gain read 0.045, 0.064, 0.084, 0.027 and 0.039,
  and 0.19 at both hot crossings. The amplifier alone in DC, with vbn and vbc held, moves its a1 by
  0.049 (tt), 0.067 (ss_cold) and 0.16 (ss_hot at vcmx) per 10 mV. At ss_hot each pair unit has
  gds of 9.3 uS at 0.41 V of V_DS, falling 6% over the 40 mV step, so the half circuit's output
  resistance (about 74 kohm with the degeneration) against the 7.2 kohm load moves the gain by
  about 0.15% per 10 mV. No bias that only holds its own tail can meet the row.
- **Tail that falls with the supply.** A resistor from vdda into the Widlar's emitter node makes
  the tail fall with vdda. 2 Mohm gave tail slopes of -8 (ss_hot) to -21 %/V (ff_cold), and
  1.4 Mohm -15 to -40 %/V, but the injected current subtracts from the PTAT current, so the cold
  tails fell by 15 to 45% (ff_cold 53.7 uA against 78.9 uA) and the compensation was largest at
  the cold corners, where the amplifier needs it least. Not kept.
- **Longer input pair (scratch copy of gmr_amp).** Pair units at W/L 12/0.3, 16/0.4 and 20/0.5
  gave a1 supply slopes at fixed bias of 0.164, 0.161 and 0.149% per 10 mV at ss_hot (0.049, 0.045
  and 0.040 at tt), so channel length alone does not fix it.

The best figure is 0.093% per 10 mV at ss_hot. A fix has to raise the pair's output resistance
against R_L (a cascoded pair, which costs headroom at 1.62 V) or compensate the tail by a law that
follows the pair's headroom rather than the temperature.

### Decoupling and settling

xcdn (10 pF) and xcdc (1.8 pF) were 5,800 um^2 of MIM. Each MIM now sits over an nfet_01v8 that
covers it, gate on the bias line and source, drain and body on vss, with the MIM's met3 bottom
plate on vss between them. The nfet gives about 7 fF/um^2 at 0.6 to 0.9 V on the gate at tt,
ss_cold and ff_hot (AC run of a 20 x 20 um device), against 2 fF/um^2 for the MIM.

| line | before | after |
|---|---|---|
| vbn | 10 pF MIM, 70 x 70 um | 2 x (1.05 pF MIM over 4.8 pF nfet 34/20), 11.7 pF |
| vbc | 1.8 pF MIM, 30 x 30 um | 0.45 pF MIM over 2.3 pF nfet 18/18, 2.8 pF |

The larger vbc capacitance takes most of the tail nodes' kick. From stage_short with vbc and vbn
saved, vbc at 94 ns against its level at 49.9 ns, and the residue's change from 90 to 94 ns, largest
over the 12 levels (schematic bias):

| corner | vbc at 94 ns, before / after (mV) | residue change 90 to 94 ns, before / after (uV) |
|---|---|---|
| ss_cold | 4.89 / 4.18 | 26.0 / 17.3 |
| ff_hot | 6.77 / 5.08 | 62.3 / 27.4 |

A precharge of the tail and cascode nodes in phi1 was not tried. The tails stay on in phi1, so any
precharge of ta, tb, ca or cb must carry the tail current of 80 to 120 uA a side, or the tails must
be switched at their gates, which dumps vbn's charge every cycle.

### Failures and fixes

- **nfet_01v8 above L = 20 um has no model.** A 35 x 35 um MOS capacitor stopped ngspice with
  "could not find a valid modelname" at every corner. The vbn capacitor is two devices of 34/20.
- **R_E in segments read 3% high.** Six res_high_po segments of 25.5 um carry their own end
  resistance, and the tail fell from 95.5 to 92.9 uA at tt against one 153 um device. The segments
  are 24.6 um.
- **vbc capacitor reached vss only through the substrate (LVS).** Its local substrate tie had no
  metal to the vss strap. A met2 strap now joins it to the Widlar row's tie.
- **met2.2 between the emitter bus and the nref bridge.** They sat 0.12 um apart over the tail
  copy. The buses are now at 0.5 and 1.15 um above the row.
- **LU.2 and LU.3 in Magic.** The MOS capacitors and the fold rows had diffusion 15 to 25 um from
  the nearest tie. Substrate ties run beside each capacitor, and each fold row has an n-tap strip
  that is also its vdda strap.
- **licon.2 and mcon.2 where tie columns overlapped the vss rail.** The columns now start at the
  rail's edge.

### Layout

`layout/bias_mirror.py` draws the cell in 58.3 x 101.1 um (5,893 um^2, against
4,416 um^2 for the amplifier). The decoupling takes about 1,740 um^2 of it.

- The Widlar pair is one row of single-gate islands, dummy, xm2, xm1, xm2, dummy, each 4/4, with the
  gates on one met1 bar (iref).
- The fold is four rows of two units, each unit two 4/8 fingers about its drain, in the order BA,
  BB, BB, AB (A is xp1, B is xp2), which puts both devices' centroids at the middle. Each row ends in
  a dummy on vdda.
- The reference stack (xcr, xtr) sits beside the Widlar row, and the nine resistors stand in one
  group under a shared implant: xrf, xrb2, xrb1, then R_E's six segments.
- Ports are labelled on met1 in the top cell: iref, vbn, vbc, vdda and vss.

With the bias extracted as well as the amplifier, `signoff run signoff/bias_mirror.toml` gives
stage_short gains of 4.0952 (tt), 4.2553 (ss_cold) and 3.8681 (ff_hot), about 0.4% above the
schematic bias, and the tail at tt reads 96.6 uA against 95.4 uA. Magic names the 0.69 um R_E
segments as the kit's characterised res_high_po_0p69, whose model reads a little lower than the
generic res_high_po at that width. On the extracted bias supply_gain reads 0.047 (tt), 0.068
(ss_cold), 0.086 (ss_hot), 0.030 (ff_cold) and 0.042 (ff_hot) % per 10 mV, and the settling figures
are 4.24 mV and 17.6 uV at ss_cold, 5.11 mV and 27.6 uV at ff_hot. supply_gain at reltol 1e-4
instead of the bench's 1e-3 gave 0.0477 against 0.0468 at tt and 0.0856 against 0.0862 at ss_hot,
for twice the CPU time (about 76 against 35 CPU-s a corner).

## The stage on five drawn blocks

Once the DAC, comparator, ladder and bias were drawn, `signoff/nempipe.toml` gave each its layout
key, so every stage, amplifier, comparator and model row runs on five extractions, while the stage
top keeps its estimates for the wires between blocks. The figures below are from `signoff sim
signoff/nempipe.toml BENCH --corner C` on the merged sources, one bench at a time.

### Gain centred again

With all five blocks extracted, stage_short read 3.899 (tt), 4.069 (ss_cold), 3.663 (ss_hot), 4.094
(ff_cold) and 3.666 (ff_hot), and 3.956 at ss, 85 C, 1.62 V with high R and C. The DAC's top-plate
wiring takes about 4% off beta, so the low corners had only 4.7% left to the row's 3.5.

- **Loads 3% longer: the hot crossing's HD3 failed.** amp_sweep with 20 mismatch samples at ss,
  85 C, 1.62 V, high R and C read -30.6 dBc at worst, with 9 samples past -44. With the loads as
  they were it still read -33.9 dBc (3 samples past). The tail current spreads from 90 to 107 uA
  over the samples (sigma 4.2%), and HD3 follows the output common mode at about 1 dB per 10 mV
  once it falls below about 0.68 V, where the pair leaves saturation at the sweep's ends. The
  spread comes mostly from the reference device xtr (3/0.5 um), whose V_T mismatch of about 4 mV
  moves the whole tail. The old fold had held the tail at 1.62 V about 3% lower by its own
  compression, which is the supply sensitivity that the bias repair removed.
- **R_S 15% and the loads 7% lower.** For the same gain a lower (gm + gmb) R_S/2 needs less load,
  so the drop on the loads falls. The hot crossings read -44.47 dBc (ss) and -44.41 dBc (ff) at
  worst, met by less than 0.5 dB.
- **R_S 20% and the loads 11% lower (kept).** The hot crossings read -46.6 and -46.5 dBc at worst,
  and amp_hd3 at ss_cold -52.9 dBc over 20 samples (-53.4 in the clean-clone run before the
  blocks were drawn). stage_short gives 4.003 (tt), 4.199 (ss_cold), 3.719 (ss_hot), 4.222
  (ff_cold), 3.735 (ff_hot) and 4.087 at the ss hot crossing, 6.3% above the low limit and 6.2%
  below the high one at the extremes. power reads 229.7 uW at tt. The lower load also lowers the
  gain's supply slope, because the pair's output resistance now loads a smaller R_L: supply_gain
  reads 0.039 (tt), 0.059 (ss_cold), 0.076 (ss_hot), 0.028 (ff_cold) and 0.039 (ff_hot) % per
  10 mV, still above the row's 0.05 at the two ss corners.

### Probes inside an extracted cell

The model bench stopped at tt with a singular matrix at node xcdac.xg3.bp. The noise deck reads
the DAC's bottom plates by their schematic paths (xcdac.xg1.bp), which signoff renames to the
extraction's flat nets (xcdac.xg1_bp) in the decks that it runs, but the model bench builds its
own copy of the deck, where the old name made a new floating node. `benches/blocks.py` now renames
such probes for every cell that the netlist gives as extracted, and fails on a probe whose flat
net is missing. The model bench then read SNDR 64.7 dB, convergence at 1,507,328 samples and INL
0.29 LSB at tt, and model_match 0.246 mV rms.

### Noise bench on the extracted DAC

The first clean-clone run on five drawn blocks had the model rows and noise_stretch unmeasured at
ss_cold and ff_hot, and the dither fault failed to run. The noise deck's short transient, which
finds the top plates' common mode in phi2, stopped in its first femtoseconds with "timestep too
small" at vrefp. Its phases rose at t = 0, so the operating point had the bottom plates floating,
and trapezoidal integration failed on the first step from there with the DAC's extraction. The
failure came and went with small changes (a rerun of the same deck outside signoff, which selects
ngspice's hsa compatibility mode, passed), and reltol 1e-3, 100 iterations a time point or phases
that start high each fixed one corner and broke another. The transient now starts in phi1 (phi1
and phi1e high at t = 0, as the DC values already were) and integrates by gear at reltol 1e-3,
after which the small-signal runs go back to trapezoidal integration at 1e-4. All five corners
run and give the same noise figures as before to the printed digit (206, 180, 230.8, 186.1 and
241.6 uV at tt, ss_cold, ss_hot, ff_cold and ff_hot), and the common mode moves by 0.1 mV at most.

### Faults on drawn blocks

The dither fault patched only the DAC's schematic. With the DAC drawn, that copy would have failed
LVS rather than the convergence row it is aimed at, so the patch now makes the same slip in
`layout/cdac.py` (the dither unit's vcm switches on ph2), and its entry rebuilds the layout. The
patched schematic and layout match in LVS. Before the noise deck's repair the patched copy failed to run
at all (the same stop at vrefp), which signoff does not count as a catch. With the repair the
model bench at tt reads 4,259,840 samples to convergence and 17.7 dB on the patched copy. The DAC's own layout fault (a unit of group 5 on group
4's bottom-plate line) is caught by its configuration's LVS.

### Comparator row on the extraction

comp_error with 30 mismatch samples at ss_hot, the corner of the largest error, reads 22.0 mV with
both the comparator and the ladder extracted, against 22.4 mV on the schematics in the clean-clone
run before. The figure is the mean plus three standard deviations, over the 30 samples, of the
largest of the seven comparators' errors in each sample, not a 3 sigma error of any one comparator.
The extraction shifts each nominal trip by up to 5 mV (section "Comparator and ladder layout"), and
the mismatch draws differ between the two netlists, so the figures agree within the statistic's
spread of 30 samples.

### Clean-clone runs on five drawn blocks

Two `.ci/run` runs on clean clones measured the drawn stage on the 8 cores, each with the machine
to itself. The first (commit 5a403b2) ended in SIGNOFF FAIL, because the noise deck stopped at
ss_cold and ff_hot (section "Noise bench on the extracted DAC") and took the model rows at those
corners and the dither fault with it. It took 210.0 CPU-minutes and 39.5 minutes. The second, on
the sources that the README describes, passed: every block configuration ended SIGNOFF PASS and
nempipe SIGNOFF OPEN with gain_supply and cal_power pending, in 260.8 CPU-minutes and 49.0 minutes.

| item | last run before the blocks were drawn (CPU-min) | second run on five drawn blocks (CPU-min) |
|---|---|---|
| make check | 135.7, 30.3 minutes | 260.8, 49.0 minutes |
| stage_ramp, 5 corners | 34.4 | 76.9 |
| comp_trip (comp_error), 150 searches | 36.1 | 71.9 |
| cal_flow, with the gate-level power run | 35.5 | 46.1 |
| model, 5 corners | 8.7 | 16.1 |
| model_match | 6.0 | 14.1 |
| supply_gain, 5 corners | | 8.7 |
| amp_sweep, 140 runs | | 9.7 |
| block configurations, wall time | 0.3 (gmr_amp) | 3.8 (cdac), 3.5 (bias_mirror), 1.5 (comparator), 1.6 (ladder), 1.0 (gmr_amp) |

The deck items are summed from the times of their run folders, the command benches from their own
cpu_s. Run side by side on a quiet machine, stage_short at tt took 50 CPU-s with the comparators
and ladder extracted against 40 on schematics, and a comparator search 18.5 against 13.8 CPU-s, so
the extractions account for part of the growth and the load of a full run for the rest, which was
not separated. The nempipe configuration's wall time is set by cal_flow: it started 23 minutes into
the run, after the comparator row's 150 searches, and then ran for about 28 minutes.

The 150 CPU-minute and 30-minute budget is missed on this machine. The extraction's cost on every
stage simulation was not in the estimate of about 15 CPU-minutes for the drawn blocks.
