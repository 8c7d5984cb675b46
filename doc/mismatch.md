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
<!-- samples: end -->

## The inputs in reverse order

<!-- reverse: begin -->
<!-- reverse: end -->
