# Two targets for the unmet list's gate tests (tests/test_unmet.py): one build row, one figure.
[[item]]
id = "X.built"
kind = "build"
what = "a thing that must be built"

[[item]]
id = "X.figure"
kind = "figure"
what = "a ratio that must stay small"
target = "<= 2.5"
