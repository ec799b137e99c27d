* =============================================================================
*  pa_inductor.spice : lumped inductor with Q = 15 at 2.4 GHz
* =============================================================================

* The series R is fixed at its 2.4 GHz value, so it also carries the DC
* current and overstates the DC loss.

.subckt pa_inductor a b l=1n
l1  a   tap  {l}
r1  tap b    {2*3.141592654*2.4e9*l/15}      $ R = w0 L / 15
.ends pa_inductor
