Design review table
===================

The one review table of the converter: the findings of the review of the plan (R1 to
R12), of the review of the first converter (R13 to R24), of the review of the corners, the
drawn core and the model (R25 to R32), two findings of the design work that followed it
(D1, D2) and the four cases of the second reading of the plan (S1 to S4). Each entry gives the failing case, its severity, the fix
(or the reason for none), the test or run that shows it handled and what that run showed.
Severity: *high*, a limit of the specification would be missed; *medium*, a budget or the
margin to a limit; *low*, a weakness of a bench or of the plan's words.

Runs named here: **run A** is ``bash .ci/run`` on a clean clone of commit e2bb567
(``make check``: ``signoff run signoff/capcore.toml`` and ``signoff run signoff/adc.toml``,
whole: the four locked corners tt, ss_cold, ss_hot, ff_hot and the five fixed-seed
mismatch samples at tt); **sim BENCH CORNER** is one bench at one corner with ``signoff
sim``; **crossings** is ``make crossings`` (doc/crossings.md). The converter's benches
(convert, wake, pd, dump, switches) simulate the **extracted** capacitor core (C only)
with the schematics of bias, OTA, comparator and clock generator; the block benches
simulate schematics. 'Not run yet' gives the reason.

**Run B** is ``bash .ci/run`` on a clean clone of commit 68e3506 (the same checks as run A),
after the flatter bias reference, the OTA's AZ switches at L = 1, its bottom sources all
under CMFB control and its cascoded input pair, the clock generator's strobe delay, the
standard-Vt refp switch, and the switches bench reading a held plate's leakage at the plate.
Where run B moved a figure given below, it is:

- R1, R14, R21: dc_err 2.34 (tt), 1.41 (ss_cold), 1.99 (ss_hot), 2.54 LSB (ff_hot), met with
  1.5 LSB to spare; dump_match 0.0023, 0.0065, 0.0003, 0.0009 %, met; slew 23.9, 20.7, 19.3,
  28.4 V/us a side (dump), still below the 30 V/us of R21, but the MSB's weight now matches;
  gain_swing 75.8, 76.4, 73.1, 74.3 dB; dump_dx_uv 71 to 236 uV.
- R5: pm_deg 68.3 (tt), 63.1 (ss_cold), 68.5 (ss_hot), 68.6 (ff_hot); cm_pm_deg 91.0 to 97.0.
- R7: wake_time 1.319 to 1.325 us; bias_settle 0.106 to 0.169 us; bias current 10.6 to 13.5
  uA over the corners (6.5 to 14.7 before).
- R8: cm_dev 7.3 (tt), 10.7 (ss_cold), 8.9 (ss_hot), 3.9 mV (ff_hot), met; wake_code 0 LSB,
  1 LSB at ff_hot.
- R9, S2: a held plate leaks 0.185 nA at ff_hot, read at the plate; 5.47 nA at the crossing
  ff 1.71 V 105 C (open, crossing_leak).
- R11: power 1.53 mW at tt (convert).
- R13, S1, R22: az_inband 19.9 to 27.9 uV (estimates); az_wake at most 0.026 mV.
- R15: dc_err_mismatch 3.34, 3.96, 2.41, 3.11, 3.01 LSB (open); the cause is not traced.
- R16: every clk row met at the four corners and the four crossings; strobe to DUMP 23.7 ns
  or more (doc/crossings.md).

**Run C** is ``bash .ci/run`` on a clean clone of commit 691c7d6 (the same checks as runs
A and B, with the real-number model's bench at the four corners, the convert bench running
the model on its own 8 inputs, the logic's stock OpenROAD flow and the model's fault), after
the clock generator's reordered SMP end (R20, R24) and its later RST start (the routed
logic's lines). The model's rows are named below under R4, R12, R13, R18, R23 and R24.

**Run D** is ``make signoff`` (``signoff run`` on signoff/capcore.toml and
signoff/adc.toml, whole) on commit 3ce4a7d, 2026-12-23, after the review of the corners,
the drawn core and the model (R25 to R32) and the two findings that its traces gave (D1,
D2): the OTA's two-part auto-zero, the balanced plate gates and the crossed SHARE twins of
the core, the standard-Vt preamp, the model at the samples. Its figures stand under R25 to
R32, D1 and D2; the 20-sample record (run M2 on commit fd05444, the same circuits) is
doc/mismatch.md.

**Run E** is ``make signoff`` (the same checks as run D) on commit 8fe43be, 2026-12-23,
after the OTA's 375 uA tail with its pair widened, its folding node slimmed, 1.5 pF of
compensation behind 0.77 kohm and its aux pair at 48 um / 1 (doc/design-notes.md, OTA,
more gm1), and the model's auto-zero carry with the output load that ota_noise reads.
Where run E moved a figure given under R25 to R32, the entry says so. Its verdict was
SIGNOFF FAIL on offset_mismatch (R30), listed in signoff/pending since. The 20-sample
record of its circuits is run M3 (doc/mismatch.md): dc_err 0.74 to 1.72 LSB, the offset
-4.43 to +2.57 LSB (19 of 20 within +/-4).

R1. The per-dump residue of an OTA offset
-----------------------------------------
:Case: Each DUMP leaves C(xp-xn) on the dumped cap, which RST throws away; an OTA offset
  shifts the threshold between steps (missing codes near major transitions).
:Severity: high
:Fix: offset stored at an auxiliary input pair during sampling (R13); the per-dump
  difference budget is 40 uV.
:Test or run: convert prints the largest end-of-DUMP xp-xn (dump_dx_uv) with inputs at
  -0.0004/+0.0006, +/-0.25 and +/-0.5 V; dc_err at every corner and dc_err_mismatch over
  five samples (run A).
:Showed: dump_dx_uv 86.9 uV at tt, 125 uV at ff_hot, 164 uV at ss_hot, 13125 uV at ss_cold
  (run A; at ss_cold the OTA is still slewing when DUMP ends, R21). dc_err 2.11 LSB at tt,
  2.08 ss_hot, 2.13 ff_hot, 10.96 LSB at ss_cold (open); dc_err_mismatch 3.08, 3.02 and
  3.11 LSB in samples 1, 4 and 5 (open), 1.94 and 2.34 in samples 2 and 3. The offset part
  is small (az_wake below); what is left is the MSB's weight (R21).

R2. The decision arrives after the rise
---------------------------------------
:Case: A selector on the clock alone uses a stale decision or changes lines inside the
  non-overlap.
:Severity: high
:Fix: both candidate line sets from the selector; the latched q picks one in clkgen's
  cells, gated by DUMP.
:Test or run: clkgen_tb at every corner (q_to_drive_ns, q_margin_ns, overlaps with the
  lines moving 0.05 to 0.25 ns after the rise); logic bench (decisions toggling every step).
:Showed: q to the new DUMP drive 0.24 to 0.42 ns, margin to DUMP 23.1 ns or more (sim
  clkgen_tb at each corner, before the drivers became own gates; the own gates moved no
  figure by more than 0.3 ns); overlap_errors 0 at every corner (run A); logic bench
  133008 steps, 0 differ from the rule.

R3. A loop that picks t(1) alone runs away
------------------------------------------
:Case: The conversion's error has the sign of p(1) t(1); a second-order loop that only
  picks t(1) runs away for negative inputs and near a -3 dBFS sine's peaks.
:Severity: high
:Fix: every step steers the eq. 1 estimate toward T = -(I2 + I1); t(1) = p(1) sign(T).
:Test or run: logic bench: a negative DC input and a -3 dBFS sine, 3000 conversions each,
  loop states bounded; the error spectrum and the model's SNDR.
:Showed: \|I1\| <= 4426, \|I2\| <= 4034 (units alpha FS/4096) on the sine, failures 0 (run
  A). Not run yet: the error spectrum and the model's shaped and unshaped SNDR, as the
  model is not built (signoff/pending).

R4. agree compares unlike models
--------------------------------
:Case: A noisy model with alpha inflated to 0.1 % against a noiseless circuit diverges in
  t(1) and differs by 2 to 3 LSB while both are right.
:Severity: medium
:Fix: for the agreement the measured signed alpha, noise off, the same loop reset; the
  convert bench runs the model on its own 8 inputs (convert.agree_lsb).
:Test or run: model_agree at every corner (run C: convert runs the model on its own 8
  inputs with the parameters of the agree block runs at that corner and sample).
:Showed: run C: agree_lsb 1 (tt), 2 (ss_cold), 1 (ss_hot), 1 LSB (ff_hot), met at every corner. Before, in signoff sim runs: with the reference as 1.0 V
  and the sampler measured with a stand-in amplifier, 10 LSB at tt; with the reference held
  after REF, 4, 2, 4, 10 LSB; with the FLIP transfer through the OTA (model/decks/flip.sp),
  1, 2, 1, 3 LSB (tt, ss_cold, ss_hot, ff_hot). The last figures came with the reordered SMP end (R20, R24).

R5. Phase margin only in DUMP feedback
--------------------------------------
:Case: Hold and auto-zero feedback have 2 to 4 times the crossover of DUMP feedback.
:Severity: high
:Fix: ota_ac measures DUMP, hold and the auxiliary pair's AZ loop; pm_deg is the lowest;
  1.3 pF behind 0.9 kohm on each output.
:Test or run: ota_ac at every corner (run A).
:Showed: pm_deg 70.2 (tt), 65.5 (ss_cold, hold), 70.4 (ss_hot), 70.6 (ff_hot) deg; the AZ
  loop 85.6 to 89.3 deg, DUMP 76.8 to 79.4 deg; cm_pm_deg 94.3 to 99.0 deg (run A, ota_ac,
  sch).
:Since: ota_ac takes the loops through the extracted core's fb gate, with comparator and
  bias: hold 45.0 deg at ss_cold; fb gate four times, the OTA's input gates twice as wide.
  Passives against slow transistors: 56.3 deg at ss, low R and C, 1.71 V, -40 C (run XO4),
  not mended; listed in signoff/pending with four attempts (doc/design-notes.md).

R6. Standard-Vt switches at mid-rail
------------------------------------
:Case: A standard-Vt pair is 106 kohm at 0.9 V at ss_cold.
:Severity: high
:Fix: low-Vt transmission gates, sized for the 2 pF / 8 pF core.
:Test or run: switches (on the extracted core) at every corner: rows sw_ron_vcm,
  sw_ron_mid, sw_ron_range (<= 1 kohm) and sw_ron_samp (<= 1.6 kohm).
:Showed: DUMP/RST gate at vcm 183 (tt), 614 (ss_cold), 372 (ss_hot), 130 (ff_hot) ohm;
  worst over 0.35 to 1.45 V 689 ohm at ss_cold; sampling path 352 to 751 ohm (run A,
  switches on the extracted core). Crossings: 459 and 516 ohm worst (doc/crossings.md).

R7. Wake at ss_cold
-------------------
:Case: Mirror lines parked on a rail in power-down slew back too late.
:Severity: high
:Fix: series power-down switches, no parked gates; bias lines settle <= 0.6 us.
:Test or run: wake at every corner, pd released 2 ns after a rise; bias_wake.
:Showed: wake_time 1.317 (ff_hot) to 1.322 us (ss_cold); bias lines settle in 0.115 to
  0.163 us (run A, wake on the extracted core, bias_wake).

R8. The CMFB's charge after power-down
--------------------------------------
:Case: The sense caps hold a wrong charge after a long sleep; the first conversion runs
  with its output CM 100 mV or more off.
:Severity: high
:Fix: CMFB caps preset across vcm and the CMFB reference in power-down; the preset now
  ends 4.5 clocks before the first sampling (R22), while the CMFB clocks run.
:Test or run: wake (first conversion's cm_mv, wake_code) at every corner; convert cm_mv.
:Showed: wake_code 0 LSB at every corner; the first conversion's output CM, read
  continuously with the DUMP kicks, 37 to 77 mV (wake, reported); convert's cm_mv 4.8 to
  16.2 mV at tt, ss_hot and ff_hot and 87.9 mV at ss_cold, where the OTA leaves vcm by 138
  mV at its release and settles to -21.6 mV (open: cm_dev; run A).

R9. Leakage into a held plate
-----------------------------
:Case: A held plate's leakage at ff_hot gives non-binary weights.
:Severity: medium
:Fix: low-Vt gates driven beyond the node, L >= 0.3 um facing refn; row sw_leak_plate
  0.4 nA (the plan's 4 nA tightened after S2).
:Test or run: switches on the extracted core at ff_hot; dc_err at ff_hot.
:Showed: a held plate leaks 0.072 nA at ff_hot (run A, switches, extracted core); dc_err
  2.13 LSB at ff_hot. Crossings: 7.7 nA at ff 1.71 V 105 C, where the refp switch has only
  0.31 V of gate beyond refp (open, crossing_leak; doc/crossings.md).

R10. DUMP 1 settling before the strobe
--------------------------------------
:Case: A strobe at the rise would decide on an unsettled output.
:Severity: high
:Fix: strobe about 35 ns into the high half, when the integrator is isolated.
:Test or run: convert: settle_uv, the change of the differential output over the 10 ns
  after each strobe, at every corner.
:Showed: settle_uv 34 (tt), 199 (ss_hot), 40 (ff_hot), 375 uV (ss_cold): at most 0.8 LSB;
  961 uV in mismatch sample 3 and 1092 uV in sample 5 (run A, convert).

R11. The OTA's power against its slew
-------------------------------------
:Case: A budget of 0.7 mW contradicts the slew line and the bias spread.
:Severity: medium
:Fix: OTA budget 1.5 mW of 2.05 mW; slew >= 30 V/us a side on 5 pF (R21).
:Test or run: power at tt (convert); slew in the dump bench (slew_vus, the slower
  output's fastest edge in the 1 V DUMP, on the extracted core).
:Showed: power 1.23 mW at tt (run A, convert; OTA 0.59 mA, 1.06 mW, ota_ac); slew 18.7
  (tt), 12.8 (ss_cold), 17.1 (ss_hot), 33.5 V/us (ff_hot) a side (sim dump at each corner,
  after the whole run; the same netlists), below the 30 V/us of R21 (open through
  dump_match and dc_err).

R12. The noise budget at 105 C
------------------------------
:Case: The DAC's kT/C carried through every event and the shaped residue leave about 1 dB
  of margin to 74 dB at 105 C.
:Severity: high
:Fix: every term from .noise or kT/C at the corner, in the model.
:Test or run: model at every corner, each noise term and the SNDR (run C; doc/datasheet.md,
  Noise budget).
:Showed: run C: sndr_db 75.80 (tt), 77.20 (ss_cold), 75.50 (ss_hot), 74.86 dB (ff_hot), met; every term
  at every corner in doc/datasheet.md (the total in band 78.0, 69.2, 81.4, 90.2 uV). At 105 C
  the margin is 0.86 dB at ff_hot, under the 1.5 dB wanted (open, model_margin).

R13. Auto-zero kT/C recurs at all 11 dumps
------------------------------------------
:Case: The frozen AZ error recurs at every dump (about 5.5 times); 2 pF series storage
  left 126 uV in band, and dropping AZ leaves the OTA's flicker.
:Severity: high
:Fix: offset stored at an auxiliary pair (gm_aux about gm1/40, 3 pF stacked MIM on each
  aux gate), the main gates switched to vcm during AZ (R20); the loop's own noise counted
  (R23).
:Test or run: ota_noise at every corner (own row az_inband <= 30 uV in band, estimate
  from .noise of the closed AZ loop, the formula beside it); ota_wake (R22); ota_pm.
:Showed: az_inband 24.0 (tt), 20.9 (ss_cold), 24.0 (ss_hot), 27.1 uV (ff_hot) against 30,
  the formula beside it within 1.3 uV (run A, ota_noise, estimates); az_wake 0.014 to
  0.076 mV over the five samples (run A); ota_pm above. The earlier open item (series
  storage) is closed. In the model (run C) the auto-zero error is drawn anew each
  conversion (sigma az_rms times aux_ratio, flicker after AZ added) and applied at every
  dump: its in-band term is 29.9 (tt), 25.4 (ss_cold), 30.3 (ss_hot), 35.8 uV (ff_hot).

R14. Gain over the residue swing
--------------------------------
:Case: 56 dB at +/-0.3 V a side at ss_hot against a 76 dB budget with no row; the
  per-dump loss reached 5 mV at ss_cold and dc_err 5.66 LSB there.
:Severity: high
:Fix: top sources near 0.25 V of Vsd (800 um at L = 1), replica drops retuned, cascode
  branch re-biased; own row gain_swing >= 70 dB at every corner; own row dc_err_spare
  (<= 4.5 LSB: 1.5 LSB to spare to 6).
:Test or run: ota_ac gain_swing_db at every corner; dump_dx_uv and dc_err (run A).
:Showed: gain_swing_db 72.9 (tt), 73.3 (ss_cold), 70.1 (ss_hot), 71.9 (ff_hot) dB; gain_db
  72.7 to 74.5 dB (run A); below the 76 dB budget at every corner. dump_dx_uv 87 to 164 uV
  except ss_cold (R1); dc_err_spare met at tt, ss_hot, ff_hot, missed at ss_cold (open).
  Crossings: gain_swing 49.8 dB at ff 1.71 V 105 C (open, crossing_gain_swing).

R15. DAC matching
-----------------
:Case: The plan took the kit's MIM mismatch as 0.47 %/sqrt(area); R15 read 2.8 %, which
  gives 4.3 LSB in a sample against 3.
:Severity: high
:Fix: C1 = C2 = 2 pF of four stacked units (cap_mim_m3_1 with cap_mim_m3_2 over it),
  Ci = 8 pF, two C1/C2 units reversed; 1000 um2 of MIM a DAC cap.
:Test or run: dc_err_mismatch over five samples (run A); capcore_alpha over the five
  samples (sim capcore_alpha tt --samples 5).
:Showed: capcore_alpha over the five samples at tt: -78 to 224 ppm (rms 113 ppm) on the
  extracted core (sim). The simulated models draw MIM mismatch at 0.47 %/sqrt(um2) a unit,
  not 2.8 %, so sigma(alpha) is near 0.01 %; dc_err_mismatch still misses in three samples
  by 0.02 to 0.11 LSB (run A), from the MSB's weight (R21), not from alpha. Which figure
  the model takes is open (doc/design-notes.md).

R16. The clock generator's RC spread
------------------------------------
:Case: RC delays spread 1.6:1 from ff_hot to ss_hot against a 1.42:1 strobe window:
  SHARE 28.2 ns, strobe-to-DUMP 19 ns, 14 wrong states at ss_hot.
:Severity: high
:Fix: the strobe, RST-end and hw3 delays are a res_high_po into a pfet_01v8 gate, whose
  capacitance falls where the resistor rises (1.21:1, measured against 1.60:1 for MIM);
  clkgen_tb reads each state between its own pulse's edges.
:Test or run: clkgen_tb at every corner (run A).
:Showed: every clk row met at every corner (run A, clkgen_tb): SHARE 35.1 ns or more,
  strobe 34.8 to 42.5 ns after the rise, strobe to DUMP 25.2 ns or more, 0 wrong states;
  crossings: strobe to DUMP 19.81 ns at ff 1.89 V 105 C with high passives (open,
  crossing_strobe).

R17. Matched devices drawn with m=
----------------------------------
:Case: Copies made with m share one mismatch draw; the samples misstate every spread.
:Severity: medium
:Fix: no m= in any block: one instance of the full width or a few wide repeated
  instances.
:Test or run: reading every file in spice/ (no m= left); offset_lsb over the samples (run A);
  ota_wake's settled correction (the OTA's own offset) over the samples.
:Showed: no m= in spice/ (grep); offset_lsb -7.66 to +7.35 LSB over the samples (run A,
  reported); the OTA's own offset 0.09 to 1.17 mV over the samples (ota_wake, sim).

R18. One gain figure in the model
---------------------------------
:Case: A model with one OTA gain misses the integrator's distortion over the swing.
:Severity: medium
:Fix: the model takes the OTA's static transfer from a DC sweep at the corner.
:Test or run: model_sfdr, model_sndr and agree at every corner (run C).
:Showed: the model takes the OTA's DC transfer over +/-1.12 V with its auto-zero held
  (model/decks/ota_dc.sp, 113 points) and the per-dump offset of benches/dump.sp; run C:
  sfdr_dbc 89.9 (tt), 91.8 (ss_cold), 91.5 (ss_hot), 84.5 dBc (ff_hot; the stretch row
  wants 85). Before the reordered SMP end the sampling and FLIP path (R24) limited the
  model, not the OTA's transfer: with the transfer alone (the sampler measured with a
  stand-in amplifier) the model gave 75.8 dB at tt, 76.0 at ss_hot, 74.9 at ff_hot
  (signoff sim, noise on).

R19. Two review tables
----------------------
:Case: Two tables in two folders, neither with severity.
:Severity: low
:Fix: this one table in doc/, with every finding and case; docs/ is gone, the design
  notes are doc/design-notes.md.
:Test or run: reading this table.
:Showed: one table, R1 to R24 and S1 to S4, each with severity, fix, test and result.

R20. The sampling transient stored by auto-zero
-----------------------------------------------
:Case: With the main gates on the summing nodes during AZ the outer plates' slew to vin
  kicks the summing plates and the AZ loop stores part of the kick: about 2.5 LSB after
  endpoint removal at tt, 17 LSB at ss_cold.
:Severity: high
:Fix: the main gates switched off the summing nodes and held at vcm during AZ (azg,
  low-Vt gates of 0.22 kohm at ss_cold); clkgen raises azg with az and closes fb only
  once azg and smp_in are confirmed open. It first dropped azg once smp_cm was confirmed
  open; the gates then rejoined floating summing nodes and compressed the sampled input
  (R24), so the SMP end is now az, azg (the gates back while smp_cm still holds the
  summing nodes at vcm, after az has frozen the correction), smp_cm, smp_in, fb.
:Test or run: clkgen_tb's order checks at every corner (row clk_order); convert's end
  inputs at tt and ss_cold (run A). The SMP bench of the plan (stored correction against
  vin) is not built: the convert bench's end inputs carry the case.
:Showed: clk_order 0 at every corner: az to smp_cm 2.7 to 6.2 ns, smp_cm to azg 2.5 to 5.2
  ns, azg to fb 2.5 to 5.4 ns (clkgen_tb, sim at each corner before the own drivers; 0
  errors in run A); convert's end inputs: codes 239 and 3817 at tt, 238 and 3817 at
  ss_cold (run A), no sign of a stored kick; the ss_cold DC error is the MSB's weight
  (R21). After the reorder (clkgen_tb, signoff sim at the four corners and the four
  crossings): order_errors 0, az to azg 2.09 to 4.45 ns, azg to smp_cm 2.84 to 4.88 ns,
  smp_cm to smp_in 2.62 to 4.77 ns, smp_in to fb 2.45 to 5.32 ns.

R21. Budgets of the heavier core
--------------------------------
:Case: The 2 pF / 8 pF core kept budgets sized for 1 pF / 4 pF: a 5 pF DUMP load, step 1
  slewing for 17 ns of 55; 12 to 15 LSB with the sign of p(1) at ss_hot.
:Severity: high
:Fix: gm1 >= 2 mS at ss_hot; DUMP and RST gates <= 1 kohm at ss_cold; slew >= 30 V/us a
  side on 5 pF; a DUMP bench.
:Test or run: dump at every corner (own row dump_match: the 1 V and 31 mV steps leave
  the same fraction to 1e-4); ota_ac gm1; switches; convert at ss_hot and ss_cold.
:Showed: gm1 2.29 mS at ss_cold, 2.38 at ss_hot (run A, ota_ac); DUMP/RST gates 689 ohm
  worst at ss_cold; dump_match 0.0015 % (tt), 0.595 % (ss_cold), 0.0020 % (ss_hot), 0.0028
  % (ff_hot) (run A, dump); slew 12.8 V/us at ss_cold (dump). Open: dump_match and dc_err at
  ss_cold; an OTA cut with 190 uA folding branches gave 0.343 % there
  (doc/design-notes.md).

R22. The auto-zero after power-down
-----------------------------------
:Case: The aux loop would settle from its preset only in the first sampling: 8 % of the
  correction missing, 2.3 LSB in the first code.
:Severity: high
:Fix: the logic releases the OTA's power-down (pre) 4.5 clocks before the first
  sampling, with az and azg closed, CMFB preset kept through power-down.
:Test or run: ota_wake over the five samples at tt (own row az_wake <= 0.1 mV);
  logic bench (pre's lead at every wake); wake at every corner.
:Showed: az_wake 0.014 to 0.076 mV over the five samples at tt (run A); the logic bench
  checks pre's lead of at least 4 clocks at every wake (failures 0); wake_code 0 LSB at
  every corner.

R23. The AZ loop's own noise and the per-dump OTA noise
-------------------------------------------------------
:Case: The AZ line counted only the aux caps' kT/C; the loop freezes the OTA's noise in
  its bandwidth, and each dumped cap keeps the OTA's noise at the end of DUMP.
:Severity: high
:Fix: the AZ term from .noise of the closed loop (the formula beside it); a per-dump line.
:Test or run: ota_noise at every corner.
:Showed: ota_noise, estimates: dump_inband 26.7 to 41.2 uV (budget 22), thermal at the
  strobe 31.5 to 48.4 uV (budget 17), flicker after AZ 3.3 to 4.2 uV, az_inband as R13
  (sim at each corner). The OTA's white noise is about 5 times 4kT/gm1 in the kit's
  models; the budget's lines for the OTA are exceeded. The model (run C) prints every line
  at each corner (doc/datasheet.md, Noise budget): the OTA frozen on the dumped caps and the
  auto-zero error are drawn at each dump and conversion; the strobe's line is read through
  the comparator's preamp (model/decks/strobe_noise.sp), 79 to 105 uV a decision, where
  the OTA's whole-band hold noise (129 to 155 uV) overstated it.

R24. The sampling time constant on 8 pF
---------------------------------------
:Case: 1.2 to 1.35 kohm gates and a 100 ohm source on 8 pF: tau 20 ns, the sampled
  difference 0.3 % short in 120 ns.
:Severity: high
:Fix: source, input gate and smp_cm together <= 1.6 kohm at ss_cold (24/0.15 n with
  48/0.35 p low-Vt gates).
:Test or run: switches, row sw_ron_samp, at every corner; convert's end inputs at
  ss_cold; the model's sampler from model/decks/sample.sp (the core with a stand-in
  amplifier) and model/decks/flip.sp (with the OTA and bias), at every corner (run C).
:Showed: sampling path 751 ohm at ss_cold, 352 at tt (run A, switches); tracking tau about
  6 ns on 8 pF; convert's end inputs at ss_cold: codes 238 and 3817 against 239 and 3817
  at tt (run A). The sampler alone (sample deck) is linear to 40 uV with a gain of 1.00002
  at tt; with the OTA (flip deck) the output after FLIP is 1.0039 times vin up to 0.25 V
  and 1.0016 at 0.93 V at tt, 1.0072 and 1.0038 at ff_hot, 1.0003 and 1.0001 at ss_cold
  (signoff sim): a compression that bows the transistors' DC error and puts harmonics in
  the model's spectrum (R18, R12). A scratch run of the flip deck at ff_hot with azg falling
  before smp_cm opens cut it from 3.4e-3 to 2.9e-4: the main gates' reconnection to the
  floating summing nodes is the cause. With the SMP end reordered (R20) the flip deck's
  output is 0.99971 to 0.99978 times vin at tt and 0.99988 to 1.00017 at ff_hot, a spread
  of 7e-5 to 3.5e-4 over the corners against 2.2e-3 to 3.6e-3 before (signoff sim, the four
  corners). Run C: dc_err 0.66 (tt), 1.17 (ss_cold), 0.63 (ss_hot), 1.34 LSB (ff_hot), against 2.34,
  1.41, 1.99, 2.54 in run B; the flip deck's gain 0.99972 (tt), 0.99965 (ss_cold), 0.99918
  (ss_hot), 0.99995 (ff_hot) (the model bench's block runs).

R25. The auto-zero of the first conversion against the later ones
-----------------------------------------------------------------
:Case: The settled xp - xn at the DUMP ends was +61 uV in conversion 1 and +162 to +181 uV
  in conversions 2 to 8 at sample 4 (run C's waveforms), whatever the input: conversion 1,
  an end of the endpoint fit, moved by about 1.5 LSB against the others.
:Severity: high
:Fix: traced with a short bench of the OTA alone (benches/ota_az.sp: a wake's auto-zero,
  then SMP-like windows with a conversion-like excursion between them): at each SMP start
  the storage shared charge with the outputs, which sat at the last residue, and the aux
  loop (tau_a about 85 ns) did not finish in the 124.5 ns window, while the wake's
  auto-zero ran long. Now a two-part auto-zero: for the first 33 ns the storage is off the
  aux gates and the loop moves the outputs alone, then the storage rejoins with the last
  correction for a slow, quiet part; the aux pair 16/1 at 10 uA a side (48/1 since run E), storage 3 pF to
  ground and 7.1 pF floating a side; the CMFB refresh is held off while az is closed
  except in the first three clocks after power-down (spice/ota.spice; doc/design-notes.md,
  OTA: the auto-zero of the later conversions).
:Test or run: ota_az (rows ota_az_first, ota_az_rest, ota_az_diff, five samples); convert
  prints az_first_uv, az_rest_uv and az_diff_uv (rows az_first, az_rest <= 30 uV, az_same
  <= 20 uV, five samples); run D.
:Showed: run D, convert at the five samples: az_first 9.7, 10.3, 10.7, 13.6, 8.7 uV,
  az_rest 14.5, 7.0, 13.6, 15.7, 9.7 uV, az_same 4.8, 6.3, 2.9, 2.0, 1.1 uV; ota_az (the
  OTA alone) az_first 7.2, 6.5, 8.1, 5.9, 3.0 uV, az_rest 9.4, 10.1, 8.0, 19.4, 14.9 uV,
  az_diff 2.2, 3.7, 0.2, 13.5, 11.8 uV. Run E (the OTA with the 48 um aux pair): convert
  az_first 5.1, 0.6, 1.8, 1.9, 3.9 uV, az_rest 3.1, 6.3, 7.2, 3.0, 2.6 uV, az_same 4.1,
  5.7, 5.4, 1.1, 3.4 uV; ota_az az_first 2.3, 0.9, 0.4, 2.1, 2.2 uV, az_rest 5.2, 1.5, 1.0,
  3.0, 4.8 uV, az_diff 2.9, 2.4, 0.6, 5.1, 2.6 uV; ota_az at ss_hot (signoff sim, five
  samples, not a row) at most 22.1 uV in conversion 1 and 22.0 uV later. The carry of one
  conversion's stored noise into the next raises the auto-zero's in-band error (R32,
  model_sndr below).

R26. A per-dump error with the dump's polarity
----------------------------------------------
:Case: Each dump of sample 4 delivered about 170 uV less when the later dumps shared a
  polarity, most of its 4.02 LSB; the first dump exceeded S by more when it added.
:Severity: high
:Fix: traced to four causes, each with a run: the plates' unequal REF gates (R27); the RST
  gates' threshold mismatch, each plate to vcm through its own gate (R28); the DUMP
  gates' own threshold mismatch (R29's bench; open); and a coupling that the review had
  not listed, each dump onto the floating held cap (D2 below), which set the dead zone
  about mid-scale. REF, RST and the held cap are mended; the DUMP gates are not.
:Test or run: dump (dpdm_uv, row dump_dpdm <= 25 uV, five samples); capcore_hold (rows
  core_hold_dump, core_hold_out); dc_err_mismatch; run D.
:Showed: run D: dc_err_mismatch 1.23, 0.96, 1.28, 0.96, 0.82 LSB over the five samples
  (1.72 LSB to spare against 3), dc_err 0.82 (tt), 1.06 (ss_cold), 0.98 (ss_hot), 1.12 LSB
  (ff_hot); dump_dpdm 95.0, 73.7, 25.1, 36.7, 21.0 uV over the five samples against
  25 (open, signoff/pending). Run E: dc_err_mismatch 0.96, 1.31, 1.69, 0.82, 0.82 LSB
  (1.31 LSB to spare), dc_err 0.82 (tt), 1.06 (ss_cold), 0.93 (ss_hot), 0.82 LSB (ff_hot).

R27. DAC plates not balanced
----------------------------
:Case: Plate a carried the standard-Vt refp PMOS 27.5/0.18, plate b the low-Vt refn NMOS
  8/0.3, and their wiring differed: at REF's opening the plates took unequal charge.
:Severity: high
:Fix: the same REF gate on every plate (standard-Vt PMOS 11/0.18 with low-Vt NMOS 4/0.3,
  each to its plate's reference); the plate gates drawn as a group that is its own mirror
  image with a and b swapped, the plate tracks and trunks between vcm shields.
:Test or run: dump (e1 through REF at 0 and +/-31 mV, the extracted plates' parasitics
  printed); model/decks/caps.sp.
:Showed: the dump deck at tt without mismatch: e1 0.05 and -2.4 uV against -1758 and
  -1759 uV before (signoff sim on the core before its twins); the extracted plates at tt
  after the twins (caps.sp): cp_a1 210.04, cp_b1 210.44, cp_a2 210.03, cp_b2 210.46 fF.

R28. The plate gates' own injection
-----------------------------------
:Case: The estimate had the plates' common mode rising 0.2 to 0.4 V in every conversion,
  into the crossing's leakage case.
:Severity: medium
:Fix: RST as one gate across each cap (NMOS 24/0.15, PMOS 36/0.5): what it injects splits
  alike onto both plates, and its threshold mismatch moves only their common mode. The
  DUMP and SHARE gates keep their size (a smaller gate misses 1 kohm at ss_cold).
:Test or run: dump prints the plates' common mode after RST, SHARE and DUMP; switches
  (sw_leak_plate) at the corners and at the crossings.
:Showed: the plates' common mode after RST and SHARE fell by 21.5 mV at tt (the NMOS of each
  gate opens last), not the rise estimated; sw_leak_plate 0.161 nA at ff_hot (run D);
  3.95 nA at ff 1.71 V 105 C (crossings run X4; open, crossing_leak).

R29. The DUMP bench measured the wrong node
-------------------------------------------
:Case: dump read a1 - b1 before DUMP opened, for dp1 only, so dump_match could not fail on
  R26 to R28.
:Severity: medium
:Fix: one transient that reads the output step after DUMP opens, as the converter's strobe
  reads it, for dp1, dm1, dp2 and dm2 at +/-31.25 mV and 0 V, and in eight converter-like
  cycles (RST, SHARE, DUMP); dpdm_uv, the largest |2 e1|, has its own row.
:Test or run: dump at every corner and at the five samples (run D).
:Showed: run D: dpdm_uv 11.0 (tt), 12.7 (ss_cold), 3.3 (ss_hot), 8.8 uV (ff_hot) and 95.0,
  73.7, 25.1, 36.7, 21.0 uV over the five samples (open); dump_match 0.0013 (tt), 0.0108
  (ss_cold, open: the core's twins added about 40 fF a plate), 0.0056 (ss_hot), 0.0008 %
  (ff_hot). Run E (the OTA's 375 uA tail): dpdm_uv 95.1, 73.2, 24.8, 40.3, 21.0 uV over the
  five samples (open); dump_match 0.0001 (tt), 0.0081 (ss_cold), 0.0064 (ss_hot), 0.0011 %
  (ff_hot), met. Before the rewrite this deck could not see the dp/dm difference at all.

R30. The comparator's offset
----------------------------
:Case: The low-Vt preamp pair 10/0.5 carried an offset sigma near 3.5 mV; the untrimmed
  offset spanned -13 to +5 LSB over the samples.
:Severity: high
:Fix: a standard-Vt pair 60/0.75 (0.74 mV by the kit's figures) with its Miller
  capacitance neutralised by half-width dummies, loads 1.41 um wide: 0.79 mV in all by the
  kit's figures; clamps on the preamp's outputs.
:Test or run: model/decks/cmp_offset.sp at the samples (seeds 1 to 30 in scratch runs);
  cmp_noise, cmp_tran at every corner; offset_mismatch (-4 to +4 LSB, five samples).
:Showed: cmp_offset over seeds 1 to 30: a standard deviation of 0.92 mV; run D:
  offset_lsb +1.57, -0.43, -1.93, -0.43, -0.93 LSB; cmp_noise 59.3 (tt), 65.3 (ss_hot),
  77.3 uV (ff_hot); the 100 uV decision in 2.01 to 4.23 ns, no wrong decision; 82.4 uA
  at tt (cmp_tran). Run E: offset_lsb -0.43, +2.57, -4.43, +0.07, +1.07 LSB (open at
  sample 3): the OTA's added instances are drawn before the comparator's (D1's order), so
  each sample holds another comparator, and sample 3's reads -1.89 mV. With a sigma of
  0.92 mV the row's +/-4 LSB is about 1.9 sigma, so sizing to the plan's 1 mV leaves about
  6 % of chips outside it; what would hold it, the comparator's offset cancelled with the
  integrator's, is not built (signoff/pending, offset_mismatch).

R31. The MIM mismatch figure
----------------------------
:Case: R15 took 2.8 %/sqrt(um2) from the kit's older model files; the models in use draw
  0.47 %.
:Severity: low
:Fix: the core stays as drawn (kT/C); the project's comments quote the 0.47 % that the
  models draw; the model takes alpha's sigma from that formula and the sample's measured
  alpha from the capacitance matrix.
:Test or run: reading spice/, layout/ and model/ for the figure (no 2.8 % left there; the
  design notes keep it as history); alpha at the samples from the agree block runs.
:Showed: alpha_meas 33, -117, -105, 296, 114 ppm over the five samples (run D, convert's
  block runs), within the 0.1 % that model_sndr takes.

R32. The model at the mismatch samples
--------------------------------------
:Case: The model carried no transistor mismatch: agree_lsb 8 at sample 4 and 13 at sample 2.
:Severity: high
:Fix: model/params.py takes at the sample the comparator's offset (cmp_offset.sp), the
  auto-zero residues of the first and later conversions (ota_az.sp), the dp and dm terms of
  each cap (dump.sp's dpdm_seq) and the capacitance matrix's couplings onto the held cap;
  the model applies each where it enters the island's charge (model/README.md). Each block
  deck draws the converter's devices (D1). Nothing is fitted to the transistor codes.
:Test or run: model_agree at the corners and model_agree_mismatch (<= 2 LSB, five samples),
  run D.
:Showed: run D: agree_lsb 1 LSB at tt and at each of the five samples; 2 (ss_cold), 1
  (ss_hot), 1 LSB (ff_hot). The model also carries the two-part auto-zero's carry of one
  conversion's stored error into the next (0.29 at ff_hot); with it model_sndr is 73.81 dB
  at ff_hot, under the locked 74 dB, and 75.00 at ss_hot. Run E (the OTA's 375 uA tail,
  rho 0.24 at ff_hot with the output load that ota_noise reads): agree_lsb 0, 1, 1, 1, 1
  LSB at the five samples, 1 (tt), 2 (ss_cold), 1 (ss_hot), 1 LSB (ff_hot); model_sndr
  76.68 (tt), 77.10 (ss_cold), 75.42 (ss_hot), 74.34 dB (ff_hot), met; the plan's 1.5 dB
  of margin at 105 C is not (signoff/pending, model_margin).
:Since: CI on commit e8d64d0: agree_lsb 3 at sample 1. The model's FLIP and sampler decks
  opened REF with 1 ns edges and held 0.1 % less reference than the converter; with the
  clock generator's drivers in them, convert at tt and five samples (signoff sim on commit
  d5552c6): agree_lsb 1 LSB at tt and at each sample.

D1. A block run's mismatch sample was another chip
--------------------------------------------------
:Case: ngspice draws each device's mismatch in the order of instantiation; spice/adc.spice
  instantiated the bias and the clock generator's drivers first, so a block deck drew other
  deviations than the converter at the same sample (the comparator's preamp outputs -7.94
  against +35.9 mV in two op runs of one sample).
:Severity: high (every figure that the model took at a sample)
:Fix: spice/adc.spice instantiates the core, the OTA, the comparator and the bias first;
  each block deck of the model instantiates them first in the same order, idle where
  unused.
:Test or run: the two op runs again; model_agree_mismatch.
:Showed: -7.94 and -7.96 mV; agree_lsb 1 LSB at the five samples (run D).

D2. A dump couples onto the floating held cap
---------------------------------------------
:Case: Found in tracing R26: while one cap dumps the other floats, and the extracted core
  coupled its plates to the dumped cap's (Kd = 7.95 fF) and to the outer Ci plates
  (Ko = 2.93 fF): each dump took 927 ppm of its voltage off the held cap, which shares
  next, so the later steps fell short of the MSB: a dead zone of about +/-1.5 mV about
  mid-scale at tt (the model with these terms: 70.1 dB at ff_hot).
:Severity: high
:Fix: a crossed twin beside each SHARE half (a1 to b2, b1 to a2, held off), the link tracks
  drawn as their own mirror image between vcm shields, a cap's two units in a row drawn
  alike (layout/capcore.py, spice/capcore.spice).
:Test or run: benches/capcore_hold.sp (rows core_hold_dump, core_hold_out <= 100 ppm,
  signoff/capcore.toml at the four corners); the capacitance matrix in the model.
:Showed: run D: core_hold_dump 25.5 (tt), 12.2 (ss_cold), 29.6 (ss_hot), 38.6 ppm (ff_hot)
  against 927 before, core_hold_out 25.4, 22.5, 22.5, 29.0 ppm against 340; caps.sp at
  tt: Kd 0.16 fF, Ko 0.22 fF; core_alpha 2.6, 0.1, 0.2, 6.5 ppm; the core 228.0 x 141.5 um
  (32275 um2) against 201.6 x 137.5 um. In the converter at tt the inputs of -0.4 and
  +0.6 mV convert to 2047 and 2048 (run D; -0.4 mV sat +1.44 mV into the dead zone
  before), dc_err 0.82 LSB.

S1. Auto-zero noise recurs at every dump
----------------------------------------
:Case: The kT/C error frozen on the auto-zero storage is an offset for the whole
  conversion; every DUMP leaves C times it on the dumped cap, so the 11 dumps add it up
  (about 5.5 times), new at every conversion.
:Severity: high
:Fix: as R13 (the aux pair), the model to apply it at every dump (model/README.md).
:Test or run: ota_noise, own row az_inband, at every corner.
:Showed: as R13: az_inband 20.9 to 27.1 uV at the four corners (run A, estimate).

S2. Leakage into a held DAC plate sets an in-band error
-------------------------------------------------------
:Case: A drooping plate makes every later step's weight wrong by about the same amount;
  at 4 nA a plate SNDR falls near 67 dB at ff_hot.
:Severity: medium
:Fix: row sw_leak_plate at 0.4 nA; droop a term of the model's budget.
:Test or run: switches at ff_hot (extracted core).
:Showed: 0.072 nA a held plate at ff_hot (run A, switches, extracted core); 7.7 nA at the
  ff 1.71 V 105 C crossing (open, crossing_leak). The in-band figure waits for the model
  (signoff/pending, droop_inband).

S3. Selector lines and the opening of DUMP start at the same edge
-----------------------------------------------------------------
:Case: The still-enabled drives could follow lines that move a fraction of a nanosecond
  after the rise.
:Severity: high
:Fix: every selector line held in a kit latch that opens only once the four DUMP drives
  are seen low.
:Test or run: clkgen_tb moves the lines 0.05 to 0.25 ns after the rise (no later than the
  co-simulation's 0.25 ns) at every corner; the routed logic's own timing waits for the
  flow.
:Showed: overlap_errors 0 and logic_errors 0 at every corner (run A). Not run yet: the
  routed logic's clock-to-output against this window (flow rows, signoff/pending).

S4. A short pd pulse stops the analog blocks but not the logic
--------------------------------------------------------------
:Case: A synchroniser can miss a pulse between two edges; the analog blocks lose their
  state and the logic carries on.
:Severity: high
:Fix: adc_ctrl sets power-down asynchronously (pre too) and synchronises only the release.
:Test or run: logic bench: an 80 ns pulse between two rising edges.
:Showed: the conversion under way is dropped and the wait restarts; failures 0 (run A).


