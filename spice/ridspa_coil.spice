* ============================================================================
* ridspa_coil.spice   lumped coil, Q 15 at the carrier
* ============================================================================

* Series loss taken at f0 so that Q = 2 pi f0 L / R holds at 24.125 GHz.
.subckt ridspa_coil p m l=100p q=15 f0=24.125e9
l1 p n {l}
r1 n m {6.283185307*f0*l/q}
.ends ridspa_coil
