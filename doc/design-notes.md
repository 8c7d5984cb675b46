# Design notes

One entry a design failure: what was seen (figure, corner, run), the cause, the fix and
the run that showed the fix. Entries are dated and never edited away. "Scratch run" means a
one-off deck outside the signoff configuration; every other run names its bench.

## 2026-12-21

### OTA: hold-feedback margin without compensation
- Seen: ota_ac at tt, pm in hold feedback 52 deg, crossover 131 MHz against a pole of the
  folding node near 170 MHz (schematic).
- Cause: hold is the lightest load (beta about 0.86): the crossover moves up to the
  second pole.
- Fix: MIM capacitors on the outputs; 1.0 pF gives pm_hold 63.1 deg (ota_ac, tt).

### OTA: gain at swing at the hot corners
- Seen: ota_ac at ss_hot, gain with the outputs at +/-0.3 V a side 47 dB (schematic).
- Cause: the PMOS cascode entered triode at a 1.2 V output; the top sources' Vdsat was
  0.245 V at 1.71 V.
- Fix, partial: top sources widened from 180 to 270 um, cascode gate biases retuned:
  56 dB. Still below the 76 dB budget; open (signoff/pending, corners).

### OTA: CMFB preset taken from a switched reference
- Seen: scratch transient at tt: after wake the outputs ran to 1.69 V and took
  microseconds to recover.
- Cause: the CMFB reference came from a branch cut in power-down, so the preset stored
  vcm - 0 V on the refresh caps.
- Fix: the bias branches of the OTA are not switched (they carry only mirrored ib, 0 in
  power-down), so the reference is valid through the wake wait.

### OTA: outputs sagged in power-down
- Seen: scratch transient, outputs at 0.61 V in power-down.
- Cause: only the top side was cut; the bottom sources drew current from vcm through the
  preset switches.
- Fix: series switches at both rails.

### OTA: supply-side power-down switch kicked the bias at wake
- Seen: scratch transient, the CMFB reference and the core current collapsed for about
  0.3 us after pd fell.
- Cause: the top sources' common source floated low in power-down; at release their 6 pF
  of gate capacitance coupled into the gate bias.
- Fix: the power-down switches moved into the current sources' drains (about 2 deg of
  hold margin lost).

### Comparator: hysteresis from the SR latch
- Seen: cmp_tran at tt, wrong = 2: both 100 uV decisions repeated the large decision
  before them.
- Cause: a NAND SR latch straight on the StrongARM outputs; its input capacitance depends
  on q, an imbalance of more than 0.6 mV.
- Fix: kit inverters between the StrongARM and a NOR SR latch, the same load every cycle:
  wrong = 0, right decisions down to +/-6 uV at tt (cmp_tran, scratch variants).

### Comparator: latch noise with a strong tail
- Seen: cmp_noise, latch part about 54 uV at tt (4/0.15 tail, pair in strong inversion).
- Cause: the latch's noise goes as 4kT*gamma/((gm/Id)*Cx*dV): it depends on gm/Id and the
  x-node capacitance.
- Fix: 40 fF MIM on the x nodes, a wide 16/0.3 pair: 27 uV at tt.

### Comparator: latch too slow with a starved tail
- Seen: cmp_tran, t_dec 5.2 ns at tt, 5.3 ns at ss_hot (0.5/2 tail).
- Cause: integration and regeneration were both limited by the tail current.
- Fix: a 1/0.5 tail (about 150 uA peak): t_dec 2.45 ns at tt, 4.17 ns at ss_hot; the noise
  does not depend on the tail current.

### Comparator: SR latch metastable in power-down
- Seen: scratch power-down transient, 12 uA at tt and 45 uA at ff_hot from the comparator,
  q = qb = 0.83 V.
- Cause: a symmetric latch with no strobe has a DC equilibrium in the middle.
- Fix: the q-side gate is a nor3_1 with pd as third input, so power-down forces q = 0:
  2 nA at ff_hot.

### Bias: current off centre
- Seen: startup, 5.0 uA at tt with Rs l = 28 um; with l = 16 um, 17.0 uA at ff_hot.
- Fix: l = 17.5 um: 6.5 / 9.6 / 14.7 uA at ss_cold / tt / ff_hot (startup).

### Bias: a start-up device in a bad model bin
- Seen: a deck run by hand without ng_nomodcheck stopped at ss with "Pclm is not
  positive" on the start-up PMOS w = 0.42 l = 20; signoff sets ng_nomodcheck, so that bin
  would have been used silently.
- Fix: w = 0.5 l = 20; the four bias and comparator benches pass the model check at every
  corner.

### Core: transmission gates too weak at ss_cold
- Seen: switches at ss_cold, Ron at vcm 3.0 kohm for nfet_01v8_lvt 3/0.15 with
  pfet_01v8_lvt 6/0.35 (budget 1.5 kohm for DUMP, SHARE and RST).
- Cause: at 1.71 V and -40 C a mid-rail node leaves the low-Vt NMOS about 0.3 V of
  overdrive, and the PMOS little more.
- Fix: both widths doubled (6/0.15, 12/0.35): 1.21 kohm at vcm, 1.35 kohm worst over
  0.35 to 1.45 V at ss_cold (switches).

### Converter: output CM off by 28 mV in the first conversion
- Seen: scratch run of the convert deck at tt (3.3 us, the first conversion): the
  integrator output CM stood 28 mV above vcm after FLIP and crept back over the
  conversion (schematic).
- Cause: the OTA's CMFB preset ended at the pd release, while the bias, and with it the
  CMFB reference vbref, was still off: the sense caps stored vcm - 0 V, and each refresh
  mends only a fraction of such an error. The plan's fix (R8) holds the preset through the
  wake wait, which the top did not do.
- Fix: the OTA's pd pin is pd or the logic's hold (kit or2 in spice/adc.spice), so the OTA
  stays preset through the wait with a settled vbref; the convert deck now starts from
  power-down, as a user starts it, instead of from an operating point of a running core.

### Converter: summing nodes kicked to 0.3 V at the end of the wake hold
- Seen: the same scratch run: when the hold ended, fb closed onto outer plates that had
  floated through the hold, and the summing nodes fell to 0.3 V; the OTA lost its CM
  control until the sampling.
- Cause: clkgen opened fb through the hold.
- Fix: fb stays closed through the hold (clkgen, nand3b in place of nand4bb), so Ci sits
  between the preset outputs and the summing plates at vcm and holds no charge;
  clkgen_tb checks fb on in the hold (tt: logic_errors = 0).

### OTA: CM drifted by 80 mV during the first auto-zero
- Seen: scratch run of the convert deck at tt after the two fixes above: the output CM
  fell from 0.91 to 0.83 V during the first sampling and was 62 mV off at FLIP.
- Cause: the bottom sources (80/2 each) put about 1.8 pF of gate on the cmfb node against
  0.5 pF a side of sense caps: each output CM step moved the sense caps' charge by most of
  its size, and the refresh (Cr/(Cs + Cr + Cg), about 0.15 a clock) mended it slowly.
- Fix: bottom sources 40/1 (with their replica 5/1), sense caps 1 pF a side, refresh caps
  0.5 pF, compensation caps 1.0 to 0.5 pF a side (Cs now loads the outputs): the first
  conversion's CM within 16 mV at tt (scratch run); ota_ac at tt: gain 74.1 dB, pm 63.1 deg
  (hold), cm_pm 74.8 deg.

### Converter: ngspice tolerances of the whole-converter decks
- Seen: the convert deck with gear and reltol 1e-4 at 0.2 ns steps took about 7 min for
  one conversion at tt; the whole deck would not fit CI's time.
- Fix (of the bench, not the circuit): trapezoidal, reltol 1e-3, steps of at most 1 ns, at
  about a third of the time. Scratch runs of the first conversion at tt: on the netlist
  before the fixes above, against gear with reltol 1e-4 at 0.2 ns steps, the residues
  drifted apart by up to 0.21 mV over the conversion (0.4 LSB; code 226 against 225); on
  the present netlist trapezoidal reltol 1e-3, trapezoidal 3e-4 and gear 1e-3 agreed within
  0.07 mV and gave the same code. The numerical error is thus a few tenths of an LSB, within
  the 3 LSB of dc_err_tt but not negligible against it.

### Corners and mismatch: misses of the first whole signoff run (open)
Seen in `signoff run signoff/adc.toml` (schematic), each listed in signoff/pending:
- clkgen: SHARE 28.2 ns at ss_cold and 28.4 ns at ss_hot (budget 30 ns), strobe 19.0 ns
  before DUMP at ss_hot (budget 20 ns), and clkgen_tb's fixed-time reads wrong at ss_hot.
  Cause: the RST end and the strobe come from res_high_po/MIM RC delays, whose spread from
  ff_hot to ss_hot is about 1.6 to 1 (RST 13.8 to 23.2 ns, strobe 30.2 to 48.6 ns after the
  rise); the window for both ends is narrower than that. Fix: open; the delays need a
  tighter reference than a plain RC (for instance timing taken from the clock's own
  edges), not narrower budgets.
- OTA: auto-zero (unity) feedback margin 58.3 deg at ss_cold. Fix: open.
- Converter at ss_cold: end-of-DUMP xp - xn up to 5 mV and a 10 LSB jump across zero
  (dc_err 5.66 LSB, within 6). Cause not yet traced (the per-dump error of R1 grows
  there). Fix: open.
- Mismatch: dc_err 4.30 and 3.66 LSB in samples 1 and 5 (limit 3), with untrimmed offsets
  of -7 to -14.5 LSB in the samples. Cause not yet traced. Fix: open.

### Benches: three slips of the converter decks (not of the circuit)
- Seen: the first full runs of convert and wake at tt gave no figures: `round` is no
  function of ngspice, v(vdda) was used but not saved, and the convert deck stopped at
  14.5 us while it read code 8 at 14.56 us.
- Fix: codes rounded with floor(x + 0.5) and each code pin read as a bit against half the
  supply (an MSB 0.1 mV below the rail had read as 2048.875), v(vdda) and v(vcm) saved,
  the transient run to 14.65 us. Each control section was first tried on a saved raw file.

## Capacitor core (drawn)

### 2026-12-21 Core layout: summing nodes shorted to the outer Ci nodes
- Seen: the first `signoff extract signoff/capcore.toml`: 37 nets in the layout against 39,
  xp one net with on and xn with op (Ci- and Ci+ dropped as shorted).
- Cause: the switch row came out 174 um wide, wider than the array; the metal3 trunks,
  placed just outside the array, ran over the input gates' terminal stubs.
- Fix: trunks placed outside both the array and the switch row; the next extraction
  matched.

### 2026-12-21 Core layout: via1 enclosure at the control tracks
- Seen: `signoff run signoff/capcore.toml --only drc`: 44 via.5a (KLayout) and 176
  via.5a/via.4a (Magic), at the ends of the gate stubs on the control tracks.
- Cause: the metal1 gate stubs ended flush with the track's via, 0.07 um of enclosure on
  every side.
- Fix: stubs run 0.1 um past the track; both decks clean in the next run.

### 2026-12-21 Core layout: systematic alpha 222 ppm, then 128 ppm
- Seen: capcore_alpha on the first extracted core: 222 ppm at tt (114 ppm ss_cold, 139 ppm
  ff_hot), against 100 ppm (0.01 %).
- Cause: in the signal channel under the array the b-plate track lay beside the xp track
  on both halves; b1 coupled 14.1 fF to xp against 9.4 fF from b2 to xn. A dump delivers
  half of each plate's load to held nodes and all of the a-b coupling twice.
- Fix 1: the vcm track placed between the plate tracks and the summing-node tracks:
  128 ppm at tt (capcore_alpha).
- Cause of the rest: the SHARE gates (a1|a2 left of the centre, b1|b2 right of it) gave
  a1's stubs one more crossing over b1 than a2's over b2 (a1-b1 0.33 fF above a2-b2) and
  b1 a longer track; the plate trunks stopped at their own channel tracks, so a1 and b1
  ran side by side 1.5 um further than a2 and b2; the vssa strap sat on the left only.
- Fix 2: each SHARE gate split into two mirrored halves beside the centre, with link
  tracks across it; the four plate trunks brought to one height; supply pads and straps
  on both sides. capcore_alpha: 4.9 ppm tt, 6.9 ss_cold, 5.0 ss_hot, 0.65 ff_hot; the
  schematic gives 0.2 to 1.7 ppm, the bench's numerical floor.

### 2026-12-21 Core: alpha bench stalled with tight tolerances
- Seen: capcore_alpha at tt with reltol 1e-6 and chgtol 1e-18: "timestep too small" at
  the first DUMP edge.
- Fix (of the bench): reltol 1e-5, abstol 1e-14, trapezoidal; the schematic then gives
  alpha within 2 ppm of zero at every corner.

### 2026-12-21 Core: MIM mismatch of the simulated models (open, for the plan)
- Seen: capcore_alpha over the five fixed-seed samples at tt: -78 to 224 ppm (rms
  113 ppm) on the extracted core, -178 to 101 ppm on the schematic, where 2.8 %/sqrt(um2)
  a MIM instance gives 640 ppm a sigma.
- Cause: the models that signoff simulates (the kit's combined set) draw MIM mismatch
  with sw_mm_cmim = 0.47 %/sqrt(um2); 2.8 % is the figure of the kit's older ngspice MIM
  models. The samples of the converter thus see about a sixth of the planned sigma.
- Fix: none in the core, which keeps the 1000 um2 a cap sized for 2.8 %; which figure
  the plan and the model take is open.

## 2026-12-22

### Clock generator: strobe and RST end spread 1.6:1 over the corners (R16)
- Seen: clkgen_tb before this change (schematic): SHARE 28.18 ns at ss_cold and 28.38 ns
  at ss_hot (>= 30), strobe 18.96 ns before DUMP at ss_hot (>= 20), 14 wrong states at
  ss_hot; strobe 30.24 (ff_hot) to 48.57 ns (ss_hot) after the rise, RST 13.83 to 23.24.
- Cause: res_high_po and MIM are both high at ss and low at ff (277 to 370 ohm/sq, 1.78
  to 2.23 fF/um2), so their RC spreads 1.6:1 where the strobe's window allows about 1.5:1.
  The wrong states were the bench's reads at a fixed 45 ns after the rise, before a late
  strobe.
- Fix: scratch runs of one step into R + C + inv_1 at the four corners: MIM 33.4 to
  53.3 ns (1.60:1), pfet_01v8 gate 29.1 to 35.1 ns (1.21:1), pfet_01v8_hvt 1.22:1,
  pfet_01v8_lvt 1.25:1, nfet_01v8 gate 1.39:1, res_generic_po + MIM 1.94:1. The strobe,
  RST-end and hw3 delays now charge a pfet_01v8 gate (source, drain and body on vddd,
  inverted over the swing), whose Cox falls where R rises. clkgen_tb reads each state
  between the edges of the pulse that sets it. clkgen_tb at the four corners: strobe
  34.7 (ss_cold) to 42.4 ns (ss_hot) after the rise, >= 25.3 ns before DUMP (ss_hot),
  SHARE >= 35.1 ns, RST 14.5 to 18.1 ns, no wrong state.

### Clock generator: fb opened through the wake hold by the azg interlock
- Seen: clkgen_tb with azg added, every corner: one wrong state, read from a scratch copy
  of the tt run with its waveforms written out: fb open in the hold (n = 2).
- Cause: fb waited for azg confirmed low, and azg is high through the hold, like az; an
  open fb in the hold is the old kick of the summing nodes to 0.3 V.
- Fix: the azg interlock of fb is masked while l_ho is high and about 7 ns after it
  falls (res_high_po + MIM), longer than azg takes to fall after the hold; clkgen_tb
  now also checks that fb stays closed without a break from the hold to the first SMP.
  clkgen_tb at the four corners: logic_errors 0.

### Clock generator: azg rose 30 ps after az
- Seen: clkgen_tb, every corner: azg_lead_ns -0.02 to -0.03 (azg must rise no later
  than az at the start of SMP).
- Cause: the same gate depth (or2, or3) and the larger load on azg.
- Fix: azg from or3_4, az from or2_1: azg_lead_ns 0.11 to 0.20 (clkgen_tb, four corners).

### Clock generator bench: a rounding residue in an error count
- Seen: the count of strobe edges a cycle (mean times length) left 1.6e-15 in
  logic_errors, which a row at most 0 would read as a miss.
- Fix: every count of edges is rounded with floor(x + 0.5).

### Clock generator: own gates for the multi-finger drivers
- Seen: clkgen simulated as 697 MOSFETs (694 inside kit cells, finger by finger: an
  inv_4 is 8, a41oi_4 40, nand4b_4 34, nand3_4 24), most of the converter's transistor
  count and of its simulation time.
- Fix: every x2 / x4 / x8 drive is an own static gate (clkgen_inv, clkgen_nand3,
  clkgen_nand4, clkgen_nor2, clkgen_nor3, clkgen_a41oi) with one MOSFET per input and
  stack position at the summed finger width, stage by stage as the kit cell (the same
  stack order, pfet_01v8_hvt as the kit cells, the 0.42 um and 0.65 / 1.0 um input
  stages at their widths); latches and single-finger gates stay kit _1 cells. clkgen is
  now 399 MOSFETs (244 in kit cells). clkgen_tb at tt, both versions side by side:
  378 s before, 196 s after. clkgen_tb at the four corners: every row met, every width
  and delay within 0.1 ns of the kit-cell version except at ff_hot (RST 14.51 to 14.81
  ns, SHARE 42.04 to 41.63 ns, smallest gap 1.51 to 1.27 ns).
- The ff_hot gap: a scratch copy of the ff_hot run printing each gap alone: the
  smp_cm-open to smp_in-opening gap (pad 2) went 1.51 to 1.27 ns, az to smp_cm 2.70 to
  2.92 ns: the smp_cm turn-off (inv_1, x4 nor2 with its two-pfet stack, x4 inverter) is
  ~0.2 ns later at ff_hot with one wide device per stack position and junction areas on
  each, where the kit cells' fingers carry none. Still >= 1 ns (clk_gap); pad 2 is the
  place to add time if that margin is wanted back.
- Seen on the way: the first run drew 19 mA from vddc at the operating point (0.6 nA
  before); the op listing showed two nets near 1.43 V.
- Cause: the three kit inv_1 cells added as input stages were written with the own
  gates' port order (input, output, supplies), so their output sat on the VGND pin.
- Fix: the kit's port order (A VGND VNB VPB VPWR Y) on those three; the op current is
  0.4 nA and clkgen_tb at tt meets every row.

## OTA (integrator), second cut: auxiliary-pair auto-zero, heavier core

### 2026-12-22: top sources at Vsd 0.15 V have no output resistance
- Seen: scratch DC runs at tt, PMOS top sources of 400 to 800 um / 1 to 2 at 390 uA
  with Vsd 0.15 V: Vdsat 0.12 to 0.24 V, ro 0.7 to 3 kohm (gm*ro 2 to 15).
- Cause: at these currents sky130's PMOS is in moderate inversion; 0.15 V is at or
  below Vdsat, so the device is at the edge of triode.
- Fix: top sources 800 um / 1 at Vsd about 0.25 V (ro 230 kohm a 100 um copy at ss_hot),
  the PMOS cascode keeps 0.25 V at a 1.2 V output at 1.71 V; bottom sources at about
  0.3 V, where the NMOS side has room (ota_ac, every corner, below).

### 2026-12-22: auto-zero residue above budget with a fast AZ loop
- Seen: ota_noise at tt, az_inband_uv 46 with the aux pair 5/0.5 and 2 pF caps
  (tau_a 17 ns, gm1/gm_aux 14); 36 uV at ff_hot with tau_a 49 ns (aux 1/0.5, 3 pF).
- Cause: the OTA's own noise in the AZ loop's bandwidth dominates, and its
  input-referred thermal density is about 5 times 4kT/gm1 (gamma_eff 4.3 to 5.5 from
  .noise: the kit's thermal noise, the folded branches' current sources and the gate
  switches); the hand formula agrees with .noise within 1.5 uV.
- Fix: aux pair 1/1 (gm1/gm_aux about 40), Caux 3 pF stacked MIM, so tau_a is 80 to
  125 ns; each OTA of the bench fed by a bias block at the corner: az_inband_uv 24.0,
  21.1, 24.1, 27.2 at tt, ss_cold, ss_hot, ff_hot (ota_noise). The plan's quarter-window
  tau_a (29 ns) is not kept; the wake's 4 clocks with az closed cover the slower loop
  (ota_wake at tt, 5 samples: az_missing_mv at most 0.075).

### 2026-12-22: gain at swing below 70 dB at ss_hot
- Seen: ota_ac at ss_hot, gain_swing_db 66.6 (pair 200/0.5, cascode branch 150 uA).
- Cause: the pair's ro (30 kohm a side at L = 0.5) loaded the folding node as much as the
  top sources; at 105 C the replica's triode drops rose (top Vsd 0.30 to 0.35 V, bottom
  Vds 0.38 V), squeezing the cascodes at the 1.2 V and 0.6 V outputs (gm*ro 33 to 45).
- Fix: pair L = 1; replica drops retuned (MPcp2 2.8/1, MNcn2 0.75/1); cascode branch
  150 to 110 uA (output resistance goes as 1/I^2): 70.1 dB at ss_hot, 72.9 to 73.3
  elsewhere (ota_ac). Tried and dropped: pair L = 2 (gm1 2.0 mS, 67.6 dB) and 1000 um
  top sources (+0.1 dB, -1 deg). Still 3 to 6 dB under the 76 dB budget (open).

### 2026-12-22: hold margin fell with the lighter cascode branch
- Seen: ota_ac at ss_cold, pm_hold_deg 54.6 (Cc 0.8 pF, cascode branch 110 uA).
- Cause: the folding-node pole follows the cascodes' gm; 2 pF of Cc gave 62.3 deg but
  slowed DUMP.
- Fix: Cc 1.3 pF behind a 0.9 kohm res_generic_po (a zero near 140 MHz): 65.5 deg at
  ss_cold, 69 to 70 deg elsewhere (ota_ac).

### 2026-12-22: DUMP settled late behind the CMFB refresh
- Seen: ota_wake at tt, the 1 V DUMP kept 1786 ppm of its charge 55 ns after closing
  (1371 to 2071 ppm over the 5 samples); 609 ppm with the CMFB clocks stopped (scratch
  copy of the same deck).
- Cause: in ph2 the refresh caps take a differential charge from the outputs through
  minimum switches (about 15 ns); behind that, the two 1 kohm DUMP switches with the
  DAC cap (4 ns) in series with the OTA's closed loop (4 ns).
- Fix, partial: refresh switches 2 um (917 ppm), Cc 1.3 pF with Rz (353 to 669 ppm over
  the samples; the 31 mV step 309 to 480 ppm, difference 64 to 360 ppm against the 500
  of review finding R21). The 100 ppm aim is still open: slew is 16 to 19 V/us a side,
  not 30, since the cascode branch (110 uA) limits the output current.

### 2026-12-22: bench slips of the new decks (not of the circuit)
- Seen: a DUMP transient in ota_ac stopped at its first time point ("timestep too
  small"), and ran for minutes once past it; ota_noise printed no figures.
- Cause: the 1e15 H inductors that give the ac instances their operating point, and the
  open-loop instances drifting in a transient; in ota_noise, vectors made in one plot are
  not seen from the next, `meas` does not run on noise plots and the noise plots are
  not named noise1/noise2 after earlier analyses.
- Fix: the DUMP transient moved to ota_wake with 1 Gohm DC paths; ota_noise carries
  scalars as variables, reads the white floor by index and uses `setplot previous`.

### 2026-12-22: output CM after the power-down release (open)
- Seen: ota_wake at tt (scratch copy, sample 1, netlist of the first commit of this cut):
  the output CM at 1.21 V 50 ns after pd falls, 32 mV above its final value (0.892 V)
  at the end of the first AZ window, 5 mV above it 0.6 us later.
- Probable cause: at the release the folding nodes, cut from the top sources in
  power-down, take a charge burst that lands on the outputs, and the SC refresh mends
  the sense caps' charge over several clocks. Not traced further.
- Fix: open; the converter's cm_dev row and its wake bench will show what it costs.

### 2026-12-22: slew and DUMP settling at the slow corners (open)
- Seen: ota_wake, 5 samples each, ib from the bias block: slew 9.2 to 11.8 V/us a side
  at ss_cold (ib 5.9 to 7.0 uA), 14.5 to 16.3 at ss_hot, 16.2 to 18.6 at tt, 23.4 to 25.2
  at ff_hot; the 1 V DUMP keeps 1020 to 41202 ppm of its charge 55 ns after closing at
  ss_cold, 2309 to 2860 at ss_hot, 369 to 701 at tt, about 213 at ff_hot; az_missing_mv
  reaches 0.103 at ss_cold and 0.131 at ss_hot (its row holds at tt: 0.076).
- Cause: every current follows ib, which is 35 % low at ss_cold; the cascode branch
  (110 uA at ib = 10 uA) is below half the tail (150 uA), so on a large step the
  folding node of the starved side collapses (to about 1.0 V at tt) and must recover;
  the cascode branch cannot grow without losing the gain at swing (70.1 dB at ss_hot).
- Fix: open. A gain-boosted PMOS cascode would free the branch current for slew; a bias
  with a smaller spread over the corners would help all three figures.

## Converter: decks and wake, 2026-12-22

### Converter deck: ngspice's XSPICE time-step tolerance kept
- Seen: convert at tt on the first converter (scratch copies of the deck, one each): with
  `set xtrtol=7` (the time-step tolerance of circuits without XSPICE devices) and KLU the
  run took 15 min against 39 min, but the codes moved by up to 5 (225 1063 1560 2046 2050
  2540 3027 3836 against 225 1067 1558 2047 2049 2538 3027 3831) and err_lsb rose from 0.36
  to 5.3 LSB; settle_uv read 691 uV against 102 uV.
- Cause: ngspice lowers trtol from 7 to 1 when a circuit holds XSPICE devices (the bridges
  and d_cosim); at 7 the truncation-error control lets the charge on the summing nodes
  drift by more than an LSB over twelve dumps.
- Fix: none taken; the decks keep ngspice's own choice (trtol 1). KLU alone gave 0.71 LSB
  (a code one step over a quantisation edge, within the decks' recorded numerical error);
  a largest step of 2 ns instead of 1 ns gave the reference codes again but saved only
  6 %, and was not taken. The decks were made cheaper instead: the clock generator's
  multi-finger kit drivers became own gates (697 to 399 MOSFETs), the code pins lost
  their kit buffers, KLU.

### Converter: the first code after a wake would carry a settling correction (R22)
- Seen (plan, from the auxiliary-pair storage's loop time constant of 80 to 130 ns): the
  OTA, held in power-down until the wake hold ended, would settle its correction only
  in the first sampling (about 120 ns), leaving part of it missing in the first code.
- Fix: rtl/adc_ctrl.sv drives a new line, pre, which holds the OTA in power-down (core
  cut, CMFB preset) through power-down and the first part of the wait and releases it
  4.5 clocks (562 ns) before the first sampling, with az and azg closed; the logic bench
  checks the lead at every wake (pre falls >= 4 clocks before smp; with a lead of 2 the
  check fails, a scratch copy). ota_wake prints the correction still missing at the end
  of the first auto-zero: 0.014 to 0.076 mV over the five samples at tt (row az_wake).

### OTA: folding branches above the half tail (an attempt, not in this converter)
- Seen: slew 9 to 25 V/us a side and a 1 V DUMP leaving 0.1 to 4 % of its charge at
  ss_cold (ota_wake, five samples; the OTA of this converter, whose cascode branch,
  110 uA, lies below the half tail, so a full step starves a folding node).
- Tried (a scratch branch of the OTA, block benches only): cascode branch 190 uA (1.27
  times the half tail), top sources at L = 2 (eleven 93.6 um units a side), PMOS
  cascodes L = 0.75, the vbp replica at 40 uA so the first auto-zero after power-down
  still settles; 1.39 mW at tt. ota_ac met every row at the four corners (gain at swing
  70.3 dB at ss_hot, pm 61.3 deg at ss_cold), az_inband 21.3 to 26.2 uV, az_wake 0.031 to
  0.061 mV at tt; dump left_diff_pct 0.0044 tt, 0.343 ss_cold, 0.060 ss_hot, 0.0021
  ff_hot (0.0015, 0.595, -, - with this converter's OTA); slew still 10.2 to 18.2 V/us.
- Cause of what is left: the rising output only gets top minus bottom current, the half
  tail and the aux half (165 uA at ib = 10 uA), and the summing nodes jump 0.26 V a side
  when DUMP closes, which the OTA then slews out for about 28 ns at ss_hot (scratch
  waveforms of the dump deck). 30 V/us a side at ss_cold (ib 6.5 uA) in class A needs
  about 3.7 mW at tt against the 1.5 mW budget.
- Not taken into this converter: it came after the whole run of the converter had
  started, and it closes neither slew nor dump_match at the slow corners. What is left:
  an output stage whose current follows the input (class AB), or a bias with a smaller
  corner spread than 5.9 to 15.5 uA.

### Converter: output CM at ss_cold (open)
- Seen: convert at ss_cold, run of commit f106bb5 (`bash .ci/run`, extracted core): cm_mv
  87.9 mV against 20. Read from its waveforms (convert.raw): the output CM from vcm is
  +190 mV at 0.95 us, just after the OTA leaves power-down, +29 mV at the end of the first
  sampling (1.44 us), and a steady -21.6 mV from 3 us on; the same reads +42, +0.9 and
  -8.9 mV at tt, +96, +9.9 and -11.6 mV at ss_hot, -5.6, +0.7 and +3.0 mV at ff_hot.
- Cause, in part: the CMFB node starts from its preset while the core's currents come up,
  and the SC CMFB recovers a fraction Cr/(Cs + Cr) a clock, so the first conversion still
  carries the release's step; the steady offset grows toward the cold corner, which
  points at charge injection of the CMFB's refresh switches (widened to 2 um for DUMP
  settling) onto the 0.5 pF refresh caps (a few mV a switch; an estimate, not yet
  shown by a run).
- Fix: open (signoff/pending, cm_dev). Next: refresh switches in complementary pairs or
  dummies, and a preset that tracks the output CM of the running core.

### Benches: the DUMP question asked twice
- Seen (reading the benches after the whole run): ota_wake carried two extra OTAs in
  DUMP feedback with bench capacitors, 1 kohm stand-ins for the core's switches and a
  controlled source on each CMFB node, to print the fraction a 1 V and a 31 mV DUMP
  leave, the same question that the dump bench answers on the extracted core.
- Fix: the pair left ota_wake (its rows unchanged: az_wake 0.014 to 0.076 mV over the
  five samples at tt, as in the whole run); the dump bench prints slew_vus, the slower
  output's fastest edge in its 1 V DUMP: 18.7 (tt), 12.8 (ss_cold), 17.1 (ss_hot),
  33.5 V/us (ff_hot), with dump_match unchanged (sim dump at each corner).

## Bias reference, flatter current

### 2026-12-22: one beta multiplier spreads 6.5 to 14.7 uA
- Seen: startup with the moderate-inversion beta multiplier: 6.5 / 9.6 / 14.7 uA at
  ss_cold / tt / ff_hot; the slow corners pair slow transistors with high resistance.
- Cause: I ~ 1/(mu*Cox*R^2) doubles R's +/-14 % corner and rises with T through 1/mu.
- Fix: loop A in weak inversion (IA ~ T/R) plus a CTAT loop B (IB = Vgs/Rb, where the
  slow corner's higher Vt offsets the high R), summed by parallel copies at each output.
  Limit seen in scratch DC runs at all eight corners: ss_rc_low and ss_hot differ by R
  alone, so any sum of 1/R currents keeps their ratio near 1.34 (1.36 here) against the
  1.38 that the 10.5 to 14.5 uA window allows: about 0.7 % of margin each side.

### 2026-12-22: loop B as a current comparator oscillated
- Seen: bias_wake at ff_hot, ib_ota swinging 10 to 43 uA with a 0.27 us period; a scratch
  copy with 1 to 10 pF across or at its high-impedance node still oscillated or took
  over 1 us to come up.
- Cause: MB1 fed from loop A compared against the Rb current at a high-impedance node,
  then an inverter and a mirror: three poles within a loop gain of thousands.
- Fix: the two-node threshold-referenced loop (MB2 a follower onto g, its mirror back to
  MB1). Its headroom, Vsg of the diode plus Vgs(MB1) plus MB2's Vds, does not fit 1.71 V
  with the kit's standard PMOS (1.2 V at ss_cold); pfet_01v8_lvt gives 0.77 V and leaves
  MB2 0.29 V. bias_wake then settles in 0.11 to 0.17 us at the four corners.

### 2026-12-22: start-up kick stayed on at ss_cold
- Seen: startup at ss_cold, 6.7 uA with vst at 1.54 V; bias_wake at ss_cold, 9.7 uA.
- Cause: the weak-inversion pair holds nb at 0.59 V, where the 2/1 sense device Ms2 sinks
  less than Ms1's pull-up, so the kick kept shunting vgp into nb.
- Fix: Ms2 10/0.5, the pair's density; vst 4 to 9 mV at all eight corners (scratch DC),
  startup and bias_wake equal at every corner.

### 2026-12-22: ib_cmp 3 % from ib_ota in a mismatch sample
- Seen: startup at tt, 5 samples, mirror copies at L = 1: ib_cmp - ib_ota up to 3.0 %.
- Cause: the weak-inversion copies at 13 to 32 um2 each (gm/Id near 25/V).
- Fix: every mirror device at L = 2, widths doubled and retuned: at most 1.5 % over the
  five samples (ib 11.49 to 11.99 uA, sigma 0.19 uA).

## OTA: slow-corner slew and the crossings, 2026-12-22

### 2026-12-22: DUMP at ss_cold: what is missing is current (slew boosters tried, not taken)
- Seen: dump at ss_cold, 0.595 %. Waveforms of a scratch copy of the dump deck: when DUMP
  closes the summing nodes jump +/-0.28 V, the pair steers its whole tail (300 uA at
  ib = 10 uA, 195 uA at the 6.5 uA of ss_cold) into one folding node, whose 275 uA of top
  current cannot feed it; it collapses to 0.33 V for 40 ns, the falling output slews on
  its bottom source alone, and the collapsed node recovers only after the input has
  turned, so the DUMP overshoots (left_1v_pct -0.58 %).
- Tried in scratch copies of the dump deck (the OTA's netlist with devices added):
  - cross-coupled PMOS from each folding node to the opposite output (off while the node
    sits 0.25 V under vdda): 30/0.15 left -0.018 % at ss_cold, but the kit's pfet bin at
    that size carries a negative Pdibl1 (ngspice warns) and ota_ac read 43.5 dB of gain at
    ff_hot; 30/0.5 and 60/0.5 turn on too late at ss_cold (-0.48, -0.38 %); 20/0.18
    -0.074 %; low-Vt 30/0.35 0.006 % at ss_cold, but at ff_hot it conducts in quiescence,
    and with the output's feed-through to the folding node its gm acts as a negative
    output conductance (0.51 % left for the 31 mV step at ff_hot).
  - a class-AB sense pair (20 uA, PMOS diode loads with 1.3x pull-ups: a dead zone with no
    quiescent current), mirrored 20:1 onto the outputs: the diode nodes must swing about
    1 V on a few uA, the boost arrived about 20 ns late and overshot (0.59 % at ss_cold,
    0.12 % at tt).
- Found: the same deck with an ideal 10.5 uA for ib at ss_cold leaves 0.0014 % (9.6 uA:
  0.027 %; the bias's 6.5 uA: 0.595 %).
- Fix taken: a bias whose current holds at the slow corners (the bias reference's notes); the OTA
  is unchanged in its currents.

### 2026-12-22: gain at swing 49.8 dB at ff 1.71 V 105 C (crossing ff_hot_low)
- Seen: `signoff sim crossings/crossings.toml ota_ac --corner ff_hot_low`: gain_swing_db
  49.8, gain_db 72.2 (outputs at vcm); met at ff_hot (1.89 V).
- Cause: the AZ switches' low-Vt PMOS (4/0.35, gate at vdda) sit between an output at
  1.2 V and the aux gate; at 1.71 V the gate is only 0.51 V beyond it and the fast, hot
  device leaks. At 10 Hz, where the bench reads the gain, Caux's 3 pF is 5 Gohm, so a
  leakage of tens of pA closes the AZ loop (gm_aux = gm1/40) and takes the gain. At the
  outputs' centre the gate is 0.81 V beyond, and at 1.89 V 0.69 V: no loss there.
- Fix: PMOS 4/1: 69.6 dB at ff_hot_low (4/2 gave the same 69.6, so the rest is the
  amplifier's own gain at swing there; PMOS refresh switches at L = 1 moved nothing).
  ota_ac at the four corners after it: gain_swing 72.9, 73.3, 70.1, 71.9 dB, pm at least
  65.5 deg, pm_az at least 81.4 deg (tt, ss_cold, ss_hot, ff_hot); ota_noise az_inband
  23.9, 21.0, 24.0, 27.0 uV; ota_wake at tt over the five samples az_missing 0.014 to
  0.075 mV. Still 0.4 dB short at ff_hot_low: listed (crossing_gain_swing).

## Capacitor core, REF switch leakage

### 2026-12-22: a held plate leaks 7.7 nA at ff, 1.71 V, 105 C
- Seen: switches at the crossing ff_hot_low (crossings/crossings.toml): leak_plate_na
  7.71 against 0.4; leak_refp_pa 2357 and leak_tg_pa 1339, so the four gates on the plate
  (RST, SHARE, two DUMP) gave 5.36 nA of it and the refp switch 2.36 nA. At 1.89 V the
  same core gave 0.072 nA (ff_hot, ff_rc_high).
- Cause: off, a PMOS on a plate charged to refp = 1.4 V has its gate at vdda, only
  0.31 V beyond its source at 1.71 V. The refp switch (pfet_01v8_lvt 16/0.35) and the
  gates' PMOS (pfet_01v8_lvt 24/0.35, the shortest low-Vt length, where its threshold
  rolls off most) conduct there when fast and hot: 148 pA/um for a 4 um finger at
  L = 0.35 against 9.8 at 0.5 and 2.6 at 0.7 (scratch DC deck on the kit's models).
- Not taken: a standard-Vt PMOS in the gates. It stops the leakage, but at ss_cold it is
  off at 1.0 V (Vsg 1.0 V with 0.7 V of body bias), so a gate of nfet_01v8_lvt 12/0.15
  and pfet_01v8 24/0.15 measured 8.4 kohm at 1.0 V (scratch DC deck), against 0.69 kohm.
- Fix: the refp switch is a standard-Vt pfet_01v8 27.5/0.18 (five 5.5 um fingers):
  0.30 kohm at ss_cold against 0.36, 13 pA at ff_hot_low, and a smaller channel (11 fC
  injected into a 2 pF plate at ss_cold against 14 fC; scratch transient, 0.3 ns edge).
  The RST, SHARE and DUMP gates become capcore_tgp: pfet_01v8_lvt 36/0.55 past the
  roll-off, with nfet_01v8_lvt 36/0.15 carrying vcm and below; fb keeps capcore_tg, as it
  faces no held plate. switches, all eight corners: leak_plate_na 0.217 at ff_hot_low,
  0.148 at ff_hot and ff_rc_high; ron_tg_mid_max_ohm 843 at ss_cold (689 before).
- Cost: each RST, SHARE and DUMP drive line carries about 110 fF (s, 38 before) and 270
  to 310 fF (s_b, 135 to 141 before), as much as smp_in_b; the row under the array grew,
  and the core with it, from 196.6 x 136.7 to 231.2 x 136.7 um. core_alpha at tt went
  from 4.9 to 16.1 ppm (capcore_alpha, sim at tt).

## Clock generator, strobe at the crossings

### 2026-12-22: strobe 19.81 ns before DUMP at ff_rc_high
- Seen: the crossings configuration (crossings/crossings.toml, clkgen_tb, schematic):
  clk_strobe_dump 19.81 ns at ff_rc_high (>= 20), the strobe 47.20 ns after the rise
  there and 32.41 ns at ss_rc_low; over the eight corners the strobe spread 32.4 to
  47.2 ns (1.46:1) in a window of about 1.5:1 (>= 30 ns after the rise, >= 20 ns before
  DUMP at 66 to 68 ns).
- Cause: the strobe's delay was res_high_po into a pfet_01v8 gate, whose Cox falls where
  R rises only while the resistor corner follows the transistors' (ss with high R, ff
  with low R). At the crossings they part: ff_rc_high has high R and the thin-oxide Cox
  of ff (both long), while its fast gates open DUMP early; ss_rc_low has both short.
  The resistor corner alone is 277 to 370 ohm/sq (1.34:1).
- Fix: the charge runs through a pfet_01v8 0.7 / 1 (gate at vssd, source on hw) in
  series with a shorter res_high_po (l = 122 to 89 um). The pfet's part follows the
  transistors, not the passives: 6.7 ns at ff_cold_high to 13.0 ns at ss_rc_low, about
  a quarter of the delay, so it is short where the passives are slow and the gates
  fast. Sized from scratch runs of one step into the delay at the eight corners, the
  series pfet's width and the resistor's length set for the largest least margin
  (a shorter resistor alone, 4 % off, left about 1.4 ns at each end). The tristate
  inverter that emptied n35 while hw is low became one nfet on hwb (the window's
  complement, which leads hw): clkgen 385 to 381 MOSFETs, kit cells counted device by
  device. clkgen_tb at the eight corners: strobe 33.12 (ff_cold_high) to 44.01 ns (ss_hot)
  after the rise, >= 23.65 ns before DUMP (ff_rc_high); every other row as before within
  0.05 ns.

### 2026-12-22: smallest gap 1.26 ns at ff_hot
- Seen: clkgen_tb at ff_hot, nonoverlap_min_ns 1.26 (>= 1; 0.26 ns over, where each ns
  row is to keep >= 0.5 ns), 1.46 at ss_rc_low. A scratch copy of the bench printing each
  gap alone at both corners: the gap from smp_cm fully open to smp_in starting to open
  (pad 2) was the smallest at both; the next, 2.47 ns (cm_azg, azg_fb) and 2.52 ns (RST
  to SHARE), at ff_hot.
- Cause: pad 2 (35 kohm x 76 fF) is shortest where the passives are low, and the
  smp_cm turn-off it waits for is the slowest edge of the SMP end (the note of the own
  gates above).
- Fix: pad 2's res_high_po 37 to 60 um (57 kohm). clkgen_tb: smallest gap 2.25 ns at
  ff_hot, 2.51 at ss_rc_low, 2.84 to 4.37 elsewhere; strobe, widths and the error
  counts as before within 0.02 ns (the eight corners).

### 2026-12-22: static output CM of -20 mV at ss_cold
- Seen: convert at ss_cold after the flatter bias (scratch run of the merged netlists):
  cm_mv 22.5 mV against 20; read from its waveforms, the CM sits at -17.5 mV at every
  FLIP and -22 mV at the end of DUMP 1, in all eight conversions (tt: -7 and -9 mV); not a
  transient of the release.
- Cause: the SC CMFB sets cmfb - Vocm = vbref - vcm by charge, with no gain between the
  two, so the static CM error equals the shift of cmfb that balances the top and bottom
  currents: their mismatch over the gm on cmfb. Half of each bottom source sat on vbref,
  so only half of its gm answered.
- Fix: every bottom source under cmfb (100 um / 1 a side). Dump deck, scratch copies, CM
  at FLIP / at the end of the 1 V DUMP: ss_cold -16.0 / -24.1 mV before, -8.6 / -11.1 mV
  after; tt -4.9 / -10.0 to -3.2 / -4.8; ss_hot -8.6 / -14.7 to -5.0 / -7.1; ff_hot +4.0 /
  +0.3 to +1.0 / +0.1. Also tried: the vbref half cut to 45 um (the whole spread shifts by
  +6 mV: ff_hot +10.6), and 20 um on vbref with 75 on cmfb (ss_cold -7.2 / -10.6, ff_hot
  +6.9). After the fix: ota_ac at the four corners gain_swing 72.9, 73.3, 70.0, 71.9 dB,
  cm_pm at least 91.7 deg; ota_noise az_inband 19.8 to 27.4 uV; dump_match 0.0009, 0.0023,
  0.0037, 0.0029 % (tt, ss_cold, ss_hot, ff_hot); ota_wake az_missing at most 0.035 mV over
  the five samples at tt; at the crossings gain_swing 69.6 dB at ff_hot_low (unchanged),
  70.0 at ss_rc_low.

### 2026-12-22: the held plate's leakage was read at the summing node
- Seen (reading the switches bench after the plate gates changed): leak_plate_na summed the
  off reference switch and four times the worst gate's channel current read at xn; a
  plate's own junctions (the gate NMOS's drain on a plate at 1.4 V, the REF switch's) were
  not in it.
- Fix: the bench reads the net current out of the plates at the reference sources while REF
  holds them at 1.4 V and at 0.4 V (a plate's worst), plus the off reference switch:
  ff_hot 0.148 nA by the old reading, 0.240 nA by the new one (row met); at the crossings
  0.478 nA at ff 1.71 V 105 C (missed, listed as crossing_leak) and 0.240 at ff_rc_high
  (signoff sim of switches on each).

## OTA, gain at swing at the crossings

### 2026-12-22: gain at swing 69.6 dB at ff 1.71 V 105 C, 70.02 dB at ss_hot
- Seen: ota_ac gain_swing_db 69.57 dB at the crossing ff_hot_low (`signoff sim
  crossings/crossings.toml ota_ac --corner ff_hot_low`) and 70.02 dB at ss_hot, against
  70 dB.
- Cause: operating point of the gain-at-swing instance at ff_hot_low (scratch copy of
  the ota_ac deck), outputs at 1.19 / 0.60 V: the PMOS cascode under the 1.2 V output
  keeps Vsd 0.25 V (gm/gds 51, 120 on the other side), and the folding node it
  multiplies is only 17 kohm: the top sources' 36 uS beside the pair's own 23 uS.
- Tried (the same scratch deck at ff_hot_low / ss_hot, hold margin at ss_cold):
  - PMOS cascodes 400 / 1: 73.0 dB, hold margin 57.3 deg at ff_hot_low; 300 / 1 72.1 /
    73.3 dB, 53.0 deg; 250 / 1 71.3 / 72.6 dB, 54.4 deg; 300 / 0.75 71.1 dB, 65.1 deg at
    ff_hot_low; 250 / 0.75 70.6 / 71.7 dB, 59.5 deg (61.3 deg with Cc 1.5 pF, 59.0 and
    58.1 with Rz 1.1 and 1.3 kohm). Their gate and source capacitance lowers the
    folding-node pole: too little gain for the margin lost.
  - MPcp2 2.2, 3.5, 4.5 um (top sources' Vsd up or down): 69.2, 69.2, 68.1 dB at
    ff_hot_low; 2.8 um is the best.
  - top sources at L = 1.5 and 2 (same widths, replicas alike): 69.8 and 69.6 dB.
- Fix: NMOS cascodes on the main pair (50 / 0.25, gates on vcasn from a 10 uA copy into
  two stacked 8 / 1 diodes): the pair's ro leaves the folding node, which rises to about
  28 kohm, and the folding node carries a 50 um drain in place of the pair's 200 um.
  100 / 0.5 and 50 / 0.5 gave 72.4 and 72.3 dB with hold margins of 61.0 and 62.2 deg
  at ss_cold; 50 / 0.25 72.3 dB and 63.1 deg.
- After it (signoff sim, one corner a run): gain_swing 75.8 tt, 76.4 ss_cold, 73.1
  ss_hot, 74.3 ff_hot, 72.3 ff_hot_low, 76.4 ff_cold_high, 73.1 ss_rc_low, 74.3
  ff_rc_high dB; ota_gain at least 74.9 dB; ota_pm at least 63.1 deg (ss_cold),
  cm_pm at least 91.0 deg; gm1 2.57 mS at ss_hot; ota_noise az_inband 23.4, 19.9, 23.8,
  27.9 uV (tt, ss_cold, ss_hot, ff_hot; 23.1, 19.8, 23.5, 27.4 before); ota_wake
  az_missing at most 0.026 mV over the five samples at tt; idd 0.600 mA at tt (1.08 mW);
  dump left_diff_pct 0.0005, 0.0015, 0.0032, 0.0011 % (tt, ss_cold, ss_hot, ff_hot;
  0.0009, 0.0023, 0.0037, 0.0029 before), slew_vus 23.6, 20.9, 19.0, 28.4.

### 2026-12-22: the wider plate gates taken back
- Seen: `bash .ci/run` on a clean clone of commit 9f4b5f9 (stopped before its end, once the
  converter's runs had printed): with the plate gates at NMOS 36/0.15 and PMOS 36/0.55 (the
  leakage fix at the crossing above) and, beside them, the flatter bias, the CMFB change and
  the clock generator's strobe delay, convert gave err_lsb 2.84 at tt, 1.19 at ss_cold, 2.60
  at ss_hot, 2.05 at ff_hot, and over the mismatch samples 4.22, 5.84, 2.06 and 4.27 LSB
  (samples 1 to 4), the inputs near 0 V lying 3.8 to 5.8 LSB above the endpoint line (2.11 and
  at most 3.11 on commit e2bb567); the endpoint gain fell from 0.949 to 0.932.
- Cause (suspected, not isolated by a run): the wider gates put three to four times the
  channel charge and more junction capacitance on each DAC plate; their injection (about -15
  to +32 fC a gate against -3 to +20, scratch transients of the switches) and its spread
  between mismatch samples shift the codes near mid-scale.
- Fix: the plate gates back to NMOS 12/0.15 with PMOS 24/0.35 (capcore_tg); the standard-Vt
  refp switch 27.5/0.18 kept. signoff run signoff/capcore.toml: SIGNOFF PASS, area 26826
  um2; switches: sw_leak_plate 0.185 nA at ff_hot (read at the plate), 5.47 nA at the
  crossing ff_hot_low (listed again, crossing_leak); dump_match 0.0023, 0.0065, 0.0003,
  0.0009 % (tt, ss_cold, ss_hot, ff_hot) with the OTA's cascoded pair.

## Logic, through the stock OpenROAD flow

### 2026-12-22: the selector's estimate arithmetic synthesised to 4158 cells
- Seen: flow/run.sh's first run (ORFS, sky130hd, 125 ns clock): Yosys mapped adc_ctrl to
  4158 cells, 35001 um2 (386 full and 653 half adders), 38110 um2 of cells after routing in
  a 98707 um2 core, 0.59 mW from the flow's report_power at ff -40 C 1.95 V; synthesis took
  405 s and detailed routing 432 s of a 16.5-minute flow.
- Cause: rtl/selector.sv computed E's step and the pick rule in 32-bit int: two
  32 x 32 products for E += p 2^(N-k) (t - S) and four more in pick(), for d = E + w (+/-1 -
  S) - T with w = p 2^(N-k), then two absolute values and a compare.
- Fix: the same results in widths that hold them exactly: E's step as (t - S) shifted by
  N - k in EW bits, and pick() from the sign of X = E - w S - T alone (the step puts E at
  T + X + w for C1 and T + X - w for C2, so C1 is nearer when X and w differ in sign, and
  X = 0 is the tie); the saturating sums in IW + 2 bits. The outputs of the two versions
  were compared in Icarus and matched bit for bit at every clock edge: tests/logic/logic_tb.sv
  (314671 half cycles) and 1.6 million cycles of random q, pd, rst_n and shape_en with the
  loop integrators forced to random and saturated values every 64 cycles (scratch bench).
  flow/run.sh then: 1332 cells (11981 um2 from Yosys), 13506 um2 of cells in a 33616 um2
  core, 0.167 mW, the flow in 3.4 minutes.

## The real-number model

### 2026-12-22: every noise draw came out nan
- Seen: the first `signoff sim signoff/adc.toml model --corner tt`: decimate.py refused the
  shaped record, whose error columns read nan from the third conversion and whose codes
  were 0.
- Cause: the uniform draw took $itor() of a 53-bit unsigned value; Icarus converted it as a
  32-bit signed integer, so about half the draws were negative and ln() of them nan.
- Fix: the 53 bits cast with real'(); a scratch bench of 100000 draws gave mean 0.5008 and
  variance 0.0835 (1/12 = 0.0833), none outside (0, 1).

### 2026-12-22: the model's codes off the transistors' by up to 10 LSB at the ends
- Seen: convert's agreement (signoff sim, the four corners, before the fixes below):
  with the reference taken as refp - refn = 1.0 V and the sampler from the core alone with a
  stand-in amplifier, the model's codes at tt were 228 ... 3828 against the transistors' 238
  ... 3819 (agree_lsb 10); with the reference each cap holds after REF (1.00725 V at tt,
  the sample deck) 4, 2, 4 and 10 LSB at tt, ss_cold, ss_hot and ff_hot, the model's gain
  now below the transistors'. The differences bowed with the input, as the transistors' DC
  error does (about -2 LSB at -0.5 V, +2 at +0.5 V after endpoint removal).
- Cause: read from the transistor run's waveforms at tt (convert.raw), the integrator's
  output after FLIP was 1.0048 to 1.0050 times vin for inputs up to 0.5 V and 1.0031 times
  at 0.93 V: FLIP through the transistor OTA gains about 0.4 % and compresses at large
  inputs, which the sampler measured with a stand-in amplifier (gain 1.00002, linear to
  40 uV) did not show. This is also the bow of the transistors' DC error over the inputs:
  its cause is in the sampling and FLIP path with the OTA, not in the DAC. The caps held
  1.0089 V after REF in the converter against 1.0073 V in the block decks (clkgen's edges
  against the decks' 1 ns edges), which raises both the FLIP output and the steps by about
  0.15 %, so their ratio, which sets the codes, moves by 0.05 %.
- Fix: model/decks/flip.sp (the bias, the OTA, the extracted core and the comparator with
  the converter's drive order, as benches/dump.sp builds them) gives the output after FLIP
  at six inputs and the reference held; the model takes both. At tt the model's codes then
  differed from the transistors' by 0, 1, 0, 0, 1, 0, -1, -1 LSB (a scratch run of the
  agree block runs against that corner's transistor codes). Why FLIP gains 0.4 % is not
  traced yet.

### 2026-12-22: the strobe's noise counted over the OTA's whole band
- Seen: with ota_noise's hold_rms (129 to 155 uV over the corners, the OTA's output noise
  in hold integrated to 10 GHz) and cmp_noise's vn_uv added in power, the decision noise
  was 145 to 180 uV; the model's SNDR at tt 75.4 dB.
- Cause: the latch reads the OTA through the preamp, whose band-limit cap puts a pole near
  20 MHz; the OTA's hold noise spreads over a loop band several times wider.
- Fix: model/decks/strobe_noise.sp: .noise at the preamp's output with the OTA in hold
  driving the real comparator, referred back by the preamp's gain: 78.9 uV at tt, 88.3 at
  ss_hot, with the latch's own part (cmp_noise's vn_latch_uv) added in power in the model.

### 2026-12-22: the comparator's noise toward 60 uV at 105 C
- Seen: the model at ff_hot: 74.92 dB against 74, a margin of 0.9 dB (ss_hot 76.0 dB);
  cmp_noise 89.9 uV at ff_hot, 75.8 at ss_hot, against the plan's 60.
- Tried (scratch runs, not taken): (1) the preamp's band-limit cap 14 x 14 um (twice the
  area): cmp_noise 70.6 uV at ff_hot and 59.3 at ss_hot, but cmp_tran at ss_hot missed the
  100 uV decision after a full-scale one (the preamp forgets the large input too slowly:
  cmp_wrong would fail). (2) the preamp's pair 20/0.5 instead of 10/0.5 (gain 9.5 against
  7.8): cmp_noise 77.9 uV at ff_hot, 65.5 at ss_hot, cmp_tran met (4.62 ns at ss_hot), the
  strobe noise 96.7 uV against 105.1 at ff_hot; in the model's budget at ff_hot that is 0.1
  dB (the terms are quantisation with the shaped residue 51 uV, the OTA on the dumped caps
  44, auto-zero 36, the strobe 33, the DAC's kT/C 28), for twice the pair's load on the OTA.
- Not mended: the comparator's share of the in-band noise at 105 C is 33 + 11 of 89 uV;
  reaching 60 uV gains at most 0.3 dB. Listed (signoff/pending, model_margin).

## Clock generator against the routed logic's timing

### 2026-12-22: RST started 0.23 ns after the latches passed the late lines
- Seen: routed (flow/run.sh), the logic's lines to the clock generator change 0.67 ns
  (fast corner) to 2.93 ns (slow corner) after their edge; clkgen_tb applied them only
  0.05 to 0.25 ns after the rise (smp 0.8 to 1.0 ns after the fall). clkgen_tb now runs
  twice, the lines (smp from the fall) 0.05 ns and 3.5 ns after their edge, and counts
  every pulse of RST, SHARE and the DUMP drives in each cycle (pulse_errors, in
  logic_errors; a drive counts from a quarter of the swing, on its true or complement
  net). With the lines at 3.0 ns, before this change: no wrong pulse at tt, ss_cold,
  ss_hot and ff_hot, and every row met, but hw3 rose only 0.35 ns (tt) and 0.23 ns
  (ff_hot) after the last change of l_rs, l_sl, l_sln (latch_hw3_ns, scratch runs of the
  bench); with the lines at 5.0 ns (scratch runs, tt and ff_hot): 5 wrong pulses, RST on
  the last cycle's cap and RST where rs_en had fallen, and latch_hw3_ns -1.66 (tt) and
  -1.77 ns (ff_hot). At ss_cold the late smp also put fb's close beyond the bench's
  20 ns window (two missing edges), now 30 ns.
- Cause: the latches are open from hw's rise, so a line that changes late passes them in
  the same high half; RST starts at hw3, which followed hw by about 2.5 ns (43 kohm into
  the pfet gate), so lines at 3.0 ns left the latches' outputs only 0.23 to 0.35 ns
  ahead of RST.
- Fix: hw3's res_high_po 45 to 80 um (75 kohm). clkgen_tb at the four corners (`signoff
  sim`, both runs): latch_hw3_ns 2.08 (ff_hot) to 3.39 ns (ss_hot) with the lines at
  3.0 ns; the late run then moved to 3.5 ns, 0.57 ns past the routed 2.93: latch_hw3_ns
  1.74, 2.06, 2.89, 1.58 ns (tt, ss_cold, ss_hot, ff_hot), no wrong pulse, no wrong
  state, no missing edge; SHARE 38.27, 35.67, 32.85, 39.79 ns (1.8 to 2.2 ns less than
  before), RST 14.80 to 18.18 ns, DUMP >= 56.47 ns, smallest gap 2.24 ns (ff_hot),
  strobe 35.49 to 44.56 ns after the rise and >= 23.71 ns before DUMP, p_mw 0.0376 at
  tt. flow/figures.py's window (c2q_errors) is now the bench's 0.05 to 3.5 ns after the
  edge, for smp too: the flow bench gives c2q_errors 0 (9 of 9 lines outside the old
  window), c2q_min_ns 0.670, c2q_max_ns 2.932. At the crossings (`signoff sim
  crossings/crossings.toml clkgen_tb`, four corners): every row met, latch_hw3_ns 1.55
  (ff_cold_high) to 3.01 ns (ff_rc_high), SHARE >= 32.38 ns (ff_rc_high), RST >= 14.06 ns
  (ss_rc_low), strobe 33.12 to 43.80 ns after the rise and >= 23.64 ns before DUMP.
- Not rerun: the converter's decks (convert, wake, pd) and the model, which take the
  clock generator with RST and SHARE now about 2 ns later in the high half.

## Clock generator, the SMP-end order

### 2026-12-22: the integrator's output after FLIP compressed by 0.2 to 0.35 %
- Seen: model/decks/flip.sp (`signoff sim`, a probe bench of it, the four corners), the
  output after FLIP over vin at -0.93, -0.5, -0.25, 0.25, 0.5, 0.91 V: 1.00163, 1.00289,
  1.00388, 1.00386, 1.00288, 1.00166 times vin at tt; 1.00006 to 1.00034 at ss_cold;
  1.00178 to 1.00389 at ss_hot; 1.00377 to 1.00726 at ff_hot. The gain over 1 falls
  toward the ends of the range: a compression of 2.2e-3 (tt), 2.1e-3 (ss_hot) and
  3.4e-3 (ff_hot) between 0.25 and 0.93 V. This is the bow of the converter's DC error
  (about +/-2 LSB) and the 0.4 % FLIP gain of the model note above; in the model's
  spectrum it puts harmonics at -66 to -70 dBc, and model_sndr missed 74 dB at tt,
  ss_hot and ff_hot.
- Cause: the order at the end of SMP. azg waited for smp_cm confirmed open plus pad 3,
  so the OTA's main gates went back from vcm onto the summing nodes about when smp_in
  opened, after the summing nodes were already floating: the charge that the gates
  and the OTA's input pair take from vcm to the nodes' potential then lands on the
  sampled charge, and it depends on the outer plates' voltage, so on vin.
- Fix: the SMP end is now az opens; azg falls (pad 1 after smp_g: azg = smp_g | l_ho |
  s1), the main gates rejoining the summing nodes while smp_cm still holds them at vcm;
  smp_cm opens once azg is confirmed low plus pad 3 (smp_cm_b = !(azd | l_ho)); smp_in
  and ref open once smp_cm is confirmed open plus pad 2 (their source s1 | (cmany &
  !l_ho & !hod), an a31oi, so smp_in stays open in the hold and for hod after it);
  fb closes after smp_in and azg as before. Pad 2 back to 37 um (35 kohm): it now
  counts from smp_cm confirmed open instead of racing its turn-off. At the start fb
  still opens first, az and azg rise with smp_g, smp_cm a pad later and smp_in a pad
  after that. The drive sources of flip.sp, dump.sp and sample.sp follow the same order.
- clkgen_tb (`signoff sim`, tt, ss_cold, ss_hot, ff_hot, both line timings), the order
  check now counting every step of az, azg, smp_cm, smp_in, fb at >= 1 ns and, at the
  start, smp_cm closing before smp_in: order_errors 0 and every clk_* row met; az to
  azg 2.09 (ff_hot) to 4.45 ns (ss_cold), azg to smp_cm 2.84 to 4.88, smp_cm to smp_in
  2.62 to 4.77, smp_in to fb 2.45 to 5.32, azg 4.07 to 8.14 ns up before smp_in
  starts to close, smp_cm 2.22 to 5.06 ns before smp_in at the start; smallest gap 2.09
  ns (ff_hot); smp window 128.17 to 130.84 ns (124.35 at tt before: the end is one pad
  longer); SHARE, RST, DUMP, strobe, latch_hw3 as before within 0.02 ns; p_mw 0.0376 at
  tt. The SMP-end window of the bench is now 40 ns (fb closes about 5 ns later). Two
  scratch copies of the tt run through the new check: azg falling with az (its nor3 fed
  smp_g for s1) gave az_azg_ns 0.07 and order_errors 4, the previous clock generator
  azg_cm_ns -3.51 and order_errors 4 (one an SMP end, two ends, two runs).
- At the crossings (`signoff sim crossings/crossings.toml clkgen_tb`, ff_hot_low,
  ff_cold_high, ss_rc_low, ff_rc_high): every row met, order_errors 0, smallest gap 2.19
  ns (ss_rc_low, az to azg), azg to smp_cm >= 2.79 ns, smp_cm to smp_in >= 2.97 ns.
- After, flip.sp at the four corners, ratio over the same six inputs: tt 0.99972,
  0.99971, 0.99977, 0.99978, 0.99971, 0.99972; ss_cold 0.99968, 0.99960, 0.99935,
  0.99937, 0.99961, 0.99968; ss_hot 0.99914, 0.99927, 0.99893, 0.99894, 0.99928,
  0.99921; ff_hot 0.99988, 1.00014, 1.00017, 1.00016, 1.00014, 0.99989. The spread over
  the inputs is 7e-5 (tt) to 3.5e-4 (ss_hot), against 2.2e-3 to 3.6e-3 before (2.8e-4 at
  ss_cold); at ss_cold and ss_hot it is now a slight expansion (3e-4) toward the ends,
  and the gain is within 0.11 % of 1 at every corner. The references held after REF
  (flip_vref1, 2) are unchanged to 1e-4.
- dump (`signoff sim`, four corners): left_diff_pct 2.9e-5, 0.0075, 0.00034, 4.6e-5 %
  (tt, ss_cold, ss_hot, ff_hot; dump_match <= 0.01 met); at ss_cold a scratch copy of the
  deck in the previous order gave 0.0065 %.
- sample.sp at tt, before and after (scratch copy of the previous deck): samp_vs moved
  by at most 0.11 uV, samp_vref1 by at most 2.3 uV.
- Not rerun: the converter's decks (convert, wake, pd) and the model, which take the
  flip deck's new points; signoff/pending still lists model_sndr and dc_err_mismatch.

## Capacitor core, the polarity error of a DUMP (R26 to R29)

### 2026-12-22: the DUMP bench could not see a difference between the dp and dm sets
- Seen (reading benches/dump.sp): it read a1 - b1 before DUMP opened, for dp1 only, so no
  injection at the opening, no charge reaching the summing nodes and no dp/dm difference
  entered its figures (R29).
- Fix (of the bench): one transient. After the 1 V DUMP of before, REF at 1 V and a dm1
  DUMP bring the output back near 0; six blocks of three 125 ns cycles (RST, REF at
  vcm +/- s/2, a dump of each cap) give each of dp1, dm1, dp2, dm2 at +31.25, -31.25 mV
  and 0 V; eight converter-like cycles (RST of the cap dumped last, SHARE, DUMP) give a
  0 V step as a conversion's later steps see it, and the plates' common mode after RST,
  SHARE and DUMP. Each step is read as the converter's strobe reads it, 40 ns into the
  next cycle. e0 and e1 of each cap from dVo = -p S + e0 + p e1; dpdm_uv, the largest
  |2 e1| (row dump_dpdm, <= 25 uV, five samples at tt). left_* and zero_uv keep their
  meaning, now from the dumps of the same run (left_diff_pct at tt 0.00136 % against
  2.9e-5 % from the three runs before; 0.0058 % at ss_cold against 0.0075 %); one run of
  5.55 us against three of 2.13 us.
- The drives of the cycles switch in 0.2 ns with each _b line 0.1 ns ahead: with 1 ns
  edges the plates' common mode after RST and SHARE came out +17 mV, with these -21.5 mV,
  as in the convert bench's waveforms at tt (10 to 90 % in 0.1 to 0.3 ns, the PMOS gate
  0.1 to 0.2 ns ahead; plates -45 to -52 mV after SHARE there).

### 2026-12-22: REF left each cap with a polarity error (R27)
- Seen: dump on the core of commit a3b314e, tt: e1 -1758 and -1759 uV at 0 V through REF
  (C1, C2), -1925 and -1924 uV at +/-31 mV, dpdm_uv 3851; 3124 at ss_hot, 5592 at ff_hot;
  at ss_cold REF did not charge the caps at mid-rail (e1 +257 uV, C2's +/-V steps apart).
- Cause: plate a carried the standard-Vt refp PMOS 27.5/0.18, plate b the low-Vt refn
  NMOS 8/0.3, and their wiring differed (extracted: a1 0.95 fF to ref_b, b1 0.31 fF): at
  REF's opening the plates took unequal charge, so the cap held a difference that a
  dump delivers with its polarity. At mid-rail the standard-Vt PMOS alone is nearly off.
- Fix: the same REF gate on every plate (capcore_ref: pfet_01v8 11/0.18 with
  nfet_01v8_lvt 4/0.3, each to its plate's reference), and a layout whose plate gates form
  a group that is its own mirror image with a and b swapped, the plate tracks and trunks
  between vcm shields (extracted: a1 and b1 couple alike to every REF, RST and DUMP line,
  within 2 aF). After (dump, `signoff sim`): e1 0.05 and -2.4 uV at tt, dpdm_uv 5.6 (tt),
  6.8 (ss_cold), 5.2 (ss_hot), 6.2 uV (ff_hot); ron_refp_ohm 760, ron_refn_ohm 378 at
  ss_cold (switches).

### 2026-12-22: RST gates' threshold mismatch gave the converter's later steps a polarity error
- Seen: dump on the core of commit a3b314e, five samples at tt: dVo(dp) - dVo(dm) at a 0 V
  step after RST and SHARE (dpdm_seq) 43 / 115, -64 / 43, 6 / 69, 43 / 66, -11 / 139 uV
  (C1 / C2), against 0.9 / 5.4 uV at tt without mismatch. The plates' common mode after
  RST and SHARE was -21.5 mV at tt (it falls: the NMOS of each gate opens last), not the
  rise that R28 estimated.
- Cause (scratch copies of the deck at samples 1 to 5, the kit's FET models copied with
  their mismatch term times 0 for chosen gates, every other draw kept): with the RST
  gates' mismatch off sample 4 gave -5.6 / 7.7 uV, with their NMOS alone off 1.5 / 11.8;
  each plate went to vcm through its own gate, and what each gate's NMOS left on its
  plate at opening differed with its threshold. SHARE's and REF's mismatch moved these
  figures by under 1 uV.
- Fix: RST across the cap (capcore_rst, a1 to b1: nfet_01v8_lvt 24/0.15, pfet_01v8_lvt
  36/0.5, drawn as two mirrored halves): one gate zeroes the cap's difference, and its
  charge at opening splits alike onto both plates. With it the RST mismatch moves
  dpdm_seq by under 0.2 uV (samples 3 and 4, scratch as above). PMOS L = 0.5: off, it
  holds a 1 V cap after REF (0.24 nA at ff 1.71 V 105 C, scratch DC deck; 2.9 nA for a
  24/0.35). Ron 810 ohm at ss_cold (switches, ron_tg_mid_max_ohm; 689 before).

### 2026-12-22: the DUMP gates' own threshold mismatch (open)
- Seen: dump with the fixes above, five samples at tt: dpdm_uv 113.9, 27.9, 39.0, 32.6,
  47.9 (row dump_dpdm <= 25 missed in every sample; 5.6 uV at tt); e1 through REF -54.9 /
  3.4, 9.8 / -8.0, 19.5 / 9.4, -7.1 / 5.7, -23.9 / 14.0 uV; dpdm_seq -113.9 / 30.6,
  27.9 / 5.0, 20.2 / 31.3, -29.0 / 32.6, -28.5 / 31.2 uV.
- Cause (scratch copies as above, samples 3 and 4 of the first fixed core): with the DUMP
  gates' mismatch off every figure fell to its value at tt (dpdm_seq 24.7 / 25.1 uV
  against -10.9 / 104.0 and -5.5 / 98.9); RST, SHARE and REF mismatch moved nothing. A
  gate's channel charge is taken from the integrator while DUMP is closed and only part
  of it comes back at the opening; it differs between the a-side and b-side gates of a
  set with their thresholds, and which plate's gate delivers it follows the polarity.
  The NMOS and the PMOS (pfet_01v8_lvt, 10.9 mV um against 5.5 for the NMOS) count about
  alike (sample 3 of the core before: 39 and 33 uV each). Read before the opening
  (e1_end) the difference is already there; a slower opening (50 kohm in series with each
  DUMP gate, scratch) left it within 15 %.
- Not fixed: within the switch rows as the switches bench measures them (DUMP's Ron with
  both ends at each voltage over 0.35 to 1.45 V) the gate needs its low-Vt PMOS: a
  smaller gate misses 1 kohm (NMOS 12/0.15 with PMOS 12/0.35: 1.2 kohm at ss_cold; a
  standard-Vt PMOS: 2.6 to 6.7 kohm near 1.1 V). A DUMP gate of nfet_01v8_lvt 24/0.15
  alone conducts in the converter, whose summing-node end stays at vcm (its source for a
  plate above vcm), but misses those rows as they are measured. In scratch copies of the
  deck (the fixed core's extracted netlist, its DUMP PMOS taken out and its NMOS
  doubled) the samples' e1 moved by at most 12 uV from its value at tt (against up to 55
  uV with the transmission gates), left_diff_pct at most 0.0039 % at tt: half the spread,
  not within 25 uV with margin; and at ss_cold left_diff_pct was 0.14 % (dump_match 0.01
  %): a plate at 1.4 V does not empty through the NMOS alone in time. What would remove
  it: DUMP gates that close before and open
  after one switch on each summing node shared by all four sets, so that their channel
  charge is never taken from the integrator; that needs the clock generator to give the
  shared switch its own earlier edges.

## Comparator, offset over mismatch

### 2026-12-22: offset sigma 3.5 mV from the low-Vt preamp pair
- Seen: model/decks/cmp_offset.sp (`signoff sim` on a configuration that lists it, tt,
  five fixed-seed samples): cmp_os_v +4.07, +1.91, -2.59, -4.06, +0.82 mV (8.3 LSB at
  most); over seeds 1 to 30 (scratch runs of the same deck) a standard deviation of 4.15
  mV. With the mismatch of all but one group of devices switched off (scratch copies of
  the cell, the kit's mult parameter, which scales only the mismatch term, set to 1e12),
  the five samples read 2.64 mV rms from the preamp pair, 0.53 mV from its loads, 0.12 mV
  from the StrongARM pair and 0.15 mV from the rest of the latch; the output cells none.
- Cause: the pair (nfet_01v8_lvt 10/0.5) carries 5.46 mV*um/sqrt(W*L) a device: 3.45 mV
  for the pair; the 0.69 um loads 0.41 mV at gm/Id 15.
- Fix: a standard-Vt pair 60/0.75 (3.36 mV*um, times the kit's geometry factor 1.04:
  0.74 mV), its Miller capacitance neutralised by dummies of half its width from each
  input to the opposite output, loads 1.41 um wide (0.15 mV), tail units 8/1 for the
  lower Vds. By the kit's figures 0.79 mV in all. After: cmp_offset at tt reads +4 uV
  without mismatch and -1.51, -0.29, +0.35, +0.23, -1.76 mV over the five samples
  (thresholds; cmp_os_v the opposite); seeds 1 to 30 a standard deviation of 0.92 mV
  (a copy without the clamp below, whose draws fall differently: 0.83 mV).
- The same runs, before and after (`signoff sim`, tt, ss_cold, ss_hot, ff_hot): cmp_noise
  vn_uv 66.5, 49.0, 75.8, 89.9 against 59.3, 47.3, 65.3, 77.3 uV; cmp_tran t_dec_ns 2.80,
  3.92, 4.53, 2.23 against 2.52, 3.53, 4.23, 2.01, wrong = 0 at all; i_ua 78.9, 70.2,
  69.6, 89.6 against 82.4, 72.7, 74.2, 94.2; kick_uv 3.45 against 0.095 at tt. The load
  on the OTA's outputs (.ac at 1 MHz, scratch runs, tt): 265 fF a side differential and
  109 fF common mode, against 52 and 10 fF.
- In the converter (convert, `signoff sim`, tt and its five samples): offset_lsb -1.69,
  -3.19, -1.20, -2.21, +1.81 LSB (-13.19 to +5.3 in run C); err_lsb 0.78 at tt (0.66 in
  run C) and 1.97, 3.46, 1.77, 2.48, 2.48 over the samples (dc_err_mismatch still missed
  in sample 2; added devices change which draw each device takes, as adding the clamp
  moved the comparator's own five offsets with the clamp's mismatch off, so these samples
  need not be those of run C); p_mw 1.532 at tt; agree_lsb 1 at tt, 3 in each sample
  (the model takes no comparator offset).

### 2026-12-22: the offset deck's threshold moved 0.73 mV with the ramp's direction
- Seen: the first copy of cmp_offset.sp (reltol 1e-3, 1 ns steps), the comparator without
  mismatch at tt: +728 uV on a rising ramp, -728 uV on a falling one.
- Cause: the step control let the latch's nodes carry an error of the order of the input
  it resolves, and that error followed the previous decisions.
- Fix: reltol 1e-5 (both directions within the 50 uV bracket of those runs, 18 uV either
  side of 0); the deck's second pass runs against the first, so memory would show as a
  missing flip. A finer ramp (5 uV steps, reltol 1e-6) at sample 5 read -1753.0 uV
  against the deck's -1760.7 uV.

### 2026-12-22: the 100 uV decision slower with the outputs' common mode
- Seen: cmp_tran at ss_hot (scratch copy of the cell), t_dec 4.72 ns with the new pair
  and 1.41 x 77 um loads, against 4.53 ns before; the preamp's outputs sat at 0.92 V
  (op), 50 mV lower, as the tail copies ib more closely.
- Fix: loads 72 um long: 0.97 V, t_dec 4.33 ns at ss_hot (gain 11.2 against 11.8).

### 2026-12-22: the preamp's on device in triode after a full-scale DUMP
- Seen: benches/dump.sp at ss_hot (`signoff sim`, scratch copy of the cell) with the new
  pair: dump_match 0.0346 % against the row's 0.01 % (0.00034 % with the low-Vt pair).
  At the end of the 1 V DUMP the tail node still drifted by 13 to 18 mV in 5 ns.
- Cause: the OTA's outputs then sit 0.26 V a side from balance; the whole 70 uA drops
  1.2 to 1.4 V on one load, the on device's drain falls to its source, and in triode its
  whole gate (~370 fF) couples the slow settling of its drain and the tail node into the
  OTA's outputs.
- Fix: low-Vt PMOS diodes 2/0.35 both ways between the preamp's outputs: dump_match
  0.0030 % at ss_hot, 0.0014 % at tt, 0.0002 % at ff_hot (`signoff sim`). Off at the
  inputs that decisions turn on: cmp_noise gain_pre 2 % lower at ff_hot, nothing at
  balance (samples 1 and 5 read the same with their mismatch switched off).

### 2026-12-22: dump_match at ss_cold over its row with the larger input (open)
- Seen: benches/dump.sp at ss_cold (`signoff sim`): dump_match 0.0111 % against 0.01 %
  (0.0075 % with the low-Vt pair). At the end of DUMP the 1 V case is still coming back
  from its overshoot: a1 - b1 at 2124.5 ns read -73 uV with a 36/0.75 pair against -48 uV
  before (scratch copies of the deck).
- Cause: capacitance on the OTA's outputs, not the comparator's own dynamics: the earlier
  comparator with 215 fF of linear capacitance added a side read 0.0103 %, and 107 fF
  between its inputs (differential only) 0.0099 %. The OTA's DUMP at ss_cold has no room
  for it (its slew at the slow corners is an open item).
- Tried (scratch runs at ss_cold, pair with its dummies and the clamp): 36/0.75 (163 fF
  a side) 0.0097 %, 40/0.75 (180 fF) 0.0101 %, 45/0.75 (202 fF) 0.0100 %, 54/0.5 (169
  fF) 0.0098 %. At 36/0.75 the pair alone is 0.95 mV by the kit's figures and cmp_noise
  at tt 68.7 uV (the standard-Vt device's 1/f noise grows as its area falls); at 54/0.5
  the pair is 0.99 mV and seeds 1 to 30 read 1.20 mV. No size of this pair meets 1 mV
  and 0.01 % together with margin. The OTA's compensation caps at 23.5 um (about 1.1 pF
  for 1.3, scratch copy of spice/ota.spice) with this comparator: dump_match 0.0069 % at
  ss_cold and 0.00027 % at tt, and ota_ac with a 265 fF load estimate a side gave the
  lowest pm 62.25 deg at ss_cold (63.14 with 30 fF and the present caps).
- Not mended here: the comparator keeps the 60/0.75 pair, which meets the plan's 1 mV;
  dump_match at ss_cold needs the OTA's output load or its DUMP settling reworked.

## OTA: the auto-zero of the later conversions (R25), 2026-12-22

### 2026-12-22: conversion 1's auto-zeroed offset against the later ones
- Seen: ota_az (a new deck: the bias, the OTA, the drawn core and the comparator's load
  through a wake and four conversions, each a FLIP of +0.26 V and a DUMP back to a residue
  of about -3.4 mV; the settled xp - xn at each DUMP's end) at tt over the five samples,
  with the OTA of commit a3b314e: conversion 1 against conversions 2 to 4 +65.6 against
  +160.5 to +171.8 uV (sample 4), -23.4 against -83.1 to -89.7 (3), +33.2 against +82.6
  to +88.2 (2), +16.8 against +26.2 to +27.4 (1), -6.4 against -31.9 to -34.8 (5); -0.2
  against -8.7 to -9.7 uV at tt. The converter's pattern (R25), without the converter.
- Cause (scratch copies of the deck at sample 4): the AZ loop's settled correction is
  49.4 mV at the aux gates (operating point with az held; 1.2 mV at the input). The wake's
  auto-zero runs with fb closed, Ci on the outputs and a time constant near 200 ns (by
  hand), and
  ended at 46.7 mV: conversion 1's +65.6 uV. At every later SMP start the aux caps (3 pF)
  shared their charge with the outputs (about 3 pF a side), which sat at the residue, and
  the loop (tau_a 83 ns) ended near 42 mV within the 124.5 ns of az. The aux tail sat at
  Vds = 0.08 V, in triode.
- Fix (spice/ota.spice): the auto-zero in two parts. For the first 33 ns after az rises
  the storage caps are switched off the aux gates, which follow the outputs directly, so
  the loop moves the outputs alone; then the storage rejoins, still holding the last
  correction, and the slow part starts near its end. Aux pair 16/1 at 10 uA a side
  (gm1/gm_aux 14.5, was 40), storage 3 pF a side grounded plus 7.1 pF floating (17.2 pF a
  side in the difference at tt) for tau_a 87 to 135 ns; AZ switches 8/0.15 n, 8/1 p,
  storage switches 8/0.15 n, 16/0.35 p; the CMFB refresh held off the outputs while az is
  closed (left on, sample 4 read +16.8 to +23.8 uV, against +7.6 to +7.8 held off, a
  scratch copy).
- After, `signoff sim` on this commit: ota_az at tt, five samples: conversion 1 -3.6 to
  +7.8 uV, conversions 2 to 4 at most 9.4 uV, the difference at most 5.7 uV (rows
  ota_az_first, ota_az_rest, ota_az_diff); ff_hot, five samples: 5.2, 9.0, 6.3 uV;
  ss_hot, five samples: 47.4, 49.2, 9.1 uV, of which DUMP's own settling at ss_hot is
  about 20 to 35 uV (the hold readings of the same runs: -22.7 to +28.8 uV).
  ota_noise az_inband 22.3, 17.8, 23.0, 27.4 uV (tt, ss_cold, ss_hot, ff_hot; 23.4, 19.9,
  23.8, 27.9 before); dump_inband 34.4, 29.4, 37.4, 41.7 uV (34.2, 29.3, 37.2, 41.4:
  gamma_eff 5.29 against 5.23 at tt, the larger aux pair's share). ota_ac: gain 76.8,
  77.5, 75.7, 75.4 dB; gain_swing 75.6, 76.3, 72.9, 74.0 dB (0.2 dB under before: the
  cascode branch now carries 115 uA); pm 68.4, 63.1, 68.4, 68.8 deg (hold, as before);
  pm_az at least 90.7 deg; cm_pm at least 91.2 deg; at ff_hot_low (crossings) gain_swing
  72.0 dB. With 100 fF of comparator load a side in place of 30 (scratch copies of
  ota_ac at the four corners) every margin held or rose: hold 63.4 deg at ss_cold,
  cm_pm at least 91.1 deg, gains within 0.01 dB. ota_wake az_missing at most 0.0085 mV at tt (0.026 before).
  dump left_diff_pct 0.0012, 0.0040, 0.0031, 0.00001 % (tt, ss_cold, ss_hot, ff_hot).
- Open: at ss_hot the slow loop is slowest (tau_a 135 ns; the wake's, with Ci on the
  outputs, near 170 ns by hand) and leaves about 2.5 % of the offset in every conversion (hold
  readings of sample 4 +23 to +29 uV; +2.0 to +2.2 uV at tt); before, the wake alone
  missed 0.089 mV there (ota_wake). A shorter tau_a costs the ff_hot noise row.
- Open: ota_noise treats the stored error as new each conversion. The two-part loop
  carries part of the last error on: the storage keeps about 0.84 of it when it rejoins
  and the slow part leaves exp(-91 ns/tau_a) of that, about 0.32 at tt; ota_az agrees
  (sample 3's conversions 2 to 4 close on their end by 0.33 a conversion, 0.105 with the
  one-part loop). As a first-order autoregressive sequence the in-band part of the stored
  error is then about 1.38 times the row's figure in rms at tt and 1.34 at ff_hot, where
  the one-part loop's partial reset (at the price of R25) gave about 1.1 (hand estimate
  from those factors, not simulated): some 37 uV at ff_hot against 30 before. The model
  draws the error anew each conversion and should carry the share (R32).

### 2026-12-23: the output CM of the first conversion after the wake
- Seen: convert at tt on the merged converter (the two-part auto-zero, the refresh held off
  the outputs while az is closed): cm_mv 15.3 mV (7.4 before), conversion 1 at -15.3 mV at
  the end of FLIP against -3.5 mV in the later ones; -21.9 mV in mismatch sample 5.
- Cause: az is closed through the whole wake (4.5 clocks and the first SMP), so the refresh
  never mended the sense caps' charge after the release, and the CM loop ran on the preset.
- Fix (spice/ota.spice): the refresh is held off in auto-zero except in the first three
  clocks after power-down (three kit flops on ph1, reset by pd); the wake's auto-zero then
  ends on about 1.5 clocks and the first SMP without it, as every later SMP does. convert at
  tt: cm_mv 10.13 mV, at ss_cold 11.53 mV; dc_err 0.95 and 0.89 LSB; az_first_uv 2.1 and
  2.5 uV; ota_az at tt, five samples: at most 5.9 uV (first), 7.7 uV (later), 4.9 uV apart.

### 2026-12-22: a 30 uA aux tail took the DUMP past dump_match
- Seen: dump at ss_cold and ss_hot with the aux pair at 8/1 and its tail at 30 uA:
  left_diff_pct 0.0113 and 0.0126 % against 0.01 (0.0075 at ss_cold before).
- Cause: in a 1 V DUMP a folding node collapses to about 0.3 V and recovers on what the
  top source leaves after the pair and the aux half; the old 1/1 pair's tail sat in
  triode and drew less than its 30 uA, the 8/1 pair drew all of it (scratch copies of
  the dump deck at ss_cold: 0.0021 % with the old pair, 0.0111 % with the new pair's
  drain area cut to an eighth, 0.0093 % with 4/0.5).
- Fix: aux tail 20 uA, pair 16/1: 0.0040 % at ss_cold, 0.0031 % at ss_hot (dump).

### 2026-12-22: ota_noise read the auto-zero noise at the aux gates
- Seen: ota_noise at tt with the two-part auto-zero: az_inband 40.1 uV, while its own
  formula gave 22.9.
- Cause: the deck read the noise at the aux gates, which now sit behind the storage
  switches; above the switches' corner with the storage they carry the outputs' wideband
  noise, which az's opening does not freeze (0.1 pF on the gates against 15 pF).
- Fix: ota_noise reads the storage nodes (and tau_a from their response, Caux as the
  storage a side in the difference): 23.5 uV at tt with that netlist, the formula 22.8.

### 2026-12-22: the OTA's noise at 105 C, what would lower it (open, not done)
- Seen: the noise budget of run C (doc/datasheet.md) at ff_hot: the OTA frozen on each
  dumped cap 43.7 uV against 22, the auto-zero 35.8 against 30; ota_noise gamma_eff 5.2
  to 5.6.
- What would lower it (hand estimates): the DUMP term is about gamma_eff kT over the
  DUMP loop's capacitance, so more current alone does not lower it (the loop's
  bandwidth grows with gm1); it needs a lower gamma_eff (top and bottom sources at a lower
  gm/Id, which costs the 0.25 to 0.3 V of headroom that the gain at swing needs) or a
  narrower loop at the end of DUMP (more Cc switched in for its last part, which costs
  the slow corners' DUMP settling, already open). The auto-zero term goes as
  gamma_eff/(gm1 tau_a): all the OTA's currents 1.5 times (about +0.5 mW at tt, the
  converter near 2.0 mW of the 2.05 planned) would take it by 1/sqrt(1.5), about 29 uV at
  ff_hot, with larger devices on the folding nodes (the hold margin) and the storage
  1.5 times for the same tau_a.

## Capacitor core, coupling onto the held cap

### 2026-12-22: each dump took 927 ppm of its voltage off the held cap
- Seen: benches/capcore_hold.sp on the core as drawn before (signoff sim at tt):
  hold_dump -926.7 and -926.6 ppm (C1 dumping, C2 dumping), hold_out +339.9 and -340.1 ppm
  of each output step; model/decks/caps.sp on its extraction (tt): C(a1,a2) 8.96,
  C(b1,b2) 11.61, C(a1,b2) 6.07, C(b1,a2) 6.56 fF, Kd = 7.95 fF (922 ppm by -Kd/(4 Ce)),
  Ko_1 = 2.93 fF (340 ppm). The held cap shares next, so every later step fell short of
  the first by about 0.09 %.
- Cause: the SHARE gate's source/drain strips couple a1 to a2 and b1 to b2 (the switch row
  alone, extracted: 10.3 fF of Kd, about 3 fF a drawn half), and the b1|b2 buses lie side
  by side in the DAC channel. Ko: C1's unit at column 6 was reversed against the one at
  column 3, so a1 alone faced Ci+ (op) and b1 alone Ci- (on); the same for C2.
- Fix: a crossed twin beside each SHARE half (a1 to b2, b1 to a2; the same strips,
  standard-Vt, gates on vssa and vdda; spice/capcore.spice capcore_tgd), which brings the
  row's Kd to -0.04 fF; the two units of a cap in a row drawn alike (Ko); the link tracks
  moved to the bottom of the signal channel between vcm shields, with every SHARE and twin
  stub rising through the whole link group, so that the group is its own mirror image
  (a1 <-> a2, b1 <-> b2). caps.sp at tt after it: C(a1,a2) 10.39, C(b1,b2) 13.79,
  C(a1,b2) 12.02, C(b1,a2) 12.00 fF, Kd = 0.16 fF, Ko_1 = -0.22, Ko_2 = +0.22 fF.
  capcore_hold at tt, ss_cold, ss_hot, ff_hot: hold_dump 25.5, 12.2, 29.6, 38.6 ppm,
  hold_out 25.4, 22.5, 22.5, 29.0 ppm (signoff run signoff/capcore.toml). Cost: 4 more
  columns in the switch row and 5 shield tracks: 228.0 x 141.5 um against 201.6 x 137.5;
  each plate about 40 fF more to ground (caps.sp cp_a1 210 fF against 168 fF). The
  converter at tt (signoff sim of convert, its transistor deck; the bench's model step
  stopped on a params.json without az_first_v, before and after): err_lsb 0.74 against
  1.60 LSB, gain_rel 0.936 against 0.946. The dump deck at tt without mismatch: dpdm_uv
  10.5 against 5.5 uV, from the extracted wiring (0.01 uV on the schematic, both cores).

### 2026-12-22: a first cut of the fix left C1 and C2 unequal (core_alpha 59 ppm)
- Seen: capcore_alpha at tt on the first cut (twins, links at the channel's bottom between
  shields in one order, stubs each to its own link): alpha 59.4 ppm against 5.0 before;
  caps.sp: the plates' parasitics a1 + b1 0.73 fF below a2 + b2, and each b plate 3 to
  4 fF above its a plate. The dump deck's nominal polarity error rose with it (dpdm_uv
  14.6 uV against 5.5 at tt, signoff sim of dump).
- Cause: a stub to a higher link crossed the lower ones, and the link of C2's plates was
  the higher one, so C2's stubs crossed more than C1's; and with the units at columns c
  and 9 - c alike, the plate outside at the outer pair has one more side to the other cap
  and to Ci than the plate outside at the inner pair.
- Fix: every SHARE and twin stub rises through the whole group, every link runs over the
  whole group and rises at its own end beside its riser twin on the other half; the outer
  pair has a outside, and the b1|b2 neighbours in the DAC channel give b back its load.
  caps.sp at tt: c1 = c2 = 2074.13 fF, cp_a1 210.04, cp_b1 210.44, cp_a2 210.03,
  cp_b2 210.46 fF; capcore_alpha 2.6 ppm at tt, 6.5 ppm at ff_hot.

### 2026-12-22: the hold deck read its figures in steps of 1 ppm (bench slip)
- Seen: the first capcore_hold run gave hold_out -17.000 and +17.000 ppm and zero dumps of
  -1 and -2 uV exactly.
- Cause: meas keeps 7 digits, so the held difference of 1.002 V was read to 1 uV.
- Fix (of the bench): the differences less 1 V are measured.

### 2026-12-22: what a dump leaves on the held cap beyond the matrix (open)
- Seen: capcore_hold against -Kd/(4 Ce) from caps.sp at the same corner: 25.5 against
  18.7 ppm at tt, 12.2 against 16.6 at ss_cold, 29.6 against 17.0 at ss_hot, 38.6 against
  22.4 at ff_hot. On the schematic the deck gives 0.08 ppm at most (ff_hot). A trace at
  ff_hot puts the whole part that scales with the dumped voltage at the DUMP's closing
  edge; the DUMP lines' own edges (+17 and -17 uV on the held cap) cancel between closing
  and opening.
- Cause, in part: b1 couples 3.4 fF more to C2's plates than a1 does (Kc = C(b1,a2) +
  C(b1,b2) - C(a1,a2) - C(a1,b2)), a common-mode charge on the held cap that its plates'
  unequal parasitics at 1.4 V and 0.4 V turn into a difference: in a scratch copy of the
  extracted core at ff_hot, capacitors that make Kd zero gave 17.6 ppm, and ones that make
  all four couplings equal 13.1 ppm. The rest is not traced.
- Not mended: the rows hold with room (38.6 ppm worst against 100).

## Mismatch samples: the block runs and the converter drew different chips

### 2026-12-22: a block run's sample was not the converter's sample
- Seen: at one mismatch sample, an operating-point run of the whole converter
  (spice/adc.spice) and one of the comparator with the blocks before it as in
  model/decks/cmp_offset.sp (scratch op decks) put the comparator's preamp outputs
  pop - pon at -7.94 mV and +35.9 mV: the block run described another chip.
- Cause: ngspice draws each device's mismatch deviation in the order in which the devices
  are instantiated. spice/adc.spice instantiated the bias and the clock generator's
  drivers before the core, the OTA and the comparator, so a block deck that starts with the
  comparator drew the comparator the deviations that the converter gave its first devices.
- Fix: spice/adc.spice instantiates Xcore, Xota, Xcmp, Xbias first, in that order, with
  nothing that draws before them (its header says why); every block run that the model
  takes at a sample (flip.sp, ota_dc.sp, ota_az.sp, cmp_offset.sp, benches/dump.sp)
  instantiates the blocks before its own in the same order, idle where the deck does not
  use them. After: the op decks gave -7.94 (converter) and -7.96 mV (the comparator's deck)
  at that sample. The five samples are other chips than in the runs before this change, so
  the samples' figures before and after it are not comparable one by one.

### 2026-12-23: the model's block runs stopped at the hot corners (bench slip)
- Seen: in `bash .ci/run` on a clean clone of commit 01777b4, the convert and model benches
  gave no value at ss_hot and ff_hot: params.py stopped on 'caps: C(a1,a2) = 8.97361e-15
  and C(a2,a1) = 8.95635e-15 differ'.
- Cause: the kit's charge model is not reciprocal for an off switch: the read of a 9 fF
  coupling differed by 17 aF at ss_hot and 43 aF at ff_hot between its two directions, the
  same at 1, 10 and 100 MHz (scratch copies of model/decks/caps.sp), so no conductance;
  params.py allowed 1e-6 of a node's total, 2 aF.
- Fix: the two reads may differ by 0.1 fF more (model/params.py, with a test of a 43 aF
  asymmetry that passes and a 0.3 fF one that fails); the mean is taken.

### 2026-12-23: the model showed what the held cap's coupling cost
- Seen: model bench (`signoff sim`, ff_hot and ss_hot) with the kd, ko1 and ko2 terms on
  the core before its crossed twins (kd = 7.97 fF, ko = 2.94 fF at ff_hot): model_sndr
  70.12 and 70.17 dB, SFDR 74.5 and 73.4 dBc, the shaped residue with quantisation
  136 uV in band at ff_hot against 48 budgeted; 74.86 dB at ff_hot without these terms
  (run C).
- Cause: each dump coupled 920 ppm of its voltage onto the held cap, which shares next:
  the later steps fell short of the first, a dead zone about mid-scale (the convert deck
  at tt: an input of -0.4 mV converted as +1.44 mV) that the mismatch-shaping loop cannot
  shape.
- Fix: the core's crossed twins and its redrawn links (Capacitor core, coupling onto the
  held cap, above).
- After (model bench, run D, the core with its twins: kd = 0.17 fF, ko = 0.22 fF at
  ff_hot): model_sndr 75.82 (tt), 76.44 (ss_cold), 75.00 (ss_hot), 73.81 dB (ff_hot); the
  shaped residue with quantisation 48.3 to 57.1 uV in band. ff_hot stays under 74 dB from
  the OTA's noise (OTA, the noise at 105 C in the band, below).

## 2026-12-23: OTA, the noise at 105 C in the band

### Where the input-referred density sat
- Seen: .noise of ota_noise's open loop (scratch copy of the ff_hot deck, each device's
  share): at 2 MHz 8.79 nV/rtHz differential, the bottom sources 42 % (37 % of theirs
  flicker), the pair 32 %, the top sources 22 %, the main gates' switches 2.3 %, the aux
  pair 2.2 %; at 100 kHz 15.1 nV/rtHz, the bottom sources 75 %. Integrated the same way,
  the DUMP (77.5 uV) and hold (148.8 uV) noise: bottom sources 33 %, pair 31 and 28 %,
  top 22 and 20 %, gate switches 5.4 and 4.3 %.
- Cause: the 100 um / 1 bottom sources at 115 uA: a small gate area for their flicker and
  a gm near the pair's share.

### Attempts (ota_noise, ota_ac; scratch copies say so)
- Bottom sources 100 / 2 (replica 9.1 / 2): ota_noise ff_hot az_rms 221.6 to 196.8 uV,
  dump_rms 77.3 to 74.7, hold_rms 148.4 to 144.0, gamma_eff 5.58 to 4.76; ota_ac ff_hot
  gain_swing 74.04 to 73.79 dB. Kept as a step.
- Bottom sources 50 / 2: 7.81 nV/rtHz at 2 MHz (scratch), but the output CM moved -9.5 mV
  with the replica at its density (4.35 um) and +10.7 mV at 5 um (scratch): not kept.
- Core currents times 1.3 (tail 39 ib, pair 260 um, pair cascodes 65 um, top 928 um a
  side): ota_ac at ss_cold (scratch) pm_hold 55.1 deg, 57.6 with Cc 1.3 to 1.69 pF: the
  hold crossover went from 85 to 100 MHz, Cc behind Rz does not set it there. Not kept.
- Top sources and their replicas at L = 1.5 on the 100 / 2 bottom: 8.01 against 8.13
  nV/rtHz at 2 MHz (scratch): too little for the top sources' headroom; not kept.
- Bottom sources 100 / 4 (replica 9.1 / 4): 7.61 nV/rtHz at 2 MHz, 9.06 at 100 kHz, CM
  +1.5 mV (scratch); ota_ac ss_hot (scratch) CM loop gain 25.5 dB against 34.6, f_cm 13.9
  MHz: not kept for the CM loop.
- Bottom sources 100 / 3 (replica 9.1 / 3), not kept (ota_az at ss_hot, below): ota_noise ff_hot gamma_eff 4.40,
  az_rms 186.9 uV, az_inband 22.98 uV, dump_rms 72.7, hold_rms 140.2; ss_hot az_inband
  19.70 uV (22.85 before). ota_ac: gain 74.91 / 75.94 / 78.19 / 77.07 dB, gain_swing
  73.45 / 73.21 / 76.88 / 75.87 dB, pm 69.66 / 69.24 / 64.23 / 69.28 deg, cm_pm 89.8 /
  92.7 / 93.1 / 91.3 deg at ff_hot / ss_hot / ss_cold / tt. Model at ff_hot: SNDR 74.007
  dB; terms az 39.75, dump 41.02, strobe 28.93 uV, quantisation with distortion 67.95 uV,
  total 98.77 uV; SFDR 80.60 dBc.
- Failed: ota_az --samples 5 at tt read worse than before (first 9.59, rest 17.93, diff
  11.91 uV against 7.80, 9.39, 5.75; sample 4's hold readings -17.0 to -28.9 uV against
  +2.0 to +2.2), and at ss_hot sample 2 read first 52.8, rest 50.4 uV against 30 (hold
  readings -35.7 to -43.8 uV). Cause not yet shown; a candidate is the slower CM loop
  with 1.8 pF of gate a side on cmfb (ota_ac f_cm 20.2 against 57.2 MHz at ff_hot, 19.8 against 53.4 at ss_hot), which
  the auto-zero's outputs see while the refresh is held off. Fix: none yet; the netlist
  stays at 100 / 1. Next: ota_az at ss_hot on 100 / 2, and the bottom's L with its gate
  cap on cmfb held (a narrower, longer device with a replica of the same W and L). The model's quantisation term (67.95 uV) was not
  compared with a model run of the earlier netlist. Slower auto-zero not tried: ss_hot
  sample 4 already held +23 to +29 uV against 30.

### 2026-12-23: the auto-zero's carry took model_sndr under 74 dB at ff_hot (open)
- Seen: model bench at ff_hot (`signoff sim`, then run D): 73.81 dB, the auto-zero term
  47.5 uV in band against 35.8 uV in run C; 75.00 dB at ss_hot.
- Cause: the model now carries what the two-part auto-zero carries (rho = 0.29 at ff_hot,
  from ota_noise's tau_a and storage): the slow part of each SMP's auto-zero starts from the
  storage's last value, so one conversion's stored noise carries into the next, and a
  first-order autoregressive error has (1 + rho)/(1 - rho) = 1.8 times a white one's
  in-band power. Run C's model drew the auto-zero error white.
- Tried: the OTA's noise at 105 C (entry above, OTA, the noise at 105 C in the band): none
  kept. Not mended; signoff/pending, model_sndr and model_margin.

## Capacitor core with its twins: dump_match at ss_cold

### 2026-12-23: dump_match 0.0108 % at ss_cold (open)
- Seen: dump at ss_cold (run D): left_diff_pct 0.01075 % against 0.01 (0.0083 % on the core
  before its crossed SHARE twins; tt 0.0013, ss_hot 0.0056, ff_hot 0.0008 %).
- Cause: the twins and the link group's shield tracks added about 40 fF to each plate
  (caps.sp at tt: cp_a1 210 fF against 168), which a 1 V DUMP has to move with the rest
  while the OTA at ss_cold is still settling at the end of DUMP (entry above, dump_match at
  ss_cold over its row with the larger input).
- Not mended: the OTA's compensation caps at about 1.1 pF read 0.0069 % in a scratch copy
  before the twins, but widen the loop whose noise the dumped caps freeze (model_sndr at
  ff_hot, above); listed in signoff/pending with the attempts.

## The worst mismatch sample's convert waveforms (run D)

### 2026-12-23: what sample 3 holds at every strobe and DUMP end
- Read: the convert bench's waveforms of sample 3 (dc_err_mismatch 1.28 LSB, the worst of
  the five in run D), at every strobe and DUMP end, with a diagnostic that fits each
  conversion's steps over DUMPs 2 to 11 as dv(k) = -p(k) S / 2^(k-1) + e.
- Seen: the settled xp - xn at the last four DUMP ends is +11 uV in conversion 1 and +11 to
  +14 uV in conversions 2 to 8 (R25's pattern is gone: run C's sample 4 read +61 against
  +162 to +181 uV); e is -11 to -41 uV (run C's sample 4: -20 to -178 uV); S is 0.53432
  to 0.53470 V over the eight conversions. The first dump's excess over S is +324 uV in
  conversion 4 (p(1) = -1, every later decision +1) and -474 uV in conversion 5 (p(1) =
  +1, every later decision -1), -257 to +94 uV in the others: the MSB's step against the
  later ones' scale still moves with the polarity by about 0.1 % of S, which is what the
  two inputs about 0 V see. dump_dpdm and core_hold_dump measure candidate parts of it;
  it was not traced further.
- Not mended; dc_err_mismatch holds 1.7 LSB to spare with it.

### 2026-12-23: what sample 7 holds, the worst of the 20-sample record (run M2)
- Read: the convert bench's waveforms of sample 7 of run M2 (dc_err_mismatch 1.80 LSB, the
  worst of the 20 samples; offset 3.07 LSB, also the largest), at every strobe and DUMP end,
  with the same diagnostic as for sample 3; schematics with the extracted core.
- Seen: the settled xp - xn at the last four DUMP ends is -6 uV in conversion 1 and -5 to
  -2 uV in conversions 2 to 8, so the auto-zero of the first conversion after wake matches
  the later ones here too. e is +3.8 to +76.7 uV, of the other sign from sample 3's and up
  to twice its size; it is smallest in conversions 4 and 5 (+7.5 and +3.8 uV, the inputs
  about 0 V, whose later decisions all share one polarity) and largest in conversions 6 to
  8 (+51 to +77 uV, mixed polarities). S is 0.53423 to 0.53484 V. The first dump's excess
  over S is -394 to +535 uV: +535 in conversion 3 (p(1) = -1) and +213 in conversion 5
  (p(1) = +1), so here it does not follow the MSB's polarity alone.
- Not mended, and not traced to devices: the codes still meet 2 LSB at this sample, and
  the largest e's size and sign changing with the sample fits the DUMP gates' threshold
  mismatch that dump_dpdm measures (signoff/pending).

## 2026-12-23: OTA, more gm1 with the compensation reworked (first an attempt; taken in with a wider aux pair, below)
- Tried, in a copy of spice/ota.spice (schematic; `signoff sim` of the OTA, dump and model
  benches, nominal and at the five samples): the main tail raised with the pair widened
  (gm/Id held) while the cascode branch and the bottom sources stay at 115 uA, so the
  sources' share of the input-referred density falls as gm1 rises. First at 450 uA (gm1 x
  1.49): the hold loop's margin at ss_cold needed Cc of 2.6 to 3.4 pF a side (pm_hold 60.9 to
  66.5 deg), the noise fell (gamma_eff 5.58 to 4.52, model_sndr 74.73 and 74.84 dB at
  ff_hot), but the 1 V DUMP at ss_cold could no longer move the load: dump_match 0.068 to
  0.110 % against 0.01. Cause: the 55 ns DUMP at ss_cold and 1.5 times the differential
  load, grounded or floating alike.
- Then at 375 uA (gm1 x 1.23): pair 250 um / 1 a side, its cascodes 62 / 0.25, top sources
  900 um a side, the folding node slimmed (top power-down switches 100 um, PMOS cascodes
  150 / 0.5 a side) for the hold margin, Cc 1.5 pF behind 0.77 kohm. Figures against the
  netlist as it is: ota_noise ff_hot az_inband 27.24 to 22.58 uV, dump_rms 77.3 to 72.0 uV;
  every ota_ac row met at the four corners (pm_hold at ss_cold 64.2 to 61.5 deg); dump_match
  at ss_cold 0.01075 to 0.0061 %, at ss_hot 0.0043 %; model_sndr at ff_hot 73.81 to 74.33
  dB, at ss_hot 75.05; ota_az at tt over the five samples first 9.9, rest 16.6, diff 8.4 uV
  (met). But ota_az at ss_hot misses: first 35.6, rest 40.7 uV against 30 (sample 1). Cause
  not shown; the aux gates now carry the main offset times 17.7 in place of 14.5, and the
  slow part is a little slower (tau_a 139 against 135 ns at ss_hot). Not run on it: the
  convert, wake and ota_wake benches, power.
- Not taken in: a row that is met now (ota_az at ss_hot) would miss. Next: the aux pair
  widened at its 10 uA a side (its tail cannot grow: 30 uA failed dump_match before), then
  ota_az at ss_hot and dump at ss_cold again, and the converter's benches.
- Found on the way: model/params.py takes the outputs' load as 3.3 pF in the auto-zero's
  carry rho; with Cc at 1.5 pF it would be about 0.2 pF more, so the model would overstate
  rho a little (pessimistic). Listed in signoff/pending (model_rho_load).

## 2026-12-23: the planted fault cmp_band_cap could not be judged
- Seen: CI failed in signoff's fault check: cmp_band_cap (the comparator's band-limit cap
  typed 1 x 1 um) is aimed at model_sndr, and model_sndr already misses at ff_hot
  without it (73.81 dB, since the model carries the auto-zero's carry), so a fault there
  can catch nothing. Its patch also claimed that the model's SNDR falls below 74 dB; a
  scratch model bench with it at tt read 74.58 dB (still met), at ss_hot 73.99 dB.
- Then: with the OTA's 375 uA tail model_sndr meets 74 dB at every corner (run E), the
  row left the list, and run E's fault check caught the fault at ff_hot (73.553 dB with
  it, 74.338 without); the patch's header gives these figures.
- Cause: the fault was aimed when model_sndr met 74 dB at every corner; the model's more
  complete noise terms took ff_hot below the limit without it.
- Fix: the fault stays aimed at model_sndr, its patch's header gives the figures read,
  and it is listed as adc:faults:cmp_band_cap in signoff/pending until model_sndr meets
  74 dB at ff_hot. cmp_noise cannot catch it instead (137.0 uV at ff_hot with the patch,
  150 allowed).

## 2026-12-23: OTA, more gm1 taken in with the aux pair widened

### ota_az at ss_hot with the 375 uA tail, and the aux pair's width
- Seen: ota_az at ss_hot over the five samples on the 375 uA OTA of the entry above
  (`signoff sim`, schematic): ota_az_first 35.60 and ota_az_rest 40.70 uV against 30
  (sample 1), with the 16 um / 1 aux pair.
- Cause: the slow part of the auto-zero leaves exp(-T/tau_a) of the correction it has to
  make, and with gm1 up by 1.23 and gm_aux as before the aux gates carry the main offset
  times 17.7 (14.5 before) while tau_a = (Cout + Caux)/gm_aux rose to 139 ns at ss_hot.
  The aux tail cannot grow: its current comes out of the folding nodes, and 30 uA took
  dump_match over before (entry above, a 30 uA aux tail).
- Fix: the aux pair widened at its 10 uA a side, toward weak inversion, for more gm_aux
  at the same current. ota_az at ss_hot, five samples (`signoff sim`, copies of the
  netlist): 32 um / 1 read first 25.0, rest 32.7 uV (sample 1, still over); 48 um / 1
  read first 22.1, rest 22.0, diff 14.6 uV. Kept: 48 um / 1 (three 16 um instances).
- After, each on the netlist as committed (`signoff sim`, schematic): ota_az at tt over
  the five samples first 2.3, rest 5.2, diff 5.1 uV; dump at ss_cold dump_match 0.0081 %
  (0.0061 % with the 16 um pair; the difference was not traced); ota_ac at ss_cold pm_hold 61.24 deg; ota_noise at ff_hot aux_ratio 0.0675,
  tau_a 75.3 ns, az_inband 24.3 uV against 30 (22.6 with the 16 um pair: the faster loop
  passes more of the OTA's noise); model at ff_hot 74.33 dB with the model's fixed 3.3 pF
  output load in rho (the same as the 16 um pair's 74.33).

### The model's auto-zero carry read its load from the bench
- Seen: model/params.py took the OTA outputs' capacitance in auto-zero as a fixed 3.3 pF
  (a hand estimate) in the share of a conversion's stored error that the next keeps.
- Fix: ota_noise now reads it from its own AZ loop, Cout = tau_a gm_aux - Caux (cout_pf:
  3.74 pF a side at ff_hot on the netlist as committed), and params.py takes that, with
  tests of a known answer, a heavier and a lighter load, and a missing, negative or
  garbled reading.

### Run E: the whole converter on this OTA
- Run E (`make signoff` on commit 8fe43be): model_sndr 76.68 (tt), 77.10 (ss_cold), 75.42
  (ss_hot), 74.34 dB (ff_hot), met (0.34 dB to spare at ff_hot, not the plan's 1.5);
  dump_match 0.0081 % at ss_cold, met; ota_pm 61.24 deg at ss_cold; power 1.674 mW at tt
  (1.533 before); cm_dev 18.17 mV at ss_cold against 20 (11.51 before; not traced);
  dc_err 0.82 to 1.06 LSB over the corners,
  dc_err_mismatch 0.82 to 1.69 LSB over the five samples; the three planted faults caught.

### 2026-12-23: offset_mismatch missed at sample 3 after the OTA's change (open)
- Seen: run E, convert at the five samples: offset_lsb -0.43, +2.57, -4.43, +0.07, +1.07
  LSB against +/-4 (run D: +1.57, -0.43, -1.93, -0.43, -0.93).
- Cause: the offset is the comparator's. offset_lsb follows the comparator offset that the
  agree block runs read at each sample (cmp_offset: -0.079, +1.164, -1.893, +0.195,
  +0.593 mV), at about 0.44 mV a LSB, within about 1 LSB (run E, samples 1 to 5). The
  OTA now has more device instances (five pair instances a side, nine top sources, three
  aux), which are drawn before the comparator's
  (D1's order), so every sample holds another comparator than in run D; sample 3's draw
  is -1.89 mV, about 2 sigma of the 0.92 mV read over seeds 1 to 30. The row's +/-4 LSB
  is about 1.9 sigma of that comparator: about 6 % of chips miss it, and a set of five
  samples misses it about one time in four, so this row was met in run D by its draws.
- Read: the convert waveforms of sample 3 of run E at every strobe and DUMP end (the
  diagnostic of the entries above): the settled xp - xn at the last four DUMP ends is +2
  to +7 uV in all eight conversions, e is -11 to -34 uV, S 0.53441 to 0.53468 V, the first
  dump's excess -231 to +314 uV; the inputs of -0.4 and +0.6 mV both give p(1) = -1 and
  the same later decisions (q = 1 needs vo above +1.89 mV there). The integrator holds its
  auto-zero; the threshold is the comparator's.
- Not mended in this netlist: a pair sized to hold +/-4 LSB at 4 sigma needs about 0.45 mV,
  four times the gate area, which puts about 0.4 pF more on each OTA output against
  ota_pm's 61.2 deg at ss_cold; the comparator's own offset stored while the OTA
  auto-zeroes (inputs shorted, the preamp's output offset on coupling caps before the
  latch), or cancelled with the integrator's, is the plan's other route and is not built.
  Listed in signoff/pending (offset_mismatch) with the sizing attempts of R30.

### 2026-12-23: make mismatch stopped before the reverse run (slip)
- Seen: run M3 (`make mismatch` on commit 8fe43be): the 20-sample run missed
  offset_mismatch at sample 3, make stopped on its exit code, and mismatch/reverse.toml
  did not run.
- Fix: the Makefile's mismatch target runs both and exits with either one's failure; the
  reverse run of M3 was started by hand (`signoff run mismatch/reverse.toml`).

### 2026-12-23: what sample 7 holds, the worst dc_err of the 20-sample record (run M3)
- Read: the convert waveforms of sample 7 of run M3 (dc_err_mismatch 1.72 LSB, the worst
  of the 20; offset +2.07 LSB) at every strobe and DUMP end, with the diagnostic of the
  entries above.
- Seen: the settled xp - xn at the last four DUMP ends is +4 uV in conversion 1 and +4 to
  +6 uV in conversions 2 to 8; e is -7.1 to +33.2 uV; S 0.53408 to 0.53476 V; the first
  dump's excess over S -662 to +410 uV, its extremes in conversions 5 (p(1) = +1, every
  later decision -1: -662 uV) and 1 (+410 uV). The inputs of -0.4 and +0.6 mV both give
  p(1) = +1 (the comparator's offset at this sample, cmp_os_v = +0.62 mV: q = 1 above
  -0.62 mV).
- Not mended, and not traced to devices: the codes meet 2 LSB at this sample. The first
  dump's excess differs by 554 uV between conversions 4 and 5, whose decisions are all the
  same, so it does not follow the decisions alone; dump_dpdm (signoff/pending) measures
  one candidate part of it.


### 2026-12-24: the hold loop's margin with the core's fb gate in it (fault)
- Seen: ota_ac tied each Ci straight from the output to the summing node. The converter
  has the core's fb gate in series with each Ci. With the loops taken as the converter
  places the OTA (the extracted core in the phase's switch state, the comparator with its
  bias, the bias block's ib_ota, the top's 30 fF of wire; benches/ota_ac.sp since commit
  82f5b0c), pm_hold read 45.0 deg at ss_cold, 57.7 at ss_hot, 61.3 at tt and 64.6 at
  ff_hot (signoff sim on that commit); pm_dump at least 75.4 deg. No converter row showed it:
  at ss_cold the ringing dies before each strobe.
- Cause: two switch resistances in series with the loop's capacitors near the hold loop's
  90 to 100 MHz crossover. The fb gate (12/0.15 n, 24/0.35 p) with Ci and the summing node's
  capacitance: with 1 mohm across each fb gate, 59.6 deg at ss_cold (scratch copy of the
  run's deck). The OTA's own input gates (inp to gp, 32/0.15 n, 64/0.35 p) with the pair's
  1.5 pF of gate: gp lagged inp by 12.2 deg at 100 MHz (scratch copy, fb gate at four
  times). The rest of the 60 deg lost at ss_cold is the OTA's own: the folding node's
  junction (2.8 deg with it removed) and the comparator's input (2.7 deg with it removed).
- Tried, scratch copies of the extracted run's decks at ss_cold (devices added to the
  extracted core and the OTA's netlist; pm_hold / dump_match):
  - the fb gate alone at 2, 4, 6, 8 times (schematic core): 51.8, 56.2, 58.3, 59.7 deg;
    at 4 times, dump_match 0.0097 % against 0.0081 % before (extracted copy).
  - Cc 1.8 to 2.5 pF with Rz 0.5 to 0.6 kohm and the fb gate at 2 to 4 times: 58.4 to 62.6
    deg, but dump_match 0.013 to 0.028 %: a larger Cc slows the 1 V DUMP, as before.
  - Rz 1.0 and 1.3 kohm: 44.4 and 42.4 deg (the crossover rises); the PMOS cascodes at
    150 or 100 um: no change.
  - a lower fb resistance alone slows the DUMP's small steps: with an ideal fb gate the
    31 mV step left 0.0166 % on the cap at 55 ns (dump_match 0.0149 %): the fb gate's pole
    had been damping the DUMP loop's lead from the DAC cap behind its DUMP gates.
  - the pair's NMOS cascodes shorted: +3 deg and a faster DUMP, but the gain at +/-0.3 V a
    side falls below 70 dB at ff, 1.71 V, 105 C (the entry of the cascodes): not taken.
  - the DUMP gates at two times: dump_match 0.0047 % with the fb gate at four times, but
    the DUMP gates' mismatch charge (dump_dpdm) and leakage grow: not taken.
  - the input gates at 2, 3, 4 times with the fb gate at 1 to 5 times: the input gates at
    four times with the fb gate at four times gave 64.4 deg and 0.0066 %.
- Fix: the fb gate four times as wide (capcore_tgf, 48/0.15 n with 96/0.35 p, drawn in
  layout/capcore.py) and the OTA's input gates twice as wide (64/0.15 n with 128/0.35 p),
  driven through the OTA's own buffer (azg's pin sees one inv_2); the clock generator's fb
  drive resized for the fb gate's load (entry below). ota_ac (signoff sim at the four
  corners): pm_hold 60.5 deg at ss_cold, 68.3 to 70.8 elsewhere; pm_dump at least 82.2;
  dump_match 0.0084 % at ss_cold; crossings/ota_loops.toml: SIGNOFF PASS, pm_hold at least
  65.4 deg at every crossing other than ss_cold itself.

### 2026-12-24: the OTA's input gates at four times bent the FLIP transfer (slip)
- Seen: run F (`make signoff` on commit f9f3c34, the input gates at four times, 128/0.15 n
  with 256/0.35 p): pm_hold 64.1 deg at ss_cold, but model_sndr 70.66 dB at ss_hot against
  74 (74.60 tt) and dc_err at tt 1.45 LSB (0.82 in run E). The model's block run of FLIP
  (model/decks/flip.sp) gave 0.49923 V for a 0.5 V input at tt (0.49983 on the circuits of
  run E) and a bowed transfer, 0.78 mV from the input at 0.7 V (the model's FLIP table); the sampler alone
  (model/decks/sample.sp, ideal OTA) had not moved.
- Cause: the input gates. Scratch copies of the FLIP deck at tt with only their size
  changed, output for 0.5 V: 32/64 0.49999, 64/128 0.49987, 128/256 0.49923; with the n
  and p sizes apart, n 128 with p 64, 128, 256: 0.50121, 0.50054, 0.49923, and n 32 with p
  256: 0.49826. The error follows the gate's n to p balance, so it is the gate's own
  channel charge; the path it takes to the held charge was not traced.
- Fix: the input gates at twice (64/128, the FLIP output as on the circuits of run E).
  pm_hold at ss_cold 60.5 deg in place of 64.1. The model bench at tt, ss_hot and ff_hot:
  model_sndr at least 74.96 dB (ff_hot); convert at tt: err_lsb 0.846, agree 2 LSB.
- Also seen in run F: offset_mismatch met (-1.45 to +1.56 LSB over the five samples): the
  new devices drawn before the comparator's (D1's order) gave each sample another
  comparator. The 0.92 mV sigma of the preamp (R30) is unchanged, so about 6 % of chips
  still miss +/-4 LSB; the row left signoff/pending, since nothing fails under it.

### 2026-12-24: ota_ac's margins could read past 180 deg (slip)
- Seen: crossings/ota_loops.toml at ff, 1.89 V, -40 C: pm_dump 441.5 deg (the phase at the
  crossover read +261.5 deg, wrapped past -180).
- Fix: benches/ota_ac.sp brings each margin into (-180, 180]: 81.5 deg there.

### 2026-12-24: Clock generator: fb edges slow behind the four-times fb gates
- Seen: clkgen_tb with the fb loads at the new gate size (nfet_01v8_lvt 48/0.15, pfet_01v8_lvt
  96/0.35) and the drives unchanged (x4 nand3 on fb_b, x4 inverter on fb): every row still
  met at ss_cold, but the 10-90 % edges, from a scratch copy of the deck at each corner
  (first SMP), were two to three times the old ones: fb_b's rise at fb's opening 641 to
  950 ps against 238 to 328 ps, fb's fall 228 to 290 ps against 87 to 112 ps, fb_b's fall
  at the closing 568 to 996 ps against 308 to 441 ps.
- Cause: the fb gates became four times as wide (the plate gate's resistance with each
  8 pF Ci put a pole near the hold loop's crossover), the drives did not.
- Fix: the x4 nand3 stays (smp, pdb and sioff keep their loads), then an x4 and an x12
  inverter make fb_b and an x12 inverter fb. Edges at the opening back to the old ones
  (fb_b 244 to 294 ps, fb 82 to 102 ps), at the closing faster (fb_b 100 to 156 ps, fb 151
  to 179 ps); x16 only made them faster. clkgen_tb at the four corners: every clk_ row
  met, smallest gap 2.09 ns at ff_hot, p_mw 0.0380 at tt (0.0375 before).

### 2026-12-24: model_agree_mismatch missed at sample 1 (fault in the model's block decks)
- Seen: CI on commit e8d64d0 (`bash .ci/run`, clean clone): model_agree_mismatch 3 LSB at
  tt sample 1 against 2 (1 to 3 over samples 1 to 4; sample 5 not read here), every other
  row of the convert bench as before. The worst code is the input at -0.4 mV: the
  transistors 2047, the model 2044.
- Traced from that run's waveforms (convert.raw at tt and samples 1 to 4, every strobe and
  DUMP end, the model run with +trace on the same inputs): the transistors' and the
  model's decisions agree in conversion 1 up to strobe 11, where the residue lies within
  0.1 mV of the comparator's threshold (-0.63 mV offset at sample 1); the decision flips,
  the loop's state follows it, and from conversion 2 on the model dumps the other cap of
  each pair (C1 where the transistors dump C2), whose polarity term has the other sign
  (-39.8 against +17.2 uV a dump at sample 1): 10 dumps of one polarity at -0.4 mV left
  3 codes. Behind the near tie: the model's step scale S was 0.10 to 0.15 % below the
  transistors' at every corner and sample (0.5343 against 0.5348 to 0.5351 V), which also
  put points 1 and 8 at -1 or -2 and +1 or +2 everywhere.
- Cause: what C1 and C2 hold after REF opens. In the converter 1.00314 V at tt (the core's
  a1 - b1 before FLIP); the model took 1.00214 V from its FLIP deck (model/decks/flip.sp),
  whose smp_in and ref came from sources with 1 ns edges. The REF gates' injection at the
  opening follows the edges of ref and ref_b: with 0.2 ns edges the deck read 1.00274 V.
  The sampler deck (model/decks/sample.sp) had the same drives.
- Fix: both decks drive smp_in, smp_in_b, ref and ref_b through the clock generator's own
  pad 2 and drivers (its sizes; model/params.py checks each copy against the netlist's
  clkgen): 1.00315 V at tt. With only those two decks re-run at tt, ss_cold, ss_hot,
  ff_hot and samples 1 to 4 and the model run on that CI run's transistor codes, the
  largest difference is 1 LSB at each of the eight (tt 0 1 0 0 0 0 -1 0; sample 1 0 0 0
  -1 0 -1 -1 -1). That is a re-run of the model against recorded codes, not a new run of
  the convert bench.
- Run: convert at tt and samples 1 to 5 (`signoff sim signoff/adc.toml convert --corner tt
  --samples 5` on commit d5552c6): model_agree 1 LSB at tt, model_agree_mismatch 1 LSB at
  each of the five samples; dc_err 0.85 LSB at tt, dc_err_mismatch 0.79 to 1.29 LSB, offset
  -1.45 to +1.55 LSB, as before. The model bench at ff_hot on the same commit: model_sndr
  74.64 dB (74.96 before; signoff/pending, model_margin).
- The planted fault cmp_band_cap, caught again but narrowly: in CI on commit c36f8e4
  (`bash .ci/run`, clean clone) the model's SNDR with the fault read 73.988 dB at ff_hot
  against the 74 dB it must cross (74.64 without it), 74.18 at ss_hot, 76.00 at tt, 76.55
  at ss_cold. On commit 963744b (the decks before this fix) it read 74.69 at ff_hot and was
  not caught. Its row left signoff/pending. It crosses by 0.012 dB, so any change to the
  model's noise at ff_hot can lose it; no case aimed with more margin is planted yet.

## 2026-12-24: OTA, the hold loop with the passives against slow transistors

### The hold loop missed at ss, low R and C, 1.71 V, -40 C (fault)
- Seen: crossings/ota_loops.toml ran each process only with its own passives (ss high,
  ff low). With the passives against the transistors added at each end of supply and
  temperature (run XO4, `signoff sim crossings/ota_loops.toml ota_ac --corner NAME` on the
  circuits of commit 1b8bedc): pm_hold 56.3 deg at 120.8 MHz at ss, low R and C, 1.71 V,
  -40 C, against 60.5 deg at 92.9 MHz with the high passives; 64.6 to 73.8 deg at the other
  seven. No locked corner has slow transistors with low passives, so no run had shown it.
- Traced (scratch copies of ota_ac's hold and DUMP loops at that crossing, same method):
  - ib_ota follows the bias block's res_high_po: 14.49 against 10.69 uA (gm1 5.40 against
    4.30 mS). With ib_ota forced to 10.69 uA: 57.7 deg at 95.2 MHz.
  - Each Cc (cap_mim_m3_1, 27.3 um square) follows the capacitor corner: 1.33 against
    1.69 pF. Rz (res_generic_po) follows the resistors. The crossover sits above the zero
    1/(Rz Cc), so the zero sets the phase there; it moved from 103 to 173 MHz. Cc held at
    1.69 pF: 59.3 deg; Cc held and ib_ota forced as well: 60.8 deg. Rz held at its high
    value as well: 58.4 deg (with ib_ota at its low-R value): Rz following gm1 helps.
  - What the rest of the loop costs at 1.71 V: 0.18 V more gate drive on the core's fb
    gate +5.2 deg, on the OTA's input gates +3.9 deg, on both +9.3 deg (Cc held). Both
    transmission gates sit at mid-rail, where slow, cold devices at 1.71 V have the least
    overdrive; their poles do not move with the passives, the crossover does.
- Attempts (scratch copies of ota_ac's loops unless a bench is named; pm_hold at the
  crossing / at ss_cold):
  1. Cc as the gate of an nfet_01v8_lvt (112 um / 2; 1.68 to 1.71 pF at 0.9 V over the four
     corners, since the kit's capacitor corner moves only MIM and field caps): 59.4 / 60.6.
     Short alone. Rz at 13.5 or 18.5 squares with it: 59.5 / 60.7 and 59.1 / 60.2.
  2. The input gates at 128/192 with the MIM Cc: 59.5 / 63.2; the MIM corner stays.
  3. The MOS Cc with the input gates at 96/160 (n - p kept at -64 um, the balance that set
     the FLIP error at tt; commit 7186cd3): 61.2 / 62.2, and run XO5 (`signoff run
     crossings/ota_loops.toml` on that commit) at least 61.2 deg at all 21 crossings. With
     `signoff sim` on a copy of that tree: dump at ss_cold, dump_match 0.0036 % (0.0084
     before); dump at tt, dump_dpdm 40.7 to 108.8 uV over the five samples (40.7 to 108.2);
     the model at tt 76.52 dB (76.64), at ff_hot 74.93 dB (74.64), but at ss_hot 74.30 dB
     (74.83): the noiseless run's in-band error rose from 57.7 to 68.2 uV. And convert at tt
     with five samples: model_agree_mismatch 3 LSB at sample 1 (1 LSB before). Taken back
     (reverted): model_margin would fall from 0.64 to 0.30 dB, and a met row would miss.
  4. The MOS Cc with the input gates at 128/160: 61.3 / 62.2 (scratch loops); the model at
     ss_hot 74.69 dB, at ff_hot 73.99 dB against 74 (`signoff sim` on a copy of the tree).
     Not taken.
- Cause of what stopped attempts 3 and 4: the FLIP deck (model/decks/flip.sp at ss_hot,
  scratch copies, output less input at -0.25 / +0.25 V) shows a step at zero that follows
  the input gates' sizes and turns with the corner: at ss_hot +0.335 / -0.345 mV at 64/128,
  +0.427 / -0.436 at 96/160, +0.202 / -0.213 at 96/128, +0.551 / -0.558 at 64/160, +0.344 /
  -0.354 at 128/160, +0.111 / -0.122 at 128/128 (more p widens it, more n narrows it); at
  ff_hot (the model bench) -0.032 / +0.018 at 96/160 and -0.197 / +0.179 at 128/160 (more n
  turns it over). The MOS Cc alone leaves it as it was (64/128 at ss_hot: +0.335 / -0.345).
  So the input gates cannot be widened for the hold loop without moving the model's SNDR at
  ss_hot or ff_hot, the two corners nearest 74 dB; which channel charge makes the step was
  not traced. The agreement miss of attempt 3 is at a new draw: the MOS devices take other
  random numbers than the MIM caps, so every device drawn after the OTA's Cc (the
  comparator among them) is another chip at each sample; at sample 1 the comparator's
  offset is -1.59 mV and the model's codes sit 1 to 3 LSB below the transistors' over the
  eight inputs. Not traced.
- Left: the circuits as in run XO4; the case is listed in signoff/pending (crossing_pm_hold)
  with 56.3 deg. Not tried: the core's fb gate wider (0.18 V more drive on it alone gave
  +5.2 deg, but a lower fb resistance slowed the DUMP's small steps, entry of 2026-12-24
  above, and the drawn core would change); a bias for ib_ota that does not follow the
  resistors; the input gates sized at ss_hot and ff_hot together with the MOS Cc (for
  example 112/144), which needs the model at both corners and the convert bench per size.

## 2026-12-25: CI, the whole run past its 120 minutes

### The whole run did not end in CI's 120 minutes (fault)
- Seen: the project's CI on commit b11e8a2 stopped at 7200 s, in the faults check of
  signoff/adc.toml, on circuits that had passed in about 4360 s the day before. Its clean
  clone here (`bash .ci/run`, alone, 8 cores) had not ended either after 115 minutes:
  the bench runs' times added up to 796.8 min against 309.1 in run G, 102.4 min from the
  first deck to the last log (scripts/bench_times.py on its spec folder), each convert run
  60.6 to 65.9 min, about 2.6 times their time in run G.
- Traced (that run's logs and run folders; scratch runs of its decks, alone, on a machine
  of the same kind):
  - signoff starts the benches in their order in signoff/adc.toml, eight at a time. The
    eight first convert runs started together; the ninth, tt sample 5, only when ff_hot
    ended (61 min), and ran 53 min more: one convert run more than the cores sets the
    spec check's length, twice a convert run, whatever the rest.
  - A convert run was its transistor deck (about 30 min) and then its block runs for the
    model (about 33 min, one after the other): cmp_offset 662 s, ota_az 477, flip 427,
    dump 256, ota_dc 132.
  - cmp_offset at tt took 380 s with the idle core and OTA and 43 s without them, and read
    the same threshold (+3.9768 uV). The idle blocks are there only so that at a sample
    the comparator draws the converter's deviations; a corner draws none.
  - benches/dump.sp and benches/ota_az.sp also ran as benches of their own at every corner
    and sample where the convert bench had just run them (the same figures: dump at tt and
    sample 1 read line for line alike in the two folders).
  - The model and convert benches at a corner ran the same five decks (caps, ota_dc,
    sample, dump, flip) on the same models and cells (the same figures in both folders).
- Fix (the circuits, the decks' circuits and every figure they print are unchanged):
  - the convert bench starts its block runs with its transistor deck and runs them beside
    it, two decks at a time (model/run.py; model/params.py --jobs); the model bench runs
    its block runs two at a time and its three records at once;
  - at a mismatch sample the convert bench's block runs take a lower scheduling priority
    (nice 10): a first whole run with the above (`bash .ci/run` on a clean clone of
    commit 3002013, stopped after 55 min) had the eight first convert runs side by side
    with their sixteen block-run streams, and none had ended at 55 min (block runs 3800
    to 4130 s of deck time at the corners, 5190 to 5230 at the samples, two streams each):
    every run ended together, and the ninth could start only then. With the samples'
    block runs yielding, the eight decks and the corners' block runs go first, so a
    corner run ends first;
  - at a corner params.py leaves a deck's idle part out (model/decks/cmp_offset.sp,
    ota_dc.sp, between '* idle: begin' and '* idle: end'); at a sample it stays;
  - the convert bench prints the figures of its dump and ota_az runs (dump_*, ota_az_*),
    the rows dump_match, dump_dpdm and ota_az_* read them there, and the two benches of
    their own are gone from signoff/adc.toml;
  - a block deck's log is kept under the SHA-256 of all that ngspice reads for it
    (build/blockruns/), and the second of the model and convert benches to reach the same
    deck at a corner reads it;
  - cmp_offset.sp solves with KLU: the same threshold at tt sample 1 (625.352 uV, idle
    blocks in) and at tt (+3.9768 uV, without them), in 17 % less time at the sample
    (scratch runs side by side). ota_dc.sp keeps ngspice's default solver: its DC sweep
    took over twice as long with KLU.
- Tried and not taken (scratch runs):
  - `.options bypass=1` on cmp_offset: 341 s against 380, the same threshold: too little;
  - draw-only copies of the idle blocks (each kit device replaced by a subcircuit that
    draws as it does and simulates nothing): a probe device after them did not draw the
    converter's number. A kit device takes more numbers of the generator than its own
    AGAUSS calls (a pfet four, a copy with its parameter lines, its model cards and its
    device line's expressions in a resistor one; a MIM cap and a generic poly resistor the
    same as their copies). Which evaluations take the other numbers was not traced (the
    kit's parameters hold random terms of their own, and the copy's model cards are used
    by no device);
  - flip.sp with its auto-zero 1 us shorter: 237 s against 394, but flip_vo moved by up
    to 2.7 uV and what C1 and C2 hold by up to 16 uV a point, within the deck's own
    tolerance and yet enough to move a decision at a near tie of the agreement.
- Checked: `signoff sim` of the model at tt and of convert at tt with two samples, started
  together on commit 3002013's tree: the figures of run G (model_sndr 76.642 dB; dc_err
  0.8455 LSB, agree 1 LSB; dump_dpdm 108.162 and 63.099 uV; ota_az_rest 0.59 and 6.30 uV),
  and the model bench read the five shared decks' logs from the convert bench's runs.
- Result: `bash .ci/run` on a clean clone of commit 748b09d (empty HOME, alone, 8 cores)
  took 6533 s: spec check 5466 s (SIGNOFF OPEN, 56 of 57, dump_dpdm listed; every figure
  as in run G: dc_err 0.5589 to 1.3421 LSB over the corners, dc_err_mismatch 0.79 to
  1.29, agree 1 LSB at every corner and sample), faults 936 s (3 of 3). The bench runs
  add up to 718.5 min. The corner convert runs ended 45.9 to 48.7 min in, the samples'
  at 84.5 to 84.7 min, the ninth (sample 5) after 42.0 min of its own. 11 minutes to
  spare is not enough for a slower machine: bench_time_sum stays open. What is left is
  CPU time, which no order shortens: nine transistor decks of about 28 min of one thread
  each, and the samples' block runs (cmp_offset with its idle blocks, ota_az, flip).
