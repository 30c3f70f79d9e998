# Slicer offset beyond the trim range

A 6-sample mismatch run of slicer_threshold at tt_27C_1v80 gave raw thresholds from -23.2 to +22.1 mV over 12 slicers, about 15 mV sigma, against 8 mV planned. The trim range of about ±36 mV then left roughly one slicer in 60 untrimmable, so the 24-sample offset row would have failed by chance.

Cause: the netlists gave multi-finger devices their count as m only. The kit's device subcircuits divide the threshold mismatch by the square root of l·w·mult and never see m, so each device drew one sample with the spread of a single finger. An input device of the latch (three 4 µm fingers) had 7.0 mV of threshold sigma instead of 4.1 mV, and each 30-unit CTLE tail had the spread of one unit.

With mult in place the raw offset at the slicer input, CTLE signal path included, is still 11.3 mV sigma (offset, 24 samples, tt_27C_1v80, schematic), above the 8 mV plan. We measured where it comes from with each group of devices mismatched alone:

| Source | Sigma, mV | Run |
|---|---|---|
| CTLE load resistors | 8.9 at the CTLE output | 100 operating points, tt |
| CTLE signal pair | 2.1 at the CTLE output | 100 operating points, tt |
| CTLE tails | 1.9 at the CTLE output | 100 operating points, tt |
| latch input pair | 4.0 at the pads | 10 samples, tt |
| latch regeneration pair | 2.3 at the pads | 10 samples, tt |
| trim DAC at code 16 | 0.3 at the pads | 10 samples, tt |
| rest of the latch, h1 DAC, mux, clocks | 3.7 at the pads | 10 samples, tt |

The CTLE's loads dominate. Calibration removes their offset, because the calibration pair shares them, but the trim range must still reach it. Growing the latch pairs would have removed little of the total.

Fix: mult equal to m on every multi-finger device, and a wider trim DAC instead of larger latch pairs. The trim DAC's sink grows from 9 to 13 units, with its cascode scaled to the same current density. The step is now 3.31 to 3.56 mV and the range at least -51.5 and +49.1 mV at every corner (slicer_threshold), 4.3 sigma of the raw offset. Over the 24 samples the residue after calibration is at most 5.3 mV against 8 mV (offset). The larger DAC current left the slicer clock-to-Q and the retiming setup unchanged to within 0.1 ps at tt_27C_1v80 and ss_100C_1v71 (latch_tcq).
