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
extracted netlist. The real-number model, the logic's flow and the datasheet come next
(signoff/pending lists what is open).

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
       +--> bias (beta multiplier, start-up, power-down) --> ib_ota, ib_cmp
```

Blocks, one file each: `spice/bias.spice`, `spice/ota.spice`, `spice/comparator.spice`,
`spice/capcore.spice`, `spice/clkgen.spice`; the top `spice/adc.spice` joins them with the
logic (`rtl/selector.sv`, `rtl/adc_ctrl.sv`, wrapped for co-simulation in
`sim/adc_cosim.sv`). The core's layout is `layout/capcore.py` (picture: doc/capcore.png).
Benches are plain ngspice decks in `benches/`.

## Results

@RESULTS@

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

## Tools it needs

- `signoff`, the sign-off command of this machine (`signoff help`): it runs the benches at
  every corner of the specification, checks the drawn core (DRC, LVS, extraction) and
  holds each figure to its limit. Its last line is the verdict; only **SIGNOFF PASS** is
  signed off. SIGNOFF OPEN means that everything that failed is on the list of open
  items, signoff/pending, which CI prints.
- ngspice 45 with XSPICE d_cosim, Icarus Verilog 13 (iverilog, vvp), the sky130A kit
  under $PDK_ROOT, KLayout's Python module (the machine's $PYTHON_EXE, or the klayout
  package from PyPI), GNU make, and Python 3 with pytest, scipy and numpy (a venv, which
  `.ci/run` makes).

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
| doc/ | design_review.rst (the review table), design-notes.md (each design failure, cause and fix), crossings.md, capcore.png |
| model/ | the real-number model's rules (the model is not built yet) |
| scripts/ | bench_times.py (the time of each bench run) |
