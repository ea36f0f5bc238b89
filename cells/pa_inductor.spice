.subckt pa_inductor supply drain

* OFF-CORE INDUCTOR
* Lumped model of the inductor placed off the drawn core, Q = 15 at 922 MHz.
Loffcore supply coil 12n
Roffcore_loss coil drain 4.64

.ends pa_inductor
