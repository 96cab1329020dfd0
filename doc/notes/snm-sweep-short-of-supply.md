# Hold SNM read 0 when the sweep stopped short of the supply

At an array supply of 0.5 V every sample of the snm bench gave a hold SNM of 0, against about 210 mV at tt and 70 C with the sweep mended. At 0.2 V most samples did the same. At 0.6 V the figures were right.

The bench swept the forcing source from 0 to vdda in vdda/300 steps, passing the step to `dc` as a string. ngspice prints such a value to six or seven digits, so at 0.5 V the step came out at 1.666670 mV and the 300th point at 0.500001 V, just past the stop, and ngspice dropped it. The curves then ended at 0.4983 V, the rail corner of each stable state was missing, no crossing closed either eye, and the measurement took both eyes for open ones. At 0.6 V the step is exactly 2 mV, which is why the locked rows were not touched.

The bench now takes a step of a whole number of microvolts that divides the supply (1.25 mV at 0.5 V, 0.625 mV at 0.2 V) and stops the sweep half a step past the supply. It also writes the supply to supply.txt, and rf16x16/snm.py refuses a curve whose last point lies more than 1 uV from it. The tests hold a sweep that ends one step short (it fails), step butterflies with known lobes at 0.5 and 0.2 V, and the bench's own curves at 0.5 and 0.2 V against a raster search.
