Stepping model tests without a tolerance
========================================

The first known-answer tests of the stepping model compared charges near 1e-14 C and times near 1e-12 s with ``pytest.approx`` and a relative tolerance only.
``pytest.approx`` also accepts any value within its default absolute tolerance of 1e-12, so every such comparison passed whatever the model gave, and a model with the XOR's outputs swapped (up on x low) passed all 17 tests.
Every comparison in ``tests/test_stepping.py`` now sets ``abs=0``.
The tests were then run against copies of the model with one slip each (either pump's current doubled or its sign swapped, the XOR swapped, the divider one ring period long, the filter's C1 node wrong, the PFD reset doubled, the div_q offset's sign swapped), and every copy failed at least one test.
