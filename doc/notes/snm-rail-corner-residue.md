# Hold SNM read 0 on six ss samples

The first 200-sample runs of the snm bench at ss, 0 C gave a sigma of 44 mV against 5 to 7 mV at the other corners. Six samples printed a hold SNM of 0, with the eye of q = 0 missing and the other eye at about 260 mV. Their curves were normal.

The measurement counted an eye only where a change of sign of the square's side closes it on both sides. At ss and 0 C the cell's leakage is so small that both curves reach the rail corner of the stable state to within a nanovolt, and on these samples the side there came out at +0.27 nV instead of 0 or a negative value. The eye of q = 0 then seemed to run on to the end of the sweep, so it was taken for an open one.

A side smaller than 1 uV now counts as a crossing, whatever its sign. The curves of one such sample are kept as a test case, checked against a raster search for the largest square. Taken again from the same curves, ss gives a mean of 256.8 mV and a sigma of 5.7 mV.
