# Review table

The findings of the design review of the plan (R1 to R12), each with the test or run that
shows how the design handles it, and what that run showed. Figures are from the schematic
(transistor-level SPICE with estimated wire loads; nothing is drawn yet) and name their
run: "signoff run" is `signoff run signoff/adc.toml` (every corner that a row names),
"tt" a run of one bench at the typical corner with `signoff sim`. Where the run has not
been made the row says 'not run yet' and why. The cases of the second review of the plan
are in doc/design_review.rst.

| id | finding | test or run | what it showed |
|---|---|---|---|
| R1 | Each DUMP leaves C*(xp-xn) on the dumped cap; an OTA offset moves the threshold between steps: missing codes near major transitions | convert: the largest end-of-DUMP xp-xn (dump_dx_uv); inputs at -0.0004/+0.0006, +/-0.25, +/-0.5 V; dc_err at every corner; dc_err_mismatch over 5 samples (signoff run) | tt: dump_dx_uv 639 uV, mostly the finite-gain part (output/A) at full-scale residues, not offset; DC error 0.36 LSB. ss_cold: dump_dx_uv 5048 uV and a 10 LSB jump across zero (-4.4 to +5.7 LSB), dc_err 5.66 LSB, just within 6: the per-dump error grows there. Mismatch: 4.30 LSB in sample 1 and 3.66 LSB in sample 5 (open, signoff/pending) |
| R2 | The decision arrives after the rise; a selector on clk alone uses a stale p or changes lines inside the non-overlap | clkgen_tb at every corner: q_to_drive_ns, q_margin_ns, overlaps with the lines changing 0.05-0.25 ns after the rise; logic_tb: inputs whose decisions toggle every step, selection against the bench's own rule | q to the new DUMP drive 0.40 ns (tt), 0.55 ns (ss_cold), margin to DUMP 29 ns (tt), 23 ns (ss_cold), 16.7 ns (ss_hot); overlap_errors 0 at every corner; logic bench: 133008 steps, 0 differ from the rule, failures 0 |
| R3 | A loop that picks t(1) alone runs away for negative inputs and near a -3 dBFS sine's peaks | logic_tb: a negative DC input and a -3 dBFS sine, 3000 conversions each, loop states bounded; the error spectrum and the model's shaped and unshaped SNDR | logic bench: \|I1\| <= 4426, \|I2\| <= 4034 (units alpha*FS/4096) on the sine, failures 0. Not run yet: the error spectrum and the model's SNDR, as the model is not built (signoff/pending) |
| R4 | agree would compare a noisy model with inflated alpha against a noiseless circuit | agree at every corner, with measured signed alpha, noise off, the same loop reset | not run yet: the model is not built (model/README.md states the rule; signoff/pending) |
| R5 | PM in DUMP feedback alone is the best case; hold and AZ feedback have 2-4x the crossover | ota_ac: DUMP, hold and AZ loops, pm_deg the lowest (signoff run) | tt: 76.5 (DUMP), 63.1 (hold), 71.8 (AZ) deg; ss_cold: AZ 58.3 deg, below 60 (open); ss_hot 64.9, ff_hot 62.9 deg (hold) |
| R6 | A standard-Vt gate pair is 106 kohm at 0.9 V at ss_cold | switches: Ron over 0.35-1.45 V per switch type, rows sw_ron_vcm (<= 1.5 kohm) and sw_ron_range (<= 2 kohm) at every corner | low-Vt TG 6/0.15 n + 12/0.35 p: 1212 ohm at vcm and 1353 ohm worst at ss_cold; 364 and 633 ohm at tt |
| R7 | Wake at ss_cold: parked mirror lines slew back too late | wake at every corner, pd released 2 ns after a rise (the synchroniser just misses it); bias_wake: t_settle_us | wake_time 1.317 to 1.322 us (ff_hot to ss_cold); bias lines settle in 0.11 to 0.16 us |
| R8 | The CMFB caps hold a wrong charge after power-down | wake: the first conversion's cm_mv; wake_code at every corner; convert: cm_mv of the 8 conversions from a pd start | A scratch run at tt found the preset ending at the pd release, before vbref was up: 28 mV of CM error in the first conversion. Fixed (the OTA stays preset through the wake hold; docs/design-notes.md). wake_code 0 to 1 LSB at every corner; cm_dev 12.8 mV worst (tt); the first conversion's continuous CM peak (with DUMP kicks) 19 to 29 mV |
| R9 | A held plate's leakage at ff_hot gives non-binary weights | switches: leak_plate_na at ff_hot (row sw_leak_plate, 0.4 nA, tighter than the plan's 4 nA after the second review); dc_err at ff_hot | 0.080 nA at ff_hot (0.083 at ss_hot); dc_err 0.53 LSB at ff_hot |
| R10 | DUMP 1 needs about 75 ns to settle at ss_hot; a strobe at the rise decides early | convert: settle_uv, the change of the differential output from the strobe (36 ns after the rise) to 10 ns later, at every corner | 102 uV (tt), 70 uV (ss_hot), 167 uV (ss_cold), 226 uV (ff_hot): at most half an LSB; 1.6 mV in mismatch sample 3 (read against the DC error of that sample, 2.36 LSB) |
| R11 | The OTA's budget contradicts its slew line and the bias spread | power at tt; convert at ss_cold | 0.91 mW at tt (OTA 0.41 mA from vdda); convert at ss_cold converts, dc_err 5.66 LSB |
| R12 | The DAC's kT/C carried through every event and the shaped residue leave about 1 dB of margin at 105 C | model at every corner, each noise term and the SNDR | not run yet: the model is not built; the auto-zero term of the second review (doc/design_review.rst, case 1) is open as well (signoff/pending, az_noise) |
