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

Figures from one whole run, `bash .ci/run` on a clean clone with an empty HOME (`make
check`: `signoff run` on signoff/capcore.toml, SIGNOFF PASS, and on signoff/adc.toml,
SIGNOFF OPEN, 39 of 45 spec items met), commit 68e3506, 2026-12-22, at the four
locked corners (tt 1.8 V 27 C; ss_cold 1.71 V -40 C; ss_hot 1.71 V 105 C; ff_hot 1.89 V
105 C) and five fixed-seed mismatch samples at tt. Source: **ext** = the converter with the
extracted capacitor core (C only) and the schematics of the other blocks; **sch** = a block
bench on schematics; **layout** = the drawn core alone. "open" marks a row on the list of
open items (signoff/pending).

| row | limit | tt | worst corner or sample | source, bench |
|---|---|---|---|---|
| dc_err_tt, DC error of 8 inputs after endpoint removal | <= 3 LSB at tt | 2.34 LSB | - | ext, convert |
| dc_err, the same at every corner | <= 6 LSB | 2.34 LSB | 2.54 LSB, ff_hot (ss_cold 1.41) | ext, convert |
| dc_err_spare, 1.5 LSB to spare (own row) | <= 4.5 LSB | 2.34 LSB | 2.54 LSB, ff_hot | ext, convert |
| dc_err_mismatch, 5 mismatch samples at tt | <= 3 LSB | - | 3.96 LSB, sample 2; 3.34, 3.11, 3.01 in samples 1, 4, 5; 2.41 in sample 3 (open) | ext, convert |
| offset, untrimmed (reported) | - | - | -12.6 LSB, sample 2 | ext, convert |
| ota_gain, OTA DC gain | >= 70 dB | 77.0 dB | 75.7 dB, ff_hot | sch, ota_ac |
| gain_swing, at +/-0.3 V a side (own row) | >= 70 dB | 75.8 dB | 73.1 dB, ss_hot | sch, ota_ac |
| ota_pm, lowest of DUMP, hold and auto-zero loops | >= 60 deg | 68.3 deg | 63.1 deg, ss_cold | sch, ota_ac |
| ota_cm_pm, CM loop | >= 45 deg | 93.9 deg | 91.0 deg, ff_hot | sch, ota_ac |
| az_inband, auto-zero residue in band (own row, estimate from .noise) | <= 30 uV | 23.4 uV | 27.9 uV, ff_hot | sch, ota_noise |
| az_wake, correction missing after the first auto-zero (own row) | <= 0.1 mV | - | 0.026 mV, sample 2 | sch, ota_wake |
| cm_dev, output CM from vcm through the conversions | <= 20 mV | 7.3 mV | 10.7 mV, ss_cold | ext, convert |
| dump_match, 1 V against 31 mV DUMP (own row) | <= 0.01 % | 0.0023 % | 0.0065 %, ss_cold | ext, dump |
| cmp_noise, comparator input noise (estimate from .noise) | <= 150 uV | 66 uV | 90 uV, ff_hot | sch, cmp_noise |
| wake_time, pd release to the first sampling | <= 1.5 us | 1.321 us | 1.325 us, ss_cold | ext, wake |
| wake_code, first code against a settled one | <= 2 LSB | 0 LSB | 1 LSB, ff_hot | ext, wake |
| bias_startup, bias current after a 100 us ramp | >= 2 uA | 11.9 uA | 10.6 uA, ss_hot | sch, startup |
| bias_settle, after the power-down release (own row) | <= 0.6 us | 0.106 us | 0.169 us, ss_cold | sch, bias_wake |
| power, converting | <= 2.4 mW at tt | 1.53 mW | - | ext, convert |
| pd_current, analog blocks in power-down | <= 2 uA at ff_hot | - | 0.027 uA, ff_hot | ext, pd |
| switches: DUMP/RST Ron, sampling path, held-plate leakage read at the plate (own rows) | <= 1000 ohm, 1600 ohm, 0.4 nA | 321, 352 ohm | 689, 751 ohm, ss_cold; 0.185 nA, ff_hot | ext, switches |
| clock generator rows (own: widths, gaps, order, states) | see signoff/adc.toml | met | strobe to DUMP 23.7 ns, ss_hot; gap 2.25 ns, ff_hot | sch, clkgen_tb |
| logic_bench, logic_reset | 0, 0 | 0, 0 | - | logic (Icarus) |
| core_alpha, systematic C1/C2 mismatch of the drawn core (own row) | <= 100 ppm | 16.5 ppm | - | layout, capcore_alpha |
| the drawn core: DRC (KLayout and Magic), LVS, area | 0, match | 0, match, 26826 um2 | - | layout, signoff/capcore.toml |
| model_sndr (74 dB), model_agree, flow rows | | not built (open) | | |

The DC error over the mismatch samples bows with the input (about -2 LSB at -0.5 V, +2 LSB
at +0.5 V at tt) and mismatch moves the codes near 0 V by up to 4 LSB; its cause is not
traced yet (signoff/pending). The crossings outside the locked corners miss one row, a held
plate's leakage at ff 1.71 V 105 C (doc/crossings.md). The mismatch shaping itself is in
the logic that the convert deck co-simulates (codes with shaping on); its effect on SNDR
needs long spectra, which wait for the real-number model.

Bench run times (scripts/bench_times.py, the same run, 8 cores): convert 33.5 min at its
longest (nine runs), wake 12.8, pd 4.4, clkgen_tb 3.9, the rest under 2.7; the sum of all
runs' times is 373.8 min, against the 90 minutes aimed at (open, signoff/pending), and the
wall time of the converter's runs 60.3 min; `.ci/run` took 61.5 minutes in all.

## Use

Two commands, from the project's root:

    make convert    # build the logic and the core's layout, then convert the 8 DC inputs at typical
    make check      # the test command: build, the project's tests, then signoff, whole

`make convert` prints the 8 codes with their inputs and the figures of the convert bench
(err_lsb after endpoint offset and gain removal, cm_mv, p_mw, dump_dx_uv, settle_uv), and
leaves the waveforms of the phases, switch drives, summing nodes, DAC plates and integrator
outputs in build/signoff/adc.sim.convert/spec/convert/tt/convert.raw (ngspice raw format;
`signoff sim signoff/adc.toml convert --corner ss_cold --samples 0` writes the slow, cold
one beside it). `make check` builds
(the logic with Icarus, build/capcore.gds with KLayout's Python), runs the measurement
tests (pytest) and the logic benches, runs `signoff run` whole on signoff/capcore.toml (the
drawn core: DRC, LVS, extraction, its own row and layout fault) and on signoff/adc.toml (the
converter), and prints the time each bench run took, their sum and the wall time. CI
(`.ci/run`) installs what the project uses and runs `make check`. `make crossings` runs
each block's shortest bench at the crossings of the ranges that the locked corners leave
out (outside CI; doc/crossings.md records the results).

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
13506 um2 of cells, 0.17 mW, and lines that change 0.67 to 2.93 ns after their clock edge:
outside the 0.05 to 0.25 ns that benches/clkgen_tb.sp proves the clock generator with
(c2q_errors = 9, row flow_c2q missed).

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
| tests/ | measurement tests, logic benches, planted faults (tests/faults/, each a patch) |
| doc/ | datasheet.md (and datasheet_table.py, which writes its tables from a signoff run; area_estimate.py), design_review.rst (the review table), design-notes.md (each design failure, cause and fix), crossings.md, the plots (capcore.png, dcerr.png, spectrum.png) and their scripts |
| model/ | the real-number model (adc_model.sv), its block runs (params.py, decks/), the model and convert benches (run.py), decimation (decimate.py), the spectrum plot; model/README.md |
| flow/ | the logic through the stock OpenROAD flow (run.sh, config.mk, constraint.sdc, sta.tcl, figures.py) |
| scripts/ | bench_times.py (the time of each bench run) |
