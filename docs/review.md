# MoorStack review table

Each finding of the design review of the plan (R1 to R9), and each case of the second review of the
plan (issue 5), with the test or run that shows it and its result. "Row" means a row of
`signoff run signoff/moorstack.toml`, run by CI at every corner it names; "recorded run" means a run
of `benches/review.sh` (a copy of a deck at tt, changed by sed), whose figures are copied here with
the date. All figures are from schematic netlists (kind models); nothing is extracted yet.

| finding | test or run | result |
|---|---|---|
R_ROWS
