# Crossings of the specification's ranges

Each block's shortest bench, run once outside CI at the crossings of the specification's
ranges (1.71 to 1.89 V, -40 to 105 C, passives against transistors) that the four locked
corners leave out, from crossings/crossings.toml (`make crossings`). Figures from the
schematics of bias, OTA, comparator and clock generator; the switches from the extracted
capacitor core.

Runs:
- **run X2**: `signoff run crossings/crossings.toml` on commit da9f147 (2026-12-22), verdict
  SIGNOFF FAIL: 22 of 23 row results met, one missed (gain_swing at ff_hot_low); with the
  leakage read at the plate (X2c) a second row misses. After X3, one row is missed
  (sw_leak_plate at ff_hot_low).
- **run X2b**: the OTA's bottom sources all under CMFB control came after X2 (commit 9492785);
  `signoff sim crossings/crossings.toml ota_ac --corner C` at the four crossings on that
  commit; its figures stand in the table where they differ.
- **run X2c**: the switches bench reads a held plate's leakage at the plate since commit
  462ba81; `signoff sim crossings/crossings.toml switches --corner C` at ff_hot_low and
  ff_rc_high on that commit (run X2 read 0.217 and 0.148 nA the old way).
- **run X3**: the OTA's input pair cascoded (commit 89b4e87) and the wider plate gates taken
  back (commit 68e3506): `signoff sim crossings/crossings.toml ota_ac --corner C` at the
  four crossings on 89b4e87, and switches at ff_hot_low on the netlists of 68e3506; these
  figures stand in the table where they differ from X2.
- **run X1**: the same configuration on commit f106bb5, before the repairs below: 20 of 23
  met (gain_swing 49.8 dB at ff_hot_low, sw_leak_plate 7.7 nA at ff_hot_low,
  clk_strobe_dump 19.81 ns at ff_rc_high).

| crossing | process | vdd | temp | res, cap |
|---|---|---|---|---|
| ff_hot_low | ff | 1.71 V | 105 C | typical |
| ff_cold_high | ff | 1.89 V | -40 C | typical |
| ss_rc_low | ss | 1.71 V | 105 C | low |
| ff_rc_high | ff | 1.89 V | 105 C | high |

| row (bench) | limit | ff_hot_low | ff_cold_high | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| bias_startup (startup) | >= 2 uA | 11.24 | 11.50 | 14.40 | 9.93 |
| ota_gain (ota_ac, X3) | >= 70 dB | 74.9 | 77.1 | 75.8 | 75.7 |
| ota_pm (ota_ac, X3) | >= 60 deg | 69.8 | 69.8 | 64.5 | 72.7 |
| ota_cm_pm (ota_ac, X3) | >= 45 deg | 93.3 | 94.3 | 91.3 | 96.1 |
| gain_swing (ota_ac, X3) | >= 70 dB | 72.3 | 76.4 | 73.1 | 74.3 |
| cmp_wrong (cmp_tran) | 0 | 0 | 0 | 0 | 0 |
| cmp_delay (cmp_tran) | <= 5 ns | 3.12 | 1.89 | 3.94 | 2.52 |
| sw_ron_vcm (switches) | <= 1000 ohm | 97 | 36 | 202 | 54 |
| sw_ron_mid (switches) | <= 1000 ohm | 296 | 131 | 466 | 127 |
| sw_ron_range (switches) | <= 1000 ohm | 306 | 219 | 466 | 249 |
| sw_ron_samp (switches) | <= 1600 ohm | 350 | 253 | 516 | 288 |
| sw_leak_plate (switches, X3; ff_rc_high X2c) | <= 0.4 nA, fast and hot | **5.47, missed** | - | - | 0.240 |
| clk_overlap, clk_states, clk_pd, clk_missing, clk_order (clkgen_tb) | 0 | 0 | 0 | 0 | 0 |
| clk_rst (clkgen_tb) | >= 12 ns | 17.23 | 14.95 | 14.12 | 19.54 |
| clk_share (clkgen_tb) | >= 30 ns | 37.34 | 40.45 | 40.77 | 34.17 |
| clk_dump (clkgen_tb) | >= 55 ns | 58.33 | 58.48 | 58.39 | 57.69 |
| clk_gap (clkgen_tb) | >= 1 ns | 3.20 | 2.84 | 2.51 | 3.95 |
| clk_strobe (clkgen_tb) | >= 30 ns | 40.66 | 33.12 | 38.07 | 43.38 |
| clk_strobe_dump (clkgen_tb) | >= 20 ns | 25.75 | 33.16 | 28.25 | 23.71 |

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
  mismatch samples (doc/design-notes.md); with the refp switch alone it reads 5.47 nA at
  the plate (X3): missed, listed in signoff/pending (crossing_leak); 0.185 nA at the
  locked ff_hot.
- **clk_strobe_dump at ff_rc_high**: 19.81 ns in run X1. Mended: the strobe's delay charges
  through a series PMOS and a shorter res_high_po, so a quarter of it follows the
  transistors; 23.71 ns.
- The bias reference changed between X1 and X2 (a PTAT and a CTAT loop summed): its current
  is 9.9 to 14.4 uA over the crossings (startup).
