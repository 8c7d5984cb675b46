# Crossings of the specification's ranges

Each block's shortest bench, run once outside CI at the crossings of the specification's
ranges (1.71 to 1.89 V, -40 to 105 C, passives against transistors) that the four locked
corners leave out, from crossings/crossings.toml (`make crossings`). Run: `signoff run
crossings/crossings.toml` on commit f106bb5 (2026-12-22), verdict SIGNOFF FAIL: 20 of 23
row results met, three missed. Figures from the schematics of bias, OTA, comparator and
clock generator; the switches from the extracted capacitor core.

| crossing | process | vdd | temp | res, cap |
|---|---|---|---|---|
| ff_hot_low | ff | 1.71 V | 105 C | typical |
| ff_cold_high | ff | 1.89 V | -40 C | typical |
| ss_rc_low | ss | 1.71 V | 105 C | low |
| ff_rc_high | ff | 1.89 V | 105 C | high |

| row (bench) | limit | ff_hot_low | ff_cold_high | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| bias_startup (startup) | >= 2 uA | 11.03 | 7.58 | 15.39 | 9.15 |
| ota_gain (ota_ac) | >= 70 dB | 72.2 | 74.4 | 72.7 | 73.2 |
| ota_pm (ota_ac) | >= 60 deg | 71.7 | 71.8 | 66.5 | 74.6 |
| ota_cm_pm (ota_ac) | >= 45 deg | 95.9 | 96.4 | 94.9 | 98.2 |
| gain_swing (ota_ac) | >= 70 dB | **49.8, missed** | 73.8 | 70.1 | 71.9 |
| cmp_wrong (cmp_tran) | 0 | 0 | 0 | 0 | 0 |
| cmp_delay (cmp_tran) | <= 5 ns | 3.06 | 1.59 | 4.18 | 2.39 |
| sw_ron_vcm (switches) | <= 1000 ohm | 202 | 92 | 372 | 130 |
| sw_ron_mid (switches) | <= 1000 ohm | 299 | 190 | 459 | 206 |
| sw_ron_range (switches) | <= 1000 ohm | 299 | 214 | 459 | 246 |
| sw_ron_samp (switches) | <= 1600 ohm | 350 | 253 | 516 | 288 |
| sw_leak_plate (switches) | <= 0.4 nA, fast and hot | **7.71, missed** | - | - | 0.072 |
| clk_overlap, clk_states, clk_pd, clk_missing, clk_order (clkgen_tb) | 0 | 0 | 0 | 0 | 0 |
| clk_rst (clkgen_tb) | >= 12 ns | 17.03 | 14.86 | 14.07 | 19.33 |
| clk_share (clkgen_tb) | >= 30 ns | 38.07 | 40.97 | 41.42 | 34.84 |
| clk_dump (clkgen_tb) | >= 55 ns | 58.57 | 58.67 | 58.65 | 57.90 |
| clk_gap (clkgen_tb) | >= 1 ns | 1.91 | 1.69 | 1.46 | 2.55 |
| clk_strobe (clkgen_tb) | >= 30 ns | 40.69 | 35.17 | 32.41 | 47.20 |
| clk_strobe_dump (clkgen_tb) | >= 20 ns | 25.63 | 31.06 | 33.82 | **19.81, missed** |

The three misses, none mended yet; each stays listed in signoff/pending under its own key:

- **gain_swing at ff_hot_low, 49.8 dB** (crossing_gain_swing). Fast devices at the low
  supply: the OTA's bias replicas set the top sources' and cascodes' drops for slow
  devices, and at ff 1.71 V 105 C the output stack leaves the swing of +/-0.3 V a side
  with a device in triode (cause read from the figure and the OTA's sizing, not from an
  operating point yet). The locked corners put the low supply only with ss devices.
- **sw_leak_plate at ff_hot_low, 7.7 nA** (crossing_leak). At 1.71 V an off refp switch
  (low-Vt PMOS, gate at vdda) has only 0.31 V of gate beyond its source at refp = 1.4 V, and
  fast, hot low-Vt devices leak there; at 1.89 V (ff_rc_high) the same switch leaks
  0.072 nA. The core's held plates would droop about 20 times the budget.
- **clk_strobe_dump at ff_rc_high, 19.81 ns** (crossing_strobe). Slow passives with fast
  gates: the strobe's delay (res_high_po into a PMOS gate) runs long, 47.2 ns, against a
  DUMP that the fast gates open early; 0.19 ns short of 20 ns.
