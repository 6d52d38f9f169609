# GAPS: figures not yet met

One row per figure that misses its target, with the measured value. CI prints this file on
every run. A test may be skipped, xfailed or deselected only for a row here, and no release
is cut while a row remains.

| figure | measured | target | test held back |
|---|---|---|---|
