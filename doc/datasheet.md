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
<!-- table: end -->

Rows are the specification's, locked in signoff/adc.limits.toml; the project's own rows
(block budgets) are in signoff/adc.toml. signoff/pending lists every row not met yet, with
its best figure.

## Noise budget

<!-- noise: begin -->
<!-- noise: end -->

The model's terms come from its own accounting of where each source enters the integrator's
charge, decimated like the codes; the strobe and latch terms are their sigmas over the
root of the OSR. The model's SNDR comes from its decimated record with all sources at once.

## Power

<!-- power: begin -->
<!-- power: end -->

## Area

<!-- area: begin -->
<!-- area: end -->

## Curves

- doc/spectrum.png: the model's decimated output spectrum, -3 dBFS at 4.92 kHz, shaped
  and unshaped, at ss_hot (model/plot_spectrum.py, from the records of the model bench).
- doc/dcerr.png: the DC error of the 8 inputs after endpoint offset and gain removal at
  each corner (doc/plot_dcerr.py, from the convert bench's logs; extracted).
- doc/capcore.png: the drawn capacitor core (layout/plot_capcore.py, from its GDS).
