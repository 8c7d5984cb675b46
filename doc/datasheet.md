# Estavo SAR12-MS datasheet: 12-bit mismatch-shaping SAR telemetry ADC, SKY130

A fully differential successive-approximation ADC for on-die supply and sensor telemetry.
Its DAC is two floating 2 pF MIM capacitors, C1 and C2, that halve the reference charge at
each step and dump it into an integrator; logic picks which capacitor dumps at each step
from the first-order estimate of the conversion's mismatch error, and a second-order
digital loop steers that error out of the 30 kHz band (Coe and Moon, "Mismatch-Shaping
Successive-Approximation ADC", sections 2 and 3). The host decimates by 10.

Every figure below names the run that made it and its source: **model** (the real-number
model, model/adc_model.sv, with its parameters from block runs at the same corner),
**schematic** (a block's transistor-level bench) or **extracted** (the converter with the
drawn capacitor core, extracted with its wiring capacitance, and the other blocks as
schematics). Noise from .noise and kT/C is an estimate: ngspice has no periodic noise
analysis.

## Features

- 12 bits, +/-1.0 V differential full scale (refp - refn = 1.0 V, vcm = 0.9 V), LSB =
  2 V / 4096 = 488 uV, offset-binary code.
- 8 MHz clock, 13 clocks a code: 615.4 kS/s; OSR 10 for a 30 kHz band.
- Mismatch shaping (second order) on or off by one pin.
- Power-down with a valid conversion within 1.5 us of release; analog power-down current
  in the nA range.
- 1.71 to 1.89 V, -40 to 105 C.

## Pins

| pin | dir | what |
|---|---|---|
| vdda, vssa | supply | analog supply and ground (bias, OTA, comparator, the core's wells), 1.71 to 1.89 V |
| vddd, vssd | supply | digital supply and ground (clock generator, boundary buffers, logic), same level |
| vinp, vinn | in | differential input about vcm, +/-0.5 V a side at full scale; sampled on the 8 pF integrating caps (a 100 ohm source a side is assumed) |
| refp, refn | in | references, 1.4 V and 0.4 V (50 ohm sources assumed); each step draws a DAC cap's charge |
| vcm | in | common mode, 0.9 V |
| clk | in | 8 MHz, 50 % duty; rises start each cycle |
| pd | in | 1 = power-down: bias branches cut, every analog clock stopped, the core held in reset |
| rst_n | in | asynchronous reset of the logic, active low |
| shape_en | in | 1 = mismatch shaping (the loop steers C1/C2 selection), 0 = a fixed sequence (C1 at every step) |
| code[11:0] | out | the last complete conversion, offset binary (code 2048 just above 0 V) |
| valid | out | one clock high when code holds a new conversion |

## Modes

- **Shaped** (shape_en = 1): the selector keeps E, the eq. 1 estimate of the conversion's
  mismatch error, and a second-order loop (I1 += E, I2 += I1, target T = -(I2 + I1))
  picks the capacitor of every step so that E lands nearest T. The mismatch error then
  leaves the band with a second-order slope (doc/spectrum.png).
- **Unshaped** (shape_en = 0): C1 dumps at every step; the mismatch error is a fixed
  non-linearity of the code (reported beside the shaped figure).
- **Power-down** (pd = 1): the bias branches are cut by series switches, the OTA's CMFB
  is preset, every analog clock stops low and the logic holds the core in RST.
- **Wake**: pd's release is synchronised in two clocks; the logic waits 7 clocks for the
  bias and the OTA (auto-zero running for the last 4.5 clocks), then samples; the first
  code is valid and within 2 LSB of a settled one. From release to the first sampling:
  1.32 us at most over the corners (wake bench).

Timing of a conversion (13 cycles; clk high / low halves): cycle 12 low and cycle 0 high
sample (SMP, with the OTA's auto-zero); cycle 0 low flips Ci around the OTA (the output
is then vin); cycles 1 to 11 strobe the comparator 35 ns after the rise and dump one DAC
cap in the low half; cycles 2 to 11 reset and share in the high half; the 12th decision
completes the code, which is out, with valid, two cycles after sampling ends.

## Performance

<!-- table: begin -->
Figures of run G (`bash .ci/run` on a clean clone of commit c36f8e4, 2026-12-24) (spec/values.csv of `signoff run signoff/adc.toml`); '-' where the row is not judged there.

| figure | limit | tt | ss_cold | ss_hot | ff_hot | mismatch samples, worst | source |
|---|---|---|---|---|---|---|---|
| SNDR, OSR 10, -3 dBFS, shaped, alpha = max(0.1 %, 3 sigma) (dB) | >= 74 dB | 76.64 | 77.12 | 74.83 | 74.64 | - | model, model |
| SNDR with shaping off (reported) (dB) | - | 70.4 | 70.23 | 68.96 | 70.53 | - | model, model |
| SFDR in band (stretch) (dBc) | >= 85 dBc | 90.19 | 90.06 | 82.12 | 85.54 | - | model, model |
| model against transistor codes (extracted core), 8 DC inputs (LSB) | <= 2 LSB | 1 | 1 | 1 | 1 | - | extracted core, convert |
| DC error, 8 inputs, endpoint offset and gain removed (LSB) | <= 6 LSB (3 at tt) | 0.8455 | 1.342 | 0.7337 | 0.5589 | - | extracted core, convert |
| the same over 5 mismatch samples at tt (LSB) | <= 3 LSB | - | - | - | - | 1.292 (tt sample 5) | extracted core, convert |
| offset, untrimmed (reported) (LSB) | - | - | - | - | - | 1.553 (tt sample 3) | extracted core, convert |
| integrator output CM from its target (mV) | <= 20 mV | 14.13 | 18.3 | 16.19 | 11.47 | - | extracted core, convert |
| active power, converting (mW) | <= 2.4 mW at tt | 1.675 | - | - | - | - | extracted core, convert |
| power-down current, analog blocks (uA) | <= 2 uA at ff_hot | - | - | - | 0.03555 | - | extracted core, pd |
| power-down release to the first sampling (us) | <= 1.5 us | 1.319 | 1.322 | 1.321 | 1.317 | - | extracted core, wake |
| first code after wake against a settled one (LSB) | <= 2 LSB | 0 | 0 | 0 | 0 | - | extracted core, wake |
| OTA DC gain (dB) | >= 70 dB | 76.92 | 77.58 | 75.78 | 75.78 | - | schematic, ota_ac |
| OTA gain at +/-0.3 V a side (dB) | >= 70 dB | 75.76 | 76.3 | 73.14 | 74.46 | - | schematic, ota_ac |
| OTA phase margin, lowest of DUMP, hold, AZ (deg) | >= 60 deg | 69.22 | 60.51 | 68.34 | 70.83 | - | schematic, ota_ac |
| OTA CM loop phase margin (deg) | >= 45 deg | 95.08 | 98.21 | 96.73 | 93.44 | - | schematic, ota_ac |
| comparator input noise (estimate) (uV) | <= 150 uV | 59.35 | - | 65.28 | 77.31 | - | schematic, cmp_noise |
| auto-zero residue in band (estimate) (uV) | <= 30 uV | 19.71 | 15.6 | 20.25 | 24.28 | - | schematic, ota_noise |
| bias current after a slow ramp (uA) | >= 2 uA | 11.91 | 10.69 | 10.59 | 13.49 | - | schematic, startup |
| auto-zeroed offset held, first conversion after wake (uV) | <= 30 uV | - | - | - | - | 9.625 (tt sample 2) | extracted core, convert |
| the same, conversions 2 to 8, the largest (uV) | <= 30 uV | - | - | - | - | 7.553 (tt sample 4) | extracted core, convert |
| conversions 2 to 8 against the first (uV) | <= 20 uV | - | - | - | - | 12.49 (tt sample 1) | extracted core, convert |
| offset, untrimmed, at the samples (LSB) | -4 to +4 LSB | - | - | - | - | 1.553 (tt sample 3) | extracted core, convert |
| model against transistor codes at the samples (LSB) | <= 2 LSB | - | - | - | - | 1 (tt sample 1) | extracted core, convert |
| a 1 V DUMP against a 31 mV one, the charge left (own row) (%) | <= 0.01 % | 0.00158 | 0.008425 | 0.002231 | 0.002257 | - | extracted core, dump |
| a DUMP's dp set against its dm set, the largest 2 e1 in magnitude (uV) | <= 25 uV | - | - | - | - | 108.2 (tt sample 1) | extracted core, dump |
<!-- table: end -->

Rows are the specification's, locked in signoff/adc.limits.toml; the project's own rows
(block budgets) are in signoff/adc.toml. signoff/pending lists every row not met yet, with
its best figure.

## Noise budget

<!-- noise: begin -->
In-band terms at OSR 10, input-referred, uV rms (model bench of run G (`bash .ci/run` on a clean clone of commit c36f8e4, 2026-12-24); estimates from .noise and kT/C at each corner, architecture section 4's budget at 105 C beside them).

| term | budget | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| quantisation, shaped mismatch residue (alpha 0.1 %) and distortion: the noiseless run | 48 | 48.1 | 50.1 | 57.7 | 53.3 |
| sampling kT/C on Ci | 11 | 9.9 | 8.3 | 10.5 | 11.9 |
| DAC kT/C: REF, RST, SHARE | 40 | 23.3 | 19.2 | 24.9 | 28.6 |
| auto-zero error, drawn a conversion, at every dump | 30 | 33.2 | 26.7 | 37.9 | 40.1 |
| OTA noise frozen on each dumped cap | 22 | 32.3 | 27.1 | 35.1 | 39.2 |
| droop of held plates (leakage) | 5 | 1.0 | 0.8 | 4.5 | 5.1 |
| OTA in hold and comparator preamp at the strobe | 17 | 21.9 | 17.2 | 23.9 | 28.6 |
| comparator latch | 19 | 5.4 | 3.8 | 6.4 | 8.6 |
| total (power sum) | 78 | 74.9 | 68.6 | 85.8 | 88.7 |
| SNDR from the total, dB | | 76.50 | 77.26 | 75.32 | 75.03 |
| SNDR of the model's record, dB | | 76.64 | 77.12 | 74.83 | 74.64 |
| the same with shaping off, dB | | 70.40 | 70.23 | 68.96 | 70.53 |
<!-- noise: end -->

The model's terms come from its own accounting of where each source enters the integrator's
charge, decimated like the codes; the strobe and latch terms are their sigmas over the
root of the OSR. The model's SNDR comes from its decimated record with all sources at once.

## Power

<!-- power: begin -->
Power at tt, 1.8 V, converting, mW (run G (`bash .ci/run` on a clean clone of commit c36f8e4, 2026-12-24)):

| block | mW | budget | from |
|---|---|---|---|
| OTA | 1.199 | 1.5 | ota_ac, idd_ma (schematic) |
| comparator | 0.148 | 0.25 | cmp_tran, i_ua (schematic) |
| clock generator | 0.038 | 0.2 | clkgen_tb, p_mw (schematic) |
| bias, core and boundary buffers (the rest) | 0.290 | 0.1 | convert less the above (estimate) |
| whole converter, analog and clock | 1.675 | 2.05 (limit 2.4) | convert, p_mw (extracted core) |
| logic (reported apart) | 0.167 | 0.2 | the flow's estimate, default activity |
<!-- power: end -->

## Area

<!-- area: begin -->
Area, um2 (run G (`bash .ci/run` on a clean clone of commit c36f8e4, 2026-12-24); estimates marked):

| block | um2 | from |
|---|---|---|
| capacitor core (C1, C2, Ci+, Ci-, switches), drawn | 34482 | capcore.area_um2, signoff/capcore.toml |
| logic, placed and routed (core area; cells 13506) | 33616 | the flow bench (sky130hd, 35 % utilisation) |
| OTA with its auto-zero and CMFB caps | 64116 | estimate from the schematic (doc/area_estimate.py) |
| comparator | 4332 | estimate from the schematic (doc/area_estimate.py) |
| bias reference | 10197 | estimate from the schematic (doc/area_estimate.py) |
| clock generator | 5816 | estimate from the schematic (doc/area_estimate.py) |
| total | 152560 | estimate: the sum, before floorplanning |
<!-- area: end -->

## Curves

- doc/spectrum.png: the model's decimated output spectrum, -3 dBFS at 4.92 kHz, shaped
  and unshaped, at ss_hot (model/plot_spectrum.py, from the records of the model bench).
- doc/dcerr.png: the DC error of the 8 inputs after endpoint offset and gain removal at
  each corner (doc/plot_dcerr.py, from the convert bench's logs; extracted).
- doc/capcore.png: the drawn capacitor core (layout/plot_capcore.py, from its GDS).
