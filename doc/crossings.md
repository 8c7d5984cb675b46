# Crossings of the specification's ranges

Each block's shortest bench, run once outside CI at the crossings of the specification's
ranges (1.71 to 1.89 V, -40 to 105 C, passives against transistors) that the four locked
corners leave out, from crossings/crossings.toml (`make crossings`). Figures from the
schematics of bias, OTA, comparator and clock generator; the switches from the extracted
capacitor core.

Runs (the OTA's loops at every crossing: runs XO3 and XO4 of the present circuits, and XO5
of an attempt that was taken back, last sections):
- **run X4**: `signoff run crossings/crossings.toml` on commit 3ce4a7d (2026-12-23), after
  the comparator's standard-Vt preamp, the OTA's two-part auto-zero, the core's balanced
  plate gates (one REF gate on every plate, RST across each cap) and its crossed SHARE
  twins; verdict SIGNOFF FAIL: 22 of 23 row results met, one missed (sw_leak_plate at
  ff_hot_low). The table gives its figures.
- Before it, for the history below: **run X1** on commit f106bb5 (20 of 23 met: gain_swing
  49.8 dB at ff_hot_low, sw_leak_plate 7.7 nA at ff_hot_low, clk_strobe_dump 19.81 ns at
  ff_rc_high); **run X2** on da9f147 and its partial reruns X2b, X2c and X3 (the OTA's
  bottom sources under CMFB, the leakage read at the plate, the cascoded input pair, the
  wider plate gates taken back: one row missed, sw_leak_plate 5.47 nA at ff_hot_low).

| crossing | process | vdd | temp | res, cap |
|---|---|---|---|---|
| ff_hot_low | ff | 1.71 V | 105 C | typical |
| ff_cold_high | ff | 1.89 V | -40 C | typical |
| ss_rc_low | ss | 1.71 V | 105 C | low |
| ff_rc_high | ff | 1.89 V | 105 C | high |

| row (bench) | limit | ff_hot_low | ff_cold_high | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| bias_startup (startup) | >= 2 uA | 11.24 | 11.50 | 14.40 | 9.93 |
| ota_gain (ota_ac) | >= 70 dB | 74.7 | 76.8 | 75.7 | 75.4 |
| ota_pm (ota_ac) | >= 60 deg | 70.7 | 70.9 | 65.4 | 73.5 |
| ota_cm_pm (ota_ac) | >= 45 deg | 92.8 | 93.7 | 91.1 | 95.3 |
| gain_swing (ota_ac) | >= 70 dB | 72.0 | 76.1 | 72.9 | 74.0 |
| cmp_wrong (cmp_tran) | 0 | 0 | 0 | 0 | 0 |
| cmp_delay (cmp_tran) | <= 5 ns | 2.77 | 1.67 | 3.86 | 2.23 |
| sw_ron_vcm (switches) | <= 1000 ohm | 202 | 92 | 372 | 130 |
| sw_ron_mid (switches) | <= 1000 ohm | 299 | 190 | 459 | 206 |
| sw_ron_range (switches) | <= 1000 ohm | 299 | 214 | 459 | 246 |
| sw_ron_samp (switches) | <= 1600 ohm | 350 | 253 | 516 | 288 |
| sw_leak_plate (switches) | <= 0.4 nA, fast and hot | **3.95, missed** | - | - | 0.161 |
| clk_overlap, clk_states, clk_pd, clk_missing, clk_order (clkgen_tb) | 0 | 0 | 0 | 0 | 0 |
| clk_rst (clkgen_tb) | >= 12 ns | 16.95 | 14.78 | 14.03 | 19.27 |
| clk_share (clkgen_tb) | >= 30 ns | 36.00 | 39.18 | 39.79 | 32.43 |
| clk_dump (clkgen_tb) | >= 55 ns | 58.56 | 58.66 | 58.64 | 57.89 |
| clk_gap (clkgen_tb) | >= 1 ns | 2.74 | 2.79 | 2.19 | 3.56 |
| clk_strobe (clkgen_tb) | >= 30 ns | 40.65 | 33.11 | 38.04 | 43.38 |
| clk_strobe_dump (clkgen_tb) | >= 20 ns | 25.66 | 33.13 | 28.18 | 23.64 |

What the crossings found, and what became of it (doc/design-notes.md has each case):

- **gain_swing at ff_hot_low**: 49.8 dB in run X1. The AZ switches' low-Vt PMOS (4/0.35)
  leaked from an output at 1.2 V into the aux gate (its gate only 0.51 V beyond at 1.71 V),
  and at 10 Hz, where the bench reads the gain, that closed the AZ loop. Mended in two
  steps: PMOS 4/1 (69.6 dB, X2b), then cascodes on the input pair, whose own output
  resistance had loaded the folding node (72.3 dB, X3).
- **sw_leak_plate at ff_hot_low**: 7.7 nA in run X1, from the low-Vt PMOS of the refp switch
  and of the four plate gates (gates 0.31 V beyond a plate at 1.4 V). A standard-Vt refp
  switch (27.5/0.18) and plate gates with NMOS 36/0.15 and PMOS 36/0.55 brought it to 0.217
  nA as the bench then read it (the gates' channels at the summing node), 0.478 nA read at
  the plate (the net current out of it, junctions included). The wider plate gates were
  taken back, since the whole run that carried them gave 5.84 LSB of DC error over the
  mismatch samples (doc/design-notes.md); with the refp switch alone it read 5.47 nA at
  the plate (X3). The same REF gate on every plate (a standard-Vt PMOS 11/0.18) and RST
  as one gate across each cap (PMOS 36/0.5) took it to 3.95 nA (X4): still missed,
  listed in signoff/pending (crossing_leak); 0.161 nA at the locked ff_hot. The DUMP and
  SHARE gates on each plate keep their low-Vt PMOS 24/0.35 (a DC deck of one such device
  with its gate 0.31 V beyond 1.4 V at ff 1.71 V 105 C read 2.9 nA, spice/capcore.spice);
  which of them carries the 3.95 nA was not traced in X4.
- **clk_strobe_dump at ff_rc_high**: 19.81 ns in run X1. Mended: the strobe's delay charges
  through a series PMOS and a shorter res_high_po, so a quarter of it follows the
  transistors; 23.71 ns.
- The bias reference changed between X1 and X2 (a PTAT and a CTAT loop summed): its current
  is 9.9 to 14.4 uA over the crossings (startup).

## The OTA's loops at every crossing (run XO3)

benches/ota_ac.sp alone at each process (tt, ss, ff with their passives: typical, high,
low) at each end of the supply and of the temperature, and tt at 1.71 V and 27 C, from
crossings/ota_loops.toml: **run XO3**, `signoff run crossings/ota_loops.toml` on commit
f144568 (2026-12-24), SIGNOFF PASS. The loops as the converter places the OTA (the extracted
core in the phase's switch state, the comparator with its bias, the bias block); degrees and
dB; limits: pm_hold and pm_dump >= 60 deg (ota_pm, ota_pm_hold, ota_pm_dump), ota_cm_pm
>= 45 deg, ota_gain and gain_swing >= 70 dB. The table above (run X4) read ota_pm from the
bench of then, with each Ci tied straight to its output; on the circuits of then, as placed,
the hold loop read 45.0 deg at ss_cold (doc/design-notes.md, 2026-12-24).

| crossing | pm_hold | pm_dump | ota_cm_pm | ota_gain | gain_swing |
|---|---|---|---|---|---|
| tt_m40_1v71 | 65.4 | 85.7 | 95.5 | 77.1 | 75.9 |
| tt_m40_1v89 | 69.0 | 82.8 | 95.2 | 77.7 | 76.9 |
| tt_105_1v71 | 69.1 | 84.8 | 94.8 | 75.3 | 72.8 |
| tt_105_1v89 | 70.9 | 83.4 | 94.7 | 76.3 | 74.9 |
| tt_27_1v71 | 67.6 | 85.2 | 95.2 | 76.5 | 74.9 |
| ss_m40_1v71 | 60.5 | 87.9 | 98.2 | 77.6 | 76.3 |
| ss_m40_1v89 | 67.5 | 84.8 | 97.5 | 78.2 | 76.5 |
| ss_105_1v71 | 68.3 | 87.3 | 96.7 | 75.8 | 73.1 |
| ss_105_1v89 | 70.8 | 84.9 | 96.5 | 76.7 | 74.9 |
| ff_m40_1v71 | 67.2 | 82.8 | 93.9 | 76.5 | 75.3 |
| ff_m40_1v89 | 69.5 | 81.5 | 93.8 | 77.1 | 76.4 |
| ff_105_1v71 | 69.4 | 83.0 | 93.5 | 74.9 | 72.3 |
| ff_105_1v89 | 70.8 | 82.2 | 93.4 | 75.8 | 74.5 |

### The passives against the transistors (run XO4)

crossings/ota_loops.toml also holds the passives against the transistors at the same four
ends: ss with low R and C, ff with high R and C. **Run XO4**: `signoff sim
crossings/ota_loops.toml ota_ac --corner NAME`, one run a crossing, on the circuits of
commit 1b8bedc (2026-12-24), schematic OTA, bias and comparator with the extracted core.

| crossing | pm_hold | pm_dump | ota_cm_pm | ota_gain | gain_swing |
|---|---|---|---|---|---|
| ss_low_m40_1v71 | **56.3, missed** | 81.4 | 96.9 | 77.6 | 76.3 |
| ss_low_m40_1v89 | 64.6 | 82.1 | 95.8 | 78.2 | 76.5 |
| ss_low_105_1v71 | 65.0 | 84.4 | 95.6 | 75.8 | 73.1 |
| ss_low_105_1v89 | 67.8 | 82.6 | 95.1 | 76.7 | 74.9 |
| ff_high_m40_1v71 | 70.5 | 85.4 | 95.9 | 76.5 | 75.3 |
| ff_high_m40_1v89 | 72.4 | 83.9 | 96.0 | 77.1 | 76.4 |
| ff_high_105_1v71 | 72.6 | 85.2 | 95.3 | 74.9 | 72.3 |
| ff_high_105_1v89 | 73.8 | 84.3 | 95.4 | 75.8 | 74.5 |

The hold loop misses at ss, low R and C, 1.71 V, -40 C: 56.3 deg with its unity gain at
120.8 MHz, against 60.5 deg at 92.9 MHz with the high passives (ss_m40_1v71). Each
compensation cap (cap_mim_m3_1) follows the capacitor corner (1.33 against 1.69 pF), and
ib_ota follows the resistors (14.49 against 10.69 uA): both raise the crossover towards the
switches' poles, which are lowest slow, cold and at 1.71 V. **Not mended**: the present
circuits are those of run XO4, and the case is listed in signoff/pending (crossing_pm_hold)
with its best figure, 56.3 deg. The attempts and why each was taken back are in
doc/design-notes.md (2026-12-24, the hold loop with the passives against slow transistors);
run XO5 below is of one of them.

## An attempt, taken back: the MOS Cc with the input gates at 96/160 (run XO5)

**Run XO5**: `signoff run crossings/ota_loops.toml` on commit 7186cd3 (2026-12-24; Cc as the
gate of a low-Vt nfet, 1.70 pF at every corner, and the OTA's input gates at 96/160), every
crossing of both sections above (21), SIGNOFF PASS: pm_hold at least 61.2 deg (ss, low R
and C, 1.71 V, -40 C), pm_dump at least 83.6 deg. The loops held, but the model's SNDR at
ss_hot fell from 74.83 to 74.30 dB (model bench at ss_hot on that commit), so the change
was reverted; these figures are not of the present circuits.

| crossing | pm_hold | pm_dump | ota_cm_pm | ota_gain | gain_swing |
|---|---|---|---|---|---|
| tt_m40_1v71 | 68.1 | 86.9 | 96.7 | 77.1 | 75.9 |
| tt_m40_1v89 | 71.4 | 83.9 | 96.5 | 77.7 | 76.9 |
| tt_105_1v71 | 71.4 | 85.6 | 95.8 | 75.3 | 72.8 |
| tt_105_1v89 | 73.1 | 84.3 | 95.7 | 76.3 | 74.9 |
| tt_27_1v71 | 70.1 | 86.1 | 96.3 | 76.5 | 74.9 |
| ss_m40_1v71 | 62.2 | 88.6 | 98.1 | 77.6 | 76.3 |
| ss_m40_1v89 | 68.5 | 85.1 | 97.3 | 78.2 | 76.5 |
| ss_105_1v71 | 69.3 | 87.4 | 96.3 | 75.8 | 73.1 |
| ss_105_1v89 | 71.6 | 85.0 | 96.1 | 76.7 | 74.9 |
| ff_m40_1v71 | 71.4 | 84.9 | 96.4 | 76.5 | 75.3 |
| ff_m40_1v89 | 73.4 | 83.6 | 96.4 | 77.1 | 76.4 |
| ff_105_1v71 | 73.2 | 84.7 | 95.8 | 74.9 | 72.3 |
| ff_105_1v89 | 74.5 | 84.0 | 95.7 | 75.8 | 74.5 |
| ss_low_m40_1v71 | 61.2 | 85.0 | 99.5 | 77.6 | 76.3 |
| ss_low_m40_1v89 | 68.5 | 84.3 | 98.6 | 78.2 | 76.5 |
| ss_low_105_1v71 | 69.1 | 86.2 | 97.7 | 75.8 | 73.1 |
| ss_low_105_1v89 | 71.6 | 84.3 | 97.4 | 76.7 | 74.9 |
| ff_high_m40_1v71 | 71.6 | 85.6 | 95.8 | 76.5 | 75.3 |
| ff_high_m40_1v89 | 73.4 | 84.2 | 95.9 | 77.1 | 76.4 |
| ff_high_105_1v71 | 73.4 | 85.3 | 95.0 | 74.9 | 72.3 |
| ff_high_105_1v89 | 74.5 | 84.5 | 95.1 | 75.8 | 74.5 |
