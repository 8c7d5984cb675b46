# The converter over 20 mismatch samples

A record, run once outside CI: the convert bench (the whole converter at transistor level on
its 8 DC inputs, the extracted capacitor core with the schematics of bias, OTA, comparator
and clock generator, then the model on the same inputs from block runs at the same sample)
and the wake bench, at the typical corner over the fixed-seed mismatch samples 1 to 20
(mismatch/mismatch20.toml); then the 8 inputs in reverse order at typical and at samples
1 to N, N the worst sample of the record (mismatch/reverse.toml). `make mismatch` runs
both. CI runs the five samples of signoff/adc.toml, which are samples 1 to 5 here.

The tables between the markers are written by doc/mismatch_table.py from the runs'
spec/values.csv (`python3 doc/mismatch_table.py "RUN NAME"`); the text around them is
written by hand.

Limits: dc_err_mismatch 3 LSB (the specification); the project's own rows at the samples:
offset within +/-4 LSB, the auto-zeroed offset held in the first conversion after wake and
in the later ones within 30 uV and within 20 uV of each other, the model within 2 LSB of
the transistor codes; wake_code 2 LSB (the specification).

Run M3: `make mismatch` on commit 8fe43be, whose circuits and benches are those of run E
(README), 2026-12-23, on 8 cores with nothing else running: `signoff run
mismatch/mismatch20.toml` (SIGNOFF FAIL, 6 of 7 items, 4746 s: offset_mismatch at sample 3),
then `signoff run mismatch/reverse.toml`, started by hand since make stopped on the first
run's failure (SIGNOFF PASS, 2 of 2 items, 1404 s). Every figure is from the schematics of
bias, OTA, comparator and clock generator with the extracted core. Samples 1 to 5 read as
in run E (signoff/adc.toml): a sample draws the same mismatch in every run of the same
netlists. The earlier record, run M2 on commit fd05444 (the circuits of run D, before the
OTA's 375 uA tail), read dc_err 0.81 to 1.80 LSB and offsets of -1.93 to +3.07 LSB over its
20 samples; since the OTA now has more device instances, drawn before the comparator's,
the samples of the two records are other chips and are not comparable one by one.

## Every sample

<!-- samples: begin -->
Every sample of run M3; a figure in bold misses its limit.

| sample | dc_err, LSB | offset, LSB | az_first, uV | az_rest, uV | az_same, uV | agree, LSB | wake_code, LSB |
|---|---|---|---|---|---|---|---|
| 1 | 0.96 | -0.43 | 5.1 | 3.1 | 4.1 | 0 | 1 |
| 2 | 1.31 | 2.57 | 0.6 | 6.3 | 5.7 | 1 | 0 |
| 3 | 1.69 | **-4.43** | 1.8 | 7.2 | 5.4 | 1 | 0 |
| 4 | 0.82 | 0.07 | 1.9 | 3.0 | 1.1 | 1 | 0 |
| 5 | 0.82 | 1.07 | 3.9 | 2.6 | 3.4 | 1 | 0 |
| 6 | 1.19 | 0.08 | 7.3 | 8.7 | 1.4 | 1 | 1 |
| 7 | 1.72 | 2.07 | 3.9 | 6.0 | 2.2 | 1 | 0 |
| 8 | 1.19 | -0.43 | 6.7 | 11.6 | 4.9 | 2 | 0 |
| 9 | 0.79 | 0.56 | 2.2 | 1.3 | 2.0 | 1 | 0 |
| 10 | 1.49 | 1.56 | 2.3 | 2.0 | 4.3 | 1 | 0 |
| 11 | 1.23 | 1.57 | 5.6 | 7.6 | 2.0 | 2 | 0 |
| 12 | 1.23 | 1.57 | 0.5 | 4.1 | 3.6 | 1 | 1 |
| 13 | 1.20 | -0.93 | 2.4 | 6.9 | 4.5 | 1 | 0 |
| 14 | 1.20 | -0.93 | 2.6 | 6.9 | 4.3 | 1 | 0 |
| 15 | 0.82 | -0.93 | 4.4 | 2.8 | 7.2 | 1 | 0 |
| 16 | 1.17 | 1.56 | 0.3 | 1.5 | 1.8 | 1 | 0 |
| 17 | 1.53 | -2.93 | 2.0 | 1.9 | 2.0 | 1 | 0 |
| 18 | 0.74 | 1.07 | 0.7 | 4.3 | 3.6 | 1 | 0 |
| 19 | 1.23 | 0.57 | 0.8 | 6.9 | 6.0 | 1 | 0 |
| 20 | 1.51 | -0.44 | 2.2 | 2.2 | 4.4 | 1 | 0 |
| worst (sample) | 1.72 (7) | -4.43 (3) | 7.3 (6) | 11.6 (8) | 7.2 (15) | 2 (8) | 1 (1) |
| limit | <= 3 | -4 to 4 | <= 30 | <= 30 | <= 20 | <= 2 | <= 2 |

dc_err within 3 LSB: 20 of 20 samples; within 2 LSB: 20 of 20. wake_code within 2 LSB: 20 of 20.
Misses: offset_mismatch at sample 3.
<!-- samples: end -->

## The inputs in reverse order

<!-- reverse: begin -->
dc_err with the 8 inputs in reverse order (run M3), beside the bench's order.

| where | bench's order, LSB | reverse order, LSB | difference, LSB |
|---|---|---|---|
| tt | 0.82 | 0.82 | +0.00 |
| sample 1 | 0.96 | 0.82 | -0.14 |
| sample 2 | 1.31 | 1.31 | +0.00 |
| sample 3 | 1.69 | 0.82 | -0.87 |
| sample 4 | 0.82 | 0.74 | -0.08 |
| sample 5 | 0.82 | 0.74 | -0.08 |
| sample 6 | 1.19 | 1.73 | +0.53 |
| sample 7 | 1.72 | 1.73 | +0.01 |
<!-- reverse: end -->

The worst sample of the record is 7 (1.72 LSB), so the reverse run holds typical and
samples 1 to 7. Every figure meets 3 LSB in either order; the largest is 1.73 LSB (samples
6 and 7, reversed). Read from each run's log, input by input, the two orders' codes differ
by at most 1 LSB at any input and sample: none at typical, one input at samples 1 and 4,
two at samples 2, 3, 5 and 7, three at sample 6. At sample 3 the code of -0.4 mV moves by
-1 and that of -0.93 V by +1, so its offset reads -3.93 LSB reversed against -4.43 in the
bench's order. So the loop's history still moves codes by one LSB, but never by more than
one code. Which conversion's residue carries the change was not traced.

The one miss, offset_mismatch at sample 3, is the comparator's offset at that sample
(-1.89 mV, read by the agree block runs); over the 20 samples the offset spans -4.43 to
+2.57 LSB, and 19 of 20 are within +/-4 LSB (signoff/pending, offset_mismatch;
doc/design-notes.md).
