* foxtdc__welltap: well and substrate taps only

.subckt foxtdc__welltap VPWR VGND
.ends foxtdc__welltap
