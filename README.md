# Estavo SAR12-MS: a 12-bit mismatch-shaping SAR telemetry ADC on SKY130

A fully differential successive-approximation ADC for on-die supply and sensor telemetry:
8 MHz clock, 13 clocks a code (615 kS/s), +/-1.0 V differential full scale, 12 bits,
designed for 74 dB SNDR in a 30 kHz band after decimation by 10, and for a valid
conversion within 1.5 us of leaving power-down. Its DAC is two floating 2 pF MIM
capacitors, C1 and C2, that halve the reference charge at each step and dump it into an
integrator; logic picks which capacitor dumps at each step from the first-order estimate of
the conversion's mismatch error, and a second-order digital loop steers that error out of
the band (Coe and Moon, "Mismatch-Shaping Successive-Approximation ADC", sections 2 and 3).

Every analog block is hand-written transistor-level SPICE on the sky130 kit; the selector
and controller are synthesisable SystemVerilog, co-simulated in ngspice (d_cosim with
Icarus). The capacitor core (C1, C2, the integrating capacitors and their switches) is
drawn in common centroid by a klayout.db script, and every converter bench simulates its
extracted netlist. A real-number SystemVerilog model of the analog part runs with the same
logic for long spectra, its parameters from block runs at the same corner, and is held
against the transistor codes; the logic goes through the kit's stock OpenROAD flow. The
datasheet is doc/datasheet.md; signoff/pending lists what is open.

```
 vinp,vinn --+                     +-----------------------------+
 refp,refn --+--> capcore ---xp,xn-| ota: folded cascode,    outp|--+--> comparator --q---+
 vcm --------+    C1, C2 (2 pF)    |  SC CMFB, auto-zero at  outn|  |   preamp, StrongARM, |
                  Ci+, Ci- (8 pF)  |  an auxiliary pair (az,azg) |  |   SR latch           |
                  drawn, extracted +-----------------------------+  |                      |
                  transmission  <------- outp,outn (through Ci) -----+                      |
                  gates          <-- gated drives: SMP REF FB RST SHARE DUMP                |
                                  |                                                         |
 clk -----> clkgen (kit cells and own drivers: phases, delays, line latches, q picks DUMP) <-+
 pd ---+        ^ both candidate line sets, smp, hold     | az, azg, ph1/ph2, strobe
       |        |                                          v
       |   adc_ctrl + selector (SystemVerilog, co-simulated): eq. 1 estimate, 2nd-order loop,
       |   pd synchroniser, wake counter, OTA release (pre), code register --> code[11:0], valid
       +--> bias (PTAT + CTAT loops, start-up, power-down) --> ib_ota, ib_cmp
```

Blocks, one file each: `spice/bias.spice`, `spice/ota.spice`, `spice/comparator.spice`,
`spice/capcore.spice`, `spice/clkgen.spice`; the top `spice/adc.spice` joins them with the
logic (`rtl/selector.sv`, `rtl/adc_ctrl.sv`, wrapped for co-simulation in
`sim/adc_cosim.sv`). The core's layout is `layout/capcore.py` (picture: doc/capcore.png).
Benches are plain ngspice decks in `benches/`.

## Results

Figures from one whole run, **run G**: `bash .ci/run` on a clean clone of commit c36f8e4,
2026-12-24 (`signoff run` on signoff/capcore.toml, SIGNOFF PASS, and on signoff/adc.toml),
at the four locked corners (tt 1.8 V 27 C; ss_cold 1.71 V -40 C; ss_hot 1.71 V 105 C;
ff_hot 1.89 V 105 C) and five fixed-seed mismatch samples at tt. Of its 57 spec items 56
passed; dump_dpdm misses and is on the list of open items (signoff/pending). All three
planted faults were caught, cmp_band_cap by 0.012 dB only. Its row was still on the list
of open items in that run, so the run's verdict was SIGNOFF FAIL on the faults
check, and the row was removed after it. The later commits leave the circuits as they
were in run G (an OTA change was made and reverted); they change signoff/pending, the docs
and crossings/ota_loops.toml. The OTA's loops are measured as the converter places it (ota_ac: the
extracted core in the phase's switch state, the comparator, the bias block). At every
crossing of process, supply end and temperature end with each process's own passives they
hold at least 60.5 deg (run XO3, doc/crossings.md). With the passives against the
transistors the hold loop fails at ss, low R and C, 1.71 V, -40 C: 56.3 deg against 60
(run XO4, schematic OTA with the extracted core, doc/crossings.md); not mended, listed in
signoff/pending (crossing_pm_hold).

Source: **model** = the real-number model with its parameters from block runs at the
same corner and sample; **ext** = the converter with the extracted capacitor core (C
only) and the schematics of the other blocks; **sch** = a block bench on schematics;
**layout** = the drawn core alone. "open" marks a row on the list of open items.
doc/datasheet.md holds every row at every corner (run G).

| row | limit | tt | worst corner or sample | source, bench |
|---|---|---|---|---|
| model_sndr, model SNDR at OSR 10, -3 dBFS, alpha = max(0.1 %, 3 sigma) | >= 74 dB | 76.64 dB | 74.64 dB, ff_hot | model, model |
| model_sndr_unshaped, shaping off (reported) | - | 70.40 dB | 68.96 dB, ss_hot | model, model |
| model_sfdr, in-band SFDR (stretch) | >= 85 dBc | 90.19 dBc | 82.12 dBc, ss_hot | model, model |
| model_agree, model against transistor codes, 8 inputs | <= 2 LSB | 1 LSB | 1 LSB, every corner | model and ext, convert |
| model_agree_mismatch, the same at the samples (own row) | <= 2 LSB | - | 1 LSB, every sample | model and ext, convert |
| dc_err_tt, DC error of 8 inputs after endpoint removal | <= 3 LSB at tt | 0.846 LSB | - | ext, convert |
| dc_err, the same at every corner | <= 6 LSB | 0.846 LSB | 1.342 LSB, ss_cold | ext, convert |
| dc_err_spare, 1.5 LSB to spare (own row) | <= 4.5 LSB | 0.846 LSB | 1.342 LSB, ss_cold | ext, convert |
| dc_err_mismatch, 5 mismatch samples at tt | <= 3 LSB | - | 1.292 LSB, tt sample 5 | ext, convert |
| offset_mismatch, untrimmed offset at the samples (own row) | -4 to +4 LSB | - | 1.55 LSB, tt sample 3 (-1.45 to +1.55) | ext, convert |
| az_first, az_rest, az_same: the auto-zeroed offset held, conversion 1, 2 to 8, their difference (own rows) | <= 30, 30, 20 uV | - | 9.6, 7.6, 12.5 uV (samples 2, 4, 1) | ext, convert |
| ota_az_first, ota_az_rest, ota_az_diff, the same on the OTA alone (own rows) | <= 30, 30, 20 uV | - | 2.9, 6.3, 8.5 uV (samples 4, 2, 3) | sch, ota_az |
| ota_gain, OTA DC gain | >= 70 dB | 76.92 dB | 75.78 dB, ss_hot | sch, ota_ac |
| gain_swing, at +/-0.3 V a side (own row) | >= 70 dB | 75.76 dB | 73.14 dB, ss_hot | sch, ota_ac |
| ota_pm, lowest of the loops as placed (ota_pm_hold the lowest; ota_pm_dump at least 82.2 deg) | >= 60 deg | 69.22 deg | 60.51 deg, ss_cold | sch and ext core, ota_ac |
| ota_cm_pm, CM loop | >= 45 deg | 95.08 deg | 93.44 deg, ff_hot | sch and ext core, ota_ac |
| az_inband, auto-zero residue in band (own row, estimate) | <= 30 uV | 19.71 uV | 24.28 uV, ff_hot | sch, ota_noise |
| cm_dev, output CM from vcm through the conversions | <= 20 mV | 14.13 mV | 18.30 mV, ss_cold | ext, convert |
| dump_match, 1 V against 31 mV DUMP (own row) | <= 0.01 % | 0.00158 % | 0.00842 %, ss_cold | ext, dump |
| dump_dpdm, a DUMP's dp set against its dm set (own row) | <= 25 uV | - | 108.2 uV, tt sample 1 (open) | ext, dump |
| cmp_noise, comparator input noise (estimate) | <= 150 uV | 59.35 uV | 77.31 uV, ff_hot | sch, cmp_noise |
| wake_time, pd release to the first sampling | <= 1.5 us | 1.319 us | 1.322 us, ss_cold | ext, wake |
| wake_code, first code against a settled one | <= 2 LSB | 0 LSB | 0 LSB, every corner | ext, wake |
| bias_startup, bias current after a 100 us ramp | >= 2 uA | 11.91 uA | 10.59 uA, ss_hot | sch, startup |
| power, converting | <= 2.4 mW at tt | 1.675 mW | - | ext, convert |
| pd_current, analog blocks in power-down | <= 2 uA at ff_hot | - | 0.036 uA, ff_hot | ext, pd |
| sw_leak_plate, leakage into a held plate (own row) | <= 0.4 nA | - | 0.161 nA, ff_hot | ext, switches |
| clk_share, SHARE width (own row; every clk row met) | >= 30 ns | 38.31 ns | 32.89 ns, ss_hot | sch, clkgen_tb |
| flow_violations, routing, DRC and antenna | 0 | 0 | - | flow (sky130hd) |
| flow_slack_slow, flow_slack_fast, 5 % derate | >= 0 ns | 0.6726, 0.2177 ns | - | flow |
| flow_c2q, lines into clkgen outside the proven window (own row) | 0 | 0 | - | flow |
| logic_bench, logic_reset | 0, 0 | 0, 0 | - | logic (Icarus) |
| core_alpha, core_hold_dump, core_hold_out (own rows); the drawn core's area (reported) | <= 100, 100, 100 ppm; - | 5.4, 25.3, 25.4 ppm; 34482 um2 | 5.4 (tt), 38.2, 29.0 ppm (ff_hot) | layout, signoff/capcore.toml |

The model (model/README.md) takes every parameter from block runs at the same corner and
sample: the capacitance matrix of the drawn core (with the couplings onto a held cap), the
OTA's DC transfer, the output after FLIP, the per-dump offset and each cap's dp/dm term,
the auto-zero's residue in the first and the later conversions and its carry into the next
conversion, the comparator's offset, the noise of the OTA, the comparator and the strobe,
the leakage of a held plate, alpha's sigma from the kit's formula (about 100 ppm a cap, so
alpha = 0.1 %). In run G it agrees with the transistor codes within 1 LSB on the 8 inputs at every corner
and at each mismatch sample; its FLIP and sampler decks open smp_in and ref through the
clock generator's own drivers, since what REF leaves on C1 and C2 follows those edges
(doc/design-notes.md). The model's SNDR meets 74 dB at every corner (74.64 dB at ff_hot),
and dump_match meets 0.01 % at ss_cold (0.0084 %). Over the five samples dc_err_mismatch
is 0.79 to 1.29 LSB, and the untrimmed offset -1.45 to +1.55 LSB. Open (signoff/pending):
the DUMP gates' polarity term at the samples (dump_dpdm); the 1.5 dB of margin at 105 C
that the plan asks of the model's SNDR (0.64 dB at ff_hot); a held plate's leakage at ff
1.71 V 105 C (doc/crossings.md); the CI's bench time; the 20-sample record below, which
is of older circuits.
The converter over 20 mismatch samples, a record outside CI, is doc/mismatch.md (run M3,
`make mismatch` on commit 8fe43be, the circuits of run E, schematics with the extracted
core): dc_err 0.74 to 1.72 LSB over the 20 samples, every one within 2 LSB (the worst,
sample 7); the offset -4.43 to +2.57 LSB, 19 of 20 within +/-4; the model within 2 LSB;
wake_code 0 or 1 LSB; with the 8 inputs in reverse order, at typical and samples 1 to 7,
dc_err 0.74 to 1.73 LSB, each code within 1 LSB of the bench's order.

## Use

Two commands, from the project's root:

    make convert    # build the logic and the core's layout, then convert the 8 DC inputs at typical
    make check      # the test command: build, the project's tests, then signoff, whole

`make convert` prints the 8 codes with their inputs and the figures of the convert bench
(err_lsb after endpoint offset and gain removal, cm_mv, p_mw, dump_dx_uv, settle_uv, then
the model's codes on the same inputs and agree_lsb, the largest difference), and
leaves the waveforms of the phases, switch drives, summing nodes, DAC plates and integrator
outputs in build/signoff/adc.sim.convert/spec/convert/tt/convert.raw (ngspice raw format;
`signoff sim signoff/adc.toml convert --corner ss_cold --samples 0` writes the slow, cold
one beside it). `make check` builds (the logic with Icarus, build/capcore.gds with
KLayout's Python), runs the measurement tests (pytest) and the logic benches, runs
`signoff run` whole on signoff/capcore.toml (the drawn core: DRC, LVS, extraction, its own
row and layout fault) and on signoff/adc.toml (the converter), and prints the time each
bench run took, their sum and the wall time. CI (`.ci/run`) installs what the project uses
and runs `make check`. On a clean clone of commit 748b09d with an empty HOME, on 8 cores
with nothing else running (2026-12-25), `.ci/run` took 6533 s (108.9 min, against CI's
limit of 120): signoff/adc.toml's spec check 5466 s (the bench runs' times add up to
718.5 min, 91.8 min from the first deck to the last log; a convert run takes 45.9 to 48.7
min at the corners and up to 84.7 at the samples, whose block runs yield the cores, wake
up to 17.0, clkgen_tb 8.2, the flow 7.5) and its faults check 936 s; the rest (the venv,
the build, the tests, signoff/capcore.toml) about 130 s. The verdicts: capcore SIGNOFF
PASS, adc SIGNOFF OPEN (56 of 57 spec items, dump_dpdm listed; 3 of 3 faults caught).
The run's time is listed (signoff/pending, bench_time_sum): a machine 10 % slower would
not end it within 120 min. The convert bench runs its block runs beside its transistor
deck and prints the figures of benches/dump.sp and benches/ota_az.sp, which its block
runs run, for their rows (model/README.md). `make crossings` runs each block's shortest bench at
the crossings of the ranges that the locked corners leave out (outside CI;
doc/crossings.md records the results). `make mismatch` runs the convert and wake benches
over 20 fixed-seed mismatch samples at typical, then the 8 inputs in reverse order at
typical and up to the worst sample (outside CI, about two hours on 8 cores;
doc/mismatch.md records them). `make model` runs the model bench at typical: the block
runs that give the model its parameters, then its spectra, shaped and unshaped, with every
in-band noise term; its records are left in build/signoff/adc.sim.model/spec/model/tt/
(shaped.txt, unshaped.txt, quiet.txt: a code and each source's error a conversion).
`make plots SOURCE="..."` draws doc/dcerr.png and doc/spectrum.png from a whole signoff
run, and `python3 doc/datasheet_table.py "run name"` writes the datasheet's tables from
it.

`make flow` takes the logic (adc_ctrl with its selector, 12 bits) through the kit's stock
OpenROAD flow ($FLOW_HOME, platform sky130hd; flow/config.mk, flow/constraint.sdc: the
125 ns clock, a 5 % derate, repair at ss 100 C 1.60 V and ff -40 C 1.95 V) in build/flow,
runs KLayout's DRC on its GDS and times the routed block with its parasitics at both corners
(flow/sta.tcl). flow/figures.py then prints, from the flow's reports, the routing, DRC and
antenna violations and their sum, the worst setup and hold slack at each corner, the core
and cell area, the flow's power estimate at 8 MHz (its default switching activity) and each
line's clock-to-output into the clock generator. signoff runs it once as the bench `flow`.
Here it took 3.4 to 3.6 minutes with two threads and printed 0 violations, a worst slack of
0.67 ns at the slow corner and 0.22 ns at the fast one (both hold), a 33616 um2 core with
13506 um2 of cells, 0.17 mW, and lines that change 0.67 to 2.93 ns after their clock edge,
inside the 0.05 to 3.5 ns with which benches/clkgen_tb.sp proves the clock generator
(c2q_errors = 0, row flow_c2q).

## Tools it needs

- `signoff`, the sign-off command of this machine (`signoff help`): it runs the benches at
  every corner of the specification, checks the drawn core (DRC, LVS, extraction) and
  holds each figure to its limit. Its last line is the verdict; only **SIGNOFF PASS** is
  signed off. SIGNOFF OPEN means that everything that failed is on the list of open
  items, signoff/pending, which CI prints.
- ngspice 45 with XSPICE d_cosim, Icarus Verilog 13 (iverilog, vvp), the sky130A kit
  under $PDK_ROOT, KLayout's Python module (the machine's $PYTHON_EXE, or the klayout
  package from PyPI), GNU make, and Python 3 with pytest, scipy, numpy and matplotlib (a
  venv, which `.ci/run` makes).
- For the logic's flow: OpenROAD-flow-scripts under $FLOW_HOME with OpenROAD, Yosys and
  KLayout on PATH (the machine's).

## Where things are

| path | what |
|---|---|
| spice/ | one block a file; spice/adc.spice is the top |
| layout/ | capcore.py (the drawn core, klayout.db), plot_capcore.py (its picture) |
| rtl/, sim/ | the logic, and its co-simulation wrapper |
| benches/ | ngspice decks; benches/dcerr.py, the endpoint DC error measurement |
| signoff/ | adc.toml (cells, benches, own rows, faults), capcore.toml (the drawn core), the locked limits, pending |
| crossings/ | the configuration of the crossings, outside CI |
| mismatch/ | the configurations of the 20-sample record and of the reversed inputs, outside CI (doc/mismatch.md) |
| tests/ | measurement tests, logic benches, planted faults (tests/faults/, each a patch) |
| doc/ | datasheet.md (and datasheet_table.py, which writes its tables from a signoff run; area_estimate.py), design_review.rst (the review table), design-notes.md (each design failure, cause and fix), crossings.md, mismatch.md, the plots (capcore.png, dcerr.png, spectrum.png) and their scripts |
| model/ | the real-number model (adc_model.sv), its block runs (params.py, decks/), the model and convert benches (run.py), decimation (decimate.py), the spectrum plot; model/README.md |
| flow/ | the logic through the stock OpenROAD flow (run.sh, config.mk, constraint.sdc, sta.tcl, figures.py) |
| scripts/ | bench_times.py (the time of each bench run) |
