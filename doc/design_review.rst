Second review of the plan: the cases that held
==============================================

Four cases came from a second reading of the plan and the specification, with nothing
simulated. Each held against the plan as it was written; this page keeps them, in the
project's own words, with what the design does about them and the run or row that shows
it. docs/review.md keeps the first review's findings (R1 to R12).

1. Auto-zero noise recurs at every dump
---------------------------------------

The kT/C error frozen on the auto-zero storage at the end of sampling is an offset of the
summing nodes for the whole conversion. Every DUMP then leaves C times that offset on the
dumped capacitor, with the same sign for either polarity, so the 11 dumps add it up: the
conversion's error is about 5.5 times the frozen offset. It is new at every conversion,
so it is noise, and the plan counted it once. With storage caps of a few pF the in-band
figure is well above the 20 uV that the plan gave sampling and auto-zero together.

*Status: still open, listed* (signoff/pending, az_noise). The OTA's storage is 2 pF in
series with each gate (spice/ota.spice states the rule in its header); the model, which
would redraw the offset at each conversion and apply it at every dump, is not built
(model/README.md states the rule). The fix chosen will be made on the OTA, not in the
budget.

2. Leakage into a held DAC plate sets an in-band error
------------------------------------------------------

Reference-switch leakage has a fixed sign, so a drooping plate makes every later step's
weight wrong by about the same amount, and the error jumps between codes just above and
just below a major transition. At the plan's 4 nA a plate it passes the DC error row after
endpoint removal but limits SNDR near 67 dB at ff_hot; about 0.4 nA is needed.

*Status: already handled by the switches.* The reference switches are low-Vt devices with
L >= 0.3 um and gates driven 0.4 V beyond the reference when off; a held plate's total
leakage is 0.08 nA at ff_hot (switches bench in `signoff run signoff/adc.toml`, schematic). The
project's row sw_leak_plate holds
it to 0.4 nA at ff_hot; droop is a term of the model's noise budget (model/README.md),
whose in-band figure waits for the model.

3. Selector lines and the opening of DUMP start at the same edge
----------------------------------------------------------------

DUMP closes while the clock is low and is opened by the clock generator after the rise,
through gates and loaded drivers; the same rise clocks the selector, whose lines may move
a fraction of a nanosecond later. For a moment the still-enabled drives could follow the
new lines and connect the other capacitor or polarity to the summing nodes.

*Status: already handled.* spice/clkgen.spice holds every selector line in a kit latch
that opens only in the high window, and that window opens only once the four DUMP drives
are seen low (a nor4 of the drive nets). benches/clkgen_tb.sp moves the lines 0.05 to
0.25 ns after the rise, no later than the co-simulated logic (0.25 ns clock-to-output),
and counts overlaps of conflicting switch sets: clk_overlap is 0 at all four corners (signoff
run, schematic); the sequence check clk_states is 0 at tt, ss_cold and ff_hot and fails at
ss_hot on timing, not overlap (signoff/pending).
The timing of the placed and routed logic is not built yet (flow rows, pending).

4. A short pd pulse stops the analog blocks but not the logic
-------------------------------------------------------------

pd reaches the analog blocks at once, while a synchroniser sampling pd on the clock can
miss a pulse between two edges: the analog blocks lose their state and the logic carries
on with the conversion.

*Status: already handled.* rtl/adc_ctrl.sv sets its power-down state asynchronously from
pd (or a reset) and synchronises only the release, so any pulse restarts the whole wake
wait. tests/logic/logic_tb.sv drives an 80 ns pulse between two rising edges and checks that the
conversion under way is dropped and the wait restarts (logic bench in signoff run, an RTL
simulation in Icarus: failures = 0).
