.subckt pa_inductor supply drain

* OFF-CORE INDUCTOR
* Lumped model of the inductor placed off the drawn core, Q = 15 at 922 MHz. Tuned with the drain's
* layout loads at cap wcs.
Loffcore supply coil 10.5n
Roffcore_loss coil drain 4.06

.ends pa_inductor
