# Channel fit with a constant loss tangent

The vector fit of the first channel model missed its S21 by 5 to 8%.

Cause: a constant loss tangent with a frequency-independent permittivity is not causal, and a rational fit of a causal network cannot follow it.

Fix: the dielectric is a wideband Debye-type model between 10 MHz and 100 GHz, with the same loss tangent at 1.5 GHz. The fit now has 14 poles and a largest S21 error of 7e-5, and its pulse in ngspice agrees with the FFT of S21 within 0.06% of the peak.
