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

Run M2: `make mismatch` on commit fd05444, whose circuits and benches are those of commit
3ce4a7d (run D), 2026-12-23, on 8 cores shared only with two scratch runs of the model
bench: `signoff run mismatch/mismatch20.toml` (SIGNOFF PASS, 7 of 7 items, 4134 s), then
`signoff run mismatch/reverse.toml` (SIGNOFF PASS, 2 of 2 items). Every figure is from the
schematics of bias, OTA, comparator and clock generator with the extracted core. Samples 1
to 5 read as in run D (signoff/adc.toml), and samples 1 to 16 as in the earlier run M1,
which was stopped before it ended: a sample draws the same mismatch in every run.

## Every sample

<!-- samples: begin -->
Every sample of run M2; a figure in bold misses its limit.

| sample | dc_err, LSB | offset, LSB | az_first, uV | az_rest, uV | az_same, uV | agree, LSB | wake_code, LSB |
|---|---|---|---|---|---|---|---|
| 1 | 1.23 | 1.57 | 9.7 | 14.5 | 4.8 | 1 | 0 |
| 2 | 0.96 | -0.43 | 10.3 | 7.0 | 6.3 | 1 | 1 |
| 3 | 1.28 | -1.93 | 10.7 | 13.6 | 2.9 | 1 | 0 |
| 4 | 0.96 | -0.43 | 13.6 | 15.7 | 2.0 | 1 | 0 |
| 5 | 0.82 | -0.93 | 8.7 | 9.7 | 1.1 | 1 | 0 |
| 6 | 0.81 | 1.08 | 4.2 | 3.1 | 4.5 | 1 | 0 |
| 7 | 1.80 | 3.07 | 6.0 | 5.2 | 3.9 | 2 | 0 |
| 8 | 0.96 | -0.43 | 6.0 | 4.7 | 3.0 | 1 | 0 |
| 9 | 0.82 | 2.07 | 7.7 | 7.3 | 1.8 | 1 | 1 |
| 10 | 0.96 | -0.43 | 1.6 | 1.8 | 3.5 | 1 | 0 |
| 11 | 1.31 | 2.57 | 14.9 | 19.9 | 5.0 | 1 | 0 |
| 12 | 0.96 | -1.43 | 3.7 | 5.6 | 1.9 | 2 | 0 |
| 13 | 1.70 | -1.44 | 14.0 | 15.5 | 1.5 | 2 | 0 |
| 14 | 0.96 | -1.43 | 9.7 | 8.0 | 4.4 | 1 | 0 |
| 15 | 0.82 | 0.07 | 0.3 | 3.3 | 3.5 | 1 | 0 |
| 16 | 1.53 | 1.07 | 1.6 | 2.0 | 1.2 | 1 | 0 |
| 17 | 1.74 | 1.07 | 5.6 | 9.2 | 3.6 | 1 | 0 |
| 18 | 1.26 | -0.94 | 9.8 | 10.6 | 0.9 | 1 | 0 |
| 19 | 0.82 | -0.93 | 6.1 | 9.4 | 3.3 | 1 | 1 |
| 20 | 1.20 | -0.93 | 14.4 | 11.0 | 7.2 | 1 | 1 |
| worst (sample) | 1.80 (7) | 3.07 (7) | 14.9 (11) | 19.9 (11) | 7.2 (20) | 2 (7) | 1 (2) |
| limit | <= 3 | -4 to 4 | <= 30 | <= 30 | <= 20 | <= 2 | <= 2 |

dc_err within 3 LSB: 20 of 20 samples; within 2 LSB: 20 of 20. wake_code within 2 LSB: 20 of 20.
Misses: none.
<!-- samples: end -->

## The inputs in reverse order

<!-- reverse: begin -->
dc_err with the 8 inputs in reverse order (run M2), beside the bench's order.

| where | bench's order, LSB | reverse order, LSB | difference, LSB |
|---|---|---|---|
| tt | 0.82 | 0.82 | +0.00 |
| sample 1 | 1.23 | 2.23 | +1.00 |
| sample 2 | 0.96 | 1.96 | +1.00 |
| sample 3 | 1.28 | 1.28 | +0.00 |
| sample 4 | 0.96 | 0.96 | +0.00 |
| sample 5 | 0.82 | 1.20 | +0.38 |
| sample 6 | 0.81 | 1.23 | +0.41 |
| sample 7 | 1.80 | 1.74 | -0.07 |
<!-- reverse: end -->

The worst sample of the record is 7 (1.80 LSB), so the reverse run holds typical and
samples 1 to 7. Every figure meets 3 LSB in either order; the largest is 2.23 LSB (sample
1, reversed). Read from each run's log, input by input, the two orders' codes differ by
at most 1 LSB at any input and sample: none at typical and at sample 3, one input at
samples 2 and 4, two at sample 1, three at samples 5 and 6, five at sample 7; at sample 7
the changes of -1 at both ends and +1 and -1 inside leave dc_err almost as it was. So the
loop's history still moves codes by one LSB, as it did in a scratch run of the converter
before the mismatch work (2.00 against 0.66 LSB at typical, 5.04 against 4.02 at its
sample 4, inputs reversed against the bench's order), but no longer at typical and never by more than one code. Which conversion's
residue carries the change was not traced.
