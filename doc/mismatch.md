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

## Every sample

<!-- samples: begin -->
Run M1 (partial): `signoff run mismatch/mismatch20.toml` on commit 3ce4a7d, 2026-12-23,
stopped before it ended: it shared the machine with run D and a whole CI run and did not
fit the time. Done: the convert bench at samples 1 to 16 and the wake bench at samples 1
to 4; convert at samples 17 to 20 and wake at samples 5 to 20 did not end (marked '-').
The table writer needs the whole run's values.csv, so these lines were written by hand
from each run's log.

| sample | dc_err, LSB | offset, LSB | az_first, uV | az_rest, uV | az_same, uV | agree, LSB | wake_code, LSB |
|---|---|---|---|---|---|---|---|
| 1 | 1.23 | 1.57 | 9.7 | 14.5 | 4.8 | 1 | 0 |
| 2 | 0.96 | -0.43 | 10.3 | 7.0 | 6.3 | 1 | 1 |
| 3 | 1.28 | -1.93 | 10.7 | 13.6 | 2.9 | 1 | 0 |
| 4 | 0.96 | -0.43 | 13.6 | 15.7 | 2.0 | 1 | 0 |
| 5 | 0.82 | -0.93 | 8.7 | 9.7 | 1.1 | 1 | - |
| 6 | 0.81 | 1.08 | 4.2 | 3.1 | 4.5 | 1 | - |
| 7 | 1.80 | 3.07 | 6.0 | 5.2 | 3.9 | 2 | - |
| 8 | 0.96 | -0.43 | 6.0 | 4.7 | 3.0 | 1 | - |
| 9 | 0.82 | 2.07 | 7.7 | 7.3 | 1.8 | 1 | - |
| 10 | 0.96 | -0.43 | 1.6 | 1.8 | 3.5 | 1 | - |
| 11 | 1.31 | 2.57 | 14.9 | 19.9 | 5.0 | 1 | - |
| 12 | 0.96 | -1.43 | 3.7 | 5.6 | 1.9 | 2 | - |
| 13 | 1.70 | -1.44 | 14.0 | 15.5 | 1.5 | 2 | - |
| 14 | 0.96 | -1.43 | 9.7 | 8.0 | 4.4 | 1 | - |
| 15 | 0.82 | 0.07 | 0.3 | 3.3 | 3.5 | 1 | - |
| 16 | 1.53 | 1.07 | 1.6 | 2.0 | 1.2 | 1 | - |
| worst (sample) | 1.80 (7) | 3.07 (7) | 14.9 (11) | 19.9 (11) | 6.3 (2) | 2 (7, 12, 13) | 1 (2) |
| limit | <= 3 | -4 to 4 | <= 30 | <= 30 | <= 20 | <= 2 | <= 2 |

dc_err within 3 LSB: 16 of 16 samples run; within 2 LSB: 16 of 16. wake_code within 2 LSB:
4 of 4 samples run. Misses: none among the runs done. Six samples read dc_err 0.96 LSB:
their codes (read from the logs) differ from one another by at most one LSB at any input,
so the endpoint fit lands on the same figure.

<!-- samples: end -->

## The inputs in reverse order

<!-- reverse: begin -->
Not recorded: `signoff run mismatch/reverse.toml` (typical and samples 1 to 7, sample 7
the worst of samples 1 to 16) was started and stopped before it ended, as it shared the
machine with run D, run M1 and a whole CI run; signoff/pending lists it
(mismatch_reverse). In the scratch run of an earlier converter that the plan's review
quotes, dc_err read 2.00 LSB at tt and 5.04 at its sample 4 with the inputs reversed,
against 0.66 and 4.02 in the bench's order.
<!-- reverse: end -->
