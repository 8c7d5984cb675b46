# Estavo SAR12-MS: a 12-bit mismatch-shaping SAR telemetry ADC on SKY130

A fully differential successive-approximation ADC for on-die supply and sensor telemetry:
8 MHz clock, 13 clocks a code (615 kS/s), +/-1.0 V differential full scale, 12 bits,
designed for 74 dB SNDR in a 30 kHz band after decimation by 10, and for a valid
conversion within 1.5 us of leaving power-down. Its DAC is two floating 1 pF MIM
capacitors, C1 and C2, that halve the reference charge at each step and dump it into an
integrator; logic picks which capacitor dumps at each step from the first-order estimate of
the conversion's mismatch error, and a second-order digital loop steers that error out of
the band (Coe and Moon, "Mismatch-Shaping Successive-Approximation ADC", sections 2 and 3).

Every analog block is hand-written transistor-level SPICE on the sky130 kit; the selector
and controller are synthesisable SystemVerilog, co-simulated in ngspice (d_cosim with
Icarus). This is a first cut at the typical corner: corners, mismatch, the drawn capacitor
core and the real-number model come next (signoff/pending lists what is open).

```
 vinp,vinn --+                     +---------------------------+
 refp,refn --+--> capcore ---xp,xn-| ota: folded cascode,  outp|--+--> comparator --q---+
 vcm --------+    C1, C2 (1 pF)    |  SC CMFB, auto-zero   outn|  |   preamp, StrongARM, |
                  Ci+, Ci- (4 pF)  +---------------------------+  |   SR latch           |
                  transmission  <------- outp,outn (through Ci) ---+                      |
                  gates          <-- gated drives: SMP REF FB RST SHARE DUMP              |
                                  |                                                       |
 clk -----> clkgen (kit cells: phases, RC delays, line latches, q picks the DUMP set) <---+
 pd ---+        ^ both candidate line sets, smp, hold     | az, ph1/ph2, strobe
       |        |                                          v
       |   adc_ctrl + selector (SystemVerilog, co-simulated): eq. 1 estimate, 2nd-order loop,
       |   pd synchroniser, wake counter, code register --> code[11:0], valid
       +--> bias (beta multiplier, start-up, power-down) --> ib_ota, ib_cmp
```

Blocks, one file each: `spice/bias.spice`, `spice/ota.spice`, `spice/comparator.spice`,
`spice/capcore.spice`, `spice/clkgen.spice`; the top `spice/adc.spice` joins them with the
logic (`rtl/selector.sv`, `rtl/adc_ctrl.sv`, wrapped for co-simulation in
`sim/adc_cosim.sv`). Benches are plain ngspice decks in `benches/`.

## Results

Figures from the schematic (transistor-level SPICE with estimated wire loads; the core is
not drawn yet), all from one run of `signoff run signoff/adc.toml` on 2026-12-21 at the
four locked corners (tt 1.8 V 27 C; ss_cold 1.71 V -40 C; ss_hot 1.71 V 105 C; ff_hot
1.89 V 105 C) and five fixed-seed mismatch samples at tt. "open" marks a row on the list
of open items (signoff/pending).

| row | limit | tt | worst corner or sample | bench |
|---|---|---|---|---|
| dc_err_tt, DC error of 8 inputs after endpoint removal | <= 3 LSB at tt | 0.36 LSB | - | convert |
| dc_err, the same at every corner | <= 6 LSB | 0.36 LSB | 5.66 LSB, ss_cold | convert |
| dc_err_mismatch, 5 mismatch samples at tt | <= 3 LSB | - | 4.30 LSB, sample 1 (open) | convert |
| offset, untrimmed (reported) | - | 0.00 LSB | -14.5 LSB, sample 4 | convert |
| ota_gain, OTA DC gain | >= 70 dB | 74.1 dB | 72.2 dB, ff_hot | ota_ac |
| ota_pm, lowest of DUMP, hold and auto-zero feedback | >= 60 deg | 63.1 deg | 58.3 deg, ss_cold (open) | ota_ac |
| ota_cm_pm, CM loop | >= 45 deg | 74.8 deg | 74.5 deg, ss_cold | ota_ac |
| cm_dev, output CM from vcm through the conversions | <= 20 mV | 12.8 mV | 12.8 mV, tt | convert |
| cmp_noise, comparator input noise (estimate from .noise) | <= 150 uV | 71 uV | 88 uV, ff_hot | cmp_noise |
| wake_time, pd release to the first sampling | <= 1.5 us | 1.319 us | 1.322 us, ss_cold | wake |
| wake_code, first code against a settled one | <= 2 LSB | 1 LSB | 1 LSB, tt and ss_cold | wake |
| bias_startup, bias current after a 100 us ramp | >= 2 uA | 9.6 uA | 6.5 uA, ss_cold | startup |
| power, converting | <= 2.4 mW at tt | 0.91 mW | - | convert |
| pd_current, analog blocks in power-down | <= 2 uA at ff_hot | - | 0.009 uA, ff_hot | pd |
| logic_bench, logic_reset | 0, 0 | 0, 0 | - | logic |
| model_sndr (74 dB), model_agree, flow rows | | not built (open) | | |

The mismatch shaping itself is in the logic that the convert deck co-simulates (codes with
shaping on); its effect on SNDR needs long spectra, which wait for the real-number model.

## Use

Two commands, from the project's root:

    make convert    # build the co-simulated logic, then convert the 8 DC inputs at typical
    make check      # the test command: build, the project's tests, then signoff, whole

`make convert` prints the 8 codes with their inputs and the figures of the convert bench
(err_lsb after endpoint offset and gain removal, cm_mv, p_mw, dump_dx_uv, settle_uv), and
leaves the waveforms of the phases, switch drives, summing nodes, DAC plates and integrator
outputs in build/signoff/adc.sim.convert/spec/convert/tt/convert.raw (ngspice raw format).
`make check` builds, runs the measurement tests (pytest) and the logic benches, runs
`signoff run signoff/adc.toml` whole, and prints the time each bench run took. CI
(`.ci/run`) installs what the project uses and runs `make check`.

## Tools it needs

- `signoff`, the sign-off command of this machine (`signoff help`): it runs the benches at
  every corner of the specification and holds each figure to its limit. Its last line is
  the verdict; only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that
  failed is on the list of open items, signoff/pending, which CI prints.
- ngspice 45 with XSPICE d_cosim, Icarus Verilog 13 (iverilog, vvp), the sky130A kit
  under $PDK_ROOT, GNU make, and Python 3 with pytest, scipy and numpy (a venv, which
  `.ci/run` makes).

## Where things are

| path | what |
|---|---|
| spice/ | one block a file; spice/adc.spice is the top |
| rtl/, sim/ | the logic, and its co-simulation wrapper |
| benches/ | ngspice decks; benches/dcerr.py, the endpoint DC error measurement |
| signoff/ | adc.toml (cells, benches, own rows, faults), the locked limits, pending |
| tests/ | measurement tests, logic benches, planted faults (tests/faults/, each a patch) |
| docs/ | review.md (findings of the plan's review, their tests and results), design-notes.md (each design failure, cause and fix) |
| doc/ | design_review.rst (cases of the second review of the plan) |
| model/ | the real-number model's rules (the model is not built yet) |
