Design review table
===================

The one review table of the converter: the findings of the review of the plan (R1 to
R12), of the review of the first converter (R13 to R24) and the four cases of the second
reading of the plan (S1 to S4). Each entry gives the failing case, its severity, the fix
(or the reason for none), the test or run that shows it handled and what that run showed.
Severity: *high*, a limit of the specification would be missed; *medium*, a budget or the
margin to a limit; *low*, a weakness of a bench or of the plan's words.

Runs named here: **run A** is ``bash .ci/run`` on a clean clone of commit @COMMIT@
(``make check``: ``signoff run signoff/capcore.toml`` and ``signoff run signoff/adc.toml``,
whole: the four locked corners tt, ss_cold, ss_hot, ff_hot and the five fixed-seed
mismatch samples at tt); **sim BENCH CORNER** is one bench at one corner with ``signoff
sim``; **crossings** is ``make crossings`` (doc/crossings.md). The converter's benches
(convert, wake, pd, dump, switches) simulate the **extracted** capacitor core (C only)
with the schematics of bias, OTA, comparator and clock generator; the block benches
simulate schematics. 'Not run yet' gives the reason.

@ROWS@
