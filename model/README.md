# The real-number model

`model/adc_model.sv` is the converter's analog part as real numbers around the same logic
(rtl/adc_ctrl.sv with rtl/selector.sv, unchanged), in Icarus Verilog: long spectra that
the transistor decks can't reach, and the same 8 DC inputs as the transistors for the
agreement. Its header gives every equation; in short, with differential voltages about
vcm and S the summing-node island's charge:

- C1 = C(1 + alpha), C2 = C(1 - alpha); each plate's parasitic to fixed nodes (Cpa, Cpb)
  rides with it, so a cap charged to V weighs Ce = C + (Cpa + Cpb)/4 when it shares and
  when it dumps. Charged to the references, these parasitics make every step larger
  together: the converter's gain is about Ci/(4 Ce) of the ideal (0.955 at tt).
- SMP: S = Ci vs, vs the sampler's and FLIP's own transfer from a transient of the OTA,
  the bias and the extracted core (model/decks/flip.sp: the output after FLIP at six
  inputs, a least-squares cubic through them, turned back into charge; R24), plus kT/C of
  2 kT/Ci; REF leaves each cap at the reference it holds in the same run (vref_flip), plus
  kT/Ce.
- Hold: Ci vo + (Ci + Cx) vx = S with vx = g(vo) + e_az, g the inverse of the OTA's static
  transfer from a DC sweep at the corner with its auto-zero correction held (R18), e_az
  the auto-zero error, drawn anew each conversion (R13, R23).
- DUMP of cap t with decision p: Ci vo + (Ci + Cx + 2 Ce) vx = S - 2 p Ce V_t + p Ci e1_t,
  vx = g(vo) + e_az + v_os; the cap leaves with vx plus the OTA's noise frozen on it
  (R23), and the island keeps the rest (R1). e1_t is the part of cap t's output step that
  takes the sign of its decision (its dp and dm sets delivering unlike charge, R26 to
  R29: half of benches/dump.sp's dpdm_seq for that cap). RST: V_t = 0 plus kT/Ce; SHARE:
  the Ce-weighted mean plus kT/(Ce1 + Ce2).
- The held cap floats while the other dumps, and its plates couple to the dumped cap's
  plates (kd) and to the outer Ci plates, which follow the output (ko1, ko2): V_h moves by
  (kd dV_t + ko_h dVo)/(4 Ce_h), from the capacitance matrix of the extracted core.
- What the auto-zero leaves, v_os: the settled xp - xn of a DUMP with no step
  (benches/dump.sp) in the first conversion after wake, plus the later conversions'
  difference from it (benches/ota_az.sp: az_rest - az_first); the auto-zero's noise e_az
  is a first-order autoregressive draw, az_rho of the last conversion's carried on
  (az_rho from ota_noise's tau_a and storage: the slow part of each SMP's auto-zero starts
  from the storage's last value).
- Droop: a cap that holds through a cycle loses I_leak T/Ce, a fixed sign, I_leak the
  leakage into a held plate from benches/switches.sp.
- Strobe: q = (vo + v_os + cmp_os + n > 0); n is Gaussian, of the noise that a decision
  sees: the OTA in hold with the comparator's preamp (model/decks/strobe_noise.sp, .noise
  of the preamp's output over its band, referred back by its gain) and the latch's own
  part (benches/cmp_noise.sp); cmp_os the comparator's offset at the sample
  (model/decks/cmp_offset.sp), 0 at the corners, which carry no mismatch.
- Every Gaussian draw comes from one seeded generator (xorshift64*, Box-Muller): runs
  repeat exactly. Each noise term from .noise or kT/C is an estimate, since ngspice has no
  periodic noise analysis.

`model/params.py` runs the block decks at the corner and sample (on $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, the capacitor core extracted) and writes params.json: the capacitance
matrix of the core's plates, summing nodes and outer plates (model/decks/caps.sp), the
OTA's transfer (model/decks/ota_dc.sp), the sampler and the reference held
(model/decks/sample.sp), the per-dump offset (benches/dump.sp), and for the noise
benches/ota_noise.sp, benches/cmp_noise.sp, benches/switches.sp and
model/decks/strobe_noise.sp. alpha's sigma comes from the kit's MIM mismatch formula
(sw_mm_cmim / sqrt(area) a unit, 0.47 %/sqrt(um2) in the models in use) on the units of
the extracted core: about 100 ppm. For the agreement (the convert bench) the set is the
matrix, the OTA's transfer, the sampler, the DUMP bench, FLIP, the comparator's offset
(model/decks/cmp_offset.sp) and the auto-zero of the first and later conversions
(benches/ota_az.sp). At a mismatch sample each of these decks must draw the devices'
deviations that the converter draws: ngspice draws them in the order in which the devices
are instantiated, so spice/adc.spice instantiates the core, the OTA, the comparator and the
bias first, and each deck instantiates the same blocks first in the same order, idle where
it does not use them (doc/design-notes.md, Mismatch samples). At a corner nothing is drawn,
and params.py leaves a deck's idle part (between the lines `* idle: begin` and
`* idle: end`) out: tied to the rails apart from the measured blocks, it changes no figure
there and made cmp_offset.sp nine times as long.

The model and convert benches at one corner run five of the same decks (caps, ota_dc,
sample, dump, flip) on the same models and cells. params.py keeps each deck's log in
build/blockruns/ under the SHA-256 of all that ngspice reads for it (the composed deck
without its two include paths, the header's and netlist's lines other than comments,
.spiceinit, ngspice's version); the second bench to reach a deck reads that log, and says
so in its output, in place of running it again. The kit's model files enter the key by
their paths in the header, not their contents: after a change of the kit in place,
`make clean` empties build/ and with it the kept logs.

`model/run.py` holds the two command benches that use it (signoff/adc.toml):

- `model`: the block runs, then the model on a -3 dBFS sine at bin 131 of 16384
  conversions (4.92 kHz) with alpha = max(0.1 %, |measured| + 3 sigma) and every noise
  term on: sndr_db and sfdr_dbc (shaped), sndr_unshaped_db, sndr_quiet_db (noise off),
  and each term in band (n_*_uv), from the model's own accounting of where each source
  enters the island's charge, decimated as the codes are.
- `convert`: the transistor deck benches/convert.sp, its DC error, then the model on the
  same 8 inputs with the parameters of the short block runs at the same corner and
  sample (started with the transistor deck and run beside it, two decks at a time, each
  one ngspice thread; the model bench runs its block runs two at a time, and its three
  records at once): the measured signed alpha, noise off, the same reset and input order (R4).
  agree_lsb is the largest |model code - transistor code|. Nothing of the model is fitted
  to the transistor codes. Two decks of its block runs are benches as they stand,
  benches/dump.sp and benches/ota_az.sp: the convert bench prints every figure of theirs
  behind the prefixes dump_ and ota_az_ (dump_dpdm_uv, ota_az_az_first_uv, ...), and the rows
  dump_match, dump_dpdm and ota_az_* read them there, with no second run of either deck.

`model/decimate.py` decimates by 10 (a linear-phase FIR, scipy.signal) and gives SNDR,
SFDR and the signal's level in the 30.77 kHz band; `model/plot_spectrum.py` draws the
shaped and unshaped spectra (doc/spectrum.png). Coe and Moon, "Mismatch-Shaping
Successive-Approximation ADC", sections 2 and 3, for the technique.
