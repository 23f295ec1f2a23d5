Trim search at the ends of the code range
=========================================

The trim procedure computes the code from the nominal 1.6 mV step and then walks at most two codes. A part whose real step lies at the edge of the 1.4 to 1.8 mV window and which needs a code near 0 or 63 can end up a few codes short. tests/test_trim.py shows the first case on a linear fake part: with a 1.45 mV step, a part needing code 2 stops at 3 and one needing code 61 stops at 60. A direct call of the procedure on a fake part with a 1.8 mV step that needs code 0 computes code -4 and is refused.

The transistor-level steps are 1.585 to 1.600 mV at every corner, and the 30 untrimmed samples at tt need codes 24 to 43, so no sample of the trimmed testbench comes near this. A second computed code from the measured slope would remove the limit if the ladder's step ever moves toward the window's edges.
