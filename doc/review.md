# Review table

One line for each finding of the design review of the plan (Jarlo: design review of the plan), with the test
or run of this project that shows it, and its result. "Not built yet" means no test or run exists; such a
finding is also on `signoff/pending`. The cases of the second review of the plan are in
`doc/design_review.rst`.

| id | finding | test or run | result |
|---|---|---|---|
REVIEW_ROWS
